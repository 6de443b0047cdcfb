# Pictures of the drawn cells for the docs: doc/CELL_layout.png from build/layout/CELL.gds.
#   $PYTHON_EXE layout/png.py [CELL ...]      (default: every drawn cell)
import sys

import pya

cells = sys.argv[1:] or ["pdslice", "bias", "pullup"]

# LAYERS
# gds layer: fill colour, stipple (0 solid, 1 hatched, 5 light)
look = {
    (64, 20): (0xb8e0b8, 5),   # n-well
    (65, 20): (0x2e8b57, 0),   # diffusion
    (65, 44): (0x1e5aa0, 0),   # taps
    (66, 20): (0xd03030, 0),   # poly
    (66, 13): (0xff9090, 0),   # poly resistor
    (67, 20): (0xa070e0, 1),   # local interconnect
    (68, 20): (0x3070ff, 1),   # metal 1
    (69, 20): (0xe040e0, 1),   # metal 2
    (70, 20): (0x00a8a8, 1),   # metal 3
    (71, 20): (0xb8a000, 1),   # metal 4
    (89, 44): (0xffa000, 5),   # MIM top plate
    (81, 53): (0x909090, 5),   # substrate isolation
}


def picture(cell):
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in look
        if key in look:
            props.fill_color, props.dither_pattern = look[key]
            props.frame_color = look[key][0]
        view.set_layer_properties(it, props)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    # image of the drawing's own proportions, 1000 pixels along its longer side
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = 1000 / max(box.width(), box.height())
    view.save_image(f"doc/{cell}_layout.png", round(box.width() * scale), round(box.height() * scale))


for cell in cells:
    picture(cell)

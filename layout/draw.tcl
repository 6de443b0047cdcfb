# Drawing procedures shared by the drawn cells (layout/pdslice.tcl, layout/bias.tcl, layout/pullup.tcl).
# Coordinates in um, snapped to the 5 nm grid; contacts sized as Magic's wiring rules.

proc q {v} {return [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um \
        [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
    paint $layer
}
proc hw {layer y x1 x2 w} {rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]}
proc vw {layer x y1 y2 w} {rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2}
proc cbox {layer x y dx dy} {rect $layer [expr {$x - $dx/2}] [expr {$y - $dy/2}] [expr {$x + $dx/2}] [expr {$y + $dy/2}]}
# contacts as Magic's wiring rules size them; a longer one (h) is an array of cuts
proc via1 {x y {h 0.26}} {cbox m1 $x $y 0.32 $h; cbox m2 $x $y 0.32 $h; cbox via1 $x $y 0.26 $h}
proc via2 {x y {w 0.28}} {cbox m2 $x $y [expr {$w + 0.09}] $w; cbox m3 $x $y [expr {$w + 0.05}] [expr {$w + 0.05}]; cbox via2 $x $y $w $w}
proc via3 {x y} {cbox m3 $x $y 0.38 0.32; cbox m4 $x $y 0.33 0.33; cbox via3 $x $y 0.32 0.32}
# m1 to m3 or m4 where no m3 wire meets it: m3 pad of the minimum area
proc stack {x y top} {
    via1 $x $y; via2 $x $y; cbox m3 $x $y 0.5 0.5
    if {$top eq "m4"} {via3 $x $y}
}
proc portlabel {name layer x y} {
    box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

proc netlabel {name layer x y} {
    box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name c $layer
}

# GENERATED DEVICES
# one cell a device, named after it (the generator's own names can collide)
proc gen {device name args} {
    set parameters [magic::gencell_defaults $device sky130 [dict create {*}$args]]
    suspendall
    cellname create $name
    pushstack $name
    sky130::${device}_draw $parameters
    property library sky130
    property gencell $device
    property parameters $parameters
    popstack
    resumeall
    return $name
}

proc bbox {cell} {
    load $cell
    set b [property FIXED_BBOX]
    return [lmap v $b {expr {$v * 0.005}}]
}

# OUTPUT: the GDS, then Magic's full rules if CELL_DRC is set (e.g. BIAS_DRC=1; they change the
# output style, so after the GDS), then the size line that make layout checks
proc finish {cell} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
    set var [string toupper $cell]_DRC
    if {[info exists ::env($var)]} {
        drc style drc(full)
        drc on
        drc check
        drc catchup
        puts "DRC errors: [drc list count total]"
        set f [open build/layout/$cell.drc w]
        puts $f [drc listall why]
        close $f
    }
    load $cell
    select top cell
    lassign [lmap v [box values] {expr {$v * 0.005}}] bx1 by1 bx2 by2
    puts [format "%s: %.1f x %.1f um" $cell [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
    quit -noprompt
}

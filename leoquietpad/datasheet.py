"""Datasheet from a sign-off run: python3 -m leoquietpad.datasheet SPEC_DIR SLICE_SPEC_DIR RUN > doc/datasheet.md"""

import os
import sys
import tomllib

from leoquietpad.measure import MeasureError

CONFIG = "signoff/leoquietpad.toml"
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# command benches, whose figures come from no netlist of the run
COMMAND_SOURCES = {
    "model": "model",
    "seq_sim": "logic (Icarus)",
    "seq_flow": "routed (OpenROAD)",
}
EXTRACTED_MARK = "extracted by Magic"


# INPUTS

def read_table(path):
    """Rows of a sign-off spec table.md as dicts keyed by its column names."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != COLUMNS:
        raise MeasureError(f"{path}: unexpected columns {header}")
    if set(lines[1].replace("|", "").strip()) - set("- "):
        raise MeasureError(f"{path}: second line is not the header rule")
    rows = []
    for line in lines[2:]:
        if not (line.startswith("|") and line.endswith("|")):
            raise MeasureError(f"{path}: unparsed line {line!r}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != len(COLUMNS):
            raise MeasureError(f"{path}: {len(cells)} cells in {line!r}")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def read_specs(config):
    """(name, figure, about, stretch) of every [[spec]], the included limits first."""
    with open(config, "rb") as handle:
        project = tomllib.load(handle)
    specs = []
    include = project.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        with open(path, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    specs += project.get("spec", [])
    return [(spec["name"], spec["figure"], spec["about"], spec.get("stretch", False)) for spec in specs]


def source_of(figure, spec_dir):
    """Extracted where a drawn cell was in the bench's netlists of this run, else schematic."""
    bench = figure.split(".")[0]
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    bench_dir = os.path.join(spec_dir, bench)
    try:
        corners = sorted(os.listdir(bench_dir))
    except OSError as error:
        raise MeasureError(f"no run of bench {bench} in {spec_dir}: {error}") from error
    drawn = set()
    read = 0
    for corner in corners:
        path = os.path.join(bench_dir, corner, "cells.spice")
        if not os.path.isfile(path):
            continue
        read += 1
        with open(path) as handle:
            for line in handle:
                if line.startswith("*") and EXTRACTED_MARK in line:
                    drawn.add(line[1:].split(",")[0].strip())
    if not read:
        raise MeasureError(f"bench {bench}: no cells.spice in {bench_dir}")
    return f"extracted ({', '.join(sorted(drawn))})" if drawn else "schematic"


def status_of(text):
    """met, missed or not measured, whatever the run says of schematic or layout."""
    stretch = " (stretch)" if text.endswith("(stretch)") else ""
    for word in ("not measured", "missed", "met"):
        if text.startswith(word):
            return word + stretch
    raise MeasureError(f"unknown status {text!r}")


def joined(rows, specs, spec_dir):
    """Each table row with its spec's name, source and status; every spec must have its row."""
    by_about = {row["Row"]: row for row in rows}
    out = []
    for name, figure, about, stretch in specs:
        if about not in by_about:
            raise MeasureError(f"row {name} ({about!r}) is not in the table")
        row = by_about[about]
        out.append({**row, "name": name, "source": source_of(figure, spec_dir), "stretch": stretch,
                    "Status": status_of(row["Status"])})
    return out


# DOCUMENT

PINS = [
    ("D0, D1", "in", "VCCD", "data of pad 0 and pad 1, 1.8 V CMOS"),
    ("EN", "in", "VCCD", "pad enable, from the wake-up sequencer's en"),
    ("PD", "in", "VCCD", "power-down: bias off, both pads high impedance"),
    ("RDY", "out", "VCCD", "high while the bias is powered and VDDIO_Q is valid"),
    ("DQ0, DQ1", "out", "VDDIO0, VDDIO1", "pads, 3.3 V, high impedance on PD or EN low"),
    ("VCCD, VSSD", "supply", "1.71-1.89 V", "core supply of the input gates and shifters"),
    ("VDDIO_Q, VSSIO_Q", "supply", "3.0-3.6 V", "quiet rails: bias, pre-driver logic, feedback pair"),
    ("VDDIO0, VSSIO0", "supply", "3.0-3.6 V", "stack rails of pad 0"),
    ("VDDIO1, VSSIO1", "supply", "3.0-3.6 V", "stack rails of pad 1"),
]

CONDITIONS = [
    ("VDDIO (all 3.3 V rails together)", "3.0", "3.3", "3.6", "V"),
    ("VCCD", "1.71", "1.8", "1.89", "V"),
    ("Temperature", "-40", "27", "85", "C"),
    ("Load per pad, through its own 10 nH bond", "", "50", "", "pF"),
    ("Shared ground bond (VSSIO0 with VSSIO1), and shared supply bond", "", "10", "", "nH"),
    ("Data rate", "", "50", "", "Mb/s"),
    ("Sequencer clock", "", "50", "", "MHz"),
]

INTRO = """\
leoquietpad is a 3.3 V two-pad output driver hard macro on SKY130 (g5v0d10v5 devices on the pad
side) for the data and management port of an optical-link transceiver. Its edges stay inside
3-7 ns at every corner while two pads falling together bounce their shared 10 nH ground by no
more than 450 mV at the fast corner. A small NMOS starts each fall and the pad voltage, fed back
through two transistors, throttles the main NMOS gate, so the pull-down current ramps instead
of stepping. Gate drive is current-starved from a beta-multiplier bias whose current compensates
the corner, break-before-make, and the pull-up is segmented. Power-down turns the bias off and
puts both pads in high impedance; a wake-up sequencer holds the pads off until the bias has
settled.
"""

SEQUENCING = """\
The macro needs no supply order. While VCCD is below about 1 V the safe shifters hold the
enable and the bias's power-up input low, so the pads stay in high impedance and the bias off
whatever the core logic does. RDY is high only while PD is low, VDDIO_Q is above its rising
trip and VCCD is present: the supply monitor (`supply_ok`) reads VDDIO_Q through a divider,
rises at once when the supply is good (rows `supply_trip_rise`, `rdy_time`; over mismatch its
rising trip stays under the 3.0 V minimum VDDIO, rows `supply_trip_rise_mismatch` and
`rdy_power_up`) and falls once a
low reading has lasted 30-50 ns (`supply_deglitch`), so the quiet rails' ring under the edges
never clears it; its hysteresis (`supply_hysteresis`) keeps it high on a supply that stopped
just above the trip. A fast ramp of VDDIO to about 2 V followed by a slow one sets RDY
only near the slow-ramp rising trip (`supply_power_up`; `pe_trip_stop` prints where), and
released from PD with VDDIO_Q under its rising trip RDY stays low (`supply_release_in_band`):
the monitor reads good only from about 30-60 mV under its rising trip.

The wake-up sequencer (`wake_seq`) takes the 50 MHz clock, PD and RDY, and drives EN. PD high
or RDY low clears it at once. After both release, a two-flop synchroniser and HOLD clock cycles
pass before EN rises, which covers the bias's slowest settling with margin. The clock's phase
against the PD release moves the wake-up by up to one clock period (20 ns). Keep PD high while
the supplies ramp if the clock is not yet running, release it once both supplies are up, and
send data only after EN is high. Raising PD, or RDY falling on a VDDIO dip or a VCCD loss,
stops both pads within a few nanoseconds, and the next release repeats the whole wake-up,
however short the interruption was.
"""


def table_lines(rows):
    lines = ["| row | limit | worst | where | range | source | status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        unit = f" {row['Unit']}" if row["Unit"] else ""
        worst = f"{row['Worst']}{unit}" if row["Worst"] else "-"
        span = f"{row['Least']} to {row['Greatest']}" if row["Least"] else "-"
        name = f"{row['name']} (stretch)" if row["stretch"] else row["name"]
        lines.append(f"| {name}: {row['Row']} | {row['Limit']}{unit} | {worst} | {row['Where'] or '-'} "
                     f"| {span} | {row['source']} | {row['Status']} |")
    return lines


# the drawn cells, each with its own configuration of kind analog: (cell, configuration, caption)
DRAWN = [("pdslice", "signoff/pdslice.toml", "The drawn pull-down slice alone (its own bench, one pad's package):"),
         ("bias", "signoff/bias.toml", "The drawn bias alone (its own bench, both slices' bias inputs as its load):"),
         ("pullup", "signoff/pullup.toml", "The drawn pull-up alone (its own bench, driven by the slice's pre-driver):")]
PICTURES = {"pdslice": "Drawn pull-down slice", "bias": "Drawn bias", "pullup": "Drawn pull-up"}


def document(rows, drawn_rows, run):
    """drawn_rows: (cell, caption, rows) for each drawn cell, in DRAWN's order."""
    out = ["<!-- Generated by python3 -m leoquietpad.datasheet from the sign-off run named below;",
           "     edit leoquietpad/datasheet.py, not this file. -->", "",
           "# leoquietpad datasheet", "", INTRO, "## Pins", "",
           "| pin | direction | domain | function |", "|---|---|---|---|"]
    out += [f"| {pin} | {direction} | {domain} | {function} |" for pin, direction, domain, function in PINS]
    out += ["", "## Operating conditions", "", "| condition | min | typ | max | unit |", "|---|---|---|---|---|"]
    out += [f"| {name} | {low} | {typical} | {high} | {unit} |" for name, low, typical, high, unit in CONDITIONS]
    out += ["", "## Power sequencing, PD and RDY", "", SEQUENCING,
            "## Performance", "",
            f"Every figure below comes from {run}, at the corners tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C),",
            "ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C), with mismatch rows over 20 fixed-seed",
            "samples. The source column is read from each bench's netlists in that run: extracted names",
            "the drawn cells that were simulated as extracted from their layout, every other block",
            "being a schematic, and schematic means no drawn cell was in the bench; model means the",
            "Python model of two-pad bounce and jitter; logic and routed are the sequencer's bench and",
            "its OpenROAD flow. A row marked missed or not measured is not met; its best figure and",
            "reason are in `signoff/pending`.", ""]
    out += table_lines(rows)
    for _, caption, cell_rows in drawn_rows:
        out += ["", caption, ""]
        out += table_lines(cell_rows)
    out += ["", "## Curves", "",
            "![Edges at every corner](edges_corners.png)", "",
            "![Shared-ground bounce at ff_cold against the model](bounce_model_ff_cold.png)", "",
            "![Wake-up at tt](wake_tt.png)", "",
            "![PRBS7 eye at ss_cold and ff_cold](prbs_eye.png)", "", "## Layout", ""]
    out += [line for cell, _, _ in drawn_rows for line in (f"![{PICTURES[cell]}]({cell}_layout.png)", "")]
    return "\n".join(out)


def main(argv):
    if len(argv) != 3 + len(DRAWN):
        print("usage: python3 -m leoquietpad.datasheet SPEC_DIR " + " ".join(f"{cell.upper()}_SPEC_DIR" for cell, _, _ in DRAWN)
              + " RUN", file=sys.stderr)
        return 2
    spec_dir, cell_dirs, run = argv[1], argv[2:-1], argv[-1]
    rows = joined(read_table(os.path.join(spec_dir, "table.md")), read_specs(CONFIG), spec_dir)
    drawn_rows = [(cell, caption, joined(read_table(os.path.join(cell_dir, "table.md")), read_specs(config), cell_dir))
                  for (cell, config, caption), cell_dir in zip(DRAWN, cell_dirs)]
    print(document(rows, drawn_rows, run))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)

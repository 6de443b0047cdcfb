"""Violations and worst slacks of a flow/seq_flow.sh run: python3 flow/seq_figures.py WORK|--views"""
import re
import sys
from pathlib import Path

# the kit's 1.60 V slow and 1.95 V fast views, cold and hot: VCCD 1.71-1.89 V, -40 to 85 C
VIEWS = ("ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def last_count(path, pattern):
    """The count that pattern captures on its last line in the file."""
    found = re.findall(pattern, read(path), re.MULTILINE)
    if not found:
        raise ReportError(f"no '{pattern}' in {path}")
    if not found[-1].isdigit():
        raise ReportError(f"'{found[-1]}' is no count in {path}")
    return int(found[-1])


def whole_count(path):
    """A file that holds one count (the flow's grep -c of DRC markers)."""
    text = read(path).strip()
    if not text.isdigit():
        raise ReportError(f"'{text}' is no count in {path}")
    return int(text)


def slacks(path):
    """{(check, view): slack in ns}, each printed once by flow/seq_sta.tcl."""
    text = read(path)
    table = {}
    for check in CHECKS:
        for view in VIEWS:
            found = re.findall(rf"^{check}_slack_{view}_ns = (-?\d+\.\d+)$", text, re.MULTILINE)
            if len(found) != 1:
                raise ReportError(f"{check} slack at {view}: {len(found)} lines in {path}")
            table[check, view] = float(found[0])
    return table


def figures(work):
    work = Path(work)
    logs = work / "orfs/logs/sky130hd/wake_seq/base"
    reports = work / "orfs/reports/sky130hd/wake_seq/base"
    route_log = logs / "5_2_route.log"

    route = last_count(route_log, r"Number of violations = (\S*)\.$")
    antenna = (last_count(route_log, r"ANT-0002\] Found (\S*) net violations")
               + last_count(route_log, r"ANT-0001\] Found (\S*) pin violations"))
    read(reports / "6_drc.lyrdb")
    klayout = whole_count(reports / "6_drc_count.rpt")
    magic = last_count(work / "magic_drc.log", r"^magic drc errors: (.*)$")
    slack = slacks(work / "sta.log")

    out = {
        "route_violations": route,
        "antenna_violations": antenna,
        "klayout_drc_violations": klayout,
        "magic_drc_violations": magic,
        "violations": route + antenna + klayout + magic,
    }
    for (check, view), value in slack.items():
        out[f"{check}_slack_{view}_ns"] = value
    for check in CHECKS:
        out[f"{check}_slack_ns"] = min(slack[check, view] for view in VIEWS)
    return out


def main(argv):
    if argv[1:] == ["--views"]:
        print(" ".join(VIEWS))
        return 0
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        table = figures(argv[1])
    except ReportError as error:
        print(f"seq_figures: {error}", file=sys.stderr)
        return 1
    for name, value in table.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

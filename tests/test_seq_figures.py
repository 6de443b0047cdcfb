import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "seq_figures.py"
CASE = ROOT / "tests" / "cases" / "seq_flow"
BASE = "orfs/{}/sky130hd/wake_seq/base"


def make_work(tmp_path, route="3", ant_net="1", ant_pin="2", klayout="4", magic="5",
              slacks=(1.5, 2.5, 0.25, 0.75)):
    """A run folder with the reports that seq_flow.sh leaves, figures typed in."""
    logs = tmp_path / BASE.format("logs")
    reports = tmp_path / BASE.format("reports")
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    route_log = (CASE / "5_2_route.log").read_text()
    route_log = route_log.replace("@ROUTE@", route).replace("@NET@", ant_net).replace("@PIN@", ant_pin)
    (logs / "5_2_route.log").write_text(route_log)
    (reports / "6_drc.lyrdb").write_text("<report-database/>\n")
    (reports / "6_drc_count.rpt").write_text(klayout + "\n")
    (tmp_path / "magic_drc.log").write_text(f"Loading DRC CIF style.\nmagic drc errors: {magic}\n")
    setup_slow, setup_fast, hold_slow, hold_fast = slacks
    (tmp_path / "sta.log").write_text(
        "OpenROAD\n"
        f"setup_slack_slow_ns = {setup_slow:.3f}\nhold_slack_slow_ns = {hold_slow:.3f}\n"
        "Startpoint: rdy (input port clocked by clk)\n"
        f"setup_slack_fast_ns = {setup_fast:.3f}\nhold_slack_fast_ns = {hold_fast:.3f}\n")
    return tmp_path


def run(work):
    result = subprocess.run([sys.executable, str(SCRIPT), str(work)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_counts_add_up(tmp_path):
    code, fig = run(make_work(tmp_path))
    assert code == 0
    # the route log holds an earlier iteration's 17 violations: the last count is the result
    assert fig["route_violations"] == 3
    assert fig["antenna_violations"] == 3
    assert fig["klayout_drc_violations"] == 4
    assert fig["magic_drc_violations"] == 5
    assert fig["violations"] == 15


def test_clean_run_is_zero(tmp_path):
    code, fig = run(make_work(tmp_path, "0", "0", "0", "0", "0"))
    assert code == 0
    assert fig["violations"] == 0


def test_worst_slack_either_corner(tmp_path):
    code, fig = run(make_work(tmp_path / "a", slacks=(1.5, 2.5, 0.25, 0.75)))
    assert code == 0
    assert fig["setup_slack_ns"] == 1.5 and fig["hold_slack_ns"] == 0.25
    code, fig = run(make_work(tmp_path / "b", slacks=(2.5, 1.5, 0.75, 0.25)))
    assert code == 0
    assert fig["setup_slack_ns"] == 1.5 and fig["hold_slack_ns"] == 0.25


def test_negative_slack_kept(tmp_path):
    code, fig = run(make_work(tmp_path, slacks=(-0.4, 2.0, 0.3, -0.05)))
    assert code == 0
    assert fig["setup_slack_ns"] == -0.4
    assert fig["hold_slack_ns"] == -0.05


def test_missing_reports_fail(tmp_path):
    for name in ("sta.log", "magic_drc.log", BASE.format("reports") + "/6_drc_count.rpt",
                 BASE.format("reports") + "/6_drc.lyrdb", BASE.format("logs") + "/5_2_route.log"):
        work = make_work(tmp_path / name.replace("/", "_"))
        (work / name).unlink()
        code, _ = run(work)
        assert code == 1, name


def test_garbled_reports_fail(tmp_path):
    work = make_work(tmp_path / "route", route="many")
    assert run(work)[0] == 1
    work = make_work(tmp_path / "drc", klayout="")
    assert run(work)[0] == 1
    work = make_work(tmp_path / "sta")
    text = (work / "sta.log").read_text().replace("hold_slack_fast_ns = 0.750", "hold_slack_fast_ns = INF")
    (work / "sta.log").write_text(text)
    assert run(work)[0] == 1


def test_corner_missing_or_twice_fails(tmp_path):
    work = make_work(tmp_path / "missing")
    text = (work / "sta.log").read_text()
    (work / "sta.log").write_text(text.replace("setup_slack_fast_ns", "setup_slack_typ_ns"))
    assert run(work)[0] == 1
    work = make_work(tmp_path / "twice")
    (work / "sta.log").write_text(text + "setup_slack_slow_ns = 9.000\n")
    assert run(work)[0] == 1

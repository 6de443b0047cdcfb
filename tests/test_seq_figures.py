import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "seq_figures.py"
CASE = ROOT / "tests" / "cases" / "seq_flow"
BASE = "orfs/{}/sky130hd/wake_seq/base"


VIEWS = ("ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95")


def make_work(tmp_path, route="3", ant_net="1", ant_pin="2", klayout="4", magic="5",
              setup=(1.5, 2.5, 3.5, 4.5), hold=(0.25, 0.5, 0.75, 1.0)):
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
    sta = ""
    for view, setup_ns, hold_ns in zip(VIEWS, setup, hold):
        sta += (f"OpenROAD\nsetup_slack_{view}_ns = {setup_ns:.3f}\nhold_slack_{view}_ns = {hold_ns:.3f}\n"
                "Startpoint: rdy (input port clocked by clk)\n")
    (tmp_path / "sta.log").write_text(sta)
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


def test_worst_slack_at_any_view(tmp_path):
    for worst in range(len(VIEWS)):
        setup = [2.0 + k for k in range(len(VIEWS))]
        hold = [0.5 + k for k in range(len(VIEWS))]
        setup[worst], hold[-1 - worst] = 0.125, 0.075
        code, fig = run(make_work(tmp_path / str(worst), setup=setup, hold=hold))
        assert code == 0
        assert fig["setup_slack_ns"] == 0.125, worst
        assert fig["hold_slack_ns"] == 0.075, worst
        assert fig[f"setup_slack_{VIEWS[worst]}_ns"] == 0.125


def test_negative_slack_kept(tmp_path):
    code, fig = run(make_work(tmp_path, setup=(2.0, -0.4, 3.0, 3.0), hold=(0.3, 0.3, -0.05, 0.3)))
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
    text = (work / "sta.log").read_text().replace("hold_slack_ff_n40C_1v95_ns = 0.750",
                                                  "hold_slack_ff_n40C_1v95_ns = INF")
    assert "INF" in text
    (work / "sta.log").write_text(text)
    assert run(work)[0] == 1


def test_corner_missing_or_twice_fails(tmp_path):
    work = make_work(tmp_path / "missing")
    text = (work / "sta.log").read_text()
    (work / "sta.log").write_text(text.replace("setup_slack_ff_100C_1v95_ns", "setup_slack_tt_025C_1v80_ns"))
    assert run(work)[0] == 1
    work = make_work(tmp_path / "twice")
    (work / "sta.log").write_text(text + "setup_slack_ss_n40C_1v60_ns = 9.000\n")
    assert run(work)[0] == 1

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = (ROOT / "rtl" / "wake_seq.sv").read_text()


def run(tmp_path, rtl_text):
    """tb/seq_sim.sh on a copy of the RTL, with a short random part."""
    rtl = tmp_path / "wake_seq.sv"
    rtl.write_text(rtl_text)
    env = dict(os.environ, SEQ_RTL=str(rtl), SEQ_EVENTS="300", SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run(["bash", "tb/seq_sim.sh"], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return result.returncode, figures


def mutate(old, new):
    assert old in RTL
    return RTL.replace(old, new)


def test_rtl_passes(tmp_path):
    assert run(tmp_path, RTL) == (0, {"failures": 0, "unknown_outputs": 0})


def test_rdy_left_out_of_clear_fails(tmp_path):
    code, fig = run(tmp_path, mutate("assign clr = pd | ~rdy;", "assign clr = pd;"))
    assert code == 0
    assert fig["failures"] > 100


def test_count_kept_through_clear_fails(tmp_path):
    # R8: a short PD pulse clears en but leaves the count at its end
    code, fig = run(tmp_path, mutate("      count <= '0;\n      en    <= 1'b0;", "      en    <= 1'b0;"))
    assert code == 0
    assert fig["failures"] > 100


def test_one_cycle_early_fails(tmp_path):
    code, fig = run(tmp_path, mutate("count == CW'(HOLD - 1)", "count == CW'(HOLD - 2)"))
    assert code == 0
    assert fig["failures"] > 100


def test_synchronous_clear_gives_unknown_output(tmp_path):
    rtl = mutate("  always_ff @(posedge clk or posedge clr) begin\n    if (clr) begin",
                 "  always_ff @(posedge clk) begin\n    if (clr) begin")
    code, fig = run(tmp_path, rtl)
    assert code == 0
    assert fig["unknown_outputs"] > 0
    assert fig["failures"] >= fig["unknown_outputs"]


def test_build_error_exits_nonzero(tmp_path):
    code, fig = run(tmp_path, mutate("assign clr = pd | ~rdy;", "assign clr = pd | ;"))
    assert code != 0
    assert "failures" not in fig


def test_run_without_summary_exits_nonzero(tmp_path):
    code, fig = run(tmp_path, mutate("endmodule", "  initial #1000 $finish;\nendmodule"))
    assert code != 0
    assert "failures" not in fig


def test_missing_rtl_exits_nonzero(tmp_path):
    env = dict(os.environ, SEQ_RTL=str(tmp_path / "none.sv"), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run(["bash", "tb/seq_sim.sh"], cwd=ROOT, env=env, capture_output=True)
    assert result.returncode != 0

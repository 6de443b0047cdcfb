import pytest

from leoquietpad import datasheet
from leoquietpad.measure import MeasureError

TABLE = "tests/cases/spec_table.md"
RUN = "tests/cases/datasheet_run"


def test_table_rows_and_cells():
    rows = datasheet.read_table(TABLE)
    assert [row["Row"] for row in rows] == ["Falling edge", "Model error"]
    assert rows[0]["Worst"] == "3.601" and rows[0]["Where"] == "ff_cold"
    assert rows[1]["Worst"] == "" and rows[1]["Status"] == "not measured"


def test_join_marks_source_status_and_keeps_spec_order():
    specs = [("model_bounce", "model.bounce_error_pct", "Model error", False),
             ("fall_time", "switching.fall_ns", "Falling edge", False)]
    rows = datasheet.joined(datasheet.read_table(TABLE), specs, RUN)
    assert [(row["name"], row["source"], row["Status"]) for row in rows] == [
        ("model_bounce", "model", "not measured"), ("fall_time", "extracted (pdslice)", "met")]


def test_source_from_the_run_netlists():
    assert datasheet.source_of("switching.fall_ns", RUN) == "extracted (pdslice)"
    assert datasheet.source_of("supply_ok_tb.trip_rise_v", RUN) == "schematic"
    assert datasheet.source_of("seq_flow.violations", RUN) == "routed (OpenROAD)"


def test_status_never_copies_schematic():
    assert datasheet.status_of("met on the schematic") == "met"
    assert datasheet.status_of("missed on the schematic") == "missed"
    assert datasheet.status_of("missed on the schematic (stretch)") == "missed (stretch)"
    assert datasheet.status_of("not measured") == "not measured"
    with pytest.raises(MeasureError):
        datasheet.status_of("passed")


def test_missing_row_fails():
    specs = [("rise_time", "switching.rise_ns", "Rising edge", False)]
    with pytest.raises(MeasureError):
        datasheet.joined(datasheet.read_table(TABLE), specs, RUN)


def test_bench_without_netlists_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.source_of("nobench.figure", RUN)
    (tmp_path / "wake" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError):
        datasheet.source_of("wake.wake_ns", str(tmp_path))


def test_garbled_table_fails(tmp_path):
    lines = open(TABLE).read().splitlines()
    short = tmp_path / "short.md"
    short.write_text("\n".join(lines[:2] + ["| Falling edge | at most 7 | 3.6 |"]) + "\n")
    with pytest.raises(MeasureError):
        datasheet.read_table(short)
    header = tmp_path / "header.md"
    header.write_text("\n".join(["| Row | Limit |"] + lines[1:]) + "\n")
    with pytest.raises(MeasureError):
        datasheet.read_table(header)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_table(tmp_path / "table.md")


def test_document_gives_each_drawn_cell_its_table_and_picture():
    rows = datasheet.joined(datasheet.read_table(TABLE), [("fall_time", "switching.fall_ns", "Falling edge", False)], RUN)
    drawn = [(cell, caption, rows) for cell, _, caption in datasheet.DRAWN]
    text = datasheet.document(rows, drawn, "a test run")
    for cell, _, caption in datasheet.DRAWN:
        assert caption in text
        assert f"({cell}_layout.png)" in text
    assert text.count("| fall_time: Falling edge |") == 1 + len(datasheet.DRAWN)


def test_main_wants_every_drawn_cells_table(capsys):
    assert datasheet.main(["datasheet", "spec", "pdslice_spec", "a run"]) == 2
    assert "BIAS_SPEC_DIR" in capsys.readouterr().err

import pytest

from leoquietpad import datasheet
from leoquietpad.measure import MeasureError

TABLE = "tests/cases/spec_table.md"


def test_table_rows_and_cells():
    rows = datasheet.read_table(TABLE)
    assert [row["Row"] for row in rows] == ["Falling edge", "Model error"]
    assert rows[0]["Worst"] == "3.601" and rows[0]["Where"] == "ff_cold"
    assert rows[1]["Worst"] == "" and rows[1]["Status"] == "not measured"


def test_join_marks_source_and_keeps_spec_order():
    specs = [("model_bounce", "model.bounce_error_pct", "Model error", False),
             ("fall_time", "switching.fall_ns", "Falling edge", False)]
    rows = datasheet.joined(datasheet.read_table(TABLE), specs)
    assert [(row["name"], row["source"]) for row in rows] == [("model_bounce", "model"),
                                                               ("fall_time", "extracted")]


def test_missing_row_fails():
    specs = [("rise_time", "switching.rise_ns", "Rising edge", False)]
    with pytest.raises(MeasureError):
        datasheet.joined(datasheet.read_table(TABLE), specs)


def test_unknown_bench_fails():
    with pytest.raises(MeasureError):
        datasheet.source_of("nobench.figure")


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

"""The spec table of the last signoff run, as the ogee commands read it."""

import pytest

from ogee.bench import values

HEADER = "row,where,value,unit,netlist\n"


def table(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_rows_by_name_and_point(tmp_path):
    path = table(tmp_path, HEADER + "floor_khz,typ,12.5,kHz,layout\nfloor_khz,slow,250,kHz,layout\n")
    assert values.read(path) == {("floor_khz", "typ"): 12.5, ("floor_khz", "slow"): 250}
    assert values.figure("floor_khz", "slow", path) == 250


@pytest.mark.parametrize("text, message", [
    ("", "columns"),
    ("name,value\nx,1\n", "columns"),
    (HEADER + "floor_khz,typ,fast,kHz,layout\n", "not a number"),
    (HEADER + "floor_khz,typ,inf,kHz,layout\n", "not finite"),
    (HEADER + "floor_khz,typ,1,kHz,layout\nfloor_khz,typ,2,kHz,layout\n", "given twice"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    with pytest.raises(values.ValuesError, match=message):
        values.read(table(tmp_path, text))


def test_missing_table_and_row_fail(tmp_path):
    with pytest.raises(values.ValuesError, match="missing"):
        values.read(tmp_path / "none.csv")
    with pytest.raises(values.ValuesError, match="no such row"):
        values.figure("other", "typ", table(tmp_path, HEADER + "floor_khz,typ,1,kHz,layout\n"))

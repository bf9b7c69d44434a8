"""Figures of the last `signoff run`, from its spec table, so the ogee commands need not simulate again."""

import csv
import math
from pathlib import Path

from ogee.cells import ROOT
from ogee.errors import OgeeError

VALUES = ROOT / "build" / "signoff" / "ogee" / "spec" / "values.csv"
COLUMNS = ("row", "where", "value")


class ValuesError(OgeeError):
    pass


def read(path=None):
    """Each row's value at each point, keyed by (row, where)."""
    path = Path(path or VALUES)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValuesError(f"{path}: missing (run `make signoff`, or pass --simulate)") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in COLUMNS):
        raise ValuesError(f"{path}: expected the columns {', '.join(COLUMNS)}, found {reader.fieldnames}")
    values = {}
    for number, entry in enumerate(reader, 2):
        key = (entry["row"], entry["where"])
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise ValuesError(f"{path}: line {number}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ValuesError(f"{path}: line {number}: value {entry['value']!r} is not finite")
        if key in values:
            raise ValuesError(f"{path}: line {number}: {key[0]} at {key[1]} given twice")
        values[key] = value
    return values


def absence(values, row, where):
    """Why values has no figure of row at where, as 'no ROW at WHERE (it has ...)'."""
    known = sorted({point for name, point in values if name == row})
    found = f"it has {', '.join(known)}" if known else "it has no such row"
    return f"no {row} at {where} ({found})"


def figure(row, where, path=None):
    path = path or VALUES
    values = read(path)
    if (row, where) not in values:
        raise ValuesError(f"{Path(path)}: {absence(values, row, where)}")
    return values[(row, where)]

"""The cell set: names, ports and generator families."""

from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class CellError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    family: str
    kit_neighbour: str

    @property
    def signals(self):
        return tuple(port for port in self.ports if port not in ("VDD", "VSS"))

    @property
    def schematic(self):
        return ROOT / "cells" / f"{self.name}.sch"

    @property
    def symbol(self):
        return ROOT / "cells" / f"{self.name}.sym"


def _cell(name, ports, family, neighbour):
    return Cell(name, tuple(ports.split()), family, neighbour)


# Every cell of the set, in the order of the configuration.
CELLS = {cell.name: cell for cell in (
    _cell("og_tspc_dff_2", "D CLK Q VDD VSS", "tspc", "sg13g2_dfrbpq_2"),
    _cell("og_msdff_2", "D CLK Q VDD VSS", "msdff", "sg13g2_dfrbpq_2"),
    _cell("og_mux2_2", "A0 A1 S X VDD VSS", "mux", "sg13g2_mux2_2"),
    _cell("og_tbuf_4", "A TE_B Z VDD VSS", "tristate", "sg13g2_ebufn_4"),
    _cell("og_tspc_dff_4", "D CLK Q VDD VSS", "tspc", "sg13g2_dfrbpq_2"),
    _cell("og_tspc_dffr_2", "D CLK RESET_B Q VDD VSS", "tspc", "sg13g2_dfrbpq_2"),
    _cell("og_tspc_and2dff_2", "A B CLK Q VDD VSS", "tspc", "sg13g2_dfrbpq_1"),
    _cell("og_muxi2_2", "A0 A1 S Y VDD VSS", "mux", "sg13g2_mux2_2"),
    _cell("og_mux2_4", "A0 A1 S X VDD VSS", "mux", "sg13g2_mux2_2"),
    _cell("og_mux4_2", "A0 A1 A2 A3 S0 S1 X VDD VSS", "mux", "sg13g2_mux4_1"),
    _cell("og_tinv_2", "A TE_B Z VDD VSS", "tristate", "sg13g2_einvn_2"),
    _cell("og_clkbuf_8", "A X VDD VSS", "clkbuf", "sg13g2_buf_8"),
)}


def lookup(name):
    try:
        return CELLS[name]
    except KeyError:
        known = ", ".join(CELLS)
        raise CellError(f"unknown cell {name!r} (the set is: {known})") from None


def generator(cell):
    """The generator function of a cell, or None where its family has no generator for it yet."""
    import importlib

    try:
        module = importlib.import_module(f"layout.{cell.family}")
    except ModuleNotFoundError:
        return None
    return getattr(module, "GENERATORS", {}).get(cell.name)


def drawn():
    """Cells whose schematic and generator both exist."""
    return [cell for cell in CELLS.values() if cell.schematic.is_file() and generator(cell) is not None]

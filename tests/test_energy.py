"""Internal energy of the committed Liberty against the supply current integrated by hand."""

import os
import shutil
import subprocess
from pathlib import Path

from ogee import liberty as reader
from ogee.char import engine

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
SLEW = 0.0966e-9
LOAD = 46.8e-15
FALL_AT = 2e-9
END = 4e-9


def liberty_fall_energy():
    """og_mux2_2's fall_power from A0 at 96.6 ps and 46.8 fF, in J."""
    library = reader.read(ROOT / "lib" / "ogee_typ_1p20V_25C.lib")
    pin = reader.pin(reader.cell(library, "og_mux2_2"), "X")
    (power,) = [group for group in pin.subgroups("internal_power")
                if group.attribute("related_pin") == "A0" and group.attribute("when") is None]
    table = reader.table(library, power, "fall_power")
    return engine.interpolate(table, 0.0966, 0.0468) * 1e-12


def integrate(rows, start, stop):
    total = 0.0
    for (t0, i0), (t1, i1) in zip(rows, rows[1:]):
        if t1 <= start or t0 >= stop:
            continue
        total += (i0 + i1) / 2 * (t1 - t0)
    return total


def supply_energy(folder, netlist, side):
    """Energy that VDD delivers while A0 falls with X following it, less the settled leakage."""
    full = SLEW / 0.6
    deck = "\n".join([
        "og_mux2_2 fall energy from the supply current",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {netlist}",
        ".temp 25",
        f"vvdd VDD 0 {VDD}",
        "vvss VSS 0 0",
        f"va0 A0 0 pwl(0 0 0.1n 0 {0.1e-9 + full} {VDD} {FALL_AT} {VDD} {FALL_AT + full} 0 {END} 0)",
        f"va1 A1 0 {VDD * side}",
        "vs S 0 0",
        "xdut A0 A1 S X VDD VSS og_mux2_2",
        f"cload X 0 {LOAD}",
        ".control", "set num_threads=1", "tran 1p 4n 0 1p",
        "set wr_singlescale", "wrdata supply.txt i(vvdd)", "quit", ".endc", ".end", ""])
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=True,
                   env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    rows = []
    for line in (folder / "supply.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 2:
            rows.append((float(words[0]), -float(words[1])))
    assert rows[-1][0] >= END * 0.999
    settled = [current for time, current in rows if time >= END - 0.3e-9]
    leakage = sum(settled) / len(settled)
    return VDD * (integrate(rows, FALL_AT, END) - leakage * (END - FALL_AT))


def test_mux_fall_energy_against_supply_current(extracted, tmp_path):
    folder = extracted("og_mux2_2")
    netlist = folder / "og_mux2_2.spice"
    by_hand = max(supply_energy(tmp_path / f"side{side}", netlist, side) for side in (0, 1))
    committed = liberty_fall_energy()
    # the falling output's load discharges to ground, so all of this is the cell's own energy
    assert by_hand > 0
    assert abs(committed - by_hand) <= 0.1 * by_hand, (committed, by_hand)

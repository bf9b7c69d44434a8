"""Second simulations of figures that signoff does not simulate again, or does so with another
stimulus: plain decks, written apart from the characterisation, against the committed Liberty."""

import shutil
from pathlib import Path

import pytest

from ogee import liberty
from ogee.char import run

ROOT = Path(__file__).resolve().parent.parent
needs_tools = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("signoff")),
                                 reason="ngspice or signoff is not on PATH")
SLOW = ROOT / "lib" / "ogee_slow_1p08V_125C.lib"
TYP = ROOT / "lib" / "ogee_typ_1p20V_25C.lib"


def arc(path, cell, pin, related, kind):
    library = liberty.read(path)
    return library, liberty.timings(liberty.pin(liberty.cell(library, cell), pin), related_pin=related, type=kind)[0]


@pytest.fixture(scope="module")
def netlists(built):
    for cell in ("og_tbuf_4", "og_tspc_dff_2"):
        built(cell)
    return run.extract(["og_tbuf_4", "og_tspc_dff_2"])


# Z is held at 0 V by a stiff source through a switch that opens as TE_B starts to fall.
ENABLE = """enable arc, og_tbuf_4, slow corner
.lib cornerMOSlv.lib mos_ss
.temp 125
.include {netlist}
vvdd VDD 0 1.08
vvss VSS 0 0
va A 0 1.08
vte TE_B 0 pwl(0 1.08 2n 1.08 {end_ramp} 0)
vgrip grip 0 0
vopen open 0 pwl(0 1 1.99n 1 2n 0)
sgrip Z grip open 0 grip_switch
.model grip_switch sw vt=0.5 vh=0.1 ron=1 roff=1e14
cz Z 0 1f
xdut A TE_B Z VDD VSS og_tbuf_4
.control
set num_threads=1
tran 2p 9n 0 2p
meas tran delay trig v(te_b) val=0.54 fall=1 targ v(z) val=0.54 rise=1
echo "figure delay $&delay"
quit
.endc
.end
"""


@needs_tools
def test_enable_from_the_rail_at_the_slowest_edge(tmp_path, netlists, plain_deck):
    library, timing = arc(SLOW, "og_tbuf_4", "Z", "TE_B", "three_state_enable")
    table = liberty.table(library, timing, "cell_rise")
    slew, load = table.index_1[-1], table.index_2[0]
    assert load == 0.001
    deck = ENABLE.format(netlist=netlists / "og_tbuf_4.spice", end_ramp=f"{2e-9 + slew / 0.6 * 1e-9:.6g}")
    measured = plain_deck(tmp_path, deck)["delay"] * 1e9
    assert measured == pytest.approx(table.values[-1][0], abs=max(0.002, 0.05 * abs(table.values[-1][0])))


# Z is pinned at mid-supply; the driver lets go when its current is down to a tenth.
DISABLE = """disable arc, og_tbuf_4, slow corner
.lib cornerMOSlv.lib mos_ss
.temp 125
.include {netlist}
vvdd VDD 0 1.08
vvss VSS 0 0
va A 0 {a_level}
vte TE_B 0 pwl(0 0 1n 0 {end_ramp} 1.08)
vz Z 0 0.54
xdut A TE_B Z VDD VSS og_tbuf_4
.control
set num_threads=1
tran 1p 3n 0 1p
meas tran on find i(vz) at=0.9n
let tenth = on / 10
meas tran delay trig v(te_b) val=0.54 rise=1 targ i(vz) val=$&tenth cross=1 td=1n
echo "figure delay $&delay"
quit
.endc
.end
"""


@needs_tools
@pytest.mark.parametrize("edge, a_level", [("rise", 0.0), ("fall", 1.08)])
def test_disable_at_the_second_slew(tmp_path, netlists, plain_deck, edge, a_level):
    library, timing = arc(SLOW, "og_tbuf_4", "Z", "TE_B", "three_state_disable")
    table = liberty.table(library, timing, f"cell_{edge}")
    slew = table.index_1[1]
    deck = DISABLE.format(netlist=netlists / "og_tbuf_4.spice", a_level=a_level,
                          end_ramp=f"{1e-9 + slew / 0.6 * 1e-9:.6g}")
    measured = plain_deck(tmp_path, deck)["delay"] * 1e9
    assert measured == pytest.approx(table.values[1][0], abs=max(0.002, 0.05 * abs(table.values[1][0])))


# D high, Q low, CLK low: the clock's first rise loads 0, D rises while the clock is high,
# and the clock falls; the supply current is read from 1.5 us to 1.9 us, with gear integration.
# The characterisation reaches the same state in another order (D rises after the clock falls).
LEAKAGE = """leakage, og_tspc_dff_2, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
vvdd VDD 0 1.2
vvss VSS 0 0
vclk CLK 0 pwl(0 0 0.5n 0 0.55n 1.2 1.5n 1.2 1.55n 0)
vd D 0 pwl(0 0 1n 0 1.05n 1.2)
xdut D CLK Q VDD VSS og_tspc_dff_2
cq Q 0 1f
.control
set num_threads=1
option method=gear
tran 10p 2u 0 5n
meas tran supply avg i(vvdd) from=1.5u to=1.9u
meas tran data avg i(vd) from=1.5u to=1.9u
meas tran q find v(q) at=1.9u
let power = -(1.2 * supply + 1.2 * data)
echo "figure power $&power"
echo "figure q $&q"
quit
.endc
.end
"""


@needs_tools
def test_tspc_leakage_of_a_held_state(tmp_path, netlists, plain_deck):
    library = liberty.read(TYP)
    cell = liberty.cell(library, "og_tspc_dff_2")
    values = {group.attribute("when"): float(group.attribute("value")) for group in cell.subgroups("leakage_power")}
    figures = plain_deck(tmp_path, LEAKAGE.format(netlist=netlists / "og_tspc_dff_2.spice"))
    assert figures["q"] < 0.12
    assert figures["power"] * 1e12 == pytest.approx(values["!CLK&D&!Q"], rel=0.35)


# Z is held by a stiff source at the level that A drives, so TE_B's edges move no output;
# VDD's charge over each edge, less the leakage before it, is the energy.
ENABLE_HELD = """enable energy with the output held, og_tbuf_4, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
vvdd VDD 0 1.2
vvss VSS 0 0
va A 0 {level}
vz Z 0 {level}
vte TE_B 0 pwl(0 1.2 0.5n 1.2 {fall_end} 0 2n 0 {rise_end} 1.2 4n 1.2)
xdut A TE_B Z VDD VSS og_tbuf_4
.control
set num_threads=1
tran 1p 4n 0 1p
meas tran leak find i(vvdd) at=0.45n
meas tran fall integ i(vvdd) from=0.5n to=2n
meas tran rise integ i(vvdd) from=2n to=4n
let fall_energy = -1.2 * (fall - leak * 1.5e-9)
let rise_energy = -1.2 * (rise - leak * 2e-9)
echo "figure fall $&fall_energy"
echo "figure rise $&rise_energy"
quit
.endc
.end
"""


@needs_tools
def test_enable_energy_with_the_output_held_at_the_second_slew(tmp_path, netlists, plain_deck):
    library = liberty.read(TYP)
    (group,) = liberty.pin(liberty.cell(library, "og_tbuf_4"), "TE_B").subgroups("internal_power")
    tables = {edge: liberty.table(library, group, f"{edge}_power") for edge in ("rise", "fall")}
    slew = tables["rise"].index_1[1]
    full = slew / 0.6 * 1e-9
    measured = {"rise": [], "fall": []}
    for level in (0.0, 1.2):
        deck = ENABLE_HELD.format(netlist=netlists / "og_tbuf_4.spice", level=level,
                                  fall_end=f"{0.5e-9 + full:.6g}", rise_end=f"{2e-9 + full:.6g}")
        figures = plain_deck(tmp_path / f"a{level}", deck)
        for edge in measured:
            measured[edge].append(figures[edge] * 1e12)
    # the table takes the larger of the two levels of A on each edge
    for edge, values in measured.items():
        expected = tables[edge].values[0][1]
        assert max(values) == pytest.approx(expected, abs=max(0.0003, 0.1 * abs(expected))), (edge, values)

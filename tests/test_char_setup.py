import shutil

import pytest

from ogee.char import corners, measure, run, spec

needs_tools = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("signoff")),
                                 reason="ngspice or signoff is not on PATH")
CELL = "og_tspc_dff_2"

# One plain transient per data offset, written apart from the search: a single clock edge at
# 2 ns, data rising before it, a 2 ps step, and clock-to-Q read at 50%. Data 5 ps later
# than the found setup must grow clock-to-Q past 5%, and 5 ps earlier must not.
PLAIN = """setup cross-check, {cell}
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
vvdd VDD 0 1.2
vvss VSS 0 0
vclk CLK 0 pwl(0 0 0.2n 0 {clock_top} 1.2 1.2n 1.2 {clock_down} 0 2n 0 {edge_top} 1.2 6n 1.2)
vd D 0 pwl(0 0 {data_start} 0 {data_top} 1.2 6n 1.2)
xdut D CLK Q VDD VSS {cell}
cq Q 0 1f
.control
set num_threads=1
tran 2p 4n 0 2p
meas tran c2q trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 rise=1 td=1.9n
echo "figure c2q $&c2q"
quit
.endc
.end
"""


def searched(tmp_path, name, kind):
    """The engine's search of one constraint, D rising, at the sharpest slews and typ."""
    cell = spec.load([name], run.extract([name]))[name]
    plan = measure.Plan(corners.select(["typ"])[0], tmp_path / "search")
    measure.add_testbench(plan, cell)
    measure.constraint_runs(plan, cell, name, points=[(0, 0)])
    return cell, plan.results(plan.session.run())[(kind, name, "D", "rise", 0, 0)]


def edges(cell):
    clock_full = measure.ramp(cell.constraint_slews("CLK")[0])
    data_full = measure.ramp(cell.constraint_slews("D")[0])
    timing = {"clock_top": f"{0.2e-9 + clock_full:.6g}", "clock_down": f"{1.2e-9 + clock_full:.6g}",
              "edge_top": f"{2e-9 + clock_full:.6g}", "data_low": f"{1.4e-9 + data_full:.6g}"}
    return 2e-9 + clock_full / 2, data_full, timing


@needs_tools
def test_setup_is_where_clock_to_q_has_grown_by_five_percent(tmp_path, built, plain_deck):
    built(CELL)
    cell, setup = searched(tmp_path, CELL, "setup")
    centre, data_full, timing = edges(cell)
    offsets = {"settled": 0.8e-9, "earlier": setup * 1e-9 + 5e-12, "later": setup * 1e-9 - 5e-12}
    growth = {}
    for name, offset in offsets.items():
        start = centre - offset - data_full / 2
        deck = PLAIN.format(cell=CELL, netlist=cell.netlist, data_start=f"{start:.6g}",
                            data_top=f"{start + data_full:.6g}", **timing)
        growth[name] = plain_deck(tmp_path / name, deck)["c2q"]
    print(f"setup {setup:.4f} ns; clock-to-Q in s: {growth}")
    assert growth["earlier"] <= 1.05 * growth["settled"]
    assert growth["later"] > 1.05 * growth["settled"]

# The same cross-check on the kit flop's hold, D rising, which the datasheets quote: the
# edge captures 0 and D rises `offset` after the clock's midpoint.
HOLD = """hold cross-check, {cell}
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
vvdd VDD 0 1.2
vvss VSS 0 0
vclk CLK 0 pwl(0 0 0.2n 0 {clock_top} 1.2 1.2n 1.2 {clock_down} 0 2n 0 {edge_top} 1.2 6n 1.2)
vd D 0 pwl(0 1.2 1.4n 1.2 {data_low} 0 {data_start} 0 {data_top} 1.2 6n 1.2)
xdut Q CLK D VDD VDD VSS {cell}
cq Q 0 1f
.control
set num_threads=1
tran 2p 4n 0 2p
meas tran c2q trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1 td=1.9n
echo "figure c2q $&c2q"
quit
.endc
.end
"""
KIT_FLOP = "sg13g2_dfrbpq_2"


@needs_tools
@pytest.mark.xfail(strict=True, reason="listed miss: the searches' fixed 25 ps step puts the kit flop's hold "
                   "(D rising, 18.6 ps slews) near 15 ps, while 2 ps steps put it near 7 ps, so the datasheets' "
                   "kit hold is about 8 ps too late (og_tspc_dff_2's setup, D rising, agrees with a 2 ps search within 1.5 ps)")
def test_kit_hold_is_where_clock_to_q_has_grown_by_five_percent(tmp_path, plain_deck):
    cell, hold = searched(tmp_path, KIT_FLOP, "hold")
    centre, data_full, timing = edges(cell)
    offsets = {"settled": 1.5e-9, "later": hold * 1e-9 + 5e-12, "earlier": hold * 1e-9 - 5e-12}
    growth = {}
    for name, offset in offsets.items():
        start = centre + offset - data_full / 2
        deck = HOLD.format(cell=KIT_FLOP, netlist=cell.netlist, data_start=f"{start:.6g}",
                           data_top=f"{start + data_full:.6g}", **timing)
        growth[name] = plain_deck(tmp_path / name, deck)["c2q"]
    print(f"hold {hold:.4f} ns; clock-to-Q in s: {growth}")
    assert growth["later"] <= 1.05 * growth["settled"]
    assert growth["earlier"] > 1.05 * growth["settled"]

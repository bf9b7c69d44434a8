"""Plain decks, with their own stimulus and ngspice's own meas lines, against figures of the benches."""

import pytest

from ogee.bench import flop, glitch, hold_floor, paper, sim

TSPC = "og_tspc_dff_2"
MAX_TRANSITION = 0.54e-9
RAMP = MAX_TRANSITION / 0.6

HEADER = """{title}
.lib cornerMOSlv.lib {section}
.temp {temp}
.include {dut}
.include {inverter}
vdd VDD 0 {vdd}
vss VSS 0 0
xdut D CLK Q VDD VSS og_tspc_dff_2
xload L Q VDD VSS sg13g2_inv_1
"""


@pytest.fixture(scope="module")
def netlists(extracted):
    extracted(TSPC, flop.INVERTER)
    return {"dut": sim.netlist(TSPC), "inverter": sim.netlist(flop.INVERTER)}


def deck(netlists, title, section, temp, vdd, sources, control):
    head = HEADER.format(title=title, section=section, temp=temp, vdd=vdd, **netlists)
    return head + sources + "\n.control\nset num_threads=1\n" + control + "\nquit\n.endc\n.end\n"


def test_rising_edge_droop_of_qn_at_typ(tmp_path, netlists, plain_deck):
    """QN with D held low, at the third rising edge of a max_transition clock, against the glitch bench.

    The bench's rising-edge figure at typ is 10.07% and its falling-edge one 1.16%, so a factor
    of 2 or a swapped edge falls outside 10% of the bench's figure."""
    period = 2 * (1e-9 + RAMP)
    sources = (f"vclk CLK 0 pulse(0 1.2 1n {RAMP} {RAMP} {period / 2 - RAMP} {period})\n"
               "vd D 0 0\n")
    start = 1e-9 + 2 * period
    control = (f"tran 2p {start + period}\n"
               f"meas tran low min v(xdut.qn) from={start} to={start + period / 2}\n"
               "let droop = 100 * (1.2 - low) / 1.2\n"
               "echo \"figure droop $&droop\"")
    plain = plain_deck(tmp_path / "plain", deck(netlists, "QN at a rising edge with D low, typ", "mos_tt", 25,
                                                 1.2, sources, control))["droop"]

    point = sim.Point.own("typ", "tt", 1.2, 25)
    figures, _ = glitch.measure(point, netlists["dut"], netlists["inverter"], tmp_path / "bench", 0.54)
    assert plain == pytest.approx(figures["max_transition_rise_qn_pct"], rel=0.1)


def test_edge_loss_of_x_at_typ(tmp_path, netlists, plain_deck):
    """X floating high 1 ns into the clock-high phase at 200 MHz, against the hold floor's edge loss.

    The bench reports 20.9% of the supply at typ, from X in the driven pattern."""
    period = 5e-9
    data_ramp = 100e-12
    delay = period / 2
    sources = (f"vclk CLK 0 pulse(0 1.2 {delay} {RAMP} {RAMP} {period / 2 - RAMP} {period})\n"
               f"vd D 0 pulse(1.2 0 {delay + period - period / 4} {data_ramp} {data_ramp} "
               f"{period - data_ramp} {2 * period})\n")
    when = delay + 5 * period + 0.9 * RAMP + hold_floor.EDGE_SETTLE
    control = (f"tran 2p {when + period}\n"
               f"meas tran x find v(xdut.x) at={when}\n"
               "let loss = 100 * (1.2 - x) / 1.2\n"
               "echo \"figure loss $&loss\"")
    plain = plain_deck(tmp_path / "plain", deck(netlists, "X after a rising edge that samples 0, typ", "mos_tt",
                                                 25, 1.2, sources, control))["loss"]

    point = sim.Point.own("typ", "tt", 1.2, 25)
    paths = hold_floor.Paths(netlists["dut"], netlists["inverter"])
    verdict = hold_floor.trial(point, TSPC, paths, tmp_path / "bench", hold_floor.START, "pattern", MAX_TRANSITION)
    assert verdict.start_where.startswith("X ")
    assert plain == pytest.approx(100 * verdict.start_loss / 1.2, rel=0.1)


@pytest.mark.parametrize("frequency, holds", [(50e3, True), (10e3, False)])
def test_held_one_at_slow_against_the_paper_bench(tmp_path, netlists, plain_deck, frequency, holds):
    """Q through the clock-low phase after a sampled 1 at the slow corner, by a plain deck.

    The paper bench finds og_tspc_dff_2 working at 50 kHz and losing a held 1 at 10 kHz, where
    Q falls through half supply within the low phase."""
    period = 1 / frequency
    ramp = paper.SLEW / 0.6
    data_ramp = 1e-9
    sources = (f"vclk CLK 0 pulse(0 1.08 {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})\n"
               f"vd D 0 pulse(0 1.08 {period / 4} {data_ramp} {data_ramp} {period - data_ramp} {2 * period})\n")
    # Rising edges come at 0.5, 1.5 and 2.5 periods and sample 1, 0 and 1, so Q holds 1 through
    # the low phase from 3 to 3.5 periods.
    start, stop = 3 * period + period / 100, 3.5 * period - period / 100
    control = (f"tran {period / 1000} {3.6 * period}\n"
               f"meas tran low min v(q) from={start} to={stop}\n"
               "echo \"figure low $&low\"")
    low = plain_deck(tmp_path / "plain", deck(netlists, f"held 1 at {frequency:g} Hz, slow", "mos_ss", 125, 1.08,
                                              sources, control))["low"]
    if holds:
        assert low > 0.9 * 1.08
    else:
        assert low < 1.08 / 2

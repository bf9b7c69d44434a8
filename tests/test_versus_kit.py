"""The versus_kit bench: its picks and differences, its refusals, and second opinions at typ."""

import shutil
from pathlib import Path

import pytest

from ogee import liberty
from ogee.bench import flop, sim
from ogee.bench import versus_kit as bench
from ogee.bench.versus_kit import Charge, Key, Result, Row
from ogee.char import engine
from ogee.char.corners import Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STUBS = CASES / "versus_kit_netlists"
needs_tools = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("signoff")),
                                 reason="ngspice or signoff is not on PATH")

TYP = sim.Point.own("typ", "tt", 1.2, 25)
PS = 1e-12
FF = 1e-15


def pair_of(cell):
    return bench.load_pairs([cell], STUBS, bench.spec_table.DESCRIPTION)[0]


def delays(ours_bare, kit_bare, ours_driven, kit_driven):
    return {("ours", "bare"): ours_bare * PS, ("kit", "bare"): kit_bare * PS,
            ("ours", "driven"): ours_driven * PS, ("kit", "driven"): kit_driven * PS}


def same_caps(*pins):
    return [Charge(pin, "", edge, {"ours": 2 * FF, "kit": 2 * FF}) for pin in pins for edge in ("rise", "fall")]


# worst ratios

def mux_result(a0_rise, a1_fall, s_rise=1.3):
    """og_mux2_2 rows whose driven ratios are a0_rise on A0 rising and a1_fall on A1 falling, and 0.8
    elsewhere; bare ratios are 0.7 everywhere but on S."""
    rows = []
    for pin in ("A0", "A1"):
        for edge in ("rise", "fall"):
            ratio = a0_rise if (pin, edge) == ("A0", "rise") else a1_fall if (pin, edge) == ("A1", "fall") else 0.8
            rows.append(Row(Key("delay", pin, "X", edge), "", delays(140, 200, 200 * ratio, 200)))
    rows.append(Row(Key("delay", "S", "X", "rise"), "!A0&A1", delays(200, 200, 200 * s_rise, 200)))
    rows.append(Row(Key("delay", "S", "X", "fall"), "!A0&A1", delays(200, 200, 180, 200)))
    return Result(rows, same_caps("A0", "A1", "S"))


@pytest.mark.parametrize("a0_rise, a1_fall", [(0.90, 0.95), (0.95, 0.90)])
def test_worst_driven_ratio_is_the_largest_over_bounded_arcs_and_edges(a0_rise, a1_fall):
    found = bench.figures(pair_of("og_mux2_2"), mux_result(a0_rise, a1_fall))
    assert found["og_mux2_2_driven_ratio"] == pytest.approx(0.95)
    assert found["og_mux2_2_bare_ratio"] == pytest.approx(0.7)


def test_recorded_arcs_stay_out_of_the_bounded_ratio():
    found = bench.figures(pair_of("og_mux2_2"), mux_result(0.9, 0.9, s_rise=1.3))
    assert found["og_mux2_2_driven_ratio"] == pytest.approx(0.9)
    assert found["og_mux2_2_recorded_ratio"] == pytest.approx(1.3)


@pytest.mark.parametrize("order", [(200, 210), (210, 200)])
def test_each_cell_takes_its_slowest_side_state(order):
    """Ours is slowest in one state and the kit in the other; the ratio is of the two slowest."""
    first, second = order
    rows = [Row(Key("delay", "A", "Z", "rise"), "!TE_B", delays(first, 190, first, 190)),
            Row(Key("delay", "A", "Z", "rise"), "!TE_B", delays(second, 180, second, 180)),
            Row(Key("delay", "A", "Z", "fall"), "!TE_B", delays(100, 200, 100, 200)),
            Row(Key("enable", "TE_B", "Z", "rise"), "A", delays(100, 100, 100, 100)),
            Row(Key("enable", "TE_B", "Z", "fall"), "!A", delays(100, 100, 100, 100)),
            Row(Key("disable", "TE_B", "Z", "high"), "A", delays(20, 25, 90, 95)),
            Row(Key("disable", "TE_B", "Z", "low"), "!A", delays(88, 79, 150, 150))]
    found = bench.figures(pair_of("og_tbuf_4"), Result(rows, same_caps("A", "TE_B")))
    assert found["og_tbuf_4_driven_ratio"] == pytest.approx(210 / 190)
    assert found["og_tbuf_4_disable_ps"] == pytest.approx(88)
    assert found["og_tbuf_4_kit_disable_ps"] == pytest.approx(79)


def test_a_ratio_just_past_one_is_printed_as_it_is(capsys):
    found = bench.figures(pair_of("og_mux2_2"), mux_result(1.0004, 0.9))
    assert found["og_mux2_2_driven_ratio"] == pytest.approx(1.0004)
    assert sim.command("versus_kit", lambda: found) == 0
    assert "og_mux2_2_driven_ratio = 1.0004\n" in capsys.readouterr().out


@pytest.mark.parametrize("a0, s", [(2.0, 1.0), (1.0, 2.0)])
def test_capacitance_ratio_is_the_largest_pin_mean_of_the_larger_state(a0, s):
    result = mux_result(0.9, 0.9)
    result.charges = [Charge("A0", "!A1&!S", "rise", {"ours": a0 * 3 * FF, "kit": 3 * FF}),
                      Charge("A0", "A1&!S", "rise", {"ours": a0 * 2 * FF, "kit": 2 * FF}),
                      Charge("A0", "!A1&!S", "fall", {"ours": a0 * 1 * FF, "kit": 1 * FF}),
                      Charge("A1", "", "rise", {"ours": 1 * FF, "kit": 1 * FF}),
                      Charge("A1", "", "fall", {"ours": 1 * FF, "kit": 1 * FF}),
                      Charge("S", "", "rise", {"ours": s * 5 * FF, "kit": 5 * FF}),
                      Charge("S", "", "fall", {"ours": s * 5 * FF, "kit": 5 * FF})]
    assert bench.figures(pair_of("og_mux2_2"), result)["og_mux2_2_cap_ratio"] == pytest.approx(2.0)


# setup and hold

@pytest.mark.parametrize("rise, fall, expected", [
    ((20, -61), (-40, -30), 81), ((-40, -30), (20, -61), 81), ((-61, 20), (-30, -40), 10)])
def test_constraints_are_differences_over_both_edges(rise, fall, expected):
    constraints = {("hold", "rise"): {"ours": rise[0] * PS, "kit": rise[1] * PS},
                   ("hold", "fall"): {"ours": fall[0] * PS, "kit": fall[1] * PS},
                   ("setup", "rise"): {"ours": 50 * PS, "kit": 180 * PS},
                   ("setup", "fall"): {"ours": 70 * PS, "kit": 150 * PS}}
    rows = [Row(Key("delay", "CLK", "Q", edge), "", delays(240, 250, 300, 310)) for edge in ("rise", "fall")]
    found = bench.figures(pair_of("og_tspc_dff_2"), Result(rows, same_caps("CLK", "D"), constraints))
    assert found["og_tspc_dff_2_hold_diff_ps"] == pytest.approx(expected)
    assert found["og_tspc_dff_2_setup_diff_ps"] == pytest.approx(-80)


def test_a_hold_worse_than_a_negative_kit_hold_is_positive():
    constraints = {("hold", "rise"): {"ours": 20 * PS, "kit": -61 * PS}}
    assert bench.differences(constraints, "hold") == pytest.approx(81 * PS)
    constraints = {("hold", "rise"): {"ours": -61 * PS, "kit": 20 * PS}}
    assert bench.differences(constraints, "hold") == pytest.approx(-81 * PS)


# the characterisation's driven delays

def test_datasheet_gap_is_the_largest_over_both_cells_and_edges():
    pair = pair_of("og_mux2_2")
    compare = bench.read_compare(CASES / "versus_kit_compare.json", "typ")
    bench.check_compare(compare, [pair], "compare.json", "typ")
    rows = [Row(Key("delay", "A0", "X", "rise"), "", delays(0, 0, 255, 240)),
            Row(Key("delay", "A0", "X", "fall"), "", delays(0, 0, 280, 270)),
            Row(Key("delay", "A1", "X", "rise"), "", delays(0, 0, 260, 250)),
            Row(Key("delay", "A1", "X", "fall"), "", delays(0, 0, 290, 283))]
    assert bench.datasheet_gap(pair, Result(rows), compare) == pytest.approx(5 / 250 * 100)
    rows[0].delays[("ours", "driven")] = 250 * PS
    assert bench.datasheet_gap(pair, Result(rows), compare) == pytest.approx(3 / 280 * 100)


@pytest.mark.parametrize("case, message", [
    ("versus_kit_compare_missing.json", r"versus_kit_compare_missing\.json: missing"),
    ("versus_kit_compare_garbled.json", r"versus_kit_compare_garbled\.json: garbled JSON"),
    ("versus_kit_compare_text_delay.json", r"og_mux2_2 A1 to X at typ has no number for fall"),
    ("versus_kit_compare_incomplete.json", r"no driven A1 to X of sg13g2_mux2_2 at typ"),
])
def test_a_missing_garbled_or_incomplete_compare_file_fails(tmp_path, monkeypatch, case, message):
    monkeypatch.setattr(bench, "run_all", no_simulation)
    with pytest.raises(sim.BenchError, match=message):
        bench.measure(TYP, tmp_path, cells=["og_mux2_2"], extracted=STUBS, compare=CASES / case)
    assert not (tmp_path / bench.CSV).exists()


def test_a_compare_file_without_the_corner_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "run_all", no_simulation)
    slow = sim.Point.own("slow", "ss", 1.08, 125)
    with pytest.raises(sim.BenchError, match="no corner slow \\(it has typ\\)"):
        bench.measure(slow, tmp_path, cells=["og_mux2_2"], extracted=STUBS, compare=CASES / "versus_kit_compare.json")


# refusals before any simulation

def no_simulation(*arguments, **named):
    raise AssertionError("the bench simulated before it had refused")


@pytest.mark.parametrize("description, message", [
    ("versus_kit_char_nokit.toml", "og_mux2_2: kit cell 'nokit' has no characterisation entry"),
    ("versus_kit_char_kit_without_arc.toml", "sg13g2_mux2_2 has no arc from A1 to X, which og_mux2_2 has"),
    ("versus_kit_char_kit_without_pin.toml", "sg13g2_buf_2 lacks pin A0 of og_mux2_2"),
])
def test_a_missing_kit_cell_pin_or_arc_fails(tmp_path, monkeypatch, description, message):
    monkeypatch.setattr(bench, "run_all", no_simulation)
    with pytest.raises(sim.BenchError, match=message):
        bench.measure(TYP, tmp_path, cells=["og_mux2_2"], extracted=STUBS, description=CASES / description,
                      compare=CASES / "versus_kit_compare.json")


def test_a_missing_kit_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run_all", no_simulation)
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for cell in ("og_mux2_2", flop.DRIVER):
        shutil.copy(STUBS / f"{cell}.spice", extracted)
    with pytest.raises(sim.BenchError, match="extracted netlist of sg13g2_mux2_2 missing"):
        bench.measure(TYP, tmp_path, cells=["og_mux2_2"], extracted=extracted,
                      compare=CASES / "versus_kit_compare.json")


def signoff_environment(monkeypatch, folder, netlist):
    header = folder / "header.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n")
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_CORNER", "typ"),
                        ("SIGNOFF_VDD", 1.2), ("SIGNOFF_TEMP", 25), ("SIGNOFF_NETLIST", netlist)):
        monkeypatch.setenv(name, str(value))


def test_bench_prints_one_line_and_no_figure_when_it_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "run_all", no_simulation)
    monkeypatch.setattr(sim, "EXTRACTED", STUBS)
    monkeypatch.setattr(bench, "COMPARE", tmp_path / "char" / "compare.json")
    signoff_environment(monkeypatch, tmp_path, STUBS / "og_mux2_2.spice")
    assert bench.bench() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.strip().splitlines() == [f"versus_kit: {tmp_path / 'char' / 'compare.json'}: missing "
                                               "(ogee char writes it)"]
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "gone.spice"))
    assert bench.bench() == 1
    assert "gone.spice: signoff's netlist is missing" in capsys.readouterr().err


# second opinions at typ

PLAIN = """plain delay of og_mux2_2 from A0 to X, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {dut}
vdd VDD 0 1.2
vss VSS 0 0
va0 A0 0 pwl(0 0 100p 0 {top} 1.2)
va1 A1 0 0
vs S 0 0
xdut A0 A1 S X VDD VSS og_mux2_2
cload X 0 46.8f
.control
set num_threads=1
tran 1p 2n
meas tran rise trig v(a0) val=0.6 rise=1 targ v(x) val=0.6 rise=1
echo "figure rise $&rise"
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def netlists(extracted):
    return extracted("og_mux2_2", "sg13g2_mux2_2", "og_tbuf_4", "sg13g2_ebufn_4", "og_tspc_dff_2",
                     "sg13g2_dfrbpq_2", flop.DRIVER)


def typical_liberty():
    return liberty.read(ROOT / "lib" / Corner("typ", "tt", 1.2, 25).liberty_name)


@needs_tools
def test_mux_a0_bare_delay_against_a_plain_deck_and_its_capacitance_against_the_liberty(
        tmp_path, netlists, plain_deck):
    """The bench's slowest A0 to X rising bare delay, within 1% of a plain deck with its own source
    and meas line; the falling delay lies about 4% away, so a swapped edge fails. A0's capacitance
    is held to the committed typical Liberty within 15%."""
    pair = bench.load_pairs(["og_mux2_2"], netlists, bench.spec_table.DESCRIPTION)[0]
    driver = netlists / f"{flop.DRIVER}.spice"
    result = Result()
    for side in ({"A1": 0, "S": 0}, {"A1": 1, "S": 0}):
        result.add(bench.data_deck(TYP, pair, driver, "A0", "X", side, tmp_path / f"bench_A1_{side['A1']}"))
    table = bench.slowest(result.rows)
    rise = table[Key("delay", "A0", "X", "rise")][("ours", "bare")]

    top = 0.1e-9 + bench.ramp(bench.SLEW)
    plain = plain_deck(tmp_path / "plain", PLAIN.format(dut=netlists / "og_mux2_2.spice", top=top))
    assert rise == pytest.approx(plain["rise"], rel=0.01)
    fall = table[Key("delay", "A0", "X", "fall")][("ours", "bare")]
    assert abs(fall - plain["rise"]) > 0.02 * plain["rise"]

    cell = liberty.cell(typical_liberty(), "og_mux2_2")
    capacitance = float(liberty.pin(cell, "A0").attribute("capacitance")) * 1e-12
    assert bench.capacitances(result.charges, "ours")["A0"] == pytest.approx(capacitance, rel=0.15)


@pytest.fixture(scope="module")
def tbuf_disables(netlists, tmp_path_factory):
    """Disable runs of og_tbuf_4 at the comparison point, and the low output's again at 1 fF."""
    folder = tmp_path_factory.mktemp("disable")
    pair = bench.load_pairs(["og_tbuf_4"], netlists, bench.spec_table.DESCRIPTION)[0]
    driver = netlists / f"{flop.DRIVER}.spice"
    runs = {}
    for value in (0, 1):
        runs[value] = bench.disable_deck(TYP, pair, driver, "Z", {"A": value}, folder / f"A{value}")
    runs["small"] = bench.disable_deck(TYP, pair, driver, "Z", {"A": 0}, folder / "small", load=1e-15)
    return runs


@needs_tools
def test_disable_delay_does_not_depend_on_the_load(tbuf_disables):
    loaded, small = tbuf_disables[0].rows[0], tbuf_disables["small"].rows[0]
    for slot in bench.SLOTS:
        assert small.delays[slot] == pytest.approx(loaded.delays[slot], rel=0.01)


@needs_tools
def test_disable_delay_against_the_liberty(tbuf_disables):
    """Each edge within 5% of the committed typical Liberty's three_state_disable tables at 96.6 ps:
    cell_rise is the low output letting go, cell_fall the high one."""
    library = typical_liberty()
    pin = liberty.pin(liberty.cell(library, "og_tbuf_4"), "Z")
    (arc,) = liberty.timings(pin, related_pin="TE_B", type="three_state_disable")
    result = Result()
    for value in (0, 1):
        result.add(tbuf_disables[value])
    table = bench.slowest(result.rows)
    for edge, kind in (("low", "cell_rise"), ("high", "cell_fall")):
        expected = engine.interpolate(liberty.table(library, arc, kind), 0.0966, 0.0936) * 1e-9
        assert table[Key("disable", "TE_B", "Z", edge)][("ours", "bare")] == pytest.approx(expected, rel=0.05)


@needs_tools
def test_tspc_setup_against_the_liberty(tmp_path, netlists):
    """Setup of og_tspc_dff_2, D rising, at 18.6 ps on both pins and 1 fF, within 5 ps of the
    committed typical Liberty's first entry."""
    pair = bench.load_pairs(["og_tspc_dff_2"], netlists, bench.spec_table.DESCRIPTION)[0]
    result = bench.constraints(TYP, pair, netlists / f"{flop.DRIVER}.spice", tmp_path,
                               which=[("ours", "setup", "rise")])
    library = typical_liberty()
    pin = liberty.pin(liberty.cell(library, "og_tspc_dff_2"), "D")
    (arc,) = liberty.timings(pin, related_pin="CLK", type="setup_rising")
    expected = liberty.table(library, arc, "rise_constraint").entry(0, 0) * 1e-9
    assert result.constraints[("setup", "rise")]["ours"] == pytest.approx(expected, abs=5 * PS)

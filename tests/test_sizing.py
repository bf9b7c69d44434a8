import json
import re
import shutil

import pytest

from layout import tspc
from layout.kernel import LayoutError
from ogee import cli, sizing, sizing_report
from ogee.cells import ROOT

LANDED = sizing.LANDED
OTHER = tspc.Sizes(0.64, 0.50, 0.30, 0.76, 0.84, 0.30)
THIRD = tspc.Sizes(0.64, 0.66, 0.60, 0.56, 1.12, 0.45)


def result(sizes, slow, typ=4.0, droop=5.0, start=5.0):
    droops = {key: droop for key in sizing._droop_keys()}
    starts = {key: start for key in sizing._float_keys()}
    return sizing.Result(sizes, "", {"typ": typ, "slow": slow}, droops, starts)


def candidate(sizes, slow, typ=4.0, glitch=5.0, slew=3.0, start=5.0):
    figures = {"toggle_typ_ghz": typ, "toggle_slow_ghz": slow, "max_transition_ns": 0.5}
    for point in sizing.GLITCH_POINTS:
        figures[f"glitch_{point}_worst_pct"] = glitch
    for point in sizing.SLEW_POINTS:
        figures[f"clock_slew_{point}_over_max_transition"] = slew
    for point in sizing.HOLD_POINTS:
        figures[f"hold_{point}_float_start_pct"] = start
        figures[f"hold_{point}_floor_khz"] = 100.0
    return sizing.Candidate(sizes, "test", figures)


# selection

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_faster_point_at_slow_comes_first_in_either_order(order):
    points = [result(LANDED, slow=2.0), result(OTHER, slow=2.5)]
    chosen, unheld = sizing.rank([points[index] for index in order], count=2)
    assert [entry.sizes for entry in chosen] == [OTHER, LANDED]
    assert unheld == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_tie_at_slow_goes_to_the_faster_point_at_typ(order):
    points = [result(LANDED, slow=2.0, typ=3.0), result(OTHER, slow=2.0, typ=3.5)]
    chosen, _ = sizing.rank([points[index] for index in order], count=1)
    assert chosen[0].sizes == OTHER


def test_a_point_just_past_the_droop_limit_is_passed_over():
    points = [result(OTHER, slow=3.0, droop=10.01), result(LANDED, slow=2.0, droop=10.0)]
    chosen, unheld = sizing.rank(points)
    assert [entry.sizes for entry in chosen] == [LANDED]
    assert unheld == []


def test_a_point_just_past_the_float_start_limit_is_passed_over():
    points = [result(OTHER, slow=3.0, start=10.01), result(LANDED, slow=2.0, start=9.99)]
    chosen, _ = sizing.rank(points)
    assert [entry.sizes for entry in chosen] == [LANDED]


def test_a_rule_that_no_point_holds_is_named_and_passes_over_nobody():
    points = [result(OTHER, slow=3.0, start=20.0), result(LANDED, slow=2.0, start=25.0)]
    chosen, unheld = sizing.rank(points, count=2)
    assert [entry.sizes for entry in chosen] == [OTHER, LANDED]
    assert len(unheld) == len(sizing._float_keys())
    assert all(key[0] == "float start" for key in unheld)


def test_points_that_are_not_drawable_are_never_chosen():
    refused = sizing.Result(THIRD, "a PMOS comes down onto the D contact", {}, {}, {})
    chosen, _ = sizing.rank([refused, result(LANDED, slow=2.0)])
    assert [entry.sizes for entry in chosen] == [LANDED]


def test_a_missing_droop_figure_fails():
    point = result(LANDED, slow=2.0)
    del point.droop[sizing._droop_keys()[3]]
    with pytest.raises(sizing.SizingError, match="no droop"):
        sizing.rank([point])


def test_a_garbled_toggle_figure_fails():
    point = result(LANDED, slow=float("nan"))
    with pytest.raises(sizing.SizingError, match="toggle"):
        sizing.rank([point])


def test_nothing_to_choose_from_fails():
    with pytest.raises(sizing.SizingError, match="nothing"):
        sizing.rank([])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_pick_is_the_fastest_candidate_that_holds_in_either_order(order):
    entries = [candidate(OTHER, slow=3.0, glitch=10.01), candidate(LANDED, slow=2.0), candidate(THIRD, slow=2.5)]
    entries = [entries[0]] + [entries[1:][index] for index in order]
    chosen, unheld = sizing.pick(entries)
    assert chosen.sizes == THIRD
    assert unheld == []


def test_a_clock_slew_just_under_twice_max_transition_is_passed_over():
    entries = [candidate(OTHER, slow=3.0, slew=1.99), candidate(LANDED, slow=2.0, slew=2.0)]
    assert sizing.pick(entries)[0].sizes == LANDED


def test_a_candidate_without_a_figure_fails():
    entry = candidate(LANDED, slow=2.0)
    del entry.figures["hold_slow_float_start_pct"]
    with pytest.raises(sizing.SizingError, match="hold_slow_float_start_pct"):
        sizing.pick([entry])


def test_a_text_figure_fails():
    entry = candidate(LANDED, slow=2.0)
    entry.figures["glitch_typ_worst_pct"] = "5.0"
    with pytest.raises(sizing.SizingError, match="glitch_typ_worst_pct"):
        sizing.pick([entry])


# the sweep's table

def test_the_table_reads_back(tmp_path):
    refused = sizing.Result(THIRD, "a PMOS comes down onto the D contact", {}, {}, {})
    points = [result(LANDED, slow=2.0), refused]
    sizing.write(tmp_path / "sweep.csv", points)
    back = sizing.read(tmp_path / "sweep.csv")
    assert back[0].sizes == LANDED and back[0].toggle_ghz == {"typ": 4.0, "slow": 2.0}
    assert back[0].droop == points[0].droop and back[0].float_start == points[0].float_start
    assert back[1].drawable == refused.drawable


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read(tmp_path / "sweep.csv")


def test_a_garbled_table_fails(tmp_path):
    sizing.write(tmp_path / "sweep.csv", [result(LANDED, slow=2.0)])
    text = (tmp_path / "sweep.csv").read_text().splitlines()
    fields = text[1].split(",")
    fields[8] = "fast"
    (tmp_path / "sweep.csv").write_text("\n".join([text[0], ",".join(fields)]) + "\n")
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.read(tmp_path / "sweep.csv")


def test_a_short_row_fails(tmp_path):
    sizing.write(tmp_path / "sweep.csv", [result(LANDED, slow=2.0)])
    text = (tmp_path / "sweep.csv").read_text().splitlines()
    (tmp_path / "sweep.csv").write_text("\n".join([text[0], text[1].rsplit(",", 1)[0]]) + "\n")
    with pytest.raises(sizing.SizingError, match="fields"):
        sizing.read(tmp_path / "sweep.csv")


def test_garbled_candidates_fail(tmp_path):
    path = tmp_path / "candidates.json"
    path.write_text("{")
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.read_candidates(path)
    path.write_text(json.dumps({"candidates": [], "kit_toggle_ghz": {"typ": 1, "slow": 1},
                                "committed_max_transition_ns": 0.5}))
    with pytest.raises(sizing.SizingError, match="no candidates"):
        sizing.read_candidates(path)
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.read_candidates(tmp_path / "none.json")


# the drawn points

def test_the_landed_and_the_chosen_sizes_are_points_of_the_grid():
    assert tspc.SIZES in sizing.points()
    assert LANDED in sizing.points()


def test_a_point_the_channel_cannot_hold_is_refused():
    with pytest.raises(LayoutError, match="onto the D contact"):
        tspc.tspc_flop("nokit_flop", tspc.Sizes(0.84, 0.66, 0.42, 0.84, 0.84, 0.30))


def test_junctions_match_magic_on_the_drawn_cell(extracted):
    """Our drain and source figures against Magic's on og_tspc_dff_2, device by device."""
    extracted("og_tspc_dff_2")
    ours = _devices(sizing.netlist(tspc.SIZES, ROOT / "build" / "netlist" / "og_tspc_dff_2.cdl"))
    magic = _devices((ROOT / "build" / "extracted" / "og_tspc_dff_2.spice").read_text())
    assert sorted(ours) == sorted(magic)
    for key, figures in ours.items():
        for name, value in figures.items():
            assert value == pytest.approx(magic[key][name], rel=0.01), (key, name)


def _devices(text):
    """{(model, gate, sorted nets): summed ad+as and pd+ps} of a netlist, fingers added together."""
    scale = {"f": 1e-3, "p": 1.0, "u": 1.0}
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        params = {}
        for word in words[5:]:
            key, _, value = word.partition("=")
            match = re.fullmatch(r"([0-9.eE+-]+)([fpu]?)", value)
            if match and key in ("ad", "as", "pd", "ps"):
                params[key] = float(match.group(1)) * scale.get(match.group(2), 1.0)
        key = (words[5], gate, tuple(sorted((drain, source))))
        entry = found.setdefault(key, {"area": 0.0, "perimeter": 0.0})
        entry["area"] += params["ad"] + params["as"]
        entry["perimeter"] += params["pd"] + params["ps"]
    return found


def test_a_schematic_without_a_swept_device_fails(tmp_path):
    text = (ROOT / "tests" / "cases" / "og_tspc_dff_2_ports.cdl").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("MP3 ")) + "\n"
    (tmp_path / "og_tspc_dff_2.cdl").write_text(broken)
    with pytest.raises(sizing.SizingError):
        sizing.schematic_text(LANDED, tmp_path / "og_tspc_dff_2.cdl", "nokit_flop")


# the report

def test_the_report_is_what_its_generator_writes(tmp_path):
    out = sizing_report.write(tmp_path / "tspc_sizing.rst")
    assert out.read_text() == sizing_report.REPORT.read_text()


def test_the_drawn_cell_is_the_reported_choice():
    measured, _, _ = sizing.read_candidates(sizing.KEPT_CANDIDATES)
    chosen, _ = sizing.pick(measured)
    assert chosen.sizes == tspc.SIZES


def test_an_unknown_step_fails(capsys):
    with pytest.raises(SystemExit):
        cli.main(["sizing", "nokit"])
    assert "invalid choice" in capsys.readouterr().err


def test_a_report_without_kept_results_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing_report.write(tmp_path / "out.rst", sweep_path=tmp_path / "none.csv")
    shutil.copy(sizing.KEPT_SWEEP, tmp_path / "sweep.csv")
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing_report.write(tmp_path / "out.rst", sweep_path=tmp_path / "sweep.csv",
                            candidates_path=tmp_path / "none.json")


def test_candidates_are_the_fastest_the_calmest_and_the_landed_sizes():
    points = [result(OTHER, slow=3.0, droop=9.0), result(THIRD, slow=2.5, droop=4.0),
              result(tspc.Sizes(0.64, 0.66, 0.30, 0.56, 0.84, 0.30), slow=1.0, droop=4.0),
              result(LANDED, slow=2.0, droop=8.0)]
    picked = dict(sizing.candidates(points, count=1))
    assert picked[OTHER].startswith("fastest")
    assert picked[THIRD] == "least droop on the schematic"
    assert picked[LANDED] == "landed"
    assert len(picked) == 3


def test_max_transition_is_half_the_smallest_tolerance_rounded_down():
    assert sizing.own_max_transition({"typ": 1.30, "slow": 1.119, "fast_own": 1.5}) == 0.55
    assert sizing.own_max_transition({"typ": 1.119, "slow": 1.30, "fast_own": 1.5}) == 0.55


def test_a_garbled_tolerance_fails():
    with pytest.raises(sizing.SizingError, match="typ"):
        sizing.own_max_transition({"typ": float("nan"), "slow": 1.3, "fast_own": 1.5})


def test_a_candidate_whose_hold_bench_failed_outright_is_passed_over():
    failed = candidate(OTHER, slow=3.0)
    del failed.figures["hold_fast_hot_float_start_pct"]
    failed.figures["hold_fast_hot_failed"] = "fails at the starting point 2e+08"
    chosen, unheld = sizing.pick([failed, candidate(LANDED, slow=2.0)])
    assert chosen.sizes == LANDED and unheld == []


def test_every_drawable_point_is_as_wide_as_the_landed_cell():
    widths = set()
    for sizes in sizing.points():
        try:
            canvas = tspc.tspc_flop("nokit_flop", sizes)
        except LayoutError:
            continue
        widths.add(round(canvas.cell.dbbox_per_layer(canvas.layer("prBoundary.boundary")).width(), 3))
    assert widths == {6.24}


def test_a_finished_run_is_read_back_only_for_the_same_inputs(tmp_path):
    path = tmp_path / "result.json"
    digest = sizing._digest("netlist", "inverter", "0.44")
    sizing._keep(path, digest, {"figures": {"toggle_typ_ghz": 4.0}})
    assert sizing._kept(path, digest)["figures"] == {"toggle_typ_ghz": 4.0}
    assert sizing._kept(path, sizing._digest("netlist", "inverter", "0.54")) is None
    path.write_text('{"digest": ')
    assert sizing._kept(path, digest) is None
    assert sizing._kept(tmp_path / "none.json", digest) is None

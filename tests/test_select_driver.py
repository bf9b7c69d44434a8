import json
import math

import pytest

from ogee import cdl, cli, select_driver as study
from ogee import select_driver_report as report
from ogee.bench import sim
from ogee.cells import ROOT

COMPARISON = study.load_name(study.LOADS[0])


def figures(family, typ=0.9, slow=0.9, caps=None, conduction=1.0, share=1e-5):
    found = {}
    for corner, ratio in (("typ", typ), ("slow", slow)):
        found[f"{corner}_{COMPARISON}_data_ratio"] = ratio
        for pin in study.FAMILIES[family].inputs:
            found[f"{corner}_{pin}_cap_ratio"] = (caps or {}).get(pin, 1.0)
    if family == "driver":
        for point in study.CONDUCTION_POINTS:
            found[f"{point}_conduction_held"] = conduction
            found[f"{point}_conduction_share"] = share
    return found


# the width rows' limits in signoff/ogee.toml
WIDEST = {"driver": 7.2, "select": 5.28}


def driver(typ=0.9, slow=0.9, width=7.2, **options):
    sizes = study.FORMS["stacked"].sizes(data_pmos=round(0.5 + typ + slow, 2))
    return study.Candidate("stacked", sizes, "test", "", 14, figures("driver", typ, slow, **options), width)


def select(typ=0.9, slow=0.9, width=5.28, **options):
    sizes = study.FORMS["mux2"].sizes(data_pmos=round(0.5 + typ + slow, 2))
    return study.Candidate("mux2", sizes, "test", "", 10, figures("select", typ, slow, **options), width)


# the pick

@pytest.mark.parametrize("order", [1, -1])
def test_the_faster_driver_is_picked_in_either_order(order):
    fast, slow = driver(0.80, 0.85), driver(0.90, 0.92)
    chosen, _ = study.pick([fast, slow][::order], "driver")
    assert chosen is fast


@pytest.mark.parametrize("order", [1, -1])
def test_the_worse_corner_ranks_a_select_in_either_order(order):
    # 0.95 at slow is worse than 0.93 at typ
    even, lopsided = select(0.93, 0.93), select(0.80, 0.95)
    chosen, _ = study.pick([even, lopsided][::order], "select")
    assert chosen is even


def test_a_tie_goes_to_the_candidate_listed_first():
    first, second = driver(0.9, 0.9), driver(0.9, 0.9)
    second.sizes = study.FORMS["stacked"].sizes(data_pmos=1.0)
    assert study.pick([first, second], "driver")[0] is first


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_a_ratio_just_past_one_is_passed_over(corner):
    past = driver(**{corner: 1.0001})
    held = driver(0.9999, 0.9999)
    chosen, reasons = study.pick([past, held], "driver")
    assert chosen is held
    assert any(f"at {corner}" in reason for reason in reasons[past.name])


def test_a_ratio_of_exactly_one_is_not_below_one():
    assert study.pick([select(1.0, 0.9)], "select")[0] is None


@pytest.mark.parametrize("pin", ["A", "TE_B"])
def test_a_capacitance_just_past_one_and_a_half_is_passed_over(pin):
    past, held = driver(0.5, 0.5, caps={pin: 1.5001}), driver(0.9, 0.9, caps={pin: 1.5})
    chosen, reasons = study.pick([past, held], "driver")
    assert chosen is held
    assert any(pin in reason for reason in reasons[past.name])


def test_the_width_limits_are_the_width_rows():
    assert {family: study.width_limit(family) for family in study.FAMILIES} == WIDEST


def test_a_select_one_grid_step_too_wide_is_passed_over():
    chosen, reasons = study.pick([select(width=5.285)], "select")
    assert chosen is None and "width_mux2" in reasons[select(width=5.285).name][0]
    assert study.pick([select(width=5.28)], "select")[0] is not None


def test_a_configuration_without_the_width_row_fails(tmp_path):
    path = tmp_path / "ogee.toml"
    path.write_text('[[spec]]\nname = "width_tspc"\nmax = 13.44\n')
    with pytest.raises(study.StudyError, match="width_tbuf"):
        study.width_limit("driver", path)
    with pytest.raises(study.StudyError, match="missing"):
        study.width_limit("driver", tmp_path / "none.toml")


def test_a_driver_whose_output_conducts_is_passed_over():
    leaky, clean = driver(0.5, 0.5, conduction=0.0, share=0.02), driver()
    chosen, reasons = study.pick([leaky, clean], "driver")
    assert chosen is clean
    assert "conducts" in reasons[leaky.name][0]


def test_a_candidate_that_is_not_drawable_is_never_picked():
    refused = study.Candidate("mux2", study.FORMS["mux2"].sizes(data_pmos=1.2), "test", "no room", 0, None, 0.0)
    chosen, reasons = study.pick([refused], "select")
    assert chosen is None and reasons[refused.name] == ["not drawable: no room"]


def test_a_missing_figure_fails():
    candidate = driver()
    del candidate.figures[f"slow_{COMPARISON}_data_ratio"]
    with pytest.raises(study.StudyError, match="slow_46.8fF_data_ratio"):
        study.pick([candidate], "driver")


@pytest.mark.parametrize("value", ["0.9", math.nan, True])
def test_a_figure_that_is_not_a_number_fails(value):
    candidate = select()
    candidate.figures[f"typ_{COMPARISON}_data_ratio"] = value
    with pytest.raises(study.StudyError, match="not a number"):
        study.pick([candidate], "select")


def test_a_family_without_candidates_fails():
    with pytest.raises(study.StudyError, match="no select candidates"):
        study.pick([driver()], "select")


# the kept results

def test_the_results_read_back(tmp_path):
    path = tmp_path / "results.json"
    study.write(path, [driver(0.8, 0.85), select(0.9, 0.95)], {"sg13g2_ebufn_4": {"typ_Z_off_ff": 9.0}})
    candidates, kit = study.read(path)
    assert [candidate.name for candidate in candidates] == [driver(0.8, 0.85).name, select(0.9, 0.95).name]
    assert candidates[0].figure(f"slow_{COMPARISON}_data_ratio") == 0.85
    assert kit["sg13g2_ebufn_4"]["typ_Z_off_ff"] == 9.0


def test_missing_results_fail(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.read(tmp_path / "results.json")


@pytest.mark.parametrize("text", ["{", '{"kit": {}}', '{"kit": {}, "candidates": []}',
                                  '{"kit": {}, "candidates": [{"form": "nokit", "sizes": {}}]}',
                                  '{"kit": {}, "candidates": [{"form": "mux2", "sizes": {"gate": 1}}]}'])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.json"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.read(path)


def test_an_unknown_step_fails():
    with pytest.raises(study.StudyError, match="unknown step"):
        study.main("sweep")


# settled-state conduction

def states(high_ground=1e-9, low_supply=1e-9, off_supply=(1e-9, 1e-9), off_ground=(1e-9, 1e-9)):
    return {(1, 0): study.Settled(400e-6, high_ground, 400e-6), (0, 0): study.Settled(low_supply, 500e-6, -500e-6),
            (0, 1): study.Settled(off_supply[0], off_ground[0], 0.0),
            (1, 1): study.Settled(off_supply[1], off_ground[1], 0.0)}


def test_a_clean_output_stage_holds():
    held, worst, _ = study.conduction(states())
    assert held and worst < 1e-5


def test_a_pull_down_just_past_the_share_with_a_high_fails():
    held, worst, what = study.conduction(states(high_ground=400e-6 * 0.0101))
    assert not held and what == "pull-down with A high"
    assert study.conduction(states(high_ground=400e-6 * 0.0099))[0]


@pytest.mark.parametrize("order", [1, -1])
def test_the_larger_of_two_leaks_is_named_in_either_order(order):
    leaks = (8e-6, 2e-6)[::order]
    held, worst, what = study.conduction(states(off_supply=leaks))
    # against the smaller enabled current, 400 uA
    assert not held and worst == pytest.approx(8e-6 / 400e-6)
    assert what == f"pull-up with TE_B high, A={0 if order == 1 else 1}"


def test_an_output_driving_the_wrong_way_fails():
    swapped = states()
    swapped[(1, 0)], swapped[(0, 0)] = study.Settled(1e-9, 400e-6, -400e-6), study.Settled(500e-6, 1e-9, 500e-6)
    with pytest.raises(study.StudyError, match="towards VDD"):
        study.conduction(swapped)


def test_a_missing_or_garbled_state_fails():
    found = states()
    del found[(1, 1)]
    with pytest.raises(study.StudyError, match="A=1 TE_B=1"):
        study.conduction(found)
    found = states()
    found[(0, 1)] = study.Settled(math.nan, 0.0, 0.0)
    with pytest.raises(study.StudyError, match="not a number"):
        study.conduction(found)


# The enabled pull-up's current at the operating point, read by a plain deck of its own.
OPERATING_POINT = """settled state, og_tbuf_4, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
vvdd VDD 0 1.2
vvss VSS 0 0
va A 0 1.2
vte TE_B 0 0
vz Z 0 0.6
xdut A TE_B Z VDD VSS og_tbuf_4
.control
set num_threads=1
op
echo "figure supply $&i(vvdd)"
echo "figure output $&i(vz)"
quit
.endc
.end
"""


def test_the_settled_currents_match_an_operating_point_of_their_own(tmp_path, extracted, plain_deck):
    folder = extracted("og_tbuf_4")
    where_ = study.conduction_points()["typ"]
    found = study.settled(where_, folder / "og_tbuf_4.spice", "og_tbuf_4", tmp_path / "bench")
    second = plain_deck(tmp_path / "op", OPERATING_POINT.format(netlist=folder / "og_tbuf_4.spice"))
    assert found[(1, 0)].output == pytest.approx(second["output"], rel=0.01)
    assert found[(1, 0)].supply == pytest.approx(-second["supply"], rel=0.01)


# candidates and their netlists

def test_the_candidate_netlists_at_the_generators_widths_match_the_schematics(built):
    for form, cell in (("stacked", "og_tbuf_4"), ("mux2", "og_mux2_2")):
        built(cell)
        schematic = cdl.read(ROOT / "build" / "netlist" / f"{cell}.cdl", cell)
        path = ROOT / "build" / "select_driver_test" / f"{cell}.cdl"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(study.cdl(cell, form, study.FORMS[form].sizes()))
        candidate = cdl.read(path, cell)
        assert candidate.ports == schematic.ports

        def devices(subckt):
            return sorted((device.nets, device.model, round(device.params["w"] * 1e6, 3),
                           round(device.params.get("ng", 1))) for device in subckt.devices)
        assert devices(candidate) == devices(schematic)


def test_the_drawn_cells_are_the_studys_picks():
    candidates, _ = study.read(study.KEPT)
    for family, form in (("driver", "stacked"), ("select", "mux2")):
        chosen, _ = study.pick(candidates, family)
        assert chosen.form == form
        assert chosen.sizes == study.FORMS[form].sizes()


def test_the_cells_before_the_study_are_among_the_candidates():
    grid = study.driver_grid() + study.select_grid()
    for form, before in study.BEFORE.items():
        assert study.FORMS[form].sizes(**before) in [sizes for _, sizes, _ in grid]


def test_every_candidate_has_a_name_of_its_own():
    names = [study.name_of(form, sizes) for form, sizes, _ in study.driver_grid() + study.select_grid()]
    assert len(set(names)) == len(names)
    assert all(name.startswith("og_") for name in names)


def test_the_report_is_what_its_generator_writes(tmp_path):
    out = tmp_path / "select_driver_study.rst"
    report.write(out)
    assert out.read_text() == report.REPORT.read_text()


def test_a_report_without_kept_results_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        report.write(tmp_path / "out.rst", results=tmp_path / "none.json")


def test_every_candidate_of_the_grid_is_drawn_with_its_familys_ports(tmp_path):
    for form, sizes, why in study.driver_grid() + study.select_grid():
        candidate = study.draw(study.Candidate(form, sizes, why), tmp_path)
        assert not candidate.drawable, candidate.drawable
        family = study.FAMILIES[candidate.family]
        assert candidate.width_sites <= family.sites
        assert (tmp_path / f"{candidate.name}.lef").is_file()

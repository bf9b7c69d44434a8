"""Antenna figures of the LEF pins: hand counts, faults that name the pin, the kit's own cells as a
second opinion, and the committed LEF against a rebuild."""

import re
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import pytest

from layout import kit, tspc
from ogee import antenna, cdl, cells, lef
from test_lef import STRAP_BOXES, STRAP_LABELS, STRAP_NAME, draw

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
DRAWN = [cell.name for cell in cells.drawn()]

# A kit figure may differ from ours by this much before the pin counts as a miss.
TOLERANCE = 0.02


def pin_lines(text, macro):
    """{pin: its ANTENNA lines} of one macro of a LEF text, in file order."""
    found = re.search(rf"^MACRO {macro}\n(.*?)^END {macro}\n", text, re.S | re.M)
    assert found, f"no MACRO {macro}"
    return {pin: [line for line in body.splitlines() if "ANTENNA" in line]
            for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\n", found.group(1), re.S | re.M)}


def figure(lines, keyword):
    """The sum of a keyword's figures on Metal1, or 0 where the pin has none."""
    return sum(float(line.split()[1]) for line in lines if line.split()[0] == keyword and "LAYER Metal1" in line)


def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


@pytest.fixture(scope="module")
def dff_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "og_tspc_dff_2.gds"
    tspc.og_tspc_dff_2().save(path)
    return path


@pytest.fixture(scope="module")
def dff_lef(dff_gds, tmp_path_factory):
    path = lef.write_lef("og_tspc_dff_2", gds=dff_gds, cdl=CASES / "lef_og_tspc_dff_2.cdl",
                         out_dir=tmp_path_factory.mktemp("lef"))
    return pin_lines(path.read_text(), "og_tspc_dff_2")


# hand counts

def test_tspc_d_carries_its_two_gates(dff_lef, dff_gds):
    # D drives the stage-one PMOS (0.64 um) and NMOS (0.50 um), both at 0.13 um
    assert dff_lef["D"] == ["    ANTENNAMODEL OXIDE1 ;", "      ANTENNAGATEAREA 0.1482 LAYER Metal1 ;"]
    layout, top = read(dff_gds, "og_tspc_dff_2")
    assert antenna.layout_areas(layout, top)["D"] == (0, (640 + 500) * 130)


def test_a_pure_output_gets_no_gate_area(dff_lef):
    assert [line.split()[0] for line in dff_lef["Q"]] == ["ANTENNADIFFAREA"]
    assert figure(dff_lef["Q"], "ANTENNADIFFAREA") > 0


def test_power_pins_get_no_figures(dff_lef):
    assert dff_lef["VDD"] == dff_lef["VSS"] == []


def test_strap_cell_figures(tmp_path):
    # A: gates of 0.84 um and 0.74 um at 0.13 um from the netlist; X: the drawn drain of 0.4 um by 0.6 um
    gds = draw(tmp_path / "strap.gds", STRAP_BOXES, STRAP_LABELS)
    path = lef.write_lef(STRAP_NAME, gds=gds, cdl=CASES / "lef_og_clkbuf_8.cdl", out_dir=tmp_path)
    pins = pin_lines(path.read_text(), STRAP_NAME)
    assert pins["A"] == ["    ANTENNAMODEL OXIDE1 ;", "      ANTENNAGATEAREA 0.2054 LAYER Metal1 ;"]
    assert pins["X"] == ["    ANTENNADIFFAREA 0.24 LAYER Metal1 ;"]


def test_a_pin_with_both_writes_diffusion_first():
    # as the kit's sg13g2_sighold SH, an INOUT pin with gate and diffusion
    assert lef.antenna_lines(antenna.Figures(gate=97500, diffusion=204000)) == [
        "    ANTENNADIFFAREA 0.204 LAYER Metal1 ;",
        "    ANTENNAMODEL OXIDE1 ;",
        "      ANTENNAGATEAREA 0.0975 LAYER Metal1 ;",
    ]


@pytest.mark.parametrize("value, text", [(195000, "0.195"), (1413600, "1.4136"), (249575, "0.249575"),
                                         (3000000, "3")])
def test_areas_are_written_exactly(value, text):
    assert antenna.um2(value) == text


# faults, each naming the pin

def _no_gate_on_a(boxes):
    boxes.remove(("GatPoly", 0.12, 0.96, 1.0, 1.2))


def _no_drain_on_x(boxes):
    boxes.remove(("Cont", 1.59, 2.0, 1.75, 2.16))


def _drain_on_a(boxes):
    boxes += [("Activ", 0.1, 2.2, 0.4, 2.6), ("Cont", 0.17, 2.3, 0.33, 2.46)]


def _gate_on_x(boxes):
    boxes += [("GatPoly", 1.55, 1.0, 1.8, 1.4), ("Cont", 1.59, 1.1, 1.75, 1.26), ("Activ", 1.4, 1.28, 1.9, 1.38)]


@pytest.mark.parametrize("fault, message", [
    (_no_gate_on_a, r"pin A: the netlist puts 0\.2054 um\^2 of gate on A, but its net in the layout reaches no gate"),
    (_no_drain_on_x, r"pin X: MP2, MN2 of the netlist have a source or drain on X, but its net in the layout"),
    (_drain_on_a, r"pin A: its net in the layout reaches 0\.12 um\^2 of diffusion, but no device of the netlist"),
    (_gate_on_x, r"pin X: its net in the layout reaches 0\.025 um\^2 of gate, but no device of the netlist"),
])
def test_layout_without_the_device_names_the_pin(tmp_path, sentinel, fault, message):
    boxes = list(STRAP_BOXES)
    fault(boxes)
    gds = draw(tmp_path / "strap.gds", boxes, STRAP_LABELS)
    before = sentinel(tmp_path / "lef" / f"{STRAP_NAME}.lef")
    with pytest.raises(antenna.AntennaError, match=message):
        lef.write_lef(STRAP_NAME, gds=gds, cdl=CASES / "lef_og_clkbuf_8.cdl", out_dir=tmp_path / "lef")
    assert before.read_text() == "earlier output\n"


def test_netlist_without_a_device_on_the_pin_names_it(tmp_path):
    gds = draw(tmp_path / "strap.gds", STRAP_BOXES, STRAP_LABELS)
    with pytest.raises(antenna.AntennaError, match="pin A: no device of the netlist has its gate, source or drain on A"):
        lef.write_lef(STRAP_NAME, gds=gds, cdl=CASES / "antenna_og_clkbuf_8_no_device.cdl", out_dir=tmp_path)


def test_unknown_pin_in_the_netlist_names_it(dff_gds):
    layout, top = read(dff_gds, "og_tspc_dff_2")
    subckt = cdl.read(CASES / "lef_og_tspc_dff_2.cdl", "og_tspc_dff_2")
    with pytest.raises(antenna.AntennaError, match="pin EN is not a port of og_tspc_dff_2 in the netlist"):
        antenna.figures("og_tspc_dff_2", layout, top, subckt, ["D", "EN"])


# second opinion: the same computation on the kit's own layouts and netlists, against the kit's LEF

KIT_PINS = {
    "sg13g2_inv_1": ("A", "Y"),
    "sg13g2_mux2_2": ("A0", "A1", "S", "X"),
    "sg13g2_dfrbpq_2": ("CLK", "D", "RESET_B", "Q"),
}

# Kit lines of another rule, which our LEF does not write: the area of the pin's own Metal1
# (ANTENNAPARTIALMETALAREA) and the ratio that the kit's abstract derived from it (ANTENNAMAXAREACAR).
OTHER_RULES = {("sg13g2_dfrbpq_2", "RESET_B"): ("ANTENNAPARTIALMETALAREA", "ANTENNAMAXAREACAR")}


@lru_cache(maxsize=None)
def kit_layout():
    return read(kit.stdcell_gds(), "sg13g2_inv_1")[0]


@lru_cache(maxsize=None)
def kit_lef(cell):
    return pin_lines(kit.stdcell_lef().read_text(), cell)


@lru_cache(maxsize=None)
def ours(cell):
    layout = kit_layout()
    subckt = cdl.read(kit.kit_file("libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl"), cell)
    pins = KIT_PINS[cell]
    return antenna.figures(cell, layout, layout.cell(cell), subckt, pins), antenna.layout_areas(layout, layout.cell(cell)), subckt


@pytest.mark.parametrize("cell", KIT_PINS)
def test_kit_pins_are_all_compared(cell):
    signals = [pin for pin, lines in kit_lef(cell).items() if pin not in ("VDD", "VSS")]
    assert sorted(signals) == sorted(KIT_PINS[cell])


@pytest.mark.parametrize("cell, pin", [(cell, pin) for cell, pins in KIT_PINS.items() for pin in pins])
def test_kit_figures_match(cell, pin):
    figures, _, _ = ours(cell)
    lines = kit_lef(cell)[pin]
    mine = figures[pin]
    for keyword, value in (("ANTENNAGATEAREA", mine.gate), ("ANTENNADIFFAREA", mine.diffusion)):
        theirs = figure(lines, keyword)
        assert (theirs == 0) == (value == 0), f"{cell} {pin} {keyword}: kit {theirs}, ours {antenna.um2(value)}"
        assert value / 1e6 == pytest.approx(theirs, rel=TOLERANCE), f"{cell} {pin} {keyword}"

    # the same lines in the same order and indentation, once the other rule's lines are set aside
    other = OTHER_RULES.get((cell, pin), ())
    assert {line.split()[0] for line in lines} & {"ANTENNAPARTIALMETALAREA", "ANTENNAMAXAREACAR"} == set(other)
    kept = [line for line in lines if line.split()[0] not in other]
    shape = re.compile(r"[0-9.]+ LAYER")
    assert [shape.sub("# LAYER", line) for line in lef.antenna_lines(mine)] == [shape.sub("# LAYER", line) for line in kept]


@pytest.mark.parametrize("cell", KIT_PINS)
def test_kit_gates_drawn_as_netlisted(cell):
    figures, areas, _ = ours(cell)
    for pin, figure_ in figures.items():
        assert areas[pin][1] == pytest.approx(figure_.gate, rel=TOLERANCE), pin


# our drawn cells: netlisted gates against drawn gates, and the committed LEF against a rebuild

@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_gates_as_netlisted(built, cell):
    build = built(cell)
    layout, top = read(build / "gds" / f"{cell}.gds", cell)
    subckt = cdl.read(build / "netlist" / f"{cell}.cdl", cell)
    signals = cells.lookup(cell).signals
    areas = antenna.layout_areas(layout, top)
    for pin, figures in antenna.figures(cell, layout, top, subckt, signals).items():
        assert areas[pin][1] == pytest.approx(figures.gate, rel=0.01), pin


@pytest.mark.parametrize("cell", DRAWN)
def test_committed_lef_equals_the_rebuilt_one(built, cell):
    build = built(cell)
    committed = ROOT / "lef" / f"{cell}.lef"
    assert committed.read_bytes() == (build / "lef" / f"{cell}.lef").read_bytes(), \
        f"{committed} differs from the rebuilt one: run make cells and copy build/lef/*.lef into lef/"
    assert "ANTENNA" in committed.read_text()


def test_committed_tspc_lef_carries_d():
    lines = pin_lines((ROOT / "lef" / "og_tspc_dff_2.lef").read_text(), "og_tspc_dff_2")
    assert figure(lines["D"], "ANTENNAGATEAREA") == 0.1482
    assert figure(lines["CLK"], "ANTENNAGATEAREA") > 0
    assert figure(lines["Q"], "ANTENNADIFFAREA") > 0

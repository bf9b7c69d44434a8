import importlib.util
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout import kernel, kit, mux, template
from ogee import layoutcmd
from ogee.cells import CELLS, ROOT
from ogee.errors import OgeeError

CASES = Path(__file__).resolve().parent / "cases"
CELL = "og_mux2_2"


def labels(canvas):
    index = canvas.layout.find_layer(*kit.layer("Metal1.text"))
    found = {}
    for shape in canvas.cell.shapes(index).each():
        found.setdefault(shape.text.string, []).append(shape.text.trans.disp.to_dtype(canvas.layout.dbu))
    return found


def region(canvas, name):
    index = canvas.layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(canvas.cell.begin_shapes_rec(index))


def test_layout_writes_one_top_cell_of_whole_sites(tmp_path):
    path = layoutcmd.layout(CELL, netlist=CASES / "mux_ports.cdl", out_dir=tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [CELL]
    boundary = layout.top_cell().dbbox_per_layer(layout.find_layer(*kit.layer("prBoundary.boundary")))
    sites = boundary.width() / template.SITE_WIDTH
    assert boundary.left == 0 and boundary.bottom == 0
    assert abs(sites - round(sites)) < 1e-9
    assert abs(boundary.height() - template.ROW_HEIGHT) < 1e-9


def test_every_port_is_labelled_once_on_a_metal1_pin():
    canvas = mux.og_mux2_2()
    found = labels(canvas)
    assert sorted(found) == sorted(CELLS[CELL].ports)
    pins = region(canvas, "Metal1.pin")
    metal = region(canvas, "Metal1")
    for port, places in found.items():
        assert len(places) == 1, port
        point = db.Point.from_dpoint(places[0] * (1 / canvas.layout.dbu))
        assert pins.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, port
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, port


def test_signal_pins_sit_on_the_grid_and_take_a_via():
    r = kernel.rules()
    canvas = mux.og_mux2_2()
    index = canvas.layout.find_layer(*kit.layer("Metal1.pin"))
    boxes = [shape.dbbox() for shape in canvas.cell.shapes(index).each()]
    signal = [box for box in boxes if box.width() < 1.0]
    assert len(signal) == len(CELLS[CELL].signals)
    for box in signal:
        assert kernel.on_track(box.center().x), box
        assert box.width() >= r.via1 + 2 * r.via1_endcap - 1e-9, box
        assert box.height() >= r.via1 + 2 * r.via1_endcap - 1e-9, box


def test_metal1_only():
    canvas = mux.og_mux2_2()
    for name in ("Via1", "Metal2"):
        assert region(canvas, name).is_empty(), name


@pytest.mark.parametrize("netlist, message", [
    ("mux_garbled.cdl", "not a number|no .ENDS|cannot read"),
    ("mux_wrong_ports.cdl", "expected A0 A1 S X VDD VSS"),
    ("mux_absent.cdl", "missing netlist"),
])
def test_bad_netlist_fails_and_leaves_gds(tmp_path, sentinel, netlist, message):
    target = sentinel(tmp_path / f"{CELL}.gds")
    with pytest.raises(OgeeError, match=message):
        layoutcmd.layout(CELL, netlist=CASES / netlist, out_dir=tmp_path)
    assert target.read_text() == "earlier output\n"


def test_missing_schematic_fails(tmp_path, sentinel):
    target = sentinel(tmp_path / f"{CELL}.gds")
    with pytest.raises(OgeeError, match="missing schematic"):
        layoutcmd.layout(CELL, schematic=tmp_path / "absent.sch", netlist=CASES / "mux_ports.cdl",
                         out_dir=tmp_path)
    assert target.read_text() == "earlier output\n"


# select widths at each limit of the channel, and one grid step past it
@pytest.mark.parametrize("name, width, message", [
    ("SELECT_NMOS", 0.52, None),
    ("SELECT_NMOS", 0.525, "four channel levels"),
    ("SELECT_PMOS", 0.86, None),
    ("SELECT_PMOS", 0.865, "four channel levels"),
    ("SELECT_PMOS", 0.755, None),
    ("SELECT_PMOS", 0.75, "runs into the SB level"),
])
def test_select_widths_against_the_channel(monkeypatch, name, width, message):
    monkeypatch.setattr(mux, name, width)
    if message is None:
        assert sorted(mux.og_mux2_2().pins) == sorted(CELLS[CELL].ports)
    else:
        with pytest.raises(kernel.LayoutError, match=message):
            mux.og_mux2_2()


@pytest.mark.parametrize("shortfall, fails", [(0.0, False), (kernel.GRID, True)])
def test_upright_contact_needs_its_poly_enclosure(shortfall, fails):
    r = kernel.rules()
    canvas = kernel.Canvas("nokit_contact")
    reach = r.cont / 2 + r.poly_enclosure
    pad = (1.0 - reach, 1.0 + reach - shortfall)
    if fails:
        with pytest.raises(kernel.LayoutError, match="enclose"):
            mux._poly_contact_upright(canvas, 1.0, 1.5, pad)
    else:
        mux._poly_contact_upright(canvas, 1.0, 1.5, pad)


def test_planted_fault_swaps_only_the_input_labels(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "layout", copy / "layout")
    patch = ROOT / "tests" / "faults" / "mux_inputs_swapped.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    spec = importlib.util.spec_from_file_location("mux_swapped", copy / "layout" / "mux.py")
    swapped = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(swapped)

    good, bad = mux.og_mux2_2(), swapped.og_mux2_2()
    good_labels, bad_labels = labels(good), labels(bad)
    assert bad_labels["A0"] == good_labels["A1"] and bad_labels["A1"] == good_labels["A0"]
    for port in ("S", "X", "VDD", "VSS"):
        assert bad_labels[port] == good_labels[port]
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        assert (region(good, name) ^ region(bad, name)).is_empty(), name

from pathlib import Path

import klayout.db as db
import pytest

from layout import kernel, kit, msdff, template
from ogee import layoutcmd
from ogee.cells import CELLS
from ogee.errors import OgeeError

CASES = Path(__file__).resolve().parent / "cases"
CELL = "og_msdff_2"


def layer_shapes(canvas, name):
    index = canvas.layout.find_layer(*kit.layer(name))
    return [] if index is None else list(canvas.cell.shapes(index).each())


def test_one_top_cell_on_whole_sites(tmp_path):
    path = layoutcmd.layout(CELL, netlist=CASES / "msdff_ports.cdl", out_dir=tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [CELL]
    boundary = layout.top_cell().dbbox_per_layer(layout.find_layer(*kit.layer("prBoundary.boundary")))
    sites = boundary.width() / template.SITE_WIDTH
    assert boundary.left == 0 and boundary.bottom == 0
    assert abs(sites - round(sites)) < 1e-9
    assert abs(boundary.height() - template.ROW_HEIGHT) < 1e-9


def test_every_port_is_labelled_on_metal1():
    canvas = msdff.og_msdff_2()
    metal = db.Region()
    for shape in layer_shapes(canvas, "Metal1"):
        metal.insert(shape.polygon)
    labels = {shape.text.string: shape.text for shape in layer_shapes(canvas, "Metal1.text")}
    assert sorted(labels) == sorted(CELLS[CELL].ports)
    for text in labels.values():
        spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        assert (spot - metal).is_empty(), text.string


def test_signal_pins_sit_on_the_grid_and_hold_a_via():
    canvas = msdff.og_msdff_2()
    rules = kernel.rules()
    least = rules.via1 + 2 * rules.via1_endcap
    signals = set(CELLS[CELL].signals)
    found = set()
    for shape in layer_shapes(canvas, "Metal1.pin"):
        box = shape.dbbox()
        if box.width() > 1.0:
            continue
        found.add(box.center())
        assert kernel.on_track(box.center().x), box
        assert box.width() >= least - 1e-9 and box.height() >= least - 1e-9, box
    assert len(found) == len(signals)


def test_latch_channel_at_its_limit_is_drawn(monkeypatch):
    monkeypatch.setattr(msdff, "LATCH_PMOS", 0.70)
    assert msdff.og_msdff_2().name == CELL


def test_latch_channel_just_past_its_limit_fails(monkeypatch):
    monkeypatch.setattr(msdff, "LATCH_PMOS", 0.705)
    with pytest.raises(kernel.LayoutError, match="channel"):
        msdff.og_msdff_2()


def test_latch_rows_at_the_template_edge_are_drawn(monkeypatch):
    monkeypatch.setattr(msdff, "ROW_NMOS_BOTTOM", 0.71)
    assert msdff.og_msdff_2().name == CELL


def test_latch_rows_just_past_the_template_edge_fail(monkeypatch):
    monkeypatch.setattr(msdff, "ROW_NMOS_BOTTOM", 0.715)
    with pytest.raises(kernel.LayoutError, match="row template"):
        msdff.og_msdff_2()


@pytest.mark.parametrize("netlist, message", [
    ("msdff_garbled.cdl", "not a number|no .ENDS|cannot read"),
    ("msdff_wrong_ports.cdl", "expected D CLK Q VDD VSS"),
    ("msdff_absent.cdl", "missing netlist"),
])
def test_bad_netlist_fails_and_leaves_gds(tmp_path, sentinel, netlist, message):
    target = sentinel(tmp_path / f"{CELL}.gds")
    with pytest.raises(OgeeError, match=message):
        layoutcmd.layout(CELL, netlist=CASES / netlist, out_dir=tmp_path)
    assert target.read_text() == "earlier output\n"

from pathlib import Path

import klayout.db as db
import pytest

from layout import kernel, kit, template
from ogee import layoutcmd
from ogee.cells import drawn, generator
from ogee.errors import OgeeError

CASES = Path(__file__).resolve().parent / "cases"
DRAWN = [cell.name for cell in drawn()]
CELLS = {cell.name: cell for cell in drawn()}


def region(canvas, name):
    index = canvas.layout.find_layer(*kit.layer(name))
    return db.Region() if index is None else db.Region(canvas.cell.begin_shapes_rec(index))


@pytest.fixture(scope="module", params=DRAWN)
def drawing(request):
    cell = CELLS[request.param]
    return cell, generator(cell)()


def test_the_four_central_cells_are_drawn():
    assert {"og_tspc_dff_2", "og_msdff_2", "og_mux2_2", "og_tbuf_4"} <= set(DRAWN)


@pytest.mark.parametrize("name", DRAWN)
def test_layout_writes_one_top_cell_of_whole_sites(tmp_path, name):
    path = layoutcmd.layout(name, netlist=CASES / f"{name}_ports.cdl", out_dir=tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [name]
    boundary = layout.top_cell().dbbox_per_layer(layout.find_layer(*kit.layer("prBoundary.boundary")))
    sites = boundary.width() / template.SITE_WIDTH
    assert boundary.left == 0 and boundary.bottom == 0
    assert abs(sites - round(sites)) < 1e-9
    assert abs(boundary.height() - template.ROW_HEIGHT) < 1e-9


def test_every_port_is_labelled_once_on_a_metal1_pin(drawing):
    cell, canvas = drawing
    pins, metal = region(canvas, "Metal1.pin"), region(canvas, "Metal1")
    index = canvas.layout.find_layer(*kit.layer("Metal1.text"))
    labels = [shape.text for shape in canvas.cell.shapes(index).each()]
    assert sorted(text.string for text in labels) == sorted(cell.ports)
    for text in labels:
        spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        assert pins.interacting(spot).count() == 1, text.string
        assert metal.interacting(spot).count() == 1, text.string


def test_signal_pins_sit_on_the_grid_and_take_a_via(drawing):
    cell, canvas = drawing
    least = 2 * kernel.pin_half_width()
    index = canvas.layout.find_layer(*kit.layer("Metal1.pin"))
    signals = [shape.dbbox() for shape in canvas.cell.shapes(index).each() if shape.dbbox().width() < 1.0]
    assert len(signals) == len(cell.signals)
    for box in signals:
        assert kernel.on_track(box.center().x), box
        assert box.width() >= least - 1e-9 and box.height() >= least - 1e-9, box


def test_metal1_only(drawing):
    _, canvas = drawing
    for name in ("Via1", "Metal2"):
        assert region(canvas, name).is_empty(), name


def test_inner_shapes_keep_off_the_sides(drawing):
    _, canvas = drawing
    width = canvas.cell.dbbox_per_layer(canvas.layer("prBoundary.boundary")).width()
    inner = db.Box(round(kernel.SIDE_MARGIN / kernel.DBU), -10 ** 6,
                   round((width - kernel.SIDE_MARGIN) / kernel.DBU), 10 ** 6)
    for name in ("Activ", "GatPoly"):
        shapes = [polygon for polygon in region(canvas, name).each()
                  if polygon.bbox().width() < round(width / kernel.DBU)]
        for polygon in shapes:
            assert inner.contains(polygon.bbox().p1) and inner.contains(polygon.bbox().p2), (name, polygon)


@pytest.mark.parametrize("name", DRAWN)
@pytest.mark.parametrize("kind, message", [
    ("garbled", "not a number|no .ENDS|cannot read"),
    ("wrong_ports", "expected "),
    ("absent", "missing netlist"),
])
def test_bad_netlist_fails_and_leaves_gds(tmp_path, sentinel, name, kind, message):
    target = sentinel(tmp_path / f"{name}.gds")
    if kind == "wrong_ports":
        message += " ".join(CELLS[name].ports)
    with pytest.raises(OgeeError, match=message):
        layoutcmd.layout(name, netlist=CASES / f"{name}_{kind}.cdl", out_dir=tmp_path)
    assert target.read_text() == "earlier output\n"


@pytest.mark.parametrize("name", DRAWN)
def test_missing_schematic_fails(tmp_path, sentinel, name):
    target = sentinel(tmp_path / f"{name}.gds")
    with pytest.raises(OgeeError, match="missing schematic"):
        layoutcmd.layout(name, schematic=tmp_path / "absent.sch", netlist=CASES / f"{name}_ports.cdl",
                         out_dir=tmp_path)
    assert target.read_text() == "earlier output\n"

from pathlib import Path

import klayout.db as db
import pytest

from layout import kernel, template, tspc
from ogee import cli, layoutcmd
from ogee.cells import CELLS, ROOT, drawn
from ogee.errors import OgeeError

CASES = Path(__file__).resolve().parent / "cases"
CELL = "og_tspc_dff_2"


def run(args, capsys):
    status = cli.main(args)
    return status, capsys.readouterr().err


def test_layout_writes_one_top_cell(tmp_path):
    path = layoutcmd.layout(CELL, netlist=CASES / "layout_ports.cdl", out_dir=tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [CELL]
    boundary = layout.top_cell().dbbox_per_layer(layout.find_layer(*kernel.kit.layer("prBoundary.boundary")))
    sites = boundary.width() / template.SITE_WIDTH
    assert boundary.left == 0 and abs(sites - round(sites)) < 1e-9
    assert abs(boundary.height() - template.ROW_HEIGHT) < 1e-9


def test_unknown_cell_fails(capsys):
    status, message = run(["layout", "nokit_cell"], capsys)
    assert status != 0 and "nokit_cell" in message


def test_missing_schematic_fails(tmp_path, sentinel):
    target = sentinel(tmp_path / f"{CELL}.gds")
    with pytest.raises(OgeeError, match="missing schematic"):
        layoutcmd.layout(CELL, schematic=tmp_path / "absent.sch", netlist=CASES / "layout_ports.cdl",
                         out_dir=tmp_path)
    assert target.read_text() == "earlier output\n"


@pytest.mark.parametrize("netlist, message", [
    ("layout_garbled.cdl", "not a number|no .ENDS|cannot read"),
    ("layout_wrong_ports.cdl", "expected D CLK Q VDD VSS"),
    ("layout_absent.cdl", "missing netlist"),
])
def test_bad_netlist_fails_and_leaves_gds(tmp_path, sentinel, netlist, message):
    target = sentinel(tmp_path / f"{CELL}.gds")
    with pytest.raises(OgeeError, match=message):
        layoutcmd.layout(CELL, netlist=CASES / netlist, out_dir=tmp_path)
    assert target.read_text() == "earlier output\n"


def test_cell_not_drawn_yet_fails(tmp_path):
    with pytest.raises(OgeeError):
        layoutcmd.layout("og_clkbuf_8", netlist=CASES / "layout_ports.cdl", out_dir=tmp_path)


def test_drawn_cells_are_in_the_set():
    names = [cell.name for cell in drawn()]
    assert CELL in names
    assert set(names) <= set(CELLS)


def test_pins_sit_on_the_routing_grid():
    canvas = tspc.og_tspc_dff_2()
    index = canvas.layout.find_layer(*kernel.kit.layer("Metal1.pin"))
    for shape in canvas.cell.shapes(index).each():
        box = shape.dbbox()
        if box.width() < 1.0:
            assert kernel.on_track(box.center().x), box


def test_strip_refuses_a_narrow_contacted_gap():
    canvas = kernel.Canvas("nokit_strip")
    strip = kernel.Strip("n", 0.5, 1.0, [
        ("t", "A", True), ("g", "G1", 1.0), ("t", "B", True), ("g", "G2", 1.0 + 0.50), ("t", "C", True)])
    with pytest.raises(kernel.LayoutError, match="less than"):
        strip.draw(canvas)


def test_strip_accepts_the_least_contacted_gap():
    canvas = kernel.Canvas("nokit_strip")
    pitch = kernel.rules().gate_length + kernel.rules().contacted_gap
    strip = kernel.Strip("n", 0.5, 1.0, [
        ("t", "A", True), ("g", "G1", 1.0), ("t", "B", True), ("g", "G2", 1.0 + pitch), ("t", "C", True)])
    strip.draw(canvas)
    assert strip.terminal_x("B") == [kernel.snap(1.0 + pitch / 2)]


def test_pin_off_grid_fails():
    canvas = kernel.Canvas("nokit_pin")
    with pytest.raises(kernel.LayoutError, match="grid"):
        kernel.signal_pin(canvas, "A", 0.50, 1.0, 1.5)


def test_width_off_sites_fails():
    with pytest.raises(kernel.LayoutError, match="whole number"):
        kernel.row_frame(kernel.Canvas("nokit_frame"), 1.0)


def test_fault_patches_say_so_and_apply(tmp_path):
    import shutil
    import subprocess
    for patch in sorted((ROOT / "tests" / "faults").glob("*.patch")):
        assert "deliberate test bug" in patch.read_text().splitlines()[0], patch
        copy = tmp_path / patch.stem
        shutil.copytree(ROOT / "layout", copy / "layout")
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr


def test_command_fails_cleanly_in_a_bare_tree(tmp_path, monkeypatch, capsys, sentinel):
    import shutil

    import ogee.cells
    monkeypatch.setattr(ogee.cells, "ROOT", tmp_path)
    monkeypatch.setattr(layoutcmd, "ROOT", tmp_path)
    target = sentinel(tmp_path / "build" / "gds" / f"{CELL}.gds")

    status, message = run(["layout", CELL], capsys)
    assert status != 0 and "missing schematic" in message

    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / f"{CELL}.sch", tmp_path / "cells")
    netlist = tmp_path / "build" / "netlist" / f"{CELL}.cdl"
    netlist.parent.mkdir(parents=True)
    shutil.copy(CASES / "layout_garbled.cdl", netlist)
    status, message = run(["layout", CELL], capsys)
    assert status != 0 and str(netlist) in message
    assert target.read_text() == "earlier output\n"

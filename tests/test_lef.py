"""LEF abstracts from built GDS."""

import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from layout import kit, template, tspc
from ogee import cells, cli, lef
from ogee.cdl import CdlError

CASES = Path(__file__).parent / "cases"

# A small cell drawn under a name of the cell table (write_lef looks the cell up first).
# The internal net runs from one Metal1 stub over Via1 and an L-shaped Metal2 strap to another.
# A reaches a gate through its Cont on GatPoly, X a drain of 0.4 um by 0.6 um through its Cont on Activ,
# so that each pin carries the device that its antenna figure needs.
STRAP_NAME = "og_clkbuf_8"
STRAP_BOXES = [
    ("prBoundary.boundary", 0, 0, 1.92, 3.78),
    ("Metal1", 0, -0.22, 1.92, 0.22),
    ("Metal1", 0, 3.56, 1.92, 4.0),
    ("Metal1", 0.15, 0.9, 0.35, 2.8),
    ("Metal1", 1.57, 0.9, 1.77, 2.8),
    ("Metal1", 0.6, 0.9, 0.8, 1.4),
    ("Metal1", 1.12, 2.3, 1.32, 2.8),
    ("Cont", 0.17, 1.0, 0.33, 1.16),
    ("Via1", 0.605, 1.055, 0.795, 1.245),
    ("Via1", 1.125, 2.455, 1.315, 2.645),
    ("Metal2", 0.55, 1.0, 1.36, 1.3),
    ("Metal2", 1.08, 1.0, 1.36, 2.7),
    ("GatPoly", 0.12, 0.96, 1.0, 1.2),
    ("Activ", 0.5, 0.5, 0.95, 1.6),
    ("Activ", 1.45, 1.8, 1.85, 2.4),
    ("Cont", 1.59, 2.0, 1.75, 2.16),
]
STRAP_LABELS = {"A": (0.25, 1.8), "X": (1.67, 1.8), "VDD": (0.96, 3.78), "VSS": (0.96, 0)}


def draw(path, boxes, labels, *, tops=(STRAP_NAME,), polygons=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(tops[0])
    for other in tops[1:]:
        layout.create_cell(other)

    def shapes(name):
        return cell.shapes(layout.layer(*kit.layer(name)))

    for name, *corners in boxes:
        shapes(name).insert(db.DBox(*corners))
    for name, points in polygons:
        shapes(name).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    for label, (x, y) in labels.items():
        shapes("Metal1.text").insert(db.DText(label, x, y))
    layout.write(str(path))
    return path


def region(rects):
    return db.Region([db.Box(*(round(value * 1000) for value in rect)) for rect in rects])


def gds_region(path, name):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*kit.layer(name))
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def parse(path):
    """SIZE, pins in file order and obstructions of a one-macro LEF."""
    macro = {"pins": {}, "obs": {}}
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif key == "PIN":
            pin = {"rects": {}}
            macro["pins"][words[1]] = pin
            layers = pin["rects"]
        elif key == "OBS":
            layers = macro["obs"]
        elif key in ("DIRECTION", "USE", "SHAPE"):
            pin[key] = words[1]
        elif key == "LAYER":
            rects = layers.setdefault(words[1], [])
        elif key == "RECT":
            rects.append(tuple(float(value) for value in words[1:5]))
    return macro


@pytest.fixture(scope="module")
def dff_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "og_tspc_dff_2.gds"
    tspc.og_tspc_dff_2().save(path)
    return path


# real cell

def test_tspc_dff(dff_gds, tmp_path):
    path = lef.write_lef("og_tspc_dff_2", gds=dff_gds, cdl=CASES / "lef_og_tspc_dff_2.cdl", out_dir=tmp_path)
    assert path == tmp_path / "og_tspc_dff_2.lef"
    macro = parse(path)

    boundary = gds_region(dff_gds, "prBoundary.boundary").bbox()
    width = boundary.width() / 1000
    assert macro["size"] == (width, template.ROW_HEIGHT)
    assert round(width / template.SITE_WIDTH, 6) == round(width / template.SITE_WIDTH)

    expected = {
        "D": ("INPUT", "SIGNAL", None),
        "CLK": ("INPUT", "SIGNAL", None),
        "Q": ("OUTPUT", "SIGNAL", None),
        "VDD": ("INOUT", "POWER", "ABUTMENT"),
        "VSS": ("INOUT", "GROUND", "ABUTMENT"),
    }
    assert list(macro["pins"]) == list(expected)
    for name, (direction, use, shape) in expected.items():
        pin = macro["pins"][name]
        assert (pin["DIRECTION"], pin["USE"], pin.get("SHAPE")) == (direction, use, shape)
        assert list(pin["rects"]) == ["Metal1"]

    # every Metal1 shape is a pin or an obstruction, never both
    pins = region([rect for pin in macro["pins"].values() for rect in pin["rects"]["Metal1"]])
    obstructions = region(macro["obs"].get("Metal1", []))
    metal1 = gds_region(dff_gds, "Metal1")
    assert (pins + obstructions ^ metal1).is_empty()
    assert (pins & obstructions).is_empty()


def test_rebuild_is_identical(dff_gds, tmp_path):
    first = lef.write_lef("og_tspc_dff_2", gds=dff_gds, cdl=CASES / "lef_og_tspc_dff_2.cdl",
                          out_dir=tmp_path / "first")
    second = lef.write_lef("og_tspc_dff_2", gds=dff_gds, cdl=CASES / "lef_og_tspc_dff_2.cdl",
                           out_dir=tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()


# internal Metal2 strap

def test_strap_is_obstruction(tmp_path):
    gds = draw(tmp_path / "strap.gds", STRAP_BOXES, STRAP_LABELS)
    path = lef.write_lef(STRAP_NAME, gds=gds, cdl=CASES / "lef_og_clkbuf_8.cdl", out_dir=tmp_path)
    macro = parse(path)

    assert list(macro["obs"]) == ["Metal1", "Via1", "Metal2"]
    for layer in ("Via1", "Metal2"):
        assert (region(macro["obs"][layer]) ^ gds_region(gds, layer)).is_empty()
    stubs = region([box[1:] for box in STRAP_BOXES[5:7]])
    assert (region(macro["obs"]["Metal1"]) ^ stubs).is_empty()
    assert macro["pins"]["A"]["rects"] == {"Metal1": [(0.15, 0.9, 0.35, 2.8)]}
    assert "Cont" not in path.read_text()


# faults in the drawn cell

def _no_label(boxes, labels, options):
    del labels["X"]


def _label_off_metal(boxes, labels, options):
    labels["X"] = (1.0, 3.0)


def _two_ports_one_net(boxes, labels, options):
    labels["X"] = (0.25, 2.5)


def _stray_label(boxes, labels, options):
    labels["EN"] = (0.7, 1.2)


def _no_boundary(boxes, labels, options):
    boxes.pop(0)


def _off_origin(boxes, labels, options):
    boxes[0] = ("prBoundary.boundary", 0.48, 0, 2.4, 3.78)


def _two_tops(boxes, labels, options):
    options["tops"] = (STRAP_NAME, "spare")


def _wrong_top(boxes, labels, options):
    options["tops"] = ("og_clkbuf_4",)


def _diagonal(boxes, labels, options):
    options["polygons"] = [("Metal2", [(0.5, 3.0), (1.0, 3.0), (1.0, 3.3)])]


@pytest.mark.parametrize("fault, message", [
    (_no_label, "port X has no Metal1.text label"),
    (_label_off_metal, "label X at 1, 3 does not lie on Metal1"),
    (_two_ports_one_net, "ports A and X are labelled on one Metal1 net"),
    (_stray_label, "label EN .* is not a port"),
    (_no_boundary, "one prBoundary.boundary box"),
    (_off_origin, "box from 0,0"),
    (_two_tops, "exactly one top cell"),
    (_wrong_top, "top cell of .* is og_clkbuf_4"),
    (_diagonal, "Metal2 shape .* is not Manhattan"),
])
def test_drawn_fault(tmp_path, fault, message):
    boxes, labels, options = list(STRAP_BOXES), dict(STRAP_LABELS), {}
    fault(boxes, labels, options)
    gds = draw(tmp_path / "strap.gds", boxes, labels, **options)
    sentinel = tmp_path / f"{STRAP_NAME}.lef"
    sentinel.write_text("sentinel\n")

    with pytest.raises(lef.LefError, match=message):
        lef.write_lef(STRAP_NAME, gds=gds, cdl=CASES / "lef_og_clkbuf_8.cdl", out_dir=tmp_path)
    assert sentinel.read_text() == "sentinel\n"
    assert sorted(tmp_path.glob("*.lef")) == [sentinel]


# faults through the command, with the default paths under a scratch root

def _unlabelled_q(root, dff_gds):
    layout = db.Layout()
    layout.read(str(dff_gds))
    texts = layout.top_cell().shapes(layout.find_layer(*kit.layer("Metal1.text")))
    for shape in list(texts.each()):
        if shape.text_string == "Q":
            texts.erase(shape)
    layout.write(str(root / "build" / "gds" / "og_tspc_dff_2.gds"))
    shutil.copy(CASES / "lef_og_tspc_dff_2.cdl", root / "build" / "netlist" / "og_tspc_dff_2.cdl")


def _missing_gds(root, dff_gds):
    shutil.copy(CASES / "lef_og_tspc_dff_2.cdl", root / "build" / "netlist" / "og_tspc_dff_2.cdl")


def _missing_cdl(root, dff_gds):
    shutil.copy(dff_gds, root / "build" / "gds")


def _garbled_cdl(root, dff_gds):
    shutil.copy(dff_gds, root / "build" / "gds")
    shutil.copy(CASES / "lef_garbled.cdl", root / "build" / "netlist" / "og_tspc_dff_2.cdl")


def _clk_without_device(root, dff_gds):
    shutil.copy(dff_gds, root / "build" / "gds")
    lines = (CASES / "lef_og_tspc_dff_2.cdl").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not (line.startswith("M") and " CLK " in line)]
    (root / "build" / "netlist" / "og_tspc_dff_2.cdl").write_text("".join(kept))


@pytest.mark.parametrize("cell, setup, message", [
    ("nokit_cell", None, "unknown cell 'nokit_cell'"),
    ("og_tspc_dff_2", _missing_gds, "missing layout .*og_tspc_dff_2.gds"),
    ("og_tspc_dff_2", _missing_cdl, "missing netlist .*og_tspc_dff_2.cdl"),
    ("og_tspc_dff_2", _garbled_cdl, "og_tspc_dff_2.cdl:5: a MOS device needs four nets"),
    ("og_tspc_dff_2", _unlabelled_q, "port Q has no Metal1.text label"),
    ("og_tspc_dff_2", _clk_without_device, "pin CLK: no device of the netlist has its gate, source or drain"),
])
def test_command_fault(tmp_path, monkeypatch, capsys, dff_gds, cell, setup, message):
    monkeypatch.setattr(cells, "ROOT", tmp_path)
    for folder in ("gds", "netlist", "lef"):
        (tmp_path / "build" / folder).mkdir(parents=True)
    if setup:
        setup(tmp_path, dff_gds)
    sentinel = tmp_path / "build" / "lef" / f"{cell}.lef"
    sentinel.write_bytes(b"sentinel\r\n")

    assert cli.main(["lef", cell]) != 0
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1
    assert re.search(message, error), error
    assert sentinel.read_bytes() == b"sentinel\r\n"
    assert list((tmp_path / "build" / "lef").iterdir()) == [sentinel]


def test_garbled_cdl_is_cdl_error(dff_gds, tmp_path):
    with pytest.raises(CdlError):
        lef.write_lef("og_tspc_dff_2", gds=dff_gds, cdl=CASES / "lef_garbled.cdl", out_dir=tmp_path)

"""LEF abstract of a cell, read from its built GDS and CDL."""

from pathlib import Path

import klayout.db as db

from layout import kit, template
from ogee import antenna, cells
from ogee.cdl import check_ports, read as read_cdl
from ogee.errors import OgeeError
from ogee.files import install

# LEF routing and via layers, bottom up, by their kit names
STACK = (
    "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
    "TopVia1", "TopMetal1", "TopVia2", "TopMetal2",
)

POWER = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(OgeeError):
    pass


def write_lef(name, *, gds=None, cdl=None, out_dir=None):
    cell = cells.lookup(name)
    gds = Path(gds) if gds else cells.ROOT / "build" / "gds" / f"{name}.gds"
    cdl_path = Path(cdl) if cdl else cells.ROOT / "build" / "netlist" / f"{name}.cdl"
    out_dir = Path(out_dir) if out_dir else cells.ROOT / "build" / "lef"

    if not gds.is_file():
        raise LefError(f"{name}: missing layout {gds}")
    subckt = read_cdl(cdl_path, name)
    check_ports(subckt, cell.ports)

    text = abstract(name, gds, subckt)

    return install(out_dir / f"{name}.lef", lambda path: Path(path).write_text(text, encoding="ascii"))


def abstract(name, gds, subckt):
    """The LEF text of one cell."""
    layout, top = _read(name, gds)
    width, height = _boundary(name, top, layout)

    metal1 = _region(layout, top, "Metal1")
    nets = list(metal1.each())
    labels = _labels(name, layout, top, nets, subckt.ports)

    # pins from labelled Metal1 nets
    taken = set()
    pins = []
    for port in subckt.ports:
        if port not in labels:
            raise LefError(f"{name}: port {port} has no Metal1.text label in {gds}")
        index = labels[port]
        taken.add(index)
        pins.append((port, _direction(name, port, subckt), _rectangles(name, "Metal1", [nets[index]])))

    # gate and diffusion on each signal pin, for the router's antenna check and repair
    figures = antenna.figures(name, layout, top, subckt, [port for port in subckt.ports if port not in POWER])

    # everything else is an obstruction
    obstructions = []
    for layer in STACK:
        if layer == "Metal1":
            polygons = [net for index, net in enumerate(nets) if index not in taken]
        else:
            polygons = list(_region(layout, top, layer).each())
        if polygons:
            obstructions.append((layer, _rectangles(name, layer, polygons)))

    return _format(name, width, height, pins, figures, obstructions)


def _read(name, gds):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{name}: cannot read {gds}: {error}") from None
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LefError(f"{name}: {gds} has a database unit of {layout.dbu} um, expected 0.001")

    tops = layout.top_cells()
    if len(tops) != 1:
        found = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise LefError(f"{name}: {gds} must hold exactly one top cell {name}, found {found}")
    if tops[0].name != name:
        raise LefError(f"{name}: the top cell of {gds} is {tops[0].name}, expected {name}")
    return layout, tops[0]


def _layer_index(layout, name):
    try:
        number, datatype = kit.layer(name)
    except kit.KitError as error:
        raise LefError(str(error)) from None
    return layout.find_layer(number, datatype)


def _region(layout, top, name):
    index = _layer_index(layout, name)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _boundary(name, top, layout):
    index = _layer_index(layout, "prBoundary.boundary")
    shapes = [] if index is None else [shape for shape in top.shapes(index).each() if not shape.is_text()]
    if len(shapes) != 1:
        raise LefError(f"{name}: expected one prBoundary.boundary box in the top cell, found {len(shapes)}")
    polygon = shapes[0].polygon
    box = polygon.bbox()
    if not polygon.is_box() or box.left != 0 or box.bottom != 0:
        raise LefError(f"{name}: prBoundary.boundary must be a box from 0,0, found {polygon}")

    # placement needs whole sites in one row
    site = round(template.SITE_WIDTH * 1000)
    row = round(template.ROW_HEIGHT * 1000)
    if box.width() % site or box.height() != row:
        raise LefError(
            f"{name}: boundary {_um(box.width())} by {_um(box.height())} is not whole "
            f"{template.SITE_WIDTH} um sites by {template.ROW_HEIGHT} um")
    return box.width(), box.height()


def _labels(name, layout, top, nets, ports):
    """Port name to the index of the Metal1 net its label lies on."""
    index = _layer_index(layout, "Metal1.text")
    texts = [] if index is None else [shape.text for shape in top.shapes(index).each() if shape.is_text()]

    labels = {}
    for text in sorted(texts, key=lambda text: (text.string, text.x, text.y)):
        label, point = text.string, db.Point(text.x, text.y)
        where = f"label {label} at {_um(text.x)}, {_um(text.y)}"
        if label not in ports:
            raise LefError(f"{name}: {where} is not a port of {name} ({' '.join(ports)})")
        hits = [number for number, net in enumerate(nets) if net.inside(point)]
        if not hits:
            raise LefError(f"{name}: {where} does not lie on Metal1")
        if labels.get(label, hits[0]) != hits[0]:
            raise LefError(f"{name}: port {label} is labelled on two separate Metal1 shapes")
        labels[label] = hits[0]

    shared = {}
    for label in ports:
        if label in labels:
            shared.setdefault(labels[label], []).append(label)
    for group in shared.values():
        if len(group) > 1:
            raise LefError(f"{name}: ports {' and '.join(group)} are labelled on one Metal1 net")
    return labels


def _direction(name, port, subckt):
    if port in POWER:
        return "INOUT", POWER[port]
    if port not in subckt.directions:
        raise LefError(f"{name}: port {port} has no direction in the netlist's *.PININFO")
    return subckt.directions[port], "SIGNAL"


def _rectangles(name, layer, polygons):
    boxes = []
    for polygon in polygons:
        if not polygon.is_rectilinear():
            box = polygon.bbox()
            raise LefError(
                f"{name}: {layer} shape near {_um(box.left)}, {_um(box.bottom)} is not Manhattan")
        for piece in polygon.decompose_convex(db.Polygon.PO_any):
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


def _um(value):
    """Integer nm as the kit's LEF writes um: at most three decimals, no trailing zeros."""
    sign = "-" if value < 0 else ""
    whole, fraction = divmod(abs(value), 1000)
    return f"{sign}{whole}.{fraction:03d}".rstrip("0").rstrip(".")


def _rect_lines(boxes, indent):
    return [f"{indent}RECT {' '.join(_um(value) for value in box)} ;" for box in boxes]


def antenna_lines(figures):
    """The antenna lines of one pin, in the kit's order and indentation (sg13g2_stdcell.lef).

    A pin with diffusion gets ANTENNADIFFAREA, a pin with gate ANTENNAMODEL OXIDE1 and ANTENNAGATEAREA,
    and a pin with both, as the kit's sg13g2_sighold SH, gets the diffusion first."""
    lines = []
    if figures.diffusion:
        lines.append(f"    ANTENNADIFFAREA {antenna.um2(figures.diffusion)} LAYER Metal1 ;")
    if figures.gate:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {antenna.um2(figures.gate)} LAYER Metal1 ;"]
    return lines


def _format(name, width, height, pins, figures, obstructions):
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for port, (direction, use), boxes in pins:
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        if port in figures:
            lines += antenna_lines(figures[port])
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += _rect_lines(boxes, "        ")
        lines += ["    END", f"  END {port}"]
    if obstructions:
        lines.append("  OBS")
        for layer, boxes in obstructions:
            lines.append(f"    LAYER {layer} ;")
            lines += _rect_lines(boxes, "      ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)

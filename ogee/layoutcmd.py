"""`ogee layout`: runs a cell's generator and writes build/gds/CELL.gds."""

from pathlib import Path

from ogee import cdl
from ogee.cells import ROOT, generator, lookup
from ogee.errors import OgeeError
from ogee.files import install


def layout(name, *, schematic=None, netlist=None, out_dir=None):
    cell = lookup(name)
    schematic = Path(schematic) if schematic else cell.schematic
    if not schematic.is_file():
        raise OgeeError(f"{name}: missing schematic {schematic}")
    draw = generator(cell)
    if draw is None:
        raise OgeeError(f"{name}: no generator in layout/{cell.family}.py yet")

    # the generator must label exactly the schematic's ports
    netlist = Path(netlist) if netlist else ROOT / "build" / "netlist" / f"{name}.cdl"
    subckt = cdl.read(netlist, name)
    cdl.check_ports(subckt, cell.ports)

    try:
        canvas = draw()
    except RuntimeError as error:
        raise OgeeError(f"{name}: generator failed: {error}") from error
    if sorted(canvas.pins) != sorted(cell.ports):
        raise OgeeError(f"{name}: generator labels {sorted(canvas.pins)}, schematic has {sorted(cell.ports)}")
    tops = [top.name for top in canvas.layout.top_cells()]
    if tops != [name]:
        raise OgeeError(f"{name}: generator made top cells {tops}")

    out_dir = Path(out_dir) if out_dir else ROOT / "build" / "gds"
    return install(out_dir / f"{name}.gds", canvas.save)

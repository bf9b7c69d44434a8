"""`ogee layout`: runs a cell's generator and writes build/gds/CELL.gds."""

import os
import tempfile
from pathlib import Path

from ogee import cdl
from ogee.cells import ROOT, generator, lookup
from ogee.errors import OgeeError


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
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{name}.gds"
    handle, temporary = tempfile.mkstemp(prefix=f".{name}.", suffix=".gds", dir=out_dir)
    os.close(handle)
    try:
        canvas.save(temporary)
        os.replace(temporary, target)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return target

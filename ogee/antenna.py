"""Antenna figures of a cell's signal pins, as the kit's LEF gives them.

The gate area of a pin is W x L x m of every device of the netlist whose gate is the pin's net. The
diffusion area is read from the layout: the Activ outside GatPoly that the pin's net reaches through
Cont, Metal1, Via1 and Metal2, which is the drain and source area (ad and as) that Magic extracts.
On the kit's sg13g2_inv_1 that gives A 0.2418 um^2 of gate ((0.74 + 1.12) um x 0.13 um) and Y
0.6324 um^2 of diffusion (0.2516 of the NMOS drain and 0.3808 of the PMOS drain), as its LEF does.

The layout must agree with the netlist on which pins carry a gate and which a source or drain, or the
figures stop with the pin named. Their sizes are held to each other by LVS, not here, so that a layout
that LVS must catch (a planted fault) still gets its LEF.
"""

from dataclasses import dataclass

import klayout.db as db

from layout import kit
from ogee.errors import OgeeError

NM2_PER_UM2 = 10 ** 6


class AntennaError(OgeeError):
    pass


@dataclass(frozen=True)
class Figures:
    """Areas of one pin in nm^2 (integers, so that a rebuilt LEF is byte for byte the same)."""
    gate: int
    diffusion: int


def figures(name, layout, top, subckt, pins):
    """{pin: Figures} for the given signal pins of cell `name`."""
    areas = layout_areas(layout, top)
    result = {}
    for pin in pins:
        if pin not in subckt.ports:
            raise AntennaError(f"{name}: pin {pin} is not a port of {subckt.name} in the netlist "
                               f"({' '.join(subckt.ports)})")
        gate, terminals = netlist_figures(name, subckt, pin)
        if not gate and not terminals:
            raise AntennaError(f"{name}: pin {pin}: no device of the netlist has its gate, source or drain on {pin}")
        drawn_diffusion, drawn_gate = areas.get(pin, (0, 0))
        if gate and not drawn_gate:
            raise AntennaError(f"{name}: pin {pin}: the netlist puts {um2(gate)} um^2 of gate on {pin}, "
                               f"but its net in the layout reaches no gate (GatPoly over Activ)")
        if drawn_gate and not gate:
            raise AntennaError(f"{name}: pin {pin}: its net in the layout reaches {um2(drawn_gate)} um^2 of gate, "
                               f"but no device of the netlist has its gate on {pin}")
        if terminals and not drawn_diffusion:
            raise AntennaError(f"{name}: pin {pin}: {', '.join(terminals)} of the netlist have a source or drain "
                               f"on {pin}, but its net in the layout reaches no Activ outside GatPoly")
        if drawn_diffusion and not terminals:
            raise AntennaError(f"{name}: pin {pin}: its net in the layout reaches {um2(drawn_diffusion)} um^2 of "
                               f"diffusion, but no device of the netlist has a source or drain on {pin}")
        result[pin] = Figures(gate=gate, diffusion=drawn_diffusion)
    return result


def netlist_figures(name, subckt, net):
    """Gate area in nm^2 of the devices whose gate is `net`, and the devices with a source or drain on it."""
    gate = 0
    terminals = []
    for device in subckt.devices:
        drain, gate_net, source, _ = device.nets
        if gate_net == net:
            multiplier = device.params.get("m", 1.0)
            if multiplier != round(multiplier) or multiplier < 1:
                raise AntennaError(f"{name}: device {device.name} has m={multiplier:g}, not a whole count")
            gate += round(device.params["w"] * 1e9) * round(device.params["l"] * 1e9) * round(multiplier)
        if net in (drain, source):
            terminals.append(device.name)
    return gate, terminals


def layout_areas(layout, top):
    """{label: (diffusion, gate)} in nm^2 of every labelled net of the top cell.

    Diffusion is Activ minus GatPoly, gate is Activ and GatPoly; the first joins the net through Cont,
    the second through GatPoly, and the nets are named by their Metal1.text labels."""
    if abs(layout.dbu - 0.001) > 1e-9:
        raise AntennaError(f"{top.name}: database unit {layout.dbu} um, expected 0.001")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(name):
        index = layout.find_layer(*kit.layer(name))
        if index is None:
            return l2n.make_polygon_layer(layout.layer(), name)
        return l2n.make_polygon_layer(index, name)

    activ, poly, cont = polygons("Activ"), polygons("GatPoly"), polygons("Cont")
    metal1, via1, metal2 = polygons("Metal1"), polygons("Via1"), polygons("Metal2")
    index = layout.find_layer(*kit.layer("Metal1.text"))
    labels = l2n.make_text_layer(layout.layer() if index is None else index, "Metal1.text")

    diffusion = activ - poly
    gate = activ & poly
    l2n.register(diffusion, "diffusion")
    l2n.register(gate, "gate")
    for layer in (diffusion, gate, poly, cont, metal1, via1, metal2):
        l2n.connect(layer)
    for lower, upper in ((diffusion, cont), (poly, cont), (gate, poly), (cont, metal1), (metal1, via1),
                         (via1, metal2), (metal1, labels)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    areas = {}
    for net in circuit.each_net():
        if net.name:
            for label in net.name.split(","):
                areas[label] = (l2n.shapes_of_net(net, diffusion, True).area(),
                                l2n.shapes_of_net(net, gate, True).area())
    return areas


def um2(value):
    """nm^2 as um^2, exact (at most six decimals), without trailing zeros, as the kit's LEF writes areas."""
    whole, fraction = divmod(int(value), NM2_PER_UM2)
    return f"{whole}.{fraction:06d}".rstrip("0").rstrip(".")

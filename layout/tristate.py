"""Tri-state drivers: og_tbuf_4."""

import math

from layout import kit, template
from layout.kernel import (NMOS_BOTTOM, PMOS_TOP, SIDE_MARGIN, Canvas, LayoutError, Strip, contact_column, first_track,
                           on_track, pin_half_width, poly_contact, rail_straps, row_frame, rules, signal_pin, snap,
                           whole_sites)

# Device widths in um, as in the schematic
ENABLE_INVERTER_PMOS = 0.64     # TE_B to TE
ENABLE_INVERTER_NMOS = 0.42
DATA_INVERTER_PMOS = 1.12       # A to AN
DATA_INVERTER_NMOS = 0.74
STACK_PMOS = 4.48               # each of the two series devices, all fingers
STACK_NMOS = 2.96
STACK_FINGERS = 4


# Inner-node straps under the enable fingers, inset from the channel edge of each row
PULL_UP_STRAP_INSET = 0.08
PULL_DOWN_STRAP_INSET = 0.10

# Middle channel between the N and P rows: Metal1 levels (bottom, top)
ROUTE_LEVEL = (1.38, 1.54)      # TE and AN runs, each ending on its poly contact
Z_LEVEL = (1.70, 1.86)          # joins the Z columns
PIN_LEVEL = (1.72, 2.09)        # A and TE_B pins above the runs
PIN_CONTACT_Y = 1.94


def og_tbuf_4():
    r = rules()
    canvas = Canvas("og_tbuf_4")
    half_gate = r.gate_length / 2
    half_wire = r.m1_width / 2
    end = r.contacted_end + half_gate

    # enable inverter on the left, TE on its outer side
    c_enable = snap(SIDE_MARGIN + end)
    enable_p = Strip("p", PMOS_TOP - ENABLE_INVERTER_PMOS, PMOS_TOP, [
        ("t", "TE", True), ("g", "TE_B", c_enable), ("t", "VDD", True)])
    enable_n = Strip("n", NMOS_BOTTOM, NMOS_BOTTOM + ENABLE_INVERTER_NMOS, [
        ("t", "TE", True), ("g", "TE_B", c_enable), ("t", "VSS", True)])
    enable_p.draw(canvas)
    enable_n.draw(canvas)

    # output stack
    least = snap(enable_p.right + r.active_space + r.active_enclosure + r.cont / 2)
    stack = output_stack(canvas, least, STACK_FINGERS, STACK_PMOS / STACK_FINGERS, STACK_NMOS / STACK_FINGERS,
                         enable_p="TE_B", enable_n="TE", data="AN")
    first = stack["first"]

    # data inverter on the right, AN on its outer side
    c_data = snap(stack["right"] + r.active_space + end)
    data_p = Strip("p", PMOS_TOP - DATA_INVERTER_PMOS, PMOS_TOP, [
        ("t", "VDD", True), ("g", "A", c_data), ("t", "AN", True)])
    data_n = Strip("n", NMOS_BOTTOM, NMOS_BOTTOM + DATA_INVERTER_NMOS, [
        ("t", "VSS", True), ("g", "A", c_data), ("t", "AN", True)])
    data_p.draw(canvas)
    data_n.draw(canvas)
    width = whole_sites(data_p.right + SIDE_MARGIN)
    row_frame(canvas, width)

    cap = r.gate_endcap
    low = NMOS_BOTTOM - cap
    route_y = sum(ROUTE_LEVEL) / 2
    pad = r.cont / 2 + r.poly_enclosure
    pin_half = pin_half_width()

    # TE_B: inverter gate, the pull-up enable bar and the pin on that bar
    enable_p.gate_poly(canvas, 0, low, enable_p.top + cap)
    enable_bar = stack["enable_p_bar"]
    canvas.box("GatPoly", c_enable - half_gate, enable_bar[0], stack["enable_x"][0], enable_bar[1])
    te_x = enable_p.terminal_x("TE")[0]
    te_b_pin = first_track(canvas, "TE_B", te_x + half_wire + r.m1_space + pin_half,
                              first - half_wire - _corner_clearance(PIN_LEVEL[1], stack["pull_up_strap"][0])
                              - pin_half)
    poly_contact(canvas, te_b_pin, PIN_CONTACT_Y, pad_x=(te_b_pin - pad, te_b_pin + pad))
    signal_pin(canvas, "TE_B", te_b_pin, *PIN_LEVEL)

    # TE: inverter drains to the pull-down enable bar, under the TE_B pin
    te_contact = snap(c_enable + half_gate + r.gate_space + pad)
    poly_contact(canvas, te_contact, route_y, pad_x=(te_contact - pad, te_contact + pad))
    canvas.box("GatPoly", te_contact - pad, stack["enable_n_bar"][0], stack["enable_x"][0], stack["enable_n_bar"][1])
    canvas.box("Metal1", te_x - half_wire, enable_n.top - 0.2, te_x + half_wire, enable_p.bottom + 0.2)
    canvas.box("Metal1", te_x - half_wire, ROUTE_LEVEL[0], te_contact, ROUTE_LEVEL[1])

    # AN: inverter drains to the data bar, under the A pin
    an_x = data_p.terminal_x("AN")[0]
    data_contact = stack["pull_terminals"][-1]
    poly_contact(canvas, data_contact, route_y, pad_x=(stack["data_x"][-1], data_contact + pad))
    canvas.box("GatPoly", stack["data_x"][-1], stack["data_bar"][0], data_contact + pad, stack["data_bar"][1])
    canvas.box("Metal1", an_x - half_wire, data_n.top - 0.2, an_x + half_wire, data_p.bottom + 0.2)
    canvas.box("Metal1", data_contact, ROUTE_LEVEL[0], an_x + half_wire, ROUTE_LEVEL[1])

    # A: pin left of the inverter gate, above the AN run
    data_p.gate_poly(canvas, 0, low, data_p.top + cap)
    a_pin = first_track(canvas, "A", stack["data_x"][-1] + half_gate + r.gate_space + pad,
                           an_x - half_wire - r.m1_space - pin_half)
    poly_contact(canvas, a_pin, PIN_CONTACT_Y, pad_x=(a_pin - pad, c_data + half_gate))
    signal_pin(canvas, "A", a_pin, *PIN_LEVEL)

    rail_straps(canvas, (enable_n, data_n, enable_p, data_p))
    return canvas


def output_stack(canvas, least, fingers, p_finger, n_finger, *, enable_p, enable_n, data):
    """Enable and data devices in series on each side, with `fingers` fingers each and strapped inner nodes.

    Strip order: inner, enable, rail, enable, inner, ... inner, data, Z, data, inner. The first contact
    lies at x=least, or just far enough right of it to put the first Z column, which is the Z pin, on
    the routing grid. Returns the places that the caller wires to."""
    r = rules()
    if fingers < 2 or fingers % 2:
        raise LayoutError(f"{canvas.name}: the output stack needs an even number of fingers, not {fingers}")
    p_bottom = snap(PMOS_TOP - p_finger)
    n_top = snap(NMOS_BOTTOM + n_finger)
    p_lowest, n_highest = well_limits()
    if p_bottom < p_lowest - 1e-9:
        raise LayoutError(f"{canvas.name}: PMOS fingers of {p_finger} um reach below y={p_lowest}")
    if n_top > n_highest + 1e-9:
        raise LayoutError(f"{canvas.name}: NMOS fingers of {n_finger} um reach above y={n_highest}")

    # Inner nodes are contacted and strapped, so each gate net is one device of `fingers` fingers.
    # Separate series chains would be narrower, but they put data gates between the enable gates,
    # and the two enable nets could then not be joined in poly and Metal1 alone.
    half_gate = r.gate_length / 2
    half_wire = r.m1_width / 2
    pitch = r.gate_length + r.contacted_gap
    first = least
    if not on_track(least + (fingers + 1) * pitch):
        first = snap(least + (-(least + (fingers + 1) * pitch)) % template.SITE_WIDTH)
    gates = [snap(first + r.cont / 2 + r.cont_to_gate + half_gate + index * pitch) for index in range(2 * fingers)]
    terminals = [snap(first + index * pitch) for index in range(2 * fingers + 1)]
    enable_x, data_x = gates[:fingers], gates[fingers:]

    def items(kind, rail, enable):
        names = ["pull_" + kind] + [rail if index % 2 else "pull_" + kind for index in range(1, fingers + 1)]
        names += ["Z" if index % 2 else "pull_" + kind for index in range(1, fingers + 1)]
        result = []
        for index, name in enumerate(names):
            if index:
                gate = index - 1
                result.append(("g", enable if gate < fingers else data, gates[gate]))
            result.append(("t", name, name.startswith("pull_")))
        return result

    pull_up = Strip("p", p_bottom, PMOS_TOP, items("up", "VDD", enable_p))
    pull_down = Strip("n", NMOS_BOTTOM, n_top, items("down", "VSS", enable_n))
    pull_up.draw(canvas)
    pull_down.draw(canvas)
    pulls = terminals[::2]
    rails = terminals[1:fingers:2]
    outputs = terminals[fingers + 1::2]
    middle = terminals[fingers]

    # Straps of the inner nodes: under the enable fingers they run along the channel edge of each row, and
    # under the data fingers along the rail edge, because Z leaves through the channel. The rail and Z
    # contacts are shortened to keep clear of them.
    up_channel = (snap(p_bottom + PULL_UP_STRAP_INSET), snap(p_bottom + PULL_UP_STRAP_INSET + r.m1_width))
    down_channel = (snap(n_top - PULL_DOWN_STRAP_INSET), snap(n_top - PULL_DOWN_STRAP_INSET + r.m1_width))
    # The rail-edge straps run beside the rails for more than a micron, so they keep the wide-line space.
    rail_space = kit.rule("M1_e")
    up_rail = (snap(template.VDD_RAIL[0] - rail_space - r.m1_width), snap(template.VDD_RAIL[0] - rail_space))
    down_rail = (snap(template.VSS_RAIL[1] + rail_space), snap(template.VSS_RAIL[1] + rail_space + r.m1_width))
    clear = r.m1_space + r.m1_endcap - r.active_enclosure
    canvas.box("Metal1", first - half_wire, up_channel[0], middle + half_wire, up_channel[1])
    canvas.box("Metal1", first - half_wire, down_channel[0], middle + half_wire, down_channel[1])
    canvas.box("Metal1", middle - half_wire, up_rail[0], terminals[-1] + half_wire, up_rail[1])
    canvas.box("Metal1", middle - half_wire, down_rail[0], terminals[-1] + half_wire, down_rail[1])
    for x in pulls:
        if x >= middle:
            canvas.box("Metal1", x - half_wire, PMOS_TOP - 0.2, x + half_wire, up_rail[1])
            canvas.box("Metal1", x - half_wire, down_rail[0], x + half_wire, NMOS_BOTTOM + 0.2)

    # rails of the enable fingers
    for x in rails:
        contact_column(canvas, x, up_channel[1] + clear, PMOS_TOP)
        canvas.box("Metal1", x - half_wire, PMOS_TOP - 0.2, x + half_wire, template.ROW_HEIGHT)
        contact_column(canvas, x, NMOS_BOTTOM, down_channel[0] - clear)
        canvas.box("Metal1", x - half_wire, 0.0, x + half_wire, NMOS_BOTTOM + 0.2)

    # Z: the first column is the pin, the others join it across the channel
    for x in outputs:
        top = contact_column(canvas, x, p_bottom, up_rail[0] - clear)[1]
        bottom = contact_column(canvas, x, down_rail[1] + clear, n_top)[0]
        if x == outputs[0]:
            signal_pin(canvas, "Z", x, bottom, top)
        else:
            canvas.box("Metal1", x - half_wire, bottom, x + half_wire, top)
    canvas.box("Metal1", outputs[0], Z_LEVEL[0], outputs[-1] + half_wire, Z_LEVEL[1])

    # gates: enable stubs end on a bar in the channel, data gates run through
    cap = r.gate_endcap
    enable_p_bar = (snap(p_bottom - r.poly_to_active - r.gate_length), snap(p_bottom - r.poly_to_active))
    enable_n_bar = (snap(n_top + r.poly_to_active), snap(n_top + r.poly_to_active + r.gate_length))
    for index in range(fingers):
        pull_up.gate_poly(canvas, index, enable_p_bar[0], PMOS_TOP + cap)
        pull_down.gate_poly(canvas, index, NMOS_BOTTOM - cap, enable_n_bar[1])
    for index in range(fingers, 2 * fingers):
        pull_up.gate_poly(canvas, index, NMOS_BOTTOM - cap, PMOS_TOP + cap)
    canvas.box("GatPoly", enable_x[0] - half_gate, enable_p_bar[0], enable_x[-1] + half_gate, enable_p_bar[1])
    canvas.box("GatPoly", enable_x[0] - half_gate, enable_n_bar[0], enable_x[-1] + half_gate, enable_n_bar[1])
    canvas.box("GatPoly", data_x[0] - half_gate, enable_n_bar[0], data_x[-1] + half_gate, enable_n_bar[1])

    return {
        "first": first, "right": pull_up.right, "enable_x": enable_x, "data_x": data_x, "pull_terminals": pulls,
        "enable_p_bar": enable_p_bar, "enable_n_bar": enable_n_bar, "data_bar": enable_n_bar,
        "pull_up_strap": up_channel,
    }


def well_limits():
    """Lowest P active and highest N active that keep their distance to the NWell edge."""
    return snap(template.NWELL_BOTTOM + kit.rule("NW_c")), snap(template.NWELL_BOTTOM - kit.rule("NW_d"))


def _corner_clearance(top, bottom):
    """Sideways room that two Metal1 corners need when they are vertically apart by bottom - top."""
    space = rules().m1_space
    gap = bottom - top
    return 0.0 if gap >= space else math.sqrt(space ** 2 - gap ** 2)


GENERATORS = {"og_tbuf_4": og_tbuf_4}

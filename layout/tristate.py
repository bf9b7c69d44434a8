"""Tri-state drivers: og_tbuf_4 and the candidates of its driver study."""

import math
from dataclasses import dataclass

from layout import kit, template
from layout.kernel import (GRID, NMOS_BOTTOM, PMOS_TOP, SIDE_MARGIN, Canvas, LayoutError, Strip, contact_column,
                           contact_count, first_track, on_track, pin_half_width, poly_contact, rail_straps, row_frame,
                           rules, signal_pin, snap, strap_span, whole_sites)

# Device widths in um, as in the schematic
ENABLE_INVERTER_PMOS = 0.64     # TE_B to TE
ENABLE_INVERTER_NMOS = 0.42
DATA_INVERTER_PMOS = 1.12       # A to AN
DATA_INVERTER_NMOS = 0.80       # widened by the select and driver study
STACK_PMOS = 4.48               # each of the two series devices, all fingers
STACK_NMOS = 2.96
STACK_FINGERS = 4

# Widest cell that the generators draw, in sites
MOST_SITES = 15


# Inner-node straps under the enable fingers, inset from the channel edge of each row
PULL_UP_STRAP_INSET = 0.08
PULL_DOWN_STRAP_INSET = 0.10

# Middle channel between the N and P rows: Metal1 levels (bottom, top) at og_tbuf_4's widths.
# Wider devices beside the runs push them up and bring the pin tops down.
ROUTE_LEVEL = (1.38, 1.54)      # TE and AN runs, each ending on its poly contact
Z_LEVEL = (1.70, 1.86)          # joins the Z columns
PIN_LEVEL = (1.72, 2.09)        # A and TE_B pins above the runs


@dataclass(frozen=True)
class StackedSizes:
    """Device widths in um of the stacked driver, each the total over its fingers."""
    enable_pmos: float = ENABLE_INVERTER_PMOS      # TE_B to TE
    enable_nmos: float = ENABLE_INVERTER_NMOS
    data_pmos: float = DATA_INVERTER_PMOS          # A to AN
    data_nmos: float = DATA_INVERTER_NMOS
    output_pmos: float = STACK_PMOS                # each of the two series devices of a half
    output_nmos: float = STACK_NMOS
    output_fingers: int = STACK_FINGERS


def og_tbuf_4():
    return stacked_driver("og_tbuf_4")


def stacked_driver(name, sizes=StackedSizes()):
    """og_tbuf_4's circuit at other widths: the enable inverter, the output stack with its inner
    nodes strapped, then the data inverter."""
    r = rules()
    canvas = Canvas(name)
    for what, kind, width in (("enable", "p", sizes.enable_pmos), ("enable", "n", sizes.enable_nmos),
                              ("data", "p", sizes.data_pmos), ("data", "n", sizes.data_nmos)):
        single_finger(canvas, f"the {what} inverter", kind, width)
    half_gate = r.gate_length / 2
    half_wire = r.m1_width / 2
    end = r.contacted_end + half_gate
    pad = r.cont / 2 + r.poly_enclosure
    pin_half = pin_half_width()

    # enable inverter on the left, TE on its outer side
    c_enable = snap(SIDE_MARGIN + end)
    enable_p = Strip("p", snap(PMOS_TOP - sizes.enable_pmos), PMOS_TOP, [
        ("t", "TE", True), ("g", "TE_B", c_enable), ("t", "VDD", True)])
    enable_n = Strip("n", NMOS_BOTTOM, snap(NMOS_BOTTOM + sizes.enable_nmos), [
        ("t", "TE", True), ("g", "TE_B", c_enable), ("t", "VSS", True)])
    enable_p.draw(canvas)
    enable_n.draw(canvas)

    # output stack
    least = snap(enable_p.right + r.active_space + r.active_enclosure + r.cont / 2)
    fingers = sizes.output_fingers
    stack = output_stack(canvas, least, fingers, sizes.output_pmos / fingers, sizes.output_nmos / fingers,
                         enable_p="TE_B", enable_n="TE", data="AN")
    first = stack["first"]

    # data inverter on the right, AN on its outer side where the channel beside it has room for
    # the AN run under the A pin, else on its inner side with the A pin outside
    c_data = snap(stack["right"] + r.active_space + end)
    data_n_top = snap(NMOS_BOTTOM + sizes.data_nmos)
    data_p_bottom = snap(PMOS_TOP - sizes.data_pmos)
    a_side = _outer_an_levels(stack, data_n_top, data_p_bottom)
    an_outside = a_side is not None
    if not an_outside:
        a_side = _inner_an_levels(canvas, stack, data_n_top, data_p_bottom)
    order = ("VDD", "AN") if an_outside else ("AN", "VDD")
    data_p = Strip("p", data_p_bottom, PMOS_TOP, [
        ("t", order[0], True), ("g", "A", c_data), ("t", order[1], True)])
    order = ("VSS", "AN") if an_outside else ("AN", "VSS")
    data_n = Strip("n", NMOS_BOTTOM, data_n_top, [
        ("t", order[0], True), ("g", "A", c_data), ("t", order[1], True)])
    data_p.draw(canvas)
    data_n.draw(canvas)
    if an_outside:
        a_pin = None
        width = whole_sites(data_p.right + SIDE_MARGIN)
    else:
        an_x = data_p.terminal_x("AN")[0]
        a_pin = first_track(canvas, "A", an_x + half_wire + r.m1_space + pin_half)
        width = whole_sites(max(data_p.right, a_pin + pad) + SIDE_MARGIN)
    fits(canvas, width)
    row_frame(canvas, width)

    cap = r.gate_endcap
    low = NMOS_BOTTOM - cap
    te_contact = snap(c_enable + half_gate + r.gate_space + pad)
    te_side = _te_levels(canvas, enable_n, enable_p, stack, te_contact)
    route_y = sum(te_side["route"]) / 2

    # TE_B: inverter gate, the pull-up enable bar and the pin on that bar
    enable_p.gate_poly(canvas, 0, low, enable_p.top + cap)
    enable_bar = stack["enable_p_bar"]
    canvas.box("GatPoly", c_enable - half_gate, enable_bar[0], stack["enable_x"][0], enable_bar[1])
    te_x = enable_p.terminal_x("TE")[0]
    pin_level = te_side["pin"]
    te_b_pin = first_track(canvas, "TE_B", te_x + half_wire + r.m1_space + pin_half,
                           first - half_wire - _corner_clearance(pin_level[1], stack["pull_up_strap"][0])
                           - pin_half)
    contact_y = te_side["contact"]
    poly_contact(canvas, te_b_pin, contact_y, pad_x=(te_b_pin - pad, te_b_pin + pad))
    canvas.box("GatPoly", te_b_pin - pad, min(contact_y, enable_bar[0]), te_b_pin + pad,
               max(contact_y, enable_bar[1]))
    signal_pin(canvas, "TE_B", te_b_pin, *pin_level)

    # TE: inverter drains to the pull-down enable bar, under the TE_B pin
    route = te_side["route"]
    poly_contact(canvas, te_contact, route_y, pad_x=(te_contact - pad, te_contact + pad))
    enable_n_bar = stack["enable_n_bar"]
    canvas.box("GatPoly", te_contact - pad, enable_n_bar[0], stack["enable_x"][0], enable_n_bar[1])
    canvas.box("GatPoly", te_contact - pad, enable_n_bar[0], te_contact + pad, max(route_y, enable_n_bar[1]))
    canvas.box("Metal1", te_x - half_wire, enable_n.top - 0.2, te_x + half_wire, enable_p.bottom + 0.2)
    canvas.box("Metal1", te_x - half_wire, route[0], te_contact, route[1])

    # AN: inverter drains to the data bar
    route = a_side["route"]
    route_y = sum(route) / 2
    an_x = data_p.terminal_x("AN")[0]
    data_contact = stack["pull_terminals"][-1]
    data_bar = stack["data_bar"]
    poly_contact(canvas, data_contact, route_y, pad_x=(stack["data_x"][-1], data_contact + pad))
    canvas.box("GatPoly", stack["data_x"][-1], data_bar[0], data_contact + pad, max(route_y, data_bar[1]))
    canvas.box("Metal1", an_x - half_wire, data_n.top - 0.2, an_x + half_wire, data_p.bottom + 0.2)
    canvas.box("Metal1", data_contact, route[0], an_x + half_wire, route[1])

    # A: pin left of the inverter gate above the AN run, or right of it
    data_p.gate_poly(canvas, 0, low, data_p.top + cap)
    pin_level = a_side["pin"]
    contact_y = a_side["contact"]
    if an_outside:
        a_pin = first_track(canvas, "A", stack["data_x"][-1] + half_gate + r.gate_space + pad,
                            an_x - half_wire - r.m1_space - pin_half)
        poly_contact(canvas, a_pin, contact_y, pad_x=(a_pin - pad, c_data + half_gate))
    else:
        poly_contact(canvas, a_pin, contact_y, pad_x=(c_data - half_gate, a_pin + pad))
    signal_pin(canvas, "A", a_pin, *pin_level)

    rail_straps(canvas, (enable_n, data_n, enable_p, data_p))
    return canvas


def _te_levels(canvas, enable_n, enable_p, stack, te_contact):
    """TE run, TE_B pin and TE_B contact beside the enable inverter."""
    r = rules()
    if enable_n.top + r.poly_to_active > stack["enable_n_bar"][0] + 1e-9:
        raise LayoutError(f"{canvas.name}: a {enable_n.top - enable_n.bottom:.2f} um enable NMOS reaches the "
                          f"pull-down enable bar, which lies over it")
    gap = stack["first"] - r.m1_width / 2 - (te_contact + r.cont / 2 + r.m1_endcap)
    strap = stack["pull_down_strap"][1] + _corner_clearance(0.0, gap)
    bottom = _up(max(ROUTE_LEVEL[0], strap_span(enable_n.bottom, enable_n.top)[1] + r.m1_space,
                     enable_n.top + r.poly_cont_to_active, strap))
    route = (bottom, snap(bottom + r.m1_width))
    pin = (max(PIN_LEVEL[0], snap(route[1] + r.m1_space)),
           min(PIN_LEVEL[1], snap(strap_span(enable_p.bottom, enable_p.top)[0] - r.m1_space)))
    contact = _contact_over(route, pin)
    if contact > min(enable_p.bottom, stack["p_bottom"]) - r.cont / 2 - r.poly_cont_to_active + 1e-9:
        contact = None
    _check_pin(canvas, "TE_B", pin, contact)
    return {"route": route, "pin": pin, "contact": contact}


def _outer_an_levels(stack, n_top, p_bottom):
    """AN run, A pin and A contact with AN on the data inverter's outer side, or None where
    the channel under the inverter is too low for them.

    The run crosses the inverter's VSS column and the pin lies under its VDD column. The A
    contact keeps its poly pad clear of the pad of the AN contact below it."""
    r = rules()
    stack_n_top, stack_p_bottom = stack["n_top"], stack["p_bottom"]
    bottom = _up(max(ROUTE_LEVEL[0], strap_span(NMOS_BOTTOM, n_top)[1] + r.m1_space,
                     strap_span(NMOS_BOTTOM, stack_n_top)[1] + r.m1_space, stack_n_top + r.poly_cont_to_active))
    route = (bottom, snap(bottom + r.m1_width))
    pin = (max(PIN_LEVEL[0], snap(route[1] + r.m1_space)),
           min(PIN_LEVEL[1], snap(strap_span(p_bottom, PMOS_TOP)[0] - r.m1_space),
               snap(strap_span(stack_p_bottom, PMOS_TOP)[0] - r.m1_space)))
    contact = _contact_over(route, pin)
    if (pin[1] - pin[0] < pin_height() - 1e-9 or contact + r.cont / 2 > pin[1] + 1e-9
            or contact > p_bottom - r.cont / 2 - r.poly_cont_to_active + 1e-9):
        return None
    return {"route": route, "pin": pin, "contact": contact}


def _inner_an_levels(canvas, stack, n_top, p_bottom):
    """AN run, A pin and A contact with AN on the data inverter's inner side: the pin and its
    contact lie between the inverter's VSS and VDD columns."""
    r = rules()
    stack_n_top = stack["n_top"]
    bottom = _up(max(ROUTE_LEVEL[0], strap_span(NMOS_BOTTOM, stack_n_top)[1] + r.m1_space,
                     stack_n_top + r.poly_cont_to_active))
    route = (bottom, snap(bottom + r.m1_width))
    pin = (snap(strap_span(NMOS_BOTTOM, n_top)[1] + r.m1_space), snap(strap_span(p_bottom, PMOS_TOP)[0] - r.m1_space))
    clear = r.cont / 2 + r.poly_cont_to_active
    low = max(pin[0] + r.cont / 2, n_top + clear)
    high = min(pin[1] - r.cont / 2, p_bottom - clear)
    contact = snap((low + high) / 2)
    if high < low - 1e-9:
        contact = None
    _check_pin(canvas, "A", pin, contact)
    return {"route": route, "pin": pin, "contact": contact}


def _contact_over(route, pin):
    """The lowest pin contact whose poly pad clears the pad of the contact that ends the run below."""
    r = rules()
    pad = r.cont / 2 + r.poly_enclosure
    return snap(max(pin[0] + r.cont / 2, sum(route) / 2 + 2 * pad + r.gate_space))


def _check_pin(canvas, net, pin, contact):
    r = rules()
    if pin[1] - pin[0] < pin_height() - 1e-9:
        raise LayoutError(f"{canvas.name}: the {net} pin gets {pin[1] - pin[0]:.3f} um of channel, from y={pin[0]} "
                          f"to y={pin[1]}, less than the {pin_height()} um that a pin needs")
    if contact is None or not (pin[0] + r.cont / 2 - 1e-9 <= contact <= pin[1] - r.cont / 2 + 1e-9):
        raise LayoutError(f"{canvas.name}: the {net} contact fits nowhere on its pin from y={pin[0]} to y={pin[1]}, "
                          f"clear of the PMOS above and the pad of the run below")


def pin_height():
    """Least height of a signal pin: one Via1 with its end caps, and the least Metal1 area where the pin
    stands alone."""
    width = 2 * pin_half_width()
    return max(width, _up(kit.rule("M1_d") / width))


def _up(value):
    """Round um up to the manufacturing grid, for a least distance."""
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def single_finger(canvas, what, kind, width):
    """Refuses a device wider than one finger that the row holds."""
    p_lowest, n_highest = well_limits()
    most = snap(PMOS_TOP - p_lowest) if kind == "p" else snap(n_highest - NMOS_BOTTOM)
    if width > most + 1e-9:
        raise LayoutError(f"{canvas.name}: the {kind.upper()}MOS of {what} is {width} um wide, more than the "
                          f"{most} um of one finger in the row")
    if width < rules().cont + 2 * rules().active_enclosure - 1e-9:
        raise LayoutError(f"{canvas.name}: the {kind.upper()}MOS of {what} is {width} um wide, too narrow for "
                          f"a contact")


def fits(canvas, width):
    if width > MOST_SITES * template.SITE_WIDTH + 1e-9:
        raise LayoutError(f"{canvas.name}: needs {round(width / template.SITE_WIDTH)} sites, more than {MOST_SITES}")


@dataclass(frozen=True)
class SplitSizes:
    """Device widths in um of the split driver; the output widths are totals over the fingers."""
    enable_pmos: float      # TE_B to TE
    enable_nmos: float
    nand_pmos: float        # each device of NAND(A, TE), giving PG
    nand_nmos: float
    nor_pmos: float         # each device of NOR(A, TE_B), giving NG
    nor_nmos: float
    output_pmos: float      # Z from PG
    output_nmos: float      # Z from NG
    output_fingers: int


def split_driver(name, sizes):
    """The NOR, the enable inverter and the NAND side by side, then the output, whose PMOS gates
    hang from a PG bar under the P row and whose NMOS gates stand on an NG bar over the N row."""
    r = rules()
    canvas = Canvas(name)
    fingers = sizes.output_fingers
    if fingers < 1:
        raise LayoutError(f"{name}: the output needs at least one finger, not {fingers}")
    for what, kind, width in (("the enable inverter", "p", sizes.enable_pmos),
                              ("the enable inverter", "n", sizes.enable_nmos),
                              ("the NAND", "p", sizes.nand_pmos), ("the NAND", "n", sizes.nand_nmos),
                              ("the NOR", "p", sizes.nor_pmos), ("the NOR", "n", sizes.nor_nmos),
                              ("an output finger", "p", snap(sizes.output_pmos / fingers)),
                              ("an output finger", "n", snap(sizes.output_nmos / fingers))):
        single_finger(canvas, what, kind, width)
    gate = r.gate_length
    half_gate = gate / 2
    half_wire = r.m1_width / 2
    half_cont = r.cont / 2
    pad = half_cont + r.poly_enclosure
    landing = half_cont + r.m1_endcap
    pin_half = pin_half_width()
    end = r.contacted_end + half_gate
    pitch = gate + r.contacted_gap
    beside = half_gate + r.cont_to_gate + half_cont      # gate centre to the contact column beside it

    # gate columns, left to right: NOR on A and TE_B, the enable inverter, NAND on TE and A
    c_nor_a = snap(SIDE_MARGIN + end)
    ng_outer = snap(c_nor_a - beside)
    # The A contact leans right, clear of the NG column left of the gate.
    a_contact = snap(max(c_nor_a, ng_outer + half_wire + r.m1_space + landing))
    c_nor_te_b = snap(max(c_nor_a + pitch, a_contact + pad + r.gate_space + half_gate))
    te_b_pin = first_track(canvas, "TE_B", c_nor_te_b + beside + half_wire + r.m1_space + pin_half)
    c_enable = snap(max(c_nor_te_b + 2 * end + r.active_space,
                        te_b_pin + pin_half + r.m1_space + half_wire - beside))
    enable_right = snap(c_enable + end)
    te_contact = snap(c_enable + half_gate + r.gate_space + pad)
    nand_left = snap(max(enable_right + r.active_space, te_contact + half_cont + r.poly_cont_to_active))
    c_nand_te = snap(nand_left + end)
    c_nand_a = snap(c_nand_te + pitch)
    nand_right = snap(c_nand_a + end)

    # output, its first Z column on the routing grid
    pg_x = snap(nand_right + r.poly_cont_to_active + half_cont)
    out_left = snap(pg_x + landing + r.m1_space - r.active_enclosure)
    z_first = out_left + end + beside
    if not on_track(z_first):
        out_left = snap(out_left + (-z_first) % template.SITE_WIDTH)
    out_gates = [snap(out_left + end + index * pitch) for index in range(fingers)]
    out_right = snap(out_gates[-1] + end)
    width = whole_sites(out_right + SIDE_MARGIN)
    fits(canvas, width)
    row_frame(canvas, width)

    # devices
    def p_strip(width, items):
        return Strip("p", snap(PMOS_TOP - width), PMOS_TOP, items)

    def n_strip(width, items):
        return Strip("n", NMOS_BOTTOM, snap(NMOS_BOTTOM + width), items)

    nor_p = p_strip(sizes.nor_pmos, [("t", "NG", True), ("g", "A", c_nor_a), ("t", "nor_mid", False),
                                     ("g", "TE_B", c_nor_te_b), ("t", "VDD", True)])
    nor_n = n_strip(sizes.nor_nmos, [("t", "VSS", True), ("g", "A", c_nor_a), ("t", "NG", True),
                                     ("g", "TE_B", c_nor_te_b), ("t", "VSS", True)])
    enable_p = p_strip(sizes.enable_pmos, [("t", "VDD", True), ("g", "TE_B", c_enable), ("t", "TE", True)])
    enable_n = n_strip(sizes.enable_nmos, [("t", "VSS", True), ("g", "TE_B", c_enable), ("t", "TE", True)])
    nand_p = p_strip(sizes.nand_pmos, [("t", "VDD", True), ("g", "TE", c_nand_te), ("t", "PG", True),
                                       ("g", "A", c_nand_a), ("t", "VDD", True)])
    nand_n = n_strip(sizes.nand_nmos, [("t", "VSS", True), ("g", "TE", c_nand_te), ("t", "nand_mid", False),
                                       ("g", "A", c_nand_a), ("t", "PG", True)])
    out_p = p_strip(snap(sizes.output_pmos / fingers), _output_items("PG", "VDD", out_gates))
    out_n = n_strip(snap(sizes.output_nmos / fingers), _output_items("NG", "VSS", out_gates))
    strips = (nor_p, nor_n, enable_p, enable_n, nand_p, nand_n, out_p, out_n)
    for strip in strips:
        strip.draw(canvas)

    # Channel levels, bottom up: the NG run, the A run with its pin, then the TE and PG runs
    # and the TE_B pin. The TE contact under the NAND is made from below, so TE crosses the
    # NG and A runs in poly.
    te_low_y = snap(enable_n.top + r.poly_cont_to_active + half_cont)
    ng_bottom = _up(max([strap_span(strip.bottom, strip.top)[1] + r.m1_space
                         for strip in (nor_n, enable_n, nand_n, out_n)]
                        + [te_low_y + landing + r.m1_space, out_n.top + r.poly_cont_to_active]))
    ng_run = (ng_bottom, snap(ng_bottom + r.m1_width))
    a_run = (snap(ng_run[1] + r.m1_space), snap(ng_run[1] + r.m1_space + r.m1_width))
    a_pin_level = (a_run[0], snap(a_run[0] + 2 * pin_half))
    upper = (snap(a_pin_level[1] + r.m1_space), snap(a_pin_level[1] + r.m1_space + r.m1_width))
    te_b_pin_level = (snap(a_run[1] + r.m1_space), snap(a_run[1] + r.m1_space + pin_height()))
    te_b_y = snap(te_b_pin_level[0] + half_cont)
    ng_y, a_y, upper_y = (snap(sum(level) / 2) for level in (ng_run, a_run, upper))
    contact_clear = half_cont + r.poly_cont_to_active
    vdd_strap = {strip: strap_span(strip.bottom, strip.top)[0] for strip in (nor_p, enable_p, nand_p)}
    te_b_bar_top = snap(min(nor_p.bottom - r.poly_to_active, enable_p.bottom - r.poly_to_active, te_b_y + pad))
    pg_bar = (snap(out_p.bottom - r.poly_to_active - gate), snap(out_p.bottom - r.poly_to_active))
    ng_bar = (snap(out_n.top + r.poly_to_active), snap(out_n.top + r.poly_to_active + gate))
    needs = [
        (a_y + contact_clear, nor_p.bottom, f"the A contact under a {sizes.nor_pmos} um NOR PMOS"),
        (a_y + contact_clear, nand_p.bottom, f"the A contact under a {sizes.nand_pmos} um NAND PMOS"),
        (upper_y + contact_clear, nand_p.bottom, f"the TE contact under a {sizes.nand_pmos} um NAND PMOS"),
        (upper[1] + r.m1_space, vdd_strap[nand_p], f"the TE and PG runs under a {sizes.nand_pmos} um NAND PMOS"),
        (te_b_pin_level[1] + r.m1_space, vdd_strap[enable_p], f"the TE_B pin under a {sizes.enable_pmos} um "
                                                               f"enable PMOS"),
        (te_b_y + contact_clear, enable_p.bottom, f"the TE_B contact under a {sizes.enable_pmos} um enable PMOS"),
        (te_b_y - pad, te_b_bar_top, f"the TE_B contact on its poly bar under a {sizes.nor_pmos} um NOR PMOS"),
        (ng_y + pad + r.gate_space, pg_bar[0], f"the NG contact under {sizes.output_pmos / fingers:.2f} um "
                                                f"output PMOS fingers"),
    ]
    for value, limit, what in needs:
        if value > limit + 1e-9:
            raise LayoutError(f"{name}: no room in the channel for {what}")

    cap = r.gate_endcap
    low = NMOS_BOTTOM - cap
    te_b_bar = (snap(te_b_bar_top - gate), te_b_bar_top)

    # A: both NOR and NAND gates, joined by the A run
    nor_p.gate_poly(canvas, 0, low, nor_p.top + cap)
    nand_p.gate_poly(canvas, 1, low, nand_p.top + cap)
    poly_contact(canvas, a_contact, a_y, pad_x=(c_nor_a - half_gate, a_contact + pad))
    poly_contact(canvas, c_nand_a, a_y)
    canvas.box("Metal1", a_contact - landing, a_run[0], c_nand_a + landing, a_run[1])
    a_pin = first_track(canvas, "A", te_b_pin + 2 * pin_half + r.m1_space, c_nand_a)
    signal_pin(canvas, "A", a_pin, *a_pin_level)

    # TE_B: NOR and enable gates on one bar, the pin above the A run
    nor_p.gate_poly(canvas, 1, low, nor_p.top + cap)
    enable_p.gate_poly(canvas, 0, low, enable_p.top + cap)
    canvas.box("GatPoly", c_nor_te_b - half_gate, te_b_bar[0], c_enable + half_gate, te_b_bar[1])
    pad_right = te_b_pin + pad
    if c_enable - half_gate - pad_right < r.gate_space:
        pad_right = c_enable + half_gate
    poly_contact(canvas, te_b_pin, te_b_y, pad_x=(te_b_pin - pad, pad_right))
    signal_pin(canvas, "TE_B", te_b_pin, *te_b_pin_level)

    # TE: the enable drains reach the NAND gate, the P drain over the A pin and the N drain
    # through a poly contact beside its own strip
    nand_p.gate_poly(canvas, 0, low, nand_p.top + cap)
    te_x = enable_p.terminal_x("TE")[0]
    te_high = snap(nand_p.terminal_x("PG")[0] - half_wire - r.m1_space - landing)
    canvas.box("Metal1", te_x - half_wire, upper[0], te_x + half_wire, enable_p.bottom + 0.2)
    canvas.box("Metal1", te_x - half_wire, upper[0], te_high + landing, upper[1])
    poly_contact(canvas, te_high, upper_y, pad_x=(te_high - pad, c_nand_te + half_gate))
    te_bar_bottom = snap(max(nand_n.top + r.poly_to_active, te_low_y - pad))
    te_bar = (te_bar_bottom, snap(te_bar_bottom + gate))
    canvas.box("Metal1", te_x - half_wire, enable_n.top - 0.2, te_x + half_wire, te_low_y + landing)
    poly_contact(canvas, te_contact, te_low_y, upright=True)
    canvas.box("GatPoly", te_contact - pad, te_low_y, te_contact + pad, max(te_bar[1], te_low_y + pad))
    canvas.box("GatPoly", te_contact - pad, te_bar[0], c_nand_te, te_bar[1])

    # PG: NAND drains to the output gates, the P drain along the upper level and the N drain
    # into a poly line up the gap before the output
    pg_high = nand_p.terminal_x("PG")[0]
    pg_low = nand_n.terminal_x("PG")[0]
    pg_low_y = snap((nand_n.bottom + nand_n.top) / 2)
    canvas.box("Metal1", pg_high - half_wire, upper[0], pg_high + half_wire, nand_p.bottom + 0.2)
    canvas.box("Metal1", pg_high - half_wire, upper[0], pg_x + landing, upper[1])
    poly_contact(canvas, pg_x, upper_y)
    canvas.box("Metal1", pg_low - half_wire, pg_low_y - half_wire, pg_x, pg_low_y + half_wire)
    poly_contact(canvas, pg_x, pg_low_y)
    canvas.box("GatPoly", pg_x - pad, pg_low_y, pg_x + pad, max(upper_y, pg_bar[1]))
    canvas.box("GatPoly", pg_x, pg_bar[0], out_gates[-1] + half_gate, pg_bar[1])
    for index in range(fingers):
        out_p.gate_poly(canvas, index, pg_bar[0], out_p.top + cap)
        out_n.gate_poly(canvas, index, low, ng_bar[1])

    # NG: NOR drains along the lowest run to a contact on the output's NG bar
    ng_contact = snap(pg_x + 2 * pad + r.gate_space)
    nor_ng = nor_n.terminal_x("NG")[0]
    canvas.box("Metal1", ng_outer - half_wire, ng_run[0], ng_outer + half_wire, nor_p.bottom + 0.2)
    canvas.box("Metal1", nor_ng - half_wire, nor_n.top - 0.2, nor_ng + half_wire, ng_run[1])
    canvas.box("Metal1", ng_outer - half_wire, ng_run[0], ng_contact + landing, ng_run[1])
    poly_contact(canvas, ng_contact, ng_y)
    canvas.box("GatPoly", ng_contact - pad, ng_bar[0], ng_contact + pad, ng_y)
    canvas.box("GatPoly", ng_contact - pad, ng_bar[0], out_gates[-1] + half_gate, ng_bar[1])

    # Z: the first column is the pin, the others join it across the channel
    outputs = sorted(out_p.terminal_x("Z"))
    if ng_contact + landing + r.m1_space > outputs[0] - half_wire + 1e-9:
        raise LayoutError(f"{name}: the NG contact comes too near the Z pin")
    for x in outputs:
        bottom = strap_span(out_n.bottom, out_n.top)[0]
        top = strap_span(out_p.bottom, out_p.top)[1]
        if x == outputs[0]:
            signal_pin(canvas, "Z", x, bottom, top)
        else:
            canvas.box("Metal1", x - half_wire, bottom, x + half_wire, top)
    if len(outputs) > 1:
        canvas.box("Metal1", outputs[0], Z_LEVEL[0], outputs[-1] + half_wire, Z_LEVEL[1])

    rail_straps(canvas, strips)
    return canvas


def _output_items(gate_net, rail, gates):
    """One output strip: the rail and Z alternate between the gates, starting with the rail."""
    items = [("t", rail, True)]
    for index, x in enumerate(gates):
        items += [("g", gate_net, x), ("t", "Z" if index % 2 == 0 else rail, True)]
    return items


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
    # The pull-down strap must overlap the contact straps it joins, or the two leave a notch.
    down_bottom = snap(min(n_top - PULL_DOWN_STRAP_INSET, strap_span(NMOS_BOTTOM, n_top)[1]))
    down_channel = (down_bottom, snap(down_bottom + r.m1_width))
    # The rail-edge straps run beside the rails for more than a micron, so they keep the wide-line space.
    rail_space = kit.rule("M1_e")
    up_rail = (snap(template.VDD_RAIL[0] - rail_space - r.m1_width), snap(template.VDD_RAIL[0] - rail_space))
    down_rail = (snap(template.VSS_RAIL[1] + rail_space), snap(template.VSS_RAIL[1] + rail_space + r.m1_width))
    clear = r.m1_space + r.m1_endcap - r.active_enclosure
    for kind, finger, span in (("PMOS", p_finger, PMOS_TOP - up_channel[1] - clear),
                               ("NMOS", n_finger, down_channel[0] - clear - NMOS_BOTTOM)):
        if contact_count(span, r) == 0:
            raise LayoutError(f"{canvas.name}: {kind} fingers of {finger:.3f} um leave no room for the rail "
                              f"contacts beside the inner-node strap")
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
        "pull_up_strap": up_channel, "pull_down_strap": down_channel, "n_top": n_top, "p_bottom": p_bottom,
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

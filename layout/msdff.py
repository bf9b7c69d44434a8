"""Static master-slave flip-flops: og_msdff_2."""

from layout import template
from layout.kernel import (NMOS_BOTTOM, PMOS_TOP, SIDE_MARGIN, Canvas, LayoutError, Strip, first_track,
                           output_inverter, pin_half_width, poly_contact, rail_straps, row_frame, rules, signal_pin,
                           snap, strap_span, whole_sites)

# Device widths in um, as in the schematic
CLOCK_NMOS = 0.74
CLOCK_PMOS = 1.12
LATCH_NMOS = 0.42       # transmission gates, feedback stacks, INV1 and INV3
LATCH_PMOS = 0.70
OUTPUT_NMOS = 0.74      # two fingers
OUTPUT_PMOS = 1.12      # two fingers


# Rows of the clock inverters; pin levels inside their channel
CLOCK_LINK_Y = 1.47
CLOCK_PIN = (1.79, 2.09)
CLOCK_CONTACT_Y = 1.96
D_PIN = (1.50, 1.90)
CLKP_DROP_Y = 2.74
S_BAR_Y = 1.70


def og_msdff_2():
    r = rules()
    canvas = Canvas("og_msdff_2")
    half_gate = r.gate_length / 2
    half_m1 = r.m1_width / 2
    half_cont = r.cont / 2
    pad_half = half_cont + r.poly_enclosure
    gate_to_contact = half_gate + r.cont_to_gate + half_cont
    contacted_pitch = 2 * gate_to_contact
    stacked_pitch = r.gate_length + r.gate_space
    line_pitch = r.m1_width + r.m1_space
    pad_clear = half_gate + r.gate_space + pad_half
    active_to_contact = r.active_enclosure + half_cont
    pad_offset = snap(pad_half - (stacked_pitch - half_gate - r.gate_space))
    pin_half = pin_half_width()
    cap = r.gate_endcap

    # clock bars: poly just inside the tap strips, latch rows pulled in to clear them
    low_bar = (snap(template.VSS_TAP[1] + r.poly_to_active), snap(template.VSS_TAP[1] + r.poly_to_active + r.gate_length))
    high_bar = (snap(template.VDD_TAP[0] - r.poly_to_active - r.gate_length), snap(template.VDD_TAP[0] - r.poly_to_active))
    latch_n_bottom = snap(low_bar[1] + r.gate_space + cap)
    latch_p_top = snap(high_bar[0] - r.gate_space - cap)
    latch_n_top = snap(latch_n_bottom + LATCH_NMOS)
    latch_p_bottom = snap(latch_p_top - LATCH_PMOS)
    if latch_n_bottom < NMOS_BOTTOM or latch_p_top > PMOS_TOP:
        raise LayoutError("og_msdff_2: latch rows leave the row template")

    # channel levels of the latches
    latch_n_strap = strap_span(latch_n_bottom, latch_n_top)
    latch_p_strap = strap_span(latch_p_bottom, latch_p_top)
    low_level = snap(max(latch_n_top + r.poly_cont_to_active + half_cont,
                         latch_n_strap[1] + r.m1_space + r.m1_endcap + half_cont))
    cross_bar = snap(low_level + pad_half + r.gate_space)
    high_level = snap(cross_bar + r.gate_length + r.gate_space + pad_half)
    if high_level + half_cont + r.poly_cont_to_active > latch_p_bottom + 1e-9:
        raise LayoutError("og_msdff_2: latch channel too low for the clock crossing")

    # clock inverters: clkb | CLK | supply | clkb | clkp
    # CLK pin must sit on the routing grid between the clkb and clkp straps
    x0 = SIDE_MARGIN + active_to_contact
    pin_low = half_m1 + r.m1_space + pin_half
    pin_high = 2 * contacted_pitch - pin_low
    clk_pin = first_track(canvas, "CLK", x0 + pin_low)
    x0 = snap(max(x0, clk_pin - pin_high))
    k1 = snap(x0 + gate_to_contact)
    k2 = snap(k1 + contacted_pitch)
    clkp_x = snap(k2 + gate_to_contact)
    clock_right = snap(clkp_x + active_to_contact)
    drop_x = snap(clock_right + r.poly_to_active + pad_half)

    # latches: D | TG1 | a | FBm clock, data | supply | INV1 | b | TG3 | s | FBs clock, data | supply | INV3 | t
    d_x = snap(max(drop_x + pad_half + r.poly_to_active + active_to_contact,
                   drop_x + half_cont + r.m1_endcap + r.m1_space + half_m1))
    c1 = snap(d_x + line_pitch)
    master_jump = snap(c1 + pad_clear)
    a_x = snap(master_jump + line_pitch)
    c2 = snap(a_x + gate_to_contact)
    c3 = snap(c2 + stacked_pitch)
    c4 = snap(c3 + contacted_pitch)
    b_x = snap(c4 + gate_to_contact)
    c5 = snap(b_x + line_pitch)
    slave_jump = snap(c5 + pad_clear)
    s_x = snap(slave_jump + line_pitch)
    c6 = snap(s_x + gate_to_contact)
    c7 = snap(c6 + stacked_pitch)
    c8 = snap(c7 + contacted_pitch)
    t_x = snap(c8 + gate_to_contact)
    latch_right = snap(t_x + active_to_contact)

    # output inverter, Q on the routing grid
    q_x = first_track(canvas, "Q", latch_right + r.active_space + active_to_contact + contacted_pitch)
    g1, g2 = snap(q_x - gate_to_contact), snap(q_x + gate_to_contact)
    out_right = snap(g2 + gate_to_contact + active_to_contact)
    width = whole_sites(out_right + SIDE_MARGIN)
    row_frame(canvas, width)

    # devices
    clock_n = Strip("n", NMOS_BOTTOM, snap(NMOS_BOTTOM + CLOCK_NMOS), [
        ("t", "clkb", True), ("g", "CLK", k1), ("t", "VSS", True), ("g", "clkb", k2), ("t", "clkp", True)])
    clock_n.draw(canvas)
    clock_p = Strip("p", snap(PMOS_TOP - CLOCK_PMOS), PMOS_TOP, [
        ("t", "clkb", True), ("g", "CLK", k1), ("t", "VDD", True), ("g", "clkb", k2), ("t", "clkp", True)])
    clock_p.draw(canvas)

    def latch_items(supply, stack):
        return [
            ("t", "D", True), ("g", "TG1", c1), ("t", "a", True, [a_x]), ("g", "FBm", c2),
            ("t", stack[0], False), ("g", "b", c3), ("t", supply, True), ("g", "a", c4),
            ("t", "b", True, [b_x]), ("g", "TG3", c5), ("t", "s", True, [s_x]), ("g", "FBs", c6),
            ("t", stack[1], False), ("g", "t", c7), ("t", supply, True), ("g", "s", c8), ("t", "t", True)]

    latch_n = Strip("n", latch_n_bottom, latch_n_top, latch_items("VSS", ("y1", "y2")))
    latch_n.draw(canvas, left_contact=d_x)
    latch_p = Strip("p", latch_p_bottom, latch_p_top, latch_items("VDD", ("x1", "x2")))
    latch_p.draw(canvas, left_contact=d_x)

    output_n, output_p = output_inverter(canvas, (g1, g2), "s", "Q", OUTPUT_NMOS, OUTPUT_PMOS)

    def column(x, y1, y2):
        canvas.box("GatPoly", x - half_gate, y1, x + half_gate, y2)

    def m1(x1, y1, x2, y2):
        canvas.box("Metal1", x1, y1, x2, y2)

    def strap(x, y1, y2):
        m1(x - half_m1, y1, x + half_m1, y2)

    def link(x1, x2, y):
        m1(min(x1, x2) - half_m1, y - half_cont, max(x1, x2) + half_m1, y + half_cont)

    # clock bars; the lower one is clkb and hangs off the CK2 gate, the upper one is clkp
    canvas.box("GatPoly", k2 - half_gate, low_bar[0], c6 + half_gate, low_bar[1])
    canvas.box("GatPoly", drop_x - half_gate, high_bar[0], c6 + half_gate, high_bar[1])

    # CLK and clkb gates of the clock inverters
    column(k1, NMOS_BOTTOM - cap, PMOS_TOP + cap)
    column(k2, low_bar[0], PMOS_TOP + cap)
    clock_contact = snap(clock_n.terminal_x("clkb")[0] + line_pitch)
    canvas.box("GatPoly", k1 - half_gate, CLOCK_CONTACT_Y - pad_half,
               clock_contact + pad_half, CLOCK_CONTACT_Y + pad_half)
    poly_contact(canvas, clock_contact, CLOCK_CONTACT_Y, upright=True)
    m1(clock_contact - half_m1, CLOCK_PIN[0], clk_pin, CLOCK_PIN[1])
    signal_pin(canvas, "CLK", clk_pin, *CLOCK_PIN)

    # clkb: CK1 drains to the CK2 gate, contact leaning away from the clkp strap
    clkb_x = clock_n.terminal_x("clkb")[0]
    clock_straps = (strap_span(clock_n.bottom, clock_n.top)[0], strap_span(clock_p.bottom, clock_p.top)[1])
    strap(clkb_x, *clock_straps)
    k2_contact = snap(clkp_x - half_m1 - r.m1_space - half_m1)
    canvas.box("GatPoly", k2_contact - pad_half, CLOCK_LINK_Y - pad_half, k2 + half_gate, CLOCK_LINK_Y + pad_half)
    poly_contact(canvas, k2_contact, CLOCK_LINK_Y, upright=True)
    link(clkb_x, k2_contact, CLOCK_LINK_Y)

    # clkp: CK2 drains, and the upper bar dropped between the P actives
    strap(clkp_x, *clock_straps)
    column(drop_x, CLKP_DROP_Y, high_bar[1])
    poly_contact(canvas, drop_x, CLKP_DROP_Y)
    link(clkp_x, drop_x, CLKP_DROP_Y)

    # D: both TG1 sources, pin beside the strap
    strap(d_x, latch_n_strap[0], latch_p_strap[1])
    d_pin = snap(round(d_x / template.SITE_WIDTH) * template.SITE_WIDTH)
    if abs(d_pin - d_x) > pin_half + half_m1:
        raise LayoutError("og_msdff_2: D pin does not reach its strap")
    signal_pin(canvas, "D", d_pin, *D_PIN)

    # master crossing: clkb runs c1N to c2P in poly, clkp jumps over it in Metal1.
    # TG1 and the FBm clock gate are spread apart so that the jump and the a strap fit between them.
    column(c1, low_bar[0], cross_bar + r.gate_length)
    canvas.box("GatPoly", c1 - half_gate, cross_bar, c2 + half_gate, cross_bar + r.gate_length)
    column(c2, cross_bar, latch_p_top + cap)
    column(c1, high_level - pad_half, high_bar[1])
    poly_contact(canvas, c1, high_level, upright=True)
    poly_contact(canvas, master_jump, low_level, upright=True)
    canvas.box("GatPoly", master_jump, low_level - half_gate, c2 + half_gate, low_level + half_gate)
    column(c2, latch_n_bottom - cap, low_level + half_gate)
    m1(c1 - half_m1, high_level - half_cont - r.m1_endcap, master_jump + half_m1, high_level + half_cont + r.m1_endcap)
    strap(master_jump, low_level - half_cont - r.m1_endcap, high_level + half_cont + r.m1_endcap)

    # slave crossing, mirrored: clkb runs c6N to c5P, clkp from c6P over to c5N
    column(c6, low_bar[0], cross_bar + r.gate_length)
    canvas.box("GatPoly", c5 - half_gate, cross_bar, c6 + half_gate, cross_bar + r.gate_length)
    column(c5, cross_bar, latch_p_top + cap)
    column(c5, latch_n_bottom - cap, low_level)
    poly_contact(canvas, c5, low_level, upright=True)
    poly_contact(canvas, slave_jump, high_level, upright=True)
    canvas.box("GatPoly", slave_jump, high_level - half_gate, c6 + half_gate, high_level + half_gate)
    column(c6, high_level - half_gate, high_bar[1])
    m1(c5 - half_m1, low_level - half_cont - r.m1_endcap, slave_jump + half_m1, low_level + half_cont + r.m1_endcap)
    strap(slave_jump, low_level - half_cont - r.m1_endcap, high_level + half_cont + r.m1_endcap)

    # data gates straight through the channel
    for x in (c3, c4, c7, c8):
        column(x, latch_n_bottom - cap, latch_p_top + cap)

    # a: TG1 and FBm drains to the INV1 gate
    strap(a_x, latch_n_strap[0], latch_p_strap[1])
    poly_contact(canvas, c4 - pad_offset, low_level, upright=True)
    link(a_x, c4 - pad_offset, low_level)

    # b: INV1 drains and TG3 input to the FBm data gate
    strap(b_x, latch_n_strap[0], latch_p_strap[1])
    poly_contact(canvas, c3 + pad_offset, high_level)
    link(c3 + pad_offset, b_x, high_level)

    # s: TG3 and FBs drains to the INV3 gate, then on in poly to the output gates
    strap(s_x, latch_n_strap[0], latch_p_strap[1])
    poly_contact(canvas, c8 - pad_offset, low_level, upright=True)
    link(s_x, c8 - pad_offset, low_level)
    canvas.box("GatPoly", c8 - half_gate, S_BAR_Y, g2 + half_gate, S_BAR_Y + r.gate_length)
    for x in (g1, g2):
        column(x, NMOS_BOTTOM - cap, PMOS_TOP + cap)

    # t: INV3 drains to the FBs data gate
    strap(t_x, latch_n_strap[0], latch_p_strap[1])
    poly_contact(canvas, c7 + pad_offset, high_level)
    link(c7 + pad_offset, t_x, high_level)

    # Q
    signal_pin(canvas, "Q", q_x, strap_span(output_n.bottom, output_n.top)[0],
               strap_span(output_p.bottom, output_p.top)[1])

    rail_straps(canvas, (clock_n, latch_n, output_n, clock_p, latch_p, output_p))
    return canvas


GENERATORS = {"og_msdff_2": og_msdff_2}

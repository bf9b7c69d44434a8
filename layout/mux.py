"""Selects: og_mux2_2."""

from layout import template
from layout.kernel import (NMOS_BOTTOM, PMOS_TOP, SIDE_MARGIN, Canvas, LayoutError, Strip, first_track, nearest_track,
                           output_inverter, pin_half_width, poly_contact, rail_straps, row_frame, rules, signal_pin,
                           snap, strap_span, whole_sites)

# Device widths in um, as in the schematic. The S inverter and both tri-state stacks share one
# strip in each row, and at 0.84 and 0.50 um these strips leave just enough channel for the four
# Metal1 levels where S and SB cross the XB link. The stacks then drive the output gates at a
# fan-out of about 5.5.
SELECT_PMOS = 0.84
SELECT_NMOS = 0.50
OUTPUT_PMOS = 1.12      # two fingers, as sg13g2_inv_2
OUTPUT_NMOS = 0.74      # two fingers

PIN_HEIGHT = 0.36       # the A0 and A1 pins, with room for Metal1 area
ACTIVE_LEFT = 0.16


def og_mux2_2():
    r = rules()
    canvas = Canvas("og_mux2_2")
    gate = r.gate_length
    half_gate = gate / 2
    pad = r.cont + 2 * r.poly_enclosure
    cap = r.gate_endcap
    contacted_pitch = gate + r.contacted_gap
    stacked_pitch = gate + r.gate_space
    end = r.contacted_end + half_gate
    track_pitch = r.m1_width + r.m1_space
    shift = r.cont / 2 + r.poly_enclosure - half_gate    # contact offset on a pad that leans to one side

    # gate columns, left to right
    c_inv = snap(ACTIVE_LEFT + end)                              # S inverter
    c_sel0 = snap(c_inv + contacted_pitch)                       # S over the A0 PMOS, SB under the A0 NMOS
    c_a0 = snap(c_sel0 + stacked_pitch)
    xb_low = snap(c_a0 + half_gate + r.gate_space + pad / 2)     # XB link, lower contact
    xb_high = snap(c_a0 - half_gate + pad + r.gate_space + pad / 2)
    c_a1 = snap(xb_low + pad / 2 + r.gate_space + pad - half_gate)
    c_sel1 = snap(c_a1 + stacked_pitch)                          # SB over the A1 PMOS, S under the A1 NMOS
    xb_out = snap(c_sel1 - half_gate + pad + r.gate_space + pad / 2)
    drop_left = snap(xb_out - r.cont / 2 - r.m1_endcap)           # XB drop to the output gate contact
    out_vdd = snap(drop_left + r.m1_width + r.m1_space + r.m1_width / 2)
    c_out1 = snap(out_vdd + r.cont / 2 + r.cont_to_gate + half_gate)
    c_out2 = snap(c_out1 + contacted_pitch)
    out_right = c_out2 + end
    width = whole_sites(out_right + SIDE_MARGIN)

    n_top = snap(NMOS_BOTTOM + SELECT_NMOS)
    p_bottom = snap(PMOS_TOP - SELECT_PMOS)
    row_frame(canvas, width)

    # devices
    select_n = Strip("n", NMOS_BOTTOM, n_top, [
        ("t", "SB", True), ("g", "S", c_inv),
        ("t", "VSS", True), ("g", "SB", c_sel0),
        ("t", "n0", False), ("g", "A0", c_a0),
        ("t", "XB", True, [xb_low]), ("g", "A1", c_a1),
        ("t", "n1", False), ("g", "S", c_sel1),
        ("t", "VSS", True)])
    select_n.draw(canvas)
    select_p = Strip("p", p_bottom, PMOS_TOP, [
        ("t", "SB", True), ("g", "S", c_inv),
        ("t", "VDD", True), ("g", "S", c_sel0),
        ("t", "p0", False), ("g", "A0", c_a0),
        ("t", "XB", True, [xb_high]), ("g", "A1", c_a1),
        ("t", "p1", False), ("g", "SB", c_sel1),
        ("t", "VDD", True)])
    select_p.draw(canvas)
    output_n, output_p = output_inverter(canvas, (c_out1, c_out2), "XB", "X", OUTPUT_NMOS, OUTPUT_PMOS)

    # Metal1 levels in the channel, bottom up: A1 and the lower XB contact, S, SB, A0 and the upper XB contact
    low = snap(n_top + r.poly_cont_to_active + r.cont / 2)
    s_level = snap(low + track_pitch)
    sb_level = snap(low + 2 * track_pitch)
    high = snap(low + 3 * track_pitch)
    if high + r.cont / 2 + r.poly_cont_to_active > p_bottom + 1e-9:
        raise LayoutError("og_mux2_2: the select rows leave no room for four channel levels")

    # XB route to the output stage, above the SB contact of the A1 branch and under the VDD straps
    vdd_strap_bottom = strap_span(select_p.bottom, select_p.top)[0]
    xb_level = snap(vdd_strap_bottom - r.m1_space - r.m1_width / 2)
    sel1_sb = snap(xb_level - track_pitch)
    sel1_s = snap(sel1_sb - pad - r.gate_space)
    if sel1_s > sb_level - track_pitch + 1e-9:
        raise LayoutError("og_mux2_2: the S contact of the A1 branch runs into the SB level")
    out_gate_level = snap((NMOS_BOTTOM + OUTPUT_NMOS + PMOS_TOP - OUTPUT_PMOS) / 2)

    bottom = NMOS_BOTTOM - cap
    band = (PMOS_TOP + r.poly_to_active, template.VDD_TAP[0] - r.poly_to_active)

    # S: inverter gate, joined to the A0 PMOS select by a poly band under the VDD tap
    select_n.gate_poly(canvas, 0, bottom, band[1])
    select_p.gate_poly(canvas, 1, p_bottom - cap, band[1])
    canvas.box("GatPoly", c_inv - half_gate, band[0], c_sel0 + half_gate, band[1])
    s_contact = snap(c_inv + shift)
    poly_contact(canvas, s_contact, low, pad_x=(c_inv - half_gate, c_inv - half_gate + pad), upright=True)
    sb_x = select_n.terminal_x("SB")[0]
    pin_half = pin_half_width()
    s_pin = first_track(canvas, "S", sb_x + r.m1_width / 2 + r.m1_space + pin_half)
    landing = r.cont / 2 + r.m1_endcap
    canvas.box("Metal1", s_contact - r.m1_width / 2, low - landing, s_pin, low + landing)
    signal_pin(canvas, "S", s_pin, low - landing, s_level + r.m1_width / 2)

    # S to the A1 NMOS select
    select_n.gate_poly(canvas, 4, bottom, sel1_s)
    sel1_contact = snap(c_sel1 + shift)
    sel1_pad = (c_sel1 - half_gate, c_sel1 - half_gate + pad)
    poly_contact(canvas, sel1_contact, sel1_s, pad_x=sel1_pad)
    landing_left = sel1_contact - r.cont / 2 - r.m1_endcap
    landing_right = sel1_contact + r.cont / 2 + r.m1_endcap
    canvas.box("Metal1", s_pin, s_level - r.m1_width / 2, landing_right, s_level + r.m1_width / 2)
    canvas.box("Metal1", landing_left, min(s_level, sel1_s) - r.cont / 2, landing_right,
               max(s_level, sel1_s) + r.cont / 2)

    # SB: inverter output strap, the A0 NMOS select and the A1 PMOS select along one level
    _riser(canvas, sb_x, n_top - 0.2, select_p.bottom + 0.2)
    select_n.gate_poly(canvas, 1, bottom, sb_level)
    sel0_contact = snap(c_sel0 - shift)
    poly_contact(canvas, sel0_contact, sb_level, pad_x=(c_sel0 + half_gate - pad, c_sel0 + half_gate))
    select_p.gate_poly(canvas, 4, sel1_sb, PMOS_TOP + cap)
    poly_contact(canvas, sel1_contact, sel1_sb, pad_x=sel1_pad)
    canvas.box("Metal1", sb_x - r.m1_width / 2, sb_level - r.m1_width / 2, landing_right, sb_level + r.m1_width / 2)
    canvas.box("Metal1", landing_left, sb_level - r.m1_width / 2, landing_right, sel1_sb + r.cont / 2)

    # A0 and A1: contacts on pads that lean away from the select columns
    select_p.gate_poly(canvas, 2, bottom, PMOS_TOP + cap)
    a0_contact = snap(c_a0 + shift)
    poly_contact(canvas, a0_contact, high, pad_x=(c_a0 - half_gate, c_a0 - half_gate + pad))
    a0_pin = nearest_track(a0_contact)
    signal_pin(canvas, "A0", a0_pin, high - r.cont / 2, high - r.cont / 2 + PIN_HEIGHT)
    select_p.gate_poly(canvas, 3, bottom, PMOS_TOP + cap)
    a1_contact = snap(c_a1 - shift)
    poly_contact(canvas, a1_contact, low, pad_x=(c_a1 + half_gate - pad, c_a1 + half_gate))
    a1_pin = nearest_track(a1_contact)
    a1_top = snap(sel1_s - r.cont / 2 - r.m1_space)
    signal_pin(canvas, "A1", a1_pin, a1_top - PIN_HEIGHT, a1_top)

    # XB: the two drains meet through a poly link that S and SB cross in Metal1
    poly_contact(canvas, xb_low, low)
    poly_contact(canvas, xb_high, high)
    canvas.box("GatPoly", xb_high - pad / 2, low, xb_low + pad / 2, high)
    _riser(canvas, xb_low, n_top - 0.2, low)
    _riser(canvas, xb_high, high, select_p.bottom + 0.2)

    # XB to the output gates
    xb_left = xb_high - r.cont / 2 - r.m1_endcap
    drop_right = drop_left + r.m1_width
    canvas.box("Metal1", xb_left, xb_level - r.m1_width / 2, drop_right, xb_level + r.m1_width / 2)
    canvas.box("Metal1", drop_left, out_gate_level - r.cont / 2, drop_right, xb_level)
    poly_contact(canvas, xb_out, out_gate_level)
    output_p.gate_poly(canvas, 0, bottom, PMOS_TOP + cap)
    output_p.gate_poly(canvas, 1, bottom, PMOS_TOP + cap)
    canvas.box("GatPoly", xb_out - pad / 2, out_gate_level - half_gate, c_out2 + half_gate,
               out_gate_level + half_gate)

    # X: both output drains, pin in the channel clear of the inner rail straps
    x_strap = output_n.terminal_x("X")[0]
    n_strap_top = strap_span(output_n.bottom, output_n.top)[1]
    p_strap_bottom = strap_span(output_p.bottom, output_p.top)[0]
    _riser(canvas, x_strap, n_strap_top, p_strap_bottom)
    x_pin = nearest_track(x_strap)
    x_low, x_high = n_strap_top + r.m1_space, p_strap_bottom - r.m1_space
    signal_pin(canvas, "X", x_pin, x_low, x_high)
    canvas.box("Metal1", min(x_pin, x_strap), x_low, max(x_pin, x_strap), x_high)

    rail_straps(canvas, (select_n, output_n, select_p, output_p))
    return canvas


def _riser(canvas, x, y1, y2):
    width = rules().m1_width
    canvas.box("Metal1", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


GENERATORS = {"og_mux2_2": og_mux2_2}

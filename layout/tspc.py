"""TSPC flip-flops: og_tspc_dff_2."""

from layout import template
from layout.kernel import (NMOS_BOTTOM, PMOS_TOP, SIDE_MARGIN, Canvas, LayoutError, Strip, nearest_track, on_track,
                           output_inverter, poly_contact, rail_straps, row_frame, rules, signal_pin, snap, whole_sites)

# Device widths in um, as in the schematic
STAGE1_PMOS = 0.84      # D and CLK in series
STAGE12_NMOS = 0.66     # D (stage 1), X and CLK (stage 2)
PRECHARGE_PMOS = 0.42   # weak, so stage 2 wins early on a slow rising edge
STAGE3_PMOS = 0.84      # pull-up of QN on Y
STAGE3_NMOS = 0.30      # Y and CLK in series; kept weak for the rising-edge race
OUTPUT_NMOS = 0.74      # two fingers
OUTPUT_PMOS = 1.12      # two fingers

# Stage-2 clocked NMOS channel length
STAGE2_CLOCK_LENGTH = 0.13

# Middle channel between the N and P rows: Metal1 levels and the clock poly bar
X_LEVEL = (1.30, 1.46)          # X route and the contact on the stage-2 X gate
Y_LEVEL = (1.64, 1.80)          # Y route and the contact on the stage-3 Y gate
CLOCK_BAR_HIGH = (1.71, 1.84)
CLOCK_BAR_LOW = (0.90, 1.03)    # under the stage-3 Y contact
UPPER_CONTACT_Y = 2.11          # D and CLK contacts
UPPER_PIN = (1.98, 2.38)


def og_tspc_dff_2():
    r = rules()
    canvas = Canvas("og_tspc_dff_2")
    length = r.gate_length
    half_gate = length / 2
    contacted_pitch = length + r.contacted_gap
    stacked_pitch = length + r.gate_space
    end = r.contacted_end + half_gate

    # gate columns, left to right
    x0 = 0.16
    c_d = snap(x0 + end)                                  # D, both rows
    c_clk1 = snap(c_d + stacked_pitch)                    # stage-1 clocked PMOS
    p1_right = c_clk1 + end
    p2_left = p1_right + r.active_space
    c_clk2 = snap(p2_left + end)                          # precharge PMOS and stage-2 NMOS on CLK
    c_x = snap(c_clk2 + 0.48)                             # stage-2 NMOS on X
    n1_y_contact = snap(c_x + 0.305)
    n1_right = n1_y_contact + r.cont / 2 + r.active_enclosure
    n2_left = n1_right + r.active_space
    c_clk3 = snap(n2_left + end)                          # stage-3 NMOS on CLK
    c_y = snap(c_clk3 + stacked_pitch)                    # stage-3 pair on Y
    qn_contact = snap(c_y + 0.39)
    n2_right = qn_contact + r.cont / 2 + r.active_enclosure
    out_left = n2_right + r.active_space
    c_out1 = snap(out_left + end)
    q_contact = snap(c_out1 + contacted_pitch / 2)
    # Q lands on the routing grid
    shift = snap(-q_contact % template.SITE_WIDTH) if not on_track(q_contact) else 0.0
    c_out1 = snap(c_out1 + shift)
    q_contact = snap(q_contact + shift)
    c_out2 = snap(c_out1 + contacted_pitch)
    out_right = c_out2 + end
    width = whole_sites(out_right + SIDE_MARGIN)

    n_top = snap(NMOS_BOTTOM + STAGE12_NMOS)
    row_frame(canvas, width)

    # devices
    evaluate_n = Strip("n", NMOS_BOTTOM, n_top, [
        ("t", "X", True), ("g", "D", c_d),
        ("t", "VSS", True, [c_d + 0.255, c_clk2 - 0.255]), ("g", "CLK", c_clk2, STAGE2_CLOCK_LENGTH),
        ("t", "n2", False), ("g", "X", c_x),
        ("t", "Y", True)])
    evaluate_n.draw(canvas, right_contact=n1_y_contact)
    input_p = Strip("p", PMOS_TOP - STAGE1_PMOS, PMOS_TOP, [
        ("t", "VDD", True), ("g", "D", c_d), ("t", "n1", False), ("g", "CLK", c_clk1), ("t", "X", True)])
    input_p.draw(canvas)
    precharge = Strip("p", PMOS_TOP - PRECHARGE_PMOS, PMOS_TOP, [
        ("t", "Y", True), ("g", "CLK", c_clk2), ("t", "VDD", True)])
    precharge.draw(canvas)
    stage3_p = Strip("p", PMOS_TOP - STAGE3_PMOS, PMOS_TOP, [
        ("t", "VDD", True), ("g", "Y", c_y), ("t", "QN", True)])
    stage3_p.draw(canvas, right_contact=qn_contact)
    stage3_n = Strip("n", NMOS_BOTTOM, NMOS_BOTTOM + STAGE3_NMOS, [
        ("t", "VSS", True), ("g", "CLK", c_clk3), ("t", "n3", False), ("g", "Y", c_y), ("t", "QN", True)])
    stage3_n.draw(canvas, right_contact=qn_contact)
    output_n, output_p = output_inverter(canvas, (c_out1, c_out2), "QN", "Q", OUTPUT_NMOS, OUTPUT_PMOS)

    cap = r.gate_endcap
    low = NMOS_BOTTOM - cap

    # D: one line through both rows, contact in the upper channel on a pad that leans left
    input_p.gate_poly(canvas, 0, low, input_p.top + cap)
    d_contact = snap(c_d - 0.085)
    poly_contact(canvas, d_contact, UPPER_CONTACT_Y, pad_x=(c_d - 0.235, c_d + half_gate))
    signal_pin(canvas, "D", nearest_track(d_contact), *UPPER_PIN)

    # CLK: stage-1 PMOS stub, the shared stage-2 line and the stage-3 NMOS stub on one poly bar
    input_p.gate_poly(canvas, 1, CLOCK_BAR_HIGH[0], input_p.top + cap)
    evaluate_n.gate_poly(canvas, 1, low, CLOCK_BAR_HIGH[1])
    precharge.gate_poly(canvas, 0, CLOCK_BAR_HIGH[0], precharge.top + cap)
    step = snap(n1_right + r.poly_to_active)
    canvas.box("GatPoly", c_clk1 - half_gate, CLOCK_BAR_HIGH[0], step + length, CLOCK_BAR_HIGH[1])
    canvas.box("GatPoly", step, CLOCK_BAR_LOW[0], step + length, CLOCK_BAR_HIGH[1])
    canvas.box("GatPoly", step, CLOCK_BAR_LOW[0], c_clk3 + half_gate, CLOCK_BAR_LOW[1])
    stage3_n.gate_poly(canvas, 0, low, CLOCK_BAR_LOW[1])
    clk_pin = nearest_track(c_x)
    if not (c_clk2 + 0.3 < clk_pin < step - 0.3):
        raise LayoutError("og_tspc_dff_2: no room for the CLK pin on the clock bar")
    poly_contact(canvas, clk_pin, UPPER_CONTACT_Y, pad_x=(clk_pin - 0.15, clk_pin + 0.15))
    canvas.box("GatPoly", clk_pin - 0.15, CLOCK_BAR_HIGH[1] - 0.01, clk_pin + 0.15, UPPER_CONTACT_Y)
    signal_pin(canvas, "CLK", clk_pin, *UPPER_PIN)

    # X: stage-1 drains to the stage-2 NMOS gate, along the lower level
    evaluate_n.gate_poly(canvas, 2, low, X_LEVEL[1] + r.poly_enclosure)
    x_contact = snap(c_x - 0.085)
    poly_contact(canvas, x_contact, sum(X_LEVEL) / 2, pad_x=(c_x - 0.235, c_x + half_gate))
    x_left = evaluate_n.terminal_x("X")[0]
    x_right = input_p.terminal_x("X")[0]
    _wire_down(canvas, x_left, n_top, X_LEVEL)
    _wire_up(canvas, x_right, input_p.bottom, X_LEVEL)
    canvas.box("Metal1", x_left - 0.08, X_LEVEL[0], x_contact + 0.13, X_LEVEL[1])

    # Y: precharge drain and stage-2 drain to the stage-3 gate line, along the upper level
    y_precharge = precharge.terminal_x("Y")[0]
    y_evaluate = evaluate_n.terminal_x("Y")[0]
    _wire_up(canvas, y_precharge, precharge.bottom, Y_LEVEL)
    _wire_down(canvas, y_evaluate, n_top, Y_LEVEL)
    stage3_p.gate_poly(canvas, 0, low, stage3_p.top + cap)
    poly_contact(canvas, c_y, sum(Y_LEVEL) / 2)
    canvas.box("Metal1", y_precharge - 0.08, Y_LEVEL[0], c_y + 0.13, Y_LEVEL[1])

    # QN: both stage-3 drains in one strap, to the output gates
    qn_y = sum(Y_LEVEL) / 2
    canvas.box("Metal1", qn_contact - 0.08, NMOS_BOTTOM + 0.07, qn_contact + 0.08, stage3_p.bottom + 0.2)
    output_p.gate_poly(canvas, 0, low, output_p.top + cap)
    output_p.gate_poly(canvas, 1, low, output_p.top + cap)
    canvas.box("GatPoly", c_out1, qn_y - 0.065, c_out2, qn_y + 0.065)
    qn_gate_contact = snap(c_out1 - 0.3)
    poly_contact(canvas, qn_gate_contact, qn_y, pad_x=(qn_gate_contact - 0.15, c_out1 + half_gate))
    canvas.box("Metal1", qn_contact - 0.08, qn_y - 0.08, qn_gate_contact, qn_y + 0.08)

    # Q: the shared output drains are the pin
    signal_pin(canvas, "Q", q_contact, NMOS_BOTTOM + 0.07, PMOS_TOP - 0.07)

    rail_straps(canvas, (evaluate_n, stage3_n, output_n, input_p, precharge, stage3_p, output_p))
    return canvas


def _wire_up(canvas, x, row_bottom, level):
    canvas.box("Metal1", x - 0.08, level[0], x + 0.08, row_bottom + 0.2)


def _wire_down(canvas, x, row_top, level):
    canvas.box("Metal1", x - 0.08, row_top - 0.2, x + 0.08, level[1])


GENERATORS = {"og_tspc_dff_2": og_tspc_dff_2}

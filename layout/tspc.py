"""TSPC flip-flops: og_tspc_dff_2, drawn for any set of stage widths that fits the row."""

from dataclasses import dataclass

from layout import template
from layout.kernel import (NMOS_BOTTOM, PMOS_TOP, SIDE_MARGIN, Canvas, LayoutError, Strip, nearest_track, on_track,
                           output_inverter, poly_contact, rail_straps, row_frame, rules, signal_pin, snap, strap_span,
                           whole_sites)


@dataclass(frozen=True)
class Sizes:
    """Device widths in um of the flop's first three stages."""
    stage1_pmos: float      # D and CLK in series
    stage1_nmos: float      # D
    precharge_pmos: float   # CLK onto Y
    stage2_nmos: float      # X and CLK in series
    stage3_pmos: float      # Y onto QN
    stage3_nmos: float      # Y and CLK in series

    def devices(self):
        """Width of each schematic device of the first three stages."""
        return {"MP1": self.stage1_pmos, "MP2": self.stage1_pmos, "MN1": self.stage1_nmos,
                "MP3": self.precharge_pmos, "MN2": self.stage2_nmos, "MN3": self.stage2_nmos,
                "MP4": self.stage3_pmos, "MN4": self.stage3_nmos, "MN5": self.stage3_nmos}


# Widths of og_tspc_dff_2, as in its schematic, chosen by the sizing study (doc/tspc_sizing.rst)
SIZES = Sizes(stage1_pmos=0.64, stage1_nmos=0.50, precharge_pmos=0.60, stage2_nmos=0.76, stage3_pmos=0.84,
              stage3_nmos=0.30)

# The output inverter is the _2 drive, two fingers each
OUTPUT_NMOS = 0.74
OUTPUT_PMOS = 1.12

# Stage-2 clocked NMOS channel length
STAGE2_CLOCK_LENGTH = 0.13

# Middle channel between the N and P rows, bottom to top: the X route and its contact on the
# stage-2 X gate, the clock poly bar, the Y route with the QN route beside it, then the D and CLK
# contacts under their pins. Each clearance is a Metal1 or GatPoly space with the contact's half
# width and enclosure, so the levels follow the widest N strip below them.
X_OVER_NMOS = 0.24
BAR_OVER_X = 0.33
Y_OVER_X = 0.34
Y_OVER_LOW_BAR = 0.33
PIN_OVER_Y = 0.26
PIN_HEIGHT = 0.40
CONTACT_OVER_PIN = 0.13
BAR_HEIGHT = 0.13
LOW_BAR_OVER_NMOS = 0.12


@dataclass(frozen=True)
class Levels:
    x: float            # centre of the X route
    y: float            # centre of the Y and QN routes
    bar_high: tuple     # clock bar from the stage-1 gate to the stage-2 line
    bar_low: tuple      # clock bar to the stage-3 NMOS, under the Y contact
    pin: tuple          # D and CLK pins
    contact: float      # centre of the D and CLK contacts

    @property
    def x_route(self):
        return (snap(self.x - 0.08), snap(self.x + 0.08))

    @property
    def y_route(self):
        return (snap(self.y - 0.08), snap(self.y + 0.08))


def levels(sizes):
    n_top = NMOS_BOTTOM + max(sizes.stage1_nmos, sizes.stage2_nmos)
    x = snap(n_top + X_OVER_NMOS)
    low = snap(NMOS_BOTTOM + sizes.stage3_nmos + LOW_BAR_OVER_NMOS)
    bar_low = (low, snap(low + BAR_HEIGHT))
    y = snap(max(x + Y_OVER_X, bar_low[1] + Y_OVER_LOW_BAR))
    bar_high = (snap(x + BAR_OVER_X), snap(x + BAR_OVER_X + BAR_HEIGHT))
    pin_bottom = snap(y + PIN_OVER_Y)
    return Levels(x, y, bar_high, bar_low, (pin_bottom, snap(pin_bottom + PIN_HEIGHT)),
                  snap(pin_bottom + CONTACT_OVER_PIN))


def tspc_flop(name, sizes=SIZES):
    r = rules()
    canvas = Canvas(name)
    length = r.gate_length
    half_gate = length / 2
    contacted_pitch = length + r.contacted_gap
    stacked_pitch = length + r.gate_space
    end = r.contacted_end + half_gate
    level = levels(sizes)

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

    row_frame(canvas, width)

    # devices
    input_n = Strip("n", NMOS_BOTTOM, snap(NMOS_BOTTOM + sizes.stage1_nmos), [
        ("t", "X", True), ("g", "D", c_d), ("t", "VSS", True)])
    input_n.draw(canvas)
    evaluate_n = Strip("n", NMOS_BOTTOM, snap(NMOS_BOTTOM + sizes.stage2_nmos), [
        ("t", "VSS", True), ("g", "CLK", c_clk2, STAGE2_CLOCK_LENGTH),
        ("t", "n2", False), ("g", "X", c_x),
        ("t", "Y", True)])
    evaluate_n.draw(canvas, right_contact=n1_y_contact)
    input_p = Strip("p", snap(PMOS_TOP - sizes.stage1_pmos), PMOS_TOP, [
        ("t", "VDD", True), ("g", "D", c_d), ("t", "n1", False), ("g", "CLK", c_clk1), ("t", "X", True)])
    input_p.draw(canvas)
    precharge = Strip("p", snap(PMOS_TOP - sizes.precharge_pmos), PMOS_TOP, [
        ("t", "Y", True), ("g", "CLK", c_clk2), ("t", "VDD", True)])
    precharge.draw(canvas)
    stage3_p = Strip("p", snap(PMOS_TOP - sizes.stage3_pmos), PMOS_TOP, [
        ("t", "VDD", True), ("g", "Y", c_y), ("t", "QN", True)])
    stage3_p.draw(canvas, right_contact=qn_contact)
    stage3_n = Strip("n", NMOS_BOTTOM, snap(NMOS_BOTTOM + sizes.stage3_nmos), [
        ("t", "VSS", True), ("g", "CLK", c_clk3), ("t", "n3", False), ("g", "Y", c_y), ("t", "QN", True)])
    stage3_n.draw(canvas, right_contact=qn_contact)
    output_n, output_p = output_inverter(canvas, (c_out1, c_out2), "QN", "Q", OUTPUT_NMOS, OUTPUT_PMOS)
    _check_channel(canvas, level, input_p, precharge, stage3_p, output_n, output_p)

    cap = r.gate_endcap
    low = NMOS_BOTTOM - cap

    # D: one line through both rows, contact in the upper channel on a pad that leans left
    input_p.gate_poly(canvas, 0, low, input_p.top + cap)
    d_contact = snap(c_d - 0.085)
    poly_contact(canvas, d_contact, level.contact, pad_x=(c_d - 0.235, c_d + half_gate))
    signal_pin(canvas, "D", nearest_track(d_contact), *level.pin)

    # CLK: stage-1 PMOS stub, the shared stage-2 line and the stage-3 NMOS stub on one poly bar
    bar_high, bar_low = level.bar_high, level.bar_low
    input_p.gate_poly(canvas, 1, bar_high[0], input_p.top + cap)
    evaluate_n.gate_poly(canvas, 0, low, bar_high[1])
    precharge.gate_poly(canvas, 0, bar_high[0], precharge.top + cap)
    step = snap(n1_right + r.poly_to_active)
    canvas.box("GatPoly", c_clk1 - half_gate, bar_high[0], step + length, bar_high[1])
    canvas.box("GatPoly", step, bar_low[0], step + length, bar_high[1])
    canvas.box("GatPoly", step, bar_low[0], c_clk3 + half_gate, bar_low[1])
    stage3_n.gate_poly(canvas, 0, low, bar_low[1])
    clk_pin = nearest_track(c_x)
    if not (c_clk2 + 0.3 < clk_pin < step - 0.3):
        raise LayoutError(f"{name}: no room for the CLK pin on the clock bar")
    poly_contact(canvas, clk_pin, level.contact, pad_x=(clk_pin - 0.15, clk_pin + 0.15))
    canvas.box("GatPoly", clk_pin - 0.15, bar_high[1] - 0.01, clk_pin + 0.15, level.contact)
    signal_pin(canvas, "CLK", clk_pin, *level.pin)

    # X: stage-1 drains to the stage-2 NMOS gate, along the lower level
    x_route = level.x_route
    evaluate_n.gate_poly(canvas, 1, low, x_route[1] + r.poly_enclosure)
    x_contact = snap(c_x - 0.085)
    poly_contact(canvas, x_contact, level.x, pad_x=(c_x - 0.235, c_x + half_gate))
    x_left = input_n.terminal_x("X")[0]
    x_right = input_p.terminal_x("X")[0]
    _wire_down(canvas, x_left, input_n.top, x_route)
    _wire_up(canvas, x_right, input_p.bottom, x_route)
    canvas.box("Metal1", x_left - 0.08, x_route[0], x_contact + 0.13, x_route[1])

    # Y: precharge drain and stage-2 drain to the stage-3 gate line, along the upper level
    y_route = level.y_route
    y_precharge = precharge.terminal_x("Y")[0]
    y_evaluate = evaluate_n.terminal_x("Y")[0]
    _wire_up(canvas, y_precharge, precharge.bottom, y_route)
    _wire_down(canvas, y_evaluate, evaluate_n.top, y_route)
    stage3_p.gate_poly(canvas, 0, low, stage3_p.top + cap)
    poly_contact(canvas, c_y, level.y)
    canvas.box("Metal1", y_precharge - 0.08, y_route[0], c_y + 0.13, y_route[1])

    # QN: both stage-3 drains in one strap, to the output gates
    qn_y = level.y
    canvas.box("Metal1", qn_contact - 0.08, NMOS_BOTTOM + 0.07, qn_contact + 0.08, stage3_p.bottom + 0.2)
    output_p.gate_poly(canvas, 0, low, output_p.top + cap)
    output_p.gate_poly(canvas, 1, low, output_p.top + cap)
    canvas.box("GatPoly", c_out1, qn_y - 0.065, c_out2, qn_y + 0.065)
    qn_gate_contact = snap(c_out1 - 0.3)
    poly_contact(canvas, qn_gate_contact, qn_y, pad_x=(qn_gate_contact - 0.15, c_out1 + half_gate))
    canvas.box("Metal1", qn_contact - 0.08, qn_y - 0.08, qn_gate_contact, qn_y + 0.08)

    # Q: the shared output drains are the pin
    signal_pin(canvas, "Q", q_contact, NMOS_BOTTOM + 0.07, PMOS_TOP - 0.07)

    rail_straps(canvas, (input_n, evaluate_n, stage3_n, output_n, input_p, precharge, stage3_p, output_p))
    canvas.strips = {"input_n": input_n, "evaluate_n": evaluate_n, "stage3_n": stage3_n, "output_n": output_n,
                     "input_p": input_p, "precharge": precharge, "stage3_p": stage3_p, "output_p": output_p}
    return canvas


def _check_channel(canvas, level, input_p, precharge, stage3_p, output_n, output_p):
    """Refuses widths whose P strips come down onto the contacts and pins of the middle channel.

    The D and CLK contacts sit under the stage-1 and precharge strips, their pins under those
    strips' VDD straps, the Y contact under the stage-3 strip, and the QN contact and poly bar
    between the output strips."""
    r = rules()
    contact_clear = r.cont / 2 + r.poly_enclosure + r.poly_cont_to_active
    needs = [(input_p, level.contact + contact_clear, "the D contact"),
             (precharge, level.contact + contact_clear, "the CLK contact"),
             (precharge, level.bar_high[1] + r.poly_to_active, "the clock bar"),
             (stage3_p, level.y + contact_clear, "the Y contact"),
             (output_p, level.y + contact_clear, "the QN contact")]
    for strip, least, what in needs:
        if strip.bottom < least - 1e-9:
            raise LayoutError(f"{canvas.name}: a {strip.top - strip.bottom:.2f} um PMOS comes down to "
                              f"y={strip.bottom:.3f}, onto {what} (it must stay above y={least:.3f})")
    for strip in (input_p, precharge):
        strap_bottom = strap_span(strip.bottom, strip.top)[0]
        if strap_bottom < level.pin[1] + r.m1_space - 1e-9:
            raise LayoutError(f"{canvas.name}: the VDD strap of a {strip.top - strip.bottom:.2f} um PMOS comes "
                              f"down to y={strap_bottom:.3f}, onto the D and CLK pins")
    if output_n.top > level.y - contact_clear + 1e-9:
        raise LayoutError(f"{canvas.name}: the QN contact at y={level.y:.3f} comes down onto the output NMOS")


def og_tspc_dff_2():
    return tspc_flop("og_tspc_dff_2", SIZES)


def _wire_up(canvas, x, row_bottom, level):
    canvas.box("Metal1", x - 0.08, level[0], x + 0.08, row_bottom + 0.2)


def _wire_down(canvas, x, row_top, level):
    canvas.box("Metal1", x - 0.08, row_top - 0.2, x + 0.08, level[1])


GENERATORS = {"og_tspc_dff_2": og_tspc_dff_2}

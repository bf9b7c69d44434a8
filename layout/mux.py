"""Selects: og_mux2_2, drawn for any set of device widths that fits the row."""

from dataclasses import dataclass

from layout import kit, template
from layout.kernel import (NMOS_BOTTOM, PMOS_TOP, SIDE_MARGIN, Canvas, LayoutError, contact_column, first_track,
                           nearest_track, pin_half_width, poly_contact, row_frame, rules, signal_pin, snap,
                           whole_sites)

MOST_SITES = 11         # as wide as the kit's sg13g2_mux2_2
S_PIN_HEIGHT = 0.60


@dataclass(frozen=True)
class MuxSizes:
    """Device widths in um; the output widths count all fingers. The defaults are og_mux2_2's, as the
    select and driver study chose them."""
    inverter_pmos: float = 0.84     # S inverter
    inverter_nmos: float = 0.50
    select_pmos: float = 1.24       # S and SB devices of the clocked inverters
    select_nmos: float = 0.96
    data_pmos: float = 1.20         # A0 and A1 devices
    data_nmos: float = 0.90
    output_pmos: float = 2.48
    output_nmos: float = 1.92
    output_fingers: int = 2

    def devices(self):
        """Width of each schematic device, the output ones over all fingers."""
        return {"MP1": self.inverter_pmos, "MN1": self.inverter_nmos,
                "MP2": self.select_pmos, "MP4": self.select_pmos, "MN3": self.select_nmos, "MN5": self.select_nmos,
                "MP3": self.data_pmos, "MP5": self.data_pmos, "MN2": self.data_nmos, "MN4": self.data_nmos,
                "MP6": self.output_pmos, "MN6": self.output_nmos}


def mux2(name, sizes=MuxSizes()):
    """X = S ? A1 : A0 at these widths, as a Canvas with top cell `name`.

    A0 and A1 swap columns between the N and P rows, so S and SB each get straight gate columns.
    We carry A0 across in poly and A1 in Metal1 under the A0 contact."""
    r = rules()
    canvas = Canvas(name)
    fingers = sizes.output_fingers
    if not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"{name}: the output needs a whole number of fingers, not {fingers!r}")
    n_width = {"inverter": sizes.inverter_nmos, "select": sizes.select_nmos, "data": sizes.data_nmos,
               "output": snap(sizes.output_nmos / fingers)}
    p_width = {"inverter": sizes.inverter_pmos, "select": sizes.select_pmos, "data": sizes.data_pmos,
               "output": snap(sizes.output_pmos / fingers)}
    n_top, p_bottom = _row_edges(name, n_width, p_width)

    half_gate = r.gate_length / 2
    half_wire = r.m1_width / 2
    half_cont = r.cont / 2
    encl = r.active_enclosure
    endcap = r.m1_endcap
    pad = r.cont + 2 * r.poly_enclosure
    shift = half_cont + r.poly_enclosure - half_gate     # contact offset on a pad that leans to one side
    landing = half_cont + endcap                         # half height of an upright contact landing
    contacted_pitch = r.gate_length + r.contacted_gap
    stacked_pitch = r.gate_length + r.gate_space
    pin_half = pin_half_width()

    # gate columns, left to right
    sb_drain = snap(SIDE_MARGIN + encl + half_cont)
    c_inv = snap(sb_drain + half_cont + r.cont_to_gate + half_gate)
    c_s = snap(c_inv + contacted_pitch)
    left_rail = snap((c_inv + c_s) / 2)
    c_a1_n = snap(c_s + half_gate + r.gate_space + pad - half_gate)
    c_a0_p = snap(c_a1_n + stacked_pitch)
    c_a0_n = snap(c_a1_n + contacted_pitch)
    c_a1_p = snap(max(c_a0_p + contacted_pitch, c_a0_n + stacked_pitch))
    xb_n = snap((c_a1_n + c_a0_n) / 2)
    xb_p = snap((c_a0_p + c_a1_p) / 2)
    a1_low = snap(c_a1_n - shift)
    a0_contact = snap((c_a0_p + c_a0_n) / 2)
    a1_high = snap(c_a1_p + shift)
    link = snap(a1_high + r.m1_width + r.m1_space)        # XB from the N drain up to the P drain
    sb_drop = snap(link + r.m1_width + r.m1_space)        # SB down from the top track to its contact
    c_sb = snap(sb_drop + shift)
    right_rail = snap(c_sb + contacted_pitch / 2)
    c_out = [snap(c_sb + contacted_pitch * (index + 1)) for index in range(fingers)]
    out_terms = [snap(x + contacted_pitch / 2) for x in c_out]       # X, rail, X, ...
    xb_out = snap(c_out[0] - shift)
    x_pin = first_track(canvas, "X", xb_out + half_wire + r.m1_space + pin_half)
    right = snap(max(out_terms[-1] + half_cont + encl, x_pin + pin_half))
    width = whole_sites(right + SIDE_MARGIN)
    if width > MOST_SITES * template.SITE_WIDTH + 1e-9:
        raise LayoutError(f"{name}: {fingers} output fingers need {width:.2f} um, more than {MOST_SITES} sites")

    # horizontal levels
    contact_low = snap(NMOS_BOTTOM + encl)
    contact_high = snap(PMOS_TOP - encl)
    low_strap_top = snap(contact_low + r.cont + endcap)
    high_strap_bottom = snap(contact_high - r.cont - endcap)
    middle = (snap(low_strap_top + r.m1_space), snap(low_strap_top + r.m1_space + r.m1_width))
    top_track = (snap(contact_high - r.cont), contact_high)
    under_vdd = (snap(high_strap_bottom - r.m1_space - r.m1_width), snap(high_strap_bottom - r.m1_space))
    clear = max(half_cont + r.poly_cont_to_active, pad / 2 + r.poly_to_active)
    level = snap(max(max(n_top.values()) + clear, middle[1] + r.m1_space + landing))
    if level + clear > min(p_bottom.values()) + 1e-9:
        raise LayoutError(f"{name}: the rows leave no channel for the gate contacts at y={level:.3f}")

    row_frame(canvas, width)

    # diffusion
    n_gates = [(c_inv, n_width["inverter"]), (c_s, n_width["select"]), (c_a1_n, n_width["data"]),
               (c_a0_n, n_width["data"]), (c_sb, n_width["select"])] + [(x, n_width["output"]) for x in c_out]
    p_gates = [(c_inv, p_width["inverter"]), (c_s, p_width["select"]), (c_a0_p, p_width["data"]),
               (c_a1_p, p_width["data"]), (c_sb, p_width["select"])] + [(x, p_width["output"]) for x in c_out]
    _diffusion(canvas, "n", sb_drain, out_terms[-1], n_gates)
    _diffusion(canvas, "p", sb_drain, out_terms[-1], p_gates)

    # gates
    bottom = snap(NMOS_BOTTOM - r.gate_endcap)
    top = snap(PMOS_TOP + r.gate_endcap)
    for x in (c_inv, c_s, c_sb, *c_out):
        _poly(canvas, x, bottom, top)
    _poly(canvas, c_a1_n, bottom, level)
    _poly(canvas, c_a0_n, bottom, level)
    _poly(canvas, c_a0_p, level, top)
    _poly(canvas, c_a1_p, level, top)

    # rails beside the S gates and beside the SB gate
    inner_n = NMOS_BOTTOM + min(n_width["inverter"], n_width["select"]) - encl
    strap = _contacts(canvas, left_rail, contact_low, min(inner_n, level - landing - r.m1_space - endcap), "low")
    _to_rail(canvas, left_rail, strap)
    inner_p = PMOS_TOP - min(p_width["inverter"], p_width["select"]) + encl
    strap = _contacts(canvas, left_rail, max(inner_p, high_strap_bottom + endcap), contact_high, "high")
    _to_rail(canvas, left_rail, strap)
    inner_n = NMOS_BOTTOM + min(n_width["select"], n_width["output"]) - encl
    strap = _contacts(canvas, right_rail, contact_low, min(inner_n, middle[0] - r.m1_space - endcap), "low")
    _to_rail(canvas, right_rail, strap)
    inner_p = PMOS_TOP - min(p_width["select"], p_width["output"]) + encl
    strap = _contacts(canvas, right_rail, max(inner_p, level + landing + r.m1_space + endcap), contact_high, "high")
    _to_rail(canvas, right_rail, strap)

    # S: one pad joins the inverter gate and the select gate beside it
    poly_contact(canvas, left_rail, level, pad_x=(c_inv - half_gate, c_s + half_gate))
    s_pin = first_track(canvas, "S", sb_drain + half_wire + r.m1_space + pin_half)
    s_top = snap(level - landing + S_PIN_HEIGHT)
    if s_top > under_vdd[0] - r.m1_space + 1e-9:
        raise LayoutError(f"{name}: the S pin runs into the SB route at y={under_vdd[0]:.3f}")
    canvas.box("Metal1", left_rail, level - half_cont, s_pin, level + half_cont)
    signal_pin(canvas, "S", s_pin, level - landing, s_top)

    # SB: inverter drains, under the VDD contact, along the top of the P diffusion and down to the SB gate
    n_strap = contact_column(canvas, sb_drain, NMOS_BOTTOM, n_top["inverter"])
    p_strap = contact_column(canvas, sb_drain, p_bottom["inverter"], PMOS_TOP)
    _wire(canvas, sb_drain, n_strap[0], p_strap[1])
    rise = snap(left_rail + r.m1_width + r.m1_space)
    canvas.box("Metal1", sb_drain - half_wire, under_vdd[0], rise + half_wire, under_vdd[1])
    _wire(canvas, rise, under_vdd[0], top_track[1])
    canvas.box("Metal1", rise - half_wire, top_track[0], sb_drop + half_wire, top_track[1])
    _wire(canvas, sb_drop, level - landing, top_track[1])
    poly_contact(canvas, sb_drop, level, pad_x=(c_sb + half_gate - pad, c_sb + half_gate), upright=True)

    # A1 dips under the A0 contact, which sits on the poly that carries A0 across
    poly_contact(canvas, a1_low, level, pad_x=(c_a1_n + half_gate - pad, c_a1_n + half_gate), upright=True)
    a1_pin = nearest_track(a1_low)
    signal_pin(canvas, "A1", a1_pin, middle[0], level + landing)
    canvas.box("Metal1", a1_pin, middle[0], a1_high + half_wire, middle[1])
    _wire(canvas, a1_high, middle[0], level + landing)
    poly_contact(canvas, a1_high, level, pad_x=(c_a1_p - half_gate, c_a1_p - half_gate + pad), upright=True)
    poly_contact(canvas, a0_contact, level, pad_x=(c_a0_p - half_gate, c_a0_n + half_gate), upright=True)

    # XB: bottom of the N drain and bottom of the P drain, joined right of the crossing
    _contacts(canvas, xb_n, contact_low, min(n_top["data"] - encl, middle[0] - r.m1_space - endcap), "low")
    xb_low = snap(p_bottom["data"] + encl)
    xb_high = snap(top_track[0] - r.m1_space - endcap)
    if xb_low + r.cont > xb_high + 1e-9:
        raise LayoutError(f"{name}: a {p_width['data']} um data PMOS leaves no room for its XB contact under the "
                          f"SB track")
    p_strap = _contacts(canvas, xb_p, xb_low, xb_high, "low")
    canvas.box("Metal1", xb_n - half_wire, contact_low, link + half_wire, contact_low + r.cont)
    canvas.box("Metal1", xb_p - half_wire, xb_low, link + half_wire, xb_low + r.cont)
    _wire(canvas, link, contact_low, xb_low + r.cont)

    a0_pin = nearest_track(a0_contact)
    a0_bottom = snap(middle[1] + r.m1_space)
    a0_top = snap(p_strap[0] - r.m1_space)
    if a0_top < level + landing - 1e-9:
        raise LayoutError(f"{name}: the XB contact of a {p_width['data']} um PMOS comes down onto the A0 contact")
    signal_pin(canvas, "A0", a0_pin, a0_bottom, a0_top)

    # XB along the middle of the N diffusion, over the rail contact, to the output gates
    canvas.box("Metal1", link - half_wire, middle[0], xb_out + half_wire, middle[1])
    _wire(canvas, xb_out, middle[0], level + landing)
    poly_contact(canvas, xb_out, level, pad_x=(c_out[0] + half_gate - pad, c_out[0] + half_gate), upright=True)
    if fingers > 1:
        canvas.box("GatPoly", c_out[0], level - half_gate, c_out[-1], level + half_gate)

    # output drains and rails
    n_straps, p_straps, x_columns = [], [], []
    for index, x in enumerate(out_terms):
        n_straps.append(contact_column(canvas, x, NMOS_BOTTOM, n_top["output"]))
        p_straps.append(contact_column(canvas, x, p_bottom["output"], PMOS_TOP))
        if index % 2:
            _to_rail(canvas, x, n_straps[-1])
            _to_rail(canvas, x, p_straps[-1])
        else:
            x_columns.append(x)
            _wire(canvas, x, n_straps[-1][1], p_straps[-1][0])

    # X pin in the channel, right of the XB contact
    x_low = snap(max(strap[1] for strap in n_straps) + r.m1_space)
    x_high = snap(min(strap[0] for strap in p_straps) - r.m1_space)
    signal_pin(canvas, "X", x_pin, x_low, x_high)
    canvas.box("Metal1", x_columns[0], x_low, max(x_pin, x_columns[-1]), x_high)
    return canvas


def og_mux2_2():
    return mux2("og_mux2_2")


def _row_edges(name, n_width, p_width):
    """Top of each N group and bottom of each P group; every width must fit its row and carry a contact."""
    r = rules()
    least = r.cont + 2 * r.active_enclosure
    n_highest = snap(template.NWELL_BOTTOM - kit.rule("NW_d"))
    p_lowest = snap(template.NWELL_BOTTOM + kit.rule("NW_c"))
    n_top, p_bottom = {}, {}
    for kind, widths in (("NMOS", n_width), ("PMOS", p_width)):
        for group, value in widths.items():
            if value < least - 1e-9:
                raise LayoutError(f"{name}: a {value} um {group} {kind} is narrower than one contact ({least} um)")
    for group, value in n_width.items():
        n_top[group] = snap(NMOS_BOTTOM + value)
        if n_top[group] > n_highest + 1e-9:
            raise LayoutError(f"{name}: a {value} um {group} NMOS reaches above y={n_highest}")
    for group, value in p_width.items():
        p_bottom[group] = snap(PMOS_TOP - value)
        if p_bottom[group] < p_lowest - 1e-9:
            raise LayoutError(f"{name}: a {value} um {group} PMOS reaches below y={p_lowest}")
    return n_top, p_bottom


def _diffusion(canvas, kind, first, last, gates):
    """Activ of one row from the contact at x=first to the one at x=last, over gates [(x, width), ...].

    Between two gates the diffusion is as wide as the narrower device. A wider device keeps its
    width for the least drain extension past its gate, and the step must then clear the narrower
    gate's poly."""
    r = rules()
    half_gate = r.gate_length / 2
    reach = r.cont / 2 + r.active_enclosure

    def box(x1, x2, width):
        if kind == "n":
            canvas.box("Activ", x1, NMOS_BOTTOM, x2, NMOS_BOTTOM + width)
        else:
            canvas.box("Activ", x1, PMOS_TOP - width, x2, PMOS_TOP)

    box(first - reach, gates[0][0] - half_gate, gates[0][1])
    box(gates[-1][0] + half_gate, last + reach, gates[-1][1])
    for x, width in gates:
        box(x - half_gate, x + half_gate, width)
    for (x, width), (next_x, next_width) in zip(gates, gates[1:]):
        box(x + half_gate, next_x - half_gate, min(width, next_width))
        if abs(width - next_width) < 1e-9:
            continue
        gap = next_x - x - r.gate_length
        if gap < r.active_end + r.poly_to_active - 1e-9:
            raise LayoutError(f"{canvas.name}: gates at x={x:.3f} and x={next_x:.3f} are too close for a step "
                              f"from {width} to {next_width} um")
        if width > next_width:
            box(x - half_gate, x + half_gate + r.active_end, width)
        else:
            box(next_x - half_gate - r.active_end, next_x + half_gate, next_width)


def _contacts(canvas, x, low, high, anchor):
    """As many contacts at x as fit with their edges between y=low and y=high, packed against the
    anchor end ("low" or "high"), with their strap; returns the strap's (bottom, top)."""
    r = rules()
    if high - low < r.cont - 1e-9:
        raise LayoutError(f"{canvas.name}: no contact fits at x={x:.3f} between y={low:.3f} and y={high:.3f}")
    pitch = r.cont + r.cont_space
    count = 1 + int((high - low - r.cont) / pitch + 1e-9)
    span = count * pitch - r.cont_space
    start = low if anchor == "low" else high - span
    for index in range(count):
        bottom = start + index * pitch
        canvas.box("Cont", x - r.cont / 2, bottom, x + r.cont / 2, bottom + r.cont)
    strap = (snap(start - r.m1_endcap), snap(start + span + r.m1_endcap))
    _wire(canvas, x, *strap)
    return strap


def _to_rail(canvas, x, strap):
    """Metal1 from a rail contact's strap to its rail, down for an N strap and up for a P strap."""
    if strap[1] < template.ROW_HEIGHT / 2:
        _wire(canvas, x, 0.0, strap[1])
    else:
        _wire(canvas, x, strap[0], template.ROW_HEIGHT)


def _wire(canvas, x, y1, y2):
    half = rules().m1_width / 2
    canvas.box("Metal1", x - half, min(y1, y2), x + half, max(y1, y2))


def _poly(canvas, x, y1, y2):
    half = rules().gate_length / 2
    canvas.box("GatPoly", x - half, min(y1, y2), x + half, max(y1, y2))


GENERATORS = {"og_mux2_2": og_mux2_2}

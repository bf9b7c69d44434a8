"""Drawing kernel shared by every cell generator: devices, contacts, wires and the row template."""

import math

import klayout.db as db

from layout import kit, template

DBU = 0.001
GRID = 0.005

# Inner shapes keep this far from the cell's sides, so that any neighbour abuts cleanly in any flip
SIDE_MARGIN = 0.12

# Lowest N active and highest P active; nearer the tap strips pSD.j and pSD.i fail
NMOS_BOTTOM = 0.48
PMOS_TOP = 3.30


class LayoutError(RuntimeError):
    pass


def snap(value):
    """Round um to the 5 nm manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


class Rules:
    """Rule values used by the generators, read by name from the kit's rule table."""

    def __init__(self):
        r = kit.rule
        self.gate_length = r("Gat_a")
        self.gate_space = r("Gat_b")
        self.gate_endcap = r("Gat_c")
        self.poly_to_active = r("Gat_d")
        self.active_space = r("Act_b")
        self.active_end = r("Act_c")
        self.cont = r("Cnt_a")
        self.cont_space = r("Cnt_b")
        self.active_enclosure = r("Cnt_c")
        self.poly_enclosure = r("Cnt_d")
        self.poly_cont_to_active = r("Cnt_e")
        self.cont_to_gate = r("Cnt_f")
        self.m1_width = r("M1_a")
        self.m1_space = r("M1_b")
        self.m1_endcap = r("M1_c1")
        self.via1 = r("V1_a")
        self.via1_enclosure = r("V1_c")
        self.via1_endcap = r("V1_c1")
        self.psd_enclosure = r("pSD_c")

    @property
    def contacted_gap(self):
        """Diffusion between two gates that carries a contact."""
        return self.cont_to_gate * 2 + self.cont

    @property
    def contacted_end(self):
        """Diffusion past the last gate that carries a contact."""
        return self.cont_to_gate + self.cont + self.active_enclosure


RULES = None


def rules():
    global RULES
    if RULES is None:
        RULES = Rules()
    return RULES


class Canvas:
    """One GDS top cell drawn in um on the kit's layers."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.layers = {}
        self.pins = []

    def layer(self, name):
        if name not in self.layers:
            number, datatype = kit.layer(name)
            self.layers[name] = self.layout.layer(number, datatype)
        return self.layers[name]

    def box(self, name, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if right - left <= 0 or top - bottom <= 0:
            raise LayoutError(f"{self.name}: empty {name} box ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self.layer(name)).insert(db.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def text(self, name, label, x, y):
        self.cell.shapes(self.layer(name)).insert(db.DText(label, snap(x), snap(y)))

    def pin(self, net, x1, y1, x2, y2):
        """A Metal1 pin: drawn metal, the pin purpose and a label in the top cell."""
        self.box("Metal1", x1, y1, x2, y2)
        self.box("Metal1.pin", x1, y1, x2, y2)
        self.text("Metal1.text", net, (x1 + x2) / 2, (y1 + y2) / 2)
        self.pins.append(net)

    def save(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)


def gate_edges(x, length):
    """Left and right edge of a gate centred at x; a longer gate grows to the right, on grid."""
    left = snap(x - rules().gate_length / 2)
    return left, snap(left + length)


def contact_count(length, rules_):
    """How many contacts fit in a line of the given length, with enclosure at both ends."""
    usable = length - 2 * rules_.active_enclosure
    if usable < rules_.cont - 1e-9:
        return 0
    return 1 + int(math.floor((usable - rules_.cont) / (rules_.cont + rules_.cont_space) + 1e-9))


def contact_column(canvas, x, y1, y2):
    """A column of contacts centred on x between y1 and y2 (an Activ span), with a Metal1 strap.

    Returns the strap's (bottom, top)."""
    r = rules()
    count = contact_count(y2 - y1, r)
    if count == 0:
        raise LayoutError(f"{canvas.name}: no contact fits between y={y1} and y={y2}")
    pitch = r.cont + r.cont_space
    span = count * r.cont + (count - 1) * r.cont_space
    start = (y1 + y2) / 2 - span / 2
    half = r.cont / 2
    for index in range(count):
        bottom = start + index * pitch
        canvas.box("Cont", x - half, bottom, x + half, bottom + r.cont)
    bottom, top = strap_span(y1, y2)
    canvas.box("Metal1", x - r.m1_width / 2, bottom, x + r.m1_width / 2, top)
    return bottom, top


def strap_span(y1, y2):
    """Bottom and top of the Metal1 strap that contact_column draws over an Activ span, without drawing it."""
    r = rules()
    count = contact_count(y2 - y1, r)
    span = count * r.cont + (count - 1) * r.cont_space
    start = (y1 + y2) / 2 - span / 2
    return snap(start - r.m1_endcap), snap(start + span + r.m1_endcap)


def poly_contact(canvas, x, y, *, pad_x=None, upright=False):
    """Contact on GatPoly centred at (x, y) with its poly pad and a Metal1 landing.

    pad_x, if given, is the (left, right) extent of the poly pad; it must enclose the contact.
    The landing's end caps lie along x, or along y when upright, for a landing hemmed in at its sides."""
    r = rules()
    half = r.cont / 2
    encl = r.poly_enclosure
    left, right = pad_x if pad_x else (x - half - encl, x + half + encl)
    if left > x - half - encl + 1e-9 or right < x + half + encl - 1e-9:
        raise LayoutError(f"{canvas.name}: poly pad at x={x} does not enclose its contact")
    canvas.box("GatPoly", left, y - half - encl, right, y + half + encl)
    canvas.box("Cont", x - half, y - half, x + half, y + half)
    if upright:
        canvas.box("Metal1", x - r.m1_width / 2, y - half - r.m1_endcap, x + r.m1_width / 2, y + half + r.m1_endcap)
    else:
        canvas.box("Metal1", x - half - r.m1_endcap, y - half, x + half + r.m1_endcap, y + half)


class Strip:
    """MOS devices on one Activ strip: terminals and gates from left to right.

    items alternates terminals and gates, starting and ending with a terminal:
    ("t", net, contacted[, [contact x, ...]]) and ("g", net, x_centre[, length]).
    Gate lengths default to Gat.a; a contacted terminal between gates gets one centred column
    unless its contact places are given."""

    def __init__(self, kind, bottom, top, items):
        if kind not in ("n", "p"):
            raise LayoutError(f"device kind {kind!r} is neither n nor p")
        self.kind = kind
        self.bottom = bottom
        self.top = top
        self.items = items
        self.terminals = {}
        self.gates = []

    def draw(self, canvas, *, left_contact=None, right_contact=None):
        """Draws Activ, gates (over Activ with end caps) and contacts.

        Returns {terminal index: x of its contact column}. left_contact and right_contact
        move the end terminals' contact columns outward from their least distance."""
        r = rules()
        gates = [item for item in self.items if item[0] == "g"]
        terms = [item for item in self.items if item[0] == "t"]
        if len(terms) != len(gates) + 1 or self.items[0][0] != "t" or self.items[-1][0] != "t":
            raise LayoutError(f"{canvas.name}: a strip must alternate terminals and gates")
        if not (terms[0][2] and terms[-1][2]):
            raise LayoutError(f"{canvas.name}: a strip must end in contacted terminals")

        half = r.cont / 2
        edges = [gate_edges(gate[2], gate[3] if len(gate) > 3 else r.gate_length) for gate in gates]
        left_x = edges[0][0] - r.cont_to_gate - half
        right_x = edges[-1][1] + r.cont_to_gate + half
        if left_contact is not None:
            if left_contact > left_x + 1e-9:
                raise LayoutError(f"{canvas.name}: left contact at {left_contact} is too near its gate")
            left_x = left_contact
        if right_contact is not None:
            if right_contact < right_x - 1e-9:
                raise LayoutError(f"{canvas.name}: right contact at {right_contact} is too near its gate")
            right_x = right_contact
        active_left = left_x - half - r.active_enclosure
        active_right = right_x + half + r.active_enclosure
        canvas.box("Activ", active_left, self.bottom, active_right, self.top)
        self.left, self.right = snap(active_left), snap(active_right)

        columns = {0: left_x, len(terms) - 1: right_x}
        for index in range(1, len(terms) - 1):
            before, after = gates[index - 1], gates[index]
            gap = edges[index][0] - edges[index - 1][1]
            need = r.contacted_gap if terms[index][2] else r.gate_space
            if gap < need - 1e-9:
                raise LayoutError(
                    f"{canvas.name}: {terms[index][1]} between gates {before[1]} and {after[1]} "
                    f"is {gap:.3f} um wide, less than {need:.3f}")
            if terms[index][2]:
                low = edges[index - 1][1] + r.cont_to_gate + half
                high = edges[index][0] - r.cont_to_gate - half
                places = terms[index][3] if len(terms[index]) > 3 else [(low + high) / 2]
                for x in places:
                    if x < low - 1e-9 or x > high + 1e-9:
                        raise LayoutError(f"{canvas.name}: contact of {terms[index][1]} at x={x} is too near a gate")
                columns[index] = places
        for index, places in columns.items():
            places = places if isinstance(places, list) else [places]
            for x in places:
                contact_column(canvas, x, self.bottom, self.top)
            self.terminals[index] = (terms[index][1], [snap(x) for x in places])

        for gate in gates:
            length = gate[3] if len(gate) > 3 else r.gate_length
            self.gates.append((gate[1], snap(gate[2]), length))
        return self.terminals

    def gate_poly(self, canvas, index, y1, y2):
        """Poly of one gate from y1 to y2; the span must cover the Activ with its end caps."""
        r = rules()
        net, x, length = self.gates[index]
        low, high = min(y1, y2), max(y1, y2)
        if low > self.bottom - r.gate_endcap + 1e-9 or high < self.top + r.gate_endcap - 1e-9:
            raise LayoutError(f"{canvas.name}: gate {net} at x={x} lacks its end caps")
        left, right = gate_edges(x, length)
        canvas.box("GatPoly", left, low, right, high)

    def junctions(self):
        """Each gate's device with the drain and source diffusion beside it, as Magic extracts them.

        Returns [(gate net, (left net, area, perimeter), (right net, area, perimeter))] in um^2 and um,
        where a diffusion between two gates is shared equally by both devices."""
        if not self.gates:
            raise LayoutError("strip is not drawn yet")
        terms = [item for item in self.items if item[0] == "t"]
        edges = [gate_edges(x, length) for _, x, length in self.gates]
        bounds = [self.left] + [edge for pair in edges for edge in pair] + [self.right]
        width = self.top - self.bottom
        shares = []
        for index, term in enumerate(terms):
            span = bounds[2 * index + 1] - bounds[2 * index]
            if span <= 0:
                raise LayoutError(f"diffusion of {term[1]} has no length")
            users = (index > 0) + (index < len(terms) - 1)
            shares.append((term[1], span * width / users, 2 * (span + width) / users))
        return [(net, shares[index], shares[index + 1]) for index, (net, _, _) in enumerate(self.gates)]

    def terminal_x(self, net):
        found = [x for name, places in self.terminals.values() if name == net for x in places]
        if not found:
            raise LayoutError(f"strip has no contacted terminal {net}")
        return found


def row_frame(canvas, width):
    """Boundary, rails, taps, NWell and pSD of a row cell of the given width in um."""
    t = template
    sites = width / t.SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6:
        raise LayoutError(f"{canvas.name}: width {width} is not a whole number of {t.SITE_WIDTH} um sites")
    r = rules()
    canvas.box("prBoundary.boundary", 0, 0, width, t.ROW_HEIGHT)
    canvas.box("NWell", -t.NWELL_OVERHANG, t.NWELL_BOTTOM, width + t.NWELL_OVERHANG, t.NWELL_TOP)
    canvas.box("pSD", -t.PSD_OVERHANG, t.PSD_BOTTOM, width + t.PSD_OVERHANG, t.PSD_TOP)
    canvas.box("pSD", -t.PSD_OVERHANG, t.VSS_TAP_PSD[0], width + t.PSD_OVERHANG, t.VSS_TAP_PSD[1])
    canvas.box("Activ", 0, t.VSS_TAP[0], width, t.VSS_TAP[1])
    canvas.box("Activ", 0, t.VDD_TAP[0], width, t.VDD_TAP[1])
    half = r.cont / 2
    x = t.TAP_CONTACT_FIRST
    while x < width:
        for y in (0.0, t.ROW_HEIGHT):
            canvas.box("Cont", x - half, y - half, x + half, y + half)
        x = snap(x + t.TAP_CONTACT_PITCH)
    canvas.pin("VSS", 0, t.VSS_RAIL[0], width, t.VSS_RAIL[1])
    canvas.pin("VDD", 0, t.VDD_RAIL[0], width, t.VDD_RAIL[1])


def rail_straps(canvas, strips):
    """Metal1 from each VSS contact column of the N strips down to the rail, and from each VDD column up."""
    half = rules().m1_width / 2
    for strip in strips:
        if strip.kind == "n":
            for x in strip.terminal_x("VSS"):
                canvas.box("Metal1", x - half, 0.0, x + half, strip.bottom + 0.2)
        else:
            for x in strip.terminal_x("VDD"):
                canvas.box("Metal1", x - half, strip.top - 0.2, x + half, template.ROW_HEIGHT)


def output_inverter(canvas, gates, gate_net, out_net, n_width, p_width):
    """Two-finger output inverter, one strip a row, drains shared in the middle; returns the N and P strips."""
    strips = []
    for kind, bottom, top, rail in (("n", NMOS_BOTTOM, snap(NMOS_BOTTOM + n_width), "VSS"),
                                    ("p", snap(PMOS_TOP - p_width), PMOS_TOP, "VDD")):
        strip = Strip(kind, bottom, top, [
            ("t", rail, True), ("g", gate_net, gates[0]), ("t", out_net, True), ("g", gate_net, gates[1]),
            ("t", rail, True)])
        strip.draw(canvas)
        strips.append(strip)
    return strips


def on_track(x):
    """Whether x lies on the router's 0.48 um grid."""
    return abs(x / template.SITE_WIDTH - round(x / template.SITE_WIDTH)) < 1e-6


def nearest_track(x):
    return snap(round(x / template.SITE_WIDTH) * template.SITE_WIDTH)


def whole_sites(width):
    """The least width of whole sites that holds width."""
    pitch = round(template.SITE_WIDTH * 1000)
    return snap(-(-round(width * 1000) // pitch) * pitch / 1000)


def first_track(canvas, net, low, high=None):
    """The first routing track at or right of low; it must not lie past high."""
    pitch = template.SITE_WIDTH
    x = snap(math.ceil(low / pitch - 1e-6) * pitch)
    if high is not None and x > high + 1e-9:
        raise LayoutError(f"{canvas.name}: no routing track for pin {net} between x={low:.3f} and x={high:.3f}")
    return x


def pin_half_width():
    """Half the width of a signal pin: one Via1 with its end caps."""
    r = rules()
    return snap((r.via1 + 2 * r.via1_endcap) / 2)


def signal_pin(canvas, net, x, y1, y2):
    """A signal pin: a Metal1 bar centred on the routing grid at x, wide enough for one Via1."""
    if not on_track(x):
        raise LayoutError(f"{canvas.name}: pin {net} at x={x} is off the {template.SITE_WIDTH} um grid")
    half = pin_half_width()
    if y2 - y1 < 2 * half - 1e-9:
        raise LayoutError(f"{canvas.name}: pin {net} is shorter than one Via1 with its end caps")
    canvas.pin(net, x - half, y1, x + half, y2)

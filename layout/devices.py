# SG13G2 drawing primitives

import math
from dataclasses import dataclass, field

import klayout.db as db

# Layers (GDS layer, datatype), from the kit's sg13g2.lyp and layers_def.drc
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
PR_BOUNDARY = (189, 4)

METALS = {
    1: (METAL1, METAL1_PIN, METAL1_TEXT),
    2: (METAL2, METAL2_PIN, METAL2_TEXT),
    3: (METAL3, METAL3_PIN, METAL3_TEXT),
}
VIAS = {1: VIA1, 2: VIA2}

# Rules in um, named after the kit's DRC deck (rule_decks/sg13g2_tech_default.json)
DBU = 0.001
GRID = 0.005
NW_A = 0.62
NW_C = 0.31
NW_D = 0.31
NW_E = 0.24
NW_F = 0.24
ACT_A = 0.15
ACT_B = 0.21
ACT_D = 0.122
GAT_A = 0.13
GAT_B = 0.18
GAT_C = 0.18
GAT_D = 0.07
GAT_E = 0.09
PSD_A = 0.31
PSD_B = 0.31
PSD_C = 0.18
PSD_C1 = 0.03
PSD_D = 0.18
PSD_D1 = 0.03
PSD_I = 0.30
PSD_J = 0.30
CNT_A = 0.16
CNT_B = 0.18
CNT_C = 0.07
CNT_D = 0.07
CNT_E = 0.14
CNT_F = 0.11
M1_A = 0.16
M1_B = 0.18
M1_C1 = 0.05
M1_D = 0.09
V1_A = 0.19
V1_B = 0.22
V1_C = 0.01
V1_C1 = 0.05
M2_A = 0.20
M2_B = 0.21
M2_C = 0.005
M2_C1 = 0.05
M2_D = 0.144
VN_A = 0.19
VN_B = 0.22
VN_C = 0.005
VN_C1 = 0.05
MN_A = 0.20
MN_B = 0.21
MN_C = 0.005
MN_C1 = 0.05

# Drawn channel lengths. Gat.a sets the least, and the longest is the project's own bound on the search.
LEAST_LENGTH = GAT_A
MOST_LENGTH = 0.50

# Derived sizes
CONTACTED = CNT_A + 2 * CNT_C       # least Activ or GatPoly across a contact
POLY_PAD = CNT_A + 2 * CNT_D
CONTACT_PITCH = CNT_A + CNT_B

# Cut size, and enclosures by the metal below and above (side, endcap), for each via level
VIA_RULES = {
    1: (V1_A, (V1_C, V1_C1), (M2_C, M2_C1)),
    2: (VN_A, (VN_C, VN_C1), (MN_C, MN_C1)),
}
METAL_WIDTH = {1: M1_A, 2: M2_A, 3: MN_A}


def units(value):
    """Database units of a length in um, which must lie on the manufacturing grid."""
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{value:.6g} um is off the {GRID * 1000:.0f} nm grid")
    return round(steps) * round(GRID / DBU)


def on_grid(value):
    steps = value / GRID
    return abs(steps - round(steps)) <= 1e-6


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def check_length(name, length):
    """Refuse a channel length that is off the grid or outside the drawn range."""
    if not on_grid(length):
        raise ValueError(f"{name} has l={length:.6g}u, off the {GRID * 1000:.0f} nm grid")
    if not LEAST_LENGTH - 1e-9 <= length <= MOST_LENGTH + 1e-9:
        raise ValueError(f"{name} has l={length:.6g}u, outside the drawn range {LEAST_LENGTH:g} to {MOST_LENGTH:g} um")


class Canvas:
    """One cell drawn in um. A mirrored view draws the same shapes reflected about a vertical axis."""

    def __init__(self, layout, cell, axis=None):
        self.layout = layout
        self.cell = cell
        self.axis = axis

    @classmethod
    def new(cls, name):
        layout = db.Layout()
        layout.dbu = DBU
        return cls(layout, layout.create_cell(name))

    def mirrored(self, axis):
        return Canvas(self.layout, self.cell, axis)

    def x(self, value):
        return value if self.axis is None else 2 * self.axis - value

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, left, bottom, right, top):
        left, right = sorted((self.x(left), self.x(right)))
        if right - left < GRID / 2 or top - bottom < GRID / 2:
            raise ValueError(f"empty box on {spec}: {left}, {bottom}, {right}, {top}")
        shape = db.Box(units(left), units(bottom), units(right), units(top))
        self.cell.shapes(self.layer(spec)).insert(shape)
        return shape

    def text(self, spec, string, x, y):
        self.cell.shapes(self.layer(spec)).insert(db.Text(string, db.Trans(units(self.x(x)), units(y))))

    def pin(self, metal, string, left, bottom, right, top):
        """A pin shape with its text at the centre, snapped to the grid."""
        _, pin, text = METALS[metal]
        self.box(pin, left, bottom, right, top)
        self.text(text, string, round((left + right) / 2 / GRID) * GRID, round((bottom + top) / 2 / GRID) * GRID)

    def label(self, metal, string, x, y):
        self.text(METALS[metal][2], string, x, y)

    def write(self, path):
        self.layout.write(str(path))


# Cuts and pads

def contact(canvas, x, y):
    half = CNT_A / 2
    canvas.box(CONT, x - half, y - half, x + half, y + half)


def via(canvas, level, x, y, lower_vertical=True, upper_vertical=False):
    """A via cut centred at (x, y) with its lower and upper metal pads, each with endcaps along its wire."""
    size, lower, upper = VIA_RULES[level]
    half = size / 2
    canvas.box(VIAS[level], x - half, y - half, x + half, y + half)
    for metal, (side, end), vertical in ((level, lower, lower_vertical), (level + 1, upper, upper_vertical)):
        across, along = half + side, half + end
        if vertical:
            canvas.box(METALS[metal][0], x - across, y - along, x + across, y + along)
        else:
            canvas.box(METALS[metal][0], x - along, y - across, x + along, y + across)


def poly_contact(canvas, x, y, via_above=False):
    """A GatPoly pad with one contact and its Metal1 cover, optionally with Via1 stacked on top."""
    half = POLY_PAD / 2
    canvas.box(GATPOLY, x - half, y - half, x + half, y + half)
    contact(canvas, x, y)
    if via_above:
        via(canvas, 1, x, y)
    else:
        canvas.box(METAL1, x - CNT_A / 2, y - CNT_A / 2 - M1_C1, x + CNT_A / 2, y + CNT_A / 2 + M1_C1)


def least_length(width, area):
    """Length of a pad of the given width that meets a minimum area rule, on the grid."""
    return math.ceil(area / width / GRID - 1e-6) * GRID


def wire(canvas, metal, x1, y1, x2, y2, width=None):
    """A straight horizontal or vertical wire between two centre points, square-ended at the points."""
    width = width or METAL_WIDTH[metal]
    half = width / 2
    layer = METALS[metal][0] if isinstance(metal, int) else metal
    if y1 == y2:
        canvas.box(layer, min(x1, x2), y1 - half, max(x1, x2), y1 + half)
    elif x1 == x2:
        canvas.box(layer, x1 - half, min(y1, y2), x1 + half, max(y1, y2))
    else:
        raise ValueError("wires run horizontally or vertically")


# Transistor strips

@dataclass
class Gate:
    name: str
    width: float
    length: float
    left: float = 0.0

    @property
    def right(self):
        return self.left + self.length

    @property
    def centre(self):
        return self.left + self.length / 2

    @property
    def pad(self):
        """Centre of a gate contact column, on the grid. An odd length puts the channel's centre between grid points,
        and the column then sits 2.5 nm to its left."""
        return snap_down(self.centre)


@dataclass
class Diffusion:
    net: str
    before: float = None    # contact to the gate on its left
    after: float = None     # contact to the gate on its right
    contacts: int = 1
    anchor: str = "edge"    # contacts start from the strip's aligned edge, or from the far one
    least_height: float = 0.0
    left: float = 0.0
    right: float = 0.0
    height: float = 0.0
    centre: float = 0.0
    contact_ys: list = field(default_factory=list)


@dataclass
class Strip:
    kind: str
    items: list
    edge: float
    align: str

    def band(self, height):
        return (self.edge, self.edge + height) if self.align == "bottom" else (self.edge - height, self.edge)

    @property
    def gates(self):
        return [item for item in self.items if isinstance(item, Gate)]

    @property
    def diffusions(self):
        return [item for item in self.items if isinstance(item, Diffusion)]

    @property
    def left(self):
        return self.items[0].left

    @property
    def right(self):
        return self.items[-1].right

    def gate_band(self, gate):
        return self.band(gate.width)

    @property
    def implant(self):
        """The pSD box of a PMOS strip, enclosing P+ Activ (pSD.c) and each gate (pSD.i)."""
        low, high = self.band(max(diffusion.height for diffusion in self.diffusions))
        return self.left - PSD_C, low - PSD_I, self.right + PSD_C, high + PSD_I


def _stepped(diffusion, gate):
    return gate is not None and diffusion.height > gate.width + 1e-9


def _clearance(diffusion, gate, given):
    """Contact to gate: Cnt.f, or Gat.d plus Cnt.c where the Activ widens beside the gate."""
    if gate is None:
        return CNT_C
    least = GAT_D + CNT_C if _stepped(diffusion, gate) else CNT_F
    if given is None:
        return least
    if given < least - 1e-9:
        raise ValueError(f"contact of {diffusion.net} lies {given} um from gate {gate.name}, less than {least} um")
    return given


def strip(canvas, kind, left, edge, align, items):
    """Draw a row of transistors that share diffusions: Activ, GatPoly over the channel with its end caps,
    contacts and their Metal1 covers, and pSD for a PMOS strip. Items alternate Diffusion, Gate, ..., Diffusion.
    align="bottom" grows the strip up from edge, "top" grows it down."""
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"unknown transistor kind {kind}")
    if len(items) % 2 == 0 or not all(isinstance(item, Diffusion if index % 2 == 0 else Gate)
                                      for index, item in enumerate(items)):
        raise ValueError("a strip alternates diffusions and gates, starting and ending with a diffusion")
    for gate in items[1::2]:
        check_length(gate.name or "gate", gate.length)
    result = Strip(kind, items, edge, align)

    # Size each diffusion
    for index, diffusion in enumerate(result.diffusions):
        neighbours = [gate.width for gate in (items[2 * index - 1] if index else None,
                                              items[2 * index + 1] if 2 * index + 1 < len(items) else None) if gate]
        diffusion.height = max([CONTACTED if diffusion.contacts else ACT_A, diffusion.least_height, *neighbours])

    # Place along x
    cursor = left
    for index, item in enumerate(items):
        if isinstance(item, Gate):
            item.left = cursor
            cursor = item.right
            continue
        before = items[index - 1] if index else None
        after = items[index + 1] if index + 1 < len(items) else None
        item.left = cursor
        if item.contacts:
            start = cursor + _clearance(item, before, item.before)
            item.centre = start + CNT_A / 2
            cursor = start + CNT_A + _clearance(item, after, item.after)
        else:
            cursor += max(ACT_A, GAT_B)
        item.right = cursor

    # Activ, widened away from a narrower gate by Gat.d
    for index, item in enumerate(items):
        if isinstance(item, Diffusion):
            before = items[index - 1] if index else None
            after = items[index + 1] if index + 1 < len(items) else None
            low, high = result.band(item.height)
            canvas.box(ACTIV, item.left + (GAT_D if _stepped(item, before) else 0), low,
                       item.right - (GAT_D if _stepped(item, after) else 0), high)
        else:
            low, high = result.band(item.width)
            canvas.box(ACTIV, item.left - (GAT_D if _stepped(items[index - 1], item) else 0), low,
                       item.right + (GAT_D if _stepped(items[index + 1], item) else 0), high)
            canvas.box(GATPOLY, item.left, low - GAT_C, item.right, high + GAT_C)

    # Contacts, in a column from the chosen edge, each covered by Metal1
    for diffusion in result.diffusions:
        low, high = result.band(diffusion.height)
        room = int((high - low - 2 * CNT_C - CNT_A) / CONTACT_PITCH + 1e-9) + 1
        count = min(diffusion.contacts, room)
        ys = [low + CNT_C + CNT_A / 2 + step * CONTACT_PITCH for step in range(count)]
        if (diffusion.anchor == "far") == (align == "bottom"):
            ys = [low + high - y for y in ys]
        diffusion.contact_ys = sorted(ys)
        for y in diffusion.contact_ys:
            contact(canvas, diffusion.centre, y)
        if diffusion.contact_ys:
            canvas.box(METAL1, diffusion.centre - CNT_A / 2, diffusion.contact_ys[0] - CNT_A / 2 - M1_C1,
                       diffusion.centre + CNT_A / 2, diffusion.contact_ys[-1] + CNT_A / 2 + M1_C1)

    # pSD over a PMOS strip
    if kind == "pmos":
        canvas.box(PSD, *result.implant)
    return result


def transistor(canvas, kind, left, edge, width, length, name="", source="S", drain="D", align="bottom"):
    """A single transistor with contacted source and drain."""
    return strip(canvas, kind, left, edge, align, [Diffusion(source), Gate(name, width, length), Diffusion(drain)])


# Ties

def tap(canvas, kind, left, bottom, right, top):
    """A substrate tie (ptap, P+ in pSD) or an NWell tie (ntap, N+) with a row of contacts under Metal1.
    An ntap needs NWell around it by NW.e, which the caller draws with the rest of the well."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown tie {kind}")
    if top - bottom < CONTACTED - 1e-9 or right - left < CONTACTED - 1e-9:
        raise ValueError(f"a {kind} needs {CONTACTED} um of Activ across a contact")
    canvas.box(ACTIV, left, bottom, right, top)
    if kind == "ptap":
        canvas.box(PSD, left - PSD_C1, bottom - PSD_C1, right + PSD_C1, top + PSD_C1)
    y = round((bottom + top) / 2 / GRID) * GRID
    count = int((right - left - 2 * CNT_C - CNT_A) / CONTACT_PITCH + 1e-9) + 1
    span = (count - 1) * CONTACT_PITCH + CNT_A
    start = left + round((right - left - span) / 2 / GRID) * GRID
    for step in range(count):
        contact(canvas, start + CNT_A / 2 + step * CONTACT_PITCH, y)
    canvas.box(METAL1, start - M1_C1, y - CNT_A / 2, start + span + M1_C1, y + CNT_A / 2)
    return y

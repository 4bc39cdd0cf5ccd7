"""Small GDS cases for the spacing script"""

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)

# Piece of diffusion with one contact, and the transistor drawn beside it when gated
WIDTH = 0.60
HEIGHT = 0.45
CONTACT = 0.16
COVER = 0.05
GATE = 0.13
ENDCAP = 0.18
FAR_DIFFUSION = 0.45

# Default rows: each hardened pair of nets side by side
ROWS = [("Q", "S0", 2.0), ("nb", "nd", 2.0), ("QB", "S1", 2.0), ("na", "nc", 2.0)]


def units(value):
    return round(value * 1000)


class Case:
    def __init__(self, name="rhsp16t"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, spec, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*spec)).insert(db.Box(units(left), units(bottom), units(right), units(top)))

    def label(self, net, x, y):
        self.cell.shapes(self.layout.layer(*METAL1_TEXT)).insert(db.Text(net, db.Trans(units(x), units(y))))

    def contact(self, x, y, net=None):
        half = CONTACT / 2
        self.box(CONT, x - half, y - half, x + half, y + half)
        self.box(METAL1, x - half, y - half - COVER, x + half, y + half + COVER)
        if net:
            self.label(net, x, y)

    def piece(self, net, left, bottom, gate=None, label=True):
        """Diffusion of the net at (left, bottom), optionally with a gate and a far diffusion on one side."""
        self.box(ACTIV, left, bottom, left + WIDTH, bottom + HEIGHT)
        self.contact(left + WIDTH / 2, bottom + HEIGHT / 2, net if label else None)
        if gate is None:
            return
        if gate == "left":
            gate_left = left - GATE
            far_left = gate_left - FAR_DIFFUSION
        else:
            gate_left = left + WIDTH
            far_left = gate_left + GATE
        self.box(ACTIV, gate_left, bottom, gate_left + GATE, bottom + HEIGHT)
        self.box(GATPOLY, gate_left, bottom - ENDCAP, gate_left + GATE, bottom + HEIGHT + ENDCAP)
        self.box(ACTIV, far_left, bottom, far_left + FAR_DIFFUSION, bottom + HEIGHT)
        self.contact(far_left + FAR_DIFFUSION / 2, bottom + HEIGHT / 2)

    def stub(self, net, x, y):
        """Metal1 with a label and nothing under it."""
        self.box(METAL1, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.label(net, x, y)

    def write(self, path):
        self.layout.write(str(path))
        return path


def rows(path, rows=ROWS, gated=(), unlabelled=(), bare=(), shorted=None, rises=None):
    """Each row holds two pieces, the second one `gap` um right of the first. A rise lifts the second piece
    that far above the first one's top, for a corner-to-corner distance. Gated nets get a transistor on
    the side away from their partner. Unlabelled nets lose their label, bare ones keep only a labelled
    Metal1 stub, and a shorted pair of nets is bridged in Metal2."""
    rises = rises or {}
    case = Case()
    reach = max(gap + rises.get(first, 0.0) for first, _, gap in rows)
    pitch = 2 * HEIGHT + reach + 1.0
    centres = {}
    for index, (first, second, gap) in enumerate(rows):
        bottom = index * pitch
        second_bottom = bottom + (HEIGHT + rises[first] if first in rises else 0.0)
        for net, left, low, side in ((first, 0.0, bottom, "left"), (second, WIDTH + gap, second_bottom, "right")):
            if net in bare:
                case.stub(net, left + WIDTH / 2, low + HEIGHT / 2)
            else:
                case.piece(net, left, low, gate=side if net in gated else None, label=net not in unlabelled)
            centres[net] = (left + WIDTH / 2, low + HEIGHT / 2)

    # Bridge the shorted pair above the rows, in Metal2 so that it crosses other nets' Metal1 freely
    if shorted:
        top = len(rows) * pitch
        ends = [centres[net] for net in shorted]
        for x, y in ends:
            case.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            case.box(METAL2, x - 0.1, y - 0.1, x + 0.1, top + 0.1)
        case.box(METAL2, min(x for x, _ in ends) - 0.1, top - 0.1, max(x for x, _ in ends) + 0.1, top + 0.1)
    return case.write(path)


def gate_between(path):
    """Q and S0 as the two sides of one transistor, so only the gate length lies between them."""
    case = Case()
    case.piece("Q", 0.0, 0.0)
    case.box(ACTIV, WIDTH, 0.0, WIDTH + GATE, HEIGHT)
    case.box(GATPOLY, WIDTH, -ENDCAP, WIDTH + GATE, HEIGHT + ENDCAP)
    case.piece("S0", WIDTH + GATE, 0.0)
    for index, (first, second, gap) in enumerate(ROWS[1:], start=1):
        case.piece(first, 0.0, index * 4.0)
        case.piece(second, WIDTH + gap, index * 4.0)
    return case.write(path)


def top_cells(path, count):
    """The default rows in the first of `count` top cells, or no cell at all."""
    if count == 0:
        layout = db.Layout()
        layout.write(str(path))
        return path
    rows(path)
    layout = db.Layout()
    layout.read(str(path))
    for index in range(1, count):
        layout.create_cell(f"spare{index}")
    layout.write(str(path))
    return path


def garbled(path, kind):
    """A GDS cut short, or bytes that are no stream format."""
    if kind == "truncated":
        rows(path)
        data = path.read_bytes()
        path.write_bytes(data[: len(data) // 2])
    else:
        path.write_bytes(b"rhsp16t spacing case\n" * 20)
    return path


def netlist(path, nets, cell="rhsp16t"):
    """An extracted netlist of the cell, each net split into two parasitic pieces as with rc."""
    lines = [f"* {cell}, as extracted", f".subckt {cell} BL BLB WL WWL VDD VSS"]
    for index, net in enumerate(nets):
        lines.append(f"R{index} {net.lower()}__label{index}xt0 {net.lower()}__label{index}xt1 12.5")
        lines.append(f"C{index} {net}__label{index}xt0 VSS 0.05f")
    lines.append(f".ends {cell}")
    path.write_text("\n".join(lines) + "\n")
    return path

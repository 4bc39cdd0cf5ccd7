# Hardened diffusion spacing

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

# Figures and the label sets they measure, one side against the other
PAIRS = {
    "q_s0_um": (("Q", "nb"), ("S0", "nd")),
    "qb_s1_um": (("QB", "na"), ("S1", "nc")),
}

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)

# Drawing, pin and text layers of each metal
METALS = {
    1: ((8, 0), (8, 2), (8, 25)),
    2: ((10, 0), (10, 2), (10, 25)),
    3: ((30, 0), (30, 2), (30, 25)),
}


class SpacingError(Exception):
    pass


class Least(NamedTuple):
    """The least distance between two label sets, in um, with the labels of the two nets that set it."""

    distance: float
    one: str
    other: str


# Layout

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"{path}: GDS not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise SpacingError(f"{path}: GDS cannot be read ({str(error).splitlines()[0]})")

    # Accept exactly one top cell
    tops = layout.top_cells()
    if not tops:
        raise SpacingError(f"{path}: the GDS has no top cell")
    if len(tops) > 1:
        raise SpacingError(f"{path}: the GDS has {len(tops)} top cells ({', '.join(sorted(cell.name for cell in tops))}), "
                           "expected one")
    return layout, tops[0]


def top_labels(layout, top):
    """Texts of the top cell on each metal's pin and text layers: {string: [(metal, point)]}."""
    labels = {}
    for metal, (_, pin, text) in METALS.items():
        for spec in (text, pin):
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                point = shape.text.trans.disp
                labels.setdefault(shape.text_string, []).append((metal, db.Point(point.x, point.y)))
    return labels


class Nets:
    """Connectivity of a flattened copy of the top cell, from source/drain Activ up to Metal3."""

    def __init__(self, path):
        self.path = Path(path)
        layout, top = read_layout(path)
        self.cell = top.name
        self.dbu = layout.dbu

        # Take the labels from the top cell alone, then flatten it so that every net lies in one circuit
        self.labels = top_labels(layout, top)
        top.flatten(-1, True)

        # Load the conducting layers, with source/drain Activ cut by the gates
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n.threads = 1

        def layer(spec, name):
            index = layout.find_layer(*spec)
            if index is None:
                index = layout.layer(*spec)
            return self.l2n.make_layer(index, name)

        activ = layer(ACTIV, "activ")
        gatpoly = layer(GATPOLY, "gatpoly")
        self.diffusion = activ - gatpoly
        self.l2n.register(self.diffusion, "diffusion")
        cont = layer(CONT, "cont")
        self.metals = {}
        pins = {}
        for metal, (drawing, pin, _) in METALS.items():
            self.metals[metal] = layer(drawing, f"metal{metal}")
            pins[metal] = layer(pin, f"metal{metal}_pin")
        vias = {1: layer(VIA1, "via1"), 2: layer(VIA2, "via2")}

        # Connect them bottom up, with each pin shape on its metal
        for region in (self.diffusion, gatpoly, cont, *self.metals.values(), *pins.values(), *vias.values()):
            self.l2n.connect(region)
        self.l2n.connect(self.diffusion, cont)
        self.l2n.connect(gatpoly, cont)
        self.l2n.connect(cont, self.metals[1])
        for metal in METALS:
            self.l2n.connect(self.metals[metal], pins[metal])
        for level, via in vias.items():
            self.l2n.connect(self.metals[level], via)
            self.l2n.connect(via, self.metals[level + 1])
        self.pins = pins
        self.l2n.extract_netlist()

    def net(self, name):
        """The one net that the label carries, probed at each of its points."""
        if name not in self.labels:
            raise SpacingError(f"{self.path}: no label {name} in the top cell")
        found = {}
        for metal, point in self.labels[name]:
            net = (self.l2n.probe_net(self.metals[metal], point)
                   or self.l2n.probe_net(self.pins[metal], point))
            if net is None:
                raise SpacingError(f"{self.path}: label {name} at ({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) "
                                   f"lies on no Metal{metal} shape")
            found[net.cluster_id] = net
        if len(found) > 1:
            raise SpacingError(f"{self.path}: label {name} marks {len(found)} separate nets")
        return next(iter(found.values()))

    def activ(self, net, name):
        region = self.l2n.shapes_of_net(net, self.diffusion, True)
        if region.is_empty():
            raise SpacingError(f"{self.path}: net {name} has no source/drain Activ")
        return region.merged()


# Distance

def point_to_segment(point, edge):
    x, y = point.x, point.y
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length))
    return math.hypot(x - (x1 + t * dx), y - (y1 + t * dy))


def polygon_distance(one, other):
    """Euclidean distance between two disjoint polygons, in database units."""
    one_edges, other_edges = list(one.each_edge()), list(other.each_edge())
    least = math.inf
    for edge in one_edges:
        for far in other_edges:
            least = min(least, point_to_segment(edge.p1, far), point_to_segment(far.p1, edge))
    return least


def distinct_nets(nets, names):
    """The net of each label, refusing two labels on one net."""
    found, seen = {}, {}
    for name in names:
        net = nets.net(name)
        if net.cluster_id in seen:
            raise SpacingError(f"{nets.path}: {seen[net.cluster_id]} and {name} are one net, shorted or with touching Activ")
        seen[net.cluster_id] = name
        found[name] = net
    return found


def least_between(nets, labelled, first, second):
    """The least distance between the source/drain Activ of two label sets, over every polygon pair."""
    activ = {name: nets.activ(labelled[name], name) for name in (*first, *second)}

    # Measure every polygon of one side against every polygon of the other
    best = None
    for one_name in first:
        for other_name in second:
            for one in activ[one_name].each():
                for other in activ[other_name].each():
                    distance = polygon_distance(one, other) * nets.dbu
                    if best is None or distance < best.distance - 1e-9:
                        best = Least(distance, one_name, other_name)

    # Refuse a zero or missing figure, which only a tracing fault can give
    if best is None or not best.distance > 0:
        raise SpacingError(f"{nets.path}: no distance found between {'/'.join(first)} and {'/'.join(second)}")
    return best


def label_names(pairs):
    return list(dict.fromkeys(name for first, second in pairs.values() for name in (*first, *second)))


def measure(path, pairs=None, netlist=None):
    """Least Activ distance of each pair, in um: {figure: Least}. A netlist given must hold the measured nets."""
    pairs = pairs or PAIRS
    nets = Nets(path)
    labelled = distinct_nets(nets, label_names(pairs))
    if netlist:
        check_netlist(netlist, nets.cell, label_names(pairs))
    return {figure: least_between(nets, labelled, first, second) for figure, (first, second) in pairs.items()}


def check_netlist(path, cell, names):
    """Refuse an extracted netlist that lacks the cell or one of the measured nets. A net split into
    parasitic pieces counts by its NAME__ prefix, and names match in any case, as in SPICE."""
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"{path}: netlist not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpacingError(f"{path}: netlist cannot be read ({error})")
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends\b", text)
    if not body:
        raise SpacingError(f"{path}: no .subckt {cell} with its .ends")
    nodes = {token.lower().split("__")[0] for token in body[1].split() if "=" not in token}
    missing = [name for name in names if name.lower() not in nodes]
    if missing:
        raise SpacingError(f"{path}: .subckt {cell} has no net {', '.join(missing)}, so the GDS is not this circuit's")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the drawn Activ spacing of the hardened node pairs.")
    parser.add_argument("gds", nargs="?", default="build/gds/rhsp16t.gds")
    parser.add_argument("--netlist", help="extracted netlist of the cell, which must hold every measured net")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, netlist=args.netlist)
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1

    # Print the figures, then the nets that set them
    if args.netlist:
        print(f"found every measured net in {args.netlist}")
    for figure, least in figures.items():
        print(f"{figure} = {least.distance:.4f}")
    for figure, least in figures.items():
        print(f"{figure} is set by {least.one} against {least.other}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

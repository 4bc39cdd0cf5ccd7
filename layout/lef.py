# Block LEF abstract

import argparse
import sys
from pathlib import Path

import klayout.db as db

# LEF layer names of sg13g2_tech.lef against their GDS layer numbers, bottom up
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
DRAWING = 0
PR_BOUNDARY = (189, 4)

# The tech LEF counts 1000 database units to the um, so every coordinate here is a whole nm
NM_PER_UM = 1000

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = {"VDD": "POWER", "VSS": "GROUND"}

# Ports of each block in the order of its [[cell]] ports in signoff/*.toml
PORTS = {
    "rhsp16t": {"BL": "INOUT", "BLB": "INOUT", "WL": "INPUT", "WWL": "INPUT", "VDD": "INOUT", "VSS": "INOUT"},
    "sense_amp": {"BL": "INPUT", "BLB": "INPUT", "SAE": "INPUT", "OUT": "OUTPUT", "OUTB": "OUTPUT",
                  "VDD": "INOUT", "VSS": "INOUT"},
    "sram8x8": {
        **{f"RSEL{row}": "INPUT" for row in range(8)},
        **{f"WSEL{row}": "INPUT" for row in range(8)},
        "PCB": "INPUT", "WE": "INPUT",
        **{f"D{column}": "INPUT" for column in range(8)},
        "SAE": "INPUT",
        **{f"OUT{column}": "OUTPUT" for column in range(8)},
        **{f"OUTB{column}": "OUTPUT" for column in range(8)},
        "VDD": "INOUT", "VSS": "INOUT",
    },
}


class LefError(Exception):
    pass


def um(value):
    """A length in nm written in um, with no trailing zeros."""
    whole, part = divmod(abs(value), NM_PER_UM)
    text = f"{whole}.{part:03d}".rstrip("0").rstrip(".")
    return f"-{text}" if value < 0 else text


def at(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)})"


def parse_ports(text):
    """{name: direction} from words such as 'A:INPUT Y:OUTPUT VDD:INOUT'."""
    ports = {}
    for word in text.split():
        name, _, direction = word.partition(":")
        direction = direction.upper()
        if not name or direction not in DIRECTIONS:
            raise LefError(f"port '{word}' needs NAME:DIRECTION with DIRECTION one of {', '.join(DIRECTIONS)}")
        if name in ports:
            raise LefError(f"port {name} is given twice")
        ports[name] = direction
    if not ports:
        raise LefError("no ports are given")
    return ports


# Reading the layout

def read_cell(gds, name):
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{gds}: no such layout; run make layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: cannot read the GDS ({str(error).splitlines()[0]})") from None
    if not layout.has_cell(name):
        tops = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise LefError(f"{gds}: no cell {name} (top cells: {tops})")
    scale = layout.dbu * NM_PER_UM
    if abs(scale - round(scale)) > 1e-9:
        raise LefError(f"{gds}: database unit {layout.dbu:g} um is no whole number of nm")
    return layout, layout.cell(name), db.ICplxTrans(round(scale))


def flat_region(layout, cell, spec, scale):
    index = layout.find_layer(*spec)
    region = db.Region()
    if index is not None:
        region.insert(cell.begin_shapes_rec(index), scale)
    return region.merged()


def outline(layout, cell, scale):
    """The placement boundary, or the bounding box of every drawn shape where there is none."""
    boundary = flat_region(layout, cell, PR_BOUNDARY, scale)
    if not boundary.is_empty():
        return boundary.bbox()
    box = db.Box()
    for index in layout.layer_indexes():
        region = db.Region()
        region.insert(cell.begin_shapes_rec(index), scale)
        box += region.bbox()
    if box.empty() or box.area() == 0:
        raise LefError(f"{cell.name} has no shapes to take a size from")
    return box


def labels(layout, cell, scale):
    """[(text, LEF metal, point in nm)] of the top cell's texts on any purpose of a metal layer."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal = next((name for name, number in METALS.items() if number == info.layer), None)
        if metal is None:
            continue
        for text in db.Texts(cell.shapes(index)).each():
            found.append((text.string, metal, scale * text.position()))
    return sorted(found, key=lambda entry: (entry[0], entry[1], entry[2].x, entry[2].y))


def under(region, point):
    """The merged shapes of a region that hold a point, on their edge included."""
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return db.Region([polygon for polygon in region.interacting(probe).each() if polygon.inside(point)])


# Abstract

def abstract(gds, name, ports):
    """(outline, {port: {metal: Region}}, {metal: Region of the rest}) of one block, in nm."""
    layout, cell, scale = read_cell(gds, name)
    box = outline(layout, cell, scale)
    metal = {layer: flat_region(layout, cell, (number, DRAWING), scale) for layer, number in METALS.items()}

    # Refuse metal beyond the outline
    for layer, region in metal.items():
        outside = region - db.Region(box)
        if not outside.is_empty():
            raise LefError(f"{name}: {layer} at {at(outside.bbox())} lies outside the outline {at(box)}")

    # Take the shapes under each port's labels, whatever the labels' case, as signoff reads them
    texts = labels(layout, cell, scale)
    pins = {}
    owner = {}
    for port in ports:
        found = [(layer, point) for text, layer, point in texts if text.lower() == port.lower()]
        if not found:
            raise LefError(f"{name}: port {port} has no label on any metal")
        shapes = {}
        for layer, point in found:
            piece = under(metal[layer], point)
            if piece.is_empty():
                raise LefError(f"{name}: the {port} label at ({um(point.x)}, {um(point.y)}) touches no {layer}")
            for polygon in piece.each():
                other = owner.setdefault((layer, polygon.to_s()), port)
                if other != port:
                    raise LefError(f"{name}: ports {other} and {port} are labelled on one {layer} shape at {at(polygon.bbox())}")
            shapes[layer] = shapes.get(layer, db.Region()) + piece
        pins[port] = {layer: region.merged() for layer, region in shapes.items()}

    # Leave every other piece of metal to the obstructions
    rest = {}
    for layer, region in metal.items():
        taken = db.Region()
        for shapes in pins.values():
            taken += shapes.get(layer, db.Region())
        left = region - taken
        if not left.is_empty():
            rest[layer] = left
    return box, pins, rest


def geometry(region):
    """LEF statements of a merged region, cut into rectangles where it is Manhattan, in a fixed order."""
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    statements = []
    for polygon in pieces.each():
        if polygon.is_box():
            box = polygon.bbox()
            key = (0, box.bottom, box.left, box.top, box.right)
            statements.append((key, f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"))
        else:
            points = [(point.x, point.y) for point in polygon.each_point_hull()]
            start = points.index(min(points))
            points = points[start:] + points[:start]
            key = (1, *[value for point in points for value in point])
            words = " ".join(f"{um(x)} {um(y)}" for x, y in points)
            statements.append((key, f"POLYGON {words} ;"))
    return [statement for _, statement in sorted(statements)]


def lef_text(gds, name, ports):
    box, pins, rest = abstract(gds, name, ports)
    lines = [
        f"# Generated by layout/lef.py from {Path(gds).name}; do not edit",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
    ]

    # Write the pins in port order
    for port, direction in ports.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {USES.get(port.upper(), 'SIGNAL')} ;", "    PORT"]
        for layer in METALS:
            if layer in pins[port]:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {statement}" for statement in geometry(pins[port][layer])]
        lines += ["    END", f"  END {port}"]

    # Write the obstructions layer by layer
    if rest:
        lines.append("  OBS")
        for layer in METALS:
            if layer in rest:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {statement}" for statement in geometry(rest[layer])]
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of a block from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--cell", help="cell to abstract (default: the GDS file's stem)")
    parser.add_argument("--ports", help="ports as NAME:DIRECTION words (default: the block's own table)")
    args = parser.parse_args(argv)
    name = args.cell or Path(args.gds).stem
    try:
        if args.ports:
            ports = parse_ports(args.ports)
        elif name in PORTS:
            ports = PORTS[name]
        else:
            raise LefError(f"no port table for {name}; give --ports")
        text = lef_text(args.gds, name, ports)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1

    out = Path(args.lef)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    rectangles = sum(line.lstrip().startswith(("RECT", "POLYGON")) for line in text.splitlines())
    print(f"lef: wrote {out}: {name}, {len(ports)} pins, {rectangles} shapes")
    return 0


if __name__ == "__main__":
    sys.exit(main())

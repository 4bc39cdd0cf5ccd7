# 8x8 RHSP16T array layout

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))

import column  # noqa: E402
import devices as dev  # noqa: E402
import rhsp16t  # noqa: E402
import row_driver  # noqa: E402
import sense_amp  # noqa: E402

CELL = "sram8x8"
ROWS = COLUMNS = 8

# Clear space between blocks, wide enough for every spacing rule of the layers that stop at a block's edge
GAP = 1.0
# Vertical Metal2 supply straps on the right, and the Metal3 sense-enable bus under the sense amplifiers' stubs
STRAP = 1.0
SAE_DROP = 0.5
# Strike and probe nets of each cell, from the cell's own track labels. Each is labelled with the name that the
# schematic's net takes once flattened (xr3c5_q for xr3c5.Q), so one bench line reaches it whether the
# extraction matched the schematic or a planted fault left only the labels.
CELL_NETS = {"Q": "q", "QB": "qb", "S0": "s0", "S1": "s1"}

TEXT_LAYERS = [text for _, _, text in dev.METALS.values()]
PIN_LAYERS = [pin for _, pin, _ in dev.METALS.values()]


class LayoutError(Exception):
    pass


# Netlists

def read_netlists(path):
    """Devices of every block, each read from its subcircuit in the array netlist."""
    try:
        blocks = {"rhsp16t": rhsp16t.read_netlist(path), "sense_amp": sense_amp.read_netlist(path)}
        blocks["precharge"], blocks["write_driver"] = column.read(path, path)
        blocks["wl_driver"], blocks["wwl_driver"] = row_driver.read(path, path)
    except (rhsp16t.LayoutError, sense_amp.LayoutError, column.LayoutError, row_driver.LayoutError) as error:
        raise LayoutError(str(error)) from None
    return blocks


# Templates

def template(layout, canvas, name):
    """Copy a block into the array's layout, without its texts, pins and outline."""
    cell = layout.create_cell(name)
    cell.copy_tree(canvas.cell)
    for spec in TEXT_LAYERS + PIN_LAYERS + [dev.PR_BOUNDARY]:
        cell.shapes(layout.layer(*spec)).clear()
    return cell


def texts(canvas):
    """{string: [(x, y, layer spec)]} of a block's labels, in um."""
    found = {}
    layout = canvas.layout
    for spec in TEXT_LAYERS:
        for shape in canvas.cell.shapes(layout.layer(*spec)).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            found.setdefault(shape.text.string, []).append((point.x * dev.DBU, point.y * dev.DBU, spec))
    return found


def boxes(canvas, spec):
    layout = canvas.layout
    return [shape.box for shape in canvas.cell.shapes(layout.layer(*spec)).each(db.Shapes.SBoxes)]


def bitcell_frame(canvas, figures):
    """Size, rails, word-line pins and bit lines of the bitcell, read from its drawing."""
    labels = texts(canvas)
    pins = {}
    for box in boxes(canvas, dev.METAL1_PIN) + boxes(canvas, dev.METAL2_PIN):
        for name, points in labels.items():
            if any(box.contains(db.Point(dev.units(x), dev.units(y))) for x, y, _ in points):
                pins[name] = box
    for name in ("VSS", "VDD", "BL", "BLB", "WL", "WWL"):
        if name not in pins:
            raise LayoutError(f"the bitcell drawing has no {name} pin")
    missing = sorted(set(CELL_NETS) - set(labels))
    if missing:
        raise LayoutError(f"the bitcell drawing has no label on {', '.join(missing)}")

    def band(name):
        return pins[name].bottom * dev.DBU, pins[name].top * dev.DBU

    def centre(name):
        box = pins[name]
        return (box.left + box.right) / 2 * dev.DBU, (box.bottom + box.top) / 2 * dev.DBU

    return dict(
        width=figures["width"], height=figures["height"], vss=band("VSS"), vdd=band("VDD"),
        wl=drop(pins["WL"], below=True), wwl=drop(pins["WWL"], below=False),
        bl_x=centre("BL")[0], blb_x=centre("BLB")[0],
        nets={name: labels[name][0][:2] for name in CELL_NETS}, ptap=ptaps(canvas, band("VSS")[1]))


def drop(pin, below):
    """Centre of the Via1 onto a word-line pin. The pin is one contact high, so the via's Metal1 pad grows
    away from the rail beside the pin, keeping the pin's own spacing to that rail."""
    x = round((pin.left + pin.right) / 2 * dev.DBU / dev.GRID) * dev.GRID
    reach = dev.V1_A / 2 + dev.V1_C
    y = pin.top * dev.DBU - reach if below else pin.bottom * dev.DBU + reach
    return x, round(y / dev.GRID) * dev.GRID


def ptaps(canvas, rail_top):
    """Activ boxes of a block that lie in its VSS rail band."""
    return [box for box in boxes(canvas, dev.ACTIV) if box.top * dev.DBU <= rail_top + 1e-9]


# Placement

class Array:
    """The top cell, with helpers that draw in um."""

    def __init__(self):
        self.canvas = dev.Canvas.new(CELL)
        self.layout = self.canvas.layout
        self.top = self.canvas.cell

    def place(self, cell, x, y, mirrored=False):
        trans = db.DCplxTrans(1, 0, mirrored, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def label(self, spec, name, x, y):
        self.top.shapes(self.layout.layer(*spec)).insert(
            db.Text(name, db.Trans(dev.units(round(x / dev.GRID) * dev.GRID), dev.units(round(y / dev.GRID) * dev.GRID))))


def row_origin(frame, base, row):
    """Bottom edge and a y mapping of one row. Odd rows are mirrored, so neighbours share their rails."""
    height = frame["height"]
    if row % 2 == 0:
        bottom = base + row * height
        return bottom, (lambda y: bottom + y)
    top = base + (row + 1) * height
    return top - height, (lambda y: top - y)


def build(blocks):
    array = Array()
    canvas = array.canvas

    # Draw each block alone
    try:
        cell_canvas, cell_figures = rhsp16t.build(blocks["rhsp16t"])
        sense_canvas, sense_figures = sense_amp.build(blocks["sense_amp"])
    except (rhsp16t.LayoutError, sense_amp.LayoutError) as error:
        raise LayoutError(str(error)) from None
    frame = bitcell_frame(cell_canvas, cell_figures)
    pitch, height = frame["width"], frame["height"]
    try:
        column_canvas, column_info = column.build(blocks["precharge"], blocks["write_driver"], pitch,
                                                  frame["bl_x"], frame["blb_x"])
        driver_canvas, driver_info = row_driver.build(
            blocks["wl_driver"], blocks["wwl_driver"],
            dict(height=height, vss=frame["vss"], vdd=frame["vdd"], wl_y=frame["wl"][1], wwl_y=frame["wwl"][1]))
    except (column.LayoutError, row_driver.LayoutError) as error:
        raise LayoutError(str(error)) from None
    fits("the sense amplifier", sense_figures["width"], pitch)
    sense_labels = texts(sense_canvas)

    cell = template(array.layout, cell_canvas, "rhsp16t")
    sense = template(array.layout, sense_canvas, "sense_amp")
    periphery = template(array.layout, column_canvas, "column")
    driver = template(array.layout, driver_canvas, "row_driver")

    # Stack the sense amplifiers, the column periphery and the cell rows, left to right after the row drivers
    left = round(driver_info["width"] + GAP, 3)
    sense_bottom = 0.0
    column_bottom = round(sense_figures["height"] + GAP, 3)
    base = round(column_bottom + column_info["height"] + GAP, 3)
    right = left + COLUMNS * pitch
    top = base + ROWS * height
    xs = [round(left + index * pitch, 3) for index in range(COLUMNS)]

    for x in xs:
        array.place(sense, x, sense_bottom)
        array.place(periphery, x, column_bottom)
    for row in range(ROWS):
        bottom, _ = row_origin(frame, base, row)
        mirrored = row % 2 == 1
        origin = bottom + height if mirrored else bottom
        array.place(driver, 0, origin, mirrored)
        for x in xs:
            array.place(cell, x, origin, mirrored)

    # Fill the ptap and the VSS rail across each edge that two mirrored rows share
    strap_left = right + GAP
    straps = {"VSS": strap_left, "VDD": strap_left + STRAP + GAP}
    strap_right = straps["VDD"] + STRAP
    vss_low, _ = frame["vss"]
    fills = []
    for row in range(2, ROWS, 2):
        edge = base + row * height
        for x in xs:
            for box in frame["ptap"]:
                canvas.box(dev.ACTIV, x + box.left * dev.DBU, edge - vss_low, x + box.right * dev.DBU, edge + vss_low)
        for box in ptaps(driver_canvas, frame["vss"][1]):
            canvas.box(dev.ACTIV, box.left * dev.DBU, edge - vss_low, box.right * dev.DBU, edge + vss_low)
        canvas.box(dev.METAL1, 0, edge - vss_low, straps["VSS"] + STRAP, edge + vss_low)
        fills.append((edge - vss_low, edge + vss_low))

    # Bridge each row's rails between the drivers and the cells, and out to the supply straps
    bands = {"VSS": list(fills), "VDD": []}
    for row in range(ROWS):
        _, at = row_origin(frame, base, row)
        for name in ("VSS", "VDD"):
            low, high = sorted(at(y) for y in frame[name.lower()])
            canvas.box(dev.METAL1, driver_info["width"], low, left, high)
            canvas.box(dev.METAL1, right, low, straps[name] + STRAP, high)
            bands[name].append((low, high))

    # Join the periphery rails to the straps
    for name, (low, high) in column_info["rails"].items():
        low, high = column_bottom + low, column_bottom + high
        canvas.box(dev.METAL1, right, low, straps[name] + STRAP, high)
        bands[name].append((low, high))
    for name, (low, high) in rail_bands(sense_canvas).items():
        canvas.box(dev.METAL1, left, low, straps[name] + STRAP, high)
        bands[name].append((low, high))

    # Drop each rail, or pair of rails joined by the fill, onto its strap
    for name, x in straps.items():
        for low, high in joined(bands[name]):
            via_column(canvas, x, low, high)
        canvas.box(dev.METAL2, x, sense_bottom, x + STRAP, top)
        array.label(dev.METAL2_TEXT, name, x + STRAP / 2, top - STRAP / 2)

    # Fill pSD across the column edges, where the PMOS implants of neighbouring cells would leave a gap under pSD.b
    implant = db.Region(array.top.begin_shapes_rec(array.layout.layer(*dev.PSD)))
    closed = implant.sized(dev.units(dev.PSD_B / 2)).sized(-dev.units(dev.PSD_B / 2)) - implant
    edges = db.Region()
    for x in xs[1:]:
        edges.insert(db.Box(dev.units(x - dev.PSD_B), dev.units(base), dev.units(x + dev.PSD_B), dev.units(top)))
    array.top.shapes(array.layout.layer(*dev.PSD)).insert(closed & edges)

    # Run each word line in Metal3 from its driver across the row, dropping to every cell's pin
    for row in range(ROWS):
        _, at = row_origin(frame, base, row)
        for name, key in (("wl", "wl"), ("wwl", "wwl")):
            pin_x, pin_y = frame[key]
            y = at(pin_y)
            dev.wire(canvas, 3, driver_info["width"], y, xs[-1] + pin_x + via_reach(2), y)
            for x in xs:
                word_line_drop(canvas, x + pin_x, y)
            array.label(dev.METAL3_TEXT, f"{name}{row}", driver_info["width"] + GAP / 2, y)
        for name, key in (("RSEL", "rsel"), ("WSEL", "wsel")):
            x, y = driver_info[key]
            array.label(dev.METAL2_TEXT, f"{name}{row}", x, at(y))

    # Continue the bit lines across the gaps, stepping each over to its sense amplifier input in the lower gap
    inputs = {"BL": pin_centre(sense_canvas, "BL")[0], "BLB": pin_centre(sense_canvas, "BLB")[0]}
    jog = round(sense_figures["height"] + GAP / 2, 3)
    half = dev.M2_A / 2
    for column_index, x in enumerate(xs):
        for name, offset in (("BL", frame["bl_x"]), ("BLB", frame["blb_x"])):
            upper, lower = x + offset, x + inputs[name]
            canvas.box(dev.METAL2, upper - half, column_bottom + column_info["height"] - dev.GRID, upper + half,
                       base + dev.GRID)
            canvas.box(dev.METAL2, upper - half, jog - half, upper + half, column_bottom + dev.GRID)
            canvas.box(dev.METAL2, min(upper, lower) - half, jog - half, max(upper, lower) + half, jog + half)
            canvas.box(dev.METAL2, lower - half, sense_figures["height"] - dev.GRID, lower + half, jog + half)
            array.label(dev.METAL2_TEXT, f"{name.lower()}{column_index}", upper, base - GAP / 2)

    # Join the sense-enable stubs in one Metal3 bus under them
    stubs = [box for box in boxes(sense_canvas, dev.METAL3)]
    if not stubs:
        raise LayoutError("the sense amplifier drawing has no Metal3 sense-enable stub")
    stub_bottom = min(box.bottom for box in stubs) * dev.DBU
    bus = round(stub_bottom - SAE_DROP, 3)
    for x in xs:
        for box in stubs:
            canvas.box(dev.METAL3, x + box.left * dev.DBU, bus - dev.MN_A / 2, x + box.right * dev.DBU, stub_bottom)
    dev.wire(canvas, 3, left, bus, xs[-1] + max(box.right for box in stubs) * dev.DBU, bus)
    array.label(dev.METAL3_TEXT, "SAE", left, bus)

    # Label the ports and the probe nets of every block
    for column_index, x in enumerate(xs):
        for name in ("OUT", "OUTB"):
            point = sense_labels.get(name)
            if not point:
                raise LayoutError(f"the sense amplifier drawing has no {name} label")
            array.label(point[0][2], f"{name}{column_index}", x + point[0][0], sense_bottom + point[0][1])
        d_x, d_y = column_info["d"]
        array.label(dev.METAL2_TEXT, f"D{column_index}", x + d_x, column_bottom + d_y)
    for name, y in column_info["lines"].items():
        array.label(dev.METAL3_TEXT, name, left, column_bottom + y)
    for row in range(ROWS):
        _, at = row_origin(frame, base, row)
        for column_index, x in enumerate(xs):
            for net, suffix in CELL_NETS.items():
                net_x, net_y = frame["nets"][net]
                array.label(dev.METAL2_TEXT, f"xr{row}c{column_index}_{suffix}", x + net_x, at(net_y))

    # Flatten, and draw the outline
    array.top.flatten(-1, True)
    canvas.box(dev.PR_BOUNDARY, 0, 0, strap_right, top)
    return canvas, dict(width=strap_right, height=top, pitch=pitch, row_pitch=height)


def fits(block, width, pitch):
    """Refuse a column block wider than the cell pitch."""
    if width > pitch + 1e-9:
        raise LayoutError(f"{block} is {width:.3f} um wide, wider than the {pitch:.3f} um column pitch")


def word_line_drop(canvas, x, y):
    """Stack Via1 and Via2 from a cell's word-line pin to the Metal3 line, with a Metal2 pad of the least area."""
    across, along = dev.V1_A / 2 + dev.V1_C, dev.V1_A / 2 + dev.V1_C1
    canvas.box(dev.METAL1, x - along, y - across, x + along, y + across)
    half = dev.V1_A / 2
    canvas.box(dev.VIA1, x - half, y - half, x + half, y + half)
    pad = math.ceil(math.sqrt(dev.M2_D) / dev.GRID - 1e-9) * dev.GRID / 2
    canvas.box(dev.METAL2, x - pad, y - pad, x + pad, y + pad)
    half = dev.VN_A / 2
    canvas.box(dev.VIA2, x - half, y - half, x + half, y + half)


def via_reach(level):
    size, _, upper = dev.VIA_RULES[level]
    return size / 2 + upper[1]


def joined(bands):
    """Merge rail bands that touch or overlap."""
    merged = []
    for low, high in sorted(bands):
        if merged and low <= merged[-1][1] + 1e-6:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def via_column(canvas, x, low, high):
    """Via1 cuts from a Metal1 rail up to a strap, along the strap's width."""
    size = dev.V1_A
    pitch = size + dev.V1_B
    y = round(((low + high) / 2) / dev.GRID) * dev.GRID
    reach = size / 2 + dev.V1_C1
    canvas.box(dev.METAL1, x, min(low, y - reach), x + STRAP, max(high, y + reach))
    count = int((STRAP - 2 * dev.M2_C1 - size) / pitch + 1e-9) + 1
    start = x + round((STRAP - (count - 1) * pitch - size) / 2 / dev.GRID) * dev.GRID + size / 2
    for step in range(count):
        centre = start + step * pitch
        canvas.box(dev.VIA1, centre - size / 2, y - size / 2, centre + size / 2, y + size / 2)


def pin_centre(canvas, name):
    labels = texts(canvas)
    if name not in labels:
        raise LayoutError(f"{canvas.cell.name} has no {name} label")
    return labels[name][0][:2]


def rail_bands(canvas):
    """Metal1 bands of the VSS and VDD rails of a block, from its pin shapes."""
    labels = texts(canvas)
    bands = {}
    for box in boxes(canvas, dev.METAL1_PIN):
        for name in ("VSS", "VDD"):
            if any(box.contains(db.Point(dev.units(x), dev.units(y))) for x, y, _ in labels.get(name, [])):
                bands[name] = (box.bottom * dev.DBU, box.top * dev.DBU)
    if set(bands) != {"VSS", "VDD"}:
        raise LayoutError(f"{canvas.cell.name} lacks a VSS or VDD rail pin")
    return bands


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the 8x8 RHSP16T array with its periphery.")
    parser.add_argument("netlist", nargs="?", default="build/netlist/sram8x8.spice")
    parser.add_argument("gds", nargs="?", default="build/gds/sram8x8.gds")
    args = parser.parse_args(argv)
    try:
        blocks = read_netlists(args.netlist)
        print(f"read {sum(len(devices) for devices in blocks.values())} devices of {len(blocks)} blocks "
              f"from {args.netlist}")
        canvas, figures = build(blocks)
    except (LayoutError, ValueError) as error:
        print(f"sram8x8: {error}", file=sys.stderr)
        return 1
    out = Path(args.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(out)
    print(f"wrote {out}: {figures['width']:.3f} x {figures['height']:.3f} um, "
          f"{figures['width'] * figures['height']:.1f} um2, cells at {figures['pitch']:.3f} x "
          f"{figures['row_pitch']:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Latch sense amplifier layout

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))

import devices as dev  # noqa: E402
from devices import Diffusion, Gate  # noqa: E402

from hoist import netlist  # noqa: E402

CELL = "sense_amp"
PORTS = ["BL", "BLB", "SAE", "OUT", "OUTB", "VDD", "VSS"]
BULKS = {"nmos": "VSS", "pmos": "VDD"}
LEAST_WIDTH = 0.15
LEAST_LENGTH = 0.13

# The right half is the left one mirrored, with its nets renamed
MIRROR = {"BL": "BLB", "BLB": "BL", "xl": "xr", "xr": "xl", "OUT": "OUTB", "OUTB": "OUT"}
PAIRS = [("NT1", "NT2"), ("NI1", "NI2"), ("NL1", "NL2"), ("PL1", "PL2"), ("PC1", "PC2"), ("PX1", "PX2")]

# Strips of the left half, outer side first: (diffusion, gate, diffusion, ...)
N_ROW = ["OUTB", "OUT", "xl", "BL", "tail", "SAE", "VSS"]
P_OUTER = ["OUTB", "OUT", "VDD"]
# The middle PMOS strip spans the axis, with the equalizer on it
P_MIDDLE = ["xl", "SAE", "VDD", "SAE", "OUTB", "SAE", "OUT", "SAE", "VDD", "SAE", "xr"]

# Enough contacts to fill every diffusion
FILL = 100

# Via1 pad reach across and along its wire, and the least Metal1 pad that meets M1.d
VIA_ACROSS = dev.V1_A / 2 + dev.V1_C
VIA_ALONG = dev.V1_A / 2 + dev.V1_C1
PAD_WIDTH = 2 * VIA_ACROSS
PAD_LENGTH = dev.least_length(PAD_WIDTH, dev.M1_D)
TRACK_REACH = dev.V1_A / 2 + dev.M2_C1
TRACK_PITCH = dev.M2_A + dev.M2_B
# Metal1 of a contact column starts this far inside its Activ
COLUMN_INSET = dev.CNT_C - dev.M1_C1
POLY_CONTACT_HALF = dev.CNT_A / 2 + dev.M1_C1

# Bit lines sit where the bitcell has them, one contact in from its NWell margin
BIT_LINE = dev.NW_C + dev.CNT_C + dev.CNT_A / 2
# The outer drains keep their track via M2.b clear of the bit line
OUTER_COLUMN = BIT_LINE + dev.M2_A / 2 + dev.M2_B + TRACK_REACH
# The latch gate pad sits in the lane between the outer drain and xl, clear of the drain's via
LANE_PAD = VIA_ACROSS + dev.M1_B + VIA_ACROSS


class LayoutError(Exception):
    pass


# Netlist

def read_netlist(path):
    """The transistors of the cell's subcircuit: {name: dict(kind, d, g, s, b, w, l)} with sizes in um."""
    try:
        devices = netlist.read(path, CELL, PORTS)
    except netlist.NetlistError as error:
        raise LayoutError(str(error)) from None
    for name, device in devices.items():
        if device["ng"] != 1 or device["m"] != 1:
            raise LayoutError(f"{path}: {name} has ng or m other than 1, which this layout does not draw")
        for key in ("w", "l"):
            if device[key] <= 0 or not dev.on_grid(device[key]):
                raise LayoutError(f"{path}: {name} {key}={device[key]:.6g}u is off the {dev.GRID * 1000:.0f} nm grid")
    return devices


def find_device(devices, used, kind, gate, one, other):
    for name, device in devices.items():
        if (device["kind"] == kind and device["g"] == gate and {device["d"], device["s"]} == {one, other}
                and name not in used):
            if device["b"] != BULKS[kind]:
                raise LayoutError(f"{name} has its bulk on {device['b']}, expected {BULKS[kind]}")
            used.add(name)
            return name, device
    raise LayoutError(f"device missing from the netlist: no {kind} with gate {gate} between {one} and {other}")


# Planning

def snap(value):
    return math.ceil(value / dev.GRID - 1e-6) * dev.GRID


def on_grid(value):
    return round(value / dev.GRID) * dev.GRID


def rename(right):
    return (lambda net: MIRROR.get(net, net)) if right else (lambda net: net)


def items_for(plan, names, devices, used, kind):
    items = []
    for index, net in enumerate(plan):
        if index % 2 == 0:
            items.append(Diffusion(names(net), contacts=FILL))
            continue
        name, device = find_device(devices, used, kind, names(net), names(plan[index - 1]), names(plan[index + 1]))
        width, length = (round(device[key] / dev.GRID) * dev.GRID for key in ("w", "l"))
        if width < LEAST_WIDTH - 1e-9 or length < LEAST_LENGTH - 1e-9:
            raise LayoutError(f"{name} is {width:.3f}/{length:.3f} um, under the least {LEAST_WIDTH}/{LEAST_LENGTH} um")
        items.append(Gate(name, width, length))
    return items


def size_strips(devices):
    """Find each strip's transistors in the netlist. The outer strips come for the left half and its mirror image."""
    used = set()
    halves = []
    for right in (False, True):
        names = rename(right)
        halves.append(dict(names=names,
                           n_row=items_for(N_ROW, names, devices, used, "nmos"),
                           p_outer=items_for(P_OUTER, names, devices, used, "pmos")))
    middle = items_for(P_MIDDLE, rename(False), devices, used, "pmos")
    if unused := sorted(set(devices) - used):
        raise LayoutError(f"netlist devices with no place in the layout: {', '.join(unused)}")

    # Refuse unmatched pairs, which the mirrored drawing cannot give
    sizes = {item.name: (item.width, item.length) for item in
             [*middle, *(item for half in halves for key in ("n_row", "p_outer") for item in half[key])]
             if isinstance(item, Gate)}
    for one, other in PAIRS:
        if one in sizes and other in sizes and sizes[one] != sizes[other]:
            raise LayoutError(f"{one} and {other} differ in size, so the pair cannot be drawn mirrored")
    return halves, middle


def trial(kind, left, edge, align, items):
    """Place a strip on a scratch cell, which sets the items' positions."""
    return dev.strip(dev.Canvas.new("trial"), kind, left, edge, align, items)


def plan_columns(halves, middle):
    """Align xl across the channel and centre the equalizer on the axis. Returns the cell width and placements."""
    edge = OUTER_COLUMN - dev.CNT_A / 2 - dev.CNT_C
    n_row = trial("nmos", edge, 0, "top", halves[0]["n_row"])
    p_outer = trial("pmos", edge, 0, "bottom", halves[0]["p_outer"])

    # Put xl where the NMOS strip, the outer PMOS strip and the latch pad lane all allow
    lane = OUTER_COLUMN + LANE_PAD + VIA_ACROSS + dev.M1_B + dev.CNT_A / 2
    column = snap(max(n_row.items[2].centre, p_outer.right + dev.ACT_B + dev.CNT_C + dev.CNT_A / 2, lane))

    # Widen xl in the NMOS strip to meet it
    clearance = round(column - dev.CNT_A / 2 - n_row.items[1].right, 6)
    for half in halves:
        half["n_row"][2].before = clearance
    n_row = trial("nmos", edge, 0, "top", halves[0]["n_row"])

    # Keep the NMOS halves Act.b apart and give the middle strip an even stretch
    middle_left = column - dev.CNT_A / 2 - dev.CNT_C
    natural = trial("pmos", middle_left, 0, "bottom", middle)
    span = round((natural.right - natural.left) / dev.GRID)
    steps = max(math.ceil((2 * n_row.right + dev.ACT_B) / dev.GRID - 1e-6), round(2 * middle_left / dev.GRID) + span)
    if (steps - round(2 * middle_left / dev.GRID) - span) % 2:
        steps += 1
    stretch = (steps - round(2 * middle_left / dev.GRID) - span) // 2 * dev.GRID

    # Put the stretch in the VDD diffusions, beside the inner precharge gates
    vdd_left, vdd_right = middle[2], middle[8]
    vdd_left.before = round(vdd_left.centre - dev.CNT_A / 2 - middle[1].right + stretch, 6)
    vdd_right.after = round(middle[9].left - vdd_right.centre - dev.CNT_A / 2 + stretch, 6)
    width = steps * dev.GRID
    return width, dict(edge=edge, column=column, middle_left=middle_left, pad=OUTER_COLUMN + LANE_PAD)


def tallest(items):
    return max([dev.CONTACTED] + [item.width for item in items if isinstance(item, Gate)])


def stack_rows(halves, middle):
    """Heights, bottom up: ptap and VSS rail, bit-line links, NMOS row, channel, PMOS row, ntap and VDD rail."""
    n_items = [item for half in halves for item in half["n_row"]]
    p_items = [item for half in halves for item in half["p_outer"]] + middle

    rows = {}
    rows["ptap_bottom"] = dev.PSD_C1
    rows["ptap_top"] = rows["ptap_bottom"] + dev.CONTACTED
    rows["vss"] = round((rows["ptap_bottom"] + rows["ptap_top"]) / 2 / dev.GRID) * dev.GRID
    rows["bit_link"] = snap(max(rows["vss"] + dev.M1_A / 2 + dev.M1_B + POLY_CONTACT_HALF,
                                rows["ptap_top"] + dev.CNT_E + dev.CNT_A / 2,
                                rows["ptap_top"] + dev.GAT_D + dev.POLY_PAD / 2))

    # Keep the contact columns of the NMOS row clear of the bit-line links below it
    rows["n_top"] = snap(rows["bit_link"] + POLY_CONTACT_HALF + dev.M1_B - COLUMN_INSET + tallest(n_items))

    # Channel: tail bar, SAE pads, the OUT and OUTB tracks, then SAE again
    rows["tail"] = rows["n_top"] - COLUMN_INSET + dev.M1_B + dev.M1_A / 2
    sae = rows["tail"] + dev.M1_A / 2 + dev.M1_B + VIA_ACROSS
    out = sae + max(TRACK_PITCH, VIA_ACROSS + dev.M1_B + VIA_ALONG)
    rows["tracks"] = {"SAE": sae, "OUT": out, "OUTB": out + TRACK_PITCH}
    # Repeat SAE above OUTB at the same spacing as below OUT
    rows["sae_upper"] = rows["tracks"]["OUTB"] + (out - sae)
    upper = rows["sae_upper"]
    rows["p_bottom"] = snap(upper + max(VIA_ALONG + dev.M1_B - COLUMN_INSET, dev.CNT_A / 2 + dev.CNT_E,
                                        dev.POLY_PAD / 2 + dev.GAT_D))
    rows["bar_top"] = rows["p_bottom"] - dev.GAT_D
    rows["bar_bottom"] = rows["bar_top"] - dev.GAT_A
    rows["nwell_bottom"] = rows["p_bottom"] - dev.NW_C
    if rows["nwell_bottom"] < rows["n_top"] + dev.NW_D - 1e-9:
        raise LayoutError("the channel is too short for the NWell edge")

    # The ntap sits clear of the PMOS pSD and of the gate end caps
    p_top = rows["p_bottom"] + tallest(p_items)
    rows["psd_bottom"] = rows["p_bottom"] - dev.PSD_I
    rows["psd_top"] = p_top + dev.PSD_I
    rows["ntap_bottom"] = snap(max(p_top + dev.PSD_I + dev.PSD_D1,
                                   rows["p_bottom"] + tallest(p_items) + dev.GAT_C + dev.GAT_D))
    rows["ntap_top"] = rows["ntap_bottom"] + dev.CONTACTED
    rows["vdd"] = round((rows["ntap_bottom"] + rows["ntap_top"]) / 2 / dev.GRID) * dev.GRID
    rows["top"] = rows["ntap_top"] + dev.NW_E
    return rows


# Drawing

def pad_centre(gate):
    """A contact centre on the grid over the gate. A gate of an odd number of grid steps has its centre between
    grid points, so the pad sits half a step to the left and still encloses the contact."""
    return math.floor(gate.centre / dev.GRID + 1e-6) * dev.GRID


def gate_pad(view, x, y):
    """A GatPoly pad with a contact, Via1 on top and a Metal1 pad long enough for M1.d."""
    half = dev.POLY_PAD / 2
    view.box(dev.GATPOLY, x - half, y - half, x + half, y + half)
    dev.contact(view, x, y)
    dev.via(view, 1, x, y, lower_vertical=False)
    dev.wire(view, 1, x - PAD_LENGTH / 2, y, x + PAD_LENGTH / 2, y, PAD_WIDTH)


def draw_half(view, half, middle, rows, columns, vias):
    """Draw one half in the left half's own coordinates. Returns its NMOS strip."""
    names, tracks = half["names"], rows["tracks"]
    n_top, p_bottom = rows["n_top"], rows["p_bottom"]
    n_row = dev.strip(view, "nmos", columns["edge"], n_top, "top", half["n_row"])
    p_outer = dev.strip(view, "pmos", columns["edge"], p_bottom, "bottom", half["p_outer"])
    n_drain, n_latch, n_xl, input_gate, tail, tail_gate, vss = n_row.items
    p_drain, p_latch, p_vdd = p_outer.items
    middle_xl, _, middle_vdd, _, middle_drain = middle[:5]

    lower, upper = sorted(tracks[net] for net in ("OUT", "OUTB"))

    def track_via(net, x):
        """A via to the net's own track on a Metal1 pad that spans both tracks. Both halves then have the same
        Metal1 and only their cuts differ, and two pads one track apart leave no notch under M1.b."""
        dev.via(view, 1, x, tracks[names(net)])
        dev.wire(view, 1, x, lower - VIA_ALONG, x, upper + VIA_ALONG, PAD_WIDTH)
        vias[names(net)].append(view.x(x))

    # Join the outer drains across the channel and take them to their track
    dev.wire(view, 1, n_drain.centre, n_drain.contact_ys[-1], n_drain.centre, p_drain.contact_ys[0])
    track_via("OUTB", n_drain.centre)

    # Bring the inner drain down past both tracks
    dev.wire(view, 1, middle_drain.centre, middle_drain.contact_ys[0], middle_drain.centre, lower)
    track_via("OUTB", middle_drain.centre)

    # Run xl straight across the channel, labelled at its middle
    if abs(n_xl.centre - middle_xl.centre) > 1e-6:
        raise LayoutError(f"xl lies at {n_xl.centre:.3f} um in the NMOS row and {middle_xl.centre:.3f} um in the PMOS row")
    x = on_grid(n_xl.centre)
    dev.wire(view, 1, x, n_xl.contact_ys[-1], x, middle_xl.contact_ys[0])
    middle_y = round((n_top + p_bottom) / 2 / dev.GRID) * dev.GRID
    view.label(1, names("xl"), x, middle_y)

    # Join both latch gates on a pad at the lower track, with a Metal1 riser to both tracks
    pad = columns["pad"]
    half_pad = dev.POLY_PAD / 2
    view.box(dev.GATPOLY, n_latch.left, n_top, n_latch.right, lower)
    view.box(dev.GATPOLY, p_latch.left, lower, p_latch.right, p_bottom)
    view.box(dev.GATPOLY, min(n_latch.left, p_latch.left, pad - half_pad), lower - half_pad,
             max(n_latch.right, p_latch.right, pad + half_pad), lower + half_pad)
    dev.contact(view, pad, lower)
    track_via("OUT", pad)

    # Take the tail gate up into the SAE bar, with a pad on the SAE track
    view.box(dev.GATPOLY, tail_gate.left, n_top, tail_gate.right, rows["bar_top"])
    x = pad_centre(tail_gate)
    gate_pad(view, x, tracks["SAE"])
    vias["SAE"].append(view.x(x))

    # Raise the tail up to its bar
    dev.wire(view, 1, tail.centre, tail.contact_ys[-1], tail.centre, rows["tail"])

    # Tie the sources to the rails
    dev.wire(view, 1, vss.centre, rows["vss"], vss.centre, vss.contact_ys[0])
    for diffusion in (p_vdd, middle_vdd):
        dev.wire(view, 1, diffusion.centre, diffusion.contact_ys[-1], diffusion.centre, rows["vdd"])

    # Bring the input gate down to the bit line under the NMOS row
    link = rows["bit_link"]
    view.box(dev.GATPOLY, input_gate.left, link, input_gate.right, n_top - input_gate.width)
    x = pad_centre(input_gate)
    dev.poly_contact(view, x, link)
    dev.wire(view, 1, BIT_LINE, link, x, link)
    dev.via(view, 1, BIT_LINE, link, lower_vertical=False, upper_vertical=True)
    return n_row


def build(devices):
    canvas = dev.Canvas.new(CELL)
    halves, middle = size_strips(devices)
    width, columns = plan_columns(halves, middle)
    rows = stack_rows(halves, middle)
    axis = width / 2
    vias = {net: [] for net in ("SAE", "OUT", "OUTB")}

    # Draw the middle PMOS strip, then each half
    dev.strip(canvas, "pmos", columns["middle_left"], rows["p_bottom"], "bottom", middle)
    if abs(middle[5].centre - axis) > 1e-6:
        raise LayoutError(f"the equalizer sits at {middle[5].centre:.3f} um, off the axis at {axis:.4f} um")
    n_row = draw_half(canvas, halves[0], middle, rows, columns, vias)
    draw_half(canvas.mirrored(axis), halves[1], middle, rows, columns, vias)

    # Join the SAE gates of the PMOS row in one bar under it
    canvas.box(dev.GATPOLY, middle[1].left, rows["bar_bottom"], middle[9].right, rows["bar_top"])

    # Join the tails across the axis, labelled on the axis
    tail = n_row.items[4].centre
    dev.wire(canvas, 1, tail - dev.M1_A / 2, rows["tail"], width - tail + dev.M1_A / 2, rows["tail"])
    canvas.label(1, "tail", round(axis / dev.GRID) * dev.GRID, rows["tail"])

    # Draw the tracks, each a pin over its whole length
    for net, xs in vias.items():
        y = rows["tracks"][net]
        left, right = min(xs) - TRACK_REACH, max(xs) + TRACK_REACH
        dev.wire(canvas, 2, left, y, right, y)
        canvas.pin(2, net, left, y - dev.M2_A / 2, right, y + dev.M2_A / 2)

    # Repeat the SAE track above the output tracks, tied to it in Metal3 at each tail gate. OUT and OUTB then
    # each run beside one SAE track at one pitch, and SAE kicks both outputs alike as it rises.
    xs = vias["SAE"]
    y = rows["sae_upper"]
    dev.wire(canvas, 2, min(xs) - TRACK_REACH, y, max(xs) + TRACK_REACH, y)
    reach = dev.VN_A / 2 + dev.MN_C1
    for x in xs:
        for level in (rows["tracks"]["SAE"], y):
            dev.via(canvas, 2, x, level, lower_vertical=False, upper_vertical=True)
        dev.wire(canvas, 3, x, rows["tracks"]["SAE"] - reach, x, y + reach)

    # Run the bit lines full height in Metal2
    for view, name in ((canvas, "BL"), (canvas.mirrored(axis), "BLB")):
        view.box(dev.METAL2, BIT_LINE - dev.M2_A / 2, 0, BIT_LINE + dev.M2_A / 2, rows["top"])
        view.pin(2, name, BIT_LINE - dev.M2_A / 2, 0, BIT_LINE + dev.M2_A / 2, rows["top"])

    # Cover the whole PMOS row with one pSD, so that no gap between strips falls under pSD.b
    canvas.box(dev.PSD, columns["edge"] - dev.PSD_C, rows["psd_bottom"], width - columns["edge"] + dev.PSD_C,
               rows["psd_top"])

    # Draw the ties, the rails, the NWell and the outline
    dev.tap(canvas, "ptap", dev.NW_C, rows["ptap_bottom"], width - dev.NW_C, rows["ptap_top"])
    dev.tap(canvas, "ntap", dev.NW_C, rows["ntap_bottom"], width - dev.NW_C, rows["ntap_top"])
    for name, bottom, top in (("VSS", rows["ptap_bottom"], rows["ptap_top"]),
                              ("VDD", rows["ntap_bottom"], rows["ntap_top"])):
        y = rows[name.lower()]
        canvas.box(dev.METAL1, 0, y - dev.M1_A / 2, width, y + dev.M1_A / 2)
        canvas.pin(1, name, 0, y - dev.M1_A / 2, width, y + dev.M1_A / 2)
    canvas.box(dev.NWELL, 0, rows["nwell_bottom"], width, rows["top"])
    canvas.box(dev.PR_BOUNDARY, 0, 0, width, rows["top"])
    return canvas, dict(width=width, height=rows["top"], axis=axis)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the latch sense amplifier.")
    parser.add_argument("netlist", nargs="?", default="build/netlist/sense_amp.spice")
    parser.add_argument("gds", nargs="?", default="build/gds/sense_amp.gds")
    args = parser.parse_args(argv)
    try:
        devices = read_netlist(args.netlist)
        print(f"read {len(devices)} devices from {args.netlist}")
        canvas, figures = build(devices)
    except (LayoutError, ValueError) as error:
        print(f"sense_amp: {error}", file=sys.stderr)
        return 1
    out = Path(args.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(out)
    print(f"wrote {out}: {figures['width']:.3f} x {figures['height']:.3f} um, "
          f"{figures['width'] * figures['height']:.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())

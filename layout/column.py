# Column periphery layout

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))

import devices as dev  # noqa: E402
from devices import Diffusion, Gate  # noqa: E402

from hoist import netlist  # noqa: E402

CELL = "column"
PRECHARGE = ("precharge", ["BL", "BLB", "PCB", "VDD"])
DRIVER = ("write_driver", ["D", "WE", "BL", "BLB", "VDD", "VSS"])
BULKS = {"nmos": "VSS", "pmos": "VDD"}
WIDTH = 8.33

# The right half is the left one mirrored, with its nets renamed
MIRROR = {"BL": "BLB", "nb": "nc", "pb": "pc", "DB": "D"}

# Strips of the left half, bit line first: (diffusion, gate, diffusion, ...)
N_HALF = ["BL", "WE", "nb", "DB", "VSS"]
P_HALF = ["BL", "WEB", "pb", "DB", "VDD"]
PRECHARGE_HALF = ["BL", "PCB", "VDD"]
# The WE and D inverters sit between the halves, the equalizer beside the left precharge device
N_INVERTERS = ["WEB", "WE", "VSS", "D", "DB"]
P_INVERTERS = ["WEB", "WE", "VDD", "D", "DB"]
EQUALIZER = ["BL", "PCB", "BLB"]
# The series nodes are never contacted
INNER = {"nb", "nc", "pb", "pc"}
# Enough contacts to fill every diffusion
FILL = 100

# Horizontal Metal2 tracks in the channel between the NMOS and PMOS rows, lowest first
TRACKS = ["WE", "D", "DB", "WEB"]

# Gate pads: a square Metal1 pad under Via1 that meets M1.d on its own
PAD = math.ceil(math.sqrt(dev.M1_D) / dev.GRID - 1e-6) * dev.GRID
PAD_HALF = PAD / 2
# A Metal2 pad under Via2 where no track joins it, square and large enough for M2.d
M2_PAD = math.ceil(math.sqrt(dev.M2_D) / dev.GRID - 1e-6) * dev.GRID
VIA_ACROSS = dev.V1_A / 2 + dev.V1_C
TRACK_REACH = dev.V1_A / 2 + dev.M2_C1
TRACK_PITCH = dev.M2_A + dev.M2_B
# Metal1 of a contact column ends this far inside its Activ
COLUMN_INSET = dev.CNT_C - dev.M1_C1
# Least step between two pad levels in neighbouring columns
PAD_STEP = max(dev.POLY_PAD + dev.GAT_B, PAD + dev.M1_B, TRACK_PITCH)
# Other Metal2 keeps this far from a bit-line centre
BIT_LINE_CLEAR = dev.M2_A / 2 + dev.M2_B
# A bit line lies at least this far in from the block edge, so that the Activ under it keeps NW.c
EDGE = dev.NW_C + dev.CNT_C + dev.CNT_A / 2
# A contact column's Activ reach either side of its centre
COLUMN_HALF = dev.CNT_A / 2 + dev.CNT_C
RAIL = 0.26


class LayoutError(Exception):
    pass


# Netlist

def read_cell(path, cell, ports):
    try:
        devices = netlist.read(path, cell, ports)
    except netlist.NetlistError as error:
        raise LayoutError(str(error)) from None
    for name, device in devices.items():
        if device["ng"] != 1 or device["m"] != 1:
            raise LayoutError(f"{path}: {name} has ng or m other than 1, which this layout does not draw")
        if device["w"] <= 0 or not dev.on_grid(device["w"]):
            raise LayoutError(f"{path}: {name} w={device['w']:.6g}u is off the {dev.GRID * 1000:.0f} nm grid")
        try:
            dev.check_length(name, device["l"])
        except ValueError as error:
            raise LayoutError(f"{path}: {error}") from None
    return devices


def read(precharge_netlist, driver_netlist):
    """The transistors of the precharge and the write driver, each {name: dict(kind, d, g, s, b, w, l)} in um."""
    precharge = read_cell(precharge_netlist, *PRECHARGE)
    driver = read_cell(driver_netlist, *DRIVER)
    plan_strips(precharge, driver)
    return precharge, driver


def find_device(cell, devices, used, kind, gate, one, other):
    for name, device in devices.items():
        if (device["kind"] == kind and device["g"] == gate and {device["d"], device["s"]} == {one, other}
                and name not in used):
            if device["b"] != BULKS[kind]:
                raise LayoutError(f"{cell}: {name} has its bulk on {device['b']}, expected {BULKS[kind]}")
            used.add(name)
            return name, device
    raise LayoutError(f"{cell}: device missing from the netlist: no {kind} with gate {gate} between {one} and {other}")


def items_for(cell, plan, devices, used, kind, right=False):
    names = (lambda net: MIRROR.get(net, net)) if right else (lambda net: net)
    items = []
    for index, net in enumerate(plan):
        if index % 2 == 0:
            items.append(Diffusion(names(net), contacts=0 if net in INNER else FILL))
            continue
        name, device = find_device(cell, devices, used, kind, names(net), names(plan[index - 1]),
                                   names(plan[index + 1]))
        items.append(Gate(name, round(device["w"] / dev.GRID) * dev.GRID, round(device["l"] / dev.GRID) * dev.GRID))
    return items


def plan_strips(precharge, driver):
    """Find each strip's transistors in the netlists. Refuses a missing device, an extra one, and gates that share
    poly but differ in length."""
    used = set()
    halves = [dict(n=items_for("write_driver", N_HALF, driver, used, "nmos", right),
                   p=items_for("write_driver", P_HALF, driver, used, "pmos", right),
                   inner=MIRROR["DB"] if right else "DB") for right in (False, True)]
    inverters = dict(n=items_for("write_driver", N_INVERTERS, driver, used, "nmos"),
                     p=items_for("write_driver", P_INVERTERS, driver, used, "pmos"))
    if unused := sorted(set(driver) - used):
        raise LayoutError(f"write_driver: devices with no place in the layout: {', '.join(unused)}")

    used = set()
    sides = [items_for("precharge", PRECHARGE_HALF, precharge, used, "pmos", right) for right in (False, True)]
    equalizer = items_for("precharge", EQUALIZER, precharge, used, "pmos")
    if unused := sorted(set(precharge) - used):
        raise LayoutError(f"precharge: devices with no place in the layout: {', '.join(unused)}")

    # Refuse unequal lengths where one poly column serves both rows, or where a half is drawn mirrored
    pairs = [(halves[0]["n"][3], halves[0]["p"][3]), (halves[1]["n"][3], halves[1]["p"][3]),
             (inverters["n"][1], inverters["p"][1]), (inverters["n"][3], inverters["p"][3])]
    for key in ("n", "p"):
        pairs += zip(halves[0][key][1::2], halves[1][key][1::2])
    pairs.append((sides[0][1], sides[1][1]))
    for one, other in pairs:
        if abs(one.length - other.length) > 1e-9:
            raise LayoutError(f"{one.name} and {other.name} differ in length ({one.length:g} and {other.length:g} um), "
                              f"which this layout does not draw")
    return halves, inverters, sides, equalizer


# Planning

def snap(value):
    return math.ceil(value / dev.GRID - 1e-6) * dev.GRID


def snap_near(value):
    return round(value / dev.GRID) * dev.GRID


def trial(kind, left, align, items):
    """Place a strip on a scratch cell, which sets the items' positions."""
    return dev.strip(dev.Canvas.new("trial"), kind, left, 0, align, items)


def clearance(diffusion, gate):
    """The contact-to-gate clearance as placed by the last trial."""
    if gate.left > diffusion.centre:
        return round(gate.left - diffusion.centre - dev.CNT_A / 2, 6)
    return round(diffusion.centre - dev.CNT_A / 2 - gate.right, 6)


def plan_half(half, bl_x):
    """Widen the bit-line diffusion until the outer gate pads, jogged away from the inner gate, keep their Via1 and
    Metal2 clear of the bit line. Returns the strip's left edge and right end."""
    left = bl_x - COLUMN_HALF
    shift = 0.0
    for key in ("n", "p"):
        strip = trial("nmos" if key == "n" else "pmos", left, "top", half[key])
        shift = max(shift, bl_x + BIT_LINE_CLEAR + TRACK_REACH - outer_pad(strip.items[3]))
    for key in ("n", "p"):
        bit, outer = half[key][0], half[key][1]
        bit.after = round(clearance(bit, outer) + max(shift, 0.0), 6)
        trial("nmos" if key == "n" else "pmos", left, "top", half[key])
    if abs(half["n"][3].left - half["p"][3].left) > 1e-6:
        raise LayoutError(f"{half['n'][3].name} and {half['p'][3].name} do not line up")
    return left, max(half["n"][-1].right, half["p"][-1].right)


def outer_pad(inner):
    return snap_near(inner.left - dev.GAT_B - dev.POLY_PAD / 2)


def plan_inverters(inverters):
    """Widen the output diffusions until the gate pads keep M1.b from the output risers and their Via1 pads."""
    reach = VIA_ACROSS + dev.M1_B + PAD_HALF
    for key, kind in (("n", "nmos"), ("p", "pmos")):
        items = inverters[key]
        trial(kind, 0, "top", items)
        output, gate = items[0], items[1]
        output.after = clearance(output, gate) + max(0.0, snap(reach - (gate.pad - output.centre)))
        output, gate = items[4], items[3]
        output.before = clearance(output, gate) + max(0.0, snap(reach - (output.centre - gate.pad)))
        trial(kind, 0, "top", items)
    for index in (1, 3):
        if abs(inverters["n"][index].left - inverters["p"][index].left) > 1e-6:
            raise LayoutError(f"{inverters['n'][index].name} and {inverters['p'][index].name} do not line up")
    return max(inverters["n"][-1].right, inverters["p"][-1].right)


def plan_precharge(side, equalizer, bl_x):
    """Place the equalizer right of the left precharge device, clear of the PCB pad. Returns the pad's x, the
    equalizer's left edge and the least distance between the bit lines."""
    left = bl_x - COLUMN_HALF
    trial("pmos", left, "bottom", side)
    pad_x = snap(max(bl_x + BIT_LINE_CLEAR + M2_PAD / 2, side[1].right + dev.GAT_B + dev.POLY_PAD / 2))
    bit_x = snap(max(pad_x + PAD_HALF + dev.M1_B + dev.M1_A / 2, side[2].right + dev.ACT_B + COLUMN_HALF))
    strip = trial("pmos", bit_x - COLUMN_HALF, "bottom", equalizer)
    return pad_x, bit_x - COLUMN_HALF, strip.right + dev.ACT_B + side[-1].right - 2 * bl_x


def tallest(items):
    return max([dev.CONTACTED] + [item.width for item in items if isinstance(item, Gate)])


def stack_rows(halves, inverters, sides, equalizer):
    """Heights, bottom up: ptap and VSS rail, NMOS row, channel with its tracks, PMOS row, ntap and VDD rail,
    precharge row, PCB bar and the bit-line links of the equalizer."""
    rows = {}
    rows["ptap"] = (dev.PSD_C1, dev.PSD_C1 + dev.CONTACTED)
    n_bottom = snap(rows["ptap"][1] + max(dev.GAT_C + dev.GAT_D, dev.PSD_C1 + dev.PSD_J, dev.ACT_B))
    rows["n_top"] = n_top = n_bottom + tallest([item for half in halves for item in half["n"]] + inverters["n"])

    # Keep the lowest pads M1.b above the contact columns, then step up a track or a pad at a time
    level = snap(max(n_top - COLUMN_INSET + dev.M1_B + PAD_HALF, n_top + dev.CNT_E + dev.CNT_A / 2,
                     n_top + dev.GAT_D + dev.POLY_PAD / 2))
    rows["tracks"] = {"WE": level, "D": level + PAD_STEP}
    rows["tracks"]["DB"] = rows["tracks"]["D"] + TRACK_PITCH
    rows["tracks"]["WEB"] = rows["tracks"]["DB"] + PAD_STEP
    rows["p_bottom"] = p_bottom = rows["tracks"]["WEB"] + (level - n_top)
    rows["nwell_bottom"] = p_bottom - dev.NW_C
    if rows["nwell_bottom"] < n_top + dev.NW_D - 1e-9:
        raise LayoutError("the channel is too short for the NWell edge")
    rows["p_top"] = p_top = p_bottom + tallest([item for half in halves for item in half["p"]] + inverters["p"])

    # Keep the ntap clear of the pSD and the gate end caps on either side
    bottom = snap(max(p_top + dev.PSD_I + dev.PSD_D1, p_top + dev.GAT_C + dev.GAT_D))
    rows["ntap"] = (bottom, bottom + dev.CONTACTED)
    rows["pre_bottom"] = pre_bottom = snap(max(rows["ntap"][1] + dev.PSD_D1 + dev.PSD_I,
                                               rows["ntap"][1] + dev.GAT_C + dev.GAT_D))
    rows["pre_top"] = pre_top = pre_bottom + tallest([item for side in sides for item in side] + equalizer)

    # PCB bar with its pad, then the equalizer links above it
    rows["bar"] = snap(max(pre_top - COLUMN_INSET + dev.M1_B + PAD_HALF, pre_top + dev.GAT_D + dev.POLY_PAD / 2))
    rows["link"] = snap(rows["bar"] + PAD_HALF + dev.M1_B + dev.M1_A / 2)
    rows["top"] = snap(max(rows["link"] + dev.M1_A / 2 + dev.M1_B / 2, pre_top + dev.NW_C))
    return rows


# Drawing

def gate_pad(view, x, y):
    """A GatPoly pad with a contact, Via1 on top and a square Metal1 pad."""
    half = dev.POLY_PAD / 2
    view.box(dev.GATPOLY, x - half, y - half, x + half, y + half)
    dev.contact(view, x, y)
    dev.via(view, 1, x, y)
    view.box(dev.METAL1, x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)


def rail_wire(view, diffusion, y, rail):
    """Join a contact column to a rail above or below it."""
    end = diffusion.contact_ys[0] if rail < y else diffusion.contact_ys[-1]
    dev.wire(view, 1, diffusion.centre, end, diffusion.centre, rail)


def draw_half(view, half, rows, left, bl_x, rails, vias):
    """Draw one half of the driver in the left half's own coordinates."""
    n_top, p_bottom, tracks = rows["n_top"], rows["p_bottom"], rows["tracks"]
    n_row = dev.strip(view, "nmos", left, n_top, "top", half["n"])
    p_row = dev.strip(view, "pmos", left, p_bottom, "bottom", half["p"])
    n_bit, n_outer, _, n_inner, n_rail = n_row.items
    p_bit, p_outer, _, p_inner, p_rail = p_row.items

    # Drop both bit-line columns onto the bit line
    for diffusion in (n_bit, p_bit):
        ys = diffusion.contact_ys
        dev.via(view, 1, bl_x, snap_near((ys[0] + ys[-1]) / 2), upper_vertical=True)

    # Run the inner gate across the channel, with its pad on its own track
    view.box(dev.GATPOLY, min(n_inner.left, p_inner.left), n_top, max(n_inner.right, p_inner.right), p_bottom)
    x = n_inner.pad
    gate_pad(view, x, tracks[half["inner"]])
    vias[half["inner"]].append(view.x(x))

    # Jog the outer gate pads toward the bit line, clear of the inner gate
    x = outer_pad(n_inner)
    for gate, net, start in ((n_outer, "WE", n_top), (p_outer, "WEB", p_bottom)):
        y = tracks[net]
        view.box(dev.GATPOLY, gate.left, min(start, y), gate.right, max(start, y))
        gate_pad(view, x, y)
        view.box(dev.GATPOLY, x, y - dev.POLY_PAD / 2, gate.right, y + dev.POLY_PAD / 2)
        vias[net].append(view.x(x))

    # Tie the sources to the rails
    rail_wire(view, n_rail, n_top, rails["VSS"])
    rail_wire(view, p_rail, p_bottom, rails["VDD"])


def draw_inverters(canvas, inverters, rows, left, rails, vias):
    n_top, p_bottom, tracks = rows["n_top"], rows["p_bottom"], rows["tracks"]
    n_row = dev.strip(canvas, "nmos", left, n_top, "top", inverters["n"])
    p_row = dev.strip(canvas, "pmos", left, p_bottom, "bottom", inverters["p"])

    # Join the outputs across the channel, each with a via to its track
    for index, net in ((0, "WEB"), (4, "DB")):
        lower, upper = n_row.items[index], p_row.items[index]
        dev.wire(canvas, 1, lower.centre, lower.contact_ys[-1], upper.centre, upper.contact_ys[0])
        dev.via(canvas, 1, lower.centre, tracks[net])
        vias[net].append(lower.centre)

    # Run the gates across the channel, each with a pad on its input track
    for index, net in ((1, "WE"), (3, "D")):
        lower, upper = n_row.items[index], p_row.items[index]
        canvas.box(dev.GATPOLY, min(lower.left, upper.left), n_top, max(lower.right, upper.right), p_bottom)
        gate_pad(canvas, lower.pad, tracks[net])
        vias[net].append(lower.pad)

    rail_wire(canvas, n_row.items[2], n_top, rails["VSS"])
    rail_wire(canvas, p_row.items[2], p_bottom, rails["VDD"])


def draw_precharge(canvas, sides, equalizer, rows, bl_x, blb_x, pad_x, equalizer_left, rails):
    axis = (bl_x + blb_x) / 2
    bottom, bar, link = rows["pre_bottom"], rows["bar"], rows["link"]
    gates = []

    # Draw both sides, each linked up from its bit-line column
    for view, items in ((canvas, sides[0]), (canvas.mirrored(axis), sides[1])):
        row = dev.strip(view, "pmos", bl_x - COLUMN_HALF, bottom, "bottom", items)
        bit, gate, rail = row.items
        ys = bit.contact_ys
        dev.via(view, 1, bl_x, snap_near((ys[0] + ys[-1]) / 2), upper_vertical=True)
        dev.wire(view, 1, bl_x, ys[-1], bl_x, link)
        rail_wire(view, rail, bottom, rails["VDD"])
        gates.append(sorted((view.x(gate.left), view.x(gate.right))))
    row = dev.strip(canvas, "pmos", equalizer_left, bottom, "bottom", equalizer)
    gates.append((row.items[1].left, row.items[1].right))

    # Raise the gates into one PCB bar, with a pad up to Metal3
    for left, right in gates:
        canvas.box(dev.GATPOLY, left, bottom, right, bar)
    canvas.box(dev.GATPOLY, gates[0][0], bar - dev.GAT_A / 2, gates[1][1], bar + dev.GAT_A / 2)
    gate_pad(canvas, pad_x, bar)
    canvas.box(dev.METAL2, pad_x - M2_PAD / 2, bar - M2_PAD / 2, pad_x + M2_PAD / 2, bar + M2_PAD / 2)
    dev.via(canvas, 2, pad_x, bar, lower_vertical=False)

    # Link the equalizer to both bit-line columns above the bar
    for diffusion, x in ((row.items[0], bl_x), (row.items[2], blb_x)):
        dev.wire(canvas, 1, diffusion.centre, diffusion.contact_ys[-1], diffusion.centre, link)
        dev.wire(canvas, 1, min(x, diffusion.centre) - dev.M1_A / 2, link, max(x, diffusion.centre) + dev.M1_A / 2,
                 link)


def least_width(halves, inverters, sides, equalizer):
    """The least block width with the bit lines at their least distance from the edges."""
    _, driver = plan_half(halves[0], EDGE)
    plan_half(halves[1], EDGE)
    inverter_length = plan_inverters(inverters) - inverters["n"][0].left
    driver_span = 2 * (driver - EDGE + dev.ACT_B) + inverter_length
    _, _, precharge_span = plan_precharge(sides[0], equalizer, EDGE)
    return snap(max(driver_span, precharge_span) + 2 * EDGE)


def build(precharge_devices, driver_devices, width=WIDTH, bl_x=None, blb_x=None):
    """Draw the column periphery. Returns the canvas and a dict of figures the array uses."""
    halves, inverters, sides, equalizer = plan_strips(precharge_devices, driver_devices)
    bl_x = EDGE if bl_x is None else bl_x
    blb_x = width - EDGE if blb_x is None else blb_x
    for name, value in (("width", width), ("bl_x", bl_x), ("blb_x", blb_x)):
        if not dev.on_grid(value):
            raise LayoutError(f"{name}={value:g} um is off the {dev.GRID * 1000:.0f} nm grid")
    if bl_x < EDGE - 1e-9 or blb_x > width - EDGE + 1e-9:
        raise LayoutError(f"the bit lines must lie at least {EDGE:.3f} um inside the block edges")
    least = least_width(halves, inverters, sides, equalizer)
    span = least - 2 * EDGE
    if width < least - 1e-9 or blb_x - bl_x < span - 1e-9:
        raise LayoutError(f"width {width:.3f} um with bit lines at {bl_x:.3f} and {blb_x:.3f} um is too narrow: "
                          f"the least width is {least:.3f} um, with the bit lines {span:.3f} um apart")

    canvas = dev.Canvas.new(CELL)
    rows = stack_rows(halves, inverters, sides, equalizer)
    rails = {"VSS": snap_near(sum(rows["ptap"]) / 2), "VDD": snap_near(sum(rows["ntap"]) / 2)}
    axis = (bl_x + blb_x) / 2
    vias = {net: [] for net in TRACKS}

    # Draw the driver halves, then the inverters centred between them
    left, driver = plan_half(halves[0], bl_x)
    plan_half(halves[1], bl_x)
    draw_half(canvas, halves[0], rows, left, bl_x, rails, vias)
    draw_half(canvas.mirrored(axis), halves[1], rows, left, bl_x, rails, vias)
    length = plan_inverters(inverters)
    inverter_left = math.floor((bl_x + blb_x - length) / 2 / dev.GRID + 1e-6) * dev.GRID
    if inverter_left < driver + dev.ACT_B - 1e-9:
        raise LayoutError("the inverters do not fit between the driver halves")
    draw_inverters(canvas, inverters, rows, inverter_left, rails, vias)

    # Draw the precharge on top
    pad_x, equalizer_left, _ = plan_precharge(sides[0], equalizer, bl_x)
    draw_precharge(canvas, sides, equalizer, rows, bl_x, blb_x, pad_x, equalizer_left, rails)

    # Draw the channel tracks, and tie WE up to its Metal3 line at each gate
    for net, xs in vias.items():
        y = rows["tracks"][net]
        dev.wire(canvas, 2, min(xs) - TRACK_REACH, y, max(xs) + TRACK_REACH, y)
    for x in vias["WE"]:
        dev.via(canvas, 2, x, rows["tracks"]["WE"], lower_vertical=False)
    xs = vias["D"]
    y = rows["tracks"]["D"]
    canvas.pin(2, "D", min(xs) - TRACK_REACH, y - dev.M2_A / 2, max(xs) + TRACK_REACH, y + dev.M2_A / 2)
    d_point = (snap_near((min(xs) + max(xs)) / 2), y)

    # Run the Metal3 lines across the block
    lines = {"WE": rows["tracks"]["WE"], "PCB": rows["bar"]}
    for net, y in lines.items():
        dev.wire(canvas, 3, 0, y, width, y)
        canvas.pin(3, net, 0, y - dev.MN_A / 2, width, y + dev.MN_A / 2)

    # Run the bit lines full height in Metal2
    top = rows["top"]
    for name, x in (("BL", bl_x), ("BLB", blb_x)):
        canvas.box(dev.METAL2, x - dev.M2_A / 2, 0, x + dev.M2_A / 2, top)
        canvas.pin(2, name, x - dev.M2_A / 2, 0, x + dev.M2_A / 2, top)

    # Cover each PMOS row with pSD across the block, which joins the neighbour's by abutment
    canvas.box(dev.PSD, 0, rows["p_bottom"] - dev.PSD_I, width, rows["p_top"] + dev.PSD_I)
    canvas.box(dev.PSD, 0, rows["pre_bottom"] - dev.PSD_I, width, rows["pre_top"] + dev.PSD_I)

    # Draw the ties, the rails, the NWell and the outline
    bands = {}
    for name, kind, (bottom, high) in (("VSS", "ptap", rows["ptap"]), ("VDD", "ntap", rows["ntap"])):
        dev.tap(canvas, kind, dev.NW_C, bottom, width - dev.NW_C, high)
        y = rails[name]
        bands[name] = (round(y - RAIL / 2, 3), round(y + RAIL / 2, 3))
        canvas.box(dev.METAL1, 0, y - RAIL / 2, width, y + RAIL / 2)
        canvas.pin(1, name, 0, y - RAIL / 2, width, y + RAIL / 2)
    canvas.box(dev.NWELL, 0, rows["nwell_bottom"], width, top)
    canvas.box(dev.PR_BOUNDARY, 0, 0, width, top)
    return canvas, dict(width=width, height=top, least_width=least, bl_x=bl_x, blb_x=blb_x, rails=bands,
                        lines=lines, d=d_point)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the column periphery: precharge over write driver.")
    parser.add_argument("precharge", nargs="?", default="build/netlist/precharge.spice")
    parser.add_argument("driver", nargs="?", default="build/netlist/write_driver.spice")
    parser.add_argument("gds", nargs="?", default="build/gds/column.gds")
    parser.add_argument("--width", type=float, default=WIDTH, help="block width, the bitcell pitch (um)")
    parser.add_argument("--bl-x", type=float, help="BL centre (um), by default 0.46 in from the left edge")
    parser.add_argument("--blb-x", type=float, help="BLB centre (um), by default 0.46 in from the right edge")
    args = parser.parse_args(argv)
    try:
        precharge, driver = read(args.precharge, args.driver)
        print(f"read {len(precharge)} devices from {args.precharge} and {len(driver)} from {args.driver}")
        canvas, figures = build(precharge, driver, args.width, args.bl_x, args.blb_x)
    except (LayoutError, ValueError) as error:
        print(f"column: {error}", file=sys.stderr)
        return 1
    out = Path(args.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(out)
    print(f"wrote {out}: {figures['width']:.3f} x {figures['height']:.3f} um, least width "
          f"{figures['least_width']:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

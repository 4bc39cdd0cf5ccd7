# Word-line drivers of one array row

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))

import devices as dev  # noqa: E402
from devices import Diffusion, Gate  # noqa: E402

from hoist import netlist  # noqa: E402

CELL = "row_driver"
WL_CELL, WL_PORTS = "wl_driver", ["RSEL", "WL", "VDD", "VSS"]
WWL_CELL, WWL_PORTS = "wwl_driver", ["WSEL", "WWL", "VDD", "VSS"]
RAILS = {"nmos": "VSS", "pmos": "VDD"}
LEAST_WIDTH = 0.15

# Rails of a bitcell row, as offsets from its bottom and its top edge
VSS_BAND = (0.03, 0.33)
VDD_BAND = (0.54, 0.24)

# Each output device is drawn as two fingers, which keeps the PMOS row short enough for the bitcell's row pitch
FINGERS = 2

# Via pad reach across and along its wire, and the least Metal2 pad that meets M2.d
VIA_ACROSS = dev.V1_A / 2 + dev.V1_C
VIA_ALONG = dev.V1_A / 2 + dev.V1_C1
VIA2_ALONG = dev.VN_A / 2 + dev.VN_C1
INPUT_PAD = dev.least_length(dev.M2_A, dev.M2_D)
# Half width of the Metal1 under an input via, which is widened sideways to meet M1.d
INPUT_REACH = math.ceil(dev.M1_D / (2 * VIA_ALONG) / 2 / dev.GRID - 1e-6) * dev.GRID
# Metal1 of a contact column starts this far inside its Activ
COLUMN_INSET = dev.CNT_C - dev.M1_C1
# Enough contacts to fill every diffusion
FILL = 100


class LayoutError(Exception):
    pass


def snap(value):
    return math.ceil(value / dev.GRID - 1e-6) * dev.GRID


def on_grid(value):
    return round(value / dev.GRID) * dev.GRID


# Netlists

def read_one(path, cell, ports):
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


def find(devices, used, cell, kind, gate, one, other=None):
    """The unused device of the kind with that gate between the two nets. With other left open, any net
    that is no port of the cell will do, so the inverter's output may carry any name."""
    ports = WL_PORTS if cell == WL_CELL else WWL_PORTS
    for name, device in devices.items():
        sides = {device["d"], device["s"]}
        if name in used or device["kind"] != kind or device["g"] != gate or one not in sides:
            continue
        rest = (sides - {one}) or {one}
        if other is None and rest.isdisjoint(ports) or other in rest:
            if device["b"] != RAILS[kind]:
                raise LayoutError(f"{cell}: {name} has its bulk on {device['b']}, expected {RAILS[kind]}")
            used.add(name)
            return name, device
    between = f"{one} and {other}" if other else f"{one} and an inner net"
    raise LayoutError(f"{cell}: device missing from the netlist: no {kind} with gate {gate} between {between}")


def roles(wl_devices, wwl_devices):
    """Name the devices by their place in the drivers: {role: (name, device)}, plus the inverter's output net."""
    found = {}
    used = set()
    found["wl_n"] = find(wl_devices, used, WL_CELL, "nmos", "RSEL", "VSS", "WL")
    found["wl_p"] = find(wl_devices, used, WL_CELL, "pmos", "RSEL", "VDD", "WL")
    if unused := sorted(set(wl_devices) - used):
        raise LayoutError(f"{WL_CELL}: netlist devices with no place in the layout: {', '.join(unused)}")

    used = set()
    found["inv_n"] = find(wwl_devices, used, WWL_CELL, "nmos", "WSEL", "VSS")
    device = found["inv_n"][1]
    inner = device["d"] if device["s"] == "VSS" else device["s"]
    found["inv_p"] = find(wwl_devices, used, WWL_CELL, "pmos", "WSEL", "VDD", inner)
    found["wwl_n"] = find(wwl_devices, used, WWL_CELL, "nmos", inner, "VSS", "WWL")
    found["wwl_p"] = find(wwl_devices, used, WWL_CELL, "pmos", inner, "VDD", "WWL")
    if unused := sorted(set(wwl_devices) - used):
        raise LayoutError(f"{WWL_CELL}: netlist devices with no place in the layout: {', '.join(unused)}")
    return found, inner


def read(wl_netlist, wwl_netlist):
    """The transistors of both drivers, each {name: dict(kind, d, g, s, b, w, l)} with sizes in um."""
    wl_devices = read_one(wl_netlist, WL_CELL, WL_PORTS)
    wwl_devices = read_one(wwl_netlist, WWL_CELL, WWL_PORTS)
    roles(wl_devices, wwl_devices)
    return wl_devices, wwl_devices


# Frame

def frame_for(height, wl_y, wwl_y):
    """The frame of a bitcell row of the given pitch, with its rails on the usual bands."""
    return dict(height=height, vss=VSS_BAND, vdd=(round(height - VDD_BAND[0], 6), round(height - VDD_BAND[1], 6)),
                wl_y=wl_y, wwl_y=wwl_y)


def check_frame(frame):
    height, vss, vdd = frame["height"], tuple(frame["vss"]), tuple(frame["vdd"])
    for value in (height, *vss, *vdd, frame["wl_y"], frame["wwl_y"]):
        if not dev.on_grid(value):
            raise LayoutError(f"frame value {value:.6g} um is off the {dev.GRID * 1000:.0f} nm grid")
    if vss[0] < dev.PSD_C1 - 1e-9 or vss[1] - vss[0] < dev.CONTACTED - 1e-9:
        raise LayoutError(f"the VSS band {vss[0]:.3f} to {vss[1]:.3f} um cannot hold a ptap inside the cell")
    if vdd[1] + dev.NW_E > height + 1e-9 or vdd[1] - vdd[0] < dev.CONTACTED - 1e-9:
        raise LayoutError(f"the VDD band {vdd[0]:.3f} to {vdd[1]:.3f} um cannot hold an ntap in a "
                          f"{height:.3f} um row")
    for name in ("wl_y", "wwl_y"):
        if not vss[1] < frame[name] < vdd[0]:
            raise LayoutError(f"{name}={frame[name]:.3f} um lies outside the rails")
    if abs(frame["wl_y"] - frame["wwl_y"]) < dev.MN_A + dev.MN_B - 1e-9:
        raise LayoutError(f"WL and WWL at {frame['wl_y']:.3f} and {frame['wwl_y']:.3f} um are closer than one "
                          f"Metal3 pitch")


# Planning

def fingers(role, device):
    width = round(device["w"] / dev.GRID) * dev.GRID
    length = round(device["l"] / dev.GRID) * dev.GRID
    count = FINGERS if role.startswith(("wl_", "wwl_")) else 1
    first = dev.snap_down(width / count)
    sizes = [first] * (count - 1) + [round(width - first * (count - 1), 6)]
    if min(sizes) < LEAST_WIDTH - 1e-9:
        raise LayoutError(f"{role} is {width:.3f} um wide, too narrow for {count} fingers of {LEAST_WIDTH} um")
    return [(size, length) for size in sizes]


def clearance(length):
    """Contact to gate, wide enough that a poly contact over the gate in the channel keeps M1.b from the
    contact columns beside it."""
    return max(dev.GAT_D + dev.CNT_C, snap(dev.M1_B + dev.CNT_A / 2 - length / 2))


def plan_strips(found, inner):
    """The NMOS and PMOS strips, columns aligned: inverter, the WWL fingers, then the WL fingers."""
    strips = {}
    for kind, rail in (("nmos", "VSS"), ("pmos", "VDD")):
        side = kind[0]
        gates = []
        for role in ("inv", "wwl", "wl"):
            name, device = found[f"{role}_{side}"]
            for index, (width, length) in enumerate(fingers(f"{role}_{side}", device)):
                gates.append(Gate(f"{name}.{index}" if role != "inv" else name, width, length))
        nets = [inner, rail, "WWL", rail, "WL", rail]
        items = [Diffusion(nets[0], contacts=FILL)]
        for gate, net in zip(gates, nets[1:]):
            items += [gate, Diffusion(net, contacts=FILL)]
        strips[kind] = items

    # Give both gates of a column the longer length's room, the shorter one centred in it
    n_items, p_items = strips["nmos"], strips["pmos"]
    for index in range(1, len(n_items), 2):
        longest = max(n_items[index].length, p_items[index].length)
        room = clearance(longest)
        for items in (n_items, p_items):
            extra = round(longest - items[index].length, 6)
            before = dev.snap_down(extra / 2)
            items[index - 1].after = round(room + before, 6)
            items[index + 1].before = round(room + extra - before, 6)
    return n_items, p_items


def tallest(items):
    return max([dev.CONTACTED] + [item.width for item in items if isinstance(item, Gate)])


def widest_gate(items):
    return max(item.width for item in items if isinstance(item, Gate))


def stack_rows(n_items, p_items, frame):
    """Heights, bottom up: NMOS row, channel with the gate contacts, PMOS row. Refuses a frame too short."""
    vss_top, vdd_bottom = frame["vss"][1], frame["vdd"][0]
    psd_top = vss_top + dev.PSD_C1
    rows = {}
    rows["n_top"] = snap(max(vss_top + dev.ACT_B + tallest(n_items), psd_top + dev.PSD_D + tallest(n_items),
                             vss_top + dev.M1_B - COLUMN_INSET + tallest(n_items),
                             psd_top + dev.PSD_J + widest_gate(n_items),
                             vss_top + dev.GAT_D + dev.GAT_C + widest_gate(n_items)))
    rows["channel"] = snap(rows["n_top"] - COLUMN_INSET + dev.M1_B + VIA_ALONG)
    rows["p_bottom"] = snap(max(rows["channel"] + VIA_ALONG + dev.M1_B - COLUMN_INSET,
                                rows["n_top"] + dev.NW_D + dev.NW_C,
                                rows["n_top"] + dev.PSD_J + dev.PSD_I))
    rows["nwell_bottom"] = rows["p_bottom"] - dev.NW_C

    # The ntap sits clear of the PMOS pSD, of the gate end caps and of the contact columns
    p_top = rows["p_bottom"] + tallest(p_items)
    needed = max(p_top + dev.PSD_I + dev.PSD_D1, p_top + dev.ACT_B, p_top - COLUMN_INSET + dev.M1_B,
                 rows["p_bottom"] + widest_gate(p_items) + dev.GAT_C + dev.GAT_D)
    if needed > vdd_bottom + 1e-9:
        shortfall = needed - vdd_bottom
        raise LayoutError(f"the drivers do not fit a {frame['height']:.3f} um row: they need "
                          f"{frame['height'] + shortfall:.3f} um with the rails on the same bands")
    return rows


# Drawing

def column_via(canvas, x, ys, target):
    """Take a drain column to Metal3 at the target height: Via1 on the contact nearest it, Metal2 to the target,
    Via2 there. Returns the Metal3 pad's left end."""
    y = min(ys, key=lambda value: abs(value - target))
    dev.via(canvas, 1, x, y, upper_vertical=True)
    low, high = sorted((y, target))
    low, high = low - VIA_ALONG, high + VIA_ALONG

    # Lengthen a short Metal2 link towards the rows, to meet M2.d
    short = INPUT_PAD - (high - low)
    if short > 0:
        if target < y:
            high += snap(short)
        else:
            low -= snap(short)
    canvas.box(dev.METAL2, x - dev.M2_A / 2, low, x + dev.M2_A / 2, high)
    dev.via(canvas, 2, x, target, lower_vertical=True, upper_vertical=False)
    return x - VIA2_ALONG


def input_pad(canvas, name, x, y):
    """A poly contact with Via1 on it and a vertical Metal2 pad long enough for M2.d, labelled as a pin."""
    half = dev.POLY_PAD / 2
    canvas.box(dev.GATPOLY, x - half, y - half, x + half, y + half)
    dev.contact(canvas, x, y)
    dev.via(canvas, 1, x, y, upper_vertical=True)
    canvas.box(dev.METAL1, x - INPUT_REACH, y - VIA_ALONG, x + INPUT_REACH, y + VIA_ALONG)
    left, bottom, right, top = x - dev.M2_A / 2, y - INPUT_PAD / 2, x + dev.M2_A / 2, y + INPUT_PAD / 2
    canvas.box(dev.METAL2, left, bottom, right, top)
    canvas.pin(2, name, left, bottom, right, top)


def build(wl_devices, wwl_devices, frame):
    check_frame(frame)
    found, inner = roles(wl_devices, wwl_devices)
    n_items, p_items = plan_strips(found, inner)
    rows = stack_rows(n_items, p_items, frame)
    height, (vss_bottom, vss_top), (vdd_bottom, vdd_top) = frame["height"], frame["vss"], frame["vdd"]
    n_top, p_bottom, channel = rows["n_top"], rows["p_bottom"], rows["channel"]
    canvas = dev.Canvas.new(CELL)

    # Leave room on the left for the WSEL pad, one Metal1 space from the first drain column
    wsel_x = snap(max(dev.POLY_PAD / 2, INPUT_REACH, dev.M2_A / 2))
    left = snap(max(dev.NW_C, wsel_x + INPUT_REACH + dev.M1_B - dev.CNT_C))
    wsel_x = round(left + dev.CNT_C - dev.M1_B - INPUT_REACH, 6)

    # Draw both strips and check that their columns line up
    n_row = dev.strip(canvas, "nmos", left, n_top, "top", n_items)
    p_row = dev.strip(canvas, "pmos", left, p_bottom, "bottom", p_items)
    for n_item, p_item in zip(n_row.diffusions, p_row.diffusions):
        if abs(n_item.centre - p_item.centre) > 1e-6:
            raise LayoutError(f"{n_item.net} lies at {n_item.centre:.3f} um in the NMOS row and "
                              f"{p_item.centre:.3f} um in the PMOS row")
    width = snap(max(n_row.right, p_row.right) + dev.NW_C)
    n_inner, n_rail1, n_wwl, n_rail2, n_wl, n_rail3 = n_row.diffusions
    p_inner, p_rail1, p_wwl, p_rail2, p_wl, p_rail3 = p_row.diffusions
    n_gates, p_gates = n_row.gates, p_row.gates

    # Join each gate to the one above it across the channel
    for n_gate, p_gate in zip(n_gates, p_gates):
        canvas.box(dev.GATPOLY, n_gate.left, n_top, n_gate.right, channel)
        canvas.box(dev.GATPOLY, p_gate.left, channel, p_gate.right, p_bottom)
    bar = dev.GAT_A / 2

    # Bring WSEL out to its pad left of the inverter
    canvas.box(dev.GATPOLY, wsel_x, channel - bar, n_gates[0].right, channel + bar)
    input_pad(canvas, "WSEL", wsel_x, channel)

    # Join the inverter drains and take them to the WWL finger gates, contacted over the first finger
    x = on_grid(n_inner.centre)
    dev.wire(canvas, 1, x, n_inner.contact_ys[-1], x, p_inner.contact_ys[0])
    pad = n_gates[1].pad
    canvas.box(dev.GATPOLY, n_gates[1].left, channel - bar, n_gates[2].right, channel + bar)
    dev.poly_contact(canvas, pad, channel)
    canvas.box(dev.METAL1, x - dev.CNT_A / 2, channel - dev.M1_A / 2, pad + dev.CNT_A / 2, channel + dev.M1_A / 2)

    # Join the RSEL fingers and bring them to a pad over the last VSS column. The link to the pad is as tall as
    # the pad, which would otherwise leave a notch under Gat.b beside the last finger.
    rsel_x = on_grid(n_rail3.centre)
    canvas.box(dev.GATPOLY, n_gates[3].left, channel - bar, rsel_x, channel + bar)
    canvas.box(dev.GATPOLY, n_gates[4].left, channel - dev.POLY_PAD / 2, rsel_x, channel + dev.POLY_PAD / 2)
    input_pad(canvas, "RSEL", rsel_x, channel)

    # Join the output drains across the channel and take them to Metal3 at the bitcell's word lines
    ends = {}
    for name, n_side, p_side, target in (("WWL", n_wwl, p_wwl, frame["wwl_y"]), ("WL", n_wl, p_wl, frame["wl_y"])):
        x = on_grid(n_side.centre)
        dev.wire(canvas, 1, x, n_side.contact_ys[-1], x, p_side.contact_ys[0])
        ends[name] = column_via(canvas, x, n_side.contact_ys + p_side.contact_ys, target)
    for name, target in (("WWL", frame["wwl_y"]), ("WL", frame["wl_y"])):
        low, high = target - dev.MN_A / 2, target + dev.MN_A / 2
        canvas.box(dev.METAL3, ends[name], low, width, high)
        canvas.pin(3, name, ends[name], low, width, high)

    # Tie the sources to the rails
    for n_side, p_side in ((n_rail1, p_rail1), (n_rail2, p_rail2), (n_rail3, p_rail3)):
        x = on_grid(n_side.centre)
        dev.wire(canvas, 1, x, vss_top, x, n_side.contact_ys[0])
        dev.wire(canvas, 1, x, p_side.contact_ys[-1], x, vdd_bottom)

    # Draw the ties, the rails, the NWell and the outline
    dev.tap(canvas, "ptap", dev.PSD_C1, vss_bottom, width - dev.PSD_C1, vss_top)
    dev.tap(canvas, "ntap", dev.NW_E, vdd_bottom, width - dev.NW_E, vdd_top)
    for name, bottom, top in (("VSS", vss_bottom, vss_top), ("VDD", vdd_bottom, vdd_top)):
        canvas.box(dev.METAL1, 0, bottom, width, top)
        canvas.pin(1, name, 0, bottom, width, top)
    canvas.box(dev.NWELL, 0, rows["nwell_bottom"], width, height)
    canvas.box(dev.PR_BOUNDARY, 0, 0, width, height)
    return canvas, dict(width=width, height=height, rsel=(rsel_x, channel), wsel=(wsel_x, channel),
                        wl=(width, frame["wl_y"]), wwl=(width, frame["wwl_y"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the word-line drivers of one array row.")
    parser.add_argument("wl_netlist", nargs="?", default="build/netlist/wl_driver.spice")
    parser.add_argument("wwl_netlist", nargs="?", default="build/netlist/wwl_driver.spice")
    parser.add_argument("gds", nargs="?", default="build/gds/row_driver.gds")
    parser.add_argument("--height", type=float, default=5.07, help="row pitch of the bitcell in um")
    parser.add_argument("--wl-y", type=float, default=4.27, help="centre height of WL in um")
    parser.add_argument("--wwl-y", type=float, default=0.59, help="centre height of WWL in um")
    args = parser.parse_args(argv)
    try:
        wl_devices, wwl_devices = read(args.wl_netlist, args.wwl_netlist)
        print(f"read {len(wl_devices)} devices from {args.wl_netlist} and {len(wwl_devices)} from {args.wwl_netlist}")
        canvas, figures = build(wl_devices, wwl_devices, frame_for(args.height, args.wl_y, args.wwl_y))
    except (LayoutError, ValueError) as error:
        print(f"row_driver: {error}", file=sys.stderr)
        return 1
    out = Path(args.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(out)
    print(f"wrote {out}: {figures['width']:.3f} x {figures['height']:.3f} um, RSEL at {figures['rsel'][0]:.3f}, "
          f"{figures['rsel'][1]:.3f} and WSEL at {figures['wsel'][0]:.3f}, {figures['wsel'][1]:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

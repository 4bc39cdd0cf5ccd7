# RHSP16T bitcell layout

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))

import devices as dev  # noqa: E402
from devices import Diffusion, Gate  # noqa: E402

from hoist import netlist  # noqa: E402

CELL = "rhsp16t"
PORTS = ["BL", "BLB", "WL", "WWL", "VDD", "VSS"]
BULKS = {"nmos": "VSS", "pmos": "VDD"}

# Least Activ spacing between the sensitive nodes of one half and those of the other
HARDENED_PAIRS = [({"Q", "nb"}, {"S0", "nd"}), ({"QB", "na"}, {"S1", "nc"})]
HARDENED_SPACING = 1.62

# The right half is the left one mirrored, with its nets renamed
MIRROR = {"Q": "QB", "QB": "Q", "S1": "S0", "S0": "S1", "nb": "na", "na": "nb", "nc": "nd", "nd": "nc", "BL": "BLB", "BLB": "BL"}

# Strips of the left half, outer side first: (diffusion, gate, diffusion, ...)
N_ACCESS = ["BL", "WWL", "Q"]
N_MAIN = ["nc", "QB", "VSS", "QB", "Q", "S1", "nb"]
P_ACCESS = ["BL", "WL", "S1"]
P_MAIN = ["nc", "Q", "S1", "S0", "VDD", "QB", "nb"]

# Contacts away from the channel where a gate contact sits above them
ANCHORS = {("nmos", "VSS"): "far", ("nmos", "Q"): "far", ("pmos", "S1"): "far", ("pmos", "VDD"): "far"}

# Contact to gate in the main strips, so that a Metal1 stub with a via pad fits beside each gate column
MAIN_CLEARANCE = 0.22

# Metal1 reach of a single contact from its Activ edge, and of a Via1 pad from its track
CONTACT_REACH = dev.CNT_C + dev.CNT_A + dev.M1_C1
VIA_REACH = dev.V1_A / 2 + dev.V1_C1
# Least heights of the main nodes whose far contact shares its column with a pad at the channel edge
# (the bar contact over VSS, a top-track via under S1 in one half and under VDD in the other). Narrow
# neighbouring gates would otherwise leave the contact's Metal1 closer than M1.b to that pad. Both
# follow the bar and track placement in stack_rows.
UNDER_BAR = CONTACT_REACH + dev.M1_B - (dev.CNT_E - dev.M1_C1)
OVER_TRACK = CONTACT_REACH + dev.M1_B + VIA_REACH - dev.CNT_A / 2 - dev.CNT_E
HEIGHTS = {("n_main", "VSS"): UNDER_BAR, ("p_main", "S1"): OVER_TRACK, ("p_main", "VDD"): OVER_TRACK}
# Activ-free gap between the halves. It keeps nb at least 1.62 um from S0 within the PMOS row (and na from S1);
# the channel between the rows separates every other hardened pair.
GAP = 0.35
# Horizontal Metal2 tracks that cross the gap, lowest first
TRACKS = ["S1", "S0", "QB", "Q"]
TRACK_PITCH = dev.M2_A + dev.M2_B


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
        if device["w"] <= 0 or not dev.on_grid(device["w"]):
            raise LayoutError(f"{path}: {name} w={device['w']:.6g}u is off the {dev.GRID * 1000:.0f} nm grid")
        try:
            dev.check_length(name, device["l"])
        except ValueError as error:
            raise LayoutError(f"{path}: {error}") from None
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


# Drawing

def items_for(plan, names, devices, used, kind, clearance=None, row=None):
    items = []
    for index, net in enumerate(plan):
        if index % 2 == 0:
            items.append(Diffusion(names(net), before=clearance if index else None,
                                   after=clearance if index < len(plan) - 1 else None,
                                   anchor=ANCHORS.get((kind, net), "edge"),
                                   least_height=HEIGHTS.get((row, net), 0.0)))
        else:
            name, device = find_device(devices, used, kind, names(net), names(plan[index - 1]), names(plan[index + 1]))
            items.append(Gate(name, round(device["w"] / dev.GRID) * dev.GRID, round(device["l"] / dev.GRID) * dev.GRID))
    return items


def rename(right):
    return (lambda net: MIRROR.get(net, net)) if right else (lambda net: net)


def snap(value):
    return math.ceil(value / dev.GRID - 1e-6) * dev.GRID


def size_halves(devices):
    """Find each strip's transistors in the netlist, for the left half and its mirror image."""
    used = set()
    halves = []
    for right in (False, True):
        names = rename(right)
        halves.append(dict(
            names=names,
            n_access=items_for(N_ACCESS, names, devices, used, "nmos"),
            n_main=items_for(N_MAIN, names, devices, used, "nmos", MAIN_CLEARANCE, "n_main"),
            p_access=items_for(P_ACCESS, names, devices, used, "pmos"),
            p_main=items_for(P_MAIN, names, devices, used, "pmos", MAIN_CLEARANCE, "p_main")))
    if unused := sorted(set(devices) - used):
        raise LayoutError(f"netlist devices with no place in the layout: {', '.join(unused)}")

    # Refuse halves of unequal lengths, which the mirrored drawing cannot give
    for key in ("n_access", "n_main", "p_access", "p_main"):
        for one, other in zip(halves[0][key][1::2], halves[1][key][1::2]):
            if abs(one.length - other.length) > 1e-9:
                raise LayoutError(f"{one.name} and {other.name} differ in length ({one.length:g} and {other.length:g} um), "
                                  f"so the halves cannot be drawn mirrored")

    for half in halves:
        align_columns(half["n_main"], half["p_main"])
    return halves


def align_columns(n_items, p_items):
    """Give each main column the longer of its two gates, and centre the shorter gate in it with more room on
    each side. The diffusions then line up across the rows, so the nc and nb wires stay straight."""
    for index in range(1, len(n_items), 2):
        n_gate, p_gate = n_items[index], p_items[index]
        longest = max(n_gate.length, p_gate.length)
        for gate, items in ((n_gate, n_items), (p_gate, p_items)):
            extra = round(longest - gate.length, 6)
            before = dev.snap_down(extra / 2)
            items[index - 1].after += before
            items[index + 1].before += extra - before


def column_offset(half):
    """Distance from the VSS contact, under the bar pad, to the gate pad of the PMOS in the next column."""
    main_s1, p6 = half["p_main"][2], half["p_main"][3]
    return dev.snap_down(dev.CNT_A / 2 + main_s1.after + p6.length / 2)


def stack_rows(halves):
    """Heights, bottom up: ptap and VSS rail, WWL poly, NMOS row, channel of tracks, PMOS row, WL poly,
    ntap and VDD rail."""

    def items(kind):
        return [item for half in halves for key in (f"{kind}_access", f"{kind}_main") for item in half[key]]

    def widest_gate(kind):
        return max(item.width for item in items(kind) if isinstance(item, Gate))

    def tallest_activ(kind):
        return max(item.width if isinstance(item, Gate) else max(dev.CONTACTED, item.least_height) for item in items(kind))

    rows = {}
    rows["ptap_bottom"] = dev.PSD_C1
    rows["ptap_top"] = rows["ptap_bottom"] + dev.CONTACTED
    rows["wwl_bottom"] = rows["ptap_top"] + dev.GAT_D
    wwl_top = rows["wwl_bottom"] + dev.GAT_A
    rows["wwl_pin"] = rows["ptap_top"] + dev.M1_B + dev.CNT_A / 2

    # Keep the NMOS row clear of the WWL pin in the gap, whose Metal1 reaches under the nb contacts
    pin_clearance = max(dev.M1_B + CONTACT_REACH, dev.CNT_E + dev.CONTACTED)
    rows["n_top"] = snap(max(wwl_top + dev.GAT_B + dev.GAT_C + widest_gate("n"), wwl_top + dev.GAT_D + tallest_activ("n"),
                             rows["wwl_pin"] + dev.CNT_A / 2 + pin_clearance))
    rows["bar_bottom"] = rows["n_top"] + dev.GAT_D
    rows["bar_contact"] = rows["n_top"] + dev.CNT_E + dev.CNT_A / 2
    bar_pad_top = rows["bar_contact"] + dev.POLY_PAD / 2

    # Lift the lowest track until its gate pad, one column from a bar pad, clears that pad diagonally. A long gate
    # moves the pad aside, and then the bar under the pad sets the height.
    beside = max(min(column_offset(half) for half in halves) - dev.POLY_PAD, 0)
    rise = snap(math.sqrt(max(dev.GAT_B ** 2 - beside ** 2, 0)))
    lowest = max(bar_pad_top + rise + dev.POLY_PAD / 2, rows["bar_bottom"] + dev.GAT_A + dev.GAT_B + dev.POLY_PAD / 2)
    rows["tracks"] = {net: lowest + index * TRACK_PITCH for index, net in enumerate(TRACKS)}

    rows["p_bottom"] = rows["tracks"][TRACKS[-1]] + dev.CNT_A / 2 + dev.CNT_E
    p_top = rows["p_bottom"] + tallest_activ("p")
    rows["wl_bottom"] = snap(max(rows["p_bottom"] + widest_gate("p") + dev.GAT_C + dev.GAT_B, p_top + dev.GAT_D))

    # Keep the S1 link and the WL pin, one Metal1 space under the rail, clear of the PMOS contacts below them
    rows["ntap_bottom"] = snap(max(rows["wl_bottom"] + dev.GAT_A + dev.GAT_D, p_top + dev.PSD_I + dev.PSD_D1,
                                   rows["p_bottom"] + pin_clearance + dev.CNT_A + dev.M1_B))
    rows["ntap_top"] = rows["ntap_bottom"] + dev.CONTACTED
    rows["top"] = rows["ntap_top"] + dev.NW_E
    rows["nwell_bottom"] = rows["p_bottom"] - dev.NW_C
    if rows["nwell_bottom"] < rows["n_top"] + dev.NW_D - 1e-9:
        raise LayoutError("the channel is too short for the NWell edge")

    # Place the Q link and the S1 link one Metal1 space from the rails
    rows["q_link"] = rows["ptap_top"] + dev.M1_B + VIA_REACH
    rows["s1_link"] = rows["ntap_bottom"] - dev.M1_B - dev.M1_A / 2
    rows["wl_pin"] = rows["ntap_bottom"] - dev.M1_B - dev.CNT_A / 2
    return rows


def draw_half(view, half, rows, margin, vias):
    """Draw one half in the left half's own coordinates. Returns its strips."""
    names, tracks = half["names"], rows["tracks"]
    n_top, p_bottom = rows["n_top"], rows["p_bottom"]
    pad_width = dev.V1_A + 2 * dev.V1_C
    pad_length = dev.least_length(pad_width, dev.M1_D)

    # Place the strips, the main ones Act.b clear of the longer access strip
    n_access = dev.strip(view, "nmos", margin, n_top, "top", half["n_access"])
    p_access = dev.strip(view, "pmos", margin, p_bottom, "bottom", half["p_access"])
    main_left = max(n_access.right, p_access.right) + dev.ACT_B
    n_main = dev.strip(view, "nmos", main_left, n_top, "top", half["n_main"])
    p_main = dev.strip(view, "pmos", main_left, p_bottom, "bottom", half["p_main"])
    n_bitline, wwl_gate, access_q = n_access.items
    p_bitline, wl_gate, access_s1 = p_access.items
    n_nc, n7, vss, n6, main_q, n5, n_nb = n_main.items
    p_nc, p7, main_s1, p6, vdd, p5, p_nb = p_main.items

    def track_via(net, x):
        dev.via(view, 1, x, tracks[net])
        vias[net].append(view.x(x))

    # Land the bit-line contacts on Metal2
    for diffusion in (n_bitline, p_bitline):
        y = diffusion.contact_ys[0]
        dev.via(view, 1, diffusion.centre, y, upper_vertical=True)
        dev.wire(view, 1, diffusion.centre, y - pad_length / 2, diffusion.centre, y + pad_length / 2, pad_width)

    # Join both Q nodes under the NMOS row in Metal2, then take the main one up to its track
    link = rows["q_link"]
    dev.wire(view, 1, access_q.centre, link, access_q.centre, access_q.contact_ys[0])
    dev.wire(view, 1, main_q.centre, link, main_q.centre, tracks[names("Q")])
    for x in (access_q.centre, main_q.centre):
        dev.via(view, 1, x, link)
    reach = dev.V1_A / 2 + dev.M2_C1
    dev.wire(view, 2, access_q.centre - reach, link, main_q.centre + reach, link)
    track_via(names("Q"), main_q.centre)

    # Run nc and nb straight across the channel, each labelled at its middle
    for net, n_side, p_side in (("nc", n_nc, p_nc), ("nb", n_nb, p_nb)):
        dev.wire(view, 1, n_side.centre, n_side.contact_ys[0], n_side.centre, p_side.contact_ys[0])
        middle = round((n_side.contact_ys[0] + p_side.contact_ys[0]) / 2 / dev.GRID) * dev.GRID
        view.label(1, names(net), n_side.centre, middle)

    # Tie the sources to the rails
    dev.wire(view, 1, vss.centre, rows["ptap_top"], vss.centre, vss.contact_ys[0])
    dev.wire(view, 1, vdd.centre, vdd.contact_ys[0], vdd.centre, rows["ntap_top"])

    # Bridge the two QB gates above the NMOS row, with their contact over the VSS node
    view.box(dev.GATPOLY, n7.left, rows["bar_bottom"], n6.right, rows["bar_bottom"] + dev.GAT_A)
    dev.poly_contact(view, vss.centre, rows["bar_contact"])
    dev.wire(view, 1, vss.centre, rows["bar_contact"], vss.centre, tracks[names("QB")])
    track_via(names("QB"), vss.centre)

    # Bring gates to their tracks. A pad grows down, away from a via that the next column may hold one
    # track up, except on the top track, where it grows up.
    for gate, net, reaches_up in ((n5, "S1", True), (p7, "Q", False), (p6, "S0", False), (p5, "QB", False)):
        y = tracks[names(net)]
        if reaches_up:
            view.box(dev.GATPOLY, gate.left, n_top, gate.right, y)
        else:
            view.box(dev.GATPOLY, gate.left, y, gate.right, p_bottom)
        dev.poly_contact(view, gate.pad, y, via_above=True)
        if names(net) == TRACKS[-1]:
            dev.wire(view, 1, gate.pad, y - VIA_REACH, gate.pad, y - VIA_REACH + pad_length, pad_width)
        else:
            dev.wire(view, 1, gate.pad, y + VIA_REACH, gate.pad, y + VIA_REACH - pad_length, pad_width)
        vias[names(net)].append(view.x(gate.pad))

    # Join both S1 nodes above the PMOS row, then take the access one down to its track
    link = rows["s1_link"]
    dev.wire(view, 1, access_s1.centre, tracks[names("S1")], access_s1.centre, link)
    track_via(names("S1"), access_s1.centre)
    dev.wire(view, 1, main_s1.centre, main_s1.contact_ys[-1], main_s1.centre, link)
    dev.wire(view, 1, access_s1.centre - dev.M1_A / 2, link, main_s1.centre + dev.M1_A / 2, link)

    # Fill the pSD gap between the PMOS strips. A longer NMOS access gate pushes the main strips right, and
    # would otherwise leave two pieces closer than pSD.b.
    access_implant, main_implant = p_access.implant, p_main.implant
    if main_implant[0] > access_implant[2]:
        view.box(dev.PSD, access_implant[2], min(access_implant[1], main_implant[1]),
                 main_implant[0], max(access_implant[3], main_implant[3]))

    # Extend the access gates to the word-line poly
    view.box(dev.GATPOLY, wwl_gate.left, rows["wwl_bottom"], wwl_gate.right, n_top)
    view.box(dev.GATPOLY, wl_gate.left, p_bottom, wl_gate.right, rows["wl_bottom"] + dev.GAT_A)

    # Add the ties
    dev.tap(view, "ptap", margin, rows["ptap_bottom"], n_main.right, rows["ptap_top"])
    dev.tap(view, "ntap", margin, rows["ntap_bottom"], p_main.right, rows["ntap_top"])
    return n_access, n_main, p_access, p_main


def least_spacing(activ_by_net):
    """The least Activ spacing of each hardened pair, in um. Fails below the required spacing."""
    spacing = {}
    for first, second in HARDENED_PAIRS:
        one, other = db.Region(), db.Region()
        for net in first:
            one += activ_by_net.get(net, db.Region())
        for net in second:
            other += activ_by_net.get(net, db.Region())
        key = f"{'/'.join(sorted(first))} to {'/'.join(sorted(second))}"
        if one.is_empty() or other.is_empty():
            raise LayoutError(f"no Activ on one side of {key}: the nets were not drawn")

        # Sets farther apart than the search range count as the range itself
        reach = 5.0
        pairs = one.separation_check(other, dev.units(reach))
        least = min((pair.distance() * dev.DBU for pair in pairs.each()), default=reach)
        if least < HARDENED_SPACING - 1e-9:
            raise LayoutError(f"Activ of {key} is {least:.3f} um apart, less than {HARDENED_SPACING} um")
        spacing[key] = least
    return spacing


def build(devices):
    canvas = dev.Canvas.new(CELL)
    halves = size_halves(devices)
    rows = stack_rows(halves)
    margin = dev.NW_C
    vias = {net: [] for net in TRACKS}

    # Draw the left half, then the right one mirrored about the middle of the gap
    strips = draw_half(canvas, halves[0], rows, margin, vias)
    axis = strips[1].right + GAP / 2
    width = 2 * axis
    right = canvas.mirrored(axis)
    strips += draw_half(right, halves[1], rows, margin, vias)

    # Collect the source and drain Activ of each net, widened to the full band where it steps
    activ_by_net = {}
    for index, strip in enumerate(strips):
        view = canvas if index < 4 else right
        for item in strip.diffusions:
            low, high = strip.band(item.height)
            left, right_edge = sorted((view.x(item.left), view.x(item.right)))
            activ_by_net.setdefault(item.net, db.Region()).insert(
                db.Box(dev.units(left), dev.units(low), dev.units(right_edge), dev.units(high)))

    # Join the ptap pSD across the gap, where two pieces would sit closer than pSD.b
    canvas.box(dev.PSD, strips[1].right, rows["ptap_bottom"] - dev.PSD_C1, width - strips[1].right,
               rows["ptap_top"] + dev.PSD_C1)

    # Run the bit lines full height in Metal2
    for view, name in ((canvas, "BL"), (right, "BLB")):
        x = strips[0].items[0].centre
        view.box(dev.METAL2, x - dev.M2_A / 2, 0, x + dev.M2_A / 2, rows["top"])
        view.pin(2, name, x - dev.M2_A / 2, 0, x + dev.M2_A / 2, rows["top"])

    # Draw the tracks that cross the gap, each labelled for probing
    reach = dev.V1_A / 2 + dev.M2_C1
    for net, xs in vias.items():
        y = rows["tracks"][net]
        dev.wire(canvas, 2, min(xs) - reach, y, max(xs) + reach, y)
        canvas.label(2, net, min(xs), y)

    # Run the word-line poly across the cell, each with one contact and its pin in the gap
    pin_half = dev.least_length(dev.CNT_A, dev.M1_D / 2)
    for name, bottom, contact_y in (("WWL", rows["wwl_bottom"], rows["wwl_pin"]), ("WL", rows["wl_bottom"], rows["wl_pin"])):
        canvas.box(dev.GATPOLY, margin, bottom, width - margin, bottom + dev.GAT_A)
        canvas.box(dev.GATPOLY, axis - dev.POLY_PAD / 2, min(bottom, contact_y - dev.POLY_PAD / 2),
                   axis + dev.POLY_PAD / 2, max(bottom + dev.GAT_A, contact_y + dev.POLY_PAD / 2))
        dev.contact(canvas, axis, contact_y)
        low, high = contact_y - dev.CNT_A / 2, contact_y + dev.CNT_A / 2
        canvas.box(dev.METAL1, axis - pin_half, low, axis + pin_half, high)
        canvas.pin(1, name, axis - pin_half, low, axis + pin_half, high)

    # Draw the rails, the NWell and the outline
    for name, bottom, top in (("VSS", rows["ptap_bottom"], rows["ptap_top"]), ("VDD", rows["ntap_bottom"], rows["ntap_top"])):
        canvas.box(dev.METAL1, 0, bottom, width, top)
        canvas.pin(1, name, 0, bottom, width, top)
    canvas.box(dev.NWELL, 0, rows["nwell_bottom"], width, rows["top"])
    canvas.box(dev.PR_BOUNDARY, 0, 0, width, rows["top"])
    return canvas, dict(width=width, height=rows["top"], spacing=least_spacing(activ_by_net))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the RHSP16T bitcell.")
    parser.add_argument("netlist", nargs="?", default="build/netlist/rhsp16t.spice")
    parser.add_argument("gds", nargs="?", default="build/gds/rhsp16t.gds")
    args = parser.parse_args(argv)
    try:
        devices = read_netlist(args.netlist)
        print(f"read {len(devices)} devices from {args.netlist}")
        canvas, figures = build(devices)
    except (LayoutError, ValueError) as error:
        print(f"rhsp16t: {error}", file=sys.stderr)
        return 1
    out = Path(args.gds)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(out)
    print(f"wrote {out}: {figures['width']:.3f} x {figures['height']:.3f} um, "
          f"{figures['width'] * figures['height']:.2f} um2")
    for key, value in figures["spacing"].items():
        print(f"least Activ spacing {key}: {value:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Hardened Activ spacing script"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "spacing.py"
GDS = ROOT / "build" / "gds" / "rhsp16t.gds"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
LIMIT = 1.62

sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import make_spacing  # noqa: E402
import spacing  # noqa: E402


def run(gds, capsys):
    code = spacing.main([str(gds)])
    out, err = capsys.readouterr()
    print(f"{Path(gds).name}: exit {code}, {err.strip() or ' | '.join(out.splitlines())}")
    return code, out, err


def figures(out):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}


def setters(out):
    return {name: (one, other) for name, one, other in re.findall(r"^(\w+) is set by (\S+) against (\S+)$", out, re.M)}


def refused(gds, capsys, message):
    code, out, err = run(gds, capsys)
    assert code != 0
    assert not figures(out), "a refused case must print no figure"
    lines = err.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]


# Cases either side of the limit

@pytest.mark.parametrize("gap", [1.615, 1.625])
def test_gap_beside_limit(tmp_path, capsys, gap):
    gds = make_spacing.rows(tmp_path / "gap.gds", rows=[("Q", "S0", gap), *make_spacing.ROWS[1:]], gated={"Q", "S0"})
    code, out, _ = run(gds, capsys)
    assert code == 0
    values = figures(out)
    assert abs(values["q_s0_um"] - gap) < 0.001
    assert (values["q_s0_um"] >= LIMIT) == (gap > LIMIT)
    assert values["qb_s1_um"] == pytest.approx(2.0, abs=1e-4)
    assert setters(out)["q_s0_um"] == ("Q", "S0")


# Which pair sets the figure

@pytest.mark.parametrize("gaps, expected", [
    ((1.70, 1.80, 1.90, 1.75), {"q_s0_um": (1.70, "Q", "S0"), "qb_s1_um": (1.75, "na", "nc")}),
    ((1.80, 1.70, 1.75, 1.90), {"q_s0_um": (1.70, "nb", "nd"), "qb_s1_um": (1.75, "QB", "S1")}),
], ids=["labelled_pair", "stack_pair"])
def test_least_pair_sets_figure(tmp_path, capsys, gaps, expected):
    rows = [(first, second, gap) for (first, second, _), gap in zip(make_spacing.ROWS, gaps)]
    code, out, _ = run(make_spacing.rows(tmp_path / "order.gds", rows=rows), capsys)
    assert code == 0
    values, names = figures(out), setters(out)
    for figure, (value, one, other) in expected.items():
        assert values[figure] == pytest.approx(value, abs=1e-4)
        assert names[figure] == (one, other)


def test_cross_pair_sets_figure(tmp_path, capsys):
    # nb against S0, as in the bitcell's PMOS row
    rows = [("Q", "nd", 2.0), ("nb", "S0", 1.65), ("QB", "nc", 2.0), ("na", "S1", 1.68)]
    code, out, _ = run(make_spacing.rows(tmp_path / "cross.gds", rows=rows), capsys)
    assert code == 0
    assert figures(out) == pytest.approx({"q_s0_um": 1.65, "qb_s1_um": 1.68}, abs=1e-4)
    assert setters(out) == {"q_s0_um": ("nb", "S0"), "qb_s1_um": ("na", "S1")}


def test_corner_distance_is_euclidean(tmp_path, capsys):
    rows = [("Q", "S0", 2.0), *[(first, second, 3.0) for first, second, _ in make_spacing.ROWS[1:]]]
    code, out, _ = run(make_spacing.rows(tmp_path / "corner.gds", rows=rows, rises={"Q": 1.2}), capsys)
    assert code == 0
    assert figures(out)["q_s0_um"] == pytest.approx(math.hypot(2.0, 1.2), abs=1e-4)
    assert setters(out)["q_s0_um"] == ("Q", "S0")


def test_far_sets_are_measured_in_full(tmp_path, capsys):
    rows = [(first, second, 12.0) for first, second, _ in make_spacing.ROWS]
    code, out, _ = run(make_spacing.rows(tmp_path / "far.gds", rows=rows), capsys)
    assert code == 0
    assert figures(out) == pytest.approx({"q_s0_um": 12.0, "qb_s1_um": 12.0}, abs=1e-4)


def test_activ_under_gate_is_left_out(tmp_path, capsys):
    code, out, _ = run(make_spacing.gate_between(tmp_path / "gate.gds"), capsys)
    assert code == 0
    assert figures(out)["q_s0_um"] == pytest.approx(make_spacing.GATE, abs=1e-4)


# Refused cases

def test_missing_gds(tmp_path, capsys):
    refused(tmp_path / "absent.gds", capsys, "GDS not found")


@pytest.mark.parametrize("kind", ["truncated", "text"])
def test_garbled_gds(tmp_path, capsys, kind):
    refused(make_spacing.garbled(tmp_path / f"{kind}.gds", kind), capsys, "GDS cannot be read")


@pytest.mark.parametrize("count, message", [(0, "no top cell"), (2, "2 top cells")])
def test_top_cell_count(tmp_path, capsys, count, message):
    refused(make_spacing.top_cells(tmp_path / f"tops{count}.gds", count), capsys, message)


def test_missing_label(tmp_path, capsys):
    refused(make_spacing.rows(tmp_path / "unlabelled.gds", unlabelled={"nd"}), capsys, "no label nd")


def test_label_without_activ(tmp_path, capsys):
    refused(make_spacing.rows(tmp_path / "bare.gds", bare={"nc"}), capsys, "net nc has no source/drain Activ")


def test_label_off_metal(tmp_path, capsys):
    case = make_spacing.Case()
    for index, (first, second, gap) in enumerate(make_spacing.ROWS):
        case.piece(first, 0.0, index * 4.0)
        case.piece(second, make_spacing.WIDTH + gap, index * 4.0)
    case.label("S1", 20.0, 20.0)
    refused(case.write(tmp_path / "off_metal.gds"), capsys, "label S1 at (20.000, 20.000) lies on no Metal1 shape")


def test_label_on_two_nets(tmp_path, capsys):
    case = make_spacing.Case()
    for index, (first, second, gap) in enumerate(make_spacing.ROWS):
        case.piece(first, 0.0, index * 4.0)
        case.piece(second, make_spacing.WIDTH + gap, index * 4.0)
    case.piece("Q", 0.0, 20.0)
    refused(case.write(tmp_path / "open.gds"), capsys, "label Q marks 2 separate nets")


@pytest.mark.parametrize("first, second", [("Q", "S0"), ("nb", "S0"), ("na", "nc")])
def test_short(tmp_path, capsys, first, second):
    gds = make_spacing.rows(tmp_path / "short.gds", shorted=(first, second))
    refused(gds, capsys, f"{first} and {second} are one net")


def test_overlapping_activ(tmp_path, capsys):
    gds = make_spacing.rows(tmp_path / "overlap.gds", rows=[("Q", "S0", -0.1), *make_spacing.ROWS[1:]])
    refused(gds, capsys, "Q and S0 are one net")


def test_command_line_exit_codes(tmp_path):
    absent = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                            capture_output=True, text=True)
    print(f"absent.gds: exit {absent.returncode}, {absent.stderr.strip()}")
    assert absent.returncode != 0 and "GDS not found" in absent.stderr and not absent.stdout


# Extracted netlist beside the GDS

NETS = ["Q", "nb", "S0", "nd", "QB", "na", "S1", "nc"]


def test_netlist_with_every_net(tmp_path, capsys):
    gds = make_spacing.rows(tmp_path / "rows.gds")
    code = spacing.main([str(gds), "--netlist", str(make_spacing.netlist(tmp_path / "cells.spice", NETS))])
    out = capsys.readouterr().out
    print(out.strip())
    assert code == 0 and figures(out) == pytest.approx({"q_s0_um": 2.0, "qb_s1_um": 2.0}, abs=1e-4)


@pytest.mark.parametrize("nets, cell, message", [
    ([net for net in NETS if net != "nd"], "rhsp16t", "has no net nd"),
    (NETS, "other", "no .subckt rhsp16t"),
    (None, None, "netlist not found"),
])
def test_netlist_refused(tmp_path, capsys, nets, cell, message):
    path = tmp_path / "cells.spice"
    if nets is not None:
        make_spacing.netlist(path, nets, cell)
    code = spacing.main([str(make_spacing.rows(tmp_path / "rows.gds")), "--netlist", str(path)])
    out, err = capsys.readouterr()
    print(f"netlist: exit {code}, {err.strip()}")
    assert code != 0 and not figures(out) and message in err


# The drawn bitcell

def test_bitcell_against_hand_values():
    assert GDS.exists(), f"{GDS} is missing: run 'make layout' first"
    figures = spacing.measure(GDS)
    alone = spacing.measure(GDS, {"q_s0_um": (("Q",), ("S0",)), "qb_s1_um": (("QB",), ("S1",))})
    print("sets:", figures)
    print("labelled nets alone:", alone)

    # nb ends at x 3.99 and S0 starts at x 5.81 in the PMOS row, and the mirror image
    assert figures["q_s0_um"].distance == pytest.approx(1.82, abs=0.01)
    assert figures["qb_s1_um"].distance == pytest.approx(1.82, abs=0.01)
    assert (figures["q_s0_um"].one, figures["q_s0_um"].other) == ("nb", "S0")
    assert (figures["qb_s1_um"].one, figures["qb_s1_um"].other) == ("na", "S1")

    # Q corner (3.25, 1.34) to S0 corner (5.81, 3.48), across the channel between the rows
    for figure in ("q_s0_um", "qb_s1_um"):
        assert alone[figure].distance == pytest.approx(math.hypot(2.56, 2.14), abs=0.01)


def test_bitcell_against_layout_guard(tmp_path):
    assert NETLIST.exists(), f"{NETLIST} is missing: run 'make netlist' first"
    gds = tmp_path / "rhsp16t.gds"
    drawn = subprocess.run([sys.executable, str(ROOT / "layout" / "rhsp16t.py"), str(NETLIST), str(gds)],
                           capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    guard = {key: float(value) for key, value in
             re.findall(r"^least Activ spacing (.+): (\S+) um$", drawn.stdout, re.M)}
    figures = spacing.measure(gds)
    print("layout guard:", guard, "script:", figures)
    assert guard["Q/nb to S0/nd"] == pytest.approx(figures["q_s0_um"].distance, abs=0.0006)
    assert guard["QB/na to S1/nc"] == pytest.approx(figures["qb_s1_um"].distance, abs=0.0006)

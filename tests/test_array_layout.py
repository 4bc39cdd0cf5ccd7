"""8x8 array layout script"""

import subprocess
import sys
from pathlib import Path

import pytest

from hoist import netlist

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "sram8x8.py"
NETLIST = ROOT / "build" / "netlist" / "sram8x8.spice"
ROWS = COLUMNS = 8
CELL_PORTS = ["BL", "BLB", "WL", "WWL", "VDD", "VSS"]
PORTS = ([f"RSEL{row}" for row in range(ROWS)] + [f"WSEL{row}" for row in range(ROWS)] + ["PCB", "WE"]
         + [f"D{column}" for column in range(COLUMNS)] + ["SAE"] + [f"OUT{column}" for column in range(COLUMNS)]
         + [f"OUTB{column}" for column in range(COLUMNS)] + ["VDD", "VSS"])
INNER = ([f"bl{column}" for column in range(COLUMNS)] + [f"blb{column}" for column in range(COLUMNS)]
         + [f"wl{row}" for row in range(ROWS)] + [f"wwl{row}" for row in range(ROWS)])
CELL_NETS = [f"xr{row}c{column}_{net}" for row in range(ROWS) for column in range(COLUMNS)
             for net in ("q", "qb", "s0", "s1")]
# The paper's ratios to a 0.45 um access width, on the grid, at the least length
PAPER = {"N8": 0.45, "N1": 0.45, "P8": 0.45, "P1": 0.45, "N6": 0.45, "N4": 0.45, "N5": 0.225, "P5": 0.225,
         "N3": 0.225, "P4": 0.225, "P6": 0.155, "P2": 0.155, "P7": 0.765, "N7": 0.765, "P3": 0.765, "N2": 0.765}
TEXTS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0)}


def committed():
    assert NETLIST.exists(), f"{NETLIST} is missing: run 'make netlist' first"
    return NETLIST.read_text()


def draw(netlist_path, gds):
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist_path), str(gds)], capture_output=True, text=True)
    print(f"{Path(netlist_path).name}: exit {result.returncode}, {result.stderr.strip() or result.stdout.strip()}")
    return result


def labels(gds):
    """{text: [(x, y, metal region)]} of the top cell, and the top cell."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = {}
    for text_layer, metal_layer in TEXTS.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(*metal_layer))).merged()
        for shape in top.shapes(layout.layer(*text_layer)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found.setdefault(shape.text.string, []).append(metal.interacting(db.Region(db.Box(point, point).enlarged(1))))
    return found, layout, top


def resized(tmp_path, widths):
    text = netlist.resize(committed(), widths, "rhsp16t", CELL_PORTS, lengths={name: 0.13 for name in widths})
    path = tmp_path / "sram8x8.spice"
    path.write_text(text)
    return path


def pitch(result):
    line = [line for line in result.stdout.splitlines() if line.startswith("wrote")][0]
    return float(line.split("cells at ")[1].split(" x ")[0])


def test_committed_sizing_is_flat_and_labelled(tmp_path):
    gds = tmp_path / "sram8x8.gds"
    result = draw(NETLIST, gds)
    assert result.returncode == 0
    found, layout, top = labels(gds)
    assert top.name == "sram8x8" and top.child_cells() == 0
    for name in PORTS + INNER + CELL_NETS:
        assert name in found, f"no label {name}"
        assert len(found[name]) == 1, f"{len(found[name])} labels {name}"
        assert not found[name][0].is_empty(), f"label {name} lies on no metal of its layer"


def test_second_sizing_retiles_without_edits(tmp_path):
    first = draw(NETLIST, tmp_path / "committed.gds")
    second = draw(resized(tmp_path, PAPER), tmp_path / "paper.gds")
    assert first.returncode == 0 and second.returncode == 0
    assert pitch(first) != pitch(second)
    found, layout, top = labels(tmp_path / "paper.gds")
    import klayout.db as db

    width = top.bbox().width() * layout.dbu
    cells_width = COLUMNS * pitch(second)
    assert width > cells_width
    for name in CELL_NETS + INNER:
        assert len(found[name]) == 1 and not found[name][0].is_empty(), f"label {name} is not on metal"

    # the cells' word-line vias: two a cell
    vias = db.Region(top.begin_shapes_rec(layout.layer(29, 0)))
    strap = db.Region(top.begin_shapes_rec(layout.layer(30, 0)))
    assert vias.count() >= 2 * ROWS * COLUMNS
    assert strap.merged().count() >= 2 * ROWS


def script():
    sys.path.insert(0, str(SCRIPT.parent))
    import sram8x8

    return sram8x8


@pytest.mark.parametrize("width, refused", [(8.33, False), (8.335, True)])
def test_block_wider_than_a_column_is_refused(width, refused):
    array = script()
    if refused:
        with pytest.raises(array.LayoutError, match="wider than the 8.330 um column pitch"):
            array.fits("the sense amplifier", width, 8.33)
    else:
        array.fits("the sense amplifier", width, 8.33)


@pytest.mark.parametrize("case, message", [
    ("absent", "netlist not found"),
    ("garbled", "cannot read"),
    ("no_cell", "expected one .subckt rhsp16t"),
])
def test_refused_netlist_writes_no_gds(tmp_path, case, message):
    path = tmp_path / "sram8x8.spice"
    if case == "garbled":
        path.write_text(committed().replace("XN8 BL WWL Q VSS", "XN8 BL WWL", 1))
    elif case == "no_cell":
        path.write_text(committed().replace(".subckt rhsp16t", ".subckt rhsp16x", 1))
    gds = tmp_path / "sram8x8.gds"
    result = draw(path, gds)
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert not gds.exists()


def test_every_struck_and_probed_net_is_labelled(tmp_path):
    import re

    deck = (ROOT / "benches" / "pattern.sp").read_text()
    struck = set(re.findall(r"(?m)^i\w+ (?:0 )?xdut\.(xr\d+c\d+)\.(\w+)", deck))
    seeded = set(re.findall(r"xdut\.(xr\d+c\d+)\.(\w+)", deck))
    probed = set(re.findall(r"v\(xdut\.(\w+)\)", deck))
    assert len(struck) == 2 * ROWS * COLUMNS, f"{len(struck)} struck nodes"
    assert len(seeded) == 4 * ROWS * COLUMNS, f"{len(seeded)} nodes named inside the cells"
    gds = tmp_path / "sram8x8.gds"
    assert draw(NETLIST, gds).returncode == 0
    found, _, _ = labels(gds)
    for cell, node in sorted(seeded):
        name = f"{cell}_{node}"
        assert name in found and not found[name][0].is_empty(), f"the net {name} has no label on metal"
    for name in sorted(probed):
        assert name in found, f"the probed net {name} has no label"

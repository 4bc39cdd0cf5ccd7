"""Sense amplifier layout script"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "sense_amp.py"
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "build" / "netlist" / "sense_amp.spice"
PORTS = {"BL", "BLB", "SAE", "OUT", "OUTB", "VDD", "VSS"}
PROBES = {"tail", "xl", "xr"}
GROUPS = {"tail": ["NT1", "NT2"], "input_pair": ["NI1", "NI2"], "latch_n": ["NL1", "NL2"],
          "latch_p": ["PL1", "PL2"], "precharge": ["PC1", "PC2"], "inner_precharge": ["PX1", "PX2"],
          "equalizer": ["PE"]}
# Unequal groups, with odd lengths that put the axis between grid points
UNEQUAL = {"tail": (0.15, 0.135), "input_pair": (4.0, 0.13), "latch_n": (0.15, 0.245), "latch_p": (2.5, 0.5),
           "precharge": (0.155, 0.13), "inner_precharge": (3.0, 0.2), "equalizer": (0.6, 0.315)}


def draw(netlist, gds):
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(gds)], capture_output=True, text=True)
    print(f"{Path(netlist).name}: exit {result.returncode}, {result.stderr.strip() or result.stdout.strip()}")
    return result


def script():
    sys.path.insert(0, str(SCRIPT.parent))
    import sense_amp

    return sense_amp


def committed():
    assert NETLIST.exists(), f"{NETLIST} is missing: run 'make netlist' first"
    return script().read_netlist(NETLIST)


def region(layout, cell, spec):
    import klayout.db as db

    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


@pytest.mark.parametrize("netlist, message", [
    ("absent.spice", "netlist not found"),
    ("sense_amp_layout_garbled.spice", "cannot read"),
    ("sense_amp_layout_offgrid.spice", "off the 5 nm grid"),
    ("sense_amp_layout_missing_device.spice", "device missing"),
    ("sense_amp_layout_extra_device.spice", "no place in the layout: NT3"),
])
def test_refused_netlist_writes_no_gds(tmp_path, netlist, message):
    source = tmp_path / netlist if netlist == "absent.spice" else CASES / netlist
    gds = tmp_path / "sense_amp.gds"
    result = draw(source, gds)
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert not gds.exists()


def test_committed_netlist_gives_labelled_cell(tmp_path):
    import klayout.db as db

    assert NETLIST.exists(), f"{NETLIST} is missing: run 'make netlist' first"
    gds = tmp_path / "sense_amp.gds"
    result = draw(NETLIST, gds)
    assert result.returncode == 0, result.stderr

    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["sense_amp"]
    top = layout.top_cell()
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            texts.setdefault(shape.text_string, []).append((info.layer, info.datatype, shape.text.trans.disp))
    print("labels:", {name: [layer[:2] for layer in layers] for name, layers in sorted(texts.items())})
    assert PORTS | PROBES <= set(texts)
    assert len(texts["VSS"]) == 1
    for probe in PROBES:
        assert any(layer == 8 and datatype == 25 for layer, datatype, _ in texts[probe]), f"{probe} is not on Metal1"

    # Each port's text sits on a metal's text purpose, inside a pin shape of that metal
    for port in PORTS:
        placed = [(layer, point) for layer, datatype, point in texts[port] if datatype == 25]
        assert placed, f"{port} has no text on a text purpose"
        assert any(region(layout, top, (layer, 2)).interacting(db.Region(db.Box(point, point).enlarged(1))).count()
                   for layer, point in placed), f"{port} has no pin shape under its text"


@pytest.mark.parametrize("sizing", ["committed", "unequal"])
def test_devices_are_mirror_symmetric(sizing):
    import klayout.db as db

    cell = script()
    devices = committed()
    if sizing == "unequal":
        for group, (width, length) in UNEQUAL.items():
            for name in GROUPS[group]:
                devices[name].update(w=width, l=length)
    canvas, figures = cell.build(devices)
    flip = db.Trans(db.Trans.M90, round(figures["width"] * 1000), 0)
    for name, spec in (("Activ", (1, 0)), ("GatPoly", (5, 0))):
        shapes = region(canvas.layout, canvas.cell, spec)
        left = shapes ^ shapes.transformed(flip)
        print(f"{sizing}: {figures['width']:.3f} x {figures['height']:.3f} um, {name} differs from its mirror "
              f"over {left.area() * 1e-6:.4f} um2")
        assert not shapes.is_empty() and left.is_empty()


def test_figures_match_the_boundary(tmp_path):
    import klayout.db as db

    canvas, figures = script().build(committed())
    gds = tmp_path / "sense_amp.gds"
    canvas.write(gds)
    layout = db.Layout()
    layout.read(str(gds))
    boundary = region(layout, layout.top_cell(), (189, 4)).bbox()
    print(f"figures {figures['width']:.3f} x {figures['height']:.3f} um, boundary {boundary}")
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert boundary.width() == round(figures["width"] * 1000)
    assert boundary.height() == round(figures["height"] * 1000)

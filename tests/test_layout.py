"""Bitcell layout script"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rhsp16t.py"
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
PORTS = {"BL", "BLB", "WL", "WWL", "VDD", "VSS"}
PROBES = {"Q", "QB", "S0", "S1"}


def draw(netlist, gds):
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), str(gds)],
                            capture_output=True, text=True)
    print(f"{Path(netlist).name}: exit {result.returncode}, {result.stderr.strip() or result.stdout.strip()}")
    return result


@pytest.mark.parametrize("netlist, message", [
    ("absent.spice", "netlist not found"),
    ("layout_garbled.spice", "cannot read"),
    ("layout_offgrid.spice", "off the 5 nm grid"),
    ("layout_missing_device.spice", "device missing"),
])
def test_refused_netlist_writes_no_gds(tmp_path, netlist, message):
    source = tmp_path / netlist if netlist == "absent.spice" else CASES / netlist
    gds = tmp_path / "rhsp16t.gds"
    result = draw(source, gds)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert not gds.exists()


def test_real_netlist_gives_labelled_cell(tmp_path):
    import klayout.db as db

    assert NETLIST.exists(), f"{NETLIST} is missing: run 'make netlist' first"
    gds = tmp_path / "rhsp16t.gds"
    result = draw(NETLIST, gds)
    assert result.returncode == 0, result.stderr
    assert gds.exists()

    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["rhsp16t"]
    top = layout.top_cell()
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            texts.setdefault(shape.text_string, []).append((info.layer, info.datatype))
    print("labels:", {name: layers for name, layers in sorted(texts.items())})
    assert PORTS | PROBES <= set(texts)
    assert len(texts["VSS"]) == 1

    # Each port's text sits on a metal's text purpose, and that metal has a pin shape
    pins = {layout.get_info(index).layer for index in layout.layer_indexes()
            if layout.get_info(index).datatype == 2 and not top.shapes(index).is_empty()}
    for port in PORTS:
        assert any(datatype == 25 and layer in pins for layer, datatype in texts[port]), f"{port} has no pin"


def spacing_guard():
    sys.path.insert(0, str(SCRIPT.parent))
    import rhsp16t

    return rhsp16t


def activ(left, right):
    import klayout.db as db

    return db.Region(db.Box(round(left * 1000), 0, round(right * 1000), 450))


@pytest.mark.parametrize("gap, passes", [(1.615, False), (1.62, True), (1.625, True)])
def test_spacing_guard_at_its_limit(gap, passes):
    cell = spacing_guard()
    nets = {"Q": activ(0.0, 0.6), "S0": activ(0.6 + gap, 1.2 + gap),
            "QB": activ(10.0, 10.6), "S1": activ(20.0, 20.6)}
    if passes:
        spacing = cell.least_spacing(nets)
        assert spacing["Q/nb to S0/nd"] == pytest.approx(gap)
        assert spacing["QB/na to S1/nc"] == pytest.approx(5.0)
    else:
        with pytest.raises(cell.LayoutError, match="1.615 um apart"):
            cell.least_spacing(nets)


@pytest.mark.parametrize("close", ["nb", "nd"])
def test_spacing_guard_takes_least_of_set(close):
    # a stack node closer than Q and S0 sets the figure, on either side
    cell = spacing_guard()
    nets = {"Q": activ(0.0, 0.6), "S0": activ(4.0, 4.6), "QB": activ(10.0, 10.6), "S1": activ(20.0, 20.6)}
    nets[close] = activ(2.1, 2.3) if close == "nb" else activ(2.4, 2.6)
    spacing = cell.least_spacing(nets)
    assert spacing["Q/nb to S0/nd"] == pytest.approx(1.7 if close == "nb" else 1.8)


def test_spacing_guard_refuses_missing_net():
    cell = spacing_guard()
    nets = {"Q": activ(0.0, 0.6), "QB": activ(10.0, 10.6), "S1": activ(20.0, 20.6)}
    with pytest.raises(cell.LayoutError, match="not drawn"):
        cell.least_spacing(nets)

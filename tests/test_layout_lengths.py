"""Bitcell layout over the drawn channel lengths"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest
from test_layout import draw

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rhsp16t.py"
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
SCHEMATIC = ROOT / "cells" / "rhsp16t.sch"
LIMITS = "signoff/rhsp16t.limits.toml"

# Groups at 0.30 um in the mixed drawing. They put the long gate in the NMOS row of one main column and in the
# PMOS row of the other, and make the NMOS access strip the longer one.
MIXED = {"access_n": 0.30, "pulldown": 0.30, "read_stack": 0.30}

# Corners of the search's range, every group at one width and one length
CORNERS = {
    "narrow-short": (0.15, 0.13),
    "narrow-long": (0.15, 0.50),
    "wide-short": (2.0, 0.13),
    "wide-long": (2.0, 0.50),
}

CONFIG = """\
include = "{limits}"
name = "{name}"

[library]
cells = ["rhsp16t"]
layout = "{gds}"
schematic = "{netlist}"

[[cell]]
name = "rhsp16t"
ports = "BL BLB WL WWL VDD VSS"
parasitics = "rc"
"""


def script():
    sys.path.insert(0, str(SCRIPT.parent))
    import rhsp16t

    return rhsp16t


def groups():
    from hoist import schematic

    return schematic.groups(schematic.read(SCHEMATIC))


def sized_netlist(path, widths=None, lengths=None):
    """Write the built netlist with the given group widths and lengths in um, the others as built."""
    from hoist import netlist

    assert NETLIST.exists(), f"{NETLIST} is missing: run 'make netlist' first"
    text = NETLIST.read_text()
    built = netlist.read(NETLIST, "rhsp16t", script().PORTS, text=text)
    by_group = {name: group for group, names in groups().items() for name in names}
    device_widths = {name: (widths or {}).get(by_group[name], device["w"]) for name, device in built.items()}
    device_lengths = {name: (lengths or {}).get(by_group[name], device["l"]) for name, device in built.items()}

    # the writer reads its result back and refuses any size that did not land
    path.write_text(netlist.resize(text, device_widths, "rhsp16t", script().PORTS, path=path,
                                   lengths=device_lengths))
    return netlist.read(path, "rhsp16t", script().PORTS)


def signoff(config_dir, name, gds, netlist, checks):
    """Run the sign-off groups on one drawing under its own name, and return the report."""
    assert shutil.which("signoff"), "signoff is not on the PATH"
    config = config_dir / f"{name}.toml"
    config.write_text(CONFIG.format(limits=LIMITS, name=name, gds=gds, netlist=netlist))

    # Clear the last report, so that a run which writes none cannot pass on an old one
    report = ROOT / "build" / "signoff" / name / "report.json"
    report.unlink(missing_ok=True)

    start = time.monotonic()
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    # One call runs the given checks once each. No clock is set here, because signoff fails a tool that hangs.
    result = subprocess.run(["signoff", "run", str(config), "--only", ",".join(checks)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout.strip())
    print(f"{name}: signoff exit {result.returncode} after {time.monotonic() - start:.0f} s")
    assert result.returncode == 0, result.stderr.strip() or result.stdout.strip().splitlines()[-1]
    assert report.exists(), f"signoff wrote no {report}"
    verdict = json.loads(report.read_text())
    for check in checks:
        assert verdict["checks"][check]["status"] == "pass", f"{check}: {verdict['checks'][check]}"
    return verdict


# Refusals

@pytest.mark.parametrize("netlist, message", [
    ("layout_short_gate.spice", "N5 has l=0.125u, outside the drawn range 0.13 to 0.5 um"),
    ("layout_long_gate.spice", "P7 has l=0.505u, outside the drawn range 0.13 to 0.5 um"),
    ("layout_offgrid_length.spice", "N6 has l=0.1325u, off the 5 nm grid"),
    ("layout_unequal_halves.spice", "N8 and N1 differ in length"),
])
def test_length_outside_range_is_refused(tmp_path, netlist, message):
    gds = tmp_path / "rhsp16t.gds"
    result = draw(CASES / netlist, gds)
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert not gds.exists()


@pytest.mark.parametrize("length, drawn", [(0.125, False), (0.13, True), (0.135, True), (0.5, True),
                                           (0.505, False), (0.2025, False)])
def test_strip_takes_lengths_in_range(length, drawn):
    sys.path.insert(0, str(SCRIPT.parent))
    import devices as dev

    canvas = dev.Canvas.new("strip")
    items = [dev.Diffusion("S"), dev.Gate("M1", 0.5, length), dev.Diffusion("D")]
    if drawn:
        strip = dev.strip(canvas, "pmos", 0.0, 0.0, "bottom", items)
        print(f"L {length}: strip of {strip.right - strip.left:.3f} um, contact column at {items[1].pad:.3f} um")
        assert items[1].right - items[1].left == pytest.approx(length)
        assert dev.on_grid(items[1].pad) and abs(items[1].pad - items[1].centre) < dev.GRID / 2 + 1e-9
    else:
        with pytest.raises(ValueError, match=r"M1 has l=.*(outside the drawn range|off the 5 nm grid)"):
            dev.strip(canvas, "pmos", 0.0, 0.0, "bottom", items)


# Drawing

def test_longer_gates_widen_the_cell(tmp_path):
    cell = script()
    figures = {}
    for length in (0.13, 0.30, 0.50):
        devices = sized_netlist(tmp_path / f"rhsp16t_{length}.spice", lengths={group: length for group in groups()})
        _, figures[length] = cell.build(devices)
        spacing = min(figures[length]["spacing"].values())
        print(f"L {length}: {figures[length]['width']:.3f} x {figures[length]['height']:.3f} um, "
              f"least hardened spacing {spacing:.3f} um")
    for shorter, longer in ((0.13, 0.30), (0.30, 0.50)):
        assert figures[longer]["width"] > figures[shorter]["width"]
        assert min(figures[longer]["spacing"].values()) >= min(figures[shorter]["spacing"].values())

    # each half widens by its access gate and its three main columns, so 8 gates in all
    for length in (0.30, 0.50):
        assert figures[length]["width"] == pytest.approx(figures[0.13]["width"] + 8 * (length - 0.13), abs=0.006)


def test_mixed_lengths_extract_at_their_length(tmp_path):
    netlist = tmp_path / "rhsp16t.spice"
    devices = sized_netlist(netlist, lengths=MIXED)
    gds = tmp_path / "rhsp16t.gds"
    assert draw(netlist, gds).returncode == 0

    name = "rhsp16t-lengths-mixed"
    signoff(tmp_path, name, gds, netlist, ["drc", "lvs", "pex"])

    # Compare the extracted lengths with the netlist's, by model and width
    extracted = ROOT / "build" / "signoff" / name / "netlists" / "rhsp16t.spice"
    assert extracted.exists(), f"signoff extracted no {extracted}"
    found = sorted((match[1], round(float(match[2]), 3), round(float(match[3]), 3)) for match in
                   re.finditer(r"^X\S*\s.*?(sg13_lv_[np]mos)\s.*?\bw=([\d.]+)u\s+l=([\d.]+)u", extracted.read_text(), re.M))
    wanted = sorted((f"sg13_lv_{device['kind']}", device["w"], device["l"]) for device in devices.values())
    long_gates = [device for device in found if device[2] == 0.3]
    print(f"extracted {len(found)} devices, {len(long_gates)} at l=0.3u: {long_gates}")
    assert len(long_gates) == sum(1 for group in MIXED for _ in groups()[group])
    assert found == wanted


@pytest.mark.parametrize("corner", CORNERS)
def test_range_corner_is_drc_clean(tmp_path, corner):
    width, length = CORNERS[corner]
    netlist = tmp_path / "rhsp16t.spice"
    every = list(groups())
    sized_netlist(netlist, widths={group: width for group in every}, lengths={group: length for group in every})
    gds = tmp_path / "rhsp16t.gds"
    assert draw(netlist, gds).returncode == 0
    signoff(tmp_path, f"rhsp16t-lengths-{corner}", gds, netlist, ["drc"])

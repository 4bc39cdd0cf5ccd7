"""Device sizes of the datasheet templates against the netlists"""

import re
from pathlib import Path

import pytest

from hoist import netlist

ROOT = Path(__file__).resolve().parent.parent
PORTS = {
    "rhsp16t": ["BL", "BLB", "WL", "WWL", "VDD", "VSS"],
    "sense_amp": ["BL", "BLB", "SAE", "OUT", "OUTB", "VDD", "VSS"],
}


def size_rows(text):
    """{device: (w, l)} from the Device sizes list-table of a template, sizes in um."""
    start = text.find(".. list-table:: Device sizes")
    if start < 0:
        raise ValueError("no Device sizes table")
    block = text[start:].split("\n\n", 2)[1]
    cells = re.findall(r"^\s*(\*)?\s*- (.*)$", block, re.M)
    if not cells or len(cells) % 3:
        raise ValueError("Device sizes table does not have three columns")
    rows = [[cell for _, cell in cells[index:index + 3]] for index in range(0, len(cells), 3)]
    if rows[0] != ["Group", "Devices", "W / L (um)"]:
        raise ValueError(f"Device sizes header is {rows[0]}")
    sizes = {}
    for group, devices, size in rows[1:]:
        match = re.fullmatch(r"([\d.]+) / ([\d.]+)", size.strip())
        if not match:
            raise ValueError(f"{group}: unreadable size {size!r}")
        for name in re.sub(r"\([^)]*\)", "", devices).split(","):
            sizes[name.strip()] = (float(match[1]), float(match[2]))
    return sizes


def differences(sizes, devices):
    """Each disagreement between the table and the netlist, in words."""
    found = []
    for name in sorted(set(sizes) | set(devices)):
        if name not in devices:
            found.append(f"{name} is in the table but not in the netlist")
        elif name not in sizes:
            found.append(f"{name} is in the netlist but not in the table")
        elif sizes[name] != (devices[name]["w"], devices[name]["l"]):
            found.append(f"{name}: table {sizes[name]}, netlist ({devices[name]['w']}, {devices[name]['l']})")
    return found


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_template_sizes_are_the_netlist(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlist"
    print(f"holding the device sizes of doc/src/{cell}.rst against {path.name}", flush=True)
    devices = netlist.read(path, cell, PORTS[cell])
    sizes = size_rows((ROOT / "doc" / "src" / f"{cell}.rst").read_text())
    assert differences(sizes, devices) == []


DEVICES = {"N1": dict(w=0.45, l=0.13), "P1": dict(w=0.5, l=0.13)}
TABLE = """.. list-table:: Device sizes
   :header-rows: 1

   * - Group
     - Devices
     - W / L (um)
   * - access
     - N1 (gate WWL)
     - {n}
   * - pullup
     - P1
     - 0.5 / 0.13
"""


def test_equal_sizes_agree():
    assert differences(size_rows(TABLE.format(n="0.45 / 0.13")), DEVICES) == []


@pytest.mark.parametrize("size", ["0.455 / 0.13", "0.45 / 0.135", "0.13 / 0.45"])
def test_size_off_by_a_step_disagrees(size):
    assert len(differences(size_rows(TABLE.format(n=size)), DEVICES)) == 1


def test_device_missing_from_either_side_disagrees():
    sizes = size_rows(TABLE.format(n="0.45 / 0.13"))
    assert differences(sizes, {"N1": DEVICES["N1"]}) == ["P1 is in the table but not in the netlist"]
    assert differences({"N1": (0.45, 0.13)}, DEVICES) == ["P1 is in the netlist but not in the table"]


@pytest.mark.parametrize("text", [TABLE.format(n="0.45"), TABLE.format(n="0.45 / 0.13").replace("     - P1\n", ""),
                                  "no table here"])
def test_garbled_table_is_refused(text):
    with pytest.raises(ValueError):
        size_rows(text)

"""Bitcell schematic: devices, sizes and sizing groups"""

import re
from pathlib import Path

SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "rhsp16t.sch"
INSTANCE = re.compile(r"^C \{(?P<symbol>[^}]+)\} \S+ \S+ \S+ \S+ \{(?P<attributes>[^}]*)\}", re.MULTILINE)


def devices():
    found = {}
    for match in INSTANCE.finditer(SCHEMATIC.read_text()):
        if "sg13_lv_" not in match.group("symbol"):
            continue
        attributes = dict(re.findall(r"(\w+)=(\S+)", match.group("attributes")))
        found[attributes["name"]] = attributes
    return found


def test_sixteen_devices_named():
    names = set(devices())
    assert names == {f"N{i}" for i in range(1, 9)} | {f"P{i}" for i in range(1, 9)}


def test_every_device_names_its_group():
    groups = {}
    for name, attributes in devices().items():
        assert "group" in attributes, f"{name} has no group attribute"
        groups.setdefault(attributes["group"], set()).add(name)
    print("groups:", {group: sorted(names) for group, names in sorted(groups.items())})
    assert len(groups) == 7

    # equal widths never imply one group
    assert groups["access_n"] == {"N1", "N8"}
    assert groups["access_p"] == {"P1", "P8"}
    assert groups["pulldown"] == {"N4", "N6"}


def test_paper_ratios_at_access_width():
    widths = {name: float(attributes["w"].rstrip("u")) for name, attributes in devices().items()}
    access = widths["N8"]
    assert access == 0.45
    for name, ratio in {"N1": 1, "P1": 1, "P8": 1, "N6": 1, "N4": 1, "N5": 0.5, "P5": 0.5, "N3": 0.5,
                        "P4": 0.5, "P6": 0.34, "P2": 0.34, "P7": 1.7, "N7": 1.7, "P3": 1.7, "N2": 1.7}.items():
        assert abs(widths[name] - ratio * access) <= 0.0025 + 1e-9, name
    assert {attributes["l"] for attributes in devices().values()} == {"0.13u"}

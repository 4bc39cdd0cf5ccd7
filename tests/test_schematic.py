"""Bitcell schematic: devices, sizes and sizing groups"""

import re
from pathlib import Path

import pytest

from hoist import schematic

SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "rhsp16t.sch"
SIZING = Path(__file__).resolve().parent.parent / "sizing" / "rhsp16t.toml"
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


def test_widths_are_the_searched_choice():
    import tomllib

    with open(SIZING, "rb") as handle:
        choice = tomllib.load(handle)["choice"]
    for name, attributes in devices().items():
        assert float(attributes["w"].rstrip("u")) == choice[attributes["group"]], name
        assert float(attributes["l"].rstrip("u")) == choice["lengths"][attributes["group"]], name


def test_paper_ratios_at_access_width():
    from hoist import search

    paper = dict(zip(search.RATIOS, search.paper_widths(list(search.RATIOS))))
    for group, ratio in {"access_n": 1, "access_p": 1, "pulldown": 1, "pullup_stack": 0.5,
                         "internal_pullup": 0.34, "read_stack": 1.7, "read_partner": 1.7}.items():
        assert abs(paper[group] - ratio * 0.45) <= 0.0025 + 1e-9, group


CASES = Path(__file__).resolve().parent / "cases"
GROUPS = {
    "access_n": {"N1", "N8"},
    "access_p": {"P1", "P8"},
    "pulldown": {"N4", "N6"},
    "pullup_stack": {"N3", "N5", "P4", "P5"},
    "internal_pullup": {"P2", "P6"},
    "read_stack": {"P3", "P7"},
    "read_partner": {"N2", "N7"},
}


def test_reader_gives_sixteen_devices_in_seven_groups():
    instances = schematic.read(SCHEMATIC)
    print("instances:", [(device.name, device.w_um, device.group) for device in instances])
    assert len(instances) == 16
    assert {group: set(names) for group, names in schematic.groups(instances).items()} == GROUPS
    assert {device.symbol for device in instances} == {"sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/sg13_lv_pmos.sym"}
    by_name = {device.name: device for device in instances}
    assert by_name["N8"].w_um == 0.45 and by_name["N8"].l_um == 0.13 and by_name["N8"].fingers == 1
    assert by_name["P3"].model == "sg13_lv_pmos" and by_name["P6"].w_um == 0.15 and by_name["N2"].w_um == 0.425
    assert by_name["P4"].l_um == 0.29 and by_name["P3"].l_um == 0.14


def test_equal_floor_widths_keep_their_groups():
    instances = schematic.read(CASES / "schematic_two_floor_groups.sch")
    floor = {device.name for device in instances if device.w_um == 0.15}
    print("at 0.15 um:", sorted(floor))
    assert floor == GROUPS["access_n"] | GROUPS["internal_pullup"]
    assert {group: set(names) for group, names in schematic.groups(instances).items()} == GROUPS


def test_plain_metres_read_as_micrometres():
    (instance,) = schematic.read(CASES / "schematic_plain_metres.sch")
    print("plain metres:", instance)
    assert instance.w_um == 0.45 and instance.l_um == 0.13


def test_default_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    instances = schematic.read(SCHEMATIC)
    print(f"default PDK_ROOT: {len(instances)} instances")
    assert len(instances) == 16


@pytest.mark.parametrize("case, message", [
    ("schematic_absent.sch", "no such schematic"),
    ("schematic_no_header.sch", "no xschem version header"),
    ("schematic_open_brace.sch", "instance N8: braces do not close"),
    ("schematic_bad_width.sch", "instance N8: unreadable number w=abc"),
    ("schematic_no_group.sch", "instance N8: no group attribute"),
    ("schematic_hv_symbol.sch", "instance N8: unknown symbol sg13g2_pr/sg13_hv_nmos.sym"),
    ("schematic_foreign_symbol.sch", "instance N8: unknown symbol foo.sym"),
    ("schematic_multiplier.sch", "instance N8: m=2"),
    ("schematic_nokit_library.sch", "instance N8: symbol library nokit_pr not found"),
])
def test_refused_schematic(case, message):
    path = CASES / case
    with pytest.raises(schematic.SchematicError, match=re.escape(message)) as error:
        schematic.read(path)
    print(f"{case}: {error.value}")
    assert str(error.value).startswith(str(path))


def test_refused_kit():
    with pytest.raises(schematic.SchematicError, match="kit nokit not found") as error:
        schematic.read(SCHEMATIC, kit="nokit")
    print(f"nokit: {error.value}")
    assert str(SCHEMATIC) in str(error.value)


def test_refused_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(schematic.SchematicError, match="not found under") as error:
        schematic.read(SCHEMATIC)
    print(f"empty PDK_ROOT: {error.value}")


@pytest.mark.parametrize("size, good", [("w=0.15u", True), ("w=0.149u", False), ("w=0.45", False),
                                        ("l=0.13u", True), ("l=0.129u", False), ("w=10u", True),
                                        ("w=10.01u", False)])
def test_size_just_past_model_range(tmp_path, size, good):
    key = size.split("=")[0]
    head, rest = SCHEMATIC.read_text().split("{name=N8\n", 1)
    block, tail = rest.split("}", 1)

    # resize N8 alone
    block = "\n".join(size if line.startswith(key + "=") else line for line in block.split("\n"))
    path = tmp_path / "sized.sch"
    path.write_text(head + "{name=N8\n" + block + "}" + tail)
    if good:
        sizes = {device.name: device for device in schematic.read(path)}["N8"]
        print(f"{size}: w {sizes.w_um} um, l {sizes.l_um} um")
    else:
        with pytest.raises(schematic.SchematicError, match="instance N8: .* outside the model"):
            schematic.read(path)

"""Array and periphery schematics"""

import importlib.util
import re
from pathlib import Path

import pytest

from hoist import schematic

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "sram8x8.spice"
PERIPHERY = ("precharge", "write_driver", "wl_driver", "wwl_driver")

_spec = importlib.util.spec_from_file_location("make_sram8x8", ROOT / "cells" / "make_sram8x8.py")
make_sram8x8 = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_sram8x8)


def subcircuits():
    assert NETLIST.exists(), "run make netlist first"
    found, name = {}, None
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "xX":
            found[name].append(words)
    return found


@pytest.mark.parametrize("cell", PERIPHERY)
def test_periphery_devices_all_carry_a_group(cell):
    instances = schematic.read(ROOT / "cells" / f"{cell}.sch")
    print(cell, schematic.groups(instances))
    assert instances
    assert all(instance.group for instance in instances)
    assert {instance.model for instance in instances} <= {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_committed_array_matches_its_generator():
    assert (ROOT / "cells" / "sram8x8.sch").read_text() == make_sram8x8.sheet()


def test_array_holds_64_cells_each_its_own_instance():
    top = subcircuits()["sram8x8"]
    cells = [words for words in top if words[-1] == "rhsp16t"]
    names = {words[0] for words in cells}
    assert len(cells) == 64
    assert names == {f"xr{row}c{column}" for row in range(8) for column in range(8)}
    assert not [words for words in top if any(word.lower().startswith("m=") for word in words)]


def test_every_column_and_row_has_its_periphery():
    top = subcircuits()["sram8x8"]
    count = {}
    for words in top:
        count[words[-1]] = count.get(words[-1], 0) + 1
    assert count == {"rhsp16t": 64, "precharge": 8, "write_driver": 8, "sense_amp": 8,
                     "wl_driver": 8, "wwl_driver": 8}


def test_cells_on_one_column_share_its_bit_lines_only():
    top = subcircuits()["sram8x8"]
    for words in top:
        match = re.fullmatch(r"xr(\d)c(\d)", words[0])
        if match:
            row, column = match.groups()
            assert words[1:5] == [f"bl{column}", f"blb{column}", f"wl{row}", f"wwl{row}"]


def test_generator_refuses_a_symbol_without_pins(tmp_path, monkeypatch):
    (tmp_path / "empty.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    monkeypatch.setattr(make_sram8x8, "HERE", tmp_path)
    with pytest.raises(SystemExit, match="no pins"):
        make_sram8x8.pins("empty")

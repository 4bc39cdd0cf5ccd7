"""Row driver layout script"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "row_driver.py"
CASES = Path(__file__).resolve().parent / "cases"
WL_NETLIST = ROOT / "build" / "netlist" / "wl_driver.spice"
WWL_NETLIST = ROOT / "build" / "netlist" / "wwl_driver.spice"
LABELS = {"RSEL", "WSEL", "WL", "WWL", "VDD", "VSS"}
# Today's bitcell row, and a taller one with the word lines moved
FRAMES = {"bitcell": (5.07, 4.27, 0.59), "taller": (6.2, 5.35, 0.8)}


def script():
    sys.path.insert(0, str(SCRIPT.parent))
    import row_driver

    return row_driver


def committed():
    for path in (WL_NETLIST, WWL_NETLIST):
        assert path.exists(), f"{path} is missing: run 'make netlist' first"
    return script().read(WL_NETLIST, WWL_NETLIST)


def draw(wl_netlist, wwl_netlist, gds):
    result = subprocess.run([sys.executable, str(SCRIPT), str(wl_netlist), str(wwl_netlist), str(gds)],
                            capture_output=True, text=True)
    print(f"{Path(wwl_netlist).name}: exit {result.returncode}, {result.stderr.strip() or result.stdout.strip()}")
    return result


def region(canvas, spec):
    import klayout.db as db

    return db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*spec))).merged()


def um(value):
    return round(value * 1000)


@pytest.mark.parametrize("name", FRAMES)
def test_rails_and_word_lines_meet_the_frame(name):
    import klayout.db as db

    module = script()
    height, wl_y, wwl_y = FRAMES[name]
    frame = module.frame_for(height, wl_y, wwl_y)
    canvas, info = module.build(*committed(), frame)
    width = info["width"]
    print(f"{name}: {width:.3f} x {info['height']:.3f} um, RSEL at {info['rsel']}, WSEL at {info['wsel']}")
    assert canvas.cell.name == "row_driver"
    assert info["height"] == height and width < 12

    # Check that the boundary is the frame and holds every shape
    boundary = region(canvas, (189, 4)).bbox()
    assert boundary == db.Box(0, 0, um(width), um(height))
    assert canvas.cell.bbox() == boundary

    # Check the rails on their bands over the full width
    metal1 = region(canvas, (8, 0))
    for band in (frame["vss"], frame["vdd"]):
        rail = db.Region(db.Box(0, um(band[0]), um(width), um(band[1])))
        assert (rail - metal1).is_empty(), f"Metal1 does not cover the band {band}"

    # Check that each word line ends at the right edge on its height, alone on Metal3
    metal3 = region(canvas, (30, 0))
    for y in (wl_y, wwl_y):
        line = db.Region(db.Box(um(width) - 200, um(y) - 100, um(width), um(y) + 100))
        assert (line - metal3).is_empty(), f"no Metal3 at the right edge at {y} um"
        touching = metal3.interacting(line)
        assert touching.bbox().top == um(y) + 100 and touching.bbox().bottom == um(y) - 100
    assert metal3.count() == 2

    # Check the labels and that the inputs sit on Metal2
    texts = set()
    for index in canvas.layout.layer_indexes():
        texts |= {shape.text_string for shape in canvas.cell.shapes(index).each(db.Shapes.STexts)}
    assert LABELS <= texts
    metal2 = region(canvas, (10, 0))
    for point in (info["rsel"], info["wsel"]):
        assert metal2.interacting(db.Region(db.Box(um(point[0]), um(point[1]), um(point[0]), um(point[1])).enlarged(1)))


def test_short_frame_is_refused():
    module = script()
    with pytest.raises(module.LayoutError, match="do not fit a 3.500 um row") as error:
        module.build(*committed(), module.frame_for(3.5, 2.7, 0.59))
    print(error.value)


@pytest.mark.parametrize("wwl_netlist, message", [
    (CASES / "row_driver_missing_device.spice", "device missing from the netlist: no pmos with gate WSEL"),
    (Path("absent.spice"), "netlist not found"),
])
def test_refused_netlist_writes_no_gds(tmp_path, wwl_netlist, message):
    gds = tmp_path / "row_driver.gds"
    source = tmp_path / wwl_netlist if not wwl_netlist.is_absolute() else wwl_netlist
    result = draw(WL_NETLIST, source, gds)
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert not gds.exists()


def test_read_refuses_a_missing_device():
    module = script()
    with pytest.raises(module.LayoutError, match="device missing"):
        module.read(WL_NETLIST, CASES / "row_driver_missing_device.spice")

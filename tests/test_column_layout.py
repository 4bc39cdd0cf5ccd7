"""Column periphery layout script"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "column.py"
CASES = Path(__file__).resolve().parent / "cases"
PRECHARGE = ROOT / "build" / "netlist" / "precharge.spice"
DRIVER = ROOT / "build" / "netlist" / "write_driver.spice"
M2, M3, BOUNDARY = (10, 0), (30, 0), (189, 4)


def draw(precharge, driver, gds, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(precharge), str(driver), str(gds), *options],
                            capture_output=True, text=True)
    print(f"{Path(precharge).name}, {Path(driver).name} {' '.join(options)}: exit {result.returncode}, "
          f"{result.stderr.strip() or result.stdout.strip()}")
    return result


def script():
    sys.path.insert(0, str(SCRIPT.parent))
    import column

    return column


def committed():
    for path in (PRECHARGE, DRIVER):
        assert path.exists(), f"{path} is missing: run 'make netlist' first"
    return script().read(PRECHARGE, DRIVER)


def region(canvas, spec):
    import klayout.db as db

    return db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*spec))).merged()


def um(value):
    return round(value * 1000)


@pytest.mark.parametrize("width", [8.33, 10.0])
def test_block_meets_the_array_interface(width):
    import klayout.db as db

    canvas, info = script().build(*committed(), width)
    height = info["height"]
    print(f"width {width:.3f} um: {info['width']:.3f} x {height:.3f} um, least width {info['least_width']:.3f} um")
    assert info["least_width"] <= 7.5
    assert height < 10

    # Every shape lies inside the boundary
    outline = db.Box(0, 0, um(width), um(height))
    assert region(canvas, BOUNDARY).bbox() == outline
    assert canvas.cell.bbox() == outline

    # The bit lines run the full height at the requested x, and other Metal2 keeps M2.b from them
    metal2 = region(canvas, M2)
    lines = db.Region()
    for x in (info["bl_x"], info["blb_x"]):
        line = db.Region(db.Box(um(x - 0.1), 0, um(x + 0.1), um(height)))
        assert (line - metal2).is_empty(), f"no Metal2 bit line at x={x:.3f} um"
        lines += metal2.interacting(line)
    assert all(polygon.bbox().width() == 200 for polygon in lines.each())
    others = metal2 - lines
    print(f"Metal2 other than the bit lines: {others.count()} pieces")
    assert others.separation_check(lines, 210).is_empty()

    # PCB and WE are the only Metal3, each across the whole block
    metal3 = region(canvas, M3)
    spans = sorted((polygon.bbox().left, polygon.bbox().right, polygon.bbox().center().y) for polygon in metal3.each())
    print(f"Metal3 lines: {spans}")
    assert spans == sorted((0, um(width), um(y)) for y in info["lines"].values())
    assert set(info["lines"]) == {"PCB", "WE"} and set(info["rails"]) == {"VDD", "VSS"}

    # The D point lies on Metal2
    x, y = info["d"]
    assert metal2.interacting(db.Region(db.Box(um(x), um(y), um(x), um(y)).enlarged(1))).count() == 1


def test_width_under_the_least_is_refused(tmp_path):
    least = script().build(*committed(), 8.33)[1]["least_width"]
    gds = tmp_path / "column.gds"
    result = draw(PRECHARGE, DRIVER, gds, "--width", f"{least - 0.005:.3f}")
    assert result.returncode == 1
    assert f"least width is {least:.3f} um" in result.stderr
    assert not gds.exists()
    assert draw(PRECHARGE, DRIVER, gds, "--width", f"{least:.3f}").returncode == 0


@pytest.mark.parametrize("precharge, driver, message", [
    ("absent.spice", DRIVER, "netlist not found"),
    (PRECHARGE, "absent.spice", "netlist not found"),
    (PRECHARGE, CASES / "column_missing_device.spice", "device missing"),
    (CASES / "column_extra_device.spice", DRIVER, "no place in the layout: PEQ2"),
])
def test_refused_netlist_writes_no_gds(tmp_path, precharge, driver, message):
    precharge, driver = (tmp_path / path if path == "absent.spice" else path for path in (precharge, driver))
    gds = tmp_path / "column.gds"
    result = draw(precharge, driver, gds)
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert not gds.exists()

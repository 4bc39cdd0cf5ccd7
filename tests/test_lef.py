"""LEF abstracts"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "lef.py"
CASES = Path(__file__).resolve().parent / "cases"
BLOCKS = ["rhsp16t", "sense_amp", "sram8x8"]

sys.path.insert(0, str(SCRIPT.parent))
import lef  # noqa: E402

METAL_NUMBERS = lef.METALS
SMALL_PORTS = "A:INPUT Y:OUTPUT VDD:INOUT VSS:INOUT"
BOUNDARY = db.Box(-1000, -500, 9000, 6000)


def run(gds, out, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(out), *extra], capture_output=True, text=True)
    print(f"{Path(gds).name}: exit {result.returncode}, {result.stderr.strip() or result.stdout.strip()}")
    return result


# A small block

def draw(path, reverse=False, boundary=True, skip=(), extra=()):
    """Write a block with rails, an input, an L-shaped output, a subcell and one slanted shape."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    inner = layout.create_cell("inner")
    entries = [
        ((8, 0), db.Box(-1000, 5000, 9000, 5500)),
        ((8, 2), db.Box(-1000, 5000, 9000, 5500)),
        ((8, 25), db.Text("VDD", db.Trans(0, 5250))),
        ((8, 0), db.Box(-1000, -500, 9000, 0)),
        ((8, 2), db.Text("VSS", db.Trans(4000, -250))),
        ((8, 0), db.Box(500, 2000, 900, 2600)),
        ((8, 25), db.Text("A", db.Trans(700, 2300))),
        ((10, 0), db.Box(3000, 1000, 3200, 4000)),
        ((10, 0), db.Box(3000, 3800, 6000, 4000)),
        ((10, 25), db.Text("Y", db.Trans(3100, 1000))),
        ((30, 0), db.Box(7000, 1000, 7400, 1400)),
        ((30, 25), db.Text("Y", db.Trans(7200, 1200))),
        ((50, 0), db.Polygon([db.Point(6000, 500), db.Point(7000, 500), db.Point(7000, 1500)])),
    ]
    entries = [entry for entry in entries if not (isinstance(entry[1], db.Text) and entry[1].string in skip)]
    entries += extra
    if boundary:
        entries.append((lef.PR_BOUNDARY, BOUNDARY))
    for layer, shape in reversed(entries) if reverse else entries:
        top.shapes(layout.layer(*layer)).insert(shape)

    # Inner metal placed through a subcell, with a label of its own net
    inner.shapes(layout.layer(8, 0)).insert(db.Box(2000, 2000, 2400, 3000))
    inner.shapes(layout.layer(8, 25)).insert(db.Text("n1", db.Trans(2200, 2500)))
    inner.shapes(layout.layer(30, 0)).insert(db.Box(5000, 2000, 6000, 2200))
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Vector(0, 100))))
    layout.write(str(path))
    return path


def parse(text):
    """The macro of a LEF text: header values, pins and obstructions as Regions in nm."""
    words = re.sub(r"#.*", " ", text).replace(";", " ; ").split()
    macro = {"pins": {}, "obs": {}}
    index, pin, target, layer = words.index("MACRO") + 2, None, None, None
    macro["name"] = words[index - 1]

    def statement():
        nonlocal index
        end = words.index(";", index)
        found, index = words[index:end], end + 1
        return found

    def nm(value):
        return round(float(value) * 1000)

    while True:
        word = words[index]
        if word == "END" and target is not None:
            target, index = None, index + 1
        elif word == "END" and pin is not None:
            assert words[index + 1] == pin, f"PIN {pin} ends as {words[index + 1]}"
            pin, index = None, index + 2
        elif word == "END":
            assert words[index + 1] == macro["name"]
            return macro
        elif word == "PIN":
            pin = words[index + 1]
            macro["pins"][pin] = {"shapes": {}}
            index += 2
        elif word in ("PORT", "OBS"):
            target = macro["pins"][pin]["shapes"] if word == "PORT" else macro["obs"]
            index += 1
        else:
            found = statement()
            if target is not None and word == "LAYER":
                layer = found[1]
                target.setdefault(layer, db.Region())
            elif target is not None and word == "RECT":
                target[layer].insert(db.Box(*map(nm, found[1:5])))
            elif target is not None and word == "POLYGON":
                values = list(map(nm, found[1:]))
                target[layer].insert(db.Polygon([db.Point(x, y) for x, y in zip(values[::2], values[1::2])]))
            elif target is not None:
                raise AssertionError(f"unexpected {word} in a PORT or OBS")
            elif pin is not None:
                macro["pins"][pin][word] = " ".join(found[1:])
            else:
                macro[word] = found[1:]


def outline(macro):
    """The box that signoff takes from SIZE and ORIGIN."""
    width, height = (round(float(macro["SIZE"][index]) * 1000) for index in (0, 2))
    left, bottom = (round(float(value) * 1000) for value in macro["ORIGIN"])
    return db.Box(0, 0, width, height).moved(-left, -bottom)


def drawn_metal(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    found = {}
    for name, number in METAL_NUMBERS.items():
        index = layout.find_layer(number, 0)
        region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        if not region.is_empty():
            found[name] = region.merged()
    return found


def check_cover(gds, cell, macro):
    """Pins and obstructions together are exactly the drawn metal, and never overlap."""
    for name, metal in drawn_metal(gds, cell).items():
        pins = db.Region()
        for pin in macro["pins"].values():
            pins += pin["shapes"].get(name, db.Region())
        obstructions = macro["obs"].get(name, db.Region())
        print(f"{cell} {name}: {metal.count()} drawn shapes, {pins.count()} pin and {obstructions.count()} OBS pieces")
        assert (metal ^ (pins + obstructions)).is_empty(), f"{name} differs between the GDS and the LEF"
        assert (pins & obstructions).is_empty(), f"an OBS lies over a {name} pin"
    layers = {*drawn_metal(gds, cell)}
    assert {*macro["obs"]} <= layers
    assert all({*pin["shapes"]} <= layers for pin in macro["pins"].values())


def labels_of(gds, cell):
    """{text: {LEF metal}} of the top cell's labels."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for name, number in METAL_NUMBERS.items():
            if info.layer == number:
                for text in db.Texts(top.shapes(index)).each():
                    found.setdefault(text.string, set()).add(name)
    return found


def test_small_block_abstract(tmp_path):
    gds = draw(tmp_path / "blk.gds")
    out = tmp_path / "blk.lef"
    result = run(gds, out, "--ports", SMALL_PORTS)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.startswith("# Generated by layout/lef.py")
    macro = parse(text)

    assert macro["name"] == "blk" and macro["CLASS"] == ["BLOCK"] and macro["FOREIGN"] == ["blk", "0", "0"]
    assert macro["SIZE"] == ["10", "BY", "6.5"] and macro["ORIGIN"] == ["1", "0.5"]
    assert outline(macro) == BOUNDARY

    expected = {"A": ("INPUT", "SIGNAL"), "Y": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
    assert list(macro["pins"]) == list(expected)
    for name, (direction, use) in expected.items():
        assert (macro["pins"][name]["DIRECTION"], macro["pins"][name]["USE"]) == (direction, use), name

    # Pins on the labelled metal, whole
    shapes = {name: pin["shapes"] for name, pin in macro["pins"].items()}
    assert {*shapes["A"]} == {"Metal1"} and (shapes["A"]["Metal1"] ^ db.Region(db.Box(500, 2000, 900, 2600))).is_empty()
    assert {*shapes["Y"]} == {"Metal2", "Metal3"}
    l_shape = db.Region([db.Box(3000, 1000, 3200, 4000), db.Box(3000, 3800, 6000, 4000)])
    assert (shapes["Y"]["Metal2"] ^ l_shape).is_empty()
    assert (shapes["Y"]["Metal3"] ^ db.Region(db.Box(7000, 1000, 7400, 1400))).is_empty()
    assert (shapes["VSS"]["Metal1"] ^ db.Region(db.Box(-1000, -500, 9000, 0))).is_empty()

    # Inner metal, the subcell's and the slanted one, under OBS
    assert {*macro["obs"]} == {"Metal1", "Metal3", "Metal4"}
    assert "POLYGON" in text
    check_cover(gds, "blk", macro)


@pytest.mark.parametrize("x, fails", [(900, False), (901, True)])
def test_label_on_metal_edge(tmp_path, x, fails):
    label = ((8, 25), db.Text("A", db.Trans(x, 2300)))
    result = run(draw(tmp_path / "blk.gds", skip=("A",), extra=[label]), tmp_path / "blk.lef", "--ports", SMALL_PORTS)
    assert (result.returncode != 0) == fails
    if fails:
        assert "the A label at (0.901, 2.3) touches no Metal1" in result.stderr


def test_output_ignores_shape_order_and_repeats(tmp_path):
    first = run(draw(tmp_path / "blk.gds"), tmp_path / "first.lef", "--ports", SMALL_PORTS)
    again = run(tmp_path / "blk.gds", tmp_path / "again.lef", "--ports", SMALL_PORTS)
    (tmp_path / "reversed").mkdir()
    backwards = run(draw(tmp_path / "reversed" / "blk.gds", reverse=True), tmp_path / "reversed.lef", "--ports", SMALL_PORTS)
    assert first.returncode == again.returncode == backwards.returncode == 0
    text = (tmp_path / "first.lef").read_bytes()
    assert (tmp_path / "again.lef").read_bytes() == text
    assert (tmp_path / "reversed.lef").read_bytes() == text


def test_no_boundary_takes_bounding_box(tmp_path):
    gds = draw(tmp_path / "blk.gds", boundary=False)
    result = run(gds, tmp_path / "blk.lef", "--ports", SMALL_PORTS)
    assert result.returncode == 0, result.stderr
    macro = parse((tmp_path / "blk.lef").read_text())
    assert outline(macro) == db.Box(-1000, -500, 9000, 5500)


@pytest.mark.parametrize("past, fails", [(0, False), (5, True)])
def test_metal_past_boundary(tmp_path, past, fails):
    wire = ((10, 0), db.Box(8000, 2000, 9000 + past, 2200))
    result = run(draw(tmp_path / "blk.gds", extra=[wire]), tmp_path / "blk.lef", "--ports", SMALL_PORTS)
    assert (result.returncode != 0) == fails
    if fails:
        assert "Metal2 at (9, 2; 9.005, 2.2) lies outside the outline" in result.stderr
        assert not (tmp_path / "blk.lef").exists()


@pytest.mark.parametrize("case, message", [
    ("no Y label", "port Y has no label on any metal"),
    ("A label off metal", "the A label at (1.5, 2.3) touches no Metal1"),
    ("A label on the VDD rail", "ports A and VDD are labelled on one Metal1 shape"),
])
def test_bad_labels_fail(tmp_path, case, message):
    skip, extra = (), ()
    if case == "no Y label":
        skip = ("Y",)
    elif case == "A label off metal":
        skip, extra = ("A",), [((8, 25), db.Text("A", db.Trans(1500, 2300)))]
    else:
        extra = [((8, 25), db.Text("A", db.Trans(8000, 5250)))]
    result = run(draw(tmp_path / "blk.gds", skip=skip, extra=extra), tmp_path / "blk.lef", "--ports", SMALL_PORTS)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "blk.lef").exists()


@pytest.mark.parametrize("case, message", [
    ("missing", "no such layout; run make layout"),
    ("garbled", "cannot read the GDS"),
    ("truncated", "cannot read the GDS"),
    ("no cell", "no cell nocell (top cells: blk)"),
    ("bad ports", "port 'A:SIDEWAYS' needs NAME:DIRECTION"),
    ("no table", "no port table for blk; give --ports"),
])
def test_bad_input_fails(tmp_path, case, message):
    gds = draw(tmp_path / "blk.gds")
    arguments = ["--ports", SMALL_PORTS]
    if case == "missing":
        gds = tmp_path / "absent.gds"
    elif case == "garbled":
        gds = CASES / "lef_garbled.gds"
    elif case == "truncated":
        cut = tmp_path / "cut.gds"
        cut.write_bytes(gds.read_bytes()[:200])
        gds, arguments = cut, ["--cell", "blk", *arguments]
    elif case == "no cell":
        arguments = ["--cell", "nocell", *arguments]
    elif case == "bad ports":
        arguments = ["--ports", "A:SIDEWAYS"]
    else:
        arguments = []
    result = run(gds, tmp_path / "out.lef", *arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out.lef").exists()


def test_numbers_in_um():
    assert [lef.um(value) for value in (0, 5, 1000, 56975, -500, -1, 120000)] == ["0", "0.005", "1", "56.975", "-0.5", "-0.001", "120"]


# The blocks

def built_gds(name):
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run make layout")
    return gds


def test_port_tables_follow_signoff_configs():
    for name in BLOCKS:
        config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
        ports = next(cell["ports"] for cell in config["cell"] if cell["name"] == name).split()
        print(f"{name}: {len(ports)} ports")
        assert list(lef.PORTS[name]) == ports


def test_bitcell_abstract(tmp_path):
    gds = built_gds("rhsp16t")
    result = run(gds, tmp_path / "rhsp16t.lef")
    assert result.returncode == 0, result.stderr
    macro = parse((tmp_path / "rhsp16t.lef").read_text())

    layout = db.Layout()
    layout.read(str(gds))
    boundary = db.Region(layout.cell("rhsp16t").begin_shapes_rec(layout.layer(*lef.PR_BOUNDARY))).bbox()
    assert outline(macro) == boundary

    expected = {"BL": "INOUT", "BLB": "INOUT", "WL": "INPUT", "WWL": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}
    uses = {"VDD": "POWER", "VSS": "GROUND"}
    assert list(macro["pins"]) == list(expected)
    labels = labels_of(gds, "rhsp16t")
    for name, direction in expected.items():
        pin = macro["pins"][name]
        assert pin["DIRECTION"] == direction and pin["USE"] == uses.get(name, "SIGNAL"), name
        assert pin["shapes"] and {*pin["shapes"]} <= labels[name], f"{name} is off its labelled metal"
    check_cover(gds, "rhsp16t", macro)


@pytest.mark.parametrize("name", BLOCKS)
def test_committed_abstract_is_current(name):
    gds = built_gds(name)
    committed = ROOT / "lef" / f"{name}.lef"
    assert committed.is_file(), f"{committed} is missing"
    fresh = lef.lef_text(gds, name, lef.PORTS[name])
    print(f"{name}: {len(fresh)} characters")
    assert committed.read_text() == fresh, f"{committed} is stale: run make lef and copy build/lef/{name}.lef"

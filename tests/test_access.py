"""Read and write access times"""

import re
import sys
from pathlib import Path

import pytest

from hoist import benches, measures, ngspice, post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"
sys.path.insert(0, str(ROOT / "benches"))
import make_rat  # noqa: E402

SPLIT = 0.05


@pytest.fixture(scope="module")
def corners():
    assert NETLIST.exists(), "run make netlist first"
    return ngspice.load_corners(LIMITS)


def post_figures(bench, case, folder, capsys):
    """Run the post script on a written case and return what it printed."""
    (folder / f"{bench}.dat").write_text((CASES / f"{case}.dat").read_text())
    assert post.main(["post", bench, str(folder)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.strip().splitlines())}


def reseeded(bench, cell, stored, folder):
    """Write a bench with one cell seeded at the other stored value."""
    old = ".nodeset " + " ".join(f"v({cell}.{node})={seed}"
                                 for node, seed in zip(make_rat.NODES, make_rat.SEEDS[stored]))
    new = ".nodeset " + " ".join(f"v({cell}.{node})={seed}"
                                 for node, seed in zip(make_rat.NODES, make_rat.SEEDS[1 - stored]))
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert old in text, f"{bench} bench no longer seeds {cell} as {old!r}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.sp").write_text(text.replace(old, new))
    return folder


# written cases

def test_post_prints_rat(tmp_path, capsys):
    figures = post_figures("rat", "rat_60ps", tmp_path, capsys)
    assert figures["rat_zero_ps"] == pytest.approx(60.0, abs=0.01)
    assert figures["rat_ps"] == figures["rat_zero_ps"]


@pytest.mark.parametrize("case, one, zero", [("wat_unequal", 40.0, 60.0), ("wat_unequal_reversed", 60.0, 40.0)])
def test_post_prints_slower_write(tmp_path, capsys, case, one, zero):
    figures = post_figures("wat", case, tmp_path, capsys)
    assert figures["wat_one_ps"] == pytest.approx(one, abs=0.01)
    assert figures["wat_zero_ps"] == pytest.approx(zero, abs=0.01)
    assert figures["wat_ps"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("one, zero", [(40e-12, 60e-12), (60e-12, 40e-12)])
def test_slower_direction_is_picked(one, zero):
    assert measures.slower_ps(one, zero) == pytest.approx(60.0)


@pytest.mark.parametrize("case, message", [
    ("rat_shallow", "never split by 50 mV"),
    ("rat_wrong_start", "wrong state"),
    ("rat_wrong_way", "wrong way"),
    ("rat_early_split", "before the word line"),
    ("rat_upset", "upset by the read"),
    ("rat_no_word_line", "does not fall"),
    ("rat_garbled", "unreadable line"),
])
def test_bad_read_fails(tmp_path, case, message):
    (tmp_path / "rat.dat").write_text((CASES / f"{case}.dat").read_text())
    assert post.main(["post", "rat", str(tmp_path)]) == 1
    with pytest.raises(measures.MeasureError, match=message):
        post.rat(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("wat_never", "stored 0 cell is never written"),
    ("wat_wrong_start", "wrong state"),
    ("wat_flip_back", "does not keep"),
    ("wat_early", "before WWL"),
    ("wat_garbled", "nan"),
])
def test_bad_write_fails(tmp_path, case, message):
    (tmp_path / "wat.dat").write_text((CASES / f"{case}.dat").read_text())
    assert post.main(["post", "wat", str(tmp_path)]) == 1
    with pytest.raises(measures.MeasureError, match=message):
        post.wat(tmp_path)


@pytest.mark.parametrize("bench", ["rat", "wat"])
def test_missing_data_fails(tmp_path, bench):
    assert post.main(["post", bench, str(tmp_path)]) == 1
    with pytest.raises(measures.MeasureError, match="no such data file"):
        post.BENCHES[bench](tmp_path)


def test_too_few_rows_fail(tmp_path):
    lines = (CASES / "rat_60ps.dat").read_text().splitlines()[:60]
    (tmp_path / "rat.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(measures.MeasureError, match="rows"):
        post.rat(tmp_path)


# generated decks

def test_generated_decks_are_current():
    # rerun benches/make_rat.py after changing it
    assert (ROOT / "benches" / "rat.sp").read_text() == make_rat.bench()
    assert (CASES / "rat_hand.sp").read_text() == make_rat.hand()


@pytest.mark.parametrize("deck", [ROOT / "benches" / "rat.sp", CASES / "rat_hand.sp"])
def test_column_holds_every_cell(deck):
    instances = [line for line in deck.read_text().splitlines() if line.startswith("x")]
    print(f"{deck.name}: {len(instances)} cells")
    assert len(instances) == 64
    assert sum(" wl " in line for line in instances) == 1
    assert not any(re.search(r"\bm\s*=", line) for line in instances)


# simulations at tt_27

def test_rat_meets_hand_estimate(corners, tmp_path):
    print("rat: bench at tt_27")
    figures = benches.evaluate("rat", [NETLIST], corners["tt_27"], tmp_path / "bench")

    print("rat: read current and bit-line capacitance at tt_27")
    deck = ngspice.compose(CASES / "rat_hand.sp", [NETLIST], corners["tt_27"])
    hand = ngspice.run(deck, tmp_path / "hand")
    estimate = hand["bitline_ff"] * 1e-15 * SPLIT / (hand["read_current_ua"] * 1e-6) * 1e12
    print(f"rat tt_27: C {hand['bitline_ff']:.2f} fF, I {hand['read_current_ua']:.2f} uA, "
          f"C dV/I {estimate:.2f} ps, bench {figures['rat_zero_ps']:.2f} ps")
    assert hand["bitline_ff"] > 0 and hand["read_current_ua"] > 0
    assert estimate == pytest.approx(figures["rat_zero_ps"], rel=0.2)


@pytest.mark.parametrize("cell, stored", [("xzero", 0), ("xidle32", 1)])
def test_rat_wrong_start_fails(corners, tmp_path, cell, stored):
    folder = reseeded("rat", cell, stored, tmp_path / "bench")
    with pytest.raises(ngspice.SpiceError, match="exit 3"):
        benches.evaluate("rat", [NETLIST], corners["tt_27"], tmp_path / "run", benches=folder)


def test_wat_writes_both_values(corners, tmp_path):
    figures = benches.evaluate("wat", [NETLIST], corners["tt_27"], tmp_path)
    print(f"wat tt_27: {figures['wat_one_ps']:.2f} and {figures['wat_zero_ps']:.2f} ps")
    assert 0 < figures["wat_one_ps"] <= figures["wat_ps"]
    assert 0 < figures["wat_zero_ps"] <= figures["wat_ps"]
    assert figures["wat_ps"] == max(figures["wat_one_ps"], figures["wat_zero_ps"])


def test_wat_wrong_start_fails(corners, tmp_path):
    folder = reseeded("wat", "xone", 1, tmp_path / "bench")
    with pytest.raises(measures.MeasureError, match="wrong state"):
        benches.evaluate("wat", [NETLIST], corners["tt_27"], tmp_path / "run", benches=folder)


def test_wat_meets_ngspice_meas(corners, tmp_path):
    # time the same run a second way, by ngspice meas on its own vectors
    meas = "\n".join([
        "meas tran wwl_half when v(wwl)={vdd/2} rise=1",
        "meas tran one_cross when v(xone.q)=v(xone.qb) cross=1",
        "meas tran zero_cross when v(xzero.q)=v(xzero.qb) cross=1",
        "let meas_one_ps = (one_cross - wwl_half) * 1e12",
        "let meas_zero_ps = (zero_cross - wwl_half) * 1e12",
        'echo "meas_one_ps = $&meas_one_ps"',
        'echo "meas_zero_ps = $&meas_zero_ps"',
        ".endc",
    ])
    text = (ROOT / "benches" / "wat.sp").read_text()
    assert text.count(".endc") == 1
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "wat.sp").write_text(text.replace(".endc", meas))
    figures = benches.evaluate("wat", [NETLIST], corners["tt_27"], tmp_path / "run", benches=tmp_path / "bench")
    print(f"wat tt_27: measure {figures['wat_one_ps']:.2f} and {figures['wat_zero_ps']:.2f} ps, "
          f"meas {figures['meas_one_ps']:.2f} and {figures['meas_zero_ps']:.2f} ps")
    assert figures["wat_one_ps"] == pytest.approx(figures["meas_one_ps"], abs=0.5)
    assert figures["wat_zero_ps"] == pytest.approx(figures["meas_zero_ps"], abs=0.5)

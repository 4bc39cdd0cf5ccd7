"""Strike-during-read bench: the deck, the judgement of each case, and runs on the schematic at tt_27"""

import re
import sys
from pathlib import Path

import pytest

from hoist import ngspice, post, seu_access, seu_read
from hoist.measures import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"
VDD = 1.2

sys.path.insert(0, str(ROOT / "benches"))
import make_seu_read  # noqa: E402

# seu_read.txt written by benches/seu_read.sp on the cell extracted with resistance and capacitance at
# tt_27 (tests/cases/make_seu_read_run.py), and the cases that it upsets, labelled by reading each case's
# storage pairs 20 ns after its strike
EXTRACTED_TT_27 = CASES / "seu_read_tt_27_extracted.txt"
KNOWN_UPSETS = ["q_fall", "q_mid", "qb_fall", "qb_mid"]


def good():
    """Figures of a run in which every case holds."""
    figures = {"supply": VDD, "read1_current": 43.6e-6, "read0_current": 43.6e-6}
    for name in seu_read.CASES:
        sign = 1 if seu_read.stored_of(name) else -1
        mid = name.endswith("_mid")
        figures.update({
            f"{name}_charge_fc": 100.0, f"{name}_delivered_c": 100.0e-15,
            f"{name}_qpair_before": sign * 1.06, f"{name}_spair_before": sign * 1.0,
            f"{name}_qpair_start": sign * 1.08 if mid else sign * 1.06,
            f"{name}_spair_start": sign * 0.21 if mid else sign * 1.0,
            f"{name}_qpair_end": sign * 1.06, f"{name}_spair_end": sign * 0.81})
    return figures


def written(tmp_path, figures, extra=""):
    (tmp_path / "seu_read.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in figures.items())
                                           + extra)
    return tmp_path


def measured(tmp_path, figures, extra="", **options):
    return seu_read.measure(written(tmp_path, figures, extra), **options)


# Deck

def test_committed_deck_is_the_generators():
    # rerun benches/make_seu_read.py after changing it
    assert (ROOT / "benches" / "seu_read.sp").read_text() == make_seu_read.deck()


def test_measure_and_deck_name_the_same_cases():
    assert make_seu_read.CASES == seu_read.CASES
    assert len(seu_read.CASES) == 8 and len(set(seu_read.CASES)) == 8


def test_deck_strikes_as_wl_falls_and_halfway_through_wl_low():
    text = make_seu_read.deck({"q_mid": 12.5})
    # WL starts to fall at 1.000 ns, is low from 1.020 ns and starts to rise at 1.500 ns
    assert "vwl wl 0 pwl(0.000n {vdd} 1.000n {vdd} 1.020n 0 1.500n 0 1.520n {vdd})" in text
    assert "ifast_q_fall xq_fall.q 0 exp(0 {100*per_fc} 1.010n 50p 1 1)" in text
    assert "ifast_q_mid xq_mid.q 0 exp(0 {12.5*per_fc} 1.260n 50p 1 1)" in text
    # a PMOS node is struck upwards
    assert "ifast_s1_mid 0 xs1_mid.s1 exp(0 {100*per_fc} 1.260n 50p 1 1)" in text
    assert "meas tran q_mid_qpair_end find pair at=21.260n >> seu_read.txt" in text
    assert 'echo "q_mid_charge_fc = 12.5" >> seu_read.txt' in text


def test_deck_holds_the_bit_lines_and_wwl_of_every_struck_cell():
    text = make_seu_read.deck()
    for name in seu_read.CASES:
        assert f"x{name} bl blb wl 0 vdd 0 rhsp16t" in text
    assert "vbl bl 0 {vdd}" in text and "vblb blb 0 {vdd}" in text


def test_deck_refuses_an_unknown_case():
    with pytest.raises(ValueError, match="no case q_late"):
        make_seu_read.deck({"q_late": 100})


@pytest.mark.parametrize("limit", ["", "fast", "50", "50 p", "-50p"])
def test_deck_refuses_a_garbled_step_limit(limit):
    with pytest.raises(ValueError, match="is not a time"):
        make_seu_read.deck(only=["q_fall"], limit=limit)


def test_deck_of_some_cases_strikes_only_those():
    text = make_seu_read.deck(only=["s1_fall"])
    assert "xs1_fall " in text and "xq_fall " not in text
    assert re.search(r"^tran 1p 21\.110n 0 250p$", text, re.M)


# Judgement

def test_holding_run_counts_every_case_and_no_upset(tmp_path):
    assert measured(tmp_path, good()) == {"upsets": 0.0, "cases": 8.0}
    assert (tmp_path / "seu_read_upsets.txt").read_text() == "none\n"


def test_upset_of_both_pairs_is_counted_once(tmp_path):
    figures = good()
    figures["q_fall_qpair_end"] = -0.88
    figures["q_fall_spair_end"] = -0.82
    assert measured(tmp_path, figures) == {"upsets": 1.0, "cases": 8.0}
    assert (tmp_path / "seu_read_upsets.txt").read_text() == "q_fall\n"


@pytest.mark.parametrize("pair", ["qpair", "spair"])
@pytest.mark.parametrize("name, level", [("qb_mid", 0.001), ("s0_fall", -0.001)])
def test_one_pair_just_past_zero_is_an_upset(tmp_path, pair, name, level):
    figures = good()
    figures[f"{name}_{pair}_end"] = level
    assert measured(tmp_path, figures)["upsets"] == 1.0


def test_cases_are_counted_from_the_cases_judged(tmp_path):
    assert measured(tmp_path, good(), expected=seu_read.CASES[:3]) == {"upsets": 0.0, "cases": 3.0}


@pytest.mark.parametrize("when", ["before", "start"])
@pytest.mark.parametrize("level, fails", [(0.25 * VDD - 0.001, True), (0.25 * VDD + 0.001, False)])
def test_storage_pair_must_hold_before_the_strike(tmp_path, when, level, fails):
    figures = good()
    figures[f"qb_fall_qpair_{when}"] = -level
    if fails:
        with pytest.raises(MeasureError, match="qb_fall: cell does not hold 0"):
            measured(tmp_path, figures)
    else:
        assert measured(tmp_path, figures)["cases"] == 8.0


@pytest.mark.parametrize("when", ["before", "start"])
@pytest.mark.parametrize("level, fails", [(-0.001, True), (0.001, False)])
def test_s_pair_must_have_its_sign_before_the_strike(tmp_path, when, level, fails):
    figures = good()
    figures[f"s0_mid_spair_{when}"] = level
    if fails:
        with pytest.raises(MeasureError, match="s0_mid: the S pair has the wrong sign"):
            measured(tmp_path, figures)
    else:
        assert measured(tmp_path, figures)["cases"] == 8.0


@pytest.mark.parametrize("stored", [1, 0])
@pytest.mark.parametrize("current, fails", [(0.99e-6, True), (1.01e-6, False)])
def test_read_that_draws_no_current_is_a_failed_run(tmp_path, stored, current, fails):
    figures = good()
    figures[f"read{stored}_current"] = current
    if fails:
        with pytest.raises(MeasureError, match=f"the read of a stored {stored} draws only"):
            measured(tmp_path, figures)
    else:
        assert measured(tmp_path, figures)["cases"] == 8.0


@pytest.mark.parametrize("delivered, fails", [(98.98, True), (99.0, False), (101.0, False), (101.02, True)])
def test_strike_must_deliver_its_charge(tmp_path, delivered, fails):
    figures = good()
    figures["s1_fall_delivered_c"] = delivered * 1e-15
    if fails:
        with pytest.raises(MeasureError, match="s1_fall: the strike delivered"):
            measured(tmp_path, figures)
    else:
        assert measured(tmp_path, figures)["cases"] == 8.0


def test_missing_case_fails(tmp_path):
    figures = {name: value for name, value in good().items() if not name.startswith("s1_mid")}
    with pytest.raises(MeasureError, match="s1_mid: no s1_mid_qpair_before"):
        measured(tmp_path, figures)


def test_missing_read_current_fails(tmp_path):
    figures = good()
    del figures["read0_current"]
    with pytest.raises(MeasureError, match="no read0_current"):
        measured(tmp_path, figures)


def test_missing_supply_fails(tmp_path):
    figures = good()
    del figures["supply"]
    with pytest.raises(MeasureError, match="no supply"):
        measured(tmp_path, figures)


def test_unknown_case_fails(tmp_path):
    with pytest.raises(MeasureError, match="no case q_late"):
        measured(tmp_path, good(), expected=["q_late"])


@pytest.mark.parametrize("extra, message", [
    ("q_fall_qpair_end = \n", "unreadable line"),
    ("garbage\n", "unreadable line"),
    ("late = nan\n", "late is not a number"),
    ("supply = 1.2\n", "supply is given twice"),
])
def test_garbled_line_fails(tmp_path, extra, message):
    with pytest.raises(MeasureError, match=message):
        measured(tmp_path, good(), extra=extra)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no figures file"):
        seu_read.measure(tmp_path)


def test_post_command_prints_the_figures(tmp_path, capsys):
    written(tmp_path, good())
    assert post.main(["post", "seu_read", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["upsets = 0", "cases = 8"]


def test_post_command_fails_on_a_failed_run(tmp_path, capsys):
    figures = good()
    figures["read1_current"] = 0.0
    written(tmp_path, figures)
    assert post.main(["post", "seu_read", str(tmp_path)]) == 1
    assert "draws only" in capsys.readouterr().err


# Runs

def test_recorded_extracted_run_counts_its_upsets():
    judged = seu_read.judge(seu_access.read_figures(EXTRACTED_TT_27))
    assert [case.name for case in judged if case.upset] == KNOWN_UPSETS
    assert seu_read.summary(judged) == {"upsets": 4.0, "cases": 8.0}


def test_forced_steps_against_ten_picosecond_steps(tmp_path):
    # a second simulation of the schematic at tt_27 with every step at 10 ps gives the same upsets and levels
    corner = ngspice.load_corners(LIMITS)["tt_27"]
    found = {}
    for fine in (False, True):
        folder = tmp_path / ("fine" if fine else "forced")
        folder.mkdir()
        (folder / "bench.sp").write_text(make_seu_read.deck(only=["q_mid", "s0_fall"], fine=fine))
        print(f"seu_read: two cases on the schematic at tt_27, {'10 ps' if fine else 'forced'} steps", flush=True)
        ngspice.run(ngspice.compose(folder / "bench.sp", [NETLIST], corner), folder)
        found[fine] = seu_access.read_figures(folder / "seu_read.txt")
        judged = seu_read.judge(found[fine], expected=["q_mid", "s0_fall"])
        assert [case.name for case in judged if case.upset] == ["q_mid"]
    levels = [name for name in found[True] if "pair" in name]
    assert len(levels) == 12
    assert max(abs(found[True][name] - found[False][name]) for name in levels) < 0.005


def test_read_current_against_an_operating_point(tmp_path):
    # the deck's read current 80 ps before WL rises, against a DC operating point of the same read bias
    corner = ngspice.load_corners(LIMITS)["tt_27"]
    (tmp_path / "op.sp").write_text("\n".join([
        "* read bias operating point", "xc bl blb 0 0 vdd 0 rhsp16t", "vdd vdd 0 {vdd}", "vbl bl 0 {vdd}",
        "vblb blb 0 {vdd}", ".nodeset v(xc.q)={0.8*vdd} v(xc.qb)=0 v(xc.s1)={vdd} v(xc.s0)={0.2*vdd}",
        ".control", "op", "print -i(vblb)", ".endc", ".end", ""]))
    ngspice.run(ngspice.compose(tmp_path / "op.sp", [NETLIST], corner), tmp_path / "op")
    match = re.search(r"^-i\(vblb\)\s*=\s*(\S+)", (tmp_path / "op" / "run.log").read_text(), re.M)
    assert match, "the operating point printed no read current"
    (tmp_path / "bench.sp").write_text(make_seu_read.deck(only=["s0_fall"]))
    ngspice.run(ngspice.compose(tmp_path / "bench.sp", [NETLIST], corner), tmp_path / "deck")
    drawn = seu_access.read_figures(tmp_path / "deck" / "seu_read.txt")["read1_current"]
    assert 20e-6 < float(match.group(1)) < 100e-6
    assert drawn == pytest.approx(float(match.group(1)), rel=0.02)

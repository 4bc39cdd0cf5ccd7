"""After-access strike bench: the deck, the judgement of each case, and the schematic at fs_m55"""

import re
import sys
from pathlib import Path

import pytest

from hoist import ngspice, post, seu_access
from hoist.measures import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"
VDD = 1.2

sys.path.insert(0, str(ROOT / "benches"))
import make_seu_access  # noqa: E402

# seu_access.txt written by benches/seu_access.sp on build/netlist/rhsp16t.spice at fs_m55, with the
# sizing of sizing/rhsp16t.toml
SCHEMATIC_FS_M55 = CASES / "seu_access_fs_m55_schematic.txt"
# the cases that it upsets, labelled by reading each case's storage pairs 20 ns after its strike
SCHEMATIC_FS_M55_UPSETS = ["q_write_1ns", "q_write_10ns", "q_write_100ns", "q_read_1ns", "q_read_10ns",
                           "qb_write_1ns", "qb_write_10ns", "qb_write_100ns", "qb_read_1ns", "qb_read_10ns"]


def good():
    """Figures of a run in which every case holds."""
    figures = {"supply": VDD}
    for name in seu_access.CASES:
        sign = 1 if seu_access.stored_of(name) else -1
        write = "_write_" in name
        figures.update({
            f"{name}_charge_fc": 100.0, f"{name}_delivered_c": 100.0e-15,
            f"{name}_qpair_before": -sign * 1.0 if write else sign * 1.0,
            f"{name}_spair_before": -sign * 0.96 if write else sign * 0.96,
            f"{name}_qpair_start": sign * 0.9, f"{name}_spair_start": sign * 0.7,
            f"{name}_qpair_end": sign * 1.0, f"{name}_spair_end": sign * 0.74,
            f"{name}_disturb": 0.96 if write else 0.78})
    return figures


def written(tmp_path, figures, extra=""):
    (tmp_path / "seu_access.txt").write_text("".join(f"{name} = {value:.9g}\n" for name, value in figures.items())
                                             + extra)
    return tmp_path


def measured(tmp_path, figures, extra="", **options):
    return seu_access.measure(written(tmp_path, figures, extra), **options)


# Deck

def test_committed_deck_is_the_generators():
    # rerun benches/make_seu_access.py after changing it
    assert (ROOT / "benches" / "seu_access.sp").read_text() == make_seu_access.deck()


def test_measure_and_deck_name_the_same_cases():
    assert make_seu_access.CASES == seu_access.CASES
    assert len(seu_access.CASES) == 24 and len(set(seu_access.CASES)) == 24


def test_deck_strikes_each_case_at_its_time_and_charge():
    text = make_seu_access.deck({"q_read_10ns": 110})
    end = make_seu_access.ACCESS_END
    assert f"ifast_q_read_10ns xq_read_10ns.q 0 exp(0 {{110*per_fc}} {end + 10:.3f}n 50p 1 1)" in text
    assert f"ifast_s1_write_100ns 0 xs1_write_100ns.s1 exp(0 {{100*per_fc}} {end + 100:.3f}n 50p 1 1)" in text
    assert 'echo "q_read_10ns_charge_fc = 110" >> seu_access.txt' in text


def test_deck_refuses_an_unknown_case():
    with pytest.raises(ValueError, match="no case q_read_5ns"):
        make_seu_access.deck({"q_read_5ns": 100})


@pytest.mark.parametrize("limit", [None, "50p", "1n"])
def test_deck_takes_its_step_limit(limit):
    text = make_seu_access.deck(only=["q_write_1ns"], **({"limit": limit} if limit else {}))
    assert re.search(rf"^tran 1p \S+ 0 {limit or '250p'}$", text, re.M)
    assert "vsteps steps 0 pwl(" in text


@pytest.mark.parametrize("limit", ["", "fast", "50", "50 p", "-50p"])
def test_deck_refuses_a_garbled_step_limit(limit):
    with pytest.raises(ValueError, match="is not a time"):
        make_seu_access.deck(only=["q_write_1ns"], limit=limit)


# Judgement

def test_holding_run_counts_every_case_and_no_upset(tmp_path):
    assert measured(tmp_path, good()) == {"upsets": 0.0, "cases": 24.0}
    assert (tmp_path / "seu_access_upsets.txt").read_text() == "none\n"


def test_upset_of_both_pairs_is_counted_once(tmp_path):
    figures = good()
    figures["q_write_1ns_qpair_end"] = -0.9
    figures["q_write_1ns_spair_end"] = -0.7
    assert measured(tmp_path, figures) == {"upsets": 1.0, "cases": 24.0}
    assert (tmp_path / "seu_access_upsets.txt").read_text() == "q_write_1ns\n"


@pytest.mark.parametrize("pair", ["qpair", "spair"])
def test_one_pair_wrong_is_an_upset(tmp_path, pair):
    figures = good()
    figures[f"s1_read_100ns_{pair}_end"] = 0.01
    assert measured(tmp_path, figures)["upsets"] == 1.0


def test_cases_are_counted_from_the_cases_judged(tmp_path):
    figures = good()
    expected = seu_access.CASES[:5]
    assert measured(tmp_path, figures, expected=expected) == {"upsets": 0.0, "cases": 5.0}


@pytest.mark.parametrize("level, fails", [(0.25 * VDD - 0.001, True), (0.25 * VDD + 0.001, False)])
def test_write_from_the_stored_state_is_a_failed_run(tmp_path, level, fails):
    figures = good()
    figures["qb_write_10ns_spair_before"] = level
    if fails:
        with pytest.raises(MeasureError, match="qb_write_10ns: cell is not in the opposite state"):
            measured(tmp_path, figures)
    else:
        assert measured(tmp_path, figures)["cases"] == 24.0


def test_write_case_already_in_its_stored_state_fails(tmp_path):
    figures = good()
    figures["q_write_1ns_qpair_before"] = 1.0
    figures["q_write_1ns_spair_before"] = 0.96
    with pytest.raises(MeasureError, match="q_write_1ns: cell is not in the opposite state"):
        measured(tmp_path, figures)


@pytest.mark.parametrize("disturb, fails", [(0.1 * VDD - 0.001, True), (0.1 * VDD + 0.001, False)])
def test_access_that_leaves_the_weak_node_at_hold_is_a_failed_run(tmp_path, disturb, fails):
    figures = good()
    figures["s0_read_1ns_disturb"] = disturb
    if fails:
        with pytest.raises(MeasureError, match="s0_read_1ns: the weak S node moves only"):
            measured(tmp_path, figures)
    else:
        assert measured(tmp_path, figures)["cases"] == 24.0


@pytest.mark.parametrize("level, fails", [(0.25 * VDD - 0.001, True), (0.25 * VDD + 0.001, False)])
def test_cell_not_stored_before_its_strike_is_a_failed_run(tmp_path, level, fails):
    figures = good()
    figures["qb_read_100ns_qpair_start"] = -level
    if fails:
        with pytest.raises(MeasureError, match="qb_read_100ns: cell does not hold 0 before the strike"):
            measured(tmp_path, figures)
    else:
        assert measured(tmp_path, figures)["cases"] == 24.0


@pytest.mark.parametrize("delivered, fails", [(98.98, True), (99.0, False), (101.0, False), (101.02, True)])
def test_strike_must_deliver_its_charge(tmp_path, delivered, fails):
    figures = good()
    figures["s1_write_1ns_delivered_c"] = delivered * 1e-15
    if fails:
        with pytest.raises(MeasureError, match="s1_write_1ns: the strike delivered"):
            measured(tmp_path, figures)
    else:
        assert measured(tmp_path, figures)["cases"] == 24.0


def test_missing_case_fails(tmp_path):
    figures = {name: value for name, value in good().items() if not name.startswith("s0_read_10ns_")}
    with pytest.raises(MeasureError, match="s0_read_10ns: no "):
        measured(tmp_path, figures)


def test_missing_measure_of_a_case_fails(tmp_path):
    figures = good()
    del figures["q_read_1ns_disturb"]
    with pytest.raises(MeasureError, match="q_read_1ns: no q_read_1ns_disturb"):
        measured(tmp_path, figures)


def test_missing_supply_fails(tmp_path):
    figures = good()
    del figures["supply"]
    with pytest.raises(MeasureError, match="no supply"):
        measured(tmp_path, figures)


@pytest.mark.parametrize("extra, message", [
    ("q_write_1ns_qpair_end = \n", "unreadable line"),
    ("garbage\n", "unreadable line"),
    ("late = 1.0e-3.5\n", "late is not a number"),
    ("late = nan\n", "late is not a number"),
    ("supply = 1.2\n", "supply is given twice"),
])
def test_garbled_line_fails(tmp_path, extra, message):
    with pytest.raises(MeasureError, match=message):
        measured(tmp_path, good(), extra=extra)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no figures file"):
        seu_access.measure(tmp_path)


def test_post_command_prints_the_figures(tmp_path, capsys):
    written(tmp_path, good())
    assert post.main(["post", "seu_access", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["upsets = 0", "cases = 24"]


def test_post_command_fails_on_a_failed_run(tmp_path, capsys):
    figures = good()
    figures["q_write_1ns_disturb"] = 0.0
    written(tmp_path, figures)
    assert post.main(["post", "seu_access", str(tmp_path)]) == 1
    assert "weak S node" in capsys.readouterr().err


# Schematic at fs_m55

def test_recorded_schematic_run_counts_its_upsets(tmp_path):
    judged = seu_access.judge(seu_access.read_figures(SCHEMATIC_FS_M55))
    assert seu_access.upset_names(judged) == SCHEMATIC_FS_M55_UPSETS
    assert seu_access.summary(judged) == {"upsets": 10.0, "cases": 24.0}


def test_schematic_at_fs_m55_counts_its_known_upsets(tmp_path):
    corner = ngspice.load_corners(LIMITS)["fs_m55"]
    print("seu_access: one run of 24 cases on the schematic netlist at fs_m55", flush=True)
    deck = ngspice.compose(ROOT / "benches" / "seu_access.sp", [NETLIST], corner)
    ngspice.run(deck, tmp_path)
    assert post.seu_access(tmp_path) == {"upsets": 10.0, "cases": 24.0}
    assert (tmp_path / "seu_access_upsets.txt").read_text().split() == SCHEMATIC_FS_M55_UPSETS


# Least upsetting charge

def threshold_cell(thresholds, runs=None):
    """A stand-in strike: each case upsets at and above its own threshold."""
    def strike(charges):
        if runs is not None:
            runs.append(dict(charges))
        return {case: charge >= thresholds.get(case, float("inf")) for case, charge in charges.items()}
    return strike


@pytest.mark.parametrize("threshold", [99.9, 100.1, 502.5, 999.0])
def test_bisection_brackets_each_threshold_within_the_step(threshold):
    searches = seu_access.bisect(threshold_cell({"qb_write_1ns": threshold}), ["qb_write_1ns"])
    search = searches["qb_write_1ns"]
    assert search.held < threshold <= search.upset
    assert search.upset - search.held <= seu_access.STEP_FC


def test_holding_case_costs_two_runs_and_has_no_upset():
    runs = []
    searches = seu_access.bisect(threshold_cell({}, runs), ["q_read_1ns"])
    assert [run["q_read_1ns"] for run in runs] == [100.0, 1000.0]
    assert seu_access.least(searches) is None


def test_only_open_cases_are_struck():
    runs = []
    seu_access.bisect(threshold_cell({"q_write_1ns": 300.0}, runs), ["q_write_1ns", "s0_read_1ns"])
    assert set(runs[0]) == {"q_write_1ns", "s0_read_1ns"}
    assert all(set(run) == {"q_write_1ns"} for run in runs[2:])


@pytest.mark.parametrize("first, second", [(240.0, 610.0), (610.0, 240.0)])
def test_least_takes_the_lower_case_in_either_order(first, second):
    thresholds = {"q_write_1ns": first, "qb_write_1ns": second}
    searches = seu_access.bisect(threshold_cell(thresholds), list(thresholds))
    case, charge = seu_access.least(searches)
    assert case == ("q_write_1ns" if first < second else "qb_write_1ns")
    assert min(first, second) <= charge <= min(first, second) + seu_access.STEP_FC


def test_strike_run_that_judges_no_open_case_fails():
    def strike(charges):
        return {}
    with pytest.raises(MeasureError, match="judged no q_write_1ns"):
        seu_access.bisect(strike, ["q_write_1ns"])


def test_real_striker_runs_only_the_open_cases(tmp_path):
    corner = ngspice.load_corners(LIMITS)["tt_27"]
    print("seu_access: one case on the schematic netlist at tt_27", flush=True)
    strike = seu_access.striker([NETLIST], tmp_path, corner=corner)
    assert strike({"s1_read_1ns": 100.0}) == {"s1_read_1ns": False}
    text = (tmp_path / "strike01" / "bench.sp").read_text()
    assert "xs1_read_1ns " in text and "xq_write_1ns " not in text


@pytest.mark.parametrize("fine, given, limit, forced", [(False, None, "250p", True), (False, "50p", "50p", True),
                                                       (True, None, "10p", False)])
def test_striker_steps(tmp_path, fine, given, limit, forced):
    # the study's bisection runs at 10 ps everywhere, the sign-off and the search at the forced steps
    corner = ngspice.load_corners(LIMITS)["tt_27"]
    strike = seu_access.striker([NETLIST], tmp_path, corner=corner, fine=fine, limit=given)
    assert strike({"s1_read_1ns": 100.0}) == {"s1_read_1ns": False}
    text = (tmp_path / "strike01" / "bench.sp").read_text()
    assert re.search(rf"^tran 1p \S+ 0 {limit}$", text, re.M)
    assert ("vsteps steps 0 pwl(" in text) == forced


def test_forced_steps_against_ten_picosecond_steps(tmp_path):
    corner = ngspice.load_corners(LIMITS)["fs_m55"]
    found = {}
    for fine in (False, True):
        folder = tmp_path / ("fine" if fine else "forced")
        folder.mkdir()
        (folder / "bench.sp").write_text(make_seu_access.deck({"q_write_1ns": 100.0, "s1_read_10ns": 100.0},
                                                              only=["q_write_1ns", "s1_read_10ns"], fine=fine))
        print(f"seu_access: two cases on the schematic at fs_m55, {'10 ps' if fine else 'forced'} steps", flush=True)
        ngspice.run(ngspice.compose(folder / "bench.sp", [NETLIST], corner), folder)
        found[fine] = seu_access.read_figures(folder / "seu_access.txt")
        judged = seu_access.judge(found[fine], expected=["q_write_1ns", "s1_read_10ns"])
        assert seu_access.upset_names(judged) == ["q_write_1ns"]
    levels = [name for name in found[True] if "pair" in name or name.endswith("disturb")]
    assert len(levels) == 14
    assert max(abs(found[True][name] - found[False][name]) for name in levels) < 0.005

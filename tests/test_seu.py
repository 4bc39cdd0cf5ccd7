"""Strike bench: bisection, outcome of a run, and the pair against its sweep"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from hoist import ngspice, seu

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"
VDD = 1.2


def threshold_cell(thresholds, runs=None):
    """A stand-in strike: each case upsets at and above its own threshold."""
    def strike(charges):
        if runs is not None:
            runs.append(dict(charges))
        return {case: charges[case] > 0 and charges[case] >= thresholds.get(case, float("inf"))
                for case in seu.CASES}
    return strike


def held(thresholds, case="q", **options):
    return seu.bisect(threshold_cell(thresholds), [case], **options)[case]


def printed(searches):
    lines = {}
    for name, value in seu.figures(searches):
        lines.setdefault(name, []).append(value)
    return lines


# Bisection

@pytest.mark.parametrize("threshold, passes", [(99.5, False), (100.5, True)])
def test_charge_just_past_the_row(threshold, passes):
    search = held({"q": threshold})
    assert (search.held >= 100) == passes
    assert search.held < threshold <= search.upset
    assert search.upset - search.held <= seu.STEP_FC


def test_node_that_holds_costs_two_runs():
    runs = []
    searches = seu.bisect(threshold_cell({}, runs), ["q"])
    assert searches["q"].held == seu.CEILING_FC and searches["q"].upset is None
    assert [run["q"] for run in runs] == [seu.FIRST_FC, seu.CEILING_FC]


def test_upset_just_below_the_ceiling_is_bisected():
    search = held({"q": 999.8})
    assert 999.3 <= search.held < 999.8 <= search.upset


def test_upset_at_the_smallest_charge_reads_zero():
    search = held({"q": 0.2})
    assert search.held == 0 and search.upset <= seu.STEP_FC


@pytest.mark.parametrize("low, high", [("q", "s0"), ("s0", "q")])
def test_cases_keep_their_own_figure(low, high):
    searches = seu.bisect(threshold_cell({low: 40.0, high: 400.0}), ["q", "s0"])
    assert 39.5 <= searches[low].held < 40.0
    assert 399.5 <= searches[high].held < 400.0
    assert sorted(printed(searches)["qcrit_fc"]) == [searches[low].held, searches[high].held]


def test_pairs_print_apart_from_singles():
    searches = seu.bisect(threshold_cell({"pair_one": 4.6, "pair_zero": 5.1}), list(seu.SINGLES + seu.PAIRS))
    lines = printed(searches)
    assert lines["qcrit_fc"] == [seu.CEILING_FC] * 4
    assert lines["qcrit_pair_one_fc"][0] < 4.6 and lines["qcrit_pair_zero_fc"][0] < 5.1
    assert len(lines["qcrit_pair_fc"]) == 2


def test_finished_cases_are_not_struck_again():
    runs = []
    seu.bisect(threshold_cell({"pair_one": 4.6}, runs), ["q", "pair_one"])
    assert all(run["q"] == 0 for run in runs[2:])
    assert all(run["s0"] == 0 for run in runs)


def test_failed_strike_stops_the_search():
    def strike(charges):
        raise seu.StrikeError("run voided")
    with pytest.raises(ngspice.SpiceError, match="voided"):
        seu.bisect(strike, ["q"])


# Outcome of one run

def figures_for(flipped=(), start=None, charges=None, drop=()):
    charges = charges or {}
    figures = {}
    for case, (stored, nodes) in seu.CASES.items():
        sign = 1 if stored else -1
        for pair in ("qpair", "spair"):
            figures[f"{case}_{pair}_start"] = sign * 1.0
            figures[f"{case}_{pair}_end"] = -sign * 0.8 if case in flipped else sign * 0.8
        for node in nodes:
            name = f"{case}_delivered_c" if len(nodes) == 1 else f"{case}_{node}_delivered_c"
            figures[name] = charges.get(case, 0.0) * 1e-15
    figures.update(start or {})
    for name in drop:
        del figures[name]
    return figures


def test_outcome_reads_each_cell():
    charges = {"q": 100.0, "qb": 50.0}
    flips = seu.outcome(figures_for(["qb"], charges=charges), charges, VDD)
    assert flips == {case: case == "qb" for case in seu.CASES}


@pytest.mark.parametrize("pair", ["qpair", "spair"])
def test_either_pair_counts_as_upset(pair):
    charges = {"s1": 10.0}
    figures = figures_for(charges=charges)
    figures[f"s1_{pair}_end"] = 0.05
    assert seu.outcome(figures, charges, VDD)["s1"]


def test_wrong_start_fails():
    charges = {"q": 100.0}
    figures = figures_for(charges=charges, start={"q_qpair_start": -1.0})
    with pytest.raises(seu.StrikeError, match="before the strike"):
        seu.outcome(figures, charges, VDD)


def test_metastable_start_fails():
    charges = {"s0": 100.0}
    figures = figures_for(charges=charges, start={"s0_spair_start": 0.1})
    with pytest.raises(seu.StrikeError, match="before the strike"):
        seu.outcome(figures, charges, VDD)


def test_flip_without_strike_fails():
    with pytest.raises(seu.StrikeError, match="no strike"):
        seu.outcome(figures_for(["s0"]), {}, VDD)


def test_short_pulse_fails():
    figures = figures_for(charges={"q": 90.0})
    with pytest.raises(seu.StrikeError, match="received"):
        seu.outcome(figures, {"q": 100.0}, VDD)


def test_missing_figure_fails():
    charges = {"pair_one": 5.0}
    figures = figures_for(charges=charges, drop=["pair_one_s0_delivered_c"])
    with pytest.raises(seu.StrikeError, match="pair_one_s0_delivered_c"):
        seu.outcome(figures, charges, VDD)


# Runs of the bench

@pytest.fixture(scope="module")
def typical():
    return ngspice.load_corners(LIMITS)["tt_27"]


def test_failed_run_is_an_error(typical, tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt rhsp16t BL BLB WL WWL VDD VSS\nr1 BL nowhere\n.ends\n")
    strike = seu.striker([broken], tmp_path / "runs", VDD, corner=typical)
    with pytest.raises(ngspice.SpiceError):
        seu.bisect(strike, ["q"])


def test_command_refuses_missing_netlist(tmp_path, capsys):
    assert seu.main(["--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path)]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_command_refuses_missing_header(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    assert seu.main(["--netlist", str(NETLIST), "--folder", str(tmp_path)]) == 1
    assert "no such header" in capsys.readouterr().err


def test_pair_bisection_meets_sweep(typical, tmp_path):
    def sweep():
        deck = ngspice.compose(CASES / "pair_sweep.sp", [NETLIST], typical)
        return ngspice.run(deck, tmp_path / "sweep")

    # run the sweep beside the bisection
    print("pair strike: 0.5 fC sweep and bisection at tt_27", flush=True)
    with ThreadPoolExecutor(max_workers=1) as pool:
        swept = pool.submit(sweep)
        strike = seu.striker([NETLIST], tmp_path / "bisection", VDD, corner=typical)
        searches = seu.bisect(strike, list(seu.PAIRS))
        swept = swept.result()

    for case, name in (("pair_one", "one"), ("pair_zero", "zero")):
        print(f"{case}: bisection held {searches[case].held:.3f} fC, upset {searches[case].upset:.3f} fC, "
              f"sweep held {swept[f'sweep_pair_{name}_fc']:.1f} fC", flush=True)
        assert swept[f"sweep_upset_{name}"] == 1 and swept[f"sweep_late_holds_{name}"] == 0
        assert abs(searches[case].held - swept[f"sweep_pair_{name}_fc"]) <= seu.STEP_FC


def test_strike_bench_forces_its_steps_every_20_ps_through_the_strike():
    # the source is written out by hand, so its corners are held here
    text = (ROOT / "benches" / "seu.sp").read_text()
    source = re.search(r"^vsteps steps 0 pwl\((.*?)\)$", re.sub(r"\n\+ ", " ", text), re.M)
    assert source, "no vsteps source in benches/seu.sp"
    values = source.group(1).split()
    times = [float(value.rstrip("n")) for value in values[2::2]]
    levels = [int(value) for value in values[3::2]]
    assert values[:2] == ["0", "0"]
    assert times == pytest.approx([0.9 + 0.02 * index for index in range(106)])
    assert levels == [index % 2 for index in range(106)]
    assert re.search(r"^tran 1p 21n 0 250p$", text, re.M)
    assert re.search(r"^\.param at=1n$", text, re.M)

"""Sizing search: constraints, failures, record, resume, choice and the short form"""

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from hoist import cli, measures, netlist, ngspice, search, space

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = ROOT / "cells" / "rhsp16t.sch"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
WIDTHS = (0.45, 0.45, 0.45, 0.225, 0.155, 0.765, 0.765)
PAPER = WIDTHS + (0.13,) * 7
CORNERS = ["tt_27", "sf_125"]
SUPPLIES = (1.08, 1.32)


# Stand-in benches with figures that follow the widths

def stub_figures(key):
    values, bench, corner, supply, seed = key.values, key.bench, key.corner, key.supply, key.seed
    widths = values[:7]
    access_n, access_p, pulldown, pullup, internal, read_stack, read_partner = widths
    shift = {"sf_125": -25.0, "ss_m55": 10.0}.get(corner, 0.0) - (0.0 if supply is None else 50.0 * (1.2 - supply))
    if bench == "rsnm":
        return {"rsnm_mv": 160.0 + 100.0 * pulldown / (pulldown + access_n) + shift}
    if bench == "rsnm_mc":
        return {"rsnm_mv": 160.0 + 100.0 * pulldown / (pulldown + access_n) + 2.0 * (seed - 4.5)}
    if bench == "wwtv":
        return {"wwtv_mv": 450.0 + 200.0 * access_n - 100.0 * internal}
    if bench == "hold":
        return {"hold_power_nw": (100.0 if corner == "ff_125" else 0.5) * sum(widths) / sum(WIDTHS)}
    if bench == "strike":
        return {f"flipped_{case}": 0.0 for case in ("q", "s0", "qb", "s1")}
    if bench == "seu":
        return {f"qcrit_{case}_fc": 1000.0 for case in ("q", "s0", "qb", "s1")}
    if bench == "seu_access":
        return {"upsets": 0.0, "cases": 24.0}
    raise AssertionError(bench)


class Stub:
    """Counts its runs, and raises KeyboardInterrupt after stop_after of them when asked."""

    def __init__(self, stop_after=None, error=None):
        self.keys = []
        self.stop_after = stop_after
        self.error = error

    def __call__(self, key, where, usage):
        if self.stop_after is not None and len(self.keys) >= self.stop_after:
            raise KeyboardInterrupt
        self.keys.append(key)
        usage.append(0.01)
        if self.error and self.error[0](key):
            raise self.error[1]
        return stub_figures(key)


def arguments(folder, **options):
    argv = ["search", "rhsp16t", "--folder", str(folder), "--jobs", "2", "--screen", "tt_27,sf_125",
            "--verify", "tt_27,sf_125", "--samples", "8", "--sizing", str(folder / "sizing.toml")]
    for key, value in options.items():
        argv += [f"--{key}"] if value is True else [f"--{key}", str(value)]
    return argv


def run(folder, runner, **options):
    print("hoist", " ".join(arguments(folder, **options)))
    return cli.main(arguments(folder, **options), run_entry=runner)


# Judgement of one point

def drawing(spacing=1.66, area=45.0):
    return dict(figures={"area_um2": area, "spacing_um": spacing}, error=None)


def screened(rsnm=200.0, wwtv=500.0, hold=0.5, flips=0.0, upsets=0.0, errors=None):
    widths = PAPER
    entries = {
        search.entry_key(widths, "rsnm", "sf_125"): rsnm,
        search.entry_key(widths, "wwtv", "tt_27"): wwtv,
        search.entry_key(widths, "hold", "tt_27"): hold,
        search.entry_key(widths, "strike", "tt_27"): flips,
        search.entry_key(widths, "seu_access", "fs_m55"): upsets,
    }
    found = {}
    for key, value in entries.items():
        figure = {"rsnm": "rsnm_mv", "wwtv": "wwtv_mv", "hold": "hold_power_nw"}.get(key[1])
        if key.bench == "seu_access":
            figures = {"upsets": value, "cases": 24.0}
        else:
            figures = {figure: value} if figure else {f"flipped_{case}": value for case in ("q", "s0", "qb", "s1")}
        found[key] = dict(figures=figures, error=None, cpu_s=0.0, wall_s=0.0)
    for bench, message in (errors or {}).items():
        key = next(key for key in found if key[1] == bench)
        found[key] = dict(figures=None, error=message, cpu_s=0.0, wall_s=0.0)
    return found


@pytest.mark.parametrize("hold, feasible", [(0.89, True), (0.91, False), (1.04, False)])
def test_hold_power_against_its_guard(hold, feasible):
    judgement = search.screen(drawing(), screened(hold=hold))
    print(f"hold {hold} nW: violation {judgement.violation():.4f}")
    assert judgement.feasible == feasible


@pytest.mark.xfail(strict=True, reason="listed miss: the issue asks for 0.96 nW to be feasible in screening, "
                                       "but the same issue and the plan guard the hold row at 0.9 nW")
def test_hold_power_just_below_the_row_is_feasible():
    assert search.screen(drawing(), screened(hold=0.96)).feasible


@pytest.mark.parametrize("rsnm, feasible", [(166.0, True), (164.0, False)])
def test_rsnm_against_its_guard(rsnm, feasible):
    judgement = search.screen(drawing(), screened(rsnm=rsnm))
    assert judgement.feasible == feasible
    assert judgement.constraints()[0] == pytest.approx((165.0 - rsnm) / 165.0)


@pytest.mark.parametrize("wwtv, feasible", [(276.0, True), (274.0, False)])
def test_wwtv_against_its_guard(wwtv, feasible):
    assert search.screen(drawing(), screened(wwtv=wwtv)).feasible == feasible


@pytest.mark.parametrize("spacing, feasible", [(1.62, True), (1.615, False)])
def test_spacing_held_without_guard(spacing, feasible):
    assert search.screen(drawing(spacing=spacing), screened()).feasible == feasible


@pytest.mark.parametrize("case", ["failed run", "write never flips", "flip at 100 fC", "drawing refused"])
def test_failure_adds_ten_with_finite_objectives(case):
    if case == "failed run":
        judgement = search.screen(drawing(), screened(errors={"rsnm": "ngspice exit 1"}))
    elif case == "write never flips":
        judgement = search.screen(drawing(), screened(errors={"wwtv": "stored 1: Q never crosses QB"}))
    elif case == "flip at 100 fC":
        judgement = search.screen(drawing(), screened(flips=1.0))
    else:
        refused = dict(figures=None, error="drawing refused: Activ 1.60 um apart")
        judgement = search.screen(refused, {})
    placeholder = [-150.0, -300.0, 2.0, 60.0]
    print(f"{case}: {judgement.failures}")
    assert judgement.failed and judgement.violation() >= search.FAILURE
    assert judgement.objectives(placeholder) == placeholder
    assert all(math.isfinite(value) for value in judgement.objectives(placeholder))


def test_worst_corner_in_both_orders():
    for low, high in (("sf_125", "ss_m55"), ("ss_m55", "sf_125")):
        entries = screened()
        entries[search.entry_key(PAPER, "rsnm", low)] = dict(figures={"rsnm_mv": 170.0}, error=None)
        entries[search.entry_key(PAPER, "rsnm", high)] = dict(figures={"rsnm_mv": 210.0}, error=None)
        entries[search.entry_key(PAPER, "hold", low)] = dict(figures={"hold_power_nw": 0.8}, error=None)
        entries[search.entry_key(PAPER, "hold", high)] = dict(figures={"hold_power_nw": 0.3}, error=None)
        del entries[search.entry_key(PAPER, "hold", "tt_27")]
        judgement = search.screen(drawing(), entries)
        assert judgement.figures["rsnm_mv"] == 170.0 and judgement.corners["rsnm_mv"] == low
        assert judgement.figures["hold_power_nw"] == 0.8 and judgement.corners["hold_power_nw"] == low


@pytest.mark.parametrize("upsets, feasible", [(0.0, True), (1.0, False)])
def test_after_access_upset_fails_screening(upsets, feasible):
    judgement = search.screen(drawing(), screened(upsets=upsets))
    assert judgement.feasible == feasible
    if not feasible:
        assert judgement.failures == ["seu_access at fs_m55: 1 of 24 cases upset at 110 fC"]
        assert judgement.violation() >= search.FAILURE


def test_after_access_bench_is_screened_where_it_flipped_and_runs_extracted():
    assert search.SCREENING["seu_access"] == ("fs_m55", "ss_m55")
    assert search.ACCESS_FC == 110.0
    assert {"strike", "seu", "seu_access"} == set(search.EXTRACTED)
    assert search.stand_in_tag(PAPER, "seu_access").startswith("extracted:")
    assert search.stand_in_tag(PAPER, "rsnm").startswith("schematic:")


# Verification of one point

def verification_entries(qcrit=1000.0, rsnm=200.0, samples=(190.0, 200.0, 210.0), low=(180.0, 190.0, 200.0),
                         ends=180.0, upsets=None):
    entries = {}
    for corner in CORNERS:
        entries[search.entry_key(PAPER, "seu_access", corner)] = dict(
            figures={"upsets": (upsets or {}).get(corner, 0.0), "cases": 24.0}, error=None)
        entries[search.entry_key(PAPER, "rsnm", corner)] = dict(figures={"rsnm_mv": rsnm}, error=None)
        entries[search.entry_key(PAPER, "wwtv", corner)] = dict(figures={"wwtv_mv": 500.0}, error=None)
        for supply in SUPPLIES:
            entries[search.entry_key(PAPER, "rsnm", corner, supply=supply)] = dict(figures={"rsnm_mv": ends},
                                                                                 error=None)
            entries[search.entry_key(PAPER, "wwtv", corner, supply=supply)] = dict(figures={"wwtv_mv": 450.0},
                                                                                 error=None)
        entries[search.entry_key(PAPER, "seu", corner)] = dict(
            figures={f"qcrit_{case}_fc": 1000.0 for case in ("q", "s0", "qb", "s1")}, error=None)
    entries[search.entry_key(PAPER, "seu", "sf_125")]["figures"]["qcrit_s0_fc"] = qcrit
    entries[search.entry_key(PAPER, "hold", "tt_27")] = dict(figures={"hold_power_nw": 0.7}, error=None)
    entries[search.entry_key(PAPER, "hold", "ff_125")] = dict(figures={"hold_power_nw": 110.0}, error=None)
    for seed, value in enumerate(samples, 1):
        entries[search.entry_key(PAPER, "rsnm_mc", "tt_27", seed)] = dict(figures={"rsnm_mv": value}, error=None)
    for seed, value in enumerate(low, 1):
        entries[search.entry_key(PAPER, "rsnm_mc", "tt_27", seed, 1.08)] = dict(figures={"rsnm_mv": value},
                                                                              error=None)
    return entries


def test_monte_carlo_against_hand_calculation():
    verdict = search.verify(drawing(), verification_entries())
    # mean 200 mV, sample sigma 10 mV, so 170 mV at mean minus 3 sigma; 160 mV at 1.08 V
    assert verdict.figures["rsnm_mc_mv"] == pytest.approx(170.0)
    assert verdict.figures["rsnm_mc_supply_mv"] == pytest.approx(160.0)
    assert verdict.corners["rsnm_mc_supply_mv"] == "tt_27@1.08"
    assert verdict.passed and verdict.figures["hold_power_hot_nw"] == 110.0


@pytest.mark.parametrize("qcrit, passes", [(109.5, False), (110.0, True)])
def test_qcrit_against_its_guard_adds_the_corner(qcrit, passes):
    verdict = search.verify(drawing(), verification_entries(qcrit=qcrit))
    print(verdict.summary())
    assert verdict.passed == passes
    assert verdict.adds == ([] if passes else [("strike", "sf_125")])


def test_after_access_upset_in_verification_adds_its_corner():
    verdict = search.verify(drawing(), verification_entries(upsets={"sf_125": 2.0}))
    print(verdict.summary())
    assert not verdict.passed and verdict.adds == [("seu_access", "sf_125")]
    assert verdict.failures == ["seu_access at sf_125: 2 of 24 cases upset at 110 fC"]


def test_point_without_after_access_runs_is_refused():
    entries = {key: entry for key, entry in verification_entries().items() if key.bench != "seu_access"}
    with pytest.raises(search.SearchError, match="no seu_access figures"):
        search.verify(drawing(), entries)


def test_monte_carlo_miss_adds_typical_rsnm():
    verdict = search.verify(drawing(), verification_entries(samples=(150.0, 200.0, 250.0)))
    assert not verdict.passed and verdict.adds == [("rsnm", "tt_27")]


def test_low_supply_monte_carlo_miss_adds_corner_and_supply():
    verdict = search.verify(drawing(), verification_entries(low=(150.0, 200.0, 250.0)))
    print(verdict.summary())
    assert not verdict.passed and verdict.adds == [("rsnm", "tt_27@1.08")]


@pytest.mark.parametrize("ends, passes", [(164.9, False), (165.0, True)])
def test_supply_end_rsnm_against_its_guard_adds_corner_and_supply(ends, passes):
    entries = verification_entries()
    entries[search.entry_key(PAPER, "rsnm", "sf_125", supply=1.08)] = dict(figures={"rsnm_mv": ends}, error=None)
    verdict = search.verify(drawing(), entries)
    print(verdict.summary())
    assert verdict.figures["rsnm_supply_mv"] == ends and verdict.corners["rsnm_supply_mv"] == "sf_125@1.08"
    assert verdict.figures["rsnm_mv"] == 200.0
    assert verdict.passed == passes
    assert verdict.adds == ([] if passes else [("rsnm", "sf_125@1.08")])


def test_failed_hot_hold_run_adds_no_screening_corner():
    entries = verification_entries()
    entries[search.entry_key(PAPER, "hold", "ff_125")] = dict(figures=None, error="timestep too small")
    verdict = search.verify(drawing(), entries)
    assert not verdict.passed and verdict.adds == []


def test_failed_verification_run_adds_its_corner():
    entries = verification_entries()
    entries[search.entry_key(PAPER, "seu", "sf_125")] = dict(figures=None, error="cell does not hold 1")
    verdict = search.verify(drawing(), entries)
    assert not verdict.passed and verdict.adds == [("strike", "sf_125")]


# Choice

def verified(area, hot, passed=True, **figures):
    values = {"area_um2": area, "hold_power_hot_nw": hot, "rsnm_mv": 180.0, "rsnm_supply_mv": 170.0,
              "rsnm_mc_mv": 130.0, "rsnm_mc_supply_mv": 120.0, "wwtv_mv": 400.0, "wwtv_supply_mv": 350.0,
              "hold_power_nw": 0.6, "qcrit_fc": 1000.0, "spacing_um": 1.62, "access_upsets": 0.0}
    values.update(figures)
    verdict = search.Verdict(passed, values, {}, [], [])
    return search.Point((area, hot) + tuple(figures.values()), 1, None, verdict=verdict)


def test_choice_takes_smaller_area_in_both_orders():
    small, large = verified(44.0, 200.0), verified(45.0, 100.0)
    assert search.choose([small, large]) == (small, "guard")
    assert search.choose([large, small]) == (small, "guard")


def test_choice_tie_goes_to_lower_hot_hold_in_both_orders():
    cool, hot = verified(44.0, 100.0), verified(44.0, 120.0)
    assert search.choose([cool, hot])[0] is cool
    assert search.choose([hot, cool])[0] is cool


def test_choice_skips_failed_and_unverified_points():
    failed = verified(40.0, 50.0, passed=False, rsnm_supply_mv=140.0)
    unverified = search.Point((1,), 1, None)
    assert search.choose([failed, unverified]) == (None, "none")


def test_fallback_takes_the_larger_least_margin_in_both_orders():
    # 155 mV at the supply ends is 3.3 % over its 150 mV bound, 160 mV is 6.7 %, the least margin of each
    thin = verified(41.0, 100.0, passed=False, rsnm_supply_mv=155.0)
    wide = verified(45.0, 100.0, passed=False, rsnm_supply_mv=160.0)
    for points in ([thin, wide], [wide, thin]):
        choice, rule = search.choose(points)
        assert choice is wide and rule == "margin"
    assert search.least_margin(wide.verdict.figures) == (pytest.approx(10.0 / 150.0), "rsnm_supply_mv")


def test_fallback_margin_is_normalised_to_each_bound():
    # both have 8 mV to spare: 8 % of the 100 mV Monte Carlo bound, 5.3 % of the 150 mV supply bound
    monte_carlo = verified(45.0, 100.0, passed=False, rsnm_mc_mv=108.0)
    supply = verified(41.0, 100.0, passed=False, rsnm_supply_mv=158.0)
    for points in ([monte_carlo, supply], [supply, monte_carlo]):
        assert search.choose(points)[0] is monte_carlo


def test_fallback_ignores_the_zero_spacing_margin():
    # every drawing sits at exactly 1.62 um, which must not tie both points at zero
    thin = verified(41.0, 100.0, passed=False, rsnm_supply_mv=151.0, spacing_um=1.62)
    wide = verified(45.0, 100.0, passed=False, rsnm_supply_mv=165.0, spacing_um=1.62)
    for points in ([thin, wide], [wide, thin]):
        assert search.choose(points)[0] is wide


def test_fallback_ties_go_to_the_least_area_in_both_orders():
    small, large = verified(41.0, 100.0, passed=False), verified(45.0, 100.0, passed=False)
    assert search.choose([small, large])[0] is small
    assert search.choose([large, small])[0] is small


@pytest.mark.parametrize("figures", [dict(spacing_um=1.615), dict(qcrit_fc=99.0), dict(rsnm_supply_mv=149.9),
                                     dict(hold_power_nw=1.01), dict(access_upsets=1.0)])
def test_fallback_refuses_a_point_past_a_bound_or_filter(figures):
    assert search.choose([verified(41.0, 100.0, passed=False, **figures)]) == (None, "none")


def test_front_keeps_non_dominated_rows_in_both_orders():
    better, worse, other = (-200.0, -500.0, 0.5, 44.0), (-190.0, -500.0, 0.6, 45.0), (-210.0, -400.0, 0.7, 43.0)
    assert search.non_dominated([better, worse, other]) == [0, 2]
    assert search.non_dominated([other, worse, better]) == [0, 2]
    assert search.non_dominated([better, better]) == [0, 1]


def test_drawn_area_against_the_written_boundary(tmp_path):
    from hoist import eqm

    cell = search.Cell.load(SCHEMATIC, NETLIST)
    figures, error = search.drawer(cell, tmp_path)(PAPER)
    layout = space.load_layout(search.LAYOUT)
    canvas, _ = layout.build(layout.read_netlist(cell.write(PAPER, tmp_path)))
    canvas.write(tmp_path / "rhsp16t.gds")
    assert error is None
    assert figures["area_um2"] == pytest.approx(eqm.drawn_area(tmp_path / "rhsp16t.gds"), abs=1e-6)
    assert figures["area_um2"] == pytest.approx(7.99 * 5.66, abs=1e-3)


def test_netlist_written_twice_at_once(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    cell = search.Cell.load(SCHEMATIC, NETLIST)
    with ThreadPoolExecutor(max_workers=4) as pool:
        paths = list(pool.map(lambda _: cell.write(PAPER, tmp_path), range(8)))
    assert len(set(paths)) == 1 and not list(tmp_path.glob("*.part"))


# Variables and first population

def test_two_groups_at_the_same_width_stay_two_variables():
    cell = search.Cell.load(CASES / "schematic_two_floor_groups.sch", NETLIST)
    assert len(cell.order) == 7
    paper = search.Cell.load(SCHEMATIC, NETLIST)
    assert paper.order == list(search.RATIOS)
    widths = search.paper_widths(paper.order)
    assert widths == WIDTHS and widths.count(0.45) == 3
    assert search.paper_values(paper.order) == PAPER


def test_first_population_stays_near_the_paper():
    rng = np.random.default_rng(5)
    members = space.first_population(rng, WIDTHS, 16, search.snap)
    assert members[0] == WIDTHS and len(set(members)) == 16
    for member in members[1:]:
        for width, paper in zip(member, WIDTHS):
            assert search.LEAST_UM <= width <= search.MOST_UM
            assert max(paper / 2, search.LEAST_UM) - 0.0025 <= width <= paper * 2 + 0.0025
            assert abs(width / search.GRID_UM - round(width / search.GRID_UM)) < 1e-6
    assert members == space.first_population(np.random.default_rng(5), WIDTHS, 16, search.snap)


def test_resized_netlist_reads_back():
    cell = search.Cell.load(SCHEMATIC, NETLIST)
    widths = (0.3, 0.5, 0.45, 0.2, 0.15, 1.0, 0.9)
    text = netlist.resize(cell.text, cell.devices(widths), "rhsp16t", search.PORTS)
    devices = netlist.read("resized", "rhsp16t", search.PORTS, text=text)
    assert devices["N8"]["w"] == 0.3 and devices["P1"]["w"] == 0.5 and devices["N2"]["w"] == 0.9
    with pytest.raises(netlist.NetlistError, match="no new width for N8"):
        netlist.resize(cell.text, {name: 0.3 for name in devices if name != "N8"}, "rhsp16t", search.PORTS)
    with pytest.raises(netlist.NetlistError, match="no device X9"):
        netlist.resize(cell.text, dict(cell.devices(widths), X9=0.3), "rhsp16t", search.PORTS)


def test_resized_lengths_read_back():
    cell = search.Cell.load(SCHEMATIC, NETLIST)
    values = (0.3, 0.5, 0.45, 0.2, 0.15, 1.0, 0.9, 0.13, 0.3, 0.13, 0.5, 0.13, 0.13, 0.2)
    devices = netlist.read("resized", "rhsp16t", search.PORTS, text=cell.write(values, Path(
        __import__("tempfile").mkdtemp())).read_text())
    print({name: (device["w"], device["l"]) for name, device in devices.items()})
    assert (devices["P1"]["w"], devices["P1"]["l"]) == (0.5, 0.3)
    assert (devices["N8"]["w"], devices["N8"]["l"]) == (0.3, 0.13)
    assert devices["N2"]["l"] == 0.2
    lengths = cell.lengths(values)
    with pytest.raises(netlist.NetlistError, match="no new length for N8"):
        netlist.resize(cell.text, cell.devices(values), "rhsp16t", search.PORTS,
                       lengths={name: length for name, length in lengths.items() if name != "N8"})
    with pytest.raises(search.SearchError, match="14 are needed"):
        cell.lengths(values[:7])

# Record and resume

def test_resume_runs_only_a_missing_corner(tmp_path):
    first = Stub()
    assert run(tmp_path, first, population=4, generations=2, seed=7) == 0
    record = tmp_path / "record.jsonl"
    lines = record.read_text().splitlines()
    kept = [line for line in lines if '"corner": "sf_125"' not in line or '"bench": "rsnm"' not in line]
    removed = len(lines) - len(kept)
    record.write_text("\n".join(kept) + "\n")
    print(f"removed {removed} rsnm entries at sf_125 of {len(lines) - 1}")

    again = Stub()
    assert run(tmp_path, again, population=4, generations=2, seed=7, resume=True) == 0
    assert {(key[1], key[2]) for key in again.keys} == {("rsnm", "sf_125")}
    assert len(again.keys) == removed
    assert len(first.keys) == len(set(first.keys))


def test_stopped_search_resumes_to_exactly_the_budget(tmp_path, capsys):
    whole = Stub()
    assert run(tmp_path / "whole", whole, population=4, generations=3, seed=7) == 0
    expected = capsys.readouterr().out

    stopped = Stub(stop_after=13)
    assert run(tmp_path / "parts", stopped, population=4, generations=3, seed=7) == 130
    assert len(stopped.keys) == 13
    capsys.readouterr()

    rest = Stub()
    assert run(tmp_path / "parts", rest, population=4, generations=3, seed=7, resume=True) == 0
    resumed = capsys.readouterr().out
    print(resumed)
    assert not set(stopped.keys) & set(rest.keys)
    assert sorted(stopped.keys + rest.keys, key=repr) == sorted(whole.keys, key=repr)
    assert "eval 12/12 " in resumed and "eval 13/" not in resumed
    evaluations = [line for line in resumed.splitlines() if line.startswith("eval ")]
    assert evaluations == [line for line in expected.splitlines() if line.startswith("eval ")]


def one_record(folder, cell=None):
    cell = cell or search.Cell.load(SCHEMATIC, NETLIST)
    return search.open_record(folder / "record.jsonl", cell, create=True)


def test_point_differing_in_one_length_runs_new_entries(tmp_path):
    stub = Stub()
    record = one_record(tmp_path)
    runs = search.Runs(record, tmp_path, 2, stub)
    longer = PAPER[:8] + (0.3,) + PAPER[9:]
    keys = [search.entry_key(values, "rsnm", "sf_125") for values in (PAPER, longer)]
    runs.ensure(keys[:1])
    runs.ensure(keys)
    print(f"{len(stub.keys)} runs: {[key[0][8] for key in stub.keys]}")
    assert sorted(stub.keys, key=repr) == sorted(keys, key=repr)

    # the record read afresh holds both, so a resume runs neither
    again = Stub()
    search.Runs(one_record(tmp_path), tmp_path, 2, again).ensure(keys)
    assert again.keys == []


def test_case_differing_only_in_supply_runs_new_entries(tmp_path):
    stub = Stub()
    runs = search.Runs(one_record(tmp_path), tmp_path, 2, stub)
    keys = [search.entry_key(PAPER, "rsnm", "sf_125", supply=supply) for supply in (None, 1.08, 1.32)]
    found = runs.ensure(keys)
    figures = [found[key]["figures"]["rsnm_mv"] for key in keys]
    print(f"rsnm at sf_125: {figures} mV at the corner's supply, 1.08 V and 1.32 V")
    assert sorted(stub.keys, key=repr) == sorted(keys, key=repr) and len(set(figures)) == 3

    again = Stub()
    resumed = search.Runs(one_record(tmp_path), tmp_path, 2, again).ensure(keys)
    assert again.keys == [] and [resumed[key]["figures"]["rsnm_mv"] for key in keys] == figures


def test_runner_takes_the_supply_into_the_corner(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(search.benches, "evaluate",
                        lambda bench, paths, corner, where, seed=None, usage=None: seen.append(corner) or {})
    corners = ngspice.load_corners(search.LIMITS)
    netlists = search.Netlists(search.Cell.load(SCHEMATIC, NETLIST), tmp_path)
    runner = search.spice_runner(netlists.cell, corners, netlists)
    tag = netlists.tag(PAPER, "rsnm")
    runner(search.entry_key(PAPER, "rsnm", "sf_125", supply=1.08, netlist=tag), tmp_path, [])
    runner(search.entry_key(PAPER, "rsnm", "sf_125", netlist=tag), tmp_path, [])
    assert [corner["vdd"] for corner in seen] == [1.08, corners["sf_125"]["vdd"]]
    assert corners["sf_125"]["vdd"] == 1.2


# Netlists of a point

def test_same_point_and_bench_on_two_netlists_are_two_entries(tmp_path):
    record = one_record(tmp_path)
    keys = [search.entry_key(PAPER, "seu", "tt_27", netlist=tag)
            for tag in ("schematic:" + "0" * 16, "extracted:" + "0" * 16)]
    stub = Stub()
    found = search.Runs(record, tmp_path, 2, stub).ensure(keys)
    assert sorted(key.netlist for key in stub.keys) == sorted(key.netlist for key in keys)
    assert len(found) == 2
    lines = [json.loads(line) for line in record.path.read_text().splitlines()[1:]]
    assert sorted(line["netlist"] for line in lines) == sorted(key.netlist for key in keys)

    # a second record reads both back
    again = Stub()
    search.Runs(one_record(tmp_path), tmp_path, 2, again).ensure(keys)
    assert again.keys == []


def test_record_refuses_a_garbled_netlist_tag(tmp_path):
    record = one_record(tmp_path)
    search.Runs(record, tmp_path, 1, Stub()).ensure([search.entry_key(PAPER, "seu", "tt_27",
                                                                      netlist="extracted:" + "1" * 16)])
    record.path.write_text(record.path.read_text().replace("extracted:" + "1" * 16, "extracted:xyz"))
    with pytest.raises(search.RecordError, match="is not kind:digest"):
        one_record(tmp_path)
    with pytest.raises(search.SearchError, match="is not kind:digest"):
        search.entry_key(PAPER, "seu", "tt_27", netlist="layout:" + "0" * 16)


def test_two_points_extracted_at_once_each_simulate_their_own_netlist(tmp_path, monkeypatch):
    cell = search.Cell.load(SCHEMATIC, NETLIST)
    netlists = search.Netlists(cell, tmp_path / "netlists")
    wider = tuple(round(width * 1.5, 3) if index == 2 else width for index, width in enumerate(PAPER))
    points = [PAPER, wider]

    # the stand-in strike keeps the netlist that it was given
    seen = []

    def striker(paths, where, corner=None, head=None, usage=None):
        def strike(charges):
            seen.append(Path(paths[0]))
            return {case: False for case in charges}
        return strike

    monkeypatch.setattr(search.seu_access, "striker", striker)
    print("search: two points drawn and extracted by signoff at once", flush=True)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool:
        tags = list(pool.map(lambda values: netlists.tag(values, "seu_access"), points))
    assert all(tag.startswith("extracted:") and tag != "extracted:failed" for tag in tags), netlists.errors
    assert tags[0] != tags[1]

    keys = [search.entry_key(values, "seu_access", "fs_m55", netlist=tag) for values, tag in zip(points, tags)]
    runner = search.spice_runner(cell, ngspice.load_corners(search.LIMITS), netlists)
    search.Runs(one_record(tmp_path), tmp_path / "run", 2, runner).ensure(keys)
    assert sorted(seen) == sorted(netlists.path(key) for key in keys)
    for key in keys:
        text = netlists.path(key).read_text()
        assert text.startswith("* rhsp16t, extracted by Magic") and "\nCw0 " in text and "\nRw0 " not in text
        assert ("w=0.675u" in text) == (key.values == wider)


def test_netlist_changed_under_its_key_is_refused(tmp_path):
    netlists = search.Netlists(search.Cell.load(SCHEMATIC, NETLIST), tmp_path)
    key = search.entry_key(PAPER, "rsnm", "tt_27", netlist="schematic:" + "0" * 16)
    with pytest.raises(ngspice.SpiceError, match="schematic netlist of this point is now schematic:"):
        netlists.path(key)


def test_drawing_that_cannot_be_extracted_fails_its_strike_runs(tmp_path):
    class Refusing:
        LayoutError = RuntimeError

        @staticmethod
        def read_netlist(path):
            return {}

        @staticmethod
        def build(devices):
            raise RuntimeError("read stack narrower than its partner")

    netlists = search.Netlists(search.Cell.load(SCHEMATIC, NETLIST), tmp_path, layout=Refusing)
    tag = netlists.tag(PAPER, "seu")
    assert tag == "extracted:failed"
    assert netlists.tag(PAPER, "rsnm").startswith("schematic:")
    with pytest.raises(ngspice.SpiceError, match="drawing refused: read stack narrower"):
        netlists.path(search.entry_key(PAPER, "seu", "tt_27", netlist=tag))


def test_resume_needs_a_record(tmp_path, capsys):
    assert run(tmp_path, Stub(), population=4, generations=2, resume=True) == 1
    assert "no run" in capsys.readouterr().err


@pytest.mark.parametrize("garble, message", [
    (lambda lines: lines[:2] + ["{not json"] + lines[2:], "line 3: not a JSON record line"),
    (lambda lines: lines + [json.dumps({"kind": "run", "widths": {}})], "widths do not name the groups"),
    (lambda lines: [], "empty record"),
    (lambda lines: [lines[0].replace('"digest": "', '"digest": "0')] + lines[1:], "other benches"),
    (lambda lines: lines[:1] + [lines[1].replace('"lengths": {"access_n"', '"lengths": {"access"')] + lines[2:],
     "line 2: lengths do not name the groups"),
    (lambda lines: lines[:1] + [lines[1].replace('"lengths": {"access_n": 0.13', '"lengths": {"access_n": 0.6')]
     + lines[2:], "line 2: length access_n=0.6 is outside 0.13 to 0.5 um"),
    (lambda lines: lines[:1] + [lines[1].replace('"supply": null', '"supply": "1.08"')] + lines[2:],
     "line 2: supply '1.08' is not a voltage"),
    (lambda lines: [lines[0].replace(', "lengths": true', '')] + lines[1:], "record without searched lengths"),
])
def test_garbled_record_fails(tmp_path, capsys, garble, message):
    assert run(tmp_path, Stub(), population=4, generations=2, seed=7) == 0
    record = tmp_path / "record.jsonl"
    record.write_text("\n".join(garble(record.read_text().splitlines())))
    assert run(tmp_path, Stub(), population=4, generations=2, seed=7, resume=True) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error


def test_failed_runs_never_reach_the_front(tmp_path):
    # every write at the members with a pull-up stack longer than 0.4 um fails, as a write that never flips would
    failing = Stub(error=(lambda key: key[1] == "wwtv" and key[0][10] > 0.4,
                          measures.MeasureError("stored 1: the write never flips")))
    assert run(tmp_path, failing, population=5, generations=2, seed=7) == 0
    sizing = (tmp_path / "sizing.toml").read_text()
    import tomllib

    data = tomllib.loads(sizing)
    failed = {tuple(key[0]) for key in failing.keys if key[1] == "wwtv" and key[0][10] > 0.4}
    assert failed, "the stub never failed a run"
    assert all(tuple(point["widths"] + point["lengths"]) not in failed for point in data["front"])
    chosen = tuple(data["choice"][group] for group in data["groups"])
    assert chosen + tuple(data["choice"]["lengths"][group] for group in data["groups"]) not in failed


# Short form

def test_short_form_leaves_cells_unchanged(tmp_path):
    before = SCHEMATIC.read_bytes()
    assert cli.main(["search", "rhsp16t", "--short", "--seed", "7", "--jobs", "2", "--folder", str(tmp_path)],
                       run_entry=Stub()) == 0
    assert SCHEMATIC.read_bytes() == before
    run_folder = tmp_path / "runs" / "nsga2-seed7-p4-g1"
    copy = run_folder / "rhsp16t.sch"
    widths, lengths = search.read_choice(run_folder / "sizing.toml", list(search.RATIOS))
    print(f"short form choice W {widths} L {lengths}")
    assert copy.read_bytes() != before
    assert [search.Cell.load(copy, NETLIST).devices(widths)[name] for name in ("N8", "P8")] == widths[:2]
    assert f"w={widths[0]:g}u" in copy.read_text()
    from hoist import schematic

    written = {instance.group: instance.l_um for instance in schematic.read(copy)}
    assert [written[group] for group in search.RATIOS] == lengths


def test_short_form_stops_on_a_thin_first_generation(tmp_path, capsys):
    # under this stub the sweep's best point, the first of the four seeded members, leaks 0.97 nW at tt_27
    def hungry(key, where, usage):
        figures = stub_figures(key)
        if key[1] == "hold":
            figures = {"hold_power_nw": 0.686 * max(key[0]) / 0.765}
        return figures

    assert cli.main(["search", "rhsp16t", "--short", "--seed", "1", "--jobs", "2", "--folder", str(tmp_path)],
                       run_entry=hungry) == 3
    out = capsys.readouterr().out
    assert "has 3 feasible members, fewer than 4; search stopped" in out
    assert not (tmp_path / "runs" / "nsga2-seed1-p4-g1" / "sizing.toml").read_text().count("[choice]")


# Apply

CHOSEN_LENGTHS = (0.13, 0.3, 0.13, 0.5, 0.13, 0.13, 0.2)


def sizing_file(widths=(0.3, 0.5, 0.45, 0.2, 0.15, 1.0, 0.9), lengths=CHOSEN_LENGTHS):
    text = 'cell = "rhsp16t"\n[choice]\n' + "".join(f"{group} = {width}\n" for group, width in zip(search.RATIOS, widths))
    if lengths is not None:
        text += "[choice.lengths]\n" + "".join(f"{group} = {length}\n" for group, length in zip(search.RATIOS, lengths))
    return text


def test_apply_writes_the_choice(tmp_path):
    copy = tmp_path / "rhsp16t.sch"
    shutil.copyfile(SCHEMATIC, copy)
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(sizing_file())
    assert cli.main(["apply", "rhsp16t", "--sizing", str(sizing), "--schematic", str(copy)]) == 0
    cell = search.Cell.load(copy, NETLIST)
    from hoist import schematic

    instances = {instance.name: instance for instance in schematic.read(copy)}
    assert instances["N8"].w_um == 0.3 and instances["P2"].w_um == 0.15 and instances["N7"].w_um == 0.9
    assert instances["P1"].l_um == 0.3 and instances["N8"].l_um == 0.13 and instances["N7"].l_um == 0.2
    assert cell.order == list(search.RATIOS)


@pytest.mark.parametrize("text, message", [
    (None, "no sizing file"),
    ('cell = "rhsp16t"\n', "no choice"),
    ('cell = "rhsp16t"\n[choice\n', "sizing.toml"),
    ('cell = "nokit"\n[choice]\n', "not rhsp16t"),
    ('cell = "rhsp16t"\n[choice]\naccess_n = 0.452\n', "not a grid width"),
    (sizing_file(lengths=None), "no [choice.lengths]"),
    (sizing_file(lengths=(0.125,) + CHOSEN_LENGTHS[1:]), "access_n=0.125 is not a grid length"),
    (sizing_file(lengths=(0.505,) + CHOSEN_LENGTHS[1:]), "access_n=0.505 is not a grid length"),
    (sizing_file(lengths=(0.132,) + CHOSEN_LENGTHS[1:]), "access_n=0.132 is not a grid length"),
])
def test_apply_refuses_bad_sizing(tmp_path, capsys, text, message):
    copy = tmp_path / "rhsp16t.sch"
    shutil.copyfile(SCHEMATIC, copy)
    sizing = tmp_path / "sizing.toml"
    if text is not None:
        sizing.write_text(text)
    assert cli.main(["apply", "rhsp16t", "--sizing", str(sizing), "--schematic", str(copy)]) == 1
    assert message in capsys.readouterr().err
    assert copy.read_bytes() == SCHEMATIC.read_bytes()


# CPU time of a run

def test_run_cpu_against_children_usage(tmp_path):
    import resource

    deck = "* cpu\nr1 a 0 1k\nv1 a 0 1\n.control\ntran 1n 20u\nlet figure = 1\nprint figure\n.endc\n.end\n"
    usage = []
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for index in range(2):
        ngspice.run(deck, tmp_path / f"run{index}", usage)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"per-run CPU {usage}, children {children:.3f} s")
    assert len(usage) == 2 and sum(usage) == pytest.approx(children, abs=0.02)


# Seeds of the first population

def test_seeds_start_with_the_sweep_and_step_the_front():
    members = search.seeded_members(list(search.RATIOS), 4)
    for member in members:
        print(search.sizes(member))
    assert members[0] == (0.735, 0.155, 1.08, 0.16, 0.19, 0.92, 0.91, 0.13, 0.5, 0.13, 0.13, 0.13, 0.13, 0.13)
    stepped = [[index for index, length in enumerate(member[7:]) if length != 0.13] for member in members[1:]]
    assert stepped == [[1], [3], [3]]
    assert [member[8 if index == 0 else 10] for index, member in enumerate(members[1:])] == [0.5, 0.3, 0.5]
    assert len(set(members)) == 4


@pytest.mark.parametrize("case, message", [
    ("no sweep", "no length sweep"),
    ("garbled sweep", "garbled length sweep"),
    ("sweep without length", "no swept group, best length or widths"),
    ("no first search", "no first search"),
    ("garbled first search", "first.toml"),
    ("no verified front", "no verified point on the first front"),
])
def test_seeds_refuse_missing_or_garbled_inputs(tmp_path, case, message):
    sweep, first = tmp_path / "sweep.json", tmp_path / "first.toml"
    sweep.write_text(search.SWEEP.read_text())
    first.write_text(search.FIRST_SEARCH.read_text())
    if case == "no sweep":
        sweep.unlink()
    elif case == "garbled sweep":
        sweep.write_text("{not json")
    elif case == "sweep without length":
        sweep.write_text(json.dumps({key: value for key, value in json.loads(search.SWEEP.read_text()).items()
                                     if key != "best_length"}))
    elif case == "no first search":
        first.unlink()
    elif case == "garbled first search":
        first.write_text('cell = "rhsp16t"\n[front\n')
    else:
        first.write_text(search.FIRST_SEARCH.read_text().replace('verified = "passed"', 'verified = "failed"'))
    with pytest.raises(search.SearchError, match=message):
        search.seeded_members(list(search.RATIOS), 4, first, sweep)


@pytest.mark.parametrize("spec, parsed", [("sf_125", ("sf_125", None)), ("sf_125@1.08", ("sf_125", 1.08))])
def test_screening_entry_names_corner_and_supply(spec, parsed):
    assert search.parse_spec(spec) == parsed


def test_garbled_screening_supply_fails():
    with pytest.raises(search.SearchError, match="not a number"):
        search.parse_spec("sf_125@low")


# Resume of a finished search

FRONT_FIGURES = {"area_um2": 42.0, "spacing_um": 1.82, "rsnm_mv": 237.0, "wwtv_mv": 555.0, "rsnm_supply_mv": 207.0,
                 "wwtv_supply_mv": 446.0, "hold_power_nw": 0.18, "hold_power_hot_nw": 28.0, "qcrit_fc": 1000.0,
                 "rsnm_mc_mv": 237.0, "rsnm_mc_supply_mv": 205.0}
SMALL = (0.45, 0.45, 0.395, 0.15, 0.15, 0.49, 0.425, 0.13, 0.13, 0.13, 0.29, 0.13, 0.14, 0.13)
LARGE = (0.7, 0.445, 0.505, 0.15, 0.155, 0.535, 0.425, 0.13, 0.13, 0.13, 0.5, 0.13, 0.13, 0.13)


def finished_sizing(path, verified="passed"):
    lines = ['cell = "rhsp16t"', 'run = "nsga2-seed1-p16-g12"', 'verification_corners = ["tt_27", "fs_m55"]', "",
             "[choice]"] + [f"{group} = {width}" for group, width in zip(search.RATIOS, SMALL[:7])]
    lines += ["", "[choice.lengths]"] + [f"{group} = {length}" for group, length in zip(search.RATIOS, SMALL[7:])]
    for values, area in ((LARGE, 46.8), (SMALL, 42.2)):
        figures = dict(FRONT_FIGURES, area_um2=area)
        lines += ["", "[[front]]", f"widths = {list(values[:7])}", f"lengths = {list(values[7:])}", "generation = 2",
                  f'verified = "{verified}"'] + [f"{key} = {value}" for key, value in figures.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def resume_stub(upset_at=None):
    """Strike benches that hold everywhere, except after-access upsets of one point at fs_m55."""
    stub = Stub()

    def run_entry(key, where, usage):
        stub(key, where, usage)
        if key.bench == "seu":
            return {f"qcrit_{case}_fc": 1000.0 for case in ("q", "s0", "qb", "s1")}
        upsets = 2.0 if key.values == upset_at and key.corner == "fs_m55" else 0.0
        return {"upsets": upsets, "cases": 24.0}

    return stub, run_entry


def verify_arguments(tmp_path, sizing):
    return ["verify", "rhsp16t", "--sizing", str(sizing), "--folder", str(tmp_path / "search"), "--jobs", "2"]


def test_resume_keeps_a_choice_that_still_holds(tmp_path, capsys):
    sizing = finished_sizing(tmp_path / "sizing.toml")
    stub, run_entry = resume_stub()
    assert cli.main(verify_arguments(tmp_path, sizing), run_entry=run_entry) == 0
    assert "and stands" in capsys.readouterr().out
    assert sorted({(key.bench, key.corner) for key in stub.keys}) == [
        ("seu", "fs_m55"), ("seu", "tt_27"), ("seu_access", "fs_m55"), ("seu_access", "tt_27")]
    assert all(key.netlist.startswith("extracted:") for key in stub.keys) and len(stub.keys) == 8
    data = search.read_toml(sizing, "sizing")
    assert data["resume"]["choice_stands"] is True and data["resume"]["runs"] == 8
    assert [entry["access_upsets"] for entry in data["resume"]["front"]] == [0.0, 0.0]
    assert search.read_choice(sizing, list(search.RATIOS)) == (list(SMALL[:7]), list(SMALL[7:]))

    # a second resume finds every entry in the record and replaces its own block
    again, run_entry = resume_stub()
    assert cli.main(verify_arguments(tmp_path, sizing), run_entry=run_entry) == 0
    assert again.keys == [] and sizing.read_text().count("[resume]") == 1


def test_resume_moves_the_choice_off_a_point_that_upsets(tmp_path, capsys):
    sizing = finished_sizing(tmp_path / "sizing.toml")
    _, run_entry = resume_stub(upset_at=SMALL)
    assert cli.main(verify_arguments(tmp_path, sizing), run_entry=run_entry) == 0
    out = capsys.readouterr().out
    assert "seu_access at fs_m55: 2 of 24 cases upset at 110 fC" in out and "the choice is now" in out
    assert search.read_choice(sizing, list(search.RATIOS)) == (list(LARGE[:7]), list(LARGE[7:]))


@pytest.mark.parametrize("text, message", [
    ('cell = "rhsp16t"\n', "no [[front]] points"),
    ('cell = "nokit"\n[[front]]\nwidths = [0.45]\n', "not rhsp16t"),
    ('cell = "rhsp16t"\n[[front]]\nwidths = [0.45]\nlengths = [0.13]\nverified = "passed"\n', "widths and lengths"),
    ('cell = "rhsp16t"\n[[front\n', "sizing"),
])
def test_resume_refuses_a_garbled_sizing_file(tmp_path, capsys, text, message):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text)
    assert cli.main(verify_arguments(tmp_path, sizing), run_entry=resume_stub()[1]) == 1
    assert message in capsys.readouterr().err
    assert sizing.read_text() == text


@pytest.mark.parametrize("verified", ["no", "failed"])
def test_resume_needs_points_that_passed_verification(tmp_path, capsys, verified):
    sizing = finished_sizing(tmp_path / "sizing.toml", verified=verified)
    stub, run_entry = resume_stub()
    assert cli.main(verify_arguments(tmp_path, sizing), run_entry=run_entry) == 1
    assert "no front point passed verification" in capsys.readouterr().err
    assert stub.keys == []

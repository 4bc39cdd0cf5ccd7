"""Sense amplifier sizing search: offset statistic, judgement, choice, record and apply"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from hoist import cli, schematic, sense_search
from hoist.loop import Point
from hoist.record import RecordError, SearchError, entry_key

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "sense_amp.sch"
NETLIST = ROOT / "build" / "netlist" / "sense_amp.spice"
GROUPS = ["tail", "input_pair", "latch_n", "latch_p", "precharge", "inner_precharge", "equalizer"]
CORNERS = "tt_27,ss_m55"


# Stand-in benches with figures that follow the widths

def normal(seed):
    return float(np.random.default_rng(seed).standard_normal())


def sigma_of(widths):
    return 12.0 / np.sqrt(widths[1] + widths[2])


def stub_figures(key):
    widths, bench, corner, seed = key.values, key.bench, key.corner, key.seed
    if bench == "cin":
        return {"cin_ff": 1.1 * widths[1]}
    if bench == "steps":
        return {"offset_mv": normal(seed) * sigma_of(widths) + 0.2}
    if bench == "offset":
        return {"offset_mv": normal(seed) * sigma_of(widths)}
    if bench == "resolve":
        return {"correct": 1.0, "delay_ps": 150.0 + 50.0 * (corner == "ss_m55") + 10.0 / widths[0]}
    raise AssertionError(bench)


class Stub:
    def __init__(self, stop_after=None, wrong=None):
        self.keys = []
        self.stop_after = stop_after
        self.wrong = wrong

    def __call__(self, key, where, usage):
        if self.stop_after is not None and len(self.keys) >= self.stop_after:
            raise KeyboardInterrupt
        self.keys.append(key)
        usage.append(0.01)
        figures = stub_figures(key)
        if self.wrong and self.wrong(key):
            figures["correct"] = 0.0
        return figures


def stub_draw(widths):
    return {"area_um2": 10.0 + 4.0 * sum(widths), "width_um": 5.0, "height_um": 2.0 + 0.8 * sum(widths)}, None


def arguments(folder, copy, **options):
    argv = ["search", "sense_amp", "--folder", str(folder), "--schematic", str(copy), "--netlist", str(NETLIST),
            "--sizing", str(folder / "sizing.toml"), "--jobs", "2", "--population", "4", "--generations", "3",
            "--samples", "8", "--screen-seeds", "4", "--screen", CORNERS, "--verify", CORNERS]
    for key, value in options.items():
        argv += [f"--{key.replace('_', '-')}"] + ([] if value is True else [str(value)])
    return cli.parser().parse_args(argv)


@pytest.fixture
def copy(tmp_path):
    assert NETLIST.exists(), "run make netlist first"
    target = tmp_path / "sense_amp.sch"
    shutil.copyfile(SCHEMATIC, target)
    return target


# 3 sigma offset

@pytest.mark.parametrize("samples, expected", [
    ([10.1, 20.1, 30.1], 50.1),
    ([30.1, 20.1, 10.1], 50.1),
    ([-10.1, -20.1, -30.1], 50.1),
    ([-30.1, -20.1, -10.1], 50.1),
])
def test_offset_just_past_50_mv_in_both_signs(samples, expected):
    mean, sigma, three = sense_search.three_sigma(samples)
    print(f"{samples}: mean {mean:.2f} sigma {sigma:.2f} 3 sigma offset {three:.3f} mV")
    assert three == pytest.approx(expected)
    assert three > 50


@pytest.mark.parametrize("samples, side", [
    ([0.0, 5.0, 10.0, 15.0, 20.0], "plus"), ([20.0, 15.0, 10.0, 5.0, 0.0], "plus"),
    ([0.0, -5.0, -10.0, -15.0, -20.0], "minus"), ([-20.0, -15.0, -10.0, -5.0, 0.0], "minus"),
])
def test_worse_side_is_picked(samples, side):
    mean, sigma, three = sense_search.three_sigma(samples)
    picked = mean + 3 * sigma if side == "plus" else -(mean - 3 * sigma)
    print(f"{samples}: {three:.3f} mV on the {side} side")
    assert three == pytest.approx(picked)
    assert three == pytest.approx(10.0 + 3 * np.std([0, 5, 10, 15, 20], ddof=1))


@pytest.mark.parametrize("samples", [[], [12.0], [1.0, float("nan")]])
def test_too_few_or_bad_samples_fail(samples):
    with pytest.raises(SearchError):
        sense_search.three_sigma(samples)


def entries_of(widths, items):
    return {entry_key(widths, bench, corner, seed): dict(figures=figures, error=error, cpu_s=0, wall_s=0)
            for bench, corner, seed, figures, error in items}


WIDTHS = (0.3, 3.0, 2.0, 0.5, 1.0, 0.5, 1.0)
DRAWN = dict(figures={"area_um2": 40.0}, error=None)


def screening(steps, correct=1.0, error=None):
    items = [("cin", "tt_27", None, {"cin_ff": 3.3}, None)]
    items += [("steps", "tt_27", seed, {"offset_mv": value}, None) for seed, value in enumerate(steps, 1)]
    items += [("resolve", "tt_27", None, {"correct": correct, "delay_ps": 190.0}, None),
              ("resolve", "ss_m55", None, None if error else {"correct": 1.0, "delay_ps": 230.0}, error)]
    return entries_of(WIDTHS, items)


@pytest.mark.parametrize("scale, feasible", [(0.999, True), (1.001, False)])
def test_screened_offset_at_the_guard(scale, feasible):
    # three samples whose 3 sigma offset, times the ratio of 1.5, lands just inside or past 45 mV
    target = 45.0 * scale / 1.5
    steps = [-target / 3, 0.0, target / 3]
    judgement = sense_search.screen(DRAWN, screening(steps), 1.5)
    print(f"3 sigma offset {judgement.figures['offset_3sigma_mv']:.3f} mV: feasible {judgement.feasible}")
    assert judgement.figures["offset_3sigma_mv"] == pytest.approx(45.0 * scale)
    assert judgement.feasible is feasible
    assert judgement.figures["delay_ps"] == 230.0


@pytest.mark.parametrize("correct, error, message", [
    (0.0, None, "resolved wrongly"),
    (1.0, "ngspice exit 1", "ngspice exit 1"),
])
def test_wrong_or_failed_resolve_is_infeasible(correct, error, message):
    judgement = sense_search.screen(DRAWN, screening([-5.0, 0.0, 5.0], correct=correct, error=error), 1.0)
    print(judgement.failures)
    assert judgement.failed and not judgement.feasible
    assert judgement.constraints()[-1] == sense_search.FAILURE
    assert any(message in failure for failure in judgement.failures)
    assert judgement.objectives([7.0, 8.0, 9.0]) == [7.0, 8.0, 9.0]


def test_refused_drawing_is_infeasible():
    judgement = sense_search.screen(dict(figures=None, error="drawing refused: too tall"), {}, 1.0)
    assert judgement.failed and "too tall" in judgement.failures[0]


@pytest.mark.parametrize("scale, passed", [(0.999, True), (1.001, False)])
def test_verified_offset_at_the_guard(scale, passed):
    target = 45.0 * scale
    items = [("offset", "tt_27", seed, {"offset_mv": value}, None)
             for seed, value in enumerate([-target / 3, 0.0, target / 3], 1)]
    items += [("resolve", corner, None, {"correct": 1.0, "delay_ps": 200.0}, None) for corner in ("tt_27", "ss_m55")]
    judgement = sense_search.screen(DRAWN, screening([-5.0, 0.0, 5.0]), 1.0)
    verdict = sense_search.verify(DRAWN, judgement, entries_of(WIDTHS, items))
    print(verdict.summary())
    assert verdict.passed is passed


def point(widths, area, cin):
    verdict = sense_search.Verdict(True, {"area_um2": area, "cin_ff": cin}, {}, [])
    return Point(tuple(widths), 1, None, verdict=verdict)


@pytest.mark.parametrize("areas", [(30.0, 31.0), (31.0, 30.0)])
def test_choice_takes_least_area(areas):
    points = [point(WIDTHS, areas[0], 3.0), point(tuple(w + 0.1 for w in WIDTHS), areas[1], 2.0)]
    chosen = sense_search.ranked(points)[0]
    assert chosen.verdict.figures["area_um2"] == 30.0


@pytest.mark.parametrize("cins", [(3.0, 2.0), (2.0, 3.0)])
def test_equal_areas_go_to_lower_input_capacitance(cins):
    points = [point(WIDTHS, 30.0, cins[0]), point(tuple(w + 0.1 for w in WIDTHS), 30.0, cins[1])]
    chosen = sense_search.ranked(points)[0]
    assert chosen.verdict.figures["cin_ff"] == 2.0


def test_failed_verification_is_never_ranked():
    failed = point(WIDTHS, 10.0, 1.0)
    failed.verdict.passed = False
    assert sense_search.ranked([failed, point(tuple(w + 0.1 for w in WIDTHS), 30.0, 3.0)])[0].verdict.figures[
        "area_um2"] == 30.0


# Whole search on stand-ins

def test_search_chooses_and_applies(tmp_path, copy):
    stub = Stub()
    found, choice, stopped = sense_search.run_search(arguments(tmp_path / "run", copy), stub, stub_draw)
    assert stopped is None and choice is not None
    assert found.ratio == pytest.approx(found.start["bisection_3sigma_mv"] / found.start["steps_3sigma_mv"])
    sizing = (tmp_path / "run" / "sizing.toml").read_text()
    assert "[ratio]" in sizing and "[choice]" in sizing and "[[ranked]]" in sizing
    print(f"ratio {found.ratio:.4f}, choice {choice.values}, {len(stub.keys)} runs")

    # every ranked point passed verification with 8 samples at both corners
    for ranked in sense_search.ranked(found.points.values()):
        assert ranked.verdict.figures["offset_3sigma_mv"] <= 45.0

    # apply the first and the second point
    widths = sense_search.apply(tmp_path / "run" / "sizing.toml", copy)
    assert tuple(widths.values()) == choice.values
    devices = {instance.name: instance for instance in schematic.read(copy)}
    assert devices["NI1"].w_um == devices["NI2"].w_um == widths["input_pair"]
    assert devices["NL1"].l_um == 0.5
    second = sense_search.apply(tmp_path / "run" / "sizing.toml", copy, rank=2)
    assert second != widths


def test_resume_runs_only_missing_entries(tmp_path, copy):
    whole = Stub()
    sense_search.run_search(arguments(tmp_path / "whole", copy), whole, stub_draw)

    stopped = Stub(stop_after=len(whole.keys) // 2)
    with pytest.raises(KeyboardInterrupt):
        sense_search.run_search(arguments(tmp_path / "half", copy), stopped, stub_draw)
    resumed = Stub()
    sense_search.run_search(arguments(tmp_path / "half", copy, resume=True), resumed, stub_draw)
    print(f"{len(whole.keys)} runs whole, {len(stopped.keys)} before the stop and {len(resumed.keys)} after")
    assert not set(stopped.keys) & set(resumed.keys)
    assert sorted(stopped.keys + resumed.keys, key=repr) == sorted(whole.keys, key=repr)


def test_wrong_resolve_everywhere_stops_search(tmp_path, copy):
    stub = Stub(wrong=lambda key: key[1] == "resolve")
    found, choice, stopped = sense_search.run_search(arguments(tmp_path / "run", copy), stub, stub_draw)
    assert choice is None
    assert "fewer than 4" in stopped


def test_bitcell_record_is_refused(tmp_path, copy):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "record.jsonl").write_text('{"kind": "header", "cell": "rhsp16t", "groups": [], "digest": "x"}\n')
    with pytest.raises(RecordError, match="record of cell rhsp16t"):
        sense_search.run_search(arguments(folder, copy), Stub(), stub_draw)


def test_apply_takes_the_confirmed_point(tmp_path, copy):
    ranked = "".join(f"[[ranked]]\nwidths = {list(widths)}\n" for widths in
                     ((0.3, 1.95, 2.0, 0.5, 1.0, 0.49, 0.985), (0.3, 1.945, 2.0, 0.5, 1.0, 0.5, 1.005)))
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(f"cell = 'sense_amp'\ngroups = {GROUPS!r}\n[confirmed]\nrank = 2\n{ranked}")
    assert sense_search.apply(sizing, copy)["input_pair"] == 1.945
    assert sense_search.apply(sizing, copy, rank=1)["input_pair"] == 1.95


@pytest.mark.parametrize("text, message", [
    (None, "no sizing file"),
    ("cell = 'sense_amp'\n[[ranked\n", "sizing.toml"),
    ("cell = 'rhsp16t'\n", "not sense_amp"),
    (f"cell = 'sense_amp'\ngroups = {GROUPS!r}\n", "no verified point of rank 1"),
    (f"cell = 'sense_amp'\ngroups = {GROUPS!r}\n[[ranked]]\nwidths = [0.3, 3.0, 2.0, 0.5, 1.0, 0.5, 1.0012]\n",
     "not a grid width"),
])
def test_bad_sizing_file_is_refused(tmp_path, copy, text, message):
    sizing = tmp_path / "sizing.toml"
    if text is not None:
        sizing.write_text(text)
    before = copy.read_text()
    with pytest.raises(SearchError, match=message):
        sense_search.apply(sizing, copy)
    assert copy.read_text() == before


def test_command_refuses_random_method(tmp_path, capsys):
    assert cli.main(["search", "sense_amp", "--method", "random", "--folder", str(tmp_path)]) == 1
    assert "no method random" in capsys.readouterr().err

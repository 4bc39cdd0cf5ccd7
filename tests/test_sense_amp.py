"""Sense amplifier measures and benches"""

import re
import sys
from pathlib import Path

import pytest

from hoist import benches, measures, ngspice, post, sense

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "sense_amp.spice"
LIMITS = ROOT / "signoff" / "sense_amp.limits.toml"
sys.path.insert(0, str(CASES))
import make_sense  # noqa: E402
from make_curves import VDD  # noqa: E402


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


def post_fails(bench, text, folder, capsys):
    (folder / f"{bench}.dat").write_text(text)
    assert post.main(["post", bench, str(folder)]) == 1
    message = capsys.readouterr().err
    print(message)
    return message


# resolve on written waveforms

def test_post_prints_resolve(tmp_path, capsys):
    figures = post_figures("resolve", "resolve_good", tmp_path, capsys)
    assert figures["correct"] == 1
    assert figures["delay_pos_ps"] == pytest.approx(180.0, abs=0.5)
    assert figures["delay_neg_ps"] == pytest.approx(220.0, abs=0.5)
    assert figures["delay_ps"] == pytest.approx(220.0, abs=0.5)


@pytest.mark.parametrize("delays", [(180e-12, 220e-12), (220e-12, 180e-12)])
def test_resolve_takes_slower_decision(delays):
    figures = sense.resolve(make_sense.RESOLVE_TIME, *make_sense.resolve(delays=delays))
    print(f"delays {delays}: {figures['delay_ps']:.1f} ps")
    assert figures["delay_ps"] == pytest.approx(220.0, abs=0.5)


def test_wrong_output_high_is_not_correct(tmp_path, capsys):
    figures = post_figures("resolve", "resolve_wrong", tmp_path, capsys)
    assert figures["correct_pos"] == 1
    assert figures["correct_neg"] == 0
    assert figures["correct"] == 0


@pytest.mark.parametrize("high, low, correct", [
    (0.89 * VDD, 0.0, 0.0), (0.91 * VDD, 0.0, 1.0),
    (VDD, 0.11 * VDD, 0.0), (VDD, 0.09 * VDD, 1.0),
])
def test_final_levels_at_their_limits(high, low, correct):
    vectors = make_sense.resolve(high=(VDD, high), low=(0.0, low))
    figures = sense.resolve(make_sense.RESOLVE_TIME, *vectors)
    print(f"high {high:.3f} V, low {low:.3f} V: correct {figures['correct']:g}")
    assert figures["correct"] == correct


def test_missing_falling_output_fails(tmp_path, capsys):
    message = post_fails("resolve", (CASES / "resolve_no_fall.dat").read_text(), tmp_path, capsys)
    assert "no output falls" in message


@pytest.mark.parametrize("options, message", [
    (dict(stuck=True), "not precharged"),
    (dict(swap=False), "same sign"),
])
def test_bad_resolve_run_fails(options, message):
    with pytest.raises(measures.MeasureError, match=message):
        sense.resolve(make_sense.RESOLVE_TIME, *make_sense.resolve(**options))


@pytest.mark.parametrize("bench", ["resolve", "offset_steps"])
def test_garbled_or_missing_data_fails(tmp_path, capsys, bench):
    case = "resolve_good" if bench == "resolve" else "steps_flip"
    lines = (CASES / f"{case}.dat").read_text().splitlines()
    lines[40] = lines[40][:30] + " nan-ish"
    assert "unreadable line" in post_fails(bench, "\n".join(lines) + "\n", tmp_path, capsys)
    (tmp_path / f"{bench}.dat").unlink()
    assert post.main(["post", bench, str(tmp_path)]) == 1
    assert "no such data file" in capsys.readouterr().err


# stepped split on written waveforms

def test_post_prints_stepped_offset(tmp_path, capsys):
    figures = post_figures("offset_steps", "steps_flip", tmp_path, capsys)
    assert figures["offset_mv"] == pytest.approx(1.25)
    assert figures["offset_step_mv"] == pytest.approx(0.5)


@pytest.mark.parametrize("offset, message", [(0.01, "still low"), (-0.01, "already high")])
def test_stepped_split_that_never_flips_fails(offset, message):
    vectors, time = make_sense.steps(offset=offset)
    with pytest.raises(measures.MeasureError, match=message):
        sense.stepped_offset(time, *vectors)


def test_stepped_split_that_flips_back_fails():
    vectors, time = make_sense.steps(offset=-0.002, back_at=0.001)
    with pytest.raises(measures.MeasureError, match="changes 3 times"):
        sense.stepped_offset(time, *vectors)


def test_undecided_cycle_at_the_flip_is_the_offset():
    vectors, time = make_sense.steps(undecided_at=0.0015)
    figures = sense.stepped_offset(time, *vectors)
    assert figures["offset_mv"] == pytest.approx(1.5)
    assert figures["offset_undecided"] == 1


@pytest.mark.parametrize("undecided_at, message", [
    (-0.003, "no decision at a split of -3.00 mV"),
    (0.0005, "no decision at a split of 0.50 mV"),
    (0.0025, "no decision at a split of 2.50 mV"),
])
def test_undecided_cycle_away_from_the_flip_fails(undecided_at, message):
    # 0.5 mV and 2.5 mV sit one step either side of the flip, between two equal decisions
    vectors, time = make_sense.steps(undecided_at=undecided_at)
    with pytest.raises(measures.MeasureError, match=message):
        sense.stepped_offset(time, *vectors)


# benches on the schematic netlist

def run(bench, corner, folder, seed=None, deck=None):
    text = ngspice.compose(deck or ROOT / "benches" / f"{bench}.sp", [NETLIST], corner, seed)
    return ngspice.run(text, folder)


def test_offset_agrees_with_stepped_split(tmp_path, corners):
    bisected = benches.evaluate("offset", [NETLIST], corners["tt_27"], tmp_path / "bisect", seed=1)
    stepped = benches.evaluate("offset_steps", [NETLIST], corners["tt_27"], tmp_path / "steps", seed=1)
    print(f"seed 1: bisection {bisected['offset_mv']:.3f} mV in {bisected['offset_runs']:g} runs, "
          f"stepped {stepped['offset_mv']:.3f} mV over {stepped['offset_cycles']:g} cycles")
    assert bisected["offset_high_mv"] - bisected["offset_low_mv"] <= 0.5
    assert abs(bisected["offset_mv"]) < 100
    assert stepped["offset_mv"] == pytest.approx(bisected["offset_mv"], abs=0.5)


@pytest.mark.parametrize("shift, message", [(0.3, "already high"), (-0.3, "still low")])
def test_offset_that_never_flips_fails(tmp_path, corners, shift, message):
    # plant an input offset beyond the bisection range in a copy of the bench
    text = (ROOT / "benches" / "offset.sp").read_text()
    line = "vbl bl 0 {vdd - 0.025 + split_mv / 2000}"
    assert line in text
    deck = tmp_path / "offset.sp"
    deck.write_text(text.replace(line, f"vbl bl 0 {{vdd - 0.025 + split_mv / 2000 + {shift}}}"))
    with pytest.raises(ngspice.SpiceError, match=message) as failure:
        run("offset", corners["tt_27"], tmp_path / "run", seed=1, deck=deck)
    print(failure.value)
    log = (tmp_path / "run" / "run.log").read_text()
    assert "offset_mv" not in log


def test_resolve_on_schematic(tmp_path, corners):
    figures = benches.evaluate("resolve", [NETLIST], corners["tt_27"], tmp_path)
    print(f"tt_27: correct {figures['correct']:g}, delay {figures['delay_pos_ps']:.1f} and "
          f"{figures['delay_neg_ps']:.1f} ps")
    assert figures["correct"] == 1
    assert 20 < figures["delay_ps"] < 1000


def test_resolve_delay_against_meas(tmp_path, corners):
    # second method: ngspice meas on the same run's vectors, from SAE at VDD/2 to the falling output
    text = (ROOT / "benches" / "resolve.sp").read_text()
    line = "wrdata resolve.dat v(vdd) v(sae) v(bl) v(blb) v(out) v(outb)"
    assert line in text
    meas = ("let half = v(vdd)[0] / 2\n"
            "meas tran meas_pos_ps trig v(sae) val=$&half rise=1 targ v(outb) val=$&half fall=1\n"
            "meas tran meas_neg_ps trig v(sae) val=$&half rise=2 targ v(out) val=$&half fall=1\n")
    deck = tmp_path / "resolve.sp"
    deck.write_text(text.replace(line, line + "\n" + meas))
    text = ngspice.compose(deck, [NETLIST], corners["tt_27"])
    ngspice.run(text, tmp_path / "run")
    figures = post.resolve(tmp_path / "run")

    # meas prints its trig and targ times on the same line
    log = (tmp_path / "run" / "run.log").read_text()
    for name in ("meas_pos_ps", "meas_neg_ps"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert match, f"no {name} in the log"
        figures[name] = float(match.group(1))
    print(f"delay by post script {figures['delay_pos_ps']:.2f} and {figures['delay_neg_ps']:.2f} ps, by meas "
          f"{1e12 * figures['meas_pos_ps']:.2f} and {1e12 * figures['meas_neg_ps']:.2f} ps")
    assert figures["delay_pos_ps"] == pytest.approx(1e12 * figures["meas_pos_ps"], abs=0.5)
    assert figures["delay_neg_ps"] == pytest.approx(1e12 * figures["meas_neg_ps"], abs=0.5)


def test_resolve_takes_supply_from_header(tmp_path, corners):
    low = dict(corners["tt_27"], vdd=1.08)
    nominal = benches.evaluate("resolve", [NETLIST], corners["tt_27"], tmp_path / "nominal")
    lowered = benches.evaluate("resolve", [NETLIST], low, tmp_path / "low")
    print(f"delay {nominal['delay_ps']:.1f} ps at 1.2 V, {lowered['delay_ps']:.1f} ps at 1.08 V")
    assert lowered["delay_ps"] > nominal["delay_ps"] + 5


def test_input_capacitance_against_ramp(tmp_path, corners):
    # second method: the charge a slow 10 mV ramp of BL draws, beside a flat run
    figures = run("input_cap", corners["tt_27"], tmp_path / "ac")
    ramp = run("ramp", corners["tt_27"], tmp_path / "ramp", deck=CASES / "input_cap_ramp.sp")
    print(f"cin {figures['cin_ff']:.4f} fF by AC, {ramp['ramp_cin_ff']:.4f} fF by ramp")
    assert ramp["ramp_cin_ff"] == pytest.approx(figures["cin_ff"], rel=0.05)

"""RSNM and WWTV measures on written curves"""

import sys
from pathlib import Path

import numpy as np
import pytest

from hoist import measures, post

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_curves  # noqa: E402


def butterfly(name):
    """Return the forced sweep and the two half-cell outputs of a written case."""
    return measures.load_table(CASES / f"{name}.dat", 7)[1:4]


def inner(name):
    return measures.load_table(CASES / f"{name}.dat", 7)[4:]


def post_figures(bench, case, folder, capsys):
    """Run the post script on a written case and return what it printed."""
    (folder / f"{bench}.dat").write_text((CASES / f"{case}.dat").read_text())
    assert post.main(["post", bench, str(folder)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.strip().splitlines())}


# rotated squares

@pytest.mark.parametrize("name, upper, lower", [("rsnm_upper_small", 0.15, 0.25),
                                                ("rsnm_lower_small", 0.25, 0.15)])
def test_smaller_lobe_is_picked(name, upper, lower):
    lobes = measures.rsnm_rotated(*butterfly(name))
    print(f"{name}: lobes {lobes[0] * 1e3:.2f} and {lobes[1] * 1e3:.2f} mV")
    assert lobes == pytest.approx((upper, lower), abs=0.1e-3)
    assert measures.rsnm_mv(*butterfly(name)) == pytest.approx(150.0, abs=0.1)


@pytest.mark.parametrize("name", ["rsnm_upper_small", "rsnm_lower_small", "rsnm_barely_bistable",
                                  "rsnm_just_inverting"])
def test_direct_search_agrees(name):
    rotated = measures.rsnm_rotated(*butterfly(name))
    direct = measures.rsnm_direct(*butterfly(name))
    print(f"{name}: rotated {np.round(np.array(rotated) * 1e3, 2)} mV, direct {np.round(np.array(direct) * 1e3, 2)} mV")
    assert direct == pytest.approx(rotated, abs=0.5e-3)


@pytest.mark.parametrize("name", ["rsnm_upper_small", "rsnm_lower_small"])
def test_squares_have_the_measured_sides(name):
    forced, out_a, out_b = butterfly(name)
    lobes = measures.rsnm_rotated(forced, out_a, out_b)
    for ((qa, qba), (qb, qbb)), lobe in zip(measures.rsnm_squares(forced, out_a, out_b), lobes):
        print(f"{name}: square from ({qa:.4f}, {qba:.4f}) to ({qb:.4f}, {qbb:.4f}) V, lobe {lobe * 1e3:.2f} mV")
        assert abs(qb - qa) == pytest.approx(lobe, abs=1e-6)
        assert abs(qbb - qba) == pytest.approx(lobe, abs=1e-6)

        # one corner on each half-cell curve
        assert qba == pytest.approx(np.interp(qa, forced, out_a), abs=1e-3)
        assert qb == pytest.approx(np.interp(qbb, forced, out_b), abs=1e-3)


def test_lobe_just_open_is_measured():
    # QB to Q switches 0.5 mV below the high level of the other half cell
    assert measures.rsnm_mv(*butterfly("rsnm_barely_bistable")) == pytest.approx(0.5, abs=0.1)


@pytest.mark.parametrize("name", ["rsnm_one_lobe", "rsnm_barely_monostable"])
@pytest.mark.parametrize("method", [measures.rsnm_rotated, measures.rsnm_direct, measures.rsnm_squares])
def test_single_crossing_fails(name, method):
    with pytest.raises(measures.MeasureError, match="no second crossing"):
        method(*butterfly(name))


def test_half_cell_must_invert():
    assert measures.rsnm_mv(*butterfly("rsnm_just_inverting")) == pytest.approx(51.0, abs=0.1)
    with pytest.raises(measures.MeasureError, match="does not invert"):
        measures.rsnm_mv(*butterfly("rsnm_not_inverting"))


@pytest.mark.parametrize("pair", [0, 2])
@pytest.mark.parametrize("end", [0, -1])
def test_inner_nodes_must_hold_the_state(pair, end):
    nodes = [values.copy() for values in inner("rsnm_upper_small")]
    assert measures.rsnm_mv(*butterfly("rsnm_upper_small"), nodes) == pytest.approx(150.0, abs=0.1)

    # swap S1 and S0 of one cell at one sweep end
    nodes[pair][end], nodes[pair + 1][end] = nodes[pair + 1][end], nodes[pair][end]
    with pytest.raises(measures.MeasureError, match="do not hold stored"):
        measures.rsnm_mv(*butterfly("rsnm_upper_small"), nodes)


@pytest.mark.parametrize("slope, good", [(0.9, True), (1.1, False)])
def test_rising_half_cell_just_past_unit_slope(slope, good):
    forced, out_a, out_b = (values.copy() for values in butterfly("rsnm_upper_small"))

    # raise QB along a short stretch of the low Q side
    rising = (forced > 0.1) & (forced <= 0.2)
    out_a[rising] = 0.75 + slope * (forced[rising] - 0.1)
    out_a[(forced > 0.2) & (forced <= 0.6)] = 0.75 + slope * 0.1
    if good:
        print(f"slope {slope}: {measures.rsnm_mv(forced, out_a, out_b):.2f} mV")
    else:
        with pytest.raises(measures.MeasureError, match="folds over"):
            measures.rsnm_mv(forced, out_a, out_b)


def test_sweep_must_increase():
    forced, out_a, out_b = butterfly("rsnm_upper_small")
    with pytest.raises(measures.MeasureError, match="not increasing"):
        measures.rsnm_mv(forced[::-1], out_a[::-1], out_b[::-1])


# data files

def test_post_prints_rsnm(tmp_path, capsys):
    figures = post_figures("rsnm", "rsnm_lower_small", tmp_path, capsys)
    assert figures["rsnm_mv"] == pytest.approx(150.0, abs=0.1)
    assert figures["rsnm_upper_mv"] == pytest.approx(250.0, abs=0.1)


@pytest.mark.parametrize("bench", ["rsnm", "wwtv"])
def test_missing_data_fails(tmp_path, bench):
    assert post.main(["post", bench, str(tmp_path)]) == 1
    with pytest.raises(measures.MeasureError, match="no such data file"):
        post.BENCHES[bench](tmp_path)


@pytest.mark.parametrize("bench, case", [("rsnm", "rsnm_garbled.dat"), ("rsnm", "rsnm_short_row.dat"),
                                         ("wwtv", "wwtv_garbled.dat")])
def test_garbled_data_fails(tmp_path, bench, case):
    (tmp_path / f"{bench}.dat").write_text((CASES / case).read_text())
    assert post.main(["post", bench, str(tmp_path)]) == 1
    with pytest.raises(measures.MeasureError):
        post.BENCHES[bench](tmp_path)


def test_too_few_rows_fail(tmp_path):
    lines = (CASES / "rsnm_upper_small.dat").read_text().splitlines()[:50]
    (tmp_path / "rsnm.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(measures.MeasureError, match="rows"):
        post.rsnm(tmp_path)


def test_post_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "rsnm"]) == 2
    assert post.main(["post", "nobench", "."]) == 2


# write trip

VDD = 1.2
TIME = np.arange(0.0, 40e-9, 10e-12)
WWL = make_curves.ramp(TIME)


def write_waves(stored, q_at, s_at):
    return make_curves.writes(TIME, stored, q_at, s_at)


@pytest.mark.parametrize("stored", [1, 0])
@pytest.mark.parametrize("q_at, s_at", [(10e-9, 11e-9), (11e-9, 10e-9)])
def test_later_crossing_sets_trip(stored, q_at, s_at):
    trip = measures.write_trip(TIME, WWL, *write_waves(stored, q_at, s_at), stored=stored, vdd=VDD)
    print(f"stored {stored}, Q at {q_at * 1e9:.0f} ns, S at {s_at * 1e9:.0f} ns: {trip * 1e3:.1f} mV")

    # WWL is 0.6 V at 11 ns
    assert trip == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("one, zero", [(0.50, 0.60), (0.60, 0.50)])
def test_lower_direction_is_picked(one, zero):
    assert measures.wwtv_mv(one, zero) == pytest.approx(500.0)


@pytest.mark.parametrize("stored", [1, 0])
def test_write_that_never_flips_fails(stored):
    q, qb, s1, s0 = write_waves(stored, 50e-9, 50e-9)
    with pytest.raises(measures.MeasureError, match="never written"):
        measures.write_trip(TIME, WWL, q, qb, s1, s0, stored=stored, vdd=VDD)


def test_write_that_flips_back_fails():
    q, qb, s1, s0 = write_waves(1, 10e-9, 10e-9)
    back = write_waves(0, 15e-9, 15e-9)
    late = TIME > 12e-9
    q, qb = np.where(late, back[0], q), np.where(late, back[1], qb)
    with pytest.raises(measures.MeasureError, match="does not keep"):
        measures.write_trip(TIME, WWL, q, qb, s1, s0, stored=1, vdd=VDD)


@pytest.mark.parametrize("level, good", [(0.601, True), (0.599, False)])
def test_start_level_just_past_half(level, good):
    q, qb, s1, s0 = write_waves(1, 10e-9, 11e-9)
    q = q.copy()
    q[:50] = level
    if good:
        assert measures.write_trip(TIME, WWL, q, qb, s1, s0, stored=1, vdd=VDD) == pytest.approx(0.6, abs=1e-3)
    else:
        with pytest.raises(measures.MeasureError, match="wrong state"):
            measures.write_trip(TIME, WWL, q, qb, s1, s0, stored=1, vdd=VDD)


@pytest.mark.parametrize("case, one, zero", [("wwtv_unequal", 600.0, 540.0),
                                             ("wwtv_unequal_reversed", 540.0, 600.0)])
def test_post_prints_wwtv(tmp_path, capsys, case, one, zero):
    figures = post_figures("wwtv", case, tmp_path, capsys)
    assert figures["wwtv_one_mv"] == pytest.approx(one, abs=1.0)
    assert figures["wwtv_zero_mv"] == pytest.approx(zero, abs=1.0)
    assert figures["wwtv_mv"] == pytest.approx(540.0, abs=1.0)

"""RSNM and WWTV benches against their second methods"""

from pathlib import Path

import pytest

from hoist import benches, measures, ngspice, post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"


@pytest.fixture(scope="module")
def corners():
    assert NETLIST.exists(), "run make netlist first"
    return ngspice.load_corners(LIMITS)


@pytest.fixture(scope="module")
def dc_trip(corners, tmp_path_factory):
    print("wwtv: DC sweep of the word lines at tt_27")
    deck = ngspice.compose(CASES / "wwtv_dc.sp", [NETLIST], corners["tt_27"])
    figures = ngspice.run(deck, tmp_path_factory.mktemp("wwtv_dc"))
    print(f"wwtv: DC trip {figures['wwtv_dc_one_mv']:.1f} and {figures['wwtv_dc_zero_mv']:.1f} mV")
    return min(figures["wwtv_dc_one_mv"], figures["wwtv_dc_zero_mv"])


def ramp_bench(folder, ramp_ns):
    """Write the WWTV bench with its ramp stretched to the given length."""
    text = (ROOT / "benches" / "wwtv.sp").read_text()
    for old, new in (("21n {vdd})", f"{ramp_ns + 1}n {{vdd}})"), ("21n 0)", f"{ramp_ns + 1}n 0)"),
                     ("tran 10p 40n 0 10p", f"tran 10p {2 * ramp_ns}n 0 {ramp_ns // 2}p")):
        assert old in text, f"wwtv bench no longer holds {old!r}"
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wwtv.sp").write_text(text)
    return folder


def test_rsnm_direct_search_agrees(corners, tmp_path):
    figures = benches.evaluate("rsnm", [NETLIST], corners["tt_27"], tmp_path)
    curves = measures.load_table(tmp_path / "rsnm.dat", 7)[1:]
    direct = 1e3 * min(measures.rsnm_direct(*curves[:3], curves[3:]))
    print(f"rsnm tt_27: rotated {figures['rsnm_mv']:.2f} mV, direct search {direct:.2f} mV")
    assert figures["rsnm_mv"] > 100
    assert direct == pytest.approx(figures["rsnm_mv"], abs=2.0)


def test_rsnm_takes_its_supply_from_the_header(corners, tmp_path):
    # the supply rows run the benches at 1.08 V, so a constant 1.2 V in a bench would pass them unseen
    nominal = benches.evaluate("rsnm", [NETLIST], corners["sf_125"], tmp_path / "nominal")
    low = benches.evaluate("rsnm", [NETLIST], dict(corners["sf_125"], vdd=1.08), tmp_path / "low")
    print(f"rsnm sf_125: {nominal['rsnm_mv']:.2f} mV at 1.2 V, {low['rsnm_mv']:.2f} mV at 1.08 V")
    assert ".param vdd=1.08" in (tmp_path / "low" / "run.sp").read_text()
    assert nominal["rsnm_mv"] - low["rsnm_mv"] > 10.0


def test_wwtv_takes_its_supply_from_the_header(corners, tmp_path):
    nominal = benches.evaluate("wwtv", [NETLIST], corners["ss_m55"], tmp_path / "nominal")
    low = benches.evaluate("wwtv", [NETLIST], dict(corners["ss_m55"], vdd=1.08), tmp_path / "low")
    print(f"wwtv ss_m55: {nominal['wwtv_mv']:.1f} mV at 1.2 V, {low['wwtv_mv']:.1f} mV at 1.08 V")
    assert abs(nominal["wwtv_mv"] - low["wwtv_mv"]) > 10.0


def test_rsnm_sample_differs_from_nominal(corners, tmp_path):
    nominal = benches.evaluate("rsnm", [NETLIST], corners["tt_27"], tmp_path / "nominal")
    sample = benches.evaluate("rsnm", [NETLIST], corners["tt_27"], tmp_path / "sample", seed=3)
    print(f"rsnm tt_27: nominal {nominal['rsnm_upper_mv']:.2f}/{nominal['rsnm_lower_mv']:.2f} mV, "
          f"seed 3 {sample['rsnm_upper_mv']:.2f}/{sample['rsnm_lower_mv']:.2f} mV")
    assert nominal["rsnm_upper_mv"] == pytest.approx(nominal["rsnm_lower_mv"], abs=0.01)
    assert abs(sample["rsnm_upper_mv"] - sample["rsnm_lower_mv"]) > 0.5


def test_wwtv_slow_ramp_meets_dc_sweep(dc_trip, corners, tmp_path):
    # a 2 us ramp leaves no write delay, so the bench's own measure must land on the DC trip
    folder = ramp_bench(tmp_path / "bench", 2000)
    figures = benches.evaluate("wwtv", [NETLIST], corners["tt_27"], tmp_path / "run", benches=folder)
    print(f"wwtv tt_27, 2 us ramp: {figures['wwtv_mv']:.1f} mV against DC {dc_trip:.1f} mV")
    assert figures["wwtv_mv"] == pytest.approx(dc_trip, abs=20.0)


@pytest.mark.xfail(strict=True, reason="listed miss: the 20 ns ramp reads 60 mV below the DC trip at tt_27, "
                                       "because QB charges through N1 for about 1 ns near the trip point")
def test_wwtv_meets_dc_sweep(dc_trip, corners, tmp_path):
    figures = benches.evaluate("wwtv", [NETLIST], corners["tt_27"], tmp_path)
    print(f"wwtv tt_27, 20 ns ramp: {figures['wwtv_mv']:.1f} mV against DC {dc_trip:.1f} mV")
    assert figures["wwtv_mv"] == pytest.approx(dc_trip, abs=20.0)


def test_wwtv_wrong_start_fails(corners, tmp_path):
    # seed the stored-1 cell as a stored 0, so it starts in the written state
    text = (ROOT / "benches" / "wwtv.sp").read_text()
    seeds = ".nodeset v(xone.q)={0.8*vdd} v(xone.qb)=0 v(xone.s1)={vdd} v(xone.s0)={0.2*vdd}"
    assert seeds in text
    (tmp_path / "wwtv.sp").write_text(text.replace(
        seeds, ".nodeset v(xone.q)=0 v(xone.qb)={0.8*vdd} v(xone.s1)={0.2*vdd} v(xone.s0)={vdd}"))
    with pytest.raises(measures.MeasureError, match="wrong state"):
        benches.evaluate("wwtv", [NETLIST], corners["tt_27"], tmp_path / "run", benches=tmp_path)


def test_missing_bench_fails(corners, tmp_path):
    with pytest.raises(ngspice.SpiceError, match="no such bench"):
        benches.evaluate("nobench", [NETLIST], corners["tt_27"], tmp_path)


def test_sample_away_from_typical_fails(corners):
    with pytest.raises(ngspice.SpiceError, match="typical"):
        ngspice.header(corners["ss_m55"], seed=1)


def test_sample_header_names_mismatch(corners):
    lines = ngspice.header(corners["tt_27"], seed=7)
    print("\n".join(lines))
    assert lines[0].endswith("cornerMOSlv.lib mos_tt_mismatch")
    assert ".option seed=7" in lines


def test_parallel_runs_keep_every_result(corners, tmp_path):
    good = ngspice.compose(ROOT / "benches" / "hold.sp", [NETLIST], corners["tt_27"])
    broken = "* broken\nv1 a 0 1\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    jobs = [(good, tmp_path / "w1"), (broken, tmp_path / "w2"), (good, tmp_path / "w3")]
    results = ngspice.run_many(jobs, workers=2)
    print([type(result).__name__ for result in results])
    assert results[0]["hold_power_nw"] == pytest.approx(results[2]["hold_power_nw"])
    assert isinstance(results[1], ngspice.SpiceError)


def test_parallel_runs_refuse_shared_folder(tmp_path):
    deck = "* empty\n.end\n"
    with pytest.raises(ngspice.SpiceError, match="share one folder"):
        ngspice.run_many([(deck, tmp_path / "w"), (deck, tmp_path / "w")], workers=2)

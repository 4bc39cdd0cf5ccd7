"""Hold bench: state check, worst pick and transient cross-check"""

from pathlib import Path

import pytest

from hoist import ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "hold.sp"
TRAN = ROOT / "tests" / "cases" / "hold_tran.sp"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"
SEEDS = (".nodeset v(xone.q)={0.8*vdd} v(xone.qb)=0 v(xone.s1)={vdd} v(xone.s0)={0.2*vdd}",
         ".nodeset v(xzero.q)=0 v(xzero.qb)={0.8*vdd} v(xzero.s1)={0.2*vdd} v(xzero.s0)={vdd}")


@pytest.fixture(scope="module")
def typical():
    assert NETLIST.exists(), "run make netlist first"
    return ngspice.load_corners(LIMITS)["tt_27"]


def run_bench(text, corner, folder):
    deck = folder / "bench.sp"
    deck.write_text(text)
    return ngspice.run(ngspice.compose(deck, [NETLIST], corner), folder / "run")


def test_hold_matches_transient_average(typical, tmp_path):
    print("hold: DC operating point at tt_27")
    dc = ngspice.run(ngspice.compose(BENCH, [NETLIST], typical), tmp_path / "dc")

    # start the transient at the levels of the operating point
    print("hold: transient average from the same state")
    levels = " ".join(f"{name[:-2]}={value}" for name, value in dc.items() if name.endswith("_v"))
    deck = ngspice.compose(TRAN, [NETLIST], typical)
    deck = deck.replace(".ic ", f".param {levels}\n.ic ", 1)
    tran = ngspice.run(deck, tmp_path / "tran")

    print(f"hold: DC {dc['hold_power_nw']:.4f} nW, transient {tran['tran_one_nw']:.4f} and "
          f"{tran['tran_zero_nw']:.4f} nW")
    assert dc["hold_power_nw"] == pytest.approx(max(tran["tran_one_nw"], tran["tran_zero_nw"]), rel=0.02)
    assert dc["hold_power_one_nw"] == pytest.approx(tran["tran_one_nw"], rel=0.02)
    assert dc["hold_power_zero_nw"] == pytest.approx(tran["tran_zero_nw"], rel=0.02)


@pytest.mark.parametrize("raised", ["vdd1", "vdd0"])
def test_hold_picks_larger_value(typical, tmp_path, raised):
    # a higher supply on one cell makes its power the larger, in either order
    text = BENCH.read_text().replace(f"{raised} {raised} 0 {{vdd}}", f"{raised} {raised} 0 1.3")
    figures = run_bench(text, typical, tmp_path)
    larger = "hold_power_one_nw" if raised == "vdd1" else "hold_power_zero_nw"
    smaller = "hold_power_zero_nw" if raised == "vdd1" else "hold_power_one_nw"
    assert figures[larger] > figures[smaller]
    assert figures["hold_power_nw"] == figures[larger]


def test_hold_rejects_wrong_state(typical, tmp_path):
    # seed the stored-1 cell at 0, so the level check must refuse it
    text = BENCH.read_text().replace(SEEDS[0], SEEDS[1].replace("xzero", "xone"))
    assert text != BENCH.read_text()
    with pytest.raises(ngspice.SpiceError, match="exit 3"):
        run_bench(text, typical, tmp_path)


def test_hold_rejects_metastable_seed(typical, tmp_path):
    # identical mid-rail seeds leave both cells in one state or at the metastable point
    middle = "v({0}.q)={{vdd/2}} v({0}.qb)={{vdd/2}} v({0}.s1)={{vdd/2}} v({0}.s0)={{vdd/2}}"
    text = BENCH.read_text()
    for seed, cell in zip(SEEDS, ("xone", "xzero")):
        text = text.replace(seed, ".nodeset " + middle.format(cell))
    with pytest.raises(ngspice.SpiceError, match="exit 3"):
        run_bench(text, typical, tmp_path)

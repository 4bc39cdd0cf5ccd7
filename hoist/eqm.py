"""Electric quality metric of the bitcell"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hoist import benches, measures, ngspice, seu

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
GDS = ROOT / "build" / "gds" / "rhsp16t.gds"
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"
CELL = "rhsp16t"
PR_BOUNDARY = (189, 4)

# Figures of the metric with their units, numerator first
TERMS = [
    ("qcrit_fc", "fC"),
    ("rsnm_mv", "mV"),
    ("wwtv_mv", "mV"),
    ("hold_power_nw", "nW"),
    ("wat_ps", "ps"),
    ("rat_ps", "ps"),
    ("area_um2", "um2"),
]
BENCHES = ["hold", "rsnm", "wwtv", "wat", "rat"]


class MetricError(ValueError):
    """Figures from which no metric can be formed."""


def least_qcrit(figures):
    """The least single-node critical charge of one strike search."""
    values = [value for name, value in figures if name == "qcrit_fc"]
    if len(values) != len(seu.SINGLES):
        raise MetricError(f"{len(values)} single-node critical charges, expected {len(seu.SINGLES)}")
    return min(values)


def eqm(figures):
    """Qcrit x RSNM x WWTV / (hold power x WAT x RAT x area)."""
    missing = [name for name, _ in TERMS if name not in figures]
    if missing:
        raise MetricError(f"no {', '.join(missing)}")
    for name, _ in TERMS:
        if not figures[name] > 0:
            raise MetricError(f"{name} is {figures[name]}, not a positive figure")
    numerator = figures["qcrit_fc"] * figures["rsnm_mv"] * figures["wwtv_mv"]
    return numerator / (figures["hold_power_nw"] * figures["wat_ps"] * figures["rat_ps"] * figures["area_um2"])


def drawn_area(gds):
    """Area of the cell's placement boundary in um2."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise MetricError(f"{gds}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise MetricError(f"{gds}: {error}") from None
    cell = layout.cell(CELL)
    if cell is None:
        raise MetricError(f"{gds}: no cell {CELL}")
    box = cell.dbbox_per_layer(layout.layer(*PR_BOUNDARY))
    if box.empty():
        raise MetricError(f"{gds}: {CELL} has no placement boundary")
    return box.width() * box.height()


def measure(netlist, corner, folder, jobs=1):
    """Run every bench of the metric at one corner and return its figures."""
    folder = Path(folder)

    def bench(name):
        print(f"eqm: running {name}", flush=True)
        if name == "seu":
            strike = seu.striker([netlist], folder / "seu", float(corner["vdd"]), corner=corner)
            return seu.figures(seu.bisect(strike, list(seu.SINGLES)))
        return benches.evaluate(name, [netlist], corner, folder / name)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(["seu"] + BENCHES, pool.map(bench, ["seu"] + BENCHES)))

    figures = {"qcrit_fc": least_qcrit(results.pop("seu"))}
    for name, bench_figures in results.items():
        for term, _ in TERMS:
            if term in bench_figures:
                figures[term] = bench_figures[term]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Electric quality metric of the RHSP16T cell at one corner.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--corner", default="tt_27")
    parser.add_argument("--folder", default=None, help="run folder (default: build/eqm/CORNER)")
    parser.add_argument("--jobs", type=int, default=1, help="benches run at once, one ngspice thread each")
    args = parser.parse_args(argv)

    try:
        corners = ngspice.load_corners(LIMITS)
        if args.corner not in corners:
            raise MetricError(f"no corner {args.corner} in {LIMITS}")
        if args.jobs < 1:
            raise MetricError(f"--jobs must be at least 1, not {args.jobs}")
        area = drawn_area(args.gds)
        folder = Path(args.folder or ROOT / "build" / "eqm" / args.corner)
        figures = measure(args.netlist, corners[args.corner], folder, args.jobs)
        figures["area_um2"] = area
        metric = eqm(figures)
    except (ngspice.SpiceError, measures.MeasureError, MetricError) as error:
        print(f"eqm: {error}", file=sys.stderr)
        return 1

    print(f"eqm: {args.corner}, netlist {args.netlist}, layout {args.gds}")
    for name, _ in TERMS:
        print(f"{name} = {figures[name]:.6g}")
    if figures["qcrit_fc"] >= seu.CEILING_FC:
        print(f"eqm: every node holds at the {seu.CEILING_FC:.0f} fC ceiling, so the metric is a lower bound")
    print(f"eqm = {metric:.6g}")
    print("eqm: in fC mV mV / (nW ps ps um2)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Strike soon after a write"""

import argparse
import re
import sys
from pathlib import Path

from hoist import ngspice, seu

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seu.sp"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
LIMITS = ROOT / "signoff" / "sram8x8.limits.toml"
OUT = ROOT / "build" / "study" / "strike_after_write"

CORNERS = ("tt_27", "ss_m55", "ff_125", "sf_125", "fs_m55")
# time from the end of the write to the strike (ns)
SETTLES = (10, 20, 50, 100, 300, 1000)
WRITE_END_NS = 1.6
CHARGE_FC = 100.0
RECOVERY_NS = 20.0

STORED_ONE = ("xq", "xs0", "xpone")
STORED_ZERO = ("xqb", "xs1", "xpzero")
SEED_ONE = "v({cell}.q)={{0.8*vdd}} v({cell}.qb)=0 v({cell}.s1)={{vdd}} v({cell}.s0)={{0.2*vdd}}"
SEED_ZERO = "v({cell}.q)=0 v({cell}.qb)={{0.8*vdd}} v({cell}.s1)={{0.2*vdd}} v({cell}.s0)={{vdd}}"


def edits():
    """Edits that turn the strike bench into a write, a wait and a strike."""
    found = {
        "* RHSP16T single-event strike": "* RHSP16T strike after a write",
        "* The charge of each strike (charge_<case>, fC) is set by hoist.seu for every run.":
            "* Each cell is written from the opposite state at 1 ns and struck later. The charge of each\n"
            "* strike (charge_<case>, fC) is set by study/strike_after_write.py.",
        "* start from the hold operating point, seeded near the weak levels":
            "* start in the opposite state, seeded near its weak levels",
        "* hold bias\nvdd vdd 0 {vdd}\nvbl bl 0 {vdd}\nvblb blb 0 {vdd}\nvwl wl 0 {vdd}\nvwwl wwl 0 0\n":
            "* write 1 on one pair of bit lines and 0 on the other, then hold\n"
            "vdd vdd 0 {vdd}\n"
            "vblone blone 0 {vdd}\n"
            "vblbone blbone 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 1.6n 0 1.62n {vdd})\n"
            "vblzero blzero 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 1.6n 0 1.62n {vdd})\n"
            "vblbzero blbzero 0 {vdd}\n"
            "vwl wl 0 pwl(0 {vdd} 1.05n {vdd} 1.07n 0 1.5n 0 1.52n {vdd})\n"
            "vwwl wwl 0 pwl(0 0 1.05n 0 1.07n {vdd} 1.5n {vdd} 1.52n 0)\n",
    }

    # bit lines of each stored value, and seeds in the opposite state so that the write flips every cell
    for cells, lines, seed, opposite in ((STORED_ONE, "blone blbone", SEED_ONE, SEED_ZERO),
                                         (STORED_ZERO, "blzero blbzero", SEED_ZERO, SEED_ONE)):
        for cell in cells:
            found[f"{cell} bl blb wl wwl vdd 0 rhsp16t"] = f"{cell} {lines} wl wwl vdd 0 rhsp16t"
            found[".nodeset " + seed.format(cell=cell)] = ".nodeset " + opposite.format(cell=cell)
    return found


# the bench as written strikes at 1 ns, looks 0.1 ns before and 20 ns after
TIMES = {".param at=1n": ".param at={strike:g}n", "at=0.9n": "at={before:g}n", "at=21n": "at={after:g}n",
         "tran 1p 21n 0 250p": "tran 1p {stop:g}n 0 10p"}

# The bench forces its fine steps with breakpoints around a strike at 1 ns. The study moves the
# strike, so it drops them and steps at 10 ps throughout, as the bench did when the study was run.
FORCED_STEPS = re.compile(r"^\* Breakpoints every .*?^rsteps steps 0 1meg\n", re.M | re.S)


def deck(settle):
    """The strike bench with a write before the strike, which comes settle ns after the write."""
    text = BENCH.read_text()
    strike = WRITE_END_NS + settle

    # run a little past the last measure, which fails on the very last point
    times = {"strike": strike, "before": strike - 0.1, "after": strike + RECOVERY_NS,
             "stop": strike + RECOVERY_NS + 0.1}
    text, dropped = FORCED_STEPS.subn("", text)
    if dropped != 1:
        raise SystemExit(f"strike_after_write: {BENCH} no longer holds its forced steps")
    changes = dict(edits())
    changes.update({old: new.format(**times) for old, new in TIMES.items()})
    for old, new in changes.items():
        if old not in text:
            raise SystemExit(f"strike_after_write: {BENCH} no longer holds {old.splitlines()[0]!r}")
        text = text.replace(old, new)
    return text


def charges():
    found = {case: CHARGE_FC for case in seu.SINGLES}
    found.update({case: 0.0 for case in seu.PAIRS})
    return found


def job(corners, corner, settle, netlist, out):
    """The composed deck and run folder of one corner and settle time."""
    folder = out / corner / f"{settle}ns"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(deck(settle))
    params = {f"charge_{case}": value for case, value in charges().items()}
    return ngspice.compose(folder / "bench.sp", [netlist], corners[corner], params=params), folder


def table(results, corners):
    lines = ["| corner | " + " | ".join(f"{settle} ns" for settle in SETTLES) + " |",
             "|---|" + "---|" * len(SETTLES)]
    for corner in corners:
        cells = []
        for settle in SETTLES:
            flips = results[(corner, settle)]
            flipped = [case.upper() for case in seu.SINGLES if flips[case]]
            cells.append(", ".join(flipped) + " flip" if flipped else "holds")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="strike a lone cell at 100 fC some time after a write")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="cell netlist, default the built one")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--out", type=Path, default=OUT, help="run folder")
    args = parser.parse_args(argv)
    if not args.netlist.exists():
        print(f"strike_after_write: {args.netlist} is missing, run make netlist first", file=sys.stderr)
        return 2
    corners = ngspice.load_corners(LIMITS)

    # run every corner and settle time, one ngspice run a worker
    cases = [(corner, settle) for corner in args.corners for settle in SETTLES]
    print(f"strike_after_write: {len(cases)} runs on {args.jobs} workers", flush=True)
    outputs = ngspice.run_many([job(corners, *case, args.netlist, args.out) for case in cases], args.jobs)
    results = {}
    for (corner, settle), figures in zip(cases, outputs):
        if isinstance(figures, ngspice.SpiceError):
            print(f"strike_after_write: {corner} at {settle} ns: {figures}", file=sys.stderr)
            return 1
        results[(corner, settle)] = seu.outcome(figures, charges(), corners[corner]["vdd"])
    print(table(results, args.corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Pair strike critical charge"""

import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from hoist import ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"
OUT = ROOT / "build" / "study" / "pair_strikes"
CORNER = "tt_27"

STRIKE_NS = 1.0
SETTLE_NS = 20.0
RISE_PS = 50.0
FALL_PS = 200.0
STEP_FC = 0.5
TOP_FC = 200.0
WORKERS = 3

# NMOS diffusion strikes pull the node down, PMOS diffusion strikes pull it up
PULL = {"q": "down", "nb": "down", "s0": "up", "nd": "up"}

CASES = [
    ("Q", ("q",)),
    ("S0", ("s0",)),
    ("nb", ("nb",)),
    ("nd", ("nd",)),
    ("Q+S0", ("q", "s0")),
    ("nb+nd", ("nb", "nd")),
    ("nb+S0", ("nb", "s0")),
    ("Q+nd", ("q", "nd")),
]

CELL = """\
xdut bl blb wl wwl vdd 0 rhsp16t
vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
vwwl wwl 0 0
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0 v(xdut.s1)={vdd} v(xdut.s0)=0
"""

CONTROL = """\
.control
op
let half = v(vdd) / 2
let wrong = (v(xdut.q) lt half) + (v(xdut.qb) gt half) + (v(xdut.s1) lt half) + (v(xdut.s0) gt half)
if wrong gt 0
  echo "strike: cell not holding 1 before the strike"
  print v(xdut.q) v(xdut.qb) v(xdut.s1) v(xdut.s0)
  quit 3
end
save all {saves}
tran 1p {stop}n 0 10p
let charge = integ({delivered})
meas tran charge_c find charge at={stop}n
meas tran q_end find v(xdut.q) at={stop}n
meas tran qb_end find v(xdut.qb) at={stop}n
meas tran s1_end find v(xdut.s1) at={stop}n
meas tran s0_end find v(xdut.s0) at={stop}n
.endc
"""

stop = threading.Event()


def sources(node, charge_fc):
    """Return the two EXP sources whose difference is the double exponential on one node."""
    peak = charge_fc * 1e-15 / ((FALL_PS - RISE_PS) * 1e-12)
    fast, slow = f"ifast_{node}", f"islow_{node}"

    # hold the decay breakpoint past the end, or EXP starts decaying one step after the delay
    far = 1.0
    out, into = f"xdut.{node}", "0"
    if PULL[node] == "up":
        out, into = into, out
    lines = [
        f"{fast} {out} {into} exp(0 {peak:.6e} {STRIKE_NS}n {RISE_PS}p {far} 1)",
        f"{slow} {into} {out} exp(0 {peak:.6e} {STRIKE_NS}n {FALL_PS}p {far} 1)",
    ]
    return lines, fast, slow


def deck(label, nodes, charge_fc):
    lines = [f"* RHSP16T {label} strike, {charge_fc:.1f} fC on each node, stored 1", CELL]

    # add both sources on every struck node
    saves, delivered = [], []
    for node in nodes:
        source, fast, slow = sources(node, charge_fc)
        lines += source
        saves += [f"@{fast}[current]", f"@{slow}[current]"]
        delivered.append(f"@{fast}[current] - @{slow}[current]")

    # one node's charge is enough to check the sources, the others carry the same
    stop_ns = STRIKE_NS + SETTLE_NS
    lines.append(CONTROL.format(saves=" ".join(saves), stop=f"{stop_ns:g}", delivered=delivered[0]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def strike(corner, label, nodes, charge_fc):
    """Run one strike and return True when the cell has flipped."""
    if stop.is_set():
        raise RuntimeError("stopped after another case failed")

    # write and run the deck in its own folder
    folder = OUT / label.lower().replace("+", "_") / f"{charge_fc:.1f}fc"
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "bench.sp"
    bench.write_text(deck(label, nodes, charge_fc))
    figures = ngspice.run(ngspice.compose(bench, [NETLIST], corner), folder)

    # refuse a run that lost a figure or delivered the wrong charge
    names = ("charge_c", "q_end", "qb_end", "s1_end", "s0_end")
    missing = [name for name in names if name not in figures]
    if missing:
        raise ngspice.SpiceError(f"{folder}: no {', '.join(missing)} in the log")
    delivered_fc = figures["charge_c"] * 1e15
    if abs(delivered_fc - charge_fc) > 0.01 * charge_fc + 0.01:
        raise ngspice.SpiceError(f"{folder}: delivered {delivered_fc:.2f} fC, asked {charge_fc:.1f} fC")

    # flag a flip on either storage pair
    flipped = (figures["q_end"] < figures["qb_end"]) or (figures["s1_end"] < figures["s0_end"])
    state = "flips" if flipped else "holds"
    print(f"  {label:<6} {charge_fc:6.1f} fC  {state}  Q {figures['q_end']:.3f} QB {figures['qb_end']:.3f}"
          f" S1 {figures['s1_end']:.3f} S0 {figures['s0_end']:.3f}", flush=True)
    return flipped


def critical(corner, label, nodes):
    """Bisect on the 0.5 fC grid and return the lowest charge seen to flip, or None."""
    top = round(TOP_FC / STEP_FC)
    if not strike(corner, label, nodes, TOP_FC):
        return None
    low, high = 0, top
    while high - low > 1:
        middle = (low + high) // 2
        if strike(corner, label, nodes, middle * STEP_FC):
            high = middle
        else:
            low = middle
    return high * STEP_FC


def guarded(corner, label, nodes):
    try:
        return critical(corner, label, nodes)
    except Exception:
        stop.set()
        raise


def main():
    if not NETLIST.exists():
        print(f"pair_strikes: {NETLIST} is missing, run make netlist first", file=sys.stderr)
        return 1
    try:
        corner = ngspice.load_corners(LIMITS)[CORNER]

        # check the unstruck cell holds through the same transient
        print(f"pair_strikes: {CORNER}, schematic netlist, stored 1", flush=True)
        if strike(corner, "none", ("q",), 0.0):
            print("pair_strikes: cell flips with no strike", file=sys.stderr)
            return 1
    except (ngspice.SpiceError, KeyError) as error:
        print(f"pair_strikes: {error}", file=sys.stderr)
        return 1

    # bisect each case, three ngspice runs at a time
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(guarded, corner, label, nodes): label for label, nodes in CASES}
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception() is not None]
        if failed:
            stop.set()
            wait(futures)
            for future in failed:
                print(f"pair_strikes: {futures[future]}: {future.exception()}", file=sys.stderr)
            return 1
        results = {futures[future]: future.result() for future in futures}

    # print the table
    print()
    print(f"{'strike':<8} {'nodes':<16} {'Qcrit (fC)':>12}")
    for label, nodes in CASES:
        pulls = ", ".join(f"{node} {PULL[node]}" for node in nodes)
        qcrit = results[label]
        figure = f"above {TOP_FC:.0f}" if qcrit is None else f"{qcrit:.1f}"
        print(f"{label:<8} {pulls:<16} {figure:>12}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

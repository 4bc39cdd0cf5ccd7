"""Critical charge by strike and bisection"""

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from hoist import ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seu.sp"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"

# Stored value and struck nodes of each case, as named in the bench
CASES = {
    "q": (1, ("q",)),
    "s0": (1, ("s0",)),
    "qb": (0, ("qb",)),
    "s1": (0, ("s1",)),
    "pair_one": (1, ("q", "s0")),
    "pair_zero": (0, ("qb", "s1")),
}
SINGLES = ("q", "s0", "qb", "s1")
PAIRS = ("pair_one", "pair_zero")

FIRST_FC = 100.0
CEILING_FC = 1000.0
STEP_FC = 0.5

# A storage pair this close to zero before the strike is not a stored value
START_MARGIN = 0.25


class StrikeError(ngspice.SpiceError):
    """A strike run that gives no outcome."""


@dataclass
class Search:
    """Bracket of one case: held is the largest charge seen to hold, upset the least seen to upset."""
    held: float = 0.0
    upset: float | None = None
    tried: list = field(default_factory=list)
    done: bool = False

    def next_charge(self, first, ceiling):
        if not self.tried:
            return first
        if self.upset is None:
            return ceiling
        return (self.held + self.upset) / 2

    def record(self, charge, flipped, ceiling, step):
        self.tried.append((charge, flipped))
        if flipped:
            self.upset = charge
        else:
            self.held = charge
        if self.upset is None:
            self.done = self.held >= ceiling
        else:
            self.done = self.upset - self.held <= step


def outcome(figures, charges, vdd):
    """Return for each case whether its cell flipped, from one run's printed figures."""
    flips = {}
    for case, (stored, nodes) in CASES.items():
        names = [f"{case}_{pair}_{when}" for when in ("start", "end") for pair in ("qpair", "spair")]
        missing = [name for name in names if name not in figures]
        if missing:
            raise StrikeError(f"no {', '.join(missing)} in the log")
        sign = 1 if stored else -1

        # refuse a cell that did not start in its stored state
        for pair in ("qpair", "spair"):
            start = figures[f"{case}_{pair}_start"]
            if sign * start < START_MARGIN * vdd:
                raise StrikeError(f"{case}: cell does not hold {stored} before the strike "
                                  f"({pair} at {start:.3f} V)")

        # refuse a pulse that did not deliver the asked charge
        asked = charges.get(case, 0.0)
        for node in nodes:
            name = f"{case}_delivered_c" if len(nodes) == 1 else f"{case}_{node}_delivered_c"
            if name not in figures:
                raise StrikeError(f"no {name} in the log")
            delivered = figures[name] * 1e15
            if abs(delivered - asked) > 0.01 * asked + 0.01:
                raise StrikeError(f"{case}: {node} received {delivered:.3f} fC, asked {asked:.3f} fC")

        # an upset is a wrong sign of either pair 20 ns on
        flipped = any(sign * figures[f"{case}_{pair}_end"] < 0 for pair in ("qpair", "spair"))
        if flipped and asked == 0:
            raise StrikeError(f"{case}: cell flips with no strike")
        flips[case] = flipped
    return flips


def bisect(strike, cases, first=FIRST_FC, ceiling=CEILING_FC, step=STEP_FC, report=None):
    """Find each case's critical charge, striking every open case in the same run.

    strike takes {case: charge in fC} for every case and returns {case: flipped}.
    A case that holds at the first charge is tried at the ceiling next.
    """
    searches = {case: Search() for case in cases}
    while not all(search.done for search in searches.values()):
        charges = {case: 0.0 for case in CASES}
        for case, search in searches.items():
            if not search.done:
                charges[case] = search.next_charge(first, ceiling)
        flips = strike(charges)
        for case, search in searches.items():
            if not search.done:
                search.record(charges[case], flips[case], ceiling, step)
        if report:
            report(charges, flips, searches)
    return searches


def figures(searches):
    """The printed figures: each case's largest held charge, and qcrit_fc or qcrit_pair_fc."""
    lines = []
    for case in CASES:
        if case not in searches:
            continue
        held = searches[case].held
        lines.append((f"qcrit_{case}_fc", held))
        lines.append(("qcrit_pair_fc" if case in PAIRS else "qcrit_fc", held))
    return lines


def run_folder(base):
    """A fresh folder for the next strike run under base."""
    index = 1
    while (base / f"strike{index:02d}").exists():
        index += 1
    return base / f"strike{index:02d}"


def striker(netlists, folder, vdd, corner=None, head=None, bench=BENCH, usage=None):
    """A strike function that runs the bench once per call in its own folder."""
    folder = Path(folder)

    def strike(charges):
        params = {f"charge_{case}": charges[case] for case in CASES}
        deck = ngspice.compose(bench, netlists, corner, params=params, head=head)
        where = run_folder(folder)
        return outcome(ngspice.run(deck, where, usage), charges, vdd)

    return strike


def progress(charges, flips, searches):
    parts = []
    for case, search in searches.items():
        if search.tried and search.tried[-1][0] == charges[case]:
            parts.append(f"{case} {charges[case]:.2f} fC {'upsets' if flips[case] else 'holds'}")
    print("seu: " + ", ".join(parts), flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Critical charge of the RHSP16T sensitive nodes.")
    parser.add_argument("--netlist", default=None, help="cell netlist (default: $SIGNOFF_NETLIST or the schematic)")
    parser.add_argument("--corner", default="tt_27", help="corner of the limits file, when signoff gives none")
    parser.add_argument("--folder", default=None, help="run folder (default: $SIGNOFF_DIR or build/seu/CORNER)")
    parser.add_argument("--no-pairs", action="store_true", help="strike the single nodes only")
    args = parser.parse_args(argv)

    # take the header, netlist and folder from signoff when it runs this as a bench
    header = os.environ.get("SIGNOFF_HEADER")
    try:
        if header:
            if not Path(header).is_file():
                raise ngspice.SpiceError(f"{header}: no such header")
            head = [f".include {Path(header).resolve()}"]
            corner = None
            missing = [name for name in ("SIGNOFF_VDD", "SIGNOFF_DIR") if not os.environ.get(name)]
            if missing:
                raise ngspice.SpiceError(f"SIGNOFF_HEADER is set but {', '.join(missing)} is not")
            vdd = float(os.environ["SIGNOFF_VDD"])
            netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
            folder = Path(args.folder or os.environ["SIGNOFF_DIR"])
        else:
            head = None
            corners = ngspice.load_corners(LIMITS)
            if args.corner not in corners:
                raise ngspice.SpiceError(f"no corner {args.corner} in {LIMITS}")
            corner = corners[args.corner]
            vdd = float(corner["vdd"])
            netlist = args.netlist or NETLIST
            folder = Path(args.folder or ROOT / "build" / "seu" / args.corner)
        if not netlist:
            raise ngspice.SpiceError("no netlist given and SIGNOFF_NETLIST is not set")

        cases = SINGLES if args.no_pairs else SINGLES + PAIRS
        strike = striker([netlist], folder, vdd, corner=corner, head=head)
        searches = bisect(strike, cases, report=progress)
    except (ngspice.SpiceError, ValueError) as error:
        print(f"seu: {error}", file=sys.stderr)
        return 1

    runs = max(len(search.tried) for search in searches.values())
    print(f"seu: {runs} runs", flush=True)
    for name, value in figures(searches):
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Step limit of the after-access bisection"""

import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hoist import ngspice, seu_access
from hoist.measures import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"
NETLIST = ROOT / "build" / "study" / "access_margin" / "extracted" / "rhsp16t.spice"
OUT = ROOT / "build" / "study" / "access_steps"

# the case that sets the least charge at each corner where one upsets below 1000 fC
CASES = (("fs_m55", "qb_write_1ns"), ("ff_m55", "qb_read_1ns"), ("fs_125", "qb_read_1ns"))
STEPS = ("10p", "50p", "250p")


def bisection(netlist, corners, out, corner, case, step):
    folder = out / f"{corner}_{case}_{step}"
    strike = seu_access.striker([netlist], folder, corner=corners[corner], fine=step == "10p", limit=step)
    searches = seu_access.bisect(strike, cases=[case])
    print(f"access_steps: {case} at {corner} with {step} steps: held {searches[case].held:g} fC, "
          f"upset {searches[case].upset} fC", flush=True)
    return {"corner": corner, "case": case, "step": step, "held_fc": searches[case].held,
            "upset_fc": searches[case].upset}


def main(argv=None):
    parser = argparse.ArgumentParser(description="bisect one after-access case alone at three step limits")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="extracted cell netlist")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        print(f"access_steps: {args.netlist} is missing, run study/access_margin.py first", file=sys.stderr)
        return 2
    args.out.mkdir(parents=True, exist_ok=True)
    corners = ngspice.load_corners(LIMITS)

    # bisect each case at each step limit
    jobs = [(corner, case, step) for corner, case in CASES for step in STEPS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(bisection, args.netlist, corners, args.out, *job) for job in jobs]
        try:
            results = [future.result() for future in futures]
        except (ngspice.SpiceError, MeasureError) as error:
            print(f"access_steps: {error}", file=sys.stderr)
            return 1

    # table against the 10 ps steps
    reference = {(row["corner"], row["case"]): row["upset_fc"] for row in results if row["step"] == "10p"}
    print("| corner | case | step limit | least upsetting charge | against 10 ps |")
    print("|---|---|---|---|---|")
    for row in results:
        upset, base = row["upset_fc"], reference[(row["corner"], row["case"])]
        shift = "" if upset is None or base is None else f"{upset - base:+.1f} fC"
        print(f"| {row['corner']} | {row['case']} | {row['step']} | "
              f"{'more than 1000 fC' if upset is None else f'{upset:.1f} fC'} | {shift} |")
    (args.out / "access_steps.json").write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

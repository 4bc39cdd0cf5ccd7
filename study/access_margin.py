#!/usr/bin/env python3
"""Least after-access charge per corner"""

import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hoist import ngspice, seu_access
from hoist.measures import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/rhsp16t.toml"
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"
SCHEMATIC = ROOT / "build" / "netlist" / "rhsp16t.spice"
OUT = ROOT / "build" / "study" / "access_margin"

CORNERS = ("tt_27", "ss_m55", "ss_125", "ff_m55", "ff_125", "sf_m55", "sf_125", "fs_m55", "fs_125")
SCHEMATIC_CORNERS = ("fs_m55", "ss_m55")
WIRE_FF = 3.0
SWEEP_CASE = "qb_write_1ns"
SWEEP_CORNER = "fs_m55"
SWEEP_STEP_FC = 25.0


def extract(out):
    """Extract the cell with the parasitics of its sign-off into out and return the netlist."""
    logs, netlists = out / "extract", out / "extracted"
    command = ["signoff", "extract", CONFIG, "rhsp16t", "--out", str(logs), "--to", str(netlists)]
    print("access_margin: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    netlist = netlists / "rhsp16t.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise SystemExit(f"access_margin: extraction failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return netlist


def with_wire(schematic, out, farads=WIRE_FF):
    """The schematic netlist with a capacitor from S0 and from S1 to VSS, as the Metal2 tracks add."""
    text = schematic.read_text()
    if text.count("\n.ends") != 1:
        raise SystemExit(f"access_margin: {schematic} does not hold exactly one subcircuit")
    wire = f"cwire_s0 S0 VSS {farads:g}f\ncwire_s1 S1 VSS {farads:g}f\n"
    path = out / "rhsp16t_wire.spice"
    path.write_text(text.replace("\n.ends", "\n" + wire.rstrip("\n") + "\n.ends"))
    return path


def margin(kind, netlist, corner_name, corners, out):
    """Bisect every case at one corner on one netlist."""
    folder = out / kind / corner_name
    usage = []
    start = time.time()
    strike = seu_access.striker([netlist], folder, corner=corners[corner_name], usage=usage, fine=True)

    def report(charges, flips):
        upset = sorted(case for case, flipped in flips.items() if flipped)
        print(f"access_margin: {kind} {corner_name}: {len(charges)} cases struck, "
              f"{len(upset)} upset ({', '.join(f'{case} at {charges[case]:g} fC' for case in upset[:3])}"
              f"{' ...' if len(upset) > 3 else ''})", flush=True)

    searches = seu_access.bisect(strike, report=report)
    found = seu_access.least(searches)
    return {"kind": kind, "corner": corner_name, "case": found[0] if found else None,
            "least_fc": found[1] if found else None, "held_fc": searches[found[0]].held if found else None,
            "runs": len(usage), "cpu_s": round(sum(usage), 1), "wall_s": round(time.time() - start, 1),
            "cases": {case: {"held": search.held, "upset": search.upset} for case, search in searches.items()}}


def sweep(netlist, corners, out):
    """Strike one case alone in 25 fC steps up to the ceiling and give the first charge that upsets."""
    strike = seu_access.striker([netlist], out / "sweep", corner=corners[SWEEP_CORNER], fine=True)
    charge = SWEEP_STEP_FC
    while charge <= seu_access.CEILING_FC + 1e-9:
        flipped = strike({SWEEP_CASE: charge})[SWEEP_CASE]
        print(f"access_margin: sweep {SWEEP_CASE} {charge:g} fC {'upsets' if flipped else 'holds'}", flush=True)
        if flipped:
            return charge
        charge += SWEEP_STEP_FC
    return None


def agrees(first, upset, step=SWEEP_STEP_FC):
    """Whether a bisected upset lies within the sweep step that ends at the sweep's first upset."""
    if first is None or upset is None:
        return first is None and upset is None
    return first - step < upset <= first


def text_of(charge):
    return "more than 1000 fC" if charge is None else f"{charge:.1f} fC"


def table(results):
    lines = ["| netlist | corner | least upsetting charge | case | runs | CPU (s) |", "|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result['kind']} | {result['corner']} | {text_of(result['least_fc'])} | "
                     f"{result['case'] or 'none'} | {result['runs']} | {result['cpu_s']:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="bisect the least charge that upsets a cell struck after an access")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--schematic-corners", nargs="*", default=list(SCHEMATIC_CORNERS), choices=CORNERS)
    parser.add_argument("--netlist", type=Path, default=None, help="extracted cell netlist (default: extract it)")
    parser.add_argument("--no-sweep", action="store_true", help="leave out the 25 fC sweep of one case")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    if not SCHEMATIC.is_file():
        print(f"access_margin: {SCHEMATIC} is missing, run make netlist first", file=sys.stderr)
        return 2
    args.out.mkdir(parents=True, exist_ok=True)
    corners = ngspice.load_corners(LIMITS)

    # netlists
    extracted = args.netlist or extract(args.out)
    wired = with_wire(SCHEMATIC, args.out)
    jobs = [("extracted", extracted, corner) for corner in args.corners]
    jobs += [(kind, path, corner) for corner in args.schematic_corners
             for kind, path in (("schematic", SCHEMATIC), ("schematic_3ff", wired))]
    print(f"access_margin: {len(jobs)} bisections on {args.jobs} workers", flush=True)

    # bisections, one a worker
    start = time.time()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(margin, kind, path, corner, corners, args.out) for kind, path, corner in jobs]
        try:
            results = [future.result() for future in futures]
        except (ngspice.SpiceError, MeasureError) as error:
            print(f"access_margin: {error}", file=sys.stderr)
            return 1
    summary = {"results": results, "wall_s": round(time.time() - start, 1),
               "cpu_s": round(sum(result["cpu_s"] for result in results), 1), "jobs": args.jobs,
               "extracted": str(extracted)}

    # second method on one case
    if not args.no_sweep:
        try:
            first = sweep(extracted, corners, args.out)
            bisected = seu_access.bisect(seu_access.striker([extracted], args.out / "sweep_bisect",
                                                            corner=corners[SWEEP_CORNER], fine=True),
                                         [SWEEP_CASE])
        except (ngspice.SpiceError, MeasureError) as error:
            print(f"access_margin: {error}", file=sys.stderr)
            return 1
        upset = bisected[SWEEP_CASE].upset
        agree = agrees(first, upset)
        summary["sweep"] = {"case": SWEEP_CASE, "corner": SWEEP_CORNER, "sweep_fc": first, "bisected_fc": upset,
                            "held_fc": bisected[SWEEP_CASE].held, "agree": agree}
        print(f"access_margin: {SWEEP_CASE} at {SWEEP_CORNER}: sweep {text_of(first)}, bisection "
              f"{text_of(upset)}, {'agree' if agree else 'DISAGREE'} within {SWEEP_STEP_FC:g} fC", flush=True)

    (args.out / "access_margin.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(table(results))
    print(f"access_margin: {len(jobs)} bisections, {summary['cpu_s']:.0f} CPU s in {summary['wall_s']:.0f} s "
          f"on {args.jobs} workers; figures in {args.out / 'access_margin.json'}")
    return 0 if summary.get("sweep", {"agree": True})["agree"] else 1


if __name__ == "__main__":
    sys.exit(main())

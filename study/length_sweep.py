"""Read-access length sweep of the bitcell"""

import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hoist import benches, netlist, ngspice, schematic, search  # noqa: E402

CELL = "rhsp16t"
PORTS = ("BL", "BLB", "WL", "WWL", "VDD", "VSS")
SWEPT = "access_p"
LENGTHS = [0.13, 0.15, 0.18, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
# Every other group at these lengths, one at a time, to find the other levers
PROBED = [0.30, 0.50]
GUARD_MV = 165.0

# bench, corner and supply of each column
CASES = [
    ("rsnm_low", "rsnm", "sf_125", 1.08, "rsnm_mv"),
    ("rsnm", "rsnm", "sf_125", 1.2, "rsnm_mv"),
    ("wwtv", "wwtv", "ss_m55", 1.2, "wwtv_mv"),
    ("hold", "hold", "tt_27", 1.2, "hold_power_nw"),
    ("hold_hot", "hold", "ff_125", 1.2, "hold_power_nw"),
    ("rat", "rat", "ss_125", 1.2, "rat_ps"),
]


def best_front_point(sizing):
    """The verified point of a sizing file's front with the highest RSNM."""
    try:
        data = search.read_toml(sizing, "sizing file")
    except search.SearchError as error:
        raise SystemExit(str(error)) from None
    verified = [point for point in data["front"] if point.get("verified") == "passed"]
    if not verified:
        raise SystemExit(f"{sizing}: no verified point on the front")
    best = max(verified, key=lambda point: point["rsnm_mv"])
    return dict(zip(data["groups"], best["widths"])), best["rsnm_mv"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default=str(ROOT / "sizing" / "rhsp16t-first-search.toml"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "rhsp16t.spice"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "study" / "length_sweep"))
    parser.add_argument("--out", default=str(ROOT / "study" / "length_sweep.json"))
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    os.environ["PDK"] = "ihp-sg13g2"

    # the point and the netlist
    widths, rsnm_first = best_front_point(args.sizing)
    groups = schematic.groups(schematic.read(ROOT / "cells" / "rhsp16t.sch"))
    text = Path(args.netlist).read_text()
    corners = ngspice.load_corners(ROOT / "signoff" / "rhsp16t.limits.toml")
    folder = Path(args.folder)
    print(f"sweep of the {SWEPT} length at widths {widths} (RSNM {rsnm_first} mV at 1.2 V in the first search)")

    def sized(group, length):
        lengths = {name: (length if name == group else 0.13) for name in groups}
        path = folder / "netlists" / f"{CELL}_{group}_l{round(length * 1000)}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        devices = {device: widths[group] for group, names in groups.items() for device in names}
        device_lengths = {device: lengths[group] for group, names in groups.items() for device in names}
        path.write_text(netlist.resize(text, devices, CELL, PORTS, lengths=device_lengths))
        return path

    # one run a length and case, one folder each
    def run(job):
        group, length, (column, bench, corner, supply, figure) = job
        where = folder / "runs" / f"{group}_l{round(length * 1000)}_{column}"
        usage = []
        figures = benches.evaluate(bench, [sized(group, length)], dict(corners[corner], vdd=supply), where,
                                   usage=usage)
        return group, length, column, figures[figure], sum(usage)

    # the swept group over its lengths, then every other group at the probe lengths
    jobs = [(SWEPT, length, case) for length in LENGTHS for case in CASES]
    jobs += [(group, length, case) for group in groups if group != SWEPT for length in PROBED for case in CASES]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run, jobs))
    wall = time.monotonic() - start

    # table by length
    table, probes = {}, {}
    for group, length, column, value, _ in results:
        if group == SWEPT:
            table.setdefault(f"{length:.2f}", {})[column] = round(value, 3)
        else:
            probes.setdefault(group, {}).setdefault(f"{length:.2f}", {})[column] = round(value, 3)
    for length, row in table.items():
        print(f"{SWEPT} L {length} um: " + ", ".join(f"{column} {value:g}" for column, value in row.items()))
    for group, rows in probes.items():
        for length, row in rows.items():
            print(f"{group} L {length} um: " + ", ".join(f"{column} {value:g}" for column, value in row.items()))
    best = max(table, key=lambda length: table[length]["rsnm_low"])
    cpu = sum(item[4] for item in results)
    print(f"best RSNM at sf_125 and 1.08 V: {table[best]['rsnm_low']:.1f} mV at L {best} um "
          f"({'reaches' if table[best]['rsnm_low'] >= GUARD_MV else 'misses'} the {GUARD_MV:g} mV guard); "
          f"{len(results)} runs, {cpu:.0f} CPU s in {wall:.0f} s")
    Path(args.out).write_text(json.dumps(dict(
        generator="study/length_sweep.py", swept=SWEPT, widths=widths, lengths=LENGTHS,
        cases=[dict(zip(("column", "bench", "corner", "vdd", "figure"), case)) for case in CASES],
        table=table, probed=PROBED, probes=probes, best_length=float(best), best_rsnm_low_mv=table[best]["rsnm_low"],
        runs=len(results), cpu_s=round(cpu, 1), wall_s=round(wall, 1)), indent=1) + "\n")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()

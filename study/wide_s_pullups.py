#!/usr/bin/env python3
"""Planted fault wide_s_pullups against the bench rows"""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hoist import measures  # noqa: E402

RUNS = Path("build/study/wide_s_pullups")
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"
CONFIG = ROOT / "signoff" / "rhsp16t.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# corners and supplies of the drive table, with the gate drives that P2 and P6 see there
DRIVES = [("ss", -55, 1.2), ("tt", 27, 1.2), ("fs", 125, 1.32), ("ff", 125, 1.32)]
GATE_DRIVES = (0.12, 0.28)

DRIVE_DECK = """* sg13_lv_pmos drive at a low gate voltage
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
vs s 0 {vdd}
vd d 0 {drain}
vg g 0 0
xp d g s s sg13_lv_pmos w={width}u l=0.13u ng=1 m=1
.control
dc vg 0 {vdd} 0.01
let id = abs(i(vd))
meas dc full find id at=0
{lows}
.endc
.end
"""


def table(header, lines):
    print(f"| {' | '.join(header)} |")
    print("|---" * len(header) + "|")
    for line in lines:
        print(f"| {' | '.join(line)} |")
    print()


def bench_folders(clone, name, bench):
    return {folder.name: folder for folder in sorted((clone / RUNS / name / "spec" / bench).glob("*")) if folder.is_dir()}


def split_trip(folder):
    """Write trips (V) of the Q/QB and the S1/S0 crossing, the S level at the crossing and the S0 hold level."""
    columns = measures.load_table(folder / "wwtv.dat", 10, least_rows=100)
    time, supply, wwl = columns[0], columns[1][0], columns[2]
    q, qb, s1, s0 = (np.asarray(values) for values in columns[3:7])
    storage = measures._first_flip(time, q - qb, 1)
    inner = measures._first_flip(time, s1 - s0, 1)
    return {"storage": supply - np.interp(storage, time, wwl), "inner": supply - np.interp(inner, time, wwl),
            "level": float(np.interp(inner, time, s1)), "hold": float(s0[0]), "supply": supply}


def printed(folder, name):
    found = re.search(rf"^{name} = (\S+)", (folder / "post.log").read_text(), re.M)
    return float(found[1]) if found else None


def supply_tables(good, faulted):
    """Both write trips of the stored 1 at every corner and supply."""
    print("wide_s_pullups: write trips at every corner and supply (stored 1)", flush=True)
    pairs = []
    for where, folder in bench_folders(good, "supply", "wwtv").items():
        pairs.append((where, split_trip(folder), split_trip(bench_folders(faulted, "supply", "wwtv")[where]),
                      printed(folder, "wwtv_mv"), printed(faulted / RUNS / "supply" / "spec" / "wwtv" / where, "wwtv_mv")))
    lines = []
    for where, before, after, figure, figure_after in pairs:
        lines.append([where.replace("_vdd_", " "), f"{figure:.2f}", f"{figure_after:.2f}", f"{figure_after - figure:+.2f}",
                      f"{1e3 * before['storage']:.1f}", f"{1e3 * after['storage']:.1f}",
                      f"{1e3 * before['inner']:.1f}", f"{1e3 * after['inner']:.1f}",
                      f"{1e3 * (before['supply'] - before['level']):.0f}", f"{1e3 * before['hold']:.0f}",
                      f"{1e3 * after['hold']:.0f}"])
    table(["corner and supply", "WWTV good (mV)", "WWTV faulted (mV)", "difference (mV)", "Q/QB trip good (mV)",
           "Q/QB trip faulted (mV)", "S1/S0 trip good (mV)", "S1/S0 trip faulted (mV)", "VDD - S at the crossing (mV)",
           "S0 hold good (mV)", "S0 hold faulted (mV)"], lines)


def sample_tables(good, faulted):
    """Paired Monte Carlo samples of the WWTV bench."""
    print("wide_s_pullups: Monte Carlo samples, paired by seed", flush=True)
    lines, failed = [], []
    for name in ("samples_1.2", "samples_1.08"):
        figures = {}
        for label, clone in (("good", good), ("faulted", faulted)):
            for where, folder in bench_folders(clone, name, "wwtv").items():
                if "_sample_" not in where:
                    continue
                place, seed = where.rsplit("_sample_", 1)
                value = printed(folder, "wwtv_mv")
                if value is None:
                    failed.append(f"{label} {place} seed {seed}: {(folder / 'post.log').read_text().strip()}")
                    continue
                figures.setdefault(place, {}).setdefault(label, {})[int(seed)] = value
        for place, both in sorted(figures.items()):
            seeds = sorted(both["good"].keys() & both["faulted"].keys())
            before = np.array([both["good"][seed] for seed in seeds])
            after = np.array([both["faulted"][seed] for seed in seeds])
            worst = seeds[int(np.argmin(before))]
            lines.append([place.replace("_vdd_", " "), f"{len(seeds)}", f"{worst}", f"{before.min():.2f}",
                          f"{both['faulted'][worst]:.2f}", f"{after.min():.2f}", f"{(after - before).min():+.2f}",
                          f"{(after - before).max():+.2f}", f"{before.mean() - 3 * before.std(ddof=1):.2f}",
                          f"{after.mean() - 3 * after.std(ddof=1):.2f}"])
    table(["corner and supply", "paired samples", "worst seed", "worst good (mV)", "faulted at that seed (mV)",
           "worst faulted (mV)", "least difference (mV)", "greatest difference (mV)", "good mean - 3 sigma (mV)",
           "faulted mean - 3 sigma (mV)"], lines)
    for line in failed:
        print(f"wide_s_pullups: no figure from {line}")
    if failed:
        print()


def row_values(clone):
    found = {}
    with open(clone / RUNS / "benches" / "spec" / "values.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            found.setdefault(entry["row"], {}).setdefault(entry["where"], []).append(float(entry["value"]))
    return found


def bench_tables(good, faulted):
    """Every other bench row, judged as signoff judges it, good against faulted."""
    print("wide_s_pullups: the other bench rows", flush=True)
    rows = {}
    for path in (LIMITS, CONFIG):
        with open(path, "rb") as handle:
            rows.update({row["name"]: row for row in tomllib.load(handle).get("spec", [])})
    before, after = row_values(good), row_values(faulted)
    lines = []
    for name, places in before.items():
        row = rows.get(name, {})
        pick = min if "min" in row else max
        changes = [pick(after[name][where]) - pick(values) for where, values in places.items() if where in after[name]]
        worst_before = pick(value for values in places.values() for value in values)
        worst_after = pick(value for values in after[name].values() for value in values)
        bound = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}" if "max" in row else "none"
        change = max(changes, key=abs)
        shown = f"{change:+.3g}" if abs(change) > 1e-4 * abs(worst_before) else "none"
        lines.append([name + " (stretch)" * bool(row.get("stretch")), f"{len(changes)}", f"{worst_before:.4g}",
                      f"{worst_after:.4g}", shown, bound, row.get("unit", "")])
    table(["row", "points", "worst good", "worst faulted", "largest change at a point", "bound", "unit"], lines)


def drive_table(folder):
    """Current of sg13_lv_pmos at the gate drives of the trip, against its current fully on."""
    print("wide_s_pullups: sg13_lv_pmos current at a low gate drive", flush=True)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]))
    lines = []
    for process, temp, supply in DRIVES:
        figures = []
        for width in (0.15, 0.45):
            lows = "\n".join(f"meas dc low{index} find id at={supply - drive:.4f}"
                             for index, drive in enumerate(GATE_DRIVES))
            deck = folder / f"drive_{process}_{temp}_{supply:g}_{width:g}.sp"
            deck.write_text(DRIVE_DECK.format(process=process, temp=temp, vdd=supply, drain=supply - 0.1,
                                              width=width, lows=lows))
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True,
                                    text=True)
            values = dict(re.findall(r"^(full|low\d)\s+=\s+(\S+)", result.stdout, re.M))
            if result.returncode or len(values) != 1 + len(GATE_DRIVES):
                raise SystemExit(f"wide_s_pullups: {deck} gave no currents:\n{result.stdout[-800:]}{result.stderr[-800:]}")
            figures.append({key: float(value) for key, value in values.items()})
        narrow, wide = figures
        lines.append([f"{process}_{'m55' if temp < 0 else temp} {supply:g} V", f"{1e6 * wide['full']:.1f}"]
                     + [f"{1e9 * wide[f'low{index}']:.3g}" for index in range(len(GATE_DRIVES))]
                     + [f"{1e9 * (wide[f'low{index}'] - narrow[f'low{index}']):.3g}" for index in range(len(GATE_DRIVES))])
    table(["corner and supply", "0.45 um fully on (uA)"]
          + [f"0.45 um at {1e3 * drive:.0f} mV (nA)" for drive in GATE_DRIVES]
          + [f"added by widening at {1e3 * drive:.0f} mV (nA)" for drive in GATE_DRIVES], lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--good", required=True, type=Path, help="built clone without the fault")
    parser.add_argument("--faulted", required=True, type=Path, help="built clone with tests/faults/wide_s_pullups.patch")
    parser.add_argument("--skip", default="", help="some of supply, samples, benches and drive, with commas between them")
    args = parser.parse_args(argv)
    skipped = set(filter(None, args.skip.split(",")))

    # check that both clones hold the runs
    for clone in (args.good, args.faulted):
        if not (clone / RUNS).is_dir():
            print(f"wide_s_pullups: {clone / RUNS} missing; run the signoff sims of study/wide_s_pullups.md first",
                  file=sys.stderr)
            return 1

    print(f"wide_s_pullups: good {args.good.resolve()}, faulted {args.faulted.resolve()}\n", flush=True)
    if "supply" not in skipped:
        supply_tables(args.good, args.faulted)
    if "samples" not in skipped:
        sample_tables(args.good, args.faulted)
    if "benches" not in skipped:
        bench_tables(args.good, args.faulted)
    if "drive" not in skipped:
        drive_table(args.faulted / RUNS / "drive")
    return 0


if __name__ == "__main__":
    sys.exit(main())

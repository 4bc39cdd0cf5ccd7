# Search benchmark: NSGA-II against random draws

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hoist import cli, ngspice, search  # noqa: E402

# Guarded RSNM, WWTV and hold bounds, and an area of 60 um2, as least objectives
REFERENCE = (-165.0, -275.0, 0.9, 60.0)


def hypervolume(rows, reference=REFERENCE):
    """pymoo's hypervolume of the rows that lie inside the reference point."""
    from pymoo.indicators.hv import HV

    reference = np.asarray(reference, dtype=float)
    rows = np.asarray(rows, dtype=float).reshape(-1, len(reference))
    inside = rows[np.all(rows < reference, axis=1)]
    return float(HV(ref_point=reference)(inside)) if len(inside) else 0.0


def load_points(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise search.SearchError(f"{path}: no points of this run") from None
    except json.JSONDecodeError:
        raise search.SearchError(f"{path}: garbled points file") from None
    if data.get("stopped"):
        raise search.SearchError(f"{path}: the run stopped early ({data['stopped']})")
    return data


def feasible_objectives(evaluated, record, corners):
    """Objectives of the feasible points, judged at the first screening set from the record."""
    screening = search.screening_set(search.Settings(), corners)
    rows, missing = [], 0
    for widths in dict.fromkeys(tuple(widths) for _, widths in evaluated):
        drawing = record.get(search.entry_key(widths, search.DRAWING, search.DRAWING))
        keys = [search.entry_key(widths, bench, corner) for bench, names in screening.items() for corner in names]
        if drawing is None or (drawing["error"] is None and any(record.get(key) is None for key in keys)):
            missing += 1
            continue
        entries = {key: record.get(key) for key in keys} if drawing["error"] is None else {}
        judgement = search.screen(drawing, entries)
        if judgement.feasible:
            rows.append(judgement.objectives(None))
    if missing:
        raise search.SearchError(f"{missing} points lack screening entries in {record.path}")
    return rows


def sizing_timing(path, run):
    import tomllib

    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise search.SearchError(f"{path}: no timing of run {run} ({error})") from None
    if data.get("run") != run:
        raise search.SearchError(f"{path}: sizing of run {data.get('run')}, not {run}")
    return {key: data[key] for key in ("runs", "cpu_s", "wall_s", "jobs")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="NSGA-II against random draws at the same budget and seed.")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--population", type=int, default=16)
    parser.add_argument("--generations", type=int, default=12)
    parser.add_argument("--jobs", type=int, default=None, help="jobs of the random run (default: every core)")
    parser.add_argument("--folder", default=str(search.FOLDER))
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    budget = f"seed{args.seed}-p{args.population}-g{args.generations}"
    try:
        # run the random draws once, in the same record
        random_points = folder / "runs" / f"random-{budget}" / "points.json"
        if not random_points.exists():
            print(f"benchmark: running random-{budget}", flush=True)
            options = ["search", "rhsp16t", "--method", "random", "--seed", str(args.seed), "--population",
                       str(args.population), "--generations", str(args.generations), "--folder", str(folder)]
            if args.jobs:
                options += ["--jobs", str(args.jobs)]
            if cli.main(options) not in (0, 3):
                raise search.SearchError(f"the random run random-{budget} failed")

        cell = search.Cell.load()
        corners = list(ngspice.load_corners(search.LIMITS))
        record = search.open_record(folder / "record.jsonl", cell)
        results = {}
        for method in ("nsga2", "random"):
            data = load_points(folder / "runs" / f"{method}-{budget}" / "points.json")
            rows = feasible_objectives(data["evaluated"], record, corners)
            results[method] = dict(data, feasible=len(rows), hypervolume=hypervolume(rows))

        # a replayed run ran nothing, so its timing is the one its sizing file kept
        if results["nsga2"]["runs"] == 0:
            results["nsga2"].update(sizing_timing(search.SIZING, f"nsga2-{budget}"))
    except search.SearchError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1

    # print the comparison
    print(f"reference point {REFERENCE} (RSNM and WWTV negated, mV; hold nW; area um2)")
    print("| method | run | evaluations | distinct | feasible | hypervolume | runs | CPU s | wall s | CPU/wall |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for method, result in results.items():
        distinct = len({tuple(widths) for _, widths in result["evaluated"]})
        ratio = result["cpu_s"] / result["wall_s"] if result["wall_s"] else float("nan")
        print(f"| {method} | {result['name']} | {len(result['evaluated'])} | {distinct} | {result['feasible']} | "
              f"{result['hypervolume']:.6g} | {result['runs']} | {result['cpu_s']:.0f} | {result['wall_s']:.0f} | "
              f"{ratio:.2f} on {result['jobs']} jobs |")
    if results["random"]["hypervolume"] > 0:
        print(f"hypervolume ratio NSGA-II / random = "
              f"{results['nsga2']['hypervolume'] / results['random']['hypervolume']:.3f}")
    else:
        print("hypervolume ratio: random draws have an empty feasible front")
    return 0


if __name__ == "__main__":
    sys.exit(main())

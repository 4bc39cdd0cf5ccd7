#!/usr/bin/env python3
"""Supply crossings of the bitcell benches"""

import argparse
import csv
import hashlib
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from contextlib import contextmanager
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/rhsp16t.toml"
LIMITS = "signoff/rhsp16t.limits.toml"
PASSIVE_CONFIG = "study/crossings/rhsp16t_passive.toml"
LAYOUT = "build/gds/rhsp16t.gds"
SCHEMATIC = "build/netlist/rhsp16t.spice"
OUT = ROOT / "build" / "study" / "crossings"

BENCHES = ("hold", "rsnm", "wwtv", "seu", "seu_access", "rsnm_mc")
SUPPLIES = (1.08, 1.32)
PASSIVE_SUPPLIES = (1.08, 1.2, 1.32)

# start the longest runs first, so that the short ones fill in at the end
ORDER = {"rsnm_mc": 0, "seu_access": 1, "seu": 2, "wwtv": 3, "rsnm": 4, "hold": 5}


@dataclass
class Run:
    bench: str
    corner: dict
    vdd: float
    config: str
    rows: list
    samples: bool = False
    seconds: float = 0.0
    exit: int = None
    figures: dict = field(default_factory=dict)
    checked: list = field(default_factory=list)
    value: float = None
    unit: str = ""
    bound: str = ""
    status: str = ""
    mean: float = None
    sigma: float = None
    layout: str = ""
    fault: str = ""

    @property
    def source(self):
        return "rsnm" if self.samples else self.bench

    @property
    def figure(self):
        return self.rows[0]["figure"].split(".")[1] if self.rows else FIGURES[self.source][0]

    @property
    def folder(self):
        return OUT / "runs" / self.bench / f"{self.corner['name']}_{self.vdd:g}"

    def line(self):
        place = f"{self.bench:<8} {self.corner['name']:<11} {self.vdd:.2f} V"
        if self.fault:
            return f"{place}  FAILED: {self.fault}"
        value = f"{self.value:.5g} {self.unit}".strip()
        if self.samples:
            value += f" (mean {self.mean:.5g}, sigma {self.sigma:.3g})"
        names = ", ".join(row["name"] + " stretch" * bool(row.get("stretch")) for row in self.rows)
        judged = f"{self.bound} ({names}), {self.status}" if self.rows else "no row at this corner"
        return f"{place}  {self.figure} {value}, {judged}"

    def record(self):
        return {
            "bench": self.bench, "corner": self.corner["name"], "process": self.corner["process"],
            "temp": self.corner["temp"], "res": self.corner.get("res", "typ"), "cap": self.corner.get("cap", "typ"),
            "vdd": self.vdd, "config": self.config, "figure": self.figure, "value": self.value, "unit": self.unit,
            "statistic": "3sigma" if self.samples else None, "mean": self.mean, "sigma": self.sigma,
            "rows": [row["name"] for row in self.rows], "bound": self.bound, "status": self.status or None,
            "min": self.rows[0].get("min") if self.rows else None, "max": self.rows[0].get("max") if self.rows else None,
            "row_results": self.checked, "figures": self.figures, "seconds": round(self.seconds, 1),
            "exit": self.exit, "fault": self.fault or None, "layout_sha256": self.layout, "out": str(self.folder.relative_to(ROOT)),
        }


# signoff sims still running, stopped on a kill
RUNNING = set()

# name the figure of a bench where no row judges it
FIGURES = {"hold": ("hold_power_nw", "nW"), "rsnm": ("rsnm_mv", "mV"), "wwtv": ("wwtv_mv", "mV"), "seu": ("qcrit_fc", "fC"),
           "seu_access": ("upsets", "")}


class Slots:
    """Cores in use. A sampled run counts twice, because signoff runs two of its samples side by side."""

    def __init__(self, count):
        self.free = count
        self.changed = threading.Condition()

    @contextmanager
    def held(self, weight):
        with self.changed:
            self.changed.wait_for(lambda: self.free >= weight)
            self.free -= weight
        try:
            yield
        finally:
            with self.changed:
                self.free += weight
                self.changed.notify_all()


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def typical(corners):
    plain = [corner for corner in corners if corner["process"] == "tt"
             and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt"))]
    return (plain or corners)[0]["name"]


def applying(rows, bench, corner, samples, corners):
    """The rows of a bench that name this corner, or name none (a sampled row then runs at the typical corner)."""
    found = []
    for row in rows:
        if row["figure"].split(".")[0] != bench or bool(row.get("samples")) != samples:
            continue
        named = row.get("corners") or ([typical(corners)] if samples else None)
        if named is None or corner in named:
            found.append(row)
    return found


def plan(args):
    limits, passive = load(LIMITS), load(PASSIVE_CONFIG)
    rows, corners = limits["spec"], limits["corner"]
    extra = passive.get("corner", [])
    wanted = set(args.corners.split(",")) if args.corners else None
    benches = args.benches.split(",") if args.benches else BENCHES
    if unknown := [name for name in benches if name not in BENCHES]:
        raise SystemExit(f"crossings: no bench {', '.join(unknown)}; there are {', '.join(BENCHES)}")
    known = {corner["name"] for corner in corners + extra}
    if wanted and (unknown := wanted - known):
        raise SystemExit(f"crossings: no corner {', '.join(sorted(unknown))}; there are {', '.join(sorted(known))}")

    runs = []
    groups = [(corners, CONFIG, SUPPLIES), (extra, PASSIVE_CONFIG, PASSIVE_SUPPLIES)]
    for bench in benches:
        samples = bench == "rsnm_mc"
        source = "rsnm" if samples else bench
        for group, config, supplies in groups:
            for corner in group:
                if wanted and corner["name"] not in wanted:
                    continue
                chosen = applying(rows, source, corner["name"], samples, corners)

                # skip Monte Carlo where no sampled row runs
                if samples and not chosen:
                    continue
                runs += [Run(bench, corner, vdd, config, chosen, samples) for vdd in supplies]
    return sorted(runs, key=lambda run: ORDER[run.bench])


def parse(run, text):
    """Take the figures and the row verdicts from the printed output and values.csv."""
    label = f"{run.source} {run.corner['name']} vdd={run.vdd:g}" + " mismatch" * run.samples
    summary = next((line.split(": ", 1)[1] for line in text.splitlines() if line.startswith(label + ": ")), None)
    if summary is None:
        return f"no line for {label} in the output"
    # A name printed more than once with different values comes as a range (seu prints qcrit_pair_fc for each pair).
    number = r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
    for name, value in re.findall(rf"(\w+)=({number})(?=,|$)", summary):
        run.figures[name] = float(value)
    for name, least, greatest in re.findall(rf"(\w+)=({number})\.\.({number})", summary):
        run.figures[name] = [float(least), float(greatest)]
    if not re.search(rf"(?:^|, ){run.figure}=(?!none)", summary):
        return summary

    # take signoff's verdict on each row
    verdicts = {}
    for name, status, rest in re.findall(r"(?m)^row (\S+), ([^:]+): (.*)$", text):
        found = re.match(rf"({number}) ?(\S*) \(([^)]*)\)", rest)
        verdicts[name] = (status, rest, found)
    for index, row in enumerate(run.rows):
        status, rest, found = verdicts.get(row["name"], ("not run", "", None))
        run.checked.append({"row": row["name"], "status": status, "text": rest})
        if not found:
            return f"row {row['name']}, {status}: {rest}"

        # the first row names the bench's figure; a second row may judge another figure of the bench
        if index == 0:
            run.value, run.unit, run.bound = float(found[1]), found[2], found[3]
    run.status = "missed" if any(one["status"] == "missed" for one in run.checked) else run.checked[0]["status"] if run.checked else ""
    if not run.rows:
        run.value, run.unit = run.figures[run.figure], FIGURES[run.source][1]

    # recover mean and sigma from the ends of the 3 sigma band
    if run.samples:
        with open(run.folder / "spec" / "values.csv", newline="") as handle:
            band = sorted(float(entry["value"]) for entry in csv.DictReader(handle) if entry["row"] == run.rows[0]["name"])
        run.mean, run.sigma = (band[0] + band[-1]) / 2, (band[-1] - band[0]) / 6
    return ""


def simulate(run, slots, jobs):
    command = ["signoff", "sim", run.config, run.source, "--corner", run.corner["name"], "-j", "1",
               "--at", f"vdd={run.vdd:g}", "--out", str(run.folder.relative_to(ROOT))]
    if not run.samples:
        command += ["--samples", "0"]
    run.folder.mkdir(parents=True, exist_ok=True)
    with slots.held(min(2, jobs) if run.samples else 1):
        start, run.layout = time.monotonic(), digest(LAYOUT)
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        RUNNING.add(process)
        stdout, stderr = process.communicate()
        RUNNING.discard(process)
        run.seconds, after = time.monotonic() - start, digest(LAYOUT)
    run.exit = process.returncode
    (run.folder.parent / f"{run.folder.name}.out").write_text(" ".join(command) + "\n" + stdout + stderr)

    # treat exit 1 as a missed row and any other exit as a broken run
    if process.returncode not in (0, 1):
        last = (stdout + stderr).strip().splitlines()
        run.fault = f"signoff exited {process.returncode}: {last[-1] if last else 'no output'}"
    else:
        try:
            run.fault = parse(run, stdout)
        except (ValueError, KeyError, IndexError, OSError) as error:
            run.fault = f"unreadable output: {error!r}"

    # The build folder is shared, so a layout rebuilt by someone else mid-run voids the run.
    if after != run.layout:
        run.fault = f"{LAYOUT} changed during the run"
    return run


def digest(path):
    file = ROOT / path
    return hashlib.sha256(file.read_bytes()).hexdigest() if file.exists() else ""


def fingerprint(path):
    file = ROOT / path
    if not file.exists():
        return None
    return {"path": path, "sha256": digest(path),
            "modified": datetime.fromtimestamp(file.stat().st_mtime, timezone.utc).isoformat(timespec="seconds")}


def write_summary(runs, args, started, elapsed, complete):
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    summary = {
        "netlist": "extracted", "commit": commit, "layout": fingerprint(LAYOUT), "schematic": fingerprint(SCHEMATIC),
        "started": started, "seconds": round(elapsed, 1), "jobs": args.jobs, "complete": complete,
        "failed": sum(bool(run.fault) for run in runs if run.exit is not None),
        "missed": sum(run.status == "missed" for run in runs),
        "runs": [run.record() for run in runs if run.exit is not None],
    }
    (OUT / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")


def table(heading, columns, lines):
    print(f"| {' | '.join(heading + columns)} |")
    print("|---" * (len(heading) + len(columns)) + "|")
    for line in lines:
        print(f"| {' | '.join(line)} |")
    print()


def tables(path):
    """Print the tables of study/crossings.md from a summary."""
    summary = json.loads(Path(path).read_text())
    found = {(run["bench"], run["corner"], run["vdd"]): run for run in summary["runs"]}
    limits, passive = load(LIMITS)["corner"], load(PASSIVE_CONFIG).get("corner", [])
    formats = {"rsnm": ".1f", "wwtv": ".1f", "hold": ".3g", "seu": ".4g", "seu_access": ".0f"}

    def cell(bench, corner, vdd, figure=None):
        run = found.get((bench, corner, vdd))
        if not run:
            return ""
        if run["fault"]:
            return "failed"
        value = run["figures"].get(figure) if figure else run["value"]
        value = min(value) if isinstance(value, list) else value
        return "" if value is None else f"{value:{formats[bench]}}"

    def grid(corners, columns, supplies):
        return [[corner["name"]] + [cell(bench, corner["name"], vdd, figure) for bench, figure, *_ in columns for vdd in supplies]
                for corner in corners]

    def names(columns, supplies):
        return [f"{words} at {vdd:g} V ({unit})" for _, _, words, unit in columns for vdd in supplies]

    print(f"Layout sha256 {summary['layout']['sha256'][:12]}, commit {summary['commit'][:7]}, "
          f"{len(summary['runs'])} runs in {summary['seconds']:.0f} s at --jobs {summary['jobs']}.\n")
    margins = [("rsnm", None, "RSNM", "mV"), ("wwtv", None, "WWTV", "mV")]
    table(["corner"], names(margins, SUPPLIES), grid(limits, margins, SUPPLIES))
    holds = [("hold", None, "hold power", "nW")]
    table(["corner"], names(holds, SUPPLIES), grid(limits, holds, SUPPLIES))
    strikes = [("seu", "qcrit_fc", "single Qcrit", "fC"), ("seu", "qcrit_pair_fc", "pair Qcrit", "fC")]
    table(["corner"], names(strikes, SUPPLIES), grid(limits, strikes, SUPPLIES))
    accesses = [("seu_access", "upsets", "after-access upsets", "of 24 cases")]
    table(["corner"], names(accesses, SUPPLIES), grid(limits, accesses, SUPPLIES))
    sampled = [run for run in summary["runs"] if run["bench"] == "rsnm_mc" and not run["fault"]]
    table(["corner", "supply (V)"], ["mean (mV)", "sigma (mV)", "mean - 3 sigma (mV)"],
          [[run["corner"], f"{run['vdd']:g}", f"{run['mean']:.1f}", f"{run['sigma']:.2f}", f"{run['value']:.1f}"] for run in sampled])
    crossed = margins + holds + strikes + accesses
    lines = [[corner["name"], f"{vdd:g}"] + [cell(bench, corner["name"], vdd, figure) for bench, figure, *_ in crossed]
             for corner in passive for vdd in PASSIVE_SUPPLIES]
    table(["corner", "supply (V)"], [f"{words} ({unit})" for _, _, words, unit in crossed], lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="signoff sims at once (default 2)")
    parser.add_argument("--benches", help=f"some of {','.join(BENCHES)} (default all)")
    parser.add_argument("--corners", help="some corners, with commas between them (default all, passive ones included)")
    parser.add_argument("--table", nargs="?", const=str(OUT / "summary.json"), metavar="SUMMARY",
                        help="print the tables of study/crossings.md from a summary, and run nothing")
    args = parser.parse_args(argv)
    if args.table:
        tables(args.table)
        return 0
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")

    # check that the cell is built and current
    missing = [path for path in (LAYOUT, SCHEMATIC, ".venv/bin/python") if not (ROOT / path).exists()]
    if missing:
        print(f"crossings: {', '.join(missing)} missing; run make venv netlist layout first", file=sys.stderr)
        return 1
    stale = subprocess.run(["make", "-q", "netlist", "layout"], cwd=ROOT, capture_output=True).returncode
    if stale:
        print("crossings: warning: the netlist or layout is older than its sources (make -q netlist layout)", flush=True)

    # Clear the runs of an earlier study, so that no old folder is read as this one's.
    runs = plan(args)
    shutil.rmtree(OUT / "runs", ignore_errors=True)
    OUT.mkdir(parents=True, exist_ok=True)
    print(f"crossings: {len(runs)} signoff sims on the extracted cell, {args.jobs} at a time", flush=True)

    # Pass a kill on to the sims and exit, so that the summary of the runs so far is still written.
    def stop(number, frame):
        for process in list(RUNNING):
            process.terminate()
        sys.exit(128 + number)

    signal.signal(signal.SIGTERM, stop)

    # run every point, printing each as it ends
    started = datetime.now(timezone.utc).isoformat(timespec="seconds")
    start, slots, complete = time.monotonic(), Slots(args.jobs), False
    pool = ThreadPoolExecutor(max_workers=args.jobs)
    try:
        futures = [pool.submit(simulate, run, slots, args.jobs) for run in runs]
        for count, future in enumerate(as_completed(futures), 1):
            run = future.result()
            print(f"[{count}/{len(runs)}] {run.line()}  ({run.seconds:.1f} s)", flush=True)
        complete = True
    finally:
        pool.shutdown(wait=complete, cancel_futures=True)
        write_summary(runs, args, started, time.monotonic() - start, complete)

    # print the results in order, and the time of each bench
    print("\ncrossings: results")
    for run in sorted(runs, key=lambda run: (BENCHES.index(run.bench), runs.index(run))):
        print("  " + run.line())
    print("\ncrossings: seconds per run")
    for bench in BENCHES:
        times = [run.seconds for run in runs if run.bench == bench]
        if times:
            print(f"  {bench:<8} {len(times):3d} runs, {min(times):6.1f} to {max(times):6.1f} s, {sum(times):7.1f} s in all")

    failed = [run for run in runs if run.fault]
    missed = [run for run in runs if run.status == "missed"]
    layouts = {run.layout for run in runs if run.layout}
    if len(layouts) > 1:
        print(f"crossings: {LAYOUT} changed during the study ({len(layouts)} versions); run it again", file=sys.stderr)
    print(f"\ncrossings: {len(runs)} runs in {time.monotonic() - start:.0f} s, {len(missed)} missed a row, "
          f"{len(failed)} failed; summary in {(OUT / 'summary.json').relative_to(ROOT)}")
    for run in failed:
        print(f"crossings: failed: {run.bench} {run.corner['name']} {run.vdd:g} V, see {run.folder.relative_to(ROOT)}.out",
              file=sys.stderr)
    return 1 if failed or len(layouts) > 1 else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Supply crossings of the cell, sense amplifier and array benches"""

import argparse
import csv
import hashlib
import json
import os
import re
import resource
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
OUT = ROOT / "build" / "study" / "crossings"

SUPPLIES = (1.08, 1.32)
PASSIVE_SUPPLIES = (1.08, 1.2, 1.32)
PATTERN_CORNERS = ("tt_27", "ss_m55", "ff_125", "sf_125", "fs_m55")


@dataclass(frozen=True)
class Bench:
    source: str
    figure: str
    unit: str = ""
    samples: bool = False
    corners: tuple = ()
    seconds: float = 1.0


@dataclass(frozen=True)
class Block:
    name: str
    benches: dict
    # judge every row of a bench at every corner it runs, where a row names corners only to save CI time
    everywhere: bool = False

    @property
    def config(self):
        return f"signoff/{self.name}.toml"

    @property
    def limits(self):
        return f"signoff/{self.name}.limits.toml"

    @property
    def passive(self):
        return f"study/crossings/{self.name}_passive.toml"

    @property
    def layout(self):
        return f"build/gds/{self.name}.gds"

    @property
    def schematic(self):
        return f"build/netlist/{self.name}.spice"


# Benches in the order of the printed results. Seconds is the rough time of one run, to start the longest first.
BLOCKS = {
    "rhsp16t": Block("rhsp16t", {
        "hold": Bench("hold", "hold_power_nw", "nW", seconds=3),
        "rsnm": Bench("rsnm", "rsnm_mv", "mV", seconds=4),
        "wwtv": Bench("wwtv", "wwtv_mv", "mV", seconds=5),
        "seu": Bench("seu", "qcrit_fc", "fC", seconds=40),
        "seu_access": Bench("seu_access", "upsets", seconds=60),
        "rsnm_mc": Bench("rsnm", "rsnm_mv", "mV", samples=True, seconds=80),
    }),
    "sense_amp": Block("sense_amp", {
        "offset": Bench("offset", "offset_mv", "mV", samples=True, corners=PATTERN_CORNERS, seconds=60),
        "resolve": Bench("resolve", "delay_ps", "ps", seconds=2),
    }, everywhere=True),
    "sram8x8": Block("sram8x8", {
        "pattern": Bench("pattern", "bit_errors", corners=PATTERN_CORNERS, seconds=250),
        "column_read": Bench("column_read", "bit_errors", corners=PATTERN_CORNERS, seconds=20),
    }, everywhere=True),
}


@dataclass
class Run:
    block: Block
    bench: str
    corner: dict
    vdd: float
    config: str
    rows: list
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
    def spec(self):
        return self.block.benches[self.bench]

    @property
    def samples(self):
        return self.spec.samples

    @property
    def source(self):
        return self.spec.source

    @property
    def figure(self):
        return self.rows[0]["figure"].split(".")[1] if self.rows else self.spec.figure

    @property
    def folder(self):
        return OUT / self.block.name / "runs" / self.bench / f"{self.corner['name']}_{self.vdd:g}"

    def line(self):
        place = f"{self.bench:<10} {self.corner['name']:<11} {self.vdd:.2f} V"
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
            "block": self.block.name, "bench": self.bench, "corner": self.corner["name"],
            "process": self.corner["process"], "temp": self.corner["temp"], "res": self.corner.get("res", "typ"),
            "cap": self.corner.get("cap", "typ"), "vdd": self.vdd, "config": self.config, "figure": self.figure,
            "value": self.value, "unit": self.unit, "statistic": "3sigma" if self.samples else None,
            "mean": self.mean, "sigma": self.sigma, "rows": [row["name"] for row in self.rows], "bound": self.bound,
            "status": self.status or None, "min": self.rows[0].get("min") if self.rows else None,
            "max": self.rows[0].get("max") if self.rows else None, "row_results": self.checked,
            "figures": self.figures, "seconds": round(self.seconds, 1), "exit": self.exit, "fault": self.fault or None,
            "layout_sha256": self.layout, "out": str(self.folder.relative_to(ROOT)),
        }


# signoff sims still running, stopped on a kill
RUNNING = set()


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


def applying(block, bench, corner, corners):
    """The rows that judge a bench at a corner.

    In a block judged everywhere that is every row of the bench. Otherwise it is the rows that name the corner or
    name none, and a sampled row that names none runs at the typical corner only, as signoff runs it.
    """
    spec = block.benches[bench]
    rows = [row for row in load(block.limits)["spec"]
            if row["figure"].split(".")[0] == spec.source and bool(row.get("samples")) == spec.samples]
    if block.everywhere:
        return rows
    found = []
    for row in rows:
        named = row.get("corners") or ([typical(corners)] if spec.samples else None)
        if named is None or corner in named:
            found.append(row)
    return found


def plan(block, benches=None, wanted=None):
    corners = load(block.limits)["corner"]
    extra = load(block.passive).get("corner", [])
    benches = benches or list(block.benches)
    if unknown := [name for name in benches if name not in block.benches]:
        raise SystemExit(f"crossings: {block.name} has no bench {', '.join(unknown)}; "
                         f"there are {', '.join(block.benches)}")
    known = {corner["name"] for corner in corners + extra}
    if wanted and (unknown := set(wanted) - known):
        raise SystemExit(f"crossings: no corner {', '.join(sorted(unknown))}; there are {', '.join(sorted(known))}")

    runs = []
    for bench in benches:
        spec = block.benches[bench]
        groups = [([corner for corner in corners if not spec.corners or corner["name"] in spec.corners],
                   block.config, SUPPLIES), (extra, block.passive, PASSIVE_SUPPLIES)]
        for group, config, supplies in groups:
            for corner in group:
                if wanted and corner["name"] not in wanted:
                    continue
                chosen = applying(block, bench, corner["name"], corners)

                # skip Monte Carlo where no sampled row runs
                if spec.samples and not chosen:
                    continue
                runs += [Run(block, bench, corner, vdd, config, chosen) for vdd in supplies]
    return sorted(runs, key=lambda run: -run.spec.seconds)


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

    # a missed stretch row gates nothing, so it is told apart from a missed binding row
    binding = [one["status"] for one, row in zip(run.checked, run.rows) if not row.get("stretch")]
    stretch = [one["status"] for one, row in zip(run.checked, run.rows) if row.get("stretch")]
    if "missed" in binding:
        run.status = "missed"
    elif "missed" in stretch:
        run.status = "stretch missed"
    else:
        run.status = (binding or stretch or [""])[0]
    if not run.rows:
        run.value, run.unit = run.figures[run.figure], run.spec.unit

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
        start, run.layout = time.monotonic(), digest(run.block.layout)
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        RUNNING.add(process)
        stdout, stderr = process.communicate()
        RUNNING.discard(process)
        run.seconds, after = time.monotonic() - start, digest(run.block.layout)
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
        run.fault = f"{run.block.layout} changed during the run"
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


def write_summary(block, runs, args, started, elapsed, cpu, complete):
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    summary = {
        "block": block.name, "netlist": "extracted", "commit": commit, "layout": fingerprint(block.layout),
        "schematic": fingerprint(block.schematic), "started": started, "seconds": round(elapsed, 1),
        "cpu_seconds": round(cpu, 1), "jobs": args.jobs, "complete": complete,
        "failed": sum(bool(run.fault) for run in runs if run.exit is not None),
        "missed": sum(run.status == "missed" for run in runs),
        "stretch_missed": sum(run.status == "stretch missed" for run in runs),
        "runs": [run.record() for run in runs if run.exit is not None],
    }
    (OUT / block.name / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def table(heading, columns, lines):
    print(f"| {' | '.join(heading + columns)} |")
    print("|---" * (len(heading) + len(columns)) + "|")
    for line in lines:
        print(f"| {' | '.join(line)} |")
    print()


class Found:
    """The runs of a summary by bench, corner and supply, printed with a format for each bench."""

    def __init__(self, summary, formats):
        self.runs = {(run["bench"], run["corner"], run["vdd"]): run for run in summary["runs"]}
        self.formats = formats

    def cell(self, bench, corner, vdd, figure=None, pick=min):
        run = self.runs.get((bench, corner, vdd))
        if not run:
            return ""
        if run["fault"]:
            return "failed"
        value = run["figures"].get(figure) if figure else run["value"]
        value = pick(value) if isinstance(value, list) else value
        return "" if value is None else f"{value:{self.formats[figure or bench]}}"

    def grid(self, corners, columns, supplies):
        return [[corner["name"]] + [self.cell(bench, corner["name"], vdd, figure) for bench, figure, *_ in columns
                                    for vdd in supplies] for corner in corners]

    def lines(self, corners, columns, supplies):
        return [[corner["name"], f"{vdd:g}"] + [self.cell(bench, corner["name"], vdd, figure)
                                                 for bench, figure, *_ in columns]
                for corner in corners for vdd in supplies]


def names(columns, supplies):
    return [f"{words} at {vdd:g} V ({unit})".replace(" ()", "") for _, _, words, unit in columns for vdd in supplies]


def words(columns):
    return [f"{words} ({unit})".replace(" ()", "") for _, _, words, unit in columns]


def sampled(summary, bench, unit):
    """One line for each Monte Carlo run: the mean, sigma and both ends of the 3 sigma band."""
    lines = []
    for run in summary["runs"]:
        if run["bench"] != bench:
            continue
        if run["fault"]:
            lines.append([run["corner"], f"{run['vdd']:g}", "failed", "", "", "", ""])
            continue
        mean, sigma = run["mean"], run["sigma"]
        lines.append([run["corner"], f"{run['vdd']:g}", f"{mean:.1f}", f"{sigma:.2f}", f"{mean - 3 * sigma:.1f}",
                      f"{mean + 3 * sigma:.1f}", run["status"] or ""])
    heading = [f"mean ({unit})", f"sigma ({unit})", f"mean - 3 sigma ({unit})", f"mean + 3 sigma ({unit})", "row"]
    table(["corner", "supply (V)"], heading, lines)


def rhsp16t_tables(summary, found, corners, passive):
    margins = [("rsnm", None, "RSNM", "mV"), ("wwtv", None, "WWTV", "mV")]
    table(["corner"], names(margins, SUPPLIES), found.grid(corners, margins, SUPPLIES))
    holds = [("hold", None, "hold power", "nW")]
    table(["corner"], names(holds, SUPPLIES), found.grid(corners, holds, SUPPLIES))
    strikes = [("seu", "qcrit_fc", "single Qcrit", "fC"), ("seu", "qcrit_pair_fc", "pair Qcrit", "fC")]
    table(["corner"], names(strikes, SUPPLIES), found.grid(corners, strikes, SUPPLIES))
    accesses = [("seu_access", "upsets", "after-access upsets", "of 24 cases")]
    table(["corner"], names(accesses, SUPPLIES), found.grid(corners, accesses, SUPPLIES))
    band = [run for run in summary["runs"] if run["bench"] == "rsnm_mc" and not run["fault"]]
    table(["corner", "supply (V)"], ["mean (mV)", "sigma (mV)", "mean - 3 sigma (mV)"],
          [[run["corner"], f"{run['vdd']:g}", f"{run['mean']:.1f}", f"{run['sigma']:.2f}", f"{run['value']:.1f}"]
           for run in band])
    crossed = margins + holds + strikes + accesses
    table(["corner", "supply (V)"], words(crossed), found.lines(passive, crossed, PASSIVE_SUPPLIES))


def sense_amp_tables(summary, found, corners, passive):
    sampled(summary, "offset", "mV")
    resolves = [("resolve", "correct", "correct", ""), ("resolve", "delay_ps", "sense delay", "ps")]
    table(["corner"], names(resolves, SUPPLIES), found.grid(corners, resolves, SUPPLIES))
    table(["corner", "supply (V)"], words(resolves), found.lines(passive, resolves, PASSIVE_SUPPLIES))


def sram8x8_tables(summary, found, corners, passive):
    reads = [("pattern", "bit_errors", "wrong bits", "of 256"), ("pattern", "least_split_mv", "least split", "mV"),
             ("pattern", "split_delay_ps", "RSEL to 50 mV", "ps"), ("pattern", "settle_ps", "SAE to settled", "ps")]
    shorts = [("column_read", "bit_errors", "wrong bits", "of 16"),
              ("column_read", "least_split_mv", "least split", "mV"),
              ("column_read", "split_delay_ps", "RSEL to 50 mV", "ps"),
              ("column_read", "settle_ps", "SAE to settled", "ps")]
    pattern = [corner for corner in corners if corner["name"] in PATTERN_CORNERS]
    for columns in (reads, shorts):
        table(["corner"], names(columns, SUPPLIES), found.grid(pattern, columns, SUPPLIES))
        table(["corner", "supply (V)"], words(columns), found.lines(passive, columns, PASSIVE_SUPPLIES))


TABLES = {"rhsp16t": rhsp16t_tables, "sense_amp": sense_amp_tables, "sram8x8": sram8x8_tables}
FORMATS = {"rsnm": ".1f", "wwtv": ".1f", "hold": ".3g", "seu": ".4g", "qcrit_fc": ".4g", "qcrit_pair_fc": ".4g",
           "seu_access": ".0f", "upsets": ".0f", "correct": ".0f", "delay_ps": ".1f", "bit_errors": ".0f",
           "least_split_mv": ".1f", "split_delay_ps": ".1f", "settle_ps": ".0f"}


def tables(path):
    """Print the tables of a study's document from its summary."""
    try:
        summary = json.loads(Path(path).read_text())
        block = BLOCKS[summary.get("block", "rhsp16t")]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"crossings: {path} is no study summary: {error}")
    limits, passive = load(block.limits)["corner"], load(block.passive).get("corner", [])
    print(f"Layout sha256 {summary['layout']['sha256'][:12]}, commit {summary['commit'][:7]}, "
          f"{len(summary['runs'])} runs in {summary['seconds']:.0f} s at --jobs {summary['jobs']}"
          + (f", {summary['cpu_seconds']:.0f} s of CPU" if "cpu_seconds" in summary else "") + ".\n")
    TABLES[block.name](summary, Found(summary, FORMATS), limits, passive)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", choices=BLOCKS, help="the block to run")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sims at once (default 2)")
    parser.add_argument("--benches", help="some of the block's benches, with commas between them (default all)")
    parser.add_argument("--corners", help="some corners, with commas between them (default all, passive ones included)")
    parser.add_argument("--table", nargs="?", const="", metavar="SUMMARY",
                        help="print the tables of the study's document from a summary, and run nothing")
    args = parser.parse_args(argv)
    block = BLOCKS[args.block]
    if args.table is not None:
        tables(args.table or OUT / block.name / "summary.json")
        return 0
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")

    # check that the block is built and current
    missing = [path for path in (block.layout, block.schematic, ".venv/bin/python") if not (ROOT / path).exists()]
    if missing:
        print(f"crossings: {', '.join(missing)} missing; run make venv netlist layout first", file=sys.stderr)
        return 1
    stale = subprocess.run(["make", "-q", "netlist", "layout"], cwd=ROOT, capture_output=True).returncode
    if stale:
        print("crossings: warning: the netlist or layout is older than its sources (make -q netlist layout)", flush=True)

    # Clear the runs of an earlier study, so that no old folder is read as this one's.
    runs = plan(block, args.benches.split(",") if args.benches else None,
                args.corners.split(",") if args.corners else None)
    shutil.rmtree(OUT / block.name / "runs", ignore_errors=True)
    (OUT / block.name).mkdir(parents=True, exist_ok=True)
    print(f"crossings: {len(runs)} signoff sims on the extracted {block.name}, {args.jobs} at a time", flush=True)

    # Pass a kill on to the sims and exit, so that the summary of the runs so far is still written.
    def stop(number, frame):
        for process in list(RUNNING):
            process.terminate()
        sys.exit(128 + number)

    signal.signal(signal.SIGTERM, stop)

    # run every point, printing each as it ends
    started = datetime.now(timezone.utc).isoformat(timespec="seconds")
    start, cpu, slots, complete = time.monotonic(), children_cpu(), Slots(args.jobs), False
    pool = ThreadPoolExecutor(max_workers=args.jobs)
    try:
        futures = [pool.submit(simulate, run, slots, args.jobs) for run in runs]
        for count, future in enumerate(as_completed(futures), 1):
            run = future.result()
            print(f"[{count}/{len(runs)}] {run.line()}  ({run.seconds:.1f} s)", flush=True)
        complete = True
    finally:
        pool.shutdown(wait=complete, cancel_futures=True)
        write_summary(block, runs, args, started, time.monotonic() - start, children_cpu() - cpu, complete)

    # print the results in order, and the time of each bench
    print("\ncrossings: results")
    order = list(block.benches)
    for run in sorted(runs, key=lambda run: (order.index(run.bench), runs.index(run))):
        print("  " + run.line())
    print("\ncrossings: seconds per run")
    for bench in order:
        times = [run.seconds for run in runs if run.bench == bench]
        if times:
            print(f"  {bench:<10} {len(times):3d} runs, {min(times):6.1f} to {max(times):6.1f} s, {sum(times):7.1f} s in all")

    failed = [run for run in runs if run.fault]
    missed = [run for run in runs if run.status == "missed"]
    stretched = [run for run in runs if run.status == "stretch missed"]
    layouts = {run.layout for run in runs if run.layout}
    if len(layouts) > 1:
        print(f"crossings: {block.layout} changed during the study ({len(layouts)} versions); run it again", file=sys.stderr)
    print(f"\ncrossings: {len(runs)} runs in {time.monotonic() - start:.0f} s with {children_cpu() - cpu:.0f} s of CPU, "
          f"{len(missed)} missed a row, {len(stretched)} only a stretch row, {len(failed)} failed; "
          f"summary in {(OUT / block.name / 'summary.json').relative_to(ROOT)}")
    for run in failed:
        print(f"crossings: failed: {run.bench} {run.corner['name']} {run.vdd:g} V, see {run.folder.relative_to(ROOT)}.out",
              file=sys.stderr)
    return 1 if failed or len(layouts) > 1 else 0


if __name__ == "__main__":
    sys.exit(main())

"""Sizing search of the sense amplifier"""

import hashlib
import json
import math
import os
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hoist import benches, netlist, ngspice, schematic, space
from hoist.loop import DRAWING, Judged, Loop
from hoist.record import Record, Runs, SearchError, entry_key, open_run
from hoist.sizing import read_toml, table, toml_value
from hoist.space import Cell, label, load_layout

ROOT = Path(__file__).resolve().parent.parent
CELL = "sense_amp"
PORTS = ("BL", "BLB", "SAE", "OUT", "OUTB", "VDD", "VSS")
SCHEMATIC = ROOT / "cells" / "sense_amp.sch"
NETLIST = ROOT / "build" / "netlist" / "sense_amp.spice"
LIMITS = ROOT / "signoff" / "sense_amp.limits.toml"
LAYOUT = ROOT / "layout" / "sense_amp.py"
FOLDER = ROOT / "build" / "search" / "sense_amp"
SIZING = ROOT / "sizing" / "sense_amp.toml"

# Width grid of every group; lengths stay as the schematic draws them
GRID_UM = 0.005
LEAST_UM = 0.15
MOST_UM = 4.0
STEPS = round((MOST_UM - LEAST_UM) / GRID_UM)

# Starting sizing, from the offset study of the first schematic
START = {"tail": 0.3, "input_pair": 3.0, "latch_n": 2.0, "latch_p": 0.5, "precharge": 1.0,
         "inner_precharge": 0.5, "equalizer": 1.0}

# The sa_offset row is 50 mV; the search holds its 3 sigma offset 10 % inside it
OFFSET_GUARD_MV = 45.0
FAILURE = 10.0

# Objectives, each least
OBJECTIVES = ("area_um2", "cin_ff", "offset_3sigma_mv")
FALLBACK = (1e3, 1e3, 1e3)

MC_CORNER = "tt_27"
CIN_CORNER = "tt_27"
SCREEN_SEEDS = 8
SAMPLES = 40
VERIFY_EVERY = 3
LEAST_FEASIBLE = 4

BENCHES = ("layout", "cin", "steps", "offset", "resolve")

# Files whose change makes the figures of an old record stale
SOURCES = ["benches/offset.sp", "benches/offset_steps.sp", "benches/resolve.sp", "benches/input_cap.sp",
           "hoist/sense.py", "hoist/post.py", "hoist/measures.py", "hoist/ngspice.py", "hoist/netlist.py",
           "layout/sense_amp.py", "layout/devices.py", "signoff/sense_amp.limits.toml"]


# Widths

def snap(width):
    """The nearest grid width inside the range, in um."""
    return round(round(min(max(width, LEAST_UM), MOST_UM) / GRID_UM) * GRID_UM, 3)


def to_index(widths):
    return [round((width - LEAST_UM) / GRID_UM) for width in widths]


def to_widths(index):
    return tuple(round(LEAST_UM + GRID_UM * int(round(step)), 3) for step in index)


def start_widths(groups):
    return tuple(snap(START[group]) for group in groups)


def draw_near(rng, start):
    return space.draw_near(rng, start, snap)


def first_population(rng, start, count):
    return space.first_population(rng, start, count, snap)


# Offset statistic

def three_sigma(samples):
    """Mean, sigma and 3 sigma offset (the larger of |mean + 3 sigma| and |mean - 3 sigma|) in mV."""
    values = [float(value) for value in samples]
    if len(values) < 2:
        raise SearchError(f"{len(values)} offset samples, at least 2 are needed for a sigma")
    if not all(math.isfinite(value) for value in values):
        raise SearchError("an offset sample is not a finite number")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean, sigma, max(abs(mean + 3 * sigma), abs(mean - 3 * sigma))


def miss(value, bound=OFFSET_GUARD_MV):
    """The offset's miss, normalised to the guard; zero or less is met."""
    return round((value - bound) / bound, 9)


# Cell

def load_cell(schematic_path=SCHEMATIC, netlist_path=NETLIST):
    """The amplifier's groups in schematic order, with one length each, and the netlist that hoist resizes."""
    try:
        instances = schematic.read(schematic_path)
    except schematic.SchematicError as error:
        raise SearchError(str(error)) from None
    groups = schematic.groups(instances)
    if sorted(groups) != sorted(START):
        raise SearchError(f"{schematic_path}: groups {', '.join(groups)} are not the amplifier's "
                          f"{', '.join(START)}")
    lengths = {}
    for instance in instances:
        if lengths.setdefault(instance.group, instance.l_um) != instance.l_um:
            raise SearchError(f"{schematic_path}: group {instance.group} has more than one length")

    try:
        text = Path(netlist_path).read_text()
        devices = netlist.read(netlist_path, CELL, PORTS, text=text)
    except FileNotFoundError:
        raise SearchError(f"{netlist_path}: no netlist, run 'make netlist' first") from None
    except netlist.NetlistError as error:
        raise SearchError(str(error)) from None
    names = sorted(instance.name for instance in instances)
    if sorted(devices) != names:
        raise SearchError(f"{netlist_path}: devices {', '.join(sorted(devices))} are not those of "
                          f"{schematic_path} ({', '.join(names)}); run 'make netlist'")
    stale = sorted(instance.name for instance in instances if abs(devices[instance.name]["l"] - instance.l_um) > 1e-9)
    if stale:
        raise SearchError(f"{netlist_path}: lengths of {', '.join(stale)} differ from {schematic_path}; "
                          f"run 'make netlist'")
    cell = Cell(CELL, Path(schematic_path), Path(netlist_path), groups, text, PORTS)
    return cell, lengths


def digest(cell):
    """Fingerprint of the benches, measures, drawing and cell topology behind every figure."""
    hasher = hashlib.sha256()
    for source in SOURCES:
        try:
            hasher.update((ROOT / source).read_bytes())
        except OSError as error:
            raise SearchError(f"{source}: cannot read ({error.strerror})") from None
    hasher.update(re.sub(r"(?<=\s)w=\S+", "w=", cell.text).encode())
    return hasher.hexdigest()[:16]


def spice_runner(cell, corners, netlists):
    """The real run of one entry: ngspice on the netlist of its widths."""

    def run_entry(key, where, usage):
        widths, bench, corner_name, seed = key.values, key.bench, key.corner, key.seed
        path = [cell.write(widths, netlists)]
        corner = corners[corner_name]
        deck = {"cin": "input_cap", "steps": "offset_steps", "offset": "offset", "resolve": "resolve"}.get(bench)
        if deck is None:
            raise SearchError(f"no bench {bench}")
        return benches.evaluate(deck, path, corner, where, seed=seed, usage=usage)

    return run_entry


def drawer(cell, netlists, layout=None):
    """Area of the drawing at one set of widths, or the script's refusal."""
    layout = layout or load_layout(LAYOUT)

    def draw(widths):
        try:
            devices = layout.read_netlist(cell.write(widths, netlists))
            _, figures = layout.build(devices)
        except (layout.LayoutError, ValueError) as error:
            return None, f"drawing refused: {error}"
        return {"area_um2": round(figures["width"] * figures["height"], 6), "width_um": figures["width"],
                "height_um": figures["height"]}, None

    return draw


# Judgement

class Judgement(Judged):
    def constraints(self):
        offset = 0.0 if self.failed else miss(self.figures["offset_3sigma_mv"])
        return [offset, FAILURE if self.failed else 0.0]

    def objectives(self, placeholder):
        if self.failed:
            return list(placeholder)
        return [self.figures[name] for name in OBJECTIVES]


def failures_of(entries):
    """A failed run, or a resolve run that decided wrongly, at any corner."""
    found = []
    for key, entry in entries.items():
        bench, corner, seed = key.bench, key.corner, key.seed
        where = f"{bench} at {corner}" + (f" seed {seed}" if seed is not None else "")
        if entry["error"] is not None:
            found.append(f"{where}: {entry['error']}")
        elif bench == "resolve" and entry["figures"].get("correct") != 1.0:
            found.append(f"{where}: the 50 mV split is resolved wrongly")
    return found


def slowest(entries):
    delays = [(entry["figures"]["delay_ps"], key.corner) for key, entry in entries.items()
              if key.bench == "resolve"]
    if not delays:
        raise SearchError("no resolve figures to judge")
    return max(delays, key=lambda item: item[0])


def screen(drawing, entries, ratio):
    """Judge one set of widths from its drawing and its screening entries."""
    if drawing["error"] is not None:
        return Judgement({}, [f"{DRAWING}: {drawing['error']}"])
    figures = {"area_um2": drawing["figures"]["area_um2"]}
    failures = failures_of(entries)
    if failures:
        return Judgement(figures, failures)
    judgement = Judgement(figures, [])
    figures["cin_ff"] = next(entry["figures"]["cin_ff"] for key, entry in entries.items() if key[1] == "cin")
    steps = [entry["figures"]["offset_mv"] for key, entry in entries.items() if key[1] == "steps"]
    mean, sigma, three = three_sigma(steps)
    figures.update(steps_mean_mv=mean, steps_sigma_mv=sigma, steps_3sigma_mv=three, offset_3sigma_mv=ratio * three)
    figures["delay_ps"], judgement.corners["delay_ps"] = slowest(entries)
    return judgement


@dataclass
class Verdict:
    passed: bool
    figures: dict
    corners: dict
    failures: list

    def summary(self):
        return "passed" if self.passed else "failed: " + "; ".join(self.failures)


def verify(drawing, screening, entries):
    """Judge a screened point from its 40 bisection samples and its resolve runs at every verification corner."""
    figures = {"area_um2": drawing["figures"]["area_um2"], "cin_ff": screening.figures["cin_ff"]}
    failures = failures_of(entries)
    if failures:
        return Verdict(False, figures, {}, failures)
    samples = [entry["figures"]["offset_mv"] for key, entry in entries.items() if key[1] == "offset"]
    mean, sigma, three = three_sigma(samples)
    figures.update(offset_mean_mv=mean, offset_sigma_mv=sigma, offset_3sigma_mv=three)
    corners = {}
    figures["delay_ps"], corners["delay_ps"] = slowest(entries)
    if miss(three) > 0:
        failures.append(f"3 sigma offset {three:.2f} mV over {len(samples)} samples, at most {OFFSET_GUARD_MV:g} mV")
    return Verdict(not failures, figures, corners, failures)


def ranked(points):
    """Verified points that passed, least area first, ties going to the lower input capacitance."""
    passed = [point for point in points if point.verdict is not None and point.verdict.passed]
    return sorted(passed, key=lambda point: (round(point.verdict.figures["area_um2"], 6),
                                             point.verdict.figures["cin_ff"], point.values))


# Search

@dataclass
class Settings:
    seed: int = 1
    population: int = 16
    generations: int = 12
    screen_seeds: int = SCREEN_SEEDS
    samples: int = SAMPLES
    screening: tuple = None
    verification: tuple = None

    @property
    def budget(self):
        return self.population * self.generations


class Search(Loop):
    """NSGA-II over the group widths with area, input capacitance and offset as objectives."""

    def __init__(self, cell, settings, runs, draw, corners, say=print):
        self.cell = cell
        self.settings = settings
        self.runs = runs
        self.draw = draw
        self.corners = list(corners)
        self.say = say
        self.screening = list(settings.screening or self.corners)
        self.verification = list(settings.verification or self.corners)
        for name in self.screening + self.verification + [MC_CORNER, CIN_CORNER]:
            if name not in self.corners:
                raise SearchError(f"no corner {name} in {LIMITS.name}")
        self.points = {}
        self.evaluations = 0
        self.evaluated = []
        self.placeholder = list(FALLBACK)
        self.ratio = None
        self.start = None

    def screening_keys(self, widths):
        keys = [entry_key(widths, "cin", CIN_CORNER)]
        keys += [entry_key(widths, "steps", MC_CORNER, seed) for seed in range(1, self.settings.screen_seeds + 1)]
        keys += [entry_key(widths, "resolve", corner) for corner in self.screening]
        return keys

    def verification_keys(self, widths):
        keys = [entry_key(widths, "offset", MC_CORNER, seed) for seed in range(1, self.settings.samples + 1)]
        keys += [entry_key(widths, "resolve", corner) for corner in self.verification]
        return keys

    def measure_ratio(self, start):
        """The 40-sample bisection 3 sigma offset over the 8-sample stepped one, at the starting sizing."""
        keys = [entry_key(start, "offset", MC_CORNER, seed) for seed in range(1, self.settings.samples + 1)]
        keys += [entry_key(start, "steps", MC_CORNER, seed) for seed in range(1, self.settings.screen_seeds + 1)]
        entries = self.runs.ensure(keys)
        failed = [f"{key.bench} seed {key.seed}: {entry['error']}" for key, entry in entries.items()
                  if entry["error"] is not None]
        if failed:
            raise SearchError("the starting sizing cannot give the offset ratio: " + "; ".join(failed))
        bisected = three_sigma([entries[key]["figures"]["offset_mv"] for key in keys if key[1] == "offset"])
        stepped = three_sigma([entries[key]["figures"]["offset_mv"] for key in keys if key[1] == "steps"])
        if stepped[2] <= 0:
            raise SearchError("the stepped 3 sigma offset of the starting sizing is zero")
        self.start = dict(widths=list(start), bisection_3sigma_mv=bisected[2], bisection_sigma_mv=bisected[1],
                          steps_3sigma_mv=stepped[2], steps_sigma_mv=stepped[1])
        self.ratio = bisected[2] / stepped[2]
        self.say(f"ratio: {self.settings.samples}-sample 3 sigma offset {bisected[2]:.2f} mV over "
                 f"{self.settings.screen_seeds}-sample stepped {stepped[2]:.2f} mV is {self.ratio:.4f}; screening "
                 f"holds the stepped figure at {OFFSET_GUARD_MV / self.ratio:.2f} mV")
        return self.ratio

    def screen_point(self, drawing, entries):
        return screen(drawing, entries, self.ratio)

    def line(self, point):
        judgement = point.judgement
        head = f"eval {self.evaluations}/{self.settings.budget} gen {point.generation} [{label(point.values)}]"
        if judgement.failed:
            return f"{head} failed: {'; '.join(judgement.failures)}"
        figures = judgement.figures
        text = (f"{head} area {figures['area_um2']:.2f} um2 cin {figures['cin_ff']:.3f} fF offset "
                f"{figures['offset_3sigma_mv']:.2f} mV (stepped {figures['steps_3sigma_mv']:.2f} mV) delay "
                f"{figures['delay_ps']:.1f} ps")
        return text + (" feasible" if judgement.feasible else
                       f" infeasible: offset over {OFFSET_GUARD_MV:g} mV")

    def summary(self, generation, points):
        feasible = [point for point in points if point.judgement.feasible]
        text = (f"generation {generation} of {self.settings.generations}: {self.evaluations}/{self.settings.budget} "
                f"evaluations, {len(feasible)} of {len(points)} feasible, {self.runs.done} runs")
        if feasible:
            best = [min(point.judgement.figures[name] for point in feasible) for name in OBJECTIVES]
            text += f", least area {best[0]:.2f} um2, cin {best[1]:.3f} fF, offset {best[2]:.2f} mV"
        self.say(text)
        return len(feasible)

    def verify_front(self):
        front = self.front()
        fresh = [point for point in front if point.verdict is None]
        self.say(f"verify: {len(front)} points on the front, {len(fresh)} not verified yet")
        if not fresh:
            return
        keys = [key for point in fresh for key in self.verification_keys(point.values)]
        entries = self.runs.ensure(keys)
        for point in fresh:
            own = {key: entries[key] for key in self.verification_keys(point.values)}
            point.verdict = verify(self.drawing(point.values), point.judgement, own)
            self.say(f"verify [{label(point.values)}] {point.verdict.summary()}")

    def run(self):
        from pymoo.core.population import Population

        settings = self.settings
        rng = np.random.default_rng(settings.seed)
        start = start_widths(self.cell.order)
        first = first_population(rng, start, settings.population)
        self.say(f"search {self.cell.name}: nsga2, seed {settings.seed}, {settings.population} candidates for "
                 f"{settings.generations} generations, {len(start)} groups ({', '.join(self.cell.order)})")
        self.say(f"screening: resolve at {' '.join(self.screening)}, {settings.screen_seeds} stepped offset "
                 f"samples at {MC_CORNER}; verification: {settings.samples} bisection samples, resolve at "
                 f"{' '.join(self.verification)}")
        self.measure_ratio(start)

        algorithm = self.nsga2([to_index(w) for w in first], STEPS, len(OBJECTIVES), 2, settings)

        for generation in range(1, settings.generations + 1):
            # ask for the next widths
            infills = algorithm.ask()
            rows = [to_widths(index) for index in infills.get("X")]
            while len(rows) < settings.population:
                rows.append(draw_near(rng, start))
                infills = Population.merge(infills, Population.new(X=np.array([to_index(rows[-1])])))

            # screen them and tell pymoo
            points = self.judge(rows, generation)
            self.set_values(infills, points)
            algorithm.tell(infills=infills)
            feasible = self.summary(generation, points)
            if generation == 1 and feasible < LEAST_FEASIBLE:
                stopped = (f"the first generation has {feasible} feasible members, fewer than {LEAST_FEASIBLE}; "
                           f"search stopped")
                self.say(stopped)
                return stopped

            # verify the front every third generation and after the last
            if generation % VERIFY_EVERY == 0 or generation == settings.generations:
                self.verify_front()
        return None


# Sizing file

def sizing_text(found, run, stopped, timing, lengths):
    settings = found.settings
    order = found.cell.order
    lines = [f"# {CELL} sizing from the pymoo search",
             f"# Written by hoist search (hoist/sense_search.py). 'hoist apply {CELL}' writes the confirmed point, "
             f"or the choice before one is confirmed,",
             f"# into the schematic, and 'hoist apply {CELL} --rank N' the Nth point of [[ranked]].", ""]
    head = dict(cell=CELL, run=run, method="nsga2", seed=settings.seed, population=settings.population,
                generations=settings.generations, budget=settings.budget, evaluations=found.evaluations,
                groups=order, screen_seeds=settings.screen_seeds, samples=settings.samples,
                screening_corners=found.screening, verification_corners=found.verification,
                offset_guard_mv=OFFSET_GUARD_MV, **timing)
    lines += [f"{key} = {toml_value(value)}" for key, value in head.items()] + [""]
    if stopped:
        lines += [f"stopped = {toml_value(stopped)}", ""]
    lines += table("lengths", {group: lengths[group] for group in order})
    lines += table("start", dict(zip(order, start_widths(order))))
    if found.start is not None:
        lines += table("ratio", dict(value=round(found.ratio, 6),
                                     **{key: round(value, 6) for key, value in found.start.items()
                                        if key != "widths"}))
    order_points = ranked(found.points.values())
    if order_points:
        lines += table("choice", dict(zip(order, order_points[0].values)))
        lines += table("choice.figures", {key: round(value, 6)
                                          for key, value in order_points[0].verdict.figures.items()})
    else:
        lines += ["# No verified point holds the offset guard, so there is no choice.", ""]

    # the ranked verified points, the final front, then the points that failed verification
    rejected = [point for point in found.points.values() if point.verdict and not point.verdict.passed]
    for title, points in (("ranked", order_points), ("front", found.front()), ("rejected", rejected)):
        for point in points:
            figures = point.verdict.figures if point.verdict else point.judgement.figures
            entry = dict(widths=list(point.values), generation=point.generation,
                         verified=("passed" if point.verdict.passed else "failed") if point.verdict else "no")
            entry.update({key: round(value, 6) for key, value in figures.items()})
            if point.verdict and point.verdict.failures:
                entry["failures"] = point.verdict.failures
            lines += [f"[[{title}]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()] + [""]
    return "\n".join(lines).rstrip() + "\n"


def read_ranked(path, groups, rank=None):
    """The widths of the rank-th verified point of a sizing file, by group.

    With no rank, the point that [confirmed] names once signoff has confirmed one, else the choice.
    """
    path = Path(path)
    data = read_toml(path, "sizing file")
    if data.get("cell") != CELL:
        raise SearchError(f"{path}: sizing of cell {data.get('cell')!r}, not {CELL}")
    if data.get("groups") != list(groups):
        raise SearchError(f"{path}: groups {data.get('groups')} are not the schematic's {list(groups)}")
    points = data.get("ranked", [])
    if rank is None:
        rank = data.get("confirmed", {}).get("rank", 1)
        if not isinstance(rank, int):
            raise SearchError(f"{path}: confirmed rank {rank!r} is not a whole number")
    if rank < 1 or rank > len(points):
        raise SearchError(f"{path}: no verified point of rank {rank} ({len(points)} ranked)")
    widths = points[rank - 1].get("widths")
    if not isinstance(widths, list) or len(widths) != len(groups):
        raise SearchError(f"{path}: point of rank {rank} has no widths for the {len(groups)} groups")
    for group, width in zip(groups, widths):
        if not isinstance(width, (int, float)) or abs(snap(width) - width) > 1e-9:
            raise SearchError(f"{path}: {group}={width!r} is not a grid width from {LEAST_UM} to {MOST_UM} um")
    return dict(zip(groups, (float(width) for width in widths)))


def apply(sizing, schematic_path, rank=None):
    """Write the rank-th verified point's widths, or the confirmed one's, into the schematic."""
    try:
        instances = schematic.read(schematic_path)
    except schematic.SchematicError as error:
        raise SearchError(str(error)) from None
    widths = read_ranked(sizing, list(schematic.groups(instances)), rank)
    try:
        schematic.write_widths(schematic_path, widths)
    except schematic.SchematicError as error:
        raise SearchError(str(error)) from None
    return widths


# Command

SHORT = dict(population=4, generations=2, screen_seeds=4, samples=8, screen="tt_27", verify="tt_27,ss_m55")


def run_search(args, run_entry=None, draw=None, say=print):
    settings = Settings(seed=args.seed, population=args.population, generations=args.generations,
                        screen_seeds=args.screen_seeds, samples=args.samples,
                        screening=tuple(args.screen.split(",")) if args.screen else None,
                        verification=tuple(args.verify.split(",")) if args.verify else None)
    if settings.population < LEAST_FEASIBLE or settings.generations < 1 or settings.samples < 2 \
            or settings.screen_seeds < 2:
        raise SearchError(f"population must be at least {LEAST_FEASIBLE}, generations at least 1, and samples "
                          f"and screening seeds at least 2")
    folder = Path(args.folder)
    name = args.name or f"nsga2-seed{settings.seed}-p{settings.population}-g{settings.generations}"
    run = folder / "runs" / name
    described = json.loads(json.dumps(dict(seed=settings.seed, population=settings.population,
                                           generations=settings.generations, screen_seeds=settings.screen_seeds,
                                           samples=settings.samples, screening=settings.screening,
                                           verification=settings.verification, short=args.short)))

    run, schematic_path = open_run(run, name, described, args)

    cell, lengths = load_cell(schematic_path, args.netlist)
    corners = ngspice.load_corners(LIMITS)
    record = Record.open(folder / "record.jsonl", cell.order, digest(cell), create=True, cell=CELL,
                         widths=(LEAST_UM, MOST_UM), benches=BENCHES)
    netlists = folder / "netlists"
    if run_entry is None:
        ngspice.kit_root()
        if shutil.which("ngspice") is None:
            raise SearchError("ngspice is not on PATH")
        run_entry = spice_runner(cell, corners, netlists)
    runs = Runs(record, run, args.jobs, run_entry)

    log = open(run / "log.txt", "a")

    def tell(text):
        say(text)
        log.write(text + "\n")
        log.flush()

    begun = time.monotonic()
    found = Search(cell, settings, runs, draw or drawer(cell, netlists), corners, say=tell)
    try:
        stopped = found.run()
    finally:
        log.close()
    wall = time.monotonic() - begun
    timing = dict(runs=runs.done, cpu_s=round(runs.cpu_s, 1), wall_s=round(wall, 1), jobs=args.jobs,
                  cores=len(os.sched_getaffinity(0)))
    (run / "points.json").write_text(json.dumps(dict(described, name=name, stopped=stopped, **timing,
                                                     evaluated=found.evaluated)) + "\n")

    # record, then write the choice into the short form's copy
    sizing = Path(args.sizing) if args.sizing and not args.short else run / "sizing.toml"
    sizing.parent.mkdir(parents=True, exist_ok=True)
    sizing.write_text(sizing_text(found, name, stopped, timing, lengths))
    say(f"search: {runs.done} runs, ngspice {runs.cpu_s:.0f} CPU s in {wall:.0f} s wall "
        f"({runs.cpu_s / max(wall, 1e-9):.2f} CPU/wall on {args.jobs} jobs)")
    if stopped:
        return found, None, stopped
    order = ranked(found.points.values())
    if not order:
        say(f"search: no verified point holds {OFFSET_GUARD_MV:g} mV, {schematic_path} is left unchanged; "
            f"front in {sizing}")
        return found, None, stopped
    figures = order[0].verdict.figures
    say(f"choice [{label(order[0].values)}]: area {figures['area_um2']:.2f} um2, cin {figures['cin_ff']:.3f} fF, "
        f"3 sigma offset {figures['offset_3sigma_mv']:.2f} mV over {settings.samples} samples, written to {sizing}")
    if args.short:
        apply(sizing, schematic_path)
        say(f"search: the choice is written into the copy {schematic_path}")
    return found, order[0], stopped


def main(args, run_entry=None):
    import sys

    try:
        if args.command == "apply":
            widths = apply(args.sizing or SIZING, args.schematic or SCHEMATIC, args.rank)
            print(f"hoist apply: {args.schematic or SCHEMATIC} now has "
                  + ", ".join(f"{group} {width:.3f} um" for group, width in widths.items()))
            print("hoist apply: run 'make' to netlist, redraw and sign off the amplifier")
            return 0
        if args.method != "nsga2":
            raise SearchError(f"the {CELL} search has no method {args.method}")
        for key, value in (("schematic", SCHEMATIC), ("netlist", NETLIST), ("sizing", SIZING)):
            if getattr(args, key) is None:
                setattr(args, key, str(value))
        if args.folder is None:
            args.folder = str(FOLDER.parent.parent / "search-short" / CELL if args.short else FOLDER)
        if args.samples is None:
            args.samples = SAMPLES
        _, choice, stopped = run_search(args, run_entry)
    except (SearchError, ngspice.SpiceError) as error:
        print(f"hoist {args.command}: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("hoist search: stopped; every finished run is in the record, continue with --resume", file=sys.stderr)
        return 130
    if stopped:
        return 3
    return 0 if choice is not None else 3

"""Sizing search of the bitcell"""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hoist import benches, netlist, ngspice, schematic, seu, seu_access, space
from hoist.judge import (ACCESS_FC, AT_LEAST, AT_MOST, BOUNDS, DRAWING, FAILURE, GUARDS, HOLD_CORNER,  # noqa: F401
                         HOT_CORNER, LOW_SUPPLY, MC_CORNER, OBJECTIVES, SCREENED, Judgement, Verdict, choose,
                         least_margin, miss, non_dominated, reverify, screen, verify, worst)
from hoist.loop import Loop, Point  # noqa: F401
from hoist.record import RecordError, Record, Runs, SearchError, corner_label, entry_key, open_run  # noqa: F401
from hoist.sizing import read_toml, table, toml_value
from hoist.space import fill_population, label, load_layout

ROOT = Path(__file__).resolve().parent.parent
CELL = "rhsp16t"
PORTS = ("BL", "BLB", "WL", "WWL", "VDD", "VSS")
SCHEMATIC = ROOT / "cells" / "rhsp16t.sch"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"
LAYOUT = ROOT / "layout" / "rhsp16t.py"
FOLDER = ROOT / "build" / "search" / "rhsp16t"
SIZING = ROOT / "sizing" / "rhsp16t.toml"
FIRST_SEARCH = ROOT / "sizing" / "rhsp16t-first-search.toml"
SWEEP = ROOT / "study" / "length_sweep.json"
CONFIG = "signoff/rhsp16t.toml"

# Width and length grids of every group
GRID_UM = 0.005
LEAST_UM = 0.15
MOST_UM = 2.0
SHORTEST_UM = 0.13
LONGEST_UM = 0.50
LENGTH_UM = 0.13
STEPS = round((MOST_UM - LEAST_UM) / GRID_UM)
LENGTH_STEPS = round((LONGEST_UM - SHORTEST_UM) / GRID_UM)

# Paper's widths, as ratios to an access width of 0.45 um, at the least length
ACCESS_UM = 0.45
RATIOS = {"access_n": 1.0, "access_p": 1.0, "pulldown": 1.0, "pullup_stack": 0.5,
          "internal_pullup": 0.34, "read_stack": 1.7, "read_partner": 1.7}

# Used as placeholders only until a first point has been drawn and run
FALLBACK = (0.0, 0.0, 1e3, 1e3)

# Corners of each screening bench, and of verification; corner@supply runs the corner at that supply
SCREENING = {"rsnm": ("sf_125", "ss_m55", f"sf_125@{LOW_SUPPLY:g}"), "wwtv": "all", "hold": ("tt_27",),
             "strike": ("tt_27", "ss_m55", "ff_125"), "seu_access": ("fs_m55", "ss_m55")}
SUPPLIES = (1.08, 1.32)
SAMPLES = 40
VERIFY_EVERY = 3
LEAST_FEASIBLE = 4

# Length steps given to the first front's points in the first population, from the length sweep and its
# probe of the other groups
LENGTH_STEPS_UM = (("access_p", 0.50), ("pullup_stack", 0.30), ("pullup_stack", 0.50))

BENCHES = ("layout", "rsnm", "wwtv", "hold", "strike", "seu", "rsnm_mc", "seu_access")

# The strike benches run on each point's drawing extracted with capacitance only, because the wiring on S0 and
# S1 holds the cell after an access; the others run on the schematic, where they agree within a few mV
EXTRACTED = ("strike", "seu", "seu_access")

# Files whose change makes the figures of an old record stale
SOURCES = ["benches/hold.sp", "benches/rsnm.sp", "benches/wwtv.sp", "benches/seu.sp", "benches/make_seu_access.py",
           "hoist/measures.py", "hoist/post.py", "hoist/seu.py", "hoist/seu_access.py", "hoist/ngspice.py",
           "hoist/netlist.py", "layout/rhsp16t.py", "layout/devices.py", "signoff/rhsp16t.limits.toml"]


# Widths and lengths

def snap(width):
    """The nearest grid width inside the range, in um."""
    return round(min(max(width, LEAST_UM), MOST_UM) / GRID_UM) * GRID_UM


def snap_length(length):
    """The nearest grid length inside the range, in um."""
    return round(min(max(length, SHORTEST_UM), LONGEST_UM) / GRID_UM) * GRID_UM


def snap_values(values):
    """Widths, then lengths, each snapped to its own range."""
    half = len(values) // 2
    return tuple(round((snap if index < half else snap_length)(value), 3) for index, value in enumerate(values))


def paper_widths(groups):
    return tuple(round(snap(RATIOS[group] * ACCESS_UM), 3) for group in groups)


def paper_values(groups):
    return paper_widths(groups) + tuple(LENGTH_UM for _ in groups)


def to_index(values):
    half = len(values) // 2
    return [round((value - (LEAST_UM if index < half else SHORTEST_UM)) / GRID_UM)
            for index, value in enumerate(values)]


def to_values(index):
    half = len(index) // 2
    return tuple(round((LEAST_UM if position < half else SHORTEST_UM) + GRID_UM * int(round(step)), 3)
                 for position, step in enumerate(index))


def top_index(count):
    return [STEPS] * count + [LENGTH_STEPS] * count


def draw_point(rng, start):
    """One point drawn log-uniformly between half and twice each width and length of start."""
    return snap_values(tuple(value * math.exp(rng.uniform(math.log(0.5), math.log(2.0))) for value in start))


def sizes(values):
    """Widths, then lengths after an L, for the log."""
    half = len(values) // 2
    return f"W {label(values[:half])} L {label(values[half:])}"


# First population from the first search and the length sweep

def seeded_members(groups, count, first_search=FIRST_SEARCH, sweep=SWEEP):
    """The sweep's best point, then count - 1 of the first front's verified points spread over their area,
    each with one length step of LENGTH_STEPS_UM in turn."""
    data = read_toml(first_search, "first search")
    try:
        swept = json.loads(Path(sweep).read_text())
    except FileNotFoundError:
        raise SearchError(f"{sweep}: no length sweep") from None
    except json.JSONDecodeError:
        raise SearchError(f"{sweep}: garbled length sweep") from None
    try:
        group, best, widths = swept["swept"], float(swept["best_length"]), swept["widths"]
        start = tuple(snap(widths[name]) for name in groups)
    except (KeyError, TypeError, ValueError):
        raise SearchError(f"{sweep}: no swept group, best length or widths of every group") from None
    if group not in groups or data.get("groups") != list(groups):
        raise SearchError(f"{first_search} and {sweep} do not name the groups {', '.join(groups)}")

    def at(widths, stepped, length):
        return snap_values(tuple(widths) + tuple(length if name == stepped else LENGTH_UM for name in groups))

    front = sorted((point for point in data.get("front", []) if point.get("verified") == "passed"
                    and tuple(point.get("widths", ())) != start),
                   key=lambda point: (point["area_um2"], point["widths"]))
    if not front:
        raise SearchError(f"{first_search}: no verified point on the first front")
    if any(len(point["widths"]) != len(groups) for point in front):
        raise SearchError(f"{first_search}: a front point does not have {len(groups)} widths")
    picks = np.linspace(0, len(front) - 1, max(count - 1, 0)).round().astype(int).tolist()
    members = [at(start, group, best)]
    for turn, index in enumerate(dict.fromkeys(picks)):
        stepped, length = LENGTH_STEPS_UM[turn % len(LENGTH_STEPS_UM)]
        members.append(at(front[index]["widths"], stepped, length))
    return members[:count]


# Cell

class Cell(space.Cell):
    """The bitcell, loaded from its schematic and netlist with its lengths searched."""

    @classmethod
    def load(cls, schematic_path=SCHEMATIC, netlist_path=NETLIST, name=CELL, ports=PORTS):
        try:
            instances = schematic.read(schematic_path)
        except schematic.SchematicError as error:
            raise SearchError(str(error)) from None
        groups = schematic.groups(instances)
        unknown = sorted(set(groups) - set(RATIOS))
        if unknown or len(groups) != len(RATIOS):
            raise SearchError(f"{schematic_path}: groups {', '.join(groups)} are not the bitcell's seven")
        outside = sorted({instance.l_um for instance in instances
                          if not SHORTEST_UM - 1e-9 <= instance.l_um <= LONGEST_UM + 1e-9
                          or abs(snap_length(instance.l_um) - instance.l_um) > 1e-9})
        if outside:
            raise SearchError(f"{schematic_path}: lengths {outside} um are not on the {GRID_UM * 1000:g} nm grid "
                              f"from {SHORTEST_UM} to {LONGEST_UM} um")
        lengths = {}
        for instance in instances:
            if abs(lengths.setdefault(instance.group, instance.l_um) - instance.l_um) > 1e-9:
                raise SearchError(f"{schematic_path}: group {instance.group} has more than one length")

        # the netlist must hold exactly the schematic's devices at its lengths
        try:
            text = Path(netlist_path).read_text()
            devices = netlist.read(netlist_path, name, ports, text=text)
        except FileNotFoundError:
            raise SearchError(f"{netlist_path}: no netlist, run 'make netlist' first") from None
        except netlist.NetlistError as error:
            raise SearchError(str(error)) from None
        names = sorted(instance.name for instance in instances)
        if sorted(devices) != names:
            raise SearchError(f"{netlist_path}: devices {', '.join(sorted(devices))} are not those of "
                              f"{schematic_path} ({', '.join(names)}); run 'make netlist'")
        return cls(name, Path(schematic_path), Path(netlist_path), groups, text, tuple(ports), True)

    def digest(self):
        """Fingerprint of the benches, measures, drawing and cell topology behind every figure."""
        hasher = hashlib.sha256()
        for source in SOURCES:
            hasher.update((ROOT / source).read_bytes())
        hasher.update(re.sub(r"(?<=\s)([wl])=\S+", r"\1=", self.text).encode())
        return hasher.hexdigest()[:16]


def open_record(path, cell, create=False):
    return Record.open(path, cell.order, cell.digest(), create=create, cell=CELL, widths=(LEAST_UM, MOST_UM),
                       lengths=(SHORTEST_UM, LONGEST_UM), benches=BENCHES)


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


class Netlists:
    """The netlists of every point: the resized schematic, and its drawing extracted with capacitance only.

    Each point is drawn and extracted once, in a folder of its own, because two extractions into signoff's
    default folders would share one log folder and one output netlist.
    """

    def __init__(self, cell, folder, layout=None, config=CONFIG):
        self.cell = cell
        self.folder = Path(folder)
        self.layout = layout
        self.config = config
        self.locks = {}
        self.guard = threading.Lock()
        self.errors = {}

    def point_folder(self, values):
        return self.folder / "points" / hashlib.sha256(label(values).encode()).hexdigest()[:12]

    def schematic(self, values):
        path = self.cell.write(values, self.folder)
        return path, f"schematic:{file_digest(path)}"

    def extracted(self, values):
        """The extracted netlist of a point and its tag, drawing and extracting it on the first call."""
        with self.guard:
            lock = self.locks.setdefault(label(values), threading.Lock())
        with lock:
            folder = self.point_folder(values)
            path = folder / "extracted" / f"{self.cell.name}.spice"
            if label(values) in self.errors:
                return None, "extracted:failed"
            if not path.is_file():
                error = self.extract(values, folder)
                if error:
                    self.errors[label(values)] = error
                    return None, "extracted:failed"
            return path, f"extracted:{file_digest(path)}"

    def extract(self, values, folder):
        """Draw a point and extract it into its own folder; return the reason where that fails."""
        if self.layout is None:
            self.layout = load_layout(LAYOUT)
        layout = self.layout
        gds = folder / "gds" / f"{self.cell.name}.gds"
        schematic_netlist = folder / "netlist" / f"{self.cell.name}.spice"
        try:
            resized = self.cell.write(values, self.folder)
            devices = layout.read_netlist(resized)
            canvas, _ = layout.build(devices)
        except (layout.LayoutError, ValueError) as error:
            return f"drawing refused: {error}"
        gds.parent.mkdir(parents=True, exist_ok=True)
        canvas.write(str(gds))
        schematic_netlist.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(resized, schematic_netlist)

        # LVS holds the drawing to the point's own netlist
        command = ["signoff", "extract", self.config, self.cell.name, "-j", "1",
                   "-D", f"gds={gds.parent.resolve()}", "-D", f"netlist={schematic_netlist.parent.resolve()}",
                   "-D", "parasitics=c",
                   "--out", str((folder / "extract").resolve()), "--to", str((folder / "extracted").resolve())]
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        except FileNotFoundError:
            return "signoff is not on PATH"
        if result.returncode != 0 or not (folder / "extracted" / f"{self.cell.name}.spice").is_file():
            text = (result.stdout + result.stderr).strip().splitlines()
            return f"extraction failed: {' | '.join(text[-3:])}"
        return None

    def tag(self, values, bench):
        return (self.extracted if bench in EXTRACTED else self.schematic)(values)[1]

    def path(self, key):
        """The netlist of a key, refused where it is no longer the one that the key names."""
        kind = key.netlist.split(":")[0]
        path, tag = (self.extracted if kind == "extracted" else self.schematic)(key.values)
        if path is None:
            raise ngspice.SpiceError(self.errors.get(label(key.values), "extraction failed"))
        if tag != key.netlist:
            raise ngspice.SpiceError(f"the {kind} netlist of this point is now {tag}, not {key.netlist}")
        return path


def stand_in_tag(values, bench):
    """The netlist tag of a stand-in run, which simulates no netlist: the kind and a digest of the point."""
    kind = "extracted" if bench in EXTRACTED else "schematic"
    return f"{kind}:{hashlib.sha256(f'{kind} {label(values)}'.encode()).hexdigest()[:16]}"


def spice_runner(cell, corners, netlists):
    """The real run of one entry: ngspice on the netlist that its key names, at its corner and supply."""

    def run_entry(key, where, usage):
        bench = key.bench
        path = [netlists.path(key)]
        corner = dict(corners[key.corner])
        if key.supply is not None:
            corner["vdd"] = key.supply
        if bench in ("rsnm", "wwtv", "hold"):
            return benches.evaluate(bench, path, corner, where, usage=usage)
        if bench == "rsnm_mc":
            return benches.evaluate("rsnm", path, corner, where, seed=key.seed, usage=usage)
        if bench == "seu_access":
            strike = seu_access.striker(path, where, corner=corner, usage=usage)
            flips = strike({case: ACCESS_FC for case in seu_access.CASES})
            return {"upsets": float(sum(flips.values())), "cases": float(len(flips))}
        strike = seu.striker(path, where, float(corner["vdd"]), corner=corner, usage=usage)
        if bench == "strike":
            flips = strike({case: seu.FIRST_FC if case in seu.SINGLES else 0.0 for case in seu.CASES})
            return {f"flipped_{case}": float(flips[case]) for case in seu.SINGLES}
        if bench == "seu":
            searches = seu.bisect(strike, list(seu.SINGLES))
            return {f"qcrit_{case}_fc": searches[case].held for case in seu.SINGLES}
        raise SearchError(f"no bench {bench}")

    return run_entry


def drawer(cell, netlists, layout=None):
    """Area and least hardened spacing of the drawing of one point, or the script's refusal."""
    layout = layout or load_layout(LAYOUT)

    def draw(values):
        try:
            devices = layout.read_netlist(cell.write(values, netlists))
            _, figures = layout.build(devices)
        except (layout.LayoutError, ValueError) as error:
            return None, f"drawing refused: {error}"
        return {"area_um2": round(figures["width"] * figures["height"], 6), "width_um": figures["width"],
                "height_um": figures["height"], "spacing_um": min(figures["spacing"].values())}, None

    return draw


# Search

@dataclass
class Settings:
    seed: int = 1
    population: int = 16
    generations: int = 12
    method: str = "nsga2"
    screening: dict = None
    verification: tuple = None
    samples: int = SAMPLES
    seeds: list = None

    @property
    def budget(self):
        return self.population * self.generations


def parse_spec(spec):
    """The corner and supply of a screening entry, 'sf_125' or 'sf_125@1.08'."""
    corner, _, supply = spec.partition("@")
    if not supply:
        return corner, None
    try:
        return corner, float(supply)
    except ValueError:
        raise SearchError(f"screening entry {spec!r}: the supply after @ is not a number") from None


def screening_set(settings, corners):
    if settings.screening is not None:
        return {bench: list(names) for bench, names in settings.screening.items()}
    return {bench: list(corners) if names == "all" else list(names) for bench, names in SCREENING.items()}


class Search(Loop):
    """NSGA-II over the group widths and lengths, or random draws around the first point."""

    def __init__(self, cell, settings, runs, draw, corners, say=print, tag=None):
        self.cell = cell
        self.tag = tag or stand_in_tag
        self.settings = settings
        self.runs = runs
        self.draw = draw
        self.corners = list(corners)
        self.say = say
        self.screening = screening_set(settings, self.corners)
        self.verification = list(settings.verification or self.corners)
        self.points = {}
        self.evaluations = 0
        self.evaluated = []
        self.placeholder = list(FALLBACK)
        for bench, names in self.screening.items():
            if unknown := sorted({parse_spec(name)[0] for name in names} - set(self.corners)):
                raise SearchError(f"no corner {', '.join(unknown)} for {bench} screening")
        if unknown := sorted(set(self.verification) - set(self.corners)):
            raise SearchError(f"no verification corner {', '.join(unknown)}")

    def key(self, values, bench, corner, seed=None, supply=None):
        return entry_key(values, bench, corner, seed, supply, self.tag(values, bench))

    def screening_keys(self, values):
        keys = []
        for bench, names in self.screening.items():
            for name in names:
                corner, supply = parse_spec(name)
                keys.append(self.key(values, bench, corner, supply=supply))
        return keys

    def screen_point(self, drawing, entries):
        return screen(drawing, entries)

    def line(self, point):
        judgement = point.judgement
        head = f"eval {self.evaluations}/{self.settings.budget} gen {point.generation} [{sizes(point.values)}]"
        if judgement.failed:
            return f"{head} failed: {'; '.join(judgement.failures)}"
        figures = judgement.figures
        text = (f"{head} rsnm {figures['rsnm_mv']:.1f} mV wwtv {figures['wwtv_mv']:.1f} mV "
                f"hold {figures['hold_power_nw']:.3f} nW area {figures['area_um2']:.2f} um2 "
                f"spacing {figures['spacing_um']:.3f} um")
        return text + (" feasible" if judgement.feasible else f" infeasible: {', '.join(judgement.misses())}")

    def summary(self, generation, points):
        feasible = [point for point in points if point.judgement.feasible]
        text = (f"generation {generation} of {self.settings.generations}: {self.evaluations}/{self.settings.budget} "
                f"evaluations, {len(feasible)} of {len(points)} feasible, {self.runs.done} runs")
        if feasible:
            best = [max(p.judgement.figures[name] for p in feasible) if sign < 0 else
                    min(p.judgement.figures[name] for p in feasible) for name, sign in OBJECTIVES]
            text += (f", best rsnm {best[0]:.1f} mV, wwtv {best[1]:.1f} mV, hold {best[2]:.3f} nW, "
                     f"area {best[3]:.2f} um2")
        self.say(text)
        return len(feasible)

    # verification of the record's front
    def verification_keys(self, values):
        keys = []
        for corner in self.verification:
            keys += [self.key(values, bench, corner) for bench in ("rsnm", "wwtv", "seu", "seu_access")]
            keys += [self.key(values, bench, corner, supply=supply) for supply in SUPPLIES for bench in ("rsnm", "wwtv")]
        keys += [self.key(values, "hold", HOLD_CORNER), self.key(values, "hold", HOT_CORNER)]
        keys += [self.key(values, "rsnm_mc", MC_CORNER, seed, supply)
                 for supply in (None, LOW_SUPPLY) for seed in range(1, self.settings.samples + 1)]
        return keys

    def verify_front(self):
        """Verify the front's new points; return the screening entries that their failures add."""
        front = self.front()
        fresh = [point for point in front if point.verdict is None]
        self.say(f"verify: {len(front)} points on the front, {len(fresh)} not verified yet")
        if not fresh:
            return []
        keys = [key for point in fresh for key in self.verification_keys(point.values)]
        entries = self.runs.ensure(keys)
        added = []
        for point in fresh:
            own = {key: entries[key] for key in self.verification_keys(point.values)}
            point.verdict = verify(self.drawing(point.values), own)
            self.say(f"verify [{sizes(point.values)}] {point.verdict.summary()}")
            for bench, name in point.verdict.adds:
                if name not in self.screening[bench]:
                    self.screening[bench].append(name)
                    added.append((bench, name))
                    self.say(f"screening: {name} joins the {bench} corners")
        return added

    # the loop
    def run(self):
        from pymoo.core.population import Population

        settings = self.settings
        rng = np.random.default_rng(settings.seed)
        order = self.cell.order
        if settings.seeds:
            first = fill_population(rng, settings.seeds, settings.population, draw_point)
            origin = f"{len(settings.seeds)} seeded members"
        else:
            first = fill_population(rng, [paper_values(order)], settings.population, draw_point)
            origin = "the paper's ratios"
        start = first[0]
        self.say(f"search {self.cell.name}: {settings.method}, seed {settings.seed}, {settings.population} "
                 f"candidates for {settings.generations} generations, {len(order)} groups "
                 f"({', '.join(order)}) with their widths and lengths, first population from {origin}")
        self.say("screening: " + ", ".join(f"{bench} at {' '.join(names)}" for bench, names in self.screening.items()))

        algorithm = None
        if settings.method == "nsga2":
            algorithm = self.nsga2([to_index(values) for values in first], top_index(len(order)),
                                   len(OBJECTIVES), len(SCREENED) + 1, settings)

        stopped = None
        for generation in range(1, settings.generations + 1):
            # ask for the next points
            if algorithm is not None:
                infills = algorithm.ask()
                rows = [to_values(index) for index in infills.get("X")]
                while len(rows) < settings.population:
                    rows.append(draw_point(rng, start))
                    infills = Population.merge(infills, Population.new(X=np.array([to_index(rows[-1])])))
            else:
                rows = first if generation == 1 else [draw_point(rng, start) for _ in range(settings.population)]

            # screen them and tell pymoo
            points = self.judge(rows, generation)
            if algorithm is not None:
                self.set_values(infills, points)
                algorithm.tell(infills=infills)
            feasible = self.summary(generation, points)
            if generation == 1 and feasible < LEAST_FEASIBLE:
                stopped = (f"the first generation has {feasible} feasible members, fewer than {LEAST_FEASIBLE}; "
                           f"search stopped")
                self.say(stopped)
                break

            # verify the front every third generation and after the last
            if algorithm is not None and (generation % VERIFY_EVERY == 0 or generation == settings.generations):
                if self.verify_front() and generation < settings.generations:
                    population = algorithm.pop
                    rows = [to_values(index) for index in population.get("X")]
                    self.say(f"screening: the population of generation {generation} is judged at the new corners")
                    self.set_values(population, self.judge(rows, generation, count=False))
        return stopped
# Sizing file

RULES = {"guard": "the least area among the verified points that hold every guard",
         "margin": "no verified point holds every guard; the largest least margin to the locked bounds"}


def sizing_text(search, run, stopped, choice, rule, timing):
    settings = search.settings
    order = search.cell.order
    count = len(order)
    lines = [f"# {search.cell.name} sizing from the pymoo search",
             f"# Written by hoist search (hoist/search.py); 'hoist apply {search.cell.name}' writes the choice's "
             f"widths and lengths into the schematic.", ""]
    head = dict(cell=search.cell.name, run=run, method=settings.method, seed=settings.seed,
                population=settings.population, generations=settings.generations, budget=settings.budget,
                evaluations=search.evaluations, groups=order, verification_corners=search.verification,
                supplies=list(SUPPLIES), samples=settings.samples, **timing)
    lines += [f"{key} = {toml_value(value)}" for key, value in head.items()] + [""]
    if stopped:
        lines += [f"stopped = {toml_value(stopped)}", ""]
    lines += table("screening", search.screening)
    lines += table("paper", dict(zip(order, paper_widths(order))))
    if settings.seeds:
        lines += [f"[[seeded]]\nwidths = {toml_value(list(seed[:count]))}\nlengths = "
                  f"{toml_value(list(seed[count:]))}\n" for seed in settings.seeds]
    if choice is not None:
        lines += [f"# Chosen as {RULES[rule]}.", ""]
        lines += table("choice", dict(zip(order, choice.values[:count])))
        lines += table("choice.lengths", dict(zip(order, choice.values[count:])))
        margin, row = least_margin(choice.verdict.figures)
        lines += table("choice.figures", dict({key: round(value, 6) for key, value in choice.verdict.figures.items()},
                                              least_margin=round(margin, 6)))
        lines += table("choice.corners", dict(choice.verdict.corners, least_margin=row, rule=rule))
    else:
        lines += ["# No verified point meets the bounds, so there is no choice.", ""]

    # the final front, then the points that failed verification
    rejected = [point for point in search.points.values() if point.verdict and not point.verdict.passed]
    for title, points in (("front", search.front()), ("rejected", rejected)):
        for point in points:
            figures = point.verdict.figures if point.verdict else point.judgement.figures
            entry = dict(widths=list(point.values[:count]), lengths=list(point.values[count:]),
                         generation=point.generation,
                         verified=("passed" if point.verdict.passed else "failed") if point.verdict else "no")
            entry.update({key: round(value, 6) for key, value in figures.items()})
            if point.verdict and point.verdict.failures:
                entry["failures"] = point.verdict.failures
            lines += [f"[[{title}]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()] + [""]
    return "\n".join(lines).rstrip() + "\n"


def read_choice(path, groups):
    """The chosen widths and lengths of a sizing file, each in group order."""
    path = Path(path)
    data = read_toml(path, "sizing file")
    if data.get("cell") != CELL:
        raise SearchError(f"{path}: sizing of cell {data.get('cell')!r}, not {CELL}")
    resumed = data.get("resume", {}).get("choice") if isinstance(data.get("resume"), dict) else None
    choice = resumed if isinstance(resumed, dict) else data.get("choice")
    if not isinstance(choice, dict):
        raise SearchError(f"{path}: no choice, the search found no verified point")
    widths = []
    for group in groups:
        width = choice.get(group)
        if not isinstance(width, (int, float)) or abs(snap(width) - width) > 1e-9:
            raise SearchError(f"{path}: choice {group}={width!r} is not a grid width from {LEAST_UM} to {MOST_UM} um")
        widths.append(float(width))
    extra = sorted(key for key, value in choice.items() if not isinstance(value, dict) and key not in groups)
    if extra:
        raise SearchError(f"{path}: choice names groups {', '.join(extra)} that the schematic lacks")
    chosen = choice.get("lengths")
    if not isinstance(chosen, dict):
        raise SearchError(f"{path}: no [choice.lengths], the choice must give every group's length")
    lengths = []
    for group in groups:
        length = chosen.get(group)
        if (not isinstance(length, (int, float)) or not SHORTEST_UM - 1e-9 <= length <= LONGEST_UM + 1e-9
                or abs(snap_length(length) - length) > 1e-9):
            raise SearchError(f"{path}: choice length {group}={length!r} is not a grid length from {SHORTEST_UM} "
                              f"to {LONGEST_UM} um")
        lengths.append(float(length))
    if extra := sorted(set(chosen) - set(groups)):
        raise SearchError(f"{path}: choice lengths name groups {', '.join(extra)} that the schematic lacks")
    return widths, lengths


def apply(sizing, schematic_path):
    """Write the chosen widths and lengths into the schematic and return them by group."""
    try:
        instances = schematic.read(schematic_path)
    except schematic.SchematicError as error:
        raise SearchError(str(error)) from None
    groups = list(schematic.groups(instances))
    chosen_widths, chosen_lengths = read_choice(sizing, groups)
    widths, lengths = dict(zip(groups, chosen_widths)), dict(zip(groups, chosen_lengths))
    try:
        schematic.write_widths(schematic_path, widths, lengths)
    except schematic.SchematicError as error:
        raise SearchError(str(error)) from None
    return widths, lengths


# Resume of a finished search with the strike benches on extracted netlists

RESUMED = ("seu", "seu_access")
RESUME_MARK = "# Resume: "


def front_points(path, groups):
    """The sizing file's data, and the front points that passed verification as (values, generation, recorded
    figures)."""
    path = Path(path)
    data = read_toml(path, "sizing file")
    if data.get("cell") != CELL:
        raise SearchError(f"{path}: sizing of cell {data.get('cell')!r}, not {CELL}")
    front = data.get("front")
    if not isinstance(front, list) or not front:
        raise SearchError(f"{path}: no [[front]] points")
    points = []
    for number, entry in enumerate(front, 1):
        widths, lengths = entry.get("widths"), entry.get("lengths")
        if not (isinstance(widths, list) and isinstance(lengths, list) and len(widths) == len(lengths) == len(groups)
                and all(isinstance(value, (int, float)) for value in widths + lengths)):
            raise SearchError(f"{path}: front point {number} does not give {len(groups)} widths and lengths")
        # a point that failed verification stays failed, so only the passed ones are judged again
        if entry.get("verified") != "passed":
            continue
        figures = {key: float(value) for key, value in entry.items()
                   if isinstance(value, (int, float)) and not isinstance(value, bool) and key != "generation"}
        points.append((tuple(round(float(value), 3) for value in widths + lengths), entry.get("generation"), figures))
    if not points:
        raise SearchError(f"{path}: no front point passed verification")
    return data, points


def resume_text(name, points, timing, verification, stands, choice, rule):
    order = list(RATIOS)
    count = len(order)
    lines = [f"{RESUME_MARK}the verified front judged again by 'hoist verify {CELL}', with the strike benches on "
             f"each point's drawing extracted with capacitance only", "",
             "[resume]", f"run = {toml_value(name)}", f"benches = {toml_value(list(RESUMED))}",
             f"access_fc = {toml_value(ACCESS_FC)}", f"verification_corners = {toml_value(verification)}",
             f"points = {len(points)}"]
    lines += [f"{key} = {toml_value(value)}" for key, value in timing.items()]
    lines += [f"choice_stands = {toml_value(stands)}", f"rule = {toml_value(rule)}", ""]
    if choice is not None and not stands:
        lines += table("resume.choice", dict(zip(order, choice.values[:count])))
        lines += table("resume.choice.lengths", dict(zip(order, choice.values[count:])))
    for point in points:
        verdict = point.verdict
        entry = dict(widths=list(point.values[:count]), lengths=list(point.values[count:]), passed=verdict.passed)
        for name in ("qcrit_fc", "access_upsets"):
            if name in verdict.figures and name in verdict.corners:
                entry[name] = round(verdict.figures[name], 6)
                entry[name.replace("_fc", "") + "_corner"] = verdict.corners[name]
        if verdict.failures:
            entry["failures"] = verdict.failures
        lines += ["[[resume.front]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()] + [""]
    return "\n".join(lines).rstrip() + "\n"


def resume(args, run_entry=None, say=print):
    """Run the strike benches of every verified front point of a sizing file on its extracted netlist, judge
    each point again and choose again."""
    sizing = Path(args.sizing)
    cell = Cell.load(args.schematic, args.netlist)
    data, front = front_points(sizing, cell.order)
    corners = ngspice.load_corners(LIMITS)
    verification = args.verify.split(",") if args.verify else list(data.get("verification_corners") or corners)
    if unknown := sorted(set(verification) - set(corners)):
        raise SearchError(f"no verification corner {', '.join(unknown)}")

    # the record and the point netlists of the search's folder
    folder = Path(args.folder)
    record = open_record(folder / "record.jsonl", cell, create=True)
    netlists = Netlists(cell, folder / "netlists")
    tag = stand_in_tag
    if run_entry is None:
        for tool in ("ngspice", "signoff"):
            if shutil.which(tool) is None:
                raise SearchError(f"{tool} is not on PATH")
        run_entry, tag = spice_runner(cell, corners, netlists), netlists.tag
    name = f"{data.get('run', 'search')}-resume"
    runs = Runs(record, folder / "runs" / name, args.jobs, run_entry)

    # smallest points first, so that the choice's runs finish early
    front.sort(key=lambda item: item[2].get("area_um2", math.inf))
    say(f"verify {CELL}: {len(front)} verified front points of {sizing}, {' and '.join(RESUMED)} at "
        f"{len(verification)} corners on extracted netlists")
    start = time.monotonic()
    keys = {values: [entry_key(values, bench, corner, netlist=tag(values, bench))
                     for corner in verification for bench in RESUMED] for values, _, _ in front}
    entries = runs.ensure([key for own in keys.values() for key in own])
    wall = time.monotonic() - start

    points = []
    for values, generation, figures in front:
        verdict = reverify(figures, {key: entries[key] for key in keys[values]})
        points.append(Point(values, generation, None, verdict=verdict))
        say(f"verify [{sizes(values)}] {verdict.summary()}")
    choice, rule = choose(points)
    old = tuple(data["choice"][group] for group in cell.order) + tuple(
        data["choice"]["lengths"][group] for group in cell.order) if isinstance(data.get("choice"), dict) else None
    stands = choice is not None and old is not None and tuple(round(value, 3) for value in old) == choice.values
    timing = dict(runs=runs.done, cpu_s=round(runs.cpu_s, 1), wall_s=round(wall, 1), jobs=args.jobs,
                  cores=len(os.sched_getaffinity(0)))

    # replace an earlier resume block
    text = sizing.read_text()
    if RESUME_MARK in text:
        text = text[:text.index(RESUME_MARK)].rstrip() + "\n"
    sizing.write_text(text + "\n" + resume_text(name, points, timing, verification, stands, choice, rule))
    say(f"verify: {runs.done} runs, ngspice {runs.cpu_s:.0f} CPU s in {wall:.0f} s wall on {args.jobs} jobs")
    if choice is None:
        say("verify: no verified point holds every row now; the choice is left as it was")
    elif stands:
        say(f"verify: the choice [{sizes(choice.values)}] still holds every row with its guard ({rule}) and stands")
    else:
        say(f"verify: the choice is now [{sizes(choice.values)}] ({rule}), written to [resume.choice] in {sizing}; "
            f"run 'hoist apply {CELL}'")
    return points, choice, stands


# Command

def run_search(args, run_entry=None, say=print):
    settings = Settings(seed=args.seed, population=args.population, generations=args.generations,
                        method=args.method, samples=args.samples,
                        verification=tuple(args.verify.split(",")) if args.verify else None,
                        screening={bench: args.screen.split(",") for bench in SCREENING} if args.screen else None)
    if settings.population < LEAST_FEASIBLE or settings.generations < 1 or settings.samples < 2:
        raise SearchError(f"population must be at least {LEAST_FEASIBLE}, generations at least 1 and "
                          f"samples at least 2")
    folder = Path(args.folder)
    name = args.name or f"{settings.method}-seed{settings.seed}-p{settings.population}-g{settings.generations}"
    run = folder / "runs" / name
    described = dict(seed=settings.seed, population=settings.population, generations=settings.generations,
                     method=settings.method, screening=settings.screening, verification=settings.verification,
                     samples=settings.samples, short=args.short, paper_start=args.paper_start,
                     first_search=str(args.first_search), sweep=str(args.sweep))
    described = json.loads(json.dumps(described))

    run, schematic_path = open_run(run, name, described, args)

    cell = Cell.load(schematic_path, args.netlist)
    if settings.method == "nsga2" and not args.paper_start:
        settings.seeds = seeded_members(cell.order, settings.population, args.first_search, args.sweep)
    corners = ngspice.load_corners(LIMITS)
    record = open_record(folder / "record.jsonl", cell, create=True)
    netlists = Netlists(cell, folder / "netlists")
    tag = None
    if run_entry is None:
        ngspice.kit_root()
        for tool in ("ngspice", "signoff"):
            if shutil.which(tool) is None:
                raise SearchError(f"{tool} is not on PATH")
        run_entry = spice_runner(cell, corners, netlists)
        tag = netlists.tag
    runs = Runs(record, run, args.jobs, run_entry)

    log = open(run / "log.txt", "a")

    def tell(text):
        say(text)
        log.write(text + "\n")
        log.flush()

    start = time.monotonic()
    search = Search(cell, settings, runs, drawer(cell, netlists.folder), corners, say=tell, tag=tag)
    try:
        stopped = search.run()
    finally:
        log.close()
    wall = time.monotonic() - start
    timing = dict(runs=runs.done, cpu_s=round(runs.cpu_s, 1), wall_s=round(wall, 1),
                  jobs=args.jobs, cores=len(os.sched_getaffinity(0)))

    # keep the evaluated widths of this run for the benchmark
    (run / "points.json").write_text(json.dumps(dict(described, name=name, stopped=stopped, **timing,
                                                     evaluated=search.evaluated)) + "\n")

    # choose, record and apply
    choice, rule = (None, "none") if stopped else choose(search.points.values())
    sizing = Path(args.sizing) if args.sizing and not args.short else run / "sizing.toml"
    if settings.method == "nsga2":
        sizing.parent.mkdir(parents=True, exist_ok=True)
        sizing.write_text(sizing_text(search, name, stopped, choice, rule, timing))
    say(f"search: {runs.done} runs, ngspice {runs.cpu_s:.0f} CPU s in {wall:.0f} s wall "
        f"({runs.cpu_s / max(wall, 1e-9):.2f} CPU/wall on {args.jobs} jobs)")
    if stopped or settings.method != "nsga2":
        return search, None, stopped
    if choice is None:
        say(f"search: no verified point meets the bounds, {schematic_path} is left unchanged; front in {sizing}")
        return search, None, stopped
    figures = choice.verdict.figures
    margin, row = least_margin(figures)
    if rule == "margin":
        say(f"search: the guard was not reached; the choice has the largest least margin, {margin:.4f} of the "
            f"{row} bound")
    say(f"choice [{sizes(choice.values)}]: area {figures['area_um2']:.2f} um2, RSNM {figures['rsnm_mv']:.1f} mV, "
        f"{figures['rsnm_supply_mv']:.1f} mV at the supply ends, hot hold {figures['hold_power_hot_nw']:.3g} nW, "
        f"written to {sizing}")
    if args.short:
        apply(sizing, schematic_path)
        say(f"search: the choice is written into the copy {schematic_path}")
    return search, choice, stopped


# The short form's one generation is its four seeded members, so that CI runs every stage end to end
# once, and the loop over later generations is held by the unit tests.
SHORT = dict(population=4, generations=1, screen="tt_27", verify="tt_27,sf_125", samples=8)


def main(args, run_entry=None):
    import sys

    for key, value in (("schematic", SCHEMATIC), ("netlist", NETLIST), ("sizing", SIZING)):
        if getattr(args, key, None) is None:
            setattr(args, key, str(value))
    if args.command == "search" and args.samples is None:
        args.samples = SAMPLES
    try:
        if args.command == "verify":
            args.folder = args.folder or str(FOLDER)
            _, choice, _ = resume(args, run_entry)
            return 0 if choice is not None else 3
        if args.command == "apply":
            widths, lengths = apply(args.sizing, args.schematic)
            print(f"hoist apply: {args.schematic} now has " + ", ".join(
                f"{group} {widths[group]:.3f}/{lengths[group]:.3f} um" for group in widths) + " (W/L)")
            print("hoist apply: run 'make' to netlist, redraw and sign off the cell")
            return 0
        if args.folder is None:
            args.folder = str(FOLDER.parent.parent / "search-short" / CELL if args.short else FOLDER)
        _, choice, stopped = run_search(args, run_entry)
    except (SearchError, ngspice.SpiceError) as error:
        print(f"hoist {args.command}: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("hoist search: stopped; every finished run is in the record, continue with --resume", file=sys.stderr)
        return 130
    if stopped:
        return 3
    return 0 if choice is not None or args.method == "random" else 3

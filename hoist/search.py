"""Sizing search of the bitcell"""

import hashlib
import importlib.util
import json
import math
import os
import queue
import re
import shutil
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hoist import benches, measures, netlist, ngspice, schematic, seu

ROOT = Path(__file__).resolve().parent.parent
CELL = "rhsp16t"
PORTS = ("BL", "BLB", "WL", "WWL", "VDD", "VSS")
SCHEMATIC = ROOT / "cells" / "rhsp16t.sch"
NETLIST = ROOT / "build" / "netlist" / "rhsp16t.spice"
LIMITS = ROOT / "signoff" / "rhsp16t.limits.toml"
LAYOUT = ROOT / "layout" / "rhsp16t.py"
FOLDER = ROOT / "build" / "search" / "rhsp16t"
SIZING = ROOT / "sizing" / "rhsp16t.toml"

# Width grid of every group, at one channel length
GRID_UM = 0.005
LEAST_UM = 0.15
MOST_UM = 2.0
LENGTH_UM = 0.13
STEPS = round((MOST_UM - LEAST_UM) / GRID_UM)

# Paper's widths, as ratios to an access width of 0.45 um
ACCESS_UM = 0.45
RATIOS = {"access_n": 1.0, "access_p": 1.0, "pulldown": 1.0, "pullup_stack": 0.5,
          "internal_pullup": 0.34, "read_stack": 1.7, "read_partner": 1.7}

# Bounds that the search holds: the electrical rows 10 % beyond their locked bounds, spacing as locked
AT_LEAST, AT_MOST = "at least", "at most"
GUARDS = {
    "rsnm_mv": (AT_LEAST, 165.0),
    "rsnm_mc_mv": (AT_LEAST, 110.0),
    "wwtv_mv": (AT_LEAST, 275.0),
    "hold_power_nw": (AT_MOST, 0.9),
    "qcrit_fc": (AT_LEAST, 110.0),
    "spacing_um": (AT_LEAST, 1.62),
}
SCREENED = ("rsnm_mv", "wwtv_mv", "hold_power_nw", "spacing_um")
FAILURE = 10.0

# Objectives, each turned into a least value for pymoo
OBJECTIVES = (("rsnm_mv", -1.0), ("wwtv_mv", -1.0), ("hold_power_nw", 1.0), ("area_um2", 1.0))
# Used as placeholders only until a first point has been drawn and run
FALLBACK = (0.0, 0.0, 1e3, 1e3)

# Corners of each screening bench, and of verification
SCREENING = {"rsnm": ("sf_125", "ss_m55"), "wwtv": "all", "hold": ("tt_27",), "strike": ("tt_27", "ss_m55", "ff_125")}
HOLD_CORNER = "tt_27"
HOT_CORNER = "ff_125"
MC_CORNER = "tt_27"
SAMPLES = 40
VERIFY_EVERY = 3
LEAST_FEASIBLE = 4

DRAWING = "layout"
BENCHES = ("layout", "rsnm", "wwtv", "hold", "strike", "seu", "rsnm_mc")
# Bench whose screening corner a failed verification row adds
SCREENS = {"rsnm_mv": "rsnm", "rsnm_mc_mv": "rsnm", "wwtv_mv": "wwtv", "hold_power_nw": "hold", "qcrit_fc": "strike"}

# Files whose change makes the figures of an old record stale
SOURCES = ["benches/hold.sp", "benches/rsnm.sp", "benches/wwtv.sp", "benches/seu.sp", "hoist/measures.py",
           "hoist/post.py", "hoist/seu.py", "hoist/ngspice.py", "hoist/netlist.py", "layout/rhsp16t.py",
           "layout/devices.py", "signoff/rhsp16t.limits.toml"]


class SearchError(RuntimeError):
    """A search that cannot go on."""


class RecordError(SearchError):
    """A record that cannot be read or does not belong to this search."""


# Widths

def snap(width):
    """The nearest grid width inside the range, in um."""
    return round(min(max(width, LEAST_UM), MOST_UM) / GRID_UM) * GRID_UM


def paper_widths(groups):
    return tuple(round(snap(RATIOS[group] * ACCESS_UM), 3) for group in groups)


def to_index(widths):
    return [round((width - LEAST_UM) / GRID_UM) for width in widths]


def to_widths(index):
    return tuple(round(LEAST_UM + GRID_UM * int(round(step)), 3) for step in index)


def draw_near(rng, paper, grid=snap):
    """One member drawn log-uniformly between half and twice the paper's widths, snapped by grid."""
    return tuple(round(grid(width * math.exp(rng.uniform(math.log(0.5), math.log(2.0)))), 3) for width in paper)


def first_population(rng, paper, count, grid=snap):
    """The paper's widths and count - 1 distinct members drawn near them."""
    members = [tuple(paper)]
    tries = 0
    while len(members) < count:
        member = draw_near(rng, paper, grid)
        tries += 1
        if member not in members:
            members.append(member)
        elif tries > 100 * count:
            raise SearchError(f"cannot draw {count} distinct first members")
    return members


def label(widths):
    return " ".join(f"{width:.3f}" for width in widths)


# Cell

@dataclass
class Cell:
    """The searched cell: its groups in schematic order and the netlist that hoist resizes."""
    name: str
    schematic: Path
    netlist: Path
    groups: dict
    text: str
    ports: tuple = PORTS

    @classmethod
    def load(cls, schematic_path=SCHEMATIC, netlist_path=NETLIST, name=CELL, ports=PORTS):
        try:
            instances = schematic.read(schematic_path)
        except schematic.SchematicError as error:
            raise SearchError(str(error)) from None
        groups = schematic.groups(instances)
        lengths = sorted({instance.l_um for instance in instances if abs(instance.l_um - LENGTH_UM) > 1e-9})
        if lengths:
            raise SearchError(f"{schematic_path}: lengths {lengths} um, the search holds L at {LENGTH_UM} um")
        unknown = sorted(set(groups) - set(RATIOS))
        if unknown or len(groups) != len(RATIOS):
            raise SearchError(f"{schematic_path}: groups {', '.join(groups)} are not the bitcell's seven")

        # the netlist must hold exactly the schematic's devices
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
        return cls(name, Path(schematic_path), Path(netlist_path), groups, text, tuple(ports))

    @property
    def order(self):
        return list(self.groups)

    def devices(self, widths):
        return {device: width for group, width in zip(self.order, widths) for device in self.groups[group]}

    def write(self, widths, folder):
        """Write the netlist of one set of widths, once, and return its path."""
        digest = hashlib.sha256(label(widths).encode()).hexdigest()[:12]
        path = Path(folder) / f"{self.name}_{digest}.spice"
        if not path.exists():
            text = netlist.resize(self.text, self.devices(widths), self.name, self.ports, path=self.netlist)
            path.parent.mkdir(parents=True, exist_ok=True)

            # a partial file of each thread's own, since two workers can write the same widths
            partial = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
            partial.write_text(text)
            partial.replace(path)
        return path

    def digest(self):
        """Fingerprint of the benches, measures, drawing and cell topology behind every figure."""
        hasher = hashlib.sha256()
        for source in SOURCES:
            hasher.update((ROOT / source).read_bytes())
        hasher.update(re.sub(r"(?<=\s)w=\S+", "w=", self.text).encode())
        return hasher.hexdigest()[:16]


# Record

def entry_key(widths, bench, corner, seed=None):
    return (tuple(round(width, 3) for width in widths), bench, corner, seed)


class Record:
    """Append-only record of every run, keyed by widths, bench, corner and sample seed."""

    def __init__(self, path, groups, digest, cell=CELL, widths=(LEAST_UM, MOST_UM), benches=BENCHES):
        self.path = Path(path)
        self.groups = list(groups)
        self.digest = digest
        self.cell = cell
        self.least, self.most = widths
        self.benches = tuple(benches)
        self.entries = {}
        self.lock = threading.Lock()

    @classmethod
    def open(cls, path, groups, digest, create=False, **cell):
        record = cls(path, groups, digest, **cell)
        if record.path.exists():
            record.load()
        elif create:
            record.path.parent.mkdir(parents=True, exist_ok=True)
            record.write({"kind": "header", "cell": record.cell, "groups": record.groups, "digest": digest})
        else:
            raise RecordError(f"{record.path}: no record to resume")
        return record

    def write(self, item):
        line = json.dumps(item, sort_keys=True) + "\n"
        with self.lock, open(self.path, "a") as handle:
            handle.write(line)
            handle.flush()
            os.fsync(handle.fileno())

    def load(self):
        try:
            lines = self.path.read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise RecordError(f"{self.path}: cannot read ({error})") from None
        if not lines:
            raise RecordError(f"{self.path}: empty record, no header")
        for number, line in enumerate(lines, 1):
            where = f"{self.path}: line {number}"
            try:
                item = json.loads(line)
            except json.JSONDecodeError:
                raise RecordError(f"{where}: not a JSON record line") from None
            if not isinstance(item, dict):
                raise RecordError(f"{where}: not a record entry")
            if number == 1:
                self.check_header(item, where)
            elif item.get("kind") == "run":
                key, entry = self.parse_run(item, where)
                self.entries.setdefault(key, entry)
            else:
                raise RecordError(f"{where}: unknown kind {item.get('kind')!r}")

    def check_header(self, item, where):
        if item.get("kind") != "header":
            raise RecordError(f"{where}: the record has no header")
        if item.get("cell") != self.cell or item.get("groups") != self.groups:
            raise RecordError(f"{where}: record of cell {item.get('cell')} with groups {item.get('groups')}, "
                              f"not {self.cell} with {self.groups}")
        if item.get("digest") != self.digest:
            raise RecordError(f"{where}: record written with other benches, measures or drawing "
                              f"(digest {item.get('digest')}, now {self.digest}); move it away to start afresh")

    def parse_run(self, item, where):
        widths = item.get("widths")
        if not isinstance(widths, dict) or sorted(widths) != sorted(self.groups):
            raise RecordError(f"{where}: widths do not name the groups {', '.join(self.groups)}")
        values = []
        for group in self.groups:
            width = widths[group]
            if not isinstance(width, (int, float)) or not self.least - 1e-9 <= width <= self.most + 1e-9:
                raise RecordError(f"{where}: width {group}={width!r} is outside {self.least} to {self.most} um")
            values.append(float(width))
        bench, corner, seed = item.get("bench"), item.get("corner"), item.get("seed")
        if bench not in self.benches or not isinstance(corner, str) or not (seed is None or isinstance(seed, int)):
            raise RecordError(f"{where}: bad bench, corner or seed ({bench!r}, {corner!r}, {seed!r})")
        figures, error = item.get("figures"), item.get("error")
        if (figures is None) == (error is None):
            raise RecordError(f"{where}: an entry holds either figures or an error")
        if figures is not None and (not isinstance(figures, dict) or not all(
                isinstance(value, (int, float)) and math.isfinite(value) for value in figures.values())):
            raise RecordError(f"{where}: figures are not finite numbers")
        if error is not None and not isinstance(error, str):
            raise RecordError(f"{where}: error is not a message")
        cpu, wall = item.get("cpu_s"), item.get("wall_s")
        if not isinstance(cpu, (int, float)) or not isinstance(wall, (int, float)):
            raise RecordError(f"{where}: no cpu_s or wall_s")
        return entry_key(values, bench, corner, seed), dict(figures=figures, error=error, cpu_s=cpu, wall_s=wall)

    def add(self, key, entry):
        widths, bench, corner, seed = key
        self.write(dict(kind="run", widths=dict(zip(self.groups, widths)), bench=bench, corner=corner, seed=seed,
                        **entry))
        with self.lock:
            self.entries.setdefault(key, entry)

    def get(self, key):
        return self.entries.get(key)


# Runs

class Runs:
    """Runs the record's missing entries on a pool of workers, one folder a worker."""

    def __init__(self, record, folder, jobs, run_entry):
        if jobs < 1:
            raise SearchError(f"jobs must be at least 1, not {jobs}")
        self.record = record
        self.jobs = jobs
        self.run_entry = run_entry
        self.free = queue.Queue()
        for index in range(jobs):
            self.free.put(Path(folder) / "work" / f"w{index:02d}")
        self.done = 0
        self.cpu_s = 0.0

    def work(self, key):
        where = self.free.get()
        try:
            shutil.rmtree(where, ignore_errors=True)
            where.mkdir(parents=True)
            usage = []
            start = time.monotonic()
            try:
                figures, error = self.run_entry(key, where, usage), None
                figures = {name: float(value) for name, value in figures.items()}
            except (ngspice.SpiceError, measures.MeasureError) as failure:
                figures, error = None, str(failure).replace(str(where), "<run>")
            entry = dict(figures=figures, error=error, cpu_s=round(sum(usage), 3),
                         wall_s=round(time.monotonic() - start, 3))
            self.record.add(key, entry)
            return key, entry
        finally:
            self.free.put(where)

    def ensure(self, keys):
        """Return the entry of every key, running those that the record lacks."""
        found = {key: self.record.get(key) for key in keys}
        missing = list(dict.fromkeys(key for key, entry in found.items() if entry is None))
        if not missing:
            return found
        pool = ThreadPoolExecutor(max_workers=self.jobs)
        try:
            futures = [pool.submit(self.work, key) for key in missing]
            for future in as_completed(futures):
                key, entry = future.result()
                found[key] = entry
                self.done += 1
                self.cpu_s += entry["cpu_s"]
        finally:
            # let the running entries finish and reach the record; drop the queued ones
            pool.shutdown(wait=True, cancel_futures=True)
        return found


def spice_runner(cell, corners, netlists):
    """The real run of one entry: ngspice on the netlist of its widths."""

    def run_entry(key, where, usage):
        widths, bench, corner_name, seed = key
        path = [cell.write(widths, netlists)]
        corner = corners[corner_name]
        if bench in ("rsnm", "wwtv", "hold"):
            return benches.evaluate(bench, path, corner, where, usage=usage)
        if bench == "rsnm_mc":
            return benches.evaluate("rsnm", path, corner, where, seed=seed, usage=usage)
        strike = seu.striker(path, where, float(corner["vdd"]), corner=corner, usage=usage)
        if bench == "strike":
            flips = strike({case: seu.FIRST_FC if case in seu.SINGLES else 0.0 for case in seu.CASES})
            return {f"flipped_{case}": float(flips[case]) for case in seu.SINGLES}
        if bench == "seu":
            searches = seu.bisect(strike, list(seu.SINGLES))
            return {f"qcrit_{case}_fc": searches[case].held for case in seu.SINGLES}
        raise SearchError(f"no bench {bench}")

    return run_entry


def load_layout(path=LAYOUT):
    spec = importlib.util.spec_from_file_location(f"{Path(path).stem}_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drawer(cell, netlists, layout=None):
    """Area and least hardened spacing of the drawing at one set of widths, or the script's refusal."""
    layout = layout or load_layout()

    def draw(widths):
        try:
            devices = layout.read_netlist(cell.write(widths, netlists))
            _, figures = layout.build(devices)
        except (layout.LayoutError, ValueError) as error:
            return None, f"drawing refused: {error}"
        return {"area_um2": round(figures["width"] * figures["height"], 6), "width_um": figures["width"],
                "height_um": figures["height"], "spacing_um": min(figures["spacing"].values())}, None

    return draw


# Judgement

def miss(name, value):
    """The miss of one figure, normalised to its guarded bound; zero or less is met."""
    sense, bound = GUARDS[name]
    gap = bound - value if sense == AT_LEAST else value - bound
    return round(gap / bound, 9)


@dataclass
class Judgement:
    figures: dict
    failures: list
    corners: dict = field(default_factory=dict)

    @property
    def failed(self):
        return bool(self.failures)

    def constraints(self):
        """The pymoo constraints: one normalised miss a screened row, and the failure violation."""
        misses = [miss(name, self.figures[name]) if name in self.figures and not self.failed else 0.0
                  for name in SCREENED]
        return misses + [FAILURE if self.failed else 0.0]

    def violation(self):
        return sum(max(0.0, value) for value in self.constraints())

    @property
    def feasible(self):
        return self.violation() <= 0.0

    def objectives(self, placeholder):
        if self.failed:
            return list(placeholder)
        return [sign * self.figures[name] for name, sign in OBJECTIVES]

    def misses(self):
        return [f"{name} {self.figures[name]:.4g} {GUARDS[name][0]} {GUARDS[name][1]:g}"
                for name in SCREENED if name in self.figures and miss(name, self.figures[name]) > 0]


def worst(entries, bench, figure, pick):
    """The worst value of one figure over a bench's corners, and the corner that gave it."""
    values = [(entry["figures"][figure], corner) for (_, name, corner, _), entry in entries.items()
              if name == bench and entry["figures"] is not None]
    if not values:
        raise SearchError(f"no {bench} figures to judge")
    return pick(values, key=lambda item: item[0])


def failures_of(entries):
    found = []
    for (_, bench, corner, seed), entry in entries.items():
        where = f"{bench} at {corner}" + (f" seed {seed}" if seed is not None else "")
        if entry["error"] is not None:
            found.append(f"{where}: {entry['error']}")
        elif bench == "strike":
            flipped = [case for case in seu.SINGLES if entry["figures"].get(f"flipped_{case}")]
            if flipped:
                found.append(f"{where}: {', '.join(flipped)} flips at {seu.FIRST_FC:g} fC")
    return found


def screen(drawing, entries):
    """Judge one set of widths from its drawing and its screening entries."""
    figures, failures = {}, []
    if drawing["error"] is not None:
        return Judgement(figures, [f"{DRAWING}: {drawing['error']}"])
    figures.update(area_um2=drawing["figures"]["area_um2"], spacing_um=drawing["figures"]["spacing_um"])
    failures = failures_of(entries)
    if failures:
        return Judgement(figures, failures)
    judgement = Judgement(figures, [])
    for name, bench, figure, pick in (("rsnm_mv", "rsnm", "rsnm_mv", min), ("wwtv_mv", "wwtv", "wwtv_mv", min),
                                      ("hold_power_nw", "hold", "hold_power_nw", max)):
        figures[name], judgement.corners[name] = worst(entries, bench, figure, pick)
    return judgement


@dataclass
class Verdict:
    passed: bool
    figures: dict
    corners: dict
    failures: list
    adds: list

    def summary(self):
        return "passed" if self.passed else "failed: " + "; ".join(self.failures)


def verify(drawing, entries):
    """Judge a screened point from its verification entries at every corner and sample."""
    figures, corners, failures, adds = {}, {}, [], []
    figures.update(area_um2=drawing["figures"]["area_um2"], spacing_um=drawing["figures"]["spacing_um"])

    # a run that fails adds its bench's corner, except the hot hold run, which no row screens
    for (_, bench, corner, seed), entry in entries.items():
        if entry["error"] is not None:
            failures.append(f"{bench} at {corner}{f' seed {seed}' if seed is not None else ''}: {entry['error']}")
            if not (bench == "hold" and corner == HOT_CORNER):
                adds.append(("strike" if bench == "seu" else "rsnm" if bench == "rsnm_mc" else bench, corner))
    if failures:
        return Verdict(False, figures, corners, failures, sorted(set(adds)))

    # worst of each row over its corners
    corner_entries = {key: entry for key, entry in entries.items() if key[1] != "rsnm_mc"}
    hold = {key: entry for key, entry in corner_entries.items() if key[1] == "hold" and key[2] == HOLD_CORNER}
    hot = {key: entry for key, entry in corner_entries.items() if key[1] == "hold" and key[2] == HOT_CORNER}
    figures["rsnm_mv"], corners["rsnm_mv"] = worst(corner_entries, "rsnm", "rsnm_mv", min)
    figures["wwtv_mv"], corners["wwtv_mv"] = worst(corner_entries, "wwtv", "wwtv_mv", min)
    figures["hold_power_nw"], corners["hold_power_nw"] = worst(hold, "hold", "hold_power_nw", max)
    figures["hold_power_hot_nw"], corners["hold_power_hot_nw"] = worst(hot, "hold", "hold_power_nw", max)
    charges = [(entry["figures"][f"qcrit_{case}_fc"], corner) for (_, bench, corner, _), entry in entries.items()
               if bench == "seu" for case in seu.SINGLES]
    if not charges:
        raise SearchError("no critical charges to judge")
    figures["qcrit_fc"], corners["qcrit_fc"] = min(charges, key=lambda item: item[0])

    # mean minus 3 sigma over the samples
    samples = [entry["figures"]["rsnm_mv"] for key, entry in entries.items() if key[1] == "rsnm_mc"]
    if len(samples) < 2:
        raise SearchError(f"{len(samples)} Monte Carlo samples, at least 2 are needed for a sigma")
    mean, sigma = float(np.mean(samples)), float(np.std(samples, ddof=1))
    figures.update(rsnm_mc_mean_mv=mean, rsnm_mc_sigma_mv=sigma, rsnm_mc_mv=mean - 3 * sigma)
    corners["rsnm_mc_mv"] = MC_CORNER

    for name in GUARDS:
        if miss(name, figures[name]) > 0:
            failures.append(f"{name} {figures[name]:.4g} at {corners.get(name, 'layout')}, "
                            f"{GUARDS[name][0]} {GUARDS[name][1]:g}")
            if name in SCREENS:
                adds.append((SCREENS[name], corners[name]))
    return Verdict(not failures, figures, corners, failures, sorted(set(adds)))


def choose(points):
    """The verified point with the least drawn area, ties going to the lower hot hold power."""
    passed = [point for point in points if point.verdict is not None and point.verdict.passed]
    if not passed:
        return None
    return min(passed, key=lambda point: (round(point.verdict.figures["area_um2"], 6),
                                          point.verdict.figures["hold_power_hot_nw"]))


def non_dominated(rows):
    """Indices of the rows that no other row dominates, all objectives least."""
    rows = np.asarray(rows, dtype=float)
    keep = []
    for index, row in enumerate(rows):
        dominated = np.any(np.all(rows <= row, axis=1) & np.any(rows < row, axis=1))
        if not dominated:
            keep.append(index)
    return keep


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

    @property
    def budget(self):
        return self.population * self.generations


@dataclass
class Point:
    widths: tuple
    generation: int
    judgement: Judgement
    objectives: list = None
    verdict: Verdict = None


def screening_set(settings, corners):
    if settings.screening is not None:
        return {bench: list(names) for bench, names in settings.screening.items()}
    return {bench: list(corners) if names == "all" else list(names) for bench, names in SCREENING.items()}


class Loop:
    """What every cell's search shares: one drawing of each point, screening of a batch, the front, and
    NSGA-II on grid indices. A subclass gives screening_keys, screen_point and line."""

    def drawing(self, widths):
        key = entry_key(widths, DRAWING, DRAWING)
        entry = self.runs.record.get(key)
        if entry is None:
            start = time.monotonic()
            figures, error = self.draw(widths)
            entry = dict(figures=figures, error=error, cpu_s=0.0, wall_s=round(time.monotonic() - start, 3))
            self.runs.record.add(key, entry)
        return entry

    def judge(self, batch, generation, count=True):
        """Screen a batch of widths, update the placeholders and return its points in order."""
        drawings = {widths: self.drawing(widths) for widths in batch}
        keys = [key for widths in batch if drawings[widths]["error"] is None for key in self.screening_keys(widths)]
        entries = self.runs.ensure(keys)
        points = []
        for widths in batch:
            own = {key: entries[key] for key in self.screening_keys(widths)} if drawings[widths]["error"] is None else {}
            judgement = self.screen_point(drawings[widths], own)

            # a point seen before keeps its generation and verdict
            point = self.points.get(widths)
            if point is None:
                point = self.points[widths] = Point(widths, generation, judgement)
            point.judgement = judgement
            points.append(point)

        # failed points take the worst objectives seen so far
        good = [point.judgement.objectives(None) for point in self.points.values() if not point.judgement.failed]
        if good:
            self.placeholder = [float(value) for value in np.max(np.array(good), axis=0)]
        for point in points:
            point.objectives = point.judgement.objectives(self.placeholder)
            if count:
                self.evaluations += 1
                self.evaluated.append((generation, list(point.widths)))
                self.say(self.line(point))
        return points

    def front(self):
        candidates = [point for point in self.points.values()
                      if point.judgement.feasible and not (point.verdict and not point.verdict.passed)]
        if not candidates:
            return []
        return [candidates[index] for index in non_dominated([point.objectives for point in candidates])]

    @staticmethod
    def nsga2(first, steps, objectives, constraints, settings):
        """NSGA-II on the grid indices, started from the first population."""
        from pymoo.algorithms.moo.nsga2 import NSGA2
        from pymoo.core.problem import Problem
        from pymoo.operators.crossover.sbx import SBX
        from pymoo.operators.mutation.pm import PM
        from pymoo.operators.repair.rounding import RoundingRepair

        problem = Problem(n_var=len(first[0]), n_obj=objectives, n_ieq_constr=constraints, xl=0, xu=steps,
                          vtype=int)
        algorithm = NSGA2(pop_size=settings.population, sampling=np.array(first),
                          crossover=SBX(prob=0.9, eta=15, vtype=float, repair=RoundingRepair()),
                          mutation=PM(eta=20, vtype=float, repair=RoundingRepair()),
                          eliminate_duplicates=True)
        algorithm.setup(problem, seed=settings.seed)
        return algorithm

    @staticmethod
    def set_values(population, points):
        population.set("F", np.array([point.objectives for point in points], dtype=float),
                       "G", np.array([point.judgement.constraints() for point in points], dtype=float))
        for individual in population:
            individual.CV = None
            individual.evaluated = {"F", "G", "H"}


class Search(Loop):
    """NSGA-II over the group widths, or random draws in the first population's range."""

    def __init__(self, cell, settings, runs, draw, corners, say=print):
        self.cell = cell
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
            if unknown := sorted(set(names) - set(self.corners)):
                raise SearchError(f"no corner {', '.join(unknown)} for {bench} screening")
        if unknown := sorted(set(self.verification) - set(self.corners)):
            raise SearchError(f"no verification corner {', '.join(unknown)}")

    def screening_keys(self, widths):
        return [entry_key(widths, bench, corner) for bench, names in self.screening.items() for corner in names]

    def screen_point(self, drawing, entries):
        return screen(drawing, entries)

    def line(self, point):
        judgement = point.judgement
        head = f"eval {self.evaluations}/{self.settings.budget} gen {point.generation} [{label(point.widths)}]"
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
    def verification_keys(self, widths):
        keys = []
        for corner in self.verification:
            keys += [entry_key(widths, "rsnm", corner), entry_key(widths, "wwtv", corner),
                     entry_key(widths, "seu", corner)]
        keys += [entry_key(widths, "hold", HOLD_CORNER), entry_key(widths, "hold", HOT_CORNER)]
        keys += [entry_key(widths, "rsnm_mc", MC_CORNER, seed) for seed in range(1, self.settings.samples + 1)]
        return keys

    def verify_front(self):
        """Verify the front's new points; return the screening corners that their failures add."""
        front = self.front()
        fresh = [point for point in front if point.verdict is None]
        self.say(f"verify: {len(front)} points on the front, {len(fresh)} not verified yet")
        if not fresh:
            return []
        keys = [key for point in fresh for key in self.verification_keys(point.widths)]
        entries = self.runs.ensure(keys)
        added = []
        for point in fresh:
            own = {key: entries[key] for key in self.verification_keys(point.widths)}
            point.verdict = verify(self.drawing(point.widths), own)
            self.say(f"verify [{label(point.widths)}] {point.verdict.summary()}")
            for bench, corner in point.verdict.adds:
                if corner not in self.screening[bench]:
                    self.screening[bench].append(corner)
                    added.append((bench, corner))
                    self.say(f"screening: {corner} joins the {bench} corners")
        return added

    # the loop
    def run(self):
        from pymoo.core.population import Population

        settings = self.settings
        rng = np.random.default_rng(settings.seed)
        paper = paper_widths(self.cell.order)
        first = first_population(rng, paper, settings.population)
        self.say(f"search {self.cell.name}: {settings.method}, seed {settings.seed}, {settings.population} "
                 f"candidates for {settings.generations} generations, {len(paper)} groups "
                 f"({', '.join(self.cell.order)})")
        self.say("screening: " + ", ".join(f"{bench} at {' '.join(names)}" for bench, names in self.screening.items()))

        algorithm = None
        if settings.method == "nsga2":
            algorithm = self.nsga2([to_index(w) for w in first], STEPS, len(OBJECTIVES), len(SCREENED) + 1,
                                   settings)

        stopped = None
        for generation in range(1, settings.generations + 1):
            # ask for the next widths
            if algorithm is not None:
                infills = algorithm.ask()
                rows = [to_widths(index) for index in infills.get("X")]
                while len(rows) < settings.population:
                    rows.append(draw_near(rng, paper))
                    infills = Population.merge(infills, Population.new(X=np.array([to_index(rows[-1])])))
            else:
                rows = first if generation == 1 else [draw_near(rng, paper) for _ in range(settings.population)]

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
                    rows = [to_widths(index) for index in population.get("X")]
                    self.say(f"screening: the population of generation {generation} is judged at the new corners")
                    self.set_values(population, self.judge(rows, generation, count=False))
        return stopped


# Sizing file

def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        return f"{float(value):.6g}" if math.isfinite(value) and float(value) != int(value) else f"{float(value):.1f}"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(f"no TOML form for {value!r}")


def table(name, values):
    return [f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in values.items()] + [""]


def sizing_text(search, run, stopped, choice, timing):
    settings = search.settings
    order = search.cell.order
    lines = [f"# {search.cell.name} sizing from the pymoo search",
             f"# Written by hoist search (hoist/search.py); 'hoist apply {search.cell.name}' writes the choice "
             f"into the schematic.", ""]
    head = dict(cell=search.cell.name, run=run, method=settings.method, seed=settings.seed,
                population=settings.population, generations=settings.generations, budget=settings.budget,
                evaluations=search.evaluations, groups=order, verification_corners=search.verification,
                samples=settings.samples, **timing)
    lines += [f"{key} = {toml_value(value)}" for key, value in head.items()] + [""]
    if stopped:
        lines += [f"stopped = {toml_value(stopped)}", ""]
    lines += table("screening", search.screening)
    lines += table("paper", dict(zip(order, paper_widths(order))))
    if choice is not None:
        lines += table("choice", dict(zip(order, choice.widths)))
        lines += table("choice.figures", {key: round(value, 6) for key, value in choice.verdict.figures.items()})
        lines += table("choice.corners", choice.verdict.corners)
    else:
        lines += ["# No verified point qualifies, so there is no choice.", ""]

    # the final front, then the points that failed verification
    rejected = [point for point in search.points.values() if point.verdict and not point.verdict.passed]
    for title, points in (("front", search.front()), ("rejected", rejected)):
        for point in points:
            figures = point.verdict.figures if point.verdict else point.judgement.figures
            entry = dict(widths=list(point.widths), generation=point.generation,
                         verified=("passed" if point.verdict.passed else "failed") if point.verdict else "no")
            entry.update({key: round(value, 6) for key, value in figures.items()})
            if point.verdict and point.verdict.failures:
                entry["failures"] = point.verdict.failures
            lines += [f"[[{title}]]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()] + [""]
    return "\n".join(lines).rstrip() + "\n"


def read_choice(path, groups):
    """The chosen widths of a sizing file, in group order."""
    import tomllib

    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SearchError(f"{path}: no sizing file") from None
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"{path}: {error}") from None
    if data.get("cell") != CELL:
        raise SearchError(f"{path}: sizing of cell {data.get('cell')!r}, not {CELL}")
    choice = data.get("choice")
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
    return widths


def apply(sizing, schematic_path):
    """Write the chosen widths into the schematic and return them by group."""
    try:
        instances = schematic.read(schematic_path)
    except schematic.SchematicError as error:
        raise SearchError(str(error)) from None
    groups = list(schematic.groups(instances))
    widths = dict(zip(groups, read_choice(sizing, groups)))
    try:
        schematic.write_widths(schematic_path, widths)
    except schematic.SchematicError as error:
        raise SearchError(str(error)) from None
    return widths


# Command

def open_run(run, name, described, args):
    """Start a run folder, or resume one with the same settings; return it with the schematic to search.

    The short form works on a copy of the schematic in its run folder.
    """
    if args.resume:
        if not (run / "settings.json").is_file():
            raise SearchError(f"{run}: no run {name} to resume")
        try:
            earlier = json.loads((run / "settings.json").read_text())
        except json.JSONDecodeError:
            raise SearchError(f"{run / 'settings.json'}: garbled run settings") from None
        if earlier != described:
            raise SearchError(f"{run}: run {name} was started with other settings ({earlier})")
    else:
        if run.exists():
            raise SearchError(f"{run}: run {name} exists; pass --resume to continue it")
        run.mkdir(parents=True)
        (run / "settings.json").write_text(json.dumps(described, indent=1) + "\n")

    schematic_path = Path(args.schematic)
    if args.short:
        copy = run / schematic_path.name
        if not copy.exists():
            shutil.copyfile(schematic_path, copy)
        schematic_path = copy
    return run, schematic_path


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
                     samples=settings.samples, short=args.short)
    described = json.loads(json.dumps(described))

    run, schematic_path = open_run(run, name, described, args)

    cell = Cell.load(schematic_path, args.netlist)
    corners = ngspice.load_corners(LIMITS)
    record = Record.open(folder / "record.jsonl", cell.order, cell.digest(), create=True)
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

    start = time.monotonic()
    search = Search(cell, settings, runs, drawer(cell, netlists), corners, say=tell)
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
    choice = None if stopped else choose(search.points.values())
    sizing = Path(args.sizing) if args.sizing and not args.short else run / "sizing.toml"
    if settings.method == "nsga2":
        sizing.parent.mkdir(parents=True, exist_ok=True)
        sizing.write_text(sizing_text(search, name, stopped, choice, timing))
    say(f"search: {runs.done} runs, ngspice {runs.cpu_s:.0f} CPU s in {wall:.0f} s wall "
        f"({runs.cpu_s / max(wall, 1e-9):.2f} CPU/wall on {args.jobs} jobs)")
    if stopped or settings.method != "nsga2":
        return search, None, stopped
    if choice is None:
        say(f"search: no verified point qualifies, {schematic_path} is left unchanged; front in {sizing}")
        return search, None, stopped
    figures = choice.verdict.figures
    say(f"choice [{label(choice.widths)}]: area {figures['area_um2']:.2f} um2, hot hold "
        f"{figures['hold_power_hot_nw']:.3g} nW, written to {sizing}")
    if args.short:
        apply(sizing, schematic_path)
        say(f"search: the choice is written into the copy {schematic_path}")
    return search, choice, stopped


def parser():
    import argparse

    top = argparse.ArgumentParser(prog="hoist", description="Sizing search of the project's cells.")
    commands = top.add_subparsers(dest="command", required=True)

    search = commands.add_parser("search", help="search the group widths of a cell with pymoo")
    search.add_argument("cell", help="cell to size (rhsp16t or sense_amp)")
    search.add_argument("--seed", type=int, default=1)
    search.add_argument("--population", type=int, default=16, help="candidates a generation")
    search.add_argument("--generations", type=int, default=12)
    search.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once, one thread and one folder each (default: every core)")
    search.add_argument("--resume", action="store_true", help="continue a stopped run of the same settings")
    search.add_argument("--method", choices=["nsga2", "random"], default="nsga2",
                        help="random draws in the first population's range, screening only, for the benchmark")
    search.add_argument("--name", help="run name (default from method, seed and budget)")
    search.add_argument("--folder", default=None, help=f"record and runs (default {FOLDER.relative_to(ROOT)})")
    search.add_argument("--schematic", help="schematic (default cells/CELL.sch)")
    search.add_argument("--netlist", help="xschem netlist (default build/netlist/CELL.spice)")
    search.add_argument("--sizing", help="sizing file written at the end (default sizing/CELL.toml)")
    search.add_argument("--screen", help="screen every bench at these corners only (comma separated)")
    search.add_argument("--verify", help="verification corners (default all nine)")
    search.add_argument("--samples", type=int, help=f"Monte Carlo samples in verification (default {SAMPLES})")
    search.add_argument("--screen-seeds", type=int, default=8,
                        help="sense_amp: stepped offset samples in screening (default 8)")
    search.add_argument("--short", action="store_true",
                        help="CI short form: 4 candidates, 2 generations, screening at tt_27, verification at "
                             "tt_27 and sf_125 with 8 samples, written into a copy of the schematic")

    applying = commands.add_parser("apply", help="write a sizing file's choice into the schematic")
    applying.add_argument("cell", help="cell to size (rhsp16t or sense_amp)")
    applying.add_argument("--sizing", help="sizing file (default sizing/CELL.toml)")
    applying.add_argument("--schematic", help="schematic (default cells/CELL.sch)")
    applying.add_argument("--rank", type=int,
                          help="sense_amp: apply the Nth verified point by area (default: the confirmed point, "
                               "or the choice before one is confirmed)")
    return top


SHORT = dict(population=4, generations=2, screen="tt_27", verify="tt_27,sf_125", samples=8)


def main(argv=None, run_entry=None):
    import sys

    args = parser().parse_args(argv)
    from hoist import sense_search

    if args.cell == sense_search.CELL:
        return sense_search.main(args, run_entry)
    if args.cell != CELL:
        print(f"hoist: no search is defined for cell {args.cell!r} (only {CELL} and {sense_search.CELL})",
              file=sys.stderr)
        return 2
    if args.command == "apply" and args.rank is not None:
        print(f"hoist apply: {CELL} has one choice, --rank applies to {sense_search.CELL} only", file=sys.stderr)
        return 2
    for key, value in (("schematic", SCHEMATIC), ("netlist", NETLIST), ("sizing", SIZING)):
        if getattr(args, key, None) is None:
            setattr(args, key, str(value))
    if args.command == "search" and args.samples is None:
        args.samples = SAMPLES
    try:
        if args.command == "apply":
            widths = apply(args.sizing, args.schematic)
            print(f"hoist apply: {args.schematic} now has " + ", ".join(f"{g} {w:.3f} um" for g, w in widths.items()))
            print("hoist apply: run 'make' to netlist, redraw and sign off the cell")
            return 0
        if args.short:
            for key, value in SHORT.items():
                setattr(args, key, value)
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

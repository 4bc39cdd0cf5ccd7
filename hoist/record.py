"""Search record and its runs"""

import json
import math
import os
import queue
import re
import shutil
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from typing import NamedTuple

from hoist import measures, ngspice


class SearchError(RuntimeError):
    """A search that cannot go on."""


class RecordError(SearchError):
    """A record that cannot be read or does not belong to this search."""


# netlist kind and the first 16 hex digits of its SHA-256, or a failed extraction
NETLIST = re.compile(r"^(schematic|extracted):([0-9a-f]{16}|failed)$")


class Key(NamedTuple):
    """One run: every searched value, the bench, the corner, the supply (None at the corner's own), the sample
    seed, and the netlist simulated as kind:digest (None where the search keeps one netlist a point)."""
    values: tuple
    bench: str
    corner: str
    supply: float | None
    seed: int | None
    netlist: str | None = None


def entry_key(values, bench, corner, seed=None, supply=None, netlist=None):
    if netlist is not None and not NETLIST.match(netlist):
        raise SearchError(f"netlist {netlist!r} is not kind:digest")
    return Key(tuple(round(value, 3) for value in values), bench, corner,
               None if supply is None else round(float(supply), 3), seed, netlist)


def corner_label(corner, supply=None):
    return corner if supply is None else f"{corner}@{supply:g}"


class Record:
    """Append-only record of every run, keyed by the searched widths and lengths, bench, corner, supply and
    sample seed.

    A record without lengths holds widths alone, for a cell whose lengths stay as drawn.
    """

    def __init__(self, path, groups, digest, cell, widths, benches, lengths=None):
        self.path = Path(path)
        self.groups = list(groups)
        self.digest = digest
        self.cell = cell
        self.widths = tuple(widths)
        self.lengths = tuple(lengths) if lengths else None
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
            record.write(record.header())
        else:
            raise RecordError(f"{record.path}: no record to resume")
        return record

    def header(self):
        head = {"kind": "header", "cell": self.cell, "groups": self.groups, "digest": self.digest}
        if self.lengths:
            head["lengths"] = True
        return head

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
        if bool(item.get("lengths")) != bool(self.lengths):
            raise RecordError(f"{where}: record {'with' if item.get('lengths') else 'without'} searched lengths, "
                              f"the search {'has' if self.lengths else 'has none'}")
        if item.get("digest") != self.digest:
            raise RecordError(f"{where}: record written with other benches, measures or drawing "
                              f"(digest {item.get('digest')}, now {self.digest}); move it away to start afresh")

    def sizes(self, item, field, span, where):
        found = item.get(field)
        if not isinstance(found, dict) or sorted(found) != sorted(self.groups):
            raise RecordError(f"{where}: {field} do not name the groups {', '.join(self.groups)}")
        values = []
        for group in self.groups:
            value = found[group]
            if (not isinstance(value, (int, float)) or isinstance(value, bool)
                    or not span[0] - 1e-9 <= value <= span[1] + 1e-9):
                raise RecordError(f"{where}: {field[:-1]} {group}={value!r} is outside {span[0]} to {span[1]} um")
            values.append(float(value))
        return values

    def parse_run(self, item, where):
        values = self.sizes(item, "widths", self.widths, where)
        if self.lengths:
            values += self.sizes(item, "lengths", self.lengths, where)
        elif "lengths" in item:
            raise RecordError(f"{where}: lengths in a record that searches widths only")
        bench, corner, seed, supply = item.get("bench"), item.get("corner"), item.get("seed"), item.get("supply")
        if bench not in self.benches or not isinstance(corner, str) or not (seed is None or isinstance(seed, int)):
            raise RecordError(f"{where}: bad bench, corner or seed ({bench!r}, {corner!r}, {seed!r})")
        if supply is not None and (not isinstance(supply, (int, float)) or isinstance(supply, bool)
                                   or not 0.5 <= supply <= 2.0):
            raise RecordError(f"{where}: supply {supply!r} is not a voltage from 0.5 to 2.0 V")
        netlist = item.get("netlist")
        if netlist is not None and not (isinstance(netlist, str) and NETLIST.match(netlist)):
            raise RecordError(f"{where}: netlist {netlist!r} is not kind:digest")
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
        return (entry_key(values, bench, corner, seed, supply, netlist),
                dict(figures=figures, error=error, cpu_s=cpu, wall_s=wall))

    def add(self, key, entry):
        count = len(self.groups)
        line = dict(kind="run", widths=dict(zip(self.groups, key.values[:count])), bench=key.bench,
                    corner=key.corner, supply=key.supply, seed=key.seed, **entry)
        if key.netlist is not None:
            line["netlist"] = key.netlist
        if self.lengths:
            line["lengths"] = dict(zip(self.groups, key.values[count:]))
        self.write(line)
        with self.lock:
            self.entries.setdefault(key, entry)

    def get(self, key):
        return self.entries.get(key)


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

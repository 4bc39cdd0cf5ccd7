"""Batch ngspice runs at the locked corners"""

import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "ihp-sg13g2"
VOID = re.compile(r"\berror\b|failed|checkvalid|no such vector|no such command|singular matrix|timestep too small"
                  r"|iteration limit", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    """A run that cannot give a figure."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SpiceError(f"kit {KIT} not found under {root}")
    return path


def load_corners(limits):
    """Return the corners of a locked limits file by name."""
    try:
        with open(limits, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SpiceError(f"{limits}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{limits}: {error}") from None
    if data.get("kit") != KIT:
        raise SpiceError(f"{limits}: kit {data.get('kit')!r} is not {KIT}")
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    if not corners:
        raise SpiceError(f"{limits}: no corners")
    return corners


def header(corner, seed=None):
    """Return the model and condition lines for one corner, or one mismatch sample."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    section = f"mos_{corner['process']}"
    lines = []
    if seed is not None:
        if corner["process"] != "tt":
            raise SpiceError(f"mismatch samples are taken at the typical process, not {corner['process']}")
        section += "_mismatch"
        lines.append(f".option seed={int(seed)}")
    return [f".lib {models / 'cornerMOSlv.lib'} {section}"] + lines + [
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]


def compose(bench, netlists, corner, seed=None, params=None, head=None):
    """Put the corner header, the bench parameters and the cells after the bench's title line.

    head replaces the corner header with lines of the caller's own, such as an
    .include of the header that signoff writes for a command bench.
    """
    bench = Path(bench)
    if not bench.is_file():
        raise SpiceError(f"{bench}: no such bench")
    lines = bench.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{bench}: empty deck")
    for netlist in netlists:
        if not Path(netlist).is_file():
            raise SpiceError(f"{netlist}: no such netlist")
    body = list(head) if head is not None else header(corner, seed)
    body += [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    body += [f".include {Path(n).resolve()}" for n in netlists]
    return "\n".join([lines[0]] + body + lines[1:]) + "\n"


def run(deck, folder, usage=None):
    """Run one deck in its own folder and return the printed figures.

    The CPU seconds of the ngspice process are appended to usage when it is a list.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # kit init with one thread, so parallel workers share the cores
    init = (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck)

    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    returncode, cpu = execute(["ngspice", "-b", "run.sp"], folder, env)
    if usage is not None:
        usage.append(cpu)
    log = (folder / "run.log").read_text(errors="replace")

    # any error, failure or missing vector voids the run
    if returncode != 0:
        raise SpiceError(f"{folder}: ngspice exit {returncode}: {tail(log)}")
    for line in log.splitlines():
        if VOID.search(line):
            raise SpiceError(f"{folder}: {line.strip()}")
    return parse(log, folder)


def execute(command, folder, env):
    """Run a command with its output in run.log and return its exit code and CPU seconds.

    The process is reaped with wait4, because subprocess keeps no resource
    usage of its own children.
    """
    with open(folder / "run.log", "wb") as log:
        process = subprocess.Popen(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_many(jobs, workers):
    """Run (deck, folder) pairs on a pool of workers, one ngspice thread each.

    Returns one entry per job in order, the figures or the SpiceError that voided it.
    """
    folders = [Path(folder).resolve() for _, folder in jobs]
    if len(set(folders)) != len(folders):
        raise SpiceError("two runs share one folder")
    if workers < 1:
        raise SpiceError(f"workers must be at least 1, not {workers}")

    def attempt(job):
        try:
            return run(*job)
        except SpiceError as error:
            return error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(attempt, jobs))


def parse(log, where="log"):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{where}: unreadable figure line {line!r}") from None
    return figures


def tail(log, count=3):
    return " | ".join(line.strip() for line in log.strip().splitlines()[-count:])

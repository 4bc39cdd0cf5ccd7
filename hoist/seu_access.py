"""Upsets of a strike soon after an access"""

import importlib.util
import re
from dataclasses import dataclass
from pathlib import Path

from hoist import ngspice, seu
from hoist.measures import MeasureError

# the deck's own list of cases and its stored values
NODES = {"q": 1, "s0": 1, "qb": 0, "s1": 0}
ACCESSES = ("write", "read")
DELAYS_NS = (1, 10, 100)
CASES = [f"{node}_{access}_{delay}ns" for node in NODES for access in ACCESSES for delay in DELAYS_NS]

PAIRS = ("qpair", "spair")
TIMES = ("before", "start", "end")
# name = value, with the time of the value where ngspice's max measure gives it
LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)(?:\s+at=\s*\S+)?\s*$")

# a storage pair within this fraction of VDD of zero holds no value, as in the strike bench
START_MARGIN = 0.25
# the weak S node must move this fraction of VDD from the hold reference during the access
LEAST_DISTURB = 0.1
# delivered charge may differ from the asked one by this fraction and 0.01 fC
CHARGE_TOLERANCE = 0.01


@dataclass
class Case:
    name: str
    stored: int
    access: str
    delay_ns: int
    charge_fc: float
    upset: bool


def stored_of(name):
    return NODES[name.split("_", 1)[0]]


def read_figures(path):
    """Every `name = value` line of the deck's figures file; any other line is refused."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no figures file, the deck did not finish")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: unreadable line {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {name} is not a number ({text!r})") from None
        if value != value:
            raise MeasureError(f"{path}:{number}: {name} is not a number")
        if name in figures:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        figures[name] = value
    return figures


def asked_charge(name, figures):
    """The charge (fC) asked of a case's strike, refused when the pulse did not deliver it."""
    asked = figures[f"{name}_charge_fc"]
    delivered = figures[f"{name}_delivered_c"] * 1e15
    if asked < 0 or abs(delivered - asked) > CHARGE_TOLERANCE * asked + 0.01:
        raise MeasureError(f"{name}: the strike delivered {delivered:.3f} fC, asked {asked:.3f} fC")
    return asked


def supply_of(figures):
    """The run's supply (V), refused when it is missing or no supply."""
    if "supply" not in figures:
        raise MeasureError("no supply in the figures")
    vdd = figures["supply"]
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"supply {vdd} V is not a supply")
    return vdd


def require(name, figures, keys):
    missing = [key for key in keys if key not in figures]
    if missing:
        raise MeasureError(f"{name}: no {', '.join(missing)}")


def upset_of(name, sign, figures):
    """A wrong sign of either pair 20 ns on, counted once a case."""
    return any(sign * figures[f"{name}_{pair}_end"] < 0 for pair in PAIRS)


def judge(figures, expected=CASES):
    """Judge every expected case, refusing a run that cannot stand for it."""
    vdd = supply_of(figures)
    judged = []
    for name in expected:
        stored = stored_of(name)
        access = name.split("_")[1]
        delay = int(name.rsplit("_", 1)[1][:-2])
        sign = 1 if stored else -1
        require(name, figures, [f"{name}_{pair}_{when}" for pair in PAIRS for when in TIMES] +
                [f"{name}_disturb", f"{name}_delivered_c", f"{name}_charge_fc"])

        # a write must start in the opposite state, or it writes nothing
        if access == "write":
            for pair in PAIRS:
                level = figures[f"{name}_{pair}_before"]
                if -sign * level < START_MARGIN * vdd:
                    raise MeasureError(f"{name}: cell is not in the opposite state before its write "
                                       f"({pair} at {level:.3f} V)")

        # the access must move the weak S node away from its hold level
        disturb = figures[f"{name}_disturb"]
        if disturb < LEAST_DISTURB * vdd:
            raise MeasureError(f"{name}: the weak S node moves only {1e3 * disturb:.1f} mV from its hold level "
                               f"during the access")

        # the cell must hold its stored value just before the strike
        for pair in PAIRS:
            level = figures[f"{name}_{pair}_start"]
            if sign * level < START_MARGIN * vdd:
                raise MeasureError(f"{name}: cell does not hold {stored} before the strike ({pair} at {level:.3f} V)")

        asked = asked_charge(name, figures)
        judged.append(Case(name, stored, access, delay, asked, upset_of(name, sign, figures)))
    return judged


def summary(judged):
    upsets = [case for case in judged if case.upset]
    return {"upsets": float(len(upsets)), "cases": float(len(judged))}


def upset_names(judged):
    return [case.name for case in judged if case.upset]


def write_upsets(path, judged):
    path.write_text("".join(f"{name}\n" for name in upset_names(judged)) or "none\n")


def measure(folder, expected=CASES):
    """The figures of one run folder, and the names of the upset cases in seu_access_upsets.txt."""
    judged = judge(read_figures(Path(folder) / "seu_access.txt"), expected)
    write_upsets(Path(folder) / "seu_access_upsets.txt", judged)
    return summary(judged)


# Least upsetting charge

GENERATOR = Path(__file__).resolve().parent.parent / "benches" / "make_seu_access.py"
FIRST_FC = 100.0
CEILING_FC = 1000.0
STEP_FC = 5.0


def generator(path=GENERATOR):
    spec = importlib.util.spec_from_file_location("make_seu_access", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def striker(netlists, folder, corner=None, head=None, usage=None, fine=False, limit=None):
    """A strike function that runs the open cases once per call, each at its own charge, in a new folder.

    fine runs every step at 10 ps, for a bisection, whose least upsetting charge moves with the step
    limit of the holds by more than its 5 fC bracket. limit replaces the deck's longest step.
    """
    folder = Path(folder)
    make = generator()

    def strike(charges):
        where = seu.run_folder(folder)
        where.mkdir(parents=True)
        options = {"limit": limit} if limit else {}
        (where / "bench.sp").write_text(make.deck(charges, only=list(charges), fine=fine, **options))
        deck = ngspice.compose(where / "bench.sp", netlists, corner, head=head)
        ngspice.run(deck, where, usage)
        judged = judge(read_figures(where / "seu_access.txt"), expected=list(charges))
        return {case.name: case.upset for case in judged}

    return strike


def bisect(strike, cases=CASES, first=FIRST_FC, ceiling=CEILING_FC, step=STEP_FC, report=None):
    """Bracket each case's least upsetting charge, striking only the open cases in each run."""
    searches = {case: seu.Search() for case in cases}
    while True:
        open_cases = [case for case, search in searches.items() if not search.done]
        if not open_cases:
            return searches
        charges = {case: searches[case].next_charge(first, ceiling) for case in open_cases}
        flips = strike(charges)
        missing = sorted(set(open_cases) - set(flips))
        if missing:
            raise MeasureError(f"the strike run judged no {', '.join(missing)}")
        for case in open_cases:
            searches[case].record(charges[case], flips[case], ceiling, step)
        if report:
            report(charges, flips)


def least(searches):
    """The case with the least upsetting charge and that charge, or None where every case holds."""
    upsetting = [(search.upset, case) for case, search in searches.items() if search.upset is not None]
    if not upsetting:
        return None
    charge, case = min(upsetting)
    return case, charge

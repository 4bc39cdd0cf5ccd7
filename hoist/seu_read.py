"""Upsets of a strike while the cell is read"""

from dataclasses import dataclass
from pathlib import Path

from hoist.measures import MeasureError
from hoist.seu_access import (PAIRS, START_MARGIN, TIMES, asked_charge, read_figures, require, summary, supply_of,
                               upset_of, write_upsets)

# the deck's own list of cases: the struck node of each stored value, and when it is struck
NODES = {"q": 1, "s0": 1, "qb": 0, "s1": 0}
STRIKES = ("fall", "mid")
CASES = [f"{node}_{when}" for node in NODES for when in STRIKES]
# an unstruck read must draw this much from its bit line, or the word line never opened the cell; a
# closed cell leaks nanoamperes, and a read draws tens of microamperes
LEAST_READ_CURRENT = 1e-6


@dataclass
class Case:
    name: str
    stored: int
    when: str
    charge_fc: float
    upset: bool


def stored_of(name):
    if name not in CASES:
        raise MeasureError(f"no case {name}")
    return NODES[name.rsplit("_", 1)[0]]


def judge(figures, expected=CASES):
    """Judge every expected case, refusing a run that cannot stand for it."""
    vdd = supply_of(figures)

    # the unstruck read of each stored value must draw current from its bit line, or the deck read nothing
    for stored in (1, 0):
        key = f"read{stored}_current"
        if key not in figures:
            raise MeasureError(f"no {key}")
        if figures[key] < LEAST_READ_CURRENT:
            raise MeasureError(f"the read of a stored {stored} draws only {1e6 * figures[key]:.3f} uA from its bit line")

    judged = []
    for name in expected:
        stored = stored_of(name)
        sign = 1 if stored else -1
        require(name, figures, [f"{name}_{pair}_{when}" for pair in PAIRS for when in TIMES] +
                [f"{name}_delivered_c", f"{name}_charge_fc"])

        # in hold and just before the strike the storage pair must hold the value and the S pair
        # must have its sign; the read itself pulls the weak S node most of the way up
        for when, moment in (("before", "in hold before"), ("start", "just before")):
            level = figures[f"{name}_qpair_{when}"]
            if sign * level < START_MARGIN * vdd:
                raise MeasureError(f"{name}: cell does not hold {stored} {moment} the strike (qpair at {level:.3f} V)")
            level = figures[f"{name}_spair_{when}"]
            if sign * level <= 0:
                raise MeasureError(f"{name}: the S pair has the wrong sign {moment} the strike (spair at {level:.3f} V)")

        asked = asked_charge(name, figures)
        judged.append(Case(name, stored, name.rsplit("_", 1)[1], asked, upset_of(name, sign, figures)))
    return judged


def measure(folder, expected=CASES):
    """The figures of one run folder, and the names of the upset cases in seu_read_upsets.txt."""
    judged = judge(read_figures(Path(folder) / "seu_read.txt"), expected)
    write_upsets(Path(folder) / "seu_read_upsets.txt", judged)
    return summary(judged)

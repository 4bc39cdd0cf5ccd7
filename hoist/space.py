"""Design space shared by the searches"""

import hashlib
import importlib.util
import math
import os
import threading
from dataclasses import dataclass
from pathlib import Path

from hoist import netlist
from hoist.record import SearchError


def label(values):
    return " ".join(f"{value:.3f}" for value in values)


def draw_near(rng, start, grid):
    """One member drawn log-uniformly between half and twice each width of start, snapped by grid."""
    return tuple(round(grid(width * math.exp(rng.uniform(math.log(0.5), math.log(2.0)))), 3) for width in start)


def fill_population(rng, seeds, count, draw):
    """The distinct seeds, first count of them, then points drawn near the first seed."""
    members = list(dict.fromkeys(tuple(seed) for seed in seeds))[:count]
    tries = 0
    while len(members) < count:
        member = draw(rng, members[0])
        tries += 1
        if member not in members:
            members.append(member)
        elif tries > 100 * count:
            raise SearchError(f"cannot draw {count} distinct first members")
    return members


def first_population(rng, start, count, grid):
    """The starting widths and count - 1 distinct members drawn near them."""
    return fill_population(rng, [start], count, lambda rng, start: draw_near(rng, start, grid))


@dataclass
class Cell:
    """A searched cell: its groups in schematic order and the netlist that hoist resizes.

    With searched lengths, a point holds every group's width and then every group's length.
    """
    name: str
    schematic: Path
    netlist: Path
    groups: dict
    text: str
    ports: tuple
    searched_lengths: bool = False

    @property
    def order(self):
        return list(self.groups)

    def devices(self, values):
        """Width of every device, from the first len(groups) values."""
        return {device: width for group, width in zip(self.order, values) for device in self.groups[group]}

    def lengths(self, values):
        """Length of every device, from the values after the widths."""
        count = len(self.order)
        if len(values) != 2 * count:
            raise SearchError(f"{len(values)} values, {2 * count} are needed for the widths and lengths")
        return {device: length for group, length in zip(self.order, values[count:]) for device in self.groups[group]}

    def write(self, values, folder):
        """Write the netlist of one point, once, and return its path."""
        digest = hashlib.sha256(label(values).encode()).hexdigest()[:12]
        path = Path(folder) / f"{self.name}_{digest}.spice"
        if not path.exists():
            lengths = self.lengths(values) if self.searched_lengths else None
            text = netlist.resize(self.text, self.devices(values), self.name, self.ports, path=self.netlist,
                                  lengths=lengths)
            path.parent.mkdir(parents=True, exist_ok=True)

            # a partial file of each thread's own, since two workers can write the same point
            partial = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.part")
            partial.write_text(text)
            partial.replace(path)
        return path


def load_layout(path):
    """The cell's layout script, loaded as a module."""
    spec = importlib.util.spec_from_file_location(f"{Path(path).stem}_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

"""Written array pattern waveforms"""

import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
VDD = 1.2
STEP = 10e-12
# discharge of the bit line that the cell pulls down (V/s)
RATE = 0.5e9
# the latch settles this long after sense enable (s)
SETTLE = 50e-12
# sense enable after select (ns), apart from the bench's own delay
DELAY = 0.15

_spec = importlib.util.spec_from_file_location("make_pattern", ROOT / "benches" / "make_pattern.py")
make_pattern = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_pattern)


def level(time, wave):
    """Sample a bench input on the time grid."""
    times = [1e-9 * at for at, _ in wave.points]
    levels = [VDD * high for _, high in wave.points]
    return np.interp(time, times, levels)


def expected(index):
    """The pattern that read index (0 to 31) should find, 16 reads each."""
    return make_pattern.checkerboard if index < 16 else make_pattern.inverse


def column_expected(index):
    """The word that read index of the short column read should find, the checkerboard then its inverse."""
    return make_pattern.checkerboard if index < 1 else make_pattern.inverse


def waveforms(delay=DELAY, splits=None, flips=(), drop=None, stop=None, highs=None, early=None,
              plan=None, words=expected, settles=None):
    """Columns of pattern.dat, or of another array deck's data with plan and words, for a working array.

    splits maps (read, column) to the split at sense enable (V), flips holds (read, column)
    pairs that the latch reads wrongly, drop is a read whose sense enable never comes, and
    stop cuts the data at that time (s). highs maps (read, column) to the level of the latch
    output that ends high, as a share of VDD, and early maps a read to a split (V) that its
    column 0 already has when the row is selected. plan is the generator's schedule (the pattern's
    own by default) and words gives the pattern that each read should find. settles maps (read,
    column) to the time from sense enable to settled outputs (s), SETTLE where it is not given.
    """
    splits, highs, early, settles = splits or {}, highs or {}, early or {}, settles or {}
    schedule = (plan or make_pattern.plan)(delay)
    time = np.arange(0.0, 1e-9 * schedule.time + STEP / 2, STEP)
    if stop is not None:
        time = time[time <= stop]
    sae_wave = make_pattern.Wave("sae")
    columns = len(schedule.data)
    bl = [np.full_like(time, VDD) for _ in range(columns)]
    blb = [np.full_like(time, VDD) for _ in range(columns)]
    out = [np.full_like(time, VDD) for _ in range(columns)]
    outb = [np.full_like(time, VDD) for _ in range(columns)]

    for index, (select, row) in enumerate(schedule.reads):
        start = 1e-9 * select + 1e-9 * make_pattern.EDGE / 2
        sense = start + 1e-9 * delay
        end = sense + 1e-9 * make_pattern.SAE_WIDTH
        if index != drop:
            sae_wave.pulse(select + delay, select + delay + make_pattern.SAE_WIDTH)
        window = (time >= start) & (time <= end + 1e-9 * 0.05)
        for column in range(columns):
            bit = words(index)(row, column)
            rate = splits.get((index, column), RATE * 1e-9 * delay) / (1e-9 * delay)
            falling = VDD - rate * (time - start)
            line = blb if bit else bl
            line[column] = np.where(window, falling, line[column])
            if column == 0 and index in early:
                ahead = (time >= start - 0.05e-9) & (time < start)
                line[column] = np.where(ahead, VDD - early[index], line[column])

            # latch outputs while sense enable is high
            read = 1 - bit if (index, column) in flips else bit
            settle = settles.get((index, column), SETTLE)
            settled = (time >= sense + settle) & (time <= end + 1e-9 * make_pattern.EDGE) & (index != drop)
            high = VDD * highs.get((index, column), 1.0)
            out[column] = np.where(settled, high * read, out[column])
            outb[column] = np.where(settled, high * (1 - read), outb[column])

    # waves() gives the selects, PCB, WE, the data and SAE, and the data file holds no PCB
    inputs = [level(time, wave) for wave in schedule.waves()]
    rsel, wsel, we, data = inputs[:8], inputs[8:16], inputs[17], inputs[18:26]
    return ([time, np.full_like(time, VDD), level(time, sae_wave), we] + rsel + wsel + data
            + bl + blb + out + outb)


def write(path, columns):
    """Write columns as wrdata does, the scale before every vector."""
    table = np.column_stack([value for column in columns[1:] for value in (columns[0], column)])
    np.savetxt(path, table, fmt="%.9e")

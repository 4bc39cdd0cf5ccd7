"""Array pattern figures from ngspice data"""

from dataclasses import dataclass

import numpy as np

from hoist.measures import MeasureError
from hoist.sense import HIGH, LOW, crossing, phases

ROWS = COLUMNS = 8
# a split below this at sense enable counts the bit wrong (V)
LEAST_SPLIT = 0.05
# vdd, sae, we, then rsel, wsel, d, bl, blb, out and outb for each row or column
VECTORS = 3 + 7 * ROWS


@dataclass
class Read:
    row: int
    select: float
    sense: float
    expected: list
    splits: list
    values: list
    split_times: list
    settle_times: list

    def directed(self, column):
        """Split towards the stored value, negative when the bit lines split the wrong way."""
        return self.splits[column] if self.expected[column] else -self.splits[column]

    def wrong(self, column):
        return self.values[column] != self.expected[column] or self.directed(column) < LEAST_SPLIT


def unpack(columns):
    """Name the columns of pattern.dat."""
    if len(columns) != VECTORS + 1:
        raise MeasureError(f"{len(columns) - 1} vectors in the data, expected {VECTORS}")
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if len({array.shape for array in arrays}) != 1 or arrays[0].size < 3:
        raise MeasureError("data columns have unequal or too few points")
    if np.any(np.diff(arrays[0]) <= 0):
        raise MeasureError("time does not increase")
    time, vdd, sae, we, *rest = arrays
    groups = [rest[index * ROWS:(index + 1) * ROWS] for index in range(7)]
    names = ("rsel", "wsel", "d", "bl", "blb", "out", "outb")
    return {"time": time, "vdd": float(vdd[0]), "sae": sae, "we": we, **dict(zip(names, groups))}


def pulses(time, wave, level):
    """(rise index, fall index, rise time) of each pulse of wave above level."""
    above = wave > level
    if above[0]:
        raise MeasureError("an input is high at the start of the data")
    rises = np.nonzero(above[1:] & ~above[:-1])[0]
    falls = np.nonzero(~above[1:] & above[:-1])[0]
    if len(falls) != len(rises) or np.any(falls < rises):
        raise MeasureError(f"a pulse that rises at {1e9 * time[rises[-1]]:.3f} ns never falls")
    return [(int(rise) + 1, int(fall), crossing(time, wave, level, int(rise))) for rise, fall in zip(rises, falls)]


def writes(data):
    """(time, row, bits) of every write, in time order."""
    half = data["vdd"] / 2
    found = []
    for row in range(ROWS):
        for rise, fall, _ in pulses(data["time"], data["wsel"][row], half):
            middle = (rise + fall) // 2
            at = 1e9 * data["time"][middle]
            if data["we"][middle] <= half:
                raise MeasureError(f"WSEL{row} is high at {at:.3f} ns without write enable")
            others = [other for other in range(ROWS) if other != row and data["wsel"][other][middle] > half]
            if others:
                raise MeasureError(f"rows {row} and {others[0]} are written together at {at:.3f} ns")
            bits = [int(data["d"][column][middle] > half) for column in range(COLUMNS)]
            found.append((float(data["time"][middle]), row, bits))
    return sorted(found)


def reads(data):
    """Every read, with its expected word from the last write before it."""
    time, supply = data["time"], data["vdd"]
    half = supply / 2
    written = writes(data)
    found = []
    for start, end, sense in phases(time, data["sae"], supply):
        if end == len(time) - 1:
            raise MeasureError(f"SAE rises at {1e9 * sense:.3f} ns and never falls")
        rows = [row for row in range(ROWS) if data["rsel"][row][start] > half]
        if len(rows) != 1:
            raise MeasureError(f"{len(rows)} rows selected when SAE rises at {1e9 * sense:.3f} ns")
        row = rows[0]
        before = [bits for at, written_row, bits in written if written_row == row and at < sense]
        if not before:
            raise MeasureError(f"row {row} is read at {1e9 * sense:.3f} ns before it is written")

        # select edge of this read
        selects = [at for rise, fall, at in pulses(time, data["rsel"][row], half) if rise <= start <= fall]
        if not selects:
            raise MeasureError(f"RSEL{row} does not hold through SAE at {1e9 * sense:.3f} ns")
        select = selects[0]
        first = int(np.searchsorted(time, select))

        # refuse bit lines that are split before the row is selected, as a failed precharge leaves them
        early = [abs(float(np.interp(select, time, data["bl"][column] - data["blb"][column])))
                 for column in range(COLUMNS)]
        if max(early) >= LEAST_SPLIT:
            column = early.index(max(early))
            raise MeasureError(f"column {column} is already split by {1e3 * max(early):.1f} mV when row {row} "
                               f"is selected at {1e9 * select:.3f} ns")

        splits, values, split_times, settle_times = [], [], [], []
        for column in range(COLUMNS):
            split = data["bl"][column] - data["blb"][column]
            splits.append(float(np.interp(sense, time, split)))
            out, outb = data["out"][column][end], data["outb"][column][end]
            if out > HIGH * supply and outb < LOW * supply:
                values.append(1)
            elif out < LOW * supply and outb > HIGH * supply:
                values.append(0)
            else:
                values.append(None)

            # last entry into the decided state before SAE falls; an undecided bit counts the whole phase
            outs, outbs = data["out"][column][start:end + 1], data["outb"][column][start:end + 1]
            high, low = HIGH * supply, LOW * supply
            decided = ((outs > high) & (outbs < low)) | ((outs < low) & (outbs > high))
            if decided[-1]:
                undecided = np.nonzero(~decided)[0]
                entry = start + int(undecided[-1]) + 1 if undecided.size else start
                settle_times.append(float(time[entry]) - sense)
            else:
                settle_times.append(float(time[end]) - sense)

            # first 50 mV of split, of either sign, up to the end of sensing
            size = np.abs(split)
            reached = np.nonzero(size[first:end + 1] >= LEAST_SPLIT)[0]
            if reached.size:
                index = first + int(reached[0])
                split_times.append(crossing(time, size, LEAST_SPLIT, index - 1))
            else:
                split_times.append(None)
        found.append(Read(row, select, sense, before[-1], splits, values, split_times, settle_times))
    if not found:
        raise MeasureError("no read in the data")
    return found


def summary(found):
    """bit_errors, bits_read, least_split_mv and the delays of a list of reads."""
    wrong = sum(read.wrong(column) for read in found for column in range(COLUMNS))
    least = min(read.directed(column) for read in found for column in range(COLUMNS))
    for read in found:
        if None in read.split_times:
            column = read.split_times.index(None)
            raise MeasureError(f"column {column} never splits by {1e3 * LEAST_SPLIT:.0f} mV "
                               f"on the read of row {read.row} at {1e9 * read.select:.3f} ns")
    delay = max(max(read.split_times) - read.select for read in found)
    sense = max(read.sense - read.select for read in found)
    settle = max(max(read.settle_times) for read in found)
    return {"bit_errors": float(wrong), "bits_read": float(COLUMNS * len(found)),
            "least_split_mv": 1e3 * least, "split_delay_ps": 1e12 * delay, "sense_delay_ps": 1e12 * sense,
            "settle_ps": 1e12 * settle}


def figures(columns):
    return summary(reads(unpack(columns)))


def report(found):
    """One line a read, for the run folder."""
    lines = ["select_ns row expected read split_mv"]
    for read in found:
        expected = "".join(str(bit) for bit in read.expected)
        values = "".join("x" if value is None else str(value) for value in read.values)
        splits = " ".join(f"{1e3 * split:.1f}" for split in read.splits)
        lines.append(f"{1e9 * read.select:.3f} {read.row} {expected} {values} {splits}")
    return "\n".join(lines) + "\n"

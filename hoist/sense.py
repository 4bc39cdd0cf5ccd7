"""Sense amplifier figures from ngspice data"""

import numpy as np

from hoist.measures import MeasureError

# A decision needs the outputs this far apart, as a share of VDD
DECIDED = 0.1
# Final levels of a correct decision, as shares of VDD
HIGH, LOW = 0.9, 0.1
# Least split that the resolve bench must apply, in V
LEAST_SPLIT = 0.04


def _columns(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if len({array.shape for array in arrays}) != 1 or arrays[0].size < 3:
        raise MeasureError("data columns have unequal or too few points")
    if np.any(np.diff(arrays[0]) <= 0):
        raise MeasureError("time does not increase")
    return arrays


def phases(time, sae, vdd):
    """(start, end) row indices of each phase with SAE above VDD/2, and the time SAE crossed it."""
    above = sae > vdd / 2
    if above[0]:
        raise MeasureError("SAE is high at the start of the data")
    found = []
    index = 1
    while index < len(above):
        if above[index] and not above[index - 1]:
            start = index
            while index < len(above) and above[index]:
                index += 1
            found.append((start, index - 1, crossing(time, sae, vdd / 2, start - 1)))
        index += 1
    return found


def crossing(time, values, level, index):
    """Time at which values cross level between rows index and index + 1, by linear interpolation."""
    low, high = values[index], values[index + 1]
    if high == low:
        return float(time[index])
    share = (level - low) / (high - low)
    return float(time[index] + share * (time[index + 1] - time[index]))


def stepped_offset(time, vdd, split, sae, out, outb):
    """Offset in mV from a split stepped once a cycle: the middle of the last low and the first high decision.

    OUT must be low on the first cycle and high on the last, and the decision must change
    exactly once. A cycle whose outputs stay within a tenth of VDD of each other has split
    the latch at its offset and holds it there. One such cycle is taken as the offset
    itself, where it lies between a low and a high decision; anywhere else it fails.
    """
    time, vdd, split, sae, out, outb = _columns(time, vdd, split, sae, out, outb)
    supply = float(vdd[0])
    cycles = phases(time, sae, supply)
    if len(cycles) < 3:
        raise MeasureError(f"{len(cycles)} sense cycles in the data, at least 3 are needed")

    # read each cycle's decision at its last row with SAE high
    splits, decisions = [], []
    for start, end, _ in cycles:
        if end == len(time) - 1:
            raise MeasureError("the data ends during a sense cycle")
        if split[start] != split[end]:
            raise MeasureError(f"the split changes during the cycle at {1e9 * time[start]:.2f} ns")
        apart = out[end] - outb[end]
        splits.append(float(split[end]))
        decisions.append(None if abs(apart) < DECIDED * supply else bool(apart > 0))

    # the split must rise by one equal step a cycle
    steps = np.diff(splits)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6:
        raise MeasureError("the split does not rise by one equal step a cycle")

    # one undecided cycle may stand between a low and a high decision
    undecided = [index for index, decision in enumerate(decisions) if decision is None]
    if undecided:
        index = undecided[0]
        last = cycles[index][1]
        if len(undecided) > 1 or index in (0, len(decisions) - 1) or decisions[index - 1] is not False \
                or decisions[index + 1] is not True:
            raise MeasureError(f"no decision at a split of {1e3 * splits[index]:.2f} mV "
                               f"(OUT {out[last]:.3f} V, OUTB {outb[last]:.3f} V)")
        decided = decisions[:index] + decisions[index + 1:]
    else:
        decided = decisions

    if decided[0]:
        raise MeasureError(f"OUT is already high at {1e3 * splits[0]:.1f} mV, the decision does not flip "
                           f"inside the range")
    if not decided[-1]:
        raise MeasureError(f"OUT is still low at {1e3 * splits[-1]:.1f} mV, the decision does not flip "
                           f"inside the range")
    changes = [index for index in range(1, len(decisions))
               if decisions[index] is not None and decisions[index - 1] is not None
               and decisions[index] != decisions[index - 1]]
    if undecided:
        offset = splits[undecided[0]]
        if changes:
            where = ", ".join(f"{1e3 * splits[index]:.1f}" for index in changes)
            raise MeasureError(f"the decision changes {len(changes) + 1} times, at {where} mV and at the "
                               f"undecided {1e3 * offset:.1f} mV")
    else:
        if len(changes) != 1:
            where = ", ".join(f"{1e3 * splits[index]:.1f}" for index in changes)
            raise MeasureError(f"the decision changes {len(changes)} times, at {where} mV")
        offset = (splits[changes[0] - 1] + splits[changes[0]]) / 2
    return {"offset_mv": 1e3 * offset, "offset_step_mv": 1e3 * float(steps[0]),
            "offset_cycles": float(len(cycles)), "offset_undecided": float(len(undecided))}


def resolve(time, vdd, sae, bl, blb, out, outb):
    """correct and delay_ps of the two decisions of the resolve bench, one for each sign of the split.

    A decision is correct when, at the end of evaluation, the output on the higher
    input is above 0.9 VDD and the other below 0.1 VDD. The delay runs from SAE at
    VDD/2 to the first output that falls through VDD/2.
    """
    time, vdd, sae, bl, blb, out, outb = _columns(time, vdd, sae, bl, blb, out, outb)
    supply = float(vdd[0])
    cycles = phases(time, sae, supply)
    if len(cycles) != 2:
        raise MeasureError(f"{len(cycles)} sense cycles in the data, expected 2")

    figures, signs = {}, []
    for start, end, edge in cycles:
        split = float(bl[start] - blb[start])
        if abs(split) < LEAST_SPLIT:
            raise MeasureError(f"the split at SAE {1e9 * edge:.3f} ns is {1e3 * split:.1f} mV, "
                               f"less than {1e3 * LEAST_SPLIT:.0f} mV")
        sign = "pos" if split > 0 else "neg"
        signs.append(sign)

        # levels at the end of evaluation
        higher, lower = (out, outb) if split > 0 else (outb, out)
        right = higher[end] > HIGH * supply and lower[end] < LOW * supply
        figures[f"correct_{sign}"] = 1.0 if right else 0.0

        # both outputs start precharged, then the first to fall through VDD/2 sets the delay
        for name, values in (("OUT", out), ("OUTB", outb)):
            if values[start - 1] < supply / 2:
                raise MeasureError(f"{name} is at {values[start - 1]:.3f} V when SAE rises at {1e9 * edge:.3f} ns, "
                                   f"not precharged")
        falls = []
        for values in (out, outb):
            below = np.nonzero(values[start:end + 1] < supply / 2)[0]
            if below.size:
                row = start + int(below[0])
                falls.append(crossing(time, values, supply / 2, row - 1))
        if not falls:
            raise MeasureError(f"no output falls through VDD/2 after SAE rises at {1e9 * edge:.3f} ns")
        figures[f"delay_{sign}_ps"] = 1e12 * (min(falls) - edge)

    if sorted(signs) != ["neg", "pos"]:
        raise MeasureError("both decisions have a split of the same sign")
    figures["correct"] = min(figures["correct_pos"], figures["correct_neg"])
    figures["delay_ps"] = max(figures["delay_pos_ps"], figures["delay_neg_ps"])
    return figures

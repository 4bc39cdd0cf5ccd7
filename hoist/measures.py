"""Bitcell figures from ngspice data"""

import math
from pathlib import Path

import numpy as np

ROOT2 = math.sqrt(2.0)


class MeasureError(ValueError):
    """Data from which no figure can be taken."""


def load_table(path, columns, least_rows=2):
    """Read a wrdata file and return its value columns, one array each."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line {line.strip()[:60]!r}") from None
        if len(values) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(values)} fields, expected {2 * columns}")
        rows.append(values)
    if len(rows) < least_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {least_rows}")

    # wrdata repeats the scale before every vector
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data holds nan or inf")
    scale = table[:, 0]
    for column in range(1, columns):
        if not np.allclose(table[:, 2 * column], scale, rtol=0, atol=1e-12 + 1e-9 * np.abs(scale).max()):
            raise MeasureError(f"{path}: scale of vector {column + 1} differs from the first")
    return [scale] + [table[:, 2 * column + 1] for column in range(columns)]


# read static noise margin

def _butterfly(forced, out_a, out_b, inner=None):
    """Return both curves in the (Q, QB) plane after checking their ends.

    inner holds S1 and S0 of the cell with Q forced, then of the cell with QB forced.
    """
    forced, out_a, out_b = (np.asarray(values, dtype=float) for values in (forced, out_a, out_b))
    if not (forced.shape == out_a.shape == out_b.shape) or forced.size < 3:
        raise MeasureError("butterfly curves have unequal or too few points")
    if np.any(np.diff(forced) <= 0):
        raise MeasureError("butterfly sweep is not increasing")

    # each half cell must invert between its sweep ends
    top = forced[-1]
    half = top / 2
    for name, out in (("Q to QB", out_a), ("QB to Q", out_b)):
        if not (out[0] > half and out[-1] < half):
            raise MeasureError(f"half cell {name} does not invert: {out[0]:.3f} V to {out[-1]:.3f} V")

    # S1 and S0 must follow the stored value at both sweep ends
    if inner is not None:
        a_s1, a_s0, b_s1, b_s0 = (np.asarray(values, dtype=float) for values in inner)
        for name, s1, s0, first in (("Q", a_s1, a_s0, 0), ("QB", b_s1, b_s0, 1)):
            for end, stored in ((0, first), (-1, 1 - first)):
                if (s1[end] > s0[end]) != bool(stored):
                    raise MeasureError(f"with {name} forced to {forced[end]:.3f} V, S1 {s1[end]:.3f} V and "
                                       f"S0 {s0[end]:.3f} V do not hold stored {stored}")
    curve_a = (forced, out_a)
    curve_b = (out_b, forced)
    return curve_a, curve_b, top


def _lobes(forced, out_a, out_b, inner, points):
    """The rotated grid, both curves along the diagonal on it, and their gap, with a lobe on each side."""
    (qa, qba), (qb_, qbb), _ = _butterfly(forced, out_a, out_b, inner)

    # rotate by 45 degrees: u across the diagonal, v along it
    ua, va = (qba - qa) / ROOT2, (qa + qba) / ROOT2
    ub, vb = (qbb - qb_) / ROOT2, (qb_ + qbb) / ROOT2

    # a half cell that rises faster than it sweeps folds over in the rotated frame
    if np.any(np.diff(ua) >= 0) or np.any(np.diff(ub) <= 0):
        raise MeasureError("a half-cell curve rises with a slope above 1, so the rotated curve folds over")
    order_a, order_b = np.argsort(ua), np.argsort(ub)
    low = max(ua.min(), ub.min())
    high = min(ua.max(), ub.max())
    if not high > low:
        raise MeasureError("butterfly curves do not overlap")
    grid = np.linspace(low, high, points)
    along_a = np.interp(grid, ua[order_a], va[order_a])
    along_b = np.interp(grid, ub[order_b], vb[order_b])
    gap = along_a - along_b

    # a lobe on each side, else the pair crosses only once
    if gap.max() <= 0 or -gap.min() <= 0:
        raise MeasureError("butterfly curves have no second crossing, so the cell is not bistable")
    return grid, along_a, along_b, gap


def rsnm_rotated(forced, out_a, out_b, inner=None, points=4001):
    """Return the two lobe squares (V) by the rotated-square method.

    Curve A gives QB against a forced Q, curve B gives Q against a forced QB.
    """
    *_, gap = _lobes(forced, out_a, out_b, inner, points)
    return gap.max() / ROOT2, -gap.min() / ROOT2


def rsnm_squares(forced, out_a, out_b, inner=None, points=4001):
    """Opposite corners (Q, QB) of the square in each lobe that rsnm_rotated measures, upper lobe first."""
    grid, along_a, along_b, gap = _lobes(forced, out_a, out_b, inner, points)
    squares = []
    for index in (int(np.argmax(gap)), int(np.argmin(gap))):
        across = grid[index]
        squares.append([((along - across) / ROOT2, (along + across) / ROOT2)
                        for along in (along_a[index], along_b[index])])
    return squares


def _upper_left(curve_y, curve_x, step):
    """Largest square between y <= curve_y(x) and x >= curve_x(y), by search."""
    grid = np.arange(0.0, len(curve_y)) * step
    best = 0.0
    for start in range(len(grid) - 1):
        low, high = 0, len(grid) - 1 - start
        while low < high:
            size = (low + high + 1) // 2

            # left edge must lie right of curve_x over the square's height
            left = curve_x[start:start + size + 1].max()
            right = left + size * step
            if right > grid[-1]:
                high = size - 1
                continue
            columns = np.arange(math.floor(left / step), math.ceil(right / step) + 1)
            columns = columns[(columns >= 0) & (columns < len(grid))]
            edge = np.interp(np.concatenate(([left, right], grid[columns])), grid, curve_y).min()

            # top edge must lie below curve_y over the square's width
            if grid[start] + size * step <= edge:
                low = size
            else:
                high = size - 1
        best = max(best, low * step)
    return best


def rsnm_direct(forced, out_a, out_b, inner=None, step=0.25e-3):
    """Return the two lobe squares (V) by direct search on the unrotated curves."""
    (qa, qba), (qb_, qbb), top = _butterfly(forced, out_a, out_b, inner)
    grid = np.arange(0.0, top + step / 2, step)
    qb_of_q = np.interp(grid, qa, qba)
    q_of_qb = np.interp(grid, qbb, qb_)
    upper = _upper_left(qb_of_q, q_of_qb, step)
    lower = _upper_left(q_of_qb, qb_of_q, step)
    if upper <= 0 or lower <= 0:
        raise MeasureError("butterfly curves have no second crossing, so the cell is not bistable")
    return upper, lower


def rsnm_mv(forced, out_a, out_b, inner=None):
    """Return the read SNM (mV), the smaller lobe of the rotated squares."""
    return 1e3 * min(rsnm_rotated(forced, out_a, out_b, inner))


# word-line write-trip voltage

def _first_flip(time, difference, stored):
    """Return the time where a difference first takes the sign of the new data."""
    sign = 1.0 if stored else -1.0
    flipped = np.nonzero(sign * difference < 0)[0]
    if flipped.size == 0:
        return None
    # the start check keeps the first sample on the stored side
    index = flipped[0]
    before, after = difference[index - 1], difference[index]
    return time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)


def _check_start(q, qb, s1, s0, stored, vdd):
    half = vdd / 2
    if stored:
        start = q[0] > half and qb[0] < half and s1[0] > half and s0[0] < half
    else:
        start = q[0] < half and qb[0] > half and s1[0] < half and s0[0] > half
    if not start:
        raise MeasureError(f"stored {int(stored)} cell starts in the wrong state: Q {q[0]:.3f} QB {qb[0]:.3f} "
                           f"S1 {s1[0]:.3f} S0 {s0[0]:.3f} V")


def write_trip(time, wwl, q, qb, s1, s0, stored, vdd):
    """Return VDD minus WWL (V) at the later of the Q/QB and S1/S0 crossings."""
    time, wwl, q, qb, s1, s0 = (np.asarray(values, dtype=float) for values in (time, wwl, q, qb, s1, s0))
    _check_start(q, qb, s1, s0, stored, vdd)

    flips = [_first_flip(time, q - qb, stored), _first_flip(time, s1 - s0, stored)]
    if None in flips:
        raise MeasureError(f"stored {int(stored)} cell is never written")
    sign = 1.0 if stored else -1.0
    if sign * (q[-1] - qb[-1]) >= 0 or sign * (s1[-1] - s0[-1]) >= 0:
        raise MeasureError(f"stored {int(stored)} cell does not keep the written value")
    return vdd - float(np.interp(max(flips), time, wwl))


def wwtv_mv(one, zero):
    """Return the lower write-trip voltage (mV) of the two write directions."""
    return 1e3 * min(one, zero)


# access times

def _first_above(time, values, level, start=0):
    """Return the time where values first rise to level at or after index start."""
    above = np.nonzero(values[start:] >= level)[0]
    if above.size == 0:
        return None, None
    index = start + above[0]
    if index == 0:
        return time[0], 0
    before, after = values[index - 1], values[index]
    return time[index - 1] + (time[index] - time[index - 1]) * (level - before) / (after - before), index


def read_access(time, wl, bl, blb, q, qb, s1, s0, stored, vdd, split=0.05):
    """Return the time (s) from WL falling through VDD/2 to the given bit-line split.

    Stored 1 discharges BLB and stored 0 discharges BL, so the split is taken with that sign.
    """
    time, wl, bl, blb, q, qb, s1, s0 = (np.asarray(values, dtype=float)
                                        for values in (time, wl, bl, blb, q, qb, s1, s0))
    _check_start(q, qb, s1, s0, stored, vdd)
    if min(bl[0], blb[0]) < vdd - split / 2:
        raise MeasureError(f"stored {int(stored)} bit lines start below VDD: BL {bl[0]:.3f} BLB {blb[0]:.3f} V")

    fall, index = _first_above(time, -wl, -vdd / 2)
    if fall is None or index == 0:
        raise MeasureError(f"stored {int(stored)} word line does not fall through VDD/2")

    # the bit lines must not split before the word line
    difference = bl - blb if stored else blb - bl
    early = np.abs(difference[:index]).max()
    if early >= split:
        raise MeasureError(f"stored {int(stored)} bit lines split by {early * 1e3:.1f} mV before the word line")

    arrival, _ = _first_above(time, difference, split, index)
    wrong_way, _ = _first_above(time, -difference, split, index)
    if wrong_way is not None and (arrival is None or wrong_way < arrival):
        raise MeasureError(f"stored {int(stored)} bit lines split the wrong way")
    if arrival is None:
        raise MeasureError(f"stored {int(stored)} bit lines never split by {split * 1e3:.0f} mV")

    # a read that upsets the cell gives no access time
    if (q[-1] > qb[-1]) != bool(stored) or (s1[-1] > s0[-1]) != bool(stored):
        raise MeasureError(f"stored {int(stored)} cell is upset by the read")
    return float(arrival - fall)


def write_access(time, wwl, q, qb, s1, s0, stored, vdd):
    """Return the time (s) from WWL rising through VDD/2 to the Q/QB crossing."""
    time, wwl, q, qb, s1, s0 = (np.asarray(values, dtype=float) for values in (time, wwl, q, qb, s1, s0))
    _check_start(q, qb, s1, s0, stored, vdd)

    rise, index = _first_above(time, wwl, vdd / 2)
    if rise is None or index == 0:
        raise MeasureError(f"stored {int(stored)} write word line does not rise through VDD/2")

    flip = _first_flip(time, q - qb, stored)
    if flip is None:
        raise MeasureError(f"stored {int(stored)} cell is never written")
    if flip < rise:
        raise MeasureError(f"stored {int(stored)} cell flips before WWL reaches VDD/2")
    sign = 1.0 if stored else -1.0
    if sign * (q[-1] - qb[-1]) >= 0 or sign * (s1[-1] - s0[-1]) >= 0:
        raise MeasureError(f"stored {int(stored)} cell does not keep the written value")
    return float(flip - rise)


def slower_ps(one, zero):
    """Return the slower of the two stored values (ps)."""
    return 1e12 * float(max(one, zero))

"""Synthetic waveforms of the datasheet plots"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hoist import measures  # noqa: E402

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SUPPLY = re.compile(r"\b(\d+(?:\.\d+)?) V\b")
# wrdata prints every value as "% .10e "
DIGITS = 10
NS = 1e-9
EDGE = 0.02 * NS


def figures(folder):
    """Figures that the run printed to post.log."""
    log = folder / "post.log"
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def deck(folder, data):
    """Supply (V) from the deck's title, and the vectors of its wrdata line for data."""
    lines = (folder / "run.sp").read_text().splitlines()
    supply = SUPPLY.search(lines[0])
    if not supply:
        raise ValueError(f"{folder}/run.sp: no supply in the title {lines[0]!r}")
    for line in lines:
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == "wrdata" and fields[1] == data:
            return float(supply.group(1)), [field.lower() for field in fields[2:]]
    raise ValueError(f"{folder}/run.sp: no wrdata line for {data}")


def printed(values):
    """Values as wrdata leaves them, after printing."""
    return np.array([float(f"{value:.{DIGITS}e}") for value in values])


def write(path, scale, vectors, waves):
    """Write waves in the order of the wrdata vectors, the scale before each one."""
    missing = [name for name in vectors if name not in waves]
    if missing:
        raise ValueError(f"{path}: no synthetic wave for {', '.join(missing)}")
    table = np.column_stack([column for name in vectors for column in (scale, waves[name])])

    # print 0.0, never -0.0
    row = f"% .{DIGITS}e " * table.shape[1]
    path.write_text("".join(row % tuple(values) + "\n" for values in table + 0.0))
    print(f"waveforms: wrote {path}, {len(scale)} rows of {len(vectors)} vectors", flush=True)


def pwl(time, points):
    return np.interp(time, [at for at, _ in points], [level for _, level in points])


def pulse(time, rest, active, start, end):
    """A digital input that leaves rest for active at start and returns at end, with 20 ps edges."""
    return pwl(time, [(0.0, rest), (start, rest), (start + EDGE, active), (end, active), (end + EDGE, rest)])


def settle(time, level, moves):
    """A node that starts at level and moves towards each (start, target, tau) in turn."""
    wave = np.full_like(time, level, dtype=float)
    current, since, target, tau = level, None, level, 1.0
    for start, next_target, next_tau in moves:
        if since is not None:
            current = target + (current - target) * math.exp(-(start - since) / tau)
        after = time >= start
        wave[after] = next_target + (current - next_target) * np.exp(-(time[after] - start) / next_tau)
        since, target, tau = start, next_target, next_tau
    return wave


def logistic(values):
    return 0.5 * (1.0 + np.tanh(0.5 * values))


def crossing_pair(time, at, before, after, tau):
    """Two nodes that swap from levels before to levels after, their difference passing zero at at."""
    start, end = before[0] - before[1], after[0] - after[1]
    share = start / (start - end)
    centre = at - tau * math.log(share / (1.0 - share))
    weight = logistic((time - centre) / tau)
    return [low + (high - low) * weight for low, high in zip(before, after)]


def strike_shape(time, at, rise, fall):
    """Double exponential of peak 1 that starts at at."""
    peak = rise * fall / (fall - rise) * math.log(fall / rise)
    scale = math.exp(-peak / fall) - math.exp(-peak / rise)
    since = np.clip(time - at, 0.0, None)
    return (np.exp(-since / fall) - np.exp(-since / rise)) / scale


# butterfly curves

def half_cell(forced, supply, droop):
    """QB of a half cell in the read bias against a forced Q, a drooping high level and then a sharp fall."""
    high, threshold, width, floor = 0.8 * supply, 0.5 * supply, 0.01 * supply, 1e-3
    falling = logistic((threshold - forced) / width)
    return floor + (high - droop * (forced / threshold) ** 2 - floor) * falling


def write_rsnm(folder):
    """rsnm.dat of two equal half cells whose lobes are the RSNM in post.log."""
    supply, vectors = deck(folder, "rsnm.dat")
    target = figures(folder)["rsnm_mv"]
    sweep = np.linspace(0.0, 1.0, 201)
    forced = printed(supply * sweep)

    # bisect the droop, which shrinks both lobes
    low, high = 0.0, 0.6 * supply
    for _ in range(40):
        droop = 0.5 * (low + high)
        curve = half_cell(forced, supply, droop)
        lobe = measures.rsnm_mv(forced, curve, curve)
        low, high = (droop, high) if lobe > target else (low, droop)
    out = printed(half_cell(forced, supply, droop))
    lobe = measures.rsnm_mv(forced, out, out)
    if not math.isclose(lobe, target, rel_tol=1e-6):
        raise ValueError(f"{folder}: no droop gives an RSNM of {target} mV (closest {lobe} mV)")

    # hold the stored value in S1 and S0
    flipped = 1.0 - logistic((0.5 * supply - forced) / (0.01 * supply))
    rising, falling = 0.83 * supply + 0.17 * supply * flipped, supply - 0.175 * supply * flipped
    waves = {"v(in)": forced, "v(xa.qb)": out, "v(xb.q)": out,
             "v(xa.s1)": rising, "v(xa.s0)": falling, "v(xb.s1)": falling, "v(xb.s0)": rising}
    write(folder / "rsnm.dat", sweep, vectors, waves)


# write-trip ramp

def write_wwtv(folder):
    """wwtv.dat of both write directions, each tripping at the WWL level that post.log gives."""
    supply, vectors = deck(folder, "wwtv.dat")
    found = figures(folder)
    trips = {"xone": found["wwtv_one_mv"] / 1e3, "xzero": found["wwtv_zero_mv"] / 1e3}

    # ramp WWL from 1 ns to 21 ns, so that it reaches VDD minus each trip voltage at a known time
    ramp = [(0.0, 0.0), (1 * NS, 0.0), (21 * NS, supply), (22 * NS, supply)]
    tripped = {cell: 1 * NS + 20 * NS * (supply - trip) / supply for cell, trip in trips.items()}
    early = {cell: at - 0.15 * NS for cell, at in tripped.items()}
    times = [np.linspace(0.0, 22 * NS, 441), list(tripped.values()), list(early.values())]
    time = np.unique(np.round(np.concatenate(times), 15))
    waves = {"v(vdd)": np.full_like(time, supply), "v(wwl)": pwl(time, ramp)}

    # write stored 1 to 0 and stored 0 to 1, S1 and S0 crossing after Q and QB so that they set the trip
    strong, weak, low = 0.775 * supply, 0.6 * supply, 0.215 * supply
    levels = {"xone": ((strong, 0.0, supply, low), (0.0, weak, 0.44 * supply, supply)),
              "xzero": ((0.0, strong, low, supply), (weak, 0.0, supply, 0.44 * supply))}
    for cell, (before, after) in levels.items():
        q, qb = crossing_pair(time, early[cell], before[:2], after[:2], 0.35 * NS)
        s1, s0 = crossing_pair(time, tripped[cell], before[2:], after[2:], 0.3 * NS)
        waves.update({f"v({cell}.q)": q, f"v({cell}.qb)": qb, f"v({cell}.s1)": s1, f"v({cell}.s0)": s0})
    write(folder / "wwtv.dat", time, vectors, waves)


# strike after a write

def write_seu_access(folder):
    """seu_access.dat of a cell written from 0 to 1 and struck at Q, as the strike source in run.sp says."""
    supply, vectors = deck(folder, "seu_access.dat")
    if len(vectors) != 6:
        raise ValueError(f"{folder}/run.sp: {len(vectors)} vectors on the seu_access.dat line, expected 6")
    cell = re.match(r"v\(x(q_write_\w+)\.q\)$", vectors[2])
    if not cell:
        raise ValueError(f"{folder}/run.sp: only a write case struck at Q is drawn, not {vectors[2]}")
    case = cell.group(1)
    source = re.compile(rf"^ifast_{case}\s+\S+\s+\S+\s+exp\(0\s+\{{(\d+(?:\.\d+)?)\*per_fc\}}\s+([\d.]+)n\b")
    strikes = [match for line in (folder / "run.sp").read_text().splitlines() if (match := source.match(line))]
    if len(strikes) != 1:
        raise ValueError(f"{folder}/run.sp: {len(strikes)} strike sources for case {case}")
    charge, struck = float(strikes[0].group(1)), float(strikes[0].group(2)) * NS

    # write from 1 ns to 1.5 ns, 10 ps steps through the access and for 2 ns after the strike
    start, end = 1 * NS, 1.5 * NS
    time = np.unique(np.round(np.concatenate([np.arange(0.0, struck + 6.1 * NS, 0.05 * NS),
                                              np.arange(0.9 * NS, 1.7 * NS, 0.01 * NS),
                                              np.arange(struck, struck + 2 * NS, 0.01 * NS)]), 15))
    word_line = pulse(time, supply, 0.0, start, end)
    write_word_line = pulse(time, 0.0, supply, start, end)

    # write the cell, leaving Q and S0 at weak levels
    q = settle(time, 0.0, [(start, 0.6 * supply, 0.08 * NS), (end, 0.68 * supply, 1.5 * NS)])
    qb = settle(time, 0.88 * supply, [(start, 0.0, 0.03 * NS)])
    s0 = settle(time, supply, [(start, 0.42 * supply, 0.08 * NS), (end, 0.35 * supply, 1.5 * NS)])
    s1 = settle(time, 0.16 * supply, [(start, supply, 0.03 * NS)])

    # the strike pulls Q below ground, and the cell pulls it back without flipping
    depth = 0.0175 * charge
    q = q - depth * strike_shape(time, struck, 0.03 * NS, 0.9 * NS)
    kick, bump = strike_shape(time, struck, 0.02 * NS, 0.1 * NS), strike_shape(time, struck, 0.5 * NS, 0.8 * NS)
    qb = qb + 0.35 * bump - 0.3 * kick
    s0 = s0 + 0.2 * bump - 0.2 * kick
    s1 = s1 - 0.25 * kick
    waves = dict(zip(vectors, (word_line, write_word_line, q, qb, s0, s1)))
    write(folder / "seu_access.dat", time, vectors, waves)


# pattern read window

def least_read(path):
    """(select ns, row, expected, read, splits V, column) of the least split towards the stored value."""
    chosen = None
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        select, row, expected, read = float(fields[0]), int(fields[1]), fields[2], fields[3]
        splits = [float(field) / 1e3 for field in fields[4:]]
        for column, (bit, split) in enumerate(zip(expected, splits)):
            directed = split if bit == "1" else -split
            if chosen is None or directed < chosen[0]:
                chosen = (directed, (select, row, expected, read, splits, column))
    return chosen[1]


def write_pattern(folder):
    """pattern.dat around the read of the least split, which reaches the split of post.log at sense enable."""
    supply, vectors = deck(folder, "pattern.dat")
    found = figures(folder)
    select_ns, row, expected, read, splits, least = least_read(folder / "pattern_reads.txt")

    # take the unrounded least split from post.log
    split = found["least_split_mv"] / 1e3
    if abs(abs(splits[least]) - split) > 0.05e-3:
        raise ValueError(f"{folder}: post.log gives a least split of {found['least_split_mv']} mV, "
                         f"pattern_reads.txt {1e3 * splits[least]:.1f} mV")
    splits[least] = math.copysign(split, splits[least])

    # place edges as benches/make_pattern.py does, select and sense enable at the middles of their edges
    select = select_ns * NS
    sense = select + found["sense_delay_ps"] * 1e-12
    precharged = select + 0.74 * NS
    hold, width = 0.1 * NS, 0.55 * NS
    events = [select, sense, precharged, sense + hold, sense + width]
    events += [at + offset for at in (select, sense, sense + hold, sense + width) for offset in (-EDGE / 2, EDGE / 2)]
    steps = np.arange(select - 0.3 * NS, select + 1.1 * NS, 0.01 * NS)
    time = np.unique(np.round(np.concatenate([steps, events]), 15))
    zero = np.zeros_like(time)
    waves = {"v(vdd)": np.full_like(time, supply), "v(we)": zero,
             "v(sae)": pulse(time, 0.0, supply, sense - EDGE / 2, sense + width - EDGE / 2)}
    for other in range(8):
        waves[f"v(rsel{other})"] = zero
        waves[f"v(wsel{other})"] = zero
    waves[f"v(rsel{row})"] = pulse(time, 0.0, supply, select - EDGE / 2, sense + hold - EDGE / 2)

    # discharge one bit line until the row is deselected, then precharge
    discharge, deepest = 0.3 * NS, 0.3 * supply
    deselected = sense + hold
    for column, (bit, value, split) in enumerate(zip(expected, read, splits)):
        size = abs(split)
        drop = size / (1.0 - math.exp(-(sense - select) / discharge))
        if drop > deepest:
            raise ValueError(f"{folder}: a split of {1e3 * size:.1f} mV is too large to draw")
        held = supply - drop * (1.0 - math.exp(-(deselected - select) / discharge))
        falling = settle(time, supply, [(select, supply - drop, discharge), (deselected, held, NS),
                                        (precharged, supply, 0.04 * NS)])
        steady = np.full_like(time, supply)
        bl, blb = (steady, falling) if split > 0 else (falling, steady)
        waves[f"v(xdut.bl{column})"], waves[f"v(xdut.blb{column})"] = bl, blb
        waves[f"v(d{column})"] = np.full_like(time, supply * int(bit))

        # pull one latch output low while SAE is high
        low = settle(time, supply, [(sense, 0.0, 0.08 * NS), (sense + width, supply, 0.03 * NS)])
        waves[f"v(out{column})"], waves[f"v(outb{column})"] = (steady, low) if value == "1" else (low, steady)
    write(folder / "pattern.dat", time, vectors, waves)


# plotted run folders of the fixture, at the corners that doc/make_datasheet.py picks
PLOTTED = {
    "rhsp16t": {"rsnm/sf_m55": write_rsnm, "wwtv/ss_m55": write_wwtv, "seu_access/tt_27": write_seu_access},
    "sense_amp": {},
    "sram8x8": {"pattern/ss_m55": write_pattern},
}


def write_run(run, name):
    """Write the synthetic data files of one block into a copy of its fixture run."""
    for part, writer in PLOTTED[name].items():
        writer(Path(run) / "spec" / part)

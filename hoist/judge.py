"""Judgement of bitcell search points"""

from dataclasses import dataclass

import numpy as np

from hoist import seu
from hoist.loop import DRAWING, Judged, non_dominated  # noqa: F401
from hoist.record import SearchError, corner_label

# Bounds that the search holds: the electrical rows 10 % beyond their locked bounds, spacing as locked
AT_LEAST, AT_MOST = "at least", "at most"
GUARDS = {
    "rsnm_mv": (AT_LEAST, 165.0),
    "rsnm_supply_mv": (AT_LEAST, 165.0),
    "rsnm_mc_mv": (AT_LEAST, 110.0),
    "rsnm_mc_supply_mv": (AT_LEAST, 110.0),
    "wwtv_mv": (AT_LEAST, 275.0),
    "wwtv_supply_mv": (AT_LEAST, 275.0),
    "hold_power_nw": (AT_MOST, 0.9),
    "qcrit_fc": (AT_LEAST, 110.0),
    "spacing_um": (AT_LEAST, 1.62),
}

# Locked bounds of the continuous electrical rows, for the choice when no point holds every guard
BOUNDS = {
    "rsnm_mv": (AT_LEAST, 150.0),
    "rsnm_supply_mv": (AT_LEAST, 150.0),
    "rsnm_mc_mv": (AT_LEAST, 100.0),
    "rsnm_mc_supply_mv": (AT_LEAST, 100.0),
    "wwtv_mv": (AT_LEAST, 250.0),
    "wwtv_supply_mv": (AT_LEAST, 250.0),
    "hold_power_nw": (AT_MOST, 1.0),
}
# Locked pass or fail rows, filters of that choice
FILTERS = {"qcrit_fc": (AT_LEAST, 100.0), "spacing_um": (AT_LEAST, 1.62)}

SCREENED = ("rsnm_mv", "wwtv_mv", "hold_power_nw", "spacing_um")
FAILURE = 10.0

# Objectives, each turned into a least value for pymoo
OBJECTIVES = (("rsnm_mv", -1.0), ("wwtv_mv", -1.0), ("hold_power_nw", 1.0), ("area_um2", 1.0))

# charge of the after-access strikes, 10 % beyond the row's 100 fC
ACCESS_FC = 110.0

HOLD_CORNER = "tt_27"
HOT_CORNER = "ff_125"
MC_CORNER = "tt_27"
LOW_SUPPLY = 1.08

# Bench whose screening set a failed verification row adds to
SCREENS = {"rsnm_mv": "rsnm", "rsnm_supply_mv": "rsnm", "rsnm_mc_mv": "rsnm", "rsnm_mc_supply_mv": "rsnm",
           "wwtv_mv": "wwtv", "wwtv_supply_mv": "wwtv", "hold_power_nw": "hold", "qcrit_fc": "strike"}


def gap(value, sense, bound):
    """How far a value lies short of its bound, normalised to it; zero or less is met."""
    return round(((bound - value) if sense == AT_LEAST else (value - bound)) / bound, 9)


def miss(name, value):
    """The miss of one figure, normalised to its guarded bound; zero or less is met."""
    return gap(value, *GUARDS[name])


def least_margin(figures):
    """The least margin of the continuous electrical figures to their locked bounds, normalised, and its row."""
    margins = [(-gap(figures[name], *BOUNDS[name]), name) for name in BOUNDS]
    return min(margins)


class Judgement(Judged):
    def constraints(self):
        """The pymoo constraints: one normalised miss a screened row, and the failure violation."""
        misses = [miss(name, self.figures[name]) if name in self.figures and not self.failed else 0.0
                  for name in SCREENED]
        return misses + [FAILURE if self.failed else 0.0]

    def objectives(self, placeholder):
        if self.failed:
            return list(placeholder)
        return [sign * self.figures[name] for name, sign in OBJECTIVES]

    def misses(self):
        return [f"{name} {self.figures[name]:.4g} {GUARDS[name][0]} {GUARDS[name][1]:g}"
                for name in SCREENED if name in self.figures and miss(name, self.figures[name]) > 0]


def worst(entries, bench, figure, pick):
    """The worst value of one figure over a bench's corners and supplies, and where it was."""
    values = [(entry["figures"][figure], corner_label(key.corner, key.supply))
              for key, entry in entries.items() if key.bench == bench and entry["figures"] is not None]
    if not values:
        raise SearchError(f"no {bench} figures to judge")
    return pick(values, key=lambda item: item[0])


def where_of(bench, corner, supply, seed):
    return f"{bench} at {corner_label(corner, supply)}" + (f" seed {seed}" if seed is not None else "")


def upsets_of(key, entry):
    """The failure that a strike entry's flips make, or None."""
    where = where_of(key.bench, key.corner, key.supply, key.seed)
    if key.bench == "strike":
        flipped = [case for case in seu.SINGLES if entry["figures"].get(f"flipped_{case}")]
        if flipped:
            return f"{where}: {', '.join(flipped)} flips at {seu.FIRST_FC:g} fC"
    if key.bench == "seu_access":
        upsets = entry["figures"].get("upsets")
        if upsets is None:
            return f"{where}: no count of upsets"
        if upsets > 0:
            return f"{where}: {upsets:g} of {entry['figures'].get('cases', 0):g} cases upset at {ACCESS_FC:g} fC"
    return None


def failures_of(entries):
    return [failure for key, entry in entries.items() if (failure := failure_of(key, entry))]


def screen(drawing, entries):
    """Judge one point from its drawing and its screening entries."""
    figures, failures = {}, []
    if drawing["error"] is not None:
        return Judgement(figures, [f"{DRAWING}: {drawing['error']}"])
    figures.update(area_um2=drawing["figures"]["area_um2"], spacing_um=drawing["figures"]["spacing_um"])
    failures = failures_of(entries)
    if failures:
        return Judgement(figures, failures)
    judgement = Judgement(figures, [])
    for name, bench, figure, pick in (("rsnm_mv", "rsnm", "rsnm_mv", min), ("wwtv_mv", "wwtv", "wwtv_mv", min),
                                      ("hold_power_nw", "hold", "hold_power_nw", max)):
        figures[name], judgement.corners[name] = worst(entries, bench, figure, pick)
    return judgement


@dataclass
class Verdict:
    passed: bool
    figures: dict
    corners: dict
    failures: list
    adds: list

    def summary(self):
        return "passed" if self.passed else "failed: " + "; ".join(self.failures)


def monte_carlo(entries, supply):
    samples = [entry["figures"]["rsnm_mv"] for key, entry in entries.items()
               if key[1] == "rsnm_mc" and key[3] == supply]
    if len(samples) < 2:
        raise SearchError(f"{len(samples)} Monte Carlo samples at {corner_label(MC_CORNER, supply)}, "
                          f"at least 2 are needed for a sigma")
    return float(np.mean(samples)), float(np.std(samples, ddof=1))


def strike_figures(entries, figures, corners):
    """The least critical charge over every node and corner, and the most after-access upsets of a corner."""
    charges = [(entry["figures"][f"qcrit_{case}_fc"], corner_label(key.corner, key.supply))
               for key, entry in entries.items() if key.bench == "seu" for case in seu.SINGLES]
    if not charges:
        raise SearchError("no critical charges to judge")
    figures["qcrit_fc"], corners["qcrit_fc"] = min(charges, key=lambda item: item[0])
    figures["access_upsets"], corners["access_upsets"] = worst(entries, "seu_access", "upsets", max)


def failure_of(key, entry):
    """The failure of a run that gave no figures, or whose strikes upset the cell, or None."""
    if entry["error"] is not None:
        return f"{where_of(key.bench, key.corner, key.supply, key.seed)}: {entry['error']}"
    return upsets_of(key, entry)


def verify(drawing, entries):
    """Judge a screened point from its verification entries at every corner, supply and sample."""
    figures, corners, failures, adds = {}, {}, [], []
    figures.update(area_um2=drawing["figures"]["area_um2"], spacing_um=drawing["figures"]["spacing_um"])

    # a run that fails or upsets adds its bench's corner and supply, except the hot hold run, which no row screens
    for key, entry in entries.items():
        failure = failure_of(key, entry)
        if failure:
            failures.append(failure)
            if not (key.bench == "hold" and key.corner == HOT_CORNER):
                screened = "strike" if key.bench == "seu" else "rsnm" if key.bench == "rsnm_mc" else key.bench
                adds.append((screened, corner_label(key.corner, key.supply)))
    if failures:
        return Verdict(False, figures, corners, failures, sorted(set(adds)))

    # worst of each row over its corners, at the corners' own supply and at the supply ends
    nominal = {key: entry for key, entry in entries.items() if key[1] != "rsnm_mc" and key[3] is None}
    ends = {key: entry for key, entry in entries.items() if key[1] != "rsnm_mc" and key[3] is not None}
    hold = {key: entry for key, entry in nominal.items() if key[1] == "hold" and key[2] == HOLD_CORNER}
    hot = {key: entry for key, entry in nominal.items() if key[1] == "hold" and key[2] == HOT_CORNER}
    figures["rsnm_mv"], corners["rsnm_mv"] = worst(nominal, "rsnm", "rsnm_mv", min)
    figures["wwtv_mv"], corners["wwtv_mv"] = worst(nominal, "wwtv", "wwtv_mv", min)
    figures["rsnm_supply_mv"], corners["rsnm_supply_mv"] = worst(ends, "rsnm", "rsnm_mv", min)
    figures["wwtv_supply_mv"], corners["wwtv_supply_mv"] = worst(ends, "wwtv", "wwtv_mv", min)
    figures["hold_power_nw"], corners["hold_power_nw"] = worst(hold, "hold", "hold_power_nw", max)
    figures["hold_power_hot_nw"], corners["hold_power_hot_nw"] = worst(hot, "hold", "hold_power_nw", max)
    strike_figures(entries, figures, corners)

    # mean minus 3 sigma over the samples, at the corner's supply and at the low end
    for name, supply in (("rsnm_mc", None), ("rsnm_mc_supply", LOW_SUPPLY)):
        mean, sigma = monte_carlo(entries, supply)
        figures.update({f"{name}_mean_mv": mean, f"{name}_sigma_mv": sigma, f"{name}_mv": mean - 3 * sigma})
        corners[f"{name}_mv"] = corner_label(MC_CORNER, supply)

    for name in GUARDS:
        if miss(name, figures[name]) > 0:
            failures.append(f"{name} {figures[name]:.4g} at {corners.get(name, 'layout')}, "
                            f"{GUARDS[name][0]} {GUARDS[name][1]:g}")
            if name in SCREENS:
                adds.append((SCREENS[name], corners[name]))
    return Verdict(not failures, figures, corners, failures, sorted(set(adds)))


def reverify(figures, entries):
    """Judge a verified point again with its strike entries from the extracted netlist.

    The critical charge of those entries replaces the recorded one, and the after-access upsets are added.
    """
    figures, corners = dict(figures), {}
    failures = [failure for key, entry in entries.items() if (failure := failure_of(key, entry))]
    if failures:
        figures.pop("access_upsets", None)
        return Verdict(False, figures, corners, failures, [])

    strike_figures(entries, figures, corners)
    for name in GUARDS:
        if name not in figures:
            raise SearchError(f"the recorded figures of the point have no {name}")
        if miss(name, figures[name]) > 0:
            failures.append(f"{name} {figures[name]:.4g} at {corners.get(name, 'the recorded corner')}, "
                            f"{GUARDS[name][0]} {GUARDS[name][1]:g}")
    return Verdict(not failures, figures, corners, failures, [])


def complete(point):
    """A verified point whose every run gave figures, and which meets the locked pass or fail rows."""
    verdict = point.verdict
    if verdict is None or not all(name in verdict.figures for name in list(BOUNDS) + list(FILTERS)):
        return False
    if verdict.figures.get("access_upsets", 1) != 0:
        return False
    return all(gap(verdict.figures[name], *bound) <= 0 for name, bound in FILTERS.items())


def choose(points):
    """The choice and the rule that made it.

    The verified point with the least drawn area among those that hold every guard, ties going to the lower
    hot hold power. Where none does, the point with the largest least margin to the locked bounds over the
    continuous electrical figures, ties going to the least area, among points that meet every bound.
    """
    points = list(points)
    passed = [point for point in points if point.verdict is not None and point.verdict.passed]
    if passed:
        return min(passed, key=lambda point: (round(point.verdict.figures["area_um2"], 6),
                                              point.verdict.figures["hold_power_hot_nw"])), "guard"
    held = [point for point in points if complete(point) and least_margin(point.verdict.figures)[0] >= 0]
    if not held:
        return None, "none"
    return min(held, key=lambda point: (-round(least_margin(point.verdict.figures)[0], 9),
                                        round(point.verdict.figures["area_um2"], 6))), "margin"

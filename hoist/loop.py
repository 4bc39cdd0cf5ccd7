"""Search loop shared by the cells"""

import time
from dataclasses import dataclass, field

import numpy as np

from hoist.record import entry_key

DRAWING = "layout"


def non_dominated(rows):
    """Indices of the rows that no other row dominates, all objectives least."""
    rows = np.asarray(rows, dtype=float)
    keep = []
    for index, row in enumerate(rows):
        dominated = np.any(np.all(rows <= row, axis=1) & np.any(rows < row, axis=1))
        if not dominated:
            keep.append(index)
    return keep


@dataclass
class Judged:
    """One point's screening figures and failures. A cell's judgement adds constraints and objectives."""
    figures: dict
    failures: list
    corners: dict = field(default_factory=dict)

    @property
    def failed(self):
        return bool(self.failures)

    def violation(self):
        return sum(max(0.0, value) for value in self.constraints())

    @property
    def feasible(self):
        return self.violation() <= 0.0


@dataclass
class Point:
    """One searched point: its values (widths, then lengths where the search holds them) and what was judged."""
    values: tuple
    generation: int
    judgement: object
    objectives: list = None
    verdict: object = None


class Loop:
    """What every cell's search shares: one drawing of each point, screening of a batch, the front, and
    NSGA-II on grid indices. A subclass gives screening_keys, screen_point and line."""

    def drawing(self, values):
        key = entry_key(values, DRAWING, DRAWING)
        entry = self.runs.record.get(key)
        if entry is None:
            start = time.monotonic()
            figures, error = self.draw(values)
            entry = dict(figures=figures, error=error, cpu_s=0.0, wall_s=round(time.monotonic() - start, 3))
            self.runs.record.add(key, entry)
        return entry

    def judge(self, batch, generation, count=True):
        """Screen a batch of points, update the placeholders and return its points in order."""
        drawings = {values: self.drawing(values) for values in batch}
        keys = [key for values in batch if drawings[values]["error"] is None for key in self.screening_keys(values)]
        entries = self.runs.ensure(keys)
        points = []
        for values in batch:
            own = ({key: entries[key] for key in self.screening_keys(values)}
                   if drawings[values]["error"] is None else {})
            judgement = self.screen_point(drawings[values], own)

            # a point seen before keeps its generation and verdict
            point = self.points.get(values)
            if point is None:
                point = self.points[values] = Point(values, generation, judgement)
            point.judgement = judgement
            points.append(point)

        # failed points take the worst objectives seen so far
        good = [point.judgement.objectives(None) for point in self.points.values() if not point.judgement.failed]
        if good:
            self.placeholder = [float(value) for value in np.max(np.array(good), axis=0)]
        for point in points:
            point.objectives = point.judgement.objectives(self.placeholder)
            if count:
                self.evaluations += 1
                self.evaluated.append((generation, list(point.values)))
                self.say(self.line(point))
        return points

    def front(self):
        candidates = [point for point in self.points.values()
                      if point.judgement.feasible and not (point.verdict and not point.verdict.passed)]
        if not candidates:
            return []
        return [candidates[index] for index in non_dominated([point.objectives for point in candidates])]

    @staticmethod
    def nsga2(first, steps, objectives, constraints, settings):
        """NSGA-II on the grid indices, started from the first population; steps is the top index of each
        variable, or one for all."""
        from pymoo.algorithms.moo.nsga2 import NSGA2
        from pymoo.core.problem import Problem
        from pymoo.operators.crossover.sbx import SBX
        from pymoo.operators.mutation.pm import PM
        from pymoo.operators.repair.rounding import RoundingRepair

        top = np.broadcast_to(np.asarray(steps), (len(first[0]),)).copy()
        problem = Problem(n_var=len(first[0]), n_obj=objectives, n_ieq_constr=constraints, xl=0, xu=top,
                          vtype=int)
        algorithm = NSGA2(pop_size=settings.population, sampling=np.array(first),
                          crossover=SBX(prob=0.9, eta=15, vtype=float, repair=RoundingRepair()),
                          mutation=PM(eta=20, vtype=float, repair=RoundingRepair()),
                          eliminate_duplicates=True)
        algorithm.setup(problem, seed=settings.seed)
        return algorithm

    @staticmethod
    def set_values(population, points):
        population.set("F", np.array([point.objectives for point in points], dtype=float),
                       "G", np.array([point.judgement.constraints() for point in points], dtype=float))
        for individual in population:
            individual.CV = None
            individual.evaluated = {"F", "G", "H"}

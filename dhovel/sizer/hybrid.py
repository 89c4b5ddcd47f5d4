# Hybrid sizer

import math
import time
from dataclasses import dataclass, field

import numpy as np

from dhovel.sizer.update import Settings, Unit, clip, observe, update


@dataclass(frozen=True)
class Record:
    """The group after one iteration."""
    iteration: int
    distance: float
    figures: dict | None
    simulations: int
    finished: int
    stopped: int
    continuing: int
    probe: bool = False


@dataclass
class Result:
    """Best point of a run; point and figures are None when no point had a result."""
    point: np.ndarray | None
    figures: dict | None
    distance: float
    iterations: int
    simulations: int
    history: list = field(default_factory=list)
    probe: bool = False

    @property
    def reached(self):
        return self.distance == 0


def partners(index, states, rng):
    """Two distinct DE partners for a refilled unit, or None in a group under three."""
    if len(states) < 3:
        return None
    pool = [j for j, state in enumerate(states) if state == "continue" and j != index]

    # fall back to the whole group when fewer than two continue
    if len(pool) < 2:
        pool = [j for j in range(len(states)) if j != index]
    first, second = rng.choice(pool, size=2, replace=False)
    return int(first), int(second)


def crossover(donor, point, rng, rate):
    """Binomial crossover of eq. (16), with one coordinate always from the donor, clipped to [0, 1]."""
    cross = rng.random(len(point)) <= rate
    cross[rng.integers(len(point))] = True
    return clip(np.where(cross, donor, point))


def mutate(point, best, first, second, rng, settings):
    """DE mutation of eq. (15) and binomial crossover of eq. (16)."""
    donor = point + settings.mr * (best - point) + settings.mr * (first - second)
    return crossover(donor, point, rng, settings.cr)


def refill(index, points, states, best, rng, settings):
    """Starting point of the new unit that replaces a stopped one."""
    chosen = partners(index, states, rng)
    if chosen is None or best is None:
        return rng.random(len(points[index]))
    first, second = chosen
    return mutate(points[index], best, points[first], points[second], rng, settings)


def check_starts(problem, starts):
    """Starting points as arrays clipped to [0, 1]."""
    points = [np.array(point, dtype=float) for point in starts]
    if not points:
        raise ValueError("starts: need at least one point")
    for point in points:
        if point.shape != (problem.size,) or not np.all(np.isfinite(point)):
            raise ValueError(f"starts: need points of {problem.size} finite coordinates")
    return [clip(point) for point in points]


class Interrupted(KeyboardInterrupt):
    """A run stopped from the keyboard, with its best point so far."""

    def __init__(self, result):
        super().__init__("interrupted")
        self.result = result


class Best:
    """Best point over every evaluated point; a point without a result never becomes it.

    probe is true when the best point is a finite-difference point rather than a unit's own point.
    """

    def __init__(self):
        self.point, self.figures, self.distance, self.probe = None, None, math.inf, False

    def consider(self, point, figures, distance, probe=False):
        if distance < self.distance:
            self.point, self.figures, self.distance, self.probe = point.copy(), figures, distance, probe

    def consider_probe(self, point, figures, distance):
        self.consider(point, figures, distance, probe=True)


def origin(probe):
    """Words after a best distance that say it came from a finite-difference point."""
    return " from a finite-difference point" if probe else ""


def evaluate(evaluator, points):
    results = evaluator.evaluate(points)
    if len(results) != len(points):
        raise ValueError(f"evaluation: {len(results)} results for {len(points)} points")
    return results


def progress(record, elapsed):
    if record.figures is None:
        figures = "no figures"
    else:
        figures = " ".join(f"{name}={value:.4g}" for name, value in record.figures.items())
    return (f"iteration {record.iteration}: best {record.distance:.4g}{origin(record.probe)} ({figures}), "
            f"finished {record.finished}, stopped {record.stopped}, continuing {record.continuing}, "
            f"simulations {record.simulations}, {elapsed:.1f} s")


def starting_points(seed, group, size):
    """The starts that run draws from a seed when none are given, for a baseline on the same starts."""
    return np.random.default_rng(seed).random((group, size))


def run(problem, evaluator, settings=None, seed=0, log=print, starts=None):
    """Size a problem with a group of deterministic units refilled by DE (Algorithm 2).

    The starting points are drawn from the seed unless starts gives them, one per unit of the group.
    A KeyboardInterrupt is raised again as Interrupted, which holds the best point so far.
    """
    settings = settings or Settings()
    rng = np.random.default_rng(seed)
    if starts is None:
        starts = rng.random((settings.group, problem.size))
    starts = check_starts(problem, starts)
    if len(starts) != settings.group:
        raise ValueError(f"starts: need {settings.group} points of {problem.size} coordinates")

    units = [Unit(point) for point in starts]
    best = Best()
    history = []
    clock = time.monotonic()

    def result():
        return Result(best.point, best.figures, best.distance, len(history), evaluator.simulations, history,
                      best.probe)

    try:
        for iteration in range(1, settings.iterations + 1):
            # evaluate every unit that continues
            active = [unit for unit in units if unit.state == "continue"]
            results = evaluate(evaluator, [unit.point for unit in active])
            for unit, figures in zip(active, results):
                observe(unit, figures, problem, settings.theta)
                best.consider(unit.point, figures, unit.distance)
            states = [unit.state for unit in units]
            done = best.distance == 0 or (not settings.refill and "continue" not in states)

            if not done:
                # replace stopped units by DE
                if settings.refill:
                    points = [unit.point.copy() for unit in units]
                    for index, state in enumerate(states):
                        if state == "stop":
                            units[index] = Unit(refill(index, points, states, best.point, rng, settings))

                # update the evaluated units that continue, any of whose probes can become the best point
                moving = [unit for unit in units if unit.state == "continue" and unit.distance is not None]
                update(moving, evaluator, problem, settings, probed=best.consider_probe)
                done = best.distance == 0

            record = Record(iteration, best.distance, best.figures, evaluator.simulations,
                            states.count("finish"), states.count("stop"), states.count("continue"), best.probe)
            history.append(record)
            log(progress(record, time.monotonic() - clock))
            if done:
                break
    except KeyboardInterrupt:
        raise Interrupted(result()) from None
    return result()

# Baseline sizers

import math
import time
from dataclasses import dataclass

import numpy as np

from dhovel.sizer.hybrid import Best, Record, Result, check_starts, crossover, evaluate, progress
from dhovel.sizer.update import Unit, clip, observe, score, update


@dataclass
class Start:
    """Outcome of one start run on its own; point and figures are None when no point had a result."""
    index: int
    reached: bool
    iterations: int
    simulations: int
    distance: float
    figures: dict | None
    point: np.ndarray | None
    seconds: float


def shares(total, count):
    """A count of simulations split over points as evenly as whole numbers allow."""
    base, rest = divmod(total, count)
    return [base + (k < rest) for k in range(count)]


def cost(problem, count):
    """Simulations of a batch of points; a problem without corners counts one per point."""
    return count * max(len(problem.corners), 1)


def check_budget(budget):
    if budget is not None and (isinstance(budget, bool) or not isinstance(budget, int) or budget < 0):
        raise ValueError(f"budget: {budget!r} must be a count of simulations, 0 or more")


# Independent deterministic starts

def independent(problem, evaluator, settings, starts, log=print):
    """Algorithm 1 from every start as its own unit, batched together, without refill.

    A unit drops out when its best point or one of its finite-difference points meets the
    specification, or when it stops, and the run ends when no unit continues.
    """
    units = [Unit(point) for point in check_starts(problem, starts)]
    outcomes = [Start(index, False, 0, 0, math.inf, None, None, 0.0) for index in range(len(units))]
    clock = time.monotonic()

    def consider(index, point, figures, distance):
        outcome = outcomes[index]
        if distance < outcome.distance:
            outcome.distance, outcome.figures, outcome.point = float(distance), figures, point.copy()
            outcome.reached = bool(distance == 0)

    def close(index, iteration):
        outcomes[index].iterations = iteration
        outcomes[index].seconds = time.monotonic() - clock

    for iteration in range(1, settings.iterations + 1):
        # evaluate every unit that continues
        active = [index for index, unit in enumerate(units) if unit.state == "continue"]
        before = evaluator.simulations
        results = evaluate(evaluator, [units[index].point for index in active])
        for index, share in zip(active, shares(evaluator.simulations - before, len(active))):
            outcomes[index].simulations += share
        for index, figures in zip(active, results):
            unit = units[index]
            observe(unit, figures, problem, settings.theta)
            consider(index, unit.point, figures, unit.distance)
            if unit.state != "continue":
                close(index, iteration)

        # step the units that continue, all probes in one batch
        moving = [index for index in active if units[index].state == "continue"]
        probed = []
        before = evaluator.simulations
        decisions = update([units[index] for index in moving], evaluator, problem, settings,
                           probed=lambda point, figures, distance: probed.append((point, figures, distance)))
        stepping = [index for index, decision in zip(moving, decisions) if decision == "step"]
        owners = [index for index in stepping for _ in range(problem.size)]
        if len(owners) != len(probed):
            raise ValueError(f"evaluation: {len(probed)} probes reported for {len(owners)} asked")
        if owners:
            for index, share in zip(owners, shares(evaluator.simulations - before, len(owners))):
                outcomes[index].simulations += share
        for index, (point, figures, distance) in zip(owners, probed):
            consider(index, point, figures, distance)

        # finish a unit whose probe meets the specification
        for index in stepping:
            if outcomes[index].reached:
                units[index].state = "finish"
                close(index, iteration)

        states = [unit.state for unit in units]
        log(f"iteration {iteration}: finished {states.count('finish')}, stopped {states.count('stop')}, "
            f"continuing {states.count('continue')}, simulations {evaluator.simulations}, "
            f"{time.monotonic() - clock:.1f} s")
        if "continue" not in states:
            break

    # close the units still running at the last iteration
    for index, unit in enumerate(units):
        if unit.state == "continue":
            close(index, iteration)
    return outcomes


# Population runs

def population(problem, evaluator, settings, starts, log, budget, advance):
    """Shared loop of DE and PSO; advance(points, figures, distances) gives the next batch."""
    check_budget(budget)
    points = check_starts(problem, starts)
    size = len(points)
    best = Best()
    history = []
    clock = time.monotonic()

    for iteration in range(1, settings.iterations + 1):
        if iteration > 1:
            points = advance(points, figures, distances)

        # stop before an iteration that would pass the budget
        if budget is not None and evaluator.simulations + cost(problem, size) > budget:
            break
        figures = evaluate(evaluator, points)
        distances = [score(problem, result) for result in figures]
        for point, result, distance in zip(points, figures, distances):
            best.consider(point, result, distance)

        record = Record(iteration, best.distance, best.figures, evaluator.simulations,
                        int(best.distance == 0), 0, size)
        history.append(record)
        log(progress(record, time.monotonic() - clock))
        if best.distance == 0:
            break

    return Result(best.point, best.figures, best.distance, len(history), evaluator.simulations, history)


# Differential evolution

def trial(index, points, rng, settings):
    """DE/rand/1/bin trial of one target, F = MR and CR from the settings."""
    others = [j for j in range(len(points)) if j != index]
    first, second, third = rng.choice(others, size=3, replace=False)
    donor = points[first] + settings.mr * (points[second] - points[third])
    return crossover(donor, points[index], rng, settings.cr)


def select(targets, trials):
    """Greedy selection over (point, figures, distance) triples; a trial wins ties."""
    return [candidate if candidate[2] <= target[2] else target for target, candidate in zip(targets, trials)]


def de(problem, evaluator, settings, seed, starts, log=print, budget=None):
    """Classic DE/rand/1/bin with a population given by the starts."""
    size = len(check_starts(problem, starts))
    if size < 4:
        raise ValueError(f"de: a population of {size} is too small, DE/rand/1 needs at least 4")
    rng = np.random.default_rng(seed)
    state = {}

    def advance(points, figures, distances):
        # keep the better of each target and its trial
        evaluated = list(zip(points, figures, distances))
        state["targets"] = select(state["targets"], evaluated) if "targets" in state else evaluated
        targets = [point for point, _, _ in state["targets"]]
        return [trial(index, targets, rng, settings) for index in range(len(targets))]

    return population(problem, evaluator, settings, starts, log, budget, advance)


# Particle swarm

def move(points, velocities, personal, group, rng, w, c1, c2, vmax):
    """One PSO step of every particle; a coordinate clipped to [0, 1] loses its velocity."""
    cognitive = rng.random(points.shape)
    social = rng.random(points.shape)
    velocities = w * velocities + c1 * cognitive * (personal - points) + c2 * social * (group - points)
    velocities = np.clip(velocities, -vmax, vmax)
    moved = points + velocities
    points = clip(moved)
    velocities = np.where(points != moved, 0.0, velocities)
    return points, velocities


def pso(problem, evaluator, settings, seed, starts, log=print, budget=None, w=0.9, c1=2.0, c2=2.0, vmax=1.0):
    """Global-best PSO with a swarm given by the starts, velocities starting at 0."""
    if not all(math.isfinite(value) for value in (w, c1, c2, vmax)) or not vmax > 0:
        raise ValueError(f"pso: w, c1, c2 and vmax must be finite and vmax positive, not {w}, {c1}, {c2}, {vmax}")
    rng = np.random.default_rng(seed)
    swarm = {}

    def advance(points, figures, distances):
        points = np.array(points)
        if not swarm:
            swarm["velocities"] = np.zeros_like(points)
            swarm["personal"] = [None] * len(points)
            swarm["distances"] = [math.inf] * len(points)
            swarm["group"], swarm["group_distance"] = None, math.inf

        # update the personal and group bests
        for index, distance in enumerate(distances):
            if distance < swarm["distances"][index]:
                swarm["personal"][index], swarm["distances"][index] = points[index].copy(), distance
            if distance < swarm["group_distance"]:
                swarm["group"], swarm["group_distance"] = points[index].copy(), distance

        # attract only towards bests that have a result
        personal = np.array([best if best is not None else point
                             for best, point in zip(swarm["personal"], points)])
        group = points if swarm["group"] is None else swarm["group"]
        points, swarm["velocities"] = move(points, swarm["velocities"], personal, group, rng, w, c1, c2, vmax)
        return list(points)

    return population(problem, evaluator, settings, starts, log, budget, advance)

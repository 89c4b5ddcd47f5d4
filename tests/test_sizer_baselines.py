# Baseline sizer tests

import math
from pathlib import Path

import numpy as np
import pytest

from dhovel.sizer.baselines import Start, de, independent, move, pso, select, shares, trial
from dhovel.sizer.problem import Corner, Figure, Parameter, Problem
from dhovel.sizer.update import Settings
from sizer_fakes import Fake, amplifier, amplifier_figures

# Centre of the analytic bowl and the squared radius inside which it meets its bound
CENTRE = np.array([0.3, 0.7])
RADIUS2 = 4e-4


def bowl(corners=()):
    parameters = [Parameter("x", "width", 1.0, 100.0, False), Parameter("y", "width", 1.0, 100.0, False)]
    return Problem("bowl", Path("bowl.toml"), Path("bowl.spice"), parameters, [Figure("error", "max", RADIUS2)],
                   list(corners))


def bowl_figures(point):
    return {"error": float(np.sum((point - CENTRE) ** 2))}


def flat():
    parameters = [Parameter("ibias", "current", 1e-6, 1e-4, True), Parameter("w", "width", 1.0, 100.0, False)]
    return Problem("flat", Path("flat.toml"), Path("flat.spice"), parameters, [Figure("gain", "min", 1.0)])


def two_corners(problem):
    problem.corners = [Corner("tt", "tt", 3.3, 27.0), Corner("ss_hot", "ss", 3.0, 125.0)]
    return problem


class Corners(Fake):
    """Fake evaluator that counts one simulation per point and corner, as the engine does."""

    def __init__(self, function, corners):
        super().__init__(function)
        self.corners = corners

    def evaluate(self, points):
        results = super().evaluate(points)
        self.simulations += (self.corners - 1) * len(points)
        return results


class Recording(Fake):
    """Fake evaluator that keeps every batch of points."""

    def __init__(self, function):
        super().__init__(function)
        self.points = []

    def evaluate(self, points):
        self.points.append([np.array(point) for point in points])
        return super().evaluate(points)


class Script:
    """Stand-in generator that hands out fixed draws and records what it was asked."""

    def __init__(self, choice=None, random=(), integers=()):
        self.chosen = choice
        self.randoms = list(random)
        self.integer_values = list(integers)
        self.asked = []

    def choice(self, pool, size, replace):
        self.asked.append(("choice", list(pool), size, replace))
        return np.array(self.chosen)

    def random(self, shape):
        self.asked.append(("random", shape))
        return np.array(self.randoms.pop(0), dtype=float)

    def integers(self, high):
        self.asked.append(("integers", high))
        return self.integer_values.pop(0)


class Watch:
    """Generator that records the pool and the outcome of every choice."""

    def __init__(self, rng):
        self.rng = rng
        self.drawn = []

    def choice(self, pool, size, replace):
        picked = self.rng.choice(pool, size=size, replace=replace)
        self.drawn.append((list(pool), picked.tolist()))
        return picked

    def random(self, shape):
        return self.rng.random(shape)

    def integers(self, high):
        return self.rng.integers(high)


def quiet(line):
    pass


def starts_of(seed, count=10):
    return np.random.default_rng(100 + seed).random((count, 2))


# PSO

def test_pso_step_by_hand():
    points = np.array([[0.2, 0.5], [0.5, 0.5]])
    velocities = np.array([[0.1, -0.2], [0.0, 0.05]])
    personal = np.array([[0.4, 0.4], [0.6, 0.5]])
    group = np.array([0.9, 0.1])
    rng = Script(random=[[[0.5, 0.25], [0.5, 0.5]], [[0.1, 1.0], [0.0, 0.5]]])
    new_points, new_velocities = move(points, velocities, personal, group, rng, 0.9, 2.0, 2.0, 1.0)
    print(f"  points {new_points.tolist()}, velocities {new_velocities.tolist()}")

    # particle 0: v = (0.09 + 0.2 + 0.14, -0.18 - 0.05 - 0.8), the second clamped to -1 and clipped at 0
    # particle 1: v = (0 + 0.1 + 0, 0.045 + 0 - 0.4)
    assert np.allclose(new_velocities, [[0.43, 0.0], [0.1, -0.355]], rtol=0, atol=1e-12)
    assert np.allclose(new_points, [[0.63, 0.0], [0.6, 0.145]], rtol=0, atol=1e-12)
    assert [entry[0] for entry in rng.asked] == ["random", "random"]


def test_pso_clip_at_the_upper_bound_and_clamp_both_signs():
    points = np.array([[0.9, 0.5]])
    rng = Script(random=[[[1.0, 1.0]], [[1.0, 1.0]]])
    new_points, new_velocities = move(points, np.array([[0.3, -2.0]]), points, np.array([1.0, 0.5]), rng,
                                      1.0, 2.0, 2.0, 0.5)
    assert new_velocities.tolist() == [[0.0, -0.5]]
    assert new_points.tolist() == [[1.0, 0.0]]


def test_pso_starts_at_rest_and_draws_from_the_seed():
    evaluator = Recording(bowl_figures)
    starts = starts_of(0, 4)
    pso(bowl(), evaluator, Settings(iterations=2), 11, starts, log=quiet)
    assert [point.tolist() for point in evaluator.points[0]] == starts.tolist()

    # with zero velocity and each personal best at its own start, only the group term moves a particle
    rng = np.random.default_rng(11)
    rng.random(starts.shape)
    social = rng.random(starts.shape)
    distances = [bowl().distance(bowl_figures(point)) for point in starts]
    group = starts[int(np.argmin(distances))]
    velocity = np.clip(2.0 * social * (group - starts), -1.0, 1.0)
    expected = np.clip(starts + velocity, 0.0, 1.0)
    assert np.allclose(evaluator.points[1], expected, rtol=0, atol=1e-12)


@pytest.mark.parametrize("seed", [0, 1, 2])
def test_pso_reaches_the_optimum(seed):
    starts = starts_of(seed)
    lines = []
    result = pso(bowl(), Fake(bowl_figures), Settings(), seed, starts, log=lines.append)
    print(f"  seed {seed}: {lines[-1]}")
    assert result.history[0].distance > 0
    assert result.reached and result.iterations <= 40
    assert np.sum((result.point - CENTRE) ** 2) <= RADIUS2
    assert result.figures == bowl_figures(result.point)
    assert result.history[-1].finished == 1 and result.history[-2].finished == 0


# DE

def test_de_trial_by_hand():
    points = [np.array([0.1, 0.2, 0.3]), np.array([0.9, 0.9, 0.1]), np.array([0.4, 0.5, 0.9]),
              np.array([0.5, 0.5, 0.5])]
    rng = Script(choice=[3, 1, 2], random=[[0.5, 0.9, 0.95]], integers=[2])
    child = trial(0, points, rng, Settings(mr=0.6, cr=0.7))

    # donor = x3 + 0.6 (x1 - x2) = (0.8, 0.74, 0.02); coordinate 0 crosses by draw, 2 as j_rand
    print(f"  trial {child.tolist()}")
    assert child.tolist() == pytest.approx([0.8, 0.2, 0.02])
    assert rng.asked[0] == ("choice", [1, 2, 3], 3, False)
    assert rng.asked[1:] == [("random", 3), ("integers", 3)]

    # donor = (1.04, 0.44, -0.04) with every coordinate crossed, clipped at both bounds
    points[2] = np.array([0.0, 1.0, 1.0])
    rng = Script(choice=[3, 1, 2], random=[[0.0, 0.0, 0.0]], integers=[0])
    child = trial(0, points, rng, Settings(mr=0.6, cr=0.7))
    assert child.tolist() == pytest.approx([1.0, 0.44, 0.0])


def test_de_partners_distinct_and_not_the_target():
    points = [np.full(2, value) for value in (0.0, 0.2, 0.4, 0.6, 0.8)]
    rng = Watch(np.random.default_rng(3))
    for _ in range(100):
        for index in range(len(points)):
            trial(index, points, rng, Settings())
            pool, picked = rng.drawn[-1]
            assert pool == [j for j in range(5) if j != index]
            assert len(set(picked)) == 3 and index not in picked
    assert {j for _, picked in rng.drawn for j in picked} == {0, 1, 2, 3, 4}


def test_de_selection_by_hand():
    targets = [("a", {"gain": 1}, 1.0), ("b", {"gain": 2}, 2.0), ("c", None, math.inf), ("d", {"gain": 3}, 0.5),
               ("e", {"gain": 4}, 0.3)]
    trials = [("A", {"gain": 5}, 1.0), ("B", {"gain": 6}, 3.0), ("C", None, math.inf), ("D", {"gain": 7}, 0.2),
              ("E", None, math.inf)]
    assert [kept[0] for kept in select(targets, trials)] == ["A", "b", "C", "D", "e"]


def test_de_loop_mutates_the_selected_population():
    function = bowl_figures
    evaluator = Recording(function)
    starts = starts_of(4, 5)
    settings = Settings(iterations=3)
    de(bowl(), evaluator, settings, 9, starts, log=quiet)
    assert [point.tolist() for point in evaluator.points[0]] == starts.tolist()

    # iteration 2 mutates the starts, iteration 3 the better of each start and its trial
    rng = np.random.default_rng(9)
    population = [point.copy() for point in starts]
    expected = [trial(index, population, rng, settings) for index in range(5)]
    assert np.allclose(evaluator.points[1], expected, rtol=0, atol=1e-12)
    problem = bowl()
    population = [child if problem.distance(function(child)) <= problem.distance(function(parent)) else parent
                  for parent, child in zip(population, expected)]
    replaced = sum(child is kept for child, kept in zip(expected, population))
    print(f"  {replaced} of 5 trials replaced their targets")
    assert 0 < replaced < 5
    expected = [trial(index, population, rng, settings) for index in range(5)]
    assert np.allclose(evaluator.points[2], expected, rtol=0, atol=1e-12)


@pytest.mark.parametrize("seed", [0, 1, 2])
def test_de_reaches_the_optimum(seed):
    lines = []
    result = de(bowl(), Fake(bowl_figures), Settings(), seed, starts_of(seed), log=lines.append)
    print(f"  seed {seed}: {lines[-1]}")
    assert result.history[0].distance > 0
    assert result.reached and result.iterations <= 40
    assert np.sum((result.point - CENTRE) ** 2) <= RADIUS2
    assert result.figures == bowl_figures(result.point)


def test_de_population_under_four_fails():
    with pytest.raises(ValueError, match="population of 3"):
        de(bowl(), Fake(bowl_figures), Settings(), 1, starts_of(0, 3), log=quiet)
    result = de(bowl(), Fake(bowl_figures), Settings(iterations=2), 1, starts_of(0, 4), log=quiet)
    assert result.iterations == 2


# Both baselines

SIZERS = {"de": de, "pso": pso}


@pytest.mark.parametrize("name", SIZERS)
@pytest.mark.parametrize("iterations", [1, 3])
def test_budget_never_exceeded(name, iterations):
    # each iteration costs 6 points at 2 corners, and the specification is never met
    problem = two_corners(flat())
    cost = 12
    for budget, expected in ((iterations * cost - 1, iterations - 1), (iterations * cost, iterations)):
        evaluator = Corners(lambda point: {"gain": 0.5 * point[0]}, 2)
        lines = []
        result = SIZERS[name](problem, evaluator, Settings(), 1, starts_of(0, 6), log=lines.append, budget=budget)
        print(f"  {name}, budget {budget}: {result.iterations} iterations, {evaluator.simulations} simulations")
        assert result.iterations == expected == len(lines) == len(result.history)
        assert evaluator.simulations == result.simulations == expected * cost <= budget


@pytest.mark.parametrize("name", SIZERS)
def test_budget_below_the_starts_runs_nothing(name):
    evaluator = Fake(bowl_figures)
    result = SIZERS[name](bowl(), evaluator, Settings(), 1, starts_of(0, 5), log=quiet, budget=4)
    assert result.iterations == 0 and result.point is None and not result.reached
    assert evaluator.simulations == 0


@pytest.mark.parametrize("name", SIZERS)
@pytest.mark.parametrize("budget", [-1, 1.5, True, "100"])
def test_garbled_budget_fails(name, budget):
    with pytest.raises(ValueError, match="budget"):
        SIZERS[name](bowl(), Fake(bowl_figures), Settings(), 1, starts_of(0, 5), log=quiet, budget=budget)


@pytest.mark.parametrize("name", SIZERS)
def test_same_seed_same_run(name):
    runs = [SIZERS[name](bowl(), Fake(bowl_figures), Settings(iterations=8), seed, starts_of(5), log=quiet)
            for seed in (7, 7, 8)]
    assert runs[0].history == runs[1].history
    assert runs[0].point.tolist() == runs[1].point.tolist()
    assert runs[0].history != runs[2].history


@pytest.mark.parametrize("name", SIZERS)
def test_history_and_progress_lines(name):
    lines = []
    evaluator = Fake(bowl_figures)
    result = SIZERS[name](bowl(), evaluator, Settings(iterations=3), 2, starts_of(5, 4), log=lines.append)
    print("\n".join(lines))
    assert [record.iteration for record in result.history] == [1, 2, 3]
    assert [record.simulations for record in result.history] == [4, 8, 12]
    assert all(record.stopped == 0 and record.continuing == 4 and record.finished == 0
               for record in result.history)
    assert all(later.distance <= earlier.distance for earlier, later in zip(result.history, result.history[1:]))
    assert lines[0].startswith("iteration 1: best ")
    assert "error=" in lines[0] and "finished 0, stopped 0, continuing 4, simulations 4" in lines[0]


@pytest.mark.parametrize("name", SIZERS)
def test_failed_point_never_becomes_best(name):
    # the bowl's centre and everything left of x = 0.45 has no result
    def function(point):
        return None if point[0] < 0.45 else bowl_figures(point)

    evaluator = Recording(function)
    result = SIZERS[name](bowl(), evaluator, Settings(iterations=10), 3, starts_of(1), log=quiet)
    finite = [point for batch in evaluator.points for point in batch if point[0] >= 0.45]
    failed = [point for batch in evaluator.points for point in batch if point[0] < 0.45]
    print(f"  {name}: {len(failed)} failed points, best {np.round(result.point, 4).tolist()}")
    assert failed and finite
    assert result.point[0] >= 0.45 and result.figures == bowl_figures(result.point)
    assert result.distance == min(bowl().distance(bowl_figures(point)) for point in finite)


@pytest.mark.parametrize("name", SIZERS)
def test_no_point_with_figures_gives_no_best(name):
    evaluator = Fake(lambda point: None)
    result = SIZERS[name](bowl(), evaluator, Settings(iterations=3), 3, starts_of(1, 5), log=quiet)
    assert result.point is None and result.figures is None
    assert result.distance == math.inf and not result.reached
    assert result.iterations == 3 and evaluator.batches == [5, 5, 5]


def test_garbled_starts_fail():
    for starts in ([], [[0.5]] * 5, [[0.5, math.nan]] * 5):
        for sizer in (de, pso):
            with pytest.raises(ValueError, match="starts"):
                sizer(bowl(), Fake(bowl_figures), Settings(), 1, starts, log=quiet)
        with pytest.raises(ValueError, match="starts"):
            independent(bowl(), Fake(bowl_figures), Settings(), starts, log=quiet)
    with pytest.raises(ValueError, match="vmax"):
        pso(bowl(), Fake(bowl_figures), Settings(), 1, starts_of(0, 4), log=quiet, vmax=0.0)


# Independent deterministic starts

def meets_high(point):
    """Meets the gain bound only above w = 0.9, flat elsewhere."""
    return {"gain": 1.0 if point[1] > 0.9 else 0.5}


def test_unit_that_reaches_drops_out():
    lines = []
    evaluator = Fake(meets_high)
    outcomes = independent(flat(), evaluator, Settings(), [[0.5, 0.5], [0.5, 0.95], [0.5, 0.2]],
                           log=lines.append)
    print("\n".join(lines))
    assert all(isinstance(outcome, Start) for outcome in outcomes)
    assert [outcome.index for outcome in outcomes] == [0, 1, 2]

    # unit 1 finishes at once, the flat units go on until theta (5) iterations pass without improving
    assert [outcome.reached for outcome in outcomes] == [False, True, False]
    assert [outcome.iterations for outcome in outcomes] == [6, 1, 6]
    assert evaluator.batches == [3, 4] + [2, 4] * 4 + [2]
    assert [outcome.simulations for outcome in outcomes] == [16, 1, 16]
    assert outcomes[1].point.tolist() == [0.5, 0.95] and outcomes[1].figures == {"gain": 1.0}
    assert outcomes[0].distance == 0.5 and outcomes[0].point.tolist() == [0.5, 0.5]
    assert outcomes[1].seconds <= outcomes[0].seconds
    assert len(lines) == 6
    assert lines[0].startswith("iteration 1: finished 1, stopped 0, continuing 2, simulations 7, ")
    assert lines[-1].startswith("iteration 6: finished 1, stopped 2, continuing 0, simulations 33, ")


def test_theta_stops_a_unit():
    evaluator = Fake(meets_high)
    outcomes = independent(flat(), evaluator, Settings(theta=2), [[0.5, 0.5], [0.5, 0.2]], log=quiet)
    assert [outcome.iterations for outcome in outcomes] == [3, 3]
    assert not any(outcome.reached for outcome in outcomes)
    assert evaluator.batches == [2, 4, 2, 4, 2]


def test_run_ends_after_the_iterations():
    evaluator = Fake(meets_high)
    outcomes = independent(flat(), evaluator, Settings(iterations=4), [[0.5, 0.5], [0.5, 0.95]], log=quiet)
    assert [outcome.iterations for outcome in outcomes] == [4, 1]
    assert evaluator.batches == [2, 2] + [1, 2] * 3
    assert sum(outcome.simulations for outcome in outcomes) == evaluator.simulations


def probe_spec(point):
    """Meets the gain bound only at the probe of ibias from the start point (0.5, 0.5)."""
    return {"gain": 1.0 if abs(point[0] - 0.52) < 1e-9 and point[1] == 0.5 else 0.5}


def test_probe_that_meets_the_spec_counts_as_reached():
    evaluator = Fake(probe_spec)
    outcomes = independent(flat(), evaluator, Settings(iterations=3), [[0.5, 0.5], [0.3, 0.3]], log=print)
    first, second = outcomes
    assert first.reached and first.iterations == 1 and first.distance == 0
    assert first.point.tolist() == pytest.approx([0.52, 0.5]) and first.figures == {"gain": 1.0}
    assert first.simulations == 3
    assert not second.reached and second.iterations == 3
    assert evaluator.batches == [2, 4, 1, 2, 1, 2]
    assert second.simulations == 9


def test_simulations_add_up_over_corners():
    problem = two_corners(amplifier())
    evaluator = Corners(amplifier_figures, 2)
    starts = np.random.default_rng(4).random((6, 5))
    outcomes = independent(problem, evaluator, Settings(iterations=12), starts, log=print)
    summary = [(outcome.reached, outcome.iterations, outcome.simulations) for outcome in outcomes]
    print(f"  reached, iterations, simulations: {summary}")
    assert sum(outcome.simulations for outcome in outcomes) == evaluator.simulations
    assert all(outcome.simulations % 2 == 0 for outcome in outcomes)
    assert len({outcome.iterations for outcome in outcomes}) > 1
    for outcome in outcomes:
        assert outcome.figures == amplifier_figures(outcome.point)
        assert outcome.distance == problem.distance(outcome.figures)
        assert outcome.reached is (outcome.distance == 0)


def test_failed_start_stops_at_once():
    evaluator = Fake(lambda point: None if point[1] > 0.9 else {"gain": 0.5})
    outcomes = independent(flat(), evaluator, Settings(iterations=2), [[0.5, 0.95], [0.5, 0.5]], log=quiet)
    assert outcomes[0].iterations == 1 and outcomes[0].simulations == 1
    assert outcomes[0].point is None and outcomes[0].figures is None and outcomes[0].distance == math.inf
    assert not outcomes[0].reached
    assert outcomes[1].iterations == 2


def test_shares_split_evenly():
    assert shares(12, 4) == [3, 3, 3, 3]
    assert shares(7, 3) == [3, 2, 2]
    assert sum(shares(7, 3)) == 7

# Hybrid sizer tests

from pathlib import Path

import numpy as np
import pytest

from dhovel.sizer.hybrid import Best, Interrupted, Record, mutate, partners, progress, refill, run, starting_points
from dhovel.sizer.problem import Figure, Parameter, Problem
from dhovel.sizer.update import FIRST_READING, Settings
from sizer_fakes import Fake, amplifier, amplifier_figures


def flat():
    parameters = [Parameter("ibias", "current", 1e-6, 1e-4, True), Parameter("w", "width", 1.0, 100.0, False)]
    return Problem("flat", Path("flat.toml"), Path("flat.spice"), parameters, [Figure("gain", "min", 1.0)])


def quiet(line):
    pass


# Runs on an analytic problem

@pytest.mark.parametrize("seed", [0, 1, 2])
def test_group_reaches_the_specification(seed):
    result = run(amplifier(), Fake(amplifier_figures), Settings(), seed=seed, log=print)
    assert result.reached
    assert result.iterations <= 15
    figures = amplifier_figures(result.point)
    assert figures == result.figures
    assert figures["gain"] >= 70 and figures["bandwidth"] >= 10 and figures["power"] <= 1


def test_same_seed_same_run():
    first = run(amplifier(), Fake(amplifier_figures), Settings(iterations=6), seed=7, log=quiet)
    second = run(amplifier(), Fake(amplifier_figures), Settings(iterations=6), seed=7, log=quiet)
    other = run(amplifier(), Fake(amplifier_figures), Settings(iterations=6), seed=8, log=quiet)
    assert first.history == second.history
    assert first.point.tolist() == second.point.tolist()
    assert first.simulations == second.simulations
    assert first.history != other.history


@pytest.mark.parametrize("settings", [
    Settings(method="type", iterations=5),
    Settings(method="unified", iterations=5),
    Settings(method="individual", iterations=5),
    Settings(prune=False, iterations=5),
    Settings(refill=False, iterations=5),
])
def test_methods_run(settings):
    result = run(amplifier(), Fake(amplifier_figures), settings, seed=3, log=quiet)
    print(f"  {settings.method} prune={settings.prune} refill={settings.refill}: "
          f"distance {result.distance:.4g} after {result.iterations} iterations")
    assert result.history[0].distance >= result.distance
    assert all(later.distance <= earlier.distance for earlier, later in zip(result.history, result.history[1:]))


def test_progress_line_and_history():
    lines = []
    evaluator = Fake(amplifier_figures)
    result = run(amplifier(), evaluator, Settings(iterations=2, group=4), seed=1, log=lines.append)
    print("\n".join(lines))
    assert len(lines) == len(result.history) == result.iterations
    assert lines[0].startswith("iteration 1: best ")
    for word in ("gain=", "bandwidth=", "power=", "finished 0", "stopped 0", "continuing 4",
                 f"simulations {result.history[0].simulations}", " s"):
        assert word in lines[0]
    assert result.history[0].simulations == 4 * 6
    assert result.simulations == evaluator.simulations


# Refill and GroupDeter on a problem that never improves

def test_refilled_units_are_new():
    evaluator = Fake(lambda point: {"gain": 0.5})
    result = run(flat(), evaluator, Settings(group=3, iterations=8), seed=1, log=print)

    # every unit stops at iteration 6 and is replaced, and the new units step at iteration 7
    assert [record.stopped for record in result.history] == [0, 0, 0, 0, 0, 3, 0, 0]
    assert evaluator.batches == [3, 6] * 5 + [3] + [3, 6] * 2
    assert result.iterations == 8


def test_group_of_two_refills_with_random_points():
    evaluator = Fake(lambda point: {"gain": 0.5})
    result = run(flat(), evaluator, Settings(group=2, iterations=7), seed=1, log=quiet)
    assert result.history[5].stopped == 2
    assert evaluator.batches == [2, 4] * 5 + [2] + [2, 4]


def test_group_deter_ends_when_no_unit_continues():
    evaluator = Fake(lambda point: {"gain": 0.5})
    result = run(flat(), evaluator, Settings(group=3, refill=False), seed=1, log=quiet)
    assert result.iterations == 6
    assert result.history[-1].stopped == 3 and result.history[-1].continuing == 0
    assert evaluator.batches == [3, 6] * 5 + [3]


# Finite-difference points as the group's best

def probe_spec(point):
    """Meets the gain bound only at the probe of ibias from the start point (0.5, 0.5)."""
    return {"gain": 1.0 if abs(point[0] - 0.52) < 1e-9 and point[1] == 0.5 else 0.5}


def test_probe_that_meets_the_spec_ends_the_run():
    lines = []
    evaluator = Fake(probe_spec)
    result = run(flat(), evaluator, Settings(group=1), starts=[[0.5, 0.5]], log=lines.append)
    print("\n".join(lines))
    assert result.reached
    assert result.point.tolist() == pytest.approx([0.52, 0.5])
    assert result.figures == {"gain": 1.0}
    assert result.iterations == 1 and len(lines) == 1
    assert lines[0].startswith("iteration 1: best 0 from a finite-difference point (gain=1), finished 0,")
    assert result.probe and result.history[0].probe
    assert evaluator.batches == [1, 2]


def test_own_point_as_best_names_no_source():
    lines = []
    result = run(flat(), Fake(lambda point: {"gain": 0.5}), Settings(group=1, iterations=1), starts=[[0.5, 0.5]],
                 log=lines.append)
    print("\n".join(lines))
    assert not result.probe and not result.history[0].probe
    assert lines[0].startswith("iteration 1: best 0.5 (gain=0.5), finished 0,")


def test_best_follows_its_source():
    best = Best()
    steps = [(np.array([0.1]), 0.8, False), (np.array([0.2]), 0.6, True), (np.array([0.3]), 0.6, False),
             (np.array([0.4]), 0.3, False), (np.array([0.5]), 0.0, True), (np.array([0.6]), 0.0, False)]
    sources = []
    for point, distance, probe in steps:
        if probe:
            best.consider_probe(point, {"gain": 1 - distance}, distance)
        else:
            best.consider(point, {"gain": 1 - distance}, distance)
        sources.append((best.point.tolist(), best.distance, best.probe))
    print(sources)
    assert sources == [([0.1], 0.8, False), ([0.2], 0.6, True), ([0.2], 0.6, True), ([0.4], 0.3, False),
                       ([0.5], 0.0, True), ([0.5], 0.0, True)]


@pytest.mark.parametrize("probe, text", [
    (False, "best 0 (gain=1)"),
    (True, "best 0 from a finite-difference point (gain=1)"),
])
def test_progress_names_a_finite_difference_best(probe, text):
    line = progress(Record(3, 0.0, {"gain": 1.0}, 42, 0, 0, 1, probe), 1.25)
    print(line)
    assert line == f"iteration 3: {text}, finished 0, stopped 0, continuing 1, simulations 42, 1.2 s"


def test_probe_short_of_the_spec_is_best_and_the_run_goes_on():
    evaluator = Fake(lambda point: {"gain": 0.9 if abs(point[0] - 0.52) < 1e-9 and point[1] == 0.5 else 0.5})
    result = run(flat(), evaluator, Settings(group=1, iterations=3), starts=[[0.5, 0.5]], log=quiet)
    assert not result.reached
    assert result.iterations == 3
    assert result.history[0].distance == pytest.approx(0.1)
    assert result.point.tolist() == pytest.approx([0.52, 0.5])


def test_probe_worse_than_the_unit_is_not_best():
    evaluator = Fake(lambda point: {"gain": 0.5 - point[0] - point[1] + 1.0})
    result = run(flat(), evaluator, Settings(group=1, iterations=1), starts=[[0.5, 0.5]], log=quiet)
    assert result.point.tolist() == [0.5, 0.5]
    assert result.distance == pytest.approx(0.5)


@pytest.mark.parametrize("slopes, best", [((10.0, 5.0), [0.52, 0.5]), ((5.0, 10.0), [0.5, 0.52]),
                                          ((30.0, 30.0), [0.52, 0.5])])
def test_better_probe_picked_in_either_order(slopes, best):
    def function(point):
        return {"gain": 0.5 + slopes[0] * (point[0] - 0.5) + slopes[1] * (point[1] - 0.5)}

    result = run(flat(), Fake(function), Settings(group=1, iterations=1), starts=[[0.5, 0.5]], log=quiet)
    print(f"  slopes {slopes}: best {np.round(result.point, 4).tolist()}, distance {result.distance:.4g}")
    assert result.point.tolist() == pytest.approx(best)
    assert result.distance == pytest.approx(max(0.0, 0.5 - 0.02 * max(slopes)))


# Units without a result

def test_failed_start_is_replaced_at_once():
    evaluator = Fake(lambda point: None if point[1] > 0.9 else {"gain": 0.5})
    starts = [[0.5, 0.95], [0.5, 0.5], [0.5, 0.2]]
    result = run(flat(), evaluator, Settings(group=3, iterations=2), starts=starts, log=print)
    assert [record.stopped for record in result.history] == [1, 0]
    assert result.history[1].continuing == 3
    assert evaluator.batches == [3, 4, 3, 6]


def test_failed_step_of_a_locked_unit_steps_back():
    def function(point):
        return None if point[1] > 0.9 else {"gain": 0.2 + 0.5 * point[1]}

    evaluator = Fake(function)
    settings = Settings(group=1, iterations=3, **FIRST_READING)
    result = run(flat(), evaluator, settings, starts=[[0.5, 0.85]], log=print)
    assert [record.stopped for record in result.history] == [0, 0, 0]
    assert [record.continuing for record in result.history] == [1, 1, 1]

    # the second point fails, the third lies halfway back to the first and is simulated
    assert evaluator.batches == [1, 2, 1, 1, 2]
    assert result.point[1] > 0.85


def test_no_point_with_figures_gives_no_best():
    evaluator = Fake(lambda point: None)
    result = run(flat(), evaluator, Settings(group=3, iterations=2), seed=1, log=print)
    assert result.point is None and result.figures is None
    assert result.distance == float("inf") and not result.reached
    assert [record.stopped for record in result.history] == [3, 3]
    assert evaluator.batches == [3, 3]


# DE partners (R9)

def test_partners_group_of_three_two_stopped():
    rng = np.random.default_rng(1)
    for _ in range(50):
        first, second = partners(0, ["stop", "stop", "continue"], rng)
        assert {first, second} == {1, 2}


def test_partners_all_stopped():
    rng = np.random.default_rng(1)
    seen = set()
    for _ in range(200):
        first, second = partners(2, ["stop"] * 4, rng)
        assert first != second and 2 not in (first, second)
        seen.update((first, second))
    assert seen == {0, 1, 3}


def test_partners_only_from_continuing_units():
    rng = np.random.default_rng(1)
    states = ["stop", "continue", "stop", "continue", "continue"]
    for _ in range(200):
        first, second = partners(0, states, rng)
        assert first != second and {first, second} <= {1, 3, 4}


def test_group_of_two_draws_a_new_point():
    rng = np.random.default_rng(5)
    assert partners(0, ["stop", "stop"], rng) is None
    points = [np.array([0.2, 0.2]), np.array([0.8, 0.8])]
    point = refill(0, points, ["stop", "stop"], points[1], np.random.default_rng(5), Settings())
    assert point.tolist() == np.random.default_rng(5).random(2).tolist()


def test_mutation_and_crossover_clipped_at_both_bounds():
    point = np.array([0.1, 0.9, 0.5])
    best = np.array([0.0, 1.0, 0.5])
    first, second = np.array([0.0, 1.0, 0.9]), np.array([1.0, 0.0, 0.1])
    settings = Settings(cr=1.0)
    donor = point + 0.6 * (best - point) + 0.6 * (first - second)
    assert donor[0] < 0 and donor[1] > 1
    child = mutate(point, best, first, second, np.random.default_rng(0), settings)
    assert child.tolist() == pytest.approx([0.0, 1.0, donor[2]])

    # with CR = 0 only the forced coordinate crosses
    child = mutate(point, best, first, second, np.random.default_rng(0), Settings(cr=0.0))
    assert np.sum(child != point) == 1


# Garbled input

def test_garbled_evaluator_and_starts_fail():
    class Short(Fake):
        def evaluate(self, points):
            return super().evaluate(points)[1:]

    with pytest.raises(ValueError, match="results"):
        run(amplifier(), Short(amplifier_figures), Settings(group=3), log=quiet)
    with pytest.raises(ValueError, match="starts"):
        run(amplifier(), Fake(amplifier_figures), Settings(group=3), starts=[[0.5] * 5] * 2, log=quiet)
    with pytest.raises(ValueError, match="starts"):
        run(amplifier(), Fake(amplifier_figures), Settings(group=2), starts=[[0.5] * 4] * 2, log=quiet)


# KeyboardInterrupt keeps the best point so far

class Stopping(Fake):
    """Fake evaluator that raises KeyboardInterrupt at its batch number `at` (from 1)."""

    def __init__(self, function, at):
        super().__init__(function)
        self.at = at

    def evaluate(self, points):
        if len(self.batches) + 1 == self.at:
            raise KeyboardInterrupt
        return super().evaluate(points)


@pytest.mark.parametrize("at, iterations", [(2, 0), (3, 1), (6, 2)])
def test_interrupt_keeps_the_best_point(at, iterations):
    lines = []
    evaluator = Stopping(amplifier_figures, at)
    with pytest.raises(Interrupted) as caught:
        run(amplifier(), evaluator, Settings(group=3, iterations=20), seed=1, log=lines.append)
    result = caught.value.result
    print(f"  interrupted at batch {at}: {result.iterations} iterations, distance {result.distance:.4g}")
    assert isinstance(caught.value, KeyboardInterrupt)
    assert result.iterations == len(lines) == iterations
    assert result.simulations == evaluator.simulations
    assert result.point is not None and result.figures == amplifier_figures(result.point)
    assert result.distance == amplifier().distance(result.figures)


def test_interrupt_before_any_result():
    with pytest.raises(Interrupted) as caught:
        run(amplifier(), Stopping(amplifier_figures, 1), Settings(group=3), seed=1, log=quiet)
    result = caught.value.result
    assert result.point is None and result.figures is None and result.iterations == 0


# A baseline that takes starting_points runs from exactly the hybrid's own starts
def test_starting_points_are_the_runs_own():
    drawn = run(amplifier(), Fake(amplifier_figures), Settings(iterations=3), seed=5, log=quiet)
    given = run(amplifier(), Fake(amplifier_figures), Settings(iterations=3), seed=5, log=quiet,
                starts=starting_points(5, Settings().group, amplifier().size))
    assert drawn.history == given.history
    assert drawn.point.tolist() == given.point.tolist()

# Deterministic update tests

import math
from pathlib import Path

import numpy as np
import pytest

from dhovel.sizer.problem import Figure, Parameter, Problem
from sizer_fakes import Fake
from dhovel.sizer.update import (
    FIRST_READING, Settings, Unit, decide, descent, gradient, gradient_step, knee, observe, parts, probes, prune,
    score, slope_knee, step_back, tightest, update, weights, working,
)

# Knee of the boundary curve at u = alpha D^2 = 0.64, as A = x / x_f, by the slope rule
KNEE_064 = 0.430787

# The update as first read, before the mends of design review Q1 to Q5
FIRST = FIRST_READING


def make(parameters, figures):
    return Problem("fake", Path("fake.toml"), Path("fake.spice"), parameters, figures)


def example():
    parameters = [
        Parameter("ibias", "current", 1e-6, 1e-4, True),
        Parameter("wb", "width", 1.0, 100.0, True),
        Parameter("w1", "width", 1.0, 100.0, False),
        Parameter("w2", "width", 1.0, 100.0, False),
        Parameter("w3", "width", 1.0, 100.0, False),
    ]
    figures = [Figure("gain", "min", 1000.0), Figure("power", "max", 1.0)]
    return make(parameters, figures)


def ratio_problem():
    parameters = [Parameter("ibias", "current", 1e-6, 1e-4, True), Parameter("w", "width", 1.0, 100.0, False)]
    return make(parameters, [Figure("gain", "min", 1.0)])


def direct_knee(distance, norm, alpha=1.0):
    curvature = alpha * distance * distance
    low, high = 0.0, 1.0
    for _ in range(300):
        middle = 0.5 * (low + high)
        rest = 1 - middle
        scale = curvature + math.log(-math.expm1(-curvature))
        slope = math.log(2 * curvature * rest) + curvature * rest * rest - scale
        if slope > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high) * distance / norm


# Worked example of doc/sizer.rst

def test_worked_example_first_reading():
    problem = example()
    figures = {"gain": 800.0, "power": 1.6}
    values = np.array([-1.6, -1.2, 0.4, -0.3, 8.0])
    keys = [(parameter.type, parameter.bias) for parameter in problem.parameters]
    distance = problem.distance(figures)
    print(f"  D = {distance:.4f}, r = {problem.ratio(figures):.4f}")
    assert round(distance, 4) == 0.8
    assert round(problem.ratio(figures), 4) == 0.625

    assert parts(problem.parameters, "type") == [[0], [1], [2, 3, 4]]
    kept = prune(values, keys, FIRST["prune_members"])
    assert kept.tolist() == [True, True, True, True, False]

    weight = weights(problem, figures, problem.parameters, 0.5, 3)
    assert np.round(weight, 4).tolist() == [0.7559, 0.7559, 0.2441, 0.2441, 0.2441]

    assert round(math.expm1(0.64), 4) == 0.8965
    current, bias_width, width = slope_knee(distance, 1.6), slope_knee(distance, 1.2), slope_knee(distance, 0.5)
    print(f"  x_current = {current:.4f}, x_bias_width = {bias_width:.4f}, x_width = {width:.4f}")
    assert round(current / (distance / 1.6), 4) == 0.4308
    assert round(current, 4) == 0.2154
    assert round(distance / 1.2, 4) == 0.6667
    assert round(bias_width, 4) == 0.2872
    assert round(width, 4) == 0.6893

    start = np.array([0.40, 0.60, 0.50, 0.30, 0.70])
    point = gradient_step(start, distance, figures, values, problem, Settings(**FIRST))
    print("  new point", np.round(point, 4).tolist())
    assert np.round(point - start, 4).tolist() == [0.1628, 0.2171, -0.0586, 0.0439, 0.0]
    assert np.round(point, 4).tolist() == [0.5628, 0.8171, 0.4414, 0.3439, 0.7]


def test_unified_and_individual_on_example():
    problem = example()
    figures = {"gain": 800.0, "power": 1.6}
    values = np.array([-1.6, -1.2, 0.4, -0.3, 8.0])
    kept = prune(values, [(parameter.type, parameter.bias) for parameter in problem.parameters])

    # unified: one correction for the bias parameters and one for the others
    assert parts(problem.parameters, "unified") == [[0, 1], [2, 3, 4]]
    unified = descent(values, kept, parts(problem.parameters, "unified"), 0.8, Settings(method="unified", **FIRST))
    bias_norm, other_norm = 2.0, 0.5
    bias_size, other_size = min(slope_knee(0.8, bias_norm), 0.3), min(slope_knee(0.8, other_norm), 0.3)
    assert bias_size == pytest.approx(KNEE_064 * 0.4)
    assert np.allclose(unified, [1.6 * bias_size / bias_norm, 1.2 * bias_size / bias_norm,
                                 -0.4 * other_size / other_norm, 0.3 * other_size / other_norm, 0.0])

    assert parts(problem.parameters, "individual") == [[0], [1], [2], [3], [4]]
    individual = descent(values, kept, parts(problem.parameters, "individual"), 0.8, Settings(method="individual", **FIRST))
    expected = [min(slope_knee(0.8, 1.6), 0.3), min(slope_knee(0.8, 1.2), 0.3), -min(slope_knee(0.8, 0.4), 0.3),
                min(slope_knee(0.8, 0.3), 0.3), 0.0]
    assert np.allclose(individual, expected)
    point = gradient_step(np.full(5, 0.5), 0.8, figures, values, problem, Settings(method="individual", **FIRST))
    weight = weights(problem, figures, problem.parameters, 0.5, 3)
    assert point.tolist() == pytest.approx((0.5 + weight * np.array(expected)).tolist())


# Bias and other parts of a type

def shared_width():
    parameters = [
        Parameter("ibias", "current", 1e-6, 1e-4, True),
        Parameter("wb", "width", 1.0, 100.0, True),
        Parameter("w1", "width", 1.0, 100.0, False),
        Parameter("w2", "width", 1.0, 100.0, False),
    ]
    return make(parameters, [Figure("gain", "min", 1.0)])


@pytest.mark.parametrize("method", ["type", "unified", "individual"])
def test_part_of_weight_zero_enters_no_norm(method):
    problem = shared_width()
    figures = {"gain": 0.5}
    assert problem.ratio(figures) == 0.5
    start = np.full(4, 0.5)
    moves = []
    for others in ([0.1, -0.2], [40.0, -60.0]):
        values = np.array([-0.9, -0.6] + others)
        point = gradient_step(start, 0.5, figures, values, problem, Settings(method=method, **FIRST))
        moves.append(point - start)
        print(f"  {method}, other gradients {others}: move {np.round(point - start, 4).tolist()}")
    assert moves[0].tolist() == moves[1].tolist()
    assert moves[0][2:].tolist() == [0.0, 0.0]

    # the bias parameters move by a correction over their own gradients only
    if method == "unified":
        norm = math.hypot(0.9, 0.6)
        size = min(slope_knee(0.5, norm), 0.3)
        expected = [size * 0.9 / norm, size * 0.6 / norm]
    else:
        expected = [min(slope_knee(0.5, 0.9), 0.3), min(slope_knee(0.5, 0.6), 0.3)]
    assert moves[0][:2].tolist() == pytest.approx(expected)


@pytest.mark.parametrize("method", ["type", "unified"])
def test_both_parts_move_just_above_a(method):
    problem = shared_width()
    figures = {"gain": 0.5001}
    distance = problem.distance(figures)
    values = np.array([-0.9, -0.6, 0.1, -0.2])
    start = np.full(4, 0.5)
    point = gradient_step(start, distance, figures, values, problem, Settings(method=method, **FIRST))
    bias, other = 1 - 0.5001 ** 3, 0.5001 ** 3

    if method == "type":
        bias_moves = [bias * min(slope_knee(distance, 0.9), 0.3), bias * min(slope_knee(distance, 0.6), 0.3)]
    else:
        norm = math.hypot(0.9, 0.6)
        size = min(slope_knee(distance, norm), 0.3)
        bias_moves = [bias * size * 0.9 / norm, bias * size * 0.6 / norm]
    norm = math.hypot(0.1, 0.2)
    size = min(slope_knee(distance, norm), 0.3)
    other_moves = [-other * size * 0.1 / norm, other * size * 0.2 / norm]
    print(f"  {method}: move {np.round(point - start, 4).tolist()}")
    assert (point - start).tolist() == pytest.approx(bias_moves + other_moves)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]])
def test_prune_within_the_bias_part_of_a_type(order):
    parameters = [Parameter("wb", "width", 1.0, 100.0, True), Parameter("w1", "width", 1.0, 100.0, False),
                  Parameter("w2", "width", 1.0, 100.0, False)]
    gradients = [-20.0, 0.4, 0.5]
    problem = make([parameters[j] for j in order], [Figure("gain", "min", 1.0)])
    values = np.array([gradients[j] for j in order])
    keys = [(parameter.type, parameter.bias) for parameter in problem.parameters]

    # by type alone wb would be dropped, as 20 exceeds 10 times the mean of 0.4 and 0.5
    assert not prune(values, [parameter.type for parameter in problem.parameters])[order.index(0)]
    assert prune(values, keys).tolist() == [True, True, True]
    point = gradient_step(np.full(3, 0.5), 0.5, {"gain": 0.5}, values, problem, Settings())
    assert point[order.index(0)] == pytest.approx(0.5 + min(knee(0.5, 20.0), 0.3))


# Knee of the boundary curve

@pytest.mark.parametrize("distance", [1e-6, 1e-3, 0.1, 0.8, 1.0, 3.0, 30.0, 1e3])
@pytest.mark.parametrize("norm", [0.01, 1.6, 50.0])
def test_knee_matches_direct_solution(distance, norm):
    found, expected = slope_knee(distance, norm), direct_knee(distance, norm)
    assert math.isfinite(found)
    assert found == pytest.approx(expected, rel=1e-9)


def test_knee_is_stationary_point_of_the_cost():
    distance, norm, alpha = 0.8, 1.6, 1.0
    x = knee(distance, norm, alpha)
    error = distance - norm * x
    weight = alpha * norm * error * math.exp(alpha * error ** 2) / x

    def cost(step):
        return math.exp(alpha * (distance - norm * step) ** 2) + weight * step ** 2

    assert cost(x) < cost(x * 0.999)
    assert cost(x) < cost(x * 1.001)


def test_knee_depends_on_alpha_distance_squared_only():
    for rule in ("slope", "curvature"):
        first, second = knee(0.8, 0.5, rule=rule), knee(0.4, 0.5, alpha=4.0, rule=rule)
        assert first / (0.8 / 0.5) == pytest.approx(second / (0.4 / 0.5), abs=1e-6)
    assert slope_knee(0.8, 0.5) / (0.8 / 0.5) == pytest.approx(KNEE_064, abs=1e-6)


@pytest.mark.parametrize("rule", ["slope", "curvature"])
def test_knee_without_gradient_or_distance(rule):
    assert knee(0.0, 1.0, rule=rule) == 0.0
    assert knee(1.0, 0.0, rule=rule) == 0.0
    assert knee(math.inf, 1.0, rule=rule) == 0.0


# Gradient pruning

@pytest.mark.parametrize("values, expected", [
    ([1.0, 11.0], [True, False]),
    ([11.0, 1.0], [False, True]),
    ([1.0, 10.001], [True, False]),
    ([10.001, 1.0], [False, True]),
    ([1.0, 9.999], [True, True]),
    ([-9.999, 1.0], [True, True]),
    ([0.4, -0.3, 8.0], [True, True, False]),
    ([8.0, 0.4, -0.3], [False, True, True]),
    ([1.0, 3.0, 20.001], [True, True, False]),
    ([20.001, 3.0, 1.0], [False, True, True]),
    ([1.0, 3.0, 19.999], [True, True, True]),
])
def test_prune_within_one_type(values, expected):
    assert prune(np.array(values), ["width"] * len(values)).tolist() == expected


def test_prune_keeps_a_lone_parameter_and_looks_within_types():
    values = np.array([100.0, 1.0, 2.0])
    assert prune(values, ["current", "width", "width"]).tolist() == [True, True, True]
    assert prune(values, ["width", "width", "width"]).tolist() == [False, True, True]


def test_prune_zero_mean_drops_the_nonzero_gradient():
    assert prune(np.array([0.0, 0.5]), ["width", "width"]).tolist() == [True, False]
    assert prune(np.array([0.5, 0.0, 0.0]), ["width"] * 3).tolist() == [False, True, True]


def test_prune_leaves_out_missing_gradients():
    values = np.array([1.0, math.nan, 5.0])
    assert prune(values, ["width"] * 3).tolist() == [True, False, True]
    assert prune(np.array([math.nan, 50.0]), ["width"] * 2).tolist() == [False, True]


# Bias-aware weights

@pytest.mark.parametrize("value, bias, other", [
    (0.2, 1.0, 0.0),
    (0.5, 1.0, 0.0),
    (0.5001, 1 - 0.5001 ** 3, 0.5001 ** 3),
    (0.9, 1 - 0.729, 0.729),
    (1.3, 0.0, 1.0),
])
def test_weights_either_side_of_a(value, bias, other):
    problem = ratio_problem()
    weight = weights(problem, {"gain": value}, problem.parameters, 0.5, 3)
    assert weight.tolist() == pytest.approx([bias, other])


def test_weights_of_a_failed_point_move_bias_only():
    problem = ratio_problem()
    assert weights(problem, None, problem.parameters, 0.5, 3).tolist() == [1.0, 0.0]


@pytest.mark.parametrize("value", [0.2, 0.5, 0.5001, 0.9, 1.3])
def test_weights_without_bias_awareness_are_one(value):
    problem = ratio_problem()
    weight = weights(problem, {"gain": value}, problem.parameters, 0.5, 3, aware=False)
    assert weight.tolist() == [1.0, 1.0]
    assert weights(problem, None, problem.parameters, 0.5, 3, aware=False).tolist() == [1.0, 1.0]


@pytest.mark.parametrize("value", [0.3, 0.5, 0.5001, 0.8])
def test_step_without_bias_awareness_moves_every_part_fully(value):
    problem = shared_width()
    figures = {"gain": value}
    distance = problem.distance(figures)
    values = np.array([-0.9, -0.6, 0.1, -0.2])
    start = np.full(4, 0.5)
    settings = Settings(bias_aware=False, **FIRST)
    assert Settings().bias_aware

    # every part takes its whole unweighted correction
    kept = prune(values, [(parameter.type, parameter.bias) for parameter in problem.parameters])
    move = descent(values, kept, parts(problem.parameters, "type"), distance, settings)
    point = gradient_step(start, distance, figures, values, problem, settings)
    aware = gradient_step(start, distance, figures, values, problem, Settings(**FIRST))
    print(f"  r = {value}: move {np.round(point - start, 4).tolist()}, "
          f"bias-aware {np.round(aware - start, 4).tolist()}")
    assert (point - start).tolist() == pytest.approx(move.tolist())
    assert np.all(move != 0)
    assert point.tolist() != aware.tolist()


# Step-back rule

def test_small_improvements_keep_descending():
    previous = 0.050
    for distance in (0.046, 0.043, 0.0425, 0.0424):
        assert decide(previous, distance, np.zeros(2), 0.01) == "step"
        previous = distance


@pytest.mark.parametrize("distance, expected", [
    (0.0599, "step"),
    (0.0601, "back"),
    (0.5, "back"),
    (math.inf, "back"),
])
def test_growth_past_delta_steps_back(distance, expected):
    assert decide(0.050, distance, np.zeros(2), 0.01) == expected


def test_first_iteration_and_failures():
    assert decide(None, 3.0, None, 0.01) == "step"
    assert decide(None, math.inf, None, 0.01) == "hold"
    assert decide(math.inf, 2.0, None, 0.01) == "step"
    assert decide(math.inf, math.inf, np.zeros(1), 0.01) == "back"


def test_step_back_point():
    point = step_back(np.array([0.8, 0.2]), np.array([0.4, 0.6]), 0.5)
    assert point.tolist() == pytest.approx([0.6, 0.4])


def linear_problem():
    parameters = [Parameter("ibias", "current", 1e-6, 1e-4, True), Parameter("vbias", "current", 0.1, 1.0, True)]
    problem = make(parameters, [Figure("gain", "min", 1.0)])
    return problem, Fake(lambda point: {"gain": 0.2 + 0.5 * point[0] + 0.3 * point[1]})


def test_update_step_and_back_on_a_unit():
    problem, evaluator = linear_problem()
    settings = Settings()

    # a small improvement steps and locks the point
    unit = Unit(np.array([0.9425, 0.9425]), distance=0.050, locked=np.array([0.9, 0.9]))
    observe(unit, evaluator.function(unit.point), problem, 5)
    assert (unit.previous, unit.distance) == pytest.approx((0.050, 0.046))
    assert update([unit], evaluator, problem, settings) == ["step"]
    assert unit.locked.tolist() == [0.9425, 0.9425]
    assert unit.point[0] > 0.9425 and unit.point[1] > 0.9425
    assert evaluator.batches == [2]

    # a growth past delta steps back without simulating
    unit = Unit(np.array([0.8, 0.2]), distance=0.0601, previous=0.050, figures={"gain": 0.9399},
                locked=np.array([0.4, 0.6]))
    assert update([unit], evaluator, problem, settings) == ["back"]
    assert unit.point.tolist() == pytest.approx([0.6, 0.4])
    assert evaluator.batches == [2]


def test_update_reports_every_probe():
    problem, evaluator = linear_problem()
    unit = Unit(np.array([0.2, 0.99]))
    observe(unit, evaluator.function(unit.point), problem, 5)
    seen = []
    update([unit], evaluator, problem, Settings(), probed=lambda *probe: seen.append(probe))
    assert np.allclose([point for point, _, _ in seen], [[0.22, 0.99], [0.2, 0.97]])
    for point, figures, distance in seen:
        assert figures == evaluator.function(point)
        assert distance == pytest.approx(problem.distance(figures))


def test_single_step_equals_hand_value():
    problem, evaluator = linear_problem()
    point = np.array([0.0, 0.0])
    figures = evaluator.function(point)
    distance = problem.distance(figures)
    assert distance == pytest.approx(0.8)
    norm = math.sqrt(0.5 ** 2 + 0.3 ** 2)

    for cap in (1.0, 0.3):
        unit = Unit(point.copy())
        observe(unit, figures, problem, 5)
        update([unit], evaluator, problem, Settings(max_step=cap, **FIRST))
        size = min(KNEE_064 * 0.8 / norm, cap)
        expected = [size * 0.5 / norm, size * 0.3 / norm]
        print(f"  cap {cap}: point {np.round(unit.point, 4).tolist()}, hand {np.round(expected, 4).tolist()}")
        assert unit.point.tolist() == pytest.approx(expected, abs=1e-5)


# Clipping and finite differences at the bounds

def test_step_clipped_at_both_bounds():
    problem = make([Parameter("ibias", "current", 1e-6, 1e-4, True), Parameter("vbias", "voltage", 0.1, 1.0, True)],
                   [Figure("gain", "min", 1.0)])
    values = np.array([5.0, -5.0])
    point = gradient_step(np.array([0.05, 0.95]), 0.8, {"gain": 0.2}, values, problem, Settings())
    assert point.tolist() == [0.0, 1.0]


def test_difference_inward_at_the_upper_bound():
    points, signs = probes(np.array([0.99, 0.5, 0.0]), 0.02)
    assert np.allclose(points, [[0.97, 0.5, 0.0], [0.99, 0.52, 0.0], [0.99, 0.5, 0.02]])
    assert signs.tolist() == [-1.0, 1.0, 1.0]

    # same slope whichever side the difference is taken
    function = lambda point: 0.1 + 2.0 * point[0] - 1.0 * point[1]
    base = function(np.array([0.99, 0.5, 0.0]))
    values = gradient(base, [function(point) for point in points], signs, 0.02)
    assert values.tolist() == pytest.approx([2.0, -1.0, 0.0])


# Failed points

def test_failed_point_scores_infinite():
    problem = ratio_problem()
    assert score(problem, None) == math.inf
    unit = Unit(np.array([0.3, 0.3]))
    observe(unit, None, problem, 5)
    assert unit.distance == math.inf and unit.tolerance == 1
    assert unit.state == "stop"
    assert update([unit], Fake(lambda point: None), problem, Settings()) == ["hold"]
    assert unit.point.tolist() == [0.3, 0.3]


def test_failed_point_stops_only_a_unit_without_locked_point():
    problem = ratio_problem()
    unit = Unit(np.array([0.3, 0.3]), locked=np.array([0.2, 0.2]), distance=0.7, best_distance=0.7)
    observe(unit, None, problem, 5)
    assert (unit.tolerance, unit.state) == (1, "continue")
    assert update([unit], Fake(lambda point: None), problem, Settings()) == ["back"]
    assert unit.point.tolist() == pytest.approx([0.25, 0.25])

    unit = Unit(np.array([0.3, 0.3]))
    observe(unit, {"gain": 0.3}, problem, 5)
    assert unit.state == "continue"


def test_failed_probe_left_out_of_gradient():
    problem = make([Parameter("ibias", "current", 1e-6, 1e-4, True), Parameter("vbias", "voltage", 0.1, 1.0, True)],
                   [Figure("gain", "min", 1.0)])

    def function(point):
        if point[1] > 0.45:
            return None
        return {"gain": 0.2 + 0.5 * point[0] + 0.3 * point[1]}

    evaluator = Fake(function)
    unit = Unit(np.array([0.3, 0.44]))
    observe(unit, function(unit.point), problem, 5)
    update([unit], evaluator, problem, Settings())
    assert unit.point[0] > 0.3
    assert unit.point[1] == 0.44


def test_failed_base_gives_no_gradient():
    assert np.isnan(gradient(math.inf, [0.1, 0.2], np.ones(2), 0.02)).all()


def test_garbled_results_fail():
    problem = ratio_problem()
    with pytest.raises(ValueError, match="gain"):
        score(problem, {"offset": 1.0})

    class Short(Fake):
        def evaluate(self, points):
            return super().evaluate(points)[:-1]

    unit = Unit(np.array([0.3, 0.3]))
    observe(unit, {"gain": 0.3}, problem, 5)
    with pytest.raises(ValueError, match="results"):
        update([unit], Short(lambda point: {"gain": 0.3}), problem, Settings())


def test_garbled_settings_fail():
    for bad in ({"method": "newton"}, {"theta": 0}, {"b": 1.5}, {"a": 1.0}, {"step": 0.0}, {"alpha": 0.0},
                {"alpha": math.inf}, {"alpha": math.nan}, {"max_step": 0.0}, {"delta": -1e-9}):
        with pytest.raises(ValueError, match="settings"):
            Settings(**bad)


# Bias-aware weights on an analytic problem (R15)

def test_figure_of_a_non_bias_parameter_stays_below_a():
    parameters = [Parameter("ibias", "current", 1e-6, 1e-4, True), Parameter("w", "width", 1.0, 100.0, False)]
    problem = make(parameters, [Figure("gain", "min", 1.0), Figure("offset", "max", 1.0)])
    evaluator = Fake(lambda point: {"gain": 0.1 + 0.5 * point[0], "offset": 3.0 - 2.0 * point[1]})
    unit = Unit(np.array([0.2, 0.4]))
    figures = evaluator.function(unit.point)
    assert problem.ratio(figures) <= 0.5
    observe(unit, figures, problem, 5)

    update([unit], evaluator, problem, Settings())
    after = evaluator.function(unit.point)
    print(f"  point {np.round(unit.point, 4).tolist()}, figures {after}")
    assert unit.point[1] == 0.4
    assert after["offset"] == figures["offset"]
    assert after["gain"] > figures["gain"]


# Unit bookkeeping

def test_tolerance_counts_iterations_without_strict_improvement():
    problem = ratio_problem()
    unit = Unit(np.array([0.3, 0.3]))
    steps = ((0.5, 0, "continue"), (0.5, 1, "continue"), (0.6, 0, "continue"), (0.4, 1, "continue"),
             (0.3, 2, "continue"), (0.4, 3, "continue"), (0.5, 4, "continue"), (0.55, 5, "stop"))
    for value, tolerance, state in steps:
        observe(unit, {"gain": value}, problem, 5)
        print(f"  gain {value}: distance {unit.distance:.2f}, tolerance {unit.tolerance}, {unit.state}")
        assert (unit.tolerance, unit.state) == (tolerance, state)
    assert unit.best_distance == pytest.approx(0.4)

    unit = Unit(np.array([0.3, 0.3]))
    observe(unit, {"gain": 1.2}, problem, 5)
    assert unit.state == "finish" and unit.best_distance == 0


# Reported figures

@pytest.mark.parametrize("settings", [Settings(), Settings(**FIRST)], ids=["mended", "first"])
def test_reported_figure_changes_no_step(settings):
    parameters = [Parameter("a", "current", 1e-6, 1e-4, True), Parameter("c", "width", 1.0, 100.0, False)]
    scored = [Figure("slew", "min", 15.0), Figure("power", "max", 0.1)]
    reported = Figure("ubw", unit="MHz")
    evaluator = Fake(lambda point: {"slew": 10 + 4 * point[0] + 8 * point[1], "power": 0.08 + 0.04 * point[0],
                                    "ubw": -1e9 * (1 + 3 * point[0] - 7 * point[1])})
    moves = []
    for figures in (scored, scored + [reported], [reported] + scored):
        problem = make(parameters, figures)
        unit = Unit(np.array([0.55, 0.3]))
        observe(unit, evaluator.function(unit.point), problem, 5)
        seen = []
        update([unit], evaluator, problem, settings, probed=lambda *probe: seen.append(probe[2]))
        moves.append((unit.distance, seen, unit.point.tolist()))
        print(f"  {[figure.name for figure in figures]}: distance {unit.distance:.4g}, "
              f"point {np.round(unit.point, 6).tolist()}")
    assert moves[0][2] != [0.55, 0.3]
    assert moves[1] == moves[0] and moves[2] == moves[0]


def test_missing_reported_figure_is_refused():
    problem = make([Parameter("a", "current", 1e-6, 1e-4, True)], [Figure("gain", "min", 1.0), Figure("ubw")])
    with pytest.raises(ValueError, match="ubw missing"):
        score(problem, {"gain": 2.0})


# Mends of design review Q1 to Q5, each case run by the mended update and by the first reading

def descend(problem, evaluator, start, settings, updates):
    """Updates of one unit until its point meets the specification; None when it does not within updates."""
    unit = Unit(np.array(start, dtype=float))
    for count in range(updates + 1):
        observe(unit, evaluator.function(unit.point), problem, updates + 1)
        if unit.distance == 0:
            return count, unit
        update([unit], evaluator, problem, settings)
    return None, unit


def slew_and_power():
    parameters = [Parameter("a", "current", 1e-6, 1e-4, True), Parameter("c", "width", 1.0, 100.0, False)]
    problem = make(parameters, [Figure("slew", "min", 15.0), Figure("power", "max", 0.1)])
    return problem, Fake(lambda point: {"slew": 10 + 4 * point[0] + 8 * point[1], "power": 0.08 + 0.04 * point[0]})


@pytest.mark.parametrize("start", [[0.6, 0.2], [0.55, 0.3], [0.52, 0.1], [0.9, 0.0]])
def test_bias_weights_do_not_freeze_the_bias_near_the_specification(start):
    problem, evaluator = slew_and_power()
    figures = evaluator.function(np.array(start))
    assert figures["power"] > 0.1 and figures["slew"] < 15.0

    count, unit = descend(problem, evaluator, start, Settings(), 20)
    print(f"  start {start}: mended reaches 0 after {count} updates at {np.round(unit.point, 4).tolist()}")
    assert count is not None and Settings().a == 0.5 and Settings().b == 3

    # the first reading stalls just short of the specification
    count, unit = descend(problem, evaluator, start, Settings(**FIRST), 40)
    print(f"  start {start}: first reading ends at distance {unit.distance:.5f}")
    assert count is None and 0 < unit.distance < 0.02

    # without the weights the first reading reaches it
    count, _ = descend(problem, evaluator, start, Settings(bias_aware=False, **FIRST), 20)
    assert count is not None


def three_parts():
    parameters = [Parameter("w", "width", 1.0, 100.0, False), Parameter("l", "length", 0.5, 20.0, False),
                  Parameter("cc", "capacitor", 2.0, 30.0, False)]
    return make(parameters, [Figure("gain", "min", 1.0)])


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_parts_share_one_distance(order):
    problem = three_parts()
    figures = {"gain": 0.95}
    gradients = np.array([-100.0, -3.0, -0.1])[order]
    start = np.full(3, 0.5)

    # the linear model of the move removes at most the distance, and a weaker gradient moves less
    moves = {}
    for label, settings in (("mended", Settings()), ("first reading", Settings(**FIRST))):
        distance = working(problem, figures, settings.shortfall)
        move = gradient_step(start, distance, figures, gradients, problem, settings) - start
        removed = float(-gradients @ move)
        moves[label] = (move, removed, distance)
        print(f"  {label}: move {np.round(move, 5).tolist()}, linear model removes {removed:.5f} of {distance:.5f}")
    move, removed, distance = moves["mended"]
    assert 0 < removed <= distance * (1 + 1e-9)
    strong, weak = order.index(0), order.index(2)
    assert abs(move[strong]) > abs(move[weak])

    move, removed, distance = moves["first reading"]
    assert removed > distance
    assert abs(move[weak]) > abs(move[strong])


@pytest.mark.parametrize("values, strong", [
    ([-0.02, -0.5], 1),
    ([-0.5, -0.02], 0),
    ([-0.5, 0.0], 0),
    ([0.0, -0.5], 1),
])
def test_pruning_keeps_the_strong_gradient_in_a_part_of_two(values, strong):
    keys = ["width", "width"]
    assert prune(np.array(values), keys, Settings().prune_members)[strong]
    assert not prune(np.array(values), keys, FIRST["prune_members"])[strong]

    # the strong gradient's parameter moves
    parameters = [Parameter("w1", "width", 1.0, 100.0, False), Parameter("w2", "width", 1.0, 100.0, False)]
    problem = make(parameters, [Figure("gain", "min", 1.0)])
    figures = {"gain": 0.9}
    point = gradient_step(np.full(2, 0.5), working(problem, figures, "log"), figures, np.array(values), problem,
                          Settings())
    print(f"  gradients {values}: point {np.round(point, 4).tolist()}")
    assert point[strong] > 0.5


def test_pruning_still_applies_in_a_part_of_three():
    assert prune(np.array([0.4, -0.3, 8.0]), ["width"] * 3, Settings().prune_members).tolist() == [True, True, False]


@pytest.mark.parametrize("distance, fraction", [(0.25, 1.0), (0.5, 1.0), (0.9, 1.0), (1.0, 0.6617), (2.0, 0.2943),
                                                (4.0, 0.1216)])
def test_knee_at_the_smallest_radius(distance, fraction):
    assert Settings().knee == "curvature"
    assert knee(distance, 2.0) == pytest.approx(fraction * distance / 2.0, abs=1e-4)
    assert knee(distance, 2.0, rule="slope") == pytest.approx(slope_knee(distance, 2.0))


@pytest.mark.parametrize("distance", [1.0, 2.0, 4.0])
def test_knee_against_differences_on_a_grid(distance):
    import importlib.util
    path = Path(__file__).resolve().parents[1] / "doc" / "knee_criteria.py"
    spec = importlib.util.spec_from_file_location("knee_criteria", path)
    criteria = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(criteria)
    numeric = criteria.tightest(distance)
    print(f"  D = {distance}: smallest radius at A = {tightest(distance):.5f}, grid {numeric:.5f}")
    assert tightest(distance) == pytest.approx(numeric, abs=2e-4)


def far_start():
    parameters = [Parameter("ibias", "current", 1e-6, 1e-4, True), Parameter("w", "width", 1.0, 100.0, False)]
    problem = make(parameters, [Figure("power", "max", 0.1), Figure("gain", "min", 60.0)])
    return problem, Fake(lambda point: {"power": 100.0 ** -point[0], "gain": 65 + 5 * point[1]})


def test_far_start_reaches_its_bound():
    problem, evaluator = far_start()
    figures = evaluator.function(np.array([0.0, 0.5]))
    assert figures["power"] == pytest.approx(10 * 0.1)
    assert problem.distance(figures) == pytest.approx(9.0)
    assert working(problem, figures, "log") == pytest.approx(math.log(10.0))

    count, unit = descend(problem, evaluator, [0.0, 0.5], Settings(), 20)
    print(f"  mended: power at its bound after {count} updates")
    assert count is not None

    count, unit = descend(problem, evaluator, [0.0, 0.5], Settings(**FIRST), 20)
    print(f"  first reading: distance {unit.distance:.3f} after 20 updates")
    assert count is None and unit.distance > 0.5


def test_working_distance():
    problem, _ = far_start()
    figures = {"power": 0.3, "gain": 45.0}
    assert working(problem, figures, "linear") == pytest.approx(problem.distance(figures))
    assert working(problem, figures, "log") == pytest.approx(math.log(3.0) + math.log(1.25))
    assert working(problem, {"power": 0.1, "gain": 60.0}, "log") == 0.0
    assert working(problem, None, "log") == math.inf
    with pytest.raises(ValueError, match="missing"):
        working(problem, {"power": 0.3}, "log")


def test_garbled_readings_fail():
    for bad in ({"knee": "radius"}, {"share": "all"}, {"shortfall": "square"}, {"prune_members": 0}):
        with pytest.raises(ValueError, match="settings"):
            Settings(**bad)


def test_worked_example_mended():
    problem = example()
    figures = {"gain": 800.0, "power": 1.6}
    values = np.array([-1.6, -1.2, 0.4, -0.3, 8.0])
    distance = working(problem, figures, "log")
    assert round(distance, 4) == 0.6523

    # hand values of doc/sizer.rst
    bias, other = 1 - 0.625 ** 3, 0.625 ** 3
    weight = np.array([bias, bias, other, other, 0.0])
    norm = math.sqrt(bias ** 2 * (1.6 ** 2 + 1.2 ** 2) + other ** 2 * (0.4 ** 2 + 0.3 ** 2))
    assert round(norm, 4) == 1.5166
    move = -(distance / norm) * weight ** 2 * values / norm
    assert np.round(move, 4).tolist() == [0.2592, 0.1944, -0.0068, 0.0051, 0.0]
    move *= 0.3 / np.linalg.norm(move)

    start = np.array([0.40, 0.60, 0.50, 0.30, 0.70])
    point = gradient_step(start, distance, figures, values, problem, Settings())
    print("  new point", np.round(point, 4).tolist())
    assert np.round(point, 4).tolist() == [0.6399, 0.7799, 0.4937, 0.3047, 0.7]
    assert (point - start).tolist() == pytest.approx(move.tolist(), abs=2e-4)
    assert round(float(-values @ (point - start)), 4) == 0.6037


def test_worked_example_first_reading_prediction():
    problem = example()
    figures = {"gain": 800.0, "power": 1.6}
    values = np.array([-1.6, -1.2, 0.4, -0.3, 8.0])
    start = np.array([0.40, 0.60, 0.50, 0.30, 0.70])
    point = gradient_step(start, 0.8, figures, values, problem, Settings(**FIRST))
    assert round(float(-values @ (point - start)), 4) == 0.5576

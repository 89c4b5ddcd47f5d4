# Deterministic parameter update

import math
from dataclasses import dataclass

import numpy as np

METHODS = ("type", "unified", "individual")
KNEES = ("curvature", "slope")
SHARES = ("distance", "part")
SHORTFALLS = ("log", "linear")

# A gradient this many times the mean of the others in its type is dropped
PRUNE_RATIO = 10.0

# Settings of the update as first read, before the mends of design review Q1 to Q5
FIRST_READING = {"knee": "slope", "share": "part", "shortfall": "linear", "prune_members": 2}


@dataclass(frozen=True)
class Settings:
    a: float = 0.5
    b: int = 3
    gamma: float = 0.5
    delta: float = 0.01
    theta: int = 5
    group: int = 20
    iterations: int = 40
    mr: float = 0.6
    cr: float = 0.7
    step: float = 0.02
    alpha: float = 1.0
    max_step: float = 0.3
    method: str = "type"
    prune: bool = True
    refill: bool = True
    bias_aware: bool = True
    knee: str = "curvature"
    share: str = "distance"
    shortfall: str = "log"
    prune_members: int = 3

    def __post_init__(self):
        for name, allowed in (("method", METHODS), ("knee", KNEES), ("share", SHARES), ("shortfall", SHORTFALLS)):
            value = getattr(self, name)
            if value not in allowed:
                raise ValueError(f"settings: {name} {value!r} is not one of {', '.join(allowed)}")
        if not 0 <= self.a < 1:
            raise ValueError(f"settings: a = {self.a} must lie in [0, 1)")
        if isinstance(self.b, bool) or not isinstance(self.b, int) or self.b < 1:
            raise ValueError(f"settings: b = {self.b!r} must be a natural number")
        if not 0 < self.gamma <= 1:
            raise ValueError(f"settings: gamma = {self.gamma} must lie in (0, 1]")
        if not 0 < self.step <= 0.5:
            raise ValueError(f"settings: step = {self.step} must lie in (0, 0.5]")
        if not 0 < self.alpha < math.inf:
            raise ValueError(f"settings: alpha = {self.alpha} must be positive and finite")
        if not self.max_step > 0:
            raise ValueError(f"settings: max_step = {self.max_step} must be positive")
        if not self.delta >= 0:
            raise ValueError(f"settings: delta = {self.delta} must be at least 0")
        if not (0 <= self.mr <= 1 and 0 <= self.cr <= 1):
            raise ValueError("settings: mr and cr must lie in [0, 1]")
        for name in ("theta", "group", "iterations", "prune_members"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ValueError(f"settings: {name} = {value!r} must be a positive integer")


@dataclass
class Unit:
    """One deterministic sizing process of the group."""
    point: np.ndarray
    distance: float | None = None
    previous: float | None = None
    figures: dict | None = None
    locked: np.ndarray | None = None
    best_distance: float = math.inf
    best_point: np.ndarray | None = None
    best_figures: dict | None = None
    tolerance: int = 0
    state: str = "continue"


def score(problem, figures):
    """Distance of a point's figures; a point without a usable result is infinitely far."""
    if figures is None:
        return math.inf
    missing = [figure.name for figure in problem.figures if figure.name not in figures]
    if missing:
        raise ValueError(f"evaluation: figures {', '.join(missing)} missing from a result")
    distance = problem.distance(figures)
    return distance if math.isfinite(distance) else math.inf


def working(problem, figures, shortfall):
    """Distance that the gradient and the correction see: the reported one, or the sum of log(1 + s)."""
    distance = score(problem, figures)
    if shortfall == "linear" or not math.isfinite(distance):
        return distance
    total = sum(math.log1p(figure.shortfall(figures[figure.name])) for figure in problem.scored)
    return total if math.isfinite(total) else math.inf


def observe(unit, figures, problem, theta):
    """Record a fresh evaluation of the unit's point and set its state."""
    distance = score(problem, figures)
    unit.previous = unit.distance
    unit.distance = distance
    unit.figures = figures

    # count iterations since the best last improved
    if distance < unit.best_distance:
        unit.best_distance = distance
        unit.best_point = unit.point.copy()
        unit.best_figures = figures
        unit.tolerance = 0
    else:
        unit.tolerance += 1

    # stop a unit that fails before it has a locked point to step back to
    if unit.best_distance == 0:
        unit.state = "finish"
    elif unit.tolerance >= theta or (distance == math.inf and unit.locked is None):
        unit.state = "stop"
    else:
        unit.state = "continue"


def decide(previous, distance, locked, delta):
    """Line 1 of Algorithm 1: "step", "back" to the locked point, or "hold"."""
    if math.isfinite(distance) and (previous is None or distance - previous < delta):
        return "step"
    return "back" if locked is not None else "hold"


def step_back(point, locked, gamma):
    return clip((1 - gamma) * point + gamma * locked)


def clip(point):
    return np.clip(point, 0.0, 1.0)


def probes(point, step):
    """Finite-difference points, one per parameter, and the sign of each difference."""
    points, signs = [], np.ones(len(point))
    for j in range(len(point)):
        probe = point.copy()

        # difference inward at the upper bound
        if point[j] + step > 1:
            probe[j] -= step
            signs[j] = -1.0
        else:
            probe[j] += step
        points.append(probe)
    return points, signs


def gradient(base, distances, signs, step):
    """One-sided differences of the distance; NaN where a probe has no result."""
    values = np.full(len(signs), math.nan)
    if not math.isfinite(base):
        return values
    for j, (distance, sign) in enumerate(zip(distances, signs)):
        if math.isfinite(distance):
            values[j] = sign * (distance - base) / step
    return values


def groups(keys):
    """Parameter indices by key, in order of first appearance."""
    indices = {}
    for j, key in enumerate(keys):
        indices.setdefault(key, []).append(j)
    return list(indices.values())


def parts(parameters, method):
    """Index sets of the parameters that share one correction.

    Bias-type and other parameters never share one, because eq. (10) weights them apart.
    """
    if method == "individual":
        return [[j] for j in range(len(parameters))]
    if method == "unified":
        return groups([parameter.bias for parameter in parameters])
    return groups([(parameter.type, parameter.bias) for parameter in parameters])


def prune(values, keys, smallest=2):
    """Kept parameters: each with a gradient not over PRUNE_RATIO times the mean of the others of its key.

    A part with fewer than smallest members that have a gradient keeps them all.
    """
    kept = np.isfinite(values)
    magnitude = np.abs(values)
    for members in groups(keys):
        present = [j for j in members if np.isfinite(values[j])]
        if len(present) < max(smallest, 2):
            continue
        for j in present:
            others = [magnitude[i] for i in present if i != j]
            if magnitude[j] > PRUNE_RATIO * (sum(others) / len(others)):
                kept[j] = False
    return kept


def weights(problem, figures, parameters, a, b, aware=True):
    """Bias-aware weights of eq. (10), one per parameter, or all 1 when not aware."""
    if not aware:
        return np.ones(len(parameters))
    ratio = min(problem.ratio(figures), 1.0)
    if ratio <= a:
        bias, other = 1.0, 0.0
    else:
        bias, other = 1.0 - ratio ** b, ratio ** b
    return np.array([bias if parameter.bias else other for parameter in parameters])


def _log_expm1(value):
    if value > 1:
        return value + math.log1p(-math.exp(-value))
    return math.log(math.expm1(value))


def _log_curvature(fraction, curvature, scale):
    """Logarithm of the curvature of B(A) at the normalized corrections A."""
    rest = 1.0 - fraction
    level = math.log(2 * curvature) + curvature * rest * rest - scale
    with np.errstate(divide="ignore"):
        log_slope = np.log(rest) + level
    return np.log1p(2 * curvature * rest * rest) + level - 1.5 * np.logaddexp(0.0, 2 * log_slope)


def tightest(distance, alpha=1.0):
    """Normalized correction A where the boundary curve of eq. (2) has its smallest radius.

    The curve is searched on a grid that is logarithmic towards A = 0, where the knee of a large
    distance lies, and the best grid point is refined by golden section between its neighbours.
    """
    curvature = alpha * distance * distance
    if not curvature > 0:
        return 1.0
    scale = _log_expm1(curvature)
    grid = np.unique(np.concatenate([np.logspace(-16, 0, 1601), np.linspace(0.0, 1.0, 1601)]))
    values = _log_curvature(grid, curvature, scale)
    best = int(np.argmax(values))
    if best == len(grid) - 1:
        return 1.0
    low, high = grid[max(best - 1, 0)], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        if high - low <= 1e-14 * high:
            break
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if _log_curvature(first, curvature, scale) >= _log_curvature(second, curvature, scale):
            high = second
        else:
            low = first
    return 0.5 * (low + high)


def knee(distance, norm, alpha=1.0, rule="curvature"):
    """Correction x at the knee of the boundary curve of eq. (2).

    The paper's rule takes the point of smallest curvature radius, and the slope rule the point where
    dB/dA = 1.
    """
    if rule == "curvature":
        if not (distance > 0 and norm > 0 and math.isfinite(distance) and math.isfinite(norm)):
            return 0.0
        return tightest(distance, alpha) * distance / norm
    return slope_knee(distance, norm, alpha)


def slope_knee(distance, norm, alpha=1.0):
    """Correction x at the knee (dB/dA = 1) of the boundary curve of eq. (2).

    The stationary point of exp(alpha eps^2) + lambda x^2 with eps = D - G x is found for each
    lambda by bisection, and lambda by bisection on its logarithm. Both searches work in
    A = x / x_f and in logarithms, because exp(alpha D^2) overflows for D above about 26.
    """
    if not (distance > 0 and norm > 0 and math.isfinite(distance) and math.isfinite(norm)):
        return 0.0
    full = distance / norm
    curvature = alpha * distance * distance
    if curvature == 0:
        return 0.5 * full
    scale = _log_expm1(curvature)
    gain = math.log(alpha) + math.log(norm) + math.log(distance)
    log_full = math.log(full)

    def log_slope(fraction):
        rest = 1.0 - fraction
        if rest <= 0:
            return -math.inf
        return math.log(2 * curvature * rest) + curvature * rest * rest - scale

    def stationary(log_lambda, low, high):
        for _ in range(200):
            middle = 0.5 * (low + high)
            if middle <= low or middle >= high or high - low <= 1e-15 * high:
                break
            rest = 1.0 - middle
            residual = gain + math.log(rest) + curvature * rest * rest - log_lambda - math.log(middle) - log_full
            if residual > 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    # bracket the knee in log lambda, where A falls as lambda grows
    log_low, log_high = -1.0, 1.0
    at_low = stationary(log_low, 0.0, 1.0)
    at_high = stationary(log_high, 0.0, at_low)
    width = 2.0
    while log_slope(at_high) <= 0:
        log_low, at_low = log_high, at_high
        log_high += width
        width *= 2
        at_high = stationary(log_high, 0.0, at_low)
    width = 2.0
    while log_slope(at_low) > 0:
        log_high, at_high = log_low, at_low
        log_low -= width
        width *= 2
        at_low = stationary(log_low, at_high, 1.0)

    # bisect log lambda until A settles
    for _ in range(400):
        if at_low - at_high <= 1e-13 * at_low:
            break
        middle = 0.5 * (log_low + log_high)
        if middle in (log_low, log_high):
            break
        fraction = stationary(middle, at_high, at_low)
        if log_slope(fraction) > 0:
            log_high, at_high = middle, fraction
        else:
            log_low, at_low = middle, fraction
    return 0.5 * (at_low + at_high) * full


def descent(values, kept, sets, distance, settings):
    """Unweighted move of every parameter, with one correction for the kept members of each set.

    Each set's correction removes the whole distance along its own gradient (share = part).
    """
    move = np.zeros(len(values))
    for members in sets:
        members = [j for j in members if kept[j]]
        if not members:
            continue
        norm = float(np.linalg.norm(values[members]))
        if norm == 0:
            continue
        size = min(knee(distance, norm, settings.alpha, settings.knee), settings.max_step)
        move[members] = -size * values[members] / norm
    return move


def shared_descent(values, kept, weight, distance, settings):
    """Weighted move of every parameter, with one distance shared by all of them (share = distance).

    With the weights inside the linearized error, eps = D - sum_P w_P G_P x_P, one lambda over every
    part gives x_P in proportion to w_P G_P, so the move of parameter j is -y w_j^2 g_j / S with
    S^2 = sum_j w_j^2 g_j^2 and y the knee of a single correction of norm S. The linear model then
    removes y S, at most the distance, and a part whose partners have no gradient takes the whole of it.
    """
    move = np.zeros(len(values))
    members = [j for j in range(len(values)) if kept[j]]
    if not members:
        return move
    scaled = weight[members] ** 2 * values[members]
    norm = float(np.linalg.norm(weight[members] * values[members]))
    if norm == 0:
        return move
    size = knee(distance, norm, settings.alpha, settings.knee)
    move[members] = -size * scaled / norm

    # hold the whole move within max_step
    length = float(np.linalg.norm(move))
    if length > settings.max_step:
        move *= settings.max_step / length
    return move


def gradient_step(point, distance, figures, values, problem, settings):
    """New point after one gradient step from a point with the given gradient.

    distance is the one the gradient was taken of, the working distance of the settings' shortfall.
    """
    parameters = problem.parameters
    keys = [(parameter.type, parameter.bias) for parameter in parameters]
    kept = prune(values, keys, settings.prune_members) if settings.prune else np.isfinite(values)
    weight = weights(problem, figures, parameters, settings.a, settings.b, settings.bias_aware)

    # leave parameters of weight 0 out of every norm
    kept &= weight > 0
    if settings.share == "distance":
        return clip(point + shared_descent(values, kept, weight, distance, settings))
    move = descent(values, kept, parts(parameters, settings.method), distance, settings)
    return clip(point + weight * move)


def update(units, evaluator, problem, settings, probed=None):
    """Algorithm 1 for every unit, with all finite-difference points in one batch.

    probed, when given, is called with the point, figures and distance of every finite-difference point.
    """
    decisions, requests = [], []
    for unit in units:
        decision = decide(unit.previous, unit.distance, unit.locked, settings.delta)
        decisions.append(decision)
        if decision == "back":
            unit.point = step_back(unit.point, unit.locked, settings.gamma)
        elif decision == "step":
            unit.locked = unit.point.copy()
            points, signs = probes(unit.point, settings.step)
            requests.append((unit, points, signs))

    if not requests:
        return decisions

    # evaluate every probe of every unit together
    batch = [point for _, points, _ in requests for point in points]
    results = evaluator.evaluate(batch)
    if len(results) != len(batch):
        raise ValueError(f"evaluation: {len(results)} results for {len(batch)} points")

    start = 0
    for unit, points, signs in requests:
        figures = results[start:start + len(points)]
        distances = [score(problem, result) for result in figures]
        start += len(points)
        if probed:
            for point, result, distance in zip(points, figures, distances):
                probed(point, result, distance)

        # take the gradient of the working distance
        base = working(problem, unit.figures, settings.shortfall)
        values = gradient(base, [working(problem, result, settings.shortfall) for result in figures], signs,
                          settings.step)
        unit.point = gradient_step(unit.point, base, unit.figures, values, problem, settings)
    return decisions

# Hybrid sizer command line

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

from dhovel import kit
from dhovel.sizer import baselines, engine, hybrid, problem, update


UPDATE_OPTIONS = (
    ("a", float, "ratio to the bounds below which only bias-type parameters move (eq. 10)"),
    ("b", int, "exponent of the bias-aware weights (eq. 10)"),
    ("delta", float, "growth of the distance that still allows a gradient step"),
    ("gamma", float, "step-back fraction towards the locked point"),
    ("step", float, "finite-difference step in normalized units"),
    ("alpha", float, "scaling of the linearized error (eq. 2)"),
    ("max-step", float, "largest move of one update in normalized units"),
    ("prune-members", int, "smallest part whose gradients are pruned (the paper's literal reading is 2)"),
)

# Readings of the update, the mended one first and the paper's first reading second
READINGS = (
    ("knee", update.KNEES, "knee of the boundary curve: smallest curvature radius (paper) or slope 1"),
    ("share", update.SHARES, "one distance shared by every part, or the whole distance for each part"),
    ("shortfall", update.SHORTFALLS, "shortfall the gradient sees: log(1 + s) or the reported s"),
)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m dhovel.sizer", description="Size a circuit by the hybrid method.")
    parser.add_argument("problem", help="problem file, sizing/NAME.toml")
    parser.add_argument("--seed", type=int, default=1, help="seed of the starting points and of every DE draw")
    parser.add_argument("--starts", type=int, default=20, help="units in the group (G)")
    parser.add_argument("--iterations", type=int, default=40, help="iterations at most (N)")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice processes at once")
    parser.add_argument("--corners", help="comma-separated subset of the problem's corners")
    parser.add_argument("--sizer", choices=("hybrid", "de"), default="hybrid",
                        help="the hybrid method, or DE/rand/1/bin from the same starts as a baseline")
    parser.add_argument("--budget", type=int,
                        help="simulations at most for --sizer de (default: the most that the hybrid can take, "
                             "iterations x starts x (parameters + 1) x corners)")
    parser.add_argument("--method", choices=("type", "unified", "individual"), default="type",
                        help="correction by parameter type (eq. 8), one for all (eq. 5) or one per parameter (eq. 7)")
    parser.add_argument("--no-prune", action="store_true", help="keep every gradient")
    parser.add_argument("--no-refill", action="store_true", help="leave stopped units stopped (GroupDeter)")
    parser.add_argument("--scheduler", help="address of a dask.distributed scheduler to run the simulations on")
    parser.add_argument("--run-dir", help="folder of the workers' run folders (default build/sizer/NAME)")
    parser.add_argument("--point", nargs="*", metavar="NAME=VALUE",
                        help="simulate one point and print its figures at every corner; a parameter not given "
                             "takes its .param default from the template")
    for option, kind, meaning in UPDATE_OPTIONS:
        field = option.replace("-", "_")
        parser.add_argument(f"--{option}", type=kind, default=getattr(update.Settings, field), help=meaning)
    for option, choices, meaning in READINGS:
        parser.add_argument(f"--{option}", choices=choices, default=getattr(update.Settings, option), help=meaning)
    options = parser.parse_args(argv)
    if options.starts < 1 or options.iterations < 1 or options.workers < 1:
        parser.error("--starts, --iterations and --workers must be at least 1")
    if options.budget is not None and options.sizer != "de":
        parser.error("--budget: only --sizer de takes a budget; the hybrid stops after --iterations")
    if options.budget is not None and options.budget < 1:
        parser.error("--budget must be at least 1")
    if options.sizer == "de" and options.starts < 4:
        parser.error("--starts: DE/rand/1 needs a population of at least 4")

    # check each update setting alone, so that a refusal names its option
    for option, _, _ in UPDATE_OPTIONS:
        field = option.replace("-", "_")
        try:
            update.Settings(**{field: getattr(options, field)})
        except ValueError as error:
            parser.error(f"--{option}: {str(error).removeprefix('settings: ')}")
    return options


def settings(options):
    """Update settings of the parsed options."""
    fields = [option.replace("-", "_") for option, _, _ in UPDATE_OPTIONS]
    fields += [option for option, _, _ in READINGS]
    chosen = {field: getattr(options, field) for field in fields}
    return update.Settings(group=options.starts, iterations=options.iterations, method=options.method,
                           prune=not options.no_prune, refill=not options.no_refill, **chosen)


def point_values(sizing, pairs):
    """Values of every parameter from NAME=VALUE pairs and the template's defaults, checked against the ranges."""
    parameters = {parameter.name: parameter for parameter in sizing.parameters}
    given = {}
    for pair in pairs:
        name, equals, text = pair.partition("=")
        name = name.strip().lower()
        if not equals or not name:
            raise problem.ProblemError(f"--point: {pair!r} is not NAME=VALUE")
        if name not in parameters:
            raise problem.ProblemError(f"--point: {name} is not a parameter of {sizing.name} "
                                       f"({', '.join(parameters)})")
        if name in given:
            raise problem.ProblemError(f"--point: parameter {name} is given twice")
        value = problem.spice_number(text)
        if value is None:
            raise problem.ProblemError(f"--point: parameter {name}: {text!r} is not a number")
        given[name] = value
    values = sizing.defaults([name for name in parameters if name not in given])
    values = {name: given[name] if name in given else values[name] for name in parameters}
    for name, value in values.items():
        parameter = parameters[name]
        if not parameter.low <= value <= parameter.high:
            source = "" if name in given else "the template's default "
            unit = f" {parameter.unit}" if parameter.unit else ""
            raise problem.ProblemError(f"--point: parameter {name}: {source}{value:g}{unit} lies outside its range, "
                                       f"{parameter.low:g} to {parameter.high:g}{unit}")
    return values, set(given)


def main(argv=None):
    options = arguments(argv)
    try:
        sizing = problem.load(options.problem)
        if options.corners:
            wanted = options.corners.split(",")
            known = {corner.name: corner for corner in sizing.corners}
            unknown = [name for name in wanted if name not in known]
            if unknown:
                raise problem.ProblemError(f"--corners: {', '.join(unknown)} not among the problem's corners "
                                           f"({', '.join(known)})")
            sizing.corners = [known[name] for name in wanted]
        for corner in sizing.corners:
            engine.header(corner)
        if options.point is not None:
            values, given = point_values(sizing, options.point)
    except (problem.ProblemError, kit.KitError) as error:
        print(f"sizer: {error}", file=sys.stderr)
        return 2

    if options.scheduler:
        backend = engine.DaskBackend(options.scheduler)
    else:
        backend = engine.LocalBackend(options.workers, options.run_dir or Path("build/sizer") / sizing.name)
    evaluator = engine.Evaluator(sizing, backend)
    if options.point is not None:
        try:
            return simulate_point(sizing, evaluator, values, given)
        except engine.EngineError as error:
            print(f"sizer: {error}", file=sys.stderr)
            return 1
        except KeyboardInterrupt:
            print("sizer: interrupted before the point had figures", file=sys.stderr)
            return 130
        finally:
            backend.close()
    budget = options.budget or options.iterations * options.starts * (sizing.size + 1) * max(len(sizing.corners), 1)
    method = f"DE, budget {budget} simulations" if options.sizer == "de" else "hybrid"
    print(f"sizer: {sizing.name}, {sizing.size} parameters, {len(sizing.figures)} figures, corners "
          f"{', '.join(corner.name for corner in sizing.corners)}, {method}, {options.starts} units, "
          f"seed {options.seed}, {backend.workers} workers", flush=True)
    try:
        result = run(sizing, evaluator, options, budget)
    except engine.EngineError as error:
        print(f"sizer: {error}", file=sys.stderr)
        return 1
    except hybrid.Interrupted as interrupt:
        print(interrupted(sizing, interrupt.result), file=sys.stderr)
        return 130
    finally:
        backend.close()
    failures = Path(options.run_dir or Path("build/sizer") / sizing.name) / "failures.txt"
    failures.parent.mkdir(parents=True, exist_ok=True)
    failures.write_text("".join(f"{reason}\n" for reason in evaluator.reasons))
    if result.point is None:
        reason = evaluator.reasons[-1] if evaluator.reasons else "none given"
        print(f"sizer: no point had figures in {result.iterations} iterations and {evaluator.simulations} "
              f"simulations (last reason: {reason}); every reason is in {failures}", file=sys.stderr)
        return 3
    report(sizing, result, evaluator)
    if evaluator.reasons:
        print(f"sizer: the reasons of the points without a result are in {failures}")
    return 0


def run(sizing, evaluator, options, budget):
    """The hybrid run, or DE from the hybrid's starts with a budget; Ctrl-C is Interrupted for both."""
    log = lambda line: print(line, flush=True)
    if options.sizer == "hybrid":
        return hybrid.run(sizing, evaluator, settings(options), seed=options.seed, log=log)

    # DE takes the hybrid's starts, and enough iterations that the budget ends it
    starts = hybrid.starting_points(options.seed, options.starts, sizing.size)
    chosen = dataclasses.replace(settings(options), iterations=-(-budget // options.starts) + 1)
    try:
        return baselines.de(sizing, evaluator, chosen, options.seed, starts, log=log, budget=budget)
    except KeyboardInterrupt:
        raise hybrid.Interrupted(hybrid.Result(None, None, math.inf, 0, evaluator.simulations, [])) from None


def simulate_point(sizing, evaluator, values, given):
    """Print one point's figures at every corner and their worst; 3 when a corner has none."""
    print(f"sizer: {sizing.name}, one point, corners {', '.join(corner.name for corner in sizing.corners)}",
          flush=True)
    for parameter in sizing.parameters:
        source = "" if parameter.name in given else " (default)"
        print(f"  {parameter.name} = {values[parameter.name]:.4g} {parameter.unit}".rstrip() + source)
    per_corner = evaluator.evaluate_corners([values])[0]
    worst = sizing.worst(per_corner)

    # print the figure, its bound, one column per corner and the worst
    rows = [["figure", "bound"] + [corner.name for corner in sizing.corners] + ["worst"]]
    for figure in sizing.figures:
        cells = ["none" if figures is None else f"{figures[figure.name]:.4g}" for figures in per_corner]
        if worst is None:
            last = "none"
        elif figure.reported:
            last = spread([figures[figure.name] for figures in per_corner])
        else:
            last = f"{worst[figure.name]:.4g}"
        rows.append([figure.name, bound_text(figure)] + cells + [last])
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())

    if worst is None:
        for reason in evaluator.reasons:
            print(f"sizer: no figures at {reason}", file=sys.stderr)
        return 3
    print(f"sizer: distance {sizing.distance(worst):.4g}")
    return 0


def bound_text(figure):
    if figure.reported:
        return "reported"
    return f"{'>=' if figure.sense == 'min' else '<='} {figure.bound:g} {figure.unit}".rstrip()


def spread(values):
    """Range of a reported figure over the corners, or its one value when they agree."""
    low, high = f"{min(values):.4g}", f"{max(values):.4g}"
    return low if low == high else f"{low} to {high}"


def interrupted(sizing, result):
    """One line on the best point of an interrupted run."""
    line = f"sizer: interrupted after {result.iterations} iterations and {result.simulations} simulations"
    if result.point is None:
        return f"{line}, no point had figures yet"
    values = sizing.values(result.point)
    point = " ".join(f"{name}={value:.4g}" for name, value in values.items())
    return f"{line}, best distance {result.distance:.4g}{hybrid.origin(result.probe)} at {point}"


def report(sizing, result, evaluator):
    print(f"sizer: best distance {result.distance:.4g}{hybrid.origin(result.probe)} after {result.iterations} iterations and "
          f"{evaluator.simulations} simulations ({evaluator.failures} points without a result)")
    values = sizing.values(result.point)
    for parameter in sizing.parameters:
        print(f"  {parameter.name} = {values[parameter.name]:.4g} {parameter.unit}".rstrip())

    # a reported figure has no worst corner, so it is given at the first
    first = sizing.corners[0].name if sizing.corners else "the one corner"
    for figure in sizing.figures:
        value = result.figures[figure.name]
        if figure.reported:
            print(f"  {figure.name} = {value:.4g} {figure.unit}".rstrip() + f" (reported, at {first})")
            continue
        print(f"  {figure.name} = {value:.4g} (bound {bound_text(figure)})")


if __name__ == "__main__":
    sys.exit(main())

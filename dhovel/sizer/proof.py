# Sizing proof on the two-stage Miller OTA

import argparse
import dataclasses
import math
import os
import shlex
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from dhovel import kit
from dhovel.sizer import baselines, engine, hybrid, problem as problems, update
from dhovel.sizer.problem import Figure

PARTS = ("spec", "table1", "table2", "figure4", "budget")

TITLES = {
    "spec": "Full specification, deterministic update alone and hybrid",
    "table1": "Table 1, correction methods on a gain target",
    "table2": "Table 2, bias-aware weights on a high gain target",
    "figure4": "Figure 4, four sizers on a high gain target",
    "budget": "Full specification at equal simulations",
}

# Gain targets of the gain-only problems by part, dB
GAINS = {"table1": 50.0, "table2": 150.0, "figure4": 100.0}

KNEE_NAMES = {"curvature": "smallest curvature radius", "slope": "slope of 1"}

# Base settings of the update by reading
READINGS = {"mended": {}, "first": dict(update.FIRST_READING)}

# DE needs a mutant from three others besides its target
SMALLEST_POPULATION = 4

# Paper's figures for the two-stage op-amp (Tables 1 and 2, section 4.2)
PAPER_TABLE1 = {
    "unified": (14, 21.46),
    "individual": (14, 35.77),
    "type, no pruning": (18, 21.74),
    "type, pruning": (19, 19.48),
}
PAPER_TABLE2 = {
    "without bias-aware": (59.51, 29.74),
    "b = 0": (62.27, 21.0),
    "b = 1": (61.99, 19.97),
    "b = 2": (62.87, 18.19),
    "b = 3": (64.28, 14.01),
    "b = 4": (62.39, 17.85),
}
PAPER_FIGURE4 = {
    "hybrid": "about 60 dB in under 3 iterations, a better optimum than DE and PSO at the end",
    "group without refill": "about 60 dB in under 3 iterations, stops at iteration 27 at 64.5 dB",
    "DE": "many more iterations than the hybrid to reach about 60 dB",
    "PSO": "many more iterations than the hybrid to reach about 60 dB",
}


class ReportError(RuntimeError):
    """A report that would leave out a part that was asked for."""


# Decisions and statistics

def reached(problem, figures):
    """Whether figures meet every bound of the problem; a point without figures never does."""
    if figures is None:
        return False
    for figure in problem.figures:
        if figure.name not in figures:
            raise ValueError(f"figures: {figure.name} missing")
        value = figures[figure.name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"figures: {figure.name} = {value!r} is not a finite number")
        if not figure.reported and figure.shortfall(value) > 0:
            return False
    return True


def count(problem, starts):
    """Starts whose final figures meet the specification, checked against each runner's own flag."""
    total = 0
    for start in starts:
        decision = reached(problem, start.figures)
        if decision != bool(start.reached):
            raise ValueError(f"start {start.index}: the runner says reached = {start.reached}, "
                             f"its figures say {decision}")
        total += decision
    return total


def statistics(values):
    """Mean and population variance (numpy var, ddof = 0) of a non-empty list of finite numbers."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise ValueError("statistics: no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("statistics: a value is not finite")
    return float(np.mean(values)), float(np.var(values, ddof=0))


def gain_at(history, simulations, field="simulations"):
    """Best gain of the last record within a simulation count (or an iteration), or None when no record is."""
    best = None
    for record in history:
        if getattr(record, field) > simulations:
            break
        if record.figures is not None:
            best = record.figures["gain_db"]
    return best


def gain_problem(problem, bound):
    """The problem with its figures replaced by a lower bound on DC gain, corners kept."""
    return dataclasses.replace(problem, figures=[Figure("gain_db", "min", float(bound), "dB")])


def figures_text(figures):
    if figures is None:
        return "no figures"
    return " ".join(f"{name}={value:.4g}" for name, value in figures.items())


def decibels(value):
    return "none" if value is None else f"{value:.2f} dB"


def number(value, digits=2):
    if value is None:
        return "none"
    if isinstance(value, float) and not math.isfinite(value):
        return "inf"
    return f"{value:.{digits}f}"


# Report

@dataclass
class Table:
    title: str
    header: list
    rows: list
    note: str = ""


class Report:
    """Tables of each part of a proof run, written as markdown."""

    def __init__(self, parts, facts):
        self.parts = list(parts)
        self.facts = list(facts)
        self.tables = {part: [] for part in self.parts}
        self.seconds = {}
        self.images = {}

    def add(self, part, title, header, rows, note=""):
        if part not in self.tables:
            raise ReportError(f"report: part {part} was not asked for")
        for row in rows:
            if len(row) != len(header):
                raise ReportError(f"report: part {part}, table '{title}': a row of {len(row)} cells "
                                  f"under {len(header)} headings")
        self.tables[part].append(Table(title, list(header), [list(row) for row in rows], note))

    def timed(self, part, seconds):
        self.seconds[part] = seconds

    def image(self, part, path, caption):
        self.images[part] = (Path(path), caption)

    def check(self):
        for part in self.parts:
            tables = self.tables[part]
            if not tables:
                raise ReportError(f"report: part {part} ({TITLES[part]}) has no table")
            for table in tables:
                if not table.rows:
                    raise ReportError(f"report: part {part} ({TITLES[part]}), table '{table.title}' has no rows")
            if part not in self.seconds:
                raise ReportError(f"report: part {part} ({TITLES[part]}) has no wall time")
            if part in self.images and not self.images[part][0].is_file():
                raise ReportError(f"report: part {part} ({TITLES[part]}) names {self.images[part][0]}, "
                                  f"which does not exist")

    def markdown(self, folder=Path(".")):
        self.check()
        lines = ["# Sizing proof on the two-stage Miller OTA", "",
                 "This report was generated by dhovel/sizer/proof.py. Every figure in it comes from the run "
                 "below, except those in the columns headed paper, which are the reference paper's for its "
                 "two-stage op-amp.", ""]
        lines += table_lines(["Item", "Value"], self.facts)
        lines += ["", "## Wall time", ""]
        lines += table_lines(["Part", "Seconds"], [[TITLES[part], f"{self.seconds[part]:.0f}"] for part in self.parts])
        for part in self.parts:
            lines += ["", f"## {TITLES[part]}"]
            for table in self.tables[part]:
                lines += ["", f"### {table.title}", ""]
                lines += table_lines(table.header, table.rows)
                if table.note:
                    lines += ["", table.note]
            if part in self.images:
                path, caption = self.images[part]
                lines += ["", f"![{caption}]({os.path.relpath(path, folder)})"]
        return "\n".join(lines) + "\n"

    def write(self, path):
        path = Path(path)
        text = self.markdown(path.parent)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(" --- " for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


# Runs

@dataclass
class Setup:
    """What every part shares: the problem, the starts, and how to make an evaluator."""
    problem: object
    starts: np.ndarray
    population: np.ndarray
    seed: int
    iterations: int
    report: Report
    evaluator: object
    say: object = print
    gains: dict = field(default_factory=lambda: dict(GAINS))
    cache: dict = field(default_factory=dict)
    reading: str = "mended"

    def settings(self, **chosen):
        chosen = {**READINGS[self.reading], **chosen}
        chosen.setdefault("group", len(self.starts))
        chosen.setdefault("iterations", self.iterations)
        return update.Settings(**chosen)

    def log(self, label):
        return lambda line: self.say(f"  {label}: {line}")


def draw(seed, starts, size):
    """The shared starts, and the DE and PSO population whose first rows they are."""
    population = np.random.default_rng(seed).random((max(starts, SMALLEST_POPULATION), size))
    shared = np.random.default_rng(seed).random((starts, size))
    if not np.array_equal(population[:starts], shared):
        raise RuntimeError("starts: the population does not begin with the shared starts")
    return shared, population


def local_evaluators(workers, folder):
    """A factory of evaluators, each with its own count of simulations and run folder."""
    def make(problem, part, name):
        backend = engine.LocalBackend(workers, Path(folder) / part / name.replace(" ", "_").replace(",", ""))
        return engine.Evaluator(problem, backend)
    return make


def hybrid_line(label, result, total):
    if result.reached:
        return (f"{label}: reached the specification at iteration {result.iterations} after "
                f"{result.simulations} simulations ({figures_text(result.figures)})")
    return (f"{label}: best distance {result.distance:.4g} after {result.iterations} of {total} iterations and "
            f"{result.simulations} simulations ({figures_text(result.figures)})")


def run_independent(setup, problem, label, settings):
    """Algorithm 1 alone from every start, one table row per start, and the count that reach the specification."""
    names = [figure.name for figure in problem.figures]
    evaluator = setup.evaluator(problem, "spec", label)
    starts = baselines.independent(problem, evaluator, settings, setup.starts, log=setup.log(label))
    rows = []
    for start in starts:
        decision = reached(problem, start.figures)
        setup.say(f"start {start.index}: {'reached' if decision else 'missed'} after {start.iterations} iterations "
                  f"and {start.simulations} simulations, distance {start.distance:.4g}, {figures_text(start.figures)}")
        figures = start.figures or {}
        rows.append([start.index, "yes" if decision else "no", start.iterations, start.simulations,
                     f"{start.distance:.4g}"] + [f"{figures[name]:.4g}" if name in figures else "none"
                                                 for name in names])
    return rows, count(problem, starts), starts


def run_spec(setup):
    problem = setup.problem
    figure_names = [figure.name for figure in problem.figures]
    total = len(setup.starts)
    header = ["Start", "Reached", "Iterations", "Simulations", "Distance"] + figure_names

    # deterministic update from each start alone
    setup.say(f"part spec: Algorithm 1 alone from {total} starts, at most {setup.iterations} updates")
    settings = setup.settings()
    rows, hits, starts = run_independent(setup, problem, "independent", settings)
    line = f"{hits} of {total} starts reach the specification"
    setup.say(line)
    setup.report.add("spec", "Deterministic update alone, each start", header, rows,
                     f"{line}, with the knee at the {KNEE_NAMES[settings.knee]}.")

    # the other knee rule from the same starts
    other = "slope" if settings.knee == "curvature" else "curvature"
    setup.say(f"part spec: Algorithm 1 alone with the knee at the {KNEE_NAMES[other]}")
    rows, other_hits, other_starts = run_independent(setup, problem, f"independent {other}",
                                                     setup.settings(knee=other))
    line = f"{other_hits} of {total} starts reach the specification"
    setup.say(line)
    setup.report.add("spec", f"Deterministic update alone with the knee at the {KNEE_NAMES[other]}", header, rows,
                     f"{line}, with the knee at the {KNEE_NAMES[other]} and every other setting as above.")
    summary = []
    for rule, outcome in ((settings.knee, starts), (other, other_starts)):
        won = [start.simulations for start in outcome if reached(problem, start.figures)]
        median = f"{float(np.median(won)):.0f}" if won else "none"
        summary.append([KNEE_NAMES[rule], f"{len(won)} of {total}", median])
    setup.report.add("spec", "Knee rules compared", ["Knee", "Reached", "Median simulations of a start that reaches"],
                     summary)

    # hybrid from the same starts
    result = run_hybrid(setup, problem, "spec", "hybrid", setup.settings())
    setup.cache["hybrid spec"] = result
    setup.say(hybrid_line("hybrid", result, setup.iterations))
    setup.report.add("spec", "Hybrid from the same starts", ["Sizer", "Reached", "Iterations", "Simulations",
                     "Distance"] + figure_names, [result_row("hybrid", result, figure_names)])


def run_hybrid(setup, problem, part, label, settings):
    evaluator = setup.evaluator(problem, part, label)
    return hybrid.run(problem, evaluator, settings, seed=setup.seed, log=setup.log(label), starts=setup.starts)


def result_row(label, result, names):
    figures = result.figures or {}
    return [label, "yes" if result.reached else "no", result.iterations, result.simulations,
            f"{result.distance:.4g}"] + [f"{figures[name]:.4g}" if name in figures else "none" for name in names]


def run_table1(setup):
    problem = gain_problem(setup.problem, setup.gains["table1"])
    target = setup.gains["table1"]
    total = len(setup.starts)
    methods = [
        ("unified", "eq. (6)", setup.settings(method="unified", prune=False, share="part")),
        ("individual", "eq. (4)", setup.settings(method="individual", prune=False, share="part")),
        ("type, no pruning", "eq. (9)", setup.settings(method="type", prune=False, share="part")),
        ("type, pruning", "eq. (9)", setup.settings(method="type", prune=True, share="part")),
    ]
    rows = []
    for label, equation, settings in methods:
        setup.say(f"part table1: {label} ({equation}), {target:g} dB, {total} starts")
        evaluator = setup.evaluator(problem, "table1", label)
        starts = baselines.independent(problem, evaluator, settings, setup.starts, log=setup.log(label))
        hits = count(problem, starts)
        first = sum(start.reached and start.iterations == 1 for start in starts)
        simulations = float(np.mean([start.simulations for start in starts]))
        seconds = float(np.mean([start.seconds for start in starts]))
        setup.say(f"{label}: {hits} of {total} starts reach {target:g} dB ({first} in the first iteration), "
                  f"mean {simulations:.1f} simulations and {seconds:.2f} s per start")
        paper = PAPER_TABLE1[label]
        rows.append([label, equation, f"{hits} of {total}", first, f"{simulations:.1f}", f"{seconds:.2f}",
                     f"{paper[0]} of 20", f"{paper[1]:.2f}"])
    setup.report.add("table1", f"Starts reaching {target:g} dB within {setup.iterations} updates",
                     ["Correction", "Equation", "Reached", "In the first iteration", "Mean simulations",
                      "Mean seconds", "Paper reached", "Paper mean seconds"], rows,
                     "Unified and individual run without gradient pruning. Every method uses the bias-aware "
                     "weights with a = 0.5 and b = 3, and each part's correction removes the whole distance "
                     "(share = part), because with a shared distance the three methods give the same move. The "
                     "starts of a method run together in batches, so a start's seconds are the wall time from the "
                     "start of the batched run to its own end, on this machine. The paper's are on its own machine.")


def run_table2(setup):
    problem = gain_problem(setup.problem, setup.gains["table2"])
    target = setup.gains["table2"]
    total = len(setup.starts)
    cases = [("without bias-aware", setup.settings(bias_aware=False, share="part"))]
    cases += [(f"b = {b}", setup.settings(a=0.5, b=b, share="part")) for b in (1, 2, 3, 4)]
    results = {}
    for label, settings in cases:
        setup.say(f"part table2: {label}, {target:g} dB, {total} starts, {setup.iterations} iterations")
        evaluator = setup.evaluator(problem, "table2", label)
        starts = baselines.independent(problem, evaluator, settings, setup.starts, log=setup.log(label))
        gains = [start.figures["gain_db"] for start in starts if start.figures is not None]
        mean, variance = statistics(gains)
        hits = count(problem, starts)
        setup.say(f"{label}: best gain mean {mean:.2f} dB, variance {variance:.2f} dB2 over {len(gains)} of "
                  f"{total} starts with figures, {hits} at {target:g} dB")
        results[label] = (mean, variance, len(gains), hits)
    rows = []
    for label, (paper_mean, paper_variance) in PAPER_TABLE2.items():
        if label in results:
            mean, variance, present, hits = results[label]
            ours = [f"{mean:.2f}", f"{variance:.2f}", f"{present} of {total}", f"{hits} of {total}"]
        else:
            ours = ["not run"] * 4
        rows.append([label] + ours + [f"{paper_mean:.2f}", f"{paper_variance:.2f}"])
    setup.report.add("table2", f"Best gain over {total} starts on {target:g} dB, {setup.iterations} iterations",
                     ["Weights", "Mean (dB)", "Variance (dB2)", "Starts with figures",
                      f"Starts at {target:g} dB", "Paper mean (dB)", "Paper variance"], rows,
                     "Every case but the first has a = 0.5 and corrects by type with pruning. Every case scales "
                     "each part's whole correction by its weight (share = part), the reading of equation (11) "
                     "whose weights the paper's table compares. The variance is "
                     "the population variance (numpy var with ddof = 0) of each start's best gain. The sizer "
                     "takes b from 1 up, so the paper's b = 0 is not run.")


def run_figure4(setup, plot_path):
    problem = gain_problem(setup.problem, setup.gains["figure4"])
    target = setup.gains["figure4"]
    size = len(setup.population)
    population = setup.settings(group=size)
    results = {}

    setup.say(f"part figure4: hybrid, {target:g} dB")
    results["hybrid"] = run_hybrid(setup, problem, "figure4", "hybrid", setup.settings())
    setup.say("part figure4: group without refill")
    results["group without refill"] = run_hybrid(setup, problem, "figure4", "group without refill",
                                                 setup.settings(refill=False))
    setup.say(f"part figure4: DE, population {size}")
    results["DE"] = baselines.de(problem, setup.evaluator(problem, "figure4", "DE"), population, setup.seed,
                                 setup.population, log=setup.log("DE"))
    setup.say(f"part figure4: PSO, population {size}, w = 0.9, c1 = c2 = 2")
    results["PSO"] = baselines.pso(problem, setup.evaluator(problem, "figure4", "PSO"), population, setup.seed,
                                   setup.population, log=setup.log("PSO"), w=0.9, c1=2.0, c2=2.0)

    # compare where the cheapest sizer per iteration ends
    least = cheapest(results)
    equal = results[least].simulations
    rows = []
    for name, result in results.items():
        final = result.figures["gain_db"] if result.figures else None
        early = gain_at_iteration(result.history, 3)
        level = gain_at(result.history, equal)
        setup.say(f"{name}: stops at iteration {result.iterations} after {result.simulations} simulations, best gain "
                  f"{decibels(final)}, {decibels(early)} by iteration 3, {decibels(level)} within {equal} "
                  f"simulations")
        rows.append([name, "yes" if result.reached else "no", result.iterations, result.simulations, number(early),
                     number(final), number(level), PAPER_FIGURE4[name]])
    setup.report.add("figure4", f"Best gain on {target:g} dB, groups of {len(setup.starts)} "
                     f"(DE and PSO {size})",
                     ["Sizer", "Reached", "Stops at iteration", "Simulations", "Best gain by iteration 3 (dB)",
                      "Best gain at the end (dB)", f"Best gain within {equal} simulations (dB)", "Paper"], rows,
                     f"Equal simulations are those at which {least}, the cheapest per iteration, ends. A sizer "
                     f"whose first iteration alone takes more has none.")

    # best gain against iteration
    last = max(result.iterations for result in results.values())
    curve = []
    for iteration in range(1, last + 1):
        row = [iteration]
        for result in results.values():
            record = next((record for record in result.history if record.iteration == iteration), None)
            if record is None:
                row.append("stopped")
            elif record.figures is None:
                row.append(f"none ({record.simulations})")
            else:
                row.append(f"{record.figures['gain_db']:.2f} ({record.simulations})")
        curve.append(row)
    setup.report.add("figure4", "Best gain (dB) and simulations so far, by iteration",
                     ["Iteration"] + list(results), curve)
    plot(plot_path, results, target)
    setup.say(f"figure4: plot written to {plot_path}")
    setup.report.image("figure4", plot_path, "Best gain against iteration and against simulations")


def cheapest(results):
    """Name of the result with the fewest simulations per iteration, the first of equals."""
    if not results:
        raise ValueError("cheapest: no results")
    return min(results, key=lambda name: results[name].simulations / max(results[name].iterations, 1))


def gain_at_iteration(history, iteration):
    return gain_at(history, iteration, "iteration")


def plot(path, results, target):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure as Chart
    from matplotlib.ticker import MaxNLocator, NullFormatter, ScalarFormatter

    chart = Chart(figsize=(11, 4.2))
    by_iteration, by_simulations = chart.subplots(1, 2)

    # dash every other line, because the hybrid and the group without refill coincide until the first refill
    for order, (name, result) in enumerate(results.items()):
        records = [record for record in result.history if record.figures is not None]
        gains = [record.figures["gain_db"] for record in records]
        style = dict(marker=".", label=name, linestyle="--" if order % 2 else "-")
        by_iteration.plot([record.iteration for record in records], gains, **style)
        by_simulations.plot([record.simulations for record in records], gains, **style)
    by_iteration.set_xlabel("Iteration")
    by_iteration.xaxis.set_major_locator(MaxNLocator(integer=True))
    by_simulations.set_xlabel("Simulations")
    by_simulations.set_xscale("log")
    by_simulations.xaxis.set_major_formatter(ScalarFormatter())
    by_simulations.xaxis.set_minor_formatter(NullFormatter())
    for axes in (by_iteration, by_simulations):
        axes.set_ylabel("Best DC gain (dB)")
        axes.grid(True, alpha=0.3)
        axes.legend()
    chart.suptitle(f"Miller OTA, {target:g} dB target")
    chart.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    chart.savefig(path, dpi=110)


def run_budget(setup):
    problem = setup.problem
    names = [figure.name for figure in problem.figures]
    size = len(setup.population)
    if "hybrid spec" in setup.cache:
        result = setup.cache["hybrid spec"]
        setup.say("part budget: the hybrid run of part spec is reused, because it has the same starts, seed "
                  "and settings")
    else:
        setup.say("part budget: hybrid on the full specification")
        result = run_hybrid(setup, problem, "budget", "hybrid", setup.settings())
    setup.say(hybrid_line("hybrid", result, setup.iterations))
    budget = result.simulations

    # enough iterations that the budget, not the count, ends DE and PSO
    settings = setup.settings(group=size, iterations=math.ceil(budget / size) + 1)
    rows = [result_row("hybrid", result, names)]
    for label, runner in (("DE", baselines.de), ("PSO", baselines.pso)):
        setup.say(f"part budget: {label}, population {size}, budget {budget} simulations")
        other = runner(problem, setup.evaluator(problem, "budget", label), settings, setup.seed, setup.population,
                       log=setup.log(label), budget=budget)
        setup.say(hybrid_line(label, other, settings.iterations))
        rows.append(result_row(label, other, names))
    setup.report.add("budget", f"Full specification within {budget} simulations",
                     ["Sizer", "Reached", "Iterations", "Simulations", "Distance"] + names, rows,
                     f"The budget is the hybrid's simulations. DE and PSO have populations of {size} that begin "
                     f"with the hybrid's starts.")


# Command line

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m dhovel.sizer.proof",
                                     description="Sizing proof of the hybrid sizer on the two-stage Miller OTA.")
    parser.add_argument("problem", nargs="?", default="sizing/miller_ota.toml", help="problem file")
    parser.add_argument("--seed", type=int, default=1, help="seed of the starts and of every random draw")
    parser.add_argument("--starts", type=int, default=20, help="starting points shared by every part")
    parser.add_argument("--iterations", type=int, default=40, help="iterations or updates at most")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: the cores this process may use)")
    parser.add_argument("--parts", default=",".join(PARTS), help=f"comma-separated subset of {', '.join(PARTS)}")
    parser.add_argument("--out", help="markdown report (default runs/sizer_proof/READING_seedSEED.md)")
    parser.add_argument("--plot", help="PNG of Figure 4 (default: beside --out)")
    parser.add_argument("--run-dir", default="build/sizer/proof", help="folder of the workers' run folders")
    parser.add_argument("--reading", choices=tuple(READINGS), default="mended",
                        help="the mended update, or the update as first read (design review Q1 to Q5)")
    for part, gain in GAINS.items():
        parser.add_argument(f"--{part}-gain", type=float, default=gain, help=f"gain target of part {part}, dB")
    options = parser.parse_args(argv)
    if options.starts < 1 or options.iterations < 1 or options.workers < 1:
        parser.error("--starts, --iterations and --workers must be at least 1")
    for part in GAINS:
        if not 0 < getattr(options, f"{part}_gain") < math.inf:
            parser.error(f"--{part}-gain must be positive and finite")
    options.parts = [part.strip() for part in options.parts.split(",") if part.strip()]
    unknown = [part for part in options.parts if part not in PARTS]
    if unknown or not options.parts:
        parser.error(f"--parts: {', '.join(unknown) or 'none given'} not among {', '.join(PARTS)}")
    options.parts = [part for part in PARTS if part in options.parts]
    if not options.out:
        options.out = f"runs/sizer_proof/{options.reading}_seed{options.seed}.md"
    options.plot = Path(options.plot) if options.plot else Path(options.out).with_suffix(".png")
    return options


def main(argv=None, evaluators=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    options = arguments(argv)
    try:
        sizing = problems.load(options.problem)
        for corner in sizing.corners:
            engine.header(corner)
    except (problems.ProblemError, kit.KitError) as error:
        print(f"proof: {error}", file=sys.stderr)
        return 2

    starts, population = draw(options.seed, options.starts, sizing.size)
    cores = len(os.sched_getaffinity(0))
    command = shlex.join(["python", "-m", "dhovel.sizer.proof", *argv])
    facts = [
        ["Command", f"`{command}`"],
        ["Problem", f"{options.problem} ({sizing.size} parameters, {len(sizing.figures)} figures, corners "
                    f"{', '.join(corner.name for corner in sizing.corners)})"],
        ["Seed", options.seed],
        ["Starts", f"{options.starts}, numpy default_rng({options.seed}).random(({options.starts}, {sizing.size}))"],
        ["DE and PSO population", f"{len(population)}, the starts first"],
        ["Iterations", options.iterations],
        ["Gain targets", ", ".join(f"{part} {getattr(options, f'{part}_gain'):g} dB" for part in GAINS)],
        ["Cores", f"{cores} of the machine's {os.cpu_count()}"],
        ["Workers", options.workers],
        ["Reading of the update", options.reading],
    ]
    report = Report(options.parts, facts)
    setup = Setup(sizing, starts, population, options.seed, options.iterations, report,
                  evaluators or local_evaluators(options.workers, options.run_dir),
                  say=lambda line: print(line, flush=True),
                  gains={part: getattr(options, f"{part}_gain") for part in GAINS}, reading=options.reading)
    print(f"proof: {sizing.name}, parts {', '.join(options.parts)}, {options.starts} starts, seed {options.seed}, "
          f"{options.iterations} iterations, {cores} cores, {options.workers} workers, DE and PSO population "
          f"{len(population)}", flush=True)

    runners = {"spec": run_spec, "table1": run_table1, "table2": run_table2,
               "figure4": lambda setup: run_figure4(setup, options.plot), "budget": run_budget}
    try:
        for part in options.parts:
            clock = time.monotonic()
            runners[part](setup)
            seconds = time.monotonic() - clock
            report.timed(part, seconds)
            print(f"proof: part {part} took {seconds:.0f} s", flush=True)
        report.write(options.out)
    except (engine.EngineError, ReportError) as error:
        print(f"proof: {error}", file=sys.stderr)
        return 1
    print(f"proof: report written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Sizing proof tests

import math
import types
from pathlib import Path

import numpy as np
import pytest

from dhovel.sizer import hybrid, problem, proof, update
from dhovel.sizer.baselines import Start
from sizer_fakes import Fake

MILLER = Path(__file__).parent.parent / "sizing" / "miller_ota.toml"


# Stand-ins for the DE, PSO and independent runners

def independent(sizing, evaluator, settings, starts, log=print):
    """Each start evaluated once, the way the real runner reports a unit that finishes or stops."""
    results = []
    for index, figures in enumerate(evaluator.evaluate(list(starts))):
        distance = update.score(sizing, figures)
        log(f"start {index}: distance {distance:.4g}")
        results.append(Start(index, distance == 0, 1, 1, distance, figures, np.array(starts[index]), 0.01))
    return results


def population_run(sizing, evaluator, settings, seed, starts, log=print, budget=None, **ignored):
    """The population evaluated as it is, once per iteration, keeping the best."""
    if len(starts) < 4:
        raise ValueError("population: at least 4 points")
    best = (math.inf, None, None)
    history = []
    for iteration in range(1, settings.iterations + 1):
        if budget is not None and evaluator.simulations + len(starts) > budget:
            break
        for point, figures in zip(starts, evaluator.evaluate(list(starts))):
            distance = update.score(sizing, figures)
            if distance < best[0]:
                best = (distance, np.array(point), figures)
        history.append(hybrid.Record(iteration, best[0], best[2], evaluator.simulations, 0, 0, len(starts)))
        log(f"iteration {iteration}: best {best[0]:.4g}")
        if best[0] == 0:
            break
    return hybrid.Result(best[1], best[2], best[0], len(history), evaluator.simulations, history)


FAKE_BASELINES = types.SimpleNamespace(independent=independent, de=population_run, pso=population_run, Start=Start)



@pytest.fixture
def fakes(monkeypatch):
    monkeypatch.setattr(proof, "baselines", FAKE_BASELINES)


def miller():
    return problem.load(MILLER)


def ota_figures(point):
    """Analytic figures of a point, meeting the specification only near the top of ibias and w6."""
    return {
        "power_mw": 0.02 + 0.07 * point[0],
        "gain_db": 45 + 10 * point[6] + 8 * point[8],
        "ubw_mhz": 4 + 8 * point[0] * point[6],
        "pm_deg": 75 - 10 * point[11],
        "gm_db": 15.0,
        "slew_vus": 10 + 8 * point[0],
    }


def passing():
    return {"power_mw": 0.1, "gain_db": 60.0, "ubw_mhz": 10.0, "pm_deg": 60.0, "gm_db": 10.0, "slew_vus": 15.0}


# Reached decision just past each bound

@pytest.mark.parametrize("name", ["power_mw", "gain_db", "ubw_mhz", "pm_deg", "gm_db", "slew_vus"])
def test_reached_just_past_each_bound(name):
    sizing = miller()
    figure = next(figure for figure in sizing.figures if figure.name == name)
    tiny = 1e-9 * abs(figure.bound)
    worse = figure.bound - tiny if figure.sense == "min" else figure.bound + tiny
    better = figure.bound + tiny if figure.sense == "min" else figure.bound - tiny
    decisions = []
    for value in (figure.bound, worse, better):
        figures = passing()
        figures[name] = value
        decisions.append(proof.reached(sizing, figures))
    print(f"  {name} ({figure.sense} {figure.bound:g}): at bound, worse, better -> {decisions}")
    assert decisions == [True, False, True]


def test_reached_refuses_garbled_figures():
    sizing = miller()
    assert proof.reached(sizing, None) is False
    missing = passing()
    del missing["slew_vus"]
    with pytest.raises(ValueError, match="slew_vus missing"):
        proof.reached(sizing, missing)
    garbled = passing()
    garbled["gain_db"] = math.nan
    with pytest.raises(ValueError, match="gain_db"):
        proof.reached(sizing, garbled)


def test_reached_ignores_a_reported_figure():
    sizing = miller()
    sizing.figures.append(problem.Figure("noise_uv", unit="uV"))
    figures = dict(passing(), noise_uv=-1e12)
    assert proof.reached(sizing, figures) is True
    del figures["noise_uv"]
    with pytest.raises(ValueError, match="noise_uv missing"):
        proof.reached(sizing, figures)


# Count over starts that reach and miss

def test_count_over_mixed_starts():
    sizing = miller()
    missed = dict(passing(), gain_db=59.9)
    over = dict(passing(), power_mw=0.1001)
    starts = [
        Start(0, True, 3, 42, 0.0, passing(), None, 1.0),
        Start(1, False, 40, 560, 0.0017, missed, None, 9.0),
        Start(2, False, 1, 1, math.inf, None, None, 0.1),
        Start(3, True, 8, 112, 0.0, dict(passing(), gain_db=75.0), None, 2.0),
        Start(4, False, 12, 168, 0.001, over, None, 3.0),
    ]
    assert proof.count(sizing, starts) == 2
    assert proof.count(sizing, list(reversed(starts))) == 2
    assert proof.count(sizing, []) == 0


def test_count_refuses_a_runner_that_disagrees():
    sizing = miller()
    starts = [Start(0, True, 3, 42, 0.0, dict(passing(), gain_db=59.9), None, 1.0)]
    with pytest.raises(ValueError, match="start 0"):
        proof.count(sizing, starts)


# Table 2 statistics

def test_statistics_against_numpy():
    gains = [59.5, 62.0, 64.25, 70.0, 55.5, 61.75]
    mean, variance = proof.statistics(gains)
    assert mean == pytest.approx(np.mean(gains))
    assert variance == pytest.approx(np.var(gains, ddof=0))
    assert variance == pytest.approx(sum((gain - mean) ** 2 for gain in gains) / len(gains))
    assert variance != pytest.approx(np.var(gains, ddof=1))
    assert proof.statistics([62.0]) == (62.0, 0.0)


@pytest.mark.parametrize("values", [[], [60.0, math.nan], [60.0, math.inf]])
def test_statistics_refuses_empty_or_non_finite(values):
    with pytest.raises(ValueError, match="statistics"):
        proof.statistics(values)


# Equal-simulation comparison

def test_gain_at_takes_the_last_record_within_the_count():
    history = [hybrid.Record(1, 0.4, {"gain_db": 60.0}, 280, 0, 0, 20),
               hybrid.Record(2, 0.38, {"gain_db": 62.0}, 560, 0, 0, 20),
               hybrid.Record(3, 0.35, {"gain_db": 65.0}, 840, 0, 0, 20)]
    assert proof.gain_at(history, 279) is None
    assert proof.gain_at(history, 280) == 60.0
    assert proof.gain_at(history, 800) == 62.0
    assert proof.gain_at(history, 10000) == 65.0
    assert proof.gain_at_iteration(history, 2) == 62.0


def test_cheapest_per_iteration_in_either_order():
    dear = hybrid.Result(None, None, 0.5, 40, 11200)
    cheap = hybrid.Result(None, None, 0.5, 40, 800)
    short = hybrid.Result(None, None, 0.5, 27, 8000)
    assert proof.cheapest({"hybrid": dear, "DE": cheap}) == "DE"
    assert proof.cheapest({"DE": cheap, "hybrid": dear}) == "DE"
    assert proof.cheapest({"group without refill": short, "hybrid": dear}) == "hybrid"
    assert proof.cheapest({"hybrid": dear, "group without refill": short}) == "hybrid"
    with pytest.raises(ValueError, match="cheapest"):
        proof.cheapest({})


# Starts and derived problems

def test_population_begins_with_the_starts():
    starts, population = proof.draw(1, 2, 13)
    assert starts.shape == (2, 13) and population.shape == (4, 13)
    assert np.array_equal(population[:2], starts)
    assert np.array_equal(starts, np.random.default_rng(1).random((2, 13)))
    starts, population = proof.draw(1, 20, 13)
    assert np.array_equal(starts, population)


def test_gain_problem_keeps_the_corners():
    sizing = miller()
    gain = proof.gain_problem(sizing, 50)
    assert [figure.name for figure in gain.figures] == ["gain_db"]
    assert gain.figures[0].sense == "min" and gain.figures[0].bound == 50
    assert gain.corners == sizing.corners and gain.parameters == sizing.parameters
    assert len(sizing.figures) == 6


# Report writer

def filled_report(parts):
    report = proof.Report(parts, [["Seed", 1]])
    for part in parts:
        report.add(part, f"table of {part}", ["Case", "Value"], [[part, 1]])
        report.timed(part, 2.0)
    return report


def test_report_refuses_a_part_without_a_table(tmp_path):
    report = filled_report(["spec", "table1"])
    report.parts.append("table2")
    report.tables["table2"] = []
    report.timed("table2", 1.0)
    with pytest.raises(proof.ReportError, match="part table2"):
        report.write(tmp_path / "proof.md")
    assert not (tmp_path / "proof.md").exists()


def test_report_refuses_an_empty_table(tmp_path):
    report = proof.Report(["table1"], [])
    report.add("table1", "Starts reaching 50 dB", ["Correction", "Reached"], [])
    report.timed("table1", 1.0)
    with pytest.raises(proof.ReportError, match="part table1.*no rows"):
        report.write(tmp_path / "proof.md")
    assert not (tmp_path / "proof.md").exists()


def test_report_refuses_a_part_without_wall_time(tmp_path):
    report = proof.Report(["budget"], [])
    report.add("budget", "Full specification", ["Sizer", "Reached"], [["hybrid", "yes"]])
    with pytest.raises(proof.ReportError, match="part budget.*wall time"):
        report.write(tmp_path / "proof.md")


def test_report_refuses_a_missing_plot(tmp_path):
    report = filled_report(["figure4"])
    report.image("figure4", tmp_path / "absent.png", "Best gain")
    with pytest.raises(proof.ReportError, match="part figure4.*absent.png"):
        report.write(tmp_path / "proof.md")


def test_report_refuses_a_ragged_row():
    report = proof.Report(["spec"], [])
    with pytest.raises(proof.ReportError, match="part spec"):
        report.add("spec", "starts", ["Start", "Reached"], [[0, "yes", "extra"]])


def test_report_holds_every_part(tmp_path):
    report = filled_report(list(proof.PARTS))
    report.write(tmp_path / "proof.md")
    text = (tmp_path / "proof.md").read_text()
    for part in proof.PARTS:
        assert f"## {proof.TITLES[part]}" in text
        assert f"### table of {part}" in text
        assert f"| {part} | 1 |" in text


# Whole proof on analytic figures

def test_short_proof_on_fakes(fakes, tmp_path, capsys):
    evaluators = []

    def make(sizing, part, name):
        evaluators.append((part, name, sizing))
        return Fake(lambda point: {figure.name: ota_figures(point)[figure.name] for figure in sizing.figures})

    out = tmp_path / "proof-short.md"
    status = proof.main(["--starts", "2", "--iterations", "3", "--out", str(out), "--run-dir", str(tmp_path / "run"),
                         str(MILLER)], evaluators=make)
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert status == 0
    assert "of 2 starts reach the specification" in captured.out
    assert "population 4" in captured.out

    # one evaluator per run, each part's problem its own
    names = [(part, name) for part, name, _ in evaluators]
    assert len(names) == len(set(names))
    bounds = {(part, name): [figure.bound for figure in sizing.figures] for part, name, sizing in evaluators}
    assert bounds[("table1", "unified")] == [50.0]
    assert bounds[("table2", "b = 3")] == [proof.GAINS["table2"]]
    assert bounds[("figure4", "DE")] == [100.0]
    assert len(bounds[("budget", "PSO")]) == 6

    text = out.read_text()
    for part in proof.PARTS:
        assert f"## {proof.TITLES[part]}" in text
    for label in proof.PAPER_TABLE1:
        assert f"| {label} |" in text
    assert "| b = 0 | not run | not run | not run | not run | 62.27 | 21.00 |" in text
    assert "(proof-short.png)" in text
    assert (tmp_path / "proof-short.png").stat().st_size > 1000


def test_gain_targets_from_the_command_line(fakes, tmp_path, capsys):
    evaluators = {}

    def make(sizing, part, name):
        evaluators[(part, name)] = [figure.bound for figure in sizing.figures]
        return Fake(lambda point: {figure.name: ota_figures(point)[figure.name] for figure in sizing.figures})

    out = tmp_path / "proof.md"
    status = proof.main([str(MILLER), "--starts", "2", "--iterations", "2", "--parts", "table1,table2",
                         "--table1-gain", "55", "--table2-gain", "150", "--out", str(out)], evaluators=make)
    assert status == 0
    assert evaluators[("table1", "individual")] == [55.0]
    assert evaluators[("table2", "without bias-aware")] == [150.0]
    text = out.read_text()
    assert "table1 55 dB, table2 150 dB, figure4 100 dB" in text
    assert "### Best gain over 2 starts on 150 dB, 2 iterations" in text


@pytest.mark.parametrize("value", ["0", "-60", "inf"])
def test_gain_target_refused(value, capsys):
    with pytest.raises(SystemExit):
        proof.arguments(["--table2-gain", value])
    assert "--table2-gain" in capsys.readouterr().err


def test_unknown_part_refused(capsys):
    with pytest.raises(SystemExit):
        proof.arguments(["--parts", "spec,nokit"])
    assert "nokit" in capsys.readouterr().err


def test_missing_problem_exits_2(fakes, tmp_path, capsys):
    status = proof.main([str(tmp_path / "absent.toml"), "--out", str(tmp_path / "proof.md")])
    assert status == 2
    assert "absent.toml" in capsys.readouterr().err
    assert not (tmp_path / "proof.md").exists()

# Sizer command line and runs on real ngspice

import re
from pathlib import Path

import pytest

from dhovel.sizer import __main__ as cli
from dhovel.sizer import engine, hybrid, problem, update

CASES = Path(__file__).parent / "cases"
TOY = CASES / "sizer_toy" / "toy.toml"


def run_cli(arguments, capsys):
    status = cli.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# Refuse garbled problems before any simulation
@pytest.mark.parametrize("name", ["not_toml.toml", "missing.toml"])
def test_garbled_problem_runs_nothing(name, tmp_path, capsys):
    status, out, err = run_cli([CASES / "sizer_problems" / name, "--run-dir", tmp_path / "run"], capsys)
    assert status == 2
    assert err.startswith("sizer: problem:")
    assert not (tmp_path / "run").exists()


def test_unknown_corner_refused(tmp_path, capsys):
    status, out, err = run_cli([TOY, "--corners", "tt,nokit", "--run-dir", tmp_path / "run"], capsys)
    assert status == 2
    assert "nokit" in err
    assert not (tmp_path / "run").exists()


# A worker that cannot load the deck stops the run
def test_worker_crash_exits_non_zero(tmp_path, capsys):
    status, out, err = run_cli([CASES / "sizer_problems" / "bad_default.toml", "--starts", "2", "--iterations", "1",
                                "--workers", "2", "--run-dir", tmp_path / "run"], capsys)
    assert status == 1
    assert "before its first point" in err


# A run in which no point has figures ends with a message
def test_no_figures_exits_non_zero(tmp_path, capsys):
    status, out, err = run_cli([CASES / "sizer_problems" / "no_figures.toml", "--starts", "1", "--iterations", "2",
                                "--workers", "1", "--run-dir", tmp_path / "run"], capsys)
    print(out, err)
    assert status == 3
    assert "sizer: no point had figures in 2 iterations and 2 simulations" in err
    assert "idd_ua has no value" in err
    assert "best distance" not in out
    assert len([line for line in out.splitlines() if line.startswith("iteration ")]) == 2
    assert "idd_ua has no value" in (tmp_path / "run" / "failures.txt").read_text()


# A first batch of several points in which none has figures stops the run at once
def test_first_batch_without_figures_stops(tmp_path, capsys):
    status, out, err = run_cli([CASES / "sizer_problems" / "no_figures.toml", "--starts", "2", "--iterations", "2",
                                "--workers", "1", "--run-dir", tmp_path / "run"], capsys)
    assert status == 1
    assert "every point of the first batch failed at tt: idd_ua has no value" in err
    assert not [line for line in out.splitlines() if line.startswith("iteration ")]


# Update settings on the command line
OPTION_LIMITS = [
    ("--a", "1.0", "-0.01", "0.0", "0.99"),
    ("--b", "0", "-1", "1", "4"),
    ("--delta", "-0.001", "nan", "0.0", "0.2"),
    ("--gamma", "0.0", "1.01", "0.01", "1.0"),
    ("--step", "0.0", "0.51", "0.001", "0.5"),
    ("--alpha", "0.0", "inf", "0.001", "8.0"),
    ("--max-step", "0.0", "-0.1", "0.001", "1.0"),
]


@pytest.mark.parametrize("option, low, high, first, second", OPTION_LIMITS)
def test_refused_setting_names_its_option(option, low, high, first, second, tmp_path, capsys):
    for value in (low, high):
        with pytest.raises(SystemExit) as stop:
            cli.main([str(TOY), "--run-dir", str(tmp_path / "run"), option, value])
        err = capsys.readouterr().err
        print(f"  {option} {value}: {err.strip().splitlines()[-1]}")
        assert stop.value.code == 2
        assert f"error: {option}: " in err
        assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("option, low, high, first, second", OPTION_LIMITS)
def test_accepted_setting_reaches_the_update(option, low, high, first, second):
    field = option[2:].replace("-", "_")
    for value in (first, second):
        settings = cli.settings(cli.arguments([str(TOY), option, value]))
        assert getattr(settings, field) == type(getattr(settings, field))(value)


def test_setting_defaults():
    settings = cli.settings(cli.arguments([str(TOY)]))
    assert settings == update.Settings(group=20, iterations=40)
    assert (settings.a, settings.b, settings.delta, settings.gamma) == (0.5, 3, 0.01, 0.5)
    assert (settings.step, settings.alpha, settings.max_step) == (0.02, 1.0, 0.3)


def test_garbled_setting_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([str(TOY), "--b", "1.5"])
    assert stop.value.code == 2
    assert "--b" in capsys.readouterr().err


# Progress lines and the final report
def test_short_run_prints_progress(tmp_path, capsys):
    status, out, err = run_cli([TOY, "--corners", "tt", "--starts", "3", "--iterations", "2", "--workers", "2",
                                "--run-dir", tmp_path / "run"], capsys)
    assert status == 0, err
    lines = out.splitlines()
    assert lines[0].startswith("sizer: toy, 2 parameters, 1 figures, corners tt, 3 units, seed 1")
    progress = [line for line in lines if line.startswith("iteration ")]
    assert progress
    pattern = (r"iteration \d+: best \S+ \(idd_ua=\S+\), finished \d+, stopped \d+, continuing \d+, "
               r"simulations \d+, [\d.]+ s")
    assert all(re.fullmatch(pattern, line) for line in progress)
    assert any(line.startswith("sizer: best distance") for line in lines)


# Same seed, same run, on real ngspice over three corners
def test_same_seed_same_run(tmp_path):
    sizing = problem.load(CASES / "sizer_problems" / "toy_hard.toml")
    settings = update.Settings(group=3, iterations=3)
    histories = []
    for attempt in range(2):
        evaluator = engine.Evaluator(sizing, engine.LocalBackend(2, tmp_path / f"run{attempt}"))
        result = hybrid.run(sizing, evaluator, settings, seed=7, log=lambda line: None)
        histories.append([(record.distance, record.figures, record.simulations) for record in result.history]
                         + [tuple(result.point)])
    assert histories[0] == histories[1]
    assert histories[0][0][2] > 0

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

# Sizer command line and runs on real ngspice

import os
import queue
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dhovel.sizer import __main__ as cli
from dhovel.sizer import engine, hybrid, problem, update
from sizer_fakes import Backend

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TOY = CASES / "sizer_toy" / "toy.toml"
MILLER = ROOT / "sizing" / "miller_ota.toml"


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
    assert lines[0].startswith("sizer: toy, 2 parameters, 1 figures, corners tt, hybrid, 3 units, seed 1")
    progress = [line for line in lines if line.startswith("iteration ")]
    assert progress
    pattern = (r"iteration \d+: best \S+( from a finite-difference point)? \(idd_ua=\S+\), finished \d+, "
               r"stopped \d+, continuing \d+, simulations \d+, [\d.]+ s")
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


# One point at every corner, on a fake backend

TOY_CURRENT = {"tt": 20.0, "ss_hot": 12.0, "ff_cold": 30.0}


def toy_current(corner, values):
    return {"idd_ua": TOY_CURRENT[corner] * values["wn"] / values["lg"]}


@pytest.fixture
def fake(monkeypatch):
    """A fake backend in place of the local one, with toy figures by corner."""
    backend = Backend(toy_current)
    monkeypatch.setattr(engine, "LocalBackend", lambda *arguments: backend)
    return backend


def table(out):
    return [line.split() for line in out.splitlines() if not line.startswith(("sizer:", "  "))]


def test_point_prints_every_corner(fake, tmp_path, capsys):
    status, out, err = run_cli([TOY, "--point", "wn=4", "--run-dir", tmp_path / "run"], capsys)
    print(out, err)
    assert status == 0, err
    assert out.splitlines()[0] == "sizer: toy, one point, corners tt, ss_hot, ff_cold"
    assert "  wn = 4" in out.splitlines() and "  lg = 1 (default)" in out.splitlines()
    assert table(out) == [["figure", "bound", "tt", "ss_hot", "ff_cold", "worst"],
                          ["idd_ua", ">=", "10", "80", "48", "120", "48"]]
    assert out.splitlines()[-1] == "sizer: distance 0"
    assert fake.points == [(corner, {"wn": 4.0, "lg": 1.0}) for corner in ("tt", "ss_hot", "ff_cold")]


def test_point_with_every_pair(fake, tmp_path, capsys):
    status, out, err = run_cli([TOY, "--point", "wn=8", "lg=4e0", "--corners", "ss_hot",
                                "--run-dir", tmp_path / "run"], capsys)
    print(out, err)
    assert status == 0, err
    assert table(out) == [["figure", "bound", "ss_hot", "worst"], ["idd_ua", ">=", "10", "24", "24"]]
    assert "(default)" not in out
    assert fake.points == [("ss_hot", {"wn": 8.0, "lg": 4.0})]


def test_point_alone_takes_the_defaults(fake, tmp_path, capsys):
    status, out, err = run_cli([TOY, "--point", "--run-dir", tmp_path / "run"], capsys)
    print(out, err)
    assert status == 0, err
    assert fake.points[0] == ("tt", {"wn": 2.0, "lg": 1.0})
    assert "  wn = 2 (default)" in out.splitlines()


def test_point_short_of_a_bound(fake, tmp_path, capsys):
    status, out, err = run_cli([TOY, "--point", "wn=1", "lg=2", "--run-dir", tmp_path / "run"], capsys)
    print(out, err)
    assert status == 0, err
    assert table(out)[1] == ["idd_ua", ">=", "10", "10", "6", "15", "6"]
    assert out.splitlines()[-1] == "sizer: distance 0.4"


@pytest.mark.parametrize("pairs, words", [
    (["size=3"], ["size is not a parameter of toy", "wn, lg"]),
    (["wn=abc"], ["parameter wn", "'abc' is not a number"]),
    (["wn=2", "lg="], ["parameter lg", "'' is not a number"]),
    (["wn=20"], ["parameter wn", "20 lies outside its range, 1 to 10"]),
    (["lg=0.4"], ["parameter lg", "0.4 lies outside its range, 0.5 to 20"]),
    (["wn=2u"], ["parameter wn", "2e-06 lies outside its range"]),
    (["wn=2", "wn=3"], ["parameter wn", "twice"]),
    (["wn"], ["'wn' is not NAME=VALUE"]),
], ids=["unknown", "not_a_number", "empty", "above", "below", "suffix", "twice", "no_value"])
def test_point_refused(fake, tmp_path, capsys, pairs, words):
    status, out, err = run_cli([TOY, "--point", *pairs, "--run-dir", tmp_path / "run"], capsys)
    print("refused:", err.strip())
    assert status == 2
    assert err.startswith("sizer: --point: ")
    for word in words:
        assert word in err
    assert not fake.points and not out


def test_point_default_outside_the_range(fake, tmp_path, capsys):
    status, out, err = run_cli([CASES / "sizer_problems" / "bad_default.toml", "--point", "wn=2",
                                "--run-dir", tmp_path / "run"], capsys)
    print("refused:", err.strip())
    assert status == 2
    assert "parameter lg: the template's default 25 lies outside its range, 0.5 to 20" in err
    assert not fake.points


def toy_copy(folder, params):
    """toy.toml and a copy of its template with another .param line, in a folder of their own."""
    template = (CASES / "sizer_toy" / "toy.sp").read_text().replace(".param wn=2 lg=1", params)
    (folder / "toy.sp").write_text(template)
    limits = (ROOT / "signoff" / "lif_neuron.limits.toml").as_posix()
    text = TOY.read_text().replace('"../../../signoff/lif_neuron.limits.toml"', f'"{limits}"')
    (folder / "toy.toml").write_text(text)
    return folder / "toy.toml"


def test_point_expression_default(fake, tmp_path, capsys):
    path = toy_copy(tmp_path, ".param wn={1 + 1} lg=1")
    status, out, err = run_cli([path, "--point", "lg=2", "--run-dir", tmp_path / "run"], capsys)
    print("refused:", err.strip())
    assert status == 2
    assert "parameter wn: the template toy.sp, line 2, gives the default '{1 + 1}'" in err
    assert "wn=VALUE" in err
    assert not fake.points

    # a point that gives the parameter needs no default
    status, out, err = run_cli([path, "--point", "wn=2", "--run-dir", tmp_path / "run"], capsys)
    assert status == 0, err
    assert fake.points[0] == ("tt", {"wn": 2.0, "lg": 1.0})


def toy_reported(folder):
    """toy.toml with a reported figure idd_ma, which its copied template prints."""
    path = toy_copy(folder, ".param wn=2 lg=1")
    template = folder / "toy.sp"
    lines = "print idd_ua\nlet idd_ma = idd_ua/1000\nprint idd_ma"
    template.write_text(template.read_text().replace("print idd_ua", lines))
    path.write_text(path.read_text() + '\n[[figure]]\nname = "idd_ma"\nunit = "mA"\n')
    return path


def test_point_prints_a_reported_figure(monkeypatch, tmp_path, capsys):
    backend = Backend(lambda corner, values: {**toy_current(corner, values),
                                              "idd_ma": toy_current(corner, values)["idd_ua"] / 1000})
    monkeypatch.setattr(engine, "LocalBackend", lambda *arguments: backend)
    status, out, err = run_cli([toy_reported(tmp_path), "--point", "wn=4", "--run-dir", tmp_path / "run"], capsys)
    print(out, err)
    assert status == 0, err
    assert table(out)[1:] == [["idd_ua", ">=", "10", "80", "48", "120", "48"],
                              ["idd_ma", "reported", "0.08", "0.048", "0.12", "0.048", "to", "0.12"]]
    assert out.splitlines()[-1] == "sizer: distance 0"


def test_report_marks_a_reported_figure(tmp_path, capsys):
    sizing = problem.load(toy_reported(tmp_path))
    result = hybrid.Result(np.array([0.5, 0.5]), {"idd_ua": 12.0, "idd_ma": 0.012}, 0.0, 2, 10)
    cli.report(sizing, result, SimpleNamespace(simulations=10, failures=0))
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[-2:] == ["  idd_ua = 12 (bound >= 10)", "  idd_ma = 0.012 mA (reported, at tt)"]


def test_point_without_figures_at_a_corner(monkeypatch, tmp_path, capsys):
    backend = Backend(lambda corner, values: None if corner == "ss_hot" else toy_current(corner, values))
    monkeypatch.setattr(engine, "LocalBackend", lambda *arguments: backend)
    status, out, err = run_cli([TOY, "--point", "--run-dir", tmp_path / "run"], capsys)
    print(out, err)
    assert status == 3
    assert table(out)[1] == ["idd_ua", ">=", "10", "40", "none", "60", "none"]
    assert "sizer: no figures at ss_hot: no figures at ss_hot" in err
    assert "distance" not in out


# One point on real ngspice, the Miller OTA at its template defaults
def test_point_miller_ota_defaults(tmp_path, capsys):
    status, out, err = run_cli([MILLER, "--point", "--workers", "1", "--run-dir", tmp_path / "run"], capsys)
    print(out, err)
    assert status == 0, err
    sizing = problem.load(MILLER)
    defaults = sizing.defaults()
    assert all(f"  {name} = {value:.4g}" in line for (name, value), line in
               zip(defaults.items(), out.splitlines()[1:]))
    rows = table(out)
    assert rows[0] == ["figure", "bound", "tt", "worst"]
    assert [row[0] for row in rows[1:]] == [figure.name for figure in sizing.figures]

    # the printed figures are those of the sizer's own evaluation of the same point
    evaluator = engine.Evaluator(sizing, engine.LocalBackend(1, tmp_path / "again"))
    (figures,) = evaluator.evaluate_values([defaults])
    for row in rows[1:]:
        assert row[-2] == row[-1] == f"{figures[row[0]]:.4g}"
    assert out.splitlines()[-1] == f"sizer: distance {sizing.distance(figures):.4g}"


# Interrupted runs

class Interrupting(Backend):
    """Fake backend that raises KeyboardInterrupt on its run number `at` (from 1)."""

    def __init__(self, function, at):
        super().__init__(function)
        self.at, self.runs = at, 0

    def run(self, tasks):
        self.runs += 1
        if self.runs == self.at:
            raise KeyboardInterrupt
        return super().run(tasks)


@pytest.mark.parametrize("at", [2, 5])
def test_interrupt_prints_the_best_point(monkeypatch, tmp_path, capsys, at):
    backend = Interrupting(lambda corner, values: {"idd_ua": values["wn"] / values["lg"]}, at)
    monkeypatch.setattr(engine, "LocalBackend", lambda *arguments: backend)
    status, out, err = run_cli([TOY, "--starts", "2", "--iterations", "10", "--run-dir", tmp_path / "run"], capsys)
    print(out, err)
    assert status == 130
    pattern = (rf"sizer: interrupted after {(at - 1) // 2} iterations and \d+ simulations, best distance \S+"
               r"( from a finite-difference point)? at wn=\S+ lg=\S+")
    assert re.fullmatch(pattern, err.strip())


def test_interrupt_before_any_figures(monkeypatch, tmp_path, capsys):
    backend = Interrupting(toy_current, 1)
    monkeypatch.setattr(engine, "LocalBackend", lambda *arguments: backend)
    status, out, err = run_cli([TOY, "--run-dir", tmp_path / "run"], capsys)
    print(out, err)
    assert status == 130
    assert err == "sizer: interrupted after 0 iterations and 0 simulations, no point had figures yet\n"


def processes():
    """Parent and cwd of every process that can be read, by pid."""
    found = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                parent = int((entry / "stat").read_text().rpartition(")")[2].split()[1])
                found[int(entry.name)] = (parent, os.readlink(entry / "cwd"))
            except OSError:
                continue
    return found


# Ctrl-C on a real run: the workers stop at once and the best point is printed
def test_sigint_stops_a_real_run(tmp_path):
    run_dir = tmp_path / "run"
    command = [sys.executable, "-m", "dhovel.sizer", str(MILLER), "--starts", "4", "--iterations", "40",
               "--workers", "2", "--run-dir", str(run_dir)]
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    # a shell that starts the tests in the background leaves SIGINT ignored, and the child would inherit that
    sizer = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             text=True, start_new_session=True,
                             preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    lines = queue.Queue()
    reader = threading.Thread(target=lambda: [lines.put(line) for line in sizer.stdout], daemon=True)
    reader.start()
    try:
        # wait for the first iteration, then for an ngspice child of the next batch
        deadline = time.monotonic() + 180
        line = ""
        while not line.startswith("iteration 1:"):
            line = lines.get(timeout=max(deadline - time.monotonic(), 0.1))
            print("  sizer:", line.rstrip())
        for _ in range(200):
            children = [pid for pid, (parent, cwd) in processes().items() if parent == sizer.pid]
            if children:
                break
            time.sleep(0.05)
        assert children, "no ngspice child ran after the first iteration"
        print(f"  children before SIGINT: {children}")

        sizer.send_signal(signal.SIGINT)
        for polls in range(1, 201):
            if sizer.poll() is not None:
                break
            time.sleep(0.1)
        print(f"  ended after {polls} polls of 0.1 s with status {sizer.poll()}")
        assert sizer.poll() is not None, "the sizer still ran 20 s after SIGINT"
    finally:
        if sizer.poll() is None:
            os.killpg(sizer.pid, signal.SIGKILL)
            sizer.wait()
    err = sizer.stderr.read()
    print("  stderr:", err)
    assert sizer.returncode == 130
    assert "Traceback" not in err
    assert len(err.splitlines()) == 1
    assert re.fullmatch(r"sizer: interrupted after \d+ iterations and \d+ simulations, best distance \S+"
                        r"( from a finite-difference point)? at ibias=\S+ wb=\S+ .* rz=\S+\n", err)

    # no ngspice process survives, by pid or by a run folder
    alive = processes()
    survivors = [pid for pid in children if pid in alive]
    survivors += [pid for pid, (parent, cwd) in alive.items() if cwd.startswith(str(run_dir))]
    assert not survivors, f"ngspice processes {survivors} survived the interrupt"


# DE from the hybrid's starts, bounded by its budget
def test_de_stops_at_its_budget(tmp_path, capsys):
    status = cli.main(["tests/cases/sizer_toy/toy.toml", "--sizer", "de", "--starts", "4", "--budget", "7",
                       "--corners", "tt", "--workers", "1", "--run-dir", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "DE, budget 7 simulations" in output
    simulations = int(re.search(r"after \d+ iterations and (\d+) simulations", output)[1])
    assert simulations <= 7


def test_budget_needs_de(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["tests/cases/sizer_toy/toy.toml", "--budget", "100"])
    assert stop.value.code == 2
    assert "--budget: only --sizer de takes a budget" in capsys.readouterr().err


def test_de_needs_four_starts(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["tests/cases/sizer_toy/toy.toml", "--sizer", "de", "--starts", "3"])
    assert stop.value.code == 2
    assert "--starts: DE/rand/1 needs a population of at least 4" in capsys.readouterr().err

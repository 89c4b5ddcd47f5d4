# Sizer evaluation engine tests

import dataclasses
import os
import re
import shutil
import signal
import subprocess
import threading
import time
from pathlib import Path

import pytest

from dhovel import kit
from dhovel.sizer import engine, problem
from dhovel.sizer.engine import EngineError, Task
from dhovel.sizer.problem import Corner, Figure
from sizer_fakes import Backend

ROOT = Path(__file__).resolve().parent.parent
TOY = ROOT / "tests" / "cases" / "sizer_toy" / "toy.toml"
PROBLEMS = ROOT / "tests" / "cases" / "sizer_problems"
WORKERS = 2


@pytest.fixture(scope="module")
def toy():
    return problem.load(TOY)


def corner_of(toy, name):
    return next(corner for corner in toy.corners if corner.name == name)


# Model header of a corner

def test_header_ss_hot_has_high_passives(toy):
    text = engine.header(corner_of(toy, "ss_hot"))
    included = [Path(path).name for path in re.findall(r"^\.include (\S+)", text, re.M)]
    print("ss_hot includes:", included)
    for name in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                 "res_high__cap_high.spice", "res_high__cap_high__lin.spice"):
        assert name in included, f"ss_hot header lacks {name}"
    assert not [name for name in included if re.search(r"res_nom|cap_nom|typical", name)]
    assert ".temp 125" in text.split("\n") and ".param vdd=3" in text.split("\n")


def test_header_tt_has_typical_passives(toy):
    text = engine.header(corner_of(toy, "tt"))
    included = [Path(path).name for path in re.findall(r"^\.include (\S+)", text, re.M)]
    for name in ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
                 "res_typical__cap_typical.spice", "res_typical__cap_typical__lin.spice"):
        assert name in included, f"tt header lacks {name}"
    assert not [name for name in included if re.search(r"_high|_low", name)]


def test_header_unknown_process():
    with pytest.raises(kit.KitError, match="nokit"):
        engine.header(Corner("nokit", "nokit", 3.3, 27))


def test_header_empty_pdk_root(monkeypatch, tmp_path, toy):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        engine.header(corner_of(toy, "tt"))


# Parsing of hand-made outputs

FIGURES = ("gain_db", "idd_ua")


def task(count=3, indices=None):
    indices = tuple(indices or range(count))
    return Task("", "", FIGURES, ("wn",), tuple((float(index + 1),) for index in range(count)), indices)


def block(index, gain="61.5", idd="12.25", inside=()):
    lines = [f"{engine.MARK}_BEGIN {index}", "Reset re-loads circuit * toy", *inside]
    if gain is not None:
        lines.append(f"dhv{index}_gain_db = {gain}")
    if idd is not None:
        lines.append(f"dhv{index}_idd_ua = {idd}")
    return lines + [f"{engine.MARK}_END {index}"]


def output(*blocks):
    lines = ["Note: Compatibility modes selected: hs a", "Circuit: * toy"]
    for lines_of_block in blocks:
        lines += lines_of_block
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


def test_parse_clean():
    text = output(block(0, "61.5", "12.25"), block(1, "-3.5e+01", "1.25e-3"))
    figures, reasons, after = engine.parse(text, task(2), 0)
    print(figures, reasons, after)
    assert figures == {0: {"gain_db": 61.5, "idd_ua": 12.25}, 1: {"gain_db": -35.0, "idd_ua": 1.25e-3}}
    assert reasons == {} and after == 2


def test_parse_from_later_start():
    text = output(block(7, "70"), block(9, "71"))
    figures, reasons, after = engine.parse(text, task(3, (4, 7, 9)), 1)
    assert set(figures) == {7, 9} and after == 3


def test_parse_figure_without_value():
    inside = ["Error: &gain_db: no such variable."]
    text = output(block(0), block(1, "", inside=inside), block(2))
    figures, reasons, after = engine.parse(text, task(), 0)
    print(reasons)
    assert figures[1] is None and "gain_db has no value" in reasons[1]
    assert figures[0] == figures[2] == {"gain_db": 61.5, "idd_ua": 12.25} and after == 3


def test_parse_figure_missing():
    figures, reasons, after = engine.parse(output(block(0, idd=None), block(1)), task(2), 0)
    assert figures[0] is None and "idd_ua missing" in reasons[0] and figures[1] is not None


def test_point_without_a_reported_figure_is_voided(toy):
    reported = dataclasses.replace(toy, figures=[Figure("gain_db"), *toy.figures])
    job = engine.tasks(reported, toy.corners[0], [{"wn": 2.0, "lg": 1.0}], [0], 1)[0]
    assert job.figures == ("gain_db", "idd_ua")
    figures, reasons, _ = engine.parse(output(block(0, gain=None)), job, 0)
    print(reasons)
    assert figures[0] is None and "gain_db missing" in reasons[0]


@pytest.mark.parametrize("number", ["1.2.3", "6l.5", "nan", "inf", "-inf", "1e999", "$&gain_db", "61.5 62.5"])
def test_parse_garbled_number(number):
    figures, reasons, after = engine.parse(output(block(0), block(1, number), block(2)), task(), 0)
    print(number, "->", reasons)
    assert figures[1] is None and figures[0] is not None and figures[2] is not None and after == 3


@pytest.mark.parametrize("line", [
    "Error: RHS \"-i(vd)*1e6\" invalid",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Warning: ac simulation(s) aborted",
    "fatal error in reset",
], ids=["invalid", "timestep", "aborted", "fatal"])
def test_parse_error_inside_point(line):
    figures, reasons, after = engine.parse(output(block(0), block(1, inside=[line]), block(2)), task(), 0)
    assert figures[1] is None and line.strip() in reasons[1]
    assert figures[0] is not None and figures[2] is not None and after == 3


def test_parse_error_outside_points_is_ignored():
    text = output(["Error on line 15388 or its substitute:"], block(0), block(1))
    figures, reasons, after = engine.parse(text, task(2), 0)
    assert figures[0] is not None and figures[1] is not None


@pytest.mark.parametrize("lines", [
    block(0) + [f"{engine.MARK}_BEGIN 1", f"dhv1_gain_db = 1", f"dhv1_gain_db = 2",
                f"dhv1_idd_ua = 3", f"{engine.MARK}_END 1"],
    block(0) + [f"{engine.MARK}_BEGIN 1", f"dhv1_gain_db = 1", f"dhv1_psrr_db = 2",
                f"dhv1_idd_ua = 3", f"{engine.MARK}_END 1"],
    block(1) + block(0),
    block(0) + block(0),
    block(0) + block(2),
    [f"{engine.MARK}_BEGIN 0", f"{engine.MARK}_BEGIN 0"] + block(0)[2:],
    [f"{engine.MARK}_BEGIN 0", f"dhv1_gain_db = 1"],
    block(0) + block(1) + block(2) + block(2),
], ids=["twice", "unasked", "out_of_order", "repeated", "skipped", "begin_twice", "other_index", "extra"])
def test_parse_stale(lines):
    with pytest.raises(EngineError, match="stale"):
        engine.parse(output(lines), task(), 0)


def test_parse_lost_circuit_restarts_after_point():
    lost = ["Error on line 15388 or its substitute:", "could not find a valid modelname",
            "Error: circuit not parsed."]
    stale = [f"{engine.MARK}_BEGIN 2", f"dhv2_gain_db = 61.5", f"dhv2_idd_ua = 12.25",
             f"{engine.MARK}_END 2"]
    text = output(block(0, "70"), block(1, "", "", inside=lost), stale)
    figures, reasons, after = engine.parse(text, task(), 0)
    print(figures, reasons, after)
    assert after == 2
    assert figures[0] == {"gain_db": 70.0, "idd_ua": 12.25} and figures[1] is None and 2 not in figures
    assert "circuit not parsed" in reasons[1]


def test_parse_output_ends_inside_point():
    text = "\n".join(block(0) + block(1)[:3])
    figures, reasons, after = engine.parse(text, task(), 0)
    print(reasons)
    assert figures[1] is None and "ended inside" in reasons[1] and after == 2 and 2 not in figures


def test_parse_no_points():
    figures, reasons, after = engine.parse("Error: incomplete or empty netlist\n", task(), 0)
    assert figures == {} and after == 0


# Batches on ngspice

class Recording(engine.LocalBackend):
    """A local backend that keeps every task's outcome."""

    def run(self, tasks):
        self.outcomes = super().run(tasks)
        return self.outcomes


def toy_values(*lengths, width=2.0):
    return [{"wn": width, "lg": float(length)} for length in lengths]


def per_corner(problem_, backend):
    """Outcomes of the last run, one per corner, given one task per corner."""
    assert len(backend.outcomes) == len(problem_.corners)
    return {corner.name: outcome for corner, outcome in zip(problem_.corners, backend.outcomes)}


@pytest.fixture(scope="module")
def r8_batch(toy, tmp_path_factory):
    backend = Recording(workers=1, folder=tmp_path_factory.mktemp("r8"), tasks_per_worker=1)
    evaluator = engine.Evaluator(toy, backend)
    results = evaluator.evaluate_values(toy_values(1, 25, 2, 4))
    outcomes = per_corner(toy, backend)
    for name, outcome in outcomes.items():
        print(name, outcome.figures, "processes", outcome.processes)
    return evaluator, results, outcomes


def test_out_of_bin_point_fails_at_every_corner(r8_batch):
    evaluator, results, outcomes = r8_batch
    for name, outcome in outcomes.items():
        assert outcome.figures[1] is None, f"the 25 um point has figures at {name}"
        assert "not parsed" in outcome.reasons[1]
        assert outcome.processes == 2, f"{name} did not restart after the lost circuit"
    assert results[1] is None and evaluator.failures == 1


def test_neighbours_keep_own_figures(r8_batch):
    evaluator, results, outcomes = r8_batch
    for name, outcome in outcomes.items():
        currents = [outcome.figures[index]["idd_ua"] for index in (0, 2, 3)]
        print(name, "currents at 1, 2, 4 um:", currents)
        assert currents[0] > currents[1] > currents[2] > 0, f"stale or unordered currents at {name}"
    for index in (0, 2, 3):
        assert results[index] == {"idd_ua": min(outcome.figures[index]["idd_ua"] for outcome in outcomes.values())}


def test_simulations_count(r8_batch):
    evaluator, results, outcomes = r8_batch
    assert evaluator.simulations == 4 * 3


def test_neighbours_equal_points_alone(toy, r8_batch, tmp_path):
    evaluator, results, outcomes = r8_batch
    for corner in toy.corners:
        for index, values in ((0, toy_values(1)), (2, toy_values(2)), (3, toy_values(4))):
            (alone,) = engine.tasks(toy, corner, values, [index], 1)
            outcome = engine.run_task(alone, tmp_path / f"{corner.name}_{index}")
            batch = outcomes[corner.name].figures[index]["idd_ua"]
            print(corner.name, index, "alone", outcome.figures[index], "batch", batch)
            assert outcome.figures[index]["idd_ua"] == pytest.approx(batch, rel=1e-9, abs=0)


def test_restart_with_one_point_left(toy, tmp_path):
    (batch,) = engine.tasks(toy, corner_of(toy, "tt"), toy_values(1, 2, 25, 4), [0, 1, 2, 3], 1)
    outcome = engine.run_task(batch, tmp_path)
    print(outcome.figures, outcome.processes)
    assert outcome.figures[2] is None and outcome.figures[3] is not None


def test_odd_count_over_two_workers(tmp_path):
    problem_ = problem.load(PROBLEMS / "toy_tt.toml")
    evaluator = engine.Evaluator(problem_, engine.LocalBackend(workers=WORKERS, folder=tmp_path))
    results = evaluator.evaluate_values(toy_values(1, 2, 4))
    print(results)
    assert all(result is not None for result in results)


def test_template_default_out_of_bin_crashes_worker(tmp_path):
    problem_ = problem.load(PROBLEMS / "bad_default.toml")
    evaluator = engine.Evaluator(problem_, engine.LocalBackend(workers=WORKERS, folder=tmp_path))
    with pytest.raises(EngineError, match="before its first point"):
        evaluator.evaluate_values(toy_values(1, 2))


# Digits carried through a batch

@pytest.fixture(scope="module")
def precision(tmp_path_factory):
    problem_ = problem.load(PROBLEMS / "precision.toml")
    (batch,) = engine.tasks(problem_, problem_.corners[0], [{"rv": 1.23456789}, {"rv": 1.75}], [0, 1], 1)
    outcome = engine.run_task(batch, tmp_path_factory.mktemp("precision"))
    print("precision figures:", outcome.figures)
    return outcome.figures


def test_parameter_reaches_circuit_in_full(precision):
    assert precision[0]["r_offset"] == pytest.approx(67.89, rel=1e-6)


def test_figure_keeps_its_digits(precision):
    assert precision[1]["r_third"] == pytest.approx(1.75 / 3, rel=1e-9, abs=0)


# Dask backend

def test_dask_matches_local(toy, tmp_path):
    from dask import distributed
    values = toy_values(1, 2, 4, 8)
    local = engine.Evaluator(toy, engine.LocalBackend(workers=WORKERS, folder=tmp_path)).evaluate_values(values)
    with distributed.LocalCluster(n_workers=WORKERS, threads_per_worker=1, processes=True,
                                  dashboard_address=None) as cluster:
        backend = engine.DaskBackend(distributed.Client(cluster))
        try:
            assert backend.workers == WORKERS
            remote = engine.Evaluator(toy, backend).evaluate_values(values)
        finally:
            backend.close()
    print("local", local, "dask", remote)
    assert remote == local and all(result is not None for result in local)


# Drain current against a hand-written deck

def test_drain_current_by_hand(toy, tmp_path):
    library = kit.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"
    folder = tmp_path / "hand"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset numdgt=12\n")
    (folder / "hand.sp").write_text(f"""* Thick-oxide NMOS drain current at tt
.lib {library} tt
.temp 27
xm1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2
vd d 0 3.3
vg g 0 1.5
.control
op
let current = -i(vd)*1e6
print current
.endc
.end
""")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    run = subprocess.run([shutil.which("ngspice"), "-b", "hand.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=120)
    found = re.search(r"^current\s*=\s*(\S+)", run.stdout, re.M)
    assert found, f"the hand deck printed no current:\n{run.stdout}{run.stderr}"
    expected = float(found[1])

    (batch,) = engine.tasks(toy, corner_of(toy, "tt"), [{"wn": 3.0, "lg": 2.0}, {"wn": 2.0, "lg": 1.0}], [0, 1], 1)
    figures = engine.run_task(batch, tmp_path / "engine").figures
    print("hand", expected, "engine", figures[0]["idd_ua"])
    assert figures[0]["idd_ua"] == pytest.approx(expected, rel=1e-6, abs=0)


# Every corner is cut into twice as many tasks as there are workers
def test_tasks_fill_the_pool(toy, tmp_path):
    backend = Recording(workers=2, folder=tmp_path)
    results = engine.Evaluator(toy, backend).evaluate_values(toy_values(1, 2, 4, 6, 8))
    assert [len(outcome.figures) for outcome in backend.outcomes] == [2, 2, 1] * len(toy.corners)
    assert all(result is not None for result in results)


# A first batch in which no point runs is a broken template, while a lone failing start is only a bad point
def test_first_batch_all_failed_is_an_error(toy, tmp_path):
    evaluator = engine.Evaluator(toy, engine.LocalBackend(workers=1, folder=tmp_path))
    with pytest.raises(engine.EngineError, match="every point of the first batch failed at tt"):
        evaluator.evaluate_values(toy_values(25, 30))


def test_lone_failed_point_is_not_an_error(toy, tmp_path):
    evaluator = engine.Evaluator(toy, engine.LocalBackend(workers=1, folder=tmp_path))
    assert evaluator.evaluate_values(toy_values(25)) == [None]
    assert evaluator.evaluate_values(toy_values(25, 30)) == [None, None]


def test_later_batch_all_failed_is_not_an_error(toy, tmp_path):
    evaluator = engine.Evaluator(toy, engine.LocalBackend(workers=1, folder=tmp_path))
    assert evaluator.evaluate_values(toy_values(1, 25))[0] is not None
    assert evaluator.evaluate_values(toy_values(25, 30)) == [None, None]


# Figures at each corner, of which evaluate_values takes the worst

SCALES = {"tt": 1.0, "ss_hot": 0.6, "ff_cold": 1.5}


def scaled(corner, values):
    if values["lg"] > 20:
        return None
    if values["lg"] > 10 and corner == "ss_hot":
        return None
    return {"idd_ua": SCALES[corner] * 10 * values["wn"] / values["lg"]}


def test_evaluate_corners_gives_each_corner(toy):
    evaluator = engine.Evaluator(toy, Backend(scaled))
    results = evaluator.evaluate_corners(toy_values(1, 2, 15, 25, width=3.0))
    print(results)
    assert results[0] == [{"idd_ua": 30.0}, {"idd_ua": 18.0}, {"idd_ua": 45.0}]
    assert results[1] == [{"idd_ua": 15.0}, {"idd_ua": 9.0}, {"idd_ua": 22.5}]
    assert results[2][1] is None and results[2][0] == {"idd_ua": 2.0}
    assert results[3] == [None, None, None]
    assert evaluator.failures == 2 and evaluator.simulations == 4 * 3
    assert evaluator.reasons == ["ss_hot: no figures at ss_hot"] + [f"{name}: no figures at {name}" for name in SCALES]


def test_evaluate_values_is_the_worst_of_each_corner(toy):
    values = toy_values(1, 2, 15, 25, width=3.0)
    by_corner = engine.Evaluator(toy, Backend(scaled)).evaluate_corners(values)
    evaluator = engine.Evaluator(toy, Backend(scaled))
    worst = evaluator.evaluate_values(values)
    assert worst == [{"idd_ua": 18.0}, {"idd_ua": 9.0}, None, None]
    assert worst == [toy.worst(per_corner) for per_corner in by_corner]
    assert evaluator.failures == 2


# Interrupted runs end their ngspice processes

def alive(process):
    return process.poll() is None


def test_children_stop_ends_a_running_process():
    children = engine.Children()
    results = []
    thread = threading.Thread(target=lambda: results.append(
        children.run(["sleep", "30"], timeout=60, stdout=subprocess.PIPE, text=True)))
    thread.start()
    for _ in range(100):
        if children.running:
            break
        time.sleep(0.02)
    (process,) = children.running
    clock = time.monotonic()
    children.stop()
    thread.join(5)
    print(f"  sleep ended {time.monotonic() - clock:.2f} s after stop, status {results[0].returncode}")
    assert not thread.is_alive() and not alive(process)
    assert results[0].returncode == -signal.SIGKILL and not children.running
    with pytest.raises(EngineError, match="interrupted"):
        children.run(["true"], timeout=5)


def test_children_timeout_kills_the_process():
    children = engine.Children()
    with pytest.raises(subprocess.TimeoutExpired):
        children.run(["sleep", "30"], timeout=0.2, stdout=subprocess.PIPE)
    assert not children.running


def test_interrupted_local_backend_starts_no_further_task(monkeypatch, tmp_path):
    started = []

    def sleeper(task, folder, children):
        run = children.run(["sleep", "30"], timeout=60, stdout=subprocess.PIPE, text=True)
        started.append(run)
        return engine.Outcome()

    original = subprocess.Popen

    def recording(*arguments, **options):
        process = original(*arguments, **options)
        processes.append(process)
        return process

    processes = []
    monkeypatch.setattr(engine, "run_task", sleeper)
    monkeypatch.setattr(subprocess, "Popen", recording)
    backend = engine.LocalBackend(workers=2, folder=tmp_path)
    main = threading.main_thread().ident
    timer = threading.Timer(0.5, lambda: signal.pthread_kill(main, signal.SIGINT))

    # a shell that starts the tests in the background leaves SIGINT ignored
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    try:
        clock = time.monotonic()
        timer.start()
        with pytest.raises(KeyboardInterrupt):
            backend.run([task(1) for _ in range(6)])
        took = time.monotonic() - clock
        timer.join()
    finally:
        signal.signal(signal.SIGINT, previous)
    print(f"  backend.run ended {took:.2f} s after it began, {len(processes)} processes started")
    assert took < 5
    assert len(processes) == 2
    assert not any(alive(process) for process in processes)
    assert backend.children.stopped and not backend.children.running

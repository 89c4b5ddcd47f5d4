# Neuron OTA sizing figures against signoff sim on the cells' schematics

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dhovel.sizer import engine, problem

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/neuron_ota_signoff.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")

# Each figure within 0.1% or 0.01 of its unit, whichever is larger
RELATIVE = 1e-3
ABSOLUTE = 1e-2


def close(ours, theirs):
    return abs(ours - theirs) <= max(RELATIVE * abs(theirs), ABSOLUTE)


@pytest.fixture(scope="module")
def sizing():
    return problem.load(ROOT / "sizing" / "neuron_ota.toml")


@pytest.fixture(scope="module")
def sizer_figures(sizing, tmp_path_factory):
    print("sizer at the template's default point, at tt, ss_hot and ff_cold")
    names = [parameter.name for parameter in sizing.parameters]
    evaluator = engine.Evaluator(sizing, engine.LocalBackend(1, tmp_path_factory.mktemp("neuron_ota")))
    (per_corner,) = evaluator.evaluate_corners([sizing.defaults(names)])
    assert all(figures is not None for figures in per_corner), evaluator.reasons
    return {corner.name: figures for corner, figures in zip(sizing.corners, per_corner)}


def signoff_figures(corner):
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    for cell in ("miller_ota", "bias", "membrane"):
        if not (ROOT / "build" / "netlist" / f"{cell}.spice").exists():
            pytest.fail(f"build/netlist/{cell}.spice is missing; run make netlists")
    run = subprocess.run(["signoff", "sim", CONFIG, "neuron_ota", "--corner", corner, "--schematic"], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    line = re.search(rf"^neuron_ota {corner}: (.*)$", run.stdout, re.M)
    assert line, f"signoff sim printed no figures:\n{run.stdout}"
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line[1])}


def test_corners_of_the_problem(sizing):
    assert tuple(corner.name for corner in sizing.corners) == CORNERS


@pytest.mark.parametrize("corner", CORNERS)
def test_sizer_matches_signoff_sim(sizing, sizer_figures, corner):
    theirs = signoff_figures(corner)
    ours = sizer_figures[corner]
    for figure in sizing.figures:
        assert figure.name in theirs, f"signoff sim printed no {figure.name} at {corner}"
        print(f"{corner} {figure.name}: sizer {ours[figure.name]:.6g}, signoff sim {theirs[figure.name]:g}")
        assert close(ours[figure.name], theirs[figure.name]), figure.name


# The tolerance, just inside and just past it on either side
def test_close_limits():
    assert close(100.09, 100.0) and close(99.91, 100.0)
    assert not close(100.11, 100.0) and not close(99.89, 100.0)
    assert close(0.509, 0.5) and close(0.491, 0.5)
    assert not close(0.511, 0.5) and not close(0.489, 0.5)

# Neuron OTA sizing figures against signoff sim on the cells' schematics

from pathlib import Path

import pytest

from dhovel.sizer import engine, problem
from signoff_sim import figures as sim_figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/neuron_ota_signoff.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
CELLS = ("miller_ota", "bias", "membrane")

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


def signoff_figures(corner, config=CONFIG, bench="neuron_ota"):
    return sim_figures(config, bench, corner, CELLS)


def test_corners_of_the_problem(sizing):
    assert tuple(corner.name for corner in sizing.corners) == CORNERS


@pytest.mark.parametrize("corner", CORNERS)
def test_sizer_matches_signoff_sim(sizing, sizer_figures, corner):
    theirs = {name: low for name, (low, _) in signoff_figures(corner).items()}
    ours = sizer_figures[corner]
    for figure in sizing.figures:
        assert figure.name in theirs, f"signoff sim printed no {figure.name} at {corner}"
        print(f"{corner} {figure.name}: sizer {ours[figure.name]:.6g}, signoff sim {theirs[figure.name]:g}")
        assert close(ours[figure.name], theirs[figure.name]), figure.name


# Sizer figure, sign-off bench, its figure, and how the bench's value reads as the sizer's
BENCHES = [
    ("gain_db", "ota_ac", "gain_db", "value"),
    ("ubw_mhz", "ota_ac", "ubw_mhz", "value"),
    ("pm_deg", "ota_loop", "phase_margin_deg", "lowest"),
    ("psrr_db", "ota_psrr", "psrr_db", "value"),
    ("current_ua", "ota_op", "current_ua", "value"),
    ("gate_bias_mv", "ota_op", "gate_bias_mv", "magnitude"),
    ("slew_vus", "ota_slew", "slew_vus", "value"),
]

# The benches measure on grids and crossings of their own, so they agree within 0.5% or 0.05 of the unit
BENCH_RELATIVE = 5e-3
BENCH_ABSOLUTE = 5e-2


def near(ours, theirs):
    return abs(ours - theirs) <= max(BENCH_RELATIVE * abs(theirs), BENCH_ABSOLUTE)


@pytest.mark.parametrize("corner", CORNERS)
def test_sizer_matches_signoff_benches(sizer_figures, corner):
    ours = sizer_figures[corner]
    printed = {}
    for name, bench, figure, reading in BENCHES:
        if bench not in printed:
            printed[bench] = signoff_figures(corner, "signoff/lif_neuron.toml", bench)
        assert figure in printed[bench], f"{bench} printed no {figure} at {corner}"
        low, high = printed[bench][figure]
        theirs = {"value": low, "lowest": low, "magnitude": abs(low)}[reading]
        if reading == "value":
            assert low == high, f"{bench} printed {figure} more than once at {corner}"
        print(f"{corner} {name}: sizer {ours[name]:.6g}, {bench} {theirs:g}")
        assert near(ours[name], theirs), name


def test_near_limits():
    assert near(100.4, 100.0) and near(99.6, 100.0) and near(1.04, 1.0)
    assert not near(100.6, 100.0) and not near(99.4, 100.0) and not near(1.06, 1.0)


# The tolerance, just inside and just past it on either side
def test_close_limits():
    assert close(100.09, 100.0) and close(99.91, 100.0)
    assert not close(100.11, 100.0) and not close(99.89, 100.0)
    assert close(0.509, 0.5) and close(0.491, 0.5)
    assert not close(0.511, 0.5) and not close(0.489, 0.5)

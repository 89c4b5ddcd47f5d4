# Sizer figures against signoff sim at the corners with their own passives

import re
from pathlib import Path

import pytest

from dhovel.sizer import engine, problem
from signoff_sim import printed

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/sizer_signoff.toml"
POINT = ROOT / "tests" / "cases" / "sizer_point" / "miller_ota.spice"

FIGURES = ("power_mw", "gain_db", "ubw_mhz", "pm_deg", "gm_db", "slew_vus")


def default_point():
    values = re.search(r"^\* default point: (.*)$", POINT.read_text(), re.M)[1]
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", values)}


def signoff_figures(corner):
    found = printed(CONFIG, "miller_ota", corner)
    assert set(found) == set(FIGURES), found
    return found


def within_print(ours, printed):
    """True when our value rounds to the printed one, allowing a little over half a unit of its last digit."""
    mantissa = printed.lower().split("e")[0]
    exponent = int(printed.lower().split("e")[1]) if "e" in printed.lower() else 0
    decimals = len(mantissa.split(".")[1]) if "." in mantissa else 0
    return abs(ours - float(printed)) <= 0.6 * 10.0 ** (exponent - decimals)


@pytest.fixture(scope="module")
def engine_figures(tmp_path_factory):
    sizing = problem.load(ROOT / "sizing" / "miller_ota.toml")
    corners = problem.load(ROOT / "tests" / "cases" / "sizer_toy" / "toy.toml").corners
    figures = {}
    for corner in corners:
        sizing.corners = [corner]
        evaluator = engine.Evaluator(sizing, engine.LocalBackend(1, tmp_path_factory.mktemp(corner.name)))
        (figures[corner.name],) = evaluator.evaluate_values([default_point()])
        assert figures[corner.name] is not None, evaluator.reasons
    return figures


# The passive corners move Cc, so the same point reads differently at ss_hot and ff_cold
def test_corners_differ(engine_figures):
    slow, fast = engine_figures["ss_hot"], engine_figures["ff_cold"]
    print("ss_hot", slow)
    print("ff_cold", fast)
    assert slow["ubw_mhz"] < fast["ubw_mhz"] * 0.95
    assert abs(slow["pm_deg"] - fast["pm_deg"]) > 5


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_engine_matches_signoff_sim(engine_figures, corner):
    theirs = signoff_figures(corner)
    ours = engine_figures[corner]
    for name in FIGURES:
        print(f"{corner} {name}: sizer {ours[name]:.8g}, signoff sim {theirs[name]}")
        assert within_print(ours[name], theirs[name]), name


# The comparison itself must catch a difference in the last printed digit
def test_within_print_limits():
    assert within_print(25.4934, "25.493") and within_print(25.4925, "25.493")
    assert not within_print(25.4939, "25.493") and not within_print(25.4920, "25.493")
    assert within_print(1.23456e-5, "1.2346e-05") and not within_print(1.2348e-5, "1.2346e-05")


# With typical passives in place of the corner's own, the comparison must fail, as R16 found
def test_typical_passives_would_be_caught(tmp_path):
    import dataclasses

    sizing = problem.load(ROOT / "sizing" / "miller_ota.toml")
    slow = next(corner for corner in problem.load(ROOT / "tests" / "cases" / "sizer_toy" / "toy.toml").corners
                if corner.name == "ss_hot")
    sizing.corners = [dataclasses.replace(slow, res="typical", cap="typical")]
    (figures,) = engine.Evaluator(sizing, engine.LocalBackend(1, tmp_path)).evaluate_values([default_point()])
    theirs = signoff_figures("ss_hot")
    print(f"ss_hot with typical passives: ubw_mhz {figures['ubw_mhz']:.6g} against {theirs['ubw_mhz']}")
    assert not within_print(figures["ubw_mhz"], theirs["ubw_mhz"])

# Neuron OTA against its hand calculations at tt

import math

import pytest

from signoff_sim import figures as sim_figures

CONFIG = "tests/cases/ota_hand.toml"

# A hand figure within this factor of the simulated one; a factor of 2 in either direction is caught.
# Slew takes 1.4, because part of the tail current charges the capacitance on TAIL (see the deck).
FACTOR = 1.3
SLEW_FACTOR = 1.4

# Simulated figure, its hand figure, and whether both are in dB. The unity-gain frequency is taken from
# gm1/Cc with the second pole, because at 1 pF the second pole lies near it. Slew is the falling edge,
# which the tail current sets; the rise is slower (see the deck).
PAIRS = [
    ("gain_db", "gain_hand_db", True),
    ("ubw_mhz", "ubw_two_pole_hand_mhz", False),
    ("pole2_mhz", "pole2_hand_mhz", False),
    ("fall_vus", "slew_tail_hand_vus", False),
]
FACTORS = {"fall_vus": SLEW_FACTOR}


def agrees(simulated, hand, decibels=False, factor=FACTOR):
    """True when the two lie within the factor of each other, read as magnitudes for decibels."""
    if decibels:
        return abs(simulated - hand) <= 20 * math.log10(factor)
    if simulated <= 0 or hand <= 0:
        return False
    return 1 / factor <= simulated / hand <= factor


@pytest.fixture(scope="module")
def figures():
    print("signoff sim ota_hand at tt on the schematic")
    return {name: low for name, (low, _) in sim_figures(CONFIG, "ota_hand", "tt", ("miller_ota", "bias")).items()}


@pytest.mark.parametrize("simulated, hand, decibels", PAIRS)
def test_hand_figure_agrees(figures, simulated, hand, decibels):
    for name in (simulated, hand):
        assert name in figures, f"ota_hand printed no {name}"
    print(f"{simulated} {figures[simulated]:.4g} against {hand} {figures[hand]:.4g}")
    assert agrees(figures[simulated], figures[hand], decibels, FACTORS.get(simulated, FACTOR))


# The comparison itself, just inside and just past the factor in both directions
def test_agrees_limits():
    assert agrees(1.29, 1.0) and agrees(1.0, 1.29) and agrees(0.77, 1.0)
    assert not agrees(1.31, 1.0) and not agrees(1.0, 1.31) and not agrees(2.0, 1.0) and not agrees(0.5, 1.0)
    assert agrees(82.2, 80.0, decibels=True) and agrees(80.0, 82.2, decibels=True)
    assert not agrees(82.4, 80.0, decibels=True) and not agrees(80.0, 82.4, decibels=True)
    assert not agrees(-1.0, 1.0) and not agrees(1.0, 0.0)
    assert agrees(0.72, 1.0, factor=SLEW_FACTOR) and not agrees(0.7, 1.0, factor=SLEW_FACTOR)
    assert not agrees(2 * 0.72, 1.0, factor=SLEW_FACTOR) and not agrees(0.72 / 2, 1.0, factor=SLEW_FACTOR)

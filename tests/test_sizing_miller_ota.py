# Miller OTA sizing problem: template figures and default point

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dhovel.sizer import problem

ROOT = Path(__file__).resolve().parents[1]
TOML = ROOT / "sizing" / "miller_ota.toml"
TEMPLATE = ROOT / "sizing" / "miller_ota.sp"
POINT = ROOT / "tests" / "cases" / "sizer_point"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
FIGURES = ("power_mw", "gain_db", "ubw_mhz", "pm_deg", "gm_db", "slew_vus")
LOAD = 1e-12
SERVO_H = 1e9
SERVO_F = 1.0

# Ideal stand-in for the OTA: a wide first stage, a clamped transconductor into the load, an optional third pole
STAND_IN = """
.subckt miller_ota vdd vss inp inn out ibias
G1 vss first inp inn {gm1}
R1 first vss {r1}
C1 first vss {c1}
E3 buffer vss first vss 1
R3 buffer third 1k
C3 third vss {c3}
B2 vss out I = min({rise}, max(-{fall}, {gm2} * v(third)))
R2 out vss {r2}
Rbias vdd ibias 1meg
.ends
"""
NOMINAL = {"gm1": 1e-3, "r1": 1e5, "c1": 15.9e-15, "c3": 1e-18, "gm2": 3e-6, "r2": 1e9, "rise": 20e-6, "fall": 20e-6}


def run_ngspice(deck, folder):
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    path = folder / "run.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=300)
    return result.stdout + result.stderr


def printed(log):
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)", log, re.M)
        if match:
            found[name] = float(match.group(1))
    return found


def stand_in_deck(**values):
    values = {**NOMINAL, **values}
    subckt = STAND_IN
    for name, value in values.items():
        subckt = subckt.replace("{" + name + "}", f"{value:.6g}")
    text = TEMPLATE.read_text()
    body = text.split("\n", 1)[1]
    body = re.sub(r"^\.subckt miller_ota\b.*?^\.ends\n", subckt, body, flags=re.M | re.S)
    return "stand-in OTA\n.param vdd=3.3\n" + body


def stand_in_response(frequency, **values):
    """Open-loop response of the stand-in, with the servo's inductor loading the output."""
    values = {**NOMINAL, **values}
    s = 2j * math.pi * frequency
    first = values["gm1"] * values["r1"] / (1 + s * values["r1"] * values["c1"])
    third = 1 / (1 + s * 1e3 * values["c3"])
    servo = s * SERVO_H + 1 / (s * SERVO_F)
    second = values["gm2"] / (1 / values["r2"] + s * LOAD + 1 / servo)
    return first * third * second


def stand_in_figures(**values):
    """Gain, unity-gain frequency, phase margin and gain margin of the stand-in, from its transfer function."""
    frequency = np.logspace(0, 11, 200001)
    response = stand_in_response(frequency, **values)
    gain = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    unity = np.argmax(gain < 0)
    figures = {"gain_db": gain[0], "ubw_mhz": frequency[unity] / 1e6, "pm_deg": 180 + phase[unity]}
    crossing = np.flatnonzero(phase <= -180)
    crossing = crossing[frequency[crossing] <= 1e9]
    if len(crossing):
        figures["gm_db"] = -gain[crossing[0]]
    else:
        figures["gm_db"] = -20 * math.log10(abs(stand_in_response(1e9, **values)))
    return figures


def kit_header():
    """The kit's tt section written out as includes, which loads faster than .lib and gives the same models."""
    text = (KIT / "sky130.lib.spice").read_text()
    section = re.search(r"^\.lib tt\n(.*?)^\.endl tt", text, re.S | re.M).group(1)
    lines = [re.sub(r"^\.include (\S+)", rf".include {KIT}/\1", line) for line in section.splitlines()]
    return "\n".join(lines) + "\n.temp 27\n.param vdd=3.3\n"


# problem file

def test_problem_file_loads_with_thirteen_parameters_and_six_figures():
    loaded = problem.load(TOML)
    print("parameters:", [parameter.name for parameter in loaded.parameters])
    assert loaded.size == 13
    assert [figure.name for figure in loaded.figures] == list(FIGURES)
    assert [corner.name for corner in loaded.corners] == ["tt"]


def test_template_control_block_leaves_the_engine_its_own_commands():
    block = re.search(r"^\.control\n(.*?)^\.endc", TEMPLATE.read_text(), re.S | re.M).group(1)
    commands = {line.split()[0] for line in block.splitlines() if line.strip() and not line.startswith("*")}
    print("commands:", sorted(commands))
    assert not commands & {"quit", "exit", "set", "write", "plot", "destroy", "alterparam", "reset"}
    assert commands & {"op"} and commands & {"ac"} and commands & {"tran"}


# figures on the stand-in

def test_two_poles_give_the_figures_of_the_transfer_function(tmp_path):
    log = run_ngspice(stand_in_deck(), tmp_path)
    found, expected = printed(log), stand_in_figures()
    print("printed:", found)
    print("expected:", expected)
    assert found["gain_db"] == pytest.approx(expected["gain_db"], abs=0.05)
    assert found["ubw_mhz"] == pytest.approx(expected["ubw_mhz"], rel=0.03)
    assert found["pm_deg"] == pytest.approx(expected["pm_deg"], abs=1.5)


def test_phase_that_never_reaches_minus_180_gives_the_gain_at_the_top(tmp_path):
    log = run_ngspice(stand_in_deck(), tmp_path)
    top = -20 * math.log10(abs(stand_in_response(1e9)))
    print("gm_db:", printed(log)["gm_db"], "minus gain at 1 GHz:", top)
    assert printed(log)["gm_db"] == pytest.approx(top, abs=0.05)


@pytest.mark.parametrize("third_pole_hz, inside", [(6.4e9, True), (15.6e9, False)])
def test_gain_margin_on_either_side_of_the_sweep_top(tmp_path, third_pole_hz, inside):
    c3 = 1 / (2 * math.pi * 1e3 * third_pole_hz)
    log = run_ngspice(stand_in_deck(c3=c3), tmp_path)
    found, expected = printed(log), stand_in_figures(c3=c3)
    frequency = np.logspace(8, 10, 20001)
    phase = np.degrees(np.unwrap(np.angle(stand_in_response(frequency, c3=c3))))
    crossing = frequency[np.argmax(phase <= -180)]
    print(f"third pole {third_pole_hz:.3g} Hz: crossing at {crossing:.3g} Hz, gm_db {found['gm_db']:.3f}, "
          f"expected {expected['gm_db']:.3f}")
    assert (crossing <= 1e9) == inside
    assert found["gm_db"] == pytest.approx(expected["gm_db"], abs=0.3)


@pytest.mark.parametrize("rise, fall", [(20e-6, 40e-6), (40e-6, 20e-6)])
def test_slew_is_the_slower_edge(tmp_path, rise, fall):
    log = run_ngspice(stand_in_deck(rise=rise, fall=fall), tmp_path)
    slower = min(rise, fall) / LOAD / 1e6
    print(f"rise {rise / LOAD / 1e6:g} V/us, fall {fall / LOAD / 1e6:g} V/us: slew_vus {printed(log)['slew_vus']:.3f}")
    assert printed(log)["slew_vus"] == pytest.approx(slower, rel=0.03)


def test_a_dead_output_reads_no_slew(tmp_path):
    log = run_ngspice(stand_in_deck(rise=1e-9), tmp_path)
    print("printed:", printed(log))
    assert printed(log)["slew_vus"] == pytest.approx(0, abs=0.01)
    assert "gain_db" in printed(log)


# The output must reach 90% (0.9 V) within the 400 ns after the step: 2.3 V/us does. At 2.2 V/us it ends
# at 1.88 V, 97.8% of the way from 1.0 to 1.9 V, and reads 2 V/us times that share.
@pytest.mark.parametrize("slew, reads", [(2.3, 2.3), (2.2, 1.956)])
def test_an_edge_either_side_of_the_window(tmp_path, slew, reads):
    log = run_ngspice(stand_in_deck(rise=slew * 1e-6, fall=20e-6), tmp_path)
    assert printed(log)["slew_vus"] == pytest.approx(reads, rel=0.03)


def test_gain_below_0_db_reads_no_bandwidth_and_no_margin(tmp_path):
    log = run_ngspice(stand_in_deck(gm1=1e-9), tmp_path)
    figures = printed(log)
    print("printed:", figures)
    assert figures["gain_db"] < 0
    assert figures["ubw_mhz"] == 0 and figures["pm_deg"] == 0


def test_power_counts_the_bias_branch(tmp_path):
    log = run_ngspice(stand_in_deck(), tmp_path)
    bias_mw = 3.3 * 1e-6 * 1e3
    print("power_mw:", printed(log)["power_mw"], "bias branch alone:", bias_mw)
    assert printed(log)["power_mw"] == pytest.approx(bias_mw, rel=1e-3)


# default point on the kit

def test_default_point_meets_the_specification_at_tt(tmp_path):
    deck = "miller_ota at tt\n" + kit_header() + TEMPLATE.read_text().split("\n", 1)[1]
    found = printed(run_ngspice(deck, tmp_path))
    print("default point at tt:", found)
    loaded = problem.load(TOML)
    assert set(found) == set(FIGURES)
    assert loaded.distance(found) == 0


# generated subcircuit

def test_generated_point_is_up_to_date(tmp_path):
    sys.path.insert(0, str(POINT))
    import make_point
    output = tmp_path / "miller_ota.spice"
    make_point.main(TOML, output)
    assert output.read_text() == (POINT / "miller_ota.spice").read_text()
    assert "{" not in output.read_text()


def test_generator_refuses_a_template_without_a_default(tmp_path):
    text = TEMPLATE.read_text().replace(" rz=5.25", "")
    (tmp_path / "miller_ota.sp").write_text(text)
    (tmp_path / "miller_ota.toml").write_text(TOML.read_text())
    result = subprocess.run([sys.executable, str(POINT / "make_point.py"), str(tmp_path / "miller_ota.toml"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "no default for rz" in result.stderr
    assert not (tmp_path / "out.spice").exists()

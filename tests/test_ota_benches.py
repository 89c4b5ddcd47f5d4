# Sign-off benches of the neuron OTA against a railed follower

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "tests" / "railed"
FOLLOWER = "xdut vdd 0 ref out out pbias 0 miller_ota"
RAILED = "xdut vdd 0 ref vdd out pbias 0 miller_ota"

CONFIG = """include = "signoff/lif_neuron.limits.toml"
name = "railed"

[library]
cells = ["miller_ota", "bias", "membrane"]
layout = ""
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "ota_psrr"
deck = "build/tests/railed/ota_psrr.sp"

[[bench]]
name = "ota_offset"
deck = "build/tests/railed/ota_offset.sp"
"""


def own_row(name):
    """The row of signoff/lif_neuron.toml with this name, as written there."""
    text = (ROOT / "signoff" / "lif_neuron.toml").read_text()
    match = re.search(rf'^\[\[spec\]\]\nname = "{name}"\n.*?(?=\n\n|\Z)', text, re.S | re.M)
    assert match, f"signoff/lif_neuron.toml has no row {name}"
    return match[0] + "\n"


# With the inverting input on VDD, the output rails; PSRR and every offset sample must then fail
def test_railed_follower_fails_psrr_and_offset():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    FOLDER.mkdir(parents=True, exist_ok=True)
    for bench in ("ota_psrr", "ota_offset"):
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert FOLLOWER in deck, f"benches/{bench}.sp no longer holds the line '{FOLLOWER}'"
        (FOLDER / f"{bench}.sp").write_text(deck.replace(FOLLOWER, RAILED))
    config = FOLDER / "railed.toml"
    config.write_text(CONFIG + "\n" + own_row("ota_offset_range"))

    print("signoff run on the railed follower, spec only")
    run = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "spec"], cwd=ROOT,
                         capture_output=True, text=True, timeout=900)
    print(run.stdout[-3000:])
    assert re.search(r"fail psrr/schematic: .*no line 'psrr_db = number' was printed", run.stdout)
    assert re.search(r"fail ota_offset_range/schematic: .*40 outside", run.stdout)
    assert "SIGNOFF FAIL" in run.stdout


LOOP_OTA = "xota vdd vss ref vsum x pbias vss miller_ota"
LOOP_CUT = "xota vdd vss ref vsum cut pbias vss miller_ota\nRcut cut vss 1meg\nRopen x vss 1meg"


# With the OTA's output cut from the probe, the loop gain never reaches 0 dB, and the bench must print no margin
def test_open_loop_prints_no_phase_margin():
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    FOLDER.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "ota_loop.sp").read_text()
    assert LOOP_OTA in deck, f"benches/ota_loop.sp no longer holds the line '{LOOP_OTA}'"
    (FOLDER / "ota_loop.sp").write_text(deck.replace(LOOP_OTA, LOOP_CUT))
    config = FOLDER / "open_loop.toml"
    config.write_text(CONFIG.replace('name = "railed"', 'name = "open_loop"')
                      .replace('name = "ota_psrr"\ndeck = "build/tests/railed/ota_psrr.sp"',
                               'name = "ota_loop"\ndeck = "build/tests/railed/ota_loop.sp"'))

    print("signoff sim ota_loop at tt with the OTA's output cut")
    run = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "ota_loop", "--corner", "tt", "--schematic"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(run.stdout[-2000:])
    line = re.search(r"^ota_loop tt: (.*)$", run.stdout, re.M)
    assert line, run.stdout + run.stderr
    assert "phase_margin_deg=" not in line[1]
    assert re.search(r"row phase_margin, not measured", run.stdout)

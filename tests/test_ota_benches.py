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

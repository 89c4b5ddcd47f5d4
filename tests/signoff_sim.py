# Figures that signoff sim prints for one bench at one corner

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(config, bench, corner, cells=()):
    """Each figure as signoff sim prints it on the schematics, a name printed twice as lowest..highest.

    signoff sim exits 1 when a row is missed, which is no reason to doubt its figures, so only a missing
    figures line or an ngspice error fails here.
    """
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    for cell in cells:
        if not (ROOT / "build" / "netlist" / f"{cell}.spice").exists():
            pytest.fail(f"build/netlist/{cell}.spice is missing; run make netlists")
    run = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner, "--schematic"], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    line = re.search(rf"^{bench} {corner}: (.*)$", run.stdout, re.M)
    assert line and "ngspice:" not in line[1], f"signoff sim printed no figures:\n{run.stdout}{run.stderr}"
    return dict(re.findall(rf"(\w+)=({NUMBER}(?:\.\.{NUMBER})?)", line[1]))


def figures(config, bench, corner, cells=()):
    """Each figure as (lowest, highest) of the values printed under its name."""
    result = {}
    for name, text in printed(config, bench, corner, cells).items():
        low, _, high = text.partition("..")
        result[name] = (float(low), float(high or low))
    return result

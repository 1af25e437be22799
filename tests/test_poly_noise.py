import math
import os
import re
import shutil
import subprocess

import pytest

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "poly_noise.sp")
BOLTZMANN = 1.380649e-23


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_poly_resistor_has_thermal_noise(tmp_path):
    # The noise bench relies on res_high_po being noisy in .noise; an ideal or
    # noiseless model would read zero here, a wrong one far from 4kTR.
    if shutil.which("ngspice") is None or not os.path.isdir(os.environ.get("PDK_ROOT", "/opt/pdk")):
        pytest.fail("ngspice or the SKY130 kit is missing")
    deck = open(DECK).read().replace("/opt/pdk", os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = tmp_path / "poly_noise.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = figures(run.stdout)
    assert "r_poly_ohm" in found and "vn_poly_nv" in found, run.stdout[-2000:]

    expected = math.sqrt(4 * BOLTZMANN * 300.15 * found["r_poly_ohm"]) * 1e9
    assert 1000 < found["r_poly_ohm"] < 5000
    assert found["vn_poly_nv"] == pytest.approx(expected, rel=0.05)

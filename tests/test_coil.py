# Tests of the coil model

import math
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
COIL = ROOT / "cells" / "coil_q8.spice"
SCRATCH = Path("/tmp/benchtests")
FREQUENCY = 868.3e6


def simulate(temperature, inductance, scale=1.0):
    """Impedance of one coil at f0 and its DC resistance, from ngspice."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    SCRATCH.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="coil_", dir=SCRATCH))
    deck = folder / "coil.sp"
    deck.write_text(f"""Coil at one temperature
.include "{COIL}"
.temp {temperature}
.param coil_dc_scale={scale}
xcoil a 0 coil_q8 l={inductance}
vtest a 0 dc 1 ac 1
.control
op
let r_dc = -1 / i(vtest)
print r_dc
ac lin 1 {FREQUENCY:.0f} {FREQUENCY:.0f}
let z = -1 / i(vtest)
let z_re = real(z)
let z_im = imag(z)
print z_re z_im
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    found = {}
    for line in result.stdout.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("r_dc", "z_re", "z_im"):
            found[words[0]] = float(words[2])
    if sorted(found) != ["r_dc", "z_im", "z_re"]:
        pytest.fail(f"ngspice printed {found}: {result.stdout[-400:]} {result.stderr[-400:]}")
    return found


@pytest.mark.parametrize("inductance, resistance", [(40e-9, 27.28), (20e-9, 13.64), (15e-9, 10.23)])
def test_q8_at_27c(inductance, resistance):
    print(f"{inductance * 1e9:.0f} nH at 27 C: Q 8 at 868.3 MHz, all of it DC resistance")
    found = simulate(27, inductance)
    reactance = 2 * math.pi * FREQUENCY * inductance
    assert found["r_dc"] == pytest.approx(resistance, abs=0.01)
    assert found["z_re"] == pytest.approx(found["r_dc"], rel=1e-6)
    assert found["z_im"] == pytest.approx(reactance, rel=1e-6)
    assert found["z_im"] / found["z_re"] == pytest.approx(8, rel=1e-4)


@pytest.mark.parametrize("temperature, factor", [(85, 1.200477), (-20, 0.833843)])
def test_temperature_coefficient(temperature, factor):
    print(f"40 nH at {temperature} C: the top metal's 3.5e-3 /K and -7.5e-7 /K^2 from 27 C")
    delta = temperature - 27
    assert 1 + 3.5e-3 * delta - 7.5e-7 * delta ** 2 == pytest.approx(factor, rel=1e-6)
    found = simulate(temperature, 40e-9)
    assert found["r_dc"] == pytest.approx(27.28 * factor, rel=1e-3)


def test_dc_scale():
    print("40 nH with its DC resistance 20 % up and 20 % down")
    low, high = simulate(27, 40e-9, 0.8), simulate(27, 40e-9, 1.2)
    assert (low["r_dc"], high["r_dc"]) == (pytest.approx(21.82, abs=0.01), pytest.approx(32.73, abs=0.01))

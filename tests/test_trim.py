# Tests of the bank code trim

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from hootgate import Failure, trim

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "bank"


def peaked(peak, height=18.0):
    """A gain table that falls by 0.5 dB for each code away from the peak."""
    return {code: height - 0.5 * abs(code - peak) for code in range(16)}


@pytest.mark.parametrize("peak", [7, 0, 15])
def test_pick_best(peak):
    print(f"peak at code {peak}")
    assert trim.pick_best(peaked(peak)) == peak


def test_pick_best_tie_goes_to_lower_code():
    print("codes 5 and 9 tie")
    gains = {code: 10.0 for code in range(16)} | {5: 17.0, 9: 17.0}
    assert trim.pick_best(gains) == 5
    gains = {code: 10.0 for code in range(16)} | {9: 17.0, 5: 17.0}
    assert trim.pick_best(gains) == 5


def test_pick_best_unequal_both_orders():
    print("best at one end, then at the other")
    rising = {code: 8.0 + 0.4 * code for code in range(16)}
    falling = {code: 8.0 + 0.4 * (15 - code) for code in range(16)}
    assert trim.pick_best(rising) == 15
    assert trim.pick_best(falling) == 0


def test_pick_best_needs_every_code():
    print("code 11 missing, then not a number")
    gains = peaked(7)
    del gains[11]
    with pytest.raises(Failure, match="not for each"):
        trim.pick_best(gains)
    with pytest.raises(Failure, match="finite"):
        trim.pick_best(peaked(7) | {11: math.nan})


def test_trim_loss():
    print("loss at the committed code")
    gains = peaked(7)
    assert trim.trim_loss(gains, 7, 10) == pytest.approx(1.5)
    assert trim.trim_loss(gains, 7, 4) == pytest.approx(1.5)
    assert trim.trim_loss(gains, 7, 7) == 0.0
    assert trim.trim_loss(gains, 7, 15) == pytest.approx(4.0)


def test_bits():
    print("bit order")
    assert trim.bits(8) == {"code3": 1, "code2": 0, "code1": 0, "code0": 0}
    assert trim.bits(1) == {"code3": 0, "code2": 0, "code1": 0, "code0": 1}
    assert trim.bits(10) == {"code3": 1, "code2": 0, "code1": 1, "code0": 0}


def test_read_code():
    print("committed code")
    assert trim.read_code(CASES / "good.inc") == 10
    assert trim.read_code(ROOT / "benches" / "bank_code.inc") in range(16)


def test_read_codes():
    print("committed code of each band")
    assert trim.read_codes(CASES / "good_bands.inc") == {"868": 10, "783": 13, "915": 3}
    codes = trim.read_codes(ROOT / "benches" / "bank_code.inc")
    assert sorted(codes) == ["783", "868", "915"]
    assert codes["783"] > codes["868"] > codes["915"]


def test_read_codes_needs_every_band():
    print("bank include with the 868.3 MHz band alone")
    with pytest.raises(Failure, match="does not set code3_783"):
        trim.read_codes(CASES / "good.inc")
    with pytest.raises(Failure, match="no code bit"):
        trim.read_codes(CASES / "stray_band.inc")


@pytest.mark.parametrize("case, words", [
    ("garbled_value.inc", "not 0 or 1"),
    ("missing_bit.inc", "does not set code1"),
    ("twice.inc", "twice"),
    ("stray_line.inc", "line 3"),
    ("absent.inc", "no bank code"),
])
def test_read_code_fails(case, words):
    print(f"bank include {case}")
    with pytest.raises(Failure, match=words):
        trim.read_code(CASES / case)


def test_write_codes(tmp_path):
    print("rewrite and read back")
    path = tmp_path / "bank_code.inc"
    for codes in ({"868": 6, "783": 12, "915": 2}, {"868": 9, "783": 14, "915": 4}):
        trim.write_codes(path, codes)
        assert trim.read_codes(path) == codes
        assert trim.read_code(path) == codes["868"]
    assert path.read_text().splitlines()[0] == trim.TITLE


def test_control_lines():
    print("sweep block")
    lines = trim.control_lines(["meas ac gain_db find gain at=868.3meg"])
    assert lines.count("reset") == 16
    assert lines.count("meas ac gain_db find gain at=868.3meg") == 16
    assert lines.count("ac lin 3 7.82e+08 7.84e+08") == 16
    assert lines.count("ac lin 3 9.14e+08 9.16e+08") == 16
    assert lines.count("meas ac gain_783_db find gain at=7.83e+08") == 16
    assert lines.count("meas ac gain_915_db find gain at=9.15e+08") == 16
    fifth = lines[5 * 12:5 * 12 + 4]
    assert fifth == ["alterparam code3 = 0", "alterparam code2 = 1", "alterparam code1 = 0", "alterparam code0 = 1"]


def run_command(*arguments, **environ):
    return subprocess.run([sys.executable, "-m", "hootgate.trim", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120, env=dict(os.environ) | environ)


def test_command_garbled_bank_fails(tmp_path):
    print("command with a garbled bank include")
    done = run_command("--header", tmp_path / "h", "--netlist", tmp_path / "n", "--dir", tmp_path,
                       "--bank", CASES / "garbled_value.inc")
    assert done.returncode != 0 and not done.stdout
    assert "not 0 or 1" in done.stderr


def test_command_other_corner_fails(tmp_path):
    print("command at ss")
    done = run_command("--header", tmp_path / "h", "--netlist", tmp_path / "n", "--dir", tmp_path, SIGNOFF_PROCESS="ss")
    assert done.returncode != 0 and not done.stdout


def test_command_needs_header(tmp_path):
    print("command without a header")
    environ = {name: "" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    done = run_command(**environ)
    assert done.returncode != 0 and "header" in done.stderr

# Tests of the IIP3 post script

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

PIN_DBM = -35.0
AMPLITUDE = 0.01
LINEAR_GAIN = 5.0
STEP = 25e-12


def cubic_for(iip3_amplitude, sign=1):
    return sign * 4 / 3 * LINEAR_GAIN / iip3_amplitude ** 2


def write_record(path, cubic, extra_low=0.0, extra_high=0.0, end=1.5e-6, first=866e6, second=871e6,
                 amplitude=AMPLITUDE):
    # Two equal tones through y = a1 x + a3 x^3, with optional extra tones on the IM3 products
    times = np.arange(round(end / STEP) + 1) * STEP
    tones = amplitude * (np.cos(2 * np.pi * first * times) + np.cos(2 * np.pi * second * times))
    output = 0.75 + LINEAR_GAIN * tones + cubic * tones ** 3
    output += extra_low * np.cos(2 * np.pi * (2 * first - second) * times)
    output += extra_high * np.cos(2 * np.pi * (2 * second - first) * times)
    with open(path, "w") as stream:
        stream.write(" time            v(out)         \n")
        np.savetxt(stream, np.column_stack([times, output]), fmt="% .8e")
    return path


def expected_dbm(iip3_amplitude):
    return PIN_DBM + 20 * math.log10(iip3_amplitude / AMPLITUDE)


def run(*arguments):
    done = subprocess.run([sys.executable, "-m", "hootgate.iip3", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    print(done.stderr, file=sys.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def measure(path, *arguments):
    done, figures = run("--file", path, *arguments)
    assert done.returncode == 0, done.stderr
    return figures


@pytest.mark.parametrize("sign", [1, -1])
def test_known_cubic(tmp_path, sign):
    print(f"cubic with a3 sign {sign:+d}")
    figures = measure(write_record(tmp_path / "iip3.txt", cubic_for(10 * AMPLITUDE, sign)))
    assert abs(figures["iip3_dbm"] - expected_dbm(10 * AMPLITUDE)) < 0.5
    assert abs(figures["im3_low_dbc"] - figures["im3_high_dbc"]) < 0.01
    assert abs(figures["im3_low_dbc"] - 2 * (PIN_DBM - figures["iip3_dbm"])) < 0.01


def test_double_cubic_moves_by_3_db(tmp_path):
    print("a3 doubled")
    nominal = measure(write_record(tmp_path / "nominal.txt", cubic_for(10 * AMPLITUDE)))["iip3_dbm"]
    doubled = measure(write_record(tmp_path / "doubled.txt", 2 * cubic_for(10 * AMPLITUDE)))["iip3_dbm"]
    assert abs(doubled - expected_dbm(10 * AMPLITUDE / math.sqrt(2))) < 0.5
    assert abs(doubled - expected_dbm(10 * AMPLITUDE)) > 1.0
    assert abs(nominal - doubled - 3.01) < 0.2


def test_pin_follows_option(tmp_path):
    print("input power option")
    path = write_record(tmp_path / "iip3.txt", cubic_for(10 * AMPLITUDE))
    shifted = measure(path, "--pin-dbm", -30)["iip3_dbm"]
    assert abs(shifted - expected_dbm(10 * AMPLITUDE) - 5) < 0.5


def test_tones_in_both_orders(tmp_path):
    print("tones swapped")
    path = write_record(tmp_path / "iip3.txt", cubic_for(10 * AMPLITUDE), extra_high=1e-6)
    forward = measure(path)
    backward = measure(path, "--f1", 871e6, "--f2", 866e6)
    for name in ("iip3_dbm", "im3_low_dbc", "im3_high_dbc"):
        assert forward[name] == pytest.approx(backward[name], abs=1e-3)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_worse_side_is_reported(tmp_path, worse):
    print(f"larger IM3 on the {worse} side")
    cubic = cubic_for(10 * AMPLITUDE)
    product = 3 / 4 * cubic * AMPLITUDE ** 3
    extra = {"extra_low" if worse == "low" else "extra_high": product}
    figures = measure(write_record(tmp_path / "iip3.txt", cubic, **extra))

    # Doubling one product raises it by 6 dB and lowers that side's IIP3 by 3 dB
    other = "high" if worse == "low" else "low"
    assert figures[f"im3_{worse}_dbc"] - figures[f"im3_{other}_dbc"] == pytest.approx(6.02, abs=0.05)
    assert abs(figures["iip3_dbm"] - (expected_dbm(10 * AMPLITUDE) - 3.01)) < 0.5
    assert figures["iip3_dbm"] == pytest.approx(PIN_DBM - figures[f"im3_{worse}_dbc"] / 2, abs=1e-3)


def test_missing_file_fails(tmp_path):
    print("missing record")
    done, figures = run("--file", tmp_path / "absent.txt")
    assert done.returncode != 0 and not figures
    assert "no record" in done.stderr


def test_missing_folder_fails(tmp_path):
    print("no file and no SIGNOFF_DIR")
    done = subprocess.run([sys.executable, "-m", "hootgate.iip3"], cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and not done.stdout


def test_garbled_line_fails():
    print("garbled line")
    done, figures = run("--file", CASES / "iip3_garbled.txt", "--start", 0, "--length", 5e-10)
    assert done.returncode != 0 and not figures
    assert "line 5" in done.stderr


def test_short_record_fails():
    print("short hand record")
    done, figures = run("--file", CASES / "iip3_short.txt", "--start", 5e-10, "--length", 1e-9)
    assert done.returncode != 0 and not figures
    assert "short" in done.stderr


def test_truncated_record_fails(tmp_path):
    print("record that stops at 1.2 us")
    done, figures = run("--file", write_record(tmp_path / "iip3.txt", cubic_for(10 * AMPLITUDE), end=1.2e-6))
    assert done.returncode != 0 and not figures
    assert "short" in done.stderr


def test_uneven_step_fails(tmp_path):
    print("uneven step")
    path = write_record(tmp_path / "iip3.txt", cubic_for(10 * AMPLITUDE))
    lines = path.read_text().splitlines()
    time, value = lines[3000].split()
    lines[3000] = f" {float(time) + 0.3 * STEP:.8e}  {value}"
    path.write_text("\n".join(lines) + "\n")
    done, figures = run("--file", path)
    assert done.returncode != 0 and not figures
    assert "not uniform" in done.stderr


def test_linear_record_fails(tmp_path):
    print("no IM3 at all")
    done, figures = run("--file", write_record(tmp_path / "iip3.txt", 0.0))
    assert done.returncode != 0 and not figures
    assert "no IM3" in done.stderr


# Second tone level
def level_pair(tmp_path, cubic, floor=0.0):
    # Records 3 dB apart, each with the same fixed product added on both IM3 frequencies
    lower = write_record(tmp_path / "lower.txt", cubic, extra_low=floor, extra_high=floor)
    upper = write_record(tmp_path / "upper.txt", cubic, extra_low=floor, extra_high=floor,
                         amplitude=AMPLITUDE * math.sqrt(2))
    return lower, upper


def test_cubic_holds_between_levels(tmp_path):
    print("pure cubic at two levels 3 dB apart")
    lower, upper = level_pair(tmp_path, cubic_for(30 * AMPLITUDE))
    figures = measure(lower, "--second-file", upper, "--second-pin-dbm", PIN_DBM + 3)
    assert abs(figures["iip3_dbm"] - expected_dbm(30 * AMPLITUDE)) < 0.1
    assert abs(figures["iip3_second_dbm"] - expected_dbm(30 * AMPLITUDE)) < 0.1
    assert figures["level_change_db"] < 0.05


def test_fixed_product_moves_between_levels(tmp_path):
    print("fixed product, as integration error, at two levels 3 dB apart")
    product = 3 / 4 * cubic_for(30 * AMPLITUDE) * AMPLITUDE ** 3
    lower, upper = level_pair(tmp_path, 0.0, floor=product)
    figures = measure(lower, "--second-file", upper, "--second-pin-dbm", PIN_DBM + 3)

    # A product that stays put sits 3 dB lower against the tones, so IIP3 rises by 4.5 dB
    assert figures["level_change_db"] == pytest.approx(4.5, abs=0.05)
    assert figures["iip3_second_dbm"] > figures["iip3_dbm"]


def test_levels_in_both_orders(tmp_path):
    print("second level below the first")
    product = 3 / 4 * cubic_for(30 * AMPLITUDE) * AMPLITUDE ** 3
    lower, upper = level_pair(tmp_path, cubic_for(30 * AMPLITUDE), floor=product)
    rising = measure(lower, "--second-file", upper, "--second-pin-dbm", PIN_DBM + 3)
    falling = measure(upper, "--pin-dbm", PIN_DBM + 3, "--second-file", lower, "--second-pin-dbm", PIN_DBM)
    assert rising["level_change_db"] > 0.5
    assert falling["level_change_db"] == pytest.approx(rising["level_change_db"], abs=1e-3)
    assert falling["iip3_dbm"] == pytest.approx(rising["iip3_second_dbm"], abs=1e-3)


@pytest.mark.parametrize("second, message", [("absent.txt", "no record"), ("garbled", "line 5")])
def test_bad_second_record_fails(tmp_path, second, message):
    print(f"second record {second}")
    path = write_record(tmp_path / "iip3.txt", cubic_for(10 * AMPLITUDE))
    record = CASES / "iip3_garbled.txt" if second == "garbled" else tmp_path / second
    done, figures = run("--file", path, "--second-file", record, "--second-pin-dbm", PIN_DBM + 3)
    assert done.returncode != 0 and not figures
    assert message in done.stderr


def test_same_level_twice_fails(tmp_path):
    print("second record at the first level")
    path = write_record(tmp_path / "iip3.txt", cubic_for(10 * AMPLITUDE))
    done, figures = run("--file", path, "--second-file", path, "--second-pin-dbm", PIN_DBM)
    assert done.returncode != 0 and not figures
    assert "tone level" in done.stderr


def test_second_file_without_level_fails(tmp_path):
    print("second record with no level")
    path = write_record(tmp_path / "iip3.txt", cubic_for(10 * AMPLITUDE))
    done, figures = run("--file", path, "--second-file", path)
    assert done.returncode != 0 and not figures

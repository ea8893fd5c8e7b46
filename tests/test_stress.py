# Tests of the diffusion stress netlist rewrite

import os
import subprocess
import sys
from pathlib import Path

import pytest

from hootgate import Failure, stress

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "stress"


def test_rewrite_known_answer():
    print("three devices in two leaves, one of them split over two lines with drain and source swapped")
    devices, _ = stress.read_geometry(CASES / "geometry.toml")
    text, replaced = stress.rewrite((CASES / "leaves.spice").read_text(), devices)
    assert replaced == {"P": 2, "Q": 1, "K": 1}
    assert text == (CASES / "expected.spice").read_text()


def test_missing_device_fails():
    print("a device whose channel is on no line")
    devices, _ = stress.read_geometry(CASES / "missing.toml")
    with pytest.raises(Failure, match="no device Q in pair"):
        stress.rewrite((CASES / "leaves.spice").read_text(), devices)


def test_missing_cell_fails():
    print("a device in a leaf that the netlist does not hold")
    devices, _ = stress.read_geometry(CASES / "geometry.toml")
    text = (CASES / "leaves.spice").read_text().split(".subckt sink")[0]
    with pytest.raises(Failure, match="no subcircuit sink"):
        stress.rewrite(text, devices)


def test_finger_count_fails():
    print("the table counts one finger more than the netlist holds")
    devices, _ = stress.read_geometry(CASES / "fingers.toml")
    with pytest.raises(Failure, match="P has 4 fingers"):
        stress.rewrite((CASES / "leaves.spice").read_text(), devices)


def test_inverse_distance():
    print("mean inverse distance of four fingers and of one")
    devices, _ = stress.read_geometry(CASES / "geometry.toml")
    four = devices["P"]
    assert four.inverse(four.sa) == pytest.approx(0.461923, rel=1e-5)
    assert devices["Q"].inverse(3.0) == pytest.approx(1 / 3.5)


def test_settings():
    print("a distance replaced from the command line, then two bad settings")
    devices, _ = stress.read_geometry(CASES / "geometry.toml")
    changed = stress.apply_settings(devices, ["P.sa=0.8", "P.sb=1.3"])
    assert (changed["P"].sa, changed["P"].sb, changed["P"].sd) == (0.8, 1.3, 0.33)
    assert devices["P"].sa == 1.5
    with pytest.raises(Failure, match="which the geometry table does not hold"):
        stress.apply_settings(devices, ["R.sa=0.8"])
    with pytest.raises(Failure, match="is not NAME"):
        stress.apply_settings(devices, ["P.w=8"])


def test_corner_parameters_restated(tmp_path):
    print("the corner's value of a parameter that the bench also sets comes after the bench's own")
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.6\n.param source_dc=0.0 spare=3\n")
    circuit = ["rgen gen 0 {source_dc ? 1m : 1t}", ".param source_dc=1", ".param coil_dc_scale=1"]
    assert stress.restated(header, circuit) == [".param source_dc=0.0"]
    assert stress.restated(header, ["r1 a 0 1"]) == []


def test_project_table():
    print("the project's table, and the matched pairs within 10 % of their references")
    devices, pairs = stress.read_geometry(ROOT / "benches" / "stress" / "geometry.toml")
    assert set(devices) == {"M1", "M1C", "MR", "MN_C", "MRC", "MN_CC", "MB", "M_SK"}
    for name, reference in pairs.items():
        for key in ("sa", "sb"):
            ratio = devices[name].inverse(getattr(devices[name], key)) / devices[reference].inverse(
                getattr(devices[reference], key))
            print(f"{name} against {reference}, {key}: {ratio:.3f}")
            assert ratio == pytest.approx(1.0, abs=0.1)


def test_command_exits_non_zero_on_missing_device(tmp_path):
    print("the command with a missing device, before any simulation")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "hootgate.stress", "--geometry", str(CASES / "missing.toml"),
                           "--netlist", str(CASES / "leaves.spice"), "--header", str(header), "--dir", str(tmp_path)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert "no device Q in pair" in done.stderr
    assert "m1_stress_ma" not in done.stdout

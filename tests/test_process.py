# Tests of the process draw

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hootgate import Failure, process, yield_sample

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
KIT = CASES / "kit"

VTH_N = "sw_vth0_sky130_fd_pr__nfet_01v8"
VTH_P = "sw_vth0_sky130_fd_pr__pfet_01v8"
ZERO = dict.fromkeys(process.VARIABLES, 0.0)


@pytest.fixture(scope="module")
def kit():
    return process.read_kit(KIT)


def test_same_seed_same_draw():
    print("seed 1234 twice")
    assert process.draw(1234) == process.draw(1234)
    assert process.draw("1234") == process.draw(1234)


def test_other_seed_other_draw():
    print("seeds 1234 and 1235")
    first, second = process.draw(1234), process.draw(1235)
    assert all(first[name] != second[name] for name in process.VARIABLES)


def test_draw_order_is_fixed():
    print("order of the variables")
    expected = np.random.default_rng(42).standard_normal(4)
    assert list(process.draw(42)) == ["fet_common", "fet_skew", "cap_mim", "res"]
    assert list(process.draw(42).values()) == pytest.approx(list(expected), abs=0)


def test_draw_scale():
    print("2000 seeds")
    samples = np.array([list(process.draw(seed).values()) for seed in range(1, 2001)])
    assert np.abs(samples.std(axis=0) - 1).max() < 0.06
    assert np.abs(samples.mean(axis=0)).max() < 0.08
    correlation = np.corrcoef(samples.T) - np.eye(4)
    assert np.abs(correlation).max() < 0.08


@pytest.mark.parametrize("seed", ["", "12a", "-3"])
def test_bad_seed_fails(seed):
    print(f"seed {seed!r}")
    with pytest.raises(Failure):
        process.draw(seed)


def test_nominal_at_zero(kit):
    print("zero sigma")
    values = process.values(ZERO, kit)
    assert values[VTH_N] == 0.0
    assert values["sw_sky130_fd_pr__res_high_po_rs"] == 325.0
    assert values["sw_tox_lv_corner"] == 4.148e-09


@pytest.mark.parametrize("sigmas, vth_n, vth_p, polycd", [
    (-3, 0.015, -0.01, 5.5e-09),
    (3, -0.02, 0.012, -5e-09),
    (-1.5, 0.0075, -0.005, 2.75e-09),
    (1.5, -0.01, 0.006, -2.5e-09),
])
def test_common_reaches_ss_and_ff(kit, sigmas, vth_n, vth_p, polycd):
    print(f"fet_common at {sigmas:+} sigma")
    values = process.values(ZERO | {"fet_common": sigmas}, kit)
    assert values[VTH_N] == pytest.approx(vth_n, rel=1e-12)
    assert values[VTH_P] == pytest.approx(vth_p, rel=1e-12)
    assert values["sw_polycd"] == pytest.approx(polycd, rel=1e-12)


@pytest.mark.parametrize("sigmas, vth_n, vth_p", [(-3, -0.027, -0.037), (3, 0.03, 0.037)])
def test_skew_reaches_sf_and_fs(kit, sigmas, vth_n, vth_p):
    print(f"fet_skew at {sigmas:+} sigma")
    values = process.values(ZERO | {"fet_skew": sigmas}, kit)
    assert values[VTH_N] == pytest.approx(vth_n, rel=1e-12)
    assert values[VTH_P] == pytest.approx(vth_p, rel=1e-12)
    assert values["sw_polycd"] == 0.0


def test_common_and_skew_add(kit):
    print("fet_common -3 with fet_skew +3")
    values = process.values(ZERO | {"fet_common": -3, "fet_skew": 3}, kit)
    assert values[VTH_N] == pytest.approx(0.015 + 0.03, rel=1e-12)


@pytest.mark.parametrize("sigmas, capacitance, sheet", [(3, 2.23e-15, 370.0), (-3, 1.78e-15, 277.0)])
def test_passives_reach_high_and_low(kit, sigmas, capacitance, sheet):
    print(f"cap_mim and res at {sigmas:+} sigma")
    values = process.values(ZERO | {"cap_mim": sigmas, "res": sigmas}, kit)
    assert values["sw_cap_mim_ca"] == pytest.approx(capacitance, rel=1e-12)
    assert values["sw_sky130_fd_pr__res_high_po_rs"] == pytest.approx(sheet, rel=1e-12)
    assert values[VTH_N] == 0.0


def test_passives_are_independent(kit):
    print("cap_mim alone")
    values = process.values(ZERO | {"cap_mim": 3}, kit)
    assert values["sw_sky130_fd_pr__res_high_po_rs"] == 325.0
    assert values["sw_cap_mim_dw"] == pytest.approx(2.45e-07, rel=1e-12)


def test_lines(kit):
    print("param lines")
    lines = process.param_lines(ZERO | {"fet_common": 3}, kit)
    assert f".param {VTH_N}=-0.02" in lines
    assert ".param sw_polycd={-5e-09} + 0*AGAUSS(0,1,1)" in lines
    assert lines[-1] == ".param MC_PR_SWITCH=0"
    assert len(lines) == len(kit.nominal) + 1


def real_kit_value(section, name):
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous"
    text = (folder / f"parameters_fet_{section}.spice").read_text()
    base, delta = re.search(rf"^\.param {name} = \{{(\S+?)\+corner_factor\*(\S+?)\}}", text, re.M).groups()
    return float(base) + float(delta)


@pytest.mark.parametrize("sigmas, section", [(-3, "ss"), (3, "ff")])
def test_real_kit_offsets(sigmas, section):
    print(f"installed kit, fet_common at {sigmas:+} sigma against {section}")
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the installed kit"
    values = process.values(ZERO | {"fet_common": sigmas}, process.read_kit())
    for name in (VTH_N, VTH_P, "sw_polycd", "sw_tox_lv_corner"):
        assert values[name] == pytest.approx(real_kit_value(section, name), rel=1e-12, abs=1e-18)
    assert values[VTH_N] != 0.0


def broken_kit(tmp_path):
    copy = tmp_path / "kit"
    shutil.copytree(KIT, copy)
    return copy


def test_missing_file_fails(tmp_path):
    print("kit without its ss fet file")
    copy = broken_kit(tmp_path)
    (copy / "continuous/parameters_fet_ss.spice").unlink()
    with pytest.raises(Failure, match="no parameter file"):
        process.read_kit(copy)


def test_missing_library_fails(tmp_path):
    print("kit without its library")
    copy = broken_kit(tmp_path)
    (copy / "sky130.lib.spice").unlink()
    with pytest.raises(Failure, match="no model library"):
        process.read_kit(copy)


def test_garbled_line_fails(tmp_path):
    print("garbled parameter line")
    copy = broken_kit(tmp_path)
    path = copy / "continuous/parameters_res_high.spice"
    path.write_text(path.read_text().replace("{325.0+corner_factor*45.0}", "{325.0+corner_fac*45.0}"))
    with pytest.raises(Failure, match="line 2"):
        process.read_kit(copy)


def test_missing_parameter_fails(tmp_path):
    print("kit without the nfet threshold")
    copy = broken_kit(tmp_path)
    for path in (copy / "continuous").glob("parameters_fet_*.spice"):
        path.write_text("".join(line for line in path.read_text().splitlines(True) if "nfet_01v8" not in line))
    with pytest.raises(Failure, match="sw_vth0_sky130_fd_pr__nfet_01v8"):
        process.read_kit(copy)


def test_unmoved_parameter_fails(tmp_path):
    print("kit whose corners leave the MIM capacitance alone")
    copy = broken_kit(tmp_path)
    for corner in ("high", "low"):
        shutil.copy(copy / "continuous/parameters_cap_nom.spice", copy / f"continuous/parameters_cap_{corner}.spice")
    with pytest.raises(Failure, match="no corner of the kit moves sw_cap_mim_ca"):
        process.read_kit(copy)


def test_missing_section_fails(tmp_path):
    print("kit without section fs")
    copy = broken_kit(tmp_path)
    library = copy / "sky130.lib.spice"
    library.write_text(library.read_text().replace(".lib fs", ".lib fx"))
    with pytest.raises(Failure, match="no section fs"):
        process.read_kit(copy)


def test_no_kit_root_fails():
    print("PDK_ROOT unset")
    with pytest.raises(Failure, match="PDK_ROOT"):
        process.kit_folder({})


def test_command(tmp_path):
    print("command on the stand-in kit, then on a broken copy")
    done = subprocess.run([sys.executable, "-m", "hootgate.process", "--seed", "5", "--kit", KIT], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == ".param MC_PR_SWITCH=0"
    copy = broken_kit(tmp_path)
    (copy / "continuous/parameters_cap_low.spice").unlink()
    done = subprocess.run([sys.executable, "-m", "hootgate.process", "--seed", "5", "--kit", copy], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "failed" in done.stderr


# Yield sample, which carries the draw into the ac bench

def test_yield_limits_from_the_specification():
    print("gain and s11 limits")
    assert yield_sample.limits(ROOT / "signoff" / "lna.limits.toml") == (10.0, -10.0)


@pytest.mark.parametrize("gain_db, s11_db, expected", [
    (10.5, -10.5, True),
    (10.0, -10.0, True),
    (9.5, -10.5, False),
    (10.5, -9.5, False),
    (9.5, -9.5, False),
])
def test_yield_pass(gain_db, s11_db, expected):
    print(f"gain {gain_db} dB, s11 {s11_db} dB")
    assert yield_sample.passes(gain_db, s11_db, 10.0, -10.0) is expected


def test_yield_pass_either_row_fails():
    print("gain fails alone, then s11 alone")
    assert not yield_sample.passes(9.99, -20.0, 10.0, -10.0)
    assert not yield_sample.passes(20.0, -9.99, 10.0, -10.0)
    assert yield_sample.passes(20.0, -20.0, 10.0, -10.0)


def test_yield_limits_garbled(tmp_path):
    print("limits file without an s11 row")
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain"\nmin = 10\n')
    with pytest.raises(Failure, match="s11"):
        yield_sample.limits(path)


def run_yield(tmp_path, **environ):
    settings = {"SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "n"),
                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_SEED": "11"} | environ
    return subprocess.run([sys.executable, "-m", "hootgate.yield_sample"], cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env=dict(os.environ) | settings)


def test_yield_without_seed_fails(tmp_path):
    print("yield sample with no seed")
    done = run_yield(tmp_path, SIGNOFF_SEED="")
    assert done.returncode != 0 and not done.stdout
    assert "seed" in done.stderr


def test_yield_away_from_tt_fails(tmp_path):
    print("yield sample at a high resistor corner")
    done = run_yield(tmp_path, SIGNOFF_RES="high")
    assert done.returncode != 0 and not done.stdout
    assert "centred on tt" in done.stderr

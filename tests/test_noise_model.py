# Tests of the noise model and its block extraction

import dataclasses
import math
import os
import shutil
import tempfile
from pathlib import Path

import numpy as np
import pytest
import scipy.constants
import skrf

from hootgate import Failure, model, noise_model

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "model"
SCRATCH = Path("/tmp/modeltests")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
F0 = 868.3e6


def hand_case():
    return noise_model.read(CASES / "params_hand.toml")


# Constants
def test_boltzmann_constant():
    print("the model's Boltzmann constant against scipy's")
    assert noise_model.BOLTZMANN == pytest.approx(scipy.constants.k, rel=1e-9)


# The specification's hand case, induced gate noise off
def test_hand_case_by_terms():
    print("g_ms R_s = 1, gamma / alpha = 0.9, R_p = 500 ohm, other terms 0.1")
    most = noise_model.f_most(gamma=0.9, alpha=1.0, g_m=0.02, g_ms=0.02, r_source=50)
    gain = noise_model.voltage_gain(g_drain=0.02, z_drain=500, y_in=0.02, z_source=50)
    load = noise_model.f_load(r_p=500, r_source=50, gain=gain)
    factor = 1 + (most - 1) + (load - 1) + 0.1
    assert most == pytest.approx(1.9)
    assert load == pytest.approx(1 + 4 * 50 / 500)
    assert round(factor, 2) == 2.40
    assert round(noise_model.noise_figure_db(factor), 2) == 3.80


def test_hand_case_from_file():
    print("the same case through the parameter file and the whole budget")
    terms = noise_model.budget(hand_case())
    assert terms["most"] == pytest.approx(0.9)
    assert terms["load"] == pytest.approx(0.4)
    assert terms["others"] == pytest.approx(0.1, rel=1e-5)
    assert terms["total"] == pytest.approx(2.40, rel=1e-5)
    assert noise_model.noise_figure_db(terms["total"]) == pytest.approx(3.80, abs=0.005)


def test_hand_case_command(capsys):
    print("the command prints the terms and the total")
    noise_model.main([str(CASES / "params_hand.toml")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["f_most_term"]) == pytest.approx(0.9)
    assert float(printed["f_load_term"]) == pytest.approx(0.4)
    assert float(printed["nf_model_db"]) == pytest.approx(3.80, abs=0.005)


def test_load_term_follows_match():
    print("the load term at g_ms R_s = 1 and 2 against (1 + g_ms R_s)^2 / (g_ms^2 R_s R_p)")
    for g_ms in (0.02, 0.04):
        gain = noise_model.voltage_gain(g_drain=g_ms, z_drain=500, y_in=g_ms, z_source=50)
        load = noise_model.f_load(r_p=500, r_source=50, gain=gain)
        assert load - 1 == pytest.approx((1 + g_ms * 50) ** 2 / (g_ms ** 2 * 50 * 500))


def test_temperature_scales_thermal_terms():
    print("a load at 358.15 K adds its share times T / 290 K")
    gain = noise_model.voltage_gain(0.02, 500, 0.02, 50)
    cold = noise_model.f_load(500, 50, gain) - 1
    hot = noise_model.f_load(500, 50, gain, temperature=358.15) - 1
    assert hot / cold == pytest.approx(358.15 / 290)


# Long-channel values of the reference paper, induced gate noise on
# Sect. 4.2 of the reference paper: Q_in about 6, g_ms R_s about 1, the load term 0.8, delta 4/3,
# |c| 0.395, and F = 2.49 with gamma = 2/3 or 2.73 with gamma = 0.9, where Psi_CG is taken as 1.
@pytest.mark.parametrize("gamma, closed_form, printed", [(2 / 3, 2.483340, 2.49), (0.9, 2.721657, 2.73)])
def test_long_channel_case(gamma, closed_form, printed):
    print(f"long-channel case with gamma {gamma:.3f}")
    q_in, delta, load = 6.0, 4 / 3, 0.8
    psi = noise_model.psi_cg(q_in, delta, gamma, noise_model.C_LONG_CHANNEL)

    # Cgs is not resonated in the paper's circuit, so the input factor is 1 + 1 / Q_in^2
    omega_cgs = 1 / (q_in * 50)
    factor = noise_model.input_factor(50, 1j * omega_cgs)
    assert factor == pytest.approx(1 + 1 / q_in ** 2)
    most = noise_model.f_most(gamma, 1.0, 0.02, 0.02, 50, factor, psi)
    total = most + load
    assert psi < 1
    assert total == pytest.approx(closed_form, abs=1e-5)
    assert total == pytest.approx(printed, abs=0.011)


def test_psi_by_hand():
    print("Psi_CG for delta / (5 gamma) = 0.4, |c| = 0.395 and Q_in = 6")
    ratio = 0.4
    expected = 1 + (ratio - 2 * 0.395 * math.sqrt(ratio)) / 37
    assert noise_model.psi_cg(6.0, 4 / 3, 2 / 3, 0.395) == pytest.approx(expected)
    assert noise_model.psi_cg(6.0, 0.0, 2 / 3, 0.395) == 1


def test_gate_noise_switch():
    print("induced gate noise enters the budget only when asked for")
    parameters = dataclasses.replace(hand_case(), delta=4 / 3, correlation=0.0)
    plain = noise_model.budget(parameters)["total"]
    with_gate = noise_model.budget(parameters, with_gate_noise=True)["total"]
    assert plain == pytest.approx(2.40, rel=1e-5)
    assert with_gate > plain


# Pad and bondwire as a network
def test_series_resistor_network():
    print("a 5 ohm series resistor: G_av = 50 / 55, F = 1 + 5 / 50")
    network = noise_model.pad_network(1e-18, 5.0, 1e15, 1e-30, F0)
    gain, impedance = noise_model.available_gain(network)
    assert isinstance(network, skrf.Network)
    assert gain == pytest.approx(50 / 55, rel=1e-6)
    assert noise_model.f_passive(gain) == pytest.approx(1 + 5 / 50, rel=1e-6)
    assert impedance == pytest.approx(55, rel=1e-6)


def test_pad_network_by_hand():
    print("the bench's pad and bondwire against their impedances worked by hand")
    omega = 2 * math.pi * F0
    series = 50 + 0.5 + 1j * omega * 1.5e-9
    shunt = 10 + 1 / (1j * omega * 0.5e-12)
    output = 1 / (1 / series + 1 / shunt)

    # Available power at the output over the generator's, from the Thevenin source
    thevenin = shunt / (series + shunt)
    expected = abs(thevenin) ** 2 / (4 * output.real) * (4 * 50)
    gain, impedance = noise_model.available_gain(noise_model.pad_network(1.5e-9, 0.5, 10, 0.5e-12, F0))
    assert impedance == pytest.approx(output, rel=1e-9)
    assert gain == pytest.approx(expected, rel=1e-9)
    assert 0.95 < gain < 1


# Bad input
def test_missing_file_fails():
    print("a parameter file that is not there")
    with pytest.raises(Failure, match="no parameter file"):
        noise_model.read(CASES / "absent.toml")


def test_garbled_file_fails(tmp_path):
    print("a parameter file that is not TOML")
    path = tmp_path / "garbled.toml"
    path.write_text("g_m = 0.02\nr_p = = 500\n")
    with pytest.raises(Failure, match="does not read as TOML"):
        noise_model.read(path)


def test_missing_name_fails(tmp_path):
    print("a parameter file without r_p")
    text = (CASES / "params_hand.toml").read_text()
    path = tmp_path / "short.toml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("r_p ")))
    with pytest.raises(Failure, match="lacks r_p"):
        noise_model.read(path)


def test_text_value_fails(tmp_path):
    print("a parameter given as text")
    text = (CASES / "params_hand.toml").read_text().replace("r_p = 500.0", 'r_p = "500"')
    path = tmp_path / "text.toml"
    path.write_text(text)
    with pytest.raises(Failure, match="r_p is '500', not a finite number"):
        noise_model.read(path)


@pytest.mark.parametrize("change, message", [({"g_d0": -0.02}, "g_d0 is -0.02; it must be positive"),
                                             ({"r_p": 0.0}, "r_p is 0; it must be positive"),
                                             ({"g_ds": -1e-3}, "g_ds is -0.001; it cannot be negative"),
                                             ({"pad_gain": 1.2}, "at most 1"),
                                             ({"drain_noise": math.nan}, "not a finite number")])
def test_non_physical_values_fail(change, message):
    print(f"non-physical input {change}")
    with pytest.raises(Failure, match=message):
        noise_model.budget(dataclasses.replace(hand_case(), **change))


def test_negative_source_transconductance_fails():
    print("a negative g_ms")
    with pytest.raises(Failure, match="g_ms = g_m \\+ g_mb \\+ g_ds is -0.02 S; it must be positive"):
        noise_model.budget(dataclasses.replace(hand_case(), g_m=-0.02))


def test_command_reports_failure(capsys):
    print("the command exits non-zero on a bad file")
    with pytest.raises(SystemExit) as stop:
        noise_model.main([str(CASES / "absent.toml")])
    assert stop.value.code == 1
    assert "no parameter file" in capsys.readouterr().err


# Block extraction on stand-in leaves
@pytest.fixture(scope="module")
def standin():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    if not KIT.is_file():
        pytest.fail(f"no SKY130 model library at {KIT}")
    SCRATCH.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="standin_", dir=SCRATCH))
    header = folder / "header.spice"
    header.write_text(f'* Kit at tt\n.lib "{KIT}" tt\n.temp 27\n.param vdd=1.8\n')
    return model.Bench(ROOT, header, CASES / "standin.spice", folder)


def test_tank_of_standin(standin):
    print("Z(DRAIN) of a 2 pF, 2 kohm bank and the Q 8 coil on the package's supply wires")
    omega = 2 * math.pi * F0
    inductance = 20e-9
    coil = 1j * omega * inductance + 2 * 3.14159265 * 868.3e6 * inductance / 8
    bank = 1 / (1j * omega * 2e-12 + 1 / 2e3)
    wires = 0.2 + 1j * omega * 1e-9 + 1j * omega * 0.2e-9
    expected = 1 / (1 / bank + 1 / (coil + wires))
    found = standin.tank()

    # The M_SF stand-in's gate adds under 1 fF, about 1 ohm here, while leaving out the supply wires moves Z by 200 ohm
    assert complex(found["z_tank_re"], found["z_tank_im"]) == pytest.approx(expected, abs=2)
    choke = 1 / (1j * omega * 40e-9 + 2 * 3.14159265 * 868.3e6 * 40e-9 / 8)
    assert found["g_choke"] == pytest.approx(choke.real, rel=1e-6)


def test_follower_of_standin(standin):
    print("input noise of a noiseless buffer behind 1 kohm at 300.15 K")
    found = standin.follower()
    assert found["follower_noise"] == pytest.approx(4 * scipy.constants.k * 300.15 * 1e3, rel=1e-3)


def test_pad_of_bench(standin):
    print("the pad read from the bench's package")
    gain, impedance, generator = standin.pad()
    assert generator == 50
    assert impedance.real == pytest.approx(51.6, abs=0.1)
    assert 0.98 < gain < 0.99


def test_broken_leaf_fails(tmp_path):
    print("a stand-in without its bank cannot be simulated")
    cells = tmp_path / "broken.spice"
    cells.write_text((CASES / "standin.spice").read_text().replace(".subckt tune_bank", ".subckt other_bank"))
    header = tmp_path / "header.spice"
    header.write_text(f'* Kit at tt\n.lib "{KIT}" tt\n.temp 27\n.param vdd=1.8\n')
    with pytest.raises(Failure):
        model.Bench(ROOT, header, cells, tmp_path).tank()


# Noise spectra
def test_generators_must_add_up(tmp_path):
    print("a raw file whose generators miss part of the total")
    names = ["frequency", "onoise_spectrum", "onoise_r1", "onoise.m.x1.msky130_fd_pr__nfet_01v8"]
    values = np.array([[868.2e6, 868.3e6, 868.4e6], [3e-9, 3e-9, 3e-9], [1e-9, 1e-9, 1e-9], [1e-9, 1e-9, 1e-9]])
    path = tmp_path / "short.raw"
    write_raw(path, names, values)
    with pytest.raises(Failure, match="add up"):
        model.spectrum(path, lambda name: True)


def test_generators_split(tmp_path):
    print("two generators of 3 and 4 nV/rtHz under a total of 5")
    names = ["frequency", "onoise_spectrum", "onoise_r1", "onoise_r1_thermal", "onoise.m.x1.msky130_fd_pr__nfet_01v8",
             "onoise.m.x1.msky130_fd_pr__nfet_01v8.id"]
    values = np.array([[868.2e6, 868.3e6, 868.4e6], [5e-9] * 3, [3e-9] * 3, [3e-9] * 3, [4e-9] * 3, [4e-9] * 3])
    path = tmp_path / "split.raw"
    write_raw(path, names, values)
    total, chosen = model.spectrum(path, lambda name: name.startswith("onoise.m."))
    assert total == pytest.approx(25e-18)
    assert chosen == pytest.approx(16e-18)


def write_raw(path, names, values):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {values.shape[1]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.T.astype("<f8").tobytes())

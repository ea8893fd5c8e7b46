# Tests of the S-parameter views

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from benchkit import scratch_header, without_lna
from hootgate import Failure, deck, trim, views

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "views"
STANDIN = CASES / "standin.spice"
TONE = 868.3e6
VDD = 1.8

# Cases run by both the views code and the ac bench: band, mode
RUNS = (("868", "high"), ("868", "low"), ("783", "high"))

# Tolerances at 868.3 MHz
# Both sides solve the same circuit at the same frequency, and the file keeps 13 digits. The
# bench's measures keep 7, which sets the tolerances: 2e-6 on the complex reflection, 2e-6 of the
# complex gain, and 1e-4 dB on both in dB.
REFLECTION_TOLERANCE = 2e-6
GAIN_TOLERANCE = 2e-6
DB_TOLERANCE = 1e-4

# Bench lines after the ac bench's own, at the tone
TONE_LINES = ["let gamma = 2 * v(src) - 1",
              "let gamma_re = real(gamma)",
              "let gamma_im = imag(gamma)",
              "meas ac s11_tone_re find gamma_re at=868.3meg",
              "meas ac s11_tone_im find gamma_im at=868.3meg",
              "meas ac s11_tone_db find s11 at=868.3meg",
              "let ratio = v(out) / v(rfin)",
              "let ratio_re = real(ratio)",
              "let ratio_im = imag(ratio)",
              "meas ac gain_tone_re find ratio_re at=868.3meg",
              "meas ac gain_tone_im find ratio_im at=868.3meg"]
# Port 2 driven directly: 1 V behind 50 ohm, DC-blocked, and the source at rest
# The 1 F block keeps the bias, and costs about 1e-4 of S22 to rounding in the ac solve.
REVERSE_LINES = ["* Port 2 driven behind 50 ohm", "vreverse reverse_drive 0 dc 0 ac 1",
                 "rreverse reverse_drive reverse 50", "creverse reverse out 1"]
REVERSE_CONTROL = ["alter @vgen[acmag] = 0",
                   "ac lin 3 868.2meg 868.4meg",
                   "let s22 = 2 * v(out) - 1",
                   "let s12 = 2 * v(src)",
                   "let s22_re = real(s22)",
                   "let s22_im = imag(s22)",
                   "let s12_re = real(s12)",
                   "let s12_im = imag(s12)",
                   "meas ac s22_re find s22_re at=868.3meg",
                   "meas ac s22_im find s22_im at=868.3meg",
                   "meas ac s12_re find s12_re at=868.3meg",
                   "meas ac s12_im find s12_im at=868.3meg"]
REVERSE_NAMES = ["s22_re", "s22_im", "s12_re", "s12_im"]
REVERSE_TOLERANCE = 1e-3

BENCH_NAMES = ["gain_db", "s11_tone_re", "s11_tone_im", "s11_tone_db", "gain_tone_re", "gain_tone_im"]


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumkg])?", text.lower())
    assert match, f"{text} is not a SPICE number"
    return float(match[1]) * scale.get(match[2], 1)


def bondwire(frequency):
    """Series impedance of lbond and rbond from src to rfin, read from package.inc."""
    values = {}
    for line in (ROOT / "benches" / "package.inc").read_text().splitlines():
        words = line.split()
        if words[:1] in (["lbond"], ["rbond"]):
            values[words[0]] = (words[1:3], spice_number(words[3]))
    assert values["lbond"][0] == ["src", "bond"] and values["rbond"][0] == ["bond", "rfin"], values
    return values["rbond"][1] + 2j * np.pi * frequency * values["lbond"][1]


@pytest.fixture(scope="module")
def kit():
    return scratch_header("views_", VDD)


@pytest.fixture(scope="module")
def chosen():
    found = views.cases(ROOT / "benches" / "bank_code.inc")
    return [case for case in found if case[:2] in RUNS]


@pytest.fixture(scope="module")
def circuit():
    # Keep the package, the coils and the sources of the ac bench, and swap in the stand-in for lna
    return without_lna(deck.circuit_lines(ROOT / "benches" / "ac.sp", ROOT))


@pytest.fixture(scope="module")
def written(kit, chosen, circuit):
    print(f"writing {len(chosen)} Touchstone files from the stand-in")
    environ = dict(os.environ) | {"SPICE_USERINIT_DIR": str(CASES)}
    return views.write_views(circuit, kit / "header.spice", STANDIN, kit, kit / "views", "tt", chosen,
                             environ=environ)


@pytest.fixture(scope="module")
def bench(kit, chosen, circuit):
    """The ac bench's figures for each case, from its own control block and the tone lines."""
    control = []
    for _, _, code, gain_high in chosen:
        control += [f"alterparam {name} = {value}" for name, value in trim.bits(code).items()]
        control += [f"alterparam gain_high = {gain_high}", "reset", "destroy all"]
        control += [*deck.control_lines(ROOT / "benches" / "ac.sp"), *TONE_LINES]
    path = deck.write_deck(kit / "ac.sp", "ac bench on the views stand-in", kit / "header.spice", [],
                           STANDIN, circuit, control)
    print(f"running the ac bench on the stand-in for {len(chosen)} cases")
    found = deck.run(path, kit, BENCH_NAMES, environ=dict(os.environ) | {"SPICE_USERINIT_DIR": str(CASES)})
    for name in BENCH_NAMES:
        assert len(found[name]) == len(chosen), f"{name} printed {len(found[name])} times"
    return {views.label(band, mode): {name: found[name][index] for name in BENCH_NAMES}
            for index, (band, mode, _, _) in enumerate(chosen)}


@pytest.fixture(scope="module")
def reverse(kit, chosen, circuit):
    """S22 and S12 at the tone from a direct drive of port 2, for each case."""
    control = []
    for _, _, code, gain_high in chosen:
        control += [f"alterparam {name} = {value}" for name, value in trim.bits(code).items()]
        control += [f"alterparam gain_high = {gain_high}", "reset", "destroy all", *REVERSE_CONTROL]
    path = deck.write_deck(kit / "reverse.sp", "port 2 driven on the views stand-in", kit / "header.spice", [],
                           STANDIN, [*circuit, *REVERSE_LINES], control)
    print(f"driving port 2 of the stand-in for {len(chosen)} cases")
    found = deck.run(path, kit, REVERSE_NAMES, environ=dict(os.environ) | {"SPICE_USERINIT_DIR": str(CASES)})
    return {views.label(band, mode): (complex(found["s22_re"][index], found["s22_im"][index]),
                                      complex(found["s12_re"][index], found["s12_im"][index]))
            for index, (band, mode, _, _) in enumerate(chosen)}


def tone_figures(path):
    """Input reflection and voltage gain from rfin to out at the tone, both with port 2 open."""
    network = skrf.Network(str(path))
    index = int(np.argmin(abs(network.f - TONE)))
    assert network.f[index] == pytest.approx(TONE, abs=1), f"no point at 868.3 MHz in {path}"
    s, z = network.s[index], network.z[index]

    # Open port 2, so the load reflection is +1
    reflection = s[0, 0] + s[0, 1] * s[1, 0] / (1 - s[1, 1])

    # Take the bondwire off port 1, so the gain is referred to rfin as in the ac bench
    gain = z[1, 0] / (z[0, 0] - bondwire(TONE))
    return network, reflection, gain


def test_files_and_headers(written, chosen):
    print("one file per case, 50 ohm at both ports, header naming both ports")
    assert sorted(written) == sorted(views.label(band, mode) for band, mode, _, _ in chosen)
    for name, path in written.items():
        assert path.name == f"lna_tt_{name}.s2p"
        network = skrf.Network(str(path))
        assert network.nports == 2
        assert len(network.f) == views.POINTS
        assert network.f[0] == views.START and network.f[-1] == views.STOP
        assert np.all(network.z0 == 50)
        text = path.read_text()
        assert "Port 1: node src" in text and "reference 50 ohm" in text
        assert "Port 2: node out" in text
        assert f"Mode {name.split('_')[1]}: GAIN" in text
        assert re.search(r"^# Hz S RI R 50", text, re.M)


@pytest.mark.parametrize("band, mode", RUNS)
def test_against_ac_bench(written, bench, band, mode):
    name = views.label(band, mode)
    expected = bench[name]
    _, reflection, gain = tone_figures(written[name])
    bench_reflection = complex(expected["s11_tone_re"], expected["s11_tone_im"])
    bench_gain = complex(expected["gain_tone_re"], expected["gain_tone_im"])
    print(f"{name}: S11 with port 2 open {20 * np.log10(abs(reflection)):.4f} dB, "
          f"bench {expected['s11_tone_db']:.4f} dB; gain {20 * np.log10(abs(gain)):.4f} dB, "
          f"bench {expected['gain_db']:.4f} dB; differences {abs(reflection - bench_reflection):.2e} "
          f"and {abs(gain / bench_gain - 1):.2e} of the gain")

    # Compare the complex values, then the bench's own figures in dB
    assert abs(reflection - bench_reflection) < REFLECTION_TOLERANCE
    assert abs(gain - bench_gain) < GAIN_TOLERANCE * abs(bench_gain)
    assert 20 * np.log10(abs(reflection)) == pytest.approx(expected["s11_tone_db"], abs=DB_TOLERANCE)
    assert 20 * np.log10(abs(gain)) == pytest.approx(expected["gain_db"], abs=DB_TOLERANCE)


@pytest.mark.parametrize("band, mode", RUNS)
def test_reverse_against_direct_drive(written, reverse, band, mode):
    name = views.label(band, mode)
    network, _, _ = tone_figures(written[name])
    index = int(np.argmin(abs(network.f - TONE)))
    s22, s12 = reverse[name]
    print(f"{name}: S22 {network.s[index, 1, 1]:.5f}, driven {s22:.5f}; S12 {network.s[index, 0, 1]:.5f}, "
          f"driven {s12:.5f}")
    assert abs(network.s[index, 1, 1] - s22) < REVERSE_TOLERANCE
    assert abs(network.s[index, 0, 1] - s12) < REVERSE_TOLERANCE


def test_cases_differ(bench):
    print("the stand-in answers to GAIN and CODE3, so the comparison sees the mode and the band code")
    high, low, other = (bench[views.label(band, mode)]["gain_db"] for band, mode in RUNS)
    assert high - low > 6
    assert other - high > 3


def test_stand_in_is_not_unilateral(written):
    print("the stand-in's reverse path makes S11 differ from the reflection with port 2 open")
    network, reflection, _ = tone_figures(written["868_high"])
    index = int(np.argmin(abs(network.f - TONE)))
    assert abs(network.s[index, 0, 1]) > 1e-3
    assert abs(network.s[index, 0, 0] - reflection) > 1e-3


def test_scattering_of_known_network():
    print("the runs that a known Z would give, back to its S")
    z = np.array([[30 + 10j, 2 - 1j], [200 - 40j, 400 + 20j]])
    frequency = np.array([868.3e6])

    # Drive 1 V behind 50 ohm with port 2 open, then 1 A into port 2
    current_1 = 1 / (z[0, 0] + 50)
    source_1, out_1 = z[0, 0] * current_1, z[1, 0] * current_1
    current_2 = -z[0, 1] / (z[0, 0] + 50)
    source_2, out_2 = z[0, 0] * current_2 + z[0, 1], z[1, 0] * current_2 + z[1, 1]
    _, s = views.scattering((frequency, np.array([source_1]), np.array([out_1])),
                            (frequency, np.array([source_2]), np.array([out_2])))
    identity = np.eye(2)
    expected = (z - 50 * identity) @ np.linalg.inv(z + 50 * identity)
    assert np.allclose(s[0], expected, rtol=0, atol=1e-12)


def test_source_must_be_reference(circuit):
    print("rsrc other than 50 ohm from gen to src")
    views.check_source(circuit)
    changed = [line.replace("rsrc gen src 50", "rsrc gen src 75") for line in circuit]
    with pytest.raises(Failure, match="not 50 ohm"):
        views.check_source(changed)
    with pytest.raises(Failure, match="0 lines of rsrc"):
        views.check_source([line for line in circuit if not line.startswith("rsrc")])


def test_command_needs_run_files():
    print("the command without signoff's run files")
    environ = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "hootgate.views"], cwd=ROOT, env=environ,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "give --header" in done.stderr

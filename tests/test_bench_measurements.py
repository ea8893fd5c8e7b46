# Tests of the measurements in the ngspice benches

import math
import os
from pathlib import Path

import numpy as np
import pytest

from benchkit import scratch_header, without_lna
from hootgate import Failure, deck

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases" / "benches"

# Package and source, from package.inc
BONDWIRE = 1.5e-9
BONDWIRE_R = 0.5
PAD_R = 10
PAD_C = 0.5e-12
GROUND_BONDWIRE = 0.2e-9
SUPPLY_R = 0.2
VDD = 1.8

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
TONE = 868.3e6

# Function bench grid: ten and 87 tone cycles on 20 ps, final current 6 us after PD falls
STEP = 20e-12
WINDOW = 576 * STEP
SPAN = 5010 * STEP
SETTLED = 6e-6


@pytest.fixture(scope="module")
def kit():
    return scratch_header("bench_measurements_", VDD)


def simulate(folder, bench, standin, names, passes=({},), label="", prints=1):
    """Run a bench's own control block once for each set of stand-in values, and return what it printed."""
    bench_path = BENCHES / f"{bench}.sp"

    # Cut the real lna subcircuit out of the bench's circuit lines and give the stand-in as the
    # netlist. The bench then keeps package.inc, bank_code.inc, the coil model and its own sources
    # exactly as signoff assembles them, and only the device under test changes.
    circuit = without_lna(deck.circuit_lines(bench_path, ROOT))
    assert any(line.startswith("xdut rfin out iref pd") for line in circuit)

    # Repeat the control block for each pass, as the trim command does
    # The noise bench selects its plot by the name noise1, so every pass starts with no plots.
    measure = deck.control_lines(bench_path)
    control = []
    for values in passes:
        control += [f"alterparam {name} = {value}" for name, value in values.items()]
        control += ["reset", "destroy all", *measure]

    path = deck.write_deck(folder / f"{bench}_{standin}{label}.sp", f"{bench} bench on the {standin} stand-in",
                           folder / "header.spice", [], CASES / f"{standin}.spice", circuit, control)
    print(f"running {bench}.sp on the {standin} stand-in, {len(passes)} pass(es)")
    environ = dict(os.environ) | {"SPICE_USERINIT_DIR": str(CASES)}
    found = deck.run(path, folder, names, environ=environ)
    for name in names:
        assert len(found[name]) == prints * len(passes), f"{name} printed {len(found[name])} times"
    return found


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def input_network(frequency, resistance, centre):
    """Impedances of the bondwire side, the pad branch and the input stand-in."""
    omega = 2 * math.pi * frequency
    inductance = 1e-9
    capacitance = 1 / ((2 * math.pi * centre) ** 2 * inductance)
    bondwire = 1j * omega * BONDWIRE + BONDWIRE_R
    pad = PAD_R + 1 / (1j * omega * PAD_C) + 1j * omega * GROUND_BONDWIRE
    standin = parallel(resistance, 1j * omega * inductance, 1 / (1j * omega * capacitance))
    return bondwire, pad, standin


def s11_db(frequency, resistance, centre):
    bondwire, pad, standin = input_network(frequency, resistance, centre)
    load = bondwire + parallel(pad, standin)
    return 20 * np.log10(abs((load - 50) / (load + 50)))


def noise_figure_db(resistance, centre, frequency=TONE):
    """F from the output noise with and without the source's own noise at 290 K."""
    bondwire, pad, _ = input_network(frequency, resistance, centre)
    source = 50 + bondwire

    # Refer each resistor's noise to the generator
    added = BONDWIRE_R + PAD_R * abs(source / pad) ** 2 + abs(source) ** 2 / resistance
    added *= 4 * BOLTZMANN * TEMPERATURE
    own = 4 * BOLTZMANN * 290 * 50
    return 10 * math.log10((own + added) / own)


def rise_mean(tau, begin, end):
    """Mean of 1 - exp(-t / tau) from begin to end."""
    return 1 - tau * (math.exp(-begin / tau) - math.exp(-end / tau)) / (end - begin)


def settle_us(tau):
    """End of the last ten-cycle window, counted from PD falling, that is off by more than 1 %."""
    final = rise_mean(tau, SETTLED, SETTLED + SPAN)
    settled = 0.0
    for index in range(int(SETTLED / WINDOW)):
        begin, end = index * WINDOW, (index + 1) * WINDOW
        if abs(rise_mean(tau, begin, end) - final) > 0.01 * final:
            settled = end * 1e6
    return settled


def tau_for(decay_db, span):
    return 20 * math.log10(math.e) * span / decay_db


# ac bench
AC_PASSES = [{"gain": 2, "rinput": 75, "fin": "855meg"}, {"gain": 4, "rinput": 75, "fin": "880meg"}]


@pytest.fixture(scope="module")
def ac(kit):
    return simulate(kit, "ac", "input", ["gain_db", "s11_db"], AC_PASSES)


def test_ac_gain(ac):
    print("gain of 2, then 4")
    assert ac["gain_db"] == [pytest.approx(6.0206, abs=1e-4), pytest.approx(12.0412, abs=1e-4)]
    assert ac["gain_db"][1] - ac["gain_db"][0] == pytest.approx(6.0206, abs=1e-4)


def test_ac_s11_worst_in_band(ac):
    print("input tuned below the band, then above it")
    band = np.linspace(863e6, 870e6, 141)
    low = s11_db(band, 75, 855e6)
    high = s11_db(band, 75, 880e6)

    # Check that the worst sits at opposite band edges, well clear of the other edge
    assert low.argmax() == len(band) - 1 and low[-1] - low[0] > 1
    assert high.argmax() == 0 and high[0] - high[-1] > 1

    # Allow 0.02 dB for the mixer current in the ground bondwire, which the model leaves out
    assert ac["s11_db"] == [pytest.approx(low.max(), abs=0.02), pytest.approx(high.max(), abs=0.02)]


# noise bench
NOISE_PASSES = [{"rinput": 75, "fin": "855meg"}, {"rinput": 300, "fin": "880meg"}]


@pytest.fixture(scope="module")
def noise(kit):
    return simulate(kit, "noise", "input", ["nf_db"], NOISE_PASSES)


def test_noise_figure(noise):
    print("75 ohm and then 300 ohm across the input at 27 C")
    expected = [noise_figure_db(75, 855e6), noise_figure_db(300, 880e6)]
    assert expected[0] > expected[1] + 1
    assert noise["nf_db"] == [pytest.approx(value, abs=1e-3) for value in expected]


# bands bench
BANDS_NAMES = ["gain_783_db", "gain_783_band_db", "s11_783_db", "nf_783_db",
               "gain_915_db", "gain_915_band_db", "s11_915_db", "nf_915_db"]


@pytest.fixture(scope="module")
def bands(kit):
    return simulate(kit, "bands", "input", BANDS_NAMES, [{"gain": 3, "rinput": 60, "fin": "820meg"}])


def test_bands(bands):
    print("gain of 3, input tuned to 820 MHz, between the two bands")
    for band, low, high, points in (("783", 779e6, 787e6, 81), ("915", 902e6, 928e6, 131)):
        frequencies = np.linspace(low, high, points)
        centre = (low + high) / 2
        assert bands[f"gain_{band}_db"] == [pytest.approx(20 * math.log10(3), abs=1e-4)]
        assert bands[f"gain_{band}_band_db"] == [pytest.approx(20 * math.log10(3), abs=1e-4)]
        assert bands[f"s11_{band}_db"] == [pytest.approx(s11_db(frequencies, 60, 820e6).max(), abs=0.02)]
        assert bands[f"nf_{band}_db"] == [pytest.approx(noise_figure_db(60, 820e6, centre), abs=1e-3)]


# low_gain bench
LOW_GAIN_NAMES = ["gain_high_db", "idd_low_ma", "gain_low_db", "s11_low_db", "step_db", "nf_low_db"]
# The bench leaves gain_high at 0, so each pass sets it back.
LOW_GAIN_PASSES = [{"gain_high": 1, "ghigh": 8, "glow": 2, "rshunt": 150},
                   {"gain_high": 1, "ghigh": 10, "glow": 1, "rshunt": 60}]


@pytest.fixture(scope="module")
def low_gain(kit):
    return simulate(kit, "low_gain", "modes", LOW_GAIN_NAMES, LOW_GAIN_PASSES)


def test_low_gain_step(low_gain):
    print("gains of 8 and 2, then 10 and 1, each less 3 dB for each pole at the tone")
    poles = 20 * math.log10(2)
    assert low_gain["gain_high_db"] == [pytest.approx(20 * math.log10(gain) - poles, abs=0.02) for gain in (8, 10)]
    assert low_gain["gain_low_db"] == [pytest.approx(20 * math.log10(gain) - poles, abs=0.02) for gain in (2, 1)]
    assert low_gain["step_db"] == [pytest.approx(20 * math.log10(ratio), abs=1e-3) for ratio in (4, 10)]


def test_low_gain_match_and_noise(low_gain):
    print("the input shunt of 150 ohm, then 60 ohm, beside 75 ohm in low gain")
    band = np.linspace(863e6, 870e6, 141)
    for index, shunt in enumerate((150, 60)):
        resistance = parallel(75, shunt)
        assert low_gain["s11_low_db"][index] == pytest.approx(s11_db(band, resistance, 868.3e6).max(), abs=0.02)
        assert low_gain["nf_low_db"][index] == pytest.approx(noise_figure_db(resistance, 868.3e6), abs=1e-3)


def test_low_gain_supply_current(low_gain):
    print("1 mA in M1, 0.4 % more in low gain")
    assert low_gain["idd_low_ma"] == [pytest.approx(1.004, abs=1e-4)] * 2


# gain_switch bench
SWITCH_NAMES = ["gain_low_switch_db", "gain_high_switch_db", "gain_settle_db", "m1_idle_ma", "m1_switch_pct"]
SWITCH_PASSES = [{"tau": 0.1e-6, "shift": 0.004}, {"tau": 0.02e-6, "shift": -0.02}]


@pytest.fixture(scope="module")
def gain_switch(kit):
    return simulate(kit, "gain_switch", "modes", SWITCH_NAMES, SWITCH_PASSES)


def test_gain_switch_settle(gain_switch):
    print("tone gain reaching 2 and then 8 with time constants of 0.1 us and 0.02 us")

    # Average the exponential over the 87 cycles read 0.5 us after each edge
    def settle_db(tau):
        span = 87 / TONE
        tail = tau * (math.exp(-0.5e-6 / tau) - math.exp(-(0.5e-6 + span) / tau)) / span
        return max(abs(20 * math.log10((2 + 6 * tail) / 2)), abs(20 * math.log10((8 - 6 * tail) / 8)))

    expected = [settle_db(0.1e-6), settle_db(0.02e-6)]
    assert expected[0] == pytest.approx(0.110, abs=0.002) and expected[1] < 1e-6
    assert gain_switch["gain_settle_db"] == [pytest.approx(value, abs=0.002) for value in expected]
    poles = 20 * math.log10(2)
    assert gain_switch["gain_low_switch_db"] == [pytest.approx(20 * math.log10(2) - poles, abs=0.02)] * 2
    assert gain_switch["gain_high_switch_db"] == [pytest.approx(20 * math.log10(8) - poles, abs=0.02)] * 2


def test_gain_switch_current(gain_switch):
    print("M1 0.4 % high, then 2 % low, in low gain")
    assert gain_switch["m1_idle_ma"] == [pytest.approx(1.0, abs=1e-4)] * 2
    assert gain_switch["m1_switch_pct"] == [pytest.approx(0.4, abs=0.01), pytest.approx(2.0, abs=0.01)]


# function bench
FUNCTION_NAMES = ["idd_pd_ua", "idd_ma", "gain_2us_db", "gain_db", "wake_gain_change_db", "settle_us", "m1_ma"]
FUNCTION_PASSES = [{"tau": 0.3e-6, "gain_early": 3, "gain_late": 6}, {"tau": 0.25e-6, "gain_early": 6, "gain_late": 3}]


@pytest.fixture(scope="module")
def function(kit):
    return simulate(kit, "function", "wake", FUNCTION_NAMES, FUNCTION_PASSES)


def test_function_supply_current(function):
    print("0.3 uA with PD high, 1.25 mA once awake")
    assert function["idd_pd_ua"] == [pytest.approx(0.3, abs=1e-4)] * 2
    for tau, idd in zip((0.3e-6, 0.25e-6), function["idd_ma"]):
        assert idd == pytest.approx(1.25 * rise_mean(tau, SETTLED, SETTLED + SPAN), abs=1e-5)


def test_function_tone_gain(function):
    print("gain of 3 then 6 across 4 us, then 6 then 3")

    # Expect 20 log10(gain) less 3 dB for each pole at the tone
    # The trapezoidal steps of 20 ps shift each pole by about 0.004 dB, which the tolerance takes.
    def expected(gain):
        return pytest.approx(20 * math.log10(gain) - 20 * math.log10(2), abs=0.02)

    assert function["gain_2us_db"] == [expected(3), expected(6)]
    assert function["gain_db"] == [expected(6), expected(3)]
    assert function["wake_gain_change_db"] == [pytest.approx(20 * math.log10(2), abs=0.005)] * 2


def test_function_settle(function):
    print("wake-up time constants of 0.3 us and 0.25 us")
    expected = [settle_us(0.3e-6), settle_us(0.25e-6)]
    assert expected == [pytest.approx(1.3824), pytest.approx(1.152)]
    assert function["settle_us"] == [pytest.approx(value, abs=1e-4) for value in expected]


def test_function_m1_current(function):
    print("M1's current in the drain coil")
    for tau, current in zip((0.3e-6, 0.25e-6), function["m1_ma"]):
        assert current == pytest.approx(1.25 * rise_mean(tau, SETTLED, SETTLED + SPAN), abs=1e-4)


def test_function_never_settles_fails(kit):
    print("wake-up time constant of 5 us")
    with pytest.raises(Failure):
        found = simulate(kit, "function", "wake", FUNCTION_NAMES, [{"tau": 5e-6}], label="_slow")
        print(f"settle_us = {found['settle_us']}")


def test_function_without_drain_coil_fails(kit):
    print("stand-in without the drain coil")
    with pytest.raises(Failure, match=r"no such vector l\.xdut\.xld\.l1#branch"):
        simulate(kit, "function", "input", FUNCTION_NAMES)


# stability bench
# The bench runs three bank codes; the stand-in ignores the code, so each pass prints three times.
STABILITY_NAMES = ["kick_decay_db", "step_decay_db", "iref_decay_db", "pd_decay_db", "ring_decay_db"]
STABILITY_CODES = 3
STABILITY_KICKS = ("kick", "step", "iref", "pd")
STABILITY_SPANS = {"kick": 290e-9, "step": 290e-9, "iref": 1000e-9, "pd": 2000e-9}
STABILITY_DECAYS = [(60, 45, 55, 70), (50, 70, 65, 48), (70, 60, 42, 65)]
STABILITY_LIMIT = 40
IREF_DELAY = 5e-9


def read_decay(kick, decay):
    """The decay the bench should read for a ring that decays by decay over its kick's span.

    The bench's reference mirror turns the 1 % step into a ramp of about 15 ns, which starts the
    reference ring about 5 ns late, so its late windows see 5 ns less decay.
    """
    if kick != "iref":
        return decay
    return decay * (STABILITY_SPANS[kick] - IREF_DELAY) / STABILITY_SPANS[kick]


def stability_pass(decays):
    return {f"{kick}_tau": tau_for(decay, STABILITY_SPANS[kick]) for kick, decay in zip(STABILITY_KICKS, decays)}


@pytest.fixture(scope="module")
def stability(kit):
    passes = [stability_pass(decays) for decays in STABILITY_DECAYS]
    return simulate(kit, "stability", "ringing", STABILITY_NAMES, passes, prints=STABILITY_CODES)


def test_stability_decays(stability):
    print("four rings of known decay, three sets")

    for index, kick in enumerate(STABILITY_KICKS):
        expected = [read_decay(kick, decays[index]) for decays in STABILITY_DECAYS for _ in range(STABILITY_CODES)]
        assert stability[f"{kick}_decay_db"] == [pytest.approx(value, abs=0.03) for value in expected]


def test_stability_takes_lower_decay(stability):
    print("least decay from the step, then PD, then the reference")
    expected = [min(read_decay(kick, decay) for kick, decay in zip(STABILITY_KICKS, decays))
                for decays in STABILITY_DECAYS for _ in range(STABILITY_CODES)]
    assert [round(value) for value in expected[::STABILITY_CODES]] == [45, 48, 42]
    assert stability["ring_decay_db"] == [pytest.approx(value, abs=0.03) for value in expected]


def test_stability_growing_mode_fails(kit):
    print("a mode seeded at 1e-4 of the input kick, growing with a 200 ns time constant")
    values = stability_pass((80, 60, 60, 60)) | {"grow": 1e-4, "grow_tau": 200e-9}
    found = simulate(kit, "stability", "ringing", STABILITY_NAMES, [values], label="_growing",
                     prints=STABILITY_CODES)
    print(f"ring_decay_db = {found['ring_decay_db']}")
    assert all(value < 0 for value in found["kick_decay_db"])
    assert all(value < STABILITY_LIMIT for value in found["ring_decay_db"])


# tank bench
TANK_NAMES = ["supply_loss_db", "drain_peaks", "peak_offset_pct", "gain_package", "gain_ideal_db"]
TANK_PASSES = [
    {"f1": 860e6, "f2": 1400e6, "r1": 1e3, "r2": 1e-3, "up": 1},
    {"f1": 877e6, "f2": 1400e6, "r1": 1e3, "r2": 700, "up": 0},
    {"f1": 877e6, "f2": 1400e6, "r1": 700, "r2": 1e3, "up": 1},
    {"f1": 877e6, "f2": 1400e6, "r1": 1e3, "r2": 400, "up": 1},
]


@pytest.fixture(scope="module")
def tank(kit):
    return simulate(kit, "tank", "tanks", TANK_NAMES, TANK_PASSES)


def tank_gain_db(values, frequency):
    """Gain to OUT on ideal supplies, 10 mS into both tanks."""
    impedance = 0
    for centre, resistance in ((values["f1"], values["r1"]), (values["f2"], values["r2"])):
        impedance += resistance / (1 + 100j * (frequency / centre - centre / frequency))
    return 20 * math.log10(10e-3 * abs(impedance))


def test_tank_peak_count(tank):
    print("one tank, two tanks either way round, then a second peak below half")
    assert tank["drain_peaks"] == [1, 2, 2, 1]


def test_tank_peak_offset(tank):
    print("largest peak at 860, 877, 1400 and 877 MHz")
    expected = [abs(frequency / TONE - 1) * 100 for frequency in (860e6, 877e6, 1400e6, 877e6)]
    assert tank["peak_offset_pct"] == [pytest.approx(value, abs=1e-3) for value in expected]


def test_tank_supply_loss(tank):
    print("1.8 ohm load on VDD, gain rising and then falling with VDD")
    loss = 20 * math.log10(1 + SUPPLY_R / 1.8)
    assert tank["supply_loss_db"] == [pytest.approx(loss, abs=1e-4)] * 4
    for values, package, ideal in zip(TANK_PASSES, tank["gain_package"], tank["gain_ideal_db"]):
        # Read the gain at the tone between the bench's 1 MHz points, as the bench's find does
        gain = np.interp(TONE, [868e6, 869e6], [tank_gain_db(values, 868e6), tank_gain_db(values, 869e6)])
        assert ideal == pytest.approx(gain, abs=1e-3)
        assert package - ideal == pytest.approx(-loss if values["up"] else loss, abs=1e-4)


# powerdown bench
@pytest.fixture(scope="module")
def powerdown(kit):
    return simulate(kit, "powerdown", "supply", ["idd_pd_ua", "iref_pd_ua", "out_pd_v"], prints=4)


def test_powerdown_current(powerdown):
    print("0.2 uA for PD, 0.1 uA for each unit of code 1111, then code 0000, and 0.05 uA more in low gain")
    high = [pytest.approx(0.2 + 0.1 * 15, abs=1e-4), pytest.approx(0.2, abs=1e-4)]
    low = [pytest.approx(0.25 + 0.1 * 15, abs=1e-4), pytest.approx(0.25, abs=1e-4)]
    assert powerdown["idd_pd_ua"] == high + low
    assert powerdown["out_pd_v"] == [pytest.approx(0.3, abs=1e-6)] * 4


def test_powerdown_reference_pin(powerdown):
    print("0.3 uA into the reference pin at both codes and in both modes")
    assert powerdown["iref_pd_ua"] == [pytest.approx(0.3, abs=1e-4)] * 4


# bias bench
# The passes take the source DC-coupled, then AC-coupled, then AC-coupled with the coils' DC
# resistance 20 % up.
BIAS_NAMES = ["m1_ma", "rfin_mv", "idd_bias_ma", "m1_drain_v", "vbias_v", "vcas_v", "out_v"]
BIAS_PASSES = [{}, {"source_dc": 0}, {"source_dc": 0, "coil_dc_scale": 1.2}]
CHOKE_R = 2 * math.pi * TONE * 40e-9 / 8


@pytest.fixture(scope="module")
def bias(kit):
    return simulate(kit, "bias", "supply", BIAS_NAMES, BIAS_PASSES)


def test_bias_currents(bias):
    print("0.987 mA in M1 and a 3.6 kohm load")

    # Solve the drop across the supply bondwire's resistance
    current = 0.987e-3
    for _ in range(20):
        current = 0.987e-3 + (VDD - SUPPLY_R * current) / 3.6e3
    assert bias["m1_ma"] == [pytest.approx(0.987, abs=2e-4)] * 3
    assert bias["idd_bias_ma"] == [pytest.approx(current * 1e3, abs=1e-5)] * 3


def test_bias_source_voltage(bias):
    print("M1's source over the choke's DC resistance, with and without the source's path")
    source_path = 50 + BONDWIRE_R + 1e-3
    coupled = 1 / (1 / CHOKE_R + 1 / source_path)
    expected = [0.987 * coupled, 0.987 * CHOKE_R, 0.987 * 1.2 * CHOKE_R]
    assert expected == [pytest.approx(17.48, abs=0.01), pytest.approx(26.92, abs=0.01), pytest.approx(32.31, abs=0.01)]
    assert bias["rfin_mv"] == [pytest.approx(value, rel=1e-4) for value in expected]


def test_bias_voltages(bias):
    print("stage, bias and output nodes")
    expected = {"m1_drain_v": 1.2, "vbias_v": 0.55, "vcas_v": 0.9, "out_v": 0.7}
    assert {name: bias[name] for name in expected} == {name: [pytest.approx(value, abs=1e-6)] * 3
                                                       for name, value in expected.items()}

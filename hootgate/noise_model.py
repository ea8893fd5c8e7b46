# Noise-factor budget of the common-gate stage

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from . import Failure

BOLTZMANN = 1.380649e-23
T0 = 290.0

# Long-channel correlation of induced gate and drain noise (the reference paper, Sect. 4.2)
C_LONG_CHANNEL = 0.395


@dataclass
class Parameters:
    """Block figures at one corner, in SI units."""

    temperature_k: float
    frequency_hz: float

    # M1 at its bias
    g_m: float
    g_mb: float
    g_ds: float
    g_d0: float
    drain_noise: float
    c_gs: float
    delta: float
    correlation: float

    # Stage from an ideal source, and the input network at the pad's inner node
    y_in_re: float
    y_in_im: float
    y_mid_re: float
    y_mid_im: float
    r_source: float
    x_source: float
    g_choke: float
    r_gate: float
    pad_gain: float

    # Stage output and tank
    g_drain: float
    r_p: float
    z_drain: float

    # Other blocks
    follower_noise: float
    stage_noise: float
    stage_transfer: float
    generator_ohm: float

    @property
    def gamma(self):
        return self.drain_noise / (4 * BOLTZMANN * self.temperature_k * self.g_d0)

    @property
    def alpha(self):
        return self.g_m / self.g_d0

    @property
    def g_ms(self):
        return self.g_m + self.g_mb + self.g_ds

    @property
    def z_source(self):
        return complex(self.r_source, self.x_source)

    @property
    def y_in(self):
        return complex(self.y_in_re, self.y_in_im)

    @property
    def y_other(self):
        """Input admittance that carries no channel current.

        M1's drain sits on the cascode's admittance Y_mid, not on a short, so the channel takes
        g_ms / (1 + g_ds / Y_mid) of the input admittance.
        """
        return self.y_in - self.g_ms / (1 + self.g_ds / complex(self.y_mid_re, self.y_mid_im))

    @property
    def q_in(self):
        return 1 / (2 * math.pi * self.frequency_hz * self.c_gs * self.r_source)


# Quantities that must be positive, and those that may be zero
POSITIVE = {"temperature_k", "frequency_hz", "g_m", "g_d0", "drain_noise", "c_gs", "y_in_re", "r_source", "pad_gain",
            "g_drain", "r_p", "z_drain", "stage_transfer", "generator_ohm"}
NOT_NEGATIVE = {"g_mb", "g_ds", "delta", "correlation", "g_choke", "r_gate", "follower_noise", "stage_noise"}


def check(parameters):
    """Fail on a value that no circuit can have."""
    for field in fields(Parameters):
        value = getattr(parameters, field.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise Failure(f"{field.name} is {value!r}, not a finite number")
    if parameters.g_ms <= 0:
        raise Failure(f"g_ms = g_m + g_mb + g_ds is {parameters.g_ms:g} S; it must be positive")
    for field in fields(Parameters):
        value = getattr(parameters, field.name)
        if field.name in POSITIVE and value <= 0:
            raise Failure(f"{field.name} is {value:g}; it must be positive")
        if field.name in NOT_NEGATIVE and value < 0:
            raise Failure(f"{field.name} is {value:g}; it cannot be negative")
    if parameters.pad_gain > 1:
        raise Failure(f"pad_gain is {parameters.pad_gain:g}; a passive network has an available gain of at most 1")
    if parameters.correlation > 1:
        raise Failure(f"correlation is {parameters.correlation:g}; its magnitude is at most 1")
    if parameters.g_ds and complex(parameters.y_mid_re, parameters.y_mid_im) == 0:
        raise Failure("y_mid is zero, so M1's drain has no path for its current")
    if parameters.z_drain < parameters.r_p:
        raise Failure(f"z_drain of {parameters.z_drain:g} ohm is below r_p of {parameters.r_p:g} ohm")
    return parameters


def psi_cg(q_in, delta, gamma, correlation):
    """Share of induced gate noise, Eq. 18 of the reference paper."""
    ratio = delta / (5 * gamma)
    return 1 + (ratio - 2 * correlation * math.sqrt(ratio)) / (q_in ** 2 + 1)


def input_factor(z_source, y_other):
    """|1 + Y_x Z_s|^2 for the input admittance Y_x that carries no channel current.

    With Cgs alone at the input, Y_x = j w Cgs and a real source give the paper's 1 + 1/Q_in^2.
    """
    return abs(1 + y_other * z_source) ** 2


def voltage_gain(g_drain, z_drain, y_in, z_source):
    """|v_drain / v_0| = g_ms R_p / |1 + g_ms R_s + s Cgs R_s| (Eq. 19), written with the stage's own figures.

    g_drain is the source-to-DRAIN transconductance after the cascode, z_drain is |Z(DRAIN)|, and
    y_in is the whole input admittance at RFIN, choke included.
    """
    return g_drain * z_drain / abs(1 + y_in * z_source)


def f_most(gamma, alpha, g_m, g_ms, r_source, factor=1.0, psi=1.0, temperature=T0):
    """F_MOST = 1 + (T / T0) (gamma / alpha) (g_m / g_ms) / (g_ms R_s) |1 + Y_x Z_s|^2 Psi_CG.

    The drain noise is 4 k T (gamma / alpha) g_m, and the source refers it through g_ms.
    """
    return 1 + temperature / T0 * gamma / alpha * (g_m / g_ms) / (g_ms * r_source) * factor * psi


def f_load(r_p, r_source, gain, temperature=T0):
    """F_load = 1 + (T / T0) (R_p / R_s) / |G_v*|^2, which is 1 + 4 R_s / R_p at g_ms R_s = 1."""
    return 1 + temperature / T0 * r_p / r_source / gain ** 2


def f_gate(r_gate, g_m, g_ms, r_source, factor=1.0, temperature=T0):
    """F of M1's gate resistance, a voltage in series with the gate that the source sees through g_m / g_ms."""
    return 1 + temperature / T0 * r_gate * (g_m / g_ms) ** 2 * factor / r_source


def f_choke(g_choke, z_source, temperature=T0):
    """F of the choke's parallel loss, a noise current at the source node."""
    return 1 + temperature / T0 * g_choke * abs(z_source) ** 2 / z_source.real


def f_referred(noise, transfer, r_source):
    """F of a noise density at the output, referred to a source of R_s through the transfer to that output.

    A voltage at the drain goes through |G_v*|, a drain current through the stage's transconductance.
    """
    return 1 + noise / transfer ** 2 / (4 * BOLTZMANN * T0 * r_source)


def f_passive(available_gain, temperature=T0):
    """F of a passive network at temperature T: 1 / G_av at 290 K."""
    return 1 + (1 / available_gain - 1) * temperature / T0


def pad_network(l_bond, r_bond, r_pad, c_pad, frequency, z0=50.0):
    """Bondwire in series, then the pad's lossy capacitance to ground, as a two-port."""
    import numpy as np
    import skrf

    omega = 2 * math.pi * frequency
    series = r_bond + 1j * omega * l_bond
    shunt = 1 / (r_pad + 1 / (1j * omega * c_pad))
    abcd = np.array([[1, series], [0, 1]]) @ np.array([[1, 0], [shunt, 1]])
    band = skrf.Frequency(frequency, frequency, 1, unit="hz")
    return skrf.Network(frequency=band, s=skrf.network.a2s(abcd[None, :, :], z0), z0=z0)


def available_gain(network):
    """G_av of a two-port fed from its port impedance, and the impedance at its output.

    A matched source makes the output's reflection S22, so G_av = |S21|^2 / (1 - |S22|^2).
    """
    s21, s22 = network.s[0, 1, 0], network.s[0, 1, 1]
    z0 = float(network.z0[0, 1].real)
    return abs(s21) ** 2 / (1 - abs(s22) ** 2), z0 * (1 + s22) / (1 - s22)


def noise_figure_db(factor):
    if factor < 1:
        raise Failure(f"a noise factor of {factor:g} is below 1")
    return 10 * math.log10(factor)


def budget(parameters, with_gate_noise=False):
    """Terms of F = 1 + (F_MOST - 1) + (F_load - 1) + (F_others - 1), referred to the generator.

    The stage's terms are found at the pad's inner node and divided by the pad's available gain.
    Induced gate noise enters only when asked for, since the kit's BSIM4 cards (tnoimod = 1) have none.
    """
    p = check(parameters)
    temperature = p.temperature_k
    factor = input_factor(p.z_source, p.y_other)
    psi = psi_cg(p.q_in, p.delta, p.gamma, p.correlation) if with_gate_noise else 1.0
    gain = voltage_gain(p.g_drain, p.z_drain, p.y_in, p.z_source)

    # Terms at the pad's inner node
    inner = {
        "most": f_most(p.gamma, p.alpha, p.g_m, p.g_ms, p.r_source, factor, psi, temperature) - 1,
        "load": f_load(p.r_p, p.r_source, gain, temperature) - 1,
        "choke": f_choke(p.g_choke, p.z_source, temperature) - 1,
        "gate": f_gate(p.r_gate, p.g_m, p.g_ms, p.r_source, factor, temperature) - 1,
        "follower": f_referred(p.follower_noise, gain, p.r_source) - 1,
    }

    # Refer them to the generator
    terms = {name: value / p.pad_gain for name, value in inner.items()}
    terms["pad"] = f_passive(p.pad_gain, temperature) - 1
    terms["stage"] = f_referred(p.stage_noise, p.stage_transfer, p.generator_ohm) - 1
    terms["others"] = sum(terms[name] for name in ("pad", "choke", "gate", "stage", "follower"))
    terms["total"] = 1 + terms["most"] + terms["load"] + terms["others"]
    terms["gain"] = gain
    terms["psi"] = psi
    return terms


def read(path):
    """Parameters from a TOML file of name = number lines."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no parameter file at {path}")
    try:
        table = tomllib.loads(path.read_text(errors="replace"))
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path} does not read as TOML: {error}") from None
    names = [field.name for field in fields(Parameters)]
    if missing := [name for name in names if name not in table]:
        raise Failure(f"{path} lacks {', '.join(missing)}")
    if unknown := sorted(set(table) - set(names)):
        raise Failure(f"{path} holds unknown names {', '.join(unknown)}")
    return check(Parameters(**{name: table[name] for name in names}))


def write(parameters, path):
    lines = [f"{field.name} = {getattr(parameters, field.name)!r}" for field in fields(Parameters)]
    Path(path).write_text("\n".join(lines) + "\n")


def report(parameters, terms, igate_terms=None):
    """The 'name = number' lines of the budget."""
    p = parameters
    lines = [
        f"gm_ms = {p.g_m * 1e3:.4f}",
        f"gmb_ms = {p.g_mb * 1e3:.4f}",
        f"gds_ms = {p.g_ds * 1e3:.4f}",
        f"gms_ms = {p.g_ms * 1e3:.4f}",
        f"gd0_ms = {p.g_d0 * 1e3:.4f}",
        f"gamma = {p.gamma:.4f}",
        f"alpha = {p.alpha:.4f}",
        f"gamma_over_alpha = {p.gamma / p.alpha:.4f}",
        f"gms_rs = {p.g_ms * p.r_source:.4f}",
        f"cgs_ff = {p.c_gs * 1e15:.2f}",
        f"q_in = {p.q_in:.3f}",
        f"rs_ohm = {p.r_source:.3f}",
        f"input_factor = {input_factor(p.z_source, p.y_other):.4f}",
        f"rp_ohm = {p.r_p:.2f}",
        f"zd_ohm = {p.z_drain:.2f}",
        f"gain_v0 = {terms['gain']:.4f}",
        f"pad_gain = {p.pad_gain:.5f}",
        f"f_most_term = {terms['most']:.4f}",
        f"f_load_term = {terms['load']:.4f}",
        f"f_others_term = {terms['others']:.4f}",
        f"pad_term = {terms['pad']:.4f}",
        f"choke_term = {terms['choke']:.4f}",
        f"gate_term = {terms['gate']:.4f}",
        f"stage_term = {terms['stage']:.4f}",
        f"follower_term = {terms['follower']:.4f}",
        f"f_model = {terms['total']:.4f}",
        f"nf_model_db = {noise_figure_db(terms['total']):.4f}",
    ]
    if igate_terms:
        lines += [f"psi_cg = {igate_terms['psi']:.5f}",
                  f"nf_model_igate_db = {noise_figure_db(igate_terms['total']):.4f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hootgate.noise_model")
    parser.add_argument("parameters", help="TOML file of block figures")
    parser.add_argument("--gate-noise", action="store_true", help="add long-channel induced gate noise")
    options = parser.parse_args(argv)
    try:
        parameters = read(options.parameters)
        terms = budget(parameters, options.gate_noise)
        for line in report(parameters, terms):
            print(line)
    except Failure as failure:
        print(f"noise_model: failed: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

# Noise model against the transistors

import dataclasses
import math
import os
from pathlib import Path

from . import Failure, deck, gate_noise, netlist, noise_model, progress, raw, run_main

COMMAND = "hootgate.model"
RUN_FILES = ("header", "netlist", "dir")
FREQUENCY = 868.3e6
TOP = "cells/lna.spice"
CORE = "cells/lna_core.spice"
PACKAGE = "benches/package.inc"
CODE = "benches/bank_code.inc"

# Noise band: three points around f0, read at the middle one
NOISE = f"lin 3 {FREQUENCY - 0.1e6:.0f} {FREQUENCY + 0.1e6:.0f} 1"

# Bias pieces of the bench that every block needs
REFERENCE = ("vrefsupply", "iref_set", "xref_d", "xref_m", "viref", "rpd")
DRIVERS = ("vgain", "rgain", "vcode3", "vcode2", "vcode1", "vcode0", "rcode3", "rcode2", "rcode1", "rcode0")
PAD = ("rsrc", "lbond", "rbond", "rpad", "cpad")
SUPPLY = ("lvdd", "rvdd", "lvss")
MIXER = ("xmixer", "xcmix")

# Input blocks: the replica senses RFIN, so every block with the bias also has the choke
INPUT = ("xbias", "xstage", "xesd", "xls")

# Ideal supply, and the drain held at it through a noiseless 1 ohm sense
SUPPLY_IDEAL = ["vsupply vdd 0 {vdd}"]
SENSE = ["vdrain drain_top 0 {vdd}", "rsense drain_top drain 1 noisy=0"]


def elements(path):
    """{name: line} of the element lines of a deck or subcircuit body, and its include paths."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no such file: {path}")
    found, includes = {}, []
    for line in netlist.logical_lines(path.read_text(errors="replace")):
        word = line.split()[0].lower()
        if word.startswith(".inc"):
            includes.append((path.parent / line.split()[1].strip("'\"")).resolve())
        elif not word.startswith("."):
            found[word] = line
    return found, includes


def rename(line, mapping):
    """An element line with its nodes renamed; X lines end their nodes at the model."""
    words = line.split()
    if words[0][0].lower() == "x":
        count = len(netlist.instance(line).nodes)
    else:
        count = 2
    nodes = [mapping.get(node.lower(), node.lower()) for node in words[1:1 + count]]
    return " ".join([words[0], *nodes, *words[1 + count:]])


def value(line):
    """The value of a two-terminal R, L or C line."""
    return netlist.number(line.split()[3])


class Design:
    """The top level and the bench's package, read by element name."""

    def __init__(self, root):
        self.root = Path(root)
        self.top, self.includes = elements(self.root / TOP)
        self.package, _ = elements(self.root / PACKAGE)

        # Read the leaves of the drawn core on the top level's own net names
        if "xcore" not in self.top:
            raise Failure(f"{TOP} has no instance xcore")
        cores, _ = netlist.parse((self.root / CORE).read_text(errors="replace"))
        if "lna_core" not in cores:
            raise Failure(f"{CORE} defines no subcircuit lna_core")
        joined = dict(zip(cores["lna_core"].ports, netlist.instance(self.top.pop("xcore")).nodes))
        if any(port != net.lower() for port, net in joined.items()):
            raise Failure(f"{TOP} joins lna_core's ports to nets of other names: {joined}")
        core, _ = elements(self.root / CORE)
        self.top.update(core)
        self.parameters = [line for line in netlist.logical_lines((self.root / PACKAGE).read_text(errors="replace"))
                           if line.split()[0].lower() == ".param"]
        for name in ("xstage", "xesd", "xbias", "xbank", "xfollow", "xls", "xld"):
            if name not in self.top:
                raise Failure(f"{TOP} has no instance {name}")
        for name in REFERENCE + DRIVERS + PAD + SUPPLY + MIXER + ("xdut",):
            if name not in self.package:
                raise Failure(f"{PACKAGE} has no element {name}")

        # Top-level ports as the package wires them
        circuits, _ = netlist.parse((self.root / TOP).read_text(errors="replace"))
        if "lna" not in circuits:
            raise Failure(f"{TOP} defines no subcircuit lna")
        self.ports = dict(zip(circuits["lna"].ports, netlist.instance(self.package["xdut"]).nodes))

    def blocks(self, names, supply="vdd", ground="0"):
        mapping = self.ports | {"vdd": supply, "vss": ground}
        return [rename(self.top[name], mapping) for name in names]

    def bench(self, names, ground="0"):
        return [rename(self.package[name], {"vssi": ground}) for name in names]

    def common(self, ground="0"):
        """Coil model, bank code, the package's parameters (GAIN high), reference and drivers."""
        lines = [f'.include "{path}"' for path in self.includes]
        lines.append(f'.include "{(self.root / CODE).resolve()}"')
        lines += self.parameters + ["vpd pd_drive 0 0"] + self.bench(REFERENCE + DRIVERS, ground)
        return lines

    def pad(self):
        return {name: value(self.package[name]) for name in PAD}


def m1_lines(text):
    """M1's lines in cg_stage: every thin-oxide MOS whose gate is on the gate net."""
    lines, inside = [], False
    for line in netlist.logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == "cg_stage"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            item = netlist.instance(line)
            if netlist.MOS_MODEL.match(item.model) and item.nodes[1] in ("gate1", "gate1_poly"):
                lines.append(item)
    if not lines:
        raise Failure("no M1 found in cg_stage (a MOS with its gate on gate1)")
    return lines


def middle_net(m1):
    """M1's drain net: the end that is not the stage's input."""
    ends = {node for item in m1 for node in (item.nodes[0], item.nodes[2])} - {"rfin"}
    if len(ends) != 1:
        raise Failure(f"M1's drain is not one net: {sorted(ends)}")
    return ends.pop()


def one(found, name):
    numbers = found[name]
    if len(numbers) != 1:
        raise Failure(f"{name} was printed {len(numbers)} times")
    return numbers[0]


def simulate(folder, name, title, header, cells, circuit, control, names):
    path = deck.write_deck(folder / f"{name}.sp", title, header, [], cells, circuit, control)
    progress(COMMAND, f"running {path.name}")
    found = deck.run(path, folder, names)
    return {key: one(found, key) for key in names}


def spectrum(path, keep):
    """Noise densities at f0 from a raw file: the total and the sum of the generators that keep() accepts."""
    vectors = raw.read(path)
    if "onoise_spectrum" not in vectors:
        raise Failure(f"{path} holds no output noise")
    total = vectors["onoise_spectrum"][1] ** 2
    chosen = every = 0.0

    # Take each device's own total: a MOS total ends at its model name, a resistor's has no suffix
    for name, values in vectors.items():
        if name.startswith("onoise.m.") and name.split(".")[-1].startswith("msky130"):
            pass
        elif name.startswith("onoise_") and name != "onoise_spectrum" and not name.endswith(("_thermal", "_1overf")):
            pass
        else:
            continue
        every += values[1] ** 2
        if keep(name):
            chosen += values[1] ** 2

    # The generators must add up to the total, or a name was misread
    if not math.isclose(every, total, rel_tol=0.01):
        raise Failure(f"the generators in {path} add up to {every:.4g} V^2/Hz against a total of {total:.4g}")
    return total, chosen


class Bench:
    """Block decks at one corner, written and run in one folder."""

    def __init__(self, root, header, netlist_path, folder):
        self.folder = Path(folder)
        self.header = Path(header).resolve()
        source = Path(netlist_path)
        if not source.is_file():
            raise Failure(f"no netlist at {source}")
        self.design = Design(root)

        # Insert the gate resistors that the drawn fingers give
        self.text, self.resistances = gate_noise.with_gate_resistors(source.read_text(errors="replace"))
        self.cells = self.folder / "gate_resistance.spice"
        self.cells.write_text(self.text)

    def run(self, name, title, circuit, control, names):
        return simulate(self.folder, name, title, self.header, self.cells, circuit, control, names)

    def stage(self, m1):
        """Stage from an ideal source: M1's bias, the drain transconductance and the admittances at RFIN and M1's drain."""
        design = self.design
        circuits, _ = netlist.parse(self.text)
        if "cg_stage" not in circuits:
            raise Failure("the netlist defines no cg_stage")
        outside = dict(zip(circuits["cg_stage"].ports, netlist.instance(design.blocks(("xstage",))[0]).nodes))
        nets = sorted({node for item in m1 for node in item.nodes})
        probes = [outside.get(net, f"xstage.{net}") for net in nets]

        # Bias and transconductance
        control = ["op"]
        control += [f"let node_{index} = {'0' if probe == '0' else f'v({probe})'}" for index, probe in enumerate(probes)]
        control += [f"print node_{index}" for index in range(len(nets))]
        control += [f"ac lin 1 {FREQUENCY:.0f} {FREQUENCY:.0f}",
                    "let idrain = v(drain_top) - v(drain)", "let yin = -i(vsource)",
                    "let g_drain = abs(idrain)", "let y_in_re = real(yin)", "let y_in_im = imag(yin)",
                    "print g_drain y_in_re y_in_im"]

        # Pull a current out of M1's drain
        middle = middle_net(m1)
        control += ["alter @vsource[acmag] = 0", "alter @iprobe[acmag] = 1", f"ac lin 1 {FREQUENCY:.0f} {FREQUENCY:.0f}",
                    f"let ymid = -1 / v(xstage.{middle})", "let y_mid_re = real(ymid)", "let y_mid_im = imag(ymid)",
                    "print y_mid_re y_mid_im"]
        circuit = SUPPLY_IDEAL + design.common() + design.blocks(INPUT) + SENSE
        circuit += ["vsource rfin 0 dc 0 ac 1", f"iprobe xstage.{middle} 0 dc 0 ac 0"]
        names = [f"node_{index}" for index in range(len(nets))] + ["g_drain", "y_in_re", "y_in_im", "y_mid_re", "y_mid_im"]
        found = self.run("stage", "stage from an ideal source", circuit, control, names)
        found["voltages"] = {net: found.pop(f"node_{index}") for index, net in enumerate(nets)}
        return found

    def device(self, m1, voltages):
        """M1 alone at its bias: small-signal figures and drain noise, then g_d0 at zero drain-source voltage."""
        circuit, control = [], ["op"]
        for index, item in enumerate(m1):
            first, gate, second, bulk = item.nodes
            drain, source = (first, second) if voltages[first] >= voltages[second] else (second, first)
            circuit.append(f"xm1_{index} d g s b {item.text.split(None, 5)[5]}")
            name = f"@m.xm1_{index}.m{item.model}"
            control += [f"let gm_{index} = {name}[gm]", f"let gmb_{index} = {name}[gmbs]", f"let gds_{index} = {name}[gds]",
                        f"let cgs_{index} = {name}[cgs]", f"let id_{index} = {name}[id]",
                        f"print gm_{index} gmb_{index} gds_{index} cgs_{index} id_{index}"]
        bias = {"d": voltages[drain], "g": voltages[gate], "s": voltages[source], "b": voltages[bulk]}
        circuit += [f"vd d_top 0 {bias['d']:.6g}", "rsense d_top d 1 noisy=0", f"vg g 0 dc {bias['g']:.6g} ac 1",
                    f"vs s 0 {bias['s']:.6g}", f"vb b 0 {bias['b']:.6g}"]
        control += [f"noise v(d_top, d) vg {NOISE}", "setplot noise1", "let drain_noise = onoise_spectrum[1]^2",
                    "print drain_noise", f"alter @vd[dc] = {bias['s']:.6g}", "op"]
        control += [f"let gd0_{index} = @m.xm1_{index}.m{item.model}[gds]" for index, item in enumerate(m1)]
        control += [f"print gd0_{index}" for index in range(len(m1))]
        kinds = ("gm", "gmb", "gds", "cgs", "id", "gd0")
        names = [f"{kind}_{index}" for index in range(len(m1)) for kind in kinds]
        found = self.run("m1", "M1 at its bias", circuit, control, names + ["drain_noise"])
        total = {kind: sum(found[f"{kind}_{index}"] for index in range(len(m1))) for kind in kinds}
        total["drain_noise"] = found["drain_noise"]
        return total

    def stage_generator(self, m1):
        """Stage from the generator through the pad: the rest of its noise, its transfer and its output admittance."""
        design = self.design

        # M1, its gate resistor, the choke and the pad have terms of their own
        excluded = tuple(f"onoise.m.xstage.{item.name}." for item in m1)
        excluded += ("onoise_r.xstage.rgate_m1", "onoise_r.xls.", "onoise_rbond", "onoise_rpad", "onoise_rsrc")

        # An ac run ahead of .noise would rename its plot, so .noise comes first
        control = [f"noise v(drain_top, drain) vgen {NOISE}", "setplot noise1", "write stage_noise.raw",
                   f"ac lin 1 {FREQUENCY:.0f} {FREQUENCY:.0f}",
                   "let transfer = abs(v(drain_top) - v(drain))", "print transfer",
                   "alter @vgen[acmag] = 0", "alter @vdrain[acmag] = 1",
                   f"ac lin 1 {FREQUENCY:.0f} {FREQUENCY:.0f}",
                   "let yout = (v(drain_top) - v(drain)) / v(drain)",
                   "let y_out_re = real(yout)", "let y_out_im = imag(yout)", "print y_out_re y_out_im"]
        circuit = SUPPLY_IDEAL + design.common() + design.blocks(INPUT) + SENSE
        circuit += design.bench(PAD) + ["vgen gen 0 dc 0 ac 1"]
        found = self.run("stage_generator", "stage from the generator", circuit, control,
                         ["transfer", "y_out_re", "y_out_im"])
        _, found["noise"] = spectrum(self.folder / "stage_noise.raw", lambda name: not name.startswith(excluded))
        return found

    def tank(self):
        """Impedance at DRAIN of everything but the stage, on the package's supply wires, and the choke alone."""
        design = self.design
        rest = [name for name in design.top if name != "xstage"]
        choke = rename(design.top["xls"], design.ports | {"rfin": "choke", "vss": "0"}).split(None, 1)[1]
        circuit = ["vsupply vdd_ext 0 {vdd}"] + design.common("vssi") + design.bench(SUPPLY + MIXER, "vssi")
        circuit += design.blocks(rest, "vddi", "vssi")
        circuit += ["iprobe vssi drain dc 0 ac 1", f"xchoke {choke}", "vchoke choke 0 dc 0 ac 1"]
        control = [f"ac lin 1 {FREQUENCY:.0f} {FREQUENCY:.0f}",
                   "let ztank = v(drain) - v(vssi)", "let z_tank_re = real(ztank)", "let z_tank_im = imag(ztank)",
                   "let g_choke = real(-i(vchoke))", "print z_tank_re z_tank_im g_choke"]
        return self.run("tank", "tank at DRAIN", circuit, control, ["z_tank_re", "z_tank_im", "g_choke"])

    def follower(self):
        """Follower's input noise, from an ideal source at the drain's level."""
        design = self.design
        circuit = SUPPLY_IDEAL + design.common() + design.blocks(("xbias", "xfollow", "xls")) + design.bench(MIXER)
        circuit.append("vin drain 0 dc {vdd} ac 1")
        control = [f"noise v(out) vin {NOISE}", "setplot noise1", "let follower_noise = inoise_spectrum[1]^2",
                   "print follower_noise"]
        return self.run("follower", "follower input noise", circuit, control, ["follower_noise"])

    def pad(self):
        """Pad and bondwire as a two-port: available gain and the impedance that the stage sees."""
        values = self.design.pad()
        network = noise_model.pad_network(values["lbond"], values["rbond"], values["rpad"], values["cpad"], FREQUENCY,
                                          values["rsrc"])
        gain, impedance = noise_model.available_gain(network)
        return gain, impedance, values["rsrc"]

    def parameters(self, temperature):
        m1 = m1_lines(self.text)
        stage = self.stage(m1)
        device = self.device(m1, stage["voltages"])
        progress(COMMAND, f"M1 at {device['id'] * 1e3:.3f} mA: gm {device['gm'] * 1e3:.2f} mS, "
                          f"gmb {device['gmb'] * 1e3:.2f} mS, gds {device['gds'] * 1e3:.2f} mS")
        matched = self.stage_generator(m1)
        tank = self.tank()
        follower = self.follower()
        pad_gain, z_source, generator = self.pad()

        # DRAIN carries the tank and the stage's output
        y_drain = 1 / complex(tank["z_tank_re"], tank["z_tank_im"]) + complex(matched["y_out_re"], matched["y_out_im"])
        z_drain = 1 / y_drain
        parameters = noise_model.Parameters(
            temperature_k=temperature, frequency_hz=FREQUENCY,
            g_m=device["gm"], g_mb=device["gmb"], g_ds=device["gds"], g_d0=device["gd0"],
            drain_noise=device["drain_noise"], c_gs=abs(device["cgs"]),
            delta=0.0, correlation=noise_model.C_LONG_CHANNEL,
            y_in_re=stage["y_in_re"], y_in_im=stage["y_in_im"],
            # The probe sees M1's own output conductance beside the cascode
            y_mid_re=stage["y_mid_re"] - device["gds"], y_mid_im=stage["y_mid_im"],
            r_source=z_source.real, x_source=z_source.imag,
            g_choke=tank["g_choke"], r_gate=self.resistances["m1"], pad_gain=pad_gain,
            g_drain=stage["g_drain"], r_p=z_drain.real, z_drain=abs(z_drain),
            follower_noise=follower["follower_noise"], stage_noise=matched["noise"],
            stage_transfer=matched["transfer"], generator_ohm=generator)

        # Long-channel ratio of induced gate noise to drain noise, delta = 2 gamma
        return dataclasses.replace(parameters, delta=2 * parameters.gamma)


def main(argv=None):
    parser = deck.command_parser(COMMAND, RUN_FILES)
    parser.add_argument("--bench", default="benches/noise.sp")
    options = parser.parse_args(argv)
    deck.require(options, RUN_FILES)
    if "SIGNOFF_TEMP" not in os.environ:
        raise Failure("SIGNOFF_TEMP is not set, so the corner's temperature is unknown")
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    bench = Bench(Path.cwd(), options.header, options.netlist, options.dir)

    # Block figures and the model
    parameters = bench.parameters(temperature)
    noise_model.write(parameters, bench.folder / "parameters.toml")
    terms = noise_model.budget(parameters)
    with_gate_noise = noise_model.budget(parameters, with_gate_noise=True)
    for line in noise_model.report(parameters, terms, with_gate_noise):
        print(line)

    # Whole LNA on transistors, with the same gate resistors
    transistor = gate_noise.noise_figure(options.bench, bench.folder / "lna_noise.sp", bench.header, bench.cells,
                                         COMMAND)
    model = noise_model.noise_figure_db(terms["total"])
    print(f"nf_transistor_db = {transistor:.4f}")
    print(f"nf_error_db = {abs(model - transistor):.4f}")


if __name__ == "__main__":
    run_main(COMMAND, main)

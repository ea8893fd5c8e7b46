# Diffusion stress on the LNA's bias point

import dataclasses
import math
import re
import tomllib
from pathlib import Path

from . import Failure, deck, netlist, progress, run_main

COMMAND = "hootgate.stress"
RUN_FILES = ("header", "netlist", "dir")
NETS = ("cell", "model", "gate")
SIZES = ("w", "l", "sa", "sb", "sd")
SUMMED = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
REPLACED = ("w", "nf", "m", "mult", "sa", "sb", "sd", *SUMMED)
SETTING = re.compile(r"(\w+)\.(sa|sb|sd)=([0-9]*\.?[0-9]+)")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


@dataclasses.dataclass(frozen=True)
class Geometry:
    """A device's finger size and its drawn diffusion context, in um."""
    name: str
    cell: str
    model: str
    gate: str
    channel: tuple
    w: float
    l: float
    nf: int
    sa: float
    sb: float
    sd: float

    def inverse(self, distance):
        """BSIM4's mean of 1 / (distance + L/2 + i (sd + L)) over the fingers, in 1/um."""
        return sum(1.0 / (distance + self.l / 2 + i * (self.sd + self.l)) for i in range(self.nf)) / self.nf


def read_geometry(path):
    """({name: Geometry}, {device: reference}) from a geometry table."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no geometry table at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path}: {error}") from None
    if unknown := sorted(set(table) - {"device", "match"}):
        raise Failure(f"{path} has sections {', '.join(unknown)}, beside [device.NAME] and [match]")
    if not table.get("device"):
        raise Failure(f"{path} has no [device.NAME] sections")

    # Check each device's entry
    devices = {}
    for name, entry in table["device"].items():
        where = f"{path} [device.{name}]"
        expected = {*NETS, *SIZES, "channel", "nf"}
        if missing := sorted(expected - set(entry)):
            raise Failure(f"{where} lacks {', '.join(missing)}")
        if extra := sorted(set(entry) - expected):
            raise Failure(f"{where} has unknown keys {', '.join(extra)}")
        if not all(isinstance(entry[key], str) and entry[key] for key in NETS):
            raise Failure(f"{where}: cell, model and gate must be names")
        channel = entry["channel"]
        if not (isinstance(channel, list) and len(channel) == 2 and all(isinstance(net, str) and net for net in channel)):
            raise Failure(f"{where}: channel must name the two nets of the source and drain")
        if not all(isinstance(entry[key], (int, float)) and entry[key] > 0 for key in SIZES):
            raise Failure(f"{where}: w, l, sa, sb and sd must be positive numbers of um")
        if not (isinstance(entry["nf"], int) and entry["nf"] >= 1):
            raise Failure(f"{where}: nf must be a whole number of fingers")
        devices[name] = Geometry(name, entry["cell"].lower(), entry["model"].lower(), entry["gate"].lower(),
                                 tuple(sorted(net.lower() for net in channel)),
                                 *(float(entry[key]) for key in ("w", "l")), entry["nf"],
                                 *(float(entry[key]) for key in ("sa", "sb", "sd")))

    # Check that each pair names two devices of the table
    pairs = table.get("match", {})
    for device, reference in pairs.items():
        if device not in devices or reference not in devices:
            raise Failure(f"{path} [match] pairs {device} with {reference}, and the table lacks one of them")
    return devices, pairs


def apply_settings(devices, settings):
    """The devices with NAME.sa=UM, NAME.sb=UM or NAME.sd=UM applied."""
    devices = dict(devices)
    for setting in settings:
        match = SETTING.fullmatch(setting.strip())
        if not match:
            raise Failure(f"the setting {setting!r} is not NAME.sa=UM, NAME.sb=UM or NAME.sd=UM")
        name, key, value = match[1], match[2], float(match[3])
        if name not in devices:
            raise Failure(f"the setting {setting!r} names {name}, which the geometry table does not hold")
        if value <= 0:
            raise Failure(f"the setting {setting!r} is not a positive distance")
        devices[name] = dataclasses.replace(devices[name], **{key: value})
    return devices


def _parameters(line):
    """{name: text} of the parameters of an X line."""
    item = netlist.instance(line)
    found = {}
    for word in line.split()[len(item.nodes) + 2:]:
        if "=" not in word:
            raise Failure(f"a parameter without a value on {line[:80]!r}")
        key, value = word.split("=", 1)
        found[key.lower()] = value
    return item, found


def _fingers(item, parameters):
    """(copies, fingers of one copy, finger width in um) of a MOS line."""
    nf = netlist.number(parameters.get("nf", "1"))
    copies = netlist.number(parameters.get("m", "1"))
    if "w" not in parameters or "l" not in parameters:
        raise Failure(f"{item.name} has no w or l: {item.text[:80]!r}")
    width = netlist.number(parameters["w"])
    if width < 1e-3:
        raise Failure(f"{item.name} gives w in metres, and the geometry table is in um: {item.text[:80]!r}")
    if nf < 1 or copies < 1 or nf != round(nf) or copies != round(copies):
        raise Failure(f"{item.name} has {nf:g} fingers and {copies:g} copies, not whole numbers: {item.text[:80]!r}")
    return round(copies), round(nf), width / nf


def _matches(geometry, item, parameters):
    if item.model != geometry.model or len(item.nodes) != 4 or item.nodes[1] != geometry.gate:
        return False
    if tuple(sorted((item.nodes[0], item.nodes[2]))) != geometry.channel:
        return False
    _, _, width = _fingers(item, parameters)
    return math.isclose(width, geometry.w, rel_tol=1e-6) and math.isclose(netlist.number(parameters["l"]), geometry.l,
                                                                            rel_tol=1e-6)


def _joined(geometry, parts):
    """One line of nf fingers for the matched lines of a device, in the first line's terminal order."""
    first, _ = parts[0]
    drain, source = first.nodes[0], first.nodes[2]
    totals = dict.fromkeys(SUMMED, 0.0)
    kept = {}
    for item, parameters in parts:
        copies, nf, _ = _fingers(item, parameters)
        swapped = item.nodes[0] != drain
        for key in SUMMED:
            if key in parameters:
                totals[SWAPPED[key] if swapped else key] += copies * netlist.number(parameters[key])
        for key, value in parameters.items():
            if key not in REPLACED and key != "l":
                kept.setdefault(key, value)
    words = [first.name, drain, first.nodes[1], source, first.nodes[3], first.model,
             f"w={geometry.w * geometry.nf:.6g}", f"l={geometry.l:.6g}", f"nf={geometry.nf}"]
    words += [f"{key}={totals[key]:.6g}" for key in SUMMED]
    words += [f"{key}={value}" for key, value in kept.items()]
    words += [f"{key}={getattr(geometry, key):.6g}" for key in ("sa", "sb", "sd")]
    return " ".join(words)


def rewrite(text, devices):
    """The netlist with each table device written as one line of its nf fingers, with sa, sb and sd.

    Returns the new text and {name: number of lines replaced}.
    """
    lines = netlist.logical_lines(text)
    cells = {line.split()[1].lower() for line in lines if line.split()[0].lower() == ".subckt"}
    for geometry in devices.values():
        if geometry.cell not in cells:
            raise Failure(f"the netlist has no subcircuit {geometry.cell}, which holds {geometry.name}")

    # Find each device's lines in its own subcircuit
    found = {name: [] for name in devices}
    where = {}
    cell = None
    for index, line in enumerate(lines):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            cell = line.split()[1].lower()
        elif keyword == ".ends":
            cell = None
        elif keyword.startswith("x") and cell is not None:
            item, parameters = _parameters(line)
            owners = [name for name, geometry in devices.items()
                      if geometry.cell == cell and _matches(geometry, item, parameters)]
            if len(owners) > 1:
                raise Failure(f"{item.name} in {cell} fits both {' and '.join(owners)}")
            if owners:
                found[owners[0]].append((item, parameters))
                where[index] = owners[0]

    # Check that every device is there with all its fingers
    for name, parts in found.items():
        geometry = devices[name]
        if not parts:
            raise Failure(f"no device {name} in {geometry.cell}: no {geometry.model} with gate {geometry.gate} between "
                          f"{' and '.join(geometry.channel)}, w {geometry.w:g} and l {geometry.l:g}")
        fingers = sum(copies * nf for copies, nf, _ in (_fingers(*part) for part in parts))
        if fingers != geometry.nf:
            raise Failure(f"{name} has {fingers} fingers in {geometry.cell}, and the geometry table says {geometry.nf}")

    # Write each device where its first line stood
    written, done = [], set()
    for index, line in enumerate(lines):
        name = where.get(index)
        if name is None:
            written.append(line)
        elif name not in done:
            written.append(_joined(devices[name], found[name]))
            done.add(name)
    return "\n".join(written) + "\n", {name: len(parts) for name, parts in found.items()}


def restated(header, circuit):
    """The header's .param lines for the names that the circuit sets again.

    The bench's own defaults come after the header in the deck, and the last definition wins, so
    the corner's values are given once more after the circuit.
    """
    def assignments(lines):
        found = {}
        for line in lines:
            if line.strip().lower().startswith(".param"):
                found |= {name.lower(): value for name, value in ASSIGNMENT.findall(line.strip()[len(".param"):])}
        return found

    path = Path(header)
    if not path.is_file():
        raise Failure(f"no header at {path}")
    corner = assignments(path.read_text(errors="replace").splitlines())
    own = assignments(circuit)
    return [f".param {name}={value}" for name, value in corner.items() if name in own]


def main(argv=None):
    parser = deck.command_parser(COMMAND, RUN_FILES)
    parser.add_argument("--bench", default="benches/bias.sp")
    parser.add_argument("--geometry", default="benches/stress/geometry.toml")
    parser.add_argument("--set", action="append", default=[], metavar="NAME.KEY=UM",
                        help="replace a device's sa, sb or sd, such as MR.sa=0.8")
    options = parser.parse_args(argv)
    deck.require(options, RUN_FILES)

    # Read the drawn context and report each matched pair
    devices, pairs = read_geometry(options.geometry)
    devices = apply_settings(devices, options.set)
    for setting in options.set:
        progress(COMMAND, f"set {setting}")
    for name, reference in pairs.items():
        device, other = devices[name], devices[reference]
        ratios = [device.inverse(getattr(device, key)) / other.inverse(getattr(other, key)) - 1 for key in ("sa", "sb")]
        progress(COMMAND, f"{name} against {reference}: mean 1/SA {device.inverse(device.sa):.4f} against "
                          f"{other.inverse(other.sa):.4f} /um ({ratios[0]:+.1%}), mean 1/SB "
                          f"{device.inverse(device.sb):.4f} against {other.inverse(other.sb):.4f} /um ({ratios[1]:+.1%})")

    # Write the netlist with the distances
    source = Path(options.netlist)
    if not source.is_file():
        raise Failure(f"no netlist at {source}")
    text, replaced = rewrite(source.read_text(errors="replace"), devices)
    folder = Path(options.dir)
    stressed = folder / "cells_stress.spice"
    stressed.write_text(f"* {source.name} with the drawn diffusion context of the matched devices\n" + text)
    for name, count in replaced.items():
        geometry = devices[name]
        lines = "line" if count == 1 else "lines"
        fingers = "finger" if geometry.nf == 1 else "fingers"
        progress(COMMAND, f"{name}: {count} {lines} of {geometry.cell} written as {geometry.nf} {fingers}, "
                          f"sa {geometry.sa:g}, sb {geometry.sb:g}, sd {geometry.sd:g} um")

    # Run the bias bench on it
    circuit = deck.circuit_lines(options.bench)
    circuit += restated(options.header, circuit)
    control = deck.control_lines(options.bench)
    path = deck.write_deck(folder / "stress.sp", "bias point with diffusion stress", Path(options.header).resolve(), [],
                           stressed.resolve(), circuit, control)
    progress(COMMAND, f"running ngspice on {path}")
    found = deck.run(path, folder, ["m1_ma"])["m1_ma"]
    if len(found) != 1:
        raise Failure(f"the bias bench printed {len(found)} values of m1_ma, not one")
    print(f"m1_stress_ma = {found[0]:.5f}")


if __name__ == "__main__":
    run_main(COMMAND, main)

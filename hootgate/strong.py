# Strong-signal tone gain and device voltages

import math
from pathlib import Path

import numpy as np

from . import Failure, deck, netlist, progress, raw, run_main

COMMAND = "hootgate.strong"
RUN_FILES = ("header", "netlist", "dir")
TONE = 868.3e6
STEP = 20e-12
START = 1.0e-6
CYCLES = 87
SMALL_EMF = 6.325e-3
LARGE_EMF = 63.25e-3
LOW_GAIN_EMF = 0.2
BITS = ("code3", "code2", "code1", "code0")
PROBES = ("out", "rfin", "vddi", "vssi")


# Runs: label, tone EMF, every bank bit set to 0 or 1 (None for the committed code), GAIN high
# The runs at the bank's ends come last, since alterparam leaves the bits set for the runs after.
RUNS = (("-40 dBm, committed code", SMALL_EMF, None, 1),
        ("-20 dBm, committed code", LARGE_EMF, None, 1),
        ("-40 dBm, low gain", SMALL_EMF, None, 0),
        ("-10 dBm, low gain", LOW_GAIN_EMF, None, 0),
        ("-20 dBm, code 0000", LARGE_EMF, 0, 1),
        ("-20 dBm, code 1111", LARGE_EMF, 1, 1))


def tone_gain_db(time, output, source, tone=TONE, start=START, cycles=CYCLES):
    """Gain at the tone from source to output over whole cycles from start, on a uniform grid."""
    time, output, source = (np.asarray(vector, dtype=float) for vector in (time, output, source))
    if not (len(time) == len(output) == len(source)):
        raise Failure("the time, output and source vectors differ in length")
    window = (time >= start) & (time < start + cycles / tone)
    if window.sum() < 10 * cycles:
        raise Failure(f"{window.sum()} samples from {start * 1e6:.2f} us, fewer than 10 a cycle for {cycles} cycles")
    if abs(time[-1] - time[0] - (len(time) - 1) * (time[1] - time[0])) > 1e-3 * (time[1] - time[0]):
        raise Failure("the record is not on a uniform grid")
    phasor = np.exp(-2j * math.pi * tone * time[window])
    ratio = abs(np.mean(output[window] * phasor)) / abs(np.mean(source[window] * phasor))
    return 20 * math.log10(ratio)


def worst_voltage(devices, data, terminals=(("gate", "source"), ("gate", "drain"), ("drain", "source"))):
    """(volts, device path, terminal pair) of the largest voltage between two terminals of any device."""
    worst = (-1.0, "", "")
    for device in devices:
        for first, second in terminals:
            difference = abs(node(data, getattr(device, first)) - node(data, getattr(device, second))).max()
            if difference > worst[0]:
                worst = (float(difference), device.path, f"{first}-{second}")
    return worst


def node(data, name):
    if name in netlist.GROUND:
        return np.zeros_like(data["time"])
    vector = data.get(f"v({name})")
    if vector is None:
        raise Failure(f"the run saved no vector for node {name}")
    return vector


def control_lines(nodes, runs):
    lines = []
    for index, (_, emf, bits, gain_high) in enumerate(runs):
        lines.append(f"alterparam tone_emf = {emf}")
        lines.append(f"alterparam gain_high = {gain_high}")
        if bits is not None:
            lines += [f"alterparam {bit} = {bits}" for bit in BITS]
        lines.append("reset")

        # Save the nodes a few at a time, since ngspice limits the length of a line
        names = [*PROBES, *nodes]
        for first in range(0, len(names), 8):
            lines.append("save " + " ".join(f"v({name})" for name in names[first:first + 8]))
        lines += [f"tran {STEP} {START + (CYCLES + 10) / TONE} 0 {STEP}", "linearize", f"write strong_{index}.raw",
                  "destroy all"]
    return lines


def main(argv=None):
    parser = deck.command_parser(COMMAND, RUN_FILES)
    parser.add_argument("--bench", default="benches/strong.sp")
    options = parser.parse_args(argv)
    deck.require(options, RUN_FILES)

    # Find the thin-oxide devices of the LNA
    circuit = deck.circuit_lines(options.bench)
    netlist_path = Path(options.netlist)
    circuits, top = netlist.load(netlist_path, circuit)
    devices = netlist.devices(circuits, top)
    nodes = sorted({name for device in devices for name in (device.drain, device.gate, device.source, device.bulk)}
                   - netlist.GROUND - set(PROBES))
    progress(COMMAND, f"{len(devices)} thin-oxide devices on {len(nodes)} nodes")

    # Run the tone at both levels and the bank at both ends
    folder = Path(options.dir)
    path = deck.write_deck(folder / "strong.sp", "strong-signal tone", Path(options.header).resolve(), [],
                           netlist_path.resolve(), circuit, control_lines(nodes, RUNS))
    progress(COMMAND, f"running ngspice on {path} for {len(RUNS)} runs")
    deck.run(path, folder, [])

    # Gain at both levels, device voltages at -20 dBm
    gains, stresses, supplies = [], [], []
    for index, (label, emf, _, _) in enumerate(RUNS):
        data = raw.read(folder / f"strong_{index}.raw")
        gain = tone_gain_db(data["time"], node(data, "out"), node(data, "rfin"))
        gains.append(gain)
        if emf == LARGE_EMF:
            stress = worst_voltage(devices, data)
            junction = worst_voltage(devices, data, (("drain", "bulk"), ("source", "bulk")))
            stresses.append((stress, junction))
            supplies.append(float((node(data, "vddi") - node(data, "vssi")).max()))
            progress(COMMAND, f"{label}: gain {gain:.3f} dB, {stress[0]:.3f} V {stress[2]} on {stress[1]}, "
                              f"{junction[0]:.3f} V {junction[2]} on {junction[1]}")
        else:
            progress(COMMAND, f"{label}: gain {gain:.3f} dB")

    print(f"gain_small_db = {gains[0]:.4f}")
    print(f"gain_large_db = {gains[1]:.4f}")
    print(f"compression_db = {gains[0] - gains[1]:.4f}")
    print(f"gain_low_small_db = {gains[2]:.4f}")
    print(f"gain_low_large_db = {gains[3]:.4f}")
    print(f"low_gain_change_db = {abs(gains[3] - gains[2]):.4f}")
    print(f"device_v_max = {max(stress[0] for stress, _ in stresses):.4f}")
    print(f"junction_v_max = {max(junction[0] for _, junction in stresses):.4f}")
    print(f"supply_v_max = {max(supplies):.4f}")


if __name__ == "__main__":
    run_main(COMMAND, main)

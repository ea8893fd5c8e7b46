# Strong-input burst: VCAS and M1's recovery

# The kit's ESD diode cards stop ngspice's transient once forward-biased, so this bench runs
# with stand-in cards fitted to them at the corner being run (hootgate.standin).

import math
import os
import re
from pathlib import Path

import numpy as np

from . import Failure, deck, netlist, progress, raw, run_main, standin, strong

COMMAND = "hootgate.burst"
RUN_FILES = ("header", "netlist", "dir")
TONE = strong.TONE
SOURCE_OHMS = 50.0
STEP = 20e-12

# Record: idle, burst and quiet, in seconds
# VCAS settles within 0.5 us under a 0 dBm burst at tt, so the burst lasts 868 cycles (1 us).
# M1 came back within 1 % in 0.96 us after it, so 1.5 us of quiet sees the recovery end.
IDLE_START = 0.2e-6
BURST_START = 0.3e-6
BURST_CYCLES = 868
QUIET = 1.5e-6
RECOVERY_DELAY = 0.5e-6

# Probes as benches/bias.sp reads them: M1's current is the drain coil's
VCAS = "v(xdut.xcore.vcas)"
M1_CURRENT = "l.xdut.xld.l1#branch"
M1_CURRENT_RAW = "i(l.xdut.xld.l1)"
PROBES = (VCAS, M1_CURRENT, "v(rfin)", "v(vddi)", "v(vssi)")

VCAS_LIMIT_PCT = 10.0
M1_LIMIT_PCT = 1.0
SOURCE_DC = re.compile(r"^\s*\.param\s+source_dc\s*=\s*(\S+)\s*$", re.I | re.M)


def emf(dbm, ohms=SOURCE_OHMS):
    """Peak EMF of a source that makes dbm available into a matched load."""
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))


def burst_end(start=BURST_START, cycles=BURST_CYCLES, tone=TONE):
    return start + cycles / tone


def cycle_means(time, values, start, stop, tone=TONE):
    """(cycle start times, means) of values over each whole tone cycle from start until stop."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or len(time) < 2:
        raise Failure(f"{len(values)} values for {len(time)} time points")
    if not (np.diff(time) > 0).all():
        raise Failure("the time vector does not rise")
    count = int(math.floor((stop - start) * tone + 1e-6))
    if count < 1:
        raise Failure(f"no whole cycle from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    edges = start + np.arange(count + 1) / tone
    if edges[0] < time[0] or edges[-1] > time[-1] * (1 + 1e-12):
        raise Failure(f"the record from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us misses "
                      f"{start * 1e6:.3f} to {edges[-1] * 1e6:.3f} us")

    # Integrate, then difference at the cycle edges, so that any time grid serves
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
    return edges[:-1], np.diff(np.interp(edges, time, integral)) * tone


def worst_deviation_pct(means, reference):
    """The largest |mean - reference| against |reference|, in percent, and its index."""
    means = np.asarray(means, dtype=float)
    if not len(means):
        raise Failure("no cycle means to judge")
    if reference == 0 or not math.isfinite(reference):
        raise Failure(f"an idle reference of {reference}")
    deviation = abs(means - reference) / abs(reference) * 100
    index = int(deviation.argmax())
    return float(deviation[index]), index


def recovery_time(starts, means, reference, limit_pct, end, tone=TONE):
    """Time from end until the cycle means stay within limit_pct of reference, or None if they never do."""
    starts, means = np.asarray(starts, dtype=float), np.asarray(means, dtype=float)
    outside = np.flatnonzero(abs(means - reference) > abs(reference) * limit_pct / 100)
    if not len(outside):
        return 0.0
    if outside[-1] == len(means) - 1:
        return None
    return max(0.0, float(starts[outside[-1]] + 1 / tone - end))


def forward_voltage(data, diodes):
    """Largest forward voltage across any kit ESD diode, from its flattened nodes."""
    largest = -math.inf
    for part in diodes:
        anode, cathode = (strong.node(data, name) for name in part.nodes)
        largest = max(largest, float((anode - cathode).max()))
    if not math.isfinite(largest):
        raise Failure("no ESD diode to check")
    return largest


def source_coupling(header):
    """1 for a DC-coupled source, 0 for an AC-coupled one, from signoff's parameters."""
    value = os.environ.get("SIGNOFF_SOURCE_DC")
    if value is None:
        match = SOURCE_DC.search(Path(header).read_text(errors="replace"))
        value = match[1] if match else "1"
    try:
        number = float(value)
    except ValueError:
        number = math.nan
    if number not in (0.0, 1.0):
        raise Failure(f"source_dc is {value!r}, not 0 or 1")
    return int(number)


def esd_diodes(netlist_path, circuit):
    """The kit ESD diodes of the LNA, as parts with flattened nodes."""
    circuits, top = netlist.load(netlist_path, circuit)
    found = [part for part in netlist.parts(circuits, top) if part.model in standin.KIT_DIODES]
    if not found:
        raise Failure("the LNA holds no kit ESD diode")
    return found


def main(argv=None):
    parser = deck.command_parser(COMMAND, RUN_FILES)
    parser.add_argument("--bench", default="benches/burst.sp")
    parser.add_argument("--dbm", type=float, default=0.0)
    options = parser.parse_args(argv)
    deck.require(options, RUN_FILES)
    folder = Path(options.dir)
    coupling = source_coupling(options.header)
    level = emf(options.dbm)
    progress(COMMAND, f"{options.dbm:+g} dBm burst (EMF {level * 1e3:.1f} mV peak) of {BURST_CYCLES} cycles, "
                      f"source {'DC' if coupling else 'AC'}-coupled")

    # Swap the kit's ESD diodes for stand-ins fitted at this corner
    circuit = deck.circuit_lines(options.bench)
    diodes = esd_diodes(options.netlist, circuit)
    cells, circuit, _, _ = standin.prepare(options.netlist, options.header, folder, COMMAND, circuit)

    # Run idle, burst and quiet
    end = burst_end() + QUIET
    params = [f".param burst_emf={level:.6g}", f".param burst_start={BURST_START:g}",
              f".param burst_cycles={BURST_CYCLES}", f".param source_dc={coupling}"]
    control = ["save " + " ".join(PROBES), f"tran {STEP:g} {end:.6g} 0 {STEP:g}", "write burst.raw"]
    path = deck.write_deck(folder / "burst.sp", "strong-input burst", Path(options.header).resolve(), [],
                           cells.resolve(), circuit + params, control)
    progress(COMMAND, f"running ngspice on {path} for {end * 1e6:.2f} us")
    deck.run(path, folder, [], timeout=1800)
    figures = measure(raw.read(folder / "burst.raw"), diodes)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


def measure(data, diodes):
    """The burst's figures from its record, with progress lines."""
    for name in (VCAS, M1_CURRENT_RAW):
        if name not in data:
            raise Failure(f"the run saved no vector {name}")
    time, vcas, current = data["time"], data[VCAS], data[M1_CURRENT_RAW]

    # Idle, VCAS during the burst and M1 after it
    end = burst_end() + QUIET
    stop = burst_end()
    _, vcas_idle = cycle_means(time, vcas, IDLE_START, BURST_START)
    _, m1_idle = cycle_means(time, current, IDLE_START, BURST_START)
    vcas_idle, m1_idle = float(vcas_idle.mean()), float(m1_idle.mean())
    starts, vcas_burst = cycle_means(time, vcas, BURST_START, stop)
    vcas_pct, worst = worst_deviation_pct(vcas_burst, vcas_idle)
    progress(COMMAND, f"VCAS idle {vcas_idle:.4f} V, {vcas_burst[worst]:.4f} V at {starts[worst] * 1e6:.3f} us "
                      f"({vcas_pct:.2f} % off), {vcas_burst[-1]:.4f} V at the burst's end")
    starts, m1_after = cycle_means(time, current, stop, end)
    late = starts >= stop + RECOVERY_DELAY
    m1_pct, worst = worst_deviation_pct(m1_after[late], m1_idle)
    recovery = recovery_time(starts, m1_after, m1_idle, M1_LIMIT_PCT, stop)
    progress(COMMAND, f"M1 idle {m1_idle * 1e3:.4f} mA, {m1_after[0] * 1e3:.4f} mA in the first cycle after the "
                      f"burst, worst {m1_pct:.3f} % off from {RECOVERY_DELAY * 1e6:.1f} us after it")
    if recovery is None:
        progress(COMMAND, f"M1 is not back within {M1_LIMIT_PCT:g} % by the end of the record")
    else:
        progress(COMMAND, f"M1 back within {M1_LIMIT_PCT:g} % {recovery * 1e6:.3f} us after the burst")
    forward = forward_voltage(data, diodes)
    if forward > standin.FORWARD_MAX:
        raise Failure(f"an ESD diode reached {forward:.3f} V forward, past the stand-in's fitted "
                      f"{standin.FORWARD_MAX:g} V")

    figures = {"vcas_idle_v": vcas_idle, "vcas_burst_min_v": float(vcas_burst.min()), "vcas_burst_pct": vcas_pct,
               "m1_idle_ma": m1_idle * 1e3, "m1_after_burst_ma": float(m1_after[0] * 1e3),
               "m1_recovery_pct": m1_pct, "m1_recovered": 0 if recovery is None else 1}
    if recovery is not None:
        figures["recovery_us"] = recovery * 1e6
    figures["diode_forward_v"] = forward
    return figures


if __name__ == "__main__":
    run_main(COMMAND, main)

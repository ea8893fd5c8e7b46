# S-parameter views of the packaged LNA

import os
from pathlib import Path

import numpy as np
import skrf
from skrf.network import z2s

from . import Failure, deck, progress, run_main, trim

COMMAND = "hootgate.views"
RUN_FILES = ("header", "netlist", "dir", "corner")
REFERENCE = 50.0

# Sweep of 0.1 MHz steps, so that every band centre falls on a point
START = 700e6
STOP = 1100e6
POINTS = 4001

# Bands: the trim bench's name and centre, with the band's lower and upper edge
EDGES = {"868": (863e6, 870e6), "783": (779e6, 787e6), "915": (902e6, 928e6)}
BANDS = tuple((band, centre, *EDGES[band]) for band, _, centre in trim.BANDS)

# Modes: name, value of gain_high
MODES = (("high", 1), ("low", 0))

# Port 2 at OUT
# Port 2 is driven by a current source and never terminated in the deck. A 50 ohm termination
# would need a DC block, and a block large enough to vanish at 700 MHz made the ac solve lose
# about 1e-4 of S11 to rounding.
PORT2 = ["* Port 2 at OUT, current drive with no DC path",
         "iport2 0 out dc 0 ac 0"]

PORT_TEXT = (f"Port 1: node src of benches/package.inc, the 50 ohm source side of the source bondwire, "
             f"reference {REFERENCE:g} ohm",
             f"Port 2: node out (OUT, the mixer gate) to ground, reference {REFERENCE:g} ohm",
             "Inside the two-port: source bondwire and pad, supply and ground bondwires, IREF mirror, "
             "the LNA with its coils, mixer gate load",
             "Method: two ngspice ac runs, 1 V behind the 50 ohm source with OUT open, then 1 A into OUT "
             "with the source at rest, Z from both and S from Z",
             "Note: S11 holds with port 2 at 50 ohm, and the ac bench's s11 with OUT open "
             "(S11 + S12 S21 / (1 - S22))")


def check_source(circuit):
    """Fail unless the bench drives src from gen through exactly the reference resistance."""
    found = [line.split() for line in circuit if line.split()[:1] == ["rsrc"]]
    if len(found) != 1:
        raise Failure(f"{len(found)} lines of rsrc in the bench, not one")
    words = found[0]
    if words[1:3] != ["gen", "src"] or words[3] != f"{REFERENCE:g}":
        raise Failure(f"rsrc is '{' '.join(words)}', not {REFERENCE:g} ohm from gen to src")
    if not any(line.split()[:2] == ["vgen", "gen"] for line in circuit):
        raise Failure("the bench has no vgen on gen")


def cases(bank, bands=None, modes=None):
    """(band, mode, code, gain_high) for each chosen band and mode, with the committed code of each band."""
    codes = trim.read_codes(bank)
    chosen = []
    for band, *_ in BANDS:
        if bands and band not in bands:
            continue
        for mode, gain_high in MODES:
            if modes and mode not in modes:
                continue
            chosen.append((band, mode, codes[band], gain_high))
    if not chosen:
        raise Failure(f"no case among bands {bands} and modes {modes}")
    return chosen


def label(band, mode):
    return f"{band}_{mode}"


def control_lines(chosen):
    sweep = f"ac lin {POINTS} {START:.6g} {STOP:.6g}"
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "save v(src) v(out)"]
    for band, mode, code, gain_high in chosen:
        # Set the band's code and the mode
        lines += [f"alterparam {name} = {value}" for name, value in trim.bits(code).items()]
        lines += [f"alterparam gain_high = {gain_high}", "reset"]

        # Drive each port in turn
        for port, (source, other) in enumerate((("vgen", "iport2"), ("iport2", "vgen")), start=1):
            lines += [f"alter @{source}[acmag] = 1", f"alter @{other}[acmag] = 0", sweep,
                      f"wrdata {label(band, mode)}_port{port}.txt v(src) v(out)", "destroy all"]
    return lines


def read_table(path):
    """Frequency and the complex v(src) and v(out) of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise Failure(f"ngspice wrote no {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise Failure(f"{path} does not read as numbers: {error}") from None
    if data.shape != (POINTS, 5):
        raise Failure(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not {POINTS} of 5")
    if not np.all(np.isfinite(data)):
        raise Failure(f"{path} holds a value that is not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def scattering(port1, port2):
    """S at the reference resistance from the two runs of a case.

    The first run drives 1 V behind rsrc with OUT open, the second 1 A into OUT with the source at
    rest, so port 1 carries (1 - V1) / R and then -V1 / R, while port 2 carries 0 A and then 1 A.
    """
    frequency, source_1, out_1 = port1
    check, source_2, out_2 = port2
    if not np.array_equal(frequency, check):
        raise Failure("the two runs of a case differ in frequency")
    current_1 = (1 - source_1) / REFERENCE
    current_2 = -source_2 / REFERENCE
    if np.any(abs(current_1) < 1e-12):
        raise Failure("port 1 takes no current in the first run, so Z is undefined")

    # Solve V = Z I for both runs
    z = np.empty((len(frequency), 2, 2), dtype=complex)
    z[:, 0, 0] = source_1 / current_1
    z[:, 1, 0] = out_1 / current_1
    z[:, 0, 1] = source_2 - source_1 * current_2 / current_1
    z[:, 1, 1] = out_2 - out_1 * current_2 / current_1
    return np.round(frequency), z2s(z, REFERENCE)


def corner_text(corner):
    parts = [f"corner {corner}"]
    for name, unit in (("PROCESS", ""), ("VDD", " V"), ("TEMP", " C")):
        if value := os.environ.get(f"SIGNOFF_{name}"):
            parts.append(f"{name.lower()} {value}{unit}")
    return ", ".join(parts)


def band_text(band, code):
    _, centre, low, high = next(entry for entry in BANDS if entry[0] == band)
    bits = "".join(str(value) for value in trim.bits(code).values())
    return (f"Band {band}: {low / 1e6:g} to {high / 1e6:g} MHz, centre {centre / 1e6:g} MHz, "
            f"bank code {code} (code3 to code0 = {bits})")


def shown(path):
    """A path from the project's root where it lies inside, else as given."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def network(frequency, s, corner, case, netlist):
    band, mode, code, gain_high = case
    comments = [f"LNA S-parameters, {corner_text(corner)}", band_text(band, code),
                f"Mode {mode}: GAIN {mode} (gain_high = {gain_high})",
                *PORT_TEXT, f"Netlist: {shown(netlist)}"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=REFERENCE,
                        name=f"lna_{corner}_{label(band, mode)}", comments="\n".join(f" {line}" for line in comments))


def write_views(circuit, header, netlist, folder, out, corner, chosen, environ=None):
    """Run every case in one deck, write a Touchstone file for each and return {label: path}."""
    check_source(circuit)
    folder, out = Path(folder), Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # Run ngspice
    path = deck.write_deck(folder / "views.sp", "LNA S-parameter views", Path(header).resolve(), [],
                           Path(netlist).resolve(), [*circuit, *PORT2], control_lines(chosen))
    progress(COMMAND, f"running ngspice on {path} for {len(chosen)} cases, {2 * len(chosen)} ac sweeps")
    deck.run(path, folder, [], environ=environ)

    # Write one file per case
    written = {}
    for case in chosen:
        band, mode, _, _ = case
        frequency, s = scattering(*(read_table(folder / f"{label(band, mode)}_port{port}.txt") for port in (1, 2)))
        view = network(frequency, s, corner, case, netlist)
        target = out / f"{view.name}.s2p"
        view.write_touchstone(str(target), form="ri")
        written[label(band, mode)] = target
        progress(COMMAND, f"wrote {target}")
    return written


def figures(path, band):
    """|S21| at the band centre and the worst |S11| in the band, in dB, read back from a file."""
    _, centre, low, high = next(entry for entry in BANDS if entry[0] == band)
    view = skrf.Network(str(path))
    frequency = view.frequency.f
    index = int(np.argmin(abs(frequency - centre)))
    if abs(frequency[index] - centre) > 1:
        raise Failure(f"{path} has no point at {centre / 1e6:g} MHz")
    inside = (frequency >= low) & (frequency <= high)
    return view.s_db[index, 1, 0], view.s_db[inside, 0, 0].max()


def main(argv=None):
    parser = deck.command_parser(COMMAND, RUN_FILES)
    parser.add_argument("--bench", default="benches/ac.sp")
    parser.add_argument("--bank", default="benches/bank_code.inc")
    parser.add_argument("--out", default="build/views")
    parser.add_argument("--band", action="append", choices=[band for band, *_ in BANDS])
    parser.add_argument("--mode", action="append", choices=[mode for mode, _ in MODES])
    options = parser.parse_args(argv)
    deck.require(options, RUN_FILES)
    if not Path(options.netlist).is_file():
        raise Failure(f"no netlist at {options.netlist}")

    chosen = cases(options.bank, options.band, options.mode)
    circuit = deck.circuit_lines(options.bench)
    written = write_views(circuit, options.header, options.netlist, options.dir, options.out, options.corner, chosen)

    # Report the band figures from the files
    for name, path in written.items():
        band = name.split("_")[0]
        s21, s11 = figures(path, band)
        print(f"s21_{name}_db = {s21:.4f}")
        print(f"s11_{name}_db = {s11:.4f}")


if __name__ == "__main__":
    run_main(COMMAND, main)

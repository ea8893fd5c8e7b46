# Two-tone IIP3 from a transient record

import argparse
import math
import os
from pathlib import Path

import numpy as np

from . import Failure, progress, run_main

COMMAND = "hootgate.iip3"

# Step and bin tolerances, as a share of a step or a bin
GRID_TOLERANCE = 0.01

# An IM3 product this far under its tone is numerical noise, not distortion
IM3_FLOOR = 1e-9


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise Failure(f"no record at {path}")

    # Parse the header line and the rows
    times, values, header = [], [], True
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            if header:
                header = False
                continue
            raise Failure(f"{path} line {number} is not a row of numbers: {line.strip()[:80]!r}") from None
        if len(row) != 2 or not all(map(math.isfinite, row)):
            raise Failure(f"{path} line {number} does not hold one finite time and one value: {line.strip()[:80]!r}")
        header = False
        times.append(row[0])
        values.append(row[1])
    if len(times) < 2:
        raise Failure(f"{path} holds {len(times)} rows")
    return np.array(times), np.array(values)


def select(times, values, start, length):
    # Check the step is uniform over the whole file
    steps = np.diff(times)
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise Failure(f"the time step is not uniform (from {steps.min():.4g} to {steps.max():.4g} s); linearize the record")

    # Place the window on the grid
    count = round(length / step)
    if abs(count * step - length) > GRID_TOLERANCE * step:
        raise Failure(f"the step {step:.4g} s does not divide the record length {length:.4g} s")
    first = round((start - times[0]) / step)
    if first < 0 or abs(times[0] + first * step - start) > GRID_TOLERANCE * step:
        raise Failure(f"the record has no sample at {start:.4g} s (it starts at {times[0]:.4g} s)")
    if first + count > len(times):
        raise Failure(f"the record ends at {times[-1]:.4g} s, short of {start + length - step:.4g} s")
    return values[first:first + count], step


def amplitudes(record, step, frequencies):
    # Rectangular window, so each coherent tone sits in its own bin with no leakage
    spectrum = np.abs(np.fft.rfft(record)) * 2 / len(record)
    length = len(record) * step
    found = []
    for frequency in frequencies:
        bin_index = frequency * length
        if abs(bin_index - round(bin_index)) > GRID_TOLERANCE:
            raise Failure(f"{frequency / 1e6:.6g} MHz is not on the {1e-6 / length:.4g} MHz grid of the record")
        if not 0 < round(bin_index) < len(spectrum) - 1:
            raise Failure(f"{frequency / 1e6:.6g} MHz lies outside the record's band (step {step:.4g} s)")
        found.append(spectrum[round(bin_index)])
    return found


def intercepts(record, step, pin_dbm, first_tone, second_tone):
    # Pair each IM3 product 2 fa - fb with its nearer tone fa
    if first_tone == second_tone:
        raise Failure("the two tones are at the same frequency")
    sides = sorted([(2 * first_tone - second_tone, first_tone), (2 * second_tone - first_tone, second_tone)])
    frequencies = [frequency for side in sides for frequency in side]
    product_low, tone_low, product_high, tone_high = amplitudes(record, step, frequencies)

    # Work out each side's IIP3
    results = {}
    for name, product, tone, frequency in (("low", product_low, tone_low, sides[0][0]),
                                           ("high", product_high, tone_high, sides[1][0])):
        if not product > IM3_FLOOR * tone:
            raise Failure(f"no IM3 at {frequency / 1e6:.6g} MHz above the record's floor, so IIP3 has no finite value")
        dbc = 20 * math.log10(product / tone)
        results[name] = (dbc, pin_dbm - dbc / 2)
    return results


def measure(path, options, pin_dbm):
    # Read and cut one record
    progress(COMMAND, f"reading {path}")
    times, values = read_record(path)
    record, step = select(times, values, options.start, options.length)
    progress(COMMAND, f"{len(record)} samples at {step:.4g} s from {options.start:.4g} s, tones at {pin_dbm:g} dBm")
    return intercepts(record, step, pin_dbm, options.f1, options.f2)


def locate(given, option, name):
    # Take the given path, or the record of that name in the run's folder
    if given:
        return Path(given)
    if not os.environ.get("SIGNOFF_DIR"):
        raise Failure(f"give {option} or set SIGNOFF_DIR")
    return Path(os.environ["SIGNOFF_DIR"]) / name


def worse(results):
    return min(iip3 for _, iip3 in results.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {COMMAND}")
    parser.add_argument("--file", help="the record (default: $SIGNOFF_DIR/iip3.txt)")
    parser.add_argument("--pin-dbm", type=float, default=-35.0)
    parser.add_argument("--second-file", help="a record at a second tone level (default: $SIGNOFF_DIR/iip3_second.txt)")
    parser.add_argument("--second-pin-dbm", type=float,
                        help="the second record's tone level; IIP3 is then read at both levels")
    parser.add_argument("--f1", type=float, default=866e6)
    parser.add_argument("--f2", type=float, default=871e6)
    parser.add_argument("--start", type=float, default=0.5e-6)
    parser.add_argument("--length", type=float, default=1e-6)
    options = parser.parse_args(argv)

    # Find the records
    path = locate(options.file, "--file", "iip3.txt")
    second = None
    if options.second_pin_dbm is not None:
        if options.second_pin_dbm == options.pin_dbm:
            raise Failure("the second record's tone level is that of the first")
        second = locate(options.second_file, "--second-file", "iip3_second.txt")
    elif options.second_file:
        raise Failure("--second-file needs --second-pin-dbm")

    # Report the worse side
    results = measure(path, options, options.pin_dbm)
    figures = {"iip3_dbm": worse(results), "im3_low_dbc": results["low"][0], "im3_high_dbc": results["high"][0]}

    # Compare with the second level
    # A true third-order product moves the intercept very little between levels, while a product
    # that is integration error does not grow as the cube of the tones.
    if second is not None:
        again = worse(measure(second, options, options.second_pin_dbm))
        figures["iip3_second_dbm"] = again
        figures["level_change_db"] = abs(again - figures["iip3_dbm"])
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    run_main(COMMAND, main)

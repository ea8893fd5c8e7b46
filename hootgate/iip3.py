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


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {COMMAND}")
    parser.add_argument("--file", help="the record (default: $SIGNOFF_DIR/iip3.txt)")
    parser.add_argument("--pin-dbm", type=float, default=-35.0)
    parser.add_argument("--f1", type=float, default=866e6)
    parser.add_argument("--f2", type=float, default=871e6)
    parser.add_argument("--start", type=float, default=0.5e-6)
    parser.add_argument("--length", type=float, default=1e-6)
    options = parser.parse_args(argv)

    # Find the record
    if options.file:
        path = Path(options.file)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "iip3.txt"
    else:
        raise Failure("give --file or set SIGNOFF_DIR")

    # Read and cut the record
    progress(COMMAND, f"reading {path}")
    times, values = read_record(path)
    record, step = select(times, values, options.start, options.length)
    progress(COMMAND, f"{len(record)} samples at {step:.4g} s from {options.start:.4g} s")

    # Report the worse side
    results = intercepts(record, step, options.pin_dbm, options.f1, options.f2)
    print(f"iip3_dbm = {min(iip3 for _, iip3 in results.values()):.4f}")
    print(f"im3_low_dbc = {results['low'][0]:.4f}")
    print(f"im3_high_dbc = {results['high'][0]:.4f}")


if __name__ == "__main__":
    run_main(COMMAND, main)

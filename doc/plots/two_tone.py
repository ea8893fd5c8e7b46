#!/usr/bin/env python3
"""LNA two-tone output spectrum at tt"""

import sys
from pathlib import Path

import numpy as np

import runs

sys.path.insert(0, str(runs.ROOT))
from hootgate import Failure, iip3  # noqa: E402

SCRIPT = Path(__file__).resolve()
TONES = (866e6, 871e6)
PIN_DBM = -35.0
SETTLED = (0.5e-6, 1e-6)
SPAN = (845, 892)
FLOOR = -180


def main():
    folder = runs.simulate(SCRIPT, "two_tone", ["tt"])

    # Cut the settled part as the post script does
    path = folder / "tt" / "iip3.txt"
    try:
        times, values = iip3.read_record(path)
        record, step = iip3.select(times, values, *SETTLED)
        sides = iip3.intercepts(record, step, PIN_DBM, *TONES)
    except Failure as failure:
        runs.fail(SCRIPT, f"{path.relative_to(runs.ROOT)}: {failure}")
    runs.report(SCRIPT, f"read {len(record)} samples at {step * 1e12:.0f} ps from {path.relative_to(runs.ROOT)}")

    # Take the spectrum with no taper
    # Every tone and product lies on the 1 MHz grid of the 1 us record, so no line leaks, whereas a
    # Hann window would spread each line over three bins.
    spectrum = np.abs(np.fft.rfft(record - record.mean())) * 2 / len(record)
    frequency = np.fft.rfftfreq(len(record), step) / 1e6
    level = 20 * np.log10(np.maximum(spectrum / np.sqrt(2), 10 ** (FLOOR / 20)))
    shown = (frequency >= SPAN[0]) & (frequency <= SPAN[1])

    # Report the tones and products
    def at(megahertz):
        return level[np.argmin(np.abs(frequency - megahertz))]

    low, high = (2 * TONES[0] - TONES[1]) / 1e6, (2 * TONES[1] - TONES[0]) / 1e6
    for megahertz in (low, TONES[0] / 1e6, TONES[1] / 1e6, high):
        runs.report(SCRIPT, f"{megahertz:.0f} MHz: {at(megahertz):.1f} dBV")
    worst = min(value for _, value in sides.values())
    runs.report(SCRIPT, f"IM3 {sides['low'][0]:.1f} and {sides['high'][0]:.1f} dBc, IIP3 {worst:.2f} dBm")

    # Draw the lines
    figure, (axis,) = runs.figure(5, 3.5)
    axis.vlines(frequency[shown], FLOOR, level[shown], color="black", linewidth=1.2)
    axis.plot(frequency[shown], level[shown], "o", color="black", markersize=2)
    labels = ((TONES[0] / 1e6, "866 MHz ", "right"), (TONES[1] / 1e6, " 871 MHz", "left"),
              (low, f"IM3\n{sides['low'][0]:.1f} dBc", "center"), (high, f"IM3\n{sides['high'][0]:.1f} dBc", "center"))
    for megahertz, words, side in labels:
        axis.annotate(words, (megahertz, at(megahertz)), xytext=(0, 4), textcoords="offset points",
                      ha=side, va="bottom", fontsize=7)
    axis.text(0.02, 0.96, f"{PIN_DBM:.0f} dBm per tone, IIP3 {worst:.1f} dBm", transform=axis.transAxes, va="top", fontsize=7)
    axis.grid(True, alpha=0.3)
    axis.set_xlim(*SPAN)
    axis.set_ylim(FLOOR, 0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("mixer gate level (dBV rms)")

    runs.save(SCRIPT, figure, "Extracted leaves, signoff sim of benches/iip3.sp at tt, 0.5 to 1.5 us, "
                              "made by doc/plots/two_tone.py")


if __name__ == "__main__":
    main()

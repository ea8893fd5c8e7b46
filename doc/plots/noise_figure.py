#!/usr/bin/env python3
"""LNA noise figure at the four corners"""

from pathlib import Path

import numpy as np

import runs

SCRIPT = Path(__file__).resolve()
CARRIER = 868.3
BAND = (863, 870)


def main():
    folder = runs.simulate(SCRIPT, "noise_figure", runs.CORNERS)
    curves = {corner: runs.table(SCRIPT, folder, corner, "noise_figure.txt") for corner in runs.CORNERS}

    # Report the figure at the carrier
    for corner, (frequency, noise_figure) in curves.items():
        runs.report(SCRIPT, f"{corner}: NF {np.interp(CARRIER * 1e6, frequency, noise_figure):.2f} dB at {CARRIER} MHz")

    # Draw one curve per corner
    figure, (axis,) = runs.figure(5, 3.5)
    for corner, (frequency, noise_figure) in curves.items():
        axis.plot(frequency / 1e6, noise_figure, color=runs.COLOURS[corner], linewidth=1, label=corner)

    # Mark the limit and the band
    axis.plot(CARRIER, 6, "^", color="red", markersize=6, label="limit")
    axis.axhline(6, color="red", linewidth=0.6, linestyle=":")
    axis.axvspan(*BAND, color="grey", alpha=0.25, linewidth=0)
    axis.grid(True, alpha=0.3)
    axis.set_xlim(800, 940)
    axis.set_ylim(3, 7.5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("noise figure, 50 ohm source (dB)")
    axis.legend(ncol=5, loc="lower center")

    runs.save(SCRIPT, figure, "Extracted leaves, signoff sim at tt, ss_cold, ss_hot and ff_hot, "
                              "made by doc/plots/noise_figure.py")


if __name__ == "__main__":
    main()

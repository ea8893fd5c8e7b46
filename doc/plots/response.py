#!/usr/bin/env python3
"""LNA gain and S11 at the four corners"""

from pathlib import Path

import numpy as np

import runs

SCRIPT = Path(__file__).resolve()
CARRIER = 868.3
BAND = (863, 870)


def main():
    folder = runs.simulate(SCRIPT, "response", runs.CORNERS)
    curves = {corner: runs.table(SCRIPT, folder, corner, "response.txt") for corner in runs.CORNERS}

    # Report the specification's figures
    for corner, (frequency, gain, s11) in curves.items():
        inside = (frequency >= BAND[0] * 1e6) & (frequency <= BAND[1] * 1e6)
        at_carrier = np.interp(CARRIER * 1e6, frequency, gain)
        runs.report(SCRIPT, f"{corner}: gain {at_carrier:.2f} dB at {CARRIER} MHz, "
                            f"S11 {s11[inside].max():.2f} dB at worst in band")

    # Draw one curve per corner
    figure, (gain_axis, s11_axis) = runs.figure(5, 4, rows=2)
    for corner, (frequency, gain, s11) in curves.items():
        gain_axis.plot(frequency / 1e6, gain, color=runs.COLOURS[corner], linewidth=1, label=corner)
        s11_axis.plot(frequency / 1e6, s11, color=runs.COLOURS[corner], linewidth=1)

    # Mark the limits
    gain_axis.plot(CARRIER, 10, "v", color="red", markersize=6, label="limit")
    gain_axis.axhline(10, color="red", linewidth=0.6, linestyle=":")
    s11_axis.hlines(-10, *BAND, color="red", linewidth=2.5)
    s11_axis.axhline(-10, color="red", linewidth=0.6, linestyle=":")
    for axis in (gain_axis, s11_axis):
        axis.axvspan(*BAND, color="grey", alpha=0.25, linewidth=0)
        axis.grid(True, alpha=0.3)
    gain_axis.set_ylim(0, 24)
    gain_axis.set_ylabel("gain, pin to mixer gate (dB)")
    s11_axis.set_ylabel("S11 (dB)")
    s11_axis.set_xlabel("frequency (MHz)")
    s11_axis.set_xlim(700, 1050)
    gain_axis.legend(ncol=5, loc="lower center")

    runs.save(SCRIPT, figure, "Extracted leaves, signoff sim at tt, ss_cold, ss_hot and ff_hot, "
                              "made by doc/plots/response.py")


if __name__ == "__main__":
    main()

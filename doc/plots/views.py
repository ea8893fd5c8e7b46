#!/usr/bin/env python3
"""LNA S21 and S11 in the 868.3 MHz band at the four corners"""

from pathlib import Path

import numpy as np
import skrf

import runs

SCRIPT = Path(__file__).resolve()
FOLDER = runs.ROOT / "build" / "views"
CARRIER = 868.3
BAND = (863, 870)
SPAN = (800, 940)
MODES = {"high": "-", "low": "--"}


def read(corner, mode):
    path = FOLDER / f"lna_{corner}_868_{mode}.s2p"
    if not path.is_file():
        runs.fail(SCRIPT, f"no {path.relative_to(runs.ROOT)}; run make views first")
    network = skrf.Network(str(path))
    runs.report(SCRIPT, f"read {len(network.f)} points from {path.relative_to(runs.ROOT)}")
    return network.f / 1e6, network.s_db[:, 1, 0], network.s_db[:, 0, 0]


def main():
    curves = {(corner, mode): read(corner, mode) for corner in runs.CORNERS for mode in MODES}

    # Report the band figures
    for (corner, mode), (frequency, s21, s11) in curves.items():
        inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
        runs.report(SCRIPT, f"{corner}, {mode} gain: S21 {np.interp(CARRIER, frequency, s21):.2f} dB at "
                            f"{CARRIER} MHz, S11 {s11[inside].max():.2f} dB at worst in band")

    # Draw one curve per corner and mode
    figure, (s21_axis, s11_axis) = runs.figure(5, 4, rows=2)
    for (corner, mode), (frequency, s21, s11) in curves.items():
        shown = (frequency >= SPAN[0]) & (frequency <= SPAN[1])
        label = corner if mode == "high" else None
        s21_axis.plot(frequency[shown], s21[shown], MODES[mode], color=runs.COLOURS[corner], linewidth=1, label=label)
        s11_axis.plot(frequency[shown], s11[shown], MODES[mode], color=runs.COLOURS[corner], linewidth=1)

    # Mark the band and the modes
    s21_axis.plot([], [], "-", color="grey", linewidth=1, label="high gain")
    s21_axis.plot([], [], "--", color="grey", linewidth=1, label="low gain")
    for axis in (s21_axis, s11_axis):
        axis.axvspan(*BAND, color="grey", alpha=0.25, linewidth=0)
        axis.grid(True, alpha=0.3)
    s21_axis.set_ylim(-24, 20)
    s21_axis.set_ylabel("|S21| (dB)")
    s11_axis.set_ylabel("|S11| (dB)")
    s11_axis.set_xlabel("frequency (MHz)")
    s11_axis.set_xlim(*SPAN)
    s21_axis.legend(ncol=3, loc="lower center")

    runs.save(SCRIPT, figure, "Extracted lna_core macro, 50 ohm at both ports, make views at tt, ss_cold, ss_hot "
                              "and ff_hot, made by doc/plots/views.py")


if __name__ == "__main__":
    main()

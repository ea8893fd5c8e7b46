#!/usr/bin/env python3
"""LNA wake-up from power-down at tt and ss_cold"""

from pathlib import Path

import numpy as np

import runs

SCRIPT = Path(__file__).resolve()
CORNERS = ("tt", "ss_cold")
TONE = 868.3e6
STEP = 20e-12
PD_FALLS = 1.5e-6
LIMIT_US = 2


def moving_mean(values, count):
    return np.convolve(values, np.ones(count) / count, mode="same")


def settle_time(time, current, final, count):
    """The end of the last 10-cycle window after PD falls that is off the final current by more than 1 %."""
    start = np.searchsorted(time, PD_FALLS - STEP / 2)
    settled = 0.0
    for index in range(start, len(current) - count + 1, count):
        if abs(current[index:index + count].mean() - final) > 0.01 * abs(final):
            settled = (index + count - start) * STEP * 1e6
    return settled


def main():
    folder = runs.simulate(SCRIPT, "wake_up", CORNERS)
    count = round(10 / TONE / STEP)

    # Average M1's and the supply's current over 10 cycles, and demodulate the output tone
    traces = {}
    for corner in CORNERS:
        time, m1, supply, out = runs.table(SCRIPT, folder, corner, "wake_up.txt")
        _, final_m1 = runs.table(SCRIPT, folder, corner, "final.txt")
        if abs(np.diff(time).mean() - STEP) > 0.01 * STEP or len(final_m1) != 5010:
            runs.fail(SCRIPT, f"the {corner} records are not on the {STEP * 1e12:.0f} ps grid of the deck")
        final = final_m1.mean()
        settled = settle_time(time, m1, final, count)

        # Take out the output's moving DC level first, as the window is not exactly 10 cycles long
        swing = out - moving_mean(out, count)
        phase = 2 * np.pi * TONE * time
        tone = 2 * np.hypot(moving_mean(swing * np.cos(phase), count), moving_mean(swing * np.sin(phase), count))

        # Drop the ends, where the windows run off the record
        kept = slice(count, -count)
        currents = [moving_mean(values, count)[kept] for values in (m1, supply)]
        traces[corner] = (time[kept], *currents, tone[kept], settled)
        runs.report(SCRIPT, f"{corner}: M1 settles to {final * 1e3:.3f} mA within 1 % {settled:.3f} us after PD falls, "
                            f"output tone {tone[kept][-1] * 1e3:.1f} mV peak at {time[kept][-1] * 1e6:.2f} us")

    # Draw the currents and the tone against the time from PD falling
    figure, (current_axis, tone_axis) = runs.figure(5, 4, rows=2)
    for row, (corner, (time, m1, supply, tone, settled)) in enumerate(traces.items()):
        colour = runs.COLOURS[corner]
        after = (time - PD_FALLS) * 1e6
        current_axis.plot(after[::20], m1[::20] * 1e3, color=colour, linewidth=1, label=f"{corner}, M1")
        current_axis.plot(after[::20], supply[::20] * 1e3, color=colour, linewidth=0.8, linestyle="--", label=f"{corner}, VDD")
        tone_axis.plot(after[::20], tone[::20] * 1e3, color=colour, linewidth=1, label=corner)
        for axis in (current_axis, tone_axis):
            axis.axvline(settled, color=colour, linewidth=0.6, linestyle=":")
        current_axis.text(settled + 0.03, 0.55 - 0.2 * row, f"{settled:.2f} us", color=colour, fontsize=7)

    # Mark PD falling and the wake-up limit
    for axis in (current_axis, tone_axis):
        axis.axvline(0, color="grey", linewidth=0.8)
        axis.axvline(LIMIT_US, color="red", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    current_axis.text(LIMIT_US - 0.03, 0.55, "limit", color="red", fontsize=7, ha="right")
    current_axis.set_ylabel("current, 10-cycle mean (mA)")
    current_axis.legend(ncol=2, loc="lower right")
    tone_axis.set_ylabel("output tone (mV peak)")
    tone_axis.set_xlabel("time after PD falls (us)")
    tone_axis.set_xlim(-0.5, 3.1)
    tone_axis.legend(loc="lower right")

    runs.save(SCRIPT, figure, "Extracted leaves, signoff sim at tt and ss_cold, -40 dBm tone, made by doc/plots/wake_up.py")


if __name__ == "__main__":
    main()

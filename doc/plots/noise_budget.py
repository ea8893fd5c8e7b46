#!/usr/bin/env python3
"""Noise budget of the model beside the transistors"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

SCRIPT = Path(__file__).resolve()
TERMS = (("f_most_term", "M1 (F_MOST - 1)", "tab:blue"), ("f_load_term", "load (F_load - 1)", "tab:orange"),
         ("follower_term", "follower", "tab:green"), ("stage_term", "cascode and bias", "tab:purple"),
         ("pad_term", "pad, choke and gate resistance", "tab:grey"))
NAMES = [name for name, _, _ in TERMS] + ["choke_term", "gate_term", "f_model", "nf_model_db", "nf_transistor_db"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(folder, corner):
    """The 'name = number' lines that the model bench printed at one corner."""
    path = folder / corner / "command.log"
    if not path.is_file():
        runs.fail(SCRIPT, f"no {path.relative_to(runs.ROOT)}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line.strip()):
            found[match[1]] = float(match[2])
    if missing := [name for name in NAMES if name not in found]:
        runs.fail(SCRIPT, f"{path.relative_to(runs.ROOT)} lacks {', '.join(missing)}")
    return found


def main():
    folder = runs.simulate(SCRIPT, "model", runs.CORNERS)
    table = {corner: figures(folder, corner) for corner in runs.CORNERS}

    figure, (axes,) = runs.figure(5, 3.5)
    places = np.arange(len(runs.CORNERS))
    bottom = np.ones(len(runs.CORNERS))
    for name, label, colour in TERMS:
        values = np.array([table[corner][name] for corner in runs.CORNERS])

        # Pad, choke and gate resistance share one bar segment
        if name == "pad_term":
            values = values + np.array([table[corner]["choke_term"] + table[corner]["gate_term"]
                                        for corner in runs.CORNERS])
        axes.bar(places, values, 0.5, bottom=bottom, color=colour, label=label)
        bottom += values
    transistor = np.array([10 ** (table[corner]["nf_transistor_db"] / 10) for corner in runs.CORNERS])
    axes.plot(places, transistor, "k_", markersize=28, markeredgewidth=2, label="transistors, .noise")
    axes.axhline(10 ** 0.6, color="red", linewidth=0.8, linestyle="--", label="6 dB limit")
    for place, corner in zip(places, runs.CORNERS):
        axes.text(place, transistor[place] + 0.08, f"{table[corner]['nf_model_db']:.2f} / "
                  f"{table[corner]['nf_transistor_db']:.2f} dB", ha="center", fontsize=6)
        runs.report(SCRIPT, f"{corner}: model {table[corner]['nf_model_db']:.2f} dB, "
                            f"transistors {table[corner]['nf_transistor_db']:.2f} dB")
    axes.set_xticks(places, runs.CORNERS)
    axes.set_ylim(1, 5.4)
    axes.set_ylabel("noise factor F")
    axes.set_title("Noise model term by term against the transistors (NF model / transistors)")
    axes.legend(loc="upper left", ncol=3, fontsize=6)
    runs.save(SCRIPT, figure, "Extracted leaves, model bench by signoff sim at four corners, "
                              "made by doc/plots/noise_budget.py")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""LNA gain and match at tt"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from hootgate import deck  # noqa: E402

CONTROL = """ac lin 351 0.7g 1.05g
let gain = db(v(out) / v(rfin))
let s11 = db(2 * v(src) - 1)
set wr_singlescale
wrdata response.txt gain s11
"""


def main():
    print("drawing and extracting the leaves")
    subprocess.run(["make", "-s", "extract"], cwd=ROOT, check=True)
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        (folder / "header.spice").write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n")
        cells = "\n".join(path.read_text() for path in sorted((ROOT / "build/merged").glob("*.spice")))
        (folder / "cells.spice").write_text(cells)
        circuit = deck.circuit_lines(ROOT / "benches/ac.sp", ROOT)
        deck.write_deck(folder / "response.sp", "LNA response at tt", folder / "header.spice", [], folder / "cells.spice",
                        circuit, CONTROL.splitlines())
        print("running the ac sweep at tt")
        done = subprocess.run(["ngspice", "-b", "response.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        table = folder / "response.txt"
        if done.returncode or not table.exists():
            sys.exit(f"ngspice failed:\n{done.stdout[-2000:]}")
        frequency, gain, s11 = np.loadtxt(table).T

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    axes[0].plot(frequency / 1e6, gain)
    axes[0].axhline(10, color="red", linewidth=0.8)
    axes[0].set_ylabel("gain, pin to mixer gate (dB)")
    axes[1].plot(frequency / 1e6, s11)
    axes[1].axhline(-10, color="red", linewidth=0.8)
    axes[1].set_ylabel("S11 (dB)")
    axes[1].set_xlabel("frequency (MHz)")
    for axis in axes:
        axis.axvspan(863, 870, color="grey", alpha=0.2)
        axis.grid(True, alpha=0.3)
    axes[0].set_title("Extracted leaves, tt, 1.8 V, 27 C, committed code (response.py)", fontsize=8)
    figure.tight_layout()
    out = Path(__file__).with_name("response.png")
    figure.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()

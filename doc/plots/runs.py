"""Signoff runs behind the datasheet plots"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "benches/plots/plots.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:green"}

# Each extracted LNA run takes about 1.2 GB, so no more than three run at once
JOBS = 3


def report(script, text):
    print(f"{script.name}: {text}", flush=True)


def fail(script, text):
    sys.exit(f"{script.name}: failed: {text}")


def simulate(script, bench, corners):
    """Run one plot bench at the corners and return its runs' folder."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(min(JOBS, len(corners)))]
    report(script, f"running {' '.join(command)}")
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        fail(script, "signoff is not on PATH")
    for line in done.stdout.strip().splitlines():
        report(script, f"  {line}")
    if done.returncode:
        fail(script, f"signoff sim exited with {done.returncode}\n{done.stderr.strip()}")

    # Take the folder that signoff names, as its name follows the benches run
    found = re.search(r"runs in (\S+)\s*$", done.stdout)
    if not found:
        fail(script, "signoff sim did not say where its runs are")
    return ROOT / found[1] / bench


def table(script, folder, corner, name):
    """Read a file that wrdata wrote with one scale and named columns."""
    path = folder / corner / name
    if not path.is_file():
        fail(script, f"no {path.relative_to(ROOT)}; see run.log beside it")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        fail(script, f"{path.relative_to(ROOT)} holds {len(data)} rows or a value that is not finite")
    report(script, f"read {len(data)} rows from {path.relative_to(ROOT)}")
    return data.T


def figure(*size, rows=1):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    figure, axes = plt.subplots(rows, 1, figsize=size, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def save(script, figure, note):
    """Write the PNG beside its generator, with a footnote that names the run."""
    figure.text(0.01, 0.005, note, fontsize=6, color="dimgrey", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = script.with_suffix(".png")
    figure.savefig(path, dpi=100)
    report(script, f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB), marked: {note}")

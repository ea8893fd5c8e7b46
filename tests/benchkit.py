# Kit header and stand-in helpers for the bench tests

import os
import shutil
import tempfile
from pathlib import Path

import pytest

SCRATCH = Path("/tmp/benchtests")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def scratch_header(prefix, vdd=1.8):
    """A scratch folder of its own with the kit's tt header, or a failed test when ngspice or the kit is missing."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    if not KIT.is_file():
        pytest.fail(f"no SKY130 model library at {KIT}")
    SCRATCH.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=prefix, dir=SCRATCH))
    (folder / "header.spice").write_text(f'* Kit at tt\n.lib "{KIT}" tt\n.temp 27\n.param vdd={vdd}\n')
    return folder


def without_lna(lines):
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "lna"]]
    tails = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".ends", "lna"]]
    assert len(heads) == 1 and len(tails) == 1 and heads[0] < tails[0], "expected one lna subcircuit in the bench"
    return lines[:heads[0]] + lines[tails[0] + 1:]

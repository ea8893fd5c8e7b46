# Tests of deck assembly and ngspice runs

import math
import os
import shutil
from pathlib import Path

import pytest

from hootgate import Failure, deck

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "deck"

# A 1k over 3k divider loaded by 1 nF has its pole at 1 / (2 pi 750 ohm 1 nF)
POLE_HZ = 1 / (2 * math.pi * 750 * 1e-9)
CONTROL = [
    "op",
    "let ratio = v(out) / v(in)",
    "print ratio",
    "ac dec 20 1k 10meg",
    f"meas ac pole_db find vdb(out) at={POLE_HZ:.6g}",
]


@pytest.fixture
def environ(tmp_path):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return dict(os.environ) | {"SPICE_USERINIT_DIR": str(folder)}


def simulate(tmp_path, environ, params=(), control=CONTROL, names=("ratio", "pole_db"), source="rc.sp", **options):
    circuit = deck.circuit_lines(CASES / source, ROOT)
    path = deck.write_deck(tmp_path / "run.sp", "deck test", CASES / "header.spice", list(params),
                           CASES / "cells.spice", circuit, control)
    return deck.run(path, tmp_path, names, environ=environ, **options)


def test_circuit_lines():
    print("title, includes and control block")
    lines = deck.circuit_lines(CASES / "rc.sp", ROOT)
    text = "\n".join(lines)
    assert "RC divider" not in text
    assert "vin in 0 dc {vdd} ac 1" in lines
    assert "cload out 0 1n" in lines
    assert "x1 in out 0 divider" in lines
    assert not any(line.strip().lower() in (".control", ".endc", ".end", "op") for line in lines)
    assert not any(line.lower().startswith(".include") for line in lines)


def test_control_lines():
    print("control block of the deck")
    assert deck.control_lines(CASES / "rc.sp") == ["op", "print v(out)"]
    with pytest.raises(Failure, match="no .control"):
        deck.control_lines(CASES / "error.sp")


def test_known_divider(tmp_path, environ):
    print("divider ratio and pole")
    found = simulate(tmp_path, environ)
    assert found["ratio"] == [pytest.approx(0.75, abs=1e-6)]
    assert found["pole_db"] == [pytest.approx(20 * math.log10(0.75 / math.sqrt(2)), abs=0.02)]


def test_given_param_wins(tmp_path, environ):
    print("top resistor of 3k from a param line")
    found = simulate(tmp_path, environ, params=[".param rtop=3k"])
    assert found["ratio"] == [pytest.approx(0.5, abs=1e-6)]


def test_error_deck_fails(tmp_path, environ):
    print("deck with an unknown cell")
    with pytest.raises(Failure):
        simulate(tmp_path, environ, source="error.sp")


def test_missing_value_fails(tmp_path, environ):
    print("value that is never printed")
    with pytest.raises(Failure, match="no value for absent"):
        simulate(tmp_path, environ, names=("ratio", "absent"))


def test_failed_measure_fails(tmp_path, environ):
    print("measure outside the sweep")
    control = [*CONTROL, "meas ac high_db find vdb(out) at=1g"]
    with pytest.raises(Failure, match="high_db"):
        simulate(tmp_path, environ, control=control, names=("ratio",))


def test_timeout_fails(tmp_path, environ):
    print("time-out")
    with pytest.raises(Failure, match="did not finish"):
        simulate(tmp_path, environ, timeout=0.001)


def test_missing_include_fails(tmp_path):
    print("include that is not there")
    copy = tmp_path / "deck"
    shutil.copytree(CASES, copy)
    (copy / "parts" / "load.inc").unlink()
    with pytest.raises(Failure, match="no such file"):
        deck.circuit_lines(copy / "rc.sp", tmp_path)


def test_model_library_fails():
    print("deck with a .lib")
    with pytest.raises(Failure, match="no .lib"):
        deck.circuit_lines(CASES / "library.sp", ROOT)


def test_outside_include_fails():
    print("include outside the project")
    with pytest.raises(Failure, match="outside the project"):
        deck.circuit_lines(CASES / "outside.sp", ROOT)


def test_log_checks():
    print("log lines")
    text = "gain_db             =  1.5e+01\ns11_db = -1.2e+01 at= 8.6e+08\ngain_db = 1.6e+01\n"
    assert deck.check_log(text, ["gain_db", "s11_db"]) == {"gain_db": [15.0, 16.0], "s11_db": [-12.0]}
    with pytest.raises(Failure, match="failed"):
        deck.check_log(" meas ac gain_db find gain at=1g failed!\n", ["gain_db"])
    with pytest.raises(Failure, match="ngspice reported"):
        deck.check_log("Error on line 5 :\ngain_db = 1\n", ["gain_db"])
    with pytest.raises(Failure, match="not a finite"):
        deck.check_log("gain_db = nan\n", ["gain_db"])

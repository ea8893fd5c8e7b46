# Tests of the strong-signal and gate-resistance benches

import math
from pathlib import Path

import numpy as np
import pytest

from hootgate import Failure, gate_noise, merge, netlist, raw, strong

CASES = Path(__file__).parent / "cases" / "devices"


def read(name):
    return (CASES / name).read_text()


# Netlist reading
def test_devices_through_hierarchy():
    print("two leaves under a top cell, one with a kit resistor")
    circuits, top = netlist.parse(read("hierarchy.spice"))
    found = {device.path: device for device in netlist.devices(circuits, top)}
    assert sorted(found) == ["xdut.xa.x1", "xdut.xa.x2", "xdut.xb.xp"]
    assert (found["xdut.xa.x1"].drain, found["xdut.xa.x1"].gate, found["xdut.xa.x1"].source) == \
        ("xdut.mid", "xdut.xa.inner", "rfin")
    assert found["xdut.xa.x2"].bulk == "vssi"
    assert (found["xdut.xb.xp"].drain, found["xdut.xb.xp"].gate) == ("out", "xdut.mid")


def test_devices_need_their_subcircuit():
    print("a top cell that uses an undefined leaf")
    circuits, top = netlist.parse(read("hierarchy.spice").replace(".subckt leaf_b", ".subckt leaf_c"))
    with pytest.raises(Failure, match="does not define"):
        netlist.devices(circuits, top)


def test_unclosed_subcircuit_fails():
    print("a subcircuit with no .ends")
    with pytest.raises(Failure, match="no .ends"):
        netlist.parse(".subckt open A B\nx1 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


@pytest.mark.parametrize("text, expected", [("w=4 l=0.15 nf=2", (4, 0.15, 2, 1)),
                                            ("W=4e-6 L=150n m=3", (4, 0.15, 1, 3)),
                                            ("l=0.5 w=20 nf=4 mult=2 m=1", (20, 0.5, 4, 1)),
                                            ("w=4 l=0.15 mult=100 m=100", (4, 0.15, 1, 100))])
def test_sizes(text, expected):
    print(f"sizes of {text}")
    assert netlist.sizes(f"x1 d g s b sky130_fd_pr__nfet_01v8 {text}") == pytest.approx(expected)


def test_sizes_missing_width_fails():
    print("a device line without w")
    with pytest.raises(Failure, match="no w"):
        netlist.sizes("x1 d g s b sky130_fd_pr__nfet_01v8 l=0.15 nf=2")


# Gate resistance
def test_finger_resistance():
    print("a 4 um finger of 0.15 um, contacted at both ends")
    assert gate_noise.finger_resistance(4, 0.15) == pytest.approx(48.2 * 4 / 1.8 + 76)


def test_gate_resistance_of_fingers_in_parallel():
    print("100 fingers of 4 um, then 50 of 4 um and 50 of 8 um")
    one = gate_noise.finger_resistance(4, 0.15)
    assert gate_noise.gate_resistance([(4, 0.15, 100)]) == pytest.approx(one / 100)
    mixed = 1 / (50 / one + 50 / gate_noise.finger_resistance(8, 0.15))
    assert gate_noise.gate_resistance([(4, 0.15, 50), (8, 0.15, 50)]) == pytest.approx(mixed)
    assert gate_noise.gate_resistance([(8, 0.15, 50), (4, 0.15, 50)]) == pytest.approx(mixed)


def test_gate_resistors_inserted():
    print("a schematic stage and follower, then the same stage drawn finger by finger")
    text, ohms = gate_noise.with_gate_resistors(read("gates.spice"))
    assert ohms["m1"] == pytest.approx(gate_noise.finger_resistance(4, 0.15) / 100)
    assert ohms["m1c"] == pytest.approx(gate_noise.finger_resistance(5, 0.15) / 25)
    assert ohms["m_sf"] == pytest.approx(gate_noise.finger_resistance(5, 0.15) / 12)
    lines = text.lower().splitlines()
    assert "xm1 mid gate1_poly rfin vss sky130_fd_pr__nfet_01v8 l=0.15 w=400 nf=100" in lines
    assert any(line.startswith("rgate_m1 gate1 gate1_poly") for line in lines)
    assert any(line.startswith("xm_pd2 gate2 pd vss vss") for line in lines)

    drawn, drawn_ohms = gate_noise.with_gate_resistors(read("gates_drawn.spice"))
    assert drawn_ohms["m1"] == pytest.approx(ohms["m1"])
    assert drawn.lower().count("gate1_poly") == 101


def test_gate_resistors_need_every_device():
    print("a follower whose M_SF is missing")
    text = read("gates.spice").replace("XM_SF VDD DRAIN OUT", "XM_SF VDD OTHER OUT")
    with pytest.raises(Failure, match="m_sf"):
        gate_noise.with_gate_resistors(text)


# Strong-signal measurements
def test_tone_gain():
    print("a gain of 3, then 1/3, with a phase shift and a second tone")
    time = np.arange(0, 1.2e-6, 20e-12)
    source = 0.01 * np.sin(2 * math.pi * strong.TONE * time)
    output = 0.03 * np.sin(2 * math.pi * strong.TONE * time + 0.7) + 0.02 * np.sin(2 * math.pi * 1.3e9 * time)
    assert strong.tone_gain_db(time, output, source) == pytest.approx(20 * math.log10(3), abs=0.01)
    assert strong.tone_gain_db(time, source, output) == pytest.approx(-20 * math.log10(3), abs=0.01)


def test_tone_gain_short_record_fails():
    print("a record that ends before the window")
    time = np.arange(0, 0.9e-6, 20e-12)
    with pytest.raises(Failure, match="samples"):
        strong.tone_gain_db(time, np.sin(time), np.sin(time))


def test_worst_voltage_in_both_orders():
    print("two devices, each the worst in turn")
    time = np.linspace(0, 1e-9, 11)
    devices = [netlist.Device("xa", "sky130_fd_pr__nfet_01v8", "a", "b", "0", "0"),
               netlist.Device("xb", "sky130_fd_pr__nfet_01v8", "c", "d", "0", "0")]
    low = {"time": time, "v(a)": 1.0 + 0 * time, "v(b)": -0.5 + 0 * time, "v(c)": 0.2 + 0 * time,
           "v(d)": 0.5 + 0.1 * np.sin(time * 1e9)}
    high = low | {"v(c)": 2.1 + 0 * time}
    assert strong.worst_voltage(devices, low) == (pytest.approx(1.5), "xa", "gate-drain")
    assert strong.worst_voltage(devices, high) == (pytest.approx(2.1), "xb", "drain-source")


def test_worst_voltage_missing_node_fails():
    print("a device on a node the run did not save")
    devices = [netlist.Device("xa", "sky130_fd_pr__nfet_01v8", "a", "b", "0", "0")]
    with pytest.raises(Failure, match="node b"):
        strong.worst_voltage(devices, {"time": np.zeros(3), "v(a)": np.zeros(3)})


# Raw files
def test_raw_round_trip(tmp_path):
    print("a two-vector binary raw file")
    values = np.array([[0.0, 1.5], [1e-9, -2.5], [2e-9, 3.25]])
    header = ("Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
              "Variables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")
    path = tmp_path / "test.raw"
    path.write_bytes(header.encode() + values.astype("<f8").tobytes())
    data = raw.read(path)
    assert list(data) == ["time", "v(out)"]
    assert data["v(out)"].tolist() == [1.5, -2.5, 3.25]


def test_raw_truncated_fails(tmp_path):
    print("a raw file cut short")
    header = "Flags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n"
    path = tmp_path / "short.raw"
    path.write_bytes(header.encode() + b"\0" * 40)
    with pytest.raises(Failure, match="bytes"):
        raw.read(path)


def test_raw_missing_fails(tmp_path):
    print("no raw file")
    with pytest.raises(Failure, match="no raw file"):
        raw.read(tmp_path / "none.raw")


# Merging parallel fingers
def test_merge_parallel_fingers():
    print("three equal fingers, one with drain and source swapped, beside an unequal one")
    text, before, after = merge.merge(read("extracted.spice"))
    lines = text.lower().splitlines()
    assert (before, after) == (7, 4)
    assert "x0 in gate out vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15 mult=3 m=3" in lines
    assert any(line.startswith("x3 in gate out vss") and "mult" not in line for line in lines)
    assert "x4 gate vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30 mult=2 m=2" in lines
    assert "cw0 gate out 1.5e-15" in lines


def test_merge_leaves_resistors_alone():
    print("two resistors in parallel, which ngspice would not multiply")
    text, _, _ = merge.merge(read("extracted.spice"))
    assert sum(line.lower().startswith(("x6 ", "x7 ")) for line in text.splitlines()) == 2


def test_merge_keeps_total_width():
    print("the merged gate width of each model and gate net")
    text, _, _ = merge.merge(read("extracted.spice"))
    circuits, _ = netlist.parse(text)
    widths = {}
    for item in circuits["leaf"].instances:
        if netlist.MOS_MODEL.match(item.model):
            width, _, _, copies = netlist.sizes(item.text)
            widths[item.model] = widths.get(item.model, 0) + width * copies
    assert widths == {"sky130_fd_pr__nfet_01v8": pytest.approx(16), "sky130_fd_pr__nfet_01v8_lvt": pytest.approx(5)}


def test_merge_missing_netlist_fails(tmp_path):
    print("no extracted netlist")
    with pytest.raises(Failure, match="no netlist"):
        merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])

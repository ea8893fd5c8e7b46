# Tests of the sense path's noise bench

import pytest

from hootgate import Failure, sense_cost

TOP = """.subckt lna_core RFIN OUT IREF PD VDD VSS
xstage RFIN DRAIN VBIAS VCAS PD VSS cg_stage
xbias IREF VBIAS VCAS VB_SF PD RFIN VDD VSS bias_mirror
.ends lna_core
xdut rfin out iref pd vddi vssi lna_core""".splitlines()


def test_sense_moves_behind_the_isolation():
    print("the bias leaf's SENSE moves onto a node fed through the choke and bypassed to its VSS")
    lines = sense_cost.isolated(TOP)
    assert "xbias IREF VBIAS VCAS VB_SF PD sense_isolated VDD VSS bias_mirror" in lines
    assert "l_isolate RFIN sense_isolated 100u" in lines
    assert "c_isolate sense_isolated VSS 1n" in lines
    assert "xstage RFIN DRAIN VBIAS VCAS PD VSS cg_stage" in lines
    assert len(lines) == len(TOP) + 2


def test_sense_on_another_net():
    print("SENSE on a net other than RFIN and a ground of another name are followed")
    lines = [line.replace("PD RFIN VDD VSS bias", "PD SOURCE VDD GND bias") for line in TOP]
    found = sense_cost.isolated(lines)
    assert "l_isolate SOURCE sense_isolated 100u" in found
    assert "c_isolate sense_isolated GND 1n" in found


def test_leaf_outside_the_top_cell_is_left_alone():
    print("a bias_mirror instance outside the lna_core subcircuit does not count")
    lines = [line for line in TOP if not line.startswith("xbias")] + ["xother a b c d e f g h bias_mirror"]
    with pytest.raises(Failure, match="0 instances"):
        sense_cost.isolated(lines)


def test_two_leaves_fail():
    print("two bias leaves in the top cell")
    lines = TOP[:3] + [TOP[2].replace("xbias", "xbias2")] + TOP[3:]
    with pytest.raises(Failure, match="2 instances"):
        sense_cost.isolated(lines)


def test_wrong_port_count_fails():
    print("a bias leaf instance with a port missing")
    lines = [line.replace(" VDD VSS bias_mirror", " VDD bias_mirror") for line in TOP]
    with pytest.raises(Failure, match="takes 8 ports"):
        sense_cost.isolated(lines)

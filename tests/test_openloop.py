"""The loop of an integrator opened at its amplifier's outputs (sdm/openloop.py), hierarchical and flat."""

import pytest

from sdm.openloop import NetlistError, defined_subckts, logical_lines, open_at_outputs

HIERARCHICAL = """
.subckt integ vip vin vop von s1p s1n vdd vss
XOTA s1p s1n vop von vcms ib vdd vss integ_ota ; amplifier
XFB vip vin vop von s1p s1n vcms vdd
+ vss integ_fb
.ends integ
"""

FLAT = """
.subckt integ vip vin vop von s1p s1n vdd vss
X0 vop x1p vss vss sg13_lv_nmos w=10u l=0.5u
X1 vop ib vdd vdd sg13_lv_pmos w=64u l=1u
X2 von x1n vss vss sg13_lv_nmos w=10u l=0.5u
X3 von ib vdd vdd sg13_lv_pmos w=64u l=1u
X4 x1p zp vss rppd w=1u l=50u b=0
X5 zp vop cap_cmim w=21.5u l=21.5u
X6 x1n zn vss rppd w=1u l=50u b=0
X7 zn von cap_cmim w=21.5u l=21.5u
X8 s1p von cap_cmim w=11.54u l=11.54u
X9 s1n vop cap_cmim w=11.54u l=11.54u
X10 vop vcms vss rppd w=0.5u l=97.76u b=19
X11 vop vcms cap_cmim w=7.25u l=7.25u
X12 vcmc vcms ctail ctail sg13_lv_pmos w=10u l=1u
X13 s1p s1n tail tail sg13_lv_pmos w=150u l=2u
C0 vop vss 12f
C1 zp vss 1f
.ends integ
"""


def body_of(text):
    return logical_lines(text)[1:-1]


def test_hierarchical_moves_the_amplifier_instance_only():
    text, moved = open_at_outputs(HIERARCHICAL, "integ", {"vop": "aop", "von": "aon"}, "integ_open", ["integ_ota"])
    assert moved == {"vop": 1, "von": 1}
    lines = body_of(text)
    assert lines[0].split()[1:5] == ["s1p", "s1n", "aop", "aon"]
    assert lines[1].split()[3:5] == ["vop", "von"]
    assert logical_lines(text)[0].split()[-2:] == ["aop", "aon"]


def test_flat_moves_mos_and_miller_caps_and_keeps_the_feedback():
    text, moved = open_at_outputs(FLAT, "integ", {"vop": "aop", "von": "aon"}, "integ_open")
    assert moved == {"vop": 3, "von": 3}
    nodes = {line.split()[0]: line.split()[1:3] for line in body_of(text)}
    assert nodes["X0"][0] == "aop" and nodes["X1"][0] == "aop"
    assert nodes["X2"][0] == "aon" and nodes["X3"][0] == "aon"
    assert nodes["X5"] == ["zp", "aop"] and nodes["X7"] == ["zn", "aon"]
    # bank units, common-mode sense and wiring stay on the feedback side
    assert nodes["X8"] == ["s1p", "von"] and nodes["X9"] == ["s1n", "vop"]
    assert nodes["X10"][0] == "vop" and nodes["X11"][0] == "vop"
    assert nodes["C0"][0] == "vop"


def test_parameters_are_not_renamed():
    text, _ = open_at_outputs(FLAT.replace("w=10u", "w=10u vop=1"), "integ", {"vop": "aop"}, "integ_open")
    assert "vop=1" in text


def test_output_without_amplifier_fails():
    with pytest.raises(NetlistError):
        open_at_outputs(HIERARCHICAL, "integ", {"vop": "aop"}, "integ_open", ["other_ota"])


def test_output_not_a_port_fails():
    with pytest.raises(NetlistError):
        open_at_outputs(FLAT, "integ", {"x1p": "ax"}, "integ_open")


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        open_at_outputs(FLAT, "nothere", {"vop": "aop"}, "integ_open")


def test_defined_subckts():
    assert defined_subckts(HIERARCHICAL + FLAT.replace("integ", "flat")) == {"integ", "flat"}

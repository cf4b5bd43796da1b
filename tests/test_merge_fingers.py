"""Parallel MOS fingers of a flat extraction merged into one instance (layout/merge_fingers.py)."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("merge_fingers", os.path.join(ROOT, "layout", "merge_fingers.py"))
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

FLAT = """* cell, extracted by Magic
.subckt cell a b y vdd vss
X0 y a vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 y b vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 y b vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 vdd vdd vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 y vss cap_cmim l=11.54u w=11.54u
X7 y vss cap_cmim l=11.54u w=11.54u
X8 a b vss rppd l=98.19u w=0.5u
Cw0 y vss 1.5e-15
.ends cell
"""


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_with_drain_and_source_swapped_merge():
    merged, fingers, count = merge_fingers.merge_netlist(FLAT)
    assert (fingers, count) == (6, 4)
    nmos = instances(merged)["X0"]
    assert nmos[1:6] == ["y", "a", "vss", "vss", "sg13_lv_nmos"]
    p = params(nmos)
    assert p["w"] == "2u" and p["m"] == "2" and p["l"] == "0.13u" and "ng" not in p
    assert p["ad"] == "0.38p" and p["as"] == "0.68p"
    assert p["pd"] == "2.38u" and p["ps"] == "4.68u"


def test_other_length_and_dummies_stay_apart():
    merged, _, _ = merge_fingers.merge_netlist(FLAT)
    devices = instances(merged)
    assert params(devices["X2"])["m"] == "1"
    assert params(devices["X3"])["l"] == "0.26u"
    assert params(devices["X4"])["m"] == "2" and "X5" not in devices


def test_capacitors_resistors_and_parasitics_are_kept():
    merged, _, _ = merge_fingers.merge_netlist(FLAT)
    devices = instances(merged)
    assert {"X6", "X7", "X8"} <= set(devices)
    assert "Cw0 y vss 1.5e-15" in merged.splitlines()
    assert merged.splitlines()[1] == ".subckt cell a b y vdd vss"


def test_unequal_finger_widths_are_refused():
    text = FLAT.replace("X1 vss a y vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u",
                        "X1 vss a y vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=3u")
    with pytest.raises(ValueError):
        merge_fingers.merge_netlist(text)

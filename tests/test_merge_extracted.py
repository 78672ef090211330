import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from merge_extracted import NetlistError, merge  # noqa: E402

NETLIST = """\
.subckt bgr_core VDDA VSS PG N2 C1 VB E1
X1 m1 PG VDDA VDDA sg13_hv_pmos ad=3.4p as=3.4p w=10u l=6u pre_layout=0
X2 m1 PG VDDA VDDA sg13_hv_pmos ad=3.4p as=3.4p w=10u l=6u pre_layout=0
X3 m1 PG VDDA VDDA sg13_hv_pmos ad=3.4p as=3.4p w=10u l=6u
+ pre_layout=0
X4 m2 PG VDDA VDDA sg13_hv_pmos ad=3.4p as=3.4p w=10u l=6u pre_layout=0
X5 VDDA VDDA VDDA VDDA sg13_hv_pmos ad=3.4p as=3.4p w=10u l=6u pre_layout=0
X6 C1 VB E1 VSS npn13g2 nx=1
X7 VSS VSS VSS VSS npn13g2 nx=1
X8 C1 VB E1 VSS npn13g2 nx=1 selft=1
X9 E1 VSS VSS rppd l=7.2u w=2u b=0
X10 E1 VSS VSS rppd l=7.2u w=2u b=0
X11 VSS VSS VSS rppd l=7.2u w=2u b=0
Cw0 PG N2 4.9e-15
.ends
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device_with_m():
    text, dropped, merged = merge(NETLIST)
    mirror = [line for line in devices(text) if " m1 " in f" {line} "]
    assert len(mirror) == 1 and mirror[0].endswith("m=3")
    assert merged == 2


def test_fingers_on_other_nets_stay_apart():
    text, _, _ = merge(NETLIST)
    assert any(line.startswith("X4 m2 PG") and line.endswith("m=1") for line in devices(text))


def test_dummies_are_dropped_and_counted():
    text, dropped, _ = merge(NETLIST)
    assert dropped == 3
    assert not any(line.startswith(("X5 ", "X7 ", "X11 ")) for line in devices(text))


def test_npn_units_stay_apart_without_self_heating():
    text, _, _ = merge(NETLIST)
    npn = [line for line in devices(text) if "npn13g2" in line]
    assert len(npn) == 2
    assert all(line.endswith("selft=0") and "selft=1" not in line for line in npn)


def test_resistors_and_capacitors_are_kept():
    text, _, _ = merge(NETLIST)
    assert len([line for line in devices(text) if "rppd" in line]) == 2
    assert "Cw0 PG N2 4.9e-15" in text


def test_existing_m_adds_up():
    text, _, _ = merge(NETLIST.replace("X2 m1 PG VDDA VDDA sg13_hv_pmos ad=3.4p", "X2 m1 PG VDDA VDDA sg13_hv_pmos m=2 ad=3.4p"))
    assert [line for line in devices(text) if " m1 " in f" {line} "][0].endswith("m=4")


def test_netlist_without_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge("X1 a b c d sg13_hv_pmos w=1u l=1u\n")


def test_device_without_nets_fails():
    with pytest.raises(NetlistError):
        merge(".subckt x a\nX1 sg13_hv_pmos\n.ends\n")

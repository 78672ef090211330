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


# with resistance extracted, each net is in pieces joined by wire resistors
RC_NETLIST = """\
.subckt bgr_core VDDA VSS L0 L1 G0
X1 L0 G0 L1__a_1t0 VSS sg13_hv_nmos w=9u l=0.45u pre_layout=0
X2 L0__a_2t0 G0 L1__a_1t1 VSS sg13_hv_nmos w=9u l=0.45u pre_layout=0
X3 L0 G0 L1__a_1t0 VSS sg13_hv_nmos w=9u l=0.45u pre_layout=0
X4 L0 L1__a_1t1 VSS rppd l=7.2u w=2u b=0
X5 VSS__a_3t0 VSS__a_3t1 VSS VSS__a_3t2 npn13g2 nx=1
X6 dum dum__a_4t0 VSS rppd l=7.2u w=2u b=0
X7 VSS__a_3t0 VSS__a_3t0 VSS__a_3t0 sigh_n sg13_hv_nmos w=1u l=1u
Rw0 L0 L0__a_2t0 0.61
Rw1 L1__a_1t0 L1__a_1t1 0.0400
Rw2 L1__a_1t1 L1 2.5
Rw3 VSS VSS__a_3t0 0.1
Rw4 VSS__a_3t0 VSS__a_3t1 0.2
Rw5 VSS__a_3t1 VSS__a_3t2 0.3
Rw6 dum dum__a_4t0 0.05
Rfloat0 sigh_n 0 1e15
Cw0 L0 VSS 1.5e-15
Cw1 L1__a_1t1 G0 2.1e-16
.ends
"""


def test_wire_resistors_and_capacitors_pass_through():
    text, _, _ = merge(RC_NETLIST)
    for name in ("Rw0", "Rw1", "Rw2", "Rw3", "Rw4", "Rw5", "Rw6", "Rfloat0", "Cw0", "Cw1"):
        source = next(line for line in RC_NETLIST.splitlines() if line.startswith(name + " "))
        assert source in text.splitlines()


def test_fingers_on_other_pieces_of_a_net_stay_apart():
    text, _, merged = merge(RC_NETLIST)
    switch = [line for line in devices(text) if "sg13_hv_nmos" in line]
    assert merged == 1
    assert any(line.startswith("X1 ") and line.endswith("m=2") for line in switch)
    assert any(line.startswith("X2 L0__a_2t0 ") and line.endswith("m=1") for line in switch)


def test_dummies_on_pieces_joined_by_wires_are_dropped():
    text, dropped, _ = merge(RC_NETLIST)
    # the npn on three pieces of VSS and the rppd with both ends on pieces of one floating net
    assert not any(line.startswith(("X5 ", "X6 ")) for line in devices(text))
    assert any(line.startswith("X4 ") for line in devices(text))
    # a floating node's 1 TOhm to ground joins nothing, so this MOS keeps its gate apart
    assert any(line.startswith("X7 ") for line in devices(text))
    assert dropped == 2


def test_net_left_floating_by_a_dummy_gets_one_tie():
    text, _, _ = merge(RC_NETLIST)
    ties = [line for line in text.splitlines() if line.startswith("Rfloat_dummy")]
    # the shorted dummy rppd's net (dum, dum__a_4t0) is tied once; sigh_n has Magic's own tie
    assert len(ties) == 1
    assert ties[0].split()[1] in ("dum", "dum__a_4t0")
    assert ties[0].split()[2:] == ["VSS", "1e12"]
    assert text.splitlines().index(ties[0]) < text.splitlines().index(".ends")


def test_body_in_device_order():
    text, _, _ = merge(RC_NETLIST)
    body = text.splitlines()
    start = next(n for n, line in enumerate(body) if line.lower().startswith(".subckt"))
    end = next(n for n, line in enumerate(body) if line.lower().startswith(".ends"))
    kinds = []
    for line in body[start + 1:end]:
        low = line.lower()
        kinds.append(0 if "npn13g2" in low else 1 if "_nmos" in low or "_pmos" in low
                     else 2 if line.startswith(("X", "x")) else 3 if line.startswith(("R", "r")) else 4)
    assert kinds == sorted(kinds)
    assert kinds[-1] == 4


def test_npn_moved_ahead_of_mos():
    netlist = """.subckt cell A B C VSS
X1 A B C VSS sg13_hv_nmos w=1u l=1u
Rw0 A A__a_1 0.5
X2 C B A VSS npn13g2 nx=1
Cw0 A VSS 1e-15
.ends
"""
    lines = merge(netlist)[0].splitlines()
    assert [line.split()[0] for line in lines[1:5]] == ["X2", "X1", "Rw0", "Cw0"]
    assert lines[0].startswith(".subckt") and lines[5] == ".ends"

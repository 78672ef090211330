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
    text, counts = merge(NETLIST)
    mirror = [line for line in devices(text) if " m1 " in f" {line} "]
    assert len(mirror) == 1 and mirror[0].endswith("m=3")
    assert counts["merged"] == 2


def test_fingers_on_other_nets_stay_apart():
    text, _ = merge(NETLIST)
    assert any(line.startswith("X4 m2 PG") and line.endswith("m=1") for line in devices(text))


def test_dummies_are_dropped_and_counted():
    text, counts = merge(NETLIST)
    assert counts["dropped"] == 3
    assert not any(line.startswith(("X5 ", "X7 ", "X11 ")) for line in devices(text))


def test_npn_units_stay_apart_without_self_heating():
    text, _ = merge(NETLIST)
    npn = [line for line in devices(text) if "npn13g2" in line]
    assert len(npn) == 2
    assert all(line.endswith("selft=0") and "selft=1" not in line for line in npn)


def test_resistors_and_capacitors_are_kept():
    text, _ = merge(NETLIST)
    assert len([line for line in devices(text) if "rppd" in line]) == 2
    assert "Cw0 PG N2 4.9e-15" in text


def test_existing_m_adds_up():
    text, _ = merge(NETLIST.replace("X2 m1 PG VDDA VDDA sg13_hv_pmos ad=3.4p",
                                    "X2 m1 PG VDDA VDDA sg13_hv_pmos m=2 ad=3.4p"))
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
    text, _ = merge(RC_NETLIST)
    for name in ("Rw0", "Rw3", "Rw4", "Rw5", "Rfloat0", "Cw0"):
        source = next(line for line in RC_NETLIST.splitlines() if line.startswith(name + " "))
        assert source in text.splitlines()


def test_wires_under_a_tenth_of_an_ohm_join_their_pieces():
    text, counts = merge(RC_NETLIST)
    lines = text.splitlines()
    # Rw1 (40 mOhm) joins L1__a_1t0 and L1__a_1t1; Rw3 at exactly 0.1 Ohm stays
    assert not any(line.startswith(("Rw1 ", "Rw6 ")) for line in lines)
    assert counts["shorted"] == 2
    pieces = {word for line in lines for word in line.split() if word.startswith("L1__")}
    assert len(pieces) == 1
    assert "Cw1 " + pieces.pop() + " G0 2.1e-16" in lines


def test_wire_threshold_is_a_parameter():
    text, counts = merge(RC_NETLIST, short=0.0)
    assert counts["shorted"] == 0
    assert "Rw1 L1__a_1t0 L1__a_1t1 0.0400" in text.splitlines()


def test_fingers_on_other_pieces_of_a_net_stay_apart():
    text, counts = merge(RC_NETLIST, short=0.0)
    switch = [line for line in devices(text) if "sg13_hv_nmos" in line]
    assert counts["merged"] == 1
    assert any(line.startswith("X1 ") and line.endswith("m=2") for line in switch)
    assert any(line.startswith("X2 L0__a_2t0 ") and line.endswith("m=1") for line in switch)


def test_fingers_on_pieces_joined_by_a_short_wire_merge():
    # with Rw1 joined, X2's source piece is X1's and X3's; its drain piece L0__a_2t0 (0.61 Ohm) stays
    text, counts = merge(RC_NETLIST.replace("Rw0 L0 L0__a_2t0 0.61", "Rw0 L0 L0__a_2t0 0.01"))
    switch = [line for line in devices(text) if "sg13_hv_nmos" in line and " G0 " in line]
    assert counts["merged"] == 2
    assert len(switch) == 1 and switch[0].endswith("m=3")


def test_dummies_on_pieces_joined_by_wires_are_dropped():
    text, counts = merge(RC_NETLIST)
    # the npn on three pieces of VSS and the rppd with both ends on pieces of one floating net
    assert not any(line.startswith(("X5 ", "X6 ")) for line in devices(text))
    assert any(line.startswith("X4 ") for line in devices(text))
    # a floating node's 1 POhm to ground joins nothing, so this MOS keeps its gate apart
    assert any(line.startswith("X7 ") for line in devices(text))
    assert counts["dropped"] == 2


ISLANDS = """\
.subckt cell A B VSS
X1 A B VSS VSS sg13_hv_nmos w=1u l=1u
X2 A B VSS rppd l=7.2u w=2u b=0
Rw0 A A__p 2.0
Rfloat0 body 0 1e15
Cw0 body VSS 1.6e-15
Cw1 body A__p 0.2e-15
Cw2 body B 0.1e-15
Rfloat1 lone 0 1e15
Rw1 left right 12.0
Cw3 right A 3e-15
Cw4 right body 5e-15
.ends
"""


def test_capacitor_only_islands_are_tied_to_their_largest_capacitance():
    text, counts = merge(ISLANDS)
    lines = text.splitlines()
    assert counts["tied"] == 3
    # body to VSS (1.6 fF): its ties and its capacitor to VSS go, the others now reach VSS
    assert not any(line.startswith(("Rfloat0 ", "Rfloat1 ", "Cw0 ", "Rw1 ")) for line in lines)
    assert "Cw1 VSS A__p 2e-16" in lines or "Cw1 VSS A__p 0.2e-15" in lines
    assert "Cw2 VSS B 0.1e-15" in lines
    # left and right (12 Ohm apart) go to A, the largest outside an island; the 5 fF to the body counts
    # for no node, since the body is an island too
    assert "Cw4 A VSS 5e-15" in lines
    assert not any(word in ("left", "right", "lone", "body") for line in lines for word in line.split())


def test_island_with_no_capacitance_goes_to_vss():
    text, _ = merge(".subckt cell A VSS\nX1 A VSS VSS rppd l=7.2u w=2u b=0\nRw0 x y 5\n.ends\n")
    assert not any(line.startswith("Rw0") for line in text.splitlines())


def test_unreadable_wire_value_fails():
    with pytest.raises(NetlistError):
        merge(RC_NETLIST.replace("Rw2 L1__a_1t1 L1 2.5", "Rw2 L1__a_1t1 L1 twohalf"))


def test_two_subcircuits_fail():
    with pytest.raises(NetlistError):
        merge(NETLIST + NETLIST)


def test_body_in_device_order():
    text, _ = merge(RC_NETLIST)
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

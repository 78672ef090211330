#!/usr/bin/env python3
"""Type out xschem/src/bgr_core.spice and bgr_follow.spice, whose resistors are arrays of one rppd unit."""

import pathlib
import sys

# one rppd unit for R, R_PTAT, the ladder and the base divider, about 0.97 kOhm
UNIT = "rppd w=2u l=7.2u b=0"

# ladder segments from the top: seven 16-LSB segments, then 8, 4, 2 and 1 LSB
# (units in parallel; one LSB is 32 units in parallel)
SEGMENTS = [("msb%d" % k, 2) for k in range(7)] + [("bit3", 4), ("bit2", 8), ("bit1", 16), ("bit0", 32)]

R_UNITS = 6  # R, sets 9.5 uA per branch from VT ln 8
R_PTAT_FIXED_UNITS = 13  # with a quad and 2 units of ladder, 1.200 V at code 64
DIVIDER_TOP_PAIRS = 18  # with a quad, 9.25 units
DIVIDER_BOTTOM_UNITS = 60

HEAD = """\
* Brokaw core: npn array, R, R_PTAT with its ladder, cascoded mirror and collector cascodes
* typed out by tools/gen_bgr_core.py, edit the script
* Self-heating is off in the npn instances: at a few uA it is below 0.1 K, and
* with it on the temperature sweeps stall at -40 C.
* This cell is drawn (layout/bgr_core.py); the extraction brings its wire loads.
.subckt bgr_core VDDA VSS VBG VB PG PC N2 VCASN IPTAT L0 L1 L2 L3 L4 L5 L6 L7 L8 L9 L10

* npn pair and third branch
"""

MOS = """\
* cascoded PMOS mirror
XMP1 M1 PG VDDA VDDA sg13_hv_pmos w=90u l=6u ng=9 ; 540 um2 for 0.2% match, 0.15 V overdrive at 9.5 uA
XMP1C PG PC M1 VDDA sg13_hv_pmos w=90u l=2u ng=9 ; low VSG keeps MP1 saturated
XMP2 M2 PG VDDA VDDA sg13_hv_pmos w=90u l=6u ng=9 ; matches MP1
XMP2C N2 PC M2 VDDA sg13_hv_pmos w=90u l=2u ng=9 ; matches MP1C
XMP4 M4 PG VDDA VDDA sg13_hv_pmos w=30u l=6u ng=3 ; one third of the branch for the cascode bias
XMP4C VCASN PC M4 VDDA sg13_hv_pmos w=30u l=2u ng=3 ; matches MP4

* collector cascodes
XMNB VCASN VCASN VBG VSS sg13_hv_nmos w=4u l=2u ng=1 ; same current density as MN1 to MN3, so collectors sit at VBG
XMN1 PC VCASN C1 VSS sg13_hv_nmos w=12u l=2u ng=2 ; holds VCE1 near 0.8 V at any VDDA
XMN2 N2 VCASN C2 VSS sg13_hv_nmos w=12u l=2u ng=2 ; matches MN1, so VCE2 equals VCE1
XMN3 IPTAT VCASN C3 VSS sg13_hv_nmos w=6u l=2u ng=1 ; passes the Q3 current to the bias
.ends
"""

FOLLOW_HEAD = """\
* Brokaw loop output: follower, dominant pole, damping, cascode gate drop and base divider
* typed out by tools/gen_bgr_core.py, edit the script
.subckt bgr_follow VDDA VSS N2 VBG VBD PG PC

* follower and dominant pole
XMNO VDDA N2 VBG VSS sg13_hv_nmos w=40u l=1u ng=4 ; 20 uA, VGS near 0.95 V leaves headroom for the mirror
XCS1 N2 VSS cap_cmim w=60u l=60u ; 5.4 pF dominant pole
XRD N2 ND VSS rppd w=1u l=60u b=0 ; 16 kOhm zero
XCD ND VBG cap_cmim w=20u l=20u ; 0.6 pF damping

* mirror cascode gates
XRB PG PC VSS rppd w=1u l=122u b=0 ; 32 kOhm drops 0.3 V at 9.5 uA for the cascode gates
"""

FOLLOW_TAIL = """\
* wire loads
Cw_vbg VBG VSS 40f
Cw_vbd VBD VSS 40f
Cw_n2 N2 VSS 30f
.ends
"""


def units(prefix, count, node_a, node_b, parallel=False, note=""):
    """Series or parallel string of unit resistors between node_a and node_b."""
    lines = []
    if parallel:
        for index in range(count):
            lines.append(f"XR{prefix}{index} {node_a} {node_b} VSS {UNIT}")
    else:
        nodes = [node_a] + [f"{prefix}_{index}" for index in range(1, count)] + [node_b]
        for index in range(count):
            lines.append(f"XR{prefix}{index} {nodes[index]} {nodes[index + 1]} VSS {UNIT}")
    if note:
        lines[0] += f" ; {note}"
    return lines


def main():
    out = [HEAD.rstrip("\n")]
    for index in range(32):
        out.append(f"XQ1_{index} C1 VB E1 VSS npn13G2 Nx=1 selft=0" + (" ; 32 units, 8:1 against Q2" if index == 0 else ""))
    for index in range(4):
        out.append(f"XQ2_{index} C2 VB X VSS npn13G2 Nx=1 selft=0" + (" ; 4 units" if index == 0 else ""))
    for index in range(2):
        out.append(f"XQ3_{index} C3 VB X VSS npn13G2 Nx=1 selft=0" + (" ; half of Q2, 4.7 uA for the bias" if index == 0 else ""))

    out.append("")
    out.append("* R")
    out += units("R", R_UNITS, "E1", "X", note="6 units, 5.8 kOhm")
    out.append("")
    out.append("* R_PTAT fixed part")
    out += units("P", R_PTAT_FIXED_UNITS, "X", "PQ", note="13.25 units, with the ladder 14.8 kOhm at code 64")
    out += units("PQ", 4, "PQ", "L0", parallel=True)
    out.append("")
    out.append("* trim ladder")
    for index, (name, count) in enumerate(SEGMENTS):
        top, bottom = f"L{index}", ("VSS" if index == len(SEGMENTS) - 1 else f"L{index + 1}")
        lsb = 32 // count
        out += units(name.upper(), count, top, bottom, parallel=True, note=f"{lsb} LSB")
    out.append("")
    out.append(MOS.rstrip("\n"))

    follow = [FOLLOW_HEAD.rstrip("\n")]
    follow.append("")
    follow.append("* base divider")
    for index in range(DIVIDER_TOP_PAIRS):
        top = "VBG" if index == 0 else f"DT_{index}"
        pair = [f"XRDT{index}a {top} DT_{index + 1} VSS {UNIT}", f"XRDT{index}b {top} DT_{index + 1} VSS {UNIT}"]
        if index == 0:
            pair[0] += " ; 9.25 units as pairs and a quad, puts the drift peak mid-range after trim"
        follow += pair
    follow += units("DQ", 4, f"DT_{DIVIDER_TOP_PAIRS}", "VBD", parallel=True)
    follow += units("DB", DIVIDER_BOTTOM_UNITS, "VBD", "VSS", note="60 units, 18 uA")
    follow.append("")
    follow.append(FOLLOW_TAIL.rstrip("\n"))

    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "xschem/src")
    (folder / "bgr_core.spice").write_text("\n".join(out) + "\n")
    (folder / "bgr_follow.spice").write_text("\n".join(follow) + "\n")


if __name__ == "__main__":
    main()

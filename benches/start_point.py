"""The designer's start of the whole circuit: the analog nodes near their working levels at code 64
on the 1.2 V range, for operating points that ngspice would otherwise solve from nothing.

The circuit has another operating point with VBG near 1.67 V (doc/failures.rst); held here, Newton
finds the working one. The trim bench's walk starts from these alone, and the spread bench adds the
trim logic's own levels (spread.logic_nodeset)."""

# net: (volts, the rail they are counted from)
START = {
    # reference, follower, bias and the top-level nodes
    "xdut.xopen.vbg": (1.15, "vss"), "xdut.vb": (1.0, "vss"), "xdut.xopen.vin": (1.15, "vss"),
    "vref": (1.15, "vss"), "xdut.xopen.n2": (2.09, "vss"), "xdut.xopen.vcasn": (2.2, "vss"),
    "xdut.xopen.pg": (0.86, "vdda"), "xdut.xopen.pc": (1.16, "vdda"), "xdut.xopen.iptat": (1.02, "vdda"),
    "xdut.xopen.vbp": (1.2, "vdda"), "xdut.xopen.vbpc": (1.52, "vdda"), "xdut.xopen.vbn": (1.0, "vss"),
    "xdut.xopen.vbnc": (1.31, "vss"),
    # core: collectors, Q1's emitters, the R_PTAT top and the mirror's source nodes
    "xdut.xopen.xcore.c1": (1.15, "vss"), "xdut.xopen.xcore.c2": (1.15, "vss"),
    "xdut.xopen.xcore.c3": (1.15, "vss"), "xdut.xopen.xcore.e1": (0.4, "vss"),
    "xdut.xopen.xcore.x": (0.33, "vss"), "xdut.xopen.xcore.net1": (0.29, "vdda"),
    "xdut.xopen.xcore.net2": (0.29, "vdda"), "xdut.xopen.xcore.net3": (0.29, "vdda"),
    "xdut.xopen.xfol.net1": (2.09, "vss"), "xdut.xopen.xsu.su": (0.04, "vss"),
    # buffer: output gate, mirror, tail, folding nodes and the sink boost's sense chain
    "xdut.xopen.xota.x": (1.98, "vss"), "xdut.xopen.xota.d": (1.3, "vdda"),
    "xdut.xopen.xota.net1": (0.57, "vdda"), "xdut.xopen.xota.net2": (0.57, "vdda"),
    "xdut.xopen.xota.tail": (1.82, "vss"), "xdut.xopen.xota.f1": (0.56, "vss"),
    "xdut.xopen.xota.f2": (0.56, "vss"), "xdut.xopen.xota.sense": (0.78, "vdda"),
    "xdut.xopen.xota.copy": (0.64, "vss"), "xdut.xopen.xota.boost": (0.04, "vss"),
}


# the nets that the range moves, at their levels on the 0.6 V range (VBG stays)
ON_0V6 = {"xdut.xopen.vin": 0.575, "vref": 0.575, "xdut.xopen.xota.x": 1.28, "xdut.xopen.xota.tail": 1.24}


def deck_lines():
    """.nodeset lines for a deck that defines the parameters vdd and range_sel: the nets that the range
    moves take their 0.6 V range level where range_sel is 1."""
    lines = []
    for net, (volts, rail) in START.items():
        value = f"{volts:g}" if rail == "vss" else f"vdd-{volts:g}"
        if net in ON_0V6:
            value = f"range_sel == 1 ? {ON_0V6[net]:g} : {value}"
        lines.append(f".nodeset v({net})={{{value}}}")
    return "\n".join(lines)


def nodeset_lines():
    """.nodeset lines for a deck that defines the parameter vdd."""
    return "\n".join(f".nodeset v({net})={volts:g}" if rail == "vss" else f".nodeset v({net})={{vdd-{volts:g}}}"
                     for net, (volts, rail) in START.items())


def values(vdda):
    """The same levels in volts, {v(net): V}, for a supply of vdda."""
    return {f"v({net})": volts if rail == "vss" else vdda - volts for net, (volts, rail) in START.items()}

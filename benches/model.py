#!/usr/bin/env python3
"""Fit the error model from block simulations at this corner and hold it against the whole circuit."""

import math
import os
import pathlib
import re
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent / "model")]
import baitrim_model as model  # noqa: E402
import command  # noqa: E402
import measure  # noqa: E402
import spread as whole  # noqa: E402
import trim  # noqa: E402

# design currents at 27 C: 9.5 uA a branch, Q3 at half, all three through R_PTAT; the npn unit
# counts come from bgr_core in the netlist under test (design_from_netlist)
BRANCH = 9.5e-6
LADDER = 2.5 * BRANCH
IPTAT = BRANCH / 2
DIVIDER_LOAD = 100e-9

# Block mismatch: one run with the kit's mismatch on a seed far from 1 and from the whole circuit's
# (the same at every corner), in which every instance draws its own. The kit draws one area factor
# for each npn13G2 instance, so an array of N units in parallel has exactly the unit's spread of Is
# over sqrt(N): NPN_UNITS single units at each of the Q1 and Q2 densities give the three arrays' sigmas
# with a sampling error of 1/sqrt(2 (NPN_UNITS - 1)), 4 %. The npn arrays make nearly all of the
# untrimmed spread; the other blocks (mirror, resistors, dividers, follower) run COPIES times.
BLOCK_SEED = 2_000_001
NPN_UNITS = 300
COPIES = 40
FOLLOWERS = 20

# the corner and cells, at a tolerance for VBE to a few uV, well under what reltol 1e-4 gives;
# at 1e-7 the follower lost its operating point in one mismatch sample at slow_cold
PRECISE = """\
.include {header}
.include {netlist}
.options klu
.options reltol=1e-6 vntol=1e-10 abstol=1e-16
Vvdda VDDA 0 {{vdd}}
"""

# The block decks sweep temperature from -40 to 125 C. The followers start in a deck of their own:
# from nothing their operating point takes about 2,000 Newton iterations of gmin stepping, which
# cost 0.5 s on their own and 8 s on a matrix that also holds the ladder's wire network.
SWEEP = """
.control
dc temp -40 125 5
rusage time totiter
wrdata {table} {vectors}
.endc
.end
"""

BLOCKS = "Baitrim model, blocks over temperature\n" + PRECISE + """
* npn units at the Q2 and Q1 densities, collector 0.2 V above the base as in the core
Iq2 0 cq2 {q2_unit}
Bq2 bq2_drive 0 V=v(cq2)-0.2
Vbq2 bq2_drive bq2 0
Xq2 cq2 bq2 0 0 npn13G2 Nx=1 selft=0
Iq1 0 cq1 {q1_unit}
Bq1 bq1_drive 0 V=v(cq1)-0.2
Vbq1 bq1_drive bq1 0
Xq1 cq1 bq1 0 0 npn13G2 Nx=1 selft=0

* base divider, open and loaded at VBD, follower off
Vbg_a vbg_a 0 1.2
Xdiv_a VDDA 0 0 vbg_a vbd_a VDDA VDDA bgr_follow
Vbg_b vbg_b 0 1.2
Xdiv_b VDDA 0 0 vbg_b vbd_b VDDA VDDA bgr_follow
Idiv vbd_b 0 {divider_load}

* range divider on its 0.6 V tap
Vbg_r vbg_r 0 1.2
Xrange VDDA 0 vbg_r vin_r VDDA 0 bgr_range

* follower with its bias at both input levels, 100 pF and 1 MOhm
Biptat_h iptat_h 0 I={iptat}*(temper+273.15)/300.15
Xbias_h VDDA 0 iptat_h vbp_h vbpc_h vbn_h vbnc_h bgr_bias
Vin_h vin_h 0 1.2
Xota_h VDDA 0 vin_h vref_h vref_h vbp_h vbpc_h vbn_h vbnc_h bgr_ota
Rload_h vref_h 0 1meg
Biptat_l iptat_l 0 I={iptat}*(temper+273.15)/300.15
Xbias_l VDDA 0 iptat_l vbp_l vbpc_l vbn_l vbnc_l bgr_bias
Vin_l vin_l 0 0.6
Xota_l VDDA 0 vin_l vref_l vref_l vbp_l vbpc_l vbn_l vbnc_l bgr_ota
Rload_l vref_l 0 1meg
""" + SWEEP

RESISTORS = "Baitrim model, R, R_PTAT and the ladder over temperature\n" + PRECISE + """
* R, R_PTAT and the ladder of the core itself (bgr_core_w: its rppd parts, ladder switches and any
* extracted wires, nothing else), with the switches open (code 127) and closed (code 0). Q1's PTAT
* current enters at Q1's emitters E1 and runs through R; the rest of the three branches' current
* enters at X, so R_PTAT and the ladder carry all of it as in the core. A top-level source reaches a
* net inside the cell by its flattened name (xcore_o.e1).
.include {cell}
Br_o 0 xcore_o.e1 I={branch}*(temper+273.15)/300.15
Bp_o 0 xcore_o.x I={ptat_rest}*(temper+273.15)/300.15
Xcore_o 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bgr_core_w
Br_c 0 xcore_c.e1 I={branch}*(temper+273.15)/300.15
Bp_c 0 xcore_c.x I={ptat_rest}*(temper+273.15)/300.15
Xcore_c 0 0 0 0 0 0 0 0 0 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA bgr_core_w
""" + SWEEP

CORE_NETS = ["e1", "x"] + [f"l{k}" for k in range(11)]
SMALL_COLUMNS = ["bq2", "i(vbq2)", "bq1", "i(vbq1)", "vbd_a", "vbd_b", "vin_r", "vref_h", "vref_l"]
LADDER_COLUMNS = [f"xcore_o.{net}" for net in CORE_NETS] + [f"xcore_c.{net}" for net in CORE_NETS]
BLOCK_COLUMNS = SMALL_COLUMNS + LADDER_COLUMNS

# the 1.2 V follower's own nets, written beside its figures: their values at 27 C start the
# follower copies of the block mismatch run
FOLLOWER_NETS = ["iptat_h", "vbp_h", "vbpc_h", "vbn_h", "vbnc_h"] + [
    f"xota_h.{net}" for net in ("tail", "f1", "f2", "d", "x", "net1", "net2", "sense", "copy", "boost")]

MISMATCH = """\
Baitrim model, block mismatch at 27 C: {what}
.include {header}
.include {netlist}
.include {cell}
* at 27 C whatever the corner's temperature: VT in the conversion of VBE to Is is VT at 27 C
.temp 27
.options klu
.options reltol=1e-6 vntol=1e-10 abstol=1e-16
Vvdda VDDA 0 {{vdd}}
Vbg vbg 0 1.2

{blocks}

.control
set numdgt=12
op
rusage time totiter
set filetype=ascii
write {name}.raw
.endc
.end
"""

# npn units at the Q1 and Q2 densities (Q3 runs at Q2's), collector 0.2 V above the base
NPN_UNIT = """\
Iq{density}_{k} 0 cq{density}_{k} {current}
Bq{density}_{k} bq{density}d_{k} 0 V=v(cq{density}_{k})-0.2
Vbq{density}_{k} bq{density}d_{k} bq{density}_{k} 0
Xq{density}_{k} cq{density}_{k} bq{density}_{k} 0 0 npn13G2 Nx=1 selft=0
"""

# From nothing, 40 mirror copies together took about 550 iterations of gmin stepping at slow_cold,
# where one alone takes 53; started about 0.9 V under VDDA, the whole run takes about 40.
MISMATCH_COPY = """
* copy {k}: cascoded mirror, MP1 as a diode through its cascode, MP2 into a drain held 1.15 V under VDDA
Imirror_{k} pg_{k} 0 {branch}
Bpc_{k} pc_{k} 0 V=v(pg_{k})-0.3
XMP1_{k} m1_{k} pg_{k} VDDA VDDA sg13_hv_pmos w=90u l=6u ng=9
XMP1C_{k} pg_{k} pc_{k} m1_{k} VDDA sg13_hv_pmos w=90u l=2u ng=9
XMP2_{k} m2_{k} pg_{k} VDDA VDDA sg13_hv_pmos w=90u l=6u ng=9
XMP2C_{k} n2_{k} pc_{k} m2_{k} VDDA sg13_hv_pmos w=90u l=2u ng=9
Vn2_{k} n2_{k} 0 {{vdd-1.15}}
.nodeset v(pg_{k})={{vdd-0.9}} v(m1_{k})={{vdd-0.3}} v(m2_{k})={{vdd-0.3}}
* R, R_PTAT and the ladder at code 64: bgr_core's own resistors and switches (bgr_core_r), fed as
* in the core, Q1's current into E1 and the rest of the three branches' into X
Ir_{k} 0 xcore_{k}.e1 {branch}
Ip_{k} 0 xcore_{k}.x {ptat_rest}
Xcore_{k} 0 0 0 0 0 0 0 0 0 {gates} bgr_core_r
* base divider and range divider from 1.2 V
Xdiv_{k} VDDA 0 0 vbg vbd_{k} VDDA VDDA bgr_follow
Xrange_{k} VDDA 0 vbg vin_r_{k} VDDA 0 bgr_range
"""

# The followers run on their own: with the other blocks, whose run takes 50 iterations, they took
# 4700 iterations at 26 ms where alone they take 1900 at 6 ms. Each starts at the nominal follower's
# operating point, after which the run takes about 15 iterations; from nothing a follower alone
# settled in another state in some samples.
FOLLOWER_COPY = """
* follower {k} and its bias at 1.2 V, 1 MOhm
Iiptat_{k} iptat_{k} 0 {iptat}
Xbias_{k} VDDA 0 iptat_{k} vbp_{k} vbpc_{k} vbn_{k} vbnc_{k} bgr_bias
Xota_{k} VDDA 0 vbg vref_{k} vref_{k} vbp_{k} vbpc_{k} vbn_{k} vbnc_{k} bgr_ota
Rload_{k} vref_{k} 0 1meg
{nodeset}
"""

MISMATCH_NETS = ["i(vn2)", "xcore.e1", "xcore.x", "vbd", "vin_r"]

# the ladder switches' gates at code 64: G0 to G3 low (those thermometer segments stay in), G4 to
# G10 at VDDA (shorted)
GATES_64 = " ".join("0" if stays else "VDDA" for stays in model.segments_in(64))


def copy_vector(name, k):
    """The raw file's vector of one figure in copy k: vbd is v(vbd_3), i(vn2) is i(vn2_3), xcore.x is
    v(xcore_3.x)."""
    if name.startswith("i("):
        return f"i({name[2:-1]}_{k})"
    if "." in name:
        head, tail = name.split(".", 1)
        return f"v({head}_{k}.{tail})"
    return f"v({name}_{k})"


# source densities at this corner's temperature: the mirror pair's output current (through a
# 1 Ohm transresistance, so V^2/Hz reads as A^2/Hz) and the follower with a quiet input
NOISE = """\
Baitrim model, source noise densities
.include {header}
.include {netlist}
.options sparse
Vvdda VDDA 0 dc {{vdd}} ac 0

Iref pref 0 {branch}
XMPR pref pref VDDA VDDA sg13_hv_pmos w=90u l=6u ng=9
XMPO drain pref VDDA VDDA sg13_hv_pmos w=90u l=6u ng=9
Vsense drain held 0
Vheld held 0 {{vdd-1.15}}
Hsense mirror 0 Vsense 1

Iiptat iptat 0 {iptat}
Xbias VDDA 0 iptat vbp vbpc vbn vbnc bgr_bias
Vin vin 0 1.2
Xota VDDA 0 vin vref vref vbp vbpc vbn vbnc bgr_ota
Cload vref 0 100p
Rload vref 0 1meg
.nodeset v(vref)=1.2

.control
noise v(mirror) vvdda dec 20 10 100k
setplot noise1
wrdata noise_mirror.txt onoise_spectrum
setplot const
noise v(vref) vvdda dec 20 10 100k
setplot noise3
wrdata noise_follower.txt onoise_spectrum
.endc
.end
"""


def source_noise():
    run_deck("noise", NOISE.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                   branch=BRANCH, iptat=IPTAT))
    frequency, mirror = measure.read_table("noise_mirror.txt", ["onoise_spectrum"])
    frequency_f, follower = measure.read_table("noise_follower.txt", ["onoise_spectrum"])
    if not np.allclose(frequency, frequency_f):
        raise measure.MeasureError("the two noise runs swept other frequencies")
    return frequency, mirror["onoise_spectrum"] ** 2, follower["onoise_spectrum"] ** 2


def unit_currents(design):
    """The current of one Q1 unit and one Q2 unit (Q3's units run at Q2's density)."""
    return BRANCH / design.q1_units, BRANCH / design.q2_units


def core_cell(netlist):
    """bgr_core's ports and element lines (lower case tokens) from the cells' netlist."""
    found = whole.subcircuits([pathlib.Path(netlist).read_text()])
    if "bgr_core" not in found:
        raise measure.MeasureError(f"{netlist} holds no bgr_core")
    _, ports, body = found["bgr_core"]
    return ports, body


def design_from_netlist(netlist):
    """The npn unit counts of bgr_core, counted by collector net (C1, C2, C3; an extracted piece C1__n
    counts as C1), each npn13G2 instance one unit."""
    _, body = core_cell(netlist)
    counts = {}
    for tokens in body:
        kind, nodes = whole.element_nodes(tokens)
        if kind == "npn13g2":
            if any(token.startswith("nx=") and token != "nx=1" for token in tokens):
                raise measure.MeasureError(f"bgr_core's {tokens[0]} is not one unit (Nx = 1)")
            collector = nodes[0].split("__")[0]
            counts[collector] = counts.get(collector, 0) + 1
    if not all(counts.get(net) for net in ("c1", "c2", "c3")):
        raise measure.MeasureError(f"bgr_core's npn collectors are {counts}, not C1, C2 and C3")
    return model.Design(q1_units=counts["c1"], q2_units=counts["c2"], q3_units=counts["c3"])


def resistor_cell(netlist, name="bgr_core_r", wires=True):
    """bgr_core reduced to R, R_PTAT and the ladder: its rppd parts and the ladder switches (gates on
    G0..G10), under another name with the same ports. With wires, an extraction's wire resistors and
    capacitors stay in; without, each wire resistor joins its two nets into one, the capacitors go and
    the parallel fingers of each switch become one device (merge_fingers), which leaves the devices
    alone (the mismatch is theirs, and 40 copies of 3000 wire resistors or 185 fingers would only slow
    the run)."""
    ports, body = core_cell(netlist)
    root = whole.wire_classes(ports, body)

    def device(tokens):
        kind, nodes = whole.element_nodes(tokens)
        return kind == "rppd" or (kind == "sg13_hv_nmos" and re.fullmatch(r"g\d+", nodes[1].split("__")[0]))

    # the wires of the nets that a kept device touches; the rest would float once their devices go
    touched = {root(node) for tokens in body if device(tokens) for node in whole.element_nodes(tokens)[1]}
    kept = []
    for tokens in body:
        kind, nodes = whole.element_nodes(tokens)
        wire = wires and kind in ("r", "c") and all(root(node) in touched for node in nodes)
        if device(tokens) or wire:
            kept.append(tokens if wires else whole.join_wires(tokens, root))
    if not any(whole.element_nodes(tokens)[0] == "rppd" for tokens in kept):
        raise measure.MeasureError("bgr_core holds no rppd parts")
    if not wires:
        kept = whole.merge_fingers(kept)
        if root("e1") != "e1" or root("x") != "x":
            raise measure.MeasureError("bgr_core's nets E1 and X do not keep their names once the wires are joined")
    return "\n".join([f".subckt {name} " + " ".join(ports)] + [" ".join(tokens) for tokens in kept]
                     + [f".ends {name}"]) + "\n"


def mismatch_blocks(design, follower_start):
    """The npn units, COPIES copies of the mirror, resistors and dividers, and FOLLOWERS followers,
    each set for a run of its own: at slow_cold the npn units and the other blocks together took 94 s
    where each alone takes 0.4 and 18 s. follower_start holds the nominal follower's nets at 27 C
    ({net: V}, FOLLOWER_NETS), which each follower copy takes as its .nodeset."""
    units = []
    q1_unit, q2_unit = unit_currents(design)
    for density, current in (("1", q1_unit), ("2", q2_unit)):
        units += [NPN_UNIT.format(density=density, k=k, current=current) for k in range(NPN_UNITS)]
    copies = [MISMATCH_COPY.format(k=k, branch=BRANCH, ptat_rest=LADDER - BRANCH, gates=GATES_64)
              for k in range(COPIES)]
    followers = [FOLLOWER_COPY.format(k=k, iptat=IPTAT, nodeset=follower_nodeset(follower_start, k))
                 for k in range(FOLLOWERS)]
    return "".join(units), "".join(copies), "".join(followers)


def follower_nodeset(start, k):
    """.nodeset lines that put follower copy k at the nominal follower's operating point."""
    missing = [net for net in FOLLOWER_NETS if net not in start]
    if missing:
        raise measure.MeasureError(f"the nominal follower has no {', '.join(missing)}")
    lines = []
    for net in FOLLOWER_NETS:
        copy = net.replace("_h", f"_{k}") if "." not in net else net.replace("xota_h.", f"xota_{k}.")
        lines.append(f".nodeset v({copy})={start[net]:.6g}")
    lines.append(f".nodeset v(vref_{k})=1.2")
    return "\n".join(lines)


def run_deck(name, text):
    deck = pathlib.Path(name + ".sp")
    deck.write_text(text)
    ok, log = command.ngspice(deck, name + ".log")
    if not ok:
        raise measure.MeasureError(f"ngspice failed in {deck}, see {name}.log")
    return log


def blocks(design):
    """Both block decks over temperature; returns the temperatures, the table of BLOCK_COLUMNS and
    the nominal follower's nets at the point nearest 27 C."""
    q1_unit, q2_unit = unit_currents(design)
    cell = pathlib.Path("bgr_core_w.spice")
    cell.write_text(resistor_cell(os.environ["SIGNOFF_NETLIST"], name="bgr_core_w"))
    common = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])
    run_deck("blocks", BLOCKS.format(**common, q2_unit=q2_unit, q1_unit=q1_unit, divider_load=DIVIDER_LOAD,
                                     iptat=IPTAT, table="blocks.txt",
                                     vectors=vectors(SMALL_COLUMNS + FOLLOWER_NETS)))
    run_deck("ladder", RESISTORS.format(**common, cell=cell.resolve(), branch=BRANCH, ptat_rest=LADDER - BRANCH,
                                     table="ladder.txt", vectors=vectors(LADDER_COLUMNS)))
    temps, table = read_blocks(".")
    nearest = int(np.argmin(np.abs(temps - model.T_TRIM)))
    return temps, table, {net: float(table[net][nearest]) for net in FOLLOWER_NETS}


def vectors(columns):
    return " ".join(column if column.startswith("i(") else f"v({column})" for column in columns)


def read_blocks(folder):
    """The block table over temperature from a run's folder: the small blocks and the ladder."""
    folder = pathlib.Path(folder)
    temps, table = measure.read_table(folder / "blocks.txt", SMALL_COLUMNS + FOLLOWER_NETS)
    temps_ladder, ladder = measure.read_table(folder / "ladder.txt", LADDER_COLUMNS)
    if not np.array_equal(temps, temps_ladder):
        raise measure.MeasureError("the block decks swept other temperatures")
    return temps, table | ladder


def fitted(design):
    """The model's parameters at this corner, with the fit's figures printed; also the nominal
    follower's nets at 27 C."""
    temps, table, follower = blocks(design)
    params, residual = fit(temps, table, design)
    print(f"vg0_v = {params.vg0:.5f}")
    print(f"eta = {params.eta:.4f}")
    print(f"vbe_fit_residual_mv = {residual * 1e3:.4f}")
    print(f"r_kohm = {params.r.a0 * 1e-3:.5f}")
    print(f"r_ptat_64_kohm = {float(model.core(model.T_TRIM, 64, params)['r_ptat']) * 1e-3:.5f}")
    print(f"lsb_ohm = {params.segment_open[10].a0:.3f}")
    return params, follower


def fit(temps, table, design=model.Design()):
    """Model parameters at this corner from the block table, for the npn unit counts of design."""
    q1_unit, q2_unit = unit_currents(design)
    scale = model.kelvin(temps) / model.kelvin(model.T_TRIM)
    branch, ladder_current = BRANCH * scale, LADDER * scale

    def segments(core):
        nodes = [table[f"{core}.l{k}"] for k in range(11)] + [np.zeros_like(temps)]
        return tuple(model.Quadratic.fit(temps, (nodes[k] - nodes[k + 1]) / ladder_current, f"segment {k}")
                     for k in range(11))

    # the fixed part carries the same current with the switches open and closed
    fixed = {core: (table[f"{core}.x"] - table[f"{core}.l0"]) / ladder_current for core in ("xcore_o", "xcore_c")}
    if np.max(np.abs(fixed["xcore_o"] / fixed["xcore_c"] - 1)) > 1e-3:
        raise measure.MeasureError("R_PTAT's fixed part reads differently with the switches open and closed")
    for core in ("xcore_o", "xcore_c"):
        if np.any(np.diff([table[f"{core}.{net}"] for net in CORE_NETS], axis=0) >= 0):
            raise measure.MeasureError(f"the voltages down {core}'s R, R_PTAT and ladder do not fall: "
                                       "a net of the core has no current")

    vbe_q2, vbe_q1 = table["bq2"], table["bq1"]
    vg0, eta, vbe_ref, residual = model.fit_vbe(temps, vbe_q2, q2_unit)
    params = model.Parameters(
        vg0=vg0, eta=eta, vbe_ref=vbe_ref, current_ref=q2_unit, design=design,
        ideality=model.Quadratic.fit(temps, (vbe_q2 - vbe_q1) / (model.thermal_voltage(temps)
                                                                 * np.log(design.area_ratio)), "ideality"),
        beta_q1=model.PowerLaw.fit(temps, q1_unit / np.abs(table["i(vbq1)"]), "Q1 beta"),
        beta_q2=model.PowerLaw.fit(temps, q2_unit / np.abs(table["i(vbq2)"]), "Q2 beta"),
        r=model.Quadratic.fit(temps, (table["xcore_o.e1"] - table["xcore_o.x"]) / branch, "R"),
        r_ptat_fixed=model.Quadratic.fit(temps, fixed["xcore_o"], "R_PTAT fixed part"),
        segment_open=segments("xcore_o"), segment_closed=segments("xcore_c"),
        divider_gain=model.Quadratic.fit(temps, table["vbd_a"] / 1.2, "divider gain"),
        divider_rth=model.Quadratic.fit(temps, (table["vbd_a"] - table["vbd_b"]) / DIVIDER_LOAD, "divider Rth"),
        range_gain=model.Quadratic.fit(temps, table["vin_r"] / 1.2, "range gain"),
        offset_1v2=model.Offset.fit(temps, table["vref_h"] - 1.2, "offset at 1.2 V"),
        offset_0v6=model.Offset.fit(temps, table["vref_l"] - 0.6, "offset at 0.6 V"))
    return params, residual


def read_mismatch(units, values, followers):
    """The block draws from the runs' operating points: {figure: array of draws}."""
    draws = {"vref": np.array([followers[f"v(vref_{k})"] for k in range(FOLLOWERS)])}
    for density in ("1", "2"):
        draws[f"vbe_q{density}"] = np.array([units[f"v(bq{density}_{k})"] for k in range(NPN_UNITS)])
    for name in MISMATCH_NETS:
        draws[name] = np.array([values[copy_vector(name, k)] for k in range(COPIES)])
    # a follower that settled in another state would pass for a huge offset
    bad = np.flatnonzero(np.abs(draws["vref"] - 1.2) > 0.02)
    if bad.size:
        raise measure.MeasureError(f"follower copy {bad[0]} reads {draws['vref'][bad[0]]} V for 1.2 V")
    for name, values in draws.items():
        if len(np.unique(values)) < len(values) // 2:
            raise measure.MeasureError(f"the block draws of {name} repeat: no mismatch was drawn")
    return draws


def source_spread(draws, ideality, design=model.Design()):
    """Each random source's sigma from the block draws about their own mean, and how many draws each has."""
    vt = float(model.thermal_voltage(model.T_TRIM))
    result = {}
    counts = {}

    def sigma(name, values):
        result[name] = model.spread(values).sigma
        counts[name] = len(values)

    # each npn unit's saturation current from its own VBE at a fixed current; an array of N units in
    # parallel sums N independent draws, so its relative spread is the unit's over sqrt(N)
    unit_is = {density: np.expm1(-(draws[f"vbe_q{density}"] - np.mean(draws[f"vbe_q{density}"]))
                                 / (ideality * vt)) for density in ("1", "2")}
    for name, density, units in (("npn_q1", "1", design.q1_units), ("npn_q2", "2", design.q2_units),
                                 ("npn_q3", "2", design.q3_units)):
        sigma(name, unit_is[density] / math.sqrt(units))
    sigma("mirror_ratio", draws["i(vn2)"] / np.mean(draws["i(vn2)"]) - 1)
    r = (draws["xcore.e1"] - draws["xcore.x"]) / BRANCH
    r_ptat = draws["xcore.x"] / LADDER
    sigma("resistor_ratio", (r_ptat / r) / np.mean(r_ptat / r) - 1)
    sigma("resistor_tolerance", r / np.mean(r) - 1)
    sigma("divider_ratio", draws["vbd"] / np.mean(draws["vbd"]) - 1)
    sigma("range_ratio", draws["vin_r"] / np.mean(draws["vin_r"]) - 1)
    sigma("buffer_offset", draws["vref"] - np.mean(draws["vref"]))
    return result, counts


def model_sampling_error(terms, counts, label="1v2"):
    """Relative sampling error of the model's untrimmed sigma from the block draws.

    A sigma from n draws is known to 1/sqrt(2 (n - 1)) of itself and its square to twice that; the
    model's sigma squared adds the terms' squares, so its error adds theirs in proportion to their
    shares. Q2's and Q3's terms come from one set of unit draws and move together.
    """
    groups = {}
    for term in terms:
        if term.source in counts:
            value = term.untrimmed_mv if label == "1v2" else term.untrimmed_0v6_mv
            group = "npn_q2" if term.source == "npn_q3" else term.source
            entry = groups.setdefault(group, [0.0, counts[term.source]])
            entry[0] += value ** 2
    total = sum(variance for variance, _ in groups.values())
    if total <= 0:
        raise model.ModelError("the model's untrimmed spread is zero")
    return 0.5 * math.sqrt(sum((variance / total) ** 2 * 2 / (n - 1) for variance, n in groups.values()))


def mismatch(params, follower_start):
    """Each source's own spread from block mismatch draws at 27 C, in three runs."""
    values = {}
    cell = pathlib.Path("bgr_core_r.spice")
    cell.write_text(resistor_cell(os.environ["SIGNOFF_NETLIST"], wires=False))
    for name, what, blocks_text, seed in zip(("mismatch_npn", "mismatch", "mismatch_follower"),
                                             ("npn units", "mirror, resistors and dividers", "followers"),
                                             mismatch_blocks(params.design, follower_start),
                                             (BLOCK_SEED, BLOCK_SEED + 1, BLOCK_SEED + 2)):
        header = pathlib.Path(f"{name}_header.inc")
        header.write_text(whole.mismatch_header(seed))
        text = run_deck(name, MISMATCH.format(what=what, header=header.resolve(), name=name,
                                              netlist=os.environ["SIGNOFF_NETLIST"], cell=cell.resolve(),
                                              blocks=blocks_text))
        whole.check_temperature(text, f"the block mismatch run of the {what}")
        values[name] = whole.read_raw(f"{name}.raw")
    draws = read_mismatch(values["mismatch_npn"], values["mismatch"], values["mismatch_follower"])
    return source_spread(draws, float(params.ideality(model.T_TRIM)), params.design)


def print_model_spread(params, sources, counts, ends, measured):
    """The model's untrimmed sigma from the block draws, each source's share before and after the
    trim, the reach in the model's sigma and the model's sigma over the measured one."""
    print(f"block_npn_units = {NPN_UNITS}")
    print(f"block_copies = {COPIES}")
    print(f"block_followers = {FOLLOWERS}")
    for name, value in sources.items():
        print(f"{name}_sigma = {value:.6g}")
    terms = model.split(params, sources)
    for term in terms:
        print(f"{term.source}_untrimmed_mv = {term.untrimmed_mv:.4f}")
        print(f"{term.source}_left_mv = {term.left_mv:.4f}")
        print(f"{term.source}_left_0v6_mv = {term.left_0v6_mv:.4f}")
        print(f"{term.source}_trimmable = {int(term.trimmable)}")
        print(f"{term.source}_untrimmed_0v6_mv = {term.untrimmed_0v6_mv:.4f}")
    random = [term for term in terms if term.source in model.RANDOM]
    sigma_model = {"1v2": float(np.sqrt(sum(term.untrimmed_mv ** 2 for term in random))),
                   "0v6": float(np.sqrt(sum(term.untrimmed_0v6_mv ** 2 for term in random)))}
    print(f"untrimmed_sigma_mv = {sigma_model['1v2']:.4f}")
    print(f"untrimmed_sigma_0v6_mv = {sigma_model['0v6']:.4f}")
    print(f"model_sigma_sampling_pct = {model_sampling_error(terms, counts) * 100:.2f}")
    code_model, _, _ = model.trimmed(params)
    quantisation = model.quantisation_sigma_mv(params, code_model)
    print(f"left_sigma_mv = {np.sqrt(sum(term.left_mv ** 2 for term in random) + quantisation ** 2):.4f}")

    # the model's fraction of parts that no code trims, from the transistors' reach and its own sigma
    outside = []
    reach_model = {}
    for label in whole.RANGES:
        below = whole.TARGET_MV[label] - ends[(0, label)] * 1e3
        above = ends[(whole.TOP, label)] * 1e3 - whole.TARGET_MV[label]
        fraction = model.fraction_outside((below, above), sigma_model[label])
        outside.append(fraction)
        reach_model[label] = (below / sigma_model[label], above / sigma_model[label])
        print(f"reach_below_{label}_model_sigma = {below / sigma_model[label]:.4f}")
        print(f"reach_above_{label}_model_sigma = {above / sigma_model[label]:.4f}")
        print(f"outside_model_{label}_pct = {fraction * 100:.4g}")
    print(f"outside_model_pct = {max(outside) * 100:.4g}")
    print(f"trim_reach_model = {min(min(below_above) for below_above in reach_model.values()):.4f}")
    for label in whole.RANGES:
        print(f"sigma_ratio_{label} = {sigma_model[label] / (measured[label].sigma * 1e3):.4f}")
    print(f"sigma_ratio = {sigma_model['1v2'] / (measured['1v2'].sigma * 1e3):.4f}")
    return sigma_model


def read_codes(low, high):
    trim.run("codes", f"codes {low} to {high} at 27 C", f"dc vcode {low}.5 {high}.5 1 temp 27 27 1\n"
             "wrdata codes.txt v(vref)\n")
    codes, columns = measure.read_table("codes.txt", ["vref"])
    if len(codes) != high - low + 1 or np.any(np.floor(codes) != np.arange(low, high + 1)):
        raise measure.MeasureError(f"read {len(codes)} of the {high - low + 1} codes {low} to {high}")
    return columns["vref"]


def circuit(code_model):
    """The transistors trimmed as the tester does: the code nearest the tester's aim at 27 C, then over
    temperature.

    Nine codes around the model's choice are read first. Where the aim lies outside them the window
    moves, and where it does not settle in three moves every code is read.
    """
    target = model.AIM_1V2
    low = min(max(code_model - 4, 0), model.CODES - 9)
    for _ in range(3):
        readings = read_codes(low, low + 8)
        if readings[0] > target and low > 0:
            low = max(low - 8, 0)
        elif readings[-1] < target and low + 8 < model.CODES - 1:
            low = min(low + 8, model.CODES - 9)
        else:
            break
    else:
        low = 0
        readings = read_codes(0, model.CODES - 1)
    code = low + measure.choose_code(readings, target)
    return code, trim.sweep(code)


class Laps:
    """Wall time of each part of a bench, printed as time_PART_s."""

    def __init__(self):
        self.start = time.monotonic()

    def __call__(self, part):
        now = time.monotonic()
        print(f"time_{part}_s = {now - self.start:.1f}")
        self.start = now


def print_design(design):
    print(f"q1_units = {design.q1_units}")
    print(f"q2_units = {design.q2_units}")
    print(f"q3_units = {design.q3_units}")


def print_steps(params):
    print(f"step_max_mv = {model.step_max_mv(params, temps=[model.T_TRIM]):.4f}")
    print(f"step_max_hot_mv = {model.step_max_mv(params, temps=[125.0]):.4f}")


def ladder():
    """The short bench: the block fit and the model's largest code step."""
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    design = design_from_netlist(os.environ["SIGNOFF_NETLIST"])
    print_design(design)
    params, _ = fitted(design)
    print_steps(params)
    return 0


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    lap = Laps()
    design = design_from_netlist(os.environ["SIGNOFF_NETLIST"])
    print_design(design)
    params, _ = fitted(design)
    lap("blocks")

    # the model's own trim and its prediction over temperature
    code_model, readings, predicted = model.trimmed(params)
    print(f"code_model = {code_model}")
    print(f"untrimmed_model_mv = {(readings[64] - model.TARGET['1v2']) * 1e3:.4f}")
    print_steps(params)
    for label in whole.RANGES:
        for code in (0, model.CODES - 1):
            print(f"model_vref_code{code}_{label} = {float(model.vref(model.T_TRIM, code, params)[label]):.6f}")

    code, swept = circuit(code_model)
    print(f"code_circuit = {code}")
    worst = 0.0
    for label in whole.RANGES:
        _, temp, vref = swept[label]
        if not np.allclose(temp, model.TEMPS):
            raise measure.MeasureError(f"the {label} sweep ran at other temperatures")
        agree = float(np.max(np.abs(predicted[label] - vref))) * 1e3
        worst = max(worst, agree)
        print(f"agree_{label}_mv = {agree:.4f}")
        print(f"err_{label}_model_pct = {measure.worst_error_pct(predicted[label], model.TARGET[label]):.4f}")
    print(f"agree_mv = {worst:.4f}")
    lap("circuit")

    # output noise from the source densities
    frequency, mirror, follower = source_noise()
    temp = float(os.environ.get("SIGNOFF_TEMP", model.T_TRIM))
    noise, shares = model.noise_uv(frequency, model.noise_densities(params, temp, frequency, mirror, follower,
                                                                    code_model))
    print(f"noise_uv = {noise:.3f}")
    for name, share in shares.items():
        print(f"noise_share_{re.sub(r'[^a-z0-9]+', '_', name.lower()).strip('_')} = {share:.4f}")
    lap("noise")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["ladder"]:
        command.entry(ladder, "ladder")
    elif sys.argv[1:]:
        print(f"model: unknown part {' '.join(sys.argv[1:])}", file=sys.stderr)
        sys.exit(2)
    else:
        command.entry(main, "model")

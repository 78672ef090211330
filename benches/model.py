#!/usr/bin/env python3
"""Fit the error model from block simulations at this corner and hold it against the whole circuit."""

import os
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent / "model")]
import baitrim_model as model  # noqa: E402
import command  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

# design currents at 27 C: 9.5 uA a branch, Q3 at half, all three through R_PTAT
BRANCH = 9.5e-6
Q2_UNIT = BRANCH / 4
Q1_UNIT = BRANCH / 32
LADDER = 2.5 * BRANCH
IPTAT = BRANCH / 2
DIVIDER_LOAD = 100e-9
SEEDS = range(1, 21)

# the corner and cells, at a tolerance for VBE to a few uV, well under what reltol 1e-4 gives;
# at 1e-7 the follower lost its operating point in one mismatch sample at slow_cold
PRECISE = """\
.include {header}
.include {netlist}
.options reltol=1e-6 vntol=1e-10 abstol=1e-16
Vvdda VDDA 0 {{vdd}}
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

* rppd unit of R, R_PTAT and the ladder
Iunit 0 unit 10u
Xunit unit 0 0 rppd w=2u l=7.2u b=0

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

* ladder of the unpowered core with its switches open, then closed, fed the PTAT current
Bladder_o 0 lo0 I={ladder}*(temper+273.15)/300.15
Xcore_o 0 0 0 0 0 0 0 0 0 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 bgr_core
Xsw_o 0 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10 0 0 0 0 0 0 0 0 0 0 0 bgr_trim_sw
Bladder_c 0 lc0 I={ladder}*(temper+273.15)/300.15
Xcore_c 0 0 0 0 0 0 0 0 0 lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 bgr_core
Xsw_c 0 lc0 lc1 lc2 lc3 lc4 lc5 lc6 lc7 lc8 lc9 lc10 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ bgr_trim_sw

.control
dc temp -40 125 5
wrdata blocks.txt {vectors}
.endc
.end
"""

BLOCK_COLUMNS = (["bq2", "i(vbq2)", "bq1", "i(vbq1)", "unit", "vbd_a", "vbd_b", "vin_r", "vref_h", "vref_l"]
                 + [f"lo{k}" for k in range(11)] + [f"lc{k}" for k in range(11)])

# the same blocks with their own mismatch draw, at 27 C only
MISMATCH = "Baitrim model, block mismatch sample {seed}\n" + PRECISE + """

* Q1, Q2 and Q3 as arrays of units at their currents in the core
{pair}

* cascoded mirror: MP1 as a diode through its cascode, MP2 into a held drain
Imirror pg 0 {branch}
Bpc pc 0 V=v(pg)-0.3
XMP1 m1 pg VDDA VDDA sg13_hv_pmos w=90u l=6u ng=9
XMP1C pg pc m1 VDDA sg13_hv_pmos w=90u l=2u ng=9
XMP2 m2 pg VDDA VDDA sg13_hv_pmos w=90u l=6u ng=9
XMP2C n2 pc m2 VDDA sg13_hv_pmos w=90u l=2u ng=9
Vn2 n2 0 {{vdd-1.15}}

* R and R_PTAT at code 64, units as in the core
{resistors}

* base divider and range divider
Vbg_a vbg_a 0 1.2
Xdiv_a VDDA 0 0 vbg_a vbd_a VDDA VDDA bgr_follow
Vbg_r vbg_r 0 1.2
Xrange VDDA 0 vbg_r vin_r VDDA 0 bgr_range

.control
set numdgt=12
op
print v(b1) v(b2) v(b3) i(vn2) v(r_top) v(p_top) v(vbd_a) v(vin_r)
.endc
.end
"""

# An operating point of the follower alone settled in another state in some samples, so its
# supply ramps up instead and the last point is read.
FOLLOWER = "Baitrim model, follower mismatch sample {seed}\n" + PRECISE + """
Iiptat iptat 0 {iptat}
Xbias VDDA 0 iptat vbp vbpc vbn vbnc bgr_bias
Vin vin 0 1.2
Xota VDDA 0 vin vref vref vbp vbpc vbn vbnc bgr_ota
Rload vref 0 1meg

.control
dc vvdda 0 {supply} 0.05
wrdata follower.txt v(vref)
.endc
.end
"""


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


def pair_and_resistors():
    pair = []
    for name, units, current in (("1", 32, BRANCH), ("2", 4, BRANCH), ("3", 2, IPTAT)):
        pair += [f"Iq{name} 0 c{name} {current}", f"Bq{name} b{name}_drive 0 V=v(c{name})-0.2",
                 f"Vb{name} b{name}_drive b{name} 0"]
        pair += [f"XQ{name}_{k} c{name} b{name} 0 0 npn13G2 Nx=1 selft=0" for k in range(units)]
    unit = "rppd w=2u l=7.2u b=0"
    resistors = ["Ir 0 r_top 10u", "Ip 0 p_top 10u"]
    nodes = ["r_top"] + [f"r{k}" for k in range(1, 6)] + ["0"]
    resistors += [f"XR{k} {nodes[k]} {nodes[k + 1]} 0 {unit}" for k in range(6)]
    # R_PTAT at code 64: 13 units, a quad, four 16-LSB pairs
    chain = ["p_top"] + [f"p{k}" for k in range(1, 14)]
    resistors += [f"XP{k} {chain[k]} {chain[k + 1]} 0 {unit}" for k in range(13)]
    resistors += [f"XPQ{k} p13 l0 0 {unit}" for k in range(4)]
    ladder = ["l0", "l1", "l2", "l3", "0"]
    for segment in range(4):
        resistors += [f"XM{segment}_{k} {ladder[segment]} {ladder[segment + 1]} 0 {unit}" for k in range(2)]
    return "\n".join(pair), "\n".join(resistors)


def header_text():
    return pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()


def mismatch_header(seed):
    """This corner's header with the kit's mismatch sections and a seed of our own."""
    text = header_text()
    sections = re.compile(r"^(\.lib\s+\S+\s+)(mos_\w+|res_\w+|cap_\w+|hbt_\w+)\s*$", re.M | re.I)
    if len(sections.findall(text)) < 4:
        raise measure.MeasureError("the header names no MOS, resistor, capacitor and npn sections")
    text = sections.sub(lambda match: match.group(1) + match.group(2).removesuffix("_mismatch") + "_mismatch", text)
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise measure.MeasureError("the header sets no seed")
    return text


def run_deck(name, text):
    deck = pathlib.Path(name + ".sp")
    deck.write_text(text)
    ok, log = command.ngspice(deck, name + ".log")
    if not ok:
        raise measure.MeasureError(f"ngspice failed in {deck}, see {name}.log")
    return log


def blocks():
    run_deck("blocks", BLOCKS.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], q2_unit=Q2_UNIT,
        q1_unit=Q1_UNIT, divider_load=DIVIDER_LOAD, iptat=IPTAT, ladder=LADDER,
        vectors=" ".join(c if c.startswith("i(") else f"v({c})" for c in BLOCK_COLUMNS)))
    temps, table = measure.read_table("blocks.txt", BLOCK_COLUMNS)
    return temps, table


def fit(temps, table):
    """Model parameters at this corner from the block table."""
    ladder_current = LADDER * model.kelvin(temps) / model.kelvin(model.T_TRIM)

    def segments(prefix):
        nodes = [table[f"{prefix}{k}"] for k in range(11)] + [np.zeros_like(temps)]
        return tuple(model.Quadratic.fit(temps, (nodes[k] - nodes[k + 1]) / ladder_current, f"segment {k}")
                     for k in range(11))

    vbe_q2, vbe_q1 = table["bq2"], table["bq1"]
    vg0, eta, vbe_ref, residual = model.fit_vbe(temps, vbe_q2, Q2_UNIT)
    params = model.Parameters(
        vg0=vg0, eta=eta, vbe_ref=vbe_ref, current_ref=Q2_UNIT,
        ideality=model.Quadratic.fit(temps, (vbe_q2 - vbe_q1) / (model.thermal_voltage(temps) * np.log(8)),
                                     "ideality"),
        beta_q1=model.PowerLaw.fit(temps, Q1_UNIT / np.abs(table["i(vbq1)"]), "Q1 beta"),
        beta_q2=model.PowerLaw.fit(temps, Q2_UNIT / np.abs(table["i(vbq2)"]), "Q2 beta"),
        r_unit=model.Quadratic.fit(temps, table["unit"] / 10e-6, "rppd unit"),
        segment_open=segments("lo"), segment_closed=segments("lc"),
        divider_gain=model.Quadratic.fit(temps, table["vbd_a"] / 1.2, "divider gain"),
        divider_rth=model.Quadratic.fit(temps, (table["vbd_a"] - table["vbd_b"]) / DIVIDER_LOAD, "divider Rth"),
        range_gain=model.Quadratic.fit(temps, table["vin_r"] / 1.2, "range gain"),
        offset_1v2=model.Offset.fit(temps, table["vref_h"] - 1.2, "offset at 1.2 V"),
        offset_0v6=model.Offset.fit(temps, table["vref_l"] - 0.6, "offset at 0.6 V"))
    return params, residual


PRINTED = re.compile(r"^(v\(\w+\)|i\(\w+\))\s*=\s*(\S+)", re.M)


def mismatch(params):
    """Each source's own spread from short block runs with their own mismatch draws, 27 C."""
    pair, resistors = pair_and_resistors()
    samples = []
    for seed in list(SEEDS) + [0]:
        header = pathlib.Path(f"mismatch_{seed}.inc")
        header.write_text(mismatch_header(seed) if seed else header_text())
        log = run_deck(f"mismatch_{seed}", MISMATCH.format(
            seed=seed, header=header.resolve(), netlist=os.environ["SIGNOFF_NETLIST"], pair=pair,
            resistors=resistors, branch=BRANCH))
        values = {}
        for name, value in PRINTED.findall(log):
            try:
                values[name.lower()] = float(value)
            except ValueError:
                raise measure.MeasureError(f"mismatch_{seed}.log: {name} = {value} is no number") from None
        need = ["v(b1)", "v(b2)", "v(b3)", "i(vn2)", "v(r_top)", "v(p_top)", "v(vbd_a)", "v(vin_r)"]
        missing = [name for name in need if name not in values]
        if missing:
            raise measure.MeasureError(f"mismatch_{seed}.log prints no {', '.join(missing)}")

        run_deck(f"follower_{seed}", FOLLOWER.format(seed=seed, header=header.resolve(), iptat=IPTAT,
                                                     netlist=os.environ["SIGNOFF_NETLIST"],
                                                     supply=os.environ["SIGNOFF_VDD"]))
        supply, columns = measure.read_table("follower.txt", ["vref"])
        values["v(vref_h)"] = float(columns["vref"][-1])
        # a follower that settled in another state would pass for a huge offset
        if abs(values["v(vref_h)"] - 1.2) > 0.02 or abs(supply[-1] - float(os.environ["SIGNOFF_VDD"])) > 1e-6:
            raise measure.MeasureError(f"follower_{seed}.log: the follower reads {values['v(vref_h)']} V for 1.2 V")
        samples.append(values)
    *drawn, nominal = samples
    vt = float(model.thermal_voltage(model.T_TRIM))
    ideality = float(params.ideality(model.T_TRIM))
    spread = {}

    def sigma(name, values):
        spread[name] = float(np.std(values, ddof=1))

    # each npn array's saturation current from its own VBE at a fixed current
    for name in ("1", "2", "3"):
        base = f"v(b{name})"
        sigma(f"npn_q{name}", [np.expm1(-(s[base] - nominal[base]) / (ideality * vt)) for s in drawn])
    sigma("mirror_ratio", [s["i(vn2)"] / nominal["i(vn2)"] - 1 for s in drawn])
    ratio = lambda s: s["v(p_top)"] / s["v(r_top)"]  # noqa: E731
    sigma("resistor_ratio", [ratio(s) / ratio(nominal) - 1 for s in drawn])
    sigma("resistor_tolerance", [s["v(r_top)"] / nominal["v(r_top)"] - 1 for s in drawn])
    sigma("divider_ratio", [s["v(vbd_a)"] / nominal["v(vbd_a)"] - 1 for s in drawn])
    sigma("range_ratio", [s["v(vin_r)"] / nominal["v(vin_r)"] - 1 for s in drawn])
    sigma("buffer_offset", [s["v(vref_h)"] - nominal["v(vref_h)"] for s in drawn])
    return spread


def read_codes(low, high):
    trim.run("codes", f"codes {low} to {high} at 27 C", f"dc vcode {low}.5 {high}.5 1 temp 27 27 1\n"
             "wrdata codes.txt v(vref)\n")
    codes, columns = measure.read_table("codes.txt", ["vref"])
    if len(codes) != high - low + 1 or np.any(np.floor(codes) != np.arange(low, high + 1)):
        raise measure.MeasureError(f"read {len(codes)} of the {high - low + 1} codes {low} to {high}")
    return columns["vref"]


def circuit(code_model):
    """The transistors trimmed as the tester does: the code nearest 1.200 V at 27 C, then over temperature.

    Nine codes around the model's choice are read first. Where 1.200 V lies outside them the window
    moves, and where it does not settle in three moves every code is read.
    """
    target = model.TARGET["1v2"]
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


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))

    temps, table = blocks()
    params, residual = fit(temps, table)
    print(f"vg0_v = {params.vg0:.5f}")
    print(f"eta = {params.eta:.4f}")
    print(f"vbe_fit_residual_mv = {residual * 1e3:.4f}")

    # the model's own trim and its prediction over temperature
    code_model, readings, predicted = model.trimmed(params)
    print(f"code_model = {code_model}")
    print(f"untrimmed_model_mv = {(readings[64] - model.TARGET['1v2']) * 1e3:.4f}")
    print(f"step_max_mv = {model.step_max_mv(params, temps=[model.T_TRIM]):.4f}")
    print(f"step_max_hot_mv = {model.step_max_mv(params, temps=[125.0]):.4f}")

    code, swept = circuit(code_model)
    print(f"code_circuit = {code}")
    worst = 0.0
    for label in ("1v2", "0v6"):
        _, temp, vref = swept[label]
        if not np.allclose(temp, model.TEMPS):
            raise measure.MeasureError(f"the {label} sweep ran at other temperatures")
        agree = float(np.max(np.abs(predicted[label] - vref))) * 1e3
        worst = max(worst, agree)
        print(f"agree_{label}_mv = {agree:.4f}")
        print(f"err_{label}_model_pct = {measure.worst_error_pct(predicted[label], model.TARGET[label]):.4f}")
    print(f"agree_mv = {worst:.4f}")

    # the split of each source's spread into what the trim removes and what it leaves
    spread = mismatch(params)
    # output noise from the source densities
    frequency, mirror, follower = source_noise()
    temp = float(os.environ.get("SIGNOFF_TEMP", model.T_TRIM))
    noise, shares = model.noise_uv(frequency, model.noise_densities(params, temp, frequency, mirror, follower,
                                                                    code_model))
    print(f"noise_uv = {noise:.3f}")
    for name, share in shares.items():
        print(f"noise_share_{re.sub(r'[^a-z0-9]+', '_', name.lower()).strip('_')} = {share:.4f}")

    for name, value in spread.items():
        print(f"{name}_sigma = {value:.6g}")
    terms = model.split(params, spread)
    for term in terms:
        print(f"{term.source}_untrimmed_mv = {term.untrimmed_mv:.4f}")
        print(f"{term.source}_left_mv = {term.left_mv:.4f}")
        print(f"{term.source}_left_0v6_mv = {term.left_0v6_mv:.4f}")
        print(f"{term.source}_trimmable = {int(term.trimmable)}")
        print(f"{term.source}_untrimmed_0v6_mv = {term.untrimmed_0v6_mv:.4f}")
    random = [term for term in terms if term.source in model.RANDOM]
    print(f"untrimmed_sigma_mv = {np.sqrt(sum(term.untrimmed_mv ** 2 for term in random)):.4f}")
    quantisation = model.quantisation_sigma_mv(params, code_model)
    print(f"left_sigma_mv = {np.sqrt(sum(term.left_mv ** 2 for term in random) + quantisation ** 2):.4f}")
    return 0


if __name__ == "__main__":
    command.entry(main, "model")

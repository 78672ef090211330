"""The whole-circuit spread bench's readers (benches/spread.py) and the model bench's block draws
(benches/model.py), on logs and values written here."""

import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import measure  # noqa: E402
import spread  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

LOG_27 = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * 3

HEADER = """\
* typical
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.lib /pdk/models/cornerCAP.lib cap_typ
.lib /pdk/models/cornerHBT.lib hbt_typ
.lib /pdk/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4 itl1=500 itl2=200 trtol=1
.temp -40
"""


VDDA = 3.3
# code 64: the four thermometer segments in, G0 to G3 low, the rest shorted
GATES_64 = [0.0] * 4 + [VDDA] * 7


def sample_values(seeds, vref=lambda k: 1.19 + 0.001 * k, sel=VDDA, gates=GATES_64):
    lines = []
    for k, seed in enumerate(seeds):
        for label, value, select in (("1v2", vref(k), 0.0), ("0v6", vref(k) / 2, sel)):
            lines += [f"s{seed}_vref_{label} = {value:.12e}", f"s{seed}_sel_{label} = {select:.12e}"]
            lines += [f"s{seed}_g{gate}_{label} = {level:.12e}" for gate, level in enumerate(gates)]
    return "\n".join(lines) + "\n"


SEEDS = list(range(1_000_001, 1_000_011))


def test_samples_read_in_seed_order():
    readings = spread.read_samples(LOG_27, sample_values(SEEDS[::-1]), SEEDS, VDDA)
    # printed in reverse order, read back in the order asked for
    assert readings["1v2"][0] == pytest.approx(1.199)
    assert readings["0v6"][-1] == pytest.approx(0.595)
    assert len(readings["1v2"]) == len(SEEDS)


def test_samples_missing_one_fail():
    with pytest.raises(measure.MeasureError, match="1 of 10 samples"):
        spread.read_samples(LOG_27, sample_values(SEEDS[:-1]), SEEDS, VDDA)


def test_samples_garbled_fail():
    text = sample_values(SEEDS).replace("s1000003_vref_1v2 = 1.", "s1000003_vref_1v2 = x1.")
    with pytest.raises(measure.MeasureError):
        spread.read_samples(LOG_27, text, SEEDS, VDDA)
    with pytest.raises(measure.MeasureError):
        spread.read_samples(LOG_27, "", SEEDS, VDDA)
    lines = sample_values(SEEDS).splitlines()
    with pytest.raises(measure.MeasureError, match="prints no g7 on 0v6"):
        spread.read_samples(LOG_27, "\n".join(line for line in lines if not line.startswith("s1000002_g7_0v6")),
                            SEEDS, VDDA)


def test_samples_printed_twice_fail():
    with pytest.raises(measure.MeasureError, match="twice"):
        spread.read_samples(LOG_27, sample_values(SEEDS) + sample_values(SEEDS[:1]), SEEDS, VDDA)


def test_samples_whose_range_select_stayed_put_fail():
    with pytest.raises(measure.MeasureError, match="sel off"):
        spread.read_samples(LOG_27, sample_values(SEEDS, sel=0.0), SEEDS, VDDA)


@pytest.mark.parametrize("gate, level", [(2, VDDA), (9, 0.0), (4, 1.6)])
def test_samples_with_a_switch_gate_off_its_rail_fail(gate, level):
    gates = list(GATES_64)
    gates[gate] = level
    with pytest.raises(measure.MeasureError, match=f"g{gate} off"):
        spread.read_samples(LOG_27, sample_values(SEEDS, gates=gates), SEEDS, VDDA)


def test_samples_that_repeat_drew_no_mismatch():
    with pytest.raises(measure.MeasureError, match="repeat"):
        spread.read_samples(LOG_27, sample_values(SEEDS, vref=lambda k: 1.195), SEEDS, VDDA)


def test_a_sample_far_off_its_target_fails():
    with pytest.raises(measure.MeasureError, match="not a working reference"):
        spread.read_samples(LOG_27, sample_values(SEEDS, vref=lambda k: 1.19 + 0.001 * k - (k == 4)), SEEDS, VDDA)


def test_a_run_at_the_corner_temperature_fails():
    log = LOG_27 + "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    with pytest.raises(measure.MeasureError, match="27 C"):
        spread.read_samples(log, sample_values(SEEDS), SEEDS, VDDA)
    with pytest.raises(measure.MeasureError, match="27 C"):
        spread.read_samples("", sample_values(SEEDS), SEEDS, VDDA)


# the nominal states

def test_gate_levels_follow_the_segments():
    assert [spread.gate_levels(64)[f"g{k}"] for k in range(11)] == [False] * 4 + [True] * 7
    assert all(spread.gate_levels(0).values())
    assert not any(spread.gate_levels(127).values())
    # 0x5a: five thermometer segments in, binary 1010 keeps the 8 and the 2 LSB segments
    assert [spread.gate_levels(0x5A)[f"g{k}"] for k in range(11)] == [False] * 5 + [True] * 2 + [False, True, False, True]


def write_raw(path, values):
    names = list(values)
    path.write_text("Title: t\nPlotname: Operating Point\nFlags: real\n"
                    f"No. Variables: {len(names)}\nNo. Points: 1\nVariables:\n"
                    + "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names))
                    + "Values:\n 0" + "".join(f"\t{values[name]!r}\n" for name in names))


def state_values(code, range_sel, vref):
    values = {"v(vref)": vref, "v(xdut.xopen.sel)": VDDA * range_sel}
    values |= {f"v(xdut.xopen.{gate})": VDDA * high for gate, high in spread.gate_levels(code).items()}
    return values


def test_nominal_state_read(tmp_path):
    raw = tmp_path / "state.raw"
    write_raw(raw, state_values(127, 1, 0.6337))
    assert spread.read_state(LOG_27, raw, 127, 1, VDDA)["v(vref)"] == pytest.approx(0.6337)


def test_nominal_state_in_another_state_fails(tmp_path):
    raw = tmp_path / "state.raw"
    # code 0 read where code 127 was set, and the 1.2 V range where the 0.6 V range was
    write_raw(raw, state_values(0, 1, 1.13))
    with pytest.raises(measure.MeasureError, match="g0"):
        spread.read_state(LOG_27, raw, 127, 1, VDDA)
    write_raw(raw, state_values(127, 0, 1.27))
    with pytest.raises(measure.MeasureError, match="sel"):
        spread.read_state(LOG_27, raw, 127, 1, VDDA)


def test_nominal_state_missing_or_garbled_fails(tmp_path):
    raw = tmp_path / "state.raw"
    values = state_values(64, 0, 1.2)
    del values["v(xdut.xopen.g10)"]
    write_raw(raw, values)
    with pytest.raises(measure.MeasureError, match="g10"):
        spread.read_state(LOG_27, raw, 64, 0, VDDA)
    raw.write_text("Values:\n")
    with pytest.raises(measure.MeasureError):
        spread.read_state(LOG_27, raw, 64, 0, VDDA)
    with pytest.raises(measure.MeasureError):
        spread.read_state(LOG_27, tmp_path / "missing.raw", 64, 0, VDDA)


SHIFTER = ".subckt bgr_ls VDDA VDDD VSS IN OUT OUT_B FRC0 FRC1\nXMN1 OUT_B IN VSS VSS sg13_hv_nmos w=4u l=0.45u\n.ends\n"
CTRL = ".subckt bgr_ctrl TRIM0 RANGE POR_N TH0 RNG VDDD VSS\nXinv TH0 TRIM0 VDDD VSS sg13g2_inv_1\n.ends\n"


def open_cell(shifters=12):
    lines = [".subckt baitrim_open VDDA VDDD VSS TRIM0 RANGE VREF",
             "Xdet VDDA VDDD VSS FRC POR_N bgr_vddd_detect",
             "Xctrl TRIM0 RANGE POR_N TH0 RNG VDDD VSS bgr_ctrl"]
    lines += [f"Xls{k} VDDA VDDD VSS TH{k} TH{k}_A G{k} VSS FRC bgr_ls" for k in range(shifters - 1)]
    lines += ["Xls11 VDDA VDDD VSS RNG SEL SEL_B VSS FRC bgr_ls", ".ends"]
    return SHIFTER + CTRL + "\n".join(lines) + "\n"


def test_logic_cells_of_the_open_cell():
    (instance, line, inner, por_n), shifters = spread.logic_cells([open_cell()])
    assert instance == "xctrl"
    assert line == "xctrl trim0 range por_n th0 rng vddd 0 bgr_ctrl"
    assert por_n == "por_n" and inner == ["rng", "th0"]
    assert shifters[0] == ("xls0", "th0", "th0_a", "g0")
    assert shifters[-1] == ("xls11", "rng", "sel", "sel_b")
    with pytest.raises(measure.MeasureError, match="11 shifters"):
        spread.logic_cells([open_cell(shifters=11)])
    with pytest.raises(measure.MeasureError, match="bgr_ctrl"):
        spread.logic_cells([SHIFTER + open_cell().replace(CTRL, "")])


def test_logic_nodeset_puts_each_shifter_at_its_rails():
    ctrl, shifters = spread.logic_cells([open_cell()])
    base = {"v(xdut.xopen.vbg)": 1.2, "v(xdut.xopen.th0)": 0.0, "v(xdut.xopen.g0)": VDDA,
            "v(xdut.xopen.xctrl.n1)": 1.2} | {f"v(xdut.xopen.th{k})": 0.0 for k in range(11)}
    logic = {"v(xctrl.n1)": 0.0, "v(th0)": 1.2, "v(rng)": 0.0, "v(trim0)": 1.2, "v(vddd)": 1.2}
    values = spread.logic_nodeset(base, logic, ctrl, shifters, VDDA, 1.2)
    assert values["v(xdut.xopen.vbg)"] == 1.2
    assert values["v(xdut.xopen.xctrl.n1)"] == 0.0
    # th0 high: its shifter's output at VDDA, the gate G0 and the inverted input low
    assert values["v(xdut.xopen.th0)"] == 1.2
    assert (values["v(xdut.xopen.th0_a)"], values["v(xdut.xopen.g0)"], values["v(xdut.xopen.xls0.in_b)"]) == (VDDA, 0.0, 0.0)
    # th1 low: the other way round
    assert (values["v(xdut.xopen.th1_a)"], values["v(xdut.xopen.g1)"], values["v(xdut.xopen.xls1.in_b)"]) == (0.0, VDDA, 1.2)
    assert (values["v(xdut.xopen.sel)"], values["v(xdut.xopen.sel_b)"]) == (0.0, VDDA)
    # the pins are the bench's own sources, not nets inside the circuit
    assert "v(xdut.xopen.trim0)" not in values
    with pytest.raises(measure.MeasureError, match="no level for the input th1"):
        spread.logic_nodeset({}, {"v(th0)": 1.2}, ctrl, shifters, VDDA, 1.2)


def test_sample_circuit_pulls_the_nets_that_the_range_moves(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spread, "nodeset_nets", lambda netlist: ["xdut.xopen.sel", "xdut.xopen.vbg", "xdut.xopen.xota.x"])
    states = {"1v2": {"v(xdut.xopen.sel)": 0.0, "v(xdut.xopen.vbg)": 1.2003, "v(xdut.xopen.xota.x)": 2.04},
              "0v6": {"v(xdut.xopen.sel)": VDDA, "v(xdut.xopen.vbg)": 1.2002, "v(xdut.xopen.xota.x)": 1.31}}
    text = spread.sample_circuit(states, tmp_path / "cells.spice", tmp_path / "header.inc").read_text()
    assert ".nodeset v(xdut.xopen.xota.x)=1.31" in text and ".nodeset v(xdut.xopen.vbg)=1.2002" in text
    pulls = [line for line in text.splitlines() if line.startswith("Bpull")]
    assert len(pulls) == 2
    assert pulls[1] == "Bpull1 xdut.xopen.xota.x 0 I = v(pull)*(1 - v(range_sel))*10m*(v(xdut.xopen.xota.x) - (2.04))"
    states["0v6"]["v(xdut.xopen.sel)"] = 0.0
    with pytest.raises(measure.MeasureError, match="range select"):
        spread.sample_circuit(states, tmp_path / "cells.spice", tmp_path / "header.inc")


def test_sample_prints_each_range_from_its_own_point():
    lines = spread.sample_lines(1_000_007, "/x/circuit.sp").splitlines()
    assert "let s1000007_vref_0v6 = v(vref)[1]" in lines
    assert "let s1000007_vref_1v2 = v(vref)[3]" in lines
    assert "let s1000007_g10_1v2 = v(xdut.xopen.g10)[3]" in lines
    assert lines.index("setseed 1000007") < lines.index("source /x/circuit.sp") < lines.index(
        "dc vpull 1 0 -1 vrange_sel 1 0 -1")


def test_a_run_that_needed_the_transient_fallback_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spread.command, "ngspice", lambda deck, log: (True, LOG_27 + "Note: Transient op started\n"))
    with pytest.raises(measure.MeasureError, match="transient fallback"):
        spread.run("deck", "Baitrim t\n.end\n")
    monkeypatch.setattr(spread.command, "ngspice", lambda deck, log: (False, LOG_27))
    with pytest.raises(measure.MeasureError, match="ngspice failed"):
        spread.run("deck", "Baitrim t\n.end\n")
    monkeypatch.setattr(spread.command, "ngspice", lambda deck, log: (True, LOG_27))
    assert spread.run("deck", "Baitrim t\n.end\n") == LOG_27


NOMINAL = {(64, "1v2"): 1.190086662108, (64, "0v6"): 0.5950433310540, (0, "1v2"): 1.122749365757,
           (0, "0v6"): 0.5613815121714, (127, "1v2"): 1.256373605337, (127, "0v6"): 0.6281932774162}


def test_spread_and_reach_printed(capsys):
    readings = {"1v2": np.array([1.19, 1.20, 1.21, 1.195, 1.205]),
                "0v6": np.array([0.595, 0.60, 0.605, 0.5975, 0.6025])}
    spreads, reaches = spread.print_spread(readings, NOMINAL)
    printed = measure.read_figures(capsys.readouterr().out)
    sigma = float(np.std(readings["1v2"], ddof=1))
    assert printed["spread_sigma_1v2_mv"] == pytest.approx(sigma * 1e3, abs=1e-4)
    assert printed["reach_below_1v2_mv"] == pytest.approx((1.2 - 1.122749365757) * 1e3, abs=1e-4)
    assert printed["reach_above_1v2_sigma"] == pytest.approx((1.256373605337 - 1.2) / sigma, abs=1e-4)
    smallest = min(reach.smallest_sigma for reach in reaches.values())
    assert printed["trim_reach"] == pytest.approx(smallest, abs=1e-4)
    assert printed["nominal_mid_0v6"] == pytest.approx(0.595043, abs=1e-6)


def test_merge_fingers_sums_parallel_devices():
    lines = [line.split() for line in (
        "x0 l10 g10 vss vss sg13_hv_nmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=0.45u m=1",
        "xr1 l9 l10 vss rppd w=2u l=7.2u",
        "x2 vss g10 l10 vss sg13_hv_nmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=0.45u m=1",
        "x3 l9 g9 l10 vss sg13_hv_nmos w=9u l=0.45u ng=2 m=1",
        "x4 l9 g10 l10 vss sg13_hv_nmos w=9u l=0.45u m=1")]
    merged = spread.merge_fingers(lines)
    assert [tokens[0] for tokens in merged] == ["x0", "xr1", "x3", "x4"]
    assert merged[0] == "x0 l10 g10 vss vss sg13_hv_nmos ad=3.42e-12 pd=1.876e-05 as=4.77e-12 ps=2.806e-05 w=1.8e-05 l=0.45u m=1 ng=2".split()
    assert merged[2] == lines[3] and merged[3] == lines[4]


@pytest.mark.parametrize("line", ["x5 a g b vss sg13_hv_nmos w=9u l=0.45u m=2",
                                  "x5 a g b vss sg13_hv_nmos w=u9 l=0.45u m=1"])
def test_merge_fingers_refuses_a_multiplier_or_a_garbled_width(line):
    lines = [line.split(), "x6 a g b vss sg13_hv_nmos w=9u l=0.45u m=1".split()]
    with pytest.raises(measure.MeasureError):
        spread.merge_fingers(lines)


@pytest.mark.parametrize("token, value", [("9u", 9e-6), ("1.71p", 1.71e-12), ("2meg", 2e6), ("2M", 2e-3),
                                          ("0.45", 0.45), ("1e-3", 1e-3), ("18.68um", 18.68e-6)])
def test_spice_number(token, value):
    assert spread.spice_number(token, "test") == pytest.approx(value)


@pytest.mark.parametrize("token", ["u9", "", "1.2.3u", "nan"])
def test_spice_number_refuses_garbage(token):
    with pytest.raises(measure.MeasureError):
        spread.spice_number(token, "test")


def test_loop_header_has_mismatch_and_no_seed(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    seeded = spread.mismatch_header(1_000_001)
    assert "seed=1000001 method=gear" in seeded
    assert "mos_tt_mismatch" in seeded and "hbt_typ_mismatch" in seeded and "dio_tt\n" in seeded
    loop = spread.loop_header()
    assert "seed" not in loop
    assert ".option method=gear reltol=1e-4" in loop
    assert "res_typ_mismatch" in loop
    header.write_text(HEADER.replace("seed=1 ", ""))
    with pytest.raises(measure.MeasureError):
        spread.loop_header()


def test_nodeset_leaves_out_nets_that_only_rppd_touch():
    cells = """\
.subckt cell A B VSS
XR1 A mid VSS rppd w=2u l=7.2u b=0
XR2 mid B VSS rppd w=2u l=7.2u b=0
XM1 B A VSS VSS sg13_hv_nmos w=1u l=1u
Cw_a A VSS 1f
.ends
.subckt top IN OUT VSS
Xc IN inner VSS cell
Xd inner OUT VSS cell
.ends
"""
    kinds = spread.node_kinds(spread.subcircuits([cells]), [["xdut", "in", "out", "0", "top"]])
    assert kinds["xdut.xc.mid"] == {"rppd"}
    assert "sg13_hv_nmos" in kinds["xdut.inner"]
    lines = spread.nodeset_lines({"v(xdut.inner)": 0.5}, ["xdut.inner"])
    assert lines == ".nodeset v(xdut.inner)=0.5"
    with pytest.raises(measure.MeasureError):
        spread.nodeset_lines({}, ["xdut.inner"])


def test_raw_file_read(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: t\nPlotname: Operating Point\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
                   "\t0\tv(a)\tvoltage\n\t1\ti(v1)\tcurrent\nValues:\n 0\t1.5\n\t-2e-3\n")
    assert spread.read_raw(raw) == {"v(a)": 1.5, "i(v1)": -2e-3}
    raw.write_text(raw.read_text().replace("-2e-3", "oops"))
    with pytest.raises(measure.MeasureError):
        spread.read_raw(raw)
    with pytest.raises(measure.MeasureError):
        spread.read_raw(tmp_path / "missing.raw")


# the model bench's block draws

def test_npn_array_sigma_is_the_unit_over_root_n():
    rng = np.random.default_rng(11)
    vt = 0.025865
    units = bench.NPN_UNITS
    draws = {"vbe_q1": 0.60 - vt * np.log(1 + 0.1 * rng.standard_normal(units)),
             "vbe_q2": 0.65 - vt * np.log(1 + 0.1 * rng.standard_normal(units)),
             "i(vn2)": 9.5e-6 * (1 + 0.002 * rng.standard_normal(40)),
             "xcore.e1": 0.44 + 0.064 * (1 + 0.002 * rng.standard_normal(40)),
             "xcore.x": 0.37 * (1 + 0.002 * rng.standard_normal(40)),
             "vbd": 1.09 * (1 + 1e-4 * rng.standard_normal(40)),
             "vin_r": 0.6 * (1 + 3e-4 * rng.standard_normal(40)),
             "vref": 1.2 + 3e-4 * rng.standard_normal(20)}
    sigmas, counts = bench.source_spread(draws, 1.0, bench.model.Design(144, 12, 6))
    # 10 % a unit: Q1's 144 units 0.83 %, Q2's 12 units 2.9 %, Q3's 6 units 4.1 %, within sampling
    assert sigmas["npn_q1"] == pytest.approx(0.1 / math.sqrt(144), rel=0.12)
    assert sigmas["npn_q2"] == pytest.approx(0.1 / math.sqrt(12), rel=0.12)
    assert sigmas["npn_q3"] / sigmas["npn_q2"] == pytest.approx(math.sqrt(2))
    assert counts["npn_q1"] == units and counts["buffer_offset"] == 20


def test_model_sampling_error_follows_the_shares():
    term = bench.model.Term
    terms = [term("npn_q2", 8.0, 4.0, 0.0, 0.0, True), term("npn_q3", 3.0, 1.5, 0.0, 0.0, True),
             term("mirror_ratio", 1.0, 0.5, 0.0, 0.0, True)]
    counts = {"npn_q2": 301, "npn_q3": 301, "mirror_ratio": 41}
    # Q2 and Q3 share their draws: 73 of 74 parts of the variance from 300 degrees of freedom
    expected = 0.5 * math.sqrt((73 / 74) ** 2 * 2 / 300 + (1 / 74) ** 2 * 2 / 40)
    assert bench.model_sampling_error(terms, counts) == pytest.approx(expected)


CORE = """\
.subckt bgr_core VDDA VSS VBG VB PG PC N2 VCASN IPTAT G0 G1
XQ1[1] C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ1[0] C1 VB E1 VSS npn13G2 Nx=1 selft=0
X7 c2__a_1 VB x VSS npn13g2 nx=1 selft=0
XQ3 C3 VB X VSS npn13G2 Nx=1 selft=0
XMN1 PC VCASN C1 VSS sg13_hv_nmos w=12u l=2u ng=2 m=1
XRR E1 X VSS rppd w=2u l=7.2u m=1 b=0
XRP X L0 VSS rppd w=2u l=7.2u m=1 b=0
XMS0 L0 G0__label3 L1 VSS sg13_hv_nmos w=45u l=0.45u ng=5 m=1
Rw1 G0 G0__label3 0.5
.ends
"""


def test_design_and_resistor_cell_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    design = bench.design_from_netlist(netlist)
    assert (design.q1_units, design.q2_units, design.q3_units) == (2, 1, 1)
    cell = bench.resistor_cell(netlist)
    assert cell.splitlines()[0] == ".subckt bgr_core_r vdda vss vbg vb pg pc n2 vcasn iptat g0 g1"
    kept = [line.split()[0] for line in cell.splitlines()[1:-1]]
    assert kept == ["xrr", "xrp", "xms0", "rw1"]
    netlist.write_text(CORE.replace("XQ3 C3", "XQ3 C2"))
    with pytest.raises(measure.MeasureError):
        bench.design_from_netlist(netlist)
    netlist.write_text(CORE.replace("XQ3 C3 VB X VSS npn13G2 Nx=1", "XQ3 C3 VB X VSS npn13G2 Nx=2"))
    with pytest.raises(measure.MeasureError):
        bench.design_from_netlist(netlist)


def test_resistor_cell_joins_wires_when_asked(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.replace("XRR E1 X VSS", "XRR e1__a_1 X VSS").replace(
        "Rw1 G0 G0__label3 0.5", "Rw1 G0 G0__label3 0.5\nRw2 e1__a_1 E1 0.3\nCw1 E1 VSS 1f"))
    joined = bench.resistor_cell(netlist, wires=False).splitlines()
    assert "xrr e1 x vss rppd w=2u l=7.2u m=1 b=0" in joined
    assert "xms0 l0 g0 l1 vss sg13_hv_nmos w=45u l=0.45u ng=5 m=1" in joined
    assert not any(line.startswith(("rw", "cw")) for line in joined)
    kept = bench.resistor_cell(netlist, name="bgr_core_w").splitlines()
    assert kept[0].startswith(".subckt bgr_core_w ")
    assert "rw2 e1__a_1 e1 0.3" in kept and "cw1 e1 vss 1f" in kept


def test_joined_netlist_keeps_the_devices_and_the_other_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    other = ".subckt bgr_follow VDDA VSS N2 VBG VBD PG PC\nXMNO VDDA N2 VBG VSS sg13_hv_nmos w=40u l=1u\n.ends\n"
    extracted = CORE.replace("XRR E1 X VSS", "XRR e1__a_1 X VSS").replace(
        "Rw1 G0 G0__label3 0.5", "Rw1 G0 G0__label3 0.5\nRw2 e1__a_1 E1 0.3\nCw1 E1 VSS 1f")
    netlist.write_text(other + extracted.replace("Rw1 G0 G0__label3 0.5", "Rw1 G0 G0__label3 0.5\n"
                                                 "XMS0b L1 G0 L0 VSS sg13_hv_nmos w=45u l=0.45u ng=5 m=1"))
    out = spread.joined_netlist(netlist, tmp_path / "joined.spice")
    text = out.read_text()
    assert "XMNO VDDA N2 VBG VSS" in text
    assert "xrr e1 x vss rppd" in text
    # the switch's two halves in one device, wherever their wires ran
    assert "xms0 l0 g0 l1 vss sg13_hv_nmos w=9e-05 l=0.45u ng=10 m=1" in text and "xms0b" not in text
    assert "rw2" not in text and "cw1" not in text and text.count(".subckt bgr_core ") == 1
    # a schematic has no wires and is used as it is
    netlist.write_text(other + CORE.replace("Rw1 G0 G0__label3 0.5\n", "").replace("G0__label3", "G0"))
    assert spread.joined_netlist(netlist, tmp_path / "joined2.spice") == netlist


def test_block_tables_read_together(tmp_path):
    temps = np.arange(-40.0, 126.0, 5.0)

    def wrdata(path, columns, values):
        path.write_text("".join(" ".join(f"{t:.10e} {value(t):.10e}" for value in values) + "\n" for t in temps))

    small = bench.SMALL_COLUMNS + bench.FOLLOWER_NETS
    wrdata(tmp_path / "blocks.txt", small, [lambda t, k=k: 1.0 + k + 1e-3 * t for k in range(len(small))])
    wrdata(tmp_path / "ladder.txt", bench.LADDER_COLUMNS, [lambda t, k=k: -k - 1e-4 * t for k in range(26)])
    read, table = bench.read_blocks(tmp_path)
    assert np.array_equal(read, temps)
    assert table["vbd_a"][0] == pytest.approx(1.0 + small.index("vbd_a") - 0.04)
    assert table["xcore_c.l10"][-1] == pytest.approx(-25 - 0.0125)
    assert set(bench.BLOCK_COLUMNS) <= set(table)
    # a ladder table swept at other temperatures, or none at all
    temps = temps + 1
    wrdata(tmp_path / "ladder.txt", bench.LADDER_COLUMNS, [lambda t: 0.0] * 26)
    with pytest.raises(measure.MeasureError, match="other temperatures"):
        bench.read_blocks(tmp_path)
    (tmp_path / "ladder.txt").unlink()
    with pytest.raises(measure.MeasureError):
        bench.read_blocks(tmp_path)


def test_follower_copies_start_at_the_nominal_follower():
    start = {net: 0.1 * k for k, net in enumerate(bench.FOLLOWER_NETS)}
    lines = bench.follower_nodeset(start, 7).splitlines()
    assert ".nodeset v(iptat_7)=0" in lines
    assert f".nodeset v(xota_7.f2)={start['xota_h.f2']:.6g}" in lines
    assert ".nodeset v(vref_7)=1.2" in lines
    assert not any("_h" in line for line in lines)
    del start["xota_h.x"]
    with pytest.raises(measure.MeasureError, match="xota_h.x"):
        bench.follower_nodeset(start, 7)
    _, copies, followers = bench.mismatch_blocks(bench.model.Design(144, 12, 6),
                                                 {net: 1.0 for net in bench.FOLLOWER_NETS})
    assert ".nodeset v(pg_39)={vdd-0.9}" in copies
    assert followers.count(".nodeset v(xota_") == 10 * bench.FOLLOWERS


def round_params():
    model = bench.model
    segments = tuple(model.Quadratic(lsb * 1000.0 / 32) for lsb in model.Design().segment_lsb)
    return model.Parameters(
        vg0=1.17, eta=3.0, vbe_ref=0.70, current_ref=2.5e-6, ideality=model.Quadratic(1.0),
        beta_q1=model.PowerLaw(1e9), beta_q2=model.PowerLaw(1e9), r=model.Quadratic(6000.0),
        r_ptat_fixed=model.Quadratic(13250.0), segment_open=segments,
        segment_closed=tuple(model.Quadratic(1.0) for _ in segments), divider_gain=model.Quadratic(60 / 69.25),
        divider_rth=model.Quadratic(0.0), range_gain=model.Quadratic(0.5), offset_1v2=model.Offset(0.0),
        offset_0v6=model.Offset(0.0), design=model.Design(q1_units=32, q2_units=4, q3_units=2))


def test_model_sigma_over_each_ranges_own_measured_sigma(capsys):
    sources = {name: 1e-3 for name in bench.model.RANDOM}
    counts = {name: 41 for name in sources}
    rng = np.random.default_rng(5)
    draws = rng.standard_normal(100)
    # the 1.2 V samples spread five times wider than the 0.6 V ones
    measured = {"1v2": bench.model.spread(1.2 + 10e-3 * draws / np.std(draws, ddof=1)),
                "0v6": bench.model.spread(0.6 + 2e-3 * draws / np.std(draws, ddof=1))}
    sigma = bench.print_model_spread(round_params(), sources, counts, NOMINAL, measured)
    printed = measure.read_figures(capsys.readouterr().out)
    assert printed["untrimmed_sigma_mv"] == pytest.approx(sigma["1v2"], abs=1e-4)
    assert printed["sigma_ratio"] == pytest.approx(sigma["1v2"] / 10, rel=1e-3)
    assert printed["sigma_ratio_0v6"] == pytest.approx(sigma["0v6"] / 2, rel=1e-3)
    assert printed["reach_below_1v2_model_sigma"] == pytest.approx((1.2 - 1.122749365757) * 1e3 / sigma["1v2"], rel=1e-3)
    del sources["npn_q3"]
    with pytest.raises(bench.model.ModelError, match="npn_q3"):
        bench.print_model_spread(round_params(), sources, counts, NOMINAL, measured)


def test_circuit_trims_to_the_testers_aim(monkeypatch):
    # 1 mV a code through 1.200 V at code 64: the aim, half a millivolt above, picks code 65
    monkeypatch.setattr(bench, "read_codes", lambda low, high: 1.2 + 1e-3 * (np.arange(low, high + 1) - 64))
    monkeypatch.setattr(bench.trim, "sweep", lambda code: code)
    monkeypatch.setattr(bench.model, "AIM_1V2", 1.20055)
    assert bench.circuit(64) == (65, 65)
    monkeypatch.setattr(bench.model, "AIM_1V2", 1.19945)
    assert bench.circuit(64) == (63, 63)
    # a model's choice 20 codes low: the window moves up by eight twice; 30 codes low: every code is read
    read = []
    monkeypatch.setattr(bench, "read_codes", lambda low, high: read.append((low, high)) or
                        1.2 + 1e-3 * (np.arange(low, high + 1) - 64))
    assert bench.circuit(44) == (63, 63)
    assert read == [(40, 48), (48, 56), (56, 64)]
    read.clear()
    assert bench.circuit(34) == (63, 63)
    assert read == [(30, 38), (38, 46), (46, 54), (0, 127)]


def test_check_state_names_where_and_held_lines_keep_known_nets():
    with pytest.raises(measure.MeasureError, match="start.raw at 125 C"):
        spread.check_state(state_values(0, 0, 1.13), "start.raw at 125 C", 64, 0, VDDA)
    spread.check_state(state_values(64, 0, 1.2), "start.raw at 27 C", 64, 0, VDDA)
    lines = spread.held_lines({"v(xdut.xopen.vbg)": 1.2}, ["xdut.xopen.vbg", "xdut.xopen.n2"]).splitlines()
    assert lines == [".nodeset v(xdut.xopen.vbg)=1.2"]

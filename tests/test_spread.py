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


def sample_values(seeds, vref=lambda k: 1.19 + 0.001 * k, sel=3.3):
    lines = []
    for k, seed in enumerate(seeds):
        lines += [f"s{seed}_1v2 = {vref(k):.12e}", f"s{seed}_sel_1v2 = {0.0:.12e}",
                  f"s{seed}_0v6 = {vref(k) / 2:.12e}", f"s{seed}_sel_0v6 = {sel:.12e}"]
    return "\n".join(lines) + "\n"


SEEDS = list(range(1_000_001, 1_000_011))


def test_samples_read_in_seed_order():
    readings = spread.read_samples(LOG_27, sample_values(SEEDS[::-1]), SEEDS)
    # printed in reverse order, read back in the order asked for
    assert readings["1v2"][0] == pytest.approx(1.199)
    assert readings["0v6"][-1] == pytest.approx(0.595)
    assert len(readings["1v2"]) == len(SEEDS)


def test_samples_missing_one_fail():
    with pytest.raises(measure.MeasureError, match="1 of 10 samples"):
        spread.read_samples(LOG_27, sample_values(SEEDS[:-1]), SEEDS)


def test_samples_garbled_fail():
    text = sample_values(SEEDS).replace("s1000003_1v2 = 1.", "s1000003_1v2 = x1.")
    with pytest.raises(measure.MeasureError):
        spread.read_samples(LOG_27, text, SEEDS)
    with pytest.raises(measure.MeasureError):
        spread.read_samples(LOG_27, "", SEEDS)


def test_samples_printed_twice_fail():
    with pytest.raises(measure.MeasureError, match="twice"):
        spread.read_samples(LOG_27, sample_values(SEEDS) + sample_values(SEEDS[:1]), SEEDS)


def test_samples_whose_range_select_stayed_put_fail():
    with pytest.raises(measure.MeasureError, match="range select"):
        spread.read_samples(LOG_27, sample_values(SEEDS, sel=0.0), SEEDS)


def test_samples_that_repeat_drew_no_mismatch():
    with pytest.raises(measure.MeasureError, match="repeat"):
        spread.read_samples(LOG_27, sample_values(SEEDS, vref=lambda k: 1.195), SEEDS)


def test_a_sample_far_off_its_target_fails():
    with pytest.raises(measure.MeasureError, match="not a working reference"):
        spread.read_samples(LOG_27, sample_values(SEEDS, vref=lambda k: 1.19 + 0.001 * k - (k == 4)), SEEDS)


def test_a_run_at_the_corner_temperature_fails():
    log = LOG_27 + "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    with pytest.raises(measure.MeasureError, match="27 C"):
        spread.read_samples(log, sample_values(SEEDS), SEEDS)
    with pytest.raises(measure.MeasureError, match="27 C"):
        spread.read_samples("", sample_values(SEEDS), SEEDS)


NOMINAL = """\
nominal_mid_1v2 = 1.190086662108e+00
nominal_mid_0v6 = 5.950433310540e-01
nominal_0_1v2 = 1.122749365757e+00
nominal_0_0v6 = 5.613815121714e-01
nominal_127_1v2 = 1.256373605337e+00
nominal_127_0v6 = 6.281932774162e-01
"""


def test_nominal_ends_read():
    ends = spread.read_nominal(LOG_27, NOMINAL)
    assert ends[("mid", "1v2")] == pytest.approx(1.190086662108)
    assert ends[(0, "1v2")] == pytest.approx(1.122749365757)
    assert ends[(127, "0v6")] == pytest.approx(0.6281932774162)


@pytest.mark.parametrize("broken", [
    NOMINAL.replace("nominal_127_0v6 = 6.281932774162e-01\n", ""),
    NOMINAL.replace("1.256373605337e+00", "nan"),
    NOMINAL + "nominal_0_1v2 = 1.1e+00\n",
    "",
])
def test_nominal_missing_or_garbled_fails(broken):
    with pytest.raises(measure.MeasureError):
        spread.read_nominal(LOG_27, broken)


def test_spread_and_reach_printed(capsys):
    readings = {"1v2": np.array([1.19, 1.20, 1.21, 1.195, 1.205]),
                "0v6": np.array([0.595, 0.60, 0.605, 0.5975, 0.6025])}
    ends = spread.read_nominal(LOG_27, NOMINAL)
    spreads, reaches = spread.print_spread(readings, ends)
    printed = measure.read_figures(capsys.readouterr().out)
    sigma = float(np.std(readings["1v2"], ddof=1))
    assert printed["spread_sigma_1v2_mv"] == pytest.approx(sigma * 1e3, abs=1e-4)
    assert printed["reach_below_1v2_mv"] == pytest.approx((1.2 - 1.122749365757) * 1e3, abs=1e-4)
    assert printed["reach_above_1v2_sigma"] == pytest.approx((1.256373605337 - 1.2) / sigma, abs=1e-4)
    smallest = min(reach.smallest_sigma for reach in reaches.values())
    assert printed["trim_reach"] == pytest.approx(smallest, abs=1e-4)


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
    netlist.write_text(other + extracted)
    out = spread.joined_netlist(netlist, tmp_path / "joined.spice")
    text = out.read_text()
    assert "XMNO VDDA N2 VBG VSS" in text
    assert "xrr e1 x vss rppd" in text and "xms0 l0 g0 l1 vss" in text
    assert "rw2" not in text and "cw1" not in text and text.count(".subckt bgr_core ") == 1
    # a schematic has no wires and is used as it is
    netlist.write_text(other + CORE.replace("Rw1 G0 G0__label3 0.5\n", "").replace("G0__label3", "G0"))
    assert spread.joined_netlist(netlist, tmp_path / "joined2.spice") == netlist

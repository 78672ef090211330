import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from compare_merged import CompareError, compare, device_lines, verdict  # noqa: E402

SETUP = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl")

SCHEMATIC = """\
.subckt cell VDDA VSS PG C1 VB E1
XM1 PG PG VDDA VDDA sg13_hv_pmos w=10u l=6u m=3
XM2 C1 PG VDDA VDDA sg13_hv_pmos w=10u l=6u m=3
XQ1 C1 VB E1 VSS npn13G2 Nx=1 selft=0
XQ2 PG VB VSS VSS npn13G2 Nx=1 selft=0
XR1 E1 VSS VSS rppd w=2u l=7.2u b=0
.ends
"""

# the same circuit as a merged extraction writes it: other names and order, parasitics kept
MERGED = """\
* cell, extracted
.subckt cell VDDA VSS PG C1 VB E1
X4 PG VB VSS VSS npn13g2 nx=1 selft=0
X7 E1 VSS VSS rppd l=7.2u w=2u b=0
X0 C1 PG VDDA VDDA sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=6u m=3
X1 PG PG VDDA VDDA sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=6u m=3
X2 C1 VB E1 VSS npn13g2 nx=1 selft=0
Rfloat0 net_9 0 1e15
C0 PG VSS 4.9e-15
C1 C1 VB 1.2e-15
.ends
"""


def run(tmp_path, merged, schematic=SCHEMATIC):
    (tmp_path / "merged.spice").write_text(merged)
    (tmp_path / "schematic.spice").write_text(schematic)
    work = tmp_path / "work"
    work.mkdir()
    return compare(tmp_path / "merged.spice", tmp_path / "schematic.spice", "cell", SETUP, work)


def test_device_lines_drop_parasitics_and_name_the_npn_as_the_kit():
    text = device_lines(MERGED)
    assert "Rfloat0" not in text and "\nC0 " not in text and "\nC1 " not in text
    assert text.count(" npn13G2 ") == 2 and "npn13g2" not in text
    assert "X0 C1 PG VDDA VDDA" in text


def test_same_circuit_matches(tmp_path):
    ok, line = run(tmp_path, MERGED)
    assert ok, line


def test_swapped_net_fails(tmp_path):
    ok, _ = run(tmp_path, MERGED.replace("X2 C1 VB E1", "X2 PG VB E1"))
    assert not ok


def test_wrong_multiplier_fails(tmp_path):
    ok, line = run(tmp_path, MERGED.replace("w=10u l=6u m=3\nX1", "w=10u l=6u m=2\nX1"))
    assert not ok and "property" in line


def test_missing_device_fails(tmp_path):
    ok, _ = run(tmp_path, MERGED.replace("X7 E1 VSS VSS rppd l=7.2u w=2u b=0\n", ""))
    assert not ok


def test_missing_file_fails(tmp_path):
    with pytest.raises(CompareError):
        compare(tmp_path / "none.spice", tmp_path / "none2.spice", "cell", SETUP, tmp_path)


def test_netlist_without_subckt_fails():
    with pytest.raises(CompareError):
        device_lines("X1 a b c d sg13_hv_nmos w=1u l=1u\n")


def test_verdict_reads_the_last_result_line():
    assert verdict("Final result: Netlists do not match.\nFinal result: Circuits match uniquely.\n")[0]
    assert not verdict("Final result: Circuits match uniquely.\nFinal result: Netlists do not match.\n")[0]
    assert not verdict("Final result: Circuits match uniquely.\nProperty errors were found.\n")[0]
    with pytest.raises(CompareError):
        verdict("netgen stopped early\n")

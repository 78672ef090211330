#!/usr/bin/env python3
"""Compare the netlist that the whole circuit simulates with the schematic, by netgen.

build/pex/bgr_core.spice is derived from Magic's extraction by tools/merge_extracted.py;
signoff compares Magic's own extraction with the schematic, not this file. This script
stands in for that one comparison: it copies the merged netlist without its wiring
capacitors (C lines) and the 1e15 Ohm ties that hold floating nets (Rfloat lines), names
the npn by the kit's spelling (npn13G2, as the schematic and the kit's netgen set-up do),
and runs netgen's lvs with the kit's set-up file. Only "Circuits match uniquely." without
property errors passes; a missing tool, file or result line fails.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile


class CompareError(Exception):
    pass


def device_lines(text):
    """The merged netlist for netgen: devices and subcircuit lines, no wiring parasitics."""
    out = []
    for line in text.splitlines():
        if line[:1] in ("C", "c") or line.lower().startswith("rfloat"):
            continue
        out.append(re.sub(r"(?i)(?<=\s)npn13g2(?=\s|$)", "npn13G2", line))
    if not any(line.lower().startswith(".subckt") for line in out):
        raise CompareError("no .subckt in the merged netlist")
    return "\n".join(out) + "\n"


def verdict(report):
    """Pass only on a unique match with no property errors."""
    results = re.findall(r"^Final result:\s*(.*)$", report, re.M)
    if not results:
        raise CompareError("netgen wrote no 'Final result' line")
    last = results[-1].strip()
    if last != "Circuits match uniquely.":
        return False, last
    if re.search(r"property errors", report, re.I):
        return False, "circuits match with property errors"
    return True, last


def compare(merged, schematic, cell, setup, workdir):
    for path in (merged, schematic, setup):
        if not path.is_file():
            raise CompareError(f"missing file: {path}")
    schematic, setup = schematic.resolve(), setup.resolve()
    if shutil.which("netgen") is None:
        raise CompareError("netgen is not on PATH")
    copy = workdir / "merged_devices.spice"
    copy.write_text(device_lines(merged.read_text()))
    report = workdir / "compare.out"
    run = subprocess.run(
        ["netgen", "-batch", "lvs", f"{copy} {cell}", f"{schematic} {cell}", str(setup), str(report)],
        cwd=workdir, capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise CompareError(f"netgen exited with {run.returncode}")
    if not report.is_file():
        raise CompareError("netgen wrote no report")
    return verdict(report.read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("merged", type=pathlib.Path)
    parser.add_argument("schematic", type=pathlib.Path)
    parser.add_argument("--cell", default="bgr_core")
    parser.add_argument("--setup", type=pathlib.Path, default=pathlib.Path(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl"))
    args = parser.parse_args()
    try:
        with tempfile.TemporaryDirectory() as scratch:
            ok, line = compare(args.merged, args.schematic, args.cell, args.setup, pathlib.Path(scratch))
    except (CompareError, OSError, subprocess.TimeoutExpired) as error:
        print(f"compare_merged: FAIL: {error}")
        return 1
    print(f"compare_merged: {'PASS' if ok else 'FAIL'}: {args.merged} against {args.schematic}: {line}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())

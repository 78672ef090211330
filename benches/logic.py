#!/usr/bin/env python3
"""bgr_ctrl in Icarus: the self-checking testbench on the RTL and the Yosys netlist, and the reset test."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import command  # noqa: E402
import measure  # noqa: E402

ROOT = pathlib.Path.cwd()
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
NETLIST = ROOT / "build/bgr_ctrl_yosys.v"

BENCH = ROOT / "tb/bgr_ctrl_tb.sv"
RESET = ROOT / "tb/bgr_ctrl_reset_tb.sv"
WRAPPER = ROOT / "tb/bgr_ctrl_gates.sv"


class LogicError(measure.MeasureError):
    pass


_LINE = re.compile(r"^\s*(\w+)\s*=(.*)$")
_COUNT = re.compile(r"\s*(\d+)\s*")


def read_counts(text, names):
    """The `name = N` lines of a simulation log for each listed name, as counts.

    Each name must appear exactly once, with a non-negative whole number.
    """
    counts = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        count = _COUNT.fullmatch(value)
        if not count:
            raise LogicError(f"line {number}: '{line.strip()}' is not a count")
        if name in counts:
            raise LogicError(f"line {number}: {name} given twice")
        counts[name] = int(count.group(1))

    missing = [name for name in names if name not in counts]
    if missing:
        raise LogicError("no line for " + ", ".join(missing))
    return counts


def simulate(name, sources, defines=()):
    """Compile with iverilog and run with vvp; returns the run's output."""
    image = f"{name}.vvp"
    for path in sources:
        if not pathlib.Path(path).is_file():
            raise LogicError(f"{name}: {path} is missing")
    compile_command = ["iverilog", "-g2012", "-o", image] + [f"-D{define}" for define in defines]
    with open(f"{name}_compile.log", "w") as log:
        result = subprocess.run(compile_command + [str(path) for path in sources],
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise LogicError(f"{name}: iverilog failed, see {name}_compile.log")

    with open(f"{name}.log", "w") as log:
        result = subprocess.run(["vvp", "-n", image], stdout=log, stderr=subprocess.STDOUT)
    text = pathlib.Path(f"{name}.log").read_text()
    if result.returncode:
        raise LogicError(f"{name}: vvp failed, see {name}.log")
    return text


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    cells = [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]
    gates = [WRAPPER, NETLIST] + cells

    # testbench on the RTL and on the netlist
    rtl = read_counts(simulate("bench_rtl", [BENCH, ROOT / "rtl/bgr_ctrl.sv"]), ["checks", "failures"])
    netlist = read_counts(simulate("bench_netlist", [BENCH] + gates, ["GATES"]), ["checks", "failures"])
    if rtl["checks"] == 0 or rtl["checks"] != netlist["checks"]:
        raise LogicError(f"the testbench made {rtl['checks']} checks on the RTL and {netlist['checks']} on the netlist")

    # reset test on the netlist
    reset = read_counts(simulate("reset_netlist", [RESET] + gates), ["checks", "unknown_outputs"])
    if reset["checks"] == 0:
        raise LogicError("the reset test made no check")

    print(f"checks = {rtl['checks']}")
    print(f"rtl_failures = {rtl['failures']}")
    print(f"netlist_failures = {netlist['failures']}")
    print(f"failures = {rtl['failures'] + netlist['failures']}")
    print(f"reset_checks = {reset['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    command.entry(main, "logic")

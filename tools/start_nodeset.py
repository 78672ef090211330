#!/usr/bin/env python3
"""Write the .nodeset include that starts a deck bench's operating point at code 64.

The deck benches that solve an operating point (noise, psrr, buffer, core_loop) hold the trim pins
at code 64 (benches/pins_logic.inc). Solved from nothing, that point took about 2,400 Newton
iterations of gmin stepping (26 of the noise bench's 29 s at typical), and a point that needs gmin
stepping here fell through to ngspice's transient fallback on another machine (doc/failures.rst).
This script solves the whole circuit once at typical, code 64, on both ranges, as the spread bench
solves its nominal (from the designer's analog levels, benches/start_point.py, and the logic's own
levels from a run of bgr_ctrl alone), and writes every net that a .nodeset can hold: a level in the
upper half of the supply as {vdd-X}, the trim logic's levels as rails ({vddd} or 0), others in volts,
and a level that the range moves as {range_sel == 1 ? A : B}, so that a deck's alterparam
range_sel=1 and reset move it with the range. One file then serves every corner.

    python3 tools/start_nodeset.py OUT OPEN

OUT serves the decks that place baitrim as Xdut (noise, psrr), OPEN those that place baitrim_open
(buffer, core_loop), whose nets sit one level higher, with VB at the top.

The includes are build products (make test, make sim): its net names come from the extraction and the
synthesised bgr_ctrl.
"""

import argparse
import importlib.machinery
import importlib.util
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tools")]
import command  # noqa: E402
import measure  # noqa: E402
import spread  # noqa: E402

def _load_blocksim():
    """tools/blocksim, a script with no .py, for its corners, header and spiceinit."""
    loader = importlib.machinery.SourceFileLoader("blocksim", str(ROOT / "tools/blocksim"))
    spec = importlib.util.spec_from_loader("blocksim", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


blocksim = _load_blocksim()

CODE = 64
STATES = [(CODE, 0), (CODE, 1)]
# the sign-off's corners where the decks take these levels, told apart by their supply (3.0 and
# 3.3 V); one corner's levels are too far from another's temperature. At fast_hot (3.6 V, 125 C) the
# noise bench's operating point needed gmin stepping even from that corner's own levels, and that
# gmin stepping took 7 to 15 times as long held by them, so the decks include this file below 3.45 V.
CORNERS = ["slow_cold", "typical"]
# a logic level within this fraction of VDDA of a rail is written as that rail
RAIL_BAND = 0.02
# the cells as the sign-off simulates them (signoff/baitrim.toml): bgr_core extracted, bgr_ctrl
# synthesised, the others from their schematics
SCHEMATICS = ["bgr_follow", "bgr_startup", "bgr_range", "bgr_ota", "bgr_bias", "bgr_ls", "bgr_vddd_detect"]


def logic_level(value, vdda, vddd):
    """A level of the trim logic or a shifter: the rail it sits at, or volts between them."""
    for name, rail in (("0", 0.0), ("{vddd}", vddd), ("{vdd}", vdda)):
        if abs(value - rail) <= RAIL_BAND * vdda:
            return name
    return f"{value:.4g}"


def millivolts(value):
    """Volts to the millivolt, as short as it goes."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def analog_level(value, vdda):
    """An analog level to the millivolt: against VDDA in the upper half of the supply, else in volts."""
    if value > vdda / 2:
        below = millivolts(vdda - value)
        return "{vdd}" if below == "0" else f"{{vdd-{below}}}"
    return millivolts(value)


def unbrace(expression):
    return expression[1:-1] if expression.startswith("{") else expression


def choose(condition, then, otherwise):
    """A deck expression that is then where condition holds, else otherwise."""
    if then == otherwise:
        return then
    return f"{{{condition} ? ({unbrace(then)}) : ({unbrace(otherwise)})}}"


def by_range(low, high):
    """One net's value on the 1.2 V range (low) and on the 0.6 V range (high)."""
    return choose("range_sel == 1", high, low)


def by_corner(values):
    """One net's value at each corner ({corner: expression}), told apart by the deck's vdd."""
    return choose("vdd < 3.15", values["slow_cold"], values["typical"])


def include_lines(solved, nets, logic_nets):
    """.nodeset lines from each corner's operating points ({corner: ({state: {v(net): V}}, vdda, vddd)})."""
    lines = []
    for net in nets:
        key = f"v({net})"
        values = {}
        for corner, (found, vdda, vddd) in solved.items():
            if any(key not in found[state] for state in STATES):
                raise measure.MeasureError(f"the operating point at {corner} has no {key}")
            if net in logic_nets:
                low, high = (logic_level(found[state][key], vdda, vddd) for state in STATES)
            else:
                low, high = (analog_level(found[state][key], vdda) for state in STATES)
            values[corner] = by_range(low, high)
        lines.append(f".nodeset {key}={by_corner(values)}")
    return lines


def cells_file(folder):
    """The cells in one file, as text (spread.nodeset_nets reads the subcircuits from it)."""
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    paths = ([ROOT / "build/pex/bgr_core.spice", ROOT / "build/bgr_ctrl.spice"]
             + [ROOT / f"build/xschem/{cell}.spice" for cell in SCHEMATICS] + [kit])
    for path in paths:
        if not path.is_file():
            raise measure.MeasureError(f"{path} is missing (make netlists pex)")
    cells = folder / "cells.spice"
    cells.write_text("".join(path.read_text() + "\n" for path in paths))
    return cells


# Each state is solved at 27 C, where the designer's levels hold (the spread bench's circuit), and
# carried to the corner's temperature by a DC temperature sweep in TEMP_STEPS steps: solved at -40 C
# or 125 C directly, slow_cold and fast_hot needed gmin stepping (874 to 1,391 iterations).
TEMP_STEPS = 10
RUNNER = """\
Baitrim start levels
.control
set filetype=ascii
source {circuit}
alter vcode dc = {code}.5
alter vrange_sel dc = {range_sel}
dc temp 27 {temp} {step}
rusage totiter
write {raw}
.endc
.end
"""


def read_state(raw, code, range_sel, vdda, temp):
    """A state's operating point at 27 C and at the corner's temperature, each {v(net): V}; the switch
    gates and range select must sit at their rails at both."""
    table = measure.read_raw_points(raw)
    sweep = table.get("temp-sweep")
    if sweep is None or abs(sweep[0] - 27) > 1e-6 or abs(sweep[-1] - temp) > 1e-6:
        raise measure.MeasureError(f"{raw} does not run from 27 C to {temp} C")
    points = [{name: float(values[k]) for name, values in table.items()} for k in (0, -1)]
    for values, at in zip(points, (27, temp)):
        spread.check_state(values, f"{raw} at {at} C", code, range_sel, vdda)
    return points[0], points[-1]


def solve(folder, corner):
    """The whole circuit at code 64 on both ranges at one corner: {state: {v(net): V}}, the nets a
    .nodeset can hold, those of the trim logic and the shifters, and the corner's supplies."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(blocksim.spiceinit())
    header = (folder / "header.spice").resolve()
    header.write_text(blocksim.header(corner, 0))
    cells = cells_file(folder).resolve()
    ctrl, shifters = spread.circuit_logic(cells)
    nets = spread.nodeset_nets(cells)
    _, _, vdda, vddd, temp = blocksim.CORNERS[corner]
    here = pathlib.Path.cwd()
    os.chdir(folder)
    try:
        logic = spread.logic_states("start_logic", STATES, header, cells, ctrl)
        at_27, found = {}, {}
        for state in STATES:
            code, range_sel = state
            if not at_27:
                held = spread.designer_start(logic[state], ctrl, shifters, nets, vdda, vddd)
            else:
                held = spread.nodeset_lines(spread.logic_nodeset(at_27[STATES[0]], logic[state], ctrl, shifters,
                                                                 vdda, vddd), nets)
            name = spread.state_name(code, range_sel)
            circuit = pathlib.Path(name + ".cir").resolve()
            circuit.write_text(spread.STATE_CIRCUIT.format(what=f"at code {code}", header=header, netlist=cells,
                                                           root=ROOT, nodeset=held))
            spread.run(name, RUNNER.format(circuit=circuit, code=code, range_sel=range_sel, temp=temp,
                                           step=(temp - 27) / TEMP_STEPS if temp != 27 else 1, raw=name + ".raw"))
            at_27[state], found[state] = read_state(name + ".raw", code, range_sel, vdda, temp)
    finally:
        os.chdir(here)
    instance = ctrl[0]
    logic_nets = {net for net in nets
                  if net.startswith(f"xdut.xopen.{instance}.") or net[len("xdut.xopen."):] in ctrl[2]
                  or net.endswith(".in_b")}
    logic_nets |= {f"xdut.xopen.{name}" for _, _, out, out_b in shifters for name in (out, out_b)}
    # the output pin is the one net outside baitrim that the decks share
    return found, nets + ["vref"], logic_nets, vdda, vddd


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("open", type=pathlib.Path)
    args = parser.parse_args()
    solved = {}
    for corner in CORNERS:
        found, nets, logic_nets, vdda, vddd = solve(ROOT / "build/start" / corner, corner)
        solved[corner] = (found, vdda, vddd)
    text = "\n".join([
        "* Generated by tools/start_nodeset.py (make test, make sim); do not edit.",
        f"* The operating point at code {CODE} on either range starts here: every net at its level in the",
        f"* whole circuit at code {CODE} at slow_cold (vdd 3.0 V) or typical (3.3 V), against the rails.",
        f"* For decks that hold the trim pins at code {CODE} only (benches/pins_logic.inc, code={CODE}), with",
        "* bgr_core extracted.",
        *include_lines(solved, nets, logic_nets),
    ]) + "\n"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    args.open.write_text(open_loop(text))
    return 0


def open_loop(text):
    """The same levels for a deck whose Xdut is baitrim_open: xdut.xopen.NET is xdut.NET, and baitrim's
    own net VB is the deck's top-level VB."""
    lines = []
    for line in text.splitlines():
        if line.startswith(".nodeset v(xdut.vb)="):
            line = ".nodeset v(vb)=" + line.split("=", 1)[1]
        elif line.startswith(".nodeset v(xdut."):
            if not line.startswith(".nodeset v(xdut.xopen."):
                raise measure.MeasureError(f"no net in baitrim_open for {line.split('=')[0]}")
            line = line.replace(".nodeset v(xdut.xopen.", ".nodeset v(xdut.", 1)
        elif line.startswith("* For decks that"):
            line = "* For decks that place baitrim_open as Xdut. " + line[2:]
        lines.append(line)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    command.entry(main, "start_nodeset")

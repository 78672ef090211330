#!/usr/bin/env python3
"""Level shifters switched both ways at their hardest case, inside the whole circuit.

VDDA 3.6 V with VDDD 1.08 V at -40 C, slow NMOS and fast PMOS (the kit's sf corner): the
pull-down has the least overdrive against the strongest PMOS. The pins load code 127 on the
1.2 V range, then code 0 on the 0.6 V range, then code 127 on the 1.2 V range again, so that
every one of the twelve shifters turns both ways. Each line is read at the end of each phase
and timed from the pin edge. The other passive and bipolar corners stay as the run's header
sets them.
"""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import command  # noqa: E402
import measure  # noqa: E402

ROOT = pathlib.Path.cwd()
VDDA, VDDD, TEMP = 3.6, 1.08, -40
EDGES = (40e-6, 70e-6)  # pin edges; the phases end 1 us before each edge and at the stop time
STOP = 100e-6
LINES = [f"g{n}" for n in range(11)] + ["sel", "sel_b"]

DECK = """\
Baitrim level shifters at VDDA {vdda} V, VDDD {vddd} V, {temp} C, sf
.include {header}
.include {netlist}
.include {root}/spice/baitrim.spice
.options klu method=gear reltol=1e-4

Vvdda VDDA 0 pwl(0 0 10u {vdda})
Vvddd VDDD 0 pwl(0 0 10u {vddd})

* phase 1 until 40 us: code 127, RANGE 0 (1.2 V); phase 2 until 70 us: code 0, RANGE 1
* (0.6 V); phase 3: code 127, RANGE 0. Pins follow VDDD through 1 kOhm with 1 ns edges.
Vphase phase 0 pwl(0 1 40u 1 40.001u 0 70u 0 70.001u 1)
Bcode code_drv 0 v = v(VDDD)*v(phase)
Brange range_drv 0 v = v(VDDD)*(1 - v(phase))
Rtrim0 code_drv TRIM0 1k
Rtrim1 code_drv TRIM1 1k
Rtrim2 code_drv TRIM2 1k
Rtrim3 code_drv TRIM3 1k
Rtrim4 code_drv TRIM4 1k
Rtrim5 code_drv TRIM5 1k
Rtrim6 code_drv TRIM6 1k
Rrange range_drv RANGE 1k
* latches transparent, no reset from the pin
Rload VDDD LOAD 1k
Rrst VDDD RST_N 1k

Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim
Cload VREF 0 100p
Rvref VREF 0 1meg

.control
save v(trim0) v(vref) {saves}
* from the real power-up state, every node at 0 V and no operating point
tran 20n {stop} 0 1u uic
wrdata lines.txt v(trim0) {saves}
.endc
.end
"""


def stress_header(text):
    """The run's header with the MOS corner, temperature and supplies of the stress case."""
    out, done = [], set()
    for line in text.splitlines():
        mos = re.match(r"(\.lib\s+\S+/cornerMOS(?:lv|hv)\.lib\s+)mos_(?:tt|ss|ff|sf|fs)(_mismatch)?\s*$", line)
        if mos:
            line = f"{mos.group(1)}mos_sf{mos.group(2) or ''}"
            done.add("lv" if "MOSlv" in line else "hv")
        elif re.match(r"\.temp\s", line):
            line, _ = f".temp {TEMP}", done.add("temp")
        elif re.match(r"\.param\s+vdd\s*=", line):
            line, _ = f".param vdd={VDDA}", done.add("vdd")
        elif re.match(r"\.param\s+vddd\s*=", line):
            line, _ = f".param vddd={VDDD}", done.add("vddd")
        out.append(line)
    missing = {"lv", "hv", "temp", "vdd", "vddd"} - done
    if missing:
        raise measure.MeasureError("header has no line for " + ", ".join(sorted(missing)))
    return "\n".join(out) + "\n"


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    pathlib.Path("header_stress.spice").write_text(stress_header(header))

    saves = " ".join(f"v(xdut.xopen.{line})" for line in LINES)
    deck = DECK.format(vdda=VDDA, vddd=VDDD, temp=TEMP, header="header_stress.spice",
                       netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, saves=saves, stop=STOP)
    pathlib.Path("ls_stress.sp").write_text(deck)
    ok, text = command.ngspice("ls_stress.sp", "ls_stress.log")
    if not ok:
        raise measure.MeasureError("ngspice failed in ls_stress.sp, see ls_stress.log")
    command.check_operating_point(text, "ls_stress.sp")

    t, columns = measure.read_table("lines.txt", ["trim0"] + LINES)
    if t[-1] < STOP * 0.999:
        raise measure.MeasureError(f"the run stops at {t[-1]} s")

    # code 127 and RANGE 0: every switch gate low (segment in circuit), SEL low; code 0 and RANGE 1:
    # every gate high, SEL high
    def expect(phase_high):
        want = {f"g{n}": not phase_high for n in range(11)}
        want.update(sel=not phase_high, sel_b=phase_high)
        return want

    ends = (EDGES[0] - 1e-6, EDGES[1] - 1e-6, STOP)
    stuck, worst = 0, 0.0
    for phase, (t_end, phase_high) in enumerate(zip(ends, (True, False, True)), start=1):
        levels = {line: float(np.interp(t_end, t, columns[line])) for line in LINES}
        wrong = measure.wrong_levels(levels, expect(phase_high), VDDA)
        for line in wrong:
            print(f"ls_stress: {line} is at {levels[line]:.3f} V at the end of phase {phase}", file=sys.stderr)
        stuck += len(wrong)
    for edge, phase_high in zip(EDGES, (False, True)):
        pin = measure.first_crossing(t, columns["trim0"], edge - 1e-6, VDDD / 2, rising=phase_high)
        if pin is None:
            raise measure.MeasureError(f"TRIM0 does not switch at {edge} s")
        for line, high in expect(phase_high).items():
            crossed = measure.first_crossing(t, columns[line], edge - 1e-6, VDDA / 2, rising=high)
            if crossed is not None:
                worst = max(worst, crossed - pin)
    print(f"stuck_lines = {stuck}")
    print(f"delay_worst_ns = {worst * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    command.entry(main, "ls_stress")

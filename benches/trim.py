#!/usr/bin/env python3
"""Trim one sample as the tester does, then sweep it over temperature on both ranges."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import command  # noqa: E402
import measure  # noqa: E402

ROOT = pathlib.Path.cwd()
TARGET = {"1v2": 1.2, "0v6": 0.6}
CODES = 128

DECK = """\
Baitrim trim, {what}
.include {header}
.include {netlist}
.include {root}/spice/baitrim.spice
.include {root}/benches/{pins}

* KLU: on mismatch sample 1 at typical the 128 code readings agreed with SPARSE within 0.02 uV,
* in 47 s against 73 s, before the core's wire resistance was extracted; on that extraction SPARSE
* took minutes a temperature sweep
.options klu
* reltol 1e-5 here, against 1e-4 for the other benches: at 1e-4 typical mismatch sample 29 of 30
* read a 1.39 mV and a -0.02 mV step at codes 79 to 82, which separate operating points at 1e-6
* read 0.84 and 0.83 mV; at 1e-5 the sweep reads 0.84, 0.70, 0.84 and 0.71 mV, with no time
* added on samples 1 and 2 (219 s against 223 s for both); runs of signoff sim signoff/baitrim.toml
* trim --corner typical with --samples 30 and 2, bgr_core extracted, see doc/failures.rst
.options reltol=1e-5

Vvdda VDDA 0 {{vdd}}
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim

.control
{control}
.endc
.end
"""

# every code at 27 C on the 1.2 V range, one DC sweep of the walk source (benches/pins_walk.inc),
# which changes one switch line a step; in code order a carry flips up to eleven lines at once,
# and at such steps the latches and shifters often needed gmin stepping or failed outright
READ_CODES = """\
dc vwalk 0.5 {last}.5 1 temp 27 27 1
wrdata codes.txt v(vref) {pins}
"""
TRIM_PINS = [f"v(trim{bit})" for bit in range(7)]

# one code from -40 to 125 C on both ranges, in one run
SWEEP = """\
alter vcode dc = {code}.5
alter vrange_sel dc = 0
dc temp 27 27 1
wrdata sweep_1v2_27.txt v(vref)
dc temp -40 125 5
wrdata sweep_1v2.txt v(vref)
alter vrange_sel dc = 1
dc temp 27 27 1
wrdata sweep_0v6_27.txt v(vref)
dc temp -40 125 5
wrdata sweep_0v6.txt v(vref)
"""

# A DC run whose operating point fails from scratch is run once more with 1 POhm from every
# node to ground. Only then: the shunts make the rppd model warn on every iteration and the run
# slow. With the core's wire resistance extracted the base net alone has hundreds of pieces, and
# 1 TOhm shunts moved VREF by 40 uV (typical mismatch samples 1 and 2); 1 POhm moves it by
# under 0.1 uV. The first try's log is kept as NAME_try1.log.
SHUNTS = ".options rshunt=1e15\n"


def run(name, what, control, pins="pins_code.inc"):
    deck = DECK.format(what=what, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, control=control, pins=pins)
    path = pathlib.Path(name + ".sp")
    log_path = pathlib.Path(name + ".log")
    for attempt in (1, 2):
        path.write_text(deck if attempt == 1 else deck.replace("\n.control\n", "\n" + SHUNTS + ".control\n", 1))
        ok, text = command.ngspice(path, log_path)
        # an operating point that only ngspice's transient fallback found can sit in a state that the
        # circuit does not rest in: typical mismatch sample 1 at slow_cold read 0.348 V at -30 C
        # on the 0.6 V range that way
        if ok and "Transient op started" not in text:
            if attempt == 2:
                print(f"trim: {name}.sp converged only with node shunts; the first try is in {name}_try1.log",
                      file=sys.stderr)
            return text
        if attempt == 1:
            log_path.rename(name + "_try1.log")
    raise measure.MeasureError(f"ngspice failed in {name}.sp, or needed its transient fallback, with and without "
                               f"node shunts, see {name}.log")


def sweep(code, name="sweep"):
    """VREF at 27 C and from -40 to 125 C at one code, for each range."""
    run(name, f"code {code} over temperature", SWEEP.format(code=code).replace("sweep_", f"{name}_"))
    result = {}
    for label in TARGET:
        _, at_27 = measure.read_table(f"{name}_{label}_27.txt", ["vref"])
        temp, columns = measure.read_table(f"{name}_{label}.txt", ["vref"])
        result[label] = (float(at_27["vref"][0]), temp, columns["vref"])
    return result


def read_codes(last=CODES - 1):
    """VREF at every code from 0 to last at 27 C, 1.2 V range, in code order."""
    run("codes", f"codes 0 to {last} at 27 C", READ_CODES.format(last=last, pins=" ".join(TRIM_PINS)),
        pins="pins_walk.inc")
    steps, columns = measure.read_table("codes.txt", ["vref"] + [f"trim{bit}" for bit in range(7)])
    if len(steps) != last + 1 or np.any(np.floor(steps) != np.arange(last + 1)):
        raise measure.MeasureError(f"read {len(steps)} of {last + 1} codes")
    vddd = float(os.environ["SIGNOFF_VDDD"])
    pins = np.array([columns[f"trim{bit}"] for bit in range(7)])
    codes = measure.walk_codes(last + 1)
    measure.check_pin_codes(pins, vddd, codes)
    v_by_code = np.empty(last + 1)
    v_by_code[codes] = columns["vref"]
    return v_by_code


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))

    # read every code at 27 C
    v_by_code = read_codes()

    steps = np.diff(v_by_code) * 1e3
    backwards = int(np.sum(steps <= 0))
    print(f"step_max_mv = {np.max(np.abs(steps)):.4f}")
    print(f"nonpositive_steps = {backwards}")
    try:
        measure.trim_steps_mv(v_by_code)
    except measure.TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
    print(f"cover_mv = {measure.cover_mv(v_by_code, TARGET['1v2']):.4f}")

    # the tester's choice from its own 27 C readings
    code = measure.choose_code(v_by_code, TARGET["1v2"])
    split = measure.split_error(v_by_code[64], v_by_code[code], TARGET["1v2"])
    print(f"code = {code}")
    print(f"untrimmed_mv = {split.untrimmed_mv:.4f}")
    print(f"trim_removes_mv = {split.removed_mv:.4f}")
    print(f"quantisation_mv = {split.residual_mv:.4f}")

    swept = sweep(code)
    for label in ("1v2", "0v6"):
        at_27, temp, vref = swept[label]
        # the same sample and code in a fresh run must read the same at 27 C
        if label == "1v2" and abs(at_27 - v_by_code[code]) > 20e-6:
            raise measure.MeasureError(f"code {code} reads {at_27} V in the sweep run, {v_by_code[code]} V before")
        error = measure.worst_error_pct(vref, TARGET[label])
        drift = measure.box_drift_ppm(temp, vref, TARGET[label])
        print(f"err_{label}_pct = {error:.4f}")
        # what the trim leaves: the trimmed error, worst over -40 to 125 C
        print(f"trim_leaves_{label}_mv = {error * TARGET[label] * 10:.4f}")
        print(f"drift_{label}_ppm = {drift:.3f}")
        print(f"vref_27_{label} = {at_27:.6f}")

    return 0


if __name__ == "__main__":
    command.entry(main, "trim")

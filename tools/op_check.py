#!/usr/bin/env python3
"""VREF at single trim codes, each a separate operating point at reltol 1e-6, for one sample's header
and cells; optionally held against the readings of a trim bench's walk."""

import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model"), str(ROOT / "tools")]
import measure  # noqa: E402
import trim  # noqa: E402

# codes 79 to 83 and both sides of every thermometer boundary
CODES = sorted({79, 80, 81, 82, 83} | {16 * k + side for k in range(1, 8) for side in (-1, 0)})

DECK = """\
Baitrim separate operating points at single codes
.include {header}
.include {netlist}
.include {root}/spice/baitrim.spice
.include {root}/benches/pins_code.inc
{nodesets}
.temp 27
.options klu
.options reltol=1e-6
Vvdda VDDA 0 {{vdd}}
Xdut VDDA VDDD 0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 RANGE LOAD RST_N VREF baitrim
.control
set numdgt=12
{control}
.endc
.end
"""

ONE = """\
alter vcode dc = {code}.5
op
print v(vref) > {out}/op_{code}.txt
"""


def read_op(path):
    text = pathlib.Path(path).read_text()
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] == "v(vref)":
            return measure._number(words[1], str(path))
    raise measure.MeasureError(f"{path} prints no v(vref)")


def run(header, netlist, out, codes):
    out.mkdir(parents=True, exist_ok=True)
    control = "".join(ONE.format(code=code, out=out.resolve()) for code in codes)
    deck = out / "op_check.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, root=ROOT, control=control,
                                nodesets=trim.start_nodesets()))
    log = out / "op_check.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode or "Transient op started" in text:
        raise measure.MeasureError(f"{deck} failed or fell back to a transient operating point, see {log}")
    return {code: read_op(out / f"op_{code}.txt") for code in codes}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--walk", help="a trim run's walk.raw to compare with")
    args = parser.parse_args()
    try:
        values = run(args.header, args.netlist, args.out, CODES)
        walk = None
        if args.walk:
            table = measure.read_raw_points(args.walk)
            walked = np.empty(trim.CODES)
            walked[measure.walk_codes(trim.CODES)] = table["v(vref)"][:trim.CODES]
            walk = walked
    except (measure.MeasureError, OSError) as error:
        print(f"op_check: {error}", file=sys.stderr)
        return 1
    for code in CODES:
        line = f"code {code:3d}  vref {values[code]:.9f} V"
        if walk is not None:
            line += f"  walk - op {(walk[code] - values[code]) * 1e6:+9.3f} uV"
        print(line)
    steps = [(code, (values[code + 1] - values[code]) * 1e3) for code in CODES if code + 1 in values]
    for code, step in steps:
        print(f"step {code:3d} to {code + 1:3d}  {step:.4f} mV")
    return 0


if __name__ == "__main__":
    os.environ.setdefault("SIGNOFF_VDD", "3.3")
    sys.exit(main())

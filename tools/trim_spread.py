#!/usr/bin/env python3
"""Spread of the untrimmed error, the chosen code and the trimmed accuracy over the trim bench's samples.

Reads the command.log of every sample folder of one `signoff sim ... trim --samples N` run and
writes doc/trim_spread.rst.
"""

import argparse
import pathlib
import re
import sys

import numpy as np

FIGURES = [
    ("untrimmed_mv", "untrimmed error at code 64, 27 C, 1.2 V range", "mV"),
    ("code", "chosen code", ""),
    ("trim_removes_mv", "part that the trim removes", "mV"),
    ("quantisation_mv", "quantisation at 27 C", "mV"),
    ("err_1v2_pct", "trimmed error, worst over -40 to 125 C, 1.2 V range", "%"),
    ("err_0v6_pct", "trimmed error, worst over -40 to 125 C, 0.6 V range", "%"),
    ("drift_1v2_ppm", "drift after trim, 1.2 V range", "ppm/C"),
    ("drift_0v6_ppm", "drift after trim, 0.6 V range", "ppm/C"),
    ("step_max_mv", "largest trim step", "mV"),
    ("cover_mv", "reach of the ladder beyond the untrimmed error", "mV"),
]

LINE = re.compile(r"^(\w+) = (\S+)$")


class SpreadError(Exception):
    pass


def read_sample(log):
    figures = {}
    for line in pathlib.Path(log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpreadError(f"{log}: '{line.strip()}' is not a number") from None
    missing = [name for name, _, _ in FIGURES if name not in figures]
    if missing:
        raise SpreadError(f"{log}: no {', '.join(missing)}")
    return figures


def spread(samples):
    """Mean, sigma (n - 1), least and greatest of each figure."""
    if len(samples) < 2:
        raise SpreadError(f"a spread needs at least two samples, got {len(samples)}")
    rows = []
    for name, about, unit in FIGURES:
        values = np.array([sample[name] for sample in samples])
        rows.append((about, unit, values.mean(), values.std(ddof=1), values.min(), values.max()))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path, help="the trim bench's folder of a signoff sim run (spec/trim)")
    parser.add_argument("--run", required=True, help="the command that made the run, for the document")
    parser.add_argument("--netlist", required=True, help="what was simulated, for the document")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/trim_spread.rst"))
    args = parser.parse_args()
    logs = sorted(args.folder.glob("*_sample_*/command.log"), key=lambda p: int(p.parent.name.rsplit("_", 1)[1]))
    try:
        samples = [read_sample(log) for log in logs]
        rows = spread(samples)
    except (SpreadError, OSError) as error:
        print(f"trim_spread: {error}", file=sys.stderr)
        return 1
    lines = ["Trim over mismatch samples", "==========================", "",
             f"Written by ``tools/trim_spread.py`` from {len(samples)} mismatch samples of ``{args.run}``;",
             f"do not edit it by hand. Netlist: {args.netlist}. Each sample is trimmed at the code that its own 27 C readings",
             "pick, then swept from -40 to 125 C on both ranges.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Unit", "     - Mean", "     - Sigma", "     - Least", "     - Greatest"]
    for about, unit, mean, sigma, least, greatest in rows:
        lines += [f"   * - {about}", f"     - {unit}", f"     - {mean:.4g}", f"     - {sigma:.3g}",
                  f"     - {least:.4g}", f"     - {greatest:.4g}"]
    args.out.write_text("\n".join(lines) + "\n")
    print(f"trim_spread: {len(samples)} samples written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Parts trimmed at the ends of the code range, over temperature on both ranges."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import command  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from trim import model  # noqa: E402

ENDS = (0, trim.CODES - 1)


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", "."))
    errors = {label: [] for label in trim.TARGET}
    drifts = {label: [] for label in trim.TARGET}

    # A part that needs code 0 or 127 carries a PTAT error that the code cancels at 27 C, where the
    # tester brings it to its aim. We take that error out of the nominal part read at the end code,
    # in proportion to absolute temperature, and what is left over temperature is the ladder's and
    # the switches' own TC at that code.
    for code in ENDS:
        swept = trim.sweep(code, name=f"code{code}")
        at_27, temp, vref = swept["1v2"]
        error_27 = at_27 - model.AIM_1V2
        print(f"vref_code{code}_27 = {at_27:.6f}")
        for label in ("1v2", "0v6"):
            at_27_range, temp, vref = swept[label]
            share = at_27_range / at_27
            trimmed = measure.remove_ptat(temp, vref, error_27 * share)
            error = measure.worst_error_pct(trimmed, trim.TARGET[label])
            drift = measure.box_drift_ppm(temp, trimmed, trim.TARGET[label])
            print(f"err_code{code}_{label}_pct = {error:.4f}")
            print(f"drift_code{code}_{label}_ppm = {drift:.3f}")
            errors[label].append(error)
            drifts[label].append(drift)

    for label in trim.TARGET:
        print(f"err_{label}_pct = {max(errors[label], key=abs):.4f}")
        print(f"drift_{label}_ppm = {max(drifts[label]):.3f}")
    return 0


if __name__ == "__main__":
    command.entry(main, "trim_ends")

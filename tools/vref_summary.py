#!/usr/bin/env python3
"""VREF on both ranges from a run of the function bench, in one line for `make sim`."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

TARGET = {"1v2": 1.2, "0v6": 0.6}


def summary(text):
    figures = measure.read_figures(text, ["vref_reset_v", "vref_1v2_v", "vref_0v6_v"])
    parts = []
    for label, target in TARGET.items():
        value = figures[f"vref_{label}_v"]
        parts.append(f"{value:.4f} V on the {target:.1f} V range ({(value / target - 1) * 100:+.3f} %)")
    return (f"VREF at code 64: {parts[0]}, {parts[1]}; "
            f"{figures['vref_reset_v']:.4f} V after reset")


def main(argv):
    if len(argv) != 2:
        print("usage: vref_summary.py RUN_LOG", file=sys.stderr)
        return 2
    try:
        print(summary(pathlib.Path(argv[1]).read_text()))
    except (OSError, measure.MeasureError) as error:
        print(f"vref_summary: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

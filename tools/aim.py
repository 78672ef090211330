#!/usr/bin/env python3
"""The tester's 27 C aim that centres the nominal part's trimmed box, from nominal trim runs.

Reads the trim bench's sweeps of the nominal circuit (`signoff sim signoff/baitrim.toml trim --corner
CORNER --samples 0`) and prints, for each run, the trimmed curve's box against its own 27 C reading and
the box against the target with the aim that the first run gives.
"""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import baitrim_model as model  # noqa: E402
import measure  # noqa: E402


def curve(folder, label, name="sweep"):
    """VREF at 27 C and from -40 to 125 C of one range in a trim run's folder."""
    columns = ["vref", "sel"] if label == "1v2" else ["vref", "sel", "vbg"]
    _, at_27 = measure.read_table(folder / f"{name}_{label}_27.txt", columns)
    halves = [measure.read_table(folder / f"{name}_{label}_{half}.txt", ["vref", "sel"]) for half in ("down", "up")]
    (down_temp, down), (up_temp, up) = halves
    temp = np.concatenate((down_temp[::-1], up_temp[1:]))
    vref = np.concatenate((down["vref"][::-1], up["vref"][1:]))
    return float(at_27["vref"][0]), temp, vref


def box_centre(at_27, vref):
    """Centre of the box of VREF over temperature, against the 27 C reading."""
    return (float(np.max(vref)) + float(np.min(vref))) / 2 - at_27


def aim_for(folder):
    """The 27 C reading on the 1.2 V range that puts the nominal curve's box centre on 1.200 V, with the
    trim's move taken as a constant."""
    at_27, _, vref = curve(folder, "1v2")
    return model.TARGET["1v2"] - box_centre(at_27, vref)


def aim_for_ptat(folder):
    """The same with the trim's move taken in proportion to absolute temperature, as a change of R_PTAT
    moves VREF."""
    at_27, temp, vref = curve(folder, "1v2")
    shape = model.kelvin(temp) / model.kelvin(model.T_TRIM)
    low, high = -0.01, 0.01
    for _ in range(60):
        shift = (low + high) / 2
        moved = vref + shift * shape
        low, high = (shift, high) if (np.max(moved) + np.min(moved)) / 2 < model.TARGET["1v2"] else (low, shift)
    return at_27 + (low + high) / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", type=pathlib.Path, nargs="+",
                        help="nominal trim run folders (spec/trim/CORNER); the first sets the aim")
    args = parser.parse_args()
    try:
        aim = aim_for(args.folders[0])
        print(f"aim_v = {aim:.6f}")
        print(f"aim_ptat_v = {aim_for_ptat(args.folders[0]):.6f}")
        for folder in args.folders:
            at_27, _, vref_1v2 = curve(folder, "1v2")
            shift = aim - at_27
            for label, target in model.TARGET.items():
                at_range, _, vref = curve(folder, label)
                # a continuous trim to the aim on the 1.2 V range moves the 0.6 V range in proportion
                moved = vref + shift * at_range / at_27
                low, high = (float(np.min(moved)) - target) * 1e3, (float(np.max(moved)) - target) * 1e3
                print(f"{folder.name} {label}: box centre {box_centre(at_range, vref) * 1e3:+.3f} mV from 27 C; "
                      f"trimmed to the aim, {low:+.3f} to {high:+.3f} mV about the target")
    except (measure.MeasureError, OSError, IndexError) as error:
        print(f"aim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

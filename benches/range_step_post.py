"""Excursion and settling of VREF after a range change."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import command  # noqa: E402
import measure  # noqa: E402


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    figures, time, vref = measure.read_run(run, "range_step.txt", ("step_s", "before_v", "after_v"))
    excursion, settle, final = measure.range_step(
        time, vref, figures["step_s"], figures["before_v"], figures["after_v"])
    print(f"final_v = {final:.6f}")
    print(f"excursion_pct = {excursion:.4f}")
    print(f"settle_us = {settle * 1e6:.3f}")
    return 0


command.entry(main, "range_step_post")

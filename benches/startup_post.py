"""Start-up time counted from the moment the VDDA ramp reaches 3.0 V."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import command  # noqa: E402
import measure  # noqa: E402


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    figures, time, vref = measure.read_run(run, "startup.txt", ("ramp_s", "ramp_v", "target_v"))
    t_3v0 = measure.ramp_reaches(0.0, figures["ramp_s"], 0.0, figures["ramp_v"], 3.0)
    final, settle = measure.settle_to_final(time, vref, t_3v0)
    print(f"vref_final_v = {final:.6f}")
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"err_pct = {abs(final - figures['target_v']) / figures['target_v'] * 100:.4f}")
    return 0


command.entry(main, "startup_post")

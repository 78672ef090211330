"""Start-up time counted from the moment the VDDA ramp reaches 3.0 V."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
try:
    figures, time, vref = measure.read_run(run, "startup.txt", ("ramp_s", "ramp_v"))
    t_3v0 = measure.ramp_reaches(0.0, figures["ramp_s"], 0.0, figures["ramp_v"], 3.0)
    final, settle = measure.settle_to_final(time, vref, t_3v0)
except (measure.MeasureError, OSError) as error:
    print(f"startup_post: {error}", file=sys.stderr)
    sys.exit(1)
print(f"vref_final_v = {final:.6f}")
print(f"settle_us = {settle * 1e6:.3f}")

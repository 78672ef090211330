"""Settle time, final error and peak of one supply sequence."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
try:
    figures, time, vref = measure.read_run(run, "sequence.txt", ("event_s", "expect_v"))
    expect = figures["expect_v"]
    final, settle = measure.settle_to_final(time, vref, figures["event_s"])
except (measure.MeasureError, OSError) as error:
    print(f"sequence_post: {error}", file=sys.stderr)
    sys.exit(1)
print(f"settle_us = {settle * 1e6:.3f}")
print(f"err_pct = {abs(final - expect) / expect * 100:.4f}")
after = vref[time >= figures["event_s"]]
if after.size == 0:
    print("sequence_post: the run ends before its event", file=sys.stderr)
    sys.exit(1)
# overshoot above the final value once the event has happened; the final sample is in the set,
# so the figure is never negative
print(f"peak_pct = {(float(after.max()) - final) / final * 100:.4f}")

"""Settle time, final error and peak of one supply sequence."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import command  # noqa: E402
import measure  # noqa: E402

LINES = ["sel"] + [f"g{k}" for k in range(11)]


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    figures, time, vref = measure.read_run(run, "sequence.txt",
                                           ("event_s", "expect_v", "vdda_end_v") + tuple(f"{line}_end_v" for line in LINES))
    expect = figures["expect_v"]
    final, settle = measure.settle_to_final(time, vref, figures["event_s"])

    # code 64 after every event: G0 to G3 low (segments in), G4 to G10 at VDDA (shorted);
    # SEL at VDDA on the 0.6 V range
    expect_high = {f"g{k}": k >= 4 for k in range(11)}
    expect_high["sel"] = expect < 1.0
    levels = {line: figures[f"{line}_end_v"] for line in LINES}
    wrong = measure.wrong_levels(levels, expect_high, figures["vdda_end_v"])

    after = vref[time >= figures["event_s"]]
    if after.size == 0:
        raise measure.MeasureError("the run ends before its event")

    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"wrong_lines = {len(wrong)}")
    if wrong:
        print(f"sequence_post: not at their level: {', '.join(wrong)}", file=sys.stderr)
    print(f"err_pct = {abs(final - expect) / expect * 100:.4f}")
    # overshoot above the final value once the event has happened; the final sample is in the set,
    # so the figure is never negative
    print(f"peak_pct = {(float(after.max()) - final) / final * 100:.4f}")
    return 0


command.entry(main, "sequence_post")

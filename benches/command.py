"""What the project's command benches (trim, ls_stress) share, one ngspice run, and the entry that
they and the post scripts (startup, sequence, range_step) share."""

import pathlib
import re
import subprocess
import sys

import measure

_FAILED = re.compile(r"^Error|simulation\(s\) aborted|Timestep too small", re.M | re.I)
FALLBACK = "Transient op started"


def ngspice(deck, log):
    """Run ngspice in batch on deck, its output in log. Returns True and the log's text, or False."""
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT)
    text = pathlib.Path(log).read_text()
    return not (result.returncode or _FAILED.search(text)), text


def check_operating_point(text, deck):
    """Fail a run whose operating point only ngspice's transient fallback found."""
    if FALLBACK in text:
        raise measure.MeasureError(f"{deck} found its operating point only by the transient fallback")


def entry(main, name):
    """Run a bench's main; a measurement that can't be made, a missing key or file exits 1."""
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)

"""Run a bench's post script on a run folder made up in a test."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(script, folder, figures, table, rows):
    """Write run.log with figures and the wrdata table, then run benches/SCRIPT in folder."""
    folder = Path(folder)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    if rows is not None:
        (folder / table).write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in rows))
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=env, capture_output=True, text=True)


def figure(result, name):
    """The number printed as `name = number`."""
    for line in result.stdout.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in {result.stdout!r}")

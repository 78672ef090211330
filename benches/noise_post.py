"""Count the rppd parts of a .noise run and those that made no noise."""

import os
import pathlib
import re
import sys

log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
text = log.read_text() if log.exists() else ""
body_noise = re.compile(r"^onoise_total_(n\.\S+)_body thermal noise = (\S+)", re.M)
parts = {name: float(value) for name, value in body_noise.findall(text)}
if not parts:
    print(f"noise_post: no rppd noise lines in {log}", file=sys.stderr)
    sys.exit(1)
silent = [name for name, value in parts.items() if not value > 0.0]
print(f"rppd_parts = {len(parts)}")
print(f"rppd_silent = {len(silent)}")
for name in silent[:10]:
    print(f"noise_post: {name} made no thermal noise", file=sys.stderr)

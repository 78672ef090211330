#!/usr/bin/env python3
"""Run each block bench at the crossings of the specification's ranges and write doc/crossings.rst."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the three corners of sign-off first, for reference, then the crossings that they miss
CORNERS = ["typical", "slow_cold", "fast_hot",
           "ss_hot_3v0", "ff_cold_3v6", "ff_hot_3v0", "ss_cold_3v6",
           "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot",
           "sf_cold", "sf_hot", "fs_cold", "fs_hot"]

CORNER_TEXT = {
    "typical": "tt, 3.3 V, 27 C",
    "slow_cold": "ss, passives wcs, 3.0 V, -40 C",
    "fast_hot": "ff, passives bcs, 3.6 V, 125 C",
    "ss_hot_3v0": "ss, passives wcs, 3.0 V, 125 C",
    "ff_cold_3v6": "ff, passives bcs, 3.6 V, -40 C",
    "ff_hot_3v0": "ff, passives bcs, 3.0 V, 125 C",
    "ss_cold_3v6": "ss, passives wcs, 3.6 V, -40 C",
    "ss_bcs_cold": "ss, passives bcs, 3.0 V, -40 C",
    "ss_bcs_hot": "ss, passives bcs, 3.0 V, 125 C",
    "ff_wcs_cold": "ff, passives wcs, 3.6 V, -40 C",
    "ff_wcs_hot": "ff, passives wcs, 3.6 V, 125 C",
    "sf_cold": "sf, 3.0 V, -40 C",
    "sf_hot": "sf, 3.0 V, 125 C",
    "fs_cold": "fs, 3.0 V, -40 C",
    "fs_hot": "fs, 3.0 V, 125 C",
}

# block bench, parameter overrides, the figures shown and what the bench is for
BENCHES = [
    ("core_dc", {}, ["vbg_v", "vce1_v", "vce2_v", "idd_ua", "vbg_drift_ppm"], "Brokaw core at code 64, DC and over temperature"),
    ("core_loop", {}, ["core_pm_deg", "core_ugf_hz", "core_dc_gain_db"], "Brokaw loop gain"),
    ("core_start", {"start": 0}, ["tsettle_us", "vbg_end"], "core start from a 1 us VDDA ramp"),
    ("core_start", {"start": 2}, ["tsettle_us", "vbg_end"], "core start with VBG high and the cascodes off"),
    ("trim_switch", {}, ["code64_lsb_cold", "code64_lsb_hot", "code0_lsb_cold", "code0_lsb_hot"],
     "closed ladder switches in LSB at -40 and 125 C"),
    ("ota_loop", {}, ["pm_deg", "dc_gain_db"], "buffer loop gain"),
    ("ota_noise", {}, ["vn_uv", "psrr_db"], "buffer noise and supply rejection"),
    ("ota_start", {}, ["settle_us", "overshoot_pct"], "buffer start-up"),
    ("ls_switch", {}, ["ls_rise_ns", "ls_fall_ns", "ls_rise_80_ns"], "level shifter switching"),
    ("vddd_detect", {}, ["release_v", "hysteresis_mv"], "VDDD detector"),
    ("ctrl_latch", {}, ["code_reset", "rng_reset", "code_load1"], "trim latches at transistor level"),
    ("top_noise", {}, ["vn_uv"], "whole circuit output noise, 1.2 V range (specification limit 60 uV)"),
    ("top_noise", {"code": 0}, ["vn_uv"], "whole circuit output noise at code 0, 1.2 V range"),
    ("top_noise", {"code": 127}, ["vn_uv"], "whole circuit output noise at code 127, 1.2 V range"),
]

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FALLBACK = "Transient op started"


class CrossingError(Exception):
    pass


def variant(bench, params):
    """The bench deck, or a copy under build/crossings with its .param lines set."""
    source = ROOT / "benches/blocks" / f"{bench}.sp"
    if not params:
        return source
    text = source.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            raise CrossingError(f"{source.name} has no single '.param {name}=' line")
    folder = ROOT / "build/crossings"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (bench + "".join(f"_{name}{value}" for name, value in params.items()) + ".sp")
    path.write_text(text)
    return path


def parse(stdout, wanted):
    """The wanted figures of one run; a missing or unreadable one is reported as such."""
    found = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in wanted:
        try:
            values[name] = f"{float(found[name]):.4g}"
        except KeyError:
            values[name] = "missing"
        except ValueError:
            values[name] = "unreadable"
    return values


def fell_back(log):
    """True when ngspice found the run's operating point only by its transient fallback, or left no log."""
    try:
        return FALLBACK in pathlib.Path(log).read_text()
    except OSError:
        return True


def run(deck, corner, wanted):
    result = subprocess.run([sys.executable, str(ROOT / "tools/blocksim"), str(deck), corner],
                            cwd=ROOT, capture_output=True, text=True)
    values = parse(result.stdout, wanted)
    # a figure read from a state that the transient fallback settled in is not a result
    log = ROOT / "build/blocks" / f"{pathlib.Path(deck).stem}.{corner}.0" / "run.log"
    failed = (result.returncode != 0 or any(v in ("missing", "unreadable") for v in values.values())
              or fell_back(log))
    return values, failed


def table(title, wanted, rows):
    lines = [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Corner")
    lines += [f"     - {name}" for name in wanted]
    for corner, (values, failed) in rows:
        lines.append(f"   * - {corner}{' (run failed)' if failed else ''}")
        lines += [f"     - {values[name]}" for name in wanted]
    return lines + [""]


def write(path, results):
    lines = ["Crossings", "=========", "",
             "Written by ``tools/crossings.py`` (``make crossings``), which runs every block bench of",
             "``benches/blocks`` below with ``tools/blocksim`` at each corner listed here, schematic",
             "netlists made by xschem from the schematics, nominal devices. Do not edit it by hand. A run that failed,",
             "printed no figure or found its operating point only by the transient fallback is marked, and its log",
             "is in ``build/blocks``.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Devices, supply, temperature"]
    for corner in CORNERS:
        lines += [f"   * - {corner}", f"     - {CORNER_TEXT[corner]}"]
    lines.append("")
    for (bench, params, wanted, about), rows in results:
        name = bench + "".join(f", {key} {value}" for key, value in params.items())
        lines += table(f"{name}: {about}", wanted, rows)
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc/crossings.rst")
    parser.add_argument("--bench", action="append", help="run only these block benches (the document then lists only them)")
    args = parser.parse_args()

    benches = [entry for entry in BENCHES if not args.bench or entry[0] in args.bench]
    if not benches:
        raise CrossingError(f"no block bench named {', '.join(args.bench)}")
    decks = [variant(bench, params) for bench, params, _, _ in benches]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [[pool.submit(run, deck, corner, entry[2]) for corner in CORNERS]
                   for deck, entry in zip(decks, benches)]
        results = [(entry, list(zip(CORNERS, [future.result() for future in row])))
                   for entry, row in zip(benches, futures)]
    write(args.out, results)
    failed = sum(failed for _, rows in results for _, (_, failed) in rows)
    print(f"crossings: {len(benches) * len(CORNERS)} runs, {failed} failed, written to {args.out}")
    # the document lists a failed run as such, and the command fails with it
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)

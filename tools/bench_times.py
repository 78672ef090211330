#!/usr/bin/env python3
"""Seconds that each bench's runs took in a sign-off run folder, from the files each run wrote.

A run's time is the span from the first file to the last file written in its folder
(build/signoff/NAME/spec/BENCH/RUN/). With at most one run a core, as signoff schedules them, this
is close to the run's CPU time; on a loaded machine it is an upper bound.
"""

import argparse
import pathlib
import sys


class TimesError(Exception):
    pass


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise TimesError(f"{folder} holds {len(times)} files, too few to time")
    return max(times) - min(times)


def bench_seconds(spec):
    """{bench: (runs, total seconds, longest run seconds)} for every bench folder under spec."""
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise TimesError(f"{bench} holds no run folder")
        found[bench.name] = (len(runs), sum(runs), max(runs))
    if not found:
        raise TimesError(f"{spec} holds no bench folder")
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=pathlib.Path, help="a sign-off run's spec folder, such as build/signoff/baitrim/spec")
    args = parser.parse_args()
    try:
        found = bench_seconds(args.spec)
    except (TimesError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<14} {'runs':>5} {'seconds':>9} {'longest':>8}")
    for name, (runs, total, longest) in sorted(found.items(), key=lambda item: -item[1][1]):
        print(f"{name:<14} {runs:>5} {total:>9.0f} {longest:>8.0f}")
    print(f"{'all':<14} {sum(r for r, _, _ in found.values()):>5} {sum(t for _, t, _ in found.values()):>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

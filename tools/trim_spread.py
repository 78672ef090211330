#!/usr/bin/env python3
"""The trimmed accuracy over the trim bench's mismatch samples, as single-trim references quote it.

Reads every sample folder of one `signoff sim ... trim --samples N` run (made by `make trim-spread`)
and writes doc/trim_spread.rst.
"""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import baitrim_model as model  # noqa: E402
import measure  # noqa: E402

TEMPS = np.arange(-40, 126, 5)
AIMS = {"": "centred aim", "_also": "aim at 1.200 V"}
LINE = re.compile(r"^(\w+) = (\S+)$")
BOOTSTRAP = 2000
BOOTSTRAP_SEED = 20261226


class SpreadError(Exception):
    pass


def read_figures(log):
    figures = {}
    for line in pathlib.Path(log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpreadError(f"{log}: '{line.strip()}' is not a number") from None
    return figures


def read_curve(folder, name, label):
    """VREF from -40 to 125 C of one sweep in a sample folder (the bench's two halves from 25 C)."""
    halves = []
    for half in ("down", "up"):
        path = folder / f"{name}_{label}_{half}.txt"
        try:
            temp, columns = measure.read_table(path, ["vref", "sel"])
        except measure.MeasureError as error:
            raise SpreadError(str(error)) from None
        halves.append((temp, columns["vref"]))
    (down_temp, down), (up_temp, up) = halves
    temp = np.concatenate((down_temp[::-1], up_temp[1:]))
    vref = np.concatenate((down[::-1], up[1:]))
    if temp.size != TEMPS.size or not np.allclose(temp, TEMPS):
        raise SpreadError(f"{folder}: the {name} {label} sweep ran at other temperatures")
    return vref


def read_part(folder, aims=AIMS):
    """One sample: its figures and, for each aim, its code and VREF(T) on both ranges."""
    figures = read_figures(folder / "command.log")
    part = {"seed": int(folder.name.rsplit("_", 1)[1]), "figures": figures, "curves": {}}
    for suffix in aims:
        key = "code" + suffix
        if key not in figures:
            raise SpreadError(f"{folder}: no {key}")
        part["curves"][suffix] = (int(figures[key]), {label: read_curve(folder, "sweep" + suffix, label)
                                                    for label in model.TARGET})
    return part


def band(errors):
    """Mean and 3 sigma (n - 1) of the error at each temperature, and the largest |mean| + 3 sigma."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[0] < 3:
        raise SpreadError(f"a band needs at least three parts, got {errors.shape[0] if errors.ndim == 2 else 0}")
    mean = errors.mean(axis=0)
    three_sigma = 3 * errors.std(axis=0, ddof=1)
    return mean, three_sigma, float(np.max(np.abs(mean) + three_sigma))


def interval(errors, level=0.90):
    """The sampling interval of the largest |mean| + 3 sigma, by resampling the parts."""
    errors = np.asarray(errors, dtype=float)
    rng = np.random.default_rng(BOOTSTRAP_SEED)
    picks = rng.integers(0, errors.shape[0], size=(BOOTSTRAP, errors.shape[0]))
    figures = np.array([band(errors[pick])[2] for pick in picks])
    return tuple(np.quantile(figures, [(1 - level) / 2, (1 + level) / 2]))


def summary(parts, suffix):
    """Each range's band, figure, interval, worst part and drift for one aim."""
    result = {}
    for label, target in model.TARGET.items():
        errors = np.array([part["curves"][suffix][1][label] - target for part in parts])
        mean, three_sigma, worst_band = band(errors)
        low, high = interval(errors)
        worst = int(np.argmax(np.max(np.abs(errors), axis=1)))
        worst_error = errors[worst][np.argmax(np.abs(errors[worst]))]
        drifts = np.array([measure.box_drift_ppm(TEMPS, part["curves"][suffix][1][label], target) for part in parts])
        result[label] = {
            "mean_mv": mean * 1e3, "three_sigma_mv": three_sigma * 1e3,
            "figure_pct": worst_band / target * 100, "interval_pct": (low / target * 100, high / target * 100),
            "worst_seed": parts[worst]["seed"], "worst_code": parts[worst]["curves"][suffix][0],
            "worst_pct": worst_error / target * 100, "drift_mean_ppm": float(drifts.mean()),
            "drift_max_ppm": float(drifts.max())}
    return result


def histogram(codes, width=8):
    counts = np.bincount(np.asarray(codes) // width, minlength=model.CODES // width)
    return [(k * width, k * width + width - 1, int(count)) for k, count in enumerate(counts) if count]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def page(parts, run, aim, missing=()):
    """doc/trim_spread.rst from the parts, naming the samples of the run that gave no result."""
    results = {suffix: summary(parts, suffix) for suffix in AIMS}
    n = len(parts)
    title = f"Trimmed accuracy over {n} parts"
    lines = [title, "=" * len(title), "",
             f"Written by ``tools/trim_spread.py`` from {n} mismatch samples of ``{run}``; do not edit it by hand.",
             "Each part is trimmed as the trim bench trims it: all 128 codes are read at 27 C on the 1.2 V",
             f"range, the tester takes the code nearest its aim ({aim * 1e3:.2f} mV with the centred aim, and",
             "1200.00 mV for comparison), and the part is swept from -40 to 125 C on both ranges at that code.",
             "bgr_core is simulated from its extraction with wire resistance, every other cell from its",
             "schematic. The parts differ only by mismatch at the typical corner: process, supply and",
             "temperature corners are not in this figure.", ""]
    if missing:
        lines += [f"{len(missing)} of the run's {n + len(missing)} samples gave no result and are left out (stopped or failed) "
                  f"(seeds {', '.join(str(seed) for seed in missing)}); their logs are in the run folder.", ""]
    lines += [
             "The figure is the one published single-trim references give: at each temperature the mean and",
             "three standard deviations of VREF minus its target over the parts, and the largest of",
             "\\|mean\\| + 3 sigma over temperature. Its 90 % interval comes from resampling the parts",
             f"({BOOTSTRAP} resamples, fixed seed).", "",
             "Summary", "-------", ""]
    rows = []
    for suffix, name in AIMS.items():
        for label in model.TARGET:
            result = results[suffix][label]
            low, high = result["interval_pct"]
            rows.append([name, f"{model.TARGET[label]:.3f} V", f"±{result['figure_pct']:.3f} %",
                         f"{low:.3f} to {high:.3f} %", f"{result['worst_pct']:+.3f} % (seed {result['worst_seed']}, "
                         f"code {result['worst_code']})",
                         f"{result['drift_mean_ppm']:.1f} / {result['drift_max_ppm']:.1f}"])
    lines += table(["Aim", "Range", "\\|mean\\| + 3 sigma", "90 % interval", "Worst part", "Drift mean / max (ppm/C)"],
                   rows)
    for suffix, name in AIMS.items():
        lines += [f"Error over temperature, {name}", "-" * len(f"Error over temperature, {name}"), ""]
        rows = []
        for k, temp in enumerate(TEMPS):
            row = [f"{temp:.0f}"]
            for label in model.TARGET:
                result = results[suffix][label]
                row += [f"{result['mean_mv'][k]:+.3f}", f"{result['three_sigma_mv'][k]:.3f}"]
            rows.append(row)
        lines += table(["T (C)", "mean 1.2 V (mV)", "3 sigma 1.2 V (mV)", "mean 0.6 V (mV)", "3 sigma 0.6 V (mV)"], rows)
    lines += ["Chosen codes, centred aim", "-------------------------", ""]
    lines += table(["Codes", "Parts"], [[f"{low} to {high}", str(count)]
                                        for low, high, count in histogram([part["curves"][""][0] for part in parts])])
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path, help="the trim bench's folder of a signoff sim run (spec/trim)")
    parser.add_argument("--run", required=True, help="the command that made the run, for the document")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc/trim_spread.rst")
    parser.add_argument("--partial", action="store_true", help="leave out samples that gave no result, and name them")
    args = parser.parse_args()
    folders = sorted(args.folder.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    try:
        if len(folders) < 3:
            raise SpreadError(f"{args.folder} holds {len(folders)} sample folders")
        parts, missing = [], []
        for folder in folders:
            # a sample whose bench stopped leaves no sweep of its last aim; its seed is named on the page
            if args.partial and not (folder / "sweep_also_0v6_up.txt").exists():
                missing.append(int(folder.name.rsplit("_", 1)[1]))
                continue
            parts.append(read_part(folder))
        text = page(parts, args.run, model.AIM_1V2, missing)
    except (SpreadError, measure.MeasureError, OSError) as error:
        print(f"trim_spread: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text + "\n")
    print(f"trim_spread: {len(parts)} parts written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

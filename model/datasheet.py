#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from the last sign-off run and the error model."""

import argparse
import csv
import importlib.util
import pathlib
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]
import baitrim_model as model  # noqa: E402
import measure  # noqa: E402

# the model bench's own fit, loaded by path because the folder model/ shares its name
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}

PINS = [
    ("VDDA", "supply", "3.0 to 3.6 V", "analog supply"),
    ("VDDD", "supply", "1.08 to 1.32 V", "logic supply of the trim latches and the level-shifter inputs"),
    ("VSS", "ground", "0 V", "common ground"),
    ("TRIM[6:0]", "input", "VDDD", "trim code, 0 to 127; a higher code gives a higher VREF"),
    ("RANGE", "input", "VDDD", "0 selects 1.200 V, 1 selects 0.600 V"),
    ("LOAD", "input", "VDDD", "latches follow TRIM and RANGE while high and hold while low"),
    ("RST_N", "input", "VDDD", "low forces code 64 on the 0.600 V range"),
    ("VREF", "output", "1.200 or 0.600 V", "buffered reference, 100 pF and 1 MOhm load"),
]

SOURCES = {
    "npn_q1": "npn Q1 array (area ratio)",
    "npn_q2": "npn Q2 array (area ratio, VBE2, Q3 share)",
    "npn_q3": "npn Q3 array (its share of R_PTAT)",
    "mirror_ratio": "PMOS mirror MP1 to MP2",
    "resistor_ratio": "R against R_PTAT",
    "resistor_tolerance": "R, local tolerance",
    "buffer_offset": "follower offset",
    "divider_ratio": "base divider",
    "range_ratio": "range divider (0.6 V only)",
    "resistor_tc": "rppd TC through VBE2",
    "switch_tc": "closed ladder switches' TC",
    "base_current": "npn base current in the divider",
    "end_tc": "rppd end TC (one unit length)",
}


class DatasheetError(Exception):
    pass


# what both the model and the spread bench print, from the same block fit
SHARED = {"q1_units", "q2_units", "q3_units", "vg0_v", "eta", "vbe_fit_residual_mv", "r_kohm", "r_ptat_64_kohm",
          "lsb_ohm", "time_blocks_s"}


def rows_of_spec():
    rows = []
    for path in ("signoff/baitrim.limits.toml", "signoff/baitrim.toml"):
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return rows


def read_values(run):
    path = run / "spec/values.csv"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run `signoff run signoff/baitrim.toml` first")
    values = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            try:
                values.setdefault(line["row"], []).append(
                    (line["where"], float(line["value"]), line["netlist"]))
            except (KeyError, ValueError) as error:
                raise DatasheetError(f"{path}: unreadable line {line}") from error
    return values


def figures(path):
    try:
        return measure.read_figures(path.read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def corner_of(where):
    for corner in CORNERS:
        if where.startswith(corner):
            return corner
    return where


def worst(row, entries):
    """The entry furthest into its limit's direction: largest for a max, smallest for a min, and for a
    window the one nearest either bound (0.867 in 0.8 to 1.25, -0.3 in -0.5 to 0.5)."""
    if "min" in row and "max" in row:
        return min(entries, key=lambda entry: min(entry[1] - row["min"], row["max"] - entry[1]))
    if "min" in row:
        return min(entries, key=lambda entry: entry[1])
    return max(entries, key=lambda entry: entry[1])


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"at least {row['min']:g} {unit}"
    return f"at most {row['max']:g} {unit}"


def source_text(row, netlists):
    bench_name = row["figure"].split(".")[0]
    if bench_name in ("model", "ladder"):
        return "model against the extracted core" if row["name"] == "model_agreement" else "model"
    if row["name"] == "model_sigma":
        return "model against 100 samples of the transistors"
    if bench_name == "logic":
        return "RTL and gate netlist (Icarus)"
    if bench_name == "flow":
        return "routed bgr_ctrl (OpenROAD)"
    # signoff calls a run schematic while any cell in it is, so the drawn core is named here
    if netlists <= {"schematic", "extracted"}:
        return "transistors, bgr_core extracted, other cells schematic"
    return "transistors, " + "/".join(sorted(netlists))


# Rows that the sign-off judges at typical alone, whose worst over the corners lies elsewhere: the
# worst column says so in words, since the run holds no figure beyond typical for them.
TYPICAL_ONLY_WORST = {
    "supply_current": "judged at typical alone; the VDDA current at fast_hot is above 120 uA",
}


def worst_text(row, entries):
    unit = row.get("unit", "")
    if row["name"] in TYPICAL_ONLY_WORST and all(corner_of(entry[0]) == "typical" for entry in entries):
        return TYPICAL_ONLY_WORST[row["name"]]
    where, value, _ = worst(row, entries)
    return f"{value:.4g} {unit} ({where})"


def removes_text(term):
    """The last column of the error split: 'no error' only where all four figures print as 0.000 mV,
    so a source that acts on the 0.6 V range alone reads 'no', and a sign of rounding noise changes nothing."""
    if term.trimmable:
        return "yes"
    figures = (term.untrimmed_mv, term.untrimmed_0v6_mv, term.left_mv, term.left_0v6_mv)
    return "no error" if all(abs(figure) < 0.0005 for figure in figures) else "no"


def spec_table(values):
    lines = ["| Row | What | Limit | Typical | Worst | Source |", "|---|---|---|---|---|---|"]
    for row in rows_of_spec():
        entries = values.get(row["name"])
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if not entries:
            lines.append(f"| {name} | {row.get('about', '')} | {limit_text(row)} | not in the run | | |")
            continue
        unit = row.get("unit", "")
        typical = [entry for entry in entries if corner_of(entry[0]) == "typical"]
        typical_text = f"{worst(row, typical)[1]:.4g} {unit}" if typical else "-"
        lines.append(f"| {name} | {row.get('about', '')} | {limit_text(row)} | {typical_text} | "
                     f"{worst_text(row, entries)} | {source_text(row, {entry[2] for entry in entries})} |")
    return "\n".join(lines)


def model_runs(run):
    """Per corner: the figures that the model and spread benches printed, and the model's parameters,
    fitted again from the model bench's block tables."""
    result = {}
    for corner in CORNERS:
        folder = run / "spec/model" / corner
        printed = figures(folder / "command.log")
        spread = figures(run / "spec/spread" / corner / "command.log")
        both = sorted(set(printed) & set(spread) - SHARED)
        if both:
            raise DatasheetError(f"the model and spread benches both print {', '.join(both)} at {corner}")
        temps, table = bench.read_blocks(folder)
        params, _ = bench.fit(temps, table)
        result[corner] = (printed | spread, params, folder)
    return result


def trim_sweep(folder, label):
    """VREF from -40 to 125 C of one range at the chosen code: the trim bench sweeps it in two halves
    from 25 C."""
    halves = [measure.read_table(folder / f"sweep_{label}_{half}.txt", ["vref", "sel"]) for half in ("down", "up")]
    (down_temp, down), (up_temp, up) = halves
    temps = np.concatenate((down_temp[::-1], up_temp[1:]))
    return temps, {"vref": np.concatenate((down["vref"][::-1], up["vref"][1:]))}


def trim_samples(run):
    """Every trim sample of the run: its corner, printed figures, VREF at code 64 at 27 C (the untrimmed
    reading, the only code the datasheet shows) and swept VREF."""
    samples = []
    for folder in sorted((run / "spec/trim").glob("*_sample_*")):
        printed = figures(folder / "command.log")
        if "untrimmed_mv" not in printed:
            raise DatasheetError(f"{folder / 'command.log'} prints no untrimmed_mv")
        codes = np.full(model.CODES, np.nan)
        codes[64] = model.TARGET["1v2"] + printed["untrimmed_mv"] * 1e-3
        sweeps = {label: trim_sweep(folder, label) for label in ("1v2", "0v6")}
        samples.append((corner_of(folder.name), printed, codes, sweeps))
    if not samples:
        raise DatasheetError(f"no trim samples under {run / 'spec/trim'}")
    return samples


def single_plot():
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(6, 3.4))


def finish(figure, axis, path, xlabel, ylabel, legend_size, both=False):
    """Labels, grid and legend of a one-axis plot, then the PNG."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3, which="both" if both else "major")
    axis.legend(fontsize=legend_size)
    save(figure, path)


def save(figure, path):
    import matplotlib.pyplot as plt
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_vref(models, samples, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), gridspec_kw={"width_ratios": [1, 2, 2]})

    # the tester reads the untrimmed sample at 27 C only, on the 1.2 V range
    spread = axes[0]
    for place, corner in enumerate(CORNERS):
        readings = [(codes[64] - 1.2) * 1e3 for sample_corner, _, codes, _ in samples if sample_corner == corner]
        spread.plot([place] * len(readings), readings, "x", color=COLOURS[corner], ms=4)
    spread.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
    spread.set_xlim(-0.5, len(CORNERS) - 0.5)
    spread.set_title("untrimmed samples, 1.2 V, 27 C", fontsize=8)
    spread.set_ylabel("VREF - target (mV)")
    spread.grid(alpha=0.3)

    for axis, label in zip(axes[1:], ("1v2", "0v6")):
        target = model.TARGET[label]
        for corner, _, _, sweeps in samples:
            temps, columns = sweeps[label]
            axis.plot(temps, (columns["vref"] - target) * 1e3, color=COLOURS[corner], lw=0.6, alpha=0.6)
        for corner, (printed, params, _) in models.items():
            untrimmed = model.vref(model.TEMPS, 64, params)[label]
            axis.plot(model.TEMPS, (untrimmed - target) * 1e3, color=COLOURS[corner], ls="--", lw=1.2,
                      label=f"{corner}, model, code 64")
        axis.set_title(f"{target:.1f} V: trimmed samples (solid), untrimmed model (dashed)", fontsize=8)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=6)
    save(figure, path)


def plot_split(terms, path):
    import matplotlib.pyplot as plt
    names = [SOURCES[term.source] for term in terms]
    removed = [max(abs(term.untrimmed_mv), abs(term.untrimmed_0v6_mv)) for term in terms]
    left = [max(abs(term.left_mv), abs(term.left_0v6_mv)) for term in terms]
    figure, axis = plt.subplots(figsize=(8, 3.8))
    places = np.arange(len(terms))
    axis.barh(places + 0.2, removed, height=0.4, color="tab:gray", label="at 27 C before trim")
    axis.barh(places - 0.2, left, height=0.4, color="tab:red", label="left after trim, worst of -40 to 125 C")
    axis.set_yticks(places, names, fontsize=7)
    axis.set_xscale("symlog", linthresh=0.01)
    axis.set_xlabel("mV, worse range (random sources: one sigma)")
    axis.legend(fontsize=7, loc="lower right")
    axis.invert_yaxis()
    figure.tight_layout()
    figure.subplots_adjust(left=0.36)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_noise(run, models, path):
    figure, axis = single_plot()
    for corner in CORNERS:
        frequency, columns = measure.read_table(run / "spec/noise" / corner / "noise_density.txt",
                                                ["onoise_spectrum"])
        axis.loglog(frequency, columns["onoise_spectrum"] * 1e9, color=COLOURS[corner], label=f"{corner}, transistors")
    printed, params, folder = models["typical"]
    frequency, mirror = measure.read_table(folder / "noise_mirror.txt", ["onoise_spectrum"])
    _, follower = measure.read_table(folder / "noise_follower.txt", ["onoise_spectrum"])
    densities = model.noise_densities(params, model.T_TRIM, frequency, mirror["onoise_spectrum"] ** 2,
                                      follower["onoise_spectrum"] ** 2, int(printed["code_model"]))
    total = np.sqrt(sum(densities.values()))
    axis.loglog(frequency, total * 1e9, color="black", ls="--", label="typical, model")
    finish(figure, axis, path, "frequency (Hz)", "output noise (nV/rtHz)", 7, both=True)


def plot_psrr(run, path):
    figure, axis = single_plot()
    for corner in CORNERS:
        for label, style in (("1v2", "-"), ("0v6", ":")):
            frequency, columns = measure.read_table(run / "spec/psrr" / corner / f"psrr_{label}.txt",
                                                    ["vdb(vref)"])
            axis.semilogx(frequency, -columns["vdb(vref)"], color=COLOURS[corner], ls=style,
                          label=f"{corner}, {label.replace('v', '.')} V range")
    axis.axhline(40, color="gray", lw=0.8)
    finish(figure, axis, path, "frequency (Hz)", "PSRR (dB)", 6, both=True)


def plot_startup(run, path):
    figure, axis = single_plot()
    found = 0
    for corner in CORNERS:
        for folder in sorted((run / "spec/startup").glob(f"{corner}*")):
            if not folder.name.endswith("tramp_1e-05"):
                continue
            time, columns = measure.read_table(folder / "startup.txt", ["vref"])
            axis.plot(time * 1e6, columns["vref"], color=COLOURS[corner], lw=0.9,
                      ls="-" if "range_sel_0" in folder.name else ":", label=folder.name)
            found += 1
    if not found:
        raise DatasheetError(f"no start-up runs with a 10 us ramp under {run / 'spec/startup'}")
    axis.set_xlim(0, 60)
    finish(figure, axis, path, "time (us)", "VREF (V)", 5)


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "an unknown revision"


def write(run, out, run_revision):
    values = read_values(run)
    models = model_runs(run)
    samples = trim_samples(run)
    typical_printed, typical_params, _ = models["typical"]
    terms = model.split(typical_params, {name: abs(typical_printed[f"{name}_sigma"]) for name in model.RANDOM})
    terms = [term for term in terms if term.source != "end_tc"] + [term for term in terms if term.source == "end_tc"]

    out.mkdir(parents=True, exist_ok=True)
    plot_vref(models, samples, out / "datasheet_vref.png")
    plot_split(terms, out / "datasheet_split.png")
    plot_noise(run, models, out / "datasheet_noise.png")
    plot_psrr(run, out / "datasheet_psrr.png")
    plot_startup(run, out / "datasheet_startup.png")

    text = [
        "*Written by `make datasheet` (model/datasheet.py) from the values of the last "
        "`signoff run signoff/baitrim.toml` (build/signoff/baitrim/spec/values.csv), its run folders and "
        f"the error model; the run was made on revision {run_revision}. Edit the writer, not this file.*",
        "",
        "# Baitrim",
        "",
        "Baitrim is a buffered Brokaw bandgap reference in IHP SG13G2 for the analog rails of a processor "
        "die. It runs from 3.0 to 3.6 V on sg13_hv devices from -40 to 125 C and gives 1.200 V or 0.600 V "
        "at VREF, chosen by the RANGE pin. One 7-bit trim of the PTAT resistor at 27 C takes out the "
        "error of every PTAT source, and a first-order model of the cell says which sources it leaves.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Level | Function |",
        "|---|---|---|---|",
    ]
    text += [f"| {pin} | {direction} | {level} | {function} |" for pin, direction, level, function in PINS]
    text += [
        "",
        "## Specification",
        "",
        "Every row of the sign-off configuration, with its typical and worst figure over the typical, "
        "slow_cold and fast_hot corners of the last `signoff run signoff/baitrim.toml`. Rows with mismatch "
        "samples give their worst sample. Transistor rows simulate bgr_core from its extracted layout and "
        "every other cell from its schematic.",
        "",
        spec_table(values),
        "",
        "## Trim procedure",
        "",
        "The tester trims each part once, at 27 C, on the 1.2 V range (RANGE low). With LOAD high it "
        "steps TRIM through all 128 codes and reads VREF at each, then takes the code whose reading is "
        f"nearest {model.AIM_1V2 * 1e3:.2f} mV and leaves LOAD low to hold it. That aim, not 1.200 V, "
        "centres the box of the nominal part's trimmed VREF over -40 to 125 C, because the trimmed curve "
        "peaks near 27 C (doc/trim.rst); the 0.6 V range follows at half the offset. The latches hold "
        "the code only while VDDD is up: after a loss of VDDD or a reset through RST_N the macro runs at "
        "the reset pattern (code 64 on the 0.600 V range), and the code must be loaded again.",
        "",
        "## Trimmed accuracy: what the trim removes and what it leaves",
        "",
        "The model traces each source through the Brokaw cell (Gupta and Rincón-Mora, \"Predicting the "
        "effects of error sources in bandgap reference circuits\", Sections 3 and 4). A random source "
        "is taken at one sigma of its own spread, from block mismatch runs at 27 C inside the spread bench "
        "at typical (300 npn units at each density, 40 copies of the other blocks, on a seed far from "
        "the samples'); a systematic source is taken at its own size. The trim is modelled as a continuous "
        "change of R_PTAT at 27 C, so the quantisation of the ladder is left out here.",
        "",
        "| Source | Before trim, 1.2 V (mV) | Before trim, 0.6 V (mV) | Left, 1.2 V (mV) | Left, 0.6 V (mV) | Trim removes it |",
        "|---|---|---|---|---|---|",
    ]
    for term in terms:
        removes = removes_text(term)
        text.append(f"| {SOURCES[term.source]} | {term.untrimmed_mv:.3f} | {term.untrimmed_0v6_mv:.3f} | "
                    f"{term.left_mv:.3f} | {term.left_0v6_mv:.3f} | {removes} |")

    text += ["", "The model's prediction beside the trim bench's own samples (each trimmed at the code that "
             "its own 27 C readings pick):", "",
             "| Corner | Untrimmed sigma, model (mV) | Untrimmed sigma, samples (mV) | Trimmed error, model nominal (%) "
             "| Left sigma, model (mV) | Trimmed error, samples, worst (%) | Samples |",
             "|---|---|---|---|---|---|---|"]
    beyond = []
    for corner in CORNERS:
        printed = models[corner][0]
        mine = [(p, codes) for c, p, codes, _ in samples if c == corner]
        untrimmed = [(codes[64] - 1.2) * 1e3 for _, codes in mine]
        errors = [p["err_1v2_pct"] for p, _ in mine]
        spread = f"{np.std(untrimmed, ddof=1):.2f}" if len(untrimmed) > 1 else "-"
        worst_error = f"{max(errors, key=abs):.3f}" if errors else "-"
        if errors:
            beyond.append(abs(max(errors, key=abs)) - abs(printed["err_1v2_model_pct"]))
        text.append(f"| {corner} | {printed['untrimmed_sigma_mv']:.2f} | {spread} | "
                    f"{printed['err_1v2_model_pct']:.3f} | {printed['left_sigma_mv']:.3f} | {worst_error} | {len(mine)} |")

    text += ["", "A sigma from n samples is itself uncertain by about 1/sqrt(2(n - 1)) of its value: 24 % "
             "for the 10 trim samples at a corner. The spread of the untrimmed error comes almost all from "
             "the three npn arrays, whose kit mismatch gives each npn13G2 instance about 10 % of saturation "
             "current whatever its size.", "",
             "## Spread and reach of the trim", "",
             "The spread bench draws 100 samples of the whole circuit at code 64 and 27 C on seeds far "
             "from 1, the same draws at every corner, and reads code 0 and code 127 on the nominal circuit. "
             "The reach is how far the end codes move VREF from its target, in mV and in sigma of that spread; "
             "the fraction outside is the model's normal tail beyond the reach on both sides.", "",
             "| Corner | Sigma, 1.2 V (mV, 90 % interval) | Sigma, 0.6 V (mV) | Model sigma, 1.2 V (mV) "
             "| Below, 1.2 V (mV / sigma) | Above, 1.2 V (mV / sigma) | Smallest side, both ranges (sigma) "
             "| Outside, model (%) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        printed = models[corner][0]
        text.append(
            f"| {corner} | {printed['spread_sigma_1v2_mv']:.2f} ({printed['spread_sigma_1v2_low_mv']:.2f} to "
            f"{printed['spread_sigma_1v2_high_mv']:.2f}) | {printed['spread_sigma_0v6_mv']:.2f} | "
            f"{printed['untrimmed_sigma_mv']:.2f} | {printed['reach_below_1v2_mv']:.1f} / "
            f"{printed['reach_below_1v2_sigma']:.2f} | {printed['reach_above_1v2_mv']:.1f} / "
            f"{printed['reach_above_1v2_sigma']:.2f} | {printed['trim_reach']:.2f} | "
            f"{printed['outside_model_pct']:.1e} |")
    text += ["", "Q1 runs at about 66 nA a unit, where its VBE lies below the range that the kit's npn13G2 "
             "model card gives as valid, so the model's VBE there is an extrapolation of the kit's."]
    if beyond:
        text += ["", f"The samples' worst trimmed error lies at most {max(beyond):.3f} % beyond the model's nominal "
                 "figure. Half a trim step (about 0.04 %) and twice the model's left sigma (about 0.04 %) "
                 "together are of that size."]

    ranked = sorted((term for term in terms), key=lambda term: -max(abs(term.left_mv), abs(term.left_0v6_mv)))
    leaders = ", ".join(f"{SOURCES[term.source]} ({max(abs(term.left_mv), abs(term.left_0v6_mv)):.2f} mV)"
                        for term in ranked[:3])
    text += [
        "",
        f"After the trim the error is set by sources the trim cannot reach. At typical the largest are {leaders}. "
        "The curvature of VBE is not a source in this table; it is in the model's nominal trimmed error "
        "above. The random PTAT sources, which make up nearly all of the "
        "untrimmed spread, leave well under a tenth of a millivolt each.",
        "",
        "![VREF over temperature](datasheet_vref.png)",
        "",
        "![Error split](datasheet_split.png)",
        "",
        "## Model against transistors",
        "",
        "| Corner | Code, model | Code, transistors | Largest difference of trimmed VREF, -40 to 125 C (mV) "
        "| VBE fit residual (mV) | Largest step at 27 C, model (mV) | Largest step at 125 C, model (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        printed = models[corner][0]
        text.append(f"| {corner} | {int(printed['code_model'])} | {int(printed['code_circuit'])} | "
                    f"{printed['agree_mv']:.3f} | {printed['vbe_fit_residual_mv']:.3f} | "
                    f"{printed['step_max_mv']:.3f} | {printed['step_max_hot_mv']:.3f} |")
    text += [
        "",
        "The model's parameters are fitted at each corner from block runs: one npn unit at the Q1 and Q2 "
        "densities over temperature (VG0, eta and one measured point, after Pease, \"What's all this VBE "
        "stuff, anyhow?\"), the rppd unit, the drawn ladder with its switches open and closed, the base and "
        "range dividers and the follower. The trim is set at 27 C, where the specification holds its step "
        "to 1.5 mV. At 125 C the same step is larger, because one LSB carries the PTAT current and the "
        "closed switches grow with temperature, and the model puts it above 1.5 mV; the trim bench "
        "reads steps at 27 C only.",
        "",
        "## Noise",
        "",
        "| Corner | Transistors, .noise (uV rms) | Model (uV rms) | Largest model shares |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        printed = models[corner][0]
        measured = [value for where, value, _ in values.get("noise", []) if corner_of(where) == corner]
        shares = sorted(((key[len("noise_share_"):], value) for key, value in printed.items()
                         if key.startswith("noise_share_")), key=lambda item: -item[1])
        share_text = ", ".join(f"{name.replace('_', ' ')} {value * 100:.0f} %" for name, value in shares[:3])
        text.append(f"| {corner} | {measured[0]:.1f} | {printed['noise_uv']:.1f} | {share_text} |"
                    if measured else f"| {corner} | - | {printed['noise_uv']:.1f} | {share_text} |")
    text += [
        "",
        "Both integrate from 10 Hz to 100 kHz on the 1.2 V range. The model takes the mirror's and the "
        "follower's densities from .noise runs of those blocks, and the shot and thermal noise of the npn "
        "and rppd parts from their currents and resistances.",
        "",
        "![Output noise density](datasheet_noise.png)",
        "",
        "## Supply rejection and start-up",
        "",
        "![PSRR](datasheet_psrr.png)",
        "",
        "![Start-up, 10 us ramp](datasheet_startup.png)",
        "",
    ]
    (out / "datasheet.md").write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build/signoff/baitrim"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--run-revision", help="the revision the run was made on, where it is not this tree's")
    args = parser.parse_args()
    try:
        write(pathlib.Path(args.run), pathlib.Path(args.out), args.run_revision or revision())
    except (DatasheetError, measure.MeasureError, model.ModelError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

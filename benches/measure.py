"""Measurements that the Baitrim benches make on ngspice output."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


class TrimError(MeasureError):
    pass


_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_FIGURE = re.compile(r"\s*([A-Za-z_][\w.]*(?:\([^()\s=]*\))?)\s*=\s*(\S*)")


def _number(token, where):
    if not _NUMBER.fullmatch(token):
        raise MeasureError(f"{where}: '{token}' is not a number")
    value = float(token)
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{token}' is out of range")
    return value


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _scalar(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _record_from(t, v, t_start, name):
    """A waveform from t_start on, its first point interpolated at t_start."""
    t = _vector(t, "t")
    v = _vector(v, "v")
    t_start = _scalar(t_start, name)
    if t.size != v.size:
        raise MeasureError(f"t has {t.size} samples and v has {v.size}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    if not t[0] <= t_start <= t[-1]:
        raise MeasureError(f"{name} {t_start} is outside {t[0]} to {t[-1]}")
    after = t > t_start
    times = np.concatenate(([t_start], t[after]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[after]))
    return times, values


# ngspice output

def read_table(path, columns):
    """Read a wrdata file written as `wrdata FILE a b ...`.

    Returns the scale and a dict of the named vectors. wrdata writes the
    scale again before every vector, so a row holds 2 * len(columns) numbers.
    """
    if isinstance(columns, str):
        columns = [columns]
    columns = list(columns)
    if not columns:
        raise MeasureError("no columns asked for")
    width = 2 * len(columns)

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != width:
            raise MeasureError(
                f"{path}:{number}: {len(tokens)} columns, expected {width}")
        rows.append([_number(token, f"{path}:{number}") for token in tokens])
    if not rows:
        raise MeasureError(f"{path} holds no data")

    data = np.array(rows)
    scale = data[:, 0]

    # Every vector must come from the same plot, so its scale column must
    # repeat the first one exactly.
    for index in range(1, len(columns)):
        if not np.array_equal(data[:, 2 * index], scale):
            raise MeasureError(
                f"{path}: scale of {columns[index]} differs from the first")

    vectors = {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}
    return scale, vectors


def read_raw_points(path):
    """The points of an ASCII raw file, as {vector name: array over the points}; the sweep is the
    first vector."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is no ASCII raw file") from None
    if count < 1 or points < 1 or len(tokens) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(tokens)} numbers for {points} points of {count} vectors")
    if len(set(names)) != count:
        raise MeasureError(f"{path} names a vector twice")
    rows = np.array([[_number(token, f"{path}, point {k // (count + 1)}") for token in tokens[k:k + count + 1]]
                     for k in range(0, len(tokens), count + 1)])
    if np.any(rows[:, 0] != np.arange(points)):
        raise MeasureError(f"{path} numbers its points out of order")
    return {name: rows[:, column + 1] for column, name in enumerate(names)}


def read_figures(text, required=()):
    """Collect the `name = number` lines of an ngspice log.

    Text after the number (the at=, from= and trig= fields of .meas, or a
    unit) is ignored. A listed name that has no line raises.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE.match(line)
        if not match:
            continue
        name, token = match.groups()
        value = _number(token, f"line {number}, {name}")
        if name in figures and figures[name] != value:
            raise MeasureError(
                f"line {number}: {name} given twice ({figures[name]} and {value})")
        figures[name] = value

    missing = [name for name in required if name not in figures]
    if missing:
        raise MeasureError("no figure for " + ", ".join(missing))
    return figures


# Supply ramp and settling

def ramp_reaches(t_start, t_ramp, v_start, v_end, level):
    """Time at which a linear ramp from v_start to v_end reaches level."""
    t_start = _scalar(t_start, "t_start")
    t_ramp = _scalar(t_ramp, "t_ramp")
    v_start = _scalar(v_start, "v_start")
    v_end = _scalar(v_end, "v_end")
    level = _scalar(level, "level")
    if t_ramp <= 0:
        raise MeasureError(f"ramp time {t_ramp} is not positive")
    if v_end == v_start:
        raise MeasureError("the ramp is flat")

    low, high = sorted((v_start, v_end))
    if not low <= level <= high:
        raise MeasureError(
            f"a ramp from {v_start} V to {v_end} V never reaches {level} V")

    return t_start + t_ramp * (level - v_start) / (v_end - v_start)


def settle_time(t, v, target, tol, t_ref):
    """Time from t_ref until v enters target +- tol for good."""
    target = _scalar(target, "target")
    tol = _scalar(tol, "tol")
    if tol <= 0:
        raise MeasureError(f"tolerance {tol} is not positive")
    times, values = _record_from(t, v, t_ref, "t_ref")
    t_ref = float(times[0])
    if abs(values[-1] - target) > tol:
        raise MeasureError(
            f"v ends at {values[-1]}, outside {target} +- {tol}: not settled")

    outside = np.flatnonzero(np.abs(values - target) > tol)
    if outside.size == 0:
        return 0.0

    # last exit, crossed into the band
    last = outside[-1]
    edge = target + math.copysign(tol, values[last] - target)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - t_ref)


def settle_to_final(t, v, t_ref, fraction=0.01):
    """The last value of v and the time from t_ref until v stays within fraction of it."""
    v = _vector(v, "v")
    final = float(v[-1])
    if final == 0:
        raise MeasureError("v ends at 0, so a band in proportion to it is empty")
    return final, settle_time(t, v, final, fraction * abs(final), t_ref)


def read_run(run, table, required):
    """The figures of a run's run.log, with the scale and vref vector of its wrdata table."""
    run = Path(run)
    figures = read_figures((run / "run.log").read_text(), required=required)
    scale, columns = read_table(run / table, ["vref"])
    return figures, scale, columns["vref"]


# Accuracy and drift

def box_drift_ppm(temp, v, v_nominal):
    """Box-method drift in ppm/C over the whole temperature span."""
    temp = _vector(temp, "temp")
    v = _vector(v, "v")
    v_nominal = _scalar(v_nominal, "v_nominal")
    if temp.size != v.size:
        raise MeasureError(f"temp has {temp.size} samples and v has {v.size}")
    if temp.size < 2:
        raise MeasureError("drift needs at least two temperatures")
    if v_nominal <= 0:
        raise MeasureError(f"nominal voltage {v_nominal} is not positive")
    span = temp.max() - temp.min()
    if span == 0:
        raise MeasureError("all samples are at one temperature")
    return float((v.max() - v.min()) / (v_nominal * span) * 1e6)


def remove_ptat(temp, v, error_at_trim, temp_trim=27.0):
    """v with a PTAT error taken out that reads error_at_trim at temp_trim."""
    temp = _vector(temp, "temp")
    v = _vector(v, "v")
    error_at_trim = _scalar(error_at_trim, "error_at_trim")
    if temp.size != v.size:
        raise MeasureError(f"temp has {temp.size} samples and v has {v.size}")
    if np.any(temp <= -273.15):
        raise MeasureError("a temperature at or below absolute zero")
    return v - error_at_trim * (temp + 273.15) / (temp_trim + 273.15)


def worst_error_pct(v, target):
    """Signed error in % of the sample farthest from target."""
    v = _vector(v, "v")
    target = _scalar(target, "target")
    if target <= 0:
        raise MeasureError(f"target {target} is not positive")
    error = (v - target) / target * 100
    return float(error[np.argmax(np.abs(error))])


# Trim

def trim_steps_mv(v_by_code):
    """Steps in mV from each code to the next, VREF read at codes 0..N-1."""
    v = _vector(v_by_code, "v_by_code")
    if v.size < 2:
        raise MeasureError("steps need at least two codes")
    steps = np.diff(v) * 1e3
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        code = int(bad[0])
        raise TrimError(
            f"VREF does not rise from code {code} to {code + 1} "
            f"({steps[code]:+.3f} mV)")
    return steps.tolist()


def step_max_mv(v_by_code):
    return max(abs(step) for step in trim_steps_mv(v_by_code))


def choose_code(v_by_code, target):
    """Code whose reading is nearest target, the lower one on a tie."""
    v = _vector(v_by_code, "v_by_code")
    target = _scalar(target, "target")
    return int(np.argmin(np.abs(v - target)))


def walk_codes(count):
    """The codes that benches/pins_walk.inc sets at walk steps 0 to count - 1."""
    if not 0 < count <= 128:
        raise MeasureError(f"a walk of {count} steps")
    codes = []
    for step in range(count):
        msb, lsb = divmod(step, 16)
        if msb % 2:
            lsb = 15 - lsb
        codes.append(16 * msb + (lsb ^ (lsb >> 1)))
    return np.array(codes)


def check_pin_codes(pins, vddd, codes):
    """TRIM[6:0] levels read at each step (rows bit 0 to 6) must spell the expected codes."""
    pins = np.asarray(pins, dtype=float)
    codes = np.asarray(codes)
    if pins.ndim != 2 or pins.shape[0] != 7 or pins.shape[1] != codes.size:
        raise MeasureError(f"pin levels of shape {pins.shape} for {codes.size} codes")
    if not np.all(np.isfinite(pins)):
        raise MeasureError("a pin level is not a number")
    high = pins > vddd / 2
    if np.any(np.abs(pins - np.where(high, vddd, 0.0)) > 0.1 * vddd):
        raise MeasureError("a pin level is more than 10 % of VDDD off its rail")
    read = (high * (1 << np.arange(7))[:, None]).sum(axis=0)
    wrong = np.flatnonzero(read != codes)
    if wrong.size:
        step = int(wrong[0])
        raise MeasureError(f"step {step} set code {int(read[step])}, expected {int(codes[step])}")


def cover_mv(v_by_code, target):
    """Reach of the trim range past target on its nearer side, in mV."""
    v = _vector(v_by_code, "v_by_code")
    target = _scalar(target, "target")
    if v.size < 2:
        raise MeasureError("cover needs at least two codes")
    return float(min(v[-1] - target, target - v[0]) * 1e3)


@dataclass(frozen=True)
class ErrorSplit:
    removed_mv: float
    residual_mv: float

    @property
    def untrimmed_mv(self):
        return self.removed_mv + self.residual_mv


def split_error(v_mid_27, v_chosen_27, target):
    """Split the mid-code error at 27 C into what the trim removes and leaves."""
    v_mid_27 = _scalar(v_mid_27, "v_mid_27")
    v_chosen_27 = _scalar(v_chosen_27, "v_chosen_27")
    target = _scalar(target, "target")
    return ErrorSplit(
        removed_mv=(v_mid_27 - v_chosen_27) * 1e3,
        residual_mv=(v_chosen_27 - target) * 1e3,
    )


# Level shifters

def wrong_levels(levels, expect_high, rail, margin=0.1):
    """Names of the lines that do not sit at their expected rail.

    levels maps a line to its voltage, expect_high maps it to True (at rail)
    or False (at 0 V). A line is right within margin * rail of its rail.
    Every expected line must have a level.
    """
    rail = _scalar(rail, "rail")
    if rail <= 0:
        raise MeasureError(f"rail {rail} is not positive")
    if not expect_high:
        raise MeasureError("no lines to check")
    wrong = []
    for name, high in expect_high.items():
        if name not in levels:
            raise MeasureError(f"no level for {name}")
        level = _scalar(levels[name], name)
        goal = rail if high else 0.0
        if abs(level - goal) > margin * rail:
            wrong.append(name)
    return wrong


def first_crossing(t, v, t_from, level, rising):
    """Time of the first crossing of level in the given direction after t_from, or None."""
    level = _scalar(level, "level")
    times, values = _record_from(t, v, t_from, "t_from")
    if rising:
        hits = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    else:
        hits = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    if hits.size == 0:
        return None
    i = hits[0]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return float(times[i] + fraction * (times[i + 1] - times[i]))


# Range change

def step_excursion_pct(t, v, t_step, final):
    """Largest excursion of v past final after t_step, in % of final.

    Only the side away from the level at t_step counts: an undershoot below
    final on a falling step, an overshoot above it on a rising one.
    """
    final = _scalar(final, "final")
    if final <= 0:
        raise MeasureError(f"final value {final} is not positive")
    times, values = _record_from(t, v, t_step, "t_step")
    start = float(values[0])
    if start == final:
        raise MeasureError(f"v at t_step is already {final}: no step")
    if start > final:
        beyond = final - float(values.min())
    else:
        beyond = float(values.max()) - final
    return max(beyond, 0.0) / final * 100


def range_step(t, v, t_step, before, after, band=0.05):
    """Excursion in %, settle time in s and final value of a range change.

    VREF must sit within band of before at t_step and end within band of
    after, so that a step that never happened cannot pass as a clean one.
    """
    before = _scalar(before, "before")
    after = _scalar(after, "after")
    times, values = _record_from(t, v, t_step, "t_step")
    start = float(values[0])
    final = float(values[-1])
    if before <= 0 or after <= 0 or before == after:
        raise MeasureError(f"levels {before} V and {after} V make no step")
    if abs(start - before) > band * before:
        raise MeasureError(f"v is {start} V at the step, not near {before} V")
    if abs(final - after) > band * after:
        raise MeasureError(f"v ends at {final} V, not near {after} V")
    excursion = step_excursion_pct(t, v, t_step, final)
    _, settle = settle_to_final(t, v, t_step)
    return excursion, settle, final

"""First-order error and noise model of the Baitrim reference: Brokaw core, trim ladder, base and
range dividers and follower, after Gupta and Rincon-Mora, "Predicting the effects of error sources
in bandgap reference circuits and evaluating their design implications", Sections 3 and 4."""

import dataclasses
import math
import pathlib
import sys

import numpy as np
from scipy import integrate, optimize, stats

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C = 273.15
T_TRIM = 27.0
TEMPS = np.arange(-40.0, 126.0, 5.0)
TARGET = {"1v2": 1.2, "0v6": 0.6}
# The tester's 27 C aim on the 1.2 V range, used wherever a code is chosen; TARGET stays the
# reference of every error. The nominal part's trimmed curve peaks near 27 C, so an aim at 1.200 V
# puts the whole box below it: this aim centres the box of the nominal part at typical (tools/aim.py
# on the nominal trim runs, `signoff sim signoff/baitrim.toml trim --corner typical --samples 0`).
AIM_1V2 = 1.20055
CODES = 128


class ModelError(ValueError):
    pass


def _finite(name, value, positive=False):
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is missing or not a number: {value!r}")
    if positive and np.any(array <= 0):
        raise ModelError(f"{name} must be positive: {value!r}")
    return array


def kelvin(temp_c):
    kelvins = _finite("temperature", temp_c) + ZERO_C
    if np.any(kelvins <= 0):
        raise ModelError(f"temperature below 0 K: {temp_c!r}")
    return kelvins


def thermal_voltage(temp_c):
    return BOLTZMANN * kelvin(temp_c) / CHARGE


def vbe(temp_c, current, vg0, eta, vbe_ref, current_ref, temp_ref=T_TRIM, ideality=1.0):
    """VBE(T, I) from the extrapolated gap VG0, eta and one measured point (VBE_ref at I_ref, T_ref).

    VBE = VG0 - (VG0 - VBE_ref) T/T_ref - eta VT ln(T/T_ref) + n VT ln(I/I_ref)
    """
    current = _finite("current", current, positive=True)
    current_ref = _finite("reference current", current_ref, positive=True)
    for name, value in (("VG0", vg0), ("eta", eta), ("reference VBE", vbe_ref), ("ideality", ideality)):
        _finite(name, value)
    ratio = kelvin(temp_c) / kelvin(temp_ref)
    vt = thermal_voltage(temp_c)
    return vg0 - (vg0 - vbe_ref) * ratio - eta * vt * np.log(ratio) + ideality * vt * np.log(current / current_ref)


def _quadratic(temps, values, name):
    """Coefficients c0, c1, c2 of c0 + c1 (T - 27) + c2 (T - 27)^2 by least squares."""
    temps = _finite(f"{name} temperatures", temps)
    values = _finite(name, values)
    if temps.shape != values.shape or temps.size < 3:
        raise ModelError(f"{name}: need at least three points, one for each temperature")
    c2, c1, c0 = np.polyfit(temps - T_TRIM, values, 2)
    return float(c0), float(c1), float(c2)


@dataclasses.dataclass(frozen=True)
class Quadratic:
    """x(T) = a0 (1 + a1 (T - 27) + a2 (T - 27)^2), a fitted block figure over temperature."""
    a0: float
    a1: float = 0.0
    a2: float = 0.0

    def __call__(self, temp_c):
        dt = np.asarray(temp_c, dtype=float) - T_TRIM
        return self.a0 * (1 + self.a1 * dt + self.a2 * dt * dt)

    @classmethod
    def fit(cls, temps, values, name="figure"):
        c0, c1, c2 = _quadratic(temps, values, name)
        if c0 == 0:
            raise ModelError(f"{name} is zero at 27 C, so it has no relative temperature coefficient")
        return cls(c0, c1 / c0, c2 / c0)


@dataclasses.dataclass(frozen=True)
class Offset:
    """x(T) = b0 + b1 (T - 27) + b2 (T - 27)^2, for figures near zero such as an offset."""
    b0: float
    b1: float = 0.0
    b2: float = 0.0

    def __call__(self, temp_c):
        dt = np.asarray(temp_c, dtype=float) - T_TRIM
        return self.b0 + self.b1 * dt + self.b2 * dt * dt

    @classmethod
    def fit(cls, temps, values, name="figure"):
        return cls(*_quadratic(temps, values, name))


@dataclasses.dataclass(frozen=True)
class PowerLaw:
    """beta(T) = beta_ref (T / T_ref)^xtb"""
    ref: float
    exponent: float = 0.0

    def __call__(self, temp_c):
        return self.ref * (kelvin(temp_c) / kelvin(T_TRIM)) ** self.exponent

    @classmethod
    def fit(cls, temps, values, name="beta"):
        temps = _finite(f"{name} temperatures", temps)
        values = _finite(name, values, positive=True)
        slope, intercept = np.polyfit(np.log(kelvin(temps) / kelvin(T_TRIM)), np.log(values), 1)
        return cls(float(math.exp(intercept)), float(slope))


def fit_vbe(temps, values, current):
    """VG0 and eta by least squares through the sweep's point nearest 27 C, then VBE at 27 C itself.

    Returns VG0, eta, VBE at 27 C and the largest residual of the fit (V).
    """
    temps = _finite("VBE temperatures", temps)
    values = _finite("VBE", values)
    if temps.shape != values.shape or temps.size < 3:
        raise ModelError("VBE: need at least three points, one for each temperature")
    anchor = int(np.argmin(np.abs(temps - T_TRIM)))
    ratio = kelvin(temps) / kelvin(temps[anchor])
    # VBE - VBE_a T/T_a = VG0 (1 - T/T_a) - eta VT ln(T/T_a), linear in VG0 and eta
    basis = np.vstack([1 - ratio, -thermal_voltage(temps) * np.log(ratio)]).T
    (vg0, eta), *_ = np.linalg.lstsq(basis, values - values[anchor] * ratio, rcond=None)
    fitted = vbe(temps, current, vg0, eta, values[anchor], current, temp_ref=temps[anchor])
    at_trim = float(vbe(T_TRIM, current, vg0, eta, values[anchor], current, temp_ref=temps[anchor]))
    return float(vg0), float(eta), at_trim, float(np.max(np.abs(fitted - values)))


# the cell as designed: npn unit counts (one npn13G2 instance each, Nx = 1), and the ladder from L0 down
# (seven 16-LSB segments, 8, 4, 2, 1; one LSB is an rppd unit over 24). R and R_PTAT's fixed part are
# read from the core itself, so their unit counts live in the schematic alone.
@dataclasses.dataclass(frozen=True)
class Design:
    q1_units: int = 144
    q2_units: int = 12
    q3_units: int = 6
    segment_lsb: tuple = (16, 16, 16, 16, 16, 16, 16, 8, 4, 2, 1)
    lsb_units: float = 1 / 24

    @property
    def area_ratio(self):
        return self.q1_units / self.q2_units


def segments_in(code):
    """Which ladder segments stay in circuit at a code: thermometer from TRIM[6:4], binary from TRIM[3:0]."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ModelError(f"not a trim code: {code!r}")
    thermometer = [k < (code >> 4) for k in range(7)]
    binary = [bool(code >> bit & 1) for bit in (3, 2, 1, 0)]
    return np.array(thermometer + binary)


@dataclasses.dataclass(frozen=True)
class Parameters:
    """What the block simulations give at one corner."""
    vg0: float
    eta: float
    vbe_ref: float          # one Q2 unit at current_ref and 27 C
    current_ref: float
    ideality: Quadratic     # delta VBE over VT ln 8, Q2 against Q1 density
    beta_q1: PowerLaw       # at the Q1 unit density
    beta_q2: PowerLaw       # at the Q2 unit density, also Q3
    r: Quadratic            # R, from Q1's emitters to X
    r_ptat_fixed: Quadratic  # R_PTAT's fixed part, from X to the ladder's top L0
    segment_open: tuple     # Quadratic for each ladder segment, switch open
    segment_closed: tuple   # each segment with its switch closed
    divider_gain: Quadratic   # VBD / VBG of the base divider, no load
    divider_rth: Quadratic    # its Thevenin resistance at VBD
    range_gain: Quadratic     # VIN / VBG on the 0.6 V range
    offset_1v2: Offset        # follower VREF - VIN
    offset_0v6: Offset
    design: Design = Design()


# error sources, each a fractional or absolute deviation; zero is the nominal circuit
@dataclasses.dataclass(frozen=True)
class Errors:
    resistor_ratio: float = 0.0      # R_PTAT against R (Section 3.1)
    resistor_tolerance: float = 0.0  # every resistor together (Section 3.2)
    resistor_tc1: float = 0.0        # every resistor, added TC (Section 3.3), 1/K
    resistor_tc2: float = 0.0        # 1/K^2
    area_ratio: float = 0.0          # Is(Q1)/Is(Q2) against 8 (Section 3.4)
    q3_ratio: float = 0.0            # Is(Q3)/Is(Q2) against 1/2, Q3's share of R_PTAT
    mirror_ratio: float = 0.0        # I(MP2)/I(MP1) - 1 (Section 3.5)
    saturation_current: float = 0.0  # every npn Is together
    buffer_offset: float = 0.0       # V, at the follower input
    divider_ratio: float = 0.0       # base divider gain VBD/VBG
    range_ratio: float = 0.0         # range divider gain
    end_tc: float = 0.0              # 1/K, R_PTAT's TC against R's from a different end share
    switch_tc: float = 0.0           # 1/K, added TC of the closed ladder switches
    base_current: float = 0.0        # 1/beta of every npn


def ladder(code, temp_c, params, errors=Errors()):
    """Resistance of the ladder at a code: open segments, plus the closed switches across the rest."""
    temp_c = np.asarray(temp_c, dtype=float)
    dt = temp_c - T_TRIM
    total = np.zeros_like(temp_c)
    for stays, segment, closed in zip(segments_in(code), params.segment_open, params.segment_closed):
        total = total + (segment(temp_c) if stays else closed(temp_c) * (1 + errors.switch_tc * dt))
    return total


def resistor_scale(temp_c, errors):
    dt = np.asarray(temp_c, dtype=float) - T_TRIM
    return (1 + errors.resistor_tolerance) * (1 + errors.resistor_tc1 * dt + errors.resistor_tc2 * dt * dt)


def core(temp_c, code, params, errors=Errors(), r_ptat_scale=1.0):
    """Brokaw cell at one code: collector currents, VB and VBG over temperature (Section 2, eq. 1)."""
    d = params.design
    temp_c = np.asarray(temp_c, dtype=float)
    dt = temp_c - T_TRIM
    vt = thermal_voltage(temp_c)
    scale = resistor_scale(temp_c, errors)

    r = params.r(temp_c) * scale
    r_ptat = (params.r_ptat_fixed(temp_c) + ladder(code, temp_c, params, errors)) * scale
    r_ptat = r_ptat * (1 + errors.resistor_ratio) * (1 + errors.end_tc * dt) * r_ptat_scale

    # the pair: equal collector currents up to the mirror ratio put delta VBE across R
    inv_beta1 = (1 + errors.base_current) / params.beta_q1(temp_c)
    inv_beta2 = (1 + errors.base_current) / params.beta_q2(temp_c)
    ideality = params.ideality(temp_c)
    delta_vbe = ideality * vt * np.log(d.area_ratio * (1 + errors.mirror_ratio) * (1 + errors.area_ratio))
    ic1 = delta_vbe / (r * (1 + inv_beta1))
    ic2 = ic1 * (1 + errors.mirror_ratio)
    ic3 = ic2 * d.q3_units / d.q2_units * (1 + errors.q3_ratio)

    # Q2 sets VB, the three emitter currents run through R_PTAT
    unit_current = ic2 / d.q2_units / (1 + errors.saturation_current)
    vbe2 = vbe(temp_c, unit_current, params.vg0, params.eta, params.vbe_ref, params.current_ref,
               ideality=ideality)
    i_ptat = ic1 * (1 + inv_beta1) + (ic2 + ic3) * (1 + inv_beta2)
    vb = vbe2 + i_ptat * r_ptat

    # base divider, loaded by the three base currents
    base = ic1 * inv_beta1 + (ic2 + ic3) * inv_beta2
    gain = params.divider_gain(temp_c) * (1 + errors.divider_ratio)
    vbg = (vb + params.divider_rth(temp_c) * scale * base) / gain
    return {"ic1": ic1, "ic2": ic2, "ic3": ic3, "vbe2": vbe2, "vb": vb, "vbg": vbg, "r": r, "r_ptat": r_ptat}


def vref(temp_c, code, params, errors=Errors(), r_ptat_scale=1.0):
    """VREF on both ranges over temperature at one code."""
    vbg = core(temp_c, code, params, errors, r_ptat_scale)["vbg"]
    return {
        "1v2": vbg + params.offset_1v2(temp_c) + errors.buffer_offset,
        "0v6": vbg * params.range_gain(temp_c) * (1 + errors.range_ratio) + params.offset_0v6(temp_c)
        + errors.buffer_offset,
    }


def codes_at_trim(params, errors=Errors()):
    """VREF at 27 C for every code, 1.2 V range, as the tester reads it."""
    return np.array([float(vref(T_TRIM, code, params, errors)["1v2"]) for code in range(CODES)])


def choose_code(readings, target=AIM_1V2):
    """The tester's choice from a full set of readings, as the trim bench makes it."""
    readings = _finite("code readings", readings)
    if readings.shape != (CODES,):
        raise ModelError(f"need {CODES} code readings, got {readings.size}")
    return measure.choose_code(readings, target)


def trimmed(params, errors=Errors(), temps=TEMPS):
    """The tester's trim: the code nearest the aim at 27 C, then VREF over temperature at that code."""
    readings = codes_at_trim(params, errors)
    code = choose_code(readings)
    return code, readings, vref(temps, code, params, errors)


# one first-order term for each source (Section 3), and whether the 27 C trim of R_PTAT removes it (Section 4)
@dataclasses.dataclass(frozen=True)
class Term:
    source: str
    untrimmed_mv: float   # error at 27 C, 1.2 V range
    untrimmed_0v6_mv: float
    left_mv: float        # worst over -40 to 125 C after a continuous trim of R_PTAT at 27 C
    left_0v6_mv: float
    trimmable: bool       # what is left is under a tenth of the error at 27 C on both ranges


def trim_scale(params, code, errors, target_1v2):
    """The R_PTAT scale that brings VREF at 27 C back to target_1v2, the trim without its quantisation."""
    def miss(scale):
        return float(vref(T_TRIM, code, params, errors, scale)["1v2"]) - target_1v2
    try:
        return optimize.brentq(miss, 0.5, 1.5, xtol=1e-12)
    except ValueError:
        raise ModelError("no R_PTAT within half and one and a half times its value trims this error") from None


def term(source, params, errors, code=64, temps=TEMPS):
    """The error of one source at a code, untrimmed and after the trim, against the nominal circuit."""
    nominal = vref(temps, code, params)
    target = float(vref(T_TRIM, code, params)["1v2"])
    at_trim = float(vref(T_TRIM, code, params, errors)["1v2"]) - target
    at_trim_0v6 = float(vref(T_TRIM, code, params, errors)["0v6"] - vref(T_TRIM, code, params)["0v6"])
    scale = trim_scale(params, code, errors, target)
    after = vref(temps, code, params, errors, scale)
    left = {label: after[label] - nominal[label] for label in ("1v2", "0v6")}
    worst = {label: float(left[label][np.argmax(np.abs(left[label]))]) for label in left}
    trimmable = (abs(worst["1v2"]) <= 0.1 * abs(at_trim) and abs(worst["0v6"]) <= 0.1 * abs(at_trim_0v6)
                 and (at_trim or at_trim_0v6) != 0)
    return Term(source, at_trim * 1e3, at_trim_0v6 * 1e3, worst["1v2"] * 1e3, worst["0v6"] * 1e3, trimmable)


def step_max_mv(params, errors=Errors(), temps=TEMPS):
    """Largest step between neighbouring codes on the 1.2 V range, anywhere from -40 to 125 C."""
    table = np.array([vref(temps, code, params, errors)["1v2"] for code in range(CODES)])
    return float(np.max(np.abs(np.diff(table, axis=0)))) * 1e3


# Random sources, each one device's or one pair's own draw, so their terms add as a root sum of
# squares. An npn array's draw is its saturation current: Q1's moves the area ratio, Q2's the
# area ratio, VBE2 and Q3's share, Q3's its share alone.
RANDOM = ("npn_q1", "npn_q2", "npn_q3", "mirror_ratio", "resistor_ratio", "resistor_tolerance",
          "buffer_offset", "divider_ratio", "range_ratio")


def random_errors(source, size):
    """The model's error terms for a draw of one random source."""
    if source == "npn_q1":
        return Errors(area_ratio=size)
    if source == "npn_q2":
        return Errors(area_ratio=1 / (1 + size) - 1, saturation_current=size, q3_ratio=1 / (1 + size) - 1)
    if source == "npn_q3":
        return Errors(q3_ratio=size)
    if source in RANDOM:
        return Errors(**{source: size})
    raise ModelError(f"no random source {source!r}")


def systematic(params):
    """Each systematic source applied once more at its own size, so each term is its first-order share."""
    closed_tc = float(np.mean([segment.a1 for segment in params.segment_closed[:7]]))
    return {
        "resistor_tc": Errors(resistor_tc1=params.r.a1, resistor_tc2=params.r.a2),
        "switch_tc": Errors(switch_tc=closed_tc),
        "base_current": Errors(base_current=1.0),
        # one rppd unit everywhere, so R and R_PTAT have the same end share and the same TC
        "end_tc": Errors(end_tc=0.0),
    }


def split(params, spread, code=64):
    """One term for each source: a one-sigma draw of a random source, or a systematic source as it is."""
    missing = [name for name in RANDOM if name not in spread]
    if missing:
        raise ModelError(f"no spread for {', '.join(missing)}")
    terms = [term(name, params, random_errors(name, _finite(name, spread[name]).item()), code) for name in RANDOM]
    terms += [term(name, params, errors, code) for name, errors in systematic(params).items()]
    return terms


def quantisation_sigma_mv(params, code=64):
    """A uniform error over one LSB step at the trim code (the step below it at the top code)."""
    code = min(code, CODES - 2)
    step = float(vref(T_TRIM, code + 1, params)["1v2"] - vref(T_TRIM, code, params)["1v2"])
    return abs(step) / math.sqrt(12) * 1e3


def sensitivity(params, temp_c, code, **errors):
    """dVREF on the 1.2 V range for a small change in one error source, by a central difference."""
    (name, size), = errors.items()
    up = vref(temp_c, code, params, Errors(**{name: size}))["1v2"]
    down = vref(temp_c, code, params, Errors(**{name: -size}))["1v2"]
    return float((up - down) / (2 * size))


def noise_densities(params, temp_c, frequency, mirror, follower, code=64):
    """Output noise density (V^2/Hz at VREF, 1.2 V range) of each source, from the source densities.

    mirror is the current noise of one MP1/MP2 pair at the branch current (A^2/Hz) and follower the
    output noise of the follower and its bias with a quiet input (V^2/Hz), both from .noise runs.
    """
    frequency = _finite("frequency", frequency, positive=True)
    mirror = _finite("mirror density", mirror)
    follower = _finite("follower density", follower)
    if not (frequency.shape == mirror.shape == follower.shape):
        raise ModelError("the densities need one value for each frequency")
    state = core(temp_c, code, params)
    kt4 = 4 * BOLTZMANN * float(kelvin(temp_c))
    ic = float(state["ic1"])
    ideality = float(params.ideality(temp_c))
    # A mirror device's noise current reaches one branch only, as a mirror error does. A collector's
    # shot noise also flows out of its emitter, so it acts on the pair as an area error, and a
    # voltage in the R loop as a change of delta VBE.
    per_mirror = sensitivity(params, temp_c, code, mirror_ratio=1e-4) / ic
    per_area = sensitivity(params, temp_c, code, area_ratio=1e-4)
    per_pair = per_area / ic
    per_delta_vbe = per_area / (ideality * float(thermal_voltage(temp_c)))
    per_base = 1 / float(params.divider_gain(temp_c))
    flat = np.ones_like(frequency)
    shot = 2 * CHARGE
    return {
        "npn shot, Q1 and Q2": per_pair ** 2 * shot * (float(state["ic1"]) + float(state["ic2"])) * flat,
        "npn shot, Q3": per_base ** 2 * shot * float(state["ic3"]) * float(state["r_ptat"]) ** 2 * flat,
        "mirror MP1 and MP2": per_mirror ** 2 * mirror,
        "R": per_delta_vbe ** 2 * kt4 * float(state["r"]) * flat,
        "R_PTAT and ladder": per_base ** 2 * kt4 * float(state["r_ptat"]) * flat,
        "base divider": per_base ** 2 * kt4 * float(params.divider_rth(temp_c)) * flat,
        "follower and bias": follower,
    }


def noise_uv(frequency, densities, band=(10.0, 1e5)):
    """Integrated output noise in uV rms over the band, and each source's share of the power."""
    frequency = _finite("frequency", frequency, positive=True)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2 or frequency[inside].min() > band[0] * 1.001 or frequency[inside].max() < band[1] * 0.999:
        raise ModelError(f"the densities do not span {band[0]:g} to {band[1]:g} Hz")
    power = {}
    for name, density in densities.items():
        density = _finite(f"{name} density", density)
        if density.shape != frequency.shape or np.any(density < 0):
            raise ModelError(f"{name}: a density needs one non-negative value for each frequency")
        power[name] = float(integrate.trapezoid(density[inside], frequency[inside]))
    total = sum(power.values())
    return math.sqrt(total) * 1e6, {name: value / total for name, value in power.items()}


# The untrimmed spread and the trim's reach (design review R4-2 and R4-3)

@dataclasses.dataclass(frozen=True)
class Spread:
    """Sample sigma (ddof 1) of n readings and its two-sided interval for a normal population."""
    n: int
    mean: float
    sigma: float
    low: float
    high: float
    confidence: float


def spread(values, confidence=0.90):
    """The sigma of a set of readings with its chi-square interval at the given confidence."""
    values = _finite("readings", values)
    if values.ndim != 1 or values.size < 3:
        raise ModelError(f"a spread needs at least three readings, got {values.size}")
    if not 0 < confidence < 1:
        raise ModelError(f"confidence {confidence!r} is not between 0 and 1")
    dof = values.size - 1
    sigma = float(np.std(values, ddof=1))
    if sigma <= 1e-12 * float(np.max(np.abs(values))):
        raise ModelError("every reading is the same, so no mismatch was drawn")
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt(dof / stats.chi2.ppf(1 - tail, dof))
    high = sigma * math.sqrt(dof / stats.chi2.ppf(tail, dof))
    return Spread(int(values.size), float(np.mean(values)), sigma, low, high, confidence)


def sigma_sampling_error(n):
    """The relative standard error of a sample sigma from n readings, about 1/sqrt(2(n-1))."""
    if n < 2:
        raise ModelError(f"no sampling error for {n} readings")
    return 1 / math.sqrt(2 * (n - 1))


@dataclasses.dataclass(frozen=True)
class Reach:
    """How far the ladder moves VREF past the target on each side, in mV and in sigma of the spread.

    below: from the target down to VREF at code 0, for parts that read high; above: from the target
    up to VREF at the top code, for parts that read low. A negative reach misses the target itself.
    """
    below_mv: float
    above_mv: float
    below_sigma: float
    above_sigma: float

    @property
    def smallest_sigma(self):
        return min(self.below_sigma, self.above_sigma)


def reach(v_code0, v_top, target, sigma):
    """The reach from the nominal end readings at 27 C (V), the target (V) and the spread's sigma (V)."""
    v_code0, v_top, target, sigma = (_finite(name, value).item() for name, value in
                                     (("VREF at code 0", v_code0), ("VREF at the top code", v_top),
                                      ("target", target), ("sigma", sigma)))
    if sigma <= 0:
        raise ModelError(f"sigma {sigma!r} is not positive")
    if v_top <= v_code0:
        raise ModelError(f"the top code reads {v_top} V, not above code 0 at {v_code0} V")
    below, above = target - v_code0, v_top - target
    return Reach(below * 1e3, above * 1e3, below / sigma, above / sigma)


def fraction_outside(reach_sides, sigma=None):
    """The fraction of parts that no code brings to the target, for a normal spread about the nominal.

    A part that reads d above the corner's nominal at every code needs d <= below and -d <= above, so
    the fraction is Q(below / sigma) + Q(above / sigma). Takes a Reach (in sigma already) or, with
    sigma, a pair (below, above) in the same unit as sigma.
    """
    if isinstance(reach_sides, Reach):
        below, above = reach_sides.below_sigma, reach_sides.above_sigma
    else:
        if sigma is None:
            raise ModelError("a reach in mV needs the sigma in mV")
        sigma = _finite("sigma", sigma, positive=True).item()
        below, above = (_finite("reach", value).item() / sigma for value in reach_sides)
    return float(stats.norm.sf(below) + stats.norm.sf(above))

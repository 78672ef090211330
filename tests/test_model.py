"""The error model against answers worked by hand (Pease, "What's all this VBE stuff, anyhow?", and
Gupta and Rincon-Mora, Sections 3 and 4), on a circuit of round numbers."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import baitrim_model as model  # noqa: E402


# VBE from one measured point

def test_vbe_at_lower_current():
    # 640 mV at 10 uA and 27 C gives 595.6 mV at 1.8 uA
    value = model.vbe(27.0, 1.8e-6, 1.170, 3.0, 0.640, 10e-6)
    assert value == pytest.approx(0.5956, abs=0.1e-3)


def test_vbe_at_zero_celsius():
    # with VG0 1.170 V and eta 3, the same junction reads 694.3 mV at 0 C and 10 uA
    value = model.vbe(0.0, 10e-6, 1.170, 3.0, 0.640, 10e-6)
    assert value == pytest.approx(0.6943, abs=0.1e-3)


def test_vbe_falls_with_temperature_and_rises_with_current():
    hot = model.vbe(100.0, 10e-6, 1.170, 3.0, 0.640, 10e-6)
    assert hot < 0.640
    assert model.vbe(27.0, 20e-6, 1.170, 3.0, 0.640, 10e-6) > 0.640


@pytest.mark.parametrize("current", [0.0, -1e-6, float("nan"), []])
def test_vbe_refuses_a_bad_current(current):
    with pytest.raises(model.ModelError):
        model.vbe(27.0, current, 1.170, 3.0, 0.640, 10e-6)


def test_vbe_refuses_a_temperature_below_absolute_zero():
    with pytest.raises(model.ModelError):
        model.vbe(-300.0, 10e-6, 1.170, 3.0, 0.640, 10e-6)


def test_fit_vbe_finds_vg0_and_eta():
    temps = np.arange(-40.0, 126.0, 5.0)
    values = model.vbe(temps, 2e-6, 1.10, 3.5, 0.70, 2e-6)
    vg0, eta, at_trim, residual = model.fit_vbe(temps, values, 2e-6)
    assert vg0 == pytest.approx(1.10, abs=1e-6)
    assert eta == pytest.approx(3.5, abs=1e-4)
    assert at_trim == pytest.approx(0.70, abs=1e-9)
    assert residual < 1e-9


def test_fit_vbe_refuses_a_garbled_sweep():
    temps = np.arange(-40.0, 126.0, 5.0)
    values = model.vbe(temps, 2e-6, 1.10, 3.5, 0.70, 2e-6)
    values[3] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_vbe(temps, values, 2e-6)
    with pytest.raises(model.ModelError):
        model.fit_vbe(temps[:5], values[:4], 2e-6)


# a circuit of round numbers: ideal npn, rppd with a small TC, ideal switches and follower

UNIT = 1000.0


def round_circuit(r_tc=0.0, closed=1.0, closed_tc=0.0):
    segments = tuple(model.Quadratic(lsb * UNIT / 32, r_tc) for lsb in model.Design().segment_lsb)
    return model.Parameters(
        vg0=1.17, eta=3.0, vbe_ref=0.70, current_ref=2.5e-6, ideality=model.Quadratic(1.0),
        beta_q1=model.PowerLaw(1e9), beta_q2=model.PowerLaw(1e9), r=model.Quadratic(6 * UNIT, r_tc),
        r_ptat_fixed=model.Quadratic(13.25 * UNIT, r_tc),
        segment_open=segments, segment_closed=tuple(model.Quadratic(closed, closed_tc) for _ in segments),
        divider_gain=model.Quadratic(60 / 69.25), divider_rth=model.Quadratic(0.0),
        range_gain=model.Quadratic(0.5), offset_1v2=model.Offset(0.0), offset_0v6=model.Offset(0.0),
        design=model.Design(q1_units=32, q2_units=4, q3_units=2))


def test_round_circuit_runs_ptat_current_from_delta_vbe():
    params = round_circuit()
    state = model.core(27.0, 64, params)
    # VT ln 8 across 6 units; Q3 has half Q2's units at Q2's density
    expected = float(model.thermal_voltage(27.0)) * math.log(8) / (6 * UNIT)
    assert float(state["ic1"]) == pytest.approx(expected, rel=1e-6)
    assert float(state["ic3"]) == pytest.approx(expected / 2, rel=1e-6)
    assert model.Design(32, 4, 2).area_ratio == 8
    hot = model.core(125.0, 64, params)
    assert float(hot["ic1"]) / float(state["ic1"]) == pytest.approx(398.15 / 300.15, rel=1e-6)


def test_codes_raise_vref_and_the_choice_is_the_nearest():
    params = round_circuit()
    readings = model.codes_at_trim(params)
    assert np.all(np.diff(readings) > 0)
    # the tester aims at the reading that centres the trimmed box, not at 1.200 V
    code = model.choose_code(readings)
    aim = model.AIM_1V2
    assert abs(readings[code] - aim) <= min(abs(readings[code - 1] - aim), abs(readings[code + 1] - aim))
    plain = model.choose_code(readings, 1.2)
    assert abs(readings[plain] - 1.2) <= min(abs(readings[plain - 1] - 1.2), abs(readings[plain + 1] - 1.2))
    assert 1.2 < aim < 1.201


def test_choose_code_refuses_a_short_or_garbled_reading():
    with pytest.raises(model.ModelError):
        model.choose_code(np.linspace(1.1, 1.3, 100))
    readings = np.linspace(1.1, 1.3, 128)
    readings[7] = np.inf
    with pytest.raises(model.ModelError):
        model.choose_code(readings)


def test_segments_in_at_code_0x5a():
    # 0x5a: five thermometer segments and binary 1010
    assert model.segments_in(0x5A).tolist() == [True] * 5 + [False] * 2 + [True, False, True, False]
    with pytest.raises(model.ModelError):
        model.segments_in(128)


def test_ladder_step_is_one_lsb():
    params = round_circuit()
    lsb = UNIT / 32
    # 64 to 65: the 1-LSB segment opens in place of its closed switch of 1 Ohm
    assert float(model.ladder(65, 27.0, params) - model.ladder(64, 27.0, params)) == pytest.approx(lsb - 1.0,
                                                                                                    rel=1e-9)
    # from 15 to 16: the 8, 4, 2 and 1 segments close and one 16-LSB segment opens
    step = float(model.ladder(16, 27.0, params) - model.ladder(15, 27.0, params))
    assert step == pytest.approx(lsb + 3 * 1.0, rel=1e-9)


# error terms: which ones the 27 C trim of R_PTAT removes (Section 4)

def term_of(**errors):
    return model.term("test", round_circuit(r_tc=1.7e-4), model.Errors(**errors))


@pytest.mark.parametrize("source", ["resistor_ratio", "area_ratio", "mirror_ratio"])
def test_ptat_errors_are_removed_by_the_trim(source):
    result = term_of(**{source: 0.02})
    assert abs(result.untrimmed_mv) > 2.0
    assert result.trimmable
    assert abs(result.left_mv) < 0.02 * abs(result.untrimmed_mv)


@pytest.mark.parametrize("source", ["resistor_ratio", "area_ratio", "mirror_ratio"])
def test_ptat_errors_trim_to_within_the_quantisation(source):
    params = round_circuit(r_tc=1.7e-4)
    errors = model.Errors(**{source: 0.02})
    code, readings, trimmed = model.trimmed(params, errors)
    _, _, ideal = model.trimmed(params)
    lsb_mv = float(np.max(np.diff(readings))) * 1e3
    left_mv = float(np.max(np.abs(trimmed["1v2"] - ideal["1v2"]))) * 1e3
    assert code != 64
    assert left_mv <= lsb_mv


def test_ptat_error_sign_follows_the_source():
    # more R_PTAT gives more VREF, a bigger Q1 less
    assert term_of(resistor_ratio=0.01).untrimmed_mv > 0
    assert term_of(resistor_ratio=-0.01).untrimmed_mv < 0
    assert term_of(area_ratio=0.01).untrimmed_mv > 0


def test_resistor_ratio_error_is_the_papers_equation_5():
    # delta VREF = 2.5 VT ln 8 / R * R_PTAT * delta, then through the base divider
    params = round_circuit()
    state = model.core(27.0, 64, params)
    expected = 2.5 * float(state["ic1"]) * float(state["r_ptat"]) * 0.01 * 69.25 / 60 * 1e3
    assert term_of(resistor_ratio=0.01).untrimmed_mv == pytest.approx(expected, rel=0.02)


def test_pure_resistor_tc_error_is_not_trimmable():
    # every resistor gets the same extra TC: the ratio holds, but VBE2 moves with the current (eq. 7)
    result = term_of(resistor_tc1=5e-4, resistor_tc2=2e-6)
    assert abs(result.untrimmed_mv) < 1e-6
    assert not result.trimmable
    # -VT ln(1 + A dT + B dT^2) at 125 C, through the divider
    dt = 98.0
    expected = -float(model.thermal_voltage(125.0)) * math.log(1 + 5e-4 * dt + 2e-6 * dt * dt) * 69.25 / 60
    temps = model.TEMPS
    left = model.vref(temps, 64, round_circuit(r_tc=1.7e-4), model.Errors(resistor_tc1=5e-4, resistor_tc2=2e-6))
    nominal = model.vref(temps, 64, round_circuit(r_tc=1.7e-4))
    assert float((left["1v2"] - nominal["1v2"])[-1]) == pytest.approx(expected, rel=0.05)


def test_buffer_offset_is_not_trimmable():
    result = term_of(buffer_offset=1e-3)
    assert result.untrimmed_mv == pytest.approx(1.0, rel=1e-6)
    assert not result.trimmable
    # the trim takes the offset out at 27 C and leaves it back at the ends as a PTAT slope
    assert abs(result.left_mv) > 0.2


def test_end_tc_mismatch_comes_out_as_a_drift():
    params = round_circuit(r_tc=1.7e-4)
    temps = model.TEMPS
    nominal = model.vref(temps, 64, params)["1v2"]
    errors = model.Errors(end_tc=-3e-4)
    scale = model.trim_scale(params, 64, errors, float(model.vref(27.0, 64, params)["1v2"]))
    after = model.vref(temps, 64, params, errors, scale)["1v2"]
    left = after - nominal
    # zero at 27 C, opposite signs at the ends, and growing away from 27 C
    at_trim = float(model.vref(27.0, 64, params, errors, scale)["1v2"] - model.vref(27.0, 64, params)["1v2"])
    assert abs(at_trim) < 1e-9
    assert left[0] * left[-1] < 0
    assert abs(left[-1]) > 1e-3
    assert model.measure.box_drift_ppm(temps, after, 1.2) > model.measure.box_drift_ppm(temps, nominal, 1.2) + 5


def test_switch_tc_is_not_trimmable():
    params = round_circuit(r_tc=1.7e-4, closed=20.0)
    result = model.term("switch", params, model.Errors(switch_tc=4e-3))
    assert not result.trimmable
    assert result.left_mv != 0


def test_split_needs_every_random_source():
    params = round_circuit(r_tc=1.7e-4)
    spread = {name: 1e-3 for name in model.RANDOM}
    terms = model.split(params, {**spread, "buffer_offset": 0.3e-3})
    assert [term.source for term in terms][:len(model.RANDOM)] == list(model.RANDOM)
    del spread["mirror_ratio"]
    with pytest.raises(model.ModelError):
        model.split(params, spread)


def test_step_max_finds_the_msb_boundary():
    # closed switches of 10 Ohm: from 15 to 16 the step is one LSB plus three of them
    params = round_circuit(closed=10.0)
    state = model.core(27.0, 16, params)
    lsb_mv = 2.5 * float(state["ic1"]) * (UNIT / 32 + 30.0) * 69.25 / 60 * 1e3
    assert model.step_max_mv(params, temps=[27.0]) == pytest.approx(lsb_mv, rel=0.01)


# fits of block figures

def test_quadratic_fit_recovers_a_tc():
    temps = np.arange(-40.0, 126.0, 5.0)
    values = 965.0 * (1 + 1.7e-4 * (temps - 27) + 4e-7 * (temps - 27) ** 2)
    fitted = model.Quadratic.fit(temps, values)
    assert fitted.a0 == pytest.approx(965.0)
    assert fitted.a1 == pytest.approx(1.7e-4)
    assert fitted.a2 == pytest.approx(4e-7)


def test_power_law_fit_recovers_beta():
    temps = np.arange(-40.0, 126.0, 5.0)
    beta = 700 * (model.kelvin(temps) / model.kelvin(27.0)) ** -1.9
    fitted = model.PowerLaw.fit(temps, beta)
    assert fitted.ref == pytest.approx(700)
    assert fitted.exponent == pytest.approx(-1.9)
    with pytest.raises(model.ModelError):
        model.PowerLaw.fit(temps, -beta)


# noise

def test_noise_of_a_flat_density():
    frequency = np.logspace(1, 5, 81)
    # 100 nV/rtHz from 10 Hz to 100 kHz: 31.6 uV
    total, shares = model.noise_uv(frequency, {"flat": np.full(81, 1e-14)})
    assert total == pytest.approx(math.sqrt(1e-14 * (1e5 - 10)) * 1e6, rel=1e-3)
    assert shares == {"flat": pytest.approx(1.0)}


def test_noise_shares_in_both_orders():
    frequency = np.logspace(1, 5, 81)
    big, small = np.full(81, 3e-14), np.full(81, 1e-14)
    _, shares = model.noise_uv(frequency, {"a": big, "b": small})
    assert shares["a"] == pytest.approx(0.75)
    _, shares = model.noise_uv(frequency, {"a": small, "b": big})
    assert shares["b"] == pytest.approx(0.75)


def test_noise_refuses_a_short_band_or_a_bad_density():
    with pytest.raises(model.ModelError):
        model.noise_uv(np.logspace(2, 5, 61), {"flat": np.full(61, 1e-14)})
    density = np.full(81, 1e-14)
    density[4] = -1e-15
    with pytest.raises(model.ModelError):
        model.noise_uv(np.logspace(1, 5, 81), {"bad": density})


def test_noise_of_r_goes_through_the_ptat_gain():
    params = round_circuit()
    frequency = np.logspace(1, 5, 81)
    quiet = np.zeros(81)
    densities = model.noise_densities(params, 27.0, frequency, quiet, quiet)
    state = model.core(27.0, 64, params)
    # VB moves by (VT/IC + 2.5 R_PTAT) for each volt over R, in units of R
    gain = (float(model.thermal_voltage(27.0)) / float(state["ic1"]) + 2.5 * float(state["r_ptat"])) / float(state["r"])
    expected = (gain * 69.25 / 60) ** 2 * 4 * model.BOLTZMANN * 300.15 * float(state["r"])
    assert densities["R"][0] == pytest.approx(expected, rel=0.02)


def test_q3_share_is_a_ptat_error():
    # 10 % more Is in Q3 puts 10 % more of Q3's current through R_PTAT
    result = term_of(q3_ratio=0.1)
    params = round_circuit(r_tc=1.7e-4)
    state = model.core(27.0, 64, params)
    expected = 0.1 * float(state["ic3"]) * float(state["r_ptat"]) * 69.25 / 60 * 1e3
    assert result.untrimmed_mv == pytest.approx(expected, rel=0.02)
    assert result.trimmable


def test_q2_draw_works_against_q1_draw():
    params = round_circuit(r_tc=1.7e-4)
    q1 = model.term("q1", params, model.random_errors("npn_q1", 0.05))
    q2 = model.term("q2", params, model.random_errors("npn_q2", 0.05))
    # more Is in Q1 raises delta VBE; more Is in Q2 lowers it, lowers VBE2 and Q3's share
    assert q1.untrimmed_mv > 0 > q2.untrimmed_mv
    assert abs(q2.untrimmed_mv) > abs(q1.untrimmed_mv)
    with pytest.raises(model.ModelError):
        model.random_errors("npn_q4", 0.05)


# the untrimmed spread, the reach of the trim and the fraction of parts outside it

def test_spread_of_one_to_five():
    result = model.spread([1.0, 2.0, 3.0, 4.0, 5.0])
    assert result.n == 5
    assert result.mean == pytest.approx(3.0)
    assert result.sigma == pytest.approx(math.sqrt(2.5))
    # chi-square with 4 degrees of freedom: 9.4877 at 95 %, 0.71072 at 5 %
    assert result.low == pytest.approx(math.sqrt(2.5 * 4 / 9.48773), rel=1e-4)
    assert result.high == pytest.approx(math.sqrt(2.5 * 4 / 0.710723), rel=1e-4)


def test_spread_interval_of_a_hundred_samples():
    # the design review's 18.2 mV from 100 samples has a 90 % interval of 16.3 to 20.6 mV
    values = np.random.default_rng(5).normal(size=100)
    result = model.spread(values)
    assert result.low / result.sigma * 18.2 == pytest.approx(16.3, abs=0.05)
    assert result.high / result.sigma * 18.2 == pytest.approx(20.6, abs=0.05)
    assert model.sigma_sampling_error(100) == pytest.approx(1 / math.sqrt(198))


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.2] * 10, [1.0, float("nan"), 2.0], []])
def test_spread_refuses_too_few_equal_or_garbled_readings(values):
    with pytest.raises(model.ModelError):
        model.spread(values)


def test_reach_low_side_smaller():
    # code 0 reads 50 mV under the target, code 127 60 mV over it, sigma 10 mV
    result = model.reach(1.150, 1.260, 1.200, 0.010)
    assert result.below_mv == pytest.approx(50.0)
    assert result.above_mv == pytest.approx(60.0)
    assert result.below_sigma == pytest.approx(5.0)
    assert result.above_sigma == pytest.approx(6.0)
    assert result.smallest_sigma == pytest.approx(5.0)


def test_reach_high_side_smaller():
    result = model.reach(0.570, 0.6225, 0.600, 0.005)
    assert result.below_sigma == pytest.approx(6.0)
    assert result.above_sigma == pytest.approx(4.5)
    assert result.smallest_sigma == pytest.approx(4.5)


def test_reach_that_misses_the_target_is_negative():
    # a corner whose code 0 already reads above the target cannot trim a high part at all
    result = model.reach(1.205, 1.300, 1.200, 0.010)
    assert result.below_sigma == pytest.approx(-0.5)
    assert result.smallest_sigma == pytest.approx(-0.5)


@pytest.mark.parametrize("ends", [(1.26, 1.15), (1.2, float("nan"))])
def test_reach_refuses_ends_out_of_order_or_garbled(ends):
    with pytest.raises(model.ModelError):
        model.reach(*ends, 1.2, 0.01)
    with pytest.raises(model.ModelError):
        model.reach(1.15, 1.26, 1.2, 0.0)


def test_fraction_outside_is_the_normal_tails():
    # 3 sigma on both sides: 2 Q(3) = 0.26998 %
    assert model.fraction_outside(model.reach(1.17, 1.23, 1.2, 0.01)) == pytest.approx(2.69980e-3, rel=1e-4)
    # Q(2) + Q(4.5), in mV with the sigma in mV, in both orders
    assert model.fraction_outside((20.0, 45.0), 10.0) == pytest.approx(0.0227501 + 3.39767e-6, rel=1e-5)
    assert model.fraction_outside((45.0, 20.0), 10.0) == pytest.approx(0.0227501 + 3.39767e-6, rel=1e-5)
    with pytest.raises(model.ModelError):
        model.fraction_outside((45.0, 20.0))

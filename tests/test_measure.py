import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import (  # noqa: E402
    MeasureError,
    TrimError,
    box_drift_ppm,
    check_pin_codes,
    choose_code,
    cover_mv,
    ramp_reaches,
    read_figures,
    read_table,
    remove_ptat,
    settle_time,
    split_error,
    step_max_mv,
    trim_steps_mv,
    walk_codes,
    worst_error_pct,
)

CASES = ROOT / "tests" / "cases"


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


# read_table

def test_table_from_ngspice():
    t, vectors = read_table(CASES / "measure_ramp.txt", ["vdda", "out"])
    assert t.size == 21
    assert t[-1] == pytest.approx(20e-6, rel=1e-12)
    assert vectors["vdda"][12] == 3.3
    assert vectors["vdda"][11] == 2.97
    assert vectors["out"][-1] == 3.29989998
    assert vectors["out"][3] == 0.122790452


def test_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "nothing.txt", ["vref"])


def test_table_empty_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, "\n\n"), ["vref"])


def test_table_short_row(tmp_path):
    text = " 0.0e+00 1.2e+00 0.0e+00 3.3e+00\n 1.0e-06 1.2e+00 1.0e-06\n"
    with pytest.raises(MeasureError, match=":2:"):
        read_table(write(tmp_path, text), ["vref", "vdda"])


def test_table_wrong_column_count():
    with pytest.raises(MeasureError):
        read_table(CASES / "measure_ramp.txt", ["vdda"])


@pytest.mark.parametrize("token", ["1.2e+0x", "nan", "-inf", "1_2", "1e999"])
def test_table_garbled_value(tmp_path, token):
    text = f" 0.0e+00 1.2e+00\n 1.0e-06 {token}\n"
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, text), ["vref"])


def test_table_scales_differ(tmp_path):
    text = " 0.0e+00 1.2e+00 0.0e+00 3.3e+00\n 1.0e-06 1.2e+00 2.0e-06 3.3e+00\n"
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, text), ["vref", "vdda"])


# read_figures

def test_figures_from_ngspice_log():
    figures = read_figures((CASES / "measure_ramp.log").read_text())
    assert figures == {"t_out": 7.541796e-06, "v_out": 3.2999}


def test_figures_failed_meas_is_missing():
    text = (CASES / "measure_ramp.log").read_text()
    read_figures(text, required=["t_out", "v_out"])
    with pytest.raises(MeasureError, match="t_never"):
        read_figures(text, required=["t_out", "t_never"])


def test_figures_meas_fields_and_units():
    text = (
        "vmax                =  1.191544e+00 at=  6.000000e-06\n"
        "tdel                =  6.939822e-07 targ=  1.74e-06 trig=  1.05e-06\n"
        "Stack = 0 bytes.\n"
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "settle_us=-12.5\n"
    )
    figures = read_figures(text)
    assert figures["vmax"] == 1.191544
    assert figures["tdel"] == 6.939822e-07
    assert figures["settle_us"] == -12.5
    assert "TEMP" not in figures


@pytest.mark.parametrize("value", ["1.2.3", "failed", "nan", "", "1.2u"])
def test_figures_garbled(value):
    with pytest.raises(MeasureError, match="vref_err_pct"):
        read_figures(f"idd_ua = 41.0\nvref_err_pct = {value}\n")


def test_figures_conflicting_repeat():
    assert read_figures("pm_deg = 61.0\npm_deg = 61.0\n") == {"pm_deg": 61.0}
    with pytest.raises(MeasureError):
        read_figures("pm_deg = 61.0\npm_deg = 58.0\n")


# ramp_reaches

def test_ramp_ends_exactly_at_level():
    assert ramp_reaches(1e-6, 100e-6, 0.0, 3.0, 3.0) == 101e-6


def test_ramp_ends_short():
    with pytest.raises(MeasureError):
        ramp_reaches(1e-6, 100e-6, 0.0, 2.999, 3.0)


def test_ramp_midway():
    assert ramp_reaches(1e-6, 36e-6, 0.0, 3.6, 3.0) == pytest.approx(31e-6, rel=1e-12)
    assert ramp_reaches(0.0, 10e-6, 0.6, 3.6, 3.0) == pytest.approx(8e-6, rel=1e-12)
    assert ramp_reaches(0.0, 36e-6, 3.6, 0.0, 3.0) == pytest.approx(6e-6, rel=1e-12)


def test_ramp_matches_simulated_source():
    t, vectors = read_table(CASES / "measure_ramp.txt", ["vdda", "out"])
    rising = slice(2, 13)
    crossing = np.interp(3.0, vectors["vdda"][rising], t[rising])
    assert ramp_reaches(2e-6, 10e-6, 0.0, 3.3, 3.0) == pytest.approx(crossing, rel=1e-9)


@pytest.mark.parametrize("args", [
    (0.0, 0.0, 0.0, 3.3, 3.0),
    (0.0, -1e-6, 0.0, 3.3, 3.0),
    (0.0, 10e-6, 3.3, 3.3, 3.0),
    (0.0, 10e-6, 3.1, 3.6, 3.0),
    (0.0, float("nan"), 0.0, 3.3, 3.0),
])
def test_ramp_rejects(args):
    with pytest.raises(MeasureError):
        ramp_reaches(*args)


# settle_time

TAU = 2e-6


def exponential(t_ref=0.0, rising=False):
    t = np.linspace(0, 20 * TAU, 4001)
    decay = np.where(t < t_ref, 1.0, np.exp(-(t - t_ref) / TAU))
    return t, (1.0 - decay if rising else decay)


def test_settle_first_order_decay():
    t, v = exponential()
    assert settle_time(t, v, 0.0, 0.01, 0.0) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settle_first_order_rise():
    t, v = exponential(rising=True)
    assert settle_time(t, v, 1.0, 0.01, 0.0) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settle_counted_from_t_ref():
    t, v = exponential(t_ref=5e-6)
    assert settle_time(t, v, 0.0, 0.01, 5e-6) == pytest.approx(TAU * math.log(100), rel=1e-3)
    assert settle_time(t, v, 0.0, 0.01, 1e-6) == pytest.approx(4e-6 + TAU * math.log(100), rel=1e-3)


def test_settle_inside_from_t_ref():
    t, v = exponential()
    assert settle_time(t, v, 0.0, 0.01, 10 * TAU) == 0.0
    assert settle_time(t, v, 0.0, 0.01, t[-1]) == 0.0


def test_settle_last_excursion_counts():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    v = [0.0, 0.0, 0.05, 0.0, 0.0, 0.0]
    assert settle_time(t, v, 0.0, 0.01, 0.0) == pytest.approx(2.8)
    assert settle_time(t, v, 0.0, 0.01, 0.5) == pytest.approx(2.3)


def test_settle_enters_through_lower_edge():
    t = [0.0, 1.0, 2.0, 3.0]
    assert settle_time(t, [0.1, 0.05, -0.04, 0.0], 0.0, 0.01, 0.0) == pytest.approx(2.75)
    assert settle_time(t, [0.1, -0.05, 0.04, 0.0], 0.0, 0.01, 0.0) == pytest.approx(2.75)
    assert settle_time(t, [1.3, 1.25, 1.16, 1.2], 1.2, 0.01, 0.0) == pytest.approx(2.75)


def test_settle_t_ref_between_samples():
    t = [0.0, 1.0, 2.0]
    v = [0.1, 0.1, 0.0]
    assert settle_time(t, v, 0.0, 0.01, 1.5) == pytest.approx(0.4)
    assert settle_time(t, v, 0.0, 0.01, 1.95) == 0.0


def test_settle_ngspice_record():
    t, vectors = read_table(CASES / "measure_ramp.txt", ["vdda", "out"])
    crossing = 15e-6 + (3.29 - 3.28413869) / (3.29412544 - 3.28413869) * 1e-6
    assert settle_time(t, vectors["out"], 3.3, 0.01, 12e-6) == pytest.approx(crossing - 12e-6, rel=1e-9)


@pytest.mark.parametrize("t, v, t_ref", [
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.5], 0.0),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], -0.1),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 2.1),
    ([], [], 0.0),
    ([0.0, 1.0, 2.0], [0.0, 0.0], 0.0),
    ([0.0, 1.0, 1.0], [0.0, 0.0, 0.0], 0.0),
    ([0.0, 2.0, 1.0], [0.0, 0.0, 0.0], 0.0),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], 0.0),
])
def test_settle_rejects(t, v, t_ref):
    with pytest.raises(MeasureError):
        settle_time(t, v, 0.0, 0.01, t_ref)


# box_drift_ppm

def test_drift_box():
    temp = [-40.0, 27.0, 125.0]
    assert box_drift_ppm(temp, [1.2, 1.2033, 1.2], 1.2) == pytest.approx(16.6667, rel=1e-4)
    assert box_drift_ppm(temp, [1.2033, 1.2, 1.2011], 1.2) == pytest.approx(16.6667, rel=1e-4)
    assert box_drift_ppm(temp[::-1], [1.2, 1.2033, 1.2], 0.6) == pytest.approx(33.3333, rel=1e-4)


def test_drift_uses_whole_span():
    temp = [27.0, -40.0, 125.0, 85.0]
    v = [0.6, 0.6, 0.6, 0.60099]
    assert box_drift_ppm(temp, v, 0.6) == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("temp, v", [
    ([27.0], [1.2]),
    ([27.0, 27.0], [1.2, 1.21]),
    ([-40.0, 125.0], [1.2, float("nan")]),
    ([-40.0, float("inf")], [1.2, 1.2]),
    ([-40.0, 27.0, 125.0], [1.2, 1.2]),
])
def test_drift_rejects(temp, v):
    with pytest.raises(MeasureError):
        box_drift_ppm(temp, v, 1.2)


# worst_error_pct

def test_worst_error_positive():
    v = [1.2 * 0.997, 1.2, 1.2 * 1.004]
    assert worst_error_pct(v, 1.2) == pytest.approx(0.4, rel=1e-9)
    assert worst_error_pct(v[::-1], 1.2) == pytest.approx(0.4, rel=1e-9)


def test_worst_error_negative():
    v = [1.2 * 0.996, 1.2, 1.2 * 1.003]
    assert worst_error_pct(v, 1.2) == pytest.approx(-0.4, rel=1e-9)
    assert worst_error_pct(v[::-1], 1.2) == pytest.approx(-0.4, rel=1e-9)


def test_worst_error_low_range():
    assert worst_error_pct([0.5985, 0.6012], 0.6) == pytest.approx(-0.25, rel=1e-9)


@pytest.mark.parametrize("v, target", [([], 1.2), ([1.2, float("nan")], 1.2), ([1.2], 0.0)])
def test_worst_error_rejects(v, target):
    with pytest.raises(MeasureError):
        worst_error_pct(v, target)


# PTAT error taken out

def test_remove_ptat_flat():
    # a PTAT error of +30 mV at 27 C on a flat 1.2 V comes out whole at every temperature
    temp = np.array([-40.0, 27.0, 125.0])
    kelvin = temp + 273.15
    v = 1.2 + 0.030 * kelvin / 300.15
    assert remove_ptat(temp, v, 0.030) == pytest.approx([1.2, 1.2, 1.2], abs=1e-12)


def test_remove_ptat_sign_and_scale():
    temp = np.array([-40.0, 125.0])
    v = np.array([1.2, 1.2])
    # a negative error raises the hot end more than the cold one, in proportion to kelvin
    out = remove_ptat(temp, v, -0.030)
    assert out[0] == pytest.approx(1.2 + 0.030 * 233.15 / 300.15, rel=1e-12)
    assert out[1] == pytest.approx(1.2 + 0.030 * 398.15 / 300.15, rel=1e-12)
    assert remove_ptat(temp[::-1], v, -0.030) == pytest.approx(out[::-1], rel=1e-12)


def test_remove_ptat_other_trim_temperature():
    assert remove_ptat([0.0], [1.0], 0.1, temp_trim=0.0) == pytest.approx([0.9], rel=1e-12)


@pytest.mark.parametrize("temp, v, error", [([27.0], [1.2, 1.2], 0.01), ([-300.0], [1.2], 0.01),
                                            ([27.0], [float("nan")], 0.01), ([27.0], [1.2], float("nan"))])
def test_remove_ptat_rejects(temp, v, error):
    with pytest.raises(MeasureError):
        remove_ptat(temp, v, error)


# code walk

def switch_lines(code):
    return [int((code >> 4) > k) for k in range(7)] + [(code >> bit) & 1 for bit in range(4)]


def test_walk_visits_every_code_once():
    codes = walk_codes(128)
    assert sorted(codes) == list(range(128))
    assert list(codes[:9]) == [0, 1, 3, 2, 6, 7, 5, 4, 12]
    # the LSBs run backwards under an odd MSB count, so the MSB step keeps them
    assert list(codes[15:18]) == [8, 24, 25]


def test_walk_changes_one_line_a_step():
    codes = walk_codes(128)
    for a, b in zip(codes[:-1], codes[1:]):
        assert sum(x != y for x, y in zip(switch_lines(a), switch_lines(b))) == 1


@pytest.mark.parametrize("count", [0, 129])
def test_walk_rejects(count):
    with pytest.raises(MeasureError):
        walk_codes(count)


def pin_levels(codes, vddd=1.2):
    return np.array([[vddd * ((code >> bit) & 1) for code in codes] for bit in range(7)])


def test_pin_codes_match():
    codes = walk_codes(128)
    check_pin_codes(pin_levels(codes), 1.2, codes)


def test_pin_codes_swapped_steps_fail():
    codes = walk_codes(8)
    levels = pin_levels(codes)
    levels[:, [2, 3]] = levels[:, [3, 2]]
    with pytest.raises(MeasureError, match="step 2 set code 2, expected 3"):
        check_pin_codes(levels, 1.2, codes)


def test_pin_codes_msb_off_fails():
    codes = walk_codes(20)
    levels = pin_levels(codes)
    levels[4, 17] = 0.0
    with pytest.raises(MeasureError, match="step 17"):
        check_pin_codes(levels, 1.2, codes)


@pytest.mark.parametrize("level", [0.6, float("nan")])
def test_pin_codes_garbled_level_fails(level):
    codes = walk_codes(4)
    levels = pin_levels(codes)
    levels[0, 1] = level
    with pytest.raises(MeasureError):
        check_pin_codes(levels, 1.2, codes)


def test_pin_codes_wrong_shape_fails():
    with pytest.raises(MeasureError):
        check_pin_codes(np.zeros((6, 4)), 1.2, walk_codes(4))


# trim

def test_trim_steps():
    assert trim_steps_mv([1.1500, 1.1512, 1.1530]) == pytest.approx([1.2, 1.8], rel=1e-6)
    assert step_max_mv([1.1500, 1.1512, 1.1530]) == pytest.approx(1.8, rel=1e-6)
    assert step_max_mv([1.1500, 1.1518, 1.1530]) == pytest.approx(1.8, rel=1e-6)


def test_trim_full_ladder():
    v = 1.142 + 0.9e-3 * np.arange(128)
    steps = trim_steps_mv(v)
    assert len(steps) == 127
    assert min(steps) == pytest.approx(0.9, rel=1e-6)
    assert step_max_mv(v) == pytest.approx(0.9, rel=1e-6)


@pytest.mark.parametrize("v", [
    [1.1500, 1.1512, 1.1509, 1.1530],
    [1.1500, 1.1512, 1.1512, 1.1530],
    [1.1530, 1.1512, 1.1500],
])
def test_trim_backwards_or_stuck(v):
    with pytest.raises(TrimError):
        trim_steps_mv(v)
    with pytest.raises(TrimError):
        step_max_mv(v)


@pytest.mark.parametrize("v", [[1.2], [], [1.15, float("nan"), 1.16]])
def test_trim_steps_reject_input(v):
    with pytest.raises(MeasureError):
        trim_steps_mv(v)


def test_choose_code_nearest():
    v = [1.0, 1.25, 1.5]
    assert choose_code(v, 1.3) == 1
    assert choose_code(v, 1.45) == 2
    assert choose_code(v, 1.05) == 0
    assert choose_code(v, 2.0) == 2


def test_choose_code_tie_takes_lower():
    assert choose_code([1.0, 1.25, 1.5], 1.375) == 1
    assert choose_code([1.0, 1.25, 1.5], 1.125) == 0


def test_choose_code_rejects_empty():
    with pytest.raises(MeasureError):
        choose_code([], 1.2)


def test_cover():
    v = np.linspace(1.150, 1.260, 128)
    assert cover_mv(v, 1.200) == pytest.approx(50.0, rel=1e-9)
    assert cover_mv(v, 1.220) == pytest.approx(40.0, rel=1e-9)
    assert cover_mv(v, 1.170) == pytest.approx(20.0, rel=1e-9)
    assert cover_mv(v, 1.270) == pytest.approx(-10.0, rel=1e-9)
    assert cover_mv(v, 1.140) == pytest.approx(-10.0, rel=1e-9)


def test_cover_rejects():
    with pytest.raises(MeasureError):
        cover_mv([1.2], 1.2)
    with pytest.raises(MeasureError):
        cover_mv([1.15, float("nan")], 1.2)


def test_split_error():
    split = split_error(1.2125, 1.2003, 1.2)
    assert split.removed_mv == pytest.approx(12.2, rel=1e-9)
    assert split.residual_mv == pytest.approx(0.3, rel=1e-6)
    assert split.untrimmed_mv == pytest.approx(12.5, rel=1e-9)

    split = split_error(1.1900, 1.1995, 1.2)
    assert split.removed_mv == pytest.approx(-9.5, rel=1e-9)
    assert split.residual_mv == pytest.approx(-0.5, rel=1e-6)


def test_split_error_rejects_garbled():
    with pytest.raises(MeasureError):
        split_error("1.2x", 1.2, 1.2)
    with pytest.raises(MeasureError):
        split_error(1.2, float("nan"), 1.2)


# Level shifters

def test_wrong_levels_names_the_stuck_line():
    levels = {"g0": 3.58, "g1": 0.02, "sel": 1.9}
    expect = {"g0": True, "g1": False, "sel": True}
    assert measure.wrong_levels(levels, expect, 3.6) == ["sel"]


def test_wrong_levels_catches_swapped_polarity():
    levels = {"g0": 0.01, "g1": 3.6}
    assert measure.wrong_levels(levels, {"g0": True, "g1": False}, 3.6) == ["g0", "g1"]
    assert measure.wrong_levels(levels, {"g0": False, "g1": True}, 3.6) == []


def test_wrong_levels_half_rail_is_wrong_both_ways():
    # a line at half the rail is neither high nor low
    assert measure.wrong_levels({"a": 1.8}, {"a": True}, 3.6) == ["a"]
    assert measure.wrong_levels({"a": 1.8}, {"a": False}, 3.6) == ["a"]


@pytest.mark.parametrize("levels, expect, rail", [
    ({}, {"g0": True}, 3.6),
    ({"g0": float("nan")}, {"g0": True}, 3.6),
    ({"g0": "high"}, {"g0": True}, 3.6),
    ({"g0": 3.6}, {}, 3.6),
    ({"g0": 3.6}, {"g0": True}, 0.0),
])
def test_wrong_levels_rejects(levels, expect, rail):
    with pytest.raises(measure.MeasureError):
        measure.wrong_levels(levels, expect, rail)


def test_first_crossing_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 2.0, 2.0, 0.0])
    assert measure.first_crossing(t, v, 0.0, 1.0, True) == pytest.approx(1.5)
    assert measure.first_crossing(t, v, 0.0, 1.0, False) == pytest.approx(3.5)


def test_first_crossing_counts_from_t_from():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 2.0, 0.0, 0.0, 4.0, 4.0])
    # the first edge is before t_from; the second reaches 1.0 a quarter of the way up
    assert measure.first_crossing(t, v, 2.5, 1.0, True) == pytest.approx(3.25)


def test_first_crossing_none_when_stuck():
    t = np.array([0.0, 1.0, 2.0])
    assert measure.first_crossing(t, np.array([0.0, 0.4, 0.9]), 0.0, 1.0, True) is None


@pytest.mark.parametrize("t, v, t_from", [
    ([0.0, 1.0], [0.0], 0.0),
    ([0.0, 0.0], [0.0, 1.0], 0.0),
    ([0.0, 1.0], [0.0, float("nan")], 0.0),
    ([0.0, 1.0], [0.0, 1.0], 2.0),
])
def test_first_crossing_rejects(t, v, t_from):
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(t, v, t_from, 0.5, True)


# Settling to the run's own final value, and reading a run folder

def test_settle_to_final_rise():
    t, v = exponential(rising=True)
    v = 1.2 * v  # ends 2e-9 below 1.2 V; the band is 1% of that end
    final, settle = measure.settle_to_final(t, v, 0.0)
    assert final == pytest.approx(1.2, rel=1e-6)
    assert settle == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settle_to_final_band_follows_fraction():
    t, v = exponential(rising=True)
    # a 10% band is reached at ln(10) time constants, not ln(100)
    assert measure.settle_to_final(t, v, 0.0, 0.1)[1] == pytest.approx(TAU * math.log(10), rel=1e-3)


def test_settle_to_final_rejects_zero_end():
    t, v = exponential()
    v[-1] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.settle_to_final(t, v, 0.0)


def _run_folder(tmp_path, log, table):
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "out.txt").write_text(table)
    return tmp_path


def test_read_run(tmp_path):
    run = _run_folder(tmp_path, "event_s = 2e-05\nexpect_v = 0.6\n",
                      " 0.0 0.5\n 1e-05 0.6\n")
    figures, scale, vref = measure.read_run(run, "out.txt", ("event_s", "expect_v"))
    assert figures == {"event_s": 2e-05, "expect_v": 0.6}
    assert list(scale) == [0.0, 1e-05]
    assert list(vref) == [0.5, 0.6]


@pytest.mark.parametrize("log, table", [
    ("expect_v = 0.6\n", " 0.0 0.5\n"),                     # a required figure is missing
    ("event_s = 2e-05\nexpect_v = 0.6\n", " 0.0\n"),        # a short row
    ("event_s = 2e-05\nexpect_v = 0.6\n", ""),                # an empty table
])
def test_read_run_rejects(tmp_path, log, table):
    with pytest.raises(measure.MeasureError):
        measure.read_run(_run_folder(tmp_path, log, table), "out.txt", ("event_s", "expect_v"))


def test_read_run_missing_table(tmp_path):
    (tmp_path / "run.log").write_text("event_s = 2e-05\n")
    with pytest.raises(measure.MeasureError):
        measure.read_run(tmp_path, "out.txt", ("event_s",))


# read_raw_points

RAW = """\
Title: walk
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tv-sweep\tvoltage
\t1\tv(vref)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t5.000000000000e-01
\t1.200000000000e+00
\t-2.500000000000e-05
 1\t1.500000000000e+00
\t1.201000000000e+00
\t-2.600000000000e-05
"""


def test_raw_points_read_every_vector(tmp_path):
    path = tmp_path / "walk.raw"
    path.write_text(RAW)
    table = measure.read_raw_points(path)
    assert list(table) == ["v-sweep", "v(vref)", "i(vdd)"]
    assert table["v-sweep"].tolist() == [0.5, 1.5]
    assert table["v(vref)"].tolist() == [1.2, 1.201]
    assert table["i(vdd)"][1] == pytest.approx(-2.6e-5)


@pytest.mark.parametrize("change", [
    ("No. Points: 2", "No. Points: 3"),
    ("\t1.201000000000e+00", "\tnan"),
    ("\t1.201000000000e+00", "\tgarbled"),
    (" 1\t1.500000000000e+00", " 2\t1.500000000000e+00"),
    ("\t2\ti(vdd)\tcurrent", "\t2\tv(vref)\tvoltage"),
    ("Values:\n", ""),
])
def test_raw_points_refuse_a_broken_file(tmp_path, change):
    path = tmp_path / "walk.raw"
    path.write_text(RAW.replace(*change))
    with pytest.raises(MeasureError):
        measure.read_raw_points(path)


def test_raw_points_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw_points(tmp_path / "missing.raw")

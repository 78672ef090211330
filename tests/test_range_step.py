import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, range_step, step_excursion_pct  # noqa: E402
from post_run import figure  # noqa: E402
from post_run import run_post as run_script  # noqa: E402

US = 1e-6


# step_excursion_pct

def test_undershoot_on_a_falling_step():
    t = np.array([0, 1, 2, 3, 4, 5]) * US
    v = [1.2, 1.2, 0.9, 0.57, 0.59, 0.6]
    assert step_excursion_pct(t, v, 1 * US, 0.6) == pytest.approx(5.0)


def test_overshoot_on_a_rising_step():
    t = np.array([0, 1, 2, 3, 4, 5]) * US
    v = [0.6, 0.6, 0.9, 1.26, 1.21, 1.2]
    assert step_excursion_pct(t, v, 1 * US, 1.2) == pytest.approx(5.0)


def test_only_the_far_side_counts():
    # a falling step that rings back above its final value and a rising one that dips below
    t = np.array([0, 1, 2, 3, 4]) * US
    assert step_excursion_pct(t, [1.2, 1.2, 0.59, 0.62, 0.6], 1 * US, 0.6) == pytest.approx(10 / 6)
    assert step_excursion_pct(t, [0.6, 0.6, 1.206, 1.17, 1.2], 1 * US, 1.2) == pytest.approx(0.5)


def test_clean_approach_reads_zero():
    t = np.linspace(0, 20, 201) * US
    v = 0.6 + 0.6 * np.exp(-np.clip(t - 2 * US, 0, None) / (1 * US))
    assert step_excursion_pct(t, v, 2 * US, v[-1]) == 0.0


@pytest.mark.parametrize("dips", [(0.57, 0.585), (0.585, 0.57)])
def test_deeper_dip_wins_in_either_order(dips):
    t = np.array([0, 1, 2, 3, 4, 5, 6]) * US
    v = [1.2, 1.2, dips[0], 0.6, dips[1], 0.6, 0.6]
    assert step_excursion_pct(t, v, 1 * US, 0.6) == pytest.approx(5.0)


def test_samples_before_the_step_are_ignored():
    t = np.array([0, 1, 2, 3, 4, 5]) * US
    v = [1.2, 0.3, 1.2, 0.9, 0.594, 0.6]
    assert step_excursion_pct(t, v, 2 * US, 0.6) == pytest.approx(1.0)


@pytest.mark.parametrize("t, v, t_step, final", [
    ([], [], 0.0, 0.6),
    ([0, 1e-6, 2e-6], [1.2, 0.6], 0.0, 0.6),
    ([0, 1e-6, 2e-6], [1.2, math.nan, 0.6], 0.0, 0.6),
    ([0, 2e-6, 1e-6], [1.2, 0.6, 0.6], 0.0, 0.6),
    ([0, 1e-6, 2e-6], [1.2, 0.6, 0.6], 3e-6, 0.6),
    ([0, 1e-6, 2e-6], [1.2, 0.6, 0.6], 0.0, 0.0),
    ([0, 1e-6, 2e-6], [1.2, 0.6, 0.6], 0.0, "0.6 V"),
    ([0, 1e-6, 2e-6], [0.6, 0.6, 0.6], 0.0, 0.6),
])
def test_excursion_rejects(t, v, t_step, final):
    with pytest.raises(MeasureError):
        step_excursion_pct(t, v, t_step, final)


# range_step

def first_order(before, after, tau, t_step, dip=0.0):
    """A first-order step at t_step, with an optional dip of dip V at 3 tau."""
    t = np.linspace(0, 60, 6001) * US
    v = np.where(t < t_step, before, after + (before - after) * np.exp(-(t - t_step) / tau))
    v = v - dip * np.exp(-(((t - t_step - 3 * tau) / (0.2 * tau)) ** 2))
    return t, v


def test_settle_of_a_first_order_step():
    t, v = first_order(1.2, 0.6, 2 * US, 10 * US)
    excursion, settle, final = range_step(t, v, 10 * US, 1.2, 0.6)
    assert excursion == 0.0
    assert settle == pytest.approx(2 * US * math.log(100), rel=1e-3)
    assert final == pytest.approx(0.6, abs=1e-9)


def test_rising_step_with_overshoot():
    t, v = first_order(0.6, 1.2, 2 * US, 10 * US, dip=-0.05)
    excursion, settle, _ = range_step(t, v, 10 * US, 0.6, 1.2)
    # the bump sits where the approach has 0.6 * exp(-3) V left
    peak = 1.2 - 0.6 * math.exp(-3) + 0.05
    assert excursion == pytest.approx((peak - 1.2) / 1.2 * 100, rel=0.02)
    assert settle > 3 * 2 * US


def test_falling_step_with_undershoot():
    t, v = first_order(1.2, 0.6, 1 * US, 10 * US, dip=0.06)
    excursion, _, _ = range_step(t, v, 10 * US, 1.2, 0.6)
    bottom = 0.6 + 0.6 * math.exp(-3) - 0.06
    assert excursion == pytest.approx((0.6 - bottom) / 0.6 * 100, rel=0.02)


@pytest.mark.parametrize("before, after", [(0.6, 0.6), (1.2, 1.2), (-1.2, 0.6), (1.2, 0.0)])
def test_levels_that_make_no_step(before, after):
    t, v = first_order(1.2, 0.6, 1 * US, 10 * US)
    with pytest.raises(MeasureError):
        range_step(t, v, 10 * US, before, after)


def test_step_that_never_happened():
    t = np.linspace(0, 60, 601) * US
    v = np.full(t.size, 1.2)
    with pytest.raises(MeasureError, match="ends at"):
        range_step(t, v, 10 * US, 1.2, 0.6)


def test_not_settled_before_the_step():
    t, v = first_order(0.9, 0.6, 1 * US, 10 * US)
    with pytest.raises(MeasureError, match="at the step"):
        range_step(t, v, 10 * US, 1.2, 0.6)


# the post script on a run folder

def run_post(tmp_path, t, v, figures, table=True):
    return run_script("range_step_post.py", tmp_path, figures, "range_step.txt", list(zip(t, v)) if table else None)


FIGURES = {"step_s": 10e-6, "before_v": 1.2, "after_v": 0.6}


def test_post_prints_the_figures(tmp_path):
    t, v = first_order(1.2, 0.6, 1 * US, 10 * US, dip=0.06)
    result = run_post(tmp_path, t, v, FIGURES)
    assert result.returncode == 0, result.stderr
    bottom = 0.6 + 0.6 * math.exp(-3) - 0.06
    assert figure(result, "excursion_pct") == pytest.approx((0.6 - bottom) / 0.6 * 100, rel=0.02)
    assert figure(result, "final_v") == pytest.approx(0.6, abs=1e-6)
    assert 3 < figure(result, "settle_us") < 10


def test_post_missing_table_fails(tmp_path):
    t, v = first_order(1.2, 0.6, 1 * US, 10 * US)
    result = run_post(tmp_path, t, v, FIGURES, table=False)
    assert result.returncode == 1
    assert "range_step.txt" in result.stderr


def test_post_missing_figure_fails(tmp_path):
    t, v = first_order(1.2, 0.6, 1 * US, 10 * US)
    result = run_post(tmp_path, t, v, {"step_s": 10e-6, "before_v": 1.2})
    assert result.returncode == 1
    assert "after_v" in result.stderr


def test_post_garbled_table_fails(tmp_path):
    t, v = first_order(1.2, 0.6, 1 * US, 10 * US)
    run_post(tmp_path, t, v, FIGURES)
    table = tmp_path / "range_step.txt"
    table.write_text(table.read_text().replace("e-06", "e-0x", 1))
    result = run_post(tmp_path, t, v, FIGURES, table=False)
    assert result.returncode == 1
    assert "not a number" in result.stderr

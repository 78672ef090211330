import pytest

from post_run import figure
from post_run import run_post as run_script

# code 64 on the 0.6 V range: G0 to G3 low, G4 to G10 and SEL at VDDA
RESET_PATTERN = {**{f"g{k}": 0.0 if k < 4 else 3.3 for k in range(11)}, "sel": 3.3}


def run_post(tmp_path, levels, expect_v=0.6, final=0.6, drop=()):
    figures = {"event_s": 1e-6, "expect_v": expect_v, "vdda_end_v": 3.3}
    figures.update({f"{line}_end_v": level for line, level in levels.items()})
    figures = {name: value for name, value in figures.items() if name not in drop}
    rows = [(k * 1e-6, final * (1 - 0.5 * (k < 2))) for k in range(20)]
    return run_script("sequence_post.py", tmp_path, figures, "sequence.txt", rows)


def test_reset_pattern_is_right(tmp_path):
    result = run_post(tmp_path, RESET_PATTERN)
    assert result.returncode == 0, result.stderr
    assert figure(result, "wrong_lines") == 0
    assert figure(result, "settle_us") == pytest.approx(1.0, abs=0.05)


def test_each_wrong_line_counts(tmp_path):
    levels = dict(RESET_PATTERN, g0=3.3, g7=0.0)
    result = run_post(tmp_path, levels)
    assert figure(result, "wrong_lines") == 2
    assert "g0" in result.stderr and "g7" in result.stderr


@pytest.mark.parametrize("expect_v, sel, wrong", [(0.6, 3.3, 0), (0.6, 0.0, 1), (1.2, 0.0, 0), (1.2, 3.3, 1)])
def test_range_select_follows_the_range(tmp_path, expect_v, sel, wrong):
    result = run_post(tmp_path, dict(RESET_PATTERN, sel=sel), expect_v=expect_v, final=expect_v)
    assert figure(result, "wrong_lines") == wrong


def test_a_line_halfway_is_wrong(tmp_path):
    result = run_post(tmp_path, dict(RESET_PATTERN, g5=1.65))
    assert figure(result, "wrong_lines") == 1


def test_missing_level_fails(tmp_path):
    result = run_post(tmp_path, RESET_PATTERN, drop=("g10_end_v",))
    assert result.returncode == 1
    assert "g10_end_v" in result.stderr


def test_garbled_level_fails(tmp_path):
    result = run_post(tmp_path, dict(RESET_PATTERN, g3="3.3.3"))
    assert result.returncode == 1

import pytest

from post_run import figure
from post_run import run_post as run_script


def run_post(tmp_path, final, target, drop=()):
    # VDDA reaches 3.0 V at 10 us on a 11 us ramp to 3.3 V; VREF steps to final at 14 us
    figures = {"ramp_s": 11e-6, "ramp_v": 3.3, "target_v": target}
    figures = {name: value for name, value in figures.items() if name not in drop}
    rows = [(k * 1e-6, 0.0 if k < 14 else final) for k in range(40)]
    return run_script("startup_post.py", tmp_path, figures, "startup.txt", rows)


@pytest.mark.parametrize("final, target, error", [(1.212, 1.2, 1.0), (1.188, 1.2, 1.0), (0.594, 0.6, 1.0),
                                                  (1.2, 0.6, 100.0), (0.6, 1.2, 50.0)])
def test_error_against_the_target(tmp_path, final, target, error):
    result = run_post(tmp_path, final, target)
    assert result.returncode == 0, result.stderr
    assert figure(result, "err_pct") == pytest.approx(error, rel=1e-3)
    assert figure(result, "settle_us") == pytest.approx(4.0, abs=0.1)


def test_missing_target_fails(tmp_path):
    result = run_post(tmp_path, 1.2, 1.2, drop=("target_v",))
    assert result.returncode == 1
    assert "target_v" in result.stderr

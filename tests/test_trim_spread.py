import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import trim_spread  # noqa: E402

TEMPS = trim_spread.TEMPS


def write_sweep(folder, name, label, vref):
    """A sweep as the trim bench writes it: two halves from 25 C, wrdata's columns."""
    for half, temps in (("down", TEMPS[TEMPS <= 25][::-1]), ("up", TEMPS[TEMPS >= 25])):
        rows = [f" {t:.6e} {vref[np.flatnonzero(TEMPS == t)[0]]:.9e} {t:.6e} 0.0" for t in temps]
        (folder / f"{name}_{label}_{half}.txt").write_text("\n".join(rows) + "\n")


def write_part(root, seed, offset, code=64, also_offset=None):
    folder = root / f"typical_sample_{seed}"
    folder.mkdir()
    (folder / "command.log").write_text(f"code = {code}\ncode_also = {code + 1}\n")
    for suffix, shift in (("", offset), ("_also", offset if also_offset is None else also_offset)):
        for label, target in (("1v2", 1.2), ("0v6", 0.6)):
            write_sweep(folder, "sweep" + suffix, label, np.full(TEMPS.size, target + shift * target / 1.2))
    return folder


def test_band_of_known_parts():
    errors = np.array([[-1e-3, 0.0], [0.0, 1e-3], [1e-3, 2e-3]])
    mean, three_sigma, figure = trim_spread.band(errors)
    assert mean == pytest.approx([0.0, 1e-3])
    assert three_sigma == pytest.approx([3e-3, 3e-3])
    # |mean| + 3 sigma is largest at the second temperature
    assert figure == pytest.approx(4e-3)


def test_band_takes_the_magnitude_of_a_negative_mean():
    errors = -np.array([[1e-3, 0.0], [2e-3, 0.0], [3e-3, 0.0]])
    _, _, figure = trim_spread.band(errors)
    assert figure == pytest.approx(2e-3 + 3e-3)
    assert trim_spread.band(errors[::-1])[2] == pytest.approx(figure)


def test_too_few_parts_fail():
    with pytest.raises(trim_spread.SpreadError):
        trim_spread.band(np.zeros((2, 5)))


def test_summary_reads_parts_from_their_folders(tmp_path):
    offsets = [-0.6e-3, -0.1e-3, 0.3e-3, 0.8e-3]
    parts = [trim_spread.read_part(write_part(tmp_path, seed, offset, code=60 + seed))
             for seed, offset in enumerate(offsets, start=1)]
    result = trim_spread.summary(parts, "")["1v2"]
    sigma = np.std(offsets, ddof=1)
    assert result["figure_pct"] == pytest.approx((abs(np.mean(offsets)) + 3 * sigma) / 1.2 * 100)
    assert result["worst_seed"] == 4 and result["worst_code"] == 64
    assert result["worst_pct"] == pytest.approx(0.8e-3 / 1.2 * 100)
    low, high = result["interval_pct"]
    assert low <= result["figure_pct"] * 1.001 and high >= low
    # the 0.6 V range sees half the error in volts, so the same share in %
    assert trim_spread.summary(parts, "")["0v6"]["figure_pct"] == pytest.approx(result["figure_pct"])


def test_missing_sweep_fails(tmp_path):
    folder = write_part(tmp_path, 1, 0.0)
    (folder / "sweep_also_0v6_up.txt").unlink()
    with pytest.raises(trim_spread.SpreadError):
        trim_spread.read_part(folder)


def test_missing_code_fails(tmp_path):
    folder = write_part(tmp_path, 1, 0.0)
    (folder / "command.log").write_text("code = 64\n")
    with pytest.raises(trim_spread.SpreadError, match="code_also"):
        trim_spread.read_part(folder)


def test_garbled_figure_fails(tmp_path):
    folder = write_part(tmp_path, 1, 0.0)
    (folder / "command.log").write_text("code = 6x4\ncode_also = 65\n")
    with pytest.raises(trim_spread.SpreadError):
        trim_spread.read_part(folder)


def test_histogram_bins_codes():
    assert trim_spread.histogram([0, 7, 8, 64, 127]) == [(0, 7, 2), (8, 15, 1), (64, 71, 1), (120, 127, 1)]

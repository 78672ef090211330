import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import trim_spread  # noqa: E402

NAMES = [name for name, _, _ in trim_spread.FIGURES]


def write_log(path, values, skip=()):
    path.write_text("".join(f"{name} = {values.get(name, 1.0)}\n" for name in NAMES if name not in skip))
    return path


def test_spread_of_known_values(tmp_path):
    samples = [trim_spread.read_sample(write_log(tmp_path / f"log{k}", {"untrimmed_mv": v, "code": c}))
               for k, (v, c) in enumerate([(-10.0, 40), (2.0, 70), (14.0, 82)])]
    rows = dict((row[0], row[2:]) for row in trim_spread.spread(samples))
    mean, sigma, least, greatest = rows["untrimmed error at code 64, 27 C, 1.2 V range"]
    assert (mean, sigma, least, greatest) == pytest.approx((2.0, 12.0, -10.0, 14.0))
    assert rows["chosen code"][2:] == pytest.approx((40, 82))


def test_order_of_samples_does_not_matter(tmp_path):
    a = trim_spread.read_sample(write_log(tmp_path / "a", {"cover_mv": 3.0}))
    b = trim_spread.read_sample(write_log(tmp_path / "b", {"cover_mv": -1.0}))
    assert trim_spread.spread([a, b]) == trim_spread.spread([b, a])


def test_missing_figure_fails(tmp_path):
    with pytest.raises(trim_spread.SpreadError, match="err_0v6_pct"):
        trim_spread.read_sample(write_log(tmp_path / "log", {}, skip=("err_0v6_pct",)))


def test_garbled_figure_fails(tmp_path):
    log = write_log(tmp_path / "log", {})
    log.write_text(log.read_text().replace("code = 1.0", "code = 6x4"))
    with pytest.raises(trim_spread.SpreadError):
        trim_spread.read_sample(log)


def test_one_sample_is_no_spread(tmp_path):
    with pytest.raises(trim_spread.SpreadError):
        trim_spread.spread([trim_spread.read_sample(write_log(tmp_path / "log", {}))])

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import bench_times  # noqa: E402


def run_folder(root, bench, run, start, end):
    folder = root / bench / run
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", end)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))
    return folder


def test_each_run_spans_its_first_and_last_file(tmp_path):
    run_folder(tmp_path, "trim", "typical_sample_1", 1000.0, 1090.0)
    run_folder(tmp_path, "trim", "typical_sample_2", 1000.0, 1250.0)
    run_folder(tmp_path, "function", "typical", 2000.0, 2050.0)
    found = bench_times.bench_seconds(tmp_path)
    assert found["trim"] == (2, pytest.approx(340.0), pytest.approx(250.0))
    assert found["function"] == (1, pytest.approx(50.0), pytest.approx(50.0))


def test_a_run_with_one_file_fails(tmp_path):
    folder = run_folder(tmp_path, "psrr", "typical", 0.0, 10.0)
    (folder / "run.log").unlink()
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_seconds(tmp_path)


def test_an_empty_run_folder_fails(tmp_path):
    (tmp_path / "noise").mkdir()
    with pytest.raises(bench_times.TimesError):
        bench_times.bench_seconds(tmp_path)

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402


def test_parse_takes_the_wanted_figures():
    stdout = "tsettle             =  4.1e-06\ntsettle_us = 4.15922E-06\nvbg_end = 1.20131\n"
    assert crossings.parse(stdout, ["tsettle_us", "vbg_end"]) == {"tsettle_us": "4.159e-06", "vbg_end": "1.201"}


def test_parse_marks_missing_and_garbled_figures():
    values = crossings.parse("vbg_end = 1.2.3\n", ["vbg_end", "tsettle_us"])
    assert values == {"vbg_end": "unreadable", "tsettle_us": "missing"}


def test_variant_sets_one_parameter(tmp_path):
    deck = crossings.variant("core_start", {"start": 2})
    assert ".param start=2\n" in deck.read_text()
    assert ".param start=0\n" not in deck.read_text()


def test_variant_without_the_parameter_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.variant("core_dc", {"start": 2})


@pytest.mark.parametrize("failed_corner, code", [(None, 0), ("fast_hot", 1), ("fs_hot", 1)])
def test_main_fails_when_a_run_fails(tmp_path, monkeypatch, failed_corner, code):
    def fake_run(deck, corner, wanted):
        return {name: "1" for name in wanted}, corner == failed_corner

    out = tmp_path / "crossings.rst"
    monkeypatch.setattr(crossings, "run", fake_run)
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--bench", "core_loop", "--out", str(out)])
    assert crossings.main() == code
    text = out.read_text()
    assert text.count("(run failed)") == (0 if failed_corner is None else 1)
    if failed_corner:
        assert f"   * - {failed_corner} (run failed)" in text


CASES = ROOT / "tests" / "cases"


def test_fallback_log_counts_as_failed():
    assert crossings.fell_back(CASES / "ngspice_fallback.log")


def test_converged_log_passes():
    assert not crossings.fell_back(CASES / "ngspice_converged.log")


def test_missing_log_counts_as_failed(tmp_path):
    assert crossings.fell_back(tmp_path / "none.log")


@pytest.mark.parametrize("log, failed", [("ngspice_converged.log", False), ("ngspice_fallback.log", True)])
def test_run_marks_a_fallback(tmp_path, monkeypatch, log, failed):
    # blocksim printed every figure and exited 0; only its log tells the fallback
    class Done:
        returncode = 0
        stdout = "vn_uv = 45.1\n"

    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Done())
    folder = tmp_path / "build/blocks/top_noise_code0.ss_bcs_cold.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text((CASES / log).read_text())
    values, run_failed = crossings.run(tmp_path / "top_noise_code0.sp", "ss_bcs_cold", ["vn_uv"])
    assert values == {"vn_uv": "45.1"}
    assert run_failed == failed

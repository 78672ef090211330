"""The ngspice run that the command benches share: a clean run passes, an error fails."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import command  # noqa: E402

DIVIDER = """divider, known answer 0.25 V
V1 a 0 1
R1 a b 3k
R2 b 0 1k
.control
op
print v(b)
.endc
.end
"""


def test_clean_run(tmp_path):
    deck = tmp_path / "ok.sp"
    deck.write_text(DIVIDER)
    ok, text = command.ngspice(deck, tmp_path / "ok.log")
    assert ok
    assert "v(b) = 2.500000e-01" in text


def test_unknown_model_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text(DIVIDER.replace("R2 b 0 1k", "Q1 b b 0 nomodel"))
    ok, _ = command.ngspice(deck, tmp_path / "bad.log")
    assert not ok


def test_missing_deck_fails(tmp_path):
    ok, _ = command.ngspice(tmp_path / "none.sp", tmp_path / "none.log")
    assert not ok


# node b sits between two capacitors, so the operating point has no DC path there
FLOATING = """floating node, found only by the transient fallback
V1 a 0 1
C1 a b 1p
C2 b 0 1p
.control
op
print v(b)
.endc
.end
"""


def test_fallback_fails(tmp_path):
    deck = tmp_path / "floating.sp"
    deck.write_text(FLOATING)
    ok, text = command.ngspice(deck, tmp_path / "floating.log")
    assert ok
    with pytest.raises(command.measure.MeasureError, match="transient fallback"):
        command.check_operating_point(text, "floating.sp")


def test_converged_operating_point_passes(tmp_path):
    deck = tmp_path / "ok.sp"
    deck.write_text(DIVIDER)
    _, text = command.ngspice(deck, tmp_path / "ok.log")
    command.check_operating_point(text, "ok.sp")


def test_entry_exits_1_on_a_measurement_error(capsys):
    def main():
        raise command.measure.MeasureError("no value")
    with pytest.raises(SystemExit) as stop:
        command.entry(main, "bench")
    assert stop.value.code == 1
    assert "bench: no value" in capsys.readouterr().err

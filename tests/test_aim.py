import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import aim  # noqa: E402

TEMPS = np.arange(-40, 126, 5)


def write_run(folder, curve_1v2, at_27):
    """A nominal trim run's sweeps as the trim bench writes them."""
    folder.mkdir()
    for label, scale in (("1v2", 1.0), ("0v6", 0.5)):
        vref = curve_1v2 * scale
        for half, temps in (("down", TEMPS[TEMPS <= 25][::-1]), ("up", TEMPS[TEMPS >= 25])):
            rows = [f" {t:.6e} {vref[np.flatnonzero(TEMPS == t)[0]]:.9e} {t:.6e} 0.0" for t in temps]
            (folder / f"sweep_{label}_{half}.txt").write_text("\n".join(rows) + "\n")
        extra = " 2.7e+01 0.0" if label == "0v6" else ""
        (folder / f"sweep_{label}_27.txt").write_text(f" 2.7e+01 {at_27 * scale:.9e} 2.7e+01 0.0{extra}\n")
    return folder


def test_box_centre_of_a_known_curve():
    vref = np.array([1.199, 1.2005, 1.200])
    assert aim.box_centre(1.2005, vref) == pytest.approx(-0.00075)


def test_a_curve_peaking_at_27_c_raises_the_aim(tmp_path):
    # peak 1.2 V at 27 C, 1.1 mV lower at both ends: the box centre lies 0.55 mV under the peak
    curve = 1.2 - 1.1e-3 * ((TEMPS - 27.0) / 98.0) ** 2
    folder = write_run(tmp_path / "nominal", curve, 1.2)
    assert aim.aim_for(folder) == pytest.approx(2.4 - 0.5 * (curve.max() + curve.min()), abs=1e-8)
    assert aim.aim_for(folder) == pytest.approx(1.20055, abs=2e-5)
    # with the trim's move in proportion to absolute temperature, the box of the moved curve is centred
    ptat = aim.aim_for_ptat(folder)
    moved = curve + (ptat - 1.2) * (TEMPS + 273.15) / 300.15
    assert (moved.max() + moved.min()) / 2 == pytest.approx(1.2, abs=1e-8)
    assert abs(ptat - aim.aim_for(folder)) < 1e-4


def test_a_missing_sweep_fails(tmp_path):
    folder = write_run(tmp_path / "nominal", np.full(TEMPS.size, 1.2), 1.2)
    (folder / "sweep_1v2_up.txt").unlink()
    with pytest.raises(aim.measure.MeasureError):
        aim.aim_for(folder)

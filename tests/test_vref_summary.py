import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import vref_summary  # noqa: E402

LOG = """\
vref_reset_v = 6.006000e-01
vref_1v2_v = 1.201320e+00
vref_0v6_v = 6.006600e-01
vref_err_pct = 1.1e-01
"""


def test_summary_of_both_ranges():
    line = vref_summary.summary(LOG)
    assert "1.2013 V on the 1.2 V range (+0.110 %)" in line
    assert "0.6007 V on the 0.6 V range (+0.110 %)" in line
    assert "0.6006 V after reset" in line


def test_ranges_are_not_swapped():
    line = vref_summary.summary(LOG.replace("1.201320e+00", "1.1988e+00"))
    assert "1.1988 V on the 1.2 V range (-0.100 %)" in line


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG.replace("vref_0v6_v", "vref_other"))
    assert vref_summary.main(["vref_summary.py", str(path)]) == 1
    assert vref_summary.main(["vref_summary.py", str(tmp_path / "none.log")]) == 1


def test_garbled_figure_fails():
    with pytest.raises(vref_summary.measure.MeasureError):
        vref_summary.summary(LOG.replace("1.201320e+00", "1.2o1"))

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import datasheet  # noqa: E402


@pytest.mark.parametrize("entries", [
    [("typical", 1.0, "extracted"), ("fast_hot", 3.0, "extracted")],
    [("fast_hot", 3.0, "extracted"), ("typical", 1.0, "extracted")],
])
def test_worst_of_a_max_row_is_the_largest(entries):
    assert datasheet.worst({"max": 5}, entries)[0] == "fast_hot"


@pytest.mark.parametrize("entries", [
    [("typical", 60.0, "x"), ("slow_cold", 58.0, "x")],
    [("slow_cold", 58.0, "x"), ("typical", 60.0, "x")],
])
def test_worst_of_a_min_row_is_the_smallest(entries):
    assert datasheet.worst({"min": 40}, entries)[0] == "slow_cold"


@pytest.mark.parametrize("entries", [
    [("a", 0.2, "x"), ("b", -0.3, "x")],
    [("b", -0.3, "x"), ("a", 0.2, "x")],
])
def test_worst_of_a_window_is_furthest_from_zero(entries):
    assert datasheet.worst({"min": -0.5, "max": 0.5}, entries)[1] == -0.3


@pytest.mark.parametrize("entries", [
    [("slow_cold", 0.867, "x"), ("fast_hot", 0.8679, "x")],
    [("fast_hot", 0.8679, "x"), ("slow_cold", 0.867, "x")],
])
def test_worst_of_an_uneven_window_is_nearest_its_lower_bound(entries):
    assert datasheet.worst({"min": 0.8, "max": 1.25}, entries)[0] == "slow_cold"


@pytest.mark.parametrize("entries", [
    [("slow_cold", 0.85, "x"), ("fast_hot", 1.22, "x")],
    [("fast_hot", 1.22, "x"), ("slow_cold", 0.85, "x")],
])
def test_worst_of_an_uneven_window_is_nearest_its_upper_bound(entries):
    assert datasheet.worst({"min": 0.8, "max": 1.25}, entries)[0] == "fast_hot"


def test_limit_text():
    assert datasheet.limit_text({"max": 1.5, "unit": "mV"}) == "at most 1.5 mV"
    assert datasheet.limit_text({"min": 40, "unit": "dB"}) == "at least 40 dB"
    assert datasheet.limit_text({"min": -0.5, "max": 0.5, "unit": "%"}) == "-0.5 to 0.5 %"


def test_corner_of_a_sample_folder():
    assert datasheet.corner_of("slow_cold_sample_3") == "slow_cold"
    assert datasheet.corner_of("typical") == "typical"


def test_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\nnoise,typical,4x,uV,extracted\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path)


def test_values_are_read(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\nnoise,typical,45.4,uV,extracted\nnoise,fast_hot,50.8,uV,extracted\n")
    values = datasheet.read_values(tmp_path)
    assert values["noise"] == [("typical", 45.4, "extracted"), ("fast_hot", 50.8, "extracted")]


def supply_cells(values):
    """The cells of row supply_current in the specification table that the writer gives for values."""
    line = next(line for line in datasheet.spec_table(values).splitlines() if line.startswith("| supply_current |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_supply_current_judged_at_typical_alone_says_so_in_the_worst_column():
    cells = supply_cells({"supply_current": [("typical", 90.69, "extracted")]})
    assert cells[3] == "90.69 uA"
    assert cells[4] == "judged at typical alone; the VDDA current at fast_hot is above 120 uA"


def test_supply_current_with_a_figure_beyond_typical_gives_that_figure():
    for entries in ([("typical", 90.69, "extracted"), ("fast_hot", 110.0, "extracted")],
                    [("fast_hot", 110.0, "extracted"), ("typical", 90.69, "extracted")]):
        assert supply_cells({"supply_current": entries})[4] == "110 uA (fast_hot)"


def term(untrimmed, untrimmed_0v6, left, left_0v6, trimmable=False):
    return datasheet.model.Term("range_divider", untrimmed, untrimmed_0v6, left, left_0v6, trimmable)


def test_a_source_on_the_0v6_range_alone_is_not_read_as_no_error():
    assert datasheet.removes_text(term(0.0, 0.224, 0.0, 0.224)) == "no"
    assert datasheet.removes_text(term(0.0, 0.0, 0.0, -0.224)) == "no"


def test_no_error_whatever_the_sign_of_rounding_noise():
    assert datasheet.removes_text(term(0.0, 0.0, 0.0, 0.0)) == "no error"
    assert datasheet.removes_text(term(0.0, 0.0, -1e-9, -1e-9)) == "no error"
    assert datasheet.removes_text(term(0.0, 0.0, 0.0006, 0.0)) == "no"


def test_a_trimmable_source_reads_yes():
    assert datasheet.removes_text(term(1.612, 0.806, 0.001, 0.0, trimmable=True)) == "yes"

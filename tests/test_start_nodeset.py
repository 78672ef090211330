import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import start_nodeset as start  # noqa: E402

VDDA, VDDD = 3.3, 1.2


def test_logic_levels_snap_to_their_rail_only_inside_the_band():
    assert start.logic_level(0.01, VDDA, VDDD) == "0"
    assert start.logic_level(1.19, VDDA, VDDD) == "{vddd}"
    assert start.logic_level(3.29, VDDA, VDDD) == "{vdd}"
    # a stacked node between the rails keeps its volts
    assert start.logic_level(0.5, VDDA, VDDD) == "0.5"
    assert start.logic_level(1.031, VDDA, VDDD) == "1.031"


def test_analog_levels_count_from_the_nearer_half():
    assert start.analog_level(2.44, VDDA) == "{vdd-0.86}"
    assert start.analog_level(3.2999999, VDDA) == "{vdd}"
    assert start.analog_level(1.2001, VDDA) == "1.2"
    assert start.analog_level(0.0000001, VDDA) == "0"
    # a factor of two or a swapped rail shows
    assert start.analog_level(1.22, VDDA) != start.analog_level(2.44, VDDA)


def test_range_and_corner_choices_take_each_side_in_its_place():
    assert start.by_range("1.2", "1.2") == "1.2"
    assert start.by_range("1.2", "0.6") == "{range_sel == 1 ? (0.6) : (1.2)}"
    assert start.by_range("{vdd-1.257}", "1.308") == "{range_sel == 1 ? (1.308) : (vdd-1.257)}"
    both = start.by_corner({"slow_cold": "0.342", "typical": "0.446"})
    assert both == "{vdd < 3.15 ? (0.342) : (0.446)}"
    assert start.by_corner({"slow_cold": "0", "typical": "0"}) == "0"


def test_include_lines_fail_on_a_net_missing_at_one_corner():
    states = start.STATES
    found = {state: {"v(xdut.xopen.vbg)": 1.2} for state in states}
    solved = {"slow_cold": (found, 3.0, 1.08), "typical": (found, VDDA, VDDD)}
    assert start.include_lines(solved, ["xdut.xopen.vbg"], set()) == [".nodeset v(xdut.xopen.vbg)=1.2"]
    short = {state: {} for state in states}
    with pytest.raises(measure.MeasureError, match="slow_cold"):
        start.include_lines({"slow_cold": (short, 3.0, 1.08), "typical": (found, VDDA, VDDD)},
                            ["xdut.xopen.vbg"], set())


def test_open_loop_names_sit_one_level_higher():
    text = "* For decks that x\n.nodeset v(xdut.xopen.vbg)=1.2\n.nodeset v(xdut.vb)=1.04\n.nodeset v(vref)=1.2\n"
    lines = start.open_loop(text).splitlines()
    assert ".nodeset v(xdut.vbg)=1.2" in lines
    assert ".nodeset v(vb)=1.04" in lines
    assert ".nodeset v(vref)=1.2" in lines
    with pytest.raises(measure.MeasureError, match="baitrim_open"):
        start.open_loop(".nodeset v(xdut.vfb)=1.2\n")

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import trim  # noqa: E402

VDDA, VDDD = 3.3, 1.2


def walk_table(codes, flip=None):
    """A walk's table as ngspice would print it: pins, switch gates and the range select at each step."""
    steps = len(codes)
    table = {"v(v-sweep)": np.arange(steps) + 0.5}
    for bit in range(7):
        table[f"v(trim{bit})"] = np.array([VDDD * (code >> bit & 1) for code in codes], dtype=float)
    for step, code in enumerate(codes):
        for line, high in trim.expected_lines(code, step == trim.CODES).items():
            table.setdefault(f"v(xdut.xopen.{line})", np.zeros(steps))[step] = VDDA if high else 0.0
    if flip:
        line, step = flip
        key = f"v(xdut.xopen.{line})"
        table[key][step] = VDDA - table[key][step]
    return table


def walk_codes():
    codes = measure.walk_codes(trim.CODES)
    return np.append(codes, codes[-1])


def test_expected_lines_short_the_segments_out_of_circuit():
    # code 64: thermometer segments 0 to 3 and no binary segment in circuit
    want = trim.expected_lines(64, 0)
    assert [want[f"g{k}"] for k in range(11)] == [False] * 4 + [True] * 7
    assert want["sel"] is False
    # code 127: every segment in, so every switch open; the 0.6 V range raises SEL
    want = trim.expected_lines(127, 1)
    assert not any(want[f"g{k}"] for k in range(11)) and want["sel"] is True
    # code 5 (0000101): binary segments of 4 and 1 LSB in, G8 and G10 low
    want = trim.expected_lines(5, 0)
    assert [want[f"g{k}"] for k in range(7, 11)] == [True, False, True, False]


def test_a_clean_walk_passes_and_returns_its_codes():
    codes = trim.check_walk(walk_table(walk_codes()), VDDD, VDDA)
    assert sorted(codes[:trim.CODES]) == list(range(trim.CODES))
    assert codes[-1] == codes[-2]


@pytest.mark.parametrize("flip", [("g3", 10), ("g10", 0), ("sel", 5), ("sel", trim.CODES)])
def test_a_switch_line_off_its_rail_fails_the_walk(flip):
    with pytest.raises(measure.MeasureError, match="off their rail"):
        trim.check_walk(walk_table(walk_codes(), flip), VDDD, VDDA)


def test_a_short_walk_fails():
    table = walk_table(walk_codes())
    table = {name: values[:-3] for name, values in table.items()}
    with pytest.raises(measure.MeasureError, match="steps"):
        trim.check_walk(table, VDDD, VDDA)


def test_a_wrong_pin_fails():
    table = walk_table(walk_codes())
    table["v(trim6)"][3] = VDDD
    with pytest.raises(measure.MeasureError):
        trim.check_walk(table, VDDD, VDDA)


def test_start_nodesets_hold_the_analog_nodes_only():
    lines = trim.start_nodesets().splitlines()
    assert ".nodeset v(xdut.xopen.vbg)=1.15" in lines
    assert ".nodeset v(xdut.xopen.pg)={vdd-0.86}" in lines
    assert not any("xopen.g" in line or "xopen.sel" in line for line in lines)


def test_check_same_catches_another_draw():
    result = {"1v2": (1.200010, None, None), "vbg_0v6": 1.21}
    trim.check_same(result, 1.200005, 1.210008, 64)
    with pytest.raises(measure.MeasureError, match="VBG"):
        trim.check_same(result, 1.200005, 1.2101, 64)
    with pytest.raises(measure.MeasureError, match="VREF"):
        trim.check_same(result, 1.2001, 1.21, 64)


def test_sweep_control_writes_each_range_three_files():
    text = trim.SWEEP_CONTROL.format(circuit_1v2="a.sp", circuit_0v6="b.sp", code=66, name="sweep")
    for label in ("1v2", "0v6"):
        for part in ("27", "up", "down"):
            assert f"wrdata sweep_{label}_{part}.txt" in text
    # the 0.6 V circuit reads its VBG at 27 C, which must match the walk's
    assert "wrdata sweep_0v6_27.txt v(vref) v(xdut.xopen.sel) v(xdut.xopen.vbg)" in text
    assert text.index("alter vrange_sel dc = 1") > text.index("source b.sp")


def test_start_point_values_follow_the_supply():
    import start_point
    low, high = start_point.values(3.0), start_point.values(3.6)
    assert low["v(xdut.xopen.vbg)"] == high["v(xdut.xopen.vbg)"] == 1.15
    assert abs(low["v(xdut.xopen.pg)"] - 2.14) < 1e-12
    assert abs(high["v(xdut.xopen.pg)"] - 2.74) < 1e-12
    assert len(low) == len(start_point.START) == len(trim.start_nodesets().splitlines())


def test_resume_window_follows_the_codes_a_step_moves():
    # walk step 24 goes from code 28 to 20, step 16 from 8 to 24, step 1 from 0 to 1
    assert trim.resume_window(24) == pytest.approx(5e-3 + 8 * 2e-3)
    assert trim.resume_window(16) == pytest.approx(5e-3 + 16 * 2e-3)
    assert trim.resume_window(1) == pytest.approx(5e-3 + 2e-3)
    # the range step keeps its code; the other operating point, 0.47 V away, is far outside every window
    assert trim.resume_window(trim.CODES) == pytest.approx(5e-3)
    assert max(trim.resume_window(step) for step in range(1, trim.WALK)) < 0.47


def test_step_nodesets_take_the_logic_at_their_step(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDDA))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    table = {"v(xctrl.q0)": np.array([0.0, VDDD, 0.0]), "v(th0)": np.array([VDDD, 0.0, VDDD])}
    ctrl = ("xctrl", "xctrl ...", ["th0"], "por_n")
    shifters = [("xls0", "th0", "th0_a", "g0")]
    nets = ["xdut.xopen.xctrl.q0", "xdut.xopen.th0", "xdut.xopen.th0_a", "xdut.xopen.g0", "xdut.xopen.xls0.in_b",
            "xdut.xopen.vbg"]
    lines = trim.step_nodesets((table, ctrl, shifters), 1, {"v(xdut.xopen.vbg)": 1.2}, nets).splitlines()
    assert ".nodeset v(xdut.xopen.xctrl.q0)=1.2" in lines
    assert ".nodeset v(xdut.xopen.th0)=0" in lines
    # the shifter's input low: its output low and its inverted output, the switch gate, at VDDA
    assert ".nodeset v(xdut.xopen.th0_a)=0" in lines
    assert ".nodeset v(xdut.xopen.g0)=3.3" in lines
    assert ".nodeset v(xdut.xopen.vbg)=1.2" in lines
    # an empty base holds the logic's nets alone
    alone = trim.step_nodesets((table, ctrl, shifters), 0, {}, nets)
    assert "vbg" not in alone and ".nodeset v(xdut.xopen.g0)=0" in alone.splitlines()


def test_a_code_without_a_walk_tries_its_starts_in_order():
    choices = trim.start_choices(65, [], "", "sweep")
    assert [choice.__name__ for choice in choices] == ["designer", "start_nodesets", "powered"]
    assert "alter vcode dc = {code}.5" in trim.POWER_UP_CODE and "vwalk" not in trim.POWER_UP_CODE

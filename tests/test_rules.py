import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

# kit layer numbers, typed here on their own so that a slip in rules.py shows
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

LATCHUP_LINE = re.compile(
    r"^  LU\.b: N\+ from \((\S+), (\S+)\) to \((\S+), (\S+)\) um, (\S+) um2, (.*)$")
SPACE_LINE = re.compile(
    r"^  (\w+): space (\S+) um over a (\S+) um run beside a line wider than (\S+) um, "
    r"needs (\S+) um, from \((\S+), (\S+)\) to \((\S+), (\S+)\) um$")


# drawing and running
def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def background():
    # a tied N+ area and a narrow Metal1 line far from every test shape, so that each
    # layout holds the layers that the script insists on
    return [(ACTIV, (-300, -300, -298, -298)), *tie(-296, -300, -294, -298),
            (METAL1, (-300, -290, -299.8, -288))]


def draw(path, shapes, cell="bgr_core", children=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for index, (child_shapes, offset) in enumerate(children):
        child = layout.create_cell(f"child{index}")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(*offset)))
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, check=False)


def measure(tmp_path, shapes, children=()):
    result = run(draw(tmp_path / "cell.gds", shapes, children=children), "bgr_core")
    assert result.returncode in (0, 1), result.stderr
    lines = result.stdout.splitlines()
    latchup = [match for match in map(LATCHUP_LINE.match, lines) if match]
    spacing = [match for match in map(SPACE_LINE.match, lines) if match]
    assert lines == [f"lu_b_violations = {len(latchup)}",
                     *(match.group(0) for match in latchup),
                     f"wide_space_violations = {len(spacing)}",
                     *(match.group(0) for match in spacing)]
    assert result.returncode == (1 if latchup or spacing else 0)
    return latchup, spacing


def numbers(match, first, last):
    return [float(match.group(index)) for index in range(first, last + 1)]


# layer table against the kit
def test_layers_match_kit_layer_properties():
    lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    entries = re.findall(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)</source>",
                         lyp.read_text())
    table = {name: (int(layer), int(datatype)) for name, layer, datatype in entries}
    assert table["Activ.drawing"] == rules.ACTIV == ACTIV
    assert table["pSD.drawing"] == rules.PSD == PSD
    assert table["nSD.block"] == rules.NSD_BLOCK == NSD_BLOCK
    assert table["NWell.drawing"] == rules.NWELL == NWELL
    assert table["PWell.block"] == rules.PWELL_BLOCK == PWELL_BLOCK
    metals = {name: layer for name, layer, _ in rules.WIDE_SPACE}
    assert list(metals) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
    for name, layer in metals.items():
        assert table[f"{name}.drawing"] == layer


# LU.b
@pytest.mark.parametrize("reach, expected", [(19.0, 0), (21.0, 1)])
def test_lu_b_distance_along_an_axis(tmp_path, reach, expected):
    # the N+ area's far side is at the given distance from the tie
    shapes = background() + [(ACTIV, (0, 0, 2, 2)), *tie(-reach, 0, 2 - reach, 2)]
    latchup, spacing = measure(tmp_path, shapes)
    assert len(latchup) == expected and not spacing
    if expected:
        assert numbers(latchup[0], 1, 5) == pytest.approx([1, 0, 2, 2, 2], abs=1e-3)
        assert latchup[0].group(6) == "farther than 20 um from a substrate tie"


@pytest.mark.parametrize("offset, expected", [(12.5, 0), (14.0, 1)])
def test_lu_b_distance_is_euclidean(tmp_path, offset, expected):
    # far corners 19.1 um and 21.2 um from the tie's corner, both inside a 20 um square
    shapes = background() + [(ACTIV, (offset, offset, offset + 1, offset + 1)),
                             *tie(-2, -2, 0, 0)]
    latchup, _ = measure(tmp_path, shapes)
    assert len(latchup) == expected


@pytest.mark.parametrize("angle", [0, 17, 39, 45])
@pytest.mark.parametrize("reach, expected", [(19.9, 0), (20.1, 1)])
def test_lu_b_reach_in_every_direction(tmp_path, angle, reach, expected):
    x = round(reach * math.cos(math.radians(angle)), 3)
    y = round(reach * math.sin(math.radians(angle)), 3)
    shapes = background() + [(ACTIV, (x - 0.1, y - 0.1, x, y)), *tie(-2, -2, 0, 0)]
    latchup, _ = measure(tmp_path, shapes)
    assert len(latchup) == expected


def test_lu_b_reports_only_the_far_part(tmp_path):
    shapes = background() + [(ACTIV, (0, 0, 40, 1)), *tie(-3, 0, -1, 1)]
    latchup, _ = measure(tmp_path, shapes)
    assert len(latchup) == 1
    x1, y1, x2, y2, area = numbers(latchup[0], 1, 5)
    assert x1 == pytest.approx(19.0, abs=0.01)
    assert (y1, x2, y2) == pytest.approx((0, 40, 1), abs=1e-3)
    assert area == pytest.approx(21.0, abs=0.02)


@pytest.mark.parametrize("reach, expected", [(19.0, 0), (21.0, 1)])
def test_lu_b_tie_in_a_placed_child(tmp_path, reach, expected):
    shapes = background() + [(ACTIV, (0, 0, 2, 2))]
    children = [(tie(0, 0, 2, 2), (reach, 0))]
    latchup, _ = measure(tmp_path, shapes, children)
    assert len(latchup) == expected


@pytest.mark.parametrize("reach, expected", [(19.0, 0), (21.0, 1)])
def test_lu_b_inside_a_tie_ring(tmp_path, reach, expected):
    ring = [*tie(0, 0, 70, 1), *tie(0, 69, 70, 70), *tie(0, 1, 1, 69), *tie(69, 1, 70, 69)]
    shapes = background() + ring + [(ACTIV, (reach, 34.5, reach + 1, 35.5))]
    latchup, _ = measure(tmp_path, shapes)
    assert len(latchup) == expected


@pytest.mark.parametrize("well, expected", [(True, 0), (False, 1)])
def test_lu_b_skips_n_plus_in_a_well(tmp_path, well, expected):
    shapes = background() + [(ACTIV, (0, 0, 2, 2))]
    if well:
        shapes.append((NWELL, (-1, -1, 3, 3)))
    latchup, _ = measure(tmp_path, shapes)
    assert len(latchup) == expected


@pytest.mark.parametrize("well, expected", [(True, 1), (False, 0)])
def test_lu_b_p_plus_in_a_well_is_no_tie(tmp_path, well, expected):
    shapes = background() + [(ACTIV, (0, 0, 2, 2)), *tie(5, 0, 7, 2)]
    if well:
        shapes.append((NWELL, (4, -1, 8, 3)))
    latchup, _ = measure(tmp_path, shapes)
    assert len(latchup) == expected


def test_lu_b_p_plus_under_pwell_block_is_no_tie(tmp_path):
    # N+ under the block is still checked, and P+ there ties no p-well
    shapes = background() + [(ACTIV, (0, 0, 2, 2)), *tie(5, 0, 7, 2),
                             (PWELL_BLOCK, (-1, -1, 8, 3))]
    latchup, _ = measure(tmp_path, shapes)
    assert len(latchup) == 1
    assert numbers(latchup[0], 1, 4) == pytest.approx([0, 0, 2, 2], abs=1e-3)


def test_lu_b_skips_activ_under_nsd_block(tmp_path):
    shapes = background() + [(ACTIV, (0, 0, 2, 2)), (NSD_BLOCK, (-0.5, -0.5, 2.5, 2.5))]
    latchup, _ = measure(tmp_path, shapes)
    assert not latchup


def test_lu_b_without_any_tie_layer_fails(tmp_path):
    shapes = [(ACTIV, (0, 0, 2, 2)), (ACTIV, (100, 0, 102, 2)), (METAL1, (0, 10, 0.2, 12))]
    latchup, _ = measure(tmp_path, shapes)
    assert len(latchup) == 2
    assert all(match.group(6) == "no substrate tie in the cell" for match in latchup)
    assert numbers(latchup[1], 1, 4) == pytest.approx([100, 0, 102, 2], abs=1e-3)


def test_lu_b_without_activ_cannot_run(tmp_path):
    path = draw(tmp_path / "cell.gds", [(METAL1, (0, 0, 0.2, 2))])
    result = run(path, "bgr_core")
    assert result.returncode == 2
    assert "Activ" in result.stderr and not result.stdout


# wide-line spacing
def pair(layer, width, run, gap, neighbour=0.2):
    # a wide line from x = 0 and a longer neighbour on its right
    return [(layer, (0, 0, width, run)),
            (layer, (width + gap, -1, width + gap + neighbour, run + 1))]


def single(spacing):
    assert len(spacing) == 1, spacing
    return spacing[0]


def expect_spacing(spacing, expected, layer, figures=None):
    # `expected` violations (0 or 1); for one, its layer and its gap, run, width and limit
    assert len(spacing) == expected, spacing
    if not expected:
        return None
    match = single(spacing)
    assert match.group(1) == layer
    if figures is not None:
        assert numbers(match, 2, 5) == pytest.approx(figures, abs=1e-4)
    return match


@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_line(tmp_path, gap, expected):
    latchup, spacing = measure(tmp_path, background() + pair(METAL1, 0.4, 2, gap))
    assert not latchup
    match = expect_spacing(spacing, expected, "Metal1", [0.21, 2.0, 0.3, 0.22])
    if match:
        assert numbers(match, 6, 9) == pytest.approx([0.4, 0, 0.61, 2], abs=1e-4)


@pytest.mark.parametrize("width, run", [(0.3, 2), (0.4, 0.9), (0.4, 1.0)])
def test_metal1_narrow_or_short_line_is_exempt(tmp_path, width, run):
    _, spacing = measure(tmp_path, background() + pair(METAL1, width, run, 0.21))
    assert not spacing


def test_metal1_run_just_above_limit(tmp_path):
    _, spacing = measure(tmp_path, background() + pair(METAL1, 0.31, 1.01, 0.21))
    assert numbers(single(spacing), 2, 3) == pytest.approx([0.21, 1.01], abs=1e-4)


@pytest.mark.parametrize("left, right", [(0.21, 0.23), (0.23, 0.21)])
def test_metal1_reports_the_close_side_only(tmp_path, left, right):
    shapes = background() + [(METAL1, (0, 0, 0.4, 2)),
                             (METAL1, (-left - 0.2, -1, -left, 3)),
                             (METAL1, (0.4 + right, -1, 0.6 + right, 3))]
    _, spacing = measure(tmp_path, shapes)
    x1, _, x2, _ = numbers(single(spacing), 6, 9)
    expected = (-0.21, 0) if left < right else (0.4, 0.61)
    assert (x1, x2) == pytest.approx(expected, abs=1e-4)


def test_metal1_two_wide_lines_give_one_violation(tmp_path):
    _, spacing = measure(tmp_path, background() + pair(METAL1, 0.4, 2, 0.21, neighbour=0.4))
    assert numbers(single(spacing), 2, 3) == pytest.approx([0.21, 2.0], abs=1e-4)


@pytest.mark.parametrize("gap, expected", [(0.55, 1), (0.65, 0)])
def test_metal1_very_wide_line(tmp_path, gap, expected):
    _, spacing = measure(tmp_path, background() + pair(METAL1, 12, 12, gap))
    expect_spacing(spacing, expected, "Metal1", [0.55, 12, 10, 0.6])


def test_metal1_very_wide_tier_needs_width(tmp_path):
    _, spacing = measure(tmp_path, background() + pair(METAL1, 9.5, 12, 0.55))
    assert not spacing


@pytest.mark.parametrize("run, expected", [(9.5, 0), (10.5, 1)])
def test_metal1_very_wide_tier_needs_run(tmp_path, run, expected):
    # a short neighbour beside a line that is wide both ways
    shapes = background() + [(METAL1, (0, 0, 12, 12)), (METAL1, (12.55, 1, 12.85, 1 + run))]
    _, spacing = measure(tmp_path, shapes)
    assert len(spacing) == expected
    if expected:
        assert numbers(single(spacing), 2, 3) == pytest.approx([0.55, run], abs=1e-4)


@pytest.mark.parametrize("name, layer", [("Metal2", METAL2), ("Metal3", METAL3),
                                         ("Metal4", METAL4), ("Metal5", METAL5)])
@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide_line(tmp_path, name, layer, gap, expected):
    _, spacing = measure(tmp_path, background() + pair(layer, 0.42, 2, gap))
    expect_spacing(spacing, expected, name, [0.23, 2.0, 0.39, 0.24])


def test_metal2_line_of_metal1_width_is_exempt(tmp_path):
    _, spacing = measure(tmp_path, background() + pair(METAL2, 0.35, 2, 0.23))
    assert not spacing


@pytest.mark.parametrize("gap, expected", [(0.55, 1), (0.65, 0)])
def test_metal2_very_wide_line(tmp_path, gap, expected):
    _, spacing = measure(tmp_path, background() + pair(METAL2, 12, 12, gap))
    expect_spacing(spacing, expected, "Metal2", [0.55, 12, 10, 0.6])


@pytest.mark.parametrize("gap, expected", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_line(tmp_path, gap, expected):
    _, spacing = measure(tmp_path, background() + pair(TOPMETAL2, 6, 60, gap, neighbour=2))
    match = expect_spacing(spacing, expected, "TopMetal2", [4.9, 60, 5, 5])
    if match:
        assert numbers(match, 6, 9) == pytest.approx([6, 0, 10.9, 60], abs=1e-4)


@pytest.mark.parametrize("width, run", [(4.5, 60), (6, 45)])
def test_topmetal2_narrow_or_short_line_is_exempt(tmp_path, width, run):
    _, spacing = measure(tmp_path, background() + pair(TOPMETAL2, width, run, 4.9, neighbour=2))
    assert not spacing


def test_topmetal1_is_not_checked(tmp_path):
    _, spacing = measure(tmp_path, background() + pair(TOPMETAL1, 6, 60, 2.0, neighbour=2))
    assert not spacing


def test_without_metal1_cannot_run(tmp_path):
    shapes = [(ACTIV, (0, 0, 2, 2)), *tie(4, 0, 6, 2), *pair(METAL2, 0.42, 2, 0.3)]
    result = run(draw(tmp_path / "cell.gds", shapes), "bgr_core")
    assert result.returncode == 2
    assert "Metal1" in result.stderr and not result.stdout


# inputs that must fail
def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds", "bgr_core")
    assert result.returncode == 2 and "no such file" in result.stderr


def test_missing_cell_fails(tmp_path):
    path = draw(tmp_path / "cell.gds", background())
    result = run(path, "bgr_other")
    assert result.returncode == 2 and "no cell bgr_other" in result.stderr


def test_text_file_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_text("lu_b_violations = 0\nwide_space_violations = 0\n")
    result = run(path, "bgr_core")
    assert result.returncode == 2 and not result.stdout


def test_cif_text_named_gds_fails(tmp_path):
    # KLayout itself reads this text as a CIF layout holding bgr_core
    path = tmp_path / "cell.gds"
    path.write_text("DS 1 1 1;\n9 bgr_core;\nL 8;\nB 100 100 50 50;\nDF;\nE\n")
    result = run(path, "bgr_core")
    assert result.returncode == 2 and "not a GDS file" in result.stderr


def test_truncated_gds_fails(tmp_path):
    path = draw(tmp_path / "cell.gds", background() + pair(METAL1, 0.4, 2, 0.21))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    result = run(path, "bgr_core")
    assert result.returncode == 2 and not result.stdout


def test_wrong_argument_count_fails(tmp_path):
    path = draw(tmp_path / "cell.gds", background())
    assert run(path).returncode == 2

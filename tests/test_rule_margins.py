import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rule_margins.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TOLERANCE = 0.005


# DRAWING HELPERS

def draw(path, shapes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for spec, box in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def run(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                          capture_output=True, text=True)


def figures(path, *extra):
    result = run(path, *extra)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = (part.strip() for part in line.split("=", 1))
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = value
    return values


def measured(tmp_path, shapes):
    return figures(draw(tmp_path / "case.gds", shapes))


# LU.B

def test_lu_b_pass(tmp_path):
    values = measured(tmp_path, tie(0, 0, 1, 1) + nplus(5, 0, 13, 1))
    assert values["lu_b_distance_um"] == pytest.approx(12.0, abs=TOLERANCE)
    assert values["lu_b_margin_um"] == pytest.approx(8.0, abs=TOLERANCE)
    assert values["lu_b_worst_x_um"] == pytest.approx(13.0, abs=0.05)


def test_lu_b_miss(tmp_path):
    values = measured(tmp_path, tie(0, 0, 1, 1) + nplus(5, 0, 24, 1))
    assert values["lu_b_distance_um"] == pytest.approx(23.0, abs=TOLERANCE)
    assert values["lu_b_margin_um"] == pytest.approx(-3.0, abs=TOLERANCE)


def test_lu_b_euclidean(tmp_path):
    values = measured(tmp_path, tie(0, 0, 1, 1) + nplus(4, 4, 10, 10))
    assert values["lu_b_distance_um"] == pytest.approx(9 * math.sqrt(2), abs=TOLERANCE)


@pytest.mark.parametrize("near_first", [True, False])
def test_lu_b_nearest_of_two_ties(tmp_path, near_first):
    # N+ from 10 to 11 um: 13 um to the near tie, at least 18 um to the far one.
    near, far = tie(-3, 0, -2, 1), tie(29, 0, 30, 1)
    ties = near + far if near_first else far + near
    values = measured(tmp_path, ties + nplus(10, 0, 11, 1))
    assert values["lu_b_distance_um"] == pytest.approx(13.0, abs=TOLERANCE)
    assert values["lu_b_margin_um"] == pytest.approx(7.0, abs=TOLERANCE)


@pytest.mark.parametrize("near_first", [True, False])
def test_lu_b_farthest_of_two_regions(tmp_path, near_first):
    near, far = nplus(3, 0, 9, 1), nplus(3, 5, 16, 6)
    regions = near + far if near_first else far + near
    values = measured(tmp_path, tie(0, 0, 1, 1) + regions)
    assert values["lu_b_distance_um"] == pytest.approx(math.hypot(15, 5), abs=TOLERANCE)


def test_lu_b_nwell(tmp_path):
    # N+ inside NWell is not judged, and P+ inside NWell is no substrate tie.
    shapes = tie(0, 0, 1, 1) + nplus(5, 0, 13, 1)
    shapes += [(NWELL, (30, -5, 50, 5))] + nplus(35, 0, 45, 1)
    shapes += [(NWELL, (13.5, -2, 15.5, 3))] + tie(14, 0, 15, 1)
    values = measured(tmp_path, shapes)
    assert values["lu_b_distance_um"] == pytest.approx(12.0, abs=TOLERANCE)


def test_lu_b_without_psd_fails(tmp_path):
    result = run(draw(tmp_path / "case.gds", nplus(0, 0, 5, 1)))
    assert result.returncode != 0
    assert "pSD" in result.stderr


def test_lu_b_without_tie_fails(tmp_path):
    shapes = nplus(0, 0, 5, 1) + [(NWELL, (10, -5, 20, 5))] + tie(12, 0, 13, 1)
    result = run(draw(tmp_path / "case.gds", shapes))
    assert result.returncode != 0
    assert "tie" in result.stderr


def test_lu_b_without_nplus(tmp_path):
    values = measured(tmp_path, tie(0, 0, 1, 1))
    assert values["lu_b_distance_um"] == "no N+ Activ outside NWell"


# WIDE-METAL SPACING

def wide_pair(spec, wide_width, run, space, narrow_width):
    return [(spec, (0, 0, wide_width, run)),
            (spec, (wide_width + space, 0, wide_width + space + narrow_width, run))]


METALS = {"m2": METAL2, "m3": METAL3, "m4": METAL4, "m5": METAL5}


@pytest.mark.parametrize("metal", sorted(METALS))
@pytest.mark.parametrize("space, margin", [(0.30, 0.06), (0.20, -0.04)])
def test_metal_e(tmp_path, metal, space, margin):
    values = measured(tmp_path, wide_pair(METALS[metal], 0.5, 2.0, space, 0.2))
    assert values[f"{metal}_e_space_um"] == pytest.approx(space, abs=TOLERANCE)
    assert values[f"{metal}_e_margin_um"] == pytest.approx(margin, abs=TOLERANCE)
    assert values[f"{metal}_f_space_um"] == f"no Metal{metal[1]} line wider than 10"
    for other in set(METALS) - {metal}:
        assert values[f"{other}_e_space_um"] == f"no Metal{other[1]} line wider than 0.39"
    assert values["m1_e_space_um"] == "no Metal1 line wider than 0.3"


@pytest.mark.parametrize("metal", sorted(METALS))
@pytest.mark.parametrize("space, margin", [(0.70, 0.10), (0.50, -0.10)])
def test_metal_f(tmp_path, metal, space, margin):
    values = measured(tmp_path, wide_pair(METALS[metal], 11.0, 12.0, space, 0.3))
    assert values[f"{metal}_f_space_um"] == pytest.approx(space, abs=TOLERANCE)
    assert values[f"{metal}_f_margin_um"] == pytest.approx(margin, abs=TOLERANCE)
    assert values[f"{metal}_e_margin_um"] == pytest.approx(space - 0.24, abs=TOLERANCE)


@pytest.mark.parametrize("space, margin", [(0.25, 0.03), (0.20, -0.02)])
def test_metal1_e(tmp_path, space, margin):
    values = measured(tmp_path, wide_pair(METAL1, 0.4, 2.0, space, 0.16))
    assert values["m1_e_space_um"] == pytest.approx(space, abs=TOLERANCE)
    assert values["m1_e_margin_um"] == pytest.approx(margin, abs=TOLERANCE)
    assert values["m2_e_space_um"] == "no Metal2 line wider than 0.39"


@pytest.mark.parametrize("space, margin", [(5.5, 0.5), (4.0, -1.0)])
def test_topmetal2_br(tmp_path, space, margin):
    values = measured(tmp_path, wide_pair(TOPMETAL2, 6.0, 60.0, space, 2.0))
    assert values["tm2_br_space_um"] == pytest.approx(space, abs=TOLERANCE)
    assert values["tm2_br_margin_um"] == pytest.approx(margin, abs=TOLERANCE)


def test_topmetal2_short_run(tmp_path):
    values = measured(tmp_path, wide_pair(TOPMETAL2, 6.0, 40.0, 4.0, 2.0))
    assert values["tm2_br_space_um"] == "none below 10"
    assert values["tm2_br_margin_um"] == "above 5"


@pytest.mark.parametrize("width, judged", [(0.40, True), (0.38, False)])
def test_width_limit(tmp_path, width, judged):
    values = measured(tmp_path, wide_pair(METAL2, width, 2.0, 0.22, 0.2))
    if judged:
        assert values["m2_e_space_um"] == pytest.approx(0.22, abs=TOLERANCE)
    else:
        assert values["m2_e_space_um"] == "no Metal2 line wider than 0.39"


def test_narrow_pair_not_judged(tmp_path):
    # Two narrow lines at 0.22 um, and 5 um away a wide line 0.30 um from a third.
    shapes = [(METAL2, (0, 0, 0.2, 2)), (METAL2, (0.42, 0, 0.62, 2))]
    shapes += [(METAL2, (5, 0, 5.5, 2)), (METAL2, (5.8, 0, 6.0, 2))]
    values = measured(tmp_path, shapes)
    assert values["m2_e_space_um"] == pytest.approx(0.30, abs=TOLERANCE)


def test_narrow_pair_alone(tmp_path):
    values = measured(tmp_path, [(METAL2, (0, 0, 0.2, 2)), (METAL2, (0.42, 0, 0.62, 2))])
    assert values["m2_e_space_um"] == "no Metal2 line wider than 0.39"


def test_short_run_not_judged(tmp_path):
    # Narrow line at 0.22 um beside 0.8 um of the wide line, another at 0.30 um over 2 um.
    shapes = [(METAL2, (0, 0, 0.5, 2)), (METAL2, (0.72, 0, 0.92, 0.8)),
              (METAL2, (-0.5, 0, -0.3, 2))]
    values = measured(tmp_path, shapes)
    assert values["m2_e_space_um"] == pytest.approx(0.30, abs=TOLERANCE)


def test_run_just_above_limit(tmp_path):
    shapes = [(METAL2, (0, 0, 0.5, 2)), (METAL2, (0.72, 0, 0.92, 1.05)),
              (METAL2, (-0.5, 0, -0.3, 2))]
    values = measured(tmp_path, shapes)
    assert values["m2_e_space_um"] == pytest.approx(0.22, abs=TOLERANCE)


def test_metal1_any_run(tmp_path):
    values = measured(tmp_path, wide_pair(METAL1, 0.4, 0.5, 0.20, 0.16))
    assert values["m1_e_space_um"] == pytest.approx(0.20, abs=TOLERANCE)


def test_metal1_corner_to_corner(tmp_path):
    shapes = [(METAL1, (0, 0, 0.4, 2)), (METAL1, (0.55, 2.15, 0.71, 4))]
    values = measured(tmp_path, shapes)
    assert values["m1_e_space_um"] == pytest.approx(0.15 * math.sqrt(2), abs=TOLERANCE)


def test_wide_line_narrow_arm(tmp_path):
    # Only the wide part of one shape is judged: its narrow arm sits 0.22 um
    # from a neighbour, its wide body 0.28 um from another.
    shapes = [(METAL2, (0, 0, 0.5, 2)), (METAL2, (0.5, 1.8, 5.0, 2.0)),
              (METAL2, (1.0, 2.22, 5.0, 2.42)), (METAL2, (0.78, -1, 0.98, 1.5))]
    values = measured(tmp_path, shapes)
    assert values["m2_e_space_um"] == pytest.approx(0.28, abs=TOLERANCE)


@pytest.mark.parametrize("left, right", [(0.35, 0.28), (0.28, 0.35)])
def test_two_sides(tmp_path, left, right):
    shapes = [(METAL2, (-left - 0.2, 0, -left, 2)), (METAL2, (0, 0, 0.5, 2)),
              (METAL2, (0.5 + right, 0, 0.7 + right, 2))]
    values = measured(tmp_path, shapes)
    assert values["m2_e_space_um"] == pytest.approx(0.28, abs=TOLERANCE)
    assert values["m2_e_margin_um"] == pytest.approx(0.04, abs=TOLERANCE)


def test_two_wide_lines(tmp_path):
    values = measured(tmp_path, wide_pair(METAL2, 0.5, 2.0, 0.22, 0.5))
    assert values["m2_e_space_um"] == pytest.approx(0.22, abs=TOLERANCE)


def test_notch_in_wide_line(tmp_path):
    shapes = [(METAL2, (0, 0, 0.5, 3)), (METAL2, (0, 0, 1.22, 0.5)), (METAL2, (0.72, 0, 1.22, 3))]
    values = measured(tmp_path, shapes)
    assert values["m2_e_space_um"] == pytest.approx(0.22, abs=TOLERANCE)


def test_lone_wide_line(tmp_path):
    values = measured(tmp_path, [(METAL2, (0, 0, 0.5, 2))])
    assert values["m2_e_space_um"] == "none below 1.5"
    assert values["m2_e_margin_um"] == "above 1.26"


# BAD INPUT

def test_missing_file(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert run(path).returncode != 0


def test_truncated_file(tmp_path):
    whole = draw(tmp_path / "whole.gds", wide_pair(METAL2, 0.5, 2.0, 0.3, 0.2))
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:200])
    assert run(path).returncode != 0


def test_unknown_top_cell(tmp_path):
    path = draw(tmp_path / "case.gds", wide_pair(METAL2, 0.5, 2.0, 0.3, 0.2))
    result = run(path, "absent_top")
    assert result.returncode != 0
    assert "absent_top" in result.stderr


def test_named_top_cell(tmp_path):
    path = draw(tmp_path / "case.gds", wide_pair(METAL2, 0.5, 2.0, 0.3, 0.2), top="integ")
    assert figures(path, "integ")["m2_e_space_um"] == pytest.approx(0.30, abs=TOLERANCE)

# ---------------------------------------------------------------------------
# test_taps.py  own tap distance check on small hand-made blocks
# ---------------------------------------------------------------------------

import math
import random
from types import SimpleNamespace

import klayout.db as db
import pytest

from wicklay.checks import taps
from wicklay.tech import sky130 as tech

NAME = "block"
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "dnwell": (64, 18),
          "nsdm": (93, 44), "psdm": (94, 20)}
LIMIT = 15.0
TAP = (0, 0, 1, 1)


def write_gds(path, name=NAME, dbu=0.001, implants=True, **boxes):
    """Boxes (x0, y0, x1, y1) in um, by layer name.

    Unless an implant is given or `implants` is false, each tap gets nsdm
    over its part inside the n-well and psdm over the rest, as a built tap has.
    """
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    for layer, shapes in boxes.items():
        for box in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    if implants and not {"nsdm", "psdm"} & set(boxes):
        tap = db.Region(cell.shapes(layout.layer(*LAYERS["tap"])))
        nwell = db.Region(cell.shapes(layout.layer(*LAYERS["nwell"])))
        cell.shapes(layout.layer(*LAYERS["nsdm"])).insert(tap & nwell)
        cell.shapes(layout.layer(*LAYERS["psdm"])).insert(tap - nwell)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def describe(views, distance="15"):
    line = "" if distance is None else f"tap_distance: {distance}\n"
    (views.root / "cells" / f"{NAME}.yaml").write_text(f"cell: {NAME}\ngenerator: mos\n{line}")


@pytest.fixture
def block(tmp_path):
    (tmp_path / "cells").mkdir()
    out = tmp_path / "build"
    views = SimpleNamespace(root=tmp_path, out=out, gds=out / "gds" / f"{NAME}.gds")
    describe(views)
    return views


def only_line(views):
    line, = taps.run(views.root, views.out)
    return line


def reported(line, kind):
    """The distance the PASS line gives for a kind, in um."""
    return float(line.split(f"{kind} within ")[1].split(" um")[0])


def corner_square(offset, size=0.1):
    """A square whose far corner is `offset` past the tap's upper right corner in x and y."""
    far = 1 + offset
    return (far - size, far - size, far, far)

# ---------------------------------------------------------------------------
# Distance on the diagonal
# ---------------------------------------------------------------------------

INSIDE = tech.snap(LIMIT / math.sqrt(2) - 0.01)
PAST = tech.snap(LIMIT / math.sqrt(2) + 0.01)


def test_p_diffusion_just_inside_passes(block):
    write_gds(block.gds, tap=[TAP], diff=[corner_square(INSIDE)])
    line = only_line(block)
    assert line.startswith(f"PASS taps {NAME}")
    assert "no n-well" in line


def test_p_diffusion_just_past_fails(block):
    write_gds(block.gds, tap=[TAP], diff=[corner_square(PAST)])
    line = only_line(block)
    assert line.startswith(f"FAIL taps {NAME}")
    assert "farther than 15 um from a p-tap" in line


def test_n_well_just_inside_passes(block):
    write_gds(block.gds, tap=[TAP], nwell=[(-0.2, -0.2, 1 + INSIDE, 1 + INSIDE)])
    line = only_line(block)
    assert line.startswith(f"PASS taps {NAME}")
    assert "no p-diffusion" in line


def test_n_well_just_past_fails(block):
    write_gds(block.gds, tap=[TAP], nwell=[(-0.2, -0.2, 1 + PAST, 1 + PAST)])
    line = only_line(block)
    assert line.startswith(f"FAIL taps {NAME}")
    assert "farther than 15 um from an n-tap" in line

# ---------------------------------------------------------------------------
# Reported distance
# ---------------------------------------------------------------------------


def test_distance_matches_hand_calculation(block):
    # Far corner (5, 3) against the tap corner (1, 1)
    write_gds(block.gds, tap=[TAP], diff=[(2, 0.5, 5, 3)])
    line = only_line(block)
    assert reported(line, "p-diffusion") == pytest.approx(math.hypot(4, 2), abs=0.01)


@pytest.mark.parametrize("left, right", [((-4, 0, -3, 1), (5, 0, 6, 1)), ((-5, 0, -4, 1), (3, 0, 4, 1))])
def test_worst_of_two_is_reported(block, left, right):
    write_gds(block.gds, tap=[TAP], diff=[left, right])
    assert reported(only_line(block), "p-diffusion") == pytest.approx(5.0, abs=0.01)


def test_n_well_distance_matches_hand_calculation(block):
    write_gds(block.gds, tap=[TAP], nwell=[(-0.2, -0.2, 4, 5)])
    assert reported(only_line(block), "n-well") == pytest.approx(math.hypot(3, 4), abs=0.01)


@pytest.mark.parametrize("radius", [1, 2, 3, 5, 7, 120, 3000, 14999, 15000, 15001, 40000])
def test_circle_encloses_within_one_unit(radius):
    # Integer arithmetic, so that the bounds hold exactly
    polygon = taps.circle(radius)
    scale = taps.SCALE
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    assert all(x * x + y * y < (scale * (radius + 1)) ** 2 for x, y in points)
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        assert cross * cross >= (scale * radius) ** 2 * ((x1 - x0) ** 2 + (y1 - y0) ** 2)

# ---------------------------------------------------------------------------
# Missing taps
# ---------------------------------------------------------------------------


def test_n_well_with_p_tap_only_fails(block):
    write_gds(block.gds, tap=[TAP], nwell=[(3, 0, 6, 3)])
    line = only_line(block)
    assert line.startswith(f"FAIL taps {NAME}")
    assert "holds no n-tap" in line


def test_second_well_without_tap_fails(block):
    # The tapped well's n-tap is near enough, but a well counts only its own taps
    write_gds(block.gds, tap=[TAP], nwell=[(-0.2, -0.2, 1.2, 1.2), (3, 0, 4, 1)])
    assert "n-well at (3.500, 0.500) holds no n-tap" in only_line(block)


def test_p_diffusion_without_p_tap_fails(block):
    write_gds(block.gds, tap=[TAP], nwell=[(-0.2, -0.2, 1.2, 1.2)], diff=[(3, 0, 4, 1)])
    assert "p-diffusion but no p-tap" in only_line(block)

# ---------------------------------------------------------------------------
# Distance to 1 nm
# ---------------------------------------------------------------------------

NEAR = [(-0.002, "PASS"), (0.002, "FAIL")]
TAP_NAMES = {"n-well": "an n-tap", "p-diffusion": "a p-tap"}


def reaching(kind, box):
    """Layers of one tap and a target whose far part is the box, for either kind."""
    if kind == "n-well":
        return {"tap": [TAP], "nwell": [(-0.2, -0.2, 1.2, 1.2), box]}
    return {"tap": [TAP], "diff": [box]}


def judged(line, kind, verdict, distance):
    """Check a line's verdict for a kind, and on a pass its figure against the true distance in um."""
    assert line.startswith(f"{verdict} taps {NAME}"), line
    if verdict == "PASS":
        assert abs(reported(line, kind) - distance) <= 0.001 + 1e-9, line
    else:
        assert f"farther than 15 um from {TAP_NAMES[kind]}" in line


@pytest.mark.parametrize("kind", ["n-well", "p-diffusion"])
@pytest.mark.parametrize("offset, verdict", NEAR)
def test_axis_point_near_limit(block, kind, offset, verdict):
    reach = LIMIT + offset
    write_gds(block.gds, **reaching(kind, (1, 0, 1 + reach, 1)))
    judged(only_line(block), kind, verdict, reach)


def diagonal_legs(distance):
    """Legs in um of a point on the diagonal at the distance, each rounded to 1 nm."""
    # Rounding both legs to the database unit moves the point by under 0.3 nm
    # here (14.99773 and 15.00198 um), well inside the 2 nm margin.
    leg = round(distance * 1000 / math.sqrt(2))
    return leg / 1000, math.hypot(leg, leg) / 1000


@pytest.mark.parametrize("kind", ["n-well", "p-diffusion"])
@pytest.mark.parametrize("offset, verdict", NEAR)
def test_diagonal_point_near_limit(block, kind, offset, verdict):
    leg, true = diagonal_legs(LIMIT + offset)
    assert abs(true - (LIMIT + offset)) < 0.0003
    far = 1 + leg
    near = -0.2 if kind == "n-well" else far - 0.1
    write_gds(block.gds, **reaching(kind, (near, near, far, far)))
    judged(only_line(block), kind, verdict, true)


@pytest.mark.parametrize("kind", ["n-well", "p-diffusion"])
@pytest.mark.parametrize("offset, verdict", [(-0.004, "PASS"), (0.004, "FAIL")])
def test_strip_between_two_taps(block, kind, offset, verdict):
    # The middle of the strip is the farthest point, half the gap from either tap
    gap = 2 * LIMIT + offset
    other = (1 + gap, 0, 2 + gap, 1)
    if kind == "n-well":
        layers = {"tap": [TAP, other], "nwell": [(0, 0, 2 + gap, 1)]}
    else:
        layers = {"tap": [TAP, other], "diff": [(1, 0, 1 + gap, 1)]}
    write_gds(block.gds, **layers)
    judged(only_line(block), kind, verdict, gap / 2)


def test_distance_reads_exactly(block):
    # Far corner (4, 5) is (3, 4) from the tap corner (1, 1)
    write_gds(block.gds, tap=[TAP], nwell=[(-0.2, -0.2, 4, 5)])
    assert "n-well within 5.000 um of an n-tap" in only_line(block)


@pytest.mark.parametrize("reaches", [(4, 5), (5, 4)])
def test_worst_of_two_wells_is_reported(block, reaches):
    taps_at = [(0, 0, 1, 1), (20, 0, 21, 1)]
    wells = [(x0, y0, x1 + reach, y1) for (x0, y0, x1, y1), reach in zip(taps_at, reaches)]
    write_gds(block.gds, tap=taps_at, nwell=wells)
    assert "n-well within 5.000 um of an n-tap" in only_line(block)

# ---------------------------------------------------------------------------
# Whole well
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("reach, verdict", [(14.5, "PASS"), (15.5, "FAIL")])
def test_bare_well_far_end(block, reach, verdict):
    # No diffusion at all, so only the well itself can fail
    write_gds(block.gds, tap=[TAP], nwell=[(-0.2, -0.2, 1.2, 1.2), (1, 0.2, 1 + reach, 0.8)])
    judged(only_line(block), "n-well", verdict, reach)

# ---------------------------------------------------------------------------
# Deep n-well
# ---------------------------------------------------------------------------


def test_deep_n_well_fails(block):
    write_gds(block.gds, tap=[TAP], diff=[(2, 0, 3, 1)], dnwell=[(-5, -5, 10, 10)])
    line = only_line(block)
    assert line.startswith(f"FAIL taps {NAME}")
    assert "deep n-well is not modelled" in line


def test_deep_n_well_in_a_child_fails(block):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)
    child = layout.create_cell("child")
    child.shapes(layout.layer(*LAYERS["dnwell"])).insert(db.DBox(-5, -5, 10, 10))
    top.shapes(layout.layer(*LAYERS["tap"])).insert(db.DBox(*TAP))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    block.gds.parent.mkdir(parents=True)
    layout.write(str(block.gds))
    assert "deep n-well is not modelled" in only_line(block)


def test_tile_with_deep_n_well_fails(block):
    describe_tile(block)
    write_gds(block.gds, dnwell=[(-5, -5, 10, 10)])
    assert "deep n-well is not modelled" in only_line(block)

# ---------------------------------------------------------------------------
# Tap across a well edge
# ---------------------------------------------------------------------------

# The tap spans x 0 to 2 and the well edge runs at x 1, so the tap is an
# n-tap from 1 to 2 and a p-tap from 0 to 1. An arm of the well reaches left
# above the tap and a p-diffusion lies right of the well. Crediting the whole
# tap to either side moves each target 1 um nearer its tap.
ACROSS = (0, 0, 2, 1)


def across(arm, diffusion):
    """Layers with the well arm's far end at x = -arm and the diffusion's far end at x = diffusion."""
    return {"tap": [ACROSS],
            "nwell": [(1, -0.5, 3, 1.5), (-arm, 1.4, 3, 2)],
            "diff": [(diffusion - 0.5, 0.2, diffusion, 0.8)]}


def test_tap_across_well_edge_near(block):
    # Arm end (-13.5, 2) to the n-tap corner (1, 1), diffusion end 14.9 from x 1
    write_gds(block.gds, **across(13.5, 15.9))
    line = only_line(block)
    assert line.startswith(f"PASS taps {NAME}"), line
    assert abs(reported(line, "n-well") - math.hypot(14.5, 1)) <= 0.001
    assert abs(reported(line, "p-diffusion") - 14.9) <= 0.001


def test_tap_across_well_edge_far(block):
    # Each target is 15.5 um or more from its own part and under 15 um from the whole tap
    write_gds(block.gds, **across(14.5, 16.9))
    line = only_line(block)
    assert line.startswith(f"FAIL taps {NAME}")
    assert "farther than 15 um from an n-tap" in line
    assert "farther than 15 um from a p-tap" in line

# ---------------------------------------------------------------------------
# Tap implants and shapes
# ---------------------------------------------------------------------------

IMPLANT = (-0.2, -0.2, 1.2, 1.2)


@pytest.mark.parametrize("implant, verdict", [("psdm", "PASS"), ("nsdm", "FAIL")])
def test_tap_outside_well_by_implant(block, implant, verdict):
    write_gds(block.gds, tap=[TAP], diff=[(2, 0, 3, 1)], **{implant: [IMPLANT]})
    line = only_line(block)
    assert line.startswith(f"{verdict} taps {NAME}"), line
    if verdict == "FAIL":
        assert "p-diffusion but no p-tap" in line


@pytest.mark.parametrize("implant, verdict", [("nsdm", "PASS"), ("psdm", "FAIL")])
def test_tap_in_well_by_implant(block, implant, verdict):
    write_gds(block.gds, tap=[TAP], nwell=[(-0.2, -0.2, 3, 1.2)], **{implant: [IMPLANT]})
    line = only_line(block)
    assert line.startswith(f"{verdict} taps {NAME}"), line
    if verdict == "FAIL":
        assert "holds no n-tap" in line


def test_ring_tap_reads_exactly(block):
    # The hole's edges are 5 um from the centre of the diffusion
    ring = [(-6, -6, 6, -5), (-6, 5, 6, 6), (-6, -5, -5, 5), (5, -5, 6, 5)]
    write_gds(block.gds, tap=ring, diff=[(-0.1, -0.1, 0.1, 0.1)])
    assert "p-diffusion within 5.000 um of a p-tap" in only_line(block)

def test_well_meeting_another_at_a_corner_fails(block):
    write_gds(block.gds, tap=[TAP], nsdm=[(-0.13, -0.13, 1.13, 1.13)],
              nwell=[(-0.2, -0.2, 1.2, 1.2), (1.2, 1.2, 3.0, 3.0)])
    line = only_line(block)
    assert line.startswith(f"FAIL taps {NAME}"), line
    assert "holds no n-tap" in line


def test_tap_without_implant_fails(block):
    write_gds(block.gds, implants=False, tap=[TAP], nwell=[(-0.2, -0.2, 3.0, 1.2)])
    line = only_line(block)
    assert line.startswith(f"FAIL taps {NAME}"), line
    assert "holds no n-tap" in line

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("distance", ["15.005", "0", "-1", "ten", "true", "[15]", None])
def test_bad_tap_distance_fails(block, distance):
    describe(block, distance)
    write_gds(block.gds, tap=[TAP], diff=[(2, 0, 3, 1)])
    line = only_line(block)
    assert line.startswith(f"FAIL taps {NAME}: ")
    assert "tap_distance" in line


def test_smaller_tap_distance_is_the_limit(block):
    describe(block, "2")
    write_gds(block.gds, tap=[TAP], diff=[(2, 0, 3.005, 1)])
    assert "farther than 2 um" in only_line(block)


def test_missing_gds_fails(block):
    assert only_line(block).startswith(f"FAIL taps {NAME}")


def test_garbled_gds_fails(block):
    block.gds.parent.mkdir(parents=True)
    block.gds.write_bytes(random.Random(2).randbytes(2048))
    assert only_line(block).startswith(f"FAIL taps {NAME}")


def test_gds_without_the_cell_fails(block):
    write_gds(block.gds, name="other", tap=[TAP])
    assert f"no cell {NAME}" in only_line(block)


def test_coarse_database_unit_fails(block):
    write_gds(block.gds, dbu=0.005, tap=[TAP], diff=[(2, 0, 3, 1)])
    assert "too coarse" in only_line(block)


def describe_tile(views):
    (views.root / "cells" / f"{NAME}.yaml").write_text(f"cell: {NAME}\ngenerator: bitcell\nrow: true\n")


def test_tile_is_passed_over(block):
    describe_tile(block)
    write_gds(block.gds, nwell=[(0, 0, 2, 1)], diff=[(3, 0, 4, 1)])
    assert only_line(block) == f"SKIP taps {NAME}: {taps.TILE}"


def test_tile_without_gds_fails(block):
    describe_tile(block)
    assert only_line(block).startswith(f"FAIL taps {NAME}")


def test_built_quad_passes(built, repo):
    lines = taps.run(repo, built)
    assert "PASS taps bitcell_quad" in "\n".join(lines)
    assert not any(line.startswith("FAIL") for line in lines)

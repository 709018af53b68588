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
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44)}
LIMIT = 15.0
TAP = (0, 0, 1, 1)


def write_gds(path, name=NAME, dbu=0.001, **boxes):
    """Boxes (x0, y0, x1, y1) in um, by layer name."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    for layer, shapes in boxes.items():
        for box in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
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


def test_circle_falls_short_by_less_than_a_step():
    step = 5
    for radius in (5, 120, 3000, 15000):
        polygon = taps.circle(radius, step)
        points = list(polygon.each_point_hull())
        assert all(math.hypot(point.x, point.y) <= radius for point in points)
        nearest = min(math.hypot((a.x + b.x) / 2, (a.y + b.y) / 2) for a, b in zip(points, points[1:] + points[:1]))
        assert radius - nearest < step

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


def test_tile_is_passed_over(block):
    (block.root / "cells" / f"{NAME}.yaml").write_text(f"cell: {NAME}\ngenerator: bitcell\nrow: true\n")
    assert only_line(block) == f"SKIP taps {NAME}: {taps.TILE}"


def test_built_quad_passes(built, repo):
    lines = taps.run(repo, built)
    assert "PASS taps bitcell_quad" in "\n".join(lines)
    assert not any(line.startswith("FAIL") for line in lines)

# ---------------------------------------------------------------------------
# test_lef.py  LEF SIZE against tiling pitch and site
# ---------------------------------------------------------------------------

import pytest

from support import lef_sizes, open_gds, pitch
from wicklay.__main__ import generate
from wicklay.views import lef

TILES = ["bitcell_asym6t", "strap_bitcell"]


def macro_size(built, name):
    return lef_sizes(built / "lef" / f"{name}.lef")[name]


def site_size(built):
    return lef_sizes(built / "lef" / f"{lef.SITE}.lef")[lef.SITE]


def test_written_for_row_cells_only(built):
    written = sorted(path.stem for path in (built / "lef").glob("*.lef"))
    assert written == sorted(TILES + [lef.SITE])


@pytest.mark.parametrize("name", TILES)
def test_size_is_boundary(built, name):
    box = pitch(open_gds(built / "gds" / f"{name}.gds"))
    width, height = macro_size(built, name)
    assert (box.left, box.bottom) == pytest.approx((0, 0), abs=1e-6)
    assert (box.right, box.top) == pytest.approx((width, height), abs=1e-6)


@pytest.mark.parametrize("name", TILES)
def test_size_is_canvas_size(built, repo, name):
    _, canvas = generate(name, repo)
    assert macro_size(built, name) == pytest.approx(canvas.size, abs=1e-6)


@pytest.mark.parametrize("name", TILES)
def test_site_height_is_tile_height(built, name):
    assert site_size(built)[1] == pytest.approx(macro_size(built, name)[1], abs=1e-6)


@pytest.mark.parametrize("name", TILES)
def test_width_is_whole_sites(built, name):
    sites = macro_size(built, name)[0] / site_size(built)[0]
    assert sites == pytest.approx(round(sites), abs=1e-6)
    assert round(sites) >= 1

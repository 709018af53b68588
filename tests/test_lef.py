# ---------------------------------------------------------------------------
# test_lef.py  LEF SIZE against tiling pitch and site
# ---------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from support import labels, lef_sizes, open_gds, pitch
from wicklay.__main__ import generate
from wicklay.canvas import Canvas
from wicklay.views import lef

TILES = ["bitcell_asym6t", "strap_bitcell"]
BLOCKS = ["array_8x8", "array_8x16", "array_2x2", "column_16", "write_assist", "chain_n2_rbl", "chain_n2_wbl",
          "read_amp", "precharge", "write_driver"]


def macro_size(built, name):
    return lef_sizes(built / "lef" / f"{name}.lef")[name]


def site_size(built):
    return lef_sizes(built / "lef" / f"{lef.SITE}.lef")[lef.SITE]


def test_written_for_row_cells_and_arrays_only(built):
    written = sorted(path.stem for path in (built / "lef").glob("*.lef"))
    assert written == sorted(TILES + BLOCKS + [lef.SITE])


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

# ---------------------------------------------------------------------------
# Array abstracts
# ---------------------------------------------------------------------------


def pins_and_obstruction(path):
    """({pin: [(layer, rect)]}, {layer: [rect]}) of a one-macro LEF."""
    pins, obstruction, current, layer = {}, {}, None, None
    for line in path.read_text().splitlines():
        words = line.replace(";", "").split()
        if words[:1] == ["PIN"]:
            current = pins.setdefault(words[1], [])
        elif words[:1] == ["OBS"]:
            current = None
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            rect = tuple(float(value) for value in words[1:5])
            if current is None:
                obstruction.setdefault(layer, []).append(rect)
            else:
                current.append((layer, rect))
        elif words[:1] == ["END"] and current is not None and words[1:] and words[1] in pins:
            current = None
    return pins, obstruction


@pytest.fixture(scope="module", params=BLOCKS)
def block(request, built):
    name = request.param
    path = built / "lef" / f"{name}.lef"
    return name, path, open_gds(built / "gds" / f"{name}.gds")


def test_block_size_is_canvas_size(block, repo):
    name, path, _ = block
    _, canvas = generate(name, repo)
    assert lef_sizes(path)[name] == pytest.approx(canvas.size, abs=1e-6)


def test_block_class(block):
    _, path, _ = block
    assert "CLASS BLOCK ;" in path.read_text()
    assert "SITE" not in path.read_text()


def test_block_pins_are_the_labels(block):
    _, path, cell = block
    pins, _ = pins_and_obstruction(path)
    assert sorted(pins) == sorted(labels(cell))


def test_block_pins_on_their_metal_outside_the_obstruction(block):
    _, path, cell = block
    pins, obstruction = pins_and_obstruction(path)
    ((keep),) = obstruction["met2"]
    dbu = cell.layout().dbu
    met2 = db.Region(cell.begin_shapes_rec(cell.layout().find_layer(69, 20))).merged()
    for net, rects in pins.items():
        for layer, rect in rects:
            assert layer == "met2", net
            box = db.DBox(*rect)
            assert not box.overlaps(db.DBox(*keep)), net
            assert (db.Region(box.to_itype(dbu)) - met2).is_empty(), net
        (spot,) = labels(cell)[net]
        assert any(db.DBox(*rect).contains(db.DPoint(*spot)) for _, rect in rects), net


def test_block_obstruction_covers_the_rest(block):
    _, path, cell = block
    _, obstruction = pins_and_obstruction(path)
    width, height = lef_sizes(path)[cell.name]
    for layer in ("li1", "met1"):
        assert obstruction[layer] == [(0, 0, pytest.approx(width), pytest.approx(height))]
    pins, _ = pins_and_obstruction(path)
    dbu = cell.layout().dbu
    covered = db.Region(db.DBox(*obstruction["met2"][0]).to_itype(dbu))
    for rects in pins.values():
        for _, rect in rects:
            covered.insert(db.DBox(*rect).to_itype(dbu))
    met2 = db.Region(cell.begin_shapes_rec(cell.layout().find_layer(69, 20)))
    assert (met2 - covered).is_empty()


def pin_uses(path):
    """{pin: USE} of a one-macro LEF."""
    found, current = {}, None
    for line in path.read_text().splitlines():
        words = line.replace(";", "").split()
        if words[:1] == ["PIN"]:
            current = words[1]
        elif words[:1] == ["END"] and words[1:] == [current]:
            current = None
        elif words[:1] == ["USE"] and current:
            found[current] = words[1]
    return found


@pytest.mark.parametrize("name", ["array_8x8", "array_8x16", "array_2x2"])
def test_array_cell_supply_is_power(built, name):
    uses = pin_uses(built / "lef" / f"{name}.lef")
    assert uses.pop("VDDC") == "POWER"
    assert uses.pop("VSS") == "GROUND"
    assert set(uses.values()) == {"SIGNAL"}


def stub_canvas():
    canvas = Canvas("stub")
    canvas.pin("met2", "A", 1.0, 0.1, 1.26, 0.36)
    canvas.box("met2", 1.0, 0.1, 1.26, 2.0)
    canvas.size = (3.0, 3.0)
    return canvas


def test_stubs_give_each_pin_its_metal():
    found = lef.stubs(stub_canvas(), (0.5, 0.5, 2.5, 2.5))
    assert found == {"A": [(1.0, 0.1, 1.26, 0.5)]}


def test_stray_metal_outside_the_obstruction_fails():
    canvas = stub_canvas()
    canvas.box("met2", 2.6, 1.0, 2.9, 1.3)
    with pytest.raises(ValueError, match="belongs to 0 pins"):
        lef.stubs(canvas, (0.5, 0.5, 2.5, 2.5))


def test_two_pins_on_one_stub_fail():
    canvas = stub_canvas()
    canvas.pin("met2", "B", 1.0, 0.1, 1.26, 0.36)
    with pytest.raises(ValueError, match="belongs to 2 pins"):
        lef.stubs(canvas, (0.5, 0.5, 2.5, 2.5))


def test_pin_inside_the_obstruction_fails():
    canvas = stub_canvas()
    canvas.pin("met2", "C", 1.5, 1.5, 1.76, 1.76)
    with pytest.raises(ValueError, match="no met2 of the pins C"):
        lef.stubs(canvas, (0.5, 0.5, 2.5, 2.5))

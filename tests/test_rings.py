# ---------------------------------------------------------------------------
# test_rings.py  own guard ring check on hand-made rings and blocks
# ---------------------------------------------------------------------------

import importlib
import random
import sys
from types import SimpleNamespace

import klayout.db as db
import pytest
import yaml

from wicklay.canvas import Canvas
from wicklay.checks import rings

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20)}
RING = {"type": "ptap", "inner": [2.0, 2.0], "width": 0.5, "contact_pitch": 0.36}
DEVICE = {"type": "nfet", "w": 1.0, "l": 0.2, "fingers": 1}


def region(*boxes):
    """A merged-later Region of boxes in um on a 1 nm grid."""
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(*(round(value * 1000) for value in box)))
    return found


def ring_boxes(x0, y0, x1, y1, width=0.5):
    """Four sides of a ring whose outer box is given, bottom and top full width."""
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)]


def gate(x, y):
    """Poly across diffusion, its gate centred at (x, y)."""
    return {"poly": [(x - 0.1, y - 0.7, x + 0.1, y + 0.7)], "diff": [(x - 0.5, y - 0.5, x + 0.5, y + 0.5)]}


def write_gds(path, name, *groups):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for group in groups:
        for layer, boxes in group.items():
            for box in boxes:
                cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def stub(open_side=False):
    """A ring primitive drawing four tap sides around the inner box, or three."""
    def draw(canvas, entry, x=0.0, y=0.0, where="ring"):
        width = entry["width"]
        x1, y1 = x + entry["inner"][0], y + entry["inner"][1]
        sides = ring_boxes(x - width, y - width, x1 + width, y1 + width, width)
        for side in sides[:3] if open_side else sides:
            canvas.box("tap", *side)
        return SimpleNamespace(inner=(x, y, x1, y1), outer=(x - width, y - width, x1 + width, y1 + width))
    return SimpleNamespace(draw=draw)


@pytest.fixture
def block(tmp_path, monkeypatch):
    """A ring cell 'guarded' and its mirror 'pair', abutted along x, with GDS still to write."""
    monkeypatch.setattr(rings, "primitive", stub)
    (tmp_path / "cells").mkdir()
    views = SimpleNamespace(root=tmp_path, out=tmp_path / "build")
    describe(views, "guarded", generator="ring", ring=RING, device=DEVICE, tap_distance=15)
    describe(views, "pair", generator="mirror", sample="guarded", axis="x", tap_distance=15)
    views.gds = lambda name: views.out / "gds" / f"{name}.gds"
    return views


def describe(views, name, **keys):
    (views.root / "cells" / f"{name}.yaml").write_text(yaml.safe_dump({"cell": name, **keys}, sort_keys=False))


def line_of(views, name):
    found = [line for line in rings.run(views.root, views.out) if line.split(":")[0].endswith(f" {name}")]
    assert len(found) == 1
    return found[0]


def abutted(views, *gates):
    """Two rings sharing their middle side, as the mirror of 'guarded' draws them."""
    write_gds(views.gds("pair"), "pair", {"tap": ring_boxes(0, 0, 3, 3) + ring_boxes(2.5, 0, 5.5, 3)}, *gates)

# ---------------------------------------------------------------------------
# Closure of hand-made tap regions
# ---------------------------------------------------------------------------


def test_closed_ring_passes():
    assert rings.closed(region(*ring_boxes(0, 0, 3, 3)), inner=(0.5, 0.5, 2.5, 2.5)) is None


def test_hole_short_of_inner_box_fails():
    assert "does not cover" in rings.closed(region(*ring_boxes(0, 0, 3, 3)), inner=(0.4, 0.5, 2.5, 2.5))


def test_missing_segment_fails():
    assert "0 holes" in rings.closed(region(*ring_boxes(0, 0, 3, 3)[:3]))


def test_one_step_gap_fails():
    sides = ring_boxes(0, 0, 3, 3)
    sides[3] = (2.5, 0.5, 3, 2.495)
    assert "0 holes" in rings.closed(region(*sides))


def test_corner_contact_only_fails():
    sides = [(0, 0, 2.5, 0.5), (0, 2.5, 3, 3), (0, 0.5, 0.5, 2.5), (2.5, 0.5, 3, 2.5)]
    assert "0 holes" in rings.closed(region(*sides))


def test_crossbar_fails():
    assert "2 holes" in rings.closed(region(*ring_boxes(0, 0, 3, 3), (0.5, 1.4, 2.5, 1.6)))


def test_two_rings_apart_fail():
    assert "2 pieces" in rings.closed(region(*ring_boxes(0, 0, 3, 3), *ring_boxes(4, 0, 7, 3)))


def test_empty_tap_fails():
    assert "0 pieces" in rings.closed(db.Region())


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_primitive_closes(kind):
    canvas = Canvas("alone")
    drawn = rings.primitive().draw(canvas, {**RING, "type": kind}, 0.0, 0.0)
    assert rings.closed(canvas.region("tap"), drawn.inner) is None

# ---------------------------------------------------------------------------
# Rings in a built block
# ---------------------------------------------------------------------------


def test_abutted_rings_pass(block):
    abutted(block, gate(1.5, 1.5), gate(4.0, 1.5))
    assert line_of(block, "pair") == "PASS rings pair: closed alone and in the block, 2 ptap around 1+1 gates"


def test_single_ring_passes(block):
    write_gds(block.gds("guarded"), "guarded", {"tap": ring_boxes(0, 0, 3, 3)}, gate(1.5, 1.5))
    assert line_of(block, "guarded").startswith("PASS rings guarded")


def test_hole_without_gate_fails(block):
    abutted(block, gate(1.5, 1.5))
    line = line_of(block, "pair")
    assert line.startswith("FAIL rings pair")
    assert "hold 1 at (1.500, 1.500), 0 at (4.000, 1.500) gates" in line


@pytest.mark.parametrize("first, second", [(2, 0), (0, 2)])
def test_gates_in_the_wrong_hole_fail(block, first, second):
    gates = [gate(1.2, 1.5), gate(1.8, 1.5)] if first else [gate(3.7, 1.5), gate(4.3, 1.5)]
    abutted(block, *gates)
    assert line_of(block, "pair").startswith("FAIL rings pair")


def test_more_fingers_than_gates_fail(block):
    describe(block, "guarded", generator="ring", ring=RING, device={**DEVICE, "fingers": 2})
    abutted(block, gate(1.5, 1.5), gate(4.0, 1.5))
    assert line_of(block, "pair").startswith("FAIL rings pair")


def test_open_ring_in_block_fails(block):
    write_gds(block.gds("guarded"), "guarded", {"tap": ring_boxes(0, 0, 3, 3)[:3]}, gate(1.5, 1.5))
    assert "0 holes for 1 named rings" in line_of(block, "guarded")


def test_open_ring_drawn_alone_fails(block, monkeypatch):
    monkeypatch.setattr(rings, "primitive", lambda: stub(open_side=True))
    abutted(block, gate(1.5, 1.5), gate(4.0, 1.5))
    assert "drawn alone: the tap has 0 holes" in line_of(block, "pair")


def test_ntap_ring_needs_its_well(block):
    describe(block, "guarded", generator="ring", ring={**RING, "type": "ntap"}, device={**DEVICE, "type": "pfet"})
    shapes = {"tap": ring_boxes(0, 0, 3, 3)}
    write_gds(block.gds("guarded"), "guarded", shapes, gate(1.5, 1.5), {"nwell": [(-0.2, -0.2, 3.2, 3.2)]})
    assert line_of(block, "guarded").startswith("PASS rings guarded")
    write_gds(block.gds("guarded"), "guarded", shapes, gate(1.5, 1.5))
    assert "the ntap tap has 0 holes" in line_of(block, "guarded")

# ---------------------------------------------------------------------------
# Descriptions and views
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("ring", [{k: v for k, v in RING.items() if k != "type"}, {**RING, "type": "ptub"}, "ptap"])
def test_garbled_ring_entry_fails(block, ring):
    describe(block, "guarded", generator="ring", ring=ring, device=DEVICE)
    abutted(block, gate(1.5, 1.5), gate(4.0, 1.5))
    assert line_of(block, "guarded").startswith("FAIL rings guarded")
    assert line_of(block, "pair").startswith("FAIL rings pair")


@pytest.mark.parametrize("fingers", [0, "two", True])
def test_garbled_fingers_fail(block, fingers):
    describe(block, "guarded", generator="ring", ring=RING, device={**DEVICE, "fingers": fingers})
    assert "fingers" in line_of(block, "guarded")


def test_ring_the_primitive_refuses_fails(block, monkeypatch):
    monkeypatch.setattr(rings, "primitive", lambda: importlib.import_module("wicklay.primitives.ring"))
    describe(block, "guarded", generator="ring", ring={**RING, "width": 0.1}, device=DEVICE)
    write_gds(block.gds("guarded"), "guarded", {"tap": ring_boxes(0, 0, 3, 3)}, gate(1.5, 1.5))
    line = line_of(block, "guarded")
    assert line.startswith("FAIL rings guarded")
    assert "width" in line


def test_missing_ring_primitive_fails(block, monkeypatch):
    monkeypatch.undo()
    monkeypatch.setitem(sys.modules, "wicklay.primitives.ring", None)
    abutted(block, gate(1.5, 1.5), gate(4.0, 1.5))
    assert "the ring primitive cannot be loaded" in line_of(block, "pair")


def test_missing_sample_fails(block):
    describe(block, "pair", generator="mirror", sample="nowhere", axis="x")
    assert line_of(block, "pair").startswith("FAIL rings pair")


def test_bad_axis_fails(block):
    describe(block, "pair", generator="mirror", sample="guarded", axis="z")
    assert "axis" in line_of(block, "pair")


def test_looping_samples_fail(block):
    describe(block, "pair", generator="mirror", sample="pair", axis="x")
    assert "loop" in line_of(block, "pair")


def test_mirror_of_mirror_names_four_rings(block):
    describe(block, "quad", generator="mirror", sample="pair", axis="y")
    assert len(rings.named(block.root, "quad", {"generator": "mirror", "sample": "pair", "axis": "y"})) == 4


def test_missing_gds_fails(block):
    assert line_of(block, "pair").startswith("FAIL rings pair")


def test_garbled_gds_fails(block):
    block.gds("pair").parent.mkdir(parents=True)
    block.gds("pair").write_bytes(random.Random(3).randbytes(2048))
    assert line_of(block, "pair").startswith("FAIL rings pair")


def test_other_generator_is_passed_over(block):
    describe(block, "mos", generator="mos")
    assert line_of(block, "mos") == "SKIP rings mos: no guard ring named"

# ---------------------------------------------------------------------------
# test_rings.py  own guard ring check on hand-made rings and blocks
# ---------------------------------------------------------------------------

import importlib
import random
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest
import yaml

from wicklay import description, generators
from wicklay.canvas import Canvas
from wicklay.description import DescriptionError
from wicklay.checks import rings
from wicklay.cells import array, mirror
from wicklay.checks.pins import open_top
from wicklay.primitives import ring

REPO = Path(__file__).resolve().parents[1]
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20),
          "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20)}
LOOPS = ("tap", "li1", "met1")
IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}

# The ring cell is 8 by 9 routing pitches (3.68 x 4.14 um), more than its
# one- or two-finger device needs, so its ring lies where the YAML puts it
RING = {"type": "ptap", "inner": [2.68, 3.14], "width": 0.5, "contact_pitch": 0.36}
DEVICE = {"type": "nfet", "w": 1.0, "l": 0.2, "fingers": 1}
OUTER = (0, 0, 3.68, 4.14)
MIRRORED = (3.68, 0, 7.36, 4.14)
CENTRE = (1.84, 2.07)
MIRRORED_CENTRE = (5.52, 2.07)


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


def loop(x0, y0, x1, y1, kind="ptap", layers=LOOPS):
    """A ring on the tap, li1 and met1 loops, in its implant and, for an ntap, its well."""
    group = {layer: ring_boxes(x0, y0, x1, y1) for layer in layers}
    group[IMPLANT[kind]] = [(x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)]
    if kind == "ntap":
        group["nwell"] = [(x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)]
    return group


def gate(x, y):
    """Poly across diffusion, its gate centred at (x, y)."""
    return {"poly": [(x - 0.1, y - 0.7, x + 0.1, y + 0.7)], "diff": [(x - 0.5, y - 0.5, x + 0.5, y + 0.5)]}


def bare_gate(x0, y0, x1, y1):
    """A gate exactly over the box, poly and diffusion alike."""
    return {"poly": [(x0, y0, x1, y1)], "diff": [(x0, y0, x1, y1)]}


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


def stub(open_side=False, drawn=None):
    """A ring primitive drawing four sides of each loop around the built box, or three."""
    def placed(canvas, made, where="ring"):
        sides = ring_boxes(*made.outer, made.width)
        for layer in LOOPS:
            for side in sides[:3] if open_side else sides:
                canvas.box(layer, *side)
        if drawn is not None:
            drawn.append(made.inner)
        return made
    return SimpleNamespace(placed=placed)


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
    """The two copies of 'guarded' side by side, as the mirror places them."""
    write_gds(views.gds("pair"), "pair", loop(*OUTER), loop(*MIRRORED), *gates)


def single(views, *groups):
    write_gds(views.gds("guarded"), "guarded", *groups)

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


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_ring_primitive_closes_its_metal(layer):
    canvas = Canvas("alone")
    drawn = rings.primitive().draw(canvas, RING, 0.0, 0.0)
    assert rings.closed(canvas.region(layer), drawn.inner, label=layer) is None

# ---------------------------------------------------------------------------
# Built ring boxes
# ---------------------------------------------------------------------------


def sized(inner, **device):
    return {"cell": "sized", "generator": "ring", "tap_distance": 15,
            "ring": {**RING, "inner": inner}, "device": {**DEVICE, **device}}


def test_built_box_on_the_pitch_is_the_yaml_box():
    # 4.06 + 2 x 0.5 = 5.06 um, exactly 11 pitches of 0.46 um
    size, (made,) = ring.built(sized([4.06, 4.06]))
    assert size == (5.06, 5.06)
    assert made.inner == (0.5, 0.5, 4.56, 4.56)
    assert made.outer == (0.0, 0.0, 5.06, 5.06)
    assert (made.type, made.width, made.pitch, made.cell, made.copy) == ("ptap", 0.5, 0.36, "sized", "")


@pytest.mark.parametrize("inner, outer", [
    ([4.055, 4.055], (5.06, 5.06)),   # 5.055 um, one grid step short of 11 pitches
    ([4.065, 4.065], (5.52, 5.52)),   # 5.065 um, one grid step past 11 pitches
    ([4.0, 4.5], (5.06, 5.52)),       # 5.0 and 5.5 um, unequal sides
    ([4.5, 4.0], (5.52, 5.06)),
])
def test_built_box_off_the_pitch_widens(inner, outer):
    size, (made,) = ring.built(sized(inner))
    assert size == outer
    assert made.outer == (0.0, 0.0, *outer)
    assert made.inner == (0.5, 0.5, round(outer[0] - 0.5, 6), round(outer[1] - 0.5, 6))


# The device of 1 finger at l 0.2 um is 0.98 x 1.59 um, the least inner box
# that a description may give; its tracks need more

def test_built_box_follows_the_device_tracks():
    entry = sized([0.98, 1.59])
    plan = ring.arranged(entry, Canvas("trial"))
    assert plan.width > 2.3 and plan.height > 2.3
    _, (made,) = ring.built(entry)
    assert made.outer == (0.0, 0.0, plan.width, plan.height)


def test_inner_box_below_the_device_is_refused():
    with pytest.raises(DescriptionError, match=r"sized\.ring\.inner: 0\.98 x 1\.585 um is smaller than its device"):
        ring.arranged(sized([0.98, 1.585]), Canvas("trial"))


@pytest.mark.parametrize("axis, outer, inner", [
    ("x", (5.06, 0.0, 10.12, 5.52), (5.56, 0.5, 9.62, 5.02)),
    ("y", (0.0, 5.52, 5.06, 11.04), (0.5, 6.02, 4.56, 10.54)),
])
def test_built_box_of_a_mirror_copy(tmp_path, axis, outer, inner):
    (tmp_path / "cells").mkdir()
    views = SimpleNamespace(root=tmp_path)
    describe(views, "sized", **{key: value for key, value in sized([4.06, 4.5]).items() if key != "cell"})
    size, (first, second) = mirror.built({"cell": "pair", "generator": "mirror", "sample": "sized", "axis": axis},
                                         tmp_path)
    assert size == ((10.12, 5.52) if axis == "x" else (5.06, 11.04))
    assert (first.outer, first.inner, first.copy) == ((0.0, 0.0, 5.06, 5.52), (0.5, 0.5, 4.56, 5.02), "0")
    assert (second.outer, second.inner, second.copy) == (outer, inner, "1")
    assert first.cell == second.cell == "sized"


def test_built_box_of_an_array():
    entry = description.load(REPO / "cells" / "array_8x8.yaml")
    size, (made,) = array.built(entry, REPO)
    assert mirror.built(entry, REPO) == (size, [made])
    _, canvas = generators.generate("array_8x8", REPO)
    width, height = canvas.size
    assert size == (width, height)
    assert made.outer == (0.0, 0.0, width, height)
    assert made.inner == (0.36, 0.36, round(width - 0.36, 6), round(height - 0.36, 6))


@pytest.mark.parametrize("name", ["ring_nfet", "ring_pfet", "ring_nfet_x", "ring_nfet_y", "ring_pfet_x",
                                  "array_8x8"])
def test_generator_draws_the_built_ring(name):
    entry, canvas = generators.generate(name, REPO)
    faults, counts = rings.in_block(canvas.layout, canvas.cell, rings.named(REPO, name, entry))
    assert faults == []
    assert counts

# ---------------------------------------------------------------------------
# Rings in a built block
# ---------------------------------------------------------------------------


def test_abutted_rings_pass(block):
    abutted(block, gate(*CENTRE), gate(*MIRRORED_CENTRE))
    assert line_of(block, "pair") == "PASS rings pair: closed alone and in the block, 2 ptap around 1+1 gates"


def test_single_ring_passes(block):
    single(block, loop(*OUTER), gate(*CENTRE))
    assert line_of(block, "guarded").startswith("PASS rings guarded")


def test_hole_without_gate_fails(block):
    abutted(block, gate(*CENTRE))
    line = line_of(block, "pair")
    assert line.startswith("FAIL rings pair")
    assert "ptap ring of guarded copy 1: the hole at (5.520, 2.070) um holds 0 gates where the ring guards 1" in line


@pytest.mark.parametrize("first, second", [(2, 0), (0, 2)])
def test_gates_in_the_wrong_hole_fail(block, first, second):
    x = CENTRE[0] if first else MIRRORED_CENTRE[0]
    abutted(block, gate(x - 0.3, 2.07), gate(x + 0.3, 2.07))
    assert line_of(block, "pair").startswith("FAIL rings pair")


def test_more_fingers_than_gates_fail(block):
    describe(block, "guarded", generator="ring", ring=RING, device={**DEVICE, "fingers": 2}, tap_distance=15)
    abutted(block, gate(*CENTRE), gate(*MIRRORED_CENTRE))
    assert line_of(block, "pair").startswith("FAIL rings pair")


def test_open_ring_in_block_fails(block):
    shapes = loop(*OUTER)
    shapes["tap"] = shapes["tap"][:3]
    single(block, shapes, gate(*CENTRE))
    assert "in the block: the tap has 0 holes" in line_of(block, "guarded")


def test_open_ring_drawn_alone_fails(block, monkeypatch):
    monkeypatch.setattr(rings, "primitive", lambda: stub(open_side=True))
    abutted(block, gate(*CENTRE), gate(*MIRRORED_CENTRE))
    assert "drawn alone: the tap has 0 holes" in line_of(block, "pair")


def test_ntap_ring_needs_its_well(block):
    describe(block, "guarded", generator="ring", ring={**RING, "type": "ntap"}, device={**DEVICE, "type": "pfet"},
             tap_distance=15)
    single(block, loop(*OUTER, kind="ntap"), gate(*CENTRE))
    assert line_of(block, "guarded").startswith("PASS rings guarded")
    shapes = loop(*OUTER, kind="ntap")
    del shapes["nwell"]
    single(block, shapes, gate(*CENTRE))
    assert "ntap ring of guarded in the block: the tap is 0 pieces" in line_of(block, "guarded")

# ---------------------------------------------------------------------------
# Holes matched to rings by position
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("named, drawn, passes", [
    ((1, 2), (2, 1), False),
    ((2, 1), (1, 2), False),
    ((1, 2), (1, 2), True),
    ((2, 1), (2, 1), True),
])
def test_swapped_devices_fail(tmp_path, named, drawn, passes):
    gates = []
    for (x, y), count in zip((CENTRE, MIRRORED_CENTRE), drawn):
        gates += [gate(x - 0.3 * (count - 1) + 0.6 * index, y) for index in range(count)]
    write_gds(tmp_path / "both.gds", "both", loop(*OUTER), loop(*MIRRORED), *gates)
    layout, cell = open_top(tmp_path / "both.gds", "both")
    first = ring.Ring("ptap", 0.5, (0.5, 0.5, 3.18, 3.64), OUTER, 0.36, "one")
    second = ring.Ring("ptap", 0.5, (4.18, 0.5, 6.86, 3.64), MIRRORED, 0.36, "two")
    faults, _ = rings.in_block(layout, cell, list(zip((first, second), named)))
    assert (faults == []) == passes
    if not passes:
        assert f"ring of one: the hole at (1.840, 2.070) um holds {drawn[0]} gates where the ring guards {named[0]}" \
            in faults[0]

# ---------------------------------------------------------------------------
# Named devices inside their ring
# ---------------------------------------------------------------------------


def test_named_gate_outside_its_ring_fails(block):
    describe(block, "guarded", generator="ring", ring=RING, device={**DEVICE, "fingers": 2}, tap_distance=15)
    single(block, loop(*OUTER), gate(*CENTRE), gate(5.0, 2.07))
    assert "holds 1 gates where the ring guards 2" in line_of(block, "guarded")


def test_unnamed_gate_outside_the_ring_passes(block):
    single(block, loop(*OUTER), gate(*CENTRE), gate(5.0, 2.07))
    assert line_of(block, "guarded").startswith("PASS rings guarded")


@pytest.mark.xfail(strict=True, reason="listed miss: gates in a hole are counted, not matched to the place where "
                                        "the generator draws the named device")
def test_named_device_moved_out_for_another_gate_fails(block):
    trial = Canvas("trial")
    ring.arranged({"cell": "guarded", "generator": "ring", "ring": RING, "device": DEVICE, "tap_distance": 15},
                  trial)
    moved_out = []
    for polygon in (trial.region("poly") & trial.region("diff")).merged().each():
        box = polygon.bbox().to_dtype(0.001)
        moved_out.append(bare_gate(box.left + 4.0, box.bottom, box.right + 4.0, box.top))
    single(block, loop(*OUTER), bare_gate(2.4, 2.8, 2.6, 3.2), *moved_out)
    assert line_of(block, "guarded").startswith("FAIL rings guarded")


@pytest.mark.parametrize("left, passes", [(0.5, True), (0.495, False)])
def test_gate_at_the_hole_edge(block, left, passes):
    single(block, loop(*OUTER), bare_gate(left, 1.5, 0.7, 2.5))
    assert line_of(block, "guarded").startswith("PASS" if passes else "FAIL")

# ---------------------------------------------------------------------------
# Other tap loops in the block
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("beside", [(5.0, 0.0, 8.0, 3.0), (3.68, 0.0, 6.68, 3.0)])
@pytest.mark.parametrize("cut", [False, True])
def test_second_tap_loop_is_not_judged(block, beside, cut):
    shapes = loop(*OUTER)
    if cut:
        shapes["tap"] = shapes["tap"][:3]
    other = {"tap": ring_boxes(*beside), "psdm": [beside]}
    middle = ((beside[0] + beside[2]) / 2, (beside[1] + beside[3]) / 2)
    single(block, shapes, other, gate(*CENTRE), gate(*middle))
    line = line_of(block, "guarded")
    if cut:
        assert "ptap ring of guarded in the block: the tap has 0 holes" in line
    else:
        assert line.startswith("PASS rings guarded")

# ---------------------------------------------------------------------------
# The built ring, not the YAML one
# ---------------------------------------------------------------------------


def test_ring_is_judged_at_its_built_box(block):
    # 2.6 + 2 x 0.5 = 3.6 um widens to 3.68, and 4.1 um to 4.14
    describe(block, "guarded", generator="ring", ring={**RING, "inner": [2.6, 3.1]}, device=DEVICE, tap_distance=15)
    single(block, loop(*OUTER), gate(*CENTRE))
    assert line_of(block, "guarded").startswith("PASS rings guarded")
    single(block, loop(0, 0, 3.6, 4.1), gate(*CENTRE))
    line = line_of(block, "guarded")
    assert line.startswith("FAIL rings guarded")
    assert "the tap leaves the band bare at (3.600, 0.000, 3.680, 4.100), (0.000, 4.100, 3.680, 4.140) um" in line


def test_mirror_copy_is_judged_at_its_built_box(block):
    describe(block, "guarded", generator="ring", ring={**RING, "inner": [2.6, 3.1]}, device=DEVICE, tap_distance=15)
    write_gds(block.gds("pair"), "pair", loop(*OUTER), loop(3.6, 0, 7.2, 4.1), gate(*CENTRE), gate(5.4, 2.07))
    line = line_of(block, "pair")
    assert "ptap ring of guarded copy 1 in the block" in line
    assert "ptap ring of guarded copy 0" not in line


def test_ring_is_drawn_alone_at_its_built_box(block, monkeypatch):
    drawn = []
    monkeypatch.setattr(rings, "primitive", lambda: stub(drawn=drawn))
    describe(block, "guarded", generator="ring", ring={**RING, "inner": [2.6, 3.1]}, device=DEVICE, tap_distance=15)
    single(block, loop(*OUTER), gate(*CENTRE))
    assert line_of(block, "guarded").startswith("PASS rings guarded")
    assert set(drawn) == {(0.5, 0.5, 3.18, 3.64)}

# ---------------------------------------------------------------------------
# Every loop of the ring
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("layer", LOOPS)
def test_gap_in_one_loop_fails(block, layer):
    shapes = loop(*OUTER)
    shapes[layer] = shapes[layer][:3]
    single(block, shapes, gate(*CENTRE))
    line = line_of(block, "guarded")
    assert f"in the block: the {layer} has 0 holes" in line
    assert "bare at (3.180, 0.500, 3.680, 3.640) um" in line


@pytest.mark.parametrize("top, passes", [(3.64, True), (3.635, False)])
def test_one_step_gap_in_met1_fails(block, top, passes):
    shapes = loop(*OUTER)
    shapes["met1"] = shapes["met1"][:3] + [(3.18, 0.5, 3.68, top)]
    single(block, shapes, gate(*CENTRE))
    assert line_of(block, "guarded").startswith("PASS" if passes else "FAIL")


def test_routing_across_the_ring_passes(block):
    routes = {"met1": [(1.8, 1.0, 5.0, 1.2)], "li1": [(0.5, 2.0, 1.5, 2.2), (-1.0, 3.0, 0.2, 3.2)]}
    single(block, loop(*OUTER), routes, gate(*CENTRE))
    assert line_of(block, "guarded").startswith("PASS rings guarded")


def test_narrowed_loop_fails(block):
    shapes = loop(*OUTER)
    shapes["li1"] = shapes["li1"][:3] + [(3.28, 0.5, 3.68, 3.64)]
    single(block, shapes, gate(*CENTRE))
    assert "the li1 leaves the band bare at (3.180, 0.500, 3.280, 3.640) um" in line_of(block, "guarded")


@pytest.mark.parametrize("kind, wrong", [("ptap", "nsdm"), ("ntap", "psdm")])
def test_tap_under_the_wrong_implant_fails(block, kind, wrong):
    device = {**DEVICE, "type": "nfet" if kind == "ptap" else "pfet"}
    describe(block, "guarded", generator="ring", ring={**RING, "type": kind}, device=device, tap_distance=15)
    shapes = loop(*OUTER, kind=kind)
    shapes[wrong] = shapes.pop(IMPLANT[kind])
    single(block, shapes, gate(*CENTRE))
    assert f"{kind} ring of guarded in the block: the tap is 0 pieces" in line_of(block, "guarded")

def test_poly_across_the_ring_tap_fails(block):
    crossing = {"poly": [(3.0, 1.9, 3.9, 2.05)]}
    single(block, loop(*OUTER), crossing, gate(*CENTRE))
    assert line_of(block, "guarded").startswith("FAIL rings guarded")


def test_ptap_ring_under_both_implants_fails(block):
    counter = {"nsdm": [(3.05, 1.5, 3.81, 2.5)]}
    single(block, loop(*OUTER), counter, gate(*CENTRE))
    assert line_of(block, "guarded").startswith("FAIL rings guarded")


def test_gate_across_the_inner_edge_fails(block):
    straddling = bare_gate(0.4, 2.8, 0.6, 3.2)
    single(block, loop(*OUTER), straddling, gate(*CENTRE))
    assert line_of(block, "guarded").startswith("FAIL rings guarded")

# ---------------------------------------------------------------------------
# Descriptions and views
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("ring_entry", [{k: v for k, v in RING.items() if k != "type"}, {**RING, "type": "ptub"},
                                        "ptap"])
def test_garbled_ring_entry_fails(block, ring_entry):
    describe(block, "guarded", generator="ring", ring=ring_entry, device=DEVICE)
    abutted(block, gate(*CENTRE), gate(*MIRRORED_CENTRE))
    assert line_of(block, "guarded").startswith("FAIL rings guarded")
    assert line_of(block, "pair").startswith("FAIL rings pair")


@pytest.mark.parametrize("fingers", [0, "two", True])
def test_garbled_fingers_fail(block, fingers):
    describe(block, "guarded", generator="ring", ring=RING, device={**DEVICE, "fingers": fingers})
    assert "fingers" in line_of(block, "guarded")


def test_ring_the_primitive_refuses_fails(block, monkeypatch):
    monkeypatch.setattr(rings, "primitive", lambda: importlib.import_module("wicklay.primitives.ring"))
    describe(block, "guarded", generator="ring", ring={**RING, "width": 0.1}, device=DEVICE)
    single(block, loop(*OUTER), gate(*CENTRE))
    line = line_of(block, "guarded")
    assert line.startswith("FAIL rings guarded")
    assert "width" in line


def test_missing_ring_primitive_fails(block, monkeypatch):
    monkeypatch.undo()
    monkeypatch.setitem(sys.modules, "wicklay.primitives.ring", None)
    abutted(block, gate(*CENTRE), gate(*MIRRORED_CENTRE))
    assert "the ring primitive cannot be loaded" in line_of(block, "pair")


def test_crash_in_the_built_boxes_fails(block, monkeypatch):
    def broken(entry, root, seen=()):
        raise KeyError("inner")
    monkeypatch.setattr(rings, "placement", lambda: SimpleNamespace(built=broken))
    abutted(block, gate(*CENTRE), gate(*MIRRORED_CENTRE))
    assert line_of(block, "pair").startswith("FAIL rings pair: the check stopped (KeyError")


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

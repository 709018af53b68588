# ---------------------------------------------------------------------------
# test_array.py  tiled arrays: placement, pins, refusals and netlist
# ---------------------------------------------------------------------------

import re
from collections import Counter

import klayout.db as db
import pytest
import yaml

from support import edit, labels, open_gds, pin_order, pitch, remove
from wicklay.__main__ import generate, main
from wicklay.cells import array
from wicklay.checks import taps
from wicklay.primitives import tiler
from wicklay.tech import sky130 as tech

TILE = "bitcell_asym6t"
STRAP = "strap_bitcell"
# name: (words, bits)
ARRAYS = {"array_8x8": (8, 8), "array_8x16": (8, 16), "column_16": (16, 1)}
EDGE = 0.5


def refused(root, name):
    gds = root / "build" / "gds" / f"{name}.gds"
    status = main(["--root", str(root), "--out", str(root / "build"), "build", name])
    return status == 2 and not gds.exists()


def built_in(root, name):
    assert main(["--root", str(root), "--out", str(root / "build"), "build", name]) == 0
    return open_gds(root / "build" / "gds" / f"{name}.gds")


def kinds(names):
    return Counter(re.sub(r"\d+$", "", name) for name in names)


@pytest.fixture(scope="module")
def tile_size(built):
    box = pitch(open_gds(built / "gds" / f"{TILE}.gds"))
    strap = pitch(open_gds(built / "gds" / f"{STRAP}.gds"))
    return box.width(), box.height(), strap.width()

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("name", ARRAYS)
def test_instances(built, name):
    words, bits = ARRAYS[name]
    block = open_gds(built / "gds" / f"{name}.gds")
    placed = Counter(instance.cell.name for instance in block.each_inst())
    assert placed == {TILE: words * bits, STRAP: 2 * bits}


@pytest.mark.parametrize("name", ARRAYS)
def test_core_is_words_by_bits_of_the_pitch(built, tile_size, name):
    words, bits = ARRAYS[name]
    width, height, strap = tile_size
    block = open_gds(built / "gds" / f"{name}.gds")
    tiles = [instance for instance in block.each_inst() if instance.cell.name == TILE]
    xs = sorted({round(instance.dbbox().center().x, 4) for instance in tiles})
    ys = sorted({round(instance.dbbox().center().y, 4) for instance in tiles})
    assert len(xs) == words and len(ys) == bits
    assert xs[-1] - xs[0] == pytest.approx((words - 1) * width, abs=1e-6)
    assert ys[-1] - ys[0] == pytest.approx((bits - 1) * height, abs=1e-6)


@pytest.mark.parametrize("name", ARRAYS)
def test_block_is_core_plus_edge(built, tile_size, name):
    words, bits = ARRAYS[name]
    width, height, strap = tile_size
    box = pitch(open_gds(built / "gds" / f"{name}.gds"))
    core_x, core_y = words * width + 2 * strap, bits * height
    assert (box.left, box.bottom) == pytest.approx((0, 0), abs=1e-6)
    # Ring and clearance on each side, and at most one routing pitch to
    # bring the outline onto the grid
    for side, core in ((box.width(), core_x), (box.height(), core_y)):
        assert 2 * (0.36 + tiler.CLEAR) < side - core < 2 * (0.36 + tiler.MARGIN) + 4 * tech.ROUTING_PITCH
        steps = side / tech.ROUTING_PITCH
        assert steps == pytest.approx(round(steps), abs=1e-6)


def test_word_lines_run_along_the_long_side(repo, built):
    _, canvas = generate("array_8x16", repo)
    block = open_gds(built / "gds" / "array_8x16.gds")
    box = pitch(block)
    assert box.height() > 2 * box.width()
    met1 = db.Region(block.begin_shapes_rec(block.layout().find_layer(68, 20))).merged()
    (line,) = [line for line in canvas.plan.word_lines if line.net == "WWL0"]
    spot = db.DPoint(line.centre, box.height() / 2).to_itype(block.layout().dbu)
    (polygon,) = [polygon for polygon in met1.each() if polygon.inside(spot)]
    assert polygon.bbox().height() * block.layout().dbu > 16 * 5.5


@pytest.mark.parametrize("name", ARRAYS)
def test_pin_kinds_and_edges(built, name):
    words, bits = ARRAYS[name]
    block = open_gds(built / "gds" / f"{name}.gds")
    found = labels(block)
    assert kinds(found) == {"WWL": words, "RWL": words, "WBL": bits, "RBL": bits, "VDDC": 1, "VSS": 1}
    box = pitch(block)
    for label, places in found.items():
        ((x, y),) = places
        kind = re.sub(r"\d+$", "", label)
        if kind in ("WWL", "RWL"):
            assert y < EDGE, label
        elif kind in ("WBL", "RBL"):
            assert x < EDGE, label
        else:
            assert y > box.top - EDGE, label


def test_bitline_pins_in_bit_order(built):
    found = labels(open_gds(built / "gds" / "array_8x16.gds"))
    for kind in ("WBL", "RBL"):
        heights = [found[f"{kind}{bit}"][0][1] for bit in range(16)]
        assert heights == sorted(heights)

# ---------------------------------------------------------------------------
# Straps
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("distance, most", [(3.29, 0), (3.30, 2), (5, 4), (15, 22)])
def test_words_between_straps(distance, most):
    assert tiler.words_between_straps(distance, 1.255, 5.57, 0.505) == most


def test_short_tap_distance_adds_straps(sandbox):
    edit(sandbox, "array_8x8", "tap_distance", 5)
    block = built_in(sandbox, "array_8x8")
    placed = Counter(instance.cell.name for instance in block.each_inst())
    assert placed == {TILE: 64, STRAP: 3 * 8}
    line = taps.judge("array_8x8", sandbox / "build" / "gds" / "array_8x8.gds", 5)
    assert line.startswith("PASS"), line


def test_segments():
    assert tiler.segments(8, 22) == [8]
    assert tiler.segments(8, 4) == [4, 4]
    assert tiler.segments(10, 4) == [4, 4, 2]


@pytest.mark.parametrize("words, most, message", [(7, 22, "odd"), (8, 0, "fewer than two")])
def test_segments_refused(words, most, message):
    with pytest.raises(ValueError, match=message):
        tiler.segments(words, most)

# ---------------------------------------------------------------------------
# Word-line jogs
# ---------------------------------------------------------------------------


def test_grid_tracks():
    assert tiler.grid_at_or_above(0.23) == pytest.approx(0.23)
    assert tiler.grid_at_or_above(0.235) == pytest.approx(0.69)
    assert tiler.grid_nearest(0.45) == pytest.approx(0.23)
    assert tiler.grid_nearest(0.47) == pytest.approx(0.69)


def test_jog_levels_rise_only_where_the_neighbour_comes_close():
    # The second line is 0.485 from the first, whose pin lies 0.2 right of
    # it; the third is far enough from the second's pin to jog low again.
    centres = [0.03, 0.515, 1.5]
    pins = [0.23, 0.69, 1.61]
    assert tiler.jog_levels(centres, pins) == [0, 1, 0]


def test_jog_levels_stay_low_for_lines_on_their_tracks():
    assert tiler.jog_levels([0.23, 0.69, 1.15], [0.23, 0.69, 1.15]) == [0, 0, 0]


@pytest.mark.parametrize("name", ARRAYS)
def test_jogs_keep_met2_spacing(repo, name):
    _, canvas = generate(name, repo)
    lines = canvas.plan.word_lines
    for left, right in zip(lines, lines[1:]):
        if left.level <= right.level - 1:
            continue
        gap = right.centre - tiler.ALONG_2 - tiler.jog_end(left.centre, left.pin)
        assert gap >= tech.rule("m2.2") - 1e-9, (left, right)

# ---------------------------------------------------------------------------
# Refused descriptions
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("key", ["rows", "columns", "tap_distance", "ring", "tile", "strap"])
def test_missing_key(sandbox, key):
    remove(sandbox, "array_8x8", key)
    assert refused(sandbox, "array_8x8")


@pytest.mark.parametrize("key, value", [
    ("rows", "eight"), ("rows", 8.5), ("rows", True), ("rows", 0), ("rows", 7), ("rows", 1),
    ("columns", 0), ("columns", -2), ("columns", "16"),
    ("tap_distance", 3.29), ("tap_distance", "far"), ("tap_distance", 15.005),
    ("ring.type", "ntap"), ("ring.width", 0.355), ("ring.inner", [10, 10]),
    ("tile", STRAP), ("strap", "strap_ptap"),
])
def test_bad_value(sandbox, key, value):
    edit(sandbox, "array_8x8", key, value)
    assert refused(sandbox, "array_8x8")


@pytest.mark.parametrize("key, value", [("rows", 2), ("columns", 1), ("tap_distance", 3.30)])
def test_least_value_builds(sandbox, key, value):
    edit(sandbox, "array_8x8", key, value)
    assert built_in(sandbox, "array_8x8").name == "array_8x8"


def test_refusal_names_the_key(sandbox, capsys):
    edit(sandbox, "array_8x8", "rows", "eight")
    assert refused(sandbox, "array_8x8")
    assert "array_8x8.rows" in capsys.readouterr().err

# ---------------------------------------------------------------------------
# Typed netlist
# ---------------------------------------------------------------------------


def netlist_of(repo, name):
    entry = yaml.safe_load((repo / "cells" / f"{name}.yaml").read_text())
    return array.netlist(entry, repo).splitlines()


def instances(lines, cell):
    return [line.split() for line in lines if line.startswith("X") and line.split()[-1] == cell]


@pytest.mark.parametrize("name", ARRAYS)
def test_subckt_ports(repo, name):
    words, bits = ARRAYS[name]
    heads = [line.split() for line in netlist_of(repo, name) if line.startswith(".subckt")]
    assert len(heads) == 1 and heads[0][1] == name
    assert kinds(heads[0][2:]) == {"WWL": words, "RWL": words, "WBL": bits, "RBL": bits, "VDDC": 1, "VSS": 1}


@pytest.mark.parametrize("name", ARRAYS)
def test_every_cell_once(repo, name):
    words, bits = ARRAYS[name]
    cells = instances(netlist_of(repo, name), TILE)
    pairs = Counter((nodes[3], nodes[1]) for nodes in cells)
    assert pairs == {(f"WWL{word}", f"WBL{bit}"): 1 for word in range(words) for bit in range(bits)}
    assert len(instances(netlist_of(repo, name), STRAP)) == 2 * bits


@pytest.mark.parametrize("cell", [TILE, STRAP])
def test_instance_pin_order(repo, cell):
    # The tile's VDD is on the array's cell supply
    tile = pin_order((repo / "xschem" / f"{cell}.sch").read_text())
    order = ["VDDC" if port == "VDD" else port for port in tile]
    for nodes in instances(netlist_of(repo, "array_8x16"), cell):
        assert [re.sub(r"\d+$", "", node) for node in nodes[1:-1]] == order


def test_netlist_matches_layout_ports(repo, built):
    heads = [line.split() for line in netlist_of(repo, "array_8x16") if line.startswith(".subckt")]
    assert sorted(heads[0][2:]) == sorted(labels(open_gds(built / "gds" / "array_8x16.gds")))

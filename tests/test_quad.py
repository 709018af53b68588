# ---------------------------------------------------------------------------
# test_quad.py  2x2 block layout, labels and typed netlist
# ---------------------------------------------------------------------------

import re
from collections import Counter

import pytest
import yaml

from support import labels, open_gds, pin_order, pitch
from wicklay.__main__ import generate
from wicklay.cells import quad

NAME = "bitcell_quad"
TILE = "bitcell_asym6t"
STRAP = "strap_bitcell"


@pytest.fixture(scope="module")
def block(built):
    return open_gds(built / "gds" / f"{NAME}.gds")


@pytest.fixture(scope="module")
def netlist(repo):
    entry = yaml.safe_load((repo / "cells" / f"{NAME}.yaml").read_text())
    return quad.netlist(entry).splitlines()


def tile_box(built, name):
    return pitch(open_gds(built / "gds" / f"{name}.gds"))

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------


def test_top_cell_name(block):
    assert block.name == NAME


def test_instances(block):
    placed = Counter(instance.cell.name for instance in block.each_inst())
    assert placed == {TILE: 4, STRAP: 4}


def test_size(block, built):
    tile, strap = tile_box(built, TILE), tile_box(built, STRAP)
    box = pitch(block)
    assert (box.left, box.bottom) == pytest.approx((0, 0), abs=1e-6)
    assert box.height() == pytest.approx(2 * tile.height(), abs=1e-6)
    assert box.width() == pytest.approx(2 * strap.width() + 2 * tile.width(), abs=1e-6)


def test_canvas_size_is_pitch(block, repo):
    _, canvas = generate(NAME, repo)
    box = pitch(block)
    assert canvas.size == pytest.approx((box.width(), box.height()), abs=1e-6)


@pytest.mark.parametrize("port", quad.ports())
def test_port_labelled(block, port):
    assert port in labels(block)


def test_labels_inside_block(block):
    box = block.dbbox()
    for port, places in labels(block).items():
        for x, y in places:
            assert box.left <= x <= box.right and box.bottom <= y <= box.top, port

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------


def instances(lines, cell):
    return [line for line in lines if line.startswith("X") and line.split()[-1] == cell]


def test_subckt_ports(netlist):
    heads = [line.split() for line in netlist if line.startswith(".subckt")]
    assert len(heads) == 1
    assert heads[0][1] == NAME
    assert heads[0][2:] == quad.ports()


def test_netlist_ends(netlist):
    assert [line for line in netlist if line.startswith(".ends")] == [".ends"]


def test_bitcell_instances(netlist):
    assert len(instances(netlist, TILE)) == 4


def test_strap_instances(netlist):
    assert len(instances(netlist, STRAP)) == 4


def test_instance_nets_are_ports(netlist):
    ports = set(quad.ports())
    for line in instances(netlist, TILE) + instances(netlist, STRAP):
        assert set(line.split()[1:-1]) <= ports, line


# xschem orders the .subckt pins of a hand-drawn cell by sim_pinnumber, so
# the typed instances must list their nodes in that order.
@pytest.mark.parametrize("cell", [TILE, STRAP])
def test_instance_pin_order(netlist, repo, cell):
    order = pin_order((repo / "xschem" / f"{cell}.sch").read_text())
    for line in instances(netlist, cell):
        nets = [re.sub(r"\d+$", "", node) for node in line.split()[1:-1]]
        assert nets == order, line

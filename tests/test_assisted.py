# ---------------------------------------------------------------------------
# test_assisted.py  array on VDDC beside its write assist
# ---------------------------------------------------------------------------

import pytest

from support import build, edit, labels, open_gds, region
from wicklay.__main__ import build as build_views
from wicklay.cells import assist, assisted
from wicklay.description import DescriptionError
from wicklay.generators import typed

NAME = "assisted_2x2"


def refused(root, pattern):
    with pytest.raises(DescriptionError, match=pattern):
        build_views(NAME, root, root / "build")
    assert not (root / "build" / "gds" / f"{NAME}.gds").exists()


# ---------------------------------------------------------------------------
# Ports and netlist
# ---------------------------------------------------------------------------


def test_ports_carry_the_array_cell_supply(repo):
    entry = {"cell": NAME, "array": "array_2x2", "assist": "write_assist", "tap_distance": 15}
    assert assisted.ports(entry, repo) == ["WBL0", "WBL1", "RBL0", "RBL1", "WWL0", "WWL1", "RWL0", "RWL1",
                                           "VDDC", "VSS", "VDD", "WE", "BST", "VWL"]


def test_netlist_puts_the_array_on_vddc(repo):
    lines = typed(NAME, repo).splitlines()
    assert "Xarray WBL0 WBL1 RBL0 RBL1 WWL0 WWL1 RWL0 RWL1 VDDC VSS array_2x2" in lines
    assert "Xassist VDD VDDC VSS WE BST VWL write_assist" in lines


def test_assist_brings_only_its_ports(repo):
    line = next(line for line in typed(NAME, repo).splitlines() if line.startswith("Xassist "))
    assert line.split()[1:-1] == assist.PORTS


def test_every_port_has_one_label(sandbox, repo):
    cell = open_gds(build(sandbox, NAME))
    found = labels(cell)
    assert sorted(found) == sorted(typed(NAME, repo).splitlines()[1].split()[2:])
    assert all(len(places) == 1 for places in found.values())


def test_vdd_label_is_the_assist_supply(sandbox):
    cell = open_gds(build(sandbox, NAME))
    (_, y), = labels(cell)["VDD"]
    assert y > 14.26


def test_outline_holds_both_parts(sandbox):
    cell = open_gds(build(sandbox, NAME))
    outline = region(cell, "boundary").bbox()
    layout = cell.layout()
    # The array's ring implant reaches past its outline, as in the array alone
    implant = layout.layer(94, 20)
    for index in layout.layer_indexes():
        box = cell.bbox_per_layer(index)
        if box.empty():
            continue
        limit = outline.enlarged(125, 125) if index == implant else outline
        assert limit.contains(box.p1) and limit.contains(box.p2), layout.get_info(index)


# ---------------------------------------------------------------------------
# Refused descriptions
# ---------------------------------------------------------------------------


def test_array_that_is_not_an_array_is_refused(sandbox):
    edit(sandbox, NAME, "array", "mos_nfet")
    refused(sandbox, r"assisted_2x2\.array: mos_nfet is drawn by the mos generator, not by array")


def test_assist_that_is_not_an_assist_is_refused(sandbox):
    edit(sandbox, NAME, "assist", "array_2x2")
    refused(sandbox, r"assisted_2x2\.assist: array_2x2 is drawn by the array generator, not by assist")


def test_unknown_key_is_refused(sandbox):
    edit(sandbox, NAME, "ring", {"type": "ptap"})
    refused(sandbox, r"assisted_2x2: unknown key")

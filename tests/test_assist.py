# ---------------------------------------------------------------------------
# test_assist.py  write assist generator, schematic and abstract
# ---------------------------------------------------------------------------

import klayout.db as db
import pytest
import yaml

from support import build, channels, edit, labels, lef_sizes, mos_devices, open_gds, pin_order, region, remove
from wicklay.__main__ import build as build_views
from wicklay.cells import assist
from wicklay.checks import taps
from wicklay.description import DescriptionError

NAME = "write_assist"
MODELS = {"nfet_01v8": "nfet", "pfet_01v8": "pfet"}
WELL_SPACING = 1.27

# An earlier size set of the circuit study, W and L of one finger in um and fingers
STUDY = {"PH1": (4.0, 0.15, 2), "PH2": (1.0, 0.15, 1), "ND": (0.42, 1.0, 1), "PR": (2.0, 0.15, 1),
         "CB": (1.0, 1.0, 1), "MP1": (0.84, 0.15, 1), "MN1": (0.42, 0.15, 1), "MP2": (2.0, 0.15, 1),
         "MN2": (1.0, 0.15, 1)}
WIDEST = {name: (6.0, 2.0, 4) for name in assist.DEVICES}


def described(root):
    return yaml.safe_load((root / "cells" / f"{NAME}.yaml").read_text())


def resized(root, sizes):
    for name, (w, l, fingers) in sizes.items():
        edit(root, NAME, f"devices.{name}", {"w": w, "l": l, "fingers": fingers})


def refused(root, pattern):
    with pytest.raises(DescriptionError, match=pattern):
        build_views(NAME, root, root / "build")
    assert not (root / "build" / "gds" / f"{NAME}.gds").exists()


def wells(cell):
    return list(region(cell, "nwell").merged().each())


def dbu(cell):
    return cell.layout().dbu

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------


def test_builds_compact_with_every_shape_inside(sandbox):
    cell = open_gds(build(sandbox, NAME))
    outline = region(cell, "boundary").bbox()
    assert cell.bbox() == outline
    width, height = outline.width() * dbu(cell), outline.height() * dbu(cell)
    # Along the top edge of the 8x8 array, which is 16.22 um wide
    assert width <= 16.22 and height <= 12
    assert round(width / 0.46, 6) == round(width / 0.46) and round(height / 0.46, 6) == round(height / 0.46)


def test_pins_are_the_six_ports(sandbox):
    cell = open_gds(build(sandbox, NAME))
    found = labels(cell)
    assert sorted(found) == sorted(assist.PORTS)
    assert all(len(places) == 1 for places in found.values())
    pins = db.Region(cell.shapes(cell.layout().find_layer(69, 16)))
    assert pins.merged().count() == len(assist.PORTS)


def test_each_device_has_its_gates(sandbox):
    cell = open_gds(build(sandbox, NAME))
    sizes = described(sandbox)["devices"]
    drawn = sorted((round(box.height(), 3), round(box.width(), 3)) for box in channels(cell))
    wanted = sorted((size["w"], size["l"]) for size in sizes.values() for _ in range(size["fingers"]))
    assert drawn == wanted


def test_wells_apart_and_the_boost_well_holds_only_pr(sandbox):
    cell = open_gds(build(sandbox, NAME))
    found = wells(cell)
    assert len(found) == 2
    apart = db.Region(found[0]).separation_check(db.Region(found[1]), round(WELL_SPACING / dbu(cell)))
    assert apart.is_empty()

    # The well whose gates are PR's alone
    sizes = described(sandbox)["devices"]
    size = sizes["PR"]
    gates = channels(cell)
    held = [[box for box in gates if box.inside(db.Region(polygon).bbox().to_dtype(dbu(cell)))] for polygon in found]
    boost = [boxes for boxes in held if len(boxes) == size["fingers"]]
    assert len(boost) == 1
    assert all((box.height(), box.width()) == pytest.approx((size["w"], size["l"])) for box in boost[0])
    pfets = [name for name, (kind, *_) in assist.DEVICES.items() if kind == "pfet"]
    assert sum(len(boxes) for boxes in held) == sum(sizes[name]["fingers"] for name in pfets)


def test_divider_is_two_pfets_over_the_write_switch():
    upper, lower, switch = (assist.DEVICES[name] for name in ("PH2", "PL", "ND"))
    assert (upper[0], lower[0], switch[0]) == ("pfet", "pfet", "nfet")
    assert upper[1] == lower[3] == "VDDC"
    assert lower[1] == switch[1] == "DIV" and switch[2] == "WE"
    assert "DIV" not in assist.PORTS and "DIV" in assist.RIGHT_JOINS


def test_bottom_pins_are_the_lowest_metal(sandbox):
    cell = open_gds(build(sandbox, NAME))
    metal = db.Region(cell.begin_shapes_rec(cell.layout().find_layer(69, 20)))
    for net in ("VDDC", "VSS"):
        x, y = labels(cell)[net][0]
        below = db.Box(round((x - 0.13) / dbu(cell)), 0, round((x + 0.13) / dbu(cell)), round((y - 0.13) / dbu(cell)))
        assert (metal & db.Region(below)).is_empty(), net
        assert y == pytest.approx(0.23)


@pytest.mark.parametrize("sizes", [STUDY, WIDEST], ids=["study", "widest"])
def test_other_sizes_build_and_keep_their_taps(sandbox, sizes):
    resized(sandbox, sizes)
    gds = build(sandbox, NAME)
    assert taps.judge(NAME, gds, 15).startswith("PASS")
    assert len(wells(open_gds(gds))) == 2

# ---------------------------------------------------------------------------
# Refused descriptions
# ---------------------------------------------------------------------------


def test_refuses_a_narrow_device(sandbox):
    edit(sandbox, NAME, "devices.PH1.w", 0.415)
    refused(sandbox, r"write_assist\.devices\.PH1\.w: 0\.415 um is below the least of 0\.42 um")


@pytest.mark.parametrize("change, pattern", [
    (lambda root: remove(root, NAME, "devices.CB.l"), r"write_assist\.devices\.CB: missing l"),
    (lambda root: remove(root, NAME, "devices.MN2"), r"write_assist\.devices: missing MN2"),
    (lambda root: edit(root, NAME, "devices.PR.width", 1.0), r"write_assist\.devices\.PR: unknown key width"),
    (lambda root: edit(root, NAME, "devices.PX", {"w": 1.0, "l": 0.15, "fingers": 1}),
     r"write_assist\.devices: unknown device PX"),
    (lambda root: edit(root, NAME, "devices.ND.fingers", 0), r"write_assist\.devices\.ND\.fingers: must be a whole"),
    (lambda root: edit(root, NAME, "devices.MP1.l", "long"), r"write_assist\.devices\.MP1\.l: 'long' is not a length"),
    (lambda root: edit(root, NAME, "devices", [1, 2]), r"write_assist\.devices: must map each device"),
    (lambda root: remove(root, NAME, "tap_distance"), r"write_assist: missing tap_distance"),
    (lambda root: edit(root, NAME, "devices.CB.fingers", 40), r"write_assist\.devices\.CB: 40 fingers reach"),
])
def test_refuses_a_garbled_description_by_its_key(sandbox, change, pattern):
    change(sandbox)
    refused(sandbox, pattern)

# ---------------------------------------------------------------------------
# Schematic and abstract
# ---------------------------------------------------------------------------


def test_schematic_ports_are_in_order(repo):
    assert pin_order((repo / "xschem" / f"{NAME}.sch").read_text()) == assist.PORTS


def test_schematic_sizes_are_the_description(repo):
    drawn = mos_devices((repo / "xschem" / f"{NAME}.sch").read_text())
    sizes = described(repo)["devices"]
    assert sorted(drawn) == sorted(assist.DEVICES)
    for name, (model, l, w, nf, mult) in drawn.items():
        assert MODELS[model] == assist.DEVICES[name][0], name
        assert (w, l, nf * mult) == pytest.approx((sizes[name]["w"], sizes[name]["l"], sizes[name]["fingers"])), name


def test_abstract_has_the_six_pins(repo, tmp_path):
    build_views(NAME, repo, tmp_path)
    path = tmp_path / "lef" / f"{NAME}.lef"
    text = path.read_text()
    assert sorted(line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")) == sorted(assist.PORTS)
    assert lef_sizes(path)[NAME] == pytest.approx(assist.draw(described(repo)).size)

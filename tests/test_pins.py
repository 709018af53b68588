# ---------------------------------------------------------------------------
# test_pins.py  own pin grid check on small hand-made blocks
# ---------------------------------------------------------------------------

import random
from types import SimpleNamespace

import klayout.db as db
import pytest

from support import pin_order
from wicklay import description
from wicklay.__main__ import main
from wicklay.checks import pins

NAME = "block"
MET2 = (69, 20)
MET2_PIN = (69, 16)
MET2_LABEL = (69, 5)
MET1_PIN = (68, 16)


def write_gds(path, pins_=(), texts=(), name=NAME, child=(), metal=None):
    """Pins (layer, x0, y0, x1, y1) or (layer, [(x, y), ...]), texts (layer, string, x, y) in um.

    Drawn met2 goes under every met2 pin unless metal lists its own boxes.
    Child boxes go in a subcell.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def shape(layer, *corners):
        if len(corners) == 1:
            return db.DPolygon([db.DPoint(x, y) for x, y in corners[0]])
        return db.DBox(*corners)

    for layer, *corners in pins_:
        top.shapes(layout.layer(*layer)).insert(shape(layer, *corners))
        if metal is None and layer == MET2_PIN:
            top.shapes(layout.layer(*MET2)).insert(shape(layer, *corners))
    for box in metal or ():
        top.shapes(layout.layer(*MET2)).insert(db.DBox(*box))
    for layer, string, x, y in texts:
        top.shapes(layout.layer(*layer)).insert(db.DText(string, x, y))

    if child:
        sub = layout.create_cell("sub")
        for layer, *box in child:
            sub.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def pin_at(x, y, layer=MET2_PIN, half=0.07):
    return (layer, x - half, y - half, x + half, y + half)


def label(string, x, y, layer=MET2_LABEL):
    return (layer, string, x, y)


def write_netlist(views, text):
    views.spice.parent.mkdir(parents=True, exist_ok=True)
    views.spice.write_text(text)


@pytest.fixture
def block(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{NAME}.yaml").write_text(f"cell: {NAME}\ngenerator: mos\n")
    out = tmp_path / "build"
    views = SimpleNamespace(root=tmp_path, out=out, gds=out / "gds" / f"{NAME}.gds",
                            spice=out / "spice" / f"{NAME}.spice")
    write_netlist(views, f".subckt {NAME} A\n.ends\n")
    return views


def only_line(views):
    line, = pins.run(views.root, views.out)
    return line


def passes(views):
    return only_line(views).startswith(f"PASS pins {NAME}")


def fails_with(views, words):
    line = only_line(views)
    assert line.startswith(f"FAIL pins {NAME}"), line
    assert words in line, line

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------


def test_pin_on_grid_passes(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)])
    assert only_line(block).startswith(f"PASS pins {NAME}: 1 met2 pin shapes")


def test_one_nm_off_passes(block):
    write_gds(block.gds, [pin_at(0.231, 1.149)], [label("A", 0.231, 1.149)])
    assert passes(block)


@pytest.mark.parametrize("x, y", [(0.232, 0.69), (0.23, 0.688)])
def test_two_nm_off_fails(block, x, y):
    write_gds(block.gds, [pin_at(x, y)], [label("A", x, y)])
    fails_with(block, "off a track")


@pytest.mark.parametrize("x, y", [(0.235, 0.69), (0.23, 0.695)])
def test_one_grid_step_off_fails(block, x, y):
    write_netlist(block, f".subckt {NAME} A B\n.ends\n")
    write_gds(block.gds, [pin_at(0.23, 0.23), pin_at(x, y)],
              [label("A", 0.23, 0.23), label("B", x, y)])
    fails_with(block, "off a track")


@pytest.mark.parametrize("right, verdict", [(0.303, "FAIL"), (0.301, "PASS")])
def test_pin_centre_half_a_unit_off(block, right, verdict):
    # Centres 0.2315 and 0.2305 um: 1.5 nm past the track and 0.5 nm off it
    pin = (MET2_PIN, 0.160, 0.62, right, 0.76)
    write_gds(block.gds, [pin], [label("A", 0.23, 0.69)])
    assert only_line(block).startswith(f"{verdict} pins {NAME}")


def test_met1_pin_fails(block):
    write_gds(block.gds, [pin_at(0.23, 0.69, MET1_PIN)])
    fails_with(block, "not on met2")


def test_met1_label_fails(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69, (68, 5))])
    fails_with(block, "not on met2")


def test_label_outside_pin_fails(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.69, 0.69)])
    fails_with(block, "outside every met2 pin shape")


def test_subcell_pin_is_not_judged(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)],
              child=[pin_at(0.3, 0.3, MET1_PIN)])
    assert passes(block)


def test_no_pin_fails(block):
    write_gds(block.gds, child=[pin_at(0.23, 0.69)])
    fails_with(block, "no pin")

# ---------------------------------------------------------------------------
# Pin outline
# ---------------------------------------------------------------------------
# Both L shapes span 0.70 um in x and y around the crossing (0.23, 0.69),
# which lies in their notch, off the metal.

L_OUTLINE = [(-0.12, 0.34), (0.58, 0.34), (0.58, 0.48), (0.02, 0.48), (0.02, 1.04), (-0.12, 1.04)]


def test_l_shaped_pin_fails(block):
    assert pins.off_track(0.23) == pytest.approx(0) and pins.off_track(0.69) == pytest.approx(0)
    write_gds(block.gds, [(MET2_PIN, L_OUTLINE)], [label("A", -0.05, 0.41)])
    fails_with(block, "not a rectangle")


def test_l_of_two_pin_boxes_fails(block):
    write_gds(block.gds, [(MET2_PIN, -0.12, 0.34, 0.58, 0.48), (MET2_PIN, -0.12, 0.34, 0.02, 1.04)],
              [label("A", -0.05, 0.41)])
    fails_with(block, "not a rectangle")


def test_rectangle_drawn_as_polygon_passes(block):
    outline = [(0.16, 0.16), (0.30, 0.16), (0.30, 1.22), (0.16, 1.22)]
    write_gds(block.gds, [(MET2_PIN, outline)], [label("A", 0.23, 0.30)])
    assert passes(block)


def test_abutting_pin_boxes_are_one_pin(block):
    write_gds(block.gds, [(MET2_PIN, 0.16, 0.16, 0.30, 0.69), (MET2_PIN, 0.16, 0.69, 0.30, 1.22)],
              [label("A", 0.23, 0.30)])
    assert only_line(block).startswith(f"PASS pins {NAME}: 1 met2 pin shapes")

# ---------------------------------------------------------------------------
# Drawn met2 under the pins
# ---------------------------------------------------------------------------


def test_pin_without_drawn_met2_fails(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)], metal=[])
    fails_with(block, "not covered by drawn met2")


@pytest.mark.parametrize("box", [(0.161, 0.62, 0.30, 0.76), (0.16, 0.62, 0.30, 0.759)])
def test_metal_one_nm_short_fails(block, box):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)], metal=[box])
    fails_with(block, "not covered by drawn met2")


def test_metal_exactly_under_pin_passes(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)], metal=[(0.16, 0.62, 0.30, 0.76)])
    assert passes(block)


def test_pin_covered_by_two_metal_boxes_passes(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)],
              metal=[(0.16, 0.62, 0.23, 0.76), (0.23, 0.62, 0.30, 0.76)])
    assert passes(block)


def test_pin_covered_by_subcell_metal_passes(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)], metal=[],
              child=[(MET2, 0.0, 0.0, 0.46, 0.92)])
    assert passes(block)

# ---------------------------------------------------------------------------
# Labels against the netlist
# ---------------------------------------------------------------------------


def test_pin_without_label_fails(block):
    write_netlist(block, f".subckt {NAME} A B\n.ends\n")
    write_gds(block.gds, [pin_at(0.23, 0.69), pin_at(0.69, 0.69)], [label("A", 0.23, 0.69)])
    fails_with(block, "pin at (0.690, 0.690) carries no label")


def test_label_not_a_port_fails(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("Z", 0.23, 0.69)])
    fails_with(block, "not a port of .subckt block")


@pytest.mark.parametrize("strings", [("A", "B"), ("B", "A"), ("A", "A")])
def test_two_labels_on_one_pin_fail(block, strings):
    write_netlist(block, f".subckt {NAME} A B\n.ends\n")
    write_gds(block.gds, [pin_at(0.23, 0.69), pin_at(0.69, 0.69)],
              [label(strings[0], 0.23, 0.69), label(strings[1], 0.25, 0.69), label("B", 0.69, 0.69)])
    fails_with(block, "pin at (0.230, 0.690) carries 2 labels")


def test_port_without_pin_fails(block):
    write_netlist(block, f".subckt {NAME} A B\n.ends\n")
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)])
    fails_with(block, "port B of .subckt block has no pin")


def test_two_pins_of_one_port_pass(block):
    write_gds(block.gds, [pin_at(0.23, 0.69), pin_at(1.15, 0.69)],
              [label("A", 0.23, 0.69), label("A", 1.15, 0.69)])
    assert passes(block)


@pytest.mark.parametrize("text", [
    f".subckt {NAME} A\n.ends\n",
    f".SUBCKT {NAME} A\n.ENDS\n",
    f".subckt {NAME} A W=0.42\n.ends\n",
    f".subckt {NAME} A params: W=0.42\n.ends\n",
    f".subckt other B\n.ends\n.subckt {NAME}\n+ A\n.ends\n",
    f".subckt {NAME}\n* one port\n+ A\n.ends\n",
    f".subckt {NAME}\n\n+ A\n.ends\n",
])
def test_netlist_forms_pass(block, text):
    write_netlist(block, text)
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)])
    assert passes(block)


@pytest.mark.parametrize("text", [f".subckt {NAME} A\n+ B\n+ C\n.ends\n",
                                  f".subckt {NAME} A\n\n+ B\n* last\n+ C\n.ends\n"])
def test_continued_port_list_is_read_whole(block, text):
    write_netlist(block, text)
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)])
    fails_with(block, "port B, C of .subckt block has no pin")

# ---------------------------------------------------------------------------
# Text layers
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("layer", [(69, 5), (69, 16), (69, 20)])
def test_text_on_met2_label_layers_passes(block, layer):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69, layer)])
    assert passes(block)


@pytest.mark.parametrize("layer", [(69, 5), (69, 16), (69, 20)])
def test_text_on_met2_label_layers_is_judged(block, layer):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69), label("Z", 0.25, 0.69, layer)])
    fails_with(block, "'Z'")


@pytest.mark.parametrize("layer", [(69, 5), (69, 16), (69, 20)])
def test_text_on_met2_away_from_pins_fails(block, layer):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69), label("A", 2.0, 2.0, layer)])
    fails_with(block, "outside every met2 pin shape")


@pytest.mark.parametrize("layer", [(69, 13), (69, 15)])
def test_text_on_met2_resistor_fails(block, layer):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69), label("A", 0.25, 0.69, layer)])
    fails_with(block, "label of met2 resistor")


@pytest.mark.parametrize("layer", [(69, 4), (69, 23), (83, 44)])
def test_text_that_names_no_wire_is_passed_over(block, layer):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69), label("Z", 2.0, 2.0, layer)])
    assert passes(block)


@pytest.mark.parametrize("layer", [(68, 20), (67, 16), (64, 59), (65, 6)])
def test_text_on_other_label_layers_fails(block, layer):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69), label("A", 0.23, 0.69, layer)])
    fails_with(block, "not on met2")

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------


def test_missing_gds_fails(block):
    assert only_line(block).startswith(f"FAIL pins {NAME}")


def test_garbled_gds_fails(block):
    block.gds.parent.mkdir(parents=True)
    block.gds.write_bytes(random.Random(1).randbytes(2048))
    assert only_line(block).startswith(f"FAIL pins {NAME}")


def test_gds_without_the_cell_fails(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], name="other")
    assert f"no cell {NAME}" in only_line(block)


def test_missing_netlist_fails(block):
    block.spice.unlink()
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)])
    fails_with(block, f"{block.spice}: no such netlist")


@pytest.mark.parametrize("text, words", [
    (None, "no .subckt block line"),
    ("", "no .subckt block line"),
    (".subckt other A\n.ends\n", "no .subckt block line"),
    (f".subckt {NAME}\n.ends\n", "has no ports"),
    (f".subckt {NAME} W=0.42\n.ends\n", "has no ports"),
    (f".subckt {NAME} A\n.ends\n.subckt {NAME} A\n.ends\n", "defined 2 times"),
    (f".subckt {NAME} A B A\n.ends\n", "lists A more than once"),
])
def test_garbled_netlist_fails(block, cases, text, words):
    write_netlist(block, (cases / "pins_garbled.spice").read_text() if text is None else text)
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)])
    fails_with(block, f"{block.spice}: ")
    fails_with(block, words)


def test_binary_netlist_fails(block):
    block.spice.write_bytes(random.Random(1).randbytes(2048))
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)])
    fails_with(block, f"{block.spice}: not a text netlist")


def test_garbled_description_fails(block, cases):
    (block.root / "cells" / f"{NAME}.yaml").write_text((cases / "garbled.yaml").read_text())
    assert only_line(block).startswith(f"FAIL pins {NAME}")


def test_garbled_row_fails(block):
    (block.root / "cells" / f"{NAME}.yaml").write_text(f"cell: {NAME}\ngenerator: mos\nrow: maybe\n")
    assert only_line(block).startswith(f"FAIL pins {NAME}")


@pytest.mark.parametrize("kind, reason", [("generator: bitcell\nrow: true", pins.TILE),
                                          ("generator: quad", pins.QUAD)])
def test_tile_and_quad_are_passed_over(block, kind, reason):
    (block.root / "cells" / f"{NAME}.yaml").write_text(f"cell: {NAME}\n{kind}\n")
    assert only_line(block) == f"SKIP pins {NAME}: {reason}"


def test_no_description_fails(block):
    (block.root / "cells" / f"{NAME}.yaml").unlink()
    assert pins.run(block.root, block.out) == ["FAIL pins: no cell is described"]

# ---------------------------------------------------------------------------
# Real cells
# ---------------------------------------------------------------------------
# Netlists are typed here so that the test needs no xschem: a hand-drawn
# cell gets its .subckt line from the pins of its schematic, and the others
# from the netlist command.


def test_real_blocks_pass(built, repo, tmp_path):
    out = tmp_path / "build"
    out.mkdir()
    (out / "gds").symlink_to(built / "gds")
    (out / "spice").mkdir()

    blocks = []
    for path in sorted((repo / "cells").glob("*.yaml")):
        name, entry = path.stem, description.load(path)
        schematic = repo / "xschem" / f"{name}.sch"
        if schematic.is_file():
            ports = " ".join(pin_order(schematic.read_text()))
            (out / "spice" / f"{name}.spice").write_text(f".subckt {name} {ports}\n.ends\n")
        else:
            assert main(["--root", str(repo), "--out", str(out), "netlist", name]) == 0
        if not entry.get("row") and entry["generator"] != "quad":
            blocks.append(name)

    lines = pins.run(repo, out)
    assert [line for line in lines if not line.startswith(("PASS", "SKIP"))] == []
    assert sorted(line.split()[2].rstrip(":") for line in lines if line.startswith("PASS")) == blocks

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------


def test_check_command_exit_code(block, capsys):
    write_gds(block.gds, [pin_at(0.235, 0.69)], [label("A", 0.235, 0.69)])
    assert main(["--root", str(block.root), "--out", str(block.out), "check", "pins"]) == 1
    assert capsys.readouterr().out.startswith(f"FAIL pins {NAME}")


def test_check_command_passes(block, capsys):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [label("A", 0.23, 0.69)])
    assert main(["--root", str(block.root), "--out", str(block.out), "check", "pins"]) == 0
    assert capsys.readouterr().out.startswith(f"PASS pins {NAME}")


def test_unknown_check_is_refused(block):
    with pytest.raises(SystemExit):
        main(["--root", str(block.root), "--out", str(block.out), "check", "pin"])

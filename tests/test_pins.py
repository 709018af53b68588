# ---------------------------------------------------------------------------
# test_pins.py  own pin grid check on small hand-made blocks
# ---------------------------------------------------------------------------

import random
from types import SimpleNamespace

import klayout.db as db
import pytest

from wicklay.__main__ import main
from wicklay.checks import pins

NAME = "block"
MET2_PIN = (69, 16)
MET2_LABEL = (69, 5)
MET1_PIN = (68, 16)


def write_gds(path, pins_=(), texts=(), name=NAME, child=()):
    """Pin boxes (layer, x0, y0, x1, y1) and texts (layer, string, x, y) in um; child pins go in a subcell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, *box in pins_:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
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


@pytest.fixture
def block(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{NAME}.yaml").write_text(f"cell: {NAME}\ngenerator: mos\n")
    out = tmp_path / "build"
    return SimpleNamespace(root=tmp_path, out=out, gds=out / "gds" / f"{NAME}.gds")


def only_line(views):
    line, = pins.run(views.root, views.out)
    return line

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------


def test_pin_on_grid_passes(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [(MET2_LABEL, "A", 0.23, 0.69)])
    assert only_line(block).startswith(f"PASS pins {NAME}: 1 met2 pin shapes")


def test_one_nm_off_passes(block):
    write_gds(block.gds, [pin_at(0.231, 1.149)])
    assert only_line(block).startswith(f"PASS pins {NAME}")


@pytest.mark.parametrize("x, y", [(0.232, 0.69), (0.23, 0.688)])
def test_two_nm_off_fails(block, x, y):
    write_gds(block.gds, [pin_at(x, y)])
    assert only_line(block).startswith(f"FAIL pins {NAME}")


@pytest.mark.parametrize("x, y", [(0.235, 0.69), (0.23, 0.695)])
def test_one_grid_step_off_fails(block, x, y):
    write_gds(block.gds, [pin_at(0.23, 0.23), pin_at(x, y)])
    line = only_line(block)
    assert line.startswith(f"FAIL pins {NAME}")
    assert "off a track" in line


def test_met1_pin_fails(block):
    write_gds(block.gds, [pin_at(0.23, 0.69, MET1_PIN)])
    line = only_line(block)
    assert line.startswith(f"FAIL pins {NAME}")
    assert "not on met2" in line


def test_met1_label_fails(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [((68, 5), "A", 0.23, 0.69)])
    assert only_line(block).startswith(f"FAIL pins {NAME}")


def test_label_outside_pin_fails(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], [(MET2_LABEL, "A", 0.69, 0.69)])
    line = only_line(block)
    assert line.startswith(f"FAIL pins {NAME}")
    assert "outside every met2 pin shape" in line


def test_subcell_pin_is_not_judged(block):
    write_gds(block.gds, [pin_at(0.23, 0.69)], child=[pin_at(0.3, 0.3, MET1_PIN)])
    assert only_line(block).startswith(f"PASS pins {NAME}")


def test_no_pin_fails(block):
    write_gds(block.gds, child=[pin_at(0.23, 0.69)])
    line = only_line(block)
    assert line.startswith(f"FAIL pins {NAME}")
    assert "no pin" in line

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
# Command
# ---------------------------------------------------------------------------


def test_check_command_exit_code(block, capsys):
    write_gds(block.gds, [pin_at(0.235, 0.69)])
    assert main(["--root", str(block.root), "--out", str(block.out), "check", "pins"]) == 1
    assert capsys.readouterr().out.startswith(f"FAIL pins {NAME}")


def test_check_command_passes(block, capsys):
    write_gds(block.gds, [pin_at(0.23, 0.69)])
    assert main(["--root", str(block.root), "--out", str(block.out), "check", "pins"]) == 0
    assert capsys.readouterr().out.startswith(f"PASS pins {NAME}")


def test_unknown_check_is_refused(block):
    with pytest.raises(SystemExit):
        main(["--root", str(block.root), "--out", str(block.out), "check", "pin"])

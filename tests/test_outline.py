# ---------------------------------------------------------------------------
# test_outline.py  own outline check on small hand-made tiles
# ---------------------------------------------------------------------------

import shutil
from types import SimpleNamespace

import klayout.db as db
import pytest

from wicklay.__main__ import main
from wicklay.checks import outline

NAME = "tile"
MET1 = (68, 20)
LABEL = (68, 5)


def write_gds(path, boxes, texts=(), name=NAME):
    """Boxes (x0, y0, x1, y1) and texts (string, x, y) in um on met1."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for box in boxes:
        cell.shapes(layout.layer(*MET1)).insert(db.DBox(*box))
    for string, x, y in texts:
        cell.shapes(layout.layer(*LABEL)).insert(db.DText(string, x, y))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


@pytest.fixture
def tile(tmp_path, cases):
    """A root with one row cell, its LEF in place and its GDS still to write."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{NAME}.yaml").write_text(f"cell: {NAME}\ngenerator: bitcell\nrow: true\n")
    out = tmp_path / "build"
    views = SimpleNamespace(root=tmp_path, out=out,
                            gds=out / "gds" / f"{NAME}.gds", lef=out / "lef" / f"{NAME}.lef")
    views.lef.parent.mkdir(parents=True)
    shutil.copy(cases / "tile.lef", views.lef)
    views.limits = tmp_path / "signoff" / "sram.limits.toml"
    views.limits.parent.mkdir()
    shutil.copy(cases / "limits.toml", views.limits)
    return views


def only_line(views):
    line, = outline.run(views.root, views.out)
    return line

# ---------------------------------------------------------------------------
# Outline
# ---------------------------------------------------------------------------


def test_full_box_passes(tile):
    write_gds(tile.gds, [(0, 0, 1, 2)])
    assert only_line(tile).startswith(f"PASS outline {NAME}")


def test_inner_shape_passes(tile):
    write_gds(tile.gds, [(0.2, 0.3, 0.8, 1.7)])
    assert only_line(tile).startswith(f"PASS outline {NAME}")


def test_past_right_fails(tile):
    write_gds(tile.gds, [(0.2, 0.2, 0.8, 1.8), (1.0, 0.5, 1.005, 0.8)])
    line = only_line(tile)
    assert line.startswith(f"FAIL outline {NAME}")
    assert "past the right side" in line


def test_past_bottom_fails(tile):
    write_gds(tile.gds, [(0.2, 0.2, 0.8, 1.8), (0.5, -0.005, 0.8, 0.0)])
    line = only_line(tile)
    assert line.startswith(f"FAIL outline {NAME}")
    assert "past the bottom side" in line


def test_shared_past_right_passes(tile):
    write_gds(tile.gds, [(0.2, 0.2, 0.8, 1.8), (0.9, 0.5, 1.1, 0.8)])
    assert only_line(tile).startswith(f"PASS outline {NAME}")


def test_shared_past_top_passes(tile):
    write_gds(tile.gds, [(0.2, 0.2, 0.8, 1.8), (0.4, 1.9, 0.6, 2.1)])
    assert only_line(tile).startswith(f"PASS outline {NAME}")


def test_twin_one_step_short_fails(tile):
    write_gds(tile.gds, [(0.2, 0.2, 0.8, 1.8), (0.905, 0.5, 1.0, 0.8), (1.0, 0.5, 1.1, 0.8)])
    assert only_line(tile).startswith(f"FAIL outline {NAME}")


def test_label_past_edge_passes(tile):
    write_gds(tile.gds, [(0, 0, 1, 2)], texts=[("VSS", 1.2, 0.5)])
    assert only_line(tile).startswith(f"PASS outline {NAME}")


# The check compares shapes, not nets: a wire that crosses a side by less than
# its length inside finds its own twin, although the mirrored neighbour's copy
# of it would then touch it. Nets across a side are judged by LVS of the 2x2
# block only.
@pytest.mark.xfail(strict=True, reason="geometry alone cannot tell a shared net from two nets that touch")
def test_inner_wire_crossing_side_fails(tile):
    write_gds(tile.gds, [(0.2, 0.2, 0.8, 1.8), (0.5, 0.5, 1.005, 0.8)])
    assert only_line(tile).startswith(f"FAIL outline {NAME}")


def test_check_command_exit_code(tile, capsys):
    write_gds(tile.gds, [(0.2, 0.2, 0.8, 1.8), (1.0, 0.5, 1.005, 0.8)])
    assert main(["--root", str(tile.root), "--out", str(tile.out), "check"]) == 1
    assert capsys.readouterr().out.startswith(f"FAIL outline {NAME}")

# ---------------------------------------------------------------------------
# Bad views
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("case", ["two_macros.lef", "no_size.lef"])
def test_bad_lef_fails(tile, cases, case):
    write_gds(tile.gds, [(0, 0, 1, 2)])
    shutil.copy(cases / case, tile.lef)
    line = only_line(tile)
    assert line.startswith(f"FAIL outline {NAME}")
    assert "expected one MACRO with one SIZE" in line


def test_missing_lef_fails(tile):
    write_gds(tile.gds, [(0, 0, 1, 2)])
    tile.lef.unlink()
    assert only_line(tile).startswith(f"FAIL outline {NAME}")


def test_missing_gds_fails(tile):
    assert only_line(tile).startswith(f"FAIL outline {NAME}")


def test_gds_without_the_cell_fails(tile):
    write_gds(tile.gds, [(0, 0, 1, 2)], name="other")
    line = only_line(tile)
    assert line.startswith(f"FAIL outline {NAME}")
    assert f"no cell {NAME}" in line

# ---------------------------------------------------------------------------
# Cells folder
# ---------------------------------------------------------------------------


def test_no_row_cell_fails(tile):
    (tile.root / "cells" / f"{NAME}.yaml").write_text(f"cell: {NAME}\ngenerator: quad\nrow: false\n")
    assert only_line(tile) == "FAIL outline: no row cell is described"


def test_empty_cells_folder_fails(tile):
    (tile.root / "cells" / f"{NAME}.yaml").unlink()
    assert outline.run(tile.root, tile.out) == ["FAIL outline: no row cell is described"]

# ---------------------------------------------------------------------------
# Area limit
# ---------------------------------------------------------------------------


def test_area_at_limit_passes(tile):
    write_gds(tile.gds, [(0, 0, 1, 2)])
    assert only_line(tile).startswith(f"PASS outline {NAME}: pitch 1.000 x 2.000 um (2.0000 um2, within 2 um2)")


def test_area_just_past_limit_fails(tile):
    write_gds(tile.gds, [(0, 0, 1, 2)])
    tile.limits.write_text(tile.limits.read_text().replace("max    = 2.0", "max    = 1.999"))
    line = only_line(tile)
    assert line.startswith(f"FAIL outline {NAME}")
    assert "above the specification's 1.999 um2" in line


def test_missing_limits_fail(tile):
    write_gds(tile.gds, [(0, 0, 1, 2)])
    tile.limits.unlink()
    assert only_line(tile).startswith("FAIL outline: ")


def test_garbled_limits_fail(tile):
    write_gds(tile.gds, [(0, 0, 1, 2)])
    tile.limits.write_text("[[spec]\nmax = = 2\n")
    assert only_line(tile).startswith("FAIL outline: ")


def test_built_tiles_pass(built, repo):
    lines = outline.run(repo, built)
    assert [line.split(":")[0] for line in lines] == ["PASS outline bitcell_asym6t",
                                                     "PASS outline strap_bitcell"]

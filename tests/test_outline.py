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
    write_gds(tile.gds, [(0, 0, 1, 2), (0.5, 0.5, 1.005, 0.8)])
    assert only_line(tile).startswith(f"FAIL outline {NAME}")


def test_past_bottom_fails(tile):
    write_gds(tile.gds, [(0, 0, 1, 2), (0.5, -0.005, 0.8, 0.3)])
    assert only_line(tile).startswith(f"FAIL outline {NAME}")


@pytest.mark.xfail(strict=True, reason="drawn_box says labels are set aside, but it takes the bbox "
                                       "of every layer, and a text widens the bbox to its origin")
def test_label_past_edge_passes(tile):
    write_gds(tile.gds, [(0, 0, 1, 2)], texts=[("VSS", 1.2, 0.5)])
    assert only_line(tile).startswith(f"PASS outline {NAME}")


def test_check_command_exit_code(tile, capsys):
    write_gds(tile.gds, [(0, 0, 1.005, 2)])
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


@pytest.mark.xfail(strict=True, reason="klayout raises RuntimeError for a GDS that cannot be opened, "
                                       "and run() catches only OSError and ValueError, so the check "
                                       "stops with a traceback instead of a FAIL line")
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


def test_empty_cells_folder_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    assert outline.run(tmp_path, tmp_path / "build") == ["FAIL outline: no row cell is described"]


def test_built_tiles_pass(built, repo):
    lines = outline.run(repo, built)
    assert [line.split(":")[0] for line in lines] == ["PASS outline bitcell_asym6t",
                                                     "PASS outline strap_bitcell"]

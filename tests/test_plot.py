# ---------------------------------------------------------------------------
# test_plot.py  datasheet butterfly figure and its squares
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from wicklay.measure import butterfly
from wicklay.views import plot

# The read butterfly of the extracted bitcell at tt, 1.8 V, as the read
# testbench wrote it.
TABLE = "butterfly_read_tt.txt"


def distance(x, y, curve_x, curve_y):
    return float(np.min(np.hypot(curve_x - x, curve_y - y)))


def test_squares_touch_both_curves(cases):
    found = plot.curves(cases / TABLE)
    placed = plot.squares(found)
    assert len(placed) == 2

    # Q = 0 lobe: lower left on the write side, upper right on the read side
    (x, y, side), (x1, y1, side1) = placed
    assert x < y
    assert distance(x, y, found["q_of_qb"], found["qb"]) < 0.005
    assert distance(x + side, y + side, found["q"], found["qb_of_q"]) < 0.005

    # Q = 1 lobe: the other way round
    assert x1 > y1
    assert distance(x1, y1, found["q"], found["qb_of_q"]) < 0.005
    assert distance(x1 + side1, y1 + side1, found["q_of_qb"], found["qb"]) < 0.005


def test_square_sides_are_the_lobes(cases):
    found = plot.curves(cases / TABLE)
    sides = [side for _, _, side in plot.squares(found)]
    lobes = butterfly.lobes(found["q"], found["qb_of_q"], found["qb"], found["q_of_qb"])
    assert sides == pytest.approx(list(lobes), abs=1e-9)
    assert lobes[1] < lobes[0]


def test_figure_is_written(cases, tmp_path):
    out = tmp_path / "butterfly.png"
    assert plot.main([str(out), f"read={cases / TABLE}"]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_table_fails(tmp_path, capsys):
    out = tmp_path / "butterfly.png"
    assert plot.main([str(out), f"read={tmp_path / 'none.txt'}"]) != 0
    assert "error" in capsys.readouterr().err
    assert not out.exists()

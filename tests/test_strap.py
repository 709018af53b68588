# ---------------------------------------------------------------------------
# test_strap.py  strap tile decap and height
# ---------------------------------------------------------------------------

import pytest
import yaml

from support import build, channels, edit, open_gds, pitch

NAME = "strap_bitcell"
TILE = "bitcell_asym6t"


def gds(folder, name):
    return open_gds(folder / "gds" / f"{name}.gds")


def test_decap_matches_description(built, repo):
    decap = yaml.safe_load((repo / "cells" / f"{NAME}.yaml").read_text())["decap"]
    gate, = channels(gds(built, NAME))
    assert gate.height() == pytest.approx(decap["w"], abs=1e-6)
    assert gate.width() == pytest.approx(decap["l"], abs=1e-6)


@pytest.mark.parametrize("w, l", [(0.42, 0.15), (0.84, 0.15), (0.70, 0.25)])
def test_decap_size_reaches_channel(sandbox, w, l):
    edit(sandbox, NAME, "decap.w", w)
    edit(sandbox, NAME, "decap.l", l)
    gate, = channels(open_gds(build(sandbox, NAME)))
    assert gate.height() == pytest.approx(w, abs=1e-6)
    assert gate.width() == pytest.approx(l, abs=1e-6)


def test_decap_fingers_add_gates(sandbox):
    edit(sandbox, NAME, "decap.fingers", 2)
    assert len(channels(open_gds(build(sandbox, NAME)))) == 2


def test_height_equals_bitcell(built):
    assert pitch(gds(built, NAME)).height() == pytest.approx(pitch(gds(built, TILE)).height(), abs=1e-6)


def test_height_follows_bitcell(sandbox):
    edit(sandbox, TILE, "devices.AW.w", 1.36)
    strap = pitch(open_gds(build(sandbox, NAME)))
    tile = pitch(open_gds(build(sandbox, TILE)))
    assert strap.height() == pytest.approx(tile.height(), abs=1e-6)

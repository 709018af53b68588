# ---------------------------------------------------------------------------
# test_bitcell.py  bitcell geometry against its YAML sizes
# ---------------------------------------------------------------------------

import pytest
import yaml

from support import build, channels, edit, labels, microns, open_gds, pitch, region

NAME = "bitcell_asym6t"
ROLES = ("AW", "PD1", "PU1", "PU2", "PD2", "AR")

# Sizes with no two devices alike, so that a swapped gate is caught
DISTINCT = {
    "PU1": {"type": "pfet", "w": 0.50, "l": 0.18},
    "PD1": {"type": "nfet", "w": 0.44, "l": 0.45},
    "PU2": {"type": "pfet", "w": 0.46, "l": 0.55},
    "PD2": {"type": "nfet", "w": 1.30, "l": 0.17},
    "AW":  {"type": "nfet", "w": 1.28, "l": 0.16},
    "AR":  {"type": "nfet", "w": 0.48, "l": 0.20},
}

# Read-gate column terms of bitcell.plan, in um
HALF_CONTACT = 0.085
GATE_SPACE   = 0.055


def size(path):
    box = pitch(open_gds(path))
    return box.width(), box.height()


def gates_by_role(cell):
    """Channels split into bands by the nwell, then taken left to right or upwards."""
    nwell = microns(cell, region(cell, "nwell").bbox())
    found = channels(cell)
    below = sorted((box for box in found if box.top <= nwell.bottom), key=lambda box: box.left)
    inside = sorted((box for box in found if nwell.bottom <= box.bottom and box.top <= nwell.top),
                    key=lambda box: box.bottom)
    above = sorted((box for box in found if box.bottom >= nwell.top), key=lambda box: box.left)
    assert (len(below), len(inside), len(above)) == (2, 2, 2)
    return dict(zip(("AW", "PD1"), below)) | dict(zip(("PU1", "PU2"), inside)) | dict(zip(("PD2", "AR"), above))


def qb_column(path):
    (x, _), = labels(open_gds(path))["QB"]
    return x


@pytest.fixture
def reference(sandbox):
    return build(sandbox, NAME)

# ---------------------------------------------------------------------------
# Tile size
# ---------------------------------------------------------------------------


def test_aw_width_raises_height(sandbox, reference):
    width, height = size(reference)
    edit(sandbox, NAME, "devices.AW.w", 2.00)
    new_width, new_height = size(build(sandbox, NAME))
    assert new_height == pytest.approx(height + 0.10, abs=1e-6)
    assert new_width == pytest.approx(width, abs=1e-6)


def test_pd1_length_widens_cell(sandbox, reference):
    width, height = size(reference)
    edit(sandbox, NAME, "devices.PD1.l", 0.60)
    new_width, new_height = size(build(sandbox, NAME))
    assert new_width == pytest.approx(width + 0.10, abs=1e-6)
    assert new_height == pytest.approx(height, abs=1e-6)


def test_pu2_length_keeps_qb_column(sandbox, reference):
    column = qb_column(reference)
    edit(sandbox, NAME, "devices.PU2.l", 0.62)
    assert qb_column(build(sandbox, NAME)) == pytest.approx(column, abs=1e-6)


# Band C has its own QB contact beyond PU2, and the cell keeps its width
# until PU2's poly comes within poly.2 of PU1's at 0.615 um.
def test_pu2_length_in_band_c_slack_keeps_width(sandbox, reference):
    width, _ = size(reference)
    edit(sandbox, NAME, "devices.PU2.l", 0.615)
    new_width, _ = size(build(sandbox, NAME))
    assert new_width == pytest.approx(width, abs=1e-6)


# Past it, PU1 moves right: g1 + l_PU2 + poly.2 + l_PU1 + licon.11 + half the
# shared side contact.
def test_pu2_length_past_slack_widens_through_pu1(sandbox, reference):
    width, _ = size(reference)
    edit(sandbox, NAME, "devices.PU2.l", 0.70)
    new_width, _ = size(build(sandbox, NAME))
    expected = 0.14 + 0.70 + 0.21 + 0.15 + GATE_SPACE + HALF_CONTACT
    assert new_width == pytest.approx(expected, abs=1e-6)
    assert new_width == pytest.approx(width + 0.085, abs=1e-6)


# Band D keeps the height of its RBL and VSS tracks: AR/2 + two met2 tracks
# with their space + licon.5c + half a contact = 0.815 um.
@pytest.mark.parametrize("width", [0.42, 0.60])
def test_narrow_pd2_keeps_band_height(sandbox, reference, width):
    _, height = size(reference)
    edit(sandbox, NAME, "devices.PD2.w", width)
    path = build(sandbox, NAME)
    _, new_height = size(path)
    assert new_height == pytest.approx(height - 0.82 + 0.815, abs=1e-6)
    assert gates_by_role(open_gds(path))["PD2"].height() == pytest.approx(width, abs=1e-6)


def test_pd2_wider_than_band_raises_height(sandbox, reference):
    _, height = size(reference)
    edit(sandbox, NAME, "devices.PD2.w", 0.92)
    _, new_height = size(build(sandbox, NAME))
    assert new_height == pytest.approx(height + 0.10, abs=1e-6)

# ---------------------------------------------------------------------------
# Gate sizes
# ---------------------------------------------------------------------------


def test_six_gates(built):
    assert len(channels(open_gds(built / "gds" / f"{NAME}.gds"))) == 6


@pytest.mark.parametrize("role", ROLES)
def test_gate_matches_description(built, repo, role):
    sizes = yaml.safe_load((repo / "cells" / f"{NAME}.yaml").read_text())["devices"][role]
    gate = gates_by_role(open_gds(built / "gds" / f"{NAME}.gds"))[role]
    assert gate.height() == pytest.approx(sizes["w"], abs=1e-6)
    assert gate.width() == pytest.approx(sizes["l"], abs=1e-6)


@pytest.mark.parametrize("role", ROLES)
def test_gate_matches_distinct_sizes(sandbox, role):
    edit(sandbox, NAME, "devices", DISTINCT)
    gate = gates_by_role(open_gds(build(sandbox, NAME)))[role]
    assert gate.height() == pytest.approx(DISTINCT[role]["w"], abs=1e-6)
    assert gate.width() == pytest.approx(DISTINCT[role]["l"], abs=1e-6)

# ---------------------------------------------------------------------------
# Area budget by hand
# ---------------------------------------------------------------------------

# Each term is a rule value or a YAML size, summed by hand in the study's
# budget table: half side contact, licon.11, AW, poly.7, poly.4, PD1, licon.11,
# half side contact along x; half word-line contact, licon.14, AW, licon.14,
# contact, licon.9 + psdm.5a, PU1, difftap.3, PU2, licon.9 + psdm.5a, contact,
# licon.14, PD2, licon.14, half word-line contact along y.
HAND_WIDTH = 0.085 + 0.055 + 0.15 + 0.25 + 0.075 + 0.50 + 0.055 + 0.085
HAND_HEIGHT = (0.085 + 0.19 + 1.90 + 0.19 + 0.17 + 0.235 + 0.42 + 0.27 + 0.42
               + 0.235 + 0.17 + 0.19 + 0.82 + 0.19 + 0.085)


def test_pitch_matches_hand_budget(built):
    box = pitch(open_gds(built / "gds" / f"{NAME}.gds"))
    assert box.width() == pytest.approx(HAND_WIDTH, abs=1e-6)
    assert box.height() == pytest.approx(HAND_HEIGHT, abs=1e-6)
    assert box.width() * box.height() == pytest.approx(6.9904, abs=1e-4)

# ---------------------------------------------------------------------------
# test_mos.py  MOS primitive geometry
# ---------------------------------------------------------------------------

import pytest

from support import channels, microns, region
from wicklay.canvas import Canvas
from wicklay.description import DescriptionError
from wicklay.primitives import mos

BASE = {"type": "nfet", "w": 0.60, "l": 0.20}


def draw(**keys):
    canvas = Canvas("mos")
    shape = mos.draw(canvas, {**BASE, **keys})
    return canvas, shape


def shapes(canvas, name):
    return region(canvas.cell, name)


def box(canvas, name):
    return microns(canvas.cell, shapes(canvas, name).bbox())


def diffusion_contacts(canvas):
    return shapes(canvas, "licon") & shapes(canvas, "diff")


def gate_contacts(canvas):
    """Poly contacts: every licon off the diffusion and off the tap."""
    return shapes(canvas, "licon") - shapes(canvas, "diff") - shapes(canvas, "tap")


def column_centres(canvas):
    found = diffusion_contacts(canvas).merged().each()
    return sorted({round(microns(canvas.cell, polygon.bbox()).center().x, 4) for polygon in found})


def row_centres(canvas):
    found = diffusion_contacts(canvas).merged().each()
    return sorted({round(microns(canvas.cell, polygon.bbox()).center().y, 4) for polygon in found})

# ---------------------------------------------------------------------------
# Size keys
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("w", [0.42, 0.65, 1.26])
def test_w_sets_diffusion_height(w):
    canvas, _ = draw(w=w)
    assert box(canvas, "diff").height() == pytest.approx(w, abs=1e-6)


@pytest.mark.parametrize("l", [0.15, 0.30, 0.50])
def test_l_sets_every_gate_width(l):
    canvas, _ = draw(l=l, fingers=3)
    gates = channels(canvas.cell)
    assert len(gates) == 3
    assert all(gate.width() == pytest.approx(l, abs=1e-6) for gate in gates)
    assert all(gate.height() == pytest.approx(BASE["w"], abs=1e-6) for gate in gates)


@pytest.mark.parametrize("fingers", [1, 2, 4])
def test_fingers_set_gates_and_columns(fingers):
    canvas, shape = draw(fingers=fingers)
    assert len(channels(canvas.cell)) == fingers
    assert len(column_centres(canvas)) == fingers + 1
    assert len(shape.columns) == fingers + 1

# ---------------------------------------------------------------------------
# Contact rows
# ---------------------------------------------------------------------------

# Rows fit when w >= 2 x licon.5c + licon.1 + (rows - 1) x (licon.1 + licon.2).
# Beside a gate a contact overlaps its diffusion by only licon.11 in x, so it
# needs licon.5c in y; at w 0.60 um two rows with licon.5a failed licon.5c in
# Magic and li.3 to the gate contact in KLayout.

@pytest.mark.parametrize("w, rows", [
    (0.42, 1),
    (0.625, 1),
    (0.63, 2),
    (0.65, 2),
    (1.305, 3),
    (1.31, 4),
])
def test_contact_rows_fill_diffusion(w, rows):
    canvas, shape = draw(w=w)
    assert len(row_centres(canvas)) == rows
    assert len(shape.contact_rows) == rows

# ---------------------------------------------------------------------------
# Gate contact
# ---------------------------------------------------------------------------


def test_gate_contact_top():
    canvas, _ = draw(gate_contact="top", fingers=2)
    contacts = gate_contacts(canvas)
    assert contacts.count() == 1
    assert microns(canvas.cell, contacts.bbox()).bottom > box(canvas, "diff").top


def test_gate_contact_bottom():
    canvas, _ = draw(gate_contact="bottom", fingers=2)
    contacts = gate_contacts(canvas)
    assert contacts.count() == 1
    assert microns(canvas.cell, contacts.bbox()).top < box(canvas, "diff").bottom


def test_gate_contact_none():
    canvas, shape = draw(gate_contact="none", fingers=2)
    assert gate_contacts(canvas).is_empty()
    assert shapes(canvas, "npc").is_empty()
    assert shape.gate_contact is None


def test_gate_contact_is_top_by_default():
    canvas, _ = draw()
    assert microns(canvas.cell, gate_contacts(canvas).bbox()).bottom > box(canvas, "diff").top

# ---------------------------------------------------------------------------
# Mirror
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("fingers", [1, 3])
def test_mirror_reverses_columns(fingers):
    _, plain = draw(fingers=fingers)
    _, mirrored = draw(fingers=fingers, mirror=True)
    assert mirrored.columns == list(reversed(plain.columns))


def test_mirror_keeps_drawn_shapes():
    plain, _ = draw(fingers=3)
    mirrored, _ = draw(fingers=3, mirror=True)
    for name in ("diff", "poly", "licon"):
        assert (shapes(plain, name) ^ shapes(mirrored, name)).is_empty()


def test_mirror_keeps_tap_beside_last_column():
    canvas, shape = draw(fingers=3, mirror=True, tap=True)
    tap = box(canvas, "tap")
    last, first = shape.columns[-1], shape.columns[0]
    assert abs(tap.center().x - last) < abs(tap.center().x - first)

# ---------------------------------------------------------------------------
# Body tap
# ---------------------------------------------------------------------------


def test_no_tap_by_default():
    canvas, shape = draw()
    assert shapes(canvas, "tap").is_empty()
    assert shape.tap is None


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_tap_spans_diffusion_height(kind):
    canvas, _ = draw(type=kind, tap=True)
    tap, diffusion = box(canvas, "tap"), box(canvas, "diff")
    assert shapes(canvas, "tap").count() == 1
    assert (tap.bottom, tap.top) == pytest.approx((diffusion.bottom, diffusion.top), abs=1e-6)
    assert not tap.overlaps(diffusion)


def test_pfet_tap_inside_nwell():
    canvas, _ = draw(type="pfet", tap=True)
    tap = shapes(canvas, "tap")

    # difftap.10 asks for 0.18 um of nwell around an n-tap
    assert (tap - shapes(canvas, "nwell").sized(-180)).is_empty()

# ---------------------------------------------------------------------------
# Device type
# ---------------------------------------------------------------------------


def test_pfet_has_nwell_and_psdm():
    canvas, _ = draw(type="pfet")
    diffusion = shapes(canvas, "diff")
    assert (diffusion - shapes(canvas, "nwell")).is_empty()
    assert (diffusion - shapes(canvas, "psdm")).is_empty()
    assert shapes(canvas, "nsdm").is_empty()


def test_nfet_has_nsdm_only():
    canvas, _ = draw(type="nfet")
    assert (shapes(canvas, "diff") - shapes(canvas, "nsdm")).is_empty()
    assert shapes(canvas, "nwell").is_empty()
    assert shapes(canvas, "psdm").is_empty()

# ---------------------------------------------------------------------------
# Key checks
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("key, value", [
    ("fingers", 0),
    ("fingers", 1.5),
    ("gate_contact", "left"),
    ("mirror", "yes"),
    ("tap", 1),
])
def test_bad_value_names_key(key, value):
    with pytest.raises(DescriptionError, match=f"mos[.]{key}: "):
        draw(**{key: value})


def test_unknown_key_refused():
    with pytest.raises(DescriptionError, match="unknown key colour"):
        draw(colour="red")

# ---------------------------------------------------------------------------
# test_primitives.py  primitive samples, refused descriptions and mirrors
# ---------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

from support import channels, edit, labels, open_gds, pitch
from wicklay.__main__ import main

REPO = Path(__file__).resolve().parents[1]
SAMPLES = ["mos_nfet", "mos_pfet", "pair_nfet", "strap_ptap", "ring_nfet", "ring_pfet", "chain_n2_rbl", "chain_n2_wbl"]


def refused(root, name):
    gds = root / "build" / "gds" / f"{name}.gds"
    status = main(["--root", str(root), "--out", str(root / "build"), "build", name])
    return status == 2 and not gds.exists()


# ---------------------------------------------------------------------------
# Refused descriptions
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, key, value", [
    ("mos_nfet", "device.w", 0.415),
    ("mos_nfet", "device.fingers", 0),
    ("mos_nfet", "device.type", "nokit_fet"),
    ("mos_nfet", "device.gate_contact", "none"),
    ("mos_nfet", "tap_distance", 15.005),
    ("pair_nfet", "device.shared", "gate"),
    ("pair_nfet", "device.l", 0.15),
    ("strap_ptap", "strap.type", "ptop"),
    ("strap_ptap", "strap.contact_pitch", 0.335),
    ("ring_nfet", "ring.width", 0.355),
    ("ring_nfet", "ring.type", "deep"),
    ("ring_nfet", "ring.inner", [1.5]),
    ("ring_pfet", "device.type", "nfet"),
    ("ring_nfet_x", "axis", "z"),
    ("chain_n2_rbl", "first.wp", 0.415),
    ("chain_n2_rbl", "stages", 0),
])
def test_bad_key_writes_no_gds(sandbox, name, key, value):
    if key == "device.l":
        edit(sandbox, name, "device.fingers", 1)
    edit(sandbox, name, key, value)
    assert refused(sandbox, name)


def test_one_finger_pair_of_long_gate_is_drawn(sandbox):
    edit(sandbox, "pair_nfet", "device.fingers", 1)
    edit(sandbox, "pair_nfet", "device.shared", "drain")
    edit(sandbox, "pair_nfet", "device.l", 0.25)
    assert main(["--root", str(sandbox), "--out", str(sandbox / "build"), "build", "pair_nfet"]) == 0


# ---------------------------------------------------------------------------
# Sizes and ports
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, gates, w, l", [
    ("mos_nfet", 4, 1.00, 0.15), ("mos_pfet", 2, 1.00, 0.15), ("pair_nfet", 4, 0.84, 0.15),
    ("strap_ptap", 2, 0.84, 0.50), ("ring_nfet", 2, 1.00, 0.15), ("ring_pfet", 2, 1.00, 0.15),
])
def test_sample_gates(built, name, gates, w, l):
    found = channels(open_gds(built / "gds" / f"{name}.gds"))
    assert len(found) == gates
    for gate in found:
        assert gate.height() == pytest.approx(w, abs=1e-6)
        assert gate.width() == pytest.approx(l, abs=1e-6)


@pytest.mark.parametrize("name, axis", [(name, "x") for name in SAMPLES] + [("ring_nfet", "y")])
def test_mirror_block_is_twice_the_sample(built, name, axis):
    sample = pitch(open_gds(built / "gds" / f"{name}.gds"))
    block = pitch(open_gds(built / "gds" / f"{name}_{axis}.gds"))
    assert block.width() == pytest.approx(sample.width() * (2 if axis == "x" else 1), abs=1e-6)
    assert block.height() == pytest.approx(sample.height() * (2 if axis == "y" else 1), abs=1e-6)


def test_y_mirror_names_each_copy(built):
    names = set(labels(open_gds(built / "gds" / "ring_nfet_y.gds")))
    assert names == {"D0", "G0", "S0", "D1", "G1", "S1", "B"}


# ---------------------------------------------------------------------------
# Layering
# ---------------------------------------------------------------------------

def test_no_primitive_imports_a_cell():
    for path in (REPO / "wicklay" / "primitives").glob("*.py"):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.module:
                assert not node.module.startswith("wicklay.cells"), path.name
                if node.module == "wicklay":
                    assert "cells" not in [alias.name for alias in node.names], path.name

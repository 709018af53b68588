# ---------------------------------------------------------------------------
# test_schematics.py  xschem device sizes against the YAML
# ---------------------------------------------------------------------------

import pytest
import yaml

from support import mos_devices

MODELS = {"nfet_01v8": "nfet", "pfet_01v8": "pfet"}

# Hand-drawn samples: the description key that sizes their devices, and the
# names the schematic gives them
SAMPLES = {
    "mos_nfet":      ("device", ["M1"]),
    "mos_pfet":      ("device", ["M1"]),
    "pair_nfet":     ("device", ["MA", "MB"]),
    "ring_nfet":     ("device", ["M1"]),
    "ring_pfet":     ("device", ["M1"]),
    "strap_ptap":    ("decap",  ["DECAP"]),
    "strap_bitcell": ("decap",  ["DECAP"]),
    "precharge":     ("device", ["M1"]),
}
BITCELL = "bitcell_asym6t"
# Its sizes are held to its description in test_assist.py
ASSIST = "write_assist"


def schematic(repo, name):
    return mos_devices((repo / "xschem" / f"{name}.sch").read_text())


def description(repo, name):
    return yaml.safe_load((repo / "cells" / f"{name}.yaml").read_text())


def differences(devices, names, sizes):
    """Every way the schematic's devices differ from the named devices of one size."""
    found = []
    if sorted(devices) != sorted(names):
        found.append(f"devices {sorted(devices)}, not {sorted(names)}")
    for name in sorted(set(devices) & set(names)):
        model, l, w, nf, mult = devices[name]
        if MODELS.get(model) != sizes["type"]:
            found.append(f"{name} is {model}, not a {sizes['type']}")
        if (w, l) != pytest.approx((sizes["w"], sizes["l"]), abs=1e-9):
            found.append(f"{name} is W {w} L {l}, not W {sizes['w']} L {sizes['l']}")
        if nf * mult != sizes.get("fingers", 1):
            found.append(f"{name} has {nf} x {mult} fingers, not {sizes.get('fingers', 1)}")
    return found

# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------


def test_parser_reads_device(cases):
    text = (cases / "no_width.sch").read_text().replace("L=0.50\n", "L=0.50\nW=0.84\nmult=3\n")
    assert mos_devices(text) == {"PD1": ("nfet_01v8", 0.50, 0.84, 1, 3)}


def test_parser_refuses_garbled(cases):
    with pytest.raises(ValueError, match="no MOS device"):
        mos_devices((cases / "garbled.sch").read_text())


def test_parser_refuses_device_without_w(cases):
    with pytest.raises(ValueError, match="no W"):
        mos_devices((cases / "no_width.sch").read_text())

# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

SIZES = {"type": "nfet", "w": 0.84, "l": 0.15, "fingers": 2}


def test_equal_devices_differ_in_nothing():
    assert differences({"M1": ("nfet_01v8", 0.15, 0.84, 1, 2)}, ["M1"], SIZES) == []


@pytest.mark.parametrize("device, word", [
    (("nfet_01v8", 0.15, 0.85, 1, 2), "W 0.85"),
    (("nfet_01v8", 0.16, 0.84, 1, 2), "L 0.16"),
    (("pfet_01v8", 0.15, 0.84, 1, 2), "not a nfet"),
    (("nfet_01v8", 0.15, 0.84, 1, 1), "1 x 1 fingers"),
    (("nfet_01v8", 0.15, 0.84, 1, 3), "1 x 3 fingers"),
])
def test_one_size_off_is_found(device, word):
    found = differences({"M1": device}, ["M1"], SIZES)
    assert len(found) == 1 and word in found[0]


def test_missing_and_extra_devices_are_found():
    device = ("nfet_01v8", 0.15, 0.84, 1, 2)
    assert "not ['MA', 'MB']" in differences({"MA": device}, ["MA", "MB"], SIZES)[0]
    assert "not ['MA']" in differences({"MA": device, "MB": device}, ["MA"], SIZES)[0]

# ---------------------------------------------------------------------------
# Every hand-drawn schematic
# ---------------------------------------------------------------------------


def test_every_schematic_is_listed(repo):
    drawn = {path.stem for path in (repo / "xschem").glob("*.sch")}
    assert drawn == set(SAMPLES) | {BITCELL, ASSIST}


@pytest.mark.parametrize("name", sorted(SAMPLES))
def test_sample_devices_match_description(repo, name):
    key, names = SAMPLES[name]
    assert differences(schematic(repo, name), names, description(repo, name)[key]) == []


def test_bitcell_device_names(repo):
    assert set(schematic(repo, BITCELL)) == set(description(repo, BITCELL)["devices"])


@pytest.mark.parametrize("role", ["PU1", "PD1", "PU2", "PD2", "AW", "AR"])
def test_bitcell_device_size(repo, role):
    devices = schematic(repo, BITCELL)
    sizes = description(repo, BITCELL)["devices"][role]
    assert differences({role: devices[role]}, [role], sizes) == []

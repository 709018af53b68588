# ---------------------------------------------------------------------------
# test_schematics.py  xschem device sizes against the YAML
# ---------------------------------------------------------------------------

import pytest
import yaml

from support import mos_devices

MODELS = {"nfet_01v8": "nfet", "pfet_01v8": "pfet"}


def schematic(repo, name):
    return mos_devices((repo / "xschem" / f"{name}.sch").read_text())


def description(repo, name):
    return yaml.safe_load((repo / "cells" / f"{name}.yaml").read_text())

# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------


def test_parser_reads_device(cases):
    text = (cases / "no_width.sch").read_text().replace("L=0.50\n", "L=0.50\nW=0.84\n")
    assert mos_devices(text) == {"PD1": ("nfet_01v8", 0.50, 0.84, 1)}


def test_parser_refuses_garbled(cases):
    with pytest.raises(ValueError, match="no MOS device"):
        mos_devices((cases / "garbled.sch").read_text())


def test_parser_refuses_device_without_w(cases):
    with pytest.raises(ValueError, match="no W"):
        mos_devices((cases / "no_width.sch").read_text())

# ---------------------------------------------------------------------------
# Bitcell
# ---------------------------------------------------------------------------


def test_bitcell_device_names(repo):
    assert set(schematic(repo, "bitcell_asym6t")) == set(description(repo, "bitcell_asym6t")["devices"])


@pytest.mark.parametrize("role", ["PU1", "PD1", "PU2", "PD2", "AW", "AR"])
def test_bitcell_device_size(repo, role):
    model, l, w, fingers = schematic(repo, "bitcell_asym6t")[role]
    sizes = description(repo, "bitcell_asym6t")["devices"][role]
    assert MODELS[model] == sizes["type"]
    assert (w, l) == pytest.approx((sizes["w"], sizes["l"]), abs=1e-9)
    assert fingers == 1

# ---------------------------------------------------------------------------
# Strap
# ---------------------------------------------------------------------------


def test_strap_decap_size(repo):
    devices = schematic(repo, "strap_bitcell")
    decap = description(repo, "strap_bitcell")["decap"]
    assert list(devices) == ["DECAP"]
    model, l, w, fingers = devices["DECAP"]
    assert MODELS[model] == decap["type"]
    assert (w, l) == pytest.approx((decap["w"], decap["l"]), abs=1e-9)
    assert fingers == decap.get("fingers", 1)

# ---------------------------------------------------------------------------
# test_descriptions.py  refusal of bad cell descriptions
# ---------------------------------------------------------------------------

import re
import shutil

import pytest

from support import build, description_path, edit, gds_path, remove
from wicklay.__main__ import build as build_views
from wicklay.__main__ import main
from wicklay.description import DescriptionError

TILE = "bitcell_asym6t"
STRAP = "strap_bitcell"
QUAD = "bitcell_quad"


def refused(root, name, pattern):
    with pytest.raises(DescriptionError, match=pattern):
        build_views(name, root, root / "build")
    assert not gds_path(root, name).exists()

# ---------------------------------------------------------------------------
# Unreadable and incomplete
# ---------------------------------------------------------------------------


def test_refused_build_leaves_no_old_views(sandbox):
    assert build(sandbox, TILE).exists()
    lef = sandbox / "build" / "lef" / f"{TILE}.lef"
    assert lef.exists()
    edit(sandbox, TILE, "devices.AW.w", 0.42)
    refused(sandbox, TILE, r"AW is too narrow")
    assert not lef.exists()


def test_garbled_yaml(sandbox, cases):
    shutil.copy(cases / "garbled.yaml", description_path(sandbox, TILE))
    refused(sandbox, TILE, rf"{TILE}\.yaml: not valid YAML")


def test_cell_name_mismatch(sandbox):
    edit(sandbox, TILE, "cell", "nokit_cell")
    refused(sandbox, TILE, r"'cell' must be 'bitcell_asym6t', found 'nokit_cell'")


def test_unknown_generator(sandbox):
    edit(sandbox, TILE, "generator", "nokit")
    refused(sandbox, TILE, r"unknown generator 'nokit'")


def test_device_without_l(sandbox):
    remove(sandbox, TILE, "devices.PD1.l")
    refused(sandbox, TILE, r"devices\.PD1: missing l")


def test_devices_missing(sandbox):
    remove(sandbox, TILE, "devices")
    refused(sandbox, TILE, r"'devices' must map")


def test_device_role_missing(sandbox):
    remove(sandbox, TILE, "devices.AR")
    refused(sandbox, TILE, r"missing AR")


def test_decap_without_w(sandbox):
    remove(sandbox, STRAP, "decap.w")
    refused(sandbox, STRAP, r"decap: missing w")

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("name, key", [(TILE, "devices.PU1.w"), (STRAP, "decap.w")])
def test_w_below_least(sandbox, name, key):
    edit(sandbox, name, key, 0.415)
    refused(sandbox, name, re.escape(f"{key}: 0.415 um is below the least of 0.42 um"))


@pytest.mark.parametrize("name, key", [(TILE, "devices.PU1.w"), (STRAP, "decap.w")])
def test_w_at_least_builds(sandbox, name, key):
    edit(sandbox, name, key, 0.42)
    assert build(sandbox, name).exists()


@pytest.mark.parametrize("name, key", [(TILE, "devices.AR.l"), (STRAP, "decap.l")])
def test_l_below_least(sandbox, name, key):
    edit(sandbox, name, key, 0.145)
    refused(sandbox, name, re.escape(f"{key}: 0.145 um is below the least of 0.15 um"))


@pytest.mark.parametrize("name, key", [(TILE, "devices.AR.l"), (STRAP, "decap.l")])
def test_l_at_least_builds(sandbox, name, key):
    edit(sandbox, name, key, 0.15)
    assert build(sandbox, name).exists()


@pytest.mark.parametrize("name, key", [(TILE, "devices.PU1.w"), (STRAP, "decap.w")])
def test_w_off_grid(sandbox, name, key):
    edit(sandbox, name, key, 0.4225)
    refused(sandbox, name, re.escape(f"{key}: 0.4225 um is off the 0.005 um grid"))


def test_w_not_a_number(sandbox):
    edit(sandbox, TILE, "devices.PU1.w", "wide")
    refused(sandbox, TILE, r"devices\.PU1\.w: 'wide' is not a length")

# ---------------------------------------------------------------------------
# Types and keys
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("name, key", [(TILE, "devices.PU1.type"), (STRAP, "decap.type")])
def test_unknown_device_type(sandbox, name, key):
    edit(sandbox, name, key, "nokit_fet")
    refused(sandbox, name, r"unknown device type 'nokit_fet'")


def test_wrong_type_for_role(sandbox):
    edit(sandbox, TILE, "devices.PU1.type", "nfet")
    refused(sandbox, TILE, r"devices\.PU1: must be a pfet, found nfet")


def test_decap_must_be_nfet(sandbox):
    edit(sandbox, STRAP, "decap.type", "pfet")
    refused(sandbox, STRAP, r"decap: must be an nfet")


@pytest.mark.parametrize("name", [TILE, STRAP, QUAD])
def test_unknown_top_key(sandbox, name):
    edit(sandbox, name, "colour", "red")
    refused(sandbox, name, r"unknown key colour")


def test_unknown_decap_key(sandbox):
    edit(sandbox, STRAP, "decap.colour", "red")
    refused(sandbox, STRAP, r"decap: unknown key colour")


def test_unknown_device_key(sandbox):
    edit(sandbox, TILE, "devices.PU1.colour", "red")
    refused(sandbox, TILE, r"devices\.PU1: unknown key colour")


def test_bad_tile_stops_quad(sandbox):
    remove(sandbox, TILE, "devices.PD1.l")
    refused(sandbox, QUAD, r"devices\.PD1: missing l")

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------


def test_cli_exit_code_and_message(sandbox, capsys):
    remove(sandbox, TILE, "devices.PD1.l")
    assert main(["--root", str(sandbox), "build", TILE]) == 2
    streams = capsys.readouterr()
    assert "devices.PD1: missing l" in streams.err
    assert streams.err.startswith("error: ")
    assert "built" not in streams.out
    assert not gds_path(sandbox, TILE).exists()


def test_cli_unknown_cell(sandbox, capsys):
    assert main(["--root", str(sandbox), "build", "nokit_cell"]) == 2
    assert "nokit_cell.yaml: no such description" in capsys.readouterr().err

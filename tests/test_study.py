# ---------------------------------------------------------------------------
# test_study.py  figure gathering and sizing copies of the bitcell study
# ---------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

STUDY = Path(__file__).resolve().parents[1] / "study" / "bitcell"


def load(name):
    loader = importlib.util.spec_from_file_location(name, STUDY / f"{name}.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


figures = load("figures")
sizes = load("sizes")
screen = load("screen")


def runs(root, values):
    for corner, value in values.items():
        folder = root / "read" / corner
        folder.mkdir(parents=True)
        if value is not None:
            (folder / "post.log").write_text(f"snm_mv = {value}\n")
    return root

# ---------------------------------------------------------------------------
# Worst of the corners
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("values, expected", [
    ({"tt": 410.5, "sf": 400.1}, "400.1 sf"),
    ({"tt": 400.1, "sf": 410.5}, "400.1 tt"),
])
def test_worst_in_both_orders(tmp_path, values, expected):
    assert figures.worst(runs(tmp_path, values), "read", "snm_mv", list(values)) == expected


def test_missing_figure_is_named(tmp_path):
    found = figures.worst(runs(tmp_path, {"tt": 410.5, "fs": None}), "read", "snm_mv", ["tt", "fs"])
    assert found == "none at fs"


def test_garbled_figure_is_no_figure(tmp_path):
    folder = tmp_path / "read" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("snm_mv = four hundred\n")
    assert figures.worst(tmp_path, "read", "snm_mv", ["tt"]) == "none at tt"

# ---------------------------------------------------------------------------
# Sizes into the schematic
# ---------------------------------------------------------------------------


def test_sizes_reach_the_schematic(repo, tmp_path):
    description = tmp_path / "cell.yaml"
    schematic = tmp_path / "cell.sch"
    text = (repo / "cells" / "bitcell_asym6t.yaml").read_text()
    description.write_text(text.replace("PD1: {type: nfet, w: 0.42, l: 0.50}", "PD1: {type: nfet, w: 0.42, l: 0.80}"))
    shutil.copy(repo / "xschem" / "bitcell_asym6t.sch", schematic)
    sizes.main(description, schematic)
    assert "{name=PD1\nL=0.80\nW=0.42" in schematic.read_text()


def test_sizes_refuse_an_unknown_device(repo, tmp_path):
    description = tmp_path / "cell.yaml"
    schematic = tmp_path / "cell.sch"
    description.write_text("devices:\n  PD3: {type: nfet, w: 0.42, l: 0.15}\n")
    shutil.copy(repo / "xschem" / "bitcell_asym6t.sch", schematic)
    with pytest.raises(SystemExit, match="PD3 is not found once"):
        sizes.main(description, schematic)

# ---------------------------------------------------------------------------
# First flip of the screen
# ---------------------------------------------------------------------------


# Q crosses QB near WBL 0.915 V, falls back and crosses again between 0.936
# and 0.954 V: 0.936 + 0.1 * 0.018 / 1.7 = 0.937059 V, a margin of 862.941 mV.
def test_screen_takes_last_crossing(cases, tmp_path):
    shutil.copy(cases / "screen_two_crossings.txt", tmp_path / "sweep.txt")
    assert screen.margin(tmp_path, 1.8) == pytest.approx(862.941, abs=1e-3)


def test_screen_refuses_spread_crossings(cases, tmp_path):
    shutil.copy(cases / "screen_spread_crossings.txt", tmp_path / "sweep.txt")
    with pytest.raises(SystemExit, match="crosses from 0.900 to 1.260 V"):
        screen.margin(tmp_path, 1.8)

# ---------------------------------------------------------------------------
# test_screen.py  schematic write screen of the bitcell study
# ---------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest
import yaml

from simulate import figures, ngspice, standalone

SCRIPT = Path(__file__).resolve().parents[1] / "study" / "bitcell" / "screen.py"
loader = importlib.util.spec_from_file_location("screen", SCRIPT)
screen = importlib.util.module_from_spec(loader)
loader.loader.exec_module(screen)


@pytest.fixture
def design(repo):
    devices = yaml.safe_load((repo / "cells" / "bitcell_asym6t.yaml").read_text())["devices"]
    return {name: (device["w"], device["l"]) for name, device in devices.items()}


def case(cases, tmp_path, name):
    shutil.copy(cases / name, tmp_path / "sweep.txt")
    return tmp_path

# ---------------------------------------------------------------------------
# Margin
# ---------------------------------------------------------------------------


# Q - QB goes from -1.2 V to +0.2 V while WBL goes from 0.90 to 1.08 V, so
# the flip is at 0.90 + 0.18 * 1.2 / 1.4 = 1.054286 V and the margin 745.714 mV.
def test_margin_by_hand(cases, tmp_path):
    assert screen.margin(case(cases, tmp_path, "screen_flip.txt"), 1.8) == pytest.approx(745.714, abs=1e-3)


def test_margin_none_without_flip(cases, tmp_path):
    assert screen.margin(case(cases, tmp_path, "screen_no_flip.txt"), 1.8) is None


def test_margin_refuses_sweep_from_wrong_state(cases, tmp_path):
    with pytest.raises(SystemExit, match="does not start with Q at 0"):
        screen.margin(case(cases, tmp_path, "screen_starts_high.txt"), 1.8)


def test_margin_fails_on_missing_table(tmp_path):
    with pytest.raises(screen.wrdata.MeasureError, match="no such file"):
        screen.margin(tmp_path, 1.8)


def test_margin_fails_on_garbled_table(cases, tmp_path):
    shutil.copy(cases / "butterfly_garbled.txt", tmp_path / "sweep.txt")
    with pytest.raises(ValueError):
        screen.margin(tmp_path, 1.8)

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------


def test_design_sizes_leave_netlist_unchanged(design):
    text = screen.NETLIST.read_text()
    assert screen.resized(text, design) == text


def test_resized_changes_one_device(design):
    sizes = dict(design, PD1=(0.42, 0.80))
    text = screen.resized(screen.NETLIST.read_text(), sizes)
    assert "XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.80 W=0.42" in text
    assert text.count("L=0.80") == 1


def test_resized_unknown_device_fails(design):
    with pytest.raises(SystemExit, match="XPD3 is not found"):
        screen.resized(screen.NETLIST.read_text(), dict(design, PD3=(0.42, 0.15)))


def test_pitch_follows_generator(design):
    tile = screen.plan(screen.sizes_of((0.80, 1.00, 2.00, 1.68), {
        name: {"w": w, "l": l} for name, (w, l) in design.items()}))
    assert (tile.width, tile.height) == pytest.approx((1.64, 6.53), abs=1e-6)

# ---------------------------------------------------------------------------
# Against the write bench
# ---------------------------------------------------------------------------


# The DC sweep of WBL and the ramp of write.sp must agree on the design
# sizing at tt, 1.8 V and 27 C.
def test_screen_matches_write_bench(design, tmp_path):
    bench = figures(ngspice(standalone("write.sp", 1.8), tmp_path, "write.sp"))
    text = screen.resized(screen.NETLIST.read_text(), design)
    found = screen.run((tmp_path / "screen", text, ("tt", 1.8, 27.0)))
    assert found == pytest.approx(bench["margin_w1_mv"], abs=15)

# ---------------------------------------------------------------------------
# test_chain_check.py  own chain-ratio check on hand-made extracted chains
# ---------------------------------------------------------------------------

import math
import re
import shutil

import pytest

from simulate import REPO
from wicklay.__main__ import main
from wicklay.checks import chain

FF = 1e-15

# Every case chain but the load cases sees 1.2 fF of wiring on OUT and a rated
# load of 30 fF, and draws its steps at a ratio of 3
WIRING   = 1.2
RATED    = 30.0
LOAD     = WIRING + RATED
DRAWN    = 3.0
DEVICES  = 10.0


@pytest.fixture
def root(cases):
    return cases / "chain"


def inject(monkeypatch, computed=DRAWN, stages=2, devices=DEVICES):
    """Cg1 set so that (CL/Cg1)^(1/N) is the given ratio, and the devices of a load net."""
    monkeypatch.setattr(chain, "gate_capacitance", lambda wn, wp: LOAD * FF / computed ** stages)
    monkeypatch.setattr(chain, "device_capacitance", lambda netlist, net: devices * FF)


@pytest.fixture
def judged(root, monkeypatch):
    """The line of one chain under injected capacitances, with no ngspice run."""
    def line(name, computed=DRAWN, stages=2, devices=DEVICES):
        inject(monkeypatch, computed, stages, devices)
        return line_of(root, name)
    return line


def line_of(root, name, out=None):
    found = [line for line in chain.run(root, out or root) if line.split(":")[0].endswith(f" {name}")]
    assert len(found) == 1
    return found[0]


def copied(tmp_path, root, *names, extracted=()):
    """A root of its own holding some case descriptions and netlists."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "extracted").mkdir()
    for name in names:
        shutil.copy(root / "cells" / f"{name}.yaml", tmp_path / "cells")
    for name in extracted or names:
        shutil.copy(root / "extracted" / f"{name}.spice", tmp_path / "extracted")
    return tmp_path

# ---------------------------------------------------------------------------
# Ratio against the computed ratio
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("factor, verdict", [(1.11, "FAIL"), (1.09, "PASS"), (0.91, "PASS"), (0.89, "FAIL")])
def test_ratio_near_limit(judged, factor, verdict):
    computed = DRAWN / factor
    line = judged("chain_n2_case", computed)
    assert line.startswith(f"{verdict} chain chain_n2_case: drawn ratio 3.00, computed {computed:.2f} ")
    if verdict == "FAIL":
        side = "above" if factor > 1 else "below"
        assert f"lie {abs(factor - 1) * 100:.1f} % {side} the computed ratio, beyond 10 %" in line


def test_line_gives_the_loads(judged):
    line = judged("chain_n2_case", 3.1)
    assert line == ("PASS chain chain_n2_case: drawn ratio 3.00, computed 3.10 "
                    "(CL 31.2 fF = wiring 1.2 + rated 30.0, Cg1 3.25 fF, N 2)")


def test_stages_in_reverse_order(judged):
    forward = judged("chain_n2_case", 3.1)
    backward = judged("chain_n2_reverse", 3.1)
    assert backward.startswith("PASS")
    assert backward.split(":", 1)[1] == forward.split(":", 1)[1]

def test_inverted_chain_fails(judged):
    """f inverted from 3: stages shrink by 3 from 81 times the first inverter.

    A Cg1 taken from the drawn first stage would be 81 times larger and give a
    computed ratio of 1/3, equal to the drawn one.
    """
    line = judged("chain_n2_inverted", DRAWN)
    assert line.startswith("FAIL chain chain_n2_inverted: drawn ratio 0.33, computed 3.00 ")
    assert "stages 1 to 2 lie 88.9 % below the computed ratio" in line
    assert "stage 1 nfet is 34.020 um where first gives 0.42 um" in line

# ---------------------------------------------------------------------------
# Worst of unequal steps
# ---------------------------------------------------------------------------
# chain_n3_rising steps by 3.0 and then 3.5, chain_n3_falling the other way.


@pytest.mark.parametrize("name, step", [("chain_n3_rising", "2 to 3"), ("chain_n3_falling", "1 to 2")])
def test_worst_step_above_fails(judged, name, step):
    line = judged(name, 3.15, stages=3)
    assert line.startswith(f"FAIL chain {name}: drawn ratio 3.50, computed 3.15 ")
    assert f"stages {step} lie 11.1 % above" in line


@pytest.mark.parametrize("name, step", [("chain_n3_rising", "1 to 2"), ("chain_n3_falling", "2 to 3")])
def test_worst_step_below_fails(judged, name, step):
    line = judged(name, 3.4, stages=3)
    assert line.startswith(f"FAIL chain {name}: drawn ratio 3.00, computed 3.40 ")
    assert f"stages {step} lie 11.8 % below" in line


@pytest.mark.parametrize("name", ["chain_n3_rising", "chain_n3_falling"])
@pytest.mark.parametrize("computed, worst", [(3.2, "3.50"), (3.3, "3.00")])
def test_worst_step_is_reported(judged, name, computed, worst):
    assert judged(name, computed, stages=3).startswith(f"PASS chain {name}: drawn ratio {worst}, ")

# ---------------------------------------------------------------------------
# Nfet and pfet ratios of a step
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("name, verdict, ratios", [
    ("chain_n2_nfet_wide",  "FAIL", "nfet ratio 3.33 and pfet ratio 3.00"),
    ("chain_n2_nfet_close", "PASS", None),
    ("chain_n2_pfet_wide",  "FAIL", "nfet ratio 3.00 and pfet ratio 3.33"),
    ("chain_n2_pfet_close", "PASS", None)])
def test_nfet_and_pfet_ratios_agree(judged, name, verdict, ratios):
    line = judged(name, 3.15)
    assert line.startswith(f"{verdict} chain {name}")
    if ratios:
        assert f"stages 1 to 2: {ratios} differ by more than 10 %" in line
        assert "beyond 10 %" not in line

# ---------------------------------------------------------------------------
# Drawn first stage
# ---------------------------------------------------------------------------
# Each case draws one device of stage 1 11 % off its first width and the
# other 9 % off, the other way.


@pytest.mark.parametrize("name, kind, drawn", [
    ("chain_n2_first_nfet_wide",   "nfet", "0.466"),
    ("chain_n2_first_nfet_narrow", "nfet", "0.374"),
    ("chain_n2_first_pfet_wide",   "pfet", "0.932"),
    ("chain_n2_first_pfet_narrow", "pfet", "0.748")])
def test_first_stage_off_its_widths_fails(judged, name, kind, drawn):
    line = judged(name)
    other = "pfet" if kind == "nfet" else "nfet"
    assert line.startswith(f"FAIL chain {name}: drawn ratio 3.00, computed 3.00 ")
    assert f"stage 1 {kind} is {drawn} um where first gives" in line
    assert f"stage 1 {other}" not in line

# ---------------------------------------------------------------------------
# Clamp
# ---------------------------------------------------------------------------
# The flat chains draw both stages at the first widths, so stage 2 is clamped
# once f is below 1. The swapped one has the narrower pfet.


@pytest.mark.parametrize("name", ["chain_n2_flat", "chain_n2_flat_swapped"])
def test_second_stage_just_below_clamp_fails(judged, name):
    line = judged(name, 0.99)
    assert line.startswith(f"FAIL chain {name}: 1 of 2 stages above the 0.42 um clamp, fewer than two, "
                           "so there is no ratio to judge (computed ratio 0.99 ")


@pytest.mark.parametrize("name", ["chain_n2_flat", "chain_n2_flat_swapped"])
def test_second_stage_just_above_clamp_is_judged(judged, name):
    assert judged(name, 1.01).startswith(f"PASS chain {name}: drawn ratio 1.00, computed 1.01 ")


def test_one_stage_has_no_ratio(judged):
    line = judged("chain_n1", 5.0, stages=1)
    assert line.startswith("FAIL chain chain_n1: 1 of 1 stages above the 0.42 um clamp, fewer than two")

# ---------------------------------------------------------------------------
# Load of a cell's net
# ---------------------------------------------------------------------------
# column_lite holds 1.7 fF of capacitors on BL; the 0.1 fF between its
# internal nodes is not on BL.


def test_load_of_a_net_adds_its_capacitors_and_devices(judged):
    rated = 1.7 + DEVICES
    computed = math.sqrt((WIRING + rated) / (LOAD / DRAWN ** 2))
    line = judged("chain_n2_column", DRAWN, devices=DEVICES)
    assert line.startswith(f"FAIL chain chain_n2_column: drawn ratio 3.00, computed {computed:.2f} "
                           f"(CL 12.9 fF = wiring 1.2 + rated 11.7, ")
    assert "rated load column_lite BL = capacitors 1.7 + devices 10.0 fF" in line


@pytest.mark.parametrize("name, fault", [
    ("chain_n2_far_load",     "the load XBL is not a port of column_lite"),
    ("chain_n2_gone_load",    "column_gone.spice: no such netlist"),
    ("chain_n2_garbled_load", "chain_n2_garbled.spice line 6: w: '1.2.6' is not a number"),
    ("chain_n2_two_loads",    "load: must be {rated_ff} or {cell, net}")])
def test_bad_load_fails(judged, name, fault):
    line = judged(name)
    assert line.startswith(f"FAIL chain {name}: ")
    assert fault in line

# ---------------------------------------------------------------------------
# Input inverter and renamed pins
# ---------------------------------------------------------------------------
# The driver cases run from DIN to WBL through an input inverter ahead of the
# two stages of chain_n2_case.


def test_input_inverter_is_left_out_of_the_ratio(judged):
    line = judged("driver_case", 3.1)
    assert line == ("PASS chain driver_case: drawn ratio 3.00, computed 3.10 "
                    "(CL 31.2 fF = wiring 1.2 + rated 30.0, Cg1 3.25 fF, N 2, after an input inverter)")


@pytest.mark.parametrize("name, kind, drawn", [
    ("driver_input_nfet_wide",   "nfet", "0.466"),
    ("driver_input_pfet_narrow", "pfet", "0.748")])
def test_input_inverter_off_its_widths_fails(judged, name, kind, drawn):
    line = judged(name)
    other = "pfet" if kind == "nfet" else "nfet"
    assert line.startswith(f"FAIL chain {name}: drawn ratio 3.00, computed 3.00 ")
    assert f"input inverter {kind} is {drawn} um where input gives" in line
    assert f"input inverter {other}" not in line
    assert "stage 1 " not in line


@pytest.mark.parametrize("name, fault", [
    ("driver_no_input",          "2 stages traced from DIN to WBL where the description has 2 and an input inverter"),
    ("driver_undescribed_input", "3 stages traced from DIN to WBL where the description has 2"),
    ("driver_wrong_pins",        ".subckt driver_wrong_pins has no port D"),
    ("driver_garbled_pins",      "pins: the ports VDD, WBL, VDD, VSS must differ"),
    ("driver_garbled_input",     "input: must be a mapping with wn and wp")])
def test_bad_driver_fails(judged, name, fault):
    line = judged(name)
    assert line.startswith(f"FAIL chain {name}: ")
    assert fault in line


@pytest.mark.parametrize("pins, fault", [
    ({"IN": "A", "CLK": "B"}, "must map IN and OUT to port names"),
    ({"IN": "2A"}, "pins.IN: '2A' is not a port name"),
    ({"OUT": "vss"}, "the ports IN, vss, VDD, VSS must differ")])
def test_garbled_pins_fail(pins, fault):
    with pytest.raises(ValueError, match=re.escape(fault)):
        chain.port_names({"pins": pins}, "here")

# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("name, fault", [
    ("chain_n2_missing",  "chain_n2_missing.spice: no such netlist"),
    ("chain_n2_garbled",  "line 6: w: '1.2.6' is not a number"),
    ("chain_n2_unread",   "line 8: 'R0 OUT_1 OUT 12.5' is neither a device nor a capacitor"),
    ("chain_n2_cut",      ".subckt chain_n2_cut has no .ends"),
    ("chain_n2_stray",    "devices outside the chain from IN to OUT: X9"),
    ("chain_n3_short",    "2 stages traced from IN to OUT where the description has 3"),
    ("chain_n2_no_first", "cells/chain_n2_no_first.yaml: missing first")])
def test_bad_input_fails(judged, name, fault):
    line = judged(name)
    assert line.startswith(f"FAIL chain {name}: ")
    assert fault in line


def test_unreadable_description_fails(tmp_path, root, cases, monkeypatch):
    inject(monkeypatch)
    folder = copied(tmp_path, root, "chain_n2_case")
    shutil.copy(cases / "garbled.yaml", folder / "cells")
    assert line_of(folder, "garbled").startswith("FAIL chain garbled: ")


@pytest.mark.parametrize("text", ["0.6f", "6e-16", "6E-16", ".6f", "0.0006p"])
def test_numbers_with_scale(text):
    assert chain.number(text, "here") == pytest.approx(6e-16)


@pytest.mark.parametrize("text", ["1.2.6", "0.6fF", "", "f", "nan"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        chain.number(text, "here")


def test_mirror_block_is_not_judged(root, monkeypatch):
    inject(monkeypatch)
    lines = chain.run(root, root)
    assert not [line for line in lines if "chain_n2_case_x" in line]


def test_extracted_lists_chains_and_load_cells(root):
    names = chain.extracted(root)
    assert {"chain_n2_case", "column_lite", "column_gone"} <= set(names)
    assert "chain_n2_case_x" not in names

# ---------------------------------------------------------------------------
# Runs that fail
# ---------------------------------------------------------------------------


def test_missing_ngspice_fails(tmp_path, root, monkeypatch):
    monkeypatch.setattr(chain, "NGSPICE", "ngspice_that_is_not_there")
    folder = copied(tmp_path, root, "chain_n2_case")
    assert "ngspice_that_is_not_there is not on PATH" in line_of(folder, "chain_n2_case")


@pytest.mark.parametrize("program, fault", [("true", "ngspice printed no charge"), ("false", "ngspice failed")])
def test_ngspice_without_a_number_fails(tmp_path, root, monkeypatch, program, fault):
    monkeypatch.setattr(chain, "NGSPICE", program)
    folder = copied(tmp_path, root, "chain_n2_case")
    line = line_of(folder, "chain_n2_case")
    assert line.startswith("FAIL chain chain_n2_case: ")
    assert fault in line


def test_missing_models_fail(tmp_path, root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_pdk"))
    folder = copied(tmp_path, root, "chain_n2_case")
    assert "no sky130A model library at" in line_of(folder, "chain_n2_case")


def test_run_past_its_time_fails(tmp_path, root, monkeypatch):
    monkeypatch.setattr(chain, "TIME_LIMIT", 0.2)
    folder = copied(tmp_path, root, "chain_n2_case")
    assert "ngspice ran past its 0.2 s on input of an inverter" in line_of(folder, "chain_n2_case")

# ---------------------------------------------------------------------------
# Capacitance measured by ngspice
# ---------------------------------------------------------------------------
# The hand figure of the first inverter (wn 0.42, wp 0.84, l 0.15) takes the
# oxide and overlaps of models_fet.spice, nshort_model.48 and pshort_model.40
# at tt: toxe 4.148 and 4.23 nm, cgso = cgdo 2.449e-10 and 5.249e-11 F/m. The
# gate-drain overlap is counted twice, because the output swings the other
# way. The channel is inverted for only part of the swing, so ngspice gives
# less (1.61 fF against 1.99 fF), and a factor of 1.5 either way is allowed.

EPSILON_OX = 3.9 * 8.854e-12
FACTOR     = 1.5


def hand_estimate(wn, wp, length=0.15):
    total = 0.0
    for width, oxide, overlap in ((wn, 4.148e-9, 2.449e-10), (wp, 4.23e-9, 5.249e-11)):
        total += EPSILON_OX / oxide * width * length * 1e-12 + 3 * overlap * width * 1e-6
    return total


def test_first_inverter_against_hand_estimate():
    measured = chain.gate_capacitance(0.42, 0.84)
    estimate = hand_estimate(0.42, 0.84)
    assert estimate == pytest.approx(1.99e-15, rel=0.01)
    assert estimate / FACTOR < measured < estimate * FACTOR


def test_load_cell_devices_match_the_inverter(root):
    """A load net that is one inverter's input carries its Cg1."""
    netlist = chain.read(root / "extracted" / "inverter_load.spice", "inverter_load", own=False)
    assert netlist.on("A") == 0
    assert chain.device_capacitance(netlist, "A") == pytest.approx(chain.gate_capacitance(0.42, 0.84), rel=0.01)

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------


def test_folder_without_chains_passes(tmp_path, capsys):
    (tmp_path / "cells").mkdir()
    shutil.copy(REPO / "cells" / "column_16.yaml", tmp_path / "cells")
    assert main(["--root", str(tmp_path), "--out", str(tmp_path), "check", "chain"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "SKIP chain: no description has generator chain, so there is no chain to judge"]


def test_repository_chains_are_judged(repo, tmp_path, capsys):
    assert main(["--root", str(repo), "--out", str(tmp_path), "check", "chain"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["FAIL chain chain_n2_rbl", "FAIL chain chain_n2_wbl",
                                                     "FAIL chain read_amp",
                                                     "FAIL chain write_driver"]
    assert all("no such netlist" in line for line in lines)


def test_command_passes_and_fails_by_the_lines(tmp_path, root, monkeypatch, capsys):
    inject(monkeypatch)
    folder = copied(tmp_path, root, "chain_n2_case", "chain_n2_missing", extracted=["chain_n2_case"])
    assert main(["--root", str(folder), "--out", str(folder), "check", "chain"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["PASS chain chain_n2_case", "FAIL chain chain_n2_missing"]
    (folder / "cells" / "chain_n2_missing.yaml").unlink()
    assert main(["--root", str(folder), "--out", str(folder), "check", "chain"]) == 0

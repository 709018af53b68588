# ---------------------------------------------------------------------------
# test_read_amp.py  read amplifier: named chain ports, check and bench figures
# ---------------------------------------------------------------------------

import ast
import re

import numpy as np
import pytest

from support import edit, labels, open_gds, remove
from test_chain import drawn_devices, netlist_devices, refused
from test_chain_check import inject, line_of
from wicklay import description
from wicklay.checks import chain as check
from wicklay.checks import pins
from wicklay.generators import typed
from wicklay.measure import amplifier
from wicklay.measure.__main__ import main
from wicklay.measure.wrdata import MeasureError, read
from wicklay.primitives import chain

NAME = "read_amp"

# The cases draw a threshold of 0.92 V, and DOUT crosses VDD/2 0.25 ns and
# 0.35 ns after RBL crosses it, the slower edge falling in one case and
# rising in the other.
THRESHOLD = 0.92


@pytest.fixture(autouse=True)
def fresh(monkeypatch):
    monkeypatch.setattr(chain, "PRINTED", set())


@pytest.fixture
def amp_cases(cases):
    return cases / "read_amp"

# ---------------------------------------------------------------------------
# Named ports of the generator
# ---------------------------------------------------------------------------


def test_typed_netlist_names_the_amplifier_ports(repo):
    text = typed(NAME, repo)
    (head,) = [line.split() for line in text.splitlines() if line.startswith(".subckt")]
    assert head[1:] == [NAME, "RBL", "DOUT", "VDD", "VSS"]
    nets = {instance.split("_")[0]: (drain, gate, source, body)
            for instance, drain, gate, source, body, *_ in netlist_devices(text, NAME)}
    assert nets == {"XN1": ("OUT1", "RBL", "VSS", "VSS"), "XP1": ("OUT1", "RBL", "VDD", "VDD"),
                    "XN2": ("DOUT", "OUT1", "VSS", "VSS"), "XP2": ("DOUT", "OUT1", "VDD", "VDD")}


def test_first_stage_is_the_description(repo):
    devices = netlist_devices(typed(NAME, repo), NAME)
    first = {kind: w for instance, *_, kind, w, _ in devices if instance.startswith(("XN1", "XP1"))}
    assert first == {"nfet": 0.42, "pfet": 1.68}


def test_typed_netlist_matches_the_layout(built, repo):
    devices = netlist_devices(typed(NAME, repo), NAME)
    assert sorted((kind, w, l) for *_, kind, w, l in devices) == drawn_devices(
        open_gds(built / "gds" / f"{NAME}.gds"))


def test_layout_labels_the_named_ports(built):
    found = labels(open_gds(built / "gds" / f"{NAME}.gds"))
    assert {"RBL", "DOUT", "VDD", "VSS"} <= set(found)
    assert not {"IN", "OUT"} & set(found)


def test_pins_on_the_grid(built, repo, tmp_path):
    spice = tmp_path / f"{NAME}.spice"
    spice.write_text(typed(NAME, repo))
    assert pins.judge(NAME, built / "gds" / f"{NAME}.gds", spice).startswith(f"PASS pins {NAME}: ")


def test_abstract_gives_directions(built):
    text = (built / "lef" / f"{NAME}.lef").read_text()
    blocks = {block.split()[0]: block for block in text.split("  PIN ")[1:]}
    assert "DIRECTION INPUT ;" in blocks["RBL"]
    assert "DIRECTION OUTPUT ;" in blocks["DOUT"]


def test_unnamed_chain_keeps_in_and_out(repo, sandbox):
    entry = description.load(repo / "cells" / "chain_n2_rbl.yaml")
    assert chain.ports(entry) == ["IN", "OUT", "VDD", "VSS"]
    remove(sandbox, NAME, "pins")
    assert chain.ports(description.load(sandbox / "cells" / f"{NAME}.yaml")) == ["IN", "OUT", "VDD", "VSS"]


def test_build_has_settled(repo):
    kept = repo / "build" / "spice" / f"{NAME}.spice"
    assert kept.is_file(), f"{kept} is missing: make all writes it"
    built = netlist_devices(kept.read_text(), NAME)
    again = netlist_devices(chain.netlist(description.load(repo / "cells" / f"{NAME}.yaml"), repo), NAME)
    assert [device[:6] for device in again] == [device[:6] for device in built]
    for old, new in zip(built, again):
        assert new[6] == pytest.approx(old[6], rel=0.01), old[0]


# ---------------------------------------------------------------------------
# Chain-ratio check on named ports
# ---------------------------------------------------------------------------


def test_check_traces_from_the_named_input(cases, monkeypatch):
    inject(monkeypatch, 3.1)
    root = cases / "chain"
    named = line_of(root, "chain_n2_named")
    plain = line_of(root, "chain_n2_case")
    assert named.startswith("PASS chain chain_n2_named: ")
    assert named.split(":", 1)[1] == plain.split(":", 1)[1]


@pytest.mark.parametrize("name, fault", [
    ("chain_n2_named_absent", ".subckt chain_n2_named_absent has no port RBL, DOUT"),
    ("chain_n2_named_garbled", "pins: must map IN and OUT to port names"),
])
def test_check_fails_on_bad_named_ports(cases, monkeypatch, name, fault):
    inject(monkeypatch)
    line = line_of(cases / "chain", name)
    assert line.startswith(f"FAIL chain {name}: ")
    assert fault in line


@pytest.mark.parametrize("given, fault", [
    ({"IN": "RBL", "OUT": "RBL"}, "must differ"),
    ({"IN": "VDD"}, "must differ"),
    ({"IN": ""}, "'' is not a port name"),
    (["RBL", "DOUT"], "must map IN and OUT"),
])
def test_check_refuses_ports_of_its_own(given, fault):
    with pytest.raises(ValueError, match=fault):
        check.port_names({"pins": given}, "cells/x.yaml")


def test_check_shares_no_code_with_the_generator(repo):
    tree = ast.parse((repo / "wicklay" / "checks" / "chain.py").read_text())
    imported = {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    imported |= {alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
    assert not [name for name in imported if name and name.startswith(("wicklay.primitives", "wicklay.generators"))]

# ---------------------------------------------------------------------------
# Bench figures
# ---------------------------------------------------------------------------


def rewritten(tmp_path, blocks):
    """A wrdata file of edited blocks, each under its own header."""
    path = tmp_path / "read_amp.txt"
    with open(path, "w") as file:
        for block in blocks:
            file.write(" " + "  ".join(block) + "\n")
            np.savetxt(file, np.column_stack(list(block.values())), fmt="%.10e")
    return path


@pytest.mark.parametrize("case, falling, rising", [
    ("read_amp_rise_slower", 0.25, 0.35),
    ("read_amp_fall_slower", 0.35, 0.25),
])
def test_row_takes_the_slower_edge(amp_cases, case, falling, rising):
    found = amplifier.figures(amp_cases / f"{case}.txt")
    assert found["amp_threshold_v"] == pytest.approx(THRESHOLD, abs=1e-9)
    assert found["amp_delay_fall_ns"] == pytest.approx(falling, abs=1e-6)
    assert found["amp_delay_rise_ns"] == pytest.approx(rising, abs=1e-6)
    assert found["amp_delay_ns"] == pytest.approx(0.35, abs=1e-6)


def test_command_prints_the_figures(amp_cases, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(amp_cases))
    assert main(["amplifier", "read_amp_rise_slower.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["amp_threshold_v", "amp_delay_fall_ns", "amp_delay_rise_ns", "amp_delay_ns"]
    assert float(printed["amp_delay_ns"]) == pytest.approx(0.35, abs=1e-6)


# DOUT must reach within 10 % of VDD of each rail at the ends of the sweep
@pytest.mark.parametrize("row, value, passes", [(0, 0.17, True), (0, 0.19, False),
                                                 (-1, 1.63, True), (-1, 1.61, False)])
def test_sweep_swing_beside_its_limit(amp_cases, tmp_path, row, value, passes):
    sweep, ramps = read(amp_cases / "read_amp_rise_slower.txt")
    sweep["v(dout)"][row] = value
    path = rewritten(tmp_path, [sweep, ramps])
    if passes:
        assert amplifier.figures(path)["amp_threshold_v"] == pytest.approx(THRESHOLD, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="not within 10% of the rails in the same sense"):
            amplifier.figures(path)


# The sweep must reach 90 % of VDD
@pytest.mark.parametrize("top, passes", [(1.63, True), (1.61, False)])
def test_sweep_reach_beside_its_limit(amp_cases, tmp_path, top, passes):
    sweep, ramps = read(amp_cases / "read_amp_rise_slower.txt")
    kept = sweep["v(rbl)"] <= 1.6 + 1e-9
    sweep = {name: np.append(values[kept], values[-1]) for name, values in sweep.items()}
    sweep["v(rbl)"][-1] = top
    path = rewritten(tmp_path, [sweep, ramps])
    if passes:
        assert amplifier.figures(path)["amp_threshold_v"] == pytest.approx(THRESHOLD, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="the sweep runs from 0.000 V to 1.610 V"):
            amplifier.figures(path)


# DOUT crosses VDD/2 1 ps before and 1 ps after RBL crosses the threshold
def test_output_before_the_threshold_fails(amp_cases):
    with pytest.raises(MeasureError, match="DOUT falls at 1.2434 ns, not after RBL falls at 1.2444 ns"):
        amplifier.figures(amp_cases / "read_amp_dout_early.txt")


def test_output_just_after_the_threshold_passes(amp_cases):
    found = amplifier.figures(amp_cases / "read_amp_dout_late.txt")
    assert found["amp_delay_fall_ns"] == pytest.approx(0.001, abs=1e-6)


@pytest.mark.parametrize("case, fault", [
    ("read_amp_inverting", "DOUT is 1.800 V with RBL low and 0.000 V with RBL high"),
    ("read_amp_glitch", "DOUT crosses VDD/2 3 times in the sweep, not once"),
    ("read_amp_sweep_only", "1 table, expected the sweep and then the transient"),
    ("read_amp_swapped", "the second table must be the transient"),
    ("read_amp_stuck", "DOUT never crosses 0.900 V in the transient"),
    ("read_amp_overlap", "RBL rises at 4.2556 ns, not after DOUT falls at 4.3500 ns"),
    ("read_amp_garbled", "'1.7e+00x' among the values"),
    ("read_amp_missing", "no such file"),
])
def test_bad_table_fails(amp_cases, case, fault):
    with pytest.raises(MeasureError, match=re.escape(fault)):
        amplifier.figures(amp_cases / f"{case}.txt")


def test_bad_table_fails_the_command(amp_cases, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(amp_cases))
    assert main(["amplifier", "read_amp_missing.txt"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "no such file" in printed.err


def test_supply_that_moves_fails(amp_cases, tmp_path):
    sweep, ramps = read(amp_cases / "read_amp_rise_slower.txt")
    ramps["v(vdd)"][10] = 1.75
    with pytest.raises(MeasureError, match="the supply changes inside one table"):
        amplifier.figures(rewritten(tmp_path, [sweep, ramps]))


def test_sample_on_the_level_counts_once():
    scale = np.array([0.0, 1.0, 2.0, 3.0])
    assert amplifier.crossings(scale, np.array([0.0, 0.5, 1.0, 1.0]), 0.5) == [(1.0, 1)]
    assert amplifier.crossings(scale, np.array([1.0, 0.5, 0.0, 0.0]), 0.5) == [(1.0, -1)]

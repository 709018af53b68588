# ---------------------------------------------------------------------------
# test_chain.py  tapered inverter chain: sizes, loads, netlist and layout
# ---------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from support import channels, edit, open_gds, region, remove
from wicklay import description
from wicklay.__main__ import main
from wicklay.checks import pins
from wicklay.description import DescriptionError
from wicklay.generators import typed
from wicklay.primitives import chain

FIRST = {"wn": 0.42, "wp": 0.84}
SAMPLES = ["chain_n2_rbl", "chain_n2_wbl"]
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}

COLUMN = """\
* column, extracted by Magic
.subckt column WBL0 RBL0 WWL0 VDDC VSS
X0 WBL0 WWL0 q VSS sky130_fd_pr__nfet_01v8 ad=0.266 pd=2.18 as=0.25 ps=2.2 w=1.9 l=0.15
Cw0 WBL0 VSS 1.5e-15
Cw1 RBL0 WBL0 0.25f
Cw2 WBL0 WWL0
+ 2.5e-16
Cw3 RBL0 VSS 9e-15
.ends column
"""


@pytest.fixture(autouse=True)
def fresh(monkeypatch):
    """Every test sees the lines its own calls print."""
    monkeypatch.setattr(chain, "PRINTED", set())


def refused(root, name, capsys):
    """The build's exit code, its error and whether a GDS was written."""
    status = main(["--root", str(root), "build", name])
    written = (root / "build" / "gds" / f"{name}.gds").exists()
    return status, capsys.readouterr().err, written


def extracted_file(root, name, text):
    path = root / "build" / "extracted" / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(text) if isinstance(text, bytes) else path.write_text(text)
    return path


def netlist_devices(text, name):
    """[(instance, drain, gate, source, body, type, w, l)] inside .subckt NAME."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = words[1] == name
        elif words[0] == ".ends":
            inside = False
        elif inside:
            values = dict(word.split("=") for word in words if "=" in word)
            found.append((words[0], *words[1:5], MODELS[words[5]], float(values["w"]), float(values["l"])))
    return found

# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------


def test_stage_ratio_is_root_of_fanout():
    assert chain.stage_ratio(32.0, 2.0, 2) == pytest.approx(4.0)
    assert chain.stage_ratio(54.0, 2.0, 3) == pytest.approx(3.0)


@pytest.mark.parametrize("load, gate, stages", [(31.6, 1.61, 2), (23.3, 1.61, 2), (200.0, 1.61, 4)])
def test_sizes_follow_f_from_the_load(load, gate, stages):
    ratio, found = chain.sizes(FIRST, load, gate, stages)
    assert ratio == pytest.approx((load / gate) ** (1 / stages))
    for stage in found:
        nfet, pfet = stage.widths
        assert nfet == pytest.approx(0.42 * ratio ** (stage.number - 1), abs=0.005 * stage.fingers)
        assert pfet == pytest.approx(0.84 * ratio ** (stage.number - 1), abs=0.005 * stage.fingers)

    # The last stage's gate, times f, is the load
    last = found[-1].widths[0] / 0.42 * gate
    assert last * ratio == pytest.approx(load, rel=0.01)


def test_first_stage_is_its_description():
    _, found = chain.sizes(FIRST, 31.6, 1.61, 2)
    assert (found[0].fingers, found[0].nfet, found[0].pfet) == (1, 0.42, 0.84)


def test_inverted_ratio_widens_the_first_stage(monkeypatch):
    """Sized from the load backwards, a ratio of 1/f, as the planted fault
    has it, makes stage 1 F^2 times the first."""
    monkeypatch.setattr(chain, "stage_ratio", lambda load, gate, stages: (gate / load) ** (1 / stages))
    _, found = chain.sizes(FIRST, 16 * 1.5, 1.5, 2)
    assert found[0].widths[0] == pytest.approx(0.42 * 256, abs=0.005 * found[0].fingers)
    assert found[1].widths[0] == pytest.approx(0.42 * 64, abs=0.005 * found[1].fingers)


@pytest.mark.parametrize("width, clamped", [(0.4195, True), (0.4205, False)])
def test_clamp_at_least_width(capsys, width, clamped):
    fanout = (width / 0.42) ** 2
    _, found = chain.sizes(FIRST, fanout * 1.6, 1.6, 2, "sample")
    printed = capsys.readouterr().out
    assert found[1].nfet == 0.42
    if clamped:
        assert printed == f"sample: stage 2 nfet {width:.4f} um is clamped to 0.42 um\n"
    else:
        assert printed == ""


def test_both_devices_clamp_and_print(capsys):
    _, found = chain.sizes({"wn": 0.42, "wp": 0.42}, 0.5, 1.6, 2, "sample")
    assert (found[1].nfet, found[1].pfet) == (0.42, 0.42)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[3] for line in lines] == ["nfet", "pfet"]


@pytest.mark.parametrize("nfet, pfet, fingers", [
    (0.42, 0.84, 1), (1.0, 2.0, 1), (1.0, 2.005, 2), (2.005, 1.0, 2), (1.86, 3.72, 2), (0.42, 4.2, 1),
    (4.2, 0.42, 1), (40.0, 80.0, 40)])
def test_fingers_split_the_wider_device(nfet, pfet, fingers):
    stage = chain.split(2, nfet, pfet)
    assert stage.fingers == fingers
    assert stage.nfet >= 0.42 and stage.pfet >= 0.42
    assert stage.widths[0] == pytest.approx(nfet, abs=0.005 * fingers)
    assert stage.widths[1] == pytest.approx(pfet, abs=0.005 * fingers)

# ---------------------------------------------------------------------------
# Extracted loads
# ---------------------------------------------------------------------------


def test_wiring_sums_the_capacitors_of_the_net(tmp_path):
    path = extracted_file(tmp_path, "column", COLUMN)
    assert chain.wiring(path, "column", "WBL0") == pytest.approx(1.5 + 0.25 + 0.25)
    assert chain.wiring(path, "column", "RBL0") == pytest.approx(0.25 + 9.0)
    assert chain.wiring(path, "column", "WWL0") == pytest.approx(0.25)


@pytest.mark.parametrize("text, message", [
    (None, "no such extracted netlist; run signoff extract"),
    (b"\xff\xfe\x00garbled", "not a text netlist"),
    ("garbled text\n", "no complete .subckt column"),
    (COLUMN.replace(".ends column\n", ""), "no complete .subckt column"),
    (COLUMN + COLUMN, ".subckt column is defined 2 times"),
    (COLUMN.replace("1.5e-15", "1.5x-15"), "unread capacitor"),
    (COLUMN.replace("Cw3 RBL0 VSS 9e-15", "Cw3 RBL0 VSS"), "unread capacitor"),
])
def test_bad_extraction_fails(tmp_path, text, message):
    path = tmp_path / "build" / "extracted" / "column.spice"
    if text is not None:
        extracted_file(tmp_path, "column", text)
    with pytest.raises(DescriptionError, match=message):
        chain.wiring(path, "column", "WBL0")


def test_unknown_net_fails(tmp_path):
    path = extracted_file(tmp_path, "column", COLUMN)
    with pytest.raises(DescriptionError, match="no net WBL9"):
        chain.wiring(path, "column", "WBL9")


def test_device_part_drives_the_net_alone(tmp_path, monkeypatch):
    path = extracted_file(tmp_path, "column", COLUMN)
    decks = []
    monkeypatch.setattr(chain, "capacitance", lambda root, text: decks.append(text) or 17.0)
    assert chain.device_capacitance(tmp_path, path, "column", "WBL0") == 17.0
    lines = decks[0].splitlines()
    assert "X0 drive 0 0 vdd 0 column" in lines
    assert not [line for line in lines if line.startswith("C")]
    assert any(line.startswith("X0 WBL0 WWL0 q VSS") for line in lines)


def test_device_part_needs_a_port(tmp_path):
    path = extracted_file(tmp_path, "column", COLUMN)
    with pytest.raises(DescriptionError, match="q is not a port of .subckt column"):
        chain.device_capacitance(tmp_path, path, "column", "q")

# ---------------------------------------------------------------------------
# Charge runs
# ---------------------------------------------------------------------------


def test_charge_over_swing_of_a_known_capacitor(tmp_path):
    text = chain.deck("known capacitor", ".subckt known A B\nC1 A B 10f\n.ends", "known", ["drive", "0"])
    assert chain.capacitance(tmp_path, text) == pytest.approx(10.0, rel=0.002)
    assert len(list((tmp_path / "build" / "charge").glob("*.log"))) == 1


def test_charge_run_is_kept(tmp_path, monkeypatch):
    text = "* kept run\n.end\n"
    folder = tmp_path / "build" / "charge"
    folder.mkdir(parents=True)
    key = chain.hashlib.sha256(text.encode()).hexdigest()[:20]
    (folder / f"{key}.log").write_text("charge = -3.6e-15 from= 5e-10 to= 3e-09\n")
    monkeypatch.setattr(chain.subprocess, "run", None)
    assert chain.capacitance(tmp_path, text) == pytest.approx(2.0)


def test_failed_charge_run_fails(tmp_path):
    with pytest.raises(DescriptionError, match="ngspice gave no charge for broken deck"):
        chain.capacitance(tmp_path, "* broken deck\nX0 a b nosuch\n.tran 1p 1n\n.end\n")
    assert not (tmp_path / "build" / "charge").exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(chain.shutil, "which", lambda name: None)
    with pytest.raises(DescriptionError, match="ngspice is not on PATH"):
        chain.capacitance(tmp_path, "* any deck\n.end\n")

# ---------------------------------------------------------------------------
# Descriptions
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("key, message", [
    ("first", "chain_n2_rbl: missing first"),
    ("load", "chain_n2_rbl: missing load"),
    ("first.wp", "chain_n2_rbl.first: missing wp"),
])
def test_missing_key_fails(sandbox, capsys, key, message):
    remove(sandbox, "chain_n2_rbl", key)
    status, error, written = refused(sandbox, "chain_n2_rbl", capsys)
    assert (status, written) == (2, False)
    assert message in error


@pytest.mark.parametrize("key, value, message", [
    ("first.wn", 0.415, "first.wn: 0.415 um is below the least of 0.42 um"),
    ("first", [0.42, 0.84], "first: must map wn and wp"),
    ("stages", 0, "stages: must be a whole number of at least 1"),
    ("load", {"rated_ff": -30}, "load.rated_ff: -30 is not a capacitance"),
    ("load", {"rated_ff": "30"}, "load.rated_ff: '30' is not a capacitance"),
    ("load", {"cell": "column_16"}, "load: must be {rated_ff: number} or {cell: name, net: name}"),
    ("load", {"rated_ff": 30, "cell": "column_16"}, "load: must be"),
    ("load", {"cell": "column_16", "net": 7}, "load: cell and net must be names"),
])
def test_garbled_key_fails(sandbox, capsys, key, value, message):
    edit(sandbox, "chain_n2_rbl", key, value)
    status, error, written = refused(sandbox, "chain_n2_rbl", capsys)
    assert (status, written) == (2, False)
    assert message in error


def test_missing_column_extraction_fails(sandbox, capsys):
    status, error, written = refused(sandbox, "chain_n2_wbl", capsys)
    assert (status, written) == (2, False)
    assert "column_16.spice: no such extracted netlist; run signoff extract signoff/sram.toml column_16" in error


@pytest.mark.parametrize("name, cell", [("chain_n2_wbl", "column_16"), ("chain_n2_rbl", "chain_n2_rbl")])
def test_garbled_extraction_fails(sandbox, capsys, name, cell):
    extracted_file(sandbox, cell, b"\x00\x9f garbled")
    status, error, written = refused(sandbox, name, capsys)
    assert (status, written) == (2, False)
    assert f"{cell}.spice: not a text netlist" in error


# ---------------------------------------------------------------------------
# Layout against netlist
# ---------------------------------------------------------------------------


def drawn_devices(cell):
    """Sorted (type, w, l) of every channel, pfet where it lies in the n-well."""
    well = region(cell, "nwell")
    found = []
    for box in channels(cell):
        inside = not (well & db.Region(box.to_itype(cell.layout().dbu))).is_empty()
        found.append(("pfet" if inside else "nfet", round(box.height(), 3), round(box.width(), 3)))
    return sorted(found)


@pytest.mark.parametrize("name", SAMPLES)
def test_typed_netlist_matches_the_layout(built, repo, name):
    text = typed(name, repo)
    devices = netlist_devices(text, name)
    assert sorted((kind, w, l) for *_, kind, w, l in devices) == drawn_devices(
        open_gds(built / "gds" / f"{name}.gds"))


@pytest.mark.parametrize("name", SAMPLES)
def test_typed_netlist_names_stages(repo, name):
    text = typed(name, repo)
    (head,) = [line.split() for line in text.splitlines() if line.startswith(".subckt")]
    assert head[1:] == [name, "IN", "OUT", "VDD", "VSS"]
    nets = {instance.split("_")[0]: (drain, gate, source, body)
            for instance, drain, gate, source, body, *_ in netlist_devices(text, name)}
    assert nets == {"XN1": ("OUT1", "IN", "VSS", "VSS"), "XP1": ("OUT1", "IN", "VDD", "VDD"),
                    "XN2": ("OUT", "OUT1", "VSS", "VSS"), "XP2": ("OUT", "OUT1", "VDD", "VDD")}


@pytest.mark.parametrize("name", SAMPLES + [f"{name}_x" for name in SAMPLES])
def test_pins_on_the_grid(built, repo, tmp_path, name):
    spice = tmp_path / f"{name}.spice"
    spice.write_text(typed(name, repo))
    assert pins.judge(name, built / "gds" / f"{name}.gds", spice).startswith(f"PASS pins {name}:")


@pytest.mark.parametrize("name", SAMPLES)
def test_build_has_settled(repo, name):
    """make all sizes each chain on the wiring of its first layout. Sized
    again on its own last extraction, no width moves by 1 %."""
    kept = repo / "build" / "spice" / f"{name}.spice"
    assert kept.is_file(), f"{kept} is missing: make all writes it"
    assert (repo / "build" / "extracted" / f"{name}.spice").is_file(), "make all extracts the chains"
    built = netlist_devices(kept.read_text(), name)
    again = netlist_devices(chain.netlist(description.load(repo / "cells" / f"{name}.yaml"), repo), name)
    assert [device[:6] for device in again] == [device[:6] for device in built]
    for old, new in zip(built, again):
        assert new[6] == pytest.approx(old[6], rel=0.01), old[0]


# ---------------------------------------------------------------------------
# Rails against the widest stage
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("widths", [[(0.42, 0.84), (3.0, 6.0)], [(3.0, 6.0), (0.42, 0.84)]])
def test_rails_clear_the_widest_stage_in_either_order(monkeypatch, widths):
    stages = [chain.split(number, nfet, pfet) for number, (nfet, pfet) in enumerate(widths, start=1)]
    made = chain.Design("order", 0.0, 30.0, "rated", 1.6, 4.0, stages)
    monkeypatch.setattr(chain, "design", lambda entry, root: made)
    canvas = chain.cell({"cell": "order"})
    diff, tap = canvas.region("diff"), canvas.region("tap")
    assert diff.separation_check(tap, round(0.27 / canvas.layout.dbu)).is_empty()
    assert (canvas.region("nsdm") & canvas.region("psdm")).is_empty()
    assert (canvas.region("poly") & diff).merged().count() == 2 * sum(stage.fingers for stage in stages)


# ---------------------------------------------------------------------------
# Input inverter and renamed pins
# ---------------------------------------------------------------------------


def test_input_inverter_leads_netlist_and_layout(monkeypatch):
    stages = [chain.split(1, 0.42, 0.84), chain.split(2, 1.6, 3.2)]
    made = chain.Design("lead", 1.0, 20.0, "rated", 1.6, 3.6, stages, chain.split(0, 0.5, 1.0))
    monkeypatch.setattr(chain, "design", lambda entry, root: made)
    entry = {"cell": "lead", "pins": {"IN": "DIN", "OUT": "WBL"}}

    text = chain.netlist(entry, None)
    assert ".subckt lead DIN WBL VDD VSS" in text.splitlines()
    nets = {instance.split("_")[0]: (drain, gate) for instance, drain, gate, *_ in netlist_devices(text, "lead")}
    assert nets == {"XN0": ("OUT0", "DIN"), "XP0": ("OUT0", "DIN"), "XN1": ("OUT1", "OUT0"),
                    "XP1": ("OUT1", "OUT0"), "XN2": ("WBL", "OUT1"), "XP2": ("WBL", "OUT1")}

    canvas = chain.cell(entry)
    poly, diff = canvas.region("poly"), canvas.region("diff")
    assert (poly & diff).merged().count() == 2 * (1 + sum(stage.fingers for stage in stages))
    assert sorted(canvas.pins) == ["DIN", "VDD", "VSS", "WBL"]


def test_chain_without_pins_keeps_its_ports():
    assert chain.ports({"cell": "plain"}) == ["IN", "OUT", "VDD", "VSS"]
    assert chain.ports({"cell": "driver", "pins": {"IN": "DIN"}}) == ["DIN", "OUT", "VDD", "VSS"]


@pytest.mark.parametrize("pins, message", [
    ({"IN": "VDD"}, "the ports VDD, OUT, VDD, VSS must differ"),
    ({"IN": "din", "OUT": "DIN"}, "the ports din, DIN, VDD, VSS must differ"),
    ({"OUT": "OUT2"}, "OUT2 is the name of a net between stages"),
    ({"IN": ""}, "'' is not a port name"),
    ({"EN": "E"}, "unknown key EN"),
    ("DIN", "must map IN and OUT to port names")])
def test_bad_pins_fail(pins, message):
    with pytest.raises(DescriptionError, match=re.escape(message)):
        chain.names({"cell": "driver", "pins": pins})

# ---------------------------------------------------------------------------
# test_netlists.py  typed netlists and a user's own folder
# ---------------------------------------------------------------------------

import shutil

import pytest
import yaml

from support import labels, mos_devices, open_gds, pin_order
from wicklay.__main__ import main
from wicklay.generators import typed

USER = ["user_pfet", "user_ring", "user_pair", "user_strap", "user_ring_y"]
MODELS = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}

# Hand-drawn samples and the description key that sizes their devices
SAMPLES = {"mos_nfet": "device", "mos_pfet": "device", "pair_nfet": "device",
           "ring_nfet": "device", "ring_pfet": "device", "strap_ptap": "decap"}


def read_netlist(text, name):
    """(ports, [(instance, nets, model, w, l)]) of .subckt NAME, read from the text alone."""
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            if inside:
                ports = words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            values = dict(word.split("=") for word in words if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            if not words[0].upper().startswith("X") or len(nets) < 2:
                raise ValueError(f"unread line {line!r}")
            if not values:
                devices.append((words[0], nets[:-1], nets[-1], None, None))
            elif set(values) == {"w", "l"} and len(nets) == 5:
                devices.append((words[0], nets[:4], nets[4], float(values["w"]), float(values["l"])))
            else:
                raise ValueError(f"unread line {line!r}")
    if ports is None:
        raise ValueError(f"no .subckt {name}")
    return ports, devices


def user_folder(tmp_path, cases, names=USER):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in names:
        shutil.copy(cases / "user" / "cells" / f"{name}.yaml", folder)
    return tmp_path


def built_and_typed(root, names=USER):
    assert main(["--root", str(root), "build", *names]) == 0
    assert main(["--root", str(root), "netlist", *names]) == 0
    return {name: (root / "build" / "spice" / f"{name}.spice").read_text() for name in names}


def described(root, name):
    return yaml.safe_load((root / "cells" / f"{name}.yaml").read_text())

# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------


def test_reader_takes_ports_and_devices():
    text = ".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    assert read_netlist(text, "a") == (["D", "G", "S", "B"], [("X0", ["D", "G", "S", "B"],
                                                               "sky130_fd_pr__nfet_01v8", 1.0, 0.15)])


@pytest.mark.parametrize("text", [
    ".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1\n.ends\n",
    ".subckt a D G S B\nM0 D G S B nfet w=1 l=0.15\n.ends\n",
    ".subckt a D G S B\nX0 D G S sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    ".subckt b D G S B\n.ends\n",
    "\xff garbled",
])
def test_reader_refuses_garbled(text):
    with pytest.raises(ValueError):
        read_netlist(text, "a")

# ---------------------------------------------------------------------------
# Typed netlists of described cells
# ---------------------------------------------------------------------------


def test_pair_sharing_its_drain(tmp_path, cases):
    root = user_folder(tmp_path, cases)
    ports, devices = read_netlist(built_and_typed(root)["user_pair"], "user_pair")
    size = described(root, "user_pair")["device"]
    assert ports == ["SA", "GA", "SB", "GB", "D", "B"]
    assert len(devices) == 2 * size["fingers"]
    for _, nets, model, w, l in devices:
        assert (MODELS[model], w, l) == (size["type"], size["w"], size["l"])
        assert nets[0] == "D" and nets[3] == "B"
    assert sorted((nets[1], nets[2]) for _, nets, *_ in devices) == [("GA", "SA"), ("GB", "SB")]


def test_ring_around_its_device(tmp_path, cases):
    root = user_folder(tmp_path, cases)
    ports, devices = read_netlist(built_and_typed(root)["user_ring"], "user_ring")
    size = described(root, "user_ring")["device"]
    assert ports == ["D", "G", "S", "B"]
    assert len(devices) == size["fingers"]
    assert {(tuple(nets), MODELS[model], w, l) for _, nets, model, w, l in devices} == {
        (("D", "G", "S", "B"), size["type"], size["w"], size["l"])}


def test_strap_decap_on_its_supply(tmp_path, cases):
    root = user_folder(tmp_path, cases)
    ports, devices = read_netlist(built_and_typed(root)["user_strap"], "user_strap")
    size = described(root, "user_strap")["decap"]
    assert ports == ["VDD", "VSS"]
    assert len(devices) == size["fingers"]
    assert {(tuple(nets), MODELS[model], w, l) for _, nets, model, w, l in devices} == {
        (("VSS", "VDD", "VSS", "VSS"), "nfet", size["w"], size["l"])}


def test_mirror_in_y_names_each_copy(tmp_path, cases):
    texts = built_and_typed(user_folder(tmp_path, cases))
    ports, devices = read_netlist(texts["user_ring_y"], "user_ring_y")
    assert ports == ["D0", "G0", "S0", "B", "D1", "G1", "S1"]
    assert devices == [("X0", ["D0", "G0", "S0", "B"], "user_ring", None, None),
                       ("X1", ["D1", "G1", "S1", "B"], "user_ring", None, None)]


def test_typed_ports_are_the_pin_labels(tmp_path, cases):
    root = user_folder(tmp_path, cases)
    for name, text in built_and_typed(root).items():
        ports, _ = read_netlist(text, name)
        cell = open_gds(root / "build" / "gds" / f"{name}.gds")
        assert sorted(labels(cell)) == sorted(ports), name


@pytest.mark.parametrize("name", sorted(SAMPLES))
def test_typed_sample_agrees_with_its_schematic(repo, name):
    """A second method for the typed netlists: the hand-drawn samples."""
    drawn = (repo / "xschem" / f"{name}.sch").read_text()
    ports, devices = read_netlist(typed(name, repo), name)
    assert ports == pin_order(drawn)
    fingers = sum(nf * mult for _, _, _, nf, mult in mos_devices(drawn).values())
    assert len(devices) == fingers
    sizes = {(model.removeprefix("sky130_fd_pr__"), l, w) for _, _, model, w, l in devices}
    assert sizes == {(model, l, w) for model, l, w, _, _ in mos_devices(drawn).values()}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------


def test_own_folder_gets_views_and_passes_its_checks(tmp_path, cases, capsys):
    root = user_folder(tmp_path, cases, ["user_pfet", "user_ring"])
    texts = built_and_typed(root, ["user_pfet", "user_ring"])
    assert "sky130_fd_pr__pfet_01v8 w=0.84 l=0.18" in texts["user_pfet"]
    capsys.readouterr()
    assert main(["--root", str(root), "check", "pins", "taps", "rings"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[:3] for line in lines] == [
        ["PASS", "pins", "user_pfet:"], ["PASS", "pins", "user_ring:"],
        ["PASS", "taps", "user_pfet:"], ["PASS", "taps", "user_ring:"],
        ["SKIP", "rings", "user_pfet:"], ["PASS", "rings", "user_ring:"]]


def test_bare_check_without_limits_fails_on_one_line(tmp_path, cases, capsys):
    root = user_folder(tmp_path, cases, ["user_pfet"])
    built_and_typed(root, ["user_pfet"])
    capsys.readouterr()
    assert main(["--root", str(root), "check"]) == 1
    failing = [line for line in capsys.readouterr().out.splitlines() if line.startswith("FAIL")]
    assert len(failing) == 1
    assert str(root / "signoff" / "sram.limits.toml") in failing[0]
    assert "outline check needs it" in failing[0]


def test_hand_drawn_cell_is_not_typed(repo, tmp_path, capsys):
    assert main(["--root", str(repo), "--out", str(tmp_path), "netlist", "mos_nfet"]) == 2
    assert "hand-drawn in" in capsys.readouterr().err
    assert not (tmp_path / "spice").exists()


def test_bitcell_without_schematic_is_refused(sandbox, capsys):
    assert main(["--root", str(sandbox), "netlist", "bitcell_asym6t"]) == 2
    assert "a bitcell cell has no typed netlist" in capsys.readouterr().err
    assert not (sandbox / "build" / "spice" / "bitcell_asym6t.spice").exists()


def test_refused_netlist_removes_the_old_one(tmp_path, cases):
    root = user_folder(tmp_path, cases, ["user_pfet"])
    old = built_and_typed(root, ["user_pfet"])
    assert old
    path = root / "cells" / "user_pfet.yaml"
    path.write_text(path.read_text().replace("w: 0.84", "w: 0.40"))
    assert main(["--root", str(root), "netlist", "user_pfet"]) == 2
    assert not (root / "build" / "spice" / "user_pfet.spice").exists()

# ---------------------------------------------------------------------------
# Refused descriptions
# ---------------------------------------------------------------------------

REFUSED = {
    "refused_generator": "refused_generator: unknown generator 'nokit'",
    "refused_type":      "refused_type.device.type: unknown device type 'nokit_fet'",
    "refused_narrow":    "refused_narrow.device.w: 0.415 um is below the least of 0.42 um",
    "refused_short":     "refused_short.device.l: 0.145 um is below the least of 0.15 um",
    "refused_no_width":  "refused_no_width.device: missing w",
    "refused_fingers":   "refused_fingers.device.fingers: must be a whole number of at least 1, found -2",
    "refused_inner":     "refused_inner.ring.inner: 2 x 1.585 um is smaller than its device, 1.36 x 1.59 um",
    "refused_no_tap":    "refused_no_tap.device.tap: a block holds its own body tap",
    "refused_mirror_body":  "refused_mirror_body.common: must be [B]",
    "refused_mirror_gate":  "refused_mirror_gate.common: must be [B]",
    "refused_mirror_strap": "refused_mirror_strap.axis: the supplies of a strap",
    "refused_mirror_twice": "refused_mirror_twice.sample: a mirror places a primitive sample",
}


@pytest.mark.parametrize("name", sorted(REFUSED))
@pytest.mark.parametrize("command", ["build", "netlist"])
def test_refused_with_the_key_and_nothing_written(tmp_path, cases, capsys, name, command):
    user_folder(tmp_path, cases)
    shutil.copy(cases / "refused" / f"{name}.yaml", tmp_path / "cells")
    assert main(["--root", str(tmp_path), command, name]) == 2
    error = capsys.readouterr().err
    assert error.startswith("error: ") and REFUSED[name] in error
    written = [path for path in (tmp_path / "build").rglob("*") if path.is_file()] if (tmp_path / "build").exists() else []
    assert written == []


@pytest.mark.parametrize("inner, builds", [
    ("[1.36, 1.59]", True), ("[1.355, 1.59]", False), ("[1.36, 1.585]", False)])
def test_ring_inner_against_its_device(tmp_path, cases, inner, builds):
    (tmp_path / "cells").mkdir()
    text = (cases / "refused" / "refused_inner.yaml").read_text()
    (tmp_path / "cells" / "refused_inner.yaml").write_text(text.replace("[2.00, 1.585]", inner))
    assert main(["--root", str(tmp_path), "build", "refused_inner"]) == (0 if builds else 2)


def test_refused_cell_does_not_stop_the_others(tmp_path, cases, capsys):
    root = user_folder(tmp_path, cases, ["user_pfet"])
    shutil.copy(cases / "refused" / "refused_narrow.yaml", root / "cells")
    assert main(["--root", str(root), "build", "--all"]) == 2
    streams = capsys.readouterr()
    assert "refused_narrow.device.w" in streams.err and "built user_pfet" in streams.out
    assert (root / "build" / "gds" / "user_pfet.gds").exists()
    assert not (root / "build" / "gds" / "refused_narrow.gds").exists()

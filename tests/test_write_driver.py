# ---------------------------------------------------------------------------
# test_write_driver.py  write driver cell, its bench and its post script
# ---------------------------------------------------------------------------

import re

import numpy as np
import pytest

from simulate import REPO, models, ngspice, post
from support import edit, open_gds
from test_chain import drawn_devices, netlist_devices
from wicklay import description
from wicklay.__main__ import main
from wicklay.checks import chain as chain_check
from wicklay.checks import pins
from wicklay.generators import typed
from wicklay.measure import write_driver
from wicklay.measure.__main__ import main as measure
from wicklay.measure.wrdata import MeasureError
from wicklay.primitives import chain

NAME = "write_driver"
VDD = 1.8
STEP = 0.005

# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------
# The bench's timing: DIN up at 1 ns and down at 8.5 ns, word-line pulses
# from 2.05 and 9.55 ns for 5 ns, edges of 50 ps. WBL follows DIN after
# 50 ps on a straight ramp, and Q less QB swings across 0 in 0.1 ns.

DIN_UP, DIN_DOWN = 1.0, 8.5
PULSES = ((2.05, 7.05), (9.55, 14.55))
EDGE = 0.05
STOP = 16.0


def ramp(start, length, low, high):
    return [(start, low), (start + length, high)]


def wave(time, points):
    xs, ys = zip(*points)
    return np.interp(time, xs, ys)


def synthetic(rise=0.3, fall=0.2, writes=(0.4, 0.25), high=VDD, low=0.0, ends=(None, None), step=STEP):
    """Columns of a run. writes are the times of the writes of QB = 1 and of
    QB = 0 from the word line at half VDD; ends sets Q less QB after each."""
    time = np.arange(0, STOP + step / 2, step)
    din = wave(time, [(0, 0), *ramp(DIN_UP, EDGE, 0, VDD), *ramp(DIN_DOWN, EDGE, VDD, 0)])

    # A straight ramp spans its 10 % to 90 % time over 0.8
    falling = fall / 0.8
    rising = rise / 0.8
    wbl = wave(time, [(0, VDD), *ramp(DIN_UP + EDGE, falling, VDD, low),
                      *ramp(DIN_DOWN + EDGE, rising, low, high)])

    wwl = wave(time, [(0, 0), *ramp(PULSES[0][0], EDGE, 0, VDD), *ramp(PULSES[0][1], EDGE, VDD, 0),
                      *ramp(PULSES[1][0], EDGE, 0, VDD), *ramp(PULSES[1][1], EDGE, VDD, 0)])

    # Q less QB, held at each end value until the next flip starts
    flips = [on + EDGE / 2 + taken for (on, _), taken in zip(PULSES, writes)]
    points = [(0, VDD)]
    for index, ((_, off), flip, sign, end) in enumerate(zip(PULSES, flips, (-1, 1), ends)):
        points += [(flip - 0.05, -sign * VDD), (flip + 0.05, sign * VDD)]
        if end is not None:
            held = flips[index + 1] - 0.06 if index + 1 < len(flips) else STOP
            points += [(off + EDGE + 0.1, sign * VDD), (off + EDGE + 0.2, end), (held, end)]
    difference = wave(time, points)
    q, qb = VDD / 2 + difference / 2, VDD / 2 - difference / 2
    return {"time": time * 1e-9, "vdd": np.full_like(time, VDD), "din": din, "wbl": wbl, "wwl": wwl,
            "q": q, "qb": qb}


def table(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.10e",
               header="  ".join(names), comments=" ")
    return path


def figures(tmp_path, **options):
    return write_driver.figures(table(tmp_path / "run.txt", synthetic(**options)))

# ---------------------------------------------------------------------------
# Edges and levels
# ---------------------------------------------------------------------------


def test_run_gives_its_edges_levels_and_writes(tmp_path):
    found = figures(tmp_path)
    assert found["wbl_rise_ns"] == pytest.approx(0.3, abs=1e-6)
    assert found["wbl_fall_ns"] == pytest.approx(0.2, abs=1e-6)
    assert found["wbl_high_v"] == pytest.approx(VDD, abs=1e-9)
    assert found["wbl_low_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["write_qb1_ns"] == pytest.approx(0.4, abs=1e-6)
    assert found["write_qb0_ns"] == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(0.3, 0.2), (0.2, 0.3)])
def test_edge_is_the_slower_in_either_order(tmp_path, rise, fall):
    assert figures(tmp_path, rise=rise, fall=fall)["wbl_edge_ns"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("writes", [(0.4, 0.25), (0.25, 0.4)])
def test_write_is_the_slower_in_either_order(tmp_path, writes):
    assert figures(tmp_path, writes=writes)["write_ns"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("share, timed", [(0.899, False), (0.901, True)])
def test_rise_short_of_ninety_percent(tmp_path, share, timed):
    if timed:
        assert figures(tmp_path, high=share * VDD)["wbl_high_v"] == pytest.approx(share * VDD)
    else:
        with pytest.raises(MeasureError, match="WBL does not rise past 90% of VDD"):
            figures(tmp_path, high=share * VDD)


@pytest.mark.parametrize("share, timed", [(0.101, False), (0.099, True)])
def test_fall_short_of_ten_percent(tmp_path, share, timed):
    if timed:
        assert figures(tmp_path, low=share * VDD)["wbl_low_v"] == pytest.approx(share * VDD)
    else:
        with pytest.raises(MeasureError, match="WBL does not fall past 10% of VDD"):
            figures(tmp_path, low=share * VDD)


def dipped(length):
    """WBL 0.2 V low for a share of the last ns of the write that holds it high."""
    columns = synthetic()
    time = columns["time"] * 1e9
    off = PULSES[1][1] + EDGE / 2
    columns["wbl"] = np.where((time > off - 0.5 - length) & (time < off - 0.5), VDD - 0.2, columns["wbl"])
    return columns


@pytest.mark.parametrize("length, held", [(0.09, VDD), (0.11, VDD - 0.2)])
def test_high_level_is_held_for_ninety_percent(tmp_path, length, held):
    found = write_driver.figures(table(tmp_path / "run.txt", dipped(length)))
    assert found["wbl_high_v"] == pytest.approx(held, abs=0.01)


def test_edge_from_off_the_rail_fails(tmp_path):
    columns = synthetic()
    time = columns["time"] * 1e9
    columns["wbl"] = np.where(time < DIN_UP + EDGE, 0.85 * VDD, columns["wbl"])
    with pytest.raises(MeasureError, match="so its fall does not start from the rail"):
        write_driver.figures(table(tmp_path / "run.txt", columns))

# ---------------------------------------------------------------------------
# Writes
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("end, landed", [(0.001, True), (-0.001, False)])
def test_write_of_zero_must_end_on_its_value(tmp_path, capsys, end, landed):
    found = figures(tmp_path, ends=(None, end))
    assert ("write_ns" in found) == landed
    assert ("write_qb0_ns" in found) == landed
    assert "write_qb1_ns" in found
    if not landed:
        assert "write of QB = 0 failed: QB is not at 0 at 16 ns" in capsys.readouterr().err


@pytest.mark.parametrize("end, landed", [(-0.001, True), (0.001, False)])
def test_write_of_one_must_end_on_its_value(tmp_path, capsys, end, landed):
    found = figures(tmp_path, ends=(end, None))
    assert ("write_ns" in found) == landed
    if not landed:
        assert "write of QB = 1 failed: QB is not at 1 at 9.575 ns" in capsys.readouterr().err


def test_write_that_never_flips(tmp_path, capsys):
    columns = synthetic()
    columns["q"], columns["qb"] = np.full_like(columns["q"], VDD), np.zeros_like(columns["qb"])
    found = write_driver.figures(table(tmp_path / "run.txt", columns))
    assert "write_ns" not in found
    assert "write of QB = 1 failed: QB does not reach 1 while WWL is on" in capsys.readouterr().err
    assert found["wbl_edge_ns"] == pytest.approx(0.3, abs=1e-6)


def test_two_writes_of_one_value_fail(tmp_path):
    columns = synthetic()
    time = columns["time"] * 1e9
    columns["wwl"] = wave(time, [(0, 0), *ramp(2.05, EDGE, 0, VDD), *ramp(3.05, EDGE, VDD, 0),
                                 *ramp(4.05, EDGE, 0, VDD), *ramp(5.05, EDGE, VDD, 0)])
    with pytest.raises(MeasureError, match="two word-line pulses write QB = 1"):
        write_driver.figures(table(tmp_path / "run.txt", columns))


def test_word_line_that_never_falls(tmp_path):
    columns = synthetic()
    time = columns["time"] * 1e9
    columns["wwl"] = np.where(time > PULSES[1][0] + EDGE, VDD, columns["wwl"])
    with pytest.raises(MeasureError, match="WWL rises at 9.575 ns and never falls"):
        write_driver.figures(table(tmp_path / "run.txt", columns))

# ---------------------------------------------------------------------------
# Tables that cannot be judged
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("step, fails", [(0.0101, True), (0.0099, False)])
def test_step_wider_than_the_gap(tmp_path, step, fails):
    if fails:
        with pytest.raises(MeasureError, match="wider than 0.01 ns"):
            figures(tmp_path, step=step)
    else:
        assert "wbl_edge_ns" in figures(tmp_path, step=step)


@pytest.mark.parametrize("case, message", [
    ("write_driver_garbled.txt", "'1.80000z0000e+00' among the values"),
    ("write_driver_no_wbl.txt", "no column wbl"),
    ("write_driver_gone.txt", "no such file")])
def test_bad_table_fails(cases, case, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        write_driver.figures(cases / case)


def test_command_prints_figures_and_fails_on_a_bad_table(tmp_path, cases, capsys, monkeypatch):
    table(tmp_path / "run.txt", synthetic())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure(["write_driver", "run.txt"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "wbl_edge_ns = 0.3" in printed
    assert "write_ns = 0.4" in printed
    monkeypatch.setenv("SIGNOFF_DIR", str(cases))
    assert measure(["write_driver", "write_driver_no_wbl.txt"]) == 1

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------


def test_typed_netlist_inverts_din_three_times(repo):
    text = typed(NAME, repo)
    (head,) = [line.split() for line in text.splitlines() if line.startswith(".subckt")]
    assert head[1:] == [NAME, "DIN", "WBL", "VDD", "VSS"]
    nets = {instance.split("_")[0]: (drain, gate) for instance, drain, gate, *_ in netlist_devices(text, NAME)}
    assert nets == {"XN0": ("OUT0", "DIN"), "XP0": ("OUT0", "DIN"), "XN1": ("OUT1", "OUT0"),
                    "XP1": ("OUT1", "OUT0"), "XN2": ("WBL", "OUT1"), "XP2": ("WBL", "OUT1")}


def test_input_inverter_and_stage_one_are_described(repo):
    widths = {}
    for instance, *_, kind, width, length in netlist_devices(typed(NAME, repo), NAME):
        key = (instance.split("_")[0][2:], kind)
        widths[key] = widths.get(key, 0) + width
        assert length == 0.15
    assert widths[("0", "nfet")] == widths[("1", "nfet")] == 0.42
    assert widths[("0", "pfet")] == widths[("1", "pfet")] == 0.84


def test_typed_netlist_matches_the_layout(built, repo):
    devices = netlist_devices(typed(NAME, repo), NAME)
    assert sorted((kind, w, l) for *_, kind, w, l in devices) == drawn_devices(
        open_gds(built / "gds" / f"{NAME}.gds"))


def test_pins_on_the_grid(built, repo, tmp_path):
    spice = tmp_path / f"{NAME}.spice"
    spice.write_text(typed(NAME, repo))
    assert pins.judge(NAME, built / "gds" / f"{NAME}.gds", spice).startswith(f"PASS pins {NAME}: 4 met2 pin")


def test_lef_gives_wbl_as_an_output(built):
    text = (built / "lef" / f"{NAME}.lef").read_text()
    directions = dict(re.findall(r"PIN (\w+)\n    DIRECTION (\w+) ;", text))
    assert directions == {"DIN": "INPUT", "WBL": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


def test_build_has_settled(repo):
    kept = repo / "build" / "spice" / f"{NAME}.spice"
    assert kept.is_file(), f"{kept} is missing: make all writes it"
    built = netlist_devices(kept.read_text(), NAME)
    again = netlist_devices(chain.netlist(description.load(repo / "cells" / f"{NAME}.yaml"), repo), NAME)
    assert [device[:6] for device in again] == [device[:6] for device in built]
    for old, new in zip(built, again):
        assert new[6] == pytest.approx(old[6], rel=0.01), old[0]


def test_chain_check_judges_the_driver(repo):
    (line,) = [line for line in chain_check.run(repo, repo / "build") if line.split(":")[0].endswith(NAME)]
    assert line.startswith(f"PASS chain {NAME}: ")
    assert "N 2, after an input inverter" in line


@pytest.mark.parametrize("key, value, message", [
    ("input.wn", 0.415, "input.wn: 0.415 um is below the least of 0.42 um"),
    ("input", [0.42, 0.84], "input: must map wn and wp"),
    ("pins.IN", "VSS", "the ports VSS, WBL, VDD, VSS must differ"),
    ("pins.OUT", "out1", "pins.OUT: out1 is the name of a net between stages"),
    ("pins.IN", "7in", "pins.IN: '7in' is not a port name"),
    ("pins", ["DIN", "WBL"], "pins: must map IN and OUT to port names"),
])
def test_bad_description_writes_no_gds(sandbox, capsys, key, value, message):
    edit(sandbox, NAME, key, value)
    status = main(["--root", str(sandbox), "build", NAME])
    assert status == 2
    assert message in capsys.readouterr().err
    assert not (sandbox / "build" / "gds" / f"{NAME}.gds").exists()

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

BENCH = REPO / "benches" / "write_driver.sp"


def sources(text):
    """{source: [(time ns, level)]} of the deck's pwl sources, {vdd} as 1."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(v\w+)\s+\w+\s+0\s+pwl\((.*)\)", line)
        if match:
            words = match[2].replace("{vdd}", "1").split()
            found[match[1]] = [(float(words[index].rstrip("n") or 0), float(words[index + 1]))
                               for index in range(0, len(words), 2)]
    return found


def rising(points):
    return [round(time, 3) for (time, level), (_, before) in zip(points[1:], points) if level > before]


def falling(points):
    return [round(time, 3) for (time, level), (_, before) in zip(points[1:], points) if level < before]


def test_deck_keeps_the_pattern_timing():
    found = sources(BENCH.read_text())
    assert rising(found["vword"]) == [2.05, 9.55] and falling(found["vword"]) == [7.05, 14.55]
    assert rising(found["vwe"]) == [1.05, 8.55] and falling(found["vwe"]) == [8.05, 15.55]
    assert rising(found["vbst"]) == [4.55, 12.05] and falling(found["vbst"]) == [6.85, 14.35]
    assert rising(found["vdin"]) == [1.05] and falling(found["vdin"]) == [8.55]


def test_deck_names_the_driver_column_and_assist():
    listed = {path.stem for path in (REPO / "cells").glob("*.yaml")}
    used = set()
    for line in BENCH.read_text().splitlines():
        if line.startswith(("x", "+")):
            words = [word for word in line.split() if "=" not in word]
            used.add(words[-1])
    assert used & listed == {NAME, "column_16", "write_assist"}


@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    """The bench on the schematic netlists at tt, with its post script."""
    folder = tmp_path_factory.mktemp("write_driver")
    spice = REPO / "build" / "spice"
    includes = [spice / f"{name}.spice" for name in ("bitcell_asym6t", "strap_bitcell", "column_16",
                                                     "write_assist", NAME)]
    for path in includes:
        assert path.is_file(), f"{path} is missing: make all writes it"
    title, _, body = BENCH.read_text().partition("\n")
    text = "\n".join([title, models("tt"), *(f".include {path}" for path in includes), f".param vdd={VDD}", body])
    ngspice(text, folder, "write_driver.sp")
    return post("write_driver", "write_driver.txt", folder)


def test_schematic_bench_writes_both_values(schematic_run):
    assert schematic_run["write_ns"] == max(schematic_run["write_qb1_ns"], schematic_run["write_qb0_ns"])
    assert 0.05 < schematic_run["write_ns"] < 5.0


def test_schematic_bench_edges_by_hand(schematic_run):
    """2.2 R C of the last stage, with R the mean of V/I of its nfets
    (1.35 kOhm) or pfets (1.97 kOhm) over the 10 % to 90 % swing and C the
    23.5 fF that the chain is sized for, gives 70 ps and 102 ps. The
    schematic lacks the wiring, and a factor of 1.5 either way is allowed."""
    assert 0.070 / 1.5 < schematic_run["wbl_fall_ns"] < 0.070 * 1.5
    assert 0.102 / 1.5 < schematic_run["wbl_rise_ns"] < 0.102 * 1.5
    assert schematic_run["wbl_high_v"] == pytest.approx(VDD, abs=0.005)
    assert schematic_run["wbl_low_v"] == pytest.approx(0.0, abs=0.005)

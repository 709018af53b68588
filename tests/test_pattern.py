# ---------------------------------------------------------------------------
# test_pattern.py  pattern benches, their judge and the planted word line
# ---------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from simulate import REPO, models, ngspice
from wicklay.__main__ import main as wicklay_main
from wicklay.measure import pattern
from wicklay.measure.__main__ import main as post_main
from wicklay.measure.wrdata import MeasureError, only

VDD  = 1.8
STEP = 0.25
HELD = 3

# ---------------------------------------------------------------------------
# Ideal tables
# ---------------------------------------------------------------------------


def ideal(data=pattern.DATA, held=None):
    """Columns of a run in which every write and read does what it should.

    Lines switch a quarter of a nanosecond after their edges, cells a quarter
    after their word line opens, and RBL falls for a stored 0.
    """
    time = np.arange(0.0, pattern.stop(data) + STEP / 2, STEP)
    columns = {"time": time * pattern.NS, "vdd": np.full_like(time, VDD)}
    for name in ("wwl", "rwl"):
        for word in range(pattern.WORDS):
            columns[f"{name}{word}"] = np.zeros_like(time)
    for index in range(pattern.BITS):
        columns[f"wbl{index}"] = np.zeros_like(time)
        columns[f"rbl{index}"] = np.full_like(time, VDD)

    stored = pattern.preset(data)
    states = {key: np.full_like(time, value) for key, value in stored.items()}
    for cycle in pattern.schedule(data):
        word = cycle.word
        on = (time >= cycle.on + STEP) & (time <= cycle.off)
        if cycle.kind == "write":
            for index in range(pattern.BITS):
                wbl = 1 - pattern.bit(data[word], index)
                columns[f"wbl{index}"][time >= cycle.start + STEP] = wbl * VDD
            if word != held:
                columns[f"wwl{word}"][on] = VDD
                for index in range(pattern.BITS):
                    states[(word, index)][time >= cycle.on + STEP] = pattern.bit(data[word], index)
        else:
            columns[f"rwl{word}"][on] = VDD
            for index in range(pattern.BITS):
                if not states[(word, index)][-1]:
                    columns[f"rbl{index}"][on] = 0.0

    for (word, index), state in states.items():
        columns[f"qb_{word}_{index}"] = state * VDD
        columns[f"q_{word}_{index}"] = (1 - state) * VDD
    return columns


def write_table(columns, path):
    """A wrdata table as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def judged(columns, tmp_path):
    path = write_table(columns, tmp_path / "pattern.txt")
    return pattern.judge(only(path), path=path)


def errors_of(columns, tmp_path):
    return {(error.kind, error.word, error.bit) for error in judged(columns, tmp_path)[0]}


def cycle_of(kind, word):
    return next(cycle for cycle in pattern.schedule() if cycle.kind == kind and cycle.word == word)


def span(columns, start, end):
    time = columns["time"] / pattern.NS
    return (time >= start - 1e-6) & (time <= end + 1e-6)

# ---------------------------------------------------------------------------
# Pattern table
# ---------------------------------------------------------------------------


def test_each_word_mixes_both_values():
    for value in pattern.DATA:
        bits = {pattern.bit(value, index) for index in range(pattern.BITS)}
        assert bits == {0, 1}


def test_each_bit_takes_both_values():
    for index in range(pattern.BITS):
        assert {pattern.bit(value, index) for value in pattern.DATA} == {0, 1}


def test_sixteen_cycles_write_then_read_every_word():
    cycles = pattern.schedule()
    assert len(cycles) == 16
    assert [(cycle.kind, cycle.word) for cycle in cycles[:8]] == [("write", word) for word in range(8)]
    assert [(cycle.kind, cycle.word) for cycle in cycles[8:]] == [("read", word) for word in range(8)]


def test_preset_is_complement_of_write():
    for (word, index), value in pattern.preset().items():
        assert value == 1 - pattern.bit(pattern.DATA[word], index)


def test_write_pulse_is_five_ns():
    cycle = cycle_of("write", 0)
    assert cycle.off - cycle.on == pytest.approx(5.0)

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("name", sorted(pattern.DECKS))
def test_committed_deck_is_generated(name, tmp_path):
    assert pattern.main([str(tmp_path)]) == 0
    assert (REPO / "benches" / name).read_text() == (tmp_path / name).read_text()


def test_no_source_drives_a_line_directly():
    """Pulse sources reach WWL, RWL and WBL only through the bench's drivers."""
    for droop in (False, True):
        for line in pattern.deck(droop).splitlines():
            if line.startswith("v"):
                node = line.split()[1]
                assert not node.startswith(("wwl", "rwl", "wbl", "rbl")) or node.endswith("_in"), line


def test_droop_is_low_through_every_word_line():
    deck = pattern.deck(True)
    source = next(line for line in deck.splitlines() if line.startswith("vdd "))
    assert "{vdd-0.15}" in source
    words = source[source.index("(") + 1:source.index(")")].split()
    delay, rise, fall, width, period = (float(word.rstrip("n")) for word in words[2:])
    for cycle in pattern.schedule():
        offset = cycle.start - pattern.LEAD
        low_from = delay + offset + rise
        low_to = delay + offset + rise + width
        assert low_from <= cycle.on and cycle.off + pattern.EDGE <= low_to
    assert period == pattern.CYCLE


def test_plain_deck_has_steady_supply():
    deck = pattern.deck(False)
    assert "vdd    vdd   0  {vdd}" in deck.splitlines()
    assert "pulse({vdd} {vdd-" not in deck


def test_deck_names_no_listed_cell_but_the_array():
    listed = {path.stem for path in (REPO / "cells").glob("*.yaml")}
    deck = pattern.deck(False)
    used = {[word for word in line.split() if "=" not in word][-1]
            for line in deck.splitlines() if line.startswith("x")}
    assert used & listed == {"array_8x8"}

# ---------------------------------------------------------------------------
# Judge
# ---------------------------------------------------------------------------


def test_ideal_run_has_no_error(tmp_path):
    errors, levels = judged(ideal(), tmp_path)
    assert errors == []
    assert sorted(levels) == list(range(8))


def test_one_wrong_read_bit_of_a_one(tmp_path):
    columns = ideal()
    # word 0 holds 0x55, so bit 0 reads 1; pull it down
    read = cycle_of("read", 0)
    columns["rbl0"][span(columns, read.on + STEP, read.off)] = 0.0
    assert errors_of(columns, tmp_path) == {("wrong_read", 0, 0)}


def test_one_wrong_read_bit_of_a_zero(tmp_path):
    columns = ideal()
    # word 0 bit 1 reads 0; hold RBL up
    read = cycle_of("read", 0)
    columns["rbl1"][span(columns, read.on, read.off)] = VDD
    assert errors_of(columns, tmp_path) == {("wrong_read", 0, 1)}


def test_read_threshold_is_half_the_supply(tmp_path):
    read = cycle_of("read", 0)
    for level, wrong in ((VDD / 2 + 0.001, False), (VDD / 2 - 0.001, True)):
        columns = ideal()
        columns["rbl0"][span(columns, read.on + STEP, read.off)] = level
        assert (("wrong_read", 0, 0) in errors_of(columns, tmp_path)) == wrong


def test_one_unflipped_write(tmp_path):
    columns = ideal()
    # cell 4, 6 keeps its preset: 0x0f has bit 6 at 0, so QB stays 1
    columns["qb_4_6"][:] = VDD
    columns["q_4_6"][:] = 0.0
    read = cycle_of("read", 4)
    columns["rbl6"][span(columns, read.on + STEP, read.off)] = VDD
    assert errors_of(columns, tmp_path) == {("unflipped", 4, 6), ("wrong_read", 4, 6)}


def test_cell_flipped_back_after_its_write_is_a_wrong_read(tmp_path):
    columns = ideal()
    write = cycle_of("write", 2)
    later = span(columns, write.start + pattern.CYCLE + 1, pattern.stop())
    columns["qb_2_0"][later] = 0.0
    columns["q_2_0"][later] = VDD
    read = cycle_of("read", 2)
    columns["rbl0"][span(columns, read.on + STEP, read.off)] = 0.0
    assert errors_of(columns, tmp_path) == {("wrong_read", 2, 0)}


def test_cell_lost_before_its_write_is_disturbed(tmp_path):
    columns = ideal()
    write = cycle_of("write", 7)
    before = span(columns, 0.0, write.on)
    value = pattern.bit(pattern.DATA[7], 3)
    columns["qb_7_3"][before] = value * VDD
    columns["q_7_3"][before] = (1 - value) * VDD
    assert errors_of(columns, tmp_path) == {("disturbed", 7, 3)}


def test_word_line_held_low_counts_that_word(tmp_path):
    found = errors_of(ideal(held=HELD), tmp_path)
    assert found == ({("unflipped", HELD, index) for index in range(8)}
                     | {("wrong_read", HELD, index) for index in range(8)})


def test_run_cut_short_fails(tmp_path):
    columns = ideal()
    keep = columns["time"] < (cycle_of("read", 7).sample - 0.5) * pattern.NS
    with pytest.raises(MeasureError, match="last sample"):
        judged({name: values[keep] for name, values in columns.items()}, tmp_path)


def test_missing_cell_column_fails(tmp_path):
    columns = ideal()
    del columns["q_5_5"]
    with pytest.raises(MeasureError, match="no column q_5_5"):
        judged(columns, tmp_path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        pattern.figures(tmp_path / "pattern.txt")


def test_garbled_table_fails(tmp_path):
    path = write_table(ideal(), tmp_path / "pattern.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        pattern.figures(path)

# ---------------------------------------------------------------------------
# Driver levels
# ---------------------------------------------------------------------------


def drooped(columns, by):
    """The supply lowered through every word line, and the drivers with it."""
    columns["vdd"] = columns["vdd"] - by
    for name in columns:
        if name.startswith(("wwl", "wbl")):
            columns[name] = np.minimum(columns[name], columns["vdd"])
    return columns


def test_levels_follow_drooped_supply(tmp_path):
    _, levels = judged(drooped(ideal(), 0.15), tmp_path)
    assert levels[0]["wwl"] == pytest.approx(1.65)
    assert levels[0]["wbl"] == pytest.approx(1.65)
    assert levels[0]["vdd"] == pytest.approx(1.65)


@pytest.mark.parametrize("line", ["wwl3", "wbl1"])
def test_line_above_drooped_supply_fails(line, tmp_path):
    columns = drooped(ideal(), 0.15)
    write = cycle_of("write", 3)
    columns[line][span(columns, write.on, write.off)] = 1.65 + pattern.SLACK + 0.001
    path = write_table(columns, tmp_path / "pattern.txt")
    with pytest.raises(MeasureError, match=f"{line[:3].upper()} reaches"):
        pattern.figures(path)


def test_line_within_slack_passes(tmp_path):
    columns = drooped(ideal(), 0.15)
    write = cycle_of("write", 3)
    columns["wwl3"][span(columns, write.on, write.off)] = 1.65 + pattern.SLACK - 0.0005
    assert pattern.figures(write_table(columns, tmp_path / "pattern.txt"))["errors"] == 0


@pytest.mark.parametrize("first", [True, False])
def test_highest_wbl_is_reported(first, tmp_path):
    # word 0 holds 0x55: WBL is high on the odd bits, 1 and 7 the outer two
    columns = ideal()
    write = cycle_of("write", 0)
    inside = span(columns, write.on, write.off)
    columns["wbl1" if first else "wbl7"][inside] = VDD - 0.1
    _, levels = judged(columns, tmp_path)
    assert levels[0]["wbl"] == pytest.approx(VDD)


def test_edge_overshoot_is_not_the_level(tmp_path):
    columns = ideal()
    write = cycle_of("write", 0)
    first = np.argmax(columns["time"] >= (write.on + pattern.SETUP) * pattern.NS)
    columns["wwl0"][first] = VDD + 0.02
    _, levels = judged(columns, tmp_path)
    assert levels[0]["wwl"] == pytest.approx(VDD)

# ---------------------------------------------------------------------------
# Post script
# ---------------------------------------------------------------------------


def test_post_prints_counts_and_lists_errors(tmp_path, monkeypatch, capsys):
    write_table(ideal(held=HELD), tmp_path / "pattern.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_main(["pattern", "pattern.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["errors"] == "16"
    assert printed["unflipped"] == "8"
    assert printed["wrong_read"] == "8"
    assert printed["disturbed"] == "0"
    assert float(printed["wwl0_high_v"]) == pytest.approx(VDD)
    listed = (tmp_path / pattern.ERRORS).read_text().splitlines()
    assert f"unflipped word {HELD} bit 0" in listed
    assert len(listed) == 16


def test_post_fails_on_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_main(["pattern", "pattern.txt"]) == 1
    assert "no such file" in capsys.readouterr().err

# ---------------------------------------------------------------------------
# Second method: the array's behavioural Verilog
# ---------------------------------------------------------------------------


def tool(name):
    program = shutil.which(name)
    assert program, f"{name} is not on PATH"
    return program


def verilog_reads(folder, cases, held=None):
    """(word, bit, value) of every read of the Verilog bench."""
    assert wicklay_main(["--root", str(REPO), "--out", str(folder), "verilog", "array_8x8"]) == 0
    simulation = folder / "pattern.vvp"
    defines = [f"-DHELD_WORD={held}"] if held is not None else []
    done = subprocess.run([tool("iverilog"), "-g2005", *defines, "-o", str(simulation),
                           str(folder / "verilog" / "array_8x8.v"), str(cases / "array_8x8_pattern.v")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([tool("vvp"), "-n", str(simulation)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    reads = []
    for line in done.stdout.splitlines():
        if line.startswith("read "):
            _, word, index, value = line.split()
            reads.append((int(word), int(index), value))
    assert len(reads) == 64, done.stdout
    return reads


def test_verilog_reads_the_written_words(tmp_path, cases):
    for word, index, value in verilog_reads(tmp_path, cases):
        assert value == str(pattern.bit(pattern.DATA[word], index)), (word, index)


def test_verilog_with_word_held_low_misreads_that_word(tmp_path, cases):
    wrong = {(word, index) for word, index, value in verilog_reads(tmp_path, cases, HELD)
             if value != str(pattern.bit(pattern.DATA[word], index))}
    assert wrong == {(HELD, index) for index in range(8)}

# ---------------------------------------------------------------------------
# Planted word line on the schematic array
# ---------------------------------------------------------------------------


def patched_deck(folder):
    """benches/pattern.sp with the planted patch applied to a copy."""
    copy = folder / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(REPO / "benches" / "pattern.sp", copy / "benches" / "pattern.sp")
    patch = REPO / "tests" / "faults" / "word_line_held_low.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True, timeout=30)
    assert done.returncode == 0, done.stdout + done.stderr
    text = (copy / "benches" / "pattern.sp").read_text()
    assert text.count("vwwl3 wwl3_in 0 0") == 1
    return text


def schematic_deck(text, corner="tt"):
    """A bench of the array run on the schematic netlists, as signoff runs it on the extracted one."""
    title, _, body = text.partition("\n")
    spice = REPO / "build" / "spice"
    includes = [spice / f"{name}.spice" for name in ("bitcell_asym6t", "strap_bitcell", "array_8x8")]
    for path in includes:
        assert path.is_file(), f"{path} is missing: make all writes it"
    return "\n".join([title, models(corner), *(f".include {path}" for path in includes),
                      f".param vdd={VDD}", body])


@pytest.fixture(scope="module")
def held_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("held")
    ngspice(schematic_deck(patched_deck(folder)), folder, "pattern.sp")
    return folder / "pattern.txt"


def test_held_word_line_counts_exactly_that_word(held_run):
    errors, _ = pattern.judge(only(held_run), path=held_run)
    found = {(error.kind, error.word, error.bit) for error in errors}
    assert found == ({("unflipped", HELD, index) for index in range(8)}
                     | {("wrong_read", HELD, index) for index in range(8)})


def test_held_word_line_levels_at_supply(held_run):
    # a driver hanging on the 1.8 V rail settles at it, by hand
    _, levels = pattern.judge(only(held_run), path=held_run)
    for word, level in levels.items():
        if word != HELD:
            assert level["wwl"] == pytest.approx(VDD, abs=0.002)
        assert level["wbl"] == pytest.approx(VDD, abs=0.002)
    assert levels[HELD]["wwl"] < 0.01


def test_held_word_line_wrong_reads_match_verilog(held_run, tmp_path, cases):
    errors, _ = pattern.judge(only(held_run), path=held_run)
    spice = {(error.word, error.bit) for error in errors if error.kind == "wrong_read"}
    verilog = {(word, index) for word, index, value in verilog_reads(tmp_path, cases, HELD)
               if value != str(pattern.bit(pattern.DATA[word], index))}
    assert spice == verilog

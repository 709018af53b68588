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

VDD    = 1.8
STEP   = pattern.GAP
HELD   = 3
DIP    = 0.2
LIFT   = 0.1
STATIC = 80e-6

# ---------------------------------------------------------------------------
# Ideal tables
# ---------------------------------------------------------------------------


def ideal(data=pattern.DATA, held=None, also=None, reopened=(), step=STEP):
    """Columns of a run in which every write and read does what it should.

    Lines switch a step after their edges, cells a step after their word
    line opens, and RBL falls for a stored 0. The faults of a decoder are
    drawn on request: the write word line of `held` stays low, the write of
    word a also writes word also[a], and the words in `reopened` open their
    write word line while they are read.
    """
    time = np.arange(0.0, pattern.stop(data) + step / 2, step)
    columns = {"time": time * pattern.NS, "vdd": np.full_like(time, VDD)}
    for name, value in (("vddc", VDD), ("vwl", VDD), ("we", 0.0), ("i_assist", 0.0), ("i_rail", 0.0)):
        columns[name] = np.full_like(time, value)
    for name in ("wwl", "rwl"):
        for word in range(pattern.WORDS):
            columns[f"{name}{word}"] = np.zeros_like(time)
    for index in range(pattern.BITS):
        columns[f"wbl{index}"] = np.zeros_like(time)
        columns[f"rbl{index}"] = np.full_like(time, VDD)

    also = also or {}
    states = {key: np.full_like(time, value) for key, value in pattern.preset(data).items()}

    def write(word, din, start):
        for index in range(pattern.BITS):
            states[(word, index)][time >= start] = pattern.bit(din, index)

    cycles = pattern.schedule(data)
    last = [cycle for cycle in cycles if cycle.kind == "write"][-1].word
    for cycle in cycles:
        word = cycle.word
        on = (time >= cycle.on + STEP) & (time <= cycle.off)
        din = data[word] if cycle.kind == "write" else 0xFF ^ data[last]
        for index in range(pattern.BITS):
            columns[f"wbl{index}"][time >= cycle.start + STEP] = (1 - pattern.bit(din, index)) * VDD
        if cycle.kind == "write":
            enabled = (time >= cycle.enable[0] + STEP) & (time <= cycle.enable[1])
            columns["we"][enabled] = VDD
            columns["vddc"][enabled] = VDD - DIP
            columns["i_assist"][enabled] = STATIC
            columns["vwl"][(time >= cycle.boost[0] + STEP) & (time <= cycle.boost[1])] = VDD + LIFT
            if word != held:
                columns[f"wwl{word}"][on] = columns["vwl"][on]
                write(word, din, cycle.on + STEP)
            if word in also:
                write(also[word], din, cycle.on + STEP)
        else:
            columns[f"rwl{word}"][on] = VDD
            # RBL of a 0 stays down until the precharge returns
            discharged = (time >= cycle.on + STEP) & (time <= cycle.off + pattern.RESTORE)
            for index in range(pattern.BITS):
                if not states[(word, index)][np.argmax(on)]:
                    columns[f"rbl{index}"][discharged] = 0.0
            if word in reopened:
                columns[f"wwl{word}"][on] = VDD
                write(word, din, cycle.on + 2 * STEP)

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


def hold(columns, word, index, stored, where):
    """Cell word, index holding QB = stored over the rows in where."""
    columns[f"qb_{word}_{index}"][where] = stored * VDD
    columns[f"q_{word}_{index}"][where] = (1 - stored) * VDD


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


def test_no_two_words_equal_or_complements():
    for first, value in enumerate(pattern.DATA):
        for other in pattern.DATA[first + 1:]:
            assert value != other and value ^ other != 0xFF, (hex(value), hex(other))


@pytest.mark.parametrize("after", [(0, 1), (1, 0)])
def test_each_bit_reads_each_value_right_after_the_other(after):
    for index in range(pattern.BITS):
        reads = [pattern.bit(value, index) for value in pattern.DATA]
        assert after in set(zip(reads, reads[1:])), index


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


def source_points(deck, name):
    """(time in ns, level) of a PWL source of the deck; {vdd} reads as VDD."""
    line = next(line for line in deck.splitlines() if line.startswith(f"{name} "))
    words = line[line.index("(") + 1:line.index(")")].split()
    levels = {"0": 0.0, "{vdd}": VDD, "{vdd-0.15}": VDD - 0.15}
    return [(float(time.rstrip("n")), levels[value]) for time, value in zip(words[::2], words[1::2])]


def level_at(points, time):
    times, levels = zip(*points)
    return float(np.interp(time, times, levels))


def test_droop_is_low_through_every_word_line():
    points = source_points(pattern.deck(True), "vdd")
    low = VDD - 0.15
    for cycle in pattern.schedule():
        window = cycle.enable if cycle.kind == "write" else (cycle.on, cycle.off)
        for time in np.arange(window[0] + pattern.DROP + pattern.EDGE, window[1] + pattern.EDGE, 0.01):
            assert level_at(points, time) == pytest.approx(low), (cycle, time)
        # the cells are sampled on the low level, and VDD is high as the next cycle starts
        assert level_at(points, cycle.sample) == pytest.approx(low)
        assert level_at(points, cycle.end) == pytest.approx(VDD)
        assert level_at(points, cycle.start) == pytest.approx(VDD)


def test_enable_holds_every_write_word_line():
    deck = pattern.deck(False)
    enable = source_points(deck, "vwe")
    boost = source_points(deck, "vbst")
    for cycle in pattern.schedule():
        if cycle.kind == "read":
            assert level_at(enable, (cycle.on + cycle.off) / 2) == 0.0
            assert level_at(boost, (cycle.on + cycle.off) / 2) == 0.0
            continue
        rise, fall = cycle.enable
        assert rise + pattern.EDGE < cycle.on and fall > cycle.off + pattern.EDGE
        assert level_at(enable, cycle.on) == VDD and level_at(enable, cycle.off + pattern.EDGE) == VDD
        assert level_at(enable, cycle.sample) == 0.0
        # the boost lies inside the word line's pulse
        assert cycle.on < cycle.boost[0] and cycle.boost[1] + pattern.EDGE < cycle.off


def test_every_driver_hangs_on_the_one_supply():
    for droop in (False, True):
        lines = pattern.deck(droop).splitlines()
        assert "vassist vdd vdd_assist 0" in lines
        assert "xassist vdd_assist vddc vss we bst vwl write_assist" in lines
        assert "vrail   vwl vwl_drivers 0" in lines
        for line in lines:
            if line.startswith("x") and "pattern_inverter" in line:
                rail = line.split()[3]
                final_word = line.startswith("xwwl") and line.split()[0].endswith("b")
                assert rail == ("vwl_drivers" if final_word else "vdd"), line


def test_plain_deck_has_steady_supply():
    deck = pattern.deck(False)
    assert "vdd    vdd   0  {vdd}" in deck.splitlines()
    assert "pulse({vdd} {vdd-" not in deck


def test_deck_names_only_the_signed_off_cells():
    listed = {path.stem for path in (REPO / "cells").glob("*.yaml")}
    deck = pattern.deck(False)
    used = {[word for word in line.split() if "=" not in word][-1]
            for line in deck.splitlines() if line.startswith("x")}
    assert used & listed == {"array_8x8", "write_assist", "write_driver", "precharge"}
    # the kit devices are those of the bench's own inverter
    assert used - listed == {"pattern_inverter", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}

# ---------------------------------------------------------------------------
# Judge
# ---------------------------------------------------------------------------


def test_ideal_run_has_no_error(tmp_path):
    errors, levels = judged(ideal(), tmp_path)
    assert errors == []
    assert sorted(levels) == [(kind, word) for kind in ("read", "write") for word in range(8)]


def test_one_wrong_read_bit_of_a_one(tmp_path):
    columns = ideal()
    # word 0 holds 0x55, so bit 0 reads 1; pull it down
    read = cycle_of("read", 0)
    columns["rbl0"][span(columns, read.on + STEP, read.off + pattern.RESTORE)] = 0.0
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
        columns["rbl0"][span(columns, read.on + STEP, read.off + pattern.RESTORE)] = level
        assert (("wrong_read", 0, 0) in errors_of(columns, tmp_path)) == wrong


def test_one_unflipped_write(tmp_path):
    columns = ideal()
    # cell 4, 6 keeps its preset: 0x3c has bit 6 at 0, so QB stays 1
    hold(columns, 4, 6, 1, slice(None))
    read = cycle_of("read", 4)
    columns["rbl6"][span(columns, read.on + STEP, read.off)] = VDD
    assert errors_of(columns, tmp_path) == {("unflipped", 4, 6), ("wrong_read", 4, 6)}


def test_cell_flipped_back_after_its_write_is_a_wrong_read(tmp_path):
    columns = ideal()
    write = cycle_of("write", 2)
    hold(columns, 2, 0, 0, span(columns, write.end + 1, pattern.stop()))
    read = cycle_of("read", 2)
    columns["rbl0"][span(columns, read.on + STEP, read.off + pattern.RESTORE)] = 0.0
    assert errors_of(columns, tmp_path) == {("wrong_read", 2, 0)}


def test_cell_lost_before_its_write_is_disturbed(tmp_path):
    columns = ideal()
    write = cycle_of("write", 7)
    hold(columns, 7, 3, pattern.bit(pattern.DATA[7], 3), span(columns, 0.0, write.on))
    assert errors_of(columns, tmp_path) == {("disturbed", 7, 3)}


def test_word_line_held_low_counts_that_word(tmp_path):
    found = errors_of(ideal(held=HELD), tmp_path)
    assert found == ({("unflipped", HELD, index) for index in range(8)}
                     | {("wrong_read", HELD, index) for index in range(8)})


@pytest.mark.parametrize("first", range(pattern.WORDS))
def test_write_landing_in_another_word_is_seen(first):
    for other in range(pattern.WORDS):
        if other != first:
            errors, _ = pattern.judge(ideal(also={first: other}))
            assert errors, (first, other)


def test_write_landing_in_the_next_word_is_disturbed():
    # word 2 (0x0f) also writes word 3 (0x96): the bits where the two agree
    # leave their preset before word 3's own write
    errors, _ = pattern.judge(ideal(also={2: 3}))
    agree = {index for index in range(8) if pattern.bit(0x0F, index) == pattern.bit(0x96, index)}
    assert {(error.kind, error.word, error.bit) for error in errors} == {("disturbed", 3, index) for index in agree}


def test_write_landing_in_an_earlier_word_is_a_wrong_read():
    errors, _ = pattern.judge(ideal(also={5: 1}))
    differ = {index for index in range(8) if pattern.bit(0xE1, index) != pattern.bit(0xA3, index)}
    found = {(error.kind, error.word, error.bit) for error in errors}
    assert found == {("wrong_read", 1, index) for index in differ}


def test_last_word_written_again_on_its_read_is_lost():
    # through the reads DIN holds the complement of the last word
    errors, _ = pattern.judge(ideal(reopened=(7,)))
    assert {(error.kind, error.word, error.bit) for error in errors} == {("lost", 7, index) for index in range(8)}


def test_cell_flipped_after_its_read_is_lost():
    columns = ideal()
    read = cycle_of("read", 2)
    hold(columns, 2, 0, 0, span(columns, read.off + 1, pattern.stop()))
    errors, _ = pattern.judge(columns)
    assert {(error.kind, error.word, error.bit) for error in errors} == {("lost", 2, 0)}


def test_neighbour_flipped_by_a_later_read_is_lost():
    # the read of word 2 disturbs word 1, which was read before it
    columns = ideal()
    read = cycle_of("read", 2)
    hold(columns, 1, 4, 1 - pattern.bit(pattern.DATA[1], 4), span(columns, read.on + STEP, pattern.stop()))
    errors, _ = pattern.judge(columns)
    assert {(error.kind, error.word, error.bit) for error in errors} == {("lost", 1, 4)}


def test_unflipped_cell_is_not_also_lost():
    errors, _ = pattern.judge(ideal(held=HELD))
    assert not [error for error in errors if error.kind == "lost"]


def test_write_resolving_after_its_word_line_closes_is_unflipped():
    columns = ideal()
    write = cycle_of("write", 4)
    hold(columns, 4, 2, 1 - pattern.bit(pattern.DATA[4], 2), span(columns, write.on, write.off + STEP))
    errors, _ = pattern.judge(columns)
    assert {(error.kind, error.word, error.bit) for error in errors} == {("unflipped", 4, 2)}


def test_word_line_open_at_the_sample_fails():
    columns = ideal()
    write = cycle_of("write", 6)
    columns["wwl6"][span(columns, write.off, write.sample + STEP)] = VDD * pattern.CLOSED + 0.01
    with pytest.raises(MeasureError, match="WWL6 is still at"):
        pattern.judge(columns)


def test_word_line_just_closed_at_the_sample_passes():
    columns = ideal()
    write = cycle_of("write", 6)
    columns["wwl6"][span(columns, write.off, write.sample + STEP)] = VDD * pattern.CLOSED - 0.01
    errors, _ = pattern.judge(columns)
    assert errors == []


@pytest.mark.parametrize("by", [pattern.STEADY + 0.002, -pattern.STEADY - 0.002])
def test_supply_moved_at_the_sample_fails(by):
    columns = drooped(ideal(), 0.15)
    write = cycle_of("write", 1)
    columns["vdd"][span(columns, write.sample - STEP, write.sample + STEP)] += by
    with pytest.raises(MeasureError, match="VDD is"):
        pattern.judge(columns)


def test_supply_within_steady_at_the_sample_passes():
    columns = drooped(ideal(), 0.15)
    write = cycle_of("write", 1)
    columns["vdd"][span(columns, write.sample - STEP, write.sample + STEP)] += pattern.STEADY - 0.002
    errors, _ = pattern.judge(columns)
    assert errors == []


def test_time_running_back_fails():
    columns = ideal()
    columns["time"][100] = columns["time"][98]
    with pytest.raises(MeasureError, match="time does not rise"):
        pattern.judge(columns)


def test_step_wider_than_the_gap_fails():
    columns = ideal()
    keep = np.ones_like(columns["time"], dtype=bool)
    keep[200] = False
    with pytest.raises(MeasureError, match="wider than"):
        pattern.judge({name: values[keep] for name, values in columns.items()})


def test_non_text_byte_fails(tmp_path):
    path = write_table(ideal(), tmp_path / "pattern.txt")
    raw = bytearray(path.read_bytes())
    raw[5000] = 0xE9
    path.write_bytes(bytes(raw))
    with pytest.raises(MeasureError, match="not text"):
        pattern.figures(path)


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
    """The supply lowered through every word line, with the assist's rails and the drivers."""
    for name in ("vdd", "vddc", "vwl"):
        columns[name] = columns[name] - by
    for name in columns:
        if name.startswith(("wbl", "rwl")):
            columns[name] = np.minimum(columns[name], columns["vdd"])
        if name.startswith("wwl"):
            columns[name] = np.minimum(columns[name], columns["vwl"])
    return columns


def test_levels_follow_drooped_supply(tmp_path):
    _, levels = judged(drooped(ideal(), 0.15), tmp_path)
    assert levels[("write", 0)]["wwl"] == pytest.approx(1.65 + LIFT)
    assert levels[("write", 0)]["rail"] == pytest.approx(1.65 + LIFT)
    assert levels[("write", 0)]["vwl"] == pytest.approx(1.65)
    assert levels[("write", 0)]["wbl"] == pytest.approx(1.65)
    assert levels[("write", 0)]["vdd"] == pytest.approx(1.65)
    assert levels[("read", 0)]["rwl"] == pytest.approx(1.65)
    assert levels[("read", 0)]["vwl"] == pytest.approx(1.65)


# (line raised, window, message): WWL over its rail in the tail, WBL over
# VDD in the tail, VWL over VDD before the word line
RAISED = {
    "wwl3": ("tail", "WWL reaches 1.752 V in the write of word 3, above the 1.75 V of its drivers' rail VWL"),
    "wbl0": ("tail", "WBL reaches 1.652 V in the write of word 3, above the 1.65 V of its drivers' supply"),
    "vwl":  ("idle", "VWL reaches 1.652 V in the write of word 3, above the 1.65 V of VDD before the word line"),
}


def raise_line(columns, line, by):
    # word 3 holds 0x96: WBL is high on bit 0
    write = cycle_of("write", 3)
    window, _ = RAISED[line]
    first, last = (write.settled, write.off) if window == "tail" else write.idle
    inside = span(columns, first - STEP, last + STEP)
    columns[line][inside] = (columns["vwl"] if line == "wwl3" else columns["vdd"])[inside] + by
    return columns


@pytest.mark.parametrize("line", sorted(RAISED))
def test_line_above_drooped_supply_fails(line, tmp_path):
    columns = raise_line(drooped(ideal(), 0.15), line, pattern.SLACK + 0.001)
    path = write_table(columns, tmp_path / "pattern.txt")
    with pytest.raises(MeasureError, match=RAISED[line][1]):
        pattern.figures(path)


@pytest.mark.parametrize("line", sorted(RAISED))
def test_line_within_slack_passes(line, tmp_path):
    columns = raise_line(drooped(ideal(), 0.15), line, pattern.SLACK - 0.0005)
    assert pattern.figures(write_table(columns, tmp_path / "pattern.txt"))["errors"] == 0


def test_boosted_word_line_on_its_rail_passes(tmp_path):
    _, levels = judged(ideal(), tmp_path)
    assert levels[("write", 2)]["wwl"] == pytest.approx(VDD + LIFT)
    assert pattern.figures(write_table(ideal(), tmp_path / "pattern.txt"))["wwl2_high_v"] == pytest.approx(VDD + LIFT)


def test_rail_left_on_the_undrooped_supply_fails(tmp_path):
    # a rail that does not droop sits 150 mV over VDD before every word line
    columns = drooped(ideal(), 0.15)
    columns["vwl"] = columns["vwl"] + 0.15
    with pytest.raises(MeasureError, match="VWL reaches 1.8 V in the write of word 0"):
        pattern.figures(write_table(columns, tmp_path / "pattern.txt"))


def test_rail_above_supply_in_a_read_fails(tmp_path):
    columns = ideal()
    read = cycle_of("read", 4)
    columns["vwl"][span(columns, read.settled - STEP, read.off + STEP)] = VDD + pattern.SLACK + 0.001
    with pytest.raises(MeasureError, match="VWL reaches 1.802 V in the read of word 4, above the 1.8 V of VDD"):
        pattern.figures(write_table(columns, tmp_path / "pattern.txt"))


@pytest.mark.parametrize("first", [True, False])
def test_highest_wbl_is_reported(first, tmp_path):
    # word 0 holds 0x55: WBL is high on the odd bits, 1 and 7 the outer two
    columns = ideal()
    write = cycle_of("write", 0)
    inside = span(columns, write.on, write.off)
    columns["wbl1" if first else "wbl7"][inside] = VDD - 0.1
    _, levels = judged(columns, tmp_path)
    assert levels[("write", 0)]["wbl"] == pytest.approx(VDD)


@pytest.mark.parametrize("share, fails", [(0.12, True), (0.08, False)])
def test_line_above_supply_for_a_share_of_the_tail(share, fails):
    # the level is what the line stays at or under for 90 % of the pulse's tail
    columns = ideal(step=0.01)
    write = cycle_of("write", 2)
    # word 2 holds 0x0f: WBL is high on bits 4 to 7
    columns["wbl4"][span(columns, write.off - (write.off - write.settled) * share, write.off)] = VDD + 0.05
    _, levels = pattern.judge(columns)
    assert (levels[("write", 2)]["wbl"] > VDD + pattern.SLACK) == fails


@pytest.mark.xfail(strict=True, reason="listed miss: the level is judged on the pulse's last 1 ns, because the "
                   "cells' flip lifts WWL above its supply earlier in the pulse at ss; a line above its supply "
                   "for 39 % of the pulse before that tail is not seen")
def test_line_above_supply_before_the_tail_fails(tmp_path):
    columns = ideal()
    write = cycle_of("write", 2)
    columns["wwl2"][span(columns, write.on + 0.5, write.on + 0.5 + 0.39 * pattern.WRITE)] = VDD + 0.05
    with pytest.raises(MeasureError, match="WWL reaches"):
        pattern.figures(write_table(columns, tmp_path / "pattern.txt"))


def test_read_word_line_above_supply_fails(tmp_path):
    columns = drooped(ideal(), 0.15)
    read = cycle_of("read", 5)
    columns["rwl5"][span(columns, read.on, read.off)] = 1.65 + pattern.SLACK + 0.001
    path = write_table(columns, tmp_path / "pattern.txt")
    with pytest.raises(MeasureError, match="RWL reaches 1.652 V in the read of word 5, above the 1.65 V"):
        pattern.figures(path)


def test_read_word_line_level_is_printed(tmp_path):
    found = pattern.figures(write_table(ideal(), tmp_path / "pattern.txt"))
    assert sorted(name for name in found if name.startswith("rwl")) == [f"rwl{word}_high_v" for word in range(8)]
    assert found["rwl7_high_v"] == pytest.approx(VDD)


def test_edge_overshoot_is_not_the_level(tmp_path):
    columns = ideal(step=0.01)
    write = cycle_of("write", 0)
    first = np.argmax(columns["time"] >= (write.settled + 0.02) * pattern.NS)
    columns["wwl0"][first] = VDD + LIFT + 0.02
    _, levels = judged(columns, tmp_path)
    assert levels[("write", 0)]["wwl"] == pytest.approx(VDD + LIFT)

# ---------------------------------------------------------------------------
# Energy of the assist
# ---------------------------------------------------------------------------


def test_assist_energy_is_static_current_over_enable(tmp_path):
    # by hand: 80 uA from 1.8 V while WE is high, 6.9 ns of the table
    found = pattern.figures(write_table(ideal(), tmp_path / "pattern.txt"))
    write = cycle_of("write", 0)
    hand = VDD * STATIC * (write.enable[1] - write.enable[0] - STEP) * pattern.NS / pattern.PJ
    assert hand == pytest.approx(0.9936)
    assert found["assist_pj"] == pytest.approx(hand, rel=0.02)
    assert found["assist_dip_mv"] == pytest.approx(1000 * DIP)
    assert found["assist_static_ua"] == pytest.approx(STATIC / pattern.UA)


def test_charge_handed_to_the_rail_is_not_the_assist_own(tmp_path):
    columns = ideal()
    plain = pattern.figures(write_table(columns, tmp_path / "plain.txt"))["assist_pj"]
    for cycle in pattern.schedule():
        if cycle.kind == "write":
            boosted = span(columns, cycle.boost[0] + 2 * STEP, cycle.boost[1] - STEP)
            columns["i_assist"][boosted] += 50e-6 * (VDD + LIFT) / VDD
            columns["i_rail"][boosted] = 50e-6
    assert pattern.figures(write_table(columns, tmp_path / "rail.txt"))["assist_pj"] == pytest.approx(plain)


@pytest.mark.parametrize("words", [(2, 5), (5, 2)])
def test_greatest_write_energy_is_reported(words, tmp_path):
    columns = ideal()
    for word, extra in zip(words, (20e-6, 40e-6)):
        write = cycle_of("write", word)
        columns["i_assist"][span(columns, write.on, write.off)] += extra
    found = pattern.figures(write_table(columns, tmp_path / "pattern.txt"))
    base = VDD * STATIC * (6.9 * pattern.NS) / pattern.PJ
    assert found["assist_max_pj"] == pytest.approx(base + VDD * 40e-6 * 5e-9 / pattern.PJ, rel=0.02)
    assert found["assist_pj"] == pytest.approx(base + VDD * 60e-6 * 5e-9 / pattern.PJ / 8, rel=0.02)


@pytest.mark.parametrize("words", [(1, 6), (6, 1)])
def test_least_dip_is_reported(words, tmp_path):
    columns = ideal()
    for word, kept in zip(words, (0.05, 0.12)):
        write = cycle_of("write", word)
        columns["vddc"][span(columns, write.on, write.off + STEP)] = VDD - kept
    found = pattern.figures(write_table(columns, tmp_path / "pattern.txt"))
    assert found["assist_dip_min_mv"] == pytest.approx(50)
    assert found["assist_dip_mv"] == pytest.approx((6 * 1000 * DIP + 50 + 120) / 8)


def test_missing_assist_current_fails(tmp_path):
    columns = ideal()
    del columns["i_assist"]
    with pytest.raises(MeasureError, match="no column i_assist"):
        pattern.figures(write_table(columns, tmp_path / "pattern.txt"))


# ---------------------------------------------------------------------------
# Read and recharge times
# ---------------------------------------------------------------------------

# Bit 4 is a 0 in words 2 and 5, and a 1 in the words read after them
SLOW = 4
FINE = 0.01


def ramp(columns, word, fall, rise, index=SLOW):
    """RBL of a read of a 0 at half VDD fall ns after the word line's edge, and at RECHARGED of VDD rise ns after the precharge's."""
    read = cycle_of("read", word)
    time, vdd = columns["time"] / pattern.NS, columns["vdd"]
    rbl = columns[f"rbl{index}"]
    precharge = read.off + pattern.RESTORE
    down = span(columns, read.on, precharge)
    rbl[down] = np.clip(vdd[down] * (1 - (time[down] - read.on) / (2 * fall)), 0, None)
    up = (time > precharge) & (time < read.end + pattern.SETUP)
    rbl[up] = np.minimum(vdd[up], vdd[up] * pattern.RECHARGED * (time[up] - precharge) / rise)
    return columns


def timed(columns, tmp_path):
    return pattern.read_times(only(write_table(columns, tmp_path / "pattern.txt")), pattern.DATA, "table")


def test_read_and_recharge_times_are_taken_from_their_edges(tmp_path):
    found = timed(ramp(ideal(step=FINE), 2, 0.3, 0.2), tmp_path)
    assert found["read_ns"] == pytest.approx(0.3, abs=0.005)
    assert found["recharge_ns"] == pytest.approx(0.2, abs=0.005)


@pytest.mark.parametrize("words", [(2, 5), (5, 2)])
def test_slowest_read_and_recharge_are_reported(words, tmp_path):
    columns = ideal(step=FINE)
    for word, fall, rise in zip(words, (0.2, 0.35), (0.3, 0.15)):
        ramp(columns, word, fall, rise)
    found = timed(columns, tmp_path)
    assert found["read_ns"] == pytest.approx(0.35, abs=0.005)
    assert found["recharge_ns"] == pytest.approx(0.3, abs=0.005)


def test_read_time_takes_half_the_drooped_supply(tmp_path):
    # half of 1.8 V would be passed at 0.273 ns on this ramp from 1.65 V
    found = timed(ramp(drooped(ideal(step=FINE), 0.15), 2, 0.3, 0.2), tmp_path)
    assert found["read_ns"] == pytest.approx(0.3, abs=0.005)


# The precharge has RECHARGE + SETUP - EDGE before the next read's precharge turns off
ROOM = pattern.RECHARGE + pattern.SETUP - pattern.EDGE


@pytest.mark.parametrize("rise, fails", [(ROOM - 0.02, False), (ROOM + 0.02, True)])
def test_recharge_must_end_before_the_next_read(rise, fails, tmp_path):
    columns = ramp(ideal(step=FINE), 2, 0.2, rise)
    if fails:
        with pytest.raises(MeasureError, match="RBL4 is not back at 90% of VDD"):
            timed(columns, tmp_path)
    else:
        assert timed(columns, tmp_path)["recharge_ns"] == pytest.approx(rise, abs=0.005)


def test_read_that_never_falls_is_a_wrong_read_and_not_timed(tmp_path):
    columns = ideal()
    read = cycle_of("read", 2)
    columns[f"rbl{SLOW}"][span(columns, read.on, read.end)] = VDD
    found = pattern.figures(write_table(columns, tmp_path / "pattern.txt"))
    assert found["wrong_read"] == 1
    # every other read of a 0 is down one step after its word line's edge
    assert found["read_ns"] == pytest.approx(STEP, abs=0.001)


def test_no_read_falling_fails(tmp_path):
    columns = ideal()
    for index in range(pattern.BITS):
        columns[f"rbl{index}"][:] = VDD
    with pytest.raises(MeasureError, match="no read of a 0"):
        timed(columns, tmp_path)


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
    assert printed["lost"] == "0"
    assert float(printed["wwl0_high_v"]) == pytest.approx(VDD + LIFT)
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


def verilog_reads(folder, cases, held=None, reopened=None, during=None, kind="read"):
    """(word, bit, value) of every read of the Verilog bench, or of every cell at its end."""
    assert wicklay_main(["--root", str(REPO), "--out", str(folder), "verilog", "array_8x8"]) == 0
    simulation = folder / "pattern.vvp"
    defines = [f"-DHELD_WORD={held}"] if held is not None else []
    defines += [f"-DREOPENED_WORD={reopened}"] if reopened is not None else []
    defines += [f"-DREOPENED_AT={during}"] if during is not None else []
    done = subprocess.run([tool("iverilog"), "-g2005", *defines, "-o", str(simulation),
                           str(folder / "verilog" / "array_8x8.v"), str(cases / "array_8x8_pattern.v")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([tool("vvp"), "-n", str(simulation)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    reads = []
    for line in done.stdout.splitlines():
        if line.startswith(kind + " "):
            _, word, index, value = line.split()
            reads.append((int(word), int(index), value))
    assert len(reads) == 64, done.stdout
    return reads


def wrong(lines):
    return {(word, index) for word, index, value in lines if value != str(pattern.bit(pattern.DATA[word], index))}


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
    includes = [spice / f"{name}.spice"
                for name in ("bitcell_asym6t", "strap_bitcell", "array_8x8", "write_assist", "write_driver", "precharge")]
    for path in includes:
        assert path.is_file(), f"{path} is missing: make all writes it"
    return "\n".join([title, models(corner), *(f".include {path}" for path in includes),
                      f".param vdd={VDD}", body])


def schematic_run(tmp_path_factory, name, make_deck):
    """The table of a deck from make_deck(folder), run on the schematic array at tt."""
    folder = tmp_path_factory.mktemp(name)
    ngspice(schematic_deck(make_deck(folder)), folder, "pattern.sp")
    return folder / "pattern.txt"


@pytest.fixture(scope="module")
def held_run(tmp_path_factory):
    return schematic_run(tmp_path_factory, "held", patched_deck)


def test_held_word_line_counts_exactly_that_word(held_run):
    errors, _ = pattern.judge(only(held_run), path=held_run)
    found = {(error.kind, error.word, error.bit) for error in errors}
    assert found == ({("unflipped", HELD, index) for index in range(8)}
                     | {("wrong_read", HELD, index) for index in range(8)})


def test_held_word_line_levels_at_supply(held_run):
    # drivers on the 1.8 V rail settle at it, by hand; the boosted rail carries
    # each open word line, and the held one stays low
    _, levels = pattern.judge(only(held_run), path=held_run)
    for (kind, word), level in levels.items():
        assert level["vwl"] == pytest.approx(VDD, abs=0.002)
        if kind == "read":
            assert level["rwl"] == pytest.approx(VDD, abs=0.002)
            continue
        assert level["rail"] > VDD + 0.05
        if word != HELD:
            assert level["wwl"] == pytest.approx(level["rail"], abs=0.002)
        assert level["wbl"] == pytest.approx(VDD, abs=0.002)
    assert levels[("write", HELD)]["wwl"] < 0.01


def test_held_word_line_wrong_reads_match_verilog(held_run, tmp_path, cases):
    errors, _ = pattern.judge(only(held_run), path=held_run)
    spice = {(error.word, error.bit) for error in errors if error.kind == "wrong_read"}
    verilog = {(word, index) for word, index, value in verilog_reads(tmp_path, cases, HELD)
               if value != str(pattern.bit(pattern.DATA[word], index))}
    assert spice == verilog


def test_enable_patch_holds_we_low_through_one_write(tmp_path):
    copy = tmp_path / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(REPO / "benches" / "pattern_droop.sp", copy / "benches" / "pattern_droop.sp")
    patch = REPO / "tests" / "faults" / "enable_held_low.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True, timeout=30)
    assert done.returncode == 0, done.stdout + done.stderr
    enable = source_points((copy / "benches" / "pattern_droop.sp").read_text(), "vwe")
    for cycle in pattern.schedule():
        if cycle.kind == "write":
            middle = (cycle.on + cycle.off) / 2
            assert level_at(enable, middle) == (0.0 if cycle.word == HELD else VDD), cycle


# The write word line of word 0 opens again during the read of word 7
REOPENED, DURING = 0, 7


def reopened_deck(folder):
    """benches/pattern.sp on a copy in which WWL0 opens again during the read of word 7."""
    text = (REPO / "benches" / "pattern.sp").read_text()
    edges = []
    for cycle in (cycle_of("write", REOPENED), cycle_of("read", DURING)):
        edges += [(cycle.on, 0), (cycle.on + pattern.EDGE, 1), (cycle.off, 1), (cycle.off + pattern.EDGE, 0)]
    source = "pwl(0 0 " + " ".join(f"{time:.4g}n {'{vdd}' if high else 0}" for time, high in edges) + ")"
    line = next(line for line in text.splitlines() if line.startswith(f"vwwl{REOPENED} "))
    return text.replace(line, f"vwwl{REOPENED} wwl{REOPENED}_in 0 {source}")


@pytest.fixture(scope="module")
def reopened_run(tmp_path_factory):
    return schematic_run(tmp_path_factory, "reopened", reopened_deck)


def test_reopened_word_line_loses_the_bits_of_din(reopened_run):
    # word 0 (0x55), read right before, takes DIN = ~0xc6 = 0x39: bits 2, 3, 5 and 6 change
    errors, _ = pattern.judge(only(reopened_run), path=reopened_run)
    assert {(error.kind, error.word, error.bit) for error in errors} == {("lost", 0, index) for index in (2, 3, 5, 6)}


def test_reopened_word_line_matches_verilog(reopened_run, tmp_path, cases):
    # second method: the model's cells at the end against the judge's lost bits
    errors, _ = pattern.judge(only(reopened_run), path=reopened_run)
    defines = {"reopened": REOPENED, "during": DURING}
    reads = wrong(verilog_reads(tmp_path / "reads", cases, **defines))
    ends = wrong(verilog_reads(tmp_path / "ends", cases, kind="end", **defines))
    assert reads == set()
    assert {(error.word, error.bit) for error in errors if error.kind == "lost"} == ends

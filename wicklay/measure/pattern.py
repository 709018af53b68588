# ---------------------------------------------------------------------------
# pattern.py  write-and-read pattern of the 8x8 array
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wicklay.measure.wrdata import MeasureError, column, only

NS = 1e-9

WORDS = 8
BITS  = 8

# Word k holds DATA[k] as its cells' QB, bit 0 first. Each word mixes both
# values, no two words are equal or complements, and every bit reads a 1
# right after a 0 and a 0 right after a 1. A write that also lands in
# another word therefore changes a bit that its own write or read shows.
DATA = (0x55, 0xA3, 0x0F, 0x96, 0x3C, 0xE1, 0x5A, 0xC6)

# Errors of a run, one a line, beside its table
ERRORS = "pattern_errors.txt"

# Timing, ns
LEAD    = 1.0
CYCLE   = 6.0
EDGE    = 0.05
SETUP   = 0.5
WRITE   = 5.0
READ    = 1.0
RESTORE = 0.25
SAMPLE  = 0.15
RECOVER = 0.1
TAIL    = 1.0

# Droop of the supply, V, falling from SETUP/2 into each cycle and rising
# RECOVER before its end, so that the cells are sampled on the low level
DROOP = 0.15

# A driven line may sit this far above its driver's supply, V
SLACK = 0.001

# Share of a line's window that its level stays at or under
SHARE = 90

# Widest step of a run's table, ns; the deck's step is half of it
GAP = 0.1

# A word line below this share of VDD at a write's sample is closed
CLOSED = 0.1

# The supply at a write's sample lies this close to its level in the write, V
STEADY = 0.005

# Drivers of the bench, (nfet, pfet) widths in um
WORD_DRIVER   = ((0.42, 0.84), (2.0, 4.0))
READ_DRIVER   = ((0.42, 0.84), (1.0, 2.0))
BIT_DRIVER    = (2.0, 4.0)
PRE_DRIVER    = (1.0, 2.0)
PRECHARGE     = 1.0


@dataclass(frozen=True)
class Cycle:
    kind: str
    word: int
    start: float

    @property
    def on(self):
        """Word line on, from the input edge of its pulse."""
        return self.start + SETUP

    @property
    def off(self):
        return self.on + (WRITE if self.kind == "write" else READ)

    @property
    def sample(self):
        """Cells are read at the end of a write cycle and RBL as its read word line closes."""
        if self.kind == "write":
            return self.start + CYCLE - SAMPLE
        return self.off

    @property
    def settled(self):
        """Start of the tail of the pulse in which a line's level is judged.

        Before it lie the word line's edge and the flip of the cells, whose
        coupling lifts WWL up to 15 mV above its supply for 1.5 ns at ss, and
        by 11 mV 3.3 ns into the pulse at ss under the droop.
        """
        return self.off - (TAIL if self.kind == "write" else READ / 2)


def bit(value, index):
    return (value >> index) & 1


def schedule(data=DATA):
    """Every word written in turn, then every word read back in the same order."""
    words = range(len(data))
    cycles = [Cycle("write", word, LEAD + CYCLE * word) for word in words]
    cycles += [Cycle("read", word, LEAD + CYCLE * (len(data) + word)) for word in words]
    return cycles


def stop(data=DATA):
    return LEAD + CYCLE * 2 * len(data)


def preset(data=DATA):
    """QB of every cell before the first cycle: the complement of its write."""
    return {(word, index): 1 - bit(value, index) for word, value in enumerate(data) for index in range(BITS)}


def end(data=DATA):
    """Time of the last look at every cell, after the last read."""
    return stop(data) - SAMPLE


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

TITLE = {
    False: "* pattern.sp  write-and-read pattern on the extracted 8x8 array",
    True:  "* pattern_droop.sp  pattern on the 8x8 array under supply droop",
}

# The steady supply; the droop deck's source is droop_source()
SUPPLY = "vdd    vdd   0  {vdd}"


def ns(value):
    return f"{value:.4g}n"


def pwl(points):
    return "pwl(" + " ".join(f"{ns(time)} {level}" for time, level in points) + ")"


def level(high):
    return "{vdd}" if high else "0"


def steps(levels, times):
    """A PWL that holds each level from its time on, with EDGE transitions."""
    points = [(0.0, level(levels[0]))]
    for value, time, previous in zip(levels[1:], times[1:], levels):
        if value != previous:
            points += [(time, level(previous)), (time + EDGE, level(value))]
    return pwl(points)


def pulse(on, off):
    return f"pulse(0 {{vdd}} {ns(on)} {ns(EDGE)} {ns(EDGE)} {ns(off - on - EDGE)} 1u)"


def droop_source():
    low = CYCLE - RECOVER - SETUP / 2 - EDGE
    return (f"vdd    vdd   0  pulse({{vdd}} {{vdd-{DROOP}}} {ns(LEAD + SETUP / 2)} {ns(EDGE)} {ns(EDGE)} "
            f"{ns(low)} {ns(CYCLE)})")


def inverter_lines():
    return [
        ".subckt pattern_inverter in out vdd vss wn=0.42 wp=0.84",
        "xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15",
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15",
        ".ends",
    ]


def buffer(name, source, line, stages):
    (first_n, first_p), (second_n, second_p) = stages
    return [f"x{name}a {source} {name}_b vdd vss pattern_inverter wn={first_n} wp={first_p}",
            f"x{name}b {name}_b {line} vdd vss pattern_inverter wn={second_n} wp={second_p}"]


def probes():
    """Names of the written columns, with the vectors they hold."""
    names = [("vdd", "v(vdd)")]
    names += [(f"wwl{word}", f"v(wwl{word})") for word in range(WORDS)]
    names += [(f"rwl{word}", f"v(rwl{word})") for word in range(WORDS)]
    names += [(f"wbl{index}", f"v(wbl{index})") for index in range(BITS)]
    names += [(f"rbl{index}", f"v(rbl{index})") for index in range(BITS)]
    for word in range(WORDS):
        for index in range(BITS):
            names.append((f"q_{word}_{index}", f"v(xdut.xbit_{word}_{index}.q)"))
            names.append((f"qb_{word}_{index}", f"v(xdut.xbit_{word}_{index}.qb)"))
    return names


def deck(droop=False, data=DATA):
    cycles = schedule(data)
    writes = [cycle for cycle in cycles if cycle.kind == "write"]
    reads = [cycle for cycle in cycles if cycle.kind == "read"]

    lines = [TITLE[droop], "* " + "-" * 75,
             "* Generated by wicklay.measure.pattern (make benches), whose table of",
             "* written words the post script judges the run against.", ""]

    lines += ["* supplies"]
    lines.append(droop_source() if droop else SUPPLY)
    lines += ["vss    vss   0  0", ""]

    lines += ["* drivers and precharge of the bench"]
    lines += inverter_lines() + [""]

    lines += ["* array"]
    ports = ([f"wbl{index}" for index in range(BITS)] + [f"rbl{index}" for index in range(BITS)]
             + [f"wwl{word}" for word in range(WORDS)] + [f"rwl{word}" for word in range(WORDS)]
             + ["vdd", "vss"])
    lines += [f"xdut {' '.join(ports)} array_8x8", ""]

    lines += ["* write word lines"]
    for cycle in writes:
        lines.append(f"vwwl{cycle.word} wwl{cycle.word}_in 0 {pulse(cycle.on, cycle.off)}")
        lines += buffer(f"wwl{cycle.word}", f"wwl{cycle.word}_in", f"wwl{cycle.word}", WORD_DRIVER)
    lines.append("")

    lines += ["* read word lines"]
    for cycle in reads:
        lines.append(f"vrwl{cycle.word} rwl{cycle.word}_in 0 {pulse(cycle.on, cycle.off)}")
        lines += buffer(f"rwl{cycle.word}", f"rwl{cycle.word}_in", f"rwl{cycle.word}", READ_DRIVER)
    lines.append("")

    # DIN of each bit; through the reads it holds the complement of the last
    # word, so that a write word line left open changes its word
    lines += ["* write bitlines, each driven to the complement of DIN"]
    times = [cycle.start for cycle in writes] + [reads[0].start]
    for index in range(BITS):
        levels = [bit(data[cycle.word], index) for cycle in writes] + [1 - bit(data[writes[-1].word], index)]
        lines.append(f"vdin{index} din{index} 0 {steps(levels, times)}")
        lines.append(f"xwbl{index} din{index} wbl{index} vdd vss pattern_inverter "
                     f"wn={BIT_DRIVER[0]} wp={BIT_DRIVER[1]}")
    lines.append("")

    # Precharge on but for each read word line's pulse
    points = [(0.0, level(True))]
    for cycle in reads:
        points += [(cycle.on - EDGE, level(True)), (cycle.on, level(False)),
                   (cycle.off + RESTORE, level(False)), (cycle.off + RESTORE + EDGE, level(True))]
    lines += ["* read bitline precharge", f"vpre pre 0 {pwl(points)}",
              f"xpre pre pcb vdd vss pattern_inverter wn={PRE_DRIVER[0]} wp={PRE_DRIVER[1]}"]
    for index in range(BITS):
        lines.append(f"xpre{index} rbl{index} pcb vdd vdd sky130_fd_pr__pfet_01v8 w={PRECHARGE} l=0.15")
    lines.append("")

    lines += ["* every cell starts at the complement of its write"]
    for (word, index), stored in preset(data).items():
        q, qb = ("0", "{vdd}") if stored else ("{vdd}", "0")
        lines.append(f".ic v(xdut.xbit_{word}_{index}.q)={q} v(xdut.xbit_{word}_{index}.qb)={qb}")
    lines.append("")

    names = probes()
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {ns(GAP / 2)} {ns(stop(data))}"]
    lines += [f"let {name} = {vector}" for name, vector in names]
    lines.append("wrdata pattern.txt " + " ".join(name for name, _ in names))
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Judge
# ---------------------------------------------------------------------------

KINDS = ("unflipped", "wrong_read", "disturbed", "lost")


@dataclass(frozen=True)
class Error:
    kind: str
    word: int
    bit: int

    def __str__(self):
        return f"{self.kind} word {self.word} bit {self.bit}"


def at(block, name, time, path):
    return float(np.interp(time * NS, column(block, "time", path), column(block, name, path)))


def stored(block, word, index, time, path):
    """The bit that QB holds, by the side of Q that QB is on."""
    return int(at(block, f"qb_{word}_{index}", time, path) > at(block, f"q_{word}_{index}", time, path))


def check_steps(block, data, path):
    """Refuse a time column unless it rises in steps of at most GAP from 0 past the end."""
    time = column(block, "time", path)
    last = end(data)
    if time[0] > 0 or time[-1] < last * NS:
        raise MeasureError(f"{path}: the run covers {time[0] / NS:.4g} to {time[-1] / NS:.4g} ns, "
                           f"not 0 to the last sample at {last:.4g} ns")
    step = np.diff(time)
    if step.min() <= 0:
        where = int(np.argmin(step))
        raise MeasureError(f"{path}: time does not rise after {time[where] / NS:.6g} ns")
    if step.max() > GAP * NS * (1 + 1e-6):
        where = int(np.argmax(step))
        raise MeasureError(f"{path}: a step of {step[where] / NS:.4g} ns after {time[where] / NS:.6g} ns, "
                           f"wider than {GAP:.4g} ns")


def judge(block, data=DATA, path="table"):
    """Every error of the run, with the high levels of the lines in each cycle."""
    check_steps(block, data, path)
    errors = []
    levels = {}
    held = set()
    for cycle in schedule(data):
        word = cycle.word
        if cycle.kind == "write":
            levels[("write", word)] = write_levels(block, data, cycle, path)
            closed(block, cycle, levels[("write", word)]["vdd"], path)
            for index in range(BITS):
                wanted = bit(data[word], index)
                if stored(block, word, index, cycle.start, path) == wanted:
                    errors.append(Error("disturbed", word, index))
                if (stored(block, word, index, cycle.off, path) != wanted
                        or stored(block, word, index, cycle.sample, path) != wanted):
                    errors.append(Error("unflipped", word, index))
                else:
                    held.add((word, index))
        else:
            half = at(block, "vdd", cycle.sample, path) / 2
            for index in range(BITS):
                read = int(at(block, f"rbl{index}", cycle.sample, path) > half)
                if read != bit(data[word], index):
                    errors.append(Error("wrong_read", word, index))
                    held.discard((word, index))
            levels[("read", word)] = {"rwl": held_level(block, f"rwl{word}", cycle, path),
                                      "vdd": held_level(block, "vdd", cycle, path)}
    for word, index in sorted(held):
        if stored(block, word, index, end(data), path) != bit(data[word], index):
            errors.append(Error("lost", word, index))
    return errors, levels


def closed(block, cycle, vdd, path):
    """A write's sample must fall after its word line closes, on the supply (vdd) of the write."""
    wwl = at(block, f"wwl{cycle.word}", cycle.sample, path)
    if wwl > CLOSED * vdd:
        raise MeasureError(f"{path}: WWL{cycle.word} is still at {wwl:.4g} V when its write is sampled "
                           f"at {cycle.sample:.4g} ns")
    supply = at(block, "vdd", cycle.sample, path)
    if abs(supply - vdd) > STEADY:
        raise MeasureError(f"{path}: VDD is {supply:.4g} V when the write of word {cycle.word} is sampled "
                           f"at {cycle.sample:.4g} ns, not the {vdd:.4g} V of the write")


def held_level(block, name, cycle, path):
    """The level that a line stays at or under for SHARE % of the tail of its pulse.

    The window is resampled evenly in time, so that the table's uneven steps
    weigh by their length; an edge's overshoot is a short share of it.
    """
    time = column(block, "time", path)
    first, last = cycle.settled * NS, cycle.off * NS
    inside = (time >= first) & (time <= last)
    if not inside.any():
        raise MeasureError(f"{path}: no point while word {cycle.word} is {cycle.kind}ing")
    even = np.linspace(first, last, 1001)
    return float(np.percentile(np.interp(even, time, column(block, name, path)), SHARE))


def write_levels(block, data, cycle, path):
    """High levels of WWL, WBL and VDD in a write; WBL is high where DIN is 0."""
    high = [index for index in range(BITS) if not bit(data[cycle.word], index)]
    wbl = max(held_level(block, f"wbl{index}", cycle, path) for index in high) if high else None
    return {"wwl": held_level(block, f"wwl{cycle.word}", cycle, path), "wbl": wbl,
            "vdd": held_level(block, "vdd", cycle, path)}


def figures(path, data=DATA):
    """Figures of a pattern run; a driver above its supply fails the run."""
    errors, levels = judge(only(path), data, path)
    found = {"errors": len(errors)}
    for kind in KINDS:
        found[kind] = sum(error.kind == kind for error in errors)
    names = {"wwl": "wwl{word}_high_v", "wbl": "wbl_high_w{word}_v", "rwl": "rwl{word}_high_v"}
    for (kind, word), lines in levels.items():
        for line, value in lines.items():
            if line == "vdd" or value is None:
                continue
            found[names[line].format(word=word)] = value
            if value > lines["vdd"] + SLACK:
                raise MeasureError(f"{path}: {line.upper()} reaches {value:.4g} V in the {kind} of word "
                                   f"{word}, above the {lines['vdd']:.4g} V of its drivers' supply")
    Path(path).with_name(ERRORS).write_text("".join(f"{error}\n" for error in errors))
    return found


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

DECKS = {"pattern.sp": False, "pattern_droop.sp": True}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wicklay.measure.pattern")
    parser.add_argument("folder", type=Path, help="where pattern.sp and pattern_droop.sp are written")
    arguments = parser.parse_args(argv)
    for name, droop in DECKS.items():
        (arguments.folder / name).write_text(deck(droop))
        print("wrote", arguments.folder / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())

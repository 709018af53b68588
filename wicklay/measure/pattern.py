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
# values, and each bit takes both values over the words.
DATA = (0x55, 0xAA, 0x33, 0xCC, 0x0F, 0xF0, 0x69, 0x96)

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
SAMPLE  = 0.1

# Droop of the supply, V, low from SETUP/2 into each cycle to SETUP/2 before its end
DROOP = 0.15

# A driven line may sit this far above its driver's supply, V
SLACK = 0.001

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


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

TITLE = {
    False: "* pattern.sp  write-and-read pattern on the extracted 8x8 array",
    True:  "* pattern_droop.sp  pattern on the 8x8 array under supply droop",
}

SUPPLY = {
    False: "vdd    vdd   0  {vdd}",
    True:  None,
}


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


def droop_source(data=DATA):
    low = CYCLE - SETUP - 2 * EDGE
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
    lines.append(droop_source(data) if droop else SUPPLY[False])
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

    # DIN of each bit, held through the reads; WBL is its complement
    lines += ["* write bitlines, each driven to the complement of DIN"]
    times = [cycle.start for cycle in writes]
    for index in range(BITS):
        levels = [bit(data[cycle.word], index) for cycle in writes]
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
              f"tran 50p {ns(stop(data))}"]
    lines += [f"let {name} = {vector}" for name, vector in names]
    lines.append("wrdata pattern.txt " + " ".join(name for name, _ in names))
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Judge
# ---------------------------------------------------------------------------

KINDS = ("unflipped", "wrong_read", "disturbed")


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


def window(block, name, cycle, path):
    """Values of a column while a write's word line is fully on."""
    time = column(block, "time", path)
    inside = (time >= (cycle.on + SETUP) * NS) & (time <= cycle.off * NS)
    if not inside.any():
        raise MeasureError(f"{path}: no point while word {cycle.word} is written")
    return column(block, name, path)[inside]


def judge(block, data=DATA, path="table"):
    """Every error of the run, with the high levels of WWL and WBL in each write."""
    time = column(block, "time", path)
    cycles = schedule(data)
    last = max(cycle.sample for cycle in cycles)
    if time[0] > 0 or time[-1] < last * NS:
        raise MeasureError(f"{path}: the run covers {time[0] / NS:.4g} to {time[-1] / NS:.4g} ns, "
                           f"not 0 to the last sample at {last:.4g} ns")

    errors = []
    levels = {}
    for cycle in cycles:
        word = cycle.word
        if cycle.kind == "write":
            for index in range(BITS):
                wanted = bit(data[word], index)
                if stored(block, word, index, cycle.start, path) == wanted:
                    errors.append(Error("disturbed", word, index))
                if stored(block, word, index, cycle.sample, path) != wanted:
                    errors.append(Error("unflipped", word, index))
            levels[word] = write_levels(block, data, cycle, path)
        else:
            half = at(block, "vdd", cycle.sample, path) / 2
            for index in range(BITS):
                read = int(at(block, f"rbl{index}", cycle.sample, path) > half)
                if read != bit(data[word], index):
                    errors.append(Error("wrong_read", word, index))
    return errors, levels


def settled(block, name, cycle, path):
    """Median over the write: the level once the edge and the cells' coupling have died out."""
    return float(np.median(window(block, name, cycle, path)))


def write_levels(block, data, cycle, path):
    """High levels of WWL, WBL and VDD in a write; WBL is high where DIN is 0."""
    high = [index for index in range(BITS) if not bit(data[cycle.word], index)]
    wbl = max(settled(block, f"wbl{index}", cycle, path) for index in high) if high else None
    return {"wwl": settled(block, f"wwl{cycle.word}", cycle, path), "wbl": wbl,
            "vdd": settled(block, "vdd", cycle, path)}


def figures(path, data=DATA):
    """Figures of a pattern run; a driver above its supply fails the run."""
    errors, levels = judge(only(path), data, path)
    found = {"errors": len(errors)}
    for kind in KINDS:
        found[kind] = sum(error.kind == kind for error in errors)
    for word, level in levels.items():
        found[f"wwl{word}_high_v"] = level["wwl"]
        if level["wbl"] is not None:
            found[f"wbl_high_w{word}_v"] = level["wbl"]
        for line in ("wwl", "wbl"):
            if level[line] is not None and level[line] > level["vdd"] + SLACK:
                raise MeasureError(f"{path}: {line.upper()} reaches {level[line]:.4g} V in the write of word "
                                   f"{word}, above the {level['vdd']:.4g} V of its drivers' supply")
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

# ---------------------------------------------------------------------------
# pattern.py  write-and-read pattern of the 8x8 array
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wicklay.measure.wrdata import MeasureError, column, only, time_steps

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

# Timing, ns. A write cycle holds WE around the word line's pulse and the
# boost inside it, then gives VDDC back; a read cycle precharges and reads.
LEAD     = 1.0
EDGE     = 0.05
ASSIST   = 1.0
WRITE    = 5.0
BOOST    = 2.5
UNBOOST  = 0.2
SETTLE   = 0.5
SETUP    = 0.25
READ     = 0.75
RESTORE  = 0.25
RECHARGE = 0.25
SAMPLE   = 0.15
RECOVER  = 0.1
TAIL     = 1.0
READ_TAIL = 0.25

# Droop of the supply, V, falling DROP into each cycle and rising RECOVER
# before its end, so that the cells are sampled on the low level
DROOP = 0.15
DROP  = 0.25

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

# RBL counts as recharged at this share of VDD
RECHARGED = 0.9

# Drivers of the bench, (nfet, pfet) widths in um. The word line's final
# stage hangs on the assist's rail VWL.
WORD_DRIVER   = ((0.42, 0.84), (2.0, 4.0))
READ_DRIVER   = ((0.42, 0.84), (1.0, 2.0))
ENABLE_DRIVER = ((0.42, 0.84), (1.0, 2.0))
BOOST_DRIVER  = ((0.42, 0.84), (0.42, 0.84))
PRE_DRIVER    = (1.0, 2.0)

PJ = 1e-12
UA = 1e-6


@dataclass(frozen=True)
class Cycle:
    kind: str
    word: int
    start: float

    @property
    def length(self):
        if self.kind == "write":
            return 2 * ASSIST + WRITE + SETTLE
        return SETUP + READ + RESTORE + RECHARGE

    @property
    def end(self):
        return self.start + self.length

    @property
    def on(self):
        """Word line on, from the input edge of its pulse."""
        return self.start + (ASSIST if self.kind == "write" else SETUP)

    @property
    def off(self):
        return self.on + (WRITE if self.kind == "write" else READ)

    @property
    def enable(self):
        """(rise, fall) of WE's input in a write."""
        return self.start, self.off + ASSIST

    @property
    def boost(self):
        """(rise, fall) of BST's input in a write."""
        return self.on + BOOST, self.off - UNBOOST

    @property
    def sample(self):
        """Cells are read at the end of a write cycle and RBL as its read word line closes."""
        if self.kind == "write":
            return self.end - SAMPLE
        return self.off

    @property
    def settled(self):
        """Start of the tail of the pulse in which a line's level is judged.

        Before it lie the word line's edge and the flip of the cells, whose
        coupling lifts WWL up to 15 mV above its supply for 1.5 ns at ss, and
        by 11 mV 3.3 ns into the pulse at ss under the droop. In a read, RWL
        on the schematic array rings for some 0.5 ns after its edge under the
        trapezoidal rule, so only the last READ_TAIL of the pulse is judged.
        """
        return self.off - (TAIL if self.kind == "write" else READ_TAIL)

    @property
    def idle(self):
        """(from, to) of a window in which VWL rests at VDD: before a write's word line, through a read."""
        if self.kind == "write":
            return self.on - ASSIST / 2, self.on
        return self.settled, self.off


def bit(value, index):
    return (value >> index) & 1


def schedule(data=DATA):
    """Every word written in turn, then every word read back in the same order."""
    cycles = []
    start = LEAD
    for kind in ("write", "read"):
        for word in range(len(data)):
            cycles.append(Cycle(kind, word, start))
            start = cycles[-1].end
    return cycles


def stop(data=DATA):
    return schedule(data)[-1].end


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


def pulses(edges):
    """A PWL low but for each (rise, fall) pair, with EDGE transitions."""
    points = [(0.0, "0")]
    for rise, fall in edges:
        points += [(rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
    return pwl(points)


def droop_source(data=DATA):
    """VDD low from DROP into each cycle to RECOVER before its end."""
    high, low = "{vdd}", f"{{vdd-{DROOP}}}"
    points = [(0.0, high)]
    for cycle in schedule(data):
        points += [(cycle.start + DROP, high), (cycle.start + DROP + EDGE, low),
                   (cycle.end - RECOVER - EDGE, low), (cycle.end - RECOVER, high)]
    return f"vdd    vdd   0  {pwl(points)}"


def inverter_lines():
    return [
        ".subckt pattern_inverter in out vdd vss wn=0.42 wp=0.84",
        "xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15",
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15",
        ".ends",
    ]


def buffer(name, source, line, stages, rail="vdd"):
    (first_n, first_p), (second_n, second_p) = stages
    return [f"x{name}a {source} {name}_b vdd vss pattern_inverter wn={first_n} wp={first_p}",
            f"x{name}b {name}_b {line} {rail} vss pattern_inverter wn={second_n} wp={second_p}"]


def probes():
    """Names of the written columns, with the vectors they hold."""
    names = [("vdd", "v(vdd)"), ("vddc", "v(vddc)"), ("vwl", "v(vwl)"), ("we", "v(we)"),
             ("i_assist", "i(vassist)"), ("i_rail", "i(vrail)")]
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
    lines.append(droop_source(data) if droop else SUPPLY)
    lines += ["vss    vss   0  0", ""]

    lines += ["* drivers and precharge of the bench"]
    lines += inverter_lines() + [""]

    lines += ["* array on its cell supply"]
    ports = ([f"wbl{index}" for index in range(BITS)] + [f"rbl{index}" for index in range(BITS)]
             + [f"wwl{word}" for word in range(WORDS)] + [f"rwl{word}" for word in range(WORDS)]
             + ["vddc", "vss"])
    lines += [f"xdut {' '.join(ports)} array_8x8", ""]

    # The sources in series give the assist's own current from VDD and the
    # current that its rail hands on to the word-line drivers
    lines += ["* write assist, on the same VDD as every driver",
              "vassist vdd vdd_assist 0",
              "vrail   vwl vwl_drivers 0",
              "xassist vdd_assist vddc vss we bst vwl write_assist", ""]

    lines += ["* write enable and boost, WE around every write word line"]
    lines.append(f"vwe we_in 0 {pulses([cycle.enable for cycle in writes])}")
    lines += buffer("we", "we_in", "we", ENABLE_DRIVER)
    lines.append(f"vbst bst_in 0 {pulses([cycle.boost for cycle in writes])}")
    lines += buffer("bst", "bst_in", "bst", BOOST_DRIVER)
    lines.append("")

    lines += ["* write word lines, final stage on VWL"]
    for cycle in writes:
        lines.append(f"vwwl{cycle.word} wwl{cycle.word}_in 0 {pulse(cycle.on, cycle.off)}")
        lines += buffer(f"wwl{cycle.word}", f"wwl{cycle.word}_in", f"wwl{cycle.word}", WORD_DRIVER,
                        rail="vwl_drivers")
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
        lines.append(f"xwbl{index} din{index} wbl{index} vdd vss write_driver")
    lines.append("")

    # Precharge on but for each read word line's pulse
    points = [(0.0, level(True))]
    for cycle in reads:
        points += [(cycle.on - EDGE, level(True)), (cycle.on, level(False)),
                   (cycle.off + RESTORE, level(False)), (cycle.off + RESTORE + EDGE, level(True))]
    lines += ["* read bitline precharge", f"vpre pre 0 {pwl(points)}",
              f"xpre pre pcb vdd vss pattern_inverter wn={PRE_DRIVER[0]} wp={PRE_DRIVER[1]}"]
    for index in range(BITS):
        lines.append(f"xpre{index} rbl{index} pcb vdd precharge")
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
    time_steps(time / NS, GAP, path)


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
            levels[("read", word)] = read_levels(block, cycle, path)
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


def held_level(block, name, cycle, path, window=None):
    """The level that a line stays at or under for SHARE % of a window of its pulse.

    The window is the pulse's tail unless given. It is resampled evenly in
    time, so that the table's uneven steps weigh by their length; an edge's
    overshoot is a short share of it.
    """
    time = column(block, "time", path)
    first, last = (cycle.settled, cycle.off) if window is None else window
    first, last = first * NS, last * NS
    inside = (time >= first) & (time <= last)
    if not inside.any():
        raise MeasureError(f"{path}: no point while word {cycle.word} is {cycle.kind}ing")
    even = np.linspace(first, last, 1001)
    return float(np.percentile(np.interp(even, time, column(block, name, path)), SHARE))


def write_levels(block, data, cycle, path):
    """High levels of WWL, WBL, VWL and VDD in a write; WBL is high where DIN is 0.

    WWL is held to VWL in the pulse's tail, where the rail is boosted, and
    VWL to VDD before the word line rises. The flip of the cells kicks both
    lines up by some millivolts early in the pulse, so VWL is not judged there.
    """
    high = [index for index in range(BITS) if not bit(data[cycle.word], index)]
    wbl = max(held_level(block, f"wbl{index}", cycle, path) for index in high) if high else None
    return {"wwl": held_level(block, f"wwl{cycle.word}", cycle, path), "wbl": wbl,
            "vdd": held_level(block, "vdd", cycle, path), "rail": held_level(block, "vwl", cycle, path),
            "vwl": held_level(block, "vwl", cycle, path, cycle.idle),
            "idle": held_level(block, "vdd", cycle, path, cycle.idle)}


def read_levels(block, cycle, path):
    return {"rwl": held_level(block, f"rwl{cycle.word}", cycle, path),
            "vwl": held_level(block, "vwl", cycle, path), "vdd": held_level(block, "vdd", cycle, path)}


def energy(block, cycle, path):
    """Energy that the assist takes from VDD over a write cycle, less what its rail hands on, J."""
    time = column(block, "time", path)
    inside = (time >= cycle.start * NS) & (time <= cycle.end * NS)
    power = (column(block, "vdd", path) * column(block, "i_assist", path)
             - column(block, "vwl", path) * column(block, "i_rail", path))
    return float(np.trapezoid(power[inside], time[inside]))


def assist_figures(block, data, path):
    """The assist's energy per write, with its dip and static current for a hand check."""
    writes = [cycle for cycle in schedule(data) if cycle.kind == "write"]
    energies = [energy(block, cycle, path) for cycle in writes]
    dips = [at(block, "vdd", cycle.off, path) - at(block, "vddc", cycle.off, path) for cycle in writes]
    # Before BST rises the rail carries no current, so the assist's own is static
    static = [at(block, "i_assist", cycle.boost[0], path) - at(block, "i_rail", cycle.boost[0], path)
              for cycle in writes]
    return {"assist_pj": float(np.mean(energies)) / PJ, "assist_max_pj": max(energies) / PJ,
            "assist_dip_mv": 1000 * float(np.mean(dips)), "assist_dip_min_mv": 1000 * min(dips),
            "assist_static_ua": float(np.mean(static)) / UA}


def crossing(time, values, level, start, stop, falling):
    """First time in start..stop (ns) at which values pass level, interpolated, ns; None if never."""
    inside = (time >= start) & (time <= stop)
    times, gaps = time[inside], values[inside] - level[inside]
    past = gaps < 0 if falling else gaps > 0
    if not past.any():
        return None
    first = int(np.argmax(past))
    if first == 0:
        return float(times[0])
    before, after = gaps[first - 1], gaps[first]
    return float(times[first - 1] + (times[first] - times[first - 1]) * before / (before - after))


def read_times(block, data, path):
    """Slowest read of a 0 and slowest recharge of its RBL, ns.

    A read runs from its word line's input edge to RBL at half VDD, looked
    for until the precharge's input turns back on; a read that gets no
    further is not timed, as its bit is counted as a wrong read. A recharge
    runs from that edge of the precharge to RBL at RECHARGED of VDD, and
    must end before the precharge's input turns off for the next read (or
    the run ends); one that does not fails the run, as the cycle is then
    shorter than the precharge allows.
    """
    time = column(block, "time", path) / NS
    half = column(block, "vdd", path) / 2
    full = RECHARGED * column(block, "vdd", path)
    reads, recharges = [], []
    for cycle in schedule(data):
        if cycle.kind != "read":
            continue
        precharge = cycle.off + RESTORE
        ready = min(cycle.end + SETUP - EDGE, time[-1])
        for index in range(BITS):
            if bit(data[cycle.word], index):
                continue
            rbl = column(block, f"rbl{index}", path)
            fell = crossing(time, rbl, half, cycle.on, precharge, falling=True)
            if fell is None:
                continue
            reads.append(fell - cycle.on)
            rose = crossing(time, rbl, full, precharge, ready, falling=False)
            if rose is None:
                raise MeasureError(f"{path}: RBL{index} is not back at {RECHARGED:.0%} of VDD by "
                                   f"{ready:.4g} ns, after the read of word {cycle.word}")
            recharges.append(rose - precharge)
    if not reads:
        raise MeasureError(f"{path}: no read of a 0 brought RBL to half VDD")
    return {"read_ns": max(reads), "recharge_ns": max(recharges)}


# Each line against its supply in a cycle: (line, supply, the supply's words)
LIMITS = {
    "write": (("wwl", "rail", "its drivers' rail VWL"), ("wbl", "vdd", "its drivers' supply"),
              ("vwl", "idle", "VDD before the word line rises")),
    "read":  (("rwl", "vdd", "its drivers' supply"), ("vwl", "vdd", "VDD")),
}


def figures(path, data=DATA):
    """Figures of a pattern run; a driver above its supply fails the run."""
    block = only(path)
    errors, levels = judge(block, data, path)
    found = {"errors": len(errors)}
    for kind in KINDS:
        found[kind] = sum(error.kind == kind for error in errors)
    names = {"wwl": "wwl{word}_high_v", "wbl": "wbl_high_w{word}_v", "rwl": "rwl{word}_high_v"}
    for (kind, word), lines in levels.items():
        for line, supply, words in LIMITS[kind]:
            value = lines[line]
            if value is None:
                continue
            if line in names:
                found[names[line].format(word=word)] = value
            if value > lines[supply] + SLACK:
                raise MeasureError(f"{path}: {line.upper()} reaches {value:.4g} V in the {kind} of word "
                                   f"{word}, above the {lines[supply]:.4g} V of {words}")
    found.update(assist_figures(block, data, path))
    found.update(read_times(block, data, path))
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

# ---------------------------------------------------------------------------
# write_driver.py  bitline edges and timed writes of the write driver
# ---------------------------------------------------------------------------

import sys

import numpy as np

from wicklay.measure.wrdata import MeasureError, column, only, time_steps

NS = 1e-9

# Edge thresholds, as shares of VDD
LOW  = 0.1
HIGH = 0.9

# Window of a level, ns before the word line falls, and the share of it
# that WBL stays on the far side of the level
LEVEL = 1.0
SHARE = 90

# Widest step of a run's table, ns; the deck's step is half of it
GAP = 0.01

NAMES = ("time", "vdd", "din", "wbl", "wwl", "q", "qb")


def crossings(time, values, level, rising):
    """Interpolated times (ns) at which values pass level in one direction."""
    gaps = values - level
    found = []
    for index in range(1, len(time)):
        before, after = gaps[index - 1], gaps[index]
        passed = before < 0 <= after if rising else before > 0 >= after
        if passed:
            share = before / (before - after)
            found.append(float(time[index - 1] + (time[index] - time[index - 1]) * share))
    return found


def value_at(time, values, moment):
    return float(np.interp(moment, time, values))


# ---------------------------------------------------------------------------
# Bitline edges
# ---------------------------------------------------------------------------


def edge(time, wbl, vdd, start, stop, rising, path):
    """10 % to 90 % time (ns) of the WBL edge that follows a DIN edge at start.

    WBL must start on the rail that it leaves, past both thresholds, and
    cross both before stop, because a partial swing has no such time.
    """
    supply = value_at(time, vdd, start)
    first, last = (LOW, HIGH) if rising else (HIGH, LOW)
    name = "rise" if rising else "fall"
    before = value_at(time, wbl, start)
    if (before > LOW * supply) if rising else (before < HIGH * supply):
        raise MeasureError(f"{path}: WBL is at {before:.4g} V as DIN switches at {start:.4g} ns, "
                           f"so its {name} does not start from the rail")
    inside = (time >= start) & (time <= stop)
    times, values = time[inside], wbl[inside]
    begun = crossings(times, values, first * supply, rising)
    ended = crossings(times, values, last * supply, rising)
    if not begun or not ended:
        raise MeasureError(f"{path}: WBL does not {name} past {last:.0%} of VDD between "
                           f"{start:.4g} and {stop:.4g} ns")
    return ended[0] - begun[0]


def level(time, wbl, on, off, high):
    """The level that WBL holds for SHARE % of the last LEVEL ns of a word-line pulse.

    A high is the value that WBL stays at or above, a low the value that it
    stays at or under. The window is resampled evenly in time, so that the
    kick of the falling word line at its end is a short share of it.
    """
    even = np.linspace(max(on, off - LEVEL), off, 1001)
    values = np.interp(even, time, wbl)
    return float(np.percentile(values, 100 - SHARE if high else SHARE))

# ---------------------------------------------------------------------------
# Writes
# ---------------------------------------------------------------------------


def pulses(time, wwl, vdd, path):
    """(rise, fall) times (ns) of each word-line pulse at half VDD."""
    half = vdd / 2
    rises = crossings(time, wwl - half, 0.0, rising=True)
    falls = crossings(time, wwl - half, 0.0, rising=False)
    found = []
    for on in rises:
        off = next((moment for moment in falls if moment > on), None)
        if off is None:
            raise MeasureError(f"{path}: WWL rises at {on:.4g} ns and never falls")
        found.append((on, off))
    return found


def write(time, difference, on, off, end, value):
    """Write time (ns) from on to Q = QB, or the reason that the write failed.

    difference is Q less QB, which a write of QB = 1 takes below 0. QB must
    be on its written side as the word line falls (off) and still at end.
    """
    sign = -1 if value else 1
    start = value_at(time, difference, on)
    if sign * start > 0:
        return None, f"QB already holds {value} as WWL rises at {on:.4g} ns"
    inside = (time >= on) & (time <= off)
    flips = crossings(time[inside], sign * difference[inside], 0.0, rising=True)
    if not flips:
        return None, f"QB does not reach {value} while WWL is on ({on:.4g} to {off:.4g} ns)"
    for moment in (off, end):
        if sign * value_at(time, difference, moment) <= 0:
            return None, f"QB is not at {value} at {moment:.4g} ns"
    return flips[0] - on, None

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------


def figures(path):
    """Edges and levels of WBL, and the slower of the two writes when both land."""
    block = only(path)
    time, vdd, din, wbl, wwl, q, qb = (column(block, name, path) for name in NAMES)
    time = time / NS
    time_steps(time, GAP, path)
    half = vdd / 2

    # DIN edges give the WBL edges
    rises = crossings(time, din - half, 0.0, rising=True)
    falls = crossings(time, din - half, 0.0, rising=False)
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"{path}: DIN rises {len(rises)} and falls {len(falls)} times, "
                           "where the bench switches it once each way")
    # In the order of the run, so that an edge that stops short is named
    # before the next one that it spoils
    edges = sorted([(rises[0], "wbl_fall_ns", False), (falls[0], "wbl_rise_ns", True)])
    found = {}
    for index, (start, name, rising) in enumerate(edges):
        stop = edges[1][0] if index == 0 else time[-1]
        found[name] = edge(time, wbl, vdd, start, stop, rising, path)
    found["wbl_edge_ns"] = max(found["wbl_rise_ns"], found["wbl_fall_ns"])

    # One write of each value, named by the DIN that the pulse sees
    written = {}
    moments = pulses(time, wwl, vdd, path)
    for index, (on, off) in enumerate(moments):
        value = int(value_at(time, din, on) > value_at(time, half, on))
        if value in written:
            raise MeasureError(f"{path}: two word-line pulses write QB = {value}")
        end = moments[index + 1][0] if index + 1 < len(moments) else time[-1]
        written[value] = (on, off, end)
    if set(written) != {0, 1}:
        raise MeasureError(f"{path}: the word line writes {sorted(written)}, not both values")

    found["wbl_high_v"] = level(time, wbl, *written[0][:2], high=True)
    found["wbl_low_v"] = level(time, wbl, *written[1][:2], high=False)

    times = {}
    for value, (on, off, end) in sorted(written.items()):
        taken, reason = write(time, q - qb, on, off, end, value)
        if reason:
            print(f"write of QB = {value} failed: {reason}", file=sys.stderr)
        else:
            times[value] = taken
            found[f"write_qb{value}_ns"] = taken
    if len(times) == 2:
        found["write_ns"] = max(times.values())
    return found

# ---------------------------------------------------------------------------
# amplifier.py  threshold and delay of the read amplifier
# ---------------------------------------------------------------------------

import numpy as np

from wicklay.measure.wrdata import MeasureError, column, read

# Share of VDD within which DOUT and the swept RBL must reach each rail
SWING = 0.1


def supply(block, path):
    values = column(block, "v(vdd)", path)
    if values.max() - values.min() > 1e-9:
        raise MeasureError(f"{path}: the supply changes inside one table")
    return float(values[0])


def crossings(scale, values, level):
    """(position, +1 rising or -1 falling) wherever the values cross the
    level, each placed by linear interpolation. A sample exactly on the
    level counts with the side that it joins."""
    above = values >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        x0, x1 = scale[index], scale[index + 1]
        y0, y1 = values[index], values[index + 1]
        found.append((float(x0 + (level - y0) * (x1 - x0) / (y1 - y0)), 1 if above[index + 1] else -1))
    return found


def threshold(block, path):
    """The RBL voltage of the sweep at which DOUT crosses VDD/2."""
    vdd = supply(block, path)
    rbl, dout = column(block, "v(rbl)", path), column(block, "v(dout)", path)
    if len(rbl) < 2 or not np.all(np.diff(rbl) > 0):
        raise MeasureError(f"{path}: RBL does not rise through the sweep")
    if rbl[0] > SWING * vdd or rbl[-1] < (1 - SWING) * vdd:
        raise MeasureError(f"{path}: the sweep runs from {rbl[0]:.3f} V to {rbl[-1]:.3f} V, not over the rails")

    # A non-inverting amplifier is low at the bottom of the sweep and high at its top
    if dout[0] > SWING * vdd or dout[-1] < (1 - SWING) * vdd:
        raise MeasureError(f"{path}: DOUT is {dout[0]:.3f} V with RBL low and {dout[-1]:.3f} V with RBL high, "
                           f"not within {SWING:.0%} of the rails in the same sense")
    found = crossings(rbl, dout, vdd / 2)
    if len(found) != 1:
        raise MeasureError(f"{path}: DOUT crosses VDD/2 {len(found)} times in the sweep, not once")
    return found[0][0]


def delays(block, path, level):
    """(falling, rising) delays in ns, each from RBL at the level to DOUT at VDD/2.

    The ramps must run in order: RBL falls, DOUT follows, RBL rises, DOUT
    follows, so that neither delay overlaps the other edge.
    """
    vdd = supply(block, path)
    time = column(block, "time", path)
    rbl, dout = column(block, "v(rbl)", path), column(block, "v(dout)", path)
    if len(time) < 2 or not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path}: time does not rise through the transient")

    edges = {}
    for name, values, at in (("RBL", rbl, level), ("DOUT", dout, vdd / 2)):
        found = crossings(time, values, at)
        if not found:
            raise MeasureError(f"{path}: {name} never crosses {at:.3f} V in the transient")
        if [sense for _, sense in found] != [-1, 1]:
            senses = ", ".join("rise" if sense > 0 else "fall" for _, sense in found)
            raise MeasureError(f"{path}: {name} crosses {at:.3f} V as {senses}, not as one fall and then one rise")
        edges[name] = [position for position, _ in found]

    order = [edges["RBL"][0], edges["DOUT"][0], edges["RBL"][1], edges["DOUT"][1]]
    names = ["RBL falls", "DOUT falls", "RBL rises", "DOUT rises"]
    for (early, first), (late, second) in zip(zip(order, names), zip(order[1:], names[1:])):
        if late <= early:
            raise MeasureError(f"{path}: {second} at {late * 1e9:.4f} ns, not after {first} at {early * 1e9:.4f} ns")
    return 1e9 * (order[1] - order[0]), 1e9 * (order[3] - order[2])


def figures(path):
    blocks = read(path)
    if len(blocks) != 2:
        count = f"{len(blocks)} table" + ("" if len(blocks) == 1 else "s")
        raise MeasureError(f"{path}: {count}, expected the sweep and then the transient")
    sweep, ramps = blocks
    if "time" in sweep or "time" not in ramps:
        raise MeasureError(f"{path}: the second table must be the transient, and only it has a time column")

    level = threshold(sweep, path)
    falling, rising = delays(ramps, path, level)
    return {
        "amp_threshold_v": level,
        "amp_delay_fall_ns": falling,
        "amp_delay_rise_ns": rising,
        "amp_delay_ns": max(falling, rising),
    }

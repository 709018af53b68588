# ---------------------------------------------------------------------------
# ncurve.py  write trip voltage and current from the N-curve
# ---------------------------------------------------------------------------

import numpy as np

from wicklay.measure.wrdata import MeasureError


def crossings(voltage, current):
    """Voltages where the current changes sign, each with the sign it takes.

    Between two samples the zero is found by linear interpolation. Samples of
    exactly zero current are stepped over and the zero is placed on them (the
    middle of a run of them), because interpolating across such a sample
    would miss the zero.
    """
    found = []
    signed = np.nonzero(current)[0]
    for before, after in zip(signed[:-1], signed[1:]):
        if current[before] * current[after] > 0:
            continue
        if after == before + 1:
            v0, v1 = voltage[before], voltage[after]
            i0, i1 = current[before], current[after]
            at = v0 - i0 * (v1 - v0) / (i1 - i0)
        else:
            at = (voltage[before + 1] + voltage[after - 1]) / 2
        found.append((float(at), float(np.sign(current[after]))))
    return found


def trip(voltage, current):
    """Write trip voltages and currents of node Q, from the hold N-curve.

    The current is the one driven into Q by the source that forces it. The
    curve starts at the stable point A near 0 V, rises, falls through the
    metastable point B, and returns at the stable point C near VDD. A write of
    a 1 must lift Q from A past B against the largest current between them;
    a write of a 0 must pull it from C down past B against the largest
    current of the other sign.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or len(voltage) < 3:
        raise MeasureError("the N-curve needs matching columns of three points or more")
    if not np.all(np.diff(voltage) > 0):
        raise MeasureError("the N-curve's voltage does not rise")

    found = crossings(voltage, current)
    falling = [at for at, sign in found if sign < 0]
    if len(falling) != 1:
        raise MeasureError(f"the N-curve falls through zero {len(falling)} times, not once")
    point_b = falling[0]
    point_a = max((at for at, _ in found if at < point_b), default=float(voltage[0]))
    point_c = min((at for at, _ in found if at > point_b), default=float(voltage[-1]))

    rising = (voltage >= point_a) & (voltage <= point_b)
    returning = (voltage >= point_b) & (voltage <= point_c)
    return {
        "ncurve_trip_mv": 1000 * point_b,
        "ncurve_wtv1_mv": 1000 * (point_b - point_a),
        "ncurve_wti1_ua": 1e6 * float(np.max(current[rising])),
        "ncurve_wtv0_mv": 1000 * (point_c - point_b),
        "ncurve_wti0_ua": 1e6 * float(np.max(-current[returning])),
    }

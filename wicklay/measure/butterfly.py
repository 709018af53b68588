# ---------------------------------------------------------------------------
# butterfly.py  static noise margin from forced-node transfer curves
# ---------------------------------------------------------------------------

import numpy as np

from wicklay.measure.wrdata import MeasureError, column

ROOT2 = np.sqrt(2.0)

# The curves count as meeting where they come this close (V, along the
# diagonal), because a stable point in a corner can sit exactly on the end of
# the common range, where no change of sign shows.
MEET = 1e-3

# A lobe under 1 mV is taken as closed. The sliver past a stable point near a
# rail is far smaller than that, and a real lobe far larger.
OPEN = 1e-3


def rotated(x, y, where):
    """A falling transfer curve in the frame turned by 45 degrees, u rising."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasureError(f"{where}: the two columns differ in length")
    if len(x) < 3:
        raise MeasureError(f"{where}: fewer than three points")
    u = (x - y) / ROOT2
    v = (x + y) / ROOT2
    if u[0] > u[-1]:
        u, v = u[::-1], v[::-1]
    if not np.all(np.diff(u) > 0):
        raise MeasureError(f"{where}: not a falling transfer curve")
    return u, v


def separation(q, qb_of_q, qb, q_of_qb):
    """Distance along the 45-degree diagonal between the two curves.

    The read-side curve is QB against a forced Q, the write-side curve Q
    against a forced QB, both drawn with Q on x. Returns u and v_read - v_write
    at every break point of either curve inside the range they share, where
    the largest difference of two piecewise-linear curves must lie.
    """
    u_read, v_read = rotated(q, qb_of_q, "read-side curve")
    u_write, v_write = rotated(q_of_qb, qb, "write-side curve")

    low = max(u_read[0], u_write[0])
    high = min(u_read[-1], u_write[-1])
    if low >= high:
        raise MeasureError("the two curves share no range on the diagonal")

    inside = np.concatenate([u_read, u_write])
    u = np.unique(np.concatenate([[low, high], inside[(inside > low) & (inside < high)]]))
    gap = np.interp(u, u_read, v_read) - np.interp(u, u_write, v_write)

    crossing = np.any(gap[:-1] * gap[1:] < 0) or np.min(np.abs(gap)) <= MEET * ROOT2
    if not crossing:
        raise MeasureError("the two curves do not cross")
    return u, gap


def lobes(q, qb_of_q, qb, q_of_qb):
    """Side of the largest square in each lobe, in V, as (Q = 0, Q = 1).

    The lobe of the state Q = 0 lies above the diagonal, where the read-side
    curve is the farther along it. A lobe that has closed gives 0.
    """
    _, gap = separation(q, qb_of_q, qb, q_of_qb)
    state_0 = max(float(np.max(gap)), 0.0) / ROOT2
    state_1 = max(float(np.max(-gap)), 0.0) / ROOT2
    return state_0, state_1


def block_curves(block, path="butterfly"):
    """The four columns of one wrdata block of the two-instance benches."""
    return {
        "q": column(block, "v(xa.q)", path),
        "qb_of_q": column(block, "v(xa.qb)", path),
        "qb": column(block, "v(xb.qb)", path),
        "q_of_qb": column(block, "v(xb.q)", path),
    }


def block_lobes(block, path="butterfly"):
    """Lobes from one wrdata block of the two-instance benches."""
    found = block_curves(block, path)
    return lobes(found["q"], found["qb_of_q"], found["qb"], found["q_of_qb"])

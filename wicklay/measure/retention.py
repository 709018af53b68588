# ---------------------------------------------------------------------------
# retention.py  lowest supply that keeps both hold lobes open
# ---------------------------------------------------------------------------

from wicklay.measure.butterfly import OPEN, block_lobes
from wicklay.measure.wrdata import MeasureError, column, read


def supply(block, path):
    values = column(block, "v(vdd)", path)
    if values.max() - values.min() > 1e-9:
        raise MeasureError(f"{path}: the supply changes inside one sweep")
    return float(values[0])


def lowest_supply(points):
    """The retention voltage from (supply, lobe Q = 0, lobe Q = 1) points.

    Going down from the highest supply, it is the last supply before the first
    one at which a lobe has closed, so a lobe that opens again lower down does
    not count.
    """
    points = sorted(points, key=lambda point: -point[0])
    supplies = [point[0] for point in points]
    if len(set(supplies)) != len(supplies):
        raise MeasureError("a supply of the grid repeats")
    if len(points) < 2:
        raise MeasureError("fewer than two supplies on the grid")

    held = None
    for value, state_0, state_1 in points:
        if min(state_0, state_1) < OPEN:
            if held is None:
                raise MeasureError(f"a lobe is closed already at the highest supply, {value:.3f} V")
            return held
        held = value
    raise MeasureError(f"both lobes are open down to {held:.3f} V, the bottom of the grid")


def figures(path):
    points = []
    for block in read(path):
        points.append((supply(block, path), *block_lobes(block, path)))
    return {"drv_mv": 1000 * lowest_supply(points)}

# ---------------------------------------------------------------------------
# plot.py  butterfly figures for the datasheet
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from wicklay.measure import butterfly
from wicklay.measure.wrdata import MeasureError, only


def curves(path):
    return butterfly.block_curves(only(path), path)


def squares(found):
    """Lower-left corner and side of the largest square of each lobe."""
    u, gap = butterfly.separation(found["q"], found["qb_of_q"], found["qb"], found["q_of_qb"])
    u_write, v_write = butterfly.rotated(found["q_of_qb"], found["qb"], "write-side curve")
    placed = []
    for sense in (1, -1):
        index = int(np.argmax(sense * gap))
        if sense * gap[index] <= 0:
            continue
        v_low = np.interp(u[index], u_write, v_write) + min(gap[index], 0.0)
        x = (u[index] + v_low) / butterfly.ROOT2
        y = (v_low - u[index]) / butterfly.ROOT2
        placed.append((x, y, abs(gap[index]) / butterfly.ROOT2))
    return placed


def draw(tables, out, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(1, len(tables), figsize=(4.2 * len(tables), 4.4))
    for axis, (label, path) in zip(np.atleast_1d(axes), tables):
        found = curves(path)
        axis.plot(found["q"], found["qb_of_q"], color="tab:blue", label="QB against Q (read side)")
        axis.plot(found["q_of_qb"], found["qb"], color="tab:red", label="Q against QB (write side)")
        for x, y, side in squares(found):
            axis.add_patch(Rectangle((x, y), side, side, fill=False, color="black", linewidth=0.8))
            axis.annotate(f"{1000 * side:.0f} mV", (x + side / 2, y + side / 2), ha="center", va="center", fontsize=8)
        axis.set_title(label)
        axis.set_xlabel("Q (V)")
        axis.set_ylabel("QB (V)")
        top = max(found["q"].max(), found["qb"].max())
        axis.set_xlim(-0.05 * top, 1.05 * top)
        axis.set_ylim(-0.05 * top, 1.05 * top)
        axis.set_aspect("equal")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="upper right")
    save(figure, out, title)


def save(figure, out, title):
    """Title, lay out and write a datasheet figure, then free it."""
    import matplotlib.pyplot as plt

    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wicklay.views.plot")
    parser.add_argument("--title", default="")
    parser.add_argument("out", type=Path)
    parser.add_argument("tables", nargs="+", help="LABEL=FILE, one wrdata butterfly table each")
    arguments = parser.parse_args(argv)

    tables = []
    for item in arguments.tables:
        label, separator, path = item.partition("=")
        if not separator:
            parser.error(f"{item}: give LABEL=FILE")
        tables.append((label, Path(path)))
    try:
        draw(tables, arguments.out, arguments.title)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

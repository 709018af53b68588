# ---------------------------------------------------------------------------
# __main__.py  post scripts of the bitcell benches
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from wicklay.measure import amplifier, butterfly, ncurve, pattern, retention, write_driver
from wicklay.measure.wrdata import MeasureError, column, only


def snm(path):
    state_0, state_1 = butterfly.block_lobes(only(path), path)
    return {
        "snm_mv": 1000 * min(state_0, state_1),
        "lobe_q0_mv": 1000 * state_0,
        "lobe_q1_mv": 1000 * state_1,
    }


def trip(path):
    block = only(path)
    return ncurve.trip(column(block, "v(xn.q)", path), column(block, "i(vn)", path))


def line(name, value):
    """A figure as signoff reads it. Six digits keep 449.996 mV under 450."""
    return f"{name} = {value:.6g}"


FIGURES = {
    "butterfly": snm,
    "retention": retention.figures,
    "ncurve": trip,
    "pattern": pattern.figures,
    "amplifier": amplifier.figures,
    "write_driver": write_driver.figures,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wicklay.measure")
    parser.add_argument("kind", choices=sorted(FIGURES))
    parser.add_argument("table", type=Path, help="wrdata file, under $SIGNOFF_DIR when that is set")
    arguments = parser.parse_args(argv)

    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.table
    try:
        found = FIGURES[arguments.kind](path)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(line(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())

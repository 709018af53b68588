# ---------------------------------------------------------------------------
# wrdata.py  reader for ngspice wrdata tables
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Simulation output that cannot give a figure."""


def read(path):
    """Blocks of a wrdata file written with wr_singlescale and wr_vecnames.

    Each block is a dict of column name to array. A file written with
    appendwrite holds one block for each analysis, each under its own header.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: byte {error.start} is not text that ngspice writes") from None

    blocks = []
    names = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            # A header holds names alone, so a line that mixes numbers and
            # words is a damaged row. Taken as a header, it would split the
            # table and the error would then name the wrong fault.
            if any(numeric(word) for word in words):
                word = next(word for word in words if not numeric(word))
                raise MeasureError(f"{path}:{number}: '{word}' among the values") from None
            if names is not None:
                if not rows:
                    raise MeasureError(f"{path}:{number}: header with no rows above it") from None
                blocks.append(table(path, names, rows))
            names, rows = words, []
            continue
        if names is None:
            raise MeasureError(f"{path}:{number}: data before any header")
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} values under {len(names)} names")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)

    if names is None:
        raise MeasureError(f"{path}: no table")
    if not rows:
        raise MeasureError(f"{path}: header with no rows under it")
    blocks.append(table(path, names, rows))
    return blocks


def only(path):
    """The single block of a wrdata file that holds one analysis."""
    blocks = read(path)
    if len(blocks) != 1:
        raise MeasureError(f"{path}: {len(blocks)} tables, expected one")
    return blocks[0]


def numeric(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def table(path, names, rows):
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name repeats in {' '.join(names)}")
    data = np.array(rows, dtype=float)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(block, name, path="table"):
    if name not in block:
        raise MeasureError(f"{path}: no column {name}, only {' '.join(block)}")
    return block[name]


def time_steps(time, gap, path="table"):
    """Refuse a time column (ns) unless it rises in steps of at most gap (ns)."""
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    step = np.diff(time)
    if step.min() <= 0:
        where = int(np.argmin(step))
        raise MeasureError(f"{path}: time does not rise after {time[where]:.6g} ns")
    if step.max() > gap * (1 + 1e-6):
        where = int(np.argmax(step))
        raise MeasureError(f"{path}: a step of {step[where]:.4g} ns after {time[where]:.6g} ns, "
                           f"wider than {gap:.4g} ns")

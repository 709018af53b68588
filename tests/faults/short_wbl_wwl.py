# ---------------------------------------------------------------------------
# short_wbl_wwl.py  deliberate test bug: WBL0 shorted to WWL0
# ---------------------------------------------------------------------------
# A deliberate test bug for sign-off's fault check. It damages the built GDS
# of array_8x8 in a copy of the project, and never the product's sources.
# One met2 box runs from the via of WWL0 below the array up into the track
# of WBL0, so that LVS of array_8x8 must fail.

import sys
from pathlib import Path

import klayout.db as db

from wicklay.generators import generate
from wicklay.primitives import tiler

NAME = "array_8x8"


def main(root):
    _, canvas = generate(NAME, root)
    plan = canvas.plan
    (word_line,) = [line for line in plan.word_lines if line.net == "WWL0"]
    (bitline,) = [line for line in plan.bitlines if line.net == "WBL0"]
    via = plan.core_y - tiler.LEVEL - (plan.levels - 1 - word_line.level) * tiler.LEVEL_PITCH

    path = root / "build" / "gds" / f"{NAME}.gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(NAME)
    met2 = layout.layer(69, 20)
    half = tiler.ACROSS_2
    box = db.DBox(word_line.centre - half, via, word_line.centre + half, bitline.centre)
    top.shapes(met2).insert(box)
    layout.write(str(path))
    print(f"short_wbl_wwl: met2 {box} joins WWL0 and WBL0 in {path}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path.cwd())

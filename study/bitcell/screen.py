# ---------------------------------------------------------------------------
# screen.py  write of a 1 on resized schematic bitcells
# ---------------------------------------------------------------------------
# Usage: python3 study/bitcell/screen.py FOLDER CONDITIONS SIZINGS [WORKERS]
#
# CONDITIONS is a list such as fs:1.65:-40,tt:1.8:27 and SIZINGS a list of
# PD1L:PU2L:AWW:PD2W, or 'grid' for the grid below. Each sizing is drawn
# through the bitcell generator's plan for its pitch, and its write of a 1 is
# found by a DC sweep of WBL on the schematic netlist with the sizes swapped.

import itertools
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import yaml

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from wicklay.cells import bitcell  # noqa: E402
from wicklay.measure import wrdata  # noqa: E402

NETLIST = ROOT / "build" / "spice" / "bitcell_asym6t.spice"
DESCRIPTION = ROOT / "cells" / "bitcell_asym6t.yaml"

GRID = {
    "PD1": (0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5),
    "PU2": (0.5, 0.6, 0.7, 1.0, 1.5),
    "AW":  (0.82, 1.04, 1.26, 1.54, 1.68, 2.0),
    "PD2": (0.82, 1.04, 1.26, 1.68),
}

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# The nodeset holds Q at 0 at the first point, and every later point starts
# from the one before, so the sweep stays on that branch until it ends.
SWEEP = """\
vdd    vdd   0  {vdd}
vss    vss   0  0
vsweep sweep 0  0
bw1    wbl1  0  v = v(vdd)*v(sweep)
xw1 wbl1 vdd vdd vss vdd vss bitcell_asym6t
.nodeset v(xw1.q)=0 v(xw1.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 1 0.001
wrdata sweep.txt v(wbl1) v(xw1.q) v(xw1.qb)
.endc

.end
"""


def resized(netlist, sizes):
    """The schematic subcircuit with each device's W and L replaced."""
    text = netlist
    for name, (width, length) in sizes.items():
        pattern = re.compile(rf"^(X{name} .*?)L=\S+ W=\S+", re.M)
        text, count = pattern.subn(rf"\g<1>L={length:.2f} W={width:.2f}", text)
        if count != 1:
            raise SystemExit(f"screen: X{name} is not found once in {NETLIST}")
    return text


def sizes_of(key, base):
    pd1, pu2, aw, pd2 = key
    sizes = {name: (device["w"], device["l"]) for name, device in base.items()}
    sizes["PD1"] = (sizes["PD1"][0], pd1)
    sizes["PU2"] = (sizes["PU2"][0], pu2)
    sizes["AW"] = (aw, sizes["AW"][1])
    sizes["PD2"] = (pd2, sizes["PD2"][1])
    return sizes


def plan(sizes):
    entry = {"cell": "bitcell_asym6t", "generator": "bitcell",
             "devices": {name: {"type": bitcell.ROLES[name], "w": w, "l": l}
                         for name, (w, l) in sizes.items()}}
    return bitcell.plan(bitcell.read(entry))


# Near the end of the held branch the sweep can jump between the two states,
# so the flip is taken at the last crossing, after which the cell stays
# flipped. Crossings spread over more than 50 mV leave the flip undecided.
def margin(folder, vdd):
    """VDD less WBL where Q last crosses QB, in mV; None if it never does."""
    path = folder / "sweep.txt"
    block = wrdata.only(path)
    wbl, q, qb = (wrdata.column(block, name, path) for name in ("v(wbl1)", "v(xw1.q)", "v(xw1.qb)"))
    difference = q - qb
    if difference[0] >= 0:
        raise SystemExit(f"screen: {folder} does not start with Q at 0")
    crossings = np.nonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))[0]
    if len(crossings) == 0:
        return None
    if wbl[crossings[-1]] - wbl[crossings[0]] > 0.05:
        raise SystemExit(f"screen: {folder} crosses from {wbl[crossings[0]]:.3f} to {wbl[crossings[-1]]:.3f} V")
    if difference[-1] < 0:
        raise SystemExit(f"screen: {folder} ends with Q below QB after a crossing")
    at = crossings[-1]
    flip = wbl[at] - difference[at] * (wbl[at + 1] - wbl[at]) / (difference[at + 1] - difference[at])
    return 1000 * (vdd - flip)


def run(job):
    folder, netlist, (corner, vdd, temp) = job
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = "\n".join([f"* sweep.sp  write of a 1, {corner} {vdd} V {temp} C", f".lib {library} {corner}",
                      f".temp {temp}", f".param vdd={vdd}", netlist, SWEEP])
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sweep.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "sweep.txt").is_file():
        raise SystemExit(f"screen: ngspice failed in {folder}")
    return margin(folder, vdd)


def main(out, conditions, sizings, workers="4"):
    out = Path(out)
    base = yaml.safe_load(DESCRIPTION.read_text())["devices"]
    netlist = NETLIST.read_text()
    conditions = [(corner, float(vdd), float(temp))
                  for corner, vdd, temp in (item.split(":") for item in conditions.split(","))]
    if sizings == "grid":
        keys = list(itertools.product(*GRID.values()))
    else:
        keys = [tuple(float(value) for value in item.split(":")) for item in sizings.split(",")]

    jobs, rows = [], []
    for key in keys:
        sizes = sizes_of(key, base)
        text = resized(netlist, sizes)
        name = "_".join(f"{value:g}" for value in key)
        rows.append((key, plan(sizes)))
        jobs += [(out / name / f"{c}_{v:g}_{t:g}", text, (c, v, t)) for c, v, t in conditions]

    with ThreadPoolExecutor(int(workers)) as pool:
        margins = list(pool.map(run, jobs))

    print("# generated by study/bitcell/screen.py: margin of the write of a 1 in mV")
    print(f"{'PD1 L':>6} {'PU2 L':>6} {'AW W':>6} {'PD2 W':>6} {'pitch (um)':>13} {'um2':>7}",
          *(f"{c}:{v:g}:{t:g}".rjust(12) for c, v, t in conditions))
    for index, (key, tile) in enumerate(rows):
        found = margins[index * len(conditions):(index + 1) * len(conditions)]
        print(*(f"{value:6.2f}" for value in key), f"{tile.width:.3f} x {tile.height:.3f}",
              f"{round(tile.width * tile.height, 6):7.4f}",
              *(f"{value:12.1f}" if value is not None else "        none" for value in found))


if __name__ == "__main__":
    main(*sys.argv[1:])

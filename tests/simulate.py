# ---------------------------------------------------------------------------
# simulate.py  standalone ngspice runs on the schematic bitcell
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

REPO    = Path(__file__).resolve().parents[1]
NETLIST = REPO / "build" / "spice" / "bitcell_asym6t.spice"

# The sky130 models need the PDK's compatibility mode, which its own spinit
# sets. Each run keeps to one thread.
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# name = value, as printed by meas and by the post scripts
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def models(corner="tt"):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no sky130A model library at {library}"
    return f".lib {library} {corner}"


def netlist():
    assert NETLIST.is_file(), f"{NETLIST} is missing: make all writes it"
    return NETLIST


def deck(title, body, vdd=1.8, corner="tt"):
    """A runnable deck: models, schematic bitcell and supply under the title line."""
    return "\n".join([title, models(corner), f".include {netlist()}", f".param vdd={vdd}", body])


def standalone(bench, vdd=1.8, corner="tt"):
    """A deck of benches/ made runnable alone, on the schematic netlist."""
    title, _, body = (REPO / "benches" / bench).read_text().partition("\n")
    return deck(title, body, vdd, corner)


def ngspice(text, folder, name):
    """Run a deck in batch mode inside folder and return its log."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([program, "-b", name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    assert done.returncode == 0, f"ngspice failed on {name}:\n{log[-3000:]}"
    return log


def figures(text):
    """Every name = value line of a log whose value is a number."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def post(kind, table, folder):
    """The bench's post script, run as signoff runs it, with its figures."""
    done = subprocess.run([sys.executable, "-m", "wicklay.measure", kind, table],
                          cwd=REPO, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, f"post script {kind} failed:\n{done.stderr}"
    return figures(done.stdout)


def table(path):
    """Columns of a one-block wrdata file, read apart from wicklay.measure."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    assert data.shape[1] == len(names), f"{path}: {data.shape[1]} columns under {len(names)} names"
    return dict(zip(names, data.T))

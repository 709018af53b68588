# ---------------------------------------------------------------------------
# test_crosscheck.py  bench figures against second simulations
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from simulate import deck, figures, netlist, ngspice, post, standalone, table

VDD = 1.8

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Seevinck's noise sources: one DC source in series with each inverter input,
# of opposite sense, both pushing the cell toward the other state. The noise
# at which Q crosses QB is the side of that state's lobe square.
NOISE = """\
vdd    vdd   0  {vdd}
vss    vss   0  0

* A ramp of 0.1 mV/ns flips the cell within about 1 mV of the DC limit.
vnoise noise 0  pwl(0 0 10n 0 10010n 1)

* state Q = 0: the sources lift Q and pull QB down
x0   vdd vdd vss vss vdd vss q0 qb0 q0_gate qb0_gate bitcell_open
e0q  q0_gate  q0        noise 0  1
e0qb qb0      qb0_gate  noise 0  1

* state Q = 1: the sources pull Q down and lift QB
x1   vdd vdd vss vss vdd vss q1 qb1 q1_gate qb1_gate bitcell_open
e1q  q1       q1_gate   noise 0  1
e1qb qb1_gate qb1       noise 0  1

.ic v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0

.control
tran 1n 10010n
meas tran noise_q0 find v(noise) when v(q0)=v(qb0)
meas tran noise_q1 find v(noise) when v(q1)=v(qb1)
.endc

.end
"""

# Write of a 0 (state 0, WBL falling) or of a 1 (state 1, WBL rising), with
# WWL at VDD. Each write has a deck of its own, because ngspice restarts a
# failed point from the nodeset, which can flip a second cell in the same
# sweep.
WRITE_SWEEP = """\
vdd    vdd   0  {{vdd}}
vss    vss   0  0
vsweep sweep 0  0

bw{state} wbl{state} 0  v = v(vdd)*{ramp}
xw{state} wbl{state} vdd vdd vss vdd vss bitcell_asym6t

* The nodeset places the cell in its held state at the first point, and
* every later point starts from the one before, so the sweep stays on that
* branch until the branch ends.
.nodeset v(xw{state}.q)={held_q} v(xw{state}.qb)={held_qb}

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 1 0.0005
wrdata sweep.txt v(wbl{state}) v(xw{state}.q) v(xw{state}.qb)
.endc

.end
"""

WRITES = {
    0: {"ramp": "(1 - v(sweep))", "held_q": "{vdd}", "held_qb": "0"},
    1: {"ramp": "v(sweep)", "held_q": "0", "held_qb": "{vdd}"},
}


# Both states held while the supply falls, each from its nodeset; a state is
# lost where its branch ends and the sweep jumps to the other one.
SUPPLY_SWEEP = """\
vdd    vdd   0  {vdd}
vss    vss   0  0

x0 vdd vdd vss vss vdd vss bitcell_asym6t
x1 vdd vdd vss vss vdd vss bitcell_asym6t
.nodeset v(x0.q)=0 v(x0.qb)={vdd} v(x1.q)={vdd} v(x1.qb)=0

.control
set wr_singlescale
set wr_vecnames
dc vdd 1.0 0.01 -0.001
wrdata supply.txt v(vdd) v(x0.q) v(x0.qb) v(x1.q) v(x1.qb)
.endc

.end
"""


def open_loop(text):
    """The bitcell subcircuit with its loop broken at the two inverter inputs.

    Gates tied to Q move to the new port Q_GATE and gates tied to QB to
    QB_GATE. Every other device is kept as drawn.
    """
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    body = []
    moved = {"q": 0, "qb": 0}
    inside = False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == "bitcell_asym6t":
            inside = True
            body.append(" ".join([".subckt", "bitcell_open", *words[2:], "Q", "QB", "Q_GATE", "QB_GATE"]))
        elif inside and keyword == ".ends":
            body.append(".ends")
            inside = False
        elif inside and keyword.startswith("x"):
            gate = words[2].lower()
            if gate in moved:
                moved[gate] += 1
                words[2] = f"{gate.upper()}_GATE"
            body.append(" ".join(words))

    assert moved == {"q": 2, "qb": 2}, f"inverter gates found on Q and QB: {moved}"
    return "\n".join(body) + "\n"


# Near the end of the held branch the sweep can jump between the two states,
# so the flip is taken at the last crossing, after which the cell stays
# flipped, and crossings spread over more than 50 mV fail.
def flip(wbl, q, qb):
    """WBL where Q last crosses QB, interpolated between the points around it."""
    difference = q - qb
    index, = np.nonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))
    assert len(index) >= 1, "Q never crosses QB in the sweep"
    assert abs(wbl[index[-1]] - wbl[index[0]]) <= 0.05, f"Q crosses QB {len(index)} times over more than 50 mV"
    at = index[-1]
    return wbl[at] - difference[at] * (wbl[at + 1] - wbl[at]) / (difference[at + 1] - difference[at])


def lost(supply, q, qb, held):
    """Highest supply at which a state held from the top of the sweep is gone."""
    kept = (q < qb) if held == 0 else (q > qb)
    assert kept[0], f"state Q = {held} is not held at the top of the sweep"
    gone = np.nonzero(~kept)[0]
    return supply[gone[0]] if len(gone) else None


def middle_crossing(columns):
    """Q of the metastable point, where the write-side curve maps the read-side curve back onto Q."""
    q = columns["v(xa.q)"]
    returned = np.interp(columns["v(xa.qb)"], columns["v(xb.qb)"], columns["v(xb.q)"]) - q
    index, = np.nonzero(np.sign(returned[:-1]) != np.sign(returned[1:]))
    inside = [at for at in index if 0.1 * VDD < q[at] < 0.9 * VDD]
    assert len(inside) == 1, f"{len(inside)} crossings away from the rails"
    at = inside[0]
    return q[at] - returned[at] * (q[at + 1] - q[at]) / (returned[at + 1] - returned[at])

# ---------------------------------------------------------------------------
# Bench runs
# ---------------------------------------------------------------------------


@pytest.fixture(scope="module")
def hold(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hold")
    ngspice(standalone("hold.sp", VDD), folder, "hold.sp")
    return folder


@pytest.fixture(scope="module")
def write(tmp_path_factory):
    folder = tmp_path_factory.mktemp("write")
    log = ngspice(standalone("write.sp", VDD), folder, "write.sp")
    return folder, figures(log)

# ---------------------------------------------------------------------------
# Cross-checks
# ---------------------------------------------------------------------------


def test_hold_snm_by_noise_sources(hold, tmp_path):
    bench = post("butterfly", "butterfly.txt", hold)

    text = deck("* noise.sp  hold SNM by series noise sources", open_loop(netlist().read_text()) + NOISE, VDD)
    found = figures(ngspice(text, tmp_path, "noise.sp"))
    assert {"noise_q0", "noise_q1"} <= set(found), "a cell did not flip on the noise ramp"
    noise = {"q0": 1000 * found["noise_q0"], "q1": 1000 * found["noise_q1"]}

    for state in ("q0", "q1"):
        lobe = bench[f"lobe_{state}_mv"]
        assert lobe > 100, f"hold lobe {state} of {lobe} mV"
        assert noise[state] == pytest.approx(lobe, rel=0.03), f"lobe {state}"
    assert (noise["q0"] < noise["q1"]) == (bench["lobe_q0_mv"] < bench["lobe_q1_mv"])


def test_write_margins_by_dc_sweep(write, tmp_path):
    _, bench = write
    assert {"margin_w0_mv", "margin_w1_mv"} <= set(bench), "write.sp left a margin unmeasured"

    columns = {}
    for state, ramp in WRITES.items():
        folder = tmp_path / f"w{state}"
        folder.mkdir()
        text = WRITE_SWEEP.format(state=state, **ramp)
        ngspice(deck(f"* sweep.sp  write of a {state} by DC sweep of WBL", text, VDD), folder, "sweep.sp")
        columns.update(table(folder / "sweep.txt"))

    # the sweep must start on the held states
    assert columns["v(xw0.q)"][0] > 0.9 * VDD and columns["v(xw0.qb)"][0] < 0.1 * VDD
    assert columns["v(xw1.q)"][0] < 0.1 * VDD and columns["v(xw1.qb)"][0] > 0.9 * VDD

    margin_w0 = 1000 * flip(columns["v(wbl0)"], columns["v(xw0.q)"], columns["v(xw0.qb)"])
    margin_w1 = 1000 * (VDD - flip(columns["v(wbl1)"], columns["v(xw1.q)"], columns["v(xw1.qb)"]))
    assert margin_w0 == pytest.approx(bench["margin_w0_mv"], abs=15)
    assert margin_w1 == pytest.approx(bench["margin_w1_mv"], abs=15)


def test_ncurve_trip_at_butterfly_crossing(hold, write):
    folder, _ = write
    trip = post("ncurve", "ncurve.txt", folder)["ncurve_trip_mv"]
    crossing = 1000 * middle_crossing(table(hold / "butterfly.txt"))
    assert trip == pytest.approx(crossing, abs=10)


def test_retention_by_supply_sweep(tmp_path):
    bench_folder = tmp_path / "bench"
    bench_folder.mkdir()
    ngspice(standalone("retention.sp", VDD), bench_folder, "retention.sp")
    retention = post("retention", "retention.txt", bench_folder)["drv_mv"] / 1000

    ngspice(deck("* supply.sp  retention by DC sweep of the supply", SUPPLY_SWEEP, 1.0), tmp_path, "supply.sp")
    columns = table(tmp_path / "supply.txt")
    supply = columns["v(vdd)"]
    losses = [lost(supply, columns[f"v(x{state}.q)"], columns[f"v(x{state}.qb)"], state) for state in (0, 1)]
    first = max(loss for loss in losses if loss is not None)

    # The grid is 10 mV, so the first state must be lost below the retention
    # voltage and no lower than the next step of the grid.
    assert retention - 0.012 <= first < retention

# ---------------------------------------------------------------------------
# test_precharge.py  precharge generator, abstract and bench
# ---------------------------------------------------------------------------

import math
import re

import pytest

from simulate import REPO, figures, models, ngspice
from support import build, channels, edit, labels, lef_sizes, open_gds, pitch, region, remove
from wicklay.__main__ import build as build_views
from wicklay.cells import precharge
from wicklay.description import DescriptionError
from wicklay.generators import ports

NAME = "precharge"
VDD = 1.8
BENCH = REPO / "benches" / "precharge.sp"

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------


def test_one_gate_of_the_described_size(sandbox):
    cell = open_gds(build(sandbox, NAME))
    (gate,) = channels(cell)
    assert (gate.height(), gate.width()) == pytest.approx((0.80, 0.15), abs=1e-6)


def test_pins_are_the_three_ports_on_the_left_track(sandbox):
    cell = open_gds(build(sandbox, NAME))
    found = labels(cell)
    assert sorted(found) == sorted(precharge.PORTS)
    for places in found.values():
        ((x, _),) = places
        assert x == pytest.approx(0.23, abs=1e-6)


def test_whole_cell_in_its_well_with_no_p_tap(sandbox):
    cell = open_gds(build(sandbox, NAME))
    outline = region(cell, "boundary")
    assert (outline - region(cell, "nwell")).is_empty()
    taps = region(cell, "tap")
    assert not taps.is_empty()
    assert (taps - region(cell, "nsdm")).is_empty()


@pytest.mark.parametrize("w, height", [(0.42, 1.84), (0.80, 1.84), (0.81, 2.30)])
def test_widest_device_of_the_least_outline(sandbox, w, height):
    edit(sandbox, NAME, "device.w", w)
    box = pitch(open_gds(build(sandbox, NAME)))
    assert (box.width(), box.height()) == pytest.approx((2.30, height), abs=1e-6)


@pytest.mark.parametrize("key, value, words", [
    ("device.type", "nfet", "is a pfet"),
    ("device.tap", False, "tap: true"),
    ("device.gate_contact", "bottom", "gate contact"),
    ("device.mirror", True, "gate contact"),
    ("device.w", 0.415, "below the least"),
    ("tap_distance", 15.005, "tap_distance"),
])
def test_refused_description_writes_nothing(sandbox, key, value, words):
    build(sandbox, NAME)
    edit(sandbox, NAME, key, value)
    with pytest.raises(DescriptionError, match=words):
        build_views(NAME, sandbox, sandbox / "build")
    assert not (sandbox / "build" / "gds" / f"{NAME}.gds").exists()
    assert not (sandbox / "build" / "lef" / f"{NAME}.lef").exists()


def test_missing_device_is_refused(sandbox):
    remove(sandbox, NAME, "device")
    with pytest.raises(DescriptionError, match="device"):
        build_views(NAME, sandbox, sandbox / "build")


def test_port_order_is_the_schematic_one(repo):
    netlist = (repo / "build" / "spice" / f"{NAME}.spice").read_text()
    (header,) = re.findall(rf"^\.subckt {NAME} (.*)$", netlist, re.M)
    assert ports(NAME, repo) == header.split()


def test_abstract_pins_leave_on_the_left(sandbox):
    build(sandbox, NAME)
    text = (sandbox / "build" / "lef" / f"{NAME}.lef").read_text()
    assert lef_sizes(sandbox / "build" / "lef" / f"{NAME}.lef")[NAME] == pytest.approx((2.30, 1.84))
    assert re.search(r"PIN PRE_N\s+DIRECTION INPUT", text)
    assert re.search(r"PIN VDD\s+DIRECTION INOUT ;\s+USE POWER", text)
    assert "RECT 0.46 0 2.3 1.84 ;" in text

# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
# The deck is run alone on the schematic netlists at tt. Its figure is held
# to the hand estimate R_on C ln 10, from an own DC run of the pfet and an own
# charge run of RBL, and its guards must leave the figure out of a run whose
# bitline did not start discharged or never came back.

NETLISTS = ["precharge", "column_16", "bitcell_asym6t", "strap_bitcell"]


def includes():
    paths = [REPO / "build" / "spice" / f"{name}.spice" for name in NETLISTS]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"make all writes {', '.join(missing)}"
    return "\n".join(f".include {path}" for path in paths)


def runnable(body):
    return "\n".join(["* precharge test", models(), includes(), f".param vdd={VDD}", body])


def bench(**swaps):
    title, _, body = BENCH.read_text().partition("\n")
    for old, new in swaps.items():
        assert old in body, old
        body = body.replace(old, new)
    return runnable(body)


# R_on of the cell's own pfet at VDS = -0.1 V and VGS = -VDD, and the charge
# that RBL takes with the precharge off, over a slow ramp to VDD
HAND = """\
vdd vdd 0 {vdd}
vd  d   0 {vdd - 0.1}
xm  d 0 vdd precharge
vr   rbl 0 pwl(0 0 10n {vdd})
xpre rbl vdd vdd precharge
xcol 0 rbl
+    0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+    vdd 0 column_16
.control
op
let r_on = 0.1/abs(i(vd))
print r_on
tran 10p 10n
meas tran charge integ i(vr) from=0 to=10n
let c_rbl = -charge/VOLTS
print c_rbl
.endc
.end
"""


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("precharge")


def test_figure_against_hand_estimate(folder):
    # The decks wire the cell by position
    assert precharge.PORTS == ["RBL", "PRE_N", "VDD"]
    measured = figures(ngspice(runnable(HAND.replace("VOLTS", str(VDD))), folder, "hand.sp"))
    assert measured["c_rbl"] > 3e-15
    hand = measured["r_on"] * measured["c_rbl"] * math.log(10) * 1e9
    found = figures(ngspice(bench(), folder, "bench.sp"))
    # The pfet starts in saturation, where V/I is above R_on, so the bench
    # is slower than the estimate but well within twice it
    assert hand < found["precharge_ns"] < 2 * hand


@pytest.mark.parametrize("start, printed", [(0.016, True), (0.020, False)])
def test_bitline_started_above_one_percent_prints_no_figure(folder, start, printed):
    log = ngspice(bench(**{".ic v(rbl)=0": f".ic v(rbl)={start}"}), folder, f"start_{start}.sp")
    assert ("precharge_ns" in figures(log)) == printed
    assert ("not fully discharged" in log) != printed


@pytest.mark.parametrize("share, printed", [(0.91, True), (0.89, False)])
def test_bitline_short_of_ninety_percent_prints_no_figure(folder, share, printed):
    supply = f"xpre rbl pre_n top precharge\nvtop top 0 {{{share}*vdd}}"
    log = ngspice(bench(**{"xpre rbl pre_n vdd precharge": supply}), folder, f"share_{share}.sp")
    assert ("precharge_ns" in figures(log)) == printed
    assert ("never reached" in log) != printed


def test_every_cell_is_set_and_the_column_fully_wired():
    text = BENCH.read_text()
    for word in range(16):
        assert re.search(rf"\.ic v\(xcol\.xbit_{word}_0\.q\)=\{{vdd\}}\s+v\(xcol\.xbit_{word}_0\.qb\)=0", text)
    ports = (REPO / "build" / "spice" / "column_16.spice").read_text()
    (header,) = re.findall(r"^\.subckt column_16 (.*)$", ports, re.M)
    joined = re.search(r"^xcol (.*?)column_16$", text.replace("\n+", " "), re.M | re.S).group(1).split()
    assert len(joined) == len(header.split())

# ---------------------------------------------------------------------------
# test_checks_probe.py  probe cases of the pin, tap and ring checks
# ---------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

import test_pins as pin_cases
import test_rings as ring_cases
import test_taps as tap_cases
from wicklay.checks import pins, rings, taps

NAME = "block"
TAP = tap_cases.TAP

# ---------------------------------------------------------------------------
# Fixtures
# ---------------------------------------------------------------------------


@pytest.fixture
def pin_block(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / f"{NAME}.yaml").write_text(f"cell: {NAME}\ngenerator: mos\n")
    out = tmp_path / "build"
    views = SimpleNamespace(root=tmp_path, out=out, gds=out / "gds" / f"{NAME}.gds",
                            spice=out / "spice" / f"{NAME}.spice")
    pin_cases.write_netlist(views, f".subckt {NAME} A\n.ends\n")
    return views


@pytest.fixture
def tap_block(tmp_path):
    (tmp_path / "cells").mkdir()
    views = SimpleNamespace(root=tmp_path, out=tmp_path / "build", gds=tmp_path / "build" / "gds" / f"{NAME}.gds")
    tap_cases.describe(views)
    return views


@pytest.fixture
def ring_block(tmp_path, monkeypatch):
    monkeypatch.setattr(rings, "primitive", ring_cases.stub)
    (tmp_path / "cells").mkdir()
    views = SimpleNamespace(root=tmp_path, out=tmp_path / "build")
    ring_cases.describe(views, "guarded", generator="ring", ring=ring_cases.RING, device=ring_cases.DEVICE,
                        tap_distance=15)
    views.gds = lambda name: views.out / "gds" / f"{name}.gds"
    return views


def pin_line(views):
    line, = pins.run(views.root, views.out)
    return line


def tap_line(views):
    line, = taps.run(views.root, views.out)
    return line


def ring_line(views):
    return ring_cases.line_of(views, "guarded")

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------


@pytest.mark.parametrize("right, verdict", [(0.303, "FAIL"), (0.301, "PASS")])
def test_pin_centre_half_a_unit_off(pin_block, right, verdict):
    # Centres 0.2315 and 0.2305 um: 1.5 nm past the track and 0.5 nm off it
    pin = (pin_cases.MET2_PIN, 0.160, 0.62, right, 0.76)
    pin_cases.write_gds(pin_block.gds, [pin], [pin_cases.label("A", 0.23, 0.69)])
    assert pin_line(pin_block).startswith(f"{verdict} pins {NAME}")

# ---------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------


def test_well_meeting_another_at_a_corner_fails(tap_block):
    tap_cases.write_gds(tap_block.gds, tap=[TAP], nsdm=[(-0.13, -0.13, 1.13, 1.13)],
                        nwell=[(-0.2, -0.2, 1.2, 1.2), (1.2, 1.2, 3.0, 3.0)])
    line = tap_line(tap_block)
    assert line.startswith(f"FAIL taps {NAME}"), line
    assert "holds no n-tap" in line


def test_tap_without_implant_fails(tap_block):
    tap_cases.write_gds(tap_block.gds, implants=False, tap=[TAP], nwell=[(-0.2, -0.2, 3.0, 1.2)])
    line = tap_line(tap_block)
    assert line.startswith(f"FAIL taps {NAME}"), line
    assert "holds no n-tap" in line

# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------


def test_poly_across_the_ring_tap_fails(ring_block):
    crossing = {"poly": [(3.0, 1.9, 3.9, 2.05)]}
    ring_cases.single(ring_block, ring_cases.loop(*ring_cases.OUTER), crossing, ring_cases.gate(*ring_cases.CENTRE))
    assert ring_line(ring_block).startswith("FAIL rings guarded")


def test_ptap_ring_under_both_implants_fails(ring_block):
    counter = {"nsdm": [(3.05, 1.5, 3.81, 2.5)]}
    ring_cases.single(ring_block, ring_cases.loop(*ring_cases.OUTER), counter, ring_cases.gate(*ring_cases.CENTRE))
    assert ring_line(ring_block).startswith("FAIL rings guarded")


def test_gate_across_the_inner_edge_fails(ring_block):
    straddling = ring_cases.bare_gate(0.4, 2.8, 0.6, 3.2)
    ring_cases.single(ring_block, ring_cases.loop(*ring_cases.OUTER), straddling,
                      ring_cases.gate(*ring_cases.CENTRE))
    assert ring_line(ring_block).startswith("FAIL rings guarded")

# ---------------------------------------------------------------------------
# test_measure.py  bench post scripts on synthetic curves and tables
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from wicklay.measure import butterfly, ncurve, retention
from wicklay.measure.__main__ import line, main
from wicklay.measure.butterfly import OPEN
from wicklay.measure.wrdata import MeasureError, read

VDD = 1.8

# A 0.1 mV sweep step keeps the sampled ideal curves within 0.05 mV of the
# hand figures.
POINTS = 18001

BUTTERFLY_COLUMNS = ["v-sweep", "v(vdd)", "v(xa.q)", "v(xa.qb)", "v(xb.q)", "v(xb.qb)"]
NCURVE_COLUMNS    = ["v-sweep", "v(vdd)", "v(xn.q)", "i(vn)"]

# ---------------------------------------------------------------------------
# Synthetic curves and tables
# ---------------------------------------------------------------------------


def inverter(forced, trip, vdd):
    """Ideal inverter, falling from VDD to 0 across one sweep step centered on its trip."""
    step = forced[1] - forced[0]
    return vdd * np.clip((trip - forced) / step + 0.5, 0.0, 1.0)


def curves(read_trip, write_trip, vdd=VDD, points=POINTS):
    """(Q, QB of Q, QB, Q of QB) of two ideal inverters on one forced sweep."""
    forced = np.linspace(0.0, vdd, points)
    return forced, inverter(forced, read_trip, vdd), forced, inverter(forced, write_trip, vdd)


def hand_lobes(read_trip, write_trip, vdd=VDD):
    """Each lobe of two ideal inverters is a rectangle, whose shorter side is the square's."""
    return min(read_trip, vdd - write_trip), min(vdd - read_trip, write_trip)


def butterfly_block(read_trip, write_trip, vdd=VDD, points=POINTS):
    """Rows of hold.sp's table for two ideal inverters."""
    q, qb_of_q, qb, q_of_qb = curves(read_trip, write_trip, vdd, points)
    sweep = np.linspace(0.0, 1.0, points)
    return np.column_stack([sweep, np.full(points, vdd), q, qb_of_q, q_of_qb, qb])


def write_table(path, columns, blocks):
    """A wrdata file as ngspice appends it, one header over every block."""
    with open(path, "w") as file:
        for block in blocks:
            np.savetxt(file, block, fmt="%.10e", header="  ".join(columns), comments=" ")
    return path


def cubic(voltage, zeros, scale=4e-4):
    """N-curve current with zeros A, B and C, positive between A and B."""
    point_a, point_b, point_c = zeros
    return scale * (voltage - point_a) * (voltage - point_b) * (voltage - point_c)


def cubic_peaks(zeros, scale=4e-4):
    """Current at the two turning points of cubic(), from its derivative."""
    total = sum(zeros)
    pairs = zeros[0] * zeros[1] + zeros[1] * zeros[2] + zeros[2] * zeros[0]
    turning = (total + np.array([-1.0, 1.0]) * np.sqrt(total**2 - 3 * pairs)) / 3
    return cubic(turning, zeros, scale)


def run(argv, capsys):
    status = main(argv)
    printed = capsys.readouterr()
    return status, printed.out, printed.err


def figures(printed):
    found = {}
    for line in printed.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found

# ---------------------------------------------------------------------------
# Butterfly
# ---------------------------------------------------------------------------


# Every side of the two rectangles binds in some case, and the smaller lobe
# is Q = 0 in the first two cases and Q = 1 in the last two.
@pytest.mark.parametrize("read_trip, write_trip", [
    (0.60, 0.90),
    (0.90, 1.30),
    (1.00, 0.70),
    (1.40, 0.60),
])
def test_ideal_inverter_lobes(read_trip, write_trip):
    expected = hand_lobes(read_trip, write_trip)
    assert abs(expected[0] - expected[1]) >= 0.2

    state_0, state_1 = butterfly.lobes(*curves(read_trip, write_trip))
    assert state_0 == pytest.approx(expected[0], abs=1e-3)
    assert state_1 == pytest.approx(expected[1], abs=1e-3)


def test_sweep_direction_does_not_matter():
    q, qb_of_q, qb, q_of_qb = curves(0.60, 0.90)
    rising = butterfly.lobes(q, qb_of_q, qb, q_of_qb)
    falling = butterfly.lobes(q[::-1], qb_of_q[::-1], qb[::-1], q_of_qb[::-1])
    assert falling == pytest.approx(rising, abs=1e-9)


def test_block_columns_in_bench_order():
    block = dict(zip(BUTTERFLY_COLUMNS, butterfly_block(0.60, 0.90).T))
    state_0, state_1 = butterfly.block_lobes(block)
    assert state_0 == pytest.approx(0.60, abs=1e-3)
    assert state_1 == pytest.approx(0.90, abs=1e-3)


# The specification's hold limit is 450 mV.
@pytest.mark.parametrize("lobe_mv", [449.0, 451.0])
def test_lobe_beside_hold_limit(lobe_mv, tmp_path, capsys):
    read_trip = lobe_mv / 1000
    state_0, state_1 = butterfly.lobes(*curves(read_trip, 0.90))
    assert 1000 * state_0 == pytest.approx(lobe_mv, abs=0.5)
    assert state_1 == pytest.approx(0.90, abs=1e-3)

    path = write_table(tmp_path / "butterfly.txt", BUTTERFLY_COLUMNS, [butterfly_block(read_trip, 0.90)])
    status, printed, _ = run(["butterfly", str(path)], capsys)
    assert status == 0
    snm_mv = figures(printed)["snm_mv"]
    assert snm_mv == pytest.approx(lobe_mv, abs=0.5)
    assert (snm_mv >= 450) == (lobe_mv >= 450)


# Two falling lines of slope -1 lie parallel to the diagonal, and sweeps cut
# short at 0.3 V leave the two curves in opposite corners.
@pytest.mark.parametrize("case, message", [
    ("parallel", "do not cross"),
    ("partial",  "share no range"),
])
def test_curves_that_never_cross(case, message):
    if case == "parallel":
        forced = np.linspace(0.0, 1.0, 11)
        pair = (forced, 1.5 - forced, forced, 1.0 - forced)
    else:
        pair = [curve[:31] for curve in curves(0.60, 0.90, points=181)]
    with pytest.raises(MeasureError, match=message):
        butterfly.lobes(*pair)


def test_monostable_stuck_inverter():
    # a write-side trip above VDD holds Q at VDD for every QB
    state_0, state_1 = butterfly.lobes(*curves(0.60, 1.90))
    assert state_0 == pytest.approx(0.0, abs=1e-6)
    assert state_1 == pytest.approx(VDD - 0.60, abs=1e-3)


def test_monostable_smooth_inverters():
    forced = np.linspace(0.0, VDD, 901)

    def logistic(x, trip):
        return VDD / (1 + np.exp((x - trip) / 0.05))

    state_0, state_1 = butterfly.lobes(forced, logistic(forced, 0.60), forced, logistic(forced, 1.85))
    assert state_0 < OPEN
    assert state_1 > 1.0


@pytest.mark.parametrize("case", ["rising", "short", "lengths"])
def test_curve_that_is_not_a_transfer_curve(case):
    q, qb_of_q, qb, q_of_qb = curves(0.60, 0.90, points=181)
    if case == "rising":
        qb_of_q = q.copy()
    elif case == "short":
        q, qb_of_q = q[:2], qb_of_q[:2]
    else:
        qb_of_q = qb_of_q[:-1]
    with pytest.raises(MeasureError):
        butterfly.lobes(q, qb_of_q, qb, q_of_qb)

# ---------------------------------------------------------------------------
# Retention
# ---------------------------------------------------------------------------

GRID = [round(0.1 * step, 1) for step in range(10, 0, -1)]


def grid_points(closed, supplies=GRID):
    """(supply, lobe Q = 0, lobe Q = 1) with the Q = 0 lobe shut at the given supplies."""
    return [(supply, 0.0 if supply in closed else supply / 2, supply / 2) for supply in supplies]


@pytest.mark.parametrize("closed, expected", [
    ({0.3, 0.2, 0.1}, 0.4),
    ({0.5, 0.3, 0.2, 0.1}, 0.6),
    ({0.4, 0.1}, 0.5),
], ids=["closes", "closes-twice", "opens-again"])
def test_lowest_open_supply(closed, expected):
    assert retention.lowest_supply(grid_points(closed)) == expected
    assert retention.lowest_supply(grid_points(closed)[::-1]) == expected


@pytest.mark.parametrize("points, message", [
    (grid_points({1.0, 0.2, 0.1}),                   "closed already at the highest supply"),
    (grid_points(set()),                             "open down to 0.100 V"),
    (grid_points({0.1}) + [(0.5, 0.25, 0.25)],       "supply of the grid repeats"),
    (grid_points({0.1}, [0.5]),                      "fewer than two supplies"),
], ids=["closed-at-top", "open-to-bottom", "repeated-supply", "one-supply"])
def test_retention_grid_errors(points, message):
    with pytest.raises(MeasureError, match=message):
        retention.lowest_supply(points)


def test_open_threshold():
    above = 1.5 * OPEN
    below = 0.5 * OPEN
    for lobe, expected in ((above, 0.3), (below, 0.4)):
        points = [(supply, lobe if supply == 0.3 else state_0, state_1)
                  for supply, state_0, state_1 in grid_points({0.2, 0.1})]
        assert retention.lowest_supply(points) == expected


SUPPLIES = [0.6, 0.5, 0.4, 0.3, 0.2, 0.1]


def retention_blocks(trips, supplies=SUPPLIES):
    """One table for each supply, from (read trip, write trip) fractions of it."""
    return [butterfly_block(read * supply, write * supply, supply, 3001)
            for supply, (read, write) in zip(supplies, trips)]


# Open lobes have both trips at VDD / 2. A lobe at 1.5 mV or 0.5 mV at 0.3 V
# puts the lowest open supply on either side of OPEN, and a write-side trip
# above VDD closes the Q = 0 lobe.
@pytest.mark.parametrize("lobe, expected_mv", [(1.5e-3, 300.0), (0.5e-3, 400.0)])
def test_retention_file(lobe, expected_mv, tmp_path, capsys):
    blocks = retention_blocks([(0.5, 0.5)] * 3 + [(lobe / 0.3, 0.5)] + [(0.5, 1.1)] * 2)
    path = write_table(tmp_path / "retention.txt", BUTTERFLY_COLUMNS, blocks)
    assert len(read(path)) == len(SUPPLIES)

    state_0, _ = butterfly.block_lobes(dict(zip(BUTTERFLY_COLUMNS, blocks[3].T)))
    assert state_0 == pytest.approx(lobe, abs=1e-4)

    assert retention.figures(path)["drv_mv"] == pytest.approx(expected_mv, abs=1e-6)
    status, printed, _ = run(["retention", str(path)], capsys)
    assert status == 0
    assert figures(printed) == {"drv_mv": pytest.approx(expected_mv, abs=0.05)}


def test_retention_file_reopening(tmp_path):
    trips = [(0.5, 0.5)] * 2 + [(0.5, 1.1)] + [(0.5, 0.5)] * 2 + [(0.5, 1.1)]
    path = write_table(tmp_path / "retention.txt", BUTTERFLY_COLUMNS, retention_blocks(trips))
    assert retention.figures(path)["drv_mv"] == pytest.approx(500.0, abs=1e-6)


@pytest.mark.parametrize("trips, supplies, message", [
    ([(0.5, 1.1)] + [(0.5, 0.5)] * 5,         SUPPLIES,                       "closed already at the highest supply"),
    ([(0.5, 0.5)] * 6,                        SUPPLIES,                       "open down to 0.100 V"),
    ([(0.5, 0.5)] * 3 + [(0.5, 1.1)] * 3,     [0.6, 0.5, 0.4, 0.4, 0.3, 0.2], "supply of the grid repeats"),
], ids=["closed-at-top", "open-to-bottom", "repeated-supply"])
def test_retention_file_errors(trips, supplies, message, tmp_path, capsys):
    path = write_table(tmp_path / "retention.txt", BUTTERFLY_COLUMNS, retention_blocks(trips, supplies))
    with pytest.raises(MeasureError, match=message):
        retention.figures(path)
    status, printed, error = run(["retention", str(path)], capsys)
    assert status != 0
    assert printed == ""
    assert error.startswith("error: ") and message in error


def test_supply_changing_inside_sweep(tmp_path):
    block = butterfly_block(0.30, 0.30, 0.6, 3001)
    block[-1, 1] = 0.59
    path = write_table(tmp_path / "retention.txt", BUTTERFLY_COLUMNS, [block])
    with pytest.raises(MeasureError, match="supply changes"):
        retention.figures(path)

# ---------------------------------------------------------------------------
# N-curve
# ---------------------------------------------------------------------------

ZEROS = (0.10, 0.70, 1.70)


def check_ncurve(found, zeros=ZEROS):
    point_a, point_b, point_c = zeros
    rising, returning = cubic_peaks(zeros)
    assert found["ncurve_trip_mv"] == pytest.approx(1000 * point_b, abs=0.01)
    assert found["ncurve_wtv1_mv"] == pytest.approx(1000 * (point_b - point_a), abs=0.01)
    assert found["ncurve_wtv0_mv"] == pytest.approx(1000 * (point_c - point_b), abs=0.01)
    assert found["ncurve_wti1_ua"] == pytest.approx(1e6 * rising, rel=1e-3)
    assert found["ncurve_wti0_ua"] == pytest.approx(-1e6 * returning, rel=1e-3)
    assert all(value > 0 for value in found.values())


def test_ncurve_figures():
    # write.sp's sweep: 1.8 mV steps, no zero on a sample
    voltage = np.linspace(0.0, VDD, 1001)
    check_ncurve(ncurve.trip(voltage, cubic(voltage, ZEROS)))


def test_ncurve_zeros_on_samples():
    # a zero that falls on a sample shows no change of sign between neighbors
    voltage = np.linspace(0.0, VDD, 1801)
    current = cubic(voltage, ZEROS)
    current[[100, 700, 1700]] = 0.0
    check_ncurve(ncurve.trip(voltage, current))


# The quintic falls through zero at 0.5 V and at 1.3 V.
@pytest.mark.parametrize("case", ["twice", "rising", "positive"])
def test_ncurve_without_one_fall(case):
    voltage = np.linspace(0.0, VDD, 1001)
    current = {
        "twice":    4e-4 * (voltage - 0.1) * (voltage - 0.5) * (voltage - 0.9) * (voltage - 1.3) * (voltage - 1.7),
        "rising":   1e-4 * (voltage - 0.9),
        "positive": 1e-5 + 1e-4 * voltage,
    }[case]
    with pytest.raises(MeasureError, match="falls through zero"):
        ncurve.trip(voltage, current)


def test_ncurve_voltage_not_rising():
    voltage = np.linspace(VDD, 0.0, 1001)
    with pytest.raises(MeasureError):
        ncurve.trip(voltage, cubic(voltage, ZEROS))


def test_ncurve_file(tmp_path, capsys):
    sweep = np.linspace(0.0, 1.0, 1001)
    voltage = VDD * sweep
    rows = np.column_stack([sweep, np.full_like(sweep, VDD), voltage, cubic(voltage, ZEROS)])
    path = write_table(tmp_path / "ncurve.txt", NCURVE_COLUMNS, [rows])

    status, printed, _ = run(["ncurve", str(path)], capsys)
    assert status == 0
    found = figures(printed)
    assert list(found) == ["ncurve_trip_mv", "ncurve_wtv1_mv", "ncurve_wti1_ua",
                           "ncurve_wtv0_mv", "ncurve_wti0_ua"]
    assert found["ncurve_trip_mv"] == pytest.approx(700.0, abs=0.05)
    assert found["ncurve_wtv1_mv"] == pytest.approx(600.0, abs=0.05)
    assert found["ncurve_wtv0_mv"] == pytest.approx(1000.0, abs=0.5)

# ---------------------------------------------------------------------------
# Tables and the post entry
# ---------------------------------------------------------------------------


def test_appended_blocks(tmp_path):
    first = np.array([[0.0, 1.0], [1.0, 2.0]])
    second = np.array([[0.0, 3.0], [1.0, 4.0], [2.0, 5.0]])
    blocks = read(write_table(tmp_path / "table.txt", ["v-sweep", "v(a)"], [first, second]))
    assert len(blocks) == 2
    assert list(blocks[0]) == ["v-sweep", "v(a)"]
    np.testing.assert_array_equal(blocks[1]["v(a)"], [3.0, 4.0, 5.0])


# butterfly_coarse.txt has both curves falling across one 0.18 V step, the
# read side from Q = 0.54 V to 0.72 V and the write side from QB = 0.90 V to
# 1.08 V. The Q = 0 square rests on (0, 1.08) and reaches the read-side slope
# Q = 0.72 - 0.1 QB, so its side is 0.612 / 1.1 V. The Q = 1 square rests on
# (0.72, 0) and reaches the write-side slope QB = 1.08 - 0.1 Q, so its side
# is 1.008 / 1.1 V.
def test_post_prints_figures(cases, capsys):
    status, printed, error = run(["butterfly", str(cases / "butterfly_coarse.txt")], capsys)
    assert status == 0
    assert error == ""
    assert printed.splitlines() == ["snm_mv = 556.364", "lobe_q0_mv = 556.364", "lobe_q1_mv = 916.364"]
    assert figures(printed)["lobe_q0_mv"] == pytest.approx(1000 * 0.612 / 1.1, abs=0.001)
    assert figures(printed)["lobe_q1_mv"] == pytest.approx(1000 * 1.008 / 1.1, abs=0.001)


@pytest.mark.parametrize("value, printed", [
    (449.996, "snm_mv = 449.996"),
    (450.004, "snm_mv = 450.004"),
    (1039.692, "snm_mv = 1039.69"),
])
def test_figure_keeps_its_side_of_a_limit(value, printed):
    assert line("snm_mv", value) == printed


def test_post_reads_under_signoff_dir(cases, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(cases))
    status, printed, _ = run(["butterfly", "butterfly_coarse.txt"], capsys)
    assert status == 0
    assert figures(printed)["snm_mv"] == pytest.approx(1000 * 0.612 / 1.1, abs=0.001)


@pytest.mark.parametrize("name, message", [
    ("butterfly_missing.txt",     "no such file"),
    ("butterfly_garbled.txt",     "butterfly_garbled.txt:7: 'tran' among the values"),
    ("butterfly_short_row.txt",   "butterfly_short_row.txt:9: 5 values under 6 names"),
    ("butterfly_header_only.txt", "header with no rows under it"),
    ("butterfly_no_header.txt",   "butterfly_no_header.txt:1: data before any header"),
])
def test_post_rejects_bad_table(name, message, cases, capsys):
    status, printed, error = run(["butterfly", str(cases / name)], capsys)
    assert status != 0
    assert printed == ""
    assert error.startswith("error: ")
    assert message in error


def test_post_rejects_two_tables(cases, tmp_path, capsys):
    text = (cases / "butterfly_coarse.txt").read_text()
    path = tmp_path / "butterfly.txt"
    path.write_text(text + text)
    status, printed, error = run(["butterfly", str(path)], capsys)
    assert status != 0
    assert printed == ""
    assert "2 tables, expected one" in error


def test_post_rejects_missing_column(tmp_path, capsys):
    sweep = np.linspace(0.0, 1.0, 11)
    rows = np.column_stack([sweep, np.full_like(sweep, VDD), VDD * sweep, sweep - 0.5])
    path = write_table(tmp_path / "ncurve.txt", ["v-sweep", "v(vdd)", "v(xn.q)", "i(vsweep)"], [rows])
    status, printed, error = run(["ncurve", str(path)], capsys)
    assert status != 0
    assert printed == ""
    assert "no column i(vn)" in error


def test_garbled_row_inside_appended_file(tmp_path):
    path = write_table(tmp_path / "retention.txt", BUTTERFLY_COLUMNS,
                       retention_blocks([(0.5, 0.5)] * 3 + [(0.5, 1.1)] * 3))
    lines = path.read_text().splitlines()
    words = lines[3100].split()
    words[2] = "0.2x"
    lines[3100] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=r"retention\.txt:3101: '0\.2x' among the values"):
        retention.figures(path)

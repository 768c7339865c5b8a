"""The driver fit with R_sw held at the chord, the tables' interpolation, files and the playback bench."""

import math
import re

import numpy as np
import pytest

import listed
from opxtalk import kit, liberty, spice
from opxtalk.pads import characteristic, driver
from opxtalk.benches import drivers
from spoiled import spoiled

CORNER = kit.corner("typ_1p2V_3p3V_25C")
CELL = "sg13g2_IOPadOut16mA"


def crossings_of(t0, tr, rsw, load, edge="rise"):
    """Voltage-level crossings (s) of the model's edge, as a Liberty run records them."""
    times = [t0 + tr * driver.progress_time(share, rsw * load / tr) for share in driver.SHARES]
    return times if edge == "rise" else times[::-1]


def sampled_crossings(t0, tr, rsw, load, step=1e-12):
    """Crossings read off a waveform sampled every step, by linear interpolation as a .meas does."""
    times = np.arange(0.0, t0 + tr + 12 * rsw * load, step)
    volts = np.array([driver.response((t - t0) / tr, rsw * load / tr) for t in times])
    return [float(np.interp(share, volts, times)) for share in driver.SHARES]


# Response and shape

@pytest.mark.parametrize("shape", [0.0, 0.01, 0.138, 0.5, 3.0, 400.0])
@pytest.mark.parametrize("share", driver.SHARES)
def test_progress_time_lands_on_its_share(shape, share):
    assert driver.response(driver.progress_time(share, shape), shape) == pytest.approx(share, abs=1e-12)


def test_shape_ratio_runs_from_its_least_to_the_exponential():
    start = driver.branch_start()
    assert start == pytest.approx(0.1383, abs=1e-3)
    assert driver.shape_ratio(start) == pytest.approx(0.9496, abs=1e-4)
    ratios = [driver.shape_ratio(shape) for shape in np.geomspace(start, driver.largest_shape(), 200)]
    assert all(b > a for a, b in zip(ratios, ratios[1:]))

    # beyond the largest shape the ramp is over before 10%, and the ratio is the exponential's whatever t_r is
    assert driver.response(1.0, driver.largest_shape()) == pytest.approx(0.1)
    for shape in (driver.largest_shape() * 1.01, 50.0):
        assert driver.shape_ratio(shape) == pytest.approx(driver.EXPONENTIAL_RATIO, rel=1e-12)


@pytest.mark.parametrize("share", [0.0, 1.0, -0.1, math.nan])
def test_progress_time_outside_the_edge_fails(share):
    with pytest.raises(driver.DriverError):
        driver.progress_time(share, 0.5)


# Fit of one point

@pytest.mark.parametrize("edge", driver.EDGES)
@pytest.mark.parametrize("t0, tr, rsw, load", [(0.8e-9, 0.3e-9, 160.0, 1e-12), (-1.9e-9, 11.8e-9, 340.0, 20e-12),
                                               (0.75e-9, 0.18e-9, 1000.0, 0.1e-12)])
def test_solve_returns_the_parameters_that_made_the_crossings(edge, t0, tr, rsw, load):
    times = driver.progress_crossings(edge, crossings_of(t0, tr, rsw, load, edge))
    fit = driver.solve(times, load)
    assert fit.t0 == pytest.approx(t0, abs=1e-16)
    assert fit.tr == pytest.approx(tr, rel=1e-9)
    assert fit.rsw == pytest.approx(rsw, rel=1e-8)
    assert fit.error < 1e-16


def test_fit_of_a_sampled_waveform():
    load = 2e-12
    times = driver.progress_crossings("rise", sampled_crossings(0.5e-9, 1.2e-9, 250.0, load))
    fit = driver.solve(times, load)
    assert fit.rsw == pytest.approx(250.0, rel=5e-3)
    assert fit.tr == pytest.approx(1.2e-9, rel=5e-3)


def test_falling_crossings_are_taken_in_the_order_of_the_edge():
    assert list(driver.progress_crossings("fall", [3e-9, 2e-9, 1e-9])) == [1e-9, 2e-9, 3e-9]
    with pytest.raises(driver.DriverError, match="order"):
        driver.progress_crossings("rise", [3e-9, 2e-9, 1e-9])


@pytest.mark.parametrize("crossings", [[1e-9, 2e-9], [1e-9, math.nan, 3e-9], [1e-9, 1e-9, 2e-9], ["x", 1, 2]])
def test_garbled_crossings_fail(crossings):
    with pytest.raises((driver.DriverError, ValueError)):
        driver.progress_crossings("rise", crossings)


def test_unknown_edge_fails():
    with pytest.raises(driver.DriverError, match="edge"):
        driver.progress_crossings("up", [1e-9, 2e-9, 3e-9])


def test_shape_no_resistor_can_give_fails():
    # just below the least ratio, and just at the exponential's, which needs an infinite R C
    least = driver.shape_ratio(driver.branch_start())
    for ratio in (least - 1e-4, driver.EXPONENTIAL_RATIO):
        with pytest.raises(driver.DriverError, match="shape ratio"):
            driver.solve(np.array([0.0, 1e-9, 1e-9 + ratio * 1e-9]), 1e-12)
    assert driver.solve(np.array([0.0, 1e-9, 1e-9 + (least + 1e-4) * 1e-9]), 1e-12).rsw > 0


@pytest.mark.parametrize("load", [0.0, -1e-12, math.nan])
def test_load_must_be_positive(load):
    with pytest.raises(driver.DriverError, match="load"):
        driver.solve(np.array([1e-9, 2e-9, 3.5e-9]), load)


# The chord held, and the crossings where it is too slow

# a 16 mA pad's edge of design review row 12, whose R C lies far below t_r, and a current-limited edge into a
# large load, which is faster than its chord and the load give
RAMP_LED = (0.75e-9, 0.3e-9, 160.0, 0.1e-12)
LIMITED = (0.5e-9, 9e-9, 120.0, 20e-12)


def test_held_fit_keeps_the_50_percent_crossing_and_the_10_to_90_time():
    t0, tr, rsw, load = RAMP_LED
    times = driver.progress_crossings("rise", crossings_of(*RAMP_LED))
    for held_at in (0.5 * rsw, rsw, 2 * rsw):
        held = driver.fit_held(times, load, held_at)
        assert driver.crossing_of(held.t0, held.tr, held.rsw, load * 1e12) == pytest.approx(times[1], abs=1e-17)
        spans = [driver.crossing_of(held.t0, held.tr, held.rsw, load * 1e12, share) for share in (0.1, 0.9)]
        assert spans[1] - spans[0] == pytest.approx(times[2] - times[0], abs=1e-17)

    # the fit's error is its largest miss of the three crossings with R held
    held = driver.fit_held(times, load, 2 * rsw)
    misses = [abs(driver.crossing_of(held.t0, held.tr, held.rsw, load * 1e12, share) - time)
              for share, time in zip(driver.SHARES, times)]
    assert held.error == pytest.approx(max(misses), rel=1e-9) and held.error > 1e-13


def test_held_fit_of_an_edge_far_slower_than_its_r_c():
    """A 30 mA pad falling into 0.1 pF, where R C is 3.4 ps under a 1.14 ns ramp."""
    times = driver.progress_crossings("fall", crossings_of(1e-9, 1.14e-9, 34.0, 0.1e-12, "fall"))
    held = driver.fit_held(times, 0.1e-12, 34.0)
    assert (held.t0, held.tr) == (pytest.approx(1e-9, abs=1e-16), pytest.approx(1.14e-9, rel=1e-9))


def test_a_ramp_led_edge_holds_its_chord_where_the_crossings_would_give_another_r():
    t0, tr, rsw, load = RAMP_LED
    times = crossings_of(*RAMP_LED)

    # the branch that the crossings fit keeps meets them exactly with another R
    other = driver.solve(driver.progress_crossings("rise", times), load)
    assert other.error < 1e-16 and other.rsw > 3 * rsw

    fit, source = driver.fit_point("rise", times, load, chord=rsw)
    assert source == "chord"
    assert fit.rsw == rsw and fit.error < 1e-15
    assert (fit.t0, fit.tr) == (pytest.approx(t0, abs=1e-16), pytest.approx(tr, rel=1e-9))


@pytest.mark.parametrize("edge", driver.EDGES)
def test_crossings_stand_in_just_past_the_chord_that_is_too_slow(edge):
    t0, tr, rsw, load = LIMITED
    times = crossings_of(*LIMITED, edge=edge)
    span = max(times) - min(times)
    limit = span / (load * math.log(9))

    held, source = driver.fit_point(edge, times, load, chord=limit * 0.999)
    assert source == "chord" and held.rsw == limit * 0.999
    exact, source = driver.fit_point(edge, times, load, chord=limit * 1.001)
    assert source == "crossings"
    assert (exact.t0, exact.tr, exact.rsw) == (pytest.approx(t0, abs=1e-16), pytest.approx(tr, rel=1e-8),
                                               pytest.approx(rsw, rel=1e-8))


@pytest.mark.parametrize("chord", [0.0, -5.0, math.nan])
def test_chord_must_be_positive(chord):
    with pytest.raises(driver.DriverError, match="chord"):
        driver.fit_point("rise", crossings_of(*RAMP_LED), RAMP_LED[3], chord=chord)


# Tables and their interpolation

SLEWS, LOADS = [0.1, 0.4, 1.0], [0.5, 2.0, 10.0]


def surface(slew, load):
    """A figure whose four corners differ in every interval and which is not bilinear."""
    return 100 + 7 * slew + 3 * load + 2 * slew * load + slew ** 2


def table_of(values, edge="rise", cell=CELL):
    grid = {(s, l): values(s, l) for s in SLEWS for l in LOADS}
    return driver.Table(cell, edge, SLEWS, LOADS, {p: v * 1e-12 for p, v in grid.items()},
                        {p: v * 2e-12 for p, v in grid.items()}, dict(grid), {p: "chord" for p in grid},
                        {p: 0.0 for p in grid})


def by_hand(slew, load):
    i = 0 if slew <= SLEWS[1] else 1
    j = 0 if load <= LOADS[1] else 1
    u = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    f = [[surface(SLEWS[i + a], LOADS[j + b]) for b in (0, 1)] for a in (0, 1)]
    return (1 - u) * (1 - v) * f[0][0] + (1 - u) * v * f[0][1] + u * (1 - v) * f[1][0] + u * v * f[1][1]


@pytest.mark.parametrize("slew, load", [(0.25, 1.1), (0.7, 6.0), (0.1, 7.0), (0.33, 10.0), (1.0, 2.0),
                                        (0.4, 2.0)])
def test_bilinear_off_the_grid_in_both_axes_and_the_last_interval(slew, load):
    tables = {(CELL, "rise"): table_of(surface)}
    assert driver.r_sw(tables, CELL, "rise", slew, load) == pytest.approx(by_hand(slew, load), rel=1e-12)
    t0, tr, rsw = driver.parameters(tables, CELL, "rise", slew, load)
    assert (t0, tr) == (pytest.approx(by_hand(slew, load) * 1e-12), pytest.approx(by_hand(slew, load) * 2e-12))


@pytest.mark.parametrize("slew, load", [(0.0999, 1.0), (1.001, 1.0), (0.5, 0.499), (0.5, 10.01), (math.nan, 1.0)])
def test_outside_the_grid_is_an_error(slew, load):
    with pytest.raises(driver.DriverError):
        driver.r_sw({(CELL, "rise"): table_of(surface)}, CELL, "rise", slew, load)


def test_r_sw_reads_the_edge_asked_for():
    tables = {(CELL, "rise"): table_of(lambda s, l: 1000.0, "rise"),
              (CELL, "fall"): table_of(lambda s, l: 100.0, "fall")}
    assert driver.r_sw(tables, CELL, "rise", 0.3, 3.0) == pytest.approx(1000.0)
    assert driver.r_sw(tables, CELL, "fall", 0.3, 3.0) == pytest.approx(100.0)
    assert driver.parameters(tables, CELL, "fall", 0.3, 3.0)[2] == pytest.approx(100.0)
    with pytest.raises(driver.DriverError, match="no rise edge"):
        driver.r_sw({(CELL, "fall"): tables[CELL, "fall"]}, CELL, "rise", 0.3, 3.0)


# Files

def test_model_file_round_trip(tmp_path):
    tables = [table_of(surface, "rise"), table_of(lambda s, l: surface(s, l) / 2, "fall")]
    path = driver.write(tables, CORNER, tmp_path / "drivers.csv", "opxtalk drivers")
    assert path.read_text().splitlines()[0].startswith("# written by `opxtalk drivers`")
    found = driver.read(path, CORNER.name)
    for table in tables:
        again = found[CELL, table.edge]
        assert (again.slews, again.loads) == (SLEWS, LOADS)
        for point in table.rsw:
            assert again.rsw[point] == pytest.approx(table.rsw[point], rel=1e-6)
            assert again.t0[point] == pytest.approx(table.t0[point], rel=1e-6)


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change", [
    lambda text: garble(text, "# written by", "# made by"),
    lambda text: garble(text, "rsw_ohm", "r_ohm"),
    lambda text: garble(text, ",chord,", ",guess,"),
    lambda text: garble(text, ",chord,", ",chord"),
    lambda text: garble(text, f"{CELL},rise,0.1,0.5,", f"{CELL},rise,0.1,0.5x,"),
    lambda text: garble(text, f"{CELL},rise,0.1,0.5,", "nokit_pad,rise,0.1,0.5,"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(f"{CELL},fall,1,10,")),
    lambda text: text + text.splitlines()[-1] + "\n",
    lambda text: "",
])
def test_garbled_model_file_fails(tmp_path, change):
    path = driver.write([table_of(surface, "rise"), table_of(surface, "fall")], CORNER, tmp_path / "d.csv", "x")
    path.write_text(change(path.read_text()))
    with pytest.raises((driver.DriverError, Exception)) as caught:
        driver.read(path, CORNER.name)
    assert caught.type is not AssertionError


@pytest.mark.parametrize("tail", ["", "\n\n"])
def test_model_file_of_its_header_alone_names_the_line_where_rows_begin(tmp_path, tail):
    path = driver.write([table_of(surface)], CORNER, tmp_path / "d.csv", "x")
    path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n" + tail)
    with pytest.raises(driver.DriverError,
                       match=re.escape(f"{path} holds only its header, and its rows should begin at line 3")):
        driver.read(path, CORNER.name)


def test_model_file_of_another_corner_or_none_fails(tmp_path):
    path = driver.write([table_of(surface)], CORNER, tmp_path / "d.csv", "x")
    with pytest.raises(driver.DriverError, match="not the driver model"):
        driver.read(path, "slow_1p08V_3p0V_125C")
    with pytest.raises(driver.DriverError, match="cannot read"):
        driver.read(tmp_path / "none.csv")


def test_crossings_file_is_read_and_checked(tmp_path):
    head = "cell,corner,edge,input_slew_ns,load_pf,t10_ns,t50_ns,t90_ns\n"
    row = f"{CELL},{CORNER.name},rise,0.1,0.5,1.0,1.2,1.5\n"
    path = tmp_path / "c.csv"
    path.write_text(head + row)
    assert driver.read_crossings(path) == {("rise", 0.1, 0.5): pytest.approx((1.0e-9, 1.2e-9, 1.5e-9), rel=1e-15)}
    for text in (head + row + row, head + row.replace("1.2,", "x,"), head + row.replace(CELL, "other"), head,
                 head + row.replace("rise", "up"), head.replace("t50_ns", "t55_ns") + row):
        if "other" in text:
            text = head + row + text.splitlines()[1].replace("0.5,", "1,") + "\n"
        path.write_text(text)
        with pytest.raises(driver.DriverError):
            driver.read_crossings(path)
    with pytest.raises(driver.DriverError, match="cannot read"):
        driver.read_crossings(tmp_path / "none.csv")


def test_hole_in_the_crossing_grid_fails():
    crossings = {("rise", s, l): (1e-9, 2e-9, 3e-9) for s in SLEWS for l in LOADS if (s, l) != (0.4, 2.0)}
    with pytest.raises(driver.DriverError, match="no point at slew 0.4"):
        driver.grid_of(crossings, "rise")


# Loads below the Liberty grid

def table_loads(cell):
    return [*driver.DRIVER_ONLY_LOADS, *liberty.cell_of(cell).arc("c2p_pad").loads]


def test_table_loads_are_the_driver_only_loads_then_the_liberty_loads(monkeypatch, tmp_path):
    arc = liberty.cell_of(CELL).arc("c2p_pad")
    slews = [0.05, 0.4]
    t0, tr, rsw = 0.8e-9, 0.3e-9, 70.0

    # the Liberty's crossings at two slews, as characterise writes them
    rows = ["cell,corner,edge,input_slew_ns,load_pf,t10_ns,t50_ns,t90_ns"]
    for slew in slews:
        for load in arc.loads:
            for edge in driver.EDGES:
                times = crossings_of(t0, tr, rsw, load * 1e-12, edge)
                rows.append(f"{CELL},{CORNER.name},{edge},{slew:g},{load:g},"
                            + ",".join(f"{time * 1e9:.6f}" for time in times))
    path = tmp_path / "lib" / CORNER.name / f"{CELL}.crossings.csv"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(rows) + "\n")

    asked = []

    def each(function, jobs, what=""):
        assert function is liberty.measure_point
        asked.extend(jobs)
        return [{f"cross{share}_{edge}": time for edge in driver.EDGES
                 for share, time in zip((10, 50, 90), crossings_of(t0, tr, rsw, load * 1e-12, edge))}
                for _, _, _, _, load, _ in jobs]

    monkeypatch.setattr(spice, "each", each)
    crossings = driver.crossings_of(CELL, CORNER, tmp_path / "lib", tmp_path / "runs")
    for edge in driver.EDGES:
        table = driver.fit_table(CELL, edge, crossings, 0.9 * rsw)
        assert (table.slews, table.loads) == (slews, table_loads(CELL))

    # the Liberty's own deck and run folders, at its slews
    assert all(job[1] is arc and job[2] is CORNER for job in asked)
    assert [job[-1] for job in asked] == [liberty.run_folder(tmp_path / "runs", CORNER, CELL, "c2p_pad", slew, load)
                                          for slew in slews for load in driver.DRIVER_ONLY_LOADS]


def bent(slew, load):
    """The test surface with a square root in the load added, so that a wrong load interval shows."""
    return surface(slew, load) + 40 * math.sqrt(load)


def full_table(values, cell=CELL):
    slews, loads = list(liberty.C2P_SLEWS), table_loads(cell)
    grid = {(s, l): values(s, l) for s in slews for l in loads}
    return driver.Table(cell, "rise", slews, loads, {p: v * 1e-12 for p, v in grid.items()},
                        {p: v * 2e-12 for p, v in grid.items()}, dict(grid), {p: "chord" for p in grid},
                        {p: 0.0 for p in grid})


@pytest.mark.parametrize("slew, load, slew_ends, load_ends", [
    (0.3, 0.015, (0.2, 0.4), (0.01, 0.02)),
    (0.07, 0.03, (0.05, 0.1), (0.02, 0.05)),
    (2.0, 0.08, (1.6, 2.5), (0.05, 0.1)),
])
def test_bilinear_off_the_grid_below_the_liberty_loads(slew, load, slew_ends, load_ends):
    tables = {(CELL, "rise"): full_table(bent)}
    corners = [[bent(s, l) for l in load_ends] for s in slew_ends]
    assert len({value for row in corners for value in row}) == 4
    u = (slew - slew_ends[0]) / (slew_ends[1] - slew_ends[0])
    v = (load - load_ends[0]) / (load_ends[1] - load_ends[0])
    expected = ((1 - u) * (1 - v) * corners[0][0] + (1 - u) * v * corners[0][1] + u * (1 - v) * corners[1][0]
                + u * v * corners[1][1])
    assert driver.r_sw(tables, CELL, "rise", slew, load) == pytest.approx(expected, rel=1e-12)
    t0, tr, _ = driver.parameters(tables, CELL, "rise", slew, load)
    assert (t0, tr) == (pytest.approx(expected * 1e-12, rel=1e-12), pytest.approx(expected * 2e-12, rel=1e-12))


@pytest.mark.parametrize("load", [0.00999, 0.005, 0.0])
def test_load_below_the_first_driver_only_load_is_refused(load):
    tables = {(CELL, "rise"): full_table(bent)}
    with pytest.raises(driver.DriverError, match="outside the table's 0.01 to 20"):
        driver.parameters(tables, CELL, "rise", 0.3, load)
    assert driver.r_sw(tables, CELL, "rise", 0.2, 0.01) == pytest.approx(bent(0.2, 0.01), rel=1e-12)


@pytest.mark.parametrize("corner", kit.corners(), ids=lambda corner: corner.name)
def test_liberty_keeps_its_c2p_loads(corner):
    text = (kit.ROOT / "lib" / f"opxtalk_{corner.name}.lib").read_text()
    for cell in characteristic.CELLS:
        loads = liberty.cell_of(cell).arc("c2p_pad").loads
        assert loads == ((0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 30) if cell.endswith("30mA") else
                         (0.1, 0.2, 0.5, 1, 2, 5, 10, 20))
        # the templates of the arc and every table that names them
        name = re.escape(cell.removeprefix("sg13g2_"))
        found = re.findall(rf'_{name}_c2p_pad\) {{\n(?:[^\n]*variable_[12][^\n]*\n)*\s*index_1 \("[^"]*"\);\n'
                           r'\s*index_2 \("([^"]*)"\);', text)
        assert len(found) == 10, cell
        assert set(found) == {", ".join(f"{load:g}" for load in loads)}, cell


# The bench

def test_bound_is_five_percent_or_two_picoseconds_just_past_each():
    long, short = 1e-9, 20e-12
    assert driver.Comparison(CELL, "rise", 0.3, 1.0, long + 49.9e-12, long).share < 1
    assert driver.Comparison(CELL, "rise", 0.3, 1.0, long - 50.1e-12, long).share > 1
    assert driver.Comparison(CELL, "fall", 0.3, 1.0, short + 1.99e-12, short).share < 1
    assert driver.Comparison(CELL, "fall", 0.3, 1.0, short - 2.01e-12, short).share > 1


def test_report_gives_the_worst_in_either_order_and_counts_midpoints():
    small = driver.Comparison(CELL, "rise", 0.3, 1.0, 1.00e-9, 1.0e-9)
    large = driver.Comparison("sg13g2_IOPadOut4mA", "fall", 0.6, 3.0, 1.03e-9, 1.0e-9)
    same_point = driver.Comparison(CELL, "fall", 0.3, 1.0, 1.01e-9, 1.0e-9)
    for order in ([small, large, same_point], [same_point, large, small]):
        lines = drivers.report(order, CORNER.name)
        assert lines[0] == "delay_error_of_bound_pct = 60"
        assert lines[1] == "points = 2"
    with pytest.raises(driver.DriverError, match="no midpoint"):
        drivers.report([], CORNER.name)


def empty_tables(cells):
    return {(cell, edge): driver.Table(cell, edge, list(driver.liberty.C2P_SLEWS), table_loads(cell), {}, {}, {}, {},
                                       {})
            for cell in cells for edge in driver.EDGES}


def test_ci_sample_spreads_over_three_strengths_at_their_largest_loads():
    cells = {cell for cell, _, _ in drivers.CI_SAMPLE}
    assert {cell.rsplit("Out", 1)[1] for cell in cells} == {"4mA", "16mA", "30mA"}
    points = drivers.sample_points(empty_tables(cells))
    midpoints = [point for point in points if point[3] == driver.MIDPOINT]
    assert len(midpoints) == len(drivers.CI_SAMPLE)
    for cell in cells:
        largest = liberty.cell_of(cell).arc("c2p_pad").loads[-2:]
        mine = [load for name, _, load, _ in midpoints if name == cell]
        assert len(mine) >= 4 and mine.count(sum(largest) / 2) >= 3
        assert len([load for load in mine if load < liberty.cell_of(cell).arc("c2p_pad").loads[0]]) == 1

    # one grid point of each pad plays the library's own subcircuit of that point
    grid = [(cell, slew, load) for cell, slew, load, kind in points if kind == driver.GRID]
    assert sorted(grid) == sorted((cell, 0.02, 0.01) for cell in cells)


def test_ci_sample_keeps_its_liberty_midpoints_and_adds_one_below_a_pad():
    """The load intervals moved by three with the driver-only loads; the midpoints stayed where they were."""
    cells = {cell for cell, _, _ in drivers.CI_SAMPLE}
    points = [(cell, round(slew, 9), round(load, 9))
              for cell, slew, load, kind in drivers.sample_points(empty_tables(cells)) if kind == driver.MIDPOINT]
    assert points == [
        ("sg13g2_IOPadOut4mA", 0.035, 15), ("sg13g2_IOPadOut4mA", 0.3, 15), ("sg13g2_IOPadOut4mA", 2.05, 15),
        ("sg13g2_IOPadOut4mA", 0.15, 0.35), ("sg13g2_IOPadOut4mA", 0.3, 0.075),
        ("sg13g2_IOPadOut16mA", 0.035, 15), ("sg13g2_IOPadOut16mA", 0.3, 15), ("sg13g2_IOPadOut16mA", 2.05, 15),
        ("sg13g2_IOPadOut16mA", 0.6, 0.75), ("sg13g2_IOPadOut16mA", 2.05, 0.035),
        ("sg13g2_IOPadInOut30mA", 0.035, 25), ("sg13g2_IOPadInOut30mA", 0.3, 25), ("sg13g2_IOPadInOut30mA", 2.05, 25),
        ("sg13g2_IOPadInOut30mA", 0.075, 1.5), ("sg13g2_IOPadInOut30mA", 0.15, 0.015)]


def test_left_out_pad_drops_its_points_without_replacement():
    cells = {cell for cell, _, _ in drivers.CI_SAMPLE} - {CELL}
    points = drivers.sample_points(empty_tables(cells))
    midpoints = [point for point in points if point[3] == driver.MIDPOINT]
    assert len(midpoints) == sum(cell != CELL for cell, _, _ in drivers.CI_SAMPLE)
    assert all(cell != CELL for cell, _, _, _ in points)
    with pytest.raises(driver.DriverError, match="interval"):
        driver.midpoint(table_of(surface), 2, 0)


def test_last_interval_is_minus_one_on_both_axes():
    assert driver.midpoint(table_of(surface), -1, -1) == (0.7, 6.0)
    assert driver.midpoint(table_of(surface), 0, -1) == (0.25, 6.0)
    with pytest.raises(driver.DriverError, match="interval"):
        driver.midpoint(table_of(surface), -3, 0)


def test_missing_sample_pad_fails_unless_a_pending_row_names_it(tmp_path):
    cells = [cell for cell, _, _ in drivers.CI_SAMPLE]
    tables = empty_tables(dict.fromkeys(cells))
    pending = tmp_path / "pending"
    pending.write_text("# open items\n")
    assert drivers.missing_pads(tables, CORNER.name, pending=pending) == []

    del tables[cells[-1], "fall"]
    assert drivers.missing_pads(tables, CORNER.name, pending=pending) == [(cells[-1], "fall")]
    pending.write_text(f"opxtalk-spec:drivers:{cells[-1]}/fall/slow_1p08V_3p0V_125C  another corner\n")
    assert drivers.missing_pads(tables, CORNER.name, pending=pending) == [(cells[-1], "fall")]
    pending.write_text(f"opxtalk-spec:drivers:{cells[-1]}/fall/{CORNER.name}  misses by 120% of the bound\n")
    assert drivers.missing_pads(tables, CORNER.name, pending=pending) == []
    with pytest.raises(kit.KitError, match="pending"):
        drivers.missing_pads(tables, CORNER.name, pending=tmp_path / "none")


def model_files(tmp_path, tables):
    table_path = driver.write(tables, CORNER, tmp_path / f"drivers_{CORNER.name}.csv", "opxtalk drivers")
    library_path = driver.write_library(tables, CORNER, tmp_path / f"drivers_{CORNER.name}.sp", "opxtalk drivers")
    return table_path, library_path


def test_library_must_be_the_one_its_table_gives(tmp_path):
    tables = [table_of(surface, "rise"), table_of(lambda s, l: surface(s, l) / 2, "fall")]
    table_path, library_path = model_files(tmp_path, tables)
    found = driver.read(table_path, CORNER.name)
    driver.check_library(found, CORNER, library_path)

    text = library_path.read_text()
    lines = text.splitlines(keepends=True)
    for damaged, match in (("".join(lines[:len(lines) // 2]), "lines where"), (text[:len(text) // 2], "where the table"),
                           (text.replace("rsw=", "rsw=1", 1), "where the table"), ("", "naming its command")):
        library_path.write_text(damaged)
        with pytest.raises(driver.DriverError, match=match):
            driver.check_library(found, CORNER, library_path)
    with pytest.raises(driver.DriverError, match="cannot read"):
        driver.check_library(found, CORNER, tmp_path / "none.sp")


def test_library_check_reads_the_files_and_not_the_function_that_reads_r_sw(tmp_path, monkeypatch):
    """A fault in r_sw must reach the playback, where the bench judges it, and not stop the bench before it."""
    tables = [table_of(surface, "rise"), table_of(lambda s, l: surface(s, l) / 2, "fall")]
    table_path, library_path = model_files(tmp_path, tables)
    found = driver.read(table_path, CORNER.name)
    monkeypatch.setattr(driver, "r_sw", lambda tables, cell, edge, slew, load: 1.0)
    assert driver.library(found.values(), CORNER, "opxtalk drivers") != library_path.read_text()
    driver.check_library(found, CORNER, library_path)


def bench_files(tmp_path, cut=None):
    """Model files of the bench's three pads in tmp_path; cut keeps only the rows before the second pad."""
    tables = []
    for cell in dict.fromkeys(cell for cell, _, _ in drivers.CI_SAMPLE):
        for edge in driver.EDGES:
            table = table_of(surface, edge, cell)
            table.slews = list(driver.liberty.C2P_SLEWS)
            table.loads = table_loads(cell)
            points = [(s, l) for s in table.slews for l in table.loads]
            table.t0, table.tr = {p: 1e-9 for p in points}, {p: 0.5e-9 for p in points}
            table.rsw, table.source = {p: 100.0 for p in points}, {p: "chord" for p in points}
            table.error = {p: 0.0 for p in points}
            tables.append(table)
    table_path, library_path = model_files(tmp_path, tables)
    if cut == "csv":
        lines = table_path.read_text().splitlines(keepends=True)
        pad = next(cell for cell, _, _ in drivers.CI_SAMPLE if cell != drivers.CI_SAMPLE[0][0])
        second = next(n for n, line in enumerate(lines) if line.startswith(pad))
        table_path.write_text("".join(lines[:second]))
    elif cut == "sp":
        lines = library_path.read_text().splitlines(keepends=True)
        library_path.write_text("".join(lines[:len(lines) * 2 // 3]))
    return table_path, library_path


@pytest.mark.parametrize("cut", ["csv", "sp", "csv and sp"])
def test_bench_fails_on_model_files_cut_short(tmp_path, monkeypatch, capsys, cut):
    table_path, library_path = bench_files(tmp_path, cut="csv" if cut.startswith("csv") else "sp")
    if cut == "csv and sp":
        # the library written again from the cut table, so that only the missing pads are left to fail
        driver.write_library(driver.read(table_path, CORNER.name).values(), CORNER, library_path, "opxtalk drivers")
    played = []
    monkeypatch.setattr(driver, "compare", lambda *args, **kwargs: played.append(args) or [])
    monkeypatch.setattr(kit, "write_netlist", lambda: None)
    assert drivers.main(["--corner", CORNER.name, "--models", str(tmp_path)]) == 1
    assert played == []
    error = capsys.readouterr().err
    # a table cut short no longer gives the whole library, and once the library follows it, the pads are missing
    expected = {"csv": "where the table gives", "sp": "lines where", "csv and sp": "no row of signoff/pending"}
    assert expected[cut] in error


def test_bench_runs_whole_model_files(tmp_path, monkeypatch, capsys):
    bench_files(tmp_path)
    played = []

    def compare(tables, corner, points, library_path, root=None):
        played.extend(points)
        return [driver.Comparison(cell, "rise", slew, load, 1.01e-9, 1e-9, kind) for cell, slew, load, kind in points]

    monkeypatch.setattr(driver, "compare", compare)
    monkeypatch.setattr(kit, "write_netlist", lambda: None)
    assert drivers.main(["--corner", CORNER.name, "--models", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:2] == ["delay_error_of_bound_pct = 20", f"points = {len(drivers.CI_SAMPLE)}"]
    assert len(played) == len(drivers.CI_SAMPLE) + 3


def test_subcircuit_played_in_ngspice_meets_the_closed_form(tmp_path):
    """A second simulation of the model file: ngspice's 50% crossing against the closed form."""
    rise = table_of(lambda s, l: 300.0 + 10 * s + 5 * l, "rise")
    fall = table_of(lambda s, l: 250.0 + 20 * s + 4 * l, "fall")
    for table, offset in ((rise, -2.0), (fall, 0.9)):
        table.t0 = {p: (offset + 0.1 * p[0]) * 1e-9 for p in table.t0}
        table.tr = {p: (0.2 + 0.3 * p[1]) * 1e-9 for p in table.tr}
    tables = {(CELL, "rise"): rise, (CELL, "fall"): fall}
    path = driver.write_library([rise, fall], CORNER, tmp_path / "drivers.sp", "opxtalk drivers")
    assert path.read_text().count(".subckt ") == 1 + 2 * len(SLEWS) * len(LOADS)

    # off the grid, where the deck's at must cover the rise's negative t_0
    slew, load = 0.55, 4.0
    deck, names, _, at = driver.playback_deck(tables, CELL, CORNER, slew, load, path)
    values = spice.run(tmp_path / "run", deck, names)
    for edge in driver.EDGES:
        expected = driver.crossing_of(*driver.parameters(tables, CELL, edge, slew, load), load)
        assert values[f"p50_{edge}"] - at == pytest.approx(expected, abs=0.1e-12)

    # at a grid point, the library's own subcircuit of that point
    slew, load = SLEWS[1], LOADS[2]
    deck, names, _, at = driver.playback_deck(tables, CELL, CORNER, slew, load, path, driver.GRID)
    assert "opxtalk_thevenin" not in deck.split(".include", 1)[1]
    values = spice.run(tmp_path / "grid", deck, names)
    for edge in driver.EDGES:
        expected = driver.crossing_of(*driver.parameters(tables, CELL, edge, slew, load), load)
        assert values[f"p50_{edge}"] - at == pytest.approx(expected, abs=0.1e-12)


def test_held_r_too_slow_for_the_edge_fails_just_past_the_limit():
    load, span = 1e-12, 500e-12
    times = np.array([1e-9, 1.2e-9, 1e-9 + span])
    limit = span / (load * math.log(9))
    assert driver.fit_held(times, load, limit * 0.999).tr > 0
    with pytest.raises(driver.DriverError, match="too slow"):
        driver.fit_held(times, load, limit * 1.001)
    for rsw in (0.0, math.nan):
        with pytest.raises(driver.DriverError, match="not positive"):
            driver.fit_held(times, load, rsw)


def test_worst_by_edge_in_either_order():
    low = driver.Comparison(CELL, "rise", 0.3, 1.0, 1.00e-9, 1.0e-9)
    high = driver.Comparison(CELL, "rise", 0.6, 3.0, 1.06e-9, 1.0e-9)
    other = driver.Comparison(CELL, "fall", 0.6, 3.0, 1.02e-9, 1.0e-9)
    for order in ([low, high, other], [other, high, low]):
        worst = driver.worst_by_edge(order)
        assert worst[CELL, "rise"] == pytest.approx(1.2) and worst[CELL, "fall"] == pytest.approx(0.4)


def test_switch_over_takes_the_worst_midpoint_whose_corners_mix_sources_in_either_order():
    table = table_of(lambda s, l: 100.0)
    table.source[1.0, 10.0] = "crossings"
    tables = {(CELL, "rise"): table}
    assert driver.mixed(table, 0.7, 6.0) and not driver.mixed(table, 0.25, 1.25) and not driver.mixed(table, 0.7, 1.25)
    across = driver.Comparison(CELL, "rise", 0.7, 6.0, 1.03e-9, 1e-9)
    worse_elsewhere = driver.Comparison(CELL, "rise", 0.25, 1.25, 1.04e-9, 1e-9)
    grid = driver.Comparison(CELL, "rise", 1.0, 10.0, 1.2e-9, 1e-9, driver.GRID)
    for order in ([across, worse_elsewhere, grid], [grid, worse_elsewhere, across]):
        assert driver.switch_over(order, tables) == {(CELL, "rise"): across}
    assert driver.crossing_places(table) == "1 ns and 10 pF"
    for slew in SLEWS:
        table.source[slew, 0.5] = "crossings"
    assert driver.crossing_places(table).startswith("every slew at 0.5 pF; ")


# The committed model

CORNERS = kit.corners()


def committed(corner):
    table_path, library_path = driver.model_paths(corner)
    return driver.read(table_path, corner.name), library_path.read_text()


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_committed_library_is_the_one_its_table_gives(corner):
    tables, text = committed(corner)
    command = re.match(r"\* written by `(.+?)`", text)[1]
    assert driver.library(tables.values(), corner, command) == text


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_every_driver_pad_and_edge_is_in_the_model_or_pending(corner):
    tables, _ = committed(corner)
    for cell in characteristic.CELLS:
        for edge in driver.EDGES:
            key = f"opxtalk-spec:drivers:{cell}/{edge}/{corner.name}"
            assert ((cell, edge) in tables) != bool(listed.row(key)), key
            if (cell, edge) in tables:
                assert tables[cell, edge].loads == table_loads(cell)
                with pytest.raises(driver.DriverError, match="outside the table's 0.01"):
                    driver.parameters(tables, cell, edge, 0.2, 0.0099)


def test_library_and_playback_read_r_sw_through_its_one_function(monkeypatch, tmp_path):
    tables = {(CELL, "rise"): table_of(surface, "rise"), (CELL, "fall"): table_of(surface, "fall")}
    monkeypatch.setattr(driver, "r_sw", lambda tables, cell, edge, slew, load: 4321.0 if edge == "rise" else 1234.0)
    text = driver.library(tables.values(), CORNER, "opxtalk drivers")
    assert text.count("rsw=4321 ") == text.count("rsw=1234 ") == len(SLEWS) * len(LOADS)
    deck, _, _, _ = driver.playback_deck(tables, CELL, CORNER, 0.3, 3.0, tmp_path / "drivers.sp")
    assert "rsw=4321 " in deck and "rsw=1234 " in deck


def test_characterise_of_one_arc_writes_only_its_crossings(monkeypatch, tmp_path):
    from opxtalk import cli

    figures = {f"cross{share}_{edge}": share * 1e-11 if edge == "rise" else (100 - share) * 1e-11
               for share in (10, 50, 90) for edge in driver.EDGES}
    asked = []

    def characterise(cell, corner, root, levels, only):
        asked.append((cell, only))
        return {"arcs": {"c2p_pad": {"slews": [0.1], "loads": [1.0], "grid": {(0.1, 1.0): figures}, "checked": {}}},
                "leakage": None}

    monkeypatch.setattr(kit, "write_netlist", lambda: None)
    monkeypatch.setattr(liberty, "characterise", characterise)
    monkeypatch.setattr(liberty, "worst_centre", lambda table: (0.1, "delay_rise", 0.1, 1.0))
    assert cli.main(["characterise", "--arc", "c2p_pad", "--cell", CELL, "--cell", "sg13g2_IOPadIn",
                     "--corner", CORNER.name, "--out", str(tmp_path)]) == 0

    # the input pad has no such arc and is not run
    assert asked == [(CELL, ["c2p_pad"])]
    written = sorted(path.name for path in (tmp_path / "lib" / CORNER.name).iterdir())
    assert written == [f"{CELL}.crossings.csv"]
    crossings = driver.read_crossings(tmp_path / "lib" / CORNER.name / f"{CELL}.crossings.csv")
    assert crossings["fall", 0.1, 1.0] == pytest.approx((0.9e-9, 0.5e-9, 0.1e-9))


def test_bench_reuses_the_characterisers_run_folders(monkeypatch, tmp_path):
    seen = []

    def first_batch(function, jobs, what=""):
        seen.append([job[-1] for job in jobs])
        raise StopIteration

    monkeypatch.setattr(spice, "each", first_batch)
    with pytest.raises(StopIteration):
        liberty.characterise(CELL, CORNER, tmp_path, only=["c2p_pad"])
    with pytest.raises(StopIteration):
        driver.compare({}, CORNER, [(CELL, 0.02, 0.1, driver.GRID)], tmp_path / "drivers.sp", tmp_path)
    grid, bench = seen
    assert bench[0] in grid


# Files with bytes that are not UTF-8

def test_undecodable_crossings_are_refused(tmp_path):
    path = tmp_path / "c.csv"
    path.write_text("cell,corner,edge,input_slew_ns,load_pf,t10_ns,t50_ns,t90_ns\n"
                    f"{CELL},{CORNER.name},rise,0.1,0.5,1.0,1.2,1.5\n")
    words = spoiled(path, "rise")
    assert words.endswith("(line 2) is not UTF-8")
    with pytest.raises(driver.DriverError, match=re.escape(f"cannot read the crossings {words}")):
        driver.read_crossings(path)


@pytest.mark.parametrize("old", ["# written by", ",chord,", "rsw_ohm"])
def test_undecodable_model_file_is_refused(tmp_path, old):
    path = driver.write([table_of(surface, "rise"), table_of(surface, "fall")], CORNER, tmp_path / "d.csv", "x")
    words = spoiled(path, old)
    with pytest.raises(driver.DriverError, match=re.escape(f"cannot read the driver model {words}")):
        driver.read(path, CORNER.name)


def test_undecodable_library_is_refused(tmp_path):
    tables = [table_of(surface, "rise"), table_of(lambda s, l: surface(s, l) / 2, "fall")]
    table_path, library_path = model_files(tmp_path, tables)
    found = driver.read(table_path, CORNER.name)
    words = spoiled(library_path, "rsw=")
    with pytest.raises(driver.DriverError, match=re.escape(f"cannot read the driver library {words}")):
        driver.check_library(found, CORNER, library_path)

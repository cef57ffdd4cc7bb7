# ------------------------------------------------------------------
# test_tables.py : interpolation, refinement and pin capacitance
# ------------------------------------------------------------------

import pytest

from gridrail.errors import GridrailError
from gridrail.measure import tables
from gridrail.measure.tables import (BOUND_NS, CENTRE, MIDPOINT, REFINE_LIMIT, REFINE_SHARE, Grid,
                                     Probe, allowed_error, bilinear, finished, judge,
                                     pin_capacitance, wanted_points, worst_miss)

# A 3 x 3 table whose corners all differ, on unevenly spaced axes.
INDEX_1 = (0.01, 0.05, 0.25)
INDEX_2 = (0.001, 0.004, 0.020)
VALUES = [[0.10, 0.13, 0.29],
          [0.12, 0.16, 0.34],
          [0.21, 0.27, 0.48]]


# ------------------------------------------------------------------
# Bilinear interpolation
# ------------------------------------------------------------------

def test_bilinear_on_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_bilinear_off_grid_in_both_axes():
    # x a quarter of the way from 0.01 to 0.05, y half way from 0.001 to 0.004
    x, y = 0.02, 0.0025
    expected = (0.75 * 0.5 * 0.10 + 0.25 * 0.5 * 0.12
                + 0.75 * 0.5 * 0.13 + 0.25 * 0.5 * 0.16)
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected)
    assert expected == pytest.approx(0.12125)


def test_bilinear_in_last_interval_of_both_axes():
    # x 0.2 is three quarters from 0.05 to 0.25, y 0.016 three quarters from 0.004 to 0.020
    x, y = 0.20, 0.016
    expected = (0.25 * 0.25 * 0.16 + 0.75 * 0.25 * 0.27
                + 0.25 * 0.75 * 0.34 + 0.75 * 0.75 * 0.48)
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(expected)


def test_bilinear_last_point_of_each_axis():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.25, 0.010) == pytest.approx(
        0.27 + (0.48 - 0.27) * (0.010 - 0.004) / 0.016)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.15, 0.020) == pytest.approx(0.5 * (0.34 + 0.48))


def test_bilinear_refuses_extrapolation():
    with pytest.raises(GridrailError, match="index_1"):
        bilinear(INDEX_1, INDEX_2, VALUES, 0.2501, 0.002)
    with pytest.raises(GridrailError, match="index_2"):
        bilinear(INDEX_1, INDEX_2, VALUES, 0.02, 0.00099)


def test_bilinear_refuses_a_single_point_axis():
    with pytest.raises(GridrailError):
        bilinear((0.01,), INDEX_2, [VALUES[0]], 0.01, 0.002)


# ------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------

def test_allowed_error_is_the_larger_of_percent_and_picoseconds():
    assert allowed_error(0.010) == pytest.approx(BOUND_NS)
    assert allowed_error(0.100) == pytest.approx(0.005)
    assert allowed_error(0.040) == pytest.approx(0.002)
    assert allowed_error(0.041) == pytest.approx(0.00205)


# ------------------------------------------------------------------
# Refinement
# ------------------------------------------------------------------

def run_rounds(grid, law):
    runs = 0
    while not finished(grid):
        points = wanted_points(grid)
        grid.measured.update({point: law(*point) for point in points})
        runs += len(points)
        judge(grid)
    return runs


def linear(x, y):
    return {"delay": 0.05 + 2.0 * x + 10.0 * y, "transition": 0.02 + x + 20.0 * y}


def test_plane_needs_no_points():
    grid = Grid(index_1=list(INDEX_1), index_2=list(INDEX_2))
    runs = run_rounds(grid, linear)
    assert grid.index_1 == list(INDEX_1) and grid.index_2 == list(INDEX_2)
    assert grid.added == {1: 0, 2: 0} and not grid.misses
    assert grid.kept == pytest.approx(0.0, abs=1e-9)
    assert grid.kept_centre == pytest.approx(0.0, abs=1e-9)
    # nine grid points, six midpoints on each axis and four cell centres
    assert runs == 9 + 6 + 6 + 4


def test_curve_in_slew_adds_points_on_index_1_only():
    def law(x, y):
        return {"delay": 0.05 + 8.0 * x * x + 10.0 * y, "transition": 0.02 + 20.0 * y}
    grid = Grid(index_1=list(INDEX_1), index_2=list(INDEX_2))
    run_rounds(grid, law)
    assert grid.added[1] >= 1 and grid.added[2] == 0
    assert 0.15 in grid.index_1


def test_curve_in_load_adds_points_on_index_2_only():
    def law(x, y):
        return {"delay": 0.05 + x, "transition": 0.02 + 4000.0 * y * y}
    grid = Grid(index_1=list(INDEX_1), index_2=list(INDEX_2))
    run_rounds(grid, law)
    assert grid.added[1] == 0 and grid.added[2] >= 1


def test_miss_just_past_half_the_bound_splits_and_just_under_does_not():
    # Midpoint error of a parabola a*x^2 over [0.05, 0.25] is a*0.01.
    # Half the bound near 0.3 ns is 0.0075 ns; the two values straddle it.
    for a, splits in ((0.80, True), (0.70, False)):
        def law(x, y, a=a):
            return {"delay": 0.30 + a * (x - 0.05) ** 2, "transition": 0.30 + 0 * y}
        grid = Grid(index_1=[0.05, 0.25], index_2=[0.001, 0.002])
        grid.measured.update({point: law(*point) for point in wanted_points(grid)})
        judge(grid)
        assert (0.15 in grid.index_1) is splits, a
        assert grid.index_2 == [0.001, 0.002], a


def twist(height):
    """Flat at 1 ns on every grid line of a 2 x 2 grid, with a bump of
    `height` ns at the centre of its one cell."""
    def law(x, y):
        bump = height * hat(x, 0.0, 1.0) * hat(y, 0.0, 1.0)
        return {"delay": 1.0 + bump, "transition": 0.5 + 0.1 * x + 0.2 * y}
    return law


@pytest.mark.parametrize("height, splits", [(0.0258, True), (0.0255, False)])
def test_centre_that_misses_splits_both_axes(height, splits):
    # Every midpoint lies on a grid line and interpolates exactly. Half
    # the bound at the centre is 2.5% of 1 + height ns, 0.025645 ns for
    # the first height and 0.025638 ns for the second.
    grid = Grid(index_1=[0.0, 1.0], index_2=[0.0, 1.0])
    grid.measured.update({point: twist(height)(*point) for point in wanted_points(grid)})
    judge(grid)
    if splits:
        assert grid.index_1 == [0.0, 0.5, 1.0] and grid.index_2 == [0.0, 0.5, 1.0]
    else:
        assert grid.index_1 == [0.0, 1.0] and grid.index_2 == [0.0, 1.0]
        assert finished(grid) and not grid.misses
        assert grid.kept == pytest.approx(0.0, abs=1e-12)
        assert grid.kept_centre == pytest.approx(height / (0.05 * (1.0 + height)))


@pytest.mark.parametrize("along_slew, along_load, index_1, index_2", [
    (0.020, 0.015, [0.0, 0.5, 1.0], [0.0, 1.0]),
    (0.015, 0.020, [0.0, 1.0], [0.0, 0.5, 1.0])])
def test_centre_explained_by_one_axis_splits_that_axis(along_slew, along_load, index_1, index_2):
    # Each bump alone stays under half the bound at its midpoints, and
    # the two add up to 0.035 ns at the centre. Splitting the axis of the
    # larger bump leaves the smaller, 0.015 ns, under half the bound.
    def law(x, y):
        delay = 1.0 + along_slew * hat(x, 0.0, 1.0) + along_load * hat(y, 0.0, 1.0)
        return {"delay": delay, "transition": 0.5}
    grid = Grid(index_1=[0.0, 1.0], index_2=[0.0, 1.0])
    grid.measured.update({point: law(*point) for point in wanted_points(grid)})
    judge(grid)
    assert (grid.index_1, grid.index_2) == (index_1, index_2)


def test_centre_past_the_whole_bound_at_the_limit_is_a_miss():
    grid = Grid(index_1=[0.0, 1.0], index_2=[0.0, 1.0])
    grid.added = {1: REFINE_LIMIT, 2: REFINE_LIMIT}
    run_rounds(grid, twist(0.06))
    assert [(miss.kind, miss.point, miss.quantity) for miss in grid.misses] == [
        (CENTRE, (0.5, 0.5), "delay")]
    assert grid.kept_centre == pytest.approx(0.06 / (0.05 * 1.06))


def test_limit_stops_refinement_and_keeps_the_miss():
    def law(x, y):
        return {"delay": 0.01 + 50.0 * x ** 4, "transition": 0.02 + y}
    grid = Grid(index_1=[0.0, 1.0], index_2=[0.001, 0.002])
    run_rounds(grid, law)
    assert grid.added[1] == REFINE_LIMIT
    assert grid.misses and all(miss.ratio > 1.0 for miss in grid.misses)
    assert all(miss.quantity == "delay" and miss.intervals[0][0] == 1 for miss in grid.misses)
    assert {miss.kind for miss in grid.misses} == {MIDPOINT, CENTRE}


def bowl(x, y):
    """Curved along both axes and across them; its corners all differ."""
    return {"delay": 0.1 + 0.2 * (x * x + 100.0 * y * y + 10.0 * x * y),
            "transition": 0.05 + 0.5 * x + 3.0 * y}


def test_table_that_needs_five_points_an_axis_settles_within_the_limit():
    grid = Grid(index_1=[0.0, 1.0], index_2=[0.0, 0.1])
    run_rounds(grid, bowl)
    # Which probe splits first moves the count between five and six.
    assert min(grid.added.values()) >= 5
    assert not grid.misses
    assert grid.kept <= REFINE_SHARE and grid.kept_centre <= REFINE_SHARE


def test_table_that_needs_five_points_an_axis_misses_at_three(monkeypatch):
    monkeypatch.setattr(tables, "REFINE_LIMIT", 3)
    grid = Grid(index_1=[0.0, 1.0], index_2=[0.0, 0.1])
    run_rounds(grid, bowl)
    assert grid.added == {1: 3, 2: 3}
    assert [miss.kind for miss in grid.misses] == [CENTRE]


def test_kept_shares_pick_the_greater_in_both_orders():
    for first, second in ((0.002, 0.004), (0.004, 0.002)):
        grid = Grid(index_1=[0.0, 1.0], index_2=[0.0, 1.0])
        grid.added = {1: REFINE_LIMIT, 2: REFINE_LIMIT}
        grid.measured = {point: {"delay": 1.0, "transition": 1.0}
                         for point in wanted_points(grid)}
        grid.measured[(0.5, 0.0)] = {"delay": 1.0 + first, "transition": 1.0}
        grid.measured[(0.5, 1.0)] = {"delay": 1.0 + second, "transition": 1.0}
        judge(grid)
        assert finished(grid)
        assert grid.kept == pytest.approx(0.004 / (0.05 * 1.004))
        assert grid.kept_centre == pytest.approx(0.0, abs=1e-12)


def test_worst_miss_compares_delay_and_transition_in_both_orders():
    for delay, transition, quantity in ((1.3, 1.1, "delay"), (1.1, 1.3, "transition")):
        grid = Grid(index_1=[0.0, 1.0], index_2=[0.001, 0.002])
        flat = {"delay": 1.0, "transition": 1.0}
        grid.measured = {(x, y): flat for x in (0.0, 1.0) for y in (0.001, 0.002)}
        grid.measured[(0.5, 0.001)] = {"delay": delay, "transition": transition}
        probe = Probe(MIDPOINT, ((1, 0.0, 1.0),), (0.5, 0.001))
        assert worst_miss(grid, probe).quantity == quantity


def hat(x, low, high):
    """1 at the middle of [low, high], 0 at and beyond its ends."""
    middle, half = 0.5 * (low + high), 0.5 * (high - low)
    return max(0.0, 1.0 - abs(x - middle) / half)


def test_splits_take_the_worst_interval_first_in_both_orders():
    for late, early, added, kept in ((0.2, 0.1, 0.875, 0.625), (0.1, 0.2, 0.625, 0.875)):
        def law(x, y, late=late, early=early):
            return {"delay": 1.0 + late * hat(x, 0.75, 1.0) + early * hat(x, 0.5, 0.75),
                    "transition": 0.5 + y}
        grid = Grid(index_1=[0.0, 0.25, 0.5, 0.75, 1.0], index_2=[0.001, 0.002])
        grid.added = {1: REFINE_LIMIT - 1, 2: REFINE_LIMIT}
        run_rounds(grid, law)
        assert added in grid.index_1 and kept not in grid.index_1
        assert {miss.point[0] for miss in grid.misses} == {kept}
        # the kept interval misses by 0.1 against 5% of 1.1 ns
        assert grid.kept == pytest.approx(0.1 / 0.055)


# ------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------

def test_capacitance_from_charge():
    # 2.16 fC over 1.8 V is 1.2 fF, 0.0012 pF
    assert pin_capacitance(-2.16e-15, "rise", 1.8, "A") == pytest.approx(0.0012)
    assert pin_capacitance(2.16e-15, "fall", 1.8, "A") == pytest.approx(0.0012)


def test_capacitance_with_charge_of_the_wrong_sense_fails():
    with pytest.raises(GridrailError, match="wrong way"):
        pin_capacitance(2.16e-15, "rise", 1.8, "A")
    with pytest.raises(GridrailError, match="wrong way"):
        pin_capacitance(-2.16e-15, "fall", 1.8, "A")


def test_capacitance_with_no_swing_fails():
    with pytest.raises(GridrailError, match="swing"):
        pin_capacitance(-2.16e-15, "rise", 0.0, "A")


def test_refinement_keeps_every_starting_point():
    # The kit's fourth entry of each axis is an arc's reference point,
    # so no round may move or drop a starting point.
    def law(x, y):
        return {"delay": 0.01 + 50.0 * x ** 4 + 3.0 * (x * y) ** 0.5, "transition": 0.02 + y * y}
    start_1, start_2 = [0.0, 0.1, 0.3, 0.6, 1.0], [0.001, 0.004, 0.02, 0.1]
    grid = Grid(index_1=list(start_1), index_2=list(start_2))
    run_rounds(grid, law)
    assert grid.added[1] > 0 and grid.added[2] > 0
    assert set(start_1) <= set(grid.index_1) and set(start_2) <= set(grid.index_2)

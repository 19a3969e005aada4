import math

import numpy as np
import pytest

from jetty_sigma import lookup, refine

PS = 1e-12
DELAY = refine.Bound(0.05, 2 * PS)
SLEWS = (0.02, 0.1, 0.5, 2.5)
LOADS = (0.001, 0.01, 0.1)


def absolute(bound):
    def judge(interpolated, direct):
        return bound.ratio(np.asarray(interpolated) - np.asarray(direct), direct)
    return judge


def run(surface, slews=SLEWS, loads=LOADS, limits=refine.Limits(6, 40), read=refine.bilinear, bound=DELAY):
    """Drive one refinement to its end, taking each wanted value from surface."""
    values, asked = {}, []

    def fill(wanted):
        for points in wanted.values():
            asked.extend(points)
            for point in points:
                values[point] = np.array([surface(*point)])

    outcome = refine.drive({"one": refine.refine(slews, loads, values, read, absolute(bound), limits)}, fill)["one"]
    return outcome, values, asked


def plane(slew, load):
    return 50 * PS + 100 * PS * slew + 900 * PS * load


def kink(slew, load):
    # a delay that turns sharply at 0.7 ns, with a load term
    return 50 * PS + 20 * PS * slew + 400 * PS * max(slew - 0.7, 0.0) + 900 * PS * load


def step(slew, load):
    # a jump at 0.7 ns, which no index can follow
    return 100 * PS + (40 * PS if slew > 0.7 else 0.0) + 900 * PS * load


def test_plane_meets_the_bound_at_once():
    outcome, _, asked = run(plane)

    assert outcome.met and len(outcome.checks) == 1
    assert (outcome.slews, outcome.loads) == (SLEWS, LOADS)
    assert len(asked) == len(SLEWS) * len(LOADS) + (len(SLEWS) - 1) * (len(LOADS) - 1)


def test_kink_meets_the_bound_within_the_limits():
    outcome, values, _ = run(kink)

    assert outcome.met and outcome.reason == ""
    assert 1 < len(outcome.checks) <= 7
    assert outcome.loads == LOADS
    last = outcome.checks[-1]
    assert last["missed"] == 0 and last["worst"]["ratio"] <= 1

    # every centre of the final index was run and meets the bound
    missed, worst = refine.check(outcome.slews, outcome.loads, values, refine.bilinear, absolute(DELAY))
    assert missed == [] and worst["ratio"] == last["worst"]["ratio"]


def test_step_stops_at_the_round_limit_and_names_the_miss():
    outcome, _, _ = run(step, limits=refine.Limits(3, 40))

    assert not outcome.met
    assert len(outcome.checks) == 4
    assert outcome.reason == "2 centres still miss after 3 refinements"
    worst = outcome.checks[-1]["worst"]
    assert worst["ratio"] > 1
    low = max(slew for slew in outcome.slews if slew < worst["point"][0])
    high = min(slew for slew in outcome.slews if slew > worst["point"][0])
    assert low < 0.7 < high


def test_step_stops_at_the_point_limit():
    outcome, _, _ = run(step, limits=refine.Limits(10, 6))

    assert not outcome.met
    assert "past 6 points on an axis" in outcome.reason
    assert len(outcome.slews) <= 6


# The kink meets its bound at 9 slews, after 5 refinements: an axis may reach the point limit but
# not pass it, and the last refinement may be the one that meets the bound.

@pytest.mark.parametrize("axis", ["slew", "load"])
@pytest.mark.parametrize("limits, met", [(refine.Limits(5, 9), True), (refine.Limits(10, 8), False),
                                         (refine.Limits(4, 40), False)],
                         ids=["at both limits", "one point short", "one round short"])
def test_kink_at_and_one_past_the_limits(axis, limits, met):
    if axis == "slew":
        outcome, _, _ = run(kink, limits=limits)
        grown, kept = outcome.slews, outcome.loads
    else:
        outcome, _, _ = run(lambda load, slew: kink(slew, load), slews=LOADS, loads=SLEWS, limits=limits)
        grown, kept = outcome.loads, outcome.slews
    last = outcome.checks[-1]

    assert outcome.met is met
    assert kept == LOADS
    if met:
        assert len(grown) == 9 and len(outcome.checks) == 6 and last["missed"] == 0
    elif limits.points == 8:
        assert len(grown) == 8 and last["missed"] == 2
        assert last[f"added_{axis}s"] == [0.6875]
        assert outcome.reason == "2 centres miss, and the refinement would take the index past 8 points on an axis"
    else:
        assert len(grown) == 8 and len(outcome.checks) == 5
        assert outcome.reason == "2 centres still miss after 4 refinements"


# one bound, the share governing at 100 ps and the floor at 20 ps

@pytest.mark.parametrize("direct, allowed", [(100 * PS, 5 * PS), (20 * PS, 2 * PS)], ids=["share", "floor"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor, missed", [(1.001, True), (0.999, False)], ids=["past", "inside"])
def test_centre_just_past_the_bound_misses(direct, allowed, sign, factor, missed):
    around = direct + sign * factor * allowed
    values = {point: np.array([around]) for point in refine.grid_points((1.0, 2.0), (1.0, 2.0))}
    values[(1.5, 1.5)] = np.array([direct])

    found, worst = refine.check((1.0, 2.0), (1.0, 2.0), values, refine.bilinear, absolute(DELAY))

    assert (found == [(0, 0)]) is missed
    assert worst["ratio"] == pytest.approx(factor, rel=1e-9)


# the allowance is 5 % of the direct value, so a direct value of 100 ps / (1 + 0.05 r) has ratio r

@pytest.mark.parametrize("ratios", [(0.6, 2.0), (2.0, 0.6), (1.5, 3.0), (3.0, 1.5)])
def test_check_takes_the_worst_centre_in_both_orders(ratios):
    slews, loads = (1.0, 2.0, 3.0), (1.0, 2.0)
    values = {point: np.array([100 * PS]) for point in refine.grid_points(slews, loads)}
    centres = refine.centre_points(slews, loads)
    for point, ratio in zip(centres, ratios):
        values[point] = np.array([100 * PS / (1 + 0.05 * ratio)])

    found, worst = refine.check(slews, loads, values, refine.bilinear, absolute(DELAY))

    assert found == [(row, 0) for row, ratio in enumerate(ratios) if ratio > 1]
    assert worst["ratio"] == pytest.approx(max(ratios), rel=1e-9)
    assert worst["point"] == centres[ratios.index(max(ratios))]


@pytest.mark.parametrize("error, direct", [(3 * PS, 100 * PS), (1.5 * PS, 20 * PS)],
                         ids=["floor only", "share only"])
def test_one_part_exceeded_is_no_miss(error, direct):
    assert DELAY.ratio(error, direct) <= 1


@pytest.mark.parametrize("error, direct", [(1 * PS, 0.0), (1 * PS, -1 * PS), (math.nan, 1 * PS), (1 * PS, math.nan)],
                         ids=["zero", "negative", "nan error", "nan direct"])
def test_bound_refuses_a_garbled_value(error, direct):
    with pytest.raises(refine.RefineError, match="finite values and a positive direct value"):
        DELAY.ratio(error, direct)


def test_missing_centre_fails():
    values = {point: np.array([1.0]) for point in refine.grid_points((1.0, 2.0), (1.0, 2.0))}
    with pytest.raises(refine.RefineError, match="no direct value at the centre"):
        refine.check((1.0, 2.0), (1.0, 2.0), values, refine.bilinear, absolute(DELAY))


def test_missing_grid_point_fails():
    with pytest.raises(refine.RefineError, match="no value at the index point"):
        refine.stack((1.0, 2.0), (1.0, 2.0), {(1.0, 1.0): 1.0})


# axes

@pytest.mark.parametrize("bumped, rows, columns", [
    ("slew", {1}, set()), ("load", set(), {0}), ("none", {1}, {0}), ("both", {1}, {0}),
], ids=["along slew", "along load", "centre only", "both sides"])
def test_split_axes(bumped, rows, columns):
    slews, loads = (0.1, 0.5, 1.0), (0.01, 0.05, 0.1)
    sides = refine.side_points(slews, loads, 1, 0)
    chosen = {"slew": sides[:2], "load": sides[2:], "none": [], "both": sides}[bumped]
    values = {}
    for point in set(refine.grid_points(slews, loads)) | set(sides) | set(refine.centre_points(slews, loads)):
        values[point] = np.array([plane(*point) + (20 * PS if point in chosen else 0.0)])

    found = refine.split_axes(slews, loads, values, refine.bilinear, absolute(DELAY), [(1, 0)])

    assert found == (rows, columns)


@pytest.mark.parametrize("side, rows, columns", [(0, {1}, set()), (1, {1}, set()), (2, set(), {0}), (3, set(), {0})],
                         ids=["slew side at the lower load", "slew side at the upper load",
                              "load side at the lower slew", "load side at the upper slew"])
def test_split_axes_with_one_side_alone(side, rows, columns):
    slews, loads = (0.1, 0.5, 1.0), (0.01, 0.05, 0.1)
    sides = refine.side_points(slews, loads, 1, 0)
    values = {}
    for point in set(refine.grid_points(slews, loads)) | set(sides) | set(refine.centre_points(slews, loads)):
        values[point] = np.array([plane(*point) + (20 * PS if point == sides[side] else 0.0)])

    assert refine.split_axes(slews, loads, values, refine.bilinear, absolute(DELAY), [(1, 0)]) == (rows, columns)

    del values[sides[side]]
    with pytest.raises(refine.RefineError, match="no direct value at the side midpoint"):
        refine.split_axes(slews, loads, values, refine.bilinear, absolute(DELAY), [(1, 0)])


# reading

# corners that all differ, with a cross term: v = 1 + 2 x + 3 y + 5 x y on unequal spacing
X, Y = (1.0, 2.0, 5.0), (10.0, 20.0, 60.0)


def cross(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y


TABLE = np.array([[cross(x, y) for y in Y] for x in X])


@pytest.mark.parametrize("point", [(1.3, 18.0), (4.4, 56.0), (2.0, 35.0), (5.0, 60.0)],
                         ids=["unequal shares", "last intervals", "on a grid line", "last corner"])
def test_bilinear_is_exact_on_a_cross_term(point):
    # bilinear interpolation holds 1, x, y and x y exactly, so the hand value is the function itself
    assert refine.bilinear(X, Y, TABLE, point) == pytest.approx(cross(*point), rel=1e-12)
    assert refine.bilinear(X, Y, TABLE, point) == pytest.approx(lookup.bilinear(X, Y, TABLE, *point), rel=1e-12)


def test_bilinear_refuses_a_point_outside():
    with pytest.raises(refine.RefineError, match="outside the index"):
        refine.bilinear(X, Y, TABLE, (0.5, 20.0))


def test_cubic_passes_through_the_index_and_reads_arrays():
    table = np.stack([TABLE, -2 * TABLE], axis=-1)
    for row, x in enumerate(X):
        for column, y in enumerate(Y):
            np.testing.assert_allclose(refine.cubic(X, Y, table, (x, y)), [TABLE[row, column], -2 * TABLE[row, column]],
                                       rtol=1e-12)


def test_cubic_holds_a_surface_linear_in_each_logarithm():
    # linear in ln s for each load and in ln l for each slew, so each pass of the monotone cubic is exact
    slews, loads = (0.02, 0.1, 0.5, 2.5), (0.001, 0.01, 0.1, 0.3)

    def surface(slew, load):
        return 2.0 + 0.7 * math.log(slew) - 0.4 * math.log(load) + 0.3 * math.log(slew) * math.log(load)

    table = np.array([[surface(slew, load) for load in loads] for slew in slews])
    for point in [(0.05, 0.004), (1.7, 0.25), (0.3, 0.002)]:
        assert refine.cubic(slews, loads, table, point) == pytest.approx(surface(*point), rel=1e-12)


def test_cubic_keeps_the_sign_of_a_term_through_zero():
    # a signed term that crosses zero between points is read through zero, as its square never is
    slews, loads = (0.1, 0.2, 0.4, 0.8), (0.01, 0.02)
    values = [1.0, 0.4, -0.3, -1.0]
    table = np.array([[value, value] for value in values])
    found = refine.cubic(slews, loads, table, (0.28, 0.015))
    assert -0.3 < found < 0.4
    assert refine.cubic(slews, loads, table ** 2, (0.28, 0.015)) > 0


@pytest.mark.parametrize("point", [(0.05, 15.0), (1.0, 70.0)], ids=["below", "above"])
def test_cubic_refuses_a_point_outside(point):
    with pytest.raises(refine.RefineError, match="outside"):
        refine.cubic(X, Y, TABLE, point)

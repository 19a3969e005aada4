import math
from types import SimpleNamespace

import numpy as np
import pytest

from jetty_sigma import cells, logic, lvf, refine

PS = 1e-12
POINT = (0.3294, 0.0648)


# window rule against a longer window

def settled(errors, sign):
    """compare_settled with the sigma of the longer window set so that each quantity's signed error
    is the given one, the larger of the two taking sign and the other the opposite."""
    largest = max(errors, key=abs)
    nominal = {quantity: 100 * PS for quantity in cells.QUANTITIES}
    rule = np.full((4, 1, 1), 1e-9)
    longer = rule.copy()
    for number, error in enumerate(errors):
        longer[number] /= 1 + (sign if error == largest else -sign) * error
    return cells.compare_settled("A", POINT, cells.Measured(nominal, rule, {}, 0.0),
                                 cells.Measured(nominal, longer, {}, 0.0), np.full((1, 1), 1e-3))


@pytest.mark.parametrize("errors, quantity", [((0.0099, 0.0101, 0, 0), "cell_fall"),
                                              ((0.0101, 0.0099, 0, 0), "cell_rise"),
                                              ((0, 0, 0.004, 0.0101), "fall_transition"),
                                              ((0, 0, 0.0101, 0.004), "rise_transition")])
@pytest.mark.parametrize("sign", [1, -1], ids=["longer smaller", "longer larger"])
def test_settled_sigma_takes_the_worst_in_both_orders_and_signs(errors, quantity, sign):
    found = settled(errors, sign)
    assert found["sigma"]["quantity"] == quantity
    assert found["sigma"]["error"] == pytest.approx(0.0101, rel=1e-9)
    assert found["sigma"]["signed"] == pytest.approx(sign * 0.0101, rel=1e-9)
    assert not found["met"]


# gate-source step against delvto

@pytest.mark.parametrize("share, met", [(0.0099, True), (0.0101, False)], ids=["inside", "past"])
@pytest.mark.parametrize("sign", [1, -1], ids=["gate-source larger", "gate-source smaller"])
def test_second_gate_source_just_inside_and_past_the_allowance(share, met, sign):
    threshold = cells.PARAMETERS.index("delvto")
    derivatives = np.zeros((4, 1, len(cells.PARAMETERS)))
    derivatives[:, 0, threshold] = 2e-9
    altered = derivatives / (1 + sign * share)
    nominal = {quantity: 100 * PS for quantity in cells.QUANTITIES}

    found = cells.compare_second("cell", "A", POINT, cells.Measured(nominal, derivatives, {}, 0.0), derivatives,
                                 altered, nominal, np.full((1, len(cells.PARAMETERS)), 1e-3))

    figure = found["figures"]["gate_source_vs_delvto"]
    assert figure["signed"] == pytest.approx(sign * share, rel=1e-9)
    assert found["delvto_same_sense"]
    assert found["met"] is met


# Liberty rows of one output edge

STATES = (logic.ArcState("A", (("B", 0),), logic.NEGATIVE), logic.ArcState("A", (("B", 1),), logic.NEGATIVE))


def liberty(order, rise, sigma_rise):
    """liberty_value for the rise output of two states of pin A, in the given order, with the
    nominal cell_rise and rise_transition and the sigma derivative of each state."""
    states = [STATES[number] for number in order]
    cell = SimpleNamespace(name="cell", states=lambda: states, function=SimpleNamespace(states=lambda: states),
                           ports=SimpleNamespace(inputs=("A", "B")))
    store, surfaces = cells.Store(), {}
    for state, values, derivative in zip(STATES, rise, sigma_rise):
        nominal = {"cell_rise": values[0], "rise_transition": values[1]}
        store.nominal[("cell", state.key, cells.input_edge_for(state, "rise"), POINT)] = (nominal, "run")
        table = np.zeros((4, 1, 1))
        table[[0, 2], 0, 0] = derivative
        surfaces[state.key] = SimpleNamespace(at=lambda slew, load, table=table: table)
    found = cells.liberty_value(cell, "rise", POINT, store, surfaces, np.ones((1, 1)))
    return dict(zip(cells.liberty_rows(cell), found))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["B=0 first", "B=1 first"])
def test_default_row_takes_the_largest_of_each_value_in_both_orders(order):
    rise = [(30 * PS, 50 * PS), (40 * PS, 45 * PS)]
    sigma_rise = [(2 * PS, 1 * PS), (1 * PS, 3 * PS)]
    found = liberty(order, rise, sigma_rise)

    assert list(found) == [STATES[number].key for number in order] + ["default.A"]
    np.testing.assert_allclose(found["default.A"], [40 * PS, 50 * PS, 2 * PS, 3 * PS], rtol=1e-12)
    np.testing.assert_allclose(found[STATES[0].key], [30 * PS, 50 * PS, 2 * PS, 1 * PS], rtol=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["B=0 first", "B=1 first"])
@pytest.mark.parametrize("state, value", [(0, 0), (1, 1)], ids=["delay", "transition"])
def test_default_row_refuses_a_nan(order, state, value):
    rise = [[30 * PS, 50 * PS], [40 * PS, 45 * PS]]
    rise[state][value] = math.nan
    with pytest.raises(cells.CellError, match="not finite"):
        liberty(order, rise, [(2 * PS, 1 * PS), (1 * PS, 3 * PS)])


# clearance of an unseen point from an index

@pytest.mark.parametrize("near", [1.0, 1.5, 2.0], ids=["lower end", "midpoint", "upper end"])
@pytest.mark.parametrize("offset, clear", [(0.049, False), (0.051, True)], ids=["inside", "past"])
@pytest.mark.parametrize("axis", ["slew", "load"])
def test_off_index_just_inside_and_past_the_clearance(near, offset, clear, axis):
    # the index runs 0.5, 1, 2, 4 so that each value lies in the interval 1 to 2, whose width is 1
    index = (0.5, 1.0, 2.0, 4.0)
    value = near + offset if near < 2.0 else near - offset
    other = 0.6
    slew, load = (value, other) if axis == "slew" else (other, value)
    point = lvf.Point("lvf_cell_A", "cell", "A", slew, load)
    if clear:
        lvf.off_index(point, index, index, "the test index")
    else:
        with pytest.raises(lvf.LvfError, match=f"within 5% of the interval 1 to 2 of the test index from {near:g}"):
            lvf.off_index(point, index, index, "the test index")
    assert lvf.CLEARANCE == 0.05


@pytest.mark.parametrize("value", [0.5, 4.0, 0.4, 4.1], ids=["first value", "last value", "below", "above"])
def test_off_index_refuses_a_point_on_or_outside_the_ends(value):
    point = lvf.Point("lvf_cell_A", "cell", "A", value, 0.6)
    with pytest.raises(lvf.LvfError, match="lies outside the test index"):
        lvf.off_index(point, (0.5, 1.0, 2.0, 4.0), (0.5, 1.0, 2.0, 4.0), "the test index")


def test_off_index_takes_the_geometric_midpoint_given():
    # the geometric midpoint of 1 and 4 is 2, the linear one 2.5
    point = lvf.Point("lvf_cell_A", "cell", "A", 2.04, 0.6)
    lvf.off_index(point, (1.0, 4.0), (0.5, 1.0), "the test index")
    with pytest.raises(lvf.LvfError, match="from 2,"):
        lvf.off_index(point, (1.0, 4.0), (0.5, 1.0), "the test index", refine.geometric_midpoint)

import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from jetty_sigma import cells, edge, kit, logic, mismatch, netlists, spice

ROOT = Path(__file__).resolve().parent.parent
BUILT = Path(os.environ.get("JETTY_SIGMA_CELLS", ROOT / "build" / "cells"))
CONSTANTS = ROOT / "build" / "mismatch" / "constants.json"

PS = 1e-12
MV = 1e-3
VDD = 1.2

# per-device values of the model file, so that a hand sum needs no mismatch run
MODEL_FILE = {"sg13_lv_nmos": {"delvto_v_um": 3.9e-3, "factuo_um": 5e-3, "w_m": 4e-9, "l_m": 2e-9},
              "sg13_lv_pmos": {"delvto_v_um": 2.2e-3, "factuo_um": 3.3e-3, "w_m": 4e-9, "l_m": 2e-9}}

INVERTER = logic.Function(("A",), (1, 0))
BUFFER = logic.Function(("A",), (0, 1))
PORTS = logic.Ports("cell_a", ("Y", "A", "VDD", "VSS"), ("A",), "Y", "VDD", "VSS")
DEVICE = netlists.Transistor("XN0", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.74e-6, 0.13e-6, 1, 1)

SLEW = 0.3294
LOAD = 0.0648


def constants_body():
    devices = {}
    for device, values in MODEL_FILE.items():
        devices[device] = {"device": device, "per_device": dict(values),
                           "pair": {key: math.sqrt(2) * value for key, value in values.items()},
                           "pelgrom_pair": {"a_vt_v_um": math.sqrt(2) * values["delvto_v_um"],
                                            "a_beta_um": math.sqrt(2) * values["factuo_um"]},
                           "geometries": []}
    return {"devices": devices}


def made_up_constants():
    return mismatch.Constants(constants_body(), "made-up constants")


def arc(delay, transition, sigma, sigma_transition, out_edge):
    return {f"cell_{out_edge}": np.array(delay, dtype=float),
            f"{out_edge}_transition": np.array(transition, dtype=float),
            f"sigma_cell_{out_edge}": np.array(sigma, dtype=float),
            f"sigma_{out_edge}_transition": np.array(sigma_transition, dtype=float)}


def both_edges(rise, fall):
    return {**arc(*rise, "rise"), **arc(*fall, "fall")}


# default arc

# The slower state changes between the two points of each table, and the other tables of
# each state are set apart so that a value taken from the wrong state shows.
ONE = both_edges(([[10.0, 30.0]], [[100.0, 101.0]], [[1.0, 2.0]], [[5.0, 6.0]]),
                   ([[40.0, 20.0]], [[110.0, 111.0]], [[1.5, 2.5]], [[5.5, 6.5]]))
TWO = both_edges(([[20.0, 25.0]], [[200.0, 201.0]], [[3.0, 4.0]], [[7.0, 8.0]]),
                    ([[35.0, 50.0]], [[210.0, 211.0]], [[3.5, 4.5]], [[7.5, 8.5]]))
EXPECTED = both_edges(([[20.0, 30.0]], [[200.0, 101.0]], [[3.0, 2.0]], [[7.0, 6.0]]),
                      ([[40.0, 50.0]], [[110.0, 211.0]], [[1.5, 4.5]], [[5.5, 8.5]]))


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_default_arc_takes_the_slowest_state_at_each_point(order):
    states = {"first": ONE, "second": TWO}
    found = cells.default_arc({key: states[key] for key in order})

    for name, table in EXPECTED.items():
        np.testing.assert_array_equal(found[name], table, err_msg=name)
    chosen = [order[index] for index in found["state_rise"][0]]
    assert chosen == ["second", "first"]
    assert [order[index] for index in found["state_fall"][0]] == ["first", "second"]


def test_slowest_picks_per_point_in_both_orders():
    low, high = [[1.0, 5.0], [7.0, 2.0]], [[3.0, 4.0], [6.0, 9.0]]

    np.testing.assert_array_equal(cells.slowest([low, high]), [[1, 0], [0, 1]])
    np.testing.assert_array_equal(cells.slowest([high, low]), [[0, 1], [1, 0]])


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_tie_goes_to_the_first_state(order):
    tied = {"first": both_edges(([[30.0]], [[100.0]], [[1.0]], [[5.0]]), ([[30.0]], [[110.0]], [[1.5]], [[5.5]])),
            "second": both_edges(([[30.0]], [[200.0]], [[3.0]], [[7.0]]), ([[30.0]], [[210.0]], [[3.5]], [[7.5]]))}
    found = cells.default_arc({key: tied[key] for key in order})

    first = tied[order[0]]
    for name in EXPECTED:
        np.testing.assert_array_equal(found[name], first[name], err_msg=name)
    assert found["state_rise"][0, 0] == 0 and found["state_fall"][0, 0] == 0


def test_nan_delay_table_fails():
    with pytest.raises(cells.CellError, match="not a finite number"):
        cells.slowest([[[1.0, math.nan]], [[2.0, 3.0]]])

    broken = {name: table.copy() for name, table in TWO.items()}
    broken["cell_fall"][0, 1] = math.nan
    with pytest.raises(cells.CellError, match="not a finite number"):
        cells.default_arc({"first": ONE, "second": broken})


# sigma

def test_sigma_by_hand():
    # derivatives of 2 and 3 ps per mV against sigmas of 4 and 1 mV
    sensitivity = np.array([[[2 * PS / MV], [3 * PS / MV]]])
    sigmas = np.array([[4 * MV], [1 * MV]])

    assert cells.sigma(sensitivity, sigmas)[0] == pytest.approx(math.sqrt(8 ** 2 + 3 ** 2) * PS, rel=1e-12)


def test_sigma_of_two_transistors_and_two_parameters_in_both_orders():
    # contributions of 8, 1, 3 and 9 ps
    sensitivity = np.array([[2.0, 0.5], [3.0, 1.5]]) * PS / MV
    sigmas = np.array([[4.0, 2.0], [1.0, 6.0]]) * MV
    contributions = (8.0, 1.0, 3.0, 9.0)
    expected = math.sqrt(sum(value ** 2 for value in contributions)) * PS

    assert cells.sigma(sensitivity[None], sigmas)[0] == pytest.approx(expected, rel=1e-12)
    assert cells.sigma(sensitivity[None, ::-1], sigmas[::-1])[0] == pytest.approx(expected, rel=1e-12)
    assert cells.sigma(sensitivity[None, :, ::-1], sigmas[:, ::-1])[0] == pytest.approx(expected, rel=1e-12)

    # each contribution counts
    for index, value in enumerate(contributions):
        dropped = sensitivity.copy()
        dropped[divmod(index, 2)] = 0.0
        left = math.sqrt(sum(other ** 2 for other in contributions) - value ** 2) * PS
        assert cells.sigma(dropped[None], sigmas)[0] == pytest.approx(left, rel=1e-12)


@pytest.mark.parametrize("sensitivity, sigmas", [
    (np.ones((4, 2, 4)), np.ones((2, 3))),
    (np.ones((4, 2, 4)), np.ones((3, 4))),
    (np.full((4, 2, 4), math.nan), np.ones((2, 4))),
    (np.ones((4, 2, 4)), np.array([[1.0, 1.0, math.nan, 1.0], [1.0, 1.0, 1.0, 1.0]])),
], ids=["parameters", "transistors", "nan derivative", "nan sigma"])
def test_sigma_refuses_a_garbled_input(sensitivity, sigmas):
    with pytest.raises(cells.CellError):
        cells.sigma(sensitivity, sigmas)


def test_shares_add_up_to_one_for_each_quantity():
    generator = np.random.default_rng(11)
    sensitivity = generator.normal(size=(4, 3, 4)) * PS / MV
    sigmas = generator.uniform(0.5, 2.0, size=(3, 4)) * MV

    split = cells.shares(sensitivity, sigmas)

    np.testing.assert_allclose(split.sum(axis=(-2, -1)), np.ones(4), rtol=1e-12)
    variance = cells.sigma(sensitivity, sigmas) ** 2
    np.testing.assert_allclose(split[2, 1, 3], (sensitivity[2, 1, 3] * sigmas[1, 3]) ** 2 / variance[2], rtol=1e-12)


# parameter sigmas

def test_multi_finger_transistor_is_read_at_its_total_width():
    constants = made_up_constants()
    transistors = netlists.transistors("sg13g2_buf_8")
    cell = cells.Cell("sg13g2_buf_8", Path("unused.spice"), "", PORTS, transistors)

    found = cells.parameter_sigmas(cell, constants)

    index = [transistor.name for transistor in transistors].index("XN1")
    assert (transistors[index].fingers, transistors[index].width) == (8, pytest.approx(5.92e-6, rel=1e-12))
    expected = [constants.sigma("sg13_lv_nmos", parameter, 5.92, 0.13) for parameter in cells.PARAMETERS]
    np.testing.assert_allclose(found[index], expected, rtol=1e-12)
    assert found[index][0] == pytest.approx(3.9e-3 / math.sqrt(5.92 * 0.13), rel=1e-12)

    # one finger's width would read the threshold sigma √8 too high
    assert found[index][0] * math.sqrt(8) == pytest.approx(constants.sigma("sg13_lv_nmos", "delvto", 0.74, 0.13),
                                                           rel=1e-12)
    for row, transistor in zip(found, transistors):
        for number, parameter in enumerate(cells.PARAMETERS):
            assert row[number] == pytest.approx(constants.sigma(transistor.device, parameter, transistor.width * 1e6,
                                                                transistor.length * 1e6), rel=1e-12)


# interpolation bounds

# (kind, direct value, its allowance): the share governs the first of each kind, the floor the second
BOUNDS = [("table", 100 * PS, 5 * PS), ("table", 20 * PS, 2 * PS),
          ("sigma", 10 * PS, 0.3 * PS), ("sigma", 2 * PS, 0.15 * PS)]


@pytest.mark.parametrize("kind, direct, allowed", BOUNDS,
                         ids=["table share", "table floor", "sigma share", "sigma floor"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_midpoint_just_past_the_bound_misses(kind, direct, allowed, sign):
    for factor, missed in ((1.001, True), (0.999, False)):
        middle = direct + sign * factor * allowed
        around = [[middle - 3 * PS], [middle + 3 * PS]]

        found, ratio = cells.misses(around, [direct], kind)

        assert bool(found[0]) is missed, factor
        assert ratio[0] == pytest.approx(factor, rel=1e-9)


@pytest.mark.parametrize("kind, direct, error", [
    ("table", 100 * PS, 3 * PS), ("table", 20 * PS, 1.5 * PS),
    ("sigma", 10 * PS, 0.2 * PS), ("sigma", 2 * PS, 0.1 * PS),
], ids=["table floor only", "table share only", "sigma floor only", "sigma share only"])
def test_one_bound_exceeded_is_no_miss(kind, direct, error):
    found, _ = cells.misses([[direct + error]], [direct], kind)

    assert not found[0]


@pytest.mark.parametrize("around, direct", [
    ([[1 * PS]], [0.0]), ([[1 * PS]], [-1 * PS]), ([[math.nan]], [1 * PS]), ([[1 * PS]], [math.nan]),
], ids=["zero", "negative", "nan around", "nan direct"])
def test_interpolation_check_refuses_a_garbled_value(around, direct):
    with pytest.raises(cells.CellError, match="finite values and a positive direct value"):
        cells.misses(around, direct, "table")


def made_up_cell():
    return cells.Cell("cell_a", Path("cell_a.spice"), "", PORTS, [DEVICE], INVERTER,
                      loads=(0.01, 0.05, 0.1), first_loads=(0.01, 0.05, 0.1), slews=(0.1, 0.5, 1.0))


def plane(slew, load):
    return 50 * PS + 100 * PS * slew + 500 * PS * load


def measured_plane(cell, bumped, kind):
    """Runs that lie on a plane in slew and load, so that only a bumped point misses."""
    points = set(cells.grid_points(cell))
    for row in range(len(cell.slews) - 1):
        for column in range(len(cell.loads) - 1):
            points |= set(cells.edge_points(cell, row, column))
    measured = {}
    for point in points:
        value = plane(*point)
        scale = 1.5 if point in bumped else 1.0
        delay = value + (20 * PS if point in bumped and kind == "table" else 0.0)
        derivatives = np.full((4, 1, 4), value / MV) * (scale if kind == "sigma" else 1.0)
        measured[("cell_a", "A", point)] = cells.Measured(dict.fromkeys(cells.QUANTITIES, delay), derivatives,
                                                         "key", 0.0)
    return measured


@pytest.mark.parametrize("kind", ["table", "sigma"])
@pytest.mark.parametrize("sides, slews, loads", [
    ("slew", {1}, set()), ("load", set(), {0}), ("none", {1}, {0}), ("both", {1}, {0}),
], ids=["along slew", "along load", "centre only", "both sides"])
def test_split_axes(kind, sides, slews, loads):
    cell = made_up_cell()
    row, column = 1, 0
    sides_of = cells.edge_points(cell, row, column)
    bumped = {"slew": sides_of[:2], "load": sides_of[2:], "none": [], "both": sides_of}[sides]
    measured = measured_plane(cell, set(bumped), kind)
    sigmas = np.full((1, 4), MV)

    found = cells.split_axes(cell, [("A", row, column)], measured, sigmas)

    assert found == (slews, loads)


# load index

def test_load_index_of_the_kit_cells():
    small = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    for name in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_1"):
        assert cells.load_index(name) == small, name
    for name, last in (("sg13g2_buf_8", 2.4), ("sg13g2_mux2_2", 0.6)):
        found = cells.load_index(name)
        assert (len(found), found[0], found[-1]) == (7, 0.001, last), name


LIBERTY = """\
library (nokit) {
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.0");
    index_2 ("0.01, 0.2");
  }
  lu_table_template (DELAY_2x1) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 1.0");
  }
  cell (cell_a) {
    pin (Y) {
      direction : "output";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        cell_rise (TEMPLATE) {
          index_1 ("0.1, 1.0");
          values ("1, 2");
        }
      }
    }
  }
}
"""


def test_load_index_falls_back_on_the_template():
    assert cells.load_index("cell_a", LIBERTY.replace("TEMPLATE", "DELAY_2x2")) == (0.01, 0.2)


@pytest.mark.parametrize("cell, text, message", [
    ("nokit_inv_1", None, "nokit_inv_1 is not a cell of the kit library"),
    ("nokit_inv_1", LIBERTY.replace("TEMPLATE", "DELAY_2x2"), "nokit_inv_1 is not a cell"),
    ("cell_a", LIBERTY.replace("TEMPLATE", "DELAY_2x1"), "template DELAY_2x1 has no index_2"),
    ("cell_a", LIBERTY.replace("TEMPLATE", "DELAY_9x9"), "template DELAY_9x9 is not defined"),
    ("cell_a", LIBERTY.replace("TEMPLATE", "DELAY_2x2").replace("0.01, 0.2", "0.01, 0.1"),
     "ends at 0.1 pF, not at max_capacitance 0.2"),
], ids=["unknown kit cell", "unknown cell", "no index_2", "no template", "short index"])
def test_load_index_failures(cell, text, message):
    with pytest.raises(cells.CellError, match=message):
        cells.load_index(cell, text)


# crossings

# the deck rule: 25 steps in the 20-80 % time of the edge
TAU = 25 / (2 * math.atanh(0.6))


def uneven_times(count=400, seed=5):
    steps = np.random.default_rng(seed).uniform(0.6, 1.4, count)
    return np.concatenate([[0.0], np.cumsum(steps)])


def tanh_edge(times, centre):
    return 0.5 * (1 + np.tanh((times - centre) / TAU))


def exact_crossing(centre, level):
    return centre + TAU * math.atanh(2 * level - 1)


def local_step(times, at):
    index = int(np.searchsorted(times, at))
    return times[index] - times[index - 1]


def linear_crossing(times, values, level):
    index = int(np.nonzero((values[:-1] < level) & (values[1:] >= level))[0][0])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


CENTRES = np.linspace(150.0, 160.0, 21)


@pytest.mark.parametrize("level", [0.2, 0.5, 0.8])
def test_crossing_of_an_analytic_edge(level):
    times = uneven_times()
    for centre in CENTRES:
        exact = exact_crossing(centre, level)
        found = cells._crossing(times, tanh_edge(times, centre), level, 100.0, True, "edge")
        assert abs(found - exact) < 1e-4 * local_step(times, exact), centre

        falling = cells._crossing(times, 1 - tanh_edge(times, centre), 1 - level, 100.0, False, "edge")
        assert abs(falling - exact) < 1e-4 * local_step(times, exact), centre


@pytest.mark.parametrize("level", [0.2, 0.8])
def test_shift_of_a_tenth_of_a_step_moves_the_crossing_by_that_shift(level):
    times = uneven_times()
    worst_cubic = worst_linear = 0.0
    for centre in CENTRES:
        shift = 0.1 * local_step(times, exact_crossing(centre, level))
        before, after = tanh_edge(times, centre), tanh_edge(times, centre + shift)

        moved = cells._crossing(times, after, level, 100.0, True, "edge") - cells._crossing(
            times, before, level, 100.0, True, "edge")
        worst_cubic = max(worst_cubic, abs(moved - shift) / shift)
        moved = linear_crossing(times, after, level) - linear_crossing(times, before, level)
        worst_linear = max(worst_linear, abs(moved - shift) / shift)

    assert worst_cubic < 0.01
    assert worst_linear > 0.01


def test_waveform_that_never_crosses_fails():
    times = uneven_times(40)
    with pytest.raises(cells.CellError, match=r"run_a: the waveform does not rise through 0.6 V after 5 s"):
        cells._crossing(times, np.full(len(times), 0.3), 0.6, 5.0, True, "run_a")
    with pytest.raises(cells.CellError, match="does not fall through"):
        cells._crossing(times, tanh_edge(times, 20.0) * VDD, 0.6, 5.0, False, "run_a")


def logistic(times, centre, spread):
    return 1.0 / (1.0 + np.exp(-(times - centre) / spread))


# synthetic run, in ps: input edges at 200 and 1200, window from 100 with the second edge at 1100
WINDOW = cells.Timing(100 * PS, 1000 * PS, 1000 * PS, 2 * PS)
INPUT = (200 * PS, 1200 * PS, 10 * PS)

# delay and spread of the output edge after the rising and after the falling input, for each copy
COPIES = {"nom": ((30 * PS, 15 * PS), (45 * PS, 25 * PS)), "g0": ((33 * PS, 16 * PS), (41 * PS, 22 * PS))}


def synthetic_run(function):
    times = np.concatenate([[0.0], np.cumsum(np.random.default_rng(3).uniform(1.0, 2.0, 1500))]) * PS
    rise, fall, spread = INPUT
    columns = {"time": times, "v(in)": VDD * logistic(times, rise, spread) * (1 - logistic(times, fall, spread))}
    expected = {}
    inverting = function == INVERTER
    for copy, ((first_delay, first_spread), (second_delay, second_spread)) in COPIES.items():
        high = logistic(times, rise + first_delay, first_spread) * (1 - logistic(times, fall + second_delay,
                                                                                 second_spread))
        columns[f"v(y_{copy})"] = VDD * (1 - high if inverting else high)
        after_rise, after_fall = ("cf", "ft"), ("cr", "rt")
        if not inverting:
            after_rise, after_fall = ("cr", "rt"), ("cf", "ft")
        # the 20-80 % time of a logistic edge is 2 ln 4 times its spread
        expected[f"{after_rise[0]}_{copy}"] = first_delay
        expected[f"{after_rise[1]}_{copy}"] = 2 * math.log(4) * first_spread
        expected[f"{after_fall[0]}_{copy}"] = second_delay
        expected[f"{after_fall[1]}_{copy}"] = 2 * math.log(4) * second_spread
    return columns, expected


@pytest.mark.parametrize("function", [INVERTER, BUFFER], ids=["inverting", "non-inverting"])
def test_measure_gives_each_edge_its_own_values(function):
    columns, expected = synthetic_run(function)
    state = function.states()[0]

    found = cells.measure(columns, list(COPIES), state, WINDOW, "synthetic", VDD)

    assert sorted(found) == sorted(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.01 * PS), name


def test_measure_refuses_a_broken_run():
    columns, _ = synthetic_run(INVERTER)
    state = INVERTER.states()[0]

    times = columns["time"].copy()
    times[[10, 11]] = times[[11, 10]]
    with pytest.raises(cells.CellError, match="synthetic: the time column does not rise"):
        cells.measure({**columns, "time": times}, ["nom"], state, WINDOW, "synthetic", VDD)

    with pytest.raises(cells.CellError, match=r"synthetic: no waveform v\(y_w1\)"):
        cells.measure(columns, ["nom", "w1"], state, WINDOW, "synthetic", VDD)

    flat = {**columns, "v(y_nom)": np.full(len(columns["time"]), VDD)}
    with pytest.raises(cells.CellError, match="synthetic: the waveform does not rise through 0.6 V"):
        cells.measure(flat, ["nom"], state, WINDOW, "synthetic", VDD)


# window

def test_stop_time_is_a_third_of_a_step_off_the_grid_after_the_last_input_corner():
    probe = {"cell_rise": 355 * PS, "cell_fall": 324 * PS, "rise_transition": 286 * PS, "fall_transition": 222 * PS}
    window = cells.timing(INVERTER.states()[0], SLEW, probe, edge.DRIVER)
    last = cells._pulse(edge.DRIVER, SLEW * 1e-9, window, VDD)[-1][0]

    steps = (window.stop - last) / window.maximum

    assert window.stop > window.start + window.first + window.second
    assert steps - math.floor(steps) == pytest.approx(1 / 3, abs=1e-6)


# one real point

def prepared_inverter(build):
    cell = cells.prepare("sg13g2_inv_1", build)
    cell.function = INVERTER
    return cell, cell.state("A")


def meas_lines(window):
    """Nominal delays and transitions of an inverter, written apart from the module's lines."""
    rising, falling = f"td={window.start:.9e}", f"td={window.start + window.first:.9e}"
    return [f"meas tran check_cf trig v(in) val=0.6 {rising} rise=1 targ v(y_nom) val=0.6 {rising} fall=1",
            f"meas tran check_ft trig v(y_nom) val=0.96 {rising} fall=1 targ v(y_nom) val=0.24 {rising} fall=1",
            f"meas tran check_cr trig v(in) val=0.6 {falling} fall=1 targ v(y_nom) val=0.6 {falling} rise=1",
            f"meas tran check_rt trig v(y_nom) val=0.24 {falling} rise=1 targ v(y_nom) val=0.96 {falling} rise=1"]


@pytest.mark.spice
def test_inverter_point_against_ngspice_meas_and_a_hand_sum(tmp_path):
    cell, state = prepared_inverter(tmp_path)
    runner = spice.Runner(tmp_path, workers=1)
    probe = runner.run([cells.probe_deck(cell, state, [(SLEW, LOAD)])])[0]
    window = cells.timing(state, SLEW, cells.read_copy(probe.values, "p0", probe.deck.name))
    deck = cells.sensitivity_deck(cell, state, SLEW, LOAD, window)

    # the same run, with meas lines after the waveforms are written
    names = ("check_cr", "check_cf", "check_rt", "check_ft")
    text = deck.text.replace("\n.endc", "\n" + "\n".join(meas_lines(window)) + "\n.endc")
    assert text != deck.text
    result = runner.run([spice.Deck(deck.name + "_meas", text, values=names, tables=deck.tables)])[0]
    values = cells.run_values(cell, state, result, window, "one_sided")

    for short in ("cr", "cf", "rt", "ft"):
        assert abs(values[f"{short}_nom"] - result.values[f"check_{short}"]) < 0.1 * PS, short
    assert result.values["check_cr"] > 100 * PS and result.values["check_cf"] > 100 * PS

    # hand sum over transistors and parameters
    constants = made_up_constants()
    total = np.zeros(len(cells.QUANTITIES))
    for index, transistor in enumerate(cell.transistors):
        width, length = transistor.width * 1e6, transistor.length * 1e6
        values_of = MODEL_FILE[transistor.device]
        threshold = cells.GATE_STEP if transistor.device == "sg13_lv_pmos" else -cells.GATE_STEP
        for letter, step, device_sigma in (
                ("g", threshold, values_of["delvto_v_um"] / math.sqrt(width * length)),
                ("f", cells.FACTUO_STEP, values_of["factuo_um"] / math.sqrt(width * length)),
                ("w", cells.WIDTH_SHARE * transistor.width, values_of["w_m"]),
                ("l", cells.LENGTH_STEP, values_of["l_m"])):
            for number, quantity in enumerate(cells.QUANTITIES):
                short = cells.SHORT[quantity]
                derivative = (values[f"{short}_{letter}{index}"] - values[f"{short}_nom"]) / step
                total[number] += (derivative * device_sigma) ** 2
    _, found = cells.derivatives(cell, values, result.deck.name)
    sigma = cells.sigma(found, cells.parameter_sigmas(cell, constants))

    np.testing.assert_allclose(sigma, np.sqrt(total), rtol=1e-9)
    assert np.all(sigma > 0.1 * PS)


# failures

def test_unknown_cell_fails(tmp_path):
    with pytest.raises(cells.CellError, match="nokit_inv_1 is not a cell of the kit netlist"):
        cells.prepare("nokit_inv_1", tmp_path)
    assert not (tmp_path / "netlists").exists()


@pytest.mark.spice
@pytest.mark.parametrize("content, message", [
    (None, "can't be read"), ("{\"devices\": ", "is not valid JSON"), ("{\"devices\": {}}", "no constants for"),
], ids=["missing", "not json", "no devices"])
def test_constants_fail_before_any_simulation(tmp_path, content, message):
    path = tmp_path / "mismatch" / "constants.json"
    if content is not None:
        path.parent.mkdir()
        path.write_text(content)

    with pytest.raises(mismatch.MismatchError, match=message):
        cells.build(["sg13g2_inv_1"], tmp_path / "cells", tmp_path / "build", path, workers=1)

    assert not (tmp_path / "build").exists()
    assert not (tmp_path / "cells").exists()


@pytest.mark.spice
def test_cell_named_twice_fails(tmp_path):
    path = tmp_path / "constants.json"
    path.write_text(json.dumps(constants_body()))

    with pytest.raises(cells.CellError, match="named twice"):
        cells.build(["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_inv_1"], tmp_path / "cells", tmp_path / "build",
                    path, workers=1)

    assert not (tmp_path / "build").exists()


@pytest.mark.spice
def test_sensitivity_run_whose_output_never_crosses_fails(tmp_path):
    cell, state = prepared_inverter(tmp_path)

    # The input falls again as soon as it has risen, long before 0.3 pF can be pulled to half swing.
    fast = 0.0186
    length = edge.duration(cells.chosen_shape(), fast * 1e-9)
    window = cells.Timing(20 * PS, length + 10 * PS, length + 10 * PS, 2 * PS)
    deck = cells.sensitivity_deck(cell, state, fast, 0.3, window)
    result = spice.Runner(tmp_path, workers=1).run([deck])[0]
    columns = result.tables[cells.WAVES]
    cells._crossing(columns["time"], columns["v(in)"], 0.6, window.start + window.first, False, "input")
    assert columns["v(y_nom)"].min() > 0.6

    with pytest.raises(cells.CellError, match=f"{deck.name}: the waveform does not (rise|fall) through 0.6 V"):
        cells.run_values(cell, state, result, window, "one_sided")


# netlist copies

def test_newer_copy_is_kept_and_older_copy_is_rewritten(tmp_path):
    path = netlists.copy("sg13g2_inv_1", tmp_path)
    original = path.read_text()
    edited = original.replace("l=130.00n", "l=230.00n", 1)
    assert edited != original and len(edited) == len(original)
    path.write_text(edited)
    assert path.stat().st_mtime_ns > kit.stdcell_spice().stat().st_mtime_ns

    assert netlists.copy("sg13g2_inv_1", tmp_path).read_text() == edited

    older = kit.stdcell_spice().stat().st_mtime_ns - 10 ** 9
    os.utime(path, ns=(older, older))
    assert netlists.copy("sg13g2_inv_1", tmp_path).read_text() == original


@pytest.mark.spice
def test_one_character_edit_of_a_copy_changes_the_cache_key(tmp_path):
    cell, state = prepared_inverter(tmp_path)
    deck = cells.probe_deck(cell, state, [(SLEW, LOAD)])
    spiceinit = spice.run_spiceinit()
    folder = tmp_path / "runs" / "worker-0"
    before = spice.cache_key(deck, spiceinit, folder, spice._Hashes())

    text = cell.netlist.read_text()
    cell.netlist.write_text(text.replace("l=130.00n", "l=230.00n", 1))
    after = spice.cache_key(deck, spiceinit, folder, spice._Hashes())
    cell.netlist.write_text(text)
    again = spice.cache_key(deck, spiceinit, folder, spice._Hashes())

    assert after != before
    assert again == before


# signoff plants a fault in a copy of the project in another folder, whose rebuild must find the
# sensitivity runs of this one in the copied cache
@pytest.mark.spice
def test_copy_of_the_project_elsewhere_keeps_every_key(tmp_path):
    keys = []
    for place in ("here", "there/deeper"):
        build = tmp_path / place / "build"
        cell, state = prepared_inverter(build)
        window = cells.Timing(1e-11, 1e-9, 1e-9, 1e-12, 1e-10)
        decks = [cells.probe_deck(cell, state, [(SLEW, LOAD)]),
                 cells.sensitivity_deck(cell, state, SLEW, LOAD, window)]
        keys.append([spice.cache_key(deck, spice.run_spiceinit(), build / "runs" / "worker-0", spice._Hashes())
                     for deck in decks])
    assert keys[0] == keys[1]


# tables of the build

@pytest.fixture(scope="module")
def built():
    # the cell step runs before the tests; a missing table file is a failure
    if not (BUILT / "sg13g2_inv_1.npz").is_file():
        pytest.fail(f"no cell tables in {BUILT}: run 'jetty-sigma cells --cells sg13g2_inv_1 ... --out "
                    "build/cells' first")
    found = {}
    for path in sorted(BUILT.glob("*.npz")):
        with np.load(path) as stored:
            arrays = {name: stored[name] for name in stored.files}
        found[path.stem] = (arrays, json.loads(str(arrays["meta"])))
    return found


@pytest.mark.built
def test_stored_sigma_is_the_sum_of_its_stored_sensitivities(built):
    if not CONSTANTS.is_file():
        pytest.fail(f"no mismatch constants in {CONSTANTS}: run 'jetty-sigma mismatch' first")
    constants = mismatch.Constants.load(CONSTANTS)
    for name, (arrays, meta) in built.items():
        transistors = [netlists.Transistor(item["name"], item["device"], "", "", "", "", item["w_um"] * 1e-6,
                                           item["l_um"] * 1e-6, item["fingers"], 1) for item in meta["transistors"]]
        cell = cells.Cell(name, Path("unused.spice"), "", PORTS, transistors)
        sigmas = arrays["parameter_sigmas"]
        np.testing.assert_allclose(sigmas, cells.parameter_sigmas(cell, constants), rtol=1e-12, err_msg=name)
        row, column = meta["slew_index"].index(cells.SLEW_INDEX[3]), meta["load_index"].index(
            meta["kit_load_index"][3])
        for state in meta["states"]:
            sensitivity = arrays[f"{state['key']}/sensitivity"][row, column]
            for number, quantity in enumerate(cells.QUANTITIES):
                total = 0.0
                for index in range(len(transistors)):
                    for parameter in range(len(cells.PARAMETERS)):
                        total += (sensitivity[number, index, parameter] * sigmas[index, parameter]) ** 2
                stored = arrays[f"{state['key']}/sigma_{quantity}"][row, column]
                assert stored == pytest.approx(math.sqrt(total), rel=1e-9), (name, state["key"], quantity)
                assert stored > 0


@pytest.mark.built
def test_every_state_has_its_eight_tables(built):
    for name, (arrays, meta) in built.items():
        shape = (len(meta["slew_index"]), len(meta["load_index"]))
        assert arrays["slew_index"].tolist() == meta["slew_index"]
        assert arrays["load_index"].tolist() == meta["load_index"]
        assert meta["states"], name
        for state in meta["states"]:
            for quantity in cells.QUANTITIES:
                for table in (quantity, f"sigma_{quantity}"):
                    found = arrays[f"{state['key']}/{table}"]
                    assert found.shape == shape, (name, state["key"], table)
                    assert np.all(np.isfinite(found)) and np.all(found > 0), (name, state["key"], table)


@pytest.mark.built
def test_default_arcs_are_the_slowest_states(built):
    for name, (arrays, meta) in built.items():
        for pin in meta["inputs"]:
            keys = [state["key"] for state in meta["states"] if state["pin"] == pin]
            every = [key for key in meta["all_states"] if key.split(".")[0] == pin]

            # a run of chosen states writes a default arc only where it holds all states of the pin
            if len(keys) < len(every):
                assert f"default.{pin}/cell_rise" not in arrays, (name, pin)
                continue
            for out_edge in ("rise", "fall"):
                default = arrays[f"default.{pin}/cell_{out_edge}"]
                chosen = arrays[f"default.{pin}/state_{out_edge}"]
                for key in keys:
                    assert np.all(default >= arrays[f"{key}/cell_{out_edge}"]), (name, pin, key, out_edge)
                for table in (f"{out_edge}_transition", f"sigma_cell_{out_edge}", f"sigma_{out_edge}_transition"):
                    stack = np.array([arrays[f"{key}/{table}"] for key in keys])
                    taken = np.take_along_axis(stack, chosen[None], axis=0)[0]
                    np.testing.assert_array_equal(arrays[f"default.{pin}/{table}"], taken, err_msg=f"{name} {table}")


@pytest.mark.built
def test_second_simulations_are_recorded(built):
    for name, (_, meta) in built.items():
        second = meta["second_simulations"]
        assert (second["cell"], second["state"]) == (name, meta["states"][0]["key"])
        assert (second["slew_ns"], second["load_pf"]) == (cells.SLEW_INDEX[3], meta["kit_load_index"][3])
        assert sorted(second["figures"]) == ["gate_source_vs_delvto", "many_copies_vs_single",
                                             "one_sided_vs_central"]
        for figure in second["figures"].values():
            assert math.isfinite(figure["error"]) and figure["quantity"] in cells.QUANTITIES
        for series in ("sigma_one_sided_ps", "sigma_central_ps", "sigma_gate_source_ps", "sigma_delvto_ps",
                       "nominal_ps", "single_copy_ps"):
            assert len(second[series]) == len(cells.QUANTITIES) and all(value > 0 for value in second[series])
        assert isinstance(second["met"], bool) and isinstance(second["delvto_same_sense"], bool)

        # each comparison is an allowance of the lvf rows' budget, so a miss fails CI
        assert second["met"], (name, second["figures"], second["delvto_same_sense"])


# the mismatch faults rebuild the sigma tables from the stored sensitivities alone
@pytest.mark.built
def test_sigma_tables_again_from_the_sensitivities(tmp_path, monkeypatch):
    folder = Path(os.environ.get("JETTY_SIGMA_CELLS", ROOT / "build" / "cells"))
    if not (folder / "sg13g2_inv_1.npz").is_file():
        pytest.fail(f"no cell tables in {folder}: run the cell step first")
    same = cells.from_sensitivities(["sg13g2_inv_1"], tmp_path / "same", folder, CONSTANTS)
    with np.load(folder / "sg13g2_inv_1.npz") as stored:
        before = stored["A/sigma_cell_rise"]
    np.testing.assert_allclose(same["sg13g2_inv_1"]["A/sigma_cell_rise"], before, rtol=1e-12)

    original = mismatch.Constants.sigma
    monkeypatch.setattr(mismatch.Constants, "sigma", lambda self, *args: 2 * original(self, *args))
    doubled = cells.from_sensitivities(["sg13g2_inv_1"], tmp_path / "doubled", folder, CONSTANTS)
    np.testing.assert_allclose(doubled["sg13g2_inv_1"]["A/sigma_cell_rise"], 2 * before, rtol=1e-12)

    with pytest.raises(cells.CellError, match="no earlier tables"):
        cells.from_sensitivities(["sg13g2_nand2_1"], tmp_path / "missing", tmp_path / "nothing", CONSTANTS)


# second simulations

def second_case(central_scale=1.0, threshold_scale=1.0, single_scale=1.0, quantities=(1.0, 1.0, 1.0, 1.0)):
    derivatives = np.zeros((4, 1, 4))
    derivatives[:, 0, :] = np.array(quantities)[:, None] * np.array([2e-9, 1e-9, 1e3, 1e3])
    nominal = {quantity: (100 + number) * PS for number, quantity in enumerate(cells.QUANTITIES)}
    one_sided = cells.Measured(nominal, derivatives, "key", 0.0)
    altered = derivatives.copy()
    altered[:, :, 0] *= threshold_scale
    single = {quantity: value * single_scale for quantity, value in nominal.items()}
    sigmas = np.array([[10e-3, 1e-2, 4e-9, 2e-9]])
    return cells.compare_second("cell", "A", (0.3294, 0.0648), one_sided, derivatives * central_scale, altered,
                                single, sigmas)


@pytest.mark.parametrize("scale, met", [(1 / 1.0099, True), (1 / 1.0101, False)])
def test_second_simulations_just_inside_and_past_the_bound(scale, met):
    found = second_case(central_scale=scale)
    assert found["figures"]["one_sided_vs_central"]["error"] == pytest.approx(0.0099 if met else 0.0101, rel=1e-6)
    assert found["met"] is met
    assert second_case(single_scale=scale)["met"] is met


def test_second_simulations_take_the_worst_quantity_in_both_orders():
    def figure(single):
        derivatives = np.ones((4, 1, 4))
        nominal = {quantity: 100 * PS for quantity in cells.QUANTITIES}
        run = cells.Measured(nominal, derivatives, "key", 0.0)
        return cells.compare_second("cell", "A", (0.3294, 0.0648), run, derivatives, derivatives,
                                    dict(zip(cells.QUANTITIES, single)), np.ones((1, 4)))["figures"]
    first = figure([100.5 * PS, 97 * PS, 100 * PS, 100 * PS])["many_copies_vs_single"]
    second = figure([97 * PS, 100.5 * PS, 100 * PS, 100 * PS])["many_copies_vs_single"]
    assert (first["quantity"], second["quantity"]) == ("cell_fall", "cell_rise")
    assert first["error"] == second["error"] == pytest.approx(3 / 97, rel=1e-9)


def test_second_simulations_catch_a_threshold_of_the_other_sense():
    found = second_case(threshold_scale=-1.0)
    assert found["figures"]["gate_source_vs_delvto"]["error"] == pytest.approx(0.0, abs=1e-12)
    assert not found["delvto_same_sense"] and not found["met"]


def test_second_simulations_refuse_a_reference_of_zero():
    with pytest.raises(cells.CellError, match="no positive reference"):
        second_case(single_scale=0.0)


# states named on the command line

def test_chosen_states_are_read_by_cell():
    chosen = cells.chosen_states(["sg13g2_inv_1", "sg13g2_nand2_1"], ["sg13g2_nand2_1:A.B=1"])
    assert chosen == {"sg13g2_nand2_1": ("A.B=1",)}
    assert cells.chosen_states(["sg13g2_inv_1"], None) == {}


@pytest.mark.parametrize("words, message", [
    (["sg13g2_nand2_1"], "does not name a state"),
    (["sg13g2_nand2_1:"], "does not name a state"),
    (["nokit_inv_1:A"], "does not name a state"),
    (["sg13g2_nand2_1:A.B=1", "sg13g2_nand2_1:A.B=1"], "named twice"),
])
def test_garbled_state_names_fail(words, message):
    with pytest.raises(cells.CellError, match=message):
        cells.chosen_states(["sg13g2_inv_1", "sg13g2_nand2_1"], words)


def test_a_state_the_cell_lacks_fails():
    cell = cells.Cell("sg13g2_inv_1", Path("unused.spice"), "", PORTS, [], function=INVERTER, chosen=("A.B=1",))
    with pytest.raises(cells.CellError, match="has no arc state A.B=1"):
        cell.states()

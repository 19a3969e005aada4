import argparse
import json
import math
import os
import string
from pathlib import Path

import numpy as np
import pytest

from jetty_sigma import cells, cli, edge, kit, logic, mismatch, netlists, refine, spice

ROOT = Path(__file__).resolve().parent.parent
BUILT = Path(os.environ.get("JETTY_SIGMA_CELLS", ROOT / "build" / "cells"))
CONSTANTS = ROOT / "build" / "mismatch" / "constants.json"
CASES = ROOT / "tests" / "cases" / "cells"

PS = 1e-12
MV = 1e-3
VDD = 1.2

# per-device values of the model file, so that a hand sum needs no mismatch run
MODEL_FILE = mismatch.model_file_constants(ROOT / "tests" / "fixtures" / "models" / "sg13g2_moslv_mismatch.lib")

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

# two states whose delays cross between the second and third slew; the sigma of the state that is
# slower before the crossing is the larger one throughout, so a table that followed the slowest
# state would jump there
SLEWS = (0.5, 0.9, 1.1, 1.5)


def state_tables(delay, transition, sigma, sigma_transition, slews=SLEWS):
    tables = {}
    for out_edge in ("rise", "fall"):
        tables[f"cell_{out_edge}"] = np.array([[delay(slew)] for slew in slews])
        tables[f"{out_edge}_transition"] = np.array([[transition(slew)] for slew in slews])
        tables[f"sigma_cell_{out_edge}"] = np.array([[sigma(slew)] for slew in slews])
        tables[f"sigma_{out_edge}_transition"] = np.array([[sigma_transition(slew)] for slew in slews])
    return tables


def first(slews=SLEWS):
    return state_tables(lambda slew: 10 + 20 * slew, lambda slew: 50 + 5 * slew, lambda slew: 1.0 + 0.1 * slew,
                        lambda slew: 4.0 - slew, slews)


def second(slews=SLEWS):
    return state_tables(lambda slew: 25 + 5 * slew, lambda slew: 40 + 15 * slew, lambda slew: 3.0,
                        lambda slew: 2.0 + slew, slews)


ONE, TWO = first(), second()


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_default_arc_holds_the_larger_value_of_each_table(order):
    states = {"one": ONE, "two": TWO}
    found = cells.default_arc({key: states[key] for key in order})

    assert sorted(found) == sorted(cells.TABLES)
    for name in cells.TABLES:
        np.testing.assert_array_equal(found[name], np.maximum(ONE[name], TWO[name]), err_msg=name)

    # the delays cross at 1.0 ns, and the sigma stays that of the larger state on both sides
    np.testing.assert_array_equal(found["cell_rise"][:, 0], [25 + 2.5, 25 + 4.5, 10 + 22, 10 + 30])
    np.testing.assert_array_equal(found["sigma_cell_rise"][:, 0], [3.0, 3.0, 3.0, 3.0])


@pytest.mark.parametrize("order", [("one", "two"), ("two", "one")])
def test_default_arc_is_continuous_across_the_crossing(order):
    # on a fine index across the crossing, no table of the default arc steps by more than its
    # steepest state does between neighbouring points
    fine_index = tuple(0.9 + 0.002 * step for step in range(101))
    fine = {"one": first(fine_index), "two": second(fine_index)}
    found = cells.default_arc({key: fine[key] for key in order})

    for name in cells.TABLES:
        steps = np.abs(np.diff(found[name][:, 0]))
        steepest = max(np.max(np.abs(np.diff(fine[key][name][:, 0]))) for key in fine)
        assert np.max(steps) <= steepest + 1e-12, name


def test_largest_picks_per_point_in_both_orders():
    low, high = [[1.0, 5.0], [7.0, 2.0]], [[3.0, 4.0], [6.0, 9.0]]

    np.testing.assert_array_equal(cells.largest([low, high]), [[3.0, 5.0], [7.0, 9.0]])
    np.testing.assert_array_equal(cells.largest([high, low]), [[3.0, 5.0], [7.0, 9.0]])


def test_nan_table_fails():
    with pytest.raises(cells.CellError, match="not a finite number"):
        cells.largest([[[1.0, math.nan]], [[2.0, 3.0]]])

    broken = {name: table.copy() for name, table in TWO.items()}
    broken["sigma_fall_transition"][1, 0] = math.nan
    with pytest.raises(cells.CellError, match="not a finite number"):
        cells.default_arc({"one": ONE, "two": broken})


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

# (bound, direct value, its allowance): the share governs the first of each, the floor the second
BOUNDS = [(cells.DELAY_BOUND, 100 * PS, 5 * PS), (cells.DELAY_BOUND, 20 * PS, 2 * PS),
          (cells.SIGMA_BOUND, 10 * PS, 0.1 * PS), (cells.SIGMA_BOUND, 2 * PS, 0.05 * PS),
          (cells.SENSITIVITY_BOUND, 10 * PS, 0.2 * PS), (cells.SENSITIVITY_BOUND, 2 * PS, 0.1 * PS)]
BOUND_NAMES = ["delay share", "delay floor", "written sigma share", "written sigma floor", "sensitivity share",
               "sensitivity floor"]


def liberty_case(bound, direct, error):
    """Interpolated and direct rows of the Liberty check of the falling output with one value
    off by error: the transition for the delay bound, the transition sigma for the written-sigma
    bound."""
    values = np.full((1, 4), 50 * PS)
    column = 1 if bound is cells.DELAY_BOUND else 3
    values[0, column] = direct
    interpolated = values.copy()
    interpolated[0, column] += error
    return interpolated, values, column


def sensitivity_case(direct, error):
    """Derivatives of one transistor whose threshold term gives every quantity the sigma direct,
    and an interpolation whose threshold term gives the rise_transition the sigma direct + error."""
    sigmas = np.array([[2e-3, 1e-2, 4e-9, 2e-9]])
    derivatives = np.zeros((4, 1, 4))
    derivatives[:, 0, 0] = direct / sigmas[0, 0]
    interpolated = derivatives.copy()
    interpolated[2, 0, 0] = (direct + error) / sigmas[0, 0]
    return interpolated, derivatives, sigmas


@pytest.mark.parametrize("bound, direct, allowed", BOUNDS, ids=BOUND_NAMES)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor", [1.001, 0.999], ids=["past", "inside"])
def test_centre_just_past_each_allowance_misses(bound, direct, allowed, sign, factor):
    if bound is cells.SENSITIVITY_BOUND:
        interpolated, derivatives, sigmas = sensitivity_case(direct, sign * factor * allowed)
        judge, detail = cells.sensitivity_judge(sigmas)
        ratio = judge(interpolated, derivatives)
        assert ratio[2] == pytest.approx(factor, rel=1e-9)
        assert np.all(np.delete(ratio, 2) == 0)
        found = detail(interpolated, derivatives, (2,))
        assert found["quantity"] == "rise_transition"
        assert found["error_ps"] == pytest.approx(sign * factor * allowed * 1e12, rel=1e-9)
        assert found["difference_ps"] == pytest.approx(factor * allowed * 1e12, rel=1e-9)
    else:
        interpolated, values, column = liberty_case(bound, direct, sign * factor * allowed)
        judge, detail = cells.liberty_judge(["A"], "fall")
        ratio = judge(interpolated, values)
        assert ratio[0, column] == pytest.approx(factor, rel=1e-9)
        assert detail(interpolated, values, (0, column))["quantity"] == cells.output_tables("fall")[column]
    assert (float(np.max(ratio)) > 1) is (factor > 1)


def test_sensitivity_judge_holds_the_sigma_not_each_term():
    # two terms of 6 and 8 ps that trade places leave the sigma of 10 ps as it was
    sigmas = np.array([[1e-3, 1e-2, 4e-9, 2e-9]])
    direct = np.zeros((4, 1, 4))
    direct[:, 0, 0], direct[:, 0, 1] = 6 * PS / 1e-3, 8 * PS / 1e-2
    swapped = np.zeros((4, 1, 4))
    swapped[:, 0, 0], swapped[:, 0, 1] = 8 * PS / 1e-3, 6 * PS / 1e-2
    judge, detail = cells.sensitivity_judge(sigmas)
    assert np.all(judge(swapped, direct) < 1e-9)
    assert detail(swapped, direct, (0,))["difference_ps"] == pytest.approx(math.sqrt(8), rel=1e-9)


def test_sensitivity_judge_reads_only_the_quantities_of_its_edge():
    interpolated, derivatives, sigmas = sensitivity_case(10 * PS, 5 * PS)
    judge, _ = cells.sensitivity_judge(sigmas, ("cell_fall", "fall_transition"))
    assert judge(interpolated, derivatives).tolist() == [0.0, 0.0]
    judge, _ = cells.sensitivity_judge(sigmas, ("cell_rise", "rise_transition"))
    assert judge(interpolated, derivatives)[1] == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("error, direct", [(3 * PS, 100 * PS), (1.5 * PS, 20 * PS)],
                         ids=["floor only", "share only"])
def test_delay_bound_exceeded_in_one_part_is_no_miss(error, direct):
    interpolated, values, column = liberty_case(cells.DELAY_BOUND, direct, error)
    judge, _ = cells.liberty_judge(["A"], "fall")
    assert judge(interpolated, values)[0, column] <= 1


def test_liberty_judge_refuses_a_garbled_value():
    interpolated, values, column = liberty_case(cells.SIGMA_BOUND, 2 * PS, 0.0)
    values[0, column] = math.nan
    judge, _ = cells.liberty_judge(["A"], "fall")
    with pytest.raises(refine.RefineError, match="finite values and a positive direct value"):
        judge(interpolated, values)


# load index

def test_load_index_of_the_kit_cells():
    small = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    for name in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_1"):
        assert cells.load_index(name) == small, name
    for name, last in (("sg13g2_buf_8", 2.4), ("sg13g2_mux2_2", 0.6)):
        found = cells.load_index(name)
        assert (len(found), found[0], found[-1]) == (7, 0.001, last), name


LIBERTY = string.Template((CASES / "load_index.lib").read_text())


def liberty(template):
    return LIBERTY.substitute(template=template)


def test_load_index_falls_back_on_the_template():
    assert cells.load_index("cell_a", liberty("DELAY_2x2")) == (0.01, 0.2)


@pytest.mark.parametrize("cell, text, message", [
    ("nokit_inv_1", None, "nokit_inv_1 is not a cell of the kit library"),
    ("nokit_inv_1", liberty("DELAY_2x2"), "nokit_inv_1 is not a cell"),
    ("cell_a", liberty("DELAY_2x1"), "template DELAY_2x1 has no index_2"),
    ("cell_a", liberty("DELAY_9x9"), "template DELAY_9x9 is not defined"),
    ("cell_a", liberty("DELAY_2x2").replace("0.01, 0.2", "0.01, 0.1"), "ends at 0.1 pF, not at max_capacitance 0.2"),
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


# synthetic run, in ps: both input edges at 200, each copy set on its own source
WINDOW = cells.Timing(100 * PS, 1000 * PS, 2 * PS, 20 * PS)
INPUT = (200 * PS, 10 * PS)

# delay and spread of the output edge of each copy on each input edge
COPIES = {("nom", "rise"): (30 * PS, 15 * PS), ("g0", "rise"): (33 * PS, 16 * PS),
          ("nom", "fall"): (45 * PS, 25 * PS), ("g0", "fall"): (41 * PS, 22 * PS)}


def synthetic_run(function):
    times = np.concatenate([[0.0], np.cumsum(np.random.default_rng(3).uniform(1.0, 2.0, 800))]) * PS
    start, spread = INPUT
    columns = {"time": times, "v(in_rise)": VDD * logistic(times, start, spread),
               "v(in_fall)": VDD * (1 - logistic(times, start, spread))}
    expected, run = {}, []
    state = function.states()[0]
    for (copy, input_edge), (delay, output_spread) in COPIES.items():
        name = cells.copy_name(copy, input_edge)
        run.append((name, input_edge))
        out = cells.output_edge(state, input_edge)
        rising = logistic(times, start + delay, output_spread)
        columns[f"v(y_{name})"] = VDD * (rising if out == "rise" else 1 - rising)
        # the 20-80 % time of a logistic edge is 2 ln 4 times its spread
        expected[f"{cells.SHORT['cell_' + out]}_{name}"] = delay
        expected[f"{cells.SHORT[out + '_transition']}_{name}"] = 2 * math.log(4) * output_spread
    return columns, expected, run


@pytest.mark.parametrize("function", [INVERTER, BUFFER], ids=["inverting", "non-inverting"])
def test_measure_gives_each_copy_set_its_own_edge(function):
    columns, expected, run = synthetic_run(function)
    state = function.states()[0]

    found = cells.measure(columns, run, state, WINDOW, "synthetic", VDD)

    assert sorted(found) == sorted(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.01 * PS), name
    falling_output = "cf_nom_rise" if function == INVERTER else "cf_nom_fall"
    assert falling_output in found


def test_measure_refuses_a_broken_run():
    columns, _, run = synthetic_run(INVERTER)
    state = INVERTER.states()[0]

    times = columns["time"].copy()
    times[[10, 11]] = times[[11, 10]]
    with pytest.raises(cells.CellError, match="synthetic: the time column does not rise"):
        cells.measure({**columns, "time": times}, run, state, WINDOW, "synthetic", VDD)

    with pytest.raises(cells.CellError, match=r"synthetic: no waveform v\(y_w1_rise\)"):
        cells.measure(columns, run + [("w1_rise", "rise")], state, WINDOW, "synthetic", VDD)

    missing = {name: values for name, values in columns.items() if name != "v(in_fall)"}
    with pytest.raises(cells.CellError, match=r"synthetic: no waveform v\(in_fall\)"):
        cells.measure(missing, run, state, WINDOW, "synthetic", VDD)

    flat = {**columns, "v(y_nom_fall)": np.full(len(columns["time"]), 0.0)}
    with pytest.raises(cells.CellError, match="synthetic: the waveform does not rise through 0.6 V"):
        cells.measure(flat, run, state, WINDOW, "synthetic", VDD)


def test_output_edges_follow_the_sense():
    inverting, following = INVERTER.states()[0], BUFFER.states()[0]
    assert [cells.output_edge(inverting, item) for item in cells.INPUT_EDGES] == ["fall", "rise"]
    assert [cells.output_edge(following, item) for item in cells.INPUT_EDGES] == ["rise", "fall"]
    assert cells.edge_quantities(inverting, "rise") == ("cell_fall", "fall_transition")
    with pytest.raises(cells.CellError, match="sideways is not an input edge"):
        cells.output_edge(inverting, "sideways")


# window

# probe of an inverter in which the falling output, after the rising input, is the slower edge
SLOW_FALL = {"cell_rise": 120 * PS, "cell_fall": 300 * PS, "rise_transition": 80 * PS, "fall_transition": 200 * PS}
SLOW_RISE = {"cell_rise": 300 * PS, "cell_fall": 120 * PS, "rise_transition": 200 * PS, "fall_transition": 80 * PS}


@pytest.mark.parametrize("probe, slower", [(SLOW_FALL, "rise"), (SLOW_RISE, "fall")],
                         ids=["fall slower", "rise slower"])
def test_window_of_each_edge_and_of_both(probe, slower):
    state = INVERTER.states()[0]
    length = edge.duration(edge.DRIVER, SLEW * 1e-9)
    faster = "fall" if slower == "rise" else "rise"

    # one edge: its own output transition sets the step, its own delay and transition the window,
    # which ends that many times their sum after the input's 50 % point
    middle = (edge.crossing(edge.DRIVER, 0.5) - edge.DRIVER[0][0]) * length / (edge.DRIVER[-1][0] - edge.DRIVER[0][0])
    alone = cells.timing(state, SLEW, probe, edge.DRIVER, (slower,))
    assert alone.maximum == pytest.approx(200 * PS / cells.STEPS_PER_EDGE, rel=1e-12)
    assert alone.settle == pytest.approx(middle + cells.SETTLE * 500 * PS, rel=1e-12)
    assert alone.start == pytest.approx(cells.LEAD_STEPS * alone.maximum, rel=1e-12)
    assert (alone.length, alone.middle) == (pytest.approx(length, rel=1e-12), pytest.approx(middle, rel=1e-12))
    other = cells.timing(state, SLEW, probe, edge.DRIVER, (faster,))
    assert other.maximum == pytest.approx(80 * PS / cells.STEPS_PER_EDGE, rel=1e-12)
    assert other.settle == pytest.approx(middle + cells.SETTLE * 200 * PS, rel=1e-12)

    # both edges: the faster output sets the step and the slower the window
    both = cells.timing(state, SLEW, probe, edge.DRIVER)
    assert both.maximum == other.maximum and both.settle == alone.settle


@pytest.mark.parametrize("edges", [(), ("rise", "rise"), ("up",)], ids=["none", "twice", "unknown"])
def test_window_refuses_a_garbled_edge_list(edges):
    with pytest.raises(cells.CellError, match="one or both input edges"):
        cells.timing(INVERTER.states()[0], SLEW, SLOW_FALL, edge.DRIVER, edges)


def test_window_refuses_a_probe_that_is_not_positive():
    with pytest.raises(cells.CellError, match="not positive"):
        cells.timing(INVERTER.states()[0], SLEW, {**SLOW_FALL, "fall_transition": 0.0}, edge.DRIVER)


def test_stop_time_is_a_third_of_a_step_off_the_grid_after_the_input_edge():
    window = cells.timing(INVERTER.states()[0], SLEW, SLOW_FALL, edge.DRIVER)
    last = edge.pwl(edge.DRIVER, SLEW * 1e-9, window.start, True, 0.0, VDD)[-1][0]

    steps = (window.stop - last) / window.maximum

    assert window.stop > window.start + window.settle
    assert steps - math.floor(steps) == pytest.approx(1 / 3, abs=1e-6)


def test_window_of_a_slow_edge_ends_before_the_input_does():
    # a 2.5 ns input whose output moves early: the stop lies a third of a step off the grid after
    # the last input corner that comes before the end of the window
    window = cells.timing(INVERTER.states()[0], 2.5074, SLOW_FALL, edge.DRIVER)
    assert window.settle < window.length
    corners = [window.start + offset for offset in window.corners]
    last = max(corner for corner in corners if corner <= window.start + window.settle)
    steps = (window.stop - last) / window.maximum
    assert window.start + window.settle <= window.stop < window.start + window.settle + window.maximum
    assert steps - math.floor(steps) == pytest.approx(1 / 3, abs=1e-6)


def test_longer_window_keeps_the_step_and_the_edge():
    window = cells.timing(INVERTER.states()[0], SLEW, SLOW_FALL, edge.DRIVER)
    longer = window.longer()

    assert (longer.maximum, longer.length, longer.middle) == (window.maximum, window.length, window.middle)
    assert longer.start == pytest.approx(3 * window.start, rel=1e-12)
    assert longer.settle - longer.middle == pytest.approx(3 * (window.settle - window.middle), rel=1e-12)


def test_sources_start_from_their_rails():
    window = cells.Timing(50 * PS, 500 * PS, 2 * PS, edge.duration(edge.DRIVER, SLEW * 1e-9))
    rising, falling = cells.sources(edge.DRIVER, SLEW * 1e-9, window, VDD)
    assert rising.startswith("vin_rise in_rise 0 pwl(0.000000e+00 0 5.000000e-11 0 ")
    assert falling.startswith("vin_fall in_fall 0 pwl(0.000000e+00 1.2 5.000000e-11 1.2 ")
    assert rising.endswith(" 1.2)") and falling.endswith(" 0)")


# one real point

def prepared_inverter(build):
    cell = cells.prepare("sg13g2_inv_1", build)
    cell.function = INVERTER
    return cell, cell.state("A")


def meas_lines(window, input_edge):
    """Nominal delay and transition of an inverter on one input edge, written apart from the
    module's lines."""
    start = f"td={window.start:.9e}"
    if input_edge == "rise":
        return [f"meas tran check_cf trig v(in_rise) val=0.6 {start} rise=1 targ v(y_nom_rise) val=0.6 {start} fall=1",
                f"meas tran check_ft trig v(y_nom_rise) val=0.96 {start} fall=1 targ v(y_nom_rise) val=0.24 {start} "
                "fall=1"]
    return [f"meas tran check_cr trig v(in_fall) val=0.6 {start} fall=1 targ v(y_nom_fall) val=0.6 {start} rise=1",
            f"meas tran check_rt trig v(y_nom_fall) val=0.24 {start} rise=1 targ v(y_nom_fall) val=0.96 {start} "
            "rise=1"]


@pytest.mark.spice
def test_inverter_point_against_ngspice_meas_and_a_hand_sum(tmp_path):
    cell, state = prepared_inverter(tmp_path)
    runner = spice.Runner(tmp_path, workers=2)
    probe = runner.run([cells.probe_deck(cell, state, [(SLEW, LOAD)])])[0]
    found = cells.read_probe(probe.values, state, 0, probe.deck.name)

    # Each input edge runs on its own, with meas lines after the waveforms are written. The step is
    # half the rule's, because ngspice's meas reads crossings on a straight line between points,
    # which at the rule's step leaves the rising transition 0.15 ps off.
    values, parts = {}, []
    for input_edge in cells.INPUT_EDGES:
        rule = cells.timing(state, SLEW, found, edges=(input_edge,))
        window = cells.Timing(rule.start, rule.settle, rule.maximum / 2, rule.length)
        deck = cells.sensitivity_deck(cell, state, SLEW, LOAD, window, (input_edge,))
        lines = meas_lines(window, input_edge)
        names = tuple(line.split()[2] for line in lines)
        text = deck.text.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc")
        assert text != deck.text
        result = runner.run([spice.Deck(deck.name + "_meas", text, values=names, tables=deck.tables)])[0]
        edge_values = cells.run_values(cell, state, result, window, "one_sided", (input_edge,))
        for name in names:
            short = name.split("_")[1]
            assert abs(edge_values[f"{short}_nom_{input_edge}"] - result.values[name]) < 0.1 * PS, name
            assert result.values[name] > 100 * PS
        values.update(edge_values)
        parts.append(cells.Measured(*cells.derivatives(cell, state, edge_values, result.deck.name,
                                                       edges=(input_edge,)), {}, 0.0))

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
                input_edge = "rise" if quantity in ("cell_fall", "fall_transition") else "fall"
                short = cells.SHORT[quantity]
                derivative = (values[f"{short}_{letter}{index}_{input_edge}"] - values[f"{short}_nom_{input_edge}"]) / step
                total[number] += (derivative * device_sigma) ** 2
    sigma = cells.sigma(cells.both_edges(parts).derivatives, cells.parameter_sigmas(cell, constants))

    np.testing.assert_allclose(sigma, np.sqrt(total), rtol=1e-9)
    assert np.all(sigma > 0.1 * PS)


@pytest.mark.spice
def test_runs_sharing_a_netlist_equal_netlists_of_their_own(tmp_path):
    cell, state = prepared_inverter(tmp_path)
    runner = spice.Runner(tmp_path, workers=2)
    points = [(SLEW, LOAD), (0.0966, 0.0234), (2.5074, 0.001)]
    probe = runner.run([cells.probe_deck(cell, state, points)])[0]
    windows = [cells.timing(state, slew, cells.read_probe(probe.values, state, number, "probe"), edges=("rise",))
               for number, (slew, _) in enumerate(points)]

    shared = cells.sensitivity_deck(cell, state, *points[0], windows[0], ("rise",),
                                    more=[(*point, window) for point, window in zip(points[1:], windows[1:])])
    alone = [cells.sensitivity_deck(cell, state, *point, window, ("rise",)) for point, window in zip(points, windows)]
    results = runner.run([shared] + alone)

    assert shared.tables == ("waves_0.txt", "waves_1.txt", "waves_2.txt")
    for number, (window, result) in enumerate(zip(windows, results[1:])):
        together = cells.run_values(cell, state, results[0], window, "one_sided", ("rise",), number)
        apart = cells.run_values(cell, state, result, window, "one_sided", ("rise",))
        assert sorted(together) == sorted(apart)
        for name, value in apart.items():
            assert together[name] == pytest.approx(value, rel=1e-9, abs=0), (number, name)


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

    # The window ends 10 ps after the input edge, long before 0.3 pF can be pulled to half swing.
    fast = 0.0186
    length = edge.duration(cells.chosen_shape(), fast * 1e-9)
    window = cells.Timing(20 * PS, length + 10 * PS, 2 * PS, length)
    deck = cells.sensitivity_deck(cell, state, fast, 0.3, window, ("rise",))
    result = spice.Runner(tmp_path, workers=1).run([deck])[0]
    columns = result.tables[cells.WAVES]
    cells._crossing(columns["time"], columns["v(in_rise)"], 0.6, window.start, True, "input")
    assert columns["v(y_nom_rise)"].min() > 0.6

    with pytest.raises(cells.CellError, match=f"{deck.name}: the waveform does not fall through 0.6 V"):
        cells.run_values(cell, state, result, window, "one_sided", ("rise",))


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
        window = cells.Timing(1e-11, 1e-9, 1e-12, 1e-10)
        decks = [cells.probe_deck(cell, state, [(SLEW, LOAD)]),
                 cells.sensitivity_deck(cell, state, SLEW, LOAD, window, ("rise",)),
                 cells.sensitivity_deck(cell, state, SLEW, LOAD, window, cells.INPUT_EDGES, "single")]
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
        point = (cells.SLEW_INDEX[3], meta["kit_load_index"][3])
        where = {out_edge: (meta["liberty_index"][out_edge]["slews"].index(point[0]),
                            meta["liberty_index"][out_edge]["loads"].index(point[1])) for out_edge in cells.OUTPUT_EDGES}
        for state in meta["states"]:
            key = state["key"]
            sensitivity = 0.0
            for input_edge in cells.INPUT_EDGES:
                index = meta["sensitivity_index"][key][input_edge]
                at = (index["slews"].index(point[0]), index["loads"].index(point[1]))
                sensitivity = sensitivity + arrays[f"{key}/sensitivity_{input_edge}"][at]
            for number, quantity in enumerate(cells.QUANTITIES):
                total = 0.0
                for index in range(len(transistors)):
                    for parameter in range(len(cells.PARAMETERS)):
                        total += (sensitivity[number, index, parameter] * sigmas[index, parameter]) ** 2
                stored = arrays[f"{key}/sigma_{quantity}"][where[cells.edge_of(quantity)]]
                assert stored == pytest.approx(math.sqrt(total), rel=1e-9), (name, key, quantity)
                assert stored > 0


@pytest.mark.built
def test_every_state_has_its_eight_tables(built):
    for name, (arrays, meta) in built.items():
        assert meta["states"], name
        for out_edge in cells.OUTPUT_EDGES:
            index = meta["liberty_index"][out_edge]
            assert arrays[f"{out_edge}_slew_index"].tolist() == index["slews"]
            assert arrays[f"{out_edge}_load_index"].tolist() == index["loads"]
            assert index["slews"][0] == cells.SLEW_INDEX[0] and index["slews"][-1] == cells.SLEW_INDEX[-1]
            assert index["loads"][0] == meta["kit_load_index"][0] and index["loads"][-1] == meta["kit_load_index"][-1]
            shape = (len(index["slews"]), len(index["loads"]))
            for state in meta["states"]:
                for table in cells.output_tables(out_edge):
                    found = arrays[f"{state['key']}/{table}"]
                    assert found.shape == shape, (name, state["key"], table)
                    assert np.all(np.isfinite(found)) and np.all(found > 0), (name, state["key"], table)


@pytest.mark.built
def test_every_state_has_the_sensitivities_of_both_edges(built):
    for name, (arrays, meta) in built.items():
        count = len(meta["transistors"])
        for state in meta["states"]:
            for input_edge in cells.INPUT_EDGES:
                index = meta["sensitivity_index"][state["key"]][input_edge]
                found = arrays[f"{state['key']}/sensitivity_{input_edge}"]
                assert found.shape == (len(index["slews"]), len(index["loads"]), 4, count, 4), (name, state["key"])
                assert arrays[f"{state['key']}/sensitivity_{input_edge}_slew_index"].tolist() == index["slews"]
                assert arrays[f"{state['key']}/sensitivity_{input_edge}_load_index"].tolist() == index["loads"]

                # each input edge moves its own delay and transition alone
                rows = [cells.QUANTITIES.index(quantity) for quantity in cells.QUANTITIES
                        if quantity not in cells.edge_quantities(logic.ArcState(
                            state["pin"], tuple(tuple(item) for item in state["side"]), state["sense"]), input_edge)]
                assert np.all(found[:, :, rows] == 0), (name, state["key"], input_edge)


@pytest.mark.built
def test_transistors_left_out_were_screened_below_their_share(built):
    for name, (arrays, meta) in built.items():
        names = [transistor["name"] for transistor in meta["transistors"]]
        gates = {transistor.name: transistor.gate for transistor in netlists.transistors(name)}
        for state in meta["states"]:
            for input_edge in cells.INPUT_EDGES:
                found = meta["screen"][state["key"]][input_edge]
                assert len(found["points"]) == 5 and sorted(found["largest_share"]) == sorted(names)
                assert found["copies"] == 4 * (len(names) - len(found["left_out"])) + 1
                table = arrays[f"{state['key']}/sensitivity_{input_edge}"]
                assert sum(found["largest_share"][transistor] for transistor in found["left_out"]) == pytest.approx(
                    found["left_out_share"], rel=1e-9, abs=1e-15)
                assert found["left_out_share"] < cells.LEFT_OUT_TOTAL
                for transistor in found["left_out"]:
                    assert found["largest_share"][transistor] < meta["leave_out_share"], (name, state["key"])
                    assert gates[transistor] != state["pin"], (name, state["key"], transistor)
                    assert np.all(table[:, :, :, names.index(transistor)] == 0), (name, state["key"], transistor)
                for transistor in set(names) - set(found["left_out"]):
                    assert np.any(table[:, :, :, names.index(transistor)] != 0), (name, state["key"], transistor)


@pytest.mark.built
def test_every_table_handed_on_met_its_interpolation_bound(built):
    for name, (_, meta) in built.items():
        assert meta["interpolation_met"] and not meta["left_out"], name
        for out_edge in cells.OUTPUT_EDGES:
            checks = meta["liberty_checks"][out_edge]
            assert checks[-1]["missed"] == 0 and checks[-1]["worst"]["ratio"] <= 1, (name, out_edge)
        for edges in meta["sensitivity_checks"].values():
            for checks in edges.values():
                assert checks[-1]["missed"] == 0 and checks[-1]["worst"]["ratio"] <= 1, name


@pytest.mark.built
def test_default_arcs_are_the_largest_over_the_states(built):
    for name, (arrays, meta) in built.items():
        for pin in meta["inputs"]:
            keys = [state["key"] for state in meta["states"] if state["pin"] == pin]
            every = [key for key in meta["all_states"] if key.split(".")[0] == pin]

            # a run of chosen states writes a default arc only where it holds all states of the pin
            if len(keys) < len(every):
                assert f"default.{pin}/cell_rise" not in arrays, (name, pin)
                continue
            for table in cells.TABLES:
                stack = np.array([arrays[f"{key}/{table}"] for key in keys])
                np.testing.assert_array_equal(arrays[f"default.{pin}/{table}"], stack.max(axis=0),
                                              err_msg=f"{name} {pin} {table}")


def cell_file(cell):
    path = BUILT / f"{cell}.npz"
    if not path.is_file():
        pytest.fail(f"no tables of {cell} in {BUILT}: run 'jetty-sigma cells --cells {cell}' first")
    with np.load(path) as stored:
        arrays = {name: stored[name] for name in stored.files}
    return arrays, json.loads(str(arrays["meta"]))


# C1 of sg13g2_a221oi_1 has nine arc states, the most of any pin of the library
# make check does not build these cells, so only make lib, which runs the built tests on its
# whole build, selects the tests marked whole
@pytest.mark.built
@pytest.mark.whole
@pytest.mark.parametrize("cell", ["sg13g2_a221oi_1"])
def test_default_arc_of_the_pin_with_most_states(cell):
    arrays, meta = cell_file(cell)
    counts = {pin: sum(state["pin"] == pin for state in meta["states"]) for pin in meta["inputs"]}
    pin = max(counts, key=counts.get)
    assert (pin, counts[pin]) == ("C1", 9)
    keys = [state["key"] for state in meta["states"] if state["pin"] == pin]
    winners = set()
    for table in cells.TABLES:
        stack = np.array([arrays[f"{key}/{table}"] for key in keys])
        default = arrays[f"default.{pin}/{table}"]
        assert default.shape == stack.shape[1:] and default.size > 1
        for row, column in np.ndindex(default.shape):
            values = stack[:, row, column]
            assert default[row, column] == max(values), (table, row, column)
            assert np.all(values <= default[row, column]), (table, row, column)
        winners |= {keys[index] for index in np.argmax(stack, axis=0).ravel()}

    # one state is the slowest in every nominal table, but the sigma tables of several states are
    # the largest somewhere, so that the default arc is no copy of one state
    assert len(winners) > 1, winners


@pytest.mark.built
@pytest.mark.whole
@pytest.mark.parametrize("cell", ["sg13g2_xnor2_1"])
def test_senses_of_the_built_states_follow_the_cofactors(cell):
    _, meta = cell_file(cell)
    assert len(meta["states"]) == 4 and meta["senses"] == {"A": "non_unate", "B": "non_unate"}
    for state in meta["states"]:
        side = dict((name, value) for name, value in state["side"])
        low = logic.evaluate(meta["function"], {**side, state["pin"]: 0})
        high = logic.evaluate(meta["function"], {**side, state["pin"]: 1})
        assert low != high, state["key"]
        assert state["sense"] == ("positive_unate" if high else "negative_unate"), state["key"]
    for pin in meta["inputs"]:
        assert {state["sense"] for state in meta["states"] if state["pin"] == pin} == {
            "positive_unate", "negative_unate"}, pin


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

        # every state at its smallest and middle point against a window three times as long
        places = {(item["state"], item["slew_ns"], item["load_pf"]) for item in second["settled"]}
        assert places == {(state["key"], slew, load) for state in meta["states"]
                          for slew, load in ((cells.SLEW_INDEX[0], meta["kit_load_index"][0]),
                                             (cells.SLEW_INDEX[3], meta["kit_load_index"][3]))}, name

        # every state at a point of the kit's index off the screen, the kept transistors against the
        # whole netlist
        assert [item["state"] for item in second["cut"]] == [state["key"] for state in meta["states"]], name
        for item in second["cut"]:
            assert (item["slew_ns"], item["load_pf"]) == (cells.SLEW_INDEX[5], meta["kit_load_index"][1])
            assert item["met"] is (item["sigma"]["error"] <= cells.SECOND_BOUND)

        # each comparison is an allowance of the lvf rows' budget, so a miss fails CI
        assert second["met"], (name, second["figures"], second["delvto_same_sense"], second["settled"])


@pytest.mark.built
def test_power_tables_of_every_state_met_their_bounds(built):
    for name, (arrays, meta) in built.items():
        found = meta["power"]
        assert found is not None, f"{name} has no power record"
        assert found["met"], (name, found["missed"])
        shape = (len(arrays["power_slew_index"]), len(arrays["power_load_index"]))
        assert list(arrays["power_slew_index"]) == found["index"]["slews"], name
        for state in meta["states"]:
            for table in ("energy_rise", "energy_fall", "supply_energy_rise", "supply_energy_fall",
                          "capacitance_rise", "capacitance_fall"):
                values = arrays[f"{state['key']}/{table}"]
                assert values.shape == shape and np.all(np.isfinite(values)), (name, state["key"], table)
            assert np.all(arrays[f"{state['key']}/capacitance_rise"] > 0)
        assert len(arrays["leakage_pw"]) == 2 ** len(meta["inputs"]) and np.all(arrays["leakage_pw"] > 0)
        assert found["cell_leakage_power"] == pytest.approx(float(np.mean(arrays["leakage_pw"])), rel=1e-9)
        for pin, entry in found["pins"].items():
            for edge in ("rise", "fall"):
                low, high = entry[f"{edge}_capacitance_range"]
                assert low <= entry[f"{edge}_capacitance"] <= high, (name, pin, edge)


@pytest.mark.built
def test_power_second_simulations_are_met(built):
    for name, (_, meta) in built.items():
        second = meta["power"]["second_simulations"]
        assert second["noise"]["worst"]["noise"] <= meta["power"]["floor_share"], (name, second["noise"]["worst"])
        assert second["met"], (name, second)
        if name == "sg13g2_inv_1":
            assert second["hand"] is not None and second["hand"]["met"], second["hand"]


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
    one_sided = cells.Measured(nominal, derivatives, {}, 0.0)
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
        run = cells.Measured(nominal, derivatives, {}, 0.0)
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


def settled_case(nominal_scale=1.0, sigma_scale=1.0, quantity=0):
    derivatives = np.ones((4, 1, 4)) * 1e-9
    nominal = {name: (100 + number) * PS for number, name in enumerate(cells.QUANTITIES)}
    rule = cells.Measured(nominal, derivatives, {}, 0.0)
    longer_nominal = dict(nominal)
    longer_nominal[cells.QUANTITIES[quantity]] *= nominal_scale
    longer = derivatives.copy()
    longer[quantity] *= sigma_scale
    return cells.compare_settled("A", (0.0186, 0.001), rule, cells.Measured(longer_nominal, longer, {}, 0.0),
                                 np.ones((1, 4)) * 1e-3)


@pytest.mark.parametrize("shift, met", [(0.00199, True), (0.00201, False)], ids=["inside", "past"])
@pytest.mark.parametrize("sign", [1, -1], ids=["longer slower", "longer faster"])
def test_settled_edge_just_past_the_nominal_bound_fails(shift, met, sign):
    found = settled_case(nominal_scale=1 / (1 + sign * shift))
    assert found["nominal"]["error"] == pytest.approx(shift, rel=1e-6)
    assert found["met"] is met


@pytest.mark.parametrize("shift, met", [(0.0099, True), (0.0101, False)], ids=["inside", "past"])
def test_settled_edge_just_past_the_sigma_bound_fails(shift, met):
    found = settled_case(sigma_scale=1 / (1 + shift), quantity=2)
    assert found["sigma"]["error"] == pytest.approx(shift, rel=1e-6)
    assert found["sigma"]["quantity"] == "rise_transition"
    assert found["met"] is met


def test_settled_edge_takes_the_worst_quantity_in_both_orders():
    first = settled_case(nominal_scale=1 / 1.003, quantity=0)["nominal"]
    second = settled_case(nominal_scale=1 / 1.003, quantity=3)["nominal"]
    assert (first["quantity"], second["quantity"]) == ("cell_rise", "fall_transition")
    assert first["error"] == pytest.approx(second["error"], rel=1e-12)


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


# start indexes

KIT_LOADS = (0.001, 0.0122, 0.0312, 0.0648, 0.144, 0.24, 0.3)


def start_cell():
    return cells.Cell("cell_a", None, "", PORTS, [DEVICE], function=INVERTER, kit_loads=KIT_LOADS)


def start_body(slews=None, loads=None, drop=None):
    slews = list(cells.SLEW_INDEX[:3]) + [0.25] + list(cells.SLEW_INDEX[3:]) if slews is None else slews
    loads = list(KIT_LOADS[:1]) + [0.005] + list(KIT_LOADS[1:]) if loads is None else loads
    index = {"slews": slews, "loads": loads}
    entry = {"liberty": {"rise": index, "fall": index}, "sensitivity": {"A": {"rise": index, "fall": index}}}
    if drop:
        del entry[drop[0]][drop[1]]
    return {"cells": {"cell_a": entry}}


def test_start_indexes_cover_every_state_and_output_edge(tmp_path):
    path = tmp_path / "indexes.json"
    path.write_text(json.dumps(start_body()))
    found = cells.start_indexes(path, [start_cell()])
    assert sorted(found) == sorted([("cell_a", "A", "rise"), ("cell_a", "A", "fall"), ("cell_a", "rise"),
                                    ("cell_a", "fall")])
    slews, loads = found[("cell_a", "A", "fall")]
    assert 0.25 in slews and 0.005 in loads and len(slews) == 8 and len(loads) == 8


@pytest.mark.parametrize("body, message", [
    (None, "can't be read"),
    ("{\"cells\": ", "not valid JSON"),
    ("[]", "hold no cells"),
    (json.dumps({"cells": {"cell_b": {}}}), "hold no indexes of cell_a"),
    (json.dumps(start_body(drop=("sensitivity", "A"))), "cell_a sensitivity A rise: no index"),
    (json.dumps(start_body(drop=("liberty", "fall"))), "cell_a liberty fall: no index"),
    (json.dumps(start_body(slews=[0.0186, "fast", 2.5074])), "the slew index is not numeric"),
    (json.dumps(start_body(loads=[0.001, 0.3, 0.0648])), "the load index must rise strictly"),
    (json.dumps(start_body(loads=[0.001, 0.0122, 0.0312, 0.144, 0.24, 0.3])), "lacks 0.0648"),
    (json.dumps(start_body(slews=list(cells.SLEW_INDEX) + [3.0])), "end where it ends"),
], ids=["missing", "garbled", "no cells", "other cell", "no state", "no output edge", "not numeric",
        "not rising", "kit point missing", "past the kit's end"])
def test_start_indexes_fail_on_a_missing_or_garbled_file(tmp_path, body, message):
    path = tmp_path / "indexes.json"
    if body is not None:
        path.write_text(body)
    with pytest.raises(cells.CellError, match=message):
        cells.start_indexes(path, [start_cell()])


@pytest.mark.parametrize("share, holds", [(0.5e-9, True), (2e-9, False)], ids=["just inside", "just past"])
def test_start_index_point_just_off_the_kit_point(tmp_path, share, holds):
    loads = list(KIT_LOADS)
    loads[3] *= 1 + share
    path = tmp_path / "indexes.json"
    path.write_text(json.dumps(start_body(loads=loads)))
    if holds:
        assert cells.start_indexes(path, [start_cell()])[("cell_a", "rise")][1][3] == loads[3]
    else:
        with pytest.raises(cells.CellError, match="lacks 0.0648"):
            cells.start_indexes(path, [start_cell()])



# build around one point

AXIS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)


@pytest.mark.parametrize("low, high, neighbours, expected", [
    (0.25, 0.25, 0, (0.174, 0.3294)),
    (0.25, 0.25, 1, (0.0966, 0.174, 0.3294, 0.6408)),
    (0.05, 0.05, 1, (0.0186, 0.0966, 0.174)),
    (2.0, 2.0, 1, (0.6408, 1.263, 2.5074)),
    (0.174, 0.174, 0, (0.174, 0.3294)),
    (0.1, 0.5, 1, (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263)),
    (0.0186, 2.5074, 1, AXIS),
], ids=["bracket", "one more each side", "first interval", "last interval", "on a point", "range", "whole"])
def test_around_keeps_the_bracket_and_its_neighbours(low, high, neighbours, expected):
    assert cells.around(AXIS, low, high, neighbours, "axis") == expected


@pytest.mark.parametrize("low, high", [(0.01, 0.1), (0.1, 2.6), (0.5, 0.2), (math.nan, 0.1)],
                         ids=["below", "above", "reversed", "not a number"])
def test_around_refuses_a_range_off_the_index(low, high):
    with pytest.raises(cells.CellError, match="does not lie inside the index"):
        cells.around(AXIS, low, high, 1, "axis")


def corner_table(slews, loads):
    # every corner differs and the cross term is large, so that a cut index that changed a slope
    # would show
    x, y = np.meshgrid(np.log(slews), np.log(loads), indexing="ij")
    return np.sin(1.3 * x) + 0.4 * y ** 2 + 0.7 * x * y + 0.05 * x ** 3


@pytest.mark.parametrize("point", [(0.25, 0.05), (2.0, 0.25), (0.03, 0.0015)],
                         ids=["inner", "last intervals", "first intervals"])
def test_cubic_on_the_cut_index_equals_that_on_the_whole(point):
    loads = KIT_LOADS
    table = corner_table(AXIS, loads)
    whole = refine.cubic(AXIS, loads, table, point)
    slews_cut = cells.around(AXIS, point[0], point[0], 1, "slews")
    loads_cut = cells.around(loads, point[1], point[1], 1, "loads")
    rows = [AXIS.index(value) for value in slews_cut]
    columns = [loads.index(value) for value in loads_cut]
    cut = refine.cubic(slews_cut, loads_cut, table[np.ix_(rows, columns)], point)
    assert cut == pytest.approx(whole, rel=1e-12, abs=1e-15)

    # two values each side are not enough where the index goes on, which is why one more is kept
    if len(slews_cut) == 4:
        bare = cells.around(AXIS, point[0], point[0], 0, "slews")
        rows = [AXIS.index(value) for value in bare]
        assert refine.cubic(bare, loads_cut, table[np.ix_(rows, columns)], point) != pytest.approx(whole, rel=1e-6)


def test_limited_start_covers_the_liberty_brackets_of_both_edges():
    cell = start_cell()
    rise = (AXIS, KIT_LOADS)
    fall = ((0.0186, 0.0966, 0.174, 0.25, 0.3294, 0.6408, 1.263, 2.5074), KIT_LOADS)
    start = {("cell_a", "rise"): rise, ("cell_a", "fall"): fall,
             ("cell_a", "A", "rise"): (AXIS, KIT_LOADS), ("cell_a", "A", "fall"): (AXIS, KIT_LOADS)}
    found = cells.limited(start, [cell], (0.3, 0.05))
    assert found[("cell_a", "rise")] == ((0.174, 0.3294), (0.0312, 0.0648))
    assert found[("cell_a", "fall")] == ((0.25, 0.3294), (0.0312, 0.0648))

    # the sensitivities must give the sigma at 0.174 of the rise tables, with one more slew below
    for input_edge in ("rise", "fall"):
        slews, loads = found[("cell_a", "A", input_edge)]
        assert slews == (0.0966, 0.174, 0.3294, 0.6408)
        assert loads == (0.0122, 0.0312, 0.0648, 0.144)


def test_limited_start_refuses_a_point_off_the_index():
    start = {("cell_a", edge_name): (AXIS, KIT_LOADS) for edge_name in ("rise", "fall")}
    start.update({("cell_a", "A", edge_name): (AXIS, KIT_LOADS) for edge_name in ("rise", "fall")})
    with pytest.raises(cells.CellError, match="cell_a, the Liberty index of the rise tables"):
        cells.limited(start, [start_cell()], (0.3, 0.5))


def test_build_around_a_point_needs_start_indexes(tmp_path):
    with pytest.raises(cells.CellError, match="needs the start indexes"):
        cells.build(["sg13g2_inv_1"], tmp_path / "cells", tmp_path, CONSTANTS, 1, point=(0.3, 0.05))


@pytest.mark.parametrize("high, holds", [(AXIS[-1], True), (AXIS[-1] * (1 + 1e-9), False)],
                         ids=["at the last point", "just past it"])
def test_around_holds_up_to_the_last_point_and_no_further(high, holds):
    if holds:
        assert cells.around(AXIS, 2.0, high, 1, "axis") == AXIS[-3:]
    else:
        with pytest.raises(cells.CellError, match="does not lie inside the index"):
            cells.around(AXIS, 2.0, high, 1, "axis")


@pytest.mark.parametrize("word, expected", [("0.23:0.36", (0.23, 0.36)), ("0.23", None), ("a:0.36", None),
                                            ("0.23:0.36:1", None), ("0:0.36", None), ("0.23:-1e-6", None),
                                            ("nan:0.36", None)],
                         ids=["point", "one number", "not a number", "three numbers", "zero slew",
                              "negative load", "nan"])
def test_around_point_on_the_command_line(word, expected):
    if expected is not None:
        assert cli._point(word) == expected
    else:
        with pytest.raises(argparse.ArgumentTypeError):
            cli._point(word)

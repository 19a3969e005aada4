import math
import re
from dataclasses import replace

import numpy as np
import pytest

from jetty_sigma import cells, logic, power, refine

PS = 1e-12
NS = 1e-9
FEMTO = 1e-15
VDD = 1.2

DECK = "build/cells/runs/worker-0/energy_sg13g2_inv_1_A_s0.2_c0.01.sp run 0"
LEAKAGE_DECK = "build/cells/runs/worker-0/leakage_sg13g2_nand2_1.sp"

KIT_LOADS = (0.001, 0.0122, 0.0312, 0.0648, 0.144, 0.24, 0.3)

INVERTER = logic.Function(("A",), (1, 0))
NAND2 = logic.Function(("A", "B"), (1, 1, 1, 0))
XOR2 = logic.Function(("A", "B"), (0, 1, 1, 0))
# X = S ? A1 : A0, with A0 the most significant bit of the vector
MUX2 = logic.Function(("A0", "A1", "S"), (0, 0, 0, 1, 1, 0, 1, 1))


def made_up_cell(name, function, order, output):
    ports = logic.Ports(name, order, function.inputs, output, "VDD", "VSS")
    return cells.Cell(name, None, "", ports, [], function=function, kit_loads=KIT_LOADS)


def inverter():
    return made_up_cell("sg13g2_inv_1", INVERTER, ("Y", "A", "VDD", "VSS"), "Y")


def nand2():
    return made_up_cell("sg13g2_nand2_1", NAND2, ("Y", "A", "B", "VDD", "VSS"), "Y")


def xor2():
    return made_up_cell("sg13g2_xor2_1", XOR2, ("X", "A", "B", "VDD", "VSS"), "X")


def mux2():
    return made_up_cell("sg13g2_mux2_1", MUX2, ("X", "A0", "A1", "S", "VDD", "VSS"), "X")


# synthetic edge

# A 4 ns window on a 1 ps step. The input ramps from 0.5 to 0.7 ns, so that its 50 % point falls
# on the 600th point, where the supply's leakage steps from the first vector's to the final one's.
TIME = np.linspace(0.0, 4 * NS, 4001)
STOP = float(TIME[-1])
RAMP = (0.5 * NS, 0.7 * NS)
MIDDLE = 0.6 * NS
STEP_INDEX = 600
OUTPUT_RAMP = (0.62 * NS, 0.92 * NS)

LOAD = 10 * FEMTO
SUPPLY_CHARGE = 20 * FEMTO
PIN_CHARGE = 2 * FEMTO
SUPPLY_TAU = 100 * PS
PIN_TAU = 100 * PS
SUPPLY_START = 0.62 * NS
PIN_START = 0.5 * NS

# leakage currents of the first and the final vector, A
BEFORE = 0.2e-9
AFTER = 0.5e-9
LEAKAGE_ENERGY = VDD * (BEFORE * MIDDLE + AFTER * (STOP - MIDDLE))


def pulse_at(after, charge, tau):
    return charge / tau * after ** 2 / 2 * np.exp(-after)


def pulse(start, charge, tau):
    """A current of charge / tau · x² e^-x / 2, x the time after start in units of tau, which holds
    charge in all. It rises from zero with no slope, so that the trapezoid rule on the 1 ps step
    errs by less than 1e-7 of its charge."""
    return pulse_at(np.clip((TIME - start) / tau, 0.0, None), charge, tau)


def delivered(start, charge, tau):
    """The charge of a pulse up to the end of the window."""
    after = (STOP - start) / tau
    return charge * (1 - (1 + after + after ** 2 / 2) * math.exp(-after))


def leakage_current():
    # The step sits on a grid point at the mean of its two sides, so that the trapezoid rule
    # integrates it exactly.
    current = np.where(np.arange(len(TIME)) < STEP_INDEX, BEFORE, AFTER)
    current[STEP_INDEX] = (BEFORE + AFTER) / 2
    return current


def edge_columns(input_edge, out_edge, supply_start=SUPPLY_START, supply_charge=SUPPLY_CHARGE,
                 supply_tau=SUPPLY_TAU, pin_start=PIN_START, pin_charge=None, out_end=None):
    source, output, supply, driver = power.energy_names(input_edge)
    ramp = VDD * np.clip((TIME - RAMP[0]) / (RAMP[1] - RAMP[0]), 0.0, 1.0)
    level = ramp if input_edge == "rise" else VDD - ramp

    # output
    if out_edge is None:
        out = np.full_like(TIME, VDD)
    else:
        start = 0.0 if out_edge == "rise" else VDD
        end = (VDD - start) if out_end is None else out_end
        out = start + (end - start) * np.clip((TIME - OUTPUT_RAMP[0]) / (OUTPUT_RAMP[1] - OUTPUT_RAMP[0]), 0.0, 1.0)

    # currents as ngspice signs them, negative where a source delivers charge
    if pin_charge is None:
        pin_charge = PIN_CHARGE if input_edge == "rise" else -PIN_CHARGE
    return {"time": TIME.copy(), source: level, output: out,
            supply: -(leakage_current() + pulse(supply_start, supply_charge, supply_tau)),
            driver: -pulse(pin_start, pin_charge, PIN_TAU)}


def close(value, rel):
    return pytest.approx(value, rel=rel, abs=0.0)


def measured(columns, input_edge, out_edge, load=LOAD, decay=SUPPLY_TAU):
    return power.measure(columns, input_edge, out_edge, load, VDD, AFTER * VDD, decay, DECK)


def test_the_synthetic_edge_steps_on_its_middle():
    assert TIME[STEP_INDEX] == close(MIDDLE, rel=1e-12)
    assert np.allclose(np.diff(TIME), PS, rtol=1e-9)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
@pytest.mark.parametrize("sense", [logic.NEGATIVE, logic.POSITIVE])
def test_measure_by_hand(sense, input_edge):
    state = logic.ArcState("A", (), sense)
    out_edge = cells.output_edge(state, input_edge)
    found = measured(edge_columns(input_edge, out_edge), input_edge, out_edge)

    pulse_energy = VDD * delivered(SUPPLY_START, SUPPLY_CHARGE, SUPPLY_TAU)
    load_energy = LOAD * VDD ** 2 if out_edge == "rise" else 0.0
    pin_charge = delivered(PIN_START, PIN_CHARGE, PIN_TAU) * (1 if input_edge == "rise" else -1)

    assert found.supply == close(pulse_energy + LEAKAGE_ENERGY, rel=1e-8)
    assert found.leakage == close(LEAKAGE_ENERGY, rel=1e-9)
    assert found.internal == close(pulse_energy - load_energy, rel=1e-8)
    assert found.charge == close(pin_charge, rel=1e-8)
    assert found.capacitance == close(PIN_CHARGE / VDD, rel=1e-8)


def test_leakage_is_the_first_vector_before_the_middle_and_the_final_one_after():
    found = measured(edge_columns("rise", "fall"), "rise", "fall")
    swapped = VDD * (AFTER * MIDDLE + BEFORE * (STOP - MIDDLE))

    assert found.leakage == close(VDD * BEFORE * MIDDLE + VDD * AFTER * (STOP - MIDDLE), rel=1e-9)
    assert abs(found.leakage - swapped) > 0.4 * LEAKAGE_ENERGY


@pytest.mark.parametrize("input_edge, out_edge, load_term", [
    ("rise", "fall", False),
    ("fall", "rise", True),
    ("rise", "rise", True),
    ("fall", "fall", False),
], ids=["negative unate rise", "negative unate fall", "positive unate rise", "positive unate fall"])
def test_load_energy_comes_off_only_where_the_output_rises(input_edge, out_edge, load_term):
    found = measured(edge_columns(input_edge, out_edge), input_edge, out_edge)
    left = found.supply - found.leakage - found.internal

    assert left == pytest.approx(LOAD * VDD ** 2 if load_term else 0.0, abs=1e-6 * LOAD * VDD ** 2)


def test_a_passive_edge_keeps_its_load_energy():
    found = measured(edge_columns("rise", None), "rise", None)

    assert found.internal == close(VDD * delivered(SUPPLY_START, SUPPLY_CHARGE, SUPPLY_TAU), rel=1e-8)


# settle limits

def bisect_start(ratio, target, tau):
    """The pulse start at which ratio, which falls as the pulse starts earlier, meets target."""
    early, late = STOP - 40 * tau, STOP - tau
    for _ in range(100):
        middle = (early + late) / 2
        if ratio(middle) > target:
            late = middle
        else:
            early = middle
    return (early + late) / 2


def supply_reckoning(start, charge, out_edge):
    """The tail and the allowance of a supply pulse cut by the end of the window, as measure
    reckons them with a decay time of SUPPLY_TAU."""
    tail = power.TAIL * VDD * pulse_at((STOP - start) / SUPPLY_TAU, charge, SUPPLY_TAU) * SUPPLY_TAU
    pulse_energy = VDD * delivered(start, charge, SUPPLY_TAU)
    internal = pulse_energy - (LOAD * VDD ** 2 if out_edge == "rise" else 0.0)
    share = power.ENERGY_SHARE * abs(internal)
    floor = power.FLOOR_SHARE * max(pulse_energy + LEAKAGE_ENERGY, LOAD * VDD ** 2)
    return tail, share, floor


# A supply charge just over C·VDD leaves an internal energy so small that the floor holds it, of the
# supply energy where that is the larger and of C·VDD² where the supply delivers a little less.
@pytest.mark.parametrize("allowance, charge, out_edge", [
    ("share", SUPPLY_CHARGE, "rise"),
    ("share", SUPPLY_CHARGE, "fall"),
    ("floor", LOAD * VDD * (1 + 1e-3), "rise"),
    ("floor", LOAD * VDD * (1 - 2e-3), "rise"),
], ids=["share, rising output", "share, falling output", "floor of the supply", "floor of the load"])
@pytest.mark.parametrize("target, settled", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_supply_settle_limit(allowance, charge, out_edge, target, settled):
    def ratio(start):
        tail, share, floor = supply_reckoning(start, charge, out_edge)
        return tail / (power.SETTLED_SUPPLY * max(share, floor))

    start = bisect_start(ratio, target, SUPPLY_TAU)
    _, share, floor = supply_reckoning(start, charge, out_edge)
    assert (share > 1.2 * floor) if allowance == "share" else (floor > 1.2 * share)
    assert MIDDLE < start < STOP - 5 * SUPPLY_TAU

    columns = edge_columns("fall", out_edge, supply_start=start, supply_charge=charge)
    if settled:
        found = measured(columns, "fall", out_edge)
        assert found.supply == close(VDD * delivered(start, charge, SUPPLY_TAU) + LEAKAGE_ENERGY, rel=1e-6)
    else:
        with pytest.raises(power.PowerError, match=re.escape(DECK) + ": the supply current has not settled"):
            measured(columns, "fall", out_edge)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
@pytest.mark.parametrize("target, settled", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_input_settle_limit(input_edge, target, settled):
    def ratio(start):
        end_current = pulse_at((STOP - start) / PIN_TAU, PIN_CHARGE, PIN_TAU)
        return power.TAIL * end_current * SUPPLY_TAU / (power.SETTLED_INPUT * delivered(start, PIN_CHARGE, PIN_TAU))

    start = bisect_start(ratio, target, PIN_TAU)
    assert RAMP[1] < start < STOP - 3 * PIN_TAU

    out_edge = "fall" if input_edge == "rise" else "rise"
    columns = edge_columns(input_edge, out_edge, pin_start=start,
                           pin_charge=PIN_CHARGE if input_edge == "rise" else -PIN_CHARGE)
    if settled:
        found = measured(columns, input_edge, out_edge)
        assert found.capacitance == close(delivered(start, PIN_CHARGE, PIN_TAU) / VDD, rel=1e-6)
    else:
        with pytest.raises(power.PowerError, match=re.escape(DECK) + ": the input current has not settled"):
            measured(columns, input_edge, out_edge)


def test_a_supply_current_that_outlasts_the_window_fails():
    slow = 10 * NS
    columns = edge_columns("rise", "fall", supply_tau=slow)

    with pytest.raises(power.PowerError, match=re.escape(DECK) + ": the supply current has not settled"):
        measured(columns, "rise", "fall", decay=slow)


# garbled runs

def without_supply(columns):
    del columns["i(vcell)"]


def without_pin_current(columns):
    del columns["i(vin_rise)"]


def supply_with_nan(columns):
    columns["i(vcell)"][2000] = math.nan


def supply_with_infinity(columns):
    columns["i(vcell)"][-1] = -math.inf


def complex_supply(columns):
    columns["i(vcell)"] = columns["i(vcell)"].astype(complex)


def supply_as_rows(columns):
    columns["i(vcell)"] = columns["i(vcell)"][:, None]


def time_that_stalls(columns):
    columns["time"][2000] = columns["time"][1999]


def time_that_runs_back(columns):
    columns["time"] = columns["time"][::-1].copy()


@pytest.mark.parametrize("garble, message", [
    (without_supply, "no column i(vcell)"),
    (without_pin_current, "no column i(vin_rise)"),
    (supply_with_nan, "column i(vcell) is not a column of finite real numbers"),
    (supply_with_infinity, "column i(vcell) is not a column of finite real numbers"),
    (complex_supply, "column i(vcell) is not a column of finite real numbers"),
    (supply_as_rows, "column i(vcell) is not a column of finite real numbers"),
    (time_that_stalls, "the time column does not rise"),
    (time_that_runs_back, "the time column does not rise"),
], ids=["no supply", "no pin current", "nan", "infinity", "complex", "rows", "stalled time", "time backwards"])
def test_a_garbled_run_fails_with_the_deck(garble, message):
    columns = edge_columns("rise", "fall")
    garble(columns)

    with pytest.raises(power.PowerError, match=re.escape(f"{DECK}: {message}")):
        measured(columns, "rise", "fall")


def test_an_input_that_does_not_cross_its_middle_fails_with_the_deck():
    columns = edge_columns("rise", "fall")
    columns["v(in_rise)"] = VDD - columns["v(in_rise)"]

    with pytest.raises(power.PowerError, match=re.escape(DECK) + ": the waveform does not rise through 0.6 V"):
        measured(columns, "rise", "fall")


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_an_input_charge_of_the_other_sign_fails(input_edge):
    charge = -PIN_CHARGE if input_edge == "rise" else PIN_CHARGE
    out_edge = "fall" if input_edge == "rise" else "rise"
    columns = edge_columns(input_edge, out_edge, pin_charge=charge)

    with pytest.raises(power.PowerError, match=re.escape(DECK) + f": a {input_edge} input drew .* other edge's sign"):
        measured(columns, input_edge, out_edge)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
def test_an_input_that_draws_no_charge_fails(input_edge):
    out_edge = "fall" if input_edge == "rise" else "rise"
    columns = edge_columns(input_edge, out_edge, pin_charge=0.0)

    with pytest.raises(power.PowerError, match=re.escape(DECK)):
        measured(columns, input_edge, out_edge)


@pytest.mark.parametrize("out_edge, end, met", [
    ("rise", (1 - 0.0095) * VDD, True),
    ("rise", (1 - 0.0105) * VDD, False),
    ("fall", 0.0095 * VDD, True),
    ("fall", 0.0105 * VDD, False),
], ids=["rise inside", "rise short", "fall inside", "fall short"])
def test_an_output_must_end_at_its_rail(out_edge, end, met):
    input_edge = "fall" if out_edge == "rise" else "rise"
    columns = edge_columns(input_edge, out_edge, out_end=end)

    if met:
        measured(columns, input_edge, out_edge)
    else:
        with pytest.raises(power.PowerError, match=re.escape(DECK) + ": the output ends at"):
            measured(columns, input_edge, out_edge)


POSITIVE = "load, supply, leakage and decay time must be positive"


@pytest.mark.parametrize("arguments, message", [
    ({"input_edge": "high"}, "high is not an input edge"),
    ({"out_edge": "high"}, "high is not an output edge"),
    ({"load": -LOAD}, POSITIVE),
    ({"vdd": 0.0}, POSITIVE),
    ({"after": 0.0}, POSITIVE),
    ({"decay": 0.0}, POSITIVE),
    ({"after": math.nan}, POSITIVE),
], ids=["input edge", "output edge", "negative load", "no supply", "no leakage", "no decay", "nan leakage"])
def test_garbled_arguments_fail_with_the_deck(arguments, message):
    given = {"input_edge": "rise", "out_edge": "fall", "load": LOAD, "vdd": VDD, "after": AFTER * VDD,
             "decay": SUPPLY_TAU, **arguments}
    with pytest.raises(power.PowerError, match=re.escape(f"{DECK}: {message}")):
        power.measure(edge_columns("rise", "fall"), where=DECK, **given)


# leakage

def operating_point(*currents):
    return {f"i(vcell_{index})": np.array([current]) for index, current in enumerate(currents)}


def test_read_leakage_by_hand():
    found = power.read_leakage(operating_point(-100e-12, -250e-12, -40e-12), 3, VDD, LEAKAGE_DECK)

    np.testing.assert_allclose(found, [120e-12, 300e-12, 48e-12], rtol=1e-12)


@pytest.mark.parametrize("columns, message", [
    ({"i(vcell_0)": np.array([-1e-10])}, "no column i(vcell_1)"),
    ({**operating_point(-1e-10), "i(vcell_1)": np.array([math.nan])}, "i(vcell_1) is not one finite"),
    ({**operating_point(-1e-10), "i(vcell_1)": np.array([-math.inf])}, "i(vcell_1) is not one finite"),
    ({**operating_point(-1e-10), "i(vcell_1)": np.array([-1e-10, -1e-10])}, "i(vcell_1) is not one finite"),
    ({**operating_point(-1e-10), "i(vcell_1)": np.array(-1e-10)}, "i(vcell_1) is not one finite"),
    ({**operating_point(-1e-10), "i(vcell_1)": np.array([[-1e-10]])}, "i(vcell_1) is not one finite"),
    (operating_point(-1e-10, 1e-10), "the supply of vector 1 delivers"),
    (operating_point(-1e-10, 0.0), "the supply of vector 1 delivers"),
], ids=["missing", "nan", "infinity", "two points", "scalar", "nested", "absorbs", "zero"])
def test_garbled_leakage_fails_with_the_deck(columns, message):
    with pytest.raises(power.PowerError, match=re.escape(f"{LEAKAGE_DECK}: {message}")):
        power.read_leakage(columns, 2, VDD, LEAKAGE_DECK)


# floor judge

def judge_row(energy_rise, energy_fall, capacitance_rise=2 * FEMTO, capacitance_fall=3 * FEMTO,
              cycle=50 * FEMTO):
    return np.array([[energy_rise, energy_fall, capacitance_rise, capacitance_fall, cycle]])


# Magnitudes of 3 and -1 fJ give a share allowance of 0.2 fJ against a floor of 0.01 fJ; magnitudes
# of 0.01 and -0.02 fJ give 1.5e-18 J against the same floor. A share of the signed sum would give
# half the first allowance.
@pytest.mark.parametrize("energies, allowance", [
    ((3 * FEMTO, -1 * FEMTO), power.ENERGY_SHARE * 4 * FEMTO),
    ((-1 * FEMTO, 3 * FEMTO), power.ENERGY_SHARE * 4 * FEMTO),
    ((0.01 * FEMTO, -0.02 * FEMTO), power.FLOOR_SHARE * 50 * FEMTO),
    ((-0.02 * FEMTO, 0.01 * FEMTO), power.FLOOR_SHARE * 50 * FEMTO),
], ids=["share, rise larger", "share, fall larger", "floor, fall larger", "floor, rise larger"])
@pytest.mark.parametrize("column", [0, 1], ids=["energy_rise", "energy_fall"])
@pytest.mark.parametrize("factor", [0.999, -0.999, 1.001, -1.001])
def test_floor_judge_energy_allowance(energies, allowance, column, factor):
    share = power.ENERGY_SHARE * sum(abs(energy) for energy in energies)
    floor = power.FLOOR_SHARE * 50 * FEMTO
    assert allowance == max(share, floor) and max(share, floor) > 1.5 * min(share, floor)

    direct = judge_row(*energies)
    interpolated = direct.copy()
    interpolated[0, column] += factor * allowance
    ratio = power.floor_judge(interpolated, direct)

    assert ratio.shape == (1, len(power.COLUMNS))
    assert ratio[0, column] == pytest.approx(abs(factor), rel=1e-9)
    assert (ratio[0, column] <= 1) == (abs(factor) < 1)
    np.testing.assert_array_equal(np.delete(ratio[0], column), 0.0)


@pytest.mark.parametrize("column", [2, 3], ids=["capacitance_rise", "capacitance_fall"])
@pytest.mark.parametrize("factor", [0.999, -0.999, 1.001, -1.001])
def test_floor_judge_capacitance_allowance(column, factor):
    direct = judge_row(3 * FEMTO, -1 * FEMTO)
    interpolated = direct.copy()
    interpolated[0, column] += factor * power.CAPACITANCE_SHARE * direct[0, column]
    ratio = power.floor_judge(interpolated, direct)

    assert ratio[0, column] == pytest.approx(abs(factor), rel=1e-9)
    assert (ratio[0, column] <= 1) == (abs(factor) < 1)
    np.testing.assert_array_equal(np.delete(ratio[0], column), 0.0)


def test_floor_judge_holds_each_row_to_its_own_cycle():
    direct = np.concatenate([judge_row(3 * FEMTO, -1 * FEMTO),
                             judge_row(0.01 * FEMTO, -0.02 * FEMTO, cycle=80 * FEMTO)])
    interpolated = direct + np.array([[0.1 * FEMTO, 0.0, 0.0, 0.0, 7 * FEMTO],
                                      [0.0, 0.5 * power.FLOOR_SHARE * 80 * FEMTO, 0.0, 0.0, 0.0]])
    ratio = power.floor_judge(interpolated, direct)

    np.testing.assert_allclose(ratio, [[0.5, 0.0, 0.0, 0.0, 0.0], [0.0, 0.5, 0.0, 0.0, 0.0]], rtol=1e-9)


@pytest.mark.parametrize("interpolated, direct, message", [
    (np.ones((1, 4)), np.ones((1, 4)), "rows of 5 values"),
    (np.ones((2, 5)), np.ones((1, 5)), "rows of 5 values"),
    (np.ones(5), np.ones(6), "rows of 5 values"),
    (np.array([[math.nan, 1, 1, 1, 1]]), np.ones((1, 5)), "finite values"),
    (np.ones((1, 5)), np.array([[1, 1, 1, 1, math.inf]]), "finite values"),
    (np.ones((1, 5)), np.array([[1, 1, 0, 1, 1]]), "positive capacitance"),
    (np.ones((1, 5)), np.array([[1, 1, 1, 1, -1]]), "positive capacitance"),
], ids=["four columns", "row counts", "six columns", "nan", "infinity", "zero capacitance", "negative cycle"])
def test_floor_judge_refuses_garbled_rows(interpolated, direct, message):
    with pytest.raises(power.PowerError, match=message):
        power.floor_judge(interpolated, direct)


# one axis

AXIS = (0.1, 0.3, 0.7)
ROWS = [np.array([1.0, 10.0]), np.array([2.0, 30.0]), np.array([6.0, 20.0])]


@pytest.mark.parametrize("point, expected", [
    (0.1, [1.0, 10.0]),
    (0.2, [1.5, 20.0]),
    (0.3, [2.0, 30.0]),
    (0.6, [5.0, 22.5]),
    (0.7, [6.0, 20.0]),
], ids=["first point", "first interval", "inner point", "last interval", "last point"])
def test_interpolate_by_hand(point, expected):
    np.testing.assert_allclose(power.interpolate(AXIS, ROWS, point), expected, rtol=1e-12)


@pytest.mark.parametrize("point", [0.05, 0.7001, math.nan])
def test_interpolate_outside_the_axis_fails(point):
    with pytest.raises(power.PowerError, match="outside the index 0.1 to 0.7"):
        power.interpolate(AXIS, ROWS, point)


def bend(slew):
    # straight up to 2.5 ns and a parabola after it
    return max(slew - 2.5, 0.0) ** 2


def absolute(tolerance):
    def judge(interpolated, direct):
        return np.abs(np.asarray(interpolated) - np.asarray(direct)) / tolerance
    return judge


def run_axis(axis, table, judge, limits):
    values, asked = {}, []

    def fill(wanted):
        for points in wanted.values():
            asked.append(list(points))
            for point in points:
                values[point] = np.array([table(point)])

    outcome = refine.drive({"one": power.refine_axis(axis, values, judge, limits)}, fill)["one"]
    return outcome, asked


def test_refine_axis_adds_the_midpoints_of_missed_intervals():
    # Round 0 misses at 2.5 (0.125 off) and 3.5 (0.25 off); after both join the axis every
    # centre is 0.0625 or less off, within the tolerance of 0.1.
    outcome, asked = run_axis((0.0, 1.0, 2.0, 3.0, 4.0), bend, absolute(0.1), refine.Limits(5, 30))

    assert outcome.met and outcome.reason == ""
    assert outcome.slews == (0.0, 1.0, 2.0, 2.5, 3.0, 3.5, 4.0) and outcome.loads == ()
    assert asked == [[0.0, 1.0, 2.0, 3.0, 4.0, 0.5, 1.5, 2.5, 3.5], [2.25, 2.75, 3.25, 3.75]]
    first, last = outcome.checks
    assert first["missed"] == 2 and first["added_slews"] == [2.5, 3.5]
    assert first["worst"]["point"] == 3.5 and first["worst"]["ratio"] == pytest.approx(2.5)
    assert last["missed"] == 0 and last["worst"]["ratio"] == pytest.approx(0.625)


def test_refine_axis_on_a_line_meets_at_once():
    outcome, asked = run_axis((0.0, 1.0, 2.0), lambda slew: 3.0 * slew + 1.0, absolute(1e-9), refine.Limits(5, 30))

    assert outcome.met and len(outcome.checks) == 1
    assert outcome.slews == (0.0, 1.0, 2.0)
    assert asked == [[0.0, 1.0, 2.0, 0.5, 1.5]]


def test_refine_axis_that_still_misses_after_its_rounds_fails():
    outcome, _ = run_axis((0.0, 1.0, 2.0, 3.0, 4.0), bend, absolute(0.05), refine.Limits(1, 30))

    assert not outcome.met
    assert len(outcome.checks) == 2
    assert outcome.reason == "3 centres still miss on the slew axis"
    assert outcome.slews == (0.0, 1.0, 2.0, 2.5, 3.0, 3.5, 4.0)


def test_refine_axis_that_would_pass_its_points_fails():
    outcome, _ = run_axis((0.0, 1.0, 2.0, 3.0, 4.0), bend, absolute(0.1), refine.Limits(5, 6))

    assert not outcome.met
    assert len(outcome.checks) == 1
    assert outcome.reason == "2 centres still miss on the slew axis"
    assert outcome.slews == (0.0, 1.0, 2.0, 3.0, 4.0)


# passive vectors

def test_passive_vectors_of_a_nand2():
    found = power.passive_vectors(nand2())

    assert found == [power.Passive("A", (("B", 0),)), power.Passive("B", (("A", 0),))]
    assert [item.key for item in found] == ["A.B=0", "B.A=0"]
    assert [item.when for item in found] == ["!B", "!A"]
    assert found[0].levels(1) == {"A": 1, "B": 0}


def test_an_inverter_has_no_passive_vectors():
    assert power.passive_vectors(inverter()) == []


def test_passive_vectors_of_a_mux2():
    found = power.passive_vectors(mux2())

    assert [item.key for item in found] == ["A0.A1=0.S=1", "A0.A1=1.S=1", "A1.A0=0.S=0", "A1.A0=1.S=0",
                                            "S.A0=0.A1=0", "S.A0=1.A1=1"]
    select = [item for item in found if item.pin == "S"]
    assert [item.when for item in select] == ["!A0&!A1", "A0&A1"]
    for item in select:
        assert MUX2.value(item.levels(0)) == MUX2.value(item.levels(1))


@pytest.mark.parametrize("cell", [inverter(), nand2(), mux2()], ids=lambda cell: cell.name)
def test_vector_index_and_when_round_trip(cell):
    every = power.vectors(cell)
    assert len(every) == 2 ** len(cell.ports.inputs)

    whens = []
    for index, levels in enumerate(every):
        assert power.vector_index(cell, levels) == index
        assert power.vector_index(cell, dict(reversed(list(levels.items())))) == index
        when = power.vector_when(levels)
        read = {word.lstrip("!"): 0 if word.startswith("!") else 1 for word in when.split("&")}
        assert power.vector_index(cell, read) == index
        whens.append(when)
    assert len(set(whens)) == len(whens)


def test_vector_of_a_passive_edge_by_hand():
    cell = mux2()
    item = power.Passive("S", (("A0", 1), ("A1", 1)))

    assert power.vector_index(cell, item.levels(0)) == 6
    assert power.vector_index(cell, item.levels(1)) == 7
    assert power.vector_when(power.vectors(cell)[5]) == "A0&!A1&S"


# default arcs

POINT = (0.3294, 0.0648)

# by input edge: (internal, capacitance, supply), in units of 1e-15
FIRST = {"rise": (4.0, 1.5, 30.0), "fall": (-2.0, 1.2, -5.0)}
SECOND = {"rise": (1.0, 1.4, 20.0), "fall": (3.0, 1.6, 8.0)}
OTHER = {"rise": (7.0, 2.5, 40.0), "fall": (5.0, 2.1, 9.0)}


def energies(key, values):
    found = {}
    for input_edge, (internal, capacitance, supply) in values.items():
        found[(key, input_edge, POINT)] = power.Energy(supply * FEMTO, 0.1 * FEMTO, internal * FEMTO,
                                                       capacitance * VDD * FEMTO, capacitance * FEMTO)
    return found


# A.B=0 is positive unate and A.B=1 negative unate, so that an energy_rise comes from the input
# rise in one and from the input fall in the other.
@pytest.mark.parametrize("positive, negative, expected", [
    (FIRST, SECOND, {"A.B=0": [4.0, -2.0, 1.5, 1.2, 35.0], "A.B=1": [3.0, 1.0, 1.4, 1.6, 28.0],
                     "default.A": [4.0, 1.0, 1.5, 1.6, 35.0]}),
    (SECOND, FIRST, {"A.B=0": [1.0, 3.0, 1.4, 1.6, 28.0], "A.B=1": [-2.0, 4.0, 1.5, 1.2, 35.0],
                     "default.A": [1.0, 4.0, 1.5, 1.6, 35.0]}),
], ids=["first positive", "first negative"])
def test_arc_value_default_rows_take_the_largest_of_each_column(positive, negative, expected):
    cell = xor2()
    measured_at = {**energies("A.B=0", positive), **energies("A.B=1", negative), **energies("B.A=0", OTHER),
                   **energies("B.A=1", SECOND)}
    rows = power.arc_value(cell, POINT, measured_at)

    keys = power.arc_rows(cell)
    assert keys == ["A.B=0", "A.B=1", "B.A=0", "B.A=1", "default.A", "default.B"]
    assert rows.shape == (6, len(power.COLUMNS))
    for key, row in expected.items():
        np.testing.assert_allclose(rows[keys.index(key)], np.array(row) * FEMTO, rtol=1e-12, err_msg=key)
    np.testing.assert_allclose(rows[keys.index("default.B")], np.array([7.0, 5.0, 2.5, 2.1, 49.0]) * FEMTO,
                               rtol=1e-12)


# pin capacitance

SLEWS = [0.174, 0.3294, 0.6408]
LOADS = [0.0312, 0.0648, 0.144]
PASSIVE_SLEWS = np.array([0.0966, 0.174, 0.6408, 1.263])
SHARE = (0.3294 - 0.174) / (0.6408 - 0.174)

# pF; the middle point of the kit's index is the centre of each state table
STATE_TABLES = {
    "A.B=1": {"capacitance_rise": np.array([[2.01, 2.02, 2.03], [2.04, 2.05, 2.06], [2.07, 2.08, 2.09]]),
              "capacitance_fall": np.array([[1.62, 1.71, 1.73], [1.74, 1.75, 1.76], [1.77, 1.78, 1.95]])},
    "B.A=1": {"capacitance_rise": np.array([[2.31, 2.32, 2.33], [2.34, 2.35, 2.36], [2.37, 2.38, 2.52]]),
              "capacitance_fall": np.array([[1.91, 1.92, 1.93], [1.94, 1.97, 1.96], [1.98, 1.99, 2.01]])},
}
PASSIVE_TABLES = {
    "A.B=0": {"slew_index": PASSIVE_SLEWS, "capacitance_rise": np.array([1.90, 1.93, 1.99, 2.11]),
              "capacitance_fall": np.array([1.80, 1.81, 1.83, 1.85])},
    "B.A=0": {"slew_index": PASSIVE_SLEWS, "capacitance_rise": np.array([2.21, 2.24, 2.26, 2.29]),
              "capacitance_fall": np.array([1.85, 1.87, 1.90, 2.05])},
}


def test_the_middle_point_lies_inside_the_tables():
    assert cells.middle_point(nand2()) == (SLEWS[1], LOADS[1])


def test_pin_capacitance_by_hand():
    found = power.pin_capacitance(nand2(), STATE_TABLES, PASSIVE_TABLES, (SLEWS, LOADS))

    assert sorted(found) == ["A", "B"]
    a_rise = (2.05 + (1 - SHARE) * 1.93 + SHARE * 1.99) / 2
    a_fall = (1.75 + (1 - SHARE) * 1.81 + SHARE * 1.83) / 2
    b_rise = (2.35 + (1 - SHARE) * 2.24 + SHARE * 2.26) / 2
    b_fall = (1.97 + (1 - SHARE) * 1.87 + SHARE * 1.90) / 2
    expected = {
        "A": {"rise_capacitance": a_rise, "fall_capacitance": a_fall, "capacitance": (a_rise + a_fall) / 2,
              "rise_capacitance_range": [1.90, 2.11], "fall_capacitance_range": [1.62, 1.95]},
        "B": {"rise_capacitance": b_rise, "fall_capacitance": b_fall, "capacitance": (b_rise + b_fall) / 2,
              "rise_capacitance_range": [2.21, 2.52], "fall_capacitance_range": [1.85, 2.05]},
    }
    for pin, entry in expected.items():
        assert sorted(found[pin]) == sorted(entry)
        for name, value in entry.items():
            assert found[pin][name] == pytest.approx(value, rel=1e-12), f"{pin} {name}"


def test_pin_capacitance_without_passive_vectors_is_the_states_alone():
    tables = {"A": {name: table + 0.5 for name, table in STATE_TABLES["A.B=1"].items()}}
    found = power.pin_capacitance(inverter(), tables, {}, (SLEWS, LOADS))

    assert found["A"]["rise_capacitance"] == pytest.approx(2.55, rel=1e-12)
    assert found["A"]["fall_capacitance"] == pytest.approx(2.25, rel=1e-12)
    assert found["A"]["fall_capacitance_range"] == pytest.approx([2.12, 2.45], rel=1e-12)


# settle check over both edges

def arc_energy(internal, capacitance, supply, tail=0.0):
    """An Energy from values in units of 1e-15: fJ, fF and fJ."""
    return power.Energy(supply * FEMTO, 0.1 * FEMTO, internal * FEMTO, capacitance * VDD * FEMTO,
                        capacitance * FEMTO, tail * FEMTO)


def energy_place(key, input_edge, point, number=0):
    return (f"build/cells/runs/worker-0/energy_sg13g2_nand2_1_{cells._tag(key)}_{input_edge}_s{point[0]:g}_"
            f"c{point[1]:g}_2.sp run {number}")


# by input edge: (internal, supply) in fJ. Magnitudes of 4 and -2 fJ give a share allowance of
# 0.3 fJ against a floor of 0.012 fJ; 0.01 and -0.02 fJ give 1.5e-18 J against the same floor.
SETTLE_PAIRS = {
    "share": {"rise": (4.0, 30.0), "fall": (-2.0, -10.0)},
    "floor": {"rise": (0.01, 30.0), "fall": (-0.02, -10.0)},
}
SETTLE_ALLOWANCE = {"share": power.ENERGY_SHARE * 6 * FEMTO, "floor": power.FLOOR_SHARE * 40 * FEMTO}
SETTLE_POINT = (cells.SLEW_INDEX[0], KIT_LOADS[-1])
SETTLE_WHERE = {input_edge: energy_place("A", input_edge, SETTLE_POINT) for input_edge in cells.INPUT_EDGES}


@pytest.mark.parametrize("allowance", ["share", "floor"])
@pytest.mark.parametrize("input_edge", ["rise", "fall"])
@pytest.mark.parametrize("factor, met", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_settled_limit_of_each_edge(allowance, input_edge, factor, met):
    values = SETTLE_PAIRS[allowance]
    share = power.ENERGY_SHARE * sum(abs(internal) for internal, _ in values.values()) * FEMTO
    floor = power.FLOOR_SHARE * sum(abs(supply) for _, supply in values.values()) * FEMTO
    assert SETTLE_ALLOWANCE[allowance] == pytest.approx(max(share, floor), rel=1e-12)
    assert max(share, floor) > 1.5 * min(share, floor)

    tail = factor * power.SETTLED_SUPPLY * SETTLE_ALLOWANCE[allowance] / FEMTO
    pair = {name: arc_energy(internal, 1.5, supply, tail if name == input_edge else 0.0)
            for name, (internal, supply) in values.items()}
    if met:
        power.settled(pair, SETTLE_WHERE)
    else:
        with pytest.raises(power.PowerError) as raised:
            power.settled(pair, SETTLE_WHERE)
        message = str(raised.value)
        assert message.startswith(f"{SETTLE_WHERE[input_edge]}: the supply current has not settled")
        other = "fall" if input_edge == "rise" else "rise"
        assert SETTLE_WHERE[other] not in message


def test_settled_holds_a_lone_edge_to_itself():
    alone = {"rise": arc_energy(4.0, 1.5, 30.0, 0.999 * power.ENERGY_SHARE * 4.0)}
    power.settled(alone, SETTLE_WHERE)

    alone = {"rise": arc_energy(4.0, 1.5, 30.0, 1.001 * power.ENERGY_SHARE * 4.0)}
    with pytest.raises(power.PowerError, match="^" + re.escape(SETTLE_WHERE["rise"])):
        power.settled(alone, SETTLE_WHERE)


PAIR_CELL = "sg13g2_nand2_1"
PAIR_POINTS = ((0.174, 0.0648), (0.3294, 0.0648))


def pair_runs(rise_tail=0.0, fall_tail=0.0):
    """Runs of two points of A.B=1 and one of B.A=1. At the first point the rise edge is faint and
    the fall strong, so that only the pair's allowance of 0.31 fJ holds the rise tail, not the rise
    edge's own of 0.01 fJ. The second point is faint on both edges, 0.01 fJ, while B.A=1 at the same
    point is strong: a check that paired by point alone would let a tail there through."""
    first, second = PAIR_POINTS
    found = {
        (PAIR_CELL, "A.B=1", "rise", first): arc_energy(0.2, 1.5, 1.0, rise_tail),
        (PAIR_CELL, "A.B=1", "fall", first): arc_energy(6.0, 1.2, 8.0),
        (PAIR_CELL, "A.B=1", "rise", second): arc_energy(0.1, 1.5, 1.0),
        (PAIR_CELL, "A.B=1", "fall", second): arc_energy(-0.1, 1.2, 1.0, fall_tail),
        (PAIR_CELL, "B.A=1", "rise", second): arc_energy(100.0, 1.5, 200.0),
        (PAIR_CELL, "B.A=1", "fall", second): arc_energy(-100.0, 1.2, -50.0),
    }
    places = {key: energy_place(key[1], key[2], key[3], number) for number, key in enumerate(found)}
    return found, places


def test_settled_pairs_hold_both_edges_of_a_point():
    pair_allowance = power.ENERGY_SHARE * 6.2
    assert pair_allowance > 10 * power.ENERGY_SHARE * 0.2

    found, places = pair_runs(rise_tail=0.999 * pair_allowance)
    assert power._settled_pairs(found, places) is found

    found, places = pair_runs(rise_tail=1.001 * pair_allowance)
    with pytest.raises(power.PowerError) as raised:
        power._settled_pairs(found, places)
    assert str(raised.value).startswith(places[(PAIR_CELL, "A.B=1", "rise", PAIR_POINTS[0])] + ": ")


@pytest.mark.parametrize("factor, met", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_settled_pairs_name_the_deck_of_the_failing_tail(factor, met):
    faint = max(power.ENERGY_SHARE * 0.2, power.FLOOR_SHARE * 2.0)
    found, places = pair_runs(fall_tail=factor * faint)

    if met:
        assert power._settled_pairs(found, places) is found
    else:
        with pytest.raises(power.PowerError) as raised:
            power._settled_pairs(found, places)
        message = str(raised.value)
        failing = places[(PAIR_CELL, "A.B=1", "fall", PAIR_POINTS[1])]
        assert message.startswith(failing + ": the supply current has not settled")
        assert all(where not in message for where in places.values() if where != failing)


# noise and window checks

NOISE_CELL = "sg13g2_inv_1"
NOISE_POINTS = power.noise_points(inverter())
# each point's runs are the values below times its scale, so that each has its own cycle
NOISE_SCALES = (1.0, 2.0, 5.0)
# by input edge: (internal, capacitance, supply) in units of 1e-15
STRONG = {"rise": (4.0, 1.5, 30.0), "fall": (-2.0, 1.2, -10.0)}
FAINT = {"rise": (0.01, 1.5, 30.0), "fall": (-0.02, 1.2, -10.0)}


def test_noise_points_of_the_inverter():
    assert NOISE_POINTS == [(0.0186, 0.001), (0.3294, 0.0648), (0.0186, 0.3)]


def second_runs(values=STRONG):
    found = {}
    for scale, point in zip(NOISE_SCALES, NOISE_POINTS):
        for input_edge, (internal, capacitance, supply) in values.items():
            found[(NOISE_CELL, "A", input_edge, point)] = arc_energy(scale * internal, capacitance, scale * supply)
    return found


def cycle_of(number, values=STRONG):
    return NOISE_SCALES[number] * sum(abs(supply) for _, _, supply in values.values()) * FEMTO


def moved(runs, number, input_edge, internal=0.0, capacitance=1.0):
    """runs with the internal energy of one edge moved by internal, J, and its capacitance scaled."""
    key = (NOISE_CELL, "A", input_edge, NOISE_POINTS[number])
    found = dict(runs)
    found[key] = replace(runs[key], internal=runs[key].internal + internal,
                         capacitance=runs[key].capacitance * capacitance)
    return found


def row_at(found, number, input_edge):
    return found["rows"][2 * number + cells.INPUT_EDGES.index(input_edge)]


def noise(step, tight):
    return power.compare_noise(power.PowerStore(arcs=step), tight, NOISE_CELL, "A", NOISE_POINTS)


def window(step, longer):
    return power.compare_window(power.PowerStore(arcs=step), longer, NOISE_CELL, "A", NOISE_POINTS)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor, met", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_noise_floor_limit(input_edge, sign, factor, met):
    step = second_runs()
    tight = moved(step, 1, input_edge, internal=sign * factor * power.FLOOR_SHARE * cycle_of(1))
    found = noise(step, tight)

    assert found["state"] == "A" and len(found["rows"]) == 6
    row = row_at(found, 1, input_edge)
    assert (row["slew_ns"], row["load_pf"], row["input_edge"]) == (*NOISE_POINTS[1], input_edge)
    assert row["noise"] == pytest.approx(factor * power.FLOOR_SHARE, rel=1e-9)
    assert row["internal_fj"] == pytest.approx(2 * STRONG[input_edge][0], rel=1e-12)
    assert found["worst"] == row
    assert found["met"] == met
    assert all(other["noise"] == 0 and other["capacitance"] == 0 for other in found["rows"] if other is not row)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor, met", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_noise_capacitance_limit(input_edge, sign, factor, met):
    step = second_runs()
    tight = moved(step, 2, input_edge, capacitance=1 / (1 + sign * factor * power.WINDOW_CAPACITANCE))
    found = noise(step, tight)

    row = row_at(found, 2, input_edge)
    assert row["capacitance"] == pytest.approx(factor * power.WINDOW_CAPACITANCE, rel=1e-9)
    assert row["noise"] == 0
    assert found["met"] == met


@pytest.mark.parametrize("larger", [0, 2], ids=["first point", "last point"])
def test_noise_reports_the_worst_row(larger):
    smaller = 2 - larger
    step = second_runs()
    tight = moved(step, larger, "rise", internal=0.7 * power.FLOOR_SHARE * cycle_of(larger))
    tight = moved(tight, smaller, "fall", internal=-0.4 * power.FLOOR_SHARE * cycle_of(smaller))
    found = noise(step, tight)

    worst = found["worst"]
    assert (worst["slew_ns"], worst["load_pf"], worst["input_edge"]) == (*NOISE_POINTS[larger], "rise")
    assert worst["noise"] == pytest.approx(0.7 * power.FLOOR_SHARE, rel=1e-9)
    assert row_at(found, smaller, "fall")["noise"] == pytest.approx(0.4 * power.FLOOR_SHARE, rel=1e-9)
    assert found["met"]


def window_allowance(values, number):
    scale = NOISE_SCALES[number]
    share = power.ENERGY_SHARE * scale * sum(abs(internal) for internal, _, _ in values.values()) * FEMTO
    floor = power.FLOOR_SHARE * cycle_of(number, values)
    return share, floor


# The step's runs move and the longer ones stay, so that an allowance taken from the step's
# internal energies rather than the longer ones' would miss the ratio in the share case.
@pytest.mark.parametrize("values, governs", [(STRONG, "share"), (FAINT, "floor")], ids=["share", "floor"])
@pytest.mark.parametrize("input_edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor, met", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_window_energy_limit(values, governs, input_edge, sign, factor, met):
    share, floor = window_allowance(values, 1)
    assert (share > 1.5 * floor) if governs == "share" else (floor > 1.5 * share)
    allowance = power.WINDOW_SHARE * max(share, floor)

    longer = second_runs(values)
    step = moved(longer, 1, input_edge, internal=sign * factor * allowance)
    found = window(step, longer)

    assert found["state"] == "A" and len(found["rows"]) == 6
    row = row_at(found, 1, input_edge)
    assert (row["slew_ns"], row["load_pf"], row["input_edge"]) == (*NOISE_POINTS[1], input_edge)
    assert row["ratio"] == pytest.approx(factor, rel=1e-9)
    assert row["longer_fj"] == pytest.approx(2 * values[input_edge][0], rel=1e-12)
    assert found["worst"] == row
    assert found["met"] == met
    assert all(other["ratio"] == 0 and other["capacitance"] == 0 for other in found["rows"] if other is not row)


@pytest.mark.parametrize("input_edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("factor, met", [(0.999, True), (1.001, False)], ids=["inside", "past"])
def test_window_capacitance_limit(input_edge, sign, factor, met):
    step = second_runs()
    longer = moved(step, 0, input_edge, capacitance=1 / (1 + sign * factor * power.WINDOW_CAPACITANCE))
    found = window(step, longer)

    row = row_at(found, 0, input_edge)
    assert row["capacitance"] == pytest.approx(factor * power.WINDOW_CAPACITANCE, rel=1e-9)
    assert row["ratio"] == 0
    assert found["met"] == met


@pytest.mark.parametrize("larger", [0, 2], ids=["first point", "last point"])
def test_window_reports_the_worst_row(larger):
    smaller = 2 - larger
    longer = second_runs()
    step = moved(longer, larger, "fall", internal=0.8 * power.WINDOW_SHARE * max(*window_allowance(STRONG, larger)))
    step = moved(step, smaller, "rise", internal=-0.3 * power.WINDOW_SHARE * max(*window_allowance(STRONG, smaller)))
    found = window(step, longer)

    worst = found["worst"]
    assert (worst["slew_ns"], worst["load_pf"], worst["input_edge"]) == (*NOISE_POINTS[larger], "fall")
    assert worst["ratio"] == pytest.approx(0.8, rel=1e-9)
    assert row_at(found, smaller, "rise")["ratio"] == pytest.approx(0.3, rel=1e-9)
    assert found["met"]


# hand checks

HAND_POINT = (cells.SLEW_INDEX[0], KIT_LOADS[-1])
HAND_CV2 = HAND_POINT[1] * 1e-12 * VDD ** 2
OFF_CURRENT = 30e-12
GATE_CURRENT = 12e-12
# pF, as pin_capacitance gives them
HAND_PINS = {"A": {"rise_capacitance": 0.0021, "fall_capacitance": 0.0017, "capacitance": 0.0019,
                   "rise_capacitance_range": [0.0019, 0.0023], "fall_capacitance_range": [0.0015, 0.0019]}}
HAND_SWING = 0.0019e-12


def hand(leakage=0.0, excess=0.01, ac=0.0):
    """compare_hand on an inverter whose leakage with the input low, supply excess of the rising
    output and charge-over-swing capacitance stand off the single devices, C·VDD² and the AC run by
    the shares given. The input high, the input rise and a lighter load carry values that would
    miss, so that a check reading the wrong one fails."""
    cell = inverter()
    low = (OFF_CURRENT + GATE_CURRENT) * (1 + leakage) * VDD
    lighter = (HAND_POINT[0], KIT_LOADS[-2])
    arcs = {(cell.name, "A", "fall", HAND_POINT): arc_energy(60.0, 1.9, HAND_CV2 * (1 + excess) / FEMTO),
            (cell.name, "A", "rise", HAND_POINT): arc_energy(-3.0, 1.9, 3 * HAND_CV2 / FEMTO),
            (cell.name, "A", "fall", lighter): arc_energy(40.0, 1.9, 5 * HAND_CV2 / FEMTO)}
    store = power.PowerStore(leakage={cell.name: np.array([low, 7 * low])}, arcs=arcs)
    devices = {"off_current": OFF_CURRENT, "gate_current": GATE_CURRENT}
    return power.compare_hand(cell, store, devices, {"pin_capacitance": HAND_SWING / (1 + ac)}, HAND_PINS)


def test_hand_checks_by_hand():
    found = hand(leakage=0.01, excess=0.01, ac=-0.02)

    leakage, supply, pin = found["leakage"], found["supply_energy"], found["pin_capacitance"]
    low = (OFF_CURRENT + GATE_CURRENT) * 1.01
    assert leakage["cell_pa"] == pytest.approx(low * 1e12, rel=1e-12)
    assert leakage["nmos_off_pa"] == pytest.approx(30.0, rel=1e-12)
    assert leakage["pmos_gate_pa"] == pytest.approx(12.0, rel=1e-12)
    assert leakage["nmos_alone_ratio"] == pytest.approx(low / OFF_CURRENT, rel=1e-12)
    assert leakage["error"] == pytest.approx(0.01, rel=1e-9)
    assert (supply["slew_ns"], supply["load_pf"]) == HAND_POINT
    assert supply["cv2_fj"] == pytest.approx(0.3 * VDD ** 2 * 1e3, rel=1e-12)
    assert supply["supply_fj"] == pytest.approx(1.01 * 0.3 * VDD ** 2 * 1e3, rel=1e-12)
    assert supply["excess"] == pytest.approx(0.01, rel=1e-9)
    assert pin["pin"] == "A"
    assert pin["charge_ff"] == pytest.approx(1.9, rel=1e-12)
    assert pin["ac_ff"] == pytest.approx(1.9 / 0.98, rel=1e-12)
    assert pin["error"] == pytest.approx(0.02, rel=1e-9)
    assert (leakage["bound"], supply["bound"], pin["bound"]) == (power.LEAKAGE_CHECK, power.SUPPLY_EXCESS,
                                                                 power.AC_CHECK)
    assert found["met"] and leakage["met"] and supply["met"] and pin["met"]


@pytest.mark.parametrize("leakage, met", [
    (0.999 * power.LEAKAGE_CHECK, True),
    (-0.999 * power.LEAKAGE_CHECK, True),
    (1.001 * power.LEAKAGE_CHECK, False),
    (-1.001 * power.LEAKAGE_CHECK, False),
    (1.0, False),
    (-0.5, False),
], ids=["above inside", "below inside", "above past", "below past", "twice", "half"])
def test_hand_leakage_limit(leakage, met):
    found = hand(leakage=leakage)

    assert found["leakage"]["error"] == pytest.approx(abs(leakage), rel=1e-9)
    assert found["leakage"]["met"] == met
    assert found["supply_energy"]["met"] and found["pin_capacitance"]["met"]
    assert found["met"] == met


@pytest.mark.parametrize("excess, met", [
    (0.0, False),
    (1e-6, True),
    (0.999 * power.SUPPLY_EXCESS, True),
    (1.001 * power.SUPPLY_EXCESS, False),
    (-1e-3, False),
    (1.0, False),
    (-0.5, False),
], ids=["none", "just above none", "inside", "past", "below cv2", "twice", "half"])
def test_hand_supply_excess_limit(excess, met):
    found = hand(excess=excess)

    assert found["supply_energy"]["excess"] == pytest.approx(excess, rel=1e-6, abs=1e-12)
    assert found["supply_energy"]["met"] == met
    assert found["leakage"]["met"] and found["pin_capacitance"]["met"]
    assert found["met"] == met


def test_a_supply_of_exactly_cv2_has_no_excess():
    assert hand(excess=0.0)["supply_energy"]["excess"] == 0.0


@pytest.mark.parametrize("ac, met", [
    (0.999 * power.AC_CHECK, True),
    (-0.999 * power.AC_CHECK, True),
    (1.001 * power.AC_CHECK, False),
    (-1.001 * power.AC_CHECK, False),
    (1.0, False),
    (-0.5, False),
], ids=["above inside", "below inside", "above past", "below past", "twice", "half"])
def test_hand_ac_limit(ac, met):
    found = hand(ac=ac)

    assert found["pin_capacitance"]["error"] == pytest.approx(abs(ac), rel=1e-9)
    assert found["pin_capacitance"]["met"] == met
    assert found["leakage"]["met"] and found["supply_energy"]["met"]
    assert found["met"] == met


# leakage record

def test_leakage_record_by_hand():
    cell = nand2()
    store = power.PowerStore(leakage={cell.name: np.array([120e-12, 300e-12, 48e-12, 812e-12])})
    found = power.leakage_record(cell, store)

    assert sorted(found) == ["cell_leakage_power", "leakage_power"]
    assert [item["when"] for item in found["leakage_power"]] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert all(type(item["when"]) is str and type(item["value"]) is float for item in found["leakage_power"])
    assert [item["value"] for item in found["leakage_power"]] == pytest.approx([120.0, 300.0, 48.0, 812.0],
                                                                               rel=1e-12)
    assert type(found["cell_leakage_power"]) is float
    assert found["cell_leakage_power"] == pytest.approx(320.0, rel=1e-12)


# npz arrays

ARC_INDEX = ((0.174, 0.3294), (0.0648, 0.144))


def grid(*values):
    return np.array(values, float).reshape(2, 2)


def filled_arcs(cell, values):
    """store.arcs on ARC_INDEX from values[(key, input_edge)] = (internal, capacitance, supply), each
    a 2 × 2 grid by slew and load in units of 1e-15; states not given draw 1 fJ on 2 fF of 10 fJ."""
    slews, loads = ARC_INDEX
    plain = (grid(1, 1, 1, 1), grid(2, 2, 2, 2), grid(10, 10, 10, 10))
    arcs = {}
    for state in cell.states():
        for input_edge in cells.INPUT_EDGES:
            internal, capacitance, supply = values.get((state.key, input_edge), plain)
            for row, slew in enumerate(slews):
                for column, load in enumerate(loads):
                    arcs[(cell.name, state.key, input_edge, (slew, load))] = arc_energy(
                        internal[row, column], capacitance[row, column], supply[row, column])
    return arcs


def filled_passive(cell, values):
    """store.passive and the outcomes of each side vector from values[key] = (slews, internal of
    the input rise, internal of the input fall, capacitance), lists in units of 1e-15; side
    vectors not given draw 0.5 fJ on 1.8 fF at the kit's slews."""
    arcs, outcomes = {}, {}
    for item in power.passive_vectors(cell):
        slews, rise, fall, capacitance = values.get(item.key, ((0.174, 0.3294), (0.5, 0.5), (0.5, 0.5), (1.8, 1.8)))
        outcomes[(cell.name, item.key)] = refine.Outcome(tuple(slews), (), met=True)
        for number, slew in enumerate(slews):
            for input_edge, internal in (("rise", rise), ("fall", fall)):
                arcs[(cell.name, item.key, input_edge, slew)] = arc_energy(
                    internal[number], capacitance[number] + (0.1 if input_edge == "fall" else 0.0), 9.0)
    return arcs, outcomes


def arrays_for(cell, arc_values, passive_values=None):
    passive, outcomes = filled_passive(cell, passive_values or {})
    store = power.PowerStore(leakage={cell.name: np.arange(1.0, 2 ** len(cell.ports.inputs) + 1) * 1e-10},
                             arcs=filled_arcs(cell, arc_values), passive=passive)
    arcs = {cell.name: refine.Outcome(*ARC_INDEX, met=True)}
    return power.arrays_of(cell, store, arcs, outcomes), store, arcs, outcomes


def pico(values):
    return np.asarray(values, float) * FEMTO * 1e12


# Both states of a nand2 are negative unate: the output rises on the input fall.
NAND2_ARCS = {
    ("A.B=1", "rise"): (grid(-1.0, -0.5, -0.8, -0.2), grid(2.0, 2.1, 2.2, 2.3), grid(3.0, 4.0, 5.0, 6.0)),
    ("A.B=1", "fall"): (grid(5.0, 9.0, 6.0, 11.0), grid(1.6, 1.7, 1.8, 1.9), grid(40.0, 50.0, 60.0, 70.0)),
    ("B.A=1", "rise"): (grid(-2.0, -1.5, -1.8, -1.2), grid(2.5, 2.6, 2.7, 2.8), grid(2.0, 3.0, 4.0, 5.0)),
    ("B.A=1", "fall"): (grid(7.0, 12.0, 8.0, 13.0), grid(1.9, 2.0, 2.1, 2.2), grid(41.0, 51.0, 61.0, 71.0)),
}
NAND2_PASSIVE = {
    "A.B=0": ((0.174, 0.3294, 0.6408), (0.3, 0.4, 0.6), (-0.1, -0.2, -0.25), (1.7, 1.75, 1.8)),
    "B.A=0": ((0.0966, 0.3294), (0.7, 0.9), (-0.3, -0.35), (2.0, 2.2)),
}


def test_arrays_of_a_nand2():
    cell = nand2()
    (arrays, pins), store, arcs, outcomes = arrays_for(cell, NAND2_ARCS, NAND2_PASSIVE)

    np.testing.assert_array_equal(arrays["power_slew_index"], ARC_INDEX[0])
    np.testing.assert_array_equal(arrays["power_load_index"], ARC_INDEX[1])
    np.testing.assert_allclose(arrays["leakage_pw"], [100.0, 200.0, 300.0, 400.0], rtol=1e-12)
    for key in ("A.B=1", "B.A=1"):
        rise, fall = NAND2_ARCS[(key, "rise")], NAND2_ARCS[(key, "fall")]
        expected = {"energy_rise": fall[0], "energy_fall": rise[0], "supply_energy_rise": fall[2],
                    "supply_energy_fall": rise[2], "capacitance_rise": rise[1], "capacitance_fall": fall[1]}
        for name, table in expected.items():
            assert arrays[f"{key}/{name}"].shape == (2, 2)
            np.testing.assert_allclose(arrays[f"{key}/{name}"], pico(table), rtol=1e-12, err_msg=f"{key}/{name}")
    for pin, key in (("A", "A.B=1"), ("B", "B.A=1")):
        for out_edge in cells.OUTPUT_EDGES:
            np.testing.assert_array_equal(arrays[f"default.{pin}/energy_{out_edge}"],
                                          arrays[f"{key}/energy_{out_edge}"])
    for key, (slews, rise, fall, capacitance) in NAND2_PASSIVE.items():
        np.testing.assert_array_equal(arrays[f"passive.{key}/slew_index"], slews)
        np.testing.assert_allclose(arrays[f"passive.{key}/energy_rise"], pico(rise), rtol=1e-12)
        np.testing.assert_allclose(arrays[f"passive.{key}/energy_fall"], pico(fall), rtol=1e-12)
        np.testing.assert_allclose(arrays[f"passive.{key}/capacitance_rise"], pico(capacitance), rtol=1e-12)
        np.testing.assert_allclose(arrays[f"passive.{key}/capacitance_fall"], pico(capacitance) + pico(0.1),
                                   rtol=1e-12)
    for pin, key in (("A", "A.B=0"), ("B", "B.A=0")):
        for name in ("energy_rise", "energy_fall", "slew_index"):
            np.testing.assert_allclose(arrays[f"passive_default.{pin}/{name}"], arrays[f"passive.{key}/{name}"],
                                       rtol=1e-12)

    names = {f"{key}/{name}" for key in ("A.B=1", "B.A=1") for name in
             ("energy_rise", "energy_fall", "supply_energy_rise", "supply_energy_fall", "capacitance_rise",
              "capacitance_fall")}
    names |= {f"default.{pin}/energy_{out_edge}" for pin in "AB" for out_edge in cells.OUTPUT_EDGES}
    names |= {f"passive.{key}/{name}" for key in NAND2_PASSIVE for name in
              ("slew_index", "energy_rise", "energy_fall", "capacitance_rise", "capacitance_fall")}
    names |= {f"passive_default.{pin}/{name}" for pin in "AB" for name in ("energy_rise", "energy_fall",
                                                                            "slew_index")}
    assert set(arrays) == names | {"power_slew_index", "power_load_index", "leakage_pw"}

    tables, _ = power.arc_tables(cell, store, arcs[cell.name])
    passive_found = power.passive_tables(cell, store, outcomes)
    assert pins == power.pin_capacitance(cell, tables, passive_found, (list(ARC_INDEX[0]), list(ARC_INDEX[1])))
    a_rise = (2.2 + 1.75) / 2 * 1e-3
    assert pins["A"]["rise_capacitance"] == pytest.approx(a_rise, rel=1e-12)
    assert pins["B"]["fall_capacitance_range"] == pytest.approx([1.9e-3, 2.3e-3], rel=1e-12)


# A.B=0 and B.A=0 of an xor2 are positive unate, A.B=1 and B.A=1 negative: energy_rise of the
# first comes from the input rise, of the second from the input fall. Each grid pair crosses, so
# that each state is the larger at two points, and the falls hold negative energies, where the
# largest is the nearest zero.
CROSSING = {"rise": (grid(4.0, 1.0, 6.0, 2.0), grid(3.0, 5.0, 2.0, 7.0)),
            "fall": (grid(-2.0, 0.5, 1.0, -3.0), grid(-1.0, -0.5, 0.5, -1.0))}
CROSSING_LARGEST = {"rise": grid(4.0, 5.0, 6.0, 7.0), "fall": grid(-1.0, 0.5, 1.0, -1.0)}


def xor2_arcs(first, second):
    """Arc values of an xor2 with energy_rise and energy_fall of pin A's states from the given
    CROSSING grids, first for A.B=0 and second for A.B=1, and pin B's states the same grids offset."""
    capacitance, supply = grid(2.0, 2.1, 2.2, 2.3), grid(30.0, 31.0, 32.0, 33.0)
    values = {}
    for pin, offset in (("A", 0.0), ("B", 10.0)):
        positive, negative = (f"{pin}.{'B' if pin == 'A' else 'A'}={value}" for value in (0, 1))
        values[(positive, "rise")] = (CROSSING["rise"][first] + offset, capacitance, supply)
        values[(positive, "fall")] = (CROSSING["fall"][first] + offset, capacitance + 0.5, supply)
        values[(negative, "fall")] = (CROSSING["rise"][second] + offset, capacitance + 0.5, supply)
        values[(negative, "rise")] = (CROSSING["fall"][second] + offset, capacitance, supply)
    return values


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)], ids=["positive first", "negative first"])
def test_default_energies_are_the_largest_over_states(first, second):
    cell = xor2()
    assert [(state.key, state.sense) for state in cell.states()] == [
        ("A.B=0", logic.POSITIVE), ("A.B=1", logic.NEGATIVE), ("B.A=0", logic.POSITIVE), ("B.A=1", logic.NEGATIVE)]
    (arrays, _), store, arcs, _ = arrays_for(cell, xor2_arcs(first, second))

    for out_edge in cells.OUTPUT_EDGES:
        np.testing.assert_allclose(arrays[f"A.B=0/energy_{out_edge}"], pico(CROSSING[out_edge][first]), rtol=1e-12)
        np.testing.assert_allclose(arrays[f"A.B=1/energy_{out_edge}"], pico(CROSSING[out_edge][second]), rtol=1e-12)
        np.testing.assert_allclose(arrays[f"default.A/energy_{out_edge}"], pico(CROSSING_LARGEST[out_edge]),
                                   rtol=1e-12)
        np.testing.assert_allclose(arrays[f"default.B/energy_{out_edge}"], pico(CROSSING_LARGEST[out_edge] + 10.0),
                                   rtol=1e-12)
    np.testing.assert_allclose(arrays["A.B=0/capacitance_rise"], pico(grid(2.0, 2.1, 2.2, 2.3)), rtol=1e-12)
    np.testing.assert_allclose(arrays["A.B=1/capacitance_fall"], pico(grid(2.5, 2.6, 2.7, 2.8)), rtol=1e-12)
    assert not any(name.startswith("passive") for name in arrays)

    tables, defaults = power.arc_tables(cell, store, arcs[cell.name])
    assert sorted(tables) == ["A.B=0", "A.B=1", "B.A=0", "B.A=1"]
    assert sorted(defaults) == ["A", "B"] and sorted(defaults["A"]) == ["energy_fall", "energy_rise"]


# S of a mux2 has side vectors refined apart: each is read on the union of both slew axes by a
# straight line, and each is the larger at two of its four points. A0's two share their axis.
S_FIRST = ((0.0966, 0.174, 0.6408), (1.0, 4.0, 2.0), (-1.0, -3.0, 0.5), (1.7, 1.8, 1.9))
S_SECOND = ((0.0966, 0.3294, 0.6408), (3.0, 1.0, 5.0), (-2.0, 0.0, -1.0), (1.6, 1.7, 1.8))
S_UNION = (0.0966, 0.174, 0.3294, 0.6408)
ON_FIRST = (0.3294 - 0.174) / (0.6408 - 0.174)
ON_SECOND = (0.174 - 0.0966) / (0.3294 - 0.0966)
S_LARGEST = {
    "rise": (3.0, 4.0, 4.0 + ON_FIRST * (2.0 - 4.0), 5.0),
    "fall": (-1.0, -2.0 + ON_SECOND * (0.0 + 2.0), 0.0, 0.5),
}
A0_FIRST = ((0.174, 0.3294, 0.6408), (2.0, 1.0, 3.0), (-0.5, -0.1, -0.4), (1.5, 1.5, 1.5))
A0_SECOND = ((0.174, 0.3294, 0.6408), (1.0, 2.0, 2.5), (-0.2, -0.3, -0.6), (1.4, 1.4, 1.4))
A0_LARGEST = {"rise": (2.0, 2.0, 3.0), "fall": (-0.2, -0.1, -0.4)}


def test_the_side_vectors_of_s_cross_on_the_union_of_their_axes():
    first_rise = (1.0, 4.0, 4.0 + ON_FIRST * (2.0 - 4.0), 2.0)
    second_rise = (3.0, 3.0 + ON_SECOND * (1.0 - 3.0), 1.0, 5.0)
    larger = [a > b for a, b in zip(first_rise, second_rise)]
    assert larger == [False, True, True, False]
    assert S_LARGEST["rise"] == pytest.approx([max(a, b) for a, b in zip(first_rise, second_rise)], rel=1e-12)


@pytest.mark.parametrize("swap", [False, True], ids=["as listed", "swapped"])
def test_passive_default_is_the_largest_over_side_vectors(swap):
    cell = mux2()
    s_keys, a0_keys = ("S.A0=0.A1=0", "S.A0=1.A1=1"), ("A0.A1=0.S=1", "A0.A1=1.S=1")
    s_values, a0_values = (S_FIRST, S_SECOND), (A0_FIRST, A0_SECOND)
    if swap:
        s_values, a0_values = s_values[::-1], a0_values[::-1]
    given = {**dict(zip(s_keys, s_values)), **dict(zip(a0_keys, a0_values))}
    (arrays, pins), store, _, outcomes = arrays_for(cell, {}, given)

    for key, (slews, rise, fall, _) in given.items():
        np.testing.assert_array_equal(arrays[f"passive.{key}/slew_index"], slews)
        np.testing.assert_allclose(arrays[f"passive.{key}/energy_rise"], pico(rise), rtol=1e-12)
        np.testing.assert_allclose(arrays[f"passive.{key}/energy_fall"], pico(fall), rtol=1e-12)
    np.testing.assert_allclose(arrays["passive_default.S/slew_index"], S_UNION, rtol=0, atol=0)
    np.testing.assert_array_equal(arrays["passive_default.A0/slew_index"], A0_FIRST[0])
    for input_edge in cells.INPUT_EDGES:
        np.testing.assert_allclose(arrays[f"passive_default.S/energy_{input_edge}"], pico(S_LARGEST[input_edge]),
                                   rtol=1e-12, err_msg=input_edge)
        np.testing.assert_allclose(arrays[f"passive_default.A0/energy_{input_edge}"],
                                   pico(A0_LARGEST[input_edge]), rtol=1e-12, err_msg=input_edge)
    assert sorted(power.passive_tables(cell, store, outcomes)) == sorted(item.key for item in
                                                                        power.passive_vectors(cell))
    assert sorted(pins) == ["A0", "A1", "S"]

import itertools
import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jetty_sigma import kit, logic, netlists, spice

STATES = {"sg13g2_a221oi_1": 21, "sg13g2_mux2_2": 6, "sg13g2_xnor2_1": 4, "sg13g2_nor3_1": 3, "sg13g2_buf_8": 1,
          "sg13g2_inv_1": 1, "sg13g2_nand2_1": 2}

SENSES = {
    "sg13g2_a221oi_1": dict.fromkeys(("A1", "A2", "B1", "B2", "C1"), "negative_unate"),
    "sg13g2_mux2_2": {"A0": "positive_unate", "A1": "positive_unate", "S": "non_unate"},
    "sg13g2_xnor2_1": {"A": "non_unate", "B": "non_unate"},
    "sg13g2_nor3_1": dict.fromkeys(("A", "B", "C"), "negative_unate"),
    "sg13g2_buf_8": {"A": "positive_unate"},
    "sg13g2_inv_1": {"A": "negative_unate"},
    "sg13g2_nand2_1": {"A": "negative_unate", "B": "negative_unate"},
}

LIBERTY = {"sg13g2_mux2_2": "(A0&!S)|(A1&S)", "sg13g2_xnor2_1": "(!A&!B)|(A&B)", "sg13g2_nor3_1": "(!A&!B&!C)",
           "sg13g2_buf_8": "A", "sg13g2_inv_1": "!A", "sg13g2_nand2_1": "!A|!B"}


# The kit's specify blocks hold ifnone paths on edges, which Icarus reports and drops. Timing
# is not used here, so that one message is let through and any other fails the run.
ICARUS_TIMING = re.compile(r"^\S+:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")

INVERTER = (Path(__file__).resolve().parent / "cases" / "logic" / "cell_a.spice").read_text()


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    """Ports and the function of each cell of the set, from one DC run per cell."""
    build = tmp_path_factory.mktemp("build")
    cells = {}
    decks = []
    for cell in netlists.CELLS:
        path = netlists.copy(cell, build)
        cells[cell] = logic.ports(cell, path.read_text())
        decks.append(logic.function_deck(cell, cells[cell], path))
    results = spice.Runner(build, workers=1).run(decks)
    return {cell: (cells[cell], logic.read_function(result, cells[cell]))
            for cell, result in zip(netlists.CELLS, results)}


def vectors(inputs):
    return [logic.vector(inputs, index) for index in range(2 ** len(inputs))]


def cofactors(function, state):
    return function.value(state.levels(0)), function.value(state.levels(1))


@pytest.mark.spice
@pytest.mark.parametrize("cell", netlists.CELLS)
def test_arc_states_and_senses(found, cell):
    ports, function = found[cell]
    states = function.states()
    assert len(states) == STATES[cell]
    assert len({state.key for state in states}) == len(states)
    assert function.senses() == SENSES[cell]
    assert ports.inputs == tuple(SENSES[cell])
    assert [state.pin for state in states] == sorted((state.pin for state in states), key=ports.inputs.index)


@pytest.mark.spice
def test_a221oi_side_states(found):
    _, function = found["sg13g2_a221oi_1"]
    states = function.states()
    assert {pin: sum(state.pin == pin for state in states) for pin in function.inputs} == {
        "A1": 3, "A2": 3, "B1": 3, "B2": 3, "C1": 9}
    state = next(state for state in states if state.key == "C1.A1=0.A2=1.B1=0.B2=1")
    assert state.when == "!A1&A2&!B1&B2"
    assert state.sdf_cond == "A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1"
    assert state.levels(1) == {"C1": 1, "A1": 0, "A2": 1, "B1": 0, "B2": 1}
    assert state.sense == "negative_unate"
    sides = [state.side for state in states if state.pin == "C1"]
    assert sides == sorted(sides, key=lambda side: [value for _, value in side])


@pytest.mark.spice
@pytest.mark.parametrize("cell", ["sg13g2_buf_8", "sg13g2_inv_1"])
def test_single_input_state_has_no_condition(found, cell):
    _, function = found[cell]
    (state,) = function.states()
    assert (state.key, state.when, state.sdf_cond, state.side) == ("A", "", "", ())


@pytest.mark.spice
def test_functions_match_kit_verilog(found, tmp_path):
    """Every input vector of each cell through the kit's Verilog model, simulated with Icarus Verilog."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH, and the Verilog comparison cannot run")
    folder = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "verilog"
    sources = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for source in sources:
        if not source.is_file():
            pytest.fail(f"the kit's Verilog model {source} is missing")

    # one testbench holding every cell
    lines = ["`timescale 1ns/10ps", "module bench;", "  integer index;"]
    steps = []
    for number, cell in enumerate(netlists.CELLS):
        ports, _ = found[cell]
        width = len(ports.inputs)
        lines += [f"  reg [{width - 1}:0] drive{number};", f"  wire sense{number};"]
        pins = [f".{ports.output}(sense{number})"] + [f".{name}(drive{number}[{width - 1 - position}])"
                                                      for position, name in enumerate(ports.inputs)]
        lines.append(f"  {cell} cell{number} ({', '.join(pins)});")
        steps += [f"    for (index = 0; index < {2 ** width}; index = index + 1) begin",
                  f"      drive{number} = index;",
                  f'      #1 $display("{cell} %0d %b", index, sense{number});',
                  "    end"]
    lines += ["  initial begin"] + steps + ["    $finish;", "  end", "endmodule"]
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines) + "\n")

    compiled = subprocess.run(["iverilog", "-o", str(tmp_path / "bench.vvp"), "-s", "bench",
                               *map(str, sources), str(bench)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    other = [line for line in (compiled.stdout + compiled.stderr).splitlines() if not ICARUS_TIMING.match(line)]
    assert not other, "\n".join(other)
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr

    model = {cell: {} for cell in netlists.CELLS}
    finish = re.compile(re.escape(str(bench)) + r":\d+: \$finish called at .*")
    for line in ran.stdout.splitlines():
        if finish.fullmatch(line):
            continue
        match = re.fullmatch(r"(\S+) (\d+) ([01xz])", line)
        assert match and match.group(1) in model, f"unparsed Icarus line '{line}'"
        model[match.group(1)][int(match.group(2))] = match.group(3)
    for cell in netlists.CELLS:
        ports, function = found[cell]
        assert sorted(model[cell]) == list(range(2 ** len(ports.inputs))), cell
        for index, levels in enumerate(vectors(ports.inputs)):
            assert model[cell][index] == str(function.value(levels)), f"{cell} {logic.describe(levels)}"


@pytest.mark.spice
@pytest.mark.parametrize("cell", netlists.CELLS)
def test_liberty_reads_back_to_the_table(found, cell):
    ports, function = found[cell]
    expression = function.liberty()
    if cell in LIBERTY:
        assert expression == LIBERTY[cell]
    for levels in vectors(ports.inputs):
        assert logic.evaluate(expression, levels) == function.value(levels), f"{cell} {logic.describe(levels)}"


@pytest.mark.spice
@pytest.mark.parametrize("cell", ["sg13g2_xnor2_1", "sg13g2_mux2_2"])
def test_senses_follow_the_cofactors(found, cell):
    _, function = found[cell]
    states = {(state.pin, state.side): state for state in function.states()}
    for position, pin in enumerate(function.inputs):
        others = function.inputs[:position] + function.inputs[position + 1:]
        for side in vectors(others):
            low = function.value({**side, pin: 0})
            high = function.value({**side, pin: 1})
            state = states.pop((pin, tuple(side.items())), None)
            if low == high:
                assert state is None
                continue
            assert state is not None, f"{cell} {pin} {logic.describe(side)}"
            assert cofactors(function, state) == (low, high)
            assert state.sense == ("positive_unate" if high else "negative_unate")
    assert not states
    for pin, sense in function.senses().items():
        kinds = {state.sense for state in function.states() if state.pin == pin}
        assert (sense == "non_unate") == (len(kinds) == 2)
    assert "non_unate" in function.senses().values()


def test_function_deck(tmp_path):
    path = tmp_path / "cell_a.spice"
    path.write_text(INVERTER.replace("cell_a Y A", "cell_a Y A B").replace("XN0 Y A", "XN0 Y B"))
    ports = logic.ports("cell_a", path.read_text())
    deck = logic.function_deck("cell_a", ports, path)
    lines = deck.text.splitlines()
    assert lines[0].startswith("*")
    assert f".lib {kit.mos_lib()} mos_tt" in lines
    assert ".temp 25" in lines
    assert f".include {path.resolve()}" in lines
    assert "vsupply vdd 0 dc 1.2" in lines
    assert [line for line in lines if line.startswith("x")] == [
        "x0 out0 0 0 vdd 0 cell_a", "x1 out1 0 vdd vdd 0 cell_a", "x2 out2 vdd 0 vdd 0 cell_a",
        "x3 out3 vdd vdd vdd 0 cell_a"]
    assert "op" in lines
    assert deck.values == ("v(out0)", "v(out1)", "v(out2)", "v(out3)")
    assert [line for line in lines if line.startswith("print")] == [f"print {name}" for name in deck.values]


def test_ports_of_the_kit_netlist():
    ports = logic.ports("sg13g2_mux2_2", kit.stdcell_spice().read_text())
    assert ports == logic.Ports("sg13g2_mux2_2", ("X", "A0", "A1", "S", "VDD", "VSS"), ("A0", "A1", "S"), "X",
                                "VDD", "VSS")


def test_all_functions_of_two_inputs_read_back():
    for table in itertools.product((0, 1), repeat=4):
        if len(set(table)) == 1:
            continue
        function = logic.Function(("A", "B"), table)
        expression = function.liberty()
        for levels in vectors(function.inputs):
            assert logic.evaluate(expression, levels) == function.value(levels), (table, expression)


def test_random_functions_of_four_inputs_read_back():
    draw = random.Random(1306)
    inputs = ("A", "B", "C", "D")
    for _ in range(200):
        table = tuple(draw.randint(0, 1) for _ in range(16))
        if len(set(table)) == 1:
            continue
        function = logic.Function(inputs, table)
        expression = function.liberty()
        for levels in vectors(inputs):
            assert logic.evaluate(expression, levels) == function.value(levels), (table, expression)


def test_sum_of_products_is_minimal():
    majority = logic.Function(("A", "B", "C"), (0, 0, 0, 1, 0, 1, 1, 1))
    assert majority.liberty() == "(A&B)|(A&C)|(B&C)"
    # the consensus term B&C is redundant and must be left out
    consensus = logic.Function(("A", "B", "C"), (0, 0, 0, 1, 1, 1, 0, 1))
    assert consensus.liberty() == "(A&!B)|(B&C)"
    assert logic.Function(("A", "B"), (0, 1, 1, 0)).liberty() == "(!A&B)|(A&!B)"


def test_liberty_evaluator():
    levels = {"A": 1, "B": 0, "C": 1}
    assert logic.evaluate("!A|B&C", levels) == 0
    assert logic.evaluate("!(A&B)|(B|C)", levels) == 1
    assert logic.evaluate("!!A", levels) == 1

    for expression, message in [("A&", "expected more"), ("A B", "unparsed"), ("(A|B", "expected \\)"),
                                ("A+B", "unparsed"), ("D", "pin D has no value"), ("", "empty")]:
        with pytest.raises(logic.LogicError, match=message):
            logic.evaluate(expression, levels)


# Liberty binds inversion first, then exclusive or, then and, then or; the first four cases read
# otherwise where the two operators bind the other way round
@pytest.mark.parametrize("expression, levels, value", [
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 0),
    ("A&B^C", {"A": 0, "B": 1, "C": 1}, 0),
    ("A|B^C", {"A": 1, "B": 1, "C": 1}, 1),
    ("A^B|C", {"A": 1, "B": 0, "C": 1}, 1),
    ("!A^B", {"A": 1, "B": 1}, 1),
    ("!(A^B)", {"A": 1, "B": 1}, 1),
    ("!(A^B)", {"A": 0, "B": 1}, 0),
])
def test_exclusive_or_binds_after_inversion_and_before_and(expression, levels, value):
    assert logic.evaluate(expression, levels) == value


@pytest.mark.parametrize("expression", ["A^", "^A", "A^^B", "A^)"])
def test_garbled_exclusive_or_fails(expression):
    with pytest.raises(logic.LogicError):
        logic.evaluate(expression, {"A": 1, "B": 0})


def fake(tmp_path, text, values, cell="cell_a"):
    path = tmp_path / f"{cell}.spice"
    path.write_text(text)
    ports = logic.ports(cell, text)
    deck = logic.function_deck(cell, ports, path)
    return spice.Result(deck, values, {}, "key"), ports


@pytest.mark.parametrize("text, message", [
    (INVERTER.replace("cell_a Y A", "cell_a A"), "0 ports at a drain or source"),
    (INVERTER.replace("cell_a Y A", "cell_a Y A B"), "port B is at no gate, drain or source"),
    (INVERTER.replace("VDD VSS\n", "VDD VSS Z\n", 1), "port Z is at no gate"),
    (INVERTER.replace("cell_a Y A", "cell_a Y A Z").replace("XP0 Y A VDD VDD", "XP0 Z A VDD VDD"),
     "2 ports at a drain or source"),
    (INVERTER.replace("cell_a Y A", "cell_a Y").replace("XN0 Y A", "XN0 Y Y").replace("XP0 Y A", "XP0 Y Y"),
     "no input port"),
    (INVERTER.replace("VDD VSS\n", "VDD\n", 1), "no VSS port"),
    (INVERTER.replace("cell_a Y A", "cell_a Y A A"), "lists a port twice"),
    (INVERTER.replace(".ends\n", ""), "has no .ends"),
    (INVERTER.replace(" w=740.00n", ""), "no w="),
], ids=["no output", "unused port", "unused trailing port", "two outputs", "no input", "no ground", "repeated port",
        "no ends", "garbled device"])
def test_garbled_ports_fail(text, message):
    with pytest.raises(logic.LogicError, match=message) as error:
        logic.ports("cell_a", text)
    assert "cell_a" in str(error.value)


def test_unknown_cell_fails():
    with pytest.raises(logic.LogicError, match="nokit_inv_1 is not defined"):
        logic.ports("nokit_inv_1", kit.stdcell_spice().read_text())


def test_inverter_levels(tmp_path):
    result, ports = fake(tmp_path, INVERTER, {"v(out0)": 1.19, "v(out1)": 0.11})
    function = logic.read_function(result, ports)
    assert function == logic.Function(("A",), (1, 0))
    assert function.liberty() == "!A"


@pytest.mark.parametrize("values, message", [
    ({"v(out0)": 1.2, "v(out1)": 0.6}, "Y is at 0.6 V for A=1"),
    ({"v(out0)": 1.07, "v(out1)": 0.0}, "Y is at 1.07 V for A=0"),
    ({"v(out0)": 1.2, "v(out1)": 0.13}, "more than 0.12 V from either rail"),
    ({"v(out0)": 1.2, "v(out1)": -0.2}, "Y is at -0.2 V"),
    ({"v(out0)": 1.2, "v(out1)": float("nan")}, "Y is at nan V"),
    ({"v(out0)": 1.2}, "gave 1 output levels for 2 input vectors"),
    ({"v(out0)": 1.2, "v(out1)": 0.0, "v(out2)": 0.0}, "gave 3 output levels for 2 input vectors"),
    ({"v(out0)": 1.2, "v(out3)": 0.0}, "gave no v\\(out1\\)"),
    ({"v(out0)": 0.0, "v(out1)": 0.0}, "Y is 0 for every input vector"),
], ids=["mid-rail", "low high level", "high low level", "below ground", "not a number", "one vector short",
        "one vector over", "wrong name", "stuck output"])
def test_garbled_levels_fail(tmp_path, values, message):
    result, ports = fake(tmp_path, INVERTER, values)
    with pytest.raises(logic.LogicError, match=message) as error:
        logic.read_function(result, ports)
    assert "cell_a" in str(error.value)


def test_idle_input_fails(tmp_path):
    text = INVERTER.replace("cell_a Y A", "cell_a Y A B").replace(".ends", "XN1 VSS B VSS VSS sg13_lv_nmos "
                                                                  "w=740.00n l=130.00n ng=1 m=1\n.ends")
    result, ports = fake(tmp_path, text, {"v(out0)": 1.2, "v(out1)": 1.2, "v(out2)": 0.0, "v(out3)": 0.0})
    with pytest.raises(logic.LogicError, match="does not depend on B"):
        logic.read_function(result, ports)


def test_result_of_another_deck_fails(tmp_path):
    result, _ = fake(tmp_path, INVERTER, {"v(out0)": 1.2, "v(out1)": 0.0})
    other = logic.ports("sg13g2_inv_1", kit.stdcell_spice().read_text())
    with pytest.raises(logic.LogicError, match="not function_sg13g2_inv_1"):
        logic.read_function(result, other)


def test_deck_of_missing_or_other_netlist_fails(tmp_path):
    ports = logic.ports("cell_a", INVERTER)
    with pytest.raises(logic.LogicError, match="cell_a: the netlist .* is missing"):
        logic.function_deck("cell_a", ports, tmp_path / "cell_a.spice")
    path = tmp_path / "cell_a.spice"
    path.write_text(INVERTER.replace("cell_a Y A", "cell_a A Y"))
    with pytest.raises(logic.LogicError, match="ports given differ"):
        logic.function_deck("cell_a", ports, path)
    with pytest.raises(logic.LogicError, match="those of cell_a"):
        logic.function_deck("sg13g2_inv_1", ports, path)


@pytest.mark.parametrize("inputs, table, message", [
    (("A", "B"), (0, 1, 1), "3 rows does not fit 2 inputs"),
    (("A",), (0, 1, 1, 0), "4 rows does not fit 1 inputs"),
    (("A", "A"), (0, 1, 1, 0), "repeat a name"),
    (("A",), (0, 2), "not 0 or 1"),
    ((), (1,), "one input or more"),
], ids=["short table", "long table", "repeated input", "not a level", "no input"])
def test_garbled_function_fails(inputs, table, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.Function(inputs, table)


def test_constant_function_has_no_liberty():
    with pytest.raises(logic.LogicError, match="constant 1"):
        logic.Function(("A", "B"), (1, 1, 1, 1)).liberty()
    with pytest.raises(logic.LogicError, match="does not depend on B"):
        logic.Function(("A", "B"), (1, 1, 0, 0)).senses()


def test_garbled_assignment_fails():
    function = logic.Function(("A", "B"), (1, 1, 1, 0))
    with pytest.raises(logic.LogicError, match="lacks B"):
        function.value({"A": 1})
    with pytest.raises(logic.LogicError, match="adds C"):
        function.value({"A": 1, "B": 0, "C": 1})
    with pytest.raises(logic.LogicError, match="not 0 or 1"):
        function.value({"A": 1, "B": 2})
    with pytest.raises(logic.LogicError, match="outside the 4 vectors"):
        logic.vector(function.inputs, 4)

import pytest

from jetty_sigma import cells, kit, logic, netlists, spice

CELL = "sg13g2_buf_8"
PS = 1e-12
SLEW = 0.1

# Shares of the nominal value, set from the runs of this test with about twice the room: cell_fall
# grew 15 % and fall_transition 19 %, cell_rise moved 1.7 % and rise_transition less than 0.1 %.
FALL_GROWTH = 0.10
RISE_MOVE = 0.04


def length_edit(text, old, new):
    """The copy with one word of the XN1 line replaced, every other line as it was."""
    lines = text.splitlines(keepends=True)
    edited = [line.replace(old, new) if line.startswith("XN1 ") else line for line in lines]
    changed = [(before, after) for before, after in zip(lines, edited) if before != after]
    assert len(changed) == 1 and changed[0][0].startswith("XN1 "), changed
    return "".join(edited)


def prepared_buffer(build, runner):
    cell = cells.prepare(CELL, build)
    found = runner.run([logic.function_deck(cell.name, cell.ports, cell.netlist)])[0]
    cell.function = logic.read_function(found, cell.ports)
    return cell, cell.state("A")


def one_copy_runs(cell, state, load, probe, runner):
    """The one-copy decks of both input edges at one point, as run_nominal builds them for a
    point of its own, with the delays and transitions they give."""
    windows = {input_edge: cells.timing(state, SLEW, probe, edges=(input_edge,)) for input_edge in cells.INPUT_EDGES}
    decks = [cells.sensitivity_deck(cell, state, SLEW, load, windows[input_edge], (input_edge,), "single")
             for input_edge in cells.INPUT_EDGES]
    ledger = cells.Ledger()
    results = cells._run(runner, ledger, "nominal", decks, None, len(decks))
    values = {}
    for result, input_edge in zip(results, cells.INPUT_EDGES):
        measured = cells.run_values(cell, state, result, windows[input_edge], "single", (input_edge,))
        values.update(cells.read_nominal(measured, state, (input_edge,), result.deck.name))
    return results, values, ledger.groups[0]


# The point is the top of the cell's load index, where the output stage sets the delay. At 0.1 pF
# the doubled gate of XN1 also slows net1 by about 15 ps, so there cell_rise grew 11.7 % against
# 9.2 % for cell_fall.
@pytest.mark.spice
def test_copy_with_one_length_edited_is_a_cache_miss_and_changes_the_delay_table(tmp_path):
    runner = spice.Runner(tmp_path, workers=2)
    cell, state = prepared_buffer(tmp_path, runner)
    load = cells.load_index(CELL)[-1]
    probe = runner.run([cells.probe_deck(cell, state, [(SLEW, load)])])[0]
    found = cells.read_probe(probe.values, state, 0, probe.deck.name)
    before, nominal, group = one_copy_runs(cell, state, load, found, runner)
    assert (group["simulated"], group["cached"]) == (2, 0)

    # double the length of the output nmos
    original = cell.netlist.read_text()
    edited = length_edit(original, "l=130.00n", "l=260.00n")
    cell.netlist.write_text(edited)
    assert cell.netlist.stat().st_mtime_ns > kit.stdcell_spice().stat().st_mtime_ns
    assert netlists.copy(CELL, tmp_path).read_text() == edited

    # the step again on the edited copy
    longer, _ = prepared_buffer(tmp_path, runner)
    lengths = {transistor.name: transistor.length for transistor in longer.transistors}
    assert lengths == pytest.approx({"XN0": 130e-9, "XN1": 260e-9, "XP1": 130e-9, "XP0": 130e-9}, rel=1e-12)
    after, slower, group = one_copy_runs(longer, longer.state("A"), load, found, runner)

    assert (group["simulated"], group["cached"]) == (2, 0)
    for old, new in zip(before, after):
        assert new.deck.text == old.deck.text
        assert new.key != old.key
        assert not new.cached and new.seconds > 0

    growth = {quantity: slower[quantity] / nominal[quantity] - 1 for quantity in cells.QUANTITIES}
    assert growth["cell_fall"] > FALL_GROWTH, growth
    assert growth["fall_transition"] > FALL_GROWTH, growth
    assert abs(growth["cell_rise"]) < RISE_MOVE, growth
    assert abs(growth["rise_transition"]) < RISE_MOVE, growth

    # the unedited copy again
    cell.netlist.write_text(original)
    assert netlists.copy(CELL, tmp_path).read_text() == original
    restored, restored_state = prepared_buffer(tmp_path, runner)
    again, repeated, group = one_copy_runs(restored, restored_state, load, found, runner)

    assert (group["simulated"], group["cached"]) == (0, 2)
    assert [result.key for result in again] == [result.key for result in before]
    assert all(result.cached for result in again)
    assert repeated == nominal


def test_copy_with_no_length_on_the_output_nmos_fails_before_any_run(tmp_path):
    path = netlists.copy(CELL, tmp_path)
    garbled = length_edit(path.read_text(), " l=130.00n", "")
    path.write_text(garbled)
    assert netlists.copy(CELL, tmp_path).read_text() == garbled

    with pytest.raises(logic.LogicError, match=f"{CELL} XN1: no l="):
        cells.prepare(CELL, tmp_path)

    assert not (tmp_path / "runs").exists()
    assert not (tmp_path / "cache").exists()


# A cell prepared before its copy was edited would write its perturbed copies from the old text
# while the deck reads the nominal copy from the new file, and ngspice takes its default length
# where an l= is gone.
@pytest.mark.spice
@pytest.mark.parametrize("edit", ["length gone", "length doubled", "copy removed"])
def test_deck_of_a_cell_prepared_before_its_copy_changed_fails(tmp_path, edit):
    runner = spice.Runner(tmp_path, workers=1)
    cell, state = prepared_buffer(tmp_path, runner)
    assert cells.probe_deck(cell, state, [(SLEW, 0.1)]).text

    if edit == "copy removed":
        cell.netlist.unlink()
        message = "can't be read"
    else:
        old, new = (" l=130.00n", "") if edit == "length gone" else ("l=130.00n", "l=260.00n")
        cell.netlist.write_text(length_edit(cell.netlist.read_text(), old, new))
        message = "changed after the cell was prepared"

    with pytest.raises(cells.CellError, match=message):
        cells.probe_deck(cell, state, [(SLEW, 0.1)])

import numpy as np
import pytest

from jetty_sigma import cells, logic, netlists, spice
from test_cells import made_up_constants

PS = 1e-12
EDGE = ("cell_fall", "fall_transition")
NOR3 = logic.Function(("A", "B", "C"), (1, 0, 0, 0, 0, 0, 0, 0))


def three_transistors():
    cell = cells.Cell("cell_b", None, "", None, [
        netlists.Transistor(name, "sg13_lv_nmos", "Y", "A", "VSS", "VSS", 0.74e-6, 0.13e-6, 1, 1)
        for name in ("XN0", "XN1", "XN2")])
    return cell


def split(third, quantity=1, other=None):
    """Derivatives of three transistors whose variance of one quantity is shared 0.7, 0.3 less
    third, and third; the other quantity of the edge is shared by other, or alike."""
    derivatives = np.zeros((4, 3, 4))
    for row, share in ((quantity, third), (3 if quantity == 1 else 1, third if other is None else other)):
        derivatives[row, :, 0] = np.sqrt([0.7, 0.3 - share, share])
    return derivatives


SIGMAS = np.ones((3, 4))


# leaving out held-off transistors

@pytest.mark.parametrize("third, left", [(0.999e-3, (2,)), (1.001e-3, ())], ids=["just below", "just past"])
def test_transistor_is_left_out_only_below_its_share(third, left):
    largest, found = cells.held_off([split(third)], SIGMAS, EDGE)
    assert found == left
    assert largest[2] == pytest.approx(third, rel=1e-9)
    assert largest[0] == pytest.approx(0.7, rel=1e-9)


def test_largest_share_over_the_points_in_both_orders():
    small, large = split(0.5e-3), split(2e-3)
    for parts in ([small, large], [large, small]):
        largest, found = cells.held_off(parts, SIGMAS, EDGE)
        assert found == ()
        assert largest[2] == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("delay, transition", [(0.5e-3, 2e-3), (2e-3, 0.5e-3)], ids=["transition", "delay"])
def test_one_quantity_past_the_share_keeps_a_transistor(delay, transition):
    largest, found = cells.held_off([split(delay, 1, transition)], SIGMAS, EDGE)
    assert found == ()
    assert largest[2] == pytest.approx(2e-3, rel=1e-9)


def test_only_candidates_are_left_out():
    assert cells.held_off([split(0.5e-3)], SIGMAS, EDGE, [0, 1])[1] == ()
    assert cells.held_off([split(0.5e-3)], SIGMAS, EDGE, [2])[1] == (2,)


def test_quantities_of_the_other_edge_do_not_count():
    derivatives = split(0.5e-3)
    derivatives[0, :, 0] = np.sqrt([0.2, 0.2, 0.6])
    assert cells.held_off([derivatives], SIGMAS, EDGE)[1] == (2,)
    assert cells.held_off([derivatives], SIGMAS, ("cell_rise", "fall_transition"))[1] == ()


@pytest.mark.parametrize("parts, message", [
    ([], "no run"),
    ([np.zeros((4, 3, 4))], "no variance"),
    ([split(0.5e-3)[:, :2]], "derivatives against"),
    ([np.where(split(0.5e-3) > 0.5, np.nan, split(0.5e-3))], "not a finite number"),
], ids=["no run", "no variance", "wrong shape", "not finite"])
def test_garbled_screen_fails(parts, message):
    with pytest.raises(cells.CellError, match=message):
        cells.held_off(parts, SIGMAS, EDGE)


def test_copies_of_the_kept_transistors_alone():
    cell = three_transistors()
    names = [copy for copy, _, _ in cells.copies(cell, "one_sided", (2, 0))]
    assert names == ["nom", "g0", "g2", "f0", "f2", "w0", "w2", "l0", "l2"]
    assert len(cells.copies(cell, "one_sided")) == 13
    assert cells.copies(cell, "single", (1,)) == [("nom", None, None)]


@pytest.mark.parametrize("kept", [(), (0, 0), (3,), (-1,)], ids=["none", "twice", "past the end", "negative"])
def test_garbled_kept_transistors_fail(kept):
    with pytest.raises(cells.CellError, match="not distinct indexes"):
        cells.copies(three_transistors(), "one_sided", kept)


def test_derivatives_of_transistors_left_out_are_zero():
    cell = three_transistors()
    state = logic.ArcState("A", (), logic.NEGATIVE)
    values = {f"{short}_{copy}_rise": 100 * PS for short in ("cf", "ft") for copy, _, _ in
              cells.copies(cell, "one_sided", (0, 2))}
    values["cf_f2_rise"] = 101 * PS
    _, found = cells.derivatives(cell, state, values, "case", edges=("rise",), kept=(0, 2))
    assert np.count_nonzero(found) == 1
    assert found[1, 2, 1] == pytest.approx(PS / cells.FACTUO_STEP, rel=1e-9)

    # a kept copy without a value fails
    del values["ft_w0_rise"]
    with pytest.raises(cells.CellError, match="no ft_w0_rise"):
        cells.derivatives(cell, state, values, "case", edges=("rise",), kept=(0, 2))


def test_netlists_need_a_screen_first():
    with pytest.raises(cells.CellError, match="no screen has chosen"):
        cells.kept_of(three_transistors(), "A", "rise")
    assert cells.kept_of(three_transistors(), "A", "rise", whole=True) is None


def cut_case(scale, quantity=0):
    whole = np.ones((4, 1, 4)) * 1e-9
    kept = whole.copy()
    kept[quantity] *= scale
    return cells.compare_cut("A", (0.3294, 0.0648), cells.Measured({}, kept, {}, 0.0),
                             cells.Measured({}, whole, {}, 0.0), np.ones((1, 4)) * 1e-3)


@pytest.mark.parametrize("shift, met", [(0.0099, True), (0.0101, False)], ids=["inside", "past"])
@pytest.mark.parametrize("sign", [1, -1], ids=["cut larger", "cut smaller"])
def test_cut_just_past_its_bound_fails(shift, met, sign):
    found = cut_case(1 + sign * shift, quantity=3)
    assert found["sigma"]["error"] == pytest.approx(shift, rel=1e-6)
    assert found["sigma"]["quantity"] == "fall_transition"
    assert found["met"] is met


def test_cut_takes_the_worst_quantity_in_both_orders():
    first, second = cut_case(1.003, 0)["sigma"], cut_case(1.003, 2)["sigma"]
    assert (first["quantity"], second["quantity"]) == ("cell_rise", "rise_transition")
    assert first["error"] == pytest.approx(second["error"], rel=1e-12)


def test_screen_points_are_the_middle_and_the_corners_of_the_kit_index():
    cell = three_transistors()
    cell.kit_loads = (0.001, 0.002, 0.004, 0.008, 0.3)
    assert cells.screen_points(cell) == [(0.3294, 0.008), (0.0186, 0.001), (0.0186, 0.3), (2.5074, 0.001),
                                         (2.5074, 0.3)]


# The cut against the whole netlist at one point of sg13g2_nor3_1: with B and C low their NMOS
# devices are off, and the netlists without them must give the sigma of the whole netlist within
# the allowance for finite differences.
@pytest.mark.spice
def test_cut_netlist_against_the_whole_netlist(tmp_path):
    cell = cells.prepare("sg13g2_nor3_1", tmp_path)
    cell.function = NOR3
    state = cell.state("A.B=0.C=0")
    point = (cells.SLEW_INDEX[3], 0.0234)
    sigmas = cells.parameter_sigmas(cell, made_up_constants())
    runner = spice.Runner(tmp_path, workers=2)
    probe = runner.run([cells.probe_deck(cell, state, [point])])[0]
    found = cells.read_probe(probe.values, state, 0, probe.deck.name)

    whole, kept_parts, left = [], [], {}
    for input_edge in cells.INPUT_EDGES:
        window = cells.timing(state, point[0], found, edges=(input_edge,))
        result = runner.run([cells.sensitivity_deck(cell, state, *point, window, (input_edge,))])[0]
        values = cells.run_values(cell, state, result, window, "one_sided", (input_edge,))
        part = cells.Measured(*cells.derivatives(cell, state, values, "whole", edges=(input_edge,)), {}, 0.0)
        whole.append(part)
        candidates = [index for index, transistor in enumerate(cell.transistors) if transistor.gate != "A"]
        _, left[input_edge] = cells.held_off([part.derivatives], sigmas, cells.edge_quantities(state, input_edge),
                                             candidates)
        kept = tuple(index for index in range(len(cell.transistors)) if index not in left[input_edge])
        result = runner.run([cells.sensitivity_deck(cell, state, *point, window, (input_edge,), kept=kept)])[0]
        assert f"{4 * len(kept) + 1} copies" in result.deck.text.splitlines()[0]
        values = cells.run_values(cell, state, result, window, "one_sided", (input_edge,), kept=kept)
        kept_parts.append(cells.Measured(*cells.derivatives(cell, state, values, "cut", edges=(input_edge,),
                                                            kept=kept), {}, 0.0))

    # The NMOS devices of B and C are off and left out on both edges. On the falling output the PMOS
    # device of B, on but in the stack that is switching off, is left out too. The PMOS device of A
    # and the NMOS device of A on the rising output also stay below the share at this point, but
    # the switching pin drives their gates, so they are kept.
    names = {input_edge: sorted(cell.transistors[index].name for index in found) for input_edge, found in left.items()}
    assert names == {"rise": ["XN1", "XN2", "XP1"], "fall": ["XN1", "XN2"]}

    compared = cells.compare_cut(state.key, point, cells.both_edges(kept_parts), cells.both_edges(whole), sigmas)
    assert compared["met"], compared
    cut, full = cells.both_edges(kept_parts), cells.both_edges(whole)
    for quantity, value in full.nominal.items():
        assert cut.nominal[quantity] == pytest.approx(value, rel=1e-6), quantity


# The window of the step ends SETTLE delays and slews after the input's 50 % point, where it
# ended at two before. At the slowest input and the lightest load the output follows the input
# and its last crossing comes latest, and at the fastest input and largest load the delay is
# largest against the slew. Both must read as in the longer window.
@pytest.mark.spice
@pytest.mark.parametrize("point", [(2.5074, 0.001), (0.0186, 0.3)], ids=["slow light", "fast heavy"])
def test_window_against_the_longer_window(tmp_path, point):
    cell = cells.prepare("sg13g2_nor3_1", tmp_path)
    cell.function = NOR3
    state = cell.state("A.B=0.C=0")
    sigmas = cells.parameter_sigmas(cell, made_up_constants())
    runner = spice.Runner(tmp_path, workers=2)
    probe = runner.run([cells.probe_deck(cell, state, [point])])[0]
    found = cells.read_probe(probe.values, state, 0, probe.deck.name)
    assert cells.SETTLE < 2

    decks, windows = [], []
    for settle in (cells.SETTLE, 2):
        for input_edge in cells.INPUT_EDGES:
            window = cells.timing(state, point[0], found, edges=(input_edge,), settle=settle)
            windows.append((window, input_edge))
            decks.append(cells.sensitivity_deck(cell, state, *point, window, (input_edge,), label=f"_{settle:g}"))
    results = runner.run(decks)
    parts = []
    for result, (window, input_edge) in zip(results, windows):
        values = cells.run_values(cell, state, result, window, "one_sided", (input_edge,))
        parts.append(cells.Measured(*cells.derivatives(cell, state, values, result.deck.name, edges=(input_edge,)),
                                    {}, 0.0))
    short, long = cells.both_edges(parts[:2]), cells.both_edges(parts[2:])
    assert windows[0][0].stop < windows[2][0].stop and windows[1][0].stop < windows[3][0].stop
    for quantity, value in long.nominal.items():
        assert short.nominal[quantity] == pytest.approx(value, rel=1e-6), quantity
    compared = cells.compare_cut(state.key, point, short, long, sigmas)
    assert compared["sigma"]["error"] < 0.1 * cells.SECOND_BOUND, compared


def even_split(shares):
    """Derivatives whose variance of cell_fall and of fall_transition is shared as given, the
    first transistor taking the rest."""
    derivatives = np.zeros((4, len(shares) + 1, 4))
    for row in (1, 3):
        derivatives[row, :, 0] = np.sqrt([1 - sum(shares), *shares])
    return derivatives


@pytest.mark.parametrize("smallest, left", [(0.000499, 6), (0.000501, 5)], ids=["sum just below", "sum just past"])
def test_sum_of_the_shares_left_out_stays_below_its_bound(smallest, left):
    shares = [0.0009] * 5 + [smallest]
    largest, found = cells.held_off([even_split(shares)], np.ones((7, 4)), EDGE)
    assert len(found) == left
    assert sum(largest[index] for index in found) < cells.LEFT_OUT_TOTAL
    assert 6 in found


def test_largest_share_is_kept_first_when_the_sum_runs_out_in_both_orders():
    shares = [0.0009, 0.0009, 0.0009, 0.0009, 0.0009, 0.00095]
    for order in (shares, shares[::-1]):
        largest, found = cells.held_off([even_split(order)], np.ones((7, 4)), EDGE)
        kept = [index for index in range(1, 7) if index not in found]
        assert len(kept) == 1 and largest[kept[0]] == pytest.approx(0.00095, rel=1e-9)


@pytest.mark.parametrize("candidates", [[-1], [2, 2], [3]], ids=["negative", "twice", "past the end"])
def test_garbled_candidates_fail(candidates):
    with pytest.raises(cells.CellError, match="not distinct indexes"):
        cells.held_off([split(0.5e-3)], SIGMAS, EDGE, candidates)


def test_cut_takes_the_larger_of_two_unequal_errors_in_both_orders():
    whole = np.ones((4, 1, 4)) * 1e-9
    sigmas = np.ones((1, 4)) * 1e-3
    for first, second, worst in ((1.003, 0.994, "rise_transition"), (0.994, 1.003, "cell_rise")):
        kept = whole.copy()
        kept[0] *= first
        kept[2] *= second
        found = cells.compare_cut("A", (1.263, 0.0234), cells.Measured({}, kept, {}, 0.0),
                                  cells.Measured({}, whole, {}, 0.0), sigmas)["sigma"]
        assert found["quantity"] == worst and found["error"] == pytest.approx(0.006, rel=1e-6)


def test_cut_against_a_whole_netlist_without_sigma_fails():
    with pytest.raises(cells.CellError, match="no positive reference"):
        cells.compare_cut("A", (1.263, 0.0234), cells.Measured({}, np.ones((4, 1, 4)), {}, 0.0),
                          cells.Measured({}, np.zeros((4, 1, 4)), {}, 0.0), np.ones((1, 4)))


@pytest.mark.parametrize("settle, fails", [(1.0, False), (0.999, True), (float("nan"), True)],
                         ids=["one", "just below one", "not a number"])
def test_window_reaches_one_delay_and_slew_at_least(settle, fails):
    state = logic.ArcState("A", (), logic.NEGATIVE)
    probe = {"cell_rise": 50 * PS, "cell_fall": 40 * PS, "rise_transition": 80 * PS, "fall_transition": 60 * PS}
    if fails:
        with pytest.raises(cells.CellError, match="at least one delay and slew"):
            cells.timing(state, 0.3294, probe, settle=settle)
    else:
        assert cells.timing(state, 0.3294, probe, settle=settle).settle > 130 * PS


def test_kept_transistors_serve_one_input_edge_alone(tmp_path):
    cell = cells.prepare("sg13g2_nor3_1", tmp_path)
    cell.function = NOR3
    window = cells.Timing(50 * PS, 500 * PS, 2 * PS, 300 * PS)
    with pytest.raises(cells.CellError, match="can't serve both"):
        cells.sensitivity_deck(cell, cell.state("A.B=0.C=0"), 0.3294, 0.0234, window, cells.INPUT_EDGES, kept=(0, 1))


def screened_cell():
    cell = cells.Cell("cell_c", None, "", logic.Ports("cell_c", ("Y", "A", "B", "VDD", "VSS"), ("A", "B"), "Y", "VDD",
                                                       "VSS"), [
        netlists.Transistor("XN0", "sg13_lv_nmos", "Y", "A", "net1", "VSS", 0.74e-6, 0.13e-6, 1, 1),
        netlists.Transistor("XN1", "sg13_lv_nmos", "net1", "B", "VSS", "VSS", 0.74e-6, 0.13e-6, 1, 1),
        netlists.Transistor("XP0", "sg13_lv_pmos", "Y", "a", "VDD", "VDD", 1.12e-6, 0.13e-6, 1, 1),
        netlists.Transistor("XP1", "sg13_lv_pmos", "Y", "B", "VDD", "VDD", 1.12e-6, 0.13e-6, 1, 1)])
    cell.function = logic.Function(("A", "B"), (1, 1, 1, 0))
    cell.kit_loads = (0.001, 0.002, 0.004, 0.008, 0.3)
    cell.chosen = ("A.B=1",)
    return cell


def test_screen_keeps_each_input_edge_apart_and_every_transistor_of_the_pin(monkeypatch):
    cell = screened_cell()
    state = cell.state("A.B=1")

    # XP0 and XP1 below the share on the rising input, XN1 below it on the falling one; the pin
    # drives XP0 through its lower-case gate name, so XP0 stays
    shares = {"rise": [0.7, 0.2994, 0.0003, 0.0003], "fall": [0.7, 0.0004, 0.2, 0.0996]}

    def made_up(wanted, store, runner, ledger, progress, label, estimate=None, whole=False):
        assert whole
        for (found, key, input_edge), points in wanted.items():
            rows = [cells.QUANTITIES.index(quantity) for quantity in cells.edge_quantities(state, input_edge)]
            for point in points:
                derivatives = np.zeros((4, 4, 4))
                for row in rows:
                    derivatives[row, :, 0] = np.sqrt(shares[input_edge])
                store.screen[(found.name, key, input_edge, point)] = cells.Measured({}, derivatives, {}, 0.0)

    monkeypatch.setattr(cells, "run_sensitivities", made_up)
    cells.screen([cell], cells.Store(), {cell.name: np.ones((4, 4))}, None, None, None)
    assert cell.kept == {("A.B=1", "rise"): (0, 1, 2), ("A.B=1", "fall"): (0, 2, 3)}
    rise, fall = cell.screen["A.B=1"]["rise"], cell.screen["A.B=1"]["fall"]
    assert (rise["left_out"], fall["left_out"]) == (["XP1"], ["XN1"])
    assert rise["pin_driven"] == fall["pin_driven"] == ["XN0", "XP0"]
    assert (rise["copies"], rise["whole_copies"]) == (13, 17)
    assert rise["left_out_share"] == pytest.approx(0.0003, rel=1e-9)
    assert cells.kept_of(cell, "A.B=1", "fall") == (0, 2, 3)


@pytest.mark.parametrize("shares, smallest", [
    ({"XN0": 0.7, "XN1": 0.02, "XP0": 0.0002, "XP1": 0.05}, "2.00%"),
    ({"XN0": 0.7, "XN1": 0.05, "XP0": 0.0002, "XP1": 0.02}, "2.00%"),
    ({"XN0": 0.7, "XN1": 0.0001, "XP0": 0.0002, "XP1": 0.0004}, "none"),
], ids=["first smaller", "second smaller", "none kept"])
def test_report_line_takes_the_smallest_share_kept_off_the_pin(shares, smallest):
    left = [name for name, share in shares.items() if name in ("XN1", "XP1") and share < 0.001]
    found = {"left_out": left, "largest_share": shares, "pin_driven": ["XN0", "XP0"],
             "left_out_share": sum(shares[name] for name in left), "copies": 17 - 4 * len(left), "whole_copies": 17}
    line = cells.screen_line("cell_c", "A.B=1", "rise", found)
    assert line.endswith(f"| {smallest} |")
    assert "XP0" not in line.split("|")[6]


def test_rebuild_notes_a_transistor_left_out_that_new_constants_raise():
    cell = screened_cell()
    record = {"states": [{"key": "A.B=1", "pin": "A", "side": [["B", 1]], "sense": "negative_unate"}],
              "transistors": [{"name": transistor.name} for transistor in cell.transistors],
              "screen": {"A.B=1": {edge: {"left_out": ["XP1"], "largest_share": {}} for edge in cells.INPUT_EDGES}}}
    derivatives = np.zeros((5, 4, 4, 4))
    derivatives[:, :, :, 0] = np.sqrt([0.7, 0.2996, 0.0002, 0.0002])[None, None, :]
    arrays = {f"A.B=1/screen_{edge}": derivatives * 1e9 for edge in cells.INPUT_EDGES}
    sigmas = np.ones((4, 4))
    assert cells.rescreen(record, "A.B=1", arrays, sigmas, "case") == []
    assert record["screen"]["A.B=1"]["rise"]["largest_share"]["XP1"] == pytest.approx(0.0002, rel=1e-9)

    # XP1 at six times the sigma takes 0.72 % of the variance
    sigmas[3] *= 6
    notes = cells.rescreen(record, "A.B=1", arrays, sigmas, "case")
    assert len(notes) == 2 and "reach 0.7" in notes[0]

    del arrays["A.B=1/screen_fall"]
    with pytest.raises(cells.CellError, match="holds no screen of A.B=1 on its fall input edge"):
        cells.rescreen(record, "A.B=1", arrays, sigmas, "case")


def rescreen_case(share):
    cell = screened_cell()
    record = {"states": [{"key": "A.B=1", "pin": "A", "side": [["B", 1]], "sense": "negative_unate"}],
              "transistors": [{"name": transistor.name} for transistor in cell.transistors],
              "screen": {"A.B=1": {edge: {"left_out": ["XP1"], "largest_share": {}} for edge in cells.INPUT_EDGES}}}
    derivatives = np.zeros((5, 4, 4, 4))
    derivatives[:, :, :, 0] = np.sqrt([0.7, 0.3 - share, 0.0, share])[None, None, :]
    arrays = {f"A.B=1/screen_{edge}": derivatives * 1e9 for edge in cells.INPUT_EDGES}
    return record, arrays


@pytest.mark.parametrize("share, noted", [(0.999e-3, False), (1.001e-3, True)], ids=["just below", "just past"])
def test_rebuild_notes_a_share_just_past_its_limit(share, noted):
    record, arrays = rescreen_case(share)
    notes = cells.rescreen(record, "A.B=1", arrays, np.ones((4, 4)), "case")
    assert len(notes) == (2 if noted else 0)


def test_rebuild_with_an_unknown_transistor_left_out_fails():
    record, arrays = rescreen_case(0.0002)
    record["screen"]["A.B=1"]["rise"]["left_out"] = ["XP9"]
    with pytest.raises(cells.CellError, match="leaves out XP9 of A.B=1, which the cell does not hold"):
        cells.rescreen(record, "A.B=1", arrays, np.ones((4, 4)), "case")

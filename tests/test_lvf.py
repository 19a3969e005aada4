import importlib.util
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from jetty_sigma import cells, edge, kit, logic, lookup, lvf, spice

ROOT = Path(__file__).resolve().parent.parent
PYTHON = ROOT / ".venv" / "bin" / "python"
BUILT = ROOT / "build" / "cells"
CONFIGURATIONS = {"ci": ROOT / "signoff" / "sg13g2_sigma_ci.toml", "main": ROOT / "signoff" / "sg13g2_sigma.toml"}
POST = ".venv/bin/python benches/lvf_error.py build/cells"
LVF_CELLS = {"sg13g2_inv_1": "!A", "sg13g2_nand2_1": "!A|!B", "sg13g2_nor3_1": "(!A&!B&!C)"}
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# a made-up nand2_1 table file: every table is linear in slew and load, so that bilinear
# interpolation gives the hand value anywhere on it
SLEWS = (0.0186, 0.0966, 0.174)
LOADS = (0.001, 0.0234, 0.039)
NOMINAL = {"cell_rise": (0.021, 0.31, 4.2), "cell_fall": (0.017, 0.23, 3.1),
           "rise_transition": (0.024, 0.12, 7.9), "fall_transition": (0.019, 0.09, 5.3)}
SIGMA = {"cell_rise": (6.1e-4, 3e-3, 2.1e-2), "cell_fall": (4.3e-4, 2e-3, 1.3e-2),
         "rise_transition": (5.2e-4, 1e-3, 3.3e-2), "fall_transition": (3.9e-4, 1e-3, 2.2e-2)}
POINT = lvf.Point("lvf_sg13g2_nand2_1_B_A_1", "sg13g2_nand2_1", "B.A=1", 0.0411, 0.0093)

# per-copy values of the made-up run, in ps
COPY_VALUES = {"cell_rise": (30.0, 31.7, 28.9, 33.2), "cell_fall": (22.0, 21.1, 23.5, 22.4),
               "rise_transition": (41.0, 44.3, 39.8, 42.6), "fall_transition": (27.0, 26.2, 28.1, 29.0)}


def linear(coefficients, slew, load):
    constant, per_slew, per_load = coefficients
    return constant + per_slew * slew + per_load * load


def table_file(folder, cell="sg13g2_nand2_1", keys=("A.B=1", "B.A=1"), scale=1.0, shape=edge.RAMP):
    folder.mkdir(parents=True, exist_ok=True)
    states = []
    for key in keys:
        pin, *side = key.split(".")
        states.append({"key": key, "pin": pin, "side": [[item.split("=")[0], int(item.split("=")[1])] for item in side],
                       "sense": "negative_unate", "when": "", "sdf_cond": ""})
    meta = {"cell": cell, "function": "!A|!B", "inputs": ["A", "B"], "output": "Y",
            "ports": ["Y", "A", "B", "VDD", "VSS"], "states": states, "edge": "ramp",
            "shape": [list(point) for point in shape]}
    slews, loads = np.meshgrid(SLEWS, LOADS, indexing="ij")
    arrays = {"slew_index": np.array(SLEWS), "load_index": np.array(LOADS), "meta": np.array(json.dumps(meta))}
    for key in keys:
        for quantity in cells.QUANTITIES:
            arrays[f"{key}/{quantity}"] = linear(NOMINAL[quantity], slews, loads) * scale
            arrays[f"{key}/sigma_{quantity}"] = linear(SIGMA[quantity], slews, loads)
    np.savez(folder / f"{cell}.npz", **arrays)
    return folder


def ramp(time, middle, transition, rising):
    """A straight edge through vdd/2 at middle whose 20-80 % time is transition."""
    length = transition / (cells.SLEW_UPPER - cells.SLEW_LOWER)
    share = np.clip((time - middle) / length + 0.5, 0.0, 1.0)
    return kit.Corner.vdd * (share if rising else 1 - share)


def made_up_run(tmp_path, values=COPY_VALUES, edit=None):
    """A run folder as signoff leaves it: the deck and a wrdata file of straight output edges
    with the per-copy values given, in ps."""
    tables_folder = table_file(tmp_path / "cells")
    tables = lvf.CellTables.load(tables_folder, "sg13g2_nand2_1")
    copies = len(values["cell_rise"])
    text = lvf.deck_text(tables, POINT, copies)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(text)
    bench = lvf.parse_deck(text)
    pulse = lvf.read_pulse(bench.pulse, bench.vdd, tables.shape)
    time = np.linspace(0.0, bench.stop, 40001)
    times, levels = zip(*bench.pulse)
    source = np.interp(time, times, levels)
    middle = edge.crossing(tables.shape, cells.DELAY_SHARE) * pulse.slew / edge.span(tables.shape)
    rise_middle, fall_middle = pulse.rise_start + middle, pulse.fall_start + middle
    columns = [time, source]
    for copy in range(copies):
        falling = ramp(time, rise_middle + values["cell_fall"][copy] * 1e-12, values["fall_transition"][copy] * 1e-12,
                       False)
        rising = ramp(time, fall_middle + values["cell_rise"][copy] * 1e-12,
                      values["rise_transition"][copy] * 1e-12, True)
        columns.append(falling + rising)
    names = ["time"] + bench.vectors
    rows = [" ".join(f"{value:.15e}" for value in row) for row in np.column_stack(columns)]
    body = " ".join(names) + "\n" + "\n".join(rows) + "\n"
    (folder / lvf.TABLE).write_text(edit(body) if edit else body)
    return folder, tables_folder


def post(folder, tables_folder, seed="7", vdd=None):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    if seed is not None:
        env["SIGNOFF_SEED"] = seed
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([str(PYTHON), "benches/lvf_error.py", str(tables_folder)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def printed(done, name):
    assert done.returncode == 0, done.stderr
    found = re.findall(rf"^{name} = (\S+)$", done.stdout, flags=re.M)
    assert len(found) == 1, done.stdout
    return float(found[0])


def failed(done, message):
    assert done.returncode != 0
    assert "lvf_error =" not in done.stdout
    assert message in done.stderr, done.stderr


# bilinear interpolation

X_INDEX = (1.0, 2.0, 4.0)
Y_INDEX = (10.0, 20.0, 50.0)
TABLE = ((1.0, 2.0, 4.0), (3.0, 7.0, 5.0), (6.0, 8.0, 13.0))


# Each value is (1 - a)(1 - b) y00 + a (1 - b) y10 + a b y11 + (1 - a) b y01 over the interval that
# OpenSTA picks, the first one below an index and the last one above it, so that the shares a
# and b run past 0 and 1 off the grid.
@pytest.mark.parametrize("x, y, expected", [
    (2.0, 20.0, 7.0),
    (4.0, 50.0, 13.0),
    (1.5, 15.0, 3.25),     # a = b = 0.5: (1 + 3 + 7 + 2) / 4
    (3.0, 35.0, 8.25),     # a = b = 0.5: (7 + 8 + 13 + 5) / 4
    (0.5, 5.0, 0.25),      # a = b = -0.5: 2.25 * 1 - 0.75 * 3 + 0.25 * 7 - 0.75 * 2
    (5.0, 65.0, 21.25),    # a = b = 1.5: 0.25 * 7 - 0.75 * 8 + 2.25 * 13 - 0.75 * 5
    (0.5, 65.0, 5.5),      # a = -0.5, b = 1.5: -0.75 * 2 + 0.25 * 7 - 0.75 * 5 + 2.25 * 4
    (5.0, 5.0, 7.0),       # a = 1.5, b = -0.5: -0.75 * 3 + 2.25 * 6 - 0.75 * 8 + 0.25 * 7
], ids=["grid point", "last grid point", "first intervals", "last intervals", "below both", "above both",
        "below and above", "above and below"])
def test_bilinear_by_hand(x, y, expected):
    assert lookup.bilinear(X_INDEX, Y_INDEX, TABLE, x, y) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("x_index, y_index, table, point, message", [
    (X_INDEX, Y_INDEX, [row[:2] for row in TABLE], (1.5, 15.0), "shape"),
    (X_INDEX, Y_INDEX, TABLE[:2], (1.5, 15.0), "shape"),
    (X_INDEX, Y_INDEX, ((1.0, 2.0, 4.0), (3.0, math.nan, 5.0), (6.0, 8.0, 13.0)), (3.0, 35.0), "not finite"),
    ((1.0, 4.0, 2.0), Y_INDEX, TABLE, (1.5, 15.0), "first index"),
    (X_INDEX, (10.0, 20.0, 20.0), TABLE, (1.5, 15.0), "second index"),
    (X_INDEX, (10.0, math.nan, 50.0), TABLE, (1.5, 15.0), "second index"),
    ((1.0,), (10.0,), ((1.0,),), (1.0, 10.0), "first index"),
    (X_INDEX, Y_INDEX, TABLE, (math.nan, 15.0), "not finite"),
], ids=["short rows", "short columns", "nan", "falling index", "repeated index", "nan index", "one point",
        "nan point"])
def test_bilinear_refuses_a_garbled_table(x_index, y_index, table, point, message):
    with pytest.raises(lookup.TableError, match=message):
        lookup.bilinear(x_index, y_index, table, *point)


# decks

def test_deck_places_the_copies_in_the_state(tmp_path):
    tables = lvf.CellTables.load(table_file(tmp_path), "sg13g2_nand2_1")
    text = lvf.deck_text(tables, POINT, 3)
    assert text.splitlines()[0] == "* sg13g2_nand2_1 B.A=1, slew 0.0411 ns, load 0.0093 pF, 3 copies"
    assert "* cell sg13g2_nand2_1, state B.A=1, slew_ns 0.0411, load_pf 0.0093" in text
    assert "benches/make_lvf_benches.py" in text.splitlines()[1]
    assert re.findall(r"^x\d+ .*$", text, flags=re.M) == [f"x{copy} y_{copy} vdd in vdd vss sg13g2_nand2_1"
                                                          for copy in range(3)]
    assert re.findall(r"^c\d+ .*$", text, flags=re.M) == [f"c{copy} y_{copy} 0 9.300000e-15" for copy in range(3)]
    assert "wrdata lvf.txt v(in) v(y_0) v(y_1) v(y_2)\n" in text
    assert "set wr_singlescale\nset wr_vecnames\n" in text

    bench = lvf.parse_deck(text)
    assert (bench.cell, bench.load, bench.copies) == ("sg13g2_nand2_1", 9.3e-15, ["x0", "x1", "x2"])
    assert lvf.bench_state(bench, tables).key == "B.A=1"
    assert lvf.read_pulse(bench.pulse, bench.vdd, tables.shape).slew == pytest.approx(0.0411e-9, rel=1e-6)


def test_window_follows_the_step_rule_rounded(tmp_path):
    tables = lvf.CellTables.load(table_file(tmp_path), "sg13g2_nand2_1")
    state = tables.state("B.A=1")
    probe = {quantity: linear(NOMINAL[quantity], POINT.slew_ns, POINT.load_pf) * 1e-9 for quantity in cells.QUANTITIES}
    rule = cells.timing(state, POINT.slew_ns, probe, edge.RAMP)
    found = lvf.window(tables, state, POINT.slew_ns, POINT.load_pf)
    assert rule.maximum * 0.9 < found.maximum <= rule.maximum
    assert rule.first <= found.first < rule.first * 1.1
    assert rule.second <= found.second < rule.second * 1.1
    assert found.start == pytest.approx(cells.LEAD_STEPS * found.maximum, rel=1e-12)
    for value in (found.maximum, found.first, found.second):
        assert float(f"{value:.1e}") == value

    # the stop lies a third of a step off ngspice's grid after the end of the falling input edge
    assert found.length == rule.length > 0
    steps = (found.stop - (found.start + found.first + found.length)) / found.maximum
    assert steps - math.floor(steps) == pytest.approx(1 / 3, abs=1e-6)


@pytest.mark.parametrize("value, up, expected", [
    (3.7149e-13, False, 3.7e-13), (3.7149e-13, True, 3.8e-13), (3.7e-13, False, 3.7e-13), (3.7e-13, True, 3.7e-13),
    (9.96e-10, True, 1.0e-9), (1.04e-9, False, 1.0e-9)])
def test_rounding_to_two_digits(value, up, expected):
    assert lvf._round(value, up) == pytest.approx(expected, rel=1e-12)


def test_deck_text_ignores_the_last_digits_of_a_rebuild(tmp_path):
    first = lvf.CellTables.load(table_file(tmp_path / "a"), "sg13g2_nand2_1")
    second = lvf.CellTables.load(table_file(tmp_path / "b", scale=1 + 1e-7), "sg13g2_nand2_1")
    assert lvf.deck_text(first, POINT, 2) == lvf.deck_text(second, POINT, 2)


@pytest.mark.parametrize("slew, load, message", [
    (0.0966, 0.0093, "slew 0.0966"),
    (0.0576, 0.0093, "slew 0.0576"),
    (0.0411, 0.0122, "load 0.0122"),
    (0.0411, 0.0005, "outside"),
    (2.6, 0.0093, "outside"),
], ids=["index value", "slew midpoint", "load midpoint", "below the loads", "past the slews"])
def test_seen_points_are_refused(slew, load, message):
    point = lvf.Point("lvf_sg13g2_nand2_1_B_A_1", "sg13g2_nand2_1", "B.A=1", slew, load)
    with pytest.raises(lvf.LvfError, match=message):
        lvf.unseen(point, cells.SLEW_INDEX, KIT_LOADS)
    lvf.unseen(POINT, cells.SLEW_INDEX, KIT_LOADS)


@pytest.mark.parametrize("text, message", [
    ("bench,cell,state,slew\n", "header"),
    ("bench,cell,state,slew_ns,load_pf\nlvf_sg13g2_inv_1_A,sg13g2_inv_1,A,0.04x,0.01\n", "not a number"),
    ("bench,cell,state,slew_ns,load_pf\nlvf_sg13g2_inv_1_A,sg13g2_inv_1,A,-0.04,0.01\n", "not a positive"),
    ("bench,cell,state,slew_ns,load_pf\nlvf_inv_A,sg13g2_inv_1,A,0.04,0.01\n", "must be named"),
    ("bench,cell,state,slew_ns,load_pf\nlvf_sg13g2_inv_1_A,sg13g2_inv_1,A,0.04,0.01\n"
     "lvf_sg13g2_inv_1_A,sg13g2_inv_1,A,0.05,0.01\n", "listed twice"),
    ("bench,cell,state,slew_ns,load_pf\nlvf_sg13g2_inv_1_A,sg13g2_inv_1,A,0.04\n", "columns"),
    ("bench,cell,state,slew_ns,load_pf\n", "no points"),
], ids=["header", "number", "negative", "name", "twice", "short row", "empty"])
def test_garbled_point_list_fails(tmp_path, text, message):
    path = tmp_path / "points.csv"
    path.write_text(text)
    with pytest.raises(lvf.LvfError, match=message):
        lvf.read_points(path)


# measuring and judging

def test_post_script_prints_sigma_and_the_worst_error(tmp_path):
    folder, tables_folder = made_up_run(tmp_path)
    done = post(folder, tables_folder)
    assert printed(done, "sample_seed") == 7
    assert printed(done, "copies") == 4
    errors = {}
    for quantity in cells.QUANTITIES:
        sigma = statistics.stdev(COPY_VALUES[quantity])
        model = linear(SIGMA[quantity], POINT.slew_ns, POINT.load_pf) * 1e3
        assert printed(done, f"sigma_mc_ps_{quantity}") == pytest.approx(sigma, rel=1e-4)
        assert printed(done, f"sigma_mc_uncertainty_ps_{quantity}") == pytest.approx(sigma / math.sqrt(8), rel=1e-2)
        assert printed(done, f"sigma_model_ps_{quantity}") == pytest.approx(model, rel=1e-4)
        errors[quantity] = (model - sigma) / max(0.1 * sigma, 0.5)
    worst = max(errors, key=lambda quantity: abs(errors[quantity]))
    assert printed(done, "lvf_error") == pytest.approx(abs(errors[worst]), abs=2e-4)
    assert done.stdout.rstrip().splitlines()[-1].startswith("lvf_error = ")
    assert worst in done.stderr


def spread(sigma, count=4):
    pattern = np.array([-1.0, 1.0] * (count // 2))
    return 1e-9 + pattern * sigma / np.std(pattern, ddof=1)


@pytest.mark.parametrize("sigma, model, expected", [
    (10e-12, 10e-12 * (1 + 0.1 * 1.001), 1.001),
    (10e-12, 10e-12 * (1 + 0.1 * 0.999), 0.999),
    (10e-12, 10e-12 * (1 - 0.1 * 1.001), -1.001),
    (2e-12, 2e-12 + 0.5e-12 * 1.001, 1.001),
    (2e-12, 2e-12 - 0.5e-12 * 0.999, -0.999),
], ids=["just past", "just inside", "just past below", "past the floor", "inside the floor"])
def test_limit_edges(sigma, model, expected):
    measured = {quantity: spread(sigma) for quantity in cells.QUANTITIES}
    models = {quantity: sigma for quantity in cells.QUANTITIES}
    models["rise_transition"] = model
    judgement = lvf.judge(measured, models)
    assert judgement.error == pytest.approx(expected, abs=1e-9)
    assert judgement.quantity == "rise_transition"
    assert lvf.report_lines(lvf.Run(1, None, None, None, None, None, measured, judgement))[-1] == \
        f"lvf_error = {abs(expected):.4f}"


@pytest.mark.parametrize("first, last, worst", [(0.6, -0.9, "fall_transition"), (-0.9, 0.6, "cell_rise")])
def test_worst_is_the_largest_magnitude_in_either_order(first, last, worst):
    sigma = 10e-12
    measured = {quantity: spread(sigma) for quantity in cells.QUANTITIES}
    models = {quantity: sigma * (1 + 0.1 * share) for quantity, share in
              zip(cells.QUANTITIES, (first, 0.3, -0.2, last))}
    judgement = lvf.judge(measured, models)
    assert judgement.quantity == worst
    assert judgement.error == pytest.approx(min(first, last), abs=1e-9)


def test_copies_without_mismatch_fail():
    measured = {quantity: np.full(4, 1e-9) for quantity in cells.QUANTITIES}
    with pytest.raises(lvf.LvfError, match="drew no mismatch"):
        lvf.judge(measured, {quantity: 1e-12 for quantity in cells.QUANTITIES})


def test_post_script_fails_without_the_wrdata_file(tmp_path):
    folder, tables_folder = made_up_run(tmp_path)
    (folder / lvf.TABLE).unlink()
    failed(post(folder, tables_folder), "ngspice wrote no lvf.txt")


def garble_row(body, row=100, column=3, word="1.2.3"):
    lines = body.splitlines()
    words = lines[row].split()
    words[column] = word
    lines[row] = " ".join(words)
    return "\n".join(lines) + "\n"


def test_post_script_fails_on_a_garbled_wrdata_line(tmp_path):
    folder, tables_folder = made_up_run(tmp_path, edit=garble_row)
    failed(post(folder, tables_folder), "line 101 is not numeric")


def test_post_script_fails_on_a_garbled_deck_line(tmp_path):
    folder, tables_folder = made_up_run(tmp_path)
    text = (folder / "run.sp").read_text()
    (folder / "run.sp").write_text(text.replace("c2 y_2 0 9.300000e-15", "c2 y_2 0 9.3f"))
    failed(post(folder, tables_folder), "unparsed load line 'c2 y_2 0 9.3f'")


def test_post_script_fails_on_a_copy_that_never_crosses(tmp_path):
    def stuck(body):
        lines = body.splitlines()
        column = lines[0].split().index("v(y_2)")
        for number in range(1, len(lines)):
            lines[number] = garble_row(lines[number] + "\n", 0, column, "1.2").rstrip("\n")
        return "\n".join(lines) + "\n"
    folder, tables_folder = made_up_run(tmp_path, edit=stuck)
    failed(post(folder, tables_folder), "x2 never falls through 50 % on its fall")


def test_post_script_fails_on_a_copy_that_does_not_settle(tmp_path):
    def sagging(body):
        lines = body.splitlines()
        column = lines[0].split().index("v(y_1)")
        for number in range(len(lines) - 5, len(lines)):
            lines[number] = garble_row(lines[number] + "\n", 0, column, "1.08").rstrip("\n")
        return "\n".join(lines) + "\n"
    folder, tables_folder = made_up_run(tmp_path, edit=sagging)
    failed(post(folder, tables_folder), "x1 has not settled at the end of the window: 1.08 V")


def test_post_script_fails_on_a_state_missing_from_the_tables(tmp_path):
    folder, _ = made_up_run(tmp_path)
    other = table_file(tmp_path / "other", keys=("A.B=1",))
    failed(post(folder, other), "sg13g2_nand2_1 has no arc state B.A=1 (its states are A.B=1)")


def test_post_script_fails_on_tables_of_another_input_edge(tmp_path):
    folder, _ = made_up_run(tmp_path)
    other = table_file(tmp_path / "other", shape=((0.0, 0.0), (1.0, 0.5), (3.0, 1.0)))
    failed(post(folder, other), "not the edge of the cell step's tables")


def test_post_script_fails_without_a_seed_or_at_another_supply(tmp_path):
    folder, tables_folder = made_up_run(tmp_path)
    for seed in (None, "", "x1"):
        failed(post(folder, tables_folder, seed=seed), "SIGNOFF_SEED is not set")
    failed(post(folder, tables_folder, vdd="1.08"), "the corner's VDD is 1.08 V")
    assert printed(post(folder, tables_folder, vdd="1.2"), "copies") == 4


# committed benches and rows

def configuration(name):
    with open(CONFIGURATIONS[name], "rb") as handle:
        return tomllib.load(handle)


def lvf_rows(name):
    return [row for row in configuration(name).get("spec", []) if row["name"].startswith("lvf_")]


def arc_states(cell):
    ports = logic.ports(cell, kit.stdcell_spice().read_text())
    table = [logic.evaluate(LVF_CELLS[cell], logic.vector(ports.inputs, index))
             for index in range(2 ** len(ports.inputs))]
    return [state.key for state in logic.Function(ports.inputs, table).states()]


def test_point_list_is_off_the_grid():
    points = lvf.read_points(ROOT / "benches" / "lvf_points.csv")
    for point in points:
        assert point.cell in LVF_CELLS
        assert cells.load_index(point.cell) == KIT_LOADS
        lvf.unseen(point, cells.SLEW_INDEX, KIT_LOADS)


@pytest.mark.parametrize("name", ["ci", "main"])
def test_rows_cover_both_end_intervals_of_both_axes(name):
    points = {point.bench: point for point in lvf.read_points(ROOT / "benches" / "lvf_points.csv")}
    data = configuration(name)
    benches = {bench["name"]: bench for bench in data["bench"]}
    chosen = []
    for row in lvf_rows(name):
        bench = row["figure"].split(".")[0]
        assert row["name"] == bench
        assert (row["figure"], row["max"], row["samples"], row["statistic"]) == (f"{bench}.lvf_error", 1, 2, "mean")
        assert "min" not in row and row["unit"] and row["about"]
        assert benches[bench] == {"name": bench, "deck": f"benches/{bench}.sp", "post": POST}
        chosen.append(points[bench])
    slews = [point.slew_ns for point in chosen]
    loads = [point.load_pf for point in chosen]
    assert any(value < cells.SLEW_INDEX[1] for value in slews) and any(value > cells.SLEW_INDEX[-2] for value in slews)
    assert any(value < KIT_LOADS[1] for value in loads) and any(value > KIT_LOADS[-2] for value in loads)

    states = [(point.cell, point.state) for point in chosen]
    assert len(set(states)) == len(states)
    if name == "main":
        assert sorted(states) == sorted((cell, key) for cell in LVF_CELLS for key in arc_states(cell))
    else:
        assert sorted(cell for cell, _ in states) == sorted(LVF_CELLS)
        assert ("sg13g2_inv_1", "A") in states


def test_configurations_keep_their_other_parts():
    for name in CONFIGURATIONS:
        data = configuration(name)
        assert data["include"] == f"signoff/{CONFIGURATIONS[name].stem}.limits.toml"
        assert data["models"]["no_liberty"]
        names = {row["name"] for row in data["spec"]}
        assert {"table_nmos", "table_pmos", "offset_nmos", "offset_pmos"} <= names


def test_configurations_declare_the_chosen_edge():
    expected = edge.waveform()
    for name in CONFIGURATIONS:
        assert configuration(name)["models"]["waveform"] == expected


def makefile_variable(name):
    found = [line.split(":=", 1)[1].strip() for line in (ROOT / "Makefile").read_text().splitlines()
             if line.startswith(f"{name} :=")]
    assert len(found) == 1, f"the Makefile sets {name} {len(found)} times"
    return found[0]


def ci_cells_command():
    """The cell step as make check runs it, which a fault's rebuild must repeat from the cache."""
    return (f".venv/bin/jetty-sigma cells --cells {makefile_variable('CELLS')} --states "
            f"{makefile_variable('CI_STATES')} --out build/cells")


def test_ci_states_are_those_of_the_ci_rows():
    states = set(makefile_variable("CI_STATES").split())
    judged = set()
    for point in lvf.read_points(ROOT / "benches" / "lvf_points.csv"):
        if point.bench in ci_benches():
            judged.add(f"{point.cell}:{point.state}")
    assert judged == states
    assert {state.split(":")[0] for state in states} == set(makefile_variable("CELLS").split())


def test_mismatch_faults_name_an_lvf_row_of_the_ci_configuration():
    data = configuration("ci")
    rows = {row["name"] for row in lvf_rows("ci")}
    faults = {Path(fault["patch"]).stem: fault for fault in data.get("fault", []) if "patch" in fault}
    for name in ("threshold_constants_swapped", "pair_to_device_root2_dropped"):
        fault = faults[name]
        assert fault["build"] == (f".venv/bin/jetty-sigma cells --cells {makefile_variable('CELLS')} "
                                  "--sensitivities-from build/cells --out build/cells")
        assert fault["fails"].startswith("spec:") and fault["fails"][len("spec:"):] in rows
        patch = ROOT / fault["patch"]
        assert "deliberate test bug" in "".join(patch.read_text().splitlines(True)[:3])

        # a dry run changes nothing in the tree
        done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr


def generator():
    path = ROOT / "benches" / "make_lvf_benches.py"
    spec = importlib.util.spec_from_file_location("make_lvf_benches", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_benches_are_those_of_the_point_list():
    points = lvf.read_points(ROOT / "benches" / "lvf_points.csv")
    committed = sorted(path.name for path in (ROOT / "benches").glob("lvf_*.sp"))
    assert committed == sorted(f"{point.bench}.sp" for point in points)


def test_generator_writes_beside_itself(tmp_path, monkeypatch):
    module = generator()

    # HERE is moved so that the committed decks are never rewritten
    monkeypatch.setattr(module, "HERE", tmp_path)
    cells_folder = table_file(tmp_path / "cells")
    monkeypatch.setattr(module, "POINTS", tmp_path / "points.csv")
    (tmp_path / "points.csv").write_text("bench,cell,state,slew_ns,load_pf\n"
                                         f"{POINT.bench},{POINT.cell},{POINT.state},{POINT.slew_ns},{POINT.load_pf}\n")
    monkeypatch.setattr(module.edge, "CHOSEN", edge.RAMP)
    assert module.main([str(cells_folder)]) == 0
    tables = lvf.CellTables.load(cells_folder, POINT.cell)
    assert (tmp_path / f"{POINT.bench}.sp").read_text() == lvf.deck_text(tables, POINT)


def test_generator_refuses_tables_of_another_edge(tmp_path, monkeypatch):
    module = generator()
    monkeypatch.setattr(module.edge, "CHOSEN", ((0.0, 0.0), (1.0, 0.5), (3.0, 1.0)))
    with pytest.raises(lvf.LvfError, match="another input edge"):
        module.bench_text(POINT, table_file(tmp_path / "cells"))


@pytest.fixture(scope="module")
def built_cells():
    # the cell step runs before the tests; a missing table file is a failure
    missing = [cell for cell in LVF_CELLS if not (BUILT / f"{cell}.npz").is_file()]
    if missing:
        pytest.fail(f"no cell tables for {', '.join(missing)} in {BUILT}: run 'jetty-sigma cells --cells "
                    f"{' '.join(LVF_CELLS)} --out build/cells' first")
    return BUILT


def ci_benches():
    return {row["figure"].split(".")[0] for row in lvf_rows("ci")}


def ci_points():
    return [point for point in lvf.read_points(ROOT / "benches" / "lvf_points.csv") if point.bench in ci_benches()]


# CI characterises only the states of its own rows, so the benches of the other rows are compared by
# make lib, which runs make_lvf_benches.py --check on the whole build
@pytest.mark.built
@pytest.mark.parametrize("point", ci_points(), ids=lambda point: point.bench)
def test_bench_equals_the_generator(built_cells, point):
    committed = (ROOT / "benches" / f"{point.bench}.sp").read_text()
    assert generator().bench_text(point, built_cells) == committed


@pytest.mark.built
def test_generator_check_refuses_a_stale_bench(built_cells, tmp_path, monkeypatch):
    folder = tmp_path / "benches"
    folder.mkdir()
    points = ci_points()[:1]
    (folder / "lvf_points.csv").write_text("bench,cell,state,slew_ns,load_pf\n" + "".join(
        f"{point.bench},{point.cell},{point.state},{point.slew_ns:g},{point.load_pf:g}\n" for point in points))
    (folder / f"{points[0].bench}.sp").write_text("* a bench of another build\n")
    module = generator()
    monkeypatch.setattr(module, "HERE", folder)
    monkeypatch.setattr(module, "POINTS", folder / "lvf_points.csv")
    with pytest.raises(lvf.LvfError, match="differ from what the tables"):
        module.main(["--check", str(built_cells)])


SECOND_COPIES = 20
SECOND_SEED = 4242


@pytest.mark.spice
@pytest.mark.built
def test_sigma_equals_that_of_ngspice_measures(built_cells, tmp_path):
    """Twenty mismatched copies of the committed inv_1 bench, measured once by the post
    script's code and once by ngspice meas lines, copy by copy."""
    text = (ROOT / "benches" / "lvf_sg13g2_inv_1_A.sp").read_text()
    full = lvf.parse_deck(text)
    tables = lvf.CellTables.load(built_cells, full.cell)
    state = lvf.bench_state(full, tables)
    pulse = lvf.read_pulse(full.pulse, full.vdd, tables.shape)

    # keep the first copies, add the models, the cell netlist, a seed and the meas lines
    kept = []
    for line in text.splitlines():
        match = re.match(r"^[xc](\d+) ", line)
        if match and int(match.group(1)) >= SECOND_COPIES:
            continue
        if line.startswith("wrdata"):
            line = "wrdata lvf.txt v(in) " + " ".join(f"v(y_{copy})" for copy in range(SECOND_COPIES))
        kept.append(line)
    window = cells.Timing(pulse.rise_start, pulse.fall_start - pulse.rise_start, full.stop - pulse.fall_start, 0)
    measures = [line for copy in range(SECOND_COPIES) for line in cells._measures(copy, state, window, full.vdd)]
    header = [f".lib {kit.mos_lib()} {kit.Corner.mismatch_section}", f".include {kit.stdcell_spice()}",
              f".option seed={SECOND_SEED}", f".temp {kit.Corner.temp:g}"]
    deck = "\n".join(kept[:1] + header + kept[1:]).replace(".endc", "\n".join(measures) + "\n.endc") + "\n"
    names = tuple(name for copy in range(SECOND_COPIES) for name in cells.measure_names(copy))
    result = spice.Runner(tmp_path / "build", workers=1, cache=False).run(
        [spice.Deck("lvf_second", deck, values=names, tables=(lvf.TABLE,))])[0]

    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    shutil.copyfile(Path(result.folder) / lvf.TABLE, folder / lvf.TABLE)
    bench = lvf.parse_deck(deck)
    found = lvf.measure(spice.parse_table(folder / lvf.TABLE, "second"), bench, state, pulse, bench.vdd)
    for quantity in cells.QUANTITIES:
        short = cells.SHORT[quantity]
        reference = np.array([result.values[f"{short}_{copy}"] for copy in range(SECOND_COPIES)])
        assert np.max(np.abs(found[quantity] - reference)) < 1e-15, quantity
        assert np.std(found[quantity], ddof=1) == pytest.approx(np.std(reference, ddof=1), rel=1e-3)
    assert np.std(found["cell_rise"], ddof=1) > 0

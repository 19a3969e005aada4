import functools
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

from jetty_sigma import cells, edge, kit, logic, lookup, lvf, pending, spice

ROOT = Path(__file__).resolve().parent.parent
PYTHON = ROOT / ".venv" / "bin" / "python"
BUILT = ROOT / "build" / "cells"
POINTS = ROOT / "benches" / "lvf_points.csv"
CASES = ROOT / "tests" / "cases" / "lvf"
POINT_LISTS = CASES / "points"
CONFIGURATIONS = {"ci": ROOT / "signoff" / "sg13g2_sigma_ci.toml", "main": ROOT / "signoff" / "sg13g2_sigma.toml"}
REPORT = ROOT / "reports" / "lvf_rows.md"
POST = ".venv/bin/python benches/lvf_error.py build/cells"
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# the cell whose rise and fall sigma the writer fault swaps on one arc


def makefile_variable(name):
    found = [line.split(":=", 1)[1].strip() for line in (ROOT / "Makefile").read_text().splitlines()
             if line.startswith(f"{name} :=")]
    assert len(found) == 1, f"the Makefile sets {name} {len(found)} times"
    return found[0]


# The cells of the lvf rows are those that make lib builds, so that a point of a cell the step
# leaves out fails, and a built cell without rows fails too. make check builds the CI cells.
LVF_CELLS = tuple(makefile_variable("CELLS").split())
CI_CELLS = tuple(makefile_variable("CI_CELLS").split())

# the CI list of the architecture's sign-off section
CI_LIST = ("sg13g2_mux2_2", "sg13g2_nor3_1", "sg13g2_buf_8", "sg13g2_inv_1", "sg13g2_nand2_1")
PENDING = ROOT / "signoff" / "pending"


def pending_keys():
    # the project's own reader, which fails on a garbled row
    rows = pending.check(PENDING, pending.default_configurations(str(ROOT / "signoff")))
    return {row.key for row in rows}


# a made-up nand2_1 table file: every table is linear in slew and load, so that bilinear
# interpolation gives the hand value anywhere on it
SLEWS = (0.0186, 0.0966, 0.174)
LOADS = (0.001, 0.0234, 0.039)
NOMINAL = {"cell_rise": (0.021, 0.31, 4.2), "cell_fall": (0.017, 0.23, 3.1),
           "rise_transition": (0.024, 0.12, 7.9), "fall_transition": (0.019, 0.09, 5.3)}
SIGMA = {"cell_rise": (6.1e-4, 3e-3, 2.1e-2), "cell_fall": (4.3e-4, 2e-3, 1.3e-2),
         "rise_transition": (5.2e-4, 1e-3, 3.3e-2), "fall_transition": (3.9e-4, 1e-3, 2.2e-2)}
POINT = lvf.Point("lvf_sg13g2_nand2_1_B_A_1", "sg13g2_nand2_1", "B.A=1", 0.0411, 0.0093)

# per-copy values of the made-up run, in ps; B.A=1 is negative unate, so the copies on in_rise
# give cell_fall and fall_transition and those on in_fall cell_rise and rise_transition
COPY_VALUES = {"cell_rise": (30.0, 31.7, 28.9, 33.2), "cell_fall": (22.0, 21.1, 23.5, 22.4),
               "rise_transition": (41.0, 44.3, 39.8, 42.6), "fall_transition": (27.0, 26.2, 28.1, 29.0)}


def linear(coefficients, slew, load):
    constant, per_slew, per_load = coefficients
    return constant + per_slew * slew + per_load * load


def table_file(folder, cell="sg13g2_nand2_1", keys=("A.B=1", "B.A=1"), scale=1.0, shape=edge.RAMP, slews=SLEWS,
               loads=LOADS, nominal=NOMINAL, sensitivity=None, extra=None):
    """A made-up table file of the cell step. The sensitivity index of each state is the Liberty
    index unless sensitivity gives its slews and loads, and extra puts in arrays by name."""
    folder.mkdir(parents=True, exist_ok=True)
    sensitivity = (slews, loads) if sensitivity is None else sensitivity
    states = []
    for key in keys:
        pin, *side = key.split(".")
        states.append({"key": key, "pin": pin, "side": [[item.split("=")[0], int(item.split("=")[1])] for item in side],
                       "sense": "negative_unate", "when": "", "sdf_cond": ""})
    index = {"slews": list(slews), "loads": list(loads)}
    meta = {"cell": cell, "function": "!A|!B", "inputs": ["A", "B"], "output": "Y",
            "ports": ["Y", "A", "B", "VDD", "VSS"], "states": states, "edge": "ramp",
            "shape": [list(point) for point in shape], "liberty_index": {"rise": index, "fall": index},
            "sensitivity_index": {key: {input_edge: {"slews": list(sensitivity[0]), "loads": list(sensitivity[1])}
                                        for input_edge in cells.INPUT_EDGES} for key in keys}}
    grid_slews, grid_loads = np.meshgrid(slews, loads, indexing="ij")
    arrays = {"meta": np.array(json.dumps(meta))}
    for out_edge in cells.OUTPUT_EDGES:
        arrays[f"{out_edge}_slew_index"] = np.array(slews)
        arrays[f"{out_edge}_load_index"] = np.array(loads)
    for key in keys:
        for quantity in cells.QUANTITIES:
            arrays[f"{key}/{quantity}"] = linear(nominal[quantity], grid_slews, grid_loads) * scale
            arrays[f"{key}/sigma_{quantity}"] = linear(SIGMA[quantity], grid_slews, grid_loads)
        for input_edge in cells.INPUT_EDGES:
            arrays[f"{key}/sensitivity_{input_edge}_slew_index"] = np.array(sensitivity[0])
            arrays[f"{key}/sensitivity_{input_edge}_load_index"] = np.array(sensitivity[1])
    arrays.update(extra or {})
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
    state = tables.state(POINT.state)
    copies = len(values["cell_rise"])
    text = lvf.deck_text(tables, POINT, copies)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(text)
    bench = lvf.parse_deck(text)
    edges = lvf.read_edges(bench, tables.shape)
    time = np.linspace(0.0, bench.stop, 40001)
    columns = [time]
    for input_edge in cells.INPUT_EDGES:
        times, levels = zip(*bench.sources[input_edge])
        columns.append(np.interp(time, times, levels))
    middle = edges.start + edge.crossing(tables.shape, cells.DELAY_SHARE) * edges.slew / edge.span(tables.shape)
    for input_edge in cells.INPUT_EDGES:
        delay, transition = cells.edge_quantities(state, input_edge)
        rising = cells.output_edge(state, input_edge) == "rise"
        for copy in range(copies):
            columns.append(ramp(time, middle + values[delay][copy] * 1e-12, values[transition][copy] * 1e-12, rising))
    names = ["time"] + bench.vectors
    rows = [" ".join(f"{value:.15e}" for value in row) for row in np.column_stack(columns)]
    body = " ".join(names) + "\n" + "\n".join(rows) + "\n"
    (folder / lvf.TABLE).write_text(edit(body) if edit else body)
    return folder, tables_folder


def post(folder, tables_folder, seed="7", vdd="1.2"):
    """The post script as signoff runs it; a seed or supply of None is left unset."""
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="25")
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


# v = 1 + 2x + 3y + 5xy on X_INDEX and Y_INDEX, whose intervals are of unequal width:
#
#            y = 10   y = 20   y = 50
#   x = 1      83      163      403
#   x = 2     135      265      655
#   x = 4     239      469     1159
#
# Inside an interval pair v is bilinear, so the interpolation must give v itself. With a = 0.3 along
# x and b = 0.8 along y in the first intervals, x = 1.3 and y = 18:
#   0.7 * 0.2 * 83 + 0.3 * 0.2 * 135 + 0.3 * 0.8 * 265 + 0.7 * 0.8 * 163
#   = 11.62 + 8.1 + 63.6 + 91.28 = 174.6 = 1 + 2.6 + 54 + 117.
# With a = 0.8 and b = 0.3 in the last intervals, x = 3.6 and y = 29:
#   0.2 * 0.7 * 265 + 0.8 * 0.7 * 469 + 0.8 * 0.3 * 1159 + 0.2 * 0.3 * 655
#   = 37.1 + 262.64 + 278.16 + 39.3 = 617.2 = 1 + 7.2 + 87 + 522.
# Weights of y10 and y01 taken the other way round would give 160.6 and 710.2.
CROSS = tuple(tuple(1 + 2 * x + 3 * y + 5 * x * y for y in Y_INDEX) for x in X_INDEX)


@pytest.mark.parametrize("x, y, expected", [(1.3, 18.0, 174.6), (3.6, 29.0, 617.2)],
                         ids=["first intervals", "last intervals"])
def test_bilinear_with_a_cross_term_by_hand(tmp_path, x, y, expected):
    assert CROSS == ((83, 163, 403), (135, 265, 655), (239, 469, 1159))
    assert lookup.bilinear(X_INDEX, Y_INDEX, CROSS, x, y) == pytest.approx(expected, abs=1e-9)
    folder = table_file(tmp_path, slews=X_INDEX, loads=Y_INDEX, extra={"B.A=1/sigma_cell_rise": np.array(CROSS)})
    tables = lvf.CellTables.load(folder, "sg13g2_nand2_1")
    assert tables.at("B.A=1", "sigma_cell_rise", x, y) == pytest.approx(expected, abs=1e-9)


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

# At POINT the made-up tables give a rise transition of 0.024 + 0.12 * 0.0411 + 7.9 * 0.0093 =
# 0.102402 ns and a fall transition of 0.019 + 0.09 * 0.0411 + 5.3 * 0.0093 = 0.071989 ns. The
# maximum step is 0.071989 ns / 25 = 2.88 ps, rounded down to 2.8 ps, so both input edges start
# at 10 steps, 28 ps. The ramp of 0.0411 ns takes 0.0411 / 0.6 = 0.0685 ns and ends at 96.5 ps.
RISE_SOURCE = "vin_rise in_rise 0 pwl(0.000000e+00 0 2.800000e-11 0 9.650000e-11 1.2)"
FALL_SOURCE = "vin_fall in_fall 0 pwl(0.000000e+00 1.2 2.800000e-11 1.2 9.650000e-11 0)"


def test_deck_places_the_copies_in_the_state(tmp_path):
    tables = lvf.CellTables.load(table_file(tmp_path), "sg13g2_nand2_1")
    text = lvf.deck_text(tables, POINT, 3)
    assert text.splitlines()[0] == ("* sg13g2_nand2_1 B.A=1, slew 0.0411 ns, load 0.0093 pF, 3 copies on each input "
                                    "edge")
    assert "* cell sg13g2_nand2_1, state B.A=1, slew_ns 0.0411, load_pf 0.0093" in text
    assert "benches/make_lvf_benches.py" in text.splitlines()[1]
    assert re.findall(r"^x\d+ .*$", text, flags=re.M) == (
        [f"x{copy} y_{copy} vdd in_rise vdd vss sg13g2_nand2_1" for copy in range(3)]
        + [f"x{copy} y_{copy} vdd in_fall vdd vss sg13g2_nand2_1" for copy in range(3, 6)])
    assert re.findall(r"^c\d+ .*$", text, flags=re.M) == [f"c{copy} y_{copy} 0 9.300000e-15" for copy in range(6)]
    assert re.findall(r"^v.*$", text, flags=re.M) == ["vdd vdd 0 dc 1.2", "vss vss 0 dc 0", RISE_SOURCE, FALL_SOURCE]
    assert "wrdata lvf.txt v(in_rise) v(in_fall) v(y_0) v(y_1) v(y_2) v(y_3) v(y_4) v(y_5)\n" in text
    assert "set wr_singlescale\nset wr_vecnames\n" in text

    bench = lvf.parse_deck(text)
    assert (bench.cell, bench.load, bench.sets) == ("sg13g2_nand2_1", 9.3e-15, {"rise": [0, 1, 2], "fall": [3, 4, 5]})
    assert lvf.bench_state(bench, tables).key == "B.A=1"
    edges = lvf.read_edges(bench, tables.shape)
    assert edges.start == pytest.approx(28e-12, rel=1e-12)
    assert edges.end == pytest.approx(96.5e-12, rel=1e-12)
    assert edges.slew == pytest.approx(0.0411e-9, rel=1e-6)


# Constant tables of B.A=1, in ns, with the rise or the fall the slower output edge. B.A=1 is
# negative unate, so in_rise gives the fall and in_fall the rise. With the rise slower:
#   maximum step  min(0.083, 0.0437) / 25 = 1.748 ps, rounded down to 1.7 ps
#   settle        the ramp of 0.06 / 0.6 = 0.1 ns has its 50 % point at 0.05 ns, so
#                 0.05 + 2 * (0.051 + 0.083) = 0.05 + 0.268 = 0.318 ns, rounded up to 0.32 ns
#   start         10 * 1.7 ps = 17 ps; the input edges end at 17 + 100 = 117 ps
#   stop          117 ps + (ceil((320 - 100) / 1.7) + 1/3) * 1.7 ps = 117 + 130.333 * 1.7 = 338.5667 ps
# The fall slower is the same tables with rise and fall exchanged, so it gives the same window.
RISE_SLOWER = {"cell_rise": (0.051, 0, 0), "rise_transition": (0.083, 0, 0), "cell_fall": (0.032, 0, 0),
               "fall_transition": (0.0437, 0, 0)}
FALL_SLOWER = {"cell_rise": (0.032, 0, 0), "rise_transition": (0.0437, 0, 0), "cell_fall": (0.051, 0, 0),
               "fall_transition": (0.083, 0, 0)}


@pytest.mark.parametrize("nominal", [RISE_SLOWER, FALL_SLOWER], ids=["rise slower", "fall slower"])
def test_window_follows_the_step_rule_rounded(tmp_path, nominal):
    tables = lvf.CellTables.load(table_file(tmp_path, nominal=nominal), "sg13g2_nand2_1")
    state = tables.state("B.A=1")
    point = lvf.Point(POINT.bench, POINT.cell, POINT.state, 0.06, POINT.load_pf)
    found = lvf.window(tables, state, point.slew_ns, point.load_pf)
    assert found.maximum == pytest.approx(1.7e-12, rel=1e-12)
    assert found.settle == pytest.approx(0.32e-9, rel=1e-12)
    assert found.start == pytest.approx(17e-12, rel=1e-12)
    assert found.length == pytest.approx(0.1e-9, rel=1e-12)
    assert found.stop == pytest.approx(338.5667e-12, rel=1e-6)
    for value in (found.maximum, found.settle):
        assert float(f"{value:.1e}") == value

    # the rule of the cell step itself, unrounded, over both input edges
    probe = {quantity: nominal[quantity][0] * 1e-9 for quantity in cells.QUANTITIES}
    rule = cells.timing(state, point.slew_ns, probe, edge.RAMP, cells.INPUT_EDGES, lvf.BENCH_SETTLE)
    assert rule.maximum == pytest.approx(1.748e-12, rel=1e-12)
    assert rule.settle == pytest.approx(0.318e-9, rel=1e-12)

    # the stop lies a third of a step off ngspice's grid after the end of the input edges
    steps = (found.stop - (found.start + found.length)) / found.maximum
    assert steps - math.floor(steps) == pytest.approx(1 / 3, abs=1e-6)
    assert "tran 1.70e-12 3.385667e-10 0 1.70e-12\n" in lvf.deck_text(tables, point, 2)


@pytest.mark.parametrize("value, up, expected", [
    (3.7149e-13, False, 3.7e-13), (3.7149e-13, True, 3.8e-13), (3.7e-13, False, 3.7e-13), (3.7e-13, True, 3.7e-13),
    (9.96e-10, True, 1.0e-9), (1.04e-9, False, 1.0e-9)])
def test_rounding_to_two_digits(value, up, expected):
    assert lvf._round(value, up) == pytest.approx(expected, rel=1e-12)


def test_deck_text_ignores_the_last_digits_of_a_rebuild(tmp_path):
    first = lvf.CellTables.load(table_file(tmp_path / "a"), "sg13g2_nand2_1")
    second = lvf.CellTables.load(table_file(tmp_path / "b", scale=1 + 1e-7), "sg13g2_nand2_1")
    assert lvf.deck_text(first, POINT, 2) == lvf.deck_text(second, POINT, 2)


def read_bench(text, tables):
    bench = lvf.parse_deck(text)
    lvf.bench_state(bench, tables)
    return lvf.read_edges(bench, tables.shape)


def drop_line(start):
    return lambda text: "".join(line for line in text.splitlines(True) if not line.startswith(start))


def exchange_sets(text):
    other = {"in_rise": "in_fall", "in_fall": "in_rise"}
    return re.sub(r"^(x\d+ .*)\b(in_rise|in_fall)\b", lambda match: match.group(1) + other[match.group(2)], text,
                  flags=re.M)


def replace(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)
    return edit


# edits of the deck of POINT with 3 copies on each input edge
# POINT's ramp of 0.0411 ns runs from 28 ps to 96.5 ps with its 50 % point at 62.25 ps
@pytest.mark.parametrize("stop, message", [(62.2e-12, "before the input edges pass their 50 % point at 6.225000e-11 s"),
                                           (62.3e-12, None), (90e-12, None)],
                         ids=["before the 50 % point", "just after it", "before the edge ends"])
def test_window_must_pass_the_input_middle_and_may_end_before_the_edge(tmp_path, stop, message):
    tables = lvf.CellTables.load(table_file(tmp_path), "sg13g2_nand2_1")
    text = re.sub(r"^tran (\S+) \S+ 0 (\S+)$", rf"tran \1 {stop:.6e} 0 \2", lvf.deck_text(tables, POINT, 3),
                  flags=re.M)
    bench = lvf.parse_deck(text)
    if message is None:
        assert lvf.read_edges(bench, tables.shape).end == pytest.approx(96.5e-12, rel=1e-9)
    else:
        with pytest.raises(lvf.LvfError, match=re.escape(message)):
            lvf.read_edges(bench, tables.shape)


@pytest.mark.parametrize("edit, message", [
    (drop_line("vin_fall"), "no input source vin_fall"),
    (replace("vin_fall in_fall 0", "vin_fall in_rise 0"), "the source vin_fall must drive in_fall, not in_rise"),
    (replace(RISE_SOURCE, RISE_SOURCE + "\n" + RISE_SOURCE), "second input source"),
    (replace("pwl(0.000000e+00 0 2.8", "pwl(0.000000e+00 1.2 2.8"), "vin_rise must start at 0 V, not at 1.2 V"),
    (replace("pwl(0.000000e+00 1.2 2.8", "pwl(0.000000e+00 0 2.8"), "vin_fall must start at vdd, not at 0 V"),
    (replace("pwl(0.000000e+00 0 2.800000e-11 0 9.65", "pwl(0.000000e+00 0 6.85"),
     "vin_rise must hold its starting level from 0 s"),
    (replace("9.650000e-11 1.2)", "9.650000e-11 1.1)"), "vin_rise is not one rise from 0 V to vdd"),
    (replace("1.2 2.800000e-11 1.2 9.650000e-11 0)", "1.2 3.000000e-11 1.2 9.850000e-11 0)"), "must start together"),
    (replace("9.650000e-11 0)", "1.100000e-10 0)"), "another 20-80 % time than the rising one"),
    (replace("1.2 9.650000e-11 0)", "1.2 4.000000e-11 0.6 9.650000e-11 0)"),
     "the falling input edge is not the edge of the cell step's tables"),
    (replace("x1 y_1 vdd in_rise", "x1 y_1 vdd in_fall"), "2 copies switch on in_rise and 4 on in_fall"),
    (exchange_sets, "x0 to x2 must switch on in_rise and x3 to x5 on in_fall"),
    (lambda text: drop_line("x5")(drop_line("c5")(text)), "3 copies switch on in_rise and 2 on in_fall"),
    (replace("x4 y_4 vdd in_fall", "x4 y_4 vdd vdd"),
     "x4 must have one input on in_rise or on in_fall, and it has none"),
    (replace("x4 y_4 vdd in_fall", "x4 y_4 in_rise in_fall"), "and it has rise and fall"),
    (replace("x4 y_4 vdd in_fall", "x4 y_4 vss in_fall"), "the copies are not wired alike"),
    (replace("x4 y_4 vdd", "x4 y_3 vdd"), "x4 must have one pin on in_fall and one on y_4"),
    (replace("x5 y_5 vdd in_fall vdd vss sg13g2_nand2_1", "x5 y_5 vdd in_fall vdd vss sg13g2_nand2_2"),
     "more than one cell"),
    (lambda text: text.replace("x5 y_5", "x6 y_6").replace("c5 y_5", "c6 y_6"), "count from x0 without a gap"),
    (replace("c4 y_4 0 9.300000e-15", "c4 y_4 0 9.400000e-15"), "one load of one value"),
    (drop_line("c4"), "one load of one value"),
    (replace("vss vss 0 dc 0\n", "vss vss 0 dc 0\nr1 y_0 0 1k\n"), "'r1 y_0 0 1k' is no part of an LVF bench"),
    (drop_line("vss"), "the supplies must be vdd and vss at 0 V"),
    (drop_line("tran"), "no tran line"),
    (lambda text: re.sub(r"^tran .*$", "tran 2.8p 1n", text, flags=re.M), "unparsed or second tran line"),
    (replace("vss vss 0 dc 0\n", "vss vss 0 dc 0\n.ends\n"), "an .ends line closes no .subckt"),
    (replace("vss vss 0 dc 0\n", "vss vss 0 dc 0\n.subckt stray a b\n"), "a .subckt has no .ends"),
    (drop_line("wrdata"), "no wrdata line"),
    (replace(" v(in_fall)", ""), "wrdata must write v(in_rise), v(in_fall) and the output of every copy in order"),
], ids=["no fall source", "source on the other net", "second source", "rise from vdd", "fall from 0 V",
        "no DC lead", "short of the rail", "edges apart", "slower fall", "fall of another shape",
        "copy on the other set", "sets exchanged", "unequal sets", "copy on no source", "copy on both sources",
        "copy wired apart", "output of another copy", "another cell", "gap", "two loads", "missing load",
        "stray element", "no vss", "no tran", "garbled tran", "stray .ends", "open .subckt", "no wrdata",
        "wrdata without the fall input"])
def test_garbled_deck_fails(tmp_path, edit, message):
    tables = lvf.CellTables.load(table_file(tmp_path), "sg13g2_nand2_1")
    text = lvf.deck_text(tables, POINT, 3)
    read_bench(text, tables)
    with pytest.raises(lvf.LvfError, match=re.escape(message)):
        read_bench(edit(text), tables)


# signoff runs a deck under a title of its own, after the models, seed, temperature and vdd, with the
# cells included or written out, and without the deck's title, comments and .end
@pytest.mark.parametrize("cells_lines", [
    [".include cells.spice"],
    (CASES / "sg13g2_nand2_1_written_out.spice").read_text().splitlines(),
], ids=["included", "written out"])
def test_deck_as_signoff_runs_it_parses_alike(tmp_path, cells_lines):
    tables = lvf.CellTables.load(table_file(tmp_path), "sg13g2_nand2_1")
    text = lvf.deck_text(tables, POINT, 3)
    body = [line for line in text.splitlines()[1:] if line and not line.startswith("*") and line != ".end"]
    ran = "\n".join(["* run at tt", ".lib /pdk/cornerMOSlv.lib mos_tt_mismatch", ".option seed=7", ".temp 25",
                     ".param vdd=1.2"] + cells_lines + body + [".param vdd=1.2", ".end"]) + "\n"
    assert lvf.parse_deck(ran) == lvf.parse_deck(text)


# The kit's index on both axes, with 0.0576 added to the sensitivity slews so that POINT stays
# clear of their geometric midpoints 0.0327293 and 0.0745932: 0.0411 is clear of the Liberty slew
# interval 0.0186 to 0.0966 (midpoint 0.0576, 5 % is 0.0039) and 0.0093 of the load interval 0.001
# to 0.0234 (midpoints 0.0122 and 0.00483735, 5 % is 0.00112).
@pytest.mark.parametrize("slew, load, message", [
    (0.0966, 0.0093, "slew 0.0966"),
    (0.0576, 0.0093, "slew 0.0576"),
    (0.0411, 0.0122, "load 0.0122"),
    (0.0411, 0.0005, "outside"),
    (2.6, 0.0093, "outside"),
], ids=["index value", "slew midpoint", "load midpoint", "below the loads", "past the slews"])
def test_seen_points_are_refused(tmp_path, slew, load, message):
    assert cells.load_index("sg13g2_nand2_1") == KIT_LOADS
    sensitivity = ((0.0186, 0.0576) + cells.SLEW_INDEX[1:], KIT_LOADS)
    tables = lvf.CellTables.load(table_file(tmp_path, slews=cells.SLEW_INDEX, loads=KIT_LOADS, sensitivity=sensitivity),
                                 "sg13g2_nand2_1")
    point = lvf.Point("lvf_sg13g2_nand2_1_B_A_1", "sg13g2_nand2_1", "B.A=1", slew, load)
    with pytest.raises(lvf.LvfError, match=message):
        lvf.unseen(point, tables)
    lvf.unseen(POINT, tables)


# A made-up file whose indexes differ: the Liberty index has the load 0.0122 that the sensitivity
# index lacks, and the sensitivity index has the slew 0.0576 that the Liberty index lacks.
#   slews   Liberty 0.0186 0.0966 0.174           sensitivity 0.0186 0.0576 0.0966 0.174
#   loads   Liberty 0.001 0.0122 0.0234 0.039     sensitivity 0.001 0.0234 0.039
# The sensitivity index is checked at geometric midpoints, the Liberty index at linear ones.
# 0.0746 and 0.0755 lie on and 0.0009 from the sensitivity midpoint 0.0745932 of 0.0576 to 0.0966
# (5 % of 0.039 is 0.00195), and at least 0.017 from every Liberty value and midpoint (5 % of 0.078
# is 0.0039). 0.0178 and 0.0173 lie on and 0.0005 from the Liberty midpoint 0.0178 (5 % of 0.0112
# is 0.00056), and at least 0.013 from the sensitivity midpoint 0.00483735 of 0.001 to 0.0234.
# POINT lies 0.0084 from the sensitivity midpoint 0.0327293 of 0.0186 to 0.0576 and 0.0045 from
# the sensitivity midpoint 0.00483735, and 0.0027 from the Liberty midpoint 0.0066.
LIBERTY_LOADS = (0.001, 0.0122, 0.0234, 0.039)
SENSITIVITY_SLEWS = (0.0186, 0.0576, 0.0966, 0.174)


def differing_indexes(folder):
    return table_file(folder, loads=LIBERTY_LOADS, sensitivity=(SENSITIVITY_SLEWS, LOADS))


@pytest.mark.parametrize("slew, load, index, message", [
    (0.0746, 0.0093, "sensitivity", "slew 0.0746 lies within 5% of the interval 0.0576 to 0.0966 of the sensitivity "
                                    "index of B.A=1 on its rise input edge"),
    (0.0755, 0.0093, "sensitivity", "slew 0.0755 lies within 5% of the interval 0.0576 to 0.0966 of the sensitivity "
                                    "index of B.A=1 on its rise input edge"),
    (0.0411, 0.0178, "Liberty", "load 0.0178 lies within 5% of the interval 0.0122 to 0.0234 of the Liberty index of "
                                "the rise tables"),
    (0.0411, 0.0173, "Liberty", "load 0.0173 lies within 5% of the interval 0.0122 to 0.0234 of the Liberty index of "
                                "the rise tables"),
], ids=["sensitivity midpoint", "near the sensitivity midpoint", "Liberty midpoint", "near the Liberty midpoint"])
def test_unseen_holds_off_both_indexes(tmp_path, slew, load, index, message):
    tables = lvf.CellTables.load(differing_indexes(tmp_path), "sg13g2_nand2_1")
    lvf.unseen(POINT, tables)
    point = lvf.Point(POINT.bench, POINT.cell, POINT.state, slew, load)
    with pytest.raises(lvf.LvfError, match=re.escape(message)):
        lvf.unseen(point, tables)

    # the other index alone lets the point pass
    for input_edge, out_edge in (("rise", "fall"), ("fall", "rise")):
        if index == "Liberty":
            lvf.off_index(point, *tables.sensitivity_index("B.A=1", input_edge), "the sensitivity index")
        else:
            lvf.off_index(point, *tables.indexes[out_edge], "the Liberty index")


def test_unseen_needs_the_sensitivity_index(tmp_path):
    folder = differing_indexes(tmp_path)
    path = folder / "sg13g2_nand2_1.npz"
    with np.load(path) as stored:
        arrays = {name: stored[name] for name in stored.files if name != "B.A=1/sensitivity_fall_load_index"}
    np.savez(path, **arrays)
    with pytest.raises(lvf.LvfError, match="no table B.A=1/sensitivity_fall_load_index"):
        lvf.unseen(POINT, lvf.CellTables.load(folder, "sg13g2_nand2_1"))


@pytest.mark.parametrize("case, message", [
    ("short_header", "header"),
    ("garbled_number", "not a number"),
    ("negative_slew", "not a positive"),
    ("misnamed_bench", "must be named"),
    ("point_twice", "listed twice"),
    ("short_row", "columns"),
    ("no_points", "no points"),
    ("upper_case_suffix", "must be named"),
    ("empty_suffix", "must be named"),
    ("empty_word", "must be named"),
    ("trailing_underscore", "must be named"),
    ("hyphen", "must be named"),
    ("no_underscore", "must be named"),
    ("suffix_on_another_state", "must be named"),
    ("twice_with_a_suffix", "listed twice"),
], ids=["header", "number", "negative", "name", "twice", "short row", "empty", "upper-case suffix", "empty suffix",
        "empty word", "trailing underscore", "hyphen", "no underscore", "suffix on another state",
        "twice with a suffix"])
def test_garbled_point_list_fails(tmp_path, case, message):
    path = tmp_path / "points.csv"
    shutil.copyfile(POINT_LISTS / f"{case}.csv", path)
    with pytest.raises(lvf.LvfError, match=message):
        lvf.read_points(path)


def test_bench_names_may_carry_a_suffix(tmp_path):
    path = tmp_path / "points.csv"
    shutil.copyfile(POINT_LISTS / "suffixes.csv", path)
    points = lvf.read_points(path)
    assert [point.bench for point in points] == ["lvf_sg13g2_inv_1_A", "lvf_sg13g2_inv_1_A_light_1ns",
                                                 "lvf_sg13g2_inv_1_A_2", "lvf_sg13g2_nand2_1_A_B_1_slow"]
    assert [(point.cell, point.state) for point in points[1:3]] == [("sg13g2_inv_1", "A")] * 2


# swap arc

def swap_tables(folder, sigmas, keys=("A.B=1", "B.A=1")):
    """Made-up nand2_1 tables whose sigma tables are linear in slew and load by the coefficients,
    in ns, that sigmas gives by state and quantity."""
    grid_slews, grid_loads = np.meshgrid(SLEWS, LOADS, indexing="ij")
    extra = {f"{key}/sigma_{quantity}": linear(coefficients, grid_slews, grid_loads)
             for key, table in sigmas.items() for quantity, coefficients in table.items()}
    return lvf.CellTables.load(table_file(folder, keys=keys, extra=extra), "sg13g2_nand2_1")


def exchanged(sigmas):
    """The same sigmas with rise and fall exchanged in both pairs."""
    other = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
             "fall_transition": "rise_transition"}
    return {key: {other[quantity]: coefficients for quantity, coefficients in table.items()}
            for key, table in sigmas.items()}


# the floor of 0.5 ps takes over where 0.1 of the smaller sigma falls below it, at 5 ps
@pytest.mark.parametrize("first, second, expected", [
    (20e-12, 10e-12, 10.0), (10e-12, 20e-12, 10.0),
    (6e-12, 5.01e-12, 0.99 / 0.501), (5.01e-12, 6e-12, 0.99 / 0.501),
    (6e-12, 4.99e-12, 1.01 / 0.5), (4.99e-12, 6e-12, 1.01 / 0.5),
    (3e-12, 3e-12, 0.0),
], ids=["rise above", "fall above", "just above the floor", "just above the floor, fall above", "just below the floor",
        "just below the floor, fall above", "equal"])
def test_swap_gap_by_hand(first, second, expected):
    assert lvf.swap_gap(first, second) == pytest.approx(expected, rel=1e-9, abs=1e-12)


# In ns. A.B=1 has a delay pair of 10 + 1000 load ps against 10 ps and equal transitions, B.A=1
# equal delays and a transition pair of 50 against 20 ps. The gaps are 5 / 1 = 5 for A.B=1 at
# 5 fF, 30 / 2 = 15 for B.A=1 at 5 fF and 20 / 1 = 20 for A.B=1 at 20 fF, the row picked.
WIDEST = {"A.B=1": {"cell_rise": (0.010, 0, 1.0), "cell_fall": (0.010, 0, 0), "rise_transition": (0.030, 0, 0),
                    "fall_transition": (0.030, 0, 0)},
          "B.A=1": {"cell_rise": (0.020, 0, 0), "cell_fall": (0.020, 0, 0), "rise_transition": (0.050, 0, 0),
                    "fall_transition": (0.020, 0, 0)}}
SWAP_ROWS = (lvf.Point("lvf_sg13g2_nand2_1_A_B_1", "sg13g2_nand2_1", "A.B=1", 0.05, 0.005),
             lvf.Point("lvf_sg13g2_nand2_1_B_A_1", "sg13g2_nand2_1", "B.A=1", 0.05, 0.005),
             lvf.Point("lvf_sg13g2_nand2_1_A_B_1_heavy", "sg13g2_nand2_1", "A.B=1", 0.05, 0.02))


@pytest.mark.parametrize("flip", [False, True], ids=["rise above", "fall above"])
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)], ids=["listed", "reversed", "rotated"])
def test_swap_arc_picks_the_widest_row_in_any_order(tmp_path, flip, order):
    tables = swap_tables(tmp_path, exchanged(WIDEST) if flip else WIDEST)
    rows = [SWAP_ROWS[index] for index in order]
    chosen, figures = lvf.swap_arc(rows, tables)
    assert chosen == SWAP_ROWS[2]
    gaps = {SWAP_ROWS[0]: (5.0, 0.0), SWAP_ROWS[1]: (0.0, 15.0), SWAP_ROWS[2]: (20.0, 0.0)}
    assert [found.point for found in figures] == rows
    for found in figures:
        assert (found.delay, found.transition) == pytest.approx(gaps[found.point], abs=1e-9)
        assert found.figure == pytest.approx(max(gaps[found.point]), abs=1e-9)


# A.B=1 has a delay gap of (20 - 10) / 1 = 10. B.A=1 has a transition pair of 20 ps against the fall
# given, in ps: 9.99 gives 10.01 / 0.999 = 10.02, 10.01 gives 9.99 / 1.001 = 9.98, and 10 ties.
@pytest.mark.parametrize("fall, expected", [(0.00999, "B.A=1"), (0.01001, "A.B=1"), (0.010, None)],
                         ids=["just past", "just short", "tie"])
@pytest.mark.parametrize("reverse", [False, True], ids=["listed", "reversed"])
def test_swap_arc_just_past_another_row(tmp_path, fall, expected, reverse):
    sigmas = {"A.B=1": {"cell_rise": (0.020, 0, 0), "cell_fall": (0.010, 0, 0), "rise_transition": (0.030, 0, 0),
                        "fall_transition": (0.030, 0, 0)},
              "B.A=1": {"cell_rise": (0.020, 0, 0), "cell_fall": (0.020, 0, 0), "rise_transition": (0.020, 0, 0),
                        "fall_transition": (fall, 0, 0)}}
    tables = swap_tables(tmp_path, sigmas)
    rows = list(SWAP_ROWS[:2])[::-1 if reverse else 1]
    if expected is None:
        with pytest.raises(lvf.LvfError, match="tie at a swap figure of 10"):
            lvf.swap_arc(rows, tables)
    else:
        assert lvf.swap_arc(rows, tables)[0].state == expected


@pytest.mark.parametrize("rows, sigmas, keys, message", [
    ((), {}, ("A.B=1", "B.A=1"), "no rows of sg13g2_nand2_1"),
    ((lvf.Point("lvf_sg13g2_inv_1_A", "sg13g2_inv_1", "A", 0.05, 0.005),), {}, ("A.B=1", "B.A=1"),
     "lvf_sg13g2_inv_1_A is a bench of sg13g2_inv_1, not of sg13g2_nand2_1"),
    (SWAP_ROWS, {}, ("A.B=1",), "sg13g2_nand2_1 has no arc state B.A=1"),
    (SWAP_ROWS, {"B.A=1": {"cell_fall": (math.nan, 0, 0)}}, ("A.B=1", "B.A=1"), "not finite"),
    (SWAP_ROWS, {"B.A=1": {"cell_fall": (-0.001, 0, 0)}}, ("A.B=1", "B.A=1"),
     "the model sigma of cell_fall is -1e-12 s, not a finite value of zero or more"),
    ((lvf.Point("lvf_sg13g2_nand2_1_A_B_1", "sg13g2_nand2_1", "A.B=1", math.nan, 0.005),), {}, ("A.B=1", "B.A=1"),
     "not finite"),
], ids=["no rows", "another cell", "missing state", "nan table", "negative sigma", "nan slew"])
def test_swap_arc_refuses_garbled_rows(tmp_path, rows, sigmas, keys, message):
    tables = swap_tables(tmp_path, sigmas, keys)
    with pytest.raises(lvf.LvfError, match=re.escape(message)):
        lvf.swap_arc(rows, tables)


@pytest.mark.parametrize("value, axis, expected", [
    (0.0121, LIBERTY_LOADS, "first"), (0.0123, LIBERTY_LOADS, "inner"), (0.0233, LIBERTY_LOADS, "inner"),
    (0.0235, LIBERTY_LOADS, "last"), (0.001, LIBERTY_LOADS, "first"), (0.039, LIBERTY_LOADS, "last"),
    (0.02, (0.001, 0.039), "only"),
], ids=["just below the second value", "just above it", "just below the last but one", "just above it",
        "first value", "last value", "one interval"])
def test_interval_names_the_end_intervals(value, axis, expected):
    assert lvf.interval(value, axis) == expected


@pytest.mark.parametrize("value, axis", [(0.0009, LIBERTY_LOADS), (0.0391, LIBERTY_LOADS), (math.nan, LIBERTY_LOADS),
                                         (0.001, (0.001,))],
                         ids=["below", "above", "nan", "one value"])
def test_interval_refuses_a_value_off_the_index(value, axis):
    with pytest.raises(lvf.LvfError, match="outside the index"):
        lvf.interval(value, axis)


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


def test_measure_reads_each_copy_set_on_its_own_edge(tmp_path):
    folder, tables_folder = made_up_run(tmp_path)
    tables = lvf.CellTables.load(tables_folder, "sg13g2_nand2_1")
    bench = lvf.parse_deck((folder / "run.sp").read_text())
    columns = spice.parse_table(folder / lvf.TABLE, "made-up run")
    found = lvf.measure(columns, bench, tables.state("B.A=1"), lvf.read_edges(bench, tables.shape), bench.vdd)
    for quantity in cells.QUANTITIES:
        assert found[quantity] * 1e12 == pytest.approx(COPY_VALUES[quantity], abs=1e-3)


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


def set_column(name, word, rows):
    """An edit of a made-up wrdata file that writes word into one column on the rows of a slice."""
    def edit(body):
        lines = body.splitlines()
        column = lines[0].split().index(name)
        for number in range(len(lines))[rows]:
            lines[number] = garble_row(lines[number] + "\n", 0, column, word).rstrip("\n")
        return "\n".join(lines) + "\n"
    return edit


def drop_column(name):
    def edit(body):
        lines = body.splitlines()
        column = lines[0].split().index(name)
        return "\n".join(" ".join(word for index, word in enumerate(line.split()) if index != column)
                         for line in lines) + "\n"
    return edit


def test_post_script_fails_on_a_garbled_wrdata_line(tmp_path):
    folder, tables_folder = made_up_run(tmp_path, edit=garble_row)
    failed(post(folder, tables_folder), "line 101 is not numeric")


def test_post_script_fails_on_a_garbled_deck_line(tmp_path):
    folder, tables_folder = made_up_run(tmp_path)
    text = (folder / "run.sp").read_text()
    (folder / "run.sp").write_text(text.replace("c2 y_2 0 9.300000e-15", "c2 y_2 0 9.3f"))
    failed(post(folder, tables_folder), "unparsed or second load line 'c2 y_2 0 9.3f'")


@pytest.mark.parametrize("name, message", [("v(in_fall)", "no column v(in_fall)"), ("v(y_7)", "no column v(y_7)")],
                         ids=["input", "output"])
def test_post_script_fails_on_a_missing_column(tmp_path, name, message):
    folder, tables_folder = made_up_run(tmp_path, edit=drop_column(name))
    failed(post(folder, tables_folder), message)


# x0 to x3 switch on in_rise and their outputs fall; x4 to x7 switch on in_fall and their outputs rise
@pytest.mark.parametrize("name, word, message", [
    ("v(y_2)", "1.2", "x2 never falls through 50 % on its fall"),
    ("v(y_6)", "0", "x6 never rises through 50 % on its rise"),
], ids=["on in_rise", "on in_fall"])
def test_post_script_fails_on_a_copy_that_never_crosses(tmp_path, name, word, message):
    folder, tables_folder = made_up_run(tmp_path, edit=set_column(name, word, slice(1, None)))
    failed(post(folder, tables_folder), message)


# The window of POINT stops near 420 ps, so the rows are about 10 fs apart, and the first 4000 rows
# reach past the start of the input edges at 28 ps and end before any output moves, near 57 ps.
@pytest.mark.parametrize("name, word, rows, message", [
    ("v(y_1)", "1.08", slice(-5, None), "x1 has not settled at the end of the window: 1.08 V"),
    ("v(y_5)", "0.3", slice(-5, None), "x5 has not settled at the end of the window: 0.3 V"),
    ("v(y_1)", "1.08", slice(1, 4001), "x1 has not settled where its input edge on v(in_rise) starts: 1.08 V"),
    ("v(y_5)", "0.3", slice(1, 4001), "x5 has not settled where its input edge on v(in_fall) starts: 0.3 V"),
], ids=["end on in_rise", "end on in_fall", "start on in_rise", "start on in_fall"])
def test_post_script_fails_on_a_copy_that_does_not_settle(tmp_path, name, word, rows, message):
    folder, tables_folder = made_up_run(tmp_path, edit=set_column(name, word, rows))
    failed(post(folder, tables_folder), message)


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


def test_post_script_fails_without_the_corner_supply(tmp_path):
    folder, tables_folder = made_up_run(tmp_path)
    for vdd in (None, "", " "):
        failed(post(folder, tables_folder, vdd=vdd), "SIGNOFF_VDD is not set")
    failed(post(folder, tables_folder, vdd="1.2V"), "'1.2V' is not a number")


def test_bench_run_needs_the_corner_supply(tmp_path):
    folder, tables_folder = made_up_run(tmp_path)
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_SEED": "7", "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                   "SIGNOFF_TEMP": "25"}
    with pytest.raises(lvf.LvfError, match="SIGNOFF_VDD is not set"):
        lvf.bench_run(["lvf_error.py", str(tables_folder)], environment, "lvf_error.py")
    run = lvf.bench_run(["lvf_error.py", str(tables_folder)], dict(environment, SIGNOFF_VDD="1.2"), "lvf_error.py")
    assert run.judgement.copies == 4


# committed benches and rows

def configuration(name):
    with open(CONFIGURATIONS[name], "rb") as handle:
        return tomllib.load(handle)


def lvf_rows(name):
    return [row for row in configuration(name).get("spec", []) if row["name"].startswith("lvf_")]


FUNCTION_LINE = re.compile(r'^\s*function\s*:\s*"([^"]*)"\s*;', re.MULTILINE)


@functools.cache
def kit_function(cell):
    """The function of the cell's output pin in the kit Liberty, written with & and | as
    logic.evaluate reads it. Only the function attribute is read, never a table."""
    text = kit.stdcell_liberty().read_text()
    starts = {match.group(1): match.start() for match in cells.CELL_LINE.finditer(text)}
    assert cell in starts, f"{cell} is not a cell of the kit library"
    found = FUNCTION_LINE.findall(cells._block(text, starts[cell]))
    assert len(found) == 1, f"{cell} has {len(found)} function attributes in the kit library"
    return found[0].replace("*", "&").replace("+", "|")


def arc_states(cell):
    ports = logic.ports(cell, kit.stdcell_spice().read_text())
    table = [logic.evaluate(kit_function(cell), logic.vector(ports.inputs, index))
             for index in range(2 ** len(ports.inputs))]
    return [state.key for state in logic.Function(ports.inputs, table).states()]


# the arc state counts of the cell table of the architecture
@pytest.mark.parametrize("cell, count", [("sg13g2_inv_1", 1), ("sg13g2_nand2_1", 2), ("sg13g2_nor3_1", 3),
                                         ("sg13g2_mux2_2", 6), ("sg13g2_buf_8", 1)])
def test_kit_functions_give_the_arc_states(cell, count):
    assert len(arc_states(cell)) == count


# The kit's index of each cell is where refinement starts. Its midpoints are not points of the
# refined indexes, which the build checks and make lib's --check
# hold every point off; on the kit's index that ends at 0.3 pF, a point of the first refined load
# interval, below 0.0024 pF, lies within 5 % of the kit's first interval from 0.001 pF.
def test_point_list_is_off_the_kit_index():
    points = lvf.read_points(POINTS)
    for point in points:
        assert point.cell in LVF_CELLS
        loads = cells.load_index(point.cell)
        for value, axis in ((point.slew_ns, cells.SLEW_INDEX), (point.load_pf, loads)):
            assert axis[0] < value < axis[-1], point
            assert min(abs(value - item) for item in axis) > 0.05 * value, point


def points_of(name):
    """The points of the lvf rows of a configuration that the point list holds."""
    points = {point.bench: point for point in lvf.read_points(POINTS)}
    return [points[row["name"]] for row in lvf_rows(name) if row["name"] in points]


# The rows' reach of the end intervals, the states they judge and the swap arc rest on the tables
# of a build, so jetty_sigma.build_checks holds them after the cell step of make check and make lib.
@pytest.mark.parametrize("name", sorted(CONFIGURATIONS))
def test_lvf_rows_have_their_form(name):
    points = {point.bench for point in lvf.read_points(POINTS)}
    data = configuration(name)
    benches = {bench["name"]: bench for bench in data["bench"]}
    for row in lvf_rows(name):
        bench = row["figure"].split(".")[0]
        assert row["name"] == bench and bench in points
        assert (row["figure"], row["max"], row["samples"], row["statistic"]) == (f"{bench}.lvf_error", 1, 2, "mean")
        assert "min" not in row and row["unit"] and row["about"]
        assert benches[bench] == {"name": bench, "deck": f"benches/{bench}.sp", "post": POST}


def test_main_rows_judge_every_arc_state_of_the_kit_functions():
    judged = {(point.cell, point.state) for point in points_of("main")}
    assert judged == {(cell, key) for cell in LVF_CELLS for key in arc_states(cell)}


def test_ci_rows_judge_one_state_of_each_ci_cell():
    states = [(point.cell, point.state) for point in points_of("ci")]
    assert sorted(cell for cell, _ in set(states)) == sorted(CI_CELLS)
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


def test_ci_states_are_those_of_the_ci_rows():
    states = set(makefile_variable("CI_STATES").split())
    judged = set()
    for point in lvf.read_points(POINTS):
        if point.bench in ci_benches():
            judged.add(f"{point.cell}:{point.state}")
    assert judged == states
    assert {state.split(":")[0] for state in states} == set(CI_CELLS)
    assert set(CI_CELLS) <= set(LVF_CELLS)



def ci_list_cases():
    # the miss is listed only while every cell that the CI run lacks has its pending row
    lacking = sorted(cell for cell in CI_LIST if cell not in CI_CELLS)
    waiting = [cell for cell in lacking if f"unbuilt:ci:{cell}" in pending_keys()]
    marks = [pytest.mark.xfail(reason=f"the CI run does not characterise {', '.join(waiting)} yet, as "
                                      "signoff/pending says", strict=True)] if waiting and waiting == lacking else []
    return [pytest.param(None, marks=marks, id="ci list")]


@pytest.mark.parametrize("unused", ci_list_cases())
def test_ci_cells_are_the_ci_list(unused):
    assert sorted(CI_CELLS) == sorted(CI_LIST)
    assert not [key for key in pending_keys() if key.startswith("unbuilt:ci:")]


def test_mismatch_faults_name_an_lvf_row_of_the_ci_configuration():
    data = configuration("ci")
    rows = {row["name"] for row in lvf_rows("ci")}
    faults = {Path(fault["patch"]).stem: fault for fault in data.get("fault", []) if "patch" in fault}
    for name in ("threshold_constants_swapped", "pair_to_device_root2_dropped"):
        fault = faults[name]
        assert fault["build"] == (f".venv/bin/jetty-sigma cells --cells {makefile_variable('CI_CELLS')} "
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
    points = lvf.read_points(POINTS)
    committed = sorted(path.name for path in (ROOT / "benches").glob("lvf_*.sp"))
    assert committed == sorted(f"{point.bench}.sp" for point in points)


def moved_generator(folder, monkeypatch, points=(POINT,)):
    """The generator with its benches, point list and report in folder, so that the committed
    files are never rewritten, and its made-up tables."""
    module = generator()
    monkeypatch.setattr(module, "HERE", folder)
    monkeypatch.setattr(module, "POINTS", folder / "points.csv")
    monkeypatch.setattr(module, "REPORT", folder / "reports" / "lvf_rows.md")
    monkeypatch.setattr(module.edge, "CHOSEN", edge.RAMP)
    (folder / "points.csv").write_text("bench,cell,state,slew_ns,load_pf\n" + "".join(
        f"{point.bench},{point.cell},{point.state},{point.slew_ns},{point.load_pf}\n" for point in points))
    return module, differing_indexes(folder / "cells")


def test_generator_writes_beside_itself(tmp_path, monkeypatch):
    module, cells_folder = moved_generator(tmp_path, monkeypatch)
    assert module.main([str(cells_folder)]) == 0
    tables = lvf.CellTables.load(cells_folder, POINT.cell)
    assert (tmp_path / f"{POINT.bench}.sp").read_text() == lvf.deck_text(tables, POINT)
    report = (tmp_path / "reports" / "lvf_rows.md").read_text()
    assert report == module.report_text([POINT], {POINT.cell: tables})
    assert ("written by benches/make_lvf_benches.py from the tables of the cell step and must not be edited"
            in " ".join(report.splitlines()[:3]))


# On the made-up tables of differing_indexes, whose sigma is linear as SIGMA gives it, in ps:
#   POINT, B.A=1 at 0.0411 ns and 0.0093 pF, first intervals of both axes
#     cell_rise 0.61 + 3 * 0.0411 + 21 * 0.0093 = 0.9286, cell_fall 0.43 + 0.0822 + 0.1209 = 0.6331
#     rise_transition 0.52 + 0.0411 + 0.3069 = 0.868, fall_transition 0.39 + 0.0411 + 0.2046 = 0.6357
#     gaps under the floor, (0.9286 - 0.6331) / 0.5 = 0.591 and (0.868 - 0.6357) / 0.5 = 0.4646
#   SECOND, A.B=1 at 0.14 ns and 0.028 pF, last intervals of both axes
#     cell_rise 0.61 + 0.42 + 0.588 = 1.618, cell_fall 0.43 + 0.28 + 0.364 = 1.074
#     rise_transition 0.52 + 0.14 + 0.924 = 1.584, fall_transition 0.39 + 0.14 + 0.616 = 1.146
#     gaps (1.618 - 1.074) / 0.5 = 1.088 and (1.584 - 1.146) / 0.5 = 0.876
SECOND = lvf.Point("lvf_sg13g2_nand2_1_A_B_1", "sg13g2_nand2_1", "A.B=1", 0.14, 0.028)


def test_report_by_hand(tmp_path, monkeypatch):
    module, cells_folder = moved_generator(tmp_path, monkeypatch)
    tables = {POINT.cell: lvf.CellTables.load(cells_folder, POINT.cell)}
    lvf.unseen(SECOND, tables[POINT.cell])
    lines = module.report_text([POINT, SECOND], tables).splitlines()
    assert ("| lvf_sg13g2_nand2_1_B_A_1 | sg13g2_nand2_1 | B.A=1 | 0.0411 | 0.0093 | first | first | first | first "
            "| 0.929 | 0.633 | 0.868 | 0.636 |") in lines
    assert ("| lvf_sg13g2_nand2_1_A_B_1 | sg13g2_nand2_1 | A.B=1 | 0.14 | 0.028 | last | last | last | last "
            "| 1.62 | 1.07 | 1.58 | 1.15 |") in lines
    assert "### sg13g2_nand2_1" in lines
    assert "| lvf_sg13g2_nand2_1_B_A_1 | B.A=1 | 0.591 | 0.465 | 0.591 |" in lines
    assert "| lvf_sg13g2_nand2_1_A_B_1 | A.B=1 | 1.09 | 0.876 | 1.09 |" in lines
    assert "The largest figure of sg13g2_nand2_1 is that of lvf_sg13g2_nand2_1_A_B_1, 1.09." in lines

    # the rows of one state alone have no swap table
    alone = module.report_text([POINT], tables).splitlines()
    assert "No cell of the point list has rows of more than one arc state." in alone
    assert not any(line.startswith("### ") for line in alone)


@pytest.mark.parametrize("edit", [lambda path: path.write_text(path.read_text().replace("0.929", "0.930")),
                                  lambda path: path.unlink()], ids=["edited", "missing"])
def test_generator_check_refuses_a_stale_report(tmp_path, monkeypatch, edit):
    module, cells_folder = moved_generator(tmp_path, monkeypatch, (POINT, SECOND))
    assert module.main([str(cells_folder)]) == 0
    assert module.main(["--check", str(cells_folder)]) == 0
    edit(tmp_path / "reports" / "lvf_rows.md")
    with pytest.raises(lvf.LvfError, match="^lvf_rows.md differs from what the tables"):
        module.main(["--check", str(cells_folder)])


def test_generator_holds_points_off_both_indexes(tmp_path, monkeypatch):
    module = generator()
    monkeypatch.setattr(module.edge, "CHOSEN", edge.RAMP)
    folder = differing_indexes(tmp_path / "cells")
    assert module.bench_text(POINT, folder) == lvf.deck_text(lvf.CellTables.load(folder, POINT.cell), POINT)
    for slew, load, index in ((0.0746, POINT.load_pf, "sensitivity index"), (POINT.slew_ns, 0.0178, "Liberty index")):
        with pytest.raises(lvf.LvfError, match=index):
            module.bench_text(lvf.Point(POINT.bench, POINT.cell, POINT.state, slew, load), folder)


def test_generator_refuses_tables_of_another_edge(tmp_path, monkeypatch):
    module = generator()
    monkeypatch.setattr(module.edge, "CHOSEN", ((0.0, 0.0), (1.0, 0.5), (3.0, 1.0)))
    with pytest.raises(lvf.LvfError, match="another input edge"):
        module.bench_text(POINT, table_file(tmp_path / "cells"))


@pytest.fixture(scope="module")
def built_cells():
    # the cell step runs before the tests; a missing table file of a cell that make check builds
    # is a failure
    missing = [cell for cell in CI_CELLS if not (BUILT / f"{cell}.npz").is_file()]
    if missing:
        pytest.fail(f"no cell tables for {', '.join(missing)} in {BUILT}: run 'jetty-sigma cells --cells "
                    f"{' '.join(CI_CELLS)} --out build/cells' first")
    return BUILT


def ci_benches():
    return {row["figure"].split(".")[0] for row in lvf_rows("ci")}


def ci_points():
    return [point for point in lvf.read_points(POINTS) if point.bench in ci_benches()]


# CI characterises only the states of its own rows, so the benches of the other rows are compared by
# make lib, which runs make_lvf_benches.py --check on the whole build
@pytest.mark.built
@pytest.mark.parametrize("point", ci_points(), ids=lambda point: point.bench)
def test_bench_equals_the_generator(built_cells, point):
    committed = (ROOT / "benches" / f"{point.bench}.sp").read_text()
    assert generator().bench_text(point, built_cells) == committed


def generator_of_one_point(tmp_path, monkeypatch):
    """The generator, writing to a folder of its own that holds the point list of the first CI row."""
    folder = tmp_path / "benches"
    folder.mkdir()
    points = ci_points()[:1]
    (folder / "lvf_points.csv").write_text("bench,cell,state,slew_ns,load_pf\n" + "".join(
        f"{point.bench},{point.cell},{point.state},{point.slew_ns:g},{point.load_pf:g}\n" for point in points))
    module = generator()
    monkeypatch.setattr(module, "HERE", folder)
    monkeypatch.setattr(module, "POINTS", folder / "lvf_points.csv")
    monkeypatch.setattr(module, "REPORT", folder / "lvf_rows.md")
    return module, folder, points


@pytest.mark.built
def test_generator_check_refuses_a_stale_bench(built_cells, tmp_path, monkeypatch):
    module, folder, points = generator_of_one_point(tmp_path, monkeypatch)
    (folder / f"{points[0].bench}.sp").write_text("* a bench of another build\n")
    (folder / "lvf_rows.md").write_text(module.report_text(points, {points[0].cell: module.cell_tables(
        built_cells, points[0].cell)}))
    with pytest.raises(lvf.LvfError, match=f"^{points[0].bench}.sp differs from what the tables"):
        module.main(["--check", str(built_cells)])


# make lib's make_lvf_benches.py --check compares the committed report with the whole build
@pytest.mark.built
def test_generator_check_refuses_a_missing_report(built_cells, tmp_path, monkeypatch):
    module, folder, points = generator_of_one_point(tmp_path, monkeypatch)
    (folder / f"{points[0].bench}.sp").write_text(module.bench_text(points[0], built_cells))
    with pytest.raises(lvf.LvfError, match="^lvf_rows.md differs from what the tables"):
        module.main(["--check", str(built_cells)])
    (folder / "lvf_rows.md").write_text(module.report_text(points, {points[0].cell: module.cell_tables(
        built_cells, points[0].cell)}))
    assert module.main(["--check", str(built_cells)]) == 0


SECOND_COPIES = 20
SECOND_SEED = 4242
# largest difference between the two solvers of one copy's delay or transition, in s
SOLVER_DIFFERENCE = 1e-15


def second_deck(text, tables, solver=lvf.SOLVER):
    """The first copies of each set of a committed bench, with the models, a seed and meas lines."""
    full = lvf.parse_deck(text)
    state = lvf.bench_state(full, tables)
    edges = lvf.read_edges(full, tables.shape)
    copies = len(full.sets["rise"])

    # keep the first copies of each set, numbered on without a gap
    kept_copies = list(range(SECOND_COPIES)) + list(range(copies, copies + SECOND_COPIES))
    number = {old: new for new, old in enumerate(kept_copies)}
    kept = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xc" and words[0][1:].isdigit():
            old = int(words[0][1:])
            if old not in number:
                continue
            words = [f"y_{number[old]}" if word == f"y_{old}" else word for word in words]
            line = " ".join([f"{words[0][0]}{number[old]}"] + words[1:])
        elif line.startswith("wrdata"):
            line = f"wrdata {lvf.TABLE} " + " ".join(lvf.wrdata_vectors(2 * SECOND_COPIES))
        elif line == lvf.SOLVER:
            line = solver
        kept.append(line)

    # add the models, the cell netlist, a seed and the meas lines, which read only the start of the window
    window = cells.Timing(edges.start, full.stop - edges.start, full.maximum, edges.end - edges.start)
    measures, names = [], []
    for order, input_edge in enumerate(cells.INPUT_EDGES):
        for copy in range(order * SECOND_COPIES, (order + 1) * SECOND_COPIES):
            measures += cells._measures(copy, state, input_edge, window, full.vdd, cells.input_net(input_edge))
            names += cells.measure_names(copy, state, input_edge)
    header = [f".lib {kit.mos_lib()} {kit.Corner.mismatch_section}", f".include {kit.stdcell_spice()}",
              f".option seed={SECOND_SEED}", f".temp {kit.Corner.temp:g}"]
    deck = "\n".join(kept[:1] + header + kept[1:]).replace(".endc", "\n".join(measures) + "\n.endc") + "\n"
    return deck, names, state


def run_second(deck, names, state, tables, build):
    """The deck run once, with its meas results and the post script's measurement of its table."""
    result = spice.Runner(build / "build", workers=1, cache=False).run(
        [spice.Deck("lvf_second", deck, values=tuple(names), tables=(lvf.TABLE,))])[0]
    folder = build / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    shutil.copyfile(Path(result.folder) / lvf.TABLE, folder / lvf.TABLE)
    bench = lvf.parse_deck(deck)
    found = lvf.measure(spice.parse_table(folder / lvf.TABLE, "second"), bench, state,
                        lvf.read_edges(bench, tables.shape), bench.vdd)
    return result, bench, found


@pytest.mark.spice
@pytest.mark.built
def test_sigma_equals_that_of_ngspice_measures(built_cells, tmp_path):
    """Twenty mismatched copies on each input edge of the committed inv_1 bench, measured once by
    the post script's code and once by ngspice meas lines, copy by copy."""
    tables = lvf.CellTables.load(built_cells, "sg13g2_inv_1")
    deck, names, state = second_deck((ROOT / "benches" / "lvf_sg13g2_inv_1_A.sp").read_text(), tables)
    result, bench, found = run_second(deck, names, state, tables, tmp_path)
    for input_edge in cells.INPUT_EDGES:
        for quantity in cells.edge_quantities(state, input_edge):
            short = cells.SHORT[quantity]
            reference = np.array([result.values[f"{short}_{copy}"] for copy in bench.sets[input_edge]])
            assert np.max(np.abs(found[quantity] - reference)) < 1e-15, quantity
            assert np.std(found[quantity], ddof=1) == pytest.approx(np.std(reference, ddof=1), rel=1e-3)
    assert np.std(found["cell_rise"], ddof=1) > 0 and np.std(found["cell_fall"], ddof=1) > 0


@pytest.mark.spice
@pytest.mark.built
def test_klu_and_sparse_give_the_same_copies(built_cells, tmp_path):
    """The committed nor3_1 bench cut to twenty copies a set, solved once by KLU and once by
    Sparse 1.3 with the same seed, copy by copy."""
    tables = lvf.CellTables.load(built_cells, "sg13g2_nor3_1")
    text = (ROOT / "benches" / "lvf_sg13g2_nor3_1_A_B_0_C_0.sp").read_text()
    assert lvf.SOLVER in text.splitlines()
    found = {}
    for solver in (lvf.SOLVER, "* Sparse 1.3, the default of ngspice"):
        deck, names, state = second_deck(text, tables, solver)
        found[solver] = run_second(deck, names, state, tables, tmp_path / solver.split()[1])[2]
    klu, sparse = found.values()
    for quantity in cells.QUANTITIES:
        assert np.max(np.abs(klu[quantity] - sparse[quantity])) < SOLVER_DIFFERENCE, quantity
        assert np.std(klu[quantity], ddof=1) > 0


# The length fault of sg13g2_buf_8 waits for the Liberty step, as signoff/pending says, but its
# build must still rebuild the tables at the point of the row that was measured under it.
def test_length_fault_rebuilds_at_the_point_of_its_row():
    script = (ROOT / "tests" / "faults" / "buf_8_length_doubled.sh").read_text()
    assert "deliberate test bug" in "".join(script.splitlines(keepends=True)[:3])
    found = [line.split("=", 1)[1] for line in script.splitlines() if line.startswith("point=")]
    assert len(found) == 1
    slew, load = (float(word) for word in found[0].split(":"))
    points = {point.bench: point for point in lvf.read_points(POINTS)}
    row = points["lvf_sg13g2_buf_8_A"]
    assert (row.cell, row.state, row.slew_ns, row.load_pf) == ("sg13g2_buf_8", "A", slew, load)
    assert "--states sg13g2_buf_8:A" in script and "lvf_sg13g2_buf_8_A" in ci_benches()
    assert "unbuilt:fault:buf_8_length_doubled" in pending_keys()

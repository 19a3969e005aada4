import functools
import importlib.util
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from jetty_sigma import cells, edge, kit, lvf, power

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "cells"
POINTS = ROOT / "benches" / "power_points.csv"
CASES = ROOT / "tests" / "cases" / "power"
CONFIGURATIONS = {"ci": ROOT / "signoff" / "sg13g2_sigma_ci.toml", "main": ROOT / "signoff" / "sg13g2_sigma.toml"}
KINDS = ("capacitance", "energy", "leakage")
FIGURES = {"capacitance": "capacitance_error_pct", "energy": "energy_error_pct", "leakage": "leakage_error_pct"}
CI_ROWS = ("energy_sg13g2_inv_1_A", "capacitance_sg13g2_nor3_1_A_B_0_C_0", "leakage_sg13g2_nand2_1")


def makefile_variable(name):
    found = [line.split(":=", 1)[1].strip() for line in (ROOT / "Makefile").read_text().splitlines()
             if line.startswith(f"{name} :=")]
    assert len(found) == 1, f"the Makefile sets {name} {len(found)} times"
    return found[0]


MAIN_CELLS = tuple(makefile_variable("CELLS").split())
CI_CELLS = tuple(makefile_variable("CI_CELLS").split())
CI_STATES = tuple(makefile_variable("CI_STATES").split())


@functools.cache
def module(name):
    # power_error.py imports the generator by its file name, as it does when run from benches/
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    found = importlib.util.module_from_spec(spec)
    sys.modules[name] = found
    spec.loader.exec_module(found)
    return found


def generator():
    module("make_lvf_benches")
    return module("make_power_benches")


def post():
    generator()
    return module("power_error")


# A made-up nand2_1 table file. Every table is linear in slew and load, so that bilinear
# interpolation gives the hand value anywhere on it; nominal times in ns, energies in pJ,
# capacitances in pF.
SLEWS = (0.0186, 0.0966, 0.174)
LOADS = (0.001, 0.0234, 0.039)
NOMINAL = {"cell_rise": (0.021, 0.31, 4.2), "cell_fall": (0.017, 0.23, 3.1),
           "rise_transition": (0.024, 0.12, 7.9), "fall_transition": (0.019, 0.09, 5.3)}
ENERGY = {"energy_rise": (4.0e-3, 2e-3, 1e-2), "energy_fall": (-0.8e-3, 1e-3, -2e-3),
          "supply_energy_rise": (4.0e-3, 0.0, 1.44), "supply_energy_fall": (-0.8e-3, 0.0, 0.0),
          "capacitance_rise": (3.7e-3, 1e-4, 2e-3), "capacitance_fall": (3.75e-3, 0.0, 0.0)}
# vectors 1 and 3, A low and high with B high, are those that the arc of A.B=1 starts and ends on
LEAKAGE_PW = (40.0, 55.0, 70.0, 55.0)
SLEW, LOAD = 0.0411, 0.0093


def linear(coefficients, slew, load):
    constant, per_slew, per_load = coefficients
    return constant + per_slew * slew + per_load * load


def table_file(folder, energy_scale=1.0, extra=None, leave_out=()):
    folder.mkdir(parents=True, exist_ok=True)
    keys = ("A.B=1", "B.A=1")
    states = []
    for key in keys:
        pin, side = key.split(".")
        states.append({"key": key, "pin": pin, "side": [[side.split("=")[0], int(side.split("=")[1])]],
                       "sense": "negative_unate", "when": "", "sdf_cond": ""})
    meta = {"cell": "sg13g2_nand2_1", "function": "!A|!B", "inputs": ["A", "B"], "output": "Y",
            "ports": ["Y", "A", "B", "VDD", "VSS"], "states": states, "edge": "driver",
            "shape": [list(point) for point in edge.CHOSEN]}
    slews, loads = np.meshgrid(SLEWS, LOADS, indexing="ij")
    arrays = {"meta": np.array(json.dumps(meta)), "power_slew_index": np.array(SLEWS),
              "power_load_index": np.array(LOADS), "leakage_pw": np.array(LEAKAGE_PW)}
    for out_edge in cells.OUTPUT_EDGES:
        arrays[f"{out_edge}_slew_index"] = np.array(SLEWS)
        arrays[f"{out_edge}_load_index"] = np.array(LOADS)
    for key in keys:
        for quantity in cells.QUANTITIES:
            arrays[f"{key}/{quantity}"] = linear(NOMINAL[quantity], slews, loads)
        for name, coefficients in ENERGY.items():
            scale = energy_scale if name.startswith("energy") else 1.0
            arrays[f"{key}/{name}"] = linear(coefficients, slews, loads) * scale
    arrays.update(extra or {})
    for name in leave_out:
        arrays.pop(name)
    np.savez(folder / "sg13g2_nand2_1.npz", **arrays)
    return folder


def point(kind):
    module = generator()
    if kind == "leakage":
        return module.Point("leakage_sg13g2_nand2_1", "leakage", "sg13g2_nand2_1")
    return module.Point(f"{kind}_sg13g2_nand2_1_A_B_1", kind, "sg13g2_nand2_1", "A.B=1", SLEW, LOAD)


def point_list(folder, points):
    path = folder / "power_points.csv"
    path.write_text("bench,kind,cell,state,slew_ns,load_pf\n" + "".join(
        f"{item.bench},{item.kind},{item.cell},{item.state},{'' if item.slew_ns is None else f'{item.slew_ns:g}'},"
        f"{'' if item.load_pf is None else f'{item.load_pf:g}'}\n" for item in points))
    return path


def as_run(text):
    """A deck as signoff writes it into run.sp: its own title, models, seed, temperature and
    supply, then the deck without its title, comments and .end, and parameters after it."""
    body = [line.strip() for line in text.splitlines()[1:]
            if line.strip() and not line.startswith("*") and line.strip() != ".end"]
    return "\n".join(["* run at tt, 1.2 V, 25 C", ".lib cornerMOSlv.lib mos_tt", ".include sg13g2_bondpad.lib",
                      ".option seed=1 ", ".temp 25", ".param vdd=1.2", ".include cells.spice", *body,
                      ".param vdd=1.2", ".param signoff_spare0=0 signoff_spare1=0", ".end"]) + "\n"


def write_columns(path, columns):
    names = list(columns)
    rows = [" ".join(f"{value:.15e}" for value in row) for row in np.column_stack([columns[name] for name in names])]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


GRID = 4000


def arc_columns(stop, internal, capacitance, leakage_w):
    """Waveforms of the two copies of A.B=1, by input edge: internal energy in J, pin capacitance
    in F and a leakage power that both vectors draw. Each current is a triangle whose corners lie
    on the time grid, so that the trapezoidal rule integrates it exactly."""
    vdd = kit.Corner.vdd
    time = np.linspace(0.0, stop, GRID + 1)

    def at(share):
        return time[round(share * GRID)]

    columns = {"time": time}
    supplied = {}
    for input_edge in cells.INPUT_EDGES:
        rising = input_edge == "rise"
        up = np.interp(time, [at(0.1), at(0.2)], [0.0, vdd])
        out = np.interp(time, [at(0.15), at(0.3)], [0.0, vdd])
        columns[f"v(in_{input_edge})"] = up if rising else vdd - up
        # A.B=1 is negative unate: the output falls on the rising input
        columns[f"v(y_{input_edge})"] = vdd - out if rising else out
        charge = (internal[input_edge] + (0.0 if rising else LOAD * 1e-12 * vdd ** 2)) / vdd
        pulse = np.interp(time, [at(0.1), at(0.25), at(0.4)], [0.0, 2 * charge / (at(0.4) - at(0.1)), 0.0])
        columns[f"i(vcell_{input_edge})"] = -(leakage_w / vdd + pulse)
        pin = capacitance[input_edge] * vdd * (1 if rising else -1)
        columns[f"i(vin_{input_edge})"] = -np.interp(time, [at(0.1), at(0.15), at(0.2)],
                                                     [0.0, 2 * pin / (at(0.2) - at(0.1)), 0.0])
        supplied["fall" if rising else "rise"] = vdd * (leakage_w / vdd * stop + charge)
    return columns, supplied


def made_up_run(tmp_path, kind, columns=None, energy_scale=1.0, edit=None):
    """A run folder as signoff leaves it, with the tables, the point list and the deck's wrdata."""
    tables = table_file(tmp_path / "cells", energy_scale)
    module = generator()
    found = point(kind)
    points = point_list(tmp_path, [found])
    text = module.bench_text(found, tables)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(as_run(edit(text) if edit else text))
    if columns is not None:
        write_columns(folder / module.TABLE, columns)
    return folder, tables, points


def environment(folder, vdd="1.2"):
    found = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    found.update(SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="typ_1p20V_25C", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="25")
    if vdd is not None:
        found["SIGNOFF_VDD"] = vdd
    return found


def figures(lines):
    found = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        found[match.group(1)] = float(match.group(2))
    return found


def report(folder, tables, points, bench):
    return post().report(["power_error.py", str(tables), bench], environment(folder), points)


def window_stop(tables):
    module = generator()
    found = module.cell_tables(tables, "sg13g2_nand2_1")
    return module.window(found, found.state("A.B=1"), SLEW, LOAD).stop


def arc_run(tmp_path, kind, internal, capacitance, energy_scale=1.0, stop_share=1.0):
    """A run of the arc benches whose waveforms reach stop_share of the deck's window."""
    folder, tables, points = made_up_run(tmp_path, kind, energy_scale=energy_scale)
    columns, supplied = arc_columns(stop_share * window_stop(tables), internal, capacitance, 55e-12)
    return folder, tables, points, columns, supplied


def test_arc_deck_of_a_small_case(tmp_path):
    tables = table_file(tmp_path / "cells")
    text = generator().bench_text(point("energy"), tables)
    lines = text.splitlines()
    assert lines[0].startswith("* sg13g2_nand2_1 A.B=1 energy")
    assert "written by benches/make_power_benches.py" in lines[1] and "never this file" in lines[2]

    # input rise gives cell_fall 0.055283 ns and fall_transition 0.071989 ns, input fall cell_rise
    # 0.072801 ns and rise_transition 0.102402 ns. The smaller step is 0.071989 ns / 25 rounded
    # down to 2.8 ps. Eight transitions are shorter than the held time of 5 ns, so the longer
    # window is that of the falling input, 0.114293 ns + 5 ns, rounded up to 5.2 ns.
    assert power.HOLD == 5e-9
    maximum, settle = 2.8e-12, 5.2e-9
    start = cells.LEAD_STEPS * maximum
    length = edge.pwl(edge.CHOSEN, SLEW * 1e-9, 0.0, True, 0.0, 1.0)[-1][0]
    stop = edge.stop_time(start + length, start + settle, maximum)
    circuit = [line for line in lines if line and not line.startswith("*")]
    assert circuit[:5] == [f".option {power.OPTIONS}", "vdd vdd 0 dc 1.2", "vss vss 0 dc 0",
                           "vcell_rise cell_vdd_rise 0 dc 1.2", "vcell_fall cell_vdd_fall 0 dc 1.2"]
    assert circuit[5].startswith(f"vin_rise in_rise 0 pwl(0.000000e+00 0 {start:.6e} 0 ")
    assert circuit[6].startswith(f"vin_fall in_fall 0 pwl(0.000000e+00 1.2 {start:.6e} 1.2 ")
    assert circuit[7:] == [
        "x_rise y_rise in_rise vdd cell_vdd_rise vss sg13g2_nand2_1", "cload_rise y_rise 0 9.300000e-15",
        "x_fall y_fall in_fall vdd cell_vdd_fall vss sg13g2_nand2_1", "cload_fall y_fall 0 9.300000e-15",
        ".control", "set wr_singlescale", "set wr_vecnames", f"tran 2.80e-12 {stop:.6e} 0 2.80e-12",
        "wrdata power.txt v(in_rise) v(in_fall) v(y_rise) v(y_fall) i(vcell_rise) i(vcell_fall) i(vin_rise) "
        "i(vin_fall)", ".endc", ".end"]


def test_leakage_deck_of_a_small_case(tmp_path):
    tables = table_file(tmp_path / "cells")
    text = generator().bench_text(point("leakage"), tables)
    lines = text.splitlines()
    assert lines[0] == "* sg13g2_nand2_1 leakage, one copy for each of 4 input vectors"
    assert "written by benches/make_power_benches.py" in lines[1] and "never this file" in lines[2]
    circuit = [line for line in lines if line and not line.startswith("*")]
    assert circuit == [
        f".option {power.OPTIONS}", "vdd vdd 0 dc 1.2", "vss vss 0 dc 0",
        *(f"vcell_{index} cell_vdd_{index} 0 dc 1.2" for index in range(4)),
        "x0 y_0 vss vss cell_vdd_0 vss sg13g2_nand2_1", "x1 y_1 vss vdd cell_vdd_1 vss sg13g2_nand2_1",
        "x2 y_2 vdd vss cell_vdd_2 vss sg13g2_nand2_1", "x3 y_3 vdd vdd cell_vdd_3 vss sg13g2_nand2_1",
        ".control", "set wr_singlescale", "set wr_vecnames", "op",
        "wrdata power.txt i(vcell_0) i(vcell_1) i(vcell_2) i(vcell_3)", ".endc", ".end"]


# the interval 0.0966 to 0.174 ns has its midpoint at 0.1353 ns, and 0.0234 to 0.039 pF at 0.0312 pF
SLEW_WIDTH, LOAD_WIDTH = 0.174 - 0.0966, 0.039 - 0.0234


@pytest.mark.parametrize("slew, load, clear", [
    (0.0966 + 0.049 * SLEW_WIDTH, LOAD, False),
    (0.0966 + 0.051 * SLEW_WIDTH, LOAD, True),
    (0.1353 - 0.049 * SLEW_WIDTH, LOAD, False),
    (0.1353 - 0.051 * SLEW_WIDTH, LOAD, True),
    (SLEW, 0.0312 + 0.049 * LOAD_WIDTH, False),
    (SLEW, 0.0312 + 0.051 * LOAD_WIDTH, True),
    (SLEW, 0.039 - 0.049 * LOAD_WIDTH, False),
    (SLEW, 0.039 - 0.051 * LOAD_WIDTH, True),
    (0.18, LOAD, False),
], ids=["slew_on_value", "slew_past_value", "slew_on_midpoint", "slew_past_midpoint", "load_on_midpoint",
        "load_past_midpoint", "load_on_last", "load_past_last", "slew_outside"])
def test_unseen_point_check_at_its_clearance(tmp_path, slew, load, clear):
    module = generator()
    tables = module.cell_tables(table_file(tmp_path / "cells"), "sg13g2_nand2_1")
    found = module.Point("energy_sg13g2_nand2_1_A_B_1", "energy", "sg13g2_nand2_1", "A.B=1", slew, load)
    if clear:
        module.unseen(found, tables)
        assert module.bench_text(found, tmp_path / "cells", tables)
    else:
        with pytest.raises(module.PowerBenchError, match=r"^benches/energy_sg13g2_nand2_1_A_B_1\.sp at .* pF: the "
                                                         "(slew|load) .* power index"):
            module.bench_text(found, tmp_path / "cells", tables)


# energies in J: the step's tables give 4.1752 fJ on the rising and -0.7775 fJ on the falling
# output at the point, and each case moves one edge's run far more than the other's
STEP = {"rise": 4.1752e-15, "fall": -0.7775e-15}
INTERNAL = {"rise": STEP["fall"], "fall": STEP["rise"]}
CAPACITANCE = {"rise": 3.7e-15, "fall": 3.75e-15}


@pytest.mark.parametrize("worse, moves", [("rise", {"rise": -0.25e-15, "fall": 0.0025e-15}),
                                          ("fall", {"rise": -0.0025e-15, "fall": 0.25e-15})], ids=["rise", "fall"])
def test_energy_error_picks_the_worse_edge(tmp_path, worse, moves):
    run = {out_edge: STEP[out_edge] + moves[out_edge] for out_edge in cells.OUTPUT_EDGES}
    # by input edge: the rising input of A.B=1 gives the falling output
    folder, tables, points, columns, _ = arc_run(tmp_path, "energy", {"rise": run["fall"], "fall": run["rise"]},
                                                 CAPACITANCE)
    write_columns(folder / generator().TABLE, columns)
    found = figures(report(folder, tables, points, "energy_sg13g2_nand2_1_A_B_1"))

    # both cases hold the cycle at 4.7002 fJ, far above the floor on its supply energy of about 18 fJ
    assert found["energy_cycle_fj"] == pytest.approx(4.7002, rel=1e-6)
    assert found[f"energy_{worse}_error_pct"] == pytest.approx(0.25 / 4.7002 * 100, rel=1e-4)
    assert found[f"energy_{'fall' if worse == 'rise' else 'rise'}_error_pct"] == pytest.approx(
        0.0025 / 4.7002 * 100, rel=1e-3)
    assert found["energy_error_pct"] == pytest.approx(5.31892, rel=1e-4)
    assert list(found)[-1] == "energy_error_pct"


def test_energy_error_on_the_floor(tmp_path):
    # energies a thousand times smaller than those of the tables above, so that the floor on the
    # cycle's supply energy of 13.4 fJ holds each edge
    step = {out_edge: value * 1e-3 for out_edge, value in STEP.items()}
    run = {"rise": step["rise"] - 0.0025e-15, "fall": step["fall"]}
    folder, tables, points, columns, supplied = arc_run(tmp_path, "energy", {"rise": run["fall"], "fall": run["rise"]},
                                                        CAPACITANCE, energy_scale=1e-3)
    write_columns(folder / generator().TABLE, columns)
    found = figures(report(folder, tables, points, "energy_sg13g2_nand2_1_A_B_1"))
    floor = power.FLOOR_SHARE / power.ENERGY_SHARE * (abs(supplied["rise"]) + abs(supplied["fall"]))
    assert floor > abs(run["rise"]) + abs(run["fall"])
    assert found["energy_floor_fj"] == pytest.approx(floor * 1e15, rel=1e-5)
    assert found["energy_error_pct"] == pytest.approx(0.0025e-15 / floor * 100, rel=1e-3)


def test_capacitance_error(tmp_path):
    # the tables give 3.72271 fF on the rising and 3.75 fF on the falling input at the point
    folder, tables, points, columns, _ = arc_run(tmp_path, "capacitance", INTERNAL,
                                                 {"rise": 3.6e-15, "fall": 3.75e-15 * 1.01})
    write_columns(folder / generator().TABLE, columns)
    found = figures(report(folder, tables, points, "capacitance_sg13g2_nand2_1_A_B_1"))
    assert found["capacitance_rise_step_ff"] == pytest.approx(3.72271, rel=1e-6)
    assert found["capacitance_fall_error_pct"] == pytest.approx(1 / 1.01, rel=1e-3)
    assert found["capacitance_error_pct"] == pytest.approx((3.72271 - 3.6) / 3.6 * 100, rel=1e-3)
    assert list(found)[-1] == "capacitance_error_pct"


def test_capacitance_error_picks_the_falling_input_where_it_is_worse(tmp_path):
    folder, tables, points, columns, _ = arc_run(tmp_path, "capacitance", INTERNAL,
                                                 {"rise": 3.72271e-15 * 1.001, "fall": 3.75e-15 * 0.9})
    write_columns(folder / generator().TABLE, columns)
    found = figures(report(folder, tables, points, "capacitance_sg13g2_nand2_1_A_B_1"))
    assert found["capacitance_rise_error_pct"] == pytest.approx(0.1 / 1.001, rel=1e-3)
    assert found["capacitance_error_pct"] == pytest.approx(0.1 / 0.9 * 100, rel=1e-3)


def leakage_columns(powers_pw):
    return {"vdd": np.array([1.2]), **{f"i(vcell_{index})": np.array([-value * 1e-12 / kit.Corner.vdd])
                                       for index, value in enumerate(powers_pw)}}


def test_leakage_error(tmp_path):
    # the tables hold 40, 55, 70 and 55 pW
    folder, tables, points = made_up_run(tmp_path, "leakage", leakage_columns((40.0, 50.0, 70.0, 66.0)))
    found = figures(report(folder, tables, points, "leakage_sg13g2_nand2_1"))
    assert found["leakage_1_run_pw"] == pytest.approx(50.0)
    assert found["leakage_error_pct"] == pytest.approx(11 / 66 * 100, rel=1e-4)
    assert list(found)[-1] == "leakage_error_pct"


def test_leakage_error_of_the_first_vector(tmp_path):
    # the tables hold 40, 55, 70 and 55 pW, and the first vector is the furthest off
    folder, tables, points = made_up_run(tmp_path, "leakage", leakage_columns((50.0, 55.5, 70.0, 55.0)))
    found = figures(report(folder, tables, points, "leakage_sg13g2_nand2_1"))
    assert found["leakage_error_pct"] == pytest.approx(10 / 50 * 100, rel=1e-4)


def test_leakage_case_file(tmp_path):
    # a wrdata file of an operating point as ngspice writes it, with vdd as its scale
    folder, tables, points = made_up_run(tmp_path, "leakage")
    (folder / generator().TABLE).write_text((CASES / "leakage_op.txt").read_text())
    found = figures(report(folder, tables, points, "leakage_sg13g2_nand2_1"))
    assert found["leakage_0_run_pw"] == pytest.approx(40.4)
    assert found["leakage_error_pct"] == pytest.approx(0.4 / 40.4 * 100, rel=1e-4)


def test_run_of_another_circuit_fails(tmp_path):
    columns, _ = arc_columns(1e-9, INTERNAL, CAPACITANCE, 55e-12)
    folder, tables, points = made_up_run(tmp_path, "energy", columns,
                                         edit=lambda text: text.replace("9.300000e-15", "9.400000e-15"))
    with pytest.raises(generator().PowerBenchError, match=rf"^{re.escape(str(folder / 'run.sp'))}: circuit line .*"
                                                          "cload_rise y_rise 0 9.400000e-15"):
        report(folder, tables, points, "energy_sg13g2_nand2_1_A_B_1")


def test_run_with_an_extra_line_fails(tmp_path):
    folder, tables, points = made_up_run(tmp_path, "leakage", leakage_columns(LEAKAGE_PW),
                                         edit=lambda text: text.replace(".control", "rextra y_0 0 1e9\n.control"))
    with pytest.raises(generator().PowerBenchError, match="circuit line"):
        report(folder, tables, points, "leakage_sg13g2_nand2_1")


@pytest.mark.parametrize("kind", ["energy", "leakage"])
def test_missing_column_names_the_deck(tmp_path, kind):
    if kind == "energy":
        folder, tables, points, columns, _ = arc_run(tmp_path, kind, INTERNAL, CAPACITANCE)
        missing, bench = "i(vin_fall)", "energy_sg13g2_nand2_1_A_B_1"
    else:
        folder, tables, points = made_up_run(tmp_path, kind)
        columns = leakage_columns(LEAKAGE_PW)
        missing, bench = "i(vcell_2)", "leakage_sg13g2_nand2_1"
    columns.pop(missing)
    write_columns(folder / generator().TABLE, columns)
    with pytest.raises(power.PowerError, match=rf"^{re.escape(str(folder / 'run.sp'))} \(bench {bench}\).*no column "
                                               rf"{re.escape(missing)}"):
        report(folder, tables, points, bench)


def test_garbled_number_names_the_deck(tmp_path):
    folder, tables, points = made_up_run(tmp_path, "leakage", leakage_columns(LEAKAGE_PW))
    table = folder / generator().TABLE
    table.write_text(table.read_text().replace("e-11", "e-1l", 1))
    with pytest.raises(generator().PowerBenchError, match=rf"^{re.escape(str(folder / 'run.sp'))} .*power.txt line 2 is "
                                                          "not numeric"):
        report(folder, tables, points, "leakage_sg13g2_nand2_1")


def test_missing_wrdata_file_names_the_deck(tmp_path):
    folder, tables, points = made_up_run(tmp_path, "leakage")
    with pytest.raises(generator().PowerBenchError, match=rf"^{re.escape(str(folder / 'run.sp'))} .*wrote no power.txt"):
        report(folder, tables, points, "leakage_sg13g2_nand2_1")


def test_run_short_of_the_window_fails(tmp_path):
    folder, tables, points, columns, _ = arc_run(tmp_path, "energy", INTERNAL, CAPACITANCE, stop_share=0.5)
    write_columns(folder / generator().TABLE, columns)
    with pytest.raises(generator().PowerBenchError, match="time does not run to the end of the window"):
        report(folder, tables, points, "energy_sg13g2_nand2_1_A_B_1")


def test_tables_without_power_fail(tmp_path):
    tables = table_file(tmp_path / "cells", leave_out=("power_slew_index",))
    with pytest.raises(generator().PowerBenchError, match=r"sg13g2_nand2_1.npz holds no power tables"):
        generator().bench_text(point("energy"), tables)


def run_script(folder, *words, vdd="1.2"):
    env = environment(folder, vdd)
    env["PYTHONPATH"] = os.pathsep.join([str(ROOT), *filter(None, [env.get("PYTHONPATH")])])
    return subprocess.run([sys.executable, "benches/power_error.py", *words], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120)


def test_script_fails_on_an_unknown_bench(tmp_path):
    done = run_script(tmp_path, "build/cells", "energy_sg13g2_inv_1_nokit")
    assert done.returncode != 0 and not done.stdout
    assert "unknown bench energy_sg13g2_inv_1_nokit" in done.stderr and "power_points.csv" in done.stderr


def test_script_fails_at_another_supply(tmp_path):
    done = run_script(tmp_path, "build/cells", "leakage_sg13g2_nand2_1", vdd="1.08")
    assert done.returncode != 0 and "tables hold 1.2 V only" in done.stderr


def test_script_fails_on_missing_tables(tmp_path):
    done = run_script(tmp_path, str(tmp_path / "nothing"), "leakage_sg13g2_nand2_1")
    assert done.returncode != 0 and "no tables of sg13g2_nand2_1" in done.stderr


def test_point_list_refuses_a_point_of_a_leakage_bench(tmp_path):
    path = tmp_path / "power_points.csv"
    path.write_text((CASES / "leakage_point_with_a_slew.csv").read_text())
    with pytest.raises(generator().PowerBenchError, match="line 2: a leakage bench"):
        generator().read_points(path)


def test_point_list_refuses_a_misnamed_bench(tmp_path):
    path = tmp_path / "power_points.csv"
    path.write_text((CASES / "misnamed_energy_bench.csv").read_text())
    with pytest.raises(generator().PowerBenchError, match="must be named energy_sg13g2_inv_1_A"):
        generator().read_points(path)


def test_committed_benches_are_those_of_the_point_list():
    points = generator().read_points(POINTS)
    committed = sorted(path.name for kind in KINDS for path in (ROOT / "benches").glob(f"{kind}_*.sp"))
    assert committed == sorted(f"{item.bench}.sp" for item in points)
    for item in points:
        lines = (ROOT / "benches" / f"{item.bench}.sp").read_text().splitlines()
        assert lines[0].startswith(f"* {item.cell} ")
        assert "written by benches/make_power_benches.py" in lines[1] and "never this file" in lines[2]


def configuration(name):
    with open(CONFIGURATIONS[name], "rb") as handle:
        return tomllib.load(handle)


def power_rows(name):
    return [row for row in configuration(name).get("spec", []) if row["name"].split("_")[0] in KINDS]


@pytest.mark.parametrize("name", ["ci", "main"])
def test_rows_of_the_configurations(name):
    points = {item.bench: item for item in generator().read_points(POINTS)}
    benches = {bench["name"]: bench for bench in configuration(name)["bench"]}
    rows = power_rows(name)
    for row in rows:
        item = points[row["name"]]
        assert row["figure"] == f"{item.bench}.{FIGURES[item.kind]}"
        assert (row["max"], row["unit"]) == (5, "%") and "min" not in row and "samples" not in row
        assert item.cell in row["about"] and (item.kind == "leakage" or item.state in row["about"])
        assert benches[item.bench] == {"name": item.bench, "deck": f"benches/{item.bench}.sp",
                                       "post": f".venv/bin/python benches/power_error.py build/cells {item.bench}"}
    kinds = [points[row["name"]].kind for row in rows]
    if name == "ci":
        assert sorted(row["name"] for row in rows) == sorted(CI_ROWS)
        for row in rows:
            item = points[row["name"]]
            assert item.kind == "leakage" and item.cell in CI_CELLS or f"{item.cell}:{item.state}" in CI_STATES
    else:
        assert set(CI_ROWS) <= {row["name"] for row in rows}
        assert sorted((points[row["name"]].cell, kind) for row, kind in zip(rows, kinds)) == sorted(
            (cell, kind) for cell in MAIN_CELLS for kind in KINDS)
    assert len(rows) == len({row["name"] for row in rows})


def test_every_point_has_a_main_row():
    names = {row["name"] for row in power_rows("main")}
    assert {item.bench for item in generator().read_points(POINTS)} == names


def test_make_lib_checks_the_benches():
    lines = [line.strip() for line in (ROOT / "Makefile").read_text().splitlines()]
    lib = lines[lines.index("lib: $(BIN)/jetty-sigma") + 1:lines.index("check: $(BIN)/jetty-sigma")]
    assert "$(BIN)/python benches/make_power_benches.py --check build/cells" in lib


@pytest.fixture(scope="module")
def built_cells():
    # the cell step runs before the tests; a missing table file of a cell that make check builds
    # is a failure
    missing = [cell for cell in CI_CELLS if not (BUILT / f"{cell}.npz").is_file()]
    if missing:
        pytest.fail(f"no cell tables for {', '.join(missing)} in {BUILT}: run 'jetty-sigma cells --cells "
                    f"{' '.join(CI_CELLS)} --out build/cells' first")
    return BUILT


def ci_points():
    names = {row["name"] for row in power_rows("ci")}
    return [item for item in generator().read_points(POINTS) if item.bench in names]


# CI characterises only the states of its own rows, so the benches of the other rows are compared by
# make lib, which runs make_power_benches.py --check on the whole build
@pytest.mark.built
@pytest.mark.parametrize("item", ci_points(), ids=lambda item: item.bench)
def test_bench_equals_the_generator(built_cells, item):
    committed = (ROOT / "benches" / f"{item.bench}.sp").read_text()
    assert generator().bench_text(item, built_cells) == committed


@pytest.mark.built
def test_generator_check_refuses_a_stale_bench(built_cells, tmp_path, monkeypatch):
    folder = tmp_path / "benches"
    folder.mkdir()
    item = ci_points()[0]
    point_list(folder, [item])
    (folder / f"{item.bench}.sp").write_text("* a bench of another build\n")
    module = generator()
    monkeypatch.setattr(module, "HERE", folder)
    monkeypatch.setattr(module, "POINTS", folder / "power_points.csv")
    with pytest.raises(module.PowerBenchError, match=f"^{item.bench}.sp differs from what the tables"):
        module.main(["--check", str(built_cells)])

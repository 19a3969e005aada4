#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

import make_power_benches as benches
from jetty_sigma import cells, kit, power, spice

SCRIPT = "power_error.py"


def run_folder(environment):
    if not environment.get("SIGNOFF_DIR"):
        raise benches.PowerBenchError(f"{SCRIPT}: SIGNOFF_DIR is not set")
    vdd = environment.get("SIGNOFF_VDD", "").strip()
    if not vdd:
        raise benches.PowerBenchError(f"{SCRIPT}: SIGNOFF_VDD is not set, so the corner's supply is unknown")
    try:
        value = float(vdd)
    except ValueError:
        raise benches.PowerBenchError(f"{SCRIPT}: SIGNOFF_VDD '{vdd}' is not a number") from None
    if abs(value - kit.Corner.vdd) > 1e-9:
        raise benches.PowerBenchError(f"{SCRIPT}: the corner's VDD is {vdd} V, and the tables hold "
                                      f"{kit.Corner.vdd:g} V only")
    return Path(environment["SIGNOFF_DIR"])


def same_circuit(deck, expected, point):
    """Fail unless the deck that ran holds the circuit of the generator's bench for the point."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise benches.PowerBenchError(f"the deck {deck} can't be read: {error.strerror or error}") from None
    ran, wanted = benches.circuit_lines(text), benches.circuit_lines(expected)
    if ran == wanted:
        return
    for number, (left, right) in enumerate(zip(ran, wanted)):
        if left != right:
            raise benches.PowerBenchError(f"{deck}: circuit line {number + 1} is '{left[:120]}', and the generator's "
                                          f"bench {point.bench} has '{right[:120]}' there: rerun {benches.GENERATOR} "
                                          "on these tables")
    raise benches.PowerBenchError(f"{deck} holds {len(ran)} circuit lines, and the generator's bench {point.bench} "
                                  f"{len(wanted)}: rerun {benches.GENERATOR} on these tables")


def read_columns(folder, where):
    try:
        return spice.parse_table(folder / benches.TABLE, where)
    except spice.SpiceError as error:
        raise benches.PowerBenchError(str(error)) from None


def arc_energies(point, tables, columns, where):
    """The Energy of each input edge's copy, settled as the cell step holds both edges of a point."""
    state = tables.state(point.state)
    window = benches.window(tables, state, point.slew_ns, point.load_pf)
    if "time" not in columns:
        raise benches.PowerBenchError(f"{where}: no column time")
    time = np.asarray(columns["time"])
    if time.dtype.kind == "c" or time.ndim != 1 or len(time) < 4 or time[-1] < window.stop * (1 - 1e-6):
        raise benches.PowerBenchError(f"{where}: time does not run to the end of the window at {window.stop:.4g} s")

    # both copies share the window, so each holds the current at its end for the same time
    energies, places = {}, {}
    for input_edge in cells.INPUT_EDGES:
        places[input_edge] = f"{where}, copy x_{input_edge}"
        energies[input_edge] = power.measure(columns, input_edge, cells.output_edge(state, input_edge),
                                             point.load_pf * 1e-12, kit.Corner.vdd,
                                             tables.final_leakage(state, input_edge), power.held(window),
                                             places[input_edge], benches.copy_names(input_edge), check=False)
    power.settled(energies, places)
    return state, energies


def energy_lines(point, tables, columns, where):
    state, energies = arc_energies(point, tables, columns, where)
    run, supply, step = {}, {}, {}
    for out_edge in cells.OUTPUT_EDGES:
        found = energies[cells.input_edge_for(state, out_edge)]
        run[out_edge], supply[out_edge] = found.internal, found.supply
        step[out_edge] = tables.at(state.key, f"energy_{out_edge}", point.slew_ns, point.load_pf) * 1e-12
    cycle = sum(abs(value) for value in run.values())
    floor = power.FLOOR_SHARE * sum(abs(value) for value in supply.values()) / power.ENERGY_SHARE

    # the step's own check, whose ratio to its allowance is the error in ENERGY_SHARE units
    capacitances = [energies[input_edge].capacitance for input_edge in cells.INPUT_EDGES]
    cycle_supply = sum(abs(value) for value in supply.values())
    ratio = power.floor_judge([step["rise"], step["fall"], *capacitances, cycle_supply],
                              [run["rise"], run["fall"], *capacitances, cycle_supply])[0]
    errors = {out_edge: float(ratio[number]) * power.ENERGY_SHARE * 100
              for number, out_edge in enumerate(cells.OUTPUT_EDGES)}
    lines = [f"slew_ns = {point.slew_ns:g}", f"load_pf = {point.load_pf:g}"]
    for out_edge in cells.OUTPUT_EDGES:
        lines += [f"energy_{out_edge}_step_fj = {step[out_edge] * 1e15:.6g}",
                  f"energy_{out_edge}_run_fj = {run[out_edge] * 1e15:.6g}",
                  f"supply_energy_{out_edge}_run_fj = {supply[out_edge] * 1e15:.6g}",
                  f"energy_{out_edge}_error_pct = {errors[out_edge]:.6g}"]
    lines += [f"energy_cycle_fj = {cycle * 1e15:.6g}", f"energy_floor_fj = {floor * 1e15:.6g}",
              f"energy_error_pct = {max(errors.values()):.6g}"]
    return lines


def capacitance_lines(point, tables, columns, where):
    state, energies = arc_energies(point, tables, columns, where)
    lines = [f"slew_ns = {point.slew_ns:g}", f"load_pf = {point.load_pf:g}"]
    errors = []
    for input_edge in cells.INPUT_EDGES:
        run = energies[input_edge].capacitance
        step = tables.at(state.key, f"capacitance_{input_edge}", point.slew_ns, point.load_pf) * 1e-12
        errors.append(abs(step - run) / run * 100)
        lines += [f"capacitance_{input_edge}_step_ff = {step * 1e15:.6g}",
                  f"capacitance_{input_edge}_run_ff = {run * 1e15:.6g}",
                  f"capacitance_{input_edge}_error_pct = {errors[-1]:.6g}"]
    lines.append(f"capacitance_error_pct = {max(errors):.6g}")
    return lines


def leakage_lines(point, tables, columns, where):
    count = len(tables.leakage_pw)
    run = power.read_leakage(columns, count, kit.Corner.vdd, where)
    lines, errors = [], []
    for index in range(count):
        step = tables.leakage_pw[index] * 1e-12
        errors.append(abs(step - run[index]) / run[index] * 100)
        lines += [f"leakage_{index}_step_pw = {step * 1e12:.6g}", f"leakage_{index}_run_pw = {run[index] * 1e12:.6g}"]
    lines.append(f"leakage_error_pct = {max(errors):.6g}")
    return lines


LINES = {"capacitance": capacitance_lines, "energy": energy_lines, "leakage": leakage_lines}


def report(argv, environment, points=benches.POINTS):
    if len(argv) != 3:
        raise benches.PowerBenchError(f"usage: {SCRIPT} CELL_TABLES_FOLDER BENCH")
    folder = run_folder(environment)
    point = benches.find_point(argv[2], points)
    tables = benches.cell_tables(argv[1], point.cell)
    deck = folder / "run.sp"
    same_circuit(deck, benches.bench_text(point, argv[1], tables), point)
    where = f"{deck} (bench {point.bench})"
    return LINES[point.kind](point, tables, read_columns(folder, where), where)


def main(argv, environment=os.environ, points=benches.POINTS):
    print("\n".join(report(argv, environment, points)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (benches.PowerBenchError, *benches.FAILURES) as error:
        print(f"{SCRIPT}: error: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import csv
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

import make_lvf_benches
from jetty_sigma import cells, edge, kit, logic, lookup, lvf, power, refine, spice

HERE = Path(__file__).resolve().parent
POINTS = HERE / "power_points.csv"
CELLS = HERE.parent / "build" / "cells"
GENERATOR = "benches/make_power_benches.py"
TABLE = "power.txt"

KINDS = ("capacitance", "energy", "leakage")
ARC_KINDS = ("capacitance", "energy")
POINT_COLUMNS = ("bench", "kind", "cell", "state", "slew_ns", "load_pf")

# A point closer than this share of an interval's width to a value of the power index, or to the
# interval's midpoint, where the step checked interpolation against a direct run, is not unseen.
CLEARANCE = lvf.CLEARANCE

# the lines that signoff puts around a deck, which the comparison of circuits leaves out
ADDED_LINE = re.compile(r"^\.(lib|inc\w*|temp|param)\b|^\.option\s+seed\s*=", re.IGNORECASE)

FAILURES = (lvf.LvfError, power.PowerError, cells.CellError, lookup.TableError, edge.EdgeError, logic.LogicError,
            spice.SpiceError, kit.KitError)


class PowerBenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    bench: str
    kind: str
    cell: str
    state: str = ""
    slew_ns: float = None
    load_pf: float = None


def bench_name(kind, cell, state=""):
    return f"leakage_{cell}" if kind == "leakage" else f"{kind}_{cell}_{cells._tag(state)}"


def _positive(word, column, where):
    try:
        value = float(word)
    except ValueError:
        raise PowerBenchError(f"{where}: {column} '{word}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise PowerBenchError(f"{where}: {column} {word} is not a positive number")
    return value


def read_points(path=POINTS):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PowerBenchError(f"the point list {path} can't be read: {error.strerror or error}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or tuple(word.strip() for word in rows[0]) != POINT_COLUMNS:
        raise PowerBenchError(f"{path}: the header must be {','.join(POINT_COLUMNS)}")
    points = []
    for number, row in enumerate(rows[1:], 2):
        where = f"{path} line {number}"
        if len(row) != len(POINT_COLUMNS):
            raise PowerBenchError(f"{where}: {len(row)} columns, not {len(POINT_COLUMNS)}")
        bench, kind, cell, state, slew, load = (word.strip() for word in row)
        if kind not in KINDS:
            raise PowerBenchError(f"{where}: the kind {kind!r} is none of {', '.join(KINDS)}")
        if kind == "leakage":
            if state or slew or load:
                raise PowerBenchError(f"{where}: a leakage bench runs every input vector at rest, so its state, "
                                      "slew_ns and load_pf must be empty")
            point = Point(bench, kind, cell)
        else:
            if not state:
                raise PowerBenchError(f"{where}: a {kind} bench needs the arc state it runs")
            point = Point(bench, kind, cell, state, _positive(slew, "slew_ns", where), _positive(load, "load_pf", where))
        if bench != bench_name(kind, cell, state):
            raise PowerBenchError(f"{where}: the {kind} bench of {cell} {state} must be named "
                                  f"{bench_name(kind, cell, state)}")
        points.append(point)
    if not points:
        raise PowerBenchError(f"{path}: no points")
    names = [point.bench for point in points]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise PowerBenchError(f"{path}: {', '.join(twice)} listed twice")
    return points


def find_point(bench, path=POINTS):
    for point in read_points(path):
        if point.bench == bench:
            return point
    raise PowerBenchError(f"unknown bench {bench}: {path} has no row of it")


class PowerTables:
    """The power tables of one cell beside its nominal arc tables, energies in pJ, capacitances in
    pF and leakage in pW."""

    def __init__(self, tables):
        self.nominal = tables
        self.cell = tables.cell
        self.where = tables.where
        self.shape = tables.shape
        arrays = tables.arrays
        missing = [name for name in ("power_slew_index", "power_load_index", "leakage_pw") if name not in arrays]
        if missing:
            raise PowerBenchError(f"{self.where} holds no power tables ({', '.join(missing)} missing): rerun the "
                                  "cell step")
        try:
            self.slews = lookup.index_axis(arrays["power_slew_index"], "power_slew_index")
            self.loads = lookup.index_axis(arrays["power_load_index"], "power_load_index")
        except lookup.TableError as error:
            raise PowerBenchError(f"{self.where}: {error}") from None
        self.owner = cells.Cell(self.cell, None, "", tables.ports, [])
        leakage = np.asarray(arrays["leakage_pw"], dtype=float)
        count = 2 ** len(tables.ports.inputs)
        if leakage.shape != (count,) or not np.all(np.isfinite(leakage)) or not np.all(leakage > 0):
            raise PowerBenchError(f"{self.where}: leakage_pw must hold {count} positive values, one for each input "
                                  f"vector, and it holds {leakage.ravel()[:8]}")
        self.leakage_pw = leakage

    def state(self, key):
        return self.nominal.state(key)

    def at(self, key, name, slew_ns, load_pf):
        """A power table of one state read bilinearly on the power index."""
        table = self.nominal.table(key, name)
        try:
            return lookup.bilinear(self.slews, self.loads, table, slew_ns, load_pf)
        except lookup.TableError as error:
            raise PowerBenchError(f"{self.where}: table {key}/{name}: {error}") from None

    def final_leakage(self, state, input_edge):
        """Leakage power in W of the vector that an input edge of a state leaves."""
        levels = state.levels(1 if input_edge == "rise" else 0)
        return float(self.leakage_pw[power.vector_index(self.owner, levels)]) * 1e-12


def cell_tables(folder, cell):
    return PowerTables(make_lvf_benches.cell_tables(folder, cell))


def unseen(point, tables):
    """Fail unless the point lies clear of every value and interval midpoint of the cell's power
    index on both axes."""
    if point.cell != tables.cell:
        raise PowerBenchError(f"{point.bench} is a bench of {point.cell}, not of {tables.cell}")
    try:
        lvf.off_index(point, tables.slews, tables.loads, f"the power index of {tables.cell}", refine.midpoint)
    except lvf.LvfError as error:
        reason = str(error).removeprefix(f"{point.bench}: ")
        raise PowerBenchError(f"benches/{point.bench}.sp at {point.slew_ns:g} ns and {point.load_pf:g} pF: "
                              f"{reason}") from None


def window(tables, state, slew_ns, load_pf):
    """The energy window of each input edge by power.arc_timing, with the nominal tables read at
    the point in place of a probe, joined into one run: the smaller maximum step and the longer
    settling time, the step rounded down and the settling time up."""
    probe = {quantity: tables.nominal.at(state.key, quantity, slew_ns, load_pf) * 1e-9
             for quantity in cells.QUANTITIES}
    rules = {}
    for input_edge in cells.INPUT_EDGES:
        try:
            rules[input_edge], _ = power.arc_timing(state, slew_ns, probe, input_edge, tables.shape)
        except cells.CellError as error:
            raise PowerBenchError(f"{tables.where} at {slew_ns:g} ns and {load_pf:g} pF: {error}") from None
    maximum = lvf._round(min(rule.maximum for rule in rules.values()), up=False)
    settle = lvf._round(max(rule.settle for rule in rules.values()), up=True)
    return replace(rules["rise"], start=cells.LEAD_STEPS * maximum, settle=settle, maximum=maximum)


def copy_names(input_edge):
    """The wrdata columns of the copy on one input edge, named as the step names those of its one copy."""
    return power.energy_names(input_edge, input_edge, f"vcell_{input_edge}")


def arc_vectors():
    names = [copy_names(input_edge) for input_edge in cells.INPUT_EDGES]
    return [group[part] for part in range(4) for group in names]


def leakage_vectors(count):
    return [f"i(vcell_{index})" for index in range(count)]


def head_lines(title, point, more):
    return [title,
            f"* written by {GENERATOR} for bench {point.bench} from the tables of the cell step;",
            "* edit the generator or benches/power_points.csv and rerun it, never this file",
            *more,
            ""]


def arc_text(tables, point):
    state = tables.state(point.state)
    unseen(point, tables)
    timing = window(tables, state, point.slew_ns, point.load_pf)
    vdd = spice.number(kit.Corner.vdd)
    title = (f"* {tables.cell} {point.state} {point.kind}, slew {point.slew_ns:g} ns, load {point.load_pf:g} pF, "
             "one copy on each input edge")
    lines = head_lines(title, point, [
        f"* cell {tables.cell}, state {point.state}, slew_ns {point.slew_ns:g}, load_pf {point.load_pf:g}",
        "* x_rise switches on in_rise and draws on vcell_rise alone, x_fall on in_fall and vcell_fall, each edge "
        "from the DC operating point",
        "* the side inputs are tied to vdd and vss, so that their gate currents stay out of the copies' supply charge",
        f"* window by the cell step's energy rule for both input edges, maximum step rounded down and settling time "
        f"up to {lvf.DIGITS} significant digits"])
    lines += [f".option {power.OPTIONS}",
              f"vdd vdd 0 dc {vdd}",
              "vss vss 0 dc 0"]
    lines += [f"vcell_{input_edge} cell_vdd_{input_edge} 0 dc {vdd}" for input_edge in cells.INPUT_EDGES]
    lines += cells.sources(tables.shape, point.slew_ns * 1e-9, timing, kit.Corner.vdd, cells.INPUT_EDGES)
    lines.append("")
    load = f"{point.load_pf * 1e-12:.6e}"
    for input_edge in cells.INPUT_EDGES:
        nets = power.nets(tables.owner, state.levels(0), f"y_{input_edge}", f"cell_vdd_{input_edge}", state.pin,
                          cells.input_net(input_edge))
        lines += [f"x_{input_edge} {nets} {tables.cell}", f"cload_{input_edge} y_{input_edge} 0 {load}"]
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {timing.maximum:.2e} {timing.stop:.6e} 0 {timing.maximum:.2e}",
              f"wrdata {TABLE} {' '.join(arc_vectors())}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def leakage_text(tables, point):
    every = power.vectors(tables.owner)
    vdd = spice.number(kit.Corner.vdd)
    title = f"* {tables.cell} leakage, one copy for each of {len(every)} input vectors"
    lines = head_lines(title, point, [
        f"* cell {tables.cell}, inputs {' '.join(tables.owner.ports.inputs)}",
        "* copy k holds input vector k, the first input its most significant bit, and draws on vcell_k alone",
        "* the inputs are tied to vdd and vss and each output is left open"])
    lines += [f".option {power.OPTIONS}",
              f"vdd vdd 0 dc {vdd}",
              "vss vss 0 dc 0"]
    lines += [f"vcell_{index} cell_vdd_{index} 0 dc {vdd}" for index in range(len(every))]
    lines.append("")
    lines += [f"x{index} {power.nets(tables.owner, levels, f'y_{index}', f'cell_vdd_{index}')} {tables.cell}"
              for index, levels in enumerate(every)]
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              f"wrdata {TABLE} {' '.join(leakage_vectors(len(every)))}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def bench_text(point, folder=CELLS, tables=None):
    tables = cell_tables(folder, point.cell) if tables is None else tables
    if point.cell != tables.cell:
        raise PowerBenchError(f"{point.bench} is a bench of {point.cell}, not of {tables.cell}")
    return leakage_text(tables, point) if point.kind == "leakage" else arc_text(tables, point)


def circuit_lines(text):
    """The lines of a deck that make its circuit and analysis: no title, comments, blank lines,
    .end, nor the model, temperature and parameter lines that signoff adds."""
    found = []
    for raw in text.splitlines()[1:]:
        line = " ".join(raw.split())
        if not line or line.startswith("*") or line.lower() == ".end" or ADDED_LINE.match(line):
            continue
        found.append(line)
    return found


def committed(folder=HERE):
    return sorted(path for kind in KINDS for path in Path(folder).glob(f"{kind}_*.sp"))


def main(argv):
    check = argv[:1] == ["--check"]
    argv = argv[1:] if check else argv
    if len(argv) > 1:
        raise PowerBenchError("usage: make_power_benches.py [--check] [CELL_TABLES_FOLDER]")
    folder = Path(argv[0]) if argv else CELLS
    points = read_points(POINTS)
    tables = {}
    for point in points:
        if point.cell not in tables:
            tables[point.cell] = cell_tables(folder, point.cell)
    texts = {HERE / f"{point.bench}.sp": bench_text(point, folder, tables[point.cell]) for point in points}

    # --check compares every committed bench with the tables of a whole build and writes nothing
    if check:
        stale = [path.name for path, text in texts.items() if not path.is_file() or path.read_text() != text]
        if stale:
            verb = "differs" if len(stale) == 1 else "differ"
            raise PowerBenchError(f"{', '.join(stale)} {verb} from what the tables in {folder} give: rerun "
                                  f"{GENERATOR} and commit the benches")
        extra = [path.name for path in committed(HERE) if path not in texts]
        if extra:
            raise PowerBenchError(f"{', '.join(extra)} in {HERE} have no row in {POINTS.name}: remove them or list "
                                  "their points")
        print(f"make_power_benches.py: every bench equals the tables in {folder}")
        return 0
    for point in points:
        (HERE / f"{point.bench}.sp").write_text(texts[HERE / f"{point.bench}.sp"])
        if point.kind == "leakage":
            print(f"{point.bench}.sp: one copy of {point.cell} for each input vector")
        else:
            print(f"{point.bench}.sp: one copy of {point.cell} on each input edge in state {point.state} at "
                  f"{point.slew_ns:g} ns and {point.load_pf:g} pF")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (PowerBenchError, *FAILURES) as error:
        print(f"make_power_benches.py: error: {error}", file=sys.stderr)
        sys.exit(1)

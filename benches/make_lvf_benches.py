#!/usr/bin/env python3
import math
import sys
from pathlib import Path

from jetty_sigma import cells, edge, lvf

HERE = Path(__file__).resolve().parent
POINTS = HERE / "lvf_points.csv"
CELLS = HERE.parent / "build" / "cells"
REPORT = HERE.parent / "reports" / "lvf_rows.md"


def cell_tables(folder, cell):
    tables = lvf.CellTables.load(folder, cell)

    # tables of another input edge than the one the step now draws are stale
    if tables.shape != tuple(tuple(float(value) for value in pair) for pair in edge.CHOSEN):
        raise lvf.LvfError(f"{tables.where} was built with another input edge than edge.CHOSEN: rerun the "
                           "cell step")
    return tables


def bench_text(point, folder, tables=None):
    tables = cell_tables(folder, point.cell) if tables is None else tables
    lvf.unseen(point, tables)
    return lvf.deck_text(tables, point)


def digits(value):
    """Three significant digits, and no exponent."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    return f"{value:.{max(0, 2 - math.floor(math.log10(abs(value))))}f}"


def table_lines(head, rows):
    return (["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
            + ["| " + " | ".join(row) + " |" for row in rows])


def report_text(points, tables):
    """The point of each bench with the Liberty intervals and model sigmas there, and the swap
    figures of each cell whose rows judge more than one arc state."""
    rows = []
    for point in points:
        own = tables[point.cell]
        places = [lvf.interval(value, axis) for out_edge in cells.OUTPUT_EDGES
                  for value, axis in zip((point.slew_ns, point.load_pf), own.indexes[out_edge])]
        sigma = lvf.swap_figures(point, own).sigma
        rows.append([point.bench, point.cell, point.state, f"{point.slew_ns:g}", f"{point.load_pf:g}", *places,
                     *(digits(sigma[quantity] * 1e12) for quantity in lvf.QUANTITIES)])
    lines = ["# LVF rows",
             "",
             f"This file is written by {lvf.GENERATOR} from the tables of the cell step and must not be edited. "
             "Change benches/lvf_points.csv or the generator and run it again.",
             "",
             "## Points",
             "",
             "The interval columns name the interval of the Liberty index of the rise or the fall tables that holds "
             "the point on its slew or load axis. The sigmas are those of the tables at the point, in ps.",
             "",
             *table_lines(["Bench", "Cell", "State", "Slew (ns)", "Load (pF)", "Rise slew", "Rise load",
                           "Fall slew", "Fall load", "σ cell_rise", "σ cell_fall", "σ rise_transition",
                           "σ fall_transition"], rows),
             "",
             "## Swap figures",
             "",
             "A writer that swaps the rise and fall sigma of an arc shows most in the row whose two model sigmas lie "
             "furthest apart at its point. The gap of a pair a and b is |a − b| / max("
             f"{lvf.SHARE:g} min(a, b), {lvf.FLOOR * 1e12:g} ps), and the figure of a row is the larger gap of its "
             "delay pair and its transition pair. tests/test_lvf.py requires the CI configuration to hold the "
             "sg13g2_mux2_2 row with the largest figure."]
    order = list(dict.fromkeys(point.cell for point in points))
    shown = [cell for cell in order if len({point.state for point in points if point.cell == cell}) > 1]
    if not shown:
        lines += ["", "No cell of the point list has rows of more than one arc state."]
    for cell in shown:
        chosen, figures = lvf.swap_arc([point for point in points if point.cell == cell], tables[cell])
        largest = next(found for found in figures if found.point == chosen)
        lines += ["", f"### {cell}", "",
                  *table_lines(["Bench", "State", "Delay gap", "Transition gap", "Figure"],
                               [[found.point.bench, found.point.state, digits(found.delay),
                                 digits(found.transition), digits(found.figure)] for found in figures]),
                  "",
                  f"The largest figure of {cell} is that of {chosen.bench}, {digits(largest.figure)}."]
    return "\n".join(lines) + "\n"


def main(argv):
    check = argv[:1] == ["--check"]
    argv = argv[1:] if check else argv
    if len(argv) > 1:
        raise lvf.LvfError("usage: make_lvf_benches.py [--check] [CELL_TABLES_FOLDER]")
    folder = Path(argv[0]) if argv else CELLS
    points = lvf.read_points(POINTS)
    tables = {}
    for point in points:
        if point.cell not in tables:
            tables[point.cell] = cell_tables(folder, point.cell)
    texts = {HERE / f"{point.bench}.sp": bench_text(point, folder, tables[point.cell]) for point in points}
    texts[REPORT] = report_text(points, tables)

    # --check compares every committed bench and the report with the tables of a whole build and
    # writes nothing
    if check:
        stale = [path.name for path, text in texts.items() if not path.is_file() or path.read_text() != text]
        if stale:
            verb = "differs" if len(stale) == 1 else "differ"
            raise lvf.LvfError(f"{', '.join(stale)} {verb} from what the tables in {folder} give: rerun "
                               "benches/make_lvf_benches.py and commit the benches and the report")
        print(f"make_lvf_benches.py: every bench and the report equal the tables in {folder}")
        return 0
    for point in points:
        (HERE / f"{point.bench}.sp").write_text(texts[HERE / f"{point.bench}.sp"])
        print(f"{point.bench}.sp: {lvf.COPIES} copies of {point.cell} on each input edge in state {point.state} "
              f"at {point.slew_ns:g} ns and {point.load_pf:g} pF")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(texts[REPORT])
    print(f"{REPORT.name}: {len(points)} points")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (lvf.LvfError, edge.EdgeError) as error:
        print(f"make_lvf_benches.py: error: {error}", file=sys.stderr)
        sys.exit(1)

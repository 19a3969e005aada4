#!/usr/bin/env python3
import sys
from pathlib import Path

from jetty_sigma import edge, lvf

HERE = Path(__file__).resolve().parent
POINTS = HERE / "lvf_points.csv"
CELLS = HERE.parent / "build" / "cells"


def bench_text(point, folder):
    tables = lvf.CellTables.load(folder, point.cell)

    # tables of another input edge than the one the step now draws are stale
    if tables.shape != tuple(tuple(float(value) for value in pair) for pair in edge.CHOSEN):
        raise lvf.LvfError(f"{tables.where} was built with another input edge than edge.CHOSEN: rerun the "
                           "cell step")
    lvf.unseen(point, tables)
    return lvf.deck_text(tables, point)


def main(argv):
    check = argv[:1] == ["--check"]
    argv = argv[1:] if check else argv
    if len(argv) > 1:
        raise lvf.LvfError("usage: make_lvf_benches.py [--check] [CELL_TABLES_FOLDER]")
    folder = Path(argv[0]) if argv else CELLS

    # --check compares every committed bench with the tables of a whole build and writes nothing
    if check:
        stale = [point.bench for point in lvf.read_points(POINTS)
                 if (HERE / f"{point.bench}.sp").read_text() != bench_text(point, folder)]
        if stale:
            raise lvf.LvfError(f"{', '.join(stale)} differ from what the tables in {folder} give: rerun "
                               "benches/make_lvf_benches.py and commit the benches")
        print(f"make_lvf_benches.py: every bench equals the tables in {folder}")
        return 0
    for point in lvf.read_points(POINTS):
        (HERE / f"{point.bench}.sp").write_text(bench_text(point, folder))
        print(f"{point.bench}.sp: {lvf.COPIES} copies of {point.cell} on each input edge in state {point.state} "
              f"at {point.slew_ns:g} ns and {point.load_pf:g} pF")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (lvf.LvfError, edge.EdgeError) as error:
        print(f"make_lvf_benches.py: error: {error}", file=sys.stderr)
        sys.exit(1)

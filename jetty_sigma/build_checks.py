import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

from . import cells, lvf, pending

# the cell whose rise and fall sigmas the swap fault exchanges on one arc
SWAP_CELL = "sg13g2_mux2_2"
ENDS = (("slew", 0, "first"), ("slew", -1, "last"), ("load", 0, "first"), ("load", -1, "last"))
# the ends that each cell's main rows must reach, beside the four that the rows of a
# configuration reach together: light loads and slow slews, where an LVF error shows most
CELL_ENDS = (("load", 0, "first"), ("slew", -1, "last"))
# the pending row that names the ends of the Liberty indexes that a cell's rows do not reach yet
END_ROW = "unbuilt:rows:lvf_end_intervals"


class BuildCheckError(RuntimeError):
    pass


def read_summary(folder):
    path = Path(folder) / "summary.json"
    try:
        summary = json.loads(path.read_text())
    except OSError as error:
        raise BuildCheckError(f"the cell step's summary {path} can't be read: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise BuildCheckError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(summary, dict) or not isinstance(summary.get("cells"), dict) or not summary["cells"]:
        raise BuildCheckError(f"{path} records no cell")
    return summary


def read_rows(path):
    """The lvf rows of a configuration and its benches by name."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise BuildCheckError(f"configuration {path} can't be read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise BuildCheckError(f"configuration {path} is not valid TOML: {error}") from None
    rows = [row for row in data.get("spec", []) if str(row.get("name", "")).startswith("lvf_")]
    benches = {bench.get("name"): bench for bench in data.get("bench", [])}
    for row in rows:
        if row.get("figure") != f"{row['name']}.lvf_error" or row["name"] not in benches:
            raise BuildCheckError(f"configuration {path}: the lvf row {row['name']} must have the figure "
                                  f"{row['name']}.lvf_error and a bench of its name")
    return [row["name"] for row in rows]


def points_of(names, points, where):
    by_bench = {point.bench: point for point in points}
    missing = [name for name in names if name not in by_bench]
    if missing:
        raise BuildCheckError(f"{where}: the point list has no point of {', '.join(missing)}")
    return [by_bench[name] for name in names]


def cell_verdicts(summary, rows):
    """Failures of the cell step's own checks: a cell left out without a pending row that names
    it with its measured error, and any miss of the second simulations, the window checks or the
    power part."""
    failures = []
    missed = [row.key.replace("/", ":").split(":")[1:] for row in rows if row.key.startswith("missed:")]
    for name, cell in sorted(summary["cells"].items()):
        copy = cell.get("netlist")
        if copy is None:
            failures.append(f"{name} records no comparison of its netlist copy with the kit's text")
        elif not copy.get("equal", False):
            failures.append(f"{name} tables come from an edited netlist copy, {copy.get('copy')}, which differs from "
                            f"the kit's text at line {copy.get('line')}")
        if not cell.get("interpolation_met"):
            if not any(name in parts for parts in missed):
                failures.append(f"{name} is left out of the tables ({cell.get('left_out') or 'no reason recorded'}) "
                                "and no missed: row of signoff/pending names it with its measured error")
            continue
        # The step has judged each comparison already; its verdicts are read here and never judged again.
        second = cell.get("second_simulations")
        if second is None:
            failures.append(f"{name} has no second simulations: a build around one point is no whole build")
        elif not second.get("met", False):
            figures = ", ".join(f"{figure} {found['error']:.2%} on {found['quantity']}"
                                for figure, found in sorted(second.get("figures", {}).items()))
            sense = "the same" if second.get("delvto_same_sense") else "opposite"
            failures.append(f"{name} second simulations not met: {figures or 'no figures recorded'}, against "
                            f"{second.get('bound', 0):.0%}; gate source and delvto of {sense} sense")
            for item in second.get("settled", []):
                if not item["met"]:
                    failures.append(f"{name} window check of {item['state']} at {item['slew_ns']:g} ns and "
                                    f"{item['load_pf']:g} pF not met: nominal {item['nominal']['error']:.3%}, sigma "
                                    f"{item['sigma']['error']:.3%}, bounds {item['bound'][0]:.1%} and "
                                    f"{item['bound'][1]:.1%}")
            for item in second.get("cut", []):
                if not item["met"]:
                    failures.append(f"{name} kept transistors against the whole netlist in {item['state']} not met: "
                                    f"{item['sigma']['error']:.2%} against {item['bound']:.0%}")
        found = cell.get("power")
        if found is None:
            failures.append(f"{name} has no power record")
            continue
        if not found.get("met", False):
            failures.append(f"{name} power tables: {found.get('missed') or 'not met'}")
        checks = found.get("second_simulations") or {}
        if not checks.get("met", False):
            parts = [part for part in ("noise", "window", "hand")
                     if checks.get(part) is not None and not checks[part].get("met", False)]
            failures.append(f"{name} power second simulations not met: {', '.join(parts) or 'no part recorded'}")
    return failures


def names(text, word):
    """Whether text names word as a whole word, so that a longer name does not stand for it."""
    return re.search(rf"(?<!\w){re.escape(word)}(?!\w)", text) is not None


def end_gaps(points, tables, ends):
    """The ends of each output edge's Liberty index that none of the points reaches, as text."""
    gaps = []
    for out_edge in cells.OUTPUT_EDGES:
        for axis, end, word in ends:
            number = 0 if axis == "slew" else 1
            reached = False
            for point in points:
                index = tables[point.cell].indexes[out_edge][number]
                value = point.slew_ns if axis == "slew" else point.load_pf
                if (value < index[1]) if end == 0 else (value > index[-2]):
                    reached = True
            if not reached:
                gaps.append(f"the {word} {axis} interval of the {out_edge} tables")
    return gaps


def row_checks(points, tables, whole, rows):
    """Failures of the rows of a configuration against the tables of its build."""
    failures = []
    for point in points:
        try:
            lvf.unseen(point, tables[point.cell])
        except lvf.LvfError as error:
            failures.append(str(error))
    places = [(point.cell, point.state, point.slew_ns, point.load_pf) for point in points]
    if len(set(places)) != len(places):
        failures.append("two rows judge one state at one point")
    failures += [f"no row reaches {gap}" for gap in end_gaps(points, tables, ENDS)]

    # the rows cover every state that the build characterised; a whole build holds every arc state
    judged = {(point.cell, point.state) for point in points}
    for cell, found in sorted(tables.items()):
        built = set(found.keys())
        if whole and built != set(found.meta["all_states"]):
            failures.append(f"{cell}: the build holds {len(built)} of its {len(found.meta['all_states'])} arc states, "
                            "not the whole cell")
        lacking = sorted(key for key in built if (cell, key) not in judged)
        if lacking:
            failures.append(f"{cell}: no row judges {', '.join(lacking)}")

    if whole:
        gaps = {}
        others = tuple(end for end in ENDS if end not in CELL_ENDS)
        for cell in sorted(tables):
            mine = [point for point in points if point.cell == cell]
            failures += [f"{cell}: no row reaches {gap}" for gap in end_gaps(mine, tables, CELL_ENDS)]
            found = end_gaps(mine, tables, others)
            if found:
                gaps[cell] = found
        failures += listed_gaps(gaps, rows)
    return failures


def listed_gaps(gaps, rows):
    """The ends that a cell's rows do not reach must stand in the pending row END_ROW, which
    names each such cell, and that row must go once every cell reaches all its ends."""
    row = {item.key: item for item in rows}.get(END_ROW)
    if not gaps:
        return [f"{END_ROW} stands in signoff/pending, but every cell's rows reach every end of its indexes"] \
            if row else []
    if row is None:
        return [f"{cell}: no row reaches {', '.join(found)}, and signoff/pending has no row {END_ROW}"
                for cell, found in sorted(gaps.items())]
    return [f"{cell}: no row reaches {', '.join(found)}, and the pending row {END_ROW} does not name {cell}"
            for cell, found in sorted(gaps.items()) if not names(row.reason, cell)]


def swap_check(main_points, ci_points, tables, rows, swap_cell=SWAP_CELL):
    """The CI configuration holds the swap arc, the main row of the swap cell whose model sigmas
    lie furthest apart, as its one row of that cell; while the CI run lacks the cell, its pending
    row names that row instead."""
    mine = [point for point in main_points if point.cell == swap_cell]
    if not mine or swap_cell not in tables:
        return [f"the main rows or the build lack {swap_cell}, from which the swap arc is chosen"]
    try:
        chosen, _ = lvf.swap_arc(mine, tables[swap_cell])
    except lvf.LvfError as error:
        return [str(error)]
    ci = [point for point in ci_points if point.cell == swap_cell]
    if ci:
        if [point.bench for point in ci] != [chosen.bench]:
            return [f"the CI rows of {swap_cell} are {', '.join(point.bench for point in ci)}, not the swap arc "
                    f"{chosen.bench}"]
        return []
    row = {item.key: item for item in rows}.get(f"unbuilt:ci:{swap_cell}")
    if row is None:
        return [f"the CI configuration has no row of {swap_cell}, and signoff/pending has no row unbuilt:ci:{swap_cell}"]
    if not names(row.reason, chosen.bench):
        return [f"the pending row unbuilt:ci:{swap_cell} does not name the swap arc {chosen.bench}"]
    return []


def check(folder, configuration, points_path, pending_path, whole=False, ci_configuration=None, swap_cell=SWAP_CELL):
    """Every failure of a build and the rows of its configuration."""
    summary = read_summary(folder)
    try:
        rows = pending.check(pending_path, pending.default_configurations(str(Path(configuration).parent)))
    except pending.PendingError as error:
        raise BuildCheckError(str(error)) from None
    failures = cell_verdicts(summary, rows)
    try:
        points = lvf.read_points(points_path)
        chosen = points_of(read_rows(configuration), points, configuration)
        tables = {cell: lvf.CellTables.load(folder, cell) for cell in sorted(summary["cells"])
                  if summary["cells"][cell].get("interpolation_met")}
    except lvf.LvfError as error:
        raise BuildCheckError(str(error)) from None
    outside = sorted({point.cell for point in chosen} - set(tables))
    if outside:
        failures.append(f"the rows judge {', '.join(outside)}, which the build in {folder} does not hold")
        chosen = [point for point in chosen if point.cell in tables]
    failures += row_checks(chosen, tables, whole, rows)
    if whole:
        if ci_configuration is None:
            raise BuildCheckError("a whole build is checked against the CI configuration too, for its swap arc")
        ci = points_of(read_rows(ci_configuration), points, ci_configuration)
        failures += swap_check(chosen, ci, tables, rows, swap_cell)
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetty_sigma.build_checks",
                                     description="Fail a build whose cell step or rows miss.")
    parser.add_argument("--cells", default="build/cells", help="folder of the cell step's tables")
    parser.add_argument("--configuration", required=True, help="signoff configuration of the build's rows")
    parser.add_argument("--points", default="benches/lvf_points.csv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--whole", action="store_true",
                        help="the build is the whole cell step: every arc state, each cell's ends, the swap arc")
    parser.add_argument("--ci-configuration", help="CI configuration, whose swap-arc row a whole build checks")
    args = parser.parse_args(argv)
    try:
        failures = check(args.cells, args.configuration, args.points, args.pending, args.whole,
                         args.ci_configuration)
    except BuildCheckError as error:
        print(f"build_checks: error: {error}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"build_checks: FAILED: {failure}")
    if failures:
        print(f"build_checks: {len(failures)} failures in {args.cells} against {args.configuration}")
        return 1
    print(f"build_checks: the cells of {args.cells} and the rows of {args.configuration} pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUT = HERE / "cell_indexes.json"
CELLS = HERE.parent / "build" / "cells"
GENERATOR = "benches/make_cell_indexes.py"


class StartIndexError(RuntimeError):
    pass


def indexes(folder):
    """The refined indexes of every cell of a whole build, as the cell step's summary holds them."""
    path = Path(folder) / "summary.json"
    try:
        summary = json.loads(path.read_text())
    except OSError as error:
        raise StartIndexError(f"{path} can't be read: {error}: run the cell step first") from None
    except json.JSONDecodeError as error:
        raise StartIndexError(f"{path} is not valid JSON: {error}") from None
    cells = {}
    for name, record in sorted(summary.get("cells", {}).items()):
        if not record.get("interpolation_met"):
            raise StartIndexError(f"{name} in {path} did not meet its interpolation bound, so its indexes are no start")
        if record.get("states") is None or len(record["states"]) != len(record.get("all_states", [])):
            raise StartIndexError(f"{name} in {path} holds {len(record.get('states') or [])} of "
                              f"{len(record.get('all_states', []))} states: the start needs a whole build")
        cells[name] = {"liberty": record["liberty_index"], "sensitivity": record["sensitivity_index"]}
    if not cells:
        raise StartIndexError(f"{path} holds no cell")
    return {"written_by": f"{GENERATOR} from the cell step's summary of a whole build; rerun it, never edit this file",
            "cells": cells}


def text(folder):
    return json.dumps(indexes(folder), indent=1, sort_keys=True) + "\n"


def main(argv):
    check = argv[:1] == ["--check"]
    argv = argv[1:] if check else argv
    if len(argv) > 1:
        raise StartIndexError("usage: make_cell_indexes.py [--check] [CELL_TABLES_FOLDER]")
    folder = Path(argv[0]) if argv else CELLS

    # --check compares the committed file with the indexes of a whole build and writes nothing
    if check:
        if not OUT.is_file() or OUT.read_text() != text(folder):
            raise StartIndexError(f"{OUT.name} differs from the indexes in {folder}: rerun benches/make_cell_indexes.py "
                              "and commit the file")
        print(f"make_cell_indexes.py: {OUT.name} equals the indexes in {folder}")
        return 0
    OUT.write_text(text(folder))
    print(f"{OUT.name}: the indexes of {', '.join(indexes(folder)['cells'])} from {folder}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except StartIndexError as error:
        print(f"make_cell_indexes.py: error: {error}", file=sys.stderr)
        sys.exit(1)

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
INDEX = {"slews": [0.0186, 0.1, 2.5074], "loads": [0.001, 0.3]}


def generator(monkeypatch, tmp_path):
    path = ROOT / "benches" / "make_cell_indexes.py"
    spec = importlib.util.spec_from_file_location("make_cell_indexes", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "OUT", tmp_path / "cell_indexes.json")
    return module


def summary(folder, met=True, states=("A",)):
    record = {"interpolation_met": met, "states": [{"key": key} for key in states], "all_states": ["A"],
              "liberty_index": {"rise": INDEX, "fall": INDEX}, "sensitivity_index": {"A": {"rise": INDEX, "fall": INDEX}}}
    folder.mkdir(exist_ok=True)
    (folder / "summary.json").write_text(json.dumps({"cells": {"cell_a": record}}))
    return folder


def test_indexes_of_a_whole_build_are_written_and_checked(monkeypatch, tmp_path):
    module = generator(monkeypatch, tmp_path)
    folder = summary(tmp_path / "cells")
    assert module.main([str(folder)]) == 0
    written = json.loads(module.OUT.read_text())
    assert written["cells"]["cell_a"]["sensitivity"]["A"]["fall"] == INDEX
    assert "make_cell_indexes.py" in written["written_by"]
    assert module.main(["--check", str(folder)]) == 0


def test_check_fails_on_a_file_of_another_build(monkeypatch, tmp_path):
    module = generator(monkeypatch, tmp_path)
    module.main([str(summary(tmp_path / "cells"))])
    other_index = dict(INDEX, loads=[0.001, 0.2, 0.3])
    other = tmp_path / "other"
    other.mkdir()
    record = json.loads((tmp_path / "cells" / "summary.json").read_text())
    record["cells"]["cell_a"]["liberty_index"]["rise"] = other_index
    (other / "summary.json").write_text(json.dumps(record))
    with pytest.raises(module.StartIndexError, match="differs from the indexes"):
        module.main(["--check", str(other)])


def written(text):
    def make(folder):
        (folder / "summary.json").write_text(text)
        return folder
    return make


@pytest.mark.parametrize("make, message", [
    (lambda folder: folder, "can't be read"),
    (written("{\"cells\": "), "not valid JSON"),
    (lambda folder: summary(folder, met=False), "did not meet its interpolation bound"),
    (lambda folder: summary(folder, states=()), "holds 0 of 1 states"),
    (written("{\"cells\": {}}"), "holds no cell"),
], ids=["missing", "garbled", "missed", "part of the states", "no cell"])
def test_generator_fails_on_a_build_that_is_no_start(monkeypatch, tmp_path, make, message):
    module = generator(monkeypatch, tmp_path)
    folder = tmp_path / "cells"
    folder.mkdir()
    with pytest.raises(module.StartIndexError, match=message):
        module.main([str(make(folder))])
    assert not module.OUT.exists()

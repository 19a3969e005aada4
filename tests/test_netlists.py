import json
import string
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jetty_sigma import cells, kit, logic, netlists, refine

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "buf_8_length_doubled.sh"

CASES = Path(__file__).resolve().parent / "cases" / "netlists"
CELL = string.Template((CASES / "cell_a.spice").read_text())


def cell(width="740.00n", fingers="1"):
    return CELL.substitute(width=width, fingers=fingers)


def test_buf_8_output_device_is_eight_fingers():
    found = {transistor.name: transistor for transistor in netlists.transistors("sg13g2_buf_8")}
    assert sorted(found) == ["XN0", "XN1", "XP0", "XP1"]
    output = found["XN1"]
    assert output.device == "sg13_lv_nmos"
    assert output.width == pytest.approx(5.92e-6, rel=1e-12)
    assert output.length == pytest.approx(130e-9, rel=1e-12)
    assert (output.fingers, output.multiplier) == (8, 1)
    assert (output.drain, output.gate, output.source, output.bulk) == ("X", "net1", "VSS", "VSS")
    assert found["XP1"].width == pytest.approx(8.96e-6, rel=1e-12) and found["XP1"].fingers == 8


def test_every_cell_of_the_set_holds_single_kit_devices():
    for name in netlists.CELLS:
        found = netlists.transistors(name)
        assert {transistor.device for transistor in found} == set(kit.DEVICES), name
        assert all(transistor.multiplier == 1 and transistor.fingers >= 1 for transistor in found), name


def test_continuation_lines_are_joined():
    found = netlists.transistors("cell_a", cell())
    assert [transistor.name for transistor in found] == ["XN0", "XP0"]
    assert found[0].width == pytest.approx(0.74e-6, rel=1e-12)
    assert found[1].multiplier == 1


@pytest.mark.parametrize("text, message", [
    (cell(), "cell_b is not defined"),
    (cell().replace(".ends\n", ""), "has no .ends"),
    (cell() + cell(), "defined twice"),
    (cell(width="0.74q"), "'0.74q' is not a size"),
    (cell(width="0.74um"), "is not a size"),
    (cell().replace(" w=740.00n", ""), "no w="),
    (cell().replace("ng=1 m=1\n", "m=1\n", 1), "no ng="),
    (cell().replace("VSS sg13_lv_nmos", "VSS nokit_nmos"), "expected four nodes"),
    (cell().replace("XN0 Y A VSS VSS", "XN0 Y A VSS"), "expected four nodes"),
    (cell().replace("XN0 ", "MN0 "), "only subcircuit instances"),
], ids=["missing cell", "no ends", "twice", "garbled unit", "two-letter unit", "no width", "no fingers",
        "unknown device", "three nodes", "not an instance"])
def test_garbled_netlist_fails(text, message):
    name = "cell_b" if message.startswith("cell_b") else "cell_a"
    with pytest.raises(netlists.NetlistError, match=message):
        netlists.transistors(name, text)


@pytest.mark.parametrize("width, fingers", [("0.74.1u", "1"), ("740.00n", "1x"), ("0u", "1"), ("740.00n", "0")],
                         ids=["two points", "garbled count", "zero width", "zero fingers"])
def test_impossible_size_fails_with_a_netlist_error(width, fingers):
    with pytest.raises(netlists.NetlistError, match="XN0"):
        netlists.transistors("cell_a", cell(width, fingers))


def test_missing_ends_before_the_next_cell_is_named():
    text = cell().replace(".ends\n", "") + cell().replace("cell_a", "cell_b")
    with pytest.raises(netlists.NetlistError, match="cell_a has no .ends"):
        netlists.transistors("cell_a", text)


# netlist copies against the kit

def fault_edit(path):
    """The length fault's own edit, the lines of its script under 'double one length', applied to
    the copy at path."""
    lines = FAULT.read_text().splitlines()
    start = lines.index("# double one length") + 1
    edit = lines[start:lines.index("", start)]
    assert any(line.startswith("sed -i") for line in edit), edit
    subprocess.run(["bash", "-c", "\n".join(["set -euo pipefail", f"copy={path}"] + edit)], check=True)


def xn1_line(path):
    return next(number for number, line in enumerate(path.read_text().splitlines(), start=1)
                if line.startswith("XN1 "))


def kit_file(folder, text=None):
    path = folder / "nokit_stdcell.spice"
    path.write_text(cell() if text is None else text)
    return path


def synthetic_copy(folder, text):
    path = folder / "cell_a.spice"
    path.write_text(text)
    return path


def test_every_copy_of_the_kit_equals_its_text(tmp_path, capsys):
    for name in netlists.CELLS:
        path = netlists.copy(name, tmp_path)
        found = netlists.compare(name, path.read_text(), path)
        assert found.equal and found.line is None, found
        assert found.kit == str(kit.stdcell_spice())
    assert netlists.main(["--check", *netlists.CELLS, "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert all(f"netlists: {name}: {netlists.copy_path(name, tmp_path)} equals the kit's text" in out
               for name in netlists.CELLS)


def test_length_fault_makes_the_copy_differ_and_the_check_name_the_cell(tmp_path, capsys):
    path = netlists.copy("sg13g2_buf_8", tmp_path)
    fault_edit(path)
    assert netlists.copy("sg13g2_buf_8", tmp_path).read_text() == path.read_text()

    found = netlists.check("sg13g2_buf_8", tmp_path)
    assert not found.equal
    assert found.line == xn1_line(path)
    assert found.copy_line.startswith("XN1 ") and " l=260.00n " in found.copy_line
    assert found.kit_line == found.copy_line.replace(" l=260.00n ", " l=130.00n ")

    assert netlists.main(["--check", "sg13g2_buf_8", "--build", str(tmp_path)]) == 1
    out, error = capsys.readouterr()
    assert f"sg13g2_buf_8: {path} differs from the kit's text at line {found.line}" in out
    assert "l=260.00n" in out and "l=130.00n" in out
    assert "the netlist copies of sg13g2_buf_8 differ" in error


@pytest.mark.parametrize("names", [("sg13g2_inv_1", "sg13g2_buf_8"), ("sg13g2_buf_8", "sg13g2_inv_1")],
                         ids=["edited last", "edited first"])
def test_one_edited_copy_among_equal_ones_fails_in_either_order(tmp_path, capsys, names):
    for name in names:
        netlists.copy(name, tmp_path)
    fault_edit(netlists.copy_path("sg13g2_buf_8", tmp_path))
    assert netlists.main(["--check", *names, "--build", str(tmp_path)]) == 1
    out, error = capsys.readouterr()
    assert "sg13g2_inv_1.spice equals the kit's text" in out
    assert "sg13g2_buf_8.spice differs from the kit's text" in out
    assert "the netlist copies of sg13g2_buf_8 differ" in error


def test_missing_copy_fails_and_names_the_cell(tmp_path, capsys):
    netlists.copy("sg13g2_inv_1", tmp_path)
    assert netlists.main(["--check", "sg13g2_inv_1", "sg13g2_buf_8", "--build", str(tmp_path)]) == 1
    out, error = capsys.readouterr()
    assert f"sg13g2_buf_8: no netlist copy can be read at {netlists.copy_path('sg13g2_buf_8', tmp_path)}" in out
    assert "the netlist copies of sg13g2_buf_8 differ" in error


def test_copy_of_a_cell_the_kit_lacks_fails(tmp_path, capsys):
    path = netlists.copy_path("nokit_inv_1", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(netlists.copy("sg13g2_inv_1", tmp_path).read_text().replace("sg13g2_inv_1", "nokit_inv_1"))
    assert netlists.main(["--check", "nokit_inv_1", "--build", str(tmp_path)]) == 1
    out, error = capsys.readouterr()
    assert "nokit_inv_1: the kit netlist" in out and "nokit_inv_1 is not defined in the netlist" in out
    assert "nokit_inv_1" in error


def test_copy_that_is_not_text_fails(tmp_path, capsys):
    path = netlists.copy("sg13g2_inv_1", tmp_path)
    path.write_bytes(path.read_bytes().replace(b"l=130.00n", b"l=130.00\xb5", 1))
    assert netlists.main(["--check", "sg13g2_inv_1", "--build", str(tmp_path)]) == 1
    assert f"sg13g2_inv_1: the netlist copy {path} is not text" in capsys.readouterr().out


def test_check_without_the_kit_fails(tmp_path, capsys, monkeypatch):
    netlists.copy("sg13g2_inv_1", tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    assert netlists.main(["--check", "sg13g2_inv_1", "--build", str(tmp_path)]) == 1
    assert "netlists: sg13g2_inv_1: PDK_ROOT is not set" in capsys.readouterr().out


def test_check_of_no_cell_fails(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        netlists.main(["--check", "--build", str(tmp_path)])
    assert stopped.value.code != 0


def test_check_runs_as_the_makefile_runs_it(tmp_path):
    for name in ("sg13g2_inv_1", "sg13g2_buf_8"):
        netlists.copy(name, tmp_path / "build")
    command = [sys.executable, "-m", "jetty_sigma.netlists", "--check", "sg13g2_inv_1", "sg13g2_buf_8"]
    found = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert found.returncode == 0, found.stdout + found.stderr

    fault_edit(netlists.copy_path("sg13g2_buf_8", tmp_path / "build"))
    found = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    assert found.returncode == 1
    assert "sg13g2_buf_8: build/netlists/sg13g2_buf_8.spice differs" in found.stdout


def test_trailing_blanks_and_line_ends_are_no_difference(tmp_path):
    source = kit_file(tmp_path)
    text = f"{netlists.title('cell_a', source)}\n{netlists.subcircuit_text(cell(), 'cell_a')}"
    spaced = "".join(line.rstrip("\n") + "  \r\n" for line in text.splitlines(keepends=True))
    for held in (text, text.rstrip("\n"), spaced, "* another title\n" + text.split("\n", 1)[1]):
        assert netlists.compare("cell_a", held, "cell_a.spice", source).equal, repr(held)


@pytest.mark.parametrize("edit, line, held, wanted", [
    (lambda text: text.replace("w=740.00n", "w=740.01n"), 3, "w=740.01n", "w=740.00n"),
    (lambda text: text + "XN9 Y A VSS VSS sg13_lv_nmos w=1u l=130.00n ng=1 m=1\n", 7, "XN9 ", None),
    (lambda text: text.replace(".ends\n", ""), 6, None, ".ends"),
    (lambda text: text.split("\n", 1)[1], 1, ".subckt cell_a", "* cell_a, copied from"),
    (lambda text: "", 1, None, "* cell_a, copied from"),
    (lambda text: text.replace("\n", "\n* an added comment\n", 1), 2, "* an added comment", ".subckt cell_a"),
    (lambda text: text.replace("+ as=2.1e-13", "+ as=2.1e-13 ad=2.1e-13"), 5, "ad=2.1e-13", "+ as=2.1e-13"),
    (lambda text: text.replace("w=740.00n", "w=740.01n").replace("w=1.12u", "w=1.13u"), 3, "w=740.01n", "w=740.00n"),
    (lambda text: text.replace("w=1.12u", "w=1.13u").replace("m=1\n.ends", "m=2\n.ends"), 4, "w=1.13u", "w=1.12u"),
], ids=["one character", "line added at the end", "last line dropped", "no title", "empty", "comment added",
        "continuation line", "lines 3 and 5", "lines 4 and 5"])
def test_edited_copy_differs_at_its_first_changed_line(tmp_path, edit, line, held, wanted):
    source = kit_file(tmp_path)
    text = f"{netlists.title('cell_a', source)}\n{netlists.subcircuit_text(cell(), 'cell_a')}"
    found = netlists.compare("cell_a", edit(text), "cell_a.spice", source)
    assert not found.equal and found.line == line, found
    assert (found.copy_line is None) if held is None else held in found.copy_line
    assert (found.kit_line is None) if wanted is None else wanted in found.kit_line
    assert found.difference().startswith(f"line {line} of the copy, which ")
    assert found.statement().startswith(f"cell_a: cell_a.spice differs from the kit's text at line {line}")


@pytest.mark.parametrize("text, message", [
    (cell().replace("cell_a", "cell_b"), "cell_a is not defined"),
    (cell().replace(".ends\n", ""), "cell_a has no .ends"),
    (cell() + cell(), "cell_a is defined twice"),
], ids=["missing subcircuit", "no ends", "twice"])
def test_kit_without_one_subcircuit_of_the_cell_fails(tmp_path, text, message):
    source = kit_file(tmp_path, text)
    with pytest.raises(netlists.NetlistError, match=message):
        netlists.compare("cell_a", cell(), "cell_a.spice", source)


def test_kit_file_that_can_not_be_read_fails(tmp_path):
    with pytest.raises(netlists.NetlistError, match="can't be read"):
        netlists.compare("cell_a", cell(), "cell_a.spice", tmp_path / "nokit_stdcell.spice")


# the record of the cell step

def prepared(name, build_root):
    found = cells.prepare(name, build_root)
    found.function = logic.Function(("A",), (0, 1))
    found.liberty_index = {out_edge: ((0.0186, 2.5074), (0.001, 2.4)) for out_edge in cells.OUTPUT_EDGES}
    return found


def outcomes(name):
    check = {"round": 0, "slews": 2, "loads": 2, "centres": 1, "missed": 0,
             "worst": {"ratio": 0.5, "point": None, "detail": {}}}
    return {"sensitivity": {(name, "A", input_edge): refine.Outcome((0.0186, 2.5074), (0.001, 2.4), True, "", [check])
                            for input_edge in cells.INPUT_EDGES},
            "liberty": {(name, out_edge): refine.Outcome((0.0186, 2.5074), (0.001, 2.4), True, "", [check])
                        for out_edge in cells.OUTPUT_EDGES}}


def record(cell):
    return cells.record_of(cell, np.zeros((len(cell.transistors), len(cells.PARAMETERS))), outcomes(cell.name), None)


def summary(records):
    run = {"command": "jetty-sigma cells --cells sg13g2_buf_8", "commit": "0000000", "workers": 2, "cores": 2,
           "groups": [], "seconds": 1.0, "ngspice_seconds": 0.0, "cached_seconds": 0.0, "unrecorded": 0, "cached": 0,
           "start_indexes": None}
    return {"cells": records, "run": run}


def stored(path):
    with np.load(path, allow_pickle=False) as found:
        arrays = {name: found[name] for name in found.files}
    return arrays, json.loads(str(arrays["meta"]))


def test_record_and_tables_of_a_cell_from_the_kit_say_so(tmp_path):
    cell = prepared("sg13g2_buf_8", tmp_path / "build")
    found = record(cell)
    assert found["netlist"] == {"cell": "sg13g2_buf_8", "copy": str(cell.netlist), "kit": str(kit.stdcell_spice()),
                                "equal": True, "line": None, "copy_line": None, "kit_line": None}

    cells.write_npz(tmp_path / "sg13g2_buf_8.npz", cell, {}, {}, {}, np.zeros((4, 4)), found)
    arrays, meta = stored(tmp_path / "sg13g2_buf_8.npz")
    assert arrays["netlist_copy_equal"].dtype == bool and bool(arrays["netlist_copy_equal"])
    assert meta["netlist"] == found["netlist"]


def test_record_tables_and_report_of_a_cell_from_an_edited_copy_say_so(tmp_path):
    build = tmp_path / "build"
    kept = record(prepared("sg13g2_inv_1", build))
    fault_edit(netlists.copy("sg13g2_buf_8", build))
    cell = prepared("sg13g2_buf_8", build)
    assert cell.transistors[1].name == "XN1" and cell.transistors[1].length == pytest.approx(260e-9, rel=1e-12)
    found = record(cell)
    assert not found["netlist"]["equal"] and found["netlist"]["line"] == xn1_line(cell.netlist)
    assert " l=260.00n " in found["netlist"]["copy_line"] and " l=130.00n " in found["netlist"]["kit_line"]

    cells.write_npz(tmp_path / "sg13g2_buf_8.npz", cell, {}, {}, {}, np.zeros((4, 4)), found)
    arrays, meta = stored(tmp_path / "sg13g2_buf_8.npz")
    assert not bool(arrays["netlist_copy_equal"])
    assert meta["netlist"] == found["netlist"]

    for records in ({"sg13g2_inv_1": kept, "sg13g2_buf_8": found}, {"sg13g2_buf_8": found, "sg13g2_inv_1": kept}):
        text = cells.cells_report(summary(records))
        lines = text.splitlines()
        section = lines[lines.index("## Netlist copies"):lines.index("## Cells")]
        assert f"| sg13g2_inv_1 | {build}/netlists/sg13g2_inv_1.spice | yes |  |" in section
        row = next(line for line in section if line.startswith("| sg13g2_buf_8 |"))
        assert row.startswith(f"| sg13g2_buf_8 | {cell.netlist} | no | line {xn1_line(cell.netlist)} of the copy, ")
        statements = [line for line in section if "come from an edited netlist copy" in line]
        assert statements == [f"The tables of sg13g2_buf_8 come from an edited netlist copy, {cell.netlist}, and not "
                              "from the kit's subcircuit text."]


def test_report_of_copies_from_the_kit_states_no_edited_copy(tmp_path):
    records = {name: record(prepared(name, tmp_path)) for name in ("sg13g2_inv_1", "sg13g2_buf_8")}
    text = cells.cells_report(summary(records))
    assert "## Netlist copies" in text and "edited netlist copy" not in text
    assert text.count(" | yes |  |") == 2

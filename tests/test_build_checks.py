import copy
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jetty_sigma import build_checks, cells, edge, lvf, pending

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "build_checks"
SUMMARY = json.loads((CASES / "summary.json").read_text())
CELL = "sg13g2_nand2_1"


def linear(coefficients, slew, load):
    constant, per_slew, per_load = coefficients
    return constant + per_slew * slew + per_load * load


def states_of(keys):
    found = []
    for key in keys:
        pin, *side = key.split(".")
        found.append({"key": key, "pin": pin, "side": [[item.split("=")[0], int(item.split("=")[1])] for item in side],
                      "sense": "negative_unate", "when": "", "sdf_cond": ""})
    return found


def build(tmp_path, summary=None, keys=None, loads=None):
    """A build folder of the made-up cell of cell.json: its table file and the step's summary."""
    case = json.loads((CASES / "cell.json").read_text())
    folder = tmp_path / "cells"
    folder.mkdir(exist_ok=True)
    keys = case["all_states"] if keys is None else keys
    slews, loads = case["slews"], case["loads"] if loads is None else loads
    meta = {name: case[name] for name in ("cell", "function", "inputs", "output", "ports", "all_states")}
    meta.update(states=states_of(keys), shape=[list(point) for point in edge.RAMP])
    arrays = {"meta": np.array(json.dumps(meta))}
    for out_edge in cells.OUTPUT_EDGES:
        arrays[f"{out_edge}_slew_index"] = np.array(slews)
        arrays[f"{out_edge}_load_index"] = np.array(loads)
    grid_slews, grid_loads = np.meshgrid(slews, loads, indexing="ij")
    for key in keys:
        for quantity in cells.QUANTITIES:
            arrays[f"{key}/sigma_{quantity}"] = linear(case["sigma"][key][quantity], grid_slews, grid_loads)
        for input_edge in cells.INPUT_EDGES:
            arrays[f"{key}/sensitivity_{input_edge}_slew_index"] = np.array(slews)
            arrays[f"{key}/sensitivity_{input_edge}_load_index"] = np.array(loads)
    np.savez(folder / f"{CELL}.npz", **arrays)
    (folder / "summary.json").write_text(json.dumps(SUMMARY if summary is None else summary))
    return folder


def project(tmp_path, pending_text=None, main=None, ci=None, points=None):
    for name in ("main.toml", "ci.toml", "points.csv", "pending"):
        shutil.copyfile(CASES / name, tmp_path / name)
    for name, text in (("pending", pending_text), ("main.toml", main), ("ci.toml", ci), ("points.csv", points)):
        if text is not None:
            (tmp_path / name).write_text(text)
    return tmp_path


def failures(tmp_path, folder, whole=True, ci=True):
    return build_checks.check(folder, tmp_path / "main.toml", tmp_path / "points.csv", tmp_path / "pending", whole,
                              tmp_path / "ci.toml" if ci else None, swap_cell=CELL)


def rows(tmp_path):
    return pending.check(tmp_path / "pending", pending.default_configurations(str(tmp_path)))


def edited(change):
    summary = copy.deepcopy(SUMMARY)
    change(summary["cells"][CELL])
    return summary


# the cell step's own checks

def test_met_cell_passes(tmp_path):
    assert build_checks.cell_verdicts(SUMMARY, rows(project(tmp_path))) == []


# The bounds of the second simulations are those of cells.compare_second, compare_settled and
# compare_cut, whose cases just inside and just past them are in tests/test_limits.py; the build
# checks read the step's verdicts.
SECOND_LINE = (f"{CELL} second simulations not met: gate_source_vs_delvto 0.41% on cell_fall, "
               "many_copies_vs_single {many} on rise_transition, one_sided_vs_central 0.62% on cell_rise, "
               "against 1%; gate source and delvto of {sense} sense")


def test_second_simulations_not_met_name_their_figures(tmp_path):
    def change(cell):
        cell["second_simulations"]["figures"]["many_copies_vs_single"]["error"] = 0.0101
        cell["second_simulations"]["met"] = False
    assert build_checks.cell_verdicts(edited(change), rows(project(tmp_path))) == [
        SECOND_LINE.format(many="1.01%", sense="the same")]


def test_delvto_of_the_other_sense_fails(tmp_path):
    def change(cell):
        cell["second_simulations"].update(delvto_same_sense=False, met=False)
    assert build_checks.cell_verdicts(edited(change), rows(project(tmp_path))) == [
        SECOND_LINE.format(many="0.07%", sense="opposite")]


def test_missed_window_check_fails(tmp_path):
    def change(cell):
        cell["second_simulations"]["settled"][0].update(met=False, nominal={"error": 0.0021, "quantity": "cell_rise"})
        cell["second_simulations"]["met"] = False
    found = build_checks.cell_verdicts(edited(change), rows(project(tmp_path)))
    assert found[0] == SECOND_LINE.format(many="0.07%", sense="the same")
    assert len(found) == 2 and found[1] == (f"{CELL} window check of A.B=1 at 0.0186 ns and 0.001 pF not met: "
                                            "nominal 0.210%, sigma 0.210%, bounds 0.2% and 1.0%")


def test_missed_cut_check_fails(tmp_path):
    def change(cell):
        cell["second_simulations"]["cut"][0].update(met=False, sigma={"error": 0.0102, "quantity": "cell_fall"})
        cell["second_simulations"]["met"] = False
    found = build_checks.cell_verdicts(edited(change), rows(project(tmp_path)))
    assert found[1:] == [f"{CELL} kept transistors against the whole netlist in A.B=1 not met: 1.02% against 1%"]


def test_record_without_its_figures_still_fails(tmp_path):
    def change(cell):
        cell["second_simulations"].update(met=False, figures={})
    assert build_checks.cell_verdicts(edited(change), rows(project(tmp_path))) == [
        f"{CELL} second simulations not met: no figures recorded, against 1%; gate source and delvto of the same "
        "sense"]


def test_missed_power_tables_fail(tmp_path):
    def change(cell):
        cell["power"].update(met=False, missed="power index: 3 centres still miss on the load axis")
    assert build_checks.cell_verdicts(edited(change), rows(project(tmp_path))) == [
        f"{CELL} power tables: power index: 3 centres still miss on the load axis"]


@pytest.mark.parametrize("part", ["noise", "window"])
def test_missed_power_second_simulation_fails(tmp_path, part):
    def change(cell):
        cell["power"]["second_simulations"][part]["met"] = False
        cell["power"]["second_simulations"]["met"] = False
    assert build_checks.cell_verdicts(edited(change), rows(project(tmp_path))) == [
        f"{CELL} power second simulations not met: {part}"]


def test_power_record_of_not_met_without_a_part_still_fails(tmp_path):
    def change(cell):
        cell["power"]["second_simulations"]["met"] = False
    assert build_checks.cell_verdicts(edited(change), rows(project(tmp_path))) == [
        f"{CELL} power second simulations not met: no part recorded"]


def test_build_around_one_point_fails(tmp_path):
    def change(cell):
        cell["second_simulations"] = None
    found = build_checks.cell_verdicts(edited(change), rows(project(tmp_path)))
    assert found == [f"{CELL} has no second simulations: a build around one point is no whole build"]


def test_tables_of_an_edited_netlist_copy_fail(tmp_path):
    def change(cell):
        cell["netlist"].update(equal=False, line=7, copy_line="MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.26u",
                               kit_line="MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u")
    assert build_checks.cell_verdicts(edited(change), rows(project(tmp_path))) == [
        f"{CELL} tables come from an edited netlist copy, build/netlists/{CELL}.spice, which differs from the "
        "kit's text at line 7"]


def test_cell_without_its_netlist_comparison_fails(tmp_path):
    def change(cell):
        del cell["netlist"]
    assert build_checks.cell_verdicts(edited(change), rows(project(tmp_path))) == [
        f"{CELL} records no comparison of its netlist copy with the kit's text"]


def test_cell_without_power_record_fails(tmp_path):
    def change(cell):
        del cell["power"]
    assert build_checks.cell_verdicts(edited(change), rows(project(tmp_path))) == [f"{CELL} has no power record"]


def left_out(cell):
    cell.update(interpolation_met=False, left_out="Liberty index of the rise tables: 2 centres still miss")


def test_cell_left_out_without_its_pending_row_fails(tmp_path):
    found = build_checks.cell_verdicts(edited(left_out), rows(project(tmp_path)))
    assert len(found) == 1 and "no missed: row of signoff/pending names it" in found[0]


@pytest.mark.parametrize("key", [f"missed:cells:{CELL}", f"missed:cells:{CELL}/interpolated_tables"])
def test_cell_left_out_with_its_pending_row_passes(tmp_path, key):
    text = (CASES / "pending").read_text() + f"{key}  the rise tables miss at 1.8 % against 1 % at 0.3 pF\n"
    assert build_checks.cell_verdicts(edited(left_out), rows(project(tmp_path, text))) == []


def test_row_of_another_cell_does_not_stand_for_it(tmp_path):
    text = (CASES / "pending").read_text() + "missed:cells:sg13g2_nand2_1x  the rise tables miss at 1.8 %\n"
    assert len(build_checks.cell_verdicts(edited(left_out), rows(project(tmp_path, text)))) == 1


# the rows against the build

def test_whole_build_and_its_rows_pass(tmp_path):
    assert failures(project(tmp_path), build(tmp_path)) == []


def test_build_of_some_states_and_their_rows_pass(tmp_path):
    # two rows reach the four ends together, and the build holds the states that they judge
    rows_text = "\n\n".join((CASES / "main.toml").read_text().split("\n\n")[:4]) + "\n"
    (tmp_path / "two.toml").write_text(rows_text)
    folder = build(tmp_path, keys=["A.B=1", "B.A=1"])
    assert build_checks.check(folder, project(tmp_path) / "two.toml", tmp_path / "points.csv",
                              tmp_path / "pending") == []
    (tmp_path / "two.toml").write_text(rows_text.split("[[bench]]")[0] + "[[bench]]" + rows_text.split("[[bench]]")[2])
    found = build_checks.check(folder, tmp_path / "two.toml", tmp_path / "points.csv", tmp_path / "pending")
    assert f"{CELL}: no row judges A.B=1" in found and "no row reaches the last load interval of the rise tables" \
        in found


def test_point_on_an_interval_midpoint_fails(tmp_path):
    # 0.337 is the midpoint of the last slew interval, 0.174 to 0.5
    points = (CASES / "points.csv").read_text().replace("0.45,0.008", "0.337,0.008")
    found = failures(project(tmp_path, points=points), build(tmp_path))
    assert any("within 5% of the interval 0.174 to 0.5" in failure for failure in found), found


@pytest.mark.parametrize("slew, reached", [("0.175", True), ("0.173", False)])
def test_last_slew_interval_just_inside_and_just_outside(tmp_path, slew, reached):
    # the other rows stay off the last interval, so this row alone decides it
    points = (CASES / "points.csv").read_text().replace("0.45,0.008", f"{slew},0.008")
    found = failures(project(tmp_path, points=points), build(tmp_path))
    lacking = [failure for failure in found if "last slew interval" in failure]
    assert (not lacking) is reached, found


def test_unjudged_state_fails(tmp_path):
    main = "\n".join((CASES / "main.toml").read_text().split("\n\n")[:2]) + "\n"
    found = failures(project(tmp_path, main=main), build(tmp_path))
    assert f"{CELL}: no row judges B.A=1" in found


def test_build_lacking_an_arc_state_is_no_whole_build(tmp_path):
    found = failures(project(tmp_path), build(tmp_path, keys=["A.B=1"]))
    assert f"{CELL}: the build holds 1 of its 2 arc states, not the whole cell" in found


def test_cell_gap_without_its_pending_row_fails(tmp_path):
    # with the heavy row moved to an inner load, the last load interval has no row
    points = (CASES / "points.csv").read_text().replace("0.03,0.085", "0.03,0.027")
    found = failures(project(tmp_path, points=points), build(tmp_path))
    assert f"{CELL}: no row reaches the last load interval of the rise tables, the last load interval of the " \
           f"fall tables, and signoff/pending has no row {build_checks.END_ROW}" in found


def test_cell_gap_with_its_pending_row_passes_and_a_stale_row_fails(tmp_path):
    points = (CASES / "points.csv").read_text().replace("0.03,0.085", "0.03,0.027")
    text = (CASES / "pending").read_text() + f"{build_checks.END_ROW}  {CELL} lacks the last load interval\n"
    found = failures(project(tmp_path, text, points=points), build(tmp_path))
    assert not [failure for failure in found if build_checks.END_ROW in failure], found
    found = failures(project(tmp_path, text), build(tmp_path))
    assert found == [f"{build_checks.END_ROW} stands in signoff/pending, but every cell's rows reach every end "
                     "of its indexes"]


# the swap arc

def test_ci_row_other_than_the_swap_arc_fails(tmp_path):
    ci = (CASES / "ci.toml").read_text().replace("B_A_1", "B_A_1_light_mid")
    found = failures(project(tmp_path, ci=ci), build(tmp_path))
    assert found == [f"the CI rows of {CELL} are lvf_sg13g2_nand2_1_B_A_1_light_mid, not the swap arc "
                     "lvf_sg13g2_nand2_1_B_A_1"]


def test_ci_without_the_cell_needs_a_pending_row_naming_the_swap_arc(tmp_path):
    ci = "include = []\n"
    assert failures(project(tmp_path, ci=ci), build(tmp_path)) == [
        f"the CI configuration has no row of {CELL}, and signoff/pending has no row unbuilt:ci:{CELL}"]
    text = (CASES / "pending").read_text() + f"unbuilt:ci:{CELL}  its row lvf_sg13g2_nand2_1_A_B_1 joins later\n"
    assert failures(project(tmp_path, text, ci=ci), build(tmp_path)) == [
        f"the pending row unbuilt:ci:{CELL} does not name the swap arc lvf_sg13g2_nand2_1_B_A_1"]
    text = text.replace("_A_B_1", "_B_A_1")
    assert failures(project(tmp_path, text, ci=ci), build(tmp_path)) == []


@pytest.mark.parametrize("named, passed", [("lvf_sg13g2_nand2_1_B_A_1;", True), ("(lvf_sg13g2_nand2_1_B_A_1)", True),
                                           ("lvf_sg13g2_nand2_1_B_A_1_light_mid", False),
                                           ("xlvf_sg13g2_nand2_1_B_A_1", False)])
def test_pending_row_names_the_swap_arc_as_a_whole_word(tmp_path, named, passed):
    text = (CASES / "pending").read_text() + f"unbuilt:ci:{CELL}  its row {named} joins later\n"
    found = failures(project(tmp_path, text, ci="include = []\n"), build(tmp_path))
    assert (found == []) is passed, found


def test_swap_arc_is_the_widest_gap_whichever_row_comes_first(tmp_path):
    folder = build(tmp_path)
    tables = {CELL: lvf.CellTables.load(folder, CELL)}
    points = lvf.read_points(CASES / "points.csv")
    ci = [point for point in points if point.bench == "lvf_sg13g2_nand2_1_B_A_1"]
    for order in (points, points[::-1]):
        assert build_checks.swap_check(order, ci, tables, [], CELL) == []


def test_whole_build_needs_the_ci_configuration(tmp_path):
    with pytest.raises(build_checks.BuildCheckError, match="against the CI configuration too"):
        failures(project(tmp_path), build(tmp_path), ci=False)


# missing and garbled inputs

def test_missing_summary_fails(tmp_path):
    folder = build(tmp_path)
    (folder / "summary.json").unlink()
    with pytest.raises(build_checks.BuildCheckError, match="summary .* can't be read"):
        failures(project(tmp_path), folder)


@pytest.mark.parametrize("text", ["{", "{\"cells\": {}}", "[]"])
def test_garbled_summary_fails(tmp_path, text):
    folder = build(tmp_path)
    (folder / "summary.json").write_text(text)
    with pytest.raises(build_checks.BuildCheckError):
        failures(project(tmp_path), folder)


def test_missing_table_file_fails(tmp_path):
    folder = build(tmp_path)
    (folder / f"{CELL}.npz").unlink()
    with pytest.raises(build_checks.BuildCheckError, match="no tables of sg13g2_nand2_1"):
        failures(project(tmp_path), folder)


def test_row_without_a_point_fails(tmp_path):
    points = "\n".join((CASES / "points.csv").read_text().splitlines()[:3]) + "\n"
    with pytest.raises(build_checks.BuildCheckError, match="no point of lvf_sg13g2_nand2_1_B_A_1_light_mid"):
        failures(project(tmp_path, points=points), build(tmp_path))


def test_garbled_configuration_fails(tmp_path):
    with pytest.raises(build_checks.BuildCheckError, match="not valid TOML"):
        failures(project(tmp_path, main="[[spec]\n"), build(tmp_path))


def test_garbled_pending_fails(tmp_path):
    with pytest.raises(build_checks.BuildCheckError, match="has no reason"):
        failures(project(tmp_path, "unbuilt:noise:tables\n"), build(tmp_path))


def test_command_exits_one_and_names_each_failure(tmp_path):
    project(tmp_path)
    folder = build(tmp_path, summary=edited(left_out))
    command = [sys.executable, "-m", "jetty_sigma.build_checks", "--cells", str(folder), "--configuration",
               str(tmp_path / "ci.toml"), "--points", str(tmp_path / "points.csv"), "--pending",
               str(tmp_path / "pending")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 1, done.stdout + done.stderr
    assert f"build_checks: FAILED: {CELL} is left out" in done.stdout


# make lib and make check

def makefile_recipe(target):
    lines = (ROOT / "Makefile").read_text().split(f"\n{target}: ", 1)[1].split("\n\n", 1)[0].splitlines()[1:]
    return [line.strip() for line in lines]


def makefile_variable(name):
    found = [line.split(":=", 1)[1].strip() for line in (ROOT / "Makefile").read_text().splitlines()
             if line.startswith(f"{name} :=")]
    assert len(found) == 1, f"the Makefile sets {name} {len(found)} times"
    return found[0]


@pytest.mark.parametrize("target, configuration", [("lib", "signoff/sg13g2_sigma.toml"),
                                                   ("check", "signoff/sg13g2_sigma_ci.toml")])
def test_build_checks_follow_the_cell_step(target, configuration):
    recipe = makefile_recipe(target)
    step = next(number for number, line in enumerate(recipe) if line.startswith("$(BIN)/jetty-sigma cells"))
    following = recipe[step + 1:step + 3]
    checks = [line for line in following if line.startswith("$(BIN)/python -m jetty_sigma.build_checks ")]
    assert len(checks) == 1 and checks[0].startswith("$(BIN)/python -m jetty_sigma.build_checks --cells build/cells "
                                                     f"--configuration {configuration}")
    assert ("--whole --ci-configuration signoff/sg13g2_sigma_ci.toml" in checks[0]) is (target == "lib")
    if target == "check":
        assert following[0] == "$(BIN)/python -m jetty_sigma.netlists --check $(CI_CELLS)"


PLANTED = CASES.parent / "planted" / "second_simulation_read_high.patch"


def test_planted_patch_says_it_is_a_test_bug():
    assert PLANTED.read_text().startswith("Deliberate test bug:")


# The cell step of make check runs again from its cache in a copy of the package with the planted
# patch, so that no deck runs twice; the build checks of that copy must then fail on the second
# simulations of every CI cell and on nothing else. Both commands run in the copy's folder, because
# python -m puts the working folder ahead of PYTHONPATH and the project's .venv holds the package too.
@pytest.mark.built
def test_build_checks_fail_on_a_planted_second_simulation_miss(tmp_path):
    if not (ROOT / "build" / "cells" / "summary.json").is_file():
        pytest.fail("no cell step in build/cells: run make check's cell step first")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "jetty_sigma", copy / "jetty_sigma", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", str(PLANTED)], cwd=copy, check=True, timeout=60)
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    probe = subprocess.run([sys.executable, "-c", "import jetty_sigma; print(jetty_sigma.__file__)"], cwd=copy,
                           env=environment, capture_output=True, text=True, timeout=60)
    assert Path(probe.stdout.strip()).parent == copy / "jetty_sigma", probe.stdout + probe.stderr

    cells_command = [sys.executable, "-m", "jetty_sigma.cli", "cells", "--cells", *makefile_variable("CI_CELLS").split(),
                     "--states", *makefile_variable("CI_STATES").split(),
                     "--start-indexes", str(ROOT / makefile_variable("START_INDEXES")),
                     "--out", str(tmp_path / "cells"), "--build", str(ROOT / "build"),
                     "--constants", str(ROOT / "build" / "mismatch")]
    done = subprocess.run(cells_command, cwd=copy, env=environment, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stderr
    summary = json.loads((tmp_path / "cells" / "summary.json").read_text())
    assert summary["run"]["simulated"] == 0, "the copy's cell step ran decks that make check had not run"

    done = subprocess.run([sys.executable, "-m", "jetty_sigma.build_checks", "--cells", str(tmp_path / "cells"),
                           "--configuration", str(ROOT / "signoff" / "sg13g2_sigma_ci.toml"),
                           "--points", str(ROOT / "benches" / "lvf_points.csv"),
                           "--pending", str(ROOT / "signoff" / "pending")], cwd=copy, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 1, done.stdout + done.stderr
    failed = [line for line in done.stdout.splitlines() if line.startswith("build_checks: FAILED: ")]
    cells_failed = sorted(line.split()[2] for line in failed)
    assert cells_failed == sorted(makefile_variable("CI_CELLS").split()), done.stdout
    for line in failed:
        assert " second simulations not met: " in line, done.stdout
        many = re.search(r"many_copies_vs_single (\d+\.\d+)% ", line)
        assert many and float(many.group(1)) > 1, line


def test_end_row_naming_a_longer_cell_name_does_not_stand_for_the_cell(tmp_path):
    points = (CASES / "points.csv").read_text().replace("0.03,0.085", "0.03,0.027")
    text = (CASES / "pending").read_text() + f"{build_checks.END_ROW}  {CELL}x lacks the last load interval\n"
    found = failures(project(tmp_path, text, points=points), build(tmp_path))
    assert any(failure.endswith(f"the pending row {build_checks.END_ROW} does not name {CELL}") for failure in found)

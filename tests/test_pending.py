import subprocess
import sys
from pathlib import Path

import pytest

from jetty_sigma import pending
from jetty_sigma.pending import PendingError, Row, check

ROOT = Path(__file__).resolve().parents[1]

MAIN = """\
include = "signoff/sg13g2_sigma.limits.toml"

[[spec]]
name = "table_nmos"
figure = "devices.gm_points"
min = 1
"""

LIMITS = """\
[[spec]]
name = "lvf_delay_sigma"
figure = "cells.delay_sigma_pct"
max = 5
"""

CI = """\
[[spec]]
name = "table_pmos"
figure = "devices.gm_points"
min = 1
"""


@pytest.fixture
def project(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / "sg13g2_sigma.toml").write_text(MAIN)
    (folder / "sg13g2_sigma.limits.toml").write_text(LIMITS)
    (folder / "sg13g2_sigma_ci.toml").write_text(CI)
    return tmp_path


def configurations(project):
    return [project / "signoff" / "sg13g2_sigma.toml", project / "signoff" / "sg13g2_sigma_ci.toml"]


def run(project, text):
    path = project / "signoff" / "pending"
    path.write_text(text)
    return check(path, configurations(project))


def test_unbuilt_row_passes(project):
    rows = run(project, "# open parts\n\nunbuilt:cells:sg13g2_a221oi_1  not characterised yet\n"
                        "unbuilt:rows:sigma_*\tno sigma rows yet\n")
    assert rows == [Row("unbuilt:cells:sg13g2_a221oi_1", "not characterised yet", 3),
                    Row("unbuilt:rows:sigma_*", "no sigma rows yet", 4)]


def test_comments_only_gives_no_rows(project):
    assert run(project, "# nothing open\n\n") == []


@pytest.mark.parametrize("key", ["unbuilt:rows:table_nmos", "unbuilt:rows:lvf_delay_sigma",
                                 "unbuilt:rows/table_pmos", "unbuilt:rows:table_*",
                                 "unbuilt:rows:lvf_*", "sg13g2_sigma:goals:table_nmos"])
def test_row_naming_spec_row_fails(project, key):
    with pytest.raises(PendingError, match="specification row"):
        run(project, f"{key}  not built yet\n")


def test_longer_word_is_not_spec_row(project):
    assert len(run(project, "unbuilt:rows:table_nmos_vth  not built yet\n")) == 1


@pytest.mark.parametrize("key", ["sg13g2_sigma_ci:arcs:sg13g2_inv_1", "*:reference", "sg13g2_sigma:rebuilt",
                                 "sg13g2_sigma:spec:table_nmos"])
@pytest.mark.parametrize("reason", ["misses by 7 %", "tool: the ramp is too slow"])
def test_accuracy_check_fails(project, key, reason):
    with pytest.raises(PendingError, match="accuracy check"):
        run(project, f"{key}  {reason}\n")


def test_cell_left_out_passes(project):
    rows = run(project, "sg13g2_sigma:liberty:sg13g2_inv_1/typ_1p20V_25C/present  delay sigma misses\n")
    assert rows[0].key == "sg13g2_sigma:liberty:sg13g2_inv_1/typ_1p20V_25C/present"


def test_configuration_pattern_passes(project):
    assert len(run(project, "sg13g2_*:goals:area_um2  tool: the figure is not printed\n")) == 1


@pytest.mark.parametrize("text, message", [
    ("unbuilt:cells:sg13g2_inv_1\n", "no reason"),
    ("unbuilt:cells:sg13g2_inv_1 not characterised\n", "no reason"),
    ("unbuilt:cells:sg13g2_inv_1  \n", "no reason"),
    ("missed:arc:sg13g2_inv_1 A  7.2 % over\n", "white space"),
    ("unbuilt:cells:sg13g2_inv_1$  not characterised\n", "character"),
    ("unbuilt:  not characterised\n", "empty part"),
    ("unbuilt:cells:  not characterised\n", "empty part"),
    ("sg13g2_sigma:mutants  no bench\n", "not a check"),
    ("nokit:liberty  no library\n", "neither the name"),
    ("sg13g2_sigma_ci_*:liberty:sg13g2_inv_1  not read\n", "neither the name"),
    ("cells  not characterised\n", "neither NAME:CHECK"),
    ("  unbuilt:cells:sg13g2_inv_1  not characterised\n", "white space"),
])
def test_garbled_row_fails(project, text, message):
    with pytest.raises(PendingError, match=message) as caught:
        run(project, "# open\n" + text)
    assert ":2:" in str(caught.value)


@pytest.mark.parametrize("reason", ["delay sigma 7.2 % over the bound", "slew 3ps over", "off by .5% at ss"])
def test_missed_row_with_error_passes(project, reason):
    assert run(project, f"missed:arc:sg13g2_mux2_2/S/X  {reason}\n")[0].reason == reason


@pytest.mark.parametrize("key", ["missed:interpolation:sg13g2_inv_1", "missed:interpolation",
                                 "missed:interpolation/sg13g2_nand2_1", "missed:interpolation_sigma:sg13g2_inv_1",
                                 "missed:Interpolation:sg13g2_inv_1", "missed:interp*:sg13g2_inv_1",
                                 "missed:*:sg13g2_inv_1"])
@pytest.mark.parametrize("reason", ["misses its allowance by up to 11.3 times, -1.70 ps (-41.2 %) at worst",
                                    "misses its allowance", "tool: 12 % over"])
def test_missed_interpolation_row_fails(project, key, reason):
    with pytest.raises(PendingError, match="interpolation of the cell tables is an accuracy gate") as caught:
        run(project, f"# open\n{key}  {reason}\n")
    assert ":2:" in str(caught.value)


@pytest.mark.parametrize("key", ["missed:cells:sg13g2_nor3_1/interpolation", "unbuilt:cells:sg13g2_nor3_1/interpolation",
                                 "missed:cells:sg13g2_inv_1:Interpolation_sigma", "missed:cells:sg13g2_inv_1/interp*",
                                 "unbuilt:cells:sg13g2_nand2_1/*/rise", "missed:cells:sg13g2_inv_1/typ/interpolation"])
def test_interpolation_in_a_later_part_fails(project, key):
    with pytest.raises(PendingError, match="interpolation of the cell tables is an accuracy gate"):
        run(project, f"{key}  the fall_transition sigma misses by 7.2 % at 0.56295 ns\n")


@pytest.mark.parametrize("key", ["missed:cells:sg13g2_inv_1", "missed:cells:sg13g2_nor3_1/interpolate_x"])
def test_missed_cell_row_with_error_passes(project, key):
    reason = "the fall_transition sigma misses by 7.2 % at 0.56295 ns"
    assert run(project, f"{key}  {reason}\n") == [Row(key, reason, 1)]


@pytest.mark.parametrize("text, message", [
    ("missed:cells:sg13g2_inv_1  the sigma misses its allowance\n", "measured error"),
    ("missed:cells:sg13g2_inv_1 7.2 % over\n", "no reason"),
    ("missed:cells::sg13g2_inv_1  7.2 % over\n", "empty part"),
    ("missed  7.2 % over\n", "names no part"),
])
def test_garbled_missed_row_fails(project, text, message):
    with pytest.raises(PendingError, match=message):
        run(project, text)


@pytest.mark.parametrize("reason", ["delay sigma over the bound", "delay sigma 7.2 over the bound",
                                    "delay 3 psi"])
def test_missed_row_without_error_fails(project, reason):
    with pytest.raises(PendingError, match="measured error"):
        run(project, f"missed:arc:sg13g2_mux2_2/S/X  {reason}\n")


@pytest.mark.parametrize("text", ["unbuilt:cells:sg13g2_inv_1  tool: not read\n",
                                  "missed:corner:slow  tool: 12 % over\n"])
def test_tool_reason_on_own_row_fails(project, text):
    with pytest.raises(PendingError, match="tool:"):
        run(project, text)


def test_missing_pending_fails(project):
    with pytest.raises(PendingError, match="missing"):
        check(project / "signoff" / "pending", configurations(project))


def test_missing_include_fails(project):
    (project / "signoff" / "sg13g2_sigma.limits.toml").unlink()
    with pytest.raises(PendingError, match="limits.toml"):
        run(project, "unbuilt:cells:sg13g2_inv_1  not characterised\n")


def test_garbled_configuration_fails(project):
    (project / "signoff" / "sg13g2_sigma_ci.toml").write_text("[[spec]]\nname = \n")
    with pytest.raises(PendingError, match="not valid TOML"):
        run(project, "unbuilt:cells:sg13g2_inv_1  not characterised\n")


def test_main_prints_rows(project, monkeypatch, capsys):
    monkeypatch.chdir(project)
    (project / "signoff" / "pending").write_text("unbuilt:cells:sg13g2_inv_1  not characterised\n")
    assert pending.main([]) == 0
    assert capsys.readouterr().out == "signoff/pending: 1 rows\nunbuilt:cells:sg13g2_inv_1  not characterised\n"


def test_main_reports_violation(project, monkeypatch, capsys):
    monkeypatch.chdir(project)
    (project / "signoff" / "pending").write_text("sg13g2_sigma:arcs  misses\n")
    assert pending.main(["signoff/sg13g2_sigma.toml"]) == 1
    assert capsys.readouterr().err.startswith("jetty-sigma: error: signoff/pending:1: ")


def test_module_runs(project):
    (project / "signoff" / "pending").write_text("")
    result = subprocess.run([sys.executable, "-m", "jetty_sigma.pending"], cwd=project,
                            capture_output=True, text=True)
    assert (result.returncode, result.stdout) == (0, "signoff/pending: 0 rows\n")


def test_committed_list():
    check(ROOT / "signoff" / "pending",
          [ROOT / "signoff" / "sg13g2_sigma.toml", ROOT / "signoff" / "sg13g2_sigma_ci.toml"])

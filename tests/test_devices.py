import json
import os
import re
import shutil
import string
import subprocess
import sys
from pathlib import Path

import numpy as np
import pygmid
import pytest
import scipy.io

from jetty_sigma import devices, kit, lookup, pending, points, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "devices"
TINY = devices.Grid("tiny", (0.13, 0.15), (0.0, 0.025, 0.05), (0.0, 0.025, 0.05), (0.0, 0.1))


def test_flag_just_past_share_is_flagged():
    # one point, so the floor is 1e-3 of the larger value and the bound is 0.6 % of it
    assert devices.flagged([[100.0], [100.61], [100.0]])[0]
    assert not devices.flagged([[100.0], [100.60], [100.0]])[0]


def test_flag_floor_spares_small_values():
    small = [[1000.0, 1.0], [1000.0, 1.5], [1000.0, 1.0]]
    assert list(devices.flagged(small)) == [False, False]
    assert list(devices.flagged([[1000.0, 1.0], [1000.0, 2.1], [1000.0, 1.0]])) == [False, True]


def test_flag_takes_the_larger_value_in_either_order():
    low, high = [100.0], [100.61]
    assert devices.flagged([low, high, low])[0]
    assert devices.flagged([high, low, low])[0]
    assert devices.flagged([low, low, high])[0]
    assert not devices.flagged([[100.0], [100.60], [100.0]])[0]
    assert not devices.flagged([[100.60], [100.0], [100.0]])[0]


@pytest.mark.parametrize("methods", [
    [[1.0, 2.0], [1.0]],
    [[1.0, np.nan], [1.0, 2.0]],
    [[1.0, 2.0]],
])
def test_flag_rule_refuses_garbled_input(methods):
    with pytest.raises(devices.DeviceError):
        devices.flagged(methods)


def test_flag_rows_give_all_three_values():
    shape = (2, 3, 3, 2)
    data = {name: np.full(shape, 1.0) for name in devices.QUANTITIES + devices.THREE_WAYS}
    data["CGG_RAMP_W"][1, 1, 2, 0] = 1.5
    data["GM_FLAG"] = np.zeros(shape, dtype=bool)
    data["CGG_FLAG"] = devices.flagged([data["CGG_W"], data["CGG_RAMP_W"], data["CGG_AC_W"]])
    rows = devices.flag_rows(devices.Table("sg13_lv_nmos", TINY, data))
    assert rows == [("Cgg", 0.15, 0.025, 0.05, 0.0, 1.0, 1.5, 1.0)]


def width_deck(form):
    point = points.Point(0.13, 0.6, 0.6, 0.1)
    text = points.deck_text("sg13_lv_nmos", [point], width=10)
    if form == "two parallel 5 um devices":
        text = text.replace("w=10u", "w=5u").replace("m=1", "m=2")
    elif form == "two 5 um fingers":
        text = text.replace("ng=1", "ng=2")
    return point, text


REASONS = {
    "two 5 um fingers": ("the kit's model gives a two-finger device 12 % less Cgg, 16 % less Cgd and 26 % less Cdd "
                         "per um than one 5 um finger, because its overlap capacitances grow by less than its width "
                         "and its two fingers share one drain junction, while its currents agree"),
    "one 10 um finger": ("the kit's model gives a single 10 um finger 19 % more ID per um than a 5 um finger, with "
                         "VTH 3.9 % lower, so the tables describe devices made of 5 um fingers only"),
}


@pytest.mark.spice
@pytest.mark.parametrize("form", [
    "two parallel 5 um devices",
    pytest.param("two 5 um fingers", marks=pytest.mark.xfail(strict=True, reason=REASONS["two 5 um fingers"])),
    pytest.param("one 10 um finger", marks=pytest.mark.xfail(strict=True, reason=REASONS["one 10 um finger"])),
])
def test_ten_micron_device_per_micron(form, nmos_table, tmp_path):
    point, text = width_deck(form)
    result = spice.Runner(tmp_path, workers=1).run([spice.Deck("width", text, tables=("points.txt",))])[0]
    fresh = points.read(result.tables["points.txt"], "sg13_lv_nmos", 1, 10.0)[0]
    for name in ("ID_W", "GM_W", "GDS_W", "GMB_W", "CGG_W", "CGS_W", "CGD_W", "CDD_W", "VTH", "VDSAT"):
        table = nmos_table.lookup(name, point.length, point.vgs, point.vds, point.vsb)
        assert table == pytest.approx(fresh[name], rel=0.01, abs=0), name


# Each figure quoted for the finger width: where it stands (a pending key, a document or the reason
# of the expected failure of its form), the pattern that reads it there, the form that measures it and
# the sign of its deviation from the tables. A sign of 0 marks a bound on the magnitude.
FINGER_FIGURES = [
    ("missed:table:single_finger_10um", r"{} % more ID per um", "one 10 um finger", "ID_W", 1),
    ("missed:table:single_finger_10um", r"{} % lower VTH", "one 10 um finger", "VTH", -1),
    ("missed:table:two_finger_capacitance", r"{} % less Cgg", "two 5 um fingers", "CGG_W", -1),
    ("missed:table:two_finger_capacitance", r"{} % less Cgd", "two 5 um fingers", "CGD_W", -1),
    ("missed:table:two_finger_capacitance", r"{} % less Cdd", "two 5 um fingers", "CDD_W", -1),
    ("missed:table:two_finger_capacitance", r"ID per um agrees with them within {} %", "two 5 um fingers", "ID_W", 0),
    ("doc/devices.rst", r"finger carries {} % more current per µm", "one 10 um finger", "ID_W", 1),
    ("doc/devices.rst", r"its Cgg per µm is {} % lower", "two 5 um fingers", "CGG_W", -1),
    ("doc/devices.rst", r"its Cdd per µm {} % lower", "two 5 um fingers", "CDD_W", -1),
    ("doc/design_review.rst", r"finger carries {} % more current per µm", "one 10 um finger", "ID_W", 1),
    ("doc/design_review.rst", r"device has {} % less Cgg per µm", "two 5 um fingers", "CGG_W", -1),
    ("reason", r"{} % more ID per um", "one 10 um finger", "ID_W", 1),
    ("reason", r"VTH {} % lower", "one 10 um finger", "VTH", -1),
    ("reason", r"{} % less Cgg", "two 5 um fingers", "CGG_W", -1),
    ("reason", r"{} % less Cgd", "two 5 um fingers", "CGD_W", -1),
    ("reason", r"{} % less Cdd", "two 5 um fingers", "CDD_W", -1),
]


def figure_source(source, form):
    if source == "reason":
        return REASONS[form]
    if source.startswith("missed:"):
        rows = pending.check(ROOT / "signoff" / "pending", pending.default_configurations(str(ROOT / "signoff")))
        reasons = [row.reason for row in rows if row.key == source]
        if len(reasons) != 1:
            pytest.fail(f"signoff/pending holds {len(reasons)} rows {source}, not one")
        return reasons[0]
    return " ".join((ROOT / source).read_text(encoding="utf-8").split())


def written_figure(text, pattern, where):
    found = re.findall(pattern.format(r"(\d+(?:\.\d+)?)"), text)
    if len(found) != 1:
        pytest.fail(f"{where} gives {len(found)} figures matching {pattern!r}, not one")
    return found[0]


def rounds_to(measured, written):
    """Whether a figure written with its digits is the measurement rounded to those digits."""
    digits = len(written.partition(".")[2])
    return abs(measured - float(written)) <= 0.5 * 10 ** -digits


@pytest.fixture(scope="module")
def finger_deviations(nmos_table, tmp_path_factory):
    """Per cent deviation of each quantity of the two finger forms from the 5 um finger tables."""
    forms = ("two 5 um fingers", "one 10 um finger")
    decks = [width_deck(form) for form in forms]
    results = spice.Runner(tmp_path_factory.mktemp("fingers"), workers=1).run(
        [spice.Deck(f"width_{number}", text, tables=("points.txt",)) for number, (_, text) in enumerate(decks)])
    deviations = {}
    for form, (point, _), result in zip(forms, decks, results):
        fresh = points.read(result.tables["points.txt"], "sg13_lv_nmos", 1, 10.0)[0]
        for name in ("ID_W", "VTH", "CGG_W", "CGD_W", "CDD_W"):
            table = nmos_table.lookup(name, point.length, point.vgs, point.vds, point.vsb)
            deviations[form, name] = 100 * (fresh[name] / table - 1)
    return deviations


@pytest.mark.spice
@pytest.mark.parametrize("source, pattern, form, name, sign", FINGER_FIGURES,
                         ids=[f"{source} {form} {pattern.format('x')}" for source, pattern, form, *_ in FINGER_FIGURES])
def test_finger_figures_are_those_measured(source, pattern, form, name, sign, finger_deviations):
    written = written_figure(figure_source(source, form), pattern, source)
    measured = finger_deviations[form, name]
    if sign == 0:
        assert abs(measured) <= float(written), (source, written, measured)
    else:
        assert rounds_to(sign * measured, written), (source, written, measured)


@pytest.mark.parametrize("measured, written, held", [
    (19.2499, "19.2", True), (19.2501, "19.2", False), (19.1501, "19.2", True), (19.1499, "19.2", False),
    (26.049, "26.0", True), (26.049, "26", True), (26.51, "26", False), (25.49, "26", False),
], ids=["inside above", "past above", "inside below", "past below", "tenths", "whole", "whole past above",
        "whole past below"])
def test_rounding_judge_at_its_edges(measured, written, held):
    assert rounds_to(measured, written) is held


@pytest.mark.parametrize("text", ["no figure here", "19.2 % more ID per um, and 19 % more ID per um"],
                         ids=["missing", "twice"])
def test_figure_missing_or_given_twice_fails(text):
    with pytest.raises(pytest.fail.Exception, match="figures matching"):
        written_figure(text, r"{} % more ID per um", "case")


@pytest.mark.spice
def test_pmos_magnitudes_equal_a_direct_operating_point(pmos_table, tmp_path):
    # written without the project's deck helpers, in the PMOS's own negative voltages
    text = string.Template((CASES / "pmos_operating_point.sp").read_text()).substitute(library=kit.mos_lib())
    values = spice.Runner(tmp_path, workers=1).run([spice.Deck("pmos", text, values=("id", "gm", "cgg", "vth"))])[0].values
    assert values["id"] > 0
    at = dict(L=0.15, VGS=0.6, VDS=0.45, VSB=0.1)
    assert pmos_table.lookup("ID_W", **at) == pytest.approx(values["id"] / 5, rel=2e-3, abs=0)
    assert pmos_table.lookup("GM_W", **at) == pytest.approx(values["gm"] / 5, rel=5e-3, abs=0)
    assert pmos_table.lookup("CGG_W", **at) == pytest.approx(values["cgg"] / 5, rel=1e-4, abs=0)
    assert pmos_table.lookup("VTH", **at) == pytest.approx(abs(values["vth"]), rel=1e-4)


def test_pygmid_reads_the_mat_file(ci_tables, nmos_table):
    reader = pygmid.Lookup(str(ci_tables / "sg13_lv_nmos.mat"))
    at = dict(L=0.15, VGS=0.6, VDS=0.6, VSB=0.1)
    assert float(reader.lookup("ID_W", **at)) == pytest.approx(nmos_table.lookup("ID_W", **at), rel=1e-9)
    assert float(reader.lookup("GM_ID", **at)) == pytest.approx(nmos_table.lookup("GM_ID", **at), rel=1e-9)
    assert float(reader.lookup("CGG_W", **at)) == pytest.approx(nmos_table.lookup("CGG_W", **at), rel=1e-9)


def test_mat_file_holds_the_toolbox_fields(ci_tables):
    stored = scipy.io.loadmat(ci_tables / "sg13_lv_pmos.mat")["sg13_lv_pmos"]
    names = set(stored.dtype.names)
    assert {"L", "W", "VGS", "VDS", "VSB", "ID", "GM", "GDS", "GMB", "CGG", "CGD", "CDD", "VT"} <= names
    assert np.all(stored["ID"][0, 0][:, :, 1:, :] > 0)


def test_reference_device_three_ways(ci_tables):
    reference = json.loads((ci_tables / "reference.json").read_text())
    corner = reference["reference_t25"]
    assert corner["ids"] == pytest.approx(50e-6, rel=1e-4, abs=0)
    for name in ("gm", "gds", "gmb"):
        assert corner[f"{name}_dc"] == pytest.approx(corner[f"{name}_op"], rel=5e-4, abs=0)
    for name in ("gm", "gds", "gmb", "cgg", "cgd", "cgs"):
        assert corner[f"{name}_ac"] == pytest.approx(corner[f"{name}_op"], rel=5e-4, abs=0)
    assert corner["cdd_ac"] == pytest.approx(corner["cdd_op"], rel=5e-3, abs=0)
    for name in ("cgg", "cgd"):
        assert corner[f"{name}_ramp"] == pytest.approx(corner[f"{name}_op"], rel=5e-4, abs=0)

    # the chapter's Table 5.2 is at ngspice's default 27 C; a missing overlap would be 30 % off
    warm = reference["reference_t27"]
    for name, chapter in (("gm", 499.5e-6), ("gds", 18.91e-6), ("gmb", 63.30e-6), ("cgg", 20.97e-15),
                          ("cgd", 3.011e-15)):
        assert warm[f"{name}_op"] == pytest.approx(chapter, rel=2e-3, abs=0), name


def run_cli(tmp_path, env):
    out = tmp_path / "devices"
    out.mkdir()
    (out / "kept.txt").write_text("earlier tables\n")
    done = subprocess.run([sys.executable, "-m", "jetty_sigma.cli", "devices", "--grid", "ci", "--out", str(out),
                           "--build", str(tmp_path / "build")], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 1
    assert sorted(path.name for path in out.iterdir()) == ["kept.txt"]
    assert not list(tmp_path.glob("*.partial"))
    return done.stderr


def test_no_pdk_stops_with_a_message(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    assert "no IHP SG13G2 PDK" in run_cli(tmp_path, env)


def test_no_ngspice_stops_with_a_message(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path / "empty"))
    assert "ngspice is not on PATH" in run_cli(tmp_path, env)


@pytest.mark.spice
def test_failed_run_leaves_the_tables_alone(tmp_path, monkeypatch):
    out = tmp_path / "devices"
    out.mkdir()
    (out / "kept.txt").write_text("earlier tables\n")
    broken = devices.ramp_deck

    def ramp_deck(device, length, vsb, grid):
        deck = broken(device, length, vsb, grid)
        return spice.Deck(deck.name, deck.text.replace("tran ", "tran -1 "), deck.values, deck.tables)

    monkeypatch.setattr(devices, "ramp_deck", ramp_deck)
    with pytest.raises(spice.SpiceError, match="failed/ramp_"):
        devices.build(TINY, out, tmp_path / "build", workers=2)
    assert sorted(path.name for path in out.iterdir()) == ["kept.txt"]
    assert not (tmp_path / "devices.partial").exists()


@pytest.mark.spice
def test_tiny_grid_builds_whole_tables(tmp_path):
    out = tmp_path / "devices"
    tables, reference, run = devices.build(TINY, out, tmp_path / "build", workers=2)
    assert sorted(path.name for path in out.iterdir()) == sorted([
        "reference.json", "report.md", "run.json", "sg13_lv_nmos.mat", "sg13_lv_nmos.npz", "sg13_lv_pmos.mat",
        "sg13_lv_pmos.npz", "unseen.json"])
    table = lookup.Table.load(out / "sg13_lv_pmos.npz")
    assert table.lookup("ID_W", 0.13, 0.05, 0.05, 0.0) == pytest.approx(
        float(tables["sg13_lv_pmos"].data["ID_W"][0, 2, 2, 0]), rel=1e-12, abs=0)
    assert run["simulated"] == 28
    written = (out / "report.md").read_text().splitlines()[2]
    assert written.startswith("This report was written by `jetty-sigma devices` (jetty_sigma/devices.py) for the run ")


def test_missing_table_stops_the_bench(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copyfile(ROOT / "benches" / "table_nmos_ci.sp", folder / "run.sp")
    done = subprocess.run([sys.executable, "benches/table_error.py", str(tmp_path / "nothing")], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no device table" in done.stderr
    assert "table_error_pct" not in done.stdout

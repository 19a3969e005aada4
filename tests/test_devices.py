import json
import os
import shutil
import string
import subprocess
import sys
from pathlib import Path

import numpy as np
import pygmid
import pytest
import scipy.io

from jetty_sigma import devices, kit, lookup, points, spice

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


@pytest.mark.spice
@pytest.mark.parametrize("form", [
    "two parallel 5 um devices",
    pytest.param("two 5 um fingers", marks=pytest.mark.xfail(strict=True, reason=(
        "the kit's model gives a two-finger device 12 % less Cgg, 16 % less Cgd and 26 % less Cdd per um "
        "than one 5 um finger, because its overlap capacitances grow by less than its width and its "
        "two fingers share one drain junction, while its currents agree"))),
    pytest.param("one 10 um finger", marks=pytest.mark.xfail(strict=True, reason=(
        "the kit's model gives a single 10 um finger 19 % more ID per um than a 5 um finger, with "
        "VTH 3.9 % lower, so the tables describe devices made of 5 um fingers only"))),
])
def test_ten_micron_device_per_micron(form, nmos_table, tmp_path):
    point, text = width_deck(form)
    result = spice.Runner(tmp_path, workers=1).run([spice.Deck("width", text, tables=("points.txt",))])[0]
    fresh = points.read(result.tables["points.txt"], "sg13_lv_nmos", 1, 10.0)[0]
    for name in ("ID_W", "GM_W", "GDS_W", "GMB_W", "CGG_W", "CGS_W", "CGD_W", "CDD_W", "VTH", "VDSAT"):
        table = nmos_table.lookup(name, point.length, point.vgs, point.vds, point.vsb)
        assert table == pytest.approx(fresh[name], rel=0.01, abs=0), name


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

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jetty_sigma import kit, lookup, points, spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "table_nmos_ci.sp"


def test_worst_is_the_largest_magnitude_in_either_order():
    rows = [{"ID_W": 0.01, "GM_ID": -0.04}, {"ID_W": 0.03, "GM_ID": 0.0}]
    assert points.worst(rows) == (-0.04, 0, "GM_ID")
    assert points.worst(rows[::-1]) == (-0.04, 1, "GM_ID")
    assert points.worst([{"A": 0.02, "B": -0.03}]) == (-0.03, 0, "B")
    assert points.worst([{"B": -0.03, "A": 0.02}]) == (-0.03, 0, "B")
    with pytest.raises(lookup.TableError):
        points.worst([])


def test_errors_are_relative_to_the_fresh_value(nmos_table):
    point = points.Point(0.14, 0.6, 0.6, 0.05)
    looked = nmos_table.lookup("CGG_W", *point.__dict__.values())
    fresh = {"CGG_W": looked / 1.02}
    assert points.errors(nmos_table, [point], [fresh], names=("CGG_W",))[0]["CGG_W"] == pytest.approx(0.02, abs=1e-12)
    with pytest.raises(lookup.TableError, match="zero"):
        points.errors(nmos_table, [point], [{"CGG_W": 0.0}], names=("CGG_W",))


def test_bench_deck_reads_back_its_points():
    device, width, chosen = points.parse_deck(BENCH.read_text())
    assert (device, width, len(chosen)) == ("sg13_lv_nmos", 5.0, 12)
    assert chosen[0] == points.Point(0.14, 0.2125, 0.0125, 0.05)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("x3 n3 g3 0 b3 sg13_lv_nmos", "x3 n3 g3 0 b3 nokit_nmos"),
    lambda text: text.replace("vb2 b2 0 dc", "vb2 b2 0 ac"),
    lambda text: text.replace("vd4 d4 0 dc 0.1875", "vd4 d4 0 dc -0.1875"),
    lambda text: re.sub(r"^vg5 .*$", "", text, flags=re.M),
    lambda text: text.replace("x7 n7 g7 0 b7 sg13_lv_nmos w=5u", "x7 n7 g7 0 b7 sg13_lv_nmos w=10u"),
], ids=["unknown device", "garbled source", "wrong sense", "missing gate", "two widths"])
def test_garbled_bench_deck_fails(edit):
    with pytest.raises(lookup.TableError):
        points.parse_deck(edit(BENCH.read_text()))


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    """The CI bench deck run once through the project's runner, kept as signoff would leave it."""
    build = tmp_path_factory.mktemp("build")
    text = BENCH.read_text()
    header = f".lib {kit.mos_lib()} {kit.Corner.section}\n.temp {kit.Corner.temp:g}\n"
    text = text.replace("\n", "\n" + header, 1)
    result = spice.Runner(build, workers=1).run([spice.Deck("bench", text, tables=("points.txt",))])[0]
    folder = tmp_path_factory.mktemp("signoff")
    shutil.copyfile(Path(result.folder) / "points.txt", folder / "points.txt")
    (folder / "run.sp").write_text(text)
    return folder


def post(folder, tables):
    return subprocess.run([sys.executable, "benches/table_error.py", str(tables)], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True, timeout=120)


def figure(done):
    assert done.returncode == 0, done.stderr
    found = re.findall(r"^table_error_pct = (\S+)$", done.stdout, flags=re.M)
    assert len(found) == 1
    return float(found[0])


def scaled(bench_run, tmp_path, columns, factor):
    folder = tmp_path / "run"
    shutil.copytree(bench_run, folder)
    lines = (folder / "points.txt").read_text().splitlines()
    names = lines[0].split()
    words = lines[1].split()
    for column in columns.split():
        index = names.index(column)
        words[index] = f"{float(words[index]) * factor:.10e}"
    lines[1] = " ".join(words)
    (folder / "points.txt").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.spice
def test_post_script_prints_the_worst_error(bench_run, ci_tables, nmos_table):
    device, width, chosen = points.parse_deck((bench_run / "run.sp").read_text())
    measured = points.read(spice.parse_table(bench_run / "points.txt", "bench"), device, len(chosen), width)
    expected = abs(points.worst(points.errors(nmos_table, chosen, measured))[0]) * 100
    assert figure(post(bench_run, ci_tables)) == pytest.approx(expected, abs=1e-4)
    assert expected < 5


@pytest.mark.spice
def test_post_script_sees_gds_just_past_the_limit(bench_run, ci_tables, nmos_table, tmp_path):
    # gds enters only gm/gds, so 5.2 % more fresh gds at point 9 moves that error alone
    device, width, chosen = points.parse_deck((bench_run / "run.sp").read_text())
    measured = points.read(spice.parse_table(bench_run / "points.txt", "bench"), device, len(chosen), width)
    before = points.errors(nmos_table, chosen, measured)[8]["GM_GDS"]
    expected = abs((1 + before) * 1.052 - 1) * 100
    assert 5.0 < expected < 5.5

    done = post(scaled(bench_run, tmp_path, "@n.x9.nsg13_lv_nmos[gds]", 1.052), ci_tables)
    assert figure(done) == pytest.approx(expected, abs=1e-3)
    assert "GM_GDS" in done.stderr


@pytest.mark.spice
def test_post_script_catches_a_factor_of_two_in_capacitance(bench_run, ci_tables, tmp_path):
    columns = "@n.x4.nsg13_lv_nmos[cgg] @n.x4.nsg13_lv_nmos[cgsol] @n.x4.nsg13_lv_nmos[cgdol]"
    done = post(scaled(bench_run, tmp_path, columns, 2.0), ci_tables)
    assert figure(done) == pytest.approx(50, abs=1)
    assert "CGG_W" in done.stderr


@pytest.mark.spice
def test_post_script_fails_on_garbled_or_missing_output(bench_run, ci_tables, tmp_path):
    folder = tmp_path / "garbled"
    shutil.copytree(bench_run, folder)
    text = (folder / "points.txt").read_text().splitlines()
    text[1] = text[1].replace(text[1].split()[3], "abc", 1)
    (folder / "points.txt").write_text("\n".join(text) + "\n")
    done = post(folder, ci_tables)
    assert done.returncode != 0 and "table_error_pct" not in done.stdout

    (folder / "points.txt").unlink()
    done = post(folder, ci_tables)
    assert done.returncode != 0 and "table_error_pct" not in done.stdout


@pytest.mark.spice
def test_post_script_fails_on_a_point_outside_the_table(bench_run, ci_tables, tmp_path):
    folder = tmp_path / "outside"
    shutil.copytree(bench_run, folder)
    run = (folder / "run.sp").read_text().replace("l=0.14u", "l=0.2u")
    (folder / "run.sp").write_text(run)
    done = post(folder, ci_tables)
    assert done.returncode != 0
    assert "lies outside the table" in done.stderr


def test_unseen_summary_finds_the_largest_in_either_order():
    chosen = [points.Point(0.14, 0.05, 0.3, 0.0), points.Point(0.14, 0.6, 0.3, 0.0), points.Point(0.14, 0.9, 0.3, 0.0)]
    rows = [{"ID_W": 0.2}, {"ID_W": -0.0501}, {"ID_W": 0.03}]
    summary = points.summarise(chosen, rows)
    assert summary["all"]["ID_W"]["largest"] == pytest.approx(0.2, abs=0)
    assert summary["all"]["ID_W"]["worst_at"][1] == 0.05
    assert summary["on"]["ID_W"]["largest"] == pytest.approx(0.0501, abs=0)
    assert summary["on"]["ID_W"]["over_5_pct"] == 1
    assert summary["on"]["ID_W"]["points"] == 2

    backwards = points.summarise(chosen[::-1], rows[::-1])
    assert backwards["on"]["ID_W"]["largest"] == pytest.approx(0.0501, abs=0)
    assert backwards["on"]["ID_W"]["worst_at"][1] == 0.6

    just_inside = points.summarise(chosen, [{"ID_W": 0.2}, {"ID_W": 0.05}, {"ID_W": 0.03}])
    assert just_inside["on"]["ID_W"]["over_5_pct"] == 0


def test_unseen_errors_refuse_a_missing_result(nmos_table):
    chosen = [points.Point(0.14, 0.6, 0.3, 0.05)]
    with pytest.raises(lookup.TableError, match="0 unseen points measured, not 1"):
        points.unseen_errors(nmos_table, "sg13_lv_nmos", chosen, [], 5.0)


def test_unseen_summary_refuses_an_empty_scope():
    with pytest.raises(lookup.TableError, match="scope"):
        points.summarise([points.Point(0.14, 0.05, 0.3, 0.0)], [{"ID_W": 0.01}])


def test_unseen_points_lie_off_the_grid_in_every_axis():
    from jetty_sigma import devices

    chosen = points.unseen(devices.CI)
    assert len(chosen) == 200 and chosen == points.unseen(devices.CI)
    grid = devices.CI
    for point in chosen:
        assert grid.lengths[0] < point.length < grid.lengths[-1] and point.length not in grid.lengths
        assert point.vgs not in grid.vgs and point.vds not in grid.vds and point.vsb not in grid.vsb
        assert 0 < point.vds <= grid.vds[-1] and grid.vsb[0] <= point.vsb <= grid.vsb[-1]

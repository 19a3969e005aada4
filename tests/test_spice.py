import fcntl
import os
import re
import shutil
import string
import textwrap
from pathlib import Path

import numpy as np
import pytest

from jetty_sigma import kit, spice

CASES = Path(__file__).resolve().parent / "cases" / "spice"
DIVIDER = (CASES / "divider.inc").read_text()

PRINT_VOUT = ("op", "let vout = v(out)", "print vout")


def deck(name, netlist, commands, values=(), tables=()):
    body = textwrap.dedent(netlist).strip()
    steps = "\n".join(commands)
    text = f"{name}\n{body}\n.control\n{steps}\n.endc\n.end\n"
    return spice.Deck(name, text, tuple(values), tuple(tables))


def nmos(name, vgs):
    netlist = string.Template((CASES / "nmos.inc").read_text()).substitute(library=kit.mos_lib(), vgs=vgs)
    return deck(name, netlist, ("op", "let id = -i(vd)", "print id"), values=("id",))


def failure(build, item):
    with pytest.raises(spice.SpiceError) as caught:
        spice.Runner(build, workers=2).run([item])
    return str(caught.value)


def kept(build, item):
    return build / "failed" / item.name / f"{item.name}.sp"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(textwrap.dedent(text).lstrip())
    return path


@pytest.mark.spice
def test_divider_gives_its_value(tmp_path):
    result = spice.Runner(tmp_path, workers=2).run([deck("divider", DIVIDER, PRINT_VOUT, values=("vout",))])[0]

    assert result.values == {"vout": pytest.approx(0.6, rel=1e-6)}
    assert not result.cached


@pytest.mark.spice
def test_missing_name_fails(tmp_path):
    item = deck("missing", DIVIDER, PRINT_VOUT, values=("vout", "nothere"))

    message = failure(tmp_path, item)

    assert message == f"{kept(tmp_path, item)}: no result for nothere"
    assert kept(tmp_path, item).is_file()
    assert kept(tmp_path, item).with_suffix(".log").is_file()


@pytest.mark.spice
def test_garbled_value_fails(tmp_path):
    item = deck("garbled", DIVIDER, ("op", 'echo "vout = abc"'), values=("vout",))

    message = failure(tmp_path, item)

    assert message == f"{kept(tmp_path, item)}: unparsed result line 'vout = abc'"


@pytest.mark.parametrize("word", ["abc", "nan", "inf", "1.0e+00,2.0e+00"])
def test_value_that_is_not_a_finite_number_fails(word):
    with pytest.raises(spice.SpiceError, match="deck.sp: .*vout = "):
        spice.parse_values(f"vout = {word}\n", ("vout",), "deck.sp")


@pytest.mark.spice
def test_ngspice_error_fails(tmp_path):
    item = deck("badlet", DIVIDER, ("op", "let vout = v(nothere)", "print vout"), values=("vout",))

    message = failure(tmp_path, item)

    assert message.startswith(f"{kept(tmp_path, item)}: ngspice reported ")
    assert "nothere" in message
    assert "exited" not in message
    assert "Error: " in kept(tmp_path, item).with_suffix(".log").read_text()


@pytest.mark.parametrize("line", [
    'Error: RHS "v(nothere)" invalid',
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node out",
    "run simulation(s) aborted",
    " meas tran tcross when v(out)=2 failed!",
])
def test_error_line_in_log_fails(line):
    clean = "Circuit: divider\nvout = 6.000000e-01\n"
    spice.check_log(clean, 0, "deck.sp")

    with pytest.raises(spice.SpiceError, match="^deck.sp: ngspice reported"):
        spice.check_log(clean + line + "\n", 0, "deck.sp")


@pytest.mark.spice
def test_malformed_instance_line_fails(tmp_path):
    item = deck("dropped", (CASES / "divider_short_line.inc").read_text(), PRINT_VOUT, values=("vout",))

    failure(tmp_path, item)


@pytest.mark.spice
def test_nonzero_exit_fails(tmp_path):
    # The kit library is left out, so ngspice cannot expand the device subcircuit
    # and stops before any analysis.
    item = deck("nolib", (CASES / "nmos_without_library.inc").read_text(), ("op", "print i(vd)"), values=("i(vd)",))

    message = failure(tmp_path, item)

    assert message == f"{kept(tmp_path, item)}: ngspice exited with status 1"


@pytest.mark.spice
@pytest.mark.parametrize("level, found", [(0.9, True), (1.01, False)])
def test_measurement_past_the_final_value_fails(tmp_path, level, found):
    item = deck("crossing", (CASES / "rc_pulse.inc").read_text(), ("tran 0.1n 10n", f"meas tran tcross when v(out)={level}", "print tcross"),
                values=("tcross",))

    if found:
        result = spice.Runner(tmp_path, workers=2).run([item])[0]
        assert 2e-9 < result.values["tcross"] < 7e-9
    else:
        message = failure(tmp_path, item)
        assert message.startswith(f"{kept(tmp_path, item)}: ngspice reported ")
        assert "tcross" in message


@pytest.mark.spice
def test_missing_table_fails(tmp_path):
    item = deck("notable", DIVIDER, ("op", "wrdata out.txt v(out)"), tables=("nothere.txt",))

    message = failure(tmp_path, item)

    assert message == f"{kept(tmp_path, item)}: ngspice wrote no nothere.txt"
    assert (kept(tmp_path, item).parent / "out.txt").is_file()


@pytest.mark.parametrize("case, complaint", [
    ("not_numeric", "line 3 is not numeric"),
    ("short_row", "line 3 has 1 columns, not 2"),
    ("long_row", "line 3 has 3 columns, not 2"),
    ("nan", "not a finite number"),
    ("no_rows", "has no rows"),
])
def test_garbled_table_fails(tmp_path, case, complaint):
    path = tmp_path / "dc.txt"
    shutil.copyfile(CASES / "tables" / f"{case}.txt", path)

    with pytest.raises(spice.SpiceError, match=re.escape(complaint)):
        spice.parse_table(path, "deck.sp")


def test_empty_table_fails(tmp_path):
    path = tmp_path / "dc.txt"
    shutil.copyfile(CASES / "tables" / "empty.txt", path)

    with pytest.raises(spice.SpiceError, match="dc.txt is empty"):
        spice.parse_table(path, "deck.sp")


@pytest.mark.spice
def test_complex_vector_gives_complex_column(tmp_path):
    item = deck("lowpass", (CASES / "lowpass.inc").read_text(), ("ac dec 2 1e6 1e9", "wrdata ac.txt v(out) v(in)"), tables=("ac.txt",))
    runner = spice.Runner(tmp_path, workers=2)

    first = runner.run([item])[0]
    again = runner.run([item])[0]

    table = first.tables["ac.txt"]
    assert sorted(table) == ["frequency", "v(in)", "v(out)"]
    assert not np.iscomplexobj(table["frequency"])
    assert np.iscomplexobj(table["v(out)"])
    expected = 1 / (1 + 2j * np.pi * table["frequency"] * 1e3 * 1e-12)
    np.testing.assert_allclose(table["v(out)"], expected, rtol=1e-6)
    np.testing.assert_allclose(table["v(in)"], 1.0)

    assert again.cached
    for name, column in table.items():
        assert again.tables["ac.txt"][name].dtype == column.dtype
        np.testing.assert_array_equal(again.tables["ac.txt"][name], column)


@pytest.mark.spice
def test_appended_write_concatenates_rows(tmp_path):
    commands = ("dc v1 0 1 0.5", "wrdata dc.txt v(out)", "set appendwrite", "dc v1 2 3 0.5", "wrdata dc.txt v(out)")
    item = deck("appended", DIVIDER, commands, tables=("dc.txt",))

    result = spice.Runner(tmp_path, workers=2).run([item])[0]

    written = (Path(result.folder) / "dc.txt").read_text().splitlines()
    assert sum(line.split() == ["v-sweep", "v(out)"] for line in written) == 2
    table = result.tables["dc.txt"]
    np.testing.assert_allclose(table["v-sweep"], [0, 0.5, 1, 2, 2.5, 3])
    np.testing.assert_allclose(table["v(out)"], table["v-sweep"] / 2, rtol=1e-6)


def netlist_files(root, lower="1k"):
    text = string.Template((CASES / "netlist" / "sub" / "lower.inc").read_text()).substitute(resistance=lower)
    write(root / "netlist" / "sub" / "lower.inc", text)
    return write(root / "netlist" / "upper.inc", (CASES / "netlist" / "upper.inc").read_text())


def included(upper, supply="1.2"):
    return deck("included", f"v1 in 0 {supply}\n.include {upper}\n", PRINT_VOUT, values=("vout",))


@pytest.mark.spice
def test_cache_follows_nested_include(tmp_path):
    upper = netlist_files(tmp_path)

    first = spice.Runner(tmp_path, workers=2).run([included(upper)])[0]
    second = spice.Runner(tmp_path, workers=2).run([included(upper)])[0]
    netlist_files(tmp_path, lower="3k")
    edited = spice.Runner(tmp_path, workers=2).run([included(upper)])[0]

    assert not first.cached and first.values["vout"] == pytest.approx(0.6, rel=1e-6)
    assert second.cached and second.key == first.key and second.values == first.values
    assert not edited.cached and edited.key != first.key
    assert edited.values["vout"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.spice
def test_same_size_edit_with_unchanged_mtime_is_a_miss(tmp_path):
    # A coarse file clock gives a quick rewrite the old mtime. The edit must still
    # change the key, also within one runner.
    upper = netlist_files(tmp_path)
    lower = tmp_path / "netlist" / "sub" / "lower.inc"
    runner = spice.Runner(tmp_path, workers=2)
    first = runner.run([included(upper)])[0]
    before = lower.stat()

    netlist_files(tmp_path, lower="3k")
    os.utime(lower, ns=(before.st_atime_ns, before.st_mtime_ns))
    after = lower.stat()
    edited = runner.run([included(upper)])[0]

    assert (after.st_ino, after.st_size, after.st_mtime_ns) == (before.st_ino, before.st_size, before.st_mtime_ns)
    assert not edited.cached and edited.key != first.key
    assert edited.values["vout"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.spice
def test_deck_edit_is_a_miss(tmp_path):
    upper = netlist_files(tmp_path)
    runner = spice.Runner(tmp_path, workers=2)

    first = runner.run([included(upper, supply="1.2")])[0]
    edited = runner.run([included(upper, supply="1.8")])[0]

    assert not edited.cached and edited.key != first.key
    assert edited.values["vout"] == pytest.approx(0.9, rel=1e-6)


@pytest.mark.spice
@pytest.mark.parametrize("nested", [False, True])
def test_missing_include_fails_before_any_run(tmp_path, nested):
    upper = netlist_files(tmp_path)
    if nested:
        upper.write_text(upper.read_text() + ".include sub/nothere.inc\n")
        item = included(upper)
    else:
        item = included(tmp_path / "netlist" / "nothere.inc")

    with pytest.raises(spice.SpiceError, match="nothere.inc, which is not found"):
        spice.Runner(tmp_path, workers=2).run([item])

    assert not list((tmp_path / "runs").iterdir())
    assert not list((tmp_path / "cache").iterdir())


def test_key_covers_kit_library_and_models(tmp_path):
    spiceinit = spice.run_spiceinit()
    files = spice.read_files(nmos("id", 0.8).text, spiceinit, tmp_path, spice.sourcepath(spiceinit))

    models = kit.models_dir()
    osdi = kit.kit_dir() / "libs.tech" / "ngspice" / "osdi"
    for path in (kit.mos_lib(), models / "sg13g2_moslv_mod.lib", osdi / "psp103.osdi"):
        assert path.resolve() in files


@pytest.mark.spice
def test_workers_never_share_a_folder(tmp_path):
    levels = [0.4 + 0.1 * step for step in range(8)]
    decks = [nmos(f"id_{step}", vgs) for step, vgs in enumerate(levels)]

    results = spice.Runner(tmp_path, workers=2, cache=False).run(decks)

    owners = {}
    for result in results:
        folder = Path(result.folder)
        assert folder.parent == tmp_path / "runs"
        assert re.fullmatch(r"worker-[01]", folder.name)
        owners.setdefault(folder, set()).add(result.worker)
    assert 1 <= len(owners) <= 2
    assert all(len(pids) == 1 for pids in owners.values())
    assert len({pid for pids in owners.values() for pid in pids}) == len(owners)

    currents = [result.values["id"] for result in results]
    assert all(current > 0 for current in currents)
    assert all(lower < upper for lower, upper in zip(currents, currents[1:]))


@pytest.mark.spice
def test_second_runner_on_one_build_root_fails(tmp_path):
    divider = deck("divider", DIVIDER, PRINT_VOUT, values=("vout",))
    (tmp_path / "runs").mkdir()
    with open(tmp_path / "runs" / ".lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with pytest.raises(spice.SpiceError, match="another run holds the run folders"):
            spice.Runner(tmp_path, workers=1).run([divider])
        assert not list((tmp_path / "cache").glob("*.npz"))
    first = spice.Runner(tmp_path, workers=1).run([divider])[0]
    assert not first.cached

    # a run that only reads the cache touches no run folder and needs no hold
    with open(tmp_path / "runs" / ".lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        assert spice.Runner(tmp_path, workers=1).run([divider])[0].cached


def test_run_settings_give_one_thread():
    lines = spice.run_spiceinit().splitlines()

    assert "set num_threads=1" in lines
    assert "set wr_vecnames" in lines and "set wr_singlescale" in lines
    assert kit.environment()["OMP_NUM_THREADS"] == "1"


@pytest.mark.spice
def test_ngspice_runs_with_one_thread(tmp_path):
    # ngspice hides the environment from its own variables, so a shell reads it.
    commands = ("op", 'echo "threads = $num_threads"', r"shell echo omp = \$OMP_NUM_THREADS")
    item = deck("threads", DIVIDER, commands, values=("threads", "omp"))

    result = spice.Runner(tmp_path, workers=2).run([item])[0]

    assert result.values == {"threads": 1.0, "omp": 1.0}


def test_result_printed_twice():
    assert spice.parse_values("t = 4.6052e-09\nt = 4.605170e-09\n", ("t",), "deck.sp") == {"t": 4.605170e-09}
    with pytest.raises(spice.SpiceError, match="printed twice with different values"):
        spice.parse_values("t = 1.0e-09\nt = 2.0e-09\n", ("t",), "deck.sp")


def test_result_named_like_an_error_passes():
    spice.check_log("offset_error = 1.5e-03\nmeas_failed_count = 0\n", 0, "deck.sp")
    with pytest.raises(spice.SpiceError):
        spice.check_log("offset_error = failed\n", 0, "deck.sp")


@pytest.mark.spice
def test_cache_keeps_the_ngspice_time(tmp_path):
    item = deck("divider", DIVIDER, PRINT_VOUT, values=("vout",))
    first = spice.Runner(tmp_path, workers=1).run([item])[0]
    second = spice.Runner(tmp_path, workers=1).run([item])[0]

    assert not first.cached and first.seconds > 0
    assert second.cached and second.recorded and second.seconds == pytest.approx(first.seconds)
    assert spice.cost([first]) == {"simulated": 1, "cached": 0, "ngspice_seconds": first.seconds,
                                   "cached_seconds": 0, "unrecorded": 0}
    assert spice.cost([second]) == {"simulated": 0, "cached": 1, "ngspice_seconds": 0,
                                    "cached_seconds": pytest.approx(first.seconds), "unrecorded": 0}


@pytest.mark.spice
def test_result_cached_without_its_time_counts_as_unrecorded(tmp_path):
    item = deck("divider", DIVIDER, PRINT_VOUT, values=("vout",))
    first = spice.Runner(tmp_path, workers=1).run([item])[0]
    stored = tmp_path / "cache" / f"{first.key}.npz"
    with np.load(stored) as arrays:
        kept = {name: arrays[name] for name in arrays.files if name != "seconds"}
    np.savez(stored, **kept)

    second = spice.Runner(tmp_path, workers=1).run([item])[0]

    assert second.cached and not second.recorded and second.values == first.values
    assert spice.cost([first, second]) == {"simulated": 1, "cached": 1, "ngspice_seconds": first.seconds,
                                           "cached_seconds": 0, "unrecorded": 1}

import argparse

import pytest

from jetty_sigma import cli, report


def run(simulated=2, cached=3, unrecorded=0):
    return {"simulated": simulated, "cached": cached, "ngspice_seconds": 40.4, "cached_seconds": 61.6,
            "unrecorded": unrecorded, "seconds": 12.2}


def test_cached_time_of_results_that_kept_it():
    assert report.cached_time(run()) == "62 s"


def test_cached_time_names_the_results_that_kept_none():
    assert report.cached_time(run(unrecorded=1)) == "62 s, with no time kept for 1 of the 3 results"


def test_run_section_gives_both_times():
    lines = report.run_section(run())
    assert "| ngspice time of the decks simulated, summed over workers | 40 s |" in lines
    assert "| ngspice time of the cached decks when they were simulated | 62 s |" in lines


def test_run_section_without_the_cached_time_fails():
    body = run()
    del body["cached_seconds"]
    with pytest.raises(KeyError):
        report.run_section(body)


def test_report_of_a_dirty_tree_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(report, "commit", lambda: "3af21d5a0b1c-dirty")
    args = argparse.Namespace(report=str(tmp_path / "devices.md"), out=str(tmp_path))
    with pytest.raises(cli.ReportError, match="changes outside reports/"):
        cli._clean_tree(args)
    assert cli.main(["devices", "--grid", "ci", "--out", str(tmp_path / "out"), "--report",
                     str(tmp_path / "devices.md")]) == 1
    assert not (tmp_path / "out").exists()


def test_report_of_a_clean_tree_is_copied(monkeypatch, tmp_path):
    monkeypatch.setattr(report, "commit", lambda: "3af21d5a0b1c")
    (tmp_path / "report.md").write_text("body\n")
    args = argparse.Namespace(report=str(tmp_path / "copy" / "devices.md"), out=str(tmp_path))
    cli._copy_report(args)
    assert (tmp_path / "copy" / "devices.md").read_text() == "body\n"

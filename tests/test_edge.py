import json
import math

import pytest

from jetty_sigma import edge, netlists, spice

VDD = 1.2


def row(cell, output, chain, ramp, driver):
    return {"cell": cell, "output": output, "ramp_slew_ps": 18.6, "load_pf": 0.0234, "slew_ps": 100.0,
            "chain_ps": chain, "ramp_ps": ramp, "driver_ps": driver, "output_ps": 90.0}


def made_up(ramp_errors, driver_errors):
    rows = [row("sg13g2_inv_1", output, 100.0, 100.0 + ramp, 100.0 + driver)
            for output, ramp, driver in zip(("rise", "fall"), ramp_errors, driver_errors)]
    return {"rows": rows}


def edge_shares(points, rising):
    """pwl points back to (time, share) pairs, so that crossing can read them."""
    return [(time, (value if rising else VDD - value) / VDD) for time, value in points]


def test_driver_shape_is_a_valid_edge_of_unit_span():
    assert len(edge.DRIVER) == len(edge.DRIVER_SHARES) == 51
    assert [share for _, share in edge.DRIVER] == [0.0, *edge.DRIVER_SHARES[1:-1], 1.0]
    assert edge.DRIVER[0] == (0.0, 0.0) and edge.DRIVER[-1][1] == 1.0
    assert edge.span(edge.DRIVER) == pytest.approx(1.0, abs=1e-5)
    assert all(float(f"{time:.6g}") == time for time, _ in edge.DRIVER)


@pytest.mark.parametrize("name", ["ramp", "driver"])
@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_pwl_gives_the_requested_slew(name, rising):
    slew = 0.1738e-9
    points = edge.pwl(edge.SHAPES[name], slew, 0.05e-9, rising, 0.0, VDD)

    shape = edge_shares(points, rising)

    assert edge.span(shape) == pytest.approx(slew, rel=1e-12)
    assert points[0][0] == pytest.approx(0.05e-9, rel=1e-12)


@pytest.mark.parametrize("shape, message", [
    (((0.0, 0.0), (1.0, 0.6), (1.5, 0.4), (2.0, 1.0)), "must not fall"),
    (((0.0, 0.1), (1.0, 1.0)), "start at share 0"),
    (((0.0, 0.0), (math.nan, 0.5), (2.0, 1.0)), "not a finite number"),
], ids=["non-monotone", "not from zero", "nan"])
def test_garbled_shape_fails(shape, message):
    with pytest.raises(edge.EdgeError, match=message):
        edge.pwl(shape, 0.1e-9, 0.0, True, 0.0, VDD)


@pytest.mark.parametrize("ramp_errors, driver_errors, expected", [
    ((-12.0, -8.0), (-3.0, 2.0), "driver"),
    ((-3.0, 2.0), (-12.0, -8.0), "ramp"),
], ids=["driver closer", "ramp closer"])
def test_choose_takes_the_smaller_mean_error(ramp_errors, driver_errors, expected):
    choice = edge.choose(made_up(ramp_errors, driver_errors))

    assert choice["edge"] == expected
    assert choice["shape"] == edge.SHAPES[expected]
    closer = choice["errors"][expected]
    assert closer["mean_ps"] == pytest.approx(2.5)
    assert closer["worst_ps"] == pytest.approx(-3.0)
    assert closer["worst_pct"] == pytest.approx(-3.0)
    assert choice["errors"]["ramp" if expected == "driver" else "driver"]["mean_ps"] == pytest.approx(10.0)


def test_comparison_lines_hold_every_chain_and_both_summaries():
    record = made_up((-12.0, -8.0), (-3.0, 2.0))

    lines = edge.comparison_lines(record)

    assert lines[0].startswith("| Cell | Output | Slew (ps) | Load (pF) | Chain (ps) | Ramp (ps) | Ramp error (ps)")
    assert sum(line.startswith("| sg13g2_inv_1 |") for line in lines) == 2
    assert "| ramp | 10.00 | 10.00 | -12.0 | -12.0 |" in lines
    assert "| driver | 2.50 | 2.50 | -3.0 | -3.0 |" in lines


def test_waveform_is_the_chosen_shape():
    found = edge.waveform()

    assert found == [[time, share] for time, share in edge.CHOSEN]
    assert json.loads(json.dumps(found)) == found
    assert edge.CHOSEN in (edge.RAMP, edge.DRIVER)


def test_driver_deck_loads_one_inverter_input_and_the_wire(tmp_path):
    lines = edge.driver_deck(tmp_path).text.splitlines()

    assert lines[0] == ("* sg13g2_inv_1 driving 1 sg13g2_inv_1 input and 40 fF from a ramp of 0.174 ns, "
                        "output crossings")
    for edge_name in ("rise", "fall"):
        assert sum(line.startswith(f"xload_{edge_name}_") for line in lines) == 1
        assert f"cwire_{edge_name} y_{edge_name} 0 4.000000e-14" in lines


@pytest.mark.spice
def test_driver_constant_matches_its_measurement(tmp_path):
    measured = edge.measure_driver(spice.Runner(tmp_path, workers=2))

    assert [share for _, share in measured] == [share for _, share in edge.DRIVER]
    assert [time for time, _ in measured] == pytest.approx([time for time, _ in edge.DRIVER],
                                                           abs=edge.DRIVER_TOLERANCE)


@pytest.mark.spice
def test_chain_that_never_crosses_fails(tmp_path):
    netlist = netlists.copy("sg13g2_nor3_1", tmp_path)
    # the window ends while the ramp into the first stage has moved a tenth of its swing
    deck = edge.chain_deck("sg13g2_nor3_1", 0.3294e-9, [(0.0234e-12, True)], netlist, window=0.1e-9)

    with pytest.raises(spice.SpiceError, match=r"ngspice reported .meas tran slew_0 .* failed"):
        spice.Runner(tmp_path, workers=1).run([deck])


@pytest.mark.spice
def test_fresh_comparison_picks_the_chosen_edge(tmp_path):
    record = edge.compare(spice.Runner(tmp_path, workers=2), tmp_path)

    assert len(record["rows"]) == len(edge.chain_points())
    assert json.loads(json.dumps(record)) == record
    assert edge.choose(record)["shape"] == edge.CHOSEN

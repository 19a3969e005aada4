import copy
import importlib.util
import json
import math
import os
import re
import statistics
import string
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jetty_sigma import kit, mismatch, spice

ROOT = Path(__file__).resolve().parent.parent
PYTHON = ROOT / ".venv" / "bin" / "python"
CONSTANTS = ROOT / "build" / "mismatch" / "constants.json"
CASES = ROOT / "tests" / "cases" / "mismatch"
MODEL_EXCERPT = ROOT / "tests" / "fixtures" / "models" / "sg13g2_moslv_mismatch.lib"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# Signatures of the report's table, ΔVTH in mV and Δβ/β in % for a step of 1 mV of delvto, 1 % of
# factuo, 1 nm of w and 1 nm of l, keyed by W, L in um and fingers.
SIGNATURES = {
    NMOS: {
        (0.5, 0.5, 1): ((1.001, 0.000), (-0.053, 0.948), (0.014, 0.209), (-0.109, -0.157)),
        (2.0, 2.0, 1): ((1.001, 0.000), (-0.018, 0.983), (-0.004, 0.051), (-0.010, -0.048)),
        (8.0, 8.0, 1): ((1.000, 0.000), (-0.005, 0.995), (-0.003, 0.013), (-0.002, -0.012)),
        (0.5, 4.0, 1): ((1.001, 0.000), (-0.008, 0.992), (0.018, 0.205), (-0.004, -0.024)),
        (4.0, 0.5, 1): ((1.002, 0.001), (-0.063, 0.939), (-0.004, 0.026), (-0.101, -0.164)),
        (0.55, 0.13, 1): ((1.001, 0.000), (-0.135, 0.873), (-0.013, 0.192), (-1.756, -0.455)),
    },
    PMOS: {
        (0.5, 0.5, 1): ((1.006, -0.001), (-0.081, 0.918), (-0.015, 0.176), (-0.054, -0.181)),
        (2.0, 2.0, 1): ((1.006, -0.001), (-0.020, 0.979), (0.001, 0.046), (-0.002, -0.049)),
        (8.0, 8.0, 1): ((1.006, -0.001), (-0.005, 0.995), (0.000, 0.012), (0.000, -0.013)),
        (0.5, 4.0, 1): ((1.006, -0.001), (-0.010, 0.989), (-0.003, 0.174), (-0.000, -0.025)),
        (4.0, 0.5, 1): ((1.006, -0.001), (-0.078, 0.921), (0.000, 0.024), (-0.042, -0.185)),
        (1.0, 0.13, 1): ((1.006, -0.001), (-0.342, 0.673), (-0.013, 0.096), (-0.173, -1.164)),
    },
}
SIGNATURE_STEPS = np.array([1e-3, 1e-2, 1e-9, 1e-9])

# per-device a (V um), b (um), c (m) and d (m); every constant differs between the two types
TRUE = {NMOS: (3.9e-3, 0.5e-2, 4e-9, 2e-9), PMOS: (2.2e-3, 0.33e-2, 6e-9, 3e-9)}

OFFSET_PAIRS = ((5e-3, -1.2e-4), (-5e-3, 1.2e-4), (2e-3, 0.0), (-2e-3, 0.0))
GEOMETRY_PAIRS = ((2e-3, 0.01), (-3e-3, -0.005), (1e-3, -0.012))


@pytest.fixture(scope="module")
def built():
    # make check runs the mismatch step before the tests; a missing file is a failure
    if not CONSTANTS.is_file():
        pytest.fail(f"no mismatch constants in {CONSTANTS}: run 'jetty-sigma mismatch --out build/mismatch' first")
    return json.loads(CONSTANTS.read_text())


def write_json(path, body):
    path.write_text(json.dumps(body))
    return path


def constants_body():
    per_device = {"delvto_v_um": 3.9e-3, "factuo_um": 0.5e-2, "w_m": 4e-9, "l_m": 2e-9}
    devices = {device: {"device": device, "per_device": per_device,
                        "pair": {key: value * math.sqrt(2) for key, value in per_device.items()},
                        "pelgrom_pair": {"a_vt_v_um": 5.7e-3, "a_beta_um": 0.88e-2}, "geometries": []}
               for device in kit.DEVICES}
    return {"devices": devices}


def constants_folder(tmp_path):
    folder = tmp_path / "constants"
    folder.mkdir()
    write_json(folder / "constants.json", constants_body())
    return folder


def signature_matrix(rows):
    return np.array(rows).T * np.array([[1e-3], [1e-2]]) / SIGNATURE_STEPS


def synthetic_samples(device, generator, pairs=1000):
    theta = np.square(TRUE[device])
    samples = []
    for (width, length, fingers), rows in SIGNATURES[device].items():
        geometry = mismatch.Geometry(device, width, length, fingers, "chapter")
        matrix = signature_matrix(rows)
        drawn = generator.normal(0.0, np.sqrt(theta * geometry.scale()), (2, pairs, len(mismatch.PARAMETERS)))
        pair = (drawn[0] - drawn[1]) @ matrix.T
        samples.append((geometry, pair[:, 0], pair[:, 1], matrix))
    return samples


def test_fit_recovers_each_type_its_own_constants():
    generator = np.random.default_rng(13)
    samples = {device: synthetic_samples(device, generator) for device in (NMOS, PMOS)}
    for device, other in ((NMOS, PMOS), (PMOS, NMOS)):
        observations = [(geometry, mismatch.Spread.of(vth, beta), matrix)
                        for geometry, vth, beta, matrix in samples[device]]
        theta, chi2, freedom = mismatch.fit(observations)
        found = mismatch.constants_of(theta)
        sigma = mismatch.bootstrap(samples[device], count=40, seed=5)
        assert freedom == 3 * len(SIGNATURES[device]) - 4
        assert chi2 < 2 * freedom
        for key, own, theirs in zip(mismatch.KEYS.values(), TRUE[device], TRUE[other]):
            assert abs(found[key] - own) < 3 * sigma[key], (device, key, found[key], sigma[key])
            assert abs(found[key] - theirs) > 3 * sigma[key], (device, key, found[key], sigma[key])


def test_analysis_without_the_offset_pairs_fails():
    samples = synthetic_samples(NMOS, np.random.default_rng(17), pairs=50)
    gate, first, second = straight_pair(0.0, 1e-3, 2e-4)
    measured = {geometry: (vth, beta, matrix, gate, first, second)
                for geometry, vth, beta, matrix in samples if (geometry.width, geometry.length) != (2.0, 2.0)}
    with pytest.raises(mismatch.MismatchError, match="lacks the 2 x 2 um pairs"):
        mismatch.analyse(NMOS, measured)


def test_fit_refuses_too_few_geometries_or_a_blind_parameter():
    geometry = mismatch.Geometry(NMOS, 2.0, 2.0)
    spread = mismatch.Spread(100, 2e-3, 5e-3, 0.0)
    matrix = signature_matrix(SIGNATURES[NMOS][(2.0, 2.0, 1)])
    with pytest.raises(mismatch.MismatchError, match="two or more geometries"):
        mismatch.fit([(geometry, spread, matrix)])
    blind = matrix.copy()
    blind[:, 3] = 0.0
    with pytest.raises(mismatch.MismatchError, match="sees l"):
        mismatch.fit([(geometry, spread, blind), (mismatch.Geometry(NMOS, 8.0, 8.0), spread, blind)])


def test_spread_of_pairs_by_hand():
    spread = mismatch.Spread.of([1.0, -1.0, 3.0, -3.0], [0.5, -0.5, 0.5, -0.5])
    assert spread.pairs == 4
    assert spread.sigma_vth == pytest.approx(math.sqrt(20 / 3), rel=1e-12)
    assert spread.sigma_beta == pytest.approx(math.sqrt(1 / 3), rel=1e-12)
    assert spread.covariance == pytest.approx(4 / 3, rel=1e-12)
    assert spread.uncertainty(2.0) == pytest.approx(2.0 / math.sqrt(8), rel=1e-12)
    with pytest.raises(mismatch.MismatchError):
        mismatch.Spread.of([1.0], [0.5])
    with pytest.raises(mismatch.MismatchError):
        mismatch.Spread.of([1.0, 2.0, 3.0], [0.5, 0.4])


def test_pair_values_are_root_two_times_per_device(built):
    root2 = math.sqrt(2)
    for device in kit.DEVICES:
        block = built["devices"][device]
        assert sorted(block["pair"]) == sorted(mismatch.KEYS.values())
        for key in mismatch.KEYS.values():
            assert block["pair"][key] == pytest.approx(root2 * block["per_device"][key], rel=1e-12, abs=0)
            assert block["pair_uncertainty"][key] == pytest.approx(
                root2 * block["per_device_uncertainty"][key], rel=1e-12, abs=0)


def test_constants_refuse_a_wrong_type(built):
    constants = mismatch.Constants.load(CONSTANTS)
    assert constants.per_device(NMOS) != constants.per_device(PMOS)
    for read in (constants.per_device, constants.pair, constants.pelgrom):
        with pytest.raises(mismatch.MismatchError, match="not one of the kit's devices"):
            read("nokit_nmos")
    with pytest.raises(mismatch.MismatchError, match="not one of the kit's devices"):
        constants.sigma("nokit_nmos", "delvto", 1.0, 1.0)
    with pytest.raises(mismatch.MismatchError, match="unknown mismatch parameter"):
        constants.sigma(NMOS, "nokit", 1.0, 1.0)

    swapped = copy.deepcopy(built)
    swapped["devices"][NMOS] = copy.deepcopy(built["devices"][PMOS])
    with pytest.raises(mismatch.MismatchError, match=f"stored under {NMOS} is for {PMOS}"):
        mismatch.Constants(swapped, "swapped")


def test_two_micron_pairs_follow_the_model_file(built):
    model = mismatch.model_file_constants()
    constants = mismatch.Constants.load(CONSTANTS)
    for device in kit.DEVICES:
        record = next(record for record in built["devices"][device]["geometries"] if record["name"] == "w2_l2_ng1")
        assert record["role"] == "chapter"
        expected = math.sqrt(2) * model[device]["delvto_v_um"] / 2.0
        assert record["sigma_vth_v"] == pytest.approx(expected, rel=0.07), device
        fitted = constants.per_device(device)["delvto_v_um"]
        assert fitted == pytest.approx(model[device]["delvto_v_um"], rel=0.05), device


def test_eight_micron_squares_follow_a_hand_calculation(built):
    # on an 8 x 8 um square beta goes as W/L, so the w and l signatures are 1/W and -1/L and the
    # factuo signature is one
    model = mismatch.model_file_constants()
    for device in kit.DEVICES:
        record = next(record for record in built["devices"][device]["geometries"] if record["name"] == "w8_l8_ng1")
        signature = record["signature"]
        assert signature["delvto"][0] == pytest.approx(1.0, rel=0.01), device
        assert signature["factuo"][1] == pytest.approx(1.0, rel=0.02), device
        assert signature["w"][1] == pytest.approx(1 / 8e-6, rel=0.10), device
        assert signature["l"][1] == pytest.approx(-1 / 8e-6, rel=0.10), device
        constants = model[device]
        hand = math.sqrt(2) * math.hypot(constants["factuo_um"] / 8.0, constants["w_m"] / 8e-6, constants["l_m"] / 8e-6)
        assert record["sigma_beta"] == pytest.approx(hand, rel=0.07), device


def test_every_fitted_constant_lies_near_the_model_file(built):
    model = mismatch.model_file_constants()
    constants = mismatch.Constants.load(CONSTANTS)
    for device in kit.DEVICES:
        for key, value in constants.per_device(device).items():
            assert value == pytest.approx(model[device][key], rel=0.10), (device, key)


def test_check_geometries_stay_out_of_the_fit(built):
    for device in kit.DEVICES:
        block = built["devices"][device]
        roles = {record["name"]: record["role"] for record in block["geometries"]}
        checks = {geometry.name for geometry in mismatch.check_geometries(device)}
        assert {name for name, role in roles.items() if role == "check"} == checks
        assert not checks & set(block["fit"]["geometries"])
        assert {geometry.name for geometry in mismatch.shape_geometries(device)} <= set(block["fit"]["geometries"])
        assert all(roles[name] in ("chapter", "shape", "cell") for name in block["fit"]["geometries"])


def test_cell_geometry_equal_to_a_check_is_measured_once_as_a_check():
    measured = mismatch.geometry_sets(PMOS)
    names = [geometry.name for geometry in measured]
    assert len(names) == len(set(names))
    assert {geometry.name for geometry in mismatch.cell_geometries_checked(PMOS)} == {
        "w0p84_l0p13_ng1", "w2p24_l0p13_ng2"}
    assert [geometry.role for geometry in measured if geometry.name == "w0p84_l0p13_ng1"] == ["check"]
    assert not mismatch.cell_geometries_checked(NMOS)
    cells = {geometry.name for geometry in mismatch.geometry_sets(NMOS) if geometry.role == "cell"}
    assert {"w0p55_l0p13_ng1", "w1p48_l0p13_ng2", "w5p92_l0p13_ng8"} <= cells


def negative(body):
    block = body["devices"][PMOS]
    block["per_device"]["factuo_um"] = -block["per_device"]["factuo_um"]
    block["pair"]["factuo_um"] = math.sqrt(2) * block["per_device"]["factuo_um"]


@pytest.mark.parametrize("edit, message", [
    (lambda body: body["devices"][PMOS]["per_device"].pop("l_m"), "no l_m"),
    (lambda body: body["devices"].pop(PMOS), f"no constants for {PMOS}"),
    (lambda body: body["devices"][NMOS].pop("pelgrom_pair"), "no pelgrom_pair block"),
    (negative, "not a finite number of zero or more"),
    (lambda body: body["devices"][NMOS]["pair"].update(w_m="5.5e-9"), "not a finite number"),
    (lambda body: body["devices"][NMOS]["pair"].update(
        delvto_v_um=body["devices"][NMOS]["pair"]["delvto_v_um"] * (1 + 1e-11)), "not √2 times"),
], ids=["missing key", "missing device", "missing slopes", "negative", "text value", "pair not root two"])
def test_garbled_constants_fail(built, tmp_path, edit, message):
    body = copy.deepcopy(built)
    edit(body)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.Constants.load(write_json(tmp_path / "constants.json", body))


def test_constants_just_inside_their_limits_load(built, tmp_path):
    body = copy.deepcopy(built)
    block = body["devices"][NMOS]
    block["pair"]["delvto_v_um"] *= 1 + 1e-14
    block["per_device"]["w_m"] = 0.0
    block["pair"]["w_m"] = 0.0
    constants = mismatch.Constants.load(write_json(tmp_path / "constants.json", body))
    assert constants.per_device(NMOS)["w_m"] == 0.0


def test_truncated_or_missing_constants_fail(tmp_path):
    text = json.dumps(constants_body())
    path = write_json(tmp_path / "constants.json", constants_body())
    assert mismatch.Constants.load(path).pelgrom(NMOS) == (5.7e-3, 0.88e-2)
    path.write_text(text[: len(text) // 2])
    with pytest.raises(mismatch.MismatchError, match="not valid JSON"):
        mismatch.Constants.load(path)
    with pytest.raises(mismatch.MismatchError, match="can't be read"):
        mismatch.Constants.load(tmp_path / "nothing.json")


@pytest.mark.spice
def test_delvto_step_of_one_device_is_its_pair_offset(tmp_path):
    text = string.Template((CASES / "delvto_pair.sp").read_text()).substitute(library=kit.mos_lib())
    result = spice.Runner(tmp_path, workers=1).run([spice.Deck("delvto", text, tables=("pairs.txt",))])[0]
    columns = result.tables["pairs.txt"]
    vth, beta = mismatch.extract(columns["v-sweep"], columns["i(va)"], columns["i(vb)"], "delvto")
    assert vth[0] == pytest.approx(0.005, rel=0.01)
    assert abs(beta[0]) < 5e-4


def ideal(gate, threshold, beta, slope=1.3, thermal=0.0257):
    # long-channel current, square law above the threshold and exponential below it
    return beta * np.log1p(np.exp((gate - threshold) / (2 * slope * thermal))) ** 2


def test_extract_recovers_a_smooth_pair_in_each_column():
    gate = mismatch.gate_points()
    wanted = [(2e-3, 0.01), (-3e-3, -0.005)]
    first = np.column_stack([ideal(gate, 0.4 + vth / 2, 1 + beta / 2) for vth, beta in wanted])
    second = np.column_stack([ideal(gate, 0.4 - vth / 2, 1 - beta / 2) for vth, beta in wanted])
    vth, beta = mismatch.extract(gate, first, second)
    for index, (want_vth, want_beta) in enumerate(wanted):
        assert vth[index] == pytest.approx(want_vth, rel=0.01)
        assert beta[index] == pytest.approx(want_beta, rel=0.01)


def window_pair(ratios):
    # Integer currents on a unit gate step keep the central-difference gm/ID exactly at each given
    # ratio at the inner points; the two edge points lie below 1 and stay outside the window.
    mean = [1.0, 1.0]
    for ratio in ratios:
        mean.append(mean[-2] + 2 * ratio * mean[-1])
    mean = np.array(mean)
    return np.arange(len(mean), dtype=float), mean * (1 + 1 / 64), mean * (1 - 1 / 64)


@pytest.mark.parametrize("ratios", [(5, 8, 3), (5, 3, 8)])
def test_window_edges_are_out(ratios):
    with pytest.raises(mismatch.MismatchError, match="pair 0 has 1 points with 3 < gm/ID < 8"):
        mismatch.extract(*window_pair(ratios))


@pytest.mark.parametrize("ratios", [(5, 8, 3 + 1e-9), (5, 3, 8 - 1e-9)])
def test_window_just_inside_is_in(ratios):
    vth, beta = mismatch.extract(*window_pair(ratios))
    assert vth[0] == pytest.approx(0.0, abs=1e-12)
    assert beta[0] == pytest.approx(1 / 32, rel=1e-12)


def test_window_points_at_one_ratio_do_not_spread():
    with pytest.raises(mismatch.MismatchError, match="do not spread"):
        mismatch.extract(*window_pair((5, 5, 2)))


def garbled_curves(edit):
    gate, first, second = straight_pair(0.0, 1e-3, 2e-4)
    gate, first, second = gate.copy(), first.copy(), second.copy()
    edit(gate, first, second)
    return gate, first, second


@pytest.mark.parametrize("function", [mismatch.extract, mismatch.offsets])
@pytest.mark.parametrize("edit, message", [
    (lambda gate, first, second: first.__setitem__(40, np.nan), "not finite"),
    (lambda gate, first, second: gate.__setitem__(40, gate[38]), "does not rise"),
    (lambda gate, first, second: (first.__setitem__(40, -1.0), second.__setitem__(40, -1.0)), "not positive"),
], ids=["nan current", "falling gate", "negative current"])
def test_garbled_curves_fail_in_extraction_and_offset(function, edit, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        function(*garbled_curves(edit))


def test_curves_of_unequal_length_fail():
    gate, first, second = straight_pair(0.0, 1e-3, 2e-4)
    for function in (mismatch.extract, mismatch.offsets):
        with pytest.raises(mismatch.MismatchError, match="do not match the gate sweep"):
            function(gate, first[:-1], second[:-1])


def test_window_failure_names_the_short_pair_in_either_order():
    gate, good_first, good_second = window_pair((5, 3, 8 - 1e-9))
    _, bad_first, bad_second = window_pair((5, 3, 8))
    with pytest.raises(mismatch.MismatchError, match="pair 1 has 1 points"):
        mismatch.extract(gate, np.column_stack([good_first, bad_first]), np.column_stack([good_second, bad_second]))
    with pytest.raises(mismatch.MismatchError, match="pair 0 has 1 points"):
        mismatch.extract(gate, np.column_stack([bad_first, good_first]), np.column_stack([bad_second, good_second]))


def pair_columns(device, first, second):
    sign = 1 if device == NMOS else -1
    gate = mismatch.gate_points()
    return {"v-sweep": sign * gate, "i(v.x0_0.va)": sign * first, "i(v.x0_0.vb)": sign * second}


def test_read_pairs_gives_magnitudes_of_either_type():
    gate = mismatch.gate_points()
    first, second = ideal(gate, 0.4, 1e-4), ideal(gate, 0.41, 1e-4)
    for device in (NMOS, PMOS):
        found, one, two = mismatch.read_pairs(pair_columns(device, first, second), device, ["x0_0"], "pairs")
        assert np.array_equal(found, gate)
        assert np.array_equal(one[:, 0], first) and np.array_equal(two[:, 0], second)
    columns = pair_columns(PMOS, first, second)
    columns["i(v.x0_0.va)"] = -columns["i(v.x0_0.va)"]
    with pytest.raises(mismatch.MismatchError, match="not a drain current of a sg13_lv_pmos"):
        mismatch.read_pairs(columns, PMOS, ["x0_0"], "pairs")


def drop_current(columns):
    del columns["i(v.x0_0.vb)"]


def drop_sweep(columns):
    del columns["v-sweep"]


def zero_current(columns):
    columns["i(v.x0_0.va)"][7] = 0.0


def short_sweep(columns):
    columns["v-sweep"] = columns["v-sweep"][:-1]


def shifted_point(columns):
    columns["v-sweep"][50] += 2e-9


@pytest.mark.parametrize("edit, message", [
    (drop_current, r"no column i\(v.x0_0.vb\)"),
    (drop_sweep, "no v-sweep column"),
    (zero_current, "not a drain current"),
    (short_sweep, "gate sweep"),
    (shifted_point, "gate sweep"),
])
def test_garbled_pair_file_fails(edit, message):
    gate = mismatch.gate_points()
    columns = pair_columns(NMOS, ideal(gate, 0.4, 1e-4), ideal(gate, 0.41, 1e-4))
    edit(columns)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_pairs(columns, NMOS, ["x0_0"], "pairs")


def test_gate_sweep_within_its_tolerance_is_read():
    gate = mismatch.gate_points()
    columns = pair_columns(NMOS, ideal(gate, 0.4, 1e-4), ideal(gate, 0.41, 1e-4))
    columns["v-sweep"][50] += 5e-10
    mismatch.read_pairs(columns, NMOS, ["x0_0"], "pairs")


def straight_pair(start, alpha, beta, slope=1e-4):
    # A straight mean current has the same gm under any difference rule, so gm/ID = 1/(V - start)
    # exactly and ΔID/gm = alpha + beta gm/ID is read back by linear interpolation without error.
    gate = mismatch.gate_points()
    mean = slope * (gate - start)
    change = slope * (alpha + beta / (gate - start))
    return gate, mean + change / 2, mean - change / 2


def test_offsets_between_sweep_points_of_each_pair():
    targets = (1.7, 4.2, 7.3)
    wanted = [(0.0, 1e-3, 2e-4), (0.06, -2e-3, 5e-5)]
    pairs = [straight_pair(*values) for values in wanted]
    gate = pairs[0][0]
    found = mismatch.offsets(gate, np.column_stack([pair[1] for pair in pairs]),
                             np.column_stack([pair[2] for pair in pairs]), targets)
    assert found.shape == (3, 2)
    for column, (_, alpha, beta) in enumerate(wanted):
        for row, target in enumerate(targets):
            assert found[row, column] == pytest.approx(alpha + beta * target, rel=1e-9)


def test_offset_in_the_last_interval():
    gate, first, second = straight_pair(0.0, 1e-3, 2e-4)
    target = (1 / 1.19 + 1 / 1.2) / 2
    found = mismatch.offsets(gate, first, second, (target,))
    assert found[0, 0] == pytest.approx(1e-3 + 2e-4 * target, rel=1e-9)
    found = mismatch.offsets(gate, first, second, (1 / 1.2 + 1e-6,))
    assert found[0, 0] == pytest.approx(1e-3 + 2e-4 * (1 / 1.2 + 1e-6), rel=1e-9)


@pytest.mark.parametrize("target", [10.01, 1 / 1.2 - 1e-6])
def test_offset_target_never_crossed_fails(target):
    gate, first, second = straight_pair(0.0, 1e-3, 2e-4)
    with pytest.raises(mismatch.MismatchError, match="never falls through"):
        mismatch.offsets(gate, first, second, (target,))


def test_offset_failure_names_the_pair_in_either_order():
    # the pair started at 0.06 V ends at gm/ID = 1/1.14 and never reaches 0.85
    gate, short_first, short_second = straight_pair(0.06, 1e-3, 2e-4)
    _, full_first, full_second = straight_pair(0.0, 1e-3, 2e-4)
    with pytest.raises(mismatch.MismatchError, match="pair 1 never"):
        mismatch.offsets(gate, np.column_stack([full_first, short_first]),
                         np.column_stack([full_second, short_second]), (0.85,))
    with pytest.raises(mismatch.MismatchError, match="pair 0 never"):
        mismatch.offsets(gate, np.column_stack([short_first, full_first]),
                         np.column_stack([short_second, full_second]), (0.85,))


def test_offset_law_by_hand():
    # A_β/(gm/ID) = 0.0088 um / 16 V⁻¹ = 0.55 mV um, so σ = √(5.7² + 0.55²) / √13.68 = 1.548 mV, which the
    # worked example of section 13.7 prints as 1.54 mV
    law = mismatch.offset_law(5.7e-3, 0.88e-2, 16, 13.68)
    assert law == pytest.approx(1.5483e-3, rel=1e-4)
    assert law == pytest.approx(1.54e-3, rel=0.01)
    both = mismatch.offset_law(5.7e-3, 0.88e-2, [5, 20], 4.0)
    assert both == pytest.approx([2.98277e-3, 2.85848e-3], rel=1e-5)


def test_pelgrom_slopes_by_hand():
    spreads = [(mismatch.Geometry(NMOS, 1.0, 1.0), mismatch.Spread(500, 5e-3, 0.9e-2, 0.0)),
               (mismatch.Geometry(NMOS, 4.0, 4.0), mismatch.Spread(500, 1.3e-3, 0.25e-2, 0.0))]
    found = mismatch.pelgrom(spreads)
    assert found["a_vt_v_um"] == pytest.approx(5.3250e-3 / 1.0625, rel=1e-12)
    assert found["a_beta_um"] == pytest.approx(0.9625e-2 / 1.0625, rel=1e-12)
    assert found["a_vt_v_um_uncertainty"] == pytest.approx(0.149127e-3, rel=1e-5)
    assert found["a_beta_um_uncertainty"] == pytest.approx(0.0268509e-2, rel=1e-5)
    with pytest.raises(mismatch.MismatchError, match="two or more"):
        mismatch.pelgrom(spreads[:1])


@pytest.mark.parametrize("values, expected", [
    ([0.01, -0.04], (-0.04, 1)),
    ([-0.04, 0.01], (-0.04, 0)),
    ([0.03, -0.03], (0.03, 0)),
    ([-0.03, 0.03], (-0.03, 0)),
    ([0.03, -0.0300001], (-0.0300001, 1)),
    ([-0.0300001, 0.03], (-0.0300001, 0)),
    ([0.02, 0.05, -0.01], (0.05, 1)),
    ([-0.2], (-0.2, 0)),
])
def test_signed_worst_keeps_the_sign_in_either_order(values, expected):
    assert mismatch.signed_worst(values) == expected


@pytest.mark.parametrize("values", [[], [0.01, math.nan], [math.inf]])
def test_signed_worst_refuses_no_finite_value(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.signed_worst(values)


@pytest.mark.parametrize("values, expected", [
    ([0.01, -0.04], (0.04, 1)),
    ([-0.04, 0.01], (0.04, 0)),
    ([-0.01, 0.04], (0.04, 1)),
    ([0.04, -0.01], (0.04, 0)),
    ([-0.03, 0.03], (0.03, 0)),
    ([0.03, -0.0300001], (0.0300001, 1)),
    ([-0.2], (0.2, 0)),
    ([-0.0], (0.0, 0)),
])
def test_absolute_worst_is_the_largest_magnitude_in_either_order(values, expected):
    found = mismatch.absolute_worst(values)
    assert found == expected
    assert math.copysign(1.0, found[0]) == 1.0


@pytest.mark.parametrize("values", [[], [0.01, math.nan], [-math.inf]])
def test_absolute_worst_refuses_no_finite_value(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.absolute_worst(values)


def test_model_file_constants_read_the_kit():
    found = mismatch.model_file_constants()
    assert sorted(found) == sorted(kit.DEVICES)
    for device, (a, b, c, d) in ((NMOS, (3.9e-3, 0.5e-2, 4e-9, 2e-9)), (PMOS, (2.2e-3, 0.33e-2, 4e-9, 2e-9))):
        assert found[device] == pytest.approx({"delvto_v_um": a, "factuo_um": b, "w_m": c, "l_m": d}, rel=1e-12)


def copied(excerpt, whole):
    """Whether the lines of excerpt stand in whole byte for byte, one after another."""
    lines, source = excerpt.splitlines(keepends=True), whole.splitlines(keepends=True)
    return bool(lines) and any(source[start:start + len(lines)] == lines
                               for start in range(len(source) - len(lines) + 1))


def test_model_excerpt_is_a_copy_of_the_kit_file():
    assert copied(MODEL_EXCERPT.read_bytes(), kit.mismatch_parameters().read_bytes())
    assert mismatch.model_file_constants(MODEL_EXCERPT) == mismatch.model_file_constants()


def test_copy_check_fails_on_an_edited_or_missing_line():
    excerpt, whole = MODEL_EXCERPT.read_bytes(), kit.mismatch_parameters().read_bytes()
    assert not copied(excerpt.replace(b"= 0.0039", b"= 0.0038"), whole)
    assert not copied(excerpt.replace(b"0.005\n", b"0.005 \n"), whole)
    assert not copied(excerpt, whole.replace(b".param sg13g2_lv_pmos_dw_mm      = 4e-9\n", b"", 1))
    assert not copied(b"", whole)


def test_excerpt_check_fails_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no IHP SG13G2 PDK"):
        test_model_excerpt_is_a_copy_of_the_kit_file()


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^\.param sg13g2_lv_pmos_dl_mm.*$", "", text, flags=re.M), "no .param sg13g2_lv_pmos_dl_mm"),
    (lambda text: text.replace("= 0.0039", "= 0.0039x"), "unparsed parameter line"),
    (lambda text: text.replace("= 0.0033", "= {0.0033}"), "unparsed parameter line"),
    (lambda text: text.replace("sg13g2_lv_nmos_dw_mm", "sg13g2_lv_nmos_dw"), "no .param sg13g2_lv_nmos_dw_mm"),
], ids=["missing", "trailing letter", "expression", "renamed"])
def test_garbled_model_file_fails(tmp_path, edit, message):
    text = kit.mismatch_parameters().read_text()
    path = tmp_path / "sg13g2_moslv_mismatch.lib"
    path.write_text(edit(text))
    assert path.read_text() != text
    with pytest.raises(mismatch.MismatchError, match=re.escape(message)):
        mismatch.model_file_constants(path)


@pytest.mark.parametrize("bench, device, names", [
    ("offset_nmos", NMOS, ["w2_l2_ng1"]),
    ("offset_pmos", PMOS, ["w2_l2_ng1"]),
    ("geometry_nmos", NMOS, ["w0p84_l0p13_ng1", "w2p24_l0p13_ng2"]),
    ("geometry_pmos", PMOS, ["w0p84_l0p13_ng1", "w2p24_l0p13_ng2"]),
])
def test_bench_decks_read_back(bench, device, names):
    found_device, found = mismatch.parse_pairs_deck((ROOT / "benches" / f"{bench}.sp").read_text())
    assert found_device == device
    assert [geometry.name for geometry, _ in found] == names
    for prefix, (geometry, instances) in enumerate(found):
        assert geometry.device == device
        assert instances == [f"x{prefix}_{number}" for number in range(1000)]


def test_bench_decks_equal_the_generator(tmp_path, monkeypatch):
    path = ROOT / "benches" / "make_mismatch_benches.py"
    spec = importlib.util.spec_from_file_location("make_mismatch_benches", path)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)

    # the generator writes beside itself; HERE is moved so that the committed decks are never rewritten
    monkeypatch.setattr(generator, "HERE", tmp_path)
    assert generator.main() == 0
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == ["geometry_nmos.sp", "geometry_pmos.sp", "offset_nmos.sp", "offset_pmos.sp"]
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("xb nb g 0 0 sg13_lv_nmos w=2u", "xb nb g 0 0 sg13_lv_nmos w=2.5u"), "not drawn alike"),
    (lambda text: text.replace("xa na g 0 0 sg13_lv_nmos w=2u", "xa na g 0 0 sg13_lv_nmos w=3u").replace(
        "xb nb g 0 0 sg13_lv_nmos w=2u", "xb nb g 0 0 sg13_lv_nmos w=3u"), "holds a w3_l2_ng1 device"),
    (lambda text: text.replace(".control", "x1_0 d g pair_w3_l2_ng1\n.control"), "undefined subcircuits: w3_l2_ng1"),
    (lambda text: text.replace("x0_500 d g pair_w2_l2_ng1\n", ""), "without a gap"),
    (lambda text: text.replace("x0_0 d g pair_w2_l2_ng1\n", ""), "without a gap"),
    (lambda text: text.replace("x0_7 d g", "x0_6 d g"), "without a gap"),
    (lambda text: text.replace("x0_7 d g", "x1_7 d g"), "share one prefix"),
    (lambda text: text.replace(".ends\n", ""), "pair_w2_l2_ng1"),
    (lambda text: text.replace("xb nb g 0 0 sg13_lv_nmos", "xb nb g 0 0 sg13_lv_pmos"), "not drawn alike"),
], ids=["unequal devices", "misnamed subcircuit", "undefined subcircuit", "gap", "no first pair", "number twice",
        "two prefixes", "no ends", "other type in a pair"])
def test_garbled_pairs_deck_fails(edit, message):
    text = (ROOT / "benches" / "offset_nmos.sp").read_text()
    garbled = edit(text)
    assert garbled != text
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.parse_pairs_deck(garbled)


def test_garbled_width_in_a_pairs_deck_fails_with_a_mismatch_error():
    text = (ROOT / "benches" / "offset_nmos.sp").read_text()
    with pytest.raises(mismatch.MismatchError, match="pair_w2_l2_ng1"):
        mismatch.parse_pairs_deck(text.replace("w=2u", "w=2.0.1u"))


def offset_run(tmp_path, pairs=OFFSET_PAIRS):
    folder = tmp_path / "run"
    folder.mkdir()
    geometry = mismatch.Geometry(NMOS, *mismatch.OFFSET_SIZE, 1, "offset")
    (folder / "run.sp").write_text(mismatch.pairs_deck_text(NMOS, [geometry], len(pairs), "* offset bench"))
    names, columns = ["v-sweep"], [mismatch.gate_points()]
    for index, (alpha, beta) in enumerate(pairs):
        _, first, second = straight_pair(0.06, alpha, beta)
        names += [f"i(v.x0_{index}.va)", f"i(v.x0_{index}.vb)"]
        columns += [first, second]
    rows = [" ".join(f"{value:.16e}" for value in row) for row in np.column_stack(columns)]
    (folder / "pairs.txt").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return folder


def geometry_run(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    text = mismatch.pairs_deck_text(NMOS, mismatch.check_geometries(NMOS), len(GEOMETRY_PAIRS), "* geometry bench")
    (folder / "run.sp").write_text(text)
    return folder


def geometry_pairs(folder):
    gate = mismatch.gate_points()
    names, columns = ["v-sweep"], [gate]
    for index, _ in enumerate(mismatch.check_geometries(NMOS)):
        for pair, (vth, beta) in enumerate(GEOMETRY_PAIRS):
            names += [f"i(v.x{index}_{pair}.va)", f"i(v.x{index}_{pair}.vb)"]
            columns += [ideal(gate, 0.4 + vth / 2, 1e-4 * (1 + beta / 2)),
                        ideal(gate, 0.4 - vth / 2, 1e-4 * (1 - beta / 2))]
    rows = [" ".join(f"{value:.16e}" for value in row) for row in np.column_stack(columns)]
    (folder / "pairs.txt").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return folder


def post(script, folder, constants, seed="11"):
    env = {name: value for name, value in os.environ.items() if name not in ("SIGNOFF_SEED", "SIGNOFF_DIR")}
    env["SIGNOFF_DIR"] = str(folder)
    if seed is not None:
        env["SIGNOFF_SEED"] = seed
    return subprocess.run([str(PYTHON), f"benches/{script}", str(constants)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def printed(done, name):
    assert done.returncode == 0, done.stderr
    found = re.findall(rf"^{name} = (\S+)$", done.stdout, flags=re.M)
    assert len(found) == 1, done.stdout
    return float(found[0])


def test_offset_post_script_prints_the_largest_magnitude(tmp_path):
    done = post("offset_error.py", offset_run(tmp_path), constants_folder(tmp_path))
    errors = []
    for target in mismatch.OFFSET_GM_ID:
        sigma = statistics.stdev(alpha + beta * target for alpha, beta in OFFSET_PAIRS)
        law = math.hypot(5.7e-3, 0.88e-2 / target) / 2

        # law less measured, over measured, as the report states
        errors.append((law - sigma) / sigma)
    worst = max(errors, key=abs)
    assert worst < 0 < max(errors) and abs(worst) > max(errors)
    assert printed(done, "offset_error_pct") == pytest.approx(-worst * 100, abs=1e-4)
    assert f"worst σ(VOS) error {worst:+.2%}" in done.stderr
    assert printed(done, "pairs") == len(OFFSET_PAIRS)
    assert printed(done, "law_mv_gmid5") == pytest.approx(2.98277, abs=1e-4)
    assert printed(done, "sigma_vos_mv_gmid16") == pytest.approx(
        statistics.stdev(alpha + beta * 16 for alpha, beta in OFFSET_PAIRS) * 1e3, rel=1e-4)


def edit_row(text, column, change):
    lines = text.splitlines()
    words = lines[9].split()
    words[column] = change(words[column])
    lines[9] = " ".join(words)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("i(v.x0_2.vb)", "i(v.x0_2.vc)"),
    lambda text: edit_row(text, 3, lambda word: "abc"),
    lambda text: edit_row(text, 5, lambda word: "-" + word),
], ids=["renamed column", "not numeric", "wrong sense"])
def test_offset_post_script_fails_on_a_garbled_column(tmp_path, edit):
    folder = offset_run(tmp_path)
    text = (folder / "pairs.txt").read_text()
    (folder / "pairs.txt").write_text(edit(text))
    done = post("offset_error.py", folder, constants_folder(tmp_path))
    assert done.returncode != 0
    assert "offset_error_pct" not in done.stdout


def pelgrom_folder(tmp_path, a_vt):
    folder = tmp_path / "constants"
    folder.mkdir()
    body = constants_body()
    body["devices"][NMOS]["pelgrom_pair"] = {"a_vt_v_um": a_vt, "a_beta_um": 0.0}
    write_json(folder / "constants.json", body)
    return folder


@pytest.mark.parametrize("error", [0.1001, -0.1001, 0.0999, -0.0999])
def test_offset_figure_just_past_or_inside_the_bound(tmp_path, error):
    # with no beta term the pairs' σ(VOS) and the law are flat in gm/ID, so every point has this error
    pairs = [(alpha, 0.0) for alpha, _ in OFFSET_PAIRS]
    sigma = statistics.stdev(alpha for alpha, _ in pairs)
    area = mismatch.OFFSET_SIZE[0] * mismatch.OFFSET_SIZE[1]
    constants = pelgrom_folder(tmp_path, sigma * (1 + error) * math.sqrt(area))
    done = post("offset_error.py", offset_run(tmp_path, pairs), constants)
    figure = printed(done, "offset_error_pct")
    assert figure == pytest.approx(abs(error) * 100, abs=1e-4)
    assert (figure > 10) == (abs(error) > 0.1)
    assert f"worst σ(VOS) error {error:+.2%}" in done.stderr


def measured_spreads(folder):
    columns = spice.parse_table(folder / "pairs.txt", folder / "run.sp")
    spreads = []
    for index, geometry in enumerate(mismatch.check_geometries(NMOS)):
        instances = [f"x{index}_{pair}" for pair in range(len(GEOMETRY_PAIRS))]
        gate, first, second = mismatch.read_pairs(columns, NMOS, instances, "pairs")
        spreads.append(mismatch.Spread.of(*mismatch.extract(gate, first, second)))
    return spreads


def geometry_folder(tmp_path, spreads, errors):
    # delvto moves ΔVTH alone and factuo Δβ/β alone, so each signature sets one prediction
    per_device = {"delvto_v_um": 1e-3, "factuo_um": 1e-2, "w_m": 0.0, "l_m": 0.0}
    records = []
    for geometry, spread, (vth_error, beta_error) in zip(mismatch.check_geometries(NMOS), spreads, errors):
        root = math.sqrt(2 / geometry.area)
        vth = spread.sigma_vth * (1 + vth_error) / (per_device["delvto_v_um"] * root)
        beta = spread.sigma_beta * (1 + beta_error) / (per_device["factuo_um"] * root)
        records.append({"width_um": geometry.width, "length_um": geometry.length, "fingers": geometry.fingers,
                        "signature": {"delvto": [vth, 0.0], "factuo": [0.0, beta], "w": [0.0, 0.0],
                                      "l": [0.0, 0.0]}})
    body = constants_body()
    body["devices"][NMOS].update(per_device=per_device, geometries=records,
                                 pair={key: value * math.sqrt(2) for key, value in per_device.items()})
    folder = tmp_path / "constants"
    folder.mkdir()
    write_json(folder / "constants.json", body)
    return folder


@pytest.mark.parametrize("larger", [0.1001, -0.1001, 0.0999, -0.0999])
def test_geometry_figure_is_the_larger_magnitude_of_opposite_errors(tmp_path, larger):
    folder = geometry_pairs(geometry_run(tmp_path))
    smaller = -math.copysign(0.04, larger)

    # the larger error comes second on the first geometry and first on the second
    errors = [(smaller, larger), (larger, smaller)]
    constants = geometry_folder(tmp_path, measured_spreads(folder), errors)
    done = post("geometry_error.py", folder, constants)
    for geometry, (vth_error, beta_error) in zip(mismatch.check_geometries(NMOS), errors):
        figure = printed(done, f"error_{geometry.name}_pct")
        assert figure == pytest.approx(abs(larger) * 100, abs=1e-4)
        assert (figure > 10) == (abs(larger) > 0.1)
        assert f"{geometry.name}: σ(ΔVTH) error {vth_error:+.2%}, σ(Δβ/β) error {beta_error:+.2%}" in done.stderr


def garble_pairs(run, constants):
    path = run / "pairs.txt"
    path.write_text(edit_row(path.read_text(), 3, lambda word: "abc"))


def drop_constants(run, constants):
    (constants / "constants.json").unlink()


def truncate_constants(run, constants):
    path = constants / "constants.json"
    path.write_text(path.read_text()[:40])


def drop_deck(run, constants):
    (run / "run.sp").unlink()


@pytest.mark.parametrize("edit", [garble_pairs, drop_constants, truncate_constants, drop_deck])
@pytest.mark.parametrize("script", ["offset_error.py", "geometry_error.py"])
def test_post_scripts_fail_on_missing_or_garbled_input(tmp_path, script, edit):
    if script == "offset_error.py":
        folder = offset_run(tmp_path)
        constants = constants_folder(tmp_path)
    else:
        folder = geometry_pairs(geometry_run(tmp_path))
        constants = geometry_folder(tmp_path, measured_spreads(folder), [(0.01, 0.02), (0.02, 0.01)])
    assert printed(post(script, folder, constants), "sample_seed") == 11
    edit(folder, constants)
    done = post(script, folder, constants)
    assert done.returncode != 0
    assert "_pct" not in done.stdout


@pytest.mark.parametrize("script, run", [("offset_error.py", offset_run), ("geometry_error.py", geometry_run)])
def test_post_scripts_fail_without_a_seed(tmp_path, script, run):
    folder = run(tmp_path)
    constants = constants_folder(tmp_path)
    for seed in (None, "", "1x"):
        done = post(script, folder, constants, seed=seed)
        assert done.returncode != 0
        assert "SIGNOFF_SEED is not set" in done.stderr
        assert "_pct" not in done.stdout


def test_bench_run_refuses_a_wrong_command_line_or_no_run_folder(tmp_path):
    folder = offset_run(tmp_path)
    constants = constants_folder(tmp_path)
    environment = {"SIGNOFF_SEED": "1", "SIGNOFF_DIR": str(folder)}
    run = mismatch.bench_run(["offset_error.py", str(constants)], environment, "offset_error.py")
    assert (run.seed, run.device, len(run.found)) == (1, NMOS, 1)
    with pytest.raises(mismatch.MismatchError, match="usage"):
        mismatch.bench_run(["offset_error.py"], environment, "offset_error.py")
    with pytest.raises(mismatch.MismatchError, match="SIGNOFF_DIR is not set"):
        mismatch.bench_run(["offset_error.py", str(constants)], {"SIGNOFF_SEED": "1"}, "offset_error.py")


@pytest.mark.parametrize("script, run", [("offset_error.py", offset_run), ("geometry_error.py", geometry_run)])
def test_post_scripts_fail_without_pairs(tmp_path, script, run):
    folder = run(tmp_path)
    (folder / "pairs.txt").unlink(missing_ok=True)
    done = post(script, folder, constants_folder(tmp_path))
    assert done.returncode != 0
    assert "pairs.txt" in done.stderr
    assert "_pct" not in done.stdout

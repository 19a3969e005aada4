import math
from pathlib import Path

import numpy as np
import pytest

from jetty_sigma import cells, kit, logic, mismatch, netlists, spice

ROOT = Path(__file__).resolve().parent.parent
CONSTANTS = ROOT / "build" / "mismatch" / "constants.json"
CELL = "sg13g2_buf_8"
COPIES = 1000
BIAS = mismatch.DRAIN

# No geometry of the mismatch step draws under a seed below SEED_BASE, so these copies are not
# the pairs that the constants were fitted to.
SEED = 7

# Three standard errors of a sample sigma of COPIES draws, σ/√(2N) each, so 6.7 %. The draws use
# the kit's own sigmas and the prediction the fitted ones, which stand within a few per cent of them
# and move the prediction by far less than one standard error.
TOLERANCE = 3 / math.sqrt(2 * COPIES)
APART = 3 * TOLERANCE


def fitted_constants(path=CONSTANTS):
    # make check runs the mismatch step before the tests; a missing file is a failure
    if not Path(path).is_file():
        pytest.fail(f"no mismatch constants in {path}: run 'jetty-sigma mismatch --out build/mismatch' first")
    return mismatch.Constants.load(path)


def kit_cell():
    text = kit.stdcell_spice().read_text()
    return cells.Cell(CELL, kit.stdcell_spice(), netlists.subcircuit_text(text, CELL), logic.ports(CELL, text),
                      netlists.transistors(CELL, text))


def position(cell, name):
    names = [transistor.name for transistor in cell.transistors]
    if name not in names:
        raise netlists.NetlistError(f"{cell.name} has no transistor {name}")
    return names.index(name)


def geometry(transistor):
    return mismatch.Geometry(transistor.device, round(transistor.width * 1e6, 6), round(transistor.length * 1e6, 6),
                             transistor.fingers, "fingers")


def copies_deck(transistor):
    shape = geometry(transistor)
    header = "\n".join([f".lib {kit.mos_lib()} {kit.Corner.mismatch_section}", f".option seed={SEED}",
                        f".temp {spice.number(kit.Corner.temp)}"])
    text = mismatch.pairs_deck_text(shape.device, [shape], COPIES // 2, header)
    return spice.Deck(f"copies_{shape.device}_{shape.name}", text, tables=("pairs.txt",))


def sensitivity_deck(transistor):
    shape = geometry(transistor)
    instance = mismatch._instance(shape, mm_ok=False)
    path = f"@n.x{{copy}}.n{shape.device}"
    sweep = mismatch._sweep(shape.device)
    lines = [f"* {shape.device} {shape.name}: ln(ID) against delvto, factuo, w and l, one step each",
             f".lib {kit.mos_lib()} {kit.Corner.section}",
             f".temp {spice.number(kit.Corner.temp)}",
             "",
             f"vd d 0 dc {sweep['drain']}",
             "vg g 0 dc 0",
             "vm0 d n0 dc 0",
             f"x0 n0 g 0 0 {instance}",
             "",
             "* the threshold moves by a source in series with the gate, as in the cell step",
             "vm1 d n1 dc 0",
             f"vshift g1 g dc {cells.GATE_STEP:g}",
             f"x1 n1 g1 0 0 {instance}"]
    for copy in (2, 3, 4):
        lines += [f"vm{copy} d n{copy} dc 0", f"x{copy} n{copy} g 0 0 {instance}"]
    alters = [(2, "factuo", f"base + {cells.FACTUO_STEP:g}"), (3, "w", f"base * {1 + cells.WIDTH_SHARE:g}"),
              (4, "l", f"base + {cells.LENGTH_STEP:g}")]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for copy, parameter, value in alters:
        lines += [f"let base = {path.format(copy=copy)}[{parameter}]",
                  f"alter {path.format(copy=copy)}[{parameter}] = {value}"]
    lines += [f"dc vg {sweep['start']} {sweep['stop']} {sweep['step']}",
              "wrdata sensitivity.txt " + " ".join(f"i(vm{copy})" for copy in range(5)),
              ".endc", ".end"]
    return spice.Deck(f"sensitivity_{shape.device}_{shape.name}", "\n".join(lines) + "\n",
                      tables=("sensitivity.txt",))


def bias_row(gate, where):
    rows = np.flatnonzero(np.abs(np.asarray(gate) - BIAS) < 1e-9)
    if len(rows) != 1:
        raise mismatch.MismatchError(f"{where}: the gate sweep holds no single point at {BIAS:g} V")
    return int(rows[0])


def copies_sigma(columns, device, pairs, where):
    gate, first, second = mismatch.read_pairs(columns, device, [f"x0_{number}" for number in range(pairs)], where)
    row = bias_row(gate, where)
    return float(np.std(np.log(np.concatenate([first[row], second[row]])), ddof=1))


def slopes(columns, cell, index, where):
    """∂ln(ID)/∂p of one transistor for each parameter, in the units of cells.parameter_step."""
    device = cell.transistors[index].device
    row = bias_row(mismatch._gate(columns, device, where), where)
    logs = [math.log(mismatch._magnitude(columns, f"i(vm{copy})", device, where)[row]) for copy in range(5)]
    return np.array([(logs[1 + number] - logs[0]) / cells.parameter_step(cell, index, parameter)
                     for number, parameter in enumerate(cells.PARAMETERS)])


def predictions(cell, index, found, constants):
    """σ(ln ID) from the constants read at the total width and at one finger's width."""
    transistor = cell.transistors[index]
    total = cells.parameter_sigmas(cell, constants)[index]
    finger = np.array([constants.sigma(transistor.device, parameter, transistor.width * 1e6 / transistor.fingers,
                                       transistor.length * 1e6) for parameter in cells.PARAMETERS])
    return float(cells.sigma(found[None, :], total[None, :])), float(cells.sigma(found[None, :], finger[None, :]))


def agrees(measured, predicted, tolerance=TOLERANCE):
    if not (math.isfinite(measured) and math.isfinite(predicted)) or measured <= 0 or predicted <= 0:
        raise ValueError(f"a sigma of {measured} against {predicted} can't be judged")
    return abs(measured / predicted - 1) <= tolerance


def figures(name, folder, constants_path=CONSTANTS):
    constants = fitted_constants(constants_path)
    cell = kit_cell()
    index = position(cell, name)
    transistor = cell.transistors[index]
    copies, sensitivity = spice.Runner(folder, workers=2).run([copies_deck(transistor),
                                                               sensitivity_deck(transistor)])
    measured = copies_sigma(copies.tables["pairs.txt"], transistor.device, COPIES // 2, copies.deck.name)
    found = slopes(sensitivity.tables["sensitivity.txt"], cell, index, sensitivity.deck.name)
    total, finger = predictions(cell, index, found, constants)
    return {"transistor": name, "monte_carlo": measured, "total_width": total, "finger_width": finger,
            "slopes": found.tolist()}


# the output stage of sg13g2_buf_8, eight fingers on each side
OUTPUT_DEVICES = {"XN1": ("sg13_lv_nmos", "w5p92_l0p13_ng8"), "XP1": ("sg13_lv_pmos", "w8p96_l0p13_ng8")}


@pytest.fixture(scope="module", params=sorted(OUTPUT_DEVICES))
def output_device(request, tmp_path_factory):
    return figures(request.param, tmp_path_factory.mktemp(f"fingers_{request.param}"))


@pytest.mark.parametrize("name", sorted(OUTPUT_DEVICES))
def test_output_device_is_the_kit_multi_finger_device(name):
    cell = kit_cell()
    transistor = cell.transistors[position(cell, name)]
    assert (transistor.device, geometry(transistor).name) == OUTPUT_DEVICES[name]


@pytest.mark.spice
def test_copies_follow_the_prediction_at_total_width(output_device):
    assert agrees(output_device["monte_carlo"], output_device["total_width"]), output_device


@pytest.mark.spice
def test_prediction_at_finger_width_lies_far_outside(output_device):
    assert not agrees(output_device["monte_carlo"], output_device["finger_width"], APART), output_device
    assert not agrees(output_device["finger_width"], output_device["total_width"], APART), output_device


def test_missing_constants_file_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no mismatch constants"):
        fitted_constants(tmp_path / "constants.json")


def write_table(path, header, rows):
    path.write_text("\n".join([" ".join(header)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]) + "\n")
    return path


def copies_table(path, drop=None):
    gate = mismatch.gate_points()
    header = ["v-sweep", "i(v.x0_0.va)", "i(v.x0_0.vb)", "i(v.x0_1.va)", "i(v.x0_1.vb)"]
    rows = [[value, 1e-4 * value, 1.1e-4 * value, 0.9e-4 * value, 1.05e-4 * value] for value in gate]
    if drop == "value":
        rows[50] = rows[50][:-1]
    if drop == "vector":
        header, rows = header[:-1], [row[:-1] for row in rows]
    return write_table(path, header, rows)


def test_copies_table_by_hand(tmp_path):
    columns = spice.parse_table(copies_table(tmp_path / "pairs.txt"), "hand")
    expected = np.std(np.log([1e-4 * BIAS, 1e-4 * BIAS * 0.9, 1e-4 * BIAS * 1.1, 1e-4 * BIAS * 1.05]), ddof=1)
    assert copies_sigma(columns, "sg13_lv_nmos", 2, "hand") == pytest.approx(expected, rel=1e-5)


def test_wrdata_row_missing_a_column_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="line 52 has 4 columns, not 5"):
        spice.parse_table(copies_table(tmp_path / "pairs.txt", drop="value"), "garbled")


def test_wrdata_missing_a_vector_fails(tmp_path):
    columns = spice.parse_table(copies_table(tmp_path / "pairs.txt", drop="vector"), "garbled")
    with pytest.raises(mismatch.MismatchError, match=r"no column i\(v\.x0_1\.vb\)"):
        copies_sigma(columns, "sg13_lv_nmos", 2, "garbled")


def test_sensitivity_table_missing_a_copy_fails(tmp_path):
    gate = mismatch.gate_points()
    path = write_table(tmp_path / "sensitivity.txt", ["v-sweep"] + [f"i(vm{copy})" for copy in range(4)],
                       [[value] + [1e-4 * value] * 4 for value in gate])
    cell = kit_cell()
    with pytest.raises(mismatch.MismatchError, match=r"no column i\(vm4\)"):
        slopes(spice.parse_table(path, "garbled"), cell, position(cell, "XN1"), "garbled")


def test_sweep_without_the_bias_point_fails():
    with pytest.raises(mismatch.MismatchError, match="no single point at 0.6 V"):
        bias_row(mismatch.gate_points() + 0.005, "shifted")


def test_unknown_transistor_fails():
    with pytest.raises(netlists.NetlistError, match="no transistor XN9"):
        position(kit_cell(), "XN9")


@pytest.mark.parametrize("share, inside", [(1 + TOLERANCE * (1 - 1e-6), True), (1 + TOLERANCE * (1 + 1e-6), False),
                                           (1 - TOLERANCE * (1 - 1e-6), True), (1 - TOLERANCE * (1 + 1e-6), False)],
                         ids=["just inside above", "just past above", "just inside below", "just past below"])
def test_agreement_at_its_edges(share, inside):
    assert agrees(0.05 * share, 0.05) is inside


@pytest.mark.parametrize("measured, predicted", [(math.nan, 0.05), (0.05, math.inf), (0.0, 0.05), (0.05, -0.05)],
                         ids=["not a number", "infinite", "zero", "negative"])
def test_agreement_refuses_a_sigma_it_cannot_judge(measured, predicted):
    with pytest.raises(ValueError, match="can't be judged"):
        agrees(measured, predicted)

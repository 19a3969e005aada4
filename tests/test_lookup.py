import itertools
import math
import zipfile

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from jetty_sigma import devices, lookup, points, refine
from jetty_sigma.lookup import PRIMARY, RATIOS, VANISHING, Table, TableError


LENGTHS = np.array([0.13, 0.5, 2.0, 10.0])
GATE = np.round(np.arange(13) * 0.1, 6)
DRAIN = np.array([0.0, 0.025, 0.05, 0.075] + [round(0.1 * step, 6) for step in range(1, 13)])
BULK = np.array([0.0, 0.2, 0.4])
SHAPE = (len(LENGTHS), len(GATE), len(DRAIN), len(BULK))

# off the grid in every axis at once, in the first, an interior and the last interval
FIRST = (0.21, 0.01, 0.011, 0.083)
INTERIOR = (0.83, 0.57, 0.337, 0.23)
LAST = (6.1, 1.19, 1.13, 0.31)


def linear(constant, length, gate, drain, bulk):
    return lambda lnl, vgs, vds, vsb: constant + length * lnl + gate * vgs + drain * vds + bulk * vsb


def exponential(*coefficients):
    exponent = linear(*coefficients)
    return lambda lnl, vgs, vds, vsb: np.exp(exponent(lnl, vgs, vds, vsb))


def vanishing(slope, bend):
    return lambda lnl, vgs, vds, vsb: slope(lnl, vgs, 0.0, vsb) * vds * (1 - bend * vds)


DEFAULTS = {
    "VTH": linear(0.42, 0.023, 0.011, -0.037, 0.13),
    "VDSAT": linear(0.09, 0.013, 0.61, 0.029, -0.071),
    "ID_W": exponential(-12.1, -0.71, 4.3, 0.29, -0.83),
    "GM_W": exponential(-10.3, -0.52, 3.1, 0.17, -0.61),
    "GMB_W": exponential(-11.7, -0.48, 2.9, 0.13, -1.07),
    "GDS_W": exponential(-13.2, -1.13, 2.2, -0.83, -0.37),
    "CGG_W": exponential(-34.6, 0.83, 0.9, -0.27, -0.19),
    "CGS_W": exponential(-35.1, 0.79, 1.3, -0.41, -0.23),
    "CGD_W": exponential(-36.9, 0.11, -0.35, -0.73, 0.07),
    "CDD_W": exponential(-35.8, 0.19, -0.22, -0.58, -0.31),
    "ID_VDS0_W": exponential(-10.9, -0.93, 4.1, 0.0, -0.77),
    "GM_VDS0_W": exponential(-9.7, -0.66, 2.7, 0.0, -0.57),
    "GMB_VDS0_W": exponential(-11.3, -0.61, 2.5, 0.0, -0.97),
}


def arrays(**generators):
    generators = dict(DEFAULTS, **generators)
    lnl, vgs, vds, vsb = np.meshgrid(np.log(LENGTHS), GATE, DRAIN, BULK, indexing="ij")
    slice_lnl, slice_vgs, slice_vsb = np.meshgrid(np.log(LENGTHS), GATE, BULK, indexing="ij")
    out = {"L": LENGTHS, "VGS": GATE, "VDS": DRAIN, "VSB": BULK}
    for name in PRIMARY:
        out[name] = np.broadcast_to(generators[name](lnl, vgs, vds, vsb), SHAPE).copy()
    for name in VANISHING.values():
        out[name] = generators[name](slice_lnl, slice_vgs, 0.0, slice_vsb)
    return out


def value(generator, length, vgs, vds, vsb):
    return float(generator(np.log(length), vgs, vds, vsb))


def assert_distinct_corners(values):
    corners = values[np.ix_(*[[0, -1]] * values.ndim)].ravel()
    assert len(np.unique(corners)) == corners.size


def relative(got, wanted):
    return abs(got - wanted) / abs(wanted)


@pytest.fixture
def table_arrays():
    return arrays()


@pytest.fixture
def saved(tmp_path, table_arrays):
    def save(**changes):
        path = tmp_path / "table.npz"
        stored = {name: values for name, values in dict(table_arrays, **changes).items() if values is not None}
        np.savez(path, **stored)
        return path
    return save


@pytest.mark.parametrize("point", [FIRST, INTERIOR, LAST], ids=["first", "interior", "last"])
@pytest.mark.parametrize("name", ["VTH", "VDSAT"])
def test_linear_quantity_is_exact(point, name):
    table = Table(arrays())
    assert_distinct_corners(table.data[name])

    got = table.lookup(name, *point)

    assert relative(got, value(DEFAULTS[name], *point)) < 1e-9


@pytest.mark.parametrize("point", [FIRST, INTERIOR, LAST], ids=["first", "interior", "last"])
@pytest.mark.parametrize("roll", [0.0, 0.023], ids=["vth_flat_in_l", "vth_linear_in_log_l"])
def test_exponential_quantity_is_exact(point, roll):
    table = Table(arrays(VTH=linear(0.42, roll, 0.011, -0.037, 0.13)))

    for name in ("GDS_W", "CGG_W", "CGS_W", "CGD_W", "CDD_W"):
        assert_distinct_corners(table.data[name])
        assert relative(table.lookup(name, *point), value(DEFAULTS[name], *point)) < 1e-9, name


@pytest.mark.parametrize("point", [(0.83, 0.57, 0.137, 0.23), INTERIOR, LAST], ids=["above_rule", "interior", "last"])
def test_current_above_slope_region_is_exact(point):
    table = Table(arrays())

    for name in VANISHING:
        assert_distinct_corners(table.data[name][:, :, 1:, :])
        assert relative(table.lookup(name, *point), value(DEFAULTS[name], *point)) < 1e-9, name


@pytest.mark.parametrize("point", [INTERIOR, LAST], ids=["interior", "last"])
def test_curved_quantity_follows_better_than_chords(point):
    def saturation(lnl, vgs, vds, vsb):
        return 0.09 + 0.013 * lnl + 0.5 * vgs ** 2 + 0.2 * vds ** 2 - 0.071 * vsb

    table = Table(arrays(VDSAT=saturation))
    length, vgs, vds, vsb = point

    def chord(x, axis, function):
        upper = int(np.searchsorted(axis, x))
        share = (x - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return (1 - share) * function(axis[upper - 1]) + share * function(axis[upper])

    chords = chord(vgs, GATE, lambda gate: chord(vds, DRAIN, lambda drain: value(saturation, length, gate, drain, vsb)))
    wanted = value(saturation, *point)

    assert relative(table.lookup("VDSAT", *point), wanted) < relative(chords, wanted) / 5


@pytest.mark.parametrize("vgs, vds, vsb", [(0.57, 0.337, 0.23), (0.03, 0.011, 0.07), (1.17, 1.19, 0.37),
                                            (0.44, 0.087, 0.11), (0.66, 0.137, 0.29), (0.15, 0.063, 0.0),
                                            (0.07, 1.17, 0.07), (1.17, 0.02, 0.33)])
def test_cubic_is_scipy_pchip_on_four_nodes(vgs, vds, vsb):
    rng = np.random.default_rng(11)
    saturation = rng.uniform(0.05, 0.5, SHAPE)
    table = Table(dict(arrays(VTH=linear(0.42, 0.0, 0.0, 0.0, 0.0)), VDSAT=saturation))

    def around(axis, x):
        lower = int(np.clip(np.searchsorted(axis, x, side="right") - 1, 0, len(axis) - 2))
        return np.arange(max(lower - 1, 0), min(lower + 3, len(axis)))

    k = int(np.clip(np.searchsorted(BULK, vsb, side="right") - 1, 0, len(BULK) - 2))
    share = (vsb - BULK[k]) / (BULK[k + 1] - BULK[k])
    gates, drains = around(GATE, vgs), around(DRAIN, vds)
    block = saturation[1][np.ix_(gates, drains, [k, k + 1])]
    surface = (1 - share) * block[..., 0] + share * block[..., 1]
    column = [PchipInterpolator(DRAIN[drains], row)(vds) for row in surface]
    wanted = float(PchipInterpolator(GATE[gates], column)(vgs))

    # with L on a plane and VTH flat only that plane counts, read at the given VGS
    assert relative(table.lookup("VDSAT", LENGTHS[1], vgs, vds, vsb), wanted) < 1e-12


# Curvature and a cross term in both logarithms, on indexes of unequal length: the two passes taken
# in the other order and a bilinear read in the logarithms both miss the monotone cubic by 0.3 %
# or more at these points.
CURVED_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408)
CURVED_LOADS = (0.001, 0.004, 0.02, 0.08)


def curved(slew, load):
    u, v = math.log(slew), math.log(load)
    return 10 + u + 2 * v + 0.8 * u * u + 0.5 * v * v - u * v


def along(index, rows, at):
    return PchipInterpolator(np.log(index), rows, axis=-1)(math.log(at))


@pytest.mark.parametrize("slew, load", [(0.05, 0.01), (0.5, 0.01), (0.05, 0.05), (0.5, 0.05)],
                         ids=["inside", "last slew interval", "last load interval", "last of both"])
def test_cubic_reads_curvature_and_a_cross_term(slew, load):
    table = np.array([[curved(s, l) for l in CURVED_LOADS] for s in CURVED_SLEWS])
    assert len({table[0, 0], table[0, -1], table[-1, 0], table[-1, -1]}) == 4

    wanted = float(along(CURVED_SLEWS, along(CURVED_LOADS, table, load), slew))
    assert lookup.cubic(CURVED_SLEWS, CURVED_LOADS, table, slew, load) == pytest.approx(wanted, rel=1e-12)
    assert refine.cubic(CURVED_SLEWS, CURVED_LOADS, table, (slew, load)) == pytest.approx(wanted, rel=1e-12)

    swapped = float(along(CURVED_LOADS, along(CURVED_SLEWS, table.T, slew), load))
    straight = lookup.bilinear(np.log(CURVED_SLEWS), np.log(CURVED_LOADS), table, math.log(slew), math.log(load))
    assert abs(swapped - wanted) > 3e-3 * wanted
    assert abs(straight - wanted) > 3e-3 * wanted


def test_overdrive_alignment_is_exact():
    threshold = linear(0.35, 0.06, 0.0, -0.021, 0.093)

    def current(lnl, vgs, vds, vsb):
        return 1e-7 * np.exp((vgs - threshold(lnl, vgs, vds, vsb)) / 0.04 + 0.31 * vds - 0.77 * vsb)

    table = Table(arrays(VTH=threshold, ID_W=current))
    assert_distinct_corners(table.data["ID_W"])

    # the second and third points lie so near the ends of VGS that both shifts shrink
    for point in ((4.5, 0.57, 0.437, 0.13), (0.29, 1.19, 0.73, 0.31), (1.1, 0.02, 1.13, 0.05)):
        assert relative(table.lookup("ID_W", *point), value(current, *point)) < 1e-6, point


def test_overdrive_alignment_beats_plain_blend():
    # With a swing that does not depend on L, a blend of log ID in log L at equal VGS is
    # exact as well, so the swing here varies with L to tell the two methods apart.
    threshold = linear(0.35, 0.06, 0.0, -0.021, 0.093)

    def current(lnl, vgs, vds, vsb):
        return 1e-7 * np.exp((vgs - threshold(lnl, vgs, vds, vsb)) * (24 + 2.0 * lnl) + 0.31 * vds - 0.77 * vsb)

    table = Table(arrays(VTH=threshold, ID_W=current))
    length, vgs, vds, vsb = 4.5, 0.57, 0.437, 0.13
    share = np.log(length / 2.0) / np.log(10.0 / 2.0)
    plain = np.exp((1 - share) * np.log(value(current, 2.0, vgs, vds, vsb))
                   + share * np.log(value(current, 10.0, vgs, vds, vsb)))
    wanted = value(current, length, vgs, vds, vsb)

    assert relative(table.lookup("ID_W", length, vgs, vds, vsb), wanted) < 1e-6
    assert relative(plain, wanted) > 0.01


@pytest.mark.parametrize("name, slope, bend", [("ID_W", "ID_VDS0_W", 0.6), ("GM_W", "GM_VDS0_W", 0.45),
                                               ("GMB_W", "GMB_VDS0_W", 0.7)])
@pytest.mark.parametrize("vds", [0.0125, 0.0375, 0.0875])
def test_low_drain_voltage_uses_slope(name, slope, bend, vds):
    generator = vanishing(DEFAULTS[slope], bend)
    table = Table(arrays(**{name: generator}))
    assert_distinct_corners(table.data[name][:, :, 1:, :])
    assert_distinct_corners(table.data[slope])
    length, vgs, vsb = 0.83, 0.47, 0.13
    wanted = value(generator, length, vgs, vds, vsb)

    # plain log interpolation between the two drain nodes around the point
    upper = int(np.searchsorted(DRAIN, vds))
    low, high = DRAIN[upper - 1], DRAIN[upper]
    share = (vds - low) / (high - low)
    with np.errstate(divide="ignore"):
        plain = np.exp((1 - share) * np.log(value(generator, length, vgs, low, vsb))
                       + share * np.log(value(generator, length, vgs, high, vsb)))

    got = table.lookup(name, length, vgs, vds, vsb)
    assert relative(got, wanted) < 1e-3
    assert relative(plain, wanted) > 1e-2
    assert table.primary(name, length, vgs, 0.0, vsb) == 0.0


@pytest.mark.parametrize("ratio", sorted(RATIOS))
def test_ratio_at_zero_drain_voltage_raises(ratio):
    table = Table(arrays())

    assert table.lookup(ratio, *INTERIOR) > 0
    with pytest.raises(TableError, match=f"{ratio} is undefined at VDS = 0"):
        table.lookup(ratio, 0.83, 0.57, 0.0, 0.23)


@pytest.mark.parametrize("axis, point", [
    ("L", (0.13 - 1e-6, 0.57, 0.337, 0.23)),
    ("L", (10.0 + 1e-6, 0.57, 0.337, 0.23)),
    ("VGS", (0.83, -1e-6, 0.337, 0.23)),
    ("VGS", (0.83, 1.2 + 1e-6, 0.337, 0.23)),
    ("VDS", (0.83, 0.57, -1e-6, 0.23)),
    ("VDS", (0.83, 0.57, 1.2 + 1e-6, 0.23)),
    ("VSB", (0.83, 0.57, 0.337, -1e-6)),
    ("VSB", (0.83, 0.57, 0.337, 0.4 + 1e-6)),
])
def test_point_just_outside_raises(axis, point):
    with pytest.raises(TableError, match=f"{axis} = .* lies outside the table"):
        Table(arrays()).lookup("CGG_W", *point)


def test_point_on_the_ends_is_the_node_value():
    table_arrays = arrays()
    table = Table(table_arrays)

    for i, j, m, k in itertools.product((0, -1), repeat=4):
        point = (LENGTHS[i], GATE[j], DRAIN[m], BULK[k])
        for name in ("VDSAT", "CGG_W"):
            node = table_arrays[name][i, j, m, k]
            assert table.lookup(name, *point) == pytest.approx(node, rel=1e-12, abs=0), (name, point)


def test_missing_file_raises(tmp_path):
    with pytest.raises(TableError, match="no device table at"):
        Table.load(tmp_path / "absent.npz")


def test_truncated_file_raises(saved):
    path = saved()
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])

    with pytest.raises(TableError, match="is not a readable device table"):
        Table.load(path)


def test_random_bytes_raise(tmp_path):
    path = tmp_path / "table.npz"
    path.write_bytes(np.random.default_rng(7).bytes(20000))

    with pytest.raises(TableError, match="is not a readable device table"):
        Table.load(path)


@pytest.mark.parametrize("changes, message", [
    ({"GDS_W": None}, "no array 'GDS_W'"),
    ({"CGD_W": np.ones((4, 13, 16, 2))}, r"CGD_W has shape \(4, 13, 16, 2\), not \(4, 13, 16, 3\)"),
    ({"GM_VDS0_W": np.ones((4, 13, 16))}, "GM_VDS0_W does not match the L, VGS and VSB axes"),
    ({"CGS_W": "nan"}, "CGS_W holds a value that is not finite"),
    ({"GMB_VDS0_W": "nan"}, "GMB_VDS0_W holds a value that is not finite"),
    ({"VSB": BULK[::-1]}, "axis VSB must rise"),
    ({"VGS": np.array([0.0, 0.1, 0.3, 0.2] + list(GATE[4:]))}, "axis VGS must rise"),
    ({"VDS": DRAIN + 0.01}, "VDS must start at 0"),
], ids=["no_gds", "cgd_shape", "slope_shape", "cgs_nan", "slope_nan", "vsb_falls", "vgs_falls", "vds_offset"])
def test_bad_table_raises(saved, table_arrays, changes, message):
    stored = {}
    for name, values in changes.items():
        if isinstance(values, str):
            values = table_arrays[name].copy()
            values.flat[values.size // 3] = np.nan
        stored[name] = values

    with pytest.raises(TableError, match=message):
        Table.load(saved(**stored))


def test_saved_table_round_trips(saved, table_arrays):
    loaded = Table.load(saved())
    built = Table(table_arrays)

    for name in PRIMARY + tuple(RATIOS):
        for point in (FIRST, INTERIOR, LAST):
            assert loaded.lookup(name, *point) == built.lookup(name, *point), (name, point)


def test_unknown_quantity_raises():
    table = Table(arrays())

    with pytest.raises(TableError, match="no quantity GM_VTH"):
        table.lookup("gm_vth", *INTERIOR)
    with pytest.raises(TableError, match="no quantity GM_ID"):
        table.primary("GM_ID", *INTERIOR)


@pytest.mark.parametrize("axis, values", [("L", np.array([0.13, np.nan, 2.0, 10.0])),
                                          ("VSB", np.array([0.0, 0.2, np.inf]))], ids=["l_nan", "vsb_inf"])
def test_axis_not_finite_raises(saved, axis, values):
    with pytest.raises(TableError, match=f"axis {axis}"):
        Table.load(saved(**{axis: values}))


def test_single_array_file_raises(tmp_path):
    path = tmp_path / "table.npz"
    with open(path, "wb") as stream:
        np.save(stream, LENGTHS)

    with pytest.raises(TableError, match="is not a readable device table"):
        Table.load(path)


def test_broken_deflate_stream_raises(tmp_path, table_arrays):
    path = tmp_path / "table.npz"
    np.savez_compressed(path, **table_arrays)
    with zipfile.ZipFile(path) as archive:
        start = archive.getinfo("GDS_W.npy").header_offset
    content = bytearray(path.read_bytes())
    name_length = int.from_bytes(content[start + 26:start + 28], "little")
    extra_length = int.from_bytes(content[start + 28:start + 30], "little")

    # a final block of the reserved type 3
    content[start + 30 + name_length + extra_length] = 0x07
    path.write_bytes(bytes(content))

    with pytest.raises(TableError, match="is not a readable device table"):
        Table.load(path)


def test_length_outside_is_reported_in_micrometres():
    with pytest.raises(TableError, match="L = 20 lies outside the table"):
        Table(arrays()).lookup("CGG_W", 20.0, 0.57, 0.337, 0.23)


def test_gate_voltage_within_tolerance_of_the_top_works():
    table = Table(arrays())

    # L on a plane makes the shift of that plane exactly zero
    got = table.lookup("CGG_W", 0.5, GATE[-1] + 1e-13, 0.337, 0.23)

    assert got == pytest.approx(table.lookup("CGG_W", 0.5, GATE[-1], 0.337, 0.23), rel=1e-9, abs=0)


@pytest.mark.spice
def test_real_table_close_to_fresh_run(nmos_table, tmp_path):
    table = nmos_table
    point = points.Point(0.14, 0.6125, 0.0375, 0.05)

    fresh = points.measure("sg13_lv_nmos", [point], tmp_path, devices.WIDTH, workers=1)[0]

    looked = table.lookup("ID_W", point.length, point.vgs, point.vds, point.vsb)
    assert relative(looked, fresh["ID_W"]) < 0.01

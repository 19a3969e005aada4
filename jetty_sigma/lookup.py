import math
import zipfile
import zlib
from pathlib import Path

import numpy as np

PRIMARY = ("ID_W", "GM_W", "GDS_W", "GMB_W", "CGG_W", "CGS_W", "CGD_W", "CDD_W", "VTH", "VDSAT")
RATIOS = {"GM_ID": ("GM_W", "ID_W"), "GM_GDS": ("GM_W", "GDS_W"), "GMB_GM": ("GMB_W", "GM_W"),
          "GM_CGG": ("GM_W", "CGG_W")}

# quantities that vanish at VDS = 0, with the array of their slope q/VDS there
VANISHING = {"ID_W": "ID_VDS0_W", "GM_W": "GM_VDS0_W", "GMB_W": "GMB_VDS0_W"}
LOGARITHMIC = ("ID_W", "GM_W", "GMB_W", "GDS_W", "CGG_W", "CGS_W", "CGD_W", "CDD_W")

# Below this drain voltage q/VDS is interpolated in place of q, because q is zero at
# VDS = 0 and nearly proportional to VDS just above.
SLOPE_REGION = 0.1


class TableError(ValueError):
    pass


# SciPy's PchipInterpolator gives the same values but builds an object for every read, which made
# 900 lookups on the full NMOS table 2.6 times slower, so the slopes are computed here for whole rows.
def _slopes(x, y):
    """Node derivatives of the monotone cubic of Fritsch and Carlson, with the end rule
    of SciPy's PchipInterpolator, for each row of y."""
    h = np.diff(x)
    secant = np.diff(y, axis=-1) / h
    if len(x) == 2:
        return np.repeat(secant, 2, axis=-1)
    slope = np.zeros_like(y)
    first, second = secant[..., :-1], secant[..., 1:]
    heavy = 2 * h[1:] + h[:-1]
    light = h[1:] + 2 * h[:-1]
    same = first * second > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (heavy + light) / (heavy / first + light / second)
    slope[..., 1:-1] = np.where(same, mean, 0.0)
    for end, near, far, step, other in ((0, secant[..., 0], secant[..., 1], h[0], h[1]),
                                        (-1, secant[..., -1], secant[..., -2], h[-1], h[-2])):
        value = ((2 * step + other) * near - step * far) / (step + other)
        value = np.where(np.sign(value) != np.sign(near), 0.0, value)
        value = np.where((np.sign(near) != np.sign(far)) & (np.abs(value) > np.abs(3 * near)), 3 * near, value)
        slope[..., end] = value
    return slope


def pchip(x, y, target):
    """The monotone cubic through (x, y) at target, for each row of y."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    slope = _slopes(x, y)
    index = int(np.clip(np.searchsorted(x, target, side="right") - 1, 0, len(x) - 2))
    step = x[index + 1] - x[index]
    t = (target - x[index]) / step
    h00, h10, h01, h11 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t, -2 * t**3 + 3 * t**2, t**3 - t**2
    return (h00 * y[..., index] + h10 * step * slope[..., index] + h01 * y[..., index + 1]
            + h11 * step * slope[..., index + 1])


class Table:
    def __init__(self, arrays, source="table"):
        self.source = source
        try:
            self.L = np.asarray(arrays["L"], dtype=float)
            self.VGS = np.asarray(arrays["VGS"], dtype=float)
            self.VDS = np.asarray(arrays["VDS"], dtype=float)
            self.VSB = np.asarray(arrays["VSB"], dtype=float)
            self.data = {name: np.asarray(arrays[name], dtype=float) for name in PRIMARY + tuple(VANISHING.values())}
        except KeyError as missing:
            raise TableError(f"{source}: no array {missing}") from None
        except (TypeError, ValueError) as error:
            raise TableError(f"{source}: an array is not numeric: {error}") from None
        shape = (len(self.L), len(self.VGS), len(self.VDS), len(self.VSB))
        for axis, values in (("L", self.L), ("VGS", self.VGS), ("VDS", self.VDS), ("VSB", self.VSB)):
            if (values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values))
                    or np.any(np.diff(values) <= 0)):
                raise TableError(f"{source}: axis {axis} must rise through two or more points")
        if self.L[0] <= 0 or self.VDS[0] != 0:
            raise TableError(f"{source}: L must be positive and VDS must start at 0")
        for name in PRIMARY:
            if self.data[name].shape != shape:
                raise TableError(f"{source}: {name} has shape {self.data[name].shape}, not {shape}")
        for name in VANISHING.values():
            if self.data[name].shape != (shape[0], shape[1], shape[3]):
                raise TableError(f"{source}: {name} does not match the L, VGS and VSB axes")
        for name, values in self.data.items():
            if not np.all(np.isfinite(values)):
                raise TableError(f"{source}: {name} holds a value that is not finite")
        self.axes = (np.log(self.L), self.VGS, self.VDS, self.VSB)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no device table at {path}")
        try:
            stored = np.load(path, allow_pickle=False)
            if not isinstance(stored, np.lib.npyio.NpzFile):
                raise ValueError("it holds a single array")
            with stored:
                arrays = {name: stored[name] for name in stored.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
            raise TableError(f"{path} is not a readable device table: {error}") from None
        return cls(arrays, str(path))

    def _cell(self, axis, value, name, shown=None):
        values = self.axes[axis]
        if not values[0] - 1e-12 <= value <= values[-1] + 1e-12:
            raise TableError(f"{self.source}: {name} = {value if shown is None else shown:g} lies outside the table")
        index = int(np.clip(np.searchsorted(values, value, side="right") - 1, 0, len(values) - 2))
        share = (value - values[index]) / (values[index + 1] - values[index])
        return index, float(np.clip(share, 0.0, 1.0))

    def _plane(self, name, i, VGS, VDS, VSB):
        """One L plane around the point, on up to four VGS and four VDS nodes and at the two
        VSB corners, as q or as q/VDS."""
        (j, _), (m, _), (k, up) = self._cell(1, VGS, "VGS"), self._cell(2, VDS, "VDS"), self._cell(3, VSB, "VSB")
        gates = np.arange(max(j - 1, 0), min(j + 3, len(self.VGS)))
        drains = np.arange(max(m - 1, 0), min(m + 3, len(self.VDS)))
        block = self.data[name][i][np.ix_(gates, drains, [k, k + 1])].copy()
        per_volt = name in VANISHING and self.VDS[m] < SLOPE_REGION
        if per_volt:
            vds = self.VDS[drains]
            block /= np.where(vds > 0, vds, 1.0)[None, :, None]
            block[:, vds == 0, :] = self.data[VANISHING[name]][i][np.ix_(gates, [k, k + 1])][:, None, :]
        return block, up, self.VGS[gates], self.VDS[drains], per_volt

    @staticmethod
    def _read(block, up, vgs, vds, VGS, VDS):
        surface = (1 - up) * block[:, :, 0] + up * block[:, :, 1]
        return float(pchip(vgs, pchip(vds, surface, VDS), VGS))

    def primary(self, name, L, VGS, VDS, VSB):
        if name not in PRIMARY:
            raise TableError(f"{self.source}: no quantity {name}")
        i, _ = self._cell(0, np.log(L) if L > 0 else -np.inf, "L", L)
        lengths = np.arange(max(i - 1, 0), min(i + 3, len(self.L)))
        axis = self.axes[0][lengths]

        # The planes of neighbouring lengths are read at equal overdrive VGS - VTH, because
        # the threshold rolls off at short L and moves near-threshold values by far more
        # than a blend at equal VGS follows. Near the ends of the VGS axis all shifts
        # shrink by one factor so that every plane stays on the table.
        if name == "VTH":
            gates = np.full(len(lengths), float(VGS))
        else:
            thresholds = []
            for plane in lengths:
                block, up, vgs, vds, _ = self._plane("VTH", plane, VGS, VDS, VSB)
                thresholds.append(self._read(block, up, vgs, vds, VGS, VDS))
            shifts = np.array(thresholds) - float(pchip(axis, np.array(thresholds), np.log(L)))
            room = 1.0
            for shift in shifts:
                if shift > 0 and VGS + shift > self.VGS[-1]:
                    room = min(room, max(self.VGS[-1] - VGS, 0.0) / shift)
                elif shift < 0 and VGS + shift < self.VGS[0]:
                    room = min(room, min(self.VGS[0] - VGS, 0.0) / shift)
            gates = VGS + room * shifts
        planes = [self._plane(name, plane, gate, VDS, VSB) for plane, gate in zip(lengths, gates)]
        logarithmic = name in LOGARITHMIC and all(np.all(plane[0] > 0) for plane in planes)
        values = [self._read(np.log(block) if logarithmic else block, up, vgs, vds, gate, VDS)
                  for (block, up, vgs, vds, _), gate in zip(planes, gates)]
        result = float(pchip(axis, np.array(values), np.log(L)))
        if logarithmic:
            result = np.exp(result)
        return float(result * VDS if planes[0][4] else result)

    def lookup(self, name, L, VGS, VDS, VSB):
        name = name.upper()
        if name in RATIOS:
            if VDS <= 0:
                raise TableError(f"{self.source}: {name} is undefined at VDS = 0")
            numerator, denominator = RATIOS[name]
            return self.primary(numerator, L, VGS, VDS, VSB) / self.primary(denominator, L, VGS, VDS, VSB)
        return self.primary(name, L, VGS, VDS, VSB)


def _interval(index, value):
    """Lower end of the interval that OpenSTA interpolates in: the first interval below the
    index and the last above it, so that points off the grid are extrapolated linearly."""
    if value <= index[0]:
        return 0
    if value >= index[-1]:
        return len(index) - 2
    return int(np.searchsorted(index, value, side="right") - 1)


def index_axis(values, name):
    """An index as an array, which must rise strictly through two or more finite values."""
    try:
        index = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"the {name} index is not numeric") from None
    if index.ndim != 1 or len(index) < 2 or not np.all(np.isfinite(index)) or np.any(np.diff(index) <= 0):
        raise TableError(f"the {name} index must rise strictly through two or more finite values")
    return index


def bilinear(x_index, y_index, table, x, y):
    """A two-axis table read as OpenSTA reads it: bilinear inside the grid and linear from the
    last interval of each axis outside it."""
    axes = [index_axis(x_index, "first"), index_axis(y_index, "second")]
    try:
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError):
        raise TableError("the table is not numeric") from None
    shape = (len(axes[0]), len(axes[1]))
    if table.shape != shape:
        raise TableError(f"a table of shape {table.shape} does not fit its {shape[0]} x {shape[1]} index")
    if not np.all(np.isfinite(table)):
        raise TableError("the table holds a value that is not finite")
    if not (math.isfinite(x) and math.isfinite(y)):
        raise TableError(f"the point ({x}, {y}) is not finite")

    row, column = _interval(axes[0], x), _interval(axes[1], y)
    across = (x - axes[0][row]) / (axes[0][row + 1] - axes[0][row])
    down = (y - axes[1][column]) / (axes[1][column + 1] - axes[1][column])
    return float((1 - across) * (1 - down) * table[row, column] + across * (1 - down) * table[row + 1, column]
                 + across * down * table[row + 1, column + 1] + (1 - across) * down * table[row, column + 1])


def cubic(x_index, y_index, table, x, y):
    """A table of values or of arrays read by the monotone cubic in the logarithm of both axes,
    along the second axis first. table has the two axes first; a point outside the index fails."""
    axes = []
    for name, index, value in (("first", x_index, x), ("second", y_index, y)):
        index = np.asarray(index, dtype=float)
        if index.ndim != 1 or len(index) < 2 or not np.all(index > 0) or np.any(np.diff(index) <= 0):
            raise TableError(f"the {name} index must rise strictly through two or more positive values")
        if not (math.isfinite(value) and index[0] * (1 - 1e-12) <= value <= index[-1] * (1 + 1e-12)):
            raise TableError(f"{value} lies outside the {name} index {index[0]:g} to {index[-1]:g}")
        axes.append(np.log(index))
    table = np.asarray(table, dtype=float)
    if table.shape[:2] != (len(axes[0]), len(axes[1])):
        raise TableError(f"a table of shape {table.shape} does not fit its {len(axes[0])} x {len(axes[1])} index")
    if not np.all(np.isfinite(table)):
        raise TableError("the table holds a value that is not finite")
    rows = np.moveaxis(table, (0, 1), (-2, -1))
    return pchip(axes[0], pchip(axes[1], rows, math.log(y)), math.log(x))

import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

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
        shape = (len(self.L), len(self.VGS), len(self.VDS), len(self.VSB))
        for axis, values in (("L", self.L), ("VGS", self.VGS), ("VDS", self.VDS), ("VSB", self.VSB)):
            if values.ndim != 1 or len(values) < 2 or np.any(np.diff(values) <= 0):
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
            with np.load(path, allow_pickle=False) as stored:
                arrays = {name: stored[name] for name in stored.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path} is not a readable device table: {error}") from None
        return cls(arrays, str(path))

    def _cell(self, axis, value, name):
        values = self.axes[axis]
        if not values[0] - 1e-12 <= value <= values[-1] + 1e-12:
            raise TableError(f"{self.source}: {name} = {value:g} lies outside the table")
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
        column = np.array([PchipInterpolator(vds, row)(VDS) for row in surface])
        return float(PchipInterpolator(vgs, column)(VGS))

    def primary(self, name, L, VGS, VDS, VSB):
        if name not in PRIMARY:
            raise TableError(f"{self.source}: no quantity {name}")
        i, share = self._cell(0, np.log(L) if L > 0 else -np.inf, "L")

        # Along L the two planes are read at equal overdrive VGS - VTH, because the
        # threshold rolls off at short L and moves near-threshold values by far more
        # than a straight blend in L follows. Near the ends of the VGS axis both shifts
        # shrink by one factor so that the two planes stay on the table.
        if name == "VTH":
            gates = (VGS, VGS)
        else:
            thresholds = []
            for plane in (i, i + 1):
                block, up, vgs, vds, _ = self._plane("VTH", plane, VGS, VDS, VSB)
                thresholds.append(self._read(block, up, vgs, vds, VGS, VDS))
            target = (1 - share) * thresholds[0] + share * thresholds[1]
            shifts = [threshold - target for threshold in thresholds]
            room = 1.0
            for shift in shifts:
                if VGS + shift > self.VGS[-1]:
                    room = min(room, (self.VGS[-1] - VGS) / shift)
                elif VGS + shift < self.VGS[0]:
                    room = min(room, (self.VGS[0] - VGS) / shift)
            gates = tuple(VGS + room * shift for shift in shifts)
        planes = [self._plane(name, plane, gate, VDS, VSB) for plane, gate in zip((i, i + 1), gates)]
        logarithmic = name in LOGARITHMIC and all(np.all(plane[0] > 0) for plane in planes)
        values = [self._read(np.log(block) if logarithmic else block, up, vgs, vds, gate, VDS)
                  for (block, up, vgs, vds, _), gate in zip(planes, gates)]
        result = (1 - share) * values[0] + share * values[1]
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

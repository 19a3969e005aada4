import json
import math
import os
import re
import time
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.optimize

from . import devices, kit, netlists, report, spice

PARAMETERS = ("delvto", "factuo", "w", "l")
KEYS = {"delvto": "delvto_v_um", "factuo": "factuo_um", "w": "w_m", "l": "l_m"}

WINDOW = (3.0, 8.0)
DRAIN = 0.6
GATE_START = 0.1
GATE_STOP = 1.2
GATE_STEP = 0.01
PAIRS = 1000
SEED_BASE = 1000
BOOTSTRAP = 200
BOOTSTRAP_SEED = 1306

# one-sided sizes of the signature runs, which step both ways; w moves by 1 % of the drawn width
STEPS = {"delvto": 5e-3, "factuo": 0.01, "w": 0.01, "l": 2e-9}

CHAPTER = ((0.5, 0.5), (1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (8.0, 8.0))
CHECK = ((0.84, 0.13, 1), (2.24, 0.13, 2))

# On a square, a factuo draw and a w draw both give a Δβ/β variance in 1/W², so the chapter set
# alone cannot tell them apart; one narrow-long and one wide-short rectangle can.
SHAPE = ((0.5, 4.0), (4.0, 0.5))
OFFSET_SIZE = (2.0, 2.0)
OFFSET_GM_ID = (5.0, 8.0, 12.0, 16.0, 20.0)

# Table 13.3 of the Noise and Mismatch chapter, SG13G2 pair constants in mV um and % um.
CHAPTER_TABLE_13_3 = {"sg13_lv_nmos": (5.7, 0.88), "sg13_lv_pmos": (3.0, 0.69)}

KIT_NAMES = {"delvto": "delvto_mm", "factuo": "factuo_mm", "w": "dw_mm", "l": "dl_mm"}
KIT_PREFIX = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}
PARAM_LINE = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)

PAIR_SUBCKT = re.compile(r"^\.subckt\s+pair_(\S+)\s+d\s+g\s*$")
PAIR_AMMETER = re.compile(r"^v([ab])\s+d\s+n\1\s+dc\s+0\s*$")
SIZE = r"((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
PAIR_DEVICE = re.compile(r"^x([ab])\s+n\1\s+g\s+0\s+0\s+(sg13_lv_[np]mos)\s+w=" + SIZE + r"u\s+l=" + SIZE
                         + r"u\s+ng=([1-9]\d*)\s+m=1\s+mm_ok=1\s*$")
PAIR_INSTANCE = re.compile(r"^x(\d+)_(\d+)\s+d\s+g\s+pair_(\S+)\s*$")


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Geometry:
    device: str
    width: float
    length: float
    fingers: int = 1
    role: str = "chapter"

    @property
    def name(self):
        def word(value):
            return f"{value:g}".replace(".", "p")
        return f"w{word(self.width)}_l{word(self.length)}_ng{self.fingers}"

    @property
    def area(self):
        return self.width * self.length

    def seed(self):
        return SEED_BASE + zlib.crc32(f"{self.device}/{self.name}".encode()) % 1_000_000

    def scale(self):
        """Variance factor of each parameter: delvto and factuo scale with 1/(W L), w and l not."""
        return np.array([1 / self.area, 1 / self.area, 1.0, 1.0])


@dataclass
class Spread:
    pairs: int
    sigma_vth: float
    sigma_beta: float
    covariance: float

    @classmethod
    def of(cls, vth, beta):
        vth = np.asarray(vth, dtype=float)
        beta = np.asarray(beta, dtype=float)
        if vth.shape != beta.shape or vth.ndim != 1 or len(vth) < 2:
            raise MismatchError("a spread needs two or more pairs of ΔVTH and Δβ/β")
        matrix = np.cov(np.vstack([vth, beta]), ddof=1)
        return cls(len(vth), float(np.sqrt(matrix[0, 0])), float(np.sqrt(matrix[1, 1])), float(matrix[0, 1]))

    def uncertainty(self, sigma):
        return sigma / math.sqrt(2 * self.pairs)


def model_file_constants(path=None):
    """Per-device sigmas of the kit's mismatch file, in the units of the constants file."""
    path = kit.mismatch_parameters() if path is None else Path(path)
    values = {}
    for line in path.read_text().splitlines():
        match = PARAM_LINE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise MismatchError(f"{path}: unparsed parameter line '{line.strip()}'") from None
    found = {}
    for device, prefix in KIT_PREFIX.items():
        found[device] = {}
        for parameter, suffix in KIT_NAMES.items():
            name = f"{prefix}_{suffix}"
            if name not in values:
                raise MismatchError(f"{path}: no .param {name}")
            found[device][KEYS[parameter]] = values[name]
    return found


def chapter_geometries(device):
    return [Geometry(device, width, length, 1, "chapter") for width, length in CHAPTER]


def shape_geometries(device):
    return [Geometry(device, width, length, 1, "shape") for width, length in SHAPE]


def check_geometries(device):
    return [Geometry(device, width, length, fingers, "check") for width, length, fingers in CHECK]


def cell_geometries(device, cells=netlists.CELLS, text=None):
    """Every W, L and finger count of a transistor of the cells, W as the total width."""
    found = set()
    for cell in cells:
        for transistor in netlists.transistors(cell, text):
            if transistor.device != device:
                continue
            if transistor.multiplier != 1:
                raise MismatchError(f"{cell} {transistor.name}: m = {transistor.multiplier}, and the cell set "
                                    "takes single devices only")
            found.add((round(transistor.width * 1e6, 6), round(transistor.length * 1e6, 6), transistor.fingers))
    return [Geometry(device, width, length, fingers, "cell") for width, length, fingers in sorted(found)]


def _split_cells(device, cells, text):
    checked = {(g.width, g.length, g.fingers) for g in check_geometries(device)}
    found = cell_geometries(device, cells, text)
    return ([g for g in found if (g.width, g.length, g.fingers) not in checked],
            [g for g in found if (g.width, g.length, g.fingers) in checked])


def geometry_sets(device, cells=netlists.CELLS, text=None):
    """The chapter, shape, cell and check sets. A cell geometry that is also a check geometry is
    measured once, as a check geometry, so that the check stays a prediction."""
    return (chapter_geometries(device) + shape_geometries(device) + _split_cells(device, cells, text)[0]
            + check_geometries(device))


def cell_geometries_checked(device, cells=netlists.CELLS, text=None):
    return _split_cells(device, cells, text)[1]


def _sweep(device):
    sign = kit.polarity(device)
    return {"start": spice.number(sign * GATE_START), "stop": spice.number(sign * GATE_STOP),
            "step": spice.number(sign * GATE_STEP), "drain": spice.number(sign * DRAIN),
            "drain_magnitude": spice.number(DRAIN)}


def gate_points():
    count = round((GATE_STOP - GATE_START) / GATE_STEP)
    return np.array([GATE_START + index * GATE_STEP for index in range(count + 1)])


def _instance(geometry, mm_ok=True):
    return (f"{geometry.device} w={spice.number(geometry.width)}u l={spice.number(geometry.length)}u "
            f"ng={geometry.fingers} m=1" + (" mm_ok=1" if mm_ok else ""))


def pairs_deck_text(device, geometries, pairs, header):
    """Pairs of one device type, each pair a subcircuit of two ammeters and two devices
    under a common gate and drain."""
    if not geometries or any(g.device != device for g in geometries):
        raise MismatchError(f"a pairs deck holds geometries of {device} only")
    body = []
    vectors = []
    for index, geometry in enumerate(geometries):
        body += [f".subckt pair_{geometry.name} d g",
                 "va d na dc 0", f"xa na g 0 0 {_instance(geometry)}",
                 "vb d nb dc 0", f"xb nb g 0 0 {_instance(geometry)}",
                 ".ends"]
        for pair in range(pairs):
            body.append(f"x{index}_{pair} d g pair_{geometry.name}")
            vectors += [f"i(v.x{index}_{pair}.va)", f"i(v.x{index}_{pair}.vb)"]
    fields = _sweep(device)
    fields.update(device=device, pairs=pairs, count=len(geometries), header=header, body="\n".join(body),
                  vectors=" ".join(vectors))
    return spice.template("mismatch_pairs.sp").substitute(fields)


def pairs_deck(geometry, pairs=PAIRS):
    header = "\n".join([f".lib {kit.mos_lib()} {kit.Corner.mismatch_section}",
                        f".option seed={geometry.seed()}",
                        f".temp {spice.number(kit.Corner.temp)}"])
    return spice.Deck(f"pairs_{geometry.device}_{geometry.name}",
                      pairs_deck_text(geometry.device, [geometry], pairs, header), tables=("pairs.txt",))


def signature_steps(geometry):
    """One-sided step of each parameter in its own unit: V, a factor, m and m."""
    return {"delvto": STEPS["delvto"], "factuo": STEPS["factuo"], "w": geometry.width * 1e-6 * STEPS["w"],
            "l": STEPS["l"]}


def signature_deck(geometry):
    nominal = {"delvto": 0.0, "factuo": 1.0, "w": geometry.width * 1e-6, "l": geometry.length * 1e-6}
    steps = signature_steps(geometry)
    moved = {parameter: (nominal[parameter] + steps[parameter], nominal[parameter] - steps[parameter])
             for parameter in PARAMETERS}
    copies = []
    alters = []
    vectors = []
    for copy in range(2 * len(PARAMETERS)):
        copies += [f"vm{copy} d n{copy} dc 0", f"x{copy} n{copy} g 0 0 {_instance(geometry, mm_ok=False)}"]
        vectors.append(f"i(vm{copy})")
    for index, parameter in enumerate(PARAMETERS):
        for side, value in enumerate(moved[parameter]):
            alters.append(f"alter @n.x{2 * index + side}.n{geometry.device}[{parameter}] = {value:.9g}")
    fields = _sweep(geometry.device)
    fields.update(device=geometry.device, width=spice.number(geometry.width),
                  length=spice.number(geometry.length), fingers=geometry.fingers, library=str(kit.mos_lib()),
                  section=kit.Corner.section, temp=spice.number(kit.Corner.temp), copies="\n".join(copies),
                  alters="\n".join(alters), vectors=" ".join(vectors))
    return spice.Deck(f"signature_{geometry.device}_{geometry.name}",
                      spice.template("mismatch_signature.sp").substitute(fields), tables=("signature.txt",))


def parse_pairs_deck(text):
    """The device, geometries and pair instances of a pairs deck, read back from its lines."""
    subckts = {}
    instances = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        match = PAIR_SUBCKT.match(line)
        if match:
            current = {"name": match.group(1), "ammeters": set(), "devices": []}
            continue
        if current is not None:
            if line == ".ends":
                if current["ammeters"] != {"a", "b"} or len(current["devices"]) != 2:
                    raise MismatchError(f"subcircuit pair_{current['name']} must hold two ammeters and two devices")
                if current["devices"][0][1:] != current["devices"][1][1:]:
                    raise MismatchError(f"the two devices of pair_{current['name']} are not drawn alike")
                if current["name"] in subckts:
                    raise MismatchError(f"subcircuit pair_{current['name']} is defined twice")
                subckts[current["name"]] = current["devices"][0][1:]
                current = None
                continue
            ammeter = PAIR_AMMETER.match(line)
            device = PAIR_DEVICE.match(line)
            if ammeter:
                current["ammeters"].add(ammeter.group(1))
            elif device:
                current["devices"].append((device.group(1), device.group(2), float(device.group(3)),
                                           float(device.group(4)), int(device.group(5))))
            else:
                raise MismatchError(f"unparsed line '{raw.strip()}' in subcircuit pair_{current['name']}")
            continue
        if line.startswith("x"):
            match = PAIR_INSTANCE.match(line)
            if not match:
                raise MismatchError(f"unparsed instance line '{raw.strip()}'")
            instances.setdefault(match.group(3), []).append((int(match.group(1)), int(match.group(2))))
    if current is not None:
        raise MismatchError(f"subcircuit pair_{current['name']} has no .ends")
    if not subckts:
        raise MismatchError("the deck holds no pair subcircuit")
    kinds = {value[0] for value in subckts.values()}
    if len(kinds) != 1:
        raise MismatchError("a pairs deck must hold one device type")
    device = kinds.pop()
    found = []
    for name, (_, width, length, fingers) in subckts.items():
        geometry = Geometry(device, width, length, fingers, "deck")
        if geometry.name != name:
            raise MismatchError(f"subcircuit pair_{name} holds a {geometry.name} device")
        members = instances.pop(name, [])
        if not members:
            raise MismatchError(f"subcircuit pair_{name} has no instance")
        indices = {index for index, _ in members}
        numbers = sorted(number for _, number in members)
        if len(indices) != 1 or numbers != list(range(len(numbers))):
            raise MismatchError(f"the pairs of {name} must share one prefix and count from 0 without a gap")
        prefix = indices.pop()
        found.append((geometry, [f"x{prefix}_{number}" for number in numbers]))
    if instances:
        raise MismatchError(f"instances of undefined subcircuits: {', '.join(sorted(instances))}")
    return device, found


def _gate(columns, device, where):
    if "v-sweep" not in columns:
        raise MismatchError(f"{where}: no v-sweep column")
    gate = -np.real(columns["v-sweep"]) if kit.polarity(device) < 0 else np.real(columns["v-sweep"])
    expected = gate_points()
    if gate.shape != expected.shape or np.max(np.abs(gate - expected)) > 1e-9:
        raise MismatchError(f"{where}: the gate sweep is not {GATE_START:g} to {GATE_STOP:g} V in "
                            f"{GATE_STEP * 1e3:g} mV steps")
    return gate


def _magnitude(columns, name, device, where):
    if name not in columns:
        raise MismatchError(f"{where}: no column {name}")
    current = kit.polarity(device) * np.real(columns[name])
    if np.any(current <= 0):
        raise MismatchError(f"{where}: {name} is not a drain current of a {device} in its own sense")
    return current


def read_pairs(columns, device, instances, where):
    """Gate magnitudes and the two drain-current magnitudes of every pair, pairs in columns."""
    gate = _gate(columns, device, where)
    first = np.column_stack([_magnitude(columns, f"i(v.{name}.va)", device, where) for name in instances])
    second = np.column_stack([_magnitude(columns, f"i(v.{name}.vb)", device, where) for name in instances])
    return gate, first, second


def _curves(gate, first, second, where):
    """The pairs in columns, checked, with gm and gm/ID of each pair's mean current."""
    gate = np.asarray(gate, dtype=float)
    first = np.atleast_2d(np.asarray(first, dtype=float).T).T
    second = np.atleast_2d(np.asarray(second, dtype=float).T).T
    if first.shape != second.shape or first.shape[0] != len(gate) or len(gate) < 3:
        raise MismatchError(f"{where}: the currents do not match the gate sweep")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second)) and np.all(np.isfinite(gate))):
        raise MismatchError(f"{where}: a current or gate voltage is not finite")
    if np.any(np.diff(gate) <= 0):
        raise MismatchError(f"{where}: the gate sweep does not rise")
    mean = (first + second) / 2
    if np.any(mean <= 0):
        raise MismatchError(f"{where}: a mean drain current is not positive")
    gm = np.gradient(mean, gate, axis=0)
    return gate, first, second, mean, gm, gm / mean


def extract(gate, first, second, where="pairs"):
    """ΔVTH and Δβ/β of each pair, first less second: a straight line of ΔID/ID against gm/ID
    over 3 < gm/ID < 8, gm/ID of the pair's mean current."""
    gate, first, second, mean, _, ratio = _curves(gate, first, second, where)
    change = (first - second) / mean
    inside = (ratio > WINDOW[0]) & (ratio < WINDOW[1])
    count = inside.sum(axis=0)
    if np.any(count < 2):
        pair = int(np.argmin(count))
        raise MismatchError(f"{where}: pair {pair} has {int(count[pair])} points with {WINDOW[0]:g} < gm/ID < "
                            f"{WINDOW[1]:g}, and the fit needs two or more")
    x = np.where(inside, ratio, 0.0)
    y = np.where(inside, change, 0.0)
    sx, sy = x.sum(axis=0), y.sum(axis=0)
    sxx, sxy = (x * x).sum(axis=0), (x * y).sum(axis=0)
    determinant = count * sxx - sx * sx
    if np.any(determinant <= 1e-12 * count * sxx):
        raise MismatchError(f"{where}: the points of a pair in the gm/ID window do not spread")
    slope = (count * sxy - sx * sy) / determinant
    intercept = (sy - slope * sx) / count
    return -slope, intercept


def signature(columns, geometry, where):
    """ΔVTH and Δβ/β per unit of each parameter, from the central difference of the
    extraction over the two moved copies."""
    gate = _gate(columns, geometry.device, where)
    currents = [_magnitude(columns, f"i(vm{copy})", geometry.device, where) for copy in range(2 * len(PARAMETERS))]
    steps = signature_steps(geometry)
    matrix = np.empty((2, len(PARAMETERS)))
    for index, parameter in enumerate(PARAMETERS):
        up, down = currents[2 * index], currents[2 * index + 1]
        vth, beta = extract(gate, up, down, f"{where} {parameter}")
        matrix[:, index] = [vth[0] / (2 * steps[parameter]), beta[0] / (2 * steps[parameter])]
    return matrix


def model_covariance(theta, matrix, geometry):
    """Pair covariance of (ΔVTH, Δβ/β): 2 Σ_p σ_p² s_p s_pᵀ, with σ_p² = θ_p times the
    parameter's area factor."""
    weights = 2 * np.asarray(theta, dtype=float) * geometry.scale()
    return (matrix * weights) @ matrix.T


def _design(observations):
    rows, targets, errors = [], [], []
    for geometry, spread, matrix in observations:
        scale = 2 * geometry.scale()
        observed = {(0, 0): spread.sigma_vth ** 2, (1, 1): spread.sigma_beta ** 2, (0, 1): spread.covariance}
        error = {(0, 0): math.sqrt(2 / (spread.pairs - 1)) * spread.sigma_vth ** 2,
                 (1, 1): math.sqrt(2 / (spread.pairs - 1)) * spread.sigma_beta ** 2,
                 (0, 1): math.sqrt((spread.sigma_vth ** 2 * spread.sigma_beta ** 2 + spread.covariance ** 2)
                                   / (spread.pairs - 1))}
        for i, j in ((0, 0), (1, 1), (0, 1)):
            rows.append(scale * matrix[i] * matrix[j])
            targets.append(observed[(i, j)])
            errors.append(error[(i, j)])
    return np.array(rows), np.array(targets), np.array(errors)


def fit(observations):
    """θ_p = σ_p² of delvto, factuo, w and l (per device, delvto and factuo at 1 um²) by
    weighted non-negative least squares on the pair covariances."""
    if len(observations) < 2:
        raise MismatchError("the fit needs two or more geometries")
    design, targets, errors = _design(observations)
    if np.any(errors <= 0) or not np.all(np.isfinite(design)):
        raise MismatchError("the fit was given a spread of zero or a signature that is not finite")
    weighted = design / errors[:, None]
    norms = np.linalg.norm(weighted, axis=0)
    if np.any(norms == 0):
        missing = [PARAMETERS[index] for index in np.nonzero(norms == 0)[0]]
        raise MismatchError(f"no geometry of the fit sees {', '.join(missing)}")
    solution, _ = scipy.optimize.nnls(weighted / norms, targets / errors)
    theta = solution / norms
    residual = (design @ theta - targets) / errors
    return theta, float(np.sum(residual ** 2)), len(targets) - len(PARAMETERS)


def constants_of(theta):
    return {KEYS[parameter]: float(math.sqrt(value)) for parameter, value in zip(PARAMETERS, theta)}


def bootstrap(samples, count=BOOTSTRAP, seed=BOOTSTRAP_SEED):
    """Spread of the fitted constants over fits to pairs drawn again with replacement.
    samples holds (geometry, ΔVTH, Δβ/β, signature) for each fitted geometry."""
    generator = np.random.default_rng(seed)
    found = []
    for _ in range(count):
        observations = []
        for geometry, vth, beta, matrix in samples:
            chosen = generator.integers(0, len(vth), len(vth))
            observations.append((geometry, Spread.of(vth[chosen], beta[chosen]), matrix))
        theta, _, _ = fit(observations)
        found.append([math.sqrt(value) for value in theta])
    spread = np.std(np.array(found), axis=0, ddof=1)
    return {KEYS[parameter]: float(value) for parameter, value in zip(PARAMETERS, spread)}


def pelgrom(spreads):
    """A_VT and A_β as slopes through the origin of σ against 1/√(WL), with their uncertainty
    from σ/√(2N) of each point."""
    if len(spreads) < 2:
        raise MismatchError("the slopes need two or more geometries")
    x = np.array([1 / math.sqrt(geometry.area) for geometry, _ in spreads])
    found = {}
    for key, attribute in (("a_vt_v_um", "sigma_vth"), ("a_beta_um", "sigma_beta")):
        y = np.array([getattr(spread, attribute) for _, spread in spreads])
        error = np.array([spread.uncertainty(getattr(spread, attribute)) for _, spread in spreads])
        total = np.sum(x * x)
        found[key] = float(np.sum(x * y) / total)
        found[key + "_uncertainty"] = float(math.sqrt(np.sum(x * x * error * error)) / total)
    return found


def offset_law(a_vt, a_beta, gm_id, area):
    """σ(VOS) of a pair by the chapter's law, pair constants in V um and um (a fraction times um)."""
    gm_id = np.asarray(gm_id, dtype=float)
    return np.sqrt(a_vt ** 2 + (a_beta / gm_id) ** 2) / math.sqrt(area)


def offsets(gate, first, second, targets=OFFSET_GM_ID, where="pairs"):
    """Offset ΔID/gm of every pair at each target gm/ID, read on the falling side of the
    pair's gm/ID curve past its peak, linear between sweep points."""
    gate, first, second, _, gm, ratio = _curves(gate, first, second, where)
    offset = (first - second) / gm
    peak = np.argmax(ratio, axis=0)
    rows = np.arange(len(gate) - 1)[:, None]
    columns = np.arange(first.shape[1])
    found = np.empty((len(targets), first.shape[1]))
    for row, target in enumerate(targets):
        crossing = (ratio[:-1] >= target) & (ratio[1:] < target) & (rows >= peak[None, :])
        if not np.all(crossing.any(axis=0)):
            pair = int(np.argmin(crossing.any(axis=0)))
            raise MismatchError(f"{where}: the gm/ID of pair {pair} never falls through {target:g} V⁻¹")
        index = np.argmax(crossing, axis=0)
        high, low = ratio[index, columns], ratio[index + 1, columns]
        share = (high - target) / (high - low)
        found[row] = offset[index, columns] + share * (offset[index + 1, columns] - offset[index, columns])
    return found


def signed_worst(values):
    """The value of largest magnitude with its sign, and its position; the first on a tie."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MismatchError("no finite value to judge")
    index = max(range(len(values)), key=lambda position: (abs(values[position]), -position))
    return values[index], index


def absolute_worst(values):
    """The largest magnitude, never signed, and its position; the first on a tie."""
    value, index = signed_worst(values)
    return abs(value), index


def write_constants(path, body):
    path.write_text(json.dumps(body, indent=1, sort_keys=True) + "\n")


def _number(block, key, where):
    if key not in block:
        raise MismatchError(f"{where}: no {key}")
    value = block[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise MismatchError(f"{where}: {key} is not a finite number of zero or more")
    return float(value)


class Constants:
    """The fitted constants of the mismatch step, checked as they are read."""

    def __init__(self, body, where):
        self.where = where
        if not isinstance(body, dict) or not isinstance(body.get("devices"), dict):
            raise MismatchError(f"{where}: no devices block")
        self.body = body
        for device in kit.DEVICES:
            block = self._block(device)
            for part in ("per_device", "pair"):
                if not isinstance(block.get(part), dict):
                    raise MismatchError(f"{where}: {device} has no {part} block")
                for key in KEYS.values():
                    _number(block[part], key, f"{where} {device} {part}")
            for key in KEYS.values():
                device_value, pair_value = block["per_device"][key], block["pair"][key]
                if abs(pair_value - math.sqrt(2) * device_value) > 1e-12 * max(pair_value, 1e-300):
                    raise MismatchError(f"{where}: {device} {key}: the pair value is not √2 times the "
                                        "per-device value")
            pelgrom_ = block.get("pelgrom_pair")
            if not isinstance(pelgrom_, dict):
                raise MismatchError(f"{where}: {device} has no pelgrom_pair block")
            for key in ("a_vt_v_um", "a_beta_um"):
                _number(pelgrom_, key, f"{where} {device} pelgrom_pair")
            if not isinstance(block.get("geometries"), list):
                raise MismatchError(f"{where}: {device} has no geometries list")

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise MismatchError(f"the constants file {path} can't be read: {error.strerror or error}") from None
        try:
            body = json.loads(text)
        except json.JSONDecodeError as error:
            raise MismatchError(f"the constants file {path} is not valid JSON: {error}") from None
        return cls(body, str(path))

    def _block(self, device):
        if device not in kit.DEVICES:
            raise MismatchError(f"{self.where}: {device} is not one of the kit's devices "
                                f"({', '.join(kit.DEVICES)})")
        block = self.body["devices"].get(device)
        if not isinstance(block, dict):
            raise MismatchError(f"{self.where}: no constants for {device}")
        if block.get("device") != device:
            raise MismatchError(f"{self.where}: the block stored under {device} is for {block.get('device')}")
        return block

    def per_device(self, device):
        return dict(self._block(device)["per_device"])

    def pair(self, device):
        return dict(self._block(device)["pair"])

    def theta(self, device):
        values = self.per_device(device)
        return np.array([values[KEYS[parameter]] ** 2 for parameter in PARAMETERS])

    def sigma(self, device, parameter, width_um, length_um):
        """Per-device sigma of one parameter of a transistor of total width W and length L."""
        values = self.per_device(device)
        if parameter not in KEYS:
            raise MismatchError(f"unknown mismatch parameter {parameter}")
        if width_um <= 0 or length_um <= 0:
            raise MismatchError(f"a transistor of W = {width_um} um and L = {length_um} um has no area")
        value = values[KEYS[parameter]]
        return value / math.sqrt(width_um * length_um) if parameter in ("delvto", "factuo") else value

    def pelgrom(self, device):
        block = self._block(device)["pelgrom_pair"]
        return block["a_vt_v_um"], block["a_beta_um"]

    def geometry(self, geometry):
        for record in self._block(geometry.device)["geometries"]:
            if (record.get("width_um"), record.get("length_um"), record.get("fingers")) == (
                    geometry.width, geometry.length, geometry.fingers):
                matrix = np.array([record["signature"][parameter] for parameter in PARAMETERS]).T
                if matrix.shape != (2, len(PARAMETERS)) or not np.all(np.isfinite(matrix)):
                    raise MismatchError(f"{self.where}: the signature of {geometry.name} is garbled")
                return record, matrix
        raise MismatchError(f"{self.where}: no signature for {geometry.device} {geometry.name}")

    def predict(self, geometry):
        """σ(ΔVTH) and σ(Δβ/β) of pairs at a geometry from the fitted constants."""
        _, matrix = self.geometry(geometry)
        covariance = model_covariance(self.theta(geometry.device), matrix, geometry)
        return float(math.sqrt(covariance[0, 0])), float(math.sqrt(covariance[1, 1]))


@dataclass
class BenchRun:
    seed: int
    deck: Path
    device: str
    found: list
    constants: Constants
    columns: dict


def bench_run(argv, environment, script):
    """What a post script of a pairs bench reads: the sample's seed, the deck that ran with
    its pairs table, and the constants in the folder named on the command line."""
    if len(argv) != 2:
        raise MismatchError(f"usage: {script} CONSTANTS_FOLDER")
    seed = environment.get("SIGNOFF_SEED", "")
    if not seed.isdigit():
        raise MismatchError(f"{script}: SIGNOFF_SEED is not set to a sample's seed ('{seed}'), so this run "
                            "drew no known mismatch")
    if not environment.get("SIGNOFF_DIR"):
        raise MismatchError(f"{script}: SIGNOFF_DIR is not set")
    folder = Path(environment["SIGNOFF_DIR"])
    deck = folder / "run.sp"
    device, found = parse_pairs_deck(deck.read_text())
    constants = Constants.load(Path(argv[1]) / "constants.json")
    return BenchRun(int(seed), deck, device, found, constants, spice.parse_table(folder / "pairs.txt", deck))


def _geometry_record(geometry, spread, matrix, seed):
    return {"name": geometry.name, "role": geometry.role, "width_um": geometry.width,
            "length_um": geometry.length, "fingers": geometry.fingers, "seed": seed, "pairs": spread.pairs,
            "sigma_vth_v": spread.sigma_vth, "sigma_beta": spread.sigma_beta, "covariance": spread.covariance,
            "signature": {parameter: [float(matrix[0, index]), float(matrix[1, index])]
                          for index, parameter in enumerate(PARAMETERS)}}


def analyse(device, measured, cells_checked=()):
    """Everything the step derives for one device type from its pairs and signatures.
    measured maps each geometry to (ΔVTH, Δβ/β, signature, gate, first, second)."""
    spreads = {geometry: Spread.of(vth, beta) for geometry, (vth, beta, *_rest) in measured.items()}
    chapter = [(geometry, spreads[geometry]) for geometry in measured if geometry.role == "chapter"]
    fitted = [geometry for geometry in measured if geometry.role in ("chapter", "shape", "cell")]
    observations = [(geometry, spreads[geometry], measured[geometry][2]) for geometry in fitted]
    theta, chi2, freedom = fit(observations)
    per_device = constants_of(theta)
    uncertainty = bootstrap([(geometry, measured[geometry][0], measured[geometry][1], measured[geometry][2])
                             for geometry in fitted])
    slopes = pelgrom(chapter)
    records = []
    for geometry in measured:
        record = _geometry_record(geometry, spreads[geometry], measured[geometry][2], geometry.seed())
        covariance = model_covariance(theta, measured[geometry][2], geometry)
        record["predicted"] = {"sigma_vth_v": float(math.sqrt(covariance[0, 0])),
                               "sigma_beta": float(math.sqrt(covariance[1, 1])),
                               "covariance": float(covariance[0, 1])}
        records.append(record)
    size = [geometry for geometry in measured if geometry.role == "chapter"
            and (geometry.width, geometry.length) == OFFSET_SIZE]
    if len(size) != 1:
        raise MismatchError(f"{device}: the chapter set lacks the {OFFSET_SIZE[0]:g} x {OFFSET_SIZE[1]:g} um pairs")
    gate, first, second = measured[size[0]][3:6]
    offset = offsets(gate, first, second, where=f"{device} {size[0].name}")
    sigma = np.std(offset, axis=1, ddof=1)
    law = offset_law(slopes["a_vt_v_um"], slopes["a_beta_um"], OFFSET_GM_ID, size[0].area)
    root2 = math.sqrt(2)
    return {
        "device": device,
        "per_device": per_device,
        "per_device_uncertainty": uncertainty,
        "pair": {key: value * root2 for key, value in per_device.items()},
        "pair_uncertainty": {key: value * root2 for key, value in uncertainty.items()},
        "pelgrom_pair": slopes,
        "fit": {"geometries": [geometry.name for geometry in fitted], "chi2": chi2, "degrees_of_freedom": freedom},
        "geometries": records,
        "cells_measured_as_check": [geometry.name for geometry in cells_checked],
        "offset": {"geometry": size[0].name, "pairs": int(offset.shape[1]), "gm_id": list(OFFSET_GM_ID),
                   "sigma_v": [float(value) for value in sigma], "law_v": [float(value) for value in law]},
    }


def build(out, build_root, workers=None, progress=None, command="jetty-sigma mismatch", pairs=PAIRS):
    kit.check()
    out = Path(out)
    started = time.monotonic()
    runner = spice.Runner(Path(build_root), workers)
    sets = {device: geometry_sets(device) for device in kit.DEVICES}
    geometries = [geometry for device in kit.DEVICES for geometry in sets[device]]
    decks = [deck for geometry in geometries for deck in (pairs_deck(geometry, pairs), signature_deck(geometry))]
    results = runner.run(decks, progress)
    by_geometry = {geometry: results[2 * index:2 * index + 2] for index, geometry in enumerate(geometries)}
    body = {"written_by": "jetty-sigma mismatch (jetty_sigma/mismatch.py); rerun the step, never edit this file",
            "corner": kit.Corner.name, "section": kit.Corner.mismatch_section, "temp_c": kit.Corner.temp,
            "drain_v": DRAIN, "gate_v": [GATE_START, GATE_STOP, GATE_STEP], "window_gm_id": list(WINDOW),
            "pairs": pairs, "steps": STEPS, "model_file_per_device": model_file_constants(), "devices": {}}
    arrays = {}
    for device in kit.DEVICES:
        measured = {}
        for geometry in sets[device]:
            pairs_result, signature_result = by_geometry[geometry]
            where = pairs_result.deck.name
            instances = [f"x0_{index}" for index in range(pairs)]
            gate, first, second = read_pairs(pairs_result.tables["pairs.txt"], device, instances, where)
            vth, beta = extract(gate, first, second, where)
            matrix = signature(signature_result.tables["signature.txt"], geometry, signature_result.deck.name)
            measured[geometry] = (vth, beta, matrix, gate, first, second)
            arrays[f"{device}/{geometry.name}/vth"] = vth
            arrays[f"{device}/{geometry.name}/beta"] = beta
        body["devices"][device] = analyse(device, measured, cell_geometries_checked(device))
    run = {"seconds": time.monotonic() - started, **spice.cost(results),
           "workers": runner.workers, "cores": len(os.sched_getaffinity(0)), "command": command,
           "commit": report.commit()}
    body["run"] = run

    # a failed run leaves the earlier constants in place: write a fresh folder, then swap
    staging = spice.staging_folder(out)
    write_constants(staging / "constants.json", body)
    Constants.load(staging / "constants.json")
    np.savez(staging / "pairs.npz", **arrays)
    (staging / "report.md").write_text(mismatch_report(body))
    spice.swap_folder(staging, out)
    return body


def _pm(value, error, scale, digits=3):
    return f"{value * scale:.{digits}g} ± {error * scale:.2g}"


def mismatch_report(body):
    run = body["run"]
    model = body["model_file_per_device"]
    lines = ["# Mismatch constants", "",
             f"This report was written by `jetty-sigma mismatch` (jetty_sigma/mismatch.py) for the run "
             f"`{run['command']}` at commit {run['commit']}, with {run['workers']} workers on {run['cores']} cores.",
             "",
             "## Method", "",
             f"Each geometry is one netlist of {body['pairs']} pairs drawn alike under `{body['section']}` with a "
             f"fixed seed, the common gate swept from {GATE_START:g} to {GATE_STOP:g} V in {GATE_STEP * 1e3:g} mV "
             f"steps at |VDS| = {DRAIN:g} V. For every pair, ΔID/ID = Δβ/β − (gm/ID)·ΔVTH is fitted over the "
             f"points with {WINDOW[0]:g} < gm/ID < {WINDOW[1]:g} V⁻¹, as in section 13.6 of the Noise and Mismatch "
             "chapter. Each sigma is printed with ±σ/√(2N). PMOS values are magnitudes.", "",
             "The signature of each model parameter is measured at every geometry by a run under `mos_tt` in which "
             "one copy has the parameter of its PSP instance moved up and one down, by 5 mV for `delvto`, 1 % for "
             "`factuo`, 1 % of W for `w` and 2 nm for `l`. Both copies pass through the same extraction. The "
             "constants a, b, c and d are then fitted by weighted non-negative least squares to the pair "
             "covariances of the chapter, shape and cell sets, with the pair covariance 2 Σ σ_p² s_p s_pᵀ. Their "
             f"uncertainties are the spread of {BOOTSTRAP} fits to pairs drawn again with replacement.", "",
             "The shape set (" + ", ".join(f"{w:g} × {l:g}" for w, l in SHAPE) + " µm) is the project's "
             "addition to the design's sets. On a square, a `factuo` draw and a `w` draw both give a Δβ/β "
             "variance in 1/W², so the squares of the chapter set cannot tell the two apart, and at L = 0.13 µm "
             "the PMOS Δβ/β is ruled by the `l` draw.", ""] + report.run_section(run)

    lines += ["## Constants", "",
              "Pair values are √2 times per-device values. The model file's values are the per-device sigmas of "
              "the kit's `sg13g2_moslv_mismatch.lib`. Table 13.3 is the Noise and Mismatch chapter's. Both are "
              "comparisons and gate nothing.", "",
              "| Device | Constant | Fitted, per device | Fitted, pair | Model file, per device | "
              "Model file × √2 | Table 13.3 |", "|---|---|---|---|---|---|---|"]
    units = {"delvto_v_um": ("a (delvto)", "mV·µm", 1e3), "factuo_um": ("b (factuo)", "%·µm", 1e2),
             "w_m": ("c (w)", "nm", 1e9), "l_m": ("d (l)", "nm", 1e9)}
    for device, block in body["devices"].items():
        for key, (label, unit, scale) in units.items():
            lines.append(f"| {device} | {label}, {unit} | "
                         f"{_pm(block['per_device'][key], block['per_device_uncertainty'][key], scale)} | "
                         f"{_pm(block['pair'][key], block['pair_uncertainty'][key], scale)} | "
                         f"{model[device][key] * scale:.3g} | {model[device][key] * scale * math.sqrt(2):.3g} |  |")
        slopes = block["pelgrom_pair"]
        chapter = CHAPTER_TABLE_13_3[device]
        lines.append(f"| {device} | A_VT (chapter set), mV·µm |  | "
                     f"{_pm(slopes['a_vt_v_um'], slopes['a_vt_v_um_uncertainty'], 1e3)} | "
                     f"{model[device]['delvto_v_um'] * 1e3:.3g} | "
                     f"{model[device]['delvto_v_um'] * 1e3 * math.sqrt(2):.3g} | {chapter[0]:g} |")
        lines.append(f"| {device} | A_β (chapter set), %·µm |  | "
                     f"{_pm(slopes['a_beta_um'], slopes['a_beta_um_uncertainty'], 1e2)} | "
                     f"{model[device]['factuo_um'] * 1e2:.3g} | "
                     f"{model[device]['factuo_um'] * 1e2 * math.sqrt(2):.3g} | {chapter[1]:g} |")
    lines += ["", "A_VT and A_β are the slopes of σ(ΔVTH) and σ(Δβ/β) against 1/√(WL) through the origin on the "
                  "chapter set. A_β also carries the share of the w and l draws, which the model file's factuo "
                  "constant does not.", ""]
    for device, block in body["devices"].items():
        fit_ = block["fit"]
        lines.append(f"The fit of {device} used {len(fit_['geometries'])} geometries and left χ² = "
                     f"{fit_['chi2']:.1f} on {fit_['degrees_of_freedom']} degrees of freedom.")
    lines.append("")

    lines += ["## Geometries", "",
              "Predicted values come from the fitted constants and the signatures at that geometry. The check "
              "geometries are never used in a fit.", "",
              "| Device | Set | W × L (µm), fingers | Seed | σ(ΔVTH) (mV) | predicted | σ(Δβ/β) (%) | predicted | "
              "Correlation |", "|---|---|---|---|---|---|---|---|---|"]
    for device, block in body["devices"].items():
        for record in block["geometries"]:
            pairs = record["pairs"]
            sv, sb = record["sigma_vth_v"], record["sigma_beta"]
            error = 1 / math.sqrt(2 * pairs)
            lines.append(f"| {device} | {record['role']} | {record['width_um']:g} × {record['length_um']:g}, "
                         f"{record['fingers']} | {record['seed']} | {_pm(sv, sv * error, 1e3)} | "
                         f"{record['predicted']['sigma_vth_v'] * 1e3:.3g} | {_pm(sb, sb * error, 1e2)} | "
                         f"{record['predicted']['sigma_beta'] * 1e2:.3g} | "
                         f"{record['covariance'] / (sv * sb):+.2f} |")
    for device, block in body["devices"].items():
        if block["cells_measured_as_check"]:
            lines += ["", f"The {device} cell geometries {', '.join(block['cells_measured_as_check'])} are check "
                          "geometries as well and were measured once, as checks."]
    lines += ["", "## Signatures", "",
              "Change of the extracted ΔVTH and Δβ/β for a step of each parameter of one device: 1 mV of "
              "`delvto`, 1 % of `factuo`, 1 nm of `w` and 1 nm of `l`.", "",
              "| Device | W × L (µm), fingers | delvto: ΔVTH (mV), Δβ/β (%) | factuo | w | l |",
              "|---|---|---|---|---|---|"]
    for device, block in body["devices"].items():
        for record in block["geometries"]:
            cells = []
            for parameter, step in (("delvto", 1e-3), ("factuo", 0.01), ("w", 1e-9), ("l", 1e-9)):
                vth, beta = record["signature"][parameter]
                cells.append(f"{vth * step * 1e3:+.3f}, {beta * step * 1e2:+.3f}")
            lines.append(f"| {device} | {record['width_um']:g} × {record['length_um']:g}, {record['fingers']} | "
                         + " | ".join(cells) + " |")

    lines += ["", "## Pair offset", "",
              "σ(VOS) of the 2 × 2 µm pairs of the chapter set, with VOS = ΔID/gm read where the pair's gm/ID "
              "falls through each value, against the law √([A_VT² + (A_β/(gm/ID))²]/(WL)) with the A_VT and A_β "
              "above. The error is the law less the pairs' value, over the pairs' value.", "",
              "| Device | gm/ID (V⁻¹) | σ(VOS) (mV) | Law (mV) | Error |", "|---|---|---|---|---|"]
    for device, block in body["devices"].items():
        offset = block["offset"]
        for target, sigma, law in zip(offset["gm_id"], offset["sigma_v"], offset["law_v"]):
            error = 1 / math.sqrt(2 * offset["pairs"])
            lines.append(f"| {device} | {target:g} | {_pm(sigma, sigma * error, 1e3)} | {law * 1e3:.3g} | "
                         f"{(law - sigma) / sigma:+.1%} |")
    lines += ["", "## Check geometries", "",
              "| Device | W × L (µm), fingers | σ(ΔVTH) error | σ(Δβ/β) error | Uncertainty of each sigma |",
              "|---|---|---|---|---|"]
    for device, block in body["devices"].items():
        for record in block["geometries"]:
            if record["role"] != "check":
                continue
            errors = [(record["predicted"][key] - record[key]) / record[key] for key in ("sigma_vth_v", "sigma_beta")]
            lines.append(f"| {device} | {record['width_um']:g} × {record['length_um']:g}, {record['fingers']} | "
                         f"{errors[0]:+.1%} | {errors[1]:+.1%} | ±{1 / math.sqrt(2 * record['pairs']):.1%} |")
    lines += ["", "The errors are the predicted value less the pairs' value, over the pairs' value. The `geometry_*` rows judge the same "
                  "prediction on fresh pairs under signoff's seeds, and the `offset_*` rows judge the law on fresh "
                  "2 × 2 µm pairs."]
    return "\n".join(lines) + "\n"

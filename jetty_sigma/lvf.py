import csv
import json
import math
import re
import zipfile
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells, edge, kit, logic, lookup, mismatch, spice

COPIES = 1000
TABLE = "lvf.txt"
QUANTITIES = cells.QUANTITIES

# judged figure (σ_model − σ_MC) / max(SHARE σ_MC, FLOOR)
SHARE = 0.1
FLOOR = 0.5e-12

# An output counts as settled within this share of VDD of its rail, checked where the input
# edge starts and at the end of each half period.
SETTLE_BAND = 0.02

# The window and maximum step are kept to two significant digits, the step rounded down and the
# half periods up, so that a rebuild that moves the nominal tables in their last digits writes
# the same deck.
DIGITS = 2

# A point closer than this share of an interval's width to an index value, or to the midpoint
# that refinement would add, is not an unseen point.
CLEARANCE = 0.05

POINT_COLUMNS = ("bench", "cell", "state", "slew_ns", "load_pf")
GENERATOR = "benches/make_lvf_benches.py"

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
INSTANCE_LINE = re.compile(r"^x(\d+)\s+(.+?)\s+(\S+)$")
LOAD_LINE = re.compile(r"^c(\d+)\s+y_(\d+)\s+0\s+" + NUMBER + r"$")
SOURCE_LINE = re.compile(r"^vin\s+in\s+0\s+pwl\s*\((.*)\)$")
SUPPLY_LINE = re.compile(r"^v(dd|ss)\s+(\S+)\s+0\s+dc\s+(\S+)$")
TRAN_LINE = re.compile(r"^tran\s+" + NUMBER + r"\s+" + NUMBER + r"\s+0\s+" + NUMBER + r"$")
WRDATA_LINE = re.compile(r"^wrdata\s+(\S+)\s+(.+)$")


class LvfError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    bench: str
    cell: str
    state: str
    slew_ns: float
    load_pf: float


def bench_name(cell, state):
    return f"lvf_{cell}_{cells._tag(state)}"


def _positive(word, column, where):
    try:
        value = float(word)
    except ValueError:
        raise LvfError(f"{where}: {column} '{word}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise LvfError(f"{where}: {column} {word} is not a positive number")
    return value


def read_points(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LvfError(f"the point list {path} can't be read: {error.strerror or error}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or tuple(word.strip() for word in rows[0]) != POINT_COLUMNS:
        raise LvfError(f"{path}: the header must be {','.join(POINT_COLUMNS)}")
    points = []
    for number, row in enumerate(rows[1:], 2):
        where = f"{path} line {number}"
        if len(row) != len(POINT_COLUMNS):
            raise LvfError(f"{where}: {len(row)} columns, not {len(POINT_COLUMNS)}")
        bench, cell, state, slew, load = (word.strip() for word in row)
        point = Point(bench, cell, state, _positive(slew, "slew_ns", where), _positive(load, "load_pf", where))
        if bench != bench_name(cell, state):
            raise LvfError(f"{where}: the bench of {cell} {state} must be named {bench_name(cell, state)}")
        points.append(point)
    if not points:
        raise LvfError(f"{path}: no points")
    names = [point.bench for point in points]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise LvfError(f"{path}: {', '.join(twice)} listed twice")
    return points


class CellTables:
    """The arc tables of one cell as the cell step wrote them, times in ns and loads in pF."""

    def __init__(self, arrays, where):
        self.where = where
        self.arrays = arrays
        if "meta" not in arrays:
            raise LvfError(f"{where}: no meta record")
        try:
            self.meta = json.loads(str(arrays["meta"]))
        except json.JSONDecodeError as error:
            raise LvfError(f"{where}: the meta record is not valid JSON: {error}") from None
        for key in ("cell", "ports", "inputs", "output", "states", "shape"):
            if key not in self.meta:
                raise LvfError(f"{where}: the meta record has no {key}")
        for name in ("slew_index", "load_index"):
            if name not in arrays:
                raise LvfError(f"{where}: no {name}")
        self.slews = np.asarray(arrays["slew_index"], dtype=float)
        self.loads = np.asarray(arrays["load_index"], dtype=float)
        self.cell = self.meta["cell"]
        try:
            self.shape = tuple((float(time), float(share)) for time, share in self.meta["shape"])
            edge.span(self.shape)
        except (TypeError, ValueError) as error:
            raise LvfError(f"{where}: the input edge of the meta record is garbled: {error}") from None
        ports = tuple(self.meta["ports"])
        if logic.POWER not in ports or logic.GROUND not in ports or self.meta["output"] not in ports:
            raise LvfError(f"{where}: the ports {' '.join(ports)} lack {logic.POWER}, {logic.GROUND} or the output")
        self.ports = logic.Ports(self.cell, ports, tuple(self.meta["inputs"]), self.meta["output"], logic.POWER,
                                 logic.GROUND)

    @classmethod
    def load(cls, folder, cell):
        path = Path(folder) / f"{cell}.npz"
        if not path.is_file():
            raise LvfError(f"no tables of {cell} at {path}: run the cell step first")
        try:
            with np.load(path, allow_pickle=False) as stored:
                arrays = {name: stored[name] for name in stored.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
            raise LvfError(f"{path} is not a readable table file: {error}") from None
        tables = cls(arrays, str(path))
        if tables.cell != cell:
            raise LvfError(f"{path} holds the tables of {tables.cell}, not of {cell}")
        return tables

    def keys(self):
        return [record["key"] for record in self.meta["states"]]

    def state(self, key):
        for record in self.meta["states"]:
            if record["key"] == key:
                found = logic.ArcState(record["pin"], tuple(tuple(pair) for pair in record["side"]),
                                       record["sense"])
                if found.key != key:
                    raise LvfError(f"{self.where}: the state stored as {key} is {found.key}")
                return found
        raise LvfError(f"{self.where}: {self.cell} has no arc state {key} (its states are "
                       f"{', '.join(self.keys())})")

    def table(self, key, name):
        self.state(key)
        array = f"{key}/{name}"
        if array not in self.arrays:
            raise LvfError(f"{self.where}: no table {array}")
        return self.arrays[array]

    def at(self, key, name, slew_ns, load_pf):
        try:
            return lookup.bilinear(self.slews, self.loads, self.table(key, name), slew_ns, load_pf)
        except lookup.TableError as error:
            raise LvfError(f"{self.where}: table {key}/{name}: {error}") from None


def _round(value, up):
    exponent = math.floor(math.log10(value)) - (DIGITS - 1)
    scaled = value / 10.0 ** exponent
    whole = math.ceil(scaled - 1e-9) if up else math.floor(scaled + 1e-9)
    return float(f"{whole}e{exponent}")


def window(tables, state, slew_ns, load_pf):
    """The cell step's window rule with the nominal tables read at the point in place of a probe."""
    probe = {quantity: tables.at(state.key, quantity, slew_ns, load_pf) * 1e-9 for quantity in QUANTITIES}
    try:
        rule = cells.timing(state, slew_ns, probe, tables.shape)
    except cells.CellError as error:
        raise LvfError(f"{tables.where} at {slew_ns:g} ns and {load_pf:g} pF: {error}") from None
    maximum = _round(rule.maximum, up=False)
    return cells.Timing(cells.LEAD_STEPS * maximum, _round(rule.first, up=True), _round(rule.second, up=True),
                        maximum, rule.length)


def unseen(point, slews, loads):
    """Fail if the point lies on or near an index value or an interval midpoint of either axis."""
    for name, value, index in (("slew", point.slew_ns, slews), ("load", point.load_pf, loads)):
        if not index[0] < value < index[-1]:
            raise LvfError(f"{point.bench}: the {name} {value:g} lies outside the index {index[0]:g} to "
                           f"{index[-1]:g}")
        row = int(np.searchsorted(index, value) - 1)
        low, high = index[row], index[row + 1]
        width = high - low
        for near in (low, (low + high) / 2, high):
            if abs(value - near) < CLEARANCE * width:
                raise LvfError(f"{point.bench}: the {name} {value:g} lies within {CLEARANCE:.0%} of the interval "
                               f"{low:g} to {high:g} from {near:g}, which the step has or may add")


def deck_text(tables, point, copies=COPIES):
    if point.cell != tables.cell:
        raise LvfError(f"{point.bench} is a bench of {point.cell}, not of {tables.cell}")
    state = tables.state(point.state)
    timing = window(tables, state, point.slew_ns, point.load_pf)
    vdd = kit.Corner.vdd
    owner = cells.Cell(tables.cell, None, "", tables.ports, [])
    pulse = cells._pulse(tables.shape, point.slew_ns * 1e-9, timing, vdd)
    lines = [f"* {tables.cell} {point.state}, slew {point.slew_ns:g} ns, load {point.load_pf:g} pF, {copies} copies",
             f"* written by {GENERATOR} for bench {point.bench} from the nominal tables of the cell step;",
             "* edit jetty_sigma/lvf.py, the generator or its point list and rerun it, never this file",
             f"* cell {tables.cell}, state {point.state}, slew_ns {point.slew_ns:g}, load_pf {point.load_pf:g}",
             f"* window by the cell step's rule, maximum step rounded down and half periods up to {DIGITS} "
             "significant digits",
             "",
             f"vdd vdd 0 dc {spice.number(vdd)}",
             "vss vss 0 dc 0",
             f"vin in 0 pwl({edge.pwl_text(pulse)})",
             ""]
    load = f"{point.load_pf * 1e-12:.6e}"
    for copy in range(copies):
        lines += [f"x{copy} {cells._nets(owner, state, copy)} {tables.cell}", f"c{copy} y_{copy} 0 {load}"]
    vectors = " ".join(["v(in)"] + [f"v(y_{copy})" for copy in range(copies)])
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {timing.maximum:.2e} {timing.stop:.6e} 0 {timing.maximum:.2e}",
              f"wrdata {TABLE} {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Bench:
    cell: str
    nets: tuple
    copies: list
    load: float
    pulse: list
    vdd: float
    stop: float
    table: str
    vectors: list


def _float(word, where):
    try:
        value = float(word)
    except ValueError:
        raise LvfError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise LvfError(f"{where}: {word} is not finite")
    return value


def parse_deck(text, where="deck"):
    """Cell, copies, load, input pulse, supply, window and wrdata file of an LVF bench as it ran.
    signoff drops comment lines, so everything is read from the circuit."""
    instances, loads, pulse, supplies, stop, table = {}, {}, None, {}, None, None
    control = False
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line == ".control":
            control = True
            continue
        if line == ".endc":
            control = False
            continue
        if control:
            match = TRAN_LINE.match(line)
            if match:
                if stop is not None:
                    raise LvfError(f"{where}: two tran lines")
                stop = _float(match.group(2), where)
            elif line.startswith("wrdata"):
                match = WRDATA_LINE.match(line)
                if not match or table is not None:
                    raise LvfError(f"{where}: unparsed or second wrdata line '{raw.strip()}'")
                table = (match.group(1), match.group(2).split())
            continue
        if line.startswith("x"):
            match = INSTANCE_LINE.match(line)
            if not match:
                raise LvfError(f"{where}: unparsed instance line '{raw.strip()}'")
            number = int(match.group(1))
            if number in instances:
                raise LvfError(f"{where}: copy x{number} is placed twice")
            instances[number] = (tuple(match.group(2).split()), raw.strip().split()[-1])
        elif line.startswith("c"):
            match = LOAD_LINE.match(line)
            if not match or match.group(1) != match.group(2):
                raise LvfError(f"{where}: unparsed load line '{raw.strip()}'")
            loads[int(match.group(1))] = _float(match.group(3), where)
        elif line.startswith("vin"):
            match = SOURCE_LINE.match(line)
            if not match or pulse is not None:
                raise LvfError(f"{where}: unparsed or second input source '{raw.strip()}'")
            words = match.group(1).split()
            if len(words) < 4 or len(words) % 2:
                raise LvfError(f"{where}: the input pwl does not hold pairs of time and value")
            values = [_float(word, where) for word in words]
            pulse = list(zip(values[0::2], values[1::2]))
        elif line.startswith("vdd") or line.startswith("vss"):
            match = SUPPLY_LINE.match(line)
            if not match or match.group(2) != f"v{match.group(1)}":
                raise LvfError(f"{where}: unparsed supply line '{raw.strip()}'")
            supplies[match.group(1)] = _float(match.group(3), where)

    # the circuit must hold every part once
    if not instances:
        raise LvfError(f"{where}: no cell copy")
    if sorted(instances) != list(range(len(instances))):
        raise LvfError(f"{where}: the copies must count from x0 without a gap")
    names = {cell for _, cell in instances.values()}
    if len(names) != 1:
        raise LvfError(f"{where}: the copies are of more than one cell ({', '.join(sorted(names))})")
    patterns = {tuple(net if net != f"y_{number}" else "y_*" for net in nets)
                for number, (nets, _) in instances.items()}
    if len(patterns) != 1:
        raise LvfError(f"{where}: the copies are not wired alike")
    if sorted(loads) != sorted(instances) or len(set(loads.values())) != 1:
        raise LvfError(f"{where}: every copy must have one load of one value")
    if pulse is None:
        raise LvfError(f"{where}: no input source vin")
    if set(supplies) != {"dd", "ss"} or supplies["ss"] != 0:
        raise LvfError(f"{where}: the supplies must be vdd and vss at 0 V")
    if stop is None:
        raise LvfError(f"{where}: no tran line")
    if table is None:
        raise LvfError(f"{where}: no wrdata line")
    copies = [f"x{number}" for number in range(len(instances))]
    expected = ["v(in)"] + [f"v(y_{number})" for number in range(len(instances))]
    if table[1] != expected:
        raise LvfError(f"{where}: wrdata must write v(in) and the output of every copy in order")
    return Bench(names.pop(), patterns.pop(), copies, loads[0], pulse, supplies["dd"], stop, table[0], expected)


def bench_state(bench, tables, where="deck"):
    """The arc state that the side-input nets of the copies stand for."""
    if bench.cell.lower() != tables.cell.lower():
        raise LvfError(f"{where}: the copies are of {bench.cell}, and the tables of {tables.cell}")
    ports = tables.ports
    if len(bench.nets) != len(ports.order):
        raise LvfError(f"{where}: a copy has {len(bench.nets)} nets and {tables.cell} {len(ports.order)} ports")
    pins, side = [], {}
    for port, net in zip(ports.order, bench.nets):
        expected = {ports.output: "y_*", ports.power: "vdd", ports.ground: "vss"}.get(port)
        if expected is not None:
            if net != expected:
                raise LvfError(f"{where}: port {port} is on {net}, not on {expected}")
        elif net == "in":
            pins.append(port)
        elif net in ("vdd", "vss"):
            side[port] = int(net == "vdd")
        else:
            raise LvfError(f"{where}: input {port} is on {net}, which is neither in, vdd nor vss")
    if len(pins) != 1:
        raise LvfError(f"{where}: {len(pins)} inputs are on the input source, and one must be")
    return tables.state(pins[0] + "".join(f".{name}={side[name]}" for name in ports.inputs if name != pins[0]))


@dataclass(frozen=True)
class Pulse:
    rise_start: float
    fall_start: float
    slew: float


def read_pulse(points, vdd, shape, where="deck"):
    """Start of each edge and the 20-80 % time of a pulse that rises from 0 to vdd and falls
    back, checked against the input edge of the tables."""
    times = np.array([time for time, _ in points])
    shares = np.array([value for _, value in points]) / vdd
    shares = np.where(np.abs(shares - 1) < 1e-9, 1.0, shares)
    if times[0] != 0 or shares[0] != 0 or shares[-1] != 0 or np.any(np.diff(times) <= 0):
        raise LvfError(f"{where}: the input pwl must start and end at 0 V with rising times")
    top = np.nonzero(shares == 1)[0]
    if not len(top):
        raise LvfError(f"{where}: the input never reaches vdd")
    first, last = top[0], top[-1]
    if np.any(np.diff(shares[:first + 1]) < 0) or np.any(np.diff(shares[last:]) > 0) or np.any(
            shares[first:last + 1] != 1):
        raise LvfError(f"{where}: the input is not one pulse from 0 V to vdd and back")
    start = int(np.nonzero(shares[:first] == 0)[0][-1])
    after = np.nonzero(shares[last:] == 0)[0]
    end = last + int(after[0])
    rising = list(zip(times[start:first + 1], shares[start:first + 1]))
    falling = list(zip(times[last:end + 1], 1 - shares[last:end + 1]))
    slew = edge.span(rising)
    if abs(edge.span(falling) - slew) > 1e-3 * slew:
        raise LvfError(f"{where}: the falling input edge has another 20-80 % time than the rising one")
    own = np.array([((time - rising[0][0]) / slew, share) for time, share in rising])
    span = edge.span(shape)
    drawn = np.array([((time - shape[0][0]) / span, share) for time, share in shape])
    if own.shape != drawn.shape or np.max(np.abs(own - drawn)) > 1e-4:
        raise LvfError(f"{where}: the input edge is not the edge of the cell step's tables")
    return Pulse(float(times[start]), float(times[last]), float(slew))


def _crossings(time, values, level, rising, after, before, names, what):
    """Time of the first crossing of level in the given sense within (after, before), for each
    column, linear between points."""
    above = values >= level
    turned = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    inside = (time[:-1] >= after) & (time[1:] <= before)
    hit = turned & inside[:, None]
    found = hit.any(axis=0)
    if not np.all(found):
        missing = [names[index] for index in np.nonzero(~found)[0]]
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise LvfError(f"{shown} never {'rises' if rising else 'falls'} through {what} between {after:.4g} s and "
                       f"{before:.4g} s")
    row = np.argmax(hit, axis=0)
    columns = np.arange(values.shape[1])
    low, high = values[row, columns], values[row + 1, columns]
    return time[row] + (level - low) / (high - low) * (time[row + 1] - time[row])


def _settled(time, values, at, level, vdd, names, what):
    row = int(np.searchsorted(time, at, side="right") - 1)
    if row < 0:
        raise LvfError(f"the waveforms begin after {at:.4g} s")
    off = np.abs(values[row] - level) > SETTLE_BAND * vdd
    if np.any(off):
        index = int(np.argmax(off))
        raise LvfError(f"{names[index]} has not settled {what}: {values[row, index]:.4g} V at {time[row]:.4g} s, "
                       f"more than {SETTLE_BAND:.0%} of VDD from {level:g} V")


def measure(columns, bench, state, pulse, vdd, where="wrdata"):
    """cell_rise, cell_fall, rise_transition and fall_transition of every copy, in seconds."""
    for name in ["time"] + bench.vectors:
        if name not in columns:
            raise LvfError(f"{where}: no column {name}")
    time = np.real(columns["time"])
    if np.any(np.diff(time) <= 0) or time[-1] < bench.stop * (1 - 1e-6):
        raise LvfError(f"{where}: time does not rise to the end of the window at {bench.stop:.4g} s")
    source = np.real(columns["v(in)"])[:, None]
    outputs = np.column_stack([np.real(columns[name]) for name in bench.vectors[1:]])
    names = bench.copies

    first, second = cells.output_edges(state)
    starts = {first: (pulse.rise_start, pulse.fall_start, True), second: (pulse.fall_start, bench.stop, False)}
    found = {}
    mid, low, high = cells.DELAY_SHARE * vdd, cells.SLEW_LOWER * vdd, cells.SLEW_UPPER * vdd
    for out_edge in (first, second):
        after, before, input_rising = starts[out_edge]
        rising = out_edge == "rise"
        trigger = _crossings(time, source, mid, input_rising, after, before, ["v(in)"], "50 %")[0]
        target = _crossings(time, outputs, mid, rising, after, before, names, f"50 % on its {out_edge}")
        lower = _crossings(time, outputs, low, rising, after, before, names, f"20 % on its {out_edge}")
        upper = _crossings(time, outputs, high, rising, after, before, names, f"80 % on its {out_edge}")
        found[f"cell_{out_edge}"] = target - trigger
        found[f"{out_edge}_transition"] = (upper - lower) if rising else (lower - upper)

    initial = 0.0 if first == "rise" else vdd
    _settled(time, outputs, pulse.rise_start, initial, vdd, names, "before the input rises")
    _settled(time, outputs, pulse.fall_start, vdd - initial, vdd, names, "before the input falls")
    _settled(time, outputs, bench.stop, initial, vdd, names, "at the end of the window")
    for quantity in QUANTITIES:
        if np.any(found[quantity] <= 0):
            index = int(np.argmax(found[quantity] <= 0))
            raise LvfError(f"{where}: {names[index]} has a {quantity} of {found[quantity][index]:.4g} s, which is "
                           "not positive")
    return found


@dataclass
class Judgement:
    copies: int
    sigma_mc: dict
    uncertainty: dict
    sigma_model: dict
    errors: dict
    error: float
    quantity: str


def judge(measured, model):
    """σ of each quantity over the copies against the model's σ, seconds in, and the largest
    normalised error."""
    sigma_mc, uncertainty, errors = {}, {}, {}
    counts = {len(measured[quantity]) for quantity in QUANTITIES}
    if len(counts) != 1 or counts.pop() < 2:
        raise LvfError("each quantity needs the same two or more copies")
    for quantity in QUANTITIES:
        values = np.asarray(measured[quantity], dtype=float)
        sigma = float(np.std(values, ddof=1))
        if not math.isfinite(sigma) or sigma == 0:
            raise LvfError(f"the copies have equal {quantity}, so this run drew no mismatch")
        expected = float(model[quantity])
        if not math.isfinite(expected) or expected < 0:
            raise LvfError(f"the model sigma of {quantity} is {expected}, not a finite value of zero or more")
        sigma_mc[quantity] = sigma
        uncertainty[quantity] = sigma / math.sqrt(2 * len(values))
        errors[quantity] = (expected - sigma) / max(SHARE * sigma, FLOOR)
    try:
        error, index = mismatch.signed_worst([errors[quantity] for quantity in QUANTITIES])
    except mismatch.MismatchError as failure:
        raise LvfError(str(failure)) from None
    return Judgement(len(measured[QUANTITIES[0]]), sigma_mc, uncertainty, dict(model), errors, error,
                     QUANTITIES[index])


@dataclass
class Run:
    seed: int
    deck: Path
    bench: Bench
    tables: CellTables
    state: logic.ArcState
    pulse: Pulse
    measured: dict
    judgement: Judgement


def bench_run(argv, environment, script):
    """What the post script of an LVF bench reads and finds: the sample's seed, the deck as it
    ran with its wrdata file, and the cell step's tables in the folder on the command line."""
    if len(argv) != 2:
        raise LvfError(f"usage: {script} CELL_TABLES_FOLDER")
    seed = environment.get("SIGNOFF_SEED", "")
    if not seed.isdigit():
        raise LvfError(f"{script}: SIGNOFF_SEED is not set to a sample's seed ('{seed}'), so this run drew no "
                       "known mismatch")
    if not environment.get("SIGNOFF_DIR"):
        raise LvfError(f"{script}: SIGNOFF_DIR is not set")
    vdd = environment.get("SIGNOFF_VDD")
    if vdd is not None and abs(_float(vdd, "SIGNOFF_VDD") - kit.Corner.vdd) > 1e-9:
        raise LvfError(f"{script}: the corner's VDD is {vdd} V, and the tables hold {kit.Corner.vdd:g} V only")
    folder = Path(environment["SIGNOFF_DIR"])
    deck = folder / "run.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise LvfError(f"{script}: the deck {deck} can't be read: {error.strerror or error}") from None
    bench = parse_deck(text, str(deck))
    if abs(bench.vdd - kit.Corner.vdd) > 1e-9:
        raise LvfError(f"{deck}: the supply is {bench.vdd:g} V, and the tables hold {kit.Corner.vdd:g} V only")
    tables = CellTables.load(argv[1], bench.cell)
    state = bench_state(bench, tables, str(deck))
    pulse = read_pulse(bench.pulse, bench.vdd, tables.shape, str(deck))
    try:
        columns = spice.parse_table(folder / bench.table, str(deck))
    except spice.SpiceError as error:
        raise LvfError(str(error)) from None
    measured = measure(columns, bench, state, pulse, bench.vdd, str(folder / bench.table))
    slew_ns, load_pf = pulse.slew * 1e9, bench.load * 1e12
    model = {quantity: tables.at(state.key, f"sigma_{quantity}", slew_ns, load_pf) * 1e-9 for quantity in QUANTITIES}
    return Run(int(seed), deck, bench, tables, state, pulse, measured, judge(measured, model))


def report_lines(run):
    judgement = run.judgement
    lines = [f"sample_seed = {run.seed}", f"copies = {judgement.copies}"]
    for quantity in QUANTITIES:
        lines += [f"sigma_mc_ps_{quantity} = {judgement.sigma_mc[quantity] * 1e12:.5g}",
                  f"sigma_mc_uncertainty_ps_{quantity} = {judgement.uncertainty[quantity] * 1e12:.3g}",
                  f"sigma_model_ps_{quantity} = {judgement.sigma_model[quantity] * 1e12:.5g}"]
    lines.append(f"lvf_error = {abs(judgement.error):.4f}")
    return lines


def summary(run):
    judgement = run.judgement
    return (f"{run.tables.cell} {run.state.key} at {run.pulse.slew * 1e9:.6g} ns and {run.bench.load * 1e12:.6g} pF: "
            f"worst error {judgement.error:+.3f} on {judgement.quantity} (model "
            f"{judgement.sigma_model[judgement.quantity] * 1e12:.4g} ps, Monte Carlo "
            f"{judgement.sigma_mc[judgement.quantity] * 1e12:.4g} ps), {judgement.copies} copies, seed {run.seed}")

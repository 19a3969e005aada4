import csv
import json
import math
import re
import zipfile
import zlib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import cells, edge, kit, logic, lookup, mismatch, refine, spice

COPIES = 1000
TABLE = "lvf.txt"
QUANTITIES = cells.QUANTITIES

# judged figure (σ_model − σ_MC) / max(SHARE σ_MC, FLOOR)
SHARE = 0.1
FLOOR = 0.5e-12

# An output counts as settled within this share of VDD of its rail, checked where the input
# edges start and at the end of the window.
SETTLE_BAND = 0.02

# The window of a bench ends two delays and slews after the input's 50 % point, later than that of
# the cell step, because every one of its mismatched copies must have settled by then.
BENCH_SETTLE = 2

# The window and maximum step are kept to two significant digits, the step rounded down and the
# settling time up, so that a rebuild that moves the nominal tables in their last digits writes
# the same deck.
DIGITS = 2

# A point closer than this share of an interval's width to an index value, or to the interval's
# midpoint, where the step checks interpolation against a direct run, is not an unseen point.
CLEARANCE = 0.05

# ngspice 45 solves with Sparse 1.3 unless a deck asks for KLU. On the benches of 2000 copies
# Sparse 1.3 took 1.5 to 1.8 times as long, and both are direct solvers of the same equations.
SOLVER = ".option klu"

POINT_COLUMNS = ("bench", "cell", "state", "slew_ns", "load_pf")
GENERATOR = "benches/make_lvf_benches.py"

# A bench may carry a suffix after the name of its state, such as _light_1ns, so that several
# rows can judge one state at different points.
SUFFIX = r"(?:_[a-z0-9]+)+"

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
INSTANCE_LINE = re.compile(r"^x(\d+)\s+(.+?)\s+(\S+)$")
LOAD_LINE = re.compile(r"^c(\d+)\s+y_(\d+)\s+0\s+" + NUMBER + r"$")
SOURCE_LINE = re.compile(r"^v(in_rise|in_fall)\s+(\S+)\s+0\s+pwl\s*\((.*)\)$")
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


def named_for(bench, cell, state):
    """Whether a bench name is that of the state, alone or with a suffix of lower-case words."""
    base = bench_name(cell, state)
    return bench == base or re.fullmatch(re.escape(base) + SUFFIX, bench) is not None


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
        if not named_for(bench, cell, state):
            base = bench_name(cell, state)
            raise LvfError(f"{where}: the bench of {cell} {state} must be named {base}, or {base} followed by _ "
                           "and lower-case words of letters and digits joined by _")
        points.append(point)
    if not points:
        raise LvfError(f"{path}: no points")
    names = [point.bench for point in points]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise LvfError(f"{path}: {', '.join(twice)} listed twice")
    return points


def _axis(values, name, where):
    try:
        return lookup.index_axis(values, name)
    except lookup.TableError as error:
        raise LvfError(f"{where}: {error}") from None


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
        # the tables of each output edge stand on that edge's own Liberty index
        self.indexes = {}
        for out_edge in cells.OUTPUT_EDGES:
            axes = []
            for axis in ("slew", "load"):
                name = f"{out_edge}_{axis}_index"
                if name not in arrays:
                    raise LvfError(f"{where}: no {name}")
                axes.append(_axis(arrays[name], name, where))
            self.indexes[out_edge] = tuple(axes)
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

    def sensitivity_index(self, key, input_edge):
        """The slews and loads on which the step ran and checked the sensitivities of one state
        and input edge."""
        return tuple(_axis(self.table(key, f"sensitivity_{input_edge}_{axis}_index"),
                           f"{key}/sensitivity_{input_edge}_{axis}_index", self.where) for axis in ("slew", "load"))

    def index(self, name):
        """The Liberty index of a table, by its output edge."""
        quantity = name[len("sigma_"):] if name.startswith("sigma_") else name
        if quantity not in QUANTITIES:
            raise LvfError(f"{self.where}: {name} is not a table of an arc")
        return self.indexes[cells.edge_of(quantity)]

    def at(self, key, name, slew_ns, load_pf):
        try:
            return lookup.bilinear(*self.index(name), self.table(key, name), slew_ns, load_pf)
        except lookup.TableError as error:
            raise LvfError(f"{self.where}: table {key}/{name}: {error}") from None


def _round(value, up):
    exponent = math.floor(math.log10(value)) - (DIGITS - 1)
    scaled = value / 10.0 ** exponent
    whole = math.ceil(scaled - 1e-9) if up else math.floor(scaled + 1e-9)
    return float(f"{whole}e{exponent}")


def window(tables, state, slew_ns, load_pf):
    """The cell step's window rule for both input edges, with the nominal tables read at the
    point in place of a probe, and a window that ends BENCH_SETTLE delays and slews after the
    input's 50 % point."""
    probe = {quantity: tables.at(state.key, quantity, slew_ns, load_pf) * 1e-9 for quantity in QUANTITIES}
    try:
        rule = cells.timing(state, slew_ns, probe, tables.shape, cells.INPUT_EDGES, BENCH_SETTLE)
    except cells.CellError as error:
        raise LvfError(f"{tables.where} at {slew_ns:g} ns and {load_pf:g} pF: {error}") from None
    maximum = _round(rule.maximum, up=False)
    return replace(rule, start=cells.LEAD_STEPS * maximum, settle=_round(rule.settle, up=True), maximum=maximum)


def off_index(point, slews, loads, index, middle=refine.midpoint):
    """Fail if the point lies outside an index, or on or near one of its values or interval
    midpoints on either axis, middle giving the midpoint at which the step checked the index."""
    for name, value, axis in (("slew", point.slew_ns, slews), ("load", point.load_pf, loads)):
        axis = np.asarray(axis, dtype=float)
        if not axis[0] < value < axis[-1]:
            raise LvfError(f"{point.bench}: the {name} {value:g} lies outside {index}, {axis[0]:g} to "
                           f"{axis[-1]:g}")
        row = int(np.searchsorted(axis, value) - 1)
        low, high = axis[row], axis[row + 1]
        width = high - low
        for near in (low, middle(low, high), high):
            if abs(value - near) < CLEARANCE * width:
                raise LvfError(f"{point.bench}: the {name} {value:g} lies within {CLEARANCE:.0%} of the interval "
                               f"{low:g} to {high:g} of {index} from {near:g}, where the step has run")


def unseen(point, tables):
    """Fail unless the point lies clear of both refined Liberty indexes of its cell and of both
    sensitivity indexes of its state, as the table file holds them."""
    if point.cell != tables.cell:
        raise LvfError(f"{point.bench} is a bench of {point.cell}, not of {tables.cell}")
    for out_edge, (slews, loads) in tables.indexes.items():
        off_index(point, slews, loads, f"the Liberty index of the {out_edge} tables")
    for input_edge in cells.INPUT_EDGES:
        off_index(point, *tables.sensitivity_index(point.state, input_edge),
                  f"the sensitivity index of {point.state} on its {input_edge} input edge", refine.geometric_midpoint)


def interval(value, axis):
    """Which interval of an index holds a value: the first, the last, an inner one, or the only
    one of an index of two values."""
    axis = np.asarray(axis, dtype=float)
    if len(axis) < 2 or not axis[0] <= value <= axis[-1]:
        raise LvfError(f"{value:g} lies outside the index {', '.join(f'{item:g}' for item in axis)}")
    row = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
    last = len(axis) - 2
    if row == 0:
        return "only" if last == 0 else "first"
    return "last" if row == last else "inner"


@dataclass(frozen=True)
class SwapFigures:
    point: Point
    sigma: dict
    delay: float
    transition: float

    @property
    def figure(self):
        return max(self.delay, self.transition)


def swap_gap(first, second):
    """How far apart a rise and a fall sigma, both in s, lie in the allowances of an lvf row, as
    the row of an arc whose two sigmas were swapped would judge the one against the other."""
    return abs(first - second) / max(SHARE * min(first, second), FLOOR)


def swap_figures(point, tables):
    """The model sigmas of a row at its own point, in s, and the gaps of its delay pair and its
    transition pair."""
    if point.cell != tables.cell:
        raise LvfError(f"{point.bench} is a bench of {point.cell}, not of {tables.cell}")
    sigma = {}
    for quantity in QUANTITIES:
        value = float(tables.at(point.state, f"sigma_{quantity}", point.slew_ns, point.load_pf)) * 1e-9
        if not math.isfinite(value) or value < 0:
            raise LvfError(f"{point.bench}: the model sigma of {quantity} is {value:g} s, not a finite value of "
                           "zero or more")
        sigma[quantity] = value
    return SwapFigures(point, sigma, swap_gap(sigma["cell_rise"], sigma["cell_fall"]),
                       swap_gap(sigma["rise_transition"], sigma["fall_transition"]))


def swap_arc(points, tables):
    """The row of one cell whose model rise and fall sigmas lie furthest apart at its own point,
    where a writer that swaps them on its arc shows most, and the figures of every row in the
    order given."""
    points = list(points)
    if not points:
        raise LvfError(f"no rows of {tables.cell} to choose a swap arc from")
    figures = [swap_figures(point, tables) for point in points]
    ranked = sorted(figures, key=lambda found: found.figure, reverse=True)

    # math.isclose at its default relative 1e-9 counts as a tie, so that the pick never rests on
    # the order of the rows
    if len(ranked) > 1 and math.isclose(ranked[0].figure, ranked[1].figure):
        raise LvfError(f"{ranked[0].point.bench} and {ranked[1].point.bench} tie at a swap figure of "
                       f"{ranked[0].figure:.6g}, so no row of {tables.cell} shows a swap most")
    return ranked[0].point, figures


def deck_text(tables, point, copies=COPIES):
    """The bench of one point: copies of the cell on each input edge, each edge on its own
    source and each copy on its own load."""
    if point.cell != tables.cell:
        raise LvfError(f"{point.bench} is a bench of {point.cell}, not of {tables.cell}")
    state = tables.state(point.state)
    timing = window(tables, state, point.slew_ns, point.load_pf)
    vdd = kit.Corner.vdd
    owner = cells.Cell(tables.cell, None, "", tables.ports, [])
    last = 2 * copies - 1
    lines = [f"* {tables.cell} {point.state}, slew {point.slew_ns:g} ns, load {point.load_pf:g} pF, {copies} copies "
             "on each input edge",
             f"* written by {GENERATOR} for bench {point.bench} from the nominal tables of the cell step;",
             "* edit jetty_sigma/lvf.py, the generator or its point list and rerun it, never this file",
             f"* cell {tables.cell}, state {point.state}, slew_ns {point.slew_ns:g}, load_pf {point.load_pf:g}",
             f"* x0 to x{copies - 1} switch on in_rise and x{copies} to x{last} on in_fall, each edge from the DC "
             "operating point",
             f"* window by the cell step's rule for both input edges, maximum step rounded down and settling "
             f"time up to {DIGITS} significant digits",
             "",
             SOLVER,
             f"vdd vdd 0 dc {spice.number(vdd)}",
             "vss vss 0 dc 0",
             *cells.sources(tables.shape, point.slew_ns * 1e-9, timing, vdd, cells.INPUT_EDGES),
             ""]
    load = f"{point.load_pf * 1e-12:.6e}"
    for number, input_edge in enumerate(cells.INPUT_EDGES):
        net = cells.input_net(input_edge)
        for copy in range(number * copies, (number + 1) * copies):
            lines += [f"x{copy} {cells._nets(owner, state, copy, net)} {tables.cell}", f"c{copy} y_{copy} 0 {load}"]
    vectors = " ".join(wrdata_vectors(2 * copies))
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {timing.maximum:.2e} {timing.stop:.6e} 0 {timing.maximum:.2e}",
              f"wrdata {TABLE} {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def wrdata_vectors(count):
    return ([f"v({cells.input_net(input_edge)})" for input_edge in cells.INPUT_EDGES]
            + [f"v(y_{copy})" for copy in range(count)])


@dataclass
class Bench:
    cell: str
    nets: tuple
    sets: dict
    load: float
    sources: dict
    vdd: float
    stop: float
    maximum: float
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


def _wiring(number, nets, where):
    """The nets of one copy with its output as y_* and its input as in, and the input edge that
    drives it."""
    edges = [input_edge for input_edge in cells.INPUT_EDGES if cells.input_net(input_edge) in nets]
    if len(edges) != 1:
        raise LvfError(f"{where}: x{number} must have one input on in_rise or on in_fall, and it has "
                       f"{' and '.join(edges) or 'none'}")
    if nets.count(cells.input_net(edges[0])) != 1 or nets.count(f"y_{number}") != 1:
        raise LvfError(f"{where}: x{number} must have one pin on {cells.input_net(edges[0])} and one on y_{number}")
    pattern = []
    for net in nets:
        if net == f"y_{number}":
            pattern.append("y_*")
        elif net == cells.input_net(edges[0]):
            pattern.append("in")
        else:
            pattern.append(net)
    return tuple(pattern), edges[0]


def parse_deck(text, where="deck"):
    """Cell, copy sets, load, input sources, supply, window and wrdata file of an LVF bench as it
    ran. signoff drops comment lines, so everything is read from the circuit."""
    instances, loads, sources, supplies, stop, maximum, table = {}, {}, {}, {}, None, None, None
    control = False
    depth = 0

    # ngspice takes the first line as the title, whatever it holds
    for raw in text.splitlines()[1:]:
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line == ".end":
            break
        if line == ".control":
            control = True
            continue
        if line == ".endc":
            control = False
            continue
        if control:
            if line.startswith("tran"):
                match = TRAN_LINE.match(line)
                if not match or stop is not None:
                    raise LvfError(f"{where}: unparsed or second tran line '{raw.strip()}'")
                stop, maximum = _float(match.group(2), where), _float(match.group(3), where)
            elif line.startswith("wrdata"):
                match = WRDATA_LINE.match(line)
                if not match or table is not None:
                    raise LvfError(f"{where}: unparsed or second wrdata line '{raw.strip()}'")
                table = (match.group(1), match.group(2).split())
            continue

        # the cells and models that signoff supplies are subcircuits and dot lines
        if line.startswith(".subckt"):
            depth += 1
        elif line.startswith(".ends"):
            depth -= 1
            if depth < 0:
                raise LvfError(f"{where}: an .ends line closes no .subckt")
        if depth or line.startswith("."):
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
            if not match or match.group(1) != match.group(2) or int(match.group(1)) in loads:
                raise LvfError(f"{where}: unparsed or second load line '{raw.strip()}'")
            loads[int(match.group(1))] = _float(match.group(3), where)
        elif line.startswith("vin"):
            match = SOURCE_LINE.match(line)
            if not match or match.group(1) in sources:
                raise LvfError(f"{where}: unparsed or second input source '{raw.strip()}'")
            if match.group(2) != match.group(1):
                raise LvfError(f"{where}: the source v{match.group(1)} must drive {match.group(1)}, not "
                               f"{match.group(2)}")
            words = match.group(3).split()
            if len(words) < 4 or len(words) % 2:
                raise LvfError(f"{where}: the pwl of v{match.group(1)} does not hold pairs of time and value")
            values = [_float(word, where) for word in words]
            sources[match.group(1)] = list(zip(values[0::2], values[1::2]))
        elif line.startswith("v"):
            match = SUPPLY_LINE.match(line)
            if not match or match.group(2) != f"v{match.group(1)}" or match.group(1) in supplies:
                raise LvfError(f"{where}: unparsed or second supply line '{raw.strip()}'")
            supplies[match.group(1)] = _float(match.group(3), where)
        else:
            raise LvfError(f"{where}: '{raw.strip()}' is no part of an LVF bench")

    # the circuit must hold every part once
    if depth:
        raise LvfError(f"{where}: a .subckt has no .ends")
    if not instances:
        raise LvfError(f"{where}: no cell copy")
    if sorted(instances) != list(range(len(instances))):
        raise LvfError(f"{where}: the copies must count from x0 without a gap")
    names = {cell for _, cell in instances.values()}
    if len(names) != 1:
        raise LvfError(f"{where}: the copies are of more than one cell ({', '.join(sorted(names))})")
    patterns, sets = set(), {input_edge: [] for input_edge in cells.INPUT_EDGES}
    for number, (nets, _) in sorted(instances.items()):
        pattern, input_edge = _wiring(number, nets, where)
        patterns.add(pattern)
        sets[input_edge].append(number)
    if len(patterns) != 1:
        raise LvfError(f"{where}: the copies are not wired alike")
    count = len(sets["rise"])
    if len(sets["fall"]) != count:
        raise LvfError(f"{where}: {count} copies switch on in_rise and {len(sets['fall'])} on in_fall, and both "
                       "sets must be equal in size")
    if sets["rise"] != list(range(count)):
        raise LvfError(f"{where}: x0 to x{count - 1} must switch on in_rise and x{count} to x{2 * count - 1} on "
                       "in_fall")
    if sorted(loads) != sorted(instances) or len(set(loads.values())) != 1:
        raise LvfError(f"{where}: every copy must have one load of one value")
    for input_edge in cells.INPUT_EDGES:
        if cells.input_net(input_edge) not in sources:
            raise LvfError(f"{where}: no input source v{cells.input_net(input_edge)}")
    if set(supplies) != {"dd", "ss"} or supplies["ss"] != 0:
        raise LvfError(f"{where}: the supplies must be vdd and vss at 0 V")
    if stop is None:
        raise LvfError(f"{where}: no tran line")
    if table is None:
        raise LvfError(f"{where}: no wrdata line")
    expected = wrdata_vectors(len(instances))
    if table[1] != expected:
        raise LvfError(f"{where}: wrdata must write v(in_rise), v(in_fall) and the output of every copy in order")
    return Bench(names.pop(), patterns.pop(), sets, loads[0],
                 {input_edge: sources[cells.input_net(input_edge)] for input_edge in cells.INPUT_EDGES},
                 supplies["dd"], stop, maximum, table[0], expected)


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
            raise LvfError(f"{where}: input {port} is on {net}, which is neither an input source, vdd nor vss")
    if len(pins) != 1:
        raise LvfError(f"{where}: {len(pins)} inputs are on the input source, and one must be")
    return tables.state(pins[0] + "".join(f".{name}={side[name]}" for name in ports.inputs if name != pins[0]))


@dataclass(frozen=True)
class Edges:
    start: float
    slew: float
    end: float


def _input_edge(points, vdd, input_edge, shape, where):
    """Start, end and 20-80 % time of one input source, which must hold its starting level from
    0 s and then follow one edge of the tables' shape to the other rail."""
    rising = input_edge == "rise"
    name = f"v{cells.input_net(input_edge)}"
    times = np.array([time for time, _ in points])
    shares = np.array([value for _, value in points]) / vdd
    shares = shares if rising else 1 - shares
    shares = np.where(np.abs(shares) < 1e-9, 0.0, np.where(np.abs(shares - 1) < 1e-9, 1.0, shares))
    if times[0] != 0 or np.any(np.diff(times) <= 0):
        raise LvfError(f"{where}: the pwl of {name} must begin at 0 s and rise in time")
    if shares[0] != 0:
        raise LvfError(f"{where}: {name} must start at {'0 V' if rising else 'vdd'}, not at {points[0][1]:g} V")
    if np.any(np.diff(shares) < 0) or shares[-1] != 1:
        raise LvfError(f"{where}: {name} is not one {input_edge} from {'0 V to vdd' if rising else 'vdd to 0 V'}")
    first = int(np.nonzero(shares == 0)[0][-1])
    last = int(np.nonzero(shares == 1)[0][0])
    if first == 0:
        raise LvfError(f"{where}: {name} must hold its starting level from 0 s until its edge starts")
    own = list(zip(times[first:last + 1], shares[first:last + 1]))
    slew = edge.span(own)
    scaled = np.array([((time - own[0][0]) / slew, share) for time, share in own])
    span = edge.span(shape)
    drawn = np.array([((time - shape[0][0]) / span, share) for time, share in shape])
    if scaled.shape != drawn.shape or np.max(np.abs(scaled - drawn)) > 1e-4:
        raise LvfError(f"{where}: the {'rising' if rising else 'falling'} input edge is not the edge of the cell "
                       "step's tables")
    return Edges(float(times[first]), float(slew), float(times[last]))


def read_edges(bench, shape, where="deck"):
    """Start, 20-80 % time and end of the two input edges, which must be alike and start
    together."""
    rise, fall = (_input_edge(bench.sources[input_edge], bench.vdd, input_edge, shape, where)
                  for input_edge in cells.INPUT_EDGES)
    if abs(fall.slew - rise.slew) > 1e-3 * rise.slew:
        raise LvfError(f"{where}: the falling input edge has another 20-80 % time than the rising one")
    if fall.start != rise.start:
        raise LvfError(f"{where}: the input edges start at {rise.start:.6e} s and {fall.start:.6e} s, and they "
                       "must start together")
    # A slow input edge may go on past the window, whose rule counts from the input's 50 % point.
    end = max(rise.end, fall.end)
    middle = rise.start + (edge.crossing(shape, cells.DELAY_SHARE) - shape[0][0]) * rise.slew / edge.span(shape)
    if not bench.stop > middle:
        raise LvfError(f"{where}: the window ends at {bench.stop:.6e} s, before the input edges pass their 50 % "
                       f"point at {middle:.6e} s")
    return Edges(rise.start, rise.slew, end)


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


def measure(columns, bench, state, edges, vdd, where="wrdata"):
    """The delay and the transition of the output edge that each copy set's input edge causes,
    for every copy of the set, in seconds: cell_rise, cell_fall, rise_transition and
    fall_transition in all."""
    for name in ["time"] + bench.vectors:
        if name not in columns:
            raise LvfError(f"{where}: no column {name}")
    time = np.real(columns["time"])
    if np.any(np.diff(time) <= 0) or time[-1] < bench.stop * (1 - 1e-6):
        raise LvfError(f"{where}: time does not rise to the end of the window at {bench.stop:.4g} s")
    mid, low, high = cells.DELAY_SHARE * vdd, cells.SLEW_LOWER * vdd, cells.SLEW_UPPER * vdd
    found = {}
    for input_edge in cells.INPUT_EDGES:
        source = f"v({cells.input_net(input_edge)})"
        names = [f"x{copy}" for copy in bench.sets[input_edge]]
        outputs = np.column_stack([np.real(columns[f"v(y_{copy})"]) for copy in bench.sets[input_edge]])
        out_edge = cells.output_edge(state, input_edge)
        rising = out_edge == "rise"
        start, final = (0.0, vdd) if rising else (vdd, 0.0)
        _settled(time, outputs, edges.start, start, vdd, names, f"where its input edge on {source} starts")

        trigger = _crossings(time, np.real(columns[source])[:, None], mid, input_edge == "rise", edges.start,
                             bench.stop, [source], "50 %")[0]
        target = _crossings(time, outputs, mid, rising, edges.start, bench.stop, names, f"50 % on its {out_edge}")
        lower = _crossings(time, outputs, low, rising, edges.start, bench.stop, names, f"20 % on its {out_edge}")
        upper = _crossings(time, outputs, high, rising, edges.start, bench.stop, names, f"80 % on its {out_edge}")
        _settled(time, outputs, bench.stop, final, vdd, names, "at the end of the window")

        delay, transition = cells.edge_quantities(state, input_edge)
        found[delay] = target - trigger
        found[transition] = (upper - lower) if rising else (lower - upper)
        for quantity in (delay, transition):
            if np.any(found[quantity] <= 0):
                index = int(np.argmax(found[quantity] <= 0))
                raise LvfError(f"{where}: {names[index]} has a {quantity} of {found[quantity][index]:.4g} s, which "
                               "is not positive")
    return {quantity: found[quantity] for quantity in QUANTITIES}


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
    edges: Edges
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
    vdd = environment.get("SIGNOFF_VDD", "")
    if not vdd.strip():
        raise LvfError(f"{script}: SIGNOFF_VDD is not set, so the corner's supply is unknown")
    if abs(_float(vdd, "SIGNOFF_VDD") - kit.Corner.vdd) > 1e-9:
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
    edges = read_edges(bench, tables.shape, str(deck))
    try:
        columns = spice.parse_table(folder / bench.table, str(deck))
    except spice.SpiceError as error:
        raise LvfError(str(error)) from None
    measured = measure(columns, bench, state, edges, bench.vdd, str(folder / bench.table))
    slew_ns, load_pf = edges.slew * 1e9, bench.load * 1e12
    model = {quantity: tables.at(state.key, f"sigma_{quantity}", slew_ns, load_pf) * 1e-9 for quantity in QUANTITIES}
    return Run(int(seed), deck, bench, tables, state, edges, measured, judge(measured, model))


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
    return (f"{run.tables.cell} {run.state.key} at {run.edges.slew * 1e9:.6g} ns and {run.bench.load * 1e12:.6g} pF: "
            f"worst error {judgement.error:+.3f} on {judgement.quantity} (model "
            f"{judgement.sigma_model[judgement.quantity] * 1e12:.4g} ps, Monte Carlo "
            f"{judgement.sigma_mc[judgement.quantity] * 1e12:.4g} ps), {judgement.copies} copies on each input edge, "
            f"seed {run.seed}")

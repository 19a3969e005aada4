import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import cells, kit, logic, netlists, refine, spice

ENERGY_SHARE = 0.05
CAPACITANCE_SHARE = 0.05

# The floor of an internal energy is this share of the supply energy of a whole cycle at its
# point, the magnitudes of the rise and the fall edge added. It is the largest noise that the energy
# decks of the seven cells showed against the same runs at tolerances ten times tighter, 2.5e-4 on
# sg13g2_mux2_2 at 18.6 ps and 0.6 pF, rounded up; the noise check holds every build to it.
FLOOR_SHARE = 3e-4

# Energy decks run at tolerances ten times tighter than the ngspice defaults of the timing
# decks, and the noise runs ten times tighter again. They integrate by Gear's method, because the
# trapezoidal method leaves a supply current ringing from point to point long after the cell has
# settled, which no settle check can tell from a current that still flows.
OPTIONS = "reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-15 method=gear"
TIGHTER = "reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-16 method=gear"

# An energy window holds on after the later of the input's end and the output's 50 % point for
# SETTLE output transitions, and for HOLD at least. Where the side inputs leave a node inside a
# series stack on a transistor that turns weak, the node ends its swing below threshold, and its
# charge comes in equal shares per decade of time: sg13g2_nor3_1 A.B=0.C=0 at 18.6 ps and 1 fF draws
# 0.32 fJ from its supply by eight transitions, 0.59 fJ by 5 ns and 0.71 fJ by 50 ns. The settle
# check below holds the rest.
SETTLE = 8
HOLD = 5e-9

# A run has settled when the current still flowing at its end, over and above the leakage of the
# final vector, would add in as long again as its time after the input's 50 % point no more than
# the allowance of the internal energy, or of the pin charge. A node that ends its swing below
# threshold draws a current that falls as 1/t, the slowest of any settling node, which adds
# ln 2 times the current and the time in as long again.
SETTLED_SUPPLY = 1.0
SETTLED_INPUT = CAPACITANCE_SHARE
TAIL = math.log(2)

# the output must end within this share of VDD of its rail
RAIL_SHARE = 0.01

ARC_LIMITS = refine.Limits(rounds=5, points=30)
PASSIVE_LIMITS = refine.Limits(rounds=5, points=30)
RUNS_PER_DECK = 6

COLUMNS = ("energy_rise", "energy_fall", "capacitance_rise", "capacitance_fall", "cycle")

# second simulations
WINDOW_SHARE = 0.5
WINDOW_CAPACITANCE = CAPACITANCE_SHARE / 2
LEAKAGE_CHECK = 0.02
SUPPLY_EXCESS = 0.02
AC_CHECK = 0.05
AC_FREQUENCY = 1e6
HAND_CELL = "sg13g2_inv_1"


class PowerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Passive:
    """An input pin and a side vector under which its edge switches no output."""
    pin: str
    side: tuple

    @property
    def key(self):
        return logic.side_key(self.pin, self.side)

    @property
    def when(self):
        return logic.side_when(self.side)

    def levels(self, pin_value):
        return {self.pin: int(pin_value), **dict(self.side)}


@dataclass(frozen=True)
class Energy:
    """What one input edge drew, in J, C and F: the supply energy of the measured copy, the part of
    it that leakage takes over the window, the internal energy left after leakage and, where the
    edge charges the load, C·VDD², the charge and capacitance of the input, and the energy that the
    current at the end of the window would add in as long again as its time after the input's 50 %
    point."""
    supply: float
    leakage: float
    internal: float
    charge: float
    capacitance: float
    tail: float = 0.0


def passive_vectors(cell):
    """Each pin's side vectors under which its edge leaves the output where it is."""
    found = []
    for position, pin in enumerate(cell.ports.inputs):
        others = cell.ports.inputs[:position] + cell.ports.inputs[position + 1:]
        for index in range(2 ** len(others)):
            side = logic.vector(others, index)
            if cell.function.value({**side, pin: 0}) == cell.function.value({**side, pin: 1}):
                found.append(Passive(pin, tuple(side.items())))
    return found


def vector_when(levels):
    return logic.side_when(levels.items())


def vectors(cell):
    return [logic.vector(cell.ports.inputs, index) for index in range(2 ** len(cell.ports.inputs))]


def vector_index(cell, levels):
    return sum(levels[name] << (len(cell.ports.inputs) - 1 - position)
               for position, name in enumerate(cell.ports.inputs))


def nets(cell, levels, output, power, pin=None, pin_net=None):
    """The nets of one copy: its own output and supply, the pin on pin_net, each other input tied to
    vdd or vss as levels gives it."""
    found = []
    for port in cell.ports.order:
        if port == cell.ports.output:
            found.append(output)
        elif port == cell.ports.power:
            found.append(power)
        elif port == cell.ports.ground:
            found.append("vss")
        elif port == pin:
            found.append(pin_net)
        elif port in levels:
            found.append("vdd" if levels[port] else "vss")
        else:
            raise PowerError(f"{cell.name}: port {port} is neither supply, input nor output")
    return " ".join(found)


def leakage_deck(cell, options=OPTIONS):
    every = vectors(cell)
    supplies, copies, names = [], [], []
    for index, levels in enumerate(every):
        supplies.append(f"vcell_{index} cell_vdd_{index} 0 dc {spice.number(kit.Corner.vdd)}")
        copies.append(f"x{index} {nets(cell, levels, f'y_{index}', f'cell_vdd_{index}')} {cell.name}")
        names.append(f"i(vcell_{index})")
    fields = {"cell": cell.name, "count": len(every), "vdd": spice.number(kit.Corner.vdd),
              "library": str(kit.mos_lib()), "section": kit.Corner.section, "netlist": cells.included(cell),
              "temp": spice.number(kit.Corner.temp), "options": options, "supplies": "\n".join(supplies),
              "copies": "\n".join(copies), "table": "leakage.txt", "vectors": " ".join(names)}
    return spice.Deck(f"leakage_{cell.name}", spice.template("cell_leakage.sp").substitute(fields),
                      tables=("leakage.txt",))


def read_leakage(columns, count, vdd, where):
    """Leakage power of each input vector, W, from the operating point of a leakage deck."""
    found = []
    for index in range(count):
        name = f"i(vcell_{index})"
        if name not in columns:
            raise PowerError(f"{where}: no column {name}")
        values = np.asarray(columns[name])
        if values.shape != (1,) or not np.isfinite(values[0]):
            raise PowerError(f"{where}: {name} is not one finite operating-point value")
        power = -float(values[0]) * vdd
        if not power > 0:
            raise PowerError(f"{where}: the supply of vector {index} delivers {power:.4g} W, and a cell at rest must "
                             "draw power")
        found.append(power)
    return np.array(found)


def held(window):
    """The time of a window after its input's 50 % point, over which the settle check holds the
    current at its end."""
    return window.stop - window.start - window.middle


def arc_timing(state, slew_ns, probe, input_edge, shape=None):
    """The window of one energy run and its held time: the timing window of the cell step's rule,
    holding on for SETTLE output transitions or HOLD, whichever is longer, after the later of the
    input's end and the output's 50 % point."""
    base = cells.timing(state, slew_ns, probe, shape, (input_edge,))
    delay, transition = (probe[name] for name in cells.edge_quantities(state, input_edge))

    # The maximum step stays the timing runs' over the whole window. A step of a 500th of the window
    # let the internal energy of sg13g2_inv_1 at 0.3294 ns and 64.8 fJ move by 0.8 % of the cycle's
    # supply energy between two tolerances.
    window = replace(base, settle=max(base.length, base.middle + delay) + max(SETTLE * transition, HOLD))
    return window, held(window)


def passive_timing(slew_ns, shape=None):
    """The window of a passive run, HOLD after the input's end, and its held time."""
    shape = cells.chosen_shape() if shape is None else shape
    maximum = slew_ns * 1e-9 / cells.STEPS_PER_EDGE
    corners, middle = cells.input_times(shape, slew_ns)
    window = cells.Timing(cells.LEAD_STEPS * maximum, corners[-1] + HOLD, maximum, corners[-1], middle, corners)
    return window, held(window)


def wave_table(number):
    return f"energy_{number}.txt"


def energy_names(input_edge, copy="0", supply="vcell"):
    """The wrdata columns of one measured copy: input, output, supply current and input current."""
    net = cells.input_net(input_edge)
    return f"v({net})", f"v(y_{copy})", f"i({supply})", f"i(v{net})"


def energy_deck(cell, state, input_edge, runs, options=OPTIONS, shape=None, label=""):
    """One copy of the cell in one state, or passive side vector, on one input edge, run at each
    (slew, load, window) of runs, each from its own operating point."""
    shape = cells.chosen_shape() if shape is None else shape
    vdd = kit.Corner.vdd
    (slew_ns, load_pf, window), rest = runs[0], runs[1:]
    lines = []
    for number, (slew, load, timing) in enumerate(runs):
        if number:
            lines.append(f"alter cload = {load * 1e-12:.6e}")
            for line in cells.sources(shape, slew * 1e-9, timing, vdd, (input_edge,)):
                source, _, _, points = line.split(" ", 3)
                lines.append(f"alter @{source}[pwl] = [ {points[len('pwl('):-1]} ]")
        lines += [f"tran {timing.maximum:.3e} {timing.stop:.6e} 0 {timing.maximum:.3e}",
                  f"wrdata {wave_table(number)} {' '.join(energy_names(input_edge))}"]
    fields = {
        "cell": cell.name, "state": state.key, "edge": input_edge, "runs_count": len(runs),
        "slew": spice.number(slew_ns), "load": spice.number(load_pf), "library": str(kit.mos_lib()),
        "section": kit.Corner.section, "netlist": cells.included(cell), "temp": spice.number(kit.Corner.temp),
        "options": options, "vdd": spice.number(vdd),
        "source": "\n".join(cells.sources(shape, slew_ns * 1e-9, window, vdd, (input_edge,))),
        "nets": nets(cell, state.levels(0), "y_0", "cell_vdd", state.pin, cells.input_net(input_edge)),
        "load_value": f"{load_pf * 1e-12:.6e}", "runs": "\n".join(lines),
    }
    kind = "passive" if isinstance(state, Passive) else "energy"
    name = (f"{kind}_{cell.name}_{cells._tag(state.key)}_{input_edge}_s{spice.number(slew_ns)}_"
            f"c{spice.number(load_pf)}{label}" + (f"_{len(runs)}" if rest else ""))
    return spice.Deck(name, spice.template("cell_energy.sp").substitute(fields),
                      tables=tuple(wave_table(number) for number in range(len(runs))))


def _column(columns, name, where):
    if name not in columns:
        raise PowerError(f"{where}: no column {name}")
    values = np.asarray(columns[name])
    if values.dtype.kind == "c" or values.ndim != 1 or not np.all(np.isfinite(values)):
        raise PowerError(f"{where}: column {name} is not a column of finite real numbers")
    return values.astype(float)


def measure(columns, input_edge, out_edge, load, vdd, after, decay, where, names=None, check=True):
    """Energy of one input edge from its waveforms. out_edge is the output edge that the input
    causes, or None where the output stays (passive power). after is the leakage power of the
    final vector and decay the time over which the current at the end is held for the check that
    the run has settled, the window's time after the input's 50 % point. With check false the supply
    current's settle check is left to settled(), which holds both edges of a point together."""
    if input_edge not in cells.INPUT_EDGES:
        raise PowerError(f"{where}: {input_edge} is not an input edge")
    if out_edge not in (*cells.OUTPUT_EDGES, None):
        raise PowerError(f"{where}: {out_edge} is not an output edge")
    if not (load >= 0 and vdd > 0 and after > 0 and decay > 0):
        raise PowerError(f"{where}: load, supply, leakage and decay time must be positive")
    source, output, supply, driver = names or energy_names(input_edge)
    time = _column(columns, "time", where)
    if len(time) < 4 or np.any(np.diff(time) <= 0):
        raise PowerError(f"{where}: the time column does not rise through four points or more")
    level = _column(columns, source, where)
    out = _column(columns, output, where)
    current = -_column(columns, supply, where)
    drawn = -_column(columns, driver, where)

    # charge drawn over the whole window
    charge = float(np.trapezoid(current, time))
    pin_charge = float(np.trapezoid(drawn, time))
    try:
        middle = cells._crossing(time, level, cells.DELAY_SHARE * vdd, time[0], input_edge == "rise", where)
    except cells.CellError as error:
        raise PowerError(str(error)) from None

    # leakage of the first vector until the input's 50 % point, of the final one after it
    before = float(current[0])
    leakage = vdd * (before * (middle - time[0]) + after / vdd * (time[-1] - middle))

    # the run must have settled
    supplied = vdd * charge
    # the load's C·VDD² comes from the supply only on the edge that charges it
    internal = supplied - leakage - (load * vdd ** 2 if out_edge == "rise" else 0.0)
    allowance = max(ENERGY_SHARE * abs(internal), FLOOR_SHARE * max(abs(supplied), load * vdd ** 2))
    tail = TAIL * vdd * abs(current[-1] - after / vdd) * decay
    if check and tail > SETTLED_SUPPLY * allowance:
        raise PowerError(f"{where}: the supply current has not settled by the end of the window: "
                         f"{current[-1]:.4g} A against a leakage of {after / vdd:.4g} A would add {tail:.4g} J, more "
                         f"than {SETTLED_SUPPLY:g} of the allowance of {allowance:.4g} J")
    if TAIL * abs(drawn[-1]) * decay > SETTLED_INPUT * abs(pin_charge):
        raise PowerError(f"{where}: the input current has not settled by the end of the window: {drawn[-1]:.4g} A "
                         f"against a pin charge of {pin_charge:.4g} C")
    if pin_charge == 0 or (pin_charge > 0) != (input_edge == "rise"):
        raise PowerError(f"{where}: a {input_edge} input drew {pin_charge:.4g} C, which has the other edge's sign")
    if out_edge is not None:
        rail = vdd if out_edge == "rise" else 0.0
        if abs(out[-1] - rail) > RAIL_SHARE * vdd:
            raise PowerError(f"{where}: the output ends at {out[-1]:.4g} V, not within {RAIL_SHARE * vdd:g} V of "
                             f"{rail:g} V after a {out_edge} edge")

    return Energy(supplied, leakage, internal, pin_charge, abs(pin_charge) / vdd, tail)


def settled(pair, where):
    """The settle check of both edges of one point: the tail of each edge within SETTLED_SUPPLY of
    the allowance that the interpolation check gives the arc at that point."""
    internal = sum(abs(item.internal) for item in pair.values())
    cycle = sum(abs(item.supply) for item in pair.values())
    allowance = max(ENERGY_SHARE * internal, FLOOR_SHARE * cycle)
    for input_edge, item in pair.items():
        if item.tail > SETTLED_SUPPLY * allowance:
            raise PowerError(f"{where[input_edge]}: the supply current has not settled by the end of the window: it "
                             f"would add {item.tail:.4g} J, more than {SETTLED_SUPPLY:g} of the allowance of "
                             f"{allowance:.4g} J of the arc at this point")


def floor_judge(interpolated, direct):
    """Ratios of error to allowance for rows of COLUMNS. The internal energy of each edge is held to
    ENERGY_SHARE of the arc's internal energy over a cycle, the magnitudes of both edges added, or
    FLOOR_SHARE of the cycle's supply energy, whichever is larger; a capacitance to CAPACITANCE_SHARE
    of itself. The fall edge of an inverter draws less from its supply than the input pushes back
    through the PMOS gate at a fast input, and more at a slow one, so that its energy crosses zero
    where no share of itself could hold it."""
    interpolated, direct = np.atleast_2d(np.asarray(interpolated, float)), np.atleast_2d(np.asarray(direct, float))
    if interpolated.shape != direct.shape or direct.shape[-1] != len(COLUMNS):
        raise PowerError(f"an energy check needs rows of {len(COLUMNS)} values, not {direct.shape}")
    if not np.all(np.isfinite(interpolated)) or not np.all(np.isfinite(direct)):
        raise PowerError("an energy check needs finite values")
    if np.any(direct[:, 2:] <= 0):
        raise PowerError("an energy check needs a positive capacitance and cycle energy")
    error = np.abs(interpolated - direct)
    cycle = np.sum(np.abs(direct[:, :2]), axis=1, keepdims=True)
    energy = error[:, :2] / np.maximum(ENERGY_SHARE * cycle, FLOOR_SHARE * direct[:, 4:5])
    capacitance = error[:, 2:4] / (CAPACITANCE_SHARE * direct[:, 2:4])
    return np.concatenate([energy, capacitance, np.zeros((len(direct), 1))], axis=1)


def row_of(found, rise_out, fall_out):
    """A row of COLUMNS from the Energy of each input edge, the energies by the output edge that
    each input edge causes, the capacitances by input edge."""
    return [found[rise_out].internal, found[fall_out].internal, found["rise"].capacitance,
            found["fall"].capacitance, abs(found["rise"].supply) + abs(found["fall"].supply)]


def arc_rows(cell):
    """The rows of a power check, those of the Liberty index: every state, then each default arc."""
    return cells.liberty_rows(cell)


def arc_value(cell, point, measured):
    """Rows of COLUMNS for every state and default arc at one point; a default arc takes the largest
    of each column over its pin's states."""
    rows = {}
    for state in cell.states():
        found = {input_edge: measured[(state.key, input_edge, point)] for input_edge in cells.INPUT_EDGES}
        rows[state.key] = row_of(found, cells.input_edge_for(state, "rise"), cells.input_edge_for(state, "fall"))
    for pin, keys in cells.pins_of(cell).items():
        rows[f"default.{pin}"] = list(np.max([rows[key] for key in keys], axis=0))
    return np.array([rows[row] for row in arc_rows(cell)])


def passive_value(measured, key, slew):
    found = {input_edge: measured[(key, input_edge, slew)] for input_edge in cells.INPUT_EDGES}
    return np.array([row_of(found, "rise", "fall")])


def interpolate(axis, values, point):
    """A table on one axis read by a straight line between its points."""
    axis = np.asarray(axis, float)
    if not axis[0] <= point <= axis[-1]:
        raise PowerError(f"{point:g} lies outside the index {axis[0]:g} to {axis[-1]:g}")
    low = int(np.clip(np.searchsorted(axis, point, side="right") - 1, 0, len(axis) - 2))
    share = (point - axis[low]) / (axis[low + 1] - axis[low])
    return (1 - share) * np.asarray(values[low]) + share * np.asarray(values[low + 1])


def refine_axis(axis, values, judge, limits, middle=refine.midpoint):
    """refine.refine on one axis: a generator that yields the points it needs and returns the
    Outcome, with the loads of the outcome empty."""
    axis = tuple(axis)
    outcome = refine.Outcome(axis, ())
    for number in range(limits.rounds + 1):
        centres = refine.centres(axis, middle)
        wanted = [point for point in axis + centres if point not in values]
        if wanted:
            yield wanted
        missed, worst = [], {"ratio": 0.0, "point": None, "index": None, "detail": None}
        for position, centre in enumerate(centres):
            ratio = np.asarray(judge(interpolate(axis, [values[point] for point in axis], centre), values[centre]))
            if float(np.max(ratio)) > worst["ratio"]:
                index = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
                worst = {"ratio": float(np.max(ratio)), "point": centre, "index": [int(item) for item in index],
                         "detail": None}
            if float(np.max(ratio)) > 1:
                missed.append(position)
        record = {"round": number, "slews": len(axis), "loads": 1, "centres": len(centres), "missed": len(missed),
                  "worst": worst}
        outcome.checks.append(record)
        outcome.slews = axis
        if not missed:
            outcome.met = True
            return outcome
        added = sorted(centres[position] for position in missed)
        record["added_slews"] = added
        if number == limits.rounds or len(axis) + len(added) > limits.points:
            outcome.reason = f"{len(missed)} centres still miss on the slew axis"
            return outcome
        axis = tuple(sorted(set(axis) | set(added)))


def deck_path(result):
    if result.folder:
        return f"{result.folder}/{result.deck.name}.sp"
    return f"{result.deck.name}.sp from the cache, key {result.key}"


@dataclass
class PowerStore:
    leakage: dict = field(default_factory=dict)
    arcs: dict = field(default_factory=dict)
    passive: dict = field(default_factory=dict)


def _leakage(cell_list, store, runner, ledger, progress):
    decks = [leakage_deck(cell) for cell in cell_list]
    for cell, result in zip(cell_list, cells._run(runner, ledger, "leakage", decks, progress, sum(
            2 ** len(cell.ports.inputs) for cell in cell_list))):
        store.leakage[cell.name] = read_leakage(result.tables["leakage.txt"], 2 ** len(cell.ports.inputs),
                                                kit.Corner.vdd, deck_path(result))


def final_leakage(cell, store, state, input_edge):
    levels = state.levels(1 if input_edge == "rise" else 0)
    return float(store.leakage[cell.name][vector_index(cell, levels)])


def run_arcs(wanted, store, surfaces, runner, ledger, progress, label, options=OPTIONS, longer=1):
    """Energy runs of arc states at points, wanted {(cell, key, input edge): [points]}, as a dict by
    (cell name, key, input edge, point)."""
    requests = []
    for (cell, key, input_edge), points in wanted.items():
        state = cell.state(key)
        runs = []
        for point in sorted(dict.fromkeys(points)):
            window, decay = arc_timing(state, point[0], surfaces[cell.name][key].nominal_at(*point), input_edge)
            if longer != 1:
                window = window.longer(longer)
                decay = held(window)
            runs.append((point, point[0], point[1], window, decay))
        requests.append((cell, state, input_edge, cells.output_edge(state, input_edge), runs))
    tag = "" if options == OPTIONS and longer == 1 else f"_{'tight' if options != OPTIONS else 'long'}"
    return _energies(requests, store, runner, ledger, progress, f"energy, {label}", options, tag)


def run_passive(wanted, store, runner, ledger, progress, label, options=OPTIONS):
    """Energy runs of passive side vectors at the slews of wanted {(cell, passive, input edge):
    [slews]}, each at the smallest load of the cell's kit index, as a dict by (cell name, key,
    input edge, slew)."""
    requests = []
    for (cell, passive, input_edge), slews in wanted.items():
        runs = [(slew, slew, cell.kit_loads[0], *passive_timing(slew)) for slew in sorted(dict.fromkeys(slews))]
        requests.append((cell, passive, input_edge, None, runs))
    return _energies(requests, store, runner, ledger, progress, f"passive, {label}", options)


def _energies(requests, store, runner, ledger, progress, group, options, tag=""):
    """Run (cell, state, input edge, output edge, [(place, slew, load, window, decay)]) requests, up
    to RUNS_PER_DECK runs a deck, and measure each run, settled over both edges of its place."""
    decks, owners = [], []
    for cell, state, input_edge, out_edge, runs in requests:
        for start in range(0, len(runs), RUNS_PER_DECK):
            part = runs[start:start + RUNS_PER_DECK]
            decks.append(energy_deck(cell, state, input_edge, [(slew, load, window) for _, slew, load, window, _ in part],
                                     options, label=tag))
            owners.append((cell, state, input_edge, out_edge, part))
    found, places = {}, {}
    for result, (cell, state, input_edge, out_edge, part) in zip(
            cells._run(runner, ledger, group, decks, progress, sum(len(part) for *_, part in owners)), owners):
        after = final_leakage(cell, store, state, input_edge)
        for number, (place, _, load, _, decay) in enumerate(part):
            key = (cell.name, state.key, input_edge, place)
            places[key] = f"{deck_path(result)} run {number}"
            found[key] = measure(result.tables[wave_table(number)], input_edge, out_edge, load * 1e-12,
                                 kit.Corner.vdd, after, decay, places[key], check=False)
    return _settled_pairs(found, places)


def _settled_pairs(found, places):
    """Each point's settle check over both of its edges, or over the one edge that a run holds."""
    pairs = {}
    for (cell, key, input_edge, point), item in found.items():
        pairs.setdefault((cell, key, point), {})[input_edge] = (item, places[(cell, key, input_edge, point)])
    for pair in pairs.values():
        settled({edge_name: item for edge_name, (item, _) in pair.items()},
                {edge_name: where for edge_name, (_, where) in pair.items()})
    return found


def characterise(cell_list, surfaces, runner, ledger, progress=None):
    """Leakage of every vector, then the energy and pin charge of every arc state on a power index
    refined from the kit's axes, and of every passive side vector on the slew index."""
    store = PowerStore()
    _leakage(cell_list, store, runner, ledger, progress)
    by_name = {cell.name: cell for cell in cell_list}

    # arc states
    values, refinements = {}, {}
    for cell in cell_list:
        values[cell.name] = {}
        refinements[cell.name] = refine.refine(cell.slews, cell.kit_loads, values[cell.name], refine.bilinear,
                                               floor_judge, ARC_LIMITS, _detail(arc_rows(cell)))
    counter = {"arcs": 0, "passive": 0}

    def fill_arcs(wanted):
        counter["arcs"] += 1
        request = {}
        for name, points in wanted.items():
            for state in by_name[name].states():
                for input_edge in cells.INPUT_EDGES:
                    request[(by_name[name], state.key, input_edge)] = list(points)
        store.arcs.update(run_arcs(request, store, surfaces, runner, ledger, progress, f"batch {counter['arcs']}"))
        for name, points in wanted.items():
            measured = {key[1:]: energy for key, energy in store.arcs.items() if key[0] == name}
            for point in points:
                values[name][point] = arc_value(by_name[name], point, measured)

    arcs = refine.drive(refinements, fill_arcs)

    # passive side vectors
    passive_values, passive_refinements, owners = {}, {}, {}
    for cell in cell_list:
        for passive in passive_vectors(cell):
            name = (cell.name, passive.key)
            owners[name] = (cell, passive)
            passive_values[name] = {}
            passive_refinements[name] = refine_axis(cell.slews, passive_values[name], floor_judge, PASSIVE_LIMITS)

    def fill_passive(wanted):
        counter["passive"] += 1
        request = {}
        for name, slews in wanted.items():
            for input_edge in cells.INPUT_EDGES:
                request[(*owners[name], input_edge)] = list(slews)
        store.passive.update(run_passive(request, store, runner, ledger, progress, f"batch {counter['passive']}"))
        for name, slews in wanted.items():
            measured = {key[1:]: energy for key, energy in store.passive.items() if key[0] == name[0]}
            for slew in slews:
                passive_values[name][slew] = passive_value(measured, name[1], slew)

    passive = refine.drive(passive_refinements, fill_passive)
    return store, arcs, passive


def _detail(rows):
    def detail(interpolated, direct, index):
        row, column = index
        return {"row": rows[row], "quantity": COLUMNS[column],
                "error": float(np.asarray(interpolated)[row, column] - np.asarray(direct)[row, column]),
                "value": float(np.asarray(direct)[row, column])}
    return detail


def arc_tables(cell, store, outcome):
    """Internal and supply energy of each output edge and pin capacitance of each input edge, for
    every state on the power index, in pJ and pF, and the default arcs' energies."""
    slews, loads = outcome.slews, outcome.loads
    tables = {}
    for state in cell.states():
        found = {}
        for out_edge in cells.OUTPUT_EDGES:
            input_edge = cells.input_edge_for(state, out_edge)
            energy = [[store.arcs[(cell.name, state.key, input_edge, (slew, load))] for load in loads] for slew in slews]
            found[f"energy_{out_edge}"] = np.array([[item.internal for item in row] for row in energy]) * 1e12
            found[f"supply_energy_{out_edge}"] = np.array([[item.supply for item in row] for row in energy]) * 1e12
            found[f"capacitance_{input_edge}"] = np.array([[item.capacitance for item in row] for row in energy]) * 1e12
        tables[state.key] = found
    defaults = {}
    for pin, keys in cells.pins_of(cell).items():
        defaults[pin] = {f"energy_{out_edge}": np.max([tables[key][f"energy_{out_edge}"] for key in keys], axis=0)
                         for out_edge in cells.OUTPUT_EDGES}
    return tables, defaults


def passive_tables(cell, store, outcomes):
    tables = {}
    for passive in passive_vectors(cell):
        outcome = outcomes[(cell.name, passive.key)]
        found = {"slew_index": np.array(outcome.slews)}
        for input_edge in cells.INPUT_EDGES:
            energy = [store.passive[(cell.name, passive.key, input_edge, slew)] for slew in outcome.slews]
            found[f"energy_{input_edge}"] = np.array([item.internal for item in energy]) * 1e12
            found[f"capacitance_{input_edge}"] = np.array([item.capacitance for item in energy]) * 1e12
        tables[passive.key] = found
    return tables


def pin_capacitance(cell, tables, passive, index):
    """capacitance, rise_capacitance and fall_capacitance of each pin whose every side vector was
    run, pF: the mean over its side vectors at the middle slew (arc states at the middle load of the
    kit's index, passive vectors at its smallest), and each _range the least and greatest over every
    run of the pin's edge."""
    slews, loads = index
    middle = cells.middle_point(cell)
    row, column = slews.index(middle[0]), loads.index(middle[1])
    found = {}
    for pin, keys in cells.pins_of(cell).items():
        vectors_of = [key for key in passive if key.split(".")[0] == pin]
        entry = {}
        for input_edge in cells.INPUT_EDGES:
            name = f"capacitance_{input_edge}"
            at_middle = [tables[key][name][row, column] for key in keys]
            every = [tables[key][name].ravel() for key in keys]
            for key in vectors_of:
                table = passive[key]
                at_middle.append(float(np.interp(middle[0], table["slew_index"], table[name])))
                every.append(table[name])
            every = np.concatenate(every)
            entry[f"{input_edge}_capacitance"] = float(np.mean(at_middle))
            entry[f"{input_edge}_capacitance_range"] = [float(np.min(every)), float(np.max(every))]
        entry["capacitance"] = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2
        found[pin] = entry
    return found


def leakage_record(cell, store):
    values = store.leakage[cell.name] * 1e12
    states = [{"when": vector_when(levels), "value": float(value)} for levels, value in zip(vectors(cell), values)]
    return {"leakage_power": states, "cell_leakage_power": float(np.mean(values))}





def noise_points(cell):
    """The points of the noise and window checks: the smallest and the middle point of the kit's
    index, and its fastest slew at its largest load, where the internal energy is the smallest share
    of the supply energy."""
    return [cells.smallest_point(cell), cells.middle_point(cell), (cells.SLEW_INDEX[0], cell.kit_loads[-1])]


def _cycle(store, cell, key, point):
    return sum(abs(store.arcs[(cell, key, input_edge, point)].supply) for input_edge in cells.INPUT_EDGES)


def compare_noise(store, tight, cell, key, points):
    """The energy and pin charge of the step's runs against the same runs at TIGHTER tolerances: the
    noise of an internal energy as a share of the cycle's supply energy, and of a capacitance as a
    share of itself."""
    rows = []
    for point in points:
        for input_edge in cells.INPUT_EDGES:
            step, fine = store.arcs[(cell, key, input_edge, point)], tight[(cell, key, input_edge, point)]
            rows.append({"slew_ns": point[0], "load_pf": point[1], "input_edge": input_edge,
                         "internal_fj": step.internal * 1e15, "tight_fj": fine.internal * 1e15,
                         "noise": abs(step.internal - fine.internal) / _cycle(store, cell, key, point),
                         "capacitance": abs(step.capacitance - fine.capacitance) / fine.capacitance})
    worst = max(rows, key=lambda row: row["noise"])
    return {"state": key, "rows": rows, "worst": worst, "floor_share": FLOOR_SHARE,
            "met": all(row["noise"] <= FLOOR_SHARE and row["capacitance"] <= WINDOW_CAPACITANCE for row in rows)}


def compare_window(store, longer, cell, key, points):
    """The energy window rule against a window three times as long: internal energy within
    WINDOW_SHARE of its allowance, pin capacitance within WINDOW_CAPACITANCE."""
    rows = []
    for point in points:
        cycle = _cycle(store, cell, key, point)
        for input_edge in cells.INPUT_EDGES:
            step, long = store.arcs[(cell, key, input_edge, point)], longer[(cell, key, input_edge, point)]
            internal = sum(abs(longer[(cell, key, side, point)].internal) for side in cells.INPUT_EDGES)
            allowance = WINDOW_SHARE * max(ENERGY_SHARE * internal, FLOOR_SHARE * cycle)
            rows.append({"slew_ns": point[0], "load_pf": point[1], "input_edge": input_edge,
                         "internal_fj": step.internal * 1e15, "longer_fj": long.internal * 1e15,
                         "ratio": abs(step.internal - long.internal) / allowance,
                         "capacitance": abs(step.capacitance - long.capacitance) / long.capacitance})
    worst = max(rows, key=lambda row: row["ratio"])
    return {"state": key, "rows": rows, "worst": worst, "share": WINDOW_SHARE,
            "capacitance_bound": WINDOW_CAPACITANCE,
            "met": all(row["ratio"] <= 1 and row["capacitance"] <= WINDOW_CAPACITANCE for row in rows)}


def _device_line(cell, transistor, drain, gate, source, bulk):
    for line in netlists.subcircuit(cell.text, cell.name):
        words = line.split()
        if words[0] == transistor.name:
            return " ".join([words[0], drain, gate, source, bulk] + words[5:])
    raise PowerError(f"{cell.name}: no instance line of {transistor.name}")


def _one_of(cell, device):
    found = [transistor for transistor in cell.transistors if transistor.device == device]
    if len(found) != 1:
        raise PowerError(f"{cell.name} has {len(found)} {device} transistors, and the hand checks need one")
    return found[0]


def hand_decks(cell):
    """Single-device runs of the NMOS off at VGS = 0 and VDS = VDD and of the PMOS gate at
    VGS = -VDD with VDS = 0, and an AC run of the input at mid-rail with the output driven in
    antiphase, which a full swing of an inverter's output follows."""
    vdd = spice.number(kit.Corner.vdd)
    middle = spice.number(kit.Corner.vdd / 2)
    head = [f".lib {kit.mos_lib()} {kit.Corner.section}", f".temp {spice.number(kit.Corner.temp)}",
            f".option {OPTIONS}"]
    nmos, pmos = _one_of(cell, "sg13_lv_nmos"), _one_of(cell, "sg13_lv_pmos")
    devices = "\n".join([f"* {cell.name} {nmos.name} off and {pmos.name} gate, single devices", *head,
                         f"vdrain drain 0 dc {vdd}", f"vsource source 0 dc {vdd}", "vgate gate 0 dc 0",
                         _device_line(cell, nmos, "drain", "0", "0", "0"),
                         _device_line(cell, pmos, "source", "gate", "source", "source"),
                         ".control", "op", "let off_current = -i(vdrain)", "let gate_current = -i(vsource)",
                         "print off_current gate_current", ".endc", ".end"]) + "\n"
    pin = cell.ports.inputs[0]
    ac = "\n".join([f"* {cell.name} {pin} AC at mid-rail, output in antiphase", *head,
                    f".include {cells.included(cell)}", f"vcell cell_vdd 0 dc {vdd}", "vss vss 0 dc 0",
                    f"vin in 0 dc {middle} ac 1", f"vout y_0 0 dc {middle} ac 1 180",
                    f"x0 {nets(cell, {}, 'y_0', 'cell_vdd', pin, 'in')} {cell.name}",
                    ".control", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                    f"let pin_capacitance = -imag(i(vin)) / (2 * pi * {AC_FREQUENCY:g})", "print pin_capacitance",
                    ".endc", ".end"]) + "\n"
    return [spice.Deck(f"hand_{cell.name}_devices", devices, values=("off_current", "gate_current")),
            spice.Deck(f"hand_{cell.name}_ac", ac, values=("pin_capacitance",))]


def compare_hand(cell, store, devices, ac, pins):
    """The hand checks of an inverter: its leakage with the input low against the NMOS off
    current and the PMOS gate current of single devices, the supply energy of its rising output at
    the largest load and fastest slew against C·VDD² of the load, and its pin capacitance from
    charge over swing against the AC run."""
    vdd = kit.Corner.vdd
    pin = cell.ports.inputs[0]
    low = float(store.leakage[cell.name][vector_index(cell, {pin: 0})]) / vdd
    devices_sum = devices["off_current"] + devices["gate_current"]
    leakage = {"cell_pa": low * 1e12, "nmos_off_pa": devices["off_current"] * 1e12,
               "pmos_gate_pa": devices["gate_current"] * 1e12, "error": abs(low - devices_sum) / devices_sum,
               "nmos_alone_ratio": low / devices["off_current"], "bound": LEAKAGE_CHECK}
    leakage["met"] = leakage["error"] <= LEAKAGE_CHECK
    state = cell.states()[0]
    point = (cells.SLEW_INDEX[0], cell.kit_loads[-1])
    rise = store.arcs[(cell.name, state.key, cells.input_edge_for(state, "rise"), point)]
    charge = point[1] * 1e-12 * vdd ** 2
    supply = {"slew_ns": point[0], "load_pf": point[1], "supply_fj": rise.supply * 1e15, "cv2_fj": charge * 1e15,
              "excess": rise.supply / charge - 1, "bound": SUPPLY_EXCESS}
    supply["met"] = 0 < supply["excess"] <= SUPPLY_EXCESS
    entry = pins[pin]
    swing = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2 * 1e-12
    capacitance = {"pin": pin, "charge_ff": swing * 1e15, "ac_ff": ac["pin_capacitance"] * 1e15,
                   "error": abs(swing - ac["pin_capacitance"]) / ac["pin_capacitance"], "bound": AC_CHECK}
    capacitance["met"] = capacitance["error"] <= AC_CHECK
    return {"leakage": leakage, "supply_energy": supply, "pin_capacitance": capacitance,
            "met": leakage["met"] and supply["met"] and capacitance["met"]}


def second_simulations(cell, store, surfaces, runner, ledger, progress, pins):
    state = cell.states()[0]
    points = noise_points(cell)
    request = {(cell, state.key, input_edge): points for input_edge in cells.INPUT_EDGES}
    tight = run_arcs(request, store, surfaces, runner, ledger, progress, f"tighter, {cell.name}", TIGHTER)
    longer = run_arcs(request, store, surfaces, runner, ledger, progress, f"longer, {cell.name}",
                      longer=cells.LONGER)
    record = {"noise": compare_noise(store, tight, cell.name, state.key, points),
              "window": compare_window(store, longer, cell.name, state.key, points), "hand": None}
    if cell.name == HAND_CELL:
        devices, ac = cells._run(runner, ledger, f"hand checks, {cell.name}", hand_decks(cell), progress)
        record["hand"] = compare_hand(cell, store, devices.values, ac.values, pins)
    record["met"] = (record["noise"]["met"] and record["window"]["met"]
                     and (record["hand"] is None or record["hand"]["met"]))
    return record


def build(cell_list, surfaces, runner, ledger, progress=None):
    """The power part of the cell step for cells whose delay and sigma tables met their bounds: the
    npz arrays and the record of each."""
    store, arcs, passive = characterise(cell_list, surfaces, runner, ledger, progress)
    arrays, records = {}, {}
    for cell in cell_list:
        arrays[cell.name], pins = arrays_of(cell, store, arcs, passive)
        checks = second_simulations(cell, store, surfaces, runner, ledger, progress, pins)
        records[cell.name] = dict(record_of(cell, store, arcs, passive, checks), pins=pins)
    return arrays, records


def record_of(cell, store, arcs, passive, second):
    outcome = arcs[cell.name]
    kinds = [outcome] + [passive[(cell.name, item.key)] for item in passive_vectors(cell)]
    reasons = ([f"power index: {outcome.reason}"] if not outcome.met else []) + [
        f"passive {item.key}: {passive[(cell.name, item.key)].reason}" for item in passive_vectors(cell)
        if not passive[(cell.name, item.key)].met]
    found = {"index": {"slews": list(outcome.slews), "loads": list(outcome.loads)}, "checks": cells._checks(outcome),
             "passive": {item.key: {"when": item.when, "slews": list(passive[(cell.name, item.key)].slews),
                                    "checks": cells._checks(passive[(cell.name, item.key)])}
                         for item in passive_vectors(cell)},
             "met": all(kind.met for kind in kinds), "missed": "; ".join(reasons),
             "units": {"energy": "pJ", "capacitance": "pF", "leakage": "pW"},
             "energy_share": ENERGY_SHARE, "capacitance_share": CAPACITANCE_SHARE, "floor_share": FLOOR_SHARE,
             "options": OPTIONS, "second_simulations": second}
    found.update(leakage_record(cell, store))
    return found


def arrays_of(cell, store, arcs, passive):
    """The power tables of one cell as npz arrays, and each pin's capacitance."""
    outcome = arcs[cell.name]
    tables, defaults = arc_tables(cell, store, outcome)
    passive_found = passive_tables(cell, store, passive)
    arrays = {"power_slew_index": np.array(outcome.slews), "power_load_index": np.array(outcome.loads),
              "leakage_pw": store.leakage[cell.name] * 1e12}
    for key, found in tables.items():
        for name, table in found.items():
            arrays[f"{key}/{name}"] = table
    for pin, found in defaults.items():
        for name, table in found.items():
            arrays[f"default.{pin}/{name}"] = table
    for key, found in passive_found.items():
        for name, table in found.items():
            arrays[f"passive.{key}/{name}"] = table
    for pin in {item.pin for item in passive_vectors(cell)} & set(cells.pins_of(cell)):
        keys = [item.key for item in passive_vectors(cell) if item.pin == pin]
        for input_edge in cells.INPUT_EDGES:
            arrays[f"passive_default.{pin}/energy_{input_edge}"] = _largest_passive(passive_found, keys, input_edge)
            arrays[f"passive_default.{pin}/slew_index"] = _passive_axis(passive_found, keys)
    pins = pin_capacitance(cell, tables, passive_found, (list(outcome.slews), list(outcome.loads)))
    return arrays, pins


def _passive_axis(found, keys):
    return np.array(sorted(set().union(*(set(float(value) for value in found[key]["slew_index"]) for key in keys))))


def _largest_passive(found, keys, input_edge):
    """The largest passive energy over side vectors whose slew indexes were refined apart, read on
    the union of their axes by straight lines."""
    axis = _passive_axis(found, keys)
    return np.max([np.interp(axis, found[key]["slew_index"], found[key][f"energy_{input_edge}"]) for key in keys],
                  axis=0)


def report_lines(summary):
    lines = ["", "## Pin capacitance, leakage and internal power", "",
             "Each energy run holds one copy of the cell on a supply of its own, with its side inputs tied to "
             "separate rails, and starts from its DC operating point. Its window holds on after the later of "
             f"the input's end and the output's 50 % point for {SETTLE} output transitions or "
             f"{HOLD * 1e9:g} ns, whichever is longer, at the options {OPTIONS}. The run must have settled: "
             "the supply current at its end, over and above the leakage of the final vector, may add no more "
             f"than {SETTLED_SUPPLY:.0%} of the allowance of the edge's internal energy in as long again as the "
             f"window after the input's 50 % point, and the input current no more than {SETTLED_INPUT:.1%} of "
             "the pin charge. "
             "The internal energy of an edge is the supply energy less leakage over the window (the first "
             "vector's until the input's 50 % point, the final vector's after it) and less C·VDD² of the load on "
             "the edge that charges it. The pin capacitance of an edge is the input's charge over the swing. "
             "Leakage is the supply power of each input vector at its DC operating point.", "",
             "Arc states are run on a power index that starts from the kit's index and is refined as the Liberty "
             "index is. At the centre of every interval pair, bilinear interpolation must meet a direct run "
             f"within {ENERGY_SHARE:.0%} of the arc's internal energy over a cycle (the magnitudes of the rise "
             f"and the fall edge added) or {FLOOR_SHARE:g} of the cycle's supply energy, whichever is larger, "
             f"and within {CAPACITANCE_SHARE:.0%} of the pin capacitance, for every state and default arc. A pin "
             "edge that switches no output under a side vector is run on the slew index at the smallest load of "
             "the kit's index and refined on that axis alone.", "",
             "| Cell | Power index | Checks | Worst centre over allowance | Passive side vectors | "
             "Worst passive centre | cell_leakage_power (pW) | Met |", "|---|---|---|---|---|---|---|---|"]
    built = [(name, cell["power"]) for name, cell in summary["cells"].items() if cell.get("power")]
    if not built:
        lines.append("| none | no power runs in this build | | | | | | |")
    for name, found in built:
        passive = found["passive"]
        worst = max((item["checks"][-1]["worst"]["ratio"] for item in passive.values()), default=None)
        lines.append(f"| {name} | {len(found['index']['slews'])} × {len(found['index']['loads'])} | "
                     f"{len(found['checks'])} | {found['checks'][-1]['worst']['ratio']:.2f} | {len(passive)} | "
                     f"{'none' if worst is None else f'{worst:.2f}'} | {found['cell_leakage_power']:.4g} | "
                     f"{'yes' if found['met'] else 'no: ' + found['missed']} |")
    lines += ["", "Pin capacitances are in fF. Each value is the mean over the pin's side vectors at the middle "
                  "slew, arc states at the middle load of the kit's index and passive vectors at its smallest, "
                  "and each range the least and greatest over every run of that edge. capacitance is the mean of "
                  "the rising and the falling value.", "",
              "| Cell | Pin | capacitance | rise_capacitance | rise range | fall_capacitance | fall range |",
              "|---|---|---|---|---|---|---|"]
    for name, found in built:
        for pin, entry in found["pins"].items():
            rise, fall = entry["rise_capacitance_range"], entry["fall_capacitance_range"]
            lines.append(f"| {name} | {pin} | {entry['capacitance'] * 1e3:.4g} | {entry['rise_capacitance'] * 1e3:.4g} | "
                         f"{rise[0] * 1e3:.4g} to {rise[1] * 1e3:.4g} | {entry['fall_capacitance'] * 1e3:.4g} | "
                         f"{fall[0] * 1e3:.4g} to {fall[1] * 1e3:.4g} |")
    lines += ["", "cell_leakage_power is the mean of the leakage of all input vectors, each vector taken as "
                  "equally likely.", "", "| Cell | when | leakage_power (pW) |", "|---|---|---|"]
    for name, found in built:
        for item in found["leakage_power"]:
            lines.append(f"| {name} | {item['when']} | {item['value']:.4g} |")
    lines += ["", "The noise check runs the first state at the smallest and middle point of the kit's index and at "
                  "its fastest slew and largest load again at tolerances ten times tighter "
                  f"({TIGHTER}). The noise of an internal energy, as a share of the cycle's supply energy, must "
                  f"stay within the floor of {FLOOR_SHARE:g}. The window check runs the same points with a lead "
                  f"and a time after the input {cells.LONGER} times as long, within {WINDOW_SHARE:.0%} of the "
                  f"allowance of the internal energy and {WINDOW_CAPACITANCE:.1%} of the pin capacitance.", "",
              "| Cell | State | Worst noise share | At (ns, pF, input) | Worst window ratio | At (ns, pF, input) | "
              "Met |", "|---|---|---|---|---|---|---|"]
    for name, found in built:
        second = found["second_simulations"]
        noise, window = second["noise"]["worst"], second["window"]["worst"]
        lines.append(f"| {name} | {second['noise']['state']} | {noise['noise']:.2g} | {noise['slew_ns']:g}, "
                     f"{noise['load_pf']:g}, {noise['input_edge']} | {window['ratio']:.2f} | {window['slew_ns']:g}, "
                     f"{window['load_pf']:g}, {window['input_edge']} | "
                     f"{'yes' if second['noise']['met'] and second['window']['met'] else 'no'} |")
    for name, found in built:
        hand = found["second_simulations"]["hand"]
        if not hand:
            continue
        leakage, supply, pin = hand["leakage"], hand["supply_energy"], hand["pin_capacitance"]
        lines += ["", f"The hand checks of {name} give the following.", "",
                  "| Check | Step | Second simulation | Difference | Bound | Met |", "|---|---|---|---|---|---|",
                  f"| leakage current with the input low (pA) | {leakage['cell_pa']:.4g} | NMOS off "
                  f"{leakage['nmos_off_pa']:.4g} and PMOS gate {leakage['pmos_gate_pa']:.4g} | {leakage['error']:.2%} | "
                  f"{leakage['bound']:.0%} | {'yes' if leakage['met'] else 'no'} |",
                  f"| supply energy of the rising output at {supply['slew_ns']:g} ns and {supply['load_pf']:g} pF "
                  f"(fJ) | {supply['supply_fj']:.5g} | C·VDD² {supply['cv2_fj']:.5g} | {supply['excess']:+.2%} | "
                  f"0 to {supply['bound']:.0%} | {'yes' if supply['met'] else 'no'} |",
                  f"| pin capacitance of {pin['pin']} (fF) | {pin['charge_ff']:.4g} | AC at mid-rail "
                  f"{pin['ac_ff']:.4g} | {pin['error']:.2%} | {pin['bound']:.0%} | {'yes' if pin['met'] else 'no'} |",
                  "", f"The NMOS off current alone is {1 / leakage['nmos_alone_ratio']:.1%} of the cell's leakage "
                      "with the input low; the PMOS gate current, which flows from the supply into the input's "
                      "driver, makes up the rest."]
    return lines

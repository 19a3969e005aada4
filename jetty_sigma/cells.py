import json
import math
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import edge, kit, logic, mismatch, netlists, report, spice

SLEW_INDEX = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SHORT = {"cell_rise": "cr", "cell_fall": "cf", "rise_transition": "rt", "fall_transition": "ft"}
DELAYS = ("cell_rise", "cell_fall")
PARAMETERS = mismatch.PARAMETERS

DELAY_SHARE = 0.5
SLEW_LOWER = edge.LOWER
SLEW_UPPER = edge.UPPER

# A quarter of the architecture's steps (5 mV, 1 %, 1 % of W, 2 nm): with those, one-sided
# differences read the transition sigma 2 % below central ones, twice the allowance.
GATE_STEP = 1.25e-3
FACTUO_STEP = 0.0025
WIDTH_SHARE = 0.0025
LENGTH_STEP = 0.5e-9

# window and step rule, all counts: each input edge is followed by SETTLE times the delay plus
# output slew that the probe found, and the maximum step is the faster output 20-80 % time
# over STEPS_PER_EDGE. The input edge needs no such bound, since its corners are breakpoints.
SETTLE = 4
STEPS_PER_EDGE = 25
LEAD_STEPS = 10

# The probe runs up to PROBE_POINTS points of one state in one netlist before any window is
# known, so its half period is the input edge plus the load charged through PROBE_DRIVE (weaker
# than any cell of the library) plus PROBE_FLOOR.
PROBE_DRIVE = 40e3
PROBE_FLOOR = 0.5e-9
PROBE_STEPS = 2000
PROBE_POINTS = 40

# Both bounds miss only where both parts are exceeded. The sigma floor is the 3 % allowance of
# interpolation taken of the lvf rows' floor of 0.5 ps, as the share is taken of their 10 %.
DELAY_BOUND = (0.05, 2e-12)
SIGMA_BOUND = (0.03, 0.15e-12)
ROUNDS = 1

SECOND_BOUND = 0.01
FINE_STEP = 1e-12

TEMPLATE_LINE = re.compile(r"^\s*lu_table_template\s*\(\s*(\w+)\s*\)\s*\{", re.MULTILINE)
CELL_LINE = re.compile(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", re.MULTILINE)
INDEX_LINE = re.compile(r"index_(\d)\s*\(\s*\"([^\"]*)\"\s*\)\s*;")
CELL_RISE_LINE = re.compile(r"cell_rise\s*\(\s*(\w+)\s*\)\s*\{")
MAX_CAPACITANCE_LINE = re.compile(r"max_capacitance\s*:\s*([\d.eE+-]+)\s*;")


class CellError(RuntimeError):
    pass


def chosen_shape():
    return edge.CHOSEN


def edge_name():
    return "ramp" if chosen_shape() == edge.RAMP else "driver"


def _block(text, start):
    """The text of a brace block that opens at or after start, braces balanced."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening:position + 1]
    raise CellError("a Liberty group has no closing brace")


def _numbers(words, where):
    try:
        values = tuple(float(word) for word in words.split(","))
    except ValueError:
        raise CellError(f"{where}: the index '{words}' is not a list of numbers") from None
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])) or values[0] <= 0:
        raise CellError(f"{where}: the index '{words}' does not rise from a positive value")
    return values


def load_index(cell, text=None):
    """The cell's load index from the kit Liberty: index_2 of its first cell_rise group, else of
    that group's template. Only index values are read, never a table value."""
    path = kit.stdcell_liberty()
    text = path.read_text() if text is None else text
    cells = {match.group(1): match.start() for match in CELL_LINE.finditer(text)}
    if cell not in cells:
        raise CellError(f"{cell} is not a cell of the kit library {path}")
    body = _block(text, cells[cell])
    found = CELL_RISE_LINE.search(body)
    if not found:
        raise CellError(f"{cell} has no cell_rise table in the kit library")
    group = _block(body, found.start())
    indices = {match.group(1): match.group(2) for match in INDEX_LINE.finditer(group)}
    if "2" not in indices:
        templates = {match.group(1): match.start() for match in TEMPLATE_LINE.finditer(text)}
        if found.group(1) not in templates:
            raise CellError(f"{cell}: the template {found.group(1)} is not defined in the kit library")
        indices = {match.group(1): match.group(2) for match in
                    INDEX_LINE.finditer(_block(text, templates[found.group(1)]))}
        if "2" not in indices:
            raise CellError(f"{cell}: the template {found.group(1)} has no index_2")
    loads = _numbers(indices["2"], f"{cell} load index")
    limit = MAX_CAPACITANCE_LINE.search(body)
    if limit and abs(float(limit.group(1)) - loads[-1]) > 1e-9:
        raise CellError(f"{cell}: the load index ends at {loads[-1]} pF, not at max_capacitance "
                        f"{limit.group(1)} pF")
    return loads


@dataclass(eq=False)
class Cell:
    name: str
    netlist: Path
    text: str
    ports: logic.Ports
    transistors: list
    function: logic.Function = None
    loads: tuple = ()
    first_loads: tuple = ()
    slews: tuple = SLEW_INDEX
    chosen: tuple = None

    def states(self):
        """The arc states this run characterises: all of them unless some were chosen."""
        found = self.function.states()
        if self.chosen is None:
            return found
        keys = {state.key for state in found}
        unknown = [key for key in self.chosen if key not in keys]
        if unknown:
            raise CellError(f"{self.name} has no arc state {', '.join(unknown)}; its states are "
                            f"{', '.join(sorted(keys))}")
        return [state for state in found if state.key in self.chosen]

    def state(self, key):
        for state in self.function.states():
            if state.key == key:
                return state
        raise CellError(f"{self.name} has no arc state {key}")


def prepare(name, build_root):
    if name not in cell_names():
        raise CellError(f"{name} is not a cell of the kit netlist {kit.stdcell_spice()}")
    path = netlists.copy(name, build_root)
    text = path.read_text()
    return Cell(name, path, text, logic.ports(name, text), netlists.transistors(name, text))


def cell_names(text=None):
    text = kit.stdcell_spice().read_text() if text is None else text
    return {line.split()[1] for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def _nets(cell, state, copy, pin_net="in"):
    levels = state.levels(0)
    nets = []
    for port in cell.ports.order:
        if port == cell.ports.output:
            nets.append(f"y_{copy}")
        elif port == state.pin:
            nets.append(pin_net)
        elif port == cell.ports.power:
            nets.append("vdd")
        elif port == cell.ports.ground:
            nets.append("vss")
        elif port in levels:
            nets.append("vdd" if levels[port] else "vss")
        else:
            raise CellError(f"{cell.name}: port {port} is neither supply, input nor output")
    return " ".join(nets)


def run_path(netlist):
    """The netlist copy as a run folder of the same build root sees it. A relative path keeps the
    deck text, and so the runner's key, the same in a copy of the project in another folder."""
    netlist = Path(netlist).resolve()
    return os.path.relpath(netlist, netlist.parent.parent / "runs" / "worker-0")


def _instance_path(copy, transistor):
    return f"@n.x{copy}.{transistor.name.lower()}.n{transistor.device}"


@dataclass(frozen=True)
class Timing:
    """Window of one point: first edge, half periods, maximum step and the length of one input
    edge, in seconds."""
    start: float
    first: float
    second: float
    maximum: float
    length: float = 0.0

    @property
    def stop(self):
        return edge.stop_time(self.start + self.first + self.length, self.start + self.first + self.second,
                              self.maximum)


def output_edges(state):
    """Output edge after the rising and after the falling input edge."""
    return ("rise", "fall") if state.sense == "positive_unate" else ("fall", "rise")


def timing(state, slew_ns, probe, shape=None):
    """The window rule, from the probe's delays and slews at this point (seconds)."""
    shape = chosen_shape() if shape is None else shape
    slew = slew_ns * 1e-9
    first, second = output_edges(state)
    delay = {"rise": probe["cell_rise"], "fall": probe["cell_fall"]}
    slews = {"rise": probe["rise_transition"], "fall": probe["fall_transition"]}
    if any(not value > 0 for value in list(delay.values()) + list(slews.values())):
        raise CellError(f"the probe gave a delay or slew that is not positive: {probe}")
    maximum = min(slews["rise"], slews["fall"]) / STEPS_PER_EDGE
    length = edge.duration(shape, slew)
    return Timing(LEAD_STEPS * maximum, length + SETTLE * (delay[first] + slews[first]),
                  length + SETTLE * (delay[second] + slews[second]), maximum, length)


def _pulse(shape, slew, window, vdd):
    rising = edge.pwl(shape, slew, window.start, True, 0.0, vdd)
    falling = edge.pwl(shape, slew, window.start + window.first, False, 0.0, vdd)
    return [(0.0, 0.0)] + rising + falling


def _measures(copy, state, window, vdd, output="y"):
    first, second = output_edges(state)
    starts = {first: (window.start, "rise"), second: (window.start + window.first, "fall")}
    lines = []
    mid, low, high = DELAY_SHARE * vdd, SLEW_LOWER * vdd, SLEW_UPPER * vdd
    for out_edge in ("rise", "fall"):
        start, in_edge = starts[out_edge]
        node = f"v({output}_{copy})"
        lines.append(f"meas tran {SHORT['cell_' + out_edge]}_{copy} trig v(in) val={spice.number(mid)} "
                     f"td={start:.6e} {in_edge}=1 targ {node} val={spice.number(mid)} td={start:.6e} {out_edge}=1")
        if out_edge == "rise":
            lines.append(f"meas tran rt_{copy} trig {node} val={spice.number(low)} td={start:.6e} rise=1 "
                         f"targ {node} val={spice.number(high)} td={start:.6e} rise=1")
        else:
            lines.append(f"meas tran ft_{copy} trig {node} val={spice.number(high)} td={start:.6e} fall=1 "
                         f"targ {node} val={spice.number(low)} td={start:.6e} fall=1")
    return lines


def measure_names(copy):
    return [f"{SHORT[quantity]}_{copy}" for quantity in QUANTITIES]


def _variant(cell, index, shift):
    """The cell's subcircuit with a DC source in series with the gate of one transistor."""
    lines = netlists.subcircuit(cell.text, cell.name)
    target = cell.transistors[index]
    out = [f".subckt {cell.name}__gate_{index} " + " ".join(cell.ports.order)]
    for line in lines[1:]:
        words = line.split()
        if words[0] == target.name:
            gate = words[2]
            words[2] = "gate_shift"
            out += [" ".join(words), f"vgate_shift gate_shift {gate} dc {shift:.6g}"]
        else:
            out.append(line)
    return out + [".ends"]


def copies(cell, mode):
    """(copy, transistor index, parameter) of one sensitivity netlist; the nominal copy first."""
    found = [("nom", None, None)]
    if mode == "single":
        return found
    for index in range(len(cell.transistors)):
        found.append((f"g{index}", index, "delvto"))
    for parameter, letter in (("factuo", "f"), ("w", "w"), ("l", "l")):
        for index in range(len(cell.transistors)):
            found.append((f"{letter}{index}", index, parameter))
    return found


def sensitivity_deck(cell, state, slew_ns, load_pf, window, mode="one_sided", shape=None):
    """One netlist for one state, slew and load. mode is one_sided, central (every step taken
    the other way), delvto (threshold moved by alter of delvto, not by a gate source) or single
    (the nominal copy alone)."""
    shape = chosen_shape() if shape is None else shape
    vdd = kit.Corner.vdd
    sign = -1.0 if mode == "central" else 1.0
    variants, lines, alters, names = [], [], [], []
    for copy, index, parameter in copies(cell, mode):
        subcircuit = cell.name
        if parameter == "delvto" and mode != "delvto":
            variants += _variant(cell, index, sign * GATE_STEP)
            subcircuit = f"{cell.name}__gate_{index}"
        lines += [f"x{copy} {_nets(cell, state, copy)} {subcircuit}", f"c{copy} y_{copy} 0 {load_pf * 1e-12:.6e}"]
        if parameter is not None and (parameter != "delvto" or mode == "delvto"):
            path = _instance_path(copy, cell.transistors[index])
            base = {"delvto": "0", "factuo": f"{sign * FACTUO_STEP:g}", "w": f"{sign * WIDTH_SHARE:g}",
                    "l": f"{sign * LENGTH_STEP:g}"}[parameter]
            alters.append(f"let base_{copy} = {path}[{parameter}]")
            if parameter == "w":
                alters.append(f"alter {path}[w] = base_{copy} * {1 + sign * WIDTH_SHARE:g}")
            elif parameter == "delvto":
                step = sign * GATE_STEP * _delvto_sign(cell.transistors[index].device)
                alters.append(f"alter {path}[delvto] = base_{copy} + {step:g}")
            else:
                alters.append(f"alter {path}[{parameter}] = base_{copy} + {base}")
        names.append(f"v(y_{copy})")
    fields = {
        "cell": cell.name, "state": state.key, "slew": spice.number(slew_ns), "load": spice.number(load_pf),
        "count": len(copies(cell, mode)), "library": str(kit.mos_lib()), "section": kit.Corner.section,
        "netlist": run_path(cell.netlist), "temp": spice.number(kit.Corner.temp),
        "vdd": spice.number(vdd), "pwl": edge.pwl_text(_pulse(shape, slew_ns * 1e-9, window, vdd)),
        "variants": "\n".join(variants) if variants else "* none",
        "copies": "\n".join(lines), "alters": "\n".join(alters),
        "step": f"{window.maximum:.3e}", "stop": f"{window.stop:.6e}", "maximum": f"{window.maximum:.3e}",
        "vectors": " ".join(["v(in)"] + names),
    }
    name = f"cell_{cell.name}_{_tag(state.key)}_s{spice.number(slew_ns)}_c{spice.number(load_pf)}_{mode}"
    return spice.Deck(name, spice.template("cell_sensitivity.sp").substitute(fields), tables=(WAVES,))


def _delvto_sign(device):
    """Sign of the delvto step that raises the threshold magnitude as a positive gate source
    does for a PMOS and a negative one for an NMOS: the gate-source copies move the PMOS
    threshold up and the NMOS threshold down, and the alter copies must match them."""
    return 1.0 if device == "sg13_lv_pmos" else -1.0


def _tag(key):
    return re.sub(r"[^A-Za-z0-9]+", "_", key).strip("_")


def probe_deck(cell, state, points, shape=None):
    """Nominal single copies of one state at many points, each with its own input and load."""
    shape = chosen_shape() if shape is None else shape
    vdd = kit.Corner.vdd
    longest = max(edge.duration(shape, slew * 1e-9) + PROBE_DRIVE * load * 1e-12 + PROBE_FLOOR
                  for slew, load in points)
    maximum = 2 * longest / PROBE_STEPS
    edges = max(edge.duration(shape, slew * 1e-9) for slew, _ in points)
    window = Timing(LEAD_STEPS * maximum, longest, longest, maximum, edges)
    lines, measures, names = [], [], []
    for number, (slew, load) in enumerate(points):
        copy = f"p{number}"
        pulse = _pulse(shape, slew * 1e-9, window, vdd)
        lines += [f"vin_{copy} in_{copy} 0 pwl({edge.pwl_text(pulse)})",
                  f"x{copy} {_nets(cell, state, copy, f'in_{copy}')} {cell.name}",
                  f"c{copy} y_{copy} 0 {load * 1e-12:.6e}"]
        measures += [line.replace("v(in)", f"v(in_{copy})") for line in _measures(copy, state, window, vdd)]
        names += measure_names(copy)
    fields = {"cell": cell.name, "state": state.key, "count": len(points), "library": str(kit.mos_lib()),
              "section": kit.Corner.section, "netlist": run_path(cell.netlist),
              "temp": spice.number(kit.Corner.temp), "vdd": spice.number(vdd), "copies": "\n".join(lines),
              "step": f"{maximum:.3e}", "stop": f"{window.stop:.6e}", "maximum": f"{maximum:.3e}",
              "measures": "\n".join(measures)}
    first = points[0]
    return spice.Deck(f"probe_{cell.name}_{_tag(state.key)}_s{spice.number(first[0])}_c{spice.number(first[1])}_"
                      f"{len(points)}",
                      spice.template("cell_probe.sp").substitute(fields), values=tuple(names))


WAVES = "waves.txt"


def _crossing(times, values, level, start, rising, where):
    """First time after start at which a waveform passes a level in one sense. The time is
    found on a cubic through the two points on each side, because a straight line between two
    points moves the crossing by a share of the step that changes as a copy's waveform shifts,
    an error of the first order in the step on every difference between copies."""
    signed = (values - level) if rising else (level - values)
    first = int(np.searchsorted(times, start))
    found = np.nonzero((signed[first:-1] < 0) & (signed[first + 1:] >= 0))[0]
    if not len(found):
        raise CellError(f"{where}: the waveform does not {'rise' if rising else 'fall'} through {level:.4g} V "
                        f"after {start:.4g} s")
    index = first + int(found[0])
    low, high = max(index - 1, 0), min(index + 3, len(times))
    scale = times[index + 1] - times[index]
    position = (times[low:high] - times[index]) / scale
    fit = np.polyfit(position, signed[low:high], len(position) - 1)
    left, right = 0.0, 1.0
    at_left = np.polyval(fit, left)
    for _ in range(60):
        middle = (left + right) / 2
        at_middle = np.polyval(fit, middle)
        if (at_middle >= 0) == (at_left >= 0):
            left, at_left = middle, at_middle
        else:
            right = middle
    return float(times[index] + (left + right) / 2 * scale)


def measure(columns, copy_names, state, window, where, vdd=None):
    """Delays and transitions of every copy of one run from its waveforms, by the library's
    thresholds; values are named as ngspice meas lines would name them."""
    vdd = kit.Corner.vdd if vdd is None else vdd
    if "time" not in columns or "v(in)" not in columns:
        raise CellError(f"{where}: the waveforms hold no time or input column")
    times = columns["time"]
    if len(times) < 4 or np.any(np.diff(times) <= 0):
        raise CellError(f"{where}: the time column does not rise through four points or more")
    first, second = output_edges(state)
    starts = {first: (window.start, True), second: (window.start + window.first, False)}
    values = {}
    for copy in copy_names:
        name = f"v(y_{copy})"
        if name not in columns:
            raise CellError(f"{where}: no waveform {name}")
        output = columns[name]
        for out_edge in ("rise", "fall"):
            start, rising_input = starts[out_edge]
            rising = out_edge == "rise"
            input_time = _crossing(times, columns["v(in)"], DELAY_SHARE * vdd, start, rising_input, where)
            values[f"{SHORT['cell_' + out_edge]}_{copy}"] = (
                _crossing(times, output, DELAY_SHARE * vdd, start, rising, where) - input_time)
            low = _crossing(times, output, SLEW_LOWER * vdd, start, rising, where)
            high = _crossing(times, output, SLEW_UPPER * vdd, start, rising, where)
            values[f"{SHORT[out_edge + '_transition']}_{copy}"] = (high - low) if rising else (low - high)
    return values


def run_values(cell, state, result, window, mode):
    return measure(result.tables[WAVES], [copy for copy, _, _ in copies(cell, mode)], state, window,
                   result.deck.name)


def read_copy(values, copy, where):
    found = {}
    for quantity in QUANTITIES:
        name = f"{SHORT[quantity]}_{copy}"
        if name not in values:
            raise CellError(f"{where}: no {name}")
        value = values[name]
        if not math.isfinite(value) or value <= 0:
            raise CellError(f"{where}: {name} = {value} is not a positive time")
        found[quantity] = value
    return found


def parameter_step(cell, index, parameter):
    """Size of one perturbation in the parameter's own unit: V, a factor, m and m. The threshold
    step is signed so that it is the change of the threshold magnitude."""
    transistor = cell.transistors[index]
    if parameter == "delvto":
        return GATE_STEP * (1.0 if transistor.device == "sg13_lv_pmos" else -1.0)
    if parameter == "factuo":
        return FACTUO_STEP
    if parameter == "w":
        return WIDTH_SHARE * transistor.width
    if parameter == "l":
        return LENGTH_STEP
    raise CellError(f"unknown parameter {parameter}")


def derivatives(cell, values, where, mode="one_sided"):
    """Nominal values (s) and derivatives (s per unit) of one sensitivity run, as an array of
    quantity, transistor and parameter."""
    nominal = read_copy(values, "nom", where)
    sign = -1.0 if mode == "central" else 1.0
    result = np.zeros((len(QUANTITIES), len(cell.transistors), len(PARAMETERS)))
    for copy, index, parameter in copies(cell, mode)[1:]:
        moved = read_copy(values, copy, where)
        step = sign * parameter_step(cell, index, parameter)
        for number, quantity in enumerate(QUANTITIES):
            result[number, index, PARAMETERS.index(parameter)] = (moved[quantity] - nominal[quantity]) / step
    return nominal, result


def parameter_sigmas(cell, constants):
    """Per-device sigma of each parameter of each transistor, at its total W and L."""
    return np.array([[constants.sigma(transistor.device, parameter, transistor.width * 1e6,
                                      transistor.length * 1e6) for parameter in PARAMETERS]
                     for transistor in cell.transistors])


def sigma(sensitivity, sigmas):
    """σ of each quantity from a (quantity, transistor, parameter) array of derivatives."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if sensitivity.shape[-2:] != sigmas.shape:
        raise CellError(f"{sensitivity.shape[-2:]} derivatives against {sigmas.shape} sigmas")
    if not np.all(np.isfinite(sensitivity)) or not np.all(np.isfinite(sigmas)):
        raise CellError("a derivative or sigma is not a finite number")
    return np.sqrt(np.sum((sensitivity * sigmas) ** 2, axis=(-2, -1)))


def shares(sensitivity, sigmas):
    """Share of each transistor and parameter in the variance of each quantity."""
    terms = (np.asarray(sensitivity) * np.asarray(sigmas)) ** 2
    total = np.sum(terms, axis=(-2, -1), keepdims=True)
    return terms / np.where(total > 0, total, 1.0)


def slowest(tables):
    """Index of the slowest state at each point of a list of equal-shaped delay tables; the first
    state wins a tie."""
    stack = np.asarray(tables, dtype=float)
    if stack.ndim < 2 or len(stack) == 0:
        raise CellError("no state to choose from")
    if not np.all(np.isfinite(stack)):
        raise CellError("a delay table holds a value that is not a finite number")
    return np.argmax(stack, axis=0)


def default_arc(states):
    """Tables of a pin pair's default group from the tables of its states: at each point, each
    output edge takes the delay, slew and sigmas of the state whose delay is largest."""
    keys = list(states)
    result = {}
    for out_edge in ("rise", "fall"):
        delay = f"cell_{out_edge}"
        chosen = slowest([states[key][delay] for key in keys])
        result[f"state_{out_edge}"] = chosen
        for name in (delay, f"{out_edge}_transition", f"sigma_{delay}", f"sigma_{out_edge}_transition"):
            stack = np.asarray([states[key][name] for key in keys], dtype=float)
            result[name] = np.take_along_axis(stack, chosen[None, ...], axis=0)[0]
    return result


def midpoint(low, high):
    return round((low + high) / 2, 6)


def centres(axis):
    return tuple(midpoint(low, high) for low, high in zip(axis, axis[1:]))


def misses(around, direct, kind):
    """True where the mean of the values around a midpoint (linear interpolation at the middle of
    an interval, bilinear at the centre of two) misses the direct value there: delays and slews
    by more than 5 % and 2 ps, sigmas by more than 3 % and 0.15 ps. Also each error over its
    allowance, which is above 1 exactly where it misses."""
    around = np.asarray(around, dtype=float)
    direct = np.asarray(direct, dtype=float)
    if not np.all(np.isfinite(around)) or not np.all(np.isfinite(direct)) or np.any(direct <= 0):
        raise CellError("an interpolation check needs finite values and a positive direct value")
    error = np.abs(np.mean(around, axis=0) - direct)
    share, floor = SIGMA_BOUND if kind == "sigma" else DELAY_BOUND
    allowed = np.maximum(share * direct, floor)
    return error > allowed, error / allowed


def grid_points(cell):
    return [(slew, load) for slew in cell.slews for load in cell.loads]


def centre_points(cell):
    return [(slew, load) for slew in centres(cell.slews) for load in centres(cell.loads)]


@dataclass
class Measured:
    nominal: dict
    derivatives: np.ndarray
    key: str
    seconds: float


@dataclass
class Ledger:
    """Every run of the step, for the report and the budget."""
    groups: list = field(default_factory=list)

    def add(self, name, results):
        self.groups.append({"group": name, "decks": len(results),
                            "simulated": sum(1 for result in results if not result.cached),
                            "cached": sum(1 for result in results if result.cached),
                            "ngspice_seconds": sum(result.seconds for result in results)})
        return results


def _run(runner, ledger, name, decks, progress):
    if not decks:
        return []
    return ledger.add(name, runner.run(decks, progress(name) if progress else None))


def _measure(cell_list, wanted, probes, measured, runner, ledger, progress, round_number):
    """Probe, then sensitivity runs, at the points of wanted: {(cell, key): [points]}."""
    probe_decks, probe_owner = [], []
    for (cell, key), points in wanted.items():
        unprobed = [point for point in points if (cell.name, key, point) not in probes]
        for start in range(0, len(unprobed), PROBE_POINTS):
            chunk = unprobed[start:start + PROBE_POINTS]
            probe_decks.append(probe_deck(cell, cell.state(key), chunk))
            probe_owner.append((cell, key, chunk))
    for result, (cell, key, points) in zip(
            _run(runner, ledger, f"probe, round {round_number}", probe_decks, progress), probe_owner):
        for number, point in enumerate(points):
            probes[(cell.name, key, point)] = read_copy(result.values, f"p{number}", result.deck.name)

    decks, owners = [], []
    for (cell, key), points in wanted.items():
        state = cell.state(key)
        for point in points:
            window = timing(state, point[0], probes[(cell.name, key, point)])
            decks.append(sensitivity_deck(cell, state, point[0], point[1], window))
            owners.append((cell, key, point, window))
    for result, (cell, key, point, window) in zip(
            _run(runner, ledger, f"sensitivity, round {round_number}", decks, progress), owners):
        values = run_values(cell, cell.state(key), result, window, "one_sided")
        nominal, found = derivatives(cell, values, result.deck.name)
        measured[(cell.name, key, point)] = Measured(nominal, found, result.key, result.seconds)


def judge(cell, key, measured, sigmas, around, point, detail=False):
    """Errors over their allowance of the tables and the sigmas at one midpoint. With detail, each
    comes with its quantity, the error in ps and the error as a share of the direct value."""
    found = [measured[(cell.name, key, corner)] for corner in around]
    middle = measured[(cell.name, key, point)]
    results = []
    for kind, direct, values in (
            ("table", [middle.nominal[quantity] for quantity in QUANTITIES],
             [[run.nominal[quantity] for quantity in QUANTITIES] for run in found]),
            ("sigma", sigma(middle.derivatives, sigmas), [sigma(run.derivatives, sigmas) for run in found])):
        _, ratio = misses(values, direct, kind)
        index = int(np.argmax(ratio))
        error = float(np.mean(np.asarray(values)[:, index]) - np.asarray(direct)[index])
        results.append((float(ratio[index]), QUANTITIES[index], error * 1e12, error / float(direct[index])))
    if detail:
        return results
    return results[0][0], results[1][0]


def check_centres(cell, measured, sigmas):
    """Bilinear interpolation at the centre of every interval pair of every state, against the
    direct run there. Returns the misses as (state, slew interval, load interval) and the worst
    ratios of error to allowance of the tables and of the sigmas, with where they lie."""
    missed = []
    worst = {"table": [0.0, None, None], "sigma": [0.0, None, None]}
    for state in cell.states():
        for row in range(len(cell.slews) - 1):
            for column in range(len(cell.loads) - 1):
                around = [(cell.slews[row + a], cell.loads[column + b]) for a in (0, 1) for b in (0, 1)]
                centre = (midpoint(cell.slews[row], cell.slews[row + 1]),
                          midpoint(cell.loads[column], cell.loads[column + 1]))
                found = judge(cell, state.key, measured, sigmas, around, centre, detail=True)
                for kind, (ratio, quantity, error_ps, share) in zip(("table", "sigma"), found):
                    if ratio > worst[kind][0]:
                        worst[kind] = [ratio, [state.key, centre[0], centre[1]],
                                       {"quantity": quantity, "error_ps": error_ps, "share": share}]
                if max(item[0] for item in found) > 1:
                    missed.append((state.key, row, column))
    return missed, worst


def edge_points(cell, row, column):
    """The midpoints of the four sides of one interval pair, slew sides first."""
    slew = midpoint(cell.slews[row], cell.slews[row + 1])
    load = midpoint(cell.loads[column], cell.loads[column + 1])
    return [(slew, cell.loads[column]), (slew, cell.loads[column + 1]),
            (cell.slews[row], load), (cell.slews[row + 1], load)]


def split_axes(cell, missed, measured, sigmas):
    """Which slew and load intervals a missed centre is put down to: an axis whose side midpoints
    miss linear interpolation, or both where neither side misses."""
    slews, loads = set(), set()
    for key, row, column in missed:
        sides = edge_points(cell, row, column)
        along_slew = max(max(judge(cell, key, measured, sigmas,
                                   [(cell.slews[row], point[1]), (cell.slews[row + 1], point[1])], point))
                         for point in sides[:2])
        along_load = max(max(judge(cell, key, measured, sigmas,
                                   [(point[0], cell.loads[column]), (point[0], cell.loads[column + 1])], point))
                         for point in sides[2:])
        if along_slew > 1 or along_load <= 1:
            slews.add(row)
        if along_load > 1 or along_slew <= 1:
            loads.add(column)
    return slews, loads


def characterise(cell_list, constants, runner, ledger, progress=None):
    probes, measured, checks = {}, {}, {cell.name: [] for cell in cell_list}
    sigmas = {cell.name: parameter_sigmas(cell, constants) for cell in cell_list}
    open_cells = list(cell_list)
    for round_number in range(ROUNDS + 1):
        wanted = {}
        for cell in open_cells:
            for state in cell.states():
                points = [point for point in grid_points(cell) + centre_points(cell)
                          if (cell.name, state.key, point) not in measured]
                if points:
                    wanted[(cell, state.key)] = points
        _measure(cell_list, wanted, probes, measured, runner, ledger, progress, f"{round_number}, grid and centres")

        found = {}
        wanted = {}
        for cell in open_cells:
            missed, worst = check_centres(cell, measured, sigmas[cell.name])
            found[cell.name] = missed
            checks[cell.name].append({"round": round_number, "slews": len(cell.slews), "loads": len(cell.loads),
                                      "centres": len(cell.states()) * (len(cell.slews) - 1)
                                      * (len(cell.loads) - 1),
                                      "missed": [list(item) for item in missed], "worst": worst})
            if missed and round_number < ROUNDS:
                for key, row, column in missed:
                    points = [point for point in edge_points(cell, row, column)
                              if (cell.name, key, point) not in measured]
                    wanted.setdefault((cell, key), [])
                    wanted[(cell, key)] += [point for point in points if point not in wanted[(cell, key)]]
        _measure(cell_list, wanted, probes, measured, runner, ledger, progress, f"{round_number}, sides")

        still_open = []
        for cell in open_cells:
            if not found[cell.name] or round_number == ROUNDS:
                continue
            rows, columns = split_axes(cell, found[cell.name], measured, sigmas[cell.name])
            added_slews = sorted(midpoint(cell.slews[row], cell.slews[row + 1]) for row in rows)
            added_loads = sorted(midpoint(cell.loads[column], cell.loads[column + 1]) for column in columns)
            checks[cell.name][-1].update(added_slews=added_slews, added_loads=added_loads)
            cell.slews = tuple(sorted(set(cell.slews) | set(added_slews)))
            cell.loads = tuple(sorted(set(cell.loads) | set(added_loads)))
            still_open.append(cell)
        open_cells = still_open
        if not open_cells:
            break
    return probes, measured, checks, sigmas


def _tables(cell, key, measured, sigmas, slews, loads):
    shape = (len(slews), len(loads))
    tables = {quantity: np.zeros(shape) for quantity in QUANTITIES}
    tables.update({f"sigma_{quantity}": np.zeros(shape) for quantity in QUANTITIES})
    tables["sensitivity"] = np.zeros(shape + (len(QUANTITIES), len(cell.transistors), len(PARAMETERS)))
    keys = np.empty(shape, dtype=object)
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            point = measured[(cell.name, key, (slew, load))]
            values = sigma(point.derivatives, sigmas)
            for number, quantity in enumerate(QUANTITIES):
                tables[quantity][row, column] = point.nominal[quantity]
                tables[f"sigma_{quantity}"][row, column] = values[number]
            tables["sensitivity"][row, column] = point.derivatives
            keys[row, column] = point.key
    tables["keys"] = keys.astype(str)
    return tables


def middle_point(cell):
    """The point of the report's trace tables and of the second simulations: the fourth value
    of the slew index and of the kit's load index, which refinement never moves."""
    return (SLEW_INDEX[3], cell.first_loads[3])


def second_simulations(cell, probes, measured, sigmas, runner, ledger, progress):
    """One-sided against central differences, the gate source against an alter of delvto, and
    the many-copy nominal against a single copy at a 1 ps maximum step, at the middle point of
    the cell's first state."""
    state = cell.states()[0]
    point = middle_point(cell)
    window = timing(state, point[0], probes[(cell.name, state.key, point)])
    fine = Timing(window.start, window.first, window.second, FINE_STEP, window.length)
    decks = [sensitivity_deck(cell, state, *point, window, "central"),
             sensitivity_deck(cell, state, *point, window, "delvto"),
             sensitivity_deck(cell, state, *point, fine, "single")]
    central_run, delvto_run, single_run = _run(runner, ledger, f"second simulations, {cell.name}", decks,
                                               progress)
    one_sided = measured[(cell.name, state.key, point)]
    _, backward = derivatives(cell, run_values(cell, state, central_run, window, "central"),
                              central_run.deck.name, "central")
    central = (one_sided.derivatives + backward) / 2
    _, altered = derivatives(cell, run_values(cell, state, delvto_run, window, "delvto"), delvto_run.deck.name,
                             "delvto")
    single = read_copy(run_values(cell, state, single_run, fine, "single"), "nom", single_run.deck.name)
    return compare_second(cell.name, state.key, point, one_sided, central, altered, single, sigmas)


def compare_second(cell, key, point, one_sided, central, altered, single, sigmas):
    threshold = PARAMETERS.index("delvto")
    sigma_one = sigma(one_sided.derivatives, sigmas)
    sigma_central = sigma(central, sigmas)
    gate = sigma_one
    swapped = one_sided.derivatives.copy()
    swapped[:, :, threshold] = altered[:, :, threshold]
    alter = sigma(swapped, sigmas)
    agreement = float(np.sum(one_sided.derivatives[:, :, threshold] * altered[:, :, threshold]))
    nominal = np.array([one_sided.nominal[quantity] for quantity in QUANTITIES])
    fine = np.array([single[quantity] for quantity in QUANTITIES])
    figures = {
        "one_sided_vs_central": _worst_relative(sigma_one, sigma_central),
        "gate_source_vs_delvto": _worst_relative(gate, alter),
        "many_copies_vs_single": _worst_relative(nominal, fine),
    }
    return {"cell": cell, "state": key, "slew_ns": point[0], "load_pf": point[1], "bound": SECOND_BOUND,
            "delvto_same_sense": agreement > 0, "figures": figures,
            "sigma_one_sided_ps": list(sigma_one * 1e12), "sigma_central_ps": list(sigma_central * 1e12),
            "sigma_gate_source_ps": list(gate * 1e12), "sigma_delvto_ps": list(alter * 1e12),
            "nominal_ps": list(nominal * 1e12), "single_copy_ps": list(fine * 1e12),
            "met": agreement > 0 and all(figure["error"] <= SECOND_BOUND for figure in figures.values())}


def _worst_relative(values, reference):
    values, reference = np.asarray(values, dtype=float), np.asarray(reference, dtype=float)
    if values.shape != reference.shape or not np.all(np.isfinite(values)) or np.any(reference <= 0):
        raise CellError("a second simulation has no positive reference to compare with")
    errors = (values - reference) / reference
    index = int(np.argmax(np.abs(errors)))
    return {"error": float(abs(errors[index])), "signed": float(errors[index]), "quantity": QUANTITIES[index]}


def tables(cell, measured, sigmas):
    states = {state.key: _tables(cell, state.key, measured, sigmas, cell.slews, cell.loads)
              for state in cell.states()}
    every = {pin: [state.key for state in cell.function.states() if state.pin == pin] for pin in cell.ports.inputs}
    return states, default_arcs(every, states)


def default_arcs(every, states):
    """The default arc of each pin whose states, every[pin], are all among those at hand."""
    return {pin: default_arc({key: states[key] for key in keys}) for pin, keys in every.items()
            if keys and all(key in states for key in keys)}


def write_npz(path, cell, states, defaults, sigmas, record):
    arrays = {"slew_index": np.array(cell.slews), "load_index": np.array(cell.loads),
              "meta": np.array(json.dumps(record, sort_keys=True))}
    for key, found in states.items():
        for name, table in found.items():
            if name == "keys":
                arrays[f"{key}/keys"] = table
            else:
                arrays[f"{key}/{name}"] = table * 1e9
    for pin, found in defaults.items():
        for name, table in found.items():
            arrays[f"default.{pin}/{name}"] = table if name.startswith("state_") else table * 1e9
    arrays["parameter_sigmas"] = np.asarray(sigmas)
    np.savez(path, **arrays)


def record_of(cell, sigmas, checks, second):
    return {
        "written_by": "jetty-sigma cells (jetty_sigma/cells.py); rerun the step, never edit this file",
        "cell": cell.name, "function": cell.function.liberty(), "inputs": list(cell.ports.inputs),
        "output": cell.ports.output, "ports": list(cell.ports.order), "corner": kit.Corner.name,
        "units": {"time": "ns", "load": "pF", "sensitivity": "ns per V, per unit factuo, per m of w, per m of l"},
        "states": [{"key": state.key, "pin": state.pin, "side": [list(item) for item in state.side],
                    "sense": state.sense, "when": state.when, "sdf_cond": state.sdf_cond}
                   for state in cell.states()],
        "senses": cell.function.senses(),
        "all_states": [state.key for state in cell.function.states()],
        "transistors": [{"name": transistor.name, "device": transistor.device, "w_um": transistor.width * 1e6,
                         "l_um": transistor.length * 1e6, "fingers": transistor.fingers}
                        for transistor in cell.transistors],
        "parameters": list(PARAMETERS), "quantities": list(QUANTITIES),
        "parameter_sigmas": np.asarray(sigmas).tolist(),
        "edge": edge_name(), "shape": [list(point) for point in chosen_shape()],
        "slew_index": list(cell.slews), "load_index": list(cell.loads), "kit_load_index": list(cell.first_loads),
        "added_points": (len(cell.slews) * len(cell.loads) - len(SLEW_INDEX) * len(cell.first_loads))
        * len(cell.states()),
        "midpoint_checks": checks, "interpolation_met": not checks[-1]["missed"],
        "second_simulations": second,
    }


def chosen_states(names, words):
    """Arc states named as CELL:KEY on the command line, by cell; a cell named in none is whole."""
    chosen = {}
    for word in words or ():
        cell, separator, key = word.partition(":")
        if not separator or not key or cell not in names:
            raise CellError(f"'{word}' does not name a state as CELL:KEY of a cell of this run")
        chosen.setdefault(cell, [])
        if key in chosen[cell]:
            raise CellError(f"the state {word} is named twice")
        chosen[cell].append(key)
    return {cell: tuple(keys) for cell, keys in chosen.items()}


def build(names, out, build_root, constants_path, workers=None, progress=None, command="jetty-sigma cells",
          states=None):
    kit.check()
    started = time.monotonic()
    if len(set(names)) != len(names):
        raise CellError("a cell is named twice")
    chosen = chosen_states(names, states)
    constants = mismatch.Constants.load(constants_path)
    runner = spice.Runner(Path(build_root), workers)
    ledger = Ledger()
    cell_list = [prepare(name, build_root) for name in names]
    for cell in cell_list:
        cell.chosen = chosen.get(cell.name)

    results = _run(runner, ledger, "functions", [logic.function_deck(cell.name, cell.ports, cell.netlist)
                                                 for cell in cell_list], progress)
    for cell, result in zip(cell_list, results):
        cell.function = logic.read_function(result, cell.ports)
        cell.states()
        cell.loads = cell.first_loads = load_index(cell.name)

    probes, measured, checks, sigmas = characterise(cell_list, constants, runner, ledger, progress)
    second = {cell.name: second_simulations(cell, probes, measured, sigmas[cell.name], runner, ledger, progress)
              for cell in cell_list}

    staging = spice.staging_folder(out)
    summary = {"cells": {}, "run": {}}
    for cell in cell_list:
        states, defaults = tables(cell, measured, sigmas[cell.name])
        record = record_of(cell, sigmas[cell.name], checks[cell.name], second[cell.name])
        write_npz(staging / f"{cell.name}.npz", cell, states, defaults, sigmas[cell.name], record)
        summary["cells"][cell.name] = dict(record, trace=trace(cell, states, sigmas[cell.name]))
    summary["run"] = {"seconds": time.monotonic() - started, "groups": ledger.groups,
                      "simulated": sum(group["simulated"] for group in ledger.groups),
                      "cached": sum(group["cached"] for group in ledger.groups),
                      "ngspice_seconds": sum(group["ngspice_seconds"] for group in ledger.groups),
                      "workers": runner.workers, "cores": len(os.sched_getaffinity(0)), "command": command,
                      "commit": report.commit()}
    (staging / "summary.json").write_text(json.dumps(summary, indent=1, sort_keys=True, default=_plain) + "\n")
    (staging / "report.md").write_text(cells_report(summary))
    spice.swap_folder(staging, out)
    return summary


def from_sensitivities(names, out, earlier, constants_path, command="jetty-sigma cells"):
    """Sigma tables of an earlier build again, from its stored sensitivities and the constants of
    now, with no run at all: the rebuild that the mismatch faults make."""
    constants = mismatch.Constants.load(constants_path)
    earlier = Path(earlier)
    found = {}
    for name in names:
        path = earlier / f"{name}.npz"
        try:
            with np.load(path) as stored:
                arrays = {item: stored[item] for item in stored.files}
        except (OSError, ValueError) as error:
            raise CellError(f"no earlier tables of {name} can be read from {path}: {error}") from None
        if "meta" not in arrays:
            raise CellError(f"{path} holds no record of the cell")
        record = json.loads(str(arrays["meta"]))
        transistors = [netlists.Transistor(item["name"], item["device"], "", "", "", "", item["w_um"] * 1e-6,
                                           item["l_um"] * 1e-6, item["fingers"], 1)
                       for item in record["transistors"]]
        cell = Cell(name, path, "", None, transistors)
        sigmas = parameter_sigmas(cell, constants)
        states = {}
        for state in record["states"]:
            key = state["key"]
            if f"{key}/sensitivity" not in arrays:
                raise CellError(f"{path} holds no sensitivities of {key}")
            values = sigma(arrays[f"{key}/sensitivity"], sigmas)
            tables = {quantity: arrays[f"{key}/{quantity}"] for quantity in QUANTITIES}
            for number, quantity in enumerate(QUANTITIES):
                arrays[f"{key}/sigma_{quantity}"] = values[..., number]
                tables[f"sigma_{quantity}"] = values[..., number]
            states[key] = tables
        every = {pin: [key for key in record["all_states"] if key.split(".")[0] == pin] for pin in record["inputs"]}
        for pin, arc in default_arcs(every, states).items():
            for table, values in arc.items():
                arrays[f"default.{pin}/{table}"] = values
        record["parameter_sigmas"] = sigmas.tolist()
        record["sigmas_from"] = {"tables": str(earlier), "command": command}
        arrays["parameter_sigmas"] = sigmas
        arrays["meta"] = np.array(json.dumps(record, sort_keys=True))
        found[name] = arrays
    staging = spice.staging_folder(out)
    for name, arrays in found.items():
        np.savez(staging / f"{name}.npz", **arrays)
    spice.swap_folder(staging, out)
    return found


def _plain(value):
    if isinstance(value, (np.integer,)):
        return int(value)
    if isinstance(value, (np.floating,)):
        return float(value)
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, tuple):
        return list(value)
    raise TypeError(f"{type(value)} is not JSON")


def trace(cell, states, sigmas):
    """Each transistor's share of the delay variance of every state at the middle point."""
    point = middle_point(cell)
    row, column = cell.slews.index(point[0]), cell.loads.index(point[1])
    found = {}
    for key, table in states.items():
        sensitivity = table["sensitivity"][row, column]
        split = shares(sensitivity, sigmas)
        found[key] = {"slew_ns": point[0], "load_pf": point[1],
                      "sigma_ps": {quantity: float(table[f"sigma_{quantity}"][row, column] * 1e12)
                                   for quantity in QUANTITIES},
                      "delay_ps": {quantity: float(table[quantity][row, column] * 1e12) for quantity in QUANTITIES},
                      "shares": {quantity: split[QUANTITIES.index(quantity)].tolist() for quantity in DELAYS}}
    return found


SYMBOLS = {"delvto": "ΔVT", "factuo": "factuo", "w": "w", "l": "l"}


def _sigma_cells(values):
    delvto, factuo, width, length = values
    return f"{delvto * 1e3:.3g} | {factuo * 1e2:.3g} | {width * 1e9:.3g} | {length * 1e9:.3g}"


def cells_report(summary):
    run = summary["run"]
    lines = ["# Cell arcs and sigma", "",
             f"This report was written by `jetty-sigma cells` (jetty_sigma/cells.py) for the run `{run['command']}` "
             f"at commit {run['commit']}, with {run['workers']} workers on {run['cores']} cores.", "",
             "## Method", "",
             "Each arc state is one input pin with one assignment of the side inputs under which the output "
             "follows that pin. At every slew and load of the index one netlist holds a nominal copy of the cell "
             "and one copy for each transistor and parameter: a "
             f"{GATE_STEP * 1e3:g} mV source in series with the gate for the threshold, and alters of `factuo` by "
             f"{FACTUO_STEP:.2%}, `w` by {WIDTH_SHARE:.2%} of W and `l` by {LENGTH_STEP * 1e9:g} nm on the PSP "
             "instance. One "
             "input pulse gives both output edges. Delays are taken between the 50 % points and transitions "
             "between the 20 % and 80 % points. The sigma of each quantity is the root of "
             "Σ_i Σ_p (∂X/∂p_i)² σ_p²(W_i, L_i), with the per-device constants of the mismatch step at each "
             "transistor's total W and L.", "",
             f"Each input edge is followed by {SETTLE} times the delay plus output slew that a nominal probe "
             f"found at the point, and the maximum step is the fastest 20–80 % time of the point over "
             f"{STEPS_PER_EDGE}. Crossings are read on a cubic through the four nearest time points. "
             "Interpolation is checked at the centre of every interval pair against a direct run there. It "
             f"misses where a delay or slew is off by more than {DELAY_BOUND[0]:.0%} and "
             f"{DELAY_BOUND[1] * 1e12:g} ps, or a sigma by more than {SIGMA_BOUND[0]:.0%} and "
             f"{SIGMA_BOUND[1] * 1e12:g} ps. The midpoints of the four sides of a missed pair then decide which "
             "axis gains the midpoint of its interval, or both where no side misses. The index is refined "
             f"{ROUNDS} time{'s' if ROUNDS != 1 else ''} and checked again.", "",
             "## Cells", "",
             "| Cell | Function | States built | Slews × loads | Added points | Worst table error over allowance | "
             "Worst sigma error over allowance | Interpolation met |",
             "|---|---|---|---|---|---|---|---|"]
    for name, cell in summary["cells"].items():
        last = cell["midpoint_checks"][-1]
        lines.append(f"| {name} | `{cell['function']}` | {len(cell['states'])} of {len(cell['all_states'])} | "
                     f"{len(cell['slew_index'])} × "
                     f"{len(cell['load_index'])} | {cell['added_points']} | {last['worst']['table'][0]:.2f} | "
                     f"{last['worst']['sigma'][0]:.2f} | {'yes' if cell['interpolation_met'] else 'no'} |")
    lines += ["", "Errors at centres are given as the largest ratio of error to allowance, which is above 1 "
                  "where interpolation misses. Added points count the table points of all states beyond the 7 "
                  "slews of the architecture and the cell's own kit load index. The worst centre of each cell "
                  "after the last check is given below, the error being interpolation less the direct run.", "",
              "| Cell | Kind | Over allowance | State | Slew (ns) | Load (pF) | Quantity | Error (ps) | Error (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name, cell in summary["cells"].items():
        for kind in ("table", "sigma"):
            ratio, where, found = cell["midpoint_checks"][-1]["worst"][kind]
            if where is None:
                continue
            lines.append(f"| {name} | {'delay or transition' if kind == 'table' else 'sigma'} | {ratio:.2f} | "
                         f"{where[0]} | {where[1]:g} | {where[2]:g} | {found['quantity']} | "
                         f"{found['error_ps']:+.3f} | {found['share']:+.1%} |")
    lines += ["", "Each check of the refinement is given below, the first on the kit's index.", "",
              "| Cell | Check | Slews × loads | Centres | Missed | Worst delay or transition over allowance | "
              "Worst sigma over allowance |", "|---|---|---|---|---|---|---|"]
    for name, cell in summary["cells"].items():
        for check in cell["midpoint_checks"]:
            lines.append(f"| {name} | {check['round']} | {check['slews']} × {check['loads']} | {check['centres']} | "
                         f"{len(check['missed'])} | {check['worst']['table'][0]:.2f} | "
                         f"{check['worst']['sigma'][0]:.2f} |")
    lines += ["",
              "## Arc states", "",
              "| Cell | State | Pin | when | Sense |", "|---|---|---|---|---|"]
    for name, cell in summary["cells"].items():
        for state in cell["states"]:
            lines.append(f"| {name} | {state['key']} | {state['pin']} | {state['when'] or '(none)'} | "
                         f"{state['sense']} |")
    lines += ["", "## Second simulations", "",
              "Each figure is the worst relative difference over cell_rise, cell_fall, rise_transition and "
              f"fall_transition at the cell's middle point. The allowance of each is {SECOND_BOUND:.0%}.", "",
              "| Cell | State | Slew (ns) | Load (pF) | One-sided against central sigma | Gate source against "
              "delvto sigma | Many copies against one copy at 1 ps | delvto in the same sense | Met |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name, cell in summary["cells"].items():
        second = cell["second_simulations"]
        figures = second["figures"]
        lines.append(f"| {name} | {second['state']} | {second['slew_ns']:g} | {second['load_pf']:g} | "
                     + " | ".join(f"{figures[key]['signed']:+.2%} ({figures[key]['quantity']})"
                                  for key in ("one_sided_vs_central", "gate_source_vs_delvto",
                                              "many_copies_vs_single"))
                     + f" | {'yes' if second['delvto_same_sense'] else 'no'} | {'yes' if second['met'] else 'no'} |")
    lines += ["", "## Transistor shares of the delay variance", "",
              "The tables give, for every arc state at the cell's middle point, each transistor's sigma of each "
              "parameter and its share of the variance of cell_rise and cell_fall. Shares of one edge add up "
              "to 100 % over the whole table."]
    for name, cell in summary["cells"].items():
        transistors = cell["transistors"]
        for key, found in cell["trace"].items():
            sigmas = found["sigma_ps"]
            delays = found["delay_ps"]
            lines += ["", f"### {name}, {key}", "",
                      f"At {found['slew_ns']:g} ns and {found['load_pf']:g} pF, cell_rise is "
                      f"{delays['cell_rise']:.2f} ± {sigmas['cell_rise']:.3f} ps and cell_fall "
                      f"{delays['cell_fall']:.2f} ± {sigmas['cell_fall']:.3f} ps. The transition sigmas are "
                      f"{sigmas['rise_transition']:.3f} ps rising and {sigmas['fall_transition']:.3f} ps falling.", "",
                      "| Transistor | Device | W (µm) | L (µm) | σ ΔVT (mV) | σ factuo (%) | σ w (nm) | σ l (nm) | "
                      + " | ".join(f"{delay} {SYMBOLS[parameter]}" for delay in DELAYS for parameter in PARAMETERS)
                      + " |",
                      "|---|---|---|---|---|---|---|---|" + "---|" * (len(DELAYS) * len(PARAMETERS))]
            for index, transistor in enumerate(transistors):
                split = [found["shares"][delay][index][number] for delay in DELAYS for number in range(len(PARAMETERS))]
                lines.append(f"| {transistor['name']} | {transistor['device']} | {transistor['w_um']:g} | "
                             f"{transistor['l_um']:g} | {_sigma_cells(cell['parameter_sigmas'][index])} | "
                             + " | ".join(f"{value:.1%}" for value in split) + " |")
    lines += ["", "## Run", "",
              "| Group of runs | Decks | Simulated | From the cache | ngspice time (s) |", "|---|---|---|---|---|"]
    for group in run["groups"]:
        lines.append(f"| {group['group']} | {group['decks']} | {group['simulated']} | {group['cached']} | "
                     f"{group['ngspice_seconds']:.0f} |")
    lines += ["", f"The step took {run['seconds']:.0f} s of wall time and {run['ngspice_seconds']:.0f} s of ngspice "
                  "time summed over workers."]
    return "\n".join(lines) + "\n"

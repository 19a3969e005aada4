import bisect
import json
import math
import os
import re
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import edge, kit, logic, lookup, mismatch, netlists, refine, report, spice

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

# window and step rule, all counts: each input edge starts from the DC operating point after
# LEAD_STEPS maximum steps, the window ends SETTLE times the delay plus output slew that the probe
# found after the input's 50 % point, and the maximum step is the output 20-80 % time over
# STEPS_PER_EDGE. The input edge needs no such bound, since its corners are breakpoints. The
# output's last crossing comes about the delay and 0.7 slews after the input's 50 % point, and
# nothing after it is read, so the window ends a quarter of the delay and slew past that.
SETTLE = 1.25
STEPS_PER_EDGE = 25
LEAD_STEPS = 10

# The probe runs up to PROBE_POINTS points of one state in one netlist before any window is
# known, so the window of each is the input edge plus the load charged through PROBE_DRIVE (weaker
# than any cell of the library) plus PROBE_FLOOR, in PROBE_STEPS maximum steps. It needs the delay
# and slew only well enough to size the windows of the runs that follow.
PROBE_DRIVE = 40e3
PROBE_FLOOR = 0.5e-9
PROBE_STEPS = 500
PROBE_POINTS = 40

# Each interpolation misses only where its error exceeds both the share and the floor. The sigma
# allowance of 3 % or 0.15 ps is split, so that a row never sees both interpolations in full: the
# signed sensitivities, read by the monotone cubic, must meet direct runs at the centres of their
# own index within 2 % or 0.1 ps of the sigma, and the written sigma table, read bilinearly as
# OpenSTA reads it, must meet the sigma from the sensitivities within 1 % or 0.05 ps.
DELAY_BOUND = refine.Bound(0.05, 2e-12)
SENSITIVITY_BOUND = refine.Bound(0.02, 0.1e-12)
SIGMA_BOUND = refine.Bound(0.01, 0.05e-12)

# Refinement limits, both counts. The Liberty index of the falling output of sg13g2_xnor2_1 met its
# allowance at 42 slews and 43 loads, after the sixth refinement.
SENSITIVITY_LIMITS = refine.Limits(rounds=6, points=20)
LIBERTY_LIMITS = refine.Limits(rounds=6, points=48)

SECOND_BOUND = 0.01
FINE_STEP = 1e-12

# A transistor whose gate the switching pin does not drive, and whose share of the variance of
# the delay and of the transition of one state and input edge stays below LEAVE_OUT_SHARE at every
# screen point, gets no copies in that edge's sensitivity netlists. The side inputs hold such a
# transistor, or the branch that it drives, off the path of the edge. Its derivatives are left at
# zero. Transistors are left out in order of rising share while the sum of their shares stays
# below LEFT_OUT_TOTAL, so that the sigma they drop stays below 0.25 %, a quarter of the
# allowance for linearity and the model.
LEAVE_OUT_SHARE = 1e-3
LEFT_OUT_TOTAL = 5e-3

# Runs of one state and input edge share a netlist up to this count, because loading the models
# and the copies costs about as much as one run of a 25-copy netlist.
RUNS_PER_DECK = 6

# The window rule must hold each point within these shares of the same point with a window
# three times as long: nominal values, then sigma.
SETTLED_BOUND = (0.002, 0.01)
LONGER = 3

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
    kit_loads: tuple = ()
    slews: tuple = SLEW_INDEX
    chosen: tuple = None
    sensitivity_index: dict = field(default_factory=dict)
    liberty_index: dict = field(default_factory=dict)
    kept: dict = field(default_factory=dict)
    screen: dict = field(default_factory=dict)
    screen_parts: dict = field(default_factory=dict)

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


def included(cell):
    """The netlist copy as a deck includes it. The copy must still hold the text that the cell was
    prepared from, because the perturbed copies of a deck are written from that text and the
    nominal copy is read from the file."""
    try:
        text = Path(cell.netlist).read_text()
    except OSError as error:
        raise CellError(f"{cell.name}: the netlist copy {cell.netlist} can't be read: {error}") from None
    if text != cell.text:
        raise CellError(f"{cell.name}: the netlist copy {cell.netlist} changed after the cell was prepared from it")
    return run_path(cell.netlist)


def _instance_path(copy, transistor):
    return f"@n.x{copy}.{transistor.name.lower()}.n{transistor.device}"


INPUT_EDGES = ("rise", "fall")
OUTPUT_EDGES = ("rise", "fall")


def input_net(input_edge):
    return f"in_{input_edge}"


def output_edge(state, input_edge):
    """The output edge that one input edge of a state causes."""
    if input_edge not in INPUT_EDGES:
        raise CellError(f"{input_edge} is not an input edge")
    if state.sense == logic.POSITIVE:
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def edge_quantities(state, input_edge):
    """The delay and the transition that one input edge of a state measures."""
    out = output_edge(state, input_edge)
    return f"cell_{out}", f"{out}_transition"


@dataclass(frozen=True)
class Timing:
    """Window of a run whose input edges all start at start, after the DC operating point: the
    window ends settle after start, the maximum step is maximum, the input edge is length long
    with its 50 % point middle after start and its corners at the offsets corners, all in
    seconds."""
    start: float
    settle: float
    maximum: float
    length: float = 0.0
    middle: float = 0.0
    corners: tuple = ()

    @property
    def stop(self):
        # The grid that ngspice settles onto starts at the last corner of the input before the
        # window ends; a slow input edge may go on past the window.
        corners = self.corners or (0.0, self.length)
        last = max([offset for offset in corners if offset <= self.settle] or [0.0])
        return edge.stop_time(self.start + last, self.start + self.settle, self.maximum)

    def longer(self, factor=LONGER):
        """The same run with the lead and the time after the input's 50 % point factor times as
        long."""
        return replace(self, start=self.start * factor, settle=self.middle + (self.settle - self.middle) * factor)


def timing(state, slew_ns, probe, shape=None, edges=INPUT_EDGES, settle=SETTLE):
    """The window rule for the input edges of one run, from the probe's delays and slews at the
    point (seconds): the maximum step follows the fastest output edge of the run and the window
    the slowest, ending settle times its delay and slew after the input's 50 % point."""
    shape = chosen_shape() if shape is None else shape
    if not edges or any(item not in INPUT_EDGES for item in edges) or len(set(edges)) != len(edges):
        raise CellError(f"a run needs one or both input edges, not {edges}")
    if not settle >= 1:
        raise CellError(f"a window must reach at least one delay and slew past the input's 50 % point, not {settle}")
    slews, spans = [], []
    for input_edge in edges:
        delay, transition = (probe[name] for name in edge_quantities(state, input_edge))
        if not (delay > 0 and transition > 0):
            raise CellError(f"the probe gave a delay or slew that is not positive: {probe}")
        slews.append(transition)
        spans.append(delay + transition)
    maximum = min(slews) / STEPS_PER_EDGE
    corners, middle = input_times(shape, slew_ns)
    return Timing(LEAD_STEPS * maximum, middle + settle * max(spans), maximum, corners[-1], middle, corners)


def input_times(shape, slew_ns):
    """The corners of an input edge of the shape at a slew and its 50 % point, as offsets from its
    start in seconds."""
    corners = tuple(time for time, _ in edge.pwl(shape, slew_ns * 1e-9, 0.0, True, 0.0, 1.0))
    middle = (edge.crossing(shape, DELAY_SHARE) - shape[0][0]) * corners[-1] / (shape[-1][0] - shape[0][0])
    return corners, middle


def sources(shape, slew, window, vdd, edges=INPUT_EDGES, suffix=""):
    """One source for each input edge, held at its starting level until window.start."""
    lines = []
    for input_edge in edges:
        rising = input_edge == "rise"
        points = [(0.0, 0.0 if rising else vdd)] + edge.pwl(shape, slew, window.start, rising, 0.0, vdd)
        net = input_net(input_edge) + suffix
        lines.append(f"v{net} {net} 0 pwl({edge.pwl_text(points)})")
    return lines


def _measures(copy, state, input_edge, window, vdd, source, name=None):
    """ngspice meas lines of one copy on one input edge, their results named after name, the
    copy unless given."""
    out = output_edge(state, input_edge)
    name = copy if name is None else name
    start = f"td={window.start:.6e}"
    node = f"v(y_{copy})"
    mid, low, high = (spice.number(share * vdd) for share in (DELAY_SHARE, SLEW_LOWER, SLEW_UPPER))
    lines = [f"meas tran {SHORT['cell_' + out]}_{name} trig v({source}) val={mid} {start} {input_edge}=1 "
             f"targ {node} val={mid} {start} {out}=1"]
    if out == "rise":
        lines.append(f"meas tran rt_{name} trig {node} val={low} {start} rise=1 targ {node} val={high} {start} rise=1")
    else:
        lines.append(f"meas tran ft_{name} trig {node} val={high} {start} fall=1 targ {node} val={low} {start} fall=1")
    return lines


def measure_names(copy, state, input_edge):
    return [f"{SHORT[quantity]}_{copy}" for quantity in edge_quantities(state, input_edge)]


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


def _kept(cell, kept):
    every = tuple(range(len(cell.transistors)))
    if kept is None:
        return every
    kept = tuple(kept)
    if not kept or any(index not in every for index in kept) or len(set(kept)) != len(kept):
        raise CellError(f"{cell.name}: the kept transistors {kept} are not distinct indexes of its "
                        f"{len(every)} transistors")
    return tuple(sorted(kept))


def copies(cell, mode, kept=None):
    """(copy, transistor index, parameter) of one sensitivity netlist; the nominal copy first.
    kept names the transistors that get copies, all of them unless given."""
    found = [("nom", None, None)]
    if mode == "single":
        return found
    kept = _kept(cell, kept)
    for index in kept:
        found.append((f"g{index}", index, "delvto"))
    for parameter, letter in (("factuo", "f"), ("w", "w"), ("l", "l")):
        for index in kept:
            found.append((f"{letter}{index}", index, parameter))
    return found


def copy_name(copy, input_edge):
    return f"{copy}_{input_edge}"


def run_copies(cell, mode, edges, kept=None):
    """(copy name, input edge) of every copy of a run."""
    return [(copy_name(copy, input_edge), input_edge) for input_edge in edges
            for copy, _, _ in copies(cell, mode, kept)]


def edge_tag(edges):
    return "both" if tuple(edges) == INPUT_EDGES else "_".join(edges)


def sensitivity_deck(cell, state, slew_ns, load_pf, window, edges=INPUT_EDGES, mode="one_sided", shape=None,
                     label="", more=(), kept=None):
    """One netlist for one state, with a copy set for each input edge, each set on its own
    source, run at one slew and load. mode is one_sided, central (every step taken the other
    way), delvto (threshold moved by alter of delvto, not by a gate source) or single (the
    nominal copy alone). more holds further (slew, load, window) runs of the same netlist, each
    with its sources and loads altered and its waveforms in a table of its own. kept names the
    transistors that get copies, all of them unless given."""
    shape = chosen_shape() if shape is None else shape
    if kept is not None and len(edges) > 1:
        raise CellError(f"{cell.name} {state.key}: the kept transistors of one input edge can't serve both")
    vdd = kit.Corner.vdd
    sign = -1.0 if mode == "central" else 1.0
    variants, lines, alters, names, loads = [], [], [], [], []
    for index in _kept(cell, kept):
        if mode in ("one_sided", "central"):
            variants += _variant(cell, index, sign * GATE_STEP)
    for input_edge in edges:
        for copy, index, parameter in copies(cell, mode, kept):
            name = copy_name(copy, input_edge)
            subcircuit = cell.name
            if parameter == "delvto" and mode != "delvto":
                subcircuit = f"{cell.name}__gate_{index}"
            lines += [f"x{name} {_nets(cell, state, name, input_net(input_edge))} {subcircuit}",
                      f"c{name} y_{name} 0 {load_pf * 1e-12:.6e}"]
            loads.append(f"c{name}")
            if parameter is not None and (parameter != "delvto" or mode == "delvto"):
                path = _instance_path(name, cell.transistors[index])
                alters.append(f"let base_{name} = {path}[{parameter}]")
                if parameter == "w":
                    alters.append(f"alter {path}[w] = base_{name} * {1 + sign * WIDTH_SHARE:g}")
                elif parameter == "delvto":
                    step = sign * GATE_STEP * _delvto_sign(cell.transistors[index].device)
                    alters.append(f"alter {path}[delvto] = base_{name} + {step:g}")
                else:
                    step = {"factuo": sign * FACTUO_STEP, "l": sign * LENGTH_STEP}[parameter]
                    alters.append(f"alter {path}[{parameter}] = base_{name} + {step:g}")
            names.append(f"v(y_{name})")
    vectors = " ".join([f"v({input_net(input_edge)})" for input_edge in edges] + names)

    # Each further run alters the loads and the input sources and starts again from its own DC
    # operating point, so that it gives what a netlist of its own would give without loading
    # the models and the copies again.
    runs = []
    for number, (slew, load, timing) in enumerate(((slew_ns, load_pf, window),) + tuple(more)):
        if number:
            runs += [f"alter {name} = {load * 1e-12:.6e}" for name in loads]
            for line in sources(shape, slew * 1e-9, timing, vdd, edges):
                source, _, _, points = line.split(" ", 3)
                runs.append(f"alter @{source}[pwl] = [ {points[len('pwl('):-1]} ]")
        runs += [f"tran {timing.maximum:.3e} {timing.stop:.6e} 0 {timing.maximum:.3e}",
                 f"wrdata {wave_table(number)} {vectors}"]
    fields = {
        "cell": cell.name, "state": state.key, "slew": spice.number(slew_ns), "load": spice.number(load_pf),
        "count": len(copies(cell, mode, kept)) * len(edges), "edges": " and ".join(edges), "runs_count": 1 + len(more),
        "library": str(kit.mos_lib()), "section": kit.Corner.section,
        "netlist": included(cell), "temp": spice.number(kit.Corner.temp),
        "vdd": spice.number(vdd), "sources": "\n".join(sources(shape, slew_ns * 1e-9, window, vdd, edges)),
        "variants": "\n".join(variants) if variants else "* none",
        "copies": "\n".join(lines), "alters": "\n".join(alters) if alters else "* none", "runs": "\n".join(runs),
    }
    name = (f"cell_{cell.name}_{_tag(state.key)}_s{spice.number(slew_ns)}_c{spice.number(load_pf)}_"
            f"{edge_tag(edges)}_{mode}{label}" + (f"_{1 + len(more)}" if more else ""))
    return spice.Deck(name, spice.template("cell_sensitivity.sp").substitute(fields),
                      tables=tuple(wave_table(number) for number in range(1 + len(more))))


def wave_table(number):
    return f"waves_{number}.txt"


def _delvto_sign(device):
    """Sign of the delvto step that raises the threshold magnitude as a positive gate source
    does for a PMOS and a negative one for an NMOS: the gate-source copies move the PMOS
    threshold up and the NMOS threshold down, and the alter copies must match them."""
    return 1.0 if device == "sg13_lv_pmos" else -1.0


def _tag(key):
    return re.sub(r"[^A-Za-z0-9]+", "_", key).strip("_")


def probe_deck(cell, state, points, shape=None):
    """Nominal copies of one state, one on each input edge, run once for each point with the
    sources and loads altered between runs, each run in a window of its own."""
    shape = chosen_shape() if shape is None else shape
    vdd = kit.Corner.vdd
    lines, runs, names = [], [], []
    copy = {input_edge: copy_name("p", input_edge) for input_edge in INPUT_EDGES}
    for number, (slew, load) in enumerate(points):
        span = edge.duration(shape, slew * 1e-9) + PROBE_DRIVE * load * 1e-12 + PROBE_FLOOR
        maximum = 2 * span / PROBE_STEPS
        window = Timing(LEAD_STEPS * maximum, span, maximum, edge.duration(shape, slew * 1e-9))
        if number:
            runs += [f"alter c{copy[input_edge]} = {load * 1e-12:.6e}" for input_edge in INPUT_EDGES]
            for line in sources(shape, slew * 1e-9, window, vdd):
                source, _, _, corners = line.split(" ", 3)
                runs.append(f"alter @{source}[pwl] = [ {corners[len('pwl('):-1]} ]")
        else:
            lines += sources(shape, slew * 1e-9, window, vdd)
            for input_edge in INPUT_EDGES:
                lines += [f"x{copy[input_edge]} {_nets(cell, state, copy[input_edge], input_net(input_edge))} "
                          f"{cell.name}", f"c{copy[input_edge]} y_{copy[input_edge]} 0 {load * 1e-12:.6e}"]
        runs.append(f"tran {maximum:.3e} {window.stop:.6e} 0 {maximum:.3e}")
        for input_edge in INPUT_EDGES:
            result = copy_name(f"p{number}", input_edge)
            runs += _measures(copy[input_edge], state, input_edge, window, vdd, input_net(input_edge), result)
            names += measure_names(result, state, input_edge)
    fields = {"cell": cell.name, "state": state.key, "count": len(points), "library": str(kit.mos_lib()),
              "section": kit.Corner.section, "netlist": included(cell),
              "temp": spice.number(kit.Corner.temp), "vdd": spice.number(vdd), "copies": "\n".join(lines),
              "runs": "\n".join(runs)}
    first = points[0]
    return spice.Deck(f"probe_{cell.name}_{_tag(state.key)}_s{spice.number(first[0])}_c{spice.number(first[1])}_"
                      f"{len(points)}",
                      spice.template("cell_probe.sp").substitute(fields), values=tuple(names))


def read_probe(values, state, number, where):
    found = {}
    for input_edge in INPUT_EDGES:
        found.update(read_copy(values, copy_name(f"p{number}", input_edge), where,
                               edge_quantities(state, input_edge)))
    return found


WAVES = wave_table(0)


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
    fit = [float(value) for value in np.linalg.solve(np.vander(position), signed[low:high])]

    def cubic(at):
        value = 0.0
        for coefficient in fit:
            value = value * at + coefficient
        return value

    # bisection to a 2^-50 share of the step
    left, right = 0.0, 1.0
    at_left = cubic(left)
    for _ in range(50):
        middle = (left + right) / 2
        at_middle = cubic(middle)
        if (at_middle >= 0) == (at_left >= 0):
            left, at_left = middle, at_middle
        else:
            right = middle
    return float(times[index] + (left + right) / 2 * scale)


def measure(columns, run, state, window, where, vdd=None):
    """Delay and transition of every copy of one run from its waveforms, by the library's
    thresholds; run holds (copy, input edge) pairs, and values are named as ngspice meas lines
    would name them."""
    vdd = kit.Corner.vdd if vdd is None else vdd
    if "time" not in columns:
        raise CellError(f"{where}: the waveforms hold no time column")
    times = columns["time"]
    if len(times) < 4 or np.any(np.diff(times) <= 0):
        raise CellError(f"{where}: the time column does not rise through four points or more")
    values, inputs = {}, {}
    for copy, input_edge in run:
        source = f"v({input_net(input_edge)})"
        name = f"v(y_{copy})"
        for column in (source, name):
            if column not in columns:
                raise CellError(f"{where}: no waveform {column}")
        output = columns[name]
        out = output_edge(state, input_edge)
        rising = out == "rise"
        if source not in inputs:
            inputs[source] = _crossing(times, columns[source], DELAY_SHARE * vdd, window.start, input_edge == "rise",
                                       where)
        input_time = inputs[source]
        values[f"{SHORT['cell_' + out]}_{copy}"] = (
            _crossing(times, output, DELAY_SHARE * vdd, window.start, rising, where) - input_time)
        low = _crossing(times, output, SLEW_LOWER * vdd, window.start, rising, where)
        high = _crossing(times, output, SLEW_UPPER * vdd, window.start, rising, where)
        values[f"{SHORT[out + '_transition']}_{copy}"] = (high - low) if rising else (low - high)
    return values


def run_values(cell, state, result, window, mode, edges, number=0, kept=None):
    return measure(result.tables[wave_table(number)], run_copies(cell, mode, edges, kept), state, window,
                   f"{result.deck.name} run {number}" if number else result.deck.name)


def read_copy(values, copy, where, quantities=QUANTITIES):
    found = {}
    for quantity in quantities:
        name = f"{SHORT[quantity]}_{copy}"
        if name not in values:
            raise CellError(f"{where}: no {name}")
        value = values[name]
        if not math.isfinite(value) or value <= 0:
            raise CellError(f"{where}: {name} = {value} is not a positive time")
        found[quantity] = value
    return found


def read_nominal(values, state, edges, where):
    """The nominal copy's delay and transition of each input edge of a run."""
    found = {}
    for input_edge in edges:
        found.update(read_copy(values, copy_name("nom", input_edge), where, edge_quantities(state, input_edge)))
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


def derivatives(cell, state, values, where, mode="one_sided", edges=INPUT_EDGES, kept=None):
    """Nominal values (s) and derivatives (s per unit) of one sensitivity run, as a dict of the
    quantities that its input edges measure and an array of quantity, transistor and parameter
    whose other rows, and the rows of transistors that were not kept, are zero."""
    nominal = read_nominal(values, state, edges, where)
    sign = -1.0 if mode == "central" else 1.0
    result = np.zeros((len(QUANTITIES), len(cell.transistors), len(PARAMETERS)))
    for input_edge in edges:
        quantities = edge_quantities(state, input_edge)
        for copy, index, parameter in copies(cell, mode, kept)[1:]:
            moved = read_copy(values, copy_name(copy, input_edge), where, quantities)
            step = sign * parameter_step(cell, index, parameter)
            for quantity in quantities:
                result[QUANTITIES.index(quantity), index, PARAMETERS.index(parameter)] = (
                    (moved[quantity] - nominal[quantity]) / step)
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


TABLES = QUANTITIES + tuple(f"sigma_{quantity}" for quantity in QUANTITIES)


def largest(tables):
    """The largest value at each point of a list of equal-shaped tables."""
    stack = np.asarray(tables, dtype=float)
    if stack.ndim < 2 or len(stack) == 0:
        raise CellError("no state to choose from")
    if not np.all(np.isfinite(stack)):
        raise CellError("a table holds a value that is not a finite number")
    return np.max(stack, axis=0)


def default_arc(states):
    """Tables of a pin pair's default group: each of the eight tables holds the largest value
    over the pin's states at each point. A table that followed the slowest state would jump
    where the slowest state changes, which no refinement of the index could meet."""
    return {name: largest([table[name] for table in states.values()]) for name in TABLES}


def default_arcs(every, states):
    """The default arc of each pin whose states, every[pin], are all among those at hand."""
    return {pin: default_arc({key: states[key] for key in keys}) for pin, keys in every.items()
            if keys and all(key in states for key in keys)}


def pins_of(cell):
    """The states of each pin, for the pins whose every state this run characterises."""
    keys = [state.key for state in cell.states()]
    every = {pin: [state.key for state in cell.function.states() if state.pin == pin] for pin in cell.ports.inputs}
    return {pin: found for pin, found in every.items() if found and all(key in keys for key in found)}


@dataclass
class Measured:
    nominal: dict
    derivatives: np.ndarray
    keys: dict
    seconds: float


@dataclass
class Ledger:
    """Every run of the step, for the report and the budget."""
    groups: list = field(default_factory=list)

    def add(self, name, results, copies=0, wall=0.0):
        self.groups.append({"group": name, "decks": len(results), "wall_seconds": wall, "copies": copies,
                            **spice.cost(results)})
        return results


def _run(runner, ledger, name, decks, progress, copies=0):
    if not decks:
        return []
    started = time.monotonic()
    results = runner.run(decks, progress(name) if progress else None)
    return ledger.add(name, results, copies, time.monotonic() - started)


@dataclass
class Store:
    """Every result of the step by (cell, state key, point): probes, runs of the whole
    sensitivity netlist at the screen points, sensitivity runs and one-copy runs."""
    probes: dict = field(default_factory=dict)
    screen: dict = field(default_factory=dict)
    sensitivity: dict = field(default_factory=dict)
    nominal: dict = field(default_factory=dict)


def _probe(wanted, store, runner, ledger, progress, label):
    decks, owners = [], []
    for (cell, key), points in wanted.items():
        unprobed = sorted(dict.fromkeys(point for point in points if (cell.name, key, point) not in store.probes))
        for start in range(0, len(unprobed), PROBE_POINTS):
            chunk = unprobed[start:start + PROBE_POINTS]
            decks.append(probe_deck(cell, cell.state(key), chunk))
            owners.append((cell, key, chunk))
    for result, (cell, key, points) in zip(_run(runner, ledger, f"probes, {label}", decks, progress,
                                                2 * sum(len(points) for _, _, points in owners)), owners):
        for number, point in enumerate(points):
            store.probes[(cell.name, key, point)] = read_probe(result.values, cell.state(key), number,
                                                               result.deck.name)


def run_sensitivities(wanted, store, runner, ledger, progress, label, estimate=None, whole=False):
    """Sensitivity runs at the points of wanted, {(cell, key, input edge): [points]}: one netlist
    for each point and input edge, with copies of the transistors that the cell keeps for that
    state and input edge, or of all of them where whole is set, as at the screen points.
    estimate(cell, key, input edge, point) gives the delay and transition that set a window, or
    None where a probe must find them."""
    target = store.screen if whole else store.sensitivity
    probes = {}
    for (cell, key, input_edge), points in wanted.items():
        for point in points:
            if estimate is None or estimate(cell.name, key, input_edge, point) is None:
                probes.setdefault((cell, key), []).append(point)
    _probe(probes, store, runner, ledger, progress, label)
    decks, owners = [], []
    for (cell, key, input_edge), points in wanted.items():
        state = cell.state(key)
        runs = []
        for point in sorted(dict.fromkeys(points)):
            if (cell.name, key, input_edge, point) in target:
                continue
            found = estimate(cell.name, key, input_edge, point) if estimate else None
            runs.append((point, timing(state, point[0], found or store.probes[(cell.name, key, point)],
                                       edges=(input_edge,))))
        for start in range(0, len(runs), RUNS_PER_DECK):
            group = runs[start:start + RUNS_PER_DECK]
            (first, window), rest = group[0], group[1:]
            decks.append(sensitivity_deck(cell, state, *first, window, (input_edge,), label="_whole" if whole else "",
                                          more=[(*point, timing) for point, timing in rest],
                                          kept=kept_of(cell, key, input_edge, whole)))
            owners.append((cell, key, input_edge, group))
    copies_run = sum(len(copies(cell, "one_sided", kept_of(cell, key, input_edge, whole))) * len(group)
                     for cell, key, input_edge, group in owners)
    for result, (cell, key, input_edge, group) in zip(
            _run(runner, ledger, f"{'screen' if whole else 'sensitivity'}, {label}", decks, progress, copies_run),
            owners):
        kept = kept_of(cell, key, input_edge, whole)
        for number, (point, window) in enumerate(group):
            values = run_values(cell, cell.state(key), result, window, "one_sided", (input_edge,), number, kept)
            nominal, derivative = derivatives(cell, cell.state(key), values, result.deck.name, edges=(input_edge,),
                                              kept=kept)
            target[(cell.name, key, input_edge, point)] = Measured(
                nominal, derivative, {input_edge: f"{result.key}/{number}"}, result.seconds / len(group))


def kept_of(cell, key, input_edge, whole=False):
    """The transistors that get copies in the sensitivity netlists of one state and input edge:
    all of them for a whole netlist, else those that the screen kept."""
    if whole:
        return None
    if (key, input_edge) not in cell.kept:
        raise CellError(f"{cell.name} {key}, input {input_edge}: no screen has chosen the transistors of its "
                        "sensitivity netlists")
    return cell.kept[(key, input_edge)]


def screen_points(cell):
    """The middle and the four corners of the kit's index, where the whole sensitivity netlist of
    every state and input edge runs before its index."""
    slews, loads = SLEW_INDEX, cell.kit_loads
    return [middle_point(cell), (slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]),
            (slews[-1], loads[-1])]


def held_off(parts, sigmas, quantities, candidates=None):
    """The largest share of each transistor in the variance of each of the quantities over the
    derivative arrays of parts, and the transistors among candidates, all unless given, whose
    largest share stays below LEAVE_OUT_SHARE, taken in order of rising share while their sum
    stays below LEFT_OUT_TOTAL. A quantity without a positive variance fails, since its shares say
    nothing."""
    if not parts:
        raise CellError("the screen has no run to choose the transistors from")
    rows = [QUANTITIES.index(quantity) for quantity in quantities]
    largest = None
    for derivative in parts:
        derivative = np.asarray(derivative, dtype=float)
        if derivative.shape[-2:] != np.shape(sigmas):
            raise CellError(f"{derivative.shape} derivatives against {np.shape(sigmas)} sigmas in the screen")
        spread = sigma(derivative, sigmas)[rows]
        if np.any(spread <= 0):
            raise CellError(f"the screen found no variance of {', '.join(quantities)} to share out")
        split = shares(derivative, sigmas)[rows].sum(axis=-1).max(axis=0)
        largest = split if largest is None else np.maximum(largest, split)
    every = range(len(largest))
    candidates = list(every if candidates is None else candidates)
    if any(index not in every for index in candidates) or len(set(candidates)) != len(candidates):
        raise CellError(f"the candidates {candidates} are not distinct indexes of {len(largest)} transistors")
    left, total = [], 0.0
    for index in sorted((index for index in candidates if largest[index] < LEAVE_OUT_SHARE),
                        key=lambda index: (largest[index], index)):
        if total + largest[index] >= LEFT_OUT_TOTAL:
            break
        left.append(int(index))
        total += largest[index]
    return largest, tuple(sorted(left))


def screen(cell_list, store, sigmas, runner, ledger, progress):
    """Runs the whole sensitivity netlist of every state and input edge at the screen points, and
    keeps for its index every transistor that held_off does not leave out."""
    wanted = {(cell, state.key, input_edge): screen_points(cell) for cell in cell_list for state in cell.states()
              for input_edge in INPUT_EDGES}
    run_sensitivities(wanted, store, runner, ledger, progress, "whole netlists", whole=True)
    for (cell, key, input_edge), points in wanted.items():
        parts = [store.screen[(cell.name, key, input_edge, point)].derivatives for point in points]
        candidates = candidates_of(cell, key)
        largest, left = held_off(parts, sigmas[cell.name], edge_quantities(cell.state(key), input_edge), candidates)
        cell.kept[(key, input_edge)] = tuple(index for index in range(len(cell.transistors)) if index not in left)
        cell.screen_parts[(key, input_edge)] = np.array(parts)
        cell.screen.setdefault(key, {})[input_edge] = {
            "points": [list(point) for point in points],
            "largest_share": {transistor.name: float(share) for transistor, share in zip(cell.transistors, largest)},
            "left_out": [cell.transistors[index].name for index in left],
            "pin_driven": [transistor.name for index, transistor in enumerate(cell.transistors)
                           if index not in candidates],
            "left_out_share": float(sum(largest[index] for index in left)),
            "copies": len(copies(cell, "one_sided", cell.kept[(key, input_edge)])),
            "whole_copies": len(copies(cell, "one_sided"))}


def candidates_of(cell, key):
    """The transistors that may be left out of the netlists of a state: those whose gate the
    switching pin does not drive."""
    pin = cell.state(key).pin.lower()
    return [index for index, transistor in enumerate(cell.transistors) if transistor.gate.lower() != pin]


def both_edges(parts):
    """One record of both input edges from the records of each."""
    nominal, total, keys, seconds = {}, 0.0, {}, 0.0
    for part in parts:
        nominal.update(part.nominal)
        total = total + part.derivatives
        keys.update(part.keys)
        seconds += part.seconds
    return Measured(nominal, total, keys, seconds)


def measured_at(store, cell, key, point):
    return both_edges([store.sensitivity[(cell, key, input_edge, point)] for input_edge in INPUT_EDGES])


def run_nominal(wanted, store, surfaces, runner, ledger, progress, label):
    """One-copy runs at the points of wanted, {(cell, key, input edge): [points]}. Each window
    follows the rule on the nominal values of the state's sensitivity runs, read between their
    points, so that these runs need no probe."""
    decks, owners = [], []
    for (cell, key, input_edge), points in wanted.items():
        state = cell.state(key)
        runs = [(point, timing(state, point[0], surfaces[cell.name][key].nominal_at(*point), edges=(input_edge,)))
                for point in sorted(dict.fromkeys(points)) if (cell.name, key, input_edge, point) not in store.nominal]
        for start in range(0, len(runs), RUNS_PER_DECK):
            group = runs[start:start + RUNS_PER_DECK]
            (first, window), rest = group[0], group[1:]
            decks.append(sensitivity_deck(cell, state, *first, window, (input_edge,), "single",
                                          more=[(*point, timing) for point, timing in rest]))
            owners.append((cell, key, input_edge, group))
    for result, (cell, key, input_edge, group) in zip(
            _run(runner, ledger, f"nominal, {label}", decks, progress, sum(len(group) for *_, group in owners)),
            owners):
        for number, (point, window) in enumerate(group):
            values = run_values(cell, cell.state(key), result, window, "single", (input_edge,), number)
            store.nominal[(cell.name, key, input_edge, point)] = (
                read_nominal(values, cell.state(key), (input_edge,), result.deck.name), f"{result.key}/{number}")


def input_edge_for(state, out_edge):
    """The input edge whose output edge, in this state, is out_edge."""
    for input_edge in INPUT_EDGES:
        if output_edge(state, input_edge) == out_edge:
            return input_edge
    raise CellError(f"no input edge of {state.key} gives an output {out_edge}")


def edge_of(quantity):
    """The output edge of a delay or transition."""
    return quantity[len("cell_"):] if quantity.startswith("cell_") else quantity.split("_")[0]


def output_tables(out_edge):
    """The four tables of one output edge: delay, transition and their sigmas."""
    return (f"cell_{out_edge}", f"{out_edge}_transition", f"sigma_cell_{out_edge}", f"sigma_{out_edge}_transition")


def sensitivity_judge(sigmas, quantities=QUANTITIES):
    """Error of the sigma from interpolated derivatives against the sigma from a direct run, over
    the sensitivity allowance of the direct sigma, for each of the quantities. The allowance is
    the share of the sigma's interpolation budget that the sensitivities may take, so it is held
    on the sigma that they give."""
    rows = [QUANTITIES.index(quantity) for quantity in quantities]

    def judge(interpolated, direct):
        found = sigma(interpolated, sigmas)[rows]
        reference = sigma(direct, sigmas)[rows]
        return SENSITIVITY_BOUND.ratio(found - reference, reference)

    def detail(interpolated, direct, index):
        number = rows[index[0]]
        found, reference = sigma(interpolated, sigmas)[number], sigma(direct, sigmas)[number]
        apart = sigma(np.asarray(interpolated) - np.asarray(direct), sigmas)[number]
        return {"quantity": QUANTITIES[number], "error_ps": float((found - reference) * 1e12),
                "sigma_ps": float(reference * 1e12), "share": float((found - reference) / reference),
                "difference_ps": float(apart * 1e12)}
    return judge, detail


def liberty_judge(rows, out_edge):
    """Errors of bilinear interpolation of the four tables of one output edge, for every row
    (states, then default arcs), over their allowances: the delay bound for the delay and
    transition, the written-sigma bound for their sigmas."""
    names = output_tables(out_edge)

    def judge(interpolated, direct):
        interpolated, direct = np.asarray(interpolated), np.asarray(direct)
        return np.concatenate([DELAY_BOUND.ratio(interpolated[:, :2] - direct[:, :2], direct[:, :2]),
                               SIGMA_BOUND.ratio(interpolated[:, 2:] - direct[:, 2:], direct[:, 2:])], axis=1)

    def detail(interpolated, direct, index):
        row, column = index
        error = float(np.asarray(interpolated)[row, column] - np.asarray(direct)[row, column])
        reference = float(np.asarray(direct)[row, column])
        return {"row": rows[row], "quantity": names[column], "error_ps": error * 1e12,
                "value_ps": reference * 1e12, "share": error / reference}
    return judge, detail


class SensitivitySurface:
    """The signed derivatives of one state and input edge on their own index, with the nominal
    values of the same runs, read anywhere by the monotone cubic in the logarithm of slew and
    load."""

    def __init__(self, slews, loads, table, nominal):
        self.slews, self.loads = tuple(float(value) for value in slews), tuple(float(value) for value in loads)
        self.table = np.asarray(table, dtype=float)
        self.nominal = np.asarray(nominal, dtype=float)

    def _read(self, table, slew, load):
        try:
            return lookup.cubic(self.slews, self.loads, table, slew, load)
        except lookup.TableError as error:
            raise CellError(f"sensitivities at {slew:g} ns and {load:g} pF: {error}") from None

    def at(self, slew, load):
        return self._read(self.table, slew, load)

    def nominal_at(self, slew, load):
        return self._read(self.nominal, slew, load)


class StateSurface:
    """The derivatives of one state, the sum of the surfaces of its two input edges, each of
    which holds the rows of its own delay and transition alone."""

    def __init__(self, edges):
        if sorted(edges) != sorted(INPUT_EDGES):
            raise CellError(f"a state needs the sensitivities of both input edges, not of {', '.join(edges)}")
        self.edges = edges

    def at(self, slew, load):
        return sum(self.edges[input_edge].at(slew, load) for input_edge in INPUT_EDGES)

    def nominal_at(self, slew, load):
        """Nominal delays and transitions of both edges, as the window rule reads a probe."""
        values = sum(self.edges[input_edge].nominal_at(slew, load) for input_edge in INPUT_EDGES)
        return dict(zip(QUANTITIES, (float(value) for value in values)))


def nominal_row(measured):
    """The nominal values of a run as a row over QUANTITIES, zero where the run has none."""
    return np.array([measured.nominal.get(quantity, 0.0) for quantity in QUANTITIES])


def liberty_rows(cell):
    pins = pins_of(cell)
    return [state.key for state in cell.states()] + [f"default.{pin}" for pin in pins]


def liberty_value(cell, out_edge, point, store, surfaces, sigmas):
    """The four values of one output edge for every row at one point: delay and transition of
    the one-copy runs, sigma from the interpolated sensitivities, and each default arc the
    largest over its states."""
    delay, transition = f"cell_{out_edge}", f"{out_edge}_transition"
    rows = {}
    for state in cell.states():
        nominal, _ = store.nominal[(cell.name, state.key, input_edge_for(state, out_edge), point)]
        spread = sigma(surfaces[state.key].at(*point), sigmas)
        rows[state.key] = [nominal[delay], nominal[transition], spread[QUANTITIES.index(delay)],
                           spread[QUANTITIES.index(transition)]]
        if not np.all(np.isfinite(rows[state.key])):
            raise CellError(f"{cell.name} {state.key}: a {out_edge} value at {point[0]:g} ns and {point[1]:g} pF "
                            f"is not finite")
    for pin, keys in pins_of(cell).items():
        rows[f"default.{pin}"] = list(np.max([rows[key] for key in keys], axis=0))
    return np.array([rows[row] for row in liberty_rows(cell)])


def characterise(cell_list, constants, runner, ledger, progress=None, start=None):
    """Refine each state's sensitivity index, then each cell's Liberty index, in rounds that run
    every cell's points together. Each index starts from the kit's axes, or from start where it
    names the index."""
    start = start or {}
    store = Store()
    sigmas = {cell.name: parameter_sigmas(cell, constants) for cell in cell_list}
    cells_by_name = {cell.name: cell for cell in cell_list}
    counter = {"sensitivity": 0, "liberty": 0}
    screen(cell_list, store, sigmas, runner, ledger, progress)

    values, refinements, progress_of = {}, {}, {}
    for cell in cell_list:
        for state in cell.states():
            for input_edge in INPUT_EDGES:
                judge, detail = sensitivity_judge(sigmas[cell.name], edge_quantities(state, input_edge))
                name = (cell.name, state.key, input_edge)
                slews, loads = start.get(name, (cell.slews, cell.kit_loads))
                values[name] = {}
                progress_of[name] = refine.Outcome(slews, loads)
                refinements[name] = refine.refine(slews, loads, values[name], refine.cubic, judge, SENSITIVITY_LIMITS,
                                                  detail, refine.geometric_midpoint, progress_of[name])

    # Once an index has been checked, its runs are read between their points for the windows of
    # the next ones, so that only the first round needs probes.
    def estimate(cell, key, input_edge, point):
        outcome = progress_of[(cell, key, input_edge)]
        if not outcome.checks:
            return None
        table = refine.stack(outcome.slews, outcome.loads,
                             {grid: nominal_row(store.sensitivity[(cell, key, input_edge, grid)])
                              for grid in refine.grid_points(outcome.slews, outcome.loads)})
        return dict(zip(QUANTITIES, refine.cubic(outcome.slews, outcome.loads, table, point)))

    def fill_sensitivity(wanted):
        counter["sensitivity"] += 1
        request = {(cells_by_name[cell], key, input_edge): points for (cell, key, input_edge), points in wanted.items()}
        run_sensitivities(request, store, runner, ledger, progress, f"batch {counter['sensitivity']}", estimate)
        for name, points in wanted.items():
            for point in points:
                values[name][point] = store.sensitivity[name[:3] + (point,)].derivatives

    sensitivity = refine.drive(refinements, fill_sensitivity)
    surfaces = {}
    for (cell, key, input_edge), outcome in sensitivity.items():
        cells_by_name[cell].sensitivity_index.setdefault(key, {})[input_edge] = (outcome.slews, outcome.loads)
        found = {point: store.sensitivity[(cell, key, input_edge, point)] for point in
                 refine.grid_points(outcome.slews, outcome.loads)}
        surfaces.setdefault(cell, {}).setdefault(key, {})[input_edge] = SensitivitySurface(
            outcome.slews, outcome.loads, refine.stack(outcome.slews, outcome.loads, values[(cell, key, input_edge)]),
            refine.stack(outcome.slews, outcome.loads, {point: nominal_row(run) for point, run in found.items()}))
    surfaces = {cell: {key: StateSurface(edges) for key, edges in found.items()} for cell, found in surfaces.items()}

    # a cell whose sensitivities miss is left out, and its Liberty index is not refined
    liberty_values, refinements = {}, {}
    for cell in cell_list:
        if not all(sensitivity[(cell.name, state.key, input_edge)].met for state in cell.states()
                   for input_edge in INPUT_EDGES):
            continue
        for out_edge in OUTPUT_EDGES:
            name = (cell.name, out_edge)
            slews, loads = start.get(name, (cell.slews, cell.kit_loads))
            liberty_values[name] = {}
            judge, detail = liberty_judge(liberty_rows(cell), out_edge)
            refinements[name] = refine.refine(slews, loads, liberty_values[name], refine.bilinear, judge,
                                              LIBERTY_LIMITS, detail)

    def fill_liberty(wanted):
        counter["liberty"] += 1
        request = {}
        for (cell, out_edge), points in wanted.items():
            for state in cells_by_name[cell].states():
                request.setdefault((cells_by_name[cell], state.key, input_edge_for(state, out_edge)), []).extend(points)
        run_nominal(request, store, surfaces, runner, ledger, progress, f"batch {counter['liberty']}")
        for (cell, out_edge), points in wanted.items():
            for point in points:
                liberty_values[(cell, out_edge)][point] = liberty_value(cells_by_name[cell], out_edge, point, store,
                                                                        surfaces[cell], sigmas[cell])

    liberty = refine.drive(refinements, fill_liberty)
    for (cell, out_edge), outcome in liberty.items():
        cells_by_name[cell].liberty_index[out_edge] = (outcome.slews, outcome.loads)
    return store, {"sensitivity": sensitivity, "liberty": liberty}, surfaces, sigmas


def state_tables(cell, key, store, surface, sigmas):
    """The eight tables of one state, those of each output edge on that edge's Liberty index,
    with the runner's key of every one-copy run."""
    state = cell.state(key)
    found = {}
    for out_edge in OUTPUT_EDGES:
        slews, loads = cell.liberty_index[out_edge]
        input_edge = input_edge_for(state, out_edge)
        names = output_tables(out_edge)
        shape = (len(slews), len(loads))
        tables = {name: np.zeros(shape) for name in names}
        keys = np.empty(shape, dtype=object)
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                nominal, run_key = store.nominal[(cell.name, key, input_edge, (slew, load))]
                spread = sigma(surface.at(slew, load), sigmas)
                tables[names[0]][row, column] = nominal[names[0]]
                tables[names[1]][row, column] = nominal[names[1]]
                tables[names[2]][row, column] = spread[QUANTITIES.index(names[0])]
                tables[names[3]][row, column] = spread[QUANTITIES.index(names[1])]
                keys[row, column] = run_key
        found.update(tables)
        found[f"keys_{out_edge}"] = keys.astype(str)
    return found


def tables(cell, store, surfaces, sigmas):
    states = {state.key: state_tables(cell, state.key, store, surfaces[state.key], sigmas)
              for state in cell.states()}
    return states, default_arcs(pins_of(cell), states)


def middle_point(cell):
    """The point of the report's trace tables and of the second simulations: the fourth value
    of the slew index and of the kit's load index, which refinement never moves."""
    return (SLEW_INDEX[3], cell.kit_loads[3])


def smallest_point(cell):
    return (SLEW_INDEX[0], cell.kit_loads[0])


def cut_point(cell):
    """A point of the kit's index that the screen does not run, where the kept transistors are held
    against the whole netlist: a slow input and a light load, where the output follows the input."""
    return (SLEW_INDEX[5], cell.kit_loads[1])


def second_simulations(cell, store, sigmas, runner, ledger, progress):
    """One-sided against central differences, the gate source against an alter of delvto, and
    the many-copy nominal against a single copy at a 1 ps maximum step, at the middle point of
    the cell's first state; and, for every state at its smallest and middle point, the window
    rule against a window three times as long, and at a point of the kit's index that the screen did
    not run the netlists of the kept transistors against the whole netlist."""
    state = cell.states()[0]
    point = middle_point(cell)
    probe = store.probes[(cell.name, state.key, point)]
    decks, owners = [], []
    for mode in ("central", "delvto"):
        for input_edge in INPUT_EDGES:
            window = timing(state, point[0], probe, edges=(input_edge,))
            decks.append(sensitivity_deck(cell, state, *point, window, (input_edge,), mode,
                                          kept=kept_of(cell, state.key, input_edge)))
            owners.append(("second", state, point, mode, (input_edge,), window))
    rule = timing(state, point[0], probe)
    fine = Timing(rule.start, rule.settle, FINE_STEP, rule.length)
    decks.append(sensitivity_deck(cell, state, *point, fine, INPUT_EDGES, "single", label="_fine"))
    owners.append(("second", state, point, "single", INPUT_EDGES, fine))
    for other in cell.states():
        for place in (smallest_point(cell), point):
            for input_edge in INPUT_EDGES:
                window = timing(other, place[0], store.probes[(cell.name, other.key, place)],
                                edges=(input_edge,)).longer()
                decks.append(sensitivity_deck(cell, other, *place, window, (input_edge,), label="_longer",
                                              kept=kept_of(cell, other.key, input_edge)))
                owners.append(("settled", other, place, "one_sided", (input_edge,), window))
        place = cut_point(cell)
        for input_edge in INPUT_EDGES:
            window = timing(other, place[0], store.probes[(cell.name, other.key, place)], edges=(input_edge,))
            decks.append(sensitivity_deck(cell, other, *place, window, (input_edge,), label="_whole"))
            owners.append(("whole", other, place, "one_sided", (input_edge,), window))
    results = _run(runner, ledger, f"second simulations, {cell.name}", decks, progress)

    found = {}
    for result, (kind, owner, place, mode, edges, window) in zip(results, owners):
        kept = None if mode == "single" or kind == "whole" else kept_of(cell, owner.key, edges[0])
        values = run_values(cell, owner, result, window, mode, edges, kept=kept)
        if mode == "single":
            found[(kind, owner.key, place, mode)] = read_nominal(values, owner, edges, result.deck.name)
            continue
        nominal, derivative = derivatives(cell, owner, values, result.deck.name, mode, edges, kept)
        entry = found.setdefault((kind, owner.key, place, mode), [{}, 0.0])
        entry[0].update(nominal)
        entry[1] = entry[1] + derivative

    one_sided = measured_at(store, cell.name, state.key, point)
    central = (one_sided.derivatives + found[("second", state.key, point, "central")][1]) / 2
    altered = found[("second", state.key, point, "delvto")][1]
    single = found[("second", state.key, point, "single")]
    record = compare_second(cell.name, state.key, point, one_sided, central, altered, single, sigmas)
    settled = []
    for other in cell.states():
        for place in (smallest_point(cell), point):
            nominal, derivative = found[("settled", other.key, place, "one_sided")]
            settled.append(compare_settled(other.key, place, measured_at(store, cell.name, other.key, place),
                                           Measured(nominal, derivative, {}, 0.0), sigmas))
    record["settled"] = settled
    place = cut_point(cell)
    cut = []
    for other in cell.states():
        nominal, derivative = found[("whole", other.key, place, "one_sided")]
        cut.append(compare_cut(other.key, place, measured_at(store, cell.name, other.key, place),
                               Measured(nominal, derivative, {}, 0.0), sigmas))
    record["cut"] = cut
    record["met"] = record["met"] and all(item["met"] for item in settled + cut)
    return record


def compare_cut(key, point, kept, whole, sigmas):
    """The sigma of the netlists of the kept transistors against that of the whole netlist at one
    point, within the allowance for finite differences."""
    spread = _worst_relative(sigma(kept.derivatives, sigmas), sigma(whole.derivatives, sigmas))
    return {"state": key, "slew_ns": point[0], "load_pf": point[1], "sigma": spread, "bound": SECOND_BOUND,
            "met": spread["error"] <= SECOND_BOUND}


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


def compare_settled(key, point, rule, longer, sigmas):
    """The window rule against a window three times as long at one point: nominal delays and
    transitions within the first share of SETTLED_BOUND, sigma within the second."""
    nominal = _worst_relative([rule.nominal[quantity] for quantity in QUANTITIES],
                              [longer.nominal[quantity] for quantity in QUANTITIES])
    spread = _worst_relative(sigma(rule.derivatives, sigmas), sigma(longer.derivatives, sigmas))
    return {"state": key, "slew_ns": point[0], "load_pf": point[1], "nominal": nominal, "sigma": spread,
            "bound": list(SETTLED_BOUND),
            "met": nominal["error"] <= SETTLED_BOUND[0] and spread["error"] <= SETTLED_BOUND[1]}


def _worst_relative(values, reference):
    values, reference = np.asarray(values, dtype=float), np.asarray(reference, dtype=float)
    if values.shape != reference.shape or not np.all(np.isfinite(values)) or np.any(reference <= 0):
        raise CellError("a second simulation has no positive reference to compare with")
    errors = (values - reference) / reference
    index = int(np.argmax(np.abs(errors)))
    return {"error": float(abs(errors[index])), "signed": float(errors[index]), "quantity": QUANTITIES[index]}
def write_npz(path, cell, states, defaults, surfaces, sigmas, record, more=None):
    arrays = {"meta": np.array(json.dumps(record, sort_keys=True, default=_plain)), **(more or {})}
    for out_edge in OUTPUT_EDGES:
        slews, loads = cell.liberty_index[out_edge]
        arrays[f"{out_edge}_slew_index"] = np.array(slews)
        arrays[f"{out_edge}_load_index"] = np.array(loads)
    for key, found in states.items():
        for name, table in found.items():
            arrays[f"{key}/{name}"] = table if name.startswith("keys") else table * 1e9
        for input_edge, surface in surfaces[key].edges.items():
            arrays[f"{key}/sensitivity_{input_edge}_slew_index"] = np.array(surface.slews)
            arrays[f"{key}/sensitivity_{input_edge}_load_index"] = np.array(surface.loads)
            arrays[f"{key}/sensitivity_{input_edge}"] = surface.table * 1e9
            arrays[f"{key}/sensitivity_{input_edge}_nominal"] = surface.nominal * 1e9
            arrays[f"{key}/screen_{input_edge}"] = cell.screen_parts[(key, input_edge)] * 1e9
    for pin, found in defaults.items():
        for name, table in found.items():
            arrays[f"default.{pin}/{name}"] = table * 1e9
    arrays["parameter_sigmas"] = np.asarray(sigmas)
    arrays["netlist_copy_equal"] = np.array(bool(record["netlist"]["equal"]))
    np.savez(path, **arrays)


def _checks(outcome):
    return [dict(check, worst=dict(check["worst"])) for check in outcome.checks]


def record_of(cell, sigmas, outcomes, second):
    sensitivity = {(state.key, input_edge): outcomes["sensitivity"][(cell.name, state.key, input_edge)]
                   for state in cell.states() for input_edge in INPUT_EDGES}
    liberty = {out_edge: outcomes["liberty"][(cell.name, out_edge)] for out_edge in OUTPUT_EDGES
               if (cell.name, out_edge) in outcomes["liberty"]}
    met = all(outcome.met for outcome in list(sensitivity.values()) + list(liberty.values())) and bool(liberty)
    reasons = [f"sensitivities of {key}, input {input_edge}: {outcome.reason}"
               for (key, input_edge), outcome in sensitivity.items() if not outcome.met]
    reasons += [f"Liberty index of the {out_edge} tables: {outcome.reason}" for out_edge, outcome in liberty.items()
                if not outcome.met]
    index = {}
    checks = {}
    for (key, input_edge), outcome in sensitivity.items():
        index.setdefault(key, {})[input_edge] = {"slews": list(outcome.slews), "loads": list(outcome.loads)}
        checks.setdefault(key, {})[input_edge] = _checks(outcome)
    return {
        "written_by": "jetty-sigma cells (jetty_sigma/cells.py); rerun the step, never edit this file",
        "cell": cell.name, "function": cell.function.liberty(), "inputs": list(cell.ports.inputs),
        "netlist": netlists.compare(cell.name, cell.text, cell.netlist).record(),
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
        "slew_index": list(cell.slews), "kit_load_index": list(cell.kit_loads),
        "liberty_index": {out_edge: {"slews": list(outcome.slews), "loads": list(outcome.loads)}
                          for out_edge, outcome in liberty.items()},
        "sensitivity_index": index, "sensitivity_checks": checks,
        "liberty_checks": {out_edge: _checks(outcome) for out_edge, outcome in liberty.items()},
        "interpolation_met": met, "left_out": "; ".join(reasons),
        "screen": cell.screen, "leave_out_share": LEAVE_OUT_SHARE, "left_out_total": LEFT_OUT_TOTAL,
        "second_simulations": second,
    }


def from_sensitivities(names, out, earlier, constants_path, command="jetty-sigma cells"):
    """Sigma tables of an earlier build again, from its stored sensitivities and the constants of
    now, with no run at all: the rebuild that the mismatch faults make. Both indexes stay as
    they were built."""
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
        indexes = {}
        for out_edge in OUTPUT_EDGES:
            if f"{out_edge}_slew_index" not in arrays or f"{out_edge}_load_index" not in arrays:
                raise CellError(f"{path} holds no Liberty index of its {out_edge} tables")
            indexes[out_edge] = (arrays[f"{out_edge}_slew_index"], arrays[f"{out_edge}_load_index"])
        states = {}
        for state in record["states"]:
            key = state["key"]
            edges = {}
            for input_edge in INPUT_EDGES:
                parts = [f"{key}/sensitivity_{input_edge}{item}"
                         for item in ("", "_slew_index", "_load_index", "_nominal")]
                if any(part not in arrays for part in parts):
                    raise CellError(f"{path} holds no sensitivities of {key} on its {input_edge} input edge")
                edges[input_edge] = SensitivitySurface(arrays[parts[1]], arrays[parts[2]], arrays[parts[0]] * 1e-9,
                                                       arrays[parts[3]] * 1e-9)
            surface = StateSurface(edges)
            record.setdefault("over_share", []).extend(rescreen(record, key, arrays, sigmas, path))
            tables = {quantity: arrays[f"{key}/{quantity}"] for quantity in QUANTITIES}
            for out_edge, (slews, loads) in indexes.items():
                values = np.array([[sigma(surface.at(slew, load), sigmas) for load in loads] for slew in slews]) * 1e9
                for quantity in (f"cell_{out_edge}", f"{out_edge}_transition"):
                    arrays[f"{key}/sigma_{quantity}"] = values[..., QUANTITIES.index(quantity)]
                    tables[f"sigma_{quantity}"] = values[..., QUANTITIES.index(quantity)]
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


def rescreen(record, key, arrays, sigmas, path):
    """The screened shares of one state again with the sigmas of now, and a note for each input
    edge whose transistors left out under the earlier constants now reach their share or their
    sum. The stored derivatives hold no copy of them, so a run of the cell step would keep them."""
    state = next(item for item in record["states"] if item["key"] == key)
    names = [item["name"] for item in record["transistors"]]
    notes = []
    for input_edge in INPUT_EDGES:
        name = f"{key}/screen_{input_edge}"
        screened = record.get("screen", {}).get(key, {}).get(input_edge)
        if name not in arrays or screened is None:
            raise CellError(f"{path} holds no screen of {key} on its {input_edge} input edge")
        out = output_edge(logic.ArcState(state["pin"], tuple(tuple(item) for item in state["side"]), state["sense"]),
                          input_edge)
        largest, _ = held_off(list(arrays[name] * 1e-9), sigmas, (f"cell_{out}", f"{out}_transition"))
        unknown = [transistor for transistor in screened["left_out"] if transistor not in names]
        if unknown:
            raise CellError(f"{path} leaves out {', '.join(unknown)} of {key}, which the cell does not hold")
        left = [names.index(transistor) for transistor in screened["left_out"]]
        total = float(sum(largest[index] for index in left))
        screened["largest_share"] = {transistor: float(share) for transistor, share in zip(names, largest)}
        screened["left_out_share"] = total
        if any(largest[index] >= LEAVE_OUT_SHARE for index in left) or total >= LEFT_OUT_TOTAL:
            notes.append(f"{key}, input {input_edge}: the transistors left out reach {total:.3%} of a variance with "
                         "these constants, and a run of the cell step would keep some of them")
    return notes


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


def trace(cell, states, store, sigmas):
    """Each transistor's share of the delay variance of every state at the middle point, which
    is a point of both indexes."""
    point = middle_point(cell)
    where = {}
    for out_edge in OUTPUT_EDGES:
        slews, loads = cell.liberty_index[out_edge]
        where[out_edge] = (slews.index(point[0]), loads.index(point[1]))
    found = {}
    for key, table in states.items():
        split = shares(measured_at(store, cell.name, key, point).derivatives, sigmas)
        found[key] = {"slew_ns": point[0], "load_pf": point[1],
                      "sigma_ps": {quantity: float(table[f"sigma_{quantity}"][where[edge_of(quantity)]] * 1e12)
                                   for quantity in QUANTITIES},
                      "delay_ps": {quantity: float(table[quantity][where[edge_of(quantity)]] * 1e12)
                                   for quantity in QUANTITIES},
                      "shares": {quantity: split[QUANTITIES.index(quantity)].tolist() for quantity in DELAYS}}
    return found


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


def _axis(values, kit_axis, name, where):
    try:
        axis = tuple(float(value) for value in lookup.index_axis(values, name))
    except lookup.TableError as error:
        raise CellError(f"{where}: {error}") from None
    missing = [value for value in kit_axis if not any(math.isclose(value, point, rel_tol=1e-9) for point in axis)]
    if missing or not math.isclose(axis[0], kit_axis[0], rel_tol=1e-9) or not math.isclose(
            axis[-1], kit_axis[-1], rel_tol=1e-9):
        raise CellError(f"{where}: the {name} index must hold every point of the kit's axis and end where it ends"
                        + (f", and lacks {', '.join(f'{value:g}' for value in missing)}" if missing else ""))
    return axis


def start_indexes(path, cell_list):
    """The indexes to start from, {(cell, key, input edge) or (cell, output edge): (slews, loads)},
    for every state and output edge of the cells, read from a file of benches/make_cell_indexes.py."""
    path = Path(path)
    try:
        body = json.loads(path.read_text())
    except OSError as error:
        raise CellError(f"the start indexes {path} can't be read: {error}") from None
    except json.JSONDecodeError as error:
        raise CellError(f"the start indexes {path} are not valid JSON: {error}") from None
    if not isinstance(body, dict) or not isinstance(body.get("cells"), dict):
        raise CellError(f"the start indexes {path} hold no cells")
    found = {}
    for cell in cell_list:
        entry = body["cells"].get(cell.name)
        if not isinstance(entry, dict):
            raise CellError(f"the start indexes {path} hold no indexes of {cell.name}")
        wanted = [((cell.name, state.key, input_edge), ("sensitivity", state.key, input_edge))
                  for state in cell.states() for input_edge in INPUT_EDGES]
        wanted += [((cell.name, out_edge), ("liberty", out_edge)) for out_edge in OUTPUT_EDGES]
        for name, keys in wanted:
            index = entry
            for key in keys:
                index = index.get(key) if isinstance(index, dict) else None
            where = f"{path}: {cell.name} {' '.join(keys)}"
            if not isinstance(index, dict) or "slews" not in index or "loads" not in index:
                raise CellError(f"{where}: no index")
            found[name] = (_axis(index["slews"], cell.slews, "slew", where),
                           _axis(index["loads"], cell.kit_loads, "load", where))
    return found


def around(axis, low, high, neighbours, where):
    """The values of an index that interpolation between low and high reads: the two that
    bracket the range and as many more on each side as neighbours asks, where the index has
    them. The monotone cubic reads one more on each side, so that its slopes at the bracket are
    those of the whole index."""
    axis = tuple(axis)
    if not axis[0] <= low <= high <= axis[-1]:
        raise CellError(f"{where}: {low:g} to {high:g} does not lie inside the index {axis[0]:g} to {axis[-1]:g}")
    first = min(bisect.bisect_right(axis, low) - 1, len(axis) - 2)
    last = max(bisect.bisect_left(axis, high), first + 1)
    return axis[max(0, first - neighbours):min(len(axis), last + 1 + neighbours)]


def limited(start, cell_list, point):
    """Start indexes cut down to what the tables read at one point (slew in ns, load in pF): the
    Liberty values that bracket it, and the sensitivity values from which the cubic gives the
    sigma at those Liberty values."""
    slew, load = point
    found = {}
    for cell in cell_list:
        brackets = []
        for out_edge in OUTPUT_EDGES:
            slews, loads = start[(cell.name, out_edge)]
            where = f"{cell.name}, the Liberty index of the {out_edge} tables"
            found[(cell.name, out_edge)] = (around(slews, slew, slew, 0, where), around(loads, load, load, 0, where))
            brackets.append(found[(cell.name, out_edge)])
        span = [(min(pair[axis][0] for pair in brackets), max(pair[axis][-1] for pair in brackets)) for axis in (0, 1)]
        for state in cell.states():
            for input_edge in INPUT_EDGES:
                slews, loads = start[(cell.name, state.key, input_edge)]
                where = f"{cell.name} {state.key}, the sensitivity index of the {input_edge} input edge"
                found[(cell.name, state.key, input_edge)] = (around(slews, *span[0], 1, where),
                                                              around(loads, *span[1], 1, where))
    return found


def build(names, out, build_root, constants_path, workers=None, progress=None, command="jetty-sigma cells",
          states=None, start=None, point=None, power=None):
    kit.check()
    started = time.monotonic()
    if len(set(names)) != len(names):
        raise CellError("a cell is named twice")
    if point is not None and not start:
        raise CellError("a build around one point needs the start indexes of a whole build")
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
        cell.kit_loads = load_index(cell.name)
    start_from = start_indexes(start, cell_list) if start else None

    # a build around one point runs neither the second simulations nor the report's trace, whose
    # points lie outside its indexes
    if point is not None:
        start_from = limited(start_from, cell_list, point)

    store, outcomes, surfaces, sigmas = characterise(cell_list, constants, runner, ledger, progress, start_from)
    second = {cell.name: second_simulations(cell, store, sigmas[cell.name], runner, ledger, progress)
              for cell in cell_list if (cell.name, "rise") in outcomes["liberty"] and point is None}

    records = {cell.name: record_of(cell, sigmas[cell.name], outcomes, second.get(cell.name)) for cell in cell_list}

    # The power part, handed in by the command line, needs the windows of met indexes, and a build
    # around one point has none to spare.
    powered = [cell for cell in cell_list if point is None and records[cell.name]["interpolation_met"]]
    power_arrays, power_records = {}, {}
    if power is not None and powered:
        power_arrays, power_records = power.build(powered, surfaces, runner, ledger, progress)

    staging = spice.staging_folder(out)
    summary = {"cells": {}, "run": {}}
    for cell in cell_list:
        record = records[cell.name]
        record["around"] = list(point) if point is not None else None
        record["power"] = power_records.get(cell.name)
        entry = dict(record)
        if record["interpolation_met"]:
            states, defaults = tables(cell, store, surfaces[cell.name], sigmas[cell.name])
            write_npz(staging / f"{cell.name}.npz", cell, states, defaults, surfaces[cell.name], sigmas[cell.name],
                      record, power_arrays.get(cell.name))
            if point is None:
                entry["trace"] = trace(cell, states, store, sigmas[cell.name])
        summary["cells"][cell.name] = entry
    summary["run"] = {"seconds": time.monotonic() - started, "groups": ledger.groups,
                      **{item: sum(group[item] for group in ledger.groups)
                         for item in ("simulated", "cached", "ngspice_seconds", "cached_seconds", "unrecorded")},
                      "workers": runner.workers, "cores": len(os.sched_getaffinity(0)), "command": command,
                      "start_indexes": str(start) if start else None,
                      "commit": report.commit()}
    (staging / "summary.json").write_text(json.dumps(summary, indent=1, sort_keys=True, default=_plain) + "\n")
    (staging / "report.md").write_text(cells_report(summary, power.report_lines if power is not None else None))
    spice.swap_folder(staging, out)
    return summary


SYMBOLS = {"delvto": "ΔVT", "factuo": "factuo", "w": "w", "l": "l"}


def _sigma_cells(values):
    delvto, factuo, width, length = values
    return f"{delvto * 1e3:.3g} | {factuo * 1e2:.3g} | {width * 1e9:.3g} | {length * 1e9:.3g}"


def _size(index):
    return f"{len(index['slews'])} × {len(index['loads'])}"


def _worst_line(cell, index, check):
    worst = check["worst"]
    if worst["point"] is None:
        return None
    detail = worst["detail"]
    where = f"{worst['point'][0]:g} | {worst['point'][1]:g}"
    if "row" in detail:
        return (f"| {cell} | Liberty {index} tables, {detail['row']} | {worst['ratio']:.2f} | {where} | "
                f"{detail['quantity']} | {detail['error_ps']:+.3f} | {detail['share']:+.2%} | |")
    return (f"| {cell} | sensitivities, {index} | {worst['ratio']:.2f} | {where} | {detail['quantity']} | "
            f"{detail['error_ps']:+.3f} | {detail['share']:+.2%} | {detail['difference_ps']:.3f} |")


def screen_line(cell, key, input_edge, found):
    """One row of the report's table of transistors left out."""
    left = found["left_out"]
    kept = [share for transistor, share in found["largest_share"].items()
            if transistor not in left and transistor not in found["pin_driven"]]
    largest = ", ".join(f"{transistor} {found['largest_share'][transistor]:.3%}" for transistor in left) or "none"
    return (f"| {cell} | {key} | {input_edge} | {found['whole_copies']} | {found['copies']} | "
            f"{', '.join(left) or 'none'} | {largest} | {found['left_out_share']:.3%} | "
            f"{f'{min(kept):.2%}' if kept else 'none'} |")


def netlist_lines(summary):
    """The report's table of netlist copies. A copy newer than the kit file is characterised as it
    stands, and the tables of one that differs from the kit's text are said to come from it."""
    kits = sorted({cell["netlist"]["kit"] for cell in summary["cells"].values()})
    lines = ["## Netlist copies", "",
             f"Every deck of a cell includes its netlist copy, which the step writes from the cell's subcircuit in "
             f"{' and '.join(kits)} where the copy is missing or older than that file. A newer copy is used as it "
             "stands. Below its title comment, each copy is held line by line against the cell's subcircuit text in "
             "the kit file, trailing blanks aside.", "",
             "| Cell | Copy | Equals the kit's text | First difference |", "|---|---|---|---|"]
    edited = []
    for name, cell in summary["cells"].items():
        found = netlists.Comparison(**cell["netlist"])
        difference = found.difference().replace("|", "\\|")
        lines.append(f"| {name} | {found.copy} | {'yes' if found.equal else 'no'} | {difference} |")
        if not found.equal:
            edited.append(f"The tables of {name} come from an edited netlist copy, {found.copy}, and not from the "
                          "kit's subcircuit text.")
    if edited:
        lines += [""] + edited
    return lines + [""]


def cells_report(summary, power_lines=None):
    run = summary["run"]
    lines = ["# Cell arcs and sigma", "",
             f"This report was written by `jetty-sigma cells` (jetty_sigma/cells.py) for the run `{run['command']}` "
             f"at commit {run['commit']}, with {run['workers']} workers on {run['cores']} cores.", "",
             "## Method", "",
             "Each arc state is one input pin with one assignment of the side inputs under which the output "
             "follows that pin. Every measured edge starts from the DC operating point of the cell, with the "
             "input held at its starting level, so that each edge is taken from a settled cell. A sensitivity "
             "netlist serves one state and input edge. It holds a nominal copy of the cell and one copy for "
             f"each kept transistor and parameter: a {GATE_STEP * 1e3:g} mV source in series with the gate for the "
             f"threshold, and alters of `factuo` by {FACTUO_STEP:.2%}, `w` by {WIDTH_SHARE:.2%} of W and `l` by "
             f"{LENGTH_STEP * 1e9:g} nm on the PSP instance. It runs up to {RUNS_PER_DECK} slews and loads, "
             "each from its own DC operating point. Delays are taken between the 50 % points and transitions "
             "between the 20 % and 80 % points. The sigma of each quantity is the root of "
             "Σ_i Σ_p (∂X/∂p_i)² σ_p²(W_i, L_i), with the per-device constants of the mismatch step at each "
             "transistor's total W and L.", "",
             f"Each input edge starts after {LEAD_STEPS} maximum steps, and the window ends {SETTLE} times the "
             "delay plus output slew after the input's 50 % point. The delay and slew come from a nominal probe "
             "on the kit's index and from the nominal copies of earlier runs elsewhere. The maximum step is the "
             f"20–80 % time of the output over {STEPS_PER_EDGE}. Crossings are read on a cubic through the "
             "four nearest time points.", "",
             "The sensitivities of each state and input edge are run on their own index and read between its "
             "points by the monotone cubic in the logarithm of slew and load. At the geometric centre of every "
             "interval pair the sigma from the interpolated derivatives is compared with the sigma of a direct "
             f"run, and it must stay within {SENSITIVITY_BOUND.share:.0%} of it or "
             f"{SENSITIVITY_BOUND.floor * 1e12:g} ps. The delay and transition tables of each output edge "
             "come from one-copy runs on that edge's Liberty index, and its sigma tables from the interpolated "
             "sensitivities. At the centre of every interval pair of a Liberty index, bilinear interpolation "
             f"must meet a one-copy run within {DELAY_BOUND.share:.0%} or {DELAY_BOUND.floor * 1e12:g} ps, and "
             f"the sigma from the sensitivities within {SIGMA_BOUND.share:.0%} or "
             f"{SIGMA_BOUND.floor * 1e12:g} ps, for every state and every default arc. Where a centre misses, "
             "the midpoints of its four sides decide which axis gains the midpoint of its interval, or both "
             "where no side misses, and the centres of the new index are checked again. A sensitivity index "
             f"is refined at most {SENSITIVITY_LIMITS.rounds} times to at most {SENSITIVITY_LIMITS.points} "
             f"points on an axis, and a Liberty index at most {LIBERTY_LIMITS.rounds} times to at most "
             f"{LIBERTY_LIMITS.points} points.", "",
             *netlist_lines(summary),
             "## Cells", "",
             "| Cell | Function | States built | Sensitivity indexes, rising and falling input | Liberty indexes, "
             "rising and falling output | "
             "Worst sensitivity centre over allowance | Worst Liberty centre over allowance | Interpolation met |",
             "|---|---|---|---|---|---|---|---|"]
    for name, cell in summary["cells"].items():
        indexes = "; ".join(f"{key} {_size(edges['rise'])} and {_size(edges['fall'])}"
                            for key, edges in cell["sensitivity_index"].items())
        sensitivity = max(checks[-1]["worst"]["ratio"] for edges in cell["sensitivity_checks"].values()
                          for checks in edges.values())
        liberty = (f"{max(checks[-1]['worst']['ratio'] for checks in cell['liberty_checks'].values()):.2f}"
                   if cell["liberty_checks"] else "not run")
        size = (f"{_size(cell['liberty_index']['rise'])} and {_size(cell['liberty_index']['fall'])}"
                if cell["liberty_index"] else "none")
        lines.append(f"| {name} | `{cell['function']}` | {len(cell['states'])} of {len(cell['all_states'])} | "
                     f"{indexes} | {size} | {sensitivity:.2f} | {liberty} | "
                     f"{'yes' if cell['interpolation_met'] else 'no, left out'} |")
    left = [(name, cell["left_out"]) for name, cell in summary["cells"].items() if not cell["interpolation_met"]]
    if left:
        lines += ["", "A cell whose interpolation misses after the last refinement is left out of the tables "
                      "that the step writes."]
        lines += [f"- {name}: {reason}" for name, reason in left]
    lines += ["", "Errors at centres are given as the largest ratio of error to allowance, which is above 1 "
                  "where interpolation misses. The worst centre of each index after its last check is given "
                  "below, the error being interpolation less the direct value. For the sensitivities it is the "
                  "error of the sigma that the interpolated derivatives give, and the last column gives the "
                  "sigma of the difference between interpolated and direct derivatives, which bounds it.", "",
              "| Cell | Index | Over allowance | Slew (ns) | Load (pF) | Quantity | Error (ps) | Error (%) | "
              "Difference of the derivatives (ps) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for name, cell in summary["cells"].items():
        for key, edges in cell["sensitivity_checks"].items():
            for input_edge, checks in edges.items():
                line = _worst_line(name, f"{key}, input {input_edge}", checks[-1])
                if line:
                    lines.append(line)
        for out_edge, checks in cell["liberty_checks"].items():
            line = _worst_line(name, out_edge, checks[-1])
            if line:
                lines.append(line)
    first = (f"the indexes of {run['start_indexes']}" if run.get("start_indexes") else "the kit's index")
    lines += ["", f"Each check of the refinement is given below, the first on {first}.", "",
              "| Cell | Index | Check | Slews × loads | Centres | Missed | Worst over allowance | Added slews | "
              "Added loads |", "|---|---|---|---|---|---|---|---|---|"]
    for name, cell in summary["cells"].items():
        groups = [(f"sensitivities, {key}, input {input_edge}", checks)
                  for key, edges in cell["sensitivity_checks"].items() for input_edge, checks in edges.items()]
        groups += [(f"Liberty, {out_edge} tables", checks) for out_edge, checks in cell["liberty_checks"].items()]
        for label, checks in groups:
            for check in checks:
                added = [", ".join(f"{value:g}" for value in check.get(side, [])) or "none"
                         for side in ("added_slews", "added_loads")]
                lines.append(f"| {name} | {label} | {check['round']} | {check['slews']} × {check['loads']} | "
                             f"{check['centres']} | {check['missed']} | {check['worst']['ratio']:.2f} | "
                             f"{added[0]} | {added[1]} |")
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
        if not second:
            continue
        figures = second["figures"]
        lines.append(f"| {name} | {second['state']} | {second['slew_ns']:g} | {second['load_pf']:g} | "
                     + " | ".join(f"{figures[key]['signed']:+.2%} ({figures[key]['quantity']})"
                                  for key in ("one_sided_vs_central", "gate_source_vs_delvto",
                                              "many_copies_vs_single"))
                     + f" | {'yes' if second['delvto_same_sense'] else 'no'} | {'yes' if second['met'] else 'no'} |")
    lines += ["", "The window rule is held against a window whose lead and time after the input edge are "
                  f"{LONGER} times as long, at the smallest and the middle point of every state. The nominal "
                  f"values must agree within {SETTLED_BOUND[0]:.1%} and the sigma within {SETTLED_BOUND[1]:.0%}.",
              "", "| Cell | State | Slew (ns) | Load (pF) | Nominal | Sigma | Met |", "|---|---|---|---|---|---|---|"]
    for name, cell in summary["cells"].items():
        second = cell["second_simulations"]
        for item in (second or {}).get("settled", []):
            lines.append(f"| {name} | {item['state']} | {item['slew_ns']:g} | {item['load_pf']:g} | "
                         f"{item['nominal']['signed']:+.3%} ({item['nominal']['quantity']}) | "
                         f"{item['sigma']['signed']:+.3%} ({item['sigma']['quantity']}) | "
                         f"{'yes' if item['met'] else 'no'} |")
    lines += ["", "The netlists of the kept transistors are held against the whole netlist at a point of the kit's "
                  "index that the screen did not run, the sixth slew and the second load, in every state, by the "
                  f"sigma of each quantity, within {SECOND_BOUND:.0%}.", "",
              "| Cell | State | Slew (ns) | Load (pF) | Sigma | Met |", "|---|---|---|---|---|---|"]
    cut = [(name, item) for name, cell in summary["cells"].items()
           for item in (cell["second_simulations"] or {}).get("cut", [])]
    if not cut:
        lines.append("| none | no second simulation runs in a build around one point | | | | |")
    for name, item in cut:
        lines.append(f"| {name} | {item['state']} | {item['slew_ns']:g} | {item['load_pf']:g} | "
                     f"{item['sigma']['signed']:+.3%} ({item['sigma']['quantity']}) | "
                     f"{'yes' if item['met'] else 'no'} |")
    if power_lines is not None:
        lines += power_lines(summary)
    lines += ["", "## Transistors left out of the sensitivity netlists", "",
              "Before its index, the whole sensitivity netlist of every state and input edge runs at the middle and "
              "the four corners of the kit's index. A transistor whose gate the switching pin does not drive, and "
              "whose share of the variance of the edge's delay and of its transition stays below "
              f"{LEAVE_OUT_SHARE:.1%} at all five points, gets no copies in the netlists of that state and input "
              "edge, and its derivatives there are zero. Such transistors are left out in order of rising share "
              f"while the sum of their shares stays below {LEFT_OUT_TOTAL:.1%}. The table gives the largest share "
              "of each transistor left out, their sum, and the smallest largest share of the transistors kept "
              "whose gate the switching pin does not drive.", "",
              "| Cell | State | Input edge | Copies of the whole netlist | Copies run | Left out | "
              "Largest share left out | Sum left out | Smallest share kept |", "|---|---|---|---|---|---|---|---|---|"]
    for name, cell in summary["cells"].items():
        for key, edges in (cell.get("screen") or {}).items():
            for input_edge, found in edges.items():
                lines.append(screen_line(name, key, input_edge, found))
    lines += ["", "## Transistor shares of the delay variance", "",
              "The tables give, for every arc state at the cell's middle point, each transistor's sigma of each "
              "parameter and its share of the variance of cell_rise and cell_fall. Shares of one edge add up "
              "to 100 % over the whole table. A transistor left out of the netlists of the state and input edge "
              "reads 0.0 % there, and its screened share is given in the table above."]
    for name, cell in summary["cells"].items():
        transistors = cell["transistors"]
        for key, found in cell.get("trace", {}).items():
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
              "| Group of runs | Decks | Copies | Simulated | From the cache | Wall time (s) | ngspice time (s) | "
              "ngspice time, cached (s) |",
              "|---|---|---|---|---|---|---|---|"]
    for group in run["groups"]:
        lines.append(f"| {group['group']} | {group['decks']} | {group['copies']} | {group['simulated']} | "
                     f"{group['cached']} | {group['wall_seconds']:.0f} | {group['ngspice_seconds']:.0f} | "
                     f"{report.cached_time(group)} |")
    lines += ["", f"The step took {run['seconds']:.0f} s of wall time and {run['ngspice_seconds']:.0f} s of ngspice "
                  f"time summed over workers. The results taken from the cache had cost "
                  f"{report.cached_time(run)} of ngspice time when they were simulated."]
    return "\n".join(lines) + "\n"

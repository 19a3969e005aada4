import math
from pathlib import Path

from . import kit, netlists, spice

LOWER = 0.2
UPPER = 0.8
MIDDLE = 0.5

# input edges as (time, share of swing); times are in any unit, since pwl scales them so
# that the time from LOWER to UPPER equals the slew
RAMP = ((0.0, 0.0), (1.0, 1.0))

# output of sg13g2_inv_1 driving one inv_1 input and 40 fF from a 0.174 ns ramp, as
# measure_driver finds it; times in units of the 20-80 % time
DRIVER = ((0.0, 0.0), (0.0736324, 0.02), (0.176291, 0.04), (0.252537, 0.06), (0.315146, 0.08),
          (0.369149, 0.1), (0.417153, 0.12), (0.460714, 0.14), (0.500807, 0.16), (0.538131, 0.18),
          (0.573186, 0.2), (0.606344, 0.22), (0.637894, 0.24), (0.668065, 0.26), (0.696994, 0.28),
          (0.725074, 0.3), (0.752771, 0.32), (0.780126, 0.34), (0.807688, 0.36), (0.835508, 0.38),
          (0.863609, 0.4), (0.892016, 0.42), (0.920763, 0.44), (0.949894, 0.46), (0.979465, 0.48),
          (1.00955, 0.5), (1.04025, 0.52), (1.07171, 0.54), (1.10407, 0.56), (1.13753, 0.58), (1.17226, 0.6),
          (1.20842, 0.62), (1.24612, 0.64), (1.28541, 0.66), (1.32579, 0.68), (1.36559, 0.7), (1.40506, 0.72),
          (1.44486, 0.74), (1.48568, 0.76), (1.52824, 0.78), (1.57319, 0.8), (1.62123, 0.82), (1.67322, 0.84),
          (1.73036, 0.86), (1.79438, 0.88), (1.86795, 0.9), (1.95559, 0.92), (2.06573, 0.94), (2.21737, 0.96),
          (2.47107, 0.98), (2.72129, 1.0))

SHAPES = {"ramp": RAMP, "driver": DRIVER}

# the input edge of the delay tables, as choose picks it from the comparison
CHOSEN = DRIVER

# driver edge
DRIVER_CELL = "sg13g2_inv_1"
DRIVER_SLEW = 0.174e-9
DRIVER_FANOUT = 1
DRIVER_WIRE_CAPACITANCE = 40e-15

# DRIVER may stand this far from a new measurement, in 20-80 % times; halving the step moves it
# by less than a quarter of that
DRIVER_TOLERANCE = 1e-3

# The edge is cut where it has moved 1 % of its swing and where it comes within 1 % of the
# rail, and those two crossings are written as shares 0 and 1. The output approaches the rail
# exponentially, so a share of exactly 0 or 1 has no finite time.
DRIVER_SHARES = (0.01, *(round(0.02 * step, 2) for step in range(1, 50)), 0.99)

# chains
CHAIN_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor3_1")
SIDES = {"sg13g2_inv_1": {}, "sg13g2_nand2_1": {"B": 1}, "sg13g2_nor3_1": {"B": 0, "C": 0}}
INPUT = "A"
OUTPUT = "Y"
SUPPLIES = {"VDD": "vdd", "VSS": "0"}

# the first, middle and last point of the slew index and of the load index
CHAIN_SLEWS = (0.0186e-9, 0.3294e-9, 2.5074e-9)
CHAIN_LOADS = (0.001e-12, 0.0648e-12, 0.3e-12)

# window and step rule, in counts
START = 50e-12
STEPS_PER_EDGE = 20
DRIVER_SETTLE = 10
SETTLE = 2

# The step of a chain deck is set before its edges are known. No edge of the three cells is
# much shorter than FASTEST_EDGE (inv_1 at 1 fF comes to about 16 ps), so the step is taken from it.
FASTEST_EDGE = 20e-12

# A chain deck also runs before any of its delays is known. Its window lets each stage swing its
# whole load, the next stage's pin included, at FLOOR_CURRENT. The weakest pull-up of the three
# cells, that of nor3_1, charges its load to half swing at about 60 uA, so the window holds more
# than twice the time that the chain needs.
FLOOR_CURRENT = 50e-6
PIN_BOUND = 10e-15


class EdgeError(ValueError):
    pass


def _check(shape):
    if len(shape) < 2:
        raise EdgeError("an edge needs two points or more")
    times = [float(time) for time, _ in shape]
    shares = [float(share) for _, share in shape]
    if not all(math.isfinite(value) for value in times + shares):
        raise EdgeError("an edge point is not a finite number")
    if shares[0] != 0.0 or shares[-1] != 1.0:
        raise EdgeError("an edge must start at share 0 and end at share 1")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise EdgeError("edge times must rise strictly")
    if any(later < earlier for earlier, later in zip(shares, shares[1:])):
        raise EdgeError("edge shares must not fall")
    return times, shares


def crossing(shape, share):
    """Time at which the edge first reaches a share of its swing, linear between points."""
    times, shares = _check(shape)
    for index in range(1, len(times)):
        if shares[index] >= share:
            low, high = shares[index - 1], shares[index]
            if high == low:
                return times[index - 1]
            return times[index - 1] + (share - low) / (high - low) * (times[index] - times[index - 1])
    raise EdgeError(f"the edge never reaches a share of {share}")


def span(shape):
    """Time from the lower to the upper slew threshold, in the edge's own unit."""
    return crossing(shape, UPPER) - crossing(shape, LOWER)


def pwl(shape, slew, start, rising, low, high):
    """(time, voltage) points of one input edge whose 20-80 % time is slew, starting at start."""
    if not slew > 0:
        raise EdgeError(f"a slew of {slew} is not positive")
    times, shares = _check(shape)
    scale = slew / span(shape)
    points = []
    for time, share in zip(times, shares):
        level = share if rising else 1.0 - share
        points.append((start + (time - times[0]) * scale, low + level * (high - low)))
    return points


def duration(shape, slew):
    """Time from the first to the last point of an edge of the given slew."""
    times, _ = _check(shape)
    return (times[-1] - times[0]) * slew / span(shape)


def pwl_text(points):
    return " ".join(f"{time:.6e} {spice.number(value)}" for time, value in points)


def _level(share, rising):
    return kit.Corner.vdd * (share if rising else 1.0 - share)


def _at(node, share, rising):
    return f"v({node}) val={spice.number(_level(share, rising))} {'rise' if rising else 'fall'}=1"


def _source(name, node, shape, slew, rising):
    points = [(0.0, _level(0.0, rising))] + pwl(shape, slew, START, rising, 0.0, kit.Corner.vdd)
    return f"v{name} {node} 0 pwl({pwl_text(points)})"


def ports(netlist, cell):
    return netlists.subcircuit(Path(netlist).read_text(), cell)[0].split()[2:]


def instance(name, cell, order, input_net, output_net):
    nets = {INPUT: input_net, OUTPUT: output_net, **SUPPLIES}
    nets.update({pin: "vdd" if value else "0" for pin, value in SIDES.get(cell, {}).items()})
    missing = [port for port in order if port not in nets]
    if missing:
        raise EdgeError(f"{cell}: no net for port {', '.join(missing)}")
    return f"x{name} {' '.join(nets[port] for port in order)} {cell}"


def maximum_step(edges):
    """The shortest 20-80 % time known in a deck, at most FASTEST_EDGE, over STEPS_PER_EDGE."""
    return min([FASTEST_EDGE, *edges]) / STEPS_PER_EDGE


def stop_time(last_corner, window, step):
    # The stop time is put a third of a step off the grid of whole and halved steps that
    # ngspice settles onto after the last input corner. On that grid, rounding can leave a
    # last step of about 1e-23 s, which ngspice rejects as a timestep too small.
    stop = last_corner + (math.ceil((window - last_corner) / step) + 1.0 / 3.0) * step
    if not stop > 0:
        raise EdgeError(f"a window of {window} s leaves no time to simulate")
    return stop


def _deck(name, title, includes, copies, measures, step, stop):
    text = spice.template("cell_chain.sp").substitute(
        title=title, library=kit.mos_lib(), section=kit.Corner.section,
        includes="\n".join(f".include {Path(path).resolve()}" for path in includes),
        temp=spice.number(kit.Corner.temp), vdd=spice.number(kit.Corner.vdd), copies="\n".join(copies),
        step=f"{step:.6e}", stop=f"{stop:.6e}", measures="\n".join(line for line, _ in measures))
    return spice.Deck(name, text, tuple(name for _, name in measures))


def driver_deck(build_root):
    netlist = netlists.copy(DRIVER_CELL, build_root)
    order = ports(netlist, DRIVER_CELL)
    copies, measures = [], []
    for output_rising in (True, False):
        edge_name = "rise" if output_rising else "fall"
        node = f"y_{edge_name}"
        copies.append(_source(f"in_{edge_name}", f"in_{edge_name}", RAMP, DRIVER_SLEW, not output_rising))
        copies.append(instance(f"driver_{edge_name}", DRIVER_CELL, order, f"in_{edge_name}", node))
        copies += [instance(f"load_{edge_name}_{index}", DRIVER_CELL, order, node, f"n_{edge_name}_{index}")
                   for index in range(DRIVER_FANOUT)]
        copies.append(f"cwire_{edge_name} {node} 0 {DRIVER_WIRE_CAPACITANCE:.6e}")
        for index, share in enumerate(DRIVER_SHARES):
            name = f"{edge_name}_{index}"
            level = spice.number(_level(share, output_rising))
            measures.append((f"meas tran {name} when v({node})={level} {edge_name}=1", name))
    ramp_end = START + duration(RAMP, DRIVER_SLEW)
    step = maximum_step([DRIVER_SLEW])
    stop = stop_time(ramp_end, ramp_end + DRIVER_SETTLE * DRIVER_SLEW, step)
    inputs = f"{DRIVER_FANOUT} {DRIVER_CELL} input{'' if DRIVER_FANOUT == 1 else 's'}"
    title = (f"{DRIVER_CELL} driving {inputs} and {DRIVER_WIRE_CAPACITANCE * 1e15:g} fF from a ramp of "
             f"{DRIVER_SLEW * 1e9:g} ns, output crossings")
    return _deck("edge_driver", title, [netlist], copies, measures, step, stop)


def driver_edges(values):
    """Each output edge as times at DRIVER_SHARES, in units of its own 20-80 % time from its 20 % point."""
    lower, upper = DRIVER_SHARES.index(LOWER), DRIVER_SHARES.index(UPPER)
    edges = {}
    for edge_name in ("rise", "fall"):
        times = [values[f"{edge_name}_{index}"] for index in range(len(DRIVER_SHARES))]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise EdgeError(f"the {edge_name} edge of {DRIVER_CELL} does not cross its shares in order: {times}")
        unit = times[upper] - times[lower]
        edges[edge_name] = [(time - times[lower]) / unit for time in times]
    return edges


def driver_shape(edges):
    # Signoff takes one waveform for both input edges, so the rising and the falling output are
    # averaged at each share. Each input edge of a table then stands within half their difference
    # of the real edge, which is at most 0.15 of the 20-80 % time (in the tail).
    times = [sum(edge_times[index] for edge_times in edges.values()) / len(edges)
             for index in range(len(DRIVER_SHARES))]
    shares = [0.0, *DRIVER_SHARES[1:-1], 1.0]
    shape = tuple((float(f"{time - times[0]:.6g}"), share) for time, share in zip(times, shares))
    _check(shape)
    return shape


def measure_driver(runner):
    result = runner.run([driver_deck(runner.build)])[0]
    return driver_shape(driver_edges(result.values))


def chain_points():
    return [(cell, slew, load, output_rising) for cell in CHAIN_CELLS for slew in CHAIN_SLEWS
            for load in CHAIN_LOADS for output_rising in (True, False)]


def _tag(cell, slew):
    return f"{cell}_s{slew * 1e12:.4g}ps".replace(".", "p")


def chain_deck(cell, slew, points, netlist, window=None):
    """Two-stage chains of one cell whose first stage is driven by a ramp of one slew. Each
    copy is one (load, output edge) of points; both stages carry the load."""
    order = ports(netlist, cell)
    copies, measures = [], []
    for copy, (load, output_rising) in enumerate(points):
        middle_rising = not output_rising
        copies += [_source(f"in_{copy}", f"in_{copy}", RAMP, slew, output_rising),
                   instance(f"first_{copy}", cell, order, f"in_{copy}", f"mid_{copy}"),
                   instance(f"second_{copy}", cell, order, f"mid_{copy}", f"out_{copy}"),
                   f"cfirst_{copy} mid_{copy} 0 {load:.6e}",
                   f"csecond_{copy} out_{copy} 0 {load:.6e}"]
        measures += [
            (f"meas tran slew_{copy} trig {_at(f'mid_{copy}', LOWER, middle_rising)} "
             f"targ {_at(f'mid_{copy}', UPPER, middle_rising)}", f"slew_{copy}"),
            (f"meas tran delay_{copy} trig {_at(f'mid_{copy}', MIDDLE, middle_rising)} "
             f"targ {_at(f'out_{copy}', MIDDLE, output_rising)}", f"delay_{copy}"),
            (f"meas tran output_{copy} trig {_at(f'out_{copy}', LOWER, output_rising)} "
             f"targ {_at(f'out_{copy}', UPPER, output_rising)}", f"output_{copy}")]
    ramp_end = START + duration(RAMP, slew)
    step = maximum_step([slew])
    if window is None:
        heaviest = max(load for load, _ in points)
        window = ramp_end + 2 * kit.Corner.vdd * (heaviest + PIN_BOUND) / FLOOR_CURRENT
    title = f"{cell} driving {cell}, first stage on a ramp of {slew * 1e9:g} ns, {len(points)} chains"
    return _deck(f"edge_chain_{_tag(cell, slew)}", title, [netlist], copies, measures, step,
                 stop_time(ramp_end, window, step))


def alone_deck(cell, slew, rows, netlist):
    """The second stage of each chain of rows alone, once on each shape, at the chain's input
    20-80 % time and load. Both shapes of a row share the netlist and so its time grid."""
    order = ports(netlist, cell)
    copies, measures = [], []
    ends, edges = [], []
    for copy, row in enumerate(rows):
        output_rising = row["output"] == "rise"
        input_slew = row["slew_ps"] * 1e-12
        edges += [input_slew, row["output_ps"] * 1e-12]
        for name, shape in SHAPES.items():
            node = f"{name}_{copy}"
            copies += [_source(f"in_{node}", f"in_{node}", shape, input_slew, not output_rising),
                       instance(f"stage_{node}", cell, order, f"in_{node}", f"out_{node}"),
                       f"c{node} out_{node} 0 {row['load_pf'] * 1e-12:.6e}"]
            measures.append((f"meas tran {node} trig {_at(f'in_{node}', MIDDLE, not output_rising)} "
                             f"targ {_at(f'out_{node}', MIDDLE, output_rising)}", node))
            middle = crossing(shape, MIDDLE) - crossing(shape, 0.0)
            scale = input_slew / span(shape)
            settle = SETTLE * (row["chain_ps"] + row["output_ps"]) * 1e-12
            ends.append((START + duration(shape, input_slew), START + middle * scale + settle))
    step = maximum_step(edges)
    last_corner = max(end for end, _ in ends)
    window = max(max(pair) for pair in ends)
    title = f"{cell} alone on the ramp and on the driver edge, {len(rows)} chains of a ramp of {slew * 1e9:g} ns"
    return _deck(f"edge_alone_{_tag(cell, slew)}", title, [netlist], copies, measures, step,
                 stop_time(last_corner, window, step))


def _positive(value, what, where):
    if not value > 0:
        raise EdgeError(f"{where}: {what} of {value} is not a positive time")
    return value


def compare(runner, build_root, progress=None):
    """Second-stage delays in the chains and alone on each shape, as a record for choose."""
    netlist = {cell: netlists.copy(cell, build_root) for cell in CHAIN_CELLS}
    groups = {}
    for cell, slew, load, output_rising in chain_points():
        groups.setdefault((cell, slew), []).append((load, output_rising))
    keys = list(groups)
    chains = [chain_deck(cell, slew, groups[(cell, slew)], netlist[cell]) for cell, slew in keys]
    rows = {}
    for key, deck, result in zip(keys, chains, runner.run(chains, progress)):
        cell, slew = key
        for copy, (load, output_rising) in enumerate(groups[key]):
            where = f"{deck.name} copy {copy}"
            values = result.values
            rows.setdefault(key, []).append({
                "cell": cell, "output": "rise" if output_rising else "fall",
                "ramp_slew_ps": round(slew * 1e12, 6), "load_pf": round(load * 1e12, 6),
                "slew_ps": _positive(values[f"slew_{copy}"], "an input 20-80 % time", where) * 1e12,
                "chain_ps": _positive(values[f"delay_{copy}"], "a chain delay", where) * 1e12,
                "output_ps": _positive(values[f"output_{copy}"], "an output 20-80 % time", where) * 1e12})
    alone = [alone_deck(cell, slew, group, netlist[cell]) for (cell, slew), group in rows.items()]
    for deck, result, group in zip(alone, runner.run(alone, progress), rows.values()):
        for copy, row in enumerate(group):
            for name in SHAPES:
                row[f"{name}_ps"] = _positive(result.values[f"{name}_{copy}"], f"the {name} delay",
                                              f"{deck.name} copy {copy}") * 1e12
    return {
        "driver": {"cell": DRIVER_CELL, "slew_ns": DRIVER_SLEW * 1e9, "fanout": DRIVER_FANOUT,
                   "wire_pf": DRIVER_WIRE_CAPACITANCE * 1e12, "shape": [list(point) for point in DRIVER]},
        "first_stage": "the same cell as the second stage, carrying the same load",
        "sides": SIDES,
        "ramp_slews_ns": [slew * 1e9 for slew in CHAIN_SLEWS],
        "loads_pf": [load * 1e12 for load in CHAIN_LOADS],
        "rows": [row for group in rows.values() for row in group],
    }


def errors(record, name):
    """Mean absolute and worst delay error of one shape against the chains, in ps and %."""
    rows = record["rows"]
    if not rows:
        raise EdgeError("the comparison holds no chain")
    absolute = [row[f"{name}_ps"] - row["chain_ps"] for row in rows]
    relative = [100.0 * error / row["chain_ps"] for error, row in zip(absolute, rows)]
    return {"mean_ps": sum(abs(error) for error in absolute) / len(rows),
            "worst_ps": max(absolute, key=abs),
            "mean_pct": sum(abs(error) for error in relative) / len(rows),
            "worst_pct": max(relative, key=abs)}


def choose(record):
    found = {name: errors(record, name) for name in SHAPES}
    edge_name = min(SHAPES, key=lambda name: found[name]["mean_ps"])
    return {"edge": edge_name, "shape": SHAPES[edge_name], "errors": found}


def comparison_lines(record):
    choice = choose(record)
    lines = ["| Cell | Output | Slew (ps) | Load (pF) | Chain (ps) | Ramp (ps) | Ramp error (ps) | "
             "Driver (ps) | Driver error (ps) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in record["rows"]:
        lines.append(f"| {row['cell']} | {row['output']} | {row['slew_ps']:.1f} | {row['load_pf']:g} | "
                     f"{row['chain_ps']:.1f} | {row['ramp_ps']:.1f} | {row['ramp_ps'] - row['chain_ps']:+.1f} | "
                     f"{row['driver_ps']:.1f} | {row['driver_ps'] - row['chain_ps']:+.1f} |")
    lines += ["", "| Edge | Mean error (ps) | Mean error (%) | Worst error (ps) | Worst error (%) |",
              "|---|---|---|---|---|"]
    for name, found in choice["errors"].items():
        lines.append(f"| {name} | {found['mean_ps']:.2f} | {found['mean_pct']:.2f} | {found['worst_ps']:+.1f} | "
                     f"{found['worst_pct']:+.1f} |")
    return lines


def waveform():
    """The chosen shape as signoff's [models] waveform: time, share of swing."""
    _check(CHOSEN)
    return [[float(time), float(share)] for time, share in CHOSEN]

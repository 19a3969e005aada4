from dataclasses import dataclass, field

import numpy as np

from . import lookup


class RefineError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bound:
    """An interpolated value misses where its error exceeds both share times the direct value
    and floor."""
    share: float
    floor: float

    def ratio(self, error, direct):
        error = np.asarray(error, dtype=float)
        direct = np.asarray(direct, dtype=float)
        if not np.all(np.isfinite(error)) or not np.all(np.isfinite(direct)) or np.any(direct <= 0):
            raise RefineError("an interpolation check needs finite values and a positive direct value")
        return np.abs(error) / np.maximum(self.share * direct, self.floor)


@dataclass(frozen=True)
class Limits:
    rounds: int
    points: int


@dataclass
class Outcome:
    slews: tuple
    loads: tuple
    met: bool = False
    reason: str = ""
    checks: list = field(default_factory=list)


def midpoint(low, high):
    """The middle of an interval on a linear axis, where bilinear interpolation errs most."""
    return round((low + high) / 2, 6)


def geometric_midpoint(low, high):
    """The middle of an interval on a logarithmic axis, to six significant digits."""
    return float(f"{(low * high) ** 0.5:.6g}")


def centres(axis, middle=midpoint):
    return tuple(middle(low, high) for low, high in zip(axis, axis[1:]))


def grid_points(slews, loads):
    return [(slew, load) for slew in slews for load in loads]


def centre_points(slews, loads, middle=midpoint):
    return [(slew, load) for slew in centres(slews, middle) for load in centres(loads, middle)]


def side_points(slews, loads, row, column, middle=midpoint):
    """The midpoints of the four sides of one interval pair, slew sides first."""
    slew = middle(slews[row], slews[row + 1])
    load = middle(loads[column], loads[column + 1])
    return [(slew, loads[column]), (slew, loads[column + 1]), (slews[row], load), (slews[row + 1], load)]


def stack(slews, loads, values):
    try:
        return np.array([[values[(slew, load)] for load in loads] for slew in slews], dtype=float)
    except KeyError as missing:
        raise RefineError(f"no value at the index point {missing.args[0]}") from None


def bilinear(slews, loads, table, point):
    """The table read bilinearly at a point inside the index, as OpenSTA reads a Liberty table."""
    slew, load = point
    weights = []
    for axis, value in ((slews, slew), (loads, load)):
        if not axis[0] <= value <= axis[-1]:
            raise RefineError(f"{value:g} lies outside the index {axis[0]:g} to {axis[-1]:g}")
        low = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
        weights.append((low, (value - axis[low]) / (axis[low + 1] - axis[low])))
    (row, across), (column, down) = weights
    return ((1 - across) * (1 - down) * table[row, column] + across * (1 - down) * table[row + 1, column]
            + across * down * table[row + 1, column + 1] + (1 - across) * down * table[row, column + 1])


def cubic(slews, loads, table, point):
    """The table read by the monotone cubic in the logarithm of slew and load."""
    try:
        return lookup.cubic(slews, loads, table, *point)
    except lookup.TableError as error:
        raise RefineError(str(error)) from None


def check(slews, loads, values, read, judge, detail=None, middle=midpoint):
    """Ratios of error to allowance at the centre of every interval pair, and the worst of them
    with where it lies. detail(interpolated, direct, index) describes the worst for a report."""
    table = stack(slews, loads, values)
    missed, worst = [], {"ratio": 0.0, "point": None, "index": None, "detail": None}
    for row in range(len(slews) - 1):
        for column in range(len(loads) - 1):
            point = (middle(slews[row], slews[row + 1]), middle(loads[column], loads[column + 1]))
            if point not in values:
                raise RefineError(f"no direct value at the centre {point}")
            interpolated = read(slews, loads, table, point)
            ratio = np.asarray(judge(interpolated, values[point]), dtype=float)
            largest = float(np.max(ratio))
            if largest > worst["ratio"]:
                index = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
                worst = {"ratio": largest, "point": point, "index": [int(item) for item in index],
                         "detail": detail(interpolated, values[point], index) if detail else None}
            if largest > 1:
                missed.append((row, column))
    return missed, worst


def split_axes(slews, loads, values, read, judge, missed, middle=midpoint):
    """Which slew and load intervals the missed centres are put down to: an axis whose side
    midpoints miss interpolation along it, or both where neither side misses."""
    table = stack(slews, loads, values)
    rows, columns = set(), set()
    for row, column in missed:
        sides = side_points(slews, loads, row, column, middle)
        absent = [point for point in sides if point not in values]
        if absent:
            raise RefineError(f"no direct value at the side midpoint {absent[0]}")
        along_slew = max(float(np.max(judge(read(slews, loads, table, point), values[point]))) for point in sides[:2])
        along_load = max(float(np.max(judge(read(slews, loads, table, point), values[point]))) for point in sides[2:])
        if along_slew > 1 or along_load <= 1:
            rows.add(row)
        if along_load > 1 or along_slew <= 1:
            columns.add(column)
    return rows, columns


def refine(slews, loads, values, read, judge, limits, detail=None, middle=midpoint, outcome=None):
    """Refine an index until the interpolation meets its bound at every centre. A generator: it
    yields the points whose direct values it needs, which the caller puts into values before it
    goes on, and returns the Outcome. Each round checks every centre of the index; after a miss,
    the side midpoints of the missed centres decide the axes, and the midpoints of those intervals
    join the index. middle gives the midpoint of an interval, linear for a table read bilinearly
    and geometric for one read in the logarithm of its axes. An outcome given is filled as the
    refinement goes, so that the caller can read the index of the last check. At most limits.rounds refinements are made and no axis may grow past
    limits.points."""
    slews, loads = tuple(slews), tuple(loads)
    outcome = Outcome(slews, loads) if outcome is None else outcome
    for number in range(limits.rounds + 1):
        wanted = [point for point in grid_points(slews, loads) + centre_points(slews, loads, middle)
                  if point not in values]
        if wanted:
            yield wanted
        missed, worst = check(slews, loads, values, read, judge, detail, middle)
        record = {"round": number, "slews": len(slews), "loads": len(loads),
                  "centres": (len(slews) - 1) * (len(loads) - 1), "missed": len(missed), "worst": worst}
        outcome.checks.append(record)
        outcome.slews, outcome.loads = slews, loads
        if not missed:
            outcome.met = True
            return outcome
        if number == limits.rounds:
            outcome.reason = f"{len(missed)} centres still miss after {limits.rounds} refinements"
            return outcome

        wanted = []
        for row, column in missed:
            wanted += [point for point in side_points(slews, loads, row, column, middle)
                       if point not in values and point not in wanted]
        if wanted:
            yield wanted
        rows, columns = split_axes(slews, loads, values, read, judge, missed, middle)
        added_slews = sorted(middle(slews[row], slews[row + 1]) for row in rows)
        added_loads = sorted(middle(loads[column], loads[column + 1]) for column in columns)
        record.update(added_slews=added_slews, added_loads=added_loads)
        if len(slews) + len(added_slews) > limits.points or len(loads) + len(added_loads) > limits.points:
            outcome.reason = (f"{len(missed)} centres miss, and the refinement would take the index past "
                              f"{limits.points} points on an axis")
            return outcome
        slews = tuple(sorted(set(slews) | set(added_slews)))
        loads = tuple(sorted(set(loads) | set(added_loads)))


def drive(refinements, fill):
    """Run several refinements side by side: each round, the points that all of them want are
    passed to fill(name, points) together, so that one batch of runs serves them all."""
    outcomes, active = {}, {}
    for name, generator in refinements.items():
        active[name] = generator
    wanted = {}
    for name in list(active):
        try:
            wanted[name] = next(active[name])
        except StopIteration as stop:
            outcomes[name] = stop.value
            del active[name]
    while active:
        fill({name: wanted[name] for name in active})
        for name in list(active):
            try:
                wanted[name] = active[name].send(None)
            except StopIteration as stop:
                outcomes[name] = stop.value
                del active[name]
    return outcomes

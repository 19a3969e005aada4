import math

from . import spice

LOWER = 0.2
UPPER = 0.8

# input edges as (time, share of swing); times are in any unit, since pwl scales them so
# that the time from LOWER to UPPER equals the slew
RAMP = ((0.0, 0.0), (1.0, 1.0))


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

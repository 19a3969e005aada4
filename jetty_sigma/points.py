import re
from dataclasses import dataclass

import numpy as np

from . import kit, spice
from .lookup import TableError

OPERATING = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd", "vth", "vdss")
CHECKED = ("ID_W", "GM_ID", "GM_GDS", "CGG_W", "CGD_W", "CDD_W")

COPY_LINE = re.compile(r"^x(\d+)\s+n\1\s+g\1\s+0\s+b\1\s+(sg13_lv_[np]mos)\s+w=(\S+)u\s+l=(\S+)u\s+ng=1\s+m=1\s*$")
SOURCE_LINE = re.compile(r"^v([gdb])(\d+)\s+([gdb])\2\s+0\s+dc\s+(\S+)\s*$")


@dataclass(frozen=True)
class Point:
    length: float
    vgs: float
    vds: float
    vsb: float


def copies(device, points, width):
    sign = kit.polarity(device)
    lines = []
    vectors = []
    for index, point in enumerate(points, 1):
        lines += [f"vg{index} g{index} 0 dc {spice.number(sign * point.vgs)}",
                  f"vd{index} d{index} 0 dc {spice.number(sign * point.vds)}",
                  f"vb{index} b{index} 0 dc {spice.number(-sign * point.vsb)}",
                  f"vm{index} d{index} n{index} dc 0",
                  f"x{index} n{index} g{index} 0 b{index} {device} w={spice.number(width)}u "
                  f"l={spice.number(point.length)}u ng=1 m=1"]
        vectors.append(f"i(vm{index})")
        vectors += [f"@n.x{index}.n{device}[{name}]" for name in OPERATING]
    return "\n".join(lines), " ".join(vectors)


def deck_text(device, points, width, header=None):
    if header is None:
        header = f".lib {kit.mos_lib()} {kit.Corner.section}\n.temp {spice.number(kit.Corner.temp)}"
    lines, vectors = copies(device, points, width)
    return spice.template("device_points.sp").substitute(device=device, width=spice.number(width),
                                                          header=header, copies=lines, vectors=vectors)


def parse_deck(text):
    """The device, width and points of a points deck, read back from its own lines."""
    found = {}
    sources = {}
    for line in text.splitlines():
        line = line.strip().lower()
        match = COPY_LINE.match(line)
        if match:
            found[int(match.group(1))] = (match.group(2), float(match.group(3)), float(match.group(4)))
            continue
        match = SOURCE_LINE.match(line)
        if match:
            sources[(match.group(1), int(match.group(2)))] = float(match.group(4))
        elif re.match(r"^x\d", line) or re.match(r"^v[gdb]\d", line):
            raise TableError(f"unparsed device or source line '{line}'")
    if not found:
        raise TableError("the deck holds no device copies")
    kinds = {device for device, _, _ in found.values()}
    widths = {width for _, width, _ in found.values()}
    if len(kinds) != 1 or len(widths) != 1:
        raise TableError("a points deck must hold one device type at one width")
    device = kinds.pop()
    sign = kit.polarity(device)
    points = []
    for index in sorted(found):
        try:
            vgs, vds, bulk = (sources[(kind, index)] for kind in "gdb")
        except KeyError:
            raise TableError(f"copy {index} lacks a gate, drain or bulk source") from None
        if sign * vgs < 0 or sign * vds < 0 or -sign * bulk < 0:
            raise TableError(f"copy {index} is not biased in the sense of a {device}")
        points.append(Point(found[index][2], sign * vgs, sign * vds, -sign * bulk))
    if sorted(found) != list(range(1, len(found) + 1)):
        raise TableError("the copies of a points deck must be numbered from 1 without a gap")
    return device, widths.pop(), points


def read(columns, device, count, width):
    """Per-micrometre values of a points run, in the table's names and magnitudes."""
    values = []
    for index in range(1, count + 1):
        def op(name):
            key = f"@n.x{index}.n{device}[{name}]"
            if key not in columns or len(columns[key]) != 1:
                raise TableError(f"points.txt lacks {key}")
            return float(np.real(columns[key][0]))
        values.append({
            "ID_W": op("ids") / width,
            "GM_W": op("gm") / width,
            "GDS_W": op("gds") / width,
            "GMB_W": op("gmb") / width,
            "CGG_W": (op("cgg") + op("cgsol") + op("cgdol")) / width,
            "CGS_W": (op("cgs") + op("cgsol")) / width,
            "CGD_W": (op("cgd") + op("cgdol")) / width,
            "CDD_W": (op("cdd") + op("cgdol") + op("cjd")) / width,
            "VTH": op("vth"),
            "VDSAT": op("vdss"),
            "ID_TERMINAL_W": kit.polarity(device) * float(np.real(columns[f"i(vm{index})"][0])) / width,
        })
    for value in values:
        value["GM_ID"] = value["GM_W"] / value["ID_W"]
        value["GM_GDS"] = value["GM_W"] / value["GDS_W"]
    return values


def measure(device, points, build, width, workers=None):
    deck = spice.Deck(f"points_{device}_{len(points)}", deck_text(device, points, width), tables=("points.txt",))
    result = spice.Runner(build, workers).run([deck])[0]
    return read(result.tables["points.txt"], device, len(points), width)


def errors(table, points, measured, names=CHECKED):
    """Relative error of the table against fresh operating points, one row for each point."""
    rows = []
    for point, fresh in zip(points, measured, strict=True):
        row = {}
        for name in names:
            looked = table.lookup(name, point.length, point.vgs, point.vds, point.vsb)
            if fresh[name] == 0:
                raise TableError(f"fresh {name} is zero at {point}")
            row[name] = (looked - fresh[name]) / fresh[name]
        rows.append(row)
    return rows


def worst(rows):
    """The largest absolute error over all points and quantities, with where it lies."""
    best = None
    for index, row in enumerate(rows):
        for name, error in row.items():
            if best is None or abs(error) > abs(best[0]):
                best = (error, index, name)
    if best is None:
        raise TableError("no error to judge")
    return best


UNSEEN_SEED = 20261219
UNSEEN_DECK = 100
UNSEEN_LOW_GATE = 0.1


def unseen(grid):
    """Random points off the grid in every axis, the same for every run of one grid."""
    generator = np.random.default_rng(UNSEEN_SEED)
    chosen = []
    while len(chosen) < grid.unseen:
        point = Point(round(float(np.exp(generator.uniform(np.log(grid.lengths[0]), np.log(grid.lengths[-1])))), 5),
                      round(float(generator.uniform(grid.vgs[0], grid.vgs[-1])), 5),
                      round(float(generator.uniform(1e-3, grid.vds[-1])), 5),
                      round(float(generator.uniform(grid.vsb[0], grid.vsb[-1])), 5))
        if (point.length not in grid.lengths and point.vgs not in grid.vgs and point.vds not in grid.vds
                and point.vsb not in grid.vsb):
            chosen.append(point)
    return chosen


def unseen_decks(device, chosen, width):
    return [spice.Deck(f"unseen_{device}_{start}", deck_text(device, chosen[start:start + UNSEEN_DECK], width),
                       tables=("points.txt",))
            for start in range(0, len(chosen), UNSEEN_DECK)]


def unseen_errors(table, device, chosen, results, width):
    """Error statistics of the table at the unseen points, for all points and for those
    with VGS of 0.1 V or more. The results come in the order of unseen_decks."""
    measured = []
    for start, result in zip(range(0, len(chosen), UNSEEN_DECK), results):
        measured += read(result.tables["points.txt"], device, len(chosen[start:start + UNSEEN_DECK]), width)
    if len(measured) != len(chosen):
        raise TableError(f"{device}: {len(measured)} unseen points measured, not {len(chosen)}")
    if not chosen:
        return {}
    return summarise(chosen, errors(table, chosen, measured))


def summarise(chosen, rows):
    summary = {}
    for scope, keep in (("all", [True] * len(chosen)), ("on", [point.vgs >= UNSEEN_LOW_GATE for point in chosen])):
        kept = [index for index, wanted in enumerate(keep) if wanted]
        if not kept:
            raise TableError(f"no unseen point lies in the scope '{scope}'")
        for name in rows[0]:
            values = np.array([abs(rows[index][name]) for index in kept])
            worst = max(kept, key=lambda index: abs(rows[index][name]))
            summary.setdefault(scope, {})[name] = {
                "points": len(kept),
                "median": float(np.median(values)),
                "p95": float(np.percentile(values, 95)),
                "largest": float(values.max()),
                "over_5_pct": int(np.sum(values > 0.05)),
                "worst_at": [chosen[worst].length, chosen[worst].vgs, chosen[worst].vds, chosen[worst].vsb],
            }
    return summary

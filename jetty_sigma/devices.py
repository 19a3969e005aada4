import json
import math
import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.io

from . import kit, lookup, points, report, spice

WIDTH = 5.0
STEP = 0.025
VOLTAGES = tuple(round(index * STEP, 6) for index in range(49))
LENGTHS = (0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0)
BULK = tuple(round(index * 0.1, 6) for index in range(7))

RAMP_RATE = 1e6
RAMP_MARGIN = 0.05
RAMP_STEP = 5e-9
OMEGA = 2 * math.pi * 1e6

FLAG_SHARE = 0.005
FLAG_FLOOR = 1e-3

# Table 5.2 of the Small-Signal Models chapter, SG13G2 columns: op, DC derivative, AC.
CHAPTER_TABLE_5_2 = {
    "gm": ("uS", 499.5, 499.5, 499.6),
    "gds": ("uS", 18.91, 18.92, 18.92),
    "gmb": ("uS", 63.30, 63.30, 63.31),
    "Cgg": ("fF", 20.97, None, 20.97),
    "Cgd": ("fF", 3.011, None, 3.011),
}
SCALE = {"uS": 1e6, "fF": 1e15}


QUANTITIES = ("ID_W", "GM_W", "GDS_W", "GMB_W", "CGG_W", "CGS_W", "CGD_W", "CDD_W", "VTH", "VDSAT")
LIMITS = ("ID_VDS0_W", "GM_VDS0_W", "GMB_VDS0_W")
THREE_WAYS = ("GM_DC_W", "GM_AC_W", "CGG_RAMP_W", "CGG_AC_W")


@dataclass(frozen=True)
class Grid:
    name: str
    lengths: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple
    unseen: int = 0

    def slices(self):
        return [(length, vsb) for length in self.lengths for vsb in self.vsb]


FULL = Grid("full", LENGTHS, VOLTAGES, VOLTAGES, BULK, unseen=1000)
CI = Grid("ci", (0.13, 0.15), VOLTAGES, VOLTAGES, (0.0, 0.1), unseen=200)
GRIDS = {"full": FULL, "ci": CI}


class DeviceError(RuntimeError):
    pass




def _common(device, length, vsb):
    sign = kit.polarity(device)
    return {
        "device": device,
        "length": spice.number(length),
        "width": spice.number(WIDTH),
        "vsb": spice.number(vsb),
        "bulk": spice.number(-sign * vsb),
        "library": str(kit.mos_lib()),
        "section": kit.Corner.section,
        "temp": spice.number(kit.Corner.temp),
    }


def _tag(device, length, vsb):
    return f"{device}_l{spice.number(length)}_vsb{spice.number(vsb)}"


def dc_deck(device, length, vsb, grid):
    sign = kit.polarity(device)
    fields = _common(device, length, vsb)
    fields.update(up=spice.number(sign * 1e-3), down=spice.number(-sign * 1e-3),
                  stop=spice.number(sign * grid.vgs[-1]), step=spice.number(sign * STEP))
    if grid.vgs != grid.vds:
        raise DeviceError("the dc deck sweeps VGS and VDS over one list")
    return spice.Deck(f"dc_{_tag(device, length, vsb)}", spice.template("device_dc.sp").substitute(fields),
                      tables=("dc.txt",))


def ac_deck(device, length, vsb, grid):
    sign = kit.polarity(device)
    fields = _common(device, length, vsb)
    copies = []
    vectors = []
    for index, vgs in enumerate(grid.vgs):
        copies += [f"vg{index} g{index} 0 dc {spice.number(sign * vgs)} ac 1",
                   f"vm{index} d d{index} dc 0",
                   f"x{index} d{index} g{index} 0 b {device} w={spice.number(WIDTH)}u l={spice.number(length)}u ng=1 m=1"]
        vectors += [f"i(vm{index})", f"i(vg{index})"]
    fields.update(copies="\n".join(copies), vectors=" ".join(vectors), points=len(grid.vds),
                  step=spice.number(sign * STEP))
    return spice.Deck(f"ac_{_tag(device, length, vsb)}", spice.template("device_ac.sp").substitute(fields),
                      tables=("ac.txt",))


def ramp_points(start, stop):
    count = round(abs(stop - start) / STEP)
    direction = 1 if stop > start else -1
    return [(index * STEP / RAMP_RATE, start + direction * index * STEP) for index in range(count + 1)]


def ramp_deck(device, length, vsb, grid):
    sign = kit.polarity(device)
    fields = _common(device, length, vsb)
    low, high = grid.vgs[0] - RAMP_MARGIN, grid.vgs[-1] + RAMP_MARGIN

    def pwl(points):
        return " ".join(f"{time_point:.6e} {spice.number(sign * value)}" for time_point, value in points)

    copies = []
    vectors = []
    for index, vds in enumerate(grid.vds):
        copies += [f"vd{index} d{index} 0 dc {spice.number(sign * vds)}",
                   f"vmu{index} up u{index} dc 0",
                   f"xu{index} d{index} u{index} 0 b {device} w={spice.number(WIDTH)}u l={spice.number(length)}u ng=1 m=1",
                   f"vmd{index} down w{index} dc 0",
                   f"xd{index} d{index} w{index} 0 b {device} w={spice.number(WIDTH)}u l={spice.number(length)}u ng=1 m=1"]
        vectors += [f"i(vmu{index})", f"i(vmd{index})"]
    fields.update(rising=pwl(ramp_points(low, high)), falling=pwl(ramp_points(high, low)),
                  copies="\n".join(copies), vectors=" ".join(vectors),
                  maximum_step=f"{RAMP_STEP:.3g}", stop_time=f"{(high - low) / RAMP_RATE:.6g}")
    return spice.Deck(f"ramp_{_tag(device, length, vsb)}", spice.template("device_ramp.sp").substitute(fields),
                      tables=("ramp.txt",))


def slice_decks(device, length, vsb, grid):
    return [dc_deck(device, length, vsb, grid), ac_deck(device, length, vsb, grid),
            ramp_deck(device, length, vsb, grid)]


def _op(table, device, copy, name):
    return table[f"@n.x{copy}.n{device}[{name}]"]


def _check_axis(values, expected, what, where):
    if values.shape != expected.shape or np.max(np.abs(values - expected)) > 1e-9:
        raise DeviceError(f"{where}: the {what} sweep is not the grid's")


def read_dc(result, device, grid):
    sign = kit.polarity(device)
    table = result.tables["dc.txt"]
    where = result.deck.name
    shape = (len(grid.vds), len(grid.vgs))
    rows = shape[0] * shape[1]
    if len(table["v-sweep"]) != rows:
        raise DeviceError(f"{where}: dc.txt has {len(table['v-sweep'])} rows, not {rows}")

    def grid_of(column):
        return np.asarray(column, dtype=float).reshape(shape).T

    vgs = np.array(grid.vgs)
    vds = np.array(grid.vds)
    _check_axis(grid_of(table["v-sweep"]) * sign, np.repeat(vgs[:, None], len(vds), axis=1), "VGS", where)
    _check_axis(grid_of(table["v(d)"]) * sign, np.repeat(vds[None, :], len(vgs), axis=0), "VDS", where)

    # PSP reports ids, vth and vdss of a PMOS as magnitudes already
    def op(copy, name):
        return grid_of(_op(table, device, copy, name))

    out = {
        "ID_W": op(0, "ids"),
        "GM_W": op(0, "gm"),
        "GDS_W": op(0, "gds"),
        "GMB_W": op(0, "gmb"),
        "VTH": op(0, "vth"),
        "VDSAT": op(0, "vdss"),
        "CGG_W": op(0, "cgg") + op(0, "cgsol") + op(0, "cgdol"),
        "CGS_W": op(0, "cgs") + op(0, "cgsol"),
        "CGD_W": op(0, "cgd") + op(0, "cgdol"),
        "CDD_W": op(0, "cdd") + op(0, "cgdol") + op(0, "cjd"),
        "GM_DC_W": sign * (grid_of(table["i(vm1)"]) - grid_of(table["i(vm2)"])) / 2e-3,
        "ID_VDS0_W": op(0, "gds")[:, 0],
        "GM_VDS0_W": (op(1, "gds")[:, 0] - op(2, "gds")[:, 0]) / 2e-3,
        "GMB_VDS0_W": (op(4, "gds")[:, 0] - op(3, "gds")[:, 0]) / 2e-3,
    }
    return {name: value / WIDTH if name.endswith("_W") else value for name, value in out.items()}


def read_ac(result, grid):
    table = result.tables["ac.txt"]
    where = result.deck.name
    if len(table["frequency"]) != len(grid.vds):
        raise DeviceError(f"{where}: ac.txt has {len(table['frequency'])} blocks, not {len(grid.vds)}")
    if np.max(np.abs(np.real(table["frequency"]) - 1e6)) > 1e-3:
        raise DeviceError(f"{where}: ac.txt is not at 1 MHz")
    drain = np.array([table[f"i(vm{index})"] for index in range(len(grid.vgs))])
    gate = np.array([table[f"i(vg{index})"] for index in range(len(grid.vgs))])
    return {"GM_AC_W": np.real(drain) / WIDTH, "CGG_AC_W": -np.imag(gate) / OMEGA / WIDTH}


def read_ramp(result, device, grid):
    sign = kit.polarity(device)
    table = result.tables["ramp.txt"]
    where = result.deck.name
    times = np.real(table["time"])
    low, high = grid.vgs[0] - RAMP_MARGIN, grid.vgs[-1] + RAMP_MARGIN
    vgs = np.array(grid.vgs)
    rising = (vgs - low) / RAMP_RATE
    falling = (high - vgs) / RAMP_RATE
    for wanted in np.concatenate([rising, falling]):
        if np.min(np.abs(times - wanted)) > 1e-15:
            raise DeviceError(f"{where}: no time point at {wanted:.4g} s, where a ramp breakpoint lies")
    cgg = np.empty((len(grid.vgs), len(grid.vds)))
    for index in range(len(grid.vds)):
        up = np.interp(rising, times, np.real(table[f"i(vmu{index})"]))
        down = np.interp(falling, times, np.real(table[f"i(vmd{index})"]))
        cgg[:, index] = sign * (up - down) / (2 * RAMP_RATE)
    return {"CGG_RAMP_W": cgg / WIDTH}


def flagged(methods, share=FLAG_SHARE, floor=FLAG_FLOOR):
    """Points where any two methods differ by more than a share of the larger value plus a
    floor of the largest value in the slice."""
    methods = [np.asarray(values, dtype=float) for values in methods]
    if len(methods) < 2 or any(values.shape != methods[0].shape for values in methods):
        raise DeviceError("the flag rule needs two or more methods of one shape")
    if not all(np.all(np.isfinite(values)) for values in methods):
        raise DeviceError("the flag rule was given a value that is not finite")
    largest = max(np.max(np.abs(values)) for values in methods)
    flags = np.zeros(methods[0].shape, dtype=bool)
    for first in range(len(methods)):
        for second in range(first + 1, len(methods)):
            a, b = methods[first], methods[second]
            bound = share * np.maximum(np.abs(a), np.abs(b)) + floor * largest
            flags |= np.abs(a - b) > bound
    return flags


@dataclass
class Table:
    device: str
    grid: Grid
    data: dict

    def shape(self):
        return (len(self.grid.lengths), len(self.grid.vgs), len(self.grid.vds), len(self.grid.vsb))


def assemble(device, grid, results):
    shape = (len(grid.lengths), len(grid.vgs), len(grid.vds), len(grid.vsb))
    data = {name: np.full(shape, np.nan) for name in QUANTITIES + THREE_WAYS}
    data.update({name: np.full((shape[0], shape[1], shape[3]), np.nan) for name in LIMITS})
    for (length, vsb), (dc, ac, ramp) in zip(grid.slices(), results):
        i, k = grid.lengths.index(length), grid.vsb.index(vsb)
        values = read_dc(dc, device, grid)
        values.update(read_ac(ac, grid))
        values.update(read_ramp(ramp, device, grid))
        for name, value in values.items():
            if name in LIMITS:
                data[name][i, :, k] = value
            else:
                data[name][i, :, :, k] = value
    for name, value in data.items():
        if not np.all(np.isfinite(value)):
            raise DeviceError(f"{device}: table {name} has points that no run filled")
    gm_flags = np.zeros(shape, dtype=bool)
    cgg_flags = np.zeros(shape, dtype=bool)
    for i in range(shape[0]):
        for k in range(shape[3]):
            gm_flags[i, :, :, k] = flagged([data["GM_W"][i, :, :, k], data["GM_DC_W"][i, :, :, k],
                                            data["GM_AC_W"][i, :, :, k]])
            cgg_flags[i, :, :, k] = flagged([data["CGG_W"][i, :, :, k], data["CGG_RAMP_W"][i, :, :, k],
                                             data["CGG_AC_W"][i, :, :, k]])
    data["GM_FLAG"] = gm_flags
    data["CGG_FLAG"] = cgg_flags
    return Table(device, grid, data)


def flag_rows(table):
    rows = []
    grid = table.grid
    for quantity, methods in (("gm", ("GM_W", "GM_DC_W", "GM_AC_W")),
                              ("Cgg", ("CGG_W", "CGG_RAMP_W", "CGG_AC_W"))):
        for index in zip(*np.nonzero(table.data[f"{quantity.upper()}_FLAG"])):
            i, j, m, k = index
            rows.append((quantity, grid.lengths[i], grid.vgs[j], grid.vds[m], grid.vsb[k],
                         *(float(table.data[name][index]) for name in methods)))
    return rows


def arrays(table):
    grid = table.grid
    out = {name: value for name, value in table.data.items()}
    out.update(L=np.array(grid.lengths), VGS=np.array(grid.vgs), VDS=np.array(grid.vds), VSB=np.array(grid.vsb))
    return out


def write_npz(table, path):
    grid = table.grid
    stored = arrays(table)
    stored.update(W=np.array(WIDTH),
                  INFO=np.array(json.dumps({"device": table.device, "grid": grid.name,
                                            "corner": kit.Corner.name, "section": kit.Corner.section,
                                            "temp": kit.Corner.temp, "width_um": WIDTH,
                                            "units": "per-um quantities in A, S and F per um; voltages in V; "
                                                     "PMOS as magnitudes"})))
    np.savez(path, **stored)


def write_mat(table, path):
    grid = table.grid
    data = table.data
    fields = {
        "INFO": f"jetty-sigma device table, {table.device}, {kit.Corner.name} ({kit.Corner.section}, "
                f"{kit.Corner.temp:g} C), grid {grid.name}; PMOS stored as magnitudes",
        "CORNER": kit.Corner.section.upper(),
        "TEMP": kit.Corner.temp + 273.15,
        "NFING": 1.0,
        "L": np.array(grid.lengths),
        "W": WIDTH,
        "VGS": np.array(grid.vgs),
        "VDS": np.array(grid.vds),
        "VSB": np.array(grid.vsb),
    }
    for name in ("ID", "GM", "GDS", "GMB", "CGG", "CGS", "CGD", "CDD"):
        fields[name] = data[f"{name}_W"] * WIDTH
    fields["VT"] = data["VTH"]
    fields["VDSAT"] = data["VDSAT"]
    scipy.io.savemat(path, {table.device: fields}, do_compression=True)


def reference_deck(temp):
    fields = _common("sg13_lv_nmos", 0.5, 0.0)
    fields.update(temp=spice.number(temp), current="50u", vds="0.6", vgs_start="0.3", vgs_stop="0.6")
    return spice.Deck(f"reference_t{spice.number(temp)}", spice.template("device_reference.sp").substitute(fields),
                      values=("vgs", "ids", "gm_op", "gds_op", "gmb_op", "cgg_op", "cgd_op", "cgs_op", "cdd_op", "gm_dc", "gds_dc",
                              "gmb_dc", "gm_ac", "cgg_ac", "gds_ac", "cgd_ac", "gmb_ac", "cgs_ac", "cdd_ac"))


def reference_ramp_deck(temp, vgs):
    fields = _common("sg13_lv_nmos", 0.5, 0.0)
    swing = RAMP_MARGIN
    fields.update(temp=spice.number(temp), vgs=f"{vgs:.7g}", vds="0.6", gate_low=f"{vgs - swing:.7g}",
                  gate_high=f"{vgs + swing:.7g}", drain_low=spice.number(0.6 - swing), drain_high=spice.number(0.6 + swing),
                  middle=f"{swing / RAMP_RATE:.6g}", stop_time=f"{2 * swing / RAMP_RATE:.6g}",
                  rate=f"{RAMP_RATE:g}", maximum_step="1n")
    return spice.Deck(f"reference_ramp_t{spice.number(temp)}", spice.template("device_reference_ramp.sp").substitute(fields),
                      values=("cgg_ramp", "cgd_ramp"))


def _cell(value, unit, digits=4):
    return "" if value is None else f"{value * SCALE[unit]:.{digits}g}"


def _flag_section(tables):
    lines = ["## Three-way agreement", "",
             "gm and Cgg are extracted at every point from the operating point, from a DC derivative "
             "(gm over VGS ± 1 mV, Cgg from a rising and a falling 1 V/µs gate ramp) and from an AC "
             f"analysis at 1 MHz. A point is flagged when two methods differ by more than "
             f"{FLAG_SHARE:.1%} of the larger value plus {FLAG_FLOOR:g} of the largest value "
             "of its L and VSB slice.", "",
             "| Device | Points | Flagged gm | Flagged Cgg | Worst gm spread | Worst Cgg spread |",
             "|---|---|---|---|---|---|"]
    for device, table in tables.items():
        spreads = []
        for names in (("GM_W", "GM_DC_W", "GM_AC_W"), ("CGG_W", "CGG_RAMP_W", "CGG_AC_W")):
            values = np.array([table.data[name] for name in names])
            largest = np.max(np.abs(values), axis=0)
            spread = (np.max(values, axis=0) - np.min(values, axis=0)) / np.where(largest > 0, largest, 1)
            floor_mask = largest > FLAG_FLOOR * np.max(largest, axis=(1, 2), keepdims=True)
            spreads.append(np.max(spread[floor_mask]))
        lines.append(f"| {device} | {table.data['GM_W'].size} | {int(table.data['GM_FLAG'].sum())} | "
                     f"{int(table.data['CGG_FLAG'].sum())} | {spreads[0]:.3%} | {spreads[1]:.3%} |")
    lines += ["", "The worst spread is taken over points whose largest value lies above the floor."]
    rows = [(device,) + row for device, table in tables.items() for row in flag_rows(table)]
    lines += ["", "### Flagged points", ""]
    if not rows:
        lines.append("No point is flagged.")
        return lines
    lines += ["| Device | Quantity | L (µm) | VGS (V) | VDS (V) | VSB (V) | Operating point | DC | AC |",
              "|---|---|---|---|---|---|---|---|---|"]
    for device, quantity, length, vgs, vds, vsb, op, dc, ac in rows:
        unit = "uS" if quantity == "gm" else "fF"
        scale = SCALE[unit]
        lines.append(f"| {device} | {quantity}/W ({'µS' if unit == 'uS' else 'fF'}/µm) | {length:g} | {vgs:.3f} | "
                     f"{vds:.3f} | {vsb:.1f} | {op * scale:.6g} | {dc * scale:.6g} | {ac * scale:.6g} |")
    return lines


def _reference_section(reference):
    corner = reference[f"reference_t{spice.number(kit.Corner.temp)}"]
    warm = reference["reference_t27"]
    lines = ["## Reference device", "",
             f"The reference device of the Small-Signal Models chapter is an sg13_lv_nmos of W/L = 5/0.5 µm at "
             f"ID = 50 µA and VDS = 0.6 V. At {kit.Corner.temp:g} °C this bias needs VGS = "
             f"{corner['vgs'] * 1e3:.2f} mV. The chapter's Table 5.2 is printed beside the project's values "
             f"for comparison only. The last column is the operating point at 27 °C, ngspice's default "
             f"temperature, where VGS = {warm['vgs'] * 1e3:.2f} mV.", "",
             f"| Quantity | Operating point | DC derivative | AC at 1 MHz | Table 5.2 op | Table 5.2 DC | "
             f"Table 5.2 AC | Operating point at 27 °C |",
             "|---|---|---|---|---|---|---|---|"]
    for name, (unit, *chapter) in CHAPTER_TABLE_5_2.items():
        key = name.lower()
        dc = corner.get(f"{key}_dc", corner.get(f"{key}_ramp"))
        lines.append(f"| {name} ({'µS' if unit == 'uS' else 'fF'}) | {_cell(corner[key + '_op'], unit)} | "
                     f"{_cell(dc, unit)} | {_cell(corner[key + '_ac'], unit)} | "
                     + " | ".join("" if value is None else f"{value:g}" for value in chapter)
                     + f" | {_cell(warm[key + '_op'], unit)} |")
    for name, unit in (("Cgs", "fF"), ("Cdd", "fF")):
        key = name.lower()
        lines.append(f"| {name} ({unit}) | {_cell(corner[key + '_op'], unit)} |  | "
                     f"{_cell(corner[key + '_ac'], unit)} |  |  |  | {_cell(warm[key + '_op'], unit)} |")
    lines += ["", "Cgg, Cgs and Cgd include the overlap capacitances, and Cdd includes the gate-drain overlap and "
                  "the drain junction. The DC derivatives step gate, drain or bulk by 1 mV either way. The DC way of "
                  "Cgg and Cgd is a rising and a falling 1 V/µs ramp of the gate or the drain through the bias, with "
                  "half the difference of the two gate currents taken over dV/dt."]
    return lines


NAMES = {"ID_W": "ID/W", "GM_ID": "gm/ID", "GM_GDS": "gm/gds", "CGG_W": "Cgg/W", "CGD_W": "Cgd/W", "CDD_W": "Cdd/W"}


def _unseen_section(unseen, count):
    lines = ["## Unseen points", ""]
    if not count:
        return lines + ["This grid has no unseen-point map."]
    lines += [f"The tables are read by `jetty_sigma.lookup` at {count} random points of each device that lie off the "
              "grid in every axis, and compared with fresh operating points of the same run. The points are drawn "
              "with a fixed seed, log-uniform in L and uniform in the voltages. The first table holds the points "
              "with VGS of 0.1 V or more. Below that the devices are off and gm is set by leakage, which crosses "
              "zero in the PMOS. The second table holds all points, those below 0.1 V included.", ""]
    for scope, title in (("on", "VGS of 0.1 V or more"), ("all", "all points")):
        lines += [f"### {title[0].upper()}{title[1:]}", "",
                  "| Device | Quantity | Points | Median | 95th percentile | Largest | Over 5 % | Largest at L, VGS, VDS, VSB |",
                  "|---|---|---|---|---|---|---|---|"]
        for device, summary in unseen.items():
            for name, figures in summary[scope].items():
                where = ", ".join(f"{value:g}" for value in figures["worst_at"])
                lines.append(f"| {device} | {NAMES[name]} | {figures['points']} | {figures['median']:.3%} | "
                             f"{figures['p95']:.3%} | {figures['largest']:.3%} | {figures['over_5_pct']} | {where} |")
        lines.append("")
    return lines


def devices_report(tables, reference, unseen, run, command):
    grid = next(iter(tables.values())).grid
    lines = ["# Device tables", "",
             f"This report was written by `jetty-sigma devices` (jetty_sigma/devices.py) for the run "
             f"`{command}` at commit {report.commit()}, with {run['workers']} workers on {run['cores']} cores.", "",
             "## Grid", "",
             "| Axis | Points |", "|---|---|",
             f"| L (µm) | {', '.join(f'{value:g}' for value in grid.lengths)} |",
             f"| VGS (V) | {grid.vgs[0]:g} to {grid.vgs[-1]:g} in {STEP * 1e3:g} mV steps |",
             f"| VDS (V) | {grid.vds[0]:g} to {grid.vds[-1]:g} in {STEP * 1e3:g} mV steps |",
             f"| VSB (V) | {', '.join(f'{value:g}' for value in grid.vsb)} |", "",
             f"Each device is simulated at {kit.Corner.name} ({kit.Corner.section}, {kit.Corner.temp:g} °C) with a "
             f"finger width of {WIDTH:g} µm. PMOS voltages are swept with their signs reversed and stored "
             "as magnitudes.", "",
             ] + report.run_section(run)
    lines += _flag_section(tables)
    lines += [""] + _unseen_section(unseen, grid.unseen)
    lines += _reference_section(reference)
    return "\n".join(lines) + "\n"


def build(grid, out, build_root, workers=None, progress=None, command="jetty-sigma devices"):
    kit.check()
    out = Path(out)
    started = time.monotonic()
    runner = spice.Runner(Path(build_root), workers)
    decks = []
    for device in kit.DEVICES:
        for length, vsb in grid.slices():
            decks += slice_decks(device, length, vsb, grid)
    decks += [reference_deck(kit.Corner.temp), reference_deck(27.0)]
    chosen = points.unseen(grid)
    unseen_decks = {device: points.unseen_decks(device, chosen, WIDTH) for device in kit.DEVICES}
    for device in kit.DEVICES:
        decks += unseen_decks[device]
    results = runner.run(decks, progress)
    by_name = {result.deck.name: result for result in results}
    tables = {}
    per_device = 3 * len(grid.slices())
    for number_, device in enumerate(kit.DEVICES):
        chunk = results[number_ * per_device:(number_ + 1) * per_device]
        tables[device] = assemble(device, grid, [chunk[index:index + 3] for index in range(0, per_device, 3)])
    reference = {result.deck.name: dict(result.values) for result in results[2 * per_device:2 * per_device + 2]}

    # the ramp way of Cgg and Cgd needs the gate voltage that the first reference run found
    ramps = runner.run([reference_ramp_deck(temp, reference[f"reference_t{spice.number(temp)}"]["vgs"])
                        for temp in (kit.Corner.temp, 27.0)])
    for temp, result in zip((kit.Corner.temp, 27.0), ramps):
        reference[f"reference_t{spice.number(temp)}"].update(result.values)
    results += ramps
    unseen = {}
    for device, table in tables.items():
        mine = [by_name[deck.name] for deck in unseen_decks[device]]
        unseen[device] = points.unseen_errors(lookup.Table(arrays(table), device), device, chosen, mine, WIDTH)
    seconds = time.monotonic() - started
    run = {
        "grid": grid.name,
        "seconds": seconds,
        **spice.cost(results),
        "workers": runner.workers,
        "cores": len(os.sched_getaffinity(0)),
    }

    # write the whole set into a fresh folder, then swap it in, so that a failed
    # run leaves nothing partial in the output
    staging = spice.staging_folder(out)
    for device, table in tables.items():
        write_npz(table, staging / f"{device}.npz")
        write_mat(table, staging / f"{device}.mat")
    (staging / "reference.json").write_text(json.dumps(reference, indent=1, sort_keys=True))
    (staging / "run.json").write_text(json.dumps(run, indent=1, sort_keys=True))
    (staging / "unseen.json").write_text(json.dumps(unseen, indent=1, sort_keys=True))
    (staging / "report.md").write_text(devices_report(tables, reference, unseen, run, command))
    spice.swap_folder(staging, out)
    return tables, reference, run

import subprocess
from pathlib import Path

import numpy as np

from . import devices, kit

# Table 5.2 of the Small-Signal Models chapter, SG13G2 columns: op, DC derivative, AC.
CHAPTER_TABLE_5_2 = {
    "gm": ("uS", 499.5, 499.5, 499.6),
    "gds": ("uS", 18.91, 18.92, 18.92),
    "gmb": ("uS", 63.30, 63.30, 63.31),
    "Cgg": ("fF", 20.97, None, 20.97),
    "Cgd": ("fF", 3.011, None, 3.011),
}
SCALE = {"uS": 1e6, "fF": 1e15}


def commit():
    """The checked-out commit, marked dirty when a tracked file other than a report differs.
    make lib writes one report before the next step runs, so reports do not count."""
    root = Path(__file__).resolve().parent.parent
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True,
                              timeout=30)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                 ":(exclude)reports"], cwd=root, capture_output=True, text=True, timeout=30)
    except OSError:
        return "no git checkout"
    if head.returncode != 0 or status.returncode != 0:
        return "no git checkout"
    return head.stdout.strip() + ("-dirty" if status.stdout.strip() else "")


def run_section(run):
    return ["## Run", "",
            "| Item | Value |", "|---|---|",
            f"| Decks simulated | {run['simulated']} |",
            f"| Decks taken from the cache | {run['cached']} |",
            f"| Wall time of the step | {run['seconds']:.0f} s |",
            f"| ngspice time, summed over workers | {run['ngspice_seconds']:.0f} s |", ""]


def _cell(value, unit, digits=4):
    return "" if value is None else f"{value * SCALE[unit]:.{digits}g}"


def _flag_section(tables):
    lines = ["## Three-way agreement", "",
             "gm and Cgg are extracted at every point from the operating point, from a DC derivative "
             "(gm over VGS ± 1 mV, Cgg from a rising and a falling 1 V/µs gate ramp) and from an AC "
             f"analysis at 1 MHz. A point is flagged when two methods differ by more than "
             f"{devices.FLAG_SHARE:.1%} of the larger value plus {devices.FLAG_FLOOR:g} of the largest value "
             "of its L and VSB slice.", "",
             "| Device | Points | Flagged gm | Flagged Cgg | Worst gm spread | Worst Cgg spread |",
             "|---|---|---|---|---|---|"]
    for device, table in tables.items():
        spreads = []
        for names in (("GM_W", "GM_DC_W", "GM_AC_W"), ("CGG_W", "CGG_RAMP_W", "CGG_AC_W")):
            values = np.array([table.data[name] for name in names])
            largest = np.max(np.abs(values), axis=0)
            spread = (np.max(values, axis=0) - np.min(values, axis=0)) / np.where(largest > 0, largest, 1)
            floor_mask = largest > devices.FLAG_FLOOR * np.max(largest, axis=(1, 2), keepdims=True)
            spreads.append(np.max(spread[floor_mask]))
        lines.append(f"| {device} | {table.data['GM_W'].size} | {int(table.data['GM_FLAG'].sum())} | "
                     f"{int(table.data['CGG_FLAG'].sum())} | {spreads[0]:.3%} | {spreads[1]:.3%} |")
    lines += ["", "The worst spread is taken over points whose largest value lies above the floor."]
    rows = [(device,) + row for device, table in tables.items() for row in devices.flag_rows(table)]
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
    corner = reference[f"reference_t{devices.number(kit.Corner.temp)}"]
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
             f"This report was written by `jetty-sigma devices` (jetty_sigma/report.py) for the run "
             f"`{command}` at commit {commit()}, with {run['workers']} workers on {run['cores']} cores.", "",
             "## Grid", "",
             "| Axis | Points |", "|---|---|",
             f"| L (µm) | {', '.join(f'{value:g}' for value in grid.lengths)} |",
             f"| VGS (V) | {grid.vgs[0]:g} to {grid.vgs[-1]:g} in {devices.STEP * 1e3:g} mV steps |",
             f"| VDS (V) | {grid.vds[0]:g} to {grid.vds[-1]:g} in {devices.STEP * 1e3:g} mV steps |",
             f"| VSB (V) | {', '.join(f'{value:g}' for value in grid.vsb)} |", "",
             f"Each device is simulated at {kit.Corner.name} ({kit.Corner.section}, {kit.Corner.temp:g} °C) with a "
             f"finger width of {devices.WIDTH:g} µm. PMOS voltages are swept with their signs reversed and stored "
             "as magnitudes.", "",
             ] + run_section(run)
    lines += _flag_section(tables)
    lines += [""] + _unseen_section(unseen, grid.unseen)
    lines += _reference_section(reference)
    return "\n".join(lines) + "\n"

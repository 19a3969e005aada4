import argparse
import json
import shlex
import shutil
import sys
from pathlib import Path

from . import cells, devices, edge, kit, logic, mismatch, netlists, power, report, spice


def _progress(step, lines=20):
    shown = [0]

    # a fixed number of lines for a group, however many runs it holds
    def show(done, total, seconds):
        if done == total or done - shown[0] >= max(1, total // lines):
            shown[0] = done
            print(f"{step}: {done}/{total} runs, {seconds:.0f} s", flush=True)
    return show


class ReportError(Exception):
    pass


def _clean_tree(args):
    # a report in the tree names the commit that wrote it, so it must come from that commit alone
    if args.report and report.commit().endswith("-dirty"):
        raise ReportError(f"the tree has changes outside reports/, so no report is written to {args.report}: "
                          "commit them, or run the step without --report")


def _copy_report(args):
    if args.report:
        _clean_tree(args)
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(Path(args.out) / "report.md", args.report)


def run_devices(args):
    command = "jetty-sigma " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    tables, reference, run = devices.build(devices.GRIDS[args.grid], args.out, args.build, args.workers,
                                           _progress("devices"), command)
    _copy_report(args)
    for device, table in tables.items():
        print(f"devices: {device}: {int(table.data['GM_FLAG'].sum())} gm and "
              f"{int(table.data['CGG_FLAG'].sum())} Cgg points flagged of {table.data['GM_W'].size}")
    print(f"devices: tables written to {args.out} in {run['seconds']:.0f} s")


def run_mismatch(args):
    command = "jetty-sigma " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    body = mismatch.build(args.out, args.build, args.workers, _progress("mismatch"), command)
    _copy_report(args)
    for device, block in body["devices"].items():
        values = block["per_device"]
        print(f"mismatch: {device}: per device delvto {values['delvto_v_um'] * 1e3:.3g} mV um, "
              f"factuo {values['factuo_um'] * 1e2:.3g} % um, w {values['w_m'] * 1e9:.3g} nm, "
              f"l {values['l_m'] * 1e9:.3g} nm")
    print(f"mismatch: constants written to {args.out} in {body['run']['seconds']:.0f} s")


def run_cells(args):
    command = "jetty-sigma " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    if args.sensitivities_from:
        found = cells.from_sensitivities(args.cells, args.out, args.sensitivities_from,
                                         Path(args.constants) / "constants.json", command)
        for name, arrays in found.items():
            for note in json.loads(str(arrays["meta"])).get("over_share", []):
                print(f"cells: {name} {note}")
        print(f"cells: sigma tables of {', '.join(args.cells)} written to {args.out} from the sensitivities in "
              f"{args.sensitivities_from}")
        return
    summary = cells.build(args.cells, args.out, args.build, Path(args.constants) / "constants.json", args.workers,
                          _group_progress("cells"), command, args.states, args.start_indexes, args.around, power)
    _copy_report(args)
    for name, cell in summary["cells"].items():
        if not cell["netlist"]["equal"]:
            print(f"cells: {name}: tables from an edited netlist copy, {cell['netlist']['copy']}, which differs from "
                  f"the kit's text at line {cell['netlist']['line']}")
        if not cell["interpolation_met"]:
            print(f"cells: {name}: LEFT OUT, no tables written: {cell['left_out']}")
            continue
        if cell["second_simulations"] is None:
            second = "not run, the build is limited to one point"
        else:
            second = "met" if cell["second_simulations"]["met"] else "NOT met"
        sizes = ", ".join(f"{len(index['slews'])} x {len(index['loads'])}" for edges in cell["sensitivity_index"].values()
                          for index in edges.values())
        tables = ", ".join(f"{len(index['slews'])} x {len(index['loads'])}" for index in cell["liberty_index"].values())
        found = cell.get("power")
        if found is None:
            power_note = "power not run, the build is limited to one point"
        else:
            size = f"{len(found['index']['slews'])} x {len(found['index']['loads'])}"
            power_note = (f"power index of {size} points {'met' if found['met'] else 'NOT met: ' + found['missed']}, "
                          f"power second simulations {'met' if found['second_simulations']['met'] else 'NOT met'}")
        print(f"cells: {name}: {len(cell['states'])} of {len(cell['all_states'])} states, sensitivities on "
              f"{sizes} points, Liberty tables of {tables} points, interpolation met, second simulations {second}, "
              f"{power_note}")
    print(f"cells: tables written to {args.out} in {summary['run']['seconds']:.0f} s")


def _point(word):
    try:
        slew, load = (float(part) for part in word.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{word}' is not a point SLEW_NS:LOAD_PF") from None
    if not (slew > 0 and load > 0):
        raise argparse.ArgumentTypeError(f"'{word}' is not a point of positive slew and load")
    return slew, load


def _group_progress(step):
    def start(group):
        return _progress(f"{step}: {group}", 4)
    return start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jetty-sigma")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("devices", help="device tables of sg13_lv_nmos and sg13_lv_pmos")
    step.add_argument("--grid", choices=sorted(devices.GRIDS), default="full")
    step.add_argument("--out", default="build/devices")
    step.add_argument("--build", default="build")
    step.add_argument("--workers", type=int)
    step.add_argument("--report", help="copy the step's report here")
    step.set_defaults(run=run_devices)
    step = steps.add_parser("mismatch", help="mismatch constants of sg13_lv_nmos and sg13_lv_pmos")
    step.add_argument("--out", default="build/mismatch")
    step.add_argument("--build", default="build")
    step.add_argument("--workers", type=int)
    step.add_argument("--report", help="copy the step's report here")
    step.set_defaults(run=run_mismatch)
    step = steps.add_parser("cells", help="arc tables and sensitivity sigma of sg13g2_stdcell cells")
    step.add_argument("--cells", nargs="+", required=True, metavar="NAME")
    step.add_argument("--states", nargs="+", metavar="CELL:KEY",
                      help="characterise only these arc states of the cells they name")
    step.add_argument("--sensitivities-from", metavar="FOLDER",
                      help="run nothing: write the sigma tables again from the sensitivities of an earlier build")
    step.add_argument("--start-indexes", metavar="FILE",
                      help="start each index from those of FILE, written by benches/make_cell_indexes.py")
    step.add_argument("--around", type=_point, metavar="SLEW_NS:LOAD_PF",
                      help="run only the points of the start indexes that the tables read at this point")
    step.add_argument("--out", default="build/cells")
    step.add_argument("--constants", default="build/mismatch", help="folder of the mismatch step's constants.json")
    step.add_argument("--build", default="build")
    step.add_argument("--workers", type=int)
    step.add_argument("--report", help="copy the step's report here")
    step.set_defaults(run=run_cells)
    args = parser.parse_args(argv)
    try:
        _clean_tree(args)
        args.run(args)
    except (ReportError, kit.KitError, spice.SpiceError, devices.DeviceError, mismatch.MismatchError,
            netlists.NetlistError, cells.CellError, logic.LogicError, edge.EdgeError, power.PowerError) as error:
        print(f"jetty-sigma: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

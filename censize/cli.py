import argparse
import sys
from pathlib import Path

from .design import DesignError
from .kit import LIMITS, KitError
from .lut import LutError
from .ring.calibrate import CalibrationError
from .ring.model import ModelError
from .ring.sizing import SizingError
from .search import SearchError
from .simulate import SimulationError
from .vernier import VernierError


def _netlist(args):
    from . import netlist
    print(netlist.write(args.cell, "netlist", args.output, args.design))


def _params(args):
    from . import netlist
    print(netlist.write(args.cell, "params", args.output, args.design))


def _calibrate(args):
    from .ring import calibrate
    found = calibrate.calibrate(args.netlist, args.output, args.design)
    print(f"{found['path']}: ibias {found['ibias'] * 1e6:.4f} uA, f_ref {found['f_ref'] / 1e9:.5f} GHz, "
          f"trim gain {100 * found['gain']:.4f}% a code, "
          f"global codes {found['code_slow']} (1.00 GHz) and {found['code_fast']} (1.02 GHz)")
    for note in found["notes"]:
        print(note)


def _vernier(args):
    from . import vernier
    found = vernier.figures(args.f_slow, args.f_fast, args.coarse_bits)
    print(f"f_slow {args.f_slow / 1e9:.3f} GHz, f_fast {args.f_fast / 1e9:.3f} GHz, {args.coarse_bits} coarse bits")
    for label, value, unit in (("T_LSB", f"{found.t_lsb * 1e12:.1f}", "ps"),
                               ("conversion time", f"{found.conversion_time * 1e9:.1f}", "ns"),
                               ("fine counter", f"{found.fine_bits}", "bits"),
                               ("range", f"{found.range * 1e6:.2f}", "us"),
                               ("ToT resolution", f"{found.tot_resolution * 1e12:.0f}", "ps")):
        print(f"{label:<16}{value:>5} {unit}")


def _lut(args):
    from . import lut
    print(lut.build(args.device, args.corner, args.temp, args.out, args.kit))


def _check(args):
    from . import check
    rows = check.layout_rows(args.gds)
    if not args.layout:
        rows += check.prediction_rows(args.prediction, args.pending, args.limits)
    failed = sum(not row.passed for row in rows)
    print(check.table(rows))
    print(f"{len(rows) - failed} of {len(rows)} rows pass")
    return 1 if failed else 0


def _ring(args):
    from . import kit
    from .ring import model, sizing
    kit.folder(args.kit)
    f_low, f_high = sizing.frequency_range(args.f)
    corners = kit.corners(args.limits)
    if args.wiring_ff is None:
        wiring, source = sizing.wiring(args.design, corners["tt_27"], args.calibration, args.luts)
    else:
        wiring, source = args.wiring_ff * 1e-15, "--wiring-ff"
    print(f"wiring {wiring * 1e15:.2f} fF on each phase node, from {source}")
    command = f"censize ring --f {args.f} --vdd {args.vdd:g}"
    if args.trials is not None:
        return _refine(args, corners, f_low, f_high, wiring, command)
    design, report = sizing.size(args.design, f_low, f_high, args.vdd, corners, args.luts, wiring)
    path = sizing.write(args.design, design, Path(args.out) / "ring_osc.toml", command)
    print(f"{path}: bias {design['bias']['min_ua']:.1f} to {design['bias']['max_ua']:.1f} uA, mirror "
          f"x{report['mirror_scale']:.3f}, bank unit {report['unit_um']:.3f} um, {report['trim_bits']} trim bits")
    lines = [f"# prediction of `{command}` for {path}, by the model with {wiring * 1e15:.2f} fF of wiring on each "
             f"phase node ({source})"]
    for name, corner in sizing.corners_at(corners, args.vdd).items():
        figures = model.predict(design, corner, args.luts, wiring)
        line = f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
        print(line)
        lines.append(line)
    lines += [f"{key}: {_plain(value)}" for key, value in report.items()]
    report_path = Path(args.out) / "report.txt"
    report_path.write_text("\n".join(lines) + "\n")
    print(report_path)


def _refine(args, corners, f_low, f_high, wiring, command):
    """The analytic sizes, unless --cold, and the committed design as the first trials of the search, and the best
    feasible trial written to --write."""
    from .design import load
    from .ring import search, sizing
    command += f" --trials {args.trials} --seed {args.seed}" + (" --cold" if args.cold else "")
    folder = Path(args.out) / ("cold" if args.cold else "search")
    log = folder / "progress.txt"
    folder.mkdir(parents=True, exist_ok=True)

    def progress(line):
        print(line, flush=True)
        with open(log, "a") as file:
            file.write(line + "\n")

    def start():
        if args.cold:
            return []
        analytic, _ = sizing.size(args.design, f_low, f_high, args.vdd, corners, args.luts, wiring, progress=progress)
        return [analytic, load(args.design)]

    if args.vdd != 1.2:
        raise search.SearchError("the search runs the benches at the specification's corners, which are for 1.2 V")
    found, number, text = search.refine(args.design, corners, args.trials, args.seed, folder, args.jobs, args.luts,
                                        wiring, args.extracted, args.calibration, start, progress=progress)
    first = search.PROBLEM.first_feasible(found)
    progress(f"{args.trials} trials, seed {args.seed}: first feasible trial " + (str(first) if first else "none")
             + ", best " + ", ".join(f"trial {row[0]} {row[1]:.2f} uA {row[2]:.0f} um2"
                                     for row in search.PROBLEM.ranking(found)[:1]))
    if number is None:
        progress("no feasible trial passed the trim bench; nothing written")
        return 1
    if args.cold:
        progress(f"cold start: trial {number} is not written")
        return 0
    headline = (f"written by `{command}`: trial {number} of {args.trials}, seed {args.seed}, refined on schematic ngspice "
                f"with the wiring of the last extraction")
    Path(args.write).write_text(f"# {headline}\n" + text.split("\n", 1)[1])
    progress(f"{args.write}: trial {number}")
    return 0


def _whole(least):
    """An argparse type: a whole number of least or more."""
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
        if value < least:
            raise argparse.ArgumentTypeError(f"{text} must be {least} or more")
        return value
    return parse


def _plain(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    if isinstance(value, dict):
        return ", ".join(f"{key} {_plain(item)}" for key, item in value.items())
    if isinstance(value, list):
        return " ".join(_plain(item) for item in value)
    return str(value)


def _one_line(message):
    print(f"censize: {message}", file=sys.stderr)
    sys.exit(2)


def parser():
    top = argparse.ArgumentParser(prog="censize", description="sizing, netlists and layouts for IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True)
    for name, run, what in (("netlist", _netlist, "schematic netlist (default cells/CELL.spice)"),
                            ("params", _params, "bench parameter file (default benches/CELL/params.spice)")):
        command = commands.add_parser(name, help=f"write the {what} from design/CELL.toml")
        command.add_argument("cell")
        command.add_argument("-o", "--output")
        command.add_argument("--design", help="sizing file, default design/CELL.toml")
        command.set_defaults(run=run)
    command = commands.add_parser("calibrate", help="write build/ring_osc/calibration.spice from the extracted netlist at tt_27")
    command.add_argument("--netlist", default="build/extracted/ring_osc.spice")
    command.add_argument("-o", "--output", default="build/ring_osc/calibration.spice")
    command.add_argument("--design", default="design/ring_osc.toml")
    command.set_defaults(run=_calibrate)

    command = commands.add_parser("vernier", help="resolution, conversion time and counters of a Vernier pair")
    command.add_argument("--f-slow", type=float, required=True, metavar="HZ", help="slow oscillator, e.g. 1.0e9")
    command.add_argument("--f-fast", type=float, required=True, metavar="HZ", help="fast oscillator, e.g. 1.02e9")
    command.add_argument("--coarse-bits", type=int, required=True, metavar="BITS", help="coarse counter, 1 to 32")
    command.set_defaults(run=_vernier)

    command = commands.add_parser("lut", help="gm/ID tables of one device at one corner and temperature")
    command.add_argument("--device", required=True, help="sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or sg13_hv_pmos")
    command.add_argument("--corner", required=True, help="mos_tt, mos_ff, mos_ss, mos_sf or mos_fs")
    command.add_argument("--temp", type=float, default=27.0, metavar="C", help="temperature, default 27")
    command.add_argument("--kit", default="ihp-sg13g2")
    command.add_argument("--out", default="build/lut", metavar="FOLDER", help="default build/lut")
    command.set_defaults(run=_lut)

    command = commands.add_parser("ring", help="analytic sizes of ring_osc from the gm/ID tables, and with --trials their refinement on ngspice")
    command.add_argument("--f", required=True, metavar="F1:F2", help="frequency range in Hz, e.g. 0.9e9:1.1e9")
    command.add_argument("--vdd", type=float, required=True, metavar="V", help="nominal supply, 1.0 to 1.4")
    command.add_argument("--design", default="design/ring_osc.toml", help="the design whose core is kept")
    command.add_argument("--out", default="build/ring", metavar="FOLDER")
    command.add_argument("--luts", default="build/lut", metavar="FOLDER")
    command.add_argument("--limits", default=str(LIMITS), metavar="FILE", help="the corners")
    command.add_argument("--wiring-ff", type=float, metavar="FF", help="wiring on each phase node, default from the "
                         "last extraction's calibration or else 30%% of the node")
    command.add_argument("--calibration", default="build/ring_osc/calibration.spice", metavar="FILE")
    command.add_argument("--kit", default="ihp-sg13g2")
    command.add_argument("--trials", type=_whole(1), metavar="N", help="refine on schematic ngspice with N optuna trials")
    command.add_argument("--seed", type=_whole(0), default=0, metavar="S", help="seed of the search, default 0")
    command.add_argument("--jobs", type=_whole(1), default=2, metavar="J", help="trials run at once, default 2")
    command.add_argument("--cold", action="store_true", help="search without the analytic and committed start points")
    command.add_argument("--extracted", default="build/extracted/ring_osc.spice", metavar="FILE",
                         help="extracted netlist whose wiring the trials carry")
    command.add_argument("--write", default="design/ring_osc.toml", metavar="FILE", help="where the best trial goes")
    command.set_defaults(run=_ring)

    command = commands.add_parser("check", help="guard ring and isolation of built GDS files, and the sizing model's prediction table")
    command.add_argument("--gds", nargs="+", metavar="FILE", help="GDS files, default build/gds/*.gds")
    command.add_argument("--layout", action="store_true", help="the GDS files alone")
    command.add_argument("--prediction", default="build/ring/prediction.csv", metavar="FILE")
    command.add_argument("--pending", default="signoff/pending", metavar="FILE")
    command.add_argument("--limits", default=str(LIMITS), metavar="FILE", help="the corners")
    command.set_defaults(run=_check)

    # argparse prints a usage line above its error, and takes -1e9 for an option, so its errors become one
    # line like the others
    for each in (top, *commands.choices.values()):
        each.error = _one_line
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        status = args.run(args)
    except (DesignError, KitError, CalibrationError, VernierError, LutError, SimulationError, ModelError,
            SizingError, SearchError) as error:
        print(f"censize: {error}", file=sys.stderr)
        return 2
    return status or 0


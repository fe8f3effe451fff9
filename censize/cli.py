import argparse
import math
import signal
import sys
from pathlib import Path

from . import lut
from . import search as engine
from .design import DesignError
from .jobs import Guard as jobs_guard
from .kit import DEVICES, KIT, LIMITS, KitError
from .lut import LutError
from .ring import sizing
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
    point = {"--gm-id": args.gm_id, "--length": args.length, "--vds": args.vds}
    if any(value is not None for value in point.values()):
        missing = [option for option, value in point.items() if value is None]
        if missing:
            raise lut.LutError(f"a query needs --gm-id, --length and --vds, and {', '.join(missing)} is missing")
        lut.check(args.device, args.corner, args.temp, args.kit)
        table = lut.Table.open(args.device, args.corner, args.temp, args.out)
        found = lut.query(table, args.gm_id, args.length, args.vds)
        print(f"{table.path}: {args.device} at gm/ID {args.gm_id:g} /V, L {args.length:g} um, VDS {args.vds:g} V")
        for line in lut.query_lines(found):
            print(line)
        return 0
    lut.check(args.device, args.corner, args.temp, args.kit)
    target = lut.path(args.device, args.corner, args.temp, args.out)
    made = lut.made_by(target)
    if made:
        print(f"{target} was made by `{made[0]}` on {made[1]}, and is overwritten")
    elif target.exists():
        print(f"{target} exists, and is overwritten")
    print(lut.build(args.device, args.corner, args.temp, args.out, args.kit, keep=args.keep_runs))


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
    from .design import load
    from .ring import model

    # every argument, before any work
    f_low, f_high = sizing.frequency_range(args.f)
    sizing.check_vdd(args.vdd)
    if args.trials is None:
        for given, option in ((args.cold, "--cold"), (args.seed is not None, "--seed"), (args.jobs is not None, "--jobs")):
            if given:
                raise sizing.SizingError(f"{option} belongs to a search and needs --trials")
    elif args.vdd != 1.2:
        raise sizing.SizingError(f"--vdd {args.vdd:g}: the search runs the benches at the specification's corners, "
                                 f"which are for 1.2 V")
    kit.folder(args.kit)
    corners = kit.corners(args.limits)
    load(args.design)
    missing = [entry for entry in model.tables(corners) if not lut.path(*entry, args.luts).exists()]
    if missing:
        raise lut.LutError(f"{len(missing)} gm/ID tables are missing from {args.luts}, the first made by "
                           f"`{lut.command(*missing[0], args.luts)}`; `make luts` builds them all")
    if args.trials is not None:
        for path in (args.extracted, args.calibration):
            if not Path(path).exists():
                raise sizing.SizingError(f"{path} is missing: a search carries the wiring of the last extraction, "
                                         f"so `make calibrate` comes first")
        if not Path(args.write).parent.is_dir():
            raise sizing.SizingError(f"--write {args.write}: no folder {Path(args.write).parent}")

    command = f"censize ring --f {args.f} --vdd {args.vdd:g}"
    if args.wiring_ff is None:
        wiring, source = sizing.wiring(args.design, corners["tt_27"], args.calibration, args.luts)
    else:
        wiring, source = args.wiring_ff * 1e-15, "from --wiring-ff"
        command += f" --wiring-ff {args.wiring_ff:g}"
    print(f"wiring {wiring * 1e15:.2f} fF on each phase node, {source}", flush=True)
    if args.trials is not None:
        return _refine(args, corners, f_low, f_high, wiring, source, command)
    design, missed = _analytic(args, corners, f_low, f_high, wiring, source, command, print)
    return 1 if missed else 0


BOUNDS = "bounds of the written design:"


def _analytic(args, corners, f_low, f_high, wiring, source, command, progress):
    """The analytic sizes in build/ring/ring_osc.toml and their report, worked out again only where an input has
    changed. Returns the design and the count of bounds it misses."""
    from .ring import model
    folder = Path(args.out)
    path, report_path = folder / "ring_osc.toml", folder / "report.txt"
    key = sizing.inputs_key(args.design, args.limits, f_low, f_high, args.vdd, wiring, args.luts, corners)
    design = sizing.current(path, key)
    lines = report_path.read_text().splitlines() if design and report_path.exists() else []
    if BOUNDS in lines:
        progress(f"analytic sizes: {path} is current for these inputs, so it is used again")
    else:
        design, report = sizing.size(args.design, f_low, f_high, args.vdd, corners, args.luts, wiring,
                                     progress=progress)
        folder.mkdir(parents=True, exist_ok=True)
        sizing.write(args.design, design, path, command, key)
        found = sizing.bounds(report["figures"], report["top_ghz"], report["bottom_ghz"])
        predictions = {name: model.predict(design, corner, args.luts, wiring)
                       for name, corner in sizing.corners_at(corners, args.vdd).items()}
        lines = sizing.describe(command, path, wiring, source, report, found, predictions)
        report_path.write_text("\n".join(lines) + "\n")
    for line in lines[2:]:
        progress(line)
    return design, sum(line.startswith("  ") and line.endswith("missed") for line in lines[lines.index(BOUNDS):])


def _refine(args, corners, f_low, f_high, wiring, source, command):
    """The analytic sizes, unless --cold, and the committed design as the first trials of the search, and the best
    feasible trial written to --write."""
    from .design import load
    from .ring import search
    seed, jobs = args.seed or 0, args.jobs or 2
    cold = " --cold" if args.cold else ""
    resume = f"{command} --trials {args.trials} --seed {seed} --jobs {jobs}{cold}"
    searched = f"{command} --trials {args.trials} --seed {seed}{cold}"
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
        analytic, missed = _analytic(args, corners, f_low, f_high, wiring, source, command, progress)
        if missed:
            progress(f"the analytic sizes miss {missed} bounds and start the search all the same")
        return [analytic, load(args.design)]

    progress(f"search of {args.trials} trials, seed {seed}, {jobs} at a time, in {folder}")
    try:
        with jobs_guard() as guard:
            found, number, text = search.refine(args.design, corners, args.trials, seed, folder, jobs, args.luts,
                                                wiring, args.extracted, args.calibration, start, progress=progress)
        if guard.signum is not None:
            raise engine.Stopped(guard.signum)
    except engine.Stopped as stop:
        progress(str(stop))
        progress(f"the journal {folder / 'journal.jsonl'} is kept, and `{resume}` resumes the search; a trial cut "
                 f"short runs again and is not counted as a miss")
        return 128 + stop.signum
    first = search.PROBLEM.first_feasible(found)
    progress(f"{args.trials} trials, seed {seed}: " + (f"{first} trials up to the first feasible one" if first
                                                          else "no feasible trial")
             + ", best " + ", ".join(f"trial {row[0]} {row[1]:.2f} uA {row[2]:.0f} um2"
                                     for row in search.PROBLEM.ranking(found)[:1]))
    if number is None:
        progress("no feasible trial passed the trim bench; nothing written")
        return 1
    if args.cold:
        progress(f"cold start: trial {number} is not written")
        return 0
    headline = (f"written by `{searched}`: trial {number} of {args.trials}, seed {seed}, refined on schematic ngspice "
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


def _number(unit, least=None):
    """An argparse type: a finite number in unit, least or more where least is given."""
    def parse(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a number in {unit}") from None
        if not math.isfinite(value) or (least is not None and value < least):
            raise argparse.ArgumentTypeError(f"{text} {unit} must be a finite number"
                                             + (f" of {least:g} {unit} or more" if least is not None else ""))
        return value
    return parse


def parser():
    top = argparse.ArgumentParser(prog="censize", description="Sizing, netlists and layouts of analog blocks on IHP "
                                  "SG13G2: the ring oscillator of a Vernier TDC, its gm/ID tables and checks.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")
    for name, run, what, where in (("netlist", _netlist, "the schematic netlist", "cells/CELL.spice"),
                                   ("params", _params, "the bench parameter file", "benches/CELL/params.spice")):
        text = f"Write {what} of a cell from its design file."
        command = commands.add_parser(name, help=text, description=text)
        command.add_argument("cell", help="cell name, e.g. ring_osc")
        command.add_argument("-o", "--output", metavar="FILE",
                             help=f"output file, default {where}, which overwrites the committed view")
        command.add_argument("--design", metavar="FILE", help="design file, default design/CELL.toml")
        command.set_defaults(run=run)

    text = "Write the bias, mid-code frequency, trim gain and Vernier codes of the extracted oscillator at tt_27."
    command = commands.add_parser("calibrate", help=text, description=text)
    command.add_argument("--netlist", default="build/extracted/ring_osc.spice", metavar="FILE",
                         help="extracted netlist, default build/extracted/ring_osc.spice (make calibrate)")
    command.add_argument("-o", "--output", default="build/ring_osc/calibration.spice", metavar="FILE",
                         help="output file, default build/ring_osc/calibration.spice")
    command.add_argument("--design", default="design/ring_osc.toml", metavar="FILE",
                         help="design file, default design/ring_osc.toml")
    command.set_defaults(run=_calibrate)

    text = "Print the resolution, conversion time, counters, range and ToT resolution of a Vernier pair."
    command = commands.add_parser("vernier", help=text, description=text)
    command.add_argument("--f-slow", type=_number("Hz"), required=True, metavar="HZ",
                         help="slow oscillator in Hz, e.g. 1.0e9 (no default)")
    command.add_argument("--f-fast", type=_number("Hz"), required=True, metavar="HZ",
                         help="fast oscillator in Hz, above --f-slow, e.g. 1.02e9 (no default)")
    command.add_argument("--coarse-bits", type=int, required=True, metavar="BITS",
                         help="coarse counter in bits, 1 to 32 (no default)")
    command.set_defaults(run=_vernier)

    text = ("Build the gm/ID table of one device at one process corner and temperature, or with --gm-id, --length "
            "and --vds read a built table at one point.")
    command = commands.add_parser("lut", help=text, description=text)
    command.add_argument("--device", required=True, help=f"{', '.join(DEVICES)} (no default)")
    command.add_argument("--corner", required=True, help=f"process corner, {', '.join(lut.CORNERS)} (no default)")
    command.add_argument("--temp", type=_number("C"), default=27.0, metavar="C", help="temperature in C, default 27")
    command.add_argument("--kit", default=KIT, help=f"kit, default {KIT}")
    command.add_argument("--out", default="build/lut", metavar="FOLDER", help="table folder, default build/lut")
    command.add_argument("--keep-runs", action="store_true",
                         help="keep the sweep files in FOLDER/run, which are removed once the table is written")
    command.add_argument("--gm-id", type=_number("1/V"), metavar="1/V", help="query: gm/ID in 1/V (no default)")
    command.add_argument("--length", type=_number("um"), metavar="UM", help="query: gate length in um (no default)")
    command.add_argument("--vds", type=_number("V"), metavar="V",
                         help="query: drain-source voltage in V, a magnitude for PMOS (no default)")
    command.set_defaults(run=_lut)

    text = ("Work out the analytic sizes of ring_osc from the gm/ID tables, and with --trials refine them on "
            "schematic ngspice.")
    command = commands.add_parser("ring", help=text, description=text)
    command.add_argument("--f", required=True, metavar="F1:F2",
                         help="frequency range in Hz, e.g. 0.9e9:1.1e9 (no default)")
    command.add_argument("--vdd", type=_number("V"), required=True, metavar="V",
                         help=f"nominal supply in V, {sizing.VDD_RANGE[0]} to {sizing.VDD_RANGE[1]}, and 1.2 for a "
                              f"search (no default)")
    command.add_argument("--design", default="design/ring_osc.toml", metavar="FILE",
                         help="design whose core is kept, default design/ring_osc.toml")
    command.add_argument("--out", default="build/ring", metavar="FOLDER",
                         help="folder of the analytic sizes, their report and the search, default build/ring")
    command.add_argument("--luts", default="build/lut", metavar="FOLDER", help="gm/ID tables, default build/lut")
    command.add_argument("--limits", default=str(LIMITS), metavar="FILE",
                         help=f"the specification's corners, default {LIMITS}")
    command.add_argument("--wiring-ff", type=_number("fF", 0), metavar="FF",
                         help="wiring on each phase node in femtofarads, default from the last extraction's "
                              "calibration (make calibrate), or else 30%% of the schematic's node capacitance")
    command.add_argument("--calibration", default="build/ring_osc/calibration.spice", metavar="FILE",
                         help="calibration of the last extraction, default build/ring_osc/calibration.spice")
    command.add_argument("--kit", default=KIT, help=f"kit, default {KIT}")
    command.add_argument("--trials", type=_whole(1), metavar="N",
                         help="refine on schematic ngspice with N optuna trials (default: no search)")
    command.add_argument("--seed", type=_whole(0), metavar="S", help="seed of the search, default 0")
    command.add_argument("--jobs", type=_whole(1), metavar="J", help="trials run at once, default 2")
    command.add_argument("--cold", action="store_true",
                         help="search without the analytic and committed start points, into FOLDER/cold, writing "
                              "nothing")
    command.add_argument("--extracted", default="build/extracted/ring_osc.spice", metavar="FILE",
                         help="extracted netlist whose wiring the trials carry, default build/extracted/ring_osc.spice")
    command.add_argument("--write", default="design/ring_osc.toml", metavar="FILE",
                         help="where the best trial of a search goes, default design/ring_osc.toml")
    command.set_defaults(run=_ring)

    text = ("Check the guard ring and isolation of built GDS files, and the sizing model's prediction table against "
            "the simulated figures.")
    command = commands.add_parser("check", help=text, description=text)
    command.add_argument("--gds", nargs="+", metavar="FILE", help="GDS files, default build/gds/*.gds")
    command.add_argument("--layout", action="store_true", help="check the GDS files alone")
    command.add_argument("--prediction", default="build/ring/prediction.csv", metavar="FILE",
                         help="prediction table, default build/ring/prediction.csv (make predict)")
    command.add_argument("--pending", default="signoff/pending", metavar="FILE",
                         help="pending list, default signoff/pending")
    command.add_argument("--limits", default=str(LIMITS), metavar="FILE",
                         help=f"the specification's corners, default {LIMITS}")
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
    except KeyboardInterrupt:
        print("censize: stopped by SIGINT", file=sys.stderr)
        return 128 + signal.SIGINT
    except (DesignError, KitError, CalibrationError, VernierError, LutError, SimulationError, ModelError,
            SizingError, SearchError) as error:
        print(f"censize: {error}", file=sys.stderr)
        return 2
    return status or 0


import argparse
import sys

from .calibrate import CalibrationError
from .design import DesignError
from .kit import KitError


def _netlist(args):
    from . import netlist
    print(netlist.write(args.cell, "netlist", args.output, args.design))


def _params(args):
    from . import netlist
    print(netlist.write(args.cell, "params", args.output, args.design))


def _calibrate(args):
    from . import calibrate
    found = calibrate.calibrate(args.netlist, args.output, args.design)
    print(f"{found['path']}: ibias {found['ibias'] * 1e6:.4f} uA, f_ref {found['f_ref'] / 1e9:.5f} GHz, "
          f"trim gain {100 * found['gain']:.4f}% a code, "
          f"global codes {found['code_slow']} (1.00 GHz) and {found['code_fast']} (1.02 GHz)")
    for note in found["notes"]:
        print(note)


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
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (DesignError, KitError, CalibrationError) as error:
        print(f"censize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

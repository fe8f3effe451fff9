import argparse
import sys

from .calibrate import CalibrationError
from .design import DesignError
from .kit import KitError
from .lut import LutError
from .simulate import SimulationError
from .vernier import VernierError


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

    # argparse prints a usage line above its error, and takes -1e9 for an option, so its errors become one
    # line like the others
    for each in (top, *commands.choices.values()):
        each.error = _one_line
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (DesignError, KitError, CalibrationError, VernierError, LutError, SimulationError) as error:
        print(f"censize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

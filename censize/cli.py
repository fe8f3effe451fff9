import argparse
import sys

from .design import DesignError
from .kit import KitError


def _netlist(args):
    from . import netlist
    print(netlist.write(args.cell, "netlist", args.output, args.design))


def _params(args):
    from . import netlist
    print(netlist.write(args.cell, "params", args.output, args.design))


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
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except (DesignError, KitError) as error:
        print(f"censize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

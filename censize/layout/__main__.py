import argparse
import sys

from ..design import DesignError
from ..kit import KitError
from . import antenna, check, export, ring_osc
from .templates import LayoutError

CELLS = {"ring_osc": ring_osc}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m censize.layout", description="gridded layouts for IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    gds = commands.add_parser("gds", help="write build/gds/CELL.gds from design/CELL.toml")
    gds.add_argument("cell", choices=sorted(CELLS))
    gds.add_argument("--design", help="sizing file, default design/CELL.toml")
    gds.add_argument("-o", "--output", help="GDS file, default build/gds/CELL.gds")
    own = commands.add_parser("check", help="guard ring and isolated p-well of built GDS files")
    own.add_argument("gds", nargs="+")
    rules = commands.add_parser("antenna", help="the kit's antenna deck on built GDS files")
    rules.add_argument("gds", nargs="+")
    rules.add_argument("--runs", default=str(antenna.RUNS), help="folder of the run folders, default build/antenna")
    args = parser.parse_args(argv)

    try:
        if args.command == "gds":
            design, report = CELLS[args.cell].build(args.design or f"design/{args.cell}.toml")
            path = export.write(design, args.output or f"build/gds/{args.cell}.gds", args.cell)
            width, height = report["size_um"]
            tracks = " ".join(f"{net} {length:.2f}" for net, length in report["phase_tracks_um"].items())
            print(f"{path}: {width:.2f} x {height:.2f} um, {width * height:.0f} um2; phase tracks {tracks} um")
            return 0
        if args.command == "antenna":
            return antenna.check(args.gds, args.runs)
        failed = 0
        for path in args.gds:
            faults = check.faults(path)
            print("\n".join(f"{path}: {fault}" for fault in faults) or f"{path}: guard ring closed, every NMOS isolated")
            failed += bool(faults)
        return 1 if failed else 0
    except (DesignError, KitError, LayoutError) as error:
        print(f"censize: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

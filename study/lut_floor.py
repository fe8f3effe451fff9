"""How far down the gm/ID tables hold: negative gm/ID and gm against the slope of ID, by device family."""

import sys

from censize import lut


def name(table):
    return f"{table.device} {table.corner} {table.temp:g} C" if table else "none"


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: study/lut_floor.py TABLE.npz ...", file=sys.stderr)
        return 2
    try:
        tables = [lut.Table(source) for source in paths]
    except lut.LutError as error:
        print(f"study/lut_floor.py: {error}", file=sys.stderr)
        return 2

    for group in sorted({lut.family(table.device) for table in tables}):
        members = [table for table in tables if lut.family(table.device) == group]
        found = lut.floor_figures(members)
        print(f"{group}: {len(members)} tables, {found['negative']} points of negative gm/ID, gm negative or off the "
              f"ID slope by more than 30% up to {found['wrong_a_per_um']:.3g} A/um ({name(found['wrong_in'])}), "
              f"at or above {lut.CURRENT_FLOOR:g} A/um within {100 * found['gap_above']:.1f}% "
              f"({name(found['gap_in'])})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

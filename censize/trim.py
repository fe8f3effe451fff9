"""Trim offset of one Monte Carlo sample, (f_mid - f_ref) / h_min.

Post script of the trim_mc bench: python -m censize.trim [RUN_LOG]

The trim is ratioed to the mirror, so its half range scales with f_mid and f_mid / h would cancel the
mismatch. The offset is therefore taken against f_ref, the mismatch-free mid-code frequency at the same
calibrated bias, and divided by the sample's smaller half range.
"""

import argparse
import math
import os
import sys
from pathlib import Path

from .simulate import SimulationError, values

FIELDS = ("f_low_ghz", "f_mid_ghz", "f_high_ghz", "f_ref_ghz")


class TrimError(Exception):
    pass


def offset_over_halfrange(f_low, f_mid, f_high, f_ref):
    """(f_mid - f_ref) / min(f_mid - f_low, f_high - f_mid), frequencies of codes 0, mid and max."""
    for name, value in zip(FIELDS, (f_low, f_mid, f_high, f_ref)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TrimError(f"{name} = {value!r} is not a positive frequency")
    if not f_low < f_mid < f_high:
        raise TrimError(f"the trim does not rise through codes 0, mid and max ({f_low:g}, {f_mid:g}, {f_high:g})")
    return (f_mid - f_ref) / min(f_mid - f_low, f_high - f_mid)


def from_log(path):
    """The four frequencies that the trim_mc deck printed into its log, in GHz."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no such file")
    try:
        found = values(path.read_text(errors="replace"))
    except SimulationError as error:
        raise TrimError(f"{path}: {error}") from None
    missing = [name for name in FIELDS if name not in found]
    if missing:
        raise TrimError(f"{path}: the run printed no {', '.join(missing)}")
    return [found[name] for name in FIELDS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m censize.trim", description="trim offset of the trim_mc bench")
    parser.add_argument("log", nargs="?", help="ngspice output, default $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    path = args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        f_low, f_mid, f_high, f_ref = from_log(path)
        offset = offset_over_halfrange(f_low, f_mid, f_high, f_ref)
    except TrimError as error:
        print(f"censize.trim: {error}", file=sys.stderr)
        return 1
    print(f"offset_over_halfrange = {offset:.5f}")
    print(f"f_offset_pct = {100 * (f_mid - f_ref) / f_ref:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

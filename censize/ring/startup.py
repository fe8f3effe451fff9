"""Period error and advance of a ring oscillator after enable.

Post script of the startup and startup_mc benches: python -m censize.ring.startup [--codes CODE ...] [WAVEFORM ...]
"""

import argparse
import os
import sys
import warnings
from pathlib import Path

import numpy as np

# counts of periods after enable, the same as the .csparam lines of benches/ring_osc/startup.sp
PERIODS = 51
SETTLED_FROM = 52
SETTLED_PERIODS = 10

# trim codes of the start-up transients, mid code first, as the bench's foreach line runs them
TRIM_CODES = (64, 0, 127)


class StartupError(Exception):
    pass


def read_waveform(path):
    """Time, v(out), v(en) and v(vdd) from ngspice wrdata of those three vectors."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path}: no such file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (ValueError, UserWarning) as error:
        reason = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise StartupError(f"{path}: unreadable waveform ({reason})") from None
    if data.shape[1] != 6:
        raise StartupError(f"{path}: {data.shape[1]} columns, expected six (time and value of out, en and vdd)")
    if len(data) < 3:
        raise StartupError(f"{path}: {len(data)} rows, too short for a waveform")
    if not np.all(np.isfinite(data)):
        raise StartupError(f"{path}: the waveform holds NaN or infinite values")

    time = data[:, 0]
    if np.any(data[:, 2] != time) or np.any(data[:, 4] != time):
        raise StartupError(f"{path}: the time columns of out, en and vdd disagree")
    if np.any(np.diff(time) <= 0):
        raise StartupError(f"{path}: time does not increase at every row")
    return time, data[:, 1], data[:, 3], data[:, 5]


def crossings(time, volts, threshold, rising=True):
    """Linearly interpolated times at which volts crosses threshold in one sense."""
    above = volts >= threshold
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    step = volts[index + 1] - volts[index]
    return time[index] + (threshold - volts[index]) * (time[index + 1] - time[index]) / step


def figures(edges, periods=PERIODS, settled_from=SETTLED_FROM, settled_periods=SETTLED_PERIODS):
    """Start-up figures from the edges of one sense after enable, first edge first.

    Edges are counted from 1. T_k runs from edge k to edge k+1, T is the mean period
    from edge settled_from to edge settled_from + settled_periods, and A(k) is the sum
    of T - T_j over j <= k.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise StartupError("edge times must be a list of finite numbers")
    needed = max(periods + 1, settled_from + settled_periods)
    if len(edges) < needed:
        raise StartupError(f"{len(edges)} edges after enable, {needed} needed")
    if np.any(np.diff(edges) <= 0):
        raise StartupError("edge times do not increase")

    first = settled_from - 1
    settled = (edges[first + settled_periods] - edges[first]) / settled_periods
    error = np.diff(edges[: periods + 1]) - settled
    advance = -np.cumsum(error)
    return {
        "period": settled,
        "period_error": error,
        "advance": advance,
        "period_err": np.abs(error).max(),
        "advance_max": np.abs(advance).max(),
    }


def from_waveform(path):
    time, out, enable, vdd = read_waveform(path)
    threshold = vdd.max() / 2
    starts = crossings(time, enable, threshold)
    if len(starts) != 1:
        raise StartupError(f"{path}: en rises {len(starts)} times, expected once")
    edges = crossings(time, out, threshold)
    try:
        return figures(edges[edges > starts[0]])
    except StartupError as error:
        raise StartupError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m censize.ring.startup", description="start-up figures of the startup bench")
    parser.add_argument("waveforms", nargs="*", help="wrdata files, mid code first; default the bench's "
                        "startup_trimCODE.txt in $SIGNOFF_DIR for each code")
    parser.add_argument("--codes", type=int, nargs="+", default=list(TRIM_CODES), metavar="CODE",
                        help="trim codes of the default files, mid code first (default %(default)s)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    paths = args.waveforms or [folder / f"startup_trim{code}.txt" for code in args.codes]
    try:
        results = [from_waveform(path) for path in paths]
    except StartupError as error:
        print(f"censize.ring.startup: {error}", file=sys.stderr)
        return 1
    first = results[0]
    print(f"period_err_ps = {max(result['period_err'] for result in results) * 1e12:.3f}")
    print(f"advance_ps = {max(result['advance_max'] for result in results) * 1e12:.3f}")
    print(f"first_period_err_pct = {100 * first['period_error'][0] / first['period']:.3f}")
    if not args.waveforms:
        for code, result in zip(args.codes, results):
            print(f"period_err_trim{code}_ps = {result['period_err'] * 1e12:.3f}")
            print(f"advance_trim{code}_ps = {result['advance_max'] * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

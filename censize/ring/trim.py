"""Trim figures computed after the trim and trim_mc benches.

Post scripts: python -m censize.ring.trim steps [RUN_LOG] for the trim bench,
python -m censize.ring.trim band [RUN_LOG] for trim_band and python -m censize.ring.trim offset [RUN_LOG]
for trim_mc.

The trim is ratioed to the mirror, so its half range scales with f_mid and f_mid / h would cancel the
mismatch. The offset is therefore taken against f_ref, the mismatch-free mid-code frequency at the same
calibrated bias, and divided by the sample's smaller half range.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from ..simulate import SimulationError, values

FIELDS = ("f_low_ghz", "f_mid_ghz", "f_high_ghz", "f_ref_ghz")
WINDOW = re.compile(r"f_code(\d+)_ghz$")
BAND_WINDOW = re.compile(r"f_(low|high)_code(\d+)_ghz$")

# trim_band's biases put mid code at these frequencies in GHz
BAND_TARGETS = {"low": 0.9, "high": 1.1}

# away from the nominal supply the bench measures the carries into the three top bits
TOP_BITS = 3


class TrimError(Exception):
    pass


def _frequency(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TrimError(f"{name} = {value!r} is not a positive frequency")


def offset_over_halfrange(f_low, f_mid, f_high, f_ref):
    """(f_mid - f_ref) / min(f_mid - f_low, f_high - f_mid), frequencies of codes 0, mid and max."""
    for name, value in zip(FIELDS, (f_low, f_mid, f_high, f_ref)):
        _frequency(name, value)
    if not f_low < f_mid < f_high:
        raise TrimError(f"the trim does not rise through codes 0, mid and max ({f_low:g}, {f_mid:g}, {f_high:g})")
    return (f_mid - f_ref) / min(f_mid - f_low, f_high - f_mid)


def listed_codes(top):
    """Codes of the trim bench away from the nominal supply: 0 and 1, both sides of each carry into
    the top three bits, and the two top codes."""
    bits = top.bit_length()
    if top < 2 ** TOP_BITS or top != 2 ** bits - 1:
        raise TrimError(f"top code {top} is not that of a binary trim of more than {TOP_BITS} bits")
    carry = 2 ** (bits - TOP_BITS)
    codes = {0, 1, top - 1, top}
    for code in range(carry, top, carry):
        codes |= {code - 1, code}
    return sorted(codes)


def band_codes(top):
    """Codes of the trim_band bench: the listed codes and both sides of the carries into bits 1, 2 and 3."""
    return sorted(set(listed_codes(top)) | {code for bit in (1, 2, 3) for code in (2 ** bit - 1, 2 ** bit)})


def steps(windows, full_sweep, top):
    """Steps between adjacent codes, in % of the lower code's frequency, from {code: frequency}.

    Every code 0 to top must be there in a full sweep, and exactly the listed codes otherwise.
    Returns the largest |step| with its lower code, and the smallest signed step.
    """
    return code_steps(windows, list(range(top + 1)) if full_sweep else listed_codes(top))


def code_steps(windows, expected):
    missing = [code for code in expected if code not in windows]
    if missing:
        raise TrimError(f"no window for code {', '.join(map(str, missing))}")
    extra = sorted(set(windows) - set(expected))
    if extra:
        raise TrimError(f"windows for code {', '.join(map(str, extra))}, which the sweep does not measure")
    for code in expected:
        _frequency(f"f_code{code}", windows[code])

    measured = set(expected)
    step = {code: 100 * (windows[code + 1] - windows[code]) / windows[code]
            for code in expected if code + 1 in measured}
    largest = max(step, key=lambda code: abs(step[code]))
    return {"step_max_pct": abs(step[largest]), "step_max_code": largest, "step_min_pct": min(step.values()),
            "steps": step}


def band_steps(sweeps, top):
    """Steps of trim_band from {bias: {code: frequency}}, bias "low" or "high", each over the band codes.

    Returns the largest |step| over both biases with its lower code and bias, and the smallest signed step.
    """
    missing = [bias for bias in BAND_TARGETS if bias not in sweeps]
    if missing:
        raise TrimError(f"no windows at the {' and '.join(missing)} bias")
    found = {}
    for bias in BAND_TARGETS:
        try:
            found[bias] = code_steps(sweeps[bias], band_codes(top))
        except TrimError as error:
            raise TrimError(f"at the {bias} bias: {error}") from None
    worst = max(BAND_TARGETS, key=lambda bias: found[bias]["step_max_pct"])
    return {"step_max_pct": found[worst]["step_max_pct"], "step_max_code": found[worst]["step_max_code"],
            "step_max_target_ghz": BAND_TARGETS[worst],
            "step_min_pct": min(found[bias]["step_min_pct"] for bias in BAND_TARGETS),
            "biases": found}


def _log(path):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no such file")
    try:
        return values(path.read_text(errors="replace"))
    except SimulationError as error:
        raise TrimError(f"{path}: {error}") from None


def offset_from_log(path):
    """The four frequencies that the trim_mc deck printed into its log, in GHz."""
    found = _log(path)
    missing = [name for name in FIELDS if name not in found]
    if missing:
        raise TrimError(f"{path}: the run printed no {', '.join(missing)}")
    return [found[name] for name in FIELDS]


def steps_from_values(found):
    """Step figures from the windows, the sweep's kind and the top code that the trim deck printed, as
    {name: value}."""
    for name in ("full_sweep", "trim_top"):
        if name not in found:
            raise TrimError(f"the run printed no {name}")
    windows = {int(match[1]): value for name, value in found.items() if (match := WINDOW.match(name))}
    top = found["trim_top"]
    if top != int(top) or found["full_sweep"] not in (0, 1):
        raise TrimError(f"trim_top = {top:g} and full_sweep = {found['full_sweep']:g} are not a code and a flag")
    return steps(windows, found["full_sweep"] == 1, int(top))


def band_from_values(found):
    """Step figures from the windows and the top code that the trim_band deck printed, as {name: value}."""
    if "trim_top" not in found:
        raise TrimError("the run printed no trim_top")
    top = found["trim_top"]
    if top != int(top):
        raise TrimError(f"trim_top = {top:g} is not a code")
    sweeps = {}
    for name, value in found.items():
        if match := BAND_WINDOW.match(name):
            sweeps.setdefault(match[1], {})[int(match[2])] = value
    return band_steps(sweeps, int(top))


def from_log(path, figures):
    """figures (steps_from_values or band_from_values) of the values that a run printed into its log."""
    found = _log(path)
    try:
        return figures(found)
    except TrimError as error:
        raise TrimError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m censize.ring.trim", description="figures of the trim and trim_mc benches")
    parser.add_argument("figure", choices=("steps", "band", "offset"),
                        help="steps of the trim bench, steps of trim_band, offset of trim_mc")
    parser.add_argument("log", nargs="?", help="ngspice output, default $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    path = args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if args.figure in ("steps", "band"):
            found = from_log(path, steps_from_values if args.figure == "steps" else band_from_values)
            lines = [f"step_max_pct = {found['step_max_pct']:.4f}", f"step_max_code = {found['step_max_code']}"]
            if "step_max_target_ghz" in found:
                lines.append(f"step_max_target_ghz = {found['step_max_target_ghz']:g}")
            lines.append(f"step_min_pct = {found['step_min_pct']:.4f}")
        else:
            f_low, f_mid, f_high, f_ref = offset_from_log(path)
            offset = offset_over_halfrange(f_low, f_mid, f_high, f_ref)
            lines = [f"offset_over_halfrange = {offset:.5f}", f"f_offset_pct = {100 * (f_mid - f_ref) / f_ref:.4f}"]
    except TrimError as error:
        print(f"censize.ring.trim: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

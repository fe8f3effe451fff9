import copy
import math
import re
from pathlib import Path

from ..design import load
from ..kit import Corner
from . import model

# the plan's margins: 1.21 GHz at the top for a 1.10 GHz row, 0.88 GHz at the bottom for a 0.90 GHz row
TOP_MARGIN = 1.21 / 1.10
BOTTOM_MARGIN = 0.88 / 0.90
VDD_RANGE = (1.0, 1.4)
SIGMA_BUDGET = 0.02
STEP_MIN = 0.007
LSB = 0.002
GRID_UM = 0.005
# the layout's narrowest finger, one contact and its enclosure
LAYOUT_FINGER_UM = 0.3
SLOW, HOT = "ss_m25", "ss_75"
MIRROR = ("mdiode", "m0")
SCALES = tuple(round(0.5 * 1.1 ** index, 4) for index in range(24))


class SizingError(ValueError):
    pass


def frequency_range(text):
    """F1:F2 in Hz."""
    low, colon, high = text.partition(":")
    try:
        low, high = float(low), float(high)
    except ValueError:
        raise SizingError(f"--f {text!r} is not F1:F2 in Hz") from None
    if not colon or not (math.isfinite(low) and math.isfinite(high)) or low <= 0:
        raise SizingError(f"--f {text!r} is not F1:F2 in Hz")
    if high <= low:
        raise SizingError(f"--f {text}: the range is empty or inverted")
    return low, high


def on_grid(value_um):
    return max(GRID_UM, round(value_um / GRID_UM) * GRID_UM)


def scaled(design, mirror, unit):
    """A copy of design with the mirror and its trim units mirror times as wide, and the bank unit unit um wide."""
    found = copy.deepcopy(design)
    devices = found["device"]
    names = set(MIRROR) | set(found["trim"]["device"])
    for name in names:
        device = devices[name]
        device["w_um"] = on_grid(device["w_um"] / device["ng"] * mirror) * device["ng"]
    devices["mcap"]["w_um"] = on_grid(unit)
    return found


def corners_at(corners, vdd):
    """The specification's corners with their supplies moved in proportion to the nominal vdd."""
    return {name: Corner(name, corner.process, corner.vdd * vdd / 1.2, corner.temp)
            for name, corner in corners.items()}


def first(count, holds):
    """The first index below count where holds turns true, by bisection on a condition that stays true once it
    holds; None if it holds nowhere."""
    if not holds(count - 1):
        return None
    low, high = -1, count - 1
    while high - low > 1:
        middle = (low + high) // 2
        if holds(middle):
            high = middle
        else:
            low = middle
    return high


def bank_steps(oscillator, ibias, trim_code):
    codes = 2 ** len(oscillator.design["bank"]["units"])
    frequencies = [oscillator.run(ibias, code, trim_code)["f"] for code in range(codes)]
    return [1 - after / before for before, after in zip(frequencies, frequencies[1:])]


def size(design_path, f_low, f_high, vdd, corners, folder="build/lut", wiring_f=0.0, progress=print):
    """Analytic sizes of the mirror, its trim units, the bank unit and the global bias range."""
    if not VDD_RANGE[0] <= vdd <= VDD_RANGE[1]:
        raise SizingError(f"--vdd {vdd} V is outside {VDD_RANGE[0]} to {VDD_RANGE[1]} V")
    base = load(design_path)
    corners = corners_at(corners, vdd)
    base["vdd"] = vdd
    trim = base["codes"]["trim"]
    top, bottom = f_high * TOP_MARGIN, f_low * BOTTOM_MARGIN
    report = {"top_ghz": top / 1e9, "bottom_ghz": bottom / 1e9, "wiring_ff": wiring_f * 1e15}
    unit = base["device"]["mcap"]["w_um"]

    # mirror area: the smallest scale with sigma_f in the budget and headroom at the top of the range. Both
    # improve as the mirror grows, so each bound is found by bisection. The core is the committed one, so where
    # no scale gives headroom the smallest in the budget is kept and the miss is reported.
    found = {}

    def mirror_figures(index):
        if index not in found:
            mirror = SCALES[index]
            design = scaled(base, mirror, unit)
            top_bias = model.Ring(design, corners[SLOW], folder, wiring_f).bias_for(top, 0, trim)
            margins = {name: model.Ring(design, corners[name], folder, wiring_f).headroom(top_bias, trim)
                       for name in (SLOW, HOT)}
            typical = model.Ring(design, corners["tt_27"], folder, wiring_f)
            sigma = typical.sigma_f(typical.bias_for(1e9, 0, trim), trim)["sigma_f"]
            progress(f"mirror x{mirror:.3f}: top bias {top_bias * 1e6:.2f} uA, headroom "
                     + ", ".join(f"{name} {1e3 * margin:.0f} mV" for name, margin in margins.items())
                     + f", sigma_f {100 * sigma:.2f}%")
            found[index] = (mirror, sigma, margins)
        return found[index]

    in_budget = first(len(SCALES), lambda index: mirror_figures(index)[1] <= SIGMA_BUDGET)
    if in_budget is None:
        raise SizingError(f"no mirror up to x{SCALES[-1]} meets sigma_f {100 * SIGMA_BUDGET:.1f}%")
    with_headroom = first(len(SCALES), lambda index: min(mirror_figures(index)[2].values()) >= 0)
    mirror, sigma, margins = mirror_figures(max(in_budget, with_headroom if with_headroom is not None else 0))
    report.update(mirror_scale=mirror, sigma_f_pct=100 * sigma, headroom_mv={k: 1e3 * v for k, v in margins.items()})
    if with_headroom is None:
        progress(f"headroom: no mirror up to x{SCALES[-1]} keeps M0 in saturation at {top / 1e9:.2f} GHz with the "
                 f"committed core; x{mirror:.3f} is the smallest in the sigma_f budget")

    # trim: 0.2% steps over a half range of 4 sigma_f in frequency
    half_range = 4 * sigma / model.SENSITIVITY
    bits = 1 + math.ceil(math.log2(half_range / LSB))
    report.update(trim_half_range_pct=100 * half_range, trim_bits=bits)
    progress(f"trim: half range {100 * half_range:.2f}% of I_y needs {bits} bits of {100 * LSB:.1f}%")

    # bank unit: every step at ss_m25 at its 1.00 GHz bias at least 0.7%, the narrowest unit on the grid
    widths = [on_grid(LAYOUT_FINGER_UM + GRID_UM * index) for index in range(200)]
    steps_of = {}

    def bank(index):
        if index not in steps_of:
            slow = model.Ring(scaled(base, mirror, widths[index]), corners[SLOW], folder, wiring_f)
            steps_of[index] = bank_steps(slow, slow.bias_for(1e9, 0, trim), trim)
            progress(f"bank unit {widths[index]:.3f} um: steps at {SLOW} "
                     + " ".join(f"{100 * step:.2f}" for step in steps_of[index]) + " %")
        return steps_of[index]

    index = first(len(widths), lambda index: min(bank(index)) >= STEP_MIN)
    if index is None:
        raise SizingError(f"no bank unit up to {widths[-1]} um gives {100 * STEP_MIN:.1f}% steps at {SLOW}")
    width, steps = widths[index], bank(index)
    design = scaled(base, mirror, width)
    report.update(unit_um=width, steps_pct=[100 * step for step in steps])

    # global bias range, from the slowest corner at code 0 and the fastest at code 7
    cap_max = 2 ** len(design["bank"]["units"]) - 1
    models = {name: model.Ring(design, corner, folder, wiring_f) for name, corner in corners.items()}
    top_bias = models[SLOW].bias_for(top, 0, trim)
    lowest = {}
    for name, oscillator in models.items():
        lowest[name] = oscillator.bias_for(bottom, cap_max, trim)
        progress(f"{name}: {bottom / 1e9:.3f} GHz at code {cap_max} needs {lowest[name] * 1e6:.2f} uA")
    fastest = min(lowest, key=lowest.get)
    report.update(top_ua=top_bias * 1e6, bottom_ua=lowest[fastest] * 1e6, fastest=fastest,
                  headroom_top_mv={name: 1e3 * models[name].headroom(top_bias, trim) for name in (SLOW, HOT)})
    design["bias"]["max_ua"] = math.ceil(top_bias * 1e7) / 10
    design["bias"]["min_ua"] = math.floor(lowest[fastest] * 1e7) / 10
    return design, report


def wiring(design_path, corner, calibration_path, folder="build/lut"):
    """Wiring on each phase node: the one that makes the model match the last extraction's calibration, or
    without one the plan's 30% of the node's capacitance at 1.00 GHz."""
    found = model.calibration(calibration_path)
    if found:
        return model.wiring_from(design_path, corner, *found, folder), f"the extraction behind {calibration_path}"
    oscillator = model.Ring(design_path, corner, folder)
    codes = oscillator.design["codes"]
    running = oscillator.run(oscillator.bias_for(1e9, codes["cap"], codes["trim"]), codes["cap"], codes["trim"])
    return 0.3 * running["charge"] / running["v_y"] / 3, "30% of the schematic's node capacitance"


def write(base_path, design, output, command):
    """The base design file with the sized values put in, headed by the command that made it."""
    text = Path(base_path).read_text()
    lines = text.splitlines(keepends=True)
    if lines and lines[0].startswith("#"):
        lines = lines[1:]
    text = f"# written by `{command}`, analytic sizes from the gm/ID tables, not refined on ngspice\n" + "".join(lines)
    text = re.sub(r"(?m)^vdd = .*$", f"vdd = {design['vdd']:g}", text)
    for key in ("min_ua", "max_ua"):
        text = put(text, "bias", key, f"{design['bias'][key]:.1f}")
    for name in sorted(set(MIRROR) | set(design["trim"]["device"]) | {"mcap"}):
        text = put(text, f"device.{name}", "w_um", f"{design['device'][name]['w_um']:.3f}")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return output


def put(text, table, key, value):
    pattern = rf"(?ms)(^\[{re.escape(table)}\]\n(?:(?!^\[).)*?^{key} = )[^\n]*"
    text, count = re.subn(pattern, lambda found: found[1] + value, text)
    if count != 1:
        raise SizingError(f"the design file has no {key} in [{table}]")
    return text

import copy
import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import lut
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


def check_vdd(vdd):
    if not (math.isfinite(vdd) and VDD_RANGE[0] <= vdd <= VDD_RANGE[1]):
        raise SizingError(f"--vdd {vdd:g} V is outside {VDD_RANGE[0]} to {VDD_RANGE[1]} V")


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
    check_vdd(vdd)
    base = load(design_path)
    corners = corners_at(corners, vdd)
    base["vdd"] = vdd
    trim = base["codes"]["trim"]
    top, bottom = f_high * TOP_MARGIN, f_low * BOTTOM_MARGIN
    report = {"top_ghz": top / 1e9, "bottom_ghz": bottom / 1e9, "wiring_ff": wiring_f * 1e15}
    unit = base["device"]["mcap"]["w_um"]
    reachable(base, corners, top, bottom, f_low, f_high, folder, wiring_f)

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
            progress(f"mirror x{mirror:.3f} with the committed bank unit: top bias {top_bias * 1e6:.2f} uA, headroom "
                     + ", ".join(f"{name} {1e3 * margin:.0f} mV" for name, margin in margins.items())
                     + f", sigma_f {100 * sigma:.2f}%")
            found[index] = (mirror, sigma, margins)
        return found[index]

    in_budget = first(len(SCALES), lambda index: mirror_figures(index)[1] <= SIGMA_BUDGET)
    if in_budget is None:
        raise SizingError(f"no mirror up to x{SCALES[-1]} meets sigma_f {100 * SIGMA_BUDGET:.1f}%")
    with_headroom = first(len(SCALES), lambda index: min(mirror_figures(index)[2].values()) >= 0)
    mirror, sigma, _ = mirror_figures(max(in_budget, with_headroom if with_headroom is not None else 0))
    report.update(mirror_scale=mirror)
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
    report.update(top_ua=top_bias * 1e6, bottom_ua=lowest[fastest] * 1e6, fastest=fastest)
    design["bias"]["max_ua"] = math.ceil(top_bias * 1e7) / 10
    design["bias"]["min_ua"] = math.floor(lowest[fastest] * 1e7) / 10

    # the written design's figures at the ends of its bias range, which its bounds are read from
    models = {name: model.Ring(design, corner, folder, wiring_f) for name, corner in corners.items()}
    high, low = design["bias"]["max_ua"] * 1e-6, design["bias"]["min_ua"] * 1e-6
    typical = models["tt_27"]
    sigma = typical.sigma_f(typical.bias_for(1e9, 0, trim), trim)["sigma_f"]
    report.update(figures={
        "f_top_ghz": models[SLOW].run(high, 0, trim)["f"] / 1e9,
        "headroom_mv": {name: 1e3 * models[name].headroom(high, trim) for name in (SLOW, HOT)},
        "f_bottom_ghz": {name: oscillator.run(low, cap_max, trim)["f"] / 1e9 for name, oscillator in models.items()},
        "sigma_f_pct": 100 * sigma,
        "steps_pct": [100 * step for step in steps],
        "trim_half_range_pct": 100 * LSB * 2 ** (bits - 1),
        "trim_needed_pct": 100 * half_range})
    return design, report


def reachable(base, corners, top, bottom, f_low, f_high, folder, wiring_f):
    """Fails where the committed core can't reach the top at the slowest corner with bank code 0, or the bottom at
    every corner with the top bank code, over the model's bias window."""
    trim = base["codes"]["trim"]
    asked = f"{f_low / 1e9:.4g} to {f_high / 1e9:.4g} GHz asked"
    slow = model.Ring(base, corners[SLOW], folder, wiring_f)
    highest = slow.reach(0, trim)[1]
    if top > highest:
        raise SizingError(f"{asked}: the top of the range, {top / 1e9:.3f} GHz ({f_high / 1e9:.4g} GHz with the "
                          f"{100 * (TOP_MARGIN - 1):.0f}% margin), is above {highest / 1e9:.3f} GHz, the highest that "
                          f"the ring reaches at {SLOW} with bank code 0 (at {slow.window()[1] * 1e6:.3g} uA, four "
                          f"times the design's top bias)")
    cap_max = 2 ** len(base["bank"]["units"]) - 1
    lowest = {name: model.Ring(base, corner, folder, wiring_f).reach(cap_max, trim)[0]
              for name, corner in corners.items()}
    name = max(lowest, key=lowest.get)
    if bottom < lowest[name]:
        raise SizingError(f"{asked}: the bottom of the range, {bottom / 1e9:.3f} GHz ({f_low / 1e9:.4g} GHz with "
                          f"the {100 * (1 - BOTTOM_MARGIN):.1f}% margin), is below {lowest[name] / 1e9:.3f} GHz, the "
                          f"lowest that the ring reaches at {name} with bank code {cap_max} (at "
                          f"{slow.window()[0] * 1e6:.3g} uA, a quarter of the design's bottom bias)")


@dataclass(frozen=True)
class Bound:
    what: str
    value: float
    limit: float
    unit: str
    least: bool

    @property
    def met(self):
        return self.value >= self.limit if self.least else self.value <= self.limit

    def line(self):
        sense = ">=" if self.least else "<="
        return (f"{self.what:<52}{self.value:>9.3f} {self.unit:<4}{sense} {self.limit:<7.3f}{self.unit:<5}"
                + ("met" if self.met else "missed"))


def bounds(figures, top_ghz, bottom_ghz):
    """The bounds of the analytic sizes, each with its figure of the written design."""
    slowest_bottom = max(figures["f_bottom_ghz"], key=figures["f_bottom_ghz"].get)
    found = [Bound(f"f at the top bias, bank code 0, {SLOW}", figures["f_top_ghz"], top_ghz, "GHz", True)]
    found += [Bound(f"headroom of M0 at the top bias, {name}", value, 0.0, "mV", True)
              for name, value in figures["headroom_mv"].items()]
    found += [Bound(f"f at the bottom bias, bank code 7, {slowest_bottom} (highest)",
                    figures["f_bottom_ghz"][slowest_bottom], bottom_ghz, "GHz", False),
              Bound("sigma_f at tt_27, 1.00 GHz, bank code 0", figures["sigma_f_pct"], 100 * SIGMA_BUDGET, "%", False),
              Bound(f"smallest bank step at {SLOW}, 1.00 GHz", min(figures["steps_pct"]), 100 * STEP_MIN, "%", True),
              Bound("trim half range in I_y, against 4 sigma_f", figures["trim_half_range_pct"],
                    figures["trim_needed_pct"], "%", True)]
    return found


def wiring(design_path, corner, calibration_path, folder="build/lut"):
    """Wiring on each phase node: the one that makes the model match the last extraction's calibration, or
    without one the plan's 30% of the node's capacitance at 1.00 GHz."""
    found = model.calibration(calibration_path)
    if found:
        return (model.wiring_from(design_path, corner, *found, folder),
                f"from the extraction behind {calibration_path} (make calibrate)")
    oscillator = model.Ring(design_path, corner, folder)
    codes = oscillator.design["codes"]
    running = oscillator.run(oscillator.bias_for(1e9, codes["cap"], codes["trim"]), codes["cap"], codes["trim"])
    return (0.3 * running["charge"] / running["v_y"] / 3,
            f"30% of the schematic's node capacitance, the plan's allowance before any extraction, because "
            f"{calibration_path} is missing; the sizes follow the wiring, and `make calibrate` gives the extraction's")


def inputs_key(design_path, limits, f_low, f_high, vdd, wiring_f, folder, corners):
    """A digest of everything the analytic sizes depend on, so that a current result is used again: the design
    and limits files, the tables (by size and time), the range, the supply, the wiring and the sizing code."""
    digest = hashlib.sha256()
    here = Path(__file__).parent
    for path in (design_path, limits, here / "sizing.py", here / "model.py", here.parent / "lut.py"):
        digest.update(Path(path).read_bytes())
    for device, corner, temp in model.tables(corners):
        stat = lut.path(device, corner, temp, folder).stat()
        digest.update(f"{device} {corner} {temp} {stat.st_size} {stat.st_mtime_ns}".encode())
    digest.update(f"{f_low!r} {f_high!r} {vdd!r} {wiring_f!r}".encode())
    return digest.hexdigest()[:20]


def current(path, key):
    """The design file at path if its inputs line carries key, else None."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        return None
    if len(lines) < 2 or lines[1] != f"# inputs {key}":
        return None
    return load(path)


def write(base_path, design, output, command, key=None):
    """The base design file with the sized values put in, headed by the command that made it and, with key, the
    digest of its inputs."""
    text = Path(base_path).read_text()
    lines = text.splitlines(keepends=True)
    while lines and lines[0].startswith("#"):
        lines = lines[1:]
    head = f"# written by `{command}`, analytic sizes from the gm/ID tables, not refined on ngspice\n"
    text = head + (f"# inputs {key}\n" if key else "") + "".join(lines)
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


def describe(command, path, wiring_f, source, report, found, predictions):
    """The lines of report.txt: the range and its margins, the wiring, the sizes, every bound as met or missed,
    and the model's figures of the written design at each corner."""
    asked_low, asked_high = report["bottom_ghz"] / BOTTOM_MARGIN, report["top_ghz"] / TOP_MARGIN
    lines = [f"# `{command}`: analytic sizes of {path} from the gm/ID tables and the sizing model",
             "",
             f"range: sized for {report['bottom_ghz']:.3f} to {report['top_ghz']:.3f} GHz, for the "
             f"{asked_low:.4g} to {asked_high:.4g} GHz asked. The top is {100 * (TOP_MARGIN - 1):.0f}% above the asked "
             f"top at {SLOW} with bank code 0, and the bottom {100 * (1 - BOTTOM_MARGIN):.1f}% below the asked bottom "
             f"with bank code 7 at every corner. These are the margins of the plan's sizing constraints (censize "
             f"architecture, 2.2 Sizing equations and 2.8 Sizing by censize ring), which keep the tuning rows met "
             f"with room for the model's error against the benches.",
             f"wiring: {wiring_f * 1e15:.2f} fF on each phase node, {source}.",
             f"sizes: mirror x{report['mirror_scale']:.4g} of the committed design, {report['trim_bits']} trim bits "
             f"for a half range of {report['trim_half_range_pct']:.2f}% of I_y, bank unit {report['unit_um']:.3f} um, "
             f"bias {report['bottom_ua']:.2f} to {report['top_ua']:.2f} uA (the lowest at {report['fastest']}), "
             f"written rounded out to 0.1 uA.",
             f"headroom: M0's margin, V_SD - V_dsat - {1e3 * model.HEADROOM_V:.0f} mV, at the written top bias with "
             f"bank code 0. It is the one headroom figure of this report, and the model's figures below give the "
             f"same at {SLOW} and {HOT}. The mirror lines printed while sizing are at the top bias of the committed "
             f"bank unit, and serve only to choose the mirror.",
             "",
             "model at each corner:"]
    lines += [f"  {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
              for name, figures in predictions.items()]
    lines += ["", "bounds of the written design:"]
    lines += ["  " + bound.line() for bound in found]
    missed = sum(not bound.met for bound in found)
    lines += ["", f"{missed} of {len(found)} bounds missed, so {path} is written as a start point for "
                  f"`censize ring --trials`, not as a design" if missed else f"every bound met: {path}"]
    return lines

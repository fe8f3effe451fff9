import copy
import csv
import functools
import math
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, netlist, simulate
from ..design import DesignError, load
from .. import search as engine
from ..search import SearchError
from . import model
from .predict import CONFIG
from .sizing import GRID_UM, LAYOUT_FINGER_UM, put

TOP_GHZ = 1.21
BOTTOM_GHZ = 0.88
STEP_MIN_PCT = 0.7
STARTUP_SHARE = 0.8
STARTUP_ROWS_PS = {"period_err_ps": 9.8, "advance_ps": 19.6}
STARTUP_CORNERS = ("tt_27", "ff_m25", "fs_m25", "ss_75")
HEADROOM_CORNERS = ("ss_m25", "ss_75")
SIGMA_MAX_PCT = 2.0
SENSITIVITY = 0.73
# gate areas of the keeper's diodes in the design that signed off, in um2; the search runs no mismatch
KEEPER_AREA_UM2 = {"mkeep": 0.95 * 0.13, "mkeepn": 0.3 * 0.5}
CURRENT_CORNERS = ("tt_27", "ss_m25")


@dataclass
class Figures:
    """What one trial measured and worked out. A figure that a run did not give is missing, never zero."""
    f_top_ghz: float
    f_bottom_ghz: dict
    headroom_mv: dict
    bank_steps_pct: list
    startup: dict
    keeper_area_um2: dict
    sigma_f_pct: float
    half_range_pct: float
    currents_ua: dict
    area_um2: float
    failed: list = field(default_factory=list)


def violations(figures):
    """The constraints a trial misses, each named with its figure; a run that failed is a violation of its own."""
    found = [f"failed: {reason}" for reason in figures.failed]
    if engine.number(figures.f_top_ghz, "f_top_ghz") < TOP_GHZ:
        found.append(f"f at the top {figures.f_top_ghz:.3f} GHz below {TOP_GHZ}")
    for corner in HEADROOM_CORNERS:
        if corner not in figures.headroom_mv:
            found.append(f"no headroom margin at {corner}")
        elif engine.number(figures.headroom_mv[corner], f"headroom at {corner}") < 0:
            found.append(f"headroom {figures.headroom_mv[corner]:.0f} mV at {corner}")
    if not figures.f_bottom_ghz:
        found.append("no f at the bottom")
    for corner, value in figures.f_bottom_ghz.items():
        if engine.number(value, f"f_bottom at {corner}") > BOTTOM_GHZ:
            found.append(f"f at the bottom {value:.3f} GHz above {BOTTOM_GHZ} at {corner}")
    steps = [engine.number(step, "bank step") for step in figures.bank_steps_pct]
    if len(steps) != 7:
        found.append(f"{len(steps)} bank steps, 7 expected")
    elif min(steps) < STEP_MIN_PCT:
        found.append(f"bank step {min(steps):.3f}% below {STEP_MIN_PCT}%")
    for corner in STARTUP_CORNERS:
        for name, row in STARTUP_ROWS_PS.items():
            value = figures.startup.get(corner, {}).get(name)
            if value is None:
                found.append(f"no {name} at {corner}")
            elif engine.number(value, name) > STARTUP_SHARE * row:
                found.append(f"{name} {value:.2f} at {corner} above {STARTUP_SHARE * row:.2f}")
    for name, least in KEEPER_AREA_UM2.items():
        if engine.number(figures.keeper_area_um2.get(name, 0.0), name) < least - 1e-9:
            found.append(f"{name} gate area below {least:.4f} um2")
    sigma = engine.number(figures.sigma_f_pct, "sigma_f_pct")
    if sigma > SIGMA_MAX_PCT:
        found.append(f"sigma_f {sigma:.2f}% above {SIGMA_MAX_PCT}%")
    if engine.number(figures.half_range_pct, "half_range_pct") < 4 * sigma / SENSITIVITY:
        found.append(f"trim half range {figures.half_range_pct:.2f}% below {4 * sigma / SENSITIVITY:.2f}%")
    return found


def objective(figures):
    """The largest supply current, running at 1.00 GHz or with en low, at tt_27 and at ss_m25, then the area."""
    currents = []
    for corner in CURRENT_CORNERS:
        for name in ("idd_ua", "idd_off_ua"):
            value = figures.currents_ua.get(corner, {}).get(name)
            if value is None:
                raise SearchError(f"no {name} at {corner}")
            currents.append(engine.number(value, f"{name} at {corner}"))
    return max(currents), engine.number(figures.area_um2, "area_um2")


MIN_FINGER_UM = LAYOUT_FINGER_UM
MIN_L_UM = kit.MIN_L["sg13_lv_nmos"]
M0_FINGERS = 7


def on_grid(value_um, least=MIN_FINGER_UM):
    return max(least, round(value_um / GRID_UM) * GRID_UM)


def trim_units(finger_um, length_um):
    """The trim DAC of a mirror whose M0 has fingers of finger_um at length_um: bits 3 to 6 are 1, 2, 4 and 8
    units of an eighth of a finger, so bit 6 carries one finger and one LSB is 1/512 of M0 and bit 6 together;
    bits 2, 1 and 0 are stacks of two units, two half units and four half units."""
    unit = on_grid(finger_um / 8)
    half = on_grid(unit / 2)
    device = {"model": "sg13_lv_pmos", "l_um": length_um, "ng": 1}
    return {"mtrim": {**device, "w_um": unit}, "mtrim2": {**device, "w_um": unit},
            "mtrim1": {**device, "w_um": half}, "mtrim0": {**device, "w_um": half}}


def mirror(finger_um, length_um, ratio):
    """M0 of seven fingers, and a diode with the same fingers that carries 1/ratio of M0 and bit 6 together."""
    if not ratio > 0:
        raise SearchError(f"mirror ratio {ratio} is not positive")
    finger = on_grid(finger_um)
    diode_um = (M0_FINGERS + 1) * finger / ratio
    fingers = max(1, round(diode_um / finger))
    device = {"model": "sg13_lv_pmos", "l_um": length_um}
    return {"m0": {**device, "w_um": round(M0_FINGERS * finger, 4), "ng": M0_FINGERS},
            "mdiode": {**device, "w_um": round(fingers * on_grid(diode_um / fingers), 4), "ng": fingers}}



# the search space: scales of the committed core and buffer widths, the mirror, the keeper, the bank unit, and
# the ends of the bias range, the top as a share of the schematic's bias for TOP_RUN_GHZ at ss_m25 and the bottom
# as a share of the model's bias for 0.88 GHz at code 7 at the fastest corner; a tuple of more than two values is
# a list of choices
SPACE = {
    "core_p": (0.4, 1.2),
    "core_n": (0.4, 1.2),
    "mirror_l_um": (0.2, 0.25, 0.3, 0.4, 0.5),
    "mirror_ratio": (1.5, 4.5),
    "finger_um": (4.8, 9.0),
    "keeper_p": (0.85, 1.25),
    "keeper_n_l_um": (0.5, 1.2),
    "buffer": (0.5, 1.5),
    "unit_w_um": (0.3, 0.5),
    "unit_l_um": (0.13, 0.4),
    "top": (1.0, 1.06),
    "bottom": (0.5, 1.1),
}
CORE_P = ("mpa", "mpb", "mp1", "mp2")
CORE_N = ("mna", "mnb", "mn1", "mn2")
BUFFER = ("mpo", "mno", "mpq", "mnq")
SLOW, HOT, TYPICAL = "ss_m25", "ss_75", "tt_27"

# the top bias search aims above 1.21 GHz by more than its 0.2% tolerance, so that a share of 1 meets the bound
TOP_RUN_GHZ = 1.215
TRIM_CORNERS = ("sf_75", "fs_m25")
TRIM_STEP_MAX_PCT = 0.25

# sigma of f_offset_pct of trim_mc over 40 samples in the signoff run of 2026-12-20 (1.36%) against the model's
# sigma_f of that design at its calibrated bias (1.957%)
TRIM_MC_RATIO = 1.36 / 1.957

# nets that carry the extraction's wiring in a trial's netlist
WIRED = ("d0", "d1", "d2", "y", "ibias")


def scaled_width(device, scale):
    return round(on_grid(device["w_um"] / device["ng"] * scale) * device["ng"], 4)


def geometry(params, base):
    """A copy of base with the core, buffer, mirror, keeper and bank unit of a point of the search space."""
    design = copy.deepcopy(base)
    devices = design["device"]
    for names, key in ((CORE_P, "core_p"), (CORE_N, "core_n"), (BUFFER, "buffer")):
        for name in names:
            devices[name]["w_um"] = scaled_width(base["device"][name], params[key])
    devices.update(mirror(params["finger_um"], params["mirror_l_um"], params["mirror_ratio"]))
    devices["mkeepn"]["l_um"] = on_grid(params["keeper_n_l_um"], MIN_L_UM)
    devices["mcap"]["w_um"] = on_grid(params["unit_w_um"])
    devices["mcap"]["l_um"] = on_grid(params["unit_l_um"], MIN_L_UM)
    return design


def params_of(design, base, ends_ua):
    """The point of the search space where a design sits, against base, the two biases in uA and the matched
    keeper width in um."""
    devices, old = design["device"], base["device"]
    m0, diode = devices["m0"], devices["mdiode"]
    finger = m0["w_um"] / m0["ng"]
    return {"core_p": devices["mpa"]["w_um"] / old["mpa"]["w_um"], "core_n": devices["mna"]["w_um"] / old["mna"]["w_um"],
            "mirror_l_um": m0["l_um"], "mirror_ratio": (M0_FINGERS + 1) * finger / diode["w_um"], "finger_um": finger,
            "keeper_p": devices["mkeep"]["w_um"] / ends_ua[2], "keeper_n_l_um": devices["mkeepn"]["l_um"],
            "buffer": devices["mpq"]["w_um"] / old["mpq"]["w_um"], "unit_w_um": devices["mcap"]["w_um"],
            "unit_l_um": devices["mcap"]["l_um"], "top": design["bias"]["max_ua"] / ends_ua[0],
            "bottom": design["bias"]["min_ua"] / ends_ua[1]}


# trim units matched on ngspice: bit 3 carries an eighth of an M0 finger, and bits 2, 1 and 0, stacks of two, two
# and four devices, a half, a quarter and an eighth of the unit that was picked for bit 3
MATCH = (("mtrim", 1, 8), ("mtrim2", 2, 16), ("mtrim1", 2, 32), ("mtrim0", 4, 64))
MATCH_CURRENT = 5e-6
MATCH_VSD = 0.3


def matched_units(finger_um, length_um, folder, corner):
    """The trim units whose currents come closest to their shares at tt_27, from a DC run of candidates on the grid
    around the geometric widths. The stacks are matched to the picked unit, because their ratio to it sets the
    steps at the carries, while the unit's ratio to a finger only sets the LSB."""
    geometric = trim_units(finger_um, length_um)
    candidates = []
    for name, series, _ in MATCH:
        width = geometric[name]["w_um"]
        widths = sorted({on_grid(width * (0.8 + 0.01 * step)) for step in range(46)})
        candidates.append((name, series, widths))
    text = netlist.environment().get_template("trim_units.sp.j2").render(
        candidates=candidates, finger=on_grid(finger_um), length=length_um, corner=corner.name,
        process=corner.process, temp=f"{corner.temp:g}", vdd=corner.vdd, vsd=MATCH_VSD, current=MATCH_CURRENT)
    engine.step(f"trim_units at {corner.name}")
    found = simulate.values(simulate.run(text, folder, "trim_units"))
    if "i_ref" not in found:
        raise SearchError(f"{folder}: the trim unit run printed no i_ref")
    units, reference = {}, found["i_ref"]
    for (name, series, share), (_, _, widths) in zip(MATCH, candidates):
        currents = [found.get(f"i_{name}_{index}") for index in range(len(widths))]
        if None in currents:
            raise SearchError(f"{folder}: the trim unit run printed no current for every {name} candidate")
        errors = [abs(current / reference * share - 1) for current in currents]
        chosen = errors.index(min(errors))
        units[name] = {**geometric[name], "w_um": widths[chosen]}
        if name == "mtrim":
            reference = 8 * currents[chosen]
    return units


def model_ends(design, corners, luts, wiring_f):
    """The model's bias for 1.21 GHz at code 0 at ss_m25, and for 0.88 GHz at code 7 at the corner that needs the
    least, which it names fastest."""
    trim = design["codes"]["trim"]
    cap_max = 2 ** len(design["bank"]["units"]) - 1
    top = model.Ring(design, corners[SLOW], luts, wiring_f).bias_for(TOP_GHZ * 1e9, 0, trim)
    lowest = {name: model.Ring(design, corner, luts, wiring_f).bias_for(BOTTOM_GHZ * 1e9, cap_max, trim)
              for name, corner in corners.items()}
    fastest = min(lowest, key=lowest.get)
    return top, lowest[fastest], fastest


def build(params, base, corners, folder, luts, wiring_f):
    """The design of a point of the search space, with its own trim units, the bottom of its bias range, and the
    model's bias for 1.21 GHz at ss_m25 as the top, which run_trial replaces."""
    design = geometry(params, base)
    design["device"].update(matched_units(params["finger_um"], params["mirror_l_um"], folder / "units", corners[TYPICAL]))
    top, bottom, fastest = model_ends(design, corners, luts, wiring_f)
    design["bias"]["max_ua"] = round(top * 1e6, 1)
    design["bias"]["min_ua"] = round(params["bottom"] * bottom * 1e6, 1)
    return design, {"fastest": fastest, "model_top_ua": top * 1e6, "model_bottom_ua": bottom * 1e6}


def design_text(base_text, design, headline):
    """The base design file with every size and the bias range of design put in, under headline."""
    lines = base_text.splitlines(keepends=True)
    if lines and lines[0].startswith("#"):
        lines = lines[1:]
    text = f"# {headline}\n" + "".join(lines)
    for key in ("min_ua", "max_ua"):
        text = put(text, "bias", key, f"{design['bias'][key]:.1f}")
    for name, device in design["device"].items():
        for key in ("w_um", "l_um"):
            text = put(text, f"device.{name}", key, f"{round(device[key], 4):g}")
        text = put(text, f"device.{name}", "ng", str(device["ng"]))
    return text


def allowance(extracted):
    """Wiring capacitance on each net of WIRED in an extracted netlist: every capacitor that touches the net,
    counted to ground."""
    path = Path(extracted)
    if not path.is_file():
        raise SearchError(f"{path}: no extracted netlist, run make calibrate first")
    totals = dict.fromkeys(WIRED, 0.0)
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        try:
            value = float(words[3])
        except (IndexError, ValueError):
            raise SearchError(f"{path}: unreadable capacitor line {line.strip()!r}") from None
        for net in words[1:3]:
            if net in totals:
                totals[net] += value
    missing = [net for net, value in totals.items() if value <= 0]
    if missing:
        raise SearchError(f"{path}: no wiring on {', '.join(missing)}")
    return totals


def phase_scale(base_path, wiring, calibration, corner, folder, root="."):
    """The share of the summed wiring on the phase nodes at which the committed schematic runs at the
    calibration's frequency at its bias, as the extracted netlist does. The sum counts every coupling to ground
    on top of the schematic's own junctions, which the layout shares, so it reads slow. The period is linear
    in the wiring, so runs at no and at the whole wiring give the share, and a third run checks it."""
    found = model.calibration(calibration)
    if not found:
        raise SearchError(f"{calibration}: no calibration, run make calibrate first")
    ibias, frequency = found
    text = Path(base_path).read_text()
    periods = {}
    for share in (0.0, 1.0):
        periods[share] = 1 / _f_at(text, scaled_wiring(wiring, share), ibias, corner, Path(folder) / f"share_{share:g}", root)
    share = (1 / frequency - periods[0.0]) / (periods[1.0] - periods[0.0])
    if not 0 <= share <= 1:
        raise SearchError(f"the extraction's {frequency / 1e9:.4f} GHz at {ibias * 1e6:.3f} uA needs {share:.2f} of the "
                          "summed wiring on the phase nodes, outside 0 to 1")
    check = _f_at(text, scaled_wiring(wiring, share), ibias, corner, Path(folder) / "share", root)
    return share, check


def scaled_wiring(wiring, share):
    return {net: value * share if net.startswith("d") else value for net, value in wiring.items()}


def _f_at(design_text_, wiring, ibias, corner, folder, root):
    copy_root = trial_root(folder, design_text_, root, wiring)
    found = own_bench(copy_root, "f_at.sp", corner, folder / "run", ("f_ghz",), ib=f"{ibias * 1e6:.5g}u")
    return found["f_ghz"] * 1e9


def wired(text, wiring):
    """A cell netlist with the wiring allowance as capacitors to vss before its .ends."""
    lines = "".join(f"cw_{net} {net} vss {value:.4e}\n" for net, value in wiring.items())
    found, count = re.subn(r"(?m)^\.ends", lambda _: "* wiring allowance of the last extraction\n" + lines + ".ends",
                           text)
    if count != 1:
        raise SearchError("the cell netlist has no single .ends")
    return found


def gate_area(text):
    """Sum of W x L over the transistors of a netlist, in um2."""
    total = 0.0
    for width, length in re.findall(r"(?m)^x\S+ .* w=([\d.e+-]+)u l=([\d.e+-]+)u", text):
        total += float(width) * float(length)
    return total


def trial_root(folder, design_text_, root, wiring):
    """A copy of the project's configuration and benches whose cell and parameters are the trial's."""
    folder = Path(folder)
    copy_root = folder / "root"
    if copy_root.exists():
        shutil.rmtree(copy_root)
    for name in ("signoff", "benches"):
        shutil.copytree(Path(root) / name, copy_root / name)

    # the benches' post scripts run .venv/bin/python from the copy
    (copy_root / ".venv").symlink_to((Path(root) / ".venv").resolve())
    path = folder / "ring_osc.toml"
    path.write_text(design_text_)
    cell = netlist.write("ring_osc", "netlist", copy_root / "cells/ring_osc.spice", path)
    cell.write_text(wired(cell.read_text(), wiring))
    netlist.write("ring_osc", "params", copy_root / "benches/ring_osc/params.spice", path)
    return copy_root


def own_bench(copy_root, deck, corner, folder, wanted, **params):
    """Figures of one of the project's own decks in benches/ring_osc on a trial's cell at a corner."""
    text = simulate.bench_deck(Path(copy_root) / "benches/ring_osc" / deck,
                               corner=(corner.process, corner.vdd, corner.temp), **params)
    engine.step(f"{deck.removesuffix('.sp')} at {corner.name}")
    found = simulate.values(simulate.run(text, folder, deck.removesuffix(".sp")))
    missing = [key for key in wanted if key not in found]
    if missing:
        raise simulate.SimulationError(f"{folder}: {deck} printed no {', '.join(missing)}")
    return {key: found[key] for key in wanted}


def idd_off(copy_root, corner, ibias_ua, folder):
    """Supply current with en low at a bias."""
    return own_bench(copy_root, "idd_off.sp", corner, folder, ("idd_off_ua",), ib=f"{ibias_ua:.5g}u")["idd_off_ua"]


def idd_run(copy_root, corner, guess_ua, folder, frequency=1e9):
    """Supply current and bias at a frequency (within 0.2%), from a first guess of the bias. The power bench
    serves tt_27 only, because its windows are set for the bias range there."""
    return own_bench(copy_root, "idd_run.sp", corner, folder, ("idd_ua", "ibias_ua", "vy_run_v"), ib=f"{guess_ua:.5g}u",
                     f_target=f"{frequency:.6g}")


def evaluate(design, info, folder, base_text, root, corners, luts, wiring_f, wiring, current_corners):
    """Run one trial on schematic ngspice. The start-up benches run only once every other figure holds, because
    they take four fifths of the trial's time; until then the start-up figures are missing, which is a violation."""
    folder = Path(folder)
    text = design_text(base_text, design, "trial of censize ring")
    copy_root = trial_root(folder, text, root, wiring)
    runs = folder / "runs"

    def sim(bench, corner):
        engine.step(f"{bench} at {corner}")
        return simulate.signoff_sim(CONFIG, bench, corner, (runs / f"{bench}_{corner}").resolve(), copy_root,
                                    missed=True)

    def need(figures, key, what):
        if key not in figures:
            raise simulate.SimulationError(f"{what} printed no {key}")
        return figures[key]

    currents = {}
    trim = design["codes"]["trim"]
    for name in current_corners:
        if name == TYPICAL:
            power = sim("power", name)
            power = {key: need(power, key, f"power at {name}") for key in ("idd_ua", "ibias_ua")}
        else:
            guess = model.Ring(design, corners[name], luts, wiring_f).bias_for(1e9, 0, trim)
            power = idd_run(copy_root, corners[name], guess * 1e6, runs / f"idd_run_{name}")
        currents[name] = {"idd_ua": power["idd_ua"],
                          "idd_off_ua": idd_off(copy_root, corners[name], power["ibias_ua"], runs / f"idd_off_{name}")}

    top = design["bias"]["max_ua"] * 1e-6
    headroom, bottom = {}, {}
    for name in dict.fromkeys((SLOW, HOT, "ff_m25", info["fastest"])):
        tune = sim("tune", name)
        if name in (SLOW, HOT):
            oscillator = model.Ring(design, corners[name], luts, wiring_f)
            vsd = need(tune, "vsd_m0_v", f"tune at {name}")
            vdsat = oscillator.value("m0", "vdsat", oscillator.diode_vsg(top), vsd)
            headroom[name] = 1e3 * (vsd - vdsat - model.HEADROOM_V)
        if name == SLOW:
            f_top = need(tune, "f_max_ghz", f"tune at {name}")
        if name in ("ff_m25", info["fastest"]):
            bottom[name] = need(tune, "f_min_ghz", f"tune at {name}")

    bank = sim("capbank", SLOW)
    codes = [need(bank, f"f_code{code}_ghz", f"capbank at {SLOW}") for code in range(8)]
    steps = [100 * (1 - after / before) for before, after in zip(codes, codes[1:])]

    typical = model.Ring(design, corners[TYPICAL], luts, wiring_f)
    ibias = typical.bias_for(1e9, 0, trim)
    sigma = 100 * typical.sigma_f(ibias, trim)["sigma_f"] * TRIM_MC_RATIO
    v_y = typical.run(ibias, 0, trim)["v_y"]
    low, mid, high = (typical.mirror(ibias, code, v_y) for code in (0, trim, 2 * trim - 1))
    half = 100 * min(high - mid, mid - low) / mid

    cell_text = (copy_root / "cells/ring_osc.spice").read_text()
    devices = design["device"]
    figures = Figures(
        f_top_ghz=f_top, f_bottom_ghz=bottom, headroom_mv=headroom, bank_steps_pct=steps, startup={},
        keeper_area_um2={name: devices[name]["w_um"] * devices[name]["l_um"] for name in KEEPER_AREA_UM2},
        sigma_f_pct=sigma, half_range_pct=half, currents_ua=currents, area_um2=gate_area(cell_text))
    if all(line.startswith("no period_err_ps") or line.startswith("no advance_ps") for line in violations(figures)):
        for name in STARTUP_CORNERS:
            found = sim("startup", name)
            figures.startup[name] = {key: need(found, key, f"startup at {name}") for key in STARTUP_ROWS_PS}
    return figures


def schematic_top(design, base_text, place, root, corners, wiring, guess_ua):
    """The bias at which the trial's schematic runs at TOP_RUN_GHZ at ss_m25 with code 0 and mid trim, in uA."""
    copy_root = trial_root(place, design_text(base_text, design, "trial of censize ring"), root, wiring)
    return idd_run(copy_root, corners[SLOW], guess_ua, place / "runs/top", TOP_RUN_GHZ * 1e9)["ibias_ua"]


# the keeper's PMOS width is sought between these, in um, at its length of 0.13 um
KEEPER_WIDTHS = (0.5, 5.0)
KEEPER_STEPS = 8


def keeper_width(design, base_text, place, root, corners, luts, wiring_f, wiring):
    """The width of the keeper's PMOS diode at which V(y) with en low sits as far above the running V(y) at one
    start-up corner as it sits below it at another, each at the corner's 1.00 GHz bias; a ring starts with y at
    the held voltage, so the start-up error grows with the difference (about 0.4 ps a mV in the trials of the
    first searches). The held V(y) falls as the PMOS widens, so the width is found by bisection."""
    place = Path(place) / "keeper"
    copy_root = trial_root(place, design_text(base_text, design, "trial of censize ring"), root, wiring)
    trim = design["codes"]["trim"]
    running = {}
    for name in STARTUP_CORNERS:
        guess = model.Ring(design, corners[name], luts, wiring_f).bias_for(1e9, 0, trim)
        running[name] = idd_run(copy_root, corners[name], guess * 1e6, place / f"run_{name}")

    def balance(width):
        trial = copy.deepcopy(design)
        trial["device"]["mkeep"]["w_um"] = width
        path = place / f"mkeep_{width:.3f}.toml"
        path.write_text(design_text(base_text, trial, "keeper candidate of censize ring"))
        cell = netlist.write("ring_osc", "netlist", place / f"mkeep_{width:.3f}.spice", path)
        cell.write_text(wired(cell.read_text(), wiring))
        gaps = []
        for name, found in running.items():
            corner = corners[name]
            text = simulate.bench_deck(copy_root / "benches/ring_osc/idd_off.sp", cell=cell,
                                       corner=(corner.process, corner.vdd, corner.temp), ib=f"{found['ibias_ua']:.5g}u")
            engine.step(f"keeper width {width:.3f} um, idd_off at {name}")
            held = simulate.values(simulate.run(text, place / f"off_{name}_{width:.3f}", "idd_off"))
            if "v_y" not in held:
                raise simulate.SimulationError(f"{place}: idd_off printed no v_y at {name}")
            gaps.append(held["v_y"] - found["vy_run_v"])
        return max(gaps) + min(gaps)

    return falling_root(balance, *KEEPER_WIDTHS, KEEPER_STEPS)


def falling_root(balance, low, high, steps):
    """The width on the grid between low and high where a falling balance crosses zero, by geometric bisection;
    an end where the balance has the sign of the far side."""
    if balance(low) <= 0:
        return low
    if balance(high) >= 0:
        return high
    for _ in range(steps):
        middle = on_grid(math.sqrt(low * high))
        if middle in (low, high):
            break
        if balance(middle) > 0:
            low = middle
        else:
            high = middle
    return on_grid(math.sqrt(low * high))


def run_trial(params, place, base, base_text, root, corners, luts, wiring_f, wiring, current_corners):
    design, info = build(params, base, corners, place, luts, wiring_f)
    info["top_ua"] = schematic_top(design, base_text, place, root, corners, wiring, info["model_top_ua"])
    info["keeper_um"] = keeper_width(design, base_text, place, root, corners, luts, wiring_f, wiring)
    design["device"]["mkeep"]["w_um"] = on_grid(params["keeper_p"] * info["keeper_um"])
    design["bias"]["max_ua"] = round(params["top"] * info["top_ua"], 1)
    if design["bias"]["min_ua"] >= design["bias"]["max_ua"]:
        raise SearchError(f"the bias range {design['bias']['min_ua']} to {design['bias']['max_ua']} uA is empty")
    return evaluate(design, info, place, base_text, root, corners, luts, wiring_f, wiring, current_corners)


def constraints(figures):
    """Amounts by which a trial misses each bound, as shares of the bound; zero or less where it holds. A missing
    figure counts as a miss of one."""
    headroom = [figures.headroom_mv.get(name) for name in HEADROOM_CORNERS]
    startup = [figures.startup.get(corner, {}).get(name) for corner in STARTUP_CORNERS for name in STARTUP_ROWS_PS]
    shares = [value / (STARTUP_SHARE * STARTUP_ROWS_PS[name]) - 1 if value is not None else 1.0
              for value, name in zip(startup, [name for _ in STARTUP_CORNERS for name in STARTUP_ROWS_PS])]
    keeper = [1 - figures.keeper_area_um2.get(name, 0.0) / least for name, least in KEEPER_AREA_UM2.items()]
    steps = figures.bank_steps_pct
    return {"f_top": 1 - figures.f_top_ghz / TOP_GHZ,
            "headroom": max(-value / 100 if value is not None else 1.0 for value in headroom),
            "f_bottom": max(figures.f_bottom_ghz.values(), default=2 * BOTTOM_GHZ) / BOTTOM_GHZ - 1,
            "bank_step": 1 - min(steps) / STEP_MIN_PCT if len(steps) == 7 else 1.0,
            "startup": max(shares), "keeper": max(keeper),
            "sigma_f": figures.sigma_f_pct / SIGMA_MAX_PCT - 1,
            "trim_range": 1 - figures.half_range_pct / (4 * figures.sigma_f_pct / SENSITIVITY)}


def summary(figures):
    currents = ", ".join(f"{name} {values['idd_ua']:.1f}/{values['idd_off_ua']:.1f}"
                         for name, values in figures.currents_ua.items())
    found = violations(figures)
    state = "feasible" if not found else "misses " + "; ".join(found[:3]) + (" ..." if len(found) > 3 else "")
    return (f"f_top {figures.f_top_ghz:.3f} GHz, f_bottom {max(figures.f_bottom_ghz.values()):.3f} GHz, "
            f"uA running/en low {currents}, area {figures.area_um2:.0f} um2, {state}")


PROBLEM = engine.Problem(name="ring_osc", space=SPACE, figures=Figures, violations=violations, constraints=constraints,
                         objective=objective, summary=summary,
                         failures=(DesignError, model.ModelError, simulate.SimulationError), unit="uA")


def current_corners(design, corners, luts, wiring_f):
    """tt_27 and the corner where the model's larger current, running at 1.00 GHz or with en low, is highest."""
    trim = design["codes"]["trim"]
    largest = {}
    for name, corner in corners.items():
        oscillator = model.Ring(design, corner, luts, wiring_f)
        supply = oscillator.supply(oscillator.bias_for(1e9, 0, trim), 0, trim)
        largest[name] = max(supply["idd"], supply["idd_off"])
    return (TYPICAL, max(largest, key=largest.get))


def start_point(design, base, base_text, corners, folder, root, luts, wiring_f, wiring):
    """The point of the search space of a design file: its geometry, and its bias range against the biases of
    the design with its trim units rebuilt."""
    params = {**params_of(design, base, (1.0, 1.0, 1.0)), "bottom": SPACE["bottom"][0]}
    rebuilt, info = build(params, base, corners, Path(folder), luts, wiring_f)
    top = schematic_top(rebuilt, base_text, Path(folder), root, corners, wiring, info["model_top_ua"])
    keeper = keeper_width(rebuilt, base_text, Path(folder), root, corners, luts, wiring_f, wiring)
    return params_of(design, base, (top, info["model_bottom_ua"], keeper))


def trim_check(copy_root, folder):
    """Largest trim step at each corner of TRIM_CORNERS, from the trim bench on a trial's copy."""
    found = {}
    for name in TRIM_CORNERS:
        out = (Path(folder) / f"trim_{name}").resolve()
        engine.step(f"trim at {name}")
        simulate.signoff_sim(CONFIG, "trim", name, out, copy_root, missed=True)
        found[name] = row_value(out / "spec/values.csv", "trim_step", name)
    return found


def row_value(path, row, corner):
    """A row's figure at a corner from the values.csv of a `signoff sim` run, which holds every row's figure where
    the printed line may stop short."""
    try:
        with open(path, newline="") as file:
            rows = [entry for entry in csv.DictReader(file) if entry.get("row") == row and entry.get("where") == corner]
    except OSError:
        raise simulate.SimulationError(f"{path}: no such file") from None
    if len(rows) != 1:
        raise simulate.SimulationError(f"{path}: {len(rows)} figures of {row} at {corner}, one expected")
    try:
        return float(rows[0]["value"])
    except (TypeError, ValueError):
        raise simulate.SimulationError(f"{path}: {row} at {corner} reads {rows[0]['value']!r}") from None


def refine(base_path, corners, trials, seed, folder, jobs=2, luts="build/lut", wiring_f=0.0,
           extracted="build/extracted/ring_osc.spice", calibration="build/ring_osc/calibration.spice", start=(),
           root=".", progress=print):
    """The search from start (design dicts, or a function that gives them, called only for a new journal), then
    the trim bench on the three best feasible trials. Returns the study and the chosen trial's number and design
    text, or None where no trial passes."""
    base = load(base_path)
    base_text = Path(base_path).read_text()
    folder = Path(folder)
    summed = allowance(extracted)
    share, check = engine.run("wiring", phase_scale, base_path, summed, calibration, corners[TYPICAL],
                              folder / "wiring", root, place=folder / "wiring", progress=progress)
    wiring = scaled_wiring(summed, share)
    progress(f"wiring allowance of {extracted}, {share:.3f} of the summed wiring on the phase nodes, where the "
             f"committed schematic runs at {check / 1e9:.4f} GHz at the calibration's bias: "
             + ", ".join(f"{net} {value * 1e15:.2f} fF" for net, value in wiring.items()))
    heavy = current_corners(base, corners, luts, wiring_f)
    progress(f"currents at {heavy[0]} and {heavy[1]}, the model's highest-current corner")

    def points():
        found = []
        for index, design in enumerate(start() if callable(start) else start):
            engine.heading(f"start point {index}")
            found.append(start_point(design, base, base_text, corners, folder / "start" / str(index), root, luts,
                                     wiring_f, wiring))
            progress(f"start point {index}: " + ", ".join(f"{key} {value:.4g}" for key, value in found[-1].items()))
        return found

    trial_figures = functools.partial(run_trial, base=base, base_text=base_text, root=root, corners=corners, luts=luts,
                                      wiring_f=wiring_f, wiring=wiring, current_corners=heavy)
    found = engine.search(PROBLEM, trial_figures, trials, seed, folder, jobs, points, progress=progress)
    passed = []
    for number, current, area in PROBLEM.ranking(found)[:3]:
        place = folder / f"trial_{number:03d}"
        try:
            steps = engine.run(f"trial {number} trim check", trim_check, place / "root", place / "trim",
                               place=place / "trim", progress=progress)
        except simulate.SimulationError as error:
            progress(f"trial {number}: trim bench failed, {error}")
            continue
        progress(f"trial {number}: {current:.2f} uA, trim step_max " + ", ".join(f"{name} {value:.3f}%"
                                                                                   for name, value in steps.items()))
        if max(steps.values()) <= TRIM_STEP_MAX_PCT:
            passed.append(number)
    if not passed:
        return found, None, None
    return found, passed[0], (folder / f"trial_{passed[0]:03d}/ring_osc.toml").read_text()

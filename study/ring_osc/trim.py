"""Trim DAC study of ring_osc: the step linearity of three bit constructions over the corners, the steps of
the trim_band bench on the extracted netlist with other stack widths, and the settling of the period after a
trim code step with and without the pull-ups on the off bits.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from censize import netlist as writer
from censize import simulate
from censize.design import DesignError, load
from censize.ring import trim
from censize.ring.startup import crossings
from sizing import CORNERS

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build/study/trim"

# diode current of each corner in uA
IBIAS_UA = {"tt_27": 21.5, "ff_m25": 17, "ss_m25": 27, "ss_75": 27, "sf_m25": 20, "sf_75": 25, "fs_m25": 20, "fs_75": 25}
DRAIN_DROP = 0.4

# bits 0 to 6 as (w um, l um, fingers, devices in series)
CONSTRUCTIONS = {
    "single": [(0.3, 0.78, 1, 1), (0.3, 0.39, 1, 1), (0.4625, 0.3, 1, 1), (0.925, 0.3, 1, 1), (1.85, 0.3, 1, 1),
               (3.7, 0.3, 1, 1), (7.4, 0.3, 1, 1)],
    "narrow_small": [(0.3, 1.8, 1, 1), (0.3, 0.6, 1, 1), (0.425, 0.3, 1, 1), (0.925, 0.3, 1, 1), (1.85, 0.3, 2, 1),
                     (3.7, 0.3, 4, 1), (7.4, 0.3, 8, 1)],
}

# widths in um of the stack devices of bits 0, 1 and 2 in the trim_band runs: the search's match to binary shares
# at tt_27, all three 3.5% wider, and bit 0 narrower with bits 1 and 2 wider, which design/ring_osc.toml draws
STACKS = {"binary_tt": (0.48, 0.47, 0.95), "wider": (0.495, 0.485, 0.985), "balanced": (0.455, 0.485, 1.0)}
EXTRACTED = ROOT / "build/extracted/ring_osc.spice"
STACK_NODE = re.compile(r"t([0-2])(s\d+)?$")

# trim code held from each time in ns, and the end of the run
CODE_STEPS = ((0, 63), (15, 64), (27, 0), (39, 127))
STOP_NS = 51
EDGE_NS = 0.05
AFTER = 10
SETTLED = 4


def chosen(design):
    if "trim" not in design:
        raise DesignError(f"{design['path']} has no [trim] table")
    trim, devices = design["trim"], design["device"]
    bits = []
    for name, series, parallel in zip(trim["device"], trim["series"], trim["parallel"]):
        device = devices[name]
        bits.append((device["w_um"] * parallel, device["l_um"], device["ng"] * parallel, series))
    return bits


def mos(name, drain, source, w_um, l_um, fingers):
    return f"x{name} {drain} ibias {source} vdd sg13_lv_pmos w={w_um:g}u l={l_um:g}u ng={fingers}"


def dc_deck(corner, design, constructions):
    process, vdd, temp = CORNERS[corner]
    diode, m0 = design["device"]["mdiode"], design["device"]["m0"]
    lines = [f"ring_osc trim bit currents at {corner}", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}",
             f"vvdd vdd 0 {vdd}", f"ibias ibias 0 {IBIAS_UA[corner]}u",
             mos("mdiode", "ibias", "vdd", diode["w_um"], diode["l_um"], diode["ng"]),
             mos("finger", "dfinger", "vdd", m0["w_um"] / m0["ng"], m0["l_um"], 1),
             f"vfinger dfinger 0 {vdd - DRAIN_DROP:g}"]
    names = ["finger"]
    for construction, bits in constructions.items():
        for bit, (w_um, l_um, fingers, series) in enumerate(bits):
            name = f"{construction}_{bit}"
            for step in range(series):
                low = "vdd" if step == 0 else f"{name}_s{step}"
                high = f"d{name}" if step == series - 1 else f"{name}_s{step + 1}"
                lines.append(mos(f"{name}_{step}", high, low, w_um, l_um, fingers))
            lines.append(f"v{name} d{name} 0 {vdd - DRAIN_DROP:g}")
            names.append(name)
    lines += [".control", "op"] + [f"let i_{name} = i(v{name})\nprint i_{name}" for name in names]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def currents(corner, design, constructions):
    text = simulate.run(dc_deck(corner, design, constructions), FOLDER / "ratios" / corner, "bits")
    found = simulate.values(text)
    result = {}
    for name in ["finger"] + [f"{construction}_{bit}" for construction in constructions for bit in range(7)]:
        value = found.get(f"i_{name}")
        if value is None or value <= 0:
            raise simulate.SimulationError(f"{corner}: no positive current of {name} in {FOLDER / 'ratios' / corner}")
        result[name] = value
    return result


def ratios(args):
    """Largest and smallest code step of each construction per corner, with the bits tuned to binary at tt_27."""
    design = load(ROOT / "design/ring_osc.toml")
    constructions = {**CONSTRUCTIONS, "chosen": chosen(design)}
    with ThreadPoolExecutor(args.jobs) as pool:
        found = dict(zip(IBIAS_UA, pool.map(lambda corner: currents(corner, design, constructions), IBIAS_UA)))

    print(f"DC at each corner, mirror diode on an ideal current ({', '.join(f'{corner} {ua:g}' for corner, ua in IBIAS_UA.items())} uA), "
          f"bit drains at vdd - {DRAIN_DROP} V, every bit scaled to its binary weight at tt_27, "
          "one LSB 1/64 of bit 6 at the corner")
    print("| construction | corner | largest step (LSB) | at code | smallest step (LSB) | at code | bit 6 / one M0 finger |")
    print("|---|---|---|---|---|---|---|")
    codes = np.arange(128)
    weights = (codes[:, None] >> np.arange(7)) & 1
    for construction in constructions:
        def bits(corner):
            return np.array([found[corner][f"{construction}_{bit}"] for bit in range(7)])
        tuning = 2.0 ** np.arange(7) * bits("tt_27")[6] / 64 / bits("tt_27")
        for corner in IBIAS_UA:
            current = bits(corner)
            # rounded so that equal steps, as at tt_27, name the lowest code
            steps = np.round(np.diff(weights @ (current * tuning)) / (current[6] / 64), 9)
            high, low = int(np.argmax(steps)), int(np.argmin(steps))
            print(f"| {construction} | {corner} | {steps[high]:.3f} | {high}->{high + 1} | {steps[low]:.3f} | "
                  f"{low}->{low + 1} | {current[6] / found[corner]['finger']:.3f} |")
    return 0


def restacked(netlist, widths):
    """The extracted netlist with the stack devices of bits 0 to 2 at other widths. Their diffusion areas scale
    with the width, and their perimeters and the wiring stay those of the drawn widths."""
    lines, found = [], {0: 0, 1: 0, 2: 0}
    for line in netlist.splitlines():
        words = line.split()
        bits = {int(match[1]) for node in words[1:4:2] if (match := STACK_NODE.match(node))}
        if words and words[0][0] in "Xx" and len(words) > 5 and words[2] == "ibias" and bits:
            bit = bits.pop()
            drawn = float(re.search(r" w=([\d.]+)u ", line)[1])
            scale = widths[bit] / drawn
            line = re.sub(r" (ad|as)=([\d.e+-]+)([fp]) ", lambda area: f" {area[1]}={float(area[2]) * scale:.6g}{area[3]} ", line)
            line = line.replace(f" w={drawn:g}u ", f" w={widths[bit]:g}u ")
            found[bit] += 1
        lines.append(line)
    if list(found.values()) != [4, 2, 2]:
        raise DesignError(f"{EXTRACTED} has {', '.join(map(str, found.values()))} stack devices in bits 0 to 2, "
                          "4, 2 and 2 are expected")
    return "\n".join(lines) + "\n"


def band_run(name, corner):
    folder = FOLDER / "band" / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "ring_osc.spice"
    cell.write_text(restacked(EXTRACTED.read_text(), STACKS[name]))
    process, vdd, temp = CORNERS[corner]

    # the bench leaves the temperature to signoff, so the run adds its own line
    deck = simulate.bench_deck(ROOT / "benches/ring_osc/trim_band.sp", cell=cell, vdd=vdd)
    deck = deck.replace(".lib cornerMOSlv.lib mos_tt\n", f".lib cornerMOSlv.lib mos_{process}\n.temp {temp}\n", 1)
    try:
        return trim.band_from_values(simulate.values(simulate.run(deck, folder, "trim_band")))
    except trim.TrimError as error:
        raise simulate.SimulationError(f"{name} at {corner}: {error}, see {folder}") from None


def shares(steps):
    """Bits 0, 1 and 2 in eighths of bit 3 from the steps 0 to 1, 1 to 2, 3 to 4 and 7 to 8, which are s b0,
    s (b1 - b0), s (b2 - b1 - b0) and s (8 - b0 - b1 - b2) for one step s an eighth."""
    bits = [steps[0]]
    bits.append(steps[1] + bits[0])
    bits.append(steps[3] + bits[1] + bits[0])
    eighth = (steps[7] + sum(bits)) / 8
    return [bit / eighth for bit in bits]


def band(args):
    """Largest and smallest step of trim_band at every corner, on the extracted netlist with each set of stack
    widths."""
    if not EXTRACTED.is_file():
        raise DesignError(f"{EXTRACTED} is missing, `make calibrate` extracts the cell")
    runs = [(name, corner) for name in STACKS for corner in CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        found = dict(zip(runs, pool.map(lambda run: band_run(*run), runs)))

    print("trim_band on build/extracted/ring_osc.spice with the widths of the stack devices of bits 0, 1 and 2 "
          "replaced, bank code 0, biases for 0.90 and 1.10 GHz at mid code, largest |step| with its lower code "
          "and bias, and smallest signed step, in %")
    print("| corner | " + " | ".join(f"{name} {'/'.join(f'{width:g}' for width in STACKS[name])} um" for name in STACKS) + " |")
    print("|---|" + "---|" * len(STACKS))
    for corner in CORNERS:
        cells = []
        for name in STACKS:
            figures = found[name, corner]
            cells.append(f"{figures['step_max_pct']:.4f} ({figures['step_max_code']}->{figures['step_max_code'] + 1}, "
                         f"{figures['step_max_target_ghz']:.2f} GHz), {figures['step_min_pct']:.4f}")
        print(f"| {corner} | " + " | ".join(cells) + " |")
    print("| worst | " + " | ".join(f"{max(found[name, corner]['step_max_pct'] for corner in CORNERS):.4f}"
                                   for name in STACKS) + " |")

    print()
    print("bits 0, 1 and 2 in eighths of bit 3 from the steps at the 0.90 GHz bias")
    print("| corner | " + " | ".join(STACKS) + " |")
    print("|---|" + "---|" * len(STACKS))
    for corner in CORNERS:
        cells = [" / ".join(f"{bit:.3f}" for bit in shares(found[name, corner]["biases"]["low"]["steps"]))
                 for name in STACKS]
        print(f"| {corner} | " + " | ".join(cells) + " |")
    return 0


def step_deck(netlist):
    process, vdd, temp = CORNERS["tt_27"]
    ports = next((line.split()[2:] for line in netlist.splitlines() if line.startswith(".subckt ring_osc ")), None)
    if ports is None:
        raise DesignError("the rendered netlist has no .subckt ring_osc line")
    nodes = {"vss": "0", "vsub": "0", "cap0": "0", "cap1": "0", "cap2": "0", "vdd": "vdd", "ibias": "ibias", "en": "en",
             "out": "out", **{f"trim{bit}": f"trim{bit}" for bit in range(7)}}
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise DesignError(f"the ring_osc cell has ports {', '.join(unknown)} that the study does not drive")
    sources = []
    for bit in range(7):
        points = [f"0 {vdd * (CODE_STEPS[0][1] >> bit & 1):g}"]
        for (start, code), (_, before) in zip(CODE_STEPS[1:], CODE_STEPS):
            points += [f"{start}n {vdd * (before >> bit & 1):g}", f"{start + EDGE_NS:g}n {vdd * (code >> bit & 1):g}"]
        sources.append(f"vtrim{bit} trim{bit} 0 pwl({' '.join(points)})")
    return "\n".join([
        "ring_osc trim code steps", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", ".include ring_osc.spice",
        f"xdut {' '.join(nodes[port] for port in ports)} ring_osc", f"vvdd vdd 0 {vdd}",
        f"ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})", f"ibias ibias 0 {IBIAS_UA['tt_27']}u", "cload out 0 5f", *sources,
        ".control", f"tran 1p {STOP_NS}n 0 10p", "wrdata settle.txt v(out)", ".endc", ".end"]) + "\n"


def transient(name, netlist):
    folder = FOLDER / "settle" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring_osc.spice").write_text(netlist)
    simulate.run(step_deck(netlist), folder, "settle")
    data = np.loadtxt(folder / "settle.txt", ndmin=2)
    edges = crossings(data[:, 0], data[:, 1], CORNERS["tt_27"][1] / 2)
    result = []
    for (start, _), end in zip(CODE_STEPS[1:], [step[0] for step in CODE_STEPS[2:]] + [STOP_NS]):
        periods = np.diff(edges[(edges > start * 1e-9) & (edges < end * 1e-9)])
        if len(periods) < max(AFTER, SETTLED):
            raise simulate.SimulationError(f"{name}: {len(periods)} whole periods between {start} and {end} ns, "
                                           f"{max(AFTER, SETTLED)} are needed, see {folder}")
        settled = periods[-SETTLED:].mean()
        result.append((settled, len(periods), 1e12 * (periods[:AFTER] - settled)))
    return result


def settle(args):
    """Period error after each trim code step, on the schematic with and without the pull-ups of the off bits."""
    netlist = writer.render(load(ROOT / "design/ring_osc.toml"), "study/ring_osc/trim.py settle")
    lines = netlist.splitlines(keepends=True)
    bare = [line for line in lines if not line.startswith("xmtu")]
    if len(lines) - len(bare) != 7:
        raise DesignError(f"the rendered netlist has {len(lines) - len(bare)} trim pull-ups, 7 are expected")
    cases = {"pullups": netlist, "no_pullups": "".join(bare)}
    with ThreadPoolExecutor(args.jobs) as pool:
        found = dict(zip(cases, pool.map(lambda name: transient(name, cases[name]), cases)))

    vdd = CORNERS["tt_27"][1]
    print(f"tt_27 schematic, ibias {IBIAS_UA['tt_27']:g} uA, bank code 0, trim code steps with {1000 * EDGE_NS:g} ps edges, "
          f"error of each period after the step against the mean of the last {SETTLED} before the next step, "
          f"rising crossings of out at {vdd / 2:g} V")
    labels = [f"{before}->{code}" for (_, before), (_, code) in zip(CODE_STEPS, CODE_STEPS[1:])]
    columns = [(label, index, name) for index, label in enumerate(labels) for name in cases]
    print("| period after the step | " + " | ".join(
        f"{label} {'with' if name == 'pullups' else 'without'} pull-ups (ps)" for label, _, name in columns) + " |")
    print("|---|" + "---|" * len(columns))
    print("| settled period (ps) | " + " | ".join(f"{1e12 * found[name][index][0]:.2f}" for _, index, name in columns) + " |")
    print("| whole periods before the next step | " + " | ".join(f"{found[name][index][1]}" for _, index, name in columns) + " |")
    for period in range(AFTER):
        print(f"| {period + 1} | " + " | ".join(f"{found[name][index][2][period]:+.3f}" for _, index, name in columns) + " |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    dc = commands.add_parser("ratios", help="code steps of three bit constructions over the corners, DC")
    dc.add_argument("--jobs", type=int, default=2)
    dc.set_defaults(run=ratios)
    widths = commands.add_parser("band", help="trim_band's steps on the extracted netlist with other stack widths")
    widths.add_argument("--jobs", type=int, default=2)
    widths.set_defaults(run=band)
    steps = commands.add_parser("settle", help="period settling after trim code steps, with and without pull-ups")
    steps.add_argument("--jobs", type=int, default=2)
    steps.set_defaults(run=settle)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (DesignError, simulate.SimulationError, OSError, ValueError) as error:
        print(f"study/ring_osc/trim.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""Start-up study of ring_osc: candidate mirrors and keepers on the schematic.

Each candidate is design/ring_osc.toml with its own mirror, with or without the keeper, and its own
global bias range. The start-up and power benches run through `signoff sim --schematic` on a copy of
the candidate's netlist and bench parameters, so the figures come from the same decks as the sign-off.
"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from censize import netlist as writer
from censize import simulate
from censize.design import load
from censize.layout import ring_osc as generator
from censize.ring import startup
from sizing import CORNERS, HEADROOM_V, TARGET_GHZ, WIRING_FF, at_frequency, sweep

ROOT = Path(__file__).resolve().parents[2]
KEEPER = ("mkeep", "mkeepn", "mswitch", "mpinv", "mninv")
SEEDS = range(1000, 1040)
SENSITIVITY = 0.73
SETTLING = (1, 2, 3, 5, 10, 15, 20, 30, 50)
SAMPLES = 20
LIMITS = {"period_err_ps": 9.8, "advance_ps": 19.6}

# instances that keep their mismatch in each startup_mc run on the schematic, the others drawn without it
MISMATCH = {
    "every device": r"x",
    "keeper and its switch": rf"x({'|'.join(KEEPER)}) ",
    "mirror and trim units": r"x(mdiode|m0|mt\d)",
    "core": r"x(mpa|mpb|mna|mnb|mp1|mn1|mp2|mn2) ",
}

# name: (diode w, l, ng), (m0 w, l, ng), keeper, global bias range in uA
CANDIDATES = {
    "first": ((12.0, 0.5, 2), (96.0, 0.5, 16), False, (3.0, 7.6)),
    "short": ((3.2, 0.13, 1), (25.6, 0.13, 8), False, (2.0, 5.0)),
    "first_keeper": ((12.0, 0.5, 2), (96.0, 0.5, 16), True, (3.0, 7.6)),
    "short_keeper": ((6.4, 0.13, 2), (25.6, 0.13, 8), True, (4.0, 10.0)),
    "chosen": (None, None, True, None),
}


def sizing(name):
    design = load(ROOT / "design/ring_osc.toml")
    diode, m0, keeper, bias = CANDIDATES[name]
    for device, size in (("mdiode", diode), ("m0", m0)):
        if size:
            design["device"][device].update(w_um=size[0], l_um=size[1], ng=size[2])
    if not keeper:
        for device in KEEPER:
            design["device"].pop(device)
    if bias:
        design["bias"].update(min_ua=bias[0], max_ua=bias[1])
    return design


def toml(design):
    """The sizing as a file that censize.design reads back."""
    lines = [f'cell = "{design["cell"]}"', f'kit = "{design["kit"]}"', f"vdd = {design['vdd']}"]
    for table in ("bias", "codes", "bank", "trim"):
        if table in design:
            lines += ["", f"[{table}]"] + [f"{key} = {value}" for key, value in design[table].items()]
    for device, entry in design["device"].items():
        lines += ["", f"[device.{device}]", f'model = "{entry["model"]}"'] + [
            f"{key} = {entry[key]}" for key in ("w_um", "l_um", "ng")]
    return "\n".join(lines) + "\n"


def configure(folder, benches, posts=None, rows="", layout=False):
    """study.toml in folder: the signoff configuration of its ring_osc.spice, or of the committed layout beside it,
    its copies of the benches with their post scripts, and more spec rows."""
    relative = folder.relative_to(ROOT)
    posts = posts or {"startup": ".venv/bin/python -m censize.ring.startup"}
    ports = tomllib.loads((ROOT / "signoff/osc_domain.toml").read_text())["cell"][0]["ports"]
    placed = 'layout = "build/gds/ring_osc.gds"\n' if layout else ""
    entries = "".join(f"""
[[bench]]
name = "{bench}"
deck = "{relative}/{bench}.sp"
cell = ["ring_osc"]
""" + (f'post = "{posts[bench]}"\n' if bench in posts else "") for bench in benches)
    (folder / "study.toml").write_text(f"""include = "signoff/osc_domain.limits.toml"

[[cell]]
name = "ring_osc"
{placed}schematic = "{relative}/ring_osc.spice"
ports = "{ports}"
{entries}{rows}
[spice]
init = ["set num_threads=1"]
""")


def prepare(name):
    """Folder with the candidate's sizing, netlist, bench parameters, benches and signoff configuration."""
    folder = ROOT / "build/study/startup" / name
    folder.mkdir(parents=True, exist_ok=True)
    design = sizing(name)
    path = folder / "ring_osc.toml"
    path.write_text(toml(design))
    writer.write("ring_osc", "netlist", folder / "ring_osc.spice", path)
    writer.write("ring_osc", "params", folder / "params.spice", path)
    (folder / "codes.spice").write_text((ROOT / "benches/ring_osc/codes.spice").read_text())
    # every window settles for 50 periods here, as the first sizing's mirror needs them
    longer = {"power": (("rise=10", "rise=50"), ("rise=20", "rise=60"), ("t_switch=30n", "t_switch=75n"),
                        ("tran 1p 60n", "tran 1p 150n"), ("tran 1p 30n", "tran 1p 75n")),
              "startup": (("search_settle=5", "search_settle=50"), ("t_slow=1.4n", "t_slow=2.5n"))}
    for bench, changes in longer.items():
        deck = (ROOT / f"benches/ring_osc/{bench}.sp").read_text().replace("../../cells/ring_osc.spice", "ring_osc.spice")
        for old, new in changes:
            if old not in deck:
                raise simulate.SimulationError(f"benches/ring_osc/{bench}.sp has no {old}")
            deck = deck.replace(old, new)
        (folder / f"{bench}.sp").write_text(deck)
    configure(folder, ("startup", "power"))
    _, report = generator.build(path)
    width, height = report["size_um"]
    return folder, design, width * height


def bench(folder, name, corner):
    """Figures that `signoff sim` printed for one bench at one corner."""
    return simulate.signoff_sim(folder / "study.toml", name, corner, folder / f"sim_{name}_{corner}", ROOT)


def keep_mismatch(netlist, pattern):
    """The netlist with mm_ok=0 on every instance whose line does not match pattern."""
    return "\n".join(line + " mm_ok=0" if line.startswith("x") and not re.match(pattern, line) else line
                     for line in netlist.splitlines()) + "\n"


def mismatch_deck(netlist, bias_ua, seed, mirror_only):
    if mirror_only:
        netlist = keep_mismatch(netlist, r"x(mdiode|m0) ")
    return f"""ring_osc frequency of one mismatch sample
.lib cornerMOSlv.lib mos_tt_mismatch
.option seed={seed}
{netlist}
xdut vdd 0 0 ibias en 0 0 0 out ring_osc
vvdd vdd 0 1.2
ven en 0 pwl(0 0 0.2n 0 0.25n 1.2)
ibias ibias 0 {bias_ua}u
cload out 0 5f
.control
tran 1p 50n 0 10p
meas tran t_start when v(out)=0.6 rise=20
meas tran t_end when v(out)=0.6 rise=40
let f_ghz = 20/(t_end-t_start)/1e9
print f_ghz
.endc
.end
"""


def sigma_f(folder, netlist, bias_ua, mirror_only, jobs):
    def one(seed):
        run = folder / f"mc_{'mirror' if mirror_only else 'all'}_{seed}"
        return simulate.values(simulate.run(mismatch_deck(netlist, bias_ua, seed, mirror_only), run, "mc"))["f_ghz"]

    with ThreadPoolExecutor(jobs) as pool:
        frequency = np.array(list(pool.map(one, SEEDS)))
    return 100 * frequency.std(ddof=1) / frequency.mean()


def headroom(folder, netlist, corner, bias_ua):
    rows = sweep(corner, netlist, [round(bias_ua * scale, 3) for scale in (1.0, 1.3, 1.6, 1.9, 2.2)], WIRING_FF,
                 folder / f"headroom_{corner}")
    point = at_frequency(rows, TARGET_GHZ)
    if point is None:
        return None
    return 1000 * (CORNERS[corner][1] - point["vdss"] - HEADROOM_V - point["vy"])


def study(name, jobs):
    folder, design, area = prepare(name)
    netlist = (folder / "ring_osc.spice").read_text()
    with ThreadPoolExecutor(jobs) as pool:
        start = dict(zip(CORNERS, pool.map(lambda corner: bench(folder, "startup", corner), CORNERS)))
    power = bench(folder, "power", "tt_27")
    worst = max(CORNERS, key=lambda corner: start[corner]["advance_ps"] / 19.6 + start[corner]["period_err_ps"] / 9.8)
    result = {"name": name, "area": area, "start": start, "worst": worst, "idd_ua": power["idd_ua"],
              "sigma_mirror": sigma_f(folder, netlist, start["tt_27"]["ibias_ua"], True, jobs),
              "sigma_all": sigma_f(folder, netlist, start["tt_27"]["ibias_ua"], False, jobs)}
    for corner in ("ss_m25", "ss_75"):
        result[f"margin_{corner}"] = headroom(folder, netlist, corner, start[corner]["ibias_ua"])
    return result


def row(result):
    tt, worst = result["start"]["tt_27"], result["start"][result["worst"]]
    need = 4 * result["sigma_all"] / SENSITIVITY
    margins = " / ".join("not reached" if result[key] is None else f"{result[key]:+.0f}"
                         for key in ("margin_ss_m25", "margin_ss_75"))
    return (f"| {result['name']} | {tt['first_period_err_pct']:+.1f} | {tt['period_err_ps']:.1f} | {tt['advance_ps']:.1f} | "
            f"{result['worst']} | {worst['period_err_ps']:.1f} | {worst['advance_ps']:.1f} | {tt['idd_off_ua']:.1f} | "
            f"{result['idd_ua']:.1f} | {result['sigma_mirror']:.2f} | {result['sigma_all']:.2f} | +-{need:.1f} | "
            f"{margins} | {result['area']:.0f} |")


def step_deck(netlist, first_ua, second_ua, switch_ns, stop_ns, code_after=0):
    """Enable at first_ua with bank code 0, then a step to second_ua and to bank code 0 or 7 at switch_ns."""
    after = 1.2 if code_after else 0
    return f"""ring_osc enable and bias step
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.param vdd=1.2
xdut vdd 0 0 ibias en cap cap cap out ring_osc
vvdd vdd 0 {{vdd}}
ven en 0 pwl(0 0 5n 0 5.05n {{vdd}})
ibias ibias 0 pwl(0 {first_ua}u {switch_ns}n {first_ua}u {switch_ns + 0.5}n {second_ua}u)
vcap cap 0 pwl(0 0 {switch_ns}n 0 {switch_ns + 0.05}n {after})
cload out 0 5f
.control
tran 1p {stop_ns}n 0 10p
wrdata steps.txt v(out)
.endc
.end
"""


def settling(args):
    """Error of single periods after enable and after a step of the bias, at both ends of the global range."""
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        print(f"study/ring_osc/startup.py: {netlist} is missing", file=sys.stderr)
        return 2
    bias = load(ROOT / "design/ring_osc.toml")["bias"]
    print("| case | settled (GHz) | " + " | ".join(f"period {count} (%)" for count in SETTLING) + " |")
    print("|---|---|" + "---|" * len(SETTLING))
    middle = (bias["min_ua"] + bias["max_ua"]) / 2
    cases = ((bias["max_ua"], bias["min_ua"], 0), (bias["min_ua"], bias["max_ua"], 0), (bias["max_ua"], bias["min_ua"], 7),
             (middle, middle, 7))
    for first, second, code in cases:
        folder = ROOT / f"build/study/settling_{first:g}_{second:g}_{code}"
        simulate.run(step_deck(netlist, first, second, 150, 300, code), folder, "steps")
        data = np.loadtxt(folder / "steps.txt")
        edges = startup.crossings(data[:, 0], data[:, 1], 0.6)
        step = f"step {first:g} to {second:g} uA" if first != second else f"at {first:g} uA"
        step += ", bank code 0 to 7" if code else ""
        parts = [(step, edges[edges > 150.5e-9])]
        if code == 0:
            parts.insert(0, (f"enable at {first:g} uA", edges[(edges > 5e-9) & (edges < 150e-9)]))
        for label, part in parts:
            periods = np.diff(part)
            settled = periods[-20:].mean()
            print(f"| {label} | {1e-9 / settled:.4f} | " + " | ".join(
                f"{100 * (periods[count - 1] / settled - 1):+.3f}" for count in SETTLING) + " |")
    return 0


def mismatch_rows():
    return "".join(f"""
[[spec]]
cell = "ring_osc"
name = "{figure}"
figure = "startup_mc.{figure}"
max = {limit}
samples = {SAMPLES}
""" for figure, limit in LIMITS.items())


def mismatch_folder(folder, deck, bias_ua, netlist, layout=False):
    """Folder with a netlist, a copy of startup_mc at bias_ua and its signoff configuration, on the committed
    layout where layout is set."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring_osc.spice").write_text(netlist)
    (folder / "startup_mc.sp").write_text(deck)
    for name in ("params.spice", "codes.spice"):
        (folder / name).write_text((ROOT / "benches/ring_osc" / name).read_text())
    (folder / "calibration.spice").write_text(f".param cal_ibias={bias_ua:.5f}u\n")
    code = re.search(r"(?m)^\.csparam trim_mid=(\d+)$", deck)[1]
    configure(folder, ("startup_mc",), {"startup_mc": f".venv/bin/python -m censize.ring.startup --codes {code}"},
              mismatch_rows(), layout)
    return folder


def samples(folder, corner, jobs, schematic=True):
    """{figure: {sample: value}} from `signoff sim --samples` of the folder's startup_mc at one corner."""
    out = folder / "sim"
    view = ["--schematic"] if schematic else []
    run = subprocess.run(["signoff", "sim", str(folder / "study.toml"), "startup_mc", *view, "--corner", corner,
                          "--samples", str(SAMPLES), "-j", str(jobs), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    # a missed row ends signoff sim with exit code 1, which is a result here; a sample that failed to run has no value
    values = out / "spec" / "values.csv"
    if run.returncode not in (0, 1) or not values.is_file():
        raise simulate.SimulationError(f"startup_mc failed in `signoff sim {folder / 'study.toml'}`, see {out}")
    found = {figure: {} for figure in LIMITS}
    with open(values) as table:
        for entry in csv.DictReader(table):
            found[entry["row"]][int(entry["where"].split()[-1])] = float(entry["value"])
    for figure, by_sample in found.items():
        if sorted(by_sample) != list(range(1, SAMPLES + 1)):
            raise simulate.SimulationError(f"{values}: {len(by_sample)} samples of {figure}, {SAMPLES} expected")
    return found


def spread(label, found):
    cells = []
    for figure, limit in LIMITS.items():
        values = np.array(list(found[figure].values()))
        cells.append(f"{values.max():.2f} / {values.mean():.2f} / {values.std(ddof=1):.2f} | {np.sum(values > limit)}")
    worst = max(found["advance_ps"], key=found["advance_ps"].get)
    return f"| {label} | {cells[0]} | {cells[1]} | {worst} |"


def mismatch(args):
    """startup_mc at one corner and trim code, at the bias that the startup bench finds for 1.00 GHz there: on the
    extracted netlist with the mismatch of every device, and on the schematic without mismatch and with the
    mismatch of one group of devices at a time."""
    if args.corner not in CORNERS:
        print(f"study/ring_osc/startup.py: no corner {args.corner}", file=sys.stderr)
        return 2
    base = ROOT / "build/study/startup_mc" / f"{args.corner}_code{args.code}"
    deck = (ROOT / "benches/ring_osc/startup_mc.sp").read_text()
    for old, new in (("../../cells/ring_osc.spice", "ring_osc.spice"), ("../../build/ring_osc/calibration.spice", "calibration.spice"),
                     ("trim_code code={ro_trim_nominal}", f"trim_code code={args.code}"),
                     (".csparam trim_mid={ro_trim_nominal}", f".csparam trim_mid={args.code}")):
        if old not in deck:
            print(f"study/ring_osc/startup.py: benches/ring_osc/startup_mc.sp has no {old}", file=sys.stderr)
            return 1
        deck = deck.replace(old, new)
    schematic = (ROOT / "cells/ring_osc.spice").read_text()

    print(f"| netlist and devices with mismatch at {args.corner}, code {args.code} | period error: worst / mean / sigma (ps) "
          f"| samples above 9.8 ps | advance: worst / mean / sigma (ps) | samples above 19.6 ps | sample of the worst advance |")
    print("|---|---|---|---|---|---|")
    try:
        for view in ("extracted", "schematic"):
            on_schematic = view == "schematic"
            found = simulate.signoff_sim(ROOT / "signoff/osc_domain.toml", "startup", args.corner, base / f"bias_{view}",
                                         ROOT, schematic=on_schematic, missed=True)
            bias = found[f"ibias_trim{args.code}_ua"]
            groups = MISMATCH if on_schematic else {"every device": MISMATCH["every device"]}
            for group, pattern in groups.items():
                folder = mismatch_folder(base / f"{view}_{group.replace(' ', '_')}", deck, bias,
                                         keep_mismatch(schematic, pattern), layout=not on_schematic)
                if group == "every device":
                    plain = simulate.signoff_sim(folder / "study.toml", "startup_mc", args.corner, folder / "plain", ROOT,
                                                 schematic=on_schematic, missed=True)
                    print(f"| {view}, no mismatch ({bias:.3f} uA, {plain['f_ghz']:.4f} GHz) | {plain['period_err_ps']:.2f} | | "
                          f"{plain['advance_ps']:.2f} | | |", flush=True)
                print(spread(f"{view}, {group}", samples(folder, args.corner, args.jobs, on_schematic)), flush=True)
    except (simulate.SimulationError, KeyError) as error:
        print(f"study/ring_osc/startup.py: {error}", file=sys.stderr)
        return 1
    return 0


def candidates(args):
    """Start-up, currents, mismatch, headroom and area of each candidate."""
    unknown = set(args.candidates) - set(CANDIDATES)
    if unknown:
        print(f"study/ring_osc/startup.py: no candidate {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    print("| candidate | first period at tt_27 (%) | period error at tt_27 (ps) | advance at tt_27 (ps) | worst corner | "
          "period error there (ps) | advance there (ps) | supply with en low (uA) | supply at 1.00 GHz (uA) | "
          "sigma_f of the mirror (%) | sigma_f of all devices (%) | trim half range needed (% of I_y) | "
          "headroom margin at ss_m25 / ss_75 (mV) | area (um2) |")
    print("|" + "---|" * 14)
    results = []
    for name in args.candidates:
        try:
            results.append(study(name, args.jobs))
        except simulate.SimulationError as error:
            print(f"study/ring_osc/startup.py: {error}", file=sys.stderr)
            return 1
        print(row(results[-1]), flush=True)
    for result in results:
        print(f"{result['name']}: " + ", ".join(
            f"{corner} {figures['period_err_ps']:.1f}/{figures['advance_ps']:.1f} ps" for corner, figures in result["start"].items()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("candidates", help="start-up, current, mismatch, headroom and area of each candidate")
    table.add_argument("candidates", nargs="*", default=list(CANDIDATES))
    table.add_argument("--jobs", type=int, default=2)
    table.set_defaults(run=candidates)
    steps = commands.add_parser("settling", help="settling after enable and after bias steps, for the benches' counts")
    steps.add_argument("--netlist", default=str(ROOT / "build/extracted/ring_osc.spice"))
    steps.set_defaults(run=settling)
    groups = commands.add_parser("mismatch", help="startup_mc at one corner and code, extracted and with the mismatch "
                                 "of one device group at a time on the schematic")
    groups.add_argument("--corner", default="tt_27")
    groups.add_argument("--code", type=int, default=64)
    groups.add_argument("--jobs", type=int, default=2)
    groups.set_defaults(run=mismatch)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())

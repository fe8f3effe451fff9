"""Capacitor bank study of ring_osc: candidate bank units, and the switched charge of one unit against the hand value.

Each candidate is design/ring_osc.toml with its own unit length, with or without the pull-ups that hold
an off unit's channel at vdd, and a wiring allowance on each phase node in place of extraction. The
capbank, tune and startup benches run through `signoff sim --schematic` on a copy of its netlist.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from censize import simulate
from censize import netlist as writer
from censize.design import load
from censize.ring import bank
from sizing import CORNERS
from startup import bench, configure, toml

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches/ring_osc"

# name: unit capacitor length in um, pull-ups on the bank bits
CANDIDATES = {
    "floating": (0.18, False),
    "pulled_short": (0.18, True),
    "chosen": (None, True),
    "pulled_long": (0.26, True),
}
PULL_UP = {"model": "sg13_lv_pmos", "w_um": 0.3, "l_um": 0.13, "ng": 1}
WIRING_FF = 3.5
RUNS = (("capbank", ("tt_27", "ss_m25")), ("tune", ("ss_m25",)),
        ("startup", ("tt_27", "ff_m25", "ss_m25", "ss_75", "sf_m25", "sf_75", "fs_m25", "fs_75")))


def prepare(name):
    """Folder with the candidate's sizing, netlist with wiring allowance, bench parameters and configuration."""
    folder = ROOT / "build/study/bank" / name
    folder.mkdir(parents=True, exist_ok=True)
    design = load(ROOT / "design/ring_osc.toml")
    length, pulled = CANDIDATES[name]
    if length:
        design["device"]["mcap"]["l_um"] = length
    if pulled:
        design["device"].setdefault("mcapup", dict(PULL_UP))
    else:
        design["device"].pop("mcapup", None)
    path = folder / "ring_osc.toml"
    path.write_text(toml(design))
    netlist = writer.render(load(path), "study/ring_osc/bank.py candidates")
    wires = "".join(f"cwire{phase} d{phase} vss {WIRING_FF}f\n" for phase in range(3))
    (folder / "ring_osc.spice").write_text(netlist.replace(".ends", wires + ".ends"))
    writer.write("ring_osc", "params", folder / "params.spice", path)
    (folder / "codes.spice").write_text((BENCH / "codes.spice").read_text())
    benches = [bench_name for bench_name, _ in RUNS]
    for bench_name in benches:
        deck = (BENCH / f"{bench_name}.sp").read_text().replace("../../cells/ring_osc.spice", "ring_osc.spice")
        (folder / f"{bench_name}.sp").write_text(deck)
    configure(folder, benches)
    return folder, design


def candidates(args):
    """Bank step, top frequency and start-up of each candidate unit on the schematic with a wiring allowance."""
    unknown = [name for name in args.names if name not in CANDIDATES]
    if unknown:
        print(f"study/ring_osc/bank.py: no candidate {', '.join(unknown)}", file=sys.stderr)
        return 2
    prepared = {name: prepare(name) for name in args.names}
    jobs = [(name, run, corner) for name in args.names for run, corners in RUNS for corner in corners]
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            found = list(pool.map(lambda job: bench(prepared[job[0]][0], job[1], job[2]), jobs))
    except simulate.SimulationError as error:
        print(f"study/ring_osc/bank.py: {error}", file=sys.stderr)
        return 1
    figures = {}
    for (name, run, corner), values in zip(jobs, found):
        figures.setdefault(name, {})[(run, corner)] = values

    print(f"wiring allowance {WIRING_FF} fF on each phase node, schematic, capbank at tt_27 and ss_m25, "
          "tune at ss_m25, startup worst of 8 corners")
    print("| candidate | unit W/L (um) | pull-ups | step tt_27 (%) | step ss_m25 (%) | f_max ss_m25 (GHz) | "
          "period_err_ps | advance_ps |")
    print("|---|---|---|---|---|---|---|---|")
    for name in args.names:
        design, values = prepared[name][1], figures[name]
        unit = design["device"]["mcap"]
        starts = {corner: values[("startup", corner)] for corner in RUNS[2][1]}
        worst = {key: max(starts, key=lambda corner: starts[corner][key]) for key in ("period_err_ps", "advance_ps")}
        print(f"| {name} | {unit['w_um']:g}/{unit['l_um']:g} | {'yes' if 'mcapup' in design['device'] else 'no'} | "
              f"{values[('capbank', 'tt_27')]['step_min_pct']:.3f} | {values[('capbank', 'ss_m25')]['step_min_pct']:.3f} | "
              f"{values[('tune', 'ss_m25')]['f_max_ghz']:.4f} | "
              + " | ".join(f"{starts[worst[key]][key]:.2f} ({worst[key]})" for key in ("period_err_ps", "advance_ps"))
              + " |")
    return 0


def unit_deck(corner, v_top):
    params = {} if v_top is None else {"v_top": v_top}
    return simulate.bench_deck(BENCH / "bank_unit.sp", corner=CORNERS[corner], **params)


def top_voltages(words):
    """{corner: v_top} from corner=volts words; corners not given sweep to their vdd."""
    found = {}
    for word in words:
        corner, _, volts = word.partition("=")
        if corner not in CORNERS:
            raise ValueError(f"no corner {corner}")
        try:
            found[corner] = float(volts)
        except ValueError:
            raise ValueError(f"{word} does not give a voltage") from None
    return found


def unit(args):
    """Charge of one unit with its switch on and off, and the hand value, per corner."""
    try:
        tops = top_voltages(args.v_top)
    except ValueError as error:
        print(f"study/ring_osc/bank.py: {error}", file=sys.stderr)
        return 2
    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        print(f"study/ring_osc/bank.py: no corner {', '.join(unknown)}", file=sys.stderr)
        return 2

    def one(corner):
        v_top = tops.get(corner)
        folder = ROOT / "build/study/bank_unit" / (corner if v_top is None else f"{corner}_{v_top:g}")
        found = simulate.values(simulate.run(unit_deck(corner, v_top), folder, "bank_unit"))
        gate = bank.gate(CORNERS[corner][0])
        size = (found["cap_w_um"], found["cap_l_um"], found["v_top_v"], found["vt_v"])
        found["hand_fc"] = gate.charge_fc(*size)
        found["physical_fc"] = replace(gate, scale=1.0).charge_fc(*size)
        return found

    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(one, args.corners))
    except (simulate.SimulationError, bank.BankError) as error:
        print(f"study/ring_osc/bank.py: {error}", file=sys.stderr)
        return 1

    first = results[0]
    print(f"unit: capacitor W/L = {first['cap_w_um']:g}/{first['cap_l_um']:g} um, tolerance 1/{bank.TOLERANCE:g} "
          f"to {bank.TOLERANCE:g} of the hand value")
    print("| corner | v_top (V) | V_T (V) | q_on (fC) | q_off (fC) | switched (fC) | hand (fC) | bench / hand | "
          "hand from toxo (fC) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner, found in zip(args.corners, results):
        ratio = found["q_switched_fc"] / found["hand_fc"] if found["hand_fc"] > 0 else float("inf")
        print(f"| {corner} | {found['v_top_v']:.3f} | {found['vt_v']:.3f} | {found['q_on_fc']:.4f} | "
              f"{found['q_off_fc']:.4f} | {found['q_switched_fc']:.4f} | {found['hand_fc']:.4f} | {ratio:.3f} | "
              f"{found['physical_fc']:.4f} |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("unit", help="switched charge of one bank unit against the hand value")
    table.add_argument("corners", nargs="*", default=["tt_27", "ss_m25", "ff_m25"])
    table.add_argument("--v-top", nargs="*", default=[], metavar="CORNER=VOLTS",
                       help="top of the gate ramp at a corner, the corner's vdd where not given")
    table.add_argument("--jobs", type=int, default=3)
    table.set_defaults(run=unit)
    study = commands.add_parser("candidates", help="bank step, top frequency and start-up of candidate units")
    study.add_argument("names", nargs="*", default=list(CANDIDATES), help=f"some of {', '.join(CANDIDATES)}")
    study.add_argument("--jobs", type=int, default=2)
    study.set_defaults(run=candidates)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())

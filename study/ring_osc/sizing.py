"""Schematic sweeps behind the first sizing of design/ring_osc.toml, and the headroom run of review finding R2."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from censize import netlist as writer
from censize import simulate
from censize.design import DesignError, check_device, load

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {"tt_27": ("tt", 1.2, 27), "ss_m25": ("ss", 1.08, -25), "ss_75": ("ss", 1.08, 75), "ff_m25": ("ff", 1.32, -25),
           "sf_m25": ("sf", 1.32, -25), "sf_75": ("sf", 1.08, 75), "fs_m25": ("fs", 1.32, -25), "fs_75": ("fs", 1.08, 75)}
HEADROOM_V = 0.05
TARGET_GHZ = 1.21
WIRING_FF = 3.0


def deck(corner, netlist, biases, wiring_ff):
    process, vdd, temp = CORNERS[corner]
    if wiring_ff:
        # wiring allowance on the phase nodes until extraction replaces it
        wires = "".join(f"cwire{node} d{node} vss {wiring_ff}f\n" for node in range(3))
        netlist = netlist.replace("\n.ends", "\n" + wires + ".ends")
    lines = [f"ring_osc sizing sweep at {corner}", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", netlist,
             f".param vdd={vdd} ib_set=1u", "xdut vdd 0 0 ibias en 0 0 0 out ring_osc", "vvdd vdd 0 {vdd}",
             "ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})", "ibias ibias 0 {ib_set}", "cload out 0 5f"]
    lines += [".control"]
    for bias in biases:
        lines += [f"alterparam ib_set={bias}u", "reset", "save all @n.xdut.xm0.nsg13_lv_pmos[vdss]", "tran 1p 110n 0 10p",
                  f"meas tran t_start when v(out)={vdd / 2} rise=50", f"meas tran t_end when v(out)={vdd / 2} rise=70",
                  "let f_ghz = 20/(t_end-t_start)/1e9",
                  "meas tran vy avg v(xdut.y) from=t_start to=t_end",
                  "meas tran idd avg i(vvdd) from=t_start to=t_end",
                  "meas tran vdss avg @n.xdut.xm0.nsg13_lv_pmos[vdss] from=t_start to=t_end",
                  f"echo point {bias} $&f_ghz $&vy $&idd $&vdss"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, netlist, biases, wiring_ff, folder):
    text = simulate.run(deck(corner, netlist, biases, wiring_ff), folder, "sweep")
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["point"] and len(words) == 6:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                continue
    return np.array(rows)


def at_frequency(rows, target):
    """Interpolated bias, V(y), supply current and vdss at one frequency."""
    order = np.argsort(rows[:, 1])
    rows = rows[order]
    if not rows[0, 1] <= target <= rows[-1, 1]:
        return None
    return {name: float(np.interp(target, rows[:, 1], rows[:, index])) for index, name in enumerate(("ib_ua", "f_ghz", "vy", "idd", "vdss"))}


def headroom(args):
    design = load(ROOT / "design/ring_osc.toml")
    netlist = (ROOT / "cells/ring_osc.spice").read_text()
    top = design["bias"]["max_ua"]
    biases = [round(top * scale, 3) for scale in (0.6, 0.7, 0.8, 0.9, 1.0)]
    print(f"| corner | wiring (fF) | f at I_max (GHz) | V(y) at I_max (V) | vdd - V(y) (V) | Vdsat M0 (V) | margin (mV) | margin at {TARGET_GHZ} GHz (mV) |")
    print("|---|---|---|---|---|---|---|---|")
    jobs = [(corner, wiring) for corner in args.corners for wiring in (0.0, WIRING_FF)]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: sweep(job[0], netlist, biases, job[1], ROOT / f"build/study/headroom_{job[0]}_{job[1]:g}"), jobs))
    failed = False
    for (corner, wiring), rows in zip(jobs, results):
        vdd = CORNERS[corner][1]
        last = rows[-1]
        margin = vdd - last[4] - HEADROOM_V - last[2]
        point = at_frequency(rows, TARGET_GHZ)
        at_target = f"{1000 * (vdd - point['vdss'] - HEADROOM_V - point['vy']):+.0f}" if point else "not reached"
        failed |= margin < 0 or point is None
        print(f"| {corner} | {wiring:g} | {last[1]:.3f} | {last[2]:.3f} | {vdd - last[2]:.3f} | {last[4]:.3f} | {1000 * margin:+.0f} | {at_target} |")
    return 1 if failed else 0


def variant(design, changes):
    """The sizing with changes such as mn1.w_um=2, checked like the file itself."""
    for change in changes:
        key, _, value = change.partition("=")
        device, _, field = key.partition(".")
        if device not in design["device"] or field not in ("w_um", "l_um", "ng"):
            raise DesignError(f"{change}: give DEVICE.w_um, DEVICE.l_um or DEVICE.ng of a device in the file")
        design["device"][device][field] = int(value) if field == "ng" else float(value)
        check_device(device, design["device"][device], design["kit"], "")
    return design


def candidates(args):
    """Margin at 1.21 GHz at the slow corners and supply current at 1.00 GHz at tt_27, with the wiring allowance."""
    print("| variant | corner | bias at target (uA) | V(y) (V) | Vdsat M0 (V) | margin (mV) | supply current (uA) |")
    print("|---|---|---|---|---|---|---|")
    for changes in args.variants or [""]:
        design = variant(load(ROOT / "design/ring_osc.toml"), changes.split())
        netlist = writer.render(design, "study")
        biases = [4, 4.5, 5, 5.5, 6, 6.5, 7, 7.5, 8, 9]
        corners = ["ss_m25", "ss_75", "tt_27"]
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda corner: sweep(corner, netlist, biases, WIRING_FF, ROOT / f"build/study/sweep_{corner}"), corners))
        for corner, rows in zip(corners, results):
            target = 1.0 if corner == "tt_27" else TARGET_GHZ
            point = at_frequency(rows, target)
            if point is None:
                print(f"| {changes or 'as designed'} | {corner} | {target} GHz not reached | | | | |")
                continue
            vdd = CORNERS[corner][1]
            margin = 1000 * (vdd - point["vdss"] - HEADROOM_V - point["vy"])
            print(f"| {changes or 'as designed'} | {corner} at {target} GHz | {point['ib_ua']:.2f} | {point['vy']:.3f} | {point['vdss']:.3f} | {margin:+.0f} | {-1e6 * point['idd']:.1f} |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    room = commands.add_parser("headroom", help="the committed schematic at the slow corners, at the top of the bias range")
    room.add_argument("--corners", nargs="+", default=["ss_m25", "ss_75"])
    room.add_argument("--jobs", type=int, default=2)
    room.set_defaults(run=headroom)
    trial = commands.add_parser("sweep", help="variants of design/ring_osc.toml with the wiring allowance")
    trial.add_argument("variants", nargs="*", help='changes of one variant in one argument, e.g. "mn1.w_um=2 mn2.w_um=2"')
    trial.add_argument("--jobs", type=int, default=2)
    trial.set_defaults(run=candidates)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (DesignError, simulate.SimulationError) as error:
        print(f"study/ring_osc/sizing.py: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

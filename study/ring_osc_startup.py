"""Frequency of each period after enable and after a bias step, against the settled frequency."""

import argparse
import sys
from pathlib import Path

import numpy as np

from censize import simulate
from censize.design import load

ROOT = Path(__file__).resolve().parent.parent
REPORTED = (1, 2, 5, 10, 20, 30, 40, 50, 60)


def deck(netlist, first_ua, second_ua, switch_ns, stop_ns):
    return f"""ring_osc start-up and bias step
.lib cornerMOSlv.lib mos_tt
.include {netlist}
.param vdd=1.2
xdut vdd 0 0 ibias en out ring_osc
vvdd vdd 0 {{vdd}}
ven en 0 pwl(0 0 0.2n 0 0.25n {{vdd}})
ibias ibias 0 pwl(0 {first_ua}u {switch_ns}n {first_ua}u {switch_ns + 0.5}n {second_ua}u)
cload out 0 5f
.control
tran 1p {stop_ns}n 0 10p
wrdata crossings.txt v(out)
.endc
.end
"""


def rising(folder, threshold):
    data = np.loadtxt(folder / "crossings.txt")
    time, volts = data[:, 0], data[:, 1]
    above = volts >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (threshold - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


def report(label, edges, settled_from):
    periods = np.diff(edges)
    settled = 1 / periods[settled_from:].mean()
    print(f"| {label} | {settled / 1e9:.4f} | " + " | ".join(
        f"{100 * (1 / periods[count - 1] / settled - 1):+.2f}" if count <= len(periods) else "" for count in REPORTED) + " |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/ring_osc.spice"))
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        print(f"ring_osc_startup: {netlist} is missing", file=sys.stderr)
        return 2
    bias = load(ROOT / "design/ring_osc.toml")["bias"]
    print("| case | settled (GHz) | " + " | ".join(f"period {count} (%)" for count in REPORTED) + " |")
    print("|---|---|" + "---|" * len(REPORTED))
    for first, second in ((bias["max_ua"], bias["min_ua"]), (bias["min_ua"], bias["max_ua"])):
        folder = ROOT / f"build/study/startup_{first:g}"
        simulate.run(deck(netlist, first, second, 150, 350), folder, "startup")
        edges = rising(folder, 0.6)
        before, after = edges[edges < 150e-9], edges[edges > 150.5e-9]
        report(f"enable at {first:g} uA", before, 80)
        report(f"step {first:g} to {second:g} uA", after, 80)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""CPU time of one run of each oscillator bench on the extracted netlist at tt_27, and CPU time per simulated
nanosecond of a plain transient at the step limits that the benches use."""

import argparse
import re
import resource
import sys
from pathlib import Path

from censize import simulate

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches/ring_osc"
CALIBRATION = ROOT / "build/ring_osc/calibration.spice"

# name: deck and parameter changes; trim_listed is the trim bench as it runs away from the nominal supply
RUNS = {
    "tune": ("tune", {}),
    "power": ("power", {}),
    "capbank": ("capbank", {}),
    "trim": ("trim", {}),
    "trim_listed": ("trim", {"every_code": "0"}),
    "trim_band": ("trim_band", {}),
    "trim_mc": ("trim_mc", {}),
    "vernier": ("vernier", {}),
    "vernier_mc": ("vernier_mc", {}),
    "startup": ("startup", {}),
    "startup_mc": ("startup_mc", {}),
}
STEPS = ("10p", "15p", "20p")


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(deck, folder, name):
    before = child_seconds()
    text = simulate.run(deck, folder, name)
    return child_seconds() - before, text


def per_ns(netlist, step, folder):
    """CPU per simulated ns of tune's transient with its step limit replaced."""
    deck = simulate.bench_deck(BENCH / "tune.sp", cell=netlist)
    deck, count = re.subn(r"(?m)^tran 1p (\S+) 0 \S+$", rf"tran 1p \1 0 {step}", deck)
    if count != 1:
        raise simulate.SimulationError("tune.sp must hold one tran line")
    stop = float(re.search(r"(?m)^tran 1p (\d+)n", deck)[1])
    seconds, _ = timed(deck, folder, f"tune_{step}")
    return seconds / stop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/ring_osc.spice"))
    parser.add_argument("--runs", nargs="+", default=list(RUNS), choices=list(RUNS))
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve()
    for path, command in ((netlist, "signoff extract signoff/osc_domain.toml ring_osc"), (CALIBRATION, "make calibrate")):
        if not path.is_file():
            print(f"study/ring_osc/timing.py: {path} is missing; run `{command}` first", file=sys.stderr)
            return 2
    folder = ROOT / "build/study/timing"

    print("| step limit | CPU per simulated ns (s) |")
    print("|---|---|")
    for step in STEPS:
        print(f"| {step} | {per_ns(netlist, step, folder / 'steps'):.3f} |")
    print()
    print("| run | transients | CPU (s) | figures |")
    print("|---|---|---|---|")
    for name in args.runs:
        bench, params = RUNS[name]
        deck = simulate.bench_deck(BENCH / f"{bench}.sp", cell=netlist, includes={"calibration.spice": CALIBRATION},
                                   **params)
        seconds, text = timed(deck, folder / name, name)
        figures = simulate.values(text)
        shown = ", ".join(f"{key} {value:.5g}" for key, value in figures.items()
                          if key.endswith(("_ghz", "_ua", "_pct", "_ps")) and not key.startswith("f_code"))
        print(f"| {name} | {text.count('Initial Transient Solution')} | {seconds:.1f} | {shown} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""CPU time per simulated nanosecond of each oscillator bench on the extracted netlist, at tt_27."""

import argparse
import re
import resource
import sys
from pathlib import Path

from censize import simulate

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("tune", "power", "capbank", "startup")
TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)\s+\S+\s+(\S+)", re.M)
SCALE = {"p": 1e-3, "n": 1.0, "u": 1e3}
PARAM = re.compile(r"^\.(?:cs)?param\s+(.*)$", re.M | re.I)
ASSIGN = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
SUFFIX = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?)([pnu])(?!\w)")


def parameters(text):
    """Values of the deck's .param and .csparam lines, in seconds, amperes and plain numbers."""
    found = {}
    for line in PARAM.findall(text):
        for name, value in ASSIGN.findall(line):
            expression = SUFFIX.sub(lambda match: f"({match[1]}e{ {'p': -12, 'n': -9, 'u': -6}[match[2]] })", value.strip("{}"))
            try:
                found[name] = eval(expression, {"__builtins__": {}}, dict(found))
            except (NameError, SyntaxError, TypeError):
                continue
    return found


def nanoseconds(word, values=None):
    if word.startswith("$&") and values and word[2:] in values:
        return values[word[2:]] * 1e9
    match = re.fullmatch(r"([\d.]+)([pnu])", word)
    if not match:
        raise ValueError(f"tran time {word!r} is not in p, n or u seconds")
    return float(match[1]) * SCALE[match[2]]


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def time_bench(name, netlist, step, folder):
    deck = (ROOT / f"benches/ring_osc/{name}.sp").read_text()
    deck = deck.replace("../../cells/ring_osc.spice", str(netlist)).replace(".include params.spice", f".include {ROOT}/benches/ring_osc/params.spice")
    if step:
        deck = TRAN.sub(lambda match: match[0].replace(f" 0 {match[2]}", f" 0 {step}"), deck)
    values = parameters((ROOT / "benches/ring_osc/params.spice").read_text() + "\n" + deck)
    stops = [nanoseconds(stop, values) for stop, _ in TRAN.findall(deck)]
    limit = TRAN.findall(deck)[0][1]
    before = child_seconds()
    text = simulate.run(deck, folder, name)
    seconds = child_seconds() - before
    runs = text.count("Initial Transient Solution")
    # a search repeats its last transient
    simulated = sum(stops[:runs]) + max(0, runs - len(stops)) * stops[-1]
    return {"bench": name, "transients": runs, "ns": simulated, "cpu_s": seconds, "step": limit,
            "values": simulate.values(text)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/ring_osc.spice"))
    parser.add_argument("--step", help="replace every transient's step limit, e.g. 10p")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES))
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        print(f"bench_timing: {netlist} is missing; run `signoff extract signoff/osc_domain.toml ring_osc` first", file=sys.stderr)
        return 2
    print("| bench | transients | simulated (ns) | step limit | CPU (s) | CPU per ns (s) | figures |")
    print("|---|---|---|---|---|---|---|")
    for name in args.benches:
        row = time_bench(name, netlist, args.step, ROOT / f"build/study/timing/{name}_{args.step or 'deck'}")
        figures = ", ".join(f"{key} {value:.5g}" for key, value in row["values"].items() if key.endswith(("_ghz", "_ua", "_v")))
        print(f"| {name} | {row['transients']} | {row['ns']:.0f} | {row['step']} | {row['cpu_s']:.1f} | {row['cpu_s'] / row['ns']:.3f} | {figures} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

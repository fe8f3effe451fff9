"""A search of two trials, each an RC transient of some seconds in ngspice, for the tests that stop it with a
signal. python search_stop.py FOLDER runs it as the command line would: a stop prints the resume line and exits
with 128 plus the signal's number."""

import json
import sys
from dataclasses import dataclass
from pathlib import Path

from censize import search as engine
from censize import simulate

DECK = Path(__file__).with_name("search_stop.sp")
START = {"r_kohm": 1.0}


@dataclass
class Peak:
    r_kohm: float
    v_peak: float


def trial(params, place):
    with open(place.parent / "calls.jsonl", "a") as file:
        file.write(json.dumps(params) + "\n")
    engine.step("rc transient at tt_27")
    text = simulate.bench_deck(DECK, r=f"{params['r_kohm']:.6g}k")
    found = simulate.values(simulate.run(text, place / "rc", "rc"))
    if "v_peak" not in found:
        raise simulate.SimulationError(f"{place}: the rc deck printed no v_peak")
    return Peak(params["r_kohm"], found["v_peak"])


PROBLEM = engine.Problem(name="rc", space={"r_kohm": (0.5, 2.0)}, figures=Peak, violations=lambda peak: [],
                         constraints=lambda peak: {}, objective=lambda peak: (peak.v_peak,),
                         summary=lambda peak: f"v_peak {peak.v_peak:.4f} V", failures=(simulate.SimulationError,),
                         unit="V")


def main(folder):
    try:
        engine.search(PROBLEM, trial, 2, 5, folder, jobs=2, start=[START],
                      progress=lambda line: print(line, flush=True))
    except engine.Stopped as stopped:
        print(f"censize: {stopped}", file=sys.stderr, flush=True)
        return 128 + stopped.signum
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

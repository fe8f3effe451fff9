"""The sizing model against schematic ngspice for the analytic design of `censize ring`, on a copy of the project
whose netlist and bench parameters come from build/ring/ring_osc.toml. A bench that gives no figure at a corner
is listed as such."""

import argparse
import json
import shutil
from pathlib import Path

from censize import kit, netlist
from censize.ring import model as ring
from censize.ring import predict

ROOT = Path(__file__).resolve().parents[2]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--design", default=str(ROOT / "build/ring/ring_osc.toml"))
    parser.add_argument("--copy", default=str(ROOT / "build/study/analytic"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    copy = Path(args.copy)
    if copy.exists():
        shutil.rmtree(copy)
    for folder in ("signoff", "benches", "cells"):
        shutil.copytree(ROOT / folder, copy / folder)
    netlist.write("ring_osc", "netlist", copy / "cells/ring_osc.spice", args.design)
    netlist.write("ring_osc", "params", copy / "benches/ring_osc/params.spice", args.design)

    figures = predict.simulated(copy, copy / "ring/sim", args.jobs)
    (copy / "ring/simulated.json").write_text(json.dumps(figures, indent=1))
    print(f"{'figure':<11}{'corner':<8}{'model':>9}{'ngspice':>9}{'error':>8}")
    for name, corner in kit.corners(ROOT / predict.LIMITS).items():
        model = ring.predict(args.design, corner, ROOT / "build/lut")
        for figure, (_, printed, _) in predict.FIGURES.items():
            value = figures[name].get(printed)
            if value is None:
                print(f"{figure:<11}{name:<8}{model[figure]:>9.3f}{'none':>9}{'':>8}  {'; '.join(figures[name]['failed'])}")
            else:
                print(f"{figure:<11}{name:<8}{model[figure]:>9.3f}{value:>9.3f}{100 * (model[figure] / value - 1):>+7.1f}%")


if __name__ == "__main__":
    main()

import argparse
import csv
import json
import math
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, lut
from ..simulate import SimulationError, signoff_sim
from . import model

CONFIG = Path("signoff/osc_domain.toml")
LIMITS = kit.LIMITS
TOLERANCE_PCT = 15.0
HEADER = ["figure", "corner", "predicted", "simulated", "unit", "error_pct"]

# figure: (bench, the bench's printed name, unit)
FIGURES = {
    "f_max_ghz": ("tune", "f_max_ghz", "GHz"),
    "f_min_ghz": ("tune", "f_min_ghz", "GHz"),
    "ibias_ua": ("power", "ibias_ua", "uA"),
    "idd_ua": ("power", "idd_ua", "uA"),
}


def tables(corners, folder="build/lut", jobs=2, progress=print, command_line=None, quiet=60.0):
    """Build the tables of the ring's devices that the corners need and that are not there yet, and return their
    paths. A table that runs longer than quiet seconds also reports its lengths."""
    wanted = model.tables(corners)
    missing = [entry for entry in wanted if not lut.path(*entry, folder).exists()]
    if not missing:
        progress(f"all {len(wanted)} tables are in {folder}")
        return []
    progress(f"building {len(missing)} of {len(wanted)} tables in {folder} with {jobs} jobs")
    command_line = command_line or f"python -m censize.ring.predict --tables --jobs {jobs} --luts {folder}"
    lock = threading.Lock()
    written = []

    def one(entry):
        start = time.monotonic()

        def length(line):
            if time.monotonic() - start > quiet:
                progress(line)

        path = lut.build(*entry, folder, progress=length, command_line=command_line)
        with lock:
            written.append(path)
            progress(f"table {len(written)} of {len(missing)}: {path}")

    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(one, missing))
    return written


def simulated(root, out, jobs=2, progress=print):
    """The tune and power benches at every corner on the schematic, through `signoff sim`. A run that fails
    gives no figures, and its error is kept under the key 'failed'."""
    runs = [(bench, name) for name in kit.corners(Path(root) / LIMITS) for bench in ("tune", "power")]

    def one(run):
        bench, name = run
        try:
            figures = signoff_sim(CONFIG, bench, name, Path(out).resolve() / f"{bench}_{name}", root, missed=True)
        except SimulationError as error:
            progress(f"{bench} {name}: failed, {error}")
            return run, {"failed": [str(error)]}
        progress(f"{bench} {name}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
        return run, figures

    with ThreadPoolExecutor(jobs) as pool:
        found = dict(pool.map(one, runs))
    merged = {}
    for name in dict.fromkeys(name for _, name in runs):
        tune, power = found["tune", name], found["power", name]
        merged[name] = {**tune, **power, "failed": tune.get("failed", []) + power.get("failed", [])}
    return merged


def table(predicted, simulated_figures):
    rows = []
    for name, figures in simulated_figures.items():
        for figure, (_, printed, unit) in FIGURES.items():
            if printed not in figures:
                why = "; ".join(figures.get("failed", [])) or f"the bench printed no {printed}"
                raise SimulationError(f"{figure} at {name}: {why}")
            guess, value = predicted[name][figure], figures[printed]
            if not (math.isfinite(guess) and math.isfinite(value) and value > 0):
                raise SimulationError(f"{figure} at {name}: {guess} predicted against {value} simulated")
            rows.append({"figure": figure, "corner": name, "predicted": guess, "simulated": value, "unit": unit,
                         "error_pct": 100 * (guess - value) / value})
    return rows


def write(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(HEADER)
        for row in rows:
            writer.writerow([row["figure"], row["corner"], f"{row['predicted']:.4f}", f"{row['simulated']:.4f}",
                             row["unit"], f"{row['error_pct']:.2f}"])
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m censize.ring.predict")
    parser.add_argument("--design", default="design/ring_osc.toml")
    parser.add_argument("--out", default="build/ring")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--root", default=".", help="project folder whose schematic the benches run, default here")
    parser.add_argument("--luts", default="build/lut")
    parser.add_argument("--simulated", help="figures of an earlier run (JSON) instead of new runs")
    parser.add_argument("--tables", action="store_true", help="only build the gm/ID tables that the model needs")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        found = kit.corners(Path(args.root) / LIMITS)
        if args.tables:
            tables(found, args.luts, args.jobs,
                   command_line=" ".join(["python -m censize.ring.predict", *(sys.argv[1:] if argv is None else argv)]))
            return 0
        if args.simulated:
            figures = json.loads(Path(args.simulated).read_text())
        else:
            figures = simulated(args.root, out / "sim", args.jobs)
            (out / "simulated.json").write_text(json.dumps(figures, indent=1))
        predicted = {}
        tables(found, args.luts, args.jobs)
        for name, corner in found.items():
            predicted[name] = model.predict(args.design, corner, args.luts)
            print(f"model {name}: " + ", ".join(f"{key} {predicted[name][key]:.4g}" for key in FIGURES))
        rows = table(predicted, figures)
    except (SimulationError, model.ModelError, lut.LutError, kit.KitError) as error:
        print(f"censize: {error}", file=sys.stderr)
        return 2
    path = write(rows, out / "prediction.csv")
    for row in rows:
        mark = "miss" if abs(row["error_pct"]) > TOLERANCE_PCT else "ok"
        print(f"{row['figure']:<10}{row['corner']:<8}{row['predicted']:>9.3f}{row['simulated']:>9.3f} {row['unit']:<4}"
              f"{row['error_pct']:>+7.1f}%  {mark}")
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

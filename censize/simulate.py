import math
import os
import re
import subprocess
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import kit

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|could not find|undefined parameter|failed!", re.I | re.M)


class SimulationError(RuntimeError):
    pass


# spicelib starts ngspice in a compatibility mode that breaks the kit's .lib sections
NGspiceSimulator.set_compatibility_mode("")


def prepare(folder, kit_name=kit.KIT):
    """A run folder with the kit's .spiceinit and the settings every run here uses."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = kit.spiceinit(kit_name).read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    return folder


def run(deck_text, folder, name="deck", kit_name=kit.KIT, minutes=30):
    """Run one deck in batch in its own folder. Returns the text ngspice printed; raises on any error line."""
    folder = prepare(folder, kit_name)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    os.environ["PDK"] = kit_name
    log = folder / f"{name}.out"
    with open(log, "w") as out:
        try:
            code = NGspiceSimulator.run(deck, cwd=folder, stdout=out, stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck}: ngspice did not finish within {minutes} minutes") from None
    text = log.read_text(errors="replace")
    for path in (folder / f"{name}.log",):
        if path.exists():
            text += "\n" + path.read_text(errors="replace")
    found = ERROR.search(text)
    if code != 0 or found:
        line = text[found.start():].splitlines()[0].strip() if found else f"exit code {code}"
        raise SimulationError(f"{deck}: ngspice failed ({line}), see {log}")
    return text


def values(text):
    """{name: last value} of the 'name = number' lines a deck printed."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            number = float(match[2])
            if not math.isfinite(number):
                raise SimulationError(f"{match[1]} is not a finite number")
            found[match[1].lower()] = number
    return found


def bench_deck(path, cell=None, corner=None, includes=None, **params):
    """A bench deck that runs from any folder: includes made absolute (the cell netlist replaced by cell, and
    an include whose name ends in a key of includes by its value), and for corner = (process, vdd, temp) and
    every keyword its own .lib, .temp or .param line."""
    path = Path(path).resolve()
    text = path.read_text()
    swaps = dict(includes or {})
    if cell is not None:
        swaps["cells/ring_osc.spice"] = cell

    def include(found):
        name = found[1]
        for ending, swap in swaps.items():
            if name.endswith(ending):
                return f".include {Path(swap).resolve()}"
        return f".include {(path.parent / name).resolve()}"

    text = re.sub(r"(?m)^\.include\s+(\S+)$", include, text)
    lines = []
    if corner:
        process, vdd, temp = corner
        lines += [(r"\.lib cornerMOSlv\.lib mos_\w+", f".lib cornerMOSlv.lib mos_{process}"),
                  (r"\.temp \S+", f".temp {temp}"), (r"\.param vdd=\S+", f".param vdd={vdd}")]
    lines += [(rf"\.param {name}=\S+", f".param {name}={value}") for name, value in params.items()]
    for pattern, line in lines:
        text, count = re.subn(rf"(?m)^{pattern}$", lambda _: line, text)
        if count != 1:
            raise SimulationError(f"{path} has {count} lines like {line.split('=')[0]}, one is needed")
    return text


def signoff_sim(config, bench, corner, out, root=None, schematic=True, missed=False):
    """Figures that `signoff sim CONFIG BENCH`, run from the project's root, printed at one corner without mismatch
    on the schematic or the extracted netlist; a range is left out. With missed, a row that the figures miss
    (exit code 1) is a result and not a failure."""
    view = ["--schematic"] if schematic else []
    run = subprocess.run(["signoff", "sim", str(config), bench, *view, "--corner", corner, "--samples", "0",
                          "--out", str(out)], cwd=root, capture_output=True, text=True)
    line = next((line for line in run.stdout.splitlines() if line.startswith(f"{bench} {corner}:")), None)
    if run.returncode not in ((0, 1) if missed else (0,)) or line is None:
        raise SimulationError(f"{bench} at {corner} failed in `signoff sim {config}`, see {out}")
    # a long line ends in 'and N more' in place of its last figures, which are then missing
    figures = {}
    for word in re.sub(r" and \d+ more$", "", line.split(":", 1)[1]).split(", "):
        key, _, value = word.partition("=")
        if ".." in value:
            continue
        try:
            figures[key.strip()] = float(value)
        except ValueError:
            raise SimulationError(f"{bench} at {corner}: {line.split(':', 1)[1].strip()}") from None
    return figures

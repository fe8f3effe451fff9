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
        line = found.group(0).strip() if found else f"exit code {code}"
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

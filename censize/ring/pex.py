"""Diffusion of the bank capacitors in the extracted netlist, and what its misread does to the bank step.

Magic gives one finger of each bank node the node's Metal1 area and perimeter as its source and drain
diffusion (as, ps), because the capacitor's source and drain are one net.
"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..layout.templates import INNER
from ..simulate import SimulationError, signoff_sim

PHASES = ("d0", "d1", "d2")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
# drawn diffusion of one side of a finger, at most half of a shared region between two gates
SIDE_UM = INNER / 1000
# a misread may move the step by this share of it before the stand-in check fails
TOLERANCE = 0.05
CORNER = "ss_m25"
RUNS = Path("build/bank_pex")


class PexError(ValueError):
    pass


def number(text, where):
    found = NUMBER.match(text)
    if not found:
        raise PexError(f"{where}: {text!r} is not a number")
    return float(found[1]) * SCALE[found[2]]


def read_device(line):
    """Name, drain, gate, source, bulk, model and numeric parameters of one transistor line."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    if len(plain) != 6:
        raise PexError(f"cannot read the device line {line!r}")
    name, drain, gate, source, bulk, model = plain
    parameters = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = number(value, f"{name} {key}")
    return {"name": name, "nets": (drain, gate, source, bulk), "model": model, "parameters": parameters}


def devices(text):
    """Transistors of the extracted subcircuit."""
    if not re.search(r"(?im)^\.subckt\s", text):
        raise PexError("the netlist holds no .subckt")
    found = [read_device(line) for line in text.splitlines() if line[:1] in ("X", "x")]
    if not found:
        raise PexError("the netlist holds no transistor")
    return found


def is_capacitor(device):
    """A bank capacitor: gate on phase node dP, source and drain both on its bank node cPK."""
    drain, gate, source, _ = device["nets"]
    return (device["model"] == "sg13_lv_nmos" and gate in PHASES and drain == source
            and re.fullmatch(rf"c{gate[1]}\d+", drain) is not None)


def bound_um2(found, node):
    """Largest nmos diffusion that node can have as drawn: every source or drain side on it, a whole region each."""
    total = 0.0
    for device in found:
        if device["model"] != "sg13_lv_nmos":
            continue
        drain, _, source, _ = device["nets"]
        sides = (drain == node) + (source == node)
        total += sides * device["parameters"]["w"] * 1e6 * SIDE_UM
    return total


def misread(text):
    """(device, node, extracted area, drawn bound) of every bank capacitor with more diffusion than drawn."""
    found = devices(text)
    capacitors = [device for device in found if is_capacitor(device)]
    if not capacitors:
        raise PexError("the netlist holds no bank capacitor (gate on a phase node, source and drain on one net)")
    wrong = []
    for device in capacitors:
        node = device["nets"][0]
        for key in ("as", "ad"):
            if key not in device["parameters"]:
                raise PexError(f"{device['name']} has no {key}")
        area = max(device["parameters"]["as"], device["parameters"]["ad"]) * 1e12
        limit = bound_um2(found, node)
        if area > limit * (1 + 1e-9):
            wrong.append((device["name"], node, area, limit))
    return wrong


def corrected(text):
    """The netlist with every bank capacitor's source and drain set to the drawn diffusion of one side each."""
    lines = []
    for line in text.splitlines():
        found = read_device(line) if line[:1] in ("X", "x") else None
        if found and is_capacitor(found):
            width = found["parameters"]["w"] * 1e6
            area, perimeter = f"{width * SIDE_UM / 2:.6g}p", f"{2 * (width + SIDE_UM / 2):.6g}u"
            for key, value in (("as", area), ("ad", area), ("ps", perimeter), ("pd", perimeter)):
                line, count = re.subn(rf"(?i)\b{key}=\S+", f"{key}={value}", line)
                if count != 1:
                    raise PexError(f"{found['name']} has {count} {key} values")
        lines.append(line)
    return "\n".join(lines) + "\n"


def compare(extracted, drawn, tolerance=TOLERANCE):
    """Relative change of the bank step when the drawn diffusion replaces the extracted one; raises past the tolerance."""
    for name, value in (("extracted", extracted), ("drawn", drawn)):
        if not math.isfinite(value) or value <= 0:
            raise PexError(f"step_min_pct on the {name} netlist is {value}, not a positive step")
    change = abs(extracted - drawn) / drawn
    if change > tolerance:
        raise PexError(f"the misread diffusion moves step_min_pct from {drawn:.4f} to {extracted:.4f} %, "
                       f"{100 * change:.1f}% of the step, more than {100 * tolerance:g}%")
    return change


def step(config, netlist, name):
    """step_min_pct of the capbank bench at CORNER on netlist, run by signoff sim as the cell's schematic."""
    text = Path(config).read_text()
    text, count = re.subn(r'(?m)^schematic = "cells/ring_osc.spice"$', f'schematic = "{netlist}"', text)
    if count != 1:
        raise PexError(f"{config} has no ring_osc schematic line to replace")
    copy = RUNS / f"{name}.toml"
    copy.write_text(f'name = "bank_pex_{name}"\n' + text)
    try:
        found = signoff_sim(copy, "capbank", CORNER, RUNS / name)
    except SimulationError as error:
        raise PexError(str(error)) from None
    if "step_min_pct" not in found:
        raise PexError(f"capbank on the {name} netlist gave no step_min_pct, see {RUNS / name}")
    return found["step_min_pct"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m censize.ring.pex", description=__doc__.splitlines()[0])
    parser.add_argument("config", help="signoff configuration, e.g. signoff/osc_domain.toml")
    args = parser.parse_args(argv)
    try:
        RUNS.mkdir(parents=True, exist_ok=True)
        if subprocess.run(["signoff", "extract", args.config, "ring_osc"]).returncode:
            raise PexError("signoff extract failed")
        text = Path("build/extracted/ring_osc.spice").read_text()
        wrong = misread(text)
        if not wrong:
            raise PexError("no bank capacitor has more diffusion than drawn, so the pending row ring_osc:pex_bank_sd can go")
        for name, node, area, limit in wrong:
            print(f"{name} on {node}: as {area:.4f} um2 extracted, at most {limit:.4f} um2 drawn")
        (RUNS / "extracted.spice").write_text(text)
        (RUNS / "drawn.spice").write_text(corrected(text))
        with ThreadPoolExecutor(2) as pool:
            extracted, drawn = pool.map(lambda name: step(args.config, RUNS / f"{name}.spice", name), ("extracted", "drawn"))
        change = compare(extracted, drawn)
    except (PexError, OSError) as error:
        print(f"censize.ring.pex: {error}", file=sys.stderr)
        return 1
    print(f"step_min_pct at {CORNER}: {extracted:.4f} % extracted, {drawn:.4f} % with drawn diffusion, "
          f"{100 * change:.2f}% apart (at most {100 * TOLERANCE:g}%)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

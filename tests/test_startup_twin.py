import re
from pathlib import Path

import numpy as np
import pytest

from censize import netlist as writer
from censize import simulate
from censize.ring import startup
from censize.design import load

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "ring_osc.spice"
PARAMS = ROOT / "benches" / "ring_osc" / "params.spice"

# the started ring is enabled after about 100 periods of the twin
T_ENABLE = 100e-9


def instance(cell, name, ibias, en, out):
    """An instance line of the cell with the bank at code 0 and the trim, where the cell has one, at mid code."""
    ports = re.search(r"(?m)^\.subckt ring_osc (.+)$", Path(cell).read_text())[1].split()
    trim = sorted((port for port in ports if port.startswith("trim")), key=lambda port: int(port[4:]))
    nodes = {"vdd": "vdd", "vss": "0", "vsub": "0", "ibias": ibias, "en": en, "out": out}
    nodes |= {port: "0" for port in ports if port.startswith("cap")}
    nodes |= {port: "vdd" if port == trim[-1] else "0" for port in trim}
    return f"x{name} " + " ".join(nodes[port] for port in ports) + " ring_osc"


def bias_deck(cell, params):
    return f"""ring_osc bias for 1.00 GHz, two windows of 20 settling and 20 measured periods
.lib cornerMOSlv.lib mos_tt
.include {cell}
.include {params}
.param ib_first={{ro_ibias_min+0.4*(ro_ibias_max-ro_ibias_min)}}
.param ib_second={{ro_ibias_min+0.1*(ro_ibias_max-ro_ibias_min)}}
.csparam ib_a={{ib_first}}
.csparam ib_b={{ib_second}}
{instance(cell, "dut", "ibias", "en", "out")}
vvdd vdd 0 1.2
ven en 0 pwl(0 0 0.2n 0 0.25n 1.2)
ibias ibias 0 pwl(0 {{ib_first}} 60n {{ib_first}} 60.5n {{ib_second}})
cload out 0 5f
.control
set num_threads=1
tran 1p 130n 0 10p
meas tran ta_start when v(out)=0.6 rise=20
meas tran ta_end when v(out)=0.6 rise=40
meas tran tb_start when v(out)=0.6 rise=20 td=60n
meas tran tb_end when v(out)=0.6 rise=40 td=60n
let f_a = 20/(ta_end-ta_start)
let f_b = 20/(tb_end-tb_start)
let bias_a = ib_a
let bias_b = ib_b
print f_a f_b bias_a bias_b
.endc
.end
"""


def twin_deck(cell, ibias):
    stop = T_ENABLE + 1e-9 * (startup.SETTLED_FROM + startup.SETTLED_PERIODS + 15)
    return f"""ring_osc started against a settled twin at the same bias
.lib cornerMOSlv.lib mos_tt
.include {cell}
{instance(cell, "twin", "ib_twin", "en_twin", "out_twin")}
{instance(cell, "started", "ib_started", "en_started", "out_started")}
vvdd vdd 0 1.2
ven_twin en_twin 0 pwl(0 0 50p 1.2)
ven_started en_started 0 pwl(0 0 {T_ENABLE} 0 {T_ENABLE + 50e-12} 1.2)
itwin ib_twin 0 {ibias}
istarted ib_started 0 {ibias}
cload_twin out_twin 0 5f
cload_started out_started 0 5f
.control
set num_threads=1
tran 1p {stop} 0 10p
wrdata startup.txt v(out_started) v(en_started) v(vdd)
wrdata twin.txt v(out_twin)
.endc
.end
"""


# an own crossing reader, so that this reading shares no code with censize.ring.startup
def edges(time, volts, rising, threshold=0.6):
    """Crossings of threshold in one sense, interpolated on the straight line between samples."""
    found = []
    for index in range(len(volts) - 1):
        before, after = volts[index] - threshold, volts[index + 1] - threshold
        if (before < 0 <= after) if rising else (before > 0 >= after):
            fraction = before / (before - after)
            found.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(found)


def bias_for_1ghz(cell, params, folder):
    found = simulate.values(simulate.run(bias_deck(cell, params), folder, name="bias"))
    slope = (found["bias_b"] - found["bias_a"]) / (found["f_b"] - found["f_a"])
    return found["bias_a"] + (1e9 - found["f_a"]) * slope


def twin_reading(folder):
    """A(k) and the period errors of the started ring's falling edges, k = 1..51, against the twin's."""
    time, out, time_en, enable = np.loadtxt(folder / "startup.txt", usecols=(0, 1, 2, 3), unpack=True)
    time_twin, out_twin = np.loadtxt(folder / "twin.txt", unpack=True)
    t_enable = time_en[np.argmax(enable > 0.6)]

    # falling edge k is the first one after rising edge k, so it sits inside period k
    first_rise = edges(time, out, rising=True)
    first_rise = first_rise[first_rise > t_enable][0]
    started = edges(time, out, rising=False)
    started = started[started > first_rise][: startup.PERIODS + 1]
    twin = edges(time_twin, out_twin, rising=False)
    m = int(np.argmin(np.abs(twin - started[0])))
    assert len(started) == startup.PERIODS + 1 and m + startup.PERIODS < len(twin)

    lag = started - twin[m: m + startup.PERIODS + 1]
    twin_period = np.diff(twin[m: m + startup.PERIODS + 1]).mean()
    return lag[0] - lag[1:], np.diff(lag), twin_period


def compare(folder, cell=CELL, params=PARAMS):
    ibias = bias_for_1ghz(cell, params, folder / "bias")
    run = folder / "twin"
    simulate.run(twin_deck(cell, ibias), run, name="twin")
    bench = startup.from_waveform(run / "startup.txt")
    advance, error, twin_period = twin_reading(run)
    return bench, advance, error, twin_period


def agrees(found, expected):
    # below the 1 ps floor the sign is left to numerical noise
    same_sense = abs(expected) <= 1e-12 or np.sign(found) == np.sign(expected)
    return same_sense and abs(found - expected) <= 0.1 * abs(expected) + 1e-12


def first_sizing(folder):
    """The first sizing's netlist and bench parameters, whose start-up error is large enough to tell a factor of 2."""
    design = load(ROOT / "tests" / "cases" / "ring_osc_first_sizing.toml")
    folder.mkdir(parents=True, exist_ok=True)
    cell, params = folder / "ring_osc.spice", folder / "params.spice"
    cell.write_text(writer.render(design, "test"))
    params.write_text(writer.params(design, "test"))
    return cell, params


@pytest.mark.sim
@pytest.mark.parametrize("case", ["design", "first_sizing"])
def test_startup_matches_twin(tmp_path, case):
    cells = (CELL, PARAMS) if case == "design" else first_sizing(tmp_path / "case")
    bench, advance, error, twin_period = compare(tmp_path, *cells)
    assert 1 / twin_period == pytest.approx(1e9, rel=0.01)
    assert bench["period"] == pytest.approx(twin_period, rel=1e-3)

    worst = int(np.argmax(np.abs(bench["advance"])))
    for index in (worst, startup.PERIODS - 1):
        twin, read = advance[index], bench["advance"][index]
        assert agrees(twin, read), f"A({index + 1}) reads {twin:.4g} s against the twin and {read:.4g} s in the bench"
    twin, read = np.abs(error).max(), bench["period_err"]
    assert agrees(twin, read), f"largest period error reads {twin:.4g} s against the twin and {read:.4g} s in the bench"

import re
from pathlib import Path

import numpy as np
import pytest

import spectrum
from censize import simulate

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ring_osc"


def waveform(frequency, cycles, shape="sine", seed=0):
    """A sine or square wave on an uneven 1 to 5 ps time step like the simulator's, and a window over it."""
    steps = np.random.default_rng(seed).uniform(1e-12, 5e-12, int(1.5 * cycles / frequency / 3e-12))
    time = np.cumsum(steps)
    voltage = np.sin(2 * np.pi * frequency * time + 0.3)
    if shape == "square":
        voltage = 0.6 + 0.6 * np.sign(voltage)
    start = time[len(time) // 8]
    return time, voltage, start, start + cycles / frequency


# fft frequency on synthetic waveforms

@pytest.mark.parametrize("frequency, cycles, shape", [(1.84e9, 13.37, "sine"), (0.873e9, 20, "square"),
                                                      (1e9, 6.5, "square")])
def test_fft_recovers_frequency(frequency, cycles, shape):
    found = spectrum.frequency(*waveform(frequency, cycles, shape))
    assert found == pytest.approx(frequency, rel=1e-3)


def test_fft_tells_small_shift():
    found = spectrum.frequency(*waveform(1.002e9, 20, "square"))
    assert found != pytest.approx(1e9, rel=1e-3)
    assert found == pytest.approx(1.002e9, rel=1e-3)


def test_fft_refuses_bad_input():
    time, voltage, start, stop = waveform(1e9, 20)
    with pytest.raises(spectrum.SpectrumError, match="does not oscillate"):
        spectrum.frequency(time, np.full_like(time, 1.2), start, stop)
    with pytest.raises(spectrum.SpectrumError, match="does not oscillate"):
        spectrum.frequency(time, voltage, start, start + 0.9e-9)
    with pytest.raises(spectrum.SpectrumError, match="empty"):
        spectrum.frequency(time, voltage, stop, start)
    with pytest.raises(spectrum.SpectrumError, match="samples"):
        spectrum.frequency(time, voltage, start, start + 10e-12)
    with pytest.raises(spectrum.SpectrumError, match="NaN"):
        spectrum.frequency(time, np.where(time > start + 5e-9, np.nan, voltage), start, stop)
    with pytest.raises(spectrum.SpectrumError, match="increase"):
        spectrum.frequency(time[::-1], voltage, start, stop)
    with pytest.raises(spectrum.SpectrumError, match="length"):
        spectrum.frequency(time, voltage[1:], start, stop)


# tune bench against the fft of its own waveform

@pytest.mark.sim
def test_tune_period_matches_fft(tmp_path):
    deck = simulate.bench_deck(BENCH / "tune.sp").replace("\n.endc", "\nwrdata out.txt v(out)\n.endc")
    folder = tmp_path / "tune"
    found = simulate.values(simulate.run(deck, folder, name="tune"))

    time, voltage = np.loadtxt(folder / "out.txt", unpack=True)
    high = spectrum.frequency(time, voltage, found["t_hi_start"], found["t_hi_end"]) / 1e9
    low = spectrum.frequency(time, voltage, found["t_lo_start"], found["t_lo_end"]) / 1e9
    assert found["f_max_ghz"] == pytest.approx(high, rel=5e-3)
    assert found["f_min_ghz"] == pytest.approx(low, rel=5e-3)


@pytest.mark.sim
def test_starved_ring_gives_no_figure(tmp_path):
    deck, count = re.subn(r"(?m)^ibias ibias 0 .*$", "ibias ibias 0 0", simulate.bench_deck(BENCH / "tune.sp"))
    assert count == 1
    folder = tmp_path / "starved"
    with pytest.raises(simulate.SimulationError):
        simulate.run(deck, folder, name="starved")

    log = (folder / "starved.log").read_text()
    assert "No. of Data Rows" in log
    assert re.search(r"meas tran t_hi_start .* failed!", log)
    assert "f_max_ghz" not in simulate.values(log)


@pytest.mark.sim
def test_window_past_the_switch_fails(tmp_path):
    # 13 periods at f_max need about 8 ns on the schematic, so a switch at 6 ns cuts the first window
    deck = simulate.bench_deck(BENCH / "tune.sp", t_switch="6n")
    with pytest.raises(simulate.SimulationError, match="error"):
        simulate.run(deck, tmp_path / "short", name="short")
    assert "ran past the switch" in (tmp_path / "short" / "short.log").read_text()

import re
from pathlib import Path

import pytest

from censize import simulate
from censize.ring import calibrate, startup

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ring_osc"
CELL = ROOT / "cells" / "ring_osc.spice"


@pytest.fixture(scope="module")
def calibration(tmp_path_factory):
    """The schematic's own calibration at tt_27, as make calibrate writes it for the extracted netlist."""
    path = tmp_path_factory.mktemp("startup_mc") / "calibration.spice"
    calibrate.calibrate(CELL, path, ROOT / "design" / "ring_osc.toml")
    return path


def startup_mc(calibration, folder):
    deck = simulate.bench_deck(BENCH / "startup_mc.sp", includes={"calibration.spice": calibration})
    found = simulate.values(simulate.run(deck, folder, name="startup_mc"))
    return found | startup.from_waveform(folder / "startup_trim64.txt")


@pytest.mark.sim
def test_runs_at_the_calibrated_frequency(calibration, tmp_path):
    found = startup_mc(calibration, tmp_path)
    assert found["f_ghz"] == pytest.approx(1.0, rel=2e-3)
    assert found["idd_off_ua"] > 20


@pytest.mark.sim
def test_agrees_with_the_startup_bench_at_mid_code(calibration, tmp_path):
    # the startup bench searches its own bias for 1.00 GHz at each code, here without mismatch the two runs
    # must read the same start-up at code 64
    found = startup_mc(calibration, tmp_path / "mc")
    simulate.run(simulate.bench_deck(BENCH / "startup.sp"), tmp_path / "startup", name="startup")
    bench = startup.from_waveform(tmp_path / "startup" / "startup_trim64.txt")
    assert found["period_err"] == pytest.approx(bench["period_err"], rel=0.1, abs=0.3e-12)
    assert found["advance_max"] == pytest.approx(bench["advance_max"], rel=0.1, abs=0.3e-12)
    assert found["period"] == pytest.approx(bench["period"], rel=3e-3)


@pytest.mark.sim
def test_ring_too_slow_for_the_settled_window_fails(calibration, tmp_path):
    # a fifth of the bias, far below the global range, runs the ring at some 0.2 GHz
    slow = tmp_path / "slow.spice"
    slow.write_text(re.sub(r"(?m)^\.param cal_ibias=\S+$", ".param cal_ibias=4u", calibration.read_text()))
    with pytest.raises(simulate.SimulationError):
        startup_mc(slow, tmp_path / "run")
    assert "does not reach the settled window" in (tmp_path / "run" / "startup_mc.log").read_text()


@pytest.mark.sim
def test_missing_calibration_fails(tmp_path):
    with pytest.raises(simulate.SimulationError):
        startup_mc(tmp_path / "none.spice", tmp_path / "run")

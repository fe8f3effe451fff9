from pathlib import Path

import numpy as np
import pytest

import spectrum
from censize import simulate
from censize import netlist as writer
from censize.design import load

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ring_osc"


def capbank_deck(cell=None, **params):
    return simulate.bench_deck(BENCH / "capbank.sp", cell=cell, **params)


def with_units(folder, units):
    """The cell's netlist with other unit counts on the three bank bits."""
    design = load(ROOT / "design" / "ring_osc.toml")
    design["bank"]["units"] = units
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "ring_osc.spice"
    cell.write_text(writer.render(design, "test"))
    return cell


# frequency of one code window against the fft of the same waveform

@pytest.mark.sim
def test_capbank_matches_fft(tmp_path):
    deck = capbank_deck().replace("\n.endc", "\nwrdata out.txt v(out)\n.endc")
    folder = tmp_path / "capbank"
    found = simulate.values(simulate.run(deck, folder, name="capbank"))

    # the last window measured is that of code 7
    time, voltage = np.loadtxt(folder / "out.txt", unpack=True)
    fft = spectrum.frequency(time, voltage, found["tw_start"], found["tw_end"]) / 1e9
    assert found["f_code7_ghz"] == pytest.approx(fft, rel=5e-3)

    codes = [found[f"f_code{code}_ghz"] for code in range(8)]
    steps = [100 * (high - low) / high for high, low in zip(codes, codes[1:])]
    assert found["step_min_pct"] == pytest.approx(min(steps), abs=1e-3)
    assert found["f_code0_ghz"] == pytest.approx(1.0, rel=0.03)


# codes whose capacitance falls make the smallest step negative, early and late in the sweep

@pytest.mark.sim
@pytest.mark.parametrize("units, rising", [([2, 1, 4], {1, 5}), ([1, 2, 2], {3})])
def test_bank_out_of_order(tmp_path, units, rising):
    found = simulate.values(simulate.run(capbank_deck(with_units(tmp_path / "cell", units)), tmp_path / "run",
                                         name="capbank"))
    codes = [found[f"f_code{code}_ghz"] for code in range(8)]
    steps = np.array([100 * (high - low) / high for high, low in zip(codes, codes[1:])])
    assert found["step_min_pct"] < 0
    assert set(np.flatnonzero(steps < 0)) == rising
    assert found["step_min_pct"] == pytest.approx(steps.min(), abs=1e-3)


@pytest.mark.sim
def test_window_past_the_next_code_fails(tmp_path):
    deck = capbank_deck(t_code="8n")
    with pytest.raises(simulate.SimulationError, match="error"):
        simulate.run(deck, tmp_path / "short", name="short")
    assert "ran past the next code" in (tmp_path / "short" / "short.log").read_text()

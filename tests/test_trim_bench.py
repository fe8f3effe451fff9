import re
from pathlib import Path

import numpy as np
import pytest

import spectrum
from censize import simulate
from censize.ring import trim

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ring_osc"
CASES = Path(__file__).resolve().parent / "cases" / "trim_band"
LISTED = trim.listed_codes(127)
BAND = trim.band_codes(127)


def trim_deck(bench="trim", **params):
    """A trim bench on the schematic, with the code node and the output written out."""
    deck = simulate.bench_deck(BENCH / f"{bench}.sp", **params)
    return deck.replace("\n.endc", "\nwrdata out.txt v(out) v(code)\n.endc")


def trim_run(folder, bench, figures, **params):
    found = simulate.values(simulate.run(trim_deck(bench, **params), folder, name=bench))
    found |= figures(found)
    time, out, _, code = np.loadtxt(folder / "out.txt", unpack=True)
    return found, time, out, code


# the tests of one fixture share an xdist group, so that each transient runs once under -n
@pytest.fixture(scope="module")
def listed(tmp_path_factory):
    return trim_run(tmp_path_factory.mktemp("trim") / "listed", "trim", trim.steps_from_values, every_code="0")


# the mid-code window against an fft of the same waveform

@pytest.mark.sim
@pytest.mark.xdist_group("trim_listed")
def test_mid_code_matches_fft(listed):
    found, time, out, code = listed
    window = 9.5e-9
    start = 2e-9 + LISTED.index(64) * window
    assert np.interp(start + 5e-9, time, code) == pytest.approx(64)
    # the settled part of the window: after the code step's 5 periods and before the next step
    fft = spectrum.frequency(time, out, start + 5.5e-9, start + window - 0.2e-9) / 1e9
    assert found["f_mid_ghz"] == pytest.approx(fft, rel=2e-3)


@pytest.mark.sim
@pytest.mark.xdist_group("trim_listed")
def test_codes_of_the_listed_windows(listed):
    _, time, _, code = listed
    starts = 2e-9 + 9.5e-9 * np.arange(len(LISTED))
    seen = [int(round(np.interp(start + 5e-9, time, code))) for start in starts]
    assert seen == LISTED


@pytest.mark.sim
@pytest.mark.xdist_group("trim_listed")
def test_figures_of_the_listed_windows(listed):
    found = listed[0]
    assert 0 < found["step_min_pct"] < found["step_max_pct"] < 0.5
    assert found["halfrange_low_pct"] > found["halfrange_high_pct"] > 5
    assert 0.6 < found["dlnf_dlni"] < 0.95
    assert set(k for k in found if k.startswith("f_code")) == {f"f_code{code}_ghz" for code in LISTED}


@pytest.mark.sim
def test_window_past_the_next_code_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="error"):
        simulate.run(trim_deck(every_code="0", t_code="6n"), tmp_path / "short", name="short")
    assert "ran past the next code" in (tmp_path / "short" / "short.log").read_text()


def test_every_code_only_at_the_nominal_supply():
    deck = (BENCH / "trim.sp").read_text()
    assert re.search(r"(?m)^\.param every_code=\{abs\(vdd-ro_vdd_nom\)<1m\?1:0\}$", deck)


# trim_band on the schematic at tt_27

@pytest.fixture(scope="module")
def band(tmp_path_factory):
    found, time, _, code = trim_run(tmp_path_factory.mktemp("trim") / "band", "trim_band", trim.band_from_values)
    return found, time, code


@pytest.mark.sim
@pytest.mark.xdist_group("trim_band")
def test_codes_of_the_band_windows(band):
    _, time, code = band
    starts = 2e-9 + 13.5e-9 * np.arange(2 * len(BAND) + 1)
    seen = [int(round(np.interp(start + 5e-9, time, code))) for start in starts]
    assert seen == BAND + [64] + BAND


@pytest.mark.sim
@pytest.mark.xdist_group("trim_band")
def test_band_biases_put_mid_code_at_the_targets(band):
    found = band[0]
    assert found["f_mid_low_ghz"] == pytest.approx(0.9, rel=0.02)
    assert found["f_mid_high_ghz"] == pytest.approx(1.1, rel=0.02)
    assert found["ibias_low_ua"] < found["ibias_high_ua"]
    assert 0 < found["step_min_pct"] < found["step_max_pct"] < 0.5


# the carry 7 to 8 at the low bias against two runs at static codes

@pytest.mark.sim
@pytest.mark.xdist_group("trim_band")
def test_band_carry_against_static_codes(band, tmp_path):
    found = band[0]
    static = {}
    for code in (7, 8):
        deck = simulate.bench_deck(CASES / "static.sp", code=str(code), ib=f"{found['ibias_low_ua']:.6g}u")
        static[code] = simulate.values(simulate.run(deck, tmp_path / str(code), name="static"))["f_static_ghz"]
    assert found["f_low_code7_ghz"] == pytest.approx(static[7], rel=1e-3)
    step = 100 * (static[8] - static[7]) / static[7]
    assert found["biases"]["low"]["steps"][7] == pytest.approx(step, abs=0.01)


@pytest.mark.sim
def test_band_window_past_the_next_code_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="error"):
        simulate.run(trim_deck("trim_band", t_code="6n"), tmp_path / "short", name="short")
    assert "ran past the next code" in (tmp_path / "short" / "short.log").read_text()


@pytest.mark.sim
def test_band_bias_off_its_target_fails(tmp_path):
    deck = trim_deck("trim_band")
    line = "let ib_high = ib_first*(1e9*high_ghz/f_a)^(1/slope)"
    assert line in deck
    deck = deck.replace(line, line + "*1.05")
    with pytest.raises(simulate.SimulationError, match="error"):
        simulate.run(deck, tmp_path / "off", name="off")
    assert "more than 2% from 0.90 or 1.10 GHz" in (tmp_path / "off" / "off.log").read_text()


@pytest.mark.sim
def test_band_first_window_past_the_bias_step_fails(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.run(trim_deck("trim_band", t_first="6n"), tmp_path / "first", name="first")
    assert "ran past the bias step" in (tmp_path / "first" / "first.log").read_text()

import re
from pathlib import Path

import numpy as np
import pytest

import spectrum
from censize import simulate
from censize.ring import trim

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ring_osc"
LISTED = trim.listed_codes(127)


def trim_deck(**params):
    """The trim bench on the schematic, with the code node and the output written out."""
    deck = simulate.bench_deck(BENCH / "trim.sp", **params)
    return deck.replace("\n.endc", "\nwrdata out.txt v(out) v(code)\n.endc")


@pytest.fixture(scope="module")
def listed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim") / "listed"
    found = simulate.values(simulate.run(trim_deck(every_code="0"), folder, name="trim"))
    found |= trim.steps_from_values(found)
    time, out, _, code = np.loadtxt(folder / "out.txt", unpack=True)
    return found, time, out, code


# the mid-code window against an fft of the same waveform

@pytest.mark.sim
def test_mid_code_matches_fft(listed):
    found, time, out, code = listed
    window = 9.5e-9
    start = 2e-9 + LISTED.index(64) * window
    assert np.interp(start + 5e-9, time, code) == pytest.approx(64)
    # the settled part of the window: after the code step's 5 periods and before the next step
    fft = spectrum.frequency(time, out, start + 5.5e-9, start + window - 0.2e-9) / 1e9
    assert found["f_mid_ghz"] == pytest.approx(fft, rel=2e-3)


@pytest.mark.sim
def test_codes_of_the_listed_windows(listed):
    _, time, _, code = listed
    starts = 2e-9 + 9.5e-9 * np.arange(len(LISTED))
    seen = [int(round(np.interp(start + 5e-9, time, code))) for start in starts]
    assert seen == LISTED


@pytest.mark.sim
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

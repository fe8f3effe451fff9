from pathlib import Path

import numpy as np
import pytest

from censize import simulate

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ring_osc"
SETTLE = 6
PERIODS = 50


# an own edge reader, so that the second reading shares no code with the bench's measures
def edges(time, volts, threshold, rising):
    above = volts >= threshold
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[index] + (threshold - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    """The vernier bench on the schematic at tt_27, with the confirming run's waveforms written out."""
    folder = tmp_path_factory.mktemp("vernier")
    body = (BENCH / "vernier_pair.spice").read_text()
    last = "print code_slow code_fast trim_slow trim_fast\n"
    assert body.count(last) == 1
    (folder / "vernier_pair.spice").write_text(body.replace(last, last + "wrdata pair.txt v(out_s) v(out_f) v(en)\n"))
    deck = simulate.bench_deck(BENCH / "vernier.sp", includes={"vernier_pair.spice": folder / "vernier_pair.spice"})
    found = simulate.values(simulate.run(deck, folder / "run", name="vernier"))
    data = np.loadtxt(folder / "run" / "pair.txt")
    return found, data


def second_reading(data):
    """Periods over the bench's count from the falling edges, and the first period from the rising edges
    read here; the two edges of the first period differ by several ps, so only the rising ones compare."""
    time = data[:, 0]
    threshold = data[:, 5].max() / 2
    enable = time[np.argmax(data[:, 5] > threshold)]
    result = {}
    for name, column in (("slow", 1), ("fast", 3)):
        fall = edges(time, data[:, column], threshold, rising=False)
        fall = fall[fall > enable]
        result[name] = (fall[SETTLE + PERIODS] - fall[SETTLE]) / PERIODS
        rise = edges(time, data[:, column], threshold, rising=True)
        rise = rise[rise > enable]
        period = (rise[SETTLE + PERIODS] - rise[SETTLE]) / PERIODS
        result[f"first_{name}"] = rise[1] - rise[0] - period
    return result


@pytest.mark.sim
def test_t_lsb_against_falling_edges(pair):
    found, data = pair
    second = second_reading(data)
    # a swapped slow and fast copy would read -19.6 ps here
    assert found["t_lsb_ps"] == pytest.approx((second["slow"] - second["fast"]) / 1e-12, abs=0.3)
    assert found["f_slow_ghz"] == pytest.approx(1 / second["slow"] / 1e9, rel=1e-3)


@pytest.mark.sim
def test_first_period_against_falling_edges(pair):
    found, data = pair
    second = second_reading(data)
    for name in ("slow", "fast"):
        assert found[f"first_err_{name}_ps"] == pytest.approx(second[f"first_{name}"] / 1e-12, abs=0.2)
    assert found["first_period_err_ps"] == pytest.approx(max(abs(found["first_err_slow_ps"]), abs(found["first_err_fast_ps"])))


@pytest.mark.sim
def test_pair_is_trimmed(pair):
    found, _ = pair
    assert found["t_lsb_ps"] == pytest.approx(19.6, abs=1.0)
    assert found["f_slow_ghz"] == pytest.approx(1.0, abs=0.005)
    assert 0 <= found["trim_slow"] <= 127 and 0 <= found["trim_fast"] <= 127
    assert found["code_fast"] > found["code_slow"]

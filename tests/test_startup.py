import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import startup_wave
from censize.ring import startup
from censize.ring.startup import StartupError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "startup"

PERIOD = 1e-9
PS = 1e-12


def edges(errors_ps=None, periods=None, count=110, first=5.6e-9):
    """Rising edges after enable with T = 1 ns, period k off by errors_ps[k] (or periods[k - 1] in full)."""
    lengths = np.full(count - 1, PERIOD)
    for k, error in (errors_ps or {}).items():
        lengths[k - 1] += error * PS
    if periods is not None:
        lengths[: len(periods)] = periods
    return first + np.concatenate([[0.0], np.cumsum(lengths)])


# figures from edge lists

def test_settled_ring_reads_zero():
    found = startup.figures(edges())
    assert found["period"] == pytest.approx(PERIOD, rel=1e-12)
    assert found["period_err"] < 1e-6 * PS
    assert found["advance_max"] < 1e-6 * PS


def test_slow_and_fast_starts_read_alike():
    errors = {1: 40.0, 2: 25.0, 3: 12.0, 6: 3.0}
    slow = startup.figures(edges(errors))
    fast = startup.figures(edges({k: -error for k, error in errors.items()}))
    assert slow["period_err"] == pytest.approx(40 * PS, rel=1e-6)
    assert slow["advance_max"] == pytest.approx(80 * PS, rel=1e-6)
    assert fast["period_err"] == pytest.approx(slow["period_err"], rel=1e-6)
    assert fast["advance_max"] == pytest.approx(slow["advance_max"], rel=1e-6)
    assert slow["advance"][-1] < 0 < fast["advance"][-1]


def test_errors_that_cancel_in_a_sum_still_count():
    # period 1 is 10% short and periods 2 to 51 are 0.2% long, so A(51) is zero
    periods = [0.9 * PERIOD] + [1.002 * PERIOD] * 50
    found = startup.figures(edges(periods=periods))
    assert abs(found["advance"][50]) < 0.01 * PS
    assert found["advance_max"] == pytest.approx(100 * PS, rel=1e-3)
    assert found["period_err"] == pytest.approx(100 * PS, rel=1e-3)


@pytest.mark.parametrize("errors, period_err, advance", [
    ({1: 20.0, 51: -5.0}, 20.0, 20.0),
    ({1: -5.0, 51: 20.0}, 20.0, 15.0),
    ({2: -15.0, 3: 15.0, 40: -4.0}, 15.0, 15.0),
    ({2: -4.0, 40: -15.0, 41: 15.0}, 15.0, 19.0),
])
def test_largest_is_found_wherever_it_stands(errors, period_err, advance):
    found = startup.figures(edges(errors))
    assert found["period_err"] == pytest.approx(period_err * PS, rel=1e-6)
    assert found["advance_max"] == pytest.approx(advance * PS, rel=1e-6)


def test_periods_after_51_do_not_count():
    # the settled window follows period 51 directly, so the late error goes after it
    found = startup.figures(edges({startup.SETTLED_FROM + startup.SETTLED_PERIODS + 1: 50.0}))
    assert found["period_err"] < 1e-6 * PS
    assert found["advance_max"] < 1e-6 * PS


@pytest.mark.parametrize("error, above", [(9.81, True), (9.79, False)])
def test_period_error_near_the_limit(error, above):
    found = startup.figures(edges({20: error, 21: -error}))
    assert (found["period_err"] > 9.8 * PS) == above


@pytest.mark.parametrize("error, above", [(19.61, True), (19.59, False)])
def test_advance_near_the_limit(error, above):
    found = startup.figures(edges({10: -error / 3, 11: -error / 3, 12: -error / 3, 30: error}))
    assert (found["advance_max"] > 19.6 * PS) == above


def test_too_few_edges_fail():
    needed = startup.SETTLED_FROM + startup.SETTLED_PERIODS
    with pytest.raises(StartupError, match=rf"^{needed - 1} edges after enable, {needed} needed$"):
        startup.figures(edges(count=needed - 1))


def test_edges_out_of_order_fail():
    shuffled = edges()
    shuffled[[5, 6]] = shuffled[[6, 5]]
    with pytest.raises(StartupError, match="do not increase"):
        startup.figures(shuffled)


def test_deck_counts_match_the_module():
    deck = (ROOT / "benches" / "ring_osc" / "startup.sp").read_text()
    found = {name: int(value) for name, value in re.findall(r"(?m)^\.param (settled_from|settled_periods)=(\d+)$", deck)}
    assert found == {"settled_from": startup.SETTLED_FROM, "settled_periods": startup.SETTLED_PERIODS}


# waveform files

def test_waveform_reads_like_its_edges(tmp_path):
    rising = edges({1: -300.0, 2: -150.0, 3: -50.0})
    found = startup.from_waveform(startup_wave.write(tmp_path / "startup.txt", rising))
    expected = startup.figures(rising)
    assert found["period_err"] == pytest.approx(expected["period_err"], abs=1e-3 * PS)
    assert found["advance_max"] == pytest.approx(expected["advance_max"], abs=1e-3 * PS)


@pytest.mark.parametrize("name, message", [
    ("text_in_column.txt", "unreadable waveform"),
    ("four_columns.txt", "4 columns, expected six"),
    ("time_disagrees.txt", "time columns of out, en and vdd disagree"),
    ("empty.txt", "unreadable waveform"),
    ("missing.txt", "no such file"),
])
def test_garbled_waveform_fails(name, message):
    with pytest.raises(StartupError, match=message) as error:
        startup.from_waveform(CASES / name)
    assert "\n" not in str(error.value)


def test_short_waveform_fails(tmp_path):
    needed = startup.SETTLED_FROM + startup.SETTLED_PERIODS
    path = startup_wave.write(tmp_path / "startup.txt", edges(count=needed - 1))
    with pytest.raises(StartupError, match=f"{needed - 1} edges after enable, {needed} needed"):
        startup.from_waveform(path)


def test_edges_before_enable_are_not_counted(tmp_path):
    needed = startup.SETTLED_FROM + startup.SETTLED_PERIODS
    path = startup_wave.write(tmp_path / "startup.txt", edges(count=needed), t_enable=6.1e-9)
    with pytest.raises(StartupError, match=f"{needed - 1} edges after enable"):
        startup.from_waveform(path)


# post entry point

def write_codes(folder, errors):
    """One waveform for each trim code of the bench, code k's first two periods off by errors[k]."""
    for code, (first, second) in zip(startup.TRIM_CODES, errors):
        startup_wave.write(folder / f"startup_trim{code}.txt", edges({1: first, 2: second}))


def printed(capsys):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


@pytest.mark.parametrize("errors", [[(-100.0, -20.0), (-10.0, 0.0), (30.0, 30.0)],
                                    [(-10.0, 0.0), (-100.0, -20.0), (30.0, 30.0)],
                                    [(-10.0, 0.0), (30.0, 30.0), (-100.0, -20.0)]])
def test_main_takes_the_worst_code_in_any_order(tmp_path, monkeypatch, capsys, errors):
    write_codes(tmp_path, errors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main([]) == 0
    found = printed(capsys)
    assert found["period_err_ps"] == pytest.approx(100, abs=1e-3)
    assert found["advance_ps"] == pytest.approx(120, abs=1e-3)
    # the first period is that of mid code, whose waveform comes first
    assert found["first_period_err_pct"] == pytest.approx(errors[0][0] / 10, abs=1e-3)
    assert found[f"period_err_trim{startup.TRIM_CODES[1]}_ps"] == pytest.approx(abs(errors[1][0]), abs=1e-3)


def test_main_fails_when_a_code_is_missing(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path, [(-10.0, 0.0), (-20.0, 0.0), (5.0, 0.0)])
    (tmp_path / f"startup_trim{startup.TRIM_CODES[-1]}.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main([]) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "no such file" in captured.err


def test_trim_codes_match_the_bench():
    values = dict(re.findall(r"(ro_trim_nominal|ro_trim_max)=(\d+)", (ROOT / "benches" / "ring_osc" / "params.spice").read_text()))
    assert startup.TRIM_CODES == (int(values["ro_trim_nominal"]), 0, int(values["ro_trim_max"]))
    deck = (ROOT / "benches" / "ring_osc" / "startup.sp").read_text()
    assert "foreach code $&trim_mid 0 $&trim_top" in deck


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert startup.main([str(tmp_path / "startup.txt")]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and "no such file" in captured.err


def test_post_command_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "censize.ring.startup"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1

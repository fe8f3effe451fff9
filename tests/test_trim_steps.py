import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from censize.ring import trim
from censize.ring.trim import TrimError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "trim_steps"
TOP = 127
LSB_PCT = 0.16


def limit():
    rows = tomllib.loads((ROOT / "signoff" / "osc_domain.limits.toml").read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "trim_step")


def windows(steps=None, codes=None):
    """{code: f} of a trim whose steps are LSB_PCT but where steps gives another, in % of the lower code."""
    steps = steps or {}
    frequency, found = 1.0, {}
    for code in range(TOP + 1):
        found[code] = frequency
        frequency *= 1 + steps.get(code, LSB_PCT) / 100
    return {code: found[code] for code in (codes if codes is not None else found)}


def signed_max(found):
    return max(100 * (found[code + 1] - found[code]) / found[code] for code in found if code + 1 in found)


# the listed codes against the bench's code node

def test_listed_codes():
    assert trim.listed_codes(TOP) == [0, 1, 15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112, 126, 127]


# steps just past the limit

def test_backward_step_just_past_the_limit_fails_as_a_magnitude():
    found = windows({63: -1.04 * limit()})
    # a signed maximum passes this trim
    assert signed_max(found) == pytest.approx(LSB_PCT)
    assert signed_max(found) <= limit()

    figures = trim.steps(found, True, TOP)
    assert figures["step_max_pct"] == pytest.approx(1.04 * limit())
    assert figures["step_max_pct"] > limit()
    assert figures["step_max_code"] == 63
    assert figures["step_min_pct"] == pytest.approx(-1.04 * limit())


def test_forward_step_just_past_the_limit_fails():
    figures = trim.steps(windows({63: 1.04 * limit()}), True, TOP)
    assert figures["step_max_pct"] == pytest.approx(1.04 * limit())
    assert figures["step_max_pct"] > limit()
    assert figures["step_max_code"] == 63
    assert figures["step_min_pct"] == pytest.approx(LSB_PCT)


def test_steps_just_inside_the_limit_pass():
    figures = trim.steps(windows({15: 0.96 * limit(), 31: -0.96 * limit()}), True, TOP)
    assert figures["step_max_pct"] == pytest.approx(0.96 * limit())
    assert figures["step_max_pct"] <= limit()


# the largest and the smallest of unequal steps, in both orders

@pytest.mark.parametrize("first, second, code", [(0.20, -0.22, 100), (-0.22, 0.20, 10), (0.22, -0.20, 10),
                                                 (-0.20, 0.22, 100)])
def test_unequal_steps_in_both_orders(first, second, code):
    figures = trim.steps(windows({10: first, 100: second}), True, TOP)
    assert figures["step_max_pct"] == pytest.approx(0.22)
    assert figures["step_max_code"] == code
    assert figures["step_min_pct"] == pytest.approx(min(first, second))


def test_listed_codes_take_only_adjacent_pairs():
    # the gap from code 1 to 15 spans 14 lsb and is no step
    found = windows({47: -0.05}, codes=trim.listed_codes(TOP))
    figures = trim.steps(found, False, TOP)
    assert figures["step_max_pct"] == pytest.approx(LSB_PCT)
    assert figures["step_min_pct"] == pytest.approx(-0.05)
    assert sorted(figures["steps"]) == [0, 15, 31, 47, 63, 79, 95, 111, 126]


# missing or garbled windows

@pytest.mark.parametrize("full_sweep, codes", [(True, [code for code in range(TOP + 1) if code != 64]),
                                               (False, [code for code in trim.listed_codes(TOP) if code != 63]),
                                               (True, trim.listed_codes(TOP))])
def test_missing_window_fails(full_sweep, codes):
    with pytest.raises(TrimError, match="no window for code"):
        trim.steps(windows(codes=codes), full_sweep, TOP)


def test_window_outside_the_sweep_fails():
    with pytest.raises(TrimError, match="does not measure"):
        trim.steps(windows(codes=trim.listed_codes(TOP) + [40]), False, TOP)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), None])
def test_dead_window_fails(value):
    found = windows()
    found[64] = value
    with pytest.raises(TrimError, match="not a positive frequency"):
        trim.steps(found, True, TOP)


@pytest.mark.parametrize("top", [0, 5, 100])
def test_top_code_of_no_binary_trim_fails(top):
    with pytest.raises(TrimError):
        trim.steps({}, False, top)


# the post script of the trim bench

def run(*args):
    return subprocess.run([sys.executable, "-m", "censize.ring.trim", *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True)


def test_post_script_against_a_hand_value():
    done = run("steps", CASES / "backward.txt")
    assert done.returncode == 0, done.stderr
    # 0.999 GHz at code 63, 0.992 GHz at code 64: 100 * 0.007 / 0.999 = 0.7007%
    assert "step_max_pct = 0.7007" in done.stdout
    assert "step_max_code = 63" in done.stdout
    assert "step_min_pct = -0.7007" in done.stdout


@pytest.mark.parametrize("name", ["garbled.txt", "no_top.txt", "full_sweep_short.txt", "absent.txt"])
def test_post_script_fails_on_a_bad_log(name):
    done = run("steps", CASES / name)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


# the trim_band bench's steps at the biases for 0.90 and 1.10 GHz

BAND = trim.band_codes(TOP)


def band_windows(low=None, high=None):
    return {"low": windows(low, BAND), "high": windows(high, BAND)}


def band_log(path, sweeps, top=TOP):
    lines = [f"trim_top = {top}"]
    for bias, found in sweeps.items():
        lines += [f"f_{bias}_code{code}_ghz = {value:.9e}" for code, value in found.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_band_codes():
    assert BAND == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96, 111, 112, 126, 127]


def test_band_carry_just_past_the_limit_fails():
    figures = trim.band_steps(band_windows(low={7: 1.04 * limit()}), TOP)
    assert figures["step_max_pct"] == pytest.approx(1.04 * limit())
    assert figures["step_max_pct"] > limit()
    assert (figures["step_max_code"], figures["step_max_target_ghz"]) == (7, 0.9)


def test_band_steps_just_inside_the_limit_pass():
    figures = trim.band_steps(band_windows(low={3: 0.96 * limit()}, high={1: -0.96 * limit()}), TOP)
    assert figures["step_max_pct"] == pytest.approx(0.96 * limit())
    assert figures["step_min_pct"] == pytest.approx(-0.96 * limit())


@pytest.mark.parametrize("low, high, code, target", [(0.22, 0.20, 7, 0.9), (0.20, 0.22, 3, 1.1)])
def test_band_worst_of_unequal_biases_in_both_orders(low, high, code, target):
    figures = trim.band_steps(band_windows(low={7: low}, high={3: high}), TOP)
    assert figures["step_max_pct"] == pytest.approx(0.22)
    assert (figures["step_max_code"], figures["step_max_target_ghz"]) == (code, target)


@pytest.mark.parametrize("low, high", [(-0.05, 0.01), (0.01, -0.05)])
def test_band_smallest_step_of_either_bias(low, high):
    figures = trim.band_steps(band_windows(low={63: low}, high={15: high}), TOP)
    assert figures["step_min_pct"] == pytest.approx(-0.05)


def test_band_without_a_bias_fails():
    with pytest.raises(TrimError, match="no windows at the high bias"):
        trim.band_steps({"low": windows(codes=BAND)}, TOP)


@pytest.mark.parametrize("codes, match", [([code for code in BAND if code != 8], "no window for code 8"),
                                          (BAND + [5], "which the sweep does not measure")])
def test_band_window_missing_or_outside_fails(codes, match):
    sweeps = band_windows()
    sweeps["high"] = windows(codes=codes)
    with pytest.raises(TrimError, match=f"at the high bias: .*{match}"):
        trim.band_steps(sweeps, TOP)


def test_band_post_script_against_a_hand_value(tmp_path):
    sweeps = band_windows()
    sweeps["low"][7], sweeps["low"][8] = 0.819, 0.821
    done = run("band", band_log(tmp_path / "run.log", sweeps))
    assert done.returncode == 0, done.stderr
    # 100 * 0.002 / 0.819 = 0.2442%, and the low bias's step 8 to 15 is no step
    assert "step_max_pct = 0.2442" in done.stdout
    assert "step_max_code = 7" in done.stdout
    assert "step_max_target_ghz = 0.9" in done.stdout


@pytest.mark.parametrize("case", ["garbled", "no_top", "no_low", "absent"])
def test_band_post_script_fails_on_a_bad_log(tmp_path, case):
    path = band_log(tmp_path / "run.log", band_windows())
    text = path.read_text()
    if case == "garbled":
        path.write_text(text.replace("f_high_code64_ghz = ", "f_high_code64_ghz = 1.0.0e+00"))
    elif case == "no_top":
        path.write_text(text.replace("trim_top = 127\n", ""))
    elif case == "no_low":
        path.write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("f_low")))
    else:
        path = tmp_path / "absent.log"
    done = run("band", path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1

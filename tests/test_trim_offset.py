import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from censize.ring import trim
from censize.ring.trim import TrimError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "trim_mc"

F_REF = 1.0
LOW, HIGH = 0.097, 0.093


def samples(sigma, count=4000, scale=1.0, seed=7):
    """Synthetic Monte Carlo set: f_mid spread by sigma about f_ref, half ranges ratioed to f_mid."""
    mid = F_REF * (1 + sigma * np.random.default_rng(seed).standard_normal(count)) * scale
    return [(m * (1 - LOW), m, m * (1 + HIGH)) for m in mid]


def figures(sets):
    return np.array([trim.offset_over_halfrange(low, mid, high, F_REF) for low, mid, high in sets])


# the figure against hand values

def test_hand_value():
    # smaller half above mid: 0.09, offset 0.01
    assert trim.offset_over_halfrange(0.90, 1.01, 1.10, 1.00) == pytest.approx(0.01 / 0.09, rel=1e-12)


def test_smaller_half_in_either_order():
    assert trim.offset_over_halfrange(0.95, 1.01, 1.20, 1.00) == pytest.approx(0.01 / 0.06, rel=1e-12)
    assert trim.offset_over_halfrange(0.80, 1.01, 1.07, 1.00) == pytest.approx(0.01 / 0.06, rel=1e-12)


def test_sign_follows_the_offset():
    assert trim.offset_over_halfrange(0.90, 0.98, 1.08, 1.00) < 0
    assert trim.offset_over_halfrange(0.92, 1.02, 1.12, 1.00) > 0


# sample sets

@pytest.mark.parametrize("sigma", [0.01, 0.02])
def test_sigma_of_a_known_spread(sigma):
    found = figures(samples(sigma)).std()
    assert found / (sigma / HIGH) == pytest.approx(1, abs=0.05)


@pytest.mark.parametrize("scale, sense", [(0.9, -1), (1.1, 1)])
def test_scaled_samples_move_the_figure(scale, sense):
    # a figure that cancelled the mismatch, such as f_mid over the half range, would not move here
    base = figures(samples(0.015)).mean()
    moved = figures(samples(0.015, scale=scale)).mean()
    assert sense * (moved - base) > 0.5 * abs(scale - 1) / HIGH


# inputs that must fail

@pytest.mark.parametrize("values", [(0.0, 1.0, 1.1, 1.0), (0.9, -1.0, 1.1, 1.0), (0.9, 1.0, float("nan"), 1.0),
                                    (0.9, 1.0, 1.1, 0.0), (0.9, 1.0, 1.1, None)])
def test_missing_or_dead_frequency_fails(values):
    with pytest.raises(TrimError):
        trim.offset_over_halfrange(*values)


@pytest.mark.parametrize("values", [(1.0, 1.0, 1.1, 1.0), (0.9, 1.1, 1.1, 1.0), (1.05, 1.0, 1.1, 1.0)])
def test_a_trim_that_does_not_rise_fails(values):
    with pytest.raises(TrimError):
        trim.offset_over_halfrange(*values)


def run(log):
    return subprocess.run([sys.executable, "-m", "censize.ring.trim", "offset", str(log)], cwd=ROOT, capture_output=True, text=True)


def test_post_script_reads_a_log():
    done = run(CASES / "good.txt")
    assert done.returncode == 0, done.stderr
    assert "offset_over_halfrange = 0.11111" in done.stdout


@pytest.mark.parametrize("name", ["no_ref.txt", "garbled.txt", "dead.txt", "absent.txt"])
def test_post_script_fails_on_a_bad_log(name):
    done = run(CASES / name)
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1

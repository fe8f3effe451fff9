import math
from dataclasses import dataclass
from numbers import Integral, Real

COARSE_BITS = (1, 32)


class VernierError(ValueError):
    pass


@dataclass(frozen=True)
class Vernier:
    """Figures of a Vernier TDC in s, with the fine counter in bits."""
    t_slow: float
    t_fast: float
    t_lsb: float
    conversion_time: float
    fine_bits: int
    range: float
    tot_resolution: float


def _frequency(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise VernierError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise VernierError(f"{name} = {value!r} is not a finite frequency")
    if value <= 0:
        raise VernierError(f"{name} = {value:g} Hz must be positive")


def figures(f_slow, f_fast, coarse_bits):
    """Resolution, conversion time, fine counter, range and ToT resolution of a pair at f_slow and f_fast in Hz,
    with a coarse counter of coarse_bits on the slow oscillator."""
    _frequency("f_slow", f_slow)
    _frequency("f_fast", f_fast)
    if f_fast <= f_slow:
        raise VernierError(f"f_fast = {f_fast:g} Hz must be above f_slow = {f_slow:g} Hz")
    low, high = COARSE_BITS
    if isinstance(coarse_bits, bool) or not isinstance(coarse_bits, Integral) or not low <= coarse_bits <= high:
        raise VernierError(f"coarse_bits = {coarse_bits!r} must be a whole number from {low} to {high}")

    t_slow = 1 / f_slow
    t_fast = 1 / f_fast
    t_lsb = t_slow - t_fast
    if not t_lsb > 0:
        raise VernierError(f"f_fast = {f_fast!r} Hz is too close to f_slow = {f_slow!r} Hz to give a period difference")
    conversion_time = t_slow * t_slow / t_lsb
    span = 2 ** int(coarse_bits) * t_slow
    if not (math.isfinite(conversion_time) and math.isfinite(span)):
        raise VernierError(f"f_slow = {f_slow:g} Hz gives a conversion time or range beyond floating point")

    # T_slow / T_LSB is taken as f_fast / (f_fast - f_slow). Up to f_fast = 2 f_slow that difference is exact,
    # so a ratio of exactly 2^n gives n bits, where the periods can round it up to n + 1
    steps = f_fast / (f_fast - f_slow)
    fine_bits = max(1, math.ceil(math.log2(steps)))

    return Vernier(t_slow=t_slow, t_fast=t_fast, t_lsb=t_lsb, conversion_time=conversion_time,
                   fine_bits=fine_bits, range=span, tot_resolution=t_slow)

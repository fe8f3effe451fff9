import numpy as np


class SpectrumError(ValueError):
    pass


def crossings(voltage, threshold):
    above = voltage > threshold
    return int(np.count_nonzero(above[1:] != above[:-1]))


def frequency(time, voltage, start, stop, threshold=None, padding=16):
    """Frequency in Hz of the strongest tone of voltage(time) between start and stop, by FFT."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise SpectrumError("time and voltage must be 1-d arrays of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise SpectrumError("the waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("time does not increase at every step")
    if not stop > start:
        raise SpectrumError(f"the window {start:g} to {stop:g} is empty")

    inside = (time >= start) & (time <= stop)
    count = int(np.count_nonzero(inside))
    if count < 16:
        raise SpectrumError(f"the window {start:g} to {stop:g} holds {count} samples, 16 or more are needed")
    if threshold is None:
        threshold = 0.5 * (voltage[inside].min() + voltage[inside].max())
    found = crossings(voltage[inside], threshold)
    if found < 3:
        raise SpectrumError(f"{found} crossings of {threshold:g} in the window, the waveform does not oscillate")

    # the simulator's time step varies, so resample onto an even grid first
    grid = np.linspace(start, stop, 2 * count)
    samples = np.interp(grid, time, voltage)
    samples = (samples - samples.mean()) * np.hanning(samples.size)

    size = 1 << int(np.ceil(np.log2(padding * samples.size)))
    spectrum = np.abs(np.fft.rfft(samples, size))
    step = 1.0 / (size * (grid[1] - grid[0]))

    # parabola through the log magnitude of the peak and its neighbours
    peak = int(np.argmax(spectrum[1:-1])) + 1
    left, middle, right = np.log(spectrum[peak - 1:peak + 2] + 1e-300)
    curvature = left - 2 * middle + right
    offset = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    return (peak + offset) * step

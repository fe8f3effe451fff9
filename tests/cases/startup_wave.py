import numpy as np

SLOPE = 10e-12


def write(path, rising, t_enable=5e-9, vdd=1.2):
    """A waveform file in the layout of ngspice's wrdata v(out) v(en) v(vdd), out crossing vdd/2 exactly at each rising edge."""
    rising = np.asarray(rising, dtype=float)
    falling = np.concatenate([[1.5 * rising[0] - 0.5 * rising[1]], (rising[:-1] + rising[1:]) / 2])

    corners = [(0.0, vdd)]
    for fall, rise in zip(falling, rising):
        corners += [(fall - SLOPE, vdd), (fall + SLOPE, 0.0), (rise - SLOPE, 0.0), (rise + SLOPE, vdd)]
    corners.append((rising[-1] + 0.5e-9, vdd))
    out_time, out = np.array(corners).T

    time = np.unique(np.concatenate([out_time, [t_enable, t_enable + 50e-12]]))
    columns = [np.interp(time, out_time, out), np.interp(time, [0, t_enable, t_enable + 50e-12], [0, 0, vdd]),
               np.full_like(time, vdd)]
    with open(path, "w") as file:
        for moment, *values in zip(time, *columns):
            file.write("".join(f" {moment:.10e}  {value:.10e} " for value in values) + "\n")
    return path

import bisect
import math
from pathlib import Path

import numpy as np

from . import kit, simulate
from .netlist import environment

CORNERS = ("mos_tt", "mos_ff", "mos_ss", "mos_sf", "mos_fs")
TEMP_RANGE = (-40.0, 125.0)
WIDTH_UM = 1.0
BOLTZMANN_OVER_Q = 8.617333262e-5

# sweep grids of the two device families: lengths in um, gate and drain voltages in V
GRIDS = {
    "lv": {"lengths": (0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0),
           "vgs": (1.4, 0.01), "vds": (0.025, 1.4, 0.025)},
    "hv": {"lengths": (0.45, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0),
           "vgs": (3.3, 0.025), "vds": (0.05, 3.3, 0.05)},
}
MEASURED = ("id", "gm", "gds", "cgg", "cdd", "cjd", "vdsat", "vth")
DERIVED = ("gm_id", "ft", "gain", "id_w")


class LutError(ValueError):
    pass


def family(device):
    return device.split("_")[1]


def polarity(device):
    return 1 if device.endswith("nmos") else -1


def temp_tag(temp):
    text = f"{abs(temp):g}".replace(".", "p")
    return f"m{text}" if temp < 0 else text


def check(device, corner, temp, kit_name=kit.KIT):
    kit.check_device(device, kit_name)
    if corner not in CORNERS:
        raise LutError(f"corner {corner!r} is not a corner of {kit_name} ({', '.join(CORNERS)})")
    if not (isinstance(temp, (int, float)) and math.isfinite(temp) and TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]):
        raise LutError(f"temperature {temp} C is outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")


def path(device, corner, temp, folder="build/lut"):
    return Path(folder) / f"{device}_{corner}_{temp_tag(temp)}.npz"


def command(device, corner, temp):
    return f"censize lut --device {device} --corner {corner} --temp {temp:g}"


def axis(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def deck(name, **fields):
    device = fields["device"]
    fields.setdefault("family", family(device))
    fields.setdefault("polarity", polarity(device))
    fields.setdefault("w_um", WIDTH_UM)
    return environment().get_template(f"lut_{name}.sp.j2").render(**fields)


def read_sweep(text, vgs, vds, source="sweep"):
    """The wrdata columns of one sweep as {name: array[vds, vgs]}; anything short, extra or not a number fails."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise LutError(f"{source}: line {number} does not parse: {line.strip()[:60]}") from None
        if len(row) != 2 * len(MEASURED) or not all(math.isfinite(value) for value in row):
            raise LutError(f"{source}: line {number} has not {2 * len(MEASURED)} finite numbers")
        rows.append(row)
    if len(rows) != len(vgs) * len(vds):
        raise LutError(f"{source}: {len(rows)} rows, {len(vgs) * len(vds)} expected")
    data = np.array(rows)
    sweep = np.tile(vgs, len(vds))
    if not np.allclose(np.abs(data[:, 0]), sweep, atol=1e-6):
        raise LutError(f"{source}: the gate voltage column is not the sweep")
    return {name: data[:, 2 * index + 1].reshape(len(vds), len(vgs)) for index, name in enumerate(MEASURED)}


def build(device, corner, temp=27.0, folder="build/lut", kit_name=kit.KIT, lengths=None, progress=print):
    """Sweep one device at one corner and temperature, length by length, and write its table."""
    check(device, corner, temp, kit_name)
    grid = GRIDS[family(device)]
    lengths = tuple(lengths or grid["lengths"])
    sign = polarity(device)
    vgs = axis(0.0, *grid["vgs"])
    vds = axis(*grid["vds"])
    target = path(device, corner, temp, folder)
    run_folder = Path(folder) / "run" / target.stem
    columns = {name: [] for name in MEASURED}
    for index, l_um in enumerate(lengths, 1):
        name = f"l{l_um:g}".replace(".", "p")
        data = run_folder / f"{name}.txt"
        data.unlink(missing_ok=True)
        text = deck("sweep", device=device, corner=corner, temp=f"{temp:g}", l_um=f"{l_um:g}",
                    vgs_stop=f"{sign * grid['vgs'][0]:g}", vgs_step=f"{sign * grid['vgs'][1]:g}",
                    vds_start=f"{sign * grid['vds'][0]:g}", vds_stop=f"{sign * grid['vds'][1]:g}",
                    vds_step=f"{sign * grid['vds'][2]:g}", data=data.name)
        simulate.run(text, run_folder, name, kit_name)
        if not data.exists():
            raise LutError(f"{data}: ngspice wrote no sweep")
        for key, values in read_sweep(data.read_text(), vgs, vds, str(data)).items():
            columns[key].append(values)
        progress(f"{device} {corner} {temp:g} C: L = {l_um:g} um done ({index} of {len(lengths)})")
    arrays = {name: np.array(values) for name, values in columns.items()}
    target.parent.mkdir(parents=True, exist_ok=True)
    np.savez(target, device=device, corner=corner, temp=temp, kit=kit_name, w_um=WIDTH_UM,
             l_um=np.array(lengths), vds=vds, vgs=vgs, **arrays, **derive(arrays))
    return target


def derive(arrays):
    with np.errstate(divide="ignore", invalid="ignore"):
        return {"gm_id": arrays["gm"] / arrays["id"],
                "ft": arrays["gm"] / (2 * math.pi * arrays["cgg"]),
                "gain": arrays["gm"] / arrays["gds"],
                "id_w": arrays["id"] / WIDTH_UM}


class Table:
    """One device's table: every quantity against L (um), VDS and VGS (V, magnitudes for PMOS)."""

    def __init__(self, source):
        source = Path(source)
        try:
            with np.load(source) as stored:
                self.data = {key: stored[key] for key in stored.files}
        except (OSError, ValueError, EOFError) as error:
            raise LutError(f"{source}: not a table ({error})") from None
        missing = [key for key in ("l_um", "vds", "vgs", *MEASURED, *DERIVED) if key not in self.data]
        if missing:
            raise LutError(f"{source}: no {', '.join(missing)}")
        self.path = source
        self.device = str(self.data["device"])
        self.corner = str(self.data["corner"])
        self.temp = float(self.data["temp"])
        self.l_um, self.vds, self.vgs = self.data["l_um"], self.data["vds"], self.data["vgs"]
        self._axes = [axis.tolist() for axis in (self.l_um, self.vds, self.vgs)]

    @classmethod
    def open(cls, device, corner, temp=27.0, folder="build/lut"):
        source = path(device, corner, temp, folder)
        if not source.exists():
            raise LutError(f"{source} is missing, make it with `{command(device, corner, temp)}`")
        return cls(source)

    def _inside(self, l_um, vds):
        if not np.all((self.l_um[0] <= l_um) & (l_um <= self.l_um[-1])):
            raise LutError(f"L = {l_um} um is outside the table ({self.l_um[0]:g} to {self.l_um[-1]:g} um)")
        if not np.all((self.vds[0] <= vds) & (vds <= self.vds[-1])):
            raise LutError(f"VDS = {vds} V is outside the table ({self.vds[0]:g} to {self.vds[-1]:g} V)")

    def at(self, name, l_um, vds, vgs):
        """One quantity at a bias, linear between the table's points in each of L, VDS and VGS."""
        self._inside(l_um, vds)
        if not np.all((self.vgs[0] <= np.asarray(vgs)) & (np.asarray(vgs) <= self.vgs[-1])):
            raise LutError(f"VGS = {vgs} V is outside the table ({self.vgs[0]:g} to {self.vgs[-1]:g} V)")
        values = self.data[name]
        if np.ndim(l_um) == np.ndim(vds) == np.ndim(vgs) == 0:
            return np.array([self._point(values, float(l_um), float(vds), float(vgs))])
        points = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float)) for value in (l_um, vds, vgs)))
        corners, weights = [], []
        for axis, point in zip((self.l_um, self.vds, self.vgs), points):
            low = np.clip(np.searchsorted(axis, point, side="right") - 1, 0, len(axis) - 2)
            corners.append(low)
            weights.append((point - axis[low]) / (axis[low + 1] - axis[low]))
        result = 0.0
        for step in np.ndindex(2, 2, 2):
            weight = 1.0
            for axis, offset in enumerate(step):
                weight = weight * (weights[axis] if offset else 1 - weights[axis])
            result = result + weight * values[corners[0] + step[0], corners[1] + step[1], corners[2] + step[2]]
        return result

    def _point(self, values, *point):
        found = []
        for axis, value in zip(self._axes, point):
            low = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
            found.append((low, (value - axis[low]) / (axis[low + 1] - axis[low])))
        (i, a), (j, b), (k, c) = found
        cube = values[i:i + 2, j:j + 2, k:k + 2].tolist()
        return ((1 - a) * ((1 - b) * ((1 - c) * cube[0][0][0] + c * cube[0][0][1])
                           + b * ((1 - c) * cube[0][1][0] + c * cube[0][1][1]))
                + a * ((1 - b) * ((1 - c) * cube[1][0][0] + c * cube[1][0][1])
                       + b * ((1 - c) * cube[1][1][0] + c * cube[1][1][1])))

    def curve(self, name, l_um, vds):
        return self.at(name, l_um, vds, self.vgs)

    def by_gm_id(self, gm_id, l_um, vds):
        """VGS, ID/W (A/um), fT (Hz) and gm/gds at a gm/ID (1/V), on the falling branch above the last peak
        of gm/ID, because the weak-inversion plateau has small steps of the model."""
        curve = self.curve("gm_id", l_um, vds)
        rising = np.flatnonzero(np.diff(curve) >= 0)
        top = int(rising[-1]) + 1 if len(rising) else 0
        branch = curve[top:]
        if len(branch) < 2:
            raise LutError(f"gm/ID of {self.device} does not fall with VGS at L = {l_um} um, VDS = {vds} V")
        if not branch[-1] <= gm_id <= branch[0]:
            raise LutError(f"gm/ID = {gm_id} /V is outside {branch[-1]:.2f} to {branch[0]:.2f} /V "
                           f"at L = {l_um} um, VDS = {vds} V")
        vgs = float(np.interp(gm_id, branch[::-1], self.vgs[top:][::-1]))
        found = {"vgs": vgs}
        for name in ("id_w", "ft", "gain"):
            found[name] = float(self.at(name, l_um, vds, vgs)[0])
        return found


# cross-checks of a table against second runs of the same device

def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def weak_inversion(table, l_um, vds, current_w):
    """gm/ID of the table at the VGS where ID/W = current_w, and n from the ID sweep's slope over the decade
    around it, so that 1/(n U_T) can be compared with the table's gm/ID."""
    current = table.curve("id_w", l_um, vds)
    lowest = int(np.argmin(current))
    if current[lowest] <= 0 or not np.all(np.diff(current[lowest:]) > 0):
        raise LutError(f"ID of {table.device} does not rise steadily with VGS at L = {l_um} um")
    vgs, log_id = table.vgs[lowest:], np.log10(current[lowest:])
    if not log_id[0] < math.log10(current_w) - 0.5 < math.log10(current_w) + 0.5 < log_id[-1]:
        raise LutError(f"ID/W = {current_w} A/um is not a decade inside the sweep at L = {l_um} um")
    low, point, high = (float(np.interp(math.log10(current_w) + shift, log_id, vgs)) for shift in (-0.5, 0, 0.5))
    swing = high - low
    n = swing / (thermal_voltage(table.temp) * math.log(10))
    return {"vgs": point, "gm_id": float(table.at("gm_id", l_um, vds, point)[0]), "n": n,
            "slope": 1 / (n * thermal_voltage(table.temp))}


def finite_gm(table, l_um, vds, vgs):
    """gm of the table and the central difference of its ID sweep at a VGS of the grid."""
    index = int(np.argmin(np.abs(table.vgs - vgs)))
    if abs(table.vgs[index] - vgs) > 1e-9 or not 0 < index < len(table.vgs) - 1:
        raise LutError(f"VGS = {vgs} V is not an inner point of the table's grid")
    current = table.curve("id", l_um, vds)
    step = table.vgs[index + 1] - table.vgs[index - 1]
    return {"gm": float(table.at("gm", l_um, vds, vgs)[0]),
            "difference": float((current[index + 1] - current[index - 1]) / step)}


def _ac_figure(table, name, l_um, vds, vgs, folder, kit_name):
    sign = polarity(table.device)
    text = deck(name, device=table.device, corner=table.corner, temp=f"{table.temp:g}", l_um=f"{l_um:g}",
                vds=f"{sign * vds:g}", vgs=f"{sign * vgs:g}")
    found = simulate.values(simulate.run(text, folder, name, kit_name))
    if name not in found:
        raise LutError(f"{folder}: the {name} run printed no {name}")
    return found[name]


def ac_ft(table, l_um, vds, vgs, folder, kit_name=kit.KIT):
    """fT where the AC current gain of the device at the bias falls through 1."""
    return _ac_figure(table, "ft", l_um, vds, vgs, folder, kit_name)


def ac_cdd(table, l_um, vds, vgs, folder, kit_name=kit.KIT):
    """Drain capacitance from the AC drain current at 1 MHz, with gate, source and bulk held."""
    return _ac_figure(table, "cdd", l_um, vds, vgs, folder, kit_name)


def extrapolated_vth(table, l_um, vds):
    """The table's threshold and the linear extrapolation of ID to zero from the point of largest gm, at a small
    VDS: V_T = VGS - ID / gm - VDS / 2 there."""
    gm = table.curve("gm", l_um, vds)
    peak = int(np.argmax(gm))
    if not 0 < peak < len(gm) - 1:
        raise LutError(f"gm of {table.device} has no peak inside the sweep at L = {l_um} um, VDS = {vds} V")
    vgs = float(table.vgs[peak])
    current = float(table.at("id", l_um, vds, vgs)[0])
    return {"vgs": vgs, "vth": float(table.at("vth", l_um, vds, vgs)[0]),
            "extrapolated": vgs - current / float(gm[peak]) - vds / 2}


def square_law_vdsat(table, l_um, vds, vgs):
    """The table's saturation voltage and 2 ID / gm at one bias, which agree in strong inversion."""
    return {"vdsat": float(table.at("vdsat", l_um, vds, vgs)[0]),
            "square_law": float(2 / table.at("gm_id", l_um, vds, vgs)[0])}


def ac_gain(table, l_um, vds, vgs, folder, kit_name=kit.KIT):
    """Gain at 10 Hz of a common-source stage on an ideal current load equal to the table's ID at the bias,
    with the drain voltage that the load settles to."""
    sign = polarity(table.device)
    current = float(table.at("id", l_um, vds, vgs)[0])
    ends = ("0", "d") if sign > 0 else ("d", "0")
    text = deck("gain", device=table.device, corner=table.corner, temp=f"{table.temp:g}", l_um=f"{l_um:g}",
                vgs=f"{sign * vgs:g}", id=f"{current:.9e}", load_from=ends[0], load_to=ends[1])
    found = simulate.values(simulate.run(text, folder, "gain", kit_name))
    if "gain" not in found or "vds" not in found:
        raise LutError(f"{folder}: the common-source run printed no gain")
    return {"gain": found["gain"], "vds": found["vds"]}

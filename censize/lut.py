import bisect
import math
import numbers
import shutil
import zipfile
from datetime import datetime, timezone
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
UNITS = {"l_um": "um", "vds": "V", "vgs": "V", "w_um": "um", "temp": "C", "id": "A", "gm": "S", "gds": "S",
         "cgg": "F", "cdd": "F", "cjd": "F", "vdsat": "V", "vth": "V", "gm_id": "1/V", "ft": "Hz", "gain": "V/V",
         "id_w": "A/um"}
METADATA = ("units", "command", "made")

# Below 10 pA/um the model's gm turns negative or strays from the slope of its own ID sweep at some corners, so
# the quantities built on gm and gds are refused there. ID, the capacitances, Vdsat and Vth are answered at any
# current, because the ring's model reads the off current and the gate charge at VGS = 0.
CURRENT_FLOOR = 1e-11
SMALL_SIGNAL = ("gm", "gds", "gm_id", "ft", "gain")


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


def command(device, corner, temp, folder="build/lut", kit_name=kit.KIT):
    text = f"censize lut --device {device} --corner {corner} --temp {temp:g}"
    if kit_name != kit.KIT:
        text += f" --kit {kit_name}"
    if Path(folder) != Path("build/lut"):
        text += f" --out {folder}"
    return text


def now():
    return datetime.now(timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")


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


def build(device, corner, temp=27.0, folder="build/lut", kit_name=kit.KIT, lengths=None, progress=print, keep=False,
          command_line=None):
    """Sweep one device at one corner and temperature, length by length, and write its table. The run folder is
    removed once the table is written, unless keep; a failed run keeps it for its logs."""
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
             l_um=np.array(lengths), vds=vds, vgs=vgs, **arrays, **derive(arrays), units=np.array(list(UNITS.items())),
             command=command_line or command(device, corner, temp, folder, kit_name), made=now())
    if not keep:
        shutil.rmtree(run_folder)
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
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise LutError(f"{source}: not a table ({error})") from None
        missing = [key for key in ("l_um", "vds", "vgs", *MEASURED, *DERIVED) if key not in self.data]
        if missing:
            raise LutError(f"{source}: no {', '.join(missing)}")
        self.path = source
        self.device = str(self.data["device"])
        self.corner = str(self.data["corner"])
        self.temp = float(self.data["temp"])
        self.kit = str(self.data["kit"]) if "kit" in self.data else None
        self.units, self.command, self.made = self._metadata()
        self.l_um, self.vds, self.vgs = self.data["l_um"], self.data["vds"], self.data["vgs"]
        self._axes = [axis.tolist() for axis in (self.l_um, self.vds, self.vgs)]
        self.masked = np.abs(self.data["id_w"]) < CURRENT_FLOOR

    def _metadata(self):
        """Units, command and date, or three Nones for a table written before they were stored."""
        present = [key for key in METADATA if key in self.data]
        if not present:
            return None, None, None
        if len(present) < len(METADATA):
            raise LutError(f"{self.path}: {', '.join(present)} without "
                           + ", ".join(key for key in METADATA if key not in present))
        units = self.data["units"]
        if units.dtype.kind != "U" or units.ndim != 2 or units.shape[1] != 2:
            raise LutError(f"{self.path}: the units are not pairs of names")
        units = dict(units.tolist())
        for key, unit in UNITS.items():
            if units.get(key) != unit:
                raise LutError(f"{self.path}: {key} is stored in {units.get(key) or 'no unit'}, censize reads {unit}")
        texts = []
        for key in ("command", "made"):
            value = self.data[key]
            if value.dtype.kind != "U" or value.ndim != 0 or not str(value).strip():
                raise LutError(f"{self.path}: the {key} is not a line of text")
            texts.append(str(value))
        try:
            datetime.fromisoformat(texts[1])
        except ValueError:
            raise LutError(f"{self.path}: the date {texts[1]!r} is not ISO 8601") from None
        return units, *texts

    @classmethod
    def open(cls, device, corner, temp=27.0, folder="build/lut"):
        source = path(device, corner, temp, folder)
        if not source.exists():
            raise LutError(f"{source} is missing, make it with `{command(device, corner, temp, folder)}`")
        return cls(source)

    def _inside(self, l_um, vds):
        if not np.all((self.l_um[0] <= l_um) & (l_um <= self.l_um[-1])):
            raise LutError(f"L = {l_um} um is outside the table ({self.l_um[0]:g} to {self.l_um[-1]:g} um)")
        if not np.all((self.vds[0] <= vds) & (vds <= self.vds[-1])):
            raise LutError(f"VDS = {vds} V is outside the table ({self.vds[0]:g} to {self.vds[-1]:g} V)")

    def at(self, name, l_um, vds, vgs):
        """One quantity at a bias, linear between the table's points in each of L, VDS and VGS: a float for a
        single point, an array for arrays."""
        self._inside(l_um, vds)
        if not np.all((self.vgs[0] <= np.asarray(vgs)) & (np.asarray(vgs) <= self.vgs[-1])):
            raise LutError(f"VGS = {vgs} V is outside the table ({self.vgs[0]:g} to {self.vgs[-1]:g} V)")
        if np.ndim(l_um) == np.ndim(vds) == np.ndim(vgs) == 0:
            point = (float(l_um), float(vds), float(vgs))
            found = self._locate(point)
            if name in SMALL_SIGNAL:
                self._refuse(name, point, self._used(found))
            return self._point(self.data[name], found)
        result, corners = self._grid(name, l_um, vds, vgs)
        if corners is not None:
            bad = np.flatnonzero(corners.any(axis=0))
            if len(bad):
                index = int(bad[0])
                point = tuple(float(value[index]) for value in np.broadcast_arrays(
                    *(np.atleast_1d(np.asarray(value, dtype=float)) for value in (l_um, vds, vgs))))
                self._refuse(name, point, self._used(self._locate(point)))
        return result

    def _grid(self, name, l_um, vds, vgs):
        """Interpolated values at arrays of points, and for a small-signal quantity which of the eight table points
        around each one that carries weight lies below the floor."""
        values = self.data[name]
        points = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float)) for value in (l_um, vds, vgs)))
        corners, weights = [], []
        for axis, point in zip((self.l_um, self.vds, self.vgs), points):
            low = np.clip(np.searchsorted(axis, point, side="right") - 1, 0, len(axis) - 2)
            corners.append(low)
            weights.append((point - axis[low]) / (axis[low + 1] - axis[low]))
        result = 0.0
        below = [] if name in SMALL_SIGNAL else None
        for step in np.ndindex(2, 2, 2):
            weight = 1.0
            for axis, offset in enumerate(step):
                weight = weight * (weights[axis] if offset else 1 - weights[axis])
            index = (corners[0] + step[0], corners[1] + step[1], corners[2] + step[2])
            result = result + weight * values[index]
            if below is not None:
                below.append((weight != 0) & self.masked[index])
        return result, None if below is None else np.array(below)

    def _locate(self, point):
        found = []
        for axis, value in zip(self._axes, point):
            low = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
            found.append((low, (value - axis[low]) / (axis[low + 1] - axis[low])))
        return found

    @staticmethod
    def _used(found):
        """Indices of the table points that carry weight at a located point, by axis."""
        return tuple([low] if weight == 0 else [low + 1] if weight == 1 else [low, low + 1] for low, weight in found)

    def _refuse(self, name, point, used):
        cube = np.ix_(*used)
        if self.masked[cube].any():
            current = float(np.abs(self.data["id_w"][cube]).min())
            l_um, vds, vgs = point
            raise LutError(f"{name} of {self.device} at L = {l_um:g} um, VDS = {vds:g} V, VGS = {vgs:g} V: "
                           f"ID/W of the table falls to {current:.3g} A/um there, below the current floor of "
                           f"{CURRENT_FLOOR:g} A/um")

    @staticmethod
    def _point(values, found):
        (i, a), (j, b), (k, c) = found
        cube = values[i:i + 2, j:j + 2, k:k + 2].tolist()
        return ((1 - a) * ((1 - b) * ((1 - c) * cube[0][0][0] + c * cube[0][0][1])
                           + b * ((1 - c) * cube[0][1][0] + c * cube[0][1][1]))
                + a * ((1 - b) * ((1 - c) * cube[1][0][0] + c * cube[1][0][1])
                       + b * ((1 - c) * cube[1][1][0] + c * cube[1][1][1])))

    def curve(self, name, l_um, vds):
        """A quantity over the table's VGS sweep, NaN where a small-signal quantity lies below the floor."""
        self._inside(l_um, vds)
        result, corners = self._grid(name, l_um, vds, self.vgs)
        if corners is not None:
            result = np.where(corners.any(axis=0), np.nan, result)
        return result

    def by_gm_id(self, gm_id, l_um, vds):
        """VGS, ID/W (A/um), fT (Hz) and gm/gds at a gm/ID (1/V), on the falling branch above the last peak
        of gm/ID, because the weak-inversion plateau has small steps of the model. Only the part of the sweep
        above the current floor is searched."""
        curve = self.curve("gm_id", l_um, vds)
        masked = np.flatnonzero(np.isnan(curve))
        start = int(masked[-1]) + 1 if len(masked) else 0
        rising = np.flatnonzero(np.diff(curve[start:]) >= 0)
        top = start + (int(rising[-1]) + 1 if len(rising) else 0)
        branch = curve[top:]
        if start > len(curve) - 2:
            raise LutError(f"ID/W of {self.device} stays below the current floor of {CURRENT_FLOOR:g} A/um at "
                           f"L = {l_um} um, VDS = {vds} V")
        if len(branch) < 2:
            raise LutError(f"gm/ID of {self.device} does not fall with VGS at L = {l_um} um, VDS = {vds} V")
        if gm_id > branch[0] and top == start > 0:
            raise LutError(f"gm/ID = {gm_id} /V is above {branch[0]:.2f} /V, the largest above the current floor of "
                           f"{CURRENT_FLOOR:g} A/um at L = {l_um} um, VDS = {vds} V (VGS = {self.vgs[top]:g} V)")
        if not branch[-1] <= gm_id <= branch[0]:
            raise LutError(f"gm/ID = {gm_id} /V is outside {branch[-1]:.2f} to {branch[0]:.2f} /V "
                           f"at L = {l_um} um, VDS = {vds} V")
        vgs = float(np.interp(gm_id, branch[::-1], self.vgs[top:][::-1]))
        found = {"vgs": vgs}
        for name in ("id_w", "ft", "gain"):
            found[name] = self.at(name, l_um, vds, vgs)
        return found


def made_by(source):
    """The command and date stored in a table file, or None where there is no file, no table or a table written
    before they were stored."""
    try:
        table = Table(source)
    except LutError:
        return None
    if table.command is None:
        return None
    return table.command, table.made


def query(table, gm_id, l_um, vds):
    """VGS (V), ID/W (A/um), fT (Hz) and gm/gds of a table's device at a gm/ID (1/V), L (um) and VDS (V)."""
    for label, value, unit in (("gm/ID", gm_id, "/V"), ("L", l_um, "um"), ("VDS", vds, "V")):
        if isinstance(value, bool) or not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
            raise LutError(f"{label} = {value} {unit} is not a positive number")
    return table.by_gm_id(float(gm_id), float(l_um), float(vds))


def query_lines(found):
    return [f"VGS     {found['vgs']:.3f} V",
            f"ID/W    {found['id_w'] * 1e6:.4g} uA/um",
            f"fT      {found['ft'] / 1e9:.4g} GHz",
            f"gm/gds  {found['gain']:.4g} V/V"]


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
    return {"vgs": point, "gm_id": table.at("gm_id", l_um, vds, point), "n": n,
            "slope": 1 / (n * thermal_voltage(table.temp))}


def finite_gm(table, l_um, vds, vgs):
    """gm of the table and the central difference of its ID sweep at a VGS of the grid."""
    index = int(np.argmin(np.abs(table.vgs - vgs)))
    if abs(table.vgs[index] - vgs) > 1e-9 or not 0 < index < len(table.vgs) - 1:
        raise LutError(f"VGS = {vgs} V is not an inner point of the table's grid")
    current = table.curve("id", l_um, vds)
    step = table.vgs[index + 1] - table.vgs[index - 1]
    return {"gm": table.at("gm", l_um, vds, vgs),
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
    peak = int(np.argmax(np.where(np.isnan(gm), -np.inf, gm)))
    if not 0 < peak < len(gm) - 1:
        raise LutError(f"gm of {table.device} has no peak inside the sweep at L = {l_um} um, VDS = {vds} V")
    vgs = float(table.vgs[peak])
    current = table.at("id", l_um, vds, vgs)
    return {"vgs": vgs, "vth": table.at("vth", l_um, vds, vgs),
            "extrapolated": vgs - current / float(gm[peak]) - vds / 2}


def square_law_vdsat(table, l_um, vds, vgs):
    """The table's saturation voltage and 2 ID / gm at one bias, which agree in strong inversion."""
    return {"vdsat": table.at("vdsat", l_um, vds, vgs),
            "square_law": 2 / table.at("gm_id", l_um, vds, vgs)}


def ac_gain(table, l_um, vds, vgs, folder, kit_name=kit.KIT):
    """Gain at 10 Hz of a common-source stage on an ideal current load equal to the table's ID at the bias,
    with the drain voltage that the load settles to."""
    sign = polarity(table.device)
    current = table.at("id", l_um, vds, vgs)
    ends = ("0", "d") if sign > 0 else ("d", "0")
    text = deck("gain", device=table.device, corner=table.corner, temp=f"{table.temp:g}", l_um=f"{l_um:g}",
                vgs=f"{sign * vgs:g}", id=f"{current:.9e}", load_from=ends[0], load_to=ends[1])
    found = simulate.values(simulate.run(text, folder, "gain", kit_name))
    if "gain" not in found or "vds" not in found:
        raise LutError(f"{folder}: the common-source run printed no gain")
    return {"gain": found["gain"], "vds": found["vds"]}


# the current floor: the model's gm against the slope of its own ID sweep

def gm_gaps(table):
    """ID/W, gm and the relative gap between gm and the central difference of the ID sweep at every inner VGS."""
    current = np.abs(table.data["id_w"][:, :, 1:-1])
    slope = (table.data["id"][:, :, 2:] - table.data["id"][:, :, :-2]) / (table.vgs[2:] - table.vgs[:-2])
    gm = table.data["gm"][:, :, 1:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        gap = np.abs(gm - slope) / np.abs(slope)
    return current, gm, gap


def floor_figures(tables, floor=CURRENT_FLOOR, stray=0.3):
    """Over a set of tables: the points of negative gm/ID, the largest ID/W at which gm is negative or strays from
    the slope by more than stray, and the largest gap at or above the floor, the last two with their tables."""
    negative, wrong, kept = 0, (0.0, None), (0.0, None)
    for table in tables:
        negative += int(np.count_nonzero(table.data["gm_id"] < 0))
        current, gm, gap = gm_gaps(table)
        bad = (gm < 0) | ~(gap <= stray)
        if bad.any() and current[bad].max() > wrong[0]:
            wrong = (float(current[bad].max()), table)
        above = current >= floor
        if above.any():
            largest = gap[above].max()
            if not largest <= kept[0]:
                kept = (float(largest), table)
    return {"negative": negative, "wrong_a_per_um": wrong[0], "wrong_in": wrong[1], "gap_above": kept[0],
            "gap_in": kept[1]}

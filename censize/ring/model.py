import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .. import lut
from ..design import load
from . import bank

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
HEADROOM_V = 0.05
LOAD_F = 5e-15
SAMPLES = 9
SENSITIVITY = 0.73

# Every falling edge of a phase node is driven by the slow rise of the node before it, and every rise starts
# while the node before it is still falling. The model takes each pair of edges to overlap by half: the NMOS of
# a falling node sees its gate half way between the trip point and V(y), and a gate-drain overlap capacitance
# carries 2.5 C V a period instead of the 2 C V that the gate and the drain side give on their own.
OVERLAP = 0.5

# source and drain lengths of the kit's subckt for one finger and between two fingers (um)
Z1_UM, Z2_UM = 0.34, 0.38

# sigma of delvto (V um) and of factuo (um) over sqrt(W L), and the width and length deltas (um) of each
# instance, from sg13g2_moslv_mismatch.lib
MISMATCH = {"sg13_lv_nmos": (0.0039, 0.005, 0.004, 0.002), "sg13_lv_pmos": (0.0022, 0.0033, 0.004, 0.002)}

# phase node: devices with a drain on it, devices with a gate on it; the bank and the wiring come on top
NODES = {
    "d0": (("mpa", "mpb", "mna"), ("mp1", "mn1", "mpx0", "mnx0")),
    "d1": (("mp1", "mn1"), ("mp2", "mn2", "mpx1", "mnx1")),
    "d2": (("mp2", "mn2"), ("mpa", "mna", "mpo", "mno")),
}
# phase node: pull-up and pull-down of the stage that drives it, and the node it drives
STAGES = {"d0": ("mpa", "mna", "d1"), "d1": ("mp1", "mn1", "d2"), "d2": ("mp2", "mn2", "d0")}
CORE = ("mpa", "mna", "mp1", "mn1", "mp2", "mn2")
# the dummy loads copy the buffer's first stage, with source and drain on the rail
DUMMIES = {"mpx0": "mpo", "mpx1": "mpo", "mnx0": "mno", "mnx1": "mno"}
ON_RAIL = {"mpx0", "mpx1", "mnx0", "mnx1"}
FROM_VDD = {"mpo", "mpx0", "mpx1"}


class ModelError(ValueError):
    pass


def drain_area_per_um(fingers):
    """Drain junction area per um of width, as the kit's subckt sets ad for a schematic device (um2/um)."""
    if fingers % 2:
        return (Z1_UM + (fingers - 1) / 2 * Z2_UM) / fingers
    return Z2_UM / 2


def charge_frequency(current, charge):
    """f = I_y / (3 C_n V_sw), with the charge of all three nodes over the swing, 3 C_n V_sw, given as one."""
    if current <= 0 or charge <= 0:
        raise ModelError(f"current {current:g} A and charge {charge:g} C must be positive")
    return current / charge


class Ring:
    """The oscillator of one design file at one corner, worked out from the gm/ID tables."""

    def __init__(self, design, corner, folder="build/lut", wiring_f=0.0):
        self.design = design if isinstance(design, dict) else load(design)
        self.corner = corner
        self.wiring_f = wiring_f
        self.devices = dict(self.design["device"])
        for dummy, original in DUMMIES.items():
            self.devices[dummy] = self.devices[original]
        self.tables = {model: lut.Table.open(model, f"mos_{corner.process}", corner.temp, folder)
                       for model in DEVICES}
        self.gate = bank.gate(corner.process)

    # devices

    def quantity(self, name, key, vgs, vds, length=None):
        device = self.devices[name]
        table = self.tables[device["model"]]
        vgs = np.clip(vgs, table.vgs[0], table.vgs[-1])
        vds = np.clip(vds, table.vds[0], table.vds[-1])
        return table.at(key, length or device["l_um"], vds, vgs)

    def value(self, name, key, vgs, vds, length=None):
        return float(self.quantity(name, key, vgs, vds, length))

    def current(self, name, vgs, vds, length=None, width=None):
        """Drain current; below the table's smallest VDS it falls linearly to zero."""
        width = self.devices[name]["w_um"] if width is None else width
        smallest = self.tables[self.devices[name]["model"]].vds[0]
        scale = min(max(vds, 0.0) / smallest, 1.0)
        return width * scale * self.value(name, "id_w", vgs, vds, length)

    def gate_charge(self, name, low, high, vds):
        """Charge into a gate whose VGS moves from low to high."""
        points = np.linspace(low, high, SAMPLES)
        values = self.quantity(name, "cgg", points, np.full(SAMPLES, vds))
        return self.devices[name]["w_um"] * float(np.trapezoid(values, points))

    def drain_charge(self, name, low, high, vgs):
        """Charge into a drain whose VDS moves from low to high, the junction scaled to the device's fingers."""
        device = self.devices[name]
        points = np.linspace(low, high, SAMPLES)
        total = self.quantity(name, "cdd", np.full(SAMPLES, vgs), points)
        junction = self.quantity(name, "cjd", np.full(SAMPLES, vgs), points)
        scale = drain_area_per_um(device["ng"]) / drain_area_per_um(1)
        return device["w_um"] * float(np.trapezoid(total - junction + scale * junction, points))

    def overlap(self, name, vgs, vds):
        """Gate-drain capacitance of a device: its drain capacitance less the junction."""
        return self.devices[name]["w_um"] * (self.value(name, "cdd", vgs, vds) - self.value(name, "cjd", vgs, vds))

    # mirror

    def diode_vsg(self, ibias):
        def error(vsg):
            return self.current("mdiode", vsg, vsg) - ibias

        high = min(self.corner.vdd, self.tables[self.devices["mdiode"]["model"]].vgs[-1])
        if ibias <= 0 or error(0.05) > 0 or error(high) < 0:
            raise ModelError(f"the diode can't carry {ibias * 1e6:.3g} uA at {self.corner.name}")
        return brentq(error, 0.05, high, xtol=1e-7)

    def trim_bits(self, code, vsg, vsd):
        """(unit, units in the bit, current) of every trim bit that is on; a stack of units counts as one unit of
        the stack's length."""
        trim = self.design["trim"]
        found = []
        for bit, name in enumerate(trim["device"]):
            if code >> bit & 1:
                unit = self.devices[name]
                current = self.current(name, vsg, vsd, unit["l_um"] * trim["series"][bit],
                                       unit["w_um"] * trim["parallel"][bit])
                found.append((name, trim["parallel"][bit] * trim["series"][bit], current))
        return found

    def trim_current(self, code, vsg, vsd):
        return sum(current for _, _, current in self.trim_bits(code, vsg, vsd))

    def mirror(self, ibias, trim_code, v_y):
        """Current into y from M0 and the trim DAC at V(y), with M0's output conductance from the table."""
        vsg = self.diode_vsg(ibias)
        vsd = self.corner.vdd - v_y
        return self.current("m0", vsg, vsd) + self.trim_current(trim_code, vsg, vsd)

    # core

    def pull_down(self, node, vgs, vds):
        name = STAGES[node][1]
        if node == "d0":
            # mna over mnb, with en high, as one device of the two lengths
            return self.current(name, vgs, vds, self.devices["mna"]["l_um"] + self.devices["mnb"]["l_um"])
        return self.current(name, vgs, vds)

    def pull_up(self, node, vsg, vsd):
        return self.current(STAGES[node][0], vsg, vsd)

    def trip(self, node, v_y):
        """Input voltage of the stage that drives node at which its pull-down and pull-up carry equal current."""
        def error(v_in):
            return self.pull_down(node, v_in, v_y / 2) - self.pull_up(node, v_y - v_in, v_y / 2)
        return brentq(error, 0.0, v_y, xtol=1e-6)

    def node_charge(self, node, v_y, cap_code):
        """Charge that y delivers to one phase node in a period, as the node swings from vss to V(y)."""
        vdd = self.corner.vdd
        drains, gates = NODES[node]
        charge = 0.0
        for name in drains:
            charge += self.drain_charge(name, 0, v_y, 0 if name == "mpb" else v_y / 2)
        for name in gates:
            if name in FROM_VDD:
                charge += self.gate_charge(name, vdd - v_y, vdd, 0 if name in ON_RAIL else vdd / 2)
            else:
                charge += self.gate_charge(name, 0, v_y, 0 if name in ON_RAIL else v_y / 2)
            if name in CORE:
                charge += OVERLAP * self.overlap(name, v_y / 2, v_y / 2) * v_y
            elif name in ("mpo", "mno"):
                charge += OVERLAP * self.overlap(name, v_y / 2, vdd / 2) * vdd
        return charge + self.bank_charge(v_y, cap_code) + self.wiring_f * v_y

    def bank_charge(self, v_y, cap_code):
        """Charge of one node's bank: every unit's gate at VGS = 0 over the swing, and for the units that are on
        the gate charge of the table from 0 to V(y) with source and drain at vss instead."""
        unit = self.devices["mcap"]
        units = self.design["bank"]["units"]
        on = sum(count for bit, count in enumerate(units) if cap_code >> bit & 1)
        base = unit["w_um"] * self.value("mcap", "cgg", 0.0, 0.0) * v_y
        switched = self.gate_charge("mcap", 0, v_y, 0.0) - base
        return sum(units) * base + on * switched

    def period(self, v_y, cap_code):
        """Sum over the nodes of the rise from vss to the driven stage's trip point and the fall from V(y) to it."""
        total = 0.0
        points = np.linspace(0, 1, SAMPLES)
        for node, (_, _, driven) in STAGES.items():
            capacitance = self.node_charge(node, v_y, cap_code) / v_y
            v_trip = self.trip(driven, v_y)
            rise = v_trip * points
            fall = v_trip + (v_y - v_trip) * points
            gate = v_trip + (1 - OVERLAP) * (v_y - v_trip)
            up = np.array([self.pull_up(node, v_y, v_y - v) for v in rise])
            down = np.array([self.pull_down(node, gate, v) for v in fall])
            total += capacitance * (np.trapezoid(1 / up, rise) + np.trapezoid(1 / down, fall))
        return total

    def charge(self, v_y, cap_code):
        return sum(self.node_charge(node, v_y, cap_code) for node in NODES)

    def swing(self, ibias, cap_code, trim_code):
        """V(y) at which the core's own period equals the time the mirror's current takes to charge the nodes."""
        def error(v_y):
            return self.mirror(ibias, trim_code, v_y) * self.period(v_y, cap_code) - self.charge(v_y, cap_code)

        low, high = 0.3, self.corner.vdd - 0.01
        if error(low) < 0 or error(high) > 0:
            raise ModelError(f"no V(y) between {low} and {high:.2f} V balances the core at {self.corner.name}, "
                             f"{ibias * 1e6:.3g} uA")
        return brentq(error, low, high, xtol=1e-6)

    def run(self, ibias, cap_code, trim_code):
        v_y = self.swing(ibias, cap_code, trim_code)
        current = self.mirror(ibias, trim_code, v_y)
        charge = self.charge(v_y, cap_code)
        return {"v_y": v_y, "i_y": current, "charge": charge, "f": charge_frequency(current, charge)}

    def window(self):
        """The biases the model searches: a quarter of the design's lowest to four times its highest."""
        low, high = [self.design["bias"][key] * 1e-6 for key in ("min_ua", "max_ua")]
        return low / 4, high * 4

    def reach(self, cap_code, trim_code):
        """Lowest and highest frequency over the bias window at a bank and a trim code."""
        return tuple(self.run(ibias, cap_code, trim_code)["f"] for ibias in self.window())

    def bias_for(self, frequency, cap_code, trim_code):
        """ibias at which the ring runs at a frequency."""
        low, high = self.window()

        def error(ibias):
            return self.run(ibias, cap_code, trim_code)["f"] - frequency

        below, above = error(low), error(high)
        if below > 0:
            raise ModelError(f"{frequency / 1e9:.3f} GHz is below {(below + frequency) / 1e9:.3f} GHz, the lowest "
                             f"that the ring reaches at {self.corner.name} with bank code {cap_code} "
                             f"(at {low * 1e6:.3g} uA)")
        if above < 0:
            raise ModelError(f"{frequency / 1e9:.3f} GHz is above {(above + frequency) / 1e9:.3f} GHz, the highest "
                             f"that the ring reaches at {self.corner.name} with bank code {cap_code} "
                             f"(at {high * 1e6:.3g} uA)")
        return brentq(error, low, high, xtol=1e-10)

    # supply

    def buffer(self, frequency, v_y):
        """Supply current of the buffer: its two nodes swing to vdd every period, and while d2 is high its first
        PMOS stays on at VSG = vdd - V(y)."""
        vdd = self.corner.vdd
        inner = (self.drain_charge("mpo", 0, vdd, vdd - v_y) + self.drain_charge("mno", 0, vdd, v_y / 2)
                 + self.gate_charge("mpq", 0, vdd, vdd / 2) + self.gate_charge("mnq", 0, vdd, vdd / 2)
                 + OVERLAP * (self.overlap("mpq", vdd / 2, vdd / 2) + self.overlap("mnq", vdd / 2, vdd / 2)) * vdd)
        outer = self.drain_charge("mpq", 0, vdd, vdd / 2) + self.drain_charge("mnq", 0, vdd, vdd / 2) + LOAD_F * vdd
        crowbar = self.current("mpo", vdd - v_y, vdd)
        return {"switching": frequency * (inner + outer), "crowbar": crowbar / 2}

    def keeper_swing(self, current):
        """V(y) with en low, where the keeper's two diodes and its switch carry the mirror's current."""
        vdd = self.corner.vdd

        def through_switch(v_y):
            def error(v_ks):
                diodes = self.current("mkeep", v_y - v_ks, v_y - v_ks) + self.current("mkeepn", v_y - v_ks, v_y - v_ks)
                return diodes - self.current("mswitch", vdd, v_ks)
            return brentq(error, 0.0, v_y, xtol=1e-7)

        def error(v_y):
            v_ks = through_switch(v_y)
            return self.current("mswitch", vdd, v_ks) - current(v_y)

        return brentq(error, 0.2, vdd - 0.01, xtol=1e-6)

    def supply(self, ibias, cap_code, trim_code):
        """Supply current running and with en low, and its terms."""
        running = self.run(ibias, cap_code, trim_code)
        terms = {"i_y": running["i_y"], "diode": ibias, **self.buffer(running["f"], running["v_y"])}
        v_off = self.keeper_swing(lambda v_y: self.mirror(ibias, trim_code, v_y))
        off = self.mirror(ibias, trim_code, v_off)
        return {"idd": sum(terms.values()), "idd_off": off + ibias + self.current("mpo", self.corner.vdd - v_off,
                                                                                    self.corner.vdd),
                "v_off": v_off, "f": running["f"], "v_y": running["v_y"], **terms}

    # mismatch and headroom

    def sigma(self, name, units=1):
        """Sigma of a device's threshold (V) and of its current factor, for units copies of it. The layout draws
        every finger as an instance of its own, so the width and length deltas average over the fingers, taken
        against the finger's width and its channel length less the model's overlap at each end."""
        device = self.devices[name]
        vt, beta, width, length = MISMATCH[device["model"]]
        area = device["w_um"] * device["l_um"] * units
        instances = device["ng"] * units
        channel = device["l_um"] - 2e6 * self.gate.lov
        geometric = math.hypot(width * device["ng"] / device["w_um"], length / channel) / math.sqrt(instances)
        return vt / math.sqrt(area), math.hypot(beta / math.sqrt(area), geometric)

    def sigma_f(self, ibias, trim_code):
        """Relative sigma of the frequency at a bias: the mirror's current through the measured sensitivity of f to
        I_y, and the core NMOS thresholds against the trip point (sigma_Vt / V_trip / sqrt(3))."""
        running = self.run(ibias, 0, trim_code)
        v_y = running["v_y"]
        vsg = self.diode_vsg(ibias)
        vsd = self.corner.vdd - v_y
        gm_id = self.value("m0", "gm_id", vsg, vsd)

        # the diode moves all of I_y, M0 and each trim bit that is on their own share
        parts = [("mdiode", 1, 1.0), ("m0", 1, self.current("m0", vsg, vsd) / running["i_y"])]
        parts += [(name, units, current / running["i_y"]) for name, units, current in self.trim_bits(trim_code, vsg, vsd)]
        variance = 0.0
        for name, units, share in parts:
            vt, beta = self.sigma(name, units)
            variance += share ** 2 * ((gm_id * vt) ** 2 + beta ** 2)
        current = math.sqrt(variance)

        upper = self.run(ibias * 1.01, 0, trim_code)
        sensitivity = math.log(upper["f"] / running["f"]) / math.log(upper["i_y"] / running["i_y"])
        trips = [self.trip(driven, v_y) for _, _, driven in STAGES.values()]
        core = [self.sigma(STAGES[node][1])[0] / trip for node, trip in zip(STAGES, trips)]
        stages = math.sqrt(sum(value ** 2 for value in core)) / 3
        return {"sigma_f": math.hypot(sensitivity * current, stages), "sigma_iy": current,
                "sensitivity": sensitivity, "stages": stages}

    def headroom(self, ibias, trim_code):
        """vdd - Vdsat(M0) - 50 mV - V(y) at a bias with bank code 0."""
        v_y = self.swing(ibias, 0, trim_code)
        vdsat = self.value("m0", "vdsat", self.diode_vsg(ibias), self.corner.vdd - v_y)
        return self.corner.vdd - vdsat - HEADROOM_V - v_y


def mirror_run(design, corner, ibias, trim_code, v_y, folder):
    """Current into y of the mirror alone, with its trim bits and their switches, from a DC ngspice run."""
    from .. import simulate
    from ..netlist import environment

    design = design if isinstance(design, dict) else load(design)
    text = environment().get_template("mirror.sp.j2").render(
        device=design["device"], trim=design["trim"], code=trim_code, corner=corner.name, process=corner.process,
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", v_y=f"{v_y:g}", ibias=f"{ibias:.6e}")
    found = simulate.values(simulate.run(text, folder, "mirror"))
    if "i_y" not in found:
        raise ModelError(f"{folder}: the mirror run printed no i_y")
    return found["i_y"]


def wiring_from(design, corner, ibias, frequency, folder="build/lut"):
    """Wiring capacitance on each phase node that makes the model run at frequency with ibias at the nominal
    codes, as the extracted netlist does in its calibration."""
    def error(wiring):
        model = Ring(design, corner, folder, wiring)
        return model.run(ibias, model.design["codes"]["cap"], model.design["codes"]["trim"])["f"] - frequency

    if error(0.0) < 0 or error(100e-15) > 0:
        raise ModelError(f"no wiring from 0 to 100 fF a node gives {frequency / 1e9:.4f} GHz at {ibias * 1e6:.3f} uA")
    return brentq(error, 0.0, 100e-15, xtol=1e-18)


def tables(corners):
    """(device, corner, temperature) of every table that the model reads at the corners."""
    return list(dict.fromkeys((device, f"mos_{corner.process}", corner.temp) for corner in corners.values()
                              for device in DEVICES))


def calibration(path):
    """ibias and f_ref of a calibration file."""
    try:
        text = Path(path).read_text()
    except OSError:
        return None
    found = dict(re.findall(r"(?m)^\.param (cal_ibias|cal_f_ref)=(\S+)$", text))
    try:
        return float(found["cal_ibias"].rstrip("u")) * 1e-6, float(found["cal_f_ref"])
    except (KeyError, ValueError):
        raise ModelError(f"{path}: no cal_ibias and cal_f_ref") from None


def predict(design, corner, folder="build/lut", wiring_f=0.0, target=1e9):
    """The figures of the tune and power benches at one corner."""
    ring = Ring(design, corner, folder, wiring_f)
    codes, bias = ring.design["codes"], ring.design["bias"]
    top, bottom = bias["max_ua"] * 1e-6, bias["min_ua"] * 1e-6
    cap_max = 2 ** len(ring.design["bank"]["units"]) - 1
    ibias = ring.bias_for(target, codes["cap"], codes["trim"])
    supply = ring.supply(ibias, codes["cap"], codes["trim"])
    mismatch = ring.sigma_f(ibias, codes["trim"])
    return {"f_max_ghz": ring.run(top, 0, codes["trim"])["f"] / 1e9,
            "f_min_ghz": ring.run(bottom, cap_max, codes["trim"])["f"] / 1e9,
            "ibias_ua": ibias * 1e6, "idd_ua": supply["idd"] * 1e6, "idd_off_ua": supply["idd_off"] * 1e6,
            "v_y": supply["v_y"], "i_y_ua": supply["i_y"] * 1e6, "buffer_ua": (supply["switching"] + supply["crowbar"]) * 1e6,
            "sigma_f_pct": 100 * mismatch["sigma_f"], "sensitivity": mismatch["sensitivity"],
            "trim_half_range_pct": 400 * mismatch["sigma_f"] / SENSITIVITY,
            "headroom_mv": 1e3 * ring.headroom(top, codes["trim"])}

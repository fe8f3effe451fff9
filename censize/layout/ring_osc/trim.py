from dataclasses import dataclass, field

from ...design import TRIM_BITS
from ..devices import device_entry, leave, next_x, reach, transistor
from ..grid import PLACE_PITCH, TRACK_PITCH, WIRE, WIRE_END, metal12, on_pitch
from ..routing import HALF, MIN_TRACK, TRACK_CLEAR, VIA_HALF, Channel, Terminal
from ..tech import RULES, snap_down, snap_up
from ..templates import GATE_PAD, HEAD, LayoutError, draw_via1, draw_via2, mos_columns, mos_gate_x
from .core import RAILS

TRIM_PORTS = tuple(f"trim{bit}" for bit in range(TRIM_BITS))

# drain, gate and source of the mirror, and the sizing file's entry of each
MIRROR = {
    "mdiode": ("ibias", "ibias", "vdd", "mdiode"),
    "m0": ("y", "ibias", "vdd", "m0"),
}


def mirror_row(devices):
    """The mirror row, with the diode between the two halves of M0 so that the pair shares one centroid."""
    def device(name, fingers=None, label=None):
        drain, gate, source, key = MIRROR[name]
        return transistor(name, device_entry(devices, key), (drain, gate, source), RAILS["mirror"], "bottom",
                          fingers, label)

    m0 = device_entry(devices, MIRROR["m0"][3])
    halves = [m0["ng"] // 2, m0["ng"] - m0["ng"] // 2]
    row = [device("m0", halves[0], "m0a")] if halves[0] else []
    return row + [device("mdiode"), device("m0", halves[1], "m0b")]


def place_mirror(mirror, units, left):
    """x of the mirror row from left, the trim units leading it with the biggest bit next to M0."""
    x = on_pitch(left)
    for device in units + mirror:
        device.x = on_pitch(x)
        x = next_x(device)


def align(core, mirror, core_left):
    """The core's left edge with a DAC, no further left than core_left. The mirror, pushed right by the
    units, ends within the core's poly and rail columns, so that the phase wires to the bank keep their length."""
    core.place(0)
    rails = [d.x + mos_columns(d.params)[k] for d in core.pmos for k, net in enumerate(d.nets)
             if net in RAILS["pmos"]]
    mirror_columns = [d.x + column for d in mirror for column in mos_columns(d.params)]
    core_left = on_pitch(max(core_left, max(mirror_columns) - max(rails),
                             max(d.x + reach(d) for d in mirror) - max(d.x + reach(d) for d in core.pmos + core.nmos)))

    # M0's drains keep clear of the vdd columns under them, so that y keeps the lowest track over the pmos row
    supplies = [d.x + mos_columns(d.params)[k] for d in core.pmos for k, net in enumerate(d.nets) if net == "vdd"]
    drains = [d.x + mos_columns(d.params)[k] for d in mirror for k, net in enumerate(d.nets) if net == "y"]
    while any(abs(drain - core_left - supply) < 2 * VIA_HALF + RULES["M1.b"]
              for drain in drains for supply in supplies):
        core_left += PLACE_PITCH
    return core_left


@dataclass
class Dac:
    """The trim DAC: the units of every bit in a row beside the mirror, and under them a column for each
    bit with its switch to y, its pull-up and inverter pmos, and its inverter nmos in the p-well."""
    units: list = field(default_factory=list)
    switches: list = field(default_factory=list)
    pmos: list = field(default_factory=list)
    nmos: list = field(default_factory=list)
    # nets whose columns leave each device downwards and upwards
    ways: dict = field(default_factory=dict)
    # x of the vdd jumper and the ibias strap right of the DAC, and of the column on which y leaves the core
    jumper: int = 0
    ibias_x: int = 0
    rise: int = 0
    # with no y strap to the keeper, y rises on a Metal3 strap of its own
    own_rise: bool = False
    # terminals of the DAC on the channel over the pmos row
    links: list = field(default_factory=list)
    # inverters to pmos, pmos to switches, switches to units, and the y of each one's lowest track
    channels: list = field(default_factory=list)
    firsts: list = field(default_factory=list)
    # activ bottom of the pmos and top of the units
    bottom: int = 0
    top: int = 0

    def lower(self):
        return self.switches + [device for group in self.pmos for device in group] + self.nmos

    def groups(self):
        return [device for group in self.pmos for device in group]

    def add(self, device, down, up):
        self.ways[device.name] = (set(down), set(up))
        return device

    def ends(self, devices, side):
        """Terminals of the devices towards the channel below them (side 0) or above them (side 1)."""
        return [t for device in devices for t in leave(device, *self.ways[device.name])[side]]

    def place_columns(self, left, pwell_left):
        """x of the lower devices, a column for each bit from left: the pmos side by side, the switch with its
        source over their t column, and the inverter nmos with its gate pad and drain under those of the pmos
        that drives tb."""
        cursor = {"pmos": left, "switch": left, "nmos": pwell_left}
        for group, switch, inverter in zip(self.pmos, self.switches, self.nmos):
            x = 0
            for device in group:
                device.x = x
                x = on_pitch(next_x(device))
            holder, column = next((d, k) for d in group for k, net in enumerate(d.nets) if net == switch.nets[0])
            switch.x = holder.x + mos_columns(holder.params)[column] - mos_columns(switch.params)[0]
            driver = next(d for d in group if inverter.nets[1] in d.nets)
            inverter.x = driver.x + mos_gate_x(driver.params) - mos_gate_x(inverter.params)
            start = on_pitch(max(cursor["pmos"] - group[0].x, cursor["switch"] - switch.x, cursor["nmos"] - inverter.x))
            for device in [*group, switch, inverter]:
                device.x += start
            cursor = {"pmos": next_x(group[-1]), "switch": next_x(switch), "nmos": next_x(inverter)}

    def place(self, canvas, left, pwell_left, tie_x, mirror, core_left):
        """Place the lower devices and pack their channels. Returns the core's left edge, no further left than
        core_left. The lower devices are placed on the 5 nm grid, off the placement pitch."""
        self.place_columns(left, pwell_left)
        for device in self.lower():
            device.instance = canvas.place_exact(device.kind, device.params, device.x, 0, device.name)
        groups = self.groups()
        inverter_channel = Channel(self.ends(groups, 0) + self.ends(self.nmos, 1))
        switch_channel = Channel(self.ends(groups, 1) + self.ends(self.switches, 0))

        # a Metal1 jumper right of the DAC joins its vdd track to the one over the core
        edge = max(d.x + max(reach(d), mos_gate_x(d.params) + GATE_PAD // 2) for d in self.lower())
        track_edge = WIRE_END + max(high for channel in (inverter_channel, switch_channel)
                                    for net, (_, high) in channel.spans.items() if net != "vdd")
        self.jumper = snap_up(max(edge + RULES["M1.b"] + VIA_HALF, track_edge + RULES["Mn.b"] + WIRE_END))
        switch_channel = Channel(switch_channel.terminals, extra=[Terminal(tie_x, "vdd", 0, "bottom"),
                                                                  Terminal(self.jumper, "vdd", 0, "bottom")])
        self.channels = [inverter_channel, switch_channel]
        self.links = [Terminal(self.jumper, "vdd", 0, "bottom")]

        # the units' ibias strap drops in Metal3 to the mirror's, between the last unit and M0
        self.ibias_x = snap_down((self.units[-1].x + mos_gate_x(self.units[-1].params) + mirror[0].x
                                  + mos_gate_x(mirror[0].params)) // 2)
        self.links.append(Terminal(self.ibias_x, "ibias", 0, "top"))

        # the core's first gate pad and its shortest tracks reach left of its first column
        return on_pitch(max(core_left, self.jumper + VIA_HALF + RULES["M1.b"] + GATE_PAD // 2,
                            track_edge + RULES["Mn.b"] + MIN_TRACK // 2 + WIRE_END))

    def pack_units(self, feed, core_left, tie_x):
        """The channel from the switches to the units, once the units are placed. y leaves the core in the
        Metal3 strap of the nmos keeper, or in one of its own left of the core."""
        self.own_rise = not feed
        self.rise = feed[0].x if feed else snap_up(core_left, TRACK_PITCH)

        # the units' ibias strap takes the top track and a vdd track under it shields it from the drains,
        # while y keeps to the bottom one next to the switches
        self.channels.append(Channel(self.ends(self.switches, 1) + self.ends(self.units, 0),
                                     extra=[Terminal(self.rise, "y", 0, "bottom"),
                                            Terminal(self.ibias_x, "ibias", 0, "top"),
                                            Terminal(tie_x, "vdd", 0, "top"),
                                            Terminal(self.ibias_x, "vdd", 0, "top")],
                                     lead=("ibias", "vdd"), trail=("y",)))
        if self.own_rise:
            self.links.append(Terminal(self.rise, "y", 0, "bottom"))

    def lift(self, nmos_top, middle_first, hole_top):
        """y of the rows from the inverters on the nmos row up: pmos, switches, units."""
        head = RULES["Gat.c"] + HEAD
        inverters, switches, units = self.channels
        group_bottom = on_pitch(max(middle_first + inverters.height() + TRACK_CLEAR,
                                    hole_top + RULES["NW.c"], nmos_top + 2 * head + RULES["Gat.b"]))
        group_top = group_bottom + max(d.params["w"] for d in self.groups())
        switch_bottom = on_pitch(max(group_top + TRACK_CLEAR + switches.height() + TRACK_CLEAR,
                                     group_top + RULES["Gat.c"] + head + RULES["Gat.b"]))
        switch_top = switch_bottom + max(d.params["w"] for d in self.switches)
        units_bottom = on_pitch(max(switch_top + TRACK_CLEAR + units.height() + TRACK_CLEAR,
                                    switch_top + RULES["Gat.c"] + head + RULES["Gat.b"]))
        for row, y in ((self.nmos, nmos_top), (self.groups(), group_bottom), (self.units, units_bottom)):
            for device in row:
                device.instance.xy = [device.x, y]

        # the switches hang from one line, which keeps their y and t columns up to the units short
        for device in self.switches:
            device.instance.xy = [device.x, switch_top - device.params["w"]]

        self.firsts = [middle_first, group_top + TRACK_CLEAR, switch_top + TRACK_CLEAR]
        self.bottom = group_bottom
        self.top = units_bottom + max(d.params["w"] for d in self.units)

    def draw(self, canvas, vss_y, top_strap, tie_x, upper_tracks):
        """Wire the placed DAC. Inverter sources drop to the vss tie and unit sources rise to the frame. Returns
        the y of every net of the units' channel and the (trim input, Metal2 box) of each input's track."""
        groups = self.groups()
        ends = [self.ends(groups, 0) + self.ends(self.nmos, 1),
                self.ends(groups, 1) + self.ends(self.switches, 0),
                self.ends(self.switches, 1) + self.ends(self.units, 0)]
        tracks = []
        for channel, first, terminals in zip(self.channels, self.firsts, ends):
            channel.terminals = terminals
            tracks.append(channel.draw(canvas, first))
        for terminal in self.ends(self.nmos, 0):
            canvas.rect("Metal1", terminal.x - HALF, vss_y, terminal.x + HALF, terminal.end)
        for terminal in self.ends(self.units, 1):
            canvas.rect("Metal1", terminal.x - HALF, terminal.end, terminal.x + HALF, top_strap)
        pins = [(net, (low - WIRE_END, tracks[0][net] - WIRE // 2, high + WIRE_END, tracks[0][net] + WIRE // 2))
                for net, (low, high) in sorted(self.channels[0].spans.items()) if net.startswith("trim")]

        # vdd to the frame and through the jumper to the track over the core
        _, switch_tracks, units_tracks = tracks
        for found in (switch_tracks, units_tracks):
            metal12(found["vdd"]).via(canvas.design, tie_x, 0)
        for y in (switch_tracks["vdd"], upper_tracks["vdd"]):
            canvas.via(draw_via1, self.jumper, y)
        canvas.rect("Metal1", self.jumper - HALF, switch_tracks["vdd"], self.jumper + HALF, upper_tracks["vdd"])

        # ibias and y up to the units' channel in Metal3
        for y in (upper_tracks["ibias"], units_tracks["ibias"]):
            canvas.via(draw_via2, self.ibias_x, y)
        canvas.rect("Metal3", self.ibias_x - WIRE // 2, upper_tracks["ibias"] - WIRE_END, self.ibias_x + WIRE // 2,
                    units_tracks["ibias"] + WIRE_END)
        if self.own_rise:
            for y in (upper_tracks["y"], units_tracks["y"]):
                canvas.via(draw_via2, self.rise, y)
            canvas.rect("Metal3", self.rise - WIRE // 2, upper_tracks["y"] - WIRE_END, self.rise + WIRE // 2,
                        units_tracks["y"] + WIRE_END)
        return units_tracks, pins


def array(name, entry, fingers):
    """One activ for the parallel bits {bit: fingers} of one unit device, lowest bit on the left, drain
    columns shared by two fingers and vdd between them. A bit with an odd count needs an end of the activ
    for its last finger, so None when more than two counts are odd."""
    order = sorted(fingers)
    odd = [bit for bit in order if fingers[bit] % 2]
    if len(odd) > 2:
        return None
    even = [bit for bit in order if bit not in odd]
    if len(odd) == 2 or odd and order.index(odd[0]) < len(order) / 2:
        order = odd[:1] + even + odd[1:]
    elif odd:
        order = even + odd
    nets = [f"t{order[0]}", "vdd"] if fingers[order[0]] % 2 else ["vdd"]
    for bit in order:
        count = fingers[bit] - (1 if nets[0] == f"t{bit}" else 0)
        nets += [f"t{bit}", "vdd"] * (count // 2) + [f"t{bit}"] * (count % 2)
    unit = transistor(name, entry, ("t", "ibias", "vdd"), {"vdd"}, "bottom", len(nets) - 1)
    unit.nets = nets
    unit.params["gate"] = nets.index("vdd")
    return unit


def dac(sizes):
    """The trim DAC from the sizing file, or None when it has no trim table."""
    if "trim" not in sizes:
        return None
    devices, trim = sizes["device"], sizes["trim"]
    switch, pullup, inverter = devices["mtrimsw"], devices["mtrimup"], devices["mtrimp"]
    # the pull-up and the inverter pmos share their gate and vdd, so equal single fingers share one activ
    shared = pullup["ng"] == inverter["ng"] == 1 and all(pullup[key] == inverter[key]
                                                         for key in ("model", "w_um", "l_um"))
    found, units, parallels = Dac(), {}, {}
    drains = {f"t{bit}" for bit in range(len(trim["device"]))}
    for bit, (name, series, parallel) in enumerate(zip(trim["device"], trim["series"], trim["parallel"])):
        drain, inverted, control = f"t{bit}", f"tb{bit}", f"trim{bit}"
        entry = devices[name]
        if series > 1:
            if entry["ng"] != 1:
                raise LayoutError(f"trim bit {bit}: a series stack is drawn on one activ, so device.{name} "
                                  "needs ng = 1")
            unit = transistor(f"mt{bit}", entry, (drain, "ibias", "vdd"), {"vdd"}, "bottom", series)
            unit.nets = [drain] + [f"{drain}s{step}" for step in range(series - 1, 0, -1)] + ["vdd"]
            unit.params.update(gate=series, bare=tuple(range(1, series)))
            units[bit] = unit
        else:
            parallels.setdefault(name, {})[bit] = entry["ng"] * parallel
        found.switches.append(found.add(transistor(f"mts{bit}", {**switch, "w_um": switch["w_um"] * parallel},
                                                   ("y", inverted, drain), {"y"}, "bottom"), {drain}, {drain, "y"}))
        if shared:
            pair = transistor(f"mtup{bit}", pullup, (drain, control, "vdd"), {"vdd"}, "bottom", 2)
            pair.nets = [drain, "vdd", inverted]
            pair.params["gate"] = 1
            group = [pair]
        else:
            group = [transistor(f"mtu{bit}", pullup, (drain, control, "vdd"), {"vdd"}, "bottom"),
                     transistor(f"mtp{bit}", inverter, (inverted, control, "vdd"), {"vdd"}, "bottom")]
        found.pmos.append([found.add(device, {inverted}, {drain, inverted, "vdd"}) for device in group])
        found.nmos.append(found.add(transistor(f"mtn{bit}", devices["mtrimn"], (inverted, control, "vss"), {"vss"},
                                               "top"), {"vss"}, {inverted}))

    # parallel bits of one unit device share an activ where their counts allow, else each has its own
    for name, fingers in parallels.items():
        merged = None
        if len(fingers) > 1:
            merged = array("mt" + "".join(str(bit) for bit in sorted(fingers)), devices[name], fingers)
        for bit, count in fingers.items():
            units[bit] = merged or transistor(f"mt{bit}", devices[name], (f"t{bit}", "ibias", "vdd"), {"vdd"},
                                              "bottom", count)
    for unit in {id(unit): unit for _, unit in sorted(units.items())}.values():
        found.units.append(found.add(unit, drains & set(unit.nets), {"vdd"}))
    for device in found.units + found.lower():
        kind = "nmos" if any(device is inverter for inverter in found.nmos) else "pmos"
        if device.kind != kind:
            raise LayoutError(f"{device.name} must be {'an' if kind == 'nmos' else 'a'} {kind} to sit in the trim dac")
    return found

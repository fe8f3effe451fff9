from dataclasses import dataclass, field

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from ..design import TRIM_BITS, load
from .grid import PLACE_PITCH, TRACK_PITCH, WIRE, WIRE_END, metal12, metal23, on_pitch, placement
from .tech import RING_BURIED, RING_WIDTH, RULES, TAP_METAL, TAP_WIDTH, nm, snap_down, snap_up
from .templates import (CUT, END_GATE, GATE_PAD, HEAD, TEMPLATES, LayoutError, contact_row, draw_via1, draw_via2,
                        mos_active, mos_columns, mos_gate_x)

CELL = "ring_osc"
TRIM_PORTS = tuple(f"trim{bit}" for bit in range(TRIM_BITS))
PORTS = ("vdd", "vss", "vsub", "ibias", "en", "cap0", "cap1", "cap2", *TRIM_PORTS, "out")
PHASES = ("d0", "d1", "d2")

# drain, gate and source of every transistor of the schematic, and the entry of the sizing file that sizes it
TERMINALS = {
    "mdiode": ("ibias", "ibias", "vdd", "mdiode"),
    "m0": ("y", "ibias", "vdd", "m0"),
    "mpa": ("d0", "d2", "y", "mpa"),
    "mpb": ("d0", "en", "y", "mpb"),
    "mna": ("d0", "d2", "s0", "mna"),
    "mnb": ("s0", "en", "vss", "mnb"),
    "mp1": ("d1", "d0", "y", "mp1"),
    "mn1": ("d1", "d0", "vss", "mn1"),
    "mp2": ("d2", "d1", "y", "mp2"),
    "mn2": ("d2", "d1", "vss", "mn2"),
    "mpo": ("ob", "d2", "vdd", "mpo"),
    "mno": ("ob", "d2", "vss", "mno"),
    "mpq": ("out", "ob", "vdd", "mpq"),
    "mnq": ("out", "ob", "vss", "mnq"),
    "mpinv": ("enb", "en", "vdd", "mpinv"),
    "mninv": ("enb", "en", "vss", "mninv"),
    "mkeep": ("ks", "ks", "y", "mkeep"),
    "mkeepn": ("y", "y", "ks", "mkeepn"),
    "mswitch": ("ks", "enb", "vss", "mswitch"),
    "mpx0": ("vdd", "d0", "vdd", "mpo"),
    "mnx0": ("vss", "d0", "vss", "mno"),
    "mpx1": ("vdd", "d1", "vdd", "mpo"),
    "mnx1": ("vss", "d1", "vss", "mno"),
}

# core columns from left to right, pmos over nmos, None where a column has one device. Each stage sits
# next to the gates that its output drives, so that the three phase wires come out short and nearly
# equal before they are evened out. With a bank each phase wire runs on instead to its own band of
# capacitors right of the core.
CORE = [("mkeep", "mkeepn"), (None, "mswitch"), ("mpinv", "mninv"), ("mpx0", "mnx0"), ("mpb", "mnb"),
        ("mpa", "mna"), ("mp1", "mn1"), ("mp2", "mn2"), ("mpo", "mno"), ("mpx1", "mnx1"), ("mpq", "mnq")]

KEEPER = {"mkeep", "mkeepn", "mswitch", "mpinv", "mninv"}

# nets that leave each row away from its routing channel
RAILS = {"mirror": {"vdd"}, "pmos": {"y", "vdd"}, "nmos": {"vss"}}

HALF = RULES["M1.a"] // 2
PAD = RULES["V1.a"] // 2 + RULES["V1.c1"]
VIA_HALF = RULES["V1.a"] // 2 + RULES["V1.c"]
# a channel's tracks keep this far from the activ of the rows on either side
TRACK_CLEAR = 330
# two tracks in one row keep this far apart between their last vias
TRACK_GAP = 2 * WIRE_END + RULES["Mn.b"]
MIN_TRACK = snap_up(RULES["Mn.d"] / RULES["Mn.a"])
# a gate pad's height, and a Metal2 patch between stacked vias long enough for the area rule
PAD_HEIGHT = CUT + 2 * RULES["M1.c1"]
PATCH = MIN_TRACK + 40
# a band's source rail sits below its gate pads, and its Metal2 straps clear the finger ends above the activ
RAIL_DROP = max(PAD_HEIGHT // 2, PAD) + RULES["M1.b"] + TAP_METAL // 2
STRAP_CLEAR = RULES["Gat.c"] + WIRE // 2
# the bank's islands sit this close to their poly bar, which is no wider than the rule asks but at the
# contact, so that the phase node's poly stays small
NECK = RULES["Gat.d"]
BAR = RULES["Gat.a"]
# the upper phase wire rises this far left of the middle one's riser
RISER_OFFSET = 500


@dataclass
class Transistor:
    name: str
    kind: str
    params: dict
    nets: list
    gate: str
    x: int = 0
    instance: object = None


@dataclass
class Terminal:
    x: int
    net: str
    end: int
    side: str
    half: int = VIA_HALF


def transistor(name, entry, rails, head, fingers=None, label=None, terminals=None):
    drain, gate, source = terminals or TERMINALS[name][:3]
    count = fingers or entry["ng"]
    nets = [source if k % 2 == 0 else drain for k in range(count + 1)]
    free = [k for k, net in enumerate(nets) if net in rails]
    params = {"w": nm(entry["w_um"] / entry["ng"]), "l": nm(entry["l_um"]), "ng": count,
              "head": head, "gate": free[0] if free else None}
    kind = "pmos" if entry["model"] == "sg13_lv_pmos" else "nmos" if entry["model"] == "sg13_lv_nmos" else None
    if kind is None:
        raise LayoutError(f"{name}: no template for model {entry['model']}")
    return Transistor(label or name, kind, params, nets, gate)


def reach(device):
    """Right end of the device's poly, from its activ's left edge."""
    return mos_active(device.params) + (END_GATE if device.params["gate"] is None else 0)


def next_x(device):
    """Left edge of the next device's activ: activ, poly and gate pads kept apart, the next gate pad being
    over its first column."""
    active = mos_active(device.params)
    pads = mos_gate_x(device.params) + GATE_PAD + RULES["M1.b"] - mos_columns(device.params)[0]
    return device.x + max(active + RULES["Act.b"], reach(device) + RULES["Gat.b"], pads)


def rows(devices):
    """The mirror, pmos and nmos rows, each as a list of transistors."""
    def entry(name):
        try:
            return devices[TERMINALS[name][3]]
        except KeyError:
            raise LayoutError(f"the sizing file has no device.{TERMINALS[name][3]}") from None

    # diode between the two halves of M0, so that the pair shares one centroid
    m0 = entry("m0")
    halves = [m0["ng"] // 2, m0["ng"] - m0["ng"] // 2]
    mirror = [transistor("m0", m0, RAILS["mirror"], "bottom", halves[0], "m0a")] if halves[0] else []
    mirror += [transistor("mdiode", entry("mdiode"), RAILS["mirror"], "bottom"),
               transistor("m0", m0, RAILS["mirror"], "bottom", halves[1], "m0b")]
    # the keeper is left out with its inverter when the sizing has none
    drawn = [name if "mkeep" in devices or name not in KEEPER else None for pair in CORE for name in pair]
    core = list(zip(drawn[::2], drawn[1::2]))
    pmos = [transistor(p, entry(p), RAILS["pmos"], "bottom") if p else None for p, _ in core]
    nmos = [transistor(n, entry(n), RAILS["nmos"], "top") if n else None for _, n in core]
    for row, kind in ((mirror, "pmos"), (pmos, "pmos"), (nmos, "nmos")):
        for device in filter(None, row):
            if device.kind != kind:
                raise LayoutError(f"{device.name} must be a {kind} to sit in its row")
    return mirror, pmos, nmos


@dataclass
class Band:
    """The capacitor bank of one phase node: a capacitor island for each bit, above and below one poly
    bar, then the bits' switches and, beyond the p-well, their pull-ups."""
    net: str
    islands: list
    switches: list
    pullups: list
    # names of the islands below the bar, and x of the columns on which their nodes rise past the bar
    lower: set = field(default_factory=set)
    risers: dict = field(default_factory=dict)
    # activ bottom of the islands above the bar and of the drivers
    bottom: int = 0

    def devices(self):
        return self.islands + self.switches + self.pullups

    def side(self, below):
        return [island for island in self.islands if (island.name in self.lower) == below]

    def pad_y(self):
        """Centre of the drivers' gate pads and of the contact to the islands' bar."""
        return self.bottom - NECK - HEAD // 2

    def bar_y(self):
        return self.bottom - NECK - BAR // 2

    def straps(self):
        """{channel node: y} of the Metal2 straps above the band, one row a bit above the tallest activ and
        its finger ends."""
        first = self.bottom + max(d.params["w"] for d in self.side(False) + self.switches + self.pullups) + STRAP_CLEAR
        return {island.nets[0]: first + k * TRACK_PITCH for k, island in enumerate(self.islands)}

    def lower_top(self):
        return self.bottom - 2 * NECK - BAR

    def lower_straps(self):
        """{channel node: y} of the Metal1 straps under the lower islands, the rightmost island's nearest."""
        found = {}
        for k, island in enumerate(sorted(self.side(True), key=lambda island: -island.x)):
            width = island.params["w"]
            foot = self.lower_top() - width + contact_row(0, width, RULES["Cnt.c"])[0] - RULES["M1.c1"]
            found[island.nets[0]] = foot - HALF - k * (RULES["M1.a"] + RULES["M1.b"])
        return found

    def reach_down(self):
        """Lowest Metal1 of the band: the deepest strap under the lower islands or the source rail."""
        return min([y - HALF for y in self.lower_straps().values()] + [self.pad_y() - RAIL_DROP - TAP_METAL // 2])

    def reach_up(self):
        return max(self.straps().values()) + PAD


def bands(sizes):
    """One band for each phase node, in the order of PHASES, or none when the sizing has no bank."""
    if "bank" not in sizes:
        return []
    devices = sizes["device"]
    capacitor, switch, pullup = devices["mcap"], devices["mcapsw"], devices.get("mcapup")
    found = []
    for phase, net in enumerate(PHASES):
        band = Band(net, [], [], [])
        for bit, units in enumerate(sizes["bank"]["units"]):
            node, control = f"c{phase}{bit}", f"cap{bit}"
            island = transistor(f"mc{phase}{bit}", capacitor, set(), "bottom", units * capacitor["ng"],
                                terminals=(node, net, node))
            island.params.update(gate=0, contact=False, neck=NECK, bar=BAR)
            band.islands.append(island)
            band.switches.append(transistor(f"ms{phase}{bit}", switch, {"vss"}, "bottom", units * switch["ng"],
                                            terminals=(node, control, "vss")))
            if pullup:
                band.pullups.append(transistor(f"mu{phase}{bit}", pullup, {"vdd"}, "bottom",
                                               terminals=(node, control, "vdd")))
        for device in band.switches + band.pullups:
            device.params.update(gate=None, neck=NECK)
        for device, kind in [(d, "nmos") for d in band.islands + band.switches] + [(d, "pmos") for d in band.pullups]:
            if device.kind != kind:
                raise LayoutError(f"{device.name} must be {'an' if kind == 'nmos' else 'a'} {kind} to sit in the bank")
        # the islands are dealt out widest first to the side of the bar that is shorter so far
        widths = {"upper": 0, "lower": 0}
        for island in sorted(band.islands, key=lambda island: -mos_active(island.params)):
            side = min(widths, key=lambda side: (widths[side], side == "lower"))
            widths[side] += mos_active(island.params) + RULES["Act.b"]
            if side == "lower":
                band.lower.add(island.name)
                island.params["head"] = "top"
        found.append(band)
    return found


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

    def lower(self):
        return self.switches + [device for group in self.pmos for device in group] + self.nmos

    def add(self, device, down, up):
        self.ways[device.name] = (set(down), set(up))
        return device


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
    unit = transistor(name, entry, {"vdd"}, "bottom", len(nets) - 1, terminals=("t", "ibias", "vdd"))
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
            unit = transistor(f"mt{bit}", entry, {"vdd"}, "bottom", series, terminals=(drain, "ibias", "vdd"))
            unit.nets = [drain] + [f"{drain}s{step}" for step in range(series - 1, 0, -1)] + ["vdd"]
            unit.params.update(gate=series, bare=tuple(range(1, series)))
            units[bit] = unit
        else:
            parallels.setdefault(name, {})[bit] = entry["ng"] * parallel
        found.switches.append(found.add(transistor(f"mts{bit}", {**switch, "w_um": switch["w_um"] * parallel}, {"y"},
                                                   "bottom", terminals=("y", inverted, drain)), {drain}, {drain, "y"}))
        if shared:
            pair = transistor(f"mtup{bit}", pullup, {"vdd"}, "bottom", 2, terminals=(drain, control, "vdd"))
            pair.nets = [drain, "vdd", inverted]
            pair.params["gate"] = 1
            group = [pair]
        else:
            group = [transistor(f"mtu{bit}", pullup, {"vdd"}, "bottom", terminals=(drain, control, "vdd")),
                     transistor(f"mtp{bit}", inverter, {"vdd"}, "bottom", terminals=(inverted, control, "vdd"))]
        found.pmos.append([found.add(device, {inverted}, {drain, inverted, "vdd"}) for device in group])
        found.nmos.append(found.add(transistor(f"mtn{bit}", devices["mtrimn"], {"vss"}, "top",
                                               terminals=(inverted, control, "vss")), {"vss"}, {inverted}))

    # parallel bits of one unit device share an activ where their counts allow, else each has its own
    for name, fingers in parallels.items():
        merged = None
        if len(fingers) > 1:
            merged = array("mt" + "".join(str(bit) for bit in sorted(fingers)), devices[name], fingers)
        for bit, count in fingers.items():
            units[bit] = merged or transistor(f"mt{bit}", devices[name], {"vdd"}, "bottom", count,
                                              terminals=(f"t{bit}", "ibias", "vdd"))
    for unit in {id(unit): unit for _, unit in sorted(units.items())}.values():
        found.units.append(found.add(unit, drains & set(unit.nets), {"vdd"}))
    for device in found.units + found.lower():
        kind = "nmos" if any(device is inverter for inverter in found.nmos) else "pmos"
        if device.kind != kind:
            raise LayoutError(f"{device.name} must be {'an' if kind == 'nmos' else 'a'} {kind} to sit in the trim dac")
    return found


def even_phases(found):
    """Stretch the phase tracks of a core without a bank to one length, towards the right."""
    present = [net for net in PHASES if net in found]
    length = max((found[net][1] - found[net][0] for net in present), default=0)
    for net in present:
        low, high = found[net]
        found[net] = (low, low + length)


def stretch(low, high):
    """A track's span, long enough for the Metal2 area rule."""
    short = MIN_TRACK - (high - low + 2 * WIRE_END)
    grow = snap_up(short / 2) if short > 0 else 0
    return low - grow, high + grow


def band_pitch(band):
    """From one band's activ bottom to the next."""
    return on_pitch(band.reach_up() + RULES["M1.b"] - band.reach_down())


class Channel:
    """Metal2 tracks between two rows, reached by Metal1 columns that come down from the row above
    (top terminals) and up from the row below (bottom terminals)."""

    def __init__(self, terminals, extra=(), phases=False, lead=(), trail=()):
        self.terminals = terminals
        self.lead = [net for net in lead if net in {t.net for t in [*terminals, *extra]}]
        self.trail = set(trail)
        self.spans = {}
        for terminal in [*terminals, *extra]:
            low, high = self.spans.get(terminal.net, (terminal.x, terminal.x))
            self.spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
        if phases:
            even_phases(self.spans)
        self.spans = {net: stretch(*span) for net, span in self.spans.items()}
        self.rows = self.pack()

    def below(self):
        """For each net the nets whose tracks must lie below its own, so that no column from above meets one from below."""
        found = {net: set() for net in self.spans}
        top = [t for t in self.terminals if t.side == "top"]
        for lower in (t for t in self.terminals if t.side == "bottom"):
            for upper in top:
                if upper.net != lower.net and abs(upper.x - lower.x) < upper.half + lower.half + RULES["M1.b"]:
                    found[upper.net].add(lower.net)
        return found

    def pack(self):
        """Rows of nets from the top down: each row as full as its spans allow, every net below those it must be."""
        below = self.below()
        above = {net: {other for other in self.spans if net in below[other]} for net in self.spans}
        rows, done, lead = [], set(), list(self.lead)
        while len(done) < len(self.spans):
            ready = sorted((net for net in self.spans if net not in done and above[net] <= done),
                           key=lambda net: self.spans[net])
            if not ready:
                left = sorted(set(self.spans) - done)
                raise LayoutError(f"the columns of {', '.join(left)} cross; no order of tracks suits them")
            # leading nets take a row of their own, in their order, as soon as they are free to, and trailing
            # ones wait for the bottom rows
            if lead and lead[0] in ready:
                rows.append([lead[0]])
                done.add(lead.pop(0))
                continue
            ready = [net for net in ready if net not in self.trail] or ready
            # a phase track keeps one row away from another one that runs beside it
            if rows:
                apart = [net for net in ready if net not in PHASES or not any(
                    other in PHASES and self.overlap(net, other) for other in rows[-1])]
                ready = apart or ready
            row, end = [], None
            for net in ready:
                if end is None or self.spans[net][0] - end >= TRACK_GAP:
                    row.append(net)
                    end = self.spans[net][1]
            rows.append(row)
            done.update(row)
        return rows

    def overlap(self, one, other):
        return self.spans[one][0] < self.spans[other][1] and self.spans[other][0] < self.spans[one][1]

    def height(self):
        return (len(self.rows) - 1) * TRACK_PITCH

    def draw(self, builder, first):
        """Draw the channel with its lowest track at y = first; {net: y of its track}."""
        tracks = metal12(first)
        row_of = {net: len(self.rows) - 1 - k for k, row in enumerate(self.rows) for net in row}
        for net, (low, high) in self.spans.items():
            tracks.wire(builder.design, row_of[net], low, high)

        # a gate column is as wide as its via pad, which leaves no notch between the gate pad and the via
        for terminal in self.terminals:
            half = HALF if terminal.half == VIA_HALF else VIA_HALF
            builder.rect("Metal1", terminal.x - half, terminal.end, terminal.x + half, tracks.y(row_of[terminal.net]))

        # one via for each group of columns of a net that lie too close for two, joined in Metal1
        groups = []
        for terminal in sorted(self.terminals, key=lambda t: (t.net, t.x)):
            group = groups[-1] if groups and groups[-1][0] == terminal.net else None
            if group and terminal.x - group[-1] < RULES["V1.a"] + RULES["V1.b"]:
                group.append(terminal.x)
            else:
                groups.append([terminal.net, terminal.x])
        for net, first_x, *rest in groups:
            tracks.via(builder.design, first_x, row_of[net])
            if rest and rest[-1] != first_x:
                y = tracks.y(row_of[net])
                builder.rect("Metal1", first_x - HALF, y - PAD, rest[-1] + HALF, y + PAD)
        return {net: tracks.y(row) for net, row in row_of.items()}


class Builder:
    def __init__(self, design_path):
        self.sizes = load(design_path)
        if self.sizes["cell"] != CELL:
            raise LayoutError(f"{self.sizes['path']} describes cell {self.sizes['cell']}, not {CELL}")
        self.design = Design(name=CELL, libname="censize")

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        self.design.append(Rect(xy=[[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], layer=[layer, purpose]))

    def place(self, template, params, x, y, name=None):
        instance = TEMPLATES[template].generate(name=name, params=params)
        return self.design.place(instance, placement, [x // PLACE_PITCH, y // PLACE_PITCH])

    def pin(self, net, layer, box):
        self.design.append(Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "pin"], netname=net, name=net))

    # terminals

    def terminals(self, device, kind):
        """(towards the channel, away from it) of a placed transistor."""
        pins = device.instance.pins
        head_low = device.params["head"] == "bottom"
        toward, away = [], []
        for k, net in enumerate(device.nets):
            (x0, y0), (x1, y1) = pins[f"sd{k}"].xy
            rail = net in RAILS[kind]
            leaves_low = rail != head_low
            (away if rail else toward).append(
                Terminal((x0 + x1) // 2, net, y0 if leaves_low else y1, "top" if leaves_low else "bottom"))
        (x0, y0), (x1, y1) = pins["g"].xy
        toward.append(Terminal((x0 + x1) // 2, device.gate, y0 if head_low else y1, "top" if head_low else "bottom",
                               GATE_PAD // 2))
        return toward, away

    def leave(self, device, down, up):
        """(towards the channel below, towards the channel above) of a placed transistor: the columns of
        the nets in down and in up, and the gate pad on the side of its poly bar."""
        pins, below, above = device.instance.pins, [], []
        for k, net in enumerate(device.nets):
            if f"sd{k}" not in pins:
                continue
            (x0, y0), (x1, y1) = pins[f"sd{k}"].xy
            if net in down:
                below.append(Terminal((x0 + x1) // 2, net, y0, "top"))
            if net in up:
                above.append(Terminal((x0 + x1) // 2, net, y1, "bottom"))
        (x0, y0), (x1, y1) = pins["g"].xy
        if device.params["head"] == "bottom":
            below.append(Terminal((x0 + x1) // 2, device.gate, y0, "top", GATE_PAD // 2))
        else:
            above.append(Terminal((x0 + x1) // 2, device.gate, y1, "bottom", GATE_PAD // 2))
        return below, above

    def dac_ends(self, trim, devices, side):
        """Terminals of the DAC devices towards the channel below them (side 0) or above them (side 1)."""
        return [t for device in devices for t in self.leave(device, *trim.ways[device.name])[side]]

    def place_dac(self, trim, left, pwell_left):
        """x of the DAC's lower devices, a column for each bit from left: the pmos side by side, the switch
        with its source over their t column, and the inverter nmos with its gate pad and drain under those
        of the pmos that drives tb."""
        cursor = {"pmos": left, "switch": left, "nmos": pwell_left}
        for group, switch, inverter in zip(trim.pmos, trim.switches, trim.nmos):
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

    def place_exact(self, device):
        """Place a transistor at its own x, which the DAC aligns to 5 nm rather than to the placement pitch."""
        device.instance = self.place(device.kind, device.params, snap_down(device.x, PLACE_PITCH), 0, device.name)
        device.instance.xy = [device.x, 0]

    def draw_dac(self, trim, channels, vss_y, top_strap):
        """Wire the placed DAC. channels are its three channels from the bottom, each with the y of its lowest
        track: inverters to pmos, pmos to switches, switches to units. Inverter sources drop to the vss tie
        and unit sources rise to the frame. Returns {net: y} of each channel and the (trim input, Metal2 box)
        of its track."""
        groups = [d for group in trim.pmos for d in group]
        ends = [self.dac_ends(trim, groups, 0) + self.dac_ends(trim, trim.nmos, 1),
                self.dac_ends(trim, groups, 1) + self.dac_ends(trim, trim.switches, 0),
                self.dac_ends(trim, trim.switches, 1) + self.dac_ends(trim, trim.units, 0)]
        tracks = []
        for (channel, first), terminals in zip(channels, ends):
            channel.terminals = terminals
            tracks.append(channel.draw(self, first))
        for terminal in self.dac_ends(trim, trim.nmos, 0):
            self.rect("Metal1", terminal.x - HALF, vss_y, terminal.x + HALF, terminal.end)
        for terminal in self.dac_ends(trim, trim.units, 1):
            self.rect("Metal1", terminal.x - HALF, terminal.end, terminal.x + HALF, top_strap)
        lowest = channels[0][0]
        pins = [(net, (low - WIRE_END, tracks[0][net] - WIRE // 2, high + WIRE_END, tracks[0][net] + WIRE // 2))
                for net, (low, high) in sorted(lowest.spans.items()) if net.startswith("trim")]
        return tracks, pins

    def over_row(self, row, kind, other):
        """Nets that only source and drain columns of this row carry, each with the window of y, from the
        row's origin, in which one Metal2 track over the row meets all of its columns."""
        shared = {t.net for t in other} | {device.gate for device in row}
        found = {}
        for device in row:
            for k, net in enumerate(device.nets):
                if net in RAILS[kind] or net in shared:
                    continue
                (_, low), (_, high) = device.instance.pins[f"sd{k}"].xy - device.instance.xy
                was = found.get(net, (low + PAD, high - PAD))
                found[net] = (max(was[0], low + PAD), min(was[1], high - PAD))
        return {net: window for net, window in found.items() if window[1] >= window[0]}

    def via(self, draw, x, y):
        """A via's cut and metal pads from its template, centred on (x, y) at any point of the 5 nm grid."""
        for layer, purpose, x0, y0, x1, y1 in draw(None)[0]:
            self.rect(layer, x + x0, y + y0, x + x1, y + y1, purpose)

    def stack(self, x, y):
        """Via1 and Via2 on one spot, with a Metal2 patch between them that meets the area rule."""
        self.via(draw_via1, x, y)
        self.via(draw_via2, x, y)
        self.rect("Metal2", x - PATCH // 2, y - WIRE // 2, x + PATCH // 2, y + WIRE // 2)

    def place_bands(self, banks, left, pocket_edge):
        """x of the devices of every band, the same in each: islands from left on either side of the bar, the
        risers of the lower islands' nodes, switches and pull-ups. Returns the right edge of the switches' activ."""
        first = banks[0]
        for below in (False, True):
            x = left
            for island in first.side(below):
                island.x = x
                x = on_pitch(x + mos_active(island.params) + RULES["Act.b"])
        comb = max(island.x + mos_active(island.params) for island in first.islands)
        column = mos_columns(first.islands[0].params)[0]

        # the lower islands' nodes rise right of the islands one via pitch apart, the innermost strap's first,
        # and the switches follow a via pad's clearance further on
        clear = 2 * VIA_HALF + RULES["M1.b"]
        x = comb - column + clear
        for island in sorted(first.side(True), key=lambda island: -island.x):
            first.risers[first.islands.index(island)] = x
            x += RULES["V1.a"] + RULES["V1.b"]
        x = on_pitch(max(first.risers.values()) + clear - column)
        for switch in first.switches:
            switch.x = x
            x = next_x(switch)
        switch_right = max(d.x + mos_active(d.params) for d in first.switches)
        x = on_pitch(max(x, pocket_edge(switch_right) + RULES["NW.c"]))
        for pullup in first.pullups:
            pullup.x = x
            x = next_x(pullup)

        for band in banks[1:]:
            for device, model in zip(band.devices(), first.devices()):
                device.x = model.x
            band.risers = dict(first.risers)
        return switch_right

    def draw_band(self, band, contact_x, vss_y, vdd_x):
        """Place one band and wire it up to its Metal2 straps and source rails. Returns {control net: [(x, y)
        of its gate pads]} and the y of the band's vss rail."""
        for device in band.devices():
            y = band.lower_top() if device.name in band.lower else band.bottom
            device.instance = self.place(device.kind, device.params, device.x, y, device.name)

        # the islands' poly bar, contacted on its left where the phase wire arrives, the contact level with
        # the drivers' gate pads
        y, bar = band.pad_y(), band.bar_y()
        right = max(island.x + mos_active(island.params) for island in band.islands)
        edge = CUT // 2 + RULES["Cnt.d"]
        self.rect("GatPoly", contact_x - edge, y - HEAD // 2, contact_x + edge, y + HEAD // 2)
        self.rect("GatPoly", contact_x - edge, bar - BAR // 2, right, bar + BAR // 2)
        self.rect("Cont", contact_x - CUT // 2, y - CUT // 2, contact_x + CUT // 2, y + CUT // 2)
        self.rect("Metal1", contact_x - GATE_PAD // 2, y - PAD_HEIGHT // 2, contact_x + GATE_PAD // 2,
                  y + PAD_HEIGHT // 2)

        # channel nodes go to one Metal2 strap each above the band, those of the lower islands through a
        # Metal1 strap under them and a riser, and sources drop to their rail
        straps, under = band.straps(), band.lower_straps()
        rails = {"vss": y - RAIL_DROP if vss_y is None else vss_y, "vdd": y - RAIL_DROP}
        columns, dropped = {net: [] for net in straps}, {}
        for device in band.devices():
            for k, net in enumerate(device.nets):
                (x0, y0), (x1, y1) = device.instance.pins[f"sd{k}"].xy
                x = (x0 + x1) // 2
                if net in rails:
                    self.rect("Metal1", x - HALF, rails[net], x + HALF, y0)
                    dropped.setdefault(net, []).append(x)
                elif device.name in band.lower:
                    self.rect("Metal1", x - HALF, under[net], x + HALF, y0)
                else:
                    self.rect("Metal1", x - HALF, y1, x + HALF, straps[net])
                    self.via(draw_via1, x, straps[net])
                    columns[net].append(x)
        for island in band.side(True):
            net, riser = island.nets[0], band.risers[band.islands.index(island)]
            first = island.instance.pins["sd0"].xy[0][0]
            self.rect("Metal1", first, under[net] - HALF, riser + HALF, under[net] + HALF)
            self.rect("Metal1", riser - HALF, under[net] - HALF, riser + HALF, straps[net])
            self.via(draw_via1, riser, straps[net])
            columns[net].append(riser)
        for net, found in columns.items():
            low, high = stretch(min(found), max(found))
            self.rect("Metal2", low - WIRE_END, straps[net] - WIRE // 2, high + WIRE_END, straps[net] + WIRE // 2)
        strap = TAP_METAL // 2
        if vss_y is None:
            self.rect("Metal1", min(dropped["vss"]) - HALF, rails["vss"] - strap, max(dropped["vss"]) + HALF,
                      rails["vss"] + strap)
        if "vdd" in dropped:
            self.rect("Metal1", min(dropped["vdd"]) - HALF, rails["vdd"] - strap, vdd_x, rails["vdd"] + strap)

        pads = {}
        for device in band.switches + band.pullups:
            (x0, y0), (x1, y1) = device.instance.pins["g"].xy
            pads.setdefault(device.gate, []).append(((x0 + x1) // 2, (y0 + y1) // 2))
        return pads, rails["vss"]

    def build(self):
        mirror, pmos, nmos = rows(self.sizes["device"])
        banks = bands(self.sizes)
        trim = dac(self.sizes)
        tap, half_tap = TAP_WIDTH, TAP_WIDTH // 2
        head = RULES["Gat.c"] + HEAD

        # x from the guard ring at the origin inwards: NWell, vdd tie frame, isolated p-well
        guard = 0
        well_x = guard + tap + RULES["NW.f"]
        frame_x = well_x + RING_WIDTH - RULES["NW.e"] - tap
        inside = frame_x + tap
        hole_x = inside + RULES["NW.e"]
        iso_margin = RULES["nmosi.b"] - RING_BURIED

        # the trim units lead the mirror row, biggest bit next to M0
        x = on_pitch(inside + RULES["Act.b"])
        for device in (trim.units if trim else []) + mirror:
            device.x = on_pitch(x)
            x = next_x(device)
        pwell_left = core_left = on_pitch(max(hole_x + iso_margin, inside + RULES["Act.b"]))
        links = []
        if trim:
            # DAC columns left of the core, their channels packed at once
            self.place_dac(trim, on_pitch(inside + RULES["Act.b"]), pwell_left)
            for device in trim.lower():
                self.place_exact(device)
            groups = [d for group in trim.pmos for d in group]
            inverter_channel = Channel(self.dac_ends(trim, groups, 0) + self.dac_ends(trim, trim.nmos, 1))
            switch_channel = Channel(self.dac_ends(trim, groups, 1) + self.dac_ends(trim, trim.switches, 0))

            # a Metal1 jumper right of the DAC joins its vdd track to the one over the core
            edge = max(d.x + max(reach(d), mos_gate_x(d.params) + GATE_PAD // 2) for d in trim.lower())
            track_edge = WIRE_END + max(high for channel in (inverter_channel, switch_channel)
                                        for net, (_, high) in channel.spans.items() if net != "vdd")
            jumper = snap_up(max(edge + RULES["M1.b"] + VIA_HALF, track_edge + RULES["Mn.b"] + WIRE_END))
            switch_channel = Channel(switch_channel.terminals, extra=[Terminal(frame_x + half_tap, "vdd", 0, "bottom"),
                                                                      Terminal(jumper, "vdd", 0, "bottom")])
            links.append(Terminal(jumper, "vdd", 0, "bottom"))
            # the core's first gate pad and its shortest tracks reach left of its first column
            core_left = on_pitch(max(core_left, jumper + VIA_HALF + RULES["M1.b"] + GATE_PAD // 2,
                                     track_edge + RULES["Mn.b"] + MIN_TRACK // 2 + WIRE_END))

            # the units' ibias strap drops in Metal3 to the mirror's, between the last unit and M0
            ibias_x = snap_down((trim.units[-1].x + mos_gate_x(trim.units[-1].params) + mirror[0].x
                                 + mos_gate_x(mirror[0].params)) // 2)
            links.append(Terminal(ibias_x, "ibias", 0, "top"))
        columns = list(zip(pmos, nmos))

        def place_core(x):
            for pair in columns:
                pair = [device for device in pair if device]
                if not pair:
                    continue
                for device in pair:
                    device.x = on_pitch(x)
                x = max(next_x(device) for device in pair)

        pmos, nmos = [device for device in pmos if device], [device for device in nmos if device]
        if trim:
            # the mirror, pushed right by the units, ends within the core's poly and rail columns, so that the
            # phase wires to the bank keep their length
            place_core(0)
            rails = [d.x + mos_columns(d.params)[k] for d in pmos for k, net in enumerate(d.nets)
                     if net in RAILS["pmos"]]
            mirror_columns = [d.x + column for d in mirror for column in mos_columns(d.params)]
            core_left = on_pitch(max(core_left, max(mirror_columns) - max(rails),
                                     max(d.x + reach(d) for d in mirror) - max(d.x + reach(d) for d in pmos + nmos)))
            # M0's drains keep clear of the vdd columns under them, so that y keeps the lowest track over the pmos row
            supplies = [d.x + mos_columns(d.params)[k] for d in pmos for k, net in enumerate(d.nets) if net == "vdd"]
            drains = [d.x + mos_columns(d.params)[k] for d in mirror for k, net in enumerate(d.nets) if net == "y"]
            while any(abs(drain - core_left - supply) < 2 * VIA_HALF + RULES["M1.b"]
                      for drain in drains for supply in supplies):
                core_left += PLACE_PITCH
        place_core(core_left)

        # the channels' columns depend on x alone, so their tracks are packed before the rows get their y
        for row in (nmos, pmos, mirror, trim.units if trim else []):
            for device in row:
                device.instance = self.place(device.kind, device.params, device.x, 0, device.name)

        def ends(row, kind):
            found = [self.terminals(device, kind) for device in row]
            return [t for toward, _ in found for t in toward], [t for _, away in found for t in away]

        local = self.over_row(nmos, "nmos", ends(pmos, "pmos")[0])
        # y reaches the nmos keeper through a Metal3 strap across the pmos row
        feed = [t.x for t in ends(nmos, "nmos")[0] if t.net == "y"]
        feed = [Terminal(snap_up(min(feed), TRACK_PITCH), "y", 0, "bottom")] if feed else []

        def middle_ends():
            return [t for t in ends(pmos, "pmos")[0] + ends(nmos, "nmos")[0] if t.net not in local]

        def upper_channel(ties):
            return Channel(ends(mirror, "mirror")[0] + ends(pmos, "pmos")[1],
                           extra=[Terminal(x, "vdd", 0, "bottom") for x in ties] + feed + links)

        # with a DAC the vdd track over the core reaches the frame through the jumper, not on its own
        left_ties = [] if trim else [frame_x + half_tap]
        if trim:
            # y leaves the core in the Metal3 strap of the nmos keeper, or in one of its own left of the core
            rise = feed[0].x if feed else snap_up(core_left, TRACK_PITCH)
            # the units' ibias strap takes the top track and a vdd track under it shields it from the drains,
            # while y keeps to the bottom one next to the switches
            unit_channel = Channel(self.dac_ends(trim, trim.switches, 1) + self.dac_ends(trim, trim.units, 0),
                                   extra=[Terminal(rise, "y", 0, "bottom"), Terminal(ibias_x, "ibias", 0, "top"),
                                          Terminal(frame_x + half_tap, "vdd", 0, "top"),
                                          Terminal(ibias_x, "vdd", 0, "top")], lead=("ibias", "vdd"), trail=("y",))
            if not feed:
                links.append(Terminal(rise, "y", 0, "bottom"))

        core_right = max(device.x + mos_active(device.params) for device in pmos + nmos)
        vss_left, vss_right = pwell_left, on_pitch(core_right)
        if banks:
            ends_at = {net: max(t.x for t in middle_ends() if t.net == net) for net in PHASES}
            # the phase whose track ends furthest right goes on in its row to the middle band, the others
            # leave the channel in Metal3, the lower under the nmos row to the bottom band and the upper
            # over the pmos row to the top band
            through = max(PHASES, key=lambda net: ends_at[net])

            # the vdd track stays over the core, as the pull-ups reach the frame's right side
            upper = upper_channel(left_ties)

            # the phase wires meet the bands' poly bars on their left, clear of the core's poly and pads, and
            # rise there clear of the tracks that end short of the bank
            ending = [high for net, (_, high) in Channel(middle_ends(), extra=feed).spans.items() if net != through]
            clear = 2 * WIRE_END + RULES["Mn.b"]
            contact_x = on_pitch(max(max(d.x + reach(d) for d in mirror + pmos + nmos) + RULES["Gat.b"] + CUT // 2
                                     + RULES["Cnt.d"], max(ending) + clear,
                                     max(high for _, high in upper.spans.values()) + clear + RISER_OFFSET))
            middle = Channel(middle_ends(), extra=feed + [Terminal(contact_x, through, 0, "bottom")])
            height = {net: len(middle.rows) - k for k, row in enumerate(middle.rows) for net in row}
            order = sorted((net for net in PHASES if net != through), key=lambda net: height[net])
            order.insert(1, through)
            banks.sort(key=lambda band: order.index(band.net))

            column = mos_columns(banks[0].islands[0].params)[0]
            pmos_right = max(d.x + mos_active(d.params) for d in mirror + pmos)
            left = on_pitch(max(contact_x + clear - column, pmos_right + RULES["NW.c"] + RULES["nmosi.c"]))

            def pocket_edge(switch_right):
                """Right edge of the p-well, with the pull-ups in the NWell beyond it."""
                tie_right = on_pitch(max(core_right, switch_right))
                return max(switch_right + RULES["nmosi.c"], tie_right + iso_margin + RULES["NW.e"])

            switch_right = self.place_bands(banks, left, pocket_edge)
            vss_right = on_pitch(max(core_right, switch_right))
        else:
            middle = Channel(middle_ends(), extra=feed, phases=True)

        right = max(max(device.x + reach(device) for device in mirror + pmos) + RULES["Act.b"],
                    max(device.x + reach(device) for device in nmos) + RULES["Gat.b"],
                    vss_right + iso_margin + RULES["NW.e"])
        if banks:
            right = max(right, max(d.x + reach(d) for d in banks[0].switches) + RULES["Gat.b"],
                        max((d.x + reach(d) + RULES["Act.b"] for d in banks[0].pullups), default=0))
        frame_right = on_pitch(right + tap)
        hole_right = frame_right - tap - RULES["NW.e"]
        frame_ties = left_ties + ([] if banks else [frame_right - half_tap])
        if not banks:
            upper = upper_channel(frame_ties)

        # y from the bottom of the frame up
        frame_y = frame_x
        hole_y = frame_y + tap + RULES["NW.e"]
        vss_y = on_pitch(hole_y + iso_margin + half_tap)
        nmos_top = on_pitch(vss_y + half_tap + RULES["pSD.c1"] + RULES["pSD.j"] + max(d.params["w"] for d in nmos))
        hole_top = nmos_top + max(head, RULES["nmosi.c"])
        middle_first = nmos_top + TRACK_CLEAR
        pmos_bottom = on_pitch(max(middle_first + middle.height() + TRACK_CLEAR,
                                  hole_top + RULES["NW.c"], nmos_top + 2 * head + RULES["Gat.b"]))
        pmos_top = pmos_bottom + max(d.params["w"] for d in pmos)
        upper_first = pmos_top + TRACK_CLEAR
        mirror_bottom = on_pitch(max(upper_first + upper.height() + TRACK_CLEAR,
                                    pmos_top + RULES["Gat.c"] + head + RULES["Gat.b"]))
        mirror_top = mirror_bottom + max(d.params["w"] for d in mirror)
        frame_top = on_pitch(mirror_top + RULES["pSD.i"] + RULES["pSD.d1"] + tap)
        for row, y in ((nmos, nmos_top), (pmos, pmos_bottom), (mirror, mirror_bottom)):
            for device in row:
                device.instance.xy = [device.x, y]
        pmos_low, pmos_high = pmos_bottom, mirror_top
        if trim:
            # the DAC's rows from its inverters on the nmos row up: pmos, switches, units
            group_bottom = on_pitch(max(middle_first + inverter_channel.height() + TRACK_CLEAR,
                                        hole_top + RULES["NW.c"], nmos_top + 2 * head + RULES["Gat.b"]))
            group_top = group_bottom + max(d.params["w"] for group in trim.pmos for d in group)
            switch_bottom = on_pitch(max(group_top + TRACK_CLEAR + switch_channel.height() + TRACK_CLEAR,
                                         group_top + RULES["Gat.c"] + head + RULES["Gat.b"]))
            switch_top = switch_bottom + max(d.params["w"] for d in trim.switches)
            units_bottom = on_pitch(max(switch_top + TRACK_CLEAR + unit_channel.height() + TRACK_CLEAR,
                                        switch_top + RULES["Gat.c"] + head + RULES["Gat.b"]))
            units_top = units_bottom + max(d.params["w"] for d in trim.units)
            frame_top = max(frame_top, on_pitch(units_top + RULES["pSD.i"] + RULES["pSD.d1"] + tap))
            for row, y in ((trim.nmos, nmos_top), (groups, group_bottom), (trim.units, units_bottom)):
                for device in row:
                    device.instance.xy = [device.x, y]
            # the switches hang from one line, which keeps their y and t columns up to the units short
            for device in trim.switches:
                device.instance.xy = [device.x, switch_top - device.params["w"]]
            pmos_low, pmos_high = min(pmos_low, group_bottom), max(pmos_high, units_top)

        if banks:
            # bands from the vss tie up, the bottom one's switches on the tie itself
            pitch = band_pitch(banks[0])
            lowest = on_pitch(vss_y + TAP_METAL // 2 + RULES["M1.b"] - banks[0].reach_down())
            for index, band in enumerate(banks):
                band.bottom = lowest + index * pitch
            band_top = banks[-1].bottom + max(d.params["w"] for d in banks[-1].islands + banks[-1].switches)
            controls = sorted({device.gate for device in banks[0].switches})
            joins = {net: banks[-1].reach_up() - PAD + (k + 1) * TRACK_PITCH for k, net in enumerate(controls)}
            frame_top = max(frame_top, on_pitch(max(joins.values()) + WIRE // 2 + RULES["Mn.b"] + tap))
            if banks[0].pullups:
                hole_right = pocket_edge(switch_right)

        # one pSD over all pmos rows, which leaves no notch between devices of different width
        every = pmos + mirror + ([d for d in trim.lower() + trim.units if d.kind == "pmos"] if trim else [])
        pmos_right = max(d.x + mos_active(d.params) for d in every)
        self.rect("pSD", min(d.x for d in every) - RULES["pSD.c"], pmos_low - RULES["pSD.i"],
                  pmos_right + RULES["pSD.c"], pmos_high + RULES["pSD.i"])

        # vdd tie frame, the isolated p-well in it, and the guard ring around the NWell
        self.place("nring", {"width": frame_right - frame_x, "height": frame_top - frame_y}, frame_x, frame_y, "frame")
        margin = RING_WIDTH - RULES["NW.e"] - tap
        well = (frame_x - margin, frame_y - margin, frame_right + margin, frame_top + margin)
        # the p-well rises around the bank
        bank_x, bank_top = hole_right, hole_top
        if banks:
            bank_x = left - RULES["nmosi.c"]
            bank_top = band_top + RULES["nmosi.c"]
        self.rect("NWell", well[0], well[1], well[2], hole_y)
        self.rect("NWell", well[0], hole_y, hole_x, well[3])
        self.rect("NWell", hole_right, hole_y, well[2], well[3])
        self.rect("NWell", hole_x, hole_top, bank_x, well[3])
        if banks:
            self.rect("NWell", bank_x, bank_top, hole_right, well[3])
        # nBuLay under all of the NWell but its outer 0.4 um, as the kit's deck derives it under the wide pmos part anyway
        inset = RING_WIDTH - RING_BURIED
        self.rect("nBuLay", well[0] + inset, well[1] + inset, well[2] - inset, well[3] - inset)
        outer = (well[0] - RULES["NW.f"] - tap, well[1] - RULES["NW.f"] - tap,
                 well[2] + RULES["NW.f"] + tap, well[3] + RULES["NW.f"] + tap)
        self.place("pring", {"width": outer[2] - outer[0], "height": outer[3] - outer[1]}, outer[0], outer[1], "guard")

        # vss tie of the p-well under the nmos row
        self.place("ptap", {"length": vss_right - vss_left, "direction": "h"}, vss_left, vss_y, "vss_tie")
        for terminal in ends(nmos, "nmos")[1]:
            self.rect("Metal1", terminal.x - HALF, vss_y, terminal.x + HALF, terminal.end)

        # mirror sources up into the top side of the frame
        top_strap = frame_top - half_tap
        for terminal in ends(mirror, "mirror")[1]:
            self.rect("Metal1", terminal.x - HALF, terminal.end, terminal.x + HALF, top_strap)

        # the channels again with the rows in place, so that every column ends where its row now sits
        middle.terminals = middle_ends()
        for net, (low, high) in local.items():
            tracks = metal12(snap_down(nmos_top + (low + high) // 2))
            columns = [t.x for t in ends(nmos, "nmos")[0] if t.net == net]
            tracks.wire(self.design, 0, *stretch(min(columns), max(columns)))
            for x in columns:
                tracks.via(self.design, x, 0)
        upper.terminals = ends(mirror, "mirror")[0] + ends(pmos, "pmos")[1]
        middle_tracks = middle.draw(self, middle_first)
        upper_tracks = upper.draw(self, upper_first)
        for x in frame_ties:
            metal12(upper_tracks["vdd"]).via(self.design, x, 0)
        trim_pins = []
        if trim:
            (_, switch_tracks, units_tracks), trim_pins = self.draw_dac(
                trim, [(inverter_channel, middle_first), (switch_channel, group_top + TRACK_CLEAR),
                       (unit_channel, switch_top + TRACK_CLEAR)], vss_y, top_strap)
            for tracks in (switch_tracks, units_tracks):
                metal12(tracks["vdd"]).via(self.design, frame_x + half_tap, 0)
            for y in (switch_tracks["vdd"], upper_tracks["vdd"]):
                self.via(draw_via1, jumper, y)
            self.rect("Metal1", jumper - HALF, switch_tracks["vdd"], jumper + HALF, upper_tracks["vdd"])
            for y in (upper_tracks["ibias"], units_tracks["ibias"]):
                self.via(draw_via2, ibias_x, y)
            self.rect("Metal3", ibias_x - WIRE // 2, upper_tracks["ibias"] - WIRE_END, ibias_x + WIRE // 2,
                      units_tracks["ibias"] + WIRE_END)
            if not feed:
                for y in (upper_tracks["y"], units_tracks["y"]):
                    self.via(draw_via2, rise, y)
                self.rect("Metal3", rise - WIRE // 2, upper_tracks["y"] - WIRE_END, rise + WIRE // 2,
                          units_tracks["y"] + WIRE_END)
        for terminal in feed:
            # with a DAC the strap goes on up to the switches' y track
            spots = [middle_tracks["y"], upper_tracks["y"]] + ([units_tracks["y"]] if trim else [])
            for y in spots:
                metal23(y).via(self.design, terminal.x, 0)
            self.rect("Metal3", terminal.x - WIRE // 2, spots[0] - WIRE_END, terminal.x + WIRE // 2,
                      spots[-1] + WIRE_END)

        lengths = {net: middle.spans[net][1] - middle.spans[net][0] for net in PHASES}
        control_pins = []
        if banks:
            pads, vss_rails = {}, []
            for index, band in enumerate(banks):
                found, rail = self.draw_band(band, contact_x, vss_y if index == 0 else None, frame_right - half_tap)
                vss_rails.append(rail)
                for net, spots in found.items():
                    pads.setdefault(net, []).extend(spots)

            # the other bands' vss rails come down to the tie in Metal3 over the first switch's source
            vss_x = banks[0].switches[0].instance.pins["sd0"].xy[0][0] + HALF
            for y in vss_rails:
                self.stack(vss_x, y)
            self.rect("Metal3", vss_x - WIRE // 2, min(vss_rails) - WIRE_END, vss_x + WIRE // 2,
                      max(vss_rails) + WIRE_END)

            # each control runs up in Metal3 over its gate pads to its own Metal2 row above the bank
            for net in controls:
                columns = sorted({x for x, _ in pads[net]})
                for x, y in pads[net]:
                    self.stack(x, y)
                for x in columns:
                    bottom = min(y for spot_x, y in pads[net] if spot_x == x)
                    self.via(draw_via2, x, joins[net])
                    self.rect("Metal3", x - WIRE // 2, bottom - WIRE_END, x + WIRE // 2, joins[net] + WIRE_END)
                low, high = stretch(min(columns), max(columns))
                box = (low - WIRE_END, joins[net] - WIRE // 2, high + WIRE_END, joins[net] + WIRE // 2)
                self.rect("Metal2", *box)
                control_pins.append((net, box))

            # phase wires to the bands' contacts. The middle one goes on in Metal2 from its track and rises to its
            # contact. The others leave their tracks in Metal3, which couples less to the Metal2 tracks beside it:
            # the lower one under the nmos row, where only source columns run down to the tie, and the upper one
            # over the pmos row, rising just left of the middle one's riser.
            for band in banks:
                net, track, pad = band.net, middle_tracks[band.net], band.pad_y()
                start = ends_at[net]
                if net == through:
                    layer, path = "Metal2", [(contact_x, track), (contact_x, pad)]
                elif net == order[0]:
                    passing = [d for d in nmos if d.x + mos_active(d.params) > start - WIRE and d.x < contact_x]
                    level = snap_down(min([nmos_top - d.params["w"] for d in passing] + [pad]) - WIRE // 2 - WIRE_END)
                    layer, path = "Metal3", [(start, track), (start, level), (contact_x, level), (contact_x, pad)]
                else:
                    level, turn = (pmos_bottom + pmos_top) // 2, contact_x - RISER_OFFSET
                    layer = "Metal3"
                    path = [(start, track), (start, level), (turn, level), (turn, pad), (contact_x, pad)]
                if layer == "Metal3":
                    self.via(draw_via2, start, track)
                    self.via(draw_via2, *path[-2])
                self.via(draw_via1, contact_x, pad)
                for (x0, y0), (x1, y1) in zip(path[:-2], path[1:-1]):
                    self.rect(layer, min(x0, x1) - WIRE // 2, min(y0, y1) - WIRE // 2, max(x0, x1) + WIRE // 2,
                              max(y0, y1) + WIRE // 2)
                # the last leg is Metal2 as wide as the via pads at its ends, and no shorter than the area rule asks
                (x0, y0), (x1, y1) = path[-2:]
                low, high = min(x0, x1) - WIRE_END, max(x0, x1) + WIRE_END
                short = RULES["Mn.d"] // (abs(y1 - y0) + WIRE) + 1 - (high - low)
                if short > 0:
                    low, high = low - snap_up(short / 2), high + snap_up(short / 2)
                self.rect("Metal2", low, min(y0, y1) - WIRE // 2, high, max(y0, y1) + WIRE // 2)
                lengths[net] += sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(path, path[1:]))

        # ports
        strap = TAP_METAL // 2
        self.pin("vdd", "Metal1", (frame_x, top_strap - strap, frame_x + 2000, top_strap + strap))
        self.pin("vss", "Metal1", (vss_left, vss_y - strap, vss_left + 2000, vss_y + strap))
        guard_strap = outer[3] - half_tap
        self.pin("vsub", "Metal1", (outer[0], guard_strap - strap, outer[0] + 2000, guard_strap + strap))
        for net, tracks, channel in (("ibias", upper_tracks, upper), ("en", middle_tracks, middle),
                                     ("out", middle_tracks, middle)):
            low, high = channel.spans[net]
            y = tracks[net]
            self.pin(net, "Metal2", (low - WIRE_END, y - RULES["Mn.a"] // 2, high + WIRE_END, y + RULES["Mn.a"] // 2))
        for net, box in control_pins + trim_pins:
            self.pin(net, "Metal2", box)

        implant = 2 * RULES["pSD.c1"]
        self.report = {"size_um": ((outer[2] - outer[0] + implant) / 1000, (outer[3] - outer[1] + implant) / 1000),
                       "phase_tracks_um": {net: length / 1000 for net, length in lengths.items()}}
        return self.design


def build(design_path):
    """The ring_osc layout as a laygo2 design, and its size and phase track lengths."""
    builder = Builder(design_path)
    design = builder.build()
    return design, builder.report

from ..devices import device_entry, next_x, terminals, transistor
from ..grid import metal12, on_pitch
from ..routing import PAD, stretch
from ..tech import snap_down
from ..templates import mos_active
from . import buffer, keeper

PHASES = ("d0", "d1", "d2")

# drain, gate and source of the stages, and the sizing file's entry of each
STAGES = {
    "mpa": ("d0", "d2", "y", "mpa"),
    "mpb": ("d0", "en", "y", "mpb"),
    "mna": ("d0", "d2", "s0", "mna"),
    "mnb": ("s0", "en", "vss", "mnb"),
    "mp1": ("d1", "d0", "y", "mp1"),
    "mn1": ("d1", "d0", "vss", "mn1"),
    "mp2": ("d2", "d1", "y", "mp2"),
    "mn2": ("d2", "d1", "vss", "mn2"),
}
TERMINALS = {**STAGES, **keeper.TERMINALS, **buffer.TERMINALS}

# core columns from left to right, pmos over nmos, None where a column has one device. Each stage sits
# next to the gates that its output drives, so that the three phase wires come out short and nearly
# equal before they are evened out. With a bank each phase wire runs on instead to its own band of
# capacitors right of the core.
CORE = [("mkeep", "mkeepn"), (None, "mswitch"), ("mpinv", "mninv"), ("mpx0", "mnx0"), ("mpb", "mnb"),
        ("mpa", "mna"), ("mp1", "mn1"), ("mp2", "mn2"), ("mpo", "mno"), ("mpx1", "mnx1"), ("mpq", "mnq")]

# nets that leave each row away from its routing channel
RAILS = {"mirror": {"vdd"}, "pmos": {"y", "vdd"}, "nmos": {"vss"}}


def ends(row, kind):
    """(towards the channel, away from it) of every transistor of a placed row."""
    found = [terminals(device, RAILS[kind]) for device in row]
    return [t for toward, _ in found for t in toward], [t for _, away in found for t in away]


def over_row(row, kind, other):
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


class Core:
    """The stages, the keeper and the buffer in a pmos row over an nmos row, with the channel between them."""

    def __init__(self, devices):
        skipped = keeper.left_out(devices)
        drawn = [None if name in skipped else name for pair in CORE for name in pair]
        pmos = [self.device(devices, name, "pmos", "bottom") if name else None for name in drawn[::2]]
        nmos = [self.device(devices, name, "nmos", "top") if name else None for name in drawn[1::2]]
        self.columns = list(zip(pmos, nmos))
        self.pmos = [device for device in pmos if device]
        self.nmos = [device for device in nmos if device]
        self.local = {}

    @staticmethod
    def device(devices, name, kind, head):
        drain, gate, source, key = TERMINALS[name]
        return transistor(name, device_entry(devices, key), (drain, gate, source), RAILS[kind], head)

    def place(self, x):
        """x of every column from x on, each column as wide as its wider device."""
        for pair in self.columns:
            pair = [device for device in pair if device]
            if not pair:
                continue
            for device in pair:
                device.x = on_pitch(x)
            x = max(next_x(device) for device in pair)

    def right(self):
        return max(device.x + mos_active(device.params) for device in self.pmos + self.nmos)

    def find_local(self):
        """With the rows placed: the nets that run on a track over the nmos row rather than in the channel."""
        self.local = over_row(self.nmos, "nmos", ends(self.pmos, "pmos")[0])

    def middle_ends(self):
        return [t for t in ends(self.pmos, "pmos")[0] + ends(self.nmos, "nmos")[0] if t.net not in self.local]

    def draw_local(self, canvas, nmos_top):
        for net, (low, high) in self.local.items():
            tracks = metal12(snap_down(nmos_top + (low + high) // 2))
            columns = [t.x for t in ends(self.nmos, "nmos")[0] if t.net == net]
            tracks.wire(canvas.design, 0, *stretch(min(columns), max(columns)))
            for x in columns:
                tracks.via(canvas.design, x, 0)

from ..grid import TRACK_PITCH, WIRE, WIRE_END, metal23
from ..routing import Terminal
from ..tech import snap_up

# drain, gate and source of the keeper and the inverter of en, and the sizing file's entry of each
TERMINALS = {
    "mkeep": ("ks", "ks", "y", "mkeep"),
    "mkeepn": ("y", "y", "ks", "mkeepn"),
    "mswitch": ("ks", "enb", "vss", "mswitch"),
    "mpinv": ("enb", "en", "vdd", "mpinv"),
    "mninv": ("enb", "en", "vss", "mninv"),
}

KEEPER = set(TERMINALS)


def left_out(devices):
    """Core devices not drawn: the keeper goes with its inverter when the sizing has none."""
    return set() if "mkeep" in devices else KEEPER


def feed(nmos_ends):
    """The terminal of the Metal3 strap on which y reaches the nmos keeper across the pmos row, in a list
    that is empty without a keeper."""
    found = [t.x for t in nmos_ends if t.net == "y"]
    return [Terminal(snap_up(min(found), TRACK_PITCH), "y", 0, "bottom")] if found else []


def draw_feed(canvas, feed, tracks):
    """The Metal3 strap of y through its track in each channel of tracks, from the lowest up."""
    for terminal in feed:
        spots = [found["y"] for found in tracks]
        for y in spots:
            metal23(y).via(canvas.design, terminal.x, 0)
        canvas.rect("Metal3", terminal.x - WIRE // 2, spots[0] - WIRE_END, terminal.x + WIRE // 2,
                    spots[-1] + WIRE_END)

from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from .grid import PLACE_PITCH, TRACK_PITCH, WIRE, WIRE_END, metal12, placement
from .tech import RULES, snap_down, snap_up
from .templates import TEMPLATES, LayoutError, draw_via1, draw_via2

HALF = RULES["M1.a"] // 2
PAD = RULES["V1.a"] // 2 + RULES["V1.c1"]
VIA_HALF = RULES["V1.a"] // 2 + RULES["V1.c"]
# a channel's tracks keep this far from the activ of the rows on either side
TRACK_CLEAR = 330
# two tracks in one row keep this far apart between their last vias
TRACK_GAP = 2 * WIRE_END + RULES["Mn.b"]
MIN_TRACK = snap_up(RULES["Mn.d"] / RULES["Mn.a"])
# a Metal2 patch between stacked vias long enough for the area rule
PATCH = MIN_TRACK + 40


@dataclass
class Terminal:
    x: int
    net: str
    end: int
    side: str
    half: int = VIA_HALF


def stretch(low, high):
    """A track's span, long enough for the Metal2 area rule."""
    short = MIN_TRACK - (high - low + 2 * WIRE_END)
    grow = snap_up(short / 2) if short > 0 else 0
    return low - grow, high + grow


class Canvas:
    """A laygo2 design drawn on the 5 nm grid: rectangles, template instances, pins and vias."""

    def __init__(self, name):
        self.design = Design(name=name, libname="censize")

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        self.design.append(Rect(xy=[[min(x0, x1), min(y0, y1)], [max(x0, x1), max(y0, y1)]], layer=[layer, purpose]))

    def place(self, template, params, x, y, name=None):
        instance = TEMPLATES[template].generate(name=name, params=params)
        return self.design.place(instance, placement, [x // PLACE_PITCH, y // PLACE_PITCH])

    def place_exact(self, template, params, x, y, name=None):
        """Place an instance at any point of the 5 nm grid rather than on the placement pitch."""
        instance = self.place(template, params, snap_down(x, PLACE_PITCH), snap_down(y, PLACE_PITCH), name)
        instance.xy = [x, y]
        return instance

    def pin(self, net, layer, box):
        self.design.append(Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "pin"], netname=net, name=net))

    def via(self, draw, x, y):
        """A via's cut and metal pads from its template, centred on (x, y) at any point of the 5 nm grid."""
        for layer, purpose, x0, y0, x1, y1 in draw(None)[0]:
            self.rect(layer, x + x0, y + y0, x + x1, y + y1, purpose)

    def stack(self, x, y):
        """Via1 and Via2 on one spot, with a Metal2 patch between them that meets the area rule."""
        self.via(draw_via1, x, y)
        self.via(draw_via2, x, y)
        self.rect("Metal2", x - PATCH // 2, y - WIRE // 2, x + PATCH // 2, y + WIRE // 2)


class Channel:
    """Metal2 tracks between two rows, reached by Metal1 columns that come down from the row above
    (top terminals) and up from the row below (bottom terminals).

    The nets in even get tracks of one length, grown towards the right. Two nets of apart keep a row
    between their tracks where these run beside each other. Nets in lead take the top rows in their
    order, and those in trail wait for the bottom rows."""

    def __init__(self, terminals, extra=(), even=(), apart=(), lead=(), trail=()):
        self.terminals = terminals
        self.apart = set(apart)
        self.lead = [net for net in lead if net in {t.net for t in [*terminals, *extra]}]
        self.trail = set(trail)
        self.spans = {}
        for terminal in [*terminals, *extra]:
            low, high = self.spans.get(terminal.net, (terminal.x, terminal.x))
            self.spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
        present = [net for net in even if net in self.spans]
        length = max((self.spans[net][1] - self.spans[net][0] for net in present), default=0)
        for net in present:
            self.spans[net] = (self.spans[net][0], self.spans[net][0] + length)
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
            if lead and lead[0] in ready:
                rows.append([lead[0]])
                done.add(lead.pop(0))
                continue
            ready = [net for net in ready if net not in self.trail] or ready
            if rows:
                spaced = [net for net in ready if net not in self.apart or not any(
                    other in self.apart and self.overlap(net, other) for other in rows[-1])]
                ready = spaced or ready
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

    def draw(self, canvas, first):
        """Draw the channel with its lowest track at y = first; {net: y of its track}."""
        tracks = metal12(first)
        row_of = {net: len(self.rows) - 1 - k for k, row in enumerate(self.rows) for net in row}
        for net, (low, high) in self.spans.items():
            tracks.wire(canvas.design, row_of[net], low, high)

        # a gate column is as wide as its via pad, which leaves no notch between the gate pad and the via
        for terminal in self.terminals:
            half = HALF if terminal.half == VIA_HALF else VIA_HALF
            canvas.rect("Metal1", terminal.x - half, terminal.end, terminal.x + half, tracks.y(row_of[terminal.net]))

        # one via for each group of columns of a net that lie too close for two, joined in Metal1
        groups = []
        for terminal in sorted(self.terminals, key=lambda t: (t.net, t.x)):
            group = groups[-1] if groups and groups[-1][0] == terminal.net else None
            if group and terminal.x - group[-1] < RULES["V1.a"] + RULES["V1.b"]:
                group.append(terminal.x)
            else:
                groups.append([terminal.net, terminal.x])
        for net, first_x, *rest in groups:
            tracks.via(canvas.design, first_x, row_of[net])
            if rest and rest[-1] != first_x:
                y = tracks.y(row_of[net])
                canvas.rect("Metal1", first_x - HALF, y - PAD, rest[-1] + HALF, y + PAD)
        return {net: tracks.y(row) for net, row in row_of.items()}

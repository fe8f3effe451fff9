from dataclasses import dataclass, field

from ..devices import next_x, reach, transistor
from ..grid import TRACK_PITCH, WIRE, WIRE_END, on_pitch
from ..routing import HALF, PAD, VIA_HALF, Channel, Terminal, stretch
from ..tech import RULES, TAP_METAL, snap_down, snap_up
from ..templates import CUT, GATE_PAD, HEAD, LayoutError, contact_row, draw_via1, draw_via2, mos_active, mos_columns
from .core import PHASES

# a band's source rail sits below its gate pads, and its Metal2 straps clear the finger ends above the activ
PAD_HEIGHT = CUT + 2 * RULES["M1.c1"]
RAIL_DROP = max(PAD_HEIGHT // 2, PAD) + RULES["M1.b"] + TAP_METAL // 2
STRAP_CLEAR = RULES["Gat.c"] + WIRE // 2
# the bank's islands sit this close to their poly bar, which is no wider than the rule asks but at the
# contact, so that the phase node's poly stays small
NECK = RULES["Gat.d"]
BAR = RULES["Gat.a"]
# the upper phase wire rises this far left of the middle one's riser
RISER_OFFSET = 500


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

    def pitch(self):
        """From one band's activ bottom to the next."""
        return on_pitch(self.reach_up() + RULES["M1.b"] - self.reach_down())


def bands(sizes):
    """One band for each phase node, in the order of PHASES."""
    devices = sizes["device"]
    capacitor, switch, pullup = devices["mcap"], devices["mcapsw"], devices.get("mcapup")
    found = []
    for phase, net in enumerate(PHASES):
        band = Band(net, [], [], [])
        for bit, units in enumerate(sizes["bank"]["units"]):
            node, control = f"c{phase}{bit}", f"cap{bit}"
            island = transistor(f"mc{phase}{bit}", capacitor, (node, net, node), set(), "bottom",
                                units * capacitor["ng"])
            island.params.update(gate=0, contact=False, neck=NECK, bar=BAR)
            band.islands.append(island)
            band.switches.append(transistor(f"ms{phase}{bit}", switch, (node, control, "vss"), {"vss"}, "bottom",
                                            units * switch["ng"]))
            if pullup:
                band.pullups.append(transistor(f"mu{phase}{bit}", pullup, (node, control, "vdd"), {"vdd"}, "bottom"))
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


def capacitor_bank(sizes):
    """The bank of the sizing file, or None when it has none."""
    return Bank(bands(sizes)) if "bank" in sizes else None


class Bank:
    """The capacitor bank right of the core in the same isolated p-well, its bands stacked from the vss tie up."""

    def __init__(self, bands):
        self.bands = bands
        # x of each phase's last column in the core, and the phase that runs on in its track
        self.ends_at = {}
        self.through = None
        # phases from the bottom band up
        self.order = []
        self.contact_x = 0
        self.left = 0
        self.core_right = 0
        self.iso_margin = 0
        self.switch_right = 0
        # activ top of the top band, the control nets and the y of each one's Metal2 row above the bank
        self.top = 0
        self.controls = []
        self.joins = {}

    def place(self, core, mirror, feed, upper, iso_margin):
        """x of the bands right of the core and the order of the bands. Returns the core's channel, with the
        phase that runs on in its track taken to the bands' contact."""
        middle_ends = core.middle_ends()
        self.core_right, self.iso_margin = core.right(), iso_margin
        self.ends_at = {net: max(t.x for t in middle_ends if t.net == net) for net in PHASES}

        # the phase whose track ends furthest right goes on in its row to the middle band, the others
        # leave the channel in Metal3, the lower under the nmos row to the bottom band and the upper
        # over the pmos row to the top band
        self.through = max(PHASES, key=lambda net: self.ends_at[net])

        # the phase wires meet the bands' poly bars on their left, clear of the core's poly and pads, and
        # rise there clear of the tracks that end short of the bank
        ending = [high for net, (_, high) in Channel(middle_ends, extra=feed, apart=PHASES).spans.items()
                  if net != self.through]
        clear = 2 * WIRE_END + RULES["Mn.b"]
        self.contact_x = on_pitch(max(max(d.x + reach(d) for d in mirror + core.pmos + core.nmos) + RULES["Gat.b"]
                                      + CUT // 2 + RULES["Cnt.d"], max(ending) + clear,
                                      max(high for _, high in upper.spans.values()) + clear + RISER_OFFSET))
        middle = Channel(middle_ends, extra=feed + [Terminal(self.contact_x, self.through, 0, "bottom")],
                         apart=PHASES)
        height = {net: len(middle.rows) - k for k, row in enumerate(middle.rows) for net in row}
        self.order = sorted((net for net in PHASES if net != self.through), key=lambda net: height[net])
        self.order.insert(1, self.through)
        self.bands.sort(key=lambda band: self.order.index(band.net))

        column = mos_columns(self.bands[0].islands[0].params)[0]
        pmos_right = max(d.x + mos_active(d.params) for d in mirror + core.pmos)
        self.left = on_pitch(max(self.contact_x + clear - column, pmos_right + RULES["NW.c"] + RULES["nmosi.c"]))
        self.switch_right = self.place_bands()
        return middle

    def pocket_edge(self, switch_right):
        """Right edge of the p-well, with the pull-ups in the NWell beyond it."""
        tie_right = on_pitch(max(self.core_right, switch_right))
        return max(switch_right + RULES["nmosi.c"], tie_right + self.iso_margin + RULES["NW.e"])

    def place_bands(self):
        """x of the devices of every band, the same in each: islands from the left edge on either side of the
        bar, the risers of the lower islands' nodes, switches and pull-ups. Returns the right edge of the
        switches' activ."""
        first = self.bands[0]
        for below in (False, True):
            x = self.left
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
        x = on_pitch(max(x, self.pocket_edge(switch_right) + RULES["NW.c"]))
        for pullup in first.pullups:
            pullup.x = x
            x = next_x(pullup)

        for band in self.bands[1:]:
            for device, model in zip(band.devices(), first.devices()):
                device.x = model.x
            band.risers = dict(first.risers)
        return switch_right

    def right(self):
        """Right end of the switches' poly and of the pull-ups' activ, with their clearance."""
        first = self.bands[0]
        return max(max(d.x + reach(d) for d in first.switches) + RULES["Gat.b"],
                   max((d.x + reach(d) + RULES["Act.b"] for d in first.pullups), default=0))

    def lift(self, vss_y):
        """y of the bands from the vss tie up, the bottom one's switches on the tie itself, and of the
        controls' rows above them."""
        pitch = self.bands[0].pitch()
        lowest = on_pitch(vss_y + TAP_METAL // 2 + RULES["M1.b"] - self.bands[0].reach_down())
        for index, band in enumerate(self.bands):
            band.bottom = lowest + index * pitch
        last = self.bands[-1]
        self.top = last.bottom + max(d.params["w"] for d in last.islands + last.switches)
        self.controls = sorted({device.gate for device in self.bands[0].switches})
        self.joins = {net: last.reach_up() - PAD + (k + 1) * TRACK_PITCH for k, net in enumerate(self.controls)}

    def draw_band(self, canvas, band, vss_y, vdd_x):
        """Place one band and wire it up to its Metal2 straps and source rails. Returns {control net: [(x, y)
        of its gate pads]} and the y of the band's vss rail."""
        for device in band.devices():
            y = band.lower_top() if device.name in band.lower else band.bottom
            device.instance = canvas.place(device.kind, device.params, device.x, y, device.name)

        # the islands' poly bar, contacted on its left where the phase wire arrives, the contact level with
        # the drivers' gate pads
        contact_x = self.contact_x
        y, bar = band.pad_y(), band.bar_y()
        right = max(island.x + mos_active(island.params) for island in band.islands)
        edge = CUT // 2 + RULES["Cnt.d"]
        canvas.rect("GatPoly", contact_x - edge, y - HEAD // 2, contact_x + edge, y + HEAD // 2)
        canvas.rect("GatPoly", contact_x - edge, bar - BAR // 2, right, bar + BAR // 2)
        canvas.rect("Cont", contact_x - CUT // 2, y - CUT // 2, contact_x + CUT // 2, y + CUT // 2)
        canvas.rect("Metal1", contact_x - GATE_PAD // 2, y - PAD_HEIGHT // 2, contact_x + GATE_PAD // 2,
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
                    canvas.rect("Metal1", x - HALF, rails[net], x + HALF, y0)
                    dropped.setdefault(net, []).append(x)
                elif device.name in band.lower:
                    canvas.rect("Metal1", x - HALF, under[net], x + HALF, y0)
                else:
                    canvas.rect("Metal1", x - HALF, y1, x + HALF, straps[net])
                    canvas.via(draw_via1, x, straps[net])
                    columns[net].append(x)
        for island in band.side(True):
            net, riser = island.nets[0], band.risers[band.islands.index(island)]
            first = island.instance.pins["sd0"].xy[0][0]
            canvas.rect("Metal1", first, under[net] - HALF, riser + HALF, under[net] + HALF)
            canvas.rect("Metal1", riser - HALF, under[net] - HALF, riser + HALF, straps[net])
            canvas.via(draw_via1, riser, straps[net])
            columns[net].append(riser)
        for net, found in columns.items():
            low, high = stretch(min(found), max(found))
            canvas.rect("Metal2", low - WIRE_END, straps[net] - WIRE // 2, high + WIRE_END, straps[net] + WIRE // 2)
        strap = TAP_METAL // 2
        if vss_y is None:
            canvas.rect("Metal1", min(dropped["vss"]) - HALF, rails["vss"] - strap, max(dropped["vss"]) + HALF,
                        rails["vss"] + strap)
        if "vdd" in dropped:
            canvas.rect("Metal1", min(dropped["vdd"]) - HALF, rails["vdd"] - strap, vdd_x, rails["vdd"] + strap)

        pads = {}
        for device in band.switches + band.pullups:
            (x0, y0), (x1, y1) = device.instance.pins["g"].xy
            pads.setdefault(device.gate, []).append(((x0 + x1) // 2, (y0 + y1) // 2))
        return pads, rails["vss"]

    def draw(self, canvas, vss_y, vdd_x):
        """Place and wire every band, the bottom one's switches on the vss tie at vss_y and the pull-ups'
        sources on the frame at vdd_x. Returns the (control, Metal2 box) of each control's row."""
        pads, vss_rails = {}, []
        for index, band in enumerate(self.bands):
            found, rail = self.draw_band(canvas, band, vss_y if index == 0 else None, vdd_x)
            vss_rails.append(rail)
            for net, spots in found.items():
                pads.setdefault(net, []).extend(spots)

        # the other bands' vss rails come down to the tie in Metal3 over the first switch's source
        vss_x = self.bands[0].switches[0].instance.pins["sd0"].xy[0][0] + HALF
        for y in vss_rails:
            canvas.stack(vss_x, y)
        canvas.rect("Metal3", vss_x - WIRE // 2, min(vss_rails) - WIRE_END, vss_x + WIRE // 2,
                    max(vss_rails) + WIRE_END)

        # each control runs up in Metal3 over its gate pads to its own Metal2 row above the bank
        pins = []
        for net in self.controls:
            columns = sorted({x for x, _ in pads[net]})
            for x, y in pads[net]:
                canvas.stack(x, y)
            for x in columns:
                bottom = min(y for spot_x, y in pads[net] if spot_x == x)
                canvas.via(draw_via2, x, self.joins[net])
                canvas.rect("Metal3", x - WIRE // 2, bottom - WIRE_END, x + WIRE // 2, self.joins[net] + WIRE_END)
            low, high = stretch(min(columns), max(columns))
            box = (low - WIRE_END, self.joins[net] - WIRE // 2, high + WIRE_END, self.joins[net] + WIRE // 2)
            canvas.rect("Metal2", *box)
            pins.append((net, box))
        return pins

    def draw_phases(self, canvas, tracks, nmos, nmos_top, pmos_middle):
        """Phase wires from the core's channel at tracks to the bands' contacts. Returns the length of each.

        The middle one goes on in Metal2 from its track and rises to its contact. The others leave their
        tracks in Metal3, which couples less to the Metal2 tracks beside it. The lower one runs under the
        nmos row, where only source columns run down to the tie, and the upper one over the pmos row at
        pmos_middle, rising just left of the middle one's riser."""
        contact_x, lengths = self.contact_x, {}
        for band in self.bands:
            net, track, pad = band.net, tracks[band.net], band.pad_y()
            start = self.ends_at[net]
            if net == self.through:
                layer, path = "Metal2", [(contact_x, track), (contact_x, pad)]
            elif net == self.order[0]:
                passing = [d for d in nmos if d.x + mos_active(d.params) > start - WIRE and d.x < contact_x]
                level = snap_down(min([nmos_top - d.params["w"] for d in passing] + [pad]) - WIRE // 2 - WIRE_END)
                layer, path = "Metal3", [(start, track), (start, level), (contact_x, level), (contact_x, pad)]
            else:
                level, turn = pmos_middle, contact_x - RISER_OFFSET
                layer = "Metal3"
                path = [(start, track), (start, level), (turn, level), (turn, pad), (contact_x, pad)]
            if layer == "Metal3":
                canvas.via(draw_via2, start, track)
                canvas.via(draw_via2, *path[-2])
            canvas.via(draw_via1, contact_x, pad)
            for (x0, y0), (x1, y1) in zip(path[:-2], path[1:-1]):
                canvas.rect(layer, min(x0, x1) - WIRE // 2, min(y0, y1) - WIRE // 2, max(x0, x1) + WIRE // 2,
                            max(y0, y1) + WIRE // 2)

            # the last leg is Metal2 as wide as the via pads at its ends, and no shorter than the area rule asks
            (x0, y0), (x1, y1) = path[-2:]
            low, high = min(x0, x1) - WIRE_END, max(x0, x1) + WIRE_END
            short = RULES["Mn.d"] // (abs(y1 - y0) + WIRE) + 1 - (high - low)
            if short > 0:
                low, high = low - snap_up(short / 2), high + snap_up(short / 2)
            canvas.rect("Metal2", low, min(y0, y1) - WIRE // 2, high, max(y0, y1) + WIRE // 2)
            lengths[net] = sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(path, path[1:]))
        return lengths

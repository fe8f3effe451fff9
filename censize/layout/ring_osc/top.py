from ...design import load
from ..devices import reach
from ..grid import WIRE, WIRE_END, metal12, on_pitch
from ..routing import HALF, TRACK_CLEAR, Canvas, Channel, Terminal
from ..tech import RING_BURIED, RING_WIDTH, RULES, TAP_METAL, TAP_WIDTH
from ..templates import HEAD, LayoutError, mos_active
from . import keeper
from .bank import capacitor_bank
from .core import PHASES, Core, ends
from .trim import TRIM_PORTS, align, dac, mirror_row, place_mirror

CELL = "ring_osc"
PORTS = ("vdd", "vss", "vsub", "ibias", "en", "cap0", "cap1", "cap2", *TRIM_PORTS, "out")


class Builder(Canvas):
    def __init__(self, design_path):
        self.sizes = load(design_path)
        if self.sizes["cell"] != CELL:
            raise LayoutError(f"{self.sizes['path']} describes cell {self.sizes['cell']}, not {CELL}")
        super().__init__(CELL)
        self.report = {}

    def build(self):
        devices = self.sizes["device"]
        mirror = mirror_row(devices)
        core = Core(devices)
        for row, kind in ((mirror, "pmos"), (core.pmos, "pmos"), (core.nmos, "nmos")):
            for device in row:
                if device.kind != kind:
                    raise LayoutError(f"{device.name} must be a {kind} to sit in its row")
        bank = capacitor_bank(self.sizes)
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
        tie_x = frame_x + half_tap

        # mirror row and DAC, then the core beside the DAC
        place_mirror(mirror, trim.units if trim else [], inside + RULES["Act.b"])
        pwell_left = core_left = on_pitch(max(hole_x + iso_margin, inside + RULES["Act.b"]))
        if trim:
            core_left = trim.place(self, on_pitch(inside + RULES["Act.b"]), pwell_left, tie_x, mirror, core_left)
            core_left = align(core, mirror, core_left)
        core.place(core_left)

        # the channels' columns depend on x alone, so their tracks are packed before the rows get their y
        for row in (core.nmos, core.pmos, mirror, trim.units if trim else []):
            for device in row:
                device.instance = self.place(device.kind, device.params, device.x, 0, device.name)
        core.find_local()
        feed = keeper.feed(ends(core.nmos, "nmos")[0])

        def upper_channel(ties):
            return Channel(ends(mirror, "mirror")[0] + ends(core.pmos, "pmos")[1],
                           extra=[Terminal(x, "vdd", 0, "bottom") for x in ties] + feed + (trim.links if trim else []))

        # with a DAC the vdd track over the core reaches the frame through the jumper, not on its own
        left_ties = [] if trim else [tie_x]
        if trim:
            trim.pack_units(feed, core_left, tie_x)

        core_right = core.right()
        vss_left, vss_right = pwell_left, on_pitch(core_right)
        if bank:
            # the vdd track stays over the core, as the pull-ups reach the frame's right side
            upper = upper_channel(left_ties)
            middle = bank.place(core, mirror, feed, upper, iso_margin)
            vss_right = on_pitch(max(core_right, bank.switch_right))
        else:
            middle = Channel(core.middle_ends(), extra=feed, even=PHASES, apart=PHASES)

        right = max(max(device.x + reach(device) for device in mirror + core.pmos) + RULES["Act.b"],
                    max(device.x + reach(device) for device in core.nmos) + RULES["Gat.b"],
                    vss_right + iso_margin + RULES["NW.e"])
        if bank:
            right = max(right, bank.right())
        frame_right = on_pitch(right + tap)
        hole_right = frame_right - tap - RULES["NW.e"]
        frame_ties = left_ties + ([] if bank else [frame_right - half_tap])
        if not bank:
            upper = upper_channel(frame_ties)

        # y from the bottom of the frame up
        frame_y = frame_x
        hole_y = frame_y + tap + RULES["NW.e"]
        vss_y = on_pitch(hole_y + iso_margin + half_tap)
        nmos_top = on_pitch(vss_y + half_tap + RULES["pSD.c1"] + RULES["pSD.j"] + max(d.params["w"] for d in core.nmos))
        hole_top = nmos_top + max(head, RULES["nmosi.c"])
        middle_first = nmos_top + TRACK_CLEAR
        pmos_bottom = on_pitch(max(middle_first + middle.height() + TRACK_CLEAR,
                                  hole_top + RULES["NW.c"], nmos_top + 2 * head + RULES["Gat.b"]))
        pmos_top = pmos_bottom + max(d.params["w"] for d in core.pmos)
        upper_first = pmos_top + TRACK_CLEAR
        mirror_bottom = on_pitch(max(upper_first + upper.height() + TRACK_CLEAR,
                                    pmos_top + RULES["Gat.c"] + head + RULES["Gat.b"]))
        mirror_top = mirror_bottom + max(d.params["w"] for d in mirror)
        frame_top = on_pitch(mirror_top + RULES["pSD.i"] + RULES["pSD.d1"] + tap)
        for row, y in ((core.nmos, nmos_top), (core.pmos, pmos_bottom), (mirror, mirror_bottom)):
            for device in row:
                device.instance.xy = [device.x, y]
        pmos_low, pmos_high = pmos_bottom, mirror_top
        if trim:
            trim.lift(nmos_top, middle_first, hole_top)
            frame_top = max(frame_top, on_pitch(trim.top + RULES["pSD.i"] + RULES["pSD.d1"] + tap))
            pmos_low, pmos_high = min(pmos_low, trim.bottom), max(pmos_high, trim.top)
        if bank:
            bank.lift(vss_y)
            frame_top = max(frame_top, on_pitch(max(bank.joins.values()) + WIRE // 2 + RULES["Mn.b"] + tap))
            if bank.bands[0].pullups:
                hole_right = bank.pocket_edge(bank.switch_right)

        # one pSD over all pmos rows, which leaves no notch between devices of different width
        every = core.pmos + mirror + ([d for d in trim.lower() + trim.units if d.kind == "pmos"] if trim else [])
        pmos_right = max(d.x + mos_active(d.params) for d in every)
        self.rect("pSD", min(d.x for d in every) - RULES["pSD.c"], pmos_low - RULES["pSD.i"],
                  pmos_right + RULES["pSD.c"], pmos_high + RULES["pSD.i"])

        # vdd tie frame, the isolated p-well in it, and the guard ring around the NWell
        self.place("nring", {"width": frame_right - frame_x, "height": frame_top - frame_y}, frame_x, frame_y, "frame")
        margin = RING_WIDTH - RULES["NW.e"] - tap
        well = (frame_x - margin, frame_y - margin, frame_right + margin, frame_top + margin)
        # the p-well rises around the bank
        bank_x, bank_top = hole_right, hole_top
        if bank:
            bank_x = bank.left - RULES["nmosi.c"]
            bank_top = bank.top + RULES["nmosi.c"]
        self.rect("NWell", well[0], well[1], well[2], hole_y)
        self.rect("NWell", well[0], hole_y, hole_x, well[3])
        self.rect("NWell", hole_right, hole_y, well[2], well[3])
        self.rect("NWell", hole_x, hole_top, bank_x, well[3])
        if bank:
            self.rect("NWell", bank_x, bank_top, hole_right, well[3])
        # nBuLay under all of the NWell but its outer 0.4 um, as the kit's deck derives it under the wide pmos part anyway
        inset = RING_WIDTH - RING_BURIED
        self.rect("nBuLay", well[0] + inset, well[1] + inset, well[2] - inset, well[3] - inset)
        outer = (well[0] - RULES["NW.f"] - tap, well[1] - RULES["NW.f"] - tap,
                 well[2] + RULES["NW.f"] + tap, well[3] + RULES["NW.f"] + tap)
        self.place("pring", {"width": outer[2] - outer[0], "height": outer[3] - outer[1]}, outer[0], outer[1], "guard")

        # vss tie of the p-well under the nmos row
        self.place("ptap", {"length": vss_right - vss_left, "direction": "h"}, vss_left, vss_y, "vss_tie")
        for terminal in ends(core.nmos, "nmos")[1]:
            self.rect("Metal1", terminal.x - HALF, vss_y, terminal.x + HALF, terminal.end)

        # mirror sources up into the top side of the frame
        top_strap = frame_top - half_tap
        for terminal in ends(mirror, "mirror")[1]:
            self.rect("Metal1", terminal.x - HALF, terminal.end, terminal.x + HALF, top_strap)

        # the channels again with the rows in place, so that every column ends where its row now sits
        middle.terminals = core.middle_ends()
        upper.terminals = ends(mirror, "mirror")[0] + ends(core.pmos, "pmos")[1]
        core.draw_local(self, nmos_top)
        middle_tracks = middle.draw(self, middle_first)
        upper_tracks = upper.draw(self, upper_first)
        for x in frame_ties:
            metal12(upper_tracks["vdd"]).via(self.design, x, 0)
        tracks, trim_pins = [middle_tracks, upper_tracks], []
        if trim:
            units_tracks, trim_pins = trim.draw(self, vss_y, top_strap, tie_x, upper_tracks)
            # with a DAC the keeper's y strap goes on up to the switches' y track
            tracks.append(units_tracks)
        keeper.draw_feed(self, feed, tracks)

        # bank and phase wires
        lengths = {net: middle.spans[net][1] - middle.spans[net][0] for net in PHASES}
        control_pins = []
        if bank:
            control_pins = bank.draw(self, vss_y, frame_right - half_tap)
            wires = bank.draw_phases(self, middle_tracks, core.nmos, nmos_top, (pmos_bottom + pmos_top) // 2)
            for net, length in wires.items():
                lengths[net] += length

        # ports
        strap = TAP_METAL // 2
        self.pin("vdd", "Metal1", (frame_x, top_strap - strap, frame_x + 2000, top_strap + strap))
        self.pin("vss", "Metal1", (vss_left, vss_y - strap, vss_left + 2000, vss_y + strap))
        guard_strap = outer[3] - half_tap
        self.pin("vsub", "Metal1", (outer[0], guard_strap - strap, outer[0] + 2000, guard_strap + strap))
        for net, found, channel in (("ibias", upper_tracks, upper), ("en", middle_tracks, middle),
                                    ("out", middle_tracks, middle)):
            low, high = channel.spans[net]
            y = found[net]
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

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from .tech import GRID, RULES, snap_up
from .templates import TEMPLATES, LayoutError

# instances sit on a 50 nm pitch, which keeps every finger and contact of the templates on the 5 nm grid
PLACE_PITCH = 50
# Metal2 runs along rows and Metal3 across them, both on this pitch, while Metal1 columns come from the templates
TRACK_PITCH = 480
WIRE = RULES["Mn.a"]
# a wire ends this far beyond the centre of its last via, which covers the via's endcap
WIRE_END = RULES["V1.a"] // 2 + RULES["M2.c1"]

placement = PlacementGrid(name="placement", vgrid=OneDimGrid(name="px", scope=[0, PLACE_PITCH], elements=[0]),
                          hgrid=OneDimGrid(name="py", scope=[0, PLACE_PITCH], elements=[0]))


def _routing(name, vertical, horizontal, vlayer, hlayer, via):
    def mapping(value):
        return CircularMapping([value], dtype=object)

    return RoutingGrid(name=name, vgrid=vertical, hgrid=horizontal,
                       vwidth=CircularMapping([RULES["M1.a"] if vlayer == "Metal1" else WIRE]),
                       hwidth=CircularMapping([WIRE]),
                       vextension=CircularMapping([WIRE_END]), hextension=CircularMapping([WIRE_END]),
                       vlayer=mapping([vlayer, "drawing"]), hlayer=mapping([hlayer, "drawing"]),
                       pin_vlayer=mapping([vlayer, "pin"]), pin_hlayer=mapping([hlayer, "pin"]),
                       viamap=CircularMappingArray(np.array([[TEMPLATES[via]]]), dtype=object),
                       primary_grid="horizontal")


class Tracks:
    """Horizontal tracks on TRACK_PITCH from y = first upwards, with laygo2's routing grid under them.
    Metal1 columns (metal12) or Metal3 tracks (metal23) cross them on their own pitch."""

    def __init__(self, first, upper=False):
        self.first = first
        rows = OneDimGrid(name="m2y", scope=[0, TRACK_PITCH], elements=[first % TRACK_PITCH])
        if upper:
            self.grid = _routing("metal23", OneDimGrid(name="m3x", scope=[0, TRACK_PITCH], elements=[0]), rows,
                                 "Metal3", "Metal2", "via2")
            self.pitch = TRACK_PITCH
        else:
            self.grid = _routing("metal12", OneDimGrid(name="m1x", scope=[0, GRID], elements=[0]), rows,
                                 "Metal1", "Metal2", "via1")
            self.pitch = GRID
        self.base = first // TRACK_PITCH

    def y(self, row):
        return self.first + row * TRACK_PITCH

    def mn(self, x, row):
        if x % self.pitch:
            raise LayoutError(f"x = {x} nm is off the {self.pitch} nm pitch of {self.grid.name}")
        return [x // self.pitch, self.base + row]

    def wire(self, design, row, low, high):
        return design.route(grid=self.grid, mn=[self.mn(low, row), self.mn(high, row)])

    def via(self, design, x, row):
        return design.via(grid=self.grid, mn=self.mn(x, row))


def metal12(first):
    return Tracks(first)


def metal23(first):
    return Tracks(first, upper=True)


def on_pitch(value):
    return snap_up(value, PLACE_PITCH)

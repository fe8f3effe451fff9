from pathlib import Path

import klayout.db as db

from .tech import DBU_UM, LAYERS
from .templates import LayoutError


def read(path):
    """The layout of a GDS file and its one top cell."""
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, cell, name):
    number, datatype = LAYERS[(name, "drawing")]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _where(box):
    centre = box.center()
    return f"({centre.x * DBU_UM:.2f}, {centre.y * DBU_UM:.2f})"


def guard_ring_faults(layout, cell):
    """Empty when a closed P+ ring outside every NWell surrounds all other drawn devices and wells."""
    activ, implant, well = (region(layout, cell, name) for name in ("Activ", "pSD", "NWell"))
    ties = (activ & implant) - well
    inner = activ + well + region(layout, cell, "nBuLay") + region(layout, cell, "GatPoly")
    for ring in ties.each():
        if ring.holes() == 0:
            continue
        rest = inner - db.Region(ring)
        for hole in range(ring.holes()):
            inside = db.Region(db.Polygon(list(ring.each_point_hole(hole))))
            if (rest - inside).is_empty():
                return []
    if ties.is_empty():
        return ["there is no P+ tie outside the NWell, so no guard ring"]
    open_parts = [piece for piece in ties.each() if piece.holes() == 0]
    largest = max(open_parts or list(ties.each()), key=lambda piece: piece.area())
    return [f"no closed P+ guard ring surrounds the cell; the largest P+ tie outside NWell is open, around {_where(largest.bbox())}"]


def isolation_faults(layout, cell):
    """Empty when every NMOS channel lies in a p-well that NWell encloses and nBuLay covers."""
    activ, implant, poly, well, buried = (region(layout, cell, name) for name in ("Activ", "pSD", "GatPoly", "NWell", "nBuLay"))
    channels = ((activ - implant) & poly) - well
    frame = db.Region(cell.bbox().enlarged(1000))
    pockets = (frame - well).merged()
    border = frame - frame.sized(-10)
    substrate = pockets.interacting(border)
    faults = [f"the NMOS channel at {_where(gate.bbox())} lies in the substrate, not in an isolated p-well"
              for gate in channels.interacting(substrate).each()]
    for pocket in (pockets - substrate).interacting(channels).each():
        if not (db.Region(pocket) - buried).is_empty():
            faults.append(f"nBuLay does not cover the isolated p-well around {_where(pocket.bbox())}")
    faults += [f"the NMOS channel at {_where(gate.bbox())} is not over nBuLay" for gate in (channels - buried).each()]
    return faults


def faults(path):
    layout, cell = read(path)
    return guard_ring_faults(layout, cell) + isolation_faults(layout, cell)

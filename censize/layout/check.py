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


def _span(box):
    return f"from ({box.left * DBU_UM:.2f}, {box.bottom * DBU_UM:.2f}) to ({box.right * DBU_UM:.2f}, {box.top * DBU_UM:.2f})"


def _holds(piece, inner):
    """True when one hole of the piece holds every inner shape but the piece itself."""
    if piece.holes() == 0:
        return False
    rest = inner - db.Region(piece)
    for hole in range(piece.holes()):
        inside = db.Region(db.Polygon(list(piece.each_point_hole(hole))))
        if (rest - inside).is_empty():
            return True
    return False


def _opening(piece):
    """The gap of an open ring: what growing the ring and shrinking it back fills in."""
    ring = db.Region(piece)
    for reach in (500, 2000, 8000):
        gap = ring.sized(reach).sized(-reach) - ring
        if not gap.is_empty():
            return max(gap.each(), key=lambda part: part.area()).bbox()
    return piece.bbox()


def guard_ring_faults(layout, cell):
    """Empty when a closed P+ ring outside every NWell surrounds all other drawn devices and wells."""
    activ, plus, minus, well, buried = (region(layout, cell, name) for name in ("Activ", "pSD", "nSD", "NWell", "nBuLay"))
    inner = activ + well + buried + region(layout, cell, "GatPoly")
    ties = ((activ & plus) - minus) - well
    if any(_holds(ring, inner) for ring in ties.each()):
        return []

    # a closed ring in the wrong implant
    for ring in (activ - well).each():
        if _holds(ring, inner):
            bare = db.Region(ring) - (plus - minus)
            implant = "with nSD" if db.Region(ring).overlapping(minus).count() else "without pSD"
            return [f"the ring {_span(bare.bbox())} is Activ {implant}, not a P+ guard ring"]

    outer = ties.outside((well + buried).hulls())
    if outer.is_empty():
        return ["there is no P+ guard ring around the cell"]
    largest = max(outer.each(), key=lambda piece: piece.area())
    if largest.holes() == 0:
        return [f"the P+ guard ring around the cell is open at {_where(_opening(largest))}"]
    stray = inner - db.Region(largest).hulls()
    if stray.is_empty():
        return [f"the P+ guard ring {_span(largest.bbox())} does not enclose every drawn shape"]
    return [f"a drawn shape at {_where(stray.bbox())} lies outside the P+ guard ring"]


def _channels(gates, one, many):
    """One fault line for a set of NMOS channels, naming the lowest one."""
    boxes = sorted((gate.bbox() for gate in gates.each()), key=lambda box: (box.bottom, box.left))
    if not boxes:
        return []
    if len(boxes) == 1:
        return [one.format(_where(boxes[0]))]
    return [many.format(len(boxes), _where(boxes[0]))]


def isolation_faults(layout, cell):
    """Empty when every NMOS channel lies in a p-well that NWell encloses and nBuLay covers."""
    activ, implant, poly, well, buried = (region(layout, cell, name) for name in ("Activ", "pSD", "GatPoly", "NWell", "nBuLay"))
    channels = ((activ - implant) & poly) - well
    frame = db.Region(cell.bbox().enlarged(1000))
    pockets = (frame - well).merged()
    border = frame - frame.sized(-10)
    substrate = pockets.interacting(border)
    faults = _channels(channels.interacting(substrate),
                       "the NMOS channel at {} lies in the substrate, not in an isolated p-well",
                       "{} NMOS channels lie in the substrate, not in an isolated p-well, the lowest at {}")
    for pocket in (pockets - substrate).interacting(channels).each():
        if not (db.Region(pocket) - buried).is_empty():
            faults.append(f"nBuLay does not cover the isolated p-well around {_where(pocket.bbox())}")
    faults += _channels(channels - buried, "the NMOS channel at {} is not over nBuLay",
                        "{} NMOS channels are not over nBuLay, the lowest at {}")
    return faults


def faults(path):
    layout, cell = read(path)
    return guard_ring_faults(layout, cell) + isolation_faults(layout, cell)

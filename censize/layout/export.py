from pathlib import Path

import klayout.db as db
import laygo2.object.physical as physical
import numpy as np

from .tech import DBU_UM, LAYERS
from .templates import LayoutError

LABEL_SIZE = 100


def _box(xy, hextension=0, vextension=0, offset=(0, 0)):
    xy = np.sort(np.asarray(xy), axis=0)
    return db.Box(int(xy[0][0] - hextension + offset[0]), int(xy[0][1] - vextension + offset[1]),
                  int(xy[1][0] + hextension + offset[0]), int(xy[1][1] + vextension + offset[1]))


def _layer(layout, name, purpose):
    try:
        number, datatype = LAYERS[(name, purpose)]
    except KeyError:
        raise LayoutError(f"no GDS layer for {name}/{purpose}") from None
    return layout.layer(number, datatype)


def shapes(design):
    """{(layer, purpose): Region} and [(layer, text, x, y)] of a laygo2 design, in nm."""
    regions, labels = {}, []

    def add(key, box):
        regions.setdefault(tuple(key), db.Region()).insert(box)

    for _, item in design.items():
        if isinstance(item, physical.VirtualInstance):
            if item.transform != "R0":
                raise LayoutError(f"{item.name}: only unrotated instances are written")
            for element in item.native_elements.values():
                add(element.layer, _box(element.xy, element.hextension, element.vextension, item.xy))
        elif isinstance(item, physical.Pin):
            box = _box(item.xy)
            add(item.layer, box)
            centre = box.center()
            labels.append((item.layer[0], item.netname, centre.x, centre.y))
        elif isinstance(item, physical.Rect):
            add(item.layer, _box(item.xy, item.hextension, item.vextension))
        else:
            raise LayoutError(f"the GDS writer takes no {type(item).__name__}")
    return regions, labels


def write(design, path, top):
    """Write the design as one flat cell, each layer merged, labels on the metals' text layers."""
    layout = db.Layout()
    layout.dbu = DBU_UM
    cell = layout.create_cell(top)
    regions, labels = shapes(design)
    for (name, purpose), region in regions.items():
        cell.shapes(_layer(layout, name, purpose)).insert(region.merged())
    for metal, text, x, y in labels:
        label = db.Text(text, x, y)
        label.size = LABEL_SIZE
        cell.shapes(_layer(layout, metal, "text")).insert(label)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path

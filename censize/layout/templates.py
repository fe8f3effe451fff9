import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .tech import CONTACT_PITCH, RULES, TAP_METAL, TAP_WIDTH

LIBRARY = "censize_sg13g2"

CUT = RULES["Cnt.a"]
HALF_CUT = CUT // 2
# activ on either side of a contact column: enclosure, contact, space to the gate
OUTER = RULES["Cnt.c"] + CUT + RULES["Cnt.f"]
INNER = 2 * RULES["Cnt.f"] + CUT
# poly bar that ties the fingers, one contact tall
HEAD = CUT + 2 * RULES["Cnt.d"]
# the gate pad is wide enough to meet the Metal1 area rule on its own
GATE_PAD = 350
# gate contact beyond the last column when no column is free for it
END_GATE = 460


class LayoutError(ValueError):
    pass


def contact_row(start, stop, margin=100):
    """Lower edges of the contacts that fit between start and stop with margin at both ends, centred."""
    room = stop - start - 2 * margin - CUT
    if room < 0:
        return []
    count = room // CONTACT_PITCH + 1
    first = start + (stop - start - (count - 1) * CONTACT_PITCH - CUT) // 2
    first -= first % 5
    return [first + n * CONTACT_PITCH for n in range(count)]


def cut(layer, x, y, size=CUT):
    half = size // 2
    return (layer, "drawing", x - half, y - half, x + half, y + half)


def _instance(cellname, shapes, pins, params, name=None, transform="R0"):
    elements = {}
    for n, (layer, purpose, x0, y0, x1, y1) in enumerate(shapes):
        elements[f"{layer}_{n}"] = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])
    pin_objects = {key: Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=key)
                   for key, (layer, x0, y0, x1, y1) in pins.items()}
    xs = [value for shape in shapes for value in (shape[2], shape[4])]
    ys = [value for shape in shapes for value in (shape[3], shape[5])]
    return VirtualInstance(name=name, libname=LIBRARY, cellname=cellname, xy=np.array([0, 0]),
                           native_elements=elements, transform=transform,
                           unit_size=np.array([max(xs) - min(xs), max(ys) - min(ys)]), pins=pin_objects, params=params)


def _template(cellname, draw):
    def generate(name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        shapes, pins = draw(params)
        return _instance(cellname, shapes, pins, params, name, transform)

    def bbox(params):
        shapes, _ = draw(params)
        return np.array([[min(s[2] for s in shapes), min(s[3] for s in shapes)],
                         [max(s[4] for s in shapes), max(s[5] for s in shapes)]])

    def pins(params):
        return {key: Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=key)
                for key, (layer, x0, y0, x1, y1) in draw(params)[1].items()}

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=cellname)


# transistor

def mos_columns(params):
    """x of the source and drain contact columns, from the activ's left edge."""
    pitch = params["l"] + INNER
    return [HALF_CUT + RULES["Cnt.c"] + k * pitch for k in range(params["ng"] + 1)]


def mos_active(params):
    return 2 * OUTER + params["ng"] * params["l"] + (params["ng"] - 1) * INNER


def mos_gate_x(params):
    columns = mos_columns(params)
    return columns[-1] + END_GATE if params["gate"] is None else columns[params["gate"]]


def draw_mos(params):
    """One transistor with the activ's corner on the head side at the origin.

    params: kind (nmos or pmos), w (finger width), l, ng, head (top or bottom: where the poly bar and
    the gate contact sit) and gate (index of the source column above which the gate contact sits, or
    None for a contact beyond the last column). Pins sd0 .. sdN are the columns, g is the gate pad.
    With contact False the bar has neither contact nor pad, for a caller that joins several bars, neck
    sets the bar's distance from the activ (default Gat.c) and bar its height (default HEAD). Columns
    listed in bare get neither contacts nor metal, for the inner nodes of a series stack.
    """
    width, length, fingers = params["w"], params["l"], params["ng"]
    if width < CUT + 2 * RULES["Cnt.c"]:
        raise LayoutError(f"finger width {width / 1000:g} um is below one contact ({(CUT + 2 * RULES['Cnt.c']) / 1000:g} um)")
    active = mos_active(params)
    columns = mos_columns(params)
    shapes, pins = [("Activ", "drawing", 0, 0, active, width)], {}

    # source and drain columns
    rows = contact_row(0, width, RULES["Cnt.c"])
    for k, x in enumerate(columns):
        if k in params.get("bare", ()):
            continue
        shapes += [cut("Cont", x, y + HALF_CUT) for y in rows]
        box = (x - HALF_CUT, rows[0] - RULES["M1.c1"], x + HALF_CUT, rows[-1] + CUT + RULES["M1.c1"])
        shapes.append(("Metal1", "drawing", *box))
        pins[f"sd{k}"] = ("Metal1", *box)

    # fingers and the poly bar on the head side
    contact = params.get("contact", True)
    gate_x = mos_gate_x(params) if contact else 0
    neck, height = params.get("neck", RULES["Gat.c"]), params.get("bar", HEAD)
    if params["head"] == "top":
        bar = (width + neck, width + neck + height)
        low, high = -RULES["Gat.c"], bar[1]
    else:
        bar = (-neck - height, -neck)
        low, high = bar[0], width + RULES["Gat.c"]
    for k in range(fingers):
        left = OUTER + k * (length + INNER)
        shapes.append(("GatPoly", "drawing", left, low, left + length, high))
    shapes.append(("GatPoly", "drawing", 0, bar[0], max(active, gate_x + HALF_CUT + RULES["Cnt.d"]), bar[1]))

    # gate contact and its pad
    if contact:
        middle = (bar[0] + bar[1]) // 2
        shapes.append(cut("Cont", gate_x, middle))
        pad = (gate_x - GATE_PAD // 2, middle - HALF_CUT - RULES["M1.c1"], gate_x + GATE_PAD // 2,
               middle + HALF_CUT + RULES["M1.c1"])
        shapes.append(("Metal1", "drawing", *pad))
        pins["g"] = ("Metal1", *pad)

    if params["kind"] == "pmos":
        side, end = RULES["pSD.c"], RULES["pSD.i"]
        shapes.append(("pSD", "drawing", -side, -end, active + side, width + end))

    # the origin sits on the head side, so that a row of different widths lines up its gates
    if params["head"] == "top":
        shapes = [(layer, purpose, x0, y0 - width, x1, y1 - width) for layer, purpose, x0, y0, x1, y1 in shapes]
        pins = {key: (layer, x0, y0 - width, x1, y1 - width) for key, (layer, x0, y0, x1, y1) in pins.items()}
    return shapes, pins


# taps

def draw_tap(params):
    """A straight tie: kind (ntap or ptap), length, direction (h or v). Its centre line starts at the origin."""
    length, horizontal = params["length"], params["direction"] == "h"
    half, metal = TAP_WIDTH // 2, TAP_METAL // 2

    def box(along0, along1, across):
        return (along0, -across, along1, across) if horizontal else (-across, along0, across, along1)

    shapes = [("Activ", "drawing", *box(0, length, half))]
    for low in contact_row(0, length):
        x, y = (low + HALF_CUT, 0) if horizontal else (0, low + HALF_CUT)
        shapes.append(cut("Cont", x, y))
    strap = box(-params.get("metal_ext", 0), length + params.get("metal_ext", 0), metal)
    shapes.append(("Metal1", "drawing", *strap))
    if params["kind"] == "ptap":
        grow = RULES["pSD.c1"]
        shapes.append(("pSD", "drawing", *box(-grow, length + grow, half + grow)))
    return shapes, {"strap": ("Metal1", *strap)}


def draw_ring(params):
    """A closed tie ring: kind, width and height of its activ's outer edge, lower left corner at the origin."""
    width, height, side = params["width"], params["height"], TAP_WIDTH
    edge = (side - TAP_METAL) // 2
    shapes, pins = [], {}
    pieces = [((0, 0), "h", width), ((0, height - side), "h", width),
              ((0, side), "v", height - 2 * side), ((width - side, side), "v", height - 2 * side)]
    for (x, y), direction, length in pieces:
        tap, _ = draw_tap({"kind": params["kind"], "length": length, "direction": direction,
                           "metal_ext": 0 if direction == "h" else edge})
        dx, dy = (x, y + side // 2) if direction == "h" else (x + side // 2, y)
        shapes += [(layer, purpose, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for layer, purpose, x0, y0, x1, y1 in tap]
    pins["bottom"] = ("Metal1", 0, edge, width, side - edge)
    pins["top"] = ("Metal1", 0, height - side + edge, width, height - edge)
    pins["left"] = ("Metal1", edge, 0, side - edge, height)
    pins["right"] = ("Metal1", width - side + edge, 0, width - edge, height)
    return shapes, pins


# cuts between layers

def draw_cont(params):
    """A contact with its Metal1 pad; the caller draws the Activ or GatPoly under it."""
    pad = HALF_CUT + RULES["M1.c1"]
    return [cut("Cont", 0, 0), ("Metal1", "drawing", -HALF_CUT, -pad, HALF_CUT, pad)], {}


def draw_via1(params):
    size, below, above = RULES["V1.a"], RULES["V1.c1"], RULES["M2.c1"]
    half = size // 2
    return [cut("Via1", 0, 0, size),
            ("Metal1", "drawing", -half - RULES["V1.c"], -half - below, half + RULES["V1.c"], half + below),
            ("Metal2", "drawing", -half - above, -half - RULES["M2.c"], half + above, half + RULES["M2.c"])], {}


def draw_via2(params):
    half = RULES["Vn.a"] // 2
    return [cut("Via2", 0, 0, RULES["Vn.a"]),
            ("Metal2", "drawing", -half - RULES["M2.c1"], -half - RULES["M2.c"], half + RULES["M2.c1"], half + RULES["M2.c"]),
            ("Metal3", "drawing", -half - RULES["M3.c"], -half - RULES["M3.c1"], half + RULES["M3.c"], half + RULES["M3.c1"])], {}


TEMPLATES = {
    "nmos": _template("sg13_lv_nmos", lambda params: draw_mos({**params, "kind": "nmos"})),
    "pmos": _template("sg13_lv_pmos", lambda params: draw_mos({**params, "kind": "pmos"})),
    "ntap": _template("ntap", lambda params: draw_tap({**params, "kind": "ntap"})),
    "ptap": _template("ptap", lambda params: draw_tap({**params, "kind": "ptap"})),
    "nring": _template("nring", lambda params: draw_ring({**params, "kind": "ntap"})),
    "pring": _template("pring", lambda params: draw_ring({**params, "kind": "ptap"})),
    "cont": _template("cont", draw_cont),
    "via1": _template("via1", draw_via1),
    "via2": _template("via2", draw_via2),
}

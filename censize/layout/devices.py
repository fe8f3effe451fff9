from dataclasses import dataclass

from .routing import Terminal
from .tech import RULES, nm
from .templates import END_GATE, GATE_PAD, LayoutError, mos_active, mos_columns, mos_gate_x

KINDS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}


@dataclass
class Transistor:
    name: str
    kind: str
    params: dict
    nets: list
    gate: str
    x: int = 0
    instance: object = None


def device_entry(devices, key):
    """The sizing file's device.key."""
    try:
        return devices[key]
    except KeyError:
        raise LayoutError(f"the sizing file has no device.{key}") from None


def transistor(name, entry, terminals, rails, head, fingers=None, label=None):
    """A transistor of one sizing entry with terminals (drain, gate, source), source and drain columns
    alternating from the left. Its gate pad sits over the first column of a net in rails, or beyond the
    last column when none carries one."""
    drain, gate, source = terminals
    count = fingers or entry["ng"]
    nets = [source if k % 2 == 0 else drain for k in range(count + 1)]
    free = [k for k, net in enumerate(nets) if net in rails]
    params = {"w": nm(entry["w_um"] / entry["ng"]), "l": nm(entry["l_um"]), "ng": count,
              "head": head, "gate": free[0] if free else None}
    kind = KINDS.get(entry["model"])
    if kind is None:
        raise LayoutError(f"{name}: no template for model {entry['model']}")
    return Transistor(label or name, kind, params, nets, gate)


def reach(device):
    """Right end of the device's poly, from its activ's left edge."""
    return mos_active(device.params) + (END_GATE if device.params["gate"] is None else 0)


def next_x(device):
    """Left edge of the next device's activ: activ, poly and gate pads kept apart, the next gate pad being
    over its first column."""
    active = mos_active(device.params)
    pads = mos_gate_x(device.params) + GATE_PAD + RULES["M1.b"] - mos_columns(device.params)[0]
    return device.x + max(active + RULES["Act.b"], reach(device) + RULES["Gat.b"], pads)


def terminals(device, rails):
    """(towards the channel on the side of its poly bar, away from it) of a placed transistor. The columns
    of the nets in rails leave it away from the channel."""
    pins = device.instance.pins
    head_low = device.params["head"] == "bottom"
    toward, away = [], []
    for k, net in enumerate(device.nets):
        (x0, y0), (x1, y1) = pins[f"sd{k}"].xy
        rail = net in rails
        leaves_low = rail != head_low
        (away if rail else toward).append(
            Terminal((x0 + x1) // 2, net, y0 if leaves_low else y1, "top" if leaves_low else "bottom"))
    (x0, y0), (x1, y1) = pins["g"].xy
    toward.append(Terminal((x0 + x1) // 2, device.gate, y0 if head_low else y1, "top" if head_low else "bottom",
                           GATE_PAD // 2))
    return toward, away


def leave(device, down, up):
    """(towards the channel below, towards the channel above) of a placed transistor: the columns of
    the nets in down and in up, and the gate pad on the side of its poly bar."""
    pins, below, above = device.instance.pins, [], []
    for k, net in enumerate(device.nets):
        if f"sd{k}" not in pins:
            continue
        (x0, y0), (x1, y1) = pins[f"sd{k}"].xy
        if net in down:
            below.append(Terminal((x0 + x1) // 2, net, y0, "top"))
        if net in up:
            above.append(Terminal((x0 + x1) // 2, net, y1, "bottom"))
    (x0, y0), (x1, y1) = pins["g"].xy
    if device.params["head"] == "bottom":
        below.append(Terminal((x0 + x1) // 2, device.gate, y0, "top", GATE_PAD // 2))
    else:
        above.append(Terminal((x0 + x1) // 2, device.gate, y1, "bottom", GATE_PAD // 2))
    return below, above

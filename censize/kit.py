import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# smallest drawn sizes the kit's models and rules take, in um
MIN_L = {"sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13, "sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4}
MIN_FINGER_W = 0.15

LIMITS = Path("signoff/osc_domain.limits.toml")


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def folder(kit=KIT):
    """The kit's folder, after checking that the kit is the one censize knows and is installed."""
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported, only {KIT}")
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} is not installed under {pdk_root()}")
    return path


def check_device(model, kit=KIT):
    folder(kit)
    if model not in DEVICES:
        raise KitError(f"device {model!r} is not a device of {kit} ({', '.join(DEVICES)})")
    return model


def spiceinit(kit=KIT):
    return folder(kit) / "libs.tech" / "ngspice" / ".spiceinit"


def corners(limits=LIMITS):
    """The specification's corners, by name."""
    try:
        with open(limits, "rb") as file:
            found = tomllib.load(file)["corner"]
        return {corner["name"]: Corner(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]))
                for corner in found}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise KitError(f"{limits}: no corners ({error})") from None

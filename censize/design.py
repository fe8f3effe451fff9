import math
import re
import tomllib
from pathlib import Path

from . import kit


class DesignError(ValueError):
    pass


def _number(table, key, where, positive=True):
    if key not in table:
        raise DesignError(f"{where}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where}.{key} = {value!r} is not a number")
    if positive and value <= 0:
        raise DesignError(f"{where}.{key} = {value!r} must be positive")
    return value


def _whole(table, key, where, low, high=None):
    if key not in table:
        raise DesignError(f"{where}.{key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < low or high is not None and value > high:
        limits = f"from {low} to {high}" if high is not None else f"{low} or more"
        raise DesignError(f"{where}.{key} = {value!r} must be a whole number {limits}")
    return value


def _table(table, key, where):
    value = table.get(key)
    if not isinstance(value, dict):
        raise DesignError(f"{where}[{key}] is missing" if value is None else f"{where}.{key} is not a table")
    return value


def check_device(name, entry, kit_name, where):
    where = f"{where}device.{name}"
    if not isinstance(entry, dict):
        raise DesignError(f"{where} is not a table")
    if "model" not in entry:
        raise DesignError(f"{where}.model is missing")
    try:
        kit.check_device(entry["model"], kit_name)
    except kit.KitError as error:
        raise DesignError(f"{where}.model: {error}") from None
    width = _number(entry, "w_um", where)
    length = _number(entry, "l_um", where)
    fingers = _whole(entry, "ng", where, 1)
    if length < kit.MIN_L[entry["model"]]:
        raise DesignError(f"{where}.l_um = {length} is below the kit's {kit.MIN_L[entry['model']]} um")
    if width / fingers < kit.MIN_FINGER_W:
        raise DesignError(f"{where}: finger width {width / fingers:.3f} um is below {kit.MIN_FINGER_W} um")
    # drawn sizes sit on the 5 nm grid
    for key, value in (("w_um", width / fingers), ("l_um", length)):
        if abs(value * 200 - round(value * 200)) > 1e-6:
            raise DesignError(f"{where}.{key}: {value} um per finger is off the 5 nm grid")


BANK_BITS = 3
BANK_DEVICES = ("mcap", "mcapsw")


def _bank(bank, devices):
    if not isinstance(bank, dict):
        raise DesignError("bank is not a table")
    units = bank.get("units")
    if not isinstance(units, list) or len(units) != BANK_BITS:
        raise DesignError(f"bank.units must list the unit counts of the {BANK_BITS} bits of cap<2:0>")
    for bit, count in enumerate(units):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DesignError(f"bank.units[{bit}] = {count!r} must be a whole number 1 or more")
    for name in BANK_DEVICES:
        if name not in devices:
            raise DesignError(f"the bank needs device.{name}")


TRIM_BITS = 7
TRIM_DEVICES = ("mtrimsw", "mtrimup", "mtrimp", "mtrimn")


def _trim(trim, devices):
    if not isinstance(trim, dict):
        raise DesignError("trim is not a table")
    for key in ("device", "series", "parallel"):
        value = trim.get(key)
        if not isinstance(value, list) or len(value) != TRIM_BITS:
            raise DesignError(f"trim.{key} must list one entry for each of the {TRIM_BITS} bits of trim<6:0>")
    for bit, (name, series, parallel) in enumerate(zip(trim["device"], trim["series"], trim["parallel"])):
        if name not in devices:
            raise DesignError(f"trim.device[{bit}] = {name!r} names no device table")
        for key, count in (("series", series), ("parallel", parallel)):
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise DesignError(f"trim.{key}[{bit}] = {count!r} must be a whole number 1 or more")
        if series > 1 and parallel > 1:
            raise DesignError(f"trim bit {bit} is either parallel units or one series stack, not both")
    for name in TRIM_DEVICES:
        if name not in devices:
            raise DesignError(f"the trim dac needs device.{name}")


def _syntax_key(text, message):
    """The dotted key on the line a TOML error points at, as 'key: ', or nothing."""
    found = re.search(r"at line (\d+)", message)
    if not found:
        return ""
    lines = text.splitlines()[:int(found[1])]
    key = re.match(r"\s*([\w-]+)\s*=", lines[-1]) if lines else None
    if not key:
        return ""
    tables = [re.match(r"\s*\[+\s*([\w.-]+)", line) for line in lines]
    tables = [table[1] for table in tables if table]
    return f"{tables[-1]}.{key[1]}: " if tables else f"{key[1]}: "


def load(path):
    """The sizing file as a dict, or DesignError with one line that names the file and the key."""
    path = Path(path)
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except FileNotFoundError:
        raise DesignError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {_syntax_key(text, str(error))}{error}") from None
    try:
        for key in ("cell", "kit"):
            if not isinstance(data.get(key), str):
                raise DesignError(f"{key} is missing" if key not in data else f"{key} is not a string")
        try:
            kit.folder(data["kit"])
        except kit.KitError as error:
            raise DesignError(str(error)) from None
        _number(data, "vdd", "")
        bias = _table(data, "bias", "")
        low, high = _number(bias, "min_ua", "bias"), _number(bias, "max_ua", "bias")
        if low >= high:
            raise DesignError(f"bias.min_ua = {low} must be below bias.max_ua = {high}")
        _whole(bias, "bits", "bias", 1, 16)
        codes = _table(data, "codes", "")
        for key in ("cap", "trim"):
            _whole(codes, key, "codes", 0)
        devices = _table(data, "device", "")
        for name, entry in devices.items():
            check_device(name, entry, data["kit"], "")
        if "bank" in data:
            _bank(data["bank"], devices)
        if "trim" in data:
            _trim(data["trim"], devices)
    except DesignError as error:
        raise DesignError(f"{path}: {str(error).lstrip('.')}") from None
    data["path"] = str(path)
    return data

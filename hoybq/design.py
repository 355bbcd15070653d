import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent


class DesignError(Exception):
    pass


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error


def require(table, key, kind, where):
    if key not in table:
        raise DesignError(f"{where}: missing field '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{where}: field '{key}' must be {kind.__name__}, not {value!r}")
    return value


DEVICE_TYPES = ("nmos", "pmos")


def devices(sizing, cell="ota"):
    """Checked device table of one cell: name -> dict(type, w, l, ng)."""
    where = f"sizing [{cell}.device]"
    table = sizing.get(cell, {}).get("device")
    if not isinstance(table, dict) or not table:
        raise DesignError(f"{where}: no devices")
    result = {}
    for name, entry in table.items():
        here = f"{where}.{name}"
        kind = require(entry, "type", str, here)
        if kind not in DEVICE_TYPES:
            raise DesignError(f"{here}: type must be one of {DEVICE_TYPES}, not {kind!r}")
        width = require(entry, "w", float, here)
        length = require(entry, "l", float, here)
        fingers = require(entry, "ng", int, here)
        if fingers < 1 or width <= 0 or length <= 0:
            raise DesignError(f"{here}: w, l and ng must be positive")
        minimum_length = 0.45 if kind == "nmos" else 0.40
        if length < minimum_length:
            raise DesignError(f"{here}: l = {length} um is below the kit's {minimum_length} um")
        if width / fingers < 0.3:
            raise DesignError(f"{here}: finger width {width / fingers:g} um is below 0.3 um")
        result[name] = {"type": kind, "w": width, "l": length, "ng": fingers}
    return result

import json
import math
import os
import pathlib
import sys
import tomllib

from hoybq import cli

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.toml"
# the design flow's own outputs, relative to where it runs; make views alone writes the committed copies
BUILT_COEFFICIENTS = "build/design/coefficients.toml"
BUILT_CAPACITORS = "build/design/capacitors.toml"
TECH = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
DEVICE_TYPES = ("nmos", "pmos")
# the kit's PCell that draws each device type
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}
RESISTOR_TYPES = ("rppd",)
# the values of each cell's own table in the sizing, beside its devices and resistors
SETTINGS = {"ota": ("unit_current",), "bias": ("ota_outputs",)}


class DesignError(Exception):
    pass


def shown(path):
    """A path as the project names it, relative to its root where it lies inside."""
    path = pathlib.Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design file")
    try:
        table = tomllib.loads(text(path))
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error
    finite(table, shown(path))
    return table


def text(path):
    """A text file's contents, refused in one line where they are not UTF-8."""
    path = pathlib.Path(path)
    data = path.read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise DesignError(f"{path}: line {line}: byte 0x{data[error.start]:02x} is not UTF-8 text") from None


def finite(value, where, name="", position=None):
    """Refuse nan and inf anywhere in a design table, because a comparison with nan is never true and a
    bound of nan would never be checked."""
    if isinstance(value, dict):
        for key, item in value.items():
            finite(item, where, f"{name}.{key}" if name else key)
    elif isinstance(value, list):
        for index, item in enumerate(value, 1):
            # an entry of an array of tables is named as the readers name it, [[mask]] 1 for the first
            if isinstance(item, dict):
                finite(item, f"{where} [[{name}]] {index}")
            else:
                finite(item, where, name, index)
    elif isinstance(value, float) and not math.isfinite(value):
        field = f"value {position} of field {name}" if position else f"field {name}"
        raise DesignError(f"{where}: {field} is {value}, not a finite number")


def only(table, known, where):
    """Refuse a field that no reader takes, such as a misspelt bound, which would otherwise be dropped."""
    if not isinstance(table, dict):
        return
    unknown = [key for key in table if key not in known]
    if unknown:
        raise DesignError(f"{where}: unknown field '{unknown[0]}', expected one of {', '.join(known)}")


def require(table, key, kind, where):
    if not isinstance(table, dict) or key not in table:
        raise DesignError(f"{where}: missing field '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{where}: field '{key}' must be {kind.__name__}, not {value!r}")
    return value


def require_positive(table, key, where):
    value = require(table, key, float, where)
    if not math.isfinite(value):
        raise DesignError(f"{where}: field '{key}' must be a finite number, not {value!r}")
    if not value > 0:
        raise DesignError(f"{where}: field '{key}' must be positive, not {value!r}")
    return value


def unit_current(path=SIZING):
    """The current that the bias tree sources into IBIAS of every OTA copy, in A."""
    return require_positive(load(path).get("ota"), "unit_current", f"{path} [ota]")


_tech = {}


def tech_params(key):
    """The kit's own value of one techParams key, as its PCell library reads it."""
    if not _tech:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise DesignError(f"PDK_ROOT is not set, so {pathlib.PurePath(TECH).name} cannot be read "
                              f"for techParams {key}")
        path = pathlib.Path(root) / TECH
        if not path.is_file():
            raise DesignError(f"{path}: no such technology file, so techParams {key} cannot be read")
        try:
            table = json.loads(path.read_text())["techParams"]
        except (ValueError, KeyError, TypeError) as error:
            raise DesignError(f"{path}: no readable techParams ({type(error).__name__}), "
                              f"so {key} cannot be read") from None
        if not isinstance(table, dict):
            raise DesignError(f"{path}: techParams is not a table, so {key} cannot be read")
        _tech.update(path=path, table=table)
    if key not in _tech["table"]:
        raise DesignError(f"{_tech['path']}: techParams has no key {key}")
    return _tech["table"][key]


def kit_minimum(key):
    """A device limit such as nmosHV_minL ('0.45u'), in um."""
    value = tech_params(key)
    try:
        return float(str(value).removesuffix("u"))
    except ValueError:
        raise DesignError(f"{_tech['path']}: techParams {key} is {value!r}, not a length") from None


def devices(sizing, cell="ota", path=SIZING):
    """Checked device table of one cell: name -> dict(type, w, l, ng) for a transistor of [cell.device],
    dict(type, w, l, b) for a resistor of [cell.resistor]."""
    only(sizing, tuple(SETTINGS), f"{path}")
    section = sizing.get(cell) if isinstance(sizing.get(cell), dict) else {}
    only(section, ("device", "resistor", *SETTINGS.get(cell, ())), f"{path} [{cell}]")
    table = section.get("device")
    if not isinstance(table, dict) or not table:
        raise DesignError(f"{path} [{cell}.device]: no devices")
    resistors = section.get("resistor", {})
    if not isinstance(resistors, dict):
        raise DesignError(f"{path} [{cell}.resistor]: must be a table of resistors")
    result = {}
    for name, entry in table.items():
        result[name] = transistor(entry, f"{path} [{cell}.device.{name}]")
    for name, entry in resistors.items():
        here = f"{path} [{cell}.resistor.{name}]"
        if name in result:
            raise DesignError(f"{here}: the name is also a device of [{cell}.device]")
        result[name] = resistor(entry, here)
    return result


def transistor(entry, here):
    kind = require(entry, "type", str, here)
    if kind not in DEVICE_TYPES:
        raise DesignError(f"{here}: type must be one of {', '.join(DEVICE_TYPES)}, not {kind!r}")
    only(entry, ("type", "w", "l", "ng"), here)
    width = require(entry, "w", float, here)
    length = require(entry, "l", float, here)
    fingers = require(entry, "ng", int, here)
    if fingers < 1 or width <= 0 or length <= 0:
        raise DesignError(f"{here}: w, l and ng must be positive")
    shortest = kit_minimum(f"{kind}HV_minL")
    if length < shortest:
        raise DesignError(f"{here}: l = {length:g} um is below the kit's {kind}HV_minL of {shortest:g} um")
    narrowest = kit_minimum(f"{kind}HV_minW")
    if width / fingers < narrowest:
        raise DesignError(f"{here}: finger width {width / fingers:g} um is below the kit's "
                          f"{kind}HV_minW of {narrowest:g} um")
    return {"type": kind, "w": width, "l": length, "ng": fingers}


def resistor(entry, here):
    kind = require(entry, "type", str, here)
    if kind not in RESISTOR_TYPES:
        raise DesignError(f"{here}: type must be one of {', '.join(RESISTOR_TYPES)}, not {kind!r}")
    only(entry, ("type", "w", "l", "b"), here)
    width = require(entry, "w", float, here)
    length = require(entry, "l", float, here)
    bends = require(entry, "b", int, here)
    if width <= 0 or length <= 0 or bends < 0:
        raise DesignError(f"{here}: w and l must be positive and b at least 0")
    for field, value in (("W", width), ("L", length)):
        if value < kit_minimum(f"{kind}_min{field}"):
            raise DesignError(f"{here}: {field.lower()} = {value:g} um is below the kit's {kind}_min{field} "
                              f"of {kit_minimum(f'{kind}_min{field}'):g} um")
    most = int(tech_params(f"{kind}_maxB"))
    if bends > most:
        raise DesignError(f"{here}: b = {bends} is above the kit's {kind}_maxB of {most}")
    return {"type": kind, "w": width, "l": length, "b": bends}


if __name__ == "__main__":
    sys.exit(cli.library("hoybq.design"))

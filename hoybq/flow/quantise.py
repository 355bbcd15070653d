"""Capacitors as whole unit cells of cap_cmim plus at most one fractional cell of 1 to 2 units, drawn with
the unit's perimeter-to-area ratio so that both plates' edge capacitance scales with the value."""
import dataclasses
import json
import math
import os
import pathlib
import sys

from hoybq import cli, design

GRID_UM = 0.005
RATIO_ERROR = 1e-3
RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class QuantiseError(Exception):
    pass


def _spec(value):
    """A techParams value such as '1.5m' or '40p'."""
    text = str(value)
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


@dataclasses.dataclass(frozen=True)
class Mim:
    area_ff_per_um2: float
    edge_ff_per_um: float
    smallest_side_um: float
    largest_device_um2: float
    chip_area_um2: float


def kit_mim():
    """cap_cmim's capacitance per area and edge, its smallest side, and the DRC's MIM.g and MIM.gR."""
    readers = {"cmim_caspec": lambda text: _spec(text) * 1e3,  # F/m2 to fF/um2
               "cmim_cpspec": lambda text: _spec(text) * 1e9,  # F/m to fF/um
               "cmim_minLW": lambda text: float(str(text).removesuffix("u"))}
    device = []
    for key, read in readers.items():
        text = design.tech_params(key)
        try:
            value = read(text)
        except ValueError:
            value = math.nan
        if not 0 < value < math.inf:
            raise design.DesignError(f"{pathlib.PurePath(design.TECH).name}: techParams {key} is {text!r}, "
                                     f"not a positive number")
        device.append(value)

    # MIM.g and MIM.gR
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise design.DesignError(f"PDK_ROOT is not set, so {pathlib.PurePath(RULES).name} cannot be read for MIM.gR")
    path = pathlib.Path(root) / RULES
    if not path.is_file():
        raise design.DesignError(f"{path}: no such rule file, so MIM.gR cannot be read")
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise design.DesignError(f"{path}: no readable drc_rules ({type(error).__name__})") from None
    chip = []
    for key in ("Mim_g", "Mim_gR"):
        if not isinstance(rules, dict) or key not in rules:
            raise design.DesignError(f"{path}: drc_rules has no {key}")
        try:
            value = float(rules[key])
        except (ValueError, TypeError):
            value = math.nan
        if not 0 < value < math.inf:
            raise design.DesignError(f"{path}: drc_rules {key} is {rules[key]!r}, not a positive number")
        chip.append(value)
    return Mim(*device, *chip)


def capacitance(mim, width, length):
    return mim.area_ff_per_um2 * width * length + mim.edge_ff_per_um * 2 * (width + length)


def snap(value):
    return round(value / GRID_UM) * GRID_UM


def unit_side(mim, farads_ff):
    """The square unit cell's side on the grid for a unit of about farads_ff."""
    a, b = mim.area_ff_per_um2, 4 * mim.edge_ff_per_um
    side = snap((-b + math.sqrt(b * b + 4 * a * farads_ff)) / (2 * a))
    if side < mim.smallest_side_um:
        raise QuantiseError(f"a unit of {farads_ff:.4g} fF would be {side:.3f} um wide, "
                            f"under cap_cmim's smallest side of {mim.smallest_side_um} um")
    if side * side > mim.largest_device_um2:
        raise QuantiseError(f"a unit of {farads_ff:.4g} fF needs {side * side:.0f} um2, above MIM.g "
                            f"({mim.largest_device_um2:.0f} um2 per MIM device)")
    return side


def fractional_cell(mim, side, fraction):
    """Width and length of a cell of fraction (1 to 2) units with the unit's perimeter-to-area ratio,
    on the grid, and its ratio error. Area f s^2 and perimeter 4 f s make w, l = s (f +- sqrt(f^2 - f))."""
    if not 1 <= fraction < 2:
        raise QuantiseError(f"a fractional cell holds 1 to 2 units, not {fraction:.4f}")
    spread = math.sqrt(fraction * fraction - fraction)
    width, length = side * (fraction + spread), side * (fraction - spread)
    target = fraction * capacitance(mim, side, side)
    best = None
    for dw in range(-4, 5):
        for dl in range(-4, 5):
            w, l = snap(width) + dw * GRID_UM, snap(length) + dl * GRID_UM
            error = capacitance(mim, w, l) / target - 1
            if best is None or abs(error) < abs(best[2]):
                best = (w, l, error)
    w, l, error = best
    if w * l > mim.largest_device_um2:
        raise QuantiseError(f"a fractional cell of {fraction:.3f} units needs {w * l:.0f} um2, above MIM.g "
                            f"({mim.largest_device_um2:.0f} um2 per MIM device)")
    return w, l, error


def quantise(mim, side, units):
    """(whole cells, fractional cell or None, ratio error) for a capacitor of units (1 or more) unit cells."""
    if not units >= 1:
        raise QuantiseError(f"a capacitor of {units:.4f} units is smaller than the unit cell")
    whole = math.floor(units + 1e-9)
    if abs(units - whole) < 1e-9:
        return whole, None, 0.0
    whole -= 1
    w, l, error = fractional_cell(mim, side, units - whole)
    unit = capacitance(mim, side, side)
    total = whole * unit + capacitance(mim, w, l)
    ratio_error = total / (units * unit) - 1
    if abs(ratio_error) >= RATIO_ERROR:
        raise QuantiseError(f"a capacitor of {units:.4f} units comes out {ratio_error * 100:.3f} % off on the "
                            f"{GRID_UM * 1000:.0f} nm grid, over the {RATIO_ERROR * 100:g} % allowed")
    return whole, (w, l), ratio_error


if __name__ == "__main__":
    sys.exit(cli.library("hoybq.flow.quantise"))

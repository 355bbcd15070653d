# IHP SG13G2 layers, rule values and MOS devices for the layout generators

import math
import pathlib
import sys

from errors import LayoutError

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hoybq import design  # noqa: E402

TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"

# GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
TEXT = 25
METAL1_LABEL = (METAL1[0], TEXT)
METAL2_LABEL = (METAL2[0], TEXT)
ROUTING = [("Metal1", METAL1), ("Metal2", METAL2), ("Metal3", METAL3), ("Metal4", METAL4)]

def tech_params(key):
    try:
        return design.tech_params(key)
    except design.DesignError as error:
        raise LayoutError(str(error)) from None


def _number(key):
    value = tech_params(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"{design.TECH}: techParams {key} is {value!r}, not a number")
    return value


def rule(key):
    """A length rule in nm, from its value in um."""
    return int(round(_number(key) * 1000))


def area_rule(key):
    """An area rule in nm2, from its value in um2."""
    return int(round(_number(key) * 1_000_000))


def device_size(key):
    """A device limit such as nmosHV_minL ('0.45u'), in um."""
    try:
        return design.kit_minimum(key)
    except design.DesignError as error:
        raise LayoutError(str(error)) from None


def whole_number(key):
    """A count such as rppd_maxB, which the kit writes as a string ('100')."""
    value = tech_params(key)
    try:
        return int(str(value))
    except ValueError:
        raise LayoutError(f"{design.TECH}: techParams {key} is {value!r}, not a whole number") from None


def side_for_area(area, side):
    """The shortest side on the grid that, with the other side given, holds the area."""
    return math.ceil(area / side / GRID) * GRID


# manufacturing grid, in nm
GRID = rule("grid")

# MOS devices: type, PCell and the model that LVS expects
PCELLS = design.PCELLS
MODELS = {tech_params(f"{pcell}_model"): kind for kind, pcell in PCELLS.items()}
MIN_WIDTH = {kind: device_size(f"{pcell}_minW") for kind, pcell in PCELLS.items()}
MIN_LENGTH = {kind: device_size(f"{pcell}_minL") for kind, pcell in PCELLS.items()}

# The netlist names a poly resistor by its PCell (rppd), not by the kit's rppd_model (res_rppd).
RESISTOR_PCELLS = {"rppd": "rppd"}
MODELS.update({model: "resistor" for model in RESISTOR_PCELLS})
RESISTOR_MIN_WIDTH = {model: device_size(f"{pcell}_minW") for model, pcell in RESISTOR_PCELLS.items()}
RESISTOR_MIN_LENGTH = {model: device_size(f"{pcell}_minL") for model, pcell in RESISTOR_PCELLS.items()}
RESISTOR_MAX_BENDS = {model: whole_number(f"{pcell}_maxB") for model, pcell in RESISTOR_PCELLS.items()}

# cuts
CUT = rule("Cnt_a")
CUT_SPACE = rule("Cnt_b")
CUT_IN_ACTIV = rule("Cnt_c")
CUT_IN_POLY = rule("Cnt_d")
METAL1_CUT_ENDCAP = rule("M1_c1")
VIA1_CUT = rule("V1_a")
VIA1_ENDCAP = rule("V1_c1")
VIA_CUT = rule("Vn_a")

# metals
METAL1_AREA = area_rule("M1_d")
METAL_SPACE = rule("Mn_b")
METAL_AREA = area_rule("Mn_d")

# wells, implants and thick oxide
OXIDE_OVER_POLY = rule("TGO_c")
OXIDE_TO_ACTIV = rule("TGO_b")
OXIDE_SPACE = rule("TGO_e")
POLY_ENDCAP = rule("Gat_c")
WELL_OVER_PACTIV = rule("NW_c1")
WELL_OVER_TIE = rule("NW_e")
WELL_TO_PTIE = rule("NW_f")
PSD_OVER_PACTIV = rule("pSD_c")
PSD_OVER_TIE = rule("pSD_c1")
PSD_OVER_PGATE = rule("pSD_i1")

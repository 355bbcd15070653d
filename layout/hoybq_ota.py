# Position OTA floorplan: klayout -zz -rd out=build/gds/hoybq_ota.gds -rd netlist=build/cells/hoybq_ota.spice -r layout/hoybq_ota.py
# Every position OTA (hoybq_ota, hoybq_ota_x2, ...) is drawn by this floorplan: give its name with -rd cell=NAME.

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from errors import reported  # noqa: E402

with reported():
    import rows
    import sg13g2
    import subckt

CELL = "hoybq_ota"

# bottom to top, rows 0 and 1 share channel 0 and rows 2 and 3 channel 1
FLOORPLAN = [
    ("nmos", "up", ["sink_l", "sink_r"]),
    ("nmos", "down", ["ncas_l", "ncas_r", "ncb", "nleg", "nlegb", "nref", "nrefc"]),
    ("pmos", "up", ["mir_l", "mir_r"]),
    ("pmos", "down", ["pair", "tail", "pcas_l", "pcas_r", "pdio", "pleg", "pcb"]),
]
PAIR = ("in_p", "in_n")
PORT_SIDES = {"INP": "left", "INN": "left", "IBIAS": "left", "OUT": "right"}


def input_pair(devices, kind):
    """Input pair halves in ABBA order when the finger count is even, else A beside B."""
    plus, minus = (devices.unit(name, kind) for name in PAIR)
    if plus.fingers % 2:
        order, share = [plus, minus], 1
    else:
        order, share = [plus, minus, minus, plus], 2
    return [unit.part(f"{unit.name}_{index}", share) for index, unit in enumerate(order)]


def generate(out, netlist, cell=CELL):
    circuit = subckt.read(netlist, cell, sg13g2.MODELS)
    rows.check_ports(circuit, PORT_SIDES)
    plan = rows.make_rows(FLOORPLAN, rows.Devices(circuit), {"pair": input_pair})
    rows.draw(cell, plan, PORT_SIDES, out)


with reported():
    name = globals().get("cell", CELL)
    generate(globals().get("out", f"build/gds/{name}.gds"), globals().get("netlist", f"build/cells/{name}.spice"), name)

# Bias core and current tree floorplan: klayout -zz -rd out=build/gds/hoybq_bias.gds -rd netlist=build/cells/hoybq_bias.spice -r layout/hoybq_bias.py

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from errors import reported  # noqa: E402

with reported():
    import resistors
    import rows
    import sg13g2
    import subckt

CELL = "hoybq_bias"
RESISTORS = ["r1", "r2"]

# The cascodes end their row on the right, so the IB tracks to the right edge stay short and share
# tracks with the o nets on their left.
PORT_SIDE = "right"


def matching(circuit, pattern):
    return [name for name in circuit.transistors if re.fullmatch(pattern, name)]


def around(names, middle):
    half = len(names) // 2
    return names[:half] + middle + names[half:]


def floorplan(circuit):
    """Bottom to top, rows 0 and 1 share channel 0 and rows 2 and 3 channel 1. The outputs' mirrors and
    cascodes are found by pattern, so the rows follow the number of outputs in the netlist, with the
    reference pair in the middle of each."""
    mirrors = around(matching(circuit, r"pout\w+"), ["pref_a", "pref_b"])
    cascodes = around(matching(circuit, r"pcas\w+"), ["prefc_a", "prefc_b"])
    return [
        ("nmos", "up", ["n1", "n2"]),
        ("nmos", "down", ["load1", "load2", "load3", "load4", "n7", "n10", "nshare", "nsum", "npc"]),
        ("pmos", "up", ["p3", "p4", *mirrors]),
        ("pmos", "down", ["pb", "pshare", "kick", "sense", "ppc", *cascodes]),
    ]


def generate(out, netlist):
    circuit = subckt.read(netlist, CELL, sg13g2.MODELS)
    port_sides = {port: PORT_SIDE for port in circuit.ports if port not in rows.SUPPLIES.values()}
    rows.check_ports(circuit, port_sides)
    devices = rows.Devices(circuit)
    bank = resistors.Bank(devices, RESISTORS)
    plan = rows.make_rows(floorplan(circuit), devices)
    rows.draw(CELL, plan, port_sides, out, bank)


with reported():
    generate(globals().get("out", f"build/gds/{CELL}.gds"), globals().get("netlist", f"build/cells/{CELL}.spice"))

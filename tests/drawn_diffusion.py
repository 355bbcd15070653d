# Drain and source of one kit PCell: klayout -zz -rd pcell=nmosHV -rd w=1u -rd l=0.45u -r tests/drawn_diffusion.py
# prints the area (um2) and perimeter (um) of every piece of Activ outside GatPoly, one piece a line.

import sys

import pya

ACTIV = (1, 0)
GATPOLY = (5, 0)

layout = pya.Layout()
cell = layout.create_cell(pcell, "SG13_dev", {"w": w, "l": l, "ng": "1"})  # noqa: F821
if cell is None:
    sys.stderr.write(f"{pcell}: no such PCell in SG13_dev, so KLAYOUT_PATH must point at the kit's klayout folder\n")  # noqa: F821
    sys.exit(1)
activ = pya.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
gate = pya.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
for piece in (activ - gate).each():
    print(f"{piece.area() * layout.dbu ** 2:.6f} {piece.perimeter() * layout.dbu:.6f}")

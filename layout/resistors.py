# Poly resistors of the kit's rppd PCell in a bank below the NMOS rows, inside the substrate ring
#
# Each resistor is turned so that its straight parts run along the rows, with its first end on the
# top part and its second on the bottom one. An end on VSS is strapped on Metal1 into the tie above
# or below it. Every other end rises on a Metal3 column of its own, like a MOS terminal, across the
# bottom NMOS row to its net's track in the NMOS channel.

import pya

from errors import LayoutError
from rows import COLUMN_PITCH, PAD, PAD_LONG, RING, SUPPLIES, as_microns, square
from sg13g2 import LIBRARY, METAL1, METAL2, METAL3, RESISTOR_PCELLS, VIA1, VIA1_CUT, VIA2, VIA_CUT

ENDS = ("plus", "minus")
TURN = pya.Trans.R270

# dimensions in nm
GAP = 800  # PCell outline to the Activ of a tie, clear of its implant and of SalBlock rules
SPACE = 1000  # between the outlines of neighbours


class Resistor:
    """One rppd PCell instance, placed by the left and top of its turned outline."""

    def __init__(self, device):
        self.device, self.name = device, device.name
        self.nets = {"plus": device.plus, "minus": device.minus}
        self.x = self.top = 0
        self.columns = {}

    def draw_pcell(self, layout):
        device = self.device
        pcell = RESISTOR_PCELLS[device.model]
        parameters = {"w": as_microns(device.width), "l": as_microns(device.length), "b": str(device.bends)}
        self.cell = layout.create_cell(pcell, LIBRARY, parameters)
        if self.cell is None:
            raise LayoutError(f"{pcell}: no such PCell in {LIBRARY}, so KLAYOUT_PATH must point at the kit's klayout folder")

        # The first end's head lies at the PCell's origin, the second at the far end of the last part.
        heads = sorted((shape.bbox() for shape in self.cell.shapes(layout.layer(*METAL1)).each()),
                       key=lambda box: abs(box.center().x) + abs(box.center().y))
        if len(heads) != 2:
            raise LayoutError(f"{self.name}: the {pcell} PCell drew {len(heads)} Metal1 heads, not 2")
        self.heads = dict(zip(ENDS, heads))
        self.outline = TURN * self.cell.bbox()

    def placement(self):
        return pya.Trans(TURN, self.x - self.outline.left, self.top - self.outline.top)

    def head(self, end):
        return self.placement() * self.heads[end]

    def choose_columns(self, taken):
        """A free x over the resistor for each end that is not on VSS, nearest its head."""
        low, high = self.x + PAD // 2, self.x + self.outline.width() - PAD // 2
        for end in ENDS:
            if self.nets[end] == SUPPLIES["nmos"]:
                continue
            target = self.head(end).center().x
            found = None
            for step in range(0, high - low + 1, 50):
                candidates = [x for x in (target - step, target + step) if low <= x <= high]
                free = [x for x in candidates if all(abs(x - other) >= COLUMN_PITCH for other in taken)]
                if free:
                    found = free[0]
                    break
            if found is None:
                raise LayoutError(f"{self.name}: no free column over the resistor for its {end} end ({self.nets[end]})")
            self.columns[end] = found
            taken.append(found)

    def wiring(self, tracks, below, above):
        """[(layer, Box)] in the cell. below is the top of the tie under the bank, above the bottom of the one over it."""
        shapes = []
        for end in ENDS:
            head = self.head(end)
            centre = head.center()

            # VSS straight into a tie
            if end not in self.columns:
                if end == "plus":
                    shapes.append((METAL1, pya.Box(head.left, head.bottom, head.right, above + RING // 2)))
                else:
                    shapes.append((METAL1, pya.Box(head.left, below - RING // 2, head.right, head.top)))
                continue

            # Via1 on the head, a Metal2 jog to the column, and the column up to the track
            x = self.columns[end]
            left, right = min(centre.x, x) - PAD // 2, max(centre.x, x) + PAD // 2
            if right - left < PAD_LONG:
                middle = (left + right) // 2
                left, right = middle - PAD_LONG // 2, middle + PAD_LONG // 2
            shapes.append((VIA1, square(centre.x, centre.y, VIA1_CUT)))
            shapes.append((METAL2, pya.Box(left, centre.y - PAD // 2, right, centre.y + PAD // 2)))
            shapes.append((VIA2, square(x, centre.y, VIA_CUT)))
            track = tracks[self.nets[end]]
            shapes.append((METAL3, pya.Box(x - PAD // 2, centre.y - PAD // 2, x + PAD // 2, track + PAD // 2)))
            shapes.append((VIA2, square(x, track, VIA_CUT)))
        return shapes


class Bank:
    """The resistors of a floorplan side by side between two substrate ties, tops aligned."""

    def __init__(self, devices, names):
        self.resistors = [Resistor(devices.resistor(name)) for name in names]
        if not self.resistors:
            raise LayoutError(f"{devices.circuit.name}: the floorplan's resistor bank is empty")

    def draw_pcells(self, layout):
        for resistor in self.resistors:
            resistor.draw_pcell(layout)

    @property
    def width(self):
        """From the Activ of the tie on the left to that of the tie on the right."""
        return sum(resistor.outline.width() for resistor in self.resistors) + SPACE * (len(self.resistors) - 1) + 2 * GAP

    @property
    def depth(self):
        """From the tie below to the tie above."""
        return max(resistor.outline.height() for resistor in self.resistors) + 2 * GAP

    def place(self, left, taken):
        """Outlines from left, the inner edge of the tie on the left, and a column for every end off VSS."""
        x = left + GAP
        for resistor in self.resistors:
            resistor.x = x
            x += resistor.outline.width() + SPACE
        for resistor in self.resistors:
            resistor.choose_columns(taken)

    def columns(self):
        """(net, x) of every column."""
        return [(resistor.nets[end], x) for resistor in self.resistors for end, x in resistor.columns.items()]

    def draw(self, top, layout, tracks, below):
        above = below + self.depth
        for resistor in self.resistors:
            resistor.top = above - GAP
            top.insert(pya.CellInstArray(resistor.cell.cell_index(), resistor.placement()))
            for layer, box in resistor.wiring(tracks, below, above):
                top.shapes(layout.layer(*layer)).insert(box)

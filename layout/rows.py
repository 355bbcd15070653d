# Rows of kit PCells facing routing channels, with their columns, tracks, spines and tie rings
#
# Two NMOS rows face a routing channel between them, and the two PMOS rows in the n-well face a
# second one. Sources on a supply run straight into the tie beside their row, and every other
# terminal rises on its own Metal3 column to a Metal2 track of its net. Since no two columns share
# an x, the tracks stack in any order, and a net needed in both channels is joined by a Metal4 spine.
# Resistors (layout/resistors.py) can sit in a bank below the NMOS rows, between two bars of the
# substrate tie, and their ends take columns to the NMOS channel too.

import pathlib

import pya

from errors import LayoutError
from sg13g2 import (ACTIV, CONT, CUT, CUT_IN_ACTIV, CUT_IN_POLY, CUT_SPACE, GATPOLY, GRID, LIBRARY, METAL1,
                    METAL1_AREA, METAL1_CUT_ENDCAP, METAL1_LABEL, METAL2, METAL2_LABEL, METAL3,
                    METAL4, METAL_AREA, METAL_SPACE, MIN_LENGTH, MIN_WIDTH, NWELL, OXIDE_OVER_POLY,
                    OXIDE_SPACE, OXIDE_TO_ACTIV, PCELLS, POLY_ENDCAP, PSD, PSD_OVER_PACTIV, PSD_OVER_PGATE,
                    PSD_OVER_TIE, RESISTOR_MAX_BENDS, RESISTOR_MIN_LENGTH, RESISTOR_MIN_WIDTH, RESISTOR_PCELLS,
                    TECHNOLOGY, THICKGATEOX, VIA1, VIA1_CUT, VIA1_ENDCAP, VIA2, VIA3, VIA_CUT,
                    WELL_OVER_PACTIV, WELL_OVER_TIE, WELL_TO_PTIE, side_for_area)

SUPPLIES = {"nmos": "VSS", "pmos": "VDD"}
ROW_SHAPE = [("nmos", "up"), ("nmos", "down"), ("pmos", "up"), ("pmos", "down")]

# dimensions in nm, each a rule plus our margin where it stands on one
CUT_PITCH = CUT + CUT_SPACE + 20
PAD = VIA1_CUT + 2 * VIA1_ENDCAP
PAD_LONG = side_for_area(METAL_AREA, PAD) + 20
DRAIN_PAD = side_for_area(METAL1_AREA, PAD) + 15  # M1.d on a 0.3 um finger, where the strip itself is short
RING = CUT + 2 * CUT_IN_ACTIV + 60
TIE_IMPLANT = PSD_OVER_TIE + 70
WELL_MARGIN = WELL_OVER_TIE + 60
WELL_TO_TIE = WELL_TO_PTIE + 260
COLUMN_PITCH = PAD + METAL_SPACE + 100
TRACK_PITCH = PAD + METAL_SPACE + 100
CHANNEL_SPACE = METAL_SPACE + 40
UNIT_GAP = 700

# the kit's own oxide outline: a pmosHV's follows its n-well, an nmosHV's its gate ends
OXIDE_OUTWARD = {"nmos": POLY_ENDCAP + OXIDE_OVER_POLY, "pmos": WELL_OVER_PACTIV}
ROW_COVER = max(OXIDE_OUTWARD.values()) + 30
RING_GAP = max(OXIDE_OUTWARD.values()) + OXIDE_TO_ACTIV + 110  # Activ to the inner edge of the row's tie

# terminals, from the row's Activ edge
SOURCE_VIA = -400
SOURCE_BAR = (SOURCE_VIA - 150, SOURCE_VIA + 150)
GATE_VIA = 400
GATE_CUT = (GATE_VIA - CUT // 2, GATE_VIA + CUT // 2)
GATE_POLY = (GATE_CUT[0] - CUT_IN_POLY, GATE_CUT[1] + CUT_IN_POLY)
GATE_METAL = (GATE_CUT[0] - METAL1_CUT_ENDCAP, GATE_CUT[1] + METAL1_CUT_ENDCAP)
CHANNEL_CLEARANCE = GATE_VIA + PAD // 2 + CHANNEL_SPACE + PAD // 2


def fewest_tracks():
    """Tracks a channel needs at least, so the oxide of the rows either side stays TGO.e apart."""
    count = 1
    while 2 * CHANNEL_CLEARANCE + (count - 1) * TRACK_PITCH - 2 * ROW_COVER < OXIDE_SPACE:
        count += 1
    return count


MIN_TRACKS = fewest_tracks()


def snap(value):
    return int(round(value / GRID)) * GRID


def as_microns(value):
    return f"{round(value, 4):g}u"


def square(x, y, size):
    return pya.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def via_stack(x, y):
    """Metal1 up to Metal3 at one point."""
    return [(VIA1, square(x, y, VIA1_CUT)), (VIA2, square(x, y, VIA_CUT)),
            (METAL2, pya.Box(x - PAD_LONG // 2, y - PAD // 2, x + PAD_LONG // 2, y + PAD // 2))]


class Unit:
    """One PCell instance and its wiring, drawn in a frame where +y points to the channel."""

    def __init__(self, name, kind, width, length, fingers, drain, gate, source):
        self.name, self.kind = name, kind
        self.width, self.length, self.fingers = width, length, fingers
        self.nets = {"drain": drain, "gate": gate, "source": source}
        self.x = 0
        self.slot = 0
        self.columns = {}

    def part(self, name, share):
        """One of share equal parts of this device, for interleaving."""
        return Unit(name, self.kind, self.width / share, self.length, self.fingers // share,
                    self.nets["drain"], self.nets["gate"], self.nets["source"])

    def terminals(self):
        floating = self.nets["source"] != SUPPLIES[self.kind]
        return (["source"] if floating else []) + ["drain", "gate"]

    def draw_pcell(self, layout):
        name = PCELLS[self.kind]
        parameters = {"w": as_microns(self.width), "l": as_microns(self.length), "ng": str(self.fingers)}
        self.cell = layout.create_cell(name, LIBRARY, parameters)
        if self.cell is None:
            raise LayoutError(f"{name}: no such PCell in {LIBRARY}, so KLAYOUT_PATH must point at the kit's klayout folder")

        def boxes(layer):
            return sorted((shape.bbox() for shape in self.cell.shapes(layout.layer(*layer)).each()), key=lambda box: box.left)

        active = pya.Box()
        for box in boxes(ACTIV):
            active += box
        if active.left != 0 or active.bottom != 0:
            raise LayoutError(f"{self.name}: the {name} PCell's Activ does not start at its origin")
        self.active_width, self.height = active.width(), active.height()
        self.strips, self.gates = boxes(METAL1), boxes(GATPOLY)
        if len(self.strips) != self.fingers + 1 or len(self.gates) != self.fingers:
            raise LayoutError(f"{self.name}: the {name} PCell drew {len(self.gates)} gates and {len(self.strips)} contact strips")

    def foot(self, terminal):
        """Local y of the lowest via of a column."""
        return {"source": SOURCE_VIA, "drain": snap(self.height / 2), "gate": self.height + GATE_VIA}[terminal]

    def wiring(self):
        """[(layer, Box)] in the unit frame. The supply tie's inner edge lies at y = -RING_GAP."""
        shapes, height, middle = [], self.height, snap(self.height / 2)

        # sources
        floating = "source" in self.columns
        bottom = SOURCE_BAR[0] + 50 if floating else -RING_GAP - RING // 2
        for strip in self.strips[0::2]:
            shapes.append((METAL1, pya.Box(strip.left, bottom, strip.right, 0)))
        if floating:
            shapes.append((METAL1, pya.Box(0, SOURCE_BAR[0], self.slot, SOURCE_BAR[1])))

        # drains
        for strip in self.strips[1::2]:
            centre = strip.center().x
            shapes.append((METAL1, pya.Box(centre - DRAIN_PAD // 2, middle - PAD // 2, centre + DRAIN_PAD // 2, middle + PAD // 2)))
            shapes.append((VIA1, square(centre, middle, VIA1_CUT)))
        shapes.append((METAL2, pya.Box(0, middle - PAD // 2, self.slot, middle + PAD // 2)))

        # gates
        for finger in self.gates:
            centre = finger.center().x
            shapes.append((GATPOLY, pya.Box(finger.left, height, finger.right, height + GATE_POLY[1])))
            shapes.append((CONT, pya.Box(centre - CUT // 2, height + GATE_CUT[0], centre + CUT // 2, height + GATE_CUT[1])))
        first, last = self.gates[0].left, self.gates[-1].right
        shapes.append((GATPOLY, pya.Box(first, height + GATE_POLY[0], last, height + GATE_POLY[1])))
        gate_x = self.columns["gate"]
        shapes.append((METAL1, pya.Box(min(first, gate_x - PAD // 2), height + GATE_METAL[0],
                                       max(last, gate_x + PAD // 2), height + GATE_METAL[1])))

        # column feet
        for terminal, x in self.columns.items():
            if terminal == "drain":
                shapes.append((VIA2, square(x, middle, VIA_CUT)))
            else:
                shapes += via_stack(x, self.foot(terminal))
        return shapes


class Row:
    def __init__(self, index, kind, facing, units):
        self.index, self.kind, self.facing, self.units = index, kind, facing, units
        self.channel = index // 2
        self.base = 0

    @property
    def height(self):
        return max(unit.height for unit in self.units)

    @property
    def left(self):
        return self.units[0].x

    @property
    def right(self):
        return self.units[-1].x + max(self.units[-1].slot, self.units[-1].active_width)

    def natural_width(self):
        return sum(max(unit.active_width, PAD + COLUMN_PITCH * (len(unit.terminals()) - 1)) for unit in self.units) \
            + UNIT_GAP * (len(self.units) - 1)

    def frame(self):
        """Unit frame to layout: the base is the Activ edge on the tie side."""
        if self.facing == "up":
            return pya.Trans(0, self.base)
        return pya.Trans(pya.Trans.M0, 0, self.base)

    def placement(self, unit):
        return self.frame() * pya.Trans(unit.x, 0)


class Devices:
    """The devices of a netlist, handed out once each to the rows and banks of a floorplan."""

    def __init__(self, circuit):
        self.circuit = circuit
        self.placed = set()

    def where(self, name):
        return f"{self.circuit.path} line {self.circuit.device(name).line}: X{name}"

    def take(self, name):
        cell = self.circuit.name
        device = self.circuit.device(name)
        if device is None:
            raise LayoutError(f"{self.circuit.path}: the floorplan of {cell} places {name}, "
                              f"which .subckt {cell} does not hold")
        if name in self.placed:
            raise LayoutError(f"{self.circuit.path}: the floorplan of {cell} places {name} twice")
        self.placed.add(name)
        return device

    def unit(self, name, kind):
        cell = self.circuit.name
        device = self.take(name)
        where = self.where(name)
        if device.kind != kind:
            raise LayoutError(f"{where}: {device.model} ({device.kind}) is placed in a {kind} row by the floorplan of {cell}")

        # only a source may reach the tie directly, the channel carries no supply
        supply = SUPPLIES[kind]
        if device.body != supply:
            raise LayoutError(f"{where}: the body must be on {supply}, not {device.body}")
        other = SUPPLIES["nmos" if kind == "pmos" else "pmos"]
        if supply in (device.drain, device.gate) or other in (device.drain, device.gate, device.source):
            raise LayoutError(f"{where}: only its source may be on a supply, and only on {supply}")

        # the PCell would quietly widen a device below the kit's minima
        pcell = PCELLS[kind]
        if device.length < MIN_LENGTH[kind] - 1e-9:
            raise LayoutError(f"{where}: l={device.length:g}u is below {pcell}_minL {MIN_LENGTH[kind]:g}u")
        if device.width / device.fingers < MIN_WIDTH[kind] - 1e-9:
            raise LayoutError(f"{where}: w/ng={device.width / device.fingers:g}u is below {pcell}_minW {MIN_WIDTH[kind]:g}u")
        return Unit(name, kind, device.width, device.length, device.fingers, device.drain, device.gate, device.source)

    def resistor(self, name):
        """A resistor for the bank below the NMOS rows, inside the substrate ring."""
        cell = self.circuit.name
        device = self.take(name)
        where = self.where(name)
        if device.kind != "resistor":
            raise LayoutError(f"{where}: {device.model} ({device.kind}) is placed among the resistors by the floorplan of {cell}")
        ground, supply = SUPPLIES["nmos"], SUPPLIES["pmos"]
        if device.substrate != ground:
            raise LayoutError(f"{where}: the substrate node must be {ground}, not {device.substrate}")
        if supply in (device.plus, device.minus):
            raise LayoutError(f"{where}: an end on {supply}, where only {ground} can reach the tie around the resistors")

        # the PCell would quietly widen or lengthen these too
        pcell = RESISTOR_PCELLS[device.model]
        if device.width < RESISTOR_MIN_WIDTH[device.model] - 1e-9:
            raise LayoutError(f"{where}: w={device.width:g}u is below {pcell}_minW {RESISTOR_MIN_WIDTH[device.model]:g}u")
        if device.length < RESISTOR_MIN_LENGTH[device.model] - 1e-9:
            raise LayoutError(f"{where}: l={device.length:g}u is below {pcell}_minL {RESISTOR_MIN_LENGTH[device.model]:g}u")
        if device.bends > RESISTOR_MAX_BENDS[device.model]:
            raise LayoutError(f"{where}: b={device.bends} is above {pcell}_maxB {RESISTOR_MAX_BENDS[device.model]}")
        return device

    def check_all_placed(self):
        names = [*self.circuit.transistors, *self.circuit.resistors]
        if missing := sorted(set(names) - self.placed):
            lines = ", ".join(f"X{name} (line {self.circuit.device(name).line})" for name in missing)
            raise LayoutError(f"{self.circuit.path}: the floorplan of {self.circuit.name} places no {lines}")


def make_rows(floorplan, devices, groups=None):
    """Rows from [(kind, facing, names)], where a name in groups expands to several units."""
    groups = groups or {}
    shape = [(kind, facing) for kind, facing, _ in floorplan]
    if shape != ROW_SHAPE:
        raise LayoutError(f"{devices.circuit.name}: the floorplan's rows must be {ROW_SHAPE} from the bottom, not {shape}")
    rows = []
    for index, (kind, facing, names) in enumerate(floorplan):
        units = []
        for name in names:
            units += groups[name](devices, kind) if name in groups else [devices.unit(name, kind)]
        rows.append(Row(index, kind, facing, units))
    devices.check_all_placed()
    return rows


def free_positions(left, right, count, taken):
    """count x positions in [left, right], each at least a column pitch from the others and from taken."""
    found, x = [], left
    while x <= right and len(found) < count:
        if all(abs(x - other) >= COLUMN_PITCH for other in taken + found):
            found.append(x)
            x += COLUMN_PITCH
        else:
            x += 50
    return found if len(found) == count else None


def place_row(row, start, taken):
    x = start
    for unit in row.units:
        terminals = unit.terminals()
        slot = unit.active_width
        while (columns := free_positions(x + PAD // 2, x + slot - PAD // 2, len(terminals), taken)) is None:
            slot += 300
        unit.x, unit.slot = x, slot
        unit.columns = {terminal: column - x for terminal, column in zip(terminals, columns)}
        taken += columns
        x += slot + UNIT_GAP


def nearest_free(target, taken):
    for step in range(0, 1_000_000, 50):
        for x in (target - step, target + step):
            if all(abs(x - other) >= COLUMN_PITCH for other in taken):
                return snap(x)
    raise LayoutError(f"no room for a Metal4 spine within 1 mm of x = {target} nm")


def assign_tracks(spans):
    """Left-edge assignment of {net: (left, right)} to tracks: {net: index}, count."""
    ends, found = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + TRACK_PITCH <= left:
                ends[index], found[net] = right, index
                break
        else:
            found[net] = len(ends)
            ends.append(right)
    return found, max(len(ends), MIN_TRACKS)


def tie(cell, layout, band, layers, label, label_at):
    """A tie of RING-wide Activ with one row of contacts along the middle of every bar of band."""
    band = band.merged()
    for layer in layers + [METAL1]:
        cell.shapes(layout.layer(*layer)).insert(band)
    if PSD in layers:
        cell.shapes(layout.layer(*PSD)).insert(band.sized(TIE_IMPLANT))
    cuts = []
    for bar in sorted(band.decompose_trapezoids_to_region().each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        box = bar.bbox()
        along_x = box.width() >= box.height()
        length = (box.width() if along_x else box.height()) - RING
        count = max(length // CUT_PITCH, 0)
        start = (box.left if along_x else box.bottom) + RING // 2 + (length - count * CUT_PITCH) // 2
        for n in range(count + 1):
            place = snap(start + n * CUT_PITCH)
            point = (place, box.center().y) if along_x else (box.center().x, place)
            # corners, where two bars meet
            if all(max(abs(point[0] - x), abs(point[1] - y)) >= CUT + CUT_SPACE for x, y in cuts):
                cuts.append(point)
    for x, y in cuts:
        cell.shapes(layout.layer(*CONT)).insert(square(x, y, CUT))
    cell.shapes(layout.layer(*METAL1_LABEL)).insert(pya.Text(label, pya.Trans(*label_at)))


def ring_band(outer, bars=()):
    inner = outer.enlarged(-RING, -RING)
    band = pya.Region()
    band.insert(pya.Box(outer.left, outer.bottom, outer.right, inner.bottom))
    band.insert(pya.Box(outer.left, inner.top, outer.right, outer.top))
    band.insert(pya.Box(outer.left, outer.bottom, inner.left, outer.top))
    band.insert(pya.Box(inner.right, outer.bottom, outer.right, outer.top))
    for bottom in bars:
        band.insert(pya.Box(outer.left, bottom, outer.right, bottom + RING))
    return band


def check_ports(circuit, port_sides):
    cell = circuit.name
    for port in port_sides:
        if port not in circuit.ports:
            raise LayoutError(f"{circuit.path}: {port} has a side in the floorplan of {cell} but is no port of .subckt {cell}")
    for port in circuit.ports:
        if port not in port_sides and port not in SUPPLIES.values():
            raise LayoutError(f"{circuit.path}: port {port} of .subckt {cell} has no side in the floorplan")


def draw(name, rows, port_sides, out, bank=None):
    """Place the four rows around their two channels, and a resistor bank below them if there is one,
    wire them, ring them and write the GDS."""
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    top = layout.create_cell(name)
    units = [unit for row in rows for unit in row.units]
    for unit in units:
        unit.draw_pcell(layout)
    if bank:
        bank.draw_pcells(layout)

    # horizontal plan, rows centred on the widest
    nmos_start = RING + RING_GAP
    well_left = RING + WELL_TO_TIE
    pmos_start = well_left + WELL_MARGIN + RING + RING_GAP
    starts = {row.index: nmos_start if row.kind == "nmos" else pmos_start for row in rows}
    span = max(starts[row.index] + row.natural_width() for row in rows)
    if bank:
        span = max(span, RING + bank.width)
    taken = []
    for row in rows:
        place_row(row, snap(starts[row.index] + (span - starts[row.index] - row.natural_width()) / 2), taken)
    pmos_right = max(row.right for row in rows if row.kind == "pmos")
    nmos_right = max(row.right for row in rows if row.kind == "nmos")
    well_right = pmos_right + RING_GAP + RING + WELL_MARGIN
    outer_right = max(well_right + WELL_TO_TIE, nmos_right + RING_GAP) + RING
    if bank:
        bank_left = snap(RING + (span - RING - bank.width) / 2)
        bank.place(bank_left, taken)
        outer_right = max(outer_right, bank_left + bank.width + RING)
    edges = {"left": -TIE_IMPLANT, "right": outer_right + TIE_IMPLANT}

    # tracks, with Metal4 spines for nets that both channels need
    spans = [{}, {}]
    for row in rows:
        for unit in row.units:
            for terminal, x in unit.columns.items():
                net, x = unit.nets[terminal], unit.x + x
                left, right = spans[row.channel].get(net, (x, x))
                spans[row.channel][net] = (min(left, x), max(right, x))
    for net, x in bank.columns() if bank else []:
        left, right = spans[0].get(net, (x, x))
        spans[0][net] = (min(left, x), max(right, x))
    spines = {}
    for net in sorted(set(spans[0]) & set(spans[1])):
        (left0, right0), (left1, right1) = spans[0][net], spans[1][net]
        x = nearest_free(snap((max(left0, left1) + min(right0, right1)) / 2), taken)
        taken.append(x)
        spines[net] = x
        for channel in (0, 1):
            left, right = spans[channel][net]
            spans[channel][net] = (min(left, x), max(right, x))
    for channel in (0, 1):
        for net, (left, right) in spans[channel].items():
            spans[channel][net] = (left - PAD // 2, right + PAD // 2)
    for net, side in port_sides.items():
        if net not in spans[0] and net not in spans[1]:
            raise LayoutError(f"{name}: port {net} reaches no device, so it has no track to carry it to the {side} edge")
        channel = 0 if net in spans[0] else 1
        left, right = spans[channel][net]
        spans[channel][net] = (edges["left"], right) if side == "left" else (left, edges["right"])
    tracks = [assign_tracks(spans[channel]) for channel in (0, 1)]

    # vertical plan
    track_y = [{}, {}]
    bank_tie = RING + bank.depth if bank else 0
    rows[0].base = bank_tie + RING + RING_GAP
    first = rows[0].base + rows[0].height + CHANNEL_CLEARANCE
    track_y[0] = {net: first + index * TRACK_PITCH for net, index in tracks[0][0].items()}
    last = first + (tracks[0][1] - 1) * TRACK_PITCH
    rows[1].base = last + CHANNEL_CLEARANCE + rows[1].height
    middle_tie = rows[1].base + RING_GAP
    well_bottom = middle_tie + RING + WELL_TO_TIE
    rows[2].base = well_bottom + WELL_MARGIN + RING + RING_GAP
    first = rows[2].base + rows[2].height + CHANNEL_CLEARANCE
    track_y[1] = {net: first + index * TRACK_PITCH for net, index in tracks[1][0].items()}
    last = first + (tracks[1][1] - 1) * TRACK_PITCH
    rows[3].base = last + CHANNEL_CLEARANCE + rows[3].height
    well_ring = pya.Box(well_left + WELL_MARGIN, well_bottom + WELL_MARGIN,
                        pmos_right + RING_GAP + RING, rows[3].base + RING_GAP + RING)
    well = well_ring.enlarged(WELL_MARGIN, WELL_MARGIN)
    substrate_ring = pya.Box(0, 0, outer_right, well.top + WELL_TO_TIE + RING)

    # transistors and their own wiring
    for row in rows:
        for unit in row.units:
            where = row.placement(unit)
            top.insert(pya.CellInstArray(unit.cell.cell_index(), where))
            for layer, box in unit.wiring():
                top.shapes(layout.layer(*layer)).insert(where * box)

    if bank:
        bank.draw(top, layout, track_y[0], RING)

    # one oxide and implant box per row, to close the gaps between units
    for row in rows:
        right = row.units[-1].x + row.units[-1].active_width
        outward = OXIDE_OUTWARD[row.kind]
        oxide = pya.Box(row.left - outward, -outward, right + outward, row.height + ROW_COVER)
        top.shapes(layout.layer(*THICKGATEOX)).insert(row.frame() * oxide)
        if row.kind == "pmos":
            implant = pya.Box(row.left - PSD_OVER_PACTIV, -PSD_OVER_PGATE, right + PSD_OVER_PACTIV, row.height + ROW_COVER)
            top.shapes(layout.layer(*PSD)).insert(row.frame() * implant)

    # columns, tracks and spines
    for row in rows:
        for unit in row.units:
            where = row.placement(unit)
            for terminal, x in unit.columns.items():
                foot = where * pya.Point(x, unit.foot(terminal))
                target = track_y[row.channel][unit.nets[terminal]]
                low, high = sorted((foot.y, target))
                top.shapes(layout.layer(*METAL3)).insert(pya.Box(foot.x - PAD // 2, low - PAD // 2, foot.x + PAD // 2, high + PAD // 2))
                top.shapes(layout.layer(*VIA2)).insert(square(foot.x, target, VIA_CUT))
    for channel in (0, 1):
        for net, (left, right) in spans[channel].items():
            y = track_y[channel][net]
            top.shapes(layout.layer(*METAL2)).insert(pya.Box(left, y - PAD // 2, right, y + PAD // 2))
    for net, x in spines.items():
        low, high = track_y[0][net], track_y[1][net]
        for y in (low, high):
            top.shapes(layout.layer(*VIA2)).insert(square(x, y, VIA_CUT))
            top.shapes(layout.layer(*VIA3)).insert(square(x, y, VIA_CUT))
            top.shapes(layout.layer(*METAL3)).insert(pya.Box(x - PAD // 2, y - PAD_LONG // 2, x + PAD // 2, y + PAD_LONG // 2))
        top.shapes(layout.layer(*METAL4)).insert(pya.Box(x - PAD // 2, low - PAD // 2, x + PAD // 2, high + PAD // 2))
    for net, side in port_sides.items():
        channel = 0 if net in track_y[0] else 1
        x = edges[side] + (400 if side == "left" else -400)
        top.shapes(layout.layer(*METAL2_LABEL)).insert(pya.Text(net, pya.Trans(x, track_y[channel][net])))

    # well and ties, with one more substrate bar between the NMOS rows and the well, and one over the bank
    top.shapes(layout.layer(*NWELL)).insert(well)
    tie(top, layout, ring_band(well_ring), [ACTIV], SUPPLIES["pmos"], (well_ring.left + RING + 1500, well_ring.top - RING // 2))
    bars = [bank_tie, middle_tie] if bank else [middle_tie]
    tie(top, layout, ring_band(substrate_ring, bars), [ACTIV, PSD], SUPPLIES["nmos"], (RING + 1500, RING // 2))

    bounds = top.bbox()
    top.transform(pya.Trans(-bounds.left, -bounds.bottom))
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    try:
        pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
        layout.write(out, options)
    except (OSError, RuntimeError) as error:
        raise LayoutError(f"{out}: cannot write the GDS ({str(error).splitlines()[0]})") from None
    size = top.dbbox()
    count = len(units) + (len(bank.resistors) if bank else 0)
    print(f"{name}: {count} PCell instances, tracks {tracks[0][1]} + {tracks[1][1]}, "
          f"{size.width():.3f} x {size.height():.3f} um, written to {out}")

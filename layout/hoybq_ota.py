# Unit OTA layout, drawn from design/sizing.toml with the wiring of cells/hoybq_ota.spice.j2
#
# Two NMOS rows face a routing channel between them, and the two PMOS rows in the n-well face a
# second one. Sources on a supply run straight into the tie beside their row, and every other
# terminal rises on its own Metal3 column to a Metal2 track of its net. Since no two columns share
# an x, the tracks stack in any order, and a net needed in both channels is joined by a Metal4 spine.

import pathlib
import re
import sys

import pya

sys.path.insert(0, str(pathlib.Path.cwd()))
from hoybq import design  # noqa: E402

CELL = "hoybq_ota"
SIZING = "design/sizing.toml"
TEMPLATE = f"cells/{CELL}.spice.j2"

# bottom to top, rows 0 and 1 share channel 0 and rows 2 and 3 channel 1
FLOORPLAN = [
    ("nmos", "up", ["sink_l", "sink_r"]),
    ("nmos", "down", ["ncas_l", "ncas_r", "ncb", "nleg", "nlegb", "nref", "nrefc"]),
    ("pmos", "up", ["mir_l", "mir_r"]),
    ("pmos", "down", ["pair", "tail", "pcas_l", "pcas_r", "pdio", "pleg", "pcb"]),
]
PAIR = ("in_p", "in_n")
PORT_SIDES = {"INP": "left", "INN": "left", "IBIAS": "left", "OUT": "right"}
SUPPLIES = {"nmos": "VSS", "pmos": "VDD"}

# layers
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
METAL1_LABEL = (8, 25)
METAL2_LABEL = (10, 25)

# dimensions in nm
GRID = 5
CUT = 160
CUT_PITCH = 360
VIA = 190
PAD = 290
PAD_LONG = 520  # Metal2 and Metal3 pads must hold 0.144 um2 (M2.d, M3.d)
DRAIN_PAD = 330  # wide enough for M1.d on a 0.3 um finger, where the strip itself is short
RING = 360
RING_GAP = 1000  # Activ to the inner edge of the row's tie, so ThickGateOx stays 0.27 um off it
TIE_IMPLANT = 100
WELL_MARGIN = 300
WELL_TO_TIE = 500
UNIT_GAP = 700
COLUMN_PITCH = 600
TRACK_PITCH = 600
METAL_SPACE = 250
SOURCE_BAR = (-550, -250)
SOURCE_VIA = -400
GATE_POLY = (250, 550)
GATE_METAL = (270, 530)
GATE_CUT = (320, 480)
GATE_VIA = 400
ROW_COVER = 650
OXIDE_OUTWARD = {"nmos": 520, "pmos": 620}
CHANNEL_CLEARANCE = GATE_VIA + PAD // 2 + METAL_SPACE + PAD // 2


def snap(value):
    return int(round(value / GRID)) * GRID


def microns(value):
    return f"{round(value, 4):g}u"


def square(x, y, size):
    return pya.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def via_stack(x, y):
    """Metal1 up to Metal3 at one point."""
    return [(VIA1, square(x, y, VIA)), (VIA2, square(x, y, VIA)),
            (METAL2, pya.Box(x - PAD_LONG // 2, y - PAD // 2, x + PAD_LONG // 2, y + PAD // 2))]


def read_instances():
    """{instance: (sizing entry, drain, gate, source, body)} from the schematic template."""
    call = re.compile(r"m\('(\w+)',\s*'(\w+)',\s*'(\w+)',\s*'(\w+)',\s*'(\w+)',\s*ota\.device\.(\w+)\)")
    found = {}
    for name, drain, gate, source, body, entry in call.findall(pathlib.Path(TEMPLATE).read_text()):
        found[name] = (entry, drain, gate, source, body)
    if not found:
        raise RuntimeError(f"no transistor found in {TEMPLATE}")
    return found


class Unit:
    """One PCell instance and its wiring, drawn in a frame where +y points to the channel."""

    def __init__(self, name, kind, width, length, fingers, drain, gate, source):
        self.name, self.kind = name, kind
        self.width, self.length, self.fingers = width, length, fingers
        self.nets = {"drain": drain, "gate": gate, "source": source}
        self.x = 0
        self.slot = 0
        self.columns = {}

    def terminals(self):
        floating = self.nets["source"] != SUPPLIES[self.kind]
        return (["source"] if floating else []) + ["drain", "gate"]

    def draw_pcell(self, layout):
        name = "nmosHV" if self.kind == "nmos" else "pmosHV"
        parameters = {"w": microns(self.width), "l": microns(self.length), "ng": str(self.fingers)}
        self.cell = layout.create_cell(name, "SG13_dev", parameters)
        if self.cell is None:
            raise RuntimeError(f"the PCell {name} is missing, so KLAYOUT_PATH must point at the kit's klayout folder")

        def boxes(layer):
            return sorted((shape.bbox() for shape in self.cell.shapes(layout.layer(*layer)).each()), key=lambda box: box.left)

        active = pya.Box()
        for box in boxes(ACTIV):
            active += box
        if active.left != 0 or active.bottom != 0:
            raise RuntimeError(f"{self.name}: the PCell's Activ does not start at its origin")
        self.active_width, self.height = active.width(), active.height()
        self.strips, self.gates = boxes(METAL1), boxes(GATPOLY)
        if len(self.strips) != self.fingers + 1 or len(self.gates) != self.fingers:
            raise RuntimeError(f"{self.name}: the PCell drew {len(self.gates)} gates and {len(self.strips)} contact strips")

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
            shapes.append((VIA1, square(centre, middle, VIA)))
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
                shapes.append((VIA2, square(x, middle, VIA)))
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


def make_rows(devices, instances):
    rows = []
    for index, (kind, facing, names) in enumerate(FLOORPLAN):
        units = []
        for name in names:
            members = pair_units(devices, instances) if name == "pair" else [unit_of(name, devices, instances)]
            units += members
        for unit in units:
            if unit.kind != kind:
                raise RuntimeError(f"{unit.name} is {unit.kind} in {SIZING} but is placed in a {kind} row")
        rows.append(Row(index, kind, facing, units))
    placed = {unit.name.rsplit("_", 1)[0] if unit.name.startswith(PAIR) else unit.name for row in rows for unit in row.units}
    if missing := set(instances) - placed:
        raise RuntimeError(f"the floorplan places no {', '.join(sorted(missing))}")
    return rows


def unit_of(name, devices, instances):
    if name not in instances:
        raise RuntimeError(f"the floorplan places {name}, which {TEMPLATE} does not hold")
    entry, drain, gate, source, body = instances[name]
    device = devices[entry]
    supply = SUPPLIES[device["type"]]
    if body != supply:
        raise RuntimeError(f"{name}: the body must be on {supply}, not {body}")
    # only a source may reach the tie directly, the channel carries no supply
    if supply in (drain, gate) or SUPPLIES["nmos" if device["type"] == "pmos" else "pmos"] in (drain, gate, source):
        raise RuntimeError(f"{name}: only its source may be on a supply, and only on {supply}")
    return Unit(name, device["type"], device["w"], device["l"], device["ng"], drain, gate, source)


def pair_units(devices, instances):
    """Input pair halves in ABBA order when the finger count is even, else A beside B."""
    plus, minus = (unit_of(name, devices, instances) for name in PAIR)
    if plus.fingers % 2:
        order, share = [plus, minus], 1
    else:
        order, share = [plus, minus, minus, plus], 2
    return [Unit(f"{unit.name}_{index}", unit.kind, unit.width / share, unit.length, unit.fingers // share,
                 unit.nets["drain"], unit.nets["gate"], unit.nets["source"]) for index, unit in enumerate(order)]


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
    raise RuntimeError("no room for a Metal4 spine")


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
    # two tracks at least, so the oxide of the rows either side stays 0.86 um apart (TGO.e)
    return found, max(len(ends), 2)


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
            if all(max(abs(point[0] - x), abs(point[1] - y)) >= CUT_PITCH - 20 for x, y in cuts):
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


def generate(out):
    devices = design.devices(design.load(SIZING), "ota")
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(CELL)

    rows = make_rows(devices, read_instances())
    units = [unit for row in rows for unit in row.units]
    for unit in units:
        unit.draw_pcell(layout)

    # horizontal plan, rows centred on the widest
    nmos_start = RING + RING_GAP
    well_left = RING + WELL_TO_TIE
    pmos_start = well_left + WELL_MARGIN + RING + RING_GAP
    starts = {row.index: nmos_start if row.kind == "nmos" else pmos_start for row in rows}
    span = max(starts[row.index] + row.natural_width() for row in rows)
    taken = []
    for row in rows:
        place_row(row, snap(starts[row.index] + (span - starts[row.index] - row.natural_width()) / 2), taken)
    pmos_right = max(row.right for row in rows if row.kind == "pmos")
    nmos_right = max(row.right for row in rows if row.kind == "nmos")
    well_right = pmos_right + RING_GAP + RING + WELL_MARGIN
    outer_right = max(well_right + WELL_TO_TIE, nmos_right + RING_GAP) + RING
    edges = {"left": -TIE_IMPLANT, "right": outer_right + TIE_IMPLANT}

    # tracks, with Metal4 spines for nets that both channels need
    spans = [{}, {}]
    for row in rows:
        for unit in row.units:
            for terminal, x in unit.columns.items():
                net, x = unit.nets[terminal], unit.x + x
                left, right = spans[row.channel].get(net, (x, x))
                spans[row.channel][net] = (min(left, x), max(right, x))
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
    for net, side in PORT_SIDES.items():
        channel = 0 if net in spans[0] else 1
        left, right = spans[channel][net]
        spans[channel][net] = (edges["left"], right) if side == "left" else (left, edges["right"])
    tracks = [assign_tracks(spans[channel]) for channel in (0, 1)]

    # vertical plan
    track_y = [{}, {}]
    rows[0].base = RING + RING_GAP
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

    # one oxide and implant box per row, to close the gaps between units
    for row in rows:
        right = row.units[-1].x + row.units[-1].active_width
        outward = OXIDE_OUTWARD[row.kind]
        oxide = pya.Box(row.left - outward, -outward, right + outward, row.height + ROW_COVER)
        top.shapes(layout.layer(*THICKGATEOX)).insert(row.frame() * oxide)
        if row.kind == "pmos":
            top.shapes(layout.layer(*PSD)).insert(row.frame() * pya.Box(row.left - 180, -400, right + 180, row.height + ROW_COVER))

    # columns, tracks and spines
    for row in rows:
        for unit in row.units:
            where = row.placement(unit)
            for terminal, x in unit.columns.items():
                foot = where * pya.Point(x, unit.foot(terminal))
                target = track_y[row.channel][unit.nets[terminal]]
                low, high = sorted((foot.y, target))
                top.shapes(layout.layer(*METAL3)).insert(pya.Box(foot.x - PAD // 2, low - PAD // 2, foot.x + PAD // 2, high + PAD // 2))
                top.shapes(layout.layer(*VIA2)).insert(square(foot.x, target, VIA))
    for channel in (0, 1):
        for net, (left, right) in spans[channel].items():
            y = track_y[channel][net]
            top.shapes(layout.layer(*METAL2)).insert(pya.Box(left, y - PAD // 2, right, y + PAD // 2))
    for net, x in spines.items():
        low, high = track_y[0][net], track_y[1][net]
        for y in (low, high):
            top.shapes(layout.layer(*VIA2)).insert(square(x, y, VIA))
            top.shapes(layout.layer(*VIA3)).insert(square(x, y, VIA))
            top.shapes(layout.layer(*METAL3)).insert(pya.Box(x - PAD // 2, y - PAD_LONG // 2, x + PAD // 2, y + PAD_LONG // 2))
        top.shapes(layout.layer(*METAL4)).insert(pya.Box(x - PAD // 2, low - PAD // 2, x + PAD // 2, high + PAD // 2))
    for net, side in PORT_SIDES.items():
        channel = 0 if net in track_y[0] else 1
        x = edges[side] + (400 if side == "left" else -400)
        top.shapes(layout.layer(*METAL2_LABEL)).insert(pya.Text(net, pya.Trans(x, track_y[channel][net])))

    # well and ties, with one more substrate bar between the NMOS rows and the well
    top.shapes(layout.layer(*NWELL)).insert(well)
    tie(top, layout, ring_band(well_ring), [ACTIV], "VDD", (well_ring.left + RING + 1500, well_ring.top - RING // 2))
    tie(top, layout, ring_band(substrate_ring, [middle_tie]), [ACTIV, PSD], "VSS", (RING + 1500, RING // 2))

    bounds = top.bbox()
    top.transform(pya.Trans(-bounds.left, -bounds.bottom))
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out, options)
    size = top.dbbox()
    print(f"{CELL}: {len(units)} PCell instances, tracks {tracks[0][1]} + {tracks[1][1]}, "
          f"{size.width():.3f} x {size.height():.3f} um, written to {out}")


generate(globals().get("out", f"build/gds/{CELL}.gds"))

"""Phase-end settling of every OTA position with the whole cascade at transistor level.

The hold and the four sections run together with their position OTAs and MOS switches, driven by a held
full-level sine, so that the hold, the second integrators and section 4 settle as one chain in phase 1. We
start from the periodic steady state of the same network with VCVS amplifiers and ideal switches, and
measure each position's error at the end of phase 1 against a run in which that one phase 1 lasts ten
times longer. This is a study bench: its capacitors, its input hold and its warm-up are ideal elements.
"""
import concurrent.futures
import dataclasses
import math
import pathlib
import resource
import sys

import numpy

from hoybq import cli, design, netlist
from hoybq.flow import allocate, chain_model, noise
from hoybq.simulation import measure as measurements, ota_bench, spice
from hoybq.flow.chain_model import node_of, position_names
from hoybq.flow.fleischer_laker import BRANCHES, NAMES

PERIOD = chain_model.PERIOD
CLOCK_HZ = 1 / PERIOD
EDGE = chain_model.TIMING.edge
BEFORE = 10e-9
DUTY = chain_model.DUTY
DUTIES = (0.4, 0.6)
GAP = chain_model.GAP
STRETCH = 10
STEADY_PERIODS = 300
WARM_PERIODS = 3
VCVS_GAIN = 1e5
SWINGING = ("in", "v1", "out")
WORKERS = 2

# hv NMOS at VCM, ss, 0 C and 3.0 V: about 4.5 kohm for 1 um at the least length. At 0.1 um a pF the
# switch's R C stays near 50 ns, under 0.5 % of phase 1, and a 1 um floor keeps small switches drawable.
WIDTH_PER_PF = 0.1e-6
WIDTH_FLOOR = 1e-6
NMOS_LENGTH = 0.45e-6
PMOS_LENGTH = 0.4e-6
PMOS_RATIO = 2

# The bottom plate (Metal5) of a MIM capacitor over substrate, as a share of the capacitor: the kit's
# extraction rule for Metal5 (defaultareacap 7.136 aF/um2 in its Magic extraction file) over the cap_cmim
# density (cap_carea, 1.5 fF/um2). Fringe and wiring add to it in the layout. Without it a plate that floats in
# the gaps holds only its switches' few fF, and the clock edges move it by 0.2 V a volt.
BOTTOM_PLATE = 7.136e-18 / 1.5e-15
GROUNDS = ("vg1", "vg2")

# Gear steps damp the settling tail once they grow to a good part of the OTAs' time constant: at maxstep
# 750 ns the phase-end error comes out at half its value. At 50 ns it lies within 0.1 uV of the tight setting.
ACCURATE = {"reltol": 1e-5, "maxstep": 50e-9}
TIGHT = {"reltol": 1e-6, "maxstep": 20e-9}
IDEAL = {"reltol": 1e-6, "maxstep": 500e-9}

# Every switch device carries the drain and source that its PCell draws (ad, pd for the NMOS, adp, pdp for the
# PMOS), so the decks match what extraction will give. The kit's model cards fill in the same figures for a
# one-finger device given none, so these lines do not change the decks' junctions.
SWITCH_CELLS = """* switches
.subckt chain_nswitch a b on w=1u ad=0 pd=0
Xn a on b 0 sg13_hv_nmos w={{w}} l={nmos_length} ng=1 ad={{ad}} as={{ad}} pd={{pd}} ps={{pd}}
.ends chain_nswitch
.subckt chain_tgate a b on off vdd w=1u ad=0 pd=0 adp=0 pdp=0
Xn a on b 0 sg13_hv_nmos w={{w}} l={nmos_length} ng=1 ad={{ad}} as={{ad}} pd={{pd}} ps={{pd}}
Xp a off b vdd sg13_hv_pmos w={{{ratio}*w}} l={pmos_length} ng=1 ad={{adp}} as={{adp}} pd={{pdp}} ps={{pdp}}
.ends chain_tgate
"""


class ChainError(Exception):
    pass


# timing
@dataclasses.dataclass(frozen=True)
class Clock:
    """Two non-overlapping phases from a CLK of this duty. Widths are taken between half-swing points."""
    duty: float = DUTY
    gap: float = GAP
    period: float = PERIOD
    edge: float = EDGE

    def __post_init__(self):
        if not DUTIES[0] <= self.duty <= DUTIES[1]:
            raise ChainError(f"duty must lie in {DUTIES[0]:g} to {DUTIES[1]:g}, not {self.duty:g}")
        if not self.gap >= self.edge:
            raise ChainError(f"a gap of {self.gap * 1e6:g} us is shorter than the {self.edge * 1e9:g} ns edges, "
                             f"so the phases would overlap")
        for name, width in (("phase 1", self.first), ("phase 2", self.second)):
            if width <= self.edge:
                raise ChainError(f"a gap of {self.gap * 1e6:g} us leaves no {name} at duty {self.duty:g}")

    @property
    def first(self):
        return self.duty * self.period - 2 * self.gap

    @property
    def second(self):
        return (1 - self.duty) * self.period - 2 * self.gap


@dataclasses.dataclass(frozen=True)
class Schedule:
    """Start and phase widths of every period of a deck; one phase of one period may be stretched."""
    clock: Clock
    starts: tuple
    widths: tuple
    seconds: tuple

    def pulses(self, phase):
        """(rise, fall) half-swing instants of a phase in each period."""
        gap = self.clock.gap
        found = []
        for start, width, second in zip(self.starts, self.widths, self.seconds):
            if phase == 1:
                found.append((start + gap, start + gap + width))
            elif phase == 2:
                found.append((start + width + 3 * gap, start + width + 3 * gap + second))
            else:
                raise ChainError(f"no phase {phase!r}; a period has phases 1 and 2")
        return found

    def end(self, index):
        clock = self.clock
        return self.starts[index] + clock.period + (self.widths[index] - clock.first) + \
            (self.seconds[index] - clock.second)

    def phase_ends(self, phase=1):
        """Instants just before the phase of each period starts to fall."""
        return [fall - self.clock.edge / 2 - BEFORE for _, fall in self.pulses(phase)]

    def windows(self, phase):
        """(from, to) of a phase in each period, from the CLK edge that opens the gap before it to the edge
        that closes the gap after it, so the two windows tile the period."""
        middle = [start + width + 2 * self.clock.gap for start, width in zip(self.starts, self.widths)]
        if phase == 1:
            return list(zip(self.starts, middle))
        if phase == 2:
            return [(here, self.end(index)) for index, here in enumerate(middle)]
        raise ChainError(f"no phase {phase!r}; a period has phases 1 and 2")


def schedule(clock, periods, stretched=None, factor=STRETCH, phase=1):
    if periods < 1:
        raise ChainError(f"a deck needs at least one period, not {periods}")
    if stretched is not None and not 0 <= stretched < periods:
        raise ChainError(f"period {stretched} to stretch lies outside the {periods} periods of the deck")
    if phase not in (1, 2):
        raise ChainError(f"no phase {phase!r} to stretch; a period has phases 1 and 2")
    starts, widths, seconds, time = [], [], [], 0.0
    for index in range(periods):
        longer = factor if index == stretched else 1
        width = clock.first * (longer if phase == 1 else 1)
        second = clock.second * (longer if phase == 2 else 1)
        starts.append(time)
        widths.append(width)
        seconds.append(second)
        time += clock.period + (width - clock.first) + (second - clock.second)
    return Schedule(clock, tuple(starts), tuple(widths), tuple(seconds))


def pwl(points):
    pairs = [f"{time:.12g} {value:.9g}" for time, value in points]
    lines = []
    for index in range(0, len(pairs), 6):
        lines.append(("pwl(" if index == 0 else "+ ") + " ".join(pairs[index:index + 6]))
    lines[-1] += ")"
    return lines


def clock_lines(timing, vdd):
    """Phase 1 and 2 with their complements (p1, p1b, p2, p2b), every edge a PWL corner."""
    half = timing.clock.edge / 2
    lines = []
    for phase in (1, 2):
        for name, low, high in ((f"p{phase}", 0.0, vdd), (f"p{phase}b", vdd, 0.0)):
            points = [(0.0, low)]
            for rise, fall in timing.pulses(phase):
                points += [(rise - half, low), (rise + half, high), (fall - half, high), (fall + half, low)]
            text = pwl(points)
            lines += [f"V{name} {name} 0 {text[0]}", *text[1:]]
    return lines


# input
def samples(frequency, first, count, vcm):
    """The held input of periods first - 1 to first + count - 1, full level around VCM."""
    index = numpy.arange(first - 1, first + count)
    return vcm + allocate.INPUT_PEAK * numpy.sin(2 * numpy.pi * frequency * index * PERIOD)


def staircase_lines(timing, values):
    """The hold's input: it moves at each CLK rise, in the gap before phase 1, and holds a whole period."""
    points = []
    for start, before, value in zip(timing.starts, values, values[1:]):
        points += [(start, before), (start + timing.clock.edge, value)]
    text = pwl(points)
    return [f"Vstair stair 0 {text[0]}", *text[1:]]


def checked_frequency(frequency):
    if not 0 < frequency < CLOCK_HZ / 2:
        raise ChainError(f"frequency must lie between 0 and {CLOCK_HZ / 2:g} Hz, not {frequency:g}")
    return frequency


def bias_current(scale, unit):
    """Current into every IBIAS: the unit current times scale (1 nominal, 0.817 the bias tree's least)."""
    if not scale > 0:
        raise ChainError(f"bias must be positive, not {scale:g}")
    return scale * unit


def loudest(sections):
    """(frequency, position) of the largest step of any position in the band for the full-level input."""
    caps_list = [{name: caps.get(name, 0.0) for name in NAMES} for _, caps in sections]
    frequency, row = allocate.loudest(caps_list, CLOCK_HZ)
    return frequency, position_names(len(sections))[row]


# conditions of the study benches
def add_condition_arguments(parser):
    parser.add_argument("--corner", help="a corner of the limits file (tt, slow_cold, fast_hot)")
    parser.add_argument("--process", help="run at these conditions instead, with --temp and --vdd")
    parser.add_argument("--res", help="with --process, the resistor and capacitor corner (typ, wcs, bcs)")
    parser.add_argument("--temp", type=cli.finite, help="C, with --process")
    parser.add_argument("--vdd", type=cli.finite, help="V, with --process")
    parser.add_argument("--bias", type=cli.finite, default=1.0, help="unit current scale, 0.817 the bias tree's least")
    parser.add_argument("--duty", type=cli.finite, default=DUTY, help="CLK duty, phase 1 is the short phase")


def condition(args, prog):
    """The corner dict from --corner, or from --process with --res, --temp and --vdd."""
    if args.corner and args.process:
        raise cli.UsageError(f"{prog}: give --corner or --process, not both")
    if args.process:
        if args.temp is None or args.vdd is None:
            raise cli.UsageError(f"{prog}: --process needs --temp and --vdd")
        res = args.res or "typ"
        return {"name": f"{args.process}_{res}_{args.temp}C_{args.vdd}V", "process": args.process, "res": res,
                "cap": res, "temp": args.temp, "vdd": args.vdd, "limits": "command line"}
    if args.res or args.temp is not None or args.vdd is not None:
        raise cli.UsageError(f"{prog}: --res, --temp and --vdd go with --process; a corner names its own")
    return spice.corner(args.corner or "tt")


# capacitors file
def load(path):
    """Sections [(name, {capacitor: F})] in cascade order and the core count of every position."""
    table = allocate.read(path)
    where = design.shown(path)
    sections = []
    for index, entry in enumerate(table["section"], 1):
        here = f"{where} [[section]] {index}"
        if entry["position"] != index:
            raise ChainError(f"{here}: position is {entry['position']}, but the sections must come in cascade order")
        if "H" in entry:
            raise ChainError(f"{here}: capacitor H has no branches in the Fleischer-Laker table")
        caps = {name: float(entry[name]["ff"]) * noise.FEMTO for name in BRANCHES if name in entry}
        sections.append((entry["name"], caps))

    units = {}
    for index, entry in enumerate(table.get("ota", []), 1):
        name = entry.get("position")
        count = entry.get("units")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ChainError(f"{where} [[ota]] {index} ({name}): units must be a whole number of at least 1, "
                             f"not {count!r}")
        netlist.position_cell(count)
        units[name] = count
    if missing := [name for name in position_names(len(sections)) if name not in units]:
        raise ChainError(f"{where}: no [[ota]] entry for position {missing[0]}")
    return sections, units


# network
def switch_width(capacitance):
    """NMOS width of a switch that drives this capacitor."""
    width = max(WIDTH_FLOOR, capacitance / 1e-12 * WIDTH_PER_PF)
    return round(width / 1e-8) * 1e-8


def network(sections, switch):
    """Capacitors and switches of every section. switch(name, plate, target, terminal, phase, farads) gives
    the line of one switch, terminal being the branch table's name of the target."""
    lines = []
    for index, (section, caps) in enumerate(sections, 1):
        lines.append(f"* section {index}, {section}")
        for capacitor, plates in BRANCHES.items():
            if capacitor not in caps:
                continue
            ends = []
            for side in (0, 1):
                terminals = [plates[phase][side] for phase in (0, 1)]
                if terminals[0] == terminals[1]:
                    ends.append(node_of(index, terminals[0]))
                    continue
                plate = f"s{index}_{capacitor.lower()}{'lr'[side]}"
                for phase, terminal in enumerate(terminals, 1):
                    name = f"s{index}_{capacitor}{'lr'[side]}{phase}"
                    lines.append(switch(name, plate, node_of(index, terminal), terminal, phase, caps[capacitor]))
                ends.append(plate)
            lines.append(f"Cs{index}_{capacitor} {ends[0]} {ends[1]} {caps[capacitor]:.6g}")
            driven = bottom_plate(capacitor)
            lines.append(f"Cb{index}_{capacitor} {ends[driven]} 0 {BOTTOM_PLATE * caps[capacitor]:.6g}")
    return lines


def bottom_plate(capacitor):
    """The side (0 left, 1 right) of the branch table that never meets a virtual ground, where the bottom plate
    goes."""
    plates = BRANCHES[capacitor]
    sides = [side for side in (0, 1) if not any(plates[phase][side] in GROUNDS for phase in (0, 1))]
    if len(sides) != 1:
        raise ChainError(f"capacitor {capacitor} meets a virtual ground on {2 - len(sides)} sides, not one")
    return sides[0]


def mos_switch(name, plate, target, terminal, phase, farads):
    """A transmission gate where the target swings with the signal, an NMOS alone where it sits at VCM."""
    width = switch_width(farads)
    area, perimeter = netlist.diffusion("nmos", width)
    sizes = f"w={width:.4g} ad={area:.4g} pd={perimeter:.4g}"
    if terminal in SWINGING:
        area, perimeter = netlist.diffusion("pmos", PMOS_RATIO * width)
        return f"Xsw_{name} {plate} {target} p{phase} p{phase}b vdd chain_tgate {sizes} adp={area:.4g} pdp={perimeter:.4g}"
    return f"Xsw_{name} {plate} {target} p{phase} chain_nswitch {sizes}"


def ideal_switch(name, plate, target, terminal, phase, farads):
    return f"Ssw_{name} {plate} {target} p{phase} 0 ideal"


def outputs(count):
    """(position, output node, virtual ground) of every OTA."""
    found = [("hold", "hold", "hold")]
    for index in range(1, count + 1):
        found += [(f"s{index}.1", f"s{index}_v1", f"s{index}_vg1"), (f"s{index}.2", f"s{index}_out", f"s{index}_vg2")]
    return found


def label(position):
    return position.replace(".", "_")


def network_nodes(lines):
    """Every node of the capacitors and switches, VCM and ground left out."""
    found = []
    for line in lines:
        if line[:1] in "CSX":
            for node in line.split()[1:3]:
                if node not in ("cm", "0") and node not in found:
                    found.append(node)
    return found


# decks
@dataclasses.dataclass(frozen=True)
class Chain:
    sections: list
    units: dict
    clock: Clock
    frequency: float
    vdd: float
    current: float

    @property
    def vcm(self):
        return self.vdd / 2

    def sources(self, timing, first):
        values = samples(self.frequency, first, len(timing.starts), self.vcm)
        return ["* supply and clock phases", f"Vdd vdd 0 {self.vdd:g}", f"Vcm cm 0 {self.vcm:g}",
                *clock_lines(timing, self.vdd), "", "* held input", *staircase_lines(timing, values)]

    def load_lines(self):
        last = len(self.sections)
        return ["* pin load", f"Cpin s{last}_out cm {allocate.PIN_LOAD:g}"]

    def ideal_deck(self, periods, keep_from):
        """The same network with VCVS amplifiers and ideal switches, from rest, every node written from the
        start of period keep_from on."""
        timing = schedule(self.clock, periods)
        lines = network(self.sections, ideal_switch)
        nodes = network_nodes(lines)
        amplifiers = [f"Ehold hold cm stair hold {VCVS_GAIN:g}"]
        amplifiers += [f"E{label(position)} {out} cm cm {ground} {VCVS_GAIN:g}"
                       for position, out, ground in outputs(len(self.sections))[1:]]
        deck = [f"* hoybq chain with VCVS amplifiers and ideal switches, {self.frequency:g} Hz, {periods} periods",
                "", *self.sources(timing, 0), "", *lines, "", "* amplifiers", *amplifiers, "",
                *self.load_lines(), "",
                "* start from rest",
                *[".ic " + " ".join(f"v({node})={self.vcm:g}" for node in nodes[index:index + 6])
                  for index in range(0, len(nodes), 6)], "",
                "* control",
                f".model ideal sw vt={self.vdd / 2:g} vh=0.1 ron=100 roff=1e12",
                f".options reltol={IDEAL['reltol']:g} method=gear",
                ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
                f"tran 20n {timing.end(periods - 1):.12g} {timing.starts[keep_from]:.12g} {IDEAL['maxstep']:g}",
                "wrdata steady.txt " + " ".join(f"v({node})" for node in nodes),
                ".endc", ".end"]
        return "\n".join(deck) + "\n", nodes, timing

    def deck(self, header, otas, start, first, periods, stretched=None, setting=ACCURATE, phase=1):
        """The transistor deck of `periods` periods from the state `start` ({node: V}), its first period
        holding input sample `first`. The run stops at the end of the given phase of its last period. With
        stretched, that phase of that period lasts STRETCH times longer and the run stops at its end."""
        timing = schedule(self.clock, periods, stretched, STRETCH, phase)
        lines = network(self.sections, mos_switch)
        if missing := [node for node in network_nodes(lines) if node not in start]:
            raise ChainError(f"the steady state holds no voltage for node {missing[0]}")
        amplifiers, bias = [], []
        for position, out, ground in outputs(len(self.sections)):
            name = label(position)
            cell = netlist.position_cell(self.units[position])
            inputs = ("stair", "hold") if position == "hold" else ("cm", ground)
            amplifiers.append(f"X{name} {inputs[0]} {inputs[1]} {out} ib_{name} vdd 0 {cell}")
            bias.append(f"I{name} vdd ib_{name} {self.current:.6g}")
        if stretched is None:
            title, stop = "", timing.pulses(phase)[-1][1] + self.clock.edge
        else:
            title, stop = f", phase {phase} of period {stretched} stretched {STRETCH} times", \
                timing.pulses(phase)[stretched][1] + self.clock.edge
        ic = [f"v({node})={start[node]:.9g}" for node in network_nodes(lines)]
        deck = [f"* hoybq chain at transistor level, {self.frequency:g} Hz{title}", header.rstrip("\n"), "",
                *otas, switch_cells(),
                *self.sources(timing, first), "", *lines, "", "* position OTAs", *amplifiers, "",
                "* unit currents", *bias, "", *self.load_lines(), "",
                "* steady state of the VCVS network, around which the OTAs find their own operating point",
                *[".ic " + " ".join(ic[index:index + 6]) for index in range(0, len(ic), 6)], "",
                "* control",
                "* Gear integration, because the plates of a capacitor switched on both sides float in the gaps,",
                "* held only by their junctions and bottom plate, and trapezoidal steps there ended in a timestep",
                "* too small at slow_cold.",
                f".options reltol={setting['reltol']:g} method=gear",
                ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
                f"tran 50n {stop:.12g} 0 {setting['maxstep']:g}",
                "wrdata chain.txt " + " ".join(f"v({out})" for _, out, _ in outputs(len(self.sections))),
                ".endc", ".end"]
        return "\n".join(deck) + "\n", timing


def switch_cells():
    return SWITCH_CELLS.format(nmos_length=f"{NMOS_LENGTH * 1e6:g}u", pmos_length=f"{PMOS_LENGTH * 1e6:g}u",
                               ratio=PMOS_RATIO)


def cells(units, sizing=design.SIZING):
    """Every position OTA netlist, each cell once."""
    found = {}
    for count in sorted(set(units.values())):
        cell = netlist.position_cell(count)
        found[cell] = netlist.render(cell, sizing)
    return list(found.values())


# waveforms
def read(path, columns):
    """Time and `columns` voltages of a wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ChainError(f"{path}: ngspice wrote no data")
    rows = path.read_text().splitlines()
    if len(rows) < 3 or len(rows[0].split()) != columns + 1:
        raise ChainError(f"{path}: no header of {columns + 1} names and data")
    data = []
    for number, row in enumerate(rows[1:], 2):
        try:
            values = [float(field) for field in row.split()]
        except ValueError:
            values = []
        if len(values) != columns + 1 or not all(math.isfinite(value) for value in values):
            raise ChainError(f"{path}:{number}: unparsed line {row.strip()!r}")
        data.append(values)
    data = numpy.array(data)
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise ChainError(f"{path}: time goes back")
    return data


def sample(data, instants):
    """Every column at each instant, linear between the simulator's points."""
    instants = numpy.asarray(instants, dtype=float)
    time = data[:, 0]
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ChainError(f"instants {instants.min():.9g} to {instants.max():.9g} s lie outside the run "
                         f"({time[0]:.9g} to {time[-1]:.9g} s)")
    return numpy.array([numpy.interp(instants, time, data[:, column]) for column in range(1, data.shape[1])]).T


def time_points(time, timing, after=0.0):
    """Time points of the simulator a whole period, and those within the clock's edges (each of the four phase
    edges, its half-swing instant plus and minus half the edge, and `after` seconds past its end), averaged over
    every whole period of the run."""
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not numpy.all(numpy.isfinite(time)):
        raise ChainError(f"a run of {time.size} time points cannot be counted")
    if numpy.any(numpy.diff(time) < 0):
        raise ChainError("time goes back")
    if not 0 <= after < timing.clock.first:
        raise ChainError(f"a window of {after * 1e6:g} us past each edge must lie from 0 to the "
                         f"{timing.clock.first * 1e6:g} us of phase 1")
    half = timing.clock.edge / 2
    edges = [first + second for first, second in zip(timing.pulses(1), timing.pulses(2))]
    whole, at_edges = [], []
    for index, start in enumerate(timing.starts):
        end = timing.end(index)
        if start < time[0] or end > time[-1]:
            continue
        inside = (time >= start) & (time < end)
        near = numpy.zeros(len(time), dtype=bool)
        for instant in edges[index]:
            near |= (time >= instant - half) & (time <= instant + half + after)
        whole.append(int(inside.sum()))
        at_edges.append(int((inside & near).sum()))
    if not whole:
        raise ChainError(f"the run from {time[0]:.9g} to {time[-1]:.9g} s holds no whole period")
    return float(numpy.mean(whole)), float(numpy.mean(at_edges))


# measurement
def settling_errors(normal, settled, periods, names):
    """Per position: the largest phase-end error over the measured periods and the largest step.

    normal holds the phase-1 ends of the normal run (one row a period, one column a position) and settled,
    for each measured period m, the outputs at the end of its stretched phase 1. The error of period m is
    normal[m] - settled[m] and its step settled[m] - normal[m - 1].
    """
    normal = numpy.asarray(normal, dtype=float)
    steps = {}
    for column, name in enumerate(names):
        moves = []
        for period, values in zip(periods, settled):
            if period < 1:
                raise ChainError(f"period {period} has no period before it for its step")
            moves.append(values[column] - normal[period - 1, column])
        steps[name] = float(numpy.max(numpy.abs(moves)))
        if steps[name] == 0:
            raise ChainError(f"position {name} never steps in periods {periods[0]} to {periods[-1]}")
    return phase_errors(normal, settled, periods, names, steps)


def phase_errors(normal, settled, periods, names, steps):
    """Per position: the largest phase-end error over the measured periods, its period, and the error in %
    of the position's step (steps, V by name).

    normal holds the phase ends of the normal run (one row a period, one column a position) and settled,
    for each measured period m, the outputs at the end of the same phase stretched. The error of period m
    is normal[m] - settled[m]. Phase 2 takes the step of phase 1, because the outputs only hold in phase 2.
    """
    normal = numpy.asarray(normal, dtype=float)
    settled = numpy.asarray(settled, dtype=float)
    if len(settled) != len(periods):
        raise ChainError(f"{len(settled)} stretched runs for {len(periods)} measured periods")
    if periods[-1] >= len(normal):
        raise ChainError(f"period {periods[-1]} lies past the {len(normal)} phase ends of the normal run")
    found = {}
    for column, name in enumerate(names):
        step = steps.get(name)
        if step is None or not step > 0:
            raise ChainError(f"position {name} has no positive step, but {step!r}")
        errors = numpy.array([normal[period, column] - values[column] for period, values in zip(periods, settled)])
        worst = int(numpy.argmax(numpy.abs(errors)))
        found[name] = {"error": float(errors[worst]), "period": periods[worst], "step": float(step),
                       "percent": 100 * abs(float(errors[worst])) / step}
    return found


def extremes(data, timing, periods):
    """{phase: (lows, highs)}, the lowest and highest value of every column of a run over the measured
    periods, each phase with the gaps on both sides of it (Schedule.windows)."""
    time = data[:, 0]
    found = {}
    for phase in (1, 2):
        windows, falls = timing.windows(phase), timing.pulses(phase)
        rows = numpy.zeros(len(time), dtype=bool)
        for period in periods:
            if not 0 <= period < len(windows):
                raise ChainError(f"period {period} lies outside the {len(windows)} periods of the run")
            if time[-1] < falls[period][1]:
                raise ChainError(f"the run ends at {time[-1]:.9g} s, before phase {phase} of period {period} "
                                 f"ends at {falls[period][1]:.9g} s")
            inside = (time >= windows[period][0]) & (time < windows[period][1])
            if not numpy.any(inside):
                raise ChainError(f"the run holds no point in phase {phase} of period {period}")
            rows |= inside
        found[phase] = (data[rows, 1:].min(axis=0), data[rows, 1:].max(axis=0))
    return found


def reached_at(data, timing, periods, phase, column, side):
    """(period, seconds from the rise of the phase) at which one column of a run reaches its lowest ("low")
    or highest ("high") value over the phase's windows of the measured periods; the gap before the rise
    gives a negative time."""
    if side not in ("low", "high"):
        raise ChainError(f"no side {side!r}; an extreme is low or high")
    if not 0 <= column < data.shape[1] - 1:
        raise ChainError(f"the run has no column {column}")
    time = data[:, 0]
    windows, pulses = timing.windows(phase), timing.pulses(phase)
    best = None
    for period in periods:
        if not 0 <= period < len(windows):
            raise ChainError(f"period {period} lies outside the {len(windows)} periods of the run")
        inside = numpy.nonzero((time >= windows[period][0]) & (time < windows[period][1]))[0]
        if not len(inside):
            raise ChainError(f"the run holds no point in phase {phase} of period {period}")
        values = data[inside, column + 1]
        row = inside[numpy.argmin(values) if side == "low" else numpy.argmax(values)]
        value = data[row, column + 1]
        if best is None or (value < best[0] if side == "low" else value > best[0]):
            best = (value, period, float(time[row] - pulses[period][0]))
    if best is None:
        raise ChainError("no measured period to search")
    return best[1], best[2]


def excursions(found, names, low, high):
    """Every position and phase whose output leaves the OTA's swing (low, high), in the order of the
    positions, as (position, phase, "low" or "high", the extreme voltage, the swing's edge)."""
    if not low < high:
        raise ChainError(f"a swing from {low:.4g} to {high:.4g} V is empty")
    past = []
    for column, name in enumerate(names):
        for phase in sorted(found):
            lows, highs = found[phase]
            if lows[column] < low:
                past.append((name, phase, "low", float(lows[column]), low))
            if highs[column] > high:
                past.append((name, phase, "high", float(highs[column]), high))
    return past


def settle_time(time, voltage, start, settled, band):
    """Time from start until voltage last lies more than band away from its settled value."""
    time, voltage = numpy.asarray(time, dtype=float), numpy.asarray(voltage, dtype=float)
    if not band > 0:
        raise ChainError(f"a settling band must be positive, not {band:g}")
    inside = time >= start
    if not numpy.any(inside):
        raise ChainError(f"the waveform ends at {time[-1]:.9g} s, before its phase starts at {start:.9g} s")
    time, voltage = time[inside], voltage[inside]
    outside = numpy.nonzero(numpy.abs(voltage - settled) > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise ChainError(f"the waveform is still {abs(voltage[-1] - settled):.3g} V away at its end, "
                         f"outside the band of {band:.3g} V")
    # the crossing into the band, linear between the simulator's points
    before, after = abs(voltage[last] - settled), abs(voltage[last + 1] - settled)
    fraction = (before - band) / (before - after) if before != after else 0.0
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def departure(ends, ideal, steps):
    """Per column, the largest difference (in % of the step) between the phase ends of the transistor deck and
    those of the VCVS network that gave its start. It bounds the start-up leftover from above, because it
    also holds the steady difference that the OTAs and the MOS switches make."""
    ends, ideal = numpy.asarray(ends, dtype=float), numpy.asarray(ideal, dtype=float)
    if ends.shape != ideal.shape:
        raise ChainError(f"{ends.shape[0]} phase ends against {ideal.shape[0]} of the VCVS network")
    return 100 * numpy.abs(ends - ideal).max(axis=0) / numpy.asarray(steps, dtype=float)


# runs
def timed_run(text, folder, name, reuse=False):
    """ngspice's output and its CPU seconds; run in a worker process of its own, so that the children's
    usage is this run's alone. With reuse, the output of the earlier run of this deck and no CPU seconds."""
    if reuse:
        return spice.earlier_run(text, folder, name), None
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = spice.run(text, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return output, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def steady_state(chain, folder, periods=STEADY_PERIODS, extra=0, reuse=False):
    """Node voltages at the start of period `periods` of the VCVS network, the outputs' phase ends of the
    `extra` periods that follow, and the run's CPU seconds."""
    text, nodes, timing = chain.ideal_deck(periods + extra + 1, periods - 1)
    _, cpu = timed_run(text, folder, "steady", reuse)
    data = read(pathlib.Path(folder) / "steady.txt", len(nodes))
    state = dict(zip(nodes, sample(data, [timing.starts[periods]])[0]))
    columns = [nodes.index(out) for _, out, _ in outputs(len(chain.sections))]
    ends = sample(data, timing.phase_ends()[periods:periods + extra])[:, columns] if extra else None
    return state, ends, cpu


@dataclasses.dataclass
class Runs:
    """The normal run (its data and timing), and per phase the phase ends of the normal run, the settled
    outputs of each measured period, each stretched phase as (rise instant, its rows of the run), and the
    CPU seconds of every run by its name."""
    data: numpy.ndarray
    timing: Schedule
    ends: dict
    settled: dict
    phases: dict
    cpu: dict


def measure(chain, header, otas, start, first, measured, folder, setting=ACCURATE, workers=WORKERS, reuse=False):
    """The normal run through phase 2 of the last measured period, and a run for each measured period and
    phase with that phase stretched, at most `workers` at once. With reuse, the runs made earlier in folder
    from the same decks are read instead, and no CPU seconds are given."""
    folder = pathlib.Path(folder)
    count = len(outputs(len(chain.sections)))
    periods = measured[-1] + 1
    jobs = {"normal": chain.deck(header, otas, start, first, periods, setting=setting, phase=2)}
    for phase in (1, 2):
        for period in measured:
            jobs[f"stretch{phase}_{period}"] = chain.deck(header, otas, start, first, period + 1, period, setting,
                                                          phase)
    if reuse:
        for name, (text, _) in jobs.items():
            timed_run(text, folder / name, "chain", reuse)
        cpu = {}
    else:
        with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
            futures = {name: pool.submit(timed_run, text, folder / name, "chain")
                       for name, (text, _) in jobs.items()}
            try:
                cpu = {name: future.result()[1] for name, future in futures.items()}
            except Exception:
                pool.shutdown(cancel_futures=True)
                raise

    timing = jobs["normal"][1]
    data = read(folder / "normal" / "chain.txt", count)
    runs = Runs(data, timing, {}, {}, {}, cpu)
    for phase in (1, 2):
        runs.ends[phase] = sample(data, timing.phase_ends(phase))
        settled, phases = [], []
        for period in measured:
            stretched = jobs[f"stretch{phase}_{period}"][1]
            rows = read(folder / f"stretch{phase}_{period}" / "chain.txt", count)
            end = stretched.phase_ends(phase)[period]
            settled.append(sample(rows, [end])[0])
            rise = stretched.pulses(phase)[period][0]
            phases.append((rise, rows[(rows[:, 0] >= rise - 1e-6) & (rows[:, 0] <= end)]))
        runs.settled[phase], runs.phases[phase] = numpy.array(settled), phases
    return runs


def swing(header, vdd, current, folder, sizing=design.SIZING, reuse=False):
    """(low, high) edges of the output range over which the unit OTA keeps 60 dB of open-loop gain at this
    corner and unit current, by the ota bench's sweep. Every position OTA has the unit's swing."""
    text = ota_bench.swing_deck(header, netlist.render(ota_bench.CELL, sizing), vdd, sizing, current=current)
    output = spice.earlier_run(text, folder, "swing") if reuse else spice.run(text, folder, "swing")
    levels, gains = ota_bench.parse_swing(output)
    return measurements.swing(levels, gains, vdd / 2, ota_bench.SWING_FLOOR_DB)


def settle_times(phases, settled, steps, tolerance):
    """Per position, the longest time over the stretched phases to settle within tolerance times its step."""
    steps = numpy.asarray(steps, dtype=float)
    longest = numpy.zeros(len(steps))
    for (rise, data), values in zip(phases, settled):
        for column in range(len(steps)):
            time = settle_time(data[:, 0], data[:, column + 1], rise, values[column], tolerance * steps[column])
            longest[column] = max(longest[column], time)
    return longest


if __name__ == "__main__":
    sys.exit(cli.library("hoybq.simulation.chain"))

"""Phase-1 settling of the cascade from a behavioural model: the allocation's capacitors, tanh-limited OTAs.

Every capacitor keeps its charge from one phase to the next, so a switched capacitor takes its whole output
voltage against its reset level and the positions settle together as the branch table couples them. Each OTA
is a transconductance that saturates at its tail current, with its own capacitance on both of its nodes.
"""
import dataclasses
import math
import sys

import numpy

from hoybq import cli, clock
from hoybq.flow.fleischer_laker import BRANCHES

TIMING = clock.load()
PERIOD = TIMING.period
GAP = TIMING.gap
DUTY = TIMING.duty_least
BAND = 1e-3
STEP_RATE = 0.5  # RK4 steps per fastest time constant of the linearised network
LEAST_STEPS = 200
# The allocation's own runs take at most 684 steps a segment. A gm or a capacitance off by a factor of
# ten or more would take thousands and run for hours, so such a run is stopped instead.
MOST_STEPS = 5000


class ModelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Own:
    """The position cells' own capacitance a core: on the output by the cell's core count (F a core), and on
    the inverting input one figure for every cell.

    A count without a cell of its own takes the figure of the next larger cell, and a count above the
    largest cell the line through the two largest, because the figure a core rises with the count."""
    output: dict
    input: float

    def __post_init__(self):
        if not self.output:
            raise ModelError("no cell gives an own capacitance on the output")
        for cores, farads in self.output.items():
            if isinstance(cores, bool) or not isinstance(cores, int) or cores < 1:
                raise ModelError(f"own capacitance for {cores!r} cores: a core count is a whole number from 1")
            if not (math.isfinite(farads) and farads >= 0):
                raise ModelError(f"own capacitance of the cell of {cores} cores is {farads!r} F a core")
        if not (math.isfinite(self.input) and self.input > 0):
            raise ModelError(f"own capacitance on the inverting input is {self.input!r} F a core")

    def output_per_core(self, cores):
        counts = sorted(self.output)
        larger = [count for count in counts if count >= cores]
        if larger:
            return self.output[larger[0]]
        if len(counts) == 1:
            return self.output[counts[-1]]
        below, top = counts[-2:]
        slope = (self.output[top] - self.output[below]) / (top - below)
        return self.output[top] + slope * (cores - top)


@dataclasses.dataclass(frozen=True)
class Amplifier:
    """One position OTA: its output, its inverting input and its non-inverting input."""
    position: str
    output: str
    inverting: str
    plus: str
    gm: float
    current: float
    cores: int


def node_of(section, terminal):
    if terminal == "0":
        return "cm"
    if terminal == "in":
        return "hold" if section == 1 else f"s{section - 1}_out"
    return f"s{section}_{terminal}"


def position_names(count):
    return ["hold"] + [f"s{index}.{ground}" for index in range(1, count + 1) for ground in (1, 2)]


def amplifiers(count, cores, gm, current):
    """The hold (a follower of the held input) and the two integrators of every section."""
    found = [Amplifier("hold", "hold", "hold", "stair", gm * cores["hold"], current * cores["hold"],
                       cores["hold"])]
    for index in range(1, count + 1):
        for ground, (output, virtual) in ((1, ("v1", "vg1")), (2, ("out", "vg2"))):
            name = f"s{index}.{ground}"
            if name not in cores:
                raise ModelError(f"no core count for position {name}")
            found.append(Amplifier(name, f"s{index}_{output}", f"s{index}_{virtual}", "cm", gm * cores[name],
                                   current * cores[name], cores[name]))
    return found


def own_capacitors(amps, own):
    """(farads, nodes) of every OTA's own capacitance on its output and its inverting input."""
    found = []
    for amp in amps:
        found.append((amp.cores * own.output_per_core(amp.cores), (amp.output, "cm")))
        if amp.inverting != amp.output:
            found.append((amp.cores * own.input, (amp.inverting, "cm")))
    return found


def cascade_capacitors(sections, amps, pin_load, own):
    """(farads, plates' nodes in phase 1, in phase 2) of every capacitor of the sections (farads by name, in
    cascade order), the pin's load and the OTAs' own capacitance."""
    found = []
    for index, caps in enumerate(sections, 1):
        for name, plates in BRANCHES.items():
            farads = caps.get(name, 0.0)
            if not farads >= 0 or not math.isfinite(farads):
                raise ModelError(f"section {index}: capacitor {name} is {farads!r} F")
            if farads > 0:
                ends = [tuple(node_of(index, terminal) for terminal in plates[phase]) for phase in (0, 1)]
                found.append((farads, ends[0], ends[1]))
    if not found:
        raise ModelError("the sections hold no capacitors")
    fixed = [(pin_load, (f"s{len(sections)}_out", "cm"))] + own_capacitors(amps, own)
    return found + [(farads, ends, ends) for farads, ends in fixed]


class Network:
    """Capacitors (farads, plates' nodes in phase 1, in phase 2) and the OTAs between their nodes.

    A segment of the period connects the capacitors whose plates both have a node then; a capacitor with a
    floating plate keeps its voltage. VCM (cm) and the held input (stair) are the fixed nodes."""

    def __init__(self, capacitors, amps):
        self.amps = amps
        self.capacitors = list(capacitors)
        if not self.capacitors:
            raise ModelError("no capacitors")
        self.fixed = ["cm", "stair"]
        self.free = sorted({node for _, first, second in self.capacitors for node in first + second}
                           - set(self.fixed))
        for amp in amps:
            for node in (amp.output, amp.inverting):
                if node not in self.free:
                    raise ModelError(f"OTA {amp.position}: node {node} has no capacitor")
        self.size = numpy.array([farads for farads, _, _ in self.capacitors])

    def segment(self, phase):
        """Incidence of the capacitors connected in phase 1, 2 or the gap: (free, fixed) matrices of
        (capacitor, node), +1 for the left plate and -1 for the right, and which capacitors are connected.
        A capacitor with both plates on one node is connected and holds no voltage."""
        free = numpy.zeros((len(self.capacitors), len(self.free)))
        fixed = numpy.zeros((len(self.capacitors), len(self.fixed)))
        connected = numpy.zeros(len(self.capacitors), dtype=bool)
        for row, (_, first, second) in enumerate(self.capacitors):
            if phase == "gap":
                if first != second:
                    continue
                ends = first
            else:
                ends = first if phase == 1 else second
            connected[row] = True
            for sign, node in zip((1.0, -1.0), ends):
                if node in self.free:
                    free[row, self.free.index(node)] += sign
                else:
                    fixed[row, self.fixed.index(node)] += sign
        return free, fixed, connected


class Segment:
    """One part of the period with its nodal capacitance, solved for node voltages from node charges."""

    def __init__(self, network, phase):
        self.network = network
        self.name = "the gap" if phase == "gap" else f"phase {phase}"
        self.free, self.fixed, self.connected = network.segment(phase)
        weighted = self.free * network.size[:, None]
        self.matrix = self.free.T @ weighted
        self.coupling = weighted.T @ self.fixed
        nodes = numpy.any(self.free != 0, axis=0)
        self.active = nodes
        # a node with nothing connected keeps its voltage; give it a unit capacitance to itself
        self.matrix[~nodes, ~nodes] = 1.0
        try:
            self.inverse = numpy.linalg.inv(self.matrix)
        except numpy.linalg.LinAlgError:
            raise ModelError(f"{self.name}: a node has no capacitance to a fixed node, so its voltage is "
                             f"undefined") from None
        index = network.free.index
        self.out = numpy.array([index(amp.output) for amp in network.amps])
        self.minus = numpy.array([index(amp.inverting) for amp in network.amps])
        self.plus_free = [amp.plus in network.free for amp in network.amps]
        for amp in network.amps:
            if amp.plus not in network.fixed:
                raise ModelError(f"the non-inverting input of {amp.position} must be a fixed node, not {amp.plus}")
        self.plus = numpy.array([network.fixed.index(amp.plus) for amp in network.amps])
        self.gm = numpy.array([amp.gm for amp in network.amps])
        self.current = numpy.array([amp.current for amp in network.amps])

    def charges(self, voltages):
        """Node charges of the connected capacitors that hold these voltages (left less right plate)."""
        held = voltages * self.network.size
        return (held * self.connected) @ self.free

    def voltages(self, charges, fixed):
        return (charges - fixed @ self.coupling.T) @ self.inverse.T

    def capacitor_voltages(self, previous, nodes, fixed):
        """Capacitor voltages after the segment: connected ones from their nodes, the rest as they were."""
        across = nodes @ self.free.T + fixed @ self.fixed.T
        return numpy.where(self.connected, across, previous)

    def rate(self):
        """Fastest rate (1/s) of the linearised network, which sets the RK4 step, and the position that
        leads its mode."""
        gain = numpy.zeros((len(self.out), len(self.out)))
        for row, minus in enumerate(self.minus):
            gain[row] = -self.gm[row] * self.inverse[minus, self.out]
        values, vectors = numpy.linalg.eig(gain)
        fastest = int(numpy.argmax(numpy.abs(values)))
        leader = self.network.amps[int(numpy.argmax(numpy.abs(vectors[:, fastest])))].position
        return float(numpy.abs(values[fastest])), leader

    def steps(self, duration):
        """RK4 steps for a run of this duration, refused past MOST_STEPS."""
        rate, leader = self.rate()
        count = max(LEAST_STEPS, math.ceil(duration * rate / STEP_RATE))
        if count > MOST_STEPS:
            raise ModelError(f"{self.name} needs {count} RK4 steps, above the limit of {MOST_STEPS}: its fastest "
                             f"mode, led by position {leader}, has a time constant of {1e9 / rate:.3g} ns")
        return count

    def settled(self, charges, fixed):
        """Node voltages once every OTA has brought its inverting input to its non-inverting one."""
        reach = self.inverse[numpy.ix_(self.minus, self.out)]
        start = self.voltages(charges, fixed)
        wanted = fixed[:, self.plus] - start[:, self.minus]
        added = numpy.linalg.solve(reach, wanted.T).T
        total = charges.copy()
        total[:, self.out] += added
        return self.voltages(total, fixed)

    def run(self, charges, fixed, duration, record=False):
        """RK4 through the segment. Returns the node voltages at its end, the node charges, and with record
        the instants and the node voltages at every step.

        Only the OTA outputs take charge, so the state is the charge each OTA has delivered, and the
        inverting inputs follow from it through one small matrix."""
        steps = self.steps(duration)
        step = duration / steps
        base = self.voltages(charges, fixed)
        reach = self.inverse[numpy.ix_(self.minus, self.out)].T
        offset = fixed[:, self.plus] - base[:, self.minus]
        scale = self.gm / self.current
        delivered = numpy.zeros((len(charges), len(self.out)))
        states = [delivered] if record else None

        def slope(state):
            return self.current * numpy.tanh(scale * (offset - state @ reach))

        for _ in range(steps):
            k1 = slope(delivered)
            k2 = slope(delivered + 0.5 * step * k1)
            k3 = slope(delivered + 0.5 * step * k2)
            k4 = slope(delivered + step * k3)
            delivered = delivered + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            if record:
                states.append(delivered)
        spread = self.inverse[:, self.out].T
        total = charges.copy()
        total[:, self.out] += delivered
        end = base + delivered @ spread
        if record:
            trace = base[None] + numpy.array(states) @ spread
            return end, total, step * numpy.arange(steps + 1), trace
        return end, total, None, None


class Chain:
    """The cascade's capacitors and OTAs over one clock period: gap, phase 1, gap, phase 2."""

    def __init__(self, sections, cores, gm, current, pin_load, own, duty=DUTY, gap=GAP, period=PERIOD):
        if not 0 < duty < 1:
            raise ModelError(f"duty must lie between 0 and 1, not {duty:g}")
        self.first = duty * period - 2 * gap
        self.second = (1 - duty) * period - 2 * gap
        if self.first <= 0 or self.second <= 0 or gap <= 0:
            raise ModelError(f"a gap of {gap * 1e6:g} us leaves no phase at duty {duty:g}")
        for name, value in (("gm", gm), ("current", current)):
            if not value > 0 or not math.isfinite(value):
                raise ModelError(f"{name} must be positive, not {value!r}")
        self.period, self.gap, self.count = period, gap, len(sections)
        self.amps = amplifiers(self.count, cores, gm, current)
        self.network = Network(cascade_capacitors(sections, self.amps, pin_load, own), self.amps)
        self.segments = {phase: Segment(self.network, phase) for phase in ("gap", 1, 2)}
        self.outputs = [self.network.free.index(amp.output) for amp in self.amps]

    def ideal_period(self, before, stair):
        """Capacitor voltages at the end of a period with ideal OTAs, from those at its start."""
        voltages = before
        for phase in ("gap", 1, "gap", 2):
            segment = self.segments[phase]
            fixed = numpy.column_stack([numpy.zeros(len(stair)), stair])
            nodes = segment.settled(segment.charges(voltages), fixed)
            voltages = segment.capacitor_voltages(voltages, nodes, fixed)
        return voltages

    def steady(self, frequency, peak, indices):
        """Capacitor voltages at the start of each period index for the held sine peak * sin(2 pi f n T),
        from the ideal network's periodic steady state."""
        if not 0 < frequency < 0.5 / self.period:
            raise ModelError(f"frequency must lie between 0 and {0.5 / self.period:g} Hz, not {frequency:g}")
        count = len(self.network.capacitors)
        basis = numpy.vstack([numpy.eye(count), numpy.zeros((1, count))])
        stairs = numpy.zeros(count + 1)
        stairs[-1] = 1.0
        mapped = self.ideal_period(basis, stairs)
        matrix, drive = mapped[:count].T, mapped[-1]
        turn = numpy.exp(2j * numpy.pi * frequency * self.period)
        # the period that starts with stair sample n ends with the state for n + 1
        phasor = numpy.linalg.solve(turn * numpy.eye(count) - matrix, drive)
        indices = numpy.asarray(indices, dtype=float)
        return peak * numpy.imag(numpy.exp(2j * numpy.pi * frequency * self.period * indices)[:, None] * phasor)

    def opening(self, frequency, peak, periods, stretch, first):
        """Start of each period (the steady state), the held input of each, and the one before it."""
        if periods < 1:
            raise ModelError(f"at least one period, not {periods}")
        if not stretch >= 1:
            raise ModelError(f"stretch must be 1 or more, not {stretch:g}")
        indices = numpy.arange(first, first + periods)
        start = self.steady(frequency, peak, indices)
        stair = peak * numpy.sin(2 * numpy.pi * frequency * self.period * indices)
        previous = peak * numpy.sin(2 * numpy.pi * frequency * self.period * (indices - 1))
        return start, numpy.column_stack([numpy.zeros(periods), stair]), previous

    def into_phase_1(self, start, fixed, previous):
        """Outputs before the gap (with the previous input), then the capacitor voltages after the gap, the
        charges that phase 1 starts from and the voltages it settles to."""
        gap, first = self.segments["gap"], self.segments[1]
        held = numpy.column_stack([numpy.zeros(len(previous)), previous])
        before = gap.voltages(gap.charges(start), held)
        nodes, _, _, _ = gap.run(gap.charges(start), fixed, self.gap)
        voltages = gap.capacitor_voltages(start, nodes, fixed)
        charges = first.charges(voltages)
        return before, voltages, charges, first.settled(charges, fixed)

    def steps(self, final, before):
        """Largest phase-1 step of every position's output over the periods; a position that never steps
        has no error to scale."""
        outputs = self.outputs
        steps = numpy.abs(final[:, outputs] - before[:, outputs]).max(axis=0)
        if numpy.any(steps == 0):
            silent = self.amps[int(numpy.argmin(steps))].position
            raise ModelError(f"position {silent} never steps")
        return steps

    def latest(self, trace, times, settled, bands):
        """Per output, the latest time of any period after which it stays within its band of settled."""
        late = numpy.zeros(len(self.outputs))
        for column, node in enumerate(self.outputs):
            away = numpy.abs(trace[:, :, node] - settled[None, :, node]) > bands[column]
            for period in range(trace.shape[1]):
                outside = numpy.nonzero(away[:, period])[0]
                if len(outside):
                    late[column] = max(late[column], times[min(outside[-1] + 1, len(times) - 1)])
        return late

    def settle(self, frequency, peak, periods, band=BAND, stretch=1.0, first=1):
        """Phase-end error and settling time of every position in each of `periods` periods of the sine.

        Returns per position the largest error over the periods in parts of its largest step, the step (V)
        and the longest time from the rise of phase 1 to stay within band times the step. With stretch,
        phase 1 runs that many times longer, so a settling time past the phase can be read. The first
        period holds input sample `first`."""
        start, fixed, previous = self.opening(frequency, peak, periods, stretch, first)

        before, _, charges, final = self.into_phase_1(start, fixed, previous)
        end, times, trace = stretched(self.segments[1], charges, fixed, self.first, stretch)

        outputs = self.outputs
        steps = self.steps(final, before)
        error = numpy.abs(end[:, outputs] - final[:, outputs]).max(axis=0) / steps
        late = self.latest(trace, times, final, band * steps)
        return {amp.position: {"error": float(error[column]), "step": float(steps[column]),
                               "settle_time": float(late[column])}
                for column, amp in enumerate(self.amps)}

    def settle_second(self, frequency, peak, periods, band=BAND, stretch=1.0, first=1):
        """Phase-2 end error, settling time and range of every position in each of `periods` periods.

        Phase 1 runs as in settle, then the gap and phase 2 with their own connections from where phase 1
        ended. Returns per position the largest phase-2 end error over the periods in parts of its largest
        phase-1 step (the outputs only hold in phase 2), that step (V), the longest time from the rise of phase
        2 to stay within band times the step, and the lowest and highest output (V, around a zero VCM) over
        phase 2. With stretch, phase 2 runs that many times longer."""
        start, fixed, previous = self.opening(frequency, peak, periods, stretch, first)

        # gap and phase 1
        gap, one, two = self.segments["gap"], self.segments[1], self.segments[2]
        before, voltages, charges, final = self.into_phase_1(start, fixed, previous)
        end, _, _, _ = one.run(charges, fixed, self.first)
        voltages = one.capacitor_voltages(voltages, end, fixed)

        # gap and phase 2
        nodes, _, _, _ = gap.run(gap.charges(voltages), fixed, self.gap)
        voltages = gap.capacitor_voltages(voltages, nodes, fixed)
        charges = two.charges(voltages)
        held = two.settled(charges, fixed)
        end, times, trace = stretched(two, charges, fixed, self.second, stretch)

        outputs = self.outputs
        steps = self.steps(final, before)
        error = numpy.abs(end[:, outputs] - held[:, outputs]).max(axis=0) / steps
        within = times <= self.second
        late = self.latest(trace, times, held, band * steps)
        return {amp.position: {"error": float(error[column]), "step": float(steps[column]),
                               "settle_time": float(late[column]),
                               "low": float(trace[within][:, :, node].min()),
                               "high": float(trace[within][:, :, node].max())}
                for column, (amp, node) in enumerate(zip(self.amps, outputs))}


def stretched(segment, charges, fixed, duration, stretch):
    """A phase run with its trace, `stretch` times its length; the end is that of the unstretched phase."""
    end, charges, times, trace = segment.run(charges, fixed, duration, record=True)
    if stretch > 1:
        _, _, more_times, more = segment.run(charges, fixed, (stretch - 1) * duration, record=True)
        times = numpy.concatenate([times, duration + more_times[1:]])
        trace = numpy.concatenate([trace, more[1:]])
    return end, times, trace


def phase_2_extremes(chain, frequencies, peak):
    """Per position, the lowest and highest output (V around VCM) over phase 2 at any of the frequencies, each
    as (volts, Hz). Every frequency runs a whole cycle of its sine and one period more, so both signs are in."""
    if len(frequencies) == 0:
        raise ModelError("no frequency to scan")
    found = {}
    for frequency in frequencies:
        periods = math.ceil(1 / (frequency * chain.period)) + 1
        for name, figures in chain.settle_second(frequency, peak, periods).items():
            low, high = found.setdefault(name, {"low": (math.inf, None), "high": (-math.inf, None)}).values()
            if figures["low"] < low[0]:
                found[name]["low"] = (figures["low"], frequency)
            if figures["high"] > high[0]:
                found[name]["high"] = (figures["high"], frequency)
    return found


if __name__ == "__main__":
    sys.exit(cli.library("hoybq.flow.chain_model"))

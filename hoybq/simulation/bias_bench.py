"""Every output of the bias tree against the unit current, at the operating point and after two supply
ramps from 0 V, and the start-up time from the zero-current state."""
import re
import sys

from hoybq import cli, design
from hoybq.simulation import bench, measure, spice
from hoybq.simulation.bench import BenchError

CELL = "hoybq_bias"
SLOW_RAMP = 10e-3
FAST_RAMP = 1e-6
SETTLE = 2e-3  # after the end of a ramp, before the outputs are read
HOLD = 1e-3  # from the zero-current state, before the outputs are read
START_RUN = 20e-6
START_STEP = 20e-9
START_LEVEL = 0.9
ZERO_STATE = {"x": "vdd", "y": 0, "s": 0, "z": 0, "b": 0, "a": 0, "p": "vdd", "pr": "vdd", "pc": "vdd", "np": 0}

# OTA-side load of each output: the diode of the OTA's IBIAS input, through a 0 V ammeter
LOAD = "Vm{name} {port} l{name} 0\nXl{name} l{name} l{name} vss vss sg13_hv_nmos w={w:g}u l={l:g}u ng={ng}"


def ports(netlist):
    """The output ports of .subckt hoybq_bias in order, and the whole port list."""
    found = re.findall(rf"^\s*\.subckt\s+{CELL}\s+(.*)$", netlist, re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"netlist holds {len(found)} definitions of {CELL}")
    listed = found[0].split()
    if listed[-2:] != ["VDD", "VSS"]:
        raise BenchError(f".subckt {CELL} must end its ports with VDD VSS, not {' '.join(listed[-2:])}")
    outputs = listed[:-2]
    if not outputs or not all(re.fullmatch(r"IB(\d+|VCM)", port) for port in outputs) or "IBVCM" not in outputs:
        raise BenchError(f".subckt {CELL} ports {' '.join(outputs)}: expected IB0 ... and IBVCM")
    return outputs, listed


def circuit(header, netlist, vdd_line, sizing=design.SIZING):
    outputs, listed = ports(netlist)
    nref = design.devices(design.load(sizing), "ota", sizing)["nref"]
    loads = [LOAD.format(name=port.lower(), port=port.lower(), **nref) for port in outputs]
    instance = "X1 " + " ".join(port.lower() if port not in ("VDD", "VSS") else port.lower() for port in listed)
    text = f"""{header}
{netlist}
* supply
{vdd_line}
Vss vss 0 0

* the bias cell, each output into the diode of an OTA's IBIAS input
{instance} {CELL}
""" + "\n".join(loads) + "\n"
    return outputs, text


def currents(outputs):
    return " ".join(f"i(vm{port.lower()})" for port in outputs)


def op_deck(header, netlist, vdd, sizing=design.SIZING):
    outputs, text = circuit(header, netlist, f"Vdd vdd 0 {vdd}", sizing)
    prints = [f"print {currents(outputs)}", "print i(vdd)"]
    return outputs, f"* {CELL} operating point\n{text}.control\nop\n" + "\n".join(prints) + "\n.endc\n.end\n"


def ramp_deck(header, netlist, vdd, ramp, sizing=design.SIZING):
    """VDD from 0 V with every node discharged, then held; the outputs are read SETTLE after the ramp."""
    outputs, text = circuit(header, netlist, f"Vdd vdd 0 pwl(0 0 {ramp:g} {vdd})", sizing)
    end = ramp + SETTLE
    step = min(ramp / 50, 10e-6)
    # the core snaps on within nanoseconds somewhere on a slow ramp, which trapezoidal steps of 10 us
    # can miss with 'timestep too small' (seed 5 at slow_cold, 0 C); gear takes it
    lines = ["option method=gear", f"tran {step:g} {end:g} 0 {max(step, 1e-6):g} uic"]
    # the mean over the last tenth: a value interpolated at the very end of a run is off by up to 0.5 %
    window = f"from={end - SETTLE / 10:g} to={end:g}"
    lines += [f"meas tran end_{port.lower()} avg i(vm{port.lower()}) {window}" for port in outputs]
    return outputs, f"* {CELL} supply ramp of {ramp:g} s\n{text}.control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def zero_deck(header, netlist, vdd, length, step, control, sizing=design.SIZING):
    """VDD held and the core forced into its zero-current state: PMOS gates at VDD, NMOS gates at 0 V."""
    outputs, text = circuit(header, netlist, f"Vdd vdd 0 {vdd}", sizing)
    levels = {node: vdd if value == "vdd" else value for node, value in ZERO_STATE.items()}
    initial = ".ic " + " ".join(f"v(x1.{node})={value:g}" for node, value in levels.items())
    lines = ["option method=gear", f"tran {step:g} {length:g} 0 {step:g} uic", *control(outputs)]
    return outputs, f"* {CELL} start from zero current\n{text}{initial}\n.control\nset wr_singlescale\n" \
        + "\n".join(lines) + "\n.endc\n.end\n"


def held_deck(header, netlist, vdd, sizing=design.SIZING):
    window = f"from={HOLD * 0.9:g} to={HOLD:g}"
    return zero_deck(header, netlist, vdd, HOLD, 1e-6, lambda outputs: [
        f"meas tran end_{port.lower()} avg i(vm{port.lower()}) {window}" for port in outputs], sizing)


def start_deck(header, netlist, vdd, sizing=design.SIZING):
    return zero_deck(header, netlist, vdd, START_RUN, START_STEP, lambda outputs: [
        f"wrdata start.txt {currents(outputs)}"], sizing)


def parse_prints(output, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M | re.I)
        if len(found) != 1:
            raise BenchError(f"ngspice printed {name} {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} = {found[0]}: not a number") from None
    return values


def error_pct(current, nominal):
    """Signed error of an output in percent; the ammeter reads the current flowing out of the port."""
    return measure.relative_error(current, nominal) * 100


def run(header, netlist, vdd, folder, sizing=design.SIZING):
    nominal = design.unit_current(sizing)
    results = []
    outputs, deck = op_deck(header, netlist, vdd, sizing)
    output = spice.run(deck, folder, "op")
    names = [f"i(vm{port.lower()})" for port in outputs]
    found = parse_prints(output, names + ["i(vdd)"])
    for port, name in zip(outputs, names):
        results.append((f"op {port}", error_pct(found[name], nominal)))
    drawn = -found["i(vdd)"]
    figures = {"supply_ua": drawn * 1e6, "core_ua": (drawn - sum(found[name] for name in names)) * 1e6}
    decks = {"fast ramp": ramp_deck(header, netlist, vdd, FAST_RAMP, sizing),
             "slow ramp": ramp_deck(header, netlist, vdd, SLOW_RAMP, sizing),
             "zero state": held_deck(header, netlist, vdd, sizing)}
    for label, (outputs, deck) in decks.items():
        output = spice.run(deck, folder, label.replace(" ", "_"))
        found = parse_prints(output, [f"end_{port.lower()}" for port in outputs])
        for port in outputs:
            results.append((f"{label} {port}", error_pct(found[f"end_{port.lower()}"], nominal)))
    return results, figures


def start_time(header, netlist, vdd, folder, sizing=design.SIZING):
    """Time for the slowest output to reach START_LEVEL of the unit current from the zero-current state."""
    nominal = design.unit_current(sizing)
    outputs, deck = start_deck(header, netlist, vdd, sizing)
    spice.run(deck, folder, "start")
    columns = bench.read_columns(f"{folder}/start.txt", 1 + len(outputs))
    time = columns[0]
    return max(measure.last_rise(time, column, START_LEVEL * nominal) for column in columns[1:])


def quiescent(header, netlist, vdd, folder, sizing=design.SIZING):
    """Currents of the start-up devices at the operating point; devices are named, so schematic only."""
    _, deck = op_deck(header, netlist, vdd, sizing)
    probes = [f"@n.x1.x{name}.nsg13_hv_pmos[ids]" for name in ("kick", "sense")]
    deck = deck.replace("print i(vdd)", "print i(vdd)\n" + "\n".join(f"print {probe}" for probe in probes))
    found = parse_prints(spice.run(deck, folder, "quiescent"), probes)
    return {"kick_na": abs(found[probes[0]]) * 1e9, "sense_na": abs(found[probes[1]]) * 1e9}


def worst(results):
    """The (label, error) furthest from the unit current. A tie goes to the short current, because that is
    the one that slows the OTAs."""
    if not results:
        raise BenchError("the bench measured no output")
    return max(results, key=lambda item: (abs(item[1]), -item[1]))


def main(argv=None):
    parser = cli.Parser(prog="benches/bias.py")
    bench.add_condition_arguments(parser)
    parser.add_argument("--start", action="store_true", help="print the start-up time from zero current")
    parser.add_argument("--quiescent", action="store_true",
                        help="print the start-up devices' currents once the core runs (schematic only)")
    try:
        args = parser.parse_args(argv)
        header, netlist, vdd, folder = bench.conditions(args, CELL, "bias")
        if args.start:
            print(f"start_us = {start_time(header, netlist, vdd, folder, args.sizing) * 1e6:.6g}")
            return 0
        if args.quiescent:
            for name, value in quiescent(header, netlist, vdd, folder, args.sizing).items():
                print(f"{name} = {value:.6g}")
            return 0
        results, figures = run(header, netlist, vdd, folder, args.sizing)
        largest = worst(results)
    except (cli.UsageError, OSError, BenchError, design.DesignError, measure.MeasureError,
            spice.SimulationError) as error:
        return cli.fail("bias bench failed", error)
    for label, value in results:
        print(f"* {label}")
        print(f"error_pct = {value:.6g}")
    print(f"worst_error_pct = {largest[1]:.6g}")
    print(f"* worst at {largest[0]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

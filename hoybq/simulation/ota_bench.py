"""Open-loop gain, stability, swing, noise, slew and supply current of a position OTA (hoybq_ota, hoybq_ota_xN)."""
import os
import pathlib
import re
import sys

import numpy

from hoybq import cli, design
from hoybq.flow import allocate
from hoybq.simulation import measure, merge, spice
from hoybq.simulation.bench import BenchError, read_columns
from hoybq.simulation import bench
from hoybq import netlist as hoybq_netlist

CELL = "hoybq_ota"
CAPACITORS = design.ROOT / "design" / "capacitors.toml"
GAIN_LOAD = 10e-12
SLEW_LOAD = 20e-12
STEP = 1.0
SWING_FLOOR_DB = 60.0
SWING_POINTS = 71
NOISE_BAND = (300.0, 3400.0)
BRANCHES = {"left": ("nl", "fl"), "right": ("OUT", "fr")}

# Unity feedback that is closed only at DC, so the operating point is set and the gain at 0.1 Hz is open-loop.
LOOP = """
* supplies and unit current
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ib {ibias}

* input at VCM
Vcm cm 0 {vcm} ac 1

* OTA and load
X1 cm inn out ib vdd vss {cell}
{load_line}

* feedback closed at DC only, Vshift moves OUT for the swing sweep
Lfb out shift 1e13
Vshift shift inn 0
Cfb inn 0 1
"""


def unit_current(path=design.SIZING):
    return design.unit_current(path)


def _one_definition(lines, cell=CELL):
    count = sum(1 for line in lines if re.match(rf"\s*\.subckt\s+{cell}\s", line + " ", re.I))
    if count != 1:
        raise BenchError(f"netlist holds {count} definitions of {cell}")


def position_cell(cell):
    """The core count of a position OTA's cell name; any other cell is refused."""
    template, _, cores = hoybq_netlist.template_of(cell)
    if template != CELL:
        raise BenchError(f"{cell} is no position OTA; the ota bench runs hoybq_ota and hoybq_ota_xN")
    return cores


def position_loads(cores, path=CAPACITORS):
    """The least and the most load, as the feedback loop sees it (C_L / beta), that any position of this many
    cores drives in either phase of the allocation: {"least": (C_L in F, beta, where), "most": (...)}. The
    least sets the fastest loop and the least phase margin. Of equal loads, the least takes the higher
    feedback factor and the most the lower."""
    where = design.shown(path)
    table = allocate.read(path)
    found = [(index, entry) for index, entry in enumerate(table.get("ota", []), 1) if entry.get("units") == cores]
    if not found:
        counts = sorted({entry.get("units") for entry in table.get("ota", [])})
        raise BenchError(f"{where}: no OTA position has {cores} units (the positions have {counts})")
    phases = []
    for index, entry in found:
        here = f"{where} [[ota]] {index} ({entry.get('position')})"
        loads = _pair(entry, "c_load_pf", here)
        betas = _pair(entry, "beta_phase", here)
        for phase, (load, beta) in enumerate(zip(loads, betas), 1):
            if load < 0:
                raise BenchError(f"{here}: c_load_pf of phase {phase} is negative ({load:g})")
            if not 0 < beta <= 1:
                raise BenchError(f"{here}: beta_phase of phase {phase} is {beta:g}, not in (0, 1]")
            phases.append((load * 1e-12, beta, f"{entry['position']} phase {phase}"))
    least = min(phases, key=lambda item: (item[0] / item[1], -item[1]))
    most = max(phases, key=lambda item: (item[0] / item[1], -item[1]))
    return {"least": least, "most": most}


def _pair(entry, field, here):
    values = entry.get(field)
    if (not isinstance(values, list) or len(values) != 2
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values)):
        raise BenchError(f"{here}: {field} must be two numbers, one for each phase, not {values!r}")
    return [float(value) for value in values]


def probe_branches(netlist, cell=CELL):
    """Netlist copy with a 0 V source in series with the source of each folding-branch NMOS cascode."""
    lines = netlist.splitlines()
    _one_definition(lines, cell)
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = {side: 0 for side in BRANCHES}
    out = []
    inside = False
    for line in joined:
        if re.match(rf"\s*\.subckt\s+{cell}\s", line + " ", re.I):
            inside = True
        elif re.match(r"\s*\.ends\b", line, re.I) and inside:
            for side, (_, source) in BRANCHES.items():
                if found[side]:
                    out.append(f"Vprobe_{side} probe_{side} {source} 0")
            inside = False
        elif inside and re.match(r"\s*[XxMm]", line):
            tokens = line.split()
            model = next((k for k, token in enumerate(tokens) if token.lower().startswith("sg13_hv_nmos")), None)
            if model is not None and model >= 5:
                # an extraction may give drain and source either way round
                ends = (model - 4, model - 2)
                for side, (branch_drain, branch_source) in BRANCHES.items():
                    nets = [tokens[k] for k in ends]
                    if sorted(nets) == sorted((branch_drain, branch_source)):
                        tokens[ends[nets.index(branch_source)]] = f"probe_{side}"
                        found[side] += 1
                line = " ".join(tokens)
        out.append(line)
    missing = [side for side, count in found.items() if count == 0]
    if missing:
        raise BenchError(f"no folding-branch cascode found for {', '.join(missing)} side")
    return "\n".join(out) + "\n"


def loop_deck(title, header, netlist, vdd, control, sizing=design.SIZING, cell=CELL, load=GAIN_LOAD, current=None):
    # a load of 0 leaves OUT with the cell's own capacitance and that of the extraction only
    load_line = f"Cl out 0 {load}" if load > 0 else "* no load on OUT beyond the cell's own"
    ibias = unit_current(sizing) if current is None else current
    body = LOOP.format(vdd=vdd, vcm=vdd / 2, ibias=ibias, load_line=load_line, cell=cell)
    lines = [".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc"]
    return f"* {cell} {title}\n{header}\n{netlist}\n{body}" + "\n".join(lines) + "\n.end\n"


def gain_deck(header, netlist, vdd, sizing=design.SIZING, cell=CELL, load=GAIN_LOAD, data="gain.txt"):
    """Open-loop gain and phase into the load, with the supply current at the operating point."""
    return loop_deck(f"open-loop gain into {load * 1e12:g} pF", header, netlist, vdd, [
        "op", "print i(vdd)", "ac dec 20 0.1 1e9", "let gain = vdb(out)", "let phase = 180/pi*cph(v(out))",
        f"wrdata {data} gain phase"], sizing, cell, load)


def parse_supply(output):
    """Current drawn from VDD at the operating point, in A, the unit current into IBIAS included."""
    found = re.findall(r"^i\(vdd\)\s*=\s*(\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"the operating point gives {len(found)} values of i(vdd), expected one")
    current = -_numbers(found, "supply current i(vdd)")[0]
    if not current > 0:
        raise BenchError(f"the OTA draws {current:g} A from VDD, not a positive current")
    return current


def swing_deck(header, netlist, vdd, sizing=design.SIZING, cell=CELL, current=None):
    """The swing sweep, at the sizing's unit current or at `current` into IBIAS."""
    control = []
    for shift in numpy.linspace(-(vdd / 2 - 0.05), vdd / 2 - 0.05, SWING_POINTS):
        control += [f"alter vshift dc={shift:.6f}", "op", "print v(out)", "ac lin 1 0.1 0.1",
                    "print vdb(out)", "destroy all"]
    return loop_deck("swing", header, netlist, vdd, control, sizing, cell, current=current)


def slew_deck(header, netlist, vdd, sizing=design.SIZING, cell=CELL):
    low, high = vdd / 2 - STEP / 2, vdd / 2 + STEP / 2
    return f"""* {cell} slew into {SLEW_LOAD * 1e12:g} pF
{header}
{probe_branches(netlist, cell)}

* supplies and unit current
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ib {unit_current(sizing)}

* 1 V step up at 20 us and down at 80 us
Vin in 0 pulse({low} {high} 20u 10n 10n 60u 140u)

* OTA in unity gain and load
X1 in out out ib vdd vss {cell}
Cl out 0 {SLEW_LOAD}

.control
set wr_singlescale
set wr_vecnames
tran 20n 140u 0 20n
let ileft = v.x1.vprobe_left#branch
let iright = v.x1.vprobe_right#branch
wrdata slew.txt v(out) ileft iright
.endc
.end
"""


def noise_deck(header, netlist, vdd, sizing=design.SIZING, cell=CELL):
    return loop_deck("input noise", header, netlist, vdd, [
        "noise v(out) Vcm dec 20 10 100k", "setplot noise1", "wrdata noise.txt inoise_spectrum"], sizing, cell)


def _numbers(texts, what):
    try:
        return [float(text) for text in texts]
    except ValueError as error:
        raise BenchError(f"{what}: not a number ({error})") from None


def parse_swing(output):
    levels = _numbers(re.findall(r"^v\(out\)\s*=\s*(\S+)", output, re.M), "swing sweep v(out)")
    gains = _numbers(re.findall(r"^vdb\(out\)\s*=\s*(\S+)", output, re.M), "swing sweep vdb(out)")
    if len(levels) != SWING_POINTS or len(gains) != SWING_POINTS:
        raise BenchError(f"swing sweep gave {len(levels)} levels and {len(gains)} gains, expected {SWING_POINTS}")
    return numpy.array(levels), numpy.array(gains)


def run(header, netlist, vdd, folder, sizing=design.SIZING, cell=CELL, capacitors=CAPACITORS):
    folder = pathlib.Path(folder)
    results = {}
    cores = position_cell(cell)
    loads = position_loads(cores, capacitors)

    output = spice.run(gain_deck(header, netlist, vdd, sizing, cell), folder, "gain")
    results["idd_ua"] = parse_supply(output) * 1e6
    frequency, gain, phase = read_columns(folder / "gain.txt", 3)
    results["dc_gain_db"] = measure.low_frequency_gain(frequency, gain)
    results["ugf_hz"], results["phase_margin_deg"] = measure.unity_gain(frequency, gain, phase)

    # the least and the most load of the positions of this many cores, each with its feedback factor
    for name, (load, beta, _) in loads.items():
        spice.run(gain_deck(header, netlist, vdd, sizing, cell, load, f"gain_{name}.txt"), folder, f"gain_{name}")
        frequency, gain, phase = read_columns(folder / f"gain_{name}.txt", 3)
        crossing, margin = measure.loop_crossing(frequency, gain, phase, beta)
        results[f"load_{name}_pf"] = load * 1e12
        results[f"beta_{name}"] = beta
        results[f"loop_ugf_{name}_hz"] = crossing
        results[f"phase_margin_{name}_deg"] = margin

    output = spice.run(swing_deck(header, netlist, vdd, sizing, cell), folder, "swing")
    levels, gains = parse_swing(output)
    results["swing_low_v"], results["swing_high_v"] = measure.swing(levels, gains, vdd / 2, SWING_FLOOR_DB)

    spice.run(noise_deck(header, netlist, vdd, sizing, cell), folder, "noise")
    frequency, density = read_columns(folder / "noise.txt", 2)
    results["noise_1khz_nv"] = measure.at_frequency(frequency, density, 1e3) * 1e9
    results["noise_inband_uv"] = measure.band_rms(frequency, density, NOISE_BAND) * 1e6

    spice.run(slew_deck(header, netlist, vdd, sizing, cell), folder, "slew")
    time, out, left, right = read_columns(folder / "slew.txt", 4)
    results["slew_rise_v_per_us"] = measure.slew_rate(time, out, 20e-6, 80e-6, rising=True) * 1e-6
    results["slew_fall_v_per_us"] = measure.slew_rate(time, out, 80e-6, 140e-6, rising=False) * 1e-6
    rising = measure.lowest_while_moving(time, out, (left, right), 20e-6, 80e-6)
    falling = measure.lowest_while_moving(time, out, (left, right), 80e-6, 140e-6)
    results["fold_min_ua"] = min(rising, falling) * 1e6
    return results


# Hand calculation from the operating point
HAND_DEVICES = {"in_p": "pmos", "sink_r": "nmos", "ncas_r": "nmos", "pcas_r": "pmos", "mir_r": "pmos"}


# the devices that draw from VDD: the core's, and the local bias leg's, which also takes the unit current
CORE_SUPPLY = ("tail", "mir_l", "mir_r")
LEG_SUPPLY = ("pdio", "pleg", "pcb")


def op_deck(header, netlist, vdd, sizing=design.SIZING, cell=CELL):
    prints = [f"print @n.x1.x{name}.nsg13_hv_{kind}[{quantity}]"
              for name, kind in HAND_DEVICES.items() for quantity in ("gm", "gmb", "gds")]
    prints += [f"print @n.x1.x{name}.nsg13_hv_pmos[ids]" for name in CORE_SUPPLY + LEG_SUPPLY]
    return loop_deck("operating point", header, netlist, vdd, ["op", "print i(vdd)", *prints], sizing, cell)


def parse_op(output):
    values = {}
    for match in re.finditer(r"^@n\.x1\.x(\w+)\.nsg13_hv_\w+\[(\w+)\]\s*=\s*(\S+)", output, re.M):
        device, quantity = match.group(1), match.group(2)
        value = _numbers([match.group(3)], f"operating point of {device}, {quantity}")[0]
        values.setdefault(device, {})[quantity] = value
    for name in HAND_DEVICES:
        if not {"gm", "gmb", "gds"} <= set(values.get(name, {})):
            raise BenchError(f"operating point of {name} is incomplete")
    return values


def hand_currents(op, unit_current):
    """(core, bias leg) currents from VDD by device, in A: the core's PMOS sources, and the bias leg's
    diodes and legs with the unit current that the tree sources into IBIAS."""
    found = {}
    for name in CORE_SUPPLY + LEG_SUPPLY:
        if "ids" not in op.get(name, {}):
            raise BenchError(f"operating point of {name} has no drain current")
        found[name] = abs(op[name]["ids"])
    return sum(found[name] for name in CORE_SUPPLY), sum(found[name] for name in LEG_SUPPLY) + unit_current


def hand_gain_db(op):
    """gm of the input device times the output resistance of the two cascodes in parallel."""
    # in_p's gds only adds to sink_r's, so it alone may be zero
    for device in HAND_DEVICES:
        gds = op[device]["gds"]
        if not gds >= 0 or gds == 0 and device != "in_p":
            raise BenchError(f"operating point of {device}: gds must be positive, not {gds!r}")
    if not op["in_p"]["gm"] > 0:
        raise BenchError(f"operating point of in_p: gm must be positive, not {op['in_p']['gm']!r}")

    def cascode(device, below):
        ro = 1.0 / op[device]["gds"]
        return (1.0 + (op[device]["gm"] + op[device]["gmb"]) * ro) * below + ro

    below_down = 1.0 / (op["sink_r"]["gds"] + op["in_p"]["gds"])
    down = cascode("ncas_r", below_down)
    up = cascode("pcas_r", 1.0 / op["mir_r"]["gds"])
    rout = up * down / (up + down)
    return measure.db(op["in_p"]["gm"] * rout)


def start_deck(header, netlist, vdd, ramp, sizing=design.SIZING, cell=CELL):
    """Supply ramped from 0 V with every node discharged, then held."""
    return f"""* {cell} start from zero
{header}
{netlist}

* supply, unit current and input ramped together
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Ib vdd ib {unit_current(sizing)}
Vcm cm 0 pwl(0 0 {ramp} {vdd / 2})

* OTA in unity gain and load
X1 cm out out ib vdd vss {cell}
Cl out 0 {GAIN_LOAD}

.control
tran 100n {ramp + 200e-6} uic
meas tran vcn find v(x1.vcn) at={ramp + 200e-6}
meas tran vout find v(out) at={ramp + 200e-6}
meas tran idd find i(vdd) at={ramp + 200e-6}
.endc
.end
"""


def hand_check(header, netlist, vdd, folder, sizing=design.SIZING, cell=CELL):
    """gm*ro beside the simulated gain, and the supply current by device beside the simulated one."""
    output = spice.run(op_deck(header, netlist, vdd, sizing, cell), folder, "op")
    op = parse_op(output)
    core, leg = hand_currents(op, unit_current(sizing))
    spice.run(gain_deck(header, netlist, vdd, sizing, cell), folder, "gain")
    frequency, gain, _ = read_columns(pathlib.Path(folder) / "gain.txt", 3)
    return {"hand_gain_db": hand_gain_db(op), "dc_gain_db": measure.low_frequency_gain(frequency, gain),
            "hand_core_ua": core * 1e6, "hand_leg_ua": leg * 1e6, "idd_ua": parse_supply(output) * 1e6}


def main(argv=None):
    parser = cli.Parser(prog="benches/ota.py")
    bench.add_condition_arguments(parser)
    parser.add_argument("--hand", action="store_true", help="print the gm*ro hand calculation beside the gain, "
                        "and the supply current by device (schematic only)")
    parser.add_argument("--cell", default=CELL, help="the position OTA: hoybq_ota, or hoybq_ota_xN of N cores")
    parser.add_argument("--capacitors", default=CAPACITORS, help="allocation that gives each position's loads")
    parser.add_argument("--merge", action="store_true", help="merge exactly parallel devices before simulating")
    try:
        args = parser.parse_args(argv)
        position_cell(args.cell)
        header, netlist, vdd, folder = bench.conditions(args, args.cell, "ota" if args.cell == CELL else args.cell)
        if args.merge:
            netlist = merge.merge(netlist)
        if args.hand:
            results = hand_check(header, netlist, vdd, folder, args.sizing, args.cell)
        else:
            results = run(header, netlist, vdd, folder, args.sizing, args.cell, args.capacitors)
        results["devices"] = merge.count_devices(netlist)
    except (cli.UsageError, OSError, BenchError, design.DesignError, measure.MeasureError, merge.MergeError,
            spice.SimulationError) as error:
        return cli.fail("ota bench failed", error)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

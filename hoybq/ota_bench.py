"""Open-loop gain, stability, swing, noise and slew of the unit OTA."""
import os
import pathlib
import re
import sys

import numpy

from hoybq import cli, design, measure, spice
from hoybq.bench import BenchError, read_columns
from hoybq import bench
from hoybq import netlist as hoybq_netlist

CELL = "hoybq_ota"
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
X1 cm inn out ib vdd vss hoybq_ota
Cl out 0 {load}

* feedback closed at DC only, Vshift moves OUT for the swing sweep
Lfb out shift 1e13
Vshift shift inn 0
Cfb inn 0 1
"""


def unit_current(path=design.SIZING):
    return design.unit_current(path)


def _one_definition(lines):
    count = sum(1 for line in lines if re.match(rf"\s*\.subckt\s+{CELL}\b", line, re.I))
    if count != 1:
        raise BenchError(f"netlist holds {count} definitions of {CELL}")


def probe_branches(netlist):
    """Netlist copy with a 0 V source in series with the source of each folding-branch NMOS cascode."""
    lines = netlist.splitlines()
    _one_definition(lines)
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
        if re.match(rf"\s*\.subckt\s+{CELL}\b", line, re.I):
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


def loop_deck(title, header, netlist, vdd, control, sizing=design.SIZING):
    body = LOOP.format(vdd=vdd, vcm=vdd / 2, ibias=unit_current(sizing), load=GAIN_LOAD)
    lines = [".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc"]
    return f"* {CELL} {title}\n{header}\n{netlist}\n{body}" + "\n".join(lines) + "\n.end\n"


def gain_deck(header, netlist, vdd, sizing=design.SIZING):
    return loop_deck("open-loop gain", header, netlist, vdd, [
        "ac dec 20 0.1 1e9", "let gain = vdb(out)", "let phase = 180/pi*cph(v(out))",
        "wrdata gain.txt gain phase"], sizing)


def swing_deck(header, netlist, vdd, sizing=design.SIZING):
    control = []
    for shift in numpy.linspace(-(vdd / 2 - 0.05), vdd / 2 - 0.05, SWING_POINTS):
        control += [f"alter vshift dc={shift:.6f}", "op", "print v(out)", "ac lin 1 0.1 0.1",
                    "print vdb(out)", "destroy all"]
    return loop_deck("swing", header, netlist, vdd, control, sizing)


def slew_deck(header, netlist, vdd, sizing=design.SIZING):
    low, high = vdd / 2 - STEP / 2, vdd / 2 + STEP / 2
    return f"""* {CELL} slew into {SLEW_LOAD * 1e12:g} pF
{header}
{probe_branches(netlist)}

* supplies and unit current
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ib {unit_current(sizing)}

* 1 V step up at 20 us and down at 80 us
Vin in 0 pulse({low} {high} 20u 10n 10n 60u 140u)

* OTA in unity gain and load
X1 in out out ib vdd vss hoybq_ota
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


def noise_deck(header, netlist, vdd, sizing=design.SIZING):
    return loop_deck("input noise", header, netlist, vdd, [
        "noise v(out) Vcm dec 20 10 100k", "setplot noise1", "wrdata noise.txt inoise_spectrum"], sizing)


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


def run(header, netlist, vdd, folder, sizing=design.SIZING):
    folder = pathlib.Path(folder)
    results = {}

    spice.run(gain_deck(header, netlist, vdd, sizing), folder, "gain")
    frequency, gain, phase = read_columns(folder / "gain.txt", 3)
    results["dc_gain_db"] = measure.low_frequency_gain(frequency, gain)
    results["ugf_hz"], results["phase_margin_deg"] = measure.unity_gain(frequency, gain, phase)

    output = spice.run(swing_deck(header, netlist, vdd, sizing), folder, "swing")
    levels, gains = parse_swing(output)
    results["swing_low_v"], results["swing_high_v"] = measure.swing(levels, gains, vdd / 2, SWING_FLOOR_DB)

    spice.run(noise_deck(header, netlist, vdd, sizing), folder, "noise")
    frequency, density = read_columns(folder / "noise.txt", 2)
    results["noise_1khz_nv"] = measure.at_frequency(frequency, density, 1e3) * 1e9
    results["noise_inband_uv"] = measure.band_rms(frequency, density, NOISE_BAND) * 1e6

    spice.run(slew_deck(header, netlist, vdd, sizing), folder, "slew")
    time, out, left, right = read_columns(folder / "slew.txt", 4)
    results["slew_rise_v_per_us"] = measure.slew_rate(time, out, 20e-6, 80e-6, rising=True) * 1e-6
    results["slew_fall_v_per_us"] = measure.slew_rate(time, out, 80e-6, 140e-6, rising=False) * 1e-6
    rising = measure.lowest_while_moving(time, out, (left, right), 20e-6, 80e-6)
    falling = measure.lowest_while_moving(time, out, (left, right), 80e-6, 140e-6)
    results["fold_min_ua"] = min(rising, falling) * 1e6
    return results


# Hand calculation from the operating point
HAND_DEVICES = {"in_p": "pmos", "sink_r": "nmos", "ncas_r": "nmos", "pcas_r": "pmos", "mir_r": "pmos"}


def op_deck(header, netlist, vdd, sizing=design.SIZING):
    prints = [f"print @n.x1.x{name}.nsg13_hv_{kind}[{quantity}]"
              for name, kind in HAND_DEVICES.items() for quantity in ("gm", "gmb", "gds")]
    return loop_deck("operating point", header, netlist, vdd, ["op", *prints], sizing)


def parse_op(output):
    values = {}
    for match in re.finditer(r"^@n\.x1\.x(\w+)\.nsg13_hv_\w+\[(\w+)\]\s*=\s*(\S+)", output, re.M):
        device, quantity = match.group(1), match.group(2)
        value = _numbers([match.group(3)], f"operating point of {device}, {quantity}")[0]
        values.setdefault(device, {})[quantity] = value
    for name in HAND_DEVICES:
        if set(values.get(name, {})) != {"gm", "gmb", "gds"}:
            raise BenchError(f"operating point of {name} is incomplete")
    return values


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


def start_deck(header, netlist, vdd, ramp, sizing=design.SIZING):
    """Supply ramped from 0 V with every node discharged, then held."""
    return f"""* {CELL} start from zero
{header}
{netlist}

* supply, unit current and input ramped together
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vss vss 0 0
Ib vdd ib {unit_current(sizing)}
Vcm cm 0 pwl(0 0 {ramp} {vdd / 2})

* OTA in unity gain and load
X1 cm out out ib vdd vss hoybq_ota
Cl out 0 {GAIN_LOAD}

.control
tran 100n {ramp + 200e-6} uic
meas tran vcn find v(x1.vcn) at={ramp + 200e-6}
meas tran vout find v(out) at={ramp + 200e-6}
meas tran idd find i(vdd) at={ramp + 200e-6}
.endc
.end
"""


def hand_check(header, netlist, vdd, folder, sizing=design.SIZING):
    op = parse_op(spice.run(op_deck(header, netlist, vdd, sizing), folder, "op"))
    spice.run(gain_deck(header, netlist, vdd, sizing), folder, "gain")
    frequency, gain, _ = read_columns(pathlib.Path(folder) / "gain.txt", 3)
    return {"hand_gain_db": hand_gain_db(op), "dc_gain_db": measure.low_frequency_gain(frequency, gain)}


def main(argv=None):
    parser = cli.Parser(prog="benches/ota.py")
    bench.add_condition_arguments(parser)
    parser.add_argument("--hand", action="store_true", help="print the gm*ro hand calculation beside the gain")
    try:
        args = parser.parse_args(argv)
        header, netlist, vdd, folder = bench.conditions(args, CELL, "ota")
        if args.hand:
            results = hand_check(header, netlist, vdd, folder, args.sizing)
        else:
            results = run(header, netlist, vdd, folder, args.sizing)
    except (cli.UsageError, OSError, BenchError, design.DesignError, measure.MeasureError,
            spice.SimulationError) as error:
        return cli.fail("ota bench failed", error)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

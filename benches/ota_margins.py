#!/usr/bin/env python3
"""Fold ratio, saturation margins and phase margin into small loads of the unit OTA, outside sign-off."""
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hoybq import cli, design, measure, netlist, ota_bench, spice  # noqa: E402
from hoybq.ota_bench import read_columns  # noqa: E402

CELL = "hoybq_ota"
SIGNAL_PATH = {
    "in_p": "pmos", "in_n": "pmos", "tail": "pmos",
    "sink_l": "nmos", "sink_r": "nmos", "ncas_l": "nmos", "ncas_r": "nmos",
    "pcas_l": "pmos", "pcas_r": "pmos", "mir_l": "pmos", "mir_r": "pmos",
}
QUANTITIES = ("ids", "vds", "vdss", "gm")
LOADS = {1: (0.1e-12, 0.5e-12, 1e-12, 2e-12, 10e-12), 4: (0.1e-12, 0.5e-12, 1e-12)}
HAND_LOAD = 10e-12
OP_LOAD = 10e-12
LOW_OUT = 0.4


class MarginError(Exception):
    pass


# decks
def parallel(loop, units):
    """The bench loop with its one OTA and bias source repeated, each copy fed by a source of its own."""
    lines = loop.splitlines()
    sources = [k for k, line in enumerate(lines) if line.split()[:1] == ["Ib"]]
    amplifiers = [k for k, line in enumerate(lines) if line.split()[:1] == ["X1"]]
    if len(sources) != 1 or len(amplifiers) != 1:
        raise MarginError(f"loop deck holds {len(sources)} Ib sources and {len(amplifiers)} X1 instances, "
                          f"expected one of each")
    source = lines[sources[0]].split()
    amplifier = lines[amplifiers[0]].split()
    if len(source) != 4 or len(amplifier) != 8 or amplifier[4] != source[2]:
        raise MarginError("loop deck does not feed X1 from Ib")
    if units < 1:
        raise MarginError(f"cannot place {units} units")
    copies_source, copies_amplifier = [], []
    for unit in range(1, units + 1):
        net = source[2] if units == 1 else f"{source[2]}{unit}"
        copies_source.append(" ".join(["Ib" if units == 1 else f"Ib{unit}", source[1], net, source[3]]))
        copies_amplifier.append(" ".join([f"X{unit}", *amplifier[1:4], net, *amplifier[5:]]))
    lines[sources[0]:sources[0] + 1] = copies_source
    shift = len(copies_source) - 1
    at = amplifiers[0] + (shift if amplifiers[0] > sources[0] else 0)
    lines[at:at + 1] = copies_amplifier
    return "\n".join(lines) + "\n"


def loop_deck(title, header, cell, vdd, ibias, load, units, control):
    loop = ota_bench.LOOP.format(vdd=vdd, vcm=vdd / 2, ibias=ibias, load=load)
    body = parallel(loop, units)
    lines = [".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return f"* {CELL} {title}\n{header}\n{cell}\n{body}\n" + "\n".join(lines) + "\n"


def op_control(shift=0.0):
    """.op with OUT moved by shift from VCM through the loop's DC source."""
    prints = [f"print @n.x1.x{name}.nsg13_hv_{kind}[{quantity}]"
              for name, kind in SIGNAL_PATH.items() for quantity in QUANTITIES]
    return [f"alter vshift dc={shift:.6f}", "op", "print v(out)", *prints]


AC_CONTROL = ["ac dec 50 0.1 1e9", "let gain = vdb(out)", "let phase = 180/pi*cph(v(out))",
              "wrdata gain.txt gain phase"]


# measurements
def parse_op(output):
    """Operating point of every signal-path device, and v(out)."""
    values = {}
    for match in re.finditer(r"^@n\.x1\.x(\w+)\.nsg13_hv_\w+\[(\w+)\]\s*=\s*(\S+)\s*$", output, re.M):
        try:
            number = float(match.group(3))
        except ValueError:
            raise MarginError(f"unreadable value {match.group(3)!r} for {match.group(1)}[{match.group(2)}]") from None
        if not math.isfinite(number):
            raise MarginError(f"{match.group(1)}[{match.group(2)}] is {number}")
        values.setdefault(match.group(1), {})[match.group(2)] = number
    for name in SIGNAL_PATH:
        missing = [quantity for quantity in QUANTITIES if quantity not in values.get(name, {})]
        if missing:
            raise MarginError(f"operating point of {name} lacks {', '.join(missing)}")
    out = re.findall(r"^v\(out\)\s*=\s*(\S+)\s*$", output, re.M)
    if len(out) != 1:
        raise MarginError(f"operating point gives {len(out)} values of v(out)")
    return values, float(out[0])


def saturation_margins(op):
    """Vds - Vdsat of every signal-path device, in V, with PSP's own saturation voltage (vdss)."""
    return {name: abs(op[name]["vds"]) - abs(op[name]["vdss"]) for name in SIGNAL_PATH}


def least(values):
    if not values:
        raise MarginError("nothing to compare")
    name = min(values, key=values.get)
    return name, values[name]


def fold_ratio(op):
    """Current of the weaker sink over the tail current."""
    tail = abs(op["tail"]["ids"])
    if tail == 0:
        raise MarginError("the tail carries no current")
    return min(abs(op["sink_l"]["ids"]), abs(op["sink_r"]["ids"])) / tail


def loop_gain(path):
    """Unity-gain frequency and phase margin from the wrdata file of an AC run of the loop."""
    frequency, gain, phase = read_columns(path, 3)
    return measure.unity_gain(frequency, gain, phase)


def hand_ugf(op, load):
    """gm of one input device over the load, the single-pole estimate."""
    return op["in_p"]["gm"] / (2 * math.pi * load)


def load_name(units, load):
    return f"{units}x_{f'{load * 1e12:g}'.replace('.', 'p')}pf"


# runs
def run_corner(corner, cell, folder, operating_point=True):
    header = spice.corner_header(corner)
    vdd = float(corner["vdd"])
    ibias = ota_bench.unit_current()
    folder = pathlib.Path(folder)
    results = {}
    if operating_point:
        results.update(run_op(header, cell, vdd, ibias, folder))

    for units, loads in LOADS.items():
        for load in loads:
            name = load_name(units, load)
            run_folder = folder / name
            spice.run(loop_deck(f"{units} units into {load * 1e12:g} pF", header, cell, vdd, ibias, load, units,
                                AC_CONTROL), run_folder, "gain")
            ugf, margin = loop_gain(run_folder / "gain.txt")
            results[f"ugf_{name}_khz"] = ugf * 1e-3
            results[f"phase_margin_{name}_deg"] = margin
    return results


def run_op(header, cell, vdd, ibias, folder):
    results = {}
    output = spice.run(loop_deck("operating point", header, cell, vdd, ibias, OP_LOAD, 1, op_control()),
                       folder, "op")
    op, out = parse_op(output)
    results["out_v"] = out
    results["i_tail_ua"] = abs(op["tail"]["ids"]) * 1e6
    results["i_sink_l_ua"] = abs(op["sink_l"]["ids"]) * 1e6
    results["i_sink_r_ua"] = abs(op["sink_r"]["ids"]) * 1e6
    results["fold_ratio"] = fold_ratio(op)
    margins = saturation_margins(op)
    for name, margin in margins.items():
        results[f"saturation_margin_{name}_mv"] = margin * 1e3
    results["saturation_margin_least_mv"] = least(margins)[1] * 1e3
    results["hand_ugf_1x_10pf_khz"] = hand_ugf(op, HAND_LOAD) * 1e-3

    # the same devices with OUT at the low end of the swing that the filter asks for
    output = spice.run(loop_deck("operating point, low output", header, cell, vdd, ibias, OP_LOAD, 1,
                                 op_control(LOW_OUT - vdd / 2)), folder, "op_low")
    op, out = parse_op(output)
    results["low_out_v"] = out
    for name, margin in saturation_margins(op).items():
        results[f"low_saturation_margin_{name}_mv"] = margin * 1e3
    return results


def main(argv=None):
    parser = cli.Parser(prog="benches/ota_margins.py")
    parser.add_argument("--corner", action="append", help="corner of the limits file, repeatable; all if not given")
    parser.add_argument("--netlist", help="OTA netlist, rendered from design/sizing.toml if not given")
    parser.add_argument("--stability-only", action="store_true",
                        help="skip the operating point, which needs the device names of the schematic")
    parser.add_argument("--dir", default="build/bench/ota_margins")
    try:
        args = parser.parse_args(argv)
        names = args.corner or list(spice.corners())
        table = {name: spice.corner(name) for name in names}
        if args.netlist:
            cell = pathlib.Path(args.netlist).read_text()
        else:
            cell = netlist.render(CELL, design.ROOT / "design" / "sizing.toml", design.ROOT / "cells")
        results = {name: run_corner(table[name], cell, pathlib.Path(args.dir) / name, not args.stability_only)
                   for name in names}
    except (cli.UsageError, OSError, MarginError, design.DesignError, measure.MeasureError,
            ota_bench.BenchError, spice.SimulationError) as error:
        return cli.fail("ota margins failed", error)
    for corner, figures in results.items():
        for name, value in figures.items():
            print(f"{corner}.{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

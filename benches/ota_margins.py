#!/usr/bin/env python3
"""Fold ratio, saturation margins and phase margin into small loads of a position OTA, outside sign-off."""
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hoybq import cli, design, netlist  # noqa: E402
from hoybq.simulation import measure, ota_bench, spice  # noqa: E402
from hoybq.simulation.ota_bench import read_columns  # noqa: E402

CELL = "hoybq_ota"
SIGNAL_PATH = {
    "in_p": "pmos", "in_n": "pmos", "tail": "pmos",
    "sink_l": "nmos", "sink_r": "nmos", "ncas_l": "nmos", "ncas_r": "nmos",
    "pcas_l": "pmos", "pcas_r": "pmos", "mir_l": "pmos", "mir_r": "pmos",
}
QUANTITIES = ("ids", "vds", "vdss", "gm")
LOADS = (0.1e-12, 0.5e-12, 1e-12, 2e-12, 10e-12)
HAND_LOAD = 10e-12
OP_LOAD = 10e-12
LOW_OUT = 0.4


class MarginError(Exception):
    pass


# decks
def loop_deck(title, header, cell, vdd, ibias, load, control, name=CELL):
    """The ota bench's loop around the cell netlist (cell) of the position OTA called name."""
    body = ota_bench.LOOP.format(vdd=vdd, vcm=vdd / 2, ibias=ibias, load_line=f"Cl out 0 {load}", cell=name)
    lines = [".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return f"* {name} {title}\n{header}\n{cell}\n{body}\n" + "\n".join(lines) + "\n"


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


def load_name(load):
    return f"{f'{load * 1e12:g}'.replace('.', 'p')}pf"


# runs
def run_corner(corner, cell, folder, operating_point=True, name=CELL):
    header = spice.corner_header(corner)
    vdd = float(corner["vdd"])
    ibias = ota_bench.unit_current()
    folder = pathlib.Path(folder)
    results = {}
    if operating_point:
        results.update(run_op(header, cell, vdd, ibias, folder, name))

    for load in LOADS:
        run_folder = folder / load_name(load)
        spice.run(loop_deck(f"into {load * 1e12:g} pF", header, cell, vdd, ibias, load, AC_CONTROL, name),
                  run_folder, "gain")
        ugf, margin = loop_gain(run_folder / "gain.txt")
        results[f"ugf_{load_name(load)}_khz"] = ugf * 1e-3
        results[f"phase_margin_{load_name(load)}_deg"] = margin
    return results


def run_op(header, cell, vdd, ibias, folder, name=CELL):
    results = {}
    output = spice.run(loop_deck("operating point", header, cell, vdd, ibias, OP_LOAD, op_control(), name),
                       folder, "op")
    op, out = parse_op(output)
    results["out_v"] = out
    results["i_tail_ua"] = abs(op["tail"]["ids"]) * 1e6
    results["i_sink_l_ua"] = abs(op["sink_l"]["ids"]) * 1e6
    results["i_sink_r_ua"] = abs(op["sink_r"]["ids"]) * 1e6
    results["fold_ratio"] = fold_ratio(op)
    margins = saturation_margins(op)
    for device, margin in margins.items():
        results[f"saturation_margin_{device}_mv"] = margin * 1e3
    results["saturation_margin_least_mv"] = least(margins)[1] * 1e3
    results["hand_ugf_10pf_khz"] = hand_ugf(op, HAND_LOAD) * 1e-3

    # the same devices with OUT at the low end of the swing that the filter asks for
    output = spice.run(loop_deck("operating point, low output", header, cell, vdd, ibias, OP_LOAD,
                                 op_control(LOW_OUT - vdd / 2), name), folder, "op_low")
    op, out = parse_op(output)
    results["low_out_v"] = out
    for device, margin in saturation_margins(op).items():
        results[f"low_saturation_margin_{device}_mv"] = margin * 1e3
    return results


def main(argv=None):
    parser = cli.Parser(prog="benches/ota_margins.py")
    parser.add_argument("--corner", action="append", help="corner of the limits file, repeatable; all if not given")
    parser.add_argument("--cell", default=CELL, help="the position OTA: hoybq_ota, or hoybq_ota_xN of N cores")
    parser.add_argument("--netlist", help="netlist of that cell, rendered from design/sizing.toml if not given")
    parser.add_argument("--stability-only", action="store_true",
                        help="skip the operating point, which needs the device names of the schematic")
    parser.add_argument("--dir", default="build/bench/ota_margins",
                        help="run folder, one subfolder a cell and corner (default build/bench/ota_margins)")
    try:
        args = parser.parse_args(argv)
        names = args.corner or list(spice.corners())
        table = {name: spice.corner(name) for name in names}
        ota_bench.position_cell(args.cell)
        if args.netlist:
            cell = design.text(args.netlist)
        else:
            cell = netlist.render(args.cell, design.ROOT / "design" / "sizing.toml", design.ROOT / "cells")
        results = {name: run_corner(table[name], cell, pathlib.Path(args.dir) / args.cell / name,
                                    not args.stability_only, args.cell)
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

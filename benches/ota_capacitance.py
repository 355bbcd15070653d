#!/usr/bin/env python3
"""Unity-gain frequency into 10 pF and the capacitance at INN and OUT of a position OTA, for the chain model."""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hoybq import cli, design  # noqa: E402
from hoybq.simulation import bench, measure, merge, ota_bench, spice  # noqa: E402

LOAD = 10e-12
PROBE_HZ = (1e3, 5.5e3, 1e4)
FLAT = 0.01  # the probe frequencies must read the same capacitance within this share

# The loop closes at DC only, through 1e13 H, as in the ota bench. A node held at AC ground sits on 1 F, and
# the probed node takes 1 V of AC from a source in series, whose current gives its admittance.
HOLDS = {
    "input": """Lfb out shift 1e13
Vshift shift held 0
Chold held 0 1
Cout out 0 1
Vprobe held inn dc 0 ac 1""",
    "output": """Lfb held shift 1e13
Vshift shift inn 0
Cinn inn 0 1
Chold held 0 1
Vprobe held out dc 0 ac 1""",
}


class CapacitanceError(Exception):
    pass


def supplies(vdd, ibias):
    return f"""Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ib {ibias}
Vcm cm 0 {vdd / 2}"""


def gain_deck(header, netlist, vdd, ibias, cell):
    body = ota_bench.LOOP.format(vdd=vdd, vcm=vdd / 2, ibias=ibias, load_line=f"Cl out 0 {LOAD}", cell=cell)
    return f"""* {cell} open-loop gain into {LOAD * 1e12:g} pF
{header}
{netlist}
{body}
.control
set wr_singlescale
set wr_vecnames
ac dec 50 0.1 1e9
let gain = vdb(out)
let phase = 180/pi*cph(v(out))
wrdata gain.txt gain phase
.endc
.end
"""


def probe_deck(header, netlist, vdd, ibias, cell, node):
    return f"""* {cell} capacitance at {node}
{header}
{netlist}
{supplies(vdd, ibias)}
X1 cm inn out ib vdd vss {cell}
{HOLDS[node]}
.control
set wr_singlescale
set wr_vecnames
ac lin {len(PROBE_HZ)} {PROBE_HZ[0]} {PROBE_HZ[-1]}
let farads = -imag(i(vprobe))/(2*pi*real(frequency))
wrdata {node}.txt farads
.endc
.end
"""


def capacitance(path, node):
    """Capacitance (F) from a probe's wrdata file, refused unless every frequency reads it within FLAT."""
    frequency, farads = bench.read_columns(path, 2)
    if len(farads) != len(PROBE_HZ):
        raise CapacitanceError(f"{path}: {len(farads)} probe frequencies, expected {len(PROBE_HZ)}")
    if not all(math.isfinite(value) and value > 0 for value in farads):
        raise CapacitanceError(f"{path}: the capacitance at {node} is {list(farads)} F, not positive")
    if abs(farads[-1] - farads[0]) > FLAT * farads[0]:
        raise CapacitanceError(f"the capacitance at {node} is {farads[0] * 1e12:.4g} pF at {frequency[0]:g} Hz "
                               f"and {farads[-1] * 1e12:.4g} pF at {frequency[-1]:g} Hz, not one capacitance")
    return float(farads[-1])


def run(header, netlist, vdd, ibias, folder, cell):
    folder = pathlib.Path(folder)
    spice.run(gain_deck(header, netlist, vdd, ibias, cell), folder, "gain")
    frequency, gain, phase = bench.read_columns(folder / "gain.txt", 3)
    ugf, margin = measure.unity_gain(frequency, gain, phase)
    results = {"ugf_10pf_hz": ugf, "phase_margin_10pf_deg": margin}
    for node in HOLDS:
        spice.run(probe_deck(header, netlist, vdd, ibias, cell, node), folder, node)
        results[f"{node}_pf"] = capacitance(folder / f"{node}.txt", node) * 1e12
    return results


def main(argv=None):
    parser = cli.Parser(prog="benches/ota_capacitance.py")
    bench.add_condition_arguments(parser)
    parser.add_argument("--cell", default=ota_bench.CELL, help="the position OTA: hoybq_ota, or hoybq_ota_xN")
    parser.add_argument("--bias", type=float, default=1.0, help="unit current scale, 0.817 the bias tree's least")
    parser.add_argument("--merge", action="store_true", help="merge exactly parallel devices before simulating")
    try:
        args = parser.parse_args(argv)
        if not (math.isfinite(args.bias) and args.bias > 0):
            raise cli.UsageError(f"benches/ota_capacitance.py: --bias must be a positive number, not {args.bias:g}")
        cores = ota_bench.position_cell(args.cell)
        header, netlist, vdd, folder = bench.conditions(args, args.cell, "ota_capacitance")
        if args.merge:
            netlist = merge.merge(netlist)
        results = {"cores": cores}
        ibias = ota_bench.unit_current(args.sizing) * args.bias
        results.update(run(header, netlist, vdd, ibias, pathlib.Path(folder) / args.cell, args.cell))
    except (cli.UsageError, OSError, CapacitanceError, bench.BenchError, design.DesignError, measure.MeasureError,
            merge.MergeError, spice.SimulationError) as error:
        return cli.fail("ota capacitance failed", error)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

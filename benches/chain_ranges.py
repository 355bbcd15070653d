#!/usr/bin/env python3
"""Lowest and highest output of every OTA position in phase 2 over the band, from the chain model."""
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hoybq import cli, design  # noqa: E402
from hoybq.flow import allocate, chain_model  # noqa: E402
from hoybq.simulation import chain  # noqa: E402


def main(argv=None):
    parser = cli.Parser(prog="benches/chain_ranges.py")
    parser.add_argument("--capacitors", default="design/capacitors.toml",
                        help="allocation that gives the capacitors and the cores of every position")
    parser.add_argument("--bias", type=cli.finite, default=0.817, help="unit gm and tail current scale")
    parser.add_argument("--duty", type=cli.finite, default=chain.DUTY, help="CLK duty, phase 1 is the short phase")
    parser.add_argument("--vdd", type=cli.finite, default=3.0, help="V; the outputs are given around VDD/2")
    parser.add_argument("--start", type=cli.finite, default=300.0, help="lowest frequency in Hz")
    parser.add_argument("--stop", type=cli.finite, default=3400.0, help="highest frequency in Hz")
    parser.add_argument("--step", type=cli.finite, default=50.0, help="frequency step in Hz")
    try:
        args = parser.parse_args(argv)
        if not args.bias > 0:
            raise chain_model.ModelError(f"--bias must be positive, not {args.bias:g}")
        if not args.vdd > 0:
            raise chain_model.ModelError(f"--vdd must be positive, not {args.vdd:g}")
        if not (args.step > 0 and 0 < args.start <= args.stop):
            raise chain_model.ModelError(f"--start {args.start:g}, --stop {args.stop:g} and --step {args.step:g} "
                                         f"give no frequencies")
        frequencies = numpy.arange(args.start, args.stop + args.step / 2, args.step)
        sections, units = chain.load(args.capacitors)
        ota = allocate.unit_ota()
        model = chain_model.Chain([caps for _, caps in sections], units, ota["gm"] * args.bias,
                                  ota["tail"] * args.bias, allocate.PIN_LOAD, ota["own"], duty=args.duty)
        found = chain_model.phase_2_extremes(model, frequencies, allocate.INPUT_PEAK)
    except (cli.UsageError, chain.ChainError, chain_model.ModelError, design.DesignError, OSError) as error:
        return cli.fail("benches/chain_ranges.py", error)

    middle = args.vdd / 2
    print(f"bias = {args.bias:g}")
    print(f"duty = {args.duty:g}")
    print(f"frequencies_hz = {frequencies[0]:g} to {frequencies[-1]:g} by {args.step:g}")
    for name, sides in found.items():
        tag = chain.label(name)
        for side in ("low", "high"):
            volts, frequency = sides[side]
            print(f"phase2_{side}_v_{tag} = {middle + volts:.4g} at {frequency:g} Hz")
    return 0


if __name__ == "__main__":
    sys.exit(main())

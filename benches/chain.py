#!/usr/bin/env python3
"""Phase-end error of every OTA position with the whole cascade at transistor level."""
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hoybq import cli, design  # noqa: E402
from hoybq.simulation import chain, ota_bench, spice  # noqa: E402

SETTINGS = {"accurate": chain.ACCURATE, "tight": chain.TIGHT}


def measured_periods(count, frequency):
    """Periods to measure: half a cycle of the input and one more, so every position's largest step is in."""
    if count is None:
        count = math.ceil(chain.CLOCK_HZ / (2 * frequency)) + 1
    if count < 2:
        raise chain.ChainError(f"--periods must be at least 2, not {count}")
    return list(range(chain.WARM_PERIODS, chain.WARM_PERIODS + count))


def chosen_setting(args):
    setting = dict(SETTINGS[args.setting])
    for name in ("reltol", "maxstep"):
        value = getattr(args, name)
        if value is not None:
            if not value > 0:
                raise chain.ChainError(f"--{name} must be positive, not {value:g}")
            setting[name] = value
    return setting


def report(values):
    for name, value in values:
        print(f"{name} = {value}")


def main(argv=None):
    parser = cli.Parser(prog="benches/chain.py")
    chain.add_condition_arguments(parser)
    parser.add_argument("--gap", type=cli.finite, default=chain.GAP * 1e6, help="non-overlap gap in us")
    parser.add_argument("--frequency", type=cli.finite, help="Hz; the loudest frequency of the allocation if not given")
    parser.add_argument("--periods", type=int, help="periods to measure; half a cycle and one if not given")
    parser.add_argument("--capacitors", default="design/capacitors.toml",
                        help="allocation that gives the capacitors and the cores of every position")
    parser.add_argument("--sizing", default=design.SIZING, help="sizing to render the position OTAs from")
    parser.add_argument("--setting", choices=sorted(SETTINGS), default="accurate",
                        help="reltol and maxstep of the transistor runs (default accurate)")
    parser.add_argument("--reltol", type=cli.finite, help="in place of the setting's")
    parser.add_argument("--maxstep", type=cli.finite, help="s, in place of the setting's")
    parser.add_argument("--band", type=cli.finite, default=0.1, help="settling band in %% of the step for settle_us")
    parser.add_argument("--dir", help="run folder of this worker")
    try:
        args = parser.parse_args(argv)
        if not args.band > 0:
            raise chain.ChainError(f"--band must be positive, not {args.band:g}")
        clock = chain.Clock(duty=args.duty, gap=args.gap * 1e-6)
        current = chain.bias_current(args.bias, ota_bench.unit_current(args.sizing))
        sections, units = chain.load(args.capacitors)
        corner = chain.condition(args, "benches/chain.py")
        header = spice.corner_header(corner)
        vdd = spice.number(corner["vdd"], "corner", "vdd")
        loudest, position = chain.loudest(sections)
        frequency = chain.checked_frequency(loudest if args.frequency is None else args.frequency)
        measured = measured_periods(args.periods, frequency)
        otas = chain.cells(units, args.sizing)
        bench = chain.Chain(sections, units, clock, frequency, vdd, current)
        folder = pathlib.Path(args.dir or f"build/bench/chain/{corner['name']}_bias{args.bias:g}")
        setting = chosen_setting(args)

        state, ideal, steady_cpu = chain.steady_state(bench, folder / "steady", extra=measured[-1] + 1)
        normal, settled, phases, cpu = chain.measure(bench, header, otas, state, chain.STEADY_PERIODS, measured, folder,
                                             setting)
        names = [name for name, _, _ in chain.outputs(len(sections))]
        found = chain.settling_errors(normal, settled, measured, names)
        steps = [found[name]["step"] for name in names]
        startup = chain.departure(normal, ideal, steps)
        times = chain.settle_times(phases, settled, steps, args.band / 100)
    except (cli.UsageError, chain.ChainError, design.DesignError, spice.SimulationError, OSError) as error:
        return cli.fail("benches/chain.py", error)

    worst = max(names, key=lambda name: found[name]["percent"])
    start = int(numpy.argmax(startup))
    lines = [("corner", corner["name"]), ("bias", f"{args.bias:g}"), ("frequency_hz", f"{frequency:g}"),
             ("loudest_position", chain.label(position)), ("phase1_us", f"{clock.first * 1e6:.4g}"),
             ("band_pct", f"{args.band:g}"), ("reltol", f"{setting['reltol']:g}"), ("maxstep_ns", f"{setting['maxstep'] * 1e9:g}"),
             ("periods_measured", f"{len(measured)}")]
    for name in names:
        tag = chain.label(name)
        lines += [(f"step_mv_{tag}", f"{found[name]['step'] * 1e3:.4g}"),
                  (f"error_uv_{tag}", f"{found[name]['error'] * 1e6:.4g}"),
                  (f"error_pct_{tag}", f"{found[name]['percent']:.4g}"),
                  (f"error_period_{tag}", f"{found[name]['period']}"),
                  (f"settle_us_{tag}", f"{times[names.index(name)] * 1e6:.4g}")]
    lines += [("worst_error_pct", f"{found[worst]['percent']:.4g}"), ("worst_position", chain.label(worst)),
              ("start_departure_pct", f"{startup[start]:.3g}"),
              ("start_departure_position", chain.label(names[start])),
              ("cpu_s_steady", f"{steady_cpu:.1f}")]
    lines += [(f"cpu_s_{run}", f"{seconds:.1f}") for run, seconds in cpu.items()]
    report(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())

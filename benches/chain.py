#!/usr/bin/env python3
"""Phase-end error of every OTA position with the whole cascade at transistor level."""
import math
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hoybq import cli, design  # noqa: E402
from hoybq.flow import chain_model  # noqa: E402
from hoybq.simulation import chain, measure, ota_bench, spice  # noqa: E402
from hoybq.simulation.bench import BenchError  # noqa: E402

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


def excursion_lines(past, found, instants):
    """One line for every excursion past the swing, with how far past, where it peaks ((period, seconds from
    the rise of its phase) in instants), and the phase-end error of its position and phase against the
    accuracy that the allocation settles every position to."""
    if len(instants) != len(past):
        raise chain.ChainError(f"{len(instants)} instants for {len(past)} excursions")
    limit = 100 * chain_model.BAND
    lines = [("excursions", f"{len(past)}")]
    for number, ((name, phase, side, value, edge), (period, seconds)) in enumerate(zip(past, instants), 1):
        error = found[phase][name]
        verdict = "within" if error["percent"] <= limit else "past"
        lines.append((f"excursion_{number}",
                      f"{chain.label(name)} phase {phase} {side} {value:.4g} V past {edge:.4g} V by "
                      f"{abs(value - edge) * 1e3:.4g} mV at {seconds * 1e6:.3g} us from the rise of phase {phase} "
                      f"in period {period}, phase-end error {error['error'] * 1e6:.4g} uV "
                      f"({error['percent']:.4g} % of the step, {verdict} {limit:g} %)"))
    return lines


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
    parser.add_argument("--workers", type=int, default=chain.WORKERS,
                        help="ngspice runs at once, each in a folder of its own")
    parser.add_argument("--dir", help="run folder of this worker")
    parser.add_argument("--reread", action="store_true",
                        help="read the runs made earlier in --dir from the same decks instead of running ngspice")
    try:
        args = parser.parse_args(argv)
        if not args.band > 0:
            raise chain.ChainError(f"--band must be positive, not {args.band:g}")
        if args.workers < 1:
            raise chain.ChainError(f"--workers must be at least 1, not {args.workers}")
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
        folder = pathlib.Path(args.dir or f"build/bench/chain/{corner['name']}_bias{args.bias:g}_duty{args.duty:g}")
        setting = chosen_setting(args)

        low, high = chain.swing(header, vdd, current, folder / "swing", args.sizing, args.reread)
        state, ideal, steady_cpu = chain.steady_state(bench, folder / "steady", extra=measured[-1] + 1,
                                                      reuse=args.reread)
        runs = chain.measure(bench, header, otas, state, chain.STEADY_PERIODS, measured, folder, setting,
                             args.workers, args.reread)
        names = [name for name, _, _ in chain.outputs(len(sections))]
        found = {1: chain.settling_errors(runs.ends[1], runs.settled[1], measured, names)}
        steps = {name: found[1][name]["step"] for name in names}
        found[2] = chain.phase_errors(runs.ends[2], runs.settled[2], measured, names, steps)
        largest = [steps[name] for name in names]
        times = {phase: chain.settle_times(runs.phases[phase], runs.settled[phase], largest, args.band / 100)
                 for phase in (1, 2)}
        startup = chain.departure(runs.ends[1], ideal, largest)
        reached = chain.extremes(runs.data, runs.timing, measured)
        past = chain.excursions(reached, names, low, high)
        instants = [chain.reached_at(runs.data, runs.timing, measured, phase, names.index(name), side)
                    for name, phase, side, _, _ in past]
    except (cli.UsageError, chain.ChainError, design.DesignError, spice.SimulationError, BenchError,
            measure.MeasureError, OSError) as error:
        return cli.fail("benches/chain.py", error)

    start = int(numpy.argmax(startup))
    lines = [("corner", corner["name"]), ("bias", f"{args.bias:g}"), ("duty", f"{args.duty:g}"),
             ("frequency_hz", f"{frequency:g}"), ("loudest_position", chain.label(position)),
             ("phase1_us", f"{clock.first * 1e6:.4g}"), ("phase2_us", f"{clock.second * 1e6:.4g}"),
             ("band_pct", f"{args.band:g}"), ("reltol", f"{setting['reltol']:g}"),
             ("maxstep_ns", f"{setting['maxstep'] * 1e9:g}"), ("periods_measured", f"{len(measured)}"),
             ("swing_low_v", f"{low:.4g}"), ("swing_high_v", f"{high:.4g}")]
    for column, name in enumerate(names):
        tag = chain.label(name)
        lines.append((f"step_mv_{tag}", f"{steps[name] * 1e3:.4g}"))
        for phase in (1, 2):
            error = found[phase][name]
            lows, highs = reached[phase]
            lines += [(f"phase{phase}_error_uv_{tag}", f"{error['error'] * 1e6:.4g}"),
                      (f"phase{phase}_error_pct_{tag}", f"{error['percent']:.4g}"),
                      (f"phase{phase}_error_period_{tag}", f"{error['period']}"),
                      (f"phase{phase}_settle_us_{tag}", f"{times[phase][column] * 1e6:.4g}"),
                      (f"phase{phase}_low_v_{tag}", f"{lows[column]:.4g}"),
                      (f"phase{phase}_high_v_{tag}", f"{highs[column]:.4g}")]
    for phase in (1, 2):
        worst = max(names, key=lambda name: found[phase][name]["percent"])
        lines += [(f"phase{phase}_worst_error_pct", f"{found[phase][worst]['percent']:.4g}"),
                  (f"phase{phase}_worst_position", chain.label(worst))]
    lines += excursion_lines(past, found, instants)
    lines += [("start_departure_pct", f"{startup[start]:.3g}"),
              ("start_departure_position", chain.label(names[start]))]
    if args.reread:
        lines.append(("runs", f"read again from {folder}"))
    else:
        lines.append(("cpu_s_steady", f"{steady_cpu:.1f}"))
        lines += [(f"cpu_s_{run}", f"{seconds:.1f}") for run, seconds in runs.cpu.items()]
    report(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())

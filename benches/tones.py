#!/usr/bin/env python3
"""Gain and phase error of the whole cascade at full-level tones against K(z) of its capacitors."""
import concurrent.futures
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hoybq import cli, design  # noqa: E402
from hoybq.flow import allocate  # noqa: E402
from hoybq.simulation import chain, ota_bench, spice, tones  # noqa: E402

PROG = "benches/tones.py"
FREQUENCIES = (420.0, 830.0, 1300.0, 2000.0, 3950.0)


def positive(name, value):
    if not value > 0:
        raise tones.ToneError(f"--{name} must be positive, not {value:g}")
    return value


def chosen_setting(args, base):
    setting = dict(base)
    for name in ("reltol", "maxstep"):
        value = getattr(args, name)
        if value is not None:
            setting[name] = positive(name, value)
    return setting


def chosen_sections(sections, units, picked):
    """The sections at these cascade positions, alone, with the OTA counts of their own positions."""
    if not picked:
        return sections, units
    if len(set(picked)) != len(picked) or any(not 1 <= index <= len(sections) for index in picked):
        raise tones.ToneError(f"--sections must name distinct positions 1 to {len(sections)}, not {picked}")
    kept = [sections[index - 1] for index in sorted(picked)]
    renamed = {"hold": units["hold"]}
    for new, old in enumerate(sorted(picked), 1):
        for ground in (1, 2):
            renamed[f"s{new}.{ground}"] = units[f"s{old}.{ground}"]
    return kept, renamed


def label(frequency):
    return f"{frequency:g}".replace(".", "p")


# one tone a worker
def ideal_tone(bench, skip, record, folder, refit):
    periods = chain.STEADY_PERIODS + skip + record
    ends, indices, cpu = tones.ideal_run(bench, periods, folder, refit)
    rest = tones.window(ends, indices, skip, record)
    steady = tones.window(ends, indices, chain.STEADY_PERIODS + skip, record)
    return {"steady": steady, "rest": rest, "cpu": cpu, "periods": periods}


def transistor_tone(bench, header, otas, skip, record, folder, setting, refit):
    ends, indices, steady_cpu, cpu = tones.transistor_run(bench, header, otas, skip + record, folder, setting,
                                                          refit)
    return {"steady": tones.window(ends, indices, skip, record), "cpu": cpu, "steady_cpu": steady_cpu,
            "periods": skip + record}


def run_all(jobs, workers):
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {frequency: pool.submit(*job) for frequency, job in jobs.items()}
        try:
            return {frequency: future.result() for frequency, future in futures.items()}
        except Exception:
            pool.shutdown(cancel_futures=True)
            raise


def figures(frequency, record, tag, sections, poles, level):
    values, indices = record
    found = tones.fit(values, indices, frequency, poles, level)
    wanted = tones.reference(sections, frequency)
    name = label(frequency) if not tag else f"{tag}_{label(frequency)}"
    error = tones.error_db(found.gain, wanted)
    lines = [(f"reference_db_{name}", f"{20 * numpy.log10(abs(wanted)):.6f}"),
             (f"error_db_{name}", f"{error:.5f}"),
             (f"phase_error_deg_{name}", f"{tones.phase_error_deg(found.gain, wanted):.5f}"),
             (f"residual_uv_{name}", f"{found.residual * 1e6:.4g}"),
             (f"condition_{name}", f"{found.condition:.3g}")]
    return error, lines


def main(argv=None):
    parser = cli.Parser(prog=PROG)
    chain.add_condition_arguments(parser)
    parser.add_argument("--frequency", type=cli.finite, nargs="+", default=list(FREQUENCIES), help="Hz, one or more")
    parser.add_argument("--level", type=cli.finite, default=allocate.INPUT_PEAK, help="V peak of the tone at IN")
    parser.add_argument("--ideal", action="store_true", help="the VCVS deck with ideal switches instead")
    parser.add_argument("--vcvs-gain", type=cli.finite, default=chain.VCVS_GAIN, help="gain of the VCVS amplifiers")
    parser.add_argument("--periods", type=int, help="periods fitted after the skipped ones; by default the "
                        "shortest well-conditioned record of each tone")
    parser.add_argument("--skip", type=int, default=tones.SKIP, help="periods left out of the fit at the start")
    parser.add_argument("--sections", type=int, nargs="+", help="cascade positions to run alone, all if not given")
    parser.add_argument("--capacitors", default="design/capacitors.toml",
                        help="allocation that gives the capacitors and the cores of every position")
    parser.add_argument("--sizing", default=design.SIZING, help="sizing to render the position OTAs from")
    parser.add_argument("--reltol", type=cli.finite, help="in place of the deck's own")
    parser.add_argument("--maxstep", type=cli.finite, help="s, in place of the deck's own")
    parser.add_argument("--rshunt", type=cli.finite, help="ohm from every node of the transistor deck to ground")
    parser.add_argument("--cshunt", type=cli.finite, help="F from every node of the transistor deck to ground")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at once, one a tone")
    parser.add_argument("--dir", help="run folder of this worker")
    parser.add_argument("--refit", action="store_true",
                        help="fit the data of an earlier run in --dir with the same options, running nothing")
    try:
        args = parser.parse_args(argv)
        if args.skip < 0:
            raise tones.ToneError(f"--skip must be 0 or more, not {args.skip}")
        if args.periods is not None and args.periods < 1:
            raise tones.ToneError(f"--periods must be at least 1, not {args.periods}")
        if args.workers < 1:
            raise tones.ToneError(f"--workers must be at least 1, not {args.workers}")
        frequencies = [tones.checked_frequency(frequency) for frequency in args.frequency]
        if len(set(frequencies)) != len(frequencies):
            raise tones.ToneError("--frequency names a tone twice")
        positive("level", args.level)
        positive("vcvs-gain", args.vcvs_gain)
        shunts = {name: positive(name, getattr(args, name)) for name in ("rshunt", "cshunt")
                  if getattr(args, name) is not None}
        clock = chain.Clock(duty=args.duty)
        current = chain.bias_current(args.bias, ota_bench.unit_current(args.sizing))
        sections, units = chosen_sections(*chain.load(args.capacitors), args.sections)
        corner = chain.condition(args, PROG)
        header = spice.corner_header(corner)
        vdd = spice.number(corner["vdd"], "corner", "vdd")
        setting = chosen_setting(args, chain.IDEAL if args.ideal else chain.ACCURATE)
        poles = tones.designed_poles(sections)
        kind = "ideal" if args.ideal else f"{corner['name']}_bias{args.bias:g}"
        folder = pathlib.Path(args.dir or f"build/bench/tones/{kind}_duty{args.duty:g}")

        # refuse a record that cannot be fitted before anything runs
        records = {}
        for frequency in frequencies:
            records[frequency] = args.periods or tones.record_for(frequency, poles)
            tones.fit(numpy.zeros(records[frequency]), chain.STEADY_PERIODS + numpy.arange(records[frequency]),
                      frequency, poles, args.level)

        jobs = {}
        for frequency in frequencies:
            # the steady state that starts a transistor deck comes from the VCVS deck at its own setting
            bench = tones.ToneChain(sections, units, clock, frequency, vdd, current, level=args.level,
                                    gain=args.vcvs_gain, ideal_setting=setting if args.ideal else chain.IDEAL,
                                    shunts=shunts)
            where = folder / f"{label(frequency)}hz"
            if args.refit:
                tones.earlier_run(where, args.ideal)
            if args.ideal:
                jobs[frequency] = (ideal_tone, bench, args.skip, records[frequency], where, args.refit)
            else:
                otas = chain.cells(units, args.sizing)
                jobs[frequency] = (transistor_tone, bench, header, otas, args.skip, records[frequency], where,
                                   setting, args.refit)
        found = run_all(jobs, args.workers)

        lines = [("corner", "ideal" if args.ideal else corner["name"]), ("bias", f"{args.bias:g}"),
                 ("duty", f"{args.duty:g}"), ("level_v", f"{args.level:g}"),
                 ("sections", " ".join(str(index) for index in (args.sections or range(1, len(sections) + 1)))),
                 ("reltol", f"{setting['reltol']:g}"), ("maxstep_ns", f"{setting['maxstep'] * 1e9:g}"),
                 ("skip", f"{args.skip}")]
        if args.ideal:
            lines.append(("vcvs_gain", f"{args.vcvs_gain:g}"))
        lines += [(name, f"{value:g}") for name, value in shunts.items()]
        if args.refit:
            lines.append(("refit", "yes"))
        swing = max(tones.peaks(sections, args.level).values())
        lines.append(("swing_peak_v", f"{swing:.4g}"))
        errors, rest = {}, {}
        for frequency in frequencies:
            result = found[frequency]
            errors[frequency], shown = figures(frequency, result["steady"], "", sections, poles, args.level)
            lines += shown
            if args.ideal:
                rest[frequency], shown = figures(frequency, result["rest"], "rest", sections, poles, args.level)
                lines += shown
            lines.append((f"periods_{label(frequency)}", f"{records[frequency]}"))
            if args.refit:
                continue
            lines.append((f"cpu_s_{label(frequency)}", f"{result['cpu']:.1f}"))
            if not args.ideal:
                lines += [(f"cpu_s_steady_{label(frequency)}", f"{result['steady_cpu']:.1f}"),
                          (f"cpu_s_period_{label(frequency)}", f"{result['cpu'] / result['periods']:.2f}")]
        hz, error = tones.worst(errors)
        lines += [("worst_error_db", f"{error:.5f}"), ("worst_error_hz", f"{hz:g}")]
        if args.ideal:
            hz, error = tones.worst(rest)
            lines += [("worst_error_db_rest", f"{error:.5f}"), ("worst_error_hz_rest", f"{hz:g}")]
    except (cli.UsageError, tones.ToneError, chain.ChainError, design.DesignError, spice.SimulationError,
            OSError) as error:
        return cli.fail(PROG, error)

    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

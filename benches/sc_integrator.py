#!/usr/bin/env python3
"""Per-period cost and phase-end error of a transient of a position OTA in a damped SC integrator."""
import functools
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hoybq import clock, cli, design, netlist  # noqa: E402
from hoybq.simulation import merge, ota_bench, settling, spice  # noqa: E402

# the macro's period, gap and edges, with two equal phases
TIMING = clock.load()
PERIOD = TIMING.period
GAP = TIMING.gap
EDGE = TIMING.edge
SKIP = 5
BEFORE = 10e-9

# reltol 1e-3 is the ngspice default. The accurate setting takes maxstep 750 ns, because 1 us leaves the
# phase ends just over 0.01 % of the step off the reference.
SETTINGS = {
    "default": {"reltol": 1e-3, "maxstep": 200e-9, "tstep": 50e-9},
    "accurate": {"reltol": 1e-5, "maxstep": 750e-9, "tstep": 50e-9},
}
REFERENCE = {"reltol": 1e-6, "maxstep": 20e-9, "tstep": 20e-9}

DECK = """* {cell} in a damped SC integrator
{header}
{netlist}

* transmission gate
.subckt gate a b on onb vdd vss
Xn a on b vss sg13_hv_nmos w=1u l=0.45u ng=1
Xp a onb b vdd sg13_hv_pmos w=2u l=0.4u ng=1
.ends gate

* sources
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Ib vdd ib {ibias}
Vin in 0 sin({vcm} 0.3 1k)

* clock phases
Vp1 p1 0 pulse(0 {vdd} {gap} {edge} {edge} {high} {period})
Vp1b p1b 0 pulse({vdd} 0 {gap} {edge} {edge} {high} {period})
Vp2 p2 0 pulse(0 {vdd} {second} {edge} {edge} {high} {period})
Vp2b p2b 0 pulse({vdd} 0 {second} {edge} {edge} {high} {period})

* sampling capacitor, non-inverting
Xs1 in sa p1 p1b vdd vss gate
Xs2 sa cm p2 p2b vdd vss gate
Xs3 sb cm p1 p1b vdd vss gate
Xs4 sb inn p2 p2b vdd vss gate
Xcs sb sa cap_cmim w=25.8u l=25.8u

* damping capacitor, inverting
Xd1 da cm p1 p1b vdd vss gate
Xd2 da out p2 p2b vdd vss gate
Xd3 db cm p1 p1b vdd vss gate
Xd4 db inn p2 p2b vdd vss gate
Xcd db da cap_cmim w=18.2u l=18.2u

* integrating capacitor
Xci inn out cap_cmim w=51.6u l=51.6u

* OTA and load
X1 cm inn out ib vdd vss {cell}
Cload out 0 2p

* defined start
* Every capacitor node floats at DC with the switches open at t = 0, so without .ic the operating point
* falls back to a transient one that depends on the tolerances under test, and its offset takes about
* 100 periods to decay.
.ic v(sa)={vcm} v(sb)={vcm} v(da)={vcm} v(db)={vcm} v(inn)={vcm} v(out)={vcm}

* control
.options reltol={reltol}
.control
set wr_singlescale
set wr_vecnames
* times to 16 digits, because 11 print two steps near a breakpoint as one instant
set numdgt=15
tran {tstep} {stop} 0 {maxstep}
wrdata out.txt v(out)
.endc
.end
"""


class BenchError(Exception):
    pass


def deck(header, ota, vdd, ibias, periods, setting, cell="hoybq_ota"):
    high = 0.5 * PERIOD - 2 * GAP
    return DECK.format(header=header, netlist=ota, cell=cell, vdd=vdd, vcm=vdd / 2, ibias=ibias, gap=GAP,
                       edge=EDGE, high=high, period=PERIOD, second=0.5 * PERIOD + GAP, stop=periods * PERIOD, **setting)


def phase_ends(periods):
    """Instants just before the integrating phase (p2) of each period starts to fall."""
    fall = 0.5 * PERIOD + GAP + EDGE + (0.5 * PERIOD - 2 * GAP)
    return [k * PERIOD + fall - BEFORE for k in range(periods)]


def run(text, folder):
    """CPU seconds of one ngspice run, and its time and v(out) columns."""
    folder = pathlib.Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(text, folder, "sc_integrator")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    time, out = ota_bench.read_columns(folder / "out.txt", 2)
    return seconds, time, out


def chosen_setting(args):
    setting = dict(SETTINGS[args.setting])
    for name in ("reltol", "maxstep", "tstep"):
        value = getattr(args, name)
        if value is not None:
            if not value > 0:
                raise BenchError(f"--{name} must be positive, not {value:g}")
            setting[name] = value
    return setting


def position_ota(cell):
    template, _, _ = netlist.template_of(cell)
    if template != "hoybq_ota":
        raise BenchError(f"cell {cell!r} is not a position OTA (hoybq_ota or hoybq_ota_xN)")
    return cell


def ota_text(path, cell):
    """The OTA netlist from a file, or rendered from design/sizing.toml."""
    if path is None:
        return netlist.render(cell, design.ROOT / "design" / "sizing.toml", design.ROOT / "cells")
    text = design.text(path)
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, re.I | re.M):
        raise BenchError(f"{path} defines no .subckt {cell}, give its cell with --cell")
    return text


def variants(text, merged, compare):
    """OTA netlists to run, by the suffix of their figures."""
    if compare:
        return {"_unmerged": text, "_merged": merge.merge(text)}
    return {"": merge.merge(text) if merged else text}


def per_period(cost, short, long):
    """ms of CPU a period, the difference of two lengths leaving out the operating point and the start-up."""
    return 1e3 * (cost[long] - cost[short]) / (long - short)


def merge_difference(merged, unmerged, step):
    """Largest phase-end difference of the merged run against the unmerged one, in V and in % of the step."""
    difference, _ = settling.phase_end_error(merged, unmerged, SKIP)
    return difference, 100 * difference / step


def lengths(written, ota, counts, setting, folder):
    """CPU seconds of a run of each length, and the phase-end samples of the last."""
    cost = {}
    for periods in counts:
        cost[periods], time, out = run(written(ota, periods=periods, setting=setting), folder / str(periods))
    return cost, settling.sample(time, out, phase_ends(counts[-1]))


def report(setting, counts, devices, cost, errors, step, compare):
    short, long = counts
    print(f"reltol = {setting['reltol']:g}")
    print(f"maxstep_ns = {setting['maxstep'] * 1e9:g}")
    print(f"tstep_ns = {setting['tstep'] * 1e9:g}")
    if compare:
        print(f"reference = {compare['reference']}")
    for suffix in devices:
        print(f"devices{suffix} = {devices[suffix]}")
        print(f"cpu_s_{short}{suffix} = {cost[suffix][short]:.3f}")
        print(f"cpu_s_{long}{suffix} = {cost[suffix][long]:.3f}")
        print(f"cpu_ms_per_period{suffix} = {per_period(cost[suffix], short, long):.3f}")
    print(f"step_mv = {step * 1e3:.4g}")
    for suffix, error in errors.items():
        print(f"phase_end_error_uv{suffix} = {error * 1e6:.4g}")
        print(f"phase_end_error_pct{suffix} = {100 * error / step:.4g}")
    if compare:
        print(f"merge_difference_uv = {compare['difference'] * 1e6:.4g}")
        print(f"merge_difference_pct = {compare['difference_pct']:.4g}")


def main(argv=None):
    parser = cli.Parser(prog="benches/sc_integrator.py")
    parser.add_argument("--corner", default="tt", help="corner of the limits file (default tt)")
    parser.add_argument("--cell", default="hoybq_ota", help="position OTA cell, hoybq_ota or hoybq_ota_xN")
    parser.add_argument("--netlist", help="OTA netlist, for example an extracted one; "
                                          "rendered from design/sizing.toml if not given")
    parser.add_argument("--merge", action="store_true", help="merge parallel fingers of the OTA netlist, "
                                                             "for the reference run too")
    parser.add_argument("--compare-merge", action="store_true",
                        help="run the OTA netlist unmerged and merged, against one reference")
    parser.add_argument("--setting", choices=sorted(SETTINGS), default="default",
                        help="reltol, maxstep and tstep of the runs under test")
    parser.add_argument("--reltol", type=cli.finite, help="in place of the setting's")
    parser.add_argument("--maxstep", type=cli.finite, help="s, in place of the setting's")
    parser.add_argument("--tstep", type=cli.finite, help="s, in place of the setting's")
    parser.add_argument("--periods", type=int, nargs=2, default=(20, 120),
                        help="periods of a short and a long run, which give the CPU time a period; the "
                             "long one gives the phase-end error (default 20 120)")
    parser.add_argument("--dir", default="build/bench/sc_integrator",
                        help="run folder (default build/bench/sc_integrator)")
    try:
        args = parser.parse_args(argv)
        short, long = sorted(args.periods)
        if short < 1 or long <= short:
            raise BenchError("give two different period counts")
        if long <= SKIP + 1:
            raise BenchError(f"the longer run needs more than {SKIP + 1} periods for the phase-end error")
        cell = position_ota(args.cell)
        corner = spice.corner(args.corner)
        header = spice.corner_header(corner)
        text = ota_text(args.netlist, cell)
        runs = variants(text, args.merge, args.compare_merge)
        devices = {suffix: merge.count_devices(ota) for suffix, ota in runs.items()}
        vdd = float(corner["vdd"])
        written = functools.partial(deck, header, vdd=vdd, ibias=ota_bench.unit_current(), cell=cell)
        setting = chosen_setting(args)
        folder = pathlib.Path(args.dir)

        cost, samples = {}, {}
        for suffix, ota in runs.items():
            cost[suffix], samples[suffix] = lengths(written, ota, (short, long), setting, folder / suffix.lstrip("_"))
        reference_ota = merge.merge(text) if args.merge else text
        _, reference = lengths(written, reference_ota, (long,), REFERENCE, folder / "reference")

        errors = {}
        for suffix, values in samples.items():
            errors[suffix], step = settling.phase_end_error(values, reference, SKIP)
        compare = {}
        if args.compare_merge:
            compare["reference"] = "merged" if args.merge else "unmerged"
            compare["difference"], compare["difference_pct"] = merge_difference(samples["_merged"],
                                                                                samples["_unmerged"], step)
    except (cli.UsageError, OSError, BenchError, design.DesignError, merge.MergeError, ota_bench.BenchError,
            settling.SettlingError, spice.SimulationError) as error:
        return cli.fail("sc integrator failed", error)

    report(setting, (short, long), devices, cost, errors, step, compare)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Per-period cost of a transient of the unit OTA in a damped SC integrator, for the CI time budget."""
import argparse
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from hoybq import spice  # noqa: E402

PERIOD = 31.25e-6
GAP = 0.5e-6
EDGE = 20e-9

DECK = """* hoybq_ota in a damped SC integrator
{header}
{netlist}
.subckt gate a b on onb vdd vss
Xn a on b vss sg13_hv_nmos w=1u l=0.45u ng=1
Xp a onb b vdd sg13_hv_pmos w=2u l=0.4u ng=1
.ends gate
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Ib vdd ib 0.5u
Vin in 0 sin({vcm} 0.3 1k)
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
* integrating capacitor and OTA
Xci inn out cap_cmim w=51.6u l=51.6u
X1 cm inn out ib vdd vss hoybq_ota
Cload out 0 2p
.control
tran {step} {stop} 0 {maxstep}
meas tran vout find v(out) at={stop}
.endc
.end
"""


def cpu_seconds(deck, folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck, folder, "sc_integrator")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main():
    parser = argparse.ArgumentParser(prog="benches/sc_integrator.py")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", default="build/cells/hoybq_ota.spice")
    parser.add_argument("--periods", type=int, nargs=2, default=(20, 120))
    parser.add_argument("--dir", default="build/bench/sc_integrator")
    args = parser.parse_args()
    corner = spice.corners()[args.corner]
    vdd = float(corner["vdd"])
    high = 0.5 * PERIOD - 2 * GAP
    short, long = sorted(args.periods)
    if short < 1 or long <= short:
        parser.error("give two different period counts")
    cost = {}
    try:
        for periods in (short, long):
            deck = DECK.format(header=spice.corner_header(corner), netlist=pathlib.Path(args.netlist).read_text(),
                               vdd=vdd, vcm=vdd / 2, gap=GAP, edge=EDGE, high=high, period=PERIOD,
                               second=0.5 * PERIOD + GAP, step=50e-9, maxstep=200e-9, stop=periods * PERIOD)
            cost[periods] = cpu_seconds(deck, pathlib.Path(args.dir) / str(periods))
    except spice.SimulationError as error:
        print(f"sc integrator failed: {error}", file=sys.stderr)
        return 1

    # the difference of two lengths leaves out the operating point and the start-up
    print(f"cpu_s_{short} = {cost[short]:.3f}")
    print(f"cpu_s_{long} = {cost[long]:.3f}")
    print(f"cpu_ms_per_period = {1e3 * (cost[long] - cost[short]) / (long - short):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

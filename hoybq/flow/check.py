"""Independent check of the coefficients: each section through scipy.signal.bilinear, then freqz and
group_delay of the cascade at the specification's own frequencies."""
import math
import sys

import numpy
import scipy.signal

from hoybq import cli, design
from hoybq.flow import specification


class CheckError(Exception):
    pass


def load_coefficients(path):
    table = design.load(path)
    where = design.shown(path)
    design.only(table, ("clock_hz", "unit_hz", "iterations", "section"), where)
    clock = design.require_positive(table, "clock_hz", where)
    unit = design.require_positive(table, "unit_hz", where)
    sections = specification.sections(table, where)
    return clock, unit, sections


def digital(sections, clock_hz, unit_hz):
    """(b, a) of each section in z, by the bilinear transform of K(p) with p in rad/s."""
    w0 = 2 * math.pi * unit_hz
    found = []
    for s in sections:
        top = [s["c"], s["e"] * w0, s["d"] * w0 ** 2]
        bottom = [1.0, s["a"] * w0, s["b"] * w0 ** 2]
        if not any(top):
            raise CheckError(f"the cascade's response is zero or not finite: section {s['name']} has no numerator")
        found.append(scipy.signal.bilinear(top, bottom, fs=clock_hz))
    return found


def response(filters, hz, clock_hz):
    """Magnitude in dB and group delay in us of the cascade."""
    hz = numpy.asarray(hz, dtype=float)
    gain, delay = numpy.ones(len(hz), dtype=complex), numpy.zeros(len(hz))
    for top, bottom in filters:
        gain *= scipy.signal.freqz(top, bottom, worN=hz, fs=clock_hz)[1]
        delay += scipy.signal.group_delay((top, bottom), w=hz, fs=clock_hz)[1]
    if not numpy.all(numpy.isfinite(gain)) or not numpy.all(gain != 0) or not numpy.all(numpy.isfinite(delay)):
        raise CheckError("the cascade's response is zero or not finite at a specified frequency")
    return 20 * numpy.log10(numpy.abs(gain)), delay / clock_hz * 1e6


def worst_margin(mask, magnitude):
    """(margin in dB, where) of the point nearest its bound; negative where the mask is broken."""
    if len(mask) != len(magnitude):
        raise CheckError("the mask and the response differ in number")
    found = []
    for (hz, low, high), value in zip(mask, magnitude):
        if not math.isfinite(value):
            raise CheckError(f"the response at {hz:g} Hz is {value}, not a finite number")
        if low is not None:
            found.append((value - low, f"{hz:g} Hz, above {low:g} dB"))
        if high is not None:
            found.append((high - value, f"{hz:g} Hz, below {high:g} dB"))
    if not found:
        raise CheckError("the mask holds no bound")
    return min(found, key=lambda item: item[0])


def worst_delay(delays, delay_us):
    """(absolute error in us, where) of the delay furthest from its target."""
    if len(delays) != len(delay_us) or not delays:
        raise CheckError("the delays and their targets differ in number")
    if not all(math.isfinite(value) for value in delay_us):
        raise CheckError("a delay of the response is not a finite number")
    found = [(abs(value - us), f"{hz:g} Hz, {value:.1f} us against {us:g} us") for (hz, us), value in zip(delays, delay_us)]
    return max(found, key=lambda item: item[0])


def check(spec, clock_hz, unit_hz, sections):
    if clock_hz != spec.clock_hz or unit_hz != spec.unit_hz:
        raise CheckError(f"coefficients are for {clock_hz:g} Hz and unit {unit_hz:g} Hz, "
                         f"the specification for {spec.clock_hz:g} and {spec.unit_hz:g} Hz")
    if [s["type"] for s in sections] != [s["type"] for s in spec.sections]:
        raise CheckError("the coefficients' section types differ from the specification's")
    filters = digital(sections, clock_hz, unit_hz)
    hz = [point[0] for point in spec.mask]
    magnitude, _ = response(filters, hz, clock_hz)
    held = magnitude + 20 * numpy.log10(numpy.sinc(numpy.asarray(hz) / clock_hz))
    sampled = worst_margin(spec.mask, magnitude)
    staircase = worst_margin(spec.mask, held)
    _, delay = response(filters, [point[0] for point in spec.delays], clock_hz)
    return sampled, staircase, worst_delay(spec.delays, delay)


def misses(spec, sampled, staircase, delay):
    """What the response breaks, in words; empty where it meets the mask and the delays."""
    found = []
    margins = (sampled[0], staircase[0])
    if not all(margin >= 0 for margin in margins):
        worst = math.nan if any(math.isnan(margin) for margin in margins) else -min(margins)
        found.append(f"mask missed by {worst:.4f} dB")
    if not delay[0] <= spec.delay_tolerance_us:
        found.append(f"delay error {delay[0]:.3f} us exceeds {spec.delay_tolerance_us:g} us")
    return found


def main(argv=None):
    parser = cli.Parser(prog="hoybq check")
    parser.add_argument("spec", nargs="?", default="specs/voiceband.toml",
                        help="specification (default specs/voiceband.toml)")
    parser.add_argument("--coefficients", default=design.BUILT_COEFFICIENTS,
                        help=f"coefficients to judge (default {design.BUILT_COEFFICIENTS}, from hoybq optimise)")
    try:
        args = parser.parse_args(argv)
        spec = specification.load(args.spec)
        sampled, staircase, delay = check(spec, *load_coefficients(args.coefficients))
    except (cli.UsageError, design.DesignError, CheckError, OSError) as error:
        return cli.fail("hoybq check", error)
    tolerance = spec.delay_tolerance_us
    print(cli.figure("mask_margin_db", sampled[0], ".4f", ("limit 0 dB or more", sampled[0] >= 0)))
    print(f"* K(z) nearest its bound at {sampled[1]}")
    print(cli.figure("held_margin_db", staircase[0], ".4f", ("limit 0 dB or more", staircase[0] >= 0)))
    print(f"* K(z) sin(x)/x nearest its bound at {staircase[1]}")
    print(cli.figure("delay_error_us", delay[0], ".3f", (f"limit {tolerance:g} us", delay[0] <= tolerance)))
    print(f"* worst delay at {delay[1]}")
    if failures := misses(spec, sampled, staircase, delay):
        print("hoybq check: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

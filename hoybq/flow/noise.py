"""Noise at the filter output: kT/C of every switched capacitor, the OTAs' own noise, and the shares of the
VCM buffer and the input hold, in the 0.3 to 3.4 kHz band of the held output."""
import math
import sys

import numpy

from hoybq import cli
from hoybq.flow import fleischer_laker as fl

BOLTZMANN = 1.380649e-23
BAND_HZ = (300.0, 3400.0)
BAND_POINTS = 800
FEMTO = 1e-15


class NoiseError(Exception):
    pass


def band(points=BAND_POINTS):
    return numpy.linspace(BAND_HZ[0], BAND_HZ[1], points)


def kelvin(celsius):
    return celsius + 273.15


def sampled_power(variance, response, hz, clock_hz):
    """Power in the band of a white sampled sequence of the given variance per period, through the
    response sampled at hz: its one-sided density 2 variance / fs times |H|^2, by trapezoids."""
    return float(numpy.trapezoid(2 * variance / clock_hz * numpy.abs(response) ** 2, hz))


def held(hz, clock_hz):
    """|sin(x)/x|^2 of the output staircase."""
    return numpy.sinc(numpy.asarray(hz) / clock_hz) ** 2


def integrator_output_power(switched_ff, integrating_ff, damping_ff, temp_c, clock_hz, hz=None):
    """Output noise power of a damped SC integrator whose switched capacitors (input and damping)
    each inject 2 kT C of charge a period; over the band, or over 0 to fs/2 when hz is None."""
    if hz is None:
        hz = numpy.linspace(0, clock_hz / 2, 20001)
    back = numpy.exp(-2j * numpy.pi * hz / clock_hz)
    response = 1 / ((integrating_ff * (1 - back) + damping_ff) * FEMTO)
    variance = 2 * BOLTZMANN * kelvin(temp_c) * (sum(switched_ff) + damping_ff) * FEMTO
    return sampled_power(variance, response, hz, clock_hz)


def integrator_hand_power(switched_ff, integrating_ff, damping_ff, temp_c):
    """The same over all frequencies by hand: h[n] = a^n / (Ci + Cd), a = Ci / (Ci + Cd), so the
    output variance is 2 kT (Cs + Cd) / ((Ci + Cd)^2 (1 - a^2))."""
    total = (integrating_ff + damping_ff) * FEMTO
    a = integrating_ff / (integrating_ff + damping_ff)
    return 2 * BOLTZMANN * kelvin(temp_c) * (sum(switched_ff) + damping_ff) * FEMTO / (total ** 2 * (1 - a * a))


def section_parts(caps, after, hz, clock_hz):
    """For one section in units of its own unit capacitors: per virtual ground, the kT/C noise power at
    OUT for a 1 fF unit, per kT (multiply by kT / unit), and the power gain of its OTA's input noise.

    An OTA's input noise v at its virtual ground is integrated like a charge v S a period, S being the
    switched capacitance there, and it also appears directly at its own output as v T / Ci (T all the
    capacitance on that ground, Ci the integrating one). At the first OTA that direct part reaches the
    second integrator through the switched A."""
    parts = {}
    shape = held(hz, clock_hz) * numpy.abs(after) ** 2
    second = fl.charge_response(caps, 2, hz, clock_hz)
    for ground, names in fl.GROUNDS.items():
        response = fl.charge_response(caps, ground, hz, clock_hz)
        switched = sum(caps[name] for name in names if name in fl.SWITCHED)
        total = sum(caps[name] for name in names)
        direct = total / caps[fl.INTEGRATING[ground]]
        through = direct if ground == 2 else second * caps["A"] * direct
        parts[ground] = {
            "ktc": float(numpy.trapezoid(2 * 2 * switched / clock_hz * numpy.abs(response) ** 2 * shape, hz)),
            "ota": float(numpy.trapezoid(numpy.abs(response * switched + through) ** 2 * shape, hz)),
        }
    return parts


def hold_parts(response, hz, clock_hz):
    """For the input hold in front of a cascade whose response to its input is `response`: the power at OUT
    of its sampled noise per unit variance (one sample a period, held), and the power gain of its OTA's input
    noise, which sampling against VCM leaves in its output."""
    shape = held(hz, clock_hz) * numpy.abs(response) ** 2
    return {"ktc": sampled_power(1.0, numpy.sqrt(shape), hz, clock_hz), "ota": float(numpy.trapezoid(shape, hz))}


def ktc_power(part, unit_ff, temp_c):
    """V^2 at OUT of one virtual ground's switched capacitors, with unit_ff femtofarads a unit."""
    return part * BOLTZMANN * kelvin(temp_c) / (unit_ff * FEMTO)


def section_sample_power(caps, units_ff, clock_hz, temp_c, cap_scale, points=20001):
    """V^2 of one section's kT/C in its output sampled once a period, its input held at 0: section_parts over
    0 to half the clock with the output hold divided back out, each integrator at its own unit (fF) and every
    capacitor scaled by cap_scale."""
    hz = numpy.linspace(0, clock_hz / 2, points)
    parts = section_parts(caps, 1 / numpy.sinc(hz / clock_hz), hz, clock_hz)
    return sum(ktc_power(parts[ground]["ktc"], units_ff[ground - 1] * cap_scale, temp_c) for ground in (1, 2))


def ota_power(part, inband_rms, units):
    """V^2 at OUT of one OTA position of `units` unit OTAs, its input noise spread flat over the band."""
    if not units >= 1:
        raise NoiseError(f"an OTA position needs at least one unit OTA, not {units}")
    density = inband_rms ** 2 / (BAND_HZ[1] - BAND_HZ[0])
    return part * density / units


def rms(*powers):
    return math.sqrt(sum(powers))


if __name__ == "__main__":
    sys.exit(cli.library("hoybq.flow.noise"))

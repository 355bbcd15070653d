"""Phase-end samples of a switched-capacitor transient and their error against a reference run."""
import sys

import numpy

from hoybq import cli


class SettlingError(Exception):
    pass


def _column(values, name):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise SettlingError(f"{name} is not a list of numbers ({error})") from None
    if array.ndim != 1:
        raise SettlingError(f"{name} is not one column")
    if not numpy.all(numpy.isfinite(array)):
        raise SettlingError(f"{name} holds a value that is not finite")
    return array


def sample(time, voltage, instants):
    """Voltage at each instant, linear between the simulator's own time points."""
    time = _column(time, "time")
    voltage = _column(voltage, "voltage")
    instants = _column(instants, "instants")
    if len(time) < 2 or len(time) != len(voltage):
        raise SettlingError(f"waveform has {len(time)} times and {len(voltage)} voltages")
    if numpy.any(numpy.diff(time) <= 0):
        raise SettlingError("time is not rising")
    if len(instants) == 0:
        raise SettlingError("no instants to sample")
    outside = instants[(instants < time[0]) | (instants > time[-1])]
    if len(outside):
        raise SettlingError(f"instant {outside[0]:.9g} s lies outside the waveform "
                            f"({time[0]:.9g} to {time[-1]:.9g} s)")
    return numpy.interp(instants, time, voltage)


def phase_end_error(samples, reference, skip):
    """Largest phase-end difference against the reference after the first skip periods, and the step.

    The step is the largest change of the reference from one phase end to the next over the same periods,
    the yardstick for the error in percent.
    """
    samples = _column(samples, "samples")
    reference = _column(reference, "reference")
    if len(samples) != len(reference):
        raise SettlingError(f"{len(samples)} phase ends against {len(reference)} in the reference")
    if skip < 0:
        raise SettlingError(f"cannot skip {skip} periods")
    if len(samples) - skip < 2:
        raise SettlingError(f"{len(samples)} phase ends leave fewer than two after skipping {skip}")
    error = float(numpy.max(numpy.abs(samples[skip:] - reference[skip:])))
    step = float(numpy.max(numpy.abs(numpy.diff(reference[skip:]))))
    if step == 0:
        raise SettlingError("the reference never moves from one phase end to the next")
    return error, step


if __name__ == "__main__":
    sys.exit(cli.library("hoybq.simulation.settling"))

"""Figures taken from simulated waveforms and sweeps."""
import math
import sys

import numpy

from hoybq import cli


TURN_BACK = 0.1


class MeasureError(Exception):
    pass


def _arrays(*columns):
    arrays = [numpy.asarray(column, dtype=float) for column in columns]
    length = len(arrays[0])
    if length < 2 or any(len(array) != length for array in arrays):
        raise MeasureError("waveform columns are empty or of unequal length")
    if not all(numpy.all(numpy.isfinite(array)) for array in arrays):
        raise MeasureError("waveform holds a value that is not finite")
    return arrays


def low_frequency_gain(frequency, gain_db):
    frequency, gain_db = _arrays(frequency, gain_db)
    return float(gain_db[numpy.argmin(frequency)])


def unity_gain(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin of a non-inverting open-loop gain."""
    frequency, gain_db, phase_deg = _arrays(frequency, gain_db, phase_deg)
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("frequency is not rising")
    above = gain_db >= 0
    if not above[0]:
        raise MeasureError("gain is below 0 dB at the lowest frequency")
    crossings = numpy.nonzero(above[:-1] & ~above[1:])[0]
    if len(crossings) == 0:
        raise MeasureError("gain never falls below 0 dB")
    # a second crossing leaves the loop's stability undecided, so no margin is read
    if len(crossings) > 1:
        raise MeasureError(f"gain falls through 0 dB {len(crossings)} times")
    index = crossings[0]
    logf = numpy.log10(frequency[index:index + 2])
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    ugf = 10 ** (logf[0] + share * (logf[1] - logf[0]))
    phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    return float(ugf), float(180.0 + phase)


def loop_crossing(frequency, gain_db, phase_deg, beta):
    """Crossover frequency and phase margin of the loop gain beta times a non-inverting open-loop gain."""
    if not 0 < beta <= 1:
        raise MeasureError(f"feedback factor {beta!r} is not in (0, 1]")
    return unity_gain(frequency, numpy.asarray(gain_db, dtype=float) + db(beta), phase_deg)


def swing(out_levels, gain_db, reference, floor_db):
    """Output range around the reference level over which the gain stays at or above floor_db."""
    out_levels, gain_db = _arrays(out_levels, gain_db)
    order = numpy.argsort(out_levels)
    out_levels, gain_db = out_levels[order], gain_db[order]
    if not out_levels[0] < reference < out_levels[-1]:
        raise MeasureError(f"reference {reference} V lies outside the sweep")
    centre = int(numpy.argmin(numpy.abs(out_levels - reference)))
    floor = floor_db
    if gain_db[centre] < floor:
        raise MeasureError(f"gain at the reference level is below {floor} dB")
    low = centre
    while low > 0 and gain_db[low - 1] >= floor:
        low -= 1
    high = centre
    while high < len(out_levels) - 1 and gain_db[high + 1] >= floor:
        high += 1
    if low == 0 or high == len(out_levels) - 1:
        raise MeasureError(f"gain never falls below {floor} dB inside the sweep")
    edge_low = _crossing(out_levels[low - 1], gain_db[low - 1], out_levels[low], gain_db[low], floor)
    edge_high = _crossing(out_levels[high], gain_db[high], out_levels[high + 1], gain_db[high + 1], floor)
    return edge_low, edge_high


def _crossing(x0, y0, x1, y1, level):
    if y1 == y0:
        return float(x0)
    return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def slew_rate(time, voltage, start, stop, rising):
    """Mean slope between 20 % and 80 % of an edge inside [start, stop], in V/s (positive)."""
    time, voltage = _arrays(time, voltage)
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 3:
        raise MeasureError("too few samples on the edge")
    t, v = time[inside], voltage[inside]
    first, last = v[0], v[-1]
    swing_v = last - first
    if rising and swing_v <= 0 or not rising and swing_v >= 0:
        raise MeasureError("edge moves the wrong way")
    # more than a tenth of the swing beyond either end makes the 20 and 80 % levels meaningless
    beyond = max(numpy.max((v - last) / swing_v), numpy.max((first - v) / swing_v))
    if beyond > TURN_BACK:
        raise MeasureError(f"edge turns back by {100 * beyond:.0f} % of its swing")
    t20 = _first_time(t, v, first + 0.2 * swing_v, rising)
    t80 = _first_time(t, v, first + 0.8 * swing_v, rising)
    if t80 <= t20:
        raise MeasureError("edge crossings are out of order")
    return float(0.6 * abs(swing_v) / (t80 - t20))


def _first_time(t, v, level, rising):
    passed = v >= level if rising else v <= level
    hits = numpy.nonzero(passed)[0]
    if len(hits) == 0 or hits[0] == 0:
        raise MeasureError(f"edge never crosses {level:.4g} V")
    k = hits[0]
    return _crossing(t[k - 1], v[k - 1], t[k], v[k], level)


def lowest_while_moving(time, voltage, currents, start, stop):
    """Least current while an edge inside [start, stop] is between 10 % and 90 % of its swing."""
    time, voltage = _arrays(time, voltage)
    if not currents:
        raise MeasureError("no current given")
    currents = _arrays(time, *currents)[1:]
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 3:
        raise MeasureError("too few samples on the edge")
    v = voltage[inside]
    first, last = v[0], v[-1]
    lower, upper = sorted((first + 0.1 * (last - first), first + 0.9 * (last - first)))
    moving = (v >= lower) & (v <= upper)
    if not numpy.any(moving) or first == last:
        raise MeasureError("the edge never moves")
    return float(min(current[inside][moving].min() for current in currents))


def at_frequency(frequency, density, target):
    """Density at one frequency, interpolated on log scales."""
    frequency, density = _arrays(frequency, density)
    if numpy.any(numpy.diff(frequency) <= 0) or numpy.any(frequency <= 0) or numpy.any(density <= 0):
        raise MeasureError("spectrum is not rising in frequency or not positive")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:g} Hz lies outside the spectrum")
    return float(10 ** numpy.interp(numpy.log10(target), numpy.log10(frequency), numpy.log10(density)))


def band_rms(frequency, density, band):
    """Root of the integrated squared density over the band, trapezoids on the sampled points plus the edges."""
    low, high = band
    if not low < high:
        raise MeasureError("band edges are out of order")
    frequency, density = _arrays(frequency, density)
    at_low, at_high = at_frequency(frequency, density, low), at_frequency(frequency, density, high)
    inside = (frequency > low) & (frequency < high)
    points = numpy.concatenate(([low], frequency[inside], [high]))
    values = numpy.concatenate(([at_low], density[inside], [at_high]))
    return float(numpy.sqrt(numpy.trapezoid(values ** 2, points)))


def db(value):
    if not value > 0:
        raise MeasureError(f"no decibel value of {value!r}")
    return 20.0 * math.log10(value)


def relative_error(value, nominal):
    """(value - nominal) / nominal, for a positive nominal and a finite value."""
    if not nominal > 0 or not math.isfinite(nominal):
        raise MeasureError(f"nominal must be positive, not {nominal!r}")
    if not math.isfinite(value):
        raise MeasureError(f"value {value!r} is not finite")
    return (value - nominal) / nominal


def last_rise(time, values, level):
    """Time of the last rise through level, after which values stay at or above it; they must end there."""
    time, values = _arrays(time, values)
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time is not rising")
    below = numpy.nonzero(values < level)[0]
    if len(below) == 0:
        raise MeasureError(f"waveform never lies below {level:.4g}, so no rise is seen")
    k = below[-1] + 1
    if k == len(values):
        raise MeasureError(f"waveform ends at {values[-1]:.4g}, below {level:.4g}")
    return _crossing(time[k - 1], values[k - 1], time[k], values[k], level)


if __name__ == "__main__":
    sys.exit(cli.library("hoybq.simulation.measure"))

"""Fleischer-Laker biquads: the capacitors A to L of a section from its K(z), and back.

The first amplifier integrates on D (output V1) and collects C, E, G, H and L on its virtual ground;
the second integrates on B (output Vo, the section's output) and collects A, F, I, J and K. The
section realises -K(z), so four sections in cascade give +K(z). E is the damping of an E-type
section and F that of an F-type one.
"""
import sys

import numpy

from hoybq import cli
from hoybq.flow import check

NAMES = "ABCDEFGHIJKL"
GROUNDS = {1: ("D", "C", "E", "G", "H", "L"), 2: ("B", "A", "F", "I", "J", "K")}
INTEGRATING = {1: "D", 2: "B"}
INPUTS = {1: ("G", "H", "L"), 2: ("I", "J", "K")}
SWITCHED = ("A", "C", "F", "G", "I", "J")
DAMPING = ("E", "F")
PEAK_POINTS = 4000

# plates of each capacitor as (left, right) in phase 1 and in phase 2, where "in" is the section's input and
# "0" is VCM. Both outputs settle in phase 1 and hold through phase 2, where A samples V1 and J the input.
# H is left out because no section uses it.
BRANCHES = {
    "A": (("0", "vg2"), ("v1", "0")),
    "B": (("vg2", "out"), ("vg2", "out")),
    "C": (("out", "vg1"), ("0", "0")),
    "D": (("vg1", "v1"), ("vg1", "v1")),
    "E": (("out", "vg1"), ("out", "vg1")),
    "F": (("out", "vg2"), ("0", "0")),
    "G": (("in", "vg1"), ("0", "0")),
    "I": (("in", "vg2"), ("0", "0")),
    "J": (("0", "vg2"), ("in", "0")),
    "K": (("in", "vg2"), ("in", "vg2")),
    "L": (("in", "vg1"), ("in", "vg1")),
}
# output and virtual ground of each integrator
OUTPUTS = {1: ("v1", "vg1"), 2: ("out", "vg2")}


class MappingError(Exception):
    pass


def digital(section, clock_hz, unit_hz):
    """(numerator, denominator) of K(z) in descending powers of z, denominator monic."""
    numerator, denominator = check.digital([section], clock_hz, unit_hz)[0]
    return numpy.asarray(numerator) / denominator[0], numpy.asarray(denominator) / denominator[0]


def transfer(caps):
    """(N, Den) in descending powers of z, where the section realises -N(z)/Den(z)."""
    c = {name: float(caps.get(name, 0.0)) for name in NAMES}
    A, B, C, D, E, F, G, I, J, K, L = (c[name] for name in "ABCDEFGIJKL")
    numerator = numpy.array([D * I + D * K, A * G - D * I - D * J + A * L - 2 * D * K, D * J - A * L + D * K])
    denominator = numpy.array([D * (F + B), A * C + A * E - D * F - 2 * D * B, D * B - A * E])
    return numerator, denominator


def map_section(numerator, denominator, kind, damping):
    """Capacitors with B = D = A = 1 that realise -K(z) for K(z) = numerator / denominator (monic)."""
    if damping not in DAMPING:
        raise MappingError(f"damping must be E or F, not {damping!r}")
    for name, values in (("numerator", numerator), ("denominator", denominator)):
        if len(values) != 3:
            raise MappingError(f"{name} of K(z) must hold 3 coefficients, not {len(values)}")
    if abs(float(denominator[0]) - 1.0) > 1e-12:
        raise MappingError(f"denominator of K(z) must be monic, not led by {float(denominator[0]):g}")
    n0, n1, n2 = (float(value) for value in numerator)
    _, d1, d2 = (float(value) for value in denominator)
    caps = dict.fromkeys(NAMES, 0.0)
    caps.update(A=1.0, B=1.0, D=1.0)
    if damping == "E":
        caps["E"] = 1.0 - d2
        caps["C"] = 1.0 + d1 + d2
        scale = 1.0
    else:
        caps["F"] = 1.0 / d2 - 1.0
        caps["C"] = (1.0 + d1 + d2) / d2
        scale = 1.0 + caps["F"]

    # numerator branches by the section's form; G carries N(1) and the rest follows from N(z)
    t0, t1, t2 = scale * n0, scale * n1, scale * n2
    caps["G"] = t0 + t1 + t2
    if kind == "allpass":
        caps.update(I=t0, J=t2)
    elif kind == "bandpass":
        caps.update(I=t0, L=-t2)
    elif kind == "elliptic":
        shared = min(t0, t2)
        caps.update(K=shared, I=t0 - shared, J=t2 - shared)
    else:
        raise MappingError(f"no Fleischer-Laker mapping for a section of type {kind!r}")
    tolerance = 1e-9 * max(abs(t0), abs(t2))
    caps = {name: 0.0 if abs(value) <= tolerance else value for name, value in caps.items()}
    negative = [name for name in NAMES if caps[name] < 0]
    if negative:
        raise MappingError(f"{kind} section, {damping}-type: capacitor {negative[0]} comes out negative "
                           f"({caps[negative[0]]:.4g}), so this damping cannot realise it")
    return {name: max(value, 0.0) for name, value in caps.items()}


def nodes(caps, hz, clock_hz):
    """V1 and Vo for a unit input, from the two integrators' charge equations."""
    c = {name: float(caps.get(name, 0.0)) for name in NAMES}
    back = numpy.exp(-2j * numpy.pi * numpy.asarray(hz, dtype=float) / clock_hz)  # z^-1
    first = (c["D"] * (1 - back), back * (c["C"] + c["E"] * (1 - back)))
    second = (-c["A"] * numpy.ones_like(back), c["B"] * (1 - back) + c["F"])
    drive = (-back * (c["G"] + c["L"] * (1 - back)), -(c["I"] - c["J"] * back + c["K"] * (1 - back)))
    return _solve(first, second, drive)


def charge_response(caps, ground, hz, clock_hz):
    """Vo for a unit charge into a virtual ground each period, delayed as the switched inputs there are."""
    c = {name: float(caps.get(name, 0.0)) for name in NAMES}
    back = numpy.exp(-2j * numpy.pi * numpy.asarray(hz, dtype=float) / clock_hz)
    first = (c["D"] * (1 - back), back * (c["C"] + c["E"] * (1 - back)))
    second = (-c["A"] * numpy.ones_like(back), c["B"] * (1 - back) + c["F"])
    drive = (-back, 0 * back) if ground == 1 else (0 * back, -numpy.ones_like(back))
    return _solve(first, second, drive)[1]


def on_node(caps, unit_ff, node, phase, skip=""):
    """(fF that connect to node in this phase, of them the fF that connect to it in the other phase too),
    with caps in units of each integrator's unit (unit_ff, one for each integrator)."""
    if caps.get("H", 0):
        raise MappingError("H has no branches")
    connected = held = 0.0
    for name, plates in BRANCHES.items():
        if name in skip or not caps.get(name, 0):
            continue
        size = caps[name] * unit_ff[0 if name in GROUNDS[1] else 1]
        if node in plates[phase - 1]:
            connected += size
            if node in plates[2 - phase]:
                held += size
    return connected, held


def _solve(first, second, drive):
    (a11, a12), (a21, a22), (b1, b2) = first, second, drive
    determinant = a11 * a22 - a12 * a21
    return (b1 * a22 - a12 * b2) / determinant, (a11 * b2 - a21 * b1) / determinant


def grid(clock_hz, points=PEAK_POINTS):
    return numpy.linspace(clock_hz / (2 * points), clock_hz / 2, points)


def scale_first(caps, factor):
    """V1 times factor, Vo unchanged: the first integrator's inputs up, A down."""
    scaled = dict(caps)
    for name in ("C", "E", "G", "H", "L"):
        scaled[name] = caps[name] * factor
    scaled["A"] = caps["A"] / factor
    return scaled


def scale_gain(caps, factor):
    scaled = dict(caps)
    for name in INPUTS[1] + INPUTS[2]:
        scaled[name] = caps[name] * factor
    return scaled


def normalise(caps):
    """Each virtual ground's capacitors over the smallest one there, which becomes 1."""
    result = {}
    for ground, names in GROUNDS.items():
        present = [caps[name] for name in names if caps[name] > 0]
        if not present:
            raise MappingError(f"virtual ground {ground} holds no positive capacitor")
        smallest = min(present)
        result.update({name: caps[name] / smallest for name in names})
    return result


def cascade(sections, clock_hz, points=PEAK_POINTS):
    """Dynamic-range scaling of sections [(caps, name)] in order: every V1 and every section output
    peaks, over frequency, at the peak of the last output. Returns the scaled, normalised caps."""
    hz = grid(clock_hz, points)
    before = numpy.ones(len(hz), dtype=complex)
    outputs, firsts = [], []
    for caps in sections:
        first, out = nodes(caps, hz, clock_hz)
        firsts.append(numpy.abs(before * first).max())
        before = before * out
        outputs.append(numpy.abs(before).max())
    final = outputs[-1]
    scaled, gained = [], 1.0
    for caps, first_peak, out_peak in zip(sections, firsts, outputs):
        # the gain so far makes this output peak at the final one, and V1 sees the gain before it
        wanted = final / out_peak
        step = wanted / gained
        caps = scale_gain(caps, step)
        caps = scale_first(caps, final / (first_peak * gained * step))
        gained = wanted
        scaled.append(normalise(caps))
    return scaled


def peaks(sections, clock_hz, points=PEAK_POINTS):
    """Peak of every V1 and every section output over frequency, in cascade, for a unit input."""
    hz = grid(clock_hz, points)
    before = numpy.ones(len(hz), dtype=complex)
    found = []
    for caps in sections:
        first, out = nodes(caps, hz, clock_hz)
        found.append((numpy.abs(before * first).max(), numpy.abs(before * out).max()))
        before = before * out
    return found


if __name__ == "__main__":
    sys.exit(cli.library("hoybq.flow.fleischer_laker"))

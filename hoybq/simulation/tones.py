"""Complex gain of the whole cascade at single tones, fitted from OUT's phase-1 ends against K(z).

The least-squares model holds the tone, a constant, the tone's 2nd to 5th harmonics as sampled, and every
section's designed poles as decaying z^n terms, so the fit may start while the slow modes are still ringing.
"""
import dataclasses
import math
import pathlib
import sys

import numpy

from hoybq import cli
from hoybq.flow import allocate, noise
from hoybq.simulation import chain
from hoybq.flow.fleischer_laker import nodes, transfer

# At 420 Hz, a stopband tone, the 4th and 5th harmonics land in the passband near the poles and come out 38 dB
# above the tone's own gain. With the 2nd and 3rd alone the fit left a 10 uV ringing residual on the
# transistor deck and its gain moved by 0.035 dB between fit windows.
HARMONICS = (2, 3, 4, 5)
# Column-scaled condition number above which the fit is refused: at 420 Hz a record of 64 periods
# (condition 1.4e4) put the VCVS deck's gain 0.08 dB off when started from rest.
CONDITION_LIMIT = 1e3
SKIP = 12
# records grow in steps of RECORD_STEP from RECORD until the fit's condition number is at most WELL_CONDITIONED
RECORD = 64
RECORD_STEP = 16
RECORD_MOST = 256
WELL_CONDITIONED = 100.0
# window past each clock edge in which the time points are counted as the switching's own
SETTLING_POINTS = 1e-6


class ToneError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Fit:
    gain: complex
    residual: float
    condition: float
    samples: int
    parameters: int


# model
def designed_poles(sections):
    """Roots of every section's denominator, one of each complex pair."""
    found = []
    for _, caps in sections:
        for root in numpy.roots(transfer(caps)[1]):
            if abs(root.imag) <= 1e-12 * abs(root):
                found.append(complex(root.real, 0.0))
            elif root.imag > 0:
                found.append(complex(root))
    return found


def checked_frequency(frequency, clock_hz=chain.CLOCK_HZ):
    if not math.isfinite(frequency) or not 0 < frequency < clock_hz / 2:
        raise ToneError(f"a tone of {frequency:g} Hz lies outside 0 to {clock_hz / 2:g} Hz, half the clock")
    return frequency


def model(frequency, indices, poles, clock_hz=chain.CLOCK_HZ):
    """Columns of the fit: cos and sin of the tone at the input sample indices, a constant, the harmonics,
    and the real and imaginary parts of pole^n, n counted from the first sample."""
    checked_frequency(frequency, clock_hz)
    indices = numpy.asarray(indices, dtype=float)
    angle = 2 * numpy.pi * frequency / clock_hz * indices
    columns = [numpy.cos(angle), numpy.sin(angle), numpy.ones_like(angle)]
    for order in HARMONICS:
        columns += [numpy.cos(order * angle), numpy.sin(order * angle)]
    steps = indices - indices[0]
    for pole in poles:
        power = complex(pole) ** steps
        columns.append(power.real)
        if complex(pole).imag != 0:
            columns.append(power.imag)
    return numpy.array(columns).T


def fit(values, indices, frequency, poles, level=allocate.INPUT_PEAK, clock_hz=chain.CLOCK_HZ):
    """The tone's complex gain against an input level * sin(2 pi f k T) at sample index k."""
    values = numpy.asarray(values, dtype=float)
    indices = numpy.asarray(indices, dtype=float)
    if values.shape != indices.shape or values.ndim != 1:
        raise ToneError(f"{values.size} samples against {indices.size} sample indices")
    matrix = model(frequency, indices, poles, clock_hz)
    count, parameters = matrix.shape
    if count <= parameters:
        raise ToneError(f"{count} samples cannot fit {parameters} parameters; the record needs at least "
                        f"{parameters + 1}")
    bad = numpy.nonzero(~numpy.isfinite(values))[0]
    if len(bad):
        raise ToneError(f"sample {bad[0]} of the record is {values[bad[0]]}, not a finite voltage")
    if not level > 0:
        raise ToneError(f"the input level must be positive, not {level:g}")

    norms = numpy.linalg.norm(matrix, axis=0)
    if numpy.any(norms == 0):
        raise ToneError(f"column {int(numpy.argmin(norms))} of the model is zero at {frequency:g} Hz, "
                        f"so the matrix is singular")
    scaled = matrix / norms
    condition = float(numpy.linalg.cond(scaled))
    if not condition < CONDITION_LIMIT:
        raise ToneError(f"the model at {frequency:g} Hz is singular or nearly so for {count} samples "
                        f"(condition {condition:.3g}, limit {CONDITION_LIMIT:g}); a longer record may fit")
    solution, _, _, _ = numpy.linalg.lstsq(scaled, values, rcond=None)
    coefficients = solution / norms
    residual = values - matrix @ coefficients
    rms = float(numpy.sqrt(numpy.sum(residual ** 2) / (count - parameters)))
    # level sin(w k) in gives level (Re H sin(w k) + Im H cos(w k)) out
    gain = complex(coefficients[1], coefficients[0]) / level
    return Fit(gain, rms, condition, count, parameters)


def condition_number(frequency, indices, poles, clock_hz=chain.CLOCK_HZ):
    matrix = model(frequency, indices, poles, clock_hz)
    norms = numpy.linalg.norm(matrix, axis=0)
    if numpy.any(norms == 0):
        return math.inf
    return float(numpy.linalg.cond(matrix / norms))


def record_for(frequency, poles, start=chain.STEADY_PERIODS, clock_hz=chain.CLOCK_HZ):
    """The shortest record that fits this tone well: a slow tone needs about one of its cycles beside the
    slowest pole before the two come apart."""
    for record in range(RECORD, RECORD_MOST + 1, RECORD_STEP):
        if condition_number(frequency, start + numpy.arange(record), poles, clock_hz) <= WELL_CONDITIONED:
            return record
    raise ToneError(f"no record of up to {RECORD_MOST} periods fits {frequency:g} Hz with a condition number "
                    f"of {WELL_CONDITIONED:g} or less")


# reference and errors
def reference(sections, frequency, clock_hz=chain.CLOCK_HZ):
    """K(z) of the cascade's capacitors at one frequency, from each section's Vo for a unit input."""
    checked_frequency(frequency, clock_hz)
    gain = 1 + 0j
    for _, caps in sections:
        gain *= complex(nodes(caps, numpy.array([frequency]), clock_hz)[1][0])
    return gain


def error_db(gain, wanted):
    if wanted == 0 or not numpy.isfinite(gain) or not numpy.isfinite(wanted):
        raise ToneError(f"cannot compare a gain of {gain} with {wanted}")
    if gain == 0:
        raise ToneError("the fitted gain is zero")
    return 20 * math.log10(abs(gain) / abs(wanted))


def phase_error_deg(gain, wanted):
    if wanted == 0 or gain == 0:
        raise ToneError(f"cannot take the phase of {gain} against {wanted}")
    return math.degrees(numpy.angle(gain / wanted))


def worst(errors):
    """(key, value) of the largest error in magnitude of {key: dB}; the first key wins a tie."""
    if not errors:
        raise ToneError("no errors to pick the worst of")
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


# decks
@dataclasses.dataclass(frozen=True)
class ToneChain(chain.Chain):
    """chain.Chain with its own input level, VCVS gain and accuracy of the VCVS deck, and ngspice's shunts
    from every node of the transistor deck to ground if asked for ({"rshunt": ohm, "cshunt": F})."""
    level: float = allocate.INPUT_PEAK
    gain: float = chain.VCVS_GAIN
    ideal_setting: dict = dataclasses.field(default_factory=lambda: dict(chain.IDEAL))
    shunts: dict = None

    def sources(self, timing, first):
        held = chain.samples(self.frequency, first, len(timing.starts), self.vcm)
        values = self.vcm + (held - self.vcm) * (self.level / allocate.INPUT_PEAK)
        return ["* supply and clock phases", f"Vdd vdd 0 {self.vdd:g}", f"Vcm cm 0 {self.vcm:g}",
                *chain.clock_lines(timing, self.vdd), "", "* held input", *chain.staircase_lines(timing, values)]

    def ideal_deck(self, periods, keep_from):
        text, names, timing = super().ideal_deck(periods, keep_from)
        return retuned(text, self.gain, self.ideal_setting), names, timing

    def deck(self, header, otas, start, first, periods, stretched=None, setting=chain.ACCURATE):
        text, timing = super().deck(header, otas, start, first, periods, stretched, setting)
        return (shunted(text, self.shunts) if self.shunts else text), timing


def retuned(text, gain, setting):
    """The VCVS deck with another amplifier gain, reltol and maxstep. Every line that it changes must be
    found, because a deck that kept chain.py's values would pass silently."""
    lines, changed = [], {"gain": 0, "reltol": 0, "tran": 0}
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("E") and len(fields) == 6:
            fields[5] = f"{gain:g}"
            line = " ".join(fields)
            changed["gain"] += 1
        elif line.startswith(".options reltol="):
            line = f".options reltol={setting['reltol']:g} method=gear"
            changed["reltol"] += 1
        elif line.startswith("tran ") and len(fields) == 5:
            fields[4] = f"{setting['maxstep']:g}"
            line = " ".join(fields)
            changed["tran"] += 1
        lines.append(line)
    for name, count in changed.items():
        if count == 0 or name != "gain" and count != 1:
            raise ToneError(f"the VCVS deck of hoybq.simulation.chain has {count} {name} lines where this bench expects one "
                            f"or more; its layout has changed")
    return "\n".join(lines) + "\n"


def shunted(text, shunts):
    """The transistor deck with ngspice's rshunt or cshunt on its options line.

    No run needs one since the decks carry the capacitors' bottom plates. Without them the plates of section 1's
    A float in the gaps on the switches' junctions alone, and ngspice stopped at s1_al as phase 1 rose (tt at
    830 Hz, slow_cold at 830 to 2000 Hz). The options stay for finding such a node in a new deck.
    """
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(".options ")]
    if len(found) != 1:
        raise ToneError(f"the transistor deck has {len(found)} .options lines where this bench expects one")
    for name, value in shunts.items():
        if name not in ("rshunt", "cshunt"):
            raise ToneError(f"no ngspice shunt option {name!r}")
        if not value > 0:
            raise ToneError(f"{name} must be positive, not {value:g}")
        lines[found[0]] += f" {name}={value:g}"
    return "\n".join(lines) + "\n"


def output_column(count):
    return [out for _, out, _ in chain.outputs(count)].index(f"s{count}_out")


def peaks(sections, level):
    """Largest swing from VCM of the hold, every V1 and every section output over the band, at this level."""
    hz = numpy.linspace(noise.BAND_HZ[0], noise.BAND_HZ[1], allocate.BAND_POINTS)
    caps_list = [caps for _, caps in sections]
    found = {"hold": level}
    for index, (before, first, out) in enumerate(allocate.responses(caps_list, hz, chain.CLOCK_HZ), 1):
        found[f"s{index}.1"] = float(numpy.abs(before * first).max()) * level
        found[f"s{index}.2"] = float(numpy.abs(before * out).max()) * level
    return found


# runs
def phase_ends(path, columns, instants, column):
    """One column of a wrdata file of `columns` voltages at each instant."""
    return chain.sample(chain.read(path, columns), instants)[:, column]


def earlier_run(folder, ideal):
    """The data file of an earlier run in folder, which --refit reads in place of a run."""
    data = "steady.txt" if ideal else "deck/chain.txt"
    path = pathlib.Path(folder) / data
    if not path.is_file():
        raise ToneError(f"--refit: no earlier run in {folder} ({data} is missing), so run once without --refit")
    return path


def ideal_run(bench, periods, folder, refit=False):
    """OUT's phase-1 ends of the VCVS deck from rest over `periods` periods and their sample indices. With
    refit, the data of an earlier run in folder of exactly this deck is read instead, and the CPU seconds are
    None."""
    text, names, timing = bench.ideal_deck(periods, 0)
    if refit:
        earlier_run(folder, ideal=True)
    cpu = chain.timed_run(text, folder, "steady", reuse=refit)[1]
    ends = phase_ends(pathlib.Path(folder) / "steady.txt", len(names), timing.phase_ends(),
                      names.index(f"s{len(bench.sections)}_out"))
    return ends, numpy.arange(periods), cpu


def transistor_run(bench, header, otas, periods, folder, setting=chain.ACCURATE, refit=False):
    """OUT's phase-1 ends of the transistor deck from the VCVS steady state, their sample indices, the CPU
    seconds of the steady-state run and of the deck (None with refit, which reads the data of earlier runs of
    exactly these decks), and the deck's time points a period, all, within the clock edges and up to
    SETTLING_POINTS past them."""
    folder = pathlib.Path(folder)
    if refit:
        earlier_run(folder, ideal=False)
    state, _, steady_cpu = chain.steady_state(bench, folder / "steady", reuse=refit)
    text, timing = bench.deck(header, otas, state, chain.STEADY_PERIODS, periods, setting=setting)
    _, cpu = chain.timed_run(text, folder / "deck", "chain", reuse=refit)
    count = len(bench.sections)
    data = chain.read(folder / "deck" / "chain.txt", len(chain.outputs(count)))
    ends = chain.sample(data, timing.phase_ends())[:, output_column(count)]
    points = (*chain.time_points(data[:, 0], timing), chain.time_points(data[:, 0], timing, SETTLING_POINTS)[1])
    return ends, chain.STEADY_PERIODS + numpy.arange(periods), steady_cpu, cpu, points


def window(ends, indices, skip, record):
    """The record of `record` samples after the first `skip`."""
    if skip < 0 or record < 1:
        raise ToneError(f"skip must be 0 or more and the record 1 or more, not {skip} and {record}")
    if skip + record > len(ends):
        raise ToneError(f"the run holds {len(ends)} periods, fewer than {skip} skipped and {record} fitted")
    return ends[skip:skip + record], indices[skip:skip + record]


if __name__ == "__main__":
    sys.exit(cli.library("hoybq.simulation.tones"))

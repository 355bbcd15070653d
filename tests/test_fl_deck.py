"""Ideal-element transient of Fleischer-Laker biquads against K(z) and the output hold's sinc."""
import numpy
import pytest
import scipy.signal

from conftest import needs_ngspice
from hoybq import design
from hoybq.flow import check
from hoybq.flow import fleischer_laker as fl
from ideal_sections import (BRANCHES, CLOCK, EDGE, GAP, GROUNDS, OUTPUTS, PERIOD, SWITCH_MODEL, DeckError,
                            clock_lines, read_wrdata, run, section_lines as ideal_lines)

TRACK = 0.2e-6
AMPLITUDE = 0.5
UNIT = 1e-12
# 100 pF holds, so the leak through roff moves a held value by well under 1 uV in a period
HOLD = 100e-12
FREQUENCIES = (830.0, 1300.0, 2000.0)
SETTLE = 200
SIGNAL_PERIODS = 16
LIMIT_DB = 0.02

# Table 4 of the reference paper, in units
SECTIONS = {
    "allpass": dict(A=1.152, B=1.152, C=1.056, D=7.587, E=1.000, F=0, G=1.056, H=0, I=1.000, J=1.152,
                    K=0, L=0),
    "bandpass": dict(A=1.044, B=3.502, C=1.000, D=4.363, E=0, F=1.000, G=0, H=0, I=1.046, J=0, K=0,
                     L=4.375),
    "highpass": dict(A=1.875, B=13.622, C=7.085, D=34.790, E=0, F=1.000, G=1.000, H=0, I=0, J=0,
                     K=9.928, L=0),
    "lowpass": dict(A=1.408, B=4.446, C=1.116, D=2.433, E=1.019, F=0, G=1.000, H=0, I=0, J=0, K=1.000,
                    L=0),
}


def ours():
    """Our mapping of the optimised low-pass (E-type) and high-pass (F-type), each ground normalised."""
    clock, unit, sections = check.load_coefficients(design.ROOT / "design/coefficients.toml")
    found, digital = {}, {}
    for section, damping in (("lowpass", "E"), ("highpass", "F")):
        chosen = next(s for s in sections if s["name"] == section)
        numerator, denominator = fl.digital(chosen, clock, unit)
        found[f"our_{section}"] = fl.normalise(fl.map_section(numerator, denominator, chosen["type"], damping))
        digital[f"our_{section}"] = (numerator, denominator)
    return found, digital


OURS, DIGITAL = ours()
SECTIONS.update(OURS)
SIMULATED = ("lowpass", "bandpass", "our_lowpass", "our_highpass")

def transfer(caps):
    """K(z) of one section as numerator and denominator in descending powers of z."""
    A, B, C, D, E, F, G, I, J, K, L = (caps[name] for name in "ABCDEFGIJKL")
    numerator = numpy.array([D * I, A * G - D * I - D * J, D * J]) + A * L * numpy.array([0, 1, -1]) \
        + D * K * numpy.array([1, -2, 1])
    denominator = numpy.array([D * (F + B), A * C + A * E - D * F - 2 * D * B, D * B - A * E])
    return -numerator, denominator


def response(caps, frequency):
    numerator, denominator = transfer(caps)
    z = numpy.exp(2j * numpy.pi * frequency / CLOCK)
    return abs(numpy.polyval(numerator, z) / numpy.polyval(denominator, z))


def expected(section, frequency):
    """|K(z)| of a section: for ours, straight from the optimised coefficients by scipy's bilinear transform."""
    if section in DIGITAL:
        numerator, denominator = DIGITAL[section]
        z = numpy.exp(2j * numpy.pi * frequency / CLOCK)
        return abs(numpy.polyval(numerator, z) / numpy.polyval(denominator, z))
    return response(SECTIONS[section], frequency)


def test_module_transfer_agrees_with_the_branch_table():
    for caps in SECTIONS.values():
        numerator, denominator = transfer(caps)
        module_numerator, module_denominator = fl.transfer(caps)
        assert numpy.allclose(-module_numerator, numerator) and numpy.allclose(module_denominator, denominator)


# charge model of the branch table
def phase_ends(caps, inputs):
    """Amplifier outputs at the end of every phase for inputs held one period each, from the charge
    on both virtual grounds."""
    charge = {name: 0.0 for name in BRANCHES}
    ends = []
    for value in inputs:
        for phase in (0, 1):
            known = {"0": 0.0, "vg1": 0.0, "vg2": 0.0, "in": value}
            matrix = numpy.zeros((2, 2))
            target = numpy.zeros(2)
            for name, plates in BRANCHES.items():
                size = caps[name]
                for row, ground in enumerate(GROUNDS):
                    for side, sign in ((0, 1.0), (1, -1.0)):
                        if plates[phase][side] != ground:
                            continue
                        # the plate's charge is sign * charge[name], kept from the phase before
                        target[row] += sign * charge[name]
                        for other, polarity in ((0, sign), (1, -sign)):
                            node = plates[phase][other]
                            if node in OUTPUTS:
                                matrix[row, OUTPUTS.index(node)] += polarity * size
                            else:
                                target[row] -= polarity * size * known[node]
            solved = dict(known, **dict(zip(OUTPUTS, numpy.linalg.solve(matrix, target))))
            for name, plates in BRANCHES.items():
                left, right = plates[phase]
                charge[name] = caps[name] * (solved[left] - solved[right])
            ends.append((solved["v1"], solved["out"]))
    return numpy.array(ends).reshape(len(inputs), 2, 2)


@pytest.mark.parametrize("section", sorted(SECTIONS))
def test_branch_table_gives_k_of_z(section):
    caps = SECTIONS[section]
    inputs = numpy.random.default_rng(7).normal(size=200)
    ends = phase_ends(caps, inputs)
    numerator, denominator = transfer(caps)
    expected = scipy.signal.lfilter(numerator, denominator, inputs)
    assert numpy.max(abs(ends[:, 0, 1] - expected)) < 1e-12 * numpy.max(abs(expected))


@pytest.mark.parametrize("section", sorted(SECTIONS))
def test_both_outputs_hold_through_phase_2(section):
    ends = phase_ends(SECTIONS[section], numpy.random.default_rng(11).normal(size=50))
    assert numpy.max(abs(ends[:, 1, :] - ends[:, 0, :])) < 1e-12 * numpy.max(abs(ends))


def test_transfer_of_one_branch_at_a_time():
    # unit integrators and loop, so each branch shows its own numerator
    base = dict(A=1.0, B=1.0, C=1.0, D=1.0, E=0, F=0, G=0, H=0, I=0, J=0, K=0, L=0)
    expected = {"G": [0, 1, 0], "I": [1, -1, 0], "J": [0, -1, 1], "K": [1, -2, 1], "L": [0, 1, -1]}
    for name, coefficients in expected.items():
        numerator, denominator = transfer(dict(base, **{name: 1.0}))
        assert list(-numerator) == coefficients
        assert list(denominator) == [1, -1, 1]


# deck
def section_lines(section, caps):
    return ideal_lines(section, caps, UNIT) + [
        f"S{section}_hold {section}_out {section}_hold sample_out 0 ideal",
        f"C{section}_hold {section}_hold 0 {HOLD:g}",
        f"E{section}_held {section}_staircase 0 {section}_hold 0 1",
    ]


def deck(frequency):
    lines = [
        f"* Fleischer-Laker biquads with ideal switches and amplifiers, {frequency:g} Hz",
        "",
        "* clock phases and hold pulses",
        *clock_lines(),
        f"Vsample_in sample_in 0 pulse(0 1 {GAP / 4:g} {EDGE:g} {EDGE:g} {GAP / 4 - EDGE:g} {PERIOD:g})",
        f"Vsample_out sample_out 0 pulse(0 1 {0.75 * PERIOD:g} {EDGE:g} {EDGE:g} {TRACK:g} {PERIOD:g})",
        "",
        "* input sine and its full-period hold",
        f"Vsource source 0 sin(0 {AMPLITUDE:g} {frequency:g})",
        "Shold_in source hold_in sample_in 0 ideal",
        f"Chold_in hold_in 0 {HOLD:g}",
        "Eheld_in held 0 hold_in 0 1",
    ]
    for section in SIMULATED:
        lines += ["", f"* {section} section", *section_lines(section, SECTIONS[section])]
    stop = window_start() + SIGNAL_PERIODS / frequency + PERIOD
    lines += [
        "",
        "* control",
        SWITCH_MODEL,
        "* Gear integration, because trapezoidal steps at reltol 1e-6 fall below the minimum at the switch",
        "* edges. Trapezoidal steps at the default reltol give the same magnitudes within 1e-4 dB.",
        ".options reltol=1e-6 method=gear",
        f".tran 20n {stop:.12g} {SETTLE * PERIOD:.12g} 1u",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=16",
        "run",
        "wrdata staircase.txt " + " ".join(f"v({section}_staircase)" for section in SIMULATED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurement
def fundamental(time, values, frequency, start, periods):
    """Amplitude at frequency over whole signal periods from start, integrating the piecewise linear
    waveform exactly."""
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise DeckError(f"window {start:g} to {stop:g} s is outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate([[start], time[inside], [stop]])
    levels = numpy.concatenate([numpy.interp([start], time, values), values[inside],
                                numpy.interp([stop], time, values)])
    omega = 2 * numpy.pi * frequency
    phasor = numpy.exp(-1j * omega * points)
    step = numpy.diff(points)
    rise = numpy.diff(phasor)
    keep = step > 0
    slope = numpy.diff(levels)[keep] / step[keep]
    integral = levels[:-1][keep] * rise[keep] / (-1j * omega) \
        + slope * (step[keep] * phasor[1:][keep] / (-1j * omega) + rise[keep] / omega ** 2)
    return 2 * abs(integral.sum()) / (stop - start)


def window_start():
    return (SETTLE + 1) * PERIOD


def test_fundamental_of_a_held_sine_carries_the_sinc():
    frequency = 2000.0
    count = 256
    edges = numpy.arange(count + 1) * PERIOD
    held = numpy.sin(2 * numpy.pi * frequency * edges[:-1] + 0.3)
    time = numpy.repeat(edges, 2)[1:-1]
    values = numpy.repeat(held, 2)
    amplitude = fundamental(time, values, frequency, 0.0, 16)
    assert amplitude == pytest.approx(numpy.sinc(frequency / CLOCK), rel=1e-9)


def test_fundamental_refuses_a_window_past_the_run():
    time = numpy.linspace(0, 1e-3, 101)
    with pytest.raises(DeckError, match="outside"):
        fundamental(time, numpy.zeros(101), 2000.0, 0.0, 3)
    with pytest.raises(DeckError, match="outside"):
        fundamental(time, numpy.zeros(101), 2000.0, -1e-6, 1)


def test_reader_fails_on_missing_short_or_garbled_output(tmp_path):
    path = tmp_path / "staircase.txt"
    with pytest.raises(DeckError, match="not written"):
        read_wrdata(path, 2)
    path.write_text(" time v(a) v(b)\n 0 1 2\n")
    with pytest.raises(DeckError, match="header"):
        read_wrdata(path, 2)
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-6 1 x\n 2e-6 1 2\n")
    with pytest.raises(DeckError, match=":3: unparsed"):
        read_wrdata(path, 2)
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-6 1\n 2e-6 1 2\n")
    with pytest.raises(DeckError, match=":3: unparsed"):
        read_wrdata(path, 2)
    path.write_text(" time v(a) v(b)\n 0 1 2\n 2e-6 1 2\n 1e-6 1 2\n")
    with pytest.raises(DeckError, match="back"):
        read_wrdata(path, 2)


def test_drive_is_a_sine_sampled_in_the_deck():
    lines = deck(1300.0).splitlines()
    assert "pwl" not in deck(1300.0).lower()
    sources = [line for line in lines if line[:1] in ("V", "I", "B")]
    assert "Vsource source 0 sin(0 0.5 1300)" in sources
    assert all("pulse(" in line for line in sources if not line.startswith("Vsource "))
    assert [line.split()[0] for line in lines if "source" in line.split()[1:3]] == ["Vsource", "Shold_in"]
    assert [line.split()[0] for line in lines if "hold_in" in line.split()[1:5]] \
        == ["Shold_in", "Chold_in", "Eheld_in"]
    pulse = next(line for line in lines if line.startswith("Vsample_in ")).split("(")[1].rstrip(")").split()
    assert float(pulse[-1]) == pytest.approx(PERIOD)
    assert sum(float(value) for value in pulse[2:6]) < GAP


def test_deck_has_no_zero_capacitor_and_no_multiplier():
    for section in SIMULATED:
        for line in section_lines(section, SECTIONS[section]):
            assert " m=" not in line
            if line.startswith("C"):
                assert float(line.split()[3]) > 0


# transient
@pytest.fixture(scope="module", params=FREQUENCIES, ids=lambda frequency: f"{frequency:g}Hz")
def staircase(request, tmp_path_factory):
    needs_ngspice()
    frequency = request.param
    folder = tmp_path_factory.mktemp(f"fl_{frequency:g}hz")
    run(deck(frequency), folder)
    return frequency, read_wrdata(folder / "staircase.txt", len(SIMULATED))


@pytest.mark.parametrize("section", SIMULATED)
def test_held_output_follows_k_of_z_and_sinc(staircase, section):
    frequency, data = staircase
    values = data[:, 1 + SIMULATED.index(section)]
    measured = 20 * numpy.log10(fundamental(data[:, 0], values, frequency, window_start(), SIGNAL_PERIODS)
                                / AMPLITUDE)
    wanted = 20 * numpy.log10(expected(section, frequency) * numpy.sinc(frequency / CLOCK))
    assert abs(measured - wanted) <= LIMIT_DB, \
        f"{section} at {frequency:g} Hz: {measured:.4f} dB against {wanted:.4f} dB"


@pytest.mark.parametrize("section", SIMULATED)
def test_held_output_is_flat_for_the_whole_period(staircase, section):
    frequency, data = staircase
    values = data[:, 1 + SIMULATED.index(section)]
    count = int(SIGNAL_PERIODS * CLOCK / frequency) - 1
    update = window_start() + 0.75 * PERIOD + numpy.arange(count) * PERIOD
    early = numpy.interp(update + TRACK + 1e-6, data[:, 0], values)
    late = numpy.interp(update + PERIOD - 1e-6, data[:, 0], values)
    assert numpy.max(abs(late - early)) < 1e-6 * AMPLITUDE
    assert numpy.max(abs(numpy.diff(early))) > 1e-2 * AMPLITUDE

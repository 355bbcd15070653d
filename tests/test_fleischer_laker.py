import tomllib

import numpy
import pytest

from hoybq import design
from hoybq.flow import check, specification
from hoybq.flow import fleischer_laker as fl

ROOT = design.ROOT
FIXTURES = ROOT / "tests" / "fixtures"
KINDS = {"allpass": ("allpass", "E"), "bandpass": ("bandpass", "F"), "highpass": ("elliptic", "F"),
         "lowpass": ("elliptic", "E")}
CLOCK = 32000.0


def table4():
    with open(FIXTURES / "halasz_table4.toml", "rb") as handle:
        return tomllib.load(handle)


def monic(caps):
    numerator, denominator = fl.transfer(caps)
    return numerator / denominator[0], denominator / denominator[0]


def test_table4_reproduces_the_final_column_of_table_3():
    with open(FIXTURES / "halasz_table3.toml", "rb") as handle:
        rows = tomllib.load(handle)["rows"]
    hz = numpy.array([row["hz"] for row in rows])
    gain = numpy.ones(len(hz), dtype=complex)
    for caps in table4().values():
        gain *= fl.nodes(caps, hz, CLOCK)[1]
    magnitude = 20 * numpy.log10(numpy.abs(gain))
    # the deep notch at 3950 Hz moves with the third digit of the capacitors
    assert magnitude[:-1] == pytest.approx([row["final_db"] for row in rows[:-1]], abs=0.015)
    assert magnitude[-1] == pytest.approx(rows[-1]["final_db"], abs=0.2)


def test_node_equations_agree_with_the_transfer_function():
    hz = numpy.array([300.0, 1300.0, 7000.0])
    z = numpy.exp(2j * numpy.pi * hz / CLOCK)
    for caps in table4().values():
        numerator, denominator = fl.transfer(caps)
        _, out = fl.nodes(caps, hz, CLOCK)
        assert out == pytest.approx(-numpy.polyval(numerator, z) / numpy.polyval(denominator, z), rel=1e-12)


@pytest.mark.parametrize("name", list(KINDS))
def test_mapping_reproduces_table4_with_the_papers_levels(name):
    paper = table4()[name]
    numerator, denominator = monic(paper)
    caps = fl.map_section(numerator, denominator, *KINDS[name])
    hz = fl.grid(CLOCK)
    ours, theirs = (numpy.abs(fl.nodes(c, hz, CLOCK)[0]).max() for c in (caps, paper))
    caps = fl.normalise(fl.scale_first(caps, theirs / ours))
    for capacitor in fl.NAMES:
        assert caps[capacitor] == pytest.approx(paper[capacitor], rel=0.01, abs=1e-9), capacitor


def test_equal_peaks_do_not_give_table4():
    # Table 4 keeps each section's own gain and V1 level, so our scaling rule differs from it (a listed miss)
    paper = table4()
    sections = [fl.map_section(*monic(paper[name]), *KINDS[name]) for name in KINDS]
    scaled = fl.cascade(sections, CLOCK)

    # the rule itself: every V1 and every output peaks at the last output's peak, the cascade unchanged
    found = [value for pair in fl.peaks(scaled, CLOCK) for value in pair]
    assert found == pytest.approx([found[-1]] * len(found), rel=1e-9)
    hz = numpy.array([300.0, 1300.0, 3000.0])
    before, after = numpy.ones(len(hz), dtype=complex), numpy.ones(len(hz), dtype=complex)
    for original, caps in zip(sections, scaled):
        before *= fl.nodes(original, hz, CLOCK)[1]
        after *= fl.nodes(caps, hz, CLOCK)[1]
        for names in fl.GROUNDS.values():
            assert min(caps[n] for n in names if caps[n] > 0) == pytest.approx(1.0)
    assert after == pytest.approx(before, rel=1e-9)

    # and it is not the paper's
    worst = max(abs(caps[c] / paper[name][c] - 1) for caps, name in zip(scaled, KINDS) for c in fl.NAMES if paper[name][c])
    assert worst > 0.01
    levels = [first / out for first, out in fl.peaks(list(paper.values()), CLOCK)]
    assert levels[0] < 0.8 and levels[-1] > 1.0


def test_cascade_peaks_every_output_at_the_last():
    clock, unit, sections = check.load_coefficients(ROOT / "design/coefficients.toml")
    chosen = [fl.map_section(*fl.digital(s, clock, unit), s["type"], "E") for s in sections]
    before = numpy.ones(1000, dtype=complex)
    hz = fl.grid(clock, 1000)
    for caps in chosen:
        before = before * fl.nodes(caps, hz, clock)[1]
    scaled = fl.cascade(chosen, clock)
    found = [value for pair in fl.peaks(scaled, clock) for value in pair]
    assert found == pytest.approx([found[-1]] * len(found), rel=1e-9)
    after = numpy.ones(1000, dtype=complex)
    for caps in scaled:
        after = after * fl.nodes(caps, hz, clock)[1]
    assert after == pytest.approx(before, rel=1e-9)
    for caps in scaled:
        for names in fl.GROUNDS.values():
            assert min(caps[n] for n in names if caps[n] > 0) == pytest.approx(1.0)


@pytest.mark.parametrize("damping", fl.DAMPING)
def test_mapping_realises_the_optimised_sections(damping):
    clock, unit, sections = check.load_coefficients(ROOT / "design/coefficients.toml")
    hz = numpy.array([830.0, 1300.0, 2000.0])
    z = numpy.exp(2j * numpy.pi * hz / clock)
    for section in sections:
        numerator, denominator = fl.digital(section, clock, unit)
        caps = fl.map_section(numerator, denominator, section["type"], damping)
        assert caps[damping] > 0 and caps["EF".replace(damping, "")] == 0
        _, out = fl.nodes(caps, hz, clock)
        assert out == pytest.approx(-numpy.polyval(numerator, z) / numpy.polyval(denominator, z), rel=1e-9)


def test_normalise_takes_the_smallest_in_either_order():
    caps = dict.fromkeys(fl.NAMES, 0.0)
    caps.update(D=4.0, C=2.0, G=0.5, B=3.0, A=6.0, I=1.5)
    result = fl.normalise(caps)
    assert result["G"] == 1.0 and result["D"] == 8.0 and result["I"] == 1.0 and result["A"] == 4.0
    caps.update(C=0.5, G=2.0)
    result = fl.normalise(caps)
    assert result["C"] == 1.0 and result["G"] == 4.0


def test_mapping_refuses_what_it_cannot_realise():
    with pytest.raises(fl.MappingError, match="damping must be E or F"):
        fl.map_section([1, 0, -1], [1, -1.8, 0.9], "bandpass", "Q")
    with pytest.raises(fl.MappingError, match="no Fleischer-Laker mapping for a section of type 'notch'"):
        fl.map_section([1, 0, 1], [1, -1.8, 0.9], "notch", "E")
    # a numerator with N(1) < 0 would need a negative G
    with pytest.raises(fl.MappingError, match="capacitor G comes out negative"):
        fl.map_section([1, -3, 1], [1, -1.8, 0.9], "elliptic", "E")

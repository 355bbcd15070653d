import re

import numpy
import pytest

from conftest import one_line
from hoybq import design
from hoybq.flow import check, specification

ROOT = design.ROOT
SPEC = ROOT / "specs" / "voiceband.toml"
COEFFICIENTS = ROOT / "design" / "coefficients.toml"
BOUND = "hz = 2000.0\nmin_db = 6.50\nmax_db = 7.5"


def committed():
    spec = specification.load(SPEC)
    _, _, sections = check.load_coefficients(COEFFICIENTS)
    return spec, sections


def spec_with(tmp_path, text):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    return path


# held margin against the K(z) margin
@pytest.mark.parametrize("offset, status", [(0.001, 1), (-0.001, 0)], ids=["just below", "just inside"])
def test_held_margin_decides_while_k_of_z_holds(tmp_path, capsys, offset, status):
    # 2000 Hz has the most sin(x)/x droop of the lower bounds (0.056 dB), so K(z) keeps its margin there
    spec, sections = committed()
    magnitude, _ = check.response(check.digital(sections, spec.clock_hz, spec.unit_hz), [2000.0], spec.clock_hz)
    held = magnitude[0] + 20 * numpy.log10(numpy.sinc(2000.0 / spec.clock_hz))
    text = SPEC.read_text()
    assert BOUND in text
    path = spec_with(tmp_path, text.replace(BOUND, f"hz = 2000.0\nmin_db = {held + offset:.6f}\nmax_db = 7.5"))

    sampled, staircase, _ = check.check(specification.load(path), spec.clock_hz, spec.unit_hz, sections)
    assert staircase[0] == pytest.approx(-offset, abs=1e-6)
    assert staircase[1] == f"2000 Hz, above {held + offset:g} dB"
    assert sampled[0] > 0.05

    assert check.main([str(path), "--coefficients", str(COEFFICIENTS)]) == status
    if status:
        one_line(capsys.readouterr().err, r"^hoybq check: mask missed by 0\.0010 dB$")


# mismatched coefficients
def test_unit_alone_mismatched_is_refused():
    spec, sections = committed()
    with pytest.raises(check.CheckError, match=r"for 32000 Hz and unit 50 Hz, the specification for 32000 and 100 Hz"):
        check.check(spec, spec.clock_hz, 50.0, sections)


def test_section_types_in_another_order_are_refused():
    spec, sections = committed()
    swapped = [sections[1], sections[0]] + sections[2:]
    with pytest.raises(check.CheckError, match="section types differ from the specification's"):
        check.check(spec, spec.clock_hz, spec.unit_hz, swapped)
    # the two elliptic sections swapped keep the types in order, so that is judged on its response
    check.check(spec, spec.clock_hz, spec.unit_hz, sections[:2] + [sections[3], sections[2]])


def test_zero_cascade_is_refused(tmp_path, capsys):
    # a band-pass section with e = 0 keeps its type's structure and has no numerator at all
    spec, sections = committed()
    silent = [dict(section) for section in sections]
    silent[1]["e"] = 0.0
    with pytest.raises(check.CheckError, match="zero or not finite"):
        check.check(spec, spec.clock_hz, spec.unit_hz, silent)

    path = tmp_path / "coefficients.toml"
    text, count = re.subn(r'(name = "bandpass"\n(?:.*\n)*?)e = \S+\n', r"\1e = 0.0\n", COEFFICIENTS.read_text(), count=1)
    assert count == 1
    path.write_text(text)
    assert check.main([str(SPEC), "--coefficients", str(path)]) == 1
    one_line(capsys.readouterr().err, r"^hoybq check: .*zero or not finite")

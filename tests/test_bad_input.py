import re
import subprocess
import sys

import pytest

from conftest import one_line
from hoybq import design
from hoybq.flow import allocate, check, optimise, quantise, specification
from hoybq.simulation import bias_bench, crossings, spice

ROOT = design.ROOT
SPEC = ROOT / "specs" / "voiceband.toml"
COEFFICIENTS = ROOT / "design" / "coefficients.toml"
CAPACITORS = ROOT / "design" / "capacitors.toml"
OTA_UNIT = ROOT / "design" / "ota_unit.toml"
CROSSINGS = ROOT / "design" / "crossings.toml"


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def changed(path, old, new, count=1):
    text = path.read_text()
    assert old in text, old
    return text.replace(old, new, count)


def check_fails(capsys, spec, coefficients, pattern):
    assert check.main([str(spec), "--coefficients", str(coefficients)]) == 1
    one_line(capsys.readouterr().err, r"^hoybq check: " + pattern)


def spec_fails(tmp_path, capsys, text, pattern):
    """A specification that check and optimise both refuse in one line, optimise writing nothing."""
    spec = written(tmp_path, "spec.toml", text)
    check_fails(capsys, spec, COEFFICIENTS, pattern)
    out = tmp_path / "out.toml"
    assert optimise.main([str(spec), "--out", str(out), "--plot", str(tmp_path / "p.png")]) == 1
    one_line(capsys.readouterr().err, r"^hoybq optimise: " + pattern)
    assert not out.exists()


# numbers that are not finite
@pytest.mark.parametrize("old, new, pattern", [
    ("hz = 420.0\nmax_db = -29.5", "hz = 420.0\nmax_db = nan", r"\S*spec\.toml \[\[mask\]\] 1: field max_db is nan, not a finite number$"),
    ("min_db = 6.45", "min_db = -inf", r"\S*spec\.toml \[\[mask\]\] 2: field min_db is -inf, not a finite number$"),
    ("clock_hz = 32000.0", "clock_hz = inf", r"\S*spec\.toml: field clock_hz is inf, not a finite number$"),
    ("delay_tolerance_us = 10.0", "delay_tolerance_us = inf", r"\S*spec\.toml: field delay_tolerance_us is inf"),
    ("us = 685.0", "us = nan", r"\S*spec\.toml \[\[delay\]\] 3: field us is nan"),
    ("b = 160.0", "b = +inf", r"\S*spec\.toml \[\[section\]\] 2: field b is inf"),
], ids=["nan bound", "minus inf bound", "inf clock", "inf tolerance", "nan delay", "inf coefficient"])
def test_a_specification_with_a_number_that_is_not_finite_is_refused(tmp_path, capsys, old, new, pattern):
    spec_fails(tmp_path, capsys, changed(SPEC, old, new), pattern)


def test_coefficients_and_capacitors_with_a_number_that_is_not_finite_are_refused(tmp_path, capsys):
    coefficients = written(tmp_path, "coefficients.toml", changed(COEFFICIENTS, "unit_hz = 100.0", "unit_hz = nan"))
    check_fails(capsys, SPEC, coefficients, r"\S*coefficients\.toml: field unit_hz is nan, not a finite number$")
    coefficients.write_text(re.sub(r"(?m)^a = \S+", "a = inf", COEFFICIENTS.read_text(), count=1))
    check_fails(capsys, SPEC, coefficients, r"\S*coefficients\.toml \[\[section\]\] 1: field a is inf")
    capacitors = written(tmp_path, "capacitors.toml", re.sub(r"\bff = [\d.]+", "ff = nan", CAPACITORS.read_text(), count=1))
    with pytest.raises(design.DesignError, match=r"capacitors\.toml \[\[section\]\] 1: field A\.ff is nan"):
        allocate.read(capacitors)
    capacitors.write_text(re.sub(r"unit_ff = \[[\d.]+", "unit_ff = [inf", CAPACITORS.read_text(), count=1))
    with pytest.raises(design.DesignError, match=r"capacitors\.toml \[\[section\]\] 1: value 1 of field unit_ff is inf, not a finite number$"):
        allocate.read(capacitors)


# files that are not UTF-8
def latin1(tmp_path, name, source):
    """A copy of source with a Latin-1 comment at its end, and the number of that line."""
    path = tmp_path / name
    path.write_bytes(source.read_bytes() + "# r\u00e9sum\u00e9\n".encode("latin-1"))
    return path, source.read_text().count("\n") + 1


def test_a_design_file_that_is_not_utf8_is_refused(tmp_path, capsys):
    spec, line = latin1(tmp_path, "spec.toml", SPEC)
    check_fails(capsys, spec, COEFFICIENTS, rf"\S*spec\.toml: line {line}: byte 0xe9 is not UTF-8 text$")
    coefficients, line = latin1(tmp_path, "coefficients.toml", COEFFICIENTS)
    check_fails(capsys, SPEC, coefficients, rf"\S*coefficients\.toml: line {line}: byte 0xe9 is not UTF-8 text$")
    capacitors, line = latin1(tmp_path, "capacitors.toml", CAPACITORS)
    with pytest.raises(design.DesignError, match=rf"capacitors\.toml: line {line}: byte 0xe9 is not UTF-8 text$"):
        allocate.read(capacitors)


def test_a_bench_netlist_that_is_not_utf8_is_refused(tmp_path, capsys):
    netlist, line = latin1(tmp_path, "bias.spice", ROOT / "cells" / "hoybq_bias.spice")
    folder = tmp_path / "run"
    assert bias_bench.main(["--corner", "tt", "--netlist", str(netlist), "--dir", str(folder)]) == 1
    one_line(capsys.readouterr().err, rf"^bias bench failed: \S*bias\.spice: line {line}: byte 0xe9 is not UTF-8 text$")
    assert not folder.exists()


def test_nan_in_the_unit_ota_and_the_sizing_is_refused(tmp_path):
    path = written(tmp_path, "ota_unit.toml", changed(OTA_UNIT, "gm = 20.2e-6", "gm = nan"))
    with pytest.raises(design.DesignError, match=r"ota_unit\.toml: field settling\.gm is nan"):
        allocate.unit_ota(path)
    path = written(tmp_path, "sizing.toml", changed(design.SIZING, "w = 40.0", "w = inf"))
    with pytest.raises(design.DesignError, match=r"sizing\.toml: field ota\.device\.input\.w is inf"):
        design.load(path)


def test_a_margin_or_delay_of_nan_is_never_a_pass():
    mask = [(830.0, 6.45, 7.5), (1300.0, 8.2, 8.6)]
    with pytest.raises(check.CheckError, match=r"response at 1300 Hz is nan"):
        check.worst_margin(mask, [7.0, float("nan")])
    with pytest.raises(check.CheckError, match=r"response at 830 Hz is nan"):
        check.worst_margin(mask, [float("nan"), 8.4])
    with pytest.raises(check.CheckError, match="not a finite number"):
        check.worst_delay([(830.0, 1280.0)], [float("nan")])
    spec = specification.load(SPEC)
    nan = (float("nan"), "")
    assert check.misses(spec, nan, (0.1, ""), (1.0, "")) == ["mask missed by nan dB"]
    assert check.misses(spec, (0.1, ""), nan, (1.0, "")) == ["mask missed by nan dB"]
    assert check.misses(spec, (0.1, ""), (0.1, ""), nan) == ["delay error nan us exceeds 10 us"]
    assert check.misses(spec, (0.0, ""), (0.0, ""), (10.0, "")) == []


def test_require_positive_refuses_infinity():
    with pytest.raises(design.DesignError, match=r"here: field 'x' must be a finite number, not inf"):
        design.require_positive({"x": float("inf")}, "x", "here")
    with pytest.raises(design.DesignError, match=r"here: field 'x' must be a finite number, not nan"):
        design.require_positive({"x": float("nan")}, "x", "here")
    assert design.require_positive({"x": 1e300}, "x", "here") == 1e300


# one name for an entry of an array of tables, counted from 1
@pytest.mark.parametrize("entry, hz, field", [(1, "420.0", "max_db"), (2, "830.0", "min_db")], ids=["first", "second"])
def test_a_mask_entry_has_one_name_in_every_message(tmp_path, capsys, entry, hz, field):
    old = re.search(rf"hz = {hz}\n{field} = \S+", SPEC.read_text()).group()
    name = rf"\S*spec\.toml \[\[mask\]\] {entry}: "
    check_fails(capsys, written(tmp_path, "spec.toml", changed(SPEC, old, f"hz = {hz}\n{field} = nan")), COEFFICIENTS,
                name + rf"field {field} is nan, not a finite number$")
    check_fails(capsys, written(tmp_path, "spec.toml", changed(SPEC, old, old + "\nmax_dB = 1.0")), COEFFICIENTS,
                name + r"unknown field 'max_dB'")


# fields that no reader takes
@pytest.mark.parametrize("old, new, pattern", [
    ("min_db = 6.45", "min_dB = 6.45", r"\S*spec\.toml \[\[mask\]\] 2: unknown field 'min_dB', expected one of hz, min_db, max_db$"),
    ("us = 685.0", "us = 685.0\ntolerance_us = 5.0", r"\S*spec\.toml \[\[delay\]\] 3: unknown field 'tolerance_us'"),
    ("e = 30.0", "e = 30.0\nf = 1.0", r"\S*spec\.toml \[\[section\]\] 2: unknown field 'f'"),
    ("unit_hz = 100.0", "unit_hz = 100.0\nclock = 32000.0", r"\S*spec\.toml: unknown field 'clock', expected one of clock_hz"),
], ids=["misspelt bound", "delay", "section", "top"])
def test_an_unknown_field_of_the_specification_is_refused(tmp_path, capsys, old, new, pattern):
    spec_fails(tmp_path, capsys, changed(SPEC, old, new), pattern)


def test_unknown_fields_of_the_coefficients_are_refused(tmp_path, capsys):
    coefficients = written(tmp_path, "coefficients.toml", changed(COEFFICIENTS, "iterations = 300", "iteration = 300"))
    check_fails(capsys, SPEC, coefficients, r"\S*coefficients\.toml: unknown field 'iteration'")
    coefficients.write_text(changed(COEFFICIENTS, 'type = "allpass"', 'type = "allpass"\ndamping = "E"'))
    check_fails(capsys, SPEC, coefficients, r"\S*coefficients\.toml \[\[section\]\] 1: unknown field 'damping'")


@pytest.mark.parametrize("old, new, pattern", [
    ("ota_units = 21", "ota_unit = 21", r"capacitors\.toml: unknown field 'ota_unit'"),
    ('"OTA" = ', '"ota" = ', r"capacitors\.toml \[noise_uvrms\.tt\]: unknown field 'ota'"),
    ("[noise_uvrms.tt]", "[noise_uvrms.typical]", r"\[noise_uvrms\]: unknown field 'typical'"),
    ('damping = "F"', 'dampin = "F"', r"capacitors\.toml \[\[section\]\] 1: unknown field 'dampin'"),
    ("cells = 1,", "cell = 1,", r"\[\[section\]\] 1, capacitor A: unknown field 'cell'"),
    ("c_leff_pf = ", "c_lef_pf = ", r"capacitors\.toml \[\[ota\]\] 1: unknown field 'c_lef_pf'"),
    ("side_um = ", "sides_um = ", r"capacitors\.toml \[hold\]: unknown field 'sides_um'"),
], ids=["top", "noise source", "noise corner", "section", "capacitor", "position", "hold"])
def test_unknown_fields_of_the_capacitors_are_refused(tmp_path, old, new, pattern):
    with pytest.raises(design.DesignError, match=pattern):
        allocate.read(written(tmp_path, "capacitors.toml", changed(CAPACITORS, old, new)))


def test_the_committed_capacitors_read():
    table = allocate.read(CAPACITORS)
    assert [section["position"] for section in table["section"]] == [1, 2, 3, 4]


def test_unknown_fields_of_the_unit_ota_are_refused(tmp_path):
    path = written(tmp_path, "ota_unit.toml", changed(OTA_UNIT, "bias_low = 0.817", "bias_low = 0.817\nbias_high = 1.2"))
    with pytest.raises(design.DesignError, match=r"ota_unit\.toml \[settling\]: unknown field 'bias_high'"):
        allocate.unit_ota(path)
    path.write_text(OTA_UNIT.read_text() + "\n[slew]\nrate = 1.0\n")
    with pytest.raises(design.DesignError, match=r"ota_unit\.toml: unknown field 'slew'"):
        allocate.unit_ota(path)


@pytest.mark.parametrize("old, new, pattern", [
    ("ng = 8", "ng = 8\nm = 2", r"\[ota\.device\.input\]: unknown field 'm', expected one of type, w, l, ng$"),
    ("unit_current = 0.5e-6", "unit_current = 0.5e-6\nunit_curent = 0.6e-6", r"\[ota\]: unknown field 'unit_curent'"),
    ("[ota]", "[otas]\nx = 1\n[ota]", r"sizing\.toml: unknown field 'otas', expected one of ota, bias$"),
], ids=["device", "cell table", "top"])
def test_unknown_fields_of_the_sizing_are_refused(tmp_path, old, new, pattern):
    path = written(tmp_path, "sizing.toml", changed(design.SIZING, old, new))
    with pytest.raises(design.DesignError, match=pattern):
        design.devices(design.load(path), "ota", path)


def test_an_unknown_field_of_a_resistor_is_refused(tmp_path):
    text = re.sub(r"(\[bias\.resistor\.ptat\]\n(?:.*\n)*?b = \d+)", r"\1\nbends = 3", design.SIZING.read_text(), count=1)
    path = written(tmp_path, "sizing.toml", text)
    with pytest.raises(design.DesignError, match=r"\[bias\.resistor\.ptat\]: unknown field 'bends'"):
        design.devices(design.load(path), "bias", path)


# frequencies at half the clock and above
@pytest.mark.parametrize("table", ["mask", "delay"])
def test_a_frequency_at_half_the_clock_is_refused_and_just_below_read(tmp_path, capsys, table):
    old = "hz = 3950.0\nmax_db = -29.5" if table == "mask" else "hz = 2000.0\nus = 1440.0"
    index = 7 if table == "mask" else 5
    for hz in ("16000.0", "20000.0"):
        spec = written(tmp_path, "spec.toml", changed(SPEC, old, old.replace(old.split("\n")[0][5:], hz)))
        check_fails(capsys, spec, COEFFICIENTS,
                    rf"\S*spec\.toml \[\[{table}\]\] {index}: hz = {float(hz):g} lies at or above half the clock \(16000 Hz\)$")
    spec.write_text(changed(SPEC, old, old.replace(old.split("\n")[0][5:], "15999.0")))
    points = specification.load(spec).mask if table == "mask" else specification.load(spec).delays
    assert points[-1][0] == 15999.0


# optimise refuses its own miss
def test_optimise_writes_nothing_when_its_result_misses(tmp_path, capsys):
    out, picture = tmp_path / "coefficients.toml", tmp_path / "plot.png"
    assert optimise.main([str(SPEC), "--out", str(out), "--plot", str(picture), "--iterations", "1"]) == 1
    said = capsys.readouterr()
    one_line(said.err, r"^hoybq optimise: the result misses the specification \(worst margin -0\.26\d\d dB, worst delay "
                       r"error 36\.\d+ us against 10 us\), so \S+coefficients\.toml is not written$")
    assert re.search(r"^worst_margin_db = -0\.26\d\d  \(limit 0 dB or more: missed\)$", said.out, re.M)
    assert not out.exists() and not picture.exists()


def test_a_plot_that_fails_leaves_no_coefficients(tmp_path, capsys):
    blocked = written(tmp_path, "file", "")
    out = tmp_path / "coefficients.toml"
    assert optimise.main([str(SPEC), "--out", str(out), "--plot", str(blocked / "plot.png")]) == 1
    one_line(capsys.readouterr().err, r"^hoybq optimise: .*file")
    assert not out.exists()


def test_make_checks_the_coefficients_before_it_allocates():
    text = (ROOT / "Makefile").read_text()
    assert re.search(r"^\.DELETE_ON_ERROR:$", text, re.M)
    result = subprocess.run(["make", "-n", "-B", "build/design/capacitors.toml"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    steps = [line for line in result.stdout.splitlines() if "-m hoybq " in line]
    assert [line.split("-m hoybq ")[1].split()[0] for line in steps] == ["optimise", "check", "allocate"]


# allocate refuses coefficients that miss the specification
def test_allocate_refuses_three_sections(tmp_path, capsys):
    text = COEFFICIENTS.read_text()
    three = text[:text.rindex("[[section]]")]
    coefficients = written(tmp_path, "coefficients.toml", three)
    out = tmp_path / "capacitors.toml"
    assert allocate.main([str(coefficients), "--out", str(out)]) == 1
    one_line(capsys.readouterr().err, r"^hoybq allocate: \S*coefficients\.toml: the coefficients' section types differ")
    assert not out.exists()


def test_allocate_refuses_the_unoptimised_start(tmp_path, capsys):
    spec = specification.load(SPEC)
    coefficients = written(tmp_path, "coefficients.toml", optimise.coefficients_text(SPEC, spec, spec.sections, 0))
    out = tmp_path / "capacitors.toml"
    assert allocate.main([str(coefficients), "--out", str(out)]) == 1
    one_line(capsys.readouterr().err, r"^hoybq allocate: \S*coefficients\.toml misses specs/voiceband\.toml "
                                      r"\(mask missed by 0\.\d+ dB; delay error \S+ us exceeds 10 us\); run hoybq optimise first$")
    assert not out.exists()


def test_allocate_names_the_capacitor_that_cannot_be_built():
    clock, unit, sections = check.load_coefficients(COEFFICIENTS)
    broken = [dict(section, d=-section["d"]) if section["name"] == "highpass" else section for section in sections]
    with pytest.raises(allocate.AllocationError,
                       match=r"none of the 384 orders and damping choices can be built; the last, lowpass \(F\), "
                             r"highpass \(F\), bandpass \(F\), allpass \(F\), fails at highpass at position 2: "
                             r"elliptic section, F-type: capacitor G comes out negative \(-0\.00\d+\)"):
        allocate.search(broken, clock, unit, allocate.unit_ota(), quantise.kit_mim())


# library modules
@pytest.mark.parametrize("module", ["quantise", "noise", "fleischer_laker"])
@pytest.mark.parametrize("arguments", [[], ["design/capacitors.toml"]], ids=["bare", "with an argument"])
def test_a_library_module_refuses_to_run(module, arguments):
    result = subprocess.run([sys.executable, "-m", f"hoybq.flow.{module}", *arguments], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == ""
    one_line(result.stderr, rf"^hoybq\.flow\.{module}: a library module with no command line")


# corners checked before anything runs
@pytest.mark.parametrize("old, new, pattern", [
    ('process = "ff"', 'process = "nokit"', r"process must be one of tt, ss, ff, sf, fs, not 'nokit'"),
    ('res = "bcs"', 'res = "nokit"', r"res must be one of typ, wcs, bcs, not 'nokit'"),
    ("vdd = 3.0", "vdd = 0.0", r"vdd must be positive, not 0"),
    ("vdd = 3.0", "vdd = -3.0", r"vdd must be positive, not -3"),
    ("temp = 85", "temp = -300", r"temp = -300 C lies outside the models' -40 to 125 C"),
    ("temp = 85", "temp = 126", r"temp = 126 C lies outside"),
    ('name = "fast_hot_3v0"', 'name = "fast_hot_3v0"\nseed = 3', r"\[\[crossing\]\] 1: unknown field 'seed'"),
    ('name = "fast_wcs_hot_3v0"', 'name = "fast_hot_3v0"', r"crossing fast_hot_3v0: the name is given twice"),
], ids=["process", "resistor corner", "zero supply", "negative supply", "cold", "hot", "unknown field", "twice"])
def test_crossings_are_checked_at_load(tmp_path, old, new, pattern):
    path = written(tmp_path, "crossings.toml", changed(CROSSINGS, old, new))
    with pytest.raises(design.DesignError, match=r"crossings\.toml.*" + pattern):
        crossings.crossings(path)


def test_crossing_temperatures_at_the_models_limits_read(tmp_path):
    path = written(tmp_path, "crossings.toml", changed(CROSSINGS, "temp = 85", "temp = 125"))
    assert crossings.crossings(path)["fast_hot_3v0"]["temp"] == 125
    path.write_text(changed(CROSSINGS, "temp = 85", "temp = -40"))
    assert crossings.crossings(path)["fast_hot_3v0"]["temp"] == -40


@pytest.mark.parametrize("arguments, pattern", [
    (["--corner", "tt", "--temp", "-300"], r"temp = -300 C lies outside the models' -40 to 125 C$"),
    (["--corner", "tt", "--temp", "nan"], r"argument --temp: must be a finite number, not 'nan'$"),
    (["--process", "tt", "--temp", "27", "--vdd", "0"], r"vdd must be positive, not 0$"),
    (["--process", "nokit", "--temp", "27", "--vdd", "3.3"], r"process must be one of"),
], ids=["below absolute zero", "nan", "no supply", "unknown process"])
def test_bias_bench_checks_its_conditions_before_ngspice(tmp_path, capsys, arguments, pattern):
    folder = tmp_path / "run"
    assert bias_bench.main([*arguments, "--dir", str(folder)]) == 1
    one_line(capsys.readouterr().err, r"^bias bench failed: .*" + pattern)
    assert not folder.exists()


def test_limits_corners_pass_the_same_check():
    for corner in spice.corners().values():
        spice.checked(corner)

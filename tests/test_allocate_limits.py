import math
import re

import pytest

from conftest import one_line
from hoybq import design
from hoybq.flow import allocate, noise, quantise

ROOT = design.ROOT
COEFFICIENTS = ROOT / "design" / "coefficients.toml"
PHASE = allocate.PHASE / 32000.0
FLOOR = allocate.SMALLEST_UNIT_FF


@pytest.fixture(scope="module")
def mim():
    return quantise.kit_mim()


# smallest unit
def weights(items, mim):
    """kT/C power for a 1 fF unit and area for a 1 fF unit, by hand at fast_hot."""
    kt = noise.BOLTZMANN * (85.0 + 273.15) / 0.9
    return [item["ktc"] * kt / 1e-15 for item in items], [item["units"] / mim.area_ff_per_um2 for item in items]


QUIET = {"ktc": 1.0, "units": 40.0}
LOUD = {"ktc": 9.0, "units": 10.0}


@pytest.mark.parametrize("items", [[QUIET, LOUD], [LOUD, QUIET]], ids=["quiet first", "loud first"])
def test_unit_just_over_the_floor_stays_free(mim, items):
    powers, areas = weights(items, mim)
    spread = sum(math.sqrt(p * a) for p, a in zip(powers, areas))
    quiet = items.index(QUIET)
    boundary = FLOOR * spread / math.sqrt(powers[quiet] / areas[quiet])

    # just over: both units in proportion to sqrt(n / a), the quiet one a hair above the floor
    area = boundary * (1 + 1e-6)
    units = allocate.units_for(items, area)
    assert units[quiet] == pytest.approx(FLOOR * (1 + 1e-6), rel=1e-12)
    assert units[quiet] > FLOOR
    assert units[1 - quiet] == pytest.approx(area * math.sqrt(powers[1 - quiet] / areas[1 - quiet]) / spread, rel=1e-12)

    # just under: the quiet one is held at the floor and the loud one takes the rest
    area = boundary * (1 - 1e-6)
    units = allocate.units_for(items, area)
    assert units[quiet] == FLOOR
    assert units[1 - quiet] == pytest.approx((area - areas[quiet] * FLOOR) / areas[1 - quiet], rel=1e-12)


@pytest.mark.parametrize("items", [[QUIET, LOUD], [LOUD, QUIET]], ids=["quiet first", "loud first"])
def test_area_that_holds_no_integrator_at_the_floor_is_refused(mim, items):
    _, areas = weights(items, mim)
    least = FLOOR * sum(areas)
    units = allocate.units_for(items, least * (1 + 1e-6))
    assert min(units) == FLOOR and max(units) == pytest.approx(FLOOR, rel=1e-5)
    with pytest.raises(allocate.AllocationError, match="cannot hold every integrator at the smallest unit"):
        allocate.units_for(items, least * (1 - 1e-6))
    with pytest.raises(allocate.AllocationError, match="cannot hold every integrator at the smallest unit"):
        allocate.units_for(items, 0.0)


# cores per position
LEG = 1.5e-6


def hand_ota(count, positions=3):
    """A position OTA whose core current makes exactly count cores, hold included, fill the current limit
    beside one bias leg for each of positions."""
    return {"core": (allocate.OTA_CURRENT_LIMIT - positions * LEG) / count, "leg": LEG, "noise": 1e-3}


def positions_for(*parts):
    return [{"ota": part} for part in parts]


LIMIT = 20 - allocate.HOLD_UNITS


def test_no_unit_is_added_at_the_current_limit():
    # far over the OTA budget, so only the current limit stops the additions
    items = positions_for(100.0, 200.0)
    assert allocate.ota_units(items, [LIMIT - 9, 9], hand_ota(20)) == [LIMIT - 9, 9]
    assert allocate.ota_units(items, [LIMIT - 10, 9], hand_ota(20)) == [LIMIT - 10, 10]


def test_every_position_takes_one_bias_leg():
    items = positions_for(100.0, 200.0)
    ota = hand_ota(20)
    assert allocate.ota_current([1, 2, 6], ota) == pytest.approx(9 * ota["core"] + 3 * LEG, rel=1e-12, abs=0)

    # a leg a hair larger leaves no room for the last core
    over = dict(ota, leg=LEG * (1 + 1e-6))
    assert allocate.ota_units(items, [LIMIT - 10, 9], over) == [LIMIT - 10, 9]
    assert allocate.ota_units(items, [LIMIT - 10, 9], ota) == [LIMIT - 10, 10]


@pytest.mark.parametrize("parts, expected", [((100.0, 200.0), [9, 10]), ((200.0, 100.0), [10, 9])],
                         ids=["larger second", "larger first"])
def test_extra_unit_goes_to_the_larger_noise_gain(parts, expected):
    assert LIMIT == 19
    assert allocate.ota_units(positions_for(*parts), [9, 9], hand_ota(20)) == expected


def test_tie_goes_to_the_earlier_position():
    assert allocate.ota_units(positions_for(100.0, 100.0), [9, 9], hand_ota(20)) == [10, 9]
    assert allocate.ota_units(positions_for(100.0, 100.0, 100.0), [6, 6, 6], hand_ota(20, 4)) == [7, 6, 6]


@pytest.mark.parametrize("scale, expected", [(1 - 1e-6, [1, 1]), (1 + 1e-6, [2, 1])], ids=["inside", "over"])
def test_units_are_added_only_over_the_ota_budget(scale, expected):
    density = 1e-6 / (noise.BAND_HZ[1] - noise.BAND_HZ[0])
    part = (allocate.OTA_BUDGET * scale) ** 2 / (2 * density)
    assert allocate.ota_units(positions_for(part, part), [1, 1], hand_ota(20)) == expected


# settling
def settling_figures():
    ota = allocate.unit_ota()
    tail, gm = ota["tail"] * ota["bias_low"], ota["gm"] * ota["bias_low"]
    return ota, tail, gm


def test_load_needing_64_units_settles_and_65_does_not():
    ota, tail, gm = settling_figures()
    step, beta = 0.37, 0.5
    linear = tail / gm
    assert step * beta > linear

    # slewing then linear settling, both inversely proportional to the count for a given load
    per_farad = (step - linear / beta) / tail + math.log(linear / (beta * allocate.SETTLE_ERROR * step)) / (beta * gm)
    load = 64 * PHASE / per_farad
    units, time = allocate.settle_units(step, beta, load * (1 - 1e-6), ota, PHASE)
    assert units == 64
    assert time == pytest.approx(PHASE * (1 - 1e-6), rel=1e-9)
    with pytest.raises(allocate.AllocationError, match=r"no OTA position settles a 0\.370 V step into .* with 64 units"):
        allocate.settle_units(step, beta, load * (1 + 1e-6), ota, PHASE)


@pytest.mark.parametrize("scale", [1 - 1e-3, 1 + 1e-3], ids=["below", "above"])
def test_step_either_side_of_the_linear_range(scale):
    ota, tail, gm = settling_figures()
    beta, load = 0.5, 2e-12
    linear = tail / gm
    step = linear / beta * scale
    tau = load / (beta * gm)
    if scale < 1:
        expected = tau * math.log(1 / allocate.SETTLE_ERROR)
    else:
        expected = (step - linear / beta) / (tail / load) + tau * math.log(linear / (beta * allocate.SETTLE_ERROR * step))
    units, time = allocate.settle_units(step, beta, load, ota, PHASE)
    assert units == 1
    assert time == pytest.approx(expected, rel=1e-9)


# choice between candidates
TARGET = allocate.NOISE_TARGET * 1.0005


def test_noise_just_inside_the_target_band_wins_over_just_outside():
    inside = {"noise": TARGET * (1 - 1e-6), "area": 200.0}
    outside = {"noise": TARGET * (1 + 1e-6), "area": 100.0}
    assert allocate.better(inside, outside)
    assert not allocate.better(outside, inside)


def test_equal_areas_keep_the_first_found():
    first = {"noise": 100e-6, "area": 150.0}
    second = {"noise": 90e-6, "area": 150.0}
    assert not allocate.better(second, first)
    assert not allocate.better(first, second)
    assert allocate.better(first, None)


# unit OTA figures
@pytest.mark.parametrize("change, pattern", [
    (None, r"ota_unit\.toml: no such design file"),
    (lambda text: re.sub(r"\[settling\]\n(?:[a-z_]+ = .*\n)+", "", text),
     r"ota_unit\.toml \[settling\]: missing field 'tail_current'"),
    (lambda text: text.replace("tail_current = 2.07e-6", "tail_current = 0"),
     r"ota_unit\.toml \[settling\]: field 'tail_current' must be positive, not 0\.0"),
    (lambda text: text.replace("tail_current = 2.07e-6", 'tail_current = "2.07 uA"'),
     r"ota_unit\.toml \[settling\]: field 'tail_current' must be float, not '2\.07 uA'"),
], ids=["missing", "no settling", "zero tail", "string"])
def test_bad_unit_ota_file_is_refused(tmp_path, change, pattern):
    path = tmp_path / "ota_unit.toml"
    if change is not None:
        text = allocate.OTA_UNIT.read_text()
        path.write_text(change(text))
        assert path.read_text() != text
    with pytest.raises(design.DesignError, match=pattern):
        allocate.unit_ota(path)


# plausible ranges of the unit OTA file
FIELDS = [(section, field) for section in ("settling", "noise", "supply") for field in allocate.UNIT_RANGES[section]]


def with_value(tmp_path, field, value):
    text = allocate.OTA_UNIT.read_text()
    changed = re.sub(rf"(?m)^{field} = \S+$", f"{field} = {value!r}", text)
    assert changed != text
    path = tmp_path / "ota_unit.toml"
    path.write_text(changed)
    return path


@pytest.mark.parametrize("section, field", FIELDS, ids=[field for _, field in FIELDS])
def test_unit_ota_figure_at_each_end_of_its_range_reads_and_just_past_it_is_refused(tmp_path, section, field):
    least, most, _ = allocate.UNIT_RANGES[section][field]
    for value in (least, most):
        allocate.unit_ota(with_value(tmp_path, field, value))
    for value in (least * (1 - 1e-6), most * (1 + 1e-6)):
        with pytest.raises(design.DesignError, match=rf"ota_unit\.toml \[{section}\]: {field} = \S+ is outside its "
                                                     rf"range of {least:g} to {most:g}"):
            allocate.unit_ota(with_value(tmp_path, field, value))


@pytest.mark.parametrize("field, value", [("bias_low", 8.17), ("gm", 20.2), ("core_current", 5.011e-3)])
def test_a_slipped_exponent_is_named_in_one_line(tmp_path, capsys, monkeypatch, field, value):
    monkeypatch.setattr(allocate, "OTA_UNIT", with_value(tmp_path, field, value))
    out = tmp_path / "capacitors.toml"
    assert allocate.main([str(COEFFICIENTS), "--out", str(out)]) == 1
    one_line(capsys.readouterr().err, rf"^hoybq allocate: \S*ota_unit\.toml \[\w+\]: {field} = {value:g} is outside "
                                      rf"its range")
    assert not out.exists()


# the cells' own capacitance from their unity-gain frequencies
def cells(frequencies, farads=0.07e-12):
    return {"ugf_10pf_hz": {str(cores): value for cores, value in frequencies.items()}, "input_capacitance": farads}


def test_own_capacitance_of_each_cell_by_hand():
    # 2 gm into 10 pF + 2 C at 0.9 of twice the unit's frequency: 10 pF / 0.9 = 10 pF + 2 C, C = 0.5556 pF
    own = allocate.own_capacitance(cells({1: 300e3, 2: 540e3, 4: 1200e3}), "here")
    assert own.output[1] == 0.0
    assert own.output[2] == pytest.approx(10e-12 * (1 / 0.9 - 1) / 2, rel=1e-12)
    assert own.output[2] == pytest.approx(0.5556e-12, rel=1e-4)
    assert own.output[4] == 0.0
    assert own.input == 0.07e-12


def test_committed_cells_give_a_figure_that_rises_with_the_cores():
    own = allocate.unit_ota()["own"]
    figures = [own.output[cores] for cores in sorted(own.output)]
    assert figures == sorted(figures) and 0.2e-12 < figures[-1] < 0.27e-12


@pytest.mark.parametrize("table, problem", [
    (cells({1: 300e3, 2: 610e3}), r"ugf_10pf_hz of 2 cores \(610000 Hz\) is above 2 times the unit's"),
    (cells({2: 540e3}), "ugf_10pf_hz has no cell of 1 core"),
    (cells({1: 300e3, "two": 540e3}), "keyed by core count, not 'two'"),
    (cells({1: 300e3, 0: 540e3}), "keyed by core count, not '0'"),
    (cells({1: "300 kHz"}), "ugf_10pf_hz of 1 core must be a number"),
    (cells({1: 149e3}), r"ugf_10pf_hz of 1 core = 149000 is outside its range of 150000 to 600000 Hz"),
    (cells({1: 300e3, 6: 3.61e6}), r"ugf_10pf_hz of 6 cores = 3\.61e\+06 is outside its range of 900000 to 3\.6e\+06"),
    (cells({1: 300e3}, 0.31e-12), "input_capacitance = 3.1e-13 is outside its range"),
    ({"input_capacitance": 0.07e-12}, "missing field 'ugf_10pf_hz'"),
], ids=["faster than n units", "no unit", "named key", "zero key", "string", "slow unit", "fast six", "big input",
        "missing"])
def test_bad_cell_table_is_refused(table, problem):
    with pytest.raises(design.DesignError, match=problem):
        allocate.own_capacitance(table, "here")

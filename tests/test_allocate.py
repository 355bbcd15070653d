import dataclasses
import math

import numpy
import pytest

from conftest import one_line
from hoybq import design
from hoybq.flow import allocate, check, noise, quantise
from hoybq.flow import fleischer_laker as fl

ROOT = design.ROOT
COEFFICIENTS = ROOT / "design" / "coefficients.toml"
CAPACITORS = ROOT / "design" / "capacitors.toml"


@pytest.fixture(scope="module")
def mim():
    return quantise.kit_mim()


# kit data
def test_mim_rules_come_from_the_kit(mim):
    assert mim.chip_area_um2 == 174800.0
    assert mim.largest_device_um2 == 5625.0
    assert mim.area_ff_per_um2 == pytest.approx(1.5)
    assert mim.edge_ff_per_um == pytest.approx(0.04)


# quantisation
def test_fractional_cell_keeps_ratio_and_perimeter_to_area(mim):
    side = quantise.unit_side(mim, 500.0)
    assert quantise.capacitance(mim, side, side) == pytest.approx(500.0, rel=0.002)
    for units in (1.3, 2.5, 7.999, 13.622):
        whole, fraction, error = quantise.quantise(mim, side, units)
        assert abs(error) < quantise.RATIO_ERROR
        w, l = fraction
        assert 1 <= units - whole < 2
        assert 2 * (w + l) / (w * l) == pytest.approx(4 / side, rel=0.01)
        assert round(w / quantise.GRID_UM, 6) % 1 == 0 and round(l / quantise.GRID_UM, 6) % 1 == 0
    assert quantise.quantise(mim, side, 3.0) == (3, None, 0.0)


def test_quantise_refuses_small_and_oversized_cells(mim):
    side = quantise.unit_side(mim, 500.0)
    with pytest.raises(quantise.QuantiseError, match="smaller than the unit cell"):
        quantise.quantise(mim, side, 0.9)
    with pytest.raises(quantise.QuantiseError, match="under cap_cmim's smallest side"):
        quantise.unit_side(mim, 1.0)
    # a unit just under MIM.g is fine on its own, but a fractional cell of 1.9 of them is not
    big = quantise.unit_side(mim, 1.5 * 5600)
    with pytest.raises(quantise.QuantiseError, match=r"above MIM\.g \(5625 um2 per MIM device\)"):
        quantise.quantise(mim, big, 2.9)
    with pytest.raises(quantise.QuantiseError, match=r"above MIM\.g"):
        quantise.unit_side(mim, 1.5 * 5700)


# noise model
def test_ktc_model_of_a_damped_integrator_agrees_with_the_hand_calculation():
    model = noise.integrator_output_power([1000.0], 4000.0, 500.0, 27.0, 32000.0)
    hand = noise.integrator_hand_power([1000.0], 4000.0, 500.0, 27.0)
    assert model == pytest.approx(hand, rel=1e-3)

    # by hand: 2 kT (Cs + Cd) / ((Ci + Cd)^2 (1 - a^2)) with a = 4/4.5 is 2.925e-9 V^2, 54.1 uVrms
    a = 4.0 / 4.5
    assert model == pytest.approx(2 * 1.380649e-23 * 300.15 * 1.5e-12 / (4.5e-12 ** 2 * (1 - a * a)), rel=1e-3, abs=0)

    # two switched capacitors of 1 and 1.5 pF with the 0.5 pF damping inject twice the charge of 1 pF alone
    both = noise.integrator_output_power([1000.0, 1500.0], 4000.0, 500.0, 27.0, 32000.0)
    assert both == pytest.approx(2 * model, rel=1e-9)


def test_ktc_weights_by_hand():
    # 1 fF units at fast_hot: kT with T = 358.15 K over the capacitors' 0.9, and the kit's 1.5 fF/um2
    items = [{"ktc": 2.0, "units": 3.0}, {"ktc": 0.5, "units": 12.0}]
    powers, areas = allocate.ktc_weights(items)
    kt = 1.380649e-23 * 358.15 / 0.9
    assert powers == pytest.approx([2.0 * kt / 1e-15, 0.5 * kt / 1e-15], rel=1e-9)
    assert areas == pytest.approx([2.0, 8.0], rel=1e-9)

    # units in proportion to sqrt(n / a) that fill the area: with p0 = 4 p1, sqrt(p0 / a0) = 4 sqrt(p1 / a1),
    # so u0 = 4 u1 and 2 u0 + 8 u1 = 1000 um2 give u0 = 250 and u1 = 62.5
    units = allocate.units_for(items, 1000.0)
    assert units == pytest.approx([250.0, 62.5], rel=1e-9)
    assert 2.0 * units[0] + 8.0 * units[1] == pytest.approx(1000.0)
    assert allocate.ktc_power(items, units) == pytest.approx(powers[0] / units[0] + powers[1] / units[1], rel=1e-12, abs=0)


def test_noise_grows_as_the_unit_shrinks():
    clock, unit, sections = check.load_coefficients(COEFFICIENTS)
    caps = allocate.mapped(sections, clock, unit, (0, 1, 2, 3), "EEEE")
    items = allocate.integrators(caps, clock)
    small, large = allocate.units_for(items, 50000.0), allocate.units_for(items, 100000.0)
    assert allocate.ktc_power(items, small) == pytest.approx(2 * allocate.ktc_power(items, large), rel=1e-6)
    assert all(value >= allocate.SMALLEST_UNIT_FF for value in small)
    assert allocate.area_for(items, allocate.ktc_power(items, large)) == pytest.approx(100000.0, rel=1e-6)


# the allocation's limits
def test_allocation_over_mim_gr_is_refused(mim, monkeypatch):
    # the chain model sizes only the best choice here, which keeps the three searches short
    monkeypatch.setattr(allocate, "CHAIN_CHOICES", 1)
    clock, unit, sections = check.load_coefficients(COEFFICIENTS)
    ota = allocate.unit_ota()
    best, _ = allocate.search(sections, clock, unit, ota, mim)
    tight = dataclasses.replace(mim, chip_area_um2=best["area"] * 0.999)
    monkeypatch.setattr(allocate, "AREA_MARGIN", -0.05)  # let the search fill past the limit
    with pytest.raises(allocate.AllocationError, match=r"above MIM\.gR"):
        allocate.search(sections, clock, unit, ota, tight)
    # filled to just below the limit, it passes
    monkeypatch.setattr(allocate, "AREA_MARGIN", 0.002)
    close, _ = allocate.search(sections, clock, unit, ota, mim)
    assert 0.99 * mim.chip_area_um2 < close["area"] <= mim.chip_area_um2


def test_committed_allocation_is_inside_mim_gr_and_reproduced(tmp_path, capsys):
    out = tmp_path / "capacitors.toml"
    assert allocate.main([str(COEFFICIENTS), "--out", str(out)]) == 0
    assert out.read_text().split("\n", 1)[1] == CAPACITORS.read_text().split("\n", 1)[1]
    table = design.load(CAPACITORS)
    assert table["total_area_um2"] <= 174800.0
    assert table["orders_tried"] == 384
    assert sorted(section["position"] for section in table["section"]) == [1, 2, 3, 4]
    assert len(table["ota"]) == 9


def test_search_prefers_the_target_then_area_then_noise():
    meets_small = {"noise": 100e-6, "area": 100.0}
    meets_large = {"noise": 90e-6, "area": 200.0}
    misses_quiet = {"noise": 120e-6, "area": 50.0}
    misses_loud = {"noise": 130e-6, "area": 40.0}
    assert allocate.better(meets_small, meets_large) and not allocate.better(meets_large, meets_small)
    assert allocate.better(meets_large, misses_quiet) and not allocate.better(misses_quiet, meets_large)
    assert allocate.better(misses_quiet, misses_loud) and not allocate.better(misses_loud, misses_quiet)


def test_settling_needs_more_units_for_more_load():
    ota = allocate.unit_ota()
    one, _ = allocate.settle_units(0.37, 0.5, 2e-12, ota, 14e-6)
    more, _ = allocate.settle_units(0.37, 0.5, 40e-12, ota, 14e-6)
    assert one == 1 and more > 1
    with pytest.raises(allocate.AllocationError, match="no OTA position settles"):
        allocate.settle_units(0.37, 0.5, 1e-6, ota, 14e-6)


def test_one_unit_settles_like_the_plan_says():
    # the plan: one unit settles a 0.37 V step into about 5 pF to 0.1 % in about 3 us at slow_cold
    ota = allocate.unit_ota()
    units, time = allocate.settle_units(0.37, 0.5, 5e-12, ota, 14e-6)
    assert units == 1 and 1.5e-6 < time < 6e-6


@pytest.mark.parametrize("text, pattern", [
    ("", r"missing field 'clock_hz'"),
    ('clock_hz = 32000.0\nunit_hz = 100.0\n', r"missing \[\[section\]\] entries"),
    ('clock_hz = 32000.0\nunit_hz = 100.0\n[[section]]\nname = "x"\ntype = "allpass"\na = 1.0\n', r"missing field 'b'"),
    ('clock_hz = 32000.0\nunit_hz = [\n', r"coefficients\.toml: Invalid value"),
], ids=["empty", "no sections", "missing coefficient", "garbled"])
def test_bad_coefficients_fail_in_one_line(tmp_path, capsys, text, pattern):
    path = tmp_path / "coefficients.toml"
    path.write_text(text)
    assert allocate.main([str(path), "--out", str(tmp_path / "out.toml")]) == 1
    one_line(capsys.readouterr().err, r"^hoybq allocate: .*" + pattern)
    assert not (tmp_path / "out.toml").exists()


# chain settling
def synthetic_settling(worst_of):
    """A stand-in for the chain model: each position's error from the counts."""
    def settling(caps_list, units_ff, counts, clock_hz, ota):
        names = ["hold"] + [f"s{index}.{ground}" for index in range(1, 5) for ground in (1, 2)]
        return {name: {"error": worst_of(counts, index), "step": 0.3, "settle_time": 10e-6}
                for index, name in enumerate(names)}
    return settling


@pytest.mark.parametrize("helps", [1, 2])
def test_chain_counts_add_the_core_that_lowers_the_worst_error_most(monkeypatch, helps):
    # position `helps` settles everything with one more core; a core at the other one only helps a little
    other = 3 - helps

    def worst_of(counts, index):
        return 0.5e-3 if counts[helps] > 1 else (1.5e-3 if counts[other] > 1 else 2e-3)

    monkeypatch.setattr(allocate, "chain_settling", synthetic_settling(worst_of))
    counts, found = allocate.chain_counts([{}] * 4, None, 32000.0, allocate.unit_ota())
    assert counts == [2 if index == helps else 1 for index in range(9)]
    assert max(figure["error"] for figure in found.values()) <= allocate.CHAIN_ERROR


def test_chain_counts_start_from_the_counts_given(monkeypatch):
    monkeypatch.setattr(allocate, "chain_settling", synthetic_settling(lambda counts, index: 0.5e-3))
    start = [1, 2, 3, 4, 5, 6, 1, 2, 3]
    assert allocate.chain_counts([{}] * 4, None, 32000.0, allocate.unit_ota(), start)[0] == start


def test_chain_that_cannot_settle_names_its_worst_position(monkeypatch):
    def worst_of(counts, index):
        return 3e-3 if index == 7 else 1e-3 * (index == 2)
    monkeypatch.setattr(allocate, "chain_settling", synthetic_settling(worst_of))
    with pytest.raises(allocate.Unbuildable,
                       match=r"the phase-1 chain does not settle within 140 uA: position s4\.1 ends phase 1 0\.300 % "
                             r"of its step away with \d+ cores, against 0\.\d+ %"):
        allocate.chain_counts([{}] * 4, None, 32000.0, allocate.unit_ota())


def test_chain_error_just_past_the_criterion_adds_a_core(monkeypatch):
    limit = allocate.CHAIN_ERROR
    monkeypatch.setattr(allocate, "chain_settling", synthetic_settling(
        lambda counts, index: limit * (1.0001 if index == 4 and counts[4] == 1 else 1.0)))
    counts, _ = allocate.chain_counts([{}] * 4, None, 32000.0, allocate.unit_ota())
    assert counts == [1, 1, 1, 1, 2, 1, 1, 1, 1]


def test_committed_positions_settle_in_the_chain_model():
    table = design.load(CAPACITORS)
    for entry in table["ota"]:
        assert entry["settle_error_pct"] <= allocate.CHAIN_ERROR * 100, entry["position"]
        assert entry["units"] >= entry["settle_units"] >= 1


# taking cores away again
def pruning(monkeypatch, worst_of, counts, floor=None):
    """pruned() over a stand-in chain model whose every position reads worst_of(counts)."""
    def settling(caps_list, units_ff, trial, clock_hz, ota):
        return {f"p{index}": {"error": worst_of(trial)} for index in range(len(trial))}
    monkeypatch.setattr(allocate, "chain_settling", settling)
    floor = floor or [1] * len(counts)
    found = settling(None, None, counts, None, None)
    return allocate.pruned(None, None, None, None, list(counts), found, floor)


def test_pruning_takes_away_the_cores_that_the_chain_does_not_need(monkeypatch):
    # only position 2 needs its second core; positions 0 and 1 got one on the way
    def worst_of(counts):
        return 0.5e-3 if counts[2] > 1 else 2e-3
    counts, found = pruning(monkeypatch, worst_of, [2, 2, 2, 1])
    assert counts == [1, 1, 2, 1]
    assert found["p0"]["error"] == 0.5e-3


@pytest.mark.parametrize("kept", [0, 1])
def test_pruning_takes_first_the_core_whose_loss_leaves_the_least_error(monkeypatch, kept):
    # either core alone can go; the one whose loss costs less goes, whichever comes first
    def worst_of(counts):
        if counts[kept] == 1 and counts[1 - kept] == 1:
            return 1.0
        return 0.9e-3 if counts[kept] == 1 else 0.6e-3
    counts, _ = pruning(monkeypatch, worst_of, [2, 2])
    assert counts == [2 if index == kept else 1 for index in range(2)]


def test_pruning_takes_the_earliest_core_of_equal_losses(monkeypatch):
    def worst_of(counts):
        return 0.6e-3 if sum(counts) >= 3 else 1.0
    assert pruning(monkeypatch, worst_of, [2, 2])[0] == [1, 2]


def test_pruning_keeps_a_core_whose_loss_leaves_the_chain_just_past_its_error(monkeypatch):
    limit = allocate.CHAIN_ERROR
    assert pruning(monkeypatch, lambda counts: limit * (1.0001 if counts[0] == 1 else 0.5), [2, 1])[0] == [2, 1]
    assert pruning(monkeypatch, lambda counts: limit * (1.0 if counts[0] == 1 else 0.5), [2, 1])[0] == [1, 1]


def test_pruning_never_goes_below_the_floor(monkeypatch):
    assert pruning(monkeypatch, lambda counts: 0.1e-3, [2, 3, 1], floor=[2, 1, 1])[0] == [2, 1, 1]

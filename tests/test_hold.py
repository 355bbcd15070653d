import math

import numpy
import pytest
import scipy.integrate

from hoybq import design
from hoybq.flow import allocate, check, noise, quantise

COEFFICIENTS = design.ROOT / "design" / "coefficients.toml"
CAPACITORS = design.ROOT / "design" / "capacitors.toml"


@pytest.fixture(scope="module")
def cascade():
    clock, unit, sections = check.load_coefficients(COEFFICIENTS)
    table = allocate.read(CAPACITORS)
    caps_list = [{name: float(entry[name]["units"]) if name in entry else 0.0 for name in "ABCDEFGHIJKL"}
                 for entry in table["section"]]
    return caps_list, clock, table


# noise parts of the hold
def test_flat_response_by_quadrature():
    clock = 32000.0
    hz = noise.band()
    parts = noise.hold_parts(numpy.ones_like(hz), hz, clock)
    held, _ = scipy.integrate.quad(lambda f: numpy.sinc(f / clock) ** 2, *noise.BAND_HZ)
    assert parts["ota"] == pytest.approx(held, rel=1e-5)
    # one sample of unit variance a period spreads 2 / fs a hertz over 0 to fs / 2
    assert parts["ktc"] == pytest.approx(2 / clock * held, rel=1e-5)


def test_hold_meets_its_share_with_the_least_grid_step(cascade):
    caps_list, clock, _ = cascade
    ota, mim = allocate.unit_ota(), quantise.kit_mim()
    hold = allocate.hold_design(caps_list, clock, ota, mim)
    total = math.sqrt(sum(hold["fast"].values()))
    assert total <= allocate.HOLD_SHARE
    # one grid step less would miss the share
    smaller = quantise.capacitance(mim, hold["side_um"] - quantise.GRID_UM, hold["side_um"] - quantise.GRID_UM)
    assert hold["fast"]["ktc"] * hold["sample_ff"] / smaller + hold["fast"]["ota"] > allocate.HOLD_SHARE ** 2
    assert hold["area"] == pytest.approx(2 * hold["side_um"] ** 2, rel=1e-12, abs=0)


def test_kt_over_c_at_fast_hot_by_hand(cascade):
    caps_list, clock, table = cascade
    hz = noise.band()
    stages = allocate.responses(caps_list, hz, clock)
    power = numpy.trapezoid(2 / clock * numpy.sinc(hz / clock) ** 2 * numpy.abs(stages[-1][0] * stages[-1][2]) ** 2,
                            hz)
    kt = noise.BOLTZMANN * (85 + 273.15) / 0.9
    expected = math.sqrt(kt / (table["hold"]["sample_ff"] * 1e-15) * power)
    assert table["hold"]["ktc_uvrms"] == pytest.approx(expected * 1e6, abs=0.01)


def test_the_committed_file_counts_the_hold_in_the_mim_area():
    table = allocate.read(CAPACITORS)
    assert table["total_area_um2"] == pytest.approx(table["mim_area_um2"] + table["dummy_area_um2"], abs=0.2)
    assert math.hypot(table["hold"]["ktc_uvrms"], table["hold"]["ota_uvrms"]) == pytest.approx(
        table["noise_uvrms"]["fast_hot"]["hold"], abs=0.01)


def test_hold_ota_above_the_share_is_refused(cascade, monkeypatch):
    caps_list, clock, _ = cascade
    monkeypatch.setattr(allocate, "HOLD_SHARE", 10e-6)
    with pytest.raises(allocate.AllocationError, match=r"the hold's OTA alone gives 14\.1 uVrms .* share of 10 uV"):
        allocate.hold_design(caps_list, clock, allocate.unit_ota(), quantise.kit_mim())


def test_hold_capacitor_above_mim_g_is_refused(cascade, monkeypatch):
    caps_list, clock, _ = cascade
    # just above the OTA's 14.1 uV, the kT/C part left is tiny and its capacitor huge
    monkeypatch.setattr(allocate, "HOLD_SHARE", 14.2e-6)
    with pytest.raises(allocate.AllocationError, match=r"hold's sampling capacitor cannot be drawn: .*MIM\.g"):
        allocate.hold_design(caps_list, clock, allocate.unit_ota(), quantise.kit_mim())

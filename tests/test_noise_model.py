import pytest

from hoybq.flow import noise


# OTA noise at one position
def test_ota_power_by_hand():
    density = (8.2e-6) ** 2 / 3100.0
    assert noise.ota_power(0.4, 8.2e-6, 1) == pytest.approx(0.4 * density, rel=1e-12, abs=0)


def test_twice_the_units_give_half_the_power():
    one = noise.ota_power(0.4, 8.2e-6, 3)
    assert noise.ota_power(0.4, 8.2e-6, 6) == pytest.approx(one / 2, rel=1e-12, abs=0)
    assert noise.ota_power(0.4, 8.2e-6, 6) < one


@pytest.mark.parametrize("units", [0, -1], ids=["zero", "negative"])
def test_position_without_an_ota_is_refused(units):
    with pytest.raises(noise.NoiseError, match=rf"an OTA position needs at least one unit OTA, not {units}"):
        noise.ota_power(0.4, 8.2e-6, units)

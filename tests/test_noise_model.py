import cmath
import math

import numpy
import pytest
from scipy import integrate

from hoybq.flow import allocate, noise
from hoybq.flow import fleischer_laker as fl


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


# OTA share at OUT of a small cascade
# A low-pass (A = B = D = 1, C = E = G = 0.5) and after it a damped integrator (A = B = D = F = I = 1), which
# takes OUT to -1 / (2 - z^-1). Each OTA's input noise v is one value a period, as the model has it, and the
# input sits at VCM. Charge on vg1 at the end of phase 1 against the end of the phase 2 before, C and G having
# been reset:
#   D (1 - z^-1) V1 = -(C + E (1 - z^-1)) Vo + (S1 + (D + E + L)(1 - z^-1)) v1,   S1 = C + G
# and on vg2, where A brings -A V1 of the period before and F, I and J come back empty:
#   (B (1 - z^-1) + F) Vo = A z^-1 V1 + (S2 + (B + K)(1 - z^-1)) v2,              S2 = A + F + I + J
# So Vo / v1 = A z^-1 N1 / Den and Vo / v2 = D (1 - z^-1) N2 / Den, with
# Den = D (1 - z^-1)(B (1 - z^-1) + F) + A z^-1 (C + E (1 - z^-1)). For the low-pass, with b = z^-1,
# Den = 1 - b + b^2 / 2, N1 = 2.5 - 1.5 b and N2 = 2 - b.
SMALL = ({"A": 1.0, "B": 1.0, "D": 1.0, "C": 0.5, "E": 0.5, "G": 0.5},
         {"A": 1.0, "B": 1.0, "D": 1.0, "F": 1.0, "I": 1.0})
SMALL_UNITS = [3, 2, 1, 1]
DENSITY_RMS = 8.2e-6
CLOCK_HZ = 32000.0


def small_shares():
    caps_list = [dict.fromkeys(fl.NAMES, 0.0) | caps for caps in SMALL]
    return allocate.ota_noise(allocate.integrators(caps_list, CLOCK_HZ), SMALL_UNITS, DENSITY_RMS)


def hand_share(gain, units):
    """Density over the band / units, times the band integral of |Vo / v|^2, OUT over Vo and the hold."""
    def integrand(hz):
        back = cmath.exp(-2j * math.pi * hz / CLOCK_HZ)
        out = 1 / (2 - back)
        return abs(gain(back) * out) ** 2 * numpy.sinc(hz / CLOCK_HZ) ** 2

    power, _ = integrate.quad(integrand, 300.0, 3400.0, epsabs=0, epsrel=1e-10)
    return DENSITY_RMS ** 2 / 3100.0 / units * power


def test_first_ota_share_by_hand():
    # 12.11 uVrms with three cores
    hand = hand_share(lambda b: b * (2.5 - 1.5 * b) / (1 - b + b * b / 2), 3)
    assert small_shares()[0] == pytest.approx(hand, rel=1e-5, abs=0)


@pytest.mark.xfail(strict=True, reason="miss:ota_noise_second_integrator in signoff/pending")
def test_second_ota_share_by_hand():
    # 5.80 uVrms with two cores. The first integrator takes Vo back to zero at DC, so v2 does not reach Vo
    # there; the model adds v2 T / B at Vo outside that loop (9.93 uVrms).
    hand = hand_share(lambda b: (1 - b) * (2 - b) / (1 - b + b * b / 2), 2)
    assert small_shares()[1] == pytest.approx(hand, rel=1e-5, abs=0)

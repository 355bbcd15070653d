import pytest

from hoybq.flow import fleischer_laker as fl

POLES = [1.0, -1.8, 0.9]


# zeroing of rounding residue
@pytest.mark.parametrize("last", [0.999e-9, -0.999e-9], ids=["negative", "positive"])
def test_residue_inside_the_tolerance_is_zeroed(last):
    # a band-pass section draws L = -n2, and the tolerance is 1e-9 of the largest of n0 and n2
    caps = fl.map_section([1.0, 0.0, last], POLES, "bandpass", "E")
    assert caps["L"] == 0.0
    assert caps["I"] == 1.0 and caps["G"] == pytest.approx(1.0)


def test_residue_just_outside_the_tolerance_is_kept():
    with pytest.raises(fl.MappingError, match=r"bandpass section, E-type: capacitor L comes out negative \(-1\.001e-09\)"):
        fl.map_section([1.0, 0.0, 1.001e-9], POLES, "bandpass", "E")
    assert fl.map_section([1.0, 0.0, -1.001e-9], POLES, "bandpass", "E")["L"] == pytest.approx(1.001e-9, rel=1e-12, abs=0)


# malformed K(z)
@pytest.mark.parametrize("numerator, denominator, pattern", [
    ([1.0, 0.0, -1.0, 0.0], POLES, "numerator of K.z. must hold 3 coefficients, not 4"),
    ([1.0, 0.0], POLES, "numerator of K.z. must hold 3 coefficients, not 2"),
    ([1.0, 0.0, -1.0], [1.0, -1.8], "denominator of K.z. must hold 3 coefficients, not 2"),
    ([1.0, 0.0, -1.0], [0.5, -1.8, 0.9], r"denominator of K.z. must be monic, not led by 0\.5"),
], ids=["long numerator", "short numerator", "short denominator", "not monic"])
def test_malformed_k_of_z_is_refused(numerator, denominator, pattern):
    with pytest.raises(fl.MappingError, match=pattern):
        fl.map_section(numerator, denominator, "bandpass", "E")


# normalisation
@pytest.mark.parametrize("ground", [1, 2])
def test_ground_without_a_positive_capacitor_is_refused(ground):
    caps = dict.fromkeys(fl.NAMES, 1.0)
    caps.update(dict.fromkeys(fl.GROUNDS[ground], 0.0))
    caps[fl.INTEGRATING[ground]] = -1.0
    with pytest.raises(fl.MappingError, match=rf"virtual ground {ground} holds no positive capacitor"):
        fl.normalise(caps)

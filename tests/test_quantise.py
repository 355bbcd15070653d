import json

import pytest

from hoybq import design
from hoybq.flow import quantise

KIT = {"cmim_caspec": "1.5m", "cmim_cpspec": "40p", "cmim_minLW": "1.14u"}
RULES = {"Mim_a": 1.14, "Mim_g": 5625.0, "Mim_gR": 174800.0}


@pytest.fixture(scope="module")
def mim():
    return quantise.kit_mim()


@pytest.fixture
def side(mim):
    return quantise.unit_side(mim, 500.0)


# whole cells
def test_one_unit_passes_and_just_under_fails(mim, side):
    assert quantise.quantise(mim, side, 1.0) == (1, None, 0.0)
    with pytest.raises(quantise.QuantiseError, match=r"a capacitor of 0\.9999 units is smaller than the unit cell"):
        quantise.quantise(mim, side, 0.9999)


@pytest.mark.parametrize("units", [1.3, 1.5], ids=["above", "below"])
def test_ratio_error_either_side_of_the_limit(monkeypatch, mim, side, units):
    # the 5 nm grid leaves 1.3 units 24 ppm high and 1.5 units 12 ppm low; the limit is moved around each
    _, _, error = quantise.quantise(mim, side, units)
    assert (error > 0) == (units == 1.3) and error != 0
    monkeypatch.setattr(quantise, "RATIO_ERROR", abs(error) * (1 + 1e-6))
    assert quantise.quantise(mim, side, units)[2] == error
    monkeypatch.setattr(quantise, "RATIO_ERROR", abs(error) * (1 - 1e-6))
    with pytest.raises(quantise.QuantiseError, match=rf"a capacitor of {units:.4f} units comes out .* % off on the "
                                                     r"5 nm grid, over the .* % allowed"):
        quantise.quantise(mim, side, units)


# fractional cell
def test_fractional_cell_takes_one_to_two_units(mim, side):
    assert quantise.fractional_cell(mim, side, 1.0) == (side, side, 0.0)
    width, length, _ = quantise.fractional_cell(mim, side, 1.999)
    assert width * length == pytest.approx(1.999 * side * side, rel=1e-3)
    for fraction in (0.999, 2.0):
        with pytest.raises(quantise.QuantiseError, match=rf"a fractional cell holds 1 to 2 units, not {fraction:.4f}"):
            quantise.fractional_cell(mim, side, fraction)


# kit data
def fake_kit(monkeypatch, tmp_path, rules=None, **params):
    """A kit under tmp_path with its own techParams values and, unless rules is None, its own rule file."""
    table = dict(KIT, **params)
    monkeypatch.setattr(design, "tech_params", lambda key: table[key])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = tmp_path / quantise.RULES
    if rules is not None:
        path.parent.mkdir(parents=True)
        path.write_text(rules if isinstance(rules, str) else json.dumps({"drc_rules": rules}))
    return path


def test_fake_kit_reads_like_the_real_one(monkeypatch, tmp_path, mim):
    fake_kit(monkeypatch, tmp_path, RULES)
    assert quantise.kit_mim() == mim


def test_unset_pdk_root_is_named(monkeypatch, mim):
    # the technology file is read once, so the rule file is the part that needs PDK_ROOT here
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(design.DesignError, match=r"PDK_ROOT is not set, so sg13g2_tech_default\.json cannot be read"):
        quantise.kit_mim()
    monkeypatch.setattr(design, "_tech", {})
    with pytest.raises(design.DesignError, match=r"PDK_ROOT is not set, so sg13g2_tech\.json cannot be read"):
        quantise.kit_mim()


@pytest.mark.parametrize("rules, pattern", [
    (None, r"sg13g2_tech_default\.json: no such rule file"),
    ('{"drc_rules": {"Mim_g": 5625.0,', r"sg13g2_tech_default\.json: no readable drc_rules"),
    ({"Mim_g": 5625.0}, r"sg13g2_tech_default\.json: drc_rules has no Mim_gR"),
    ({"Mim_gR": 174800.0}, r"sg13g2_tech_default\.json: drc_rules has no Mim_g$"),
    (dict(RULES, Mim_gR="wide"), r"drc_rules Mim_gR is 'wide', not a positive number"),
    (dict(RULES, Mim_gR=0.0), r"drc_rules Mim_gR is 0\.0, not a positive number"),
    (dict(RULES, Mim_g=float("nan")), r"drc_rules Mim_g is nan, not a positive number"),
], ids=["missing", "garbled", "no Mim_gR", "no Mim_g", "text", "zero", "nan"])
def test_bad_rule_file_is_refused(monkeypatch, tmp_path, rules, pattern):
    path = fake_kit(monkeypatch, tmp_path, rules)
    assert path.is_file() == (rules is not None)
    with pytest.raises(design.DesignError, match=pattern):
        quantise.kit_mim()


@pytest.mark.parametrize("key, value", [("cmim_caspec", "1.5x"), ("cmim_cpspec", "-40p"), ("cmim_minLW", "wide")])
def test_bad_tech_value_is_refused(monkeypatch, tmp_path, key, value):
    fake_kit(monkeypatch, tmp_path, RULES, **{key: value})
    with pytest.raises(design.DesignError, match=rf"sg13g2_tech\.json: techParams {key} is '{value}', not a positive number"):
        quantise.kit_mim()

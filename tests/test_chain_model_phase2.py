import numpy
import pytest

from hoybq import design
from hoybq.flow import allocate, chain_model
from hoybq.flow.chain_model import ModelError
from hoybq.simulation import chain

CAPACITORS = design.ROOT / "design" / "capacitors.toml"
FIRST = chain.STEADY_PERIODS + chain.WARM_PERIODS


def model(scale=0.817, duty=0.45, cores=None, speed=1.0):
    sections, units = chain.load(CAPACITORS)
    ota = allocate.unit_ota()
    return chain_model.Chain([caps for _, caps in sections], cores or units, ota["gm"] * scale * speed,
                             ota["tail"] * scale * speed, allocate.PIN_LOAD, duty=duty)


def test_phase_2_takes_the_step_of_phase_1():
    first = model().settle(1976.0, allocate.INPUT_PEAK, 4, first=FIRST)
    second = model().settle_second(1976.0, allocate.INPUT_PEAK, 4, first=FIRST)
    assert second.keys() == first.keys()
    for name in first:
        assert second[name]["step"] == pytest.approx(first[name]["step"], rel=1e-12), name
        assert second[name]["low"] < second[name]["high"], name


def test_faster_otas_settle_phase_2_as_much_sooner():
    # gm and tail current twice as large halve both the linear and the slewing time
    slow = model().settle_second(1976.0, allocate.INPUT_PEAK, 4, stretch=2, first=FIRST)
    fast = model(speed=2.0).settle_second(1976.0, allocate.INPUT_PEAK, 4, stretch=2, first=FIRST)
    for name in ("hold", "s1.2", "s2.2"):
        assert fast[name]["settle_time"] == pytest.approx(slow[name]["settle_time"] / 2, rel=0.02), name


def test_shorter_phase_2_leaves_more_error():
    longer = model(duty=0.45).settle_second(1976.0, allocate.INPUT_PEAK, 4, first=FIRST)
    shorter = model(duty=0.55).settle_second(1976.0, allocate.INPUT_PEAK, 4, first=FIRST)
    assert shorter["s1.2"]["error"] > 3 * longer["s1.2"]["error"] > 0


def test_more_cores_at_a_position_settle_its_phase_2_sooner():
    _, units = chain.load(CAPACITORS)
    more = dict(units, **{"s1.2": units["s1.2"] + 1})
    before = model().settle_second(1976.0, allocate.INPUT_PEAK, 4, first=FIRST)
    after = model(cores=more).settle_second(1976.0, allocate.INPUT_PEAK, 4, first=FIRST)
    assert after["s1.2"]["settle_time"] < before["s1.2"]["settle_time"]
    assert after["s1.2"]["error"] < before["s1.2"]["error"]


@pytest.mark.parametrize("arguments, keywords, problem", [
    ((16000.0, 0.354, 4), {}, "frequency must lie"),
    ((1000.0, 0.354, 0), {}, "at least one period"),
    ((1000.0, 0.354, 2), {"stretch": 0.99}, "stretch must be 1 or more"),
])
def test_bad_phase_2_run_is_refused(arguments, keywords, problem):
    with pytest.raises(ModelError, match=problem):
        model().settle_second(*arguments, **keywords)


def test_silent_position_is_refused():
    with pytest.raises(ModelError, match="never steps"):
        model().settle_second(1976.0, 0.0, 2, first=FIRST)

import math

import numpy
import pytest

from conftest import load_bench, one_line
from hoybq import design
from hoybq.flow import allocate, chain_model
from hoybq.flow.chain_model import ModelError
from hoybq.simulation import chain

CAPACITORS = design.ROOT / "design" / "capacitors.toml"
CASES = design.ROOT / "tests" / "cases"
BENCH_CAPACITORS = CASES / "chain_bench_phase2_capacitors.toml"
FIRST = chain.STEADY_PERIODS + chain.WARM_PERIODS
# below this the bench's settling time is the switches' own edge and kick, which the model leaves out
SHORT = 2e-6


def model(scale=0.817, duty=0.45, cores=None, speed=1.0, capacitors=CAPACITORS):
    sections, units = chain.load(capacitors)
    ota = allocate.unit_ota()
    return chain_model.Chain([caps for _, caps in sections], cores or units, ota["gm"] * scale * speed,
                             ota["tail"] * scale * speed, allocate.PIN_LOAD, ota["own"], duty=duty)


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


# against the chain bench
def read_bench(path):
    found = {}
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            name, value = (field.strip() for field in line.split("=", 1))
            found[name] = value
    return found


def agreement(bench, found):
    """Positions whose phase-2 settling time misses the bench's by more than 10 % (2 us or more) or by more
    than 0.3 us (shorter)."""
    missed = []
    for name, figures in found.items():
        measured = float(bench[f"phase2_settle_us_{chain.label(name)}"]) * 1e-6
        modelled = figures["settle_time"]
        if measured >= SHORT and abs(modelled - measured) > 0.1 * measured:
            missed.append(name)
        if measured < SHORT and abs(modelled - measured) > 0.3e-6:
            missed.append(name)
    return missed


def bench_and_model(case, bias, duty):
    bench = read_bench(CASES / case)
    assert bench["corner"] == "ff_wcs_85.0C_3.0V" and float(bench["bias"]) == bias
    assert float(bench["duty"]) == duty and float(bench["band_pct"]) == 0.1
    found = model(scale=bias, duty=duty, capacitors=BENCH_CAPACITORS).settle_second(
        float(bench["frequency_hz"]), allocate.INPUT_PEAK, int(bench["periods_measured"]), band=1e-3, stretch=3,
        first=FIRST)
    return bench, found


@pytest.mark.parametrize("bias, duty, case", [
    (0.817, 0.45, "chain_bench_phase2_crossing_bias0817_duty045.txt"),
    (0.817, 0.55, "chain_bench_phase2_crossing_bias0817_duty055.txt"),
    (1.0, 0.45, "chain_bench_phase2_crossing_bias1_duty045.txt"),
    (1.0, 0.55, "chain_bench_phase2_crossing_bias1_duty055.txt"),
])
def test_phase_2_settling_times_agree_with_the_chain_bench(bias, duty, case):
    bench, found = bench_and_model(case, bias, duty)
    assert agreement(bench, found) == []


@pytest.mark.parametrize("duty, case", [(0.45, "chain_bench_phase2_crossing_bias0817_duty045.txt"),
                                        (0.55, "chain_bench_phase2_crossing_bias0817_duty055.txt")])
def test_largest_phase_2_error_is_at_s1_2_in_both(duty, case):
    # at nominal bias the bench's phase-2 ends lie within 0.7 uV, too close to its floor to rank
    bench, found = bench_and_model(case, 0.817, duty)
    worst = max(found, key=lambda name: found[name]["error"])
    assert worst == "s1.2" and bench["phase2_worst_position"] == "s1_2"
    assert 1 <= 100 * found[worst]["error"] / float(bench["phase2_error_pct_s1_2"]) <= 2


def test_agreement_flags_a_time_just_past_either_limit():
    bench = {"phase2_settle_us_s1_2": "8.0", "phase2_settle_us_s1_1": "0.7"}
    within = {"s1.2": {"settle_time": 8.79e-6}, "s1.1": {"settle_time": 0.99e-6}}
    assert agreement(bench, within) == []
    past = {"s1.2": {"settle_time": 7.19e-6}, "s1.1": {"settle_time": 0.39e-6}}
    assert agreement(bench, past) == ["s1.2", "s1.1"]


def test_phase_2_figures_would_miss_the_bench_with_phase_1_connections(monkeypatch):
    # phase 2 run with the connections of phase 1 is far from the bench
    bench = read_bench(CASES / "chain_bench_phase2_crossing_bias0817_duty045.txt")
    chain_at = model(scale=0.817, capacitors=BENCH_CAPACITORS)
    monkeypatch.setitem(chain_at.segments, 2, chain_at.segments[1])
    found = chain_at.settle_second(float(bench["frequency_hz"]), allocate.INPUT_PEAK,
                                   int(bench["periods_measured"]), band=1e-3, stretch=3, first=FIRST)
    assert agreement(bench, found) != []


# phase-2 ranges over the band
class Canned:
    """A chain whose phase-2 ranges are given by frequency."""
    period = chain_model.PERIOD

    def __init__(self, ranges):
        self.ranges = ranges
        self.asked = []

    def settle_second(self, frequency, peak, periods):
        self.asked.append((frequency, periods))
        return {name: {"low": low, "high": high} for name, (low, high) in self.ranges[frequency].items()}


def test_extremes_pick_the_lowest_and_highest_frequency_in_either_order():
    canned = Canned({500.0: {"s1.2": (-1.2, 0.9), "s3.2": (-0.5, 1.3)},
                     900.0: {"s1.2": (-1.4, 1.1), "s3.2": (-0.6, 1.2)}})
    found = chain_model.phase_2_extremes(canned, [500.0, 900.0], 0.354)
    assert found == {"s1.2": {"low": (-1.4, 900.0), "high": (1.1, 900.0)},
                     "s3.2": {"low": (-0.6, 900.0), "high": (1.3, 500.0)}}
    assert chain_model.phase_2_extremes(canned, [900.0, 500.0], 0.354) == found


def test_extremes_run_a_whole_cycle_and_one_period_more():
    canned = Canned({1000.0: {"hold": (-0.1, 0.1)}})
    chain_model.phase_2_extremes(canned, [1000.0], 0.354)
    assert canned.asked == [(1000.0, 33)]


def test_extremes_without_a_frequency_are_refused():
    with pytest.raises(ModelError, match="no frequency"):
        chain_model.phase_2_extremes(Canned({}), [], 0.354)


def test_extremes_of_the_model_reach_past_the_ranges_at_the_loudest_frequency():
    at_loudest = model().settle_second(1976.0, allocate.INPUT_PEAK, 34)
    found = chain_model.phase_2_extremes(model(), [900.0, 1976.0], allocate.INPUT_PEAK)
    assert found["s1.2"]["low"][1] == 900.0 and found["s1.2"]["low"][0] < at_loudest["s1.2"]["low"] - 0.5


ranges = load_bench("chain_ranges")


@pytest.mark.parametrize("arguments, problem", [
    (["--step", "0"], "give no frequencies$"),
    (["--start", "3400", "--stop", "300"], "give no frequencies$"),
    (["--stop", "20000"], "frequency must lie between"),
    (["--bias", "0"], "--bias must be positive"),
    (["--vdd", "nan"], "argument --vdd: must be a finite number"),
    (["--capacitors", "missing.toml"], "missing.toml"),
])
def test_bad_range_scan_fails_in_one_line(arguments, problem, capsys, monkeypatch):
    monkeypatch.chdir(design.ROOT)
    assert ranges.main(arguments) == 1
    one_line(capsys.readouterr().err, problem)


def test_range_scan_prints_both_sides_of_every_position_around_half_vdd(capsys, monkeypatch):
    monkeypatch.chdir(design.ROOT)
    assert ranges.main(["--start", "900", "--stop", "900", "--vdd", "3.0"]) == 0
    lines = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    found = model().settle_second(900.0, allocate.INPUT_PEAK, 37)
    assert lines["phase2_low_v_s1_2"] == f"{1.5 + found['s1.2']['low']:.4g} at 900 Hz"
    assert len([name for name in lines if name.startswith("phase2_")]) == 18


# phase 1 away from the loudest frequency
OFF_LOUDEST = pytest.mark.xfail(strict=True, reason="miss:chain_settling_band: the allocation settles the chain at the "
                                "loudest frequency only, and at 800 to 900 Hz s1.2 and s3.2 end phase 1 past 0.1 %")


@pytest.mark.parametrize("frequency", [1976.0, pytest.param(800.0, marks=OFF_LOUDEST),
                                       pytest.param(900.0, marks=OFF_LOUDEST)])
def test_every_position_ends_phase_1_within_the_band(frequency):
    periods = math.ceil(chain.CLOCK_HZ / (2 * frequency)) + 1
    found = model(scale=0.817, duty=0.45).settle(frequency, allocate.INPUT_PEAK, periods, first=FIRST)
    assert max(figures["error"] for figures in found.values()) <= chain_model.BAND

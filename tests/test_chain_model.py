import math
import pathlib

import numpy
import pytest

from hoybq import design
from hoybq.flow import allocate, chain_model
from hoybq.simulation import chain
from hoybq.flow import fleischer_laker as fl
from hoybq.flow.chain_model import Amplifier, ModelError, Network, Segment

CASES = pathlib.Path(__file__).parent / "cases"
BENCH_CAPACITORS = CASES / "chain_bench_capacitors.toml"
BENCH_OUTPUT = CASES / "chain_bench_crossing_bias0817.txt"
CAPACITORS = design.ROOT / "design" / "capacitors.toml"
OWN = allocate.unit_ota()["own"]


def model(path=CAPACITORS, scale=1.0, cores=None):
    sections, units = chain.load(path)
    ota = allocate.unit_ota()
    return chain_model.Chain([caps for _, caps in sections], cores or units, ota["gm"] * scale,
                             ota["tail"] * scale, allocate.PIN_LOAD, ota["own"])


def follower(load, gm=20e-6, current=2e-6, reset=False):
    """The hold alone as a follower of the held input into one capacitor, held or reset in phase 2."""
    amp = Amplifier("hold", "hold", "hold", "stair", gm, current, 1)
    second = ("cm", "cm") if reset else ("hold", "cm")
    capacitors = [(load, ("hold", "cm"), second), (0.1e-12, ("hold", "cm"), ("hold", "cm"))]
    return Segment(Network(capacitors, [amp]), 1)


def read_bench(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        name, value = (field.strip() for field in line.split("=", 1))
        found[name] = value
    return found


# against the charge equations
@pytest.mark.parametrize("frequency", [420.0, 1976.0, 3950.0])
def test_ideal_network_gives_the_response_of_the_charge_equations(frequency):
    chain_at = model()
    indices = numpy.arange(0, 40)
    states = chain_at.steady(frequency, 1.0, indices)
    gap = chain_at.segments["gap"]
    nodes = gap.voltages(gap.charges(states), numpy.zeros((len(indices), 2)))[:, chain_at.outputs]
    sections, _ = chain.load(CAPACITORS)
    expected, before = [1.0], 1.0
    for _, caps in sections:
        first, out = fl.nodes({name: caps.get(name, 0.0) for name in fl.NAMES}, [frequency], chain.CLOCK_HZ)
        expected += [abs(before * first[0]), abs(before * out[0])]
        before = before * out[0]
    # the amplitude of a sampled sine from its samples over whole cycles and more
    phase = 2 * numpy.pi * frequency * chain.PERIOD * indices
    basis = numpy.column_stack([numpy.sin(phase), numpy.cos(phase)])
    fitted = numpy.linalg.lstsq(basis, nodes, rcond=None)[0]
    assert numpy.hypot(*fitted) == pytest.approx(expected, rel=1e-9)


# one follower by hand
def test_linear_settling_of_a_follower_is_its_load_over_gm():
    load, gm = 10e-12, 20e-6
    segment = follower(load, gm)
    step = 1e-4
    charges = segment.charges(numpy.zeros((1, 2)))
    _, _, times, trace = segment.run(charges, numpy.array([[0.0, step]]), 2e-6, record=True)
    tau = (load + 0.1e-12) / gm
    expected = step * (1 - numpy.exp(-times / tau))
    assert trace[:, 0, 0] == pytest.approx(expected, abs=1e-5 * step)


def test_slewing_follower_moves_at_its_current_over_its_load():
    load, current = 10e-12, 2e-6
    segment = follower(load, current=current)
    charges = segment.charges(numpy.zeros((1, 2)))
    _, _, times, trace = segment.run(charges, numpy.array([[0.0, 1.0]]), 20e-6, record=True)
    middle = (trace[:, 0, 0] > 0.2) & (trace[:, 0, 0] < 0.6)
    slope = numpy.polyfit(times[middle], trace[middle, 0, 0], 1)[0]
    assert slope == pytest.approx(current / (load + 0.1e-12), rel=1e-3)


def test_a_reset_capacitor_takes_the_whole_voltage_at_the_phase_start():
    load, own, held = 10e-12, 0.1e-12, 0.3
    segment = follower(load, reset=True)
    # after phase 2 the node holds 0.3 V on its own capacitance and the load is reset
    voltages = numpy.array([[0.0, held]])
    start = segment.voltages(segment.charges(voltages), numpy.array([[0.0, held]]))
    assert start[0, 0] == pytest.approx(held * own / (own + load), rel=1e-12)
    kept = follower(load, reset=False)
    start = kept.voltages(kept.charges(numpy.array([[held, held]])), numpy.array([[0.0, held]]))
    assert start[0, 0] == pytest.approx(held, rel=1e-12)


# against the chain bench
def test_settling_times_agree_with_the_chain_bench_within_10_percent():
    bench = read_bench(BENCH_OUTPUT)
    assert bench["corner"] == "ff_wcs_85.0C_3.0V" and float(bench["bias"]) == 0.817
    assert float(bench["band_pct"]) == 0.1
    sections, _ = chain.load(BENCH_CAPACITORS)
    chain_at = model(BENCH_CAPACITORS, scale=0.817)
    frequency = float(bench["frequency_hz"])
    periods = int(bench["periods_measured"])
    found = chain_at.settle(frequency, allocate.INPUT_PEAK, periods, band=1e-3, stretch=3,
                            first=chain.STEADY_PERIODS + chain.WARM_PERIODS)
    for name in chain.position_names(len(sections)):
        measured = float(bench[f"settle_us_{chain.label(name)}"]) * 1e-6
        assert found[name]["settle_time"] == pytest.approx(measured, rel=0.10), name
        assert found[name]["step"] == pytest.approx(float(bench[f"step_mv_{chain.label(name)}"]) * 1e-3,
                                                    rel=0.03), name


def test_more_cores_at_a_position_settle_it_sooner():
    sections, units = chain.load(CAPACITORS)
    more = dict(units, **{"s4.2": units["s4.2"] + 1})
    before = model(scale=0.817).settle(1976.0, allocate.INPUT_PEAK, 4)
    after = model(scale=0.817, cores=more).settle(1976.0, allocate.INPUT_PEAK, 4)
    assert after["s4.2"]["error"] < before["s4.2"]["error"]
    assert after["s4.2"]["settle_time"] < before["s4.2"]["settle_time"]


# bad input
@pytest.mark.parametrize("change, problem", [
    ({"duty": 1.2}, "duty"),
    ({"gap": 8e-6}, "leaves no phase"),
    ({"gm": -1.0}, "gm must be positive"),
    ({"current": float("nan")}, "current must be positive"),
])
def test_bad_chain_is_refused(change, problem):
    sections, units = chain.load(CAPACITORS)
    arguments = {"sections": [caps for _, caps in sections], "cores": units, "gm": 20e-6, "current": 2e-6,
                 "pin_load": 5e-12, "own": OWN}
    arguments.update(change)
    with pytest.raises(ModelError, match=problem):
        chain_model.Chain(**arguments)


def test_missing_core_count_names_the_position():
    sections, units = chain.load(CAPACITORS)
    del units["s3.2"]
    with pytest.raises(ModelError, match=r"no core count for position s3\.2"):
        chain_model.Chain([caps for _, caps in sections], units, 20e-6, 2e-6, 5e-12, OWN)


@pytest.mark.parametrize("value", [-1e-12, float("nan"), float("inf")])
def test_bad_capacitor_is_refused(value):
    sections, units = chain.load(CAPACITORS)
    caps = [dict(caps) for _, caps in sections]
    caps[1]["B"] = value
    with pytest.raises(ModelError, match="section 2: capacitor B"):
        chain_model.Chain(caps, units, 20e-6, 2e-6, 5e-12, OWN)


def test_sections_without_capacitors_are_refused():
    _, units = chain.load(CAPACITORS)
    with pytest.raises(ModelError, match="no capacitors"):
        chain_model.Chain([{}, {}, {}, {}], units, 20e-6, 2e-6, 5e-12, OWN)


@pytest.mark.parametrize("arguments, problem", [
    ((16000.0, 0.354, 4), "frequency must lie"),
    ((0.0, 0.354, 4), "frequency must lie"),
    ((1000.0, 0.354, 0), "at least one period"),
])
def test_bad_run_is_refused(arguments, problem):
    with pytest.raises(ModelError, match=problem):
        model().settle(*arguments)


def test_stretch_below_one_is_refused():
    with pytest.raises(ModelError, match="stretch"):
        model().settle(1000.0, 0.354, 2, stretch=0.5)


def test_ota_on_a_node_without_capacitors_is_refused():
    amp = Amplifier("hold", "hold", "hold", "stair", 20e-6, 2e-6, 1)
    with pytest.raises(ModelError, match="node hold has no capacitor"):
        Network([(1e-12, ("x", "cm"), ("x", "cm"))], [amp])


# the cells' own capacitance
def test_own_capacitance_a_core_picks_the_cell_or_the_next_larger_and_extends_past_the_largest():
    own = chain_model.Own({1: 0.0, 2: 0.08e-12, 6: 0.24e-12}, 0.07e-12)
    assert own.output_per_core(2) == 0.08e-12
    assert own.output_per_core(3) == own.output_per_core(6) == 0.24e-12
    assert own.output_per_core(8) == pytest.approx(0.24e-12 + 2 * 0.04e-12, rel=1e-12)
    assert chain_model.Own({6: 0.24e-12}, 0.07e-12).output_per_core(9) == 0.24e-12


@pytest.mark.parametrize("output, farads, problem", [
    ({}, 0.0, "no cell gives"),
    ({0: 0.1e-12}, 0.0, "a core count is a whole number from 1"),
    ({2: -1e-15}, 0.0, "cell of 2 cores is -1e-15"),
    ({2: float("nan")}, 0.0, "cell of 2 cores is nan"),
    ({2: 0.1e-12}, float("inf"), "inverting input is inf"),
    ({2: 0.1e-12}, 0.0, "inverting input is 0.0"),
])
def test_bad_own_capacitance_is_refused(output, farads, problem):
    with pytest.raises(ModelError, match=problem):
        chain_model.Own(output, farads)


def test_every_ota_carries_its_cells_own_capacitance_on_its_output_and_inverting_input():
    sections, units = chain.load(CAPACITORS)
    caps = [caps for _, caps in sections]
    own = chain_model.Own({1: 0.011e-12, 2: 0.05e-12, 3: 0.13e-12, 6: 0.29e-12}, 0.07e-12)
    bare = chain_model.Own({1: 0.0}, 1e-18)
    with_own = chain_model.Chain(caps, units, 20e-6, 2e-6, 5e-12, own)
    without = chain_model.Chain(caps, units, 20e-6, 2e-6, 5e-12, bare)
    added = numpy.diag(with_own.segments[1].matrix - without.segments[1].matrix)
    index = with_own.network.free.index
    expected = numpy.zeros(len(added))
    for amp in with_own.amps:
        expected[index(amp.output)] += amp.cores * own.output_per_core(amp.cores)
        if amp.inverting != amp.output:
            expected[index(amp.inverting)] += amp.cores * (0.07e-12 - 1e-18)
    assert added == pytest.approx(expected, abs=1e-20)
    # s3.2 has six cores, so it carries the six-core cell's figure six times
    assert units["s3.2"] == 6
    assert added[index("s3_out")] == pytest.approx(6 * 0.29e-12, rel=1e-12)


def test_own_capacitance_slows_the_six_core_position():
    sections, units = chain.load(CAPACITORS)
    caps = [caps for _, caps in sections]
    ota = allocate.unit_ota()
    runs = {}
    for name, own in (("own", ota["own"]), ("bare", chain_model.Own({1: 0.0}, ota["own"].input))):
        runs[name] = chain_model.Chain(caps, units, ota["gm"] * 0.817, ota["tail"] * 0.817, allocate.PIN_LOAD,
                                       own).settle(1976.0, allocate.INPUT_PEAK, 4)
    assert runs["own"]["s3.2"]["settle_time"] > runs["bare"]["s3.2"]["settle_time"]


# RK4 step count
def test_step_count_just_at_its_limit_runs_and_just_past_it_is_refused():
    segment = follower(10e-12)
    rate, leader = segment.rate()
    assert leader == "hold"
    at = (chain_model.MOST_STEPS - 0.5) * chain_model.STEP_RATE / rate
    assert segment.steps(at) == chain_model.MOST_STEPS
    past = (chain_model.MOST_STEPS + 0.5) * chain_model.STEP_RATE / rate
    with pytest.raises(ModelError, match=rf"phase 1 needs {chain_model.MOST_STEPS + 1} RK4 steps, above the limit "
                                         rf"of {chain_model.MOST_STEPS}: its fastest mode, led by position hold"):
        segment.steps(past)


def test_gm_without_its_exponent_stops_the_model_instead_of_running_for_hours():
    sections, units = chain.load(CAPACITORS)
    slipped = chain_model.Chain([caps for _, caps in sections], units, 20.2, 2e-6, 5e-12, OWN)
    with pytest.raises(ModelError, match=r"RK4 steps, above the limit of 5000"):
        slipped.settle(1976.0, allocate.INPUT_PEAK, 2)


def test_a_node_without_capacitance_in_a_segment_is_refused():
    amp = Amplifier("hold", "hold", "minus", "cm", 20e-6, 2e-6, 1)
    # in phase 1 minus and x meet only each other
    capacitors = [(1e-12, ("hold", "cm"), ("hold", "cm")), (1e-12, ("minus", "x"), ("minus", "cm"))]
    with pytest.raises(ModelError, match="phase 1: a node has no capacitance to a fixed node"):
        Segment(Network(capacitors, [amp]), 1)

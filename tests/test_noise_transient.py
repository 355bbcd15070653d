import math

import numpy
import pytest

from conftest import needs_ngspice
from hoybq.flow import noise
from hoybq.simulation import bench, settling, spice

CLOCK_HZ = 32e3
PERIOD = 1 / CLOCK_HZ
HALF = PERIOD / 2
GAP = 0.5e-6
EDGE = 10e-9
SWITCHED_FF = 1000.0
INTEGRATING_FF = 4000.0
DAMPING_FF = 500.0
TEMP_C = 27.0
START = 100
PERIODS = 4000
SEEDS = (1, 2)
REPEAT_PERIODS = 50

POLE = INTEGRATING_FF / (INTEGRATING_FF + DAMPING_FF)
KT = noise.BOLTZMANN * noise.kelvin(TEMP_C)
SIGMAS = (math.sqrt(KT / (SWITCHED_FF * noise.FEMTO)), math.sqrt(KT / (DAMPING_FF * noise.FEMTO)))

# Both switches of a capacitor are open from the middle of one phase edge to the middle of the next.
OPEN = GAP - 2 * EDGE

# The output is a first-order sequence with pole a = 0.89, correlated over about 1/(1 - a) = 9 periods.
# 4000 periods then hold N (1 - a^2) / (1 + a^2) = 470 independent samples, and the sample variance
# spreads by sqrt(2 / 470) = 6.5 %. Four spreads (26 %) still leave a model off by 2 far outside.
INDEPENDENT = PERIODS * (1 - POLE ** 2) / (1 + POLE ** 2)
TOLERANCE = 4 * math.sqrt(2 / INDEPENDENT)
CORRELATION_TOLERANCE = 4 * math.sqrt((1 - POLE ** 2) / PERIODS)
SOURCE_SAMPLES = 2 * (START + PERIODS)
SOURCE_TOLERANCE = 4 * math.sqrt(2 / SOURCE_SAMPLES)
KURTOSIS_TOLERANCE = 4 * math.sqrt(24 / SOURCE_SAMPLES)

DECK = """* kT/C noise of a damped SC integrator, ideal elements

* clock phases
Vp1 p1 0 pulse(0 1 {gap} {edge} {edge} {high} {period})
Vp2 p2 0 pulse(0 1 {second} {edge} {edge} {high} {period})
Vin in 0 0
.model switch sw vt=0.5 vh=0 ron=100 roff=1e12

* input capacitor
S1 sl 0 p1 0 switch
S2 sl in p2 0 switch
S3 sr 0 p1 0 switch
S4 sr vg p2 0 switch
Cs sl sn {switched}
Vns sn sr dc 0 trrandom(2 {half} 0 {sigma_switched} 0)

* damping capacitor, F-type
S5 da 0 p1 0 switch
S6 da vg p2 0 switch
S7 db 0 p1 0 switch
S8 db out p2 0 switch
Cd da dn {damping}
Vnd dn db dc 0 trrandom(2 {half} 0 {sigma_damping} 0)

* integrating capacitor and amplifier
Ci vg out {integrating}
Eamp out 0 0 vg 1e6

* control
* Type 2 of trrandom is the Gaussian one (type 1 is uniform). Its value steps at every multiple of the
* half period, in the middle of the non-overlap gaps, so each phase sees exactly one draw. Without a seed
* ngspice draws from the clock.
.options seed={seed}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran {half} {stop}
wrdata noise.txt v(out) v(sn,sr) v(dn,db)
.endc
.end
"""


def deck(seed, periods):
    return DECK.format(
        gap=f"{GAP:.10g}", edge=f"{EDGE:.10g}", high=f"{HALF - 2 * GAP:.10g}", period=f"{PERIOD:.10g}",
        second=f"{HALF + GAP:.10g}", half=f"{HALF:.10g}", stop=f"{periods * PERIOD:.10g}",
        switched=f"{SWITCHED_FF * noise.FEMTO:.10g}", damping=f"{DAMPING_FF * noise.FEMTO:.10g}",
        integrating=f"{INTEGRATING_FF * noise.FEMTO:.10g}", sigma_switched=f"{SIGMAS[0]:.10g}",
        sigma_damping=f"{SIGMAS[1]:.10g}", seed=seed)


@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    runs = {}

    def run(seed, periods=START + PERIODS):
        if (seed, periods) not in runs:
            folder = tmp_path_factory.mktemp(f"noise_seed{seed}_periods{periods}")
            spice.run(deck(seed, periods), folder, "integrator")
            runs[seed, periods] = bench.read_columns(folder / "noise.txt", 4)
        return runs[seed, periods]
    return run


def phase_ends(periods):
    """Just before p2 starts to fall, where the output of each period is valid."""
    return numpy.arange(periods) * PERIOD + PERIOD - GAP


def phase_middles(periods):
    return (numpy.arange(2 * periods) + 0.5) * HALF


def output_samples(columns, periods=START + PERIODS):
    time, out = columns[0], columns[1]
    return settling.sample(time, out, phase_ends(periods))[START:]


def source_samples(columns, periods=START + PERIODS):
    time = columns[0]
    return [settling.sample(time, values, phase_middles(periods)) for values in columns[2:]]


def model_power():
    return noise.integrator_output_power([SWITCHED_FF], INTEGRATING_FF, DAMPING_FF, TEMP_C, CLOCK_HZ)


# model
def test_model_integral_matches_the_hand_formula():
    hand = noise.integrator_hand_power([SWITCHED_FF], INTEGRATING_FF, DAMPING_FF, TEMP_C)
    assert model_power() == pytest.approx(hand, rel=1e-6)


def agrees(measured, model):
    return abs(measured / model - 1) <= TOLERANCE


# noise sources
def test_noise_sources_step_once_in_every_gap(transient):
    needs_ngspice()
    columns = transient(SEEDS[0])
    time = columns[0]
    total = START + PERIODS
    for values, sigma in zip(columns[2:], SIGMAS):
        # The source is read as a difference of two node voltages, so it carries roundoff, but far
        # below a millionth of its sigma.
        index = numpy.nonzero(numpy.abs(numpy.diff(values)) > 1e-6 * sigma)[0] + 1
        before, after = time[index - 1], time[index]
        boundary = numpy.round(after / HALF)
        assert numpy.all(numpy.abs(before - boundary * HALF) < OPEN)
        assert numpy.all(numpy.abs(after - boundary * HALF) < OPEN)
        inside = boundary[(boundary > 0) & (boundary < 2 * total)]
        assert numpy.array_equal(inside, numpy.arange(1, 2 * total))


def test_noise_sources_are_gaussian_with_variance_kt_over_c(transient):
    needs_ngspice()
    for middles, sigma in zip(source_samples(transient(SEEDS[0])), SIGMAS):
        assert len(middles) == SOURCE_SAMPLES
        assert numpy.all(numpy.diff(middles) != 0)
        assert middles.var() / sigma ** 2 == pytest.approx(1, abs=SOURCE_TOLERANCE)
        centred = middles - middles.mean()
        kurtosis = numpy.mean(centred ** 4) / middles.var() ** 2
        assert kurtosis == pytest.approx(3, abs=KURTOSIS_TOLERANCE)


# output
def test_output_stays_centred_and_moves(transient):
    needs_ngspice()
    samples = output_samples(transient(SEEDS[0]))
    rms = math.sqrt(model_power())
    spread_of_mean = rms * math.sqrt((1 + POLE) / ((1 - POLE) * PERIODS))
    assert abs(samples.mean()) < 4 * spread_of_mean
    assert numpy.all(numpy.diff(samples) != 0)
    assert numpy.max(numpy.abs(samples)) < 8 * rms


def test_output_variance_matches_the_model(transient):
    needs_ngspice()
    samples = output_samples(transient(SEEDS[0]))
    assert agrees(samples.var(), model_power())


def test_tolerance_rejects_a_model_off_by_two(transient):
    needs_ngspice()
    assert TOLERANCE < 0.3
    for seed in SEEDS:
        measured = output_samples(transient(seed)).var()
        assert agrees(measured, model_power())
        assert not agrees(measured, 2 * model_power()) and not agrees(measured, model_power() / 2)


def test_output_correlation_follows_the_damping(transient):
    needs_ngspice()
    samples = output_samples(transient(SEEDS[0]))
    correlation = numpy.corrcoef(samples[1:], samples[:-1])[0, 1]
    assert correlation == pytest.approx(POLE, abs=CORRELATION_TOLERANCE)


# seeds
def test_second_seed_draws_new_noise_with_the_same_variance(transient):
    needs_ngspice()
    first, second = (transient(seed) for seed in SEEDS)
    for one, other in zip(source_samples(first), source_samples(second)):
        assert not numpy.any(one == other)
    samples = output_samples(second)
    assert not numpy.any(samples == output_samples(first))
    assert agrees(samples.var(), model_power())


def test_same_seed_repeats(transient):
    needs_ngspice()
    short = transient(SEEDS[0], REPEAT_PERIODS)
    long = transient(SEEDS[0])
    for one, other in zip(source_samples(short, REPEAT_PERIODS), source_samples(long)):
        assert numpy.array_equal(one, other[:len(one)])
    ends = phase_ends(REPEAT_PERIODS)
    assert numpy.array_equal(settling.sample(short[0], short[1], ends), settling.sample(long[0], long[1], ends))

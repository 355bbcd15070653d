import cmath
import math

import numpy
import pytest

from conftest import load_bench, one_line, saved_run
from hoybq import design
from hoybq.flow import allocate
from hoybq.simulation import chain, spice, tones
from hoybq.simulation.chain import ChainError, Clock
from hoybq.simulation.tones import ToneError

bench = load_bench("tones")

CAPACITORS = design.ROOT / "design" / "capacitors.toml"
CLOCK_HZ = chain.CLOCK_HZ
POLES = [0.95 + 0.15j, 0.88 + 0.35j, 0.6 + 0.0j]
GAIN = 2.1 * numpy.exp(1j * 0.7)


def synthetic(frequency, count, gain=GAIN, first=300, level=allocate.INPUT_PEAK):
    """OUT's samples for level sin(w k) in: the tone, an offset, 2nd and 3rd harmonics and ringing poles."""
    index = first + numpy.arange(count)
    angle = 2 * numpy.pi * frequency / CLOCK_HZ * index
    values = level * (gain.real * numpy.sin(angle) + gain.imag * numpy.cos(angle)) + 1.65
    values += 3e-3 * numpy.cos(2 * angle + 0.3) + 1e-3 * numpy.sin(3 * angle - 1.1)
    steps = numpy.arange(count)
    for pole, size in zip(POLES, (0.02 - 0.01j, 0.05 + 0.03j, -0.04)):
        values += (size * pole ** steps).real
    return values, index


def parameters(poles=POLES):
    return 3 + 2 * len(tones.HARMONICS) + sum(2 if complex(pole).imag else 1 for pole in poles)


# fit
@pytest.mark.parametrize("frequency", [420.0, 1300.0, 3950.0])
def test_fit_recovers_the_tone_beside_harmonics_and_ringing(frequency):
    values, index = synthetic(frequency, 160)
    found = tones.fit(values, index, frequency, POLES)
    assert abs(found.gain - GAIN) < 1e-9 * abs(GAIN)
    assert found.residual < 1e-9
    assert found.parameters == parameters()
    assert found.condition < tones.WELL_CONDITIONED


def test_fit_takes_the_level_of_the_input():
    values, index = synthetic(2000.0, 96, level=1.0)
    assert abs(tones.fit(values, index, 2000.0, POLES, level=1.0).gain - GAIN) < 1e-9 * abs(GAIN)
    assert abs(tones.fit(values, index, 2000.0, POLES, level=0.5).gain - 2 * GAIN) < 1e-9 * abs(GAIN)


def test_record_one_sample_too_short_fails():
    # without poles, eight samples of 3950 Hz lie near the DFT's bins and are well conditioned
    count = parameters([]) + 1
    values, index = synthetic(3950.0, count)
    tones.fit(values, index, 3950.0, [])
    with pytest.raises(ToneError, match=f"{count - 1} samples cannot fit {count - 1} parameters"):
        tones.fit(values[:-1], index[:-1], 3950.0, [])
    with pytest.raises(ToneError, match=f"{count} samples cannot fit {parameters()} parameters"):
        tones.fit(values, index, 3950.0, POLES)


def test_nan_sample_fails():
    values, index = synthetic(2000.0, 96)
    values[40] = math.nan
    with pytest.raises(ToneError, match="sample 40 .* not a finite voltage"):
        tones.fit(values, index, 2000.0, POLES)


@pytest.mark.parametrize("frequency", [CLOCK_HZ / 2, CLOCK_HZ / 2 + 1, 0.0, -100.0, math.nan])
def test_tone_outside_the_band_below_half_the_clock_fails(frequency):
    values, index = synthetic(1000.0, 96)
    with pytest.raises(ToneError, match="half the clock"):
        tones.fit(values, index, frequency, POLES)


def test_tone_just_below_half_the_clock_is_fitted():
    frequency = CLOCK_HZ / 2 - 300
    values, index = synthetic(frequency, 160)
    assert abs(tones.fit(values, index, frequency, POLES).gain - GAIN) < 1e-6 * abs(GAIN)


@pytest.mark.parametrize("frequency", [CLOCK_HZ / 3, CLOCK_HZ / 4])
def test_harmonic_aliased_onto_the_tone_or_to_nothing_is_singular(frequency):
    values, index = synthetic(1000.0, 96)
    with pytest.raises(ToneError, match="singular"):
        tones.fit(values, index, frequency, POLES)


def test_a_pole_twice_is_singular():
    values, index = synthetic(1000.0, 96)
    with pytest.raises(ToneError, match="singular"):
        tones.fit(values, index, 1000.0, POLES + POLES[:1])


def test_samples_and_indices_of_different_lengths_fail():
    values, index = synthetic(1000.0, 96)
    with pytest.raises(ToneError, match="96 samples against 95"):
        tones.fit(values, index[:-1], 1000.0, POLES)


# record length
def test_record_is_the_shortest_well_conditioned_one():
    sections, _ = chain.load(CAPACITORS)
    poles = tones.designed_poles(sections)
    for frequency in (420.0, 830.0, 3950.0):
        record = tones.record_for(frequency, poles)
        start = chain.STEADY_PERIODS
        assert tones.condition_number(frequency, start + numpy.arange(record), poles) <= tones.WELL_CONDITIONED
        if record > tones.RECORD:
            shorter = start + numpy.arange(record - tones.RECORD_STEP)
            assert tones.condition_number(frequency, shorter, poles) > tones.WELL_CONDITIONED
    assert tones.record_for(420.0, poles) > tones.record_for(3950.0, poles)


def test_no_record_fits_a_pole_twice():
    with pytest.raises(ToneError, match="no record"):
        tones.record_for(1000.0, POLES + POLES[:1])


# poles
def test_designed_poles_are_one_of_each_pair_inside_the_unit_circle():
    sections, _ = chain.load(CAPACITORS)
    poles = tones.designed_poles(sections)
    assert len(poles) == 4
    assert all(pole.imag > 0 and abs(pole) < 1 for pole in poles)


def test_real_roots_are_kept_apart():
    # A = B = D = 1 and C = 5 give z^2 + 3z + 1, two real roots
    caps = dict.fromkeys("ABCDEFGIJKL", 0.0)
    caps.update(A=1.0, B=1.0, D=1.0, C=5.0)
    poles = tones.designed_poles([("test", caps)])
    assert sorted(pole.real for pole in poles) == pytest.approx(sorted(numpy.roots([1, 3, 1])))
    assert all(pole.imag == 0 for pole in poles)


# reference and errors
def test_reference_is_the_product_of_the_sections():
    sections, _ = chain.load(CAPACITORS)
    whole = tones.reference(sections, 1300.0)
    parts = numpy.prod([tones.reference([section], 1300.0) for section in sections])
    assert whole == pytest.approx(parts, rel=1e-12)
    # the four inverting sections give the passband's gain with its own sign
    assert 20 * math.log10(abs(whole)) == pytest.approx(8.39361, abs=1e-4)


def test_reference_phase_of_a_small_low_pass_by_hand():
    # A = B = D = 1 and C = E = G = 0.5. From the branch table, with V1 as it stands at the end of phase 1:
    #   vg1: D (1 - z^-1) V1 = -(C + E (1 - z^-1)) Vo - G Vin   (C and G dump in phase 1, E unswitched)
    #   vg2: B (1 - z^-1) Vo = A z^-1 V1                       (A samples V1 in phase 2, dumps in phase 1)
    # At a quarter of the clock z^-1 = -j, so V1 = (j - 1) Vo and -2 Vo = -(1 + 0.5j) Vo - 0.5 Vin, which
    # gives Vo / Vin = 0.5 / (1 - 0.5j) = 0.4 + 0.2j, a phase of +26.57 degrees.
    caps = dict.fromkeys("ABCDEFGHIJKL", 0.0)
    caps.update(A=1.0, B=1.0, D=1.0, C=0.5, E=0.5, G=0.5)
    quarter = CLOCK_HZ / 4
    hand = 0.4 + 0.2j
    gain = tones.reference([("low-pass", caps)], quarter)
    assert math.degrees(cmath.phase(gain)) == pytest.approx(math.degrees(math.atan2(0.2, 0.4)), abs=1e-9)
    assert abs(gain) == pytest.approx(abs(hand), rel=1e-12, abs=0)

    # two in cascade: 0.12 + 0.16j, twice the phase
    assert tones.reference([("first", caps), ("second", caps)], quarter) == pytest.approx(hand * hand, abs=1e-12)


def test_reference_refuses_half_the_clock():
    sections, _ = chain.load(CAPACITORS)
    with pytest.raises(ToneError, match="half the clock"):
        tones.reference(sections, CLOCK_HZ / 2)


def test_gain_one_percent_high_and_low():
    wanted = 2.0 * numpy.exp(0.3j)
    assert f"{tones.error_db(1.01 * wanted, wanted):+.3f}" == "+0.086"
    assert f"{tones.error_db(0.99 * wanted, wanted):+.3f}" == "-0.087"
    assert tones.phase_error_deg(wanted * numpy.exp(0.01j), wanted) == pytest.approx(math.degrees(0.01))
    assert tones.phase_error_deg(wanted * numpy.exp(-0.01j), wanted) == pytest.approx(-math.degrees(0.01))


def test_worst_picks_the_larger_magnitude_in_both_orders():
    high, low = tones.error_db(1.01, 1.0), tones.error_db(0.99, 1.0)
    assert tones.worst({420.0: high, 2000.0: low}) == (2000.0, low)
    assert tones.worst({2000.0: low, 420.0: high}) == (2000.0, low)
    assert tones.worst({420.0: -high, 2000.0: -low}) == (2000.0, -low)
    with pytest.raises(ToneError, match="no errors"):
        tones.worst({})


def test_zero_gain_fails():
    with pytest.raises(ToneError):
        tones.error_db(0.0, 1.0)
    with pytest.raises(ToneError):
        tones.error_db(1.0, 0.0)


# data files
def test_phase_ends_of_a_good_file(cases):
    ends = tones.phase_ends(cases / "tones_good.txt", 2, [1e-8, 5e-8], 0)
    assert ends == pytest.approx([1.65, 1.725])


@pytest.mark.parametrize("name, problem", [("tones_garbled.txt", r"tones_garbled.txt:4: unparsed line"),
                                           ("tones_nan.txt", r"tones_nan.txt:3: unparsed line"),
                                           ("tones_missing.txt", "ngspice wrote no data")])
def test_garbled_or_missing_data_fails_with_its_place(cases, name, problem):
    with pytest.raises(ChainError, match=problem):
        tones.phase_ends(cases / name, 2, [1e-8], 1)


def test_run_shorter_than_skip_and_record_fails():
    ends = numpy.zeros(40)
    tones.window(ends, numpy.arange(40), 12, 28)
    with pytest.raises(ToneError, match="40 periods, fewer than 12 skipped and 29 fitted"):
        tones.window(ends, numpy.arange(40), 12, 29)


# decks
def tone_chain(**fields):
    sections, units = chain.load(CAPACITORS)
    return tones.ToneChain(sections, units, Clock(), 2000.0, 3.3, 0.5e-6, **fields)


def test_level_scales_the_held_input_around_vcm():
    timing = chain.schedule(Clock(), 6)
    lines = tone_chain(level=2 * allocate.INPUT_PEAK).sources(timing, 300)
    start = next(index for index, line in enumerate(lines) if line.startswith("Vstair"))
    text = " ".join(lines[start:]).replace("+ ", "")
    levels = numpy.array([float(value) for value in text.split("pwl(")[1].rstrip(")").split()])[1::2]
    values = chain.samples(2000.0, 300, 6, 1.65)
    assert levels == pytest.approx(numpy.repeat(1.65 + 2 * (values - 1.65), 2)[1:-1])


def test_vcvs_gain_and_setting_reach_every_line():
    text, _, _ = tone_chain(gain=3e4, ideal_setting={"reltol": 1e-7, "maxstep": 100e-9}).ideal_deck(4, 0)
    amplifiers = [line.split() for line in text.splitlines() if line.startswith("E")]
    assert len(amplifiers) == 9
    assert all(fields[-1] == "30000" for fields in amplifiers)
    assert ".options reltol=1e-07 method=gear" in text
    assert [line for line in text.splitlines() if line.startswith("tran ")][0].endswith(" 1e-07")


def test_deck_without_its_amplifier_lines_is_refused():
    text, _, _ = chain.Chain(*chain.load(CAPACITORS), Clock(), 2000.0, 3.3, 0.5e-6).ideal_deck(4, 0)
    stripped = "\n".join(line for line in text.splitlines() if not line.startswith("E"))
    with pytest.raises(ToneError, match="0 gain lines"):
        tones.retuned(stripped, 3e4, chain.IDEAL)


def test_all_pass_alone_stays_in_its_swing_at_one_volt():
    sections, _ = chain.load(CAPACITORS)
    swing = max(tones.peaks(sections[2:3], 1.0).values())
    assert 1.0 <= swing < 1.1
    assert max(tones.peaks(sections, allocate.INPUT_PEAK).values()) < 1.0


# command line
@pytest.mark.parametrize("arguments, problem", [
    (["--frequency", "16000"], "16000 Hz lies outside"),
    (["--frequency", "1000", "1000"], "names a tone twice"),
    (["--corner", "nokit"], "no corner 'nokit'"),
    (["--corner", "tt", "--process", "ff"], "not both"),
    (["--process", "ff", "--temp", "85"], "needs --temp and --vdd"),
    (["--level", "0"], "--level must be positive"),
    (["--bias", "-1"], "bias must be positive"),
    (["--bias", "inf"], "argument --bias: must be a finite number, not 'inf'$"),
    (["--level", "inf"], "argument --level: must be a finite number, not 'inf'$"),
    (["--cshunt", "inf"], "argument --cshunt: must be a finite number, not 'inf'$"),
    (["--rshunt=-inf"], "argument --rshunt: must be a finite number, not '-inf'$"),
    (["--duty", "0.3"], "duty must lie"),
    (["--sections", "5"], "--sections must name"),
    (["--periods", "18", "--frequency", "2000"], "18 samples cannot fit 19 parameters"),
    (["--frequency", "8000", "--periods", "64"], "singular"),
    (["--capacitors", str(design.ROOT / "tests" / "cases" / "chain_garbled.toml")], "chain_garbled"),
    (["--workers", "0"], "--workers must be at least 1"),
    (["--rshunt", "-1"], "--rshunt must be positive"),
    (["--cshunt", "0"], "--cshunt must be positive"),
    (["--skip", "-1"], "--skip must be 0 or more"),
    (["--periods", "0"], "--periods must be at least 1"),
])
def test_bad_input_fails_in_one_line_before_any_run(arguments, problem, tmp_path, capsys):
    assert bench.main([*arguments, "--dir", str(tmp_path)]) == 1
    one_line(capsys.readouterr().err, problem)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("deck, data", [(["--ideal"], "steady.txt"), ([], "deck/chain.txt")],
                         ids=["ideal", "transistor"])
def test_refit_without_an_earlier_run_says_so(deck, data, tmp_path, capsys):
    assert bench.main([*deck, "--refit", "--frequency", "2000", "--dir", str(tmp_path)]) == 1
    one_line(capsys.readouterr().err, rf"^benches/tones\.py: --refit: no earlier run in \S*2000hz \({data}"
                                      rf" is missing\), so run once without --refit$")
    assert not any(tmp_path.iterdir())


DECK = "* tones deck\n.end\n"


def test_refit_counts_the_time_points_of_the_earlier_run(tmp_path, monkeypatch):
    periods = tones.SKIP + tones.RECORD
    timing = chain.schedule(Clock(), periods)
    half, tiny = timing.clock.edge / 2, 1e-12
    time = []
    for index, end in enumerate(timing.phase_ends()):
        time += [timing.starts[index] + 50e-9, end]
        for instant in timing.pulses(1)[index] + timing.pulses(2)[index]:
            time += [instant + offset for offset in (-half - tiny, -half + tiny, 0.0, half - tiny, half + tiny)]
    time = numpy.sort([moment for moment in time if moment <= timing.pulses(1)[-1][1] + timing.clock.edge])
    out = 1.65 + 0.3 * numpy.sin(2 * numpy.pi * 2000.0 * time)
    columns = len(chain.outputs(4))
    rows = [" time " + " ".join(f"v(n{column})" for column in range(columns))]
    rows += [f" {moment:.15e} " + " ".join(f"{value:.15e}" for value in [1.65] * (columns - 1) + [level])
             for moment, level in zip(time, out)]
    folder = tmp_path / "deck"
    folder.mkdir()
    (folder / "chain.txt").write_text("\n".join(rows) + "\n")
    # the earlier run of the same deck, whose steady state is taken as read
    bench = tone_chain()
    monkeypatch.setattr(chain, "steady_state", lambda *arguments, **keywords: (None, None, None))
    monkeypatch.setattr(tones.ToneChain, "deck", lambda *arguments, **keywords: (DECK, timing))
    saved_run(folder, DECK, "", "chain")

    ends, _, steady_cpu, cpu, points = tones.transistor_run(bench, None, None, periods, tmp_path, refit=True)
    # p2's rise lies 0.4 us after p1's fall, so its first probe falls in the window past that fall
    assert points == (22.0, 12.0, 17.0)
    assert steady_cpu is None and cpu is None
    assert ends == pytest.approx(1.65 + 0.3 * numpy.sin(2 * numpy.pi * 2000.0 * numpy.array(timing.phase_ends())))


def test_refit_refuses_the_data_of_a_deck_with_other_options(tmp_path):
    text, _, _ = tone_chain(level=2 * allocate.INPUT_PEAK).ideal_deck(tones.SKIP + tones.RECORD, 0)
    saved_run(tmp_path, text, "", "steady")
    (tmp_path / "steady.txt").write_text(" time\n 0 0\n")
    with pytest.raises(spice.SimulationError, match="earlier run's deck differs"):
        tones.ideal_run(tone_chain(), tones.SKIP + tones.RECORD, tmp_path, refit=True)


def test_refit_refuses_an_earlier_run_that_failed(tmp_path, monkeypatch):
    bench = tone_chain()
    timing = chain.schedule(Clock(), tones.SKIP + tones.RECORD)
    monkeypatch.setattr(chain, "steady_state", lambda *arguments, **keywords: (None, None, None))
    monkeypatch.setattr(tones.ToneChain, "deck", lambda *arguments, **keywords: (DECK, timing))
    folder = tmp_path / "deck"
    folder.mkdir()
    (folder / "chain.txt").write_text(" time\n 0 0\n")
    saved_run(folder, DECK, "doAnalyses: TRAN:  Timestep too small\n", "chain")
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        tones.transistor_run(bench, None, None, tones.SKIP + tones.RECORD, tmp_path, refit=True)


def test_record_just_past_the_condition_limit_fails():
    sections, _ = chain.load(CAPACITORS)
    poles = tones.designed_poles(sections)
    index = chain.STEADY_PERIODS + numpy.arange(96)
    assert tones.condition_number(420.0, index, poles) < tones.CONDITION_LIMIT
    tones.fit(numpy.ones(96), index, 420.0, poles)
    assert tones.condition_number(420.0, index[:80], poles) > tones.CONDITION_LIMIT
    with pytest.raises(ToneError, match="nearly so for 80 samples"):
        tones.fit(numpy.ones(80), index[:80], 420.0, poles)


def test_shunt_goes_on_the_options_line_of_the_transistor_deck_alone():
    plain = tone_chain()
    network = chain.network(plain.sections, chain.mos_switch)
    state = {node: 1.65 for node in chain.network_nodes(network)}
    text, _ = tone_chain(shunts={"cshunt": 1e-15}).deck("* corner header", ["* position OTAs"], state, 300, 3)
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert options == [".options reltol=1e-05 method=gear cshunt=1e-15"]
    text, _ = plain.deck("* corner header", ["* position OTAs"], state, 300, 3)
    assert "shunt" not in text
    with pytest.raises(ToneError, match="2 .options lines"):
        tones.shunted(text + ".options gmin=1e-15\n", {"rshunt": 1e12})
    with pytest.raises(ToneError, match="must be positive"):
        tones.shunted(text, {"cshunt": 0.0})
    with pytest.raises(ToneError, match="no ngspice shunt option 'gshunt'"):
        tones.shunted(text, {"gshunt": 1e-12})

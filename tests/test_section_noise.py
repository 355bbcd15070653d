"""kT/C noise of the allocated sections: an ideal-switch transient against noise.section_parts."""
import math

import numpy
import pytest

from conftest import needs_ngspice
from hoybq import design
from hoybq.flow import allocate, noise
from hoybq.flow import fleischer_laker as fl
from ideal_sections import (CLOCK, EDGE, GAP, PERIOD, SWITCH_MODEL, DeckError, clock_lines, read_wrdata, run,
                            section_lines)

CAPACITORS = design.ROOT / "design" / "capacitors.toml"
CASES = design.ROOT / "tests" / "cases"
HALF = PERIOD / 2
TEMP_C = allocate.FAST_HOT["temp_c"]
CAP_SCALE = allocate.FAST_HOT["cap_scale"]
KT = noise.BOLTZMANN * noise.kelvin(TEMP_C)
START = 200
PERIODS = 6000
SEEDS = (1, 2)
REPEAT_PERIODS = 50
CORRELATION_LENGTH = 2 ** 14
SPREADS = 4
SWITCH_OHMS = 200.0


# allocation
def allocation(path=CAPACITORS):
    return allocate.capacitors(allocate.read(path))


SECTIONS = allocation()
NAMES = [name for name, _, _ in SECTIONS]


def farads(caps, units_ff):
    """Capacitors at fast_hot, each in its own integrator's unit."""
    return {name: value * units_ff[0 if name in fl.GROUNDS[1] else 1] * noise.FEMTO * CAP_SCALE
            for name, value in caps.items()}


def switched(caps):
    return [name for name in fl.SWITCHED if caps[name] > 0]


# model
def model_variance(caps, units_ff):
    return noise.section_sample_power(caps, units_ff, CLOCK, TEMP_C, CAP_SCALE)


def correlation(caps, units_ff):
    """Correlation of the output samples at every lag, from the section's charge responses."""
    hz = numpy.fft.rfftfreq(CORRELATION_LENGTH, 1 / CLOCK)
    density = 0
    for ground, names in fl.GROUNDS.items():
        weight = sum(caps[name] for name in names if name in fl.SWITCHED) / units_ff[ground - 1]
        density = density + weight * numpy.abs(fl.charge_response(caps, ground, hz, CLOCK)) ** 2
    found = numpy.fft.irfft(density, CORRELATION_LENGTH)
    return found / found[0]


def tolerance(caps, units_ff, periods=PERIODS):
    """Four spreads of the variance ratio. Over N samples a variance spreads by sqrt(2 / N) of itself
    times the root of the summed squared correlation, N over that sum being the independent samples."""
    return SPREADS * math.sqrt(2 * numpy.sum(correlation(caps, units_ff) ** 2) / periods)


def agrees(ratio, limit):
    return 1 - limit <= ratio <= 1 + limit


# deck
def draws(seed, periods):
    """kT/C voltage of every switched capacitor for every phase, {(section, capacitor): values}. Rows of
    the draw are phases, so a shorter run of one seed sees the start of a longer one."""
    keys = [(name, capacitor, farads(caps, units_ff)[capacitor]) for name, caps, units_ff in SECTIONS
            for capacitor in switched(caps)]
    unit = numpy.random.default_rng(seed).standard_normal((2 * periods, len(keys)))
    return {(name, capacitor): math.sqrt(KT / capacitance) * unit[:, column]
            for column, (name, capacitor, capacitance) in enumerate(keys)}


def pwl(values):
    """Times and levels of a source that holds one value through each phase and ramps to the next one
    while every switch is open, from the end of one clock edge to the start of the next."""
    boundaries = numpy.arange(1, len(values)) * HALF
    times = numpy.column_stack([boundaries - GAP + EDGE, boundaries + GAP]).ravel()
    levels = numpy.column_stack([values[:-1], values[1:]]).ravel()
    # filesource gives 0 after its last row, so the last value is held to the end of the run
    return (numpy.concatenate([[0.0], times, [len(values) * HALF]]),
            numpy.concatenate([values[:1], levels, values[-1:]]))


def source(section, capacitor, nodes):
    """The filesource of one capacitor's PWL file, its two nodes kept in `nodes`."""
    def lines(plus, minus):
        nodes.append((plus, minus))
        model = f"{section}_{capacitor.lower()}_noise"
        return [f"a{section}_{capacitor.lower()}n %vd([{plus} {minus}]) {model}",
                f".model {model} filesource (file=\"{section}_{capacitor.lower()}.pwl\" amploffset=[0] "
                f"amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    return lines


def deck(periods, readback=False):
    lines = ["* kT/C noise of the allocated Fleischer-Laker sections at fast_hot, ideal switches and amplifiers",
             "", "* clock phases and the input, held at 0", *clock_lines(), "Vzero zero 0 0"]
    nodes = []
    for name, caps, units_ff in SECTIONS:
        series = {capacitor: source(name, capacitor, nodes) for capacitor in switched(caps)}
        lines += ["", f"* {name}, a kT/C source in series with every switched capacitor",
                  *section_lines(name, farads(caps, units_ff), 1.0, "zero", series)]
    outputs = " ".join(f"v({name}_out)" for name in NAMES)
    saved, written = outputs, []
    if readback:
        saved += "".join(f" v({plus}) v({minus})" for plus, minus in nodes)
        written = ["wrdata sources.txt " + " ".join(f"v({plus},{minus})" for plus, minus in nodes)]
    lines += [
        "",
        "* control",
        SWITCH_MODEL,
        ".options method=gear",
        f".save {saved}",
        f".tran {HALF:.12g} {periods * PERIOD:.12g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=16",
        "run",
        *written,
        "* onto a half-period grid, which falls in the gaps where every output holds",
        f"linearize {outputs}",
        f"wrdata outputs.txt {outputs}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def held_samples(data, periods):
    """Per section, the output after phase 1 and after phase 2 of every period, from a half-period grid."""
    grid = numpy.arange(2 * periods + 1) * HALF
    if data.shape[0] != len(grid) or numpy.max(numpy.abs(data[:, 0] - grid)) > 1e-6 * HALF:
        raise DeckError(f"outputs are not on the half-period grid of {periods} periods")
    return data[1::2, 1:].T, data[2::2, 1:].T


def simulate(folder, seed, periods, readback=False):
    folder.mkdir(parents=True, exist_ok=True)
    values = draws(seed, periods)
    for (name, capacitor), column in values.items():
        numpy.savetxt(folder / f"{name}_{capacitor.lower()}.pwl", numpy.column_stack(pwl(column)), fmt="%.12e")
    run(deck(periods, readback), folder, "section_noise")
    first, second = held_samples(read_wrdata(folder / "outputs.txt", len(NAMES)), periods)
    result = {"values": values, "first": first, "second": second}
    if readback:
        result["sources"] = read_wrdata(folder / "sources.txt", len(values))
    return result


@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    runs = {}

    def get(seed, periods=START + PERIODS, readback=False):
        if (seed, periods, readback) not in runs:
            needs_ngspice()
            folder = tmp_path_factory.mktemp(f"section_noise_seed{seed}_periods{periods}")
            runs[seed, periods, readback] = simulate(folder, seed, periods, readback)
        return runs[seed, periods, readback]
    return get


# model and tolerance
def test_model_variance_is_the_sum_of_squares_of_the_charge_response():
    _, caps, units_ff = SECTIONS[0]
    hz = numpy.fft.rfftfreq(CORRELATION_LENGTH, 1 / CLOCK)
    power = 0
    for ground, names in fl.GROUNDS.items():
        response = numpy.fft.irfft(fl.charge_response(caps, ground, hz, CLOCK), CORRELATION_LENGTH)
        charge = 2 * KT * sum(caps[item] for item in names if item in fl.SWITCHED)
        power += charge / (units_ff[ground - 1] * CAP_SCALE * noise.FEMTO) * numpy.sum(response ** 2)
    assert model_variance(caps, units_ff) == pytest.approx(power, rel=1e-4)


@pytest.mark.parametrize("index", range(len(SECTIONS)), ids=NAMES)
def test_tolerance_rejects_a_model_off_by_two(index):
    _, caps, units_ff = SECTIONS[index]
    limit = tolerance(caps, units_ff)
    assert limit < 0.3
    for factor in (0.5, 2.0):
        for spread in (1 - limit, 1 + limit):
            assert not agrees(spread / factor, limit)


def test_tolerance_needs_the_count_of_periods():
    _, caps, units_ff = SECTIONS[0]
    assert tolerance(caps, units_ff, PERIODS // 4) == pytest.approx(2 * tolerance(caps, units_ff))
    assert tolerance(caps, units_ff, PERIODS // 4) > 1 / 3


def test_agreement_holds_at_its_limit_and_not_past_it():
    assert agrees(1.2, 0.2) and agrees(0.8, 0.2)
    assert not agrees(1.2001, 0.2) and not agrees(0.7999, 0.2)


# allocation reader
def test_allocation_gives_every_section_in_cascade_order():
    assert NAMES == ["highpass", "lowpass", "allpass", "bandpass"]
    _, caps, units_ff = SECTIONS[0]
    assert caps["F"] == 1.0 and caps["E"] == 0.0 and units_ff == [574.952, 709.216]
    assert farads(caps, units_ff)["B"] == pytest.approx(13.55 * 709.216e-15 * CAP_SCALE, rel=1e-9, abs=0)
    assert farads(caps, units_ff)["D"] == pytest.approx(19.3 * 574.952e-15 * CAP_SCALE, rel=1e-9, abs=0)


@pytest.mark.parametrize("case, pattern", [
    ("no_such_file.toml", "no such design file"),
    ("capacitors_one_unit.toml", r"\[\[section\]\] 1: unit_ff must be two positive numbers, not \[600.1\]"),
    ("capacitors_no_units.toml", r"\[\[section\]\] 2, capacitor F: missing field 'units'"),
    ("capacitors_no_b.toml", r"\[\[section\]\] 1: no capacitor B"),
])
def test_allocation_refuses_a_missing_or_garbled_file(case, pattern):
    with pytest.raises(design.DesignError, match=pattern):
        allocation(CASES / case)


# deck
def test_sources_hold_each_phase_and_ramp_in_the_gaps():
    values = numpy.array([1.0, -2.0, 3.0, -4.0])
    times, levels = pwl(values)
    middles = (numpy.arange(4) + 0.5) * HALF
    assert numpy.array_equal(numpy.interp(middles, times, levels), values)
    assert list(times[1:3]) == pytest.approx([HALF - GAP + EDGE, HALF + GAP])
    assert times[-1] == pytest.approx(4 * HALF) and levels[-1] == -4.0
    assert numpy.all(numpy.diff(times) > 0)


def test_every_switched_capacitor_and_no_other_gets_a_source():
    text = deck(10)
    sources = [line.split()[0] for line in text.splitlines() if line.startswith("a")]
    wanted = [f"a{name}_{capacitor.lower()}n" for name, caps, _ in SECTIONS for capacitor in switched(caps)]
    assert sources == wanted
    assert len(wanted) == 4 + 4 + 6 + 4
    assert all(f"{name}_{capacitor.lower()}n" not in text for name, caps, _ in SECTIONS
               for capacitor in ("B", "D", "E", "K", "L"))


def test_output_grid_must_be_whole():
    good = numpy.column_stack([numpy.arange(5) * HALF, numpy.ones((5, 2))])
    first, second = held_samples(good, 2)
    assert first.shape == (2, 2) and second.shape == (2, 2)
    with pytest.raises(DeckError, match="half-period grid of 3 periods"):
        held_samples(good, 3)
    shifted = good.copy()
    shifted[2, 0] += 1e-5 * HALF
    with pytest.raises(DeckError, match="half-period grid"):
        held_samples(shifted, 2)


# transient
def test_ngspice_applies_the_drawn_values_through_each_phase(transient):
    result = transient(SEEDS[0], REPEAT_PERIODS, readback=True)
    data = result["sources"]
    phases = numpy.arange(2 * REPEAT_PERIODS)
    # just inside the switch edges and in the middle of every phase
    for instants in (phases * HALF + GAP + EDGE, (phases + 0.5) * HALF, (phases + 1) * HALF - GAP):
        for column, values in enumerate(result["values"].values(), 1):
            read = numpy.interp(instants, data[:, 0], data[:, column])
            assert numpy.max(numpy.abs(read - values)) < 1e-6 * numpy.std(values)


def test_output_holds_through_phase_2(transient):
    result = transient(SEEDS[0])
    for first, second in zip(result["first"], result["second"]):
        assert numpy.max(numpy.abs(second - first)) < 1e-6 * numpy.std(first)


def test_output_stays_centred_and_moves(transient):
    result = transient(SEEDS[0])
    for index, (name, caps, units_ff) in enumerate(SECTIONS):
        samples = result["first"][index][START:]
        rms = math.sqrt(model_variance(caps, units_ff))
        spread = rms * math.sqrt(numpy.sum(correlation(caps, units_ff)) / PERIODS)
        assert abs(samples.mean()) < SPREADS * spread, name
        assert numpy.all(numpy.diff(samples) != 0), name
        assert numpy.max(numpy.abs(samples)) < 8 * rms, name


@pytest.mark.parametrize("seed", SEEDS)
@pytest.mark.parametrize("index", range(len(SECTIONS)), ids=NAMES)
def test_output_variance_matches_section_parts_and_not_twice_or_half(transient, seed, index):
    name, caps, units_ff = SECTIONS[index]
    samples = transient(seed)["first"][index][START:]
    model = model_variance(caps, units_ff)
    limit = tolerance(caps, units_ff)
    measured = samples.var()
    report = (f"{name}, seed {seed}: {math.sqrt(measured) * 1e6:.2f} uVrms against {math.sqrt(model) * 1e6:.2f} "
              f"uVrms, power ratio {measured / model:.3f}, limit {limit:.3f}")
    print(report)
    assert agrees(measured / model, limit), report
    for factor in (0.5, 2.0):
        assert not agrees(measured / (factor * model), limit), report


def test_second_seed_draws_new_noise(transient):
    first, second = transient(SEEDS[0]), transient(SEEDS[1])
    for key, values in first["values"].items():
        assert not numpy.any(values == second["values"][key])
    assert not numpy.any(first["first"] == second["first"])


def test_same_seed_repeats(transient):
    short, long = transient(SEEDS[0], REPEAT_PERIODS, readback=True), transient(SEEDS[0])
    for key, values in short["values"].items():
        assert numpy.array_equal(values, long["values"][key][:len(values)])
    for one, other in zip(short["first"], long["first"]):
        assert numpy.max(numpy.abs(one - other[:REPEAT_PERIODS])) < 1e-9 * numpy.std(other)


# F loop in phase 1
def loop_charge(damping, integrating):
    """Charge per kT that the F damping capacitor puts on the second virtual ground in phase 1, in the
    terms of the model's injected charge. F closes a loop with B through its own OTA, so its switches see
    F and B in series and the charge around the loop has a variance of kT F B / (F + B). That charge moves
    Vo by itself over B, where an injected charge moves Vo by itself over F + B, so it is worth
    kT F (F + B) / B against the kT F that the model and the series sources give F in phase 1."""
    return damping * (damping + integrating) / integrating


def loop_ratio(caps):
    """kT/C power of the second integrator with F's phase-1 charge from its loop, over the model's."""
    charge = 2 * sum(caps[name] for name in fl.GROUNDS[2] if name in fl.SWITCHED)
    return (charge - caps["F"] + loop_charge(caps["F"], caps["B"])) / charge


def filter_ktc(loop=False):
    """kT/C power at OUT in the band at fast_hot, through allocate's own integrators and weights."""
    caps_list = [caps for _, caps, _ in SECTIONS]
    units = [unit for _, _, units_ff in SECTIONS for unit in units_ff]
    items = allocate.integrators(caps_list, CLOCK)
    kt = noise.BOLTZMANN * noise.kelvin(TEMP_C) / CAP_SCALE
    total = 0.0
    for item, unit in zip(items, units):
        caps = caps_list[item["section"]]
        scale = loop_ratio(caps) if loop and item["ground"] == 2 else 1.0
        total += scale * item["ktc"] * kt / (unit * noise.FEMTO)
    return total


NOISE_DECK = """* F loop of one section in phase 1: the switch resistance, F and B around the second OTA

Rswitch out top {ohms:g}
Cf top vg {damping:.6g}
Cb vg out {integrating:.6g}
Eamp out 0 0 vg {gain:g}

* A noiseless conductance gives vg a DC path, and Vref is only the input that .noise asks for.
Gleak vg ref vg ref 1e-15
Vref ref 0 dc 0 ac 1
.temp {temp:g}
.control
noise v(out) Vref dec 20 1 1e14
setplot noise2
print onoise_total
.endc
.end
"""


@pytest.mark.parametrize("index", [k for k, (_, caps, _) in enumerate(SECTIONS) if caps["F"] > 0],
                         ids=[name for name, caps, _ in SECTIONS if caps["F"] > 0])
def test_f_loop_noise_at_vo_follows_the_loop_charge(index, tmp_path):
    needs_ngspice()
    _, caps, units_ff = SECTIONS[index]
    capacitance = farads(caps, units_ff)
    damping, integrating = capacitance["F"], capacitance["B"]
    text = NOISE_DECK.format(ohms=SWITCH_OHMS, damping=damping, integrating=integrating, gain=1e7, temp=TEMP_C)
    output = run(text, tmp_path, "f_loop")
    lines = [line for line in output.splitlines() if line.strip().lower().startswith("onoise_total")]
    if len(lines) != 1:
        raise DeckError(f"{tmp_path}: no onoise_total in the output")
    measured = float(lines[0].split("=")[1]) ** 2
    loop = KT * loop_charge(damping, integrating) / (damping + integrating) ** 2
    series = KT * damping / (damping + integrating) ** 2
    assert measured == pytest.approx(loop, rel=0.01)
    assert measured / series == pytest.approx(1 + damping / integrating, rel=0.01)


def test_loop_charge_of_f_against_the_model():
    assert loop_charge(1.0, 4.0) == pytest.approx(1.25)
    assert loop_charge(4.0, 1.0) == pytest.approx(20.0)
    caps = dict.fromkeys(fl.NAMES, 0.0)
    caps.update(A=3.0, B=4.0, F=1.0)
    assert loop_ratio(caps) == pytest.approx((8 + 0.25) / 8)
    caps.update(F=0.0)
    assert loop_ratio(caps) == 1.0


def test_f_loop_raises_the_filter_ktc_noise():
    model, loop = filter_ktc(), filter_ktc(loop=True)
    allocated = design.load(CAPACITORS)["noise_uvrms"]["fast_hot"]["kT/C"]
    assert math.sqrt(model) * 1e6 == pytest.approx(allocated, abs=0.01)
    assert loop / model == pytest.approx(1.0067, abs=0.0001)

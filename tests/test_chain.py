import os
import pathlib
import re

import numpy
import pytest

from conftest import load_bench, needs_ngspice, one_line
from hoybq import design, netlist
from hoybq.flow import allocate
from hoybq.simulation import chain, ota_bench, spice
from hoybq.simulation.bench import BenchError
from hoybq.simulation.chain import ChainError, Clock
from hoybq.flow.fleischer_laker import BRANCHES

bench = load_bench("chain")

CAPACITORS = design.ROOT / "design" / "capacitors.toml"
VDD = 3.3
HEADER = "* corner header"


def built(capacitors=CAPACITORS, clock=None, frequency=1000.0):
    sections, units = chain.load(capacitors)
    return chain.Chain(sections, units, clock or Clock(), frequency, VDD, 0.5e-6)


def flat_state(network_chain):
    nodes = chain.network_nodes(chain.network(network_chain.sections, chain.mos_switch))
    return {node: VDD / 2 for node in nodes}


def transistor_deck(network_chain, periods=6, stretched=None):
    return network_chain.deck(HEADER, ["* position OTAs"], flat_state(network_chain), 300, periods, stretched)


def elements(text, letter):
    return [line.split() for line in text.splitlines() if line.startswith(letter)]


def sources(text):
    """PWL breakpoints of every source, joined across continuation lines."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("V") and "pwl(" in line:
            name = line.split()[0]
            found[name] = line.split("pwl(", 1)[1]
        elif line.startswith("+ ") and name:
            found[name] += " " + line[2:]
        else:
            name = None
    return {key: numpy.array([float(value) for value in text.rstrip(")").split()]).reshape(-1, 2)
            for key, text in found.items()}


# capacitors and switches
def test_deck_holds_every_capacitor_of_the_file():
    text, _ = transistor_deck(built())
    table = allocate.read(CAPACITORS)
    drawn = {line[0]: float(line[3]) for line in elements(text, "C") if not line[0].startswith("Cb")}
    wanted = {f"Cs{index}_{name}": entry[name]["ff"] * 1e-15
              for index, entry in enumerate(table["section"], 1) for name in BRANCHES if name in entry}
    wanted["Cpin"] = allocate.PIN_LOAD
    assert drawn.keys() == wanted.keys()
    for name, value in wanted.items():
        assert drawn[name] == pytest.approx(value, rel=1e-5), name


def test_every_capacitor_has_its_bottom_plate_on_the_side_away_from_the_virtual_ground():
    text, _ = transistor_deck(built())
    capacitors = {line[0][2:]: line for line in elements(text, "Cs")}
    bottoms = {line[0][2:]: line for line in elements(text, "Cb")}
    assert bottoms.keys() == capacitors.keys()
    for name, line in capacitors.items():
        plate, ground, value = bottoms[name][1:4]
        assert ground == "0"
        assert plate in line[1:3] and not re.fullmatch(r"s\d_vg[12]", plate), (line, bottoms[name])
        assert float(value) == pytest.approx(float(line[3]) * 7.136e-18 / 1.5e-15, rel=1e-5)
    assert bottoms["1_A"][1] == "s1_al" and bottoms["1_B"][1] == "s1_out" and bottoms["1_D"][1] == "s1_v1"


def test_bottom_plate_goes_to_the_one_side_without_a_virtual_ground(monkeypatch):
    assert chain.bottom_plate("A") == 0 and chain.bottom_plate("B") == 1 and chain.bottom_plate("D") == 1
    monkeypatch.setitem(BRANCHES, "A", (("vg1", "vg2"), ("v1", "0")))
    with pytest.raises(ChainError, match="capacitor A meets a virtual ground on 2 sides, not one"):
        chain.bottom_plate("A")
    monkeypatch.setitem(BRANCHES, "A", (("0", "out"), ("v1", "0")))
    with pytest.raises(ChainError, match="capacitor A meets a virtual ground on 0 sides, not one"):
        chain.bottom_plate("A")


def test_bottom_plate_share_is_the_kits_metal5_over_its_mim_density():
    root = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"
    extraction = (root / "magic" / "ihp-sg13g2-extract.tech").read_text()
    metal5 = re.search(r"^\s*defaultareacap\s+allm5\s+metal5\s+(\S+)\s*$", extraction, re.MULTILINE)
    density = re.search(r"^\.param cap_carea = (\S+)\s*$", (root / "ngspice" / "models" / "cornerCAP.lib").read_text(),
                        re.MULTILINE)
    assert metal5 and density
    assert chain.BOTTOM_PLATE == pytest.approx(float(metal5.group(1)) * 1e-18 / float(density.group(1)), rel=1e-9)


def test_one_switch_per_switched_plate_and_phase_of_the_right_kind():
    network_chain = built()
    text, _ = transistor_deck(network_chain)
    switches = elements(text, "Xsw_")
    seen = set()
    for index, (_, caps) in enumerate(network_chain.sections, 1):
        for name, plates in BRANCHES.items():
            if name not in caps:
                continue
            for side in (0, 1):
                terminals = [plates[phase][side] for phase in (0, 1)]
                if terminals[0] == terminals[1]:
                    continue
                plate = f"s{index}_{name.lower()}{'lr'[side]}"
                for phase, terminal in enumerate(terminals, 1):
                    found = [line for line in switches if line[1] == plate and line[3] == f"p{phase}"]
                    assert len(found) == 1, (plate, phase)
                    line = found[0]
                    target = chain.node_of(index, terminal)
                    assert line[2] == target
                    if target in ("cm", f"s{index}_vg1", f"s{index}_vg2"):
                        assert line[4] == "chain_nswitch", line
                    else:
                        assert target in ("hold", f"s{index - 1}_out", f"s{index}_v1", f"s{index}_out")
                        assert line[4:7] == [f"p{phase}b", "vdd", "chain_tgate"], line
                    seen.add(line[0])
    assert len(seen) == len(switches)


def test_switches_by_node_kind():
    text, _ = transistor_deck(built())
    quiet = re.compile(r"^(cm|s\d_vg[12])$")
    for line in elements(text, "Xsw_"):
        cell = next(field for field in line if field.startswith("chain_"))
        if cell == "chain_nswitch":
            assert quiet.match(line[2]), line
        else:
            assert not quiet.match(line[2]) and cell == "chain_tgate", line


def parameters(line):
    return {key: float(value) for key, value in (field.split("=") for field in line if "=" in field)}


def test_every_switch_device_carries_the_drain_and_source_that_its_pcell_draws():
    text, _ = transistor_deck(built())
    switches = elements(text, "Xsw_")
    assert switches
    for line in switches:
        given = parameters(line)
        width = given["w"]
        area, perimeter = netlist.diffusion("nmos", width)
        assert given["ad"] == pytest.approx(area, rel=1e-3) and given["pd"] == pytest.approx(perimeter, rel=1e-3)
        if "chain_tgate" in line:
            area, perimeter = netlist.diffusion("pmos", chain.PMOS_RATIO * width)
            assert given["adp"] == pytest.approx(area, rel=1e-3), line
            assert given["pdp"] == pytest.approx(perimeter, rel=1e-3), line
        else:
            assert "adp" not in given, line
    devices = [line for line in text.splitlines() if line.startswith(("Xn a ", "Xp a "))]
    assert len(devices) == 3
    for line in devices:
        area, perimeter = ("{ad}", "{pd}") if line.startswith("Xn") else ("{adp}", "{pdp}")
        assert f"ad={area} as={area} pd={perimeter} ps={perimeter}" in line, line


def test_switch_width_follows_the_capacitor_above_its_floor():
    assert chain.switch_width(1e-12) == pytest.approx(chain.WIDTH_FLOOR)
    assert chain.switch_width(40e-12) == pytest.approx(2 * chain.switch_width(20e-12))
    assert chain.switch_width(20e-12) > chain.WIDTH_FLOOR
    # on-resistance near 4.5 kohm um at VCM, ss and 3.0 V
    for farads in (1e-12, 5e-12, 20e-12):
        assert 4.5e3 * 1e-6 / chain.switch_width(farads) * farads < Clock().first / 200


def test_deck_puts_no_multiplier_on_a_subcircuit():
    text, _ = transistor_deck(built())
    assert " m=" not in text


def test_every_position_has_its_ota_and_one_bias_source():
    network_chain = built()
    text, _ = transistor_deck(network_chain)
    instances = {line[0]: line for line in elements(text, "X") if not line[0].startswith(("Xsw_", "Xn", "Xp"))}
    currents = {line[0]: line for line in elements(text, "I")}
    assert len(instances) == len(currents) == 9
    for position, out, ground in chain.outputs(4):
        name = chain.label(position)
        line = instances[f"X{name}"]
        assert line[-1] == f"hoybq_ota_x{network_chain.units[position]}".replace("_x1", "")
        assert line[3:7] == [out, f"ib_{name}", "vdd", "0"]
        assert line[1:3] == (["stair", "hold"] if position == "hold" else ["cm", ground])
        assert currents[f"I{name}"][1:] == ["vdd", f"ib_{name}", "5e-07"]


def test_cells_define_each_position_ota_once():
    _, units = chain.load(CAPACITORS)
    texts = chain.cells(units)
    names = [re.search(r"^\.subckt (\S+)", text, re.M).group(1) for text in texts]
    assert sorted(names) == sorted({f"hoybq_ota_x{count}".replace("_x1", "") for count in units.values()})


# clock
def waveforms(text):
    points = sources(text)
    grid = numpy.unique(numpy.concatenate([values[:, 0] for values in points.values()]))
    grid = numpy.unique(numpy.concatenate([grid, (grid[1:] + grid[:-1]) / 2]))
    return grid, {name: numpy.interp(grid, values[:, 0], values[:, 1]) for name, values in points.items()}


def crossings(time, wave, level):
    above = wave > level
    found = []
    for index in numpy.flatnonzero(above[1:] != above[:-1]):
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return numpy.array(found)


@pytest.mark.parametrize("duty, gap", [(0.45, 0.2e-6), (0.4, 1e-6), (0.6, 20e-9), (0.5, 0.5e-6)])
def test_phases_never_overlap_and_phase_1_has_its_width(duty, gap):
    clock = Clock(duty=duty, gap=gap)
    text, timing = transistor_deck(built(clock=clock))
    time, waves = waveforms(text)
    assert numpy.all(numpy.minimum(waves["Vp1"], waves["Vp2"]) == 0)
    assert numpy.allclose(waves["Vp1b"], VDD - waves["Vp1"])
    assert numpy.allclose(waves["Vp2b"], VDD - waves["Vp2"])
    edges = crossings(time, waves["Vp1"], VDD / 2)
    assert len(edges) == 2 * len(timing.starts)
    widths = edges[1::2] - edges[0::2]
    assert widths == pytest.approx(numpy.full(len(widths), duty * chain.PERIOD - 2 * gap), abs=1e-12)
    assert widths[0] == pytest.approx(clock.first, abs=1e-12)
    starts = edges[0::2]
    assert numpy.diff(starts) == pytest.approx(numpy.full(len(starts) - 1, chain.PERIOD), abs=1e-12)


def test_phase_1_of_the_default_clock_lasts_13_7_us():
    assert Clock().first == pytest.approx(13.6625e-6)


def test_gap_that_leaves_no_phase_1_is_refused():
    limit = (0.4 * chain.PERIOD - chain.EDGE) / 2
    Clock(duty=0.4, gap=limit * 0.999)
    with pytest.raises(ChainError, match="leaves no phase 1"):
        Clock(duty=0.4, gap=limit)
    with pytest.raises(ChainError, match="overlap"):
        Clock(gap=0.9 * chain.EDGE)


@pytest.mark.parametrize("duty", [0.39, 0.61, 0.0])
def test_duty_outside_its_range_is_refused(duty):
    with pytest.raises(ChainError, match="duty"):
        Clock(duty=duty)


def test_input_moves_in_the_gap_before_phase_1_and_holds_a_period():
    network_chain = built(frequency=1500.0)
    text, timing = transistor_deck(network_chain, periods=5)
    points = sources(text)["Vstair"]
    values = chain.samples(1500.0, 300, 5, VDD / 2)
    assert points[:, 1] == pytest.approx(numpy.repeat(values, 2)[1:-1])
    assert points[0::2, 0] == pytest.approx(numpy.array(timing.starts))
    for start, (rise, _) in zip(timing.starts, timing.pulses(1)):
        assert start + chain.EDGE < rise - chain.EDGE / 2
    assert numpy.abs(values - VDD / 2).max() <= allocate.INPUT_PEAK * (1 + 1e-12)


# stretched deck
def test_stretched_deck_differs_only_in_period_m():
    network_chain = built()
    stretched_period = 2
    normal, normal_timing = transistor_deck(network_chain, periods=5)
    stretched, stretched_timing = transistor_deck(network_chain, periods=5, stretched=stretched_period)
    extra = (chain.STRETCH - 1) * network_chain.clock.first
    fall = normal_timing.pulses(1)[stretched_period][1]
    assert stretched_timing.starts[:stretched_period + 1] == normal_timing.starts[:stretched_period + 1]
    assert numpy.array(stretched_timing.starts[stretched_period + 1:]) == pytest.approx(
        numpy.array(normal_timing.starts[stretched_period + 1:]) + extra, abs=1e-15)

    normal_points, stretched_points = sources(normal), sources(stretched)
    assert normal_points.keys() == stretched_points.keys()
    for name, points in normal_points.items():
        moved = points[:, 0] > fall - chain.EDGE
        expected = points.copy()
        expected[moved, 0] += extra
        assert stretched_points[name] == pytest.approx(expected, abs=1e-15), name
    assert any(points[:, 0].max() > fall for points in normal_points.values())

    def rest(text):
        lines, skip = [], False
        for line in text.splitlines()[1:]:
            if line.startswith("V") and "pwl(" in line or line.startswith("+ ") and skip:
                skip = True
                continue
            skip = False
            if not line.startswith("tran "):
                lines.append(line)
        return lines
    assert rest(normal) == rest(stretched)


def test_stretched_run_stops_at_the_end_of_its_long_phase_1():
    network_chain = built()
    text, timing = transistor_deck(network_chain, periods=5, stretched=3)
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    end = timing.phase_ends()[3]
    assert end < stop < end + 2 * chain.EDGE + chain.BEFORE
    assert timing.widths[3] == pytest.approx(chain.STRETCH * network_chain.clock.first)


def test_stretch_outside_the_deck_is_refused():
    with pytest.raises(ChainError, match="outside"):
        chain.schedule(Clock(), 4, stretched=4)


# steady-state start
def test_initial_conditions_cover_every_outer_node():
    network_chain = built()
    text, _ = transistor_deck(network_chain)
    held = set()
    for line in text.splitlines():
        if line.startswith(".ic "):
            held.update(re.findall(r"v\((\S+?)\)=", line))
    outer = set()
    for line in elements(text, "C") + elements(text, "Xsw_"):
        outer.update(line[1:3])
    outer -= {"cm", "0"}
    assert held == outer
    assert {"hold", "s1_vg1", "s1_vg2", "s1_v1", "s4_out"} <= held
    assert " uic" not in text


def test_missing_node_in_the_start_is_refused():
    network_chain = built()
    start = flat_state(network_chain)
    del start["s3_vg2"]
    with pytest.raises(ChainError, match="s3_vg2"):
        network_chain.deck(HEADER, [], start, 300, 3)


def test_ideal_deck_has_the_same_network():
    network_chain = built()
    ideal, nodes, _ = network_chain.ideal_deck(20, 18)
    text, _ = transistor_deck(network_chain)
    assert [line for line in ideal.splitlines() if line.startswith("C")] == \
        [line for line in text.splitlines() if line.startswith("C")]
    assert len(elements(ideal, "Ssw_")) == len(elements(text, "Xsw_"))
    assert set(nodes) == set(flat_state(network_chain))
    gains = elements(ideal, "E")
    assert len(gains) == 9 and all(float(line[-1]) == chain.VCVS_GAIN for line in gains)


def test_departure_from_the_vcvs_network_is_in_percent_of_the_step():
    index = numpy.arange(6)
    sine = 1.65 + 0.3 * numpy.sin(2 * numpy.pi * 2000.0 * index * chain.PERIOD)
    ideal = numpy.column_stack([sine, sine])
    ends = ideal.copy()
    ends[2, 1] -= 0.5e-3
    ends[4, 1] += 0.2e-3
    assert chain.departure(ends, ideal, [0.1, 0.05]) == pytest.approx([0.0, 1.0])
    with pytest.raises(ChainError, match="5 phase ends against 6"):
        chain.departure(ends[:5], ideal, [0.1, 0.05])


# error arithmetic
def test_error_and_step_of_synthetic_phase_ends():
    # one position steps 10 mV a period and ends 20 uV short of its settled value in period 3
    normal = numpy.array([[0.00], [0.01], [0.02], [0.03 - 20e-6], [0.04]])
    settled = numpy.array([[0.02], [0.03], [0.04]])
    found = chain.settling_errors(normal, settled, [2, 3, 4], ["hold"])["hold"]
    assert found["error"] == pytest.approx(-20e-6)
    assert found["step"] == pytest.approx(10e-3 + 20e-6)
    assert found["period"] == 3
    assert found["percent"] == pytest.approx(100 * 20e-6 / (10e-3 + 20e-6))


def settling_waveform(timing, targets, tau):
    """One output that settles exponentially to targets[k] in phase 1 of period k and holds in phase 2."""
    time, values, held = [0.0], [0.0], 0.0
    for (rise, fall), target in zip(timing.pulses(1), targets):
        moving = numpy.linspace(rise, fall, 4001)
        wave = target + (held - target) * numpy.exp(-(moving - rise) / tau)
        time += moving.tolist()
        values += wave.tolist()
        held = wave[-1]
    time.append(timing.end(len(targets) - 1))
    values.append(held)
    return numpy.column_stack([time, values])


def test_error_of_synthetic_settling_waveforms():
    clock, tau, periods = Clock(), 1.5e-6, 6
    targets = 0.05 * numpy.arange(periods) ** 2
    measured = [2, 3, 4, 5]
    normal_timing = chain.schedule(clock, periods)
    normal = chain.sample(settling_waveform(normal_timing, targets, tau), normal_timing.phase_ends())
    settled = []
    for period in measured:
        timing = chain.schedule(clock, periods, period, chain.STRETCH)
        settled.append(chain.sample(settling_waveform(timing, targets[:period + 1], tau),
                                    [timing.phase_ends()[period]])[0])
    found = chain.settling_errors(normal, numpy.array(settled), measured, ["s3.2"])["s3.2"]

    # the error left at the phase end is the step times exp(-t / tau), t from the phase's start
    left = numpy.exp(-(normal_timing.phase_ends()[0] - normal_timing.pulses(1)[0][0]) / tau)
    steps = [targets[period] - normal[period - 1, 0] for period in measured]
    assert found["period"] == 5
    assert found["error"] == pytest.approx(-steps[-1] * left, rel=1e-3)
    assert found["step"] == pytest.approx(steps[-1], rel=1e-9)
    assert found["percent"] == pytest.approx(100 * left, rel=1e-3)


@pytest.mark.parametrize("order", ["first", "last"])
@pytest.mark.parametrize("sign", [1, -1])
def test_largest_error_and_step_are_picked_in_either_order(order, sign):
    steps = numpy.array([2e-3, 5e-3, -7e-3, 1e-3])
    errors = numpy.array([sign * 30e-6, 10e-6, -5e-6, 0.0])
    if order == "last":
        steps, errors = -steps[::-1], errors[::-1]
    settled = numpy.cumsum(steps)
    normal = numpy.concatenate([[0.0], settled + errors])
    # normal[m - 1] is a phase end that settled short, so the step counts from it
    steps_seen = settled - normal[:-1]
    found = chain.settling_errors(normal[:, None], settled[:, None], [1, 2, 3, 4], ["s2.2"])["s2.2"]
    assert found["error"] == pytest.approx(sign * 30e-6)
    assert found["period"] == (1 if order == "first" else 4)
    assert found["step"] == pytest.approx(numpy.abs(steps_seen).max())


def test_step_of_zero_is_refused():
    normal = numpy.full((4, 1), 1.5)
    with pytest.raises(ChainError, match="never steps"):
        chain.settling_errors(normal, normal[1:], [1, 2, 3], ["s4.2"])
    with pytest.raises(ChainError, match="no period before"):
        chain.settling_errors(normal, normal[:2], [0, 1], ["s4.2"])


def test_sample_refuses_an_instant_outside_the_run():
    data = numpy.array([[0.0, 1.0], [1e-6, 2.0]])
    assert chain.sample(data, [0.5e-6])[0, 0] == pytest.approx(1.5)
    with pytest.raises(ChainError, match="outside"):
        chain.sample(data, [1.5e-6])


def test_reader_fails_on_missing_short_or_garbled_data(tmp_path):
    path = tmp_path / "chain.txt"
    with pytest.raises(ChainError, match="no data"):
        chain.read(path, 2)
    path.write_text(" time v(a)\n 0 1\n 1e-6 2\n")
    with pytest.raises(ChainError, match="header"):
        chain.read(path, 2)
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-6 1 nan\n")
    with pytest.raises(ChainError, match=":3: unparsed"):
        chain.read(path, 2)
    path.write_text(" time v(a) v(b)\n 0 1 2\n 2e-6 1 2\n 1e-6 1 2\n")
    with pytest.raises(ChainError, match="back"):
        chain.read(path, 2)


# time points of a run
def edge_probes(timing, periods, extra=()):
    """Per period: its start, and at each phase edge its instant, both ends of the edge just inside and just
    outside; 12 points at the edges and 21 in all."""
    half, tiny = timing.clock.edge / 2, 1e-12
    points = []
    for index in range(periods):
        points.append(timing.starts[index])
        for instant in timing.pulses(1)[index] + timing.pulses(2)[index]:
            points += [instant - half - tiny, instant - half + tiny, instant, instant + half - tiny,
                       instant + half + tiny]
    points += list(extra)
    return numpy.sort(numpy.array(points + [timing.end(periods - 1)]))


def test_time_points_count_the_edges_of_every_whole_period():
    timing = chain.schedule(Clock(), 2)
    assert chain.time_points(edge_probes(timing, 2), timing) == (21.0, 12.0)
    edge = timing.pulses(2)[1][0]
    assert chain.time_points(edge_probes(timing, 2, [edge + 1e-9]), timing) == (21.5, 12.5)
    middle = timing.pulses(1)[0][0] + 1e-6
    assert chain.time_points(edge_probes(timing, 2, [middle]), timing) == (21.5, 12.0)


def test_time_points_leave_out_a_period_that_the_run_does_not_finish():
    timing = chain.schedule(Clock(), 3)
    time = edge_probes(timing, 2)
    assert chain.time_points(time, timing) == (21.0, 12.0)
    with pytest.raises(ChainError, match="no whole period"):
        chain.time_points(time[time < timing.end(0)], timing)


def test_time_points_past_the_edges_count_to_the_window_end():
    timing = chain.schedule(Clock(), 2)
    assert chain.time_points(edge_probes(timing, 2), timing, 1e-9) == (21.0, 16.0)
    window_end = timing.pulses(1)[0][0] + timing.clock.edge / 2 + 1e-6
    inside = edge_probes(timing, 2, [window_end - 1e-9])
    outside = edge_probes(timing, 2, [window_end + 1e-9])
    assert chain.time_points(inside, timing, 1e-6)[1] - chain.time_points(outside, timing, 1e-6)[1] == 0.5


@pytest.mark.parametrize("after", [-1e-9, Clock().first, numpy.nan])
def test_time_points_refuse_a_window_outside_phase_1(after):
    timing = chain.schedule(Clock(), 2)
    with pytest.raises(ChainError, match="window"):
        chain.time_points(edge_probes(timing, 2), timing, after)


@pytest.mark.parametrize("time, problem", [([], "cannot be counted"), ([0.0, numpy.nan, 1e-3], "cannot be counted"),
                                           ([0.0, 2e-6, 1e-6], "back")])
def test_time_points_refuse_a_missing_or_garbled_run(time, problem):
    with pytest.raises(ChainError, match=problem):
        chain.time_points(time, chain.schedule(Clock(), 1))


# frequency and periods
def test_default_frequency_is_the_largest_step_of_any_position():
    sections, _ = chain.load(CAPACITORS)
    frequency, position = chain.loudest(sections)
    assert 300 <= frequency <= 3400
    assert position in chain.position_names(4)
    caps_list = [{name: caps.get(name, 0.0) for name in "ABCDEFGHIJKL"} for _, caps in sections]
    hz = numpy.array([frequency, 300.0, 1000.0, 3400.0])
    step_of = 2 * allocate.INPUT_PEAK * numpy.sin(numpy.pi * hz / chain.CLOCK_HZ)
    steps = [step_of]
    for before, first, out in allocate.responses(caps_list, hz, chain.CLOCK_HZ):
        steps += [abs(before * first) * step_of, abs(before * out) * step_of]
    steps = numpy.array(steps)
    assert steps[:, 0].max() >= steps[:, 1:].max()
    assert steps[chain.position_names(4).index(position), 0] == steps[:, 0].max()


def test_measured_periods_cover_half_a_cycle():
    periods = bench.measured_periods(None, 2000.0)
    assert periods[0] == chain.WARM_PERIODS
    assert len(periods) >= chain.CLOCK_HZ / (2 * 2000.0)
    assert bench.measured_periods(4, 2000.0) == [3, 4, 5, 6]


# bad input
@pytest.mark.parametrize("arguments, problem", [
    (["--capacitors", "tests/cases/no_such_capacitors.toml"], "no_such_capacitors.toml: no such design file"),
    (["--capacitors", "tests/cases/chain_garbled.toml"], "chain_garbled.toml"),
    (["--capacitors", "tests/cases/chain_no_position.toml"], "no \\[\\[ota\\]\\] entry for position s3.2"),
    (["--corner", "warm"], "no corner 'warm'"),
    (["--duty", "0.35"], "duty must lie in 0.4 to 0.6, not 0.35"),
    (["--duty", "0.65"], "duty must lie in 0.4 to 0.6, not 0.65"),
    (["--bias", "0"], "bias must be positive, not 0"),
    (["--bias", "-0.8"], "bias must be positive, not -0.8"),
    (["--bias", "inf"], "argument --bias: must be a finite number, not 'inf'$"),
    (["--gap", "nan"], "argument --gap: must be a finite number, not 'nan'$"),
    (["--gap", "7.1"], "leaves no phase 1"),
    (["--frequency", "20000"], "frequency must lie between"),
    (["--corner", "tt", "--process", "ff"], "not both"),
    (["--process", "ff", "--temp", "85"], "needs --temp and --vdd"),
    (["--periods", "1"], "at least 2"),
])
def test_bad_input_fails_in_one_line(arguments, problem, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(design.ROOT)
    assert bench.main([*arguments, "--dir", str(tmp_path)]) == 1
    one_line(capsys.readouterr().err, problem)
    assert not any(tmp_path.iterdir())


# transient
def test_deck_runs_a_few_periods_at_transistor_level(tmp_path):
    needs_ngspice()
    sections, units = chain.load(CAPACITORS)
    frequency, _ = chain.loudest(sections)
    corner = spice.corner("tt")
    network_chain = chain.Chain(sections, units, Clock(), frequency, float(corner["vdd"]), ota_bench.unit_current())
    steady = 60
    state, ideal_ends, _ = chain.steady_state(network_chain, tmp_path / "steady", steady, extra=2)
    runs = chain.measure(network_chain, spice.corner_header(corner), chain.cells(units), state, steady, [1],
                         tmp_path)
    assert runs.ends[1].shape == runs.ends[2].shape == (2, 9)
    assert runs.settled[1].shape == runs.settled[2].shape == (1, 9)
    assert len(runs.phases[1]) == len(runs.phases[2]) == 1
    assert runs.cpu.keys() == {"normal", "stretch1_1", "stretch2_1"} and all(seconds > 0 for seconds in runs.cpu.values())
    names = chain.position_names(4)
    found = chain.settling_errors(runs.ends[1], runs.settled[1], [1], names)
    steps = {name: found[name]["step"] for name in names}
    held = chain.phase_errors(runs.ends[2], runs.settled[2], [1], names, steps)
    for name in names:
        assert found[name]["percent"] < 1.0, name
        assert held[name]["percent"] < 1.0, name
    # the transistor deck follows the VCVS network within a small part of the step
    steps = numpy.array([steps[name] for name in names])
    for phase, width in ((1, Clock().first), (2, Clock().second)):
        times = chain.settle_times(runs.phases[phase], runs.settled[phase], steps, 1e-3)
        assert numpy.all(times >= 0) and numpy.all(times < chain.STRETCH * width), phase
    assert numpy.all(numpy.abs(runs.ends[1] - ideal_ends).max(axis=0)
                     < 0.02 * numpy.maximum(steps, 0.05))
    # the same runs read again give the same figures and no CPU seconds
    again = chain.measure(network_chain, spice.corner_header(corner), chain.cells(units), state, steady, [1],
                          tmp_path, reuse=True)
    assert again.cpu == {} and numpy.array_equal(again.data, runs.data)
    assert all(numpy.array_equal(again.settled[phase], runs.settled[phase]) for phase in (1, 2))
    with pytest.raises(spice.SimulationError, match="deck differs"):
        chain.measure(network_chain, spice.corner_header(corner), chain.cells(units), state, steady, [1],
                      tmp_path, setting=chain.TIGHT, reuse=True)
    # phase 2 starts where phase 1 ended, and every output stays between the rails
    reached = chain.extremes(runs.data, runs.timing, [1])
    for phase in (1, 2):
        lows, highs = reached[phase]
        assert numpy.all(lows > 0) and numpy.all(highs < VDD) and numpy.all(lows <= runs.ends[phase][1])
        assert numpy.all(highs >= runs.ends[phase][1])


# settling time
def exponential(tau=1e-6, start=2e-6, points=20001, span=30e-6):
    time = numpy.linspace(0, span, points)
    voltage = numpy.where(time < start, 0.0, 1 - numpy.exp(-(time - start) / tau))
    return time, voltage


def test_settle_time_of_an_exponential_is_tau_times_the_log_of_the_band():
    time, voltage = exponential()
    assert chain.settle_time(time, voltage, 2e-6, 1.0, 1e-3) == pytest.approx(1e-6 * numpy.log(1e3), rel=1e-4)


def test_settle_time_counts_the_last_excursion_not_the_first_entry():
    time, voltage = exponential()
    bump = (time > 12e-6) & (time < 13e-6)
    voltage = numpy.where(bump, 1.01, voltage)
    assert chain.settle_time(time, voltage, 2e-6, 1.0, 1e-3) == pytest.approx(11e-6, abs=2e-8)


def test_settle_time_is_zero_for_a_waveform_already_inside_the_band():
    time = numpy.linspace(0, 1e-5, 11)
    assert chain.settle_time(time, numpy.full(11, 0.5), 0.0, 0.5004, 1e-3) == 0.0


@pytest.mark.parametrize("band, problem", [(5e-6, "still"), (0.0, "positive"), (-1e-3, "positive")])
def test_settle_time_refuses_an_unsettled_waveform_or_a_bad_band(band, problem):
    time, voltage = exponential(span=10e-6)
    with pytest.raises(ChainError, match=problem):
        chain.settle_time(time, voltage, 2e-6, 1.0, band)


def test_settle_time_refuses_a_start_after_the_waveform():
    time, voltage = exponential()
    with pytest.raises(ChainError, match="before its phase starts"):
        chain.settle_time(time, voltage, 40e-6, 1.0, 1e-3)


@pytest.mark.parametrize("order", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_settle_times_keep_the_longest_phase_in_either_order(order):
    phases, settled = [], []
    for tau in order:
        time, voltage = exponential(tau=tau, start=0.0)
        phases.append((0.0, numpy.column_stack([time, voltage, 0.5 * voltage])))
        settled.append([1.0, 0.5])
    times = chain.settle_times(phases, settled, [1.0, 0.5], 1e-3)
    assert times == pytest.approx([2e-6 * numpy.log(1e3)] * 2, rel=1e-3)


# phase 2
def test_phase_2_of_one_period_is_stretched_and_the_run_stops_at_its_end():
    network_chain = built()
    normal_timing = chain.schedule(network_chain.clock, 5)
    text, timing = network_chain.deck(HEADER, [], flat_state(network_chain), 300, 4, 3, phase=2)
    assert timing.widths == normal_timing.widths[:4]
    assert timing.seconds[3] == pytest.approx(chain.STRETCH * network_chain.clock.second)
    assert timing.seconds[:3] == normal_timing.seconds[:3]
    assert timing.pulses(1) == normal_timing.pulses(1)[:4]
    rise, fall = timing.pulses(2)[3]
    assert rise == pytest.approx(normal_timing.pulses(2)[3][0], abs=1e-15)
    assert fall - rise == pytest.approx(chain.STRETCH * network_chain.clock.second, abs=1e-15)
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    end = timing.phase_ends(2)[3]
    assert end < stop < end + 2 * chain.EDGE + chain.BEFORE
    assert "phase 2 of period 3 stretched" in text.splitlines()[0]


def test_normal_run_through_phase_2_stops_after_its_last_phase_2():
    network_chain = built()
    text, timing = network_chain.deck(HEADER, [], flat_state(network_chain), 300, 4, phase=2)
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    assert timing.pulses(2)[-1][1] < stop < timing.end(3)


@pytest.mark.parametrize("duty", [0.4, 0.45, 0.55, 0.6])
def test_phase_2_has_its_width_and_the_phases_tile_the_period(duty):
    clock = Clock(duty=duty)
    text, timing = transistor_deck(built(clock=clock))
    time, waves = waveforms(text)
    edges = crossings(time, waves["Vp2"], VDD / 2)
    widths = edges[1::2] - edges[0::2]
    assert widths == pytest.approx(numpy.full(len(widths), (1 - duty) * chain.PERIOD - 2 * clock.gap), abs=1e-12)
    first, second = timing.windows(1), timing.windows(2)
    for index, ((start, middle), (middle_again, end)) in enumerate(zip(first, second)):
        assert start == timing.starts[index] and middle == middle_again
        assert end == pytest.approx(start + chain.PERIOD, abs=1e-15)
        assert start < timing.pulses(1)[index][0] < timing.pulses(1)[index][1] < middle
        assert middle < timing.pulses(2)[index][0] < timing.pulses(2)[index][1] < end


@pytest.mark.parametrize("phase", [0, 3, "2"])
def test_a_phase_other_than_1_or_2_is_refused(phase):
    with pytest.raises(ChainError, match="phase"):
        chain.schedule(Clock(), 4, 2, phase=phase)
    with pytest.raises(ChainError, match="no phase"):
        chain.schedule(Clock(), 4).pulses(phase)
    with pytest.raises(ChainError, match="no phase"):
        chain.schedule(Clock(), 4).windows(phase)


def kicked_waveform(timing, targets, kicks, tau):
    """One output that settles to targets[k] in phase 1 of period k, and in phase 2 jumps by kicks[k] at the
    rise and settles back to where phase 1 left it; and the phase-1 ends."""
    time, values, held, ends = [0.0], [0.0], 0.0, []
    for index, target in enumerate(targets):
        rise, fall = timing.pulses(1)[index]
        moving = numpy.linspace(rise, fall, 4001)
        wave = target + (held - target) * numpy.exp(-(moving - rise) / tau)
        time += moving.tolist()
        values += wave.tolist()
        held = wave[-1]
        ends.append(held)
        rise, fall = timing.pulses(2)[index]
        moving = numpy.linspace(rise, fall, 4001)
        time += moving.tolist()
        values += (held + kicks[index] * numpy.exp(-(moving - rise) / tau)).tolist()
        held = values[-1]
    time.append(timing.end(len(targets) - 1))
    values.append(held)
    return numpy.column_stack([time, values]), ends


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_phase_2_error_of_synthetic_kicked_waveforms(duty):
    clock, tau, periods = Clock(duty=duty), 1.5e-6, 6
    targets = 0.05 * numpy.arange(periods) ** 2
    kicks = numpy.array([0.1, -0.2, 0.3, -0.4, 0.2, 0.1])
    measured = [2, 3, 4, 5]
    normal_timing = chain.schedule(clock, periods)
    data, ends = kicked_waveform(normal_timing, targets, kicks, tau)
    normal = chain.sample(data, normal_timing.phase_ends(2))
    settled, phases = [], []
    for period in measured:
        timing = chain.schedule(clock, periods, period, chain.STRETCH, phase=2)
        rows, _ = kicked_waveform(timing, targets[:period + 1], kicks, tau)
        end = timing.phase_ends(2)[period]
        settled.append(chain.sample(rows, [end])[0])
        phases.append((timing.pulses(2)[period][0], rows[rows[:, 0] <= end]))
    found = chain.phase_errors(normal, numpy.array(settled), measured, ["s1.2"], {"s1.2": 0.25})["s1.2"]

    # the kick left at the phase end is kick times exp(-t / tau), t from the phase's start
    rise, _ = normal_timing.pulses(2)[0]
    left = numpy.exp(-(normal_timing.phase_ends(2)[0] - rise) / tau)
    assert found["period"] == 3
    assert found["error"] == pytest.approx(-0.4 * left, rel=1e-3)
    assert found["percent"] == pytest.approx(100 * 0.4 * left / 0.25, rel=1e-3)
    times = chain.settle_times(phases, settled, [0.25], 1e-3)
    assert times[0] == pytest.approx(tau * numpy.log(0.4 / 0.25e-3), rel=1e-3)

    # a kick up sets the highest value of phase 2 and a kick down its lowest; phase 1 starts from phase 2
    reached = chain.extremes(data, normal_timing, measured)
    assert reached[2][1][0] == pytest.approx(max(ends[2] + 0.3, ends[4] + 0.2, ends[5] + 0.1), abs=1e-12)
    assert reached[2][0][0] == pytest.approx(ends[3] - 0.4, abs=1e-12)
    assert reached[1][0][0] == pytest.approx(ends[1] + kicks[1] * numpy.exp(-clock.second / tau), abs=1e-12)
    assert reached[1][1][0] == pytest.approx(ends[5], abs=1e-12)


@pytest.mark.parametrize("order", ["first", "last"])
@pytest.mark.parametrize("sign", [1, -1])
def test_largest_phase_2_error_is_picked_in_either_order(order, sign):
    errors = numpy.array([sign * 3e-6, 1e-6, -0.5e-6, 0.0])
    if order == "last":
        errors = errors[::-1]
    settled = numpy.full(4, 1.65)
    normal = numpy.concatenate([[1.6], settled + errors])
    found = chain.phase_errors(normal[:, None], settled[:, None], [1, 2, 3, 4], ["s2.1"], {"s2.1": 0.3})["s2.1"]
    assert found["error"] == pytest.approx(sign * 3e-6)
    assert found["period"] == (1 if order == "first" else 4)
    assert found["percent"] == pytest.approx(100 * 3e-6 / 0.3)


@pytest.mark.parametrize("steps, periods, settled_rows, problem", [
    ({}, [1, 2], 2, "s2.1 has no positive step"),
    ({"s2.1": 0.0}, [1, 2], 2, "s2.1 has no positive step"),
    ({"s2.1": 0.3}, [1, 2], 1, "1 stretched runs for 2 measured periods"),
    ({"s2.1": 0.3}, [2, 3], 2, "period 3 lies past the 3 phase ends"),
])
def test_phase_errors_refuse_missing_or_short_input(steps, periods, settled_rows, problem):
    normal = numpy.full((3, 1), 1.65)
    with pytest.raises(ChainError, match=problem):
        chain.phase_errors(normal, normal[:settled_rows], periods, ["s2.1"], steps)


def stepped_run(timing, levels):
    """Two columns that hold levels[k] (phase 1) and levels[k] + 1 (phase 2) in each window of period k, at a
    point in every window and at every window's edges."""
    rows = []
    for index, level in enumerate(levels):
        for phase, offset in ((1, 0.0), (2, 1.0)):
            start, end = timing.windows(phase)[index]
            for instant in numpy.linspace(start, end, 5)[:-1]:
                rows.append([instant, level + offset, -(level + offset)])
    rows.append([timing.end(len(levels) - 1), 99.0, 99.0])
    return numpy.array(rows)


def test_extremes_keep_each_phase_to_its_own_window():
    timing = chain.schedule(Clock(), 4)
    data = stepped_run(timing, [0.5, 1.0, 0.7, 0.2])
    reached = chain.extremes(data, timing, [1, 2])
    assert reached[1][0] == pytest.approx([0.7, -1.0]) and reached[1][1] == pytest.approx([1.0, -0.7])
    assert reached[2][0] == pytest.approx([1.7, -2.0]) and reached[2][1] == pytest.approx([2.0, -1.7])
    # the point on the edge between two windows belongs to the window that starts there
    edge = timing.windows(2)[2][0]
    data = numpy.vstack([data, [edge, 50.0, 50.0]])
    data = data[numpy.argsort(data[:, 0], kind="stable")]
    assert chain.extremes(data, timing, [1])[1][1][0] == pytest.approx(1.0)
    assert chain.extremes(data, timing, [2])[2][1][0] == pytest.approx(50.0)


@pytest.mark.parametrize("order", [(0.2, 0.9), (0.9, 0.2)])
def test_extremes_pick_the_lowest_and_highest_in_either_order(order):
    timing = chain.schedule(Clock(), 3)
    data = stepped_run(timing, [0.5, *order])
    reached = chain.extremes(data, timing, [1, 2])
    assert reached[1][0][0] == pytest.approx(0.2) and reached[1][1][0] == pytest.approx(0.9)
    assert reached[2][0][1] == pytest.approx(-1.9) and reached[2][1][1] == pytest.approx(-1.2)


def test_extremes_refuse_a_short_run_an_empty_window_or_a_period_outside():
    timing = chain.schedule(Clock(), 4)
    data = stepped_run(timing, [0.5, 1.0, 0.7, 0.2])
    fall = timing.pulses(2)[3][1]
    with pytest.raises(ChainError, match="before phase 2 of period 3 ends"):
        chain.extremes(data[data[:, 0] < fall - 1e-9], timing, [3])
    chain.extremes(numpy.vstack([data[data[:, 0] < fall], [fall, 0.2, -0.2]]), timing, [3])
    start, end = timing.windows(1)[2]
    with pytest.raises(ChainError, match="no point in phase 1 of period 2"):
        chain.extremes(data[(data[:, 0] < start) | (data[:, 0] >= end)], timing, [2])
    with pytest.raises(ChainError, match="period 4 lies outside"):
        chain.extremes(data, timing, [4])


@pytest.mark.parametrize("low, high, past", [
    (0.4, 2.6, []),
    (0.4 + 1e-6, 2.6, [("s3.2", 1, "low", 0.4, 0.4 + 1e-6)]),
    (0.4, 2.6 - 1e-6, [("s3.2", 2, "high", 2.6, 2.6 - 1e-6)]),
    (0.5, 2.0, [("hold", 2, "high", 2.1, 2.0), ("s3.2", 1, "low", 0.4, 0.5), ("s3.2", 2, "high", 2.6, 2.0)]),
])
def test_excursions_are_flagged_just_past_either_edge(low, high, past):
    reached = {1: (numpy.array([1.0, 0.4]), numpy.array([1.5, 1.9])),
               2: (numpy.array([1.2, 1.0]), numpy.array([2.1, 2.6]))}
    assert chain.excursions(reached, ["hold", "s3.2"], low, high) == past


def test_an_empty_swing_is_refused():
    reached = {1: (numpy.array([1.0]), numpy.array([1.5]))}
    with pytest.raises(ChainError, match="empty"):
        chain.excursions(reached, ["hold"], 2.6, 0.4)


def test_swing_sweep_runs_at_the_chain_current():
    text = ota_bench.swing_deck(HEADER, "* cell", VDD, current=0.817 * ota_bench.unit_current())
    assert f"Ib vdd ib {0.817 * ota_bench.unit_current()}" in text.splitlines()
    text = ota_bench.swing_deck(HEADER, "* cell", VDD)
    assert f"Ib vdd ib {ota_bench.unit_current()}" in text.splitlines()


def test_swing_without_its_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda text, folder, name: "v(out) = 1.65\nvdb(out) = 9O\n")
    with pytest.raises(BenchError, match="swing sweep"):
        chain.swing(HEADER, VDD, 0.5e-6, tmp_path)


def test_excursion_lines_give_the_error_of_their_phase():
    found = {1: {"s3.2": {"error": 5e-6, "percent": 0.0015}},
             2: {"s3.2": {"error": -0.4e-6, "percent": 0.00012}, "hold": {"error": 400e-6, "percent": 0.1001}}}
    past = [("s3.2", 2, "high", 2.853, 2.62), ("hold", 2, "low", 0.39, 0.41)]
    lines = dict(bench.excursion_lines(past, found, [(6, 27e-9), (4, -0.1e-6)]))
    assert lines["excursions"] == "2"
    assert lines["excursion_1"] == ("s3_2 phase 2 high 2.853 V past 2.62 V by 233 mV at 0.027 us from the rise "
                                    "of phase 2 in period 6, phase-end error -0.4 uV (0.00012 % of the step, "
                                    "within 0.1 %)")
    assert " by 20 mV at -0.1 us from the rise of phase 2 in period 4," in lines["excursion_2"]
    assert lines["excursion_2"].endswith("(0.1001 % of the step, past 0.1 %)")
    assert dict(bench.excursion_lines([], found, [])) == {"excursions": "0"}
    with pytest.raises(ChainError, match="1 instants for 2 excursions"):
        bench.excursion_lines(past, found, [(6, 27e-9)])


def spiked_run(timing, spikes):
    """One column at 1.0 with a spike of spikes[k] = (value, seconds from the rise of phase 2) in period k, and
    a second column that stays at 1.0."""
    rows = [[0.0, 1.0, 1.0]]
    for index, (value, offset) in enumerate(spikes):
        rise = timing.pulses(2)[index][0]
        for instant, level in ((rise + offset - 1e-9, 1.0), (rise + offset, value), (rise + offset + 1e-9, 1.0)):
            rows.append([instant, level, 1.0])
    rows.append([timing.end(len(spikes) - 1), 1.0, 1.0])
    return numpy.array(rows)


@pytest.mark.parametrize("order", ["first", "last"])
def test_instant_of_an_excursion_is_that_of_its_extreme_in_either_order(order):
    timing = chain.schedule(Clock(), 3)
    spikes = [(1.0, 1e-6), (2.9, 30e-9), (2.7, 2e-6)]
    if order == "last":
        spikes = [spikes[0], spikes[2], spikes[1]]
    data = spiked_run(timing, spikes)
    assert chain.reached_at(data, timing, [1, 2], 2, 0, "high") == \
        pytest.approx((1 if order == "first" else 2, 30e-9), abs=1e-12)
    lows = spiked_run(timing, [(1.0, 1e-6), (0.3, 5e-6), (0.1, -0.1e-6)])
    assert chain.reached_at(lows, timing, [1, 2], 2, 0, "low") == pytest.approx((2, -0.1e-6), abs=1e-12)


def test_instant_refuses_a_bad_side_column_or_period():
    timing = chain.schedule(Clock(), 3)
    data = spiked_run(timing, [(1.0, 1e-6)] * 3)
    with pytest.raises(ChainError, match="no side 'top'"):
        chain.reached_at(data, timing, [1], 2, 0, "top")
    with pytest.raises(ChainError, match="no column 2"):
        chain.reached_at(data, timing, [1], 2, 2, "low")
    with pytest.raises(ChainError, match="period 3 lies outside"):
        chain.reached_at(data, timing, [1, 3], 2, 0, "low")
    with pytest.raises(ChainError, match="no point in phase 2 of period 1"):
        start, end = timing.windows(2)[1]
        chain.reached_at(data[(data[:, 0] < start) | (data[:, 0] >= end)], timing, [1], 2, 0, "high")
    with pytest.raises(ChainError, match="no measured period"):
        chain.reached_at(data, timing, [], 2, 0, "high")


def test_reread_without_an_earlier_run_fails_in_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(design.ROOT)
    assert bench.main(["--reread", "--dir", str(tmp_path)]) == 1
    one_line(capsys.readouterr().err, "no earlier run swing to read")

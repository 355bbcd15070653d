"""Capacitance allocation: section order, damping types, the unit capacitor of every integrator, whole-cell
counts, and the number of unit OTAs at every position, under the chip's MIM area and the noise target."""
import itertools
import math
import pathlib
import sys

import numpy

from hoybq import cli, design
from hoybq.flow import chain_model, check, noise, quantise, specification
from hoybq.flow import fleischer_laker as fl

OTA_UNIT = design.ROOT / "design" / "ota_unit.toml"
NOISE_TARGET = 115e-6  # V rms at fast_hot, the design target under the 150 uV row
NOISE_ROW = 150e-6
OTA_BUDGET = 50e-6  # V rms of all OTAs together at fast_hot
SHARES_FAST_HOT = {"vcm": 35e-6}  # plan's noise budget, an estimate until the VCM buffer exists
HOLD_SHARE = 30e-6  # plan's share of the input hold at fast_hot, which sets its sampling capacitors
FAST_HOT = {"temp_c": 85.0, "cap_scale": 0.9}
TYPICAL = {"temp_c": 27.0, "cap_scale": 1.0}
KTC_FACTOR = math.sqrt((85.0 + 273.15) / (27.0 + 273.15) / 0.9)  # kT/C at fast_hot over tt
INPUT_PEAK = 0.25 * math.sqrt(2)
PIN_LOAD = 5e-12
PHASE = chain_model.DUTY
SETTLE_ERROR = 1e-3
# phase-end error, in parts of the step, that the chain model settles every position to. The tones runs put
# the settling share of 0.03 dB near 0.14 % of worst error in the bench at 3950 Hz, and the model reads
# 1.2 to 1.5 times the bench's error.
CHAIN_ERROR = 1e-3
CHAIN_CHOICES = 8  # best choices by the hand model's counts that the chain model sizes
BAND_POINTS = 3101
SMALLEST_UNIT_FF = 20.0
AREA_MARGIN = 0.02  # of MIM.gR, kept free for the quantisation
OTA_CURRENT_LIMIT = 140e-6  # the plan's supply budget for every position OTA, hold included
HOLD_UNITS = 1
DUMMY_STRIP_UM = 3.0  # dummy MIM strips around each section's array


class AllocationError(Exception):
    pass


class Unbuildable(AllocationError):
    """One order and damping choice that cannot be built, and why."""


# Plausible range of every figure of the unit OTA file, (least, most, unit), both ends allowed. They hold the
# unit's sizing (2 uA tail, 0.5 uA unit current) and its bench figures over the corners and the crossing with
# room to spare, and refuse a figure whose exponent slipped by one or more. The unity-gain frequency is a
# core's, so the cell of N cores may read N times as much.
UNIT_RANGES = {
    "settling": {"tail_current": (1e-6, 4e-6, "A"), "gm": (10e-6, 40e-6, "S"), "bias_low": (0.5, 1.0, "")},
    "noise": {"inband_rms": (3e-6, 25e-6, "V"), "inband_rms_tt": (3e-6, 25e-6, "V")},
    "supply": {"core_current": (2.5e-6, 10e-6, "A"), "bias_leg_current": (0.75e-6, 3e-6, "A")},
    "cells": {"ugf_10pf_hz": (150e3, 600e3, "Hz"), "input_capacitance": (0.02e-12, 0.3e-12, "F")},
}
UGF_LOAD = 10e-12


def counted(cores):
    return f"{cores} core" if cores == 1 else f"{cores} cores"


def in_range(value, section, field, where, cores=None):
    """A figure of the unit OTA file, refused outside its range (times cores for a cell of that many)."""
    least, most, unit = UNIT_RANGES[section][field]
    name = field
    if cores is not None:
        least, most, name = least * cores, most * cores, f"{field} of {counted(cores)}"
    if not least <= value <= most:
        raise design.DesignError(f"{where}: {name} = {value:g} is outside its range of {least:g} to {most:g} "
                                 f"{unit}".rstrip())
    return value


def own_capacitance(table, where):
    """The position cells' own capacitance from their unity-gain frequencies into UGF_LOAD.

    We take gm of N cores as N times the unit's gm, and the unit's gm as its own unity-gain frequency into
    UGF_LOAD gives it, as the settling figures do. A cell's figure a core is then the capacitance that N gm
    into UGF_LOAD + N C needs to give the cell's frequency. It stands for the cell's non-dominant poles, which
    slow a cell of more cores more, and far exceeds the physical capacitance on OUT."""
    design.require(table, "ugf_10pf_hz", dict, where)
    frequencies = {}
    for key, value in table["ugf_10pf_hz"].items():
        if not key.isdigit() or int(key) < 1:
            raise design.DesignError(f"{where}: ugf_10pf_hz is keyed by core count, not {key!r}")
        cores = int(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise design.DesignError(f"{where}: ugf_10pf_hz of {counted(cores)} must be a number, not {value!r}")
        frequencies[cores] = in_range(float(value), "cells", "ugf_10pf_hz", where, cores)
    if 1 not in frequencies:
        raise design.DesignError(f"{where}: ugf_10pf_hz has no cell of 1 core, which sets gm")
    output = {}
    for cores, frequency in sorted(frequencies.items()):
        if frequency > cores * frequencies[1] * (1 + 1e-12):
            raise design.DesignError(f"{where}: ugf_10pf_hz of {cores} cores ({frequency:g} Hz) is above {cores} "
                                     f"times the unit's ({frequencies[1]:g} Hz), which needs a negative own "
                                     f"capacitance")
        output[cores] = max(UGF_LOAD * (cores * frequencies[1] / frequency - 1) / cores, 0.0)
    capacitance = design.require_positive(table, "input_capacitance", where)
    return chain_model.Own(output, in_range(capacitance, "cells", "input_capacitance", where))


def unit_ota(path=None):
    """The unit OTA's figures, each refused outside its plausible range, and the cells' own capacitance."""
    path = OTA_UNIT if path is None else path
    table = design.load(path)
    where = design.shown(path)
    design.only(table, tuple(UNIT_RANGES), where)
    for name, fields in UNIT_RANGES.items():
        design.only(table.get(name), tuple(fields), f"{where} [{name}]")
    figures = {}
    for section in ("settling", "noise", "supply"):
        for field in UNIT_RANGES[section]:
            here = f"{where} [{section}]"
            figures[field] = in_range(design.require_positive(table.get(section), field, here), section, field,
                                      here)
    return {"tail": figures["tail_current"], "gm": figures["gm"], "bias_low": figures["bias_low"],
            "noise": figures["inband_rms"], "noise_tt": figures["inband_rms_tt"],
            "core": figures["core_current"], "leg": figures["bias_leg_current"],
            "own": own_capacitance(table.get("cells"), f"{where} [cells]")}


def ota_current(units, ota):
    """Supply current of the position OTAs with these core counts: N cores and one bias leg a position."""
    return sum(units) * ota["core"] + len(units) * ota["leg"]


def mapped(sections, clock_hz, unit_hz, order, dampings):
    """Scaled, normalised capacitors of the sections in this order with these dampings; Unbuildable where a
    damping cannot realise a section."""
    chosen = []
    for position, (index, damping) in enumerate(zip(order, dampings), 1):
        section = sections[index]
        numerator, denominator = fl.digital(section, clock_hz, unit_hz)
        try:
            chosen.append(fl.map_section(numerator, denominator, section["type"], damping))
        except fl.MappingError as error:
            raise Unbuildable(f"{section['name']} at position {position}: {error}") from None
    try:
        return fl.cascade(chosen, clock_hz)
    except fl.MappingError as error:
        raise Unbuildable(f"the scaled cascade: {error}") from None


def responses(caps_list, hz, clock_hz):
    """Per section: (gain before it, its V1, its Vo) at hz, for a unit filter input."""
    before = numpy.ones(len(hz), dtype=complex)
    found = []
    for caps in caps_list:
        first, out = fl.nodes(caps, hz, clock_hz)
        found.append((before.copy(), first, out))
        before = before * out
    return found


def loudest(caps_list, clock_hz):
    """(frequency, position index) of the largest step of any position in the band for the full-level
    input; index 0 is the hold, then V1 and Vo of each section."""
    hz = numpy.linspace(noise.BAND_HZ[0], noise.BAND_HZ[1], BAND_POINTS)
    step_of = 2 * INPUT_PEAK * numpy.sin(numpy.pi * hz / clock_hz)
    steps = [step_of]
    for before, first, out in responses(caps_list, hz, clock_hz):
        steps += [numpy.abs(before * first) * step_of, numpy.abs(before * out) * step_of]
    steps = numpy.array(steps)
    row, column = numpy.unravel_index(numpy.argmax(steps), steps.shape)
    return float(round(hz[column])), int(row)


def farads(caps_list, units_ff):
    """Every section's capacitors in F."""
    return [{name: caps[name] * units_ff[2 * index + (0 if name in fl.GROUNDS[1] else 1)] * noise.FEMTO
             for name in fl.BRANCHES if caps.get(name, 0) > 0} for index, caps in enumerate(caps_list)]


def chain_settling(caps_list, units_ff, counts, clock_hz, ota):
    """Phase-end error, step and settling time of every position from the chain model, at the loudest
    frequency over half a cycle, with the bias tree's least current."""
    frequency, _ = loudest(caps_list, clock_hz)
    names = chain_model.position_names(len(caps_list))
    periods = math.ceil(clock_hz / (2 * frequency)) + 1
    # a model that cannot run is no verdict on this choice, so it stops the allocation
    try:
        model = chain_model.Chain(farads(caps_list, units_ff), dict(zip(names, counts)),
                                  ota["gm"] * ota["bias_low"], ota["tail"] * ota["bias_low"], PIN_LOAD, ota["own"],
                                  duty=PHASE, gap=chain_model.GAP, period=1 / clock_hz)
        return model.settle(frequency, INPUT_PEAK, periods, band=CHAIN_ERROR)
    except chain_model.ModelError as error:
        raise AllocationError(f"chain model with cores {counts}: {error}") from None


def chain_counts(caps_list, units_ff, clock_hz, ota, start=None):
    """Fewest cores a position, from start (one a position if not given), that settle the phase-1 chain to
    CHAIN_ERROR, adding one core at a time where it lowers the worst error most, within the OTA current;
    Unbuildable names the position that misses. Cores added then are taken away again while the chain
    still settles, see pruned()."""
    names = chain_model.position_names(len(caps_list))
    floor = list(start) if start is not None else [HOLD_UNITS] + [1] * (len(names) - 1)
    counts = list(floor)
    while True:
        found = chain_settling(caps_list, units_ff, counts, clock_hz, ota)
        worst = max(names, key=lambda name: found[name]["error"])
        if found[worst]["error"] <= CHAIN_ERROR:
            return pruned(caps_list, units_ff, clock_hz, ota, counts, found, floor)
        if ota_current(counts, ota) + ota["core"] > OTA_CURRENT_LIMIT * (1 + 1e-9):
            raise Unbuildable(f"the phase-1 chain does not settle within {OTA_CURRENT_LIMIT * 1e6:.0f} uA: "
                              f"position {worst} ends phase 1 {found[worst]['error'] * 100:.3f} % of its step "
                              f"away with {sum(counts)} cores, against {CHAIN_ERROR * 100:g} %")
        trials = []
        for index in range(len(names)):
            trial = list(counts)
            trial[index] += 1
            errors = chain_settling(caps_list, units_ff, trial, clock_hz, ota)
            trials.append((max(figure["error"] for figure in errors.values()), index))
        counts[min(trials)[1]] += 1


def pruned(caps_list, units_ff, clock_hz, ota, counts, found, floor):
    """Settled counts with every core above floor taken away, one at a time, where the chain still settles
    to CHAIN_ERROR without it; of several, the one that leaves the least worst error, then the earliest.

    Where two positions share the worst error, a core at either one alone lowers it little, so the adding
    step spends cores on positions that do not need them before it reaches the two that do."""
    while True:
        trials = []
        for index, count in enumerate(counts):
            if count <= floor[index]:
                continue
            trial = list(counts)
            trial[index] -= 1
            errors = chain_settling(caps_list, units_ff, trial, clock_hz, ota)
            worst = max(figure["error"] for figure in errors.values())
            if worst <= CHAIN_ERROR:
                trials.append((worst, index, trial, errors))
        if not trials:
            return counts, found
        _, _, counts, found = min(trials, key=lambda item: item[:2])


def integrators(caps_list, clock_hz):
    """Noise parts and area at a 1 fF unit of every integrator, in cascade order."""
    hz = noise.band()
    stages = responses(caps_list, hz, clock_hz)
    total = stages[-1][0] * stages[-1][2]
    found = []
    for index, caps in enumerate(caps_list):
        before, _, out = stages[index]
        after = total / (before * out)
        parts = noise.section_parts(caps, after, hz, clock_hz)
        for ground, names in fl.GROUNDS.items():
            found.append({"section": index, "ground": ground, "ktc": parts[ground]["ktc"], "ota": parts[ground]["ota"],
                          "units": sum(caps[name] for name in names)})
    return found


def ktc_weights(items):
    """Per integrator: kT/C power at OUT for a 1 fF unit at fast_hot (V^2) and area for a 1 fF unit (um2)."""
    kt = noise.BOLTZMANN * noise.kelvin(FAST_HOT["temp_c"]) / FAST_HOT["cap_scale"]
    powers = [item["ktc"] * kt / noise.FEMTO for item in items]
    areas = [item["units"] / quantise.kit_mim().area_ff_per_um2 for item in items]
    return powers, areas


def units_for(items, area_um2):
    """Unit capacitor of every integrator in fF, proportional to sqrt(n / a), which gives the least kT/C
    noise for the capacitor area; none below SMALLEST_UNIT_FF."""
    powers, areas = ktc_weights(items)
    fixed = set()
    while True:
        free = [k for k in range(len(items)) if k not in fixed]
        left = area_um2 - sum(areas[k] * SMALLEST_UNIT_FF for k in fixed)
        if left <= 0 or not free:
            raise AllocationError(f"{area_um2:.0f} um2 cannot hold every integrator at the smallest unit")
        scale = left / sum(math.sqrt(powers[k] * areas[k]) for k in free)
        units = {k: scale * math.sqrt(powers[k] / areas[k]) for k in free}
        small = [k for k, value in units.items() if value < SMALLEST_UNIT_FF]
        if not small:
            break
        fixed.update(small)
    return [units.get(k, SMALLEST_UNIT_FF) for k in range(len(items))]


def ktc_power(items, units_ff):
    powers, _ = ktc_weights(items)
    return sum(power / unit for power, unit in zip(powers, units_ff))


def area_for(items, power_v2):
    """The least capacitor area whose kT/C power is power_v2, before the smallest-unit floor."""
    powers, areas = ktc_weights(items)
    return sum(math.sqrt(p * a) for p, a in zip(powers, areas)) ** 2 / power_v2


def arrays(caps_list, units_ff, mim):
    """Cells of every capacitor, per section, and the MIM area with dummy strips."""
    layout, caps_area = [], 0.0
    for index, caps in enumerate(caps_list):
        section_area, cells = 0.0, {}
        for ground, names in fl.GROUNDS.items():
            unit = units_ff[2 * index + ground - 1]
            side = quantise.unit_side(mim, unit)
            for name in names:
                if caps[name] <= 0:
                    continue
                whole, fraction, error = quantise.quantise(mim, side, caps[name])
                area = whole * side * side + (fraction[0] * fraction[1] if fraction else 0.0)
                cells[name] = {"units": caps[name], "whole": whole, "fraction": fraction, "error": error,
                               "side": side, "ff": caps[name] * quantise.capacitance(mim, side, side), "area": area}
                section_area += area
        dummies = 4 * math.sqrt(section_area) * DUMMY_STRIP_UM
        layout.append({"cells": cells, "area": section_area, "dummies": dummies})
        caps_area += section_area
    total = caps_area + sum(item["dummies"] for item in layout)
    return layout, caps_area, total


def settle_units(step, beta, load_f, ota, phase_s):
    """Fewest unit OTAs that slew and then settle linearly to SETTLE_ERROR of the step within the phase."""
    tail, gm = ota["tail"] * ota["bias_low"], ota["gm"] * ota["bias_low"]
    linear = tail / gm  # input at which the pair's current saturates
    for units in range(1, 65):
        rate = units * tail / load_f
        tau = load_f / (beta * units * gm)
        if step * beta > linear:
            slew = (step - linear / beta) / rate
            start = linear / beta
        else:
            slew, start = 0.0, step
        time = slew + tau * math.log(max(start / (SETTLE_ERROR * step), 1.0))
        if time <= phase_s:
            return units, time
    raise AllocationError(f"no OTA position settles a {step:.3f} V step into {load_f * 1e12:.2f} pF with 64 units")


def phase_figures(caps, units, ground, after=None, after_units=None, pin=0.0):
    """Load (fF) and beta of one integrator's OTA in each phase, from the branch table, and the capacitance
    (fF) whose charge it delivers at the whole output voltage (switched) and at the step (held).

    The next section's input branches (after, in units of after_units) or the pin's load (pin, fF) hang on
    the section's output as well."""
    output, ground_node = fl.OUTPUTS[ground]
    integrating = fl.INTEGRATING[ground]
    feedback = caps[integrating] * units[ground - 1]
    figures = []
    for phase in (1, 2):
        beta = feedback / fl.on_node(caps, units, ground_node, phase)[0]
        connected, held = fl.on_node(caps, units, output, phase, skip=integrating)
        if ground == 2 and after is not None:
            next_connected, next_held = fl.on_node(after, after_units, "in", phase)
            connected, held = connected + next_connected, held + next_held
        connected, held = connected + pin, held + pin
        figures.append({"load": connected + feedback * (1 - beta), "beta": beta, "switched": connected - held,
                        "held": held + (feedback if phase == 1 else 0.0)})
    return figures


def phase_charges(figures, node, clock_hz, hz):
    """Largest charge (C) an output delivers in each phase for the full-level input, node being its
    response to a unit input: switched capacitors take the whole output voltage against their reset level,
    held ones and the integrating one the step. Outputs settle in phase 1 and hold in phase 2."""
    change = 1 - numpy.exp(-2j * numpy.pi * hz / clock_hz)
    charges = []
    for phase, figure in zip((1, 2), figures):
        moving = change if phase == 1 else 0 * change
        farads = (figure["switched"] + figure["held"] * moving) * noise.FEMTO
        charges.append(float((INPUT_PEAK * numpy.abs(node * farads)).max()))
    return charges


def positions(caps_list, units_ff, clock_hz, ota):
    """C_Leff, beta, the largest step a period and the units that settle it, for the hold and every OTA,
    and the load, beta and charge of each phase.

    c_leff lumps every branch that the output drives in either phase, which sets the units until a chain
    model of both phases does."""
    hz = numpy.linspace(noise.BAND_HZ[0], noise.BAND_HZ[1], 400)
    stages = responses(caps_list, hz, clock_hz)
    step_of = 2 * INPUT_PEAK * numpy.sin(numpy.pi * hz / clock_hz)
    phase = PHASE / clock_hz
    found = []

    # input hold: flip-around, so beta is 1, and its load is the first section's input branches
    first = caps_list[0]
    load = sum(first[name] * units_ff[0] for name in fl.INPUTS[1]) + sum(first[name] * units_ff[1] for name in fl.INPUTS[2])
    figures = [{"load": connected, "beta": 1.0, "switched": connected - held, "held": held}
               for connected, held in (fl.on_node(first, units_ff[0:2], "in", phase) for phase in (1, 2))]
    step = float(step_of.max())
    units, time = settle_units(step, 1.0, load * noise.FEMTO, ota, phase)
    found.append({"name": "hold", "section": None, "beta": 1.0, "c_leff": load * noise.FEMTO, "step": step,
                  "phases": figures, "charges": phase_charges(figures, numpy.ones_like(hz), clock_hz, hz),
                  "settle_units": units, "settle_time": time})
    for index, caps in enumerate(caps_list):
        before, v1, vo = stages[index]
        unit1, unit2 = units_ff[2 * index], units_ff[2 * index + 1]
        total1 = sum(caps[name] for name in fl.GROUNDS[1])
        total2 = sum(caps[name] for name in fl.GROUNDS[2])
        beta1, beta2 = caps["D"] / total1, caps["B"] / total2
        load1 = caps["A"] * unit2 + caps["D"] * unit1 * (1 - beta1)
        load2 = (caps["C"] + caps["E"]) * unit1 + caps["F"] * unit2 + caps["B"] * unit2 * (1 - beta2)
        if index + 1 < len(caps_list):
            after, after_units = caps_list[index + 1], units_ff[2 * index + 2:2 * index + 4]
            load2 += sum(after[name] * after_units[0] for name in fl.INPUTS[1])
            load2 += sum(after[name] * after_units[1] for name in fl.INPUTS[2])
            pin = 0.0
        else:
            after, after_units = None, None
            pin = PIN_LOAD / noise.FEMTO
            load2 += pin
        for ground, beta, load, node in ((1, beta1, load1, before * v1), (2, beta2, load2, before * vo)):
            step = float((numpy.abs(node) * step_of).max())
            units, time = settle_units(step, beta, load * noise.FEMTO, ota, phase)
            figures = phase_figures(caps, (unit1, unit2), ground, after, after_units, pin if ground == 2 else 0.0)
            found.append({"name": f"s{index + 1}.{ground}", "section": index, "ground": ground, "beta": beta,
                          "c_leff": load * noise.FEMTO, "step": step, "phases": figures,
                          "charges": phase_charges(figures, node, clock_hz, hz),
                          "settle_units": units, "settle_time": time})
    return found


def ota_noise(items, units, density_rms):
    """V^2 at OUT of every OTA position (one per integrator), units[k] unit OTAs at integrator k."""
    return [noise.ota_power(item["ota"], density_rms, count) for item, count in zip(items, units)]


def ota_units(items, settle, ota, hold_units=HOLD_UNITS):
    """Unit OTAs per integrator: at least what settles, then one more at a time where it lowers the OTA
    noise most, until the OTA share meets its budget or the OTA current reaches its limit."""
    units = list(settle)
    # the hold and every integrator take one bias leg each, whatever their core counts
    legs = (len(items) + 1) * ota["leg"]
    limit = int((OTA_CURRENT_LIMIT - legs) / ota["core"] + 1e-9) - hold_units
    while math.sqrt(sum(ota_noise(items, units, ota["noise"]))) > OTA_BUDGET and sum(units) < limit:
        powers = ota_noise(items, units, ota["noise"])
        gains = [powers[k] / (units[k] + 1) for k in range(len(items))]
        units[max(range(len(items)), key=lambda k: (gains[k], -k))] += 1
    return units


def hold_design(caps_list, clock_hz, ota, mim):
    """The input hold's two sampling capacitors (ping-pong, each flipped around the hold's OTA for a whole
    period), sized so that its kT/C noise and its OTA's noise together meet the hold's share at fast_hot,
    with their MIM area and dummy strips, and its noise at tt and fast_hot.

    Each held value carries the kT/C of one sampling, and the OTA's own noise stays in the output because
    the capacitors sample IN against VCM. Both reach OUT through the whole cascade, whose response does not
    depend on the section order."""
    hz = noise.band()
    stages = responses(caps_list, hz, clock_hz)
    parts = noise.hold_parts(stages[-1][0] * stages[-1][2], hz, clock_hz)
    ota_fast = noise.ota_power(parts["ota"], ota["noise"], HOLD_UNITS)
    room = HOLD_SHARE ** 2 - ota_fast
    if room <= 0:
        raise AllocationError(f"the hold's OTA alone gives {math.sqrt(ota_fast) * 1e6:.1f} uVrms at fast_hot, "
                              f"above the hold's share of {HOLD_SHARE * 1e6:.0f} uV")
    kt_fast = noise.BOLTZMANN * noise.kelvin(FAST_HOT["temp_c"]) / FAST_HOT["cap_scale"]
    wanted_ff = kt_fast * parts["ktc"] / room / noise.FEMTO
    try:
        side = quantise.unit_side(mim, wanted_ff)
    except quantise.QuantiseError as error:
        raise AllocationError(f"the hold's sampling capacitor cannot be drawn: {error}") from None
    # the grid may round the side down, so step up until the share holds
    while quantise.capacitance(mim, side, side) < wanted_ff:
        side = quantise.snap(side + quantise.GRID_UM)
    sample_ff = quantise.capacitance(mim, side, side)
    kt_typical = noise.BOLTZMANN * noise.kelvin(TYPICAL["temp_c"]) / TYPICAL["cap_scale"]
    fast = {"ktc": kt_fast * parts["ktc"] / (sample_ff * noise.FEMTO), "ota": ota_fast}
    typical = {"ktc": kt_typical * parts["ktc"] / (sample_ff * noise.FEMTO),
               "ota": noise.ota_power(parts["ota"], ota["noise_tt"], HOLD_UNITS)}
    area = 2 * side * side
    return {"sample_ff": sample_ff, "side_um": side, "area": area, "dummies": 4 * math.sqrt(area) * DUMMY_STRIP_UM,
            "fast": fast, "typical": typical}


def plan(sections, clock_hz, unit_hz, order, dampings, ota, mim, chain=False):
    """One candidate: capacitors, units and OTA counts, at the least area that meets the noise target,
    or at the whole MIM budget with the noise that it gives where the target cannot be met.

    The area comes from the hand model's core counts. With chain, the chain model sets the counts that
    settle on the final capacitors, and noise adds cores on top of them."""
    caps_list = mapped(sections, clock_hz, unit_hz, order, dampings)
    items = integrators(caps_list, clock_hz)
    hold_array = hold_design(caps_list, clock_hz, ota, mim)
    hold_mim = hold_array["area"] + hold_array["dummies"]
    shares = sum(value ** 2 for value in SHARES_FAST_HOT.values()) + sum(hold_array["fast"].values())

    # settling counts need the loads, so a first pass at a nominal area sets them
    first = units_for(items, 0.5 * mim.chip_area_um2)
    settle = [p["settle_units"] for p in positions(caps_list, first, clock_hz, ota)[1:]]
    counts = ota_units(items, settle, ota)
    ota_v2 = sum(ota_noise(items, counts, ota["noise"]))
    budget = NOISE_TARGET ** 2 - ota_v2 - shares
    room = mim.chip_area_um2 * (1 - AREA_MARGIN) - hold_mim
    area = area_for(items, budget) if budget > 0 else float("inf")
    for _ in range(20):
        wanted = min(area, room)
        units_ff = units_for(items, wanted)
        try:
            layout, caps_area, total = arrays(caps_list, units_ff, mim)
        except quantise.QuantiseError as error:
            raise Unbuildable(f"its capacitors cannot be cut into cells: {error}") from None
        if total + hold_mim <= mim.chip_area_um2 * (1 - AREA_MARGIN / 2) or wanted < 1000:
            break
        room *= (mim.chip_area_um2 * (1 - AREA_MARGIN / 2) - hold_mim) / total
    found = positions(caps_list, units_ff, clock_hz, ota)
    hold = found[0]
    if chain:
        settle, _ = chain_counts(caps_list, units_ff, clock_hz, ota)
        for position, count in zip(found, settle):
            position["settle_units"] = count
    hold.update(noise_units=1, units=max(hold["settle_units"], HOLD_UNITS))
    counts = ota_units(items, [p["settle_units"] for p in found[1:]], ota, hold["units"])
    for position, count in zip(found[1:], counts):
        position["noise_units"] = count
        position["units"] = count
    if chain:
        # cores added for noise change the OTAs' own capacitance, so the chain is settled again from there
        counts, settled = chain_counts(caps_list, units_ff, clock_hz, ota, [p["units"] for p in found])
        for position, count in zip(found, counts):
            position["units"] = count
        for position in found:
            figures = settled[position["name"]]
            position.update(settle_time=figures["settle_time"], settle_error=figures["error"])
    final_counts = [p["units"] for p in found[1:]]
    fast = noise.rms(ktc_power(items, units_ff), sum(ota_noise(items, final_counts, ota["noise"])), shares)
    return {"order": order, "dampings": dampings, "caps": caps_list, "items": items, "units_ff": units_ff,
            "layout": layout, "caps_area": caps_area, "hold": hold_array, "area": total + hold_mim,
            "positions": found, "noise": fast}


def better(candidate, best):
    """Meeting the noise target comes first, then the least area; short of it, the least noise."""
    if best is None:
        return True
    meets, best_meets = candidate["noise"] <= NOISE_TARGET * 1.0005, best["noise"] <= NOISE_TARGET * 1.0005
    if meets != best_meets:
        return meets
    if meets:
        return candidate["area"] < best["area"]
    return candidate["noise"] < best["noise"]


def ranked(candidates):
    """Candidates from the best down by better()."""
    order = []
    for candidate in candidates:
        place = 0
        while place < len(order) and not better(candidate, order[place]):
            place += 1
        order.insert(place, candidate)
    return order


def search(sections, clock_hz, unit_hz, ota, mim):
    """Every order and damping choice with the hand model's counts, then the best CHAIN_CHOICES of them
    again with the chain model's."""
    def named(order, dampings):
        return ", ".join(f"{sections[k]['name']} ({d})" for k, d in zip(order, dampings))

    candidates, tried, last = [], 0, ""
    for order in itertools.permutations(range(len(sections))):
        for dampings in itertools.product(fl.DAMPING, repeat=len(sections)):
            tried += 1
            try:
                candidates.append(plan(sections, clock_hz, unit_hz, order, dampings, ota, mim))
            except Unbuildable as error:
                last = f"the last, {named(order, dampings)}, fails at {error}"
    if not candidates:
        raise AllocationError(f"none of the {tried} orders and damping choices can be built; {last}")

    best = None
    for candidate in ranked(candidates)[:CHAIN_CHOICES]:
        try:
            chained = plan(sections, clock_hz, unit_hz, candidate["order"], candidate["dampings"], ota, mim, True)
        except Unbuildable as error:
            last = f"the last, {named(candidate['order'], candidate['dampings'])}, fails at {error}"
            continue
        if better(chained, best):
            best = chained
    if best is None:
        raise AllocationError(f"none of the best {CHAIN_CHOICES} of {tried} orders and damping choices settles "
                              f"in the chain model; {last}")
    if best["area"] > mim.chip_area_um2:
        raise AllocationError(f"the least MIM area of {tried} choices is {best['area']:.0f} um2 with dummies, "
                              f"above MIM.gR ({mim.chip_area_um2:.0f} um2 a chip)")
    return best, tried


def estimate(best, ota):
    """Noise per source at OUT, in V rms, at tt and fast_hot."""
    kt_fast = noise.BOLTZMANN * noise.kelvin(FAST_HOT["temp_c"]) / FAST_HOT["cap_scale"]
    ktc = sum(item["ktc"] * kt_fast / (unit * noise.FEMTO) for item, unit in zip(best["items"], best["units_ff"]))
    units = [position["units"] for position in best["positions"][1:]]
    fast = {"kT/C": math.sqrt(ktc), "OTA": math.sqrt(sum(ota_noise(best["items"], units, ota["noise"])))}
    fast.update(SHARES_FAST_HOT)
    fast["hold"] = math.sqrt(sum(best["hold"]["fast"].values()))
    typical = {"kT/C": fast["kT/C"] / KTC_FACTOR,
               "OTA": math.sqrt(sum(ota_noise(best["items"], units, ota["noise_tt"])))}
    typical.update({name: value / KTC_FACTOR for name, value in SHARES_FAST_HOT.items()})
    typical["hold"] = math.sqrt(sum(best["hold"]["typical"].values()))
    fast["total"] = noise.rms(*(value ** 2 for value in fast.values()))
    typical["total"] = noise.rms(*(value ** 2 for value in typical.values()))
    return typical, fast


def text(coefficients_path, sections, best, tried, ota):
    typical, fast = estimate(best, ota)
    lines = [f"# generated by hoybq.flow.allocate from {design.shown(coefficients_path)}, do not edit",
             "# capacitors in units of their integrator's unit cell; positions in cascade order", "",
             f"orders_tried = {tried}",
             f"mim_area_um2 = {best['caps_area'] + best['hold']['area']:.1f}",
             f"dummy_area_um2 = {sum(item['dummies'] for item in best['layout']) + best['hold']['dummies']:.1f}",
             f"total_area_um2 = {best['area']:.1f}",
             f"ota_units = {sum(p['units'] for p in best['positions'])}",
             f"ota_positions = {len(best['positions'])}",
             f"ota_current_ua = {ota_current([p['units'] for p in best['positions']], ota) * 1e6:.1f}", "",
             "[noise_uvrms.tt]"]
    lines += [f'"{name}" = {value * 1e6:.2f}' for name, value in typical.items()]
    lines += ["", "[noise_uvrms.fast_hot]"]
    lines += [f'"{name}" = {value * 1e6:.2f}' for name, value in fast.items()]
    hold = best["hold"]
    lines += ["", "# the input hold's two sampling capacitors, one MIM cell each, and their dummy strips", "[hold]",
              f"sample_ff = {hold['sample_ff']:.2f}", f"side_um = {hold['side_um']:.3f}",
              f"area_um2 = {hold['area'] + hold['dummies']:.1f}",
              f"ktc_uvrms = {math.sqrt(hold['fast']['ktc']) * 1e6:.2f}",
              f"ota_uvrms = {math.sqrt(hold['fast']['ota']) * 1e6:.2f}"]
    for position, index in enumerate(best["order"]):
        section, caps = sections[index], best["caps"][position]
        lines += ["", "[[section]]", f'name = "{section["name"]}"', f'type = "{section["type"]}"',
                  f'damping = "{best["dampings"][position]}"', f"position = {position + 1}",
                  f"unit_ff = [{best['units_ff'][2 * position]:.3f}, {best['units_ff'][2 * position + 1]:.3f}]"]
        for name in fl.NAMES:
            cell = best["layout"][position]["cells"].get(name)
            if cell is None:
                continue
            fraction = f"[{cell['fraction'][0]:.3f}, {cell['fraction'][1]:.3f}]" if cell["fraction"] else "[]"
            lines.append(f"{name} = {{units = {cell['units']:.4f}, ff = {cell['ff']:.2f}, cells = {cell['whole']}, "
                         f"fraction_um = {fraction}}}")
    for item in best["positions"]:
        lines += ["", "[[ota]]", f'position = "{item["name"]}"', f"c_leff_pf = {item['c_leff'] * 1e12:.3f}",
                  f"beta = {item['beta']:.4f}",
                  "c_load_pf = [" + ", ".join(f"{figure['load'] / 1e3:.3f}" for figure in item["phases"]) + "]",
                  "beta_phase = [" + ", ".join(f"{figure['beta']:.4f}" for figure in item["phases"]) + "]",
                  "charge_pc = [" + ", ".join(f"{charge * 1e12:.3f}" for charge in item["charges"]) + "]",
                  f"step_v = {item['step']:.4f}", f"units = {item['units']}",
                  f"settle_units = {item['settle_units']}", f"noise_units = {item['noise_units']}",
                  f"settle_us = {item['settle_time'] * 1e6:.2f}",
                  f"settle_error_pct = {item['settle_error'] * 100:.4f}"]
    return "\n".join(lines) + "\n"


FILE_FIELDS = ("orders_tried", "mim_area_um2", "dummy_area_um2", "total_area_um2", "ota_units", "ota_positions",
               "ota_current_ua", "noise_uvrms", "hold", "section", "ota")
NOISE_SOURCES = ("kT/C", "OTA", *SHARES_FAST_HOT, "hold", "total")
HOLD_FIELDS = ("sample_ff", "side_um", "area_um2", "ktc_uvrms", "ota_uvrms")
SECTION_FIELDS = ("name", "type", "damping", "position", "unit_ff", *fl.NAMES)
CELL_FIELDS = ("units", "ff", "cells", "fraction_um")
POSITION_FIELDS = ("position", "c_leff_pf", "beta", "c_load_pf", "beta_phase", "charge_pc", "step_v", "units",
                   "settle_units", "noise_units", "settle_us", "settle_error_pct")


def read(path):
    """A capacitors file as allocate writes it, with every table held to the fields that allocate writes."""
    table = design.load(path)
    where = design.shown(path)
    design.only(table, FILE_FIELDS, where)
    noise_table = table.get("noise_uvrms", {})
    design.only(noise_table, ("tt", "fast_hot"), f"{where} [noise_uvrms]")
    for corner, sources in noise_table.items():
        design.only(sources, NOISE_SOURCES, f"{where} [noise_uvrms.{corner}]")
    design.only(table.get("hold", {}), HOLD_FIELDS, f"{where} [hold]")
    sections = table.get("section")
    if not isinstance(sections, list) or not sections:
        raise design.DesignError(f"{where}: missing [[section]] entries")
    for index, entry in enumerate(sections):
        here = f"{where} [[section]] {index + 1}"
        design.only(entry, SECTION_FIELDS, here)
        for field, kind in (("name", str), ("type", str), ("damping", str), ("position", int), ("unit_ff", list)):
            design.require(entry, field, kind, here)
        units = entry["unit_ff"]
        if len(units) != 2 or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                                      for value in units):
            raise design.DesignError(f"{here}: unit_ff must be two positive numbers, not {units!r}")
        for name in fl.NAMES:
            if name in entry:
                design.only(entry[name], CELL_FIELDS, f"{here}, capacitor {name}")
                for field in ("units", "ff"):
                    design.require_positive(entry[name], field, f"{here}, capacitor {name}")
        if missing := [name for name in ("A", "B", "D") if name not in entry]:
            raise design.DesignError(f"{here}: no capacitor {missing[0]}")
    for index, entry in enumerate(table.get("ota", [])):
        design.only(entry, POSITION_FIELDS, f"{where} [[ota]] {index + 1}")
    return table


def capacitors(table):
    """(name, capacitors in units of their integrator's unit, unit of each integrator in fF) of every
    section of a capacitors file, in cascade order."""
    found = []
    for entry in table["section"]:
        caps = {name: float(entry[name]["units"]) if name in entry else 0.0 for name in fl.NAMES}
        found.append((entry["name"], caps, [float(value) for value in entry["unit_ff"]]))
    return found


def checked(spec_path, coefficients_path):
    """The coefficients, refused unless they meet the specification's mask and delays."""
    spec = specification.load(spec_path)
    clock, unit, sections = check.load_coefficients(coefficients_path)
    try:
        failures = check.misses(spec, *check.check(spec, clock, unit, sections))
    except check.CheckError as error:
        raise AllocationError(f"{design.shown(coefficients_path)}: {error}") from None
    if failures:
        raise AllocationError(f"{design.shown(coefficients_path)} misses {design.shown(spec_path)} "
                              f"({'; '.join(failures)}); run hoybq optimise first")
    return clock, unit, sections


def main(argv=None):
    parser = cli.Parser(prog="hoybq allocate")
    parser.add_argument("coefficients", nargs="?", default=design.BUILT_COEFFICIENTS,
                        help=f"coefficients to map (default {design.BUILT_COEFFICIENTS}, from hoybq optimise)")
    parser.add_argument("--spec", default="specs/voiceband.toml",
                        help="specification that the coefficients must meet (default specs/voiceband.toml)")
    parser.add_argument("--out", default=design.BUILT_CAPACITORS,
                        help=f"allocation to write (default {design.BUILT_CAPACITORS})")
    try:
        args = parser.parse_args(argv)
        ota = unit_ota()
        clock, unit, sections = checked(args.spec, args.coefficients)
        mim = quantise.kit_mim()
        best, tried = search(sections, clock, unit, ota, mim)
        pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        pathlib.Path(args.out).write_text(text(args.coefficients, sections, best, tried, ota))
    except (cli.UsageError, design.DesignError, AllocationError, quantise.QuantiseError, noise.NoiseError,
            OSError) as error:
        return cli.fail("hoybq allocate", error)
    typical, fast = estimate(best, ota)
    current = ota_current([p["units"] for p in best["positions"]], ota)
    print("order " + ", ".join(f"{sections[k]['name']} ({d})" for k, d in zip(best["order"], best["dampings"])))
    print(cli.figure("mim_area_um2", best["area"], ".0f",
                     (f"MIM.gR {mim.chip_area_um2:.0f} um2 a chip", best["area"] <= mim.chip_area_um2)))
    row = f"noise row {NOISE_ROW * 1e6:.0f} uV by estimate"
    print(cli.figure("noise_fast_hot_uv", fast["total"] * 1e6, ".2f",
                     (f"design target {NOISE_TARGET * 1e6:.0f} uV", fast["total"] <= NOISE_TARGET),
                     (row, fast["total"] <= NOISE_ROW)))
    print(cli.figure("noise_tt_uv", typical["total"] * 1e6, ".2f", (row, typical["total"] <= NOISE_ROW)))
    print(cli.figure("ota_current_ua", current * 1e6, ".1f",
                     (f"budget {OTA_CURRENT_LIMIT * 1e6:.0f} uA", current <= OTA_CURRENT_LIMIT * (1 + 1e-9))))
    return 0


if __name__ == "__main__":
    sys.exit(main())

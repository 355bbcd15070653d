import re
import tomllib

import numpy
import pytest

from hoybq import design, netlist, symbol
from hoybq.flow import allocate
from hoybq.flow import fleischer_laker as fl

SIGNOFF = design.ROOT / "signoff" / "hoybq.toml"


def allocated_cores():
    return {entry["units"] for entry in allocate.read(design.ROOT / "design/capacitors.toml")["ota"]}


def makefile_cores():
    found = re.findall(r"^CORES := (.*)$", (design.ROOT / "Makefile").read_text(), re.M)
    assert len(found) == 1, "the Makefile sets CORES once"
    return {int(word) for word in found[0].split()}


# one cell for each core count of the allocation
def test_makefile_builds_a_cell_for_every_allocated_count():
    assert makefile_cores() | {1} == allocated_cores()


def test_signoff_judges_every_position_cell():
    config = tomllib.loads(SIGNOFF.read_text())
    cells = {netlist.position_cell(cores) for cores in allocated_cores()}
    assert cells <= set(config["library"]["cells"])
    assert cells == {entry["name"] for entry in config["cell"] if entry["name"].startswith("hoybq_ota")}
    benched = {entry["cell"]: entry["command"] for entry in config["bench"]}
    for cell in cells:
        assert benched[cell].endswith("benches/ota.py" if cell == "hoybq_ota" else f"--cell {cell} --merge")
    gain_rows = {entry["cell"]: entry["min"] for entry in config["spec"] if entry["name"].startswith("ota_gain")}
    assert gain_rows == {cell: 60 for cell in cells - {"hoybq_ota"}}


def test_bias_tree_has_one_output_a_position_and_the_vcm_buffer():
    sizing = design.load(design.SIZING)
    positions = allocate.read(design.ROOT / "design/capacitors.toml")["ota_positions"]
    ports = symbol.subckt_ports(netlist.render("hoybq_bias"), "hoybq_bias")
    outputs = [port for port in ports if re.fullmatch(r"IB[0-9]+", port)]
    assert sizing["bias"]["ota_outputs"] == positions == len(outputs)
    assert "IBVCM" in ports


# symbols
@pytest.mark.parametrize("cores", sorted(makefile_cores()))
def test_committed_position_symbols_are_generated(cores):
    cell, text = symbol.position_symbol(symbol.UNIT_SYMBOL.read_text(), cores)
    assert (design.ROOT / "cells/symbols" / f"{cell}.sym").read_text() == text
    assert f"T {{x{cores}}}" in text


def test_position_symbol_refuses_a_file_that_is_no_symbol():
    with pytest.raises(design.DesignError, match="not an xschem symbol"):
        symbol.position_symbol("G {}\n", 2)
    unit = symbol.UNIT_SYMBOL.read_text()
    with pytest.raises(design.DesignError, match="not an xschem symbol"):
        symbol.position_symbol(unit + "G {}\n", 2)


def test_symbol_command_refuses_one_core(tmp_path, capsys):
    assert symbol.main(["--out", str(tmp_path / "hoybq_bias.sym"), "--cores", "2", "1"]) == 1
    assert "--cores takes counts from 2, not 1" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# loads of each phase
FIRST = {"A": 1.0, "B": 2.0, "C": 0.5, "D": 2.0, "E": 0.5, "F": 1.0, "G": 1.0, "I": 0.5, "J": 1.0, "K": 0.5,
         "L": 1.0}
SECOND = {"A": 1.0, "B": 1.0, "C": 1.0, "D": 1.0, "E": 0.5, "F": 0.0, "G": 2.0, "I": 1.0, "J": 0.5, "K": 1.0,
          "L": 0.5}
# unit of each integrator in fF: the first section's two, then the second's
UNITS_FF = [100.0, 200.0, 50.0, 100.0]
# a fast unit, so that one core settles every position and only the loads matter
FAST_OTA = {"tail": 10e-6, "gm": 100e-6, "bias_low": 1.0}


def small_cascade():
    caps_list = [dict.fromkeys(fl.NAMES, 0.0) | FIRST, dict.fromkeys(fl.NAMES, 0.0) | SECOND]
    return {entry["name"]: entry for entry in allocate.positions(caps_list, UNITS_FF, 32000.0, FAST_OTA)}


def loads_and_betas(position):
    """Load (fF) and beta of phase 1, then of phase 2."""
    return [value for figure in position["phases"] for value in (figure["load"], figure["beta"])]


def test_phase_loads_of_a_small_cascade_by_hand():
    # Units: D, C, E, G and L of the first section are 100 fF a unit, B, A, F, I, J and K 200 fF; the
    # second section's are 50 and 100 fF. Load = what the output drives besides its integrating capacitor,
    # plus that capacitor times (1 - beta). Beta = the integrating capacitor over all on the virtual ground.
    found = small_cascade()
    pin = allocate.PIN_LOAD / 1e-15

    # hold: the first section's inputs, G, I, K, L in phase 1 and J, K, L in phase 2, at beta 1
    assert loads_and_betas(found["hold"]) == pytest.approx([400.0, 1.0, 400.0, 1.0], rel=1e-12)
    assert found["hold"]["c_leff"] == pytest.approx(600e-15, rel=1e-12, abs=0)

    # s1.1, D = 200 fF in feedback. Phase 1: D, C, E, G, L on vg1 (500 fF), beta 0.4, nothing else on V1,
    # load 200 * 0.6 = 120. Phase 2: D, E, L (350 fF), beta 4/7, A samples V1, load 200 + 200 * 3/7.
    assert loads_and_betas(found["s1.1"]) == pytest.approx([120.0, 0.4, 200.0 + 600.0 / 7, 4 / 7], rel=1e-12)
    # lumped: A and D (1 - beta) at the phase-1 beta
    assert found["s1.1"]["c_leff"] == pytest.approx(320e-15, rel=1e-12, abs=0)

    # s1.2, B = 400 fF in feedback. Phase 1: B, A, F, I, J, K on vg2 (1200 fF), beta 1/3; on Vo C and E
    # (100), F (200) and the second section's G (100), I (100), K (100) and L (25): 625 + 400 * 2/3.
    # Phase 2: B and K on vg2 (500 fF), beta 0.8; on Vo E (50) and the second's J (50), K, L: 225 + 400 * 0.2.
    assert loads_and_betas(found["s1.2"]) == pytest.approx([625.0 + 800.0 / 3, 1 / 3, 305.0, 0.8], rel=1e-12)
    # lumped: C, E, F, every input branch of the second section and B (1 - beta)
    assert found["s1.2"]["c_leff"] == pytest.approx((100.0 + 200.0 + 375.0 + 800.0 / 3) * 1e-15, rel=1e-12, abs=0)

    # s2.2, the last output, B = 100 fF. Phase 1: 450 fF on vg2, beta 2/9; C (50), E (25) and the pin.
    # Phase 2: B and K (200 fF), beta 0.5; E and the pin.
    assert loads_and_betas(found["s2.2"]) == pytest.approx(
        [75.0 + pin + 700.0 / 9, 2 / 9, 25.0 + pin + 50.0, 0.5], rel=1e-12)
    assert found["s2.2"]["c_leff"] == pytest.approx((75.0 + pin + 700.0 / 9) * 1e-15, rel=1e-12, abs=0)

    # switched and held parts of s1.2: C, F and the second's G and I are reset in phase 2; E, K and L stay,
    # and B moves by the step in phase 1
    figures = found["s1.2"]["phases"]
    assert [figures[0]["switched"], figures[0]["held"]] == pytest.approx([450.0, 175.0 + 400.0], rel=1e-12)
    assert [figures[1]["switched"], figures[1]["held"]] == pytest.approx([50.0, 175.0], rel=1e-12)


def test_pin_loads_the_last_output_and_not_its_v1():
    # s2.1, D = 50 fF in feedback: D, C, E, G, L on vg1 (250 fF), beta 0.2, load 40 fF; phase 2 D, E, L
    # (100 fF), beta 0.5, A (100) and 25. The pin hangs on OUT, so it belongs to s2.2 alone.
    found = small_cascade()
    assert loads_and_betas(found["s2.1"]) == pytest.approx([40.0, 0.2, 125.0, 0.5], rel=1e-12)
    assert found["s2.1"]["c_leff"] == pytest.approx(140e-15, rel=1e-12, abs=0)


# loads of each phase in the committed file against its own capacitors
def test_committed_phase_loads_agree_with_their_capacitors():
    table = allocate.read(design.ROOT / "design/capacitors.toml")
    sections = {entry["name"]: entry for entry in table["section"]}
    found = {entry["position"]: entry for entry in table["ota"]}

    def ff(section, name):
        return sections[section][name]["ff"] if name in sections[section] else 0.0

    # low-pass Vo in phase 1: its C, E and F, and the all-pass's G and I; A, F and K beside B on its ground
    beta = ff("lowpass", "B") / (ff("lowpass", "B") + ff("lowpass", "A") + ff("lowpass", "F") + ff("lowpass", "K"))
    load = (ff("lowpass", "C") + ff("lowpass", "E") + ff("lowpass", "F") + ff("allpass", "G") + ff("allpass", "I")
            + ff("lowpass", "B") * (1 - beta))
    assert found["s2.2"]["beta_phase"][0] == pytest.approx(beta, abs=2e-4)
    assert found["s2.2"]["c_load_pf"][0] == pytest.approx(load / 1e3, abs=5e-3)

    # in phase 2 only E and the all-pass's J, with K alone beside B
    beta = ff("lowpass", "B") / (ff("lowpass", "B") + ff("lowpass", "K"))
    load = ff("lowpass", "E") + ff("allpass", "J") + ff("lowpass", "B") * (1 - beta)
    assert found["s2.2"]["beta_phase"][1] == pytest.approx(beta, abs=2e-4)
    assert found["s2.2"]["c_load_pf"][1] == pytest.approx(load / 1e3, abs=5e-3)

    # high-pass V1: D alone in feedback in phase 1 with C and G on its ground, A sampled in phase 2
    beta = ff("highpass", "D") / (ff("highpass", "D") + ff("highpass", "C") + ff("highpass", "G"))
    assert found["s1.1"]["beta_phase"] == pytest.approx([beta, 1.0], abs=2e-4)
    assert found["s1.1"]["c_load_pf"] == pytest.approx(
        [ff("highpass", "D") * (1 - beta) / 1e3, ff("highpass", "A") / 1e3], abs=5e-3)


def test_switched_capacitors_take_the_whole_voltage_and_held_ones_the_step():
    hz = numpy.array([1000.0, 3000.0])
    node = numpy.ones(2)
    change = abs(1 - numpy.exp(-2j * numpy.pi * 3000.0 / 32000.0))
    switched = allocate.phase_charges([{"switched": 1000.0, "held": 0.0}] * 2, node, 32000.0, hz)
    assert switched == pytest.approx([allocate.INPUT_PEAK * 1e-12] * 2, rel=1e-12, abs=0)
    held = allocate.phase_charges([{"switched": 0.0, "held": 1000.0}] * 2, node, 32000.0, hz)
    assert held == pytest.approx([allocate.INPUT_PEAK * 1e-12 * change, 0.0], rel=1e-12, abs=0)


def test_a_section_with_h_has_no_branches():
    with pytest.raises(fl.MappingError, match="H has no branches"):
        fl.on_node({"B": 1.0, "H": 0.5}, (1.0, 1.0), "vg1", 1)

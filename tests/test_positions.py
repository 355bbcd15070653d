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


# loads of each phase against the drawn capacitors
def test_phase_loads_by_hand():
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

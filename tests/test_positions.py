import re
import tomllib

import pytest

from hoybq import allocate, design, netlist, symbol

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


# least loads against the drawn capacitors
def test_least_loads_by_hand():
    table = allocate.read(design.ROOT / "design/capacitors.toml")
    sections = {entry["name"]: entry for entry in table["section"]}
    found = {entry["position"]: entry for entry in table["ota"]}

    # high-pass Vo: B and K on the second virtual ground, and the low-pass's K is the only unswitched input
    highpass = sections["highpass"]
    beta = highpass["B"]["ff"] / (highpass["B"]["ff"] + highpass["K"]["ff"])
    least = highpass["B"]["ff"] * (1 - beta) + sections["lowpass"]["K"]["ff"]
    assert found["s1.2"]["beta_most"] == pytest.approx(beta, abs=1e-4)
    assert found["s1.2"]["c_least_pf"] == pytest.approx(least / 1e3, abs=2e-3)

    # all-pass Vo: only switched capacitors beside B, and the band-pass's L stays on the output
    assert found["s3.2"]["beta_most"] == 1
    assert found["s3.2"]["c_least_pf"] == pytest.approx(sections["bandpass"]["L"]["ff"] / 1e3, abs=2e-3)

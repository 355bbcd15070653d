import pathlib
import re
import shutil
import subprocess

import pytest

from hoybq import design, netlist, symbol

SYMBOLS = design.ROOT / "cells" / "symbols"


def xschem_netlist(schematic, folder):
    executable = shutil.which("xschem")
    if executable is None:
        pytest.fail("xschem is not on PATH")
    devices = pathlib.Path(executable).resolve().parent.parent / "share/xschem/xschem_library/devices"
    home = folder / "home"
    # xschem exits without a netlist when HOME has no .xschem
    (home / ".xschem").mkdir(parents=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "-l", str(folder / "xschem.log"),
         "--tcl", f"set XSCHEM_LIBRARY_PATH {SYMBOLS}:{devices}; set undo_type memory",
         "-o", str(folder), "--netlist_filename", "tb.spice", str(schematic)],
        env={"HOME": str(home), "PATH": "/usr/bin:/bin:" + str(pathlib.Path(executable).parent)},
        capture_output=True, text=True)
    log = (folder / "xschem.log").read_text() if (folder / "xschem.log").exists() else ""
    assert result.returncode == 0, log
    return (folder / "tb.spice").read_text()


def test_symbol_pins_follow_the_subcircuit(cases, tmp_path):
    text = xschem_netlist(cases / "ota_symbol_tb.sch", tmp_path)
    assert "IS MISSING" not in text
    instance = re.search(r"^x1 (.*) hoybq_ota$", text, re.M)
    assert instance, text
    cell = netlist.render("hoybq_ota", design.ROOT / "design/sizing.toml", design.ROOT / "cells")
    ports = re.search(r"^\.subckt hoybq_ota (.*)$", cell, re.M).group(1).split()
    assert instance.group(1).split() == [port.lower() for port in ports]


def test_bias_symbol_pins_follow_the_subcircuit(tmp_path):
    cell = netlist.render("hoybq_bias")
    ports = symbol.subckt_ports(cell, "hoybq_bias")
    assert (SYMBOLS / "hoybq_bias.sym").read_text() == symbol.bias_symbol(ports)
    outputs = [port for port in ports if port not in ("VDD", "VSS")]
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {hoybq_bias.sym} 0 0 0 0 {name=x1}"]
    for k, port in enumerate(outputs):
        lines.append(f"C {{opin.sym}} 80 {symbol.output_y(k, len(outputs))} 0 0 {{name=p{k} lab={port.lower()}}}")
    top, bottom = symbol.edges(len(outputs))
    lines += [f"C {{iopin.sym}} 0 {top - 20} 0 0 {{name=pvdd lab=vdd}}", f"C {{iopin.sym}} 0 {bottom + 20} 0 0 {{name=pvss lab=vss}}"]
    testbench = tmp_path / "bias_symbol_tb.sch"
    testbench.write_text("\n".join(lines) + "\n")
    text = xschem_netlist(testbench, tmp_path)
    assert "IS MISSING" not in text
    instance = re.search(r"^x1 (.*) hoybq_bias$", text, re.M)
    assert instance, text
    assert instance.group(1).split() == [port.lower() for port in ports]


def test_bias_symbol_refuses_a_netlist_without_the_cell():
    with pytest.raises(design.DesignError, match="0 definitions of hoybq_bias"):
        symbol.subckt_ports("* nothing\n", "hoybq_bias")

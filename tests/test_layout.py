import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TECH = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
NETLIST = ROOT / "cells" / "hoybq_ota.spice"
BIAS_NETLIST = ROOT / "cells" / "hoybq_bias.spice"
MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rppd": "resistor"}

sys.path.insert(0, str(ROOT / "layout"))
import subckt  # noqa: E402


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the layout tests cannot find the kit")
    return root


def klayout(script, variables, **environment):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH, so the layout tests cannot run")
    command = ["klayout", "-zz"]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-r", str(script)]
    # The kit's PCell library writes a fixed file name into the temporary folder as KLayout starts, so
    # two runs at once would race for it; each run gets a folder of its own.
    with tempfile.TemporaryDirectory() as scratch:
        env = dict(os.environ, KLAYOUT_PATH=f"{pdk_root()}/ihp-sg13g2/libs.tech/klayout", TMPDIR=scratch)
        for key, value in environment.items():
            if value is None:
                env.pop(key, None)
            else:
                env[key] = value
        return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def ota(netlist, out, **environment):
    return klayout(ROOT / "layout/hoybq_ota.py", {"out": out, "netlist": netlist}, **environment)


def bias(netlist, out):
    return klayout(ROOT / "layout/hoybq_bias.py", {"out": out, "netlist": netlist})


def lef(gds, out, netlist=NETLIST, cell="hoybq_ota"):
    return klayout(ROOT / "layout/lef.py", {"cell": cell, "gds": gds, "netlist": netlist, "out": out})


def pins(text):
    """{pin: direction} of a LEF."""
    return dict(re.findall(r"^  PIN (\S+)\n    DIRECTION (\w+) ;", text, re.MULTILINE))


def assert_one_line(result, pattern):
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert re.fullmatch(pattern, lines[0]), lines[0]


@pytest.fixture(scope="module")
def ota_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("ota") / "hoybq_ota.gds"
    result = ota(NETLIST, out)
    assert result.returncode == 0 and result.stderr == "", result.stderr
    assert out.is_file()
    return out


# SPICE numbers

@pytest.mark.parametrize("text, value", [("40u", 40.0), ("0.5u", 0.5), ("1e-6", 1.0), ("2.5E-7", 0.25),
                                         ("800n", 0.8), ("0.001m", 1.0)])
def test_microns_reads_spice_numbers(text, value):
    assert subckt.microns(text) == value


@pytest.mark.parametrize("text", ["abc", "", "40um", "4 0u", "1e", "u"])
def test_microns_refuses_garbled_numbers(text):
    with pytest.raises(ValueError):
        subckt.microns(text)


# layout of the OTA

def test_ota_layout_and_lef_from_the_committed_netlist(ota_gds, tmp_path):
    result = lef(ota_gds, tmp_path / "hoybq_ota.lef")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "hoybq_ota.lef").read_text() == (ROOT / "lef/hoybq_ota.lef").read_text()


def test_devices_at_the_kit_minima_are_drawn(tmp_path):
    # Xpcb at pmosHV_minW and pmosHV_minL exactly
    result = ota(CASES / "layout_pcb_smallest.spice", tmp_path / "ota.gds")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "ota.gds").is_file()


@pytest.mark.parametrize("case, pattern", [
    pytest.param("layout_other_cell", r".*layout_other_cell\.spice: holds no \.subckt hoybq_ota",
                 id="no subckt hoybq_ota"),
    pytest.param("layout_no_ends", r".*layout_no_ends\.spice: \.subckt hoybq_ota has no \.ends",
                 id="netlist cut short"),
    pytest.param("layout_garbled_width", r".*layout_garbled_width\.spice line 7: Xtail: w=abc is not a number",
                 id="w=abc"),
    pytest.param("layout_short_line", r".*layout_short_line\.spice line 7: Xtail: 3 nodes where a MOS has .*",
                 id="node missing"),
    pytest.param("layout_unknown_model",
                 r".*layout_unknown_model\.spice line 7: Xtail: model sg13_lv_pmos is none of rppd, sg13_hv_nmos, sg13_hv_pmos",
                 id="model not drawn"),
    pytest.param("layout_no_tail",
                 r".*layout_no_tail\.spice: the floorplan of hoybq_ota places tail, which \.subckt hoybq_ota does not hold",
                 id="placed device missing from the netlist"),
    pytest.param("layout_extra_device",
                 r".*layout_extra_device\.spice: the floorplan of hoybq_ota places no Xspare \(line 28\)",
                 id="netlist device not placed"),
    pytest.param("layout_nmos_in_pmos_row",
                 r".*layout_nmos_in_pmos_row\.spice line 7: Xtail: sg13_hv_nmos \(nmos\) is placed in a pmos row .*",
                 id="nmos in a pmos row"),
    pytest.param("layout_body_on_vss", r".*layout_body_on_vss\.spice line 7: Xtail: the body must be on VDD, not VSS",
                 id="pmos body on VSS"),
    pytest.param("layout_extra_port",
                 r".*layout_extra_port\.spice: port TEST of \.subckt hoybq_ota has no side in the floorplan",
                 id="port without a side"),
    pytest.param("layout_pcb_short", r".*layout_pcb_short\.spice line 27: Xpcb: l=0\.39u is below pmosHV_minL 0\.4u",
                 id="l just below the minimum"),
    pytest.param("layout_pcb_narrow", r".*layout_pcb_narrow\.spice line 27: Xpcb: w/ng=0\.29u is below pmosHV_minW 0\.3u",
                 id="w just below the minimum"),
])
def test_bad_netlist_stops_with_one_line(case, pattern, tmp_path):
    result = ota(CASES / f"{case}.spice", tmp_path / "ota.gds")
    assert_one_line(result, pattern)
    assert not (tmp_path / "ota.gds").exists()


def test_missing_netlist(tmp_path):
    result = ota(tmp_path / "absent.spice", tmp_path / "ota.gds")
    assert_one_line(result, r".*absent\.spice: no such netlist file")


def test_missing_tech_file(tmp_path):
    # PDK_ROOT at a folder without the kit
    result = ota(NETLIST, tmp_path / "ota.gds", PDK_ROOT=str(tmp_path / "nokit"))
    assert_one_line(result, r".*/nokit/ihp-sg13g2/.*/sg13g2_tech\.json: no such technology file, "
                            r"so techParams \w+ cannot be read")


def test_unset_pdk_root(tmp_path):
    result = ota(NETLIST, tmp_path / "ota.gds", PDK_ROOT=None)
    assert_one_line(result, r"PDK_ROOT is not set, so sg13g2_tech\.json cannot be read for techParams \w+")


def test_tech_file_without_a_rule(tmp_path):
    # a copy of the kit's tech file without Cnt_b, the contact space
    tech = json.loads((pathlib.Path(pdk_root()) / TECH).read_text())
    del tech["techParams"]["Cnt_b"]
    copy = tmp_path / "nokit" / TECH
    copy.parent.mkdir(parents=True)
    copy.write_text(json.dumps(tech))
    result = ota(NETLIST, tmp_path / "ota.gds", PDK_ROOT=str(tmp_path / "nokit"))
    assert_one_line(result, r".*/nokit/ihp-sg13g2/.*/sg13g2_tech\.json: techParams has no key Cnt_b")


# LEF

def test_lef_of_a_missing_gds(tmp_path):
    result = lef(tmp_path / "absent.gds", tmp_path / "ota.lef")
    assert_one_line(result, r".*absent\.gds: no such GDS file")
    assert not (tmp_path / "ota.lef").exists()


def test_lef_of_a_gds_without_the_cell(tmp_path):
    script = tmp_path / "other.py"
    script.write_text("import pya\n"
                      "layout = pya.Layout()\n"
                      "layout.create_cell('other').shapes(layout.layer(8, 0)).insert(pya.Box(0, 0, 1000, 1000))\n"
                      "layout.write(out)\n")
    made = klayout(script, {"out": tmp_path / "other.gds"})
    assert made.returncode == 0, made.stderr
    result = lef(tmp_path / "other.gds", tmp_path / "ota.lef")
    assert_one_line(result, r".*other\.gds: holds no cell hoybq_ota")


def test_lef_of_a_file_that_is_no_gds(tmp_path):
    result = lef(NETLIST, tmp_path / "ota.lef")
    assert_one_line(result, r".*hoybq_ota\.spice: unreadable GDS \(.*\)")


def test_lef_of_a_missing_netlist(ota_gds, tmp_path):
    result = lef(ota_gds, tmp_path / "ota.lef", netlist=tmp_path / "absent.spice")
    assert_one_line(result, r".*absent\.spice: no such netlist file")


def test_lef_port_without_a_direction(ota_gds, tmp_path):
    result = lef(ota_gds, tmp_path / "ota.lef", netlist=CASES / "layout_extra_port.spice")
    assert_one_line(result, r".*layout_extra_port\.spice: port TEST of \.subckt hoybq_ota has no direction in layout/lef\.py")


# bias cell

@pytest.fixture(scope="module")
def bias_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias") / "hoybq_bias.gds"
    result = bias(BIAS_NETLIST, out)
    assert result.returncode == 0 and result.stderr == "", result.stderr
    assert out.is_file()
    return out


def test_resistors_are_read_with_their_ends_and_bends():
    circuit = subckt.read(BIAS_NETLIST, "hoybq_bias", MODELS)
    assert set(circuit.resistors) == {"r1", "r2"}
    ptat = circuit.resistors["r1"]
    assert (ptat.plus, ptat.minus, ptat.substrate, ptat.model) == ("s", "VSS", "VSS", "rppd")
    assert ptat.width > 0 and ptat.length > 0 and ptat.bends >= 0
    assert not set(circuit.resistors) & set(circuit.transistors)


def test_bias_layout_and_lef_from_the_committed_netlist(bias_gds, tmp_path):
    result = lef(bias_gds, tmp_path / "hoybq_bias.lef", BIAS_NETLIST, "hoybq_bias")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "hoybq_bias.lef").read_text()
    assert text == (ROOT / "lef/hoybq_bias.lef").read_text()
    outputs = [port for port in subckt.read(BIAS_NETLIST, "hoybq_bias", MODELS).ports if port.startswith("IB")]
    assert pins(text) == {**{port: "OUTPUT" for port in outputs}, "VDD": "INOUT", "VSS": "INOUT"}


def test_bias_rows_follow_the_number_of_outputs(tmp_path):
    # rendered with ota_outputs = 3
    netlist = CASES / "layout_bias_three_outputs.spice"
    result = bias(netlist, tmp_path / "bias.gds")
    assert result.returncode == 0 and result.stderr == "", result.stderr
    result = lef(tmp_path / "bias.gds", tmp_path / "bias.lef", netlist, "hoybq_bias")
    assert result.returncode == 0, result.stderr
    assert list(pins((tmp_path / "bias.lef").read_text())) == ["IB0", "IB1", "IB2", "IBVCM", "VDD", "VSS"]


@pytest.mark.parametrize("case, pattern", [
    pytest.param("layout_bias_garbled_length", r".*layout_bias_garbled_length\.spice line 23: Xr2: l=50\.4\.4u is not a number",
                 id="l=50.4.4u"),
    pytest.param("layout_bias_no_bends", r".*layout_bias_no_bends\.spice line 9: Xr1: no b", id="b missing"),
    pytest.param("layout_bias_two_nodes",
                 r".*layout_bias_two_nodes\.spice line 9: Xr1: 2 nodes where an rppd has two ends and the substrate",
                 id="substrate node missing"),
    pytest.param("layout_bias_fractional_bends",
                 r".*layout_bias_fractional_bends\.spice line 9: Xr1: b=2\.5 is not a whole number of bends", id="b=2.5"),
    pytest.param("layout_bias_substrate_on_s",
                 r".*layout_bias_substrate_on_s\.spice line 9: Xr1: the substrate node must be VSS, not s",
                 id="substrate off VSS"),
    pytest.param("layout_bias_end_on_vdd",
                 r".*layout_bias_end_on_vdd\.spice line 23: Xr2: an end on VDD, where only VSS can reach the tie .*",
                 id="end on VDD"),
    pytest.param("layout_bias_resistor_short",
                 r".*layout_bias_resistor_short\.spice line 9: Xr1: l=0\.49u is below rppd_minL 0\.5u", id="l below rppd_minL"),
    pytest.param("layout_bias_many_bends",
                 r".*layout_bias_many_bends\.spice line 23: Xr2: b=101 is above rppd_maxB 100", id="b above rppd_maxB"),
])
def test_bad_bias_netlist_stops_with_one_line(case, pattern, tmp_path):
    result = bias(CASES / f"{case}.spice", tmp_path / "bias.gds")
    assert_one_line(result, pattern)
    assert not (tmp_path / "bias.gds").exists()

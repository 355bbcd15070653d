import re

import pytest

from conftest import one_line
from hoybq import design, netlist

SIZING = design.ROOT / "design" / "sizing.toml"


def sizing_with(tmp_path, change):
    path = tmp_path / "sizing.toml"
    path.write_text(change(SIZING.read_text()))
    return path


def without_entry(name):
    return lambda text: re.sub(rf"\n\[ota\.device\.{name}\]\n(?:[^\[\n].*\n)*", "\n", text)


def generate(tmp_path, sizing, capsys, *cells):
    status = netlist.main([*cells, "--sizing", str(sizing), "--out", str(tmp_path / "out")])
    return status, capsys.readouterr().err


def test_committed_sizing_renders(tmp_path, capsys):
    cells = ("hoybq_ota", "hoybq_ota_x2", "hoybq_ota_x3", "hoybq_ota_x4", "hoybq_ota_x6", "hoybq_bias")
    status, error = generate(tmp_path, SIZING, capsys, *cells)
    assert status == 0, error
    for cell in cells:
        assert (tmp_path / "out" / f"{cell}.spice").read_text() == (design.ROOT / f"cells/{cell}.spice").read_text()


@pytest.mark.parametrize("change, pattern", [
    (lambda text: text.replace("[ota.device.tail]", "[ota.device.tail"), r"sizing\.toml: .*line"),
    (without_entry("tail"), r"sizing\.toml \[ota\.device\.tail\]: missing, but .*hoybq_ota\.spice\.j2 draws it"),
    (lambda text: re.sub(r'(\[ota\.device\.sink\]\ntype = )"nmos"', r'\1"pmos"', text),
     r"\[ota\.device\.sink\]: type is pmos, but .* draws it as nmos"),
    (lambda text: text + '\n[ota.device.spare]\ntype = "nmos"\nw = 1.0\nl = 1.0\nng = 1\n',
     r"\[ota\.device\.spare\]: not drawn by .*hoybq_ota\.spice\.j2"),
    (lambda text: text.replace("[ota.device.tail]\ntype", "[ota.device.tail]\ntyp"),
     r"\[ota\.device\.tail\]: missing field 'type'"),
    (lambda text: re.sub(r"(\[ota\.device\.tail\]\ntype = \"pmos\"\nw = )[\d.]+", r"\1 -8.0", text),
     r"\[ota\.device\.tail\]: w, l and ng must be positive"),
], ids=["garbled", "missing entry", "swapped type", "unused entry", "missing field", "negative width"])
def test_bad_sizing_fails_in_one_line(tmp_path, capsys, change, pattern):
    status, error = generate(tmp_path, sizing_with(tmp_path, change), capsys)
    assert status == 1
    one_line(error, pattern)
    assert not (tmp_path / "out" / "hoybq_ota.spice").exists()


def test_missing_sizing_and_unknown_cell_fail_in_one_line(tmp_path, capsys):
    status, error = generate(tmp_path, tmp_path / "absent.toml", capsys)
    assert status == 1
    one_line(error, r"absent\.toml: no such design file")
    status, error = generate(tmp_path, SIZING, capsys, "nokit_ota")
    assert status == 1
    one_line(error, r"unknown cell 'nokit_ota', known: hoybq_bias, hoybq_ota and hoybq_ota_xN for N = 2 to 64")


def test_unknown_option_fails_in_one_line(capsys):
    assert netlist.main(["--nosuch"]) == 1
    one_line(capsys.readouterr().err, r"hoybq\.netlist: unrecognized arguments: --nosuch")


def test_missing_template_fails(tmp_path, capsys):
    status = netlist.main(["--templates", str(tmp_path), "--out", str(tmp_path / "out")])
    assert status == 1
    one_line(capsys.readouterr().err, r"hoybq_bias\.spice\.j2: no such template")


def resistor_with(field, value):
    return lambda text: re.sub(rf"(\[bias\.resistor\.ctat\]\n(?:[^\[\n].*\n)*?){field} = [^\n]*", rf"\g<1>{field} = {value}", text)


@pytest.mark.parametrize("change, pattern", [
    (resistor_with("type", '"rhigh"'), r"\[bias\.resistor\.ctat\]: type must be one of rppd, not 'rhigh'"),
    (resistor_with("b", "-1"), r"\[bias\.resistor\.ctat\]: w and l must be positive and b at least 0"),
    (resistor_with("b", "101"), r"\[bias\.resistor\.ctat\]: b = 101 is above the kit's rppd_maxB of 100"),
    (resistor_with("b", "2.5"), r"\[bias\.resistor\.ctat\]: field 'b' must be int"),
    (resistor_with("w", "0.4"), r"\[bias\.resistor\.ctat\]: w = 0.4 um is below the kit's rppd_minW of 0.5 um"),
    (resistor_with("l", "0.45"), r"\[bias\.resistor\.ctat\]: l = 0.45 um is below the kit's rppd_minL of 0.5 um"),
    (lambda text: text.replace("ota_outputs = 9", "ota_outputs = 0"), r"\[bias\]: field 'ota_outputs' must be at least 1, not 0"),
    (lambda text: text.replace("ota_outputs = 9", "ota_outputs = 9.0"), r"\[bias\]: field 'ota_outputs' must be int"),
    (lambda text: text.replace("ota_outputs = 9", ""), r"\[bias\]: missing field 'ota_outputs'"),
    (lambda text: text.replace("[bias.resistor.ptat]", "[bias.device.ptat]"), r"\[bias\.device\.ptat\]: type must be one of nmos, pmos, not 'rppd'"),
], ids=["other resistor", "negative bends", "too many bends", "fractional bends", "narrow", "short",
        "no outputs", "fractional outputs", "outputs missing", "resistor among devices"])
def test_bad_bias_sizing_fails_in_one_line(tmp_path, capsys, change, pattern):
    sizing = sizing_with(tmp_path, change)
    assert sizing.read_text() != SIZING.read_text()
    status, error = generate(tmp_path, sizing, capsys, "hoybq_bias")
    assert status == 1
    one_line(error, pattern)
    assert not (tmp_path / "out" / "hoybq_bias.spice").exists()


def test_output_count_follows_the_sizing(tmp_path, capsys):
    sizing = sizing_with(tmp_path, lambda text: text.replace("ota_outputs = 9", "ota_outputs = 3"))
    status, error = generate(tmp_path, sizing, capsys, "hoybq_bias")
    assert status == 0, error
    text = (tmp_path / "out" / "hoybq_bias.spice").read_text()
    assert re.search(r"^\.subckt hoybq_bias IB0 IB1 IB2 IBVCM VDD VSS$", text, re.M)
    assert len(re.findall(r"^Xpout\d+ ", text, re.M)) == 3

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
    status, error = generate(tmp_path, SIZING, capsys)
    assert status == 0, error
    assert (tmp_path / "out" / "hoybq_ota.spice").read_text() == (design.ROOT / "cells/hoybq_ota.spice").read_text()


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
    one_line(error, r"unknown cell 'nokit_ota', known: hoybq_ota")


def test_unknown_option_fails_in_one_line(capsys):
    assert netlist.main(["--nosuch"]) == 1
    one_line(capsys.readouterr().err, r"hoybq\.netlist: unrecognized arguments: --nosuch")


def test_missing_template_fails(tmp_path, capsys):
    status = netlist.main(["--templates", str(tmp_path), "--out", str(tmp_path / "out")])
    assert status == 1
    one_line(capsys.readouterr().err, r"hoybq_ota\.spice\.j2: no such template")

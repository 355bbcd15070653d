import math
import sys

import pytest

from conftest import ROOT, needs_ngspice, one_line
from hoybq.simulation import spice

sys.path.insert(0, str(ROOT / "benches"))
import ota_capacitance as bench  # noqa: E402

# a linear stand-in for a position OTA: 25 uS from the inputs into OUT, known capacitance on INN and OUT
STAND_IN = """.subckt stand_in inp inn out ib vdd vss
Gm out vss inp inn 25u
Ro out vss 1e9
Cin inn vss 73f
Cout out vss 12f
Rb ib vss 1meg
.ends stand_in
"""


def written(path, rows):
    path.write_text("frequency farads\n" + "".join(f"{hz} {farads}\n" for hz, farads in rows))
    return path


# reading the probe
def test_capacitance_reads_the_last_probe_frequency(tmp_path):
    path = written(tmp_path / "input.txt", [(1e3, 73.0e-15), (5.5e3, 73.2e-15), (1e4, 73.5e-15)])
    assert bench.capacitance(path, "input") == 73.5e-15


@pytest.mark.parametrize("last", [73.0e-15 * 1.0101, 73.0e-15 * 0.9899], ids=["rising", "falling"])
def test_capacitance_that_moves_just_past_its_flat_share_is_refused(tmp_path, last):
    path = written(tmp_path / "input.txt", [(1e3, 73.0e-15), (5.5e3, 73.0e-15), (1e4, last)])
    with pytest.raises(bench.CapacitanceError, match="not one capacitance"):
        bench.capacitance(path, "input")


@pytest.mark.parametrize("rows, problem", [
    ([(1e3, 1e-15), (1e4, 1e-15)], "2 probe frequencies, expected 3"),
    ([(1e3, -1e-15), (5.5e3, -1e-15), (1e4, -1e-15)], "not positive"),
    ([(1e3, float("nan")), (5.5e3, 1e-15), (1e4, 1e-15)], "not positive"),
], ids=["short", "negative", "nan"])
def test_bad_probe_data_is_refused(tmp_path, rows, problem):
    with pytest.raises(bench.CapacitanceError, match=problem):
        bench.capacitance(written(tmp_path / "output.txt", rows), "output")


def test_missing_or_garbled_probe_data_is_refused(tmp_path):
    with pytest.raises(Exception, match="input.txt"):
        bench.capacitance(tmp_path / "input.txt", "input")
    (tmp_path / "input.txt").write_text("frequency farads\n1e3 abc\n")
    with pytest.raises(Exception, match="input.txt"):
        bench.capacitance(tmp_path / "input.txt", "input")


# against a circuit of known capacitance
def test_a_stand_in_of_known_capacitance_reads_its_own_values(tmp_path):
    needs_ngspice()
    header = spice.corner_header(spice.corner("tt"), None)
    results = bench.run(header, STAND_IN, 3.3, 0.5e-6, tmp_path, "stand_in")
    assert results["input_pf"] == pytest.approx(0.073, rel=1e-3)
    assert results["output_pf"] == pytest.approx(0.012, rel=1e-3)
    # 25 uS into 10 pF and its own 12 fF
    assert results["ugf_10pf_hz"] == pytest.approx(25e-6 / (2 * math.pi * 10.012e-12), rel=2e-3)


def test_command_line_fails_in_one_line(tmp_path, capsys):
    assert bench.main(["--corner", "tt", "--cell", "hoybq_bias", "--dir", str(tmp_path)]) == 1
    one_line(capsys.readouterr().err, r"^ota capacitance failed: ")
    assert bench.main(["--corner", "tt", "--bias", "0", "--dir", str(tmp_path)]) == 1
    one_line(capsys.readouterr().err, r"--bias must be a positive number, not 0$")

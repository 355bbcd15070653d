import numpy
import pytest

from conftest import needs_ngspice
from hoybq import design, measure, netlist, ota_bench, spice
from hoybq.ota_bench import BenchError


# probes in the folding branches
def test_probe_moves_every_finger_of_both_cascodes(cases):
    text = ota_bench.probe_branches((cases / "ota_flat.spice").read_text())
    lines = text.splitlines()
    assert sum("probe_left" in line and line.startswith("X") for line in lines) == 2
    assert sum("probe_right" in line and line.startswith("X") for line in lines) == 2
    assert "X2 probe_right vcn OUT VSS sg13_hv_nmos w=4u l=2u" in lines
    assert "X3 OUT vcn probe_right VSS sg13_hv_nmos w=4u l=2u" in lines
    assert "Vprobe_left probe_left fl 0" in lines
    assert "Vprobe_right probe_right fr 0" in lines
    assert lines.index("Vprobe_right probe_right fr 0") < lines.index(".ends")
    assert any(line.startswith("C0 fr VSS") for line in lines)


def test_probe_fails_without_a_branch(cases):
    with pytest.raises(BenchError, match="right"):
        ota_bench.probe_branches((cases / "ota_no_right_branch.spice").read_text())


def test_probe_fails_without_the_cell():
    with pytest.raises(BenchError):
        ota_bench.probe_branches("* nothing here\n")


# simulator output
def test_read_columns_fails_on_missing_short_or_garbled_files(tmp_path):
    with pytest.raises(BenchError):
        ota_bench.read_columns(tmp_path / "none.txt", 3)
    short = tmp_path / "short.txt"
    short.write_text("frequency gain phase\n1 2 3\n")
    with pytest.raises(BenchError):
        ota_bench.read_columns(short, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency gain phase\n1 2 3\n2 x 3\n3 4 5\n")
    with pytest.raises(BenchError):
        ota_bench.read_columns(garbled, 3)
    good = tmp_path / "good.txt"
    good.write_text("frequency gain phase\n1 2 3\n2 3 4\n3 4 5\n")
    with pytest.raises(BenchError):
        ota_bench.read_columns(good, 4)
    assert ota_bench.read_columns(good, 3)[1].tolist() == [2, 3, 4]


def test_swing_parse_needs_every_point():
    full = "".join(f"v(out) = {0.1 + k * 0.04}\nvdb(out) = 80\n" for k in range(ota_bench.SWING_POINTS))
    levels, gains = ota_bench.parse_swing(full)
    assert len(levels) == len(gains) == ota_bench.SWING_POINTS
    cut = full.rsplit("vdb(out)", 1)[0]
    with pytest.raises(BenchError):
        ota_bench.parse_swing(cut)


def test_hand_gain_of_a_known_operating_point():
    op = {
        "in_p": {"gm": 20e-6, "gmb": 0.0, "gds": 0.0},
        "sink_r": {"gm": 0.0, "gmb": 0.0, "gds": 1e-6},
        "ncas_r": {"gm": 99e-6, "gmb": 0.0, "gds": 1e-6},
        "pcas_r": {"gm": 99e-6, "gmb": 0.0, "gds": 1e-6},
        "mir_r": {"gm": 0.0, "gmb": 0.0, "gds": 1e-6},
    }
    # each side is (1 + 99) * 1 MOhm + 1 MOhm = 101 MOhm, so 50.5 MOhm in parallel
    assert ota_bench.hand_gain_db(op) == pytest.approx(measure.db(20e-6 * 50.5e6), abs=1e-9)


def test_incomplete_operating_point_fails():
    with pytest.raises(BenchError):
        ota_bench.parse_op("@n.x1.xin_p.nsg13_hv_pmos[gm] = 1e-5\n")


# the bench against a hand calculation, on the schematic at tt
def test_simulated_gain_agrees_with_gm_ro(tmp_path):
    needs_ngspice()
    corner = spice.corners()["tt"]
    header = spice.corner_header(corner)
    text = netlist.render("hoybq_ota", design.ROOT / "design/sizing.toml", design.ROOT / "cells")
    vdd = float(corner["vdd"])
    op = ota_bench.parse_op(spice.run(ota_bench.op_deck(header, text, vdd), tmp_path, "op"))
    spice.run(ota_bench.gain_deck(header, text, vdd), tmp_path, "gain")
    frequency, gain, _ = ota_bench.read_columns(tmp_path / "gain.txt", 3)
    simulated = measure.low_frequency_gain(frequency, gain)
    # 3 dB is well inside the 6 dB that a factor of 2 in gm or ro would give
    assert simulated == pytest.approx(ota_bench.hand_gain_db(op), abs=3.0)
    assert numpy.isfinite(simulated)


def test_bench_fails_outside_signoff_without_a_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert ota_bench.main([]) == 1
    assert "ota bench failed" in capsys.readouterr().err


def test_bench_fails_on_a_netlist_without_the_cell(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(spice.corner_header(spice.corners()["tt"]))
    broken = tmp_path / "cells.spice"
    broken.write_text("* no cell\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(broken))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert ota_bench.main([]) == 1
    assert "failed" in capsys.readouterr().err


@pytest.mark.parametrize("ramp", [1e-6, 1e-3])
def test_bias_leaves_the_zero_state(tmp_path, ramp):
    needs_ngspice()
    corner = spice.corners()["slow_cold"]
    text = netlist.render("hoybq_ota", design.ROOT / "design/sizing.toml", design.ROOT / "cells")
    vdd = float(corner["vdd"])
    output = spice.run(ota_bench.start_deck(spice.corner_header(corner), text, vdd, ramp), tmp_path, "start")
    values = spice.figures(output)
    assert values["vout"] == pytest.approx(vdd / 2, abs=0.01)
    assert 0.5 < values["vcn"] < 1.5
    # the unit draws about 6.5 uA when it runs
    assert 5e-6 < -values["idd"] < 8e-6


def test_unit_current_comes_from_the_sizing(tmp_path):
    assert ota_bench.unit_current() == design.load(design.ROOT / "design/sizing.toml")["ota"]["unit_current"]
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[ota]\nunit_curent = 0.5e-6\n")
    with pytest.raises(design.DesignError, match="unit_current"):
        ota_bench.unit_current(sizing)

import numpy
import pytest

from conftest import needs_ngspice, one_line
from hoybq import design, netlist
from hoybq.flow import allocate
from hoybq.simulation import measure, ota_bench, spice
from hoybq.simulation.ota_bench import BenchError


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


# the unit draws about 6.5 uA when it runs, and six cores about 31.6 uA with their one bias leg
@pytest.mark.parametrize("cell, low, high", [("hoybq_ota", 5e-6, 8e-6), ("hoybq_ota_x6", 27e-6, 36e-6)])
@pytest.mark.parametrize("ramp", [1e-6, 1e-3])
def test_bias_leaves_the_zero_state(tmp_path, ramp, cell, low, high):
    needs_ngspice()
    corner = spice.corners()["slow_cold"]
    text = netlist.render(cell, design.ROOT / "design/sizing.toml", design.ROOT / "cells")
    vdd = float(corner["vdd"])
    deck = ota_bench.start_deck(spice.corner_header(corner), text, vdd, ramp, cell=cell)
    values = spice.figures(spice.run(deck, tmp_path, "start"))
    assert values["vout"] == pytest.approx(vdd / 2, abs=0.01)
    assert 0.5 < values["vcn"] < 1.5
    assert low < -values["idd"] < high


def test_unit_current_comes_from_the_sizing(tmp_path):
    assert ota_bench.unit_current() == design.load(design.ROOT / "design/sizing.toml")["ota"]["unit_current"]
    sizing = tmp_path / "sizing.toml"
    sizing.write_text("[ota]\nunit_curent = 0.5e-6\n")
    with pytest.raises(design.DesignError, match="unit_current"):
        ota_bench.unit_current(sizing)


# gaps in the parsers and the hand calculation
def test_probe_fails_without_the_left_branch(cases):
    with pytest.raises(BenchError, match="left side"):
        ota_bench.probe_branches((cases / "ota_no_left_branch.spice").read_text())


def test_two_definitions_of_the_cell_fail(cases):
    with pytest.raises(BenchError, match="2 definitions"):
        ota_bench.probe_branches((cases / "ota_two_definitions.spice").read_text())


def test_read_columns_takes_the_shortest_file_it_accepts(tmp_path):
    shortest = tmp_path / "shortest.txt"
    shortest.write_text("frequency gain\n1 2\n3 4\n")
    assert ota_bench.read_columns(shortest, 2)[0].tolist() == [1, 3]
    shortest.write_text("frequency gain\n1 2\n")
    with pytest.raises(BenchError, match="too few rows"):
        ota_bench.read_columns(shortest, 2)


def swing_output(points, value="80"):
    return "".join(f"v(out) = {0.1 + k * 0.04}\nvdb(out) = {value}\n" for k in range(points))


def test_swing_parse_refuses_one_point_too_many_and_a_non_number():
    with pytest.raises(BenchError, match=f"{ota_bench.SWING_POINTS + 1} levels"):
        ota_bench.parse_swing(swing_output(ota_bench.SWING_POINTS + 1))
    garbled = swing_output(ota_bench.SWING_POINTS).replace("vdb(out) = 80", "vdb(out) = 8O", 1)
    with pytest.raises(BenchError, match="vdb.*not a number"):
        ota_bench.parse_swing(garbled)


def full_op(**changes):
    text = "".join(f"@n.x1.x{name}.nsg13_hv_{kind}[{quantity}] = 1e-06\n"
                   for name, kind in ota_bench.HAND_DEVICES.items() for quantity in ("gm", "gmb", "gds"))
    for key, value in changes.items():
        text = text.replace(f"{key} = 1e-06", f"{key} = {value}")
    return text


def test_operating_point_refuses_a_non_number():
    assert ota_bench.parse_op(full_op())["mir_r"]["gds"] == 1e-6
    with pytest.raises(BenchError, match="ncas_r, gm: not a number"):
        ota_bench.parse_op(full_op(**{"xncas_r.nsg13_hv_nmos[gm]": "nan1"}))


@pytest.mark.parametrize("device, quantity, pattern", [
    ("ncas_r", "gds", "ncas_r: gds must be positive, not 0.0"),
    ("mir_r", "gds", "mir_r: gds must be positive, not 0.0"),
    ("sink_r", "gds", "sink_r: gds must be positive, not 0.0"),
    ("in_p", "gm", "in_p: gm must be positive, not 0.0"),
])
def test_hand_gain_refuses_zero_gm_and_gds(device, quantity, pattern):
    op = ota_bench.parse_op(full_op())
    op[device][quantity] = 0.0
    with pytest.raises(BenchError, match=pattern):
        ota_bench.hand_gain_db(op)


# one line for every bad input at the entry point
CASES = design.ROOT / "tests" / "cases"


@pytest.mark.parametrize("arguments, pattern", [
    (["--corner", "nosuch"], r"no corner 'nosuch', known: tt, slow_cold, fast_hot"),
    (["--corner", "bad_res", "--limits", str(CASES / "limits_bad_corners.toml")],
     r"corner 'bad_res': res must be one of typ, wcs, bcs, not 'nokit'"),
    (["--corner", "bad_cap", "--limits", str(CASES / "limits_bad_corners.toml")],
     r"corner 'bad_cap': cap must be one of typ, wcs, bcs, not 'nokit'"),
    (["--corner", "bad_vdd", "--limits", str(CASES / "limits_bad_corners.toml")],
     r"corner 'bad_vdd': vdd must be a number, not '3.3V'"),
    (["--corner", "bad_process", "--limits", str(CASES / "limits_bad_corners.toml")],
     r"corner 'bad_process': process must be one of tt, ss, ff, sf, fs, not 'nokit'"),
    (["--process", "ff", "--temp", "85", "--vdd", "3.3V"], r"argument --vdd: must be a number, not '3.3V'$"),
    (["--process", "ff", "--temp", "85"], r"--process needs --temp and --vdd"),
    (["--corner", "tt", "--process", "ff"], r"give --corner or --process, not both"),
    (["--nosuch"], r"unrecognized arguments: --nosuch"),
], ids=["unknown corner", "unknown res corner", "unknown cap corner", "vdd with a unit", "unknown process",
        "vdd with a unit on the command line", "process without vdd", "corner and process", "unknown option"])
def test_bench_fails_in_one_line(capsys, arguments, pattern):
    assert ota_bench.main(arguments) == 1
    one_line(capsys.readouterr().err, r"^ota bench failed: .*" + pattern)


@pytest.mark.parametrize("value, pattern", [("0.0", "must be positive, not 0.0"),
                                            ("-5e-7", "must be positive, not -5e-07"),
                                            ('"half a microamp"', "must be float, not 'half a microamp'")])
def test_bench_refuses_a_bad_unit_current(tmp_path, capsys, value, pattern):
    sizing = tmp_path / "sizing.toml"
    sizing.write_text((design.ROOT / "design/sizing.toml").read_text().replace(
        "unit_current = 0.5e-6", f"unit_current = {value}"))
    assert ota_bench.main(["--corner", "tt", "--sizing", str(sizing), "--dir", str(tmp_path / "run")]) == 1
    one_line(capsys.readouterr().err, r"sizing\.toml \[ota\]: field 'unit_current' " + pattern)


def test_bench_simulates_the_current_sizing_not_the_committed_netlist(tmp_path, capsys):
    # a sizing that no longer renders must stop the bench, even though cells/hoybq_ota.spice is intact
    sizing = tmp_path / "sizing.toml"
    sizing.write_text((design.ROOT / "design/sizing.toml").read_text().replace("[ota.device.tail]", "[ota.device.tail"))
    assert ota_bench.main(["--corner", "tt", "--sizing", str(sizing), "--dir", str(tmp_path / "run")]) == 1
    one_line(capsys.readouterr().err, r"^ota bench failed: .*sizing\.toml: .*line")
    assert not (tmp_path / "run").exists()


def test_bench_refuses_a_supply_with_a_unit_under_signoff(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(spice.corner_header(spice.corner("tt")))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(design.ROOT / "cells/hoybq_ota.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3V")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert ota_bench.main([]) == 1
    one_line(capsys.readouterr().err, r"SIGNOFF_VDD must be a number, not '3.3V'")


# loads of the positions of one core count
def position(name, units, loads, betas):
    return (f'[[ota]]\nposition = "{name}"\nc_leff_pf = 20.0\nbeta = 0.5\nc_load_pf = {loads}\n'
            f"beta_phase = {betas}\ncharge_pc = [1.0, 1.0]\nstep_v = 0.2\nunits = {units}\n"
            f"settle_units = {units}\nnoise_units = {units}\nsettle_us = 5.0\n")


def capacitors_with(tmp_path, *positions):
    text = (design.ROOT / "design/capacitors.toml").read_text()
    path = tmp_path / "capacitors.toml"
    path.write_text(text.split("[[ota]]")[0] + "\n".join(positions))
    return path


def test_loads_of_the_committed_allocation():
    loads = ota_bench.position_loads(6)
    assert loads["least"][2] == "s3.2 phase 2"
    assert loads["most"][2] == "s3.2 phase 1"
    s11 = next(entry for entry in allocate.read(ota_bench.CAPACITORS)["ota"] if entry["position"] == "s1.1")
    assert ota_bench.position_loads(1)["least"] == (pytest.approx(s11["c_load_pf"][1] * 1e-12, rel=1e-12, abs=0), 1.0,
                                                    "s1.1 phase 2")


@pytest.mark.parametrize("order", [1, -1])
def test_loads_pick_the_least_and_the_most_in_either_order(tmp_path, order):
    entries = [position("a", 2, [10.0, 3.0], [0.5, 0.9]), position("b", 2, [12.0, 4.0], [0.4, 0.8]),
               position("c", 3, [90.0, 0.5], [0.1, 1.0])]
    loads = ota_bench.position_loads(2, capacitors_with(tmp_path, *entries[::order]))
    assert loads["least"] == (pytest.approx(3e-12, rel=1e-9, abs=0), 0.9, "a phase 2")
    assert loads["most"] == (pytest.approx(12e-12, rel=1e-9, abs=0), 0.4, "b phase 1")


@pytest.mark.parametrize("order", [1, -1])
def test_a_stronger_feedback_makes_a_larger_load_the_least(tmp_path, order):
    # 9.0 / 0.9 = 10 pF as the loop sees it, against 8.0 / 0.4 = 20 pF
    entries = [position("a", 2, [8.0, 30.0], [0.4, 0.5]), position("b", 2, [9.0, 40.0], [0.9, 0.5])]
    loads = ota_bench.position_loads(2, capacitors_with(tmp_path, *entries[::order]))
    assert loads["least"][2] == "b phase 1"
    assert loads["most"][2] == "b phase 2"


@pytest.mark.parametrize("order", [1, -1])
def test_equal_loads_take_the_higher_feedback_factor_for_the_least(tmp_path, order):
    # 2.0 / 0.5 and 4.0 / 1.0 are both 4 pF as the loop sees it
    entries = [position("a", 2, [2.0, 30.0], [0.5, 0.6]), position("b", 2, [4.0, 30.0], [1.0, 0.5])]
    loads = ota_bench.position_loads(2, capacitors_with(tmp_path, *entries[::order]))
    assert loads["least"][2] == "b phase 1"
    assert loads["most"][2] == "b phase 2"


@pytest.mark.parametrize("entry, pattern", [
    (position("a", 2, [10.0, -0.1], [0.5, 0.9]), "c_load_pf of phase 2 is negative"),
    (position("a", 2, [10.0, 3.0], [1.001, 0.9]), "beta_phase of phase 1 is 1.001, not in"),
    (position("a", 2, [10.0, 3.0], [0.5, 0.0]), "beta_phase of phase 2 is 0, not in"),
    (position("a", 2, [10.0, '"x"'], [0.5, 0.9]), "c_load_pf must be two numbers"),
    (position("a", 2, [10.0], [0.5, 0.9]), "c_load_pf must be two numbers"),
    (position("a", 2, [10.0, 3.0, 1.0], [0.5, 0.9]), "c_load_pf must be two numbers"),
    (position("a", 3, [10.0, 3.0], [0.5, 0.9]), r"no OTA position has 2 units \(the positions have \[3\]\)"),
    (position("a", 2, [10.0, 3.0], [0.5, 0.9]).replace("beta_phase = [0.5, 0.9]\n", ""),
     "beta_phase must be two numbers"),
], ids=["negative load", "beta above 1", "zero beta", "garbled load", "one phase", "three phases",
        "no position of the count", "missing beta_phase"])
def test_loads_refuse_a_bad_position(tmp_path, entry, pattern):
    with pytest.raises((BenchError, design.DesignError), match=pattern):
        ota_bench.position_loads(2, capacitors_with(tmp_path, entry))


def test_loads_at_the_limits_are_taken(tmp_path):
    loads = ota_bench.position_loads(2, capacitors_with(tmp_path, position("a", 2, [0.0, 10.0], [1.0, 1.0])))
    assert loads["least"] == (0.0, 1.0, "a phase 1")


def test_position_cells():
    assert ota_bench.position_cell("hoybq_ota") == 1
    assert ota_bench.position_cell("hoybq_ota_x6") == 6
    for cell in ("hoybq_bias", "hoybq_ota_x0", "hoybq_ota_x1", "hoybq_ota_6"):
        with pytest.raises((BenchError, design.DesignError)):
            ota_bench.position_cell(cell)


# loop gain with a feedback factor
def test_loop_crossing_moves_down_by_the_feedback_factor():
    frequency = numpy.logspace(3, 9, 601)
    gain = 100 - 20 * numpy.log10(frequency / 1e3)
    phase = numpy.full_like(frequency, -90.0)
    full, margin = measure.loop_crossing(frequency, gain, phase, 1.0)
    half, _ = measure.loop_crossing(frequency, gain, phase, 0.5)
    assert full == pytest.approx(1e8, rel=1e-3)
    assert half == pytest.approx(0.5e8, rel=1e-3)
    assert margin == pytest.approx(90)


@pytest.mark.parametrize("beta", [0.0, 1.0001, -0.5, float("nan")])
def test_loop_crossing_refuses_a_feedback_factor_outside_0_to_1(beta):
    frequency = numpy.logspace(3, 9, 61)
    with pytest.raises(measure.MeasureError, match="feedback factor"):
        measure.loop_crossing(frequency, 100 - 20 * numpy.log10(frequency / 1e3), -90 + 0 * frequency, beta)


# supply current
def test_supply_is_read_once_and_positive():
    assert ota_bench.parse_supply("i(vdd) = -6.539000e-06\n") == pytest.approx(6.539e-6)
    for text, pattern in [("", "0 values"), ("i(vdd) = -1e-6\ni(vdd) = -1e-6\n", "2 values"),
                          ("i(vdd) = 6.5e-06\n", "not a positive current"), ("i(vdd) = 0\n", "not a positive"),
                          ("i(vdd) = -6.5e-O6\n", "not a number")]:
        with pytest.raises(BenchError, match=pattern):
            ota_bench.parse_supply(text)


def supply_op(**currents):
    values = {name: -1e-6 for name in ota_bench.CORE_SUPPLY + ota_bench.LEG_SUPPLY}
    values.update(currents)
    return {name: {"ids": value} for name, value in values.items()}


def test_hand_currents_split_the_core_from_the_leg():
    core, leg = ota_bench.hand_currents(supply_op(tail=-2.5e-6, pdio=-0.3e-6), 0.5e-6)
    assert core == pytest.approx(4.5e-6)
    assert leg == pytest.approx(2.8e-6)
    op = supply_op()
    del op["pcb"]["ids"]
    with pytest.raises(BenchError, match="pcb has no drain current"):
        ota_bench.hand_currents(op, 0.5e-6)


def test_merge_refuses_a_garbled_finger_before_any_run(tmp_path, capsys):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((design.ROOT / "tests/cases/ota_flat.spice").read_text().replace(
        "X2 fr vcn OUT VSS sg13_hv_nmos w=4u l=2u", "X2 fr vcn OUT VSS sg13_hv_nmos w=4x l=2u"))
    run = tmp_path / "run"
    assert ota_bench.main(["--corner", "tt", "--netlist", str(garbled), "--merge", "--dir", str(run)]) == 1
    one_line(capsys.readouterr().err, r"^ota bench failed: .*X2: w=4x is not a number")
    assert not run.exists() or not list(run.glob("*.sp"))

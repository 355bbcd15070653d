import re

import pytest

from conftest import needs_ngspice, one_line
from hoybq import design, netlist
from hoybq.simulation import bias_bench, bias_hand, crossings, measure, spice
from hoybq.simulation.bench import BenchError


def rendered():
    return netlist.render("hoybq_bias")


def never_kicks():
    """The start-up kick with its gate on its own source, as the planted fault has it."""
    text = rendered()
    changed = re.sub(r"^(Xkick y) z x ", r"\1 x x ", text, flags=re.M)
    assert changed != text
    return changed


def error_lines(text):
    return [float(value) for value in re.findall(r"^error_pct = (\S+)$", text, re.M)]


# netlist reading
def test_ports_follow_the_sizing():
    outputs, listed = bias_bench.ports(rendered())
    count = design.load(design.SIZING)["bias"]["ota_outputs"]
    assert outputs == [f"IB{k}" for k in range(count)] + ["IBVCM"]
    assert listed[-2:] == ["VDD", "VSS"]


@pytest.mark.parametrize("change, pattern", [
    (lambda text: text.replace(" IBVCM VDD VSS", " VDD VSS"), "expected IB0 ... and IBVCM"),
    (lambda text: text.replace(" VDD VSS\n", " VSS VDD\n", 1), "must end its ports with VDD VSS"),
    (lambda text: text + text, "2 definitions"),
    (lambda text: text.replace(".subckt hoybq_bias", ".subckt nokit_bias"), "0 definitions"),
], ids=["no VCM output", "supplies swapped", "two definitions", "no cell"])
def test_ports_refuse_a_wrong_netlist(change, pattern):
    with pytest.raises(BenchError, match=pattern):
        bias_bench.ports(change(rendered()))


def test_parse_prints_needs_each_name_once_and_a_number():
    assert bias_bench.parse_prints("i(vmib0) = 5.1e-07\n", ["i(vmib0)"]) == {"i(vmib0)": 5.1e-07}
    with pytest.raises(BenchError, match="0 times"):
        bias_bench.parse_prints("i(vmib1) = 5.1e-07\n", ["i(vmib0)"])
    with pytest.raises(BenchError, match="2 times"):
        bias_bench.parse_prints("i(vmib0) = 5.1e-07\ni(vmib0) = 5.2e-07\n", ["i(vmib0)"])
    with pytest.raises(BenchError, match="not a number"):
        bias_bench.parse_prints("i(vmib0) = half\n", ["i(vmib0)"])


def test_error_is_signed_both_ways():
    assert bias_bench.error_pct(0.55e-6, 0.5e-6) == pytest.approx(10.0)
    assert bias_bench.error_pct(0.45e-6, 0.5e-6) == pytest.approx(-10.0)
    with pytest.raises(measure.MeasureError):
        bias_bench.error_pct(0.5e-6, 0.0)
    with pytest.raises(measure.MeasureError):
        bias_bench.error_pct(float("nan"), 0.5e-6)


# the bench on the schematic
def test_bench_prints_every_output_four_times(tmp_path, capsys):
    needs_ngspice()
    assert bias_bench.main(["--corner", "tt", "--dir", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    values = error_lines(text)
    outputs, _ = bias_bench.ports(rendered())
    assert len(values) == 4 * len(outputs)
    assert max(map(abs, values)) < 5
    worst = float(re.search(r"^worst_error_pct = (\S+)$", text, re.M).group(1))
    assert abs(worst) == pytest.approx(max(map(abs, values)), abs=1e-5)
    assert 5 < float(re.search(r"^supply_ua = (\S+)$", text, re.M).group(1)) < 15


def test_zero_state_shows_a_start_up_that_never_kicks(tmp_path, capsys):
    # the discharged ramps start the core without the kick, so only the held zero state can tell
    needs_ngspice()
    broken = tmp_path / "never_kicks.spice"
    broken.write_text(never_kicks())
    assert bias_bench.main(["--corner", "slow_cold", "--netlist", str(broken), "--dir", str(tmp_path / "run")]) == 0
    text = capsys.readouterr().out
    zero = [float(value) for value in re.findall(r"^\* zero state \S+\nerror_pct = (\S+)$", text, re.M)]
    ramps = [float(value) for value in re.findall(r"^\* \w+ ramp \S+\nerror_pct = (\S+)$", text, re.M)]
    assert zero and max(zero) < -90
    assert ramps and max(map(abs, ramps)) < 15


def test_start_time(tmp_path, capsys):
    needs_ngspice()
    assert bias_bench.main(["--corner", "slow_cold", "--start", "--dir", str(tmp_path)]) == 0
    start = float(re.search(r"^start_us = (\S+)$", capsys.readouterr().out, re.M).group(1))
    assert 0 < start < 10
    broken = tmp_path / "never_kicks.spice"
    broken.write_text(never_kicks())
    assert bias_bench.main(["--corner", "slow_cold", "--start", "--netlist", str(broken),
                            "--dir", str(tmp_path / "broken")]) == 1
    one_line(capsys.readouterr().err, r"^bias bench failed: waveform ends at \S+, below 4\.5e-07")


@pytest.mark.parametrize("arguments, pattern", [
    ([], r"SIGNOFF_HEADER is not set"),
    (["--corner", "nosuch"], r"no corner 'nosuch'"),
    (["--corner", "tt", "--res", "wcs"], r"--res goes with --process"),
    (["--corner", "tt", "--seed", "0"], r"mismatch seed must be a whole number of at least 1, not 0"),
], ids=["outside signoff", "unknown corner", "res with a corner", "seed zero"])
def test_bench_fails_in_one_line(monkeypatch, capsys, arguments, pattern):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bias_bench.main(arguments) == 1
    one_line(capsys.readouterr().err, r"^bias bench failed: .*" + pattern)


# crossings
def test_extremes_pick_least_and_greatest_in_either_order():
    rows = [("tt", 27, 1, [1.0, -2.0]), ("tt", 27, 2, [3.0, 0.5]), ("tt", 85, 1, [0.0])]
    assert crossings.extremes(rows) == {("tt", 27): (-2.0, 3.0), ("tt", 85): (0.0, 0.0)}
    assert crossings.extremes(list(reversed(rows)))[("tt", 27)] == (-2.0, 3.0)
    with pytest.raises(measure.MeasureError, match="no values"):
        crossings.extremes([("tt", 27, 1, [])])


def test_crossings_file_is_checked(tmp_path):
    assert set(crossings.crossings()) == {"fast_hot_3v0", "fast_wcs_hot_3v0", "slow_bcs_hot", "slow_hot_3v0"}
    with pytest.raises(design.DesignError, match="no such design file"):
        crossings.crossings(tmp_path / "absent.toml")
    garbled = tmp_path / "crossings.toml"
    garbled.write_text('[[crossing]]\nname = "hot"\nprocess = "ff"\nres = "bcs"\ncap = "bcs"\ntemp = "hot"\nvdd = 3.0\n')
    with pytest.raises(design.DesignError, match="crossing hot: field 'temp' must be float"):
        crossings.crossings(garbled)
    garbled.write_text("")
    with pytest.raises(design.DesignError, match="no \\[\\[crossing\\]\\]"):
        crossings.crossings(garbled)


# hand calculation
def test_rppd_resistance_by_hand_agrees_with_the_model(tmp_path):
    needs_ngspice()
    entry = design.devices(design.load(design.SIZING), "bias")["ptat"]
    header = spice.corner_header(spice.corner("tt"))
    deck = (f"* one rppd\n{header}V1 a 0 1\nX1 a 0 0 rppd w={entry['w']}u l={entry['l']}u b={entry['b']}\n"
            ".control\nop\nlet ohms = -1/i(v1)\nprint ohms\n.endc\n.end\n")
    simulated = spice.figures(spice.run(deck, tmp_path, "rppd"))["ohms"]
    assert bias_hand.resistance(entry, bias_hand.sheet_resistance("typ"), 27) == pytest.approx(simulated, rel=0.005)


def test_sheet_resistance_follows_the_passive_corner():
    assert bias_hand.sheet_resistance("wcs") > bias_hand.sheet_resistance("typ") > bias_hand.sheet_resistance("bcs")
    with pytest.raises(spice.SimulationError, match="no section res_nokit"):
        bias_hand.sheet_resistance("nokit")


def test_hand_unit_current_agrees_with_the_bench(tmp_path, capsys):
    needs_ngspice()
    assert bias_hand.main(["--corner", "tt", "--dir", str(tmp_path)]) == 0
    values = spice.figures(capsys.readouterr().out)
    assert values["hand_unit_ua"] == pytest.approx(values["simulated_unit_ua"], rel=0.06)
    assert values["hand_ptat_ua"] + values["hand_ctat_ua"] == pytest.approx(values["hand_unit_ua"], abs=2e-6)
    assert 1.0 < values["hand_n"] < 1.4

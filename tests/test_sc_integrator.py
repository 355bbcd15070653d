import pathlib
import re

import numpy
import pytest

from conftest import load_bench, one_line
from hoybq.simulation import merge, settling, spice
from hoybq.simulation.settling import SettlingError


bench = load_bench("sc_integrator")


# sampling
def test_sample_interpolates_between_time_points():
    values = settling.sample([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], [0.5, 1.5, 2.0])
    assert values.tolist() == pytest.approx([0.5, 2.0, 3.0])


def test_sample_just_inside_and_just_past_the_waveform():
    time = [0.0, 1e-6, 2e-6]
    assert settling.sample(time, [1.0, 1.0, 1.0], [2e-6 - 1e-15])[0] == pytest.approx(1.0)
    with pytest.raises(SettlingError, match="outside"):
        settling.sample(time, [1.0, 1.0, 1.0], [2e-6 + 1e-15])
    with pytest.raises(SettlingError, match="outside"):
        settling.sample(time, [1.0, 1.0, 1.0], [-1e-15])


def test_sample_fails_on_missing_garbled_or_unequal_input():
    with pytest.raises(SettlingError, match="times"):
        settling.sample([0.0, 1.0, 2.0], [1.0, 2.0], [0.5])
    with pytest.raises(SettlingError, match="times"):
        settling.sample([], [], [0.5])
    with pytest.raises(SettlingError, match="not a list of numbers"):
        settling.sample([0.0, "x", 2.0], [1.0, 2.0, 3.0], [0.5])
    with pytest.raises(SettlingError, match="not finite"):
        settling.sample([0.0, 1.0, 2.0], [1.0, numpy.nan, 3.0], [0.5])
    with pytest.raises(SettlingError, match="not rising"):
        settling.sample([0.0, 2.0, 1.0], [1.0, 2.0, 3.0], [0.5])
    with pytest.raises(SettlingError, match="no instants"):
        settling.sample([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], [])
    with pytest.raises(SettlingError, match="one column"):
        settling.sample([[0.0, 1.0], [2.0, 3.0]], [[1.0, 2.0], [3.0, 4.0]], [0.5])


# error against the reference
def test_error_skips_exactly_the_first_periods():
    reference = numpy.arange(8) * 1e-3
    early = reference.copy()
    early[2] += 50e-6
    assert settling.phase_end_error(early, reference, 3) == pytest.approx((0.0, 1e-3))
    first_counted = reference.copy()
    first_counted[3] += 50e-6
    assert settling.phase_end_error(first_counted, reference, 3)[0] == pytest.approx(50e-6)


def test_error_needs_two_phase_ends_after_the_skip():
    reference = [0.0, 1e-3, 2e-3, 4e-3]
    assert settling.phase_end_error(reference, reference, 2) == pytest.approx((0.0, 2e-3))
    with pytest.raises(SettlingError, match="fewer than two"):
        settling.phase_end_error(reference, reference, 3)
    with pytest.raises(SettlingError, match="skip"):
        settling.phase_end_error(reference, reference, -1)


def test_error_and_step_take_the_largest_in_either_order():
    reference = numpy.array([0.0, 1e-3, 4e-3, 6e-3])
    for differences in ([3e-6, -5e-6, 0.0, 1e-6], [-5e-6, 3e-6, 0.0, 1e-6]):
        error, step = settling.phase_end_error(reference + differences, reference, 0)
        assert error == pytest.approx(5e-6)
        assert step == pytest.approx(3e-3)
    error, step = settling.phase_end_error(reference[::-1], reference[::-1], 0)
    assert step == pytest.approx(3e-3)


def test_error_fails_on_missing_garbled_or_unequal_input():
    with pytest.raises(SettlingError, match="against"):
        settling.phase_end_error([1.0, 2.0, 3.0], [1.0, 2.0], 0)
    with pytest.raises(SettlingError, match="fewer than two"):
        settling.phase_end_error([], [], 0)
    with pytest.raises(SettlingError, match="not a list of numbers"):
        settling.phase_end_error([1.0, "x", 3.0], [1.0, 2.0, 3.0], 0)
    with pytest.raises(SettlingError, match="not finite"):
        settling.phase_end_error([1.0, 2.0, 3.0], [1.0, numpy.inf, 3.0], 0)
    with pytest.raises(SettlingError, match="never moves"):
        settling.phase_end_error([1.0, 1.0, 1.0], [1.0, 1.0, 1.0], 0)


def test_error_of_a_hand_made_waveform():
    # The reference steps by 10 mV per period and the run under test settles 40 uV short in every
    # period, with a 5 mV kick just after each phase end that sampling must not see.
    periods = 12
    time, reference, late = [], [], []
    for k in range(periods):
        end = bench.phase_ends(periods)[k] + bench.BEFORE
        for t, kick in ((k * bench.PERIOD, 0.0), (end - 1e-6, 0.0), (end, 0.0), (end + 20e-9, 5e-3),
                        (end + 100e-9, 0.0)):
            time.append(t)
            reference.append(1.0 + 10e-3 * k + kick)
            late.append(1.0 + 10e-3 * k - 40e-6 + kick)
    instants = bench.phase_ends(periods)
    error, step = settling.phase_end_error(settling.sample(time, late, instants),
                                           settling.sample(time, reference, instants), bench.SKIP)
    assert error == pytest.approx(40e-6, rel=1e-6)
    assert step == pytest.approx(10e-3, rel=1e-6)


# bench timing and deck
def test_phase_ends_fall_inside_the_integrating_phase():
    second = 0.5 * bench.PERIOD + bench.GAP
    high = 0.5 * bench.PERIOD - 2 * bench.GAP
    for k, instant in enumerate(bench.phase_ends(5)):
        inside = instant - k * bench.PERIOD
        assert second + bench.EDGE < inside < second + bench.EDGE + high
        assert second + bench.EDGE + high - inside == pytest.approx(bench.BEFORE)


def test_deck_groups_are_labelled_and_carry_the_setting():
    text = bench.deck("* header", "* cell", 3.3, 0.5e-6, 20, bench.SETTINGS["accurate"])
    for label in ("* sources", "* clock phases", "* sampling capacitor, non-inverting",
                  "* damping capacitor, inverting", "* integrating capacitor", "* OTA and load", "* control"):
        assert f"\n\n{label}\n" in text
    assert ".options reltol=1e-05" in text
    assert "tran 5e-08 0.000625 0 7.5e-07" in text
    assert "Ib vdd ib 5e-07" in text


def test_setting_choice_and_overrides():
    class Args:
        setting = "accurate"
        reltol = None
        maxstep = 2e-6
        tstep = None
    assert bench.chosen_setting(Args) == {"reltol": 1e-5, "maxstep": 2e-6, "tstep": 50e-9}
    Args.maxstep = -1e-6
    with pytest.raises(bench.BenchError, match="maxstep"):
        bench.chosen_setting(Args)


def test_unknown_corner_fails_in_one_line(capsys):
    assert bench.main(["--corner", "nocorner"]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert "nocorner" in error
    assert "signoff/hoybq.limits.toml" in error
    assert "tt, slow_cold, fast_hot" in error


def test_missing_netlist_fails_with_its_name(tmp_path, capsys):
    assert bench.main(["--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)]) == 1
    assert "none.spice" in capsys.readouterr().err


# position OTA cells and merging
FINGERS = """.subckt hoybq_ota_x2 INP INN OUT IBIAS VDD VSS
X1 fl INP tail VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 tail INP fl VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X3 fl INP tail VDD sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
Cw1 fl tail 1.2e-15
.ends hoybq_ota_x2
"""


def fake_run(runs):
    """A stand-in for one ngspice run: a ramp of 1 mV a period, and 1 ms of CPU a period and MOS device."""
    def run(text, folder):
        stop = float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1))
        runs.append((text, pathlib.Path(folder)))
        time = numpy.linspace(0, stop, 4001)
        seconds = 1e-3 * merge.count_devices(text) * round(stop / bench.PERIOD)
        return seconds, time, 1.65 + time / bench.PERIOD * 1e-3
    return run


def test_deck_places_the_cell():
    text = bench.deck("* header", FINGERS, 3.3, 0.5e-6, 20, bench.SETTINGS["default"], "hoybq_ota_x2")
    assert text.startswith("* hoybq_ota_x2 in a damped SC integrator\n")
    assert "\nX1 cm inn out ib vdd vss hoybq_ota_x2\n" in text
    assert "hoybq_ota\n" not in text


@pytest.mark.parametrize("cell, problem", [
    ("hoybq_bias", "not a position OTA"),
    ("hoybq_ota_x1", "hoybq_ota is the cell of one"),
    ("nocell", "unknown cell 'nocell'"),
])
def test_bad_cell_is_refused_in_one_line(cell, problem, tmp_path, capsys):
    assert bench.main(["--cell", cell, "--dir", str(tmp_path)]) == 1
    one_line(capsys.readouterr().err, problem)
    assert not any(tmp_path.iterdir())


def test_netlist_without_the_cell_is_refused(tmp_path, capsys):
    path = tmp_path / "x2.spice"
    path.write_text(FINGERS)
    assert bench.main(["--netlist", str(path), "--dir", str(tmp_path / "runs")]) == 1
    one_line(capsys.readouterr().err, r"x2\.spice defines no \.subckt hoybq_ota,")


def test_garbled_device_fails_even_without_merge(tmp_path, capsys):
    path = tmp_path / "x2.spice"
    path.write_text(FINGERS.replace("w=5u l=1u pre_layout=0\nX3", "w=abc l=1u pre_layout=0\nX3"))
    assert bench.main(["--netlist", str(path), "--cell", "hoybq_ota_x2", "--dir", str(tmp_path / "runs")]) == 1
    one_line(capsys.readouterr().err, r"line 3: X2: w=abc is not a number")


def test_merge_is_applied_to_the_deck_and_the_reference(tmp_path, monkeypatch, capsys):
    path = tmp_path / "x2.spice"
    path.write_text(FINGERS)
    runs = []
    monkeypatch.setattr(bench, "run", fake_run(runs))
    arguments = ["--netlist", str(path), "--cell", "hoybq_ota_x2", "--periods", "2", "8", "--dir", str(tmp_path)]
    assert bench.main(arguments + ["--merge"]) == 0
    output = capsys.readouterr().out
    assert "devices = 1\n" in output
    # the transmission gates add 2 devices to every deck
    assert "cpu_ms_per_period = 3.000\n" in output
    assert [folder.relative_to(tmp_path).as_posix() for _, folder in runs] == ["2", "8", "reference/8"]
    for text, _ in runs:
        assert merge.count_devices(text) == 3
        assert "X1 fl INP tail VDD sg13_hv_pmos ad=2.85p pd=16.14u as=2.85p ps=16.14u w=15u l=1u ng=3" in text

    runs.clear()
    assert bench.main(arguments) == 0
    assert "devices = 3\n" in capsys.readouterr().out
    assert all(merge.count_devices(text) == 5 for text, _ in runs)


@pytest.mark.parametrize("merged, reference", [(False, "unmerged"), (True, "merged")])
def test_compare_merge_runs_both_against_one_reference(merged, reference, tmp_path, monkeypatch, capsys):
    path = tmp_path / "x2.spice"
    path.write_text(FINGERS)
    runs = []
    monkeypatch.setattr(bench, "run", fake_run(runs))
    arguments = ["--netlist", str(path), "--cell", "hoybq_ota_x2", "--periods", "8", "2", "--dir", str(tmp_path),
                 "--compare-merge"]
    assert bench.main(arguments + (["--merge"] if merged else [])) == 0
    output = capsys.readouterr().out
    assert f"reference = {reference}\n" in output
    figures = spice.figures(output)
    assert [folder.relative_to(tmp_path).as_posix() for _, folder in runs] == \
        ["unmerged/2", "unmerged/8", "merged/2", "merged/8", "reference/8"]
    assert merge.count_devices(runs[-1][0]) == (3 if merged else 5)
    assert figures["devices_unmerged"] == 3
    assert figures["devices_merged"] == 1
    assert figures["cpu_ms_per_period_unmerged"] == pytest.approx(5.0)
    assert figures["cpu_ms_per_period_merged"] == pytest.approx(3.0)
    assert figures["step_mv"] == pytest.approx(1.0)
    assert figures["merge_difference_uv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["phase_end_error_uv_merged"] == pytest.approx(0.0, abs=1e-6)


def test_cpu_per_period_is_the_difference_of_two_lengths():
    assert bench.per_period({20: 2.0, 120: 12.0}, 20, 120) == pytest.approx(100.0)


@pytest.mark.parametrize("largest", [bench.SKIP, -1], ids=["first counted", "last"])
@pytest.mark.parametrize("sign", [1, -1])
def test_merge_difference_takes_the_largest_after_the_skip(largest, sign):
    unmerged = numpy.arange(bench.SKIP + 6) * 1e-3
    merged = unmerged + 1e-6
    merged[largest] += sign * 4e-6
    merged[bench.SKIP - 1] += 50e-6
    difference, percent = bench.merge_difference(merged, unmerged, 2e-3)
    assert difference == pytest.approx(1e-6 + 4e-6 if sign > 0 else 3e-6)
    assert percent == pytest.approx(100 * difference / 2e-3)
    difference, percent = bench.merge_difference(unmerged, merged, 2e-3)
    assert difference == pytest.approx(1e-6 + 4e-6 if sign > 0 else 3e-6)


def test_variants_follow_the_options():
    assert bench.variants(FINGERS, False, False) == {"": FINGERS}
    assert merge.count_devices(bench.variants(FINGERS, True, False)[""]) == 1
    both = bench.variants(FINGERS, False, True)
    assert both["_unmerged"] == FINGERS
    assert merge.count_devices(both["_merged"]) == 1

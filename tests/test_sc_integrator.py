import numpy
import pytest

from conftest import load_bench
from hoybq import settling
from hoybq.settling import SettlingError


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
                        (end + 200e-9, 0.0)):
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

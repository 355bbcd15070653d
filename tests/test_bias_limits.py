import numpy
import pytest

from conftest import one_line
from hoybq.simulation import bench, bias_bench, bias_hand, measure

SWEEP = bias_hand.SWEEP
NAMES = ("v(core_diode)", "v(ctat_sense)", "v(core_wide)-v(lift)")


# worst output of the bias bench
@pytest.mark.parametrize("results", [[("op IB0", 3.0), ("op IB1", -4.0)], [("op IB1", -4.0), ("op IB0", 3.0)]],
                         ids=["positive first", "negative first"])
def test_worst_is_the_largest_error_either_way(results):
    assert bias_bench.worst(results) == ("op IB1", -4.0)


@pytest.mark.parametrize("results", [[("op IB0", 4.0), ("op IB1", -4.0)], [("op IB1", -4.0), ("op IB0", 4.0)]],
                         ids=["positive first", "negative first"])
def test_tie_reports_the_short_current(results):
    assert bias_bench.worst(results) == ("op IB1", -4.0)


def test_no_results_have_no_worst():
    with pytest.raises(bench.BenchError, match="the bench measured no output"):
        bias_bench.worst([])


@pytest.mark.parametrize("results, status", [([("op IB0", 4.0), ("slow ramp IB3", -4.0)], 0), ([], 1)],
                         ids=["tie", "nothing"])
def test_bench_prints_its_worst(monkeypatch, capsys, results, status):
    monkeypatch.setattr(bench, "conditions", lambda *args: ("* header\n", "* netlist\n", 3.3, "unused"))
    monkeypatch.setattr(bias_bench, "run", lambda *args: (results, {"supply_ua": 10.0}))
    assert bias_bench.main(["--corner", "tt"]) == status
    captured = capsys.readouterr()
    if status:
        one_line(captured.err, r"^bias bench failed: the bench measured no output$")
    else:
        assert "worst_error_pct = -4\n* worst at slow ramp IB3\n" in captured.out


# diode curves
def curve():
    return numpy.linspace(0.5, 0.9, len(SWEEP))


def test_at_current_takes_the_ends_of_the_sweep():
    values = curve()
    assert bias_hand.at_current(values, SWEEP[0]) == values[0]
    assert bias_hand.at_current(values, SWEEP[-1]) == values[-1]


@pytest.mark.parametrize("current", [SWEEP[0] * (1 - 1e-9), SWEEP[-1] * (1 + 1e-9)], ids=["below", "above"])
def test_at_current_just_outside_the_sweep_is_refused(current):
    with pytest.raises(measure.MeasureError, match=r"A lies outside the diode sweep"):
        bias_hand.at_current(curve(), current)


def test_at_current_refuses_a_curve_of_another_length():
    with pytest.raises(measure.MeasureError, match=rf"a diode curve of 120 points, expected {len(SWEEP)}"):
        bias_hand.at_current(curve()[:-1], 1e-6)


# the beta multiplier's loop
def loop_curves(step, lift):
    """Diode and wide device VGS a constant step apart, the wide one raised by lift with its source at BODY_STEP."""
    wide = 0.6 + 0.05 * numpy.log(SWEEP / 1e-6)
    return wide + step, wide, wide + lift


@pytest.mark.parametrize("scale", [1.01, 0.99], ids=["above the start", "below the end"])
def test_core_current_by_hand(scale):
    # I R1 (1 + eta) = step, with eta = lift / BODY_STEP
    step, lift = 0.05, 0.02
    target = scale * (SWEEP[0] if scale > 1 else SWEEP[-1])
    r1 = step / (target * (1 + lift / bias_hand.BODY_STEP))
    assert bias_hand.core_current(*loop_curves(step, lift), r1) == pytest.approx(target, rel=1e-9)


@pytest.mark.parametrize("scale", [0.99, 1.01], ids=["below the start", "above the end"])
def test_core_current_without_a_solution_is_refused(scale):
    step = 0.05
    target = scale * (SWEEP[0] if scale < 1 else SWEEP[-1])
    with pytest.raises(measure.MeasureError, match=r"the loop I R1 = dVGS has no solution between 2e-08 and 5e-06 A"):
        bias_hand.core_current(*loop_curves(step, 0.0), step / target)


def printed(counts, garble=None):
    lines = []
    for name, count in zip(NAMES, counts):
        lines += [f"{name} = {0.5 + 1e-3 * k:.6e}" for k in range(count)]
    if garble:
        lines[5] = f"{NAMES[0]} = {garble}"
    return "\n".join(lines) + "\n"


def test_diode_curves_split_the_two_body_steps():
    full = 2 * len(SWEEP)
    core, ctat, wide, lifted = bias_hand.diode_curves(printed([full] * 3))
    assert len(core) == len(ctat) == len(wide) == len(lifted) == len(SWEEP)
    assert lifted[0] == pytest.approx(0.5 + 1e-3 * len(SWEEP))


@pytest.mark.parametrize("counts, name", [((242, 241, 242), "v(ctat_sense)"), ((242, 242, 121), "v(core_wide)-v(lift)")],
                         ids=["one short", "one body step"])
def test_diode_curves_from_a_short_sweep_are_refused(counts, name):
    with pytest.raises(bench.BenchError, match=rf"diode sweep gave {counts[NAMES.index(name)]} points of "
                                               rf"{name.replace('(', '.').replace(')', '.')}, expected 242"):
        bias_hand.diode_curves(printed(counts))


@pytest.mark.parametrize("garble", ["6.0e-01V", "nan"])
def test_diode_curves_with_an_unreadable_value_are_refused(garble):
    with pytest.raises(bench.BenchError, match=rf"diode sweep: v.core_diode. = {garble} is not a number"):
        bias_hand.diode_curves(printed([242] * 3, garble))

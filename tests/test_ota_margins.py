import math

import numpy
import pytest

from conftest import load_bench, needs_ngspice
from hoybq import design, netlist
from hoybq.simulation import measure, ota_bench, spice


bench = load_bench("ota_margins")
MarginError = bench.MarginError


def operating_point(**changes):
    op = {name: {"ids": 1e-6, "vds": 1.0, "vdss": 0.1, "gm": 20e-6} for name in bench.SIGNAL_PATH}
    for name, values in changes.items():
        op[name].update(values)
    return op


def op_output(op, out=1.65):
    lines = [f"v(out) = {out}"]
    for name, kind in bench.SIGNAL_PATH.items():
        for quantity, value in op[name].items():
            lines.append(f"@n.x1.x{name}.nsg13_hv_{kind}[{quantity}] = {value:.10e}")
    return "\n".join(lines) + "\n"


# operating point
def test_parse_op_reads_every_device():
    op, out = bench.parse_op(op_output(operating_point(sink_r={"vds": 0.29})))
    assert out == pytest.approx(1.65)
    assert op["sink_r"]["vds"] == pytest.approx(0.29)
    assert set(op) == set(bench.SIGNAL_PATH)


def test_parse_op_fails_on_missing_or_garbled_lines():
    full = op_output(operating_point())
    cut = "\n".join(line for line in full.splitlines() if "xmir_r" not in line or "[vdss]" not in line)
    with pytest.raises(MarginError, match="mir_r lacks vdss"):
        bench.parse_op(cut)
    with pytest.raises(MarginError, match="unreadable"):
        bench.parse_op(full.replace("[gm] = 2.0000000000e-05", "[gm] = 2.0e-05x", 1))
    with pytest.raises(MarginError, match="v\\(out\\)"):
        bench.parse_op(full.replace("v(out) = 1.65\n", ""))
    with pytest.raises(MarginError, match="nan"):
        bench.parse_op(full.replace("[gm] = 2.0000000000e-05", "[gm] = nan", 1))
    with pytest.raises(MarginError):
        bench.parse_op("")


def test_saturation_margin_is_vds_less_vdss_of_either_type():
    op = operating_point(sink_r={"vds": 0.29, "vdss": 0.21}, mir_r={"vds": -0.33, "vdss": -0.20})
    margins = bench.saturation_margins(op)
    assert margins["sink_r"] == pytest.approx(0.08)
    assert margins["mir_r"] == pytest.approx(0.13)


def test_least_margin_in_either_order_and_just_below_another():
    assert bench.least({"sink_l": 0.080, "sink_r": 0.078}) == ("sink_r", 0.078)
    assert bench.least({"sink_r": 0.078, "sink_l": 0.080}) == ("sink_r", 0.078)
    assert bench.least({"mir_r": 0.0780001, "sink_r": 0.078})[0] == "sink_r"
    with pytest.raises(MarginError):
        bench.least({})


def test_fold_ratio_takes_the_weaker_sink_in_either_order():
    for left, right in ((2.5e-6, 2.4e-6), (2.4e-6, 2.5e-6)):
        op = operating_point(tail={"ids": -2.0e-6}, sink_l={"ids": left}, sink_r={"ids": right})
        assert bench.fold_ratio(op) == pytest.approx(1.2)
    with pytest.raises(MarginError, match="tail"):
        bench.fold_ratio(operating_point(tail={"ids": 0.0}))


# loop gain
def write_response(path, dc_db, first, second, points=50):
    frequency = numpy.logspace(-1, 9, 10 * points + 1)
    gain = 10 ** (dc_db / 20) / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    rows = ["frequency gain phase"]
    rows += [f"{f:.10e} {20 * math.log10(abs(g)):.10e} {math.degrees(p):.10e}"
             for f, g, p in zip(frequency, gain, numpy.unwrap(numpy.angle(gain)))]
    path.write_text("\n".join(rows) + "\n")


def test_phase_margin_of_a_known_two_pole_response(tmp_path):
    # second pole at the gain-bandwidth product: by hand the crossing is at 0.786 of it, and the
    # margin 90 - atan(0.786) = 51.8 degrees
    path = tmp_path / "gain.txt"
    write_response(path, 80.0, 1e3, 1e7)
    ugf, margin = bench.loop_gain(path)
    assert ugf == pytest.approx(0.786 * 1e7, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_loop_gain_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(ota_bench.BenchError, match="no data"):
        bench.loop_gain(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency gain phase\n1 80 -90\n2 x -90\n3 70 -90\n")
    with pytest.raises(ota_bench.BenchError, match="unreadable"):
        bench.loop_gain(garbled)
    low = tmp_path / "low.txt"
    write_response(low, -10.0, 1e3, 1e7)
    with pytest.raises(measure.MeasureError, match="below 0 dB"):
        bench.loop_gain(low)


def test_load_names():
    assert bench.load_name(0.1e-12) == "0p1pf"
    assert bench.load_name(1e-12) == "1pf"
    assert bench.load_name(10e-12) == "10pf"


def test_hand_ugf():
    op = operating_point(in_p={"gm": 2 * math.pi * 10e-12 * 400e3})
    assert bench.hand_ugf(op, 10e-12) == pytest.approx(400e3)


# the bench against the hand estimate, schematic at tt
def test_ugf_into_10_pf_agrees_with_gm_over_c(tmp_path):
    needs_ngspice()
    corner = spice.corners()["tt"]
    cell = netlist.render("hoybq_ota", design.ROOT / "design" / "sizing.toml", design.ROOT / "cells")
    header = spice.corner_header(corner)
    vdd = float(corner["vdd"])
    ibias = ota_bench.unit_current()
    output = spice.run(bench.loop_deck("op", header, cell, vdd, ibias, 10e-12, bench.op_control()), tmp_path, "op")
    op, _ = bench.parse_op(output)
    spice.run(bench.loop_deck("gain", header, cell, vdd, ibias, 10e-12, bench.AC_CONTROL), tmp_path, "gain")
    ugf, _ = bench.loop_gain(tmp_path / "gain.txt")
    # 25 % is well inside a factor of 2
    assert ugf == pytest.approx(bench.hand_ugf(op, 10e-12), rel=0.25)


def test_six_cores_draw_six_core_currents_and_one_bias_leg(tmp_path):
    needs_ngspice()
    corner = spice.corners()["tt"]
    vdd = float(corner["vdd"])
    control = ["op", "let idd = -vdd#branch", "print idd"]
    supply = {}
    for cores, cell in ((1, "hoybq_ota"), (6, "hoybq_ota_x6")):
        text = netlist.render(cell, design.ROOT / "design" / "sizing.toml", design.ROOT / "cells")
        output = spice.run(bench.loop_deck(cell, spice.corner_header(corner), text, vdd, 0.5e-6, 1e-12, control,
                                           cell), tmp_path, cell)
        supply[cores] = spice.figures(output)["idd"]
    # the core's 5.0 uA and the bias leg's 1.5 uA, the unit current included, from the op by device
    core = (supply[6] - supply[1]) / 5
    assert core == pytest.approx(5.0e-6, rel=0.05)
    assert supply[1] - core == pytest.approx(1.53e-6, rel=0.05)


def test_unknown_corner_fails_in_one_line(capsys):
    assert bench.main(["--corner", "nocorner"]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1
    assert "signoff/hoybq.limits.toml" in error
    assert "tt, slow_cold, fast_hot" in error


def test_operating_points_of_a_position_of_two_cores(tmp_path):
    needs_ngspice()
    corner = spice.corners()["tt"]
    text = netlist.render("hoybq_ota_x2", design.ROOT / "design" / "sizing.toml", design.ROOT / "cells")
    results = bench.run_op(spice.corner_header(corner), text, float(corner["vdd"]), 0.5e-6, tmp_path,
                           "hoybq_ota_x2")
    assert results["low_out_v"] == pytest.approx(bench.LOW_OUT, abs=0.01)
    # the tail of two cores, the unit's 2.07 uA twice
    assert results["i_tail_ua"] == pytest.approx(4.14, rel=0.05)
    assert "low_saturation_margin_sink_r_mv" in results

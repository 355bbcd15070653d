import subprocess

import pytest

from conftest import needs_ngspice, saved_run
from hoybq.simulation import spice
from hoybq.simulation.spice import SimulationError


def test_figures_take_names_and_numbers_only():
    text = "gain = 80.5\nnote = n/a\nugf_hz = 3.5e+05\n  pm=  -1.5e1 \ngain = 81\n"
    assert spice.figures(text) == {"gain": 81.0, "ugf_hz": 3.5e5, "pm": -15.0}


def test_header_follows_the_corner():
    corner = spice.corners()["slow_cold"]
    header = spice.corner_header(corner)
    assert "cornerMOShv.lib mos_ss" in header
    assert "cornerRES.lib res_wcs" in header
    assert ".temp 0" in header
    with pytest.raises(SimulationError):
        spice.corner_header(dict(corner, process="nokit"))


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        spice.corner_header(spice.corners()["tt"])


def test_a_deck_with_an_error_fails(tmp_path):
    needs_ngspice()
    with pytest.raises(SimulationError):
        spice.run("* broken\nR1 a 0 1k\nX1 a b nosuchcell\n.op\n.end\n", tmp_path)


def test_a_failed_measure_fails(tmp_path):
    needs_ngspice()
    deck = "* measure\nV1 a 0 pulse(0 1 0 1u 1u 5u 10u)\nR1 a 0 1k\n.tran 0.1u 10u\n" \
           ".meas tran late when v(a)=5\n.end\n"
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path)


def test_a_good_deck_gives_its_figures(tmp_path):
    needs_ngspice()
    deck = "* divider\nV1 a 0 2\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    output = spice.run(deck, tmp_path)
    assert "v(b) = 1" in output.replace("1.000000e+00", "1")


# earlier runs
def test_earlier_run_of_the_same_deck_gives_its_output(tmp_path):
    saved_run(tmp_path, "* title\n.end\n", "gain = 80.5\n")
    assert spice.earlier_run("* title\n.end\n", tmp_path) == "gain = 80.5\n"


@pytest.mark.parametrize("deck, output, problem", [
    ("* title\n.end\n", None, "no earlier run deck"),
    ("* title\nR1 a 0 1k\n.end\n", "gain = 80.5\n", "deck differs"),
    ("* title\n.end\n", "Warning: stuck\ndoAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
])
def test_earlier_run_that_is_missing_other_or_failed_is_refused(tmp_path, deck, output, problem):
    if output is not None:
        saved_run(tmp_path, "* title\n.end\n", output)
    with pytest.raises(SimulationError, match=problem):
        spice.earlier_run(deck, tmp_path)


def test_earlier_run_refuses_a_run_that_exited_with_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(spice.shutil, "which", lambda name: "/usr/bin/ngspice")
    monkeypatch.setattr(spice.subprocess, "run", lambda *arguments, **keywords: subprocess.CompletedProcess(
        arguments, 3, "v(b) = 1\n", ""))
    with pytest.raises(SimulationError, match="ngspice exit 3"):
        spice.run("* title\n.end\n", tmp_path)
    with pytest.raises(SimulationError, match="ngspice exit 3"):
        spice.earlier_run("* title\n.end\n", tmp_path)


def test_a_run_cut_off_leaves_no_earlier_output_for_its_deck(tmp_path, monkeypatch):
    saved_run(tmp_path, "* old deck\n.end\n", "gain = 80.5\n")

    def cut_off(*arguments, **keywords):
        raise KeyboardInterrupt

    monkeypatch.setattr(spice.shutil, "which", lambda name: "/usr/bin/ngspice")
    monkeypatch.setattr(spice.subprocess, "run", cut_off)
    with pytest.raises(KeyboardInterrupt):
        spice.run("* new deck\n.end\n", tmp_path)
    with pytest.raises(SimulationError, match="no earlier run deck"):
        spice.earlier_run("* new deck\n.end\n", tmp_path)

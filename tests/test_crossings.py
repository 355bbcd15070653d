import os
import pathlib
import re

import pytest

from conftest import one_line
from hoybq.simulation import crossings

CONDITIONS = [{"name": "tt_27C", "base": "tt", "temp": 27}, {"name": "tt_85C", "base": "tt", "temp": 85}]


def fake_run(job):
    """Stands in for the bias bench: leaves its process id in the job's folder and returns two errors."""
    corner, seed, _, _, folder = job
    pathlib.Path(folder).mkdir(parents=True)
    (pathlib.Path(folder) / "pid").write_text(str(os.getpid()))
    return corner["base"], corner["temp"], seed, [1.25, -0.5 * corner["temp"] / 27]


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    # the real bench takes minutes over 21 conditions; workers are forked, so they inherit both stubs
    monkeypatch.setattr(crossings, "conditions", lambda *args, **kwargs: CONDITIONS)
    monkeypatch.setattr(crossings, "one_run", fake_run)
    netlist = tmp_path / "bias.spice"
    netlist.write_text("* not read by the stub\n")
    return ["--netlist", str(netlist), "--dir", str(tmp_path / "runs")], tmp_path / "runs"


def folders(runs):
    return sorted(path.name for path in runs.iterdir()) if runs.exists() else []


@pytest.mark.parametrize("arguments, pattern", [
    (["--samples", "-1"], r"--samples must be 0 or more"),
    (["--workers", "0"], r"--workers 1 or more"),
], ids=["samples -1", "workers 0"])
def test_bad_counts_fail_in_one_line(stubbed, capsys, arguments, pattern):
    common, runs = stubbed
    assert crossings.main(common + arguments) == 1
    one_line(capsys.readouterr().err, r"^hoybq\.simulation\.crossings: .*" + pattern)
    assert folders(runs) == []


def test_no_samples_runs_the_nominal_once(stubbed, capsys):
    common, runs = stubbed
    assert crossings.main(common + ["--samples", "0"]) == 0
    assert folders(runs) == ["tt_27C_nominal", "tt_85C_nominal"]
    out = capsys.readouterr().out
    assert re.search(r"^tt\s+27\s+-0\.50\s+1\.25$", out, re.M)
    assert re.search(r"^tt\s+85\s+-1\.57\s+1\.25$", out, re.M)
    pids = {(runs / name / "pid").read_text() for name in folders(runs)}
    assert str(os.getpid()) not in pids


def test_one_worker_runs_every_sample(stubbed, capsys):
    common, runs = stubbed
    assert crossings.main(common + ["--samples", "2", "--workers", "1"]) == 0
    assert folders(runs) == ["tt_27C_1", "tt_27C_2", "tt_85C_1", "tt_85C_2"]
    pids = {(runs / name / "pid").read_text() for name in folders(runs)}
    assert len(pids) == 1 and str(os.getpid()) not in pids
    assert len(re.findall(r"^tt\s", capsys.readouterr().out, re.M)) == 2

import pytest

from hoybq import clock, design

SPEC = design.ROOT / "specs" / "voiceband.toml"
GOOD = {"duty_least": 0.45, "duty_most": 0.55, "gap_us": 0.2, "edge_ns": 20}


def written(tmp_path, **fields):
    values = dict(GOOD, **fields)
    path = tmp_path / "clock.toml"
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items() if value is not None))
    return path


def test_the_committed_clock_takes_its_period_from_the_specification():
    timing = clock.load()
    assert timing.period == pytest.approx(1 / 32000.0, rel=1e-12)
    assert (timing.duty_least, timing.duty_most) == (0.45, 0.55)
    assert timing.gap == pytest.approx(0.2e-6) and timing.edge == pytest.approx(20e-9)
    assert timing.phase(0.45) == pytest.approx(0.45 * 31.25e-6 - 0.4e-6)


def test_the_period_follows_the_specification(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text(SPEC.read_text().replace("clock_hz = 32000.0", "clock_hz = 16000.0"))
    assert clock.load(spec, written(tmp_path)).period == pytest.approx(62.5e-6)


def test_equal_duty_limits_load(tmp_path):
    timing = clock.load(SPEC, written(tmp_path, duty_least=0.5, duty_most=0.5))
    assert timing.duty_least == timing.duty_most == 0.5


@pytest.mark.parametrize("fields, pattern", [
    ({"duty_least": 0.5501}, r"duty_least and duty_most must rise"),
    ({"duty_most": 1.0}, r"duty_least and duty_most must rise and stay under 1"),
    ({"duty_least": 0.0}, r"'duty_least' must be positive"),
    ({"gap_us": -0.2}, r"'gap_us' must be positive"),
    ({"edge_ns": 200.001}, r"edges of 200\.001 ns are longer than the 0\.2 us gap"),
    ({"gap_us": 7.1}, r"a gap of 7.1 us leaves no phase at duty 0\.45"),
    ({"edge_ns": None}, r"missing field 'edge_ns'"),
    ({"gap": 0.2}, r"unknown field 'gap'"),
    ({"duty_least": '"0.45"'}, r"'duty_least' must be float"),
])
def test_a_bad_clock_file_is_refused(tmp_path, fields, pattern):
    with pytest.raises(design.DesignError, match=pattern):
        clock.load(SPEC, written(tmp_path, **fields))


def test_an_edge_as_long_as_the_gap_loads(tmp_path):
    assert clock.load(SPEC, written(tmp_path, edge_ns=200)).edge == pytest.approx(200e-9)


def test_a_missing_or_garbled_clock_file_is_refused(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        clock.load(SPEC, tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("duty_least = = 0.45\n")
    with pytest.raises(design.DesignError, match="garbled.toml"):
        clock.load(SPEC, garbled)

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

# each planted break in tests/cases/probes and the test that must fail on it
PROBES = {
    "cascade_doubles_every_capacitor": "tests/test_fleischer_laker.py::test_equal_peaks_do_not_give_table4",
    "ktc_weights_scaled": "tests/test_allocate.py::test_ktc_weights_by_hand",
    "integrator_model_doubled": "tests/test_noise_transient.py::test_tolerance_rejects_a_model_off_by_two",
    "integrator_model_takes_one_capacitor":
        "tests/test_allocate.py::test_ktc_model_of_a_damped_integrator_agrees_with_the_hand_calculation",
    "no_command_lists_nothing": "tests/test_optimise.py::test_command_line_dispatch",
    "reference_conjugated": "tests/test_tones.py::test_reference_phase_of_a_small_low_pass_by_hand",
    "phase_load_without_feedback": "tests/test_positions.py::test_phase_loads_of_a_small_cascade_by_hand",
    "ota_noise_without_direct_term": "tests/test_noise_model.py::test_first_ota_share_by_hand",
    "own_output_capacitance_dropped": "tests/test_chain_model.py::"
                                      "test_every_ota_carries_its_cells_own_capacitance_on_its_output_and_inverting_input",
}
SKIPPED = shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache")


def test_every_probe_is_listed():
    assert sorted(path.stem for path in (CASES / "probes").glob("*.patch")) == sorted(PROBES)


@pytest.mark.parametrize("probe", sorted(PROBES))
def test_the_test_fails_on_its_probe(tmp_path, probe):
    patch = CASES / "probes" / f"{probe}.patch"
    assert patch.read_text().startswith("Deliberate test bug, never applied to the product:")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=SKIPPED)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", PROBES[probe]], cwd=copy,
                         capture_output=True, text=True)
    assert run.returncode == 1 and "1 failed" in run.stdout, run.stdout[-2000:]

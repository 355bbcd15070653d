import importlib.util
import os
import pathlib
import re
import shutil
import sys

# one thread and AVX2 kernels for numpy's libraries, before any test module loads numpy, as hoybq asks for
# itself
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["NPY_DISABLE_CPU_FEATURES"] = "X86_V4 AVX512_ICL AVX512_SPR"
os.environ["OPENBLAS_CORETYPE"] = "Haswell"

import pytest  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cases():
    return CASES


def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the simulation tests cannot run")


def one_line(text, pattern):
    """stderr of an entry point that failed: one line, matching pattern, and no traceback."""
    lines = [line for line in text.splitlines() if line.strip()]
    assert len(lines) == 1, text
    assert "Traceback" not in text
    assert re.search(pattern, lines[0]), lines[0]


def saved_run(folder, deck, output, name="deck"):
    """The files that spice.run leaves of a run: its deck and ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / f"{name}.out").write_text(output)


# design files with one edit, for bad-input cases
def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def changed(path, old, new, count=1):
    text = path.read_text()
    assert old in text, old
    return text.replace(old, new, count)


def load_bench(name):
    """A script under benches/ as a module, for its functions."""
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

import importlib
import os
import pkgutil
import subprocess
import sys

import pytest

import hoybq
from conftest import ROOT, one_line

# the packages, which python itself refuses to run, and the command dispatcher
DISPATCHERS = ("hoybq", "hoybq.__main__", "hoybq.flow", "hoybq.simulation")


def modules():
    """Every module of the package, by name."""
    found = ["hoybq"]
    for info in pkgutil.walk_packages(hoybq.__path__, "hoybq."):
        found.append(info.name)
    return sorted(found)


# python -m on every module
@pytest.mark.parametrize("module", modules())
def test_every_module_refuses_an_argument_in_one_line(module, tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", module, "foo"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
    one_line(result.stderr, r"\S")
    if module not in DISPATCHERS and not hasattr(importlib.import_module(module), "main"):
        assert result.returncode == 2
        one_line(result.stderr, rf"^{module}: a library module with no command line")
    assert list(tmp_path.iterdir()) == []

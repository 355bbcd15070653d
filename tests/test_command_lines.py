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


# --help on every command line
COMMANDS = ["hoybq.flow.optimise", "hoybq.flow.check", "hoybq.flow.allocate", "hoybq.flow.tables", "hoybq.netlist",
            "hoybq.symbol",
            "hoybq.simulation.bias_bench", "hoybq.simulation.bias_hand", "hoybq.simulation.crossings",
            "hoybq.simulation.merge", "hoybq.simulation.ota_bench", "benches.chain", "benches.ota_margins",
            "benches.sc_integrator", "benches.tones", "benches.ota_capacitance"]


class Built(Exception):
    pass


def parser_of(module, monkeypatch):
    """The parser that a command's main builds, caught as it parses."""
    from hoybq import cli
    caught = []

    def parse(self, *arguments, **options):
        caught.append(self)
        raise Built

    monkeypatch.setattr(cli.Parser, "parse_args", parse)
    if module.startswith("benches."):
        monkeypatch.syspath_prepend(str(ROOT / "benches"))
        module = module.split(".", 1)[1]
    try:
        importlib.import_module(module).main([])
    except Built:
        pass
    assert len(caught) == 1, module
    return caught[0]


def present(module):
    name = module.split(".", 1)[1] if module.startswith("benches.") else None
    return name is None or (ROOT / "benches" / f"{name}.py").is_file()


@pytest.mark.parametrize("module", [module for module in COMMANDS if present(module)])
def test_every_option_has_a_help_line(module, monkeypatch):
    parser = parser_of(module, monkeypatch)
    bare = [action.option_strings or [action.dest] for action in parser._actions if not action.help]
    assert bare == []


def test_a_parser_with_a_bare_option_is_found(monkeypatch):
    from hoybq import cli
    parser = cli.Parser(prog="bare")
    parser.add_argument("--named", help="has one")
    parser.add_argument("--bare")
    assert [action.option_strings for action in parser._actions if not action.help] == [["--bare"]]


@pytest.mark.parametrize("command", [["bin/hoybq", "optimise", "--help"], ["bin/hoybq", "allocate", "--help"],
                                     ["bin/hoybq", "check", "--help"]], ids=["optimise", "allocate", "check"])
def test_help_describes_every_argument(command):
    result = subprocess.run(["sh", *command], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0 and result.stderr == ""
    assert "default build/design/" in " ".join(result.stdout.split())

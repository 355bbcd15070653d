import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

from hoybq import cli, design

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
LIMITS = design.ROOT / "signoff" / "hoybq.limits.toml"

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / MODELS).is_dir():
        raise SimulationError(f"PDK_ROOT={root!r} holds no {MODELS}")
    return pathlib.Path(root)


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "wcs", "bcs")


def corners(limits=LIMITS):
    table = design.load(limits)
    result = {}
    for entry in table.get("corner", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise SimulationError(f"{design.shown(limits)}: a [[corner]] has no name")
        result[entry["name"]] = dict(entry, limits=design.shown(limits))
    if not result:
        raise SimulationError(f"{design.shown(limits)}: no corners")
    return result


def corner(name, limits=LIMITS):
    found = corners(limits)
    if name not in found:
        raise SimulationError(f"{design.shown(limits)}: no corner {name!r}, known: {', '.join(found)}")
    return found[name]


def number(value, where, field):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise SimulationError(f"{where}: {field} must be a number, not {value!r}")
    try:
        result = float(value)
    except ValueError:
        raise SimulationError(f"{where}: {field} must be a number, not {value!r}") from None
    if not math.isfinite(result):
        raise SimulationError(f"{where}: {field} must be a finite number, not {value!r}")
    return result


# the range that the kit's model files state
TEMPERATURES = (-40.0, 125.0)


def checked(corner):
    """(process, passives, temp, vdd) of a corner, refused before anything runs where a field is wrong."""
    where = f"{corner.get('limits', 'corner')} corner {corner.get('name')!r}"
    process = corner.get("process", "tt")
    if process not in PROCESSES:
        raise SimulationError(f"{where}: process must be one of {', '.join(PROCESSES)}, not {process!r}")
    passive = {}
    for field in ("res", "cap"):
        passive[field] = corner.get(field, "typ")
        if passive[field] not in PASSIVES:
            raise SimulationError(f"{where}: {field} must be one of {', '.join(PASSIVES)}, "
                                  f"not {passive[field]!r}")
    temp = number(corner.get("temp"), where, "temp")
    if not TEMPERATURES[0] <= temp <= TEMPERATURES[1]:
        raise SimulationError(f"{where}: temp = {temp:g} C lies outside the models' "
                              f"{TEMPERATURES[0]:g} to {TEMPERATURES[1]:g} C")
    vdd = number(corner.get("vdd"), where, "vdd")
    if not vdd > 0:
        raise SimulationError(f"{where}: vdd must be positive, not {vdd:g}")
    return process, passive, temp, vdd


def corner_header(corner, seed=None):
    """Model and condition lines for one corner, as the sign-off header gives them. A seed (1 or more)
    loads the kit's mismatch sections and draws that sample."""
    where = f"{corner.get('limits', 'corner')} corner {corner.get('name')!r}"
    process, passive, temp, vdd = checked(corner)
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise SimulationError(f"{where}: a mismatch seed must be a whole number of at least 1, not {seed!r}")
    models = pdk_root() / MODELS
    end = "" if seed is None else "_mismatch"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {models}/cornerMOShv.lib mos_{process}{end}",
        f".lib {models}/cornerRES.lib res_{passive['res']}{end}",
        f".lib {models}/cornerCAP.lib cap_{passive['cap']}{end}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    osdi = pdk_root() / OSDI
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI_FILES]
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="deck"):
    """Run one batch ngspice deck in its own folder, one thread, and return its output."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path, saved = folder / f"{name}.sp", folder / f"{name}.out"
    # the output of an earlier run goes before the new deck is written, so that a run cut off before it
    # saves its own leaves no output for earlier_run() to take as this deck's
    saved.unlink(missing_ok=True)
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    # a failed exit is kept in the saved output, so that earlier_run() refuses it as well
    saved.write_text(output if result.returncode == 0 else f"{output}\nerror: ngspice exit {result.returncode}\n")
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exit {result.returncode}\n{tail(output)}")
    return complete(output, path)


def complete(output, path):
    """ngspice's output, or SimulationError on the first line that reports a failed run."""
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered \
                or "timestep too small" in lowered or "failed" in lowered and "meas" in lowered:
            raise SimulationError(f"{path}: {line.strip()}")
    return output


def earlier_run(deck, folder, name="deck"):
    """The output of a run that run() made earlier in folder from exactly this deck, checked as run() checks
    it."""
    folder = pathlib.Path(folder)
    path, saved = folder / f"{name}.sp", folder / f"{name}.out"
    if not path.is_file() or not saved.is_file():
        raise SimulationError(f"{folder}: no earlier run {name} to read")
    if path.read_text() != deck:
        raise SimulationError(f"{path}: the earlier run's deck differs from the one this bench writes")
    return complete(saved.read_text(), path)


def tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])


def figures(output):
    """Every 'name = number' line, the last value of a name winning."""
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


if __name__ == "__main__":
    sys.exit(cli.library("hoybq.simulation.spice"))

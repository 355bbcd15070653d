import os
import pathlib
import re
import shutil
import subprocess

from hoybq import design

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


def corners(limits=LIMITS):
    table = design.load(limits)
    result = {}
    for entry in table.get("corner", []):
        result[entry["name"]] = entry
    if not result:
        raise SimulationError(f"{limits}: no corners")
    return result


def corner_header(corner):
    """Model and condition lines for one corner, as the sign-off header gives them."""
    models = pdk_root() / MODELS
    process = corner.get("process", "tt")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SimulationError(f"corner {corner.get('name')}: unknown process {process!r}")
    passive = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}
    res = passive[corner.get("res", "typ")]
    cap = passive[corner.get("cap", "typ")]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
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
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exit {result.returncode}\n{tail(output)}")
    for line in output.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered \
                or "timestep too small" in lowered or "failed" in lowered and "meas" in lowered:
            raise SimulationError(f"{path}: {line.strip()}")
    return output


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

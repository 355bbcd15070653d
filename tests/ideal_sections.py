"""Fleischer-Laker sections with ideal switches and amplifiers, for ngspice decks of the tests."""
import os
import subprocess

import numpy

from hoybq.flow.fleischer_laker import BRANCHES

CLOCK = 32e3
PERIOD = 1 / CLOCK
GAP = 0.5e-6
EDGE = 5e-9
GAIN = 1e7
SWITCH_MODEL = ".model ideal sw vt=0.5 vh=0.1 ron=100 roff=1e12"

GROUNDS = ("vg1", "vg2")
OUTPUTS = ("v1", "out")


class DeckError(Exception):
    pass


def clock_lines():
    """Two non-overlapping phases, phase 1 from GAP to PERIOD / 2 - GAP, phase 2 half a period later."""
    high = PERIOD / 2 - 2 * GAP - EDGE
    return [
        f"Vphi1 phi1 0 pulse(0 1 {GAP:g} {EDGE:g} {EDGE:g} {high:g} {PERIOD:g})",
        f"Vphi2 phi2 0 pulse(0 1 {PERIOD / 2 + GAP:g} {EDGE:g} {EDGE:g} {high:g} {PERIOD:g})",
    ]


def section_lines(section, caps, unit, source="held", series=None):
    """Capacitors (caps in units of `unit` farads), switches and both amplifiers of one section, whose
    input branches take the node `source`. series maps a capacitor name to a function of two nodes that
    gives the lines of a source to place between the capacitor's right plate and its right end."""
    def node(terminal):
        return {"0": "0", "in": source}.get(terminal, f"{section}_{terminal}")

    lines = []
    for name, plates in BRANCHES.items():
        if caps[name] == 0:
            continue
        ends = []
        for side in (0, 1):
            terminals = {plates[phase][side] for phase in (0, 1)}
            if len(terminals) == 1:
                ends.append(node(terminals.pop()))
                continue
            plate = f"{section}_{name.lower()}{'lr'[side]}"
            for phase in (0, 1):
                lines.append(f"S{section}_{name}{'lr'[side]}{phase + 1} {plate} {node(plates[phase][side])} "
                             f"phi{phase + 1} 0 ideal")
            ends.append(plate)
        if series and name in series:
            inner = f"{section}_{name.lower()}n"
            lines.append(f"C{section}_{name} {ends[0]} {inner} {caps[name] * unit:.6g}")
            lines += series[name](inner, ends[1])
        else:
            lines.append(f"C{section}_{name} {ends[0]} {ends[1]} {caps[name] * unit:.6g}")
    lines += [
        f"E{section}_1 {section}_v1 0 0 {section}_vg1 {GAIN:g}",
        f"E{section}_2 {section}_out 0 0 {section}_vg2 {GAIN:g}",
    ]
    return lines


def run(text, folder, name="fl"):
    """Run one deck in its own folder with one thread and return ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    for line in output.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in ("error", "fatal", "singular", "too small", "aborted")):
            raise DeckError(f"{folder / f'{name}.sp'}: {line.strip()}")
    if result.returncode != 0:
        raise DeckError(f"{folder / f'{name}.sp'}: ngspice exit {result.returncode}")
    return output


def read_wrdata(path, columns):
    """Time and `columns` vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise DeckError(f"{path}: not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or len(lines[0].split()) != columns + 1:
        raise DeckError(f"{path}: no header of {columns + 1} names and data")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != columns + 1 or not numpy.all(numpy.isfinite(row)):
            raise DeckError(f"{path}:{number}: unparsed line {line.strip()!r}")
        rows.append(row)
    data = numpy.array(rows)
    if numpy.any(numpy.diff(data[:, 0]) < 0):
        raise DeckError(f"{path}: time goes back")
    return data

"""The filter specification: clock, amplitude mask, delay targets and the sections with their starting K(p)."""
import dataclasses
import sys

from hoybq import cli, design

SECTION_TYPES = ("allpass", "bandpass", "elliptic")
COEFFICIENTS = ("a", "b", "c", "d", "e")
FIELDS = ("clock_hz", "delay_tolerance_us", "unit_hz", "mask", "delay", "section")
SECTION_FIELDS = ("name", "type", *COEFFICIENTS)


@dataclasses.dataclass
class Specification:
    clock_hz: float
    delay_tolerance_us: float
    unit_hz: float
    mask: list  # (hz, min_db or None, max_db or None)
    delays: list  # (hz, us)
    sections: list  # {name, type, a, b, c, d, e}

    @property
    def period(self):
        return 1.0 / self.clock_hz


def _positive(table, key, where):
    return design.require_positive(table, key, where)


def structure_error(section):
    """Why a section's coefficients break its type's structure, or ''."""
    kind, a, b, c, d, e = (section[key] for key in ("type", *COEFFICIENTS))
    if kind == "allpass" and not (c == 1 and e == -a and d == b):
        return "an all-pass section needs c = 1, e = -a and d = b"
    if kind == "bandpass" and not (c == 0 and d == 0):
        return "a band-pass section needs c = 0 and d = 0"
    if kind == "elliptic" and e != 0:
        return "an elliptic section needs e = 0"
    if not (a > 0 and b > 0):
        return "a and b must be positive for a stable section"
    return ""


def load(path):
    table = design.load(path)
    where = design.shown(path)
    design.only(table, FIELDS, where)
    spec = Specification(
        clock_hz=_positive(table, "clock_hz", where),
        delay_tolerance_us=_positive(table, "delay_tolerance_us", where),
        unit_hz=_positive(table, "unit_hz", where),
        mask=[], delays=[], sections=[])
    for index, entry in enumerate(_entries(table, "mask", where)):
        here = f"{where} [[mask]] {index + 1}"
        design.only(entry, ("hz", "min_db", "max_db"), here)
        hz = _below_half_clock(entry, spec, here)
        bounds = [design.require(entry, key, float, here) if key in entry else None for key in ("min_db", "max_db")]
        if bounds == [None, None]:
            raise design.DesignError(f"{here}: needs min_db, max_db or both")
        if None not in bounds and not bounds[0] < bounds[1]:
            raise design.DesignError(f"{here}: min_db must lie below max_db")
        spec.mask.append((hz, *bounds))
    for index, entry in enumerate(_entries(table, "delay", where)):
        here = f"{where} [[delay]] {index + 1}"
        design.only(entry, ("hz", "us"), here)
        spec.delays.append((_below_half_clock(entry, spec, here), _positive(entry, "us", here)))
    spec.sections = sections(table, where)
    return spec


def _below_half_clock(entry, spec, here):
    """A frequency of the mask or the delays, where the sampled response is defined."""
    hz = _positive(entry, "hz", here)
    if not hz < spec.clock_hz / 2:
        raise design.DesignError(f"{here}: hz = {hz:g} lies at or above half the clock ({spec.clock_hz / 2:g} Hz)")
    return hz


def sections(table, where):
    """The [[section]] entries of a specification or a coefficients file, each with its type's structure."""
    found = []
    for index, entry in enumerate(_entries(table, "section", where)):
        here = f"{where} [[section]] {index + 1}"
        design.only(entry, SECTION_FIELDS, here)
        section = {"name": design.require(entry, "name", str, here), "type": design.require(entry, "type", str, here)}
        if section["type"] not in SECTION_TYPES:
            raise design.DesignError(f"{here}: type must be one of {', '.join(SECTION_TYPES)}, not {section['type']!r}")
        for key in COEFFICIENTS:
            section[key] = design.require(entry, key, float, here)
        if problem := structure_error(section):
            raise design.DesignError(f"{here} ({section['name']}): {problem}")
        found.append(section)
    return found


def _entries(table, key, where):
    entries = table.get(key)
    if not isinstance(entries, list) or not entries:
        raise design.DesignError(f"{where}: missing [[{key}]] entries")
    return entries


if __name__ == "__main__":
    sys.exit(cli.library("hoybq.flow.specification"))

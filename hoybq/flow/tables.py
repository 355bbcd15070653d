"""Tables of the design notes from the design files, one reStructuredText file each, which the notes include."""
import math
import pathlib
import sys

from hoybq import cli, design
from hoybq.flow import allocate, check, noise, specification
from hoybq.flow import fleischer_laker as fl

PROG = "hoybq.flow.tables"
DAMPING = ("E", "F")
SOURCE_LABELS = {
    "kT/C": "kT/C of the switched capacitors",
    "OTA": "OTA cores",
    "vcm": "VCM divider and buffer (plan's estimate)",
    "hold": "input hold (its sampling capacitors and OTA)",
    "total": "total (RSS)",
}
# reStructuredText's inline markup, which a name from a design file must not start
MARKUP = "\\*`|_"


# reading
def pair(entry, field, here, allowed, said):
    """The two values of a field, one for each phase, each of which allowed() must accept."""
    values = entry.get(field)
    if (not isinstance(values, list) or len(values) != 2
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values)):
        raise design.DesignError(f"{here}: {field} must be two numbers, one for each phase, not {values!r}")
    if not all(allowed(value) for value in values):
        raise design.DesignError(f"{here}: {field} must be {said}, not {values!r}")
    return [float(value) for value in values]


def whole(entry, field, here, least):
    value = design.require(entry, field, int, here)
    if value < least:
        raise design.DesignError(f"{here}: field '{field}' must be at least {least}, not {value}")
    return value


def cell(entry, here):
    """(units, fF, whole cells, fraction in um or None) of one capacitor."""
    count = whole(entry, "cells", here, 0)
    fraction = design.require(entry, "fraction_um", list, here)
    if fraction and (len(fraction) != 2 or not all(isinstance(side, (int, float)) and not isinstance(side, bool)
                                                   and side > 0 for side in fraction)):
        raise design.DesignError(f"{here}: fraction_um must be [] or two positive sides, not {fraction!r}")
    if not count and not fraction:
        raise design.DesignError(f"{here}: no whole cell and no fraction")
    return (design.require_positive(entry, "units", here), design.require_positive(entry, "ff", here), count,
            fraction or None)


def read_capacitors(path):
    """The capacitors file, with every field that a table shows held to its type and range."""
    table = allocate.read(path)
    where = design.shown(path)
    for corner in ("tt", "fast_hot"):
        here = f"{where} [noise_uvrms.{corner}]"
        sources = design.require(design.require(table, "noise_uvrms", dict, where), corner, dict, here)
        for source in allocate.NOISE_SOURCES:
            design.require_positive(sources, source, here)
    hold = design.require(table, "hold", dict, where)
    for field in allocate.HOLD_FIELDS:
        design.require_positive(hold, field, f"{where} [hold]")

    for index, entry in enumerate(table["section"], 1):
        here = f"{where} [[section]] {index}"
        if entry["position"] != index:
            raise design.DesignError(f"{here}: position is {entry['position']}, but the sections must come in "
                                     f"cascade order")
        damping = entry["damping"]
        if damping not in DAMPING:
            raise design.DesignError(f"{here}: damping must be E or F, not {damping!r}")
        other = DAMPING[1 - DAMPING.index(damping)]
        if damping not in entry or other in entry:
            raise design.DesignError(f"{here}: damping {damping} needs capacitor {damping} and no {other}")
        for name in fl.NAMES:
            if name in entry:
                cell(entry[name], f"{here}, capacitor {name}")

    positions = table.get("ota")
    if not isinstance(positions, list) or not positions:
        raise design.DesignError(f"{where}: missing [[ota]] entries")
    for index, entry in enumerate(positions, 1):
        here = f"{where} [[ota]] {index}"
        design.require(entry, "position", str, here)
        for field in ("c_leff_pf", "step_v", "settle_us"):
            design.require_positive(entry, field, here)
        beta = design.require_positive(entry, "beta", here)
        if beta > 1:
            raise design.DesignError(f"{here}: field 'beta' must be at most 1, not {beta!r}")
        pair(entry, "c_load_pf", here, lambda value: value >= 0, "at least 0")
        pair(entry, "beta_phase", here, lambda value: 0 < value <= 1, "above 0 and at most 1")
        pair(entry, "charge_pc", here, lambda value: value >= 0, "at least 0")
        for field in ("units", "settle_units", "noise_units"):
            whole(entry, field, here, 1)
        if design.require(entry, "settle_error_pct", float, here) < 0:
            raise design.DesignError(f"{here}: field 'settle_error_pct' is negative")
    return table


# formatting
def text(value):
    """A name from a design file as plain text."""
    return "".join(f"\\{char}" if char in MARKUP else char for char in str(value))


def hyphenated(name):
    return f"{name[:-4]}-pass" if name.endswith("pass") and len(name) > 4 else name


def ratio(value, digits):
    """A unit ratio or feedback factor, with an exact 1 as 1."""
    return "1" if value == 1 else f"{value:.{digits}f}"


def list_table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for index, item in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {item}".rstrip())
    return lines


def generated(sources, lines):
    names = " and ".join(design.shown(path) for path in sources)
    return "\n".join([f".. generated by {PROG} from {names}, do not edit", "", *lines]) + "\n"


# tables
def section_table(entry):
    units = entry["unit_ff"]
    caption = (f"{entry['position']}. {text(hyphenated(entry['name']).capitalize())}, {entry['damping']}-type, "
               f"units of {units[0]:.0f} and {units[1]:.0f} fF")
    rows = []
    for name in fl.NAMES:
        if name not in entry:
            continue
        value, femtofarads, count, fraction = cell(entry[name], name)
        cells = f"{count} + {fraction[0]:.3f} x {fraction[1]:.3f} um" if fraction else str(count)
        rows.append([name, ratio(value, 4), f"{femtofarads:.0f}", cells])
    return list_table(caption, ["capacitor", "units", "fF", "cells"], rows)


def positions_table(table):
    caption = ("OTA positions (``design/capacitors.toml``), sN.1 is V1 and sN.2 is Vo of the section at "
               "position N")
    header = ["position", "C_Leff (pF)", "beta", "phase 1: C_L (pF), beta", "phase 2: C_L (pF), beta",
              "charge, phase 1 / 2 (pC)", "step (V)", "cores for settling", "cores",
              "chain model: settling (us), error (%)"]
    rows = []
    for entry in table["ota"]:
        phases = [f"{load:.2f}, {ratio(beta, 3)}" for load, beta in zip(entry["c_load_pf"], entry["beta_phase"])]
        rows.append([text(entry["position"]), f"{entry['c_leff_pf']:.2f}", ratio(entry["beta"], 3), *phases,
                     " / ".join(f"{charge:.2f}" for charge in entry["charge_pc"]), f"{entry['step_v']:.3f}",
                     str(entry["settle_units"]), str(entry["units"]),
                     f"{entry['settle_us']:.2f}, {entry['settle_error_pct']:.3f}"])
    return list_table(caption, header, rows)


def noise_table(table):
    low, high = (hz / 1e3 for hz in noise.BAND_HZ)
    caption = f"Noise at OUT, {low:g} to {high:g} kHz, by source (uVrms, ``design/capacitors.toml``)"
    found = table["noise_uvrms"]
    rows = [[SOURCE_LABELS[source], f"{found['tt'][source]:.1f}", f"{found['fast_hot'][source]:.1f}"]
            for source in allocate.NOISE_SOURCES]
    return list_table(caption, ["source", "tt", "fast_hot"], rows)


def hold_table(table):
    hold, found = table["hold"], table["noise_uvrms"]
    rows = [
        ["sampling capacitor, each of two", f"{hold['sample_ff']:.0f} fF, one cell of {hold['side_um']:.3f} um"],
        ["MIM area with dummy strips", f"{hold['area_um2']:.0f} um²"],
        ["kT/C at OUT, fast_hot", f"{hold['ktc_uvrms']:.2f} uVrms"],
        ["OTA (one core) at OUT, fast_hot", f"{hold['ota_uvrms']:.2f} uVrms"],
        ["total at OUT, fast_hot and tt", f"{found['fast_hot']['hold']:.2f} and {found['tt']['hold']:.2f} uVrms"],
    ]
    return list_table("Input hold (``design/capacitors.toml``)", ["figure", "value"], rows)


def section_noise_table(table, clock_hz):
    caption = ("kT/C noise of each section alone in its output sampled once a period, by section_parts, "
               "fast_hot (uVrms)")
    rows = []
    for (name, caps, units_ff), entry in zip(allocate.capacitors(table), table["section"]):
        power = noise.section_sample_power(caps, units_ff, clock_hz, allocate.FAST_HOT["temp_c"],
                                           allocate.FAST_HOT["cap_scale"])
        rows.append([text(hyphenated(name)), entry["damping"], f"{math.sqrt(power) * 1e6:.2f}"])
    return list_table(caption, ["section", "damping", "section_parts"], rows)


def coefficients_table(sections, unit_hz, spec):
    starts = {section["name"]: section for section in spec.sections}
    caption = (f"Coefficients, normalised to {unit_hz:g} Hz (``design/coefficients.toml``), with the paper's "
               f"Table 2 start in parentheses")
    rows = []
    for section in sections:
        start = starts.get(section["name"])
        if start is None:
            raise design.DesignError(f"the specification has no section {section['name']!r}")
        label = ("elliptic " if section["type"] == "elliptic" else "") + hyphenated(section["name"])
        values = [f"{section[key]:g}" if section[key] == start[key] else f"{section[key]:.3f} ({start[key]:g})"
                  for key in specification.COEFFICIENTS]
        rows.append([text(label), *values])
    return list_table(caption, ["section", *specification.COEFFICIENTS], rows)


def tables(capacitors_path, coefficients_path, spec_path):
    """{file name: text} of every table."""
    table = read_capacitors(capacitors_path)
    spec = specification.load(spec_path)
    _, unit_hz, sections = check.load_coefficients(coefficients_path)
    found = {f"section_{entry['position']}.rst": generated([capacitors_path], section_table(entry))
             for entry in table["section"]}
    found["positions.rst"] = generated([capacitors_path], positions_table(table))
    found["noise.rst"] = generated([capacitors_path], noise_table(table))
    found["hold.rst"] = generated([capacitors_path], hold_table(table))
    found["section_noise.rst"] = generated([capacitors_path, spec_path], section_noise_table(table, spec.clock_hz))
    found["coefficients.rst"] = generated([coefficients_path, spec_path], coefficients_table(sections, unit_hz, spec))
    return found


def main(argv=None):
    parser = cli.Parser(prog=PROG, description="Write the tables of the design notes from the design files.")
    parser.add_argument("--out", required=True, help="folder for the tables (doc/generated for the notes)")
    parser.add_argument("--capacitors", default="design/capacitors.toml",
                        help="capacitors, OTA positions and noise of the allocation (default %(default)s)")
    parser.add_argument("--coefficients", default="design/coefficients.toml",
                        help="optimised coefficients of the sections (default %(default)s)")
    parser.add_argument("--spec", default="specs/voiceband.toml",
                        help="specification, for the clock and the paper's starting coefficients (default %(default)s)")
    try:
        args = parser.parse_args(argv)
        found = tables(args.capacitors, args.coefficients, args.spec)
        out = pathlib.Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, content in found.items():
            (out / name).write_text(content, encoding="utf-8")
    except (cli.UsageError, design.DesignError, noise.NoiseError, OSError) as error:
        return cli.fail(PROG, error)
    print(f"{PROG}: {len(found)} tables in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

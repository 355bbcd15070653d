"""Hand calculation of the unit current: the beta multiplier's PTAT term and the VGS/R term, from the
sizing, the kit's sheet resistance and the diode curves of single devices."""
import math
import re
import sys

import numpy

from hoybq import cli, design
from hoybq.simulation import bench, bias_bench, measure, spice

BOLTZMANN_OVER_Q = 8.617333e-5
# rppd, as the kit's model draws it: width grows by 12 nm, and each head adds 35 ohm um / w
RPPD_WIDENING = 0.012
RPPD_HEAD = 35.0
RPPD_TC = (170e-6, 0.4e-6)
SWEEP = numpy.geomspace(20e-9, 5e-6, 121)


def sheet_resistance(res):
    """rsh_rppd of a passive corner, read from the kit's cornerRES.lib."""
    path = spice.pdk_root() / spice.MODELS / "cornerRES.lib"
    section = re.search(rf"^\.LIB res_{res}\s*$(.*?)^\.ENDL", path.read_text(), re.M | re.S)
    if section is None:
        raise spice.SimulationError(f"{path}: no section res_{res}")
    value = re.search(r"rsh_rppd\s*=\s*(\S+)", section.group(1))
    if value is None:
        raise spice.SimulationError(f"{path}: section res_{res} sets no rsh_rppd")
    return float(value.group(1))


def resistance(entry, rsh, temp):
    """Ohms of a bent rppd: its total length over its width, two heads, and the kit's temperature terms."""
    length = (entry["b"] + 1) * entry["l"] + (2 / 1.85 * (entry["w"] + 0.006) + 0.18) * entry["b"]
    ohms = rsh * length / (entry["w"] + RPPD_WIDENING) + 2 * RPPD_HEAD / entry["w"]
    rise = temp - 27
    return ohms * (1 + RPPD_TC[0] * rise + RPPD_TC[1] * rise ** 2)


def ratio(a, b):
    return (a["w"] / a["l"]) / (b["w"] / b["l"])


BODY_STEP = 0.1  # V between the wide device's source and the substrate, for its body-effect slope


def diode_deck(header, devices):
    lines = []
    for name in ("core_diode", "ctat_sense"):
        d = devices[name]
        lines += [f"I{name} 0 {name} 1u", f"X{name} {name} {name} 0 0 sg13_hv_nmos w={d['w']:g}u l={d['l']:g}u ng={d['ng']}"]
    wide = devices["core_wide"]
    lines += ["Icore_wide 0 core_wide 1u", "Vlift lift 0 0",
              f"Xcore_wide core_wide core_wide lift 0 sg13_hv_nmos w={wide['w']:g}u l={wide['l']:g}u ng={wide['ng']}"]
    alters = []
    for lift in (0, BODY_STEP):
        alters.append(f"alter vlift dc={lift:g}")
        for current in SWEEP:
            alters += [f"alter icore_diode dc={current:.6g}", f"alter ictat_sense dc={current:.6g}",
                       f"alter icore_wide dc={current:.6g}", "op", "print v(core_diode) v(ctat_sense) v(core_wide)-v(lift)"]
    return "* diode curves of the bias core\n" + header + "\n".join(lines) + "\n.control\n" + "\n".join(alters) + "\n.endc\n.end\n"


def diode_curves(output):
    """VGS of core_diode and ctat_sense over SWEEP, and of core_wide with its source at 0 and at BODY_STEP."""
    names = ["v(core_diode)", "v(ctat_sense)", "v(core_wide)-v(lift)"]
    columns = []
    for name in names:
        values = []
        for text in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M):
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise bench.BenchError(f"diode sweep: {name} = {text} is not a number")
            values.append(value)
        if len(values) != 2 * len(SWEEP):
            raise bench.BenchError(f"diode sweep gave {len(values)} points of {name}, expected {2 * len(SWEEP)}")
        columns.append(numpy.array(values))
    count = len(SWEEP)
    return columns[0][:count], columns[1][:count], columns[2][:count], columns[2][count:]


def at_current(curve, current):
    if len(curve) != len(SWEEP):
        raise measure.MeasureError(f"a diode curve of {len(curve)} points, expected {len(SWEEP)}")
    if not SWEEP[0] <= current <= SWEEP[-1]:
        raise measure.MeasureError(f"{current:.3g} A lies outside the diode sweep")
    return float(numpy.interp(math.log(current), numpy.log(SWEEP), curve))


def core_current(core_curve, wide_curve, lifted_curve, r1):
    """The beta multiplier's loop, I R1 = VGS_diode(I) - VGS_wide(I, source at I R1), solved by bisection.
    The wide device's VGS rises with its source by a body-effect slope eta, taken at the solution."""
    low, high = SWEEP[0], SWEEP[-1]

    def excess(current):
        eta = (at_current(lifted_curve, current) - at_current(wide_curve, current)) / BODY_STEP
        return current * r1 * (1 + eta) - (at_current(core_curve, current) - at_current(wide_curve, current))

    if excess(low) >= 0 or excess(high) <= 0:
        raise measure.MeasureError(f"the loop I R1 = dVGS has no solution between {low:.3g} and {high:.3g} A")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return math.sqrt(low * high)


def hand(devices, rsh, temp, curves):
    """(PTAT share, CTAT share, unit current) in A, and the loop's effective n in I = n Vt ln K / R1."""
    core_curve, ctat_curve, wide_curve, lifted_curve = curves
    wide = ratio(devices["core_wide"], devices["core_diode"])
    r1 = resistance(devices["ptat"], rsh, temp)
    r2 = resistance(devices["ctat"], rsh, temp)
    core = core_current(core_curve, wide_curve, lifted_curve, r1)
    effective_n = core * r1 / (BOLTZMANN_OVER_Q * (temp + 273.15) * math.log(wide))
    sense = core * ratio(devices["ptat_copy"], devices["core_mirror"])
    ptat = core * ratio(devices["ptat_share"], devices["core_mirror"])
    ctat = at_current(ctat_curve, sense) / r2
    references = 2  # the tree reference is two output units
    return ptat / references, ctat / references, (ptat + ctat) / references, effective_n


def main(argv=None):
    parser = cli.Parser(prog="hoybq.simulation.bias_hand")
    bench.add_condition_arguments(parser)
    try:
        args = parser.parse_args(argv)
        header, netlist, vdd, folder = bench.conditions(args, bias_bench.CELL, "bias_hand")
        sizing = design.load(args.sizing)
        devices = design.devices(sizing, "bias", args.sizing)
        corner = spice.corner(args.corner, args.limits) if args.corner else {"res": args.res or "typ"}
        temp = float(args.temp if args.temp is not None else corner["temp"])
        curves = diode_curves(spice.run(diode_deck(header, devices), folder, "diodes"))
        ptat, ctat, unit, effective_n = hand(devices, sheet_resistance(corner.get("res", "typ")), temp, curves)
        outputs, deck = bias_bench.op_deck(header, netlist, vdd, args.sizing)
        simulated = bias_bench.parse_prints(spice.run(deck, folder, "op"), ["i(vmib0)"])["i(vmib0)"]
    except (cli.UsageError, OSError, bench.BenchError, design.DesignError, measure.MeasureError,
            spice.SimulationError) as error:
        return cli.fail("hoybq.simulation.bias_hand", error)
    print(f"hand_n = {effective_n:.4g}")
    print(f"hand_ptat_ua = {ptat * 1e6:.6g}")
    print(f"hand_ctat_ua = {ctat * 1e6:.6g}")
    print(f"hand_unit_ua = {unit * 1e6:.6g}")
    print(f"simulated_unit_ua = {simulated * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

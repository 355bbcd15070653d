"""The bias bench at the CI corners and the crossings, over temperature and mismatch samples."""
import concurrent.futures
import sys

from hoybq import cli, design
from hoybq.simulation import bias_bench, measure, spice
from hoybq import netlist as hoybq_netlist

CROSSINGS = design.ROOT / "design" / "crossings.toml"
TEMPS = (0, 27, 85)
FIELDS = ("name", "process", "res", "cap", "temp", "vdd")


def crossings(path=CROSSINGS):
    """Every crossing, each checked as a corner before any run starts."""
    table = design.load(path)
    where = design.shown(path)
    design.only(table, ("crossing",), where)
    found = {}
    for index, entry in enumerate(table.get("crossing", [])):
        here = f"{where} [[crossing]] {index + 1}"
        design.only(entry, FIELDS, here)
        name = design.require(entry, "name", str, here)
        here = f"{where} crossing {name}"
        for field in ("process", "res", "cap"):
            design.require(entry, field, str, here)
        for field in ("temp", "vdd"):
            design.require(entry, field, float, here)
        if name in found:
            raise design.DesignError(f"{here}: the name is given twice")
        found[name] = dict(entry, limits=where)
        try:
            spice.checked(found[name])
        except spice.SimulationError as error:
            raise design.DesignError(str(error)) from None
    if not found:
        raise design.DesignError(f"{where}: no [[crossing]]")
    return found


def conditions(limits=spice.LIMITS, path=CROSSINGS):
    """Every CI corner and crossing, each at the row's three temperatures."""
    table = list(spice.corners(limits).values()) + list(crossings(path).values())
    return [dict(entry, temp=temp, base=entry["name"], name=f"{entry['name']}_{temp}C") for entry in table for temp in TEMPS]


def one_run(job):
    corner, seed, netlist, sizing, folder = job
    header = spice.corner_header(corner, seed)
    vdd = spice.number(corner["vdd"], corner["name"], "vdd")
    results, _ = bias_bench.run(header, netlist, vdd, folder, sizing)
    return corner["base"], corner["temp"], seed, [value for _, value in results]


def extremes(rows):
    """{(base, temp): (least, greatest)} over every sample and output of each condition."""
    table = {}
    for base, temp, _, values in rows:
        if not values:
            raise measure.MeasureError(f"{base} at {temp} C: no values")
        least, greatest = table.get((base, temp), (min(values), max(values)))
        table[(base, temp)] = (min(least, *values), max(greatest, *values))
    return table


def main(argv=None):
    parser = cli.Parser(prog="hoybq.simulation.crossings")
    parser.add_argument("--samples", type=int, default=10, help="mismatch samples, seeds 1 to N; 0 for none")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    parser.add_argument("--netlist", help="bias netlist, rendered from the sizing if not given")
    parser.add_argument("--sizing", default=design.SIZING, help="sizing to render the netlist from")
    parser.add_argument("--dir", default="build/bench/crossings",
                        help="run folder, one subfolder a run (default build/bench/crossings)")
    try:
        args = parser.parse_args(argv)
        if args.samples < 0 or args.workers < 1:
            raise cli.UsageError("hoybq.simulation.crossings: --samples must be 0 or more and --workers 1 or more")
        netlist = design.text(args.netlist) if args.netlist else hoybq_netlist.render("hoybq_bias", args.sizing)
        seeds = list(range(1, args.samples + 1)) or [None]
        jobs = [(corner, seed, netlist, args.sizing, f"{args.dir}/{corner['name']}_{seed or 'nominal'}")
                for corner in conditions() for seed in seeds]
        with concurrent.futures.ProcessPoolExecutor(args.workers) as pool:
            rows = list(pool.map(one_run, jobs))
        table = extremes(rows)
    except (cli.UsageError, OSError, design.DesignError, measure.MeasureError, spice.SimulationError,
            bias_bench.BenchError) as error:
        return cli.fail("hoybq.simulation.crossings", error)
    print(f"{'condition':<20} {'temp':>5} {'least %':>9} {'greatest %':>11}")
    for (base, temp), (least, greatest) in table.items():
        print(f"{base:<20} {temp:>5g} {least:>9.2f} {greatest:>11.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

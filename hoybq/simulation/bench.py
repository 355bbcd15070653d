"""What every cell bench shares: its conditions from signoff or the command line, and wrdata columns."""
import os
import pathlib
import sys

import numpy

from hoybq import cli, design
from hoybq import netlist as hoybq_netlist
from hoybq.simulation import spice


class BenchError(Exception):
    pass


def read_columns(path, count):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no data")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise BenchError(f"{path}: too few rows")
    try:
        data = numpy.array([[float(x) for x in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: unreadable row ({error})") from error
    if data.ndim != 2 or data.shape[1] != count:
        raise BenchError(f"{path}: expected {count} columns")
    return data.T


def add_condition_arguments(parser):
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file")
    parser.add_argument("--process", help="run outside signoff at these conditions, with --temp and --vdd")
    parser.add_argument("--temp", type=cli.finite, help="with --corner, replaces the corner's temperature")
    parser.add_argument("--vdd", type=cli.finite, help="with --corner, replaces the corner's supply")
    parser.add_argument("--res", help="with --process, the resistor corner (typ, wcs, bcs)")
    parser.add_argument("--seed", type=int, help="draw this mismatch sample (1 or more)")
    parser.add_argument("--limits", default=spice.LIMITS, help="limits file whose corners --corner names")
    parser.add_argument("--sizing", default=design.SIZING, help="sizing to render the netlist from")
    parser.add_argument("--netlist", help="a netlist to simulate in place of one rendered from the sizing")
    parser.add_argument("--dir", help="run folder of this worker; build/bench/BENCH/CORNER if not given")


def signoff_setting(name):
    if name not in os.environ:
        raise BenchError(f"{name} is not set, so run under signoff or give --corner or --process")
    return os.environ[name]


def conditions(args, cell, bench):
    """Header, netlist, supply and run folder, from signoff or from the command line."""
    prog = f"benches/{bench}.py"
    if args.corner or args.process:
        if args.corner and args.process:
            raise cli.UsageError(f"{prog}: give --corner or --process, not both")
        if args.process:
            if args.temp is None or args.vdd is None:
                raise cli.UsageError(f"{prog}: --process needs --temp and --vdd")
            corner = {"name": f"{args.process}_{args.res or 'typ'}_{args.temp:g}C_{args.vdd:g}V",
                      "process": args.process, "res": args.res or "typ", "cap": args.res or "typ",
                      "temp": args.temp, "vdd": args.vdd, "limits": "command line"}
        else:
            if args.res:
                raise cli.UsageError(f"{prog}: --res goes with --process; a corner names its own")
            corner = dict(spice.corner(args.corner, args.limits))
            for field in ("temp", "vdd"):
                if getattr(args, field) is not None:
                    corner[field] = getattr(args, field)
                    corner["name"] += f"_{field}{getattr(args, field):g}"
        if args.seed is not None:
            corner["name"] += f"_seed{args.seed}"
        header = spice.corner_header(corner, args.seed)
        vdd = spice.number(corner["vdd"], "corner", "vdd")
        if args.netlist:
            netlist = design.text(args.netlist)
        else:
            netlist = hoybq_netlist.render(cell, args.sizing)
        return header, netlist, vdd, args.dir or f"build/bench/{bench}/{corner['name']}"
    header = design.text(signoff_setting("SIGNOFF_HEADER"))
    netlist = design.text(signoff_setting("SIGNOFF_NETLIST"))
    vdd = spice.number(signoff_setting("SIGNOFF_VDD"), "signoff", "SIGNOFF_VDD")
    return header, netlist, vdd, signoff_setting("SIGNOFF_DIR")


if __name__ == "__main__":
    sys.exit(cli.library("hoybq.simulation.bench"))

"""The ogee command."""

import argparse
import sys

from ogee import __version__
from ogee.cells import CellError
from ogee.errors import OgeeError


def corner_names(values, known, default=()):
    """Corners of a --corner option, comma-separated and repeatable, in order and without repeats."""
    if values is None:
        return list(default)
    names = []
    for value in values:
        for name in value.split(","):
            name = name.strip()
            if not name:
                raise OgeeError(f"--corner {value!r} holds an empty name (known: {', '.join(known)})")
            if name not in known:
                raise OgeeError(f"unknown corner {name!r} (known: {', '.join(known)})")
            names.append(name)
    return list(dict.fromkeys(names))


def _configured_corners():
    from ogee.char import corners
    return list(corners.configured())


def _netlist(args):
    from ogee import netlist
    for name in args.cells:
        path = netlist.netlist(name)
        print(f"ogee netlist: {name} -> {path}")
    return 0


def _layout(args):
    from ogee import layoutcmd
    for name in args.cells:
        path = layoutcmd.layout(name)
        print(f"ogee layout: {name} -> {path}")
    return 0


def _lef(args):
    from ogee import lef
    for name in args.cells:
        path = lef.write_lef(name)
        print(f"ogee lef: {name} -> {path}")
    return 0


def _verify(args):
    from ogee import verify
    return verify.verify(all_cells=args.all)


def _char(args):
    from ogee.char import report
    return report.main(corner_names(args.corner, _configured_corners(), ("typ", "slow")), args.cells or None)


def _toggle(args):
    from ogee.bench import toggle
    names = corner_names(args.corner, _configured_corners(), ("typ",))
    return toggle.command(args.cell, names, simulate=args.simulate, divider=args.div2)


def _hold_floor(args):
    from ogee.bench import hold_floor

    def progress(message):
        print(f"ogee hold-floor: {message}", file=sys.stderr, flush=True)

    names = corner_names(args.corner, list(hold_floor.places()))
    hold_floor.show(args.cell, names, args.simulate, report=progress)
    return 0


def _datasheet(args):
    from ogee import datasheet
    for path in datasheet.write(args.cells or None):
        print(f"ogee datasheet: {path}")
    return 0


def _sizing(args):
    from ogee import sizing, sizing_report
    if args.step == "report":
        if args.keep:
            sizing_report.keep()
        print(f"ogee sizing: {sizing_report.write()}")
        return 0
    return sizing.main(args.step, args.jobs)


def _select_driver(args):
    from ogee import select_driver, select_driver_report
    if args.step == "report":
        if args.keep:
            select_driver_report.keep()
        print(f"ogee select-driver: {select_driver_report.write()}")
        return 0
    return select_driver.main(args.step, args.jobs)


def _block(args):
    if args.step == "check":
        from ogee.block import check
        return 0 if check.run() else 1
    from ogee.block import flow
    flow.run()
    return 0


def _drawn(args):
    from ogee.cells import drawn
    print(" ".join(cell.name for cell in drawn()))
    return 0


def corner_option(command, default):
    command.add_argument("--corner", action="append", metavar="NAME",
                         help=f"corners by name, comma-separated or repeated (default {default})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ogee", description="ogee-prescale cell library tools")
    parser.add_argument("--version", action="version", version=__version__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="CDL of a cell's schematic, into build/netlist")
    command.add_argument("cells", nargs="+", metavar="CELL")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("layout", help="run a cell's generator, GDS into build/gds")
    command.add_argument("cells", nargs="+", metavar="CELL")
    command.set_defaults(run=_layout)

    command = commands.add_parser("lef", help="LEF abstract from the built GDS, into build/lef")
    command.add_argument("cells", nargs="+", metavar="CELL")
    command.set_defaults(run=_lef)

    command = commands.add_parser("verify", help="signoff's drc, abutment and lvs, passed through")
    command.add_argument("--all", action="store_true", help="every configured cell (the only mode)")
    command.set_defaults(run=_verify)

    command = commands.add_parser("char", help="extraction, one ngspice session per corner, Liberty and Verilog")
    corner_option(command, "typ,slow")
    command.add_argument("cells", nargs="*", metavar="CELL", help="drawn cells (default: every drawn cell)")
    command.set_defaults(run=_char)

    command = commands.add_parser("toggle", help="highest divide-by-2 clock of a flop, extracted")
    command.add_argument("cell", metavar="CELL")
    command.add_argument("--div2", action="store_true", help="the divide-by-2 bench (the only one)")
    corner_option(command, "typ")
    command.add_argument("--simulate", action="store_true",
                         help="run the search here instead of reading the last signoff run")
    command.set_defaults(run=_toggle)

    command = commands.add_parser("hold-floor", help="lowest clock at which a TSPC flop's floating nodes hold, "
                                                     "from the last signoff run or simulated")
    command.add_argument("cell", metavar="CELL")
    corner_option(command, "all of typ, slow, typ_hot and fast_hot")
    command.add_argument("--simulate", action="store_true",
                         help="run the search here, in build/bench/hold_floor/CELL/CORNER")
    command.set_defaults(run=_hold_floor)

    command = commands.add_parser("datasheet", help="datasheets against the nearest kit cells, "
                                                    "into build/doc/datasheets")
    command.add_argument("cells", nargs="*", metavar="CELL", help="drawn cells (default: every drawn cell)")
    command.set_defaults(run=_datasheet)

    command = commands.add_parser("sizing", help="sizing study of og_tspc_dff_2: sweep, candidates, report")
    command.add_argument("step", choices=("sweep", "candidates", "report"))
    command.add_argument("--jobs", type=int, default=6, help="points or candidates run at a time (default 6)")
    command.add_argument("--keep", action="store_true",
                         help="report: first copy build/tspc_sizing's results into doc/")
    command.set_defaults(run=_sizing)

    command = commands.add_parser("select-driver", help="study of og_tbuf_4 and og_mux2_2 against the kit: run, "
                                                        "report")
    command.add_argument("step", choices=("run", "report"))
    command.add_argument("--jobs", type=int, default=6, help="versus_kit decks run at a time (default 6)")
    command.add_argument("--keep", action="store_true",
                         help="report: first copy build/select_driver's results into doc/")
    command.set_defaults(run=_select_driver)

    command = commands.add_parser("block", help="the prescaler through Yosys and OpenROAD into build/block, "
                                                "or its checks")
    command.add_argument("step", nargs="?", choices=("run", "check"), default="run",
                         help="run (default): Yosys, then the ORFS flow; check: the routed block's checks")
    command.set_defaults(run=_block)

    command = commands.add_parser("drawn", help="list the cells whose schematic and generator exist")
    command.set_defaults(run=_drawn)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (OgeeError, CellError) as error:
        print(f"ogee {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

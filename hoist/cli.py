"""Command line of the searches"""

import argparse
import os
import sys

from hoist import search, sense_search

CELLS = {search.CELL: search, sense_search.CELL: sense_search}


def parser():
    top = argparse.ArgumentParser(prog="hoist", description="Sizing search of the project's cells.")
    commands = top.add_subparsers(dest="command", required=True)

    # search
    searching = commands.add_parser("search", help="search the group widths of a cell with pymoo")
    searching.add_argument("cell", help="cell to size (rhsp16t or sense_amp)")
    searching.add_argument("--seed", type=int, default=1)
    searching.add_argument("--population", type=int, default=16, help="candidates a generation")
    searching.add_argument("--generations", type=int, default=12)
    searching.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                           help="ngspice runs at once, one thread and one folder each (default: every core)")
    searching.add_argument("--resume", action="store_true", help="continue a stopped run of the same settings")
    searching.add_argument("--method", choices=["nsga2", "random"], default="nsga2",
                           help="random draws in the first population's range, screening only, for the benchmark")
    searching.add_argument("--name", help="run name (default from method, seed and budget)")
    searching.add_argument("--folder", default=None,
                           help=f"record and runs (default {search.FOLDER.relative_to(search.ROOT)})")
    searching.add_argument("--schematic", help="schematic (default cells/CELL.sch)")
    searching.add_argument("--netlist", help="xschem netlist (default build/netlist/CELL.spice)")
    searching.add_argument("--sizing", help="sizing file written at the end (default sizing/CELL.toml)")
    searching.add_argument("--screen", help="screen every bench at these corners only (comma separated)")
    searching.add_argument("--verify", help="verification corners (default all nine)")
    searching.add_argument("--samples", type=int,
                           help=f"Monte Carlo samples in verification (default {search.SAMPLES})")
    searching.add_argument("--paper-start", action="store_true",
                           help="rhsp16t: start from the paper's ratios, not from the first search and the sweep")
    searching.add_argument("--first-search", default=str(search.FIRST_SEARCH),
                           help=f"rhsp16t: sizing file of the first search "
                                f"(default {search.FIRST_SEARCH.relative_to(search.ROOT)})")
    searching.add_argument("--sweep", default=str(search.SWEEP),
                           help=f"rhsp16t: length sweep (default {search.SWEEP.relative_to(search.ROOT)})")
    searching.add_argument("--screen-seeds", type=int, default=8,
                           help="sense_amp: stepped offset samples in screening (default 8)")
    searching.add_argument("--short", action="store_true",
                           help="CI short form: 4 candidates, 1 generation, screening at tt_27, verification at "
                                "tt_27 and sf_125 with 8 samples, written into a copy of the schematic")

    # verify
    verifying = commands.add_parser("verify", help="judge the verified front of a finished search again, with "
                                                   "the strike benches on each point's extracted netlist")
    verifying.add_argument("cell", help="cell whose sizing file is judged again (rhsp16t)")
    verifying.add_argument("--sizing", help="sizing file (default sizing/CELL.toml), which gains a [resume] block")
    verifying.add_argument("--schematic", help="schematic (default cells/CELL.sch)")
    verifying.add_argument("--netlist", help="xschem netlist (default build/netlist/CELL.spice)")
    verifying.add_argument("--folder", default=None,
                           help=f"record and runs (default {search.FOLDER.relative_to(search.ROOT)})")
    verifying.add_argument("--verify", help="corners (default the sizing file's verification corners)")
    verifying.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                           help="ngspice runs at once, one thread and one folder each (default: every core)")

    # apply
    applying = commands.add_parser("apply", help="write a sizing file's choice into the schematic")
    applying.add_argument("cell", help="cell to size (rhsp16t or sense_amp)")
    applying.add_argument("--sizing", help="sizing file (default sizing/CELL.toml)")
    applying.add_argument("--schematic", help="schematic (default cells/CELL.sch)")
    applying.add_argument("--rank", type=int,
                          help="sense_amp: apply the Nth verified point by area (default: the confirmed point, "
                               "or the choice before one is confirmed)")
    return top


def main(argv=None, run_entry=None):
    args = parser().parse_args(argv)

    # pick the cell's search
    chosen = CELLS.get(args.cell)
    if chosen is None:
        print(f"hoist: no search is defined for cell {args.cell!r} (only {search.CELL} and {sense_search.CELL})",
              file=sys.stderr)
        return 2
    if args.command == "verify" and chosen is not search:
        print(f"hoist verify: only {search.CELL} is judged again this way", file=sys.stderr)
        return 2
    if args.command == "apply" and args.rank is not None and chosen is search:
        print(f"hoist apply: {search.CELL} has one choice, --rank applies to {sense_search.CELL} only",
              file=sys.stderr)
        return 2

    # set the cell's short form
    if args.command == "search" and args.short:
        for key, value in chosen.SHORT.items():
            setattr(args, key, value)
    return chosen.main(args, run_entry)

# ------------------------------------------------------------------
# cli.py : the gridrail command, one verb a stage
# ------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from gridrail import netlist, pending
from gridrail.cells import load_cells
from gridrail.corners import parse_corner
from gridrail.errors import GridrailError

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CDL   = "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
KIT_SETUP = "sky130A/libs.tech/netgen/sky130A_setup.tcl"


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


# ------------------------------------------------------------------
# Verbs
# ------------------------------------------------------------------

def do_netlist(arguments) -> None:
    cells = load_cells(arguments.cells, arguments.cell)
    netlist.build_all([(cell.name, cell.joins) for cell in cells],
                      pdk_root() / KIT_SPICE, arguments.build / "netlists")


def do_check_netlists(arguments) -> None:
    cells = load_cells(arguments.cells, arguments.cell)
    netlist.check_all([cell.name for cell in cells], arguments.build / "netlists",
                      pdk_root() / KIT_CDL, pdk_root() / KIT_SETUP,
                      arguments.build / "netgen")


def do_lib(arguments) -> None:
    from gridrail.library import write_corner
    cells = load_cells(arguments.cells, arguments.cell)
    for name in arguments.corner:
        write_corner(cells, parse_corner(name), pdk_root(), arguments.build, arguments.jobs)


def do_merge(arguments) -> None:
    from gridrail.library import merge_corner
    for name in arguments.corner:
        merge_corner(parse_corner(name), arguments.build)


def do_check_map(arguments) -> None:
    from gridrail.checkmap import check_all
    if arguments.cell:
        raise GridrailError("the design of check-map holds every cell; --cell does not apply")
    cells = [cell.name for cell in load_cells(arguments.cells)]
    check_all([parse_corner(name) for name in arguments.corner], arguments.build,
              pdk_root(), cells)


def do_check_pending(arguments) -> None:
    pending.check(arguments.build / "pending", arguments.committed)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="gridrail",
                                  description="Multi-rail characterisation of sky130 lpflow cells")
    top.add_argument("--build", type=Path, default=Path("build"), help="build folder")
    top.add_argument("--cells", type=Path, default=Path("cells"), help="cell descriptions")
    top.add_argument("--cell", action="append", help="one cell by full name (repeatable)")
    verbs = top.add_subparsers(dest="verb", required=True)

    verbs.add_parser("netlist", help="write build/netlists/CELL.spice").set_defaults(run=do_netlist)
    verbs.add_parser("check-netlists", help="netgen against the kit CDL").set_defaults(
        run=do_check_netlists)

    lib = verbs.add_parser("lib", help="characterise and write per-cell Liberty")
    lib.add_argument("--corner", action="append", required=True)
    lib.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    lib.set_defaults(run=do_lib)

    merge = verbs.add_parser("merge", help="merge per-cell Liberty into one library a corner")
    merge.add_argument("--corner", action="append", required=True)
    merge.set_defaults(run=do_merge)

    check_map = verbs.add_parser("check-map",
                                 help="map a small design in Yosys with each written library")
    check_map.add_argument("--corner", action="append", required=True)
    check_map.set_defaults(run=do_check_map)

    check = verbs.add_parser("check-pending", help="build/pending against signoff/pending")
    check.add_argument("--committed", type=Path, default=Path("signoff/pending"))
    check.set_defaults(run=do_check_pending)
    return top


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except GridrailError as error:
        print(f"gridrail {arguments.verb}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------
# cli.py : the gridrail command, one verb a stage
# ------------------------------------------------------------------

import argparse
import logging
import os
import shlex
import signal
import sys
from pathlib import Path

from gridrail import pending
from gridrail.errors import GridrailError
from gridrail.kit import netlist
from gridrail.kit.cells import load_cells
from gridrail.kit.corners import parse_corner
from gridrail.views.sdf import DESIGN, LOAD_PF, SLEW_NS, sdf_path, top_module, write_sdf

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_CDL   = "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
KIT_SETUP = "sky130A/libs.tech/netgen/sky130A_setup.tcl"

# Generated reports committed under doc/, held to git HEAD by check-reports.
REPORTS = ("doc/fit_report.md", "doc/datasheet")

# Exit status of a run stopped by Ctrl-C, as a shell gives it.
INTERRUPTED = 128 + signal.SIGINT


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


# ------------------------------------------------------------------
# Verbs
# ------------------------------------------------------------------

def write_netlists(cells: list, build: Path) -> None:
    netlist.build_all([(cell.name, cell.joins) for cell in cells],
                      pdk_root() / KIT_SPICE, build / "netlists",
                      ports={cell.name: list(cell.ports) for cell in cells})


def do_netlist(arguments) -> None:
    write_netlists(load_cells(arguments.cells, arguments.cell), arguments.build)


def do_check_netlists(arguments) -> None:
    cells = load_cells(arguments.cells, arguments.cell)
    netlist.check_all([cell.name for cell in cells], arguments.build / "netlists",
                      pdk_root() / KIT_CDL, pdk_root() / KIT_SETUP,
                      arguments.build / "netgen")


def unbuilt_netlists(cells: list, build: Path) -> None:
    """Netlists of the cells that lack one, as the netlist stage writes them."""
    unbuilt = [cell for cell in cells
               if not (build / "netlists" / f"{cell.name}.spice").is_file()]
    if unbuilt:
        write_netlists(unbuilt, build)


def do_lib(arguments) -> None:
    from gridrail.views.library import write_corner
    cells   = load_cells(arguments.cells, arguments.cell)
    corners = [parse_corner(name) for name in arguments.corner]
    unbuilt_netlists(cells, arguments.build)
    for corner in corners:
        write_corner(cells, corner, pdk_root(), arguments.build, arguments.jobs)


def do_views(arguments) -> None:
    from gridrail.views.library import corner_lock, write_corner
    from gridrail.results import cell_results_path
    from gridrail.views.verilog import write_view
    cells = whole_set(arguments, "the views")
    design_options(arguments)
    for name in arguments.corner:
        corner = parse_corner(name)

        # A corner lacking any cell's results is characterised whole, from
        # the cache where it can, so that a missing cell outside its rail
        # ranges still gets its left-out results beside the others.
        if not all(cell_results_path(arguments.build, name, cell.name).is_file()
                   for cell in cells):
            unbuilt_netlists(cells, arguments.build)
            write_corner(cells, corner, pdk_root(), arguments.build, arguments.jobs)

        # The SDF goes first, so that a design refused replaces no file.
        with corner_lock(arguments.build, corner, "views"):
            timed = []
            if arguments.design is not None:
                timed = write_sdf(cells, corner, arguments.build, arguments.design,
                                  arguments.top, arguments.liberty, arguments.slew,
                                  arguments.load, arguments.command)
            written = [write_view(cells, name, arguments.build, arguments.command), *timed]
        for path in written:
            logging.getLogger("gridrail").info(f"wrote {path}")


def design_options(arguments) -> None:
    """Options that only a design gives meaning to, refused without one."""
    given = [option for option, value in (("--top", arguments.top),
                                          ("--liberty", arguments.liberty))
             if value]
    if arguments.design is None and given:
        raise GridrailError(f"{given[0]} applies only with --design")


def do_merge(arguments) -> None:
    from gridrail.views.library import merge_corner
    for name in arguments.corner:
        merge_corner(parse_corner(name), arguments.build)


def do_check_map(arguments) -> None:
    from gridrail.checks.checkmap import check_all
    cells = [cell.name for cell in whole_set(arguments, "the design of check-map")]
    check_all([parse_corner(name) for name in arguments.corner], arguments.build,
              pdk_root(), cells)


def whole_set(arguments, verb: str) -> list:
    """Every cell; the law and its report and check cover them all."""
    if arguments.cell:
        raise GridrailError(f"{verb} covers every cell; --cell does not apply")
    return load_cells(arguments.cells)


def job_count(text: str) -> int:
    """A --jobs value, a whole number from 1, refused alike by every verb."""
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number from 1")
    return count


def usable_cores() -> int:
    """CPUs this process may run on, which taskset can hold below the machine's count."""
    return len(os.sched_getaffinity(0)) or 1


def do_law(arguments) -> None:
    from gridrail.law.sweeps import run_law
    run_law(whole_set(arguments, "the law"), pdk_root(), arguments.build, arguments.jobs)


def do_pairs(arguments) -> None:
    from gridrail.law.pairs import run_pairs
    run_pairs(whole_set(arguments, "the rail pair stage"), pdk_root(), arguments.build,
              arguments.jobs)


def do_datasheet(arguments) -> None:
    from gridrail.views.datasheet import write_datasheets
    write_datasheets(whole_set(arguments, "the datasheet"), arguments.build, arguments.output)


def do_check_datasheet(arguments) -> None:
    from gridrail.checks.checkdatasheet import check_datasheet
    check_datasheet(whole_set(arguments, "check-datasheet"), arguments.folder, pdk_root(),
                    arguments.build, arguments.jobs)


def do_fit_report(arguments) -> None:
    from gridrail.law.report import write_report
    write_report(arguments.build / "results" / "law", arguments.floors, arguments.output,
                 whole_set(arguments, "the fit report"))


def do_check_law(arguments) -> None:
    from gridrail.law.checklaw import check_all
    check_all(arguments.build / "results" / "law", arguments.floors,
              whole_set(arguments, "check-law"))


def do_check_specify(arguments) -> None:
    from gridrail.checks.confirm import check_specify
    cells = whole_set(arguments, "check-specify")
    for name in arguments.corner:
        check_specify(cells, parse_corner(name), pdk_root(), arguments.build, arguments.jobs)


def do_check_sdf(arguments) -> None:
    from gridrail.checks.checksdf import check_sdf
    cells = whole_set(arguments, "check-sdf")
    top = top_module(arguments.design, arguments.top)
    for name in arguments.corner:
        check_sdf(cells, parse_corner(name), arguments.build, arguments.design, top,
                  arguments.slew, arguments.load,
                  sdf_path(arguments.build, name, top, arguments.slew, arguments.load))


def do_check_paths(arguments) -> None:
    from gridrail.checks.checkpaths import check_paths
    cells = whole_set(arguments, "check-paths")
    top = top_module(arguments.design, arguments.top)
    for name in arguments.corner:
        check_paths(cells, parse_corner(name), pdk_root(), arguments.build, arguments.design,
                    top, arguments.slew, arguments.load, arguments.jobs)


def do_check_reports(arguments) -> None:
    from gridrail.checks.checkreports import check_reports
    if arguments.cell:
        raise GridrailError("check-reports holds whole reports; --cell does not apply")
    check_reports(Path.cwd(), arguments.path or list(REPORTS))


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
    top.add_argument("--cell", action="append",
                     help="one cell by name, with or without its sky130_fd_sc_hd__ prefix "
                          "(repeatable)")
    top.add_argument("--quiet", action="store_true", help="no progress lines")

    # A subparser writes its defaults over the values parsed before the
    # verb, so the verb's --cell keeps a name of its own and neither
    # option has a default there.
    quiet = argparse.ArgumentParser(add_help=False)
    quiet.add_argument("--quiet", action="store_true", default=argparse.SUPPRESS,
                       help="no progress lines")
    after = argparse.ArgumentParser(add_help=False, parents=[quiet])
    after.add_argument("--cell", action="append", dest="cell_after", metavar="CELL",
                       default=argparse.SUPPRESS,
                       help="one cell by name, with or without its sky130_fd_sc_hd__ prefix "
                            "(repeatable, adds to --cell before the verb)")
    verbs = top.add_subparsers(dest="verb", required=True)

    # corner and pool options
    corner_help = ("corner name PROCESS_TEMPC_VPWR[_VIN][_kaKAPWR], for example tt_025C_1v80 "
                   "or tt_025C_1v80_1v20_ka1v40 (repeatable)")
    jobs_help   = "ngspice runs at once (default: the CPUs this process may use, %(default)s)"
    design_help = "structural Verilog design of gridrail's cells (default: %(default)s)"

    verbs.add_parser("netlist", parents=[after],
                     help="write build/netlists/CELL.spice").set_defaults(run=do_netlist)
    verbs.add_parser("check-netlists", parents=[after],
                     help="netgen against the kit CDL").set_defaults(run=do_check_netlists)

    lib = verbs.add_parser("lib", parents=[after], help="characterise and write per-cell Liberty")
    lib.add_argument("--corner", action="append", required=True, help=corner_help)
    lib.add_argument("--jobs", type=job_count, default=usable_cores(), help=jobs_help)
    lib.set_defaults(run=do_lib)

    merge = verbs.add_parser("merge", parents=[after],
                             help="merge per-cell Liberty into one library a corner")
    merge.add_argument("--corner", action="append", required=True, help=corner_help)
    merge.set_defaults(run=do_merge)

    # The verbs below cover every cell and take no --cell.
    check_map = verbs.add_parser("check-map", parents=[quiet],
                                 help="map a small design in Yosys with each written library")
    check_map.add_argument("--corner", action="append", required=True, help=corner_help)
    check_map.set_defaults(run=do_check_map)

    views = verbs.add_parser("views", parents=[quiet],
                             help="write Verilog models of a supply set from its results, "
                                  "characterising it first where needed")
    views.add_argument("--corner", action="append", required=True, help=corner_help)
    views.add_argument("--jobs", type=job_count, default=usable_cores(), help=jobs_help)
    views.add_argument("--design", type=Path,
                       help="structural Verilog design whose SDF OpenSTA writes at each corner")
    views.add_argument("--liberty", type=Path, action="append", default=[],
                       help="library of the design's other cells, read after gridrail's "
                            "(repeatable); its voltage is not judged")
    stated(views)
    views.set_defaults(run=do_views)

    law = verbs.add_parser("law", parents=[quiet],
                           help="device, chain and per-arc sweeps and their alpha-power laws")
    law.add_argument("--jobs", type=job_count, default=usable_cores(), help=jobs_help)
    law.set_defaults(run=do_law)

    pairs = verbs.add_parser("pairs", parents=[quiet],
                             help="delay of every arc and edge at every legal pair of its "
                                  "cell's own rails")
    pairs.add_argument("--jobs", type=job_count, default=usable_cores(), help=jobs_help)
    pairs.set_defaults(run=do_pairs)

    datasheet = verbs.add_parser("datasheet", parents=[quiet],
                                 help="write each cell's datasheet and plots from the rail "
                                      "pairs and the laws")
    datasheet.add_argument("--output", type=Path, default=Path("doc/datasheet"),
                           help="datasheet folder (default: %(default)s)")
    datasheet.set_defaults(run=do_datasheet)

    check_datasheet = verbs.add_parser("check-datasheet", parents=[quiet],
                                       help="hold the rendered datasheet to ngspice at one "
                                            "rail pair")
    check_datasheet.add_argument("--folder", type=Path, default=Path("doc/datasheet"),
                                 help="datasheet folder (default: %(default)s)")
    check_datasheet.add_argument("--jobs", type=job_count, default=usable_cores(), help=jobs_help)
    check_datasheet.set_defaults(run=do_check_datasheet)

    report = verbs.add_parser("fit-report", parents=[quiet],
                              help="write the fit report from the law results")
    report.add_argument("--floors", type=Path, default=Path("law/floors.toml"),
                        help="committed floors of the device fits and chain laws")
    report.add_argument("--output", type=Path, default=Path("doc/fit_report.md"),
                        help="report file (default: %(default)s)")
    report.set_defaults(run=do_fit_report)

    check_law = verbs.add_parser("check-law", parents=[quiet],
                                 help="hold every law to its held-out points")
    check_law.add_argument("--floors", type=Path, default=Path("law/floors.toml"),
                           help="committed floors of the device fits and chain laws")
    check_law.set_defaults(run=do_check_law)

    specify = verbs.add_parser("check-specify", parents=[quiet],
                               help="play the views' specify paths in Icarus against the "
                                    "Liberty and ngspice")
    specify.add_argument("--corner", action="append", required=True, help=corner_help)
    specify.add_argument("--jobs", type=job_count, default=usable_cores(), help=jobs_help)
    specify.set_defaults(run=do_check_specify)

    check_sdf = verbs.add_parser("check-sdf", parents=[quiet],
                                 help="read the SDF back in OpenSTA and annotate it in Icarus")
    check_sdf.add_argument("--corner", action="append", required=True, help=corner_help)
    check_sdf.add_argument("--design", type=Path, default=DESIGN, help=design_help)
    stated(check_sdf)
    check_sdf.set_defaults(run=do_check_sdf)

    check_paths = verbs.add_parser("check-paths", parents=[quiet],
                                   help="hold OpenSTA's paths of the design to ngspice")
    check_paths.add_argument("--corner", action="append", required=True, help=corner_help)
    check_paths.add_argument("--design", type=Path, default=DESIGN, help=design_help)
    check_paths.add_argument("--jobs", type=job_count, default=usable_cores(), help=jobs_help)
    stated(check_paths)
    check_paths.set_defaults(run=do_check_paths)

    check_reports = verbs.add_parser("check-reports", parents=[quiet],
                                     help="hold the regenerated reports to git HEAD outside "
                                          "their run tables")
    check_reports.add_argument("--path", action="append",
                               help="report file or folder inside the project (repeatable, "
                                    f"default: {' and '.join(REPORTS)})")
    check_reports.set_defaults(run=do_check_reports)

    check = verbs.add_parser("check-pending", parents=[quiet],
                             help="build/pending against signoff/pending")
    check.add_argument("--committed", type=Path, default=Path("signoff/pending"),
                       help="committed pending list (default: %(default)s)")
    check.set_defaults(run=do_check_pending)
    return top


def stated(verb: argparse.ArgumentParser) -> None:
    """Top module, input slew and output load of a design's timing."""
    verb.add_argument("--top", help="top module (default: the design file's name)")
    verb.add_argument("--slew", type=float, default=SLEW_NS,
                      help="input slew in ns on every input port (default: %(default)s)")
    verb.add_argument("--load", type=float, default=LOAD_PF,
                      help="load in pF on every output port (default: %(default)s)")


def replaced_words() -> str:
    """What an interrupted run leaves, in the words of its one line."""
    from gridrail.files import replaced_count
    count = replaced_count()
    if count == 0:
        return "no file was replaced"
    return f"the {count} file{'s' if count > 1 else ''} replaced before it stand, no other was"


def parse(argv=None) -> argparse.Namespace:
    """Arguments with the cells named before and after the verb together,
    and the command's own words, which a view's header names."""
    words = sys.argv[1:] if argv is None else list(argv)
    arguments = parser().parse_args(words)
    names = (arguments.cell or []) + vars(arguments).pop("cell_after", [])
    arguments.cell = list(dict.fromkeys(names)) or None
    arguments.command = shlex.join(["gridrail", *words])
    return arguments


def main(argv=None) -> int:
    arguments = parse(argv)

    # progress lines of the rounds
    handler = logging.StreamHandler(sys.stderr)
    handler.setFormatter(logging.Formatter(f"gridrail {arguments.verb}: %(message)s"))
    handler.setLevel(logging.WARNING if arguments.quiet else logging.INFO)
    logger = logging.getLogger("gridrail")
    level  = logger.level
    logger.addHandler(handler)
    logger.setLevel(logging.INFO)

    try:
        arguments.run(arguments)
    except KeyboardInterrupt:
        print(f"gridrail {arguments.verb}: interrupted; {replaced_words()}", file=sys.stderr)
        return INTERRUPTED
    except GridrailError as error:
        print(f"gridrail {arguments.verb}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        # a build or output folder that cannot be written, in the system's words
        where = f"{error.filename}: " if error.filename else ""
        print(f"gridrail {arguments.verb}: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    finally:
        logger.removeHandler(handler)
        logger.setLevel(level)
    return 0


if __name__ == "__main__":
    sys.exit(main())

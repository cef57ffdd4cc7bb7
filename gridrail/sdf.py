# ------------------------------------------------------------------
# sdf.py : SDF of a design through OpenSTA
# ------------------------------------------------------------------

import logging
import math
import re
from pathlib import Path

from gridrail import sta
from gridrail.cells import Cell
from gridrail.corners import Corner, extrapolation_line
from gridrail.errors import GridrailError
from gridrail.liberty import VOLTAGE_ORDER
from gridrail.library import library_path
from gridrail.results import read_corner_results

DESIGN    = Path("tests/cases/design/gridrail_paths.v")

# Stated input slew on every input port and load on every output port.
SLEW_NS = 0.1
LOAD_PF = 0.01

_DATE = re.compile(r"^\s*\(DATE\s+\"[^\"]*\"\)\s*$")

PROGRESS = logging.getLogger(__name__)


def top_module(design: Path, top: str | None) -> str:
    """The top module named, or else the design file's name without .v."""
    return top or Path(design).stem


def stem(top: str, slew: float, load: float) -> str:
    """File name of a design's SDF without its suffix, naming the slew and load."""
    return f"{top}_slew_{slew:.7g}ns_load_{load:.7g}pF"


def sdf_path(build: Path, corner: str, top: str, slew: float, load: float) -> Path:
    return Path(build) / "views" / corner / f"{stem(top, slew, load)}.sdf"


def header_path(build: Path, corner: str, top: str, slew: float, load: float) -> Path:
    return sdf_path(build, corner, top, slew, load).with_suffix(".header")


def stated(slew: float, load: float) -> None:
    """The stated slew and load, refused unless each is a finite positive number."""
    for name, value, unit in (("slew", slew, "ns"), ("load", load, "pF")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise GridrailError(f"input {name} {value!r} {unit} is not a positive number")


def drop_date(text: str, where: str) -> str:
    """SDF text without its DATE line, an optional header entry that
    OpenSTA fills with the time of the run."""
    lines = text.splitlines(keepends=True)
    dated = [number for number, line in enumerate(lines) if _DATE.match(line)]
    if len(dated) > 1:
        raise GridrailError(f"{where}: {len(dated)} DATE lines")
    return "".join(line for number, line in enumerate(lines) if number not in dated)


# ------------------------------------------------------------------
# Instances and their libraries
# ------------------------------------------------------------------

def stops(report: sta.Report, records: dict, own: str, corner: str) -> list[str]:
    """A line for each instance that must not be timed as OpenSTA linked it."""
    lines = []
    for instance in sorted(report.instances.values(), key=lambda each: each.name):
        record = records.get(instance.cell)
        if record is not None and not record.verdict.written:
            lines.append(f"instance {instance.name}: cell {instance.cell} is left out at "
                         f"corner {corner}: {record.verdict.reason}")
        elif instance.black_box:
            lines.append(f"instance {instance.name}: OpenSTA made a black box of cell "
                         f"{instance.cell}, which no library read holds; name its library "
                         "with --liberty")
        elif record is not None and instance.library != own:
            lines.append(f"instance {instance.name}: cell {instance.cell} is timed by "
                         f"{instance.library}, not by gridrail's library {own}")
    lines += [f"OpenSTA: {message}" for message in report.messages
              if message.startswith("Error")]
    return lines


def header_text(name: str, corner: Corner, design: Path, top: str, slew: float, load: float,
                libraries: list[str], report: sta.Report, records: dict, command: str) -> str:
    settings = [("design",      str(design)),
                ("top",         top),
                ("corner",      corner.name),
                ("process",     corner.process),
                ("temperature", f"{corner.temperature:g} C"),
                ("input slew",  f"{slew:.7g} ns on every input port (set_input_transition)"),
                ("output load", f"{load:.7g} pF on every output port (set_load)")]
    timed = [(library, sorted(instance.name for instance in report.instances.values()
                              if instance.library == library))
             for library in libraries]
    left = sorted((cell, record.verdict.reason) for cell, record in records.items()
                  if not record.verdict.written)
    width = max(len(cell) for cell, _ in left) if left else 0

    # the results' own mark of a temperature outside the models
    extrapolated = any(record.corner.extrapolated for record in records.values())
    return sta.render("header.txt.j2", {
        "stem":          name,
        "command":       command,
        "settings":      settings,
        "width":         max(len(key) for key, _ in settings),
        "extrapolation": extrapolation_line(corner.temperature) if extrapolated else "",
        "rails":         [(rail, corner.rails[rail]) for rail in VOLTAGE_ORDER],
        "libraries":     [(library, instances or ["(none)"]) for library, instances in timed],
        "left_out":      [f"{cell.ljust(width)}  {reason}" for cell, reason in left],
    })


# ------------------------------------------------------------------
# SDF of a design
# ------------------------------------------------------------------

def write_sdf(cells: list[Cell], corner: Corner, build: Path, design: Path, top: str | None,
              libraries: list[Path], slew: float, load: float,
              command: str) -> tuple[Path, Path]:
    """The design's SDF and its header at the corner; returns both paths."""
    from gridrail.files import replace_files

    stated(slew, load)
    top = top_module(design, top)
    for path, what in [(design, "design"), *((library, "library") for library in libraries)]:
        if not Path(path).is_file():
            raise GridrailError(f"{what} {path}: no such file")
    own = library_path(build, corner)
    if not own.is_file():
        raise GridrailError(f"{own}: no library of corner {corner.name}; run gridrail lib first")
    records = {record.cell: record for record in
               read_corner_results(build, corner.name, [cell.name for cell in cells])}

    # OpenSTA writes the SDF into a scratch folder
    name    = stem(top, slew, load)
    folder  = Path(build) / "sta" / corner.name
    scratch = folder / f"{name}.sdf"
    scratch.unlink(missing_ok=True)
    read    = [str(own), *(str(library) for library in libraries)]
    setup   = sta.Setup(tuple(read), Path(design), top, slew, load)
    text    = sta.script_text("sdf.tcl.j2", setup, corner=corner.name, sdf=str(scratch))
    report  = sta.read_records(sta.run_script(text, folder, name), f"OpenSTA on {folder}")

    # instances gridrail cannot stand behind
    refused = stops(report, records, str(own), corner.name)
    if refused:
        raise GridrailError(f"no SDF of {top} at {corner.name}: " + "\n".join(refused))
    for message in report.messages:
        PROGRESS.warning(f"OpenSTA: {message}")
    if not scratch.is_file():
        raise GridrailError(f"OpenSTA wrote no SDF at {scratch}")

    sdf    = sdf_path(build, corner.name, top, slew, load)
    header = header_path(build, corner.name, top, slew, load)
    replace_files({sdf:    drop_date(scratch.read_text(), str(scratch)),
                   header: header_text(name, corner, Path(design), top, slew, load, read,
                                       report, records, command)})
    return sdf, header

# ------------------------------------------------------------------
# library.py : per-cell Liberty files and the corner library
# ------------------------------------------------------------------

import re
import sys
from contextlib import contextmanager
from pathlib import Path

from gridrail import pending
from gridrail.errors import GridrailError
from gridrail.files import clear_dead_runs, held_lock, replace_files
from gridrail.kit.cells import Cell
from gridrail.kit.corners import Corner, models_range
from gridrail.measure.characterise import characterise
from gridrail.measure.tables import BOUND_NS, BOUND_PCT
from gridrail.results import (LEFT_OUT, ArcRecord, CellRecord, CellResult, EdgeTable, Verdict,
                              cell_results_path, cell_results_text, parse_cell_results)
from gridrail.views import liberty

GENERATOR = "gridrail lib (make lib)"

CELL_MARK = "    cell ("

# The library line of a per-cell file, whose name the merge replaces.
LIBRARY_LINE = re.compile(r'^library \("(?P<name>[^"\n]*)"\) \{$', re.MULTILINE)
NAME_MARK    = "\1"

# A template group as the library template writes it, one level deep.
TEMPLATE_GROUP = re.compile(r'^    lu_table_template \("(?P<name>[^"]+)"\) \{\n'
                            r'(?:        [^\n]*\n)*?    \}\n', re.MULTILINE)
TEMPLATE_MARK  = "\0"

REPORT_COLUMNS = ("cell", "arc", "output_edge", "rows", "columns", "added_rows",
                  "added_columns", "worst_midpoint_share_of_bound",
                  "worst_centre_share_of_bound")


def cell_folder(build: Path, corner: Corner) -> Path:
    return Path(build) / "cells" / corner.name


def library_path(build: Path, corner: Corner) -> Path:
    return Path(build) / "lib" / corner.name / f"{liberty.library_name(corner)}.lib"


# ------------------------------------------------------------------
# Characterise and write
# ------------------------------------------------------------------

def write_corner(cells: list[Cell], corner: Corner, pdk_root: Path, build: Path,
                 jobs: int) -> None:
    """Characterise the cells at a corner, write one file a cell, merge them."""
    # declared rail ranges, before any deck runs
    reasons = {cell.name: cell.absent_reason(corner) for cell in cells}
    present = [cell for cell in cells if reasons[cell.name] is None]
    absent  = [(name, reason) for name, reason in reasons.items() if reason is not None]
    if not present:
        raise GridrailError(f"corner {corner.name}: no cell lies inside its declared rail "
                            "ranges; " + "; ".join(f"{name}: {reason}" for name, reason in absent))
    if corner.extrapolated:
        print(f"gridrail lib: {corner.name}: {corner.temperature:g} C lies outside the models' "
              f"{models_range()}; the library is marked extrapolated", file=sys.stderr)

    results = characterise(present, corner, pdk_root, build / "netlists", build, jobs)
    write_results(cells, results, corner, build, absent)


@contextmanager
def corner_lock(build: Path, corner: Corner, verb: str = "lib"):
    path = Path(build) / "locks" / f"{corner.name}.lock"
    with held_lock(path, f"gridrail {verb}: corner {corner.name} is being written by another "
                         f"run; waiting for {path}"):
        cleared = clear_dead_runs(staging_places(build, corner))
        if cleared:
            print(f"gridrail {verb}: corner {corner.name}: {cleared}", file=sys.stderr,
                  flush=True)
        yield


def staging_places(build: Path, corner: Corner) -> list[tuple[Path, str | None]]:
    """Folders a run of the corner writes, with the one target of the shared pending folder."""
    folders = [Path(build) / folder / corner.name
               for folder in ("results", "cells", "lib", "reports", "views")]
    return [(folder, None) for folder in folders] + [(Path(build) / "pending", corner.name)]


# ------------------------------------------------------------------
# Results of a cell
# ------------------------------------------------------------------

def miss_reason(arc_result) -> Verdict:
    """Verdict of an arc whose table misses ngspice between grid points."""
    worst = max(arc_result.misses, key=lambda miss: miss.ratio)
    return Verdict(LEFT_OUT,
                   f"{worst.quantity} at a grid {worst.kind} misses ngspice by "
                   f"{worst.error_ns * 1000:.2f} ps at slew {worst.point[0]:.4f} ns, load "
                   f"{worst.point[1]:.5f} pF, against {BOUND_PCT:g}% or {BOUND_NS * 1000:g} ps",
                   worst.error_ns)


def cell_record(result: CellResult) -> CellRecord:
    """What the writers read of a characterised cell."""
    arcs = []
    for arc_result in result.arcs:
        arc = arc_result.arc
        if arc_result.reference is None:
            raise GridrailError(f"{result.cell.name} {arc.label}: no reference point")
        edges = {edge: EdgeTable(list(grid.index_1), list(grid.index_2), grid.table("delay"),
                                 grid.table("transition"))
                 for edge, grid in arc_result.grids.items()}
        verdict = miss_reason(arc_result) if arc_result.misses else Verdict("written")
        arcs.append(ArcRecord(arc.related, arc.output, arc.sense, tuple(arc_result.reference),
                              edges, verdict))
    return CellRecord(result.cell.name, result.corner, result.header, result.area,
                      result.capacitance, arcs, Verdict("written"))


def absent_record(name: str, corner: Corner, reason: str) -> CellRecord:
    """A cell left out before any deck ran, outside its declared rail ranges."""
    return CellRecord(name, corner, None, None, {}, [], Verdict(LEFT_OUT, reason))


# ------------------------------------------------------------------
# Files of a corner
# ------------------------------------------------------------------

def write_results(cells: list[Cell], results: list, corner: Corner, build: Path,
                  absent: list[tuple[str, str]] = (), rows: list[tuple[str, str]] = ()) -> None:
    """Results, Liberty and reports of the cells, merged with the corner's other cells.

    `absent` holds the cells left out before any deck ran, with their
    reasons, and `rows` any further pending rows of the run. Two runs
    of one corner would each read the old files, and the last to
    replace them would drop the other's cells, so one run at a time
    holds the corner from reading to replacing.
    """
    by_name = {cell.name: cell for cell in cells}
    rows    = [(f"gridrail:liberty:{name}/{corner.name}/present", reason)
               for name, reason in absent] + list(rows)
    with corner_lock(build, corner):
        # per-cell texts; a run of some cells keeps the others' files
        names   = set(by_name)
        folder  = cell_folder(build, corner)
        reports = Path(build) / "reports" / corner.name
        written = {}
        report  = [REPORT_COLUMNS] + [row for row in _report_rows(reports / "tables.csv")
                                      if row[0] not in names]
        for name, reason in absent:
            path = cell_results_path(build, corner.name, name)
            written[path] = cell_results_text(absent_record(name, corner, reason), GENERATOR)

        for result in results:
            # The Liberty renders from the stored text, so that it holds
            # nothing the results file lacks.
            path = cell_results_path(build, corner.name, result.cell.name)
            written[path] = cell_results_text(cell_record(result), GENERATOR)
            record = parse_cell_results(written[path], str(path))
            written[folder / f"{result.cell.name}.lib"] = liberty.render(
                [record], by_name, liberty.library_name(corner, result.cell.name))

            for arc_result in result.arcs:
                for edge, grid in arc_result.grids.items():
                    report.append((result.cell.name, arc_result.arc.label, edge,
                                   len(grid.index_1), len(grid.index_2),
                                   grid.added[1], grid.added[2], f"{grid.kept:.3f}",
                                   f"{grid.kept_centre:.3f}"))
            for arc in record.left_out_arcs:
                rows.append((f"arc:{record.cell}/{corner.name}/{arc.label}",
                             f"left out: {arc.verdict.reason}"))
        removed = [folder / f"{name}.lib" for name in names]
        others  = {path: path.read_text() for path in sorted(folder.glob("*.lib"))
                   if path.stem not in names}

        # pending rows of the other cells stay
        pending_path = Path(build) / "pending" / corner.name
        kept = [(key, reason) for key, reason in _pending_rows(pending_path).items()
                if not any(f"{name}/" in key for name in names)]

        # every file at once, so an interrupt leaves the old set or the new
        merged = merge_texts({**others, **written_libs(written)}, liberty.library_name(corner))
        replace_files({**written,
                       library_path(build, corner): merged,
                       reports / "tables.csv":      report_text(report),
                       pending_path:                pending.text(sorted(kept + rows))},
                      removed)


def report_text(rows: list[tuple]) -> str:
    """The table report, its header first and its rows sorted, whatever the cells' order."""
    header, *body = [",".join(map(str, row)) + "\n" for row in rows]
    return header + "".join(sorted(body))


def written_libs(written: dict[Path, str]) -> dict[Path, str]:
    return {path: text for path, text in written.items() if path.suffix == ".lib"}


def _report_rows(path: Path) -> list[tuple]:
    if not path.is_file():
        return []
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split(",")) != REPORT_COLUMNS:
        raise GridrailError(f"{path}: not a table report of this gridrail; remove it")
    return [tuple(line.split(",")) for line in lines[1:]]


def _pending_rows(path: Path) -> dict[str, str]:
    return pending.read_rows(path) if path.is_file() else {}


# ------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------

def split_library(text: str, path: Path) -> tuple[str, str]:
    """Header and cell groups of a per-cell file, at its first cell."""
    start = text.find("\n" + CELL_MARK)
    end = text.rstrip().rfind("}")
    if start < 0 or end < start:
        raise GridrailError(f"{path}: no cell group found")
    return text[:start + 1], text[start + 1:end]


def _natural(name: str) -> list:
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def split_templates(header: str, path: Path) -> tuple[str, dict[str, str]]:
    """Header with its lu_table_template groups taken out, and those groups by name.

    The groups leave one mark where the first of them stood.
    """
    groups = {}
    for match in TEMPLATE_GROUP.finditer(header):
        name = match["name"]
        if groups.get(name, match.group()) != match.group():
            raise GridrailError(f"{path}: lu_table_template {name} is given twice, unlike")
        groups[name] = match.group()
    if not groups:
        raise GridrailError(f"{path}: no lu_table_template in the library header")
    marked = TEMPLATE_GROUP.sub(TEMPLATE_MARK, header)
    first = marked.index(TEMPLATE_MARK) + 1
    return marked[:first] + marked[first:].replace(TEMPLATE_MARK, ""), groups


def split_name(header: str, path: Path) -> str:
    """Header with its library's name taken out, leaving a mark."""
    count = len(LIBRARY_LINE.findall(header))
    if count != 1:
        raise GridrailError(f"{path}: {count or 'no'} library lines in the header, "
                            "where one is needed")
    return LIBRARY_LINE.sub(f'library ("{NAME_MARK}") {{', header)


def merge_texts(texts: dict[Path, str], library: str) -> str:
    """One library named `library` from per-cell texts keyed by their paths, in path order.

    The files must share their header but for the library's name, which
    each file has of its own, and the lu_table_template groups, which
    merge as a union; one template name must have one body.
    """
    paths = sorted(texts)
    if not paths:
        raise GridrailError("no per-cell Liberty to merge")
    header, templates, owners, bodies = None, {}, {}, []
    for path in paths:
        this_header, body = split_library(texts[path], path)
        this_header, groups = split_templates(split_name(this_header, path), path)

        # header without templates
        if header is None:
            header = this_header
        elif this_header != header:
            raise GridrailError(f"{path}: header differs from {paths[0].name} beyond the "
                                "library name; files of one corner must share it")

        # union of templates
        for name, text in groups.items():
            if name in templates and templates[name] != text:
                raise GridrailError(f"{path}: lu_table_template {name} differs from the one "
                                    f"in {owners[name].name}")
            templates.setdefault(name, text)
            owners.setdefault(name, path)
        bodies.append(body)

    union = "".join(templates[name] for name in sorted(templates, key=_natural))
    header = header.replace(TEMPLATE_MARK, union).replace(NAME_MARK, library)
    return header + "".join(bodies) + "}\n"


def merge_corner(corner: Corner, build: Path) -> Path:
    """One library of a corner from its per-cell files."""
    with corner_lock(build, corner, "merge"):
        paths = sorted(cell_folder(build, corner).glob("*.lib"))
        if not paths:
            raise GridrailError(f"{cell_folder(build, corner)}: no per-cell Liberty to merge")
        target = library_path(build, corner)
        replace_files({target: merge_texts({path: path.read_text() for path in paths},
                                           liberty.library_name(corner))})
    return target

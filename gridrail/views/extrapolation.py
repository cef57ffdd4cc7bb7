# ------------------------------------------------------------------
# extrapolation.py : stated slew and load inside the written tables
# ------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from gridrail.results import CellRecord, read_corner_results

# OpenSTA extrapolates past a table's last index, and below its first,
# without a message. A 2 ns slew on tables that end at 1.5 ns gave
# isobufsrc_4's SLEEP to X fall -0.032 ns, and a slew or load of 1e9 gave
# delays from -6.1e7 to 9.3e9 ns.


@dataclass(frozen=True)
class Span:
    """Slew (ns) and load (pF) ranges that every written table of a cell holds."""
    cell: str
    slew: tuple
    load: tuple


def shared_span(record: CellRecord) -> Span | None:
    """The index ranges common to a cell's written tables; None when it has none."""
    tables = [table for arc in record.written_arcs for table in arc.edges.values()]
    if not record.verdict.written or not tables:
        return None
    return Span(record.cell,
                (max(table.index_1[0] for table in tables),
                 min(table.index_1[-1] for table in tables)),
                (max(table.index_2[0] for table in tables),
                 min(table.index_2[-1] for table in tables)))


def outside_tables(slew: float, load: float, records: list[CellRecord], corner: str) -> list[str]:
    """A line for each cell whose tables the stated slew or load lies outside."""
    lines = []
    for record in sorted(records, key=lambda each: each.cell):
        span = shared_span(record)
        if span is None:
            continue
        for name, value, (low, high), index, unit in (
                ("input slew", slew, span.slew, "index_1", "ns"),
                ("output load", load, span.load, "index_2", "pF")):
            if not low <= value <= high:
                lines.append(f"{name} {value:.12g} {unit} lies outside {low:.12g} to "
                             f"{high:.12g} {unit}, the {index} range of every written table "
                             f"of {record.cell} at {corner}, where OpenSTA would extrapolate")
    return lines


def outside_design(build: Path, corner: str, cells: set[str], slew: float,
                   load: float) -> list[str]:
    """outside_tables for the cells a design instantiates, read from the results store.

    Every written table of each of gridrail's cells that the design
    instantiates is held to the stated slew and load, not only the tables
    of pins on a port. That may refuse a load that only a cell inside the
    design could not take, but needs no tracing of where each reaches.
    """
    records = read_corner_results(build, corner, sorted(cells))
    return outside_tables(slew, load, records, corner)

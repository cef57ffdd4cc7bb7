# ------------------------------------------------------------------
# confirm.py : specify delays held to ngspice at reference points
# ------------------------------------------------------------------

import logging
import math
from dataclasses import dataclass
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.cells import Cell
from gridrail.kit.corners import Corner
from gridrail.measure.characterise import setting_for
from gridrail.measure.decks import (Setting, confirm_deck, confirm_runs, delay_threshold_out,
                                    output_edge, unit_seconds)
from gridrail.measure.runner import Deck, run_decks
from gridrail.measure.tables import allowed_error

PROGRESS = logging.getLogger(__name__)


# ------------------------------------------------------------------
# Reference delays
# ------------------------------------------------------------------

def deck_delays(setting: Setting, deck: Deck, rows: list[dict]) -> dict[tuple, float]:
    """Delay in the library's time unit, ns in the kit, of each point of
    a confirmation deck, keyed by (cell name, arc label, output edge).

    An output that has not crossed by the stop time fails; unlike the
    arc decks of characterisation, no point runs again with a longer
    transient.
    """
    cell = setting.cell
    runs = confirm_runs(cell)
    if len(rows) != len(runs):
        raise GridrailError(f"deck {deck.name}: {len(rows)} points, {len(runs)} expected")

    delays = {}
    for (arc, edge), row in zip(runs, rows):
        key = (cell.name, arc.label, output_edge(cell, arc, edge))
        if row["delay"] is None:
            raise GridrailError(f"deck {deck.name}, {arc.label} input {edge}: the output "
                                f"ended at {row['final']:.3f} V without crossing "
                                f"{delay_threshold_out(setting, arc, edge):.3f} V")
        if key in delays:
            raise GridrailError(f"deck {deck.name}: two points measure {arc.label} "
                                f"output {key[2]}")
        delays[key] = row["delay"] / unit_seconds(setting.header.time_unit)
    return delays


def report_progress(done: int, total: int, deck, cached: bool) -> None:
    source = "cache" if cached else "ngspice"
    PROGRESS.info(f"confirm, deck {done} of {total}, {deck.name}, {source}")


def reference_delays(cells: list[Cell], corner: Corner, pdk_root: Path, net_dir: Path,
                     build_dir: Path, jobs: int) -> dict[tuple, float]:
    """ngspice delay in the library's time unit of every arc and output edge of the cells at
    each arc's reference point, keyed by (cell name, arc label, output edge)."""
    settings, decks = [], []
    for cell in cells:
        setting, path = setting_for(cell, corner, pdk_root, net_dir)
        grids = kit.read_grids(path, cell.name)
        points = {arc.label: kit.reference_point(grids, cell.name, arc.related, arc.output, path)
                  for arc in cell.arcs}
        settings.append(setting)
        decks.append(confirm_deck(setting, points))

    delays = {}
    outputs = run_decks(decks, jobs, build_dir, progress=report_progress)
    for setting, deck, rows in zip(settings, decks, outputs):
        found = deck_delays(setting, deck, rows)
        repeated = sorted(set(found) & set(delays))
        if repeated:
            raise GridrailError(f"deck {deck.name}: {repeated[0]} measured twice; "
                                "a cell is given more than once")
        delays.update(found)
    return delays


# ------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------

@dataclass(frozen=True)
class DelayMiss:
    """A delay outside the bound of its ngspice value, all in ns."""
    key:      tuple
    expected: float
    measured: float
    allowed:  float

    def line(self) -> str:
        cell, arc, edge = self.key
        return (f"{cell} {arc} output {edge}: {self.expected:.5f} ns against ngspice "
                f"{self.measured:.5f} ns, off by {abs(self.expected - self.measured):.5f} ns "
                f"where {self.allowed:.5f} ns is allowed")


def _number(value, side: str, key: tuple) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise GridrailError(f"{side} delay of {key} is {value!r}, not a finite number")
    return float(value)


def judge(expected: dict[tuple, float], measured: dict[tuple, float]) -> list[DelayMiss]:
    """Every key whose expected delay misses its ngspice delay by more
    than allowed_error of the ngspice delay, in the order of `expected`.

    Both sides must hold the same keys; a key on one side alone fails.
    """
    unmeasured = [key for key in expected if key not in measured]
    unexpected = [key for key in measured if key not in expected]
    if unmeasured or unexpected:
        raise GridrailError(f"delays without an ngspice value: {unmeasured or 'none'}; "
                            f"ngspice delays without an expected value: {unexpected or 'none'}")

    misses = []
    for key, value in expected.items():
        wanted = _number(value, "expected", key)
        direct = _number(measured[key], "ngspice", key)
        allowed = allowed_error(direct)
        if abs(wanted - direct) > allowed:
            misses.append(DelayMiss(key=key, expected=wanted, measured=direct, allowed=allowed))
    return misses


# ------------------------------------------------------------------
# check-specify of a corner
# ------------------------------------------------------------------

REPORT_COLUMNS = ("cell", "arc", "output_edge", "icarus_ns", "liberty_ns", "ngspice_ns")


def check_specify(cells: list[Cell], corner: Corner, pdk_root: Path, build: Path,
                  jobs: int) -> Path:
    """Icarus against the Liberty, the guards against the kit's Verilog,
    then the same delays against ngspice; returns the corner's report."""
    from gridrail.checks.checkspecify import check_corner
    from gridrail.files import replace_files
    from gridrail.checks.guards import check_guards
    from gridrail.results import read_corner_results

    rows = check_corner(corner, build, pdk_root, cells)
    check_guards(cells, corner.name, build, pdk_root, cells[0].name)

    # ngspice at the written arcs' reference points
    records = read_corner_results(build, corner.name, [cell.name for cell in cells])
    written = {(record.cell, arc.label) for record in records if record.verdict.written
               for arc in record.written_arcs}
    present = [cell for cell in cells if any(name == cell.name for name, _ in written)]
    measured = {key: value for key, value in
                reference_delays(present, corner, pdk_root, Path(build) / "netlists", build,
                                 jobs).items() if key[:2] in written}
    expected = {(row.cell, row.arc, row.edge): row.icarus for row in rows}
    misses = judge(expected, measured)
    if misses:
        raise GridrailError(f"check-specify {corner.name}: {len(misses)} delay(s) off ngspice\n"
                            + "\n".join(miss.line() for miss in misses))

    # report of every compared delay
    report = Path(build) / "reports" / corner.name / "specify.csv"
    lines = [",".join(REPORT_COLUMNS)]
    lines += [f"{row.cell},{row.arc},{row.edge},{row.icarus:.3f},{row.liberty:.7f},"
              f"{measured[row.cell, row.arc, row.edge]:.7f}" for row in rows]
    replace_files({report: "\n".join(lines) + "\n"})
    PROGRESS.info(f"{corner.name}: {len(rows)} delays within 1 ps of the Liberty and within "
                  "5% or 2 ps of ngspice; the view stops at a left-out cell ahead of the "
                  "kit's Verilog and is refused after it")
    return report

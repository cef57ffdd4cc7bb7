# ------------------------------------------------------------------
# characterise.py : rounds of decks for every table of a corner
# ------------------------------------------------------------------

import functools
import logging
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.cells import Arc, Cell
from gridrail.kit.corners import Corner
from gridrail.kit.models import model_block
from gridrail.measure.decks import (RETRIES, STRETCH, Setting, arc_deck, capacitance_deck,
                                    output_edge, output_target, unit_seconds)
from gridrail.measure.runner import run_decks
from gridrail.measure.tables import Grid, finished, judge, pin_capacitance, wanted_points
from gridrail.results import ArcResult, CellResult

EDGES = ("rise", "fall")

# Progress lines go to the gridrail logger; the command line prints them
# on stderr, or not at all under --quiet.
PROGRESS = logging.getLogger(__name__)


# ------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------

def setting_for(cell: Cell, corner: Corner, pdk_root: Path, net_dir: Path):
    """Deck setting and kit header of a cell at a corner."""
    path = kit.select_liberty("sky130A", corner.process, corner.temperature,
                              corner.vpwr, pdk_root)
    header = kit.read_header(path)
    if tuple(header.capacitive_load_unit) != (1.0, "pf"):
        raise GridrailError(f"{path}: capacitive_load_unit {header.capacitive_load_unit}, "
                            "the decks take pF")
    netlist = Path(net_dir) / f"{cell.name}.spice"
    if not netlist.is_file():
        raise GridrailError(f"{netlist}: no netlist; run the netlist stage first")
    setting = Setting(cell=cell, corner=corner, header=header, netlist=netlist.resolve(),
                      models=model_block(pdk_root, corner.process))
    return setting, path


def middle(index) -> float:
    return index[len(index) // 2]


def settled(setting: Setting, arc: Arc, edge: str, row: dict, where: str) -> bool:
    """Whether a point measured; False when its output was still on its way.

    A failed delay or transition whose output had already passed its
    last slew threshold at the stop time is a fault of the cell or the
    deck, and stops gridrail.
    """
    if row["delay"] is not None and row["transition"] is not None:
        return True
    edge_out, target = output_target(setting, arc, edge)
    short = row["final"] < target if edge_out == "rise" else row["final"] > target
    if not short:
        raise GridrailError(f"{where}: delay or transition failed although the output "
                            f"reached {row['final']:.3f} V, past {target:.3f} V")
    return False


def run_round(work: list, round_number: int, extra: list, jobs: int, build_dir: Path):
    """Rows of every table's points in one round, and of the extra decks.

    Points whose output had not crossed run again with a longer
    transient, RETRIES times at most.
    """
    rows = [[None] * len(points) for *_, points in work]
    waiting = {index: list(range(len(points))) for index, (*_, points) in enumerate(work)}
    extra_rows = []
    for retry in range(RETRIES + 1):
        order = list(waiting)
        decks = []
        for index in order:
            setting, arc, edge, grid, points = work[index]
            decks.append(arc_deck(setting, arc, edge, [points[k] for k in waiting[index]],
                                  round_number, retry))
        stage = f"round {round_number}" + (f" retry {retry}" if retry else "")
        outputs = run_decks(decks + (extra if retry == 0 else []), jobs, build_dir,
                            progress=functools.partial(report_progress, stage))
        if retry == 0:
            extra_rows = outputs[len(decks):]

        still = {}
        for index, deck, deck_rows in zip(order, decks, outputs):
            setting, arc, edge, grid, points = work[index]
            for position, row in zip(waiting[index], deck_rows):
                where = f"deck {deck.name}, point {position}"
                if settled(setting, arc, edge, row, where):
                    rows[index][position] = library_units(setting.header, row, where)
                else:
                    still.setdefault(index, []).append(position)
        waiting = still
        if not waiting:
            return rows, extra_rows

    index, positions = next(iter(waiting.items()))
    setting, arc, edge, grid, points = work[index]
    raise GridrailError(f"{setting.cell.name} {setting.corner.name} {arc.label} input {edge}: "
                        f"output had not crossed at {points[positions[0]]} (slew ns, load pF) "
                        f"after {RETRIES} retries, each {STRETCH} times longer")


def progress_line(stage: str, done: int, total: int, deck, cached: bool) -> str:
    """Line on a finished deck; cell, corner and table come from its name."""
    cell, corner, table, *_ = deck.name.split("/")
    if table == "capacitance":
        what = "pin capacitance"
    else:
        arc, edge = table.rsplit("-", 1)
        what = f"{arc} input {edge}"
    source = "cache" if cached else "ngspice"
    return (f"{stage}, deck {done:{len(str(total))}d} of {total}, "
            f"{cell} {corner} {what}, {source}")


def report_progress(stage: str, done: int, total: int, deck, cached: bool) -> None:
    PROGRESS.info(progress_line(stage, done, total, deck, cached))


def library_units(header, row: dict, where: str) -> dict:
    """Delay and transition of a run in the library's time unit.

    A table's transition multiplied by slew_derate_from_library is the
    time between the slew thresholds, so the measured time is divided by it.
    """
    # A delay may be negative, where a slow input edge lets the output
    # cross its threshold first, as in the kit's own tables. A transition
    # that is not positive is a fault of the deck's thresholds.
    if not row["transition"] > 0.0:
        raise GridrailError(f"{where}: transition {row['transition']:.4e} s is not positive")

    scale = unit_seconds(header.time_unit)
    return {"delay":      row["delay"] / scale,
            "transition": row["transition"] / scale / header.slew_derate_from_library}


# ------------------------------------------------------------------
# Rounds
# ------------------------------------------------------------------

def characterise(cells: list[Cell], corner: Corner, pdk_root: Path, net_dir: Path,
                 build_dir: Path, jobs: int) -> list[CellResult]:
    """Every table and pin capacitance of the cells at one corner.

    Each round runs one deck per table that still has points to run,
    all tables of all cells through one pool, then judges the new
    intervals; tables whose grids gained points go on to the next round.
    """
    results, tables, first = [], [], []
    for cell in cells:
        setting, path = setting_for(cell, corner, pdk_root, net_dir)
        result = CellResult(cell=cell, corner=corner, header=setting.header,
                            area=kit.read_area("sky130A", cell.name, pdk_root))
        grids = kit.read_grids(path, cell.name)
        for arc in cell.arcs:
            arc_result = ArcResult(arc=arc, reference=kit.reference_point(
                grids, cell.name, arc.related, arc.output, path))
            for edge in EDGES:
                edge_out = output_edge(cell, arc, edge)
                key = (arc.related, arc.output, f"cell_{edge_out}")
                if key not in grids:
                    raise GridrailError(f"{path}: no {key[2]} table of {cell.name} {arc.label}")
                index_1, index_2 = grids[key]
                grid = Grid(index_1=list(index_1), index_2=list(index_2))
                arc_result.grids[edge_out] = grid
                tables.append((setting, arc, edge, grid))
            result.arcs.append(arc_result)

        # pin capacitance at the middle of the first arc's grid
        grid = result.arcs[0].grids["rise"]
        deck, order = capacitance_deck(setting, middle(grid.index_1), middle(grid.index_2))
        first.append((result, setting, deck, order))
        results.append(result)

    round_number = 0
    while True:
        round_number += 1
        work = [(setting, arc, edge, grid, wanted_points(grid))
                for setting, arc, edge, grid in tables if not finished(grid)]
        extra = [deck for _, _, deck, _ in first] if round_number == 1 else []
        if not work and not extra:
            break
        rows, extra_rows = run_round(work, round_number, extra, jobs, build_dir)

        for (setting, arc, edge, grid, points), table_rows in zip(work, rows):
            grid.measured.update(zip(points, table_rows))
            judge(grid)

        for (result, setting, deck, order), deck_rows in zip(first, extra_rows):
            for (pin_name, edge), row in zip(order, deck_rows):
                pin = result.cell.pin(pin_name)
                volts = result.cell.pin_volts(pin, corner)
                result.capacitance.setdefault(pin_name, {})[edge] = pin_capacitance(
                    row["charge"], edge, volts, f"{deck.name} {pin_name} {edge}")
    return results

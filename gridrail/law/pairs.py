# ------------------------------------------------------------------
# pairs.py : delay of every arc at every pair of its rails
# ------------------------------------------------------------------

import itertools
import logging
import os
import time
from dataclasses import dataclass, replace
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.files import replace_files
from gridrail.kit import header as kit
from gridrail.kit.cells import KIT_PREFIX, Arc, Cell
from gridrail.kit.corners import Corner, parse_corner
from gridrail.law.sweeps import banner
from gridrail.measure.characterise import setting_for
from gridrail.measure.decks import (RETRIES, STRETCH, PairPoint, Setting, corner_at, edge_times,
                                    output_edge, output_switched, pair_deck, run_length)
from gridrail.measure.runner import ngspice_version, run_decks
from gridrail.results import (EDGES, PairArc, PairDelay, PairsRecord, pairs_path, pairs_text,
                              run_text)

PROGRESS = logging.getLogger(__name__)

GENERATOR = "gridrail pairs (gridrail/law/pairs.py with templates/decks/sweep.sp.j2)"

# Rail values of the pairs (architecture section 9), in hundredths of a
# volt. The ends of every declared range join them.
PAIR_CV = (120, 140, 160, 180, 195, 210)

# Process and temperature of the pairs, and the corner whose kit header
# and reference points every pair deck takes.
PROCESS        = "tt"
TEMPERATURE    = 25.0
SETTING_CORNER = "tt_025C_1v80"


# ------------------------------------------------------------------
# Pairs of a cell
# ------------------------------------------------------------------

def pair_rails(cell: Cell) -> list[str]:
    """The cell's own rails, the power rails of its declared ranges."""
    if not cell.rails:
        raise GridrailError(f"{cell.path}: declares no rail range, so it has no rail pairs")
    if len(cell.rails) > 2:
        raise GridrailError(f"{cell.path}: declares {len(cell.rails)} rails; a rail pair "
                            "holds two at most")
    return list(cell.rails)


def rail_values(cell: Cell, rail: str) -> list[float]:
    """Pair values of one rail inside its declared range, both ends included."""
    low, high = (round(end * 100) for end in cell.rails[rail])
    inside = {value for value in PAIR_CV if low <= value <= high}
    return [value / 100 for value in sorted(inside | {low, high})]


def pair_corner(rails: dict[str, float]) -> Corner:
    """The tt corner at 25 C that holds a pair, other rails at VPWR's value."""
    vpwr = rails.get("VPWR", 1.80)
    corner = Corner(name="", process=PROCESS, temperature=TEMPERATURE, vpwr=vpwr, vin=vpwr,
                    kapwr=vpwr)
    for rail, volts in rails.items():
        corner = corner_at(corner, rail, volts)
    return corner


def legal_pairs(cell: Cell) -> list[dict[str, float]]:
    """Every legal pair of the cell's rails, VPWR outermost, each rail rising."""
    rails = pair_rails(cell)
    pairs = []
    for values in itertools.product(*(rail_values(cell, rail) for rail in rails)):
        pair = dict(zip(rails, values))
        if cell.absent_reason(pair_corner(pair)) is None:
            pairs.append(pair)
    if not pairs:
        raise GridrailError(f"{cell.path}: no pair of {' and '.join(rails)} is legal")
    return pairs


def declared_corners(cell: Cell) -> list[dict[str, float]]:
    """The legal corners of the cell's declared rail ranges."""
    rails = pair_rails(cell)
    corners = []
    for values in itertools.product(*(cell.rails[rail] for rail in rails)):
        pair = {rail: round(value, 2) for rail, value in zip(rails, values)}
        if cell.absent_reason(pair_corner(pair)) is None:
            corners.append(pair)
    return corners


def pair_words(pair: dict[str, float]) -> str:
    return ", ".join(f"{rail} {volts:.2f} V" for rail, volts in pair.items())


# ------------------------------------------------------------------
# Worst delay
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Worst:
    """An arc's worst delay in s over its pairs and both output edges."""
    arc:   str
    delay: float
    rails: dict
    edge:  str


def of_cell(cell: Cell, record: PairsRecord, where: str) -> None:
    """A pairs record must be of the cell and over its own rails."""
    if record.cell != cell.name:
        raise GridrailError(f"{where}: the record is not of {cell.name}, it holds {record.cell}")
    if list(record.rails) != pair_rails(cell):
        raise GridrailError(f"{where}: rails {list(record.rails)}, the cell's are "
                            f"{pair_rails(cell)}")


def worst_delay(cell: Cell, record: PairsRecord, label: str) -> Worst:
    """The slowest legal pair and output edge of an arc.

    Every corner of the declared rail ranges must be among the pairs,
    since the slowest legal pair lies on one, and every pair must have
    switched. On a tie the first pair in the record's order stands, the
    rise before the fall.
    """
    where = f"rail pairs of {record.cell}, {label}"
    of_cell(cell, record, where)
    arc = record.arc(label)

    # each edge's pairs against the declared ranges
    legal = [tuple(pair.values()) for pair in legal_pairs(cell)]
    held = {}
    for edge in EDGES:
        held[edge] = [tuple(point.rails[rail] for rail in record.rails)
                      for point in arc.points(edge)]
        outside = [pair for pair in held[edge] if pair not in legal]
        if outside:
            named = pair_words(dict(zip(record.rails, outside[0])))
            raise GridrailError(f"{where}, output {edge}: pair {named} is not a legal pair "
                                "of the cell")
        for corner in declared_corners(cell):
            if tuple(corner.values()) not in held[edge]:
                raise GridrailError(f"{where}, output {edge}: the corner {pair_words(corner)} "
                                    "of the declared range is missing from the pairs")
    if held["rise"] != held["fall"]:
        raise GridrailError(f"{where}: the rise and fall points hold different rail pairs")

    # slowest point
    worst = None
    for number in range(len(held["rise"])):
        for edge in EDGES:
            point = arc.points(edge)[number]
            if not point.switched:
                raise GridrailError(f"{where}: output {edge} did not switch at "
                                    f"{pair_words(point.rails)}, inside the declared range")
            if worst is None or point.delay > worst.delay:
                worst = Worst(arc=label, delay=point.delay, rails=dict(point.rails), edge=edge)
    return worst


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

@dataclass(frozen=True)
class PairPlan:
    """One arc and input edge of a cell over its legal pairs."""
    setting:   Setting
    arc:       Arc
    edge:      str
    reference: tuple
    rails:     tuple
    pairs:     tuple

    @property
    def edge_out(self) -> str:
        return output_edge(self.setting.cell, self.arc, self.edge)

    @property
    def name(self) -> str:
        short_name = self.setting.cell.name.removeprefix(KIT_PREFIX)
        return f"pairs/{short_name}.{self.arc.label}.{self.edge_out}"


def plan_pairs(cells: list[Cell], pdk_root: Path, net_dir: Path) -> list[PairPlan]:
    """One plan a cell, arc and input edge."""
    plans = []
    for cell in cells:
        setting, path = setting_for(cell, parse_corner(SETTING_CORNER), pdk_root, net_dir)
        grids = kit.read_grids(path, cell.name)
        pairs = tuple(legal_pairs(cell))
        for arc in cell.arcs:
            reference = kit.reference_point(grids, cell.name, arc.related, arc.output, path)
            for edge in EDGES:
                plans.append(PairPlan(setting=setting, arc=arc, edge=edge, reference=reference,
                                      rails=tuple(pair_rails(cell)), pairs=pairs))
    return plans


def stop_time(plan: PairPlan, retry: int) -> float:
    """Stop time in s of a pair's transient at a retry."""
    stop, _ = run_length(edge_times(plan.setting.header, plan.reference[0]), plan.reference[1])
    return stop * STRETCH ** retry


def measure(plans: list[PairPlan], jobs: int, build_dir: Path, progress=None) -> list[list]:
    """Delay in s of every plan's pairs, None where the output had not
    crossed after RETRIES retries."""
    values  = [[None] * len(plan.pairs) for plan in plans]
    waiting = {number: list(range(len(plan.pairs))) for number, plan in enumerate(plans)}

    for retry in range(RETRIES + 1):
        order = [number for number in waiting if waiting[number]]
        if not order:
            break
        decks = []
        for number in order:
            plan = plans[number]
            points = [PairPoint(corner=pair_corner(plan.pairs[position]),
                                stop=stop_time(plan, retry))
                      for position in waiting[number]]
            name = plan.name + (f"/retry{retry}" if retry else "")
            decks.append(pair_deck(plan.setting, plan.arc, plan.edge, list(plan.rails),
                                   plan.reference, points, name))
        outputs = run_decks(decks, jobs, build_dir, progress=progress)

        # judge each point at its own rails
        for number, deck, rows in zip(order, decks, outputs):
            plan, still = plans[number], []
            for position, row in zip(waiting[number], rows):
                pair = plan.pairs[position]
                at = replace(plan.setting, corner=pair_corner(pair))
                where = f"deck {deck.name}, {pair_words(pair)}"
                if output_switched(at, plan.arc, plan.edge, row, where):
                    values[number][position] = row["delay"]
                else:
                    still.append(position)
            waiting[number] = still
    return values


def records(plans: list[PairPlan], values: list[list]) -> dict[str, PairsRecord]:
    """Each cell's pairs record, its arcs in the cell's order."""
    arcs = {}
    for plan, delays in zip(plans, values):
        points = [PairDelay(rails=dict(pair), delay=delay)
                  for pair, delay in zip(plan.pairs, delays)]
        cell = arcs.setdefault(plan.setting.cell.name, {"plan": plan, "arcs": {}})
        arc = cell["arcs"].setdefault(plan.arc.label, {"plan": plan, "edges": {}})
        arc["edges"][plan.edge_out] = (plan.edge, points)

    found = {}
    for name, cell in arcs.items():
        found[name] = PairsRecord(
            cell=name, process=PROCESS, temperature=TEMPERATURE, rails=cell["plan"].rails,
            arcs=tuple(PairArc(related=arc["plan"].arc.related, output=arc["plan"].arc.output,
                               sense=arc["plan"].arc.sense, reference=arc["plan"].reference,
                               edges=arc["edges"])
                       for arc in cell["arcs"].values()))
    return found


# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

def run_pairs(cells: list[Cell], pdk_root: Path, build_dir: Path, jobs: int) -> Path:
    """Pairs of every cell, written to build/results/pairs all or none."""
    folder = Path(build_dir) / "results" / "pairs"
    counts = {"decks": 0, "runs": 0, "cached": 0}

    def finished(done: int, total: int, deck, cached: bool) -> None:
        counts["decks"] += 1
        counts["cached" if cached else "runs"] += 1
        source = "cache" if cached else "ngspice"
        PROGRESS.info(f"pairs, deck {done} of {total}, {deck.name}, {source}")

    start = time.monotonic()
    plans = plan_pairs(cells, pdk_root, Path(build_dir) / "netlists")
    values = measure(plans, jobs, build_dir, progress=finished)
    seconds = time.monotonic() - start

    texts = {pairs_path(build_dir, name): pairs_text(record, GENERATOR)
             for name, record in records(plans, values).items()}
    texts[folder / "run.json"] = run_text({
        "command":      f"gridrail pairs --jobs {jobs}",
        "cores":        len(os.sched_getaffinity(0)),
        "ngspice":      banner(ngspice_version()),
        "decks":        {"pairs": counts["decks"]},
        "ngspice_runs": counts["runs"],
        "cached":       counts["cached"],
        "seconds":      {"pairs": round(seconds, 1)},
    })
    replace_files(texts)
    return folder

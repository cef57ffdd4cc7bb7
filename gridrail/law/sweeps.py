# ------------------------------------------------------------------
# sweeps.py : sweeps and fits of the supply law
# ------------------------------------------------------------------

import logging
import os
import time
from dataclasses import dataclass, replace
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.files import replace_files
from gridrail.kit import header as kit
from gridrail.kit.cells import KIT_PREFIX, Arc, Cell
from gridrail.kit.corners import parse_corner
from gridrail.law import chain, devices
from gridrail.law.fits import grow, law_fit
from gridrail.measure.characterise import setting_for
from gridrail.measure.decks import (RETRIES, STRETCH, Setting, SupplyPoint, corner_at, edge_times,
                                    output_edge, output_switched, run_length, sweep_deck,
                                    swept_pins)
from gridrail.measure.runner import ngspice_version, run_decks
from gridrail.results import (Fit, Sweep, SweepPoint, fit_path, fit_text, prediction_text,
                              run_text, sweep_path, sweep_text)

PROGRESS = logging.getLogger(__name__)

GENERATOR = "gridrail law (gridrail/law/sweeps.py)"


# ------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------

class Tally:
    """Decks run by ngspice and decks read from the cache, with a line each."""

    def __init__(self):
        self.runs   = 0
        self.cached = 0
        self.decks  = {"device": 0, "chain": 0, "arc": 0}

    def count(self, stage: str, cached: bool) -> None:
        self.decks[stage] += 1
        if cached:
            self.cached += 1
        else:
            self.runs += 1

    def decks_of(self, stage: str):
        """Progress callback of run_decks for the decks of one stage."""
        def finished(done: int, total: int, deck, cached: bool) -> None:
            self.count(stage, cached)
            source = "cache" if cached else "ngspice"
            PROGRESS.info(f"{stage}s, deck {done} of {total}, {deck.name}, {source}")
        return finished

    def line(self, text: str, cached: bool) -> None:
        self.count("chain", cached)
        PROGRESS.info(text)


def banner(version: str) -> str:
    """The line of `ngspice -v` that names the version."""
    return next((line.strip("* ").strip() for line in version.splitlines() if "ngspice-" in line),
                version.strip())


# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

def run_law(cells: list[Cell], pdk_root: Path, build_dir: Path, jobs: int) -> Path:
    """Device, chain and per-arc sweeps, their fits and the study
    prediction, written to build/results/law all or none."""
    folder = Path(build_dir) / "results" / "law"
    tally = Tally()

    # devices
    start = time.monotonic()
    device_sweeps = devices.sweep_devices(pdk_root, build_dir, jobs,
                                          progress=tally.decks_of("device"))
    device_seconds = time.monotonic() - start
    device_fits = devices.fit_devices(device_sweeps)

    # chain
    start = time.monotonic()
    chain_sweeps = chain.sweep_chain(pdk_root, build_dir, jobs, progress=tally.line)
    chain_seconds = time.monotonic() - start
    chain_fits = chain.fit_chain(chain_sweeps)
    predictions = chain.predict_chain(chain_sweeps, device_fits)

    # arcs
    start = time.monotonic()
    plans = plan_sweeps(cells, pdk_root, Path(build_dir) / "netlists")
    arc_sweeps = sweep_arcs(plans, jobs, build_dir, progress=tally.decks_of("arc"))
    arc_seconds = time.monotonic() - start
    arc_fits = fit_arcs(arc_sweeps)

    # files
    texts = {}
    for sweep in device_sweeps.values():
        texts[sweep_path(folder, sweep.name)] = sweep_text(sweep, devices.GENERATOR)
    for sweep in chain_sweeps.values():
        texts[sweep_path(folder, sweep.name)] = sweep_text(sweep, chain.GENERATOR)
    for sweep in arc_sweeps.values():
        texts[sweep_path(folder, sweep.name)] = sweep_text(sweep, ARC_GENERATOR)
    for fit in list(device_fits.values()) + list(chain_fits.values()) + list(arc_fits.values()):
        texts[fit_path(folder, fit.name)] = fit_text(fit, GENERATOR)
    for prediction in predictions.values():
        texts[fit_path(folder, prediction.name)] = prediction_text(prediction, GENERATOR)
    texts[folder / "run.json"] = run_text({
        "command":      f"gridrail law --jobs {jobs}",
        "cores":        len(os.sched_getaffinity(0)),
        "ngspice":      banner(ngspice_version()),
        "decks":        dict(tally.decks),
        "ngspice_runs": tally.runs,
        "cached":       tally.cached,
        "seconds":      {"devices": round(device_seconds, 1), "chain": round(chain_seconds, 1),
                         "arcs": round(arc_seconds, 1)},
    })
    replace_files(texts)
    return folder


# ------------------------------------------------------------------
# Per-arc sweeps
# ------------------------------------------------------------------

# Corners of the per-arc law. The shifters are swept against VPWR with
# their input rail at 1.20 V, the lower end of their declared range.
LAW_CORNER  = "tt_025C_1v80"
VPWR_CORNER = "tt_025C_1v80_1v20"

# Supply axes in hundredths of a volt, top first. A sweep starts at
# the highest value of its axis at which the cell is legal at the
# sweep's corner (architecture section 6, item 5).
TOP_CV          = 200
INPUT_BOTTOM_CV = 60
VPWR_BOTTOM_CV  = 120
STEP_CV         = 5

# A point that has not crossed runs again with its stop time at least
# STOP_PER_DELAY times the delay at the nearest switched point above.
STOP_PER_DELAY = 20

ARC_GENERATOR = "gridrail/law/sweeps.py with templates/decks/sweep.sp.j2"

EDGES = ("rise", "fall")


@dataclass(frozen=True)
class ArcLaw:
    """One arc and input edge against one swept rail, at a corner, swept
    from `top_cv`, the highest legal value of the axis, down."""
    cell:      Cell
    arc:       Arc
    edge:      str
    edge_out:  str
    rail:      str
    corner:    str
    bottom_cv: int
    top_cv:    int

    @property
    def name(self) -> str:
        short_name = self.cell.name.removeprefix(KIT_PREFIX)
        return f"{short_name}.{self.arc.label}.{self.edge_out}.{self.rail}"

    @property
    def top(self) -> float:
        return self.top_cv / 100

    @property
    def supplies(self) -> tuple[float, ...]:
        return tuple(centivolts / 100
                     for centivolts in range(self.top_cv, self.bottom_cv - 1, -STEP_CV))


@dataclass(frozen=True)
class ArcSweep:
    """A law's sweep with its deck setting and reference point (slew ns, load pF)."""
    law:       ArcLaw
    setting:   Setting
    reference: tuple[float, float]


def input_rail(cell: Cell, arc: Arc) -> str:
    """The rail of the arc's input: the related_power_pin of its related pin."""
    return cell.pin(arc.related).related_power_pin


def legal_top(law: ArcLaw) -> int:
    """The highest value of the axis from TOP_CV down to the law's
    bottom, in hundredths of a volt, at which its cell is legal at the
    law's corner by the cell's own rule (Cell.absent_reason); no legal
    value stops gridrail naming the law. The law's own top_cv is not read."""
    corner = parse_corner(law.corner)
    axis = range(TOP_CV, law.bottom_cv - 1, -STEP_CV)
    for centivolts in axis:
        if law.cell.absent_reason(corner_at(corner, law.rail, centivolts / 100)) is None:
            return centivolts
    reason = law.cell.absent_reason(corner_at(corner, law.rail, TOP_CV / 100))
    raise GridrailError(f"law {law.name}: {law.cell.name} is legal at no {law.rail} value from "
                        f"{TOP_CV / 100:.2f} V down to {law.bottom_cv / 100:.2f} V at "
                        f"{law.corner} (at {TOP_CV / 100:.2f} V: {reason})")


def illegal_above(law: ArcLaw) -> str | None:
    """Why the cell is illegal at the axis value just above the law's
    top, or None for a law that starts at the top of the axis."""
    if law.top_cv >= TOP_CV:
        return None
    corner = corner_at(parse_corner(law.corner), law.rail, (law.top_cv + STEP_CV) / 100)
    return law.cell.absent_reason(corner)


def arc_laws(cells: list[Cell]) -> list[ArcLaw]:
    """Every arc and edge against its input-side rail, and the shifters'
    arcs against VPWR as well, each from its highest legal value."""
    laws = []
    for cell in cells:
        rails = [(LAW_CORNER, None, INPUT_BOTTOM_CV)]
        if cell.attributes.get("is_level_shifter"):
            rails.append((VPWR_CORNER, "VPWR", VPWR_BOTTOM_CV))
        for corner, rail, bottom_cv in rails:
            for arc in cell.arcs:
                for edge in EDGES:
                    law = ArcLaw(cell=cell, arc=arc, edge=edge,
                                 edge_out=output_edge(cell, arc, edge),
                                 rail=rail or input_rail(cell, arc), corner=corner,
                                 bottom_cv=bottom_cv, top_cv=TOP_CV)
                    laws.append(replace(law, top_cv=legal_top(law)))
    names = [law.name for law in laws]
    if len(set(names)) != len(names):
        raise GridrailError("two arc laws share a name")
    return laws


def plan_sweeps(cells: list[Cell], pdk_root: Path, net_dir: Path) -> list[ArcSweep]:
    """Deck setting and reference point of every arc law."""
    plans, settings = [], {}
    for law in arc_laws(cells):
        key = (law.cell.name, law.corner)
        if key not in settings:
            setting, path = setting_for(law.cell, parse_corner(law.corner), pdk_root, net_dir)
            settings[key] = (setting, path, kit.read_grids(path, law.cell.name))
        setting, path, grids = settings[key]
        reference = kit.reference_point(grids, law.cell.name, law.arc.related, law.arc.output,
                                        path)
        plans.append(ArcSweep(law=law, setting=setting, reference=reference))
    return plans


def stop_time(plan: ArcSweep, values: list, position: int, retry: int) -> float:
    """Stop time in s of one point of a sweep deck at a retry."""
    times = edge_times(plan.setting.header, plan.reference[0])
    stop, _ = run_length(times, plan.reference[1])
    above = next((value for value in reversed(values[:position]) if value is not None), None)
    if retry and above is not None:
        stop = max(stop, STOP_PER_DELAY * above)
    return stop * STRETCH ** retry


def switched(plan: ArcSweep, supply: float, row: dict, where: str) -> bool:
    """Whether a point measured, at the point's supply; False when the
    output did not cross."""
    corner  = corner_at(plan.setting.corner, plan.law.rail, supply)
    setting = replace(plan.setting, corner=corner)
    return output_switched(setting, plan.law.arc, plan.law.edge, row, where)


def sweep_deck_name(plan: ArcSweep, retry: int) -> str:
    name = f"law/{plan.law.corner}/{plan.law.name}"
    return name + (f"/retry{retry}" if retry else "")


def sweep_arcs(plans: list[ArcSweep], jobs: int, build_dir: Path, progress=None) -> dict:
    """Delay of every planned sweep at each supply, None where the output
    did not cross after RETRIES retries, as Sweep objects by name."""
    values  = {plan.law.name: [None] * len(plan.law.supplies) for plan in plans}
    waiting = {plan.law.name: list(range(len(plan.law.supplies))) for plan in plans}
    by_name = {plan.law.name: plan for plan in plans}

    for retry in range(RETRIES + 1):
        order = [name for name in waiting if waiting[name]]
        if not order:
            break
        decks = []
        for name in order:
            plan = by_name[name]
            points = [SupplyPoint(supply=plan.law.supplies[position],
                                  stop=stop_time(plan, values[name], position, retry))
                      for position in waiting[name]]
            decks.append(sweep_deck(plan.setting, plan.law.arc, plan.law.edge, plan.law.rail,
                                    plan.reference, points, sweep_deck_name(plan, retry)))
        outputs = run_decks(decks, jobs, build_dir, progress=progress)

        # judge each point
        for name, deck, rows in zip(order, decks, outputs):
            plan, still = by_name[name], []
            for position, row in zip(waiting[name], rows):
                supply = plan.law.supplies[position]
                where = f"deck {deck.name}, {plan.law.rail} {supply:.2f} V"
                if switched(plan, supply, row, where):
                    values[name][position] = row["delay"]
                else:
                    still.append(position)
            waiting[name] = still

    return {plan.law.name: arc_sweep(plan, values[plan.law.name]) for plan in plans}


def arc_sweep(plan: ArcSweep, values: list) -> Sweep:
    law, corner = plan.law, plan.setting.corner
    swept = swept_pins(law.cell, corner, law.rail)
    conditions = {
        "cell":        law.cell.name,
        "arc":         law.arc.label,
        "sense":       law.arc.sense,
        "input_edge":  law.edge,
        "output_edge": law.edge_out,
        "slew_ns":     plan.reference[0],
        "load_pF":     plan.reference[1],
        "corner":      corner.name,
        "process":     corner.process,
        "temperature": corner.temperature,
        "swept":       swept,
        "rails":       {pg_pin.name: corner.rails[pg_pin.voltage] for pg_pin in law.cell.pg_pins
                        if pg_pin.name not in swept},
    }
    return Sweep(name=law.name, quantity=f"cell_{law.edge_out}", axis=law.rail, unit="s",
                 conditions=conditions,
                 points=[SweepPoint(x=supply, value=value)
                         for supply, value in zip(law.supplies, values)])


def fit_arcs(sweeps: dict[str, Sweep]) -> dict[str, Fit]:
    """t = K V / (V - Vth)^alpha of each arc, edge and rail."""
    return {name: law_fit(sweep, "delay", grow(sweep, "delay")) for name, sweep in sweeps.items()}

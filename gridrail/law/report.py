# ------------------------------------------------------------------
# report.py : the fit report, from the law results
# ------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.files import check_targets, replace_files
from gridrail.kit.cells import KIT_PREFIX, Arc, Cell
from gridrail.kit.corners import models_range, outside_models
from gridrail.law.checklaw import LawFiles, arc_expectations, judge_law, read_floors, read_law
from gridrail.law.fits import SLACK_V, at_or_above, held_out_place
from gridrail.law.sweeps import STEP_CV, TOP_CV, ArcLaw, arc_laws, illegal_above
from gridrail.results import Sweep, fit_path, read_prediction, read_run

DEVICES     = ("device_nfet_01v8", "device_pfet_01v8", "device_pfet_01v8_hvt")
CHAIN       = ("chain_tphl", "chain_tplh", "chain_tpavg")
PREDICTIONS = (("prediction_chain_tphl", "tPHL"), ("prediction_chain_tplh", "tPLH"))

# Upper edges of the error bins in percent; the last bin is open.
BIN_EDGES = (0.5, 1.0, 2.0, 3.0, 4.0, 5.0)

# Histogram classes of the per-arc laws, in the table's order.
ARC_CLASSES = ("shifter arcs", "isolation data arcs", "isolation enable arcs", "always-on arc")

# Wall times the run record must hold, with their labels.
STAGE_TIMES = (("devices", "device sweeps"), ("chain", "chain sweep"), ("arcs", "arc sweeps"))

# The study's own finding on its chain (section V B).
STUDY_FINDING = ("The study found its prediction under 10% between the extremes of its "
                 "supply range, with 46.12% near threshold and 33.10% near 3 V "
                 "(Verification of the Alpha-Power Law by a CMOS Inverter Chain, section V B).")


# ------------------------------------------------------------------
# Histograms
# ------------------------------------------------------------------

def bin_labels() -> list[str]:
    lower = (0.0,) + BIN_EDGES
    labels = [f"{low:g} to {high:g}%" for low, high in zip(lower, BIN_EDGES)]
    return labels + [f"over {BIN_EDGES[-1]:g}%"]


def histogram(errors: list[float]) -> list[int]:
    """Counts of relative errors per bin; a value on an edge falls in the lower bin."""
    counts = [0] * (len(BIN_EDGES) + 1)
    for error in errors:
        if not math.isfinite(error):
            raise GridrailError(f"error {error!r} cannot be binned")
        percent = 100.0 * abs(error)
        place = next((number for number, edge in enumerate(BIN_EDGES) if percent <= edge),
                     len(BIN_EDGES))
        counts[place] += 1
    return counts


# ------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------

def table(header: list[str], rows: list[list[str]]) -> str:
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]

    def line(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) \
            + " |"
    rule = "|" + "|".join("-" * (width + 2) for width in widths) + "|"
    return "\n".join([line(header), rule] + [line(row) for row in rows]) + "\n"


def volts(value) -> str:
    return "none" if value is None else f"{value:.2f}"


def percent(error: float) -> str:
    return f"{100.0 * error:+.2f}"


def span(ends) -> str:
    return "none" if ends is None else f"{ends[0]:.2f} to {ends[1]:.2f}"


def ns(seconds) -> str:
    return "did not switch" if seconds is None else f"{seconds * 1e9:.2f}"


def short(name: str) -> str:
    return name.split("_", 1)[1]


def words(items: list[str]) -> str:
    """Items joined as in a sentence, the last after "and"."""
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def temperature_words(temperature: float) -> str:
    mark = ", extrapolated" if outside_models(temperature) else ""
    return f"{temperature:g} C{mark}"


# ------------------------------------------------------------------
# Arc classes and conditions
# ------------------------------------------------------------------

def arc_class(cell: Cell, arc: Arc) -> str:
    """Histogram class of an arc, from the cell's and its input pin's attributes."""
    pin = cell.pin(arc.related).attributes

    # one flag a class, in the order of ARC_CLASSES
    found = [label for label, held in zip(ARC_CLASSES, (
        cell.attributes.get("is_level_shifter"),
        pin.get("isolation_cell_data_pin"),
        pin.get("isolation_cell_enable_pin"),
        cell.attributes.get("always_on"),
    )) if held]
    if len(found) != 1:
        said = words(found) if found else "none"
        raise GridrailError(f"{cell.path}: arc {arc.label} must fall in one histogram class "
                            f"of {', '.join(ARC_CLASSES)}, it falls in {said}")
    return found[0]


def condition(sweep: Sweep, key: str):
    if key not in sweep.conditions:
        raise GridrailError(f"sweep {sweep.name}: conditions lack {key}")
    return sweep.conditions[key]


def condition_number(sweep: Sweep, key: str) -> float:
    value = condition(sweep, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or \
            not math.isfinite(value):
        raise GridrailError(f"sweep {sweep.name}: condition {key} {value!r} is not a number")
    return float(value)


def gated_laws(folder: Path, floors: dict[str, float]) -> dict[str, LawFiles]:
    """Every device fit and chain law, read and judged by check-law at
    its committed floor. Any fault check-law finds stops the report."""
    laws = {}
    for name in DEVICES + CHAIN:
        try:
            files = read_law(name, folder)
            judge_law(files, floors.get(name), "committed")
        except GridrailError as error:
            raise GridrailError(f"{name} fails check-law: {error}") from error
        laws[name] = files
    return laws


@dataclass(frozen=True)
class ArcEntry:
    """A per-arc law with its files and floor; `missed` holds check-law's
    message when the law misses."""
    law:    ArcLaw
    files:  LawFiles
    floor:  float
    missed: str | None

    @property
    def column(self) -> str:
        return f"{self.law.arc.label} {self.law.edge_out} {self.law.rail}"


def arc_entries(folder: Path, cells: list[Cell]) -> list[ArcEntry]:
    """Every per-arc law, read and judged by check-law.

    A file that is missing, garbled or of another law stops the report.
    A law that reads but misses stays, with check-law's message.
    """
    expectations = arc_expectations(cells)
    entries = []
    for law in arc_laws(cells):
        # an arc of no class stops the report
        arc_class(law.cell, law.arc)
        floor, sweep_of = expectations[law.name]
        files = read_law(law.name, folder, sweep_of)
        try:
            judge_law(files, floor, "required")
            missed = None
        except GridrailError as error:
            missed = str(error)
        entries.append(ArcEntry(law=law, files=files, floor=floor, missed=missed))
    return entries


# ------------------------------------------------------------------
# Law tables
# ------------------------------------------------------------------

def _in_range(fit, floor: float) -> list:
    return [row for row in fit.held_out if at_or_above(row.x, floor)]


def _worst(judged: list) -> str:
    worst = max(judged, key=lambda row: abs(row.error), default=None)
    return "none" if worst is None else f"{100 * abs(worst.error):.2f} at {worst.x:g}"


def _parameters(fit) -> list[str]:
    return [f"{fit.parameters['K']:.5g}", f"{fit.parameters['Vth']:.4f}",
            f"{fit.parameters['alpha']:.4f}"]


def _summary_rows(fits: dict, floors: dict) -> list[list[str]]:
    rows = []
    for name, fit in fits.items():
        judged = _in_range(fit, floors[name])
        rows.append([short(name) if name.startswith("device") else name.split("_")[1],
                     *_parameters(fit), f"{fit.top:.2f} to {fit.first_floor:.2f}",
                     volts(fit.growth_floor), volts(floors[name]), str(len(judged)),
                     _worst(judged)])
    return rows


def _error_rows(fits: dict, floors: dict) -> list[list[str]]:
    """Held-out errors in percent, one row a point, one column a law.

    Below a law's committed floor the error stands in parentheses.
    """
    # points where no law has a value above zero are left out
    xs = sorted({row.x for fit in fits.values() for row in fit.held_out if row.fitted > 0.0},
                reverse=True)
    rows = []
    for x in xs:
        cells = [f"{x:.2f}"]
        for name, fit in fits.items():
            row = next((row for row in fit.held_out if math.isclose(row.x, x, abs_tol=SLACK_V)),
                       None)
            if row is None:
                cells.append("")
            elif at_or_above(row.x, floors[name]):
                cells.append(percent(row.error))
            else:
                cells.append(f"({percent(row.error)})")
        rows.append(cells)
    return rows


def _law_tables(fits: dict, floors: dict, noun: str, axis: str, columns: list[str]) -> str:
    """A law's summary table, then the held-out error of every point."""
    summary = table([noun, "K", "Vth (V)", "alpha", "first window (V)", "growth floor (V)",
                     "committed floor (V)", "held-out points", "worst error (%)"],
                    _summary_rows(fits, floors))
    errors = table([axis] + columns, _error_rows(fits, floors))
    return (f"{summary}\nThe held-out error of every point follows, in %. An error in "
            f"parentheses lies below that {noun}'s committed floor and is not judged.\n\n"
            f"{errors}")


# ------------------------------------------------------------------
# Per-arc sections
# ------------------------------------------------------------------

def _held_rails(rails: dict) -> str:
    """Fixed rails grouped by value, highest first, as a clause."""
    groups = {}
    for name, value in rails.items():
        groups.setdefault(value, []).append(name)
    clauses = []
    for value in sorted(groups, reverse=True):
        names = groups[value]
        verb = "" if clauses else (" stays" if len(names) == 1 else " stay")
        clauses.append(f"{words(names)}{verb} at {value:.2f} V")
    if len(clauses) == 1:
        return clauses[0]
    return ", ".join(clauses[:-1]) + ", and " + clauses[-1]


def _cell_opening(cell: Cell, entries: list[ArcEntry]) -> str:
    """Input-side rail, reference points and the corner of every swept rail."""
    name = cell.name.removeprefix(KIT_PREFIX)
    sentences = [f"The input-side rail of {name} is {cell.law_rail}."]

    # reference points
    references = {}
    for entry in entries:
        sweep = entry.files.sweep
        point = (condition_number(sweep, "slew_ns"), condition_number(sweep, "load_pF"))
        labels = references.setdefault(point, [])
        if entry.law.arc.label not in labels:
            labels.append(entry.law.arc.label)
    if len(references) == 1:
        (slew, load), = references
        sentences.append(f"Its laws are taken at the reference point of {slew:g} ns input slew "
                         f"and {load:g} pF load.")
    else:
        sentences.append("Its arcs have reference points of their own.")
        for (slew, load), labels in references.items():
            verb = "is" if len(labels) == 1 else "are"
            sentences.append(f"{words(labels)} {verb} taken at {slew:g} ns input slew and "
                             f"{load:g} pF load.")

    # corners of the swept rails
    corners = []
    for entry in entries:
        sweep = entry.files.sweep
        rails = condition(sweep, "rails")
        swept = condition(sweep, "swept")
        if not isinstance(rails, dict) or not isinstance(swept, list):
            raise GridrailError(f"sweep {sweep.name}: rails or swept pins are not given by name")
        key = (sweep.axis, condition(sweep, "corner"), condition(sweep, "process"),
               condition_number(sweep, "temperature"), tuple(swept), tuple(rails.items()))
        if key not in corners:
            corners.append(key)
    for axis, corner, process, temperature, swept, rails in corners:
        sentences.append(f"The {axis} sweeps run at {corner}, process {process} at "
                         f"{temperature:g} C.")
        if outside_models(temperature):
            sentences.append(f"That temperature lies beyond the models' {models_range()}, "
                             "so these laws are extrapolated.")
        following = [pin for pin in swept if pin != axis]
        if following:
            verb = "follows" if len(following) == 1 else "follow"
            sentences.append(f"{words(following)} {verb} {axis}.")
        if rails:
            sentences.append(_held_rails(dict(rails)) + ".")
        sentences += _lower_tops([entry for entry in entries
                                  if (entry.law.rail, entry.law.corner) == (axis, corner)])
    return " ".join(sentences)


def _lower_tops(entries: list[ArcEntry]) -> list[str]:
    """Sentences on sweeps of one rail and corner that start below the
    top of the axis, at the highest value where the cell is legal."""
    sentences, said = [], set()
    for entry in entries:
        law, fit = entry.law, entry.files.fit
        if law.top_cv >= TOP_CV or law.top_cv in said:
            continue
        said.add(law.top_cv)
        sentences.append(f"The {law.rail} sweeps start at {law.top:.2f} V, the highest value of "
                         f"the axis at which the cell is legal at {law.corner}, so their first "
                         f"window runs from {fit.top:.2f} V down to {fit.first_floor:.2f} V.")
        reason = illegal_above(law)
        if reason:
            above = (law.top_cv + STEP_CV) / 100
            sentences.append(f"At {law.rail} {above:.2f} V the cell is illegal: {reason}.")
    return sentences


def _arc_row(entry: ArcEntry) -> list[str]:
    fit, sweep, law = entry.files.fit, entry.files.sweep, entry.law
    judged = _in_range(fit, entry.floor)
    temperature = condition_number(sweep, "temperature")
    return [law.arc.label, law.edge_out, law.rail, temperature_words(temperature),
            *_parameters(fit), volts(fit.top), f"{fit.top:.2f} to {fit.first_floor:.2f}",
            volts(fit.growth_floor), volts(entry.floor), str(len(judged)),
            _worst(judged), volts(sweep.highest_not_switching), f"below {entry.floor:.2f} V"]


def _arc_error_cell(entry: ArcEntry, x: float) -> str:
    sweep, fit = entry.files.sweep, entry.files.fit
    position = next((position for position, point in enumerate(sweep.points)
                     if math.isclose(point.x, x, abs_tol=SLACK_V)), None)

    # not a held-out point of this sweep
    if position is None or not held_out_place(position):
        return ""
    if sweep.points[position].value is None:
        return "did not switch"
    row = next((row for row in fit.held_out if math.isclose(row.x, x, abs_tol=SLACK_V)), None)
    if row is None:
        return "no value"
    if at_or_above(x, entry.floor):
        return percent(row.error)
    return f"({percent(row.error)})"


def _arc_error_rows(entries: list[ArcEntry]) -> list[list[str]]:
    xs = sorted({point.x for entry in entries
                 for position, point in enumerate(entry.files.sweep.points)
                 if held_out_place(position)},
                reverse=True)
    return [[f"{x:.2f}"] + [_arc_error_cell(entry, x) for entry in entries] for x in xs]


def cell_section(section: int, cell: Cell, entries: list[ArcEntry]) -> str:
    name = cell.name.removeprefix(KIT_PREFIX)
    kept = [entry for entry in entries if entry.missed is None]
    missed = [entry for entry in entries if entry.missed is not None]
    parts = [f"\n## {section}. {name}\n\n", _cell_opening(cell, entries), "\n\n"]
    add = parts.append

    # laws
    if kept:
        add("The table gives each law t = K V / (V - Vth)^alpha, with t in s and V the swept "
            "rail in V, beside the temperature of its corner, the top of its sweep and its "
            "first window. The worst held-out error is in %, at the rail in V, inside the "
            "required floor. Below the floor the region is table-only.\n\n")
        add(table(["arc", "output edge", "swept rail", "temperature", "K", "Vth (V)", "alpha",
                   "sweep top (V)", "first window (V)", "growth floor (V)",
                   "required floor (V)", "held-out points",
                   "worst error (%)", "highest rail not switching (V)", "table-only region"],
                  [_arc_row(entry) for entry in kept]))
    else:
        add("No law of this cell passed check-law.\n")

    # misses
    if missed:
        add("\nThe laws below missed check-law. They are left out of this section's tables and "
            "of the histograms, and stand here with check-law's finding.\n\n")
        add(table(["law", "check-law"], [[entry.law.name, entry.missed] for entry in missed]))

    # held-out errors
    if kept:
        add("\nThe held-out error of every point follows, in %, one column a law by arc, output "
            "edge and swept rail. An error in parentheses lies below the required floor and is "
            "not judged. A point where the rail lies at or below the law's Vth has no value.\n\n")
        add(table(["rail (V)"] + [entry.column for entry in kept], _arc_error_rows(kept)))
    return "".join(parts)


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def _lower_top_words(entries: list[ArcEntry]) -> str:
    """A sentence naming the per-arc laws whose sweep starts below the
    top of the axis, with their tops and first windows."""
    groups = {}
    for entry in entries:
        if entry.law.top_cv < TOP_CV:
            fit = entry.files.fit
            groups.setdefault((fit.top, fit.first_floor), []).append(entry.law.name)
    if not groups:
        return f"Every per-arc sweep starts at {TOP_CV / 100:.2f} V."
    clauses = []
    for (top, floor), names in groups.items():
        verb, their = ("starts", "its") if len(names) == 1 else ("start", "their")
        clauses.append(f"{words(names)}, which {verb} at {top:.2f} V with {their} first window "
                       f"down to {floor:.2f} V")
    return f"The per-arc sweeps start at {TOP_CV / 100:.2f} V, except {'; '.join(clauses)}."


def _corner_rows(families: list[tuple[str, list[Sweep]]]) -> list[list[str]]:
    """One row a family of laws and the corner its sweeps ran at."""
    groups = {}
    for family, sweeps in families:
        for sweep in sweeps:
            corner = sweep.conditions.get("corner")
            key = (family, corner, condition(sweep, "process"),
                   condition_number(sweep, "temperature"))
            groups[key] = groups.get(key, 0) + 1
    rows = []
    for (family, corner, process, temperature), count in groups.items():
        label = f"{count} {family}" + (f" at {corner}" if corner else "")
        rows.append([label, process, f"{temperature:g}",
                     "extrapolated" if outside_models(temperature) else "inside"])
    return rows


def render(folder: Path, floors_path: Path, cells: list[Cell]) -> str:
    folder = Path(folder)
    floors = read_floors(floors_path)
    run = read_run(folder / "run.json")
    seconds = run["seconds"]
    lacking = [stage for stage, _ in STAGE_TIMES if stage not in seconds]
    if lacking:
        raise GridrailError(f"{folder / 'run.json'}: seconds lack {', '.join(lacking)}")
    gated = gated_laws(folder, floors)
    devices = {name: gated[name].fit for name in DEVICES}
    chain = {name: gated[name].fit for name in CHAIN}
    sweeps = {name: files.sweep for name, files in gated.items()}
    predictions = {name: read_prediction(fit_path(folder, name)) for name, _ in PREDICTIONS}
    entries = arc_entries(folder, cells)
    device_conditions = sweeps[DEVICES[0]].conditions
    chain_conditions = sweeps[CHAIN[0]].conditions

    parts = []
    add = parts.append
    add("# gridrail fit report\n\n")
    add("This file is generated. `make law` writes it with `gridrail fit-report` "
        "(gridrail/law/report.py) from the sweeps and fits in build/results/law, the committed "
        "floors in law/floors.toml and the cell descriptions in cells/. Edit the generator, "
        "not this file.\n\n")

    # run
    add("## 1. Run\n\n")
    add("Every figure below comes from the run that this table describes.\n\n")
    add(table(["item", "value"], [
        ["command", f"`{run['command']}`"],
        ["cores", str(run["cores"])],
        ["simulator", run["ngspice"]],
        ["models", "sky130A"],
        ["decks", ", ".join(f"{count} {kind}" for kind, count in run["decks"].items())],
        ["ngspice runs", str(run["ngspice_runs"])],
        ["results read from build/cache", str(run["cached"])],
    ] + [[f"wall time of the {label}", f"{seconds[stage]:.1f} s"]
         for stage, label in STAGE_TIMES]))
    add(f"\nThe laws were made at the corners below. A law made at a temperature beyond the "
        f"models' {models_range()} is marked extrapolated here and beside the law.\n\n")
    add(table(["laws", "process", "temperature (C)", f"models' {models_range()}"],
              _corner_rows([("device fits", [sweeps[name] for name in DEVICES]),
                            ("chain laws", [sweeps[name] for name in CHAIN]),
                            ("per-arc laws", [entry.files.sweep for entry in entries])])))
    add("\nEach law is fitted by the rule of architecture section 6. A sweep runs from its "
        "top down, and training and held-out points alternate from that top. The first "
        "window holds the top quarter of the axis from the sweep's top, the training points "
        "from the top down to three quarters of it, so a sweep from 2.00 V has its first "
        "window from 2.00 V down to 1.50 V. The device and chain tables give each law's first "
        "window. A per-arc sweep starts at the highest value of its axis, from "
        f"{TOP_CV / 100:.2f} V down in {STEP_CV / 100:.2f} V steps, at which its cell is legal "
        "at the sweep's corner, and each cell's table gives the sweep top and first window of "
        f"every law. {_lower_top_words(entries)} The first window grows one training point at "
        "a time while every training residual stays within half the bound. check-law refits "
        "each law down to its floor and holds every held-out point there to the bound, 5% of "
        "Id for the devices and 5% or 2 ps for the delays. The floors of the device fits and "
        "chain laws are committed in law/floors.toml, and the report is written only when "
        "each of them passes check-law at its committed floor. A per-arc law takes the "
        "required floor of its cell in cells/CELL.toml, and below it the cell's timing is "
        "table-only, the near-threshold region where the study found the law fails.\n\n")

    # devices
    add("## 2. Device fits\n\n")
    add(f"Each device is swept in Vgs at Vds {device_conditions['Vds']:g} V, W "
        f"{device_conditions['W']:g} um and L {device_conditions['L']:g} um. The table gives "
        "the law Id = K (Vgs - Vth)^alpha of each, with Id in A and the floors and the worst "
        "held-out error (in %, at Vgs in V) inside the committed floor.\n\n")
    add(_law_tables(devices, floors, "device", "Vgs (V)",
                    [short(name) for name in DEVICES]))

    # chain
    add("\n## 3. Inverter chain\n\n")
    add(f"The chain has {chain_conditions['stages']} stages of an inverter of nfet_01v8 and "
        f"pfet_01v8, each loaded with {chain_conditions['load_pF']:g} pF, as in the study "
        "(Verification of the Alpha-Power Law by a CMOS Inverter Chain, section V B). tPHL "
        "and tPLH are taken at the third stage from its input's 50% to its output's 50%, and "
        "tPAVG is their mean. The table gives the study's Table 1 columns for sky130, in ns.\n\n")
    rows = []
    by_x = {name: {point.x: point.value for point in sweeps[name].points} for name in CHAIN}
    for point in sweeps["chain_tphl"].points:
        rows.append([f"{point.x:.2f}"] + [ns(by_x[name].get(point.x)) for name in CHAIN])
    add(table(["VDD (V)", "tPHL (ns)", "tPLH (ns)", "tPAVG (ns)"], rows))
    dead = [sweeps[name].highest_not_switching for name in ("chain_tphl", "chain_tplh")]
    dead = [value for value in dead if value is not None]
    if dead:
        add(f"\nThe chain did not switch at {max(dead):.2f} V and below where so marked.\n")
    else:
        add("\nThe chain switched at every point of the sweep.\n")

    # chain laws
    add("\n## 4. Chain laws\n\n")
    add("Each delay is fitted as K V / (V - Vth)^alpha with all three parameters free, with "
        "the delay in s. The table gives each law with its floors and the worst held-out "
        "error (in %, at VDD in V) inside the committed floor.\n\n")
    add(_law_tables(chain, floors, "delay", "VDD (V)", ["tPHL", "tPLH", "tPAVG"]))

    # study prediction
    add("\n## 5. Study prediction\n\n")
    windows = {(predictions[name].top, predictions[name].first_floor) for name, _ in PREDICTIONS}
    if len(windows) != 1:
        raise GridrailError("the study predictions were fitted in different first windows, "
                            + ", ".join(f"{top:g} to {floor:g} V" for top, floor in windows))
    (top, floor), = windows
    add("As the study does, tPHL is predicted from the NMOS device fit and tPLH from the PMOS "
        "device fit, with Vth and alpha of the device and K alone fitted to the chain's "
        f"training points from {top:.2f} V to {floor:.2f} V. The table gives each prediction "
        "and the widest range of VDD in which every point stays within 5% and within 10%.\n\n")
    rows = []
    for name, label in PREDICTIONS:
        prediction = predictions[name]
        window = [point for point in prediction.points if point.x >= prediction.first_floor]
        worst_top = max(abs(point.error) for point in window)
        rows.append([label, short(prediction.device), f"{prediction.parameters['K']:.5g}",
                     f"{prediction.parameters['Vth']:.4f}",
                     f"{prediction.parameters['alpha']:.4f}",
                     f"{100 * worst_top:.2f}", span(prediction.range_5),
                     span(prediction.range_10)])
    add(table(["delay", "device fit", "K", "Vth (V)", "alpha",
               f"worst error {top:.2f} to {floor:.2f} V (%)", "within 5% (V)", "within 10% (V)"],
              rows))
    add("\nThe error of every point follows, in %.\n\n")
    xs = sorted({point.x for name, _ in PREDICTIONS for point in predictions[name].points},
                reverse=True)
    rows = []
    for x in xs:
        row = [f"{x:.2f}"]
        for name, _ in PREDICTIONS:
            point = next((point for point in predictions[name].points
                          if math.isclose(point.x, x, abs_tol=SLACK_V)), None)
            row.append("" if point is None else percent(point.error))
        rows.append(row)
    add(table(["VDD (V)", "tPHL", "tPLH"], rows))
    worst = {label: max(abs(point.error) for point in predictions[name].points
                        if point.x >= predictions[name].first_floor)
             for name, label in PREDICTIONS}
    add(f"\n{STUDY_FINDING} On sky130 the prediction already misses the 5% bound inside its "
        f"own first window, by {100 * worst['tPHL']:.2f}% for tPHL and "
        f"{100 * worst['tPLH']:.2f}% for tPLH, so it is reported and not gated. The "
        "architecture document, section 6, step 4, gives the cause. Each stage's input edge "
        "is the previous stage's output, driven by the other device, so one device's law does "
        "not fix the stage's delay. The chain laws of section 4 fit the chain's own sweep "
        "and are gated.\n")

    # cells
    sections = 6
    for cell in sorted(cells, key=lambda cell: cell.name):
        add(cell_section(sections, cell, [entry for entry in entries
                                          if entry.law.cell.name == cell.name]))
        sections += 1

    # histograms
    add(f"\n## {sections}. Error histograms\n\n")
    add("The table counts the held-out points of each class inside each law's floor by their "
        "error against the written law. A value on a bin's upper edge counts in that bin. "
        "The shifters' VPWR laws count as shifter arcs.")
    missed = [entry.law.name for entry in entries if entry.missed is not None]
    if len(missed) == 1:
        add(f" The law that missed check-law, {missed[0]}, is not counted.")
    elif missed:
        add(f" The laws that missed check-law, {words(missed)}, are not counted.")
    add("\n\n")
    errors = {"devices": [row.error for name, fit in devices.items()
                          for row in _in_range(fit, floors[name])],
              "chain":   [row.error for name, fit in chain.items()
                          for row in _in_range(fit, floors[name])]}
    errors.update({label: [] for label in ARC_CLASSES})
    for entry in entries:
        if entry.missed is None:
            errors[arc_class(entry.law.cell, entry.law.arc)].extend(
                row.error for row in _in_range(entry.files.fit, entry.floor))
    rows = [[label] + [str(count) for count in histogram(values)]
            for label, values in errors.items()]
    add(table(["class"] + bin_labels(), rows))
    return "".join(parts)


def write_report(folder: Path, floors_path: Path, target: Path, cells: list[Cell]) -> None:
    # a target that cannot be written stops before the render
    check_targets([target])
    replace_files({Path(target): render(folder, floors_path, cells)})

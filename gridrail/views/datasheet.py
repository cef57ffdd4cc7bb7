# ------------------------------------------------------------------
# datasheet.py : cell datasheets with delay against each rail
# ------------------------------------------------------------------

import io
import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import FormatStrFormatter, LogLocator

from gridrail.errors import GridrailError
from gridrail.files import check_targets, replace_files
from gridrail.kit.cells import KIT_PREFIX, Cell
from gridrail.kit.corners import extrapolation_line
from gridrail.law.fits import SLACK_V, law_value
from gridrail.law.pairs import (Worst, declared_corners, legal_pairs, of_cell, pair_corner,
                                pair_rails, pair_words, rail_values, worst_delay)
from gridrail.law.report import (ArcEntry, arc_entries, condition, table, temperature_words, volts,
                                 words)
from gridrail.measure.decks import output_edge, swept_pins
from gridrail.results import EDGES, PairsRecord, pairs_path, read_pairs, read_run

GENERATOR = "gridrail datasheet (gridrail/views/datasheet.py)"

# Headings that check-datasheet finds its tables under.
PAIRS_HEADING      = "Delay over rail pairs"
WORST_HEADING      = "Worst delay"
TABLE_ONLY_HEADING = "Outside the declared range"

# Plots: small enough to commit, and the same bytes on every rebuild,
# since the PNG writer would otherwise stamp matplotlib's version.
DPI          = 80
PANEL_INCHES = (4.6, 3.2)
PNG_METADATA = {"Software": None}
PLOT_LIMIT   = 100_000

# Colours of the two output edges and of the marked regions.
EDGE_COLOURS = {"rise": "#1f77b4", "fall": "#d62728"}
TABLE_ONLY   = "#c8c8c8"
NOT_JUDGED   = "#f2e2a0"

# The delay axis ends this many times above the slowest point at or
# above the growth floor; slower points near threshold sit on its edge.
HEADROOM = 4.0


# ------------------------------------------------------------------
# Names and numbers
# ------------------------------------------------------------------

def short_name(cell: Cell) -> str:
    return cell.name.removeprefix(KIT_PREFIX)


def datasheet_path(folder: Path, cell: Cell) -> Path:
    return Path(folder) / f"{short_name(cell)}.md"


def plot_name(cell: Cell, rail: str) -> str:
    return f"{short_name(cell)}.{rail}.png"


def ns(seconds: float | None) -> str:
    """Delay in ns to 0.1 ps, or the words for a point that did not switch."""
    return "did not switch" if seconds is None else f"{seconds * 1e9:.4f}"


def column(label: str, edge: str) -> str:
    return f"{label} {edge} (ns)"


# ------------------------------------------------------------------
# Inputs of one cell
# ------------------------------------------------------------------

@dataclass(frozen=True)
class CellData:
    """What one datasheet is written from."""
    cell:    Cell
    pairs:   PairsRecord
    entries: list
    worst:   dict


def cell_data(cell: Cell, pairs: PairsRecord, entries: list[ArcEntry]) -> CellData:
    """A cell's pairs and laws, held to its description."""
    where = f"rail pairs of {cell.name}"
    of_cell(cell, pairs, where)
    labels = [arc.label for arc in cell.arcs]
    if [arc.label for arc in pairs.arcs] != labels:
        raise GridrailError(f"{where}: arcs {[arc.label for arc in pairs.arcs]}, the cell's "
                            f"are {labels}")
    for arc in cell.arcs:
        record = pairs.arc(arc.label)
        if record.sense != arc.sense:
            raise GridrailError(f"{where}, {arc.label}: sense {record.sense}, the cell's is "
                                f"{arc.sense}")
        for edge_out in EDGES:
            if output_edge(cell, arc, record.input_edge(edge_out)) != edge_out:
                raise GridrailError(f"{where}, {arc.label}: output {edge_out} is held under "
                                    f"input {record.input_edge(edge_out)}, which the "
                                    "function does not give")

    # every arc and edge over the legal pairs, in their order
    legal = legal_pairs(cell)
    for arc in pairs.arcs:
        for edge in EDGES:
            held = [point.rails for point in arc.points(edge)]
            if held != legal:
                missing = [pair for pair in legal if pair not in held]
                said = (f"lacks the legal pair {pair_words(missing[0])}" if missing
                        else "holds the legal pairs in another order or a pair more")
                raise GridrailError(f"{where}, {arc.label} output {edge}: {said}")
    worst = {arc.label: worst_delay(cell, pairs, arc.label) for arc in cell.arcs}
    return CellData(cell=cell, pairs=pairs, entries=entries, worst=worst)


def held_rails(entry: ArcEntry) -> dict:
    """Rails the law's sweep held, by pg_pin name."""
    rails = condition(entry.files.sweep, "rails")
    if not isinstance(rails, dict):
        raise GridrailError(f"sweep {entry.files.sweep.name}: rails are not given by name")
    return rails


def on_sweep(data: CellData, entry: ArcEntry) -> list:
    """Pairs of the law's arc and edge whose other rails sit where its sweep held them,
    as (rail value, delay) in the order of the rail."""
    held, rail = held_rails(entry), entry.law.rail
    points = []
    for point in data.pairs.arc(entry.law.arc.label).points(entry.law.edge_out):
        others = {name: value for name, value in point.rails.items() if name != rail}
        if all(name in held and math.isclose(held[name], value, abs_tol=SLACK_V)
               for name, value in others.items()):
            points.append((point.rails[rail], point.delay))
    return sorted(points)


def sweep_top(entry: ArcEntry) -> float:
    return entry.files.sweep.points[0].x


def growth_floor(entry: ArcEntry) -> float:
    """Lower end of the fitted window; the first window's where it already missed."""
    fit = entry.files.fit
    return fit.first_floor if fit.growth_floor is None else fit.growth_floor


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

def _figure(panels: int):
    """A figure on the Agg canvas with one panel a law, two abreast."""
    columns = 2 if panels > 1 else 1
    rows = math.ceil(panels / columns)
    figure = Figure(figsize=(PANEL_INCHES[0] * columns, PANEL_INCHES[1] * rows))
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, columns, squeeze=False)
    for axis in axes.flat[panels:]:
        axis.set_visible(False)
    return figure, list(axes.flat[:panels])


def _delay_axis(axis) -> None:
    """A log delay axis in ns with plain numbers at its decades."""
    axis.set_yscale("log")
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_locator(LogLocator(base=10, subs=(2.0, 5.0)))
    axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axis.set_ylabel("delay (ns)")
    axis.grid(True, which="major", linewidth=0.3)


def _png(figure) -> bytes:
    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=DPI, metadata=PNG_METADATA,
                   pil_kwargs={"optimize": True})
    return stream.getvalue()


def _law_panel(axis, data: CellData, entry: ArcEntry) -> None:
    """One law: its sweep, the fitted curve, the marked regions and the pairs."""
    sweep, fit, law = entry.files.sweep, entry.files.fit, entry.law
    colour = EDGE_COLOURS[law.edge_out]
    pairs = on_sweep(data, entry)
    low = min(point.x for point in sweep.points) - 0.05
    high = max([sweep_top(entry)] + [x for x, _ in pairs]) + 0.05
    floor, required = growth_floor(entry), entry.floor

    # regions
    axis.axvspan(low, floor, color=TABLE_ONLY, linewidth=0,
                 label="table-only, below the growth floor")
    if floor < required - SLACK_V:
        axis.axvspan(floor, required, color=NOT_JUDGED, linewidth=0,
                     label="fitted, not judged, growth floor to required floor")
    axis.axvline(required, color="#444444", linestyle="--", linewidth=1,
                 label="required floor")
    dead = sweep.highest_not_switching
    if dead is not None:
        axis.axvline(dead, color="black", linestyle=":", linewidth=1.2,
                     label="highest rail not switching")

    # sweep and law, points past the delay axis on its edge
    measured = [(point.x, point.value * 1e9) for point in sweep.switching]
    fitted = [value for x, value in measured if x >= floor - SLACK_V]
    fitted += [delay * 1e9 for _, delay in pairs if delay is not None]
    bottom, top = 0.8 * min(value for _, value in measured), HEADROOM * max(fitted)
    shown = [(x, value) for x, value in measured if value <= top]
    beyond = [x for x, value in measured if value > top]
    axis.plot([x for x, _ in shown], [value for _, value in shown], "o", color=colour,
              markersize=3.5, label="law sweep, measured")
    if beyond:
        axis.plot(beyond, [top] * len(beyond), "^", color="#555555", markersize=5,
                  clip_on=False, label="measured beyond the axis, in section 8")
    xs = numpy.linspace(floor, sweep_top(entry), 120)
    curve = [law_value("delay", fit.parameters, float(x)) for x in xs]
    kept = [(x, value * 1e9) for x, value in zip(xs, curve) if value is not None]
    style = "-" if entry.missed is None else "--"
    label = "law" if entry.missed is None else "law, missed check-law"
    axis.plot([x for x, _ in kept], [value for _, value in kept], style, color="black",
              linewidth=1.2, label=label)

    # rail pairs on the sweep, above it as table values
    inside = [(x, delay) for x, delay in pairs
              if delay is not None and x <= sweep_top(entry) + SLACK_V]
    above = [(x, delay) for x, delay in pairs
             if delay is not None and x > sweep_top(entry) + SLACK_V]
    if inside:
        axis.plot([x for x, _ in inside], [delay * 1e9 for _, delay in inside], "s",
                  markerfacecolor="none", markeredgecolor=colour, markersize=7,
                  label="rail pairs")
    if above:
        axis.plot([x for x, _ in above], [delay * 1e9 for _, delay in above], "^",
                  color=colour, markersize=7, label="rail pairs above the sweep, table values")
    axis.set_title(f"{law.arc.label} output {law.edge_out}, growth floor {floor:.2f} V"
                   + ("" if dead is None else f", not switching at {dead:.2f} V"), fontsize=9)

    _delay_axis(axis)
    axis.set_xlim(low, high)
    axis.set_ylim(bottom, top)
    axis.set_xlabel(f"{law.rail} (V)")


def law_plot(data: CellData, rail: str, entries: list[ArcEntry]) -> bytes:
    """Delay against a rail that has laws, one panel a law."""
    figure, axes = _figure(len(entries))
    for axis, entry in zip(axes, entries):
        _law_panel(axis, data, entry)
    corners = sorted({str(condition(entry.files.sweep, "corner")) for entry in entries})
    figure.suptitle(f"{short_name(data.cell)}: delay against {rail}. Laws of make law at "
                    f"{words(corners)}, rail pairs of make datasheet at "
                    f"{data.pairs.process} {temperature_words(data.pairs.temperature)}",
                    fontsize=9)
    _legend(figure, axes)
    return _png(figure)


def _legend(figure, axes) -> None:
    """One legend below the panels, each label once."""
    entries = {}
    for axis in axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            entries.setdefault(label, handle)
    rows = math.ceil(len(entries) / 3)
    figure.legend(list(entries.values()), list(entries), loc="lower center", ncol=3,
                  fontsize=7, frameon=False)
    height = figure.get_figheight()
    figure.tight_layout(rect=(0, (0.17 * rows + 0.05) / height, 1, 1 - 0.25 / height))


def spread_plot(data: CellData, rail: str) -> bytes:
    """Delay against a rail with no law: the pairs at each value of the other rail."""
    cell = data.cell
    other = [name for name in data.pairs.rails if name != rail]
    panels = [(arc, edge) for arc in cell.arcs for edge in EDGES]
    figure, axes = _figure(len(panels))
    for axis, (arc, edge) in zip(axes, panels):
        for level, points in _by_other(data, arc.label, edge, rail):
            switched = [(x, delay) for x, delay in points if delay is not None]
            label = ", ".join(f"{name} {value:.2f} V" for name, value in zip(other, level))
            axis.plot([x for x, _ in switched], [delay * 1e9 for _, delay in switched], "o-",
                      markersize=3.5, linewidth=1, label=label or "measured")
        _delay_axis(axis)
        axis.set_xlabel(f"{rail} (V)")
        axis.set_title(f"{arc.label} output {edge}, no law", fontsize=10)
    figure.suptitle(f"{short_name(cell)}: delay against {rail}, rail pairs of make datasheet "
                    f"at {data.pairs.process} {temperature_words(data.pairs.temperature)}",
                    fontsize=9)
    _legend(figure, axes)
    return _png(figure)


def _by_other(data: CellData, label: str, edge: str, rail: str) -> list:
    """Points (rail value, delay) of an arc and edge, grouped by the other rails' values."""
    groups = {}
    for point in data.pairs.arc(label).points(edge):
        level = tuple(value for name, value in point.rails.items() if name != rail)
        groups.setdefault(level, []).append((point.rails[rail], point.delay))
    return [(level, sorted(points)) for level, points in sorted(groups.items())]


# ------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------

def _run_section(pairs_run: dict, law_run: dict) -> str:
    def cells(run: dict) -> list[str]:
        seconds = sum(run["seconds"].values())
        return [f"`{run['command']}`", str(run["cores"]), run["ngspice"],
                ", ".join(f"{count} {kind}" for kind, count in run["decks"].items()),
                str(run["ngspice_runs"]), str(run["cached"]), f"{seconds:.1f} s"]
    rows = [[item, pairs, law] for item, pairs, law in zip(
        ["command", "cores", "simulator", "decks", "ngspice runs",
         "results read from build/cache", "wall time"], cells(pairs_run), cells(law_run))]
    return ("## 1. Run\n\n"
            "`make datasheet` wrote this file from the two runs that this table describes, "
            "the rail pairs and the laws, both with the sky130A models.\n\n"
            + table(["item", "rail pairs", "laws"], rows))


def _pins_section(cell: Cell) -> str:
    rows = []
    for pin in cell.pins:
        attributes = ", ".join(f"{name} {_value(value)}" for name, value in pin.attributes.items())
        rows.append([pin.name, pin.direction, pin.related_power_pin, pin.related_ground_pin,
                     pin.function or "", pin.power_down_function or "", attributes or "none"])
    return ("## 2. Pins\n\n"
            "The table gives each signal pin with its rails, function and Liberty "
            "attributes.\n\n"
            + table(["pin", "direction", "related_power_pin", "related_ground_pin", "function",
                     "power_down_function", "attributes"], rows))


def _value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return " to ".join(f"{float(end):.2f}" for end in value) + " V"
    return str(value)


def _supply_range(cell: Cell, pg_pin, corner) -> str:
    """Declared range of a pg_pin's rail, or the rail it follows."""
    if pg_pin.voltage in cell.rails:
        low, high = cell.rails[pg_pin.voltage]
        return f"{low:.2f} to {high:.2f}"
    if corner.rails[pg_pin.voltage] == 0.0:
        return "0"
    following = [rail for rail in cell.rails if pg_pin.name in swept_pins(cell, corner, rail)]
    return f"follows {words(following)}" if following else "not declared"


def _supplies_section(cell: Cell) -> str:
    corner = pair_corner({rail: 1.80 for rail in pair_rails(cell)})
    rows = [[pg_pin.name, pg_pin.pg_type, pg_pin.voltage, _supply_range(cell, pg_pin, corner),
             pg_pin.related_bias_pin or "none"] for pg_pin in cell.pg_pins]
    text = ("## 3. Supplies\n\n"
            "The table gives each pg_pin with its voltage name and the range of its rail that "
            "the cell description declares, in V. The Liberty of a corner outside these ranges "
            "leaves the cell out.\n\n"
            + table(["pg_pin", "pg_type", "voltage_name", "declared range (V)",
                     "related_bias_pin"], rows))
    if cell.attributes.get("always_on"):
        wells = [pg_pin for pg_pin in cell.pg_pins if pg_pin.pg_type == "nwell"]
        for well in wells:
            text += (f"\nThe always-on timing of this datasheet holds only while the n-well "
                     f"{well.name} is at {well.voltage}.\n")
    return text


def _attributes_section(cell: Cell) -> str:
    functions = [f"{pin.name} = {pin.function}" for pin in cell.outputs]
    rows = [[name, _value(value)] for name, value in cell.attributes.items()]
    return ("## 4. Function and attributes\n\n"
            f"The cell computes {words(functions)}. The table gives its cell-level Liberty "
            "attributes. The pins' own attributes stand in section 2.\n\n"
            + table(["attribute", "value"], rows))


def _references(data: CellData) -> str:
    points = [f"{arc.label} at {arc.reference[0]:g} ns input slew and {arc.reference[1]:g} pF "
              "load" for arc in data.pairs.arcs]
    return words(points)


def _pairs_section(data: CellData) -> str:
    cell, record = data.cell, data.pairs
    rails = list(record.rails)
    grid = list(itertools.product(*(rail_values(cell, rail) for rail in rails)))
    pairs = legal_pairs(cell)
    text = (f"## 5. {PAIRS_HEADING}\n\n"
            f"The table gives the delay in ns of each arc and output edge at every legal "
            f"{'pair of ' + words(rails) if len(rails) > 1 else 'value of ' + rails[0]}, taken "
            f"at each arc's reference point ({_references(data)}). `make datasheet` ran them "
            f"at process {record.process} and {temperature_words(record.temperature)}, in one "
            "deck per arc and input edge. A point whose output did not switch says so.")
    if len(pairs) < len(grid):
        illegal = next(dict(zip(rails, values)) for values in grid
                       if dict(zip(rails, values)) not in pairs)
        text += (f" {len(grid) - len(pairs)} of the {len(grid)} pairs lie outside the cell's "
                 f"legal range and are not run, as at {pair_words(illegal)} "
                 f"({cell.absent_reason(pair_corner(illegal))}).")
    if record.extrapolated:
        text += "\n\n" + extrapolation_line(record.temperature)
    header = [f"{rail} (V)" for rail in rails]
    for arc in record.arcs:
        header += [column(arc.label, edge) for edge in EDGES]
    rows = []
    for number, point in enumerate(record.arcs[0].points("rise")):
        row = [volts(point.rails[rail]) for rail in rails]
        for arc in record.arcs:
            row += [ns(arc.points(edge)[number].delay) for edge in EDGES]
        rows.append(row)
    return text + "\n\n" + table(header, rows)


def _worst_section(data: CellData) -> str:
    rails = list(data.pairs.rails)
    corners = [f"({pair_words(corner)})" for corner in declared_corners(data.cell)]
    rows = []
    for arc in data.cell.arcs:
        worst: Worst = data.worst[arc.label]
        rows.append([arc.label, ns(worst.delay), worst.edge]
                    + [volts(worst.rails[rail]) for rail in rails])
    return (f"## 6. {WORST_HEADING}\n\n"
            "The table gives each arc's worst delay over its legal pairs of section 5 and "
            "both output edges, with the output edge and the pair where it lies. The pairs "
            f"hold every corner of the declared ranges, {words(corners)}, since the slowest "
            "legal pair lies on one.\n\n"
            + table(["arc", "worst delay (ns)", "output edge"] + [f"{rail} (V)" for rail in rails],
                    rows))


def _law_rows(entries: list[ArcEntry]) -> list[list[str]]:
    rows = []
    for entry in entries:
        fit = entry.files.fit
        rows.append([entry.law.arc.label, entry.law.edge_out, f"{fit.parameters['K']:.5g}",
                     f"{fit.parameters['Vth']:.4f}", f"{fit.parameters['alpha']:.4f}",
                     volts(sweep_top(entry)), volts(growth_floor(entry)), volts(entry.floor),
                     volts(entry.files.sweep.highest_not_switching),
                     "pass" if entry.missed is None else "miss"])
    return rows


def _held_words(entries: list[ArcEntry], rail: str, cell: Cell) -> str:
    """The other rails of the cell's pairs as the laws' sweeps held them."""
    clauses = []
    for name in pair_rails(cell):
        if name == rail:
            continue
        values = sorted({held_rails(entry).get(name) for entry in entries},
                        key=lambda value: (value is None, value))
        if None in values:
            raise GridrailError(f"sweeps against {rail} of {cell.name} do not give {name}")
        clauses.append(f"{name} at {' and '.join(volts(value) for value in values)} V")
    return f" ({words(clauses)})" if clauses else ""


def _rail_section(number: str, data: CellData, rail: str, entries: list[ArcEntry],
                  plots: dict) -> str:
    cell = data.cell
    name = plot_name(cell, rail)
    if not entries:
        plots[name] = spread_plot(data, rail)
        return _spread_section(number, data, rail, name)

    plots[name] = law_plot(data, rail, entries)
    corners = sorted({str(condition(entry.files.sweep, "corner")) for entry in entries})
    tops = sorted({sweep_top(entry) for entry in entries}, reverse=True)
    text = (f"### {number} {rail}\n\n"
            f"The plot gives the delay of each arc and output edge against {rail}, measured by "
            f"the law's sweep of `make law` at {words(corners)}{_held_words(entries, rail, cell)}. "
            "The law t = K V / (V - Vth)^alpha is fitted to the sweep and drawn from its "
            "top down to its growth floor. The band from the growth floor up to the required "
            "floor is fitted but not judged, and the region below the growth floor is shaded "
            "table-only. The rail pairs of section 5 at the same rails are drawn as squares. "
            "The highest rail at which the cell did not switch is marked.")
    above = sorted({x for entry in entries for x, delay in on_sweep(data, entry)
                    if x > sweep_top(entry) + SLACK_V})
    if above:
        text += (f" The pairs at {' and '.join(volts(x) for x in above)} V lie above the "
                 f"sweep's top of {' and '.join(volts(top) for top in tops)} V, where no law "
                 "is fitted, and their delays are table values, drawn as triangles.")
    text += ("\n\nThe table gives each law with t in s and V in volts, its sweep's top and "
             "the floors in V, and its verdict in check-law.\n\n")
    text += table(["arc", "output edge", "K", "Vth (V)", "alpha", "sweep top (V)",
                   "growth floor (V)", "required floor (V)", "highest rail not switching (V)",
                   "check-law"], _law_rows(entries))
    return text + f"\n![Delay against {rail}]({name})\n"


def _spread_section(number: str, data: CellData, rail: str, name: str) -> str:
    cell = data.cell
    other = [rail_name for rail_name in data.pairs.rails if rail_name != rail]
    at = f" at each value of {words(other)}" if other else ""
    rows = []
    for arc in cell.arcs:
        for edge in EDGES:
            for level, points in _by_other(data, arc.label, edge, rail):
                delays = [delay for _, delay in points if delay is not None]
                if len(delays) != len(points):
                    spread = ["did not switch"] * 3
                else:
                    least, most = min(delays), max(delays)
                    spread = [ns(least), ns(most), f"{100 * (most - least) / least:.3f}"]
                rows.append([arc.label, edge] + [volts(value) for value in level] + spread)
    return (f"### {number} {rail}\n\n"
            f"No arc of this cell takes its input from {rail}, and no law is fitted against "
            f"it. The plot gives the measured rail pairs against {rail}{at}, and the table "
            f"their spread over {rail}, the greatest delay less the least as a share of the "
            "least.\n\n"
            + table(["arc", "output edge"] + [f"{name_} (V)" for name_ in other]
                    + ["least (ns)", "greatest (ns)", "spread (%)"], rows)
            + f"\n![Delay against {rail}]({name})\n")


def table_only_rows(entries: list[ArcEntry]) -> tuple[list[ArcEntry], list[list[str]]]:
    """Sweep delays below each law's required floor down to the highest
    rail that did not switch, one column a law that has any."""
    columns, values = [], {}
    for entry in entries:
        sweep = entry.files.sweep
        dead = sweep.highest_not_switching
        below = {point.x: ns(point.value) for point in sweep.points
                 if point.x < entry.floor - SLACK_V
                 and (dead is None or point.x > dead + SLACK_V)}
        if dead is not None and dead < entry.floor - SLACK_V:
            below[dead] = ns(None)
        if below:
            columns.append(entry)
            values[entry.law.name] = below
    xs = sorted({x for below in values.values() for x in below}, reverse=True)
    rows = [[volts(x)] + [values[entry.law.name].get(x, "") for entry in columns] for x in xs]
    return columns, rows


def _table_only_section(number: int, data: CellData) -> str:
    columns, rows = table_only_rows(data.entries)
    text = f"## {number}. {TABLE_ONLY_HEADING}\n\n"
    if not columns:
        return text + ("No law's sweep of this cell runs below its required floor, so the "
                       "datasheet holds no table-only values.\n")
    floors = sorted({entry.floor for entry in columns})
    header = ["rail (V)"] + [f"{entry.law.arc.label} {entry.law.edge_out} {entry.law.rail} (ns)"
                             for entry in columns]
    dead = [entry for entry in columns if entry.files.sweep.highest_not_switching is not None]
    end = ("the highest rail at which the cell did not switch" if len(dead) == len(columns)
           else "the highest rail at which the cell did not switch, or the sweep's lowest "
                "point where it switched throughout" if dead
           else "the sweep's lowest point, since the cell switched throughout")
    return (text
            + "The table gives the delays that the laws' sweeps of `make law` measured below "
              f"the required floor of {' and '.join(volts(floor) for floor in floors)} V, down "
              f"to {end}. "
              "These rails lie outside the declared range, where no Liberty is written, and "
              "the values are table-only. Each column is one law's sweep, with the other rails "
              "as section 7 gives them.\n\n"
            + table(header, rows))


# ------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------

def render(data: CellData, pairs_run: dict, law_run: dict) -> tuple[str, dict[str, bytes]]:
    """A cell's Markdown and its plots by file name."""
    cell = data.cell
    plots = {}
    parts = [f"# {cell.name}\n\n",
             "This file is generated. `make datasheet` writes it with `gridrail datasheet` "
             "(gridrail/views/datasheet.py) from the rail pairs in build/results/pairs, the laws "
             f"in build/results/law and the cell description {cell.path.parent.name}/"
             f"{cell.path.name}. Edit the generator, not this file.\n\n",
             _run_section(pairs_run, law_run), "\n",
             _pins_section(cell), "\n",
             _supplies_section(cell), "\n",
             _attributes_section(cell), "\n",
             _pairs_section(data), "\n",
             _worst_section(data), "\n",
             "## 7. Delay against each rail\n\n"
             "Each plot below takes one rail of the cell's pairs on its axis.\n\n"]
    for number, rail in enumerate(pair_rails(cell), 1):
        entries = [entry for entry in data.entries if entry.law.rail == rail]
        parts += [_rail_section(f"7.{number}", data, rail, entries, plots), "\n"]
    parts.append(_table_only_section(8, data))
    return "".join(parts), plots


def write_datasheets(cells: list[Cell], build: Path, target: Path) -> list[Path]:
    """Every cell's datasheet and plots into the target folder, all or
    none; files of the folder that no cell writes any longer go."""
    build, target = Path(build), Path(target)
    pairs_run = read_run(build / "results" / "pairs" / "run.json", target="pairs")
    law_run = read_run(build / "results" / "law" / "run.json")
    entries = arc_entries(build / "results" / "law", cells)

    files = {}
    for cell in cells:
        data = cell_data(cell, read_pairs(pairs_path(build, cell.name)),
                         [entry for entry in entries if entry.law.cell.name == cell.name])
        text, plots = render(data, pairs_run, law_run)
        files[datasheet_path(target, cell)] = text
        for name, image in plots.items():
            if len(image) > PLOT_LIMIT:
                raise GridrailError(f"{target / name}: {len(image)} bytes, over the "
                                    f"{PLOT_LIMIT} bytes a committed plot may take")
            files[target / name] = image

    # files of cells or rails no longer written
    check_targets(list(files))
    stale = [path for path in target.glob("*") if path.suffix in (".md", ".png")
             and path not in files] if target.is_dir() else []
    replace_files(files, stale)
    return list(files)

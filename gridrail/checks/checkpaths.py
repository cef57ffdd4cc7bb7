# ------------------------------------------------------------------
# checkpaths.py : whole timed paths held to ngspice
# ------------------------------------------------------------------

import csv
import io
import logging
import math
import re
from dataclasses import dataclass
from pathlib import Path

from gridrail.checks.paths import Design, SidedPath, design_of, missing_paths, side_levels
from gridrail.errors import GridrailError
from gridrail.kit.cells import Cell
from gridrail.kit.corners import Corner
from gridrail.kit.models import ModelBlock
from gridrail.measure.characterise import setting_for
from gridrail.measure.decks import EDGE_START_S, edge_times, render_deck, run_length, unit_seconds
from gridrail.measure.runner import Deck, run_decks
from gridrail.views import sta
from gridrail.views.extrapolation import outside_design
from gridrail.views.library import library_path

PROGRESS = logging.getLogger(__name__)

# The specification's bound on a whole timed path: OpenSTA's arrival
# within 10% of the ngspice delay of the same path.
PATH_BOUND = 0.10

REPORT_COLUMNS = ("start", "start_edge", "end", "end_edge", "cells", "opensta_ns",
                  "ngspice_ns", "error_pct")


# ------------------------------------------------------------------
# Deck setting
# ------------------------------------------------------------------

@dataclass(frozen=True)
class PathSetting:
    """What every path deck of a design at one corner shares."""
    corner:   Corner
    header:   object
    models:   ModelBlock
    netlists: dict


def path_setting(cells: list[Cell], corner: Corner, pdk_root: Path, net_dir: Path) -> PathSetting:
    """Kit header, models and characterised netlist of every cell at a corner."""
    if not cells:
        raise GridrailError("no cells to build a path deck from")
    settings = [setting_for(cell, corner, pdk_root, net_dir)[0] for cell in cells]
    first = settings[0]
    return PathSetting(corner=corner, header=first.header, models=first.models,
                       netlists={setting.cell.name: setting.netlist for setting in settings})


# ------------------------------------------------------------------
# Nodes and rails
# ------------------------------------------------------------------

_UNSAFE = re.compile(r"[^A-Za-z0-9_]")


def safe_names(names, prefix: str) -> dict[str, str]:
    """ngspice name of each Verilog name.

    Verilog names are case-sensitive and may hold any character once
    escaped, while ngspice folds case. Each name becomes the prefix and
    the name with every other character as _, and takes a count where
    two names would then fold alike.
    """
    found, used = {}, set()
    for name in sorted(names):
        base = prefix + _UNSAFE.sub("_", name)
        safe, count = base, 1
        while safe.lower() in used:
            count += 1
            safe = f"{base}_{count}"
        used.add(safe.lower())
        found[name] = safe
    return found


def net_rails(design: Design, corner: Corner) -> dict[str, tuple[str, float]]:
    """Rail name and volts of every net, from the related_power_pin of
    each pin it reaches. A net whose pins' rails differ in volts is
    refused, since the design is not legal at that supply set, and so is
    a port that reaches no pin and so has no rail."""
    reached = {}
    for instance, cell in sorted(design.instances.items()):
        for pin in cell.pins:
            net = design.nets[instance].get(pin.name)
            if net is None:
                continue
            rail = cell.pg_pin(pin.related_power_pin).voltage
            reached.setdefault(net, []).append((f"{instance}/{pin.name}", rail,
                                                corner.rails[rail]))

    # A port's net carries the port's name in OpenSTA's records.
    refused = [f"port {port} reaches no pin of a cell"
               for port in design.inputs + design.outputs if port not in reached]
    rails = {}
    for net, pins in sorted(reached.items()):
        if len({volts for _, _, volts in pins}) > 1:
            refused.append(f"net {net} joins " + ", ".join(
                f"{pin} on {rail} at {volts:.2f} V" for pin, rail, volts in pins))
            continue
        _, rail, volts = min(pins, key=lambda entry: entry[1])
        rails[net] = (rail, volts)
    if refused:
        raise GridrailError(f"the design is not legal at {corner.name}: "
                            + "; ".join(refused))
    return rails


# ------------------------------------------------------------------
# Path deck
# ------------------------------------------------------------------

def end_threshold(setting: PathSetting, design: Design, sided: SidedPath) -> float:
    """Level in volts at which the path's end is timed."""
    path = sided.path
    _, volts = net_rails(design, setting.corner)[path.end]
    return volts * getattr(setting.header, f"output_threshold_pct_{path.end_edge}") / 100.0


def deck_name(corner: Corner, sided: SidedPath) -> str:
    path = sided.path
    return f"paths/{corner.name}/{path.start}-{path.start_edge}-{path.end}"


def path_deck(setting: PathSetting, design: Design, sided: SidedPath, slew: float,
              load: float) -> Deck:
    """One deck of a path and its start edge through the whole design,
    slew in ns and the load in pF on every output port."""
    corner, header, path = setting.corner, setting.header, sided.path
    rails = net_rails(design, corner)
    start_rail, start_volts = rails[path.start]
    end_rail, _ = rails[path.end]

    # nodes
    nets = {net for pins in design.nets.values() for net in pins.values()}
    nodes = safe_names(nets | set(design.inputs) | set(design.outputs), "net_")
    names = safe_names(design.instances, "_")
    instances, used = [], set()
    for name, cell in sorted(design.instances.items()):
        if cell.name not in setting.netlists:
            raise GridrailError(f"instance {name}: no netlist of cell {cell.name}")
        pg_names = {pg_pin.name for pg_pin in cell.pg_pins}
        ports = []
        for port in cell.ports:
            if port in pg_names:
                ports.append(cell.pg_pin(port).voltage)
            elif port in design.nets[name]:
                ports.append(nodes[design.nets[name][port]])
            elif cell.pin(port).direction == "output":
                ports.append(f"open{names[name]}_{_UNSAFE.sub('_', port)}")
            else:
                raise GridrailError(f"instance {name}: input {port} is not connected")
        instances.append({"name": names[name], "nodes": ports, "cell": cell.name})
        used.add(cell.name)

    # rails of the design's cells
    voltages = sorted({pg_pin.voltage for cell in design.instances.values()
                       for pg_pin in cell.pg_pins})
    rail_sources = [{"name": name, "volts": corner.rails[name]} for name in voltages]

    # start edge and side levels
    low, high = (0.0, start_volts) if path.start_edge == "rise" else (start_volts, 0.0)
    times = edge_times(header, slew)
    knots = [(EDGE_START_S + time, low + (high - low) * level)
             for time, level in zip(times, header.driver_waveform.index_2)]
    held = []
    for port, level in sorted(sided.levels.items()):
        held.append({"node": nodes[port], "volts": level * rails[port][1]})

    # run length by the count of cells, not OpenSTA's arrival
    threshold_in_pct  = getattr(header, f"input_threshold_pct_{path.start_edge}")
    threshold_out_pct = getattr(header, f"output_threshold_pct_{path.end_edge}")
    stop, step = run_length(times, load, stretch=len(sided.stages))

    described = ", ".join(f"{rail['name']} {rail['volts']:.2f} V" for rail in rail_sources
                          if rail["volts"])
    context = {
        "title":             (f"* gridrail path {path.label}, {corner.process} "
                              f"{corner.temperature:g} C, {described}"),
        "label":             path.label,
        "process":           corner.process,
        "temperature":       corner.temperature,
        "models":            setting.models.lines,
        "netlists":          [setting.netlists[name] for name in sorted(used)],
        "rails":             rail_sources,
        "start":             nodes[path.start],
        "end":               nodes[path.end],
        "start_rail":        start_rail,
        "end_rail":          end_rail,
        "start_edge":        path.start_edge,
        "end_edge":          path.end_edge,
        "knots":             knots,
        "held":              held,
        "outputs":           [nodes[port] for port in design.outputs],
        "load":              load,
        "instances":         instances,
        "threshold_in_pct":  f"{threshold_in_pct:g}",
        "threshold_out_pct": f"{threshold_out_pct:g}",
        "threshold_in":      start_volts * threshold_in_pct / 100.0,
        "threshold_out":     end_threshold(setting, design, sided),
        "stop":              stop,
        "step":              step,
    }
    return Deck(name=deck_name(corner, sided), text=render_deck("path.sp.j2", context),
                measures=("delay", "final"), points=1, may_fail=("delay",))


# ------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------

@dataclass(frozen=True)
class PathResult:
    """A path's OpenSTA arrival and ngspice delay, both in ns."""
    sided:   SidedPath
    opensta: float
    ngspice: float

    @property
    def error(self) -> float:
        return path_error(self.opensta, self.ngspice, self.sided.path.label)

    @property
    def missed(self) -> bool:
        return abs(self.error) > PATH_BOUND

    def line(self) -> str:
        return (f"path {self.sided.path.label}: OpenSTA {self.opensta:.4f} ns against "
                f"ngspice {self.ngspice:.4f} ns, {self.error * 100:+.1f}% where "
                f"{PATH_BOUND * 100:g}% is allowed")


def path_error(opensta: float, ngspice: float, label: str) -> float:
    """(OpenSTA - ngspice) / ngspice."""
    for side, value in (("OpenSTA", opensta), ("ngspice", ngspice)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise GridrailError(f"path {label}: {side} delay {value!r} is not a finite number")
    if ngspice <= 0:
        raise GridrailError(f"path {label}: ngspice delay {ngspice!r} ns is not above zero")
    return (opensta - ngspice) / ngspice


def worst(results: list[PathResult]) -> PathResult:
    """The result farthest from ngspice either way; the first of equals."""
    if not results:
        raise GridrailError("no path results to judge")
    return max(results, key=lambda result: abs(result.error))


def deck_delay(setting: PathSetting, design: Design, sided: SidedPath, rows: list[dict]) -> float:
    """ngspice delay in ns of a path deck's one point.

    An end that never crossed, or crossed and came back, fails naming
    the path, its end edge and its final level; it is never given a delay.
    """
    path = sided.path
    if len(rows) != 1:
        raise GridrailError(f"path {path.label}: {len(rows)} points, 1 expected")
    delay, final = rows[0]["delay"], rows[0]["final"]
    threshold = end_threshold(setting, design, sided)
    if delay is None:
        raise GridrailError(f"path {path.label}: {path.end} ended at {final:.3f} V without "
                            f"crossing {threshold:.3f} V on its {path.end_edge}")
    past = final > threshold if path.end_edge == "rise" else final < threshold
    if not past:
        raise GridrailError(f"path {path.label}: {path.end} crossed {threshold:.3f} V on its "
                            f"{path.end_edge} but ended at {final:.3f} V")
    return delay / unit_seconds(setting.header.time_unit)


# ------------------------------------------------------------------
# Paths of OpenSTA's records
# ------------------------------------------------------------------

def planned_paths(report: sta.Report, cells: list[Cell]) -> tuple[Design, list, list[str]]:
    """The design, each plain path with its side levels, and a line for
    every fault of the records: an OpenSTA message, an expected path
    missing or an unexpected one, and a path without side levels."""
    failures = [f"OpenSTA: {message}" for message in report.messages]
    try:
        design = design_of(report, {cell.name: cell for cell in cells})
    except GridrailError as error:
        raise GridrailError("\n".join(failures + [str(error)])) from None
    found = report.paths.get("plain", {})
    if not found:
        failures.append("OpenSTA reports no path from an input port to an output port")
    failures += missing_paths(found, design)

    sided = []
    for path in found.values():
        try:
            sided.append(side_levels(path, design))
        except GridrailError as error:
            failures.append(str(error))
    return design, sided, failures


def judged_paths(setting: PathSetting, design: Design, sided: list,
                 rows: list) -> tuple[list, list]:
    """Result of every path that crossed, and a line for every path that
    did not or that missed PATH_BOUND."""
    results, failures = [], []
    for entry, deck_rows in zip(sided, rows):
        try:
            delay = deck_delay(setting, design, entry, deck_rows)
        except GridrailError as error:
            failures.append(str(error))
            continue
        result = PathResult(sided=entry, opensta=entry.path.arrival, ngspice=delay)
        if result.missed:
            failures.append(result.line())
        results.append(result)
    return results, failures


def report_text(results: list[PathResult]) -> str:
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(REPORT_COLUMNS)
    for result in results:
        path = result.sided.path
        writer.writerow([path.start, path.start_edge, path.end, path.end_edge,
                         " ".join(stage.instance for stage in result.sided.stages),
                         f"{result.opensta:.5f}", f"{result.ngspice:.5f}",
                         f"{result.error * 100:+.2f}"])
    return stream.getvalue()


# ------------------------------------------------------------------
# check-paths of a corner
# ------------------------------------------------------------------

def report_progress(done: int, total: int, deck, cached: bool) -> None:
    source = "cache" if cached else "ngspice"
    PROGRESS.info(f"check-paths, deck {done} of {total}, {deck.name}, {source}")


def _failed(corner: Corner, failures: list[str]) -> GridrailError:
    return GridrailError(f"check-paths {corner.name}: {len(failures)} failure(s)\n"
                         + "\n".join(failures))


def check_paths(cells: list[Cell], corner: Corner, pdk_root: Path, build: Path, design: Path,
                top: str, slew: float, load: float, jobs: int) -> Path:
    """Every plain path of a design in OpenSTA with gridrail's library of
    the corner, held to ngspice of the same path; slew in ns, load in pF
    on every output port. Returns the corner's report."""
    from gridrail.files import replace_files

    build = Path(build)
    library = library_path(build, corner)
    if not library.is_file():
        raise GridrailError(f"{library}: no library of {corner.name}; run gridrail lib first")
    if not Path(design).is_file():
        raise GridrailError(f"{design}: no such design")

    # OpenSTA, gridrail's library alone and no SDF
    setup = sta.Setup(libraries=(library.resolve(),), design=Path(design).resolve(), top=top,
                      slew=slew, load=load)
    text = sta.script_text("paths.tcl.j2", setup, corner=corner.name, verb="check-paths",
                           sdf=None)
    folder = build / "check-paths" / corner.name
    lines = sta.run_script(text, folder, "paths")
    report = sta.read_records(lines, str(folder / "paths.log"))
    linked, sided, failures = planned_paths(report, cells)
    outside = outside_design(build, corner.name,
                             {cell.name for cell in linked.instances.values()}, slew, load)
    if outside:
        raise _failed(corner, outside)

    # one supply on every net, or no deck can stand
    try:
        net_rails(linked, corner)
    except GridrailError as error:
        raise _failed(corner, failures + [str(error)]) from None

    # one ngspice deck a path and start edge
    used = sorted({cell.name for cell in linked.instances.values()})
    setting = path_setting([cell for cell in cells if cell.name in used], corner, pdk_root,
                           build / "netlists")
    decks = [path_deck(setting, linked, entry, slew, load) for entry in sided]
    rows = run_decks(decks, jobs, build, progress=report_progress)
    results, missed = judged_paths(setting, linked, sided, rows)
    failures += missed
    if failures:
        raise _failed(corner, failures)

    # report of every path
    path = build / "reports" / corner.name / "paths.csv"
    replace_files({path: report_text(results)})
    farthest = worst(results)
    PROGRESS.info(f"{corner.name}: {len(results)} paths within {PATH_BOUND * 100:g}% of "
                  f"ngspice, the worst {farthest.sided.path.label} at "
                  f"{farthest.error * 100:+.1f}%")
    return path

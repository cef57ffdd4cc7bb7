# ------------------------------------------------------------------
# checksdf.py : a design's SDF read back by OpenSTA and Icarus
# ------------------------------------------------------------------

import logging
import math
import re
from dataclasses import dataclass
from pathlib import Path

from gridrail.checks.checkspecify import STEP_S, STEP_SLACK, TIMEOUT_PER_DELAY
from gridrail.checks.icarus import programs, run_logged
from gridrail.checks.paths import Design, SidedPath, design_of, missing_paths, side_levels
from gridrail.errors import GridrailError
from gridrail.files import replace_files
from gridrail.kit.cells import Cell
from gridrail.kit.corners import Corner
from gridrail.views.extrapolation import outside_design
from gridrail.views.library import library_path
from gridrail.views.sta import Setup, read_records, run_script, script_text, tcl_word
from gridrail.views.verilog import quoted, render_template, view_path

PROGRESS = logging.getLogger(__name__)

# The specification's bound on an annotated arrival against the plain one.
ROUND_TRIP_BOUND = 1e-3

STEP_NS = STEP_S / 1e-9

# Testbench names
BENCH    = "gridrail_check_sdf"
INSTANCE = "design_under_check"
START    = "started"
RECORD   = "gridrail-sdf"

REPORT_COLUMNS = ("start", "start_edge", "end", "end_edge", "cells", "plain_ns",
                  "annotated_ns", "icarus_ns")

# OpenSTA writes VOLTAGE and TEMPERATURE with an empty typical field, and
# Icarus reading the typical field reports each of these lines once.
UNCHOSEN = ("VOLTAGE", "TEMPERATURE")

_PORT     = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_MEASURED = re.compile(rf"{RECORD} (\S+) (rise|fall) (\S+) (\S+) (\d+\.\d+)")
_NEVER    = re.compile(rf"{RECORD} (\S+) (rise|fall) (\S+) never changed within (\d+) ns")
_FINISH   = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def path_label(key: tuple) -> str:
    start, edge, end = key
    return f"{start} {edge} to {end}"


@dataclass(frozen=True)
class Row:
    """One path of the report; arrivals and delay in ns."""
    start:      str
    start_edge: str
    end:        str
    end_edge:   str
    cells:      int
    plain:      float
    annotated:  float
    icarus:     float

    @property
    def label(self) -> str:
        return path_label((self.start, self.start_edge, self.end))

    @property
    def round_trip(self) -> float:
        return round_trip_error(self.plain, self.annotated)

    @property
    def steps(self) -> float:
        return abs(self.icarus - self.annotated) / STEP_NS


# ------------------------------------------------------------------
# Round trip through OpenSTA
# ------------------------------------------------------------------

def round_trip_error(plain: float, annotated: float) -> float:
    """Relative distance of the annotated arrival from the plain one."""
    if plain == 0:
        return 0.0 if annotated == 0 else math.inf
    return abs(annotated - plain) / plain


def judge_round_trip(plain: dict, annotated: dict) -> list[str]:
    """A line for each path the two sets do not share and each annotated
    arrival off the plain one by more than the bound."""
    failures = []
    if not plain:
        failures.append("OpenSTA gave no path without the SDF")
    for key in sorted(set(plain) - set(annotated)):
        failures.append(f"path {path_label(key)} has no twin after read_sdf")
    for key in sorted(set(annotated) - set(plain)):
        failures.append(f"path {path_label(key)} appears only after read_sdf")

    for key in sorted(set(plain) & set(annotated)):
        before, after, name = plain[key], annotated[key], path_label(key)
        if after.end_edge != before.end_edge:
            failures.append(f"path {name} ends {before.end_edge} without the SDF and "
                            f"{after.end_edge} with it")
        error = round_trip_error(before.arrival, after.arrival)
        if error > ROUND_TRIP_BOUND:
            failures.append(f"path {name}: arrival {after.arrival:.7f} ns with the SDF, "
                            f"{before.arrival:.7f} ns without, apart by {error:.4%}, past "
                            f"{ROUND_TRIP_BOUND:.1%}")
    return failures


# ------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------

def unchosen_lines(sdf: Path) -> tuple[set, list[str]]:
    """Icarus's message on each VOLTAGE and TEMPERATURE line of the SDF,
    and a line for each of these the SDF does not give once."""
    try:
        lines = Path(sdf).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise GridrailError(f"{sdf}: the SDF cannot be read ({error})") from error
    messages, failures = set(), []
    for name in UNCHOSEN:
        numbers = [number for number, line in enumerate(lines, 1)
                   if re.match(rf"\s*\(\s*{name}\b", line)]
        if len(numbers) != 1:
            failures.append(f"{sdf}: {len(numbers)} ({name} ...) entries, one expected")
        messages.update(f"SDF ERROR: {sdf}:{number}: Chosen value not defined."
                        for number in numbers)
    return messages, failures


def testbench_text(sided: list[SidedPath], design: Design, top: str, corner: str,
                   files: dict, timeout: int) -> str:
    """Testbench of the paths; files names the design, view and sdf."""
    ports  = list(design.inputs) + list(design.outputs)
    blocks = [f"path_{place}" for place in range(len(sided))]
    taken  = {BENCH, INSTANCE, START, top, *blocks}

    # The testbench wires each port alone, so a bus bit or an escaped
    # name cannot be connected.
    for port in ports:
        if not _PORT.fullmatch(port):
            raise GridrailError(f"port {port} of {top} is not a plain Verilog name, which "
                                "the check-sdf testbench cannot connect")
        if port in taken:
            raise GridrailError(f"port {port} of {top} has the name of a part of the "
                                "check-sdf testbench")

    # other inputs at their side levels, then the start
    rendered = []
    for item, block in zip(sided, blocks):
        path   = item.path
        before = 0 if path.start_edge == "rise" else 1
        rendered.append({
            "label":  path.label,
            "key":    " ".join(path.key),
            "levels": sorted(item.levels.items()) + [(path.start, before)],
            "start":  path.start,
            "after":  1 - before,
            "end":    path.end,
            "block":  block,
        })

    return render_template("sdf_testbench.v.j2", {
        "top":        top,
        "corner":     corner,
        "design":     files["design"],
        "view":       files["view"],
        "sdf":        files["sdf"],
        "sdf_string": quoted(str(files["sdf"])),
        "bench":      BENCH,
        "instance":   INSTANCE,
        "start":      START,
        "record":     RECORD,
        "timeout":    timeout,
        "per_delay":  TIMEOUT_PER_DELAY,
        "inputs":     list(design.inputs),
        "outputs":    list(design.outputs),
        "ports":      ports,
        "width":      max(len(port) for port in ports),
        "paths":      rendered,
    })


def read_output(text: str, expected: dict, allowed: set, where: str) -> tuple[dict, list[str]]:
    """Delays in ns by path key, and a line for each fault of the output.

    expected gives the end edge of every path key. Besides the path lines
    only the allowed lines and vvp's $finish line may appear, once each.
    """
    delays, seen, others, failures = {}, set(), set(), []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue

        # path lines
        if line.startswith(RECORD + " "):
            measured, never = _MEASURED.fullmatch(line), _NEVER.fullmatch(line)
            if measured is None and never is None:
                failures.append(f"{where}: line does not read: {line}")
                continue
            key = tuple((measured or never).group(1, 2, 3))
            name = path_label(key)
            if key in seen:
                failures.append(f"{where}: {name} printed twice")
                continue
            seen.add(key)
            if key not in expected:
                failures.append(f"{where}: {name} is not a path of the testbench")
            elif never:
                failures.append(f"{where}: {name}: the end never changed within {never[4]} ns")
            elif measured[4] != expected[key]:
                failures.append(f"{where}: {name}: the end went {measured[4]}, OpenSTA gives "
                                f"{expected[key]}")
            else:
                delays[key] = float(measured[5])
            continue

        # Icarus's own lines
        if line in allowed or _FINISH.fullmatch(line):
            kind = line if line in allowed else "$finish"
            if kind in others:
                failures.append(f"{where}: printed twice: {line}")
            others.add(kind)
        else:
            failures.append(f"{where}: Icarus printed: {line}")

    for key in expected:
        if key not in seen:
            failures.append(f"{where}: {path_label(key)} never printed")
    return delays, failures


def play(sided: list[SidedPath], design: Design, top: str, corner: str, files: dict,
         folder: Path, timeout: int) -> tuple[dict, list[str]]:
    """Delays in ns of every path in Icarus, and a line for each failure."""
    tools = programs()
    allowed, failures = unchosen_lines(files["sdf"])

    # Files of an earlier run must not be read as this one's.
    folder.mkdir(parents=True, exist_ok=True)
    testbench, compiled = folder / "testbench.v", folder / "testbench.vvp"
    for stale in (testbench, compiled, folder / "iverilog.log", folder / "vvp.log"):
        stale.unlink(missing_ok=True)
    testbench.write_text(testbench_text(sided, design, top, corner, files, timeout))

    # compile, the testbench the only root
    output, faults = run_logged([tools["iverilog"], "-gspecify", "-ginterconnect", "-Ttyp",
                                 "-s", BENCH, "-o", str(compiled), str(files["view"]),
                                 str(files["design"]), str(testbench)],
                                folder / "iverilog.log", "iverilog")
    failures += faults + [f"iverilog printed: {line.strip()}" for line in output.splitlines()
                          if line.strip()]
    if faults:
        return {}, failures

    # run
    output, faults = run_logged([tools["vvp"], "-n", str(compiled)], folder / "vvp.log", "vvp")
    expected = {item.path.key: item.path.end_edge for item in sided}
    delays, misread = read_output(output, expected, allowed, f"vvp output {folder / 'vvp.log'}")
    return delays, failures + faults + misread


def judge_icarus(cells: dict, annotated: dict, delays: dict) -> list[str]:
    """A line for each Icarus delay off OpenSTA's annotated arrival by more
    than a step for each cell on the path; cells counts them by path key."""
    failures = []
    for key in sorted(set(delays) & set(annotated)):
        bound = cells[key] * STEP_NS
        if abs(delays[key] - annotated[key]) > bound * (1 + STEP_SLACK):
            failures.append(f"path {path_label(key)}: Icarus {delays[key]:.3f} ns, OpenSTA "
                            f"with the SDF {annotated[key]:.7f} ns, apart by more than "
                            f"{cells[key]} ps, a step for each cell")
    return failures


# ------------------------------------------------------------------
# One design at one corner
# ------------------------------------------------------------------

def _failed(corner: str, failures: list[str]) -> GridrailError:
    return GridrailError(f"check-sdf {corner}: {len(failures)} failure(s)\n"
                         + "\n".join(failures))


def _file(path: Path, what: str, verb: str) -> Path:
    path = Path(path).resolve()
    if not path.is_file():
        raise GridrailError(f"{path}: no {what}; {verb}")
    return path


def worst(rows: list[Row]) -> tuple[Row, Row]:
    """The row of the largest round-trip error and that of the largest
    Icarus difference; the first of equals."""
    return (max(rows, key=lambda row: row.round_trip),
            max(rows, key=lambda row: row.steps))


def check_sdf(cells: list[Cell], corner: Corner, build: Path, design: Path, top: str,
              slew: float, load: float, sdf: Path) -> Path:
    """The corner's SDF report; any failure raises, naming them all.
    Slew in ns, load in pF."""
    build  = Path(build)
    folder = build / "check-sdf" / corner.name
    files  = {
        "design": _file(design, "design", "name a Verilog netlist of gridrail's cells"),
        "view":   _file(view_path(build, corner.name), "view", "run gridrail views first"),
        "sdf":    _file(sdf, "SDF", "run gridrail views --design first"),
    }
    library = _file(library_path(build, corner), "library", "run gridrail lib first")

    # OpenSTA without and with the SDF
    setup = Setup((library,), files["design"], top, slew, load)
    text  = script_text("paths.tcl.j2", setup, corner=corner.name, verb="check-sdf",
                        sdf=tcl_word(files["sdf"], "SDF"))
    try:
        lines   = run_script(text, folder, "paths")
        report  = read_records(lines, f"OpenSTA output {folder / 'paths.log'}")
        linked  = design_of(report, {cell.name: cell for cell in cells})
        outside = outside_design(build, corner.name,
                                 {cell.name for cell in linked.instances.values()}, slew, load)
    except GridrailError as error:
        raise _failed(corner.name, [str(error)]) from error
    if outside:
        raise _failed(corner.name, outside)
    plain     = report.paths.get("plain", {})
    annotated = report.paths.get("annotated", {})

    # round trip
    failures  = [f"OpenSTA: {message}" for message in report.messages]
    failures += missing_paths(plain, linked)
    failures += judge_round_trip(plain, annotated)

    # side levels of every path
    sided = []
    for key in sorted(plain):
        try:
            sided.append(side_levels(plain[key], linked))
        except GridrailError as error:
            failures.append(str(error))

    # Icarus
    delays = {}
    if sided:
        longest = max(path.arrival for group in (plain, annotated) for path in group.values())
        timeout = max(1, math.ceil(TIMEOUT_PER_DELAY * longest))
        try:
            delays, faults = play(sided, linked, top, corner.name, files, folder, timeout)
        except GridrailError as error:
            delays, faults = {}, [str(error)]
        failures += faults
        failures += judge_icarus({item.path.key: len(item.stages) for item in sided},
                                 {key: path.arrival for key, path in annotated.items()},
                                 delays)
    if failures:
        raise _failed(corner.name, failures)

    # report
    rows = [Row(item.path.start, item.path.start_edge, item.path.end, item.path.end_edge,
                len(item.stages), item.path.arrival, annotated[item.path.key].arrival,
                delays[item.path.key]) for item in sided]
    target = build / "reports" / corner.name / "sdf.csv"
    lines  = [",".join(REPORT_COLUMNS)]
    lines += [f"{row.start},{row.start_edge},{row.end},{row.end_edge},{row.cells},"
              f"{row.plain:.7f},{row.annotated:.7f},{row.icarus:.3f}" for row in rows]
    replace_files({target: "\n".join(lines) + "\n"})

    trip, icarus = worst(rows)
    PROGRESS.info(f"{corner.name}: {len(rows)} paths of {top} through {files['sdf'].name}; "
                  f"worst round trip {trip.round_trip:.5%} on {trip.label}, worst Icarus "
                  f"difference {icarus.steps:.2f} steps of 1 ps on {icarus.label} "
                  f"({icarus.cells} cells)")
    return target

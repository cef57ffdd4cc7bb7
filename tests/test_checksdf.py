# ------------------------------------------------------------------
# test_checksdf.py : check-sdf on the sample libraries and view
# ------------------------------------------------------------------

import re
import shutil
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import pytest

from gridrail.checks import checksdf
from gridrail.checks.checksdf import (ROUND_TRIP_BOUND, STEP_NS, Row, check_sdf, judge_icarus,
                                      judge_round_trip, read_output, unchosen_lines, worst)
from gridrail.checks.paths import Design
from gridrail.errors import GridrailError
from gridrail.kit.cells import load_cells
from gridrail.kit.corners import parse_corner
from gridrail.views.library import merge_texts
from gridrail.views.sdf import write_sdf
from gridrail.views.sta import Setup, TimedPath, run_script, script_text

ROOT   = Path(__file__).resolve().parent.parent
CORNER = parse_corner("tt_025C_1v80_1v20")
CELLS  = load_cells(ROOT / "cells")
LIBS   = sorted((ROOT / "libs" / CORNER.name).glob("*.lib"))
VIEW   = ROOT / "views" / CORNER.name / "gridrail_cells.v"
DESIGN = ROOT / "tests" / "cases" / "design" / "gridrail_paths.v"
NAMED  = ROOT / "tests" / "cases" / "design" / "gridrail_keywords.v"
TOP    = "gridrail_paths"
SLEW   = 0.1
LOAD   = 0.01

# The corner's library as gridrail lib merges it from the samples.
LIBRARY = merge_texts({path: path.read_text() for path in LIBS}, f"gridrail__{CORNER.name}")

# Instances on the path low_in to kept, in order.
MAIN_PATH = ("shifter", "isolator", "clamp", "keeper")

TRIPLE = re.compile(r"\(([-\d.]+):([-\d.]+):([-\d.]+)\)")


# ------------------------------------------------------------------
# SDF and build
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def sdf_text(tmp_path_factory) -> str:
    """SDF of the path design from templates/sta/sdf.tcl.j2, its DATE line dropped
    as gridrail views drops it."""
    folder = tmp_path_factory.mktemp("sdf")
    target = folder / "written.sdf"
    setup = Setup(tuple(LIBS), DESIGN, TOP, SLEW, LOAD)
    run_script(script_text("sdf.tcl.j2", setup, corner=CORNER.name, sdf=str(target)),
               folder, "sdf")
    return "".join(line for line in target.read_text().splitlines(keepends=True)
                   if not line.lstrip().startswith("(DATE "))


def build_with(folder: Path, library: str = LIBRARY) -> Path:
    """A build of the library, the sample view and the results of the
    build that make test has just run, whose tables bound the stated
    slew and load."""
    build = folder / "build"
    view = build / "views" / CORNER.name / "gridrail_cells.v"
    for path, text in ((build / "lib" / CORNER.name / f"gridrail__{CORNER.name}.lib", library),
                       (view, VIEW.read_text())):
        path.parent.mkdir(parents=True)
        path.write_text(text)
    shutil.copytree(ROOT / "build" / "results" / CORNER.name,
                    build / "results" / CORNER.name)
    return build


def check(folder: Path, sdf: str, library: str = LIBRARY) -> Path:
    path = folder / f"{TOP}_slew_{SLEW}ns_load_{LOAD}pF.sdf"
    path.write_text(sdf)
    return check_sdf(CELLS, CORNER, build_with(folder, library), DESIGN, TOP, SLEW, LOAD, path)


def failure(folder: Path, sdf: str, library: str = LIBRARY) -> str:
    with pytest.raises(GridrailError) as caught:
        check(folder, sdf, library)
    return str(caught.value)


def report_rows(path: Path) -> dict:
    lines = path.read_text().splitlines()
    assert lines[0] == ("start,start_edge,end,end_edge,cells,plain_ns,annotated_ns,"
                        "icarus_ns")
    rows = {}
    for line in lines[1:]:
        start, start_edge, end, end_edge, cells, plain, annotated, icarus = line.split(",")
        rows[start, start_edge, end] = (end_edge, int(cells), float(plain), float(annotated),
                                        float(icarus))
    return rows


def scaled_iopath(sdf: str, instance: str, factor: float) -> str:
    """SDF with every value of one instance's IOPATH scaled."""
    start = sdf.index(f"(INSTANCE {instance})")
    end = sdf.index("(CELL", start) if "(CELL" in sdf[start:] else len(sdf)
    body = TRIPLE.sub(lambda match: "(" + ":".join(f"{float(value) * factor:.6f}"
                                                   for value in match.groups()) + ")",
                      sdf[start:end])
    return sdf[:start] + body + sdf[end:]


# ------------------------------------------------------------------
# The design end to end
# ------------------------------------------------------------------

def test_sample_sdf_passes(tmp_path, sdf_text):
    report = check(tmp_path, sdf_text)
    assert report == tmp_path / "build" / "reports" / CORNER.name / "sdf.csv"
    rows = report_rows(report)
    assert set(rows) == {(start, edge, end) for start, end in (("low_in", "kept"),
                                                             ("low_tap", "tapped"),
                                                             ("sleep", "kept"),
                                                             ("sleep_b", "kept"))
                         for edge in ("rise", "fall")}
    assert rows["low_in", "rise", "kept"][:2] == ("rise", 4)
    assert rows["sleep", "rise", "kept"][:2] == ("fall", 3)

    # testbench under build/check-sdf, banner first, timescale first real line
    lines = (tmp_path / "build" / "check-sdf" / CORNER.name / "testbench.v").read_text()
    lines = lines.splitlines()
    assert lines[0].startswith("// ---")
    assert next(line for line in lines if not line.startswith("//")) == "`timescale 1ns / 1ps"


def test_keyword_design_passes_with_escaped_names_and_fails_bare(tmp_path, sdf_text):
    # The keyword design is the path design renamed, so its paths must
    # come out as the path design's.
    build = build_with(tmp_path / "named")
    written, _ = write_sdf(CELLS, CORNER, build, NAMED, None, [], SLEW, LOAD,
                           f"gridrail views --design {NAMED}")
    assert "(INSTANCE \\hold)" in written.read_text()
    report = check_sdf(CELLS, CORNER, build, NAMED, NAMED.stem, SLEW, LOAD, written)
    assert report_rows(report) == report_rows(check(tmp_path, sdf_text))

    bare = tmp_path / "bare.sdf"
    bare.write_text(written.read_text().replace("\\", ""))
    with pytest.raises(GridrailError) as caught:
        check_sdf(CELLS, CORNER, build, NAMED, NAMED.stem, SLEW, LOAD, bare)
    assert "Invalid/malformed INTERCONNECT" in str(caught.value)
    assert "OpenSTA:" not in str(caught.value)


def iopath_typical(sdf: str, instance: str, edge: str) -> Decimal:
    """Typical value of the one IOPATH A X of an instance."""
    cell = sdf[sdf.index(f"(INSTANCE {instance})"):]
    match = re.search(rf"\(IOPATH A X {TRIPLE.pattern} {TRIPLE.pattern}\)", cell)
    return Decimal(match[2] if edge == "rise" else match[5])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_icarus_delay_is_the_sum_of_rounded_iopaths(tmp_path, sdf_text, edge):
    # Icarus rounds each cell's delay to the 1 ps precision of the view.
    expected = sum(iopath_typical(sdf_text, instance, edge).quantize(Decimal("0.001"),
                                                                     ROUND_HALF_UP)
                   for instance in MAIN_PATH)
    rows = report_rows(check(tmp_path, sdf_text))
    assert rows["low_in", edge, "kept"][4] == float(expected)


def test_emptied_typical_fields_fail(tmp_path, sdf_text):
    emptied = TRIPLE.sub(r"(\1::\3)", sdf_text)
    assert TRIPLE.search(emptied) is None and "(IOPATH" in emptied
    message = failure(tmp_path, emptied)
    assert "path low_in rise to kept: Icarus 0.687 ns" in message
    assert "OpenSTA:" not in message


def test_garbled_sdf_line_fails(tmp_path, sdf_text):
    garbled = sdf_text.replace("(INSTANCE tap)", "(INSTANCE tap", 1)
    assert "syntax error" in failure(tmp_path, garbled)


def test_unknown_instance_fails_in_both_tools(tmp_path, sdf_text):
    message = failure(tmp_path, sdf_text.replace("(INSTANCE tap)", "(INSTANCE nosuch)"))
    assert "OpenSTA: Warning 195" in message
    assert "Icarus printed: SDF ERROR:" in message and "Unable to find nosuch" in message


def test_path_missing_from_opensta_fails(tmp_path, sdf_text):
    # the library without the clamp's SLEEP_B timing group
    start = LIBRARY.index('related_pin : "SLEEP_B";')
    start = LIBRARY.rindex("            timing () {", 0, start)
    end = LIBRARY.index("\n            }\n", start) + len("\n            }\n")
    message = failure(tmp_path, sdf_text, LIBRARY[:start] + LIBRARY[end:])
    assert "no path sleep_b rise to kept" in message
    assert "no path sleep_b fall to kept" in message


def test_missing_sdf_fails(tmp_path):
    with pytest.raises(GridrailError, match="no SDF"):
        check_sdf(CELLS, CORNER, build_with(tmp_path), DESIGN, TOP, SLEW, LOAD,
                  tmp_path / "absent.sdf")


@pytest.mark.parametrize("part, what", [
    (Path("lib") / CORNER.name / f"gridrail__{CORNER.name}.lib", "no library"),
    (Path("views") / CORNER.name / "gridrail_cells.v", "no view"),
])
def test_missing_build_file_fails(tmp_path, sdf_text, part, what):
    sdf = tmp_path / "written.sdf"
    sdf.write_text(sdf_text)
    build = build_with(tmp_path)
    (build / part).unlink()
    with pytest.raises(GridrailError, match=what):
        check_sdf(CELLS, CORNER, build, DESIGN, TOP, SLEW, LOAD, sdf)


@pytest.mark.parametrize("factor, passes", [
    (1.0009, True),
    (1.0011, False),
    (0.9991, True),
    (0.9989, False),
])
def test_round_trip_bound_end_to_end(tmp_path, sdf_text, factor, passes):
    # tap alone times low_tap to tapped, so its IOPATH scales the arrival.
    scaled = scaled_iopath(sdf_text, "tap", factor)
    if passes:
        assert ("low_tap", "rise", "tapped") in report_rows(check(tmp_path, scaled))
    else:
        message = failure(tmp_path, scaled)
        assert "path low_tap rise to tapped: arrival" in message
        assert "Icarus" not in message


# ------------------------------------------------------------------
# Round-trip judge
# ------------------------------------------------------------------

def timed(key: tuple, end_edge: str, arrival: float) -> TimedPath:
    return TimedPath(*key, end_edge, arrival, ())


KEY = ("low_in", "rise", "kept")


@pytest.mark.parametrize("share, passes", [
    (+0.999, True),
    (+1.001, False),
    (-0.999, True),
    (-1.001, False),
])
def test_round_trip_just_inside_passes_and_just_past_fails(share, passes):
    plain = {KEY: timed(KEY, "rise", 0.5)}
    annotated = {KEY: timed(KEY, "rise", 0.5 * (1 + share * ROUND_TRIP_BOUND))}
    failures = judge_round_trip(plain, annotated)
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1 and "past 0.1%" in failures[0]


def test_round_trip_set_differences_fail():
    other = ("low_tap", "fall", "tapped")
    plain = {KEY: timed(KEY, "rise", 0.5)}
    both = {KEY: timed(KEY, "rise", 0.5), other: timed(other, "fall", 0.4)}
    assert judge_round_trip(plain, {}) == ["path low_in rise to kept has no twin after "
                                           "read_sdf"]
    assert judge_round_trip(plain, both) == ["path low_tap fall to tapped appears only "
                                             "after read_sdf"]
    assert judge_round_trip({}, {}) == ["OpenSTA gave no path without the SDF"]


def test_round_trip_end_edge_change_fails():
    failures = judge_round_trip({KEY: timed(KEY, "rise", 0.5)}, {KEY: timed(KEY, "fall", 0.5)})
    assert failures == ["path low_in rise to kept ends rise without the SDF and fall with it"]


# ------------------------------------------------------------------
# Icarus judge
# ------------------------------------------------------------------

@pytest.mark.parametrize("steps, passes", [
    (+3.999, True),
    (+4.001, False),
    (-3.999, True),
    (-4.001, False),
])
def test_icarus_within_a_step_a_cell(steps, passes):
    annotated = 0.475754
    failures = judge_icarus({KEY: 4}, {KEY: annotated}, {KEY: annotated + steps * STEP_NS})
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1 and "apart by more than 4 ps" in failures[0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_rows_are_picked_in_either_order(order):
    near  = Row("low_in", "rise", "kept", "rise", 4, 0.5, 0.5001, 0.500)
    far   = Row("low_tap", "fall", "tapped", "fall", 1, 0.4, 0.4, 0.401)
    trip, icarus = worst([near, far][::order])
    assert trip == near and icarus == far


# ------------------------------------------------------------------
# Icarus output
# ------------------------------------------------------------------

SDF      = "/build/views/gridrail_paths.sdf"
ALLOWED  = {f"SDF ERROR: {SDF}:8: Chosen value not defined.",
            f"SDF ERROR: {SDF}:10: Chosen value not defined."}
EXPECTED = {("low_in", "rise", "kept"): "rise", ("sleep", "rise", "kept"): "fall"}
PRINTED  = (f"SDF ERROR: {SDF}:8: Chosen value not defined.\n"
            f"SDF ERROR: {SDF}:10: Chosen value not defined.\n"
            "gridrail-sdf low_in rise kept rise 0.474\n"
            "gridrail-sdf sleep rise kept fall 0.295\n"
            "testbench.v:120: $finish called at 16295 (1ps)\n")


def test_output_reads():
    delays, failures = read_output(PRINTED, EXPECTED, ALLOWED, "output")
    assert failures == []
    assert delays == {("low_in", "rise", "kept"): 0.474, ("sleep", "rise", "kept"): 0.295}


@pytest.mark.parametrize("text, fault", [
    (PRINTED.replace("gridrail-sdf sleep rise kept fall 0.295\n", ""),
     "sleep rise to kept never printed"),
    (PRINTED + "gridrail-sdf low_in rise kept rise 0.474\n", "low_in rise to kept printed twice"),
    (PRINTED.replace("kept fall 0.295", "kept rise 0.295"),
     "sleep rise to kept: the end went rise, OpenSTA gives fall"),
    (PRINTED.replace("kept fall 0.295", "kept x 0.295"),
     "sleep rise to kept: the end went x, OpenSTA gives fall"),
    (PRINTED.replace("kept fall 0.295", "kept never changed within 8 ns"),
     "sleep rise to kept: the end never changed within 8 ns"),
    (PRINTED.replace("kept fall 0.295", "kept fall"), "line does not read"),
    (PRINTED + "gridrail-sdf low_tap rise tapped rise 0.271\n", "is not a path of the testbench"),
    (PRINTED.replace(":10: Chosen", ":11: Chosen"), "Icarus printed: SDF ERROR"),
    (PRINTED + f"SDF ERROR: {SDF}:8: Chosen value not defined.\n", "printed twice: SDF ERROR"),
    (PRINTED + "testbench.v:120: $finish called at 16295 (1ps)\n", "printed twice: testbench.v"),
    (PRINTED + "VCD info: dumpfile dump.vcd opened for output.\n", "Icarus printed: VCD info"),
])
def test_faulty_output_fails(text, fault):
    delays, failures = read_output(text, EXPECTED, ALLOWED, "output")
    assert any(fault in line for line in failures), failures


def test_unchosen_lines_are_the_voltage_and_temperature_lines(tmp_path, sdf_text):
    path = tmp_path / "written.sdf"
    path.write_text(sdf_text)
    numbers = {number for number, line in enumerate(sdf_text.splitlines(), 1)
               if line.startswith((" (VOLTAGE", " (TEMPERATURE"))}
    assert unchosen_lines(path) == ({f"SDF ERROR: {path}:{number}: Chosen value not defined."
                                     for number in numbers}, [])
    assert len(numbers) == 2


def test_sdf_without_temperature_fails(tmp_path, sdf_text):
    path = tmp_path / "written.sdf"
    path.write_text(re.sub(r" \(TEMPERATURE .*\)\n", "", sdf_text))
    assert unchosen_lines(path)[1] == [f"{path}: 0 (TEMPERATURE ...) entries, one expected"]


def test_bus_port_cannot_be_connected():
    design = Design(("low_a[0]",), ("kept",), {}, {})
    files = {"design": DESIGN, "view": VIEW, "sdf": Path(SDF)}
    with pytest.raises(GridrailError, match="not a plain Verilog name"):
        checksdf.testbench_text([], design, TOP, CORNER.name, files, 8)

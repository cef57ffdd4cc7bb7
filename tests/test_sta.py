# ------------------------------------------------------------------
# test_sta.py : OpenSTA scripts, runs and their records
# ------------------------------------------------------------------

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gridrail.checks.paths import design_of, missing_paths, side_levels
from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.cells import load_cells
from gridrail.views.sta import Pin, Setup, read_records, run_script, script_text, tcl_word

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "sta"
DESIGN  = ROOT / "tests" / "cases" / "design" / "gridrail_paths.v"
SAMPLES = ROOT / "libs" / "tt_025C_1v80_1v20"
TAP     = SAMPLES / "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1.lib"
CELLS   = {cell.name: cell for cell in load_cells(ROOT / "cells")}

# Stated slew and load of the real run, those of gridrail views
SLEW_NS = 0.1
LOAD_PF = 0.01

RECORDS = (CASES / "records.out").read_text().splitlines()
DONE    = "gridrail-sta done"
PORT    = "gridrail-sta port sleep input"
TAP_PIN = "gridrail-sta pin tap X output tapped"
PATH    = "gridrail-sta path plain low_tap rise tapped ^ 2.713078650629e-10"
FIRST   = "gridrail-sta point plain low_tap ^ 0.000000000000e+00"
INNER   = "gridrail-sta point plain tap/X ^ 2.713078650629e-10"
LAST    = "gridrail-sta point plain tapped ^ 2.713078650629e-10"
KEPT    = "gridrail-sta point plain kept ^ 2.667621679109e-10"

# Every path of gridrail_paths.v, by start, start edge and end.
EXPECTED = {(start, edge, end)
            for start, end in [("low_in", "kept"), ("sleep", "kept"), ("sleep_b", "kept"),
                               ("low_tap", "tapped")]
            for edge in ("rise", "fall")}


def with_lines(old: str, *new: str) -> list[str]:
    """The record set with its line `old` given as the lines `new`."""
    place = RECORDS.index(old)
    return RECORDS[:place] + list(new) + RECORDS[place + 1:]


def failure(lines: list[str]) -> str:
    with pytest.raises(GridrailError) as caught:
        read_records(lines, "records.out")
    return str(caught.value)


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------

def test_good_records_read():
    report = read_records(RECORDS, "records.out")
    assert report.ports == {"low_in": "input", "low_tap": "input", "sleep": "input",
                            "sleep_b": "input", "kept": "output", "tapped": "output"}
    assert sorted(report.instances) == ["clamp", "isolator", "keeper", "shifter", "tap"]
    assert report.instances["tap"].library.endswith("isowell_tap_1.lib")
    assert not report.black_boxes
    assert len(report.pins) == 12
    assert Pin("tap", "X", "output", "tapped") in report.pins

    assert sorted(report.paths) == ["annotated", "plain"]
    assert set(report.paths["plain"]) == {("low_tap", "rise", "tapped"),
                                          ("sleep_b", "fall", "kept")}
    path = report.paths["plain"][("sleep_b", "fall", "kept")]
    assert path.end_edge == "rise"
    assert path.arrival == pytest.approx(0.2667621679109, abs=1e-12)
    assert [point.pin for point in path.points] == ["sleep_b", "clamp/SLEEP_B", "clamp/X",
                                                    "keeper/A", "keeper/X", "kept"]
    assert [point.edge for point in path.points] == ["fall", "fall", "rise", "rise", "rise",
                                                     "rise"]
    annotated = report.paths["annotated"][("low_tap", "rise", "tapped")]
    assert annotated.arrival == pytest.approx(0.271308, abs=1e-12)
    assert report.messages == [RECORDS[0]]


def test_other_lines_are_messages():
    lines = with_lines(INNER, "Warning 198: a line amid a path", "", INNER)
    report = read_records(lines, "records.out")
    assert report.messages == [RECORDS[0], "Warning 198: a line amid a path"]
    assert len(report.paths["plain"][("low_tap", "rise", "tapped")].points) == 4


def test_black_box_reads():
    lines = with_lines(DONE, "gridrail-sta blackbox adder gridrail_adder", DONE)
    report = read_records(lines, "records.out")
    assert [instance.name for instance in report.black_boxes] == ["adder"]


def test_truncated_output_fails():
    assert "stops before its last record" in failure(RECORDS[:-1])


@pytest.mark.parametrize("late", [PORT.replace("sleep", "wake"), DONE])
def test_record_after_done_fails(late):
    assert "record after the last" in failure(RECORDS + [late])


@pytest.mark.parametrize("line, kind", [("gridrail-sta net shifted", "'net'"),
                                        ("gridrail-sta ", "''")])
def test_unknown_record_fails(line, kind):
    assert f"unknown record {kind}" in failure(with_lines(DONE, line, DONE))


@pytest.mark.parametrize("old, new", [
    (PORT,    "gridrail-sta port sleep input extra"),
    (TAP_PIN, "gridrail-sta pin tap X output"),
    (PATH,    PATH + " extra"),
    (INNER,   "gridrail-sta point plain tap/X ^"),
    (DONE,    "gridrail-sta done now"),
])
def test_wrong_field_count_fails(old, new):
    assert "expected" in failure(with_lines(old, new))


def test_point_before_any_path_fails():
    lines = with_lines(PORT, PORT, FIRST)
    assert "point outside a path" in failure(lines)


def test_point_after_its_path_closed_fails():
    lines = with_lines(LAST, LAST, "gridrail-sta port wake input", LAST)
    assert "point outside a path" in failure(lines)


def test_point_of_another_set_fails():
    lines = with_lines(INNER, INNER.replace("plain", "annotated"))
    assert "point outside a path of set annotated" in failure(lines)


@pytest.mark.parametrize("old, new", [
    (FIRST, FIRST.replace("low_tap", "low_in")),
    (FIRST, FIRST.replace(" ^ ", " v ")),
    (LAST,  LAST.replace("tapped", "kept")),
    (LAST,  LAST.replace(" ^ ", " v ")),
])
def test_path_not_from_start_to_end_fails(old, new):
    lines = with_lines(old, new)
    assert "does not run from its start to its end" in failure(lines)


def test_single_point_path_fails():
    lines = [line for line in RECORDS
             if not line.startswith("gridrail-sta point plain") or line == FIRST]
    assert "does not run from its start to its end" in failure(lines)


def test_last_arrival_past_its_tolerance_fails():
    # 2e-9 ns from the path's arrival, past read_records' 1e-9 ns
    assert "at its arrival" in failure(with_lines(KEPT, KEPT.replace("679109", "699109")))


def test_last_arrival_within_its_tolerance_reads():
    # 5e-10 ns from the path's arrival
    report = read_records(with_lines(KEPT, KEPT.replace("679109", "684109")), "records.out")
    assert ("sleep_b", "fall", "kept") in report.paths["plain"]


def test_two_paths_of_one_key_fail():
    lines = [line.replace(" annotated ", " plain ") for line in RECORDS]
    assert "two paths low_tap rise to tapped rise in set plain" in failure(lines)


@pytest.mark.parametrize("old", [PATH, INNER])
@pytest.mark.parametrize("arrival", ["0.27ns", "-2.713078650629e-10", "nan", "inf", "-inf"])
def test_arrival_not_a_time_fails(old, arrival):
    lines = with_lines(old, old.replace("2.713078650629e-10", arrival))
    assert f"arrival {arrival!r}" in failure(lines)


@pytest.mark.parametrize("old, new", [
    (PATH,  PATH.replace(" rise ", " up ")),
    (PATH,  PATH.replace(" ^ ", " RISE ")),
    (INNER, INNER.replace(" ^ ", " r ")),
    (INNER, INNER.replace(" ^ ", " - ")),
])
def test_edge_neither_rise_nor_fall_fails(old, new):
    assert "is neither rise nor fall" in failure(with_lines(old, new))


def test_pin_of_unknown_instance_fails():
    lines = with_lines(TAP_PIN, TAP_PIN, "gridrail-sta pin ghost A input low_in")
    assert "pin record does not read" in failure(lines)


@pytest.mark.parametrize("again", [
    "gridrail-sta instance tap sky130_fd_sc_hd__lpflow_clkbufkapwr_1 other.lib",
    "gridrail-sta blackbox tap gridrail_adder",
])
def test_repeated_instance_fails(again):
    assert "instance tap given twice" in failure(with_lines(TAP_PIN, TAP_PIN, again))


def test_repeated_port_fails():
    assert "port record does not read" in failure(with_lines(PORT, PORT, PORT))


# ------------------------------------------------------------------
# Tcl words
# ------------------------------------------------------------------

@pytest.mark.parametrize("text", ["a b", "a\tb", "a{b", "a}b", "a[b", "a]b", 'a"b', "a$b",
                                  "a;b", "a\\b", ""])
def test_tcl_word_refuses(text):
    with pytest.raises(GridrailError, match="cannot take"):
        tcl_word(text, "library")


def test_tcl_word_takes_a_path():
    assert tcl_word(TAP, "library") == str(TAP)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def test_tcl_error_fails_naming_its_line(tmp_path):
    # One sample read twice makes OpenSTA warn before the error.
    text = f"read_liberty {TAP}\n" * 2 + "gridrail_no_such_proc\n"
    with pytest.raises(GridrailError) as caught:
        run_script(text, tmp_path, "broken")
    assert 'invalid command name "gridrail_no_such_proc"' in str(caught.value)
    assert str(tmp_path / "broken.log") in str(caught.value)
    assert "gridrail_no_such_proc" in (tmp_path / "broken.log").read_text()
    assert (tmp_path / "broken.tcl").read_text() == text


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(GridrailError, match="not on PATH"):
        run_script("gridrail_record done\n", tmp_path, "nothing")


@pytest.fixture(scope="module")
def paths_run(tmp_path_factory):
    """One run of paths.tcl.j2 on gridrail_paths.v with the committed
    samples, shared by the tests below."""
    samples = tuple(sorted(SAMPLES.glob("*.lib")))
    assert len(samples) == 5
    setup = Setup(samples, DESIGN, "gridrail_paths", SLEW_NS, LOAD_PF)
    text  = script_text("paths.tcl.j2", setup, corner=SAMPLES.name, verb="tests", sdf=None)
    lines = run_script(text, tmp_path_factory.mktemp("sta"), "paths")
    return read_records(lines, "OpenSTA on paths.tcl")


def test_paths_run_gives_eight_plain_paths(paths_run):
    assert list(paths_run.paths) == ["plain"]
    assert set(paths_run.paths["plain"]) == EXPECTED
    assert not paths_run.black_boxes


def test_paths_run_says_nothing(paths_run):
    assert paths_run.messages == []


def test_paths_run_joins_the_cells_arcs(paths_run):
    design = design_of(paths_run, CELLS)
    plain  = paths_run.paths["plain"]
    assert missing_paths(plain, design) == []
    for path in plain.values():
        side_levels(path, design)


# ------------------------------------------------------------------
# Arrival against the tap cell's table
# ------------------------------------------------------------------

def numbers(value) -> list[float]:
    items = value if isinstance(value, list) else [value]
    words = ",".join(kit.text_value(item) for item in items).split(",")
    return [kit.number_value(word, str(TAP)) for word in words]


def table(path: Path, related: str, output: str, name: str) -> tuple:
    """index_1, index_2 and value rows of one table of a one-cell Liberty."""
    [cell] = parse_liberty(path.read_text()).get_groups("cell")
    [pin]  = [pin for pin in cell.get_groups("pin") if kit.text_value(pin.args[0]) == output]
    [timing] = [timing for timing in pin.get_groups("timing")
                if kit.text_value(timing["related_pin"]) == related]
    [group] = timing.get_groups(name)
    return (numbers(group["index_1"]), numbers(group["index_2"]),
            [numbers(row) for row in group["values"]])


def bilinear(index_1: list, index_2: list, values: list, slew: float, load: float) -> float:
    row    = max(place for place in range(len(index_1) - 1) if index_1[place] <= slew)
    column = max(place for place in range(len(index_2) - 1) if index_2[place] <= load)
    assert slew <= index_1[row + 1] and load <= index_2[column + 1]
    across = (slew - index_1[row]) / (index_1[row + 1] - index_1[row])
    down   = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
    return ((1 - across) * (1 - down) * values[row][column]
            + across * (1 - down) * values[row + 1][column]
            + (1 - across) * down * values[row][column + 1]
            + across * down * values[row + 1][column + 1])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_tap_arrival_is_the_table_value(paths_run, edge):
    # The tap cell alone joins the ports, so its arrival is its delay at
    # the stated slew and load; OpenSTA keeps table values in float.
    expected = bilinear(*table(TAP, "A", "X", f"cell_{edge}"), SLEW_NS, LOAD_PF)
    path = paths_run.paths["plain"][("low_tap", edge, "tapped")]
    assert path.end_edge == edge
    assert path.arrival == pytest.approx(expected, rel=1e-6)

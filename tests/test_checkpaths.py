# ------------------------------------------------------------------
# test_checkpaths.py : path decks, their judge and check-paths
# ------------------------------------------------------------------

import csv
import os
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from gridrail.checks.checkpaths import (PATH_BOUND, PathResult, PathSetting, check_paths,
                                        deck_delay, judged_paths, net_rails, path_deck, path_error,
                                        planned_paths, safe_names, worst)
from gridrail.checks.paths import Design, side_levels
from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.cells import load_cell
from gridrail.kit.corners import parse_corner
from gridrail.kit.models import model_block
from gridrail.measure.runner import run_decks
from gridrail.results import (WRITTEN, ArcRecord, CellRecord, EdgeTable, Verdict,
                              cell_results_path, cell_results_text)
from gridrail.views.sta import Point, TimedPath, read_records

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# Each test line delays its input by 100 ps, so the two on one path
# delay it by 200 ps whatever the edge.
LINE_DELAY_NS = 0.100
SLEW_NS       = 0.1
LOAD_PF       = 0.0005
LINE_CORNER   = "tt_025C_1v80"
LINE_SLEWS    = [0.01, 1.5]
LINE_LOADS    = [0.0005, 0.5]
KIT_CORNER    = "tt_025C_1v80_1v20"

PREFIX = "sky130_fd_sc_hd__lpflow_"


def kit_setting(corner: str, netlists: dict) -> PathSetting:
    corner = parse_corner(corner)
    path = kit.select_liberty("sky130A", corner.process, corner.temperature, corner.vpwr,
                              PDK_ROOT)
    return PathSetting(corner=corner, header=kit.read_header(path),
                       models=model_block(PDK_ROOT, corner.process), netlists=netlists)


def timed(start: str, start_edge: str, end: str, end_edge: str, pins: list, arrival: float):
    """A path through the given instance pins, all at the arrival but the start."""
    points = [Point(start, start_edge, 0.0)]
    points += [Point(pin, edge, arrival) for pin, edge in pins]
    points.append(Point(end, end_edge, arrival))
    return TimedPath(start, start_edge, end, end_edge, arrival, tuple(points))


# ------------------------------------------------------------------
# The five cells on gridrail_paths.v
# ------------------------------------------------------------------

def kit_design() -> Design:
    cells = {name: load_cell(ROOT / "cells" / f"{PREFIX}{cell}.toml") for name, cell in (
        ("shifter", "lsbuf_lh_isowell_4"), ("isolator", "isobufsrc_4"),
        ("clamp", "inputiso1n_1"), ("keeper", "clkbufkapwr_1"),
        ("tap", "lsbuf_lh_hl_isowell_tap_1"))}
    nets = {"shifter":  {"A": "low_in", "X": "shifted"},
            "isolator": {"A": "shifted", "SLEEP": "sleep", "X": "isolated"},
            "clamp":    {"A": "isolated", "SLEEP_B": "sleep_b", "X": "clamped"},
            "keeper":   {"A": "clamped", "X": "kept"},
            "tap":      {"A": "low_tap", "X": "tapped"}}
    return Design(inputs=("low_in", "low_tap", "sleep", "sleep_b"),
                  outputs=("kept", "tapped"), instances=cells, nets=nets)


def kit_netlists(design: Design) -> dict:
    return {cell.name: Path(f"/nowhere/{cell.name}.spice")
            for cell in design.instances.values()}


def sleep_path():
    return timed("sleep", "rise", "kept", "fall",
                 [("isolator/SLEEP", "rise"), ("isolator/X", "fall"), ("clamp/A", "fall"),
                  ("clamp/X", "fall"), ("keeper/A", "fall"), ("keeper/X", "fall")], 0.3)


def test_net_whose_rails_differ_is_refused_naming_it():
    design = kit_design()
    with pytest.raises(GridrailError, match=r"not legal at tt_025C_1v80_1v20_ka1v40: net "
                                            r"clamped joins clamp/X on VPWR at 1\.80 V, "
                                            r"keeper/A on KAPWR at 1\.40 V$"):
        net_rails(design, parse_corner("tt_025C_1v80_1v20_ka1v40"))


def test_rails_of_ports_at_equal_kapwr():
    rails = net_rails(kit_design(), parse_corner(KIT_CORNER))
    assert rails["low_in"] == ("LOWLVPWR", 1.2)
    assert rails["low_tap"] == ("VPWRIN", 1.2)
    assert rails["sleep"] == ("VPWR", 1.8)
    assert rails["kept"] == ("KAPWR", 1.8)


def test_port_that_reaches_no_pin_is_refused():
    design = replace(kit_design(), inputs=("low_in", "low_tap", "sleep", "sleep_b", "spare"))
    with pytest.raises(GridrailError, match="port spare reaches no pin of a cell"):
        net_rails(design, parse_corner(KIT_CORNER))


def test_deck_of_a_path_through_the_design():
    design = kit_design()
    sided = side_levels(sleep_path(), design)
    deck = path_deck(kit_setting(KIT_CORNER, kit_netlists(design)), design, sided,
                     SLEW_NS, 0.01)
    text = deck.text
    assert deck.name == "paths/tt_025C_1v80_1v20/sleep-rise-kept"
    assert text.startswith("* gridrail path sleep rise to kept fall, tt 25 C, ")

    # each netlist once, each rail a source of its own
    assert text.count(".include \"/nowhere/") == 5
    rails = dict(re.findall(r"^V([A-Z]+) \1 0 (\S+)$", text, re.M))
    assert rails == {"KAPWR": "1.8000", "LOWLVPWR": "1.2000", "VGND": "0.0000",
                     "VNB": "0.0000", "VPB": "1.8000", "VPWR": "1.8000", "VPWRIN": "1.2000"}

    # subcircuit ports in cell order; the keeper's n-well on KAPWR
    assert (f"X_keeper net_clamped KAPWR VGND VNB KAPWR VPWR net_kept {PREFIX}clkbufkapwr_1"
            in text)
    assert (f"X_shifter net_low_in LOWLVPWR VGND VNB VPB VPWR net_shifted "
            f"{PREFIX}lsbuf_lh_isowell_4" in text)

    # start edge, side levels at their rails, load on every output
    assert re.search(r"^Vnet_sleep net_sleep 0 pwl\(0 0\.0000 .* 1\.80000\)$", text, re.M)
    assert "Vnet_low_in net_low_in 0 1.2000" in text
    assert "Vnet_low_tap net_low_tap 0 0.0000" in text
    assert "Vnet_sleep_b net_sleep_b 0 1.8000" in text
    assert re.findall(r"^C(\S+) \1 0 (\S+)$", text, re.M) == [("net_kept", "0.01p"),
                                                             ("net_tapped", "0.01p")]
    assert ("trig v(net_sleep) val=0.90000 rise=1 targ v(net_kept) val=0.90000 fall=1"
            in text)


def test_stop_time_grows_with_the_cells_on_the_path():
    design = kit_design()
    setting = kit_setting(KIT_CORNER, kit_netlists(design))
    tap = timed("low_tap", "rise", "tapped", "rise", [("tap/A", "rise"), ("tap/X", "rise")],
                0.3)

    def stop(path):
        text = path_deck(setting, design, side_levels(path, design), SLEW_NS, 0.01).text
        return float(re.search(r"^tran \S+ (\S+) ", text, re.M)[1])

    # 50 ps start, about 0.17 ns of ramp, then 1.25 ns a cell
    assert stop(tap) == pytest.approx(1.467e-9, rel=1e-3)
    assert stop(sleep_path()) == pytest.approx(3.967e-9, rel=1e-3)


def test_open_output_gets_a_node_of_its_own():
    design = kit_design()
    nets = dict(design.nets, tap={"A": "low_tap"})
    design = replace(design, outputs=("kept",), nets=nets)
    deck = path_deck(kit_setting(KIT_CORNER, kit_netlists(design)), design,
                     side_levels(sleep_path(), design), SLEW_NS, 0.01)
    assert f"X_tap net_low_tap VGND VPB VPWRIN VPWR open_tap_X {PREFIX}" in deck.text


def test_safe_names_stay_apart_when_case_folds_them_alike():
    nodes = safe_names(["A", "a", "a_2", "bus[3]", "\\odd$name "], "net_")
    assert nodes["bus[3]"] == "net_bus_3_"
    assert nodes["\\odd$name "] == "net__odd_name_"
    assert len({node.lower() for node in nodes.values()}) == 5
    assert all(re.fullmatch(r"net_\w+", node, re.ASCII) for node in nodes.values())


# ------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------

def result(opensta: float, ngspice: float) -> PathResult:
    design = kit_design()
    return PathResult(sided=side_levels(sleep_path(), design), opensta=opensta,
                      ngspice=ngspice)


@pytest.mark.parametrize("opensta, missed", [
    (0.2198, False), (0.2202, True), (0.1802, False), (0.1798, True)])
def test_ten_percent_bound_either_way(opensta, missed):
    assert PATH_BOUND == 0.10
    assert result(opensta, 0.200).missed == missed


def test_miss_line_names_the_path_and_both_delays():
    assert result(0.25, 0.20).line() == ("path sleep rise to kept fall: OpenSTA 0.2500 ns "
                                         "against ngspice 0.2000 ns, +25.0% where 10% is "
                                         "allowed")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_farthest_either_way(order):
    below, above = result(0.190, 0.200), result(0.208, 0.200)
    pair = [below, above]
    assert worst([pair[index] for index in order]) is below
    nearer, farther = result(0.204, 0.200), result(0.212, 0.200)
    pair = [nearer, farther]
    assert worst([pair[index] for index in order]) is farther


@pytest.mark.parametrize("opensta, ngspice", [
    (0.2, 0.0), (0.2, -0.1), (float("nan"), 0.2), (0.2, None), (True, 0.2)])
def test_garbled_or_unusable_delay_fails(opensta, ngspice):
    with pytest.raises(GridrailError, match="sleep rise to kept fall"):
        path_error(opensta, ngspice, "sleep rise to kept fall")


def test_end_that_crossed_and_came_back_fails():
    design = kit_design()
    setting = kit_setting(KIT_CORNER, kit_netlists(design))
    sided = side_levels(sleep_path(), design)
    with pytest.raises(GridrailError, match=r"kept crossed 0\.900 V on its fall but ended "
                                            r"at 1\.790 V"):
        deck_delay(setting, design, sided, [{"delay": 2e-10, "final": 1.79}])
    with pytest.raises(GridrailError, match="2 points, 1 expected"):
        deck_delay(setting, design, sided, [{"delay": 2e-10, "final": 0.0}] * 2)


# ------------------------------------------------------------------
# OpenSTA's records
# ------------------------------------------------------------------

def line_cells() -> list:
    return [load_cell(CASES / "cells" / f"{name}.toml")
            for name in ("gridrail_delay_line", "gridrail_inverting_line")]


def records() -> list[str]:
    return (CASES / "paths" / "gridrail_lines.out").read_text().splitlines()


def planned(lines: list[str]):
    return planned_paths(read_records(lines, "gridrail_lines.out"), line_cells())


def test_clean_records_plan_both_edges():
    design, sided, failures = planned(records())
    assert failures == []
    assert [(entry.path.start_edge, entry.path.end_edge) for entry in sided] == [
        ("rise", "fall"), ("fall", "rise")]
    assert [stage.instance for stage in sided[0].stages] == ["first", "second"]


def test_opensta_message_fails():
    lines = records()
    lines.insert(2, "Warning 198: gridrail_lines.v line 17, module gridrail_delay_line "
                    "not found.")
    assert planned(lines)[2] == ["OpenSTA: Warning 198: gridrail_lines.v line 17, module "
                                 "gridrail_delay_line not found."]


def test_missing_path_fails():
    lines = records()
    start = lines.index("gridrail-sta path plain line_in fall line_out ^ 2.000000026703e-10")
    del lines[start:start + 7]
    assert planned(lines)[2] == ["no path line_in fall to line_out"]


def test_no_path_at_all_fails():
    lines = [line for line in records() if not line.startswith(("gridrail-sta path",
                                                                "gridrail-sta point"))]
    assert planned(lines)[2] == [
        "OpenSTA reports no path from an input port to an output port",
        "no path line_in rise to line_out", "no path line_in fall to line_out"]


def test_garbled_point_fails():
    lines = [line.replace("point plain second/A ^", "point plain third/A ^")
             for line in records()]
    design, sided, failures = planned(lines)
    assert len(sided) == 1
    assert failures == ["path line_in rise to line_out fall: third/A and second/X are not "
                        "the input and output of one instance"]


# ------------------------------------------------------------------
# Known-answer circuits through the real runner
# ------------------------------------------------------------------

def write_line_results(build: Path) -> None:
    """Results of the two test lines, whose scalar 100 ps stands in the
    store as a 2 by 2 table over LINE_SLEWS and LINE_LOADS."""
    corner = parse_corner(LINE_CORNER)
    header = kit_setting(LINE_CORNER, {}).header
    flat   = [[LINE_DELAY_NS] * len(LINE_LOADS) for _ in LINE_SLEWS]
    for cell in line_cells():
        table = EdgeTable(LINE_SLEWS, LINE_LOADS, flat, flat)
        arcs  = [ArcRecord(arc.related, arc.output, arc.sense, (LINE_SLEWS[0], LINE_LOADS[0]),
                           {"rise": table, "fall": table}, Verdict(WRITTEN))
                 for arc in cell.arcs]
        record = CellRecord(cell.name, corner, header, 1.0, {"A": {"rise": 0.005, "fall": 0.005}},
                            arcs, Verdict(WRITTEN))
        path = cell_results_path(build, LINE_CORNER, cell.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(cell_results_text(record, "test_checkpaths"))


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    """check-paths of the two test lines, in a build of their own."""
    build = tmp_path_factory.mktemp("build")
    shutil.copytree(CASES / "netlists", build / "netlists")
    library = build / "lib" / LINE_CORNER / f"gridrail__{LINE_CORNER}.lib"
    library.parent.mkdir(parents=True)
    shutil.copy(CASES / "paths" / "gridrail_lines.lib", library)
    write_line_results(build)

    def run(slew: float = SLEW_NS, load: float = LOAD_PF):
        return check_paths(line_cells(), parse_corner(LINE_CORNER), PDK_ROOT, build,
                           CASES / "design" / "gridrail_lines.v", "gridrail_lines",
                           slew, load, 2)

    report = run()
    return {"build": build, "library": library, "run": run,
            "rows": list(csv.DictReader(report.open()))}


def test_path_delay_is_two_line_delays(lines):
    rows = lines["rows"]
    assert [(row["start_edge"], row["end_edge"]) for row in rows] == [("rise", "fall"),
                                                                      ("fall", "rise")]
    for row in rows:
        assert row["cells"] == "first second"
        assert float(row["opensta_ns"]) == pytest.approx(2 * LINE_DELAY_NS, abs=1e-6)
        assert float(row["ngspice_ns"]) == pytest.approx(2 * LINE_DELAY_NS, abs=1e-3)
        assert abs(float(row["error_pct"])) < 0.5


def test_slow_library_misses_both_paths(lines):
    text = lines["library"].read_text()
    try:
        lines["library"].write_text(text.replace('values ("0.100")', 'values ("0.125")'))
        with pytest.raises(GridrailError) as error:
            lines["run"]()
    finally:
        lines["library"].write_text(text)
    message = str(error.value).splitlines()
    assert message[0] == "check-paths tt_025C_1v80: 2 failure(s)"
    assert re.fullmatch(r"path line_in rise to line_out fall: OpenSTA 0\.2500 ns against "
                        r"ngspice 0\.200\d ns, \+2[45]\.\d% where 10% is allowed", message[1])
    assert message[2].startswith("path line_in fall to line_out rise: OpenSTA 0.2500 ns")


def test_missing_library_fails(tmp_path):
    with pytest.raises(GridrailError, match="no library of tt_025C_1v80"):
        check_paths(line_cells(), parse_corner(LINE_CORNER), PDK_ROOT, tmp_path,
                    CASES / "design" / "gridrail_lines.v", "gridrail_lines", SLEW_NS,
                    LOAD_PF, 2)


@pytest.mark.parametrize("slew, load, refused", [
    (1.5015, LOAD_PF, "input slew 1.5015 ns lies outside 0.01 to 1.5 ns, the index_1 range"),
    (0.00999, LOAD_PF, "input slew 0.00999 ns lies outside 0.01 to 1.5 ns"),
    (SLEW_NS, 0.5005, "output load 0.5005 pF lies outside 0.0005 to 0.5 pF, the index_2 range"),
    (SLEW_NS, 0.0004995, "output load 0.0004995 pF lies outside 0.0005 to 0.5 pF"),
], ids=["slew past the last index", "slew below the first", "load past the last index",
        "load below the first"])
def test_slew_or_load_outside_the_tables_is_refused_before_any_deck(lines, slew, load, refused):
    cache = sorted((lines["build"] / "cache").glob("*"))
    with pytest.raises(GridrailError) as error:
        lines["run"](slew, load)
    message = str(error.value).splitlines()
    assert message[0] == "check-paths tt_025C_1v80: 2 failure(s)"
    assert [line.startswith(refused) for line in message[1:]] == [True, True]
    assert "of gridrail_delay_line at tt_025C_1v80" in message[1]
    assert "of gridrail_inverting_line at tt_025C_1v80" in message[2]
    assert sorted((lines["build"] / "cache").glob("*")) == cache


def test_missing_results_fail(tmp_path, lines):
    shutil.copytree(lines["build"] / "lib", tmp_path / "lib")
    with pytest.raises(GridrailError, match="gridrail_delay_line.json: no cell results file"):
        check_paths(line_cells(), parse_corner(LINE_CORNER), PDK_ROOT, tmp_path,
                    CASES / "design" / "gridrail_lines.v", "gridrail_lines", SLEW_NS,
                    LOAD_PF, 2)


def test_end_that_never_crosses_fails_naming_path_edge_and_level(tmp_path):
    stuck = load_cell(CASES / "paths" / "gridrail_stuck_line.toml")
    design = Design(inputs=("stuck_in",), outputs=("stuck_out",), instances={"stuck": stuck},
                    nets={"stuck": {"A": "stuck_in", "X": "stuck_out"}})
    path = timed("stuck_in", "rise", "stuck_out", "rise",
                 [("stuck/A", "rise"), ("stuck/X", "rise")], LINE_DELAY_NS)
    sided = side_levels(path, design)
    setting = kit_setting(LINE_CORNER, {stuck.name: CASES / "paths" / "gridrail_stuck_line.spice"})
    deck = path_deck(setting, design, sided, SLEW_NS, LOAD_PF)
    rows = run_decks([deck], 1, tmp_path)
    results, failures = judged_paths(setting, design, [sided], rows)
    assert results == []
    assert failures == ["path stuck_in rise to stuck_out rise: stuck_out ended at 0.000 V "
                        "without crossing 0.900 V on its rise"]

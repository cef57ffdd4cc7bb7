# ------------------------------------------------------------------
# test_paths.py : design logic, expected paths and side levels
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from gridrail.checks.paths import (MOST_PORTS, SidedPath, design_of, evaluate_design, missing_paths,
                                   side_levels)
from gridrail.errors import GridrailError
from gridrail.kit.cells import KIT_PREFIX, LPFLOW_PREFIX, load_cells
from gridrail.views.sta import Instance, Pin, Point, Report, TimedPath

ROOT    = Path(__file__).resolve().parent.parent
SAMPLES = "libs/tt_025C_1v80_1v20"
CELLS   = {cell.name: cell for cell in load_cells(ROOT / "cells")}

CLKBUF  = LPFLOW_PREFIX + "clkbufkapwr_1"
ISO1N   = LPFLOW_PREFIX + "inputiso1n_1"
ISOBUF  = LPFLOW_PREFIX + "isobufsrc_4"
SHIFTER = LPFLOW_PREFIX + "lsbuf_lh_isowell_4"
TAP     = LPFLOW_PREFIX + "lsbuf_lh_hl_isowell_tap_1"

# gridrail_paths.v: ports, then each instance's cell and pin nets
PORTS = {"low_in": "input", "low_tap": "input", "sleep": "input", "sleep_b": "input",
         "kept": "output", "tapped": "output"}
INSTANCES = {
    "shifter":  (SHIFTER, {"A": "low_in",   "X": "shifted"}),
    "isolator": (ISOBUF,  {"A": "shifted",  "SLEEP": "sleep",     "X": "isolated"}),
    "clamp":    (ISO1N,   {"A": "isolated", "SLEEP_B": "sleep_b", "X": "clamped"}),
    "keeper":   (CLKBUF,  {"A": "clamped",  "X": "kept"}),
    "tap":      (TAP,     {"A": "low_tap",  "X": "tapped"}),
}

# Pins of each path of gridrail_paths.v between its ports, and the
# output edge of each start edge, as OpenSTA gives them.
MAIN = ["shifter/A", "shifter/X", "isolator/A", "isolator/X", "clamp/A", "clamp/X",
        "keeper/A", "keeper/X"]
ROUTES = {
    ("low_in", "kept"):    (MAIN, False),
    ("sleep", "kept"):     (["isolator/SLEEP"] + MAIN[3:], True),
    ("sleep_b", "kept"):   (["clamp/SLEEP_B"] + MAIN[5:], True),
    ("low_tap", "tapped"): (["tap/A", "tap/X"], False),
}


def report_of(ports: dict, instances: dict) -> Report:
    """A report as read_records gives it, pin directions from the cells."""
    report = Report(ports=dict(ports))
    for name, (cell, nets) in instances.items():
        report.instances[name] = Instance(name, cell, f"{SAMPLES}/{cell}.lib")
        for pin, net in nets.items():
            report.pins.append(Pin(name, pin, CELLS[cell].pin(pin).direction, net))
    return report


def timed(start: str, edge: str, end: str, pins: list[str], inverts: bool = False) -> TimedPath:
    """A path through `pins`, 10 ps a point."""
    other    = {"rise": "fall", "fall": "rise"}[edge]
    end_edge = other if inverts else edge
    names    = [start, *pins, end]
    points   = tuple(Point(pin, edge if place <= 1 else end_edge, 0.01 * place)
                     for place, pin in enumerate(names))
    return TimedPath(start, edge, end, end_edge, points[-1].arrival, points)


def route(start: str, edge: str, end: str) -> TimedPath:
    pins, inverts = ROUTES[(start, end)]
    return timed(start, edge, end, pins, inverts)


DESIGN = design_of(report_of(PORTS, INSTANCES), CELLS)
FOUND  = {path.key: path for path in (route(start, edge, end) for start, end in ROUTES
                                      for edge in ("rise", "fall"))}


def holds_sides(sided: SidedPath) -> bool:
    """Whether each side pin keeps its arc's state at both start levels
    and the end follows the start's edge."""
    path   = sided.path
    before = 0 if path.start_edge == "rise" else 1
    first  = evaluate_design(DESIGN, {**sided.levels, path.start: before})
    second = evaluate_design(DESIGN, {**sided.levels, path.start: 1 - before})
    for stage in sided.stages:
        for pin, level in stage.arc.side.items():
            net = DESIGN.net(stage.instance, pin)
            if not first[net] == level == second[net]:
                return False
    after = 0 if path.end_edge == "rise" else 1
    return (first[path.end], second[path.end]) == (after, 1 - after)


# ------------------------------------------------------------------
# Design and its logic
# ------------------------------------------------------------------

@pytest.mark.parametrize("a, sleep", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_isobufsrc_is_a_and_not_sleep(a, sleep):
    design = design_of(report_of({"a": "input", "s": "input", "x": "output"},
                                 {"cell": (ISOBUF, {"A": "a", "SLEEP": "s", "X": "x"})}), CELLS)
    assert evaluate_design(design, {"a": a, "s": sleep})["x"] == (a & (1 - sleep))


@pytest.mark.parametrize("a, sleep_b", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_inputiso1n_is_a_or_not_sleep_b(a, sleep_b):
    design = design_of(report_of({"a": "input", "s": "input", "x": "output"},
                                 {"cell": (ISO1N, {"A": "a", "SLEEP_B": "s", "X": "x"})}), CELLS)
    assert evaluate_design(design, {"a": a, "s": sleep_b})["x"] == (a | (1 - sleep_b))


def test_design_levels_run_through_every_cell():
    levels = evaluate_design(DESIGN, {"low_in": 1, "low_tap": 0, "sleep": 0, "sleep_b": 1})
    assert [levels[net] for net in ("shifted", "isolated", "clamped", "kept", "tapped")] \
        == [1, 1, 1, 1, 0]


def test_loop_fails():
    design = design_of(report_of({"a": "input", "x": "output"},
                                 {"first":  (CLKBUF, {"A": "back", "X": "x"}),
                                  "second": (CLKBUF, {"A": "x", "X": "back"})}), CELLS)
    with pytest.raises(GridrailError, match="first, second have inputs"):
        evaluate_design(design, {"a": 0})


def test_undriven_input_fails():
    design = design_of(report_of({"s": "input", "x": "output"},
                                 {"cell": (ISOBUF, {"A": "floating", "SLEEP": "s", "X": "x"})}),
                       CELLS)
    with pytest.raises(GridrailError, match="no port or instance output reaches"):
        evaluate_design(design, {"s": 0})


def test_black_box_fails():
    report = report_of(PORTS, INSTANCES)
    report.instances["adder"] = Instance("adder", "gridrail_adder", None)
    with pytest.raises(GridrailError, match=r"black boxes: adder \(gridrail_adder\)"):
        design_of(report, CELLS)


def test_foreign_cell_fails():
    report = report_of(PORTS, INSTANCES)
    report.instances["gate"] = Instance("gate", KIT_PREFIX + "and2_1", "kit.lib")
    with pytest.raises(GridrailError, match="cell sky130_fd_sc_hd__and2_1 is not one"):
        design_of(report, CELLS)


# ------------------------------------------------------------------
# Expected paths
# ------------------------------------------------------------------

def test_found_paths_are_the_expected_paths():
    assert missing_paths(FOUND, DESIGN) == []


def test_path_opensta_lacks_is_named():
    found = {key: path for key, path in FOUND.items() if key != ("sleep", "fall", "kept")}
    assert missing_paths(found, DESIGN) == ["no path sleep fall to kept"]


def test_path_no_arc_joins_is_named():
    stray = timed("low_tap", "rise", "kept", ["tap/A", "tap/X"])
    found = {**FOUND, stray.key: stray}
    assert missing_paths(found, DESIGN) == ["path low_tap rise to kept rise joins no arcs "
                                            "of the cells"]


# ------------------------------------------------------------------
# Side levels
# ------------------------------------------------------------------

@pytest.mark.parametrize("key", sorted(FOUND))
def test_side_levels_hold_the_side_pins(key):
    assert holds_sides(side_levels(FOUND[key], DESIGN))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_main_path_holds_sleep_low_and_sleep_b_high(edge):
    sided = side_levels(route("low_in", edge, "kept"), DESIGN)
    assert sided.levels == {"low_tap": 0, "sleep": 0, "sleep_b": 1}
    assert [stage.instance for stage in sided.stages] == ["shifter", "isolator", "clamp",
                                                          "keeper"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sleep_path_holds_low_in_high(edge):
    sided = side_levels(route("sleep", edge, "kept"), DESIGN)
    assert sided.levels == {"low_in": 1, "low_tap": 0, "sleep_b": 1}


def test_side_pin_tied_to_the_start_fails():
    design = design_of(report_of({"a": "input", "x": "output"},
                                 {"cell": (ISOBUF, {"A": "a", "SLEEP": "a", "X": "x"})}), CELLS)
    path = timed("a", "rise", "x", ["cell/A", "cell/X"])
    with pytest.raises(GridrailError, match="hold the side pins cell/SLEEP"):
        side_levels(path, design)


def test_odd_point_count_fails():
    path = timed("low_tap", "rise", "tapped", ["tap/A"])
    with pytest.raises(GridrailError, match="1 instance pins"):
        side_levels(path, DESIGN)


def test_stage_of_two_instances_fails():
    path = timed("low_in", "rise", "kept", ["shifter/A", "isolator/X"] + MAIN[4:])
    with pytest.raises(GridrailError, match="shifter/A and isolator/X are not"):
        side_levels(path, DESIGN)


def test_arc_the_cell_lacks_fails():
    path = timed("low_in", "rise", "kept", ["shifter/X", "shifter/A"] + MAIN[2:])
    with pytest.raises(GridrailError, match="has no arc X-A"):
        side_levels(path, DESIGN)


def test_path_of_no_instance_fails():
    with pytest.raises(GridrailError, match="no instance on it"):
        side_levels(timed("low_tap", "rise", "tapped", []), DESIGN)


def test_stage_off_the_net_of_the_one_before_fails():
    path = timed("low_in", "rise", "kept", MAIN[:2] + MAIN[4:])
    with pytest.raises(GridrailError, match="clamp/A is not on net shifted"):
        side_levels(path, DESIGN)


def test_first_stage_off_the_start_fails():
    path = timed("low_tap", "rise", "kept", MAIN)
    with pytest.raises(GridrailError, match="shifter/A is not on net low_tap"):
        side_levels(path, DESIGN)


def test_last_stage_off_the_end_fails():
    path = timed("low_in", "rise", "kept", MAIN[:6])
    with pytest.raises(GridrailError, match="its last stage drives clamped, not kept"):
        side_levels(path, DESIGN)


@pytest.mark.parametrize("start, pins, inverts", [
    ("sleep",  ["isolator/SLEEP"] + MAIN[3:], False),
    ("low_in", MAIN,                          True),
], ids=["negative arc kept its edge", "positive arc turned its edge"])
def test_edge_against_the_arc_sense_fails(start, pins, inverts):
    path = timed(start, "rise", "kept", pins, inverts)
    with pytest.raises(GridrailError, match="disagrees with the (negative|positive)_unate arc"):
        side_levels(path, DESIGN)


def test_net_with_two_drivers_fails():
    instances = {**INSTANCES, "tap": (TAP, {"A": "low_tap", "X": "kept"})}
    with pytest.raises(GridrailError, match="net kept is driven by keeper/X and by tap/X"):
        design_of(report_of(PORTS, instances), CELLS)


def test_instance_driving_an_input_port_fails():
    instances = {**INSTANCES, "tap": (TAP, {"A": "low_tap", "X": "sleep"})}
    with pytest.raises(GridrailError, match="net sleep is driven by input port sleep and by "
                                            "tap/X"):
        design_of(report_of(PORTS, instances), CELLS)


# ------------------------------------------------------------------
# Port limit
# ------------------------------------------------------------------

def spare_ports(count: int) -> tuple:
    """A one-cell design with `count` unused input ports, and its path."""
    ports = {"a": "input", "s": "input", "x": "output",
             **{f"spare{number:02d}": "input" for number in range(count)}}
    design = design_of(report_of(ports, {"cell": (ISOBUF, {"A": "a", "SLEEP": "s", "X": "x"})}),
                       CELLS)
    return design, timed("a", "rise", "x", ["cell/A", "cell/X"])


def test_most_ports_are_tried():
    design, path = spare_ports(MOST_PORTS - 1)
    assert side_levels(path, design).levels["s"] == 0


def test_one_port_past_the_most_fails():
    design, path = spare_ports(MOST_PORTS)
    with pytest.raises(GridrailError, match=f"{MOST_PORTS + 1} other input ports"):
        side_levels(path, design)

# ------------------------------------------------------------------
# test_sweeps.py : per-arc supply sweeps, their decks and laws
# ------------------------------------------------------------------

import os
import re
from dataclasses import replace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gridrail.cli import KIT_SPICE
from gridrail.errors import GridrailError
from gridrail.kit.cells import load_cells
from gridrail.kit.corners import parse_corner
from gridrail.kit.netlist import build_all
from gridrail.law import fits, sweeps as law
from gridrail.measure.decks import (STEPS_PER_RUN, STRETCH, SupplyPoint, corner_at, sweep_deck,
                                    unit_seconds)
from gridrail.measure.runner import Deck, run_decks
from gridrail.results import Sweep, SweepPoint
from gridrail.views.liberty import number

ROOT     = Path(__file__).resolve().parent.parent
FAKE     = ROOT / "tests" / "cases" / "fake_ngspice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS    = load_cells(ROOT / "cells")

# Supply axis of a per-arc law against its input-side rail, top first,
# and the same axis from 1.80 V, the legal top of the LH shifter's
# LOWLVPWR with VPWR at 1.80 V.
AXIS      = [centivolts / 100 for centivolts in range(200, 59, -5)]
AXIS_1V80 = [centivolts / 100 for centivolts in range(180, 59, -5)]


@pytest.fixture(scope="module")
def plans(tmp_path_factory):
    """Planned sweeps of the five cells by law name, on netlists of their own."""
    folder = tmp_path_factory.mktemp("netlists")
    build_all([(cell.name, cell.joins) for cell in CELLS], PDK_ROOT / KIT_SPICE, folder,
              ports={cell.name: list(cell.ports) for cell in CELLS})
    return {plan.law.name: plan for plan in law.plan_sweeps(CELLS, PDK_ROOT, folder)}


# ------------------------------------------------------------------
# Laws of the five cells
# ------------------------------------------------------------------

# Input edge, corner, highest and lowest supply of every law. Its name
# gives the output edge and the swept rail. The LH shifter's LOWLVPWR
# may not pass VPWR, 1.80 V at tt_025C_1v80, so its laws start there.
LAWS = {
    "lpflow_clkbufkapwr_1.A-X.rise.KAPWR":              ("rise", "tt_025C_1v80",      2.00, 0.60),
    "lpflow_clkbufkapwr_1.A-X.fall.KAPWR":              ("fall", "tt_025C_1v80",      2.00, 0.60),
    "lpflow_inputiso1n_1.A-X.rise.VPWR":                ("rise", "tt_025C_1v80",      2.00, 0.60),
    "lpflow_inputiso1n_1.A-X.fall.VPWR":                ("fall", "tt_025C_1v80",      2.00, 0.60),
    "lpflow_inputiso1n_1.SLEEP_B-X.fall.VPWR":          ("rise", "tt_025C_1v80",      2.00, 0.60),
    "lpflow_inputiso1n_1.SLEEP_B-X.rise.VPWR":          ("fall", "tt_025C_1v80",      2.00, 0.60),
    "lpflow_isobufsrc_4.A-X.rise.VPWR":                 ("rise", "tt_025C_1v80",      2.00, 0.60),
    "lpflow_isobufsrc_4.A-X.fall.VPWR":                 ("fall", "tt_025C_1v80",      2.00, 0.60),
    "lpflow_isobufsrc_4.SLEEP-X.fall.VPWR":             ("rise", "tt_025C_1v80",      2.00, 0.60),
    "lpflow_isobufsrc_4.SLEEP-X.rise.VPWR":             ("fall", "tt_025C_1v80",      2.00, 0.60),
    "lpflow_lsbuf_lh_hl_isowell_tap_1.A-X.rise.VPWRIN": ("rise", "tt_025C_1v80",      2.00, 0.60),
    "lpflow_lsbuf_lh_hl_isowell_tap_1.A-X.fall.VPWRIN": ("fall", "tt_025C_1v80",      2.00, 0.60),
    "lpflow_lsbuf_lh_hl_isowell_tap_1.A-X.rise.VPWR":   ("rise", "tt_025C_1v80_1v20", 2.00, 1.20),
    "lpflow_lsbuf_lh_hl_isowell_tap_1.A-X.fall.VPWR":   ("fall", "tt_025C_1v80_1v20", 2.00, 1.20),
    "lpflow_lsbuf_lh_isowell_4.A-X.rise.LOWLVPWR":      ("rise", "tt_025C_1v80",      1.80, 0.60),
    "lpflow_lsbuf_lh_isowell_4.A-X.fall.LOWLVPWR":      ("fall", "tt_025C_1v80",      1.80, 0.60),
    "lpflow_lsbuf_lh_isowell_4.A-X.rise.VPWR":          ("rise", "tt_025C_1v80_1v20", 2.00, 1.20),
    "lpflow_lsbuf_lh_isowell_4.A-X.fall.VPWR":          ("fall", "tt_025C_1v80_1v20", 2.00, 1.20),
}

# Points of an axis from its top down to its bottom in 50 mV steps.
POINTS = {(2.00, 0.60): 29, (1.80, 0.60): 25, (2.00, 1.20): 17}


def test_eighteen_laws_of_the_five_cells():
    laws = law.arc_laws(CELLS)
    names = [item.name for item in laws]
    assert len(laws) == 18 and len(set(names)) == 18
    assert {item.name: (item.edge, item.corner, item.supplies[0], item.supplies[-1])
            for item in laws} == LAWS


def test_each_law_sweeps_its_rail_from_its_legal_top_in_50_mv_steps():
    for item in law.arc_laws(CELLS):
        _, _, top, bottom = LAWS[item.name]
        assert (item.top, item.supplies[0]) == (top, top), item.name
        steps = {round(high - low, 9) for high, low in zip(item.supplies, item.supplies[1:])}
        assert steps == {0.05}, item.name
        assert len(item.supplies) == POINTS[(top, bottom)], item.name


# ------------------------------------------------------------------
# Legal top of a sweep
# ------------------------------------------------------------------

LH_INPUT = ("lpflow_lsbuf_lh_isowell_4.A-X.rise.LOWLVPWR",
            "lpflow_lsbuf_lh_isowell_4.A-X.fall.LOWLVPWR")


def law_of(cells, name: str):
    return next(item for item in law.arc_laws(cells) if item.name == name)


def test_legal_top_comes_from_the_cells_legality():
    # LOWLVPWR 1.85 V lies above VPWR 1.80 V, where the LH shifter is left out
    for item in law.arc_laws(CELLS):
        assert law.legal_top(item) == (180 if item.name in LH_INPUT else 200), item.name
        corner = parse_corner(item.corner)
        assert item.cell.absent_reason(corner_at(corner, item.rail, item.top)) is None
        if item.name in LH_INPUT:
            assert item.cell.absent_reason(corner_at(corner, item.rail, 1.85)) == \
                "low-to-high shifter with VIN 1.85 V above VPWR 1.80 V"
            assert law.illegal_above(item) == \
                "low-to-high shifter with VIN 1.85 V above VPWR 1.80 V"
        else:
            assert law.illegal_above(item) is None


def test_legal_top_follows_the_rule_not_the_name():
    # the same cell without the low-to-high rule sweeps from 2.00 V
    shifter = next(cell for cell in CELLS if cell.name.endswith("lpflow_lsbuf_lh_isowell_4"))
    unruled = replace(shifter, attributes={**shifter.attributes, "level_shifter_type": "HL_LH"})
    assert law_of([unruled], LH_INPUT[0]).supplies[0] == 2.00

    # a declared range that ends at 1.70 V starts the sweep there
    always_on = next(cell for cell in CELLS if cell.name.endswith("lpflow_clkbufkapwr_1"))
    narrowed = replace(always_on, rails={**always_on.rails, "KAPWR": (1.20, 1.70)})
    item = law_of([narrowed], "lpflow_clkbufkapwr_1.A-X.rise.KAPWR")
    assert (item.top, item.supplies[0], len(item.supplies)) == (1.70, 1.70, 23)
    assert law.illegal_above(item) == "KAPWR 1.75 V lies outside its declared 1.20 V to 1.70 V"


def test_cell_legal_at_no_value_of_the_axis_fails():
    isolation = next(cell for cell in CELLS if cell.name.endswith("lpflow_isobufsrc_4"))
    beyond = replace(isolation, rails={**isolation.rails, "VPWR": (2.50, 3.00)})
    with pytest.raises(GridrailError, match=r"^law lpflow_isobufsrc_4.A-X.rise.VPWR: "
                                            r"sky130_fd_sc_hd__lpflow_isobufsrc_4 is legal at no "
                                            r"VPWR value from 2.00 V down to 0.60 V at "
                                            r"tt_025C_1v80 \(at 2.00 V: VPWR 2.00 V lies outside "
                                            r"its declared 2.50 V to 3.00 V\)$"):
        law.arc_laws([beyond])


def test_input_side_rail_but_vpwr_on_the_shifter_corner():
    for item in law.arc_laws(CELLS):
        if item.corner == law.VPWR_CORNER:
            assert item.cell.attributes.get("is_level_shifter") and item.rail == "VPWR"
        else:
            assert item.rail == item.cell.pin(item.arc.related).related_power_pin


def test_output_edge_comes_from_the_function():
    # X = A & !SLEEP: SLEEP rising with A high takes X low
    edges = {(item.cell.name, item.arc.label, item.edge): item.edge_out
             for item in law.arc_laws(CELLS)}
    isolation = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
    assert edges[(isolation, "SLEEP-X", "rise")] == "fall"
    assert edges[(isolation, "SLEEP-X", "fall")] == "rise"
    assert edges[(isolation, "A-X", "rise")] == "rise"


def test_a_cell_given_twice_fails():
    with pytest.raises(GridrailError, match="two arc laws share a name"):
        law.arc_laws(CELLS + CELLS[:1])


# ------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------

RAIL_SOURCE = re.compile(r"^V(\w+) (\w+) 0 (\S+)$", re.M)
INITIAL     = re.compile(r"^\.param (\w+)_v0=(\S+) \1_v1=(\S+)$", re.M)
POINT_HEAD  = re.compile(r"^\* (\w+) (\d\.\d\d) V$")
ALTERPARAM  = re.compile(r"^alterparam (\w+)=(\S+)$")
TRAN        = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$")
DELAY       = re.compile(r"^meas tran delay trig v\((\w+)\) val=(\S+) (rise|fall)=1 "
                         r"targ v\((\w+)\) val=(\S+) (rise|fall)=1$")

# Supplies and stop times of the rendered decks, inside every law's axis.
SUPPLIES = (1.95, 1.40, 1.20)
STOPS    = (2e-9, 4e-9, 8e-9)


def rendered(plan) -> Deck:
    points = [SupplyPoint(supply, stop) for supply, stop in zip(SUPPLIES, STOPS)]
    return sweep_deck(plan.setting, plan.law.arc, plan.law.edge, plan.law.rail, plan.reference,
                      points, "law/test")


def rail_sources(text: str, cell) -> dict[str, str]:
    pg_pins = {pg_pin.name for pg_pin in cell.pg_pins}
    return {node: value for name, node, value in RAIL_SOURCE.findall(text)
            if name == node and node in pg_pins}


def control_points(text: str) -> list[dict]:
    """Parameters, transient and delay measure of each point of a sweep deck."""
    points = []
    for line in text.split("\n.control\n", 1)[1].splitlines():
        head = POINT_HEAD.match(line)
        if head:
            points.append({"axis": head[1], "supply": float(head[2]), "params": {}})
            continue
        param = ALTERPARAM.match(line)
        if param:
            points[-1]["params"][param[1]] = float(param[2])
        tran = TRAN.match(line)
        if tran:
            points[-1]["tran"] = (float(tran[1]), float(tran[2]))
        delay = DELAY.match(line)
        if delay:
            points[-1]["delay"] = delay.groups()
    return points


# Source of every rail: the swept ones take the supply parameter, the
# others keep their corner's value.
RAILS = [
    ("lpflow_isobufsrc_4.A-X.rise.VPWR",
     {"VPWR": "{supply}", "VPB": "{supply}", "VGND": "0.0000", "VNB": "0.0000"}),
    ("lpflow_lsbuf_lh_isowell_4.A-X.rise.LOWLVPWR",
     {"LOWLVPWR": "{supply}", "VPWR": "1.8000", "VPB": "1.8000", "VGND": "0.0000",
      "VNB": "0.0000"}),
    ("lpflow_lsbuf_lh_hl_isowell_tap_1.A-X.rise.VPWRIN",
     {"VPWRIN": "{supply}", "VPWR": "1.8000", "VPB": "1.8000", "VGND": "0.0000"}),
    ("lpflow_clkbufkapwr_1.A-X.rise.KAPWR",
     {"KAPWR": "{supply}", "VPB": "{supply}", "VPWR": "1.8000", "VGND": "0.0000",
      "VNB": "0.0000"}),
    ("lpflow_lsbuf_lh_isowell_4.A-X.rise.VPWR",
     {"VPWR": "{supply}", "VPB": "{supply}", "LOWLVPWR": "1.2000", "VGND": "0.0000",
      "VNB": "0.0000"}),
    ("lpflow_lsbuf_lh_hl_isowell_tap_1.A-X.fall.VPWR",
     {"VPWR": "{supply}", "VPB": "{supply}", "VPWRIN": "1.2000", "VGND": "0.0000"}),
]


@pytest.mark.parametrize("name, sources", RAILS)
def test_swept_rails_take_the_supply(plans, name, sources):
    text = rendered(plans[name]).text
    assert rail_sources(text, plans[name].law.cell) == sources
    assert "\n.param supply=1.9500\n" in text


# The input with its levels before and after the edge, the pins held,
# and the delay thresholds. "V" is the point's supply, "V/2" half of it.
LEVELS = [
    ("lpflow_lsbuf_lh_isowell_4.A-X.rise.LOWLVPWR",      "A",       (0, "V"),   {},
     "V/2", 0.9),
    ("lpflow_lsbuf_lh_isowell_4.A-X.fall.VPWR",          "A",       (1.2, 0),   {},
     0.6,   "V/2"),
    ("lpflow_lsbuf_lh_hl_isowell_tap_1.A-X.fall.VPWRIN", "A",       ("V", 0),   {},
     "V/2", 0.9),
    ("lpflow_isobufsrc_4.A-X.rise.VPWR",                 "A",       (0, "V"),   {"SLEEP": 0},
     "V/2", "V/2"),
    ("lpflow_isobufsrc_4.SLEEP-X.fall.VPWR",             "SLEEP",   (0, "V"),   {"A": "V"},
     "V/2", "V/2"),
    ("lpflow_inputiso1n_1.SLEEP_B-X.fall.VPWR",          "SLEEP_B", (0, "V"),   {"A": 0},
     "V/2", "V/2"),
    ("lpflow_clkbufkapwr_1.A-X.fall.KAPWR",              "A",       ("V", 0),   {},
     "V/2", "V/2"),
]


def volts(level, supply: float) -> float:
    return {"V": supply, "V/2": supply / 2}.get(level, level)


@pytest.mark.parametrize("name, pin, edge_levels, held, threshold_in, threshold_out", LEVELS)
def test_levels_and_thresholds_follow_each_point(plans, name, pin, edge_levels, held,
                                                 threshold_in, threshold_out):
    plan = plans[name]
    text = rendered(plan).text
    points = control_points(text)
    assert [point["supply"] for point in points] == list(SUPPLIES)

    for point, stop in zip(points, STOPS):
        supply = point["supply"]
        assert point["axis"] == plan.law.rail

        # input and side levels
        expected = {"supply": supply,
                    f"{pin}_v0": volts(edge_levels[0], supply),
                    f"{pin}_v1": volts(edge_levels[1], supply)}
        for held_pin, level in held.items():
            expected[f"{held_pin}_v0"] = expected[f"{held_pin}_v1"] = volts(level, supply)
        assert point["params"] == pytest.approx(expected, abs=1e-9), supply

        # thresholds and edges
        trig, trig_volts, edge_in, targ, targ_volts, edge_out = point["delay"]
        assert (trig, edge_in, targ, edge_out) == (pin, plan.law.edge, "X", plan.law.edge_out)
        assert float(trig_volts) == pytest.approx(volts(threshold_in, supply), abs=1e-9)
        assert float(targ_volts) == pytest.approx(volts(threshold_out, supply), abs=1e-9)

        # transient of the point
        step, stop_written = point["tran"]
        assert stop_written == stop
        assert step == pytest.approx(stop / STEPS_PER_RUN, rel=1e-3)

    # levels of the first point before the control block
    first = {f"{name}_v0": float(low) for name, low, _ in INITIAL.findall(text)}
    first.update({f"{name}_v1": float(high) for name, _, high in INITIAL.findall(text)})
    assert first == {key: value for key, value in points[0]["params"].items() if key != "supply"}


@pytest.mark.parametrize("name, title", [
    ("lpflow_lsbuf_lh_isowell_4.A-X.rise.VPWR",
     "* gridrail sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 A-X input rise, VPWR from 1.95 to "
     "1.20 V, tt 25 C, LOWLVPWR 1.20 V, VGND 0.00 V, VNB 0.00 V"),
    ("lpflow_clkbufkapwr_1.A-X.fall.KAPWR",
     "* gridrail sky130_fd_sc_hd__lpflow_clkbufkapwr_1 A-X input fall, KAPWR from 1.95 to "
     "1.20 V, tt 25 C, VGND 0.00 V, VNB 0.00 V, VPWR 1.80 V"),
])
def test_title_line_comes_first(plans, name, title):
    deck = rendered(plans[name])
    assert deck.text.splitlines()[0] == title
    assert deck.text.count(title) == 1
    assert (deck.measures, deck.may_fail, deck.points) == (("delay", "initial", "final"),
                                                           ("delay",), 3)


def test_sweep_deck_without_points_fails(plans):
    plan = plans["lpflow_isobufsrc_4.A-X.rise.VPWR"]
    with pytest.raises(GridrailError, match="sweep deck law/test: no supply points"):
        sweep_deck(plan.setting, plan.law.arc, "rise", "VPWR", plan.reference, [], "law/test")


@pytest.mark.parametrize("rail, message", [
    ("VPWRIN", "no pg_pin VPWRIN to sweep"),
    ("VGND",   "rail VGND cannot be swept"),
])
def test_rail_that_cannot_be_swept_fails(plans, rail, message):
    plan = plans["lpflow_isobufsrc_4.A-X.rise.VPWR"]
    with pytest.raises(GridrailError, match=message):
        sweep_deck(plan.setting, plan.law.arc, "rise", rail, plan.reference,
                   [SupplyPoint(1.50, 2e-9)], "law/test")


# ------------------------------------------------------------------
# Judging a point
# ------------------------------------------------------------------

# At VPWR 1.50 V the delay of isobufsrc_4 is taken at 0.75 V. Levels
# just short of it and just past it, by the output edge.
SHORT = {"rise": 0.7499, "fall": 0.7501}
PAST  = {"rise": 0.7501, "fall": 0.7499}
ISOLATION = {"rise": "lpflow_isobufsrc_4.A-X.rise.VPWR", "fall": "lpflow_isobufsrc_4.A-X.fall.VPWR"}

EDGES = ["rise", "fall"]


def row(delay, initial, final) -> dict:
    return {"delay": delay, "initial": initial, "final": final}


@pytest.mark.parametrize("edge", EDGES)
def test_delay_with_the_output_starting_short_switched(plans, edge):
    measured = row(1e-10, SHORT[edge], PAST[edge])
    assert law.switched(plans[ISOLATION[edge]], 1.50, measured, "p") is True


@pytest.mark.parametrize("edge", EDGES)
def test_delay_with_the_output_starting_past_fails(plans, edge):
    measured = row(1e-10, PAST[edge], PAST[edge])
    with pytest.raises(GridrailError, match=rf"p: delay 1.0000e-10 s measured although the "
                                            rf"output started at {PAST[edge]:.4f} V, past "
                                            rf"0.7500 V"):
        law.switched(plans[ISOLATION[edge]], 1.50, measured, "p")


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("delay", [0.0, -1e-12])
def test_delay_not_above_zero_fails(plans, edge, delay):
    with pytest.raises(GridrailError, match="p: delay .* s is not positive"):
        law.switched(plans[ISOLATION[edge]], 1.50, row(delay, SHORT[edge], PAST[edge]), "p")


@pytest.mark.parametrize("edge", EDGES)
def test_no_delay_with_the_output_short_did_not_switch(plans, edge):
    measured = row(None, SHORT[edge], SHORT[edge])
    assert law.switched(plans[ISOLATION[edge]], 1.50, measured, "p") is False


@pytest.mark.parametrize("edge", EDGES)
def test_no_delay_with_the_output_starting_past_did_not_switch(plans, edge):
    for final in (SHORT[edge], PAST[edge]):
        measured = row(None, PAST[edge], final)
        assert law.switched(plans[ISOLATION[edge]], 1.50, measured, "p") is False


@pytest.mark.parametrize("edge", EDGES)
def test_no_delay_although_the_output_crossed_fails(plans, edge):
    measured = row(None, SHORT[edge], PAST[edge])
    with pytest.raises(GridrailError, match=rf"p: delay failed although the output went from "
                                            rf"{SHORT[edge]:.4f} V to {PAST[edge]:.4f} V "
                                            rf"across 0.7500 V"):
        law.switched(plans[ISOLATION[edge]], 1.50, measured, "p")


def test_threshold_is_half_the_output_rail_not_the_swept_one(plans):
    # LOWLVPWR at 1.20 V: X rises to VPWR, so its threshold stays 0.90 V
    plan = plans["lpflow_lsbuf_lh_isowell_4.A-X.rise.LOWLVPWR"]
    assert law.switched(plan, 1.20, row(None, 0.0, 0.8999), "p") is False
    with pytest.raises(GridrailError, match="across 0.9000 V"):
        law.switched(plan, 1.20, row(None, 0.0, 0.9001), "p")


# ------------------------------------------------------------------
# Stop time
# ------------------------------------------------------------------

# Table run length of isobufsrc_4 at its reference point: the edge
# starts at 50 ps, the ramp of 0.122474 ns takes 0.122474 / 0.6 ns,
# and the settling time is 1 ns plus 25 ns/pF times 0.0112811 pF.
RUN_LENGTH_S = 50e-12 + 0.122474e-9 / 0.6 + 1e-9 + 25e-9 * 0.0112811

RETRIES = [1, 2, 3]


def test_first_run_is_the_table_run_length(plans):
    plan = plans[ISOLATION["rise"]]
    assert law.stop_time(plan, [None] * 3, 2, 0) == pytest.approx(RUN_LENGTH_S, rel=1e-6)
    assert law.stop_time(plan, [1e-9, 5e-9, None], 2, 0) == pytest.approx(RUN_LENGTH_S, rel=1e-6)


@pytest.mark.parametrize("retry", RETRIES)
@pytest.mark.parametrize("above, stop", [
    # 20 times 10 ps is short of the run length, 20 times 1 ns is past it
    (10e-12, RUN_LENGTH_S),
    (1e-9,   20e-9),
])
def test_retry_stretches_the_larger_of_run_length_and_delay_above(plans, retry, above, stop):
    plan = plans[ISOLATION["rise"]]
    assert law.stop_time(plan, [above, None], 1, retry) == \
        pytest.approx(stop * STRETCH ** retry, rel=1e-6)


@pytest.mark.parametrize("retry", RETRIES)
def test_retry_with_no_switched_point_above(plans, retry):
    plan = plans[ISOLATION["rise"]]
    expected = RUN_LENGTH_S * STRETCH ** retry
    assert law.stop_time(plan, [None, None, None], 2, retry) == pytest.approx(expected, rel=1e-6)
    assert law.stop_time(plan, [None, None, 1e-9], 1, retry) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("values, nearest", [
    ([3e-9, 1e-9, None],       1e-9),
    ([1e-9, 3e-9, None],       3e-9),
    ([1e-9, 3e-9, None, None], 3e-9),
])
def test_retry_takes_the_nearest_switched_point_above(plans, values, nearest):
    plan = plans[ISOLATION["rise"]]
    position = len(values) - 1
    assert law.stop_time(plan, values, position, 1) == \
        pytest.approx(20 * nearest * STRETCH, rel=1e-6)


# ------------------------------------------------------------------
# Sweep through the stand-in ngspice
# ------------------------------------------------------------------

STAND_IN = "lpflow_isobufsrc_4.A-X.rise.VPWR"
DECK     = f"law/tt_025C_1v80/{STAND_IN}"


def fake_delay(supply: float) -> float:
    """Delay of the stand-in's sweep decks."""
    return 1.0e-10 * supply / (supply - 0.5) ** 2


def stand_in(monkeypatch, build, mode, plan):
    """One sweep on the stand-in, with every deck it was given and its progress."""
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("GRIDRAIL_FAKE", mode)
    decks, progress = [], []

    def recording(batch, *arguments, **keywords):
        decks.extend(batch)
        return run_decks(batch, *arguments, **keywords)
    monkeypatch.setattr(law, "run_decks", recording)

    # one job keeps ngspice in this process, under the PATH set above
    sweeps = law.sweep_arcs([plan], 1, build,
                            progress=lambda done, total, deck, cached:
                            progress.append((deck.name, cached)))
    return sweeps, decks, progress


@pytest.fixture(scope="module")
def floor_sweep(plans, tmp_path_factory):
    """One stand-in sweep whose output never crosses below 0.675 V."""
    with pytest.MonkeyPatch.context() as monkeypatch:
        return stand_in(monkeypatch, tmp_path_factory.mktemp("build"), "sweep-floor",
                        plans[STAND_IN])


def test_points_below_the_floor_do_not_switch(floor_sweep):
    sweeps, _, _ = floor_sweep
    sweep = sweeps[STAND_IN]
    for point in sweep.points:
        if point.x >= 0.70:
            assert point.value == pytest.approx(fake_delay(point.x), rel=1e-6), point.x
        else:
            assert point.value is None, point.x
    assert sweep.highest_not_switching == 0.65


def test_retries_run_the_waiting_points(floor_sweep):
    # 0.70 V crosses in the first retry; 0.65 and 0.60 V never do
    _, decks, progress = floor_sweep
    names = [DECK] + [f"{DECK}/retry{retry}" for retry in range(1, 4)]
    assert [deck.name for deck in decks] == names
    assert progress == [(name, False) for name in names]
    supplies = [[point["supply"] for point in control_points(deck.text)] for deck in decks]
    assert supplies == [AXIS, [0.70, 0.65, 0.60], [0.65, 0.60], [0.65, 0.60]]


def test_retry_stop_follows_the_nearest_switched_point_above(floor_sweep):
    _, decks, _ = floor_sweep
    stops = [{point["supply"]: point["tran"][1] for point in control_points(deck.text)}
             for deck in decks]
    assert stops[0] == pytest.approx({supply: RUN_LENGTH_S for supply in AXIS}, rel=1e-4)
    assert stops[1] == pytest.approx({supply: 4 * 20 * fake_delay(0.75)
                                      for supply in (0.70, 0.65, 0.60)}, rel=1e-4)
    assert stops[2] == pytest.approx({supply: 16 * 20 * fake_delay(0.70)
                                      for supply in (0.65, 0.60)}, rel=1e-4)
    assert stops[3] == pytest.approx({supply: 64 * 20 * fake_delay(0.70)
                                      for supply in (0.65, 0.60)}, rel=1e-4)


def test_growth_stops_above_the_highest_point_not_switching(floor_sweep):
    sweeps, _, _ = floor_sweep
    sweep = sweeps[STAND_IN]
    growth = fits.grow(sweep, "delay")
    assert growth.growth_floor == 0.70 > sweep.highest_not_switching
    assert growth.parameters == pytest.approx({"K": 1.0e-10, "Vth": 0.5, "alpha": 2.0}, rel=1e-4)


def test_sweep_carries_its_conditions(floor_sweep):
    sweeps, _, _ = floor_sweep
    sweep = sweeps[STAND_IN]
    assert (sweep.name, sweep.quantity, sweep.axis, sweep.unit) == \
        (STAND_IN, "cell_rise", "VPWR", "s")
    assert sweep.conditions == {
        "cell":        "sky130_fd_sc_hd__lpflow_isobufsrc_4",
        "arc":         "A-X",
        "sense":       "positive_unate",
        "input_edge":  "rise",
        "output_edge": "rise",
        "slew_ns":     0.122474,
        "load_pF":     0.0112811,
        "corner":      "tt_025C_1v80",
        "process":     "tt",
        "temperature": 25.0,
        "swept":       ["VPB", "VPWR"],
        "rails":       {"VGND": 0.0, "VNB": 0.0},
    }


def test_shifter_input_rail_is_swept_from_its_legal_top(plans, monkeypatch, tmp_path):
    name = "lpflow_lsbuf_lh_isowell_4.A-X.rise.LOWLVPWR"
    sweeps, decks, _ = stand_in(monkeypatch, tmp_path, "sweep-switch", plans[name])
    assert decks[0].name == f"law/tt_025C_1v80/{name}"
    assert [point["supply"] for point in control_points(decks[0].text)] == AXIS_1V80
    assert "LOWLVPWR from 1.80 to 0.60 V" in decks[0].text.splitlines()[0]
    assert [point.x for point in sweeps[name].points] == AXIS_1V80


def test_failed_delay_whose_output_crossed_stops_the_sweep(plans, monkeypatch, tmp_path):
    with pytest.raises(GridrailError, match=rf"deck {re.escape(DECK)}, VPWR 1.90 V: delay failed "
                                            rf"although the output went from 0.0000 V to "
                                            rf"1.9000 V across 0.9500 V"):
        stand_in(monkeypatch, tmp_path, "sweep-passed", plans[STAND_IN])


def test_garbled_output_stops_the_sweep(plans, monkeypatch, tmp_path):
    with pytest.raises(GridrailError, match=rf"deck {re.escape(DECK)}, point 2: measure delay "
                                            rf"value '1.2e-1O' is not a finite number"):
        stand_in(monkeypatch, tmp_path, "sweep-garbled", plans[STAND_IN])


# ------------------------------------------------------------------
# Fit of a known law
# ------------------------------------------------------------------

KNOWN = {"K": 6.0e-11, "Vth": 0.45, "alpha": 1.5}


def known_sweep(dead_from: float, axis: list[float] = AXIS) -> Sweep:
    """The known law on a per-arc axis, not switching from a supply down."""
    points = [SweepPoint(x, None if x <= dead_from else fits.law_value("delay", KNOWN, x))
              for x in axis]
    return Sweep(name="known.A-X.rise.VPWR", quantity="cell_rise", axis="VPWR", unit="s",
                 conditions={}, points=points)


@pytest.mark.parametrize("axis, first_floor", [(AXIS, 1.50), (AXIS_1V80, 1.35)])
@pytest.mark.parametrize("dead_from, growth_floor", [
    # highest point not switching on a held-out place, then on a training place
    (0.85, 0.90),
    (0.90, 1.00),
])
def test_known_law_is_fitted_back(dead_from, growth_floor, axis, first_floor):
    sweep = known_sweep(dead_from, axis)
    fit = law.fit_arcs({sweep.name: sweep})[sweep.name]
    assert fit.parameters == pytest.approx(KNOWN, rel=1e-4)
    assert (fit.top, fit.first_floor, fit.growth_floor) == (axis[0], first_floor, growth_floor)

    # training and held-out points alternate from the sweep's top
    switching = [x for x in axis if x > dead_from]
    assert [point.x for point in fit.training] == switching[0::2]
    assert [point.x for point in fit.held_out] == switching[1::2]
    assert max(abs(point.error) for point in fit.training + fit.held_out) < 1e-4


def test_sweep_from_1v80_trains_from_its_top():
    # the first window of the LH shifter's LOWLVPWR law, the top quarter
    # of the axis from 1.80 V, ends at 1.35 V
    fit = law.fit_arcs({"known": known_sweep(0.85, AXIS_1V80)})["known"]
    assert [point.x for point in fit.training][:5] == [1.80, 1.70, 1.60, 1.50, 1.40]
    assert [point.x for point in fit.held_out][:6] == [1.75, 1.65, 1.55, 1.45, 1.35, 1.25]


# ------------------------------------------------------------------
# Known answers through the real ngspice
# ------------------------------------------------------------------

SAMPLES = ROOT / "libs" / "tt_025C_1v80"

# At 1.80 V isobufsrc_4's SLEEP to X, against its committed sample table.
ISOLATION_SLEEP = {"fall": "lpflow_isobufsrc_4.SLEEP-X.fall.VPWR",
                   "rise": "lpflow_isobufsrc_4.SLEEP-X.rise.VPWR"}

# At LOWLVPWR 1.20 V lsbuf_lh_isowell_4's A to X, against the separate deck.
SHIFTER = {"rise": "lpflow_lsbuf_lh_isowell_4.A-X.rise.LOWLVPWR",
           "fall": "lpflow_lsbuf_lh_isowell_4.A-X.fall.LOWLVPWR"}

# Agreement asked of the sweep deck with the separate deck, each edge on its own.
TOLERANCE = 0.01

# The shifter at LOWLVPWR 1.20 V and VPWR 1.80 V, written out in this
# test apart from the templates. It loads the kit's whole tt section and
# runs one transient in which a pulse of the reference ramp rises and,
# 3 ns later, falls.
SEPARATE_DECK = """separate lsbuf_lh_isowell_4 deck, LOWLVPWR 1.20 V, VPWR 1.80 V, tt 25 C
.lib "{library}" tt
.include "{netlist}"
.temp 25
VLOW   low    0 1.2
VHIGH  high   0 1.8
VWELL  well   0 1.8
VGND   ground 0 0
VBODY  body   0 0
VIN    in     0 pulse(0 1.2 0.1n {ramp}n {ramp}n 3n 10n)
XSHIFT in low ground body well high out sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
CLOAD  out    0 {load}p
.tran 1p 6n 0 1p
.control
run
echo "@@point 0"
meas tran delay_rise trig v(in) val=0.6 rise=1 targ v(out) val=0.9 rise=1
meas tran delay_fall trig v(in) val=0.6 fall=1 targ v(out) val=0.9 fall=1
.endc
.end
"""


def single_point(plan, supply: float) -> Deck:
    point = SupplyPoint(supply, law.stop_time(plan, [], 0, 0))
    return sweep_deck(plan.setting, plan.law.arc, plan.law.edge, plan.law.rail, plan.reference,
                      [point], f"law/test/{plan.law.name}/{supply:.2f}")


def liberty_text(value) -> str:
    return str(value).strip('"')


def sample_delays(plan) -> dict[str, float]:
    """cell_rise and cell_fall in s at the reference point of the committed sample."""
    cell, arc = plan.law.cell, plan.law.arc
    library = parse_liberty((SAMPLES / f"{cell.name}.lib").read_text())
    seconds = unit_seconds(liberty_text(library["time_unit"]))
    [pin] = [pin for pin in library.get_groups("cell")[0].get_groups("pin")
             if liberty_text(pin.args[0]) == arc.output]
    [timing] = [timing for timing in pin.get_groups("timing")
                if liberty_text(timing["related_pin"]) == arc.related]
    delays = {}
    for edge in EDGES:
        [table] = timing.get_groups(f"cell_{edge}")
        row = list(table.get_array("index_1")[0]).index(float(number(plan.reference[0])))
        column = list(table.get_array("index_2")[0]).index(float(number(plan.reference[1])))
        delays[edge] = float(table.get_array("values")[row][column]) * seconds
    return delays


@pytest.fixture(scope="module")
def runs(plans, tmp_path_factory):
    """Single-point sweep decks at 1.80 and 1.20 V and the separate deck, run once."""
    build = tmp_path_factory.mktemp("build")
    shifter = plans[SHIFTER["rise"]]
    library = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    separate = Deck(name="law/test/separate", measures=("delay_rise", "delay_fall"), points=1,
                    text=SEPARATE_DECK.format(library=library, netlist=shifter.setting.netlist,
                                              ramp=f"{shifter.reference[0] / 0.6:.7f}",
                                              load=f"{shifter.reference[1]:.7g}"))
    judged = [(plans[ISOLATION_SLEEP[edge]], 1.80) for edge in EDGES] + \
             [(plans[SHIFTER[edge]], 1.20) for edge in EDGES]
    decks = [single_point(plan, supply) for plan, supply in judged] + [separate]
    results = run_decks(decks, 4, build)

    # every swept point must have switched
    swept = [result[0] for result in results[:-1]]
    for (plan, supply), deck, measured in zip(judged, decks, swept):
        assert law.switched(plan, supply, measured, deck.name)
    [separate_row] = results[-1]
    return {"1v80":     dict(zip(EDGES, (row["delay"] for row in swept[:2]))),
            "1v20":     dict(zip(EDGES, (row["delay"] for row in swept[2:]))),
            "sample":   sample_delays(plans[ISOLATION_SLEEP["rise"]]),
            "separate": {edge: separate_row[f"delay_{edge}"] for edge in EDGES}}


def bound(delay: float) -> float:
    return fits.bound_of(fits.RELATIVE, fits.DELAY_ABSOLUTE_S, delay)


@pytest.mark.parametrize("edge", EDGES)
def test_swept_delay_at_1v80_matches_the_sample_table(runs, edge):
    assert abs(runs["1v80"][edge] - runs["sample"][edge]) <= bound(runs["sample"][edge])


def test_sample_rise_and_fall_differ_by_more_than_the_bound(runs):
    # a swap of cell_rise and cell_fall would fail the comparison above
    rise, fall = runs["sample"]["rise"], runs["sample"]["fall"]
    assert abs(rise - fall) > 2 * max(bound(rise), bound(fall))


@pytest.mark.parametrize("edge", EDGES)
def test_swept_delay_at_1v20_matches_the_separate_deck(runs, edge):
    assert runs["1v20"][edge] == pytest.approx(runs["separate"][edge], rel=TOLERANCE)


def test_separate_rise_and_fall_differ_by_more_than_the_tolerance(runs):
    separate = runs["separate"]
    assert abs(separate["rise"] - separate["fall"]) > 2 * TOLERANCE * max(separate.values())

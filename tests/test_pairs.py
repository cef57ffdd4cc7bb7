# ------------------------------------------------------------------
# test_pairs.py : delays over every legal pair of a cell's rails
# ------------------------------------------------------------------

import json
import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from gridrail.cli import KIT_SPICE
from gridrail.errors import GridrailError
from gridrail.kit.cells import KIT_PREFIX, load_cells
from gridrail.kit.netlist import build_all
from gridrail.law import pairs
from gridrail.law.pairs import (declared_corners, legal_pairs, pair_corner, pair_rails, rail_values,
                                stop_time, worst_delay)
from gridrail.measure.decks import STEPS_PER_RUN, STRETCH, PairPoint, output_switched, pair_deck
from gridrail.measure.runner import Deck, run_decks
from gridrail.results import PairArc, PairDelay, PairsRecord, pairs_text, read_pairs

ROOT     = Path(__file__).resolve().parent.parent
FAKE     = ROOT / "tests" / "cases" / "fake_ngspice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS    = load_cells(ROOT / "cells")
BY_NAME  = {cell.name.removeprefix(KIT_PREFIX): cell for cell in CELLS}
SHIFTER  = BY_NAME["lpflow_lsbuf_lh_isowell_4"]

# Rail values of the pairs when a declared range runs from 1.20 to 2.10 V.
GRID = [1.20, 1.40, 1.60, 1.80, 1.95, 2.10]

EDGES = ["rise", "fall"]


@pytest.fixture(scope="module")
def plans(tmp_path_factory):
    """Planned pair decks of the five cells by name, on netlists of their own."""
    folder = tmp_path_factory.mktemp("netlists")
    build_all([(cell.name, cell.joins) for cell in CELLS], PDK_ROOT / KIT_SPICE, folder,
              ports={cell.name: list(cell.ports) for cell in CELLS})
    return {plan.name: plan for plan in pairs.plan_pairs(CELLS, PDK_ROOT, folder)}


# ------------------------------------------------------------------
# Pairs of the five cells
# ------------------------------------------------------------------

# Rails and legal pair count of each cell.
COUNTS = [
    ("lpflow_lsbuf_lh_isowell_4",        ["VPWR", "LOWLVPWR"], 21),
    ("lpflow_lsbuf_lh_hl_isowell_tap_1", ["VPWR", "VPWRIN"],   36),
    ("lpflow_clkbufkapwr_1",             ["VPWR", "KAPWR"],    36),
    ("lpflow_isobufsrc_4",               ["VPWR"],              6),
    ("lpflow_inputiso1n_1",              ["VPWR"],              6),
]


@pytest.mark.parametrize("name, rails, count", COUNTS)
def test_pair_count_and_rails(name, rails, count):
    cell = BY_NAME[name]
    found = legal_pairs(cell)
    assert pair_rails(cell) == rails
    assert len(found) == count
    assert all(list(pair) == rails for pair in found)
    assert len({tuple(pair.values()) for pair in found}) == count


def test_no_shifter_pair_has_lowlvpwr_above_vpwr():
    found = [(pair["VPWR"], pair["LOWLVPWR"]) for pair in legal_pairs(SHIFTER)]
    assert found == [(vpwr, vin) for vpwr in GRID for vin in GRID if vin <= vpwr]
    assert (1.20, 1.40) not in found and (2.10, 2.10) in found


def test_lowlvpwr_just_above_vpwr_is_illegal():
    cell = replace(SHIFTER, rails={"VPWR": (1.20, 1.60), "LOWLVPWR": (1.20, 1.61)})
    found = [tuple(pair.values()) for pair in legal_pairs(cell)]
    assert (1.60, 1.60) in found and (1.60, 1.61) not in found
    assert declared_corners(cell) == [{"VPWR": 1.20, "LOWLVPWR": 1.20},
                                      {"VPWR": 1.60, "LOWLVPWR": 1.20}]


@pytest.mark.parametrize("name", ["lpflow_lsbuf_lh_hl_isowell_tap_1", "lpflow_clkbufkapwr_1"])
def test_pairs_run_vpwr_outermost_each_rising(name):
    found = [tuple(pair.values()) for pair in legal_pairs(BY_NAME[name])]
    assert found == [(vpwr, other) for vpwr in GRID for other in GRID]


@pytest.mark.parametrize("name", ["lpflow_isobufsrc_4", "lpflow_inputiso1n_1"])
def test_isolation_pairs_are_vpwr_alone(name):
    assert legal_pairs(BY_NAME[name]) == [{"VPWR": vpwr} for vpwr in GRID]


@pytest.mark.parametrize("ends, values", [
    ((1.30, 2.00), [1.30, 1.40, 1.60, 1.80, 1.95, 2.00]),
    ((1.20, 2.10), GRID),
    # grid values just past each end stay out
    ((1.21, 2.09), [1.21, 1.40, 1.60, 1.80, 1.95, 2.09]),
    ((1.40, 1.60), [1.40, 1.60]),
])
def test_rail_values_hold_both_ends_and_the_grid_inside(ends, values):
    cell = replace(SHIFTER, rails={"VPWR": ends, "LOWLVPWR": ends})
    assert rail_values(cell, "VPWR") == values
    assert rail_values(cell, "LOWLVPWR") == values


def test_narrow_range_pairs_take_its_ends():
    cell = replace(SHIFTER, rails={"VPWR": (1.30, 2.00), "LOWLVPWR": (1.30, 2.00)})
    found = [tuple(pair.values()) for pair in legal_pairs(cell)]
    values = [1.30, 1.40, 1.60, 1.80, 1.95, 2.00]
    assert found == [(vpwr, vin) for vpwr in values for vin in values if vin <= vpwr]


@pytest.mark.parametrize("name, corners", [
    ("lpflow_lsbuf_lh_isowell_4",
     [{"VPWR": 1.20, "LOWLVPWR": 1.20}, {"VPWR": 2.10, "LOWLVPWR": 1.20},
      {"VPWR": 2.10, "LOWLVPWR": 2.10}]),
    ("lpflow_clkbufkapwr_1",
     [{"VPWR": 1.20, "KAPWR": 1.20}, {"VPWR": 1.20, "KAPWR": 2.10},
      {"VPWR": 2.10, "KAPWR": 1.20}, {"VPWR": 2.10, "KAPWR": 2.10}]),
    ("lpflow_isobufsrc_4", [{"VPWR": 1.20}, {"VPWR": 2.10}]),
])
def test_declared_corners_are_the_legal_ones(name, corners):
    assert declared_corners(BY_NAME[name]) == corners


@pytest.mark.parametrize("rails, message", [
    ({},                                            "declares no rail range"),
    ({"VPWR": (1.20, 2.10), "LOWLVPWR": (1.20, 2.10), "KAPWR": (1.20, 2.10)},
                                                    "declares 3 rails; a rail pair holds two"),
    # every LOWLVPWR value above every VPWR value
    ({"VPWR": (1.20, 1.30), "LOWLVPWR": (1.40, 2.10)},
                                                    "no pair of VPWR and LOWLVPWR is legal"),
])
def test_cell_without_legal_pairs_fails(rails, message):
    with pytest.raises(GridrailError, match=message):
        legal_pairs(replace(SHIFTER, rails=rails))


# ------------------------------------------------------------------
# Corner of a pair
# ------------------------------------------------------------------

@pytest.mark.parametrize("pair, name, vpwr, vin, kapwr", [
    ({"VPWR": 1.80, "LOWLVPWR": 1.20}, "tt_025C_1v80_1v20",   1.80, 1.20, 1.80),
    ({"VPWR": 1.80, "VPWRIN": 1.20},   "tt_025C_1v80_1v20",   1.80, 1.20, 1.80),
    ({"VPWR": 1.80, "KAPWR": 1.20},    "tt_025C_1v80_ka1v20", 1.80, 1.80, 1.20),
    ({"VPWR": 1.20},                   "tt_025C_1v20",        1.20, 1.20, 1.20),
    ({"VPWR": 1.20, "LOWLVPWR": 2.10}, "tt_025C_1v20_2v10",   1.20, 2.10, 1.20),
])
def test_pair_corner_sets_the_rails_of_the_pair(pair, name, vpwr, vin, kapwr):
    corner = pair_corner(pair)
    assert (corner.name, corner.process, corner.temperature) == (name, "tt", 25.0)
    assert (corner.vpwr, corner.vin, corner.kapwr) == (vpwr, vin, kapwr)
    assert {rail: corner.rails[rail] for rail in pair} == pair
    assert corner.rails["VPB"] == vpwr


def test_pair_corner_of_a_ground_rail_fails():
    with pytest.raises(GridrailError, match="rail VGND cannot be swept"):
        pair_corner({"VPWR": 1.80, "VGND": 0.10})


# ------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------

def test_one_plan_per_cell_arc_and_edge(plans):
    assert sorted(plans) == sorted([
        "pairs/lpflow_clkbufkapwr_1.A-X.rise", "pairs/lpflow_clkbufkapwr_1.A-X.fall",
        "pairs/lpflow_inputiso1n_1.A-X.rise", "pairs/lpflow_inputiso1n_1.A-X.fall",
        "pairs/lpflow_inputiso1n_1.SLEEP_B-X.rise", "pairs/lpflow_inputiso1n_1.SLEEP_B-X.fall",
        "pairs/lpflow_isobufsrc_4.A-X.rise", "pairs/lpflow_isobufsrc_4.A-X.fall",
        "pairs/lpflow_isobufsrc_4.SLEEP-X.rise", "pairs/lpflow_isobufsrc_4.SLEEP-X.fall",
        "pairs/lpflow_lsbuf_lh_hl_isowell_tap_1.A-X.rise",
        "pairs/lpflow_lsbuf_lh_hl_isowell_tap_1.A-X.fall",
        "pairs/lpflow_lsbuf_lh_isowell_4.A-X.rise", "pairs/lpflow_lsbuf_lh_isowell_4.A-X.fall",
    ])
    for plan in plans.values():
        assert plan.pairs == tuple(legal_pairs(plan.setting.cell)), plan.name
        assert plan.setting.corner.name == "tt_025C_1v80"


# Table run length of lsbuf_lh_isowell_4 at its reference point: the edge
# starts at 50 ps, the ramp of 0.122474 ns takes 0.122474 / 0.6 ns, and
# the settling time is 1 ns plus 25 ns/pF times 0.016573 pF.
RUN_LENGTH_S = 50e-12 + 0.122474e-9 / 0.6 + 1e-9 + 25e-9 * 0.016573


@pytest.mark.parametrize("retry", [0, 1, 2, 3])
def test_stop_time_grows_by_stretch_each_retry(plans, retry):
    plan = plans["pairs/lpflow_lsbuf_lh_isowell_4.A-X.rise"]
    assert plan.reference == (0.122474, 0.016573)
    assert stop_time(plan, retry) == pytest.approx(RUN_LENGTH_S * STRETCH ** retry, rel=1e-6)


# ------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------

RAIL_SOURCE = re.compile(r"^V(\w+) (\w+) 0 (\S+)$", re.M)
INITIAL     = re.compile(r"^\.param (\w+)_v0=(\S+) \1_v1=(\S+)$", re.M)
POINT_HEAD  = re.compile(r"^\* (\w+ \d\.\d\d V(?:, \w+ \d\.\d\d V)*)$")
ALTERPARAM  = re.compile(r"^alterparam (\w+)=(\S+)$")
TRAN        = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$")
DELAY       = re.compile(r"^meas tran delay trig v\((\w+)\) val=(\S+) (rise|fall)=1 "
                         r"targ v\((\w+)\) val=(\S+) (rise|fall)=1$")

# Pairs and stop times of the rendered decks, the first pair unequal.
DECK_PAIRS = {
    2: [(1.80, 1.20), (1.20, 1.20), (2.10, 1.95)],
    1: [(1.80,), (1.20,), (2.10,)],
}
STOPS = (2e-9, 4e-9, 8e-9)


def rendered(plan) -> Deck:
    chosen = [dict(zip(plan.rails, pair)) for pair in DECK_PAIRS[len(plan.rails)]]
    points = [PairPoint(pair_corner(pair), stop) for pair, stop in zip(chosen, STOPS)]
    return pair_deck(plan.setting, plan.arc, plan.edge, list(plan.rails), plan.reference,
                     points, "pairs/test")


def rail_sources(text: str, cell) -> dict[str, str]:
    pg_pins = {pg_pin.name for pg_pin in cell.pg_pins}
    return {node: value for name, node, value in RAIL_SOURCE.findall(text)
            if name == node and node in pg_pins}


def control_points(text: str) -> list[dict]:
    """Rails, parameters, transient and delay measure of each point of a pair deck."""
    points = []
    for line in text.split("\n.control\n", 1)[1].splitlines():
        head = POINT_HEAD.match(line)
        if head:
            rails = {}
            for part in head[1].split(", "):
                rail, volts, _ = part.split(" ")
                rails[rail] = float(volts)
            points.append({"rails": rails, "params": {}})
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


@pytest.mark.parametrize("name, title", [
    ("pairs/lpflow_lsbuf_lh_isowell_4.A-X.rise",
     "* gridrail sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 A-X input rise, rail pairs of "
     "VPWR and LOWLVPWR, tt 25 C, VGND 0.00 V, VNB 0.00 V"),
    ("pairs/lpflow_clkbufkapwr_1.A-X.fall",
     "* gridrail sky130_fd_sc_hd__lpflow_clkbufkapwr_1 A-X input fall, rail pairs of "
     "VPWR and KAPWR, tt 25 C, VGND 0.00 V, VNB 0.00 V"),
    ("pairs/lpflow_isobufsrc_4.SLEEP-X.fall",
     "* gridrail sky130_fd_sc_hd__lpflow_isobufsrc_4 SLEEP-X input rise, rail pairs of "
     "VPWR, tt 25 C, VGND 0.00 V, VNB 0.00 V"),
])
def test_title_line_comes_first(plans, name, title):
    deck = rendered(plans[name])
    assert deck.text.splitlines()[0] == title
    assert deck.text.count(title) == 1
    assert (deck.name, deck.measures, deck.may_fail, deck.points) == \
        ("pairs/test", ("delay", "initial", "final"), ("delay",), 3)


# Parameter line and rail sources: each rail of the pair takes its
# parameter, and so does every pg_pin whose voltage follows it.
SOURCES = [
    ("pairs/lpflow_lsbuf_lh_isowell_4.A-X.rise", ".param vpwr=1.8000 vin=1.2000",
     {"VPWR": "{vpwr}", "VPB": "{vpwr}", "LOWLVPWR": "{vin}", "VGND": "0.0000",
      "VNB": "0.0000"}),
    ("pairs/lpflow_lsbuf_lh_hl_isowell_tap_1.A-X.fall", ".param vpwr=1.8000 vin=1.2000",
     {"VPWR": "{vpwr}", "VPB": "{vpwr}", "VPWRIN": "{vin}", "VGND": "0.0000"}),
    ("pairs/lpflow_clkbufkapwr_1.A-X.rise", ".param vpwr=1.8000 kapwr=1.2000",
     {"VPWR": "{vpwr}", "VPB": "{kapwr}", "KAPWR": "{kapwr}", "VGND": "0.0000",
      "VNB": "0.0000"}),
    ("pairs/lpflow_inputiso1n_1.SLEEP_B-X.rise", ".param vpwr=1.8000",
     {"VPWR": "{vpwr}", "VPB": "{vpwr}", "VGND": "0.0000", "VNB": "0.0000"}),
]


@pytest.mark.parametrize("name, parameters, sources", SOURCES)
def test_rails_of_the_pair_take_their_parameters(plans, name, parameters, sources):
    text = rendered(plans[name]).text
    assert f"\n{parameters}\n" in text
    assert rail_sources(text, plans[name].setting.cell) == sources


# Parameter of each rail of a pair.
PARAMETER = {"VPWR": "vpwr", "LOWLVPWR": "vin", "VPWRIN": "vin", "KAPWR": "kapwr"}

# The input with its rail and its levels before and after the edge as a
# share of that rail, the pins held with their rail and share, and the
# output's rail.
LEVELS = [
    ("pairs/lpflow_lsbuf_lh_isowell_4.A-X.rise",        "A",       "LOWLVPWR", (0, 1), {},
     "VPWR"),
    ("pairs/lpflow_lsbuf_lh_isowell_4.A-X.fall",        "A",       "LOWLVPWR", (1, 0), {},
     "VPWR"),
    ("pairs/lpflow_lsbuf_lh_hl_isowell_tap_1.A-X.rise", "A",       "VPWRIN",   (0, 1), {},
     "VPWR"),
    ("pairs/lpflow_clkbufkapwr_1.A-X.fall",             "A",       "KAPWR",    (1, 0), {},
     "KAPWR"),
    ("pairs/lpflow_isobufsrc_4.SLEEP-X.fall",           "SLEEP",   "VPWR",     (0, 1),
     {"A": ("VPWR", 1)}, "VPWR"),
    ("pairs/lpflow_inputiso1n_1.SLEEP_B-X.rise",        "SLEEP_B", "VPWR",     (1, 0),
     {"A": ("VPWR", 0)}, "VPWR"),
]


@pytest.mark.parametrize("name, pin, pin_rail, shares, held, output_rail", LEVELS)
def test_levels_and_thresholds_follow_each_pair(plans, name, pin, pin_rail, shares, held,
                                                output_rail):
    plan = plans[name]
    text = rendered(plan).text
    points = control_points(text)
    expected_pairs = [dict(zip(plan.rails, pair)) for pair in DECK_PAIRS[len(plan.rails)]]
    assert [point["rails"] for point in points] == expected_pairs

    for point, pair, stop in zip(points, expected_pairs, STOPS):
        rails = pair_corner(pair).rails

        # both rails, the input and the held pins
        expected = {PARAMETER[rail]: volts for rail, volts in pair.items()}
        expected[f"{pin}_v0"] = rails[pin_rail] * shares[0]
        expected[f"{pin}_v1"] = rails[pin_rail] * shares[1]
        for held_pin, (held_rail, share) in held.items():
            expected[f"{held_pin}_v0"] = expected[f"{held_pin}_v1"] = rails[held_rail] * share
        assert point["params"] == pytest.approx(expected, abs=1e-9), pair

        # thresholds at half of each point's own rails
        trig, trig_volts, edge_in, targ, targ_volts, edge_out = point["delay"]
        assert (trig, edge_in, targ, edge_out) == (pin, plan.edge, "X", plan.edge_out)
        assert float(trig_volts) == pytest.approx(rails[pin_rail] / 2, abs=1e-9), pair
        assert float(targ_volts) == pytest.approx(rails[output_rail] / 2, abs=1e-9), pair

        # transient of the point
        step, stop_written = point["tran"]
        assert stop_written == stop
        assert step == pytest.approx(stop / STEPS_PER_RUN, rel=1e-3)

    # levels of the first point before the control block
    first = {f"{pin_name}_v0": float(low) for pin_name, low, _ in INITIAL.findall(text)}
    first.update({f"{pin_name}_v1": float(high) for pin_name, _, high in INITIAL.findall(text)})
    assert first == {key: value for key, value in points[0]["params"].items()
                     if key not in PARAMETER.values()}


def test_shifter_thresholds_differ_between_its_rails(plans):
    # at VPWR 1.80 V and LOWLVPWR 1.20 V the input's 50% is 0.60 V, the output's 0.90 V
    point = control_points(rendered(plans["pairs/lpflow_lsbuf_lh_isowell_4.A-X.rise"]).text)[0]
    assert (point["delay"][1], point["delay"][4]) == ("0.60000", "0.90000")


def test_pair_deck_without_pairs_fails(plans):
    plan = plans["pairs/lpflow_lsbuf_lh_isowell_4.A-X.rise"]
    with pytest.raises(GridrailError, match="pair deck pairs/test: no rail pairs"):
        pair_deck(plan.setting, plan.arc, plan.edge, list(plan.rails), plan.reference, [],
                  "pairs/test")


@pytest.mark.parametrize("rails, message", [
    (["VPWR", "VPWRIN"], "no pg_pin VPWRIN to set"),
    (["VPWR", "VGND"],   "rail VGND cannot be swept"),
])
def test_rail_that_cannot_be_set_fails(plans, rails, message):
    plan = plans["pairs/lpflow_lsbuf_lh_isowell_4.A-X.rise"]
    point = PairPoint(pair_corner({"VPWR": 1.80}), 2e-9)
    with pytest.raises(GridrailError, match=message):
        pair_deck(plan.setting, plan.arc, plan.edge, rails, plan.reference, [point],
                  "pairs/test")


# ------------------------------------------------------------------
# Judging a point at its own rails
# ------------------------------------------------------------------

# At VPWR 1.20 V the shifter's delay is taken at 0.60 V, not at the
# 0.90 V of the plan's own corner.
def test_point_is_judged_at_its_own_output_threshold(plans):
    plan = plans["pairs/lpflow_lsbuf_lh_isowell_4.A-X.rise"]
    at = replace(plan.setting, corner=pair_corner({"VPWR": 1.20, "LOWLVPWR": 1.20}))
    short = {"delay": None, "initial": 0.0, "final": 0.5999}
    assert output_switched(at, plan.arc, plan.edge, short, "p") is False
    past = {"delay": None, "initial": 0.0, "final": 0.6001}
    with pytest.raises(GridrailError, match="p: delay failed although .* across 0.6000 V"):
        output_switched(at, plan.arc, plan.edge, past, "p")


# ------------------------------------------------------------------
# Measuring on the stand-in ngspice
# ------------------------------------------------------------------

STAND_IN = ["pairs/lpflow_lsbuf_lh_isowell_4.A-X.rise",
            "pairs/lpflow_lsbuf_lh_isowell_4.A-X.fall"]
LOW_PAIR = {"VPWR": 1.20, "LOWLVPWR": 1.20}


def fake_delay(pair: dict) -> float:
    """Delay of the stand-in's pair decks."""
    return 2.0e-10 / pair["VPWR"] + 1.0e-10 / pair["LOWLVPWR"]


def stand_in(monkeypatch, build, mode, chosen):
    """The pairs measured on the stand-in, with every deck it was given and its progress."""
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("GRIDRAIL_FAKE", mode)
    decks, progress = [], []

    def recording(batch, *arguments, **keywords):
        decks.extend(batch)
        return run_decks(batch, *arguments, **keywords)
    monkeypatch.setattr(pairs, "run_decks", recording)

    # one job keeps ngspice in this process, under the PATH set above
    values = pairs.measure(chosen, 1, build,
                           progress=lambda done, total, deck, cached:
                           progress.append((deck.name, cached)))
    return values, decks, progress


def deck_pairs(deck: Deck) -> list[dict]:
    return [point["rails"] for point in control_points(deck.text)]


@pytest.fixture(scope="module")
def floor_run(plans, tmp_path_factory):
    """One stand-in run whose rising output never crosses at the lowest pair."""
    with pytest.MonkeyPatch.context() as monkeypatch:
        chosen = [plans[name] for name in STAND_IN]
        return (chosen, *stand_in(monkeypatch, tmp_path_factory.mktemp("build"), "pairs-floor",
                                  chosen))


def test_point_that_never_crosses_comes_back_none(floor_run):
    chosen, values, _, _ = floor_run
    low = chosen[0].pairs.index(LOW_PAIR)
    assert low == 0 and values[0][low] is None
    for plan, delays in zip(chosen, values):
        for position, (pair, delay) in enumerate(zip(plan.pairs, delays)):
            if plan is chosen[0] and position == low:
                continue
            assert delay == pytest.approx(fake_delay(pair), rel=1e-6), (plan.name, pair)


def test_retried_decks_run_only_the_waiting_points(floor_run):
    chosen, _, decks, progress = floor_run
    rise, fall = STAND_IN
    names = [rise, fall] + [f"{rise}/retry{retry}" for retry in range(1, 4)]
    assert [deck.name for deck in decks] == names
    assert progress == [(name, False) for name in names]
    assert deck_pairs(decks[0]) == list(chosen[0].pairs)
    assert deck_pairs(decks[1]) == list(chosen[1].pairs)
    assert [deck_pairs(deck) for deck in decks[2:]] == [[LOW_PAIR]] * 3


def test_retry_stop_grows_by_stretch(floor_run):
    _, _, decks, _ = floor_run
    stops = [[point["tran"][1] for point in control_points(deck.text)] for deck in decks]
    assert stops[0] == pytest.approx([RUN_LENGTH_S] * 21, rel=1e-4)
    assert stops[1] == pytest.approx([RUN_LENGTH_S] * 21, rel=1e-4)
    for retry, stop in enumerate(stops[2:], start=1):
        assert stop == pytest.approx([RUN_LENGTH_S * STRETCH ** retry], rel=1e-4), retry


def test_records_round_trip_a_point_that_did_not_switch(floor_run, tmp_path):
    chosen, values, _, _ = floor_run
    found = pairs.records(chosen, values)
    assert list(found) == [SHIFTER.name]
    measured = found[SHIFTER.name]
    assert (measured.process, measured.temperature, measured.rails) == \
        ("tt", 25.0, ("VPWR", "LOWLVPWR"))

    # written and read back
    path = tmp_path / "pairs.json"
    path.write_text(pairs_text(measured, "test"))
    assert read_pairs(path) == measured
    edges = json.loads(path.read_text())["arcs"][0]["edges"]
    assert edges["rise"]["input_edge"] == "rise" and edges["fall"]["input_edge"] == "fall"
    assert edges["rise"]["points"][0] == {"rails": LOW_PAIR, "switched": False, "delay": None}
    assert edges["fall"]["points"][0] == {"rails": LOW_PAIR, "switched": True,
                                          "delay": pytest.approx(fake_delay(LOW_PAIR))}

    # a legal pair that did not switch has no worst delay
    with pytest.raises(GridrailError, match="output rise did not switch at VPWR 1.20 V, "
                                            "LOWLVPWR 1.20 V, inside the declared range"):
        worst_delay(SHIFTER, measured, "A-X")


def test_point_crosses_in_a_retry(plans, monkeypatch, tmp_path):
    # its 4 ns delay lies past the first stop time and short of the first retry's
    assert RUN_LENGTH_S < 4e-9 < RUN_LENGTH_S * STRETCH
    chosen = [plans[name] for name in STAND_IN]
    values, decks, _ = stand_in(monkeypatch, tmp_path, "pairs-slow", chosen)
    assert [deck.name for deck in decks] == STAND_IN + [f"{STAND_IN[0]}/retry1"]
    assert deck_pairs(decks[2]) == [LOW_PAIR]
    assert values[0][0] == pytest.approx(4e-9, rel=1e-6)

    # the slowest point is the one found in the retry
    measured = pairs.records(chosen, values)[SHIFTER.name]
    worst = worst_delay(SHIFTER, measured, "A-X")
    assert (worst.delay, worst.rails, worst.edge) == (pytest.approx(4e-9), LOW_PAIR, "rise")


def test_garbled_output_stops_naming_the_deck(plans, monkeypatch, tmp_path):
    chosen = [plans[name] for name in STAND_IN]
    at_fault = chosen[0].pairs.index({"VPWR": 1.80, "LOWLVPWR": 1.20})
    with pytest.raises(GridrailError, match=rf"deck {re.escape(STAND_IN[0])}, point {at_fault}: "
                                            rf"measure delay value '1.2e-1O' is not a finite "
                                            rf"number"):
        stand_in(monkeypatch, tmp_path, "pairs-garbled", chosen)


# ------------------------------------------------------------------
# Records built here
# ------------------------------------------------------------------

SHIFTER_PAIRS = [tuple(pair.values()) for pair in legal_pairs(SHIFTER)]
SHIFTER_RAILS = ("VPWR", "LOWLVPWR")

# Delay of every pair not named otherwise.
BASE_S = 1.0e-10


def record(rise=None, fall=None, pairs_held=SHIFTER_PAIRS, cell=SHIFTER.name,
           rails=SHIFTER_RAILS) -> PairsRecord:
    """The shifter's A-X arc over the pairs held, each edge at BASE_S but
    for the delays given by pair."""
    def points(delays):
        return [PairDelay(rails=dict(zip(rails, pair)), delay=(delays or {}).get(pair, BASE_S))
                for pair in pairs_held]
    arc = PairArc(related="A", output="X", sense="positive_unate", reference=(0.122474, 0.016573),
                  edges={"rise": ("rise", points(rise)), "fall": ("fall", points(fall))})
    return PairsRecord(cell=cell, process="tt", temperature=25.0, rails=tuple(rails),
                       arcs=(arc,))


# ------------------------------------------------------------------
# Strict reader
# ------------------------------------------------------------------

# Every delay unequal, and one rising point that did not switch.
READ_BACK = record(rise={pair: 1e-10 + 1e-12 * number for number, pair in enumerate(SHIFTER_PAIRS)}
                   | {(1.60, 1.40): None},
                   fall={pair: 2e-10 + 1e-12 * number for number, pair in enumerate(SHIFTER_PAIRS)})


def stored(tmp_path, change=None) -> Path:
    """READ_BACK's file, its JSON entry first passed through `change`."""
    entry = json.loads(pairs_text(READ_BACK, "test"))
    if change:
        change(entry)
    path = tmp_path / "pairs.json"
    path.write_text(json.dumps(entry))
    return path


def test_pairs_read_back_equal(tmp_path):
    again = read_pairs(stored(tmp_path))
    assert again == READ_BACK
    assert again.arc("A-X").points("rise")[4].rails == {"VPWR": 1.60, "LOWLVPWR": 1.40}
    assert not again.arc("A-X").points("rise")[4].switched


def test_missing_and_truncated_pairs_fail(tmp_path):
    with pytest.raises(GridrailError, match="no rail pairs file; run `make pairs` first"):
        read_pairs(tmp_path / "absent.json")
    path = stored(tmp_path)
    path.write_text(path.read_text()[:len(path.read_text()) // 2])
    with pytest.raises(GridrailError, match="rail pairs file is not whole JSON"):
        read_pairs(path)


def edge_of(entry, edge="rise"):
    return entry["arcs"][0]["edges"][edge]


def point_of(entry, number, edge="rise"):
    return edge_of(entry, edge)["points"][number]


def both_edges(change):
    def changed(entry):
        for edge in EDGES:
            change(edge_of(entry, edge))
    return changed


# Each fault of the file, with the words its message must hold.
GARBLED = [
    ("format",                  lambda entry: entry.update(format="gridrail pairs 0"),
                                "format 'gridrail pairs 0', not 'gridrail pairs 2'"),
    ("missing field",           lambda entry: entry.pop("unit"),
                                "pairs.json: lacks unit"),
    ("unknown field",           lambda entry: entry.update(owner="x"),
                                "pairs.json: holds unknown fields owner"),
    ("unknown arc field",       lambda entry: entry["arcs"][0].update(owner="x"),
                                "arc 0: holds unknown fields owner"),
    ("missing arc field",       lambda entry: entry["arcs"][0].pop("reference"),
                                "arc 0: lacks reference"),
    ("unknown edge",            lambda entry: entry["arcs"][0]["edges"].update(both={}),
                                "edges: holds unknown fields both"),
    ("missing edge",            lambda entry: entry["arcs"][0]["edges"].pop("fall"),
                                "edges: lacks fall"),
    ("unknown edge field",      lambda entry: edge_of(entry).update(owner="x"),
                                "rise: holds unknown fields owner"),
    ("missing edge field",      lambda entry: edge_of(entry, "fall").pop("input_edge"),
                                "fall: lacks input_edge"),
    ("unknown point field",     lambda entry: point_of(entry, 3).update(owner="x"),
                                "point 3: holds unknown fields owner"),
    ("missing point field",     lambda entry: point_of(entry, 3).pop("switched"),
                                "point 3: lacks switched"),
    ("unknown point rail",      lambda entry: point_of(entry, 2)["rails"].update(KAPWR=1.8),
                                "point 2, rails: holds unknown fields KAPWR"),
    ("missing point rail",      lambda entry: point_of(entry, 2)["rails"].pop("LOWLVPWR"),
                                "point 2, rails: lacks LOWLVPWR"),
    ("rail at zero",            lambda entry: point_of(entry, 2)["rails"].update(VPWR=0.0),
                                "point 2, rails VPWR: 0 is not above 0"),
    ("not a number",            lambda entry: point_of(entry, 5).update(delay="1e-10"),
                                "point 5, delay: '1e-10' is not a finite number"),
    ("zero delay",              lambda entry: point_of(entry, 5).update(delay=0.0),
                                "point 5, delay: 0 is not above 0"),
    ("negative delay",          lambda entry: point_of(entry, 5).update(delay=-1e-12),
                                "point 5, delay: -1e-12 is not above 0"),
    ("not switched with delay", lambda entry: point_of(entry, 5).update(switched=False),
                                "point 5: a point that did not switch holds delay"),
    ("switched with null",      lambda entry: point_of(entry, 4).update(switched=True),
                                "point 4, delay: None is not a finite number"),
    ("switched not a bool",     lambda entry: point_of(entry, 5).update(switched="yes"),
                                "point 5: switched 'yes' is not true or false"),
    ("extrapolated inside",     lambda entry: entry.update(extrapolated=True),
                                "extrapolated is true, but 25 C lies inside"),
    ("extrapolated missing",    lambda entry: entry.pop("extrapolated"),
                                "pairs.json: lacks extrapolated"),
    ("pair twice",              both_edges(lambda edge: edge["points"][1].update(
                                    rails={"VPWR": 1.20, "LOWLVPWR": 1.20})),
                                "rise: a rail pair is given twice"),
    ("fall over other pairs",   lambda entry: point_of(entry, 1, "fall")["rails"].update(
                                    LOWLVPWR=1.30),
                                "(A-X): the rise and fall points hold different rail pairs"),
    ("fall in another order",   lambda entry: edge_of(entry, "fall")["points"].reverse(),
                                "(A-X): the rise and fall points hold different rail pairs"),
    ("fall short of a pair",    lambda entry: edge_of(entry, "fall")["points"].pop(),
                                "(A-X): the rise and fall points hold different rail pairs"),
    ("no points",               lambda entry: edge_of(entry).update(points=[]),
                                "rise: points is not a non-empty list"),
    ("unknown input_edge",      lambda entry: edge_of(entry).update(input_edge="both"),
                                "rise: input_edge 'both' is not one of rise, fall"),
    ("one input edge",          lambda entry: edge_of(entry, "fall").update(input_edge="rise"),
                                "(A-X): both output edges come from input rise"),
    ("three rails",             lambda entry: entry.update(rails=["VPWR", "LOWLVPWR", "KAPWR"]),
                                "rails ['VPWR', 'LOWLVPWR', 'KAPWR'] is not a list of one or "
                                "two names"),
    ("no rails",                lambda entry: entry.update(rails=[]),
                                "rails [] is not a list of one or two names"),
    ("rail twice",              lambda entry: entry.update(rails=["VPWR", "VPWR"]),
                                "rails ['VPWR', 'VPWR'] is not a list of one or two names"),
    ("unit",                    lambda entry: entry.update(unit="ns"),
                                "unit 'ns', the delays are in 's'"),
    ("temperature",             lambda entry: entry.update(temperature="25"),
                                "temperature: '25' is not a finite number"),
    ("no arcs",                 lambda entry: entry.update(arcs=[]),
                                "arcs is not a non-empty list"),
    ("arc twice",               lambda entry: entry["arcs"].append(entry["arcs"][0]),
                                "an arc is given twice in ['A-X', 'A-X']"),
    ("unknown sense",           lambda entry: entry["arcs"][0].update(sense="non_unate"),
                                "sense 'non_unate' is not one of"),
    ("reference of three",      lambda entry: entry["arcs"][0]["reference"].append(0.1),
                                "reference is not a slew and a load"),
    ("reference at zero",       lambda entry: entry["arcs"][0]["reference"].__setitem__(1, 0),
                                "reference: 0 is not above 0"),
]


@pytest.mark.parametrize("what, change, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_pairs_fail(tmp_path, what, change, message):
    with pytest.raises(GridrailError, match=re.escape(message)):
        read_pairs(stored(tmp_path, change))


@pytest.mark.parametrize("literal, shown", [("NaN", "nan"), ("Infinity", "inf"),
                                            ("-Infinity", "-inf")])
def test_non_finite_delay_fails(tmp_path, literal, shown):
    # Python's JSON reader takes these words as numbers
    path = stored(tmp_path)
    text = path.read_text()
    written = json.dumps(point_of(json.loads(text), 5)["delay"])
    assert text.count(written) == 1
    path.write_text(text.replace(written, literal))
    with pytest.raises(GridrailError, match=re.escape(f"point 5, delay: {shown} is not a "
                                                      "finite number")):
        read_pairs(path)


# ------------------------------------------------------------------
# Worst delay
# ------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall, rails, edge", [
    # the worst on rise, then on fall, at one pair
    ({(1.60, 1.40): 3e-10}, {(1.60, 1.40): 2e-10}, (1.60, 1.40), "rise"),
    ({(1.60, 1.40): 2e-10}, {(1.60, 1.40): 3e-10}, (1.60, 1.40), "fall"),
    # the worst at one pair, then at another
    ({(1.40, 1.20): 3e-10, (2.10, 1.95): 2e-10}, None, (1.40, 1.20), "rise"),
    ({(1.40, 1.20): 2e-10, (2.10, 1.95): 3e-10}, None, (2.10, 1.95), "rise"),
    (None, {(1.95, 1.80): 2e-10, (1.20, 1.20): 3e-10}, (1.20, 1.20), "fall"),
])
def test_worst_delay_takes_the_slowest_pair_and_edge(rise, fall, rails, edge):
    worst = worst_delay(SHIFTER, record(rise, fall), "A-X")
    assert (worst.arc, worst.delay, worst.rails, worst.edge) == \
        ("A-X", 3e-10, dict(zip(SHIFTER_RAILS, rails)), edge)


@pytest.mark.parametrize("rise, fall, rails, edge", [
    # every delay equal: the first pair, rise before fall
    (None, None, (1.20, 1.20), "rise"),
    # equal at one pair on both edges
    ({(1.60, 1.40): 3e-10}, {(1.60, 1.40): 3e-10}, (1.60, 1.40), "rise"),
    # a fall at an earlier pair stands before a rise at a later one
    ({(1.80, 1.60): 3e-10}, {(1.60, 1.40): 3e-10}, (1.60, 1.40), "fall"),
])
def test_worst_delay_on_a_tie_keeps_the_first(rise, fall, rails, edge):
    worst = worst_delay(SHIFTER, record(rise, fall), "A-X")
    assert (worst.rails, worst.edge) == (dict(zip(SHIFTER_RAILS, rails)), edge)


@pytest.mark.parametrize("corner", [(1.20, 1.20), (2.10, 1.20), (2.10, 2.10)])
def test_worst_delay_without_a_declared_corner_fails(corner):
    held = [pair for pair in SHIFTER_PAIRS if pair != corner]
    with pytest.raises(GridrailError, match=rf"the corner VPWR {corner[0]:.2f} V, LOWLVPWR "
                                            rf"{corner[1]:.2f} V of the declared range is "
                                            rf"missing from the pairs"):
        worst_delay(SHIFTER, record(pairs_held=held), "A-X")


def test_worst_delay_without_an_inner_pair_stands():
    # only the corners are demanded; the slowest legal pair lies on one
    held = [pair for pair in SHIFTER_PAIRS if pair != (1.60, 1.40)]
    worst = worst_delay(SHIFTER, record(rise={(2.10, 1.20): 2e-10}, pairs_held=held), "A-X")
    assert (worst.delay, worst.rails) == (2e-10, {"VPWR": 2.10, "LOWLVPWR": 1.20})


@pytest.mark.parametrize("edge", EDGES)
def test_worst_delay_with_a_pair_that_did_not_switch_fails(edge):
    slower = {(1.60, 1.40): None}
    chosen = record(rise=slower) if edge == "rise" else record(fall=slower)
    with pytest.raises(GridrailError, match=f"output {edge} did not switch at VPWR 1.60 V, "
                                            "LOWLVPWR 1.40 V, inside the declared range"):
        worst_delay(SHIFTER, chosen, "A-X")


def test_worst_delay_with_an_illegal_pair_fails():
    held = SHIFTER_PAIRS + [(1.60, 1.80)]
    with pytest.raises(GridrailError, match="pair VPWR 1.60 V, LOWLVPWR 1.80 V is not a legal "
                                            "pair of the cell"):
        worst_delay(SHIFTER, record(pairs_held=held), "A-X")


@pytest.mark.parametrize("changes, message", [
    ({"cell": BY_NAME["lpflow_clkbufkapwr_1"].name},
     "the record is not of sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"),
    ({"rails": ("VPWR", "VPWRIN")},
     r"rails \['VPWR', 'VPWRIN'\], the cell's are \['VPWR', 'LOWLVPWR'\]"),
    ({"rails": ("LOWLVPWR", "VPWR")},
     r"rails \['LOWLVPWR', 'VPWR'\], the cell's are \['VPWR', 'LOWLVPWR'\]"),
    ({"rails": ("VPWR",)},
     r"rails \['VPWR'\], the cell's are \['VPWR', 'LOWLVPWR'\]"),
])
def test_worst_delay_of_another_cell_or_rails_fails(changes, message):
    with pytest.raises(GridrailError, match=message):
        worst_delay(SHIFTER, replace(record(), **changes), "A-X")


def with_fall(points: list[PairDelay]) -> PairsRecord:
    """record() with other points on its fall edge."""
    chosen = record()
    arc = chosen.arcs[0]
    edges = {"rise": arc.edges["rise"], "fall": ("fall", points)}
    return replace(chosen, arcs=(replace(arc, edges=edges),))


def shifter_point(vpwr: float, vin: float, delay: float = BASE_S) -> PairDelay:
    return PairDelay(rails={"VPWR": vpwr, "LOWLVPWR": vin}, delay=delay)


# The fall edge alone holds a fault; the rise edge is whole.
FALL_ONLY = [
    ("illegal pair",
     [shifter_point(1.60, 1.80, 9e-10) if pair == (1.60, 1.40) else shifter_point(*pair)
      for pair in SHIFTER_PAIRS],
     "VPWR 1.60 V, LOWLVPWR 1.80 V"),
    ("missing corner",
     [shifter_point(*pair) for pair in SHIFTER_PAIRS if pair != (1.20, 1.20)],
     "VPWR 1.20 V, LOWLVPWR 1.20 V"),
]


@pytest.mark.parametrize("what, points, named", FALL_ONLY, ids=[case[0] for case in FALL_ONLY])
def test_worst_delay_with_a_fault_on_the_fall_edge_alone_fails(what, points, named):
    with pytest.raises(GridrailError, match=re.escape(named)):
        worst_delay(SHIFTER, with_fall(points), "A-X")


def test_worst_delay_of_an_unknown_arc_fails():
    with pytest.raises(GridrailError, match="no arc SLEEP-X"):
        worst_delay(SHIFTER, record(), "SLEEP-X")


# ------------------------------------------------------------------
# Known answers through the real ngspice
# ------------------------------------------------------------------

# Agreement asked of the pair deck with the separate deck, as for the sweeps.
TOLERANCE = 0.01

# Pairs of the known-answer deck, by the name of their delay in the
# separate deck.
KNOWN = {"delay_1v80": {"VPWR": 1.80, "LOWLVPWR": 1.20},
         "delay_1v20": {"VPWR": 1.20, "LOWLVPWR": 1.20}}

# The shifter at LOWLVPWR 1.20 V, first with VPWR and its well at
# 1.80 V, then at 1.20 V, written out in this test apart from the
# templates. It loads the kit's whole tt section, and alter moves both
# sources between the two runs. The input's 50% is 0.60 V in each, the
# output's half of VPWR.
SEPARATE_DECK = """separate lsbuf_lh_isowell_4 deck, LOWLVPWR 1.20 V, VPWR 1.80 then 1.20 V, tt 25 C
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
.tran 1p 3n 0 1p
.control
run
echo "@@point 0"
meas tran delay_1v80 trig v(in) val=0.6 rise=1 targ v(out) val=0.9 rise=1
alter vhigh dc=1.2
alter vwell dc=1.2
run
meas tran delay_1v20 trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
.endc
.end
"""


@pytest.fixture(scope="module")
def known_runs(plans, tmp_path_factory):
    """The pair deck at the two known pairs and the separate deck, run once."""
    build = tmp_path_factory.mktemp("build")
    plan = plans["pairs/lpflow_lsbuf_lh_isowell_4.A-X.rise"]
    points = [PairPoint(pair_corner(pair), stop_time(plan, 0)) for pair in KNOWN.values()]
    paired = pair_deck(plan.setting, plan.arc, plan.edge, list(plan.rails), plan.reference,
                       points, "pairs/test/known")
    library = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    separate = Deck(name="pairs/test/separate", measures=tuple(KNOWN), points=1,
                    text=SEPARATE_DECK.format(library=library, netlist=plan.setting.netlist,
                                              ramp=f"{plan.reference[0] / 0.6:.7f}",
                                              load=f"{plan.reference[1]:.7g}"))
    rows, [separate_row] = run_decks([paired, separate], 2, build)

    # every pair must have switched, judged at its own rails
    for pair, row in zip(KNOWN.values(), rows):
        at = replace(plan.setting, corner=pair_corner(pair))
        assert output_switched(at, plan.arc, plan.edge, row, paired.name)
    return {"paired":   dict(zip(KNOWN, (row["delay"] for row in rows))),
            "separate": separate_row}


@pytest.mark.parametrize("name", list(KNOWN))
def test_pair_delay_matches_the_separate_deck(known_runs, name):
    assert known_runs["paired"][name] == pytest.approx(known_runs["separate"][name],
                                                       rel=TOLERANCE)


def test_known_pairs_differ_by_more_than_the_tolerance(known_runs):
    # a swap of the two pairs would fail the comparison above
    separate = known_runs["separate"]
    assert abs(separate["delay_1v80"] - separate["delay_1v20"]) > \
        2 * TOLERANCE * max(separate.values())

# ------------------------------------------------------------------
# test_confirm.py : confirmation deck and the judge of its delays
# ------------------------------------------------------------------

import os
from dataclasses import replace
from pathlib import Path

import pytest

from gridrail.checks.confirm import deck_delays, judge, reference_delays
from gridrail.cli import KIT_SPICE
from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.cells import load_cell
from gridrail.kit.corners import parse_corner
from gridrail.kit.models import model_block
from gridrail.kit.netlist import build_all
from gridrail.measure.characterise import library_units, setting_for
from gridrail.measure.decks import Setting, arc_deck, confirm_deck
from gridrail.measure.runner import run_decks
from test_measure import setting

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# The test cells delay X by a matched 100 ps line.
LINE_DELAY_NS = 0.100
POINT         = (0.1224745, 0.0005)
ISOLATION     = "sky130_fd_sc_hd__lpflow_isobufsrc_4"


# ------------------------------------------------------------------
# Known-answer circuits
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    """Confirmation decks of both test cells and an arc deck at the same point."""
    build = tmp_path_factory.mktemp("build")
    buffer, inverter = setting("gridrail_delay_line"), setting("gridrail_inverting_line")
    decks = [confirm_deck(buffer, {"A-X": POINT}), confirm_deck(inverter, {"A-X": POINT}),
             arc_deck(buffer, buffer.cell.arcs[0], "rise", [POINT], 1)]
    rows = run_decks(decks, 2, build)
    delays = {**deck_delays(buffer, decks[0], rows[0]),
              **deck_delays(inverter, decks[1], rows[1])}
    arc = library_units(buffer.header, rows[2][0], f"deck {decks[2].name}, point 0")
    return {"delays": delays, "arc": arc["delay"]}


def test_confirmation_delays_are_the_line_delay(lines):
    assert sorted(lines["delays"]) == [
        ("gridrail_delay_line", "A-X", "fall"), ("gridrail_delay_line", "A-X", "rise"),
        ("gridrail_inverting_line", "A-X", "fall"), ("gridrail_inverting_line", "A-X", "rise")]
    for delay in lines["delays"].values():
        assert delay == pytest.approx(LINE_DELAY_NS, abs=2e-4)


def test_confirmation_point_matches_the_arc_deck(lines):
    confirmed = lines["delays"][("gridrail_delay_line", "A-X", "rise")]
    assert confirmed == pytest.approx(lines["arc"], abs=1e-4)


# ------------------------------------------------------------------
# Deck text and failures
# ------------------------------------------------------------------

def kit_setting(corner: str = "tt_025C_1v80") -> Setting:
    corner = parse_corner(corner)
    path = kit.select_liberty("sky130A", corner.process, corner.temperature, corner.vpwr,
                              PDK_ROOT)
    return Setting(cell=load_cell(ROOT / "cells" / f"{ISOLATION}.toml"), corner=corner,
                   header=kit.read_header(path), netlist=Path("/nowhere/cell.spice"),
                   models=model_block(PDK_ROOT, corner.process))


def test_each_point_sets_every_input_and_triggers_on_its_own_pin():
    deck = confirm_deck(kit_setting(), {"A-X": (0.01, 0.0005), "SLEEP-X": (0.5, 0.0165)})
    assert deck.name == f"{ISOLATION}/tt_025C_1v80/confirm"
    assert deck.points == 4
    points = deck.text.split('echo "@@point')[1:]
    assert "trig v(A) val=0.90000 rise=1 targ v(X) val=0.90000 rise=1" in points[0]
    assert "trig v(A) val=0.90000 fall=1 targ v(X) val=0.90000 fall=1" in points[1]
    assert "trig v(SLEEP) val=0.90000 rise=1 targ v(X) val=0.90000 fall=1" in points[2]
    assert "trig v(SLEEP) val=0.90000 fall=1 targ v(X) val=0.90000 rise=1" in points[3]

    # alterparams of each point, ahead of its reset
    blocks = deck.text.split(".control", 1)[1].split("reset")[:4]
    assert "alterparam SLEEP_v0=0.0000" in blocks[1] and "alterparam A_v0=1.8000" in blocks[1]
    assert "alterparam A_v1=1.8000" in blocks[2] and "alterparam SLEEP_v1=1.8000" in blocks[2]
    assert "alterparam load=0.0005000" in blocks[1]
    assert "alterparam load=0.0165000" in blocks[2]


@pytest.mark.parametrize("points", [{"A-X": POINT},
                                    {"A-X": POINT, "SLEEP-X": POINT, "B-X": POINT}])
def test_points_must_name_every_arc_and_no_other(points):
    with pytest.raises(GridrailError, match="confirmation points"):
        confirm_deck(kit_setting(), points)


def test_arcs_to_two_outputs_fail():
    isolation = kit_setting()
    first, second = isolation.cell.arcs
    cell = replace(isolation.cell, arcs=(first, replace(second, output="Y")))
    with pytest.raises(GridrailError, match="one output, the arcs drive X, Y"):
        confirm_deck(replace(isolation, cell=cell), {"A-X": POINT, "SLEEP-Y": POINT})


def test_output_that_did_not_cross_fails_naming_deck_arc_and_edge():
    isolation = kit_setting()
    deck = confirm_deck(isolation, {"A-X": POINT, "SLEEP-X": POINT})
    rows = [{"delay": 1e-10, "final": 1.8}, {"delay": 1e-10, "final": 0.0},
            {"delay": None, "final": 1.7}, {"delay": 1e-10, "final": 1.8}]
    with pytest.raises(GridrailError, match=f"{deck.name}, SLEEP-X input rise: the output "
                                            "ended at 1.700 V"):
        deck_delays(isolation, deck, rows)


def test_short_rows_fail():
    isolation = kit_setting()
    deck = confirm_deck(isolation, {"A-X": POINT, "SLEEP-X": POINT})
    with pytest.raises(GridrailError, match="3 points, 4 expected"):
        deck_delays(isolation, deck, [{"delay": 1e-10, "final": 1.8}] * 3)


# ------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------

RISE = ("cell", "A-X", "rise")
FALL = ("cell", "A-X", "fall")


@pytest.mark.parametrize("expected, misses", [
    (0.1051, True), (0.1049, False), (0.0949, True), (0.0951, False)])
def test_five_percent_limit_where_it_exceeds_two_picoseconds(expected, misses):
    assert bool(judge({RISE: expected}, {RISE: 0.100})) == misses


@pytest.mark.parametrize("expected, misses", [
    (0.0221, True), (0.0219, False), (0.0179, True), (0.0181, False)])
def test_two_picosecond_limit_where_it_exceeds_five_percent(expected, misses):
    assert bool(judge({RISE: expected}, {RISE: 0.020})) == misses


@pytest.mark.parametrize("expected, measured", [
    ({RISE: 0.10, FALL: 0.20}, {RISE: 0.20, FALL: 0.10}),
    ({RISE: 0.20, FALL: 0.10}, {RISE: 0.10, FALL: 0.20})])
def test_rise_and_fall_swapped_miss_on_both_keys(expected, measured):
    misses = judge(expected, measured)
    assert [miss.key for miss in misses] == [RISE, FALL]
    assert misses[0].allowed == pytest.approx(0.05 * measured[RISE])
    assert "cell A-X output rise" in misses[0].line()


def test_unequal_rise_and_fall_each_within_their_bound_pass():
    assert judge({RISE: 0.10, FALL: 0.20}, {RISE: 0.101, FALL: 0.199}) == []


@pytest.mark.parametrize("expected, measured", [
    ({RISE: 0.1, FALL: 0.1}, {RISE: 0.1}),
    ({RISE: 0.1}, {RISE: 0.1, FALL: 0.1})])
def test_key_on_one_side_alone_fails(expected, measured):
    with pytest.raises(GridrailError, match="without"):
        judge(expected, measured)


@pytest.mark.parametrize("value", [None, float("nan"), "0.1", True])
def test_garbled_delay_fails(value):
    with pytest.raises(GridrailError, match="not a finite number"):
        judge({RISE: value}, {RISE: 0.1})
    with pytest.raises(GridrailError, match="not a finite number"):
        judge({RISE: 0.1}, {RISE: value})


# ------------------------------------------------------------------
# Kit cell
# ------------------------------------------------------------------

def test_kit_cell_confirmation_matches_the_arc_deck(tmp_path):
    corner = parse_corner("tt_025C_1v80")
    cell = load_cell(ROOT / "cells" / f"{ISOLATION}.toml")
    net_dir, build = tmp_path / "netlists", tmp_path / "build"
    build_all([(cell.name, cell.joins)], PDK_ROOT / KIT_SPICE, net_dir,
              ports={cell.name: list(cell.ports)})
    delays = reference_delays([cell], corner, PDK_ROOT, net_dir, build, 2)
    assert sorted(delays) == sorted((cell.name, label, edge) for label in ("A-X", "SLEEP-X")
                                    for edge in ("rise", "fall"))

    # arc deck at the same reference point
    isolation, path = setting_for(cell, corner, PDK_ROOT, net_dir)
    reference = kit.reference_point(kit.read_grids(path, cell.name), cell.name, "A", "X", path)
    deck = arc_deck(isolation, cell.arcs[0], "rise", [reference], 1)
    row = run_decks([deck], 2, build)[0][0]
    assert delays[(cell.name, "A-X", "rise")] == pytest.approx(
        library_units(isolation.header, row, f"deck {deck.name}, point 0")["delay"], abs=1e-4)

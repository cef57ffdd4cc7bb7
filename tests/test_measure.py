# ------------------------------------------------------------------
# test_measure.py : deck measures against circuits of known answer
# ------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from gridrail.kit import header as kit
from gridrail.kit.cells import load_cell
from gridrail.kit.corners import parse_corner
from gridrail.kit.models import model_block
from gridrail.measure.characterise import library_units, run_round
from gridrail.measure.decks import Setting, arc_deck, capacitance_deck
from gridrail.measure.runner import run_decks
from gridrail.measure.tables import Grid, pin_capacitance

CASES    = Path(__file__).resolve().parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# The test cells put 5 fF on A and delay X by a matched 100 ps line.
LINE_DELAY_NS = 0.100
INPUT_PF      = 0.005

# Two slews at the least load of the kit's grids.
POINTS = [(0.1224745, 0.0005), (1.5, 0.0005)]


def setting(name: str, corner: str = "tt_025C_1v80") -> Setting:
    corner = parse_corner(corner)
    path = kit.select_liberty("sky130A", corner.process, corner.temperature, corner.vpwr,
                              PDK_ROOT)
    return Setting(cell=load_cell(CASES / "cells" / f"{name}.toml"), corner=corner,
                   header=kit.read_header(path),
                   netlist=(CASES / "netlists" / f"{name}.spice").resolve(),
                   models=model_block(PDK_ROOT, corner.process))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One run of each test deck, shared by the tests below."""
    build = tmp_path_factory.mktemp("build")
    buffer, inverter = setting("gridrail_delay_line"), setting("gridrail_inverting_line")
    decks = [arc_deck(buffer, buffer.cell.arcs[0], "rise", POINTS, 1),
             arc_deck(buffer, buffer.cell.arcs[0], "fall", POINTS, 1),
             arc_deck(inverter, inverter.cell.arcs[0], "rise", POINTS, 1)]
    capacitance, order = capacitance_deck(buffer, 0.1224745, 0.0005)
    results = run_decks(decks + [capacitance], 2, build)
    return {"header": buffer.header, "buffer_rise": (decks[0], results[0]),
            "buffer_fall": (decks[1], results[1]), "inverter_rise": (decks[2], results[2]),
            "capacitance": (order, results[3])}


def in_units(runs, key: str) -> list[dict]:
    """A deck's rows in the library's units, as the rounds take them."""
    deck, rows = runs[key]
    return [library_units(runs["header"], row, f"deck {deck.name}, point {number}")
            for number, row in enumerate(rows)]


@pytest.mark.parametrize("key", ["buffer_rise", "buffer_fall", "inverter_rise"])
def test_delay_is_the_line_delay(runs, key):
    for row in in_units(runs, key):
        assert row["delay"] == pytest.approx(LINE_DELAY_NS, abs=2e-4)


@pytest.mark.parametrize("key", ["buffer_rise", "buffer_fall", "inverter_rise"])
def test_transition_is_the_input_slew(runs, key):
    # The line copies the ramp, whose 20% to 80% time is the slew.
    for (slew, _), row in zip(POINTS, in_units(runs, key)):
        assert row["transition"] == pytest.approx(slew, rel=2e-3)


def test_capacitance_is_the_input_capacitor(runs):
    order, rows = runs["capacitance"]
    assert order == [("A", "rise"), ("A", "fall")]
    for (pin, edge), row in zip(order, rows):
        assert pin_capacitance(row["charge"], edge, 1.8, pin) == pytest.approx(INPUT_PF, rel=1e-3)


def test_table_values_through_a_round(tmp_path):
    # run_round renders, runs and judges the decks and turns their rows
    # into table values, refusing a transition that is not positive.
    buffer, inverter = setting("gridrail_delay_line"), setting("gridrail_inverting_line")
    work = [(line, line.cell.arcs[0], edge,
             Grid(index_1=[slew for slew, _ in POINTS], index_2=[POINTS[0][1]]), POINTS)
            for line, edge in ((buffer, "rise"), (buffer, "fall"), (inverter, "rise"))]
    rows, extra = run_round(work, 1, [], 2, tmp_path)
    assert extra == [] and len(rows) == 3
    for table in rows:
        for (slew, _), row in zip(POINTS, table):
            assert row["delay"] == pytest.approx(LINE_DELAY_NS, abs=2e-4)
            assert row["transition"] == pytest.approx(slew, rel=2e-3)

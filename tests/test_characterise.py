# ------------------------------------------------------------------
# test_characterise.py : judging a point whose output was slow
# ------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.cells import load_cell
from gridrail.kit.corners import parse_corner
from gridrail.kit.models import model_block
from gridrail.measure import characterise
from gridrail.measure.characterise import library_units, progress_line, run_round, settled
from gridrail.measure.decks import Setting
from gridrail.measure.runner import Deck
from gridrail.measure.tables import Grid

ROOT     = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HEADER   = kit.read_header(kit.select_liberty("sky130A", "tt", 25.0, 1.8, PDK_ROOT))
SETTING  = Setting(cell=load_cell(ROOT / "cells" / "sky130_fd_sc_hd__lpflow_isobufsrc_4.toml"),
                   corner=parse_corner("tt_025C_1v80"), header=HEADER,
                   netlist=Path("/nowhere/cell.spice"), models=model_block(PDK_ROOT, "tt"))
DATA     = SETTING.cell.arcs[0]


def test_measured_point_is_settled():
    assert settled(SETTING, DATA, "rise", {"delay": 1e-10, "transition": 5e-11, "final": 1.8}, "p")


@pytest.mark.parametrize("edge, final, expected", [
    # a rising output must pass 80% of 1.8 V, 1.44 V
    ("rise", 1.43, False),
    ("rise", 1.45, "raise"),
    # a falling output must pass 20% of 1.8 V, 0.36 V
    ("fall", 0.37, False),
    ("fall", 0.35, "raise"),
])
def test_failed_point_is_slow_only_while_short_of_its_threshold(edge, final, expected):
    row = {"delay": 1e-10, "transition": None, "final": final}
    if expected == "raise":
        with pytest.raises(GridrailError, match="although the output reached"):
            settled(SETTING, DATA, edge, row, "p")
    else:
        assert settled(SETTING, DATA, edge, row, "p") is expected


def test_enable_arc_judges_the_output_edge_not_the_input_edge():
    sleep = SETTING.cell.arcs[1]
    # SLEEP rising makes X fall, so 1.0 V is still short of 0.36 V
    assert settled(SETTING, sleep, "rise", {"delay": None, "transition": None, "final": 1.0}, "p") is False
    with pytest.raises(GridrailError):
        settled(SETTING, sleep, "fall", {"delay": None, "transition": None, "final": 1.5}, "p")


def test_library_units_are_nanoseconds():
    row = library_units(HEADER, {"delay": 1.5e-10, "transition": 4.0e-11, "final": 1.8}, "p")
    assert row == {"delay": pytest.approx(0.15), "transition": pytest.approx(0.04)}


# ------------------------------------------------------------------
# Measured rows as table values
# ------------------------------------------------------------------

POINT = (0.1224745, 0.0112811)
DECK  = f"deck {SETTING.cell.name}/tt_025C_1v80/A-X-rise/round1, point 0"


def round_of(monkeypatch, tmp_path, delay: float, transition: float) -> list:
    """Table values of one round whose only deck measured one row."""
    row = {"delay": delay, "transition": transition, "final": 1.8}
    monkeypatch.setattr(characterise, "run_decks",
                        lambda decks, *args, **kwargs: [[dict(row)] for _ in decks])
    grid = Grid(index_1=[POINT[0]], index_2=[POINT[1]])
    rows, _ = run_round([(SETTING, DATA, "rise", grid, [POINT])], 1, [], 1, tmp_path)
    return rows[0]


@pytest.mark.parametrize("transition", [-4.0e-11, -1.0e-16, 0.0])
def test_transition_not_positive_fails_naming_its_deck(monkeypatch, tmp_path, transition):
    with pytest.raises(GridrailError) as error:
        round_of(monkeypatch, tmp_path, 1.5e-10, transition)
    assert str(error.value) == f"{DECK}: transition {transition:.4e} s is not positive"


def test_transition_just_positive_is_taken(monkeypatch, tmp_path):
    # 1e-16 s is 1e-7 ns, the last decimal the Liberty writer prints.
    rows = round_of(monkeypatch, tmp_path, 1.5e-10, 1.0e-16)
    assert rows == [{"delay": pytest.approx(0.15), "transition": pytest.approx(1.0e-7)}]


def test_negative_delay_is_taken(monkeypatch, tmp_path):
    # A slow input edge may let the output cross its threshold first.
    rows = round_of(monkeypatch, tmp_path, -7.3e-12, 4.0e-11)
    assert rows == [{"delay": pytest.approx(-0.0073), "transition": pytest.approx(0.04)}]


@pytest.mark.parametrize("stage, name, done, total, cached, line", [
    ("round 1",         "CELL/tt_025C_1v80/A-X-rise/round1",                3,  5, False,
     "round 1, deck 3 of 5, CELL tt_025C_1v80 A-X input rise, ngspice"),
    ("round 2 retry 1", "CELL/tt_025C_1v80/SLEEP_B-X-fall/round2/retry1",  7, 12, True,
     "round 2 retry 1, deck  7 of 12, CELL tt_025C_1v80 SLEEP_B-X input fall, cache"),
    ("round 1",         "CELL/tt_025C_1v80/capacitance",                   12, 12, False,
     "round 1, deck 12 of 12, CELL tt_025C_1v80 pin capacitance, ngspice"),
])
def test_progress_line(stage, name, done, total, cached, line):
    deck = Deck(name=name, text="progress deck\n.end\n", measures=("delay",), points=1)
    assert progress_line(stage, done, total, deck, cached) == line

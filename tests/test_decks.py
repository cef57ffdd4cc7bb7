# ------------------------------------------------------------------
# test_decks.py : deck text of rails, inputs, edges and thresholds
# ------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.cells import load_cell
from gridrail.kit.corners import parse_corner
from gridrail.kit.models import model_block
from gridrail.measure.decks import Setting, arc_deck, capacitance_deck, edge_times, unit_seconds

ROOT     = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HEADER   = kit.read_header(kit.select_liberty("sky130A", "tt", 25.0, 1.8, PDK_ROOT))


def setting(name: str, corner: str) -> Setting:
    corner = parse_corner(corner)
    return Setting(cell=load_cell(ROOT / "cells" / f"sky130_fd_sc_hd__lpflow_{name}.toml"),
                   corner=corner, header=HEADER, netlist=Path("/nowhere/cell.spice"),
                   models=model_block(PDK_ROOT, corner.process))


def sources(text: str) -> dict[str, str]:
    return {match[1]: match[2] for match in re.finditer(r"^V(\w+) \w+ 0 (.+)$", text, re.M)}


def test_each_rail_has_its_own_source_at_the_corner_value():
    deck = arc_deck(setting("lsbuf_lh_isowell_4", "tt_025C_1v80_1v20"),
                    load_cell(ROOT / "cells" / "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4.toml").arcs[0],
                    "rise", [(0.1224745, 0.0165)], 1)
    rails = sources(deck.text)
    assert rails["LOWLVPWR"] == "1.2000"
    assert rails["VPWR"] == rails["VPB"] == "1.8000"
    assert rails["VGND"] == rails["VNB"] == "0.0000"
    # input crossing at half of LOWLVPWR, output at half of VPWR
    assert "trig v(A) val=0.60000 rise=1 targ v(X) val=0.90000 rise=1" in deck.text
    assert "trig v(X) val=0.36000 rise=1 targ v(X) val=1.44000 rise=1" in deck.text
    assert ".param A_v0=0.0000 A_v1=1.2000" in deck.text


def test_deck_loads_the_model_block_after_its_title():
    buffer = setting("clkbufkapwr_1", "ss_100C_1v60")
    deck = arc_deck(buffer, buffer.cell.arcs[0], "rise", [(0.1224745, 0.0165)], 1)
    lines = deck.text.splitlines()
    assert lines[0].startswith("* gridrail sky130_fd_sc_hd__lpflow_clkbufkapwr_1 ")
    assert not any(line.lower().startswith(".lib") for line in lines)

    # the block's lines in order, ahead of the netlist
    start = lines.index(buffer.models.lines[0])
    assert tuple(lines[start:start + len(buffer.models.lines)]) == buffer.models.lines
    assert lines[start + len(buffer.models.lines)] == '.include "/nowhere/cell.spice"'


def test_kapwr_drives_the_well_of_the_always_on_buffer():
    buffer = setting("clkbufkapwr_1", "tt_025C_1v80_1v20_ka1v40")
    deck = arc_deck(buffer, buffer.cell.arcs[0], "fall", [(0.01, 0.0005)], 1)
    rails = sources(deck.text)
    assert rails["KAPWR"] == rails["VPB"] == "1.4000"
    assert rails["VPWR"] == "1.8000"
    assert ".param A_v0=1.4000 A_v1=0.0000" in deck.text
    assert "trig v(A) val=0.70000 fall=1 targ v(X) val=0.70000 fall=1" in deck.text


# All three rails apart, so a well on the wrong rail shows in the deck.
APART = "tt_025C_1v80_1v20_ka1v40"


@pytest.mark.parametrize("name", ["lsbuf_lh_isowell_4", "lsbuf_lh_hl_isowell_tap_1",
                                  "isobufsrc_4", "inputiso1n_1", "clkbufkapwr_1"])
def test_each_well_sits_on_its_own_rail_with_every_rail_apart(name):
    cell = setting(name, APART)
    rails = sources(arc_deck(cell, cell.cell.arcs[0], "rise", [(0.1224745, 0.0165)], 1).text)
    assert rails["VPWR"] == "1.8000"
    if name == "clkbufkapwr_1":
        assert rails["VPB"] == rails["KAPWR"] == "1.4000"
    else:
        assert rails["VPB"] == "1.8000"
    if "VNB" in rails:
        assert rails["VNB"] == "0.0000"
    for rail in ("LOWLVPWR", "VPWRIN"):
        if rail in rails:
            assert rails[rail] == "1.2000"


def test_load_is_written_in_picofarads():
    cell = setting("isobufsrc_4", "tt_025C_1v80")
    text = arc_deck(cell, cell.cell.arcs[0], "rise", [(0.1224745, 0.0112811)], 1).text
    load = float(re.search(r"^\.param .*\bload=(\S+)", text, re.M)[1])
    line = re.search(r"^CLOAD X 0 \{load\*(\w+)\}$", text, re.M)
    scale = {"1p": 1e-12, "1f": 1e-15}[line[1]]
    assert load * scale == pytest.approx(11.2811e-15, rel=1e-6)
    assert "alterparam load=0.0112811" in text


def test_enable_arc_holds_the_side_pin_and_inverts_the_edge():
    isolation = setting("isobufsrc_4", "tt_025C_1v80")
    sleep = next(arc for arc in isolation.cell.arcs if arc.related == "SLEEP")
    deck = arc_deck(isolation, sleep, "rise", [(0.01, 0.0005)], 1)
    assert ".param A_v0=1.8000 A_v1=1.8000" in deck.text
    assert ".param SLEEP_v0=0.0000 SLEEP_v1=1.8000" in deck.text
    assert "trig v(SLEEP) val=0.90000 rise=1 targ v(X) val=0.90000 fall=1" in deck.text
    # a falling output measures its transition from 80% down to 20%
    assert "trig v(X) val=1.44000 fall=1 targ v(X) val=0.36000 fall=1" in deck.text


def test_ramp_takes_the_slew_over_six_tenths():
    # 0.3 ns lies between the waveform's 0.2823108 and 0.5 ns points;
    # the kit's ramp reaches full swing at slew / 0.6 all along.
    times = edge_times(HEADER, 0.3)
    assert times[0] == pytest.approx(0.0)
    assert times[-1] == pytest.approx(0.3e-9 / 0.6, rel=1e-6)
    with pytest.raises(GridrailError, match="outside"):
        edge_times(HEADER, 1.51)


def test_capacitance_deck_switches_each_pin_in_turn():
    isolation = setting("isobufsrc_4", "tt_025C_1v80")
    deck, order = capacitance_deck(isolation, 0.1224745, 0.0165)
    assert order == [("A", "rise"), ("A", "fall"), ("SLEEP", "rise"), ("SLEEP", "fall")]
    assert deck.points == 4
    assert deck.text.count("integ i(VA)") == 2 and deck.text.count("integ i(VSLEEP)") == 2


@pytest.mark.parametrize("unit, seconds", [("1ns", 1e-9), ("1ps", 1e-12), ("10ps", 1e-11)])
def test_time_units(unit, seconds):
    assert unit_seconds(unit) == pytest.approx(seconds)


@pytest.mark.parametrize("unit", ["ns", "1fortnight", ""])
def test_garbled_time_unit_fails(unit):
    with pytest.raises(GridrailError):
        unit_seconds(unit)

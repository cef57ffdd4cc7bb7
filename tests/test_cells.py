# ------------------------------------------------------------------
# test_cells.py : cell descriptions and functions
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from gridrail.errors import GridrailError
from gridrail.kit.cells import evaluate, load_cell, load_cells, verilog_expression
from gridrail.kit.corners import Corner, corner_name, parse_corner

CELLS = Path(__file__).resolve().parent.parent / "cells"
ISOBUFSRC = CELLS / "sky130_fd_sc_hd__lpflow_isobufsrc_4.toml"


def test_five_cells_load():
    cells = {cell.name: cell for cell in load_cells(CELLS)}
    assert len(cells) == 5
    assert cells["sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"].law_rail == "LOWLVPWR"
    assert cells["sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"].law_rail == "VPWRIN"
    assert cells["sky130_fd_sc_hd__lpflow_clkbufkapwr_1"].law_rail == "KAPWR"
    assert cells["sky130_fd_sc_hd__lpflow_isobufsrc_4"].law_rail == "VPWR"
    assert all(cell.law_floor == 1.2 for cell in cells.values())


def test_functions():
    assert evaluate("(A&!SLEEP)", {"A": 1, "SLEEP": 0}) == 1
    assert evaluate("(A&!SLEEP)", {"A": 1, "SLEEP": 1}) == 0
    assert evaluate("(A) | (!SLEEP_B)", {"A": 0, "SLEEP_B": 0}) == 1
    assert evaluate("(A) | (!SLEEP_B)", {"A": 0, "SLEEP_B": 1}) == 0
    assert evaluate("A B", {"A": 1, "B": 1}) == 1
    assert evaluate("A' + B", {"A": 1, "B": 0}) == 0
    assert evaluate("A ^ B", {"A": 1, "B": 1}) == 0


@pytest.mark.parametrize("function", ["(A&", "A && B", "A # B", "C"])
def test_garbled_function_fails(function):
    with pytest.raises(GridrailError):
        evaluate(function, {"A": 1, "B": 0})


@pytest.mark.parametrize("function, expression", [
    ("(A&!SLEEP)",        "(A & ~SLEEP)"),
    ("(A) | (!SLEEP_B)",  "(A | ~SLEEP_B)"),
    ("(A)",               "A"),
    ("A' B + C ^ D",      "((~A & B) | (C ^ D))"),
    ("A + B ^ C * D",     "(A | (B ^ (C & D)))"),
    ("!(A + 1)",          "~(A | 1'b1)")])
def test_functions_as_verilog(function, expression):
    assert verilog_expression(function) == expression


@pytest.mark.parametrize("function", ["(A&", "A && B", "A # B", ")"])
def test_garbled_function_has_no_verilog(function):
    with pytest.raises(GridrailError):
        verilog_expression(function)


def test_enable_arcs_switch_the_output_the_right_way():
    cell = load_cell(ISOBUFSRC)
    sleep = next(arc for arc in cell.arcs if arc.related == "SLEEP")
    assert cell.output_levels(sleep, "rise") == (1, 0)
    assert cell.output_levels(sleep, "fall") == (0, 1)


def test_lh_shifter_left_out_only_above_vpwr():
    cell = load_cell(CELLS / "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4.toml")
    assert cell.absent_reason(parse_corner("tt_025C_1v80_1v20")) is None
    assert cell.absent_reason(parse_corner("tt_025C_1v80")) is None
    assert "above" in cell.absent_reason(parse_corner("tt_025C_1v60_1v80"))
    two_way = load_cell(CELLS / "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1.toml")
    assert two_way.absent_reason(parse_corner("tt_025C_1v60_1v80")) is None


# Every power rail of the five cells is declared from 1.20 V to 2.10 V.
RANGED = [(cell, rail) for cell, rails in (
    ("lsbuf_lh_isowell_4",        ("VPWR", "LOWLVPWR")),
    ("lsbuf_lh_hl_isowell_tap_1", ("VPWR", "VPWRIN")),
    ("isobufsrc_4",               ("VPWR",)),
    ("inputiso1n_1",              ("VPWR",)),
    ("clkbufkapwr_1",             ("VPWR", "KAPWR"))) for rail in rails]


def corner_at(rail: str, volts: float) -> Corner:
    """tt corner with one rail at `volts` and the others legal for every cell."""
    vpwr, vin, kapwr = 2.10, 1.20, 1.80
    if rail == "VPWR":
        vpwr, vin = volts, min(1.20, volts)
    elif rail in ("LOWLVPWR", "VPWRIN"):
        vin = volts
    else:
        kapwr = volts
    corner = Corner("", "tt", 25.0, vpwr, vin, kapwr)
    return Corner(corner_name(corner), "tt", 25.0, vpwr, vin, kapwr)


@pytest.mark.parametrize("cell, rail", RANGED)
@pytest.mark.parametrize("volts, inside", [(1.19, False), (1.20, True), (2.10, True), (2.11, False)])
def test_rail_range_just_inside_and_just_past_each_end(cell, rail, volts, inside):
    description = load_cell(CELLS / f"sky130_fd_sc_hd__lpflow_{cell}.toml")
    reason = description.absent_reason(corner_at(rail, volts))
    if inside:
        assert reason is None
    else:
        assert f"{rail} {volts:.2f} V lies outside its declared 1.20 V to 2.10 V" in reason


def test_corner_names_of_the_range_cases():
    assert corner_at("VPWR", 1.19).name == "tt_025C_1v19_ka1v80"
    assert corner_at("LOWLVPWR", 2.11).name == "tt_025C_2v10_2v11_ka1v80"
    assert corner_at("KAPWR", 1.19).name == "tt_025C_2v10_1v20_ka1v19"


def test_nine_volts_leaves_out_the_shifters_only():
    corner = parse_corner("tt_025C_1v80_9v99")
    absent = {cell.name for cell in load_cells(CELLS) if cell.absent_reason(corner)}
    assert absent == {"sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4",
                      "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"}


def edited(tmp_path, old, new):
    text = ISOBUFSRC.read_text()
    assert old in text
    path = tmp_path / ISOBUFSRC.name
    path.write_text(text.replace(old, new, 1))
    return path


def test_sense_against_function_fails(tmp_path):
    path = edited(tmp_path, 'sense = "negative_unate"', 'sense = "positive_unate"')
    with pytest.raises(GridrailError, match="function makes it negative_unate"):
        load_cell(path)


def test_side_state_that_blocks_the_output_fails(tmp_path):
    path = edited(tmp_path, "side  = { SLEEP = 0 }", "side  = { SLEEP = 1 }")
    with pytest.raises(GridrailError, match="does not switch"):
        load_cell(path)


def test_missing_side_pin_fails(tmp_path):
    path = edited(tmp_path, "side  = { A = 1 }\n", "")
    with pytest.raises(GridrailError, match="side state"):
        load_cell(path)


def test_unknown_rail_and_port_mismatch_fail(tmp_path):
    with pytest.raises(GridrailError, match="no pg_pin"):
        load_cell(edited(tmp_path, 'related_power_pin  = "VPWR"', 'related_power_pin  = "VDD"'))
    with pytest.raises(GridrailError, match="ports"):
        load_cell(edited(tmp_path, '"SLEEP", "VGND"', '"SLEEP_B", "VGND"'))


def test_garbled_and_missing_description_fail(tmp_path):
    with pytest.raises(GridrailError):
        load_cell(edited(tmp_path, "[[arc]]", "[[arc]"))
    with pytest.raises(GridrailError, match="no such"):
        load_cell(tmp_path / "sky130_fd_sc_hd__nokit.toml")


@pytest.mark.parametrize("old, new, reason", [
    ("VPWR = [1.20, 2.10]\n", "", "power rails are"),
    ("VPWR = [1.20, 2.10]\n", "VPWR = [1.20, 2.10]\nKAPWR = [1.20, 2.10]\n", "power rails are"),
    ("VPWR = [1.20, 2.10]", "VPWR = [2.10, 1.20]", "does not rise"),
    ("VPWR = [1.20, 2.10]", "VPWR = [0.00, 2.10]", "does not rise"),
    ("VPWR = [1.20, 2.10]", "VPWR = [1.20]", "low, high"),
    ("VPWR = [1.20, 2.10]", 'VPWR = ["1.20", 2.10]', "low, high"),
    ("[rails]", "[rail]", "no rails")])
def test_garbled_rail_ranges_fail(tmp_path, old, new, reason):
    with pytest.raises(GridrailError, match=reason):
        load_cell(edited(tmp_path, old, new))


def test_shifter_range_attribute_must_match_its_rail(tmp_path):
    source = CELLS / "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4.toml"
    for old, new, attribute in (("LOWLVPWR = [1.20, 2.10]", "LOWLVPWR = [1.20, 2.00]",
                                 "input_voltage_range"),
                                ("VPWR     = [1.20, 2.10]", "VPWR     = [1.30, 2.10]",
                                 "output_voltage_range")):
        text = source.read_text()
        assert old in text
        path = tmp_path / source.name
        path.write_text(text.replace(old, new, 1))
        with pytest.raises(GridrailError, match=attribute):
            load_cell(path)


# ------------------------------------------------------------------
# Signal level of a shifter input
# ------------------------------------------------------------------

# The test shifter names its LOWLVPWR pg_pin VLOW, so a level held to the
# pin's name instead of its voltage shows.
NAMED_RAIL = Path(__file__).resolve().parent / "cases" / "cells" / "gridrail_vlow_shifter.toml"
LEVEL      = 'input_signal_level = "LOWLVPWR"'


def test_signal_level_of_a_rail_named_apart_from_its_voltage_loads():
    cell = load_cell(NAMED_RAIL)
    pin = cell.pin("A")
    assert pin.related_power_pin == "VLOW"
    assert cell.pg_pin("VLOW").voltage == "LOWLVPWR"
    assert pin.attributes["input_signal_level"] == "LOWLVPWR"


def test_signal_level_other_than_the_rail_voltage_fails(tmp_path):
    text = NAMED_RAIL.read_text()
    assert text.count(LEVEL) == 1
    path = tmp_path / NAMED_RAIL.name
    path.write_text(text.replace(LEVEL, 'input_signal_level = "VPWR"'))
    with pytest.raises(GridrailError) as error:
        load_cell(path)
    assert str(error.value) == (f"{path}: pin A input_signal_level VPWR differs from LOWLVPWR, "
                                "the voltage of its related_power_pin")

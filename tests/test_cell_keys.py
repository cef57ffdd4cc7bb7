# ------------------------------------------------------------------
# test_cell_keys.py : unknown keys and wrong types in cell files
# ------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from gridrail.errors import GridrailError
from gridrail.kit import cells
from gridrail.kit.cells import load_cell, load_cells

ROOT      = Path(__file__).resolve().parent.parent
CELLS     = ROOT / "cells"
CASES     = ROOT / "tests" / "cases" / "cells"
ISOBUFSRC = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
LSBUF     = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
FOOTPRINT = 'footprint     = "sky130_fd_sc_hd__isobufsrc"\n'


def edited(tmp_path: Path, old: str, new: str, cell: str = ISOBUFSRC) -> Path:
    text = (CELLS / f"{cell}.toml").read_text()
    assert old in text
    path = tmp_path / f"{cell}.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def without(tmp_path: Path, table: str, line: str) -> Path:
    """The isobufsrc file with every [table] or [[table]] dropped and a
    top-level line in their place."""
    text = (CELLS / f"{ISOBUFSRC}.toml").read_text()
    text, dropped = re.subn(rf"^\[\[?{table}\]\]?\n(?:.+\n)*", "", text, flags=re.MULTILINE)
    assert dropped
    assert FOOTPRINT in text
    path = tmp_path / f"{ISOBUFSRC}.toml"
    path.write_text(text.replace(FOOTPRINT, FOOTPRINT + line + "\n", 1))
    return path


def fails(path: Path, *parts: str) -> str:
    with pytest.raises(GridrailError) as error:
        load_cell(path)
    message = str(error.value)
    assert message.startswith(f"{path}: ")
    for part in parts:
        assert part in message
    return message


# ------------------------------------------------------------------
# Real cells
# ------------------------------------------------------------------

def test_five_cells_and_test_cells_load():
    loaded = load_cells(CELLS) + load_cells(CASES)
    assert len(loaded) == 8
    outputs = [pin for cell in loaded for pin in cell.pins if pin.direction == "output"]
    assert outputs and all(pin.power_down_function for pin in outputs)
    assert load_cell(CELLS / f"{LSBUF}.toml").joins == {"a_424_82#": "VGND"}


def test_known_attributes_are_those_of_the_five_cells():
    data = [tomllib.loads(path.read_text()) for path in sorted(CELLS.glob("*.toml"))]
    cell_attributes = {key for cell in data for key in cell.get("attributes", {})}
    pin_attributes = {key for cell in data for pin in cell["pin"]
                      for key in pin.get("attributes", {})}
    assert cell_attributes == set(cells.CELL_ATTRIBUTES)
    assert pin_attributes == set(cells.PIN_ATTRIBUTES)


# ------------------------------------------------------------------
# Reported cases
# ------------------------------------------------------------------

def test_misspelt_power_down_function_fails(tmp_path):
    path = edited(tmp_path, 'power_down_function = "(!VPWR+VGND)"',
                  'power_down_functon = "(!VPWR+VGND)"')
    fails(path, "pin X has unknown key power_down_functon")


def test_misspelt_netlist_table_fails(tmp_path):
    path = edited(tmp_path, "[netlist]", "[netlists]", LSBUF)
    fails(path, "the top level has unknown key netlists")


def test_slope_on_an_arc_fails(tmp_path):
    path = edited(tmp_path, 'sense = "positive_unate"',
                  'sense = "positive_unate"\nslope = 3')
    fails(path, "arc A-X has unknown key slope")


# ------------------------------------------------------------------
# Misspelt keys name their place
# ------------------------------------------------------------------

@pytest.mark.parametrize("old, new, parts", [
    ('sense = "negative_unate"', 'sens = "negative_unate"',
     ("arc SLEEP-X has unknown key sens and no sense",)),
    ('from  = "A"', 'frm = "A"', ("arc 1 has unknown key frm and no from",)),
    ('from  = "SLEEP"', 'fro = "SLEEP"', ("arc 2 has unknown key fro and no from",)),
    ('pg_type          = "primary_power"', 'pg_typ = "primary_power"',
     ("pg_pin VPWR has unknown key pg_typ and no pg_type",)),
    ('name                = "X"', 'nam = "X"', ("pin 3 has unknown key nam and no name",)),
    ('name    = "VNB"', 'Name = "VNB"', ("pg_pin 2 has unknown key Name and no name",)),
    ('[law]\nfloor', '[law]\nfloors', ("[law] has unknown key floors and no floor",)),
    ('footprint     = ', 'foot_print = ', ("the top level has unknown key foot_print and no footprint",)),
    ('related_ground_pin = "VGND"', 'related_ground_pin = "VGND"\nrelated_pin = "A"',
     ("pin A has unknown key related_pin",))])
def test_misspelt_key_names_its_place(tmp_path, old, new, parts):
    message = fails(edited(tmp_path, old, new), *parts)
    assert "known keys are" in message


def test_misspelt_join_key_fails(tmp_path):
    path = edited(tmp_path, "join = {", "joins = {", LSBUF)
    fails(path, "[netlist] has unknown key joins")


# ------------------------------------------------------------------
# Liberty attributes
# ------------------------------------------------------------------

@pytest.mark.parametrize("old, new, parts", [
    ("is_isolation_cell = true", "is_isolation_cel = true",
     ("[attributes] has unknown Liberty attribute is_isolation_cel",)),
    ("is_isolation_cell = true", "is_isolation_cell = true\ndont_touch = true",
     ("[attributes] has unknown Liberty attribute dont_touch",)),
    ("{ isolation_cell_data_pin = true }", "{ isolation_data_pin = true }",
     ("pin A attributes has unknown Liberty attribute isolation_data_pin",)),
    ("{ isolation_cell_enable_pin = true }",
     '{ isolation_cell_enable_pin = true, clock = true, level_shifter_enable_pin = true }',
     ("pin SLEEP attributes has unknown Liberty attributes clock, level_shifter_enable_pin",))])
def test_unknown_liberty_attribute_fails(tmp_path, old, new, parts):
    fails(edited(tmp_path, old, new), *parts)


def test_range_attribute_must_be_two_numbers(tmp_path):
    path = edited(tmp_path, "input_voltage_range  = [1.20, 2.10]",
                  'input_voltage_range  = "1.20"', LSBUF)
    fails(path, "[attributes] input_voltage_range must be [low, high]")


@pytest.mark.parametrize("old, new, cell, parts", [
    ('level_shifter_type   = "LH"', 'level_shifter_type   = "lh"', LSBUF,
     ["[attributes] level_shifter_type is 'lh', not one of LH, HL, HL_LH"]),
    ("is_isolation_cell = true", 'is_isolation_cell = "true"', ISOBUFSRC,
     ["[attributes] is_isolation_cell must be true or false, not 'true'"]),
    ("isolation_cell_data_pin = true", "isolation_cell_data_pin = 1", ISOBUFSRC,
     ["pin A attributes isolation_cell_data_pin must be true or false, not 1"]),
    ('input_signal_level = "LOWLVPWR"', 'input_signal_level = "LOWVPWR"', LSBUF,
     ["pin A attributes input_signal_level is 'LOWVPWR', not one of"]),
    ('input_signal_level = "LOWLVPWR"', 'input_signal_level = "VPWR"', LSBUF,
     ["pin A input_signal_level VPWR differs from LOWLVPWR"]),
])
def test_attribute_of_a_wrong_value_fails(tmp_path, old, new, cell, parts):
    fails(edited(tmp_path, old, new, cell), *parts)


# ------------------------------------------------------------------
# Wrong types
# ------------------------------------------------------------------

@pytest.mark.parametrize("table, line, parts", [
    ("law", "law = 3", ("[law] must be a table, not 3",)),
    ("rails", "rails = [1.20, 2.10]", ("[rails] must be a table",)),
    ("attributes", "attributes = true", ("[attributes] must be a table",)),
    ("pin", 'pin = "A"', ("pin must be one or more [[pin]] tables, not 'A'",)),
    ("pg_pin", "pg_pin = { name = \"VPWR\" }", ("pg_pin must be one or more [[pg_pin]] tables",)),
    ("arc", "arc = []", ("arc must be one or more [[arc]] tables, not []",)),
    ("arc", "arc = [1, 2]", ("arc must be one or more [[arc]] tables",))])
def test_table_of_wrong_type_fails(tmp_path, table, line, parts):
    fails(without(tmp_path, table, line), *parts)


@pytest.mark.parametrize("old, new, parts", [
    ("{ isolation_cell_data_pin = true }", "true", ("pin A attributes must be a table",)),
    ("side  = { SLEEP = 0 }", "side  = 0", ("arc A-X side must be a table",)),
    ("side  = { SLEEP = 0 }", "side  = { SLEEP = 2 }", ("arc A-X side state SLEEP must be 0 or 1",)),
    ("side  = { SLEEP = 0 }", "side  = { SLEEP = false }", ("side state SLEEP must be 0 or 1",)),
    ("floor = 1.20", 'floor = "1.20"', ("[law] floor must be a number",)),
    ('main_rail        = true', 'main_rail        = "yes"', ("pg_pin VPWR main_rail must be true",)),
    ('related_power_pin  = "VPWR"', 'related_power_pin  = ["VPWR"]',
     ("pin A related_power_pin must be a string",)),
    ('related_bias_pin = "VPB"', 'related_bias_pin = 3', ("pg_pin VPWR related_bias_pin must be",)),
    ('function            = "(A&!SLEEP)"', "function            = 1", ("pin X function must be",)),
    ('from  = "A"', "from  = 1", ("arc 1 from must be a string",)),
    (f'name          = "{ISOBUFSRC}"', "name          = 3", ("name must be a string, not 3",)),
    (FOOTPRINT, FOOTPRINT + 'netlist = "VGND"\n', ("[netlist] must be a table",)),
    ('ports         = ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]', 'ports         = "A"',
     ("ports must be a list of names",)),
    ('ports         = ["A", "SLEEP", ', 'ports         = [["A"], "SLEEP", ', ("ports must be a list",))])
def test_value_of_wrong_type_fails(tmp_path, old, new, parts):
    fails(edited(tmp_path, old, new), *parts)


VERILOG_PORTS = 'verilog_ports = ["X", "SLEEP", "A", "VPWR", "VGND", "VPB", "VNB"]'


@pytest.mark.parametrize("new, parts", [
    ('verilog_ports = "X"', ("verilog_ports must be a list of names",)),
    ('verilog_ports = ["X", "SLEEP", "A", "VPWR", "VGND", "VPB"]', ("are not the ports",)),
    ('verilog_ports = ["X", "SLEEP", "A", "VPWR", "VGND", "VPB", "VPB"]', ("are not the ports",)),
    ('verilog_ports = ["X", "SLEEP", "VPWR", "A", "VGND", "VPB", "VNB"]',
     ("put a power port before a signal port",))])
def test_garbled_verilog_ports_fail(tmp_path, new, parts):
    fails(edited(tmp_path, VERILOG_PORTS, new), *parts)


def test_missing_verilog_ports_fail(tmp_path):
    fails(edited(tmp_path, VERILOG_PORTS + "\n", ""), "the top level has no verilog_ports")


@pytest.mark.parametrize("old, new, parts", [
    ('join = { "a_424_82#" = "VGND" }', "join = 3", ("[netlist] join must be a table",)),
    ('join = { "a_424_82#" = "VGND" }', 'join = { "a_424_82#" = 0 }',
     ("[netlist] join of a_424_82# must be a string",))])
def test_garbled_join_fails(tmp_path, old, new, parts):
    fails(edited(tmp_path, old, new, LSBUF), *parts)


# ------------------------------------------------------------------
# Output and input keys
# ------------------------------------------------------------------

def test_output_without_power_down_function_fails(tmp_path):
    path = edited(tmp_path, 'power_down_function = "(!VPWR+VGND)"\n', "")
    fails(path, "output X has no power_down_function")


def test_output_with_empty_power_down_function_fails(tmp_path):
    path = edited(tmp_path, 'power_down_function = "(!VPWR+VGND)"', 'power_down_function = ""')
    fails(path, "output X has no power_down_function")


@pytest.mark.parametrize("key", ["function", "power_down_function"])
def test_input_with_output_key_fails(tmp_path, key):
    path = edited(tmp_path, 'related_ground_pin = "VGND"',
                  f'related_ground_pin = "VGND"\n{key} = "(A)"')
    fails(path, f"input A has {key}, which only an output takes")


def test_output_with_pin_attributes_fails(tmp_path):
    path = edited(tmp_path, 'related_ground_pin  = "VGND"',
                  'related_ground_pin  = "VGND"\nattributes = { isolation_cell_data_pin = true }')
    fails(path, "output X has attributes, which only an input takes")


def test_arc_to_no_pin_names_the_arc(tmp_path):
    path = edited(tmp_path, 'to    = "X"', 'to    = "Y"')
    fails(path, "arc A-Y ends at Y, which is no output")

# ------------------------------------------------------------------
# test_verilog.py : Verilog models, guards and the committed views
# ------------------------------------------------------------------

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import pytest

from gridrail.checks import guards
from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.cells import load_cells
from gridrail.kit.corners import parse_corner
from gridrail.results import (LEFT_OUT, WRITTEN, ArcRecord, CellRecord, EdgeTable, Verdict,
                              cell_results_path, cell_results_text, read_corner_results)
from gridrail.views import verilog

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases" / "verilog"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT      = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"
CELLS    = load_cells(ROOT / "cells")
BY_NAME  = {cell.name: cell for cell in CELLS}
CORNER   = parse_corner("tt_025C_1v80_1v20")
VIEWS    = ("tt_025C_1v80_1v20", "tt_025C_1v80_1v20_ka1v40")
HEADER   = kit.read_header(kit.select_liberty("sky130A", "tt", 25.0, 1.8, PDK_ROOT))

ISOBUFSRC = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
LSBUF     = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
REFERENCE = (0.1224745, 0.0112811)
COMMAND   = "gridrail views --corner tt_025C_1v80_1v20"


def written_by(text: str) -> str:
    """The command a committed header names, on the line after 'by the command'."""
    lines = text.splitlines()
    place = next(number for number, line in enumerate(lines) if line.endswith("by the command"))
    return lines[place + 1].lstrip("/# ")


def table(offset: float) -> EdgeTable:
    """A 3 by 3 table whose entries all differ; the reference point is its centre."""
    index_1, index_2 = [0.01, REFERENCE[0], 1.5], [0.0005, REFERENCE[1], 0.13]
    return EdgeTable(index_1, index_2,
                     [[offset + x + 10 * y for y in index_2] for x in index_1],
                     [[0.5 * offset + x + 20 * y for y in index_2] for x in index_1])


def record(cell, number: int = 0) -> CellRecord:
    """Results of a cell with every arc's rise and fall apart."""
    arcs = [ArcRecord(arc.related, arc.output, arc.sense, REFERENCE,
                      {"rise": table(0.1 + number + 0.3 * position),
                       "fall": table(0.2 + number + 0.3 * position)}, Verdict(WRITTEN))
            for position, arc in enumerate(cell.arcs)]
    return CellRecord(cell.name, CORNER, HEADER, 10.0,
                      {pin.name: {"rise": 0.002, "fall": 0.0019} for pin in cell.inputs},
                      arcs, Verdict(WRITTEN))


def records() -> list[CellRecord]:
    return [record(cell, number) for number, cell in enumerate(CELLS)]


def module_text(text: str, name: str) -> str:
    match = re.search(rf"`celldefine\nmodule {name} \(.*?`endcelldefine\n", text, re.DOTALL)
    assert match, f"no module {name}"
    return match.group()


def left_out(found: list[CellRecord], name: str, reason: str) -> list[CellRecord]:
    return [CellRecord(each.cell, each.corner, None, None, {}, [], Verdict(LEFT_OUT, reason))
            if each.cell == name else each for each in found]


# ------------------------------------------------------------------
# Modules
# ------------------------------------------------------------------

def test_module_equals_the_committed_expected_file():
    text = verilog.render(records(), BY_NAME, COMMAND)
    assert module_text(text, ISOBUFSRC) == (CASES / "isobufsrc_4_module.v").read_text()


def test_path_delays_are_the_reference_delays_by_output_edge():
    found = records()
    text = verilog.render(found, BY_NAME, COMMAND)
    arc = next(each for each in found if each.cell == ISOBUFSRC).arcs[1]
    rise, fall = arc.reference_delay("rise"), arc.reference_delay("fall")
    assert rise != fall
    assert (f"(SLEEP -=> X) = ({verilog.path_delay(rise)},{verilog.path_delay(fall)});"
            in module_text(text, ISOBUFSRC))


def test_header_names_corner_rails_and_points():
    text = verilog.render(records(), BY_NAME, COMMAND)
    head = text.split("`define")[0]
    assert "Verilog models at tt_025C_1v80_1v20" in head
    assert re.search(r"//   LOWLVPWR +1\.20 V", head)
    assert re.search(r"//   KAPWR +1\.80 V", head)
    assert re.search(rf"//   {ISOBUFSRC} +SLEEP-X +fall +0\.1224745 +0\.0112811 +", head)
    assert "No cell is left out at this corner." in head
    assert all(f"`define {cell.name.upper()}_V\n" in text for cell in CELLS)
    assert "`ifndef" not in text


@pytest.mark.parametrize("corner, marked", [("tt_125C_1v80_1v20", False),
                                             ("tt_150C_1v80_1v20", True)])
def test_header_marks_a_temperature_past_the_models_in_one_line(corner, marked):
    found = [dataclasses.replace(each, corner=parse_corner(corner)) for each in records()]
    head = verilog.render(found, BY_NAME, COMMAND).split("`define")[0]
    lines = [line for line in head.splitlines() if "extrapolated" in line]
    if marked:
        assert lines == ["// 150 C lies outside the models' -40 C to 125 C, so every value "
                         "here is extrapolated."]
    else:
        assert lines == []


def test_left_out_cell_is_a_module_that_stops():
    reason = 'VPWR 1.00 V lies outside its "declared" range'
    text = verilog.render(left_out(records(), LSBUF, reason), BY_NAME, COMMAND)
    module = module_text(text, LSBUF)
    assert (f'initial $fatal(1, "{LSBUF} is left out at corner tt_025C_1v80_1v20: '
            'VPWR 1.00 V lies outside its \\"declared\\" range");') in module
    assert "specify" not in module and "assign" not in module
    assert re.search(rf"//   {LSBUF} +VPWR 1\.00 V", text)
    assert f"`define {LSBUF.upper()}_V" in text


def test_left_out_arc_is_absent_and_named():
    found = records()
    isobufsrc = next(each for each in found if each.cell == ISOBUFSRC)
    isobufsrc.arcs[1] = dataclasses.replace(isobufsrc.arcs[1],
                                            verdict=Verdict(LEFT_OUT, "delay misses", 0.003))
    text = verilog.render(found, BY_NAME, COMMAND)
    assert "(SLEEP -=> X)" not in module_text(text, ISOBUFSRC)
    assert "(A +=> X)" in module_text(text, ISOBUFSRC)
    assert re.search(rf"//   {ISOBUFSRC} +SLEEP-X +delay misses", text)
    assert not re.search(rf"//   {ISOBUFSRC} +SLEEP-X +rise", text)


def test_results_of_two_corners_fail():
    found = records()
    found[1] = dataclasses.replace(found[1], corner=parse_corner("tt_025C_1v80"))
    with pytest.raises(GridrailError, match="cannot share a view"):
        verilog.render(found, BY_NAME, COMMAND)


def test_cell_without_description_fails():
    with pytest.raises(GridrailError, match="no cell description"):
        verilog.render(records(), {ISOBUFSRC: BY_NAME[ISOBUFSRC]}, COMMAND)


# ------------------------------------------------------------------
# Kit conventions
# ------------------------------------------------------------------

def kit_port_lists(name: str) -> list[list[str]]:
    """Port lists of every module of the cell in the kit's Verilog."""
    text = KIT.read_text()
    return [re.findall(r"\w+", match) for match in
            re.findall(rf"^module {name} \(\n(.*?)\);", text, re.MULTILINE | re.DOTALL)]


@pytest.mark.parametrize("cell", CELLS, ids=[cell.name for cell in CELLS])
def test_port_order_is_the_kits(cell):
    lists = kit_port_lists(cell.name)
    signals = [port for port in cell.verilog_ports
               if port not in {pg_pin.name for pg_pin in cell.pg_pins}]
    assert lists
    assert all(ports in (list(cell.verilog_ports), signals) for ports in lists)
    assert list(cell.verilog_ports) in lists and signals in lists


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_view_compiles_and_plays_in_icarus(tmp_path, defines):
    view = tmp_path / "gridrail_cells.v"
    view.write_text(verilog.render(records(), BY_NAME, COMMAND))
    bench = tmp_path / "bench.v"
    bench.write_text("`timescale 1ns / 1ps\nmodule bench;\n    reg A = 0, SLEEP = 0;\n"
                     "    wire X;\n    realtime start;\n"
                     f"    {ISOBUFSRC} dut (.X(X), .SLEEP(SLEEP), .A(A));\n"
                     "    initial begin\n        #10 A = 1; start = $realtime;\n"
                     '        @(X) $display("rise %0.3f", $realtime - start);\n'
                     "        #10 $finish;\n    end\nendmodule\n")
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-gspecify", "-Ttyp", *defines, "-s", "bench", "-o",
                    str(compiled), str(view), str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True,
                            check=True).stdout
    arc = next(each for each in records() if each.cell == ISOBUFSRC).arcs[0]
    assert f"rise {round(arc.reference_delay('rise'), 3):.3f}" in output


# ------------------------------------------------------------------
# Guards beside the kit
# ------------------------------------------------------------------

def stored(build: Path, found: list[CellRecord]) -> None:
    for each in found:
        path = cell_results_path(build, CORNER.name, each.cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(cell_results_text(each, "test"))


def test_guard_check_passes_on_the_kit(tmp_path):
    stored(tmp_path, records())
    guards.check_guards(CELLS, CORNER.name, tmp_path, PDK_ROOT, LSBUF)
    assert "is left out at corner" in (tmp_path / "check-specify" / CORNER.name / "guard" /
                                       "views" / CORNER.name / "gridrail_cells.v").read_text()


STOP = f"{LSBUF} is left out at corner tt_025C_1v80_1v20: {guards.REASON}"


@pytest.mark.parametrize("status, output, message", [
    (1, f"FATAL: view.v:204: {STOP}\n       Time: 0  Scope: gridrail_guard.dut\n", None),
    (0, f"FATAL: view.v:204: {STOP}\n", "exited 0"),
    (1, "FATAL: view.v:204: another stop\n", "without the stop"),
    (1, "", "without the stop"),
    (0, "gridrail-guard ran past time 0\n", "did not stop")])
def test_stop_judgement(status, output, message):
    if message is None:
        guards.judge_stop(status, output, STOP, "test")
    else:
        with pytest.raises(GridrailError, match=message):
            guards.judge_stop(status, output, STOP, "test")


def duplicates(names) -> str:
    return "".join(f"view.v:5: error: Module {name} was already declared here: kit.v:1\n"
                   for name in names)


@pytest.mark.parametrize("status, names, message", [
    (4, [cell.name for cell in CELLS], None),
    (0, [cell.name for cell in CELLS], "without an error"),
    (4, [cell.name for cell in CELLS[1:]], "without the duplicate-module error of"),
    (1, [], "without the duplicate-module error of")])
def test_duplicate_judgement(status, names, message):
    modules = [cell.name for cell in CELLS]
    if message is None:
        guards.judge_duplicates(status, duplicates(names), modules, "test")
    else:
        with pytest.raises(GridrailError, match=message):
            guards.judge_duplicates(status, duplicates(names), modules, "test")


# ------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------

@pytest.mark.parametrize("corner", VIEWS)
def test_rebuilt_view_equals_the_committed_one(corner):
    # The results are those of the build that make test has just run.
    found = read_corner_results(ROOT / "build", corner, [cell.name for cell in CELLS])
    committed = (ROOT / "views" / corner / "gridrail_cells.v").read_text()
    assert verilog.render(found, BY_NAME, written_by(committed)) == committed


def test_cell_with_every_arc_left_out_has_no_specify_and_reads(tmp_path):
    from gridrail.checks.checkspecify import read_view
    found = records()
    isobufsrc = next(each for each in found if each.cell == ISOBUFSRC)
    isobufsrc.arcs = [dataclasses.replace(arc, verdict=Verdict(LEFT_OUT, "delay misses", 0.003))
                      for arc in isobufsrc.arcs]
    view = tmp_path / "gridrail_cells.v"
    view.write_text(verilog.render(found, BY_NAME, COMMAND))
    assert "specify" not in module_text(view.read_text(), ISOBUFSRC)
    read = read_view(view)
    assert read.modules[ISOBUFSRC].paths == [] and not read.modules[ISOBUFSRC].fatal
    assert set(read.arcs_out) == {(ISOBUFSRC, "A-X"), (ISOBUFSRC, "SLEEP-X")}

# ------------------------------------------------------------------
# test_checkmap.py : check-map judgement and real Yosys runs
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gridrail.checks.checkmap import (ABC_ALLOWED, check_corner, judge_areas, judge_log,
                                      remove_cells, write_kit_copy)
from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.cells import load_cells
from gridrail.kit.corners import parse_corner
from gridrail.measure.tables import Grid
from gridrail.results import ArcResult, CellResult
from gridrail.views.liberty import render
from gridrail.views.library import cell_record, library_path

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases" / "checkmap"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CORNER   = parse_corner("tt_025C_1v80")
CELLS    = load_cells(ROOT / "cells")
NAMES    = [cell.name for cell in CELLS]
TOP      = "gridrail_crossing"
WHERE    = "check-map case"

# Axes of clkbufkapwr_1's tables in the kit, 7 by 7; a refined slew axis
# gains two midpoints.
SLEWS   = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5]
LOADS   = [0.0005, 0.0012647, 0.0031988, 0.0080911, 0.0204652, 0.0517641, 0.1309304]
REFINED = sorted(SLEWS + [0.0878037, 0.2023927])


# ------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------

def grid(slews: list[float]) -> Grid:
    result = Grid(index_1=list(slews), index_2=list(LOADS))
    for slew in slews:
        for load in LOADS:
            result.measured[(slew, load)] = {"delay": 0.05 + 0.2 * slew + 4.0 * load,
                                             "transition": 0.03 + 0.5 * slew + 8.0 * load}
    return result


def refined_library() -> str:
    """The five cells with the first arc's rising tables 9 by 7, the rest 7 by 7."""
    path = kit.select_liberty("sky130A", CORNER.process, CORNER.temperature, CORNER.vpwr,
                              PDK_ROOT)
    header = kit.read_header(path)
    results = []
    for cell in CELLS:
        result = CellResult(cell=cell, corner=CORNER, header=header,
                            area=kit.read_area("sky130A", cell.name, PDK_ROOT))
        for number, arc in enumerate(cell.arcs):
            rise = REFINED if number == 0 else SLEWS
            result.arcs.append(ArcResult(arc=arc, grids={"rise": grid(rise),
                                                         "fall": grid(SLEWS)},
                                         reference=(SLEWS[0], LOADS[0])))
        for pin in cell.inputs:
            result.capacitance[pin.name] = {"rise": 0.0021, "fall": 0.0019}
        results.append(result)
    return render([cell_record(result) for result in results],
                  {cell.name: cell for cell in CELLS})


def forced_to_seven(text: str) -> str:
    """The same library with every table pointing at the 7 by 7 template."""
    text = re.sub(r'    lu_table_template \("del_1_9_7"\) \{\n(?:        .*\n)*?    \}\n', "", text)
    return text.replace('("del_1_9_7")', '("del_1_7_7")')


@pytest.fixture(scope="module")
def library_text() -> str:
    return refined_library()


def build_with(tmp_path: Path, text: str) -> Path:
    path = library_path(tmp_path, CORNER)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


# ------------------------------------------------------------------
# Log judgement
# ------------------------------------------------------------------

def test_clean_log_passes():
    assert judge_log((CASES / "clean.out").read_text(), 0, WHERE) == 9


# Logs of real check-map runs on an output left undriven, on the refined
# library forced onto del_1_7_7, on a design with no gate for abc, and on
# a kit copy without fa_1, where abc counts 8 multi-output cells.
@pytest.mark.parametrize("case, reason", [
    ("yosys_warning.out",     "Yosys warning: Warning: Wire gridrail_crossing"),
    ("assertion.out",         "abc assertion"),
    ("no_abc_results.out",    "no 'ABC RESULTS:' line"),
    ("third_abc_warning.out", "abc message outside the two allowed warnings"),
])
def test_faulty_log_fails(case, reason):
    with pytest.raises(GridrailError, match=re.escape(reason)):
        judge_log((CASES / case).read_text(), 0, WHERE)


@pytest.mark.parametrize("line", [
    'ABC: Warning: Detected 10 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").',
    'ABC: Warning: The network is combinational.',
    'ABC: Error: the library has no inverter.',
])
def test_near_miss_of_an_allowed_warning_fails(line):
    text = (CASES / "clean.out").read_text() + line + "\n"
    with pytest.raises(GridrailError, match="outside the two allowed"):
        judge_log(text, 0, WHERE)


def test_allowed_warnings_are_the_ones_of_a_real_run():
    clean = (CASES / "clean.out").read_text().splitlines()
    assert all(line in clean for line in ABC_ALLOWED)


def test_non_zero_exit_fails_on_a_clean_log():
    with pytest.raises(GridrailError, match="exited with status 1"):
        judge_log((CASES / "clean.out").read_text(), 1, WHERE)


# ------------------------------------------------------------------
# Area judgement
# ------------------------------------------------------------------

# Areas as the kit's LEF gives them and gridrail writes them.
WRITTEN = {
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_1":             3.7536,
    "sky130_fd_sc_hd__lpflow_inputiso1n_1":              7.5072,
    "sky130_fd_sc_hd__lpflow_isobufsrc_4":              13.7632,
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1": 35.0336,
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4":       40.0384,
}


def test_written_areas_pass():
    assert judge_areas(WRITTEN, CASES / "area", TOP, WHERE) == 9


@pytest.mark.parametrize("step, passes", [(1.5e-7, True), (2e-7, False), (-2e-7, False)])
def test_area_just_inside_and_past_half_the_printed_step(step, passes):
    # Three isobufsrc_4 put three steps into the sum, against 5e-7.
    written = dict(WRITTEN, sky130_fd_sc_hd__lpflow_isobufsrc_4=13.7632 + step)
    if passes:
        judge_areas(written, CASES / "area", TOP, WHERE)
    else:
        with pytest.raises(GridrailError, match="isobufsrc_4 take 41.289600 um2"):
            judge_areas(written, CASES / "area", TOP, WHERE)


def test_area_of_a_cell_missing_from_the_design_fails(tmp_path):
    shutil.copytree(CASES / "area", tmp_path / "area")
    report = tmp_path / "area" / "sky130_fd_sc_hd__lpflow_inputiso1n_1.json"
    report.write_text(report.read_text().replace('"num_cells":         1', '"num_cells":         0')
                      .replace('"sky130_fd_sc_hd__lpflow_inputiso1n_1": 1', ""))
    with pytest.raises(GridrailError, match="inputiso1n_1 of the written library is not"):
        judge_areas(WRITTEN, tmp_path / "area", TOP, WHERE)


def test_missing_or_garbled_area_report_fails(tmp_path):
    shutil.copytree(CASES / "area", tmp_path / "area")
    report = tmp_path / "area" / "sky130_fd_sc_hd__lpflow_clkbufkapwr_1.json"
    report.write_text(report.read_text()[:200])
    with pytest.raises(GridrailError, match="does not read as stat -json"):
        judge_areas(WRITTEN, tmp_path / "area", TOP, WHERE)
    report.unlink()
    with pytest.raises(GridrailError, match="cannot be read"):
        judge_areas(WRITTEN, tmp_path / "area", TOP, WHERE)


# ------------------------------------------------------------------
# Kit copy
# ------------------------------------------------------------------

def test_whole_cell_groups_are_removed(tmp_path):
    kept = tmp_path / "kept.lib"
    others = write_kit_copy(CASES / "three_cells.lib",
                            ["sky130_fd_sc_hd__lpflow_isobufsrc_4"], kept)
    assert others == ["sky130_fd_sc_hd__lpflow_isobufsrc_1"]
    text = kept.read_text()
    assert "isobufsrc_4" not in text
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in text
    assert text.rstrip().endswith("}")
    assert text.count("{") == text.count("}")


def test_absent_cell_fails():
    text = (CASES / "three_cells.lib").read_text()
    with pytest.raises(GridrailError, match="inputiso1n_1 stands 0 times"):
        remove_cells(text, ["sky130_fd_sc_hd__lpflow_inputiso1n_1"], Path("three_cells.lib"))


def test_open_cell_group_fails():
    # Without its last two braces the file leaves the last cell open.
    text = (CASES / "three_cells.lib").read_text()
    text = text[:text.rindex("}")]
    text = text[:text.rindex("}")]
    with pytest.raises(GridrailError, match="isobufsrc_4: group is not closed"):
        remove_cells(text, ["sky130_fd_sc_hd__lpflow_isobufsrc_4"], Path("three_cells.lib"))


def test_cell_standing_twice_fails():
    text = (CASES / "three_cells.lib").read_text()
    text = text.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__lpflow_isobufsrc_4")
    with pytest.raises(GridrailError, match="stands 2 times"):
        remove_cells(text, ["sky130_fd_sc_hd__lpflow_isobufsrc_4"], Path("three_cells.lib"))


# ------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------

def test_missing_library_fails(tmp_path):
    with pytest.raises(GridrailError, match="^no library .*gridrail__tt_025C_1v80.lib"):
        check_corner(CORNER, tmp_path, PDK_ROOT, NAMES)


def test_missing_design_fails(tmp_path, library_text):
    build = build_with(tmp_path, library_text)
    with pytest.raises(GridrailError, match="design .*absent.v does not exist"):
        check_corner(CORNER, build, PDK_ROOT, NAMES, design=tmp_path / "absent.v")


def test_missing_yosys_fails(tmp_path, library_text, monkeypatch):
    build = build_with(tmp_path, library_text)
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(GridrailError, match="yosys is not on PATH"):
        check_corner(CORNER, build, PDK_ROOT, NAMES)


def test_yosys_gets_a_short_temporary_folder(tmp_path, library_text, monkeypatch):
    # a build folder deep enough that a TMPDIR inside it would pass 45 characters
    deep = tmp_path / ("deep-folder-" * 4)
    deep.mkdir()
    build = build_with(deep, library_text)
    monkeypatch.setenv("PATH", f"{CASES.parent / 'fake_yosys'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("TMPDIR", str(deep))
    with pytest.raises(GridrailError, match="yosys exited with status 3"):
        check_corner(CORNER, build, PDK_ROOT, NAMES)
    lines = (deep / "checkmap" / "tt_025C_1v80" / "yosys.log").read_text().splitlines()
    temporary = lines[0].removeprefix("TMPDIR=")
    assert temporary.startswith("/tmp/gridrail-map-") and len(temporary) < 45
    assert lines[1] == "TMPDIR exists"
    assert not Path(temporary).exists()


def test_command_prints_fail_and_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gridrail", "--build", str(tmp_path),
                             "check-map", "--corner", "tt_025C_1v80"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.startswith("FAIL tt_025C_1v80: no library")
    assert "check-map: 1 of 1 corners failed, first tt_025C_1v80: no library" in result.stderr


# ------------------------------------------------------------------
# Real Yosys runs
# ------------------------------------------------------------------

def test_refined_library_maps(tmp_path, library_text):
    assert "del_1_9_7" in library_text
    summary = check_corner(CORNER, build_with(tmp_path, library_text), PDK_ROOT, NAMES)
    assert summary.startswith("tt_025C_1v80: 9 instances of 5 written cells")
    script = (tmp_path / "checkmap" / "tt_025C_1v80" / "map.ys").read_text()
    assert "-dont_use sky130_fd_sc_hd__lpflow_isobufsrc_1 " in script
    assert "-dont_use sky130_fd_sc_hd__lpflow_isobufsrc_4 " not in script


def test_library_on_one_seven_by_seven_template_fails(tmp_path, library_text):
    forced = forced_to_seven(library_text)
    assert "del_1_9_7" not in forced
    build = build_with(tmp_path, forced)
    log = tmp_path / "checkmap" / "tt_025C_1v80" / "yosys.log"
    with pytest.raises(GridrailError, match=f"log {log}: abc assertion"):
        check_corner(CORNER, build, PDK_ROOT, NAMES)


def test_library_without_a_design_cell_fails(tmp_path, library_text):
    # The kit copy lacks the cell too, so Yosys cannot take the kit's.
    start = library_text.index('    cell ("sky130_fd_sc_hd__lpflow_inputiso1n_1")')
    end = library_text.index('    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_4")')
    build = build_with(tmp_path, library_text[:start] + library_text[end:])
    with pytest.raises(GridrailError, match="inputiso1n_1' referenced in module"):
        check_corner(CORNER, build, PDK_ROOT, NAMES)

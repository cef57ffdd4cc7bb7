# ------------------------------------------------------------------
# test_sdf.py : SDF through OpenSTA and its companion header
# ------------------------------------------------------------------

import math
import os
import shutil
from pathlib import Path

import pytest

from gridrail import cli, sdf, sta
from gridrail.cells import load_cells
from gridrail.corners import parse_corner
from gridrail.errors import GridrailError
from gridrail.library import merge_corner
from gridrail.results import (LEFT_OUT, CellRecord, Verdict, cell_results_path,
                              cell_results_text)

ROOT     = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB  = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS    = load_cells(ROOT / "cells")
CORNER   = parse_corner("tt_025C_1v80_1v20")
LSBUF    = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
PATHS    = Path("tests/cases/design/gridrail_paths.v")
KIT_GATE = Path("tests/cases/design/gridrail_kit_gate.v")
REASON   = "left out in a copy of the results for test_sdf"
COMMAND  = "gridrail views --corner tt_025C_1v80_1v20 --design tests/cases/design/gridrail_paths.v"


# ------------------------------------------------------------------
# Project copies
# ------------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A folder with the designs and the corner's per-cell Liberty and
    results of the build that make test has just run, as the working
    folder, so that every path is written as make writes it."""
    for design in (PATHS, KIT_GATE):
        (tmp_path / design).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / design, tmp_path / design)
    for part in ("cells", "results"):
        shutil.copytree(ROOT / "build" / part / CORNER.name,
                        tmp_path / "build" / part / CORNER.name)
    monkeypatch.chdir(tmp_path)
    return Path("build")


def without(build: Path, cell: str, verdict: bool) -> None:
    """The corner's library rebuilt without a cell, with its results left out or kept."""
    (build / "cells" / CORNER.name / f"{cell}.lib").unlink()
    if verdict:
        record = CellRecord(cell, CORNER, None, None, {}, [], Verdict(LEFT_OUT, REASON))
        cell_results_path(build, CORNER.name, cell).write_text(
            cell_results_text(record, "test_sdf"))
    merge_corner(CORNER, build)


def written_by(text: str) -> str:
    """The command a committed header names, on the line after 'by the command'."""
    lines = text.splitlines()
    place = next(number for number, line in enumerate(lines) if line.endswith("by the command"))
    return lines[place + 1].lstrip("/# ")


def write(build: Path, design: Path = PATHS, libraries: tuple = (),
          command: str = COMMAND) -> tuple[Path, Path]:
    return sdf.write_sdf(CELLS, CORNER, build, design, None, list(libraries), sdf.SLEW_NS,
                         sdf.LOAD_PF, command)


# ------------------------------------------------------------------
# The committed SDF
# ------------------------------------------------------------------

def test_rebuilt_sdf_and_header_equal_the_committed_ones(project):
    merge_corner(CORNER, project)
    header  = ROOT / "views" / CORNER.name / sdf.header_path(project, CORNER.name, "gridrail_paths",
                                                             sdf.SLEW_NS, sdf.LOAD_PF).name
    written = write(project, command=written_by(header.read_text()))
    for path in written:
        committed = ROOT / "views" / CORNER.name / path.name
        assert path.read_text() == committed.read_text(), f"{path.name} differs from views/"


def test_sdf_has_typical_values_and_no_date(project):
    merge_corner(CORNER, project)
    text = write(project)[0].read_text()
    assert "(DATE" not in text
    assert '(INSTANCE shifter)' in text and "(IOPATH A X (" in text
    for line in text.splitlines():
        if "(IOPATH" in line:
            assert "::" not in line, line


def test_header_names_rails_slew_load_and_libraries(project):
    merge_corner(CORNER, project)
    header = write(project)[1].read_text()
    assert "LOWLVPWR  1.20 V" in header and "KAPWR     1.80 V" in header
    assert "input slew   0.1 ns" in header and "output load  0.01 pF" in header
    assert "library    build/lib/tt_025C_1v80_1v20/gridrail__tt_025C_1v80_1v20.lib\n" \
           "instances  clamp isolator keeper shifter tap\n" in header
    assert "No cell is left out at this corner." in header


@pytest.mark.parametrize("corner, marked", [("tt_125C_1v80_1v20", False),
                                             ("tt_150C_1v80_1v20", True)])
def test_header_marks_a_temperature_past_the_models_in_one_line(corner, marked):
    corner  = parse_corner(corner)
    records = {cell.name: CellRecord(cell.name, corner, None, None, {}, [],
                                     Verdict(LEFT_OUT, REASON)) for cell in CELLS}
    text = sdf.header_text("top", corner, PATHS, "top", sdf.SLEW_NS, sdf.LOAD_PF, [],
                           sta.Report(), records, COMMAND)
    lines = [line for line in text.splitlines() if "extrapolated" in line]
    assert lines == (["# 150 C lies outside the models' -40 C to 125 C, so every value here "
                      "is extrapolated."] if marked else [])


def test_file_name_states_slew_and_load():
    path = sdf.sdf_path(Path("build"), CORNER.name, "gridrail_paths", 0.1224745, 0.005)
    assert path.name == "gridrail_paths_slew_0.1224745ns_load_0.005pF.sdf"
    assert sdf.header_path(Path("build"), CORNER.name, "top", 0.1, 0.01).name == \
        "top_slew_0.1ns_load_0.01pF.header"


# ------------------------------------------------------------------
# Instances gridrail cannot time
# ------------------------------------------------------------------

@pytest.mark.parametrize("libraries", [(), (KIT_LIB,)], ids=["alone", "with the kit's library"])
def test_left_out_cell_stops_naming_the_instance(project, libraries):
    without(project, LSBUF, verdict=True)
    with pytest.raises(GridrailError, match=f"instance shifter: cell {LSBUF} is left out at "
                                            f"corner {CORNER.name}: {REASON}"):
        write(project, libraries=libraries)


def test_library_lacking_a_written_cell_stops_on_the_black_box(project):
    without(project, LSBUF, verdict=False)
    with pytest.raises(GridrailError, match=f"instance shifter: OpenSTA made a black box of "
                                            f"cell {LSBUF}"):
        write(project)


def test_cell_timed_by_another_library_stops(project):
    without(project, LSBUF, verdict=False)
    with pytest.raises(GridrailError, match=f"instance shifter: cell {LSBUF} is timed by "
                                            f"{KIT_LIB}, not by gridrail's library"):
        write(project, libraries=(KIT_LIB,))


def test_failed_run_keeps_the_earlier_sdf(project):
    merge_corner(CORNER, project)
    written = write(project)
    before = [path.read_text() for path in written]
    without(project, LSBUF, verdict=True)
    with pytest.raises(GridrailError):
        write(project)
    assert [path.read_text() for path in written] == before


# ------------------------------------------------------------------
# A design with a kit gate
# ------------------------------------------------------------------

def test_kit_gate_timed_by_its_library_is_named_in_the_header(project):
    merge_corner(CORNER, project)
    written, header = write(project, KIT_GATE, (KIT_LIB,))
    text = header.read_text()
    assert "instances  isolator shifter\n" in text
    assert f"library    {KIT_LIB}\ninstances  gate\n" in text
    assert "does\n# not judge whether the voltage of a library named with --liberty" in text
    assert '(CELLTYPE "sky130_fd_sc_hd__nand2_1")\n  (INSTANCE gate)' in written.read_text()


def test_kit_gate_without_its_library_stops_naming_it(project):
    merge_corner(CORNER, project)
    with pytest.raises(GridrailError, match="instance gate: OpenSTA made a black box of cell "
                                            "sky130_fd_sc_hd__nand2_1"):
        write(project, KIT_GATE)


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

@pytest.mark.parametrize("slew, load", [(0.0, 0.01), (-0.1, 0.01), (0.1, math.nan),
                                        (0.1, math.inf), (True, 0.01), ("0.1", 0.01)])
def test_stated_slew_and_load_must_be_positive_numbers(slew, load):
    with pytest.raises(GridrailError, match="is not a positive number"):
        sdf.stated(slew, load)


def test_missing_design_and_library_fail_by_name(project):
    merge_corner(CORNER, project)
    with pytest.raises(GridrailError, match="design nowhere.v: no such file"):
        write(project, Path("nowhere.v"))
    with pytest.raises(GridrailError, match="library nokit.lib: no such file"):
        write(project, PATHS, (Path("nokit.lib"),))


def test_date_line_is_dropped_once():
    text = '(DELAYFILE\n (SDFVERSION "3.0")\n (DATE "Sun Dec 20 16:59:20 2026")\n)\n'
    assert sdf.drop_date(text, "x") == '(DELAYFILE\n (SDFVERSION "3.0")\n)\n'
    assert sdf.drop_date('(DELAYFILE\n)\n', "x") == '(DELAYFILE\n)\n'
    with pytest.raises(GridrailError, match="2 DATE lines"):
        sdf.drop_date(text.replace(")\n)", ")\n (DATE \"x\")\n)"), "x")


def test_design_options_need_a_design(capsys):
    status = cli.main(["views", "--corner", CORNER.name, "--top", "gridrail_paths"])
    assert status == 1
    assert "--top applies only with --design" in capsys.readouterr().err


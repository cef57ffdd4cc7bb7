# ------------------------------------------------------------------
# test_sdf.py : SDF through OpenSTA and its companion header
# ------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gridrail import cli
from gridrail.checks.icarus import programs
from gridrail.errors import GridrailError
from gridrail.kit.cells import load_cells
from gridrail.kit.corners import parse_corner
from gridrail.results import (LEFT_OUT, CellRecord, Verdict, cell_results_path,
                              cell_results_text)
from gridrail.views import sdf, sta
from gridrail.views.library import merge_corner
from test_verilog import written_by

ROOT          = Path(__file__).resolve().parent.parent
PDK_ROOT      = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB       = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELLS         = load_cells(ROOT / "cells")
CORNER        = parse_corner("tt_025C_1v80_1v20")
LSBUF         = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
PATHS         = Path("tests/cases/design/gridrail_paths.v")
KIT_GATE      = Path("tests/cases/design/gridrail_kit_gate.v")
CLAMPED       = Path("tests/cases/design/gridrail_clamped.v")
KEYWORDS      = Path("tests/cases/design/gridrail_keywords.v")
CONDITION     = Path("tests/cases/design/gridrail_condition.v")
CONDITION_LIB = Path("tests/cases/sta/gridrail_condition.lib")
VIEW          = ROOT / "views" / CORNER.name / "gridrail_cells.v"
REASON        = "left out in a copy of the results for test_sdf"
COMMAND       = "gridrail views --corner tt_025C_1v80_1v20 --design tests/cases/design/gridrail_paths.v"


# ------------------------------------------------------------------
# Project copies
# ------------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A folder with the designs and the corner's per-cell Liberty and
    results of the build that make test has just run, as the working
    folder, so that every path is written as make writes it."""
    for design in (PATHS, KIT_GATE, CLAMPED, KEYWORDS, CONDITION, CONDITION_LIB):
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


def write(build: Path, design: Path = PATHS, libraries: tuple = (), slew: float = sdf.SLEW_NS,
          load: float = sdf.LOAD_PF, command: str = COMMAND) -> tuple[Path, Path]:
    return sdf.write_sdf(CELLS, CORNER, build, design, None, list(libraries), slew, load,
                         command)


def planted_files(build: Path, design: Path, slew: float, load: float) -> dict:
    """Earlier SDF and header of a slew and load, planted with text of their own."""
    top = sdf.top_module(design, None)
    files = {sdf.sdf_path(build, CORNER.name, top, slew, load):    b"(DELAYFILE)\n",
             sdf.header_path(build, CORNER.name, top, slew, load): b"# earlier header\n"}
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(text)
    return files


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



# ------------------------------------------------------------------
# Stated slew and load inside the tables
# ------------------------------------------------------------------

# Every table of the corner runs from 0.01 to 1.5 ns and from 0.0005 pF.
# The tap shifter's tables end at the least load, 0.128184 pF.
SLEW_FIRST, SLEW_LAST = 0.01, 1.5
LOAD_FIRST, LOAD_LAST = 0.0005, 0.128184
TAP = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"


@pytest.mark.parametrize("slew, load, refused", [
    (1.500001, sdf.LOAD_PF, "input slew 1.500001 ns lies outside 0.01 to 1.5 ns, the index_1 "
                            f"range of every written table of {LSBUF} at {CORNER.name}"),
    (0.009999, sdf.LOAD_PF, "input slew 0.009999 ns lies outside 0.01 to 1.5 ns"),
    (sdf.SLEW_NS, 0.1281841, "output load 0.1281841 pF lies outside 0.0005 to 0.128184 pF, "
                             f"the index_2 range of every written table of {TAP}"),
    (sdf.SLEW_NS, 0.0004999, "output load 0.0004999 pF lies outside 0.0005 to 0.549326 pF, "
                             f"the index_2 range of every written table of {LSBUF}"),
], ids=["slew past the last index", "slew below the first", "load past the last index",
        "load below the first"])
def test_slew_or_load_outside_the_tables_is_refused_keeping_the_old_files(project, slew, load,
                                                                          refused):
    merge_corner(CORNER, project)
    files = planted_files(project, CLAMPED, slew, load)
    with pytest.raises(GridrailError) as error:
        write(project, CLAMPED, slew=slew, load=load)
    assert refused in str(error.value)
    assert "where OpenSTA would extrapolate" in str(error.value)
    assert {path: path.read_bytes() for path in files} == files


def test_load_past_the_tap_alone_names_the_tap_alone(project):
    merge_corner(CORNER, project)
    with pytest.raises(GridrailError) as error:
        write(project, CLAMPED, load=0.1281841)
    lines = str(error.value).splitlines()
    assert len(lines) == 1 and TAP in lines[0]


@pytest.mark.parametrize("slew, load", [(SLEW_LAST, sdf.LOAD_PF), (SLEW_FIRST, sdf.LOAD_PF),
                                        (sdf.SLEW_NS, LOAD_LAST), (sdf.SLEW_NS, LOAD_FIRST),
                                        (SLEW_LAST, LOAD_LAST)],
                         ids=["last slew", "first slew", "last load", "first load", "both last"])
def test_slew_and_load_at_the_ends_of_the_index_are_written(project, slew, load):
    merge_corner(CORNER, project)
    written, header = write(project, CLAMPED, slew=slew, load=load)
    assert "(IOPATH A X (" in written.read_text()
    assert f"input slew   {slew:.7g} ns" in header.read_text()


def test_refused_slew_replaces_neither_the_view_nor_the_sdf(project, capsys):
    merge_corner(CORNER, project)
    files = planted_files(project, PATHS, 2.0, sdf.LOAD_PF)
    view = project / "views" / CORNER.name / "gridrail_cells.v"
    view.write_bytes(b"// earlier view\n")
    files[view] = view.read_bytes()
    status = cli.main(["--cells", str(ROOT / "cells"), "views", "--corner", CORNER.name,
                       "--design", str(PATHS), "--slew", "2"])
    assert status == 1
    assert "input slew 2 ns lies outside 0.01 to 1.5 ns" in capsys.readouterr().err
    assert {path: path.read_bytes() for path in files} == files


def test_in_range_negative_delay_stops_the_path_design(project):
    # isobufsrc_4's SLEEP to X fall table holds -0.0073 ns at 1.5 ns and
    # 0.0005 pF, so the path design is refused at the last slew index.
    merge_corner(CORNER, project)
    with pytest.raises(GridrailError, match=r"instance isolator: IOPATH SLEEP X fall delay "
                                            r"-0\.\d+ ns is negative"):
        write(project, PATHS, slew=SLEW_LAST)


@pytest.mark.xfail(strict=True, reason="isobufsrc_4's SLEEP to X fall table holds -0.0073 ns "
                   "at 1.5 ns and 0.0005 pF, so the path design's SDF at the last slew index "
                   "holds a negative delay and views stops")
def test_path_design_at_the_last_slew_index_is_written(project):
    merge_corner(CORNER, project)
    written, _ = write(project, PATHS, slew=SLEW_LAST)
    assert "(INSTANCE isolator)" in written.read_text()


# ------------------------------------------------------------------
# Negative and non-finite delays
# ------------------------------------------------------------------

SLEEP_FALL = "(IOPATH SLEEP X (0.078592:0.078592:0.078592) (0.032768:0.032768:0.032768))"
KEEPER_A   = "(IOPATH A X (0.131361:0.131387:0.131413)"
FEED       = "(INTERCONNECT shifter/X isolator/A (0.000000:0.000000:0.000000))"


def plant(monkeypatch, old: str, new: str) -> None:
    """OpenSTA's run, then the planted text in the SDF it wrote."""
    run = sta.run_script

    def planting(text, folder, name):
        lines = run(text, folder, name)
        scratch = Path(folder) / f"{name}.sdf"
        written = scratch.read_text()
        assert written.count(old) == 1, old
        scratch.write_text(written.replace(old, new))
        return lines

    monkeypatch.setattr(sta, "run_script", planting)


@pytest.mark.parametrize("old, new, stop", [
    (SLEEP_FALL, SLEEP_FALL.replace("(0.032768:0.032768:0.032768)",
                                    "(-0.032283:-0.032283:-0.032283)"),
     "instance isolator: IOPATH SLEEP X fall delay -0.032283 ns is negative"),
    (KEEPER_A, KEEPER_A.replace(":0.131387:", ":nan:"),
     "instance keeper: IOPATH A X rise delay nan ns is not a finite number"),
    (FEED, FEED.replace("(0.000000:0.000000:0.000000)", "(0.000000:inf:0.000000)"),
     "the top level: INTERCONNECT shifter/X isolator/A delay inf ns is not a finite number"),
], ids=["negative", "nan", "inf"])
def test_planted_delay_stops_and_keeps_the_old_files(project, monkeypatch, old, new, stop):
    merge_corner(CORNER, project)
    written = write(project)
    before = {path: path.read_bytes() for path in written}
    plant(monkeypatch, old, new)
    with pytest.raises(GridrailError) as error:
        write(project)
    assert str(error.value).startswith(f"no SDF of gridrail_paths at {CORNER.name}: {stop} (")
    assert {path: path.read_bytes() for path in written} == before


SDF_TEXT = """(DELAYFILE
 (SDFVERSION "3.0")
 (CELL
  (CELLTYPE "top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u1/A (0.000:0.000:0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dfxtp_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (0.300:0.300:0.300) (0.280:0.280:0.280))
    (COND A==1'b1 (IOPATH B X (0.100::0.100) ()))
   )
  )
  (TIMINGCHECK
   (HOLD D (posedge CLK) (-0.050:-0.050:-0.050))
  )
 )
)
"""


def test_sdf_with_edges_conditions_empty_fields_and_a_negative_hold_has_no_fault():
    assert "(HOLD D (posedge CLK) (-0.050:-0.050:-0.050))" in SDF_TEXT
    assert sdf.delay_faults(SDF_TEXT, "x.sdf") == []


@pytest.mark.parametrize("old, new, fault", [
    ("(0.300:0.300:0.300)", "(0.300:0.300:-0.300)",
     "instance u1: IOPATH (posedge CLK) Q rise delay -0.300 ns is negative (x.sdf line 17)"),
    ("(0.280:0.280:0.280)", "(-0.280:0.280:0.280)",
     "instance u1: IOPATH (posedge CLK) Q fall delay -0.280 ns is negative (x.sdf line 17)"),
    ("(0.100::0.100)", "(0.100::-0.100)",
     "instance u1: COND A==1'b1 IOPATH B X rise delay -0.100 ns is negative (x.sdf line 18)"),
    ("(0.000:0.000:0.000)", "(0.000:-0.000:0.000)",
     "the top level: INTERCONNECT a u1/A delay -0.000 ns is negative (x.sdf line 8)"),
    ("(0.000:0.000:0.000)", "(0.000:0.000:-inf)",
     "the top level: INTERCONNECT a u1/A delay -inf ns is not a finite number (x.sdf line 8)"),
    ("(0.280:0.280:0.280)", "(0.2:0.2:0.2) (0.3:0.3:0.3) (0.2:0.2:-0.2)",
     "instance u1: IOPATH (posedge CLK) Q value 4 delay -0.2 ns is negative (x.sdf line 17)"),
], ids=["rise", "fall", "under a condition", "negative zero", "infinite", "four values"])
def test_faulty_delay_is_named_with_its_instance_entry_and_edge(old, new, fault):
    assert sdf.delay_faults(SDF_TEXT.replace(old, new), "x.sdf") == [fault]


def test_both_faulty_edges_are_named_in_order():
    text = SDF_TEXT.replace("(0.300:0.300:0.300) (0.280:0.280:0.280)",
                            "(-0.300:0.300:0.300) (0.280:nan:0.280)")
    assert sdf.delay_faults(text, "x.sdf") == [
        "instance u1: IOPATH (posedge CLK) Q rise delay -0.300 ns is negative (x.sdf line 17)",
        "instance u1: IOPATH (posedge CLK) Q fall delay nan ns is not a finite number "
        "(x.sdf line 17)"]


@pytest.mark.parametrize("old, new, fault", [
    ("(0.100::0.100)", "(0.100:x:0.100)", r"line 18: \(0.100:x:0.100\) in IOPATH is not a delay"),
    ("(0.100::0.100)", "(0.1:0.1)", r"\(0.1:0.1\) in IOPATH is not a delay"),
    ("(0.100::0.100)", "(0.1 0.1)", "neither a port nor a delay"),
    ("(0.100::0.100)", "((0.1))", "neither a port nor a delay"),
    ("(IOPATH B X (0.100::0.100) ()))", "(IOPATH B X (0.100::0.100) ()) B)",
     "line 18: \\(COND ...\\) holds no delay entry last"),
    ("(IOPATH B X (0.100::0.100) ()))", "(PATHPULSE B X (0.1)))",
     "line 18: \\(COND ...\\) holds no delay entry last"),
    ("(ABSOLUTE", "(INCREMENT", "line 7: \\(INCREMENT ...\\) in DELAY; gridrail reads ABSOLUTE"),
    ("(INTERCONNECT a u1/A", "(PATHPULSE a u1/A", "PATHPULSE ...\\) is not a delay entry"),
    ("  (INSTANCE u1)\n", "", "line 12: a CELL without one INSTANCE"),
    (" )\n)\n", " )\n", "the group opened on line 1 never closes"),
    (")\n", "))\n", "a closing parenthesis closes no group"),
    ('(SDFVERSION "3.0")', '(SDFVERSION "3.0)', "never closes|does not read"),
    ("(DELAYFILE", "(DELAYFILES", "the SDF is not one DELAYFILE group"),
], ids=["garbled field", "two fields", "two words", "nested group", "condition last",
        "condition of no delay", "increment",
        "unknown entry", "no instance", "unclosed", "extra closing", "open quote",
        "not a delay file"])
def test_garbled_sdf_fails(old, new, fault):
    assert old in SDF_TEXT
    with pytest.raises(GridrailError, match=fault):
        sdf.delay_faults(SDF_TEXT.replace(old, new, 1), "x.sdf")


def test_empty_sdf_fails():
    with pytest.raises(GridrailError, match="not one DELAYFILE group"):
        sdf.delay_faults("", "x.sdf")


# ------------------------------------------------------------------
# Names both readers take
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, reading", [
    ("hold",    "Icarus reads it as the keyword HOLD"),
    ("Setup",   "Icarus reads it as the keyword SETUP"),
    ("iopath",  "Icarus reads it as the keyword IOPATH"),
    ("HOLD",    "Icarus and OpenSTA read it as the keyword HOLD"),
    ("PORT",    "OpenSTA reads it as the keyword PORT"),
    ("posedge", "OpenSTA reads it as the keyword posedge"),
    ("1hold",   "Icarus and OpenSTA read it as a number"),
    ("9",       "Icarus and OpenSTA read it as a number"),
])
def test_keyword_or_leading_digit_is_misread(name, reading):
    assert sdf.misread(name) == reading


@pytest.mark.parametrize("name", ["holder", "hold_n", "xhold", "setup1", "widths", "_hold",
                                  "port", "Port", "POSEDGE", "Negedge", "incremental", "e5",
                                  "E12"])
def test_name_that_merely_resembles_a_keyword_is_read(name):
    assert sdf.misread(name) is None


ESCAPE_TEXT = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "hold")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT hold HOLD/A (0.000:0.000:0.000))
    (INTERCONNECT holder u1/setup/D (0.000:0.000:0.000))
    (INTERCONNECT u1/setup/Q WIDTH (0.000:0.000:0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "HOLD")
  (INSTANCE HOLD)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.100:0.100:0.100) (0.100:0.100:0.100))
   )
  )
 )
 (CELL
  (CELLTYPE "gridrail_flop")
  (INSTANCE u1/setup)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge period) Q (0.300:0.300:0.300) (0.280:0.280:0.280))
    (COND holder==1'b1 (IOPATH width Q (0.100::0.100) ()))
   )
  )
  (TIMINGCHECK
   (HOLD D (posedge period) (-0.050:-0.050:-0.050))
   (WIDTH (negedge period) (0.200:0.200:0.200))
  )
 )
)
"""

# The same text as gridrail writes it, every change a backslash.
ESCAPED_TEXT = (ESCAPE_TEXT
                .replace("(INTERCONNECT hold HOLD/A", r"(INTERCONNECT \hold \HOLD/A")
                .replace("holder u1/setup/D", r"holder u1/\setup/D")
                .replace("(INTERCONNECT u1/setup/Q WIDTH", r"(INTERCONNECT u1/\setup/Q \WIDTH")
                .replace("(INSTANCE HOLD)", r"(INSTANCE \HOLD)")
                .replace("(INSTANCE u1/setup)", r"(INSTANCE u1/\setup)")
                .replace("(posedge period)", r"(posedge \period)")
                .replace("(negedge period)", r"(negedge \period)")
                .replace("(IOPATH width Q", r"(IOPATH \width Q"))


def test_escape_reaches_every_name_and_nothing_else():
    written, escaped, stops = sdf.escape_names(ESCAPE_TEXT, "x.sdf")
    assert written == ESCAPED_TEXT
    assert written.replace("\\", "") == ESCAPE_TEXT
    assert stops == []
    both, icarus = "Icarus and OpenSTA read it as the keyword", "Icarus reads it as the keyword"
    assert escaped == [
        sdf.Escaped("instance", "HOLD",            r"\HOLD",             f"{both} HOLD"),
        sdf.Escaped("instance", "u1/setup",        r"u1/\setup",         f"{icarus} SETUP"),
        sdf.Escaped("port",     "WIDTH",           r"\WIDTH",            f"{both} WIDTH"),
        sdf.Escaped("port",     "hold",            r"\hold",             f"{icarus} HOLD"),
        sdf.Escaped("pin",      "u1/setup/period", r"u1/\setup/\period", f"{icarus} PERIOD"),
        sdf.Escaped("pin",      "u1/setup/width",  r"u1/\setup/\width",  f"{icarus} WIDTH")]


def test_escaped_text_is_left_as_it_is():
    assert sdf.escape_names(ESCAPED_TEXT, "x.sdf") == (ESCAPED_TEXT, [], [])


@pytest.mark.parametrize("old, new, written", [
    ("(INSTANCE HOLD)", "(INSTANCE 1x)", r"(INSTANCE \1x)"),
    ("(INSTANCE HOLD)", "(INSTANCE posedge)", r"(INSTANCE \posedge)"),
    ("(INSTANCE HOLD)", "(INSTANCE PORT)", r"(INSTANCE \PORT)"),
    ("(INSTANCE HOLD)", "(INSTANCE Port)", "(INSTANCE Port)"),
    ("(INTERCONNECT hold HOLD/A", "(INTERCONNECT hold[1] HOLD/A",
     r"(INTERCONNECT \hold[1] \HOLD/A"),
    ("(INTERCONNECT hold HOLD/A", r"(INTERCONNECT a\.hold HOLD/A",
     r"(INTERCONNECT a\.hold \HOLD/A"),
], ids=["leading digit", "edge word", "OpenSTA keyword", "OpenSTA keyword in another case",
        "bus bit", "escaped dot"])
def test_other_names_are_escaped_where_a_reader_misreads_them(old, new, written):
    assert sdf.escape_names(ESCAPE_TEXT.replace(old, new), "x.sdf")[0].count(written) == 1


CONDITION_STOP = "no escape serves both (x.sdf line 32)"
AFTER_STOP     = "OpenSTA keeps an escape as part of the name, so no escape serves both"


@pytest.mark.parametrize("old, new, stop", [
    ("(COND holder==1'b1", "(COND hold==1'b1",
     "instance u1/setup: the name hold in the condition hold==1'b1 of IOPATH width Q, where "
     "Icarus reads it as the keyword HOLD and OpenSTA matches the condition by its text, so "
     f"{CONDITION_STOP}"),
    ("(COND holder==1'b1", "(COND !Width",
     "the name Width in the condition !Width of IOPATH width Q, where Icarus reads it as the "
     "keyword WIDTH"),
    ("(COND holder==1'b1", "(COND (A==1'b0) && 1x",
     "the name 1x in the condition (A==1'b0) && 1x of IOPATH width Q, where Icarus reads it "
     "as a number"),
    ("(HOLD D (posedge period)", "(HOLD D (COND hold==1'b1 (posedge period))",
     "instance u1/setup: the name hold in the condition hold==1'b1 of HOLD, where Icarus "
     "reads it as the keyword HOLD"),
    ("(HOLD D (posedge period)", "(HOLD (COND en==1'b1 width) (posedge period)",
     "instance u1/setup: the port width after the condition en==1'b1 of HOLD, where Icarus "
     f"reads it as the keyword WIDTH and {AFTER_STOP} (x.sdf line 36)"),
], ids=["keyword in a delay condition", "keyword in another case", "leading digit",
        "keyword in a check condition", "keyword after a check condition"])
def test_name_no_escape_serves_stops_naming_instance_and_keyword(old, new, stop):
    written, escaped, stops = sdf.escape_names(ESCAPE_TEXT.replace(old, new), "x.sdf")
    assert len(stops) == 1 and stop in stops[0], stops


@pytest.mark.parametrize("old, new", [
    ("(COND holder==1'b1", "(COND posedge == 1'b1"),
    ("(COND holder==1'b1", "(COND holder==1'b1 && (A==1'b0)"),
    ("(HOLD D (posedge period)", "(HOLD (COND en==1'b1 PORT) (posedge period)"),
], ids=["edge word in a condition", "nested condition", "OpenSTA keyword after a condition"])
def test_condition_either_reader_takes_stays_as_written(old, new):
    text = ESCAPE_TEXT.replace(old, new)
    written, escaped, stops = sdf.escape_names(text, "x.sdf")
    assert stops == [] and new.replace("period", r"\period") in written


@pytest.mark.parametrize("old, new, fault", [
    ("(INSTANCE HOLD)", "(INSTANCE HOLD extra)", "line 17: a CELL without one INSTANCE"),
    ('(CELLTYPE "HOLD")', '(CELLTYPE "HOLD") stray', "line 17: the word stray in CELL"),
    ("  (TIMINGCHECK\n", "  (TIMINGENV\n", r"\(TIMINGENV ...\) in CELL is no group"),
    ("(ABSOLUTE\n    (IOPATH A X", "(DEFINITE\n    (IOPATH A X",
     r"line 21: \(DEFINITE ...\) in DELAY is no delay type"),
    ("(ABSOLUTE\n    (IOPATH A X", "(ABSOLUTE\n    stray (IOPATH A X",
     "the word stray among the delay entries"),
    ("(IOPATH A X (0.100", "(IOPATH A X (A B C) (0.100", "neither a port nor a value"),
    ("(COND holder==1'b1 (IOPATH width Q (0.100::0.100) ()))", "(COND holder==1'b1)",
     "holds no delay entry last"),
    ("(WIDTH (negedge period)", "(NOSUCH (negedge period)", r"\(NOSUCH ...\) is no timing check"),
    ("(WIDTH (negedge period)", "(WIDTH (COND en)", "without a condition and a port"),
    ("(HOLD D (posedge period)", "(HOLD D (COND en==1'b1 (0.1))", "ends in no port"),
    ("(DIVIDER /)", "(DIVIDER :)", "is neither . nor /"),
    (" )\n)\n", " )\n", "the group opened on line 1 never closes"),
    ('(DESIGN "hold")', '(DESIGN "hold)', "never closes|does not read"),
], ids=["two instance words", "word in a cell", "unknown cell group", "unknown delay type",
        "word among entries", "unknown item", "empty condition", "unknown check",
        "condition without a port", "condition ending in a value", "unknown divider",
        "unclosed", "open quote"])
def test_garbled_sdf_fails_the_escape(old, new, fault):
    assert ESCAPE_TEXT.count(old) == 1, old
    with pytest.raises(GridrailError, match=fault):
        sdf.escape_names(ESCAPE_TEXT.replace(old, new), "x.sdf")


def test_empty_sdf_fails_the_escape():
    with pytest.raises(GridrailError, match="not one DELAYFILE group"):
        sdf.escape_names("", "x.sdf")


# ------------------------------------------------------------------
# Designs with such names
# ------------------------------------------------------------------

def test_keyword_instances_are_escaped_and_listed_in_the_header(project):
    merge_corner(CORNER, project)
    written, header = write(project, KEYWORDS)
    text = written.read_text()
    assert set(re.findall(r"\\\w+", text)) == {r"\hold", r"\setup", r"\width"}
    assert "(INSTANCE \\hold)" in text and "(INSTANCE holder)" in text
    assert "(INTERCONNECT \\hold/X \\setup/A (" in text
    assert header.read_text().endswith(
        "# read as the name.\n\n"
        "instance  hold   \\hold   Icarus reads it as the keyword HOLD\n"
        "instance  setup  \\setup  Icarus reads it as the keyword SETUP\n"
        "instance  width  \\width  Icarus reads it as the keyword WIDTH\n")


def test_keyword_in_a_condition_stops_and_keeps_the_old_files(project):
    merge_corner(CORNER, project)
    files = planted_files(project, CONDITION, sdf.SLEW_NS, sdf.LOAD_PF)
    with pytest.raises(GridrailError) as error:
        write(project, CONDITION, (CONDITION_LIB,))
    lines = str(error.value).splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(
        f"no SDF of gridrail_condition at {CORNER.name}: instance gate: the name hold in the "
        "condition hold == 1'b1 of IOPATH A X, where Icarus reads it as the keyword HOLD and "
        "OpenSTA matches the condition by its text, so no escape serves both (")
    assert {path: path.read_bytes() for path in files} == files


# ------------------------------------------------------------------
# Keyword lists against the machine's readers
# ------------------------------------------------------------------

# Words of the SDF standard outside ICARUS_KEYWORDS, read as names.
OTHER_WORDS = ("BIDIRECTSKEW", "CCOND", "DEVICE", "NETDELAY", "NOCHANGE", "PORT", "RETAIN",
               "SCOND", "SKEW", "TIMINGENV", "POSEDGE", "NEGEDGE", "holder")

# Every keyword of either list and the standard's other words in three
# cases, and names that begin with a digit or read as a number to neither.
WORDS = tuple(dict.fromkeys(
    variant
    for word in sorted(sdf.ICARUS_KEYWORDS | {word.upper() for word in sdf.OPENSTA_KEYWORDS}
                       | set(OTHER_WORDS))
    for variant in (word, word.lower(), word.capitalize())))
NUMBERS = ("1x", "9", "e5", "E12")


def sdf_per_word(folder: Path, words, escaped: bool) -> None:
    """One SDF per word that names the instance of that name."""
    folder.mkdir(parents=True, exist_ok=True)
    escape = "\\" if escaped else ""
    for word in words:
        (folder / f"{word}.sdf").write_text(
            '(DELAYFILE\n (SDFVERSION "3.0")\n (DIVIDER /)\n (TIMESCALE 1ns)\n (CELL\n'
            '  (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_1")\n'
            f'  (INSTANCE {escape}{word})\n'
            '  (DELAY (ABSOLUTE (IOPATH A X (0.1:0.1:0.1) (0.1:0.1:0.1))))\n )\n)\n')

    # Verilog escapes each instance name, since some words are Verilog keywords too.
    instances = [f"    sky130_fd_sc_hd__lpflow_clkbufkapwr_1 \\{word} (.A(a), .X());"
                 for word in words]
    (folder / "words.v").write_text("module words (input wire a);\n" + "\n".join(instances)
                                    + "\nendmodule\n")


def icarus_failures(folder: Path, words, escaped: bool = False) -> set:
    """Words whose SDF Icarus does not annotate, each onto the instance of its name."""
    sdf_per_word(folder, words, escaped)
    calls = [f'        $sdf_annotate("{folder / word}.sdf", named);' for word in words]
    (folder / "bench.v").write_text("`timescale 1ns / 1ps\nmodule bench;\n    reg a = 0;\n"
                                    "    words named (.a(a));\n    initial begin\n"
                                    + "\n".join(calls) + "\n    end\nendmodule\n")
    tools = programs()
    subprocess.run([tools["iverilog"], "-gspecify", "-Ttyp", "-s", "bench", "-o",
                    str(folder / "bench.vvp"), str(VIEW), str(folder / "words.v"),
                    str(folder / "bench.v")], check=True)
    output = subprocess.run([tools["vvp"], "-n", str(folder / "bench.vvp")], check=True,
                            capture_output=True, text=True).stdout
    return set(re.findall(rf"SDF ERROR: {re.escape(str(folder))}/(\w+)\.sdf", output))


def opensta_failures(folder: Path, words, escaped: bool = False) -> set:
    """Words whose SDF OpenSTA's read_sdf refuses; any other message fails the test."""
    sdf_per_word(folder, words, escaped)
    library = ROOT / "libs" / CORNER.name / "sky130_fd_sc_hd__lpflow_clkbufkapwr_1.lib"
    reads = [f"if {{[catch {{read_sdf {{{folder / word}.sdf}}}}]}} {{ puts \"refused {word}\" }}"
             for word in words]
    (folder / "words.tcl").write_text(f"read_liberty {{{library}}}\nread_verilog "
                                      f"{{{folder / 'words.v'}}}\nlink_design words\n"
                                      + "\n".join(reads) + "\n")
    output = subprocess.run(["sta", "-no_init", "-no_splash", "-exit",
                             str(folder / "words.tcl")], check=True, capture_output=True,
                            text=True).stdout
    lines = [line for line in output.splitlines() if line.strip()]
    assert [line for line in lines if not line.startswith("refused ")] == []
    return {line.removeprefix("refused ") for line in lines}


def test_icarus_fails_on_each_keyword_and_reads_other_words(tmp_path):
    words = sorted(sdf.ICARUS_KEYWORDS) + [word.lower() for word in ("HOLD", "Width")] \
        + list(OTHER_WORDS)
    failed = icarus_failures(tmp_path, words)
    assert failed == {word for word in words if sdf.icarus_misread(word)}
    assert failed >= set(sdf.ICARUS_KEYWORDS) | {"hold", "width"}


def test_opensta_fails_on_each_of_its_keywords_in_its_case_and_on_a_leading_digit(tmp_path):
    failed = opensta_failures(tmp_path, WORDS + NUMBERS)
    assert failed == {word for word in WORDS + NUMBERS
                      if word in sdf.OPENSTA_KEYWORDS or word[0].isdigit()}
    assert failed >= sdf.OPENSTA_KEYWORDS | {"1x", "9"}


def test_icarus_fails_on_a_leading_digit(tmp_path):
    assert icarus_failures(tmp_path, NUMBERS) == {"1x", "9"}


@pytest.mark.parametrize("reader", [icarus_failures, opensta_failures],
                         ids=["Icarus", "OpenSTA"])
def test_every_escaped_word_is_read(tmp_path, reader):
    assert reader(tmp_path, WORDS + NUMBERS, escaped=True) == set()

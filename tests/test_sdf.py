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

from gridrail import cli, sdf, sta
from gridrail.cells import load_cells
from gridrail.corners import parse_corner
from gridrail.errors import GridrailError
from gridrail.icarus import programs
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
CLAMPED  = Path("tests/cases/design/gridrail_clamped.v")
KEYWORDS = Path("tests/cases/design/gridrail_keywords.v")
VIEW     = ROOT / "views" / CORNER.name / "gridrail_cells.v"
REASON   = "left out in a copy of the results for test_sdf"


# ------------------------------------------------------------------
# Project copies
# ------------------------------------------------------------------

@pytest.fixture
def project(tmp_path, monkeypatch):
    """A folder with the designs and the corner's per-cell Liberty and
    results of the build that make test has just run, as the working
    folder, so that every path is written as make writes it."""
    for design in (PATHS, KIT_GATE, CLAMPED, KEYWORDS):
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
          load: float = sdf.LOAD_PF) -> tuple[Path, Path]:
    return sdf.write_sdf(CELLS, CORNER, build, design, None, list(libraries), slew, load)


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
    written = write(project)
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
# Names Icarus reads
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, keyword", [("hold", "HOLD"), ("HOLD", "HOLD"),
                                           ("Setup", "SETUP"), ("width", "WIDTH"),
                                           ("iopath", "IOPATH")])
def test_keyword_in_either_case_is_unreadable(name, keyword):
    assert sdf.unreadable(name) == (f"is the SDF keyword {keyword}, which Icarus's SDF reader "
                                    "takes for the keyword")


@pytest.mark.parametrize("name", ["holder", "hold_n", "xhold", "setup1", "widths", "port",
                                  "posedge", "_hold"])
def test_name_that_merely_holds_a_keyword_is_readable(name):
    assert sdf.unreadable(name) is None


def test_name_beginning_with_a_digit_is_unreadable():
    assert sdf.unreadable("1hold") == ("begins with a digit, which Icarus's SDF reader takes "
                                       "for a number")


def test_unreadable_names_of_instances_ports_and_pins():
    report = sta.Report(
        ports={"width": "input", "holder": "output"},
        instances={"u1/setup": sta.Instance("u1/setup", "cell_a", "a.lib"),
                   "u1/keep": sta.Instance("u1/keep", "cell_a", "a.lib"),
                   "hold": sta.Instance("hold", "cell_b", "b.lib")},
        pins=[sta.Pin("u1/setup", "HOLD", "input", "width"),
              sta.Pin("u1/keep", "HOLD", "input", "width")])
    reason = "which Icarus's SDF reader takes for the keyword"
    assert sdf.unreadable_names(report) == [
        f"instance hold: the name hold is the SDF keyword HOLD, {reason}",
        f"instance u1/setup: the name setup is the SDF keyword SETUP, {reason}",
        f"port width: the name is the SDF keyword WIDTH, {reason}",
        f"pin HOLD of cell cell_a: the name is the SDF keyword HOLD, {reason}"]


def test_keyword_instances_stop_naming_each_and_keep_the_old_files(project):
    merge_corner(CORNER, project)
    files = planted_files(project, KEYWORDS, sdf.SLEW_NS, sdf.LOAD_PF)
    with pytest.raises(GridrailError) as error:
        write(project, KEYWORDS)
    lines = str(error.value).splitlines()
    lines[0] = lines[0].removeprefix(f"no SDF of gridrail_keywords at {CORNER.name}: ")
    reason = "which Icarus's SDF reader takes for the keyword"
    assert lines == [f"instance hold: the name hold is the SDF keyword HOLD, {reason}",
                     f"instance setup: the name setup is the SDF keyword SETUP, {reason}",
                     f"instance width: the name width is the SDF keyword WIDTH, {reason}"]
    assert {path: path.read_bytes() for path in files} == files


# Words of the SDF standard outside ICARUS_KEYWORDS, read as names.
OTHER_WORDS = ("BIDIRECTSKEW", "CCOND", "DEVICE", "NETDELAY", "NOCHANGE", "PORT", "RETAIN",
               "SCOND", "SKEW", "TIMINGENV", "POSEDGE", "NEGEDGE", "holder")


def test_icarus_fails_on_each_keyword_and_reads_other_words(tmp_path):
    # One SDF per word, each annotated in turn onto an instance of that
    # name, escaped in Verilog since some words are Verilog keywords too.
    words = sorted(sdf.ICARUS_KEYWORDS) + [word.lower() for word in ("HOLD", "Width")] \
        + list(OTHER_WORDS)
    instances, calls = [], []
    for word in words:
        (tmp_path / f"{word}.sdf").write_text(
            '(DELAYFILE\n (SDFVERSION "3.0")\n (DIVIDER /)\n (TIMESCALE 1ns)\n (CELL\n'
            '  (CELLTYPE "sky130_fd_sc_hd__lpflow_clkbufkapwr_1")\n'
            f'  (INSTANCE {word})\n'
            '  (DELAY (ABSOLUTE (IOPATH A X (0.1:0.1:0.1) (0.1:0.1:0.1))))\n )\n)\n')
        instances.append(f"    sky130_fd_sc_hd__lpflow_clkbufkapwr_1 \\{word} (.A(a), .X());")
        calls.append(f'        $sdf_annotate("{tmp_path / word}.sdf", named);')
    (tmp_path / "words.v").write_text("module words (input wire a);\n" + "\n".join(instances)
                                      + "\nendmodule\n")
    (tmp_path / "bench.v").write_text("`timescale 1ns / 1ps\nmodule bench;\n    reg a = 0;\n"
                                      "    words named (.a(a));\n    initial begin\n"
                                      + "\n".join(calls) + "\n    end\nendmodule\n")

    tools = programs()
    subprocess.run([tools["iverilog"], "-gspecify", "-Ttyp", "-s", "bench", "-o",
                    str(tmp_path / "bench.vvp"), str(VIEW), str(tmp_path / "words.v"),
                    str(tmp_path / "bench.v")], check=True)
    output = subprocess.run([tools["vvp"], "-n", str(tmp_path / "bench.vvp")], check=True,
                            capture_output=True, text=True).stdout
    failed = set(re.findall(rf"SDF ERROR: {re.escape(str(tmp_path))}/(\w+)\.sdf", output))
    assert failed == {word for word in words if sdf.unreadable(word)}
    assert failed >= set(sdf.ICARUS_KEYWORDS) | {"hold", "width"}

# ------------------------------------------------------------------
# test_checkspecify.py : check-specify on stand-in views in Icarus
# ------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from gridrail.checks.checkspecify import (STEP_S, Library, Row, check_corner, read_library,
                                          read_output, read_view)
from gridrail.errors import GridrailError
from gridrail.kit.cells import KIT_PREFIX, load_cells
from gridrail.kit.corners import parse_corner
from gridrail.views.liberty import library_name
from gridrail.views.library import merge_texts

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases" / "specify"
SAMPLES  = ROOT / "views" / "tt_025C_1v80_1v20" / "gridrail_cells.v"
LIBS     = sorted((ROOT / "libs" / "tt_025C_1v80_1v20").glob("*.lib"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CORNER   = parse_corner("tt_025C_1v80_1v20")

CLKBUF   = KIT_PREFIX + "lpflow_clkbufkapwr_1"
ISOBUF   = KIT_PREFIX + "lpflow_isobufsrc_4"
SHIFTER  = KIT_PREFIX + "lpflow_lsbuf_lh_isowell_4"
CELLS    = [cell for cell in load_cells(ROOT / "cells") if cell.name in (CLKBUF, ISOBUF, SHIFTER)]

VIEW     = (CASES / "gridrail_cells.v").read_text()
LIBRARY  = (CASES / "gridrail__tt_025C_1v80_1v20.lib").read_text()

# Liberty cell_rise and cell_fall of isobufsrc_4 at the kit's reference
# point (0.122474 ns, 0.0112811 pF), as the stand-in view writes them.
A_RISE, A_FALL         = "0.1513571", "0.1666125"
SLEEP_RISE, SLEEP_FALL = "0.1298966", "0.0549581"


# ------------------------------------------------------------------
# Stand-in edits
# ------------------------------------------------------------------

def module_span(text: str, cell: str) -> tuple[int, int]:
    start = text.index(f"module {cell} (")
    return start, text.index("endmodule", start)


def set_delays(text: str, cell: str, arc: str, rise: str, fall: str) -> str:
    """View with an arc's specify path and reference rows at new delays."""
    related, output = arc.split("-")
    start, end = module_span(text, cell)
    body = re.sub(rf"(\({related} [+-]=> {output}\) = )\(.*\);",
                  lambda match: f"{match[1]}({rise}:{rise}:{rise},{fall}:{fall}:{fall});",
                  text[start:end])
    text = text[:start] + body + text[end:]
    for edge, value in (("rise", rise), ("fall", fall)):
        text = re.sub(rf"(//\s+{cell}\s+{arc}\s+{edge}\s+\S+\s+\S+\s+)\S+",
                      lambda match: match[1] + value, text)
    return text


def set_row(text: str, cell: str, arc: str, edge: str, slew: str, load: str) -> str:
    """View with one reference row at another point."""
    pattern = rf"(//\s+{cell}\s+{arc}\s+{edge}\s+)\S+(\s+)\S+"
    return re.sub(pattern, lambda match: f"{match[1]}{slew}{match[2]}{load}", text)


def without_timing(text: str, related: str) -> str:
    """Liberty without isobufsrc_4's timing group of a related pin."""
    start = text.index(f'related_pin : "{related}";')
    start = text.rindex("timing () {", 0, start)
    end   = text.index("\n            }\n", start) + len("\n            }\n")
    return text[:start].rstrip(" ") + text[end:]


def without_cell(text: str, cell: str) -> str:
    """Liberty without a cell group."""
    start = text.index(f'    cell ("{cell}")')
    end   = text.index("\n    }\n", start) + len("\n    }\n\n")
    return text[:start] + text[end:]


def without_module(text: str, cell: str) -> str:
    """View without a cell's module, reference rows and include guard."""
    start = text.index("`celldefine\nmodule " + cell)
    end   = text.index("`endcelldefine\n", start) + len("`endcelldefine\n\n")
    text  = text[:start] + text[end:]
    return "\n".join(line for line in text.splitlines()
                     if not re.match(rf"//\s+{cell}\s", line)
                     and line != f"`define {cell.upper()}_V") + "\n"


def build_with(folder: Path, view: str | None = VIEW, library: str | None = LIBRARY) -> Path:
    if view is not None:
        path = folder / "views" / CORNER.name / "gridrail_cells.v"
        path.parent.mkdir(parents=True)
        path.write_text(view)
    if library is not None:
        path = folder / "lib" / CORNER.name / f"gridrail__{CORNER.name}.lib"
        path.parent.mkdir(parents=True)
        path.write_text(library)
    return folder


def check(folder: Path, view: str | None = VIEW, library: str | None = LIBRARY,
          cells=CELLS) -> list[Row]:
    return check_corner(CORNER, build_with(folder, view, library), PDK_ROOT, cells)


def failure(folder: Path, view: str | None = VIEW, library: str | None = LIBRARY,
            cells=CELLS) -> str:
    with pytest.raises(GridrailError) as caught:
        check(folder, view, library, cells)
    return str(caught.value)


# ------------------------------------------------------------------
# Reading the view
# ------------------------------------------------------------------

def test_view_format_reads():
    view = read_view(CASES / "view_format.v")
    assert set(view.present) == {ISOBUF}
    assert set(view.stopped) == set(view.left_out) == {SHIFTER}
    paths = [(path.label, path.polarity, path.rise, path.fall)
             for path in view.present[ISOBUF].paths]
    assert paths == [("A-X", "+", 0.1834567, 0.1502), ("SLEEP-X", "-", 0.1345, 0.0912)]
    rows = [(row.arc, row.edge, row.slew, row.load, row.delay) for row in view.rows]
    assert rows == [("A-X", "rise", 0.1224745, 0.0112811, 0.1834567),
                    ("A-X", "fall", 0.1224745, 0.0112811, 0.1502),
                    ("SLEEP-X", "rise", 0.1224745, 0.0112811, 0.1345),
                    ("SLEEP-X", "fall", 0.1224745, 0.0112811, 0.0912)]


def test_missing_view_fails(tmp_path):
    assert "no view" in failure(tmp_path, view=None)


def test_missing_library_fails(tmp_path):
    assert "no library" in failure(tmp_path, library=None)


def test_truncated_library_fails(tmp_path):
    message = failure(tmp_path, library=LIBRARY[:len(LIBRARY) // 2])
    assert re.search(r"gridrail__tt_025C_1v80_1v20\.lib:\d+: not Liberty", message)


def test_garbled_library_value_fails(tmp_path):
    message = failure(tmp_path, library=LIBRARY.replace(A_RISE, "0.15x3571"))
    assert "'0.15x3571' is not a number" in message


def test_truncated_view_fails(tmp_path):
    text = VIEW[:VIEW.index("specify", VIEW.index(f"module {ISOBUF}"))]
    assert f"module {ISOBUF} has no endmodule" in failure(tmp_path, view=text)


@pytest.mark.parametrize("line", [
    "(A +=> X) = (0.1513571:0.1513571:0.1513572,0.1666125:0.1666125:0.1666125);",
    "(A +=> X) = (0.1513571,0.1666125);",
    "(A => X) = (0.1513571:0.1513571:0.1513571,0.1666125:0.1666125:0.1666125);",
    "(A +=> X) = (0.1513571:0.1513571:0.1513571,0.1666125:0.1666125:0.1666125)",
    "(A +=> X) = (0.1513571:0.1513571:0.1513571,0.16661x5:0.1666125:0.1666125);",
])
def test_garbled_specify_line_fails(tmp_path, line):
    good = f"(A +=> X) = ({A_RISE}:{A_RISE}:{A_RISE},{A_FALL}:{A_FALL}:{A_FALL});"
    assert VIEW.count(good) == 1
    message = failure(tmp_path, view=VIEW.replace(good, line))
    assert re.search(r"gridrail_cells\.v:\d+: ", message)
    assert "does not read" in message or "three equal numbers" in message


def test_garbled_table_row_fails(tmp_path):
    text = set_row(VIEW, ISOBUF, "A-X", "fall", "0.122474", "")
    assert "reference table row does not read" in failure(tmp_path, view=text)


def test_module_without_specify_or_stop_fails(tmp_path):
    text = VIEW.replace("    initial $fatal(", "    // initial $fatal(")
    message = failure(tmp_path, view=text)
    assert re.search(rf"cell {SHIFTER} is in the view \S+ with specify but not in the Liberty",
                     message)
    assert re.search(rf"left-out cell {SHIFTER} is in the view's left-out list but not", message)


def test_path_given_twice_fails(tmp_path):
    line = f"(SLEEP -=> X) = ({SLEEP_RISE}:{SLEEP_RISE}:{SLEEP_RISE},"
    text = VIEW.replace(line, line.replace("SLEEP", "A").replace("-=>", "+=>"))
    assert "path A to X is given twice" in failure(tmp_path, view=text)


def test_view_without_timescale_fails(tmp_path):
    text = VIEW.replace("`timescale 1ns / 1ps\n", "")
    assert "no `timescale 1ns / 1ps before the first module" in failure(tmp_path, view=text)


# ------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------

def test_agreeing_view_passes(tmp_path):
    rows = check(tmp_path)
    assert {(row.cell, row.arc, row.edge) for row in rows} == {
        (CLKBUF, "A-X", "rise"), (CLKBUF, "A-X", "fall"),
        (ISOBUF, "A-X", "rise"), (ISOBUF, "A-X", "fall"),
        (ISOBUF, "SLEEP-X", "rise"), (ISOBUF, "SLEEP-X", "fall")}
    for row in rows:
        assert abs(row.icarus - row.liberty) <= 0.0005 + 1e-9

    # testbench under build/check-specify, banner first, timescale first real line
    lines = (tmp_path / "check-specify" / CORNER.name / "testbench.v").read_text().splitlines()
    assert lines[0].startswith("// ---")
    assert next(line for line in lines if not line.startswith("//")) == "`timescale 1ns / 1ps"


@pytest.mark.parametrize("liberty, passes", [
    ("0.152",     True),
    ("0.1520001", False),
    ("0.150",     True),
    ("0.1499999", False),
])
def test_one_step_passes_and_just_past_fails(tmp_path, liberty, passes):
    # Icarus gives 0.151 ns; the Liberty lies a step above or below it, or just past.
    view = set_delays(VIEW, ISOBUF, "A-X", "0.151", A_FALL)
    assert LIBRARY.count(A_RISE) == 1
    library = LIBRARY.replace(A_RISE, liberty)
    if passes:
        rows = check(tmp_path, view, library)
        assert Row(ISOBUF, "A-X", "rise", 0.151, float(liberty)) in rows
    else:
        assert f"{ISOBUF} A-X output rise: Icarus 0.151 ns" in failure(tmp_path, view, library)


@pytest.mark.parametrize("liberty_rise, liberty_fall", [("0.459", "0.255"), ("0.255", "0.459")])
def test_rise_and_fall_swapped_fails(tmp_path, liberty_rise, liberty_fall):
    library = LIBRARY.replace(A_RISE, liberty_rise).replace(A_FALL, liberty_fall)
    view = set_delays(VIEW, ISOBUF, "A-X", liberty_fall, liberty_rise)
    message = failure(tmp_path, view, library)
    assert f"{ISOBUF} A-X output rise: Icarus {float(liberty_fall):.3f} ns" in message
    assert f"{ISOBUF} A-X output fall: Icarus {float(liberty_rise):.3f} ns" in message


def test_edges_at_different_points_fail(tmp_path):
    text = set_row(VIEW, ISOBUF, "SLEEP-X", "fall", "0.122474", "0.0318771")
    message = failure(tmp_path, view=text)
    assert (f"{ISOBUF} SLEEP-X rise is taken at (0.122474 ns, 0.0112811 pF), fall at "
            f"(0.122474 ns, 0.0318771 pF)") in message


def test_point_off_the_kit_reference_fails(tmp_path):
    text = VIEW
    for edge in ("rise", "fall"):
        text = set_row(text, ISOBUF, "A-X", edge, "0.1224745", "0.0112811")
    message = failure(tmp_path, view=text)
    assert (f"{ISOBUF} A-X rise is taken at (0.1224745 ns, 0.0112811 pF), the kit's "
            f"reference point is (0.122474 ns, 0.0112811 pF)") in message
    assert "rise is taken at" in message and "A-X fall is taken at" in message


def test_reference_point_off_the_liberty_grid_fails(tmp_path):
    library = LIBRARY.replace("0.0080911", "0.0080912")
    message = failure(tmp_path, library=library)
    assert "is not a grid point of index_1 and index_2" in message


def test_header_delay_apart_from_specify_fails(tmp_path):
    text = re.sub(rf"(//\s+{ISOBUF}\s+A-X\s+rise\s+\S+\s+\S+\s+){A_RISE}",
                  lambda match: match[1] + "0.1513572", VIEW)
    assert f"gives 0.1513572 ns, the specify path {A_RISE} ns" in failure(tmp_path, view=text)


def test_polarity_against_the_liberty_fails(tmp_path):
    text = VIEW.replace("(SLEEP -=> X)", "(SLEEP +=> X)")
    assert f"{ISOBUF} SLEEP-X has polarity + where" in failure(tmp_path, view=text)


def test_view_cell_missing_from_liberty_fails(tmp_path):
    message = failure(tmp_path, library=without_cell(LIBRARY, CLKBUF))
    assert re.search(rf"cell {CLKBUF} is in the view \S+ with specify but not in the Liberty",
                     message)


def test_liberty_cell_missing_from_view_fails(tmp_path):
    message = failure(tmp_path, view=without_module(VIEW, CLKBUF))
    assert re.search(rf"cell {CLKBUF} is in the Liberty \S+ but not in the view", message)


def test_view_arc_missing_from_liberty_fails(tmp_path):
    message = failure(tmp_path, library=without_timing(LIBRARY, "SLEEP"))
    assert re.search(rf"arc {ISOBUF} SLEEP-X is in the view \S+ but not in the Liberty",
                     message)


def test_liberty_arc_missing_from_view_fails(tmp_path):
    text = "\n".join(line for line in VIEW.splitlines()
                     if not line.startswith("(SLEEP -=> X)")
                     and not re.match(rf"//\s+{ISOBUF}\s+SLEEP-X", line)) + "\n"
    message = failure(tmp_path, view=text)
    assert re.search(rf"arc {ISOBUF} SLEEP-X is in the Liberty \S+ but not in the view", message)


def test_left_out_cell_in_liberty_fails(tmp_path):
    start, end = module_span(VIEW, CLKBUF)
    body = re.sub(r"specify\n.*endspecify\n", 'initial $fatal(1, "left out");\n',
                  VIEW[start:end], flags=re.DOTALL)
    text = VIEW[:start] + body + VIEW[end:]
    text = "\n".join(line for line in text.splitlines()
                     if not re.match(rf"//\s+{CLKBUF}\s", line))
    text = text.replace(f"//   {SHIFTER}", f"//   {CLKBUF}  left out\n//   {SHIFTER}")
    message = failure(tmp_path, view=text)
    assert re.search(rf"cell {CLKBUF} is left out by \$fatal in view \S+ but is in Liberty",
                     message)


def test_left_out_list_apart_from_the_stops_fails(tmp_path):
    other = KIT_PREFIX + "lpflow_lsbuf_lh_hl_isowell_tap_1"
    message = failure(tmp_path, view=VIEW.replace(f"//   {SHIFTER}", f"//   {other}"))
    assert re.search(rf"left-out cell {SHIFTER} is in the view \S+ as \$fatal but not", message)
    assert re.search(rf"left-out cell {other} is in the view's left-out list but not", message)


def test_empty_left_out_list_fails(tmp_path):
    text = "\n".join(line for line in VIEW.splitlines()
                     if not line.startswith(f"//   {SHIFTER}")) + "\n"
    assert "the left-out list has no rows" in failure(tmp_path, view=text)


# ------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------

def test_icarus_compile_error_fails(tmp_path):
    text = VIEW.replace("assign X = (A);", "assign X = (A & );")
    assert "iverilog exited with status" in failure(tmp_path, view=text)


def test_simulation_stop_fails(tmp_path):
    text = VIEW.replace("assign X = (A);", 'assign X = (A);\n    always @(negedge A) '
                                           'if ($realtime > 0) $fatal(1, "stand-in stop");')
    message = failure(tmp_path, view=text)
    assert "vvp exited with status" in message
    assert f"{CLKBUF} A-X fall never printed" in message


def test_output_that_never_changes_fails(tmp_path):
    text = VIEW.replace("assign X = (A);", "assign X = 1'b0;")
    message = failure(tmp_path, view=text)
    assert f"{CLKBUF} A-X rise: output never changed within" in message


def test_library_step_in_its_time_unit():
    assert Library(Path("stand-in.lib"), "1ns", {}).step == pytest.approx(STEP_S / 1e-9)
    assert Library(Path("stand-in.lib"), "1ps", {}).step == pytest.approx(1.0)


def test_stand_in_library_reads():
    library = read_library(CASES / "gridrail__tt_025C_1v80_1v20.lib")
    assert set(library.cells) == {CLKBUF, ISOBUF}
    assert set(library.cells[ISOBUF]) == {("A", "X"), ("SLEEP", "X")}
    tables = library.cells[ISOBUF][("SLEEP", "X")].tables
    assert tables["cell_fall"].value_at(0.122474, 0.0112811) == float(SLEEP_FALL)
    assert tables["cell_rise"].value_at(0.122474, 0.0112811) == float(SLEEP_RISE)


# ------------------------------------------------------------------
# Testbench output
# ------------------------------------------------------------------

EXPECTED = {(ISOBUF, "A-X", "rise"): "rise", (ISOBUF, "A-X", "fall"): "fall"}
PRINTED  = (f"gridrail-specify {ISOBUF} A-X rise rise 0.151\n"
            f"gridrail-specify {ISOBUF} A-X fall fall 0.167\n"
            "testbench.v:203: $finish called at 96770 (1ps)\n")


def test_output_reads():
    delays, failures = read_output(PRINTED, EXPECTED, "output")
    assert failures == []
    assert delays == {(ISOBUF, "A-X", "rise"): 0.151, (ISOBUF, "A-X", "fall"): 0.167}


@pytest.mark.parametrize("text, fault", [
    (PRINTED.replace(f"gridrail-specify {ISOBUF} A-X fall fall 0.167\n", ""),
     "A-X fall never printed"),
    (PRINTED.replace("fall fall 0.167", "fall fall 0.16 7"), "line does not read"),
    (PRINTED.replace("fall fall 0.167", "fall x 0.167"), "line does not read"),
    (PRINTED.replace("fall fall 0.167", "fall fall"), "line does not read"),
    (PRINTED + f"gridrail-specify {ISOBUF} A-X rise rise 0.151\n", "A-X rise printed twice"),
    (PRINTED.replace("rise rise 0.151", "rise fall 0.151"),
     "A-X rise: output went fall, the function gives rise"),
    (PRINTED.replace("rise rise 0.151", "rise never changed within 16 ns"),
     "A-X rise: output never changed within 16 ns"),
    (PRINTED + f"gridrail-specify {CLKBUF} A-X rise rise 0.136\n",
     "is not an arc of the testbench"),
])
def test_faulty_output_fails(text, fault):
    delays, failures = read_output(text, EXPECTED, "output")
    assert any(fault in line for line in failures), failures


# ------------------------------------------------------------------
# Arcs left out
# ------------------------------------------------------------------

ARCS_OUT = (f"// Arcs left out at this corner, absent from their specify blocks.\n//\n"
            f"//   {ISOBUF}  SLEEP-X  delay at a grid centre misses ngspice\n//\n")


def sleep_arc_left_out(view: str, path: bool = False, rows: bool = False) -> str:
    """View with isobufsrc_4's SLEEP to X arc listed as left out, keeping
    its specify path or reference rows where asked."""
    lines = [line for line in view.splitlines()
             if (path or not line.startswith("(SLEEP -=> X)"))
             and (rows or not re.match(rf"//\s+{ISOBUF}\s+SLEEP-X\s", line))]
    text = "\n".join(lines) + "\n"
    return text.replace("// The kit's include guards", ARCS_OUT + "// The kit's include guards")


def test_arc_left_out_of_view_and_liberty_passes(tmp_path):
    rows = check(tmp_path, view=sleep_arc_left_out(VIEW),
                 library=without_timing(LIBRARY, "SLEEP"))
    assert {(row.cell, row.arc) for row in rows} == {(CLKBUF, "A-X"), (ISOBUF, "A-X")}


def test_arc_left_out_but_in_the_liberty_fails(tmp_path):
    message = failure(tmp_path, view=sleep_arc_left_out(VIEW))
    assert re.search(rf"arc {ISOBUF} SLEEP-X is in the Liberty \S+ but not in the view", message)


def test_arc_left_out_with_a_path_fails(tmp_path):
    message = failure(tmp_path, view=sleep_arc_left_out(VIEW, path=True, rows=True),
                      library=without_timing(LIBRARY, "SLEEP"))
    assert f"arc {ISOBUF} SLEEP-X is listed as left out in view" in message


def test_unknown_arc_left_out_fails(tmp_path):
    text = sleep_arc_left_out(VIEW).replace(f"{ISOBUF}  SLEEP-X  delay", f"{ISOBUF}  B-X  delay")
    message = failure(tmp_path, view=text, library=without_timing(LIBRARY, "SLEEP"))
    assert f"left-out arc {ISOBUF} B-X of view" in message


def test_garbled_left_out_arc_row_fails(tmp_path):
    text = sleep_arc_left_out(VIEW).replace(f"//   {ISOBUF}  SLEEP-X  delay", "//   SLEEP-X")
    assert "left-out arc row does not read" in failure(tmp_path, view=text)


# ------------------------------------------------------------------
# A slow arc in the committed samples
# ------------------------------------------------------------------

# The samples' reference delays all lie under 0.46 ns and their shortest
# table delay under 0.1 ns, so a settle time from the shortest delay
# would be 1 ns. An arc of 2.5 ns needs the longest.
SLOW_NS   = "2.5"
REFERENCE = ("0.122474", "0.0112811")


def set_table_value(text: str, cell: str, related: str, table: str, value: str) -> str:
    """Liberty with one table entry of a cell's arc at the reference point set to value."""
    start = text.index(f'    cell ("{cell}")')
    end   = text.find("\n    cell (", start)
    start = text.index(f'related_pin : "{related}";', start)
    start = text.index(f"{table} (", start)
    assert end < 0 or start < end
    close = text.index("}", start)
    group = text[start:close]

    # place of the reference point in the table's indices
    indices = [re.search(rf'{name} \("([^"]*)"\);', group)[1].split(", ")
               for name in ("index_1", "index_2")]
    row, column = (entries.index(point) for entries, point in zip(indices, REFERENCE))

    # the entry in its row
    opening = group.index("values (")
    rows = list(re.finditer(r'"([^"]*)"', group[opening:]))
    entries = rows[row][1].split(", ")
    entries[column] = value
    at = start + opening + rows[row].start(1)
    return text[:at] + ", ".join(entries) + text[at + len(rows[row][1]):]


def test_arc_slower_than_the_shortest_settle_passes(tmp_path):
    view = set_delays(SAMPLES.read_text(), ISOBUF, "A-X", SLOW_NS, A_FALL)
    library = set_table_value(merge_texts({path: path.read_text() for path in LIBS},
                                          library_name(CORNER)),
                              ISOBUF, "A", "cell_rise", SLOW_NS)
    rows = check(tmp_path, view, library, load_cells(ROOT / "cells"))
    assert Row(ISOBUF, "A-X", "rise", float(SLOW_NS), float(SLOW_NS)) in rows
    assert len(rows) == 14

    # settle time of ten times the slow arc at least
    testbench = (tmp_path / "check-specify" / CORNER.name / "testbench.v").read_text()
    settle = re.search(r"Each step settles for (\d+) ns", testbench)
    assert settle and int(settle[1]) >= 10 * float(SLOW_NS)

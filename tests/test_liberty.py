# ------------------------------------------------------------------
# test_liberty.py : Liberty writer, merge and pending rows
# ------------------------------------------------------------------

import os
import subprocess
import sys
import threading
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gridrail import pending
from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.cells import load_cell
from gridrail.kit.corners import parse_corner
from gridrail.measure.tables import MIDPOINT, Grid, Miss
from gridrail.results import ArcResult, CellResult
from gridrail.views.liberty import library_name, render
from gridrail.views.library import (cell_folder, cell_record, corner_lock, library_path,
                                    merge_corner, merge_texts)

ROOT     = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HEADER   = kit.read_header(kit.select_liberty("sky130A", "tt", 25.0, 1.8, PDK_ROOT))


def cell(name: str):
    return load_cell(ROOT / "cells" / f"sky130_fd_sc_hd__lpflow_{name}.toml")


def grid(offset: float, index_1=(0.01, 0.5)) -> Grid:
    """A table of 3 loads whose entries all differ; delay = offset + slew + 10 load."""
    index_1, index_2 = list(index_1), [0.001, 0.01, 0.1]
    result = Grid(index_1=index_1, index_2=index_2)
    for x in index_1:
        for y in index_2:
            result.measured[(x, y)] = {"delay": offset + x + 10 * y,
                                       "transition": 0.5 * offset + x + 20 * y}
    return result


def result_of(cell_, corner: str, dropped: str | None = None,
              rise_slews=(0.01, 0.5)) -> CellResult:
    result = CellResult(cell=cell_, corner=parse_corner(corner), header=HEADER, area=12.5)
    for number, arc in enumerate(cell_.arcs):
        arc_result = ArcResult(arc=arc, grids={"rise": grid(0.1 + number, rise_slews),
                                               "fall": grid(0.2 + number)},
                               reference=(0.01, 0.01))
        if arc.related == dropped:
            arc_result.grids["rise"].misses.append(
                Miss(MIDPOINT, ((1, 0.01, 0.5),), (0.255, 0.001), "delay", 0.01, 0.005))
        result.arcs.append(arc_result)
    for pin in cell_.inputs:
        result.capacitance[pin.name] = {"rise": 0.0021, "fall": 0.0019}
    return result


def parsed(results, corner: str, name: str | None = None):
    assert parse_corner(corner) == results[0].corner
    text = render([cell_record(result) for result in results],
                  {result.cell.name: result.cell for result in results}, name)
    return text, parse_liberty(text)


def strip(value) -> str:
    return str(value).strip('"')


def group(parent, kind: str, name: str):
    for item in parent.get_groups(kind):
        if strip(item.args[0]) == name:
            return item
    raise AssertionError(f"no {kind} {name}")


# ------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------

@pytest.mark.parametrize("corner, marked", [("tt_125C_1v80", False), ("tt_126C_1v80", True)])
def test_header_marks_a_temperature_past_the_models(corner, marked):
    text, _ = parsed([result_of(cell("inputiso1n_1"), corner)], corner)
    mark = "(extrapolated beyond the models' -40 C to 125 C)"
    assert text.split("\n    cell (")[0].count(mark) == (1 if marked else 0)


def test_rails_of_a_rail_pair_corner():
    text, library = parsed([result_of(cell("lsbuf_lh_isowell_4"), "tt_025C_1v80_1v20")],
                           "tt_025C_1v80_1v20")
    assert 'voltage_map ("LOWLVPWR", 1.2);' in text
    assert 'voltage_map ("VPWR", 1.8);' in text
    assert 'voltage_map ("KAPWR", 1.8);' in text
    conditions = group(library, "operating_conditions", "tt_025C_1v80_1v20")
    assert float(conditions["voltage"]) == 1.8
    assert "sky130_fd_sc_hd__tt_025C_1v80.lib" in text.split("*/")[0]


def test_level_shifter_attributes_and_pg_pins():
    _, library = parsed([result_of(cell("lsbuf_lh_isowell_4"), "tt_025C_1v80_1v20")],
                        "tt_025C_1v80_1v20")
    shifter = group(library, "cell", "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4")
    assert strip(shifter["level_shifter_type"]) == "LH"
    assert strip(shifter["is_level_shifter"]) == "true"
    data = group(shifter, "pin", "A")
    assert strip(data["related_power_pin"]) == "LOWLVPWR"
    assert strip(data["input_signal_level"]) == "LOWLVPWR"
    assert strip(data["level_shifter_data_pin"]) == "true"
    output = group(shifter, "pin", "X")
    assert strip(output["related_power_pin"]) == "VPWR"
    assert strip(output["power_down_function"]) == "(!LOWLVPWR+!VPWR+VGND)"
    main = group(shifter, "pg_pin", "VPWR")
    assert strip(main["std_cell_main_rail"]) == "true"
    assert strip(main["related_bias_pin"]) == "VPB"
    assert strip(group(shifter, "pg_pin", "LOWLVPWR")["pg_type"]) == "primary_power"


def test_always_on_buffer_holds_its_well_at_kapwr():
    _, library = parsed([result_of(cell("clkbufkapwr_1"), "tt_025C_1v80")], "tt_025C_1v80")
    buffer = group(library, "cell", "sky130_fd_sc_hd__lpflow_clkbufkapwr_1")
    assert strip(buffer["always_on"]) == "true"
    assert strip(group(buffer, "pg_pin", "VPB")["voltage_name"]) == "KAPWR"
    assert strip(group(buffer, "pg_pin", "KAPWR")["pg_type"]) == "backup_power"
    assert strip(group(buffer, "pg_pin", "KAPWR")["related_bias_pin"]) == "VPB"


def test_enable_arc_sense_tables_and_capacitance():
    _, library = parsed([result_of(cell("isobufsrc_4"), "tt_025C_1v80")], "tt_025C_1v80")
    isolation = group(library, "cell", "sky130_fd_sc_hd__lpflow_isobufsrc_4")
    assert strip(isolation["is_isolation_cell"]) == "true"
    assert strip(group(isolation, "pin", "SLEEP")["isolation_cell_enable_pin"]) == "true"
    assert strip(group(isolation, "pin", "A")["isolation_cell_data_pin"]) == "true"
    sleep = group(isolation, "pin", "SLEEP")
    assert float(sleep["rise_capacitance"]) == pytest.approx(0.0021)
    assert float(sleep["fall_capacitance"]) == pytest.approx(0.0019)
    assert float(sleep["capacitance"]) == pytest.approx(0.0020)
    timings = {strip(timing["related_pin"]): timing
               for timing in group(isolation, "pin", "X").get_groups("timing")}
    assert strip(timings["SLEEP"]["timing_sense"]) == "negative_unate"
    assert strip(timings["A"]["timing_sense"]) == "positive_unate"

    # SLEEP is the second arc, so its rise table starts at 1.1 and its
    # fall table at 1.2; entry [1][2] is offset + 0.5 + 10 * 0.1.
    rise = timings["SLEEP"].get_groups("cell_rise")[0].get_array("values")
    fall = timings["SLEEP"].get_groups("cell_fall")[0].get_array("values")
    assert rise[0][0] == pytest.approx(1.1 + 0.01 + 0.01)
    assert rise[1][2] == pytest.approx(1.1 + 0.5 + 1.0)
    assert fall[1][2] == pytest.approx(1.2 + 0.5 + 1.0)
    slew = timings["SLEEP"].get_groups("fall_transition")[0].get_array("values")
    assert slew[1][0] == pytest.approx(0.6 + 0.5 + 0.02)


def test_arc_that_misses_is_left_out():
    _, library = parsed([result_of(cell("isobufsrc_4"), "tt_025C_1v80", dropped="SLEEP")],
                        "tt_025C_1v80")
    isolation = group(library, "cell", "sky130_fd_sc_hd__lpflow_isobufsrc_4")
    related = [strip(timing["related_pin"]) for timing in group(isolation, "pin", "X").get_groups("timing")]
    assert related == ["A"]


def templates_of(library) -> dict[str, tuple[int, int]]:
    shapes = {}
    for template in library.get_groups("lu_table_template"):
        sizes = tuple(len(template.get_array(key)[0]) for key in ("index_1", "index_2"))
        shapes[strip(template.args[0])] = sizes
    return shapes


def assert_tables_fit_templates(library) -> set[str]:
    """Every table's index sizes equal its template's; return the templates used."""
    shapes = templates_of(library)
    used = set()
    for cell_group in library.get_groups("cell"):
        for pin in cell_group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in timing.groups:
                    name = strip(table.args[0])
                    sizes = tuple(len(table.get_array(key)[0]) for key in ("index_1", "index_2"))
                    assert shapes[name] == sizes, f"{table.group_name} of {name}"
                    used.add(name)
    return used


def test_each_table_shape_has_its_template():
    # The first arc's rising tables have 3 slews, every other table 2.
    _, library = parsed([result_of(cell("isobufsrc_4"), "tt_025C_1v80",
                                   rise_slews=(0.01, 0.1, 0.5))], "tt_025C_1v80")
    assert assert_tables_fit_templates(library) == {"del_1_2_3", "del_1_3_3"}
    assert set(templates_of(library)) == {"del_1_2_3", "del_1_3_3", "driver_waveform_template"}
    template = group(library, "lu_table_template", "del_1_3_3")
    assert strip(template["variable_1"]) == "input_net_transition"
    assert strip(template["variable_2"]) == "total_output_net_capacitance"


# ------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------

def write_cells(build: Path, corner: str, names, rise_slews=(0.01, 0.5)):
    """Per-cell files as gridrail lib names them, each under a library of its own."""
    folder = cell_folder(build, parse_corner(corner))
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        full = f"sky130_fd_sc_hd__lpflow_{name}"
        text, _ = parsed([result_of(cell(name), corner, rise_slews=rise_slews)], corner,
                         library_name(parse_corner(corner), full))
        (folder / f"{full}.lib").write_text(text)
    return folder


def library_line(text: str) -> str:
    [line] = [line for line in text.splitlines() if line.startswith("library (")]
    return line


def test_per_cell_name_is_the_corner_and_short_cell_name():
    corner = parse_corner("tt_025C_1v80_1v20_ka1v40")
    assert library_name(corner) == "gridrail__tt_025C_1v80_1v20_ka1v40"
    assert library_name(corner, "sky130_fd_sc_hd__lpflow_isobufsrc_4") == \
        "gridrail__tt_025C_1v80_1v20_ka1v40__lpflow_isobufsrc_4"


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "tt_025C_1v80_1v20",
                                    "tt_025C_1v80_1v20_ka1v40"])
def test_sample_read_alone_names_its_own_library(corner):
    samples = sorted((ROOT / "libs" / corner).glob("*.lib"))
    assert len(samples) == 5
    names = []
    for path in samples:
        library = parse_liberty(path.read_text())
        [only] = library.get_groups("cell")
        assert strip(only.args[0]) == path.stem
        names.append(strip(library.args[0]))
        assert names[-1] == library_name(parse_corner(corner), path.stem)
    assert len(set(names)) == 5


def test_merge_keeps_every_cell(tmp_path):
    write_cells(tmp_path, "tt_025C_1v80", ["isobufsrc_4", "clkbufkapwr_1"])
    path = merge_corner(parse_corner("tt_025C_1v80"), tmp_path)
    assert path == library_path(tmp_path, parse_corner("tt_025C_1v80"))
    library = parse_liberty(path.read_text())
    assert strip(library.args[0]) == "gridrail__tt_025C_1v80"
    assert sorted(strip(item.args[0]) for item in library.get_groups("cell")) == [
        "sky130_fd_sc_hd__lpflow_clkbufkapwr_1", "sky130_fd_sc_hd__lpflow_isobufsrc_4"]


def test_merge_keeps_the_union_of_templates(tmp_path):
    write_cells(tmp_path, "tt_025C_1v80", ["isobufsrc_4"], rise_slews=(0.01, 0.1, 0.5))
    write_cells(tmp_path, "tt_025C_1v80", ["clkbufkapwr_1"], rise_slews=(0.01, 0.1, 0.3, 0.5))
    path = merge_corner(parse_corner("tt_025C_1v80"), tmp_path)
    text = path.read_text()
    library = parse_liberty(text)
    assert assert_tables_fit_templates(library) == {"del_1_2_3", "del_1_3_3", "del_1_4_3"}
    assert text.count('lu_table_template ("del_1_2_3")') == 1
    assert len(library.get_groups("cell")) == 2


def test_merge_waits_while_the_corner_is_held(tmp_path, capsys):
    write_cells(tmp_path, "tt_025C_1v80", ["isobufsrc_4", "clkbufkapwr_1"])
    corner = parse_corner("tt_025C_1v80")
    merged = []
    with corner_lock(tmp_path, corner):
        worker = threading.Thread(target=lambda: merged.append(merge_corner(corner, tmp_path)))
        worker.start()
        worker.join(timeout=2.0)
        assert worker.is_alive() and not library_path(tmp_path, corner).exists()
    worker.join(timeout=60.0)
    assert merged == [library_path(tmp_path, corner)]
    assert capsys.readouterr().err == (
        "gridrail merge: corner tt_025C_1v80 is being written by another run; waiting for "
        f"{tmp_path / 'locks' / 'tt_025C_1v80.lock'}\n")


def test_merge_of_one_file_gives_it_back_under_the_corners_name(tmp_path):
    folder = write_cells(tmp_path, "tt_025C_1v80", ["isobufsrc_4"], rise_slews=(0.01, 0.1, 0.5))
    path = merge_corner(parse_corner("tt_025C_1v80"), tmp_path)
    alone = (folder / "sky130_fd_sc_hd__lpflow_isobufsrc_4.lib").read_text()
    assert path.read_text() == alone.replace('library ("gridrail__tt_025C_1v80__lpflow_isobufsrc_4")',
                                             'library ("gridrail__tt_025C_1v80")')


@pytest.mark.parametrize("order", [1, -1])
def test_merge_of_two_library_names_gives_the_corners(tmp_path, order):
    folder = write_cells(tmp_path, "tt_025C_1v80", ["isobufsrc_4", "clkbufkapwr_1"])
    texts  = {path: path.read_text() for path in sorted(folder.glob("*.lib"))[::order]}
    assert len({library_line(text) for text in texts.values()}) == 2
    merged = merge_texts(texts, "gridrail__tt_025C_1v80")
    assert library_line(merged) == 'library ("gridrail__tt_025C_1v80") {'
    assert merged.count("library (") == 1 and "gridrail__tt_025C_1v80__" not in merged
    assert len(parse_liberty(merged).get_groups("cell")) == 2


# One header line of the isolation cell's file changed, each once.
UNLIKE_HEADERS = [
    ("    nom_temperature : 25;\n", "    nom_temperature : 26;\n"),
    ('    voltage_map ("KAPWR", 1.8);\n', '    voltage_map ("KAPWR", 1.4);\n'),
    ("   Every table value", "   Each table value"),
    ('library ("gridrail__tt_025C_1v80__lpflow_isobufsrc_4") {\n',
     'library ("gridrail__tt_025C_1v80__lpflow_isobufsrc_4")  {\n'),
]


@pytest.mark.parametrize("old, new", UNLIKE_HEADERS)
def test_merge_of_headers_unlike_beyond_the_name_fails(tmp_path, old, new):
    folder = write_cells(tmp_path, "tt_025C_1v80", ["isobufsrc_4", "clkbufkapwr_1"])
    path = folder / "sky130_fd_sc_hd__lpflow_isobufsrc_4.lib"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(GridrailError, match="library lines in the header|header differs"):
        merge_corner(parse_corner("tt_025C_1v80"), tmp_path)


@pytest.mark.parametrize("count", [0, 2])
def test_merge_of_a_header_without_one_library_line_fails(tmp_path, count):
    folder = write_cells(tmp_path, "tt_025C_1v80", ["isobufsrc_4"])
    path = folder / "sky130_fd_sc_hd__lpflow_isobufsrc_4.lib"
    line = library_line(path.read_text()) + "\n"
    path.write_text(path.read_text().replace(line, line * count))
    with pytest.raises(GridrailError, match=f"{count or 'no'} library lines in the header"):
        merge_corner(parse_corner("tt_025C_1v80"), tmp_path)


def test_merge_of_one_template_name_with_two_bodies_fails(tmp_path):
    folder = write_cells(tmp_path, "tt_025C_1v80", ["isobufsrc_4", "clkbufkapwr_1"])
    path = folder / "sky130_fd_sc_hd__lpflow_isobufsrc_4.lib"
    text = path.read_text()
    start = text.index('lu_table_template ("del_1_2_3")')
    end = text.index("}", start)
    path.write_text(text[:start] + text[start:end].replace('"1, 2, 3"', '"1, 2, 3, 4"')
                    + text[end:])
    with pytest.raises(GridrailError, match="lu_table_template del_1_2_3 differs from the one in "
                                            "sky130_fd_sc_hd__lpflow_clkbufkapwr_1.lib"):
        merge_corner(parse_corner("tt_025C_1v80"), tmp_path)


def test_merge_of_unlike_headers_fails(tmp_path):
    folder = write_cells(tmp_path, "tt_025C_1v80", ["isobufsrc_4"])
    text, _ = parsed([result_of(cell("clkbufkapwr_1"), "tt_025C_1v80_1v20")], "tt_025C_1v80_1v20")
    (folder / "sky130_fd_sc_hd__lpflow_clkbufkapwr_1.lib").write_text(text)
    with pytest.raises(GridrailError, match="header differs"):
        merge_corner(parse_corner("tt_025C_1v80"), tmp_path)


def test_merge_of_nothing_or_garbage_fails(tmp_path):
    with pytest.raises(GridrailError, match="no per-cell"):
        merge_corner(parse_corner("tt_025C_1v80"), tmp_path)
    folder = cell_folder(tmp_path, parse_corner("tt_025C_1v80"))
    folder.mkdir(parents=True)
    (folder / "broken.lib").write_text("library (x) {\n")
    with pytest.raises(GridrailError, match="no cell group"):
        merge_corner(parse_corner("tt_025C_1v80"), tmp_path)


# ------------------------------------------------------------------
# Staging files under the corner lock
# ------------------------------------------------------------------

def test_corner_lock_clears_the_corners_ended_runs(tmp_path, capsys):
    corner = parse_corner("tt_025C_1v80")
    child  = subprocess.Popen([sys.executable, "-c", "pass"])
    child.wait()
    dead, live = child.pid, os.getpid()

    # One dead run's swap died with the library aside; the same run's
    # staged copies in two other folders show that it never finished.
    planted = {
        f"cells/tt_025C_1v80/.a.lib.{dead}.0123abcd.new":                   "gone",
        f"lib/tt_025C_1v80/.gridrail__tt_025C_1v80.lib.{dead}.0123abcd.old": "put back",
        f"pending/.tt_025C_1v80.{dead}.0123abcd.new":                       "gone",
        "reports/tt_025C_1v80/tables.csv":                                  "kept",
        f"reports/tt_025C_1v80/.tables.csv.{dead}.0123abcd.old":            "gone",
        f"results/tt_025C_1v80/.a.json.{dead}.4567cdef.new":                "gone",
        f"views/tt_025C_1v80/.gridrail_cells.v.{live}.0123abcd.new":        "kept",
        f"pending/.tt_025C_1v80_1v20.{dead}.89abcdef.new":                  "kept",
        f"results/law/.a.json.{dead}.0123abcd.new":                         "kept",
        "cells/tt_025C_1v80/.x.notapid.ab.new":                             "kept",
    }
    for name, fate in planted.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(fate)

    with corner_lock(tmp_path, corner, "merge"):
        left = {path.relative_to(tmp_path).as_posix(): path.read_text()
                for path in sorted(tmp_path.rglob("*")) if path.is_file()}
    assert left == {**{name: fate for name, fate in planted.items() if fate == "kept"},
                    "lib/tt_025C_1v80/gridrail__tt_025C_1v80.lib": "put back",
                    "locks/tt_025C_1v80.lock": ""}
    folders = ", ".join(str(tmp_path / folder) for folder in (
        "cells/tt_025C_1v80", "pending", "reports/tt_025C_1v80", "results/tt_025C_1v80"))
    assert capsys.readouterr().err == (
        f"gridrail merge: corner tt_025C_1v80: removed 4 staging files of ended runs from "
        f"{folders}; put back {library_path(tmp_path, corner)} from the kept copy of a swap "
        "that died midway\n")


def test_corner_lock_says_nothing_without_staging_files(tmp_path, capsys):
    with corner_lock(tmp_path, parse_corner("tt_025C_1v80")):
        pass
    assert capsys.readouterr().err == ""


# ------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------

def write_rows(path: Path, rows) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(pending.text(rows))


def test_pending_rows_must_be_listed(tmp_path):
    committed = tmp_path / "committed"
    committed.write_text("# comment\narc:X/tt/A-X  left out\n")
    built = tmp_path / "pending"
    write_rows(built / "tt", [("arc:X/tt/A-X", "left out: 7%")])
    pending.check(built, committed)
    write_rows(built / "ss", [("arc:Y/ss/A-X", "left out: 9%")])
    with pytest.raises(GridrailError, match="arc:Y/ss/A-X"):
        pending.check(built, committed)


def test_pending_without_rows_or_files_fails(tmp_path):
    committed = tmp_path / "committed"
    committed.write_text("arc:X  reason\n")
    with pytest.raises(GridrailError, match="run gridrail lib"):
        pending.check(tmp_path / "pending", committed)
    with pytest.raises(GridrailError, match="not found"):
        pending.check(tmp_path / "pending", tmp_path / "absent")
    committed.write_text("arc:X\n")
    (tmp_path / "pending").mkdir()
    write_rows(tmp_path / "pending" / "tt", [])
    with pytest.raises(GridrailError, match="no reason"):
        pending.check(tmp_path / "pending", committed)


@pytest.mark.parametrize("key", ["gridrail:reference", "gridrail:arcs",
                                 "gridrail:arcs:sky130_fd_sc_hd__lpflow_isobufsrc_4",
                                 "*:arcs:*", "gridrail:check-law:lsbuf/A-X/rise",
                                 "gridrail:check-paths", "gridrail:check-sdf:path1",
                                 "gridrail:check-specify"])
def test_pending_row_on_an_accuracy_check_fails(tmp_path, key):
    committed = tmp_path / "committed"
    committed.write_text(f"plan:law:check-law  not built yet\n{key}  a miss\n")
    write_rows(tmp_path / "pending" / "tt", [])
    with pytest.raises(GridrailError, match="accuracy checks") as raised:
        pending.check(tmp_path / "pending", committed)
    assert key in str(raised.value) and "plan:law:check-law" not in str(raised.value)


@pytest.mark.parametrize("key", ["plan:law:check-law", "plan:views:check-paths",
                                 "gridrail:liberty:CELL/tt/present", "gridrail:arcsx",
                                 "arc:CELL/tt/A-X"])
def test_pending_row_on_another_check_passes(tmp_path, key):
    committed = tmp_path / "committed"
    committed.write_text(f"{key}  reason\n")
    write_rows(tmp_path / "pending" / "tt", [])
    pending.check(tmp_path / "pending", committed)

# ------------------------------------------------------------------
# test_kit.py : kit header, grids, reference point and cell area
# ------------------------------------------------------------------

import dataclasses
import os
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.corners import parse_corner
from gridrail.views.liberty import number


ROOT     = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PREFIX   = "sky130_fd_sc_hd__"
TT_FILE  = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# index_1 of every timing table of the five cells in tt_025C_1v80
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)

# index_2 (load, pF) of the timing tables of each cell in tt_025C_1v80
LOADS = {
    "lpflow_lsbuf_lh_isowell_4":        (0.0005, 0.00160613, 0.00515929, 0.016573,
                                         0.0532366, 0.17101, 0.549326),
    "lpflow_lsbuf_lh_hl_isowell_tap_1": (0.0005, 0.00126022, 0.00317632, 0.00800574,
                                         0.020178, 0.0508576, 0.128184),
    "lpflow_isobufsrc_4":               (0.0005, 0.00141285, 0.00399231, 0.0112811,
                                         0.0318771, 0.0900753, 0.254527),
    "lpflow_inputiso1n_1":              (0.0005, 0.00132014, 0.00348554, 0.00920279,
                                         0.0242979, 0.0641533, 0.169383),
    "lpflow_clkbufkapwr_1":             (0.0005, 0.00126468, 0.00319885, 0.00809106,
                                         0.0204652, 0.0517641, 0.13093),
}

RELATED = {
    "lpflow_lsbuf_lh_isowell_4":        ("A",),
    "lpflow_lsbuf_lh_hl_isowell_tap_1": ("A",),
    "lpflow_isobufsrc_4":               ("A", "SLEEP"),
    "lpflow_inputiso1n_1":              ("A", "SLEEP_B"),
    "lpflow_clkbufkapwr_1":             ("A",),
}


@pytest.fixture(scope="module")
def header_text():
    """Kit header of tt_025C_1v80, closed with the library's brace."""
    lines = []
    with TT_FILE.open() as handle:
        for line in handle:
            if line.lstrip().startswith("cell ("):
                break
            lines.append(line)
    return "".join(lines) + "}\n"


def write(tmp_path, text, name="case.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# ------------------------------------------------------------------
# Header
# ------------------------------------------------------------------

def test_header_of_tt():
    header = kit.read_header(TT_FILE)

    assert header.path    == TT_FILE
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"

    assert header.time_unit               == "1ns"
    assert header.voltage_unit            == "1V"
    assert header.current_unit            == "1mA"
    assert header.leakage_power_unit      == "1nW"
    assert header.pulling_resistance_unit == "1kohm"
    assert header.capacitive_load_unit    == (1.0, "pf")

    assert header.nom_process     == 1.0
    assert header.nom_temperature == 25.0
    assert header.nom_voltage     == 1.8

    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}")      == 50.0
        assert getattr(header, f"output_threshold_pct_{edge}")     == 50.0
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20.0
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80.0
    assert header.slew_derate_from_library == 1.0

    ramp = header.driver_waveform
    assert ramp.name    == "ramp"
    assert ramp.index_2 == (0.0, 0.5, 1.0)
    assert len(ramp.index_1) == 8 and ramp.index_1[0] == 0.01 and ramp.index_1[-1] == 1.5
    assert len(ramp.values)  == 8 and all(len(row) == 3 for row in ramp.values)


def test_ramp_knot_times():
    ramp = kit.read_header(TT_FILE).driver_waveform

    # The ramp rows of tt_025C_1v80 at 0.1224745 ns and 0.2823108 ns reach
    # normalized voltage 1 at 0.20412415 ns and 0.47051801 ns. A slew of
    # 0.2 ns lies between the two rows.
    expected = 0.20412415 + (0.2 - 0.1224745) / (0.2823108 - 0.1224745) * (0.47051801 - 0.20412415)
    first, middle, last = ramp.knot_times(0.2)
    assert first  == 0.0
    assert last   == pytest.approx(expected, rel=1e-9)
    assert last   == pytest.approx(0.2 / 0.6, rel=1e-6)
    assert middle == pytest.approx(0.2 / 1.2, rel=1e-6)

    # ends of index_1 are inside, just past them is not
    assert ramp.knot_times(0.01)[-1] == pytest.approx(0.01 / 0.6, rel=1e-6)
    assert ramp.knot_times(1.5)[-1]  == pytest.approx(1.5 / 0.6, rel=1e-6)
    for slew in (0.0099, 1.501):
        with pytest.raises(GridrailError, match="outside index_1"):
            ramp.knot_times(slew)


def test_header_copy_reads_like_kit(tmp_path, header_text):
    path    = write(tmp_path, header_text)
    shipped = kit.read_header(TT_FILE)
    copied  = kit.read_header(path)
    ramp    = dataclasses.replace(shipped.driver_waveform, path=path)
    assert copied == dataclasses.replace(shipped, path=path, driver_waveform=ramp)


@pytest.mark.parametrize("old, new", [
    ("slew_derate_from_library : 1.0000000000",  "slew_derate_from_library : one"),
    ("input_threshold_pct_rise : 50.000000000",  "input_threshold_pct_rise : half"),
    ("nom_voltage : 1.8000000000",               "nom_voltage : nominal"),
    ('time_unit : "1ns"',                        'time_unit : "1 nanosecond"'),
    ('capacitive_load_unit(1.0000000000, "pf")', 'capacitive_load_unit(1.0, "pico")'),
    ('index_2("0.0000000000, 0.5000000000, 1.0000000000")',
     'index_2("0.0000000000, half, 1.0000000000")'),
])
def test_garbled_header_fails(tmp_path, header_text, old, new):
    attribute = re.split(r"[ (]", old)[0]
    path      = write(tmp_path, replace_once(header_text, old, new))
    with pytest.raises(GridrailError, match=attribute) as failure:
        kit.read_header(path)
    assert str(path) in str(failure.value)


@pytest.mark.parametrize("attribute", [
    "slew_upper_threshold_pct_rise",
    "output_threshold_pct_fall",
    "nom_temperature",
    "current_unit",
    "capacitive_load_unit",
])
def test_header_missing_attribute_fails(tmp_path, header_text, attribute):
    kept = [line for line in header_text.splitlines(keepends=True)
            if not line.lstrip().startswith(attribute)]
    assert len(kept) == len(header_text.splitlines()) - 1
    path = write(tmp_path, "".join(kept))
    with pytest.raises(GridrailError, match=f"{attribute} is missing") as failure:
        kit.read_header(path)
    assert str(path) in str(failure.value)


def test_header_without_ramp_fails(tmp_path, header_text):
    path = write(tmp_path, replace_once(header_text, 'driver_waveform_name : "ramp";', ""))
    with pytest.raises(GridrailError, match='driver_waveform_name "ramp" is missing'):
        kit.read_header(path)


def test_header_given_twice_fails(tmp_path, header_text):
    line = "    nom_voltage : 1.8000000000;\n"
    path = write(tmp_path, replace_once(header_text, line, line + line))
    with pytest.raises(GridrailError, match="nom_voltage is given more than once"):
        kit.read_header(path)


@pytest.mark.parametrize("attribute, value, passes", [
    ("input_threshold_pct_fall",      "99.99", True),
    ("input_threshold_pct_fall",      "100.0", False),
    ("output_threshold_pct_rise",     "0.01",  True),
    ("output_threshold_pct_rise",     "0.0",   False),
    ("slew_lower_threshold_pct_rise", "79.99", True),
    ("slew_lower_threshold_pct_rise", "80.0",  False),
    ("slew_derate_from_library",      "0.01",  True),
    ("slew_derate_from_library",      "0.0",   False),
    ("slew_derate_from_library",      "1.01",  False),
])
def test_header_limits(tmp_path, header_text, attribute, value, passes):
    text, count = re.subn(rf"(?m)^(\s*{attribute} :).*$", rf"\g<1> {value};", header_text)
    assert count == 1
    path = write(tmp_path, text)
    if passes:
        assert getattr(kit.read_header(path), attribute) == float(value)
        return
    with pytest.raises(GridrailError, match=attribute):
        kit.read_header(path)


@pytest.mark.parametrize("text, message", [
    ("* gridrail deck\n.end\n",                       "not Liberty"),
    ("",                                              "no library group"),
    ('library (case) {\n    time_unit : "1ns";\n',  "not closed"),
])
def test_not_liberty_fails(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(GridrailError, match=message):
        kit.read_header(path)


@pytest.mark.parametrize("text, message", [
    ("library (case) {\n}\n}\n",                    "1 closing brace"),
    ("library (one) {\n}\nlibrary (two) {\n}\n",    "2 top-level groups"),
    ("group (case) {\n}\n",                         "not a library group"),
    ('library (case) {\n    time_unit "1ns";\n}\n', "unexpected"),
])
def test_malformed_library_fails(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(GridrailError, match=message) as failure:
        kit.read_header(path)
    assert str(path) in str(failure.value)


def test_unclosed_comment_fails(tmp_path, header_text):
    path = write(tmp_path, replace_once(header_text, "/* Wire load tables */", "/* Wire load"))
    with pytest.raises(GridrailError, match="comment is not closed"):
        kit.read_header(path)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "case.lib"
    path.write_bytes(bytes(range(128, 256)))
    with pytest.raises(GridrailError, match="not text"):
        kit.read_header(path)


def test_header_line_limit(tmp_path, header_text):
    # comment lines pad the header to the limit, then one past it
    pad = kit.HEADER_LINE_LIMIT - len(header_text.splitlines())
    body, brace = header_text[:-2], header_text[-2:]
    kit.read_header(write(tmp_path, body + "/* pad */\n" * pad + brace))
    with pytest.raises(GridrailError, match=f"first {kit.HEADER_LINE_LIMIT} lines"):
        kit.read_header(write(tmp_path, body + "/* pad */\n" * (pad + 1) + brace))


# ------------------------------------------------------------------
# Kit and shipped corners
# ------------------------------------------------------------------

def test_unknown_kit_fails():
    for call in (lambda: kit.liberty_dir("nokit", PDK_ROOT),
                 lambda: kit.shipped_corners("nokit", PDK_ROOT),
                 lambda: kit.select_liberty("nokit", "tt", 25.0, 1.8, PDK_ROOT),
                 lambda: kit.read_area("nokit", PREFIX + "lpflow_isobufsrc_4", PDK_ROOT)):
        with pytest.raises(GridrailError, match="unknown kit nokit"):
            call()


def test_missing_liberty_folder_fails(tmp_path):
    with pytest.raises(GridrailError, match="Liberty folder of kit sky130A not found"):
        kit.liberty_dir("sky130A", tmp_path)


def test_shipped_corners_of_kit():
    corners = kit.shipped_corners("sky130A", PDK_ROOT)
    named   = {corner.path.name: corner for corner in corners}

    assert not any(name.endswith("_ccsnoise.lib") for name in named)
    assert len(corners) == 16

    tt = named["sky130_fd_sc_hd__tt_025C_1v80.lib"]
    ss = named["sky130_fd_sc_hd__ss_n40C_1v28.lib"]
    assert (tt.process, tt.temperature, tt.voltage) == ("tt", 25.0, 1.8)
    assert (ss.process, ss.temperature, ss.voltage) == ("ss", -40.0, 1.28)


def fake_kit(tmp_path, names):
    """PDK root holding empty shipped Liberty files of the given names."""
    folder = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    folder.mkdir(parents=True)
    for name in names:
        (folder / name).touch()
    return tmp_path


@pytest.mark.parametrize("name", [
    "sky130_fd_sc_hd__tt_025K_1v80.lib",
    "sky130_fd_sc_hd__tt_025C.lib",
    "sky130_fd_sc_hd__typical.lib",
    "sky130_fd_sc_hd_tt_025C_1v80.lib",
])
def test_unparsed_corner_name_fails(tmp_path, name):
    root = fake_kit(tmp_path, ["sky130_fd_sc_hd__tt_025C_1v80.lib", name])
    with pytest.raises(GridrailError, match=name):
        kit.shipped_corners("sky130A", root)


def test_corner_shipped_twice_fails(tmp_path):
    names = ["sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__tt_025C_1v8.lib"]
    root  = fake_kit(tmp_path, names)
    with pytest.raises(GridrailError, match="names the same corner"):
        kit.shipped_corners("sky130A", root)


def test_process_not_shipped_fails(tmp_path):
    root = fake_kit(tmp_path, ["sky130_fd_sc_hd__tt_025C_1v80.lib"])
    with pytest.raises(GridrailError, match="no shipped Liberty of process ss"):
        kit.select_liberty("sky130A", "ss", 25.0, 1.8, root)


# ------------------------------------------------------------------
# Corner selection
# ------------------------------------------------------------------

@pytest.mark.parametrize("process, temperature, voltage, expected", [
    # shipped corners
    ("tt",  25.0,   1.80,  "tt_025C_1v80"),
    ("ss", 100.0,   1.60,  "ss_100C_1v60"),
    # tt is shipped only at 1.80 V
    ("tt",  25.0,   1.20,  "tt_025C_1v80"),
    # voltage tie of ss between 1.44 V and 1.60 V at 1.52 V
    ("ss", 100.0,   1.519, "ss_n40C_1v44"),
    ("ss", 100.0,   1.520, "ss_100C_1v60"),
    ("ss", 100.0,   1.521, "ss_100C_1v60"),
    # temperature tie of ff at 1.95 V between -40 C and 100 C at 30 C
    ("ff",  29.999, 1.95,  "ff_n40C_1v95"),
    ("ff",  30.0,   1.95,  "ff_100C_1v95"),
    ("ff",  30.001, 1.95,  "ff_100C_1v95"),
])
def test_select_liberty(process, temperature, voltage, expected):
    path = kit.select_liberty("sky130A", process, temperature, voltage, PDK_ROOT)
    assert path.name == f"{PREFIX}{expected}.lib"

    # same pick with the shipped corners in either order
    corners = kit.shipped_corners("sky130A", PDK_ROOT)
    for order in (corners, corners[::-1]):
        assert kit.nearest_corner(order, process, temperature, voltage).path == path


def test_nearest_corner_ambiguous_fails(tmp_path):
    corners = [kit.ShippedCorner("tt", 25.0, 1.8, tmp_path / name)
               for name in ("one.lib", "two.lib")]
    for order in (corners, corners[::-1]):
        with pytest.raises(GridrailError, match="name one corner"):
            kit.nearest_corner(order, "tt", 25.0, 1.8)
    with pytest.raises(GridrailError, match="no shipped corner"):
        kit.nearest_corner([], "tt", 25.0, 1.8)


def test_select_rejects_nan():
    with pytest.raises(GridrailError, match="voltage nan"):
        kit.select_liberty("sky130A", "tt", 25.0, float("nan"), PDK_ROOT)


# ------------------------------------------------------------------
# Index grids
# ------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(LOADS))
def test_grids_of_five_cells(cell):
    grids    = kit.read_grids(TT_FILE, PREFIX + cell)
    expected = {(related, "X", table) for related in RELATED[cell] for table in kit.TIMING_TABLES}
    assert set(grids) == expected
    for slews, loads in grids.values():
        assert slews == SLEWS
        assert loads == LOADS[cell]


def test_missing_cell_fails():
    with pytest.raises(GridrailError, match=f"cell {PREFIX}nocell not found") as failure:
        kit.read_grids(TT_FILE, PREFIX + "nocell")
    assert str(TT_FILE) in str(failure.value)


CASE_TABLE = """\
                {table} ("{template}") {{
                    index_1("0.1, 0.2");
{index_2}                    values("not a number, (1)", \\
                           "0.3; 0.4");
                }}
"""

CASE_CELL = """\
    cell ("case_buf") {{
        area : 1.0;
        pin ("A") {{
            direction : "input";
        }}
        pin ("X") {{
            direction : "output";
            timing () {{
{related}{tables}                timing_sense : "positive_unate";
            }}
        }}
    }}
"""


def case_cell(related='                related_pin : "A";\n', template="del_1_7_7", bare=None):
    """A made-up cell whose tables carry garbled values, which must stay unread."""
    tables = ""
    for table in kit.TIMING_TABLES:
        index_2 = "" if table == bare else '                    index_2("0.001, 0.002");\n'
        tables += CASE_TABLE.format(table=table, template=template, index_2=index_2)
    return CASE_CELL.format(related=related, tables=tables)


def test_grids_skip_values(tmp_path, header_text):
    path  = write(tmp_path, header_text[:-2] + case_cell() + "}\n")
    grids = kit.read_grids(path, "case_buf")
    assert grids == {("A", "X", table): ((0.1, 0.2), (0.001, 0.002)) for table in kit.TIMING_TABLES}


@pytest.mark.parametrize("cell_text, message", [
    (case_cell(bare="fall_transition"),   "fall_transition of A: needs one index_2 line, found 0"),
    (case_cell(related=""),               "needs one related_pin, found 0"),
    (case_cell(template="case_template"), "template 'case_template' does not index"),
    (case_cell(template="vio_3_3_1"),     "template 'vio_3_3_1' does not index"),
    (case_cell() + "}\n",                 "is not a single closed group"),
])
def test_bad_case_cell_fails(tmp_path, header_text, cell_text, message):
    path = write(tmp_path, header_text[:-2] + cell_text + "}\n")
    with pytest.raises(GridrailError, match=message) as failure:
        kit.read_grids(path, "case_buf")
    assert str(path) in str(failure.value)


def test_text_after_cell_fails(tmp_path, header_text):
    path = write(tmp_path, header_text[:-2] + case_cell() + "    area : 2.0;\n}\n")
    with pytest.raises(GridrailError, match="case_buf is not a single closed group"):
        kit.read_grids(path, "case_buf")


# ------------------------------------------------------------------
# Reference point
# ------------------------------------------------------------------

CASE_GRID = (SLEWS, LOADS["lpflow_isobufsrc_4"])

SAMPLES = ROOT / "libs"


def case_grids(tables: dict) -> dict:
    """Grids of an arc A to X from its tables by name."""
    return {("A", "X", table): grid for table, grid in tables.items()}


def moved(grid: tuple, axis: int, entry: int) -> tuple:
    """A grid with one entry of one axis moved 10% up."""
    axes = [list(grid[0]), list(grid[1])]
    axes[axis][entry] *= 1.1
    return tuple(axes[0]), tuple(axes[1])


@pytest.mark.parametrize("cell, expected", [
    ("lpflow_isobufsrc_4",        (0.122474, 0.0112811)),
    ("lpflow_lsbuf_lh_isowell_4", (0.122474, 0.016573)),
])
def test_reference_point_of_the_kit(cell, expected):
    grids = kit.read_grids(TT_FILE, PREFIX + cell)
    assert kit.reference_point(grids, PREFIX + cell, "A", "X", TT_FILE) == expected


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("axis", [0, 1])
def test_rise_and_fall_apart_at_the_reference_entry_fail(table, axis):
    tables = {"cell_rise": CASE_GRID, "cell_fall": CASE_GRID}
    tables[table] = moved(CASE_GRID, axis, kit.REFERENCE_ENTRY)
    with pytest.raises(GridrailError, match="cell_rise and cell_fall tables of case_buf A to X "
                                            "give the reference points"):
        kit.reference_point(case_grids(tables), "case_buf", "A", "X", Path("case.lib"))


@pytest.mark.parametrize("axis", [0, 1])
def test_rise_and_fall_apart_past_the_reference_entry_pass(axis):
    tables = {"cell_rise": CASE_GRID, "cell_fall": moved(CASE_GRID, axis, kit.REFERENCE_ENTRY + 1)}
    assert kit.reference_point(case_grids(tables), "case_buf", "A", "X", Path("case.lib")) == \
        (0.122474, 0.0112811)


@pytest.mark.parametrize("axis", [0, 1])
def test_axis_of_three_entries_fails(axis):
    short = tuple(axis_values[:3] if number == axis else axis_values
                  for number, axis_values in enumerate(CASE_GRID))
    tables = {"cell_rise": short, "cell_fall": short}
    with pytest.raises(GridrailError, match="cell_rise of case_buf A to X has fewer than 4 "
                                            "entries on an axis"):
        kit.reference_point(case_grids(tables), "case_buf", "A", "X", Path("case.lib"))


def test_axis_of_four_entries_gives_its_last():
    short = (SLEWS[:4], LOADS["lpflow_isobufsrc_4"][:4])
    tables = {"cell_rise": short, "cell_fall": short}
    assert kit.reference_point(case_grids(tables), "case_buf", "A", "X", Path("case.lib")) == \
        (0.122474, 0.0112811)


@pytest.mark.parametrize("missing", ["cell_rise", "cell_fall"])
def test_missing_delay_table_fails(missing):
    tables = {table: CASE_GRID for table in kit.TIMING_TABLES if table != missing}
    with pytest.raises(GridrailError, match=f"case.lib: no {missing} table of case_buf A to X"):
        kit.reference_point(case_grids(tables), "case_buf", "A", "X", Path("case.lib"))


def liberty_text(value) -> str:
    return str(value).strip('"')


@pytest.mark.parametrize("sample", sorted(path.relative_to(SAMPLES).as_posix()
                                          for path in SAMPLES.glob("*/*.lib")))
def test_reference_point_is_a_point_of_every_written_table(sample):
    # The written index holds the kit's value at seven decimals, as the
    # Liberty writer prints every number.
    path = SAMPLES / sample
    corner = parse_corner(path.parent.name)
    kit_path = kit.select_liberty("sky130A", corner.process, corner.temperature, corner.vpwr,
                                  PDK_ROOT)
    text = path.read_text()
    assert f"read from the kit file {kit_path.name}." in text
    [cell_group] = parse_liberty(text).get_groups("cell")
    cell = liberty_text(cell_group.args[0])
    grids = kit.read_grids(kit_path, cell)

    found = set()
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = liberty_text(timing["related_pin"])
            output = liberty_text(pin.args[0])
            slew, load = kit.reference_point(grids, cell, related, output, kit_path)
            for table in timing.groups:
                if table.group_name not in kit.TIMING_TABLES:
                    continue
                where = (related, output, table.group_name)
                assert float(number(slew)) in list(table.get_array("index_1")[0]), where
                assert float(number(load)) in list(table.get_array("index_2")[0]), where
                found.add(where)
    assert found == set(grids)


# ------------------------------------------------------------------
# Cell area
# ------------------------------------------------------------------

def test_area_of_lsbuf_lh_isowell_4():
    # SIZE 7.360 BY 5.440 in MACRO sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4
    area = kit.read_area("sky130A", PREFIX + "lpflow_lsbuf_lh_isowell_4", PDK_ROOT)
    assert area == pytest.approx(7.360 * 5.440, rel=1e-12)


def test_missing_macro_fails():
    with pytest.raises(GridrailError, match=f"MACRO {PREFIX}nocell not found"):
        kit.read_area("sky130A", PREFIX + "nocell", PDK_ROOT)


@pytest.mark.parametrize("body, message", [
    ("  SITE unithd ;\nEND case_buf\n",          "needs one SIZE, found 0"),
    ("  SIZE 1.380 BY wide ;\nEND case_buf\n",   "'wide' is not a number"),
    ("  SIZE 1.380 2.720 ;\nEND case_buf\n",     "does not read as SIZE w BY h"),
    ("  SIZE 1.380 BY 2.720 ;\n",                "has no END case_buf"),
    ("  SIZE 1.380 BY 2.720 ;\n" * 2 + "END case_buf\n", "needs one SIZE, found 2"),
])
def test_bad_macro_size_fails(tmp_path, body, message):
    lef = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    lef.parent.mkdir(parents=True)
    lef.write_text("MACRO case_buf\n  CLASS CORE ;\n" + body)
    with pytest.raises(GridrailError, match=message) as failure:
        kit.read_area("sky130A", "case_buf", tmp_path)
    assert str(lef) in str(failure.value)

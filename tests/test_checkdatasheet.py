# ------------------------------------------------------------------
# test_checkdatasheet.py : the rendered datasheet held to known delays
# ------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import pytest

from gridrail.checks import checkdatasheet
from gridrail.checks.checkdatasheet import (PNG_SIGNATURE, Stated, judge_delay, judge_table_only,
                                            plots_of, row_of, section_table, stated, telling)
from gridrail.errors import GridrailError
from gridrail.results import Sweep, SweepPoint, sweep_path, sweep_text
from gridrail.views.datasheet import PLOT_LIMIT, datasheet_path, write_datasheets

from test_datasheet import ALWAYS_ON, SHIFTER, WRITTEN, delay_ns, write_build

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PAIR     = {"VPWR": 1.80, "LOWLVPWR": 1.20}
WHERE    = "lpflow_lsbuf_lh_isowell_4.md"

# The shifter's rise and fall at VPWR 1.80 V and LOWLVPWR 1.20 V, and
# its worst delay, as the real build gives them.
DATASHEET = """\
# sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4

## 5. Delay over rail pairs

The table gives the delay in ns of each arc and output edge at every legal pair.

| VPWR (V) | LOWLVPWR (V) | A-X rise (ns) | A-X fall (ns) |
|----------|--------------|---------------|---------------|
| 1.20     | 1.20         | 0.6026        | 0.7455        |
| 1.80     | 1.20         | 0.2554        | 0.4587        |
| 1.80     | 1.40         | 0.2415        | 0.3235        |

## 6. Worst delay

The table gives each arc's worst delay over its legal pairs and both output edges.

| arc | worst delay (ns) | output edge | VPWR (V) | LOWLVPWR (V) |
|-----|------------------|-------------|----------|--------------|
| A-X | 0.7455           | fall        | 1.20     | 1.20         |

## 8. Outside the declared range

The table gives the delays that the laws' sweeps measured below the required floor.

| rail (V) | A-X rise LOWLVPWR (ns) | A-X fall LOWLVPWR (ns) |
|----------|------------------------|------------------------|
| 1.15     | 0.2599                 | 0.5351                 |
| 0.75     | did not switch         | 591648.5000            |
"""

PAIRS_TABLE = DATASHEET[DATASHEET.index("| VPWR (V) | LOWLVPWR"):DATASHEET.index("\n## 6.")]
WORST_ROW   = "| A-X | 0.7455           | fall        | 1.20     | 1.20         |"
CHECKED_ROW = "| 1.80     | 1.20         | 0.2554        | 0.4587        |"


# ------------------------------------------------------------------
# Judges
# ------------------------------------------------------------------

@pytest.mark.parametrize("written, direct, passes", [
    # 5% of 0.4587 ns is 0.022935 ns
    (0.481630, 0.4587, True),
    (0.481640, 0.4587, False),
    (0.435770, 0.4587, True),
    (0.435760, 0.4587, False),
    # 5% of 0.0200 ns is 1 ps, so 2 ps governs
    (0.02199,  0.0200, True),
    (0.02201,  0.0200, False),
    (0.01801,  0.0200, True),
    (0.01799,  0.0200, False),
])
def test_judge_delay_at_the_bound(written, direct, passes):
    if passes:
        assert judge_delay("A-X rise", written, direct) == \
            f"A-X rise: datasheet {written:.4f} ns, ngspice {direct:.4f} ns"
    else:
        with pytest.raises(GridrailError, match=rf"A-X rise: datasheet {written:.4f} ns against "
                                                rf"ngspice {direct:.4f} ns, off by "):
            judge_delay("A-X rise", written, direct)


@pytest.mark.parametrize("rise, fall", [(0.2554, 0.4587), (0.4587, 0.2554),
                                        (0.0200, 0.02401), (0.02401, 0.0200)])
def test_telling_pair_passes(rise, fall):
    telling(rise, fall, WHERE)


@pytest.mark.parametrize("rise, fall", [
    (0.2554, 0.2700), (0.2700, 0.2554),
    # 2 ps each way, so 4 ps apart is still within
    (0.0200, 0.0240), (0.0240, 0.0200),
])
def test_rise_and_fall_within_the_bound_of_each_other_fail(rise, fall):
    with pytest.raises(GridrailError, match=rf"ngspice rise {rise:.4f} ns and fall {fall:.4f} "
                                            "ns lie within the bound of each other"):
        telling(rise, fall, WHERE)


# ------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------

def test_stated_reads_the_pair_and_the_worst():
    assert stated(DATASHEET, SHIFTER, "A-X", PAIR, WHERE) == Stated(
        arc="A-X", rise=0.2554, fall=0.4587, worst=0.7455, worst_edge="fall",
        worst_pair={"VPWR": 1.20, "LOWLVPWR": 1.20})


@pytest.mark.parametrize("old, new, message", [
    # sections
    ("## 6. Worst delay", "## 6. Slowest delay",
     "0 sections headed 'Worst delay', one expected"),
    ("## 8. Outside", "## 5. Delay over rail pairs\n\n" + PAIRS_TABLE + "\n## 8. Outside",
     "2 sections headed 'Delay over rail pairs', one expected"),
    (PAIRS_TABLE, "", "no table with a row under 'Delay over rail pairs'"),
    (WORST_ROW + "\n", "", "no table with a row under 'Worst delay'"),
    # rows and columns
    (CHECKED_ROW, "| 1.80     | 1.20         | 0.2554        |",
     "the table under 'Delay over rail pairs' is garbled"),
    ("|----------|--------------|---------------|---------------|",
     "|----------|--------------|---------------|:--------------|",
     "the table under 'Delay over rail pairs' is garbled"),
    (CHECKED_ROW + "\n", "", "0 rows at VPWR \\(V\\) 1.80, LOWLVPWR \\(V\\) 1.20, one expected"),
    (CHECKED_ROW, CHECKED_ROW + "\n" + CHECKED_ROW,
     "2 rows at VPWR \\(V\\) 1.80, LOWLVPWR \\(V\\) 1.20, one expected"),
    ("A-X fall (ns)", "A-X late (ns)", "no column 'A-X fall \\(ns\\)'"),
    ("| LOWLVPWR (V) | A-X", "| VIN (V)      | A-X", "no column 'LOWLVPWR \\(V\\)'"),
    ("| output edge |", "| edge        |", "no column 'output edge'"),
    # cells
    ("0.2554", "0.25x4", "A-X rise at VPWR 1.80 V, LOWLVPWR 1.20 V: '0.25x4' is not a number"),
    ("0.4587", "nan   ", "A-X fall at VPWR 1.80 V, LOWLVPWR 1.20 V: 'nan' is not a finite"),
    ("0.2554", "did not switch", "'did not switch' is not a number"),
    ("| A-X | 0.7455", "| B-X | 0.7455", "0 rows at arc A-X, one expected"),
    ("| A-X | 0.7455", "| A-X | slow  ", "worst of A-X: 'slow' is not a number"),
    ("fall        | 1.20", "both        | 1.20", "worst delay of A-X on output edge 'both'"),
])
def test_datasheet_lacking_a_part_fails(old, new, message):
    assert DATASHEET.count(old) == 1
    with pytest.raises(GridrailError, match=message):
        stated(DATASHEET.replace(old, new), SHIFTER, "A-X", PAIR, WHERE)


def test_pair_of_other_rails_fails():
    with pytest.raises(GridrailError, match="pair VPWR 1.80 V, KAPWR 1.20 V is not of VPWR and "
                                            "LOWLVPWR"):
        stated(DATASHEET, SHIFTER, "A-X", {"VPWR": 1.80, "KAPWR": 1.20}, WHERE)


def test_section_table_stops_at_the_next_heading():
    text = DATASHEET.replace(WORST_ROW + "\n", "").replace(
        "## 8. Outside", "Rows of the next section are not this one's.\n\n## 8. Outside")
    with pytest.raises(GridrailError, match="no table with a row under 'Worst delay'"):
        section_table(text, "Worst delay", WHERE)
    header, rows = section_table(DATASHEET, "Outside the declared range", WHERE)
    assert header == ["rail (V)", "A-X rise LOWLVPWR (ns)", "A-X fall LOWLVPWR (ns)"]
    assert rows[1] == ["0.75", "did not switch", "591648.5000"]


@pytest.mark.parametrize("key, found", [
    ({"rail (V)": "1.15"}, "0.2599"),
    ({"rail (V)": "0.75"}, "did not switch"),
])
def test_row_of_takes_the_one_row(key, found):
    header, rows = section_table(DATASHEET, "Outside the declared range", WHERE)
    assert row_of(header, rows, key, WHERE)["A-X rise LOWLVPWR (ns)"] == found


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

LINKS = ("![Delay against VPWR](lpflow_lsbuf_lh_isowell_4.VPWR.png)\n"
         "![Delay against LOWLVPWR](lpflow_lsbuf_lh_isowell_4.LOWLVPWR.png)\n")


def plots(folder: Path, sizes: dict[str, int], start: bytes = PNG_SIGNATURE) -> None:
    for rail, size in sizes.items():
        image = start + bytes(size - len(start))
        (folder / f"lpflow_lsbuf_lh_isowell_4.{rail}.png").write_bytes(image)


def test_every_rail_linked_passes(tmp_path):
    plots(tmp_path, {"VPWR": 2000, "LOWLVPWR": PLOT_LIMIT})
    found = plots_of(DATASHEET + LINKS, tmp_path, SHIFTER, WHERE)
    assert [path.name for path in found] == ["lpflow_lsbuf_lh_isowell_4.VPWR.png",
                                            "lpflow_lsbuf_lh_isowell_4.LOWLVPWR.png"]


def test_rail_not_linked_fails(tmp_path):
    plots(tmp_path, {"VPWR": 2000, "LOWLVPWR": 2000})
    with pytest.raises(GridrailError, match=r"no plot lpflow_lsbuf_lh_isowell_4\.LOWLVPWR\.png"):
        plots_of(DATASHEET + LINKS.splitlines()[0], tmp_path, SHIFTER, WHERE)


def test_linked_file_missing_fails(tmp_path):
    plots(tmp_path, {"VPWR": 2000})
    with pytest.raises(GridrailError, match=r"plot lpflow_lsbuf_lh_isowell_4\.LOWLVPWR\.png "
                                            "cannot be read"):
        plots_of(DATASHEET + LINKS, tmp_path, SHIFTER, WHERE)


def test_file_that_is_not_a_png_fails(tmp_path):
    plots(tmp_path, {"VPWR": 2000})
    plots(tmp_path, {"LOWLVPWR": 2000}, start=b"GIF89a")
    with pytest.raises(GridrailError, match=r"plot lpflow_lsbuf_lh_isowell_4\.LOWLVPWR\.png is "
                                            "not a PNG"):
        plots_of(DATASHEET + LINKS, tmp_path, SHIFTER, WHERE)


def test_png_over_the_limit_fails(tmp_path):
    plots(tmp_path, {"VPWR": PLOT_LIMIT + 1, "LOWLVPWR": 2000})
    with pytest.raises(GridrailError, match=rf"plot lpflow_lsbuf_lh_isowell_4\.VPWR\.png takes "
                                            rf"{PLOT_LIMIT + 1} bytes, over {PLOT_LIMIT}"):
        plots_of(DATASHEET + LINKS, tmp_path, SHIFTER, WHERE)


# ------------------------------------------------------------------
# Table-only values
# ------------------------------------------------------------------

SWEEP_NAME = "lpflow_lsbuf_lh_isowell_4.A-X.rise.LOWLVPWR"


def write_sweep(folder: Path, values: dict[float, float | None]) -> None:
    """A LOWLVPWR sweep of the shifter's rise, delays in ns by rail."""
    points = [SweepPoint(x, None if value is None else value * 1e-9)
              for x, value in sorted(values.items(), reverse=True)]
    sweep = Sweep(SWEEP_NAME, "cell_rise", "LOWLVPWR", "s", {}, points)
    sweep_path(folder, SWEEP_NAME).parent.mkdir(parents=True, exist_ok=True)
    sweep_path(folder, SWEEP_NAME).write_text(sweep_text(sweep, "tests/test_checkdatasheet.py"))


@pytest.mark.parametrize("measured", [0.2599, 0.259854, 0.259946])
def test_table_only_value_within_its_last_digit_passes(tmp_path, measured):
    write_sweep(tmp_path, {1.20: 0.2550, 1.15: measured, 1.10: 0.2654})
    assert judge_table_only(DATASHEET, SHIFTER, tmp_path, WHERE) == \
        f"table-only A-X rise LOWLVPWR (ns) at 1.15 V: 0.2599 ns, sweep {measured:.6f} ns"


@pytest.mark.parametrize("measured", [0.259846, 0.259954, 0.2589])
def test_table_only_value_past_its_last_digit_fails(tmp_path, measured):
    write_sweep(tmp_path, {1.20: 0.2550, 1.15: measured, 1.10: 0.2654})
    with pytest.raises(GridrailError, match=rf"table-only A-X rise LOWLVPWR \(ns\) at 1.15 V is "
                                            rf"0.2599 ns, the sweep holds {measured:.6f} ns"):
        judge_table_only(DATASHEET, SHIFTER, tmp_path, WHERE)


@pytest.mark.parametrize("values", [
    {1.20: 0.2550, 1.10: 0.2654},
    {1.20: 0.2550, 1.15: None, 1.10: None},
])
def test_table_only_rail_without_a_sweep_delay_fails(tmp_path, values):
    write_sweep(tmp_path, values)
    with pytest.raises(GridrailError, match=f"sweep {SWEEP_NAME} has no delay at 1.15 V"):
        judge_table_only(DATASHEET, SHIFTER, tmp_path, WHERE)


def test_table_only_without_its_sweep_file_fails(tmp_path):
    with pytest.raises(GridrailError, match="no sweep file; run `make law` first"):
        judge_table_only(DATASHEET, SHIFTER, tmp_path, WHERE)


@pytest.mark.parametrize("old, new, message", [
    ("| rail (V) | A-X rise LOWLVPWR (ns) |", "| rail     | A-X rise LOWLVPWR (ns) |",
     "has no law columns"),
    ("A-X rise LOWLVPWR (ns)", "A-X up LOWLVPWR (ns)  ",
     "column 'A-X up LOWLVPWR \\(ns\\)' names no arc, edge and rail"),
    ("| 1.15     | 0.2599 ", "| 1.15     | 0.25x9 ", "'0.25x9' is not a number"),
])
def test_garbled_table_only_table_fails(tmp_path, old, new, message):
    write_sweep(tmp_path, {1.20: 0.2550, 1.15: 0.2599, 1.10: 0.2654})
    assert DATASHEET.count(old) == 1
    with pytest.raises(GridrailError, match=message):
        judge_table_only(DATASHEET.replace(old, new), SHIFTER, tmp_path, WHERE)


def test_table_only_column_that_did_not_switch_at_its_first_rail_passes(tmp_path):
    write_sweep(tmp_path, {1.20: 0.2550, 1.15: None, 1.10: None})
    text = DATASHEET.replace("| 1.15     | 0.2599                 |",
                             "| 1.15     | did not switch         |").replace(
                             "| 0.75     | did not switch         |",
                             "| 0.75     |                        |")
    judge_table_only(text, SHIFTER, tmp_path, WHERE)


# ------------------------------------------------------------------
# check-datasheet
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    """A build of known delays and its datasheets."""
    build = write_build(tmp_path_factory.mktemp("build"))
    folder = tmp_path_factory.mktemp("datasheet")
    write_datasheets(WRITTEN, build, folder)
    return build, folder


def known_delays(cell, pair, pdk_root, build, jobs):
    """The build's own delays in ns, in place of an ngspice run."""
    return {arc.label: {edge: delay_ns(cell, edge, pair) for edge in ("rise", "fall")}
            for arc in cell.arcs}


@pytest.fixture
def checked(rendered, tmp_path, monkeypatch):
    """A copy of the rendered folder, its build, and a check of it with known delays."""
    build, folder = rendered
    copy = tmp_path / "datasheet"
    shutil.copytree(folder, copy)
    monkeypatch.setattr(checkdatasheet, "measured_at", known_delays)

    def check():
        return checkdatasheet.check_datasheet(WRITTEN, copy, PDK_ROOT, build, 2)
    return copy, check


def test_known_delays_pass(checked):
    _, check = checked
    summaries = check()
    assert len(summaries) == 4
    assert "A-X output rise at VPWR 1.80 V, LOWLVPWR 1.20 V: datasheet 0.2920 ns, ngspice " \
           "0.2920 ns; A-X output fall at VPWR 1.80 V, LOWLVPWR 1.20 V: datasheet 0.4100 ns, " \
           "ngspice 0.4100 ns; A-X worst, output rise at VPWR 1.60 V, LOWLVPWR 1.40 V: " \
           "datasheet 0.9000 ns, ngspice 0.9000 ns" in summaries
    assert summaries[-1].startswith("table-only A-X rise LOWLVPWR (ns) at 1.15 V: ")


def test_rise_and_fall_swapped_in_the_markdown_fail_on_the_rise(checked):
    copy, check = checked
    path = datasheet_path(copy, SHIFTER)
    text = path.read_text()
    row = "| 1.80     | 1.20         | 0.2920        | 0.4100        |"
    assert text.count(row) == 1
    path.write_text(text.replace(row, "| 1.80     | 1.20         | 0.4100        | 0.2920        |"))
    with pytest.raises(GridrailError, match="1 of 4 datasheet checks failed, first "
                                            "lpflow_lsbuf_lh_isowell_4 against ngspice: .*A-X "
                                            "output rise at VPWR 1.80 V, LOWLVPWR 1.20 V: "
                                            "datasheet 0.4100 ns against ngspice 0.2920 ns"):
        check()


WORST = "| A-X | 0.9000           | rise        | 1.60     | 1.40         |"


def worst_written(copy: Path, row: str) -> None:
    path = datasheet_path(copy, SHIFTER)
    text = path.read_text()
    assert text.count(WORST) == 1
    path.write_text(text.replace(WORST, row))


def test_worst_delay_off_at_its_pair_fails(checked):
    # the worst row and its entry in the table of rail pairs alike
    copy, check = checked
    path = datasheet_path(copy, SHIFTER)
    text = path.read_text()
    assert text.count("0.9000") == 2
    path.write_text(text.replace("0.9000", "0.8500"))
    with pytest.raises(GridrailError, match="A-X worst, output rise at VPWR 1.60 V, LOWLVPWR "
                                            "1.40 V: datasheet 0.8500 ns against ngspice "
                                            "0.9000 ns"):
        check()


def test_worst_delay_that_is_not_the_slowest_fails(checked):
    copy, check = checked
    # the fall at VPWR 2.10 V, LOWLVPWR 2.10 V, below the 0.9000 ns rise at 1.60 and 1.40 V
    worst_written(copy, "| A-X | 0.5150           | fall        | 2.10     | 2.10         |")
    with pytest.raises(GridrailError, match="worst"):
        check()


def test_removed_plot_fails(checked):
    copy, check = checked
    (copy / "lpflow_clkbufkapwr_1.KAPWR.png").unlink()
    with pytest.raises(GridrailError, match="1 of 4 datasheet checks failed, first "
                                            "lpflow_clkbufkapwr_1 datasheet: .* plot "
                                            r"lpflow_clkbufkapwr_1\.KAPWR\.png cannot be read"):
        check()


def test_missing_datasheet_fails(checked):
    copy, check = checked
    datasheet_path(copy, ALWAYS_ON).unlink()
    with pytest.raises(GridrailError, match="lpflow_clkbufkapwr_1.md: datasheet cannot be read"):
        check()


def test_rise_and_fall_ngspice_cannot_tell_apart_fail(checked, monkeypatch):
    _, check = checked

    def alike(cell, pair, pdk_root, build, jobs):
        return {"A-X": {"rise": 0.2920, "fall": 0.3000}}
    monkeypatch.setattr(checkdatasheet, "measured_at", alike)
    with pytest.raises(GridrailError, match="ngspice rise 0.2920 ns and fall 0.3000 ns lie "
                                            "within the bound of each other"):
        check()


def test_cells_without_the_checked_shifter_fail(rendered, monkeypatch):
    build, folder = rendered
    monkeypatch.setattr(checkdatasheet, "measured_at", known_delays)
    with pytest.raises(GridrailError, match="check-datasheet needs "
                                            "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"):
        checkdatasheet.check_datasheet([ALWAYS_ON], folder, PDK_ROOT, build, 2)

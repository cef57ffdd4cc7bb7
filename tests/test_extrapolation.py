# ------------------------------------------------------------------
# test_extrapolation.py : stated slew and load held to the tables
# ------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from gridrail.errors import GridrailError
from gridrail.kit.corners import parse_corner
from gridrail.results import LEFT_OUT, WRITTEN, ArcRecord, CellRecord, EdgeTable, Verdict
from gridrail.views.extrapolation import Span, outside_design, outside_tables, shared_span

ROOT   = Path(__file__).resolve().parent.parent
CORNER = parse_corner("tt_025C_1v80_1v20")
NARROW = EdgeTable([0.02, 0.5, 1.2], [0.001, 0.1], [[0.1] * 2] * 3, [[0.1] * 2] * 3)
WIDE   = EdgeTable([0.01, 1.5], [0.0005, 0.01, 0.2], [[0.1] * 3] * 2, [[0.1] * 3] * 2)


def arc(related: str, rise: EdgeTable, fall: EdgeTable, verdict: Verdict = Verdict(WRITTEN)):
    return ArcRecord(related, "X", "positive_unate", (rise.index_1[0], rise.index_2[0]),
                     {"rise": rise, "fall": fall}, verdict)


def record(name: str, arcs: list, verdict: Verdict = Verdict(WRITTEN)) -> CellRecord:
    return CellRecord(name, CORNER, None, 1.0, {}, arcs, verdict)


# ------------------------------------------------------------------
# Span of a cell
# ------------------------------------------------------------------

@pytest.mark.parametrize("tables", [(NARROW, WIDE), (WIDE, NARROW)], ids=["narrow first",
                                                                        "wide first"])
def test_span_is_the_range_every_table_holds_in_either_order(tables):
    span = shared_span(record("cell_a", [arc("A", *tables)]))
    assert span == Span("cell_a", (0.02, 1.2), (0.001, 0.1))


@pytest.mark.parametrize("order", [1, -1])
def test_span_spans_arcs_in_either_order(order):
    arcs = [arc("A", WIDE, WIDE), arc("B", NARROW, NARROW)][::order]
    assert shared_span(record("cell_a", arcs)) == Span("cell_a", (0.02, 1.2), (0.001, 0.1))


def test_left_out_arc_is_no_table_of_the_cell():
    dropped = arc("B", NARROW, NARROW, Verdict(LEFT_OUT, "missed the bound", 0.01))
    span = shared_span(record("cell_a", [arc("A", WIDE, WIDE), dropped]))
    assert span == Span("cell_a", (0.01, 1.5), (0.0005, 0.2))


def test_cell_left_out_or_without_a_written_arc_has_no_span():
    assert shared_span(record("cell_a", [], Verdict(LEFT_OUT, "outside its rail ranges"))) \
        is None
    dropped = arc("A", WIDE, WIDE, Verdict(LEFT_OUT, "missed the bound", 0.01))
    assert shared_span(record("cell_a", [dropped])) is None


# ------------------------------------------------------------------
# Stated slew and load
# ------------------------------------------------------------------

CELLS = [record("cell_b", [arc("A", NARROW, NARROW)]), record("cell_a", [arc("A", WIDE, WIDE)])]


@pytest.mark.parametrize("slew, load", [(0.02, 0.001), (1.2, 0.1), (0.5, 0.01)],
                         ids=["both first", "both last", "inside"])
def test_slew_and_load_on_or_inside_the_ends_pass(slew, load):
    assert outside_tables(slew, load, CELLS, CORNER.name) == []


@pytest.mark.parametrize("slew, load, line", [
    (1.2000001, 0.01, "input slew 1.2000001 ns lies outside 0.02 to 1.2 ns, the index_1 range of "
                      "every written table of cell_b at tt_025C_1v80_1v20, where OpenSTA would "
                      "extrapolate"),
    (0.0199999, 0.01, "input slew 0.0199999 ns lies outside 0.02 to 1.2 ns, the index_1 range"),
    (0.5, 0.1000001, "output load 0.1000001 pF lies outside 0.001 to 0.1 pF, the index_2 range "
                     "of every written table of cell_b"),
    (0.5, 0.0009999, "output load 0.0009999 pF lies outside 0.001 to 0.1 pF"),
], ids=["slew past the last", "slew below the first", "load past the last",
        "load below the first"])
def test_just_outside_the_narrower_cell_names_it_alone(slew, load, line):
    lines = outside_tables(slew, load, CELLS, CORNER.name)
    assert len(lines) == 1 and lines[0].startswith(line)


def test_outside_both_cells_names_each_in_order_of_name():
    lines = outside_tables(2.0, 1.0, CELLS, CORNER.name)
    assert [line.split(" of every written table of ")[1].split()[0] for line in lines] == [
        "cell_a", "cell_a", "cell_b", "cell_b"]
    assert lines[0].startswith("input slew 2 ns lies outside 0.01 to 1.5 ns")
    assert lines[1].startswith("output load 1 pF lies outside 0.0005 to 0.2 pF")


# ------------------------------------------------------------------
# Results store
# ------------------------------------------------------------------

LSBUF = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"


def test_design_cells_are_read_from_the_results_store(tmp_path):
    shutil.copytree(ROOT / "build" / "results" / CORNER.name,
                    tmp_path / "results" / CORNER.name)
    assert outside_design(tmp_path, CORNER.name, {LSBUF}, 0.1, 0.549326) == []
    assert outside_design(tmp_path, CORNER.name, {LSBUF}, 0.1, 0.5493261) == [
        "output load 0.5493261 pF lies outside 0.0005 to 0.549326 pF, the index_2 range of "
        f"every written table of {LSBUF} at {CORNER.name}, where OpenSTA would extrapolate"]


@pytest.mark.parametrize("text, fault", [(None, "no cell results file"),
                                         ('{"format": "gridrail cell', "not whole JSON")],
                         ids=["missing", "garbled"])
def test_missing_or_garbled_results_fail(tmp_path, text, fault):
    if text is not None:
        path = tmp_path / "results" / CORNER.name / f"{LSBUF}.json"
        path.parent.mkdir(parents=True)
        path.write_text(text)
    with pytest.raises(GridrailError, match=fault):
        outside_design(tmp_path, CORNER.name, {LSBUF}, 0.1, 0.01)

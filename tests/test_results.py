# ------------------------------------------------------------------
# test_results.py : results files written and read back
# ------------------------------------------------------------------

import ast
import dataclasses
import json
import os
import re
from pathlib import Path

import pytest

from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.corners import parse_corner
from gridrail.law import fits
from gridrail.results import (LEFT_OUT, WRITTEN, ArcRecord, CellRecord, EdgeTable, Sweep,
                              SweepPoint, Verdict, cell_results_path, cell_results_text,
                              fit_text, prediction_text, read_cell_results,
                              read_corner_results, read_fit, read_prediction, read_run,
                              read_sweep, run_text, sweep_text)

ROOT     = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

LAW = {"K": 2.0e-8, "Vth": 0.45, "alpha": 1.40}


@pytest.fixture(scope="module")
def sweep():
    points = [SweepPoint(round(2.0 - 0.05 * number, 6), None) for number in range(31)]
    points = [SweepPoint(point.x, fits.law_value("delay", LAW, point.x) if point.x > 0.52
                         else None) for point in points]
    return Sweep("chain_tphl", "tPHL", "VDD", "s", {"stages": 5, "process": "tt"}, points)


def test_sweep_reads_back_equal_with_points_that_did_not_switch(tmp_path, sweep):
    path = tmp_path / "sweep.json"
    path.write_text(sweep_text(sweep, "test"))
    again = read_sweep(path)
    assert again == sweep
    assert again.highest_not_switching == 0.5


def test_fit_and_prediction_read_back_equal(tmp_path, sweep):
    fit = fits.law_fit(sweep, "delay", fits.grow(sweep, "delay"))
    prediction = fits.predict(sweep, "device_nfet_01v8", LAW)
    (tmp_path / "fit.json").write_text(fit_text(fit, "test"))
    (tmp_path / "prediction.json").write_text(prediction_text(prediction, "test"))
    assert read_fit(tmp_path / "fit.json") == fit
    assert read_prediction(tmp_path / "prediction.json") == prediction


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry["points"].reverse(),          "must run from the top of the axis down"),
    (lambda entry: entry["points"][3].update(x=1.9),   "x 1.9 follows 1.9"),
    (lambda entry: entry["points"][3].pop("value"),    "point 3: lacks value"),
    (lambda entry: entry["points"][3].update(value="1e-9"), "point 3, value: '1e-9' is not"),
    (lambda entry: entry.update(format="gridrail sweep 0"), "format 'gridrail sweep 0'"),
    (lambda entry: entry.update(extra=1),              "holds unknown fields extra"),
    (lambda entry: entry.update(points=[]),            "points is not a non-empty list"),
])
def test_garbled_sweep_fails(tmp_path, sweep, change, message):
    entry = json.loads(sweep_text(sweep, "test"))
    change(entry)
    path = tmp_path / "sweep.json"
    path.write_text(json.dumps(entry))
    with pytest.raises(GridrailError, match=message):
        read_sweep(path)


def test_missing_and_truncated_sweep_fail(tmp_path, sweep):
    path = tmp_path / "sweep.json"
    with pytest.raises(GridrailError, match="no sweep file; run `make law` first"):
        read_sweep(path)
    path.write_text(sweep_text(sweep, "test")[:300])
    with pytest.raises(GridrailError, match="sweep file is not whole JSON"):
        read_sweep(path)


@pytest.mark.parametrize("ends, message", [
    ([1.4, 1.8], "bottom 1.8 lies above top 1.4"),
    ([1.8],      r"\[1.8\] is not a top and a bottom rail"),
    ("1.8",      "'1.8' is not a top and a bottom rail"),
])
def test_garbled_prediction_range_fails(tmp_path, sweep, ends, message):
    entry = json.loads(prediction_text(fits.predict(sweep, "device_nfet_01v8", LAW), "test"))
    entry["range_5"] = ends
    path = tmp_path / "prediction.json"
    path.write_text(json.dumps(entry))
    with pytest.raises(GridrailError, match=message):
        read_prediction(path)


def test_fit_with_unknown_parameter_fails(tmp_path, sweep):
    entry = json.loads(fit_text(fits.law_fit(sweep, "delay", fits.grow(sweep, "delay")), "t"))
    entry["parameters"]["beta"] = 1.0
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(entry))
    with pytest.raises(GridrailError, match="parameters: holds unknown fields beta"):
        read_fit(path)


RUN = {"command": "gridrail law --jobs 2", "cores": 2, "ngspice": "ngspice-45",
       "decks": {"device": 3, "chain": 31}, "ngspice_runs": 34, "cached": 0,
       "seconds": {"devices": 0.9, "chain": 12.9}}


def test_run_record_reads_back(tmp_path):
    path = tmp_path / "run.json"
    path.write_text(run_text(RUN))
    assert read_run(path) == {"format": "gridrail run 1", **RUN}


@pytest.mark.parametrize("field, value, message", [
    ("cores",   "2",                 "cores: '2' is not a count"),
    ("cached",  -1,                  "cached: -1 is not a count"),
    ("seconds", {"chain": "12.9"},   "seconds chain: '12.9' is not a finite number"),
    ("decks",   [],                  "decks is not an object"),
    ("command", "",                  "command: '' is not a word"),
])
def test_garbled_run_record_fails(tmp_path, field, value, message):
    path = tmp_path / "run.json"
    path.write_text(run_text({**RUN, field: value}))
    with pytest.raises(GridrailError, match=message):
        read_run(path)


# ------------------------------------------------------------------
# Cell results
# ------------------------------------------------------------------

def table(offset: float) -> EdgeTable:
    """A 3 by 3 table whose entries all differ."""
    index_1, index_2 = [0.01, 0.1224745, 1.5], [0.0005, 0.0165730, 0.13]
    return EdgeTable(index_1, index_2,
                     [[offset + x + 10 * y for y in index_2] for x in index_1],
                     [[0.5 * offset + x + 20 * y for y in index_2] for x in index_1])


@pytest.fixture
def record():
    header = kit.read_header(kit.select_liberty("sky130A", "tt", 25.0, 1.8, PDK_ROOT))
    arcs = [ArcRecord("A", "X", "positive_unate", (0.1224745, 0.0165730),
                      {"rise": table(0.25), "fall": table(0.45)}, Verdict(WRITTEN)),
            ArcRecord("SLEEP", "X", "negative_unate", (0.1224745, 0.0165730),
                      {"rise": table(0.13), "fall": table(0.05)},
                      Verdict(LEFT_OUT, "delay at a grid centre misses ngspice", 0.0031))]
    return CellRecord("sky130_fd_sc_hd__lpflow_isobufsrc_4", parse_corner("tt_025C_1v80_1v20"),
                      header, 18.768, {"A": {"rise": 0.0045, "fall": 0.0043},
                                       "SLEEP": {"rise": 0.0024, "fall": 0.0022}},
                      arcs, Verdict(WRITTEN))


def stored(tmp_path, record, change=None) -> Path:
    """The record's file, its JSON entry first passed through `change`."""
    entry = json.loads(cell_results_text(record, "test"))
    if change:
        change(entry)
    path = cell_results_path(tmp_path, record.corner.name, record.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(entry))
    return path


def test_cell_results_read_back_equal(tmp_path, record):
    again = read_cell_results(stored(tmp_path, record))
    assert again == record
    assert [arc.label for arc in again.written_arcs] == ["A-X"]
    assert again.arcs[0].reference_delay("fall") == pytest.approx(0.45 + 0.1224745 + 0.16573)


def test_left_out_cell_reads_back_with_nothing_measured(tmp_path, record):
    absent = CellRecord(record.cell, record.corner, None, None, {}, [],
                        Verdict(LEFT_OUT, "VPWR 1.00 V lies outside its declared range"))
    assert read_cell_results(stored(tmp_path, absent)) == absent


def test_corner_results_in_the_order_named(tmp_path, record):
    stored(tmp_path, record)
    assert read_corner_results(tmp_path, record.corner.name, [record.cell]) == [record]
    with pytest.raises(GridrailError, match="run `make lib` first"):
        read_corner_results(tmp_path, record.corner.name,
                            [record.cell, "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"])


def test_missing_and_truncated_cell_results_fail(tmp_path, record):
    with pytest.raises(GridrailError, match="no cell results file"):
        read_cell_results(tmp_path / "absent.json")
    path = stored(tmp_path, record)
    path.write_text(path.read_text()[:len(path.read_text()) // 2])
    with pytest.raises(GridrailError, match="not whole JSON"):
        read_cell_results(path)


def edge_of(entry, arc=0, edge="rise"):
    return entry["arcs"][arc]["edges"][edge]


GARBLED = [
    ("missing field",         lambda entry: entry.pop("area"),                   "lacks area"),
    ("unknown field",         lambda entry: entry.update(owner="x"),             "unknown fields owner"),
    ("missing arc field",     lambda entry: entry["arcs"][0].pop("sense"),       "lacks sense"),
    ("not finite",            lambda entry: edge_of(entry)["delay"][0].__setitem__(0, float("nan")),
                                                                                 "not a finite number"),
    ("a word for a number",   lambda entry: edge_of(entry)["transition"][2].__setitem__(1, "0.3"),
                                                                                 "not a finite number"),
    ("index out of order",    lambda entry: edge_of(entry)["index_1"].reverse(), "entries must rise"),
    ("load out of order",     lambda entry: edge_of(entry, 1, "fall")["index_2"].__setitem__(2, 0.0001),
                                                                                 "entries must rise"),
    ("short row",             lambda entry: edge_of(entry)["delay"][1].pop(),    "row 1: is not a list of 3"),
    ("reference off the grid", lambda entry: entry["arcs"][0].__setitem__("reference", [0.1, 0.0165730]),
                                                                                 "not a grid point"),
    ("reference value",       lambda entry: edge_of(entry, 0, "fall").__setitem__("reference_delay", 0.25),
                                                                                 "differs from the table"),
    ("unknown verdict",       lambda entry: entry["verdict"].__setitem__("state", "kept"),
                                                                                 "not one of written"),
    ("written with a reason", lambda entry: entry["arcs"][0]["verdict"].__setitem__("reason", "x"),
                                                                                 "no reason or error"),
    ("left out unmeasured",   lambda entry: entry["arcs"][1]["verdict"].__setitem__("error_ns", None),
                                                                                 "None is not a finite"),
    ("unknown edge",          lambda entry: entry["arcs"][0]["edges"].update(both={}),
                                                                                 "unknown fields both"),
    ("rails of another name", lambda entry: entry["corner"]["rails"].__setitem__("LOWLVPWR", 1.4),
                                                                                 "differ from those"),
    ("unknown sense",         lambda entry: entry["arcs"][0].__setitem__("sense", "non_unate"),
                                                                                 "sense 'non_unate'"),
    ("left-out cell with arcs", lambda entry: entry["verdict"].update(state="left out", reason="x"),
                                                                                 "of a cell left out"),
    ("missing extrapolated",  lambda entry: entry["corner"].pop("extrapolated"), "lacks extrapolated"),
    ("extrapolated inside",   lambda entry: entry["corner"].update(extrapolated=True),
                                                                                 "extrapolated is true, but 25 C lies inside"),
    ("extrapolated a word",   lambda entry: entry["corner"].update(extrapolated="no"),
                                                                                 "extrapolated 'no' is not true or false"),
]


@pytest.mark.parametrize("what, change, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_cell_results_fail(tmp_path, record, what, change, message):
    with pytest.raises(GridrailError, match=re.escape(message)):
        read_cell_results(stored(tmp_path, record, change))


@pytest.mark.parametrize("corner, extrapolated", [("tt_125C_1v80_1v20", False),
                                                  ("tt_126C_1v80_1v20", True),
                                                  ("tt_n40C_1v80_1v20", False),
                                                  ("tt_n41C_1v80_1v20", True)])
def test_extrapolated_is_stored_at_the_models_ends(tmp_path, record, corner, extrapolated):
    hot = dataclasses.replace(record, corner=parse_corner(corner))
    assert json.loads(cell_results_text(hot, "test"))["corner"]["extrapolated"] is extrapolated
    assert read_cell_results(stored(tmp_path, hot)).corner.extrapolated is extrapolated

    # the other mark is refused
    with pytest.raises(GridrailError, match=f"extrapolated is {str(not extrapolated).lower()}"):
        read_cell_results(stored(tmp_path, hot,
                                 lambda entry: entry["corner"].update(extrapolated=not extrapolated)))


# ------------------------------------------------------------------
# Writers read results only
# ------------------------------------------------------------------

# Folders of the measuring stages, which a writer never imports.
MEASURING = ("gridrail.measure", "gridrail.law")


@pytest.mark.parametrize("writer", ["liberty"])
def test_writers_import_no_measuring_stage(writer):
    tree = ast.parse((ROOT / "gridrail" / "views" / f"{writer}.py").read_text())
    imported = {node.module for node in ast.walk(tree)
                if isinstance(node, ast.ImportFrom) and node.module}
    imported |= {f"{node.module}.{alias.name}" for node in ast.walk(tree)
                 if isinstance(node, ast.ImportFrom) and node.module for alias in node.names}
    imported |= {alias.name for node in ast.walk(tree) if isinstance(node, ast.Import)
                 for alias in node.names}
    assert imported and not [name for name in imported if name.startswith(MEASURING)]

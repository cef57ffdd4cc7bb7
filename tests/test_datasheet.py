# ------------------------------------------------------------------
# test_datasheet.py : cell datasheets written from known inputs
# ------------------------------------------------------------------

import json
from dataclasses import replace
from pathlib import Path

import pytest

from gridrail.checks.checkdatasheet import PNG_SIGNATURE, row_of, section_table
from gridrail.errors import GridrailError
from gridrail.kit.cells import KIT_PREFIX, load_cells
from gridrail.kit.corners import parse_corner
from gridrail.law.checklaw import LawFiles
from gridrail.law.fits import grow, law_fit, law_value
from gridrail.law.pairs import legal_pairs
from gridrail.law.report import ArcEntry, arc_entries, temperature_words
from gridrail.law.sweeps import arc_laws
from gridrail.measure.decks import output_edge, swept_pins
from gridrail.results import (EDGES, PairArc, PairDelay, PairsRecord, Sweep, SweepPoint,
                              fit_path, fit_text, pairs_path, pairs_text, run_text, sweep_path,
                              sweep_text)
from gridrail.views import datasheet

ROOT      = Path(__file__).resolve().parent.parent
CELLS     = load_cells(ROOT / "cells")
BY_NAME   = {cell.name.removeprefix(KIT_PREFIX): cell for cell in CELLS}
SHIFTER   = BY_NAME["lpflow_lsbuf_lh_isowell_4"]
ALWAYS_ON = BY_NAME["lpflow_clkbufkapwr_1"]
ISOLATION = BY_NAME["lpflow_inputiso1n_1"]
WRITTEN   = [SHIFTER, ALWAYS_ON]

GENERATOR = "tests/test_datasheet.py"
REFERENCE = (0.122474, 0.016573)

# Pair delays in ns as a constant plus terms in VPWR and the other rail,
# in ns per volt. The shifter's rise is raised to 0.9000 ns at one inner
# pair, so its worst delay lies on neither the last pair nor the edge
# that is slower everywhere else.
DELAYS = {
    SHIFTER.name:   {"rise": (0.1000, 0.1000, 0.0100), "fall": (0.2000, 0.0500, 0.1000)},
    ALWAYS_ON.name: {"rise": (0.2000, 0.0100, 0.1000), "fall": (0.1000, 0.0200, 0.2000)},
    ISOLATION.name: {"rise": (0.3000, 0.0100, 0.0000), "fall": (0.4000, 0.0200, 0.0000)},
}
RAISED = {SHIFTER.name: ("rise", (1.60, 1.40), 0.9000)}

# Sweep laws t = K V / (V - Vth)^alpha in s, by output edge.
LAWS = {"rise": {"K": 1.2e-10, "Vth": 0.45, "alpha": 1.30},
        "fall": {"K": 1.5e-10, "Vth": 0.40, "alpha": 1.20}}

# The one sweep that stops switching, at this rail and below.
DEAD_LAW  = "lpflow_lsbuf_lh_isowell_4.A-X.rise.LOWLVPWR"
DEAD_RAIL = 0.75

RUN = {"command": "gridrail pairs --jobs 2", "cores": 2, "ngspice": "ngspice-45",
       "decks": {"pairs": 4}, "ngspice_runs": 4, "cached": 0, "seconds": {"pairs": 1.5}}


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def delay_ns(cell, edge: str, pair: dict) -> float:
    constant, per_vpwr, per_other = DELAYS[cell.name][edge]
    values = list(pair.values())
    other = values[1] if len(values) > 1 else 0.0
    raised = RAISED.get(cell.name)
    if raised is not None and raised[:2] == (edge, tuple(values)):
        return raised[2]
    return round(constant + per_vpwr * values[0] + per_other * other, 4)


def input_of(cell, arc, edge_out: str) -> str:
    return next(edge for edge in EDGES if output_edge(cell, arc, edge) == edge_out)


def pairs_record(cell, temperature: float = 25.0) -> PairsRecord:
    """A record of every legal pair with the delays of DELAYS."""
    pairs = legal_pairs(cell)
    arcs = []
    for arc in cell.arcs:
        edges = {edge: (input_of(cell, arc, edge),
                        [PairDelay(rails=dict(pair), delay=delay_ns(cell, edge, pair) * 1e-9)
                         for pair in pairs])
                 for edge in EDGES}
        arcs.append(PairArc(related=arc.related, output=arc.output, sense=arc.sense,
                            reference=REFERENCE, edges=edges))
    return PairsRecord(cell=cell.name, process="tt", temperature=temperature,
                       rails=tuple(pairs[0]), arcs=tuple(arcs))


def law_sweep(law) -> Sweep:
    """The sweep of a per-arc law from LAWS, with the conditions of `make law`."""
    corner = parse_corner(law.corner)
    swept = swept_pins(law.cell, corner, law.rail)
    conditions = {
        "cell":        law.cell.name,
        "arc":         law.arc.label,
        "sense":       law.arc.sense,
        "input_edge":  law.edge,
        "output_edge": law.edge_out,
        "slew_ns":     REFERENCE[0],
        "load_pF":     REFERENCE[1],
        "corner":      corner.name,
        "process":     corner.process,
        "temperature": corner.temperature,
        "swept":       swept,
        "rails":       {pg_pin.name: corner.rails[pg_pin.voltage] for pg_pin in law.cell.pg_pins
                        if pg_pin.name not in swept},
    }
    points = []
    for x in law.supplies:
        dead = law.name == DEAD_LAW and x <= DEAD_RAIL + 1e-9
        points.append(SweepPoint(x, None if dead else law_value("delay", LAWS[law.edge_out], x)))
    return Sweep(name=law.name, quantity=f"cell_{law.edge_out}", axis=law.rail, unit="s",
                 conditions=conditions, points=points)


def write_build(build: Path, cells=WRITTEN) -> Path:
    """Pairs, run records, sweeps and fits of the cells under build/results."""
    pairs_folder, law_folder = build / "results" / "pairs", build / "results" / "law"
    (law_folder / "sweeps").mkdir(parents=True)
    pairs_folder.mkdir(parents=True)

    # rail pairs and runs
    for cell in cells:
        pairs_path(build, cell.name).write_text(pairs_text(pairs_record(cell), GENERATOR))
    (pairs_folder / "run.json").write_text(run_text(RUN))
    (law_folder / "run.json").write_text(run_text({**RUN, "command": "gridrail law --jobs 2",
                                                   "decks": {"arc": 6}}))

    # sweeps and fits
    for law in arc_laws(cells):
        sweep = law_sweep(law)
        fit = law_fit(sweep, "delay", grow(sweep, "delay"))
        sweep_path(law_folder, sweep.name).write_text(sweep_text(sweep, GENERATOR))
        fit_path(law_folder, fit.name).write_text(fit_text(fit, GENERATOR))
    return build


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return write_build(tmp_path_factory.mktemp("build"))


@pytest.fixture(scope="module")
def entries(build):
    return arc_entries(build / "results" / "law", WRITTEN)


@pytest.fixture(scope="module")
def written(build, tmp_path_factory):
    """Two builds of the datasheets from the same inputs."""
    first, second = tmp_path_factory.mktemp("first"), tmp_path_factory.mktemp("second")
    datasheet.write_datasheets(WRITTEN, build, first)
    datasheet.write_datasheets(WRITTEN, build, second)
    return first, second


def text_of(folder: Path, cell) -> str:
    return datasheet.datasheet_path(folder, cell).read_text()


def section(text: str, title: str) -> str:
    """The lines under a heading down to the next heading of any level."""
    lines = text.splitlines()
    start = lines.index(title)
    end = next((number for number in range(start + 1, len(lines))
                if lines[number].startswith("#")), len(lines))
    return "\n".join(lines[start:end])


def chunks(image: bytes) -> list[tuple[bytes, bytes]]:
    """(type, data) of every chunk of a PNG."""
    found, position = [], len(PNG_SIGNATURE)
    while position < len(image):
        length = int.from_bytes(image[position:position + 4], "big")
        kind = image[position + 4:position + 8]
        found.append((kind, image[position + 8:position + 8 + length]))
        position += 12 + length
    return found


# ------------------------------------------------------------------
# Cell description
# ------------------------------------------------------------------

SECTIONS = ["## 1. Run", "## 2. Pins", "## 3. Supplies", "## 4. Function and attributes",
            "## 5. Delay over rail pairs", "## 6. Worst delay", "## 7. Delay against each rail",
            "## 8. Outside the declared range"]


@pytest.mark.parametrize("cell", WRITTEN)
def test_sections_in_order(written, cell):
    lines = text_of(written[0], cell).splitlines()
    assert lines[0] == f"# {cell.name}"
    assert [line for line in lines if line.startswith("## ")] == SECTIONS


def test_run_table_gives_both_runs(written):
    header, rows = section_table(text_of(written[0], SHIFTER), "Run", "test")
    assert header == ["item", "rail pairs", "laws"]
    assert row_of(header, rows, {"item": "command"}, "test") == {
        "item": "command", "rail pairs": "`gridrail pairs --jobs 2`",
        "laws": "`gridrail law --jobs 2`"}
    assert row_of(header, rows, {"item": "decks"}, "test")["laws"] == "6 arc"


@pytest.mark.parametrize("pg_pin, declared", [
    ("LOWLVPWR", "1.20 to 2.10"),
    ("VPWR",     "1.20 to 2.10"),
    ("VPB",      "follows VPWR"),
    ("VGND",     "0"),
])
def test_supplies_give_the_declared_ranges(written, pg_pin, declared):
    header, rows = section_table(text_of(written[0], SHIFTER), "Supplies", "test")
    assert row_of(header, rows, {"pg_pin": pg_pin}, "test")["declared range (V)"] == declared


@pytest.mark.parametrize("cell, heading, key, column, value", [
    (SHIFTER,   "Pins", {"pin": "A"}, "attributes",
     "level_shifter_data_pin true, input_signal_level LOWLVPWR"),
    (SHIFTER,   "Pins", {"pin": "X"}, "power_down_function", "(!LOWLVPWR+!VPWR+VGND)"),
    (SHIFTER,   "Function and attributes", {"attribute": "is_level_shifter"}, "value", "true"),
    (SHIFTER,   "Function and attributes", {"attribute": "input_voltage_range"}, "value",
     "1.20 to 2.10 V"),
    (ALWAYS_ON, "Function and attributes", {"attribute": "always_on"}, "value", "true"),
    (ALWAYS_ON, "Supplies", {"pg_pin": "VPB"}, "declared range (V)", "1.20 to 2.10"),
])
def test_pins_and_attributes_of_the_description(written, cell, heading, key, column, value):
    header, rows = section_table(text_of(written[0], cell), heading, "test")
    assert row_of(header, rows, key, "test")[column] == value


# ------------------------------------------------------------------
# Pairs and worst delay
# ------------------------------------------------------------------

@pytest.mark.parametrize("cell, pair", [
    (SHIFTER,   {"VPWR": 1.80, "LOWLVPWR": 1.20}),
    (SHIFTER,   {"VPWR": 2.10, "LOWLVPWR": 1.95}),
    (ALWAYS_ON, {"VPWR": 1.40, "KAPWR": 1.95}),
])
def test_pairs_table_holds_rise_and_fall_in_their_columns(written, cell, pair):
    header, rows = section_table(text_of(written[0], cell), datasheet.PAIRS_HEADING, "test")
    row = row_of(header, rows, {f"{rail} (V)": f"{value:.2f}" for rail, value in pair.items()},
                 "test")
    assert row["A-X rise (ns)"] == f"{delay_ns(cell, 'rise', pair):.4f}"
    assert row["A-X fall (ns)"] == f"{delay_ns(cell, 'fall', pair):.4f}"
    assert row["A-X rise (ns)"] != row["A-X fall (ns)"]


@pytest.mark.parametrize("cell", WRITTEN)
def test_pairs_table_holds_every_legal_pair_in_order(written, cell):
    header, rows = section_table(text_of(written[0], cell), datasheet.PAIRS_HEADING, "test")
    rails = list(legal_pairs(cell)[0])
    assert header == [f"{rail} (V)" for rail in rails] + ["A-X rise (ns)", "A-X fall (ns)"]
    assert [row[:2] for row in rows] == [[f"{value:.2f}" for value in pair.values()]
                                         for pair in legal_pairs(cell)]


def test_shifter_pairs_name_an_illegal_pair(written):
    # 36 grid pairs less the 21 legal ones
    assert ("15 of the 36 pairs lie outside the cell's legal range and are not run, as at "
            "VPWR 1.20 V, LOWLVPWR 1.40 V") in text_of(written[0], SHIFTER)


@pytest.mark.parametrize("cell, worst", [
    # raised inner rise, over a fall that is slower at every other pair
    (SHIFTER,   {"worst delay (ns)": "0.9000", "output edge": "rise", "VPWR (V)": "1.60",
                 "LOWLVPWR (V)": "1.40"}),
    # 0.1000 + 0.0200 * 2.10 + 0.2000 * 2.10 on the last pair
    (ALWAYS_ON, {"worst delay (ns)": "0.5620", "output edge": "fall", "VPWR (V)": "2.10",
                 "KAPWR (V)": "2.10"}),
])
def test_worst_delay_names_its_pair_and_edge(written, cell, worst):
    header, rows = section_table(text_of(written[0], cell), datasheet.WORST_HEADING, "test")
    assert len(rows) == 1
    assert row_of(header, rows, {"arc": "A-X"}, "test") == {"arc": "A-X", **worst}


# ------------------------------------------------------------------
# Rebuild and plots
# ------------------------------------------------------------------

def test_rebuild_is_byte_identical(written):
    first, second = written
    names = sorted(path.name for path in first.iterdir())
    assert names == sorted(path.name for path in second.iterdir())
    for name in names:
        assert (first / name).read_bytes() == (second / name).read_bytes(), name


def test_plot_per_rail_of_the_pairs(written):
    assert sorted(path.name for path in written[0].glob("*.png")) == [
        "lpflow_clkbufkapwr_1.KAPWR.png", "lpflow_clkbufkapwr_1.VPWR.png",
        "lpflow_lsbuf_lh_isowell_4.LOWLVPWR.png", "lpflow_lsbuf_lh_isowell_4.VPWR.png"]
    for cell in WRITTEN:
        text = text_of(written[0], cell)
        for rail in legal_pairs(cell)[0]:
            assert f"![Delay against {rail}]({datasheet.plot_name(cell, rail)})" in text


def test_plots_are_small_pngs_without_software_text(written):
    for path in written[0].glob("*.png"):
        image = path.read_bytes()
        assert image.startswith(PNG_SIGNATURE)
        assert len(image) < datasheet.PLOT_LIMIT, path.name
        found = chunks(image)
        assert found[0][0] == b"IHDR" and found[-1][0] == b"IEND"
        keywords = [data.split(b"\0")[0] for kind, data in found
                    if kind in (b"tEXt", b"zTXt", b"iTXt")]
        assert b"Software" not in keywords, path.name


# ------------------------------------------------------------------
# Rails with and without a law
# ------------------------------------------------------------------

def test_pairs_above_the_sweep_top_are_table_values(written):
    text = text_of(written[0], SHIFTER)
    above = ("The pairs at 2.10 V lie above the sweep's top of 2.00 V, where no law is "
             "fitted, and their delays are table values")
    assert above in section(text, "### 7.1 VPWR")

    # at VPWR 1.80 V the LOWLVPWR pairs stop at 1.80 V, under the top
    assert "lie above the sweep's top" not in section(text, "### 7.2 LOWLVPWR")


def test_law_table_gives_floors_and_the_rail_not_switching(written):
    text = section(text_of(written[0], SHIFTER), "### 7.2 LOWLVPWR")
    header, rows = section_table(text, "LOWLVPWR", "test")
    for edge, dead in (("rise", "0.75"), ("fall", "none")):
        row = row_of(header, rows, {"output edge": edge}, "test")
        # LOWLVPWR stays at or below VPWR's 1.80 V
        assert row["sweep top (V)"] == "1.80"
        assert row["required floor (V)"] == "1.20"
        assert row["highest rail not switching (V)"] == dead
        assert row["check-law"] == "pass"
        assert float(row["Vth (V)"]) == pytest.approx(LAWS[edge]["Vth"], abs=2e-4)
        assert float(row["alpha"]) == pytest.approx(LAWS[edge]["alpha"], abs=2e-4)
    assert "The band from the growth floor up to the required floor is fitted but not " \
           "judged, and the region below the growth floor is shaded table-only." in text


def test_always_on_sentence_for_clkbufkapwr_only(written):
    sentence = "The always-on timing of this datasheet holds only while the n-well VPB is at KAPWR."
    assert sentence in section(text_of(written[0], ALWAYS_ON), "## 3. Supplies")
    assert "always-on timing" not in text_of(written[0], SHIFTER)


@pytest.mark.parametrize("edge, least, greatest", [
    # 0.2000 + 0.0100 VPWR + 0.1000 * 1.40, VPWR from 1.20 to 2.10
    ("rise", 0.3520, 0.3610),
    # 0.1000 + 0.0200 VPWR + 0.2000 * 1.40
    ("fall", 0.4040, 0.4220),
])
def test_spread_over_vpwr_of_clkbufkapwr(written, edge, least, greatest):
    text = section(text_of(written[0], ALWAYS_ON), "### 7.1 VPWR")
    header, rows = section_table(text, "VPWR", "test")
    row = row_of(header, rows, {"output edge": edge, "KAPWR (V)": "1.40"}, "test")
    assert row["least (ns)"] == f"{least:.4f}"
    assert row["greatest (ns)"] == f"{greatest:.4f}"
    assert row["spread (%)"] == f"{100 * (greatest - least) / least:.3f}"
    assert row["spread (%)"] == {"rise": "2.557", "fall": "4.455"}[edge]
    assert "no law is fitted against it" in text


# ------------------------------------------------------------------
# Table-only values
# ------------------------------------------------------------------

def test_table_only_rows_run_down_to_the_rail_not_switching(entries):
    shifter = [entry for entry in entries if entry.law.cell is SHIFTER]
    columns, rows = datasheet.table_only_rows(shifter)
    assert [entry.law.name for entry in columns] == [DEAD_LAW,
                                                     "lpflow_lsbuf_lh_isowell_4.A-X.fall.LOWLVPWR"]
    xs = [round(115 - 5 * number) / 100 for number in range(12)]
    assert [row[0] for row in rows] == [f"{x:.2f}" for x in xs]
    for row, x in zip(rows, xs):
        rise = law_value("delay", LAWS["rise"], x)
        expected = f"{rise * 1e9:.4f}" if x > DEAD_RAIL + 1e-9 else \
            "did not switch" if x == DEAD_RAIL else ""
        assert row[1] == expected, x
        assert row[2] == f"{law_value('delay', LAWS['fall'], x) * 1e9:.4f}", x


def test_table_only_rows_empty_when_the_sweep_ends_at_the_floor(entries):
    vpwr = [entry for entry in entries if entry.law.cell is SHIFTER and entry.law.rail == "VPWR"]
    assert len(vpwr) == 2
    assert vpwr[0].files.sweep.points[-1].x == vpwr[0].floor
    assert datasheet.table_only_rows(vpwr) == ([], [])


def ending(entry: ArcEntry, bottom: float, dead: float | None = None) -> ArcEntry:
    """The entry with its sweep cut at a bottom rail, not switching from `dead` down."""
    sweep = entry.files.sweep
    points = [SweepPoint(point.x, None if dead is not None and point.x <= dead + 1e-9
                         else point.value)
              for point in sweep.points if point.x >= bottom - 1e-9]
    files = LawFiles(fit=entry.files.fit, sweep=replace(sweep, points=points),
                     training=entry.files.training, held_out=entry.files.held_out)
    return replace(entry, files=files)


AT_115 = f"{law_value('delay', LAWS['rise'], 1.15) * 1e9:.4f}"


@pytest.mark.parametrize("bottom, dead, rows", [
    # a step past the floor
    (1.15, None, [["1.15", AT_115]]),
    # not switching a step past the floor, nothing below it
    (1.05, 1.15, [["1.15", "did not switch"]]),
    # not switching at the floor
    (1.05, 1.20, []),
])
def test_table_only_rows_at_the_floor(entries, bottom, dead, rows):
    entry = next(entry for entry in entries if entry.law.name ==
                 "lpflow_clkbufkapwr_1.A-X.rise.KAPWR")
    columns, found = datasheet.table_only_rows([ending(entry, bottom, dead)])
    assert found == rows
    assert len(columns) == (1 if rows else 0)


def test_table_only_section_holds_the_rows(written):
    text = text_of(written[0], SHIFTER)
    header, rows = section_table(text, datasheet.TABLE_ONLY_HEADING, "test")
    assert header == ["rail (V)", "A-X rise LOWLVPWR (ns)", "A-X fall LOWLVPWR (ns)"]
    assert row_of(header, rows, {"rail (V)": "0.75"}, "test")["A-X rise LOWLVPWR (ns)"] == \
        "did not switch"
    assert "0.70" not in [row[0] for row in rows if row[1]]


# ------------------------------------------------------------------
# Temperature
# ------------------------------------------------------------------

@pytest.mark.parametrize("temperature, words", [
    (-40.0,  "-40 C"),
    (125.0,  "125 C"),
    (25.0,   "25 C"),
    (-40.1,  "-40.1 C, extrapolated"),
    (125.1,  "125.1 C, extrapolated"),
])
def test_temperature_words(temperature, words):
    assert temperature_words(temperature) == words


@pytest.mark.parametrize("temperature, words", [(150.0, "150 C, extrapolated"),
                                                (125.0, "125 C")])
def test_pairs_temperature_in_the_datasheet(temperature, words):
    data = datasheet.cell_data(ALWAYS_ON, pairs_record(ALWAYS_ON, temperature), [])
    text, _ = datasheet.render(data, RUN, RUN)
    assert f"at process tt and {words}, in one deck per arc" in text
    line = "150 C lies outside the models' -40 C to 125 C, so every value here is extrapolated."
    if "extrapolated" in words:
        assert text.splitlines().count(line) == 1
    else:
        assert "extrapolated" not in text


# ------------------------------------------------------------------
# Pairs records held to the cell
# ------------------------------------------------------------------

def arc_changed(record: PairsRecord, **changes) -> PairsRecord:
    return replace(record, arcs=tuple(replace(arc, **changes) for arc in record.arcs))


@pytest.mark.parametrize("cell, record, message", [
    (SHIFTER, pairs_record(ALWAYS_ON),
     "the record is not of sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"),
    (ISOLATION, replace(pairs_record(ISOLATION), arcs=pairs_record(ISOLATION).arcs[:1]),
     r"arcs \['A-X'\], the cell's are \['A-X', 'SLEEP_B-X'\]"),
    (ISOLATION, replace(pairs_record(ISOLATION), arcs=pairs_record(ISOLATION).arcs[::-1]),
     r"arcs \['SLEEP_B-X', 'A-X'\], the cell's are \['A-X', 'SLEEP_B-X'\]"),
    (SHIFTER, arc_changed(pairs_record(SHIFTER), sense="negative_unate"),
     "A-X: sense negative_unate, the cell's is positive_unate"),
    (SHIFTER, arc_changed(pairs_record(SHIFTER), edges={
        "rise": ("fall", pairs_record(SHIFTER).arcs[0].points("rise")),
        "fall": ("rise", pairs_record(SHIFTER).arcs[0].points("fall"))}),
     "A-X: output rise is held under input fall, which the function does not give"),
])
def test_pairs_record_apart_from_its_cell_fails(cell, record, message):
    with pytest.raises(GridrailError, match=message):
        datasheet.cell_data(cell, record, [])


def second_arc(record: PairsRecord, change) -> PairsRecord:
    """The record with the second arc's points of both edges changed."""
    first, arc = record.arcs
    edges = {edge: (arc.input_edge(edge), change(arc.points(edge))) for edge in EDGES}
    return replace(record, arcs=(first, replace(arc, edges=edges)))


def without_160(points: list) -> list:
    return [point for point in points if point.rails["VPWR"] != 1.60]


def test_second_arc_in_another_order_is_printed_at_its_own_pairs():
    record = second_arc(pairs_record(ISOLATION), lambda points: points[::-1])
    try:
        data = datasheet.cell_data(ISOLATION, record, [])
    except GridrailError:
        return
    header, rows = section_table(datasheet._pairs_section(data), datasheet.PAIRS_HEADING, "test")
    row = row_of(header, rows, {"VPWR (V)": "1.20"}, "test")
    assert row["SLEEP_B-X rise (ns)"] == f"{delay_ns(ISOLATION, 'rise', {'VPWR': 1.20}):.4f}"


@pytest.mark.parametrize("record", [
    second_arc(pairs_record(ISOLATION), without_160),
    replace(second_arc(pairs_record(ISOLATION), without_160),
            arcs=tuple(replace(arc, edges={edge: (arc.input_edge(edge),
                                                  without_160(arc.points(edge)))
                                           for edge in EDGES})
                       for arc in pairs_record(ISOLATION).arcs)),
], ids=["second arc", "every arc"])
def test_pairs_record_lacking_a_legal_pair_fails(record):
    with pytest.raises(GridrailError, match="1.60"):
        datasheet.cell_data(ISOLATION, record, [])


# ------------------------------------------------------------------
# Target folder and inputs
# ------------------------------------------------------------------

def test_stale_datasheet_files_go_and_others_stay(build, tmp_path):
    target = tmp_path / "datasheet"
    target.mkdir()
    stale = [target / "lpflow_gone_1.md", target / "lpflow_gone_1.VPWR.png",
             target / "lpflow_lsbuf_lh_isowell_4.VPWRIN.png"]
    kept = [target / "notes.txt", target / "lpflow_gone_1.json"]
    for path in stale + kept:
        path.write_text("old\n")
    datasheet.write_datasheets(WRITTEN, build, target)
    assert not any(path.exists() for path in stale)
    assert all(path.read_text() == "old\n" for path in kept)
    assert datasheet.datasheet_path(target, SHIFTER).exists()


def test_target_that_is_a_file_fails_and_writes_nothing(build, tmp_path):
    target = tmp_path / "datasheet"
    target.write_text("not a folder\n")
    with pytest.raises(GridrailError, match=f"{target} is a file, not a folder"):
        datasheet.write_datasheets(WRITTEN, build, target)
    assert target.read_text() == "not a folder\n"
    assert [path.name for path in tmp_path.iterdir()] == ["datasheet"]


def copied(build: Path, folder: Path) -> Path:
    for path in build.rglob("*"):
        if path.is_file():
            (folder / path.relative_to(build)).parent.mkdir(parents=True, exist_ok=True)
            (folder / path.relative_to(build)).write_bytes(path.read_bytes())
    return folder


def test_missing_pairs_file_fails(build, tmp_path):
    copy = copied(build, tmp_path / "build")
    pairs_path(copy, ALWAYS_ON.name).unlink()
    with pytest.raises(GridrailError, match="no rail pairs file; run `make pairs` first"):
        datasheet.write_datasheets(WRITTEN, copy, tmp_path / "datasheet")
    assert not (tmp_path / "datasheet").exists()


def test_garbled_run_record_fails(build, tmp_path):
    copy = copied(build, tmp_path / "build")
    run = copy / "results" / "pairs" / "run.json"
    entry = json.loads(run.read_text())
    del entry["cores"]
    run.write_text(json.dumps(entry))
    with pytest.raises(GridrailError, match="run.json: lacks cores"):
        datasheet.write_datasheets(WRITTEN, copy, tmp_path / "datasheet")
    assert not (tmp_path / "datasheet").exists()

# ------------------------------------------------------------------
# test_report.py : the fit report from law results
# ------------------------------------------------------------------

import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

from gridrail.errors import GridrailError
from gridrail.kit.cells import load_cells
from gridrail.kit.corners import parse_corner
from gridrail.law import fits, report
from gridrail.law.checklaw import GATED
from gridrail.law.sweeps import ArcSweep, arc_laws, arc_sweep
from gridrail.measure.decks import Setting
from gridrail.results import (Sweep, SweepPoint, fit_path, fit_text, prediction_text,
                              run_text, sweep_path, sweep_text)

ROOT  = Path(__file__).resolve().parent.parent
CELLS = load_cells(ROOT / "cells")

DEVICE_LAWS = {"device_nfet_01v8":     {"K": 4.3e-4, "Vth": 0.80, "alpha": 1.16},
               "device_pfet_01v8":     {"K": 1.5e-4, "Vth": 0.85, "alpha": 1.15},
               "device_pfet_01v8_hvt": {"K": 1.4e-4, "Vth": 0.90, "alpha": 1.13}}
CHAIN_LAWS  = {"chain_tphl":  {"K": 4.0e-8, "Vth": 0.40, "alpha": 1.30},
               "chain_tplh":  {"K": 9.0e-8, "Vth": 0.45, "alpha": 1.40},
               "chain_tpavg": {"K": 6.0e-8, "Vth": 0.42, "alpha": 1.35}}
RUN = {"command": "gridrail law --jobs 2", "cores": 2,
       "ngspice": "ngspice-45 : Circuit level simulation program",
       "decks": {"device": 3, "chain": 31, "arc": 49}, "ngspice_runs": 83, "cached": 0,
       "seconds": {"devices": 1.0, "chain": 60.0, "arcs": 30.0}}

# Per-arc laws by output edge, and the reference point of every sweep.
RISE      = {"K": 2.0e-10, "Vth": 0.50, "alpha": 1.20}
FALL      = {"K": 1.5e-10, "Vth": 0.55, "alpha": 1.10}
REFERENCE = (0.122474, 0.016573)

# Every per-arc sweep stops switching below DEAD_BELOW, and SLOW below
# 0.85 V. BENT has its held-out point at 1.45 V measured 3% high, MISSED
# its point at 1.35 V 6% high, past the 5% bound.
DEAD_BELOW = 0.67
SLOW       = "lpflow_lsbuf_lh_isowell_4.A-X.rise.LOWLVPWR"
BENT       = "lpflow_isobufsrc_4.A-X.rise.VPWR"
MISSED     = "lpflow_inputiso1n_1.SLEEP_B-X.rise.VPWR"
BENDS      = {BENT: (1.45, 0.03), MISSED: (1.35, 0.06)}


# ------------------------------------------------------------------
# Histogram bins
# ------------------------------------------------------------------

@pytest.mark.parametrize("error, place", [
    (0.004999, 0), (0.005, 0), (0.005001, 1), (-0.009999, 1), (0.010001, 2),
    (0.019999, 2), (0.020001, 3), (0.039999, 4), (0.049999, 5), (0.05, 5), (0.050001, 6),
])
def test_histogram_bin_edges(error, place):
    counts = report.histogram([error])
    assert counts.index(1) == place and sum(counts) == 1


@pytest.mark.parametrize("place, edge", list(enumerate(report.BIN_EDGES)))
def test_histogram_bins_just_each_side_of_every_edge(place, edge):
    below, above = edge / 100 - 1e-6, edge / 100 + 1e-6
    assert report.histogram([below, above]) == [1 if number in (place, place + 1) else 0
                                                for number in range(len(report.BIN_EDGES) + 1)]


def test_histogram_labels_match_the_bins():
    assert report.bin_labels() == ["0 to 0.5%", "0.5 to 1%", "1 to 2%", "2 to 3%", "3 to 4%",
                                   "4 to 5%", "over 5%"]


def test_histogram_refuses_a_value_that_is_not_finite():
    with pytest.raises(GridrailError, match="cannot be binned"):
        report.histogram([0.01, float("nan")])


# ------------------------------------------------------------------
# Arc classes
# ------------------------------------------------------------------

def cell_named(short_name: str):
    return next(cell for cell in CELLS if cell.name.endswith(short_name))


def arc_named(cell, label: str):
    return next(arc for arc in cell.arcs if arc.label == label)


@pytest.mark.parametrize("short_name, label, kind", [
    ("lpflow_lsbuf_lh_isowell_4",        "A-X",       "shifter arcs"),
    ("lpflow_lsbuf_lh_hl_isowell_tap_1", "A-X",       "shifter arcs"),
    ("lpflow_isobufsrc_4",               "A-X",       "isolation data arcs"),
    ("lpflow_inputiso1n_1",              "A-X",       "isolation data arcs"),
    ("lpflow_isobufsrc_4",               "SLEEP-X",   "isolation enable arcs"),
    ("lpflow_inputiso1n_1",              "SLEEP_B-X", "isolation enable arcs"),
    ("lpflow_clkbufkapwr_1",             "A-X",       "always-on arc"),
])
def test_arc_class_from_the_attributes(short_name, label, kind):
    cell = cell_named(short_name)
    assert report.arc_class(cell, arc_named(cell, label)) == kind


def test_arc_of_no_class_fails():
    cell = replace(cell_named("lpflow_clkbufkapwr_1"), attributes={})
    with pytest.raises(GridrailError, match="arc A-X must fall in one histogram class .* "
                                            "it falls in none"):
        report.arc_class(cell, arc_named(cell, "A-X"))


def test_arc_of_two_classes_fails():
    cell = cell_named("lpflow_isobufsrc_4")
    cell = replace(cell, attributes={**cell.attributes, "always_on": True})
    with pytest.raises(GridrailError, match="it falls in isolation data arcs and always-on arc"):
        report.arc_class(cell, arc_named(cell, "A-X"))


# ------------------------------------------------------------------
# Law folder of known laws
# ------------------------------------------------------------------

def sweep_of(name: str, law: str, parameters: dict) -> Sweep:
    if law == "drain":
        xs = [round(2.0 - 0.01 * number, 6) for number in range(201)]
        points = [SweepPoint(x, fits.law_value(law, parameters, x) or 1e-12) for x in xs]
        conditions = {"device": name, "process": "tt", "temperature": 25.0, "Vds": 0.9,
                      "W": 1.0, "L": 0.15}
        return Sweep(name, "drain current", "Vgs", "A", conditions, points)
    xs = [round(2.0 - 0.05 * number, 6) for number in range(31)]
    points = [SweepPoint(x, fits.law_value(law, parameters, x) if x > 0.52 else None)
              for x in xs]
    conditions = {"process": "tt", "temperature": 25.0, "stages": 5, "load_pF": 10.0}
    return Sweep(name, name.split("_")[1], "VDD", "s", conditions, points)


def arc_sweep_of(law, temperature: float = 25.0) -> Sweep:
    """A per-arc sweep of a known law with the conditions law.py writes."""
    parameters = RISE if law.edge_out == "rise" else FALL
    dead_below = 0.85 if law.name == SLOW else DEAD_BELOW
    at, share = BENDS.get(law.name, (None, 0.0))
    values = []
    for x in law.supplies:
        value = None if x < dead_below else fits.law_value("delay", parameters, x)
        values.append(value * (1 + share) if x == at else value)
    corner = replace(parse_corner(law.corner), temperature=temperature)
    setting = Setting(cell=law.cell, corner=corner, header=None, netlist=None, models=None)
    return arc_sweep(ArcSweep(law=law, setting=setting, reference=REFERENCE), values)


@pytest.fixture(scope="module")
def texts():
    """Files of a law folder of known laws, one point of chain_tphl bent by 3%."""
    files, laws = {}, {}
    for name, parameters in {**DEVICE_LAWS, **CHAIN_LAWS}.items():
        law = GATED[name]
        sweep = sweep_of(name, law, parameters)
        if name == "chain_tphl":
            sweep.points[3] = SweepPoint(sweep.points[3].x, sweep.points[3].value * 1.03)
        files[sweep_path(".", name)] = sweep_text(sweep, "test")
        fit = fits.law_fit(sweep, law, fits.grow(sweep, law))
        files[fit_path(".", name)] = fit_text(fit, "test")
        laws[name] = sweep

    # the chain's own law stands in for the device's shape
    for delay, device in (("chain_tphl", "device_nfet_01v8"), ("chain_tplh", "device_pfet_01v8")):
        prediction = fits.predict(laws[delay], device, CHAIN_LAWS[delay])
        files[fit_path(".", prediction.name)] = prediction_text(prediction, "test")
    files[fit_path(".", "run")] = run_text(RUN)

    # per-arc laws
    for law in arc_laws(CELLS):
        sweep = arc_sweep_of(law)
        fit = fits.law_fit(sweep, "delay", fits.grow(sweep, "delay"))
        files[sweep_path(".", law.name)] = sweep_text(sweep, "test")
        files[fit_path(".", law.name)] = fit_text(fit, "test")
    return files


def write_folder(root: Path, texts: dict) -> tuple[Path, Path]:
    law_folder = root / "law"
    for path, text in texts.items():
        (law_folder / path).parent.mkdir(parents=True, exist_ok=True)
        (law_folder / path).write_text(text)
    floors = root / "floors.toml"
    floors.write_text("[floors]\n" + "".join(f"{name} = 1.0\n" for name in GATED))
    return law_folder, floors


@pytest.fixture
def folder(tmp_path, texts):
    return write_folder(tmp_path, texts)


@pytest.fixture(scope="module")
def text(tmp_path_factory, texts):
    """The report of the known laws, rendered once for the tests that only read it."""
    return report.render(*write_folder(tmp_path_factory.mktemp("report"), texts), CELLS)


def sections(text: str) -> dict[str, str]:
    """Body of every numbered section by its title."""
    parts = re.split(r"^## \d+\. (.+)$", text, flags=re.MULTILINE)
    return dict(zip(parts[1::2], parts[2::2]))


def tables(body: str) -> list[list[list[str]]]:
    """Every Markdown table of a section, header row first, rule left out."""
    found, rows = [], []
    for line in body.splitlines() + [""]:
        if line.startswith("|"):
            if not line.startswith("|-"):
                rows.append([cell.strip() for cell in line.strip("|").split("|")])
        elif rows:
            found.append(rows)
            rows = []
    return found


def law_rows(body: str) -> dict[tuple, dict]:
    """Rows of a cell section's law table by arc, output edge and swept rail."""
    header, *rows = tables(body)[0]
    assert header[:3] == ["arc", "output edge", "swept rail"]
    return {tuple(row[:3]): dict(zip(header, row)) for row in rows}


# ------------------------------------------------------------------
# Whole report
# ------------------------------------------------------------------

def test_report_holds_every_section(text):
    titles = [line for line in text.splitlines() if line.startswith("## ")]
    assert titles == ["## 1. Run", "## 2. Device fits", "## 3. Inverter chain",
                      "## 4. Chain laws", "## 5. Study prediction",
                      "## 6. lpflow_clkbufkapwr_1", "## 7. lpflow_inputiso1n_1",
                      "## 8. lpflow_isobufsrc_4", "## 9. lpflow_lsbuf_lh_hl_isowell_tap_1",
                      "## 10. lpflow_lsbuf_lh_isowell_4", "## 11. Error histograms"]
    assert "This file is generated." in text
    assert "| chain sweep" not in text
    assert "| wall time of the chain sweep   | 60.0 s" in text
    assert "| wall time of the arc sweeps    | 30.0 s" in text
    assert "| decks                          | 3 device, 31 chain, 49 arc" in text


def test_report_table_one_marks_points_that_did_not_switch(text):
    assert "| 0.50    | did not switch | did not switch | did not switch |" in text
    assert "The chain did not switch at 0.50 V and below" in text

    # 40 ns x 1.95 / (1.95 - 0.4)^1.3 = 78 ns / 1.76775 = 44.124 ns, by hand
    assert "| 1.95    | 44.12 " in text


def test_report_bent_point_shows_its_error(text):
    # the 3% bend at 1.85 V, a held-out point, against a law fitted without it
    row = next(line for line in text.splitlines() if line.startswith("| 1.85    | -2.9"))
    assert row.split("|")[1].strip() == "1.85"


def test_run_record_without_the_arc_time_fails(tmp_path, texts):
    law_folder, floors = write_folder(tmp_path, {
        **texts, fit_path(".", "run"): run_text({**RUN, "seconds": {"devices": 1.0,
                                                                     "chain": 60.0}})})
    with pytest.raises(GridrailError, match="run.json: seconds lack arcs"):
        report.render(law_folder, floors, CELLS)


def test_report_without_a_run_record_fails(folder):
    law_folder, floors = folder
    (law_folder / "run.json").unlink()
    with pytest.raises(GridrailError, match="no run record file"):
        report.render(law_folder, floors, CELLS)


def test_report_without_a_floor_fails(folder):
    law_folder, floors = folder
    floors.write_text("[floors]\nchain_tphl = 1.0\n")
    with pytest.raises(GridrailError, match="^device_nfet_01v8 fails check-law: no committed "
                                            "floor$"):
        report.render(law_folder, floors, CELLS)


def test_report_with_a_garbled_fit_fails(folder):
    law_folder, floors = folder
    path = fit_path(law_folder, "chain_tplh")
    path.write_text(path.read_text().replace('"law": "delay"', '"law": "speed"'))
    with pytest.raises(GridrailError, match="law 'speed'"):
        report.render(law_folder, floors, CELLS)


# ------------------------------------------------------------------
# Device fits and chain laws held to check-law
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["device_nfet_01v8", "chain_tplh"])
def test_fit_file_with_k_and_alpha_exchanged_fails_the_report(folder, name):
    law_folder, floors = folder
    path = fit_path(law_folder, name)
    entry = json.loads(path.read_text())
    parameters = entry["parameters"]
    parameters["K"], parameters["alpha"] = parameters["alpha"], parameters["K"]
    path.write_text(json.dumps(entry))
    with pytest.raises(GridrailError, match=rf"^{name} fails check-law: \S+/{name}.json: "
                                            r"training point at 2 holds a law value that its "
                                            r"parameters do not give$"):
        report.render(law_folder, floors, CELLS)


@pytest.mark.parametrize("name, place, x", [("chain_tphl", 1, "1.85"),
                                            ("device_pfet_01v8", 0, "1.99")])
def test_edited_held_out_error_fails_the_report(folder, name, place, x):
    # chain_tphl's point at 1.85 V is the one bent by 3%
    law_folder, floors = folder
    path = fit_path(law_folder, name)
    entry = json.loads(path.read_text())
    entry["held_out"][place]["error"] -= 0.01
    path.write_text(json.dumps(entry))
    with pytest.raises(GridrailError, match=rf"^{name} fails check-law: \S+/{name}.json: "
                                            rf"held-out point at {x} holds a law value"):
        report.render(law_folder, floors, CELLS)


@pytest.mark.parametrize("floor, passes", [(2.05, False), (1.51, False), (1.50, True)])
def test_committed_floor_inside_the_first_window_fails_the_report(folder, floor, passes):
    law_folder, floors = folder
    floors.write_text(floors.read_text().replace("device_nfet_01v8 = 1.0",
                                                 f"device_nfet_01v8 = {floor}"))
    if not passes:
        with pytest.raises(GridrailError, match=rf"^device_nfet_01v8 fails check-law: committed "
                                                rf"floor {floor:g} V lies inside the first "
                                                r"window, which ends at 1.5 V$"):
            report.render(law_folder, floors, CELLS)
        return
    rows = tables(sections(report.render(law_folder, floors, CELLS))["Device fits"])[0]
    row = dict(zip(rows[0], next(row for row in rows if row[0] == "nfet_01v8")))
    assert row["committed floor (V)"] == "1.50"
    assert row["held-out points"] == "25"


def test_device_fit_held_out_miss_fails_the_report(tmp_path, texts):
    # the PMOS law written as the NMOS fit, with law values that agree with it
    sweep = sweep_of("device_nfet_01v8", "drain", DEVICE_LAWS["device_nfet_01v8"])
    growth = fits.Growth(parameters=DEVICE_LAWS["device_pfet_01v8"],
                         growth_floor=fits.grow(sweep, "drain").growth_floor)
    fit = fits.law_fit(sweep, "drain", growth)
    law_folder, floors = write_folder(tmp_path, {**texts, fit_path(".", fit.name):
                                                 fit_text(fit, "test")})
    with pytest.raises(GridrailError, match=r"^device_nfet_01v8 fails check-law: held-out miss "
                                            r"at 1.01 V: written law "):
        report.render(law_folder, floors, CELLS)


@pytest.mark.parametrize("path_of, message", [
    (fit_path,   r"device_pfet_01v8_hvt.json: no fit file"),
    (sweep_path, r"sweeps/device_pfet_01v8_hvt.json: no sweep file"),
])
def test_missing_file_of_a_device_fit_fails_the_report(folder, path_of, message):
    law_folder, floors = folder
    path_of(law_folder, "device_pfet_01v8_hvt").unlink()
    with pytest.raises(GridrailError, match=f"^device_pfet_01v8_hvt fails check-law: .*{message}"):
        report.render(law_folder, floors, CELLS)


# ------------------------------------------------------------------
# Cell sections
# ------------------------------------------------------------------

def test_every_cell_section_holds_all_its_laws(text):
    bodies = sections(text)
    for cell in CELLS:
        body = bodies[cell.name.removeprefix("sky130_fd_sc_hd__")]
        laws = [law for law in arc_laws([cell]) if law.name != MISSED]
        assert set(law_rows(body)) == {(law.arc.label, law.edge_out, law.rail) for law in laws}
        errors = tables(body)[-1]
        assert errors[0] == ["rail (V)"] + [f"{law.arc.label} {law.edge_out} {law.rail}"
                                            for law in laws]


def test_cell_section_opens_with_rail_reference_point_and_corners(text):
    body = sections(text)["lpflow_lsbuf_lh_isowell_4"]
    assert body.strip().startswith(
        "The input-side rail of lpflow_lsbuf_lh_isowell_4 is LOWLVPWR. Its laws are taken at "
        "the reference point of 0.122474 ns input slew and 0.016573 pF load. The LOWLVPWR "
        "sweeps run at tt_025C_1v80, process tt at 25 C. VPB and VPWR stay at 1.80 V, and "
        "VGND and VNB at 0.00 V. The LOWLVPWR sweeps start at 1.80 V, the highest value of "
        "the axis at which the cell is legal at tt_025C_1v80, so their first window runs "
        "from 1.80 V down to 1.35 V. At LOWLVPWR 1.85 V the cell is illegal: low-to-high "
        "shifter with VIN 1.85 V above VPWR 1.80 V. The VPWR sweeps run at "
        "tt_025C_1v80_1v20, process tt at 25 C. VPB follows VPWR. LOWLVPWR stays at 1.20 V, "
        "and VGND and VNB at 0.00 V.\n")


def test_cell_whose_sweeps_start_at_2v00_says_nothing_of_a_lower_top(text):
    for cell in CELLS:
        body = sections(text)[cell.name.removeprefix("sky130_fd_sc_hd__")]
        assert ("sweeps start at" in body) is cell.name.endswith("lpflow_lsbuf_lh_isowell_4")
    assert text.count("sweeps start at 1.80 V") == 1


def test_method_states_the_window_rule_and_the_laws_that_start_lower(text):
    method = next(line for line in sections(text)["Run"].splitlines()
                  if line.startswith("Each law is fitted"))
    assert "The first window runs from 2.00 V down to 1.50 V" not in text
    assert "The first window holds the top quarter of the axis from the sweep's top" in method
    assert ("The per-arc sweeps start at 2.00 V, except "
            "lpflow_lsbuf_lh_isowell_4.A-X.rise.LOWLVPWR and "
            "lpflow_lsbuf_lh_isowell_4.A-X.fall.LOWLVPWR, which start at 1.80 V with their "
            "first window down to 1.35 V.") in method


def test_law_rows_give_the_sweep_top_and_first_window(text):
    for cell in CELLS:
        rows = law_rows(sections(text)[cell.name.removeprefix("sky130_fd_sc_hd__")])
        for key, row in rows.items():
            lower = cell.name.endswith("lpflow_lsbuf_lh_isowell_4") and key[2] == "LOWLVPWR"
            window = ("1.80", "1.80 to 1.35", "6") if lower else ("2.00", "2.00 to 1.50", "8")
            assert (row["sweep top (V)"], row["first window (V)"],
                    row["held-out points"]) == window, (cell.name, key)


def test_sweep_from_above_the_legal_top_stops_the_report(tmp_path, texts):
    # the LH shifter's LOWLVPWR law swept from 2.00 V, as before its legal top
    law = next(law for law in arc_laws(CELLS) if law.name == SLOW)
    sweep = arc_sweep_of(replace(law, top_cv=200))
    fit = fits.law_fit(sweep, "delay", fits.grow(sweep, "delay"))
    moved = {**texts, sweep_path(".", SLOW): sweep_text(sweep, "test"),
             fit_path(".", SLOW): fit_text(fit, "test")}
    with pytest.raises(GridrailError, match=rf"sweeps/{SLOW}.json: first point at 2.00 V, the "
                                            r"law's legal top is 1.80 V$"):
        report.render(*write_folder(tmp_path, moved), CELLS)


def test_reference_points_that_differ_are_given_per_arc(tmp_path, texts):
    cell = cell_named("lpflow_isobufsrc_4")
    moved = dict(texts)
    for law in arc_laws([cell]):
        if law.arc.label == "SLEEP-X":
            sweep = arc_sweep_of(law)
            sweep.conditions["load_pF"] = 0.0112811
            moved[sweep_path(".", law.name)] = sweep_text(sweep, "test")
    body = sections(report.render(*write_folder(tmp_path, moved), CELLS))["lpflow_isobufsrc_4"]
    assert "Its arcs have reference points of their own. A-X is taken at 0.122474 ns input " \
           "slew and 0.016573 pF load. SLEEP-X is taken at 0.122474 ns input slew and " \
           "0.0112811 pF load." in body


def test_law_row_gives_the_known_law(text):
    rows = law_rows(sections(text)["lpflow_lsbuf_lh_isowell_4"])

    def at_one_and_a_half(row):
        k, vth, alpha = (float(row[key]) for key in ("K", "Vth (V)", "alpha"))
        return k * 1.5 / (1.5 - vth) ** alpha

    # rise: 0.2 ns x 1.5 / (1.5 - 0.5)^1.2 = 0.3 ns, by hand
    assert at_one_and_a_half(rows[("A-X", "rise", "LOWLVPWR")]) == pytest.approx(3.0e-10, rel=1e-3)

    # fall: 0.15 ns x 1.5 / 0.95^1.1 = 0.225 ns / 0.94514 = 0.23806 ns, by hand
    assert at_one_and_a_half(rows[("A-X", "fall", "VPWR")]) == pytest.approx(2.3806e-10, rel=1e-3)


def test_missed_law_is_named_with_its_error_and_left_out(text):
    body = sections(text)["lpflow_inputiso1n_1"]
    assert ("SLEEP_B-X", "rise", "VPWR") not in law_rows(body)
    assert ("SLEEP_B-X", "fall", "VPWR") in law_rows(body)
    missed = tables(body)[1]
    assert missed[0] == ["law", "check-law"]
    assert missed[1][0] == MISSED

    # a 6% bend against the unbent law is 1 / 1.06 - 1 = -5.66%
    assert re.match(r"held-out miss at 1.35 V: refit law \S+ s \(-5.7%\) against \S+ s "
                    r"measured, bound 5% or 2e-12 s$", missed[1][1])
    assert f"The law that missed check-law, {MISSED}, is not counted." in text


def test_law_that_passes_shows_its_bent_point(text):
    rows = tables(sections(text)["lpflow_isobufsrc_4"])[-1]
    column = rows[0].index("A-X rise VPWR")
    at = {row[0]: row[column] for row in rows[1:]}

    # 1 / 1.03 - 1 = -2.91%
    assert at["1.45"] == "-2.91"
    assert law_rows(sections(text)["lpflow_isobufsrc_4"])[("A-X", "rise", "VPWR")][
        "worst error (%)"] == "2.91 at 1.45"


def test_highest_rail_not_switching(text):
    body = sections(text)["lpflow_lsbuf_lh_isowell_4"]
    rows = law_rows(body)
    column = "highest rail not switching (V)"
    assert rows[("A-X", "rise", "LOWLVPWR")][column] == "0.80"
    assert rows[("A-X", "fall", "LOWLVPWR")][column] == "0.65"
    assert rows[("A-X", "rise", "VPWR")][column] == "none"
    errors = tables(body)[-1]
    at = {row[0]: row[1:] for row in errors[1:]}
    assert at["0.75"][0] == "did not switch" and at["0.75"][1].startswith("(")
    assert at["0.65"][:2] == ["did not switch", "did not switch"]


def test_table_only_region_follows_the_cells_floor(tmp_path, texts):
    raised = [replace(cell, law_floor=1.40) if cell.name.endswith("clkbufkapwr_1") else cell
              for cell in CELLS]
    rendered = report.render(*write_folder(tmp_path, texts), raised)
    row = law_rows(sections(rendered)["lpflow_clkbufkapwr_1"])[("A-X", "rise", "KAPWR")]
    assert row["required floor (V)"] == "1.40"
    assert row["table-only region"] == "below 1.40 V"
    assert row["held-out points"] == "6"
    errors = tables(sections(rendered)["lpflow_clkbufkapwr_1"])[-1]
    at = {line[0]: line[1] for line in errors[1:]}
    assert at["1.45"].startswith(("+", "-")) and at["1.35"].startswith("(")

    other = law_rows(sections(rendered)["lpflow_isobufsrc_4"])[("A-X", "fall", "VPWR")]
    assert other["table-only region"] == "below 1.20 V"
    assert other["held-out points"] == "8"


def test_point_that_did_not_switch_keeps_its_place_in_the_error_table(tmp_path, texts):
    # KAPWR 1.40 V, a training place, did not switch between switching points
    name = "lpflow_clkbufkapwr_1.A-X.rise.KAPWR"
    law = next(law for law in arc_laws(CELLS) if law.name == name)
    sweep = arc_sweep_of(law)
    place = next(place for place, point in enumerate(sweep.points) if point.x == 1.40)
    sweep.points[place] = SweepPoint(1.40, None)
    fit = fits.law_fit(sweep, "delay", fits.grow(sweep, "delay"))
    moved = {**texts, sweep_path(".", name): sweep_text(sweep, "test"),
             fit_path(".", name): fit_text(fit, "test")}
    raised = [replace(cell, law_floor=1.45) if cell.name.endswith("clkbufkapwr_1") else cell
              for cell in CELLS]
    body = sections(report.render(*write_folder(tmp_path, moved), raised))["lpflow_clkbufkapwr_1"]
    row = law_rows(body)[("A-X", "rise", "KAPWR")]
    assert row["growth floor (V)"] == "1.50"
    assert row["held-out points"] == "6"
    assert row["highest rail not switching (V)"] == "1.40"

    # held-out places below the gap stay the odd places of the whole axis
    errors = tables(body)[-1]
    column = errors[0].index("A-X rise KAPWR")
    at = {line[0]: line[column] for line in errors[1:]}
    assert "1.40" not in at and "1.30" not in at
    assert at["1.45"].startswith(("+", "-"))
    assert all(at[f"{1.35 - 0.1 * number:.2f}"].startswith("(") for number in range(7))
    assert at["0.65"] == "did not switch"


# ------------------------------------------------------------------
# Temperatures
# ------------------------------------------------------------------

@pytest.mark.parametrize("temperature, marked", [(126.0, True), (-41.0, True),
                                                 (125.0, False), (-40.0, False)])
def test_temperature_outside_the_models_is_marked(tmp_path, texts, temperature, marked):
    moved = dict(texts)
    cell = cell_named("lpflow_clkbufkapwr_1")
    for law in arc_laws([cell]):
        moved[sweep_path(".", law.name)] = sweep_text(arc_sweep_of(law, temperature), "test")
    rendered = report.render(*write_folder(tmp_path, moved), CELLS)
    bodies = sections(rendered)

    # section 1
    corners = {row[0]: row[1:] for row in tables(bodies["Run"])[1][1:]}
    mark = "extrapolated" if marked else "inside"
    assert corners["2 per-arc laws at tt_025C_1v80"] == ["tt", f"{temperature:g}", mark]
    assert corners["12 per-arc laws at tt_025C_1v80"] == ["tt", "25", "inside"]

    # beside the law
    body = bodies["lpflow_clkbufkapwr_1"]
    words = f"{temperature:g} C" + (", extrapolated" if marked else "")
    assert {row["temperature"] for row in law_rows(body).values()} == {words}
    assert ("so these laws are extrapolated" in body) is marked
    assert "extrapolated" not in bodies["lpflow_isobufsrc_4"]


# ------------------------------------------------------------------
# Histograms
# ------------------------------------------------------------------

def test_histogram_counts_held_out_points_per_class(text):
    rows = {row[0]: [int(count) for count in row[1:]]
            for row in tables(sections(text)["Error histograms"])[0][1:]}
    # 50 held-out points a device from 1.99 to 1.01 V, 10 a delay from 1.95 to 1.05 V
    assert sum(rows["devices"]) == 150
    assert sum(rows["chain"]) == 30
    assert rows["chain"][3] == 1

    # Each per-arc law holds 8 held-out points from 1.95 to 1.25 V, but
    # the LH shifter's two LOWLVPWR laws, which start at 1.80 V, hold 6
    # from 1.75 V. The shifters have 8 laws, with their VPWR laws, and the
    # isolation cells 4 data and 4 enable laws, of which MISSED is not
    # counted. BENT puts one data point at -2.91%; every other point fits
    # the exact law.
    assert rows["shifter arcs"]          == [60, 0, 0, 0, 0, 0, 0]
    assert rows["isolation data arcs"]   == [31, 0, 0, 1, 0, 0, 0]
    assert rows["isolation enable arcs"] == [24, 0, 0, 0, 0, 0, 0]
    assert rows["always-on arc"]         == [16, 0, 0, 0, 0, 0, 0]


# ------------------------------------------------------------------
# Missing and garbled per-arc files
# ------------------------------------------------------------------

def test_arc_of_no_class_fails_the_report(folder):
    stripped = [replace(cell, attributes={}) if cell.name.endswith("clkbufkapwr_1") else cell
                for cell in CELLS]
    with pytest.raises(GridrailError, match="arc A-X must fall in one histogram class"):
        report.render(*folder, stripped)


def test_missing_arc_fit_fails_the_report(folder):
    law_folder, floors = folder
    fit_path(law_folder, "lpflow_clkbufkapwr_1.A-X.fall.KAPWR").unlink()
    with pytest.raises(GridrailError, match=r"lpflow_clkbufkapwr_1.A-X.fall.KAPWR.json: no fit "
                                            r"file; run `make law` first"):
        report.render(law_folder, floors, CELLS)


def test_garbled_arc_sweep_fails_the_report(folder):
    law_folder, floors = folder
    path = sweep_path(law_folder, "lpflow_isobufsrc_4.SLEEP-X.fall.VPWR")
    path.write_text(path.read_text()[:400])
    with pytest.raises(GridrailError, match="sweep file is not whole JSON"):
        report.render(law_folder, floors, CELLS)


def test_sweep_of_another_edge_fails_the_report(folder):
    # a file of the wrong law is no miss, so it stops the report
    law_folder, floors = folder
    name = "lpflow_isobufsrc_4.A-X.fall.VPWR"
    path = sweep_path(law_folder, name)
    path.write_text(path.read_text().replace('"output_edge": "fall"', '"output_edge": "rise"'))
    with pytest.raises(GridrailError, match="output_edge 'rise', the law is of 'fall'"):
        report.render(law_folder, floors, CELLS)

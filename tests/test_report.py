# ------------------------------------------------------------------
# test_report.py : the fit report from law results
# ------------------------------------------------------------------

import pytest

from gridrail import fits, report
from gridrail.checklaw import GATED
from gridrail.errors import GridrailError
from gridrail.results import (Sweep, SweepPoint, fit_path, fit_text, prediction_text,
                              run_text, sweep_path, sweep_text)

DEVICE_LAWS = {"device_nfet_01v8":     {"K": 4.3e-4, "Vth": 0.80, "alpha": 1.16},
               "device_pfet_01v8":     {"K": 1.5e-4, "Vth": 0.85, "alpha": 1.15},
               "device_pfet_01v8_hvt": {"K": 1.4e-4, "Vth": 1.00, "alpha": 1.13}}
CHAIN_LAWS  = {"chain_tphl":  {"K": 4.0e-8, "Vth": 0.40, "alpha": 1.30},
               "chain_tplh":  {"K": 9.0e-8, "Vth": 0.45, "alpha": 1.40},
               "chain_tpavg": {"K": 6.0e-8, "Vth": 0.42, "alpha": 1.35}}
RUN = {"command": "gridrail law --jobs 2", "cores": 2, "ngspice": "ngspice-45 : Circuit level simulation program",
       "decks": {"device": 3, "chain": 31}, "ngspice_runs": 34, "cached": 0,
       "seconds": {"devices": 1.0, "chain": 60.0}}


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


def test_histogram_labels_match_the_bins():
    assert report.bin_labels() == ["0 to 0.5%", "0.5 to 1%", "1 to 2%", "2 to 3%", "3 to 4%",
                                   "4 to 5%", "over 5%"]


def test_histogram_refuses_a_value_that_is_not_finite():
    with pytest.raises(GridrailError, match="cannot be binned"):
        report.histogram([0.01, float("nan")])


# ------------------------------------------------------------------
# Whole report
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
    return files


@pytest.fixture
def folder(tmp_path, texts):
    law_folder = tmp_path / "law"
    for path, text in texts.items():
        (law_folder / path).parent.mkdir(parents=True, exist_ok=True)
        (law_folder / path).write_text(text)
    floors = tmp_path / "floors.toml"
    floors.write_text("[floors]\n" + "".join(f"{name} = 1.0\n" for name in GATED))
    return law_folder, floors


def test_report_holds_every_section(folder):
    text = report.render(*folder)
    for title in ("## 1. Run", "## 2. Device fits", "## 3. Inverter chain", "## 4. Chain laws",
                  "## 5. Study prediction", "## 6. Error histograms"):
        assert title in text
    assert "This file is generated." in text
    assert "| chain sweep" not in text
    assert "| wall time of the chain sweep   | 60.0 s" in text


def test_report_table_one_marks_points_that_did_not_switch(folder):
    text = report.render(*folder)
    assert "| 0.50    | did not switch | did not switch | did not switch |" in text
    assert "The chain did not switch at 0.50 V and below" in text

    # 40 ns x 1.95 / (1.95 - 0.4)^1.3 = 78 ns / 1.76775 = 44.124 ns, by hand
    assert "| 1.95    | 44.12 " in text


def test_report_bent_point_shows_its_error(folder):
    # the 3% bend at 1.85 V, a held-out point, against a law fitted without it
    text = report.render(*folder)
    row = next(line for line in text.splitlines() if line.startswith("| 1.85    | -2.9"))
    assert row.split("|")[1].strip() == "1.85"


def test_histogram_counts_held_out_points_inside_the_floors(folder):
    text = report.render(*folder)
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.splitlines() if line.startswith("| devices") or
            line.startswith("| chain  ")}
    # 50 held-out points a device from 1.99 to 1.01 V, 10 a delay from 1.95 to 1.05 V
    assert sum(int(count) for count in rows["devices"]) == 150
    assert sum(int(count) for count in rows["chain"]) == 30
    assert rows["chain"][3] == "1"


def test_report_without_a_run_record_fails(folder):
    law_folder, floors = folder
    (law_folder / "run.json").unlink()
    with pytest.raises(GridrailError, match="no run record file"):
        report.render(law_folder, floors)


def test_report_without_a_floor_fails(folder):
    law_folder, floors = folder
    floors.write_text("[floors]\nchain_tphl = 1.0\n")
    with pytest.raises(GridrailError, match="no floor of device_nfet_01v8"):
        report.render(law_folder, floors)


def test_report_with_a_garbled_fit_fails(folder):
    law_folder, floors = folder
    path = fit_path(law_folder, "chain_tplh")
    path.write_text(path.read_text().replace('"law": "delay"', '"law": "speed"'))
    with pytest.raises(GridrailError, match="law 'speed'"):
        report.render(law_folder, floors)

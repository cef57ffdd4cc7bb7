# ------------------------------------------------------------------
# test_results.py : sweep, fit and prediction files read back
# ------------------------------------------------------------------

import json

import pytest

from gridrail import fits
from gridrail.errors import GridrailError
from gridrail.results import (Sweep, SweepPoint, fit_text, prediction_text, read_fit,
                              read_prediction, read_run, read_sweep, run_text, sweep_text)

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

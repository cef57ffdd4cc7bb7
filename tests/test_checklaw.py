# ------------------------------------------------------------------
# test_checklaw.py : held-out judgement of the written laws
# ------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from gridrail.errors import GridrailError
from gridrail.kit.cells import load_cells
from gridrail.law import checklaw, fits
from gridrail.results import Sweep, SweepPoint, fit_text, sweep_path, sweep_text

ROOT  = Path(__file__).resolve().parent.parent
CELLS = load_cells(ROOT / "cells")

NMOS  = {"K": 3.0e-4, "Vth": 0.62, "alpha": 1.27}
PMOS  = {"K": 1.0e-4, "Vth": 0.85, "alpha": 1.45}
DELAY = {"K": 2.0e-8, "Vth": 0.45, "alpha": 1.40}


def axis(top: float, step: float, count: int) -> list[float]:
    return [round(top - step * number, 6) for number in range(count)]


def drain_sweep(name: str, parameters: dict) -> Sweep:
    points = [SweepPoint(x, fits.law_value("drain", parameters, x) or 1e-12)
              for x in axis(2.0, 0.01, 201)]
    return Sweep(name, "drain current", "Vgs", "A", {}, points)


def delay_sweep(name: str = "chain_tphl", step: float = 0.05, count: int = 31,
                bend: dict | None = None) -> Sweep:
    bend = bend or {}
    points = []
    for x in axis(2.0, step, count):
        value = fits.law_value("delay", DELAY, x) if x > 0.52 else None
        if x in bend:
            value = value / (1 - bend[x])
        points.append(SweepPoint(x, value))
    return Sweep(name, "tPHL", "VDD", "s", {}, points)


def write(folder, sweep: Sweep, law: str, parameters: dict | None = None):
    """Sweep and fit files; `parameters` replaces the grown law's."""
    growth = fits.grow(sweep, law)
    if parameters is not None:
        growth = fits.Growth(parameters=parameters, growth_floor=growth.growth_floor)
    fit = fits.law_fit(sweep, law, growth)
    sweep_path(folder, sweep.name).parent.mkdir(exist_ok=True)
    sweep_path(folder, sweep.name).write_text(sweep_text(sweep, "test"))
    (folder / f"{fit.name}.json").write_text(fit_text(fit, "test"))
    return fit


# ------------------------------------------------------------------
# Passing laws
# ------------------------------------------------------------------

def test_law_inside_its_floor_passes(tmp_path):
    write(tmp_path, delay_sweep(), "delay")
    summary = checklaw.check_law("chain_tphl", tmp_path, 0.80)
    assert summary.startswith("chain_tphl: floor 0.80 V committed, 0.60 V grown, "
                              "12 held-out points, worst ")


@pytest.mark.parametrize("order", [("device_nfet_01v8", "device_pfet_01v8"),
                                   ("device_pfet_01v8", "device_nfet_01v8")])
def test_nmos_and_pmos_files_read_in_either_order(tmp_path, order):
    write(tmp_path, drain_sweep("device_nfet_01v8", NMOS), "drain")
    write(tmp_path, drain_sweep("device_pfet_01v8", PMOS), "drain")
    summaries = {name: checklaw.check_law(name, tmp_path, 1.0) for name in order}
    assert summaries["device_nfet_01v8"].startswith("device_nfet_01v8: floor 1.00 V committed, "
                                                    "0.64 V grown, 50 held-out points")
    assert summaries["device_pfet_01v8"].startswith("device_pfet_01v8: floor 1.00 V committed, "
                                                    "0.86 V grown, 50 held-out points")


# ------------------------------------------------------------------
# Held-out misses
# ------------------------------------------------------------------

@pytest.mark.parametrize("share, passes", [(0.0499, True), (0.0501, False)])
def test_held_out_point_at_the_bound(tmp_path, share, passes):
    write(tmp_path, delay_sweep(bend={1.45: share}), "delay")
    if passes:
        checklaw.check_law("chain_tphl", tmp_path, 0.80)
    else:
        with pytest.raises(GridrailError, match=r"held-out miss at 1.45 V: refit law .*"
                                                r"\(-5.0%\) against .* bound 5% or 2e-12 s"):
            checklaw.check_law("chain_tphl", tmp_path, 0.80)


def test_miss_below_the_floor_is_not_judged(tmp_path):
    write(tmp_path, delay_sweep(bend={0.75: 0.2}), "delay")
    checklaw.check_law("chain_tphl", tmp_path, 0.80)


def test_exchanged_parameters_miss_on_the_written_law(tmp_path):
    write(tmp_path, drain_sweep("device_nfet_01v8", NMOS), "drain", parameters=PMOS)
    with pytest.raises(GridrailError, match=r"held-out miss at 1.01 V: written law .* "
                                            r"\(-92.3%\) against .* A measured, bound 5%$"):
        checklaw.check_law("device_nfet_01v8", tmp_path, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_is_the_larger_share(order):
    fit = fits.law_fit(delay_sweep(), "delay", fits.grow(delay_sweep(), "delay"))
    exact = {x: fits.law_value("delay", DELAY, x) for x in (1.95, 1.85)}
    points = [(1.95, exact[1.95] * 1.01), (1.85, exact[1.85] * 1.03)][::order]
    share, where = checklaw._worst_miss("delay", DELAY, points, fit)
    assert where[0] == 1.85
    assert share == pytest.approx(0.03 / 1.03 / 0.05, rel=1e-6)


# ------------------------------------------------------------------
# Ranges
# ------------------------------------------------------------------

@pytest.mark.parametrize("floor, count", [(1.44, 4), (1.28, 5)])
def test_range_needs_five_held_out_points(tmp_path, floor, count):
    # at 80 mV steps the held-out points are 1.92, 1.76, 1.60, 1.44 and 1.28 V
    write(tmp_path, delay_sweep(step=0.08, count=19), "delay")
    if count == 5:
        assert ", 5 held-out points," in checklaw.check_law("chain_tphl", tmp_path, floor)
    else:
        with pytest.raises(GridrailError, match="4 held-out points from 2 to 1.44 V, 5 at least"):
            checklaw.check_law("chain_tphl", tmp_path, floor)


def test_first_window_that_missed_fails(tmp_path):
    write(tmp_path, delay_sweep(bend={1.8: 0.2}), "delay")
    with pytest.raises(GridrailError, match="no range: the first window, 2 to 1.5 V"):
        checklaw.check_law("chain_tphl", tmp_path, 0.80)


def test_floor_inside_the_first_window_fails(tmp_path):
    write(tmp_path, delay_sweep(), "delay")
    with pytest.raises(GridrailError, match="committed floor 1.6 V lies inside the first window"):
        checklaw.check_law("chain_tphl", tmp_path, 1.6)


def test_point_that_did_not_switch_above_the_floor_fails(tmp_path):
    write(tmp_path, delay_sweep(), "delay")
    with pytest.raises(GridrailError, match="did not switch at 0.5 V, above the committed floor"):
        checklaw.check_law("chain_tphl", tmp_path, 0.50)


@pytest.mark.parametrize("floor, passes", [(1.45, True), (1.40, False)])
def test_point_that_did_not_switch_keeps_its_place_on_the_axis(tmp_path, floor, passes):
    # 1.40 V is a training place between switching points
    sweep = delay_sweep()
    sweep.points[12] = SweepPoint(1.40, None)
    write(tmp_path, sweep, "delay")
    files = checklaw.read_law("chain_tphl", tmp_path)
    assert (files.training, files.held_out) == fits.split(sweep)
    assert [x for x, _ in files.training if x < 1.40] == pytest.approx(axis(1.30, 0.10, 8))
    assert [x for x, _ in files.held_out if x < 1.40] == pytest.approx(axis(1.35, 0.10, 9))
    assert [row.x for row in files.fit.held_out] == [x for x, _ in files.held_out]
    if passes:
        assert ", 1.50 V grown, 6 held-out points," in checklaw.check_law("chain_tphl", tmp_path,
                                                                          floor)
    else:
        with pytest.raises(GridrailError, match="did not switch at 1.4 V, above the committed "
                                                "floor 1.4 V"):
            checklaw.check_law("chain_tphl", tmp_path, floor)


def test_missing_floor_fails(tmp_path):
    write(tmp_path, delay_sweep(), "delay")
    with pytest.raises(GridrailError, match="no committed floor"):
        checklaw.check_law("chain_tphl", tmp_path, None)


# ------------------------------------------------------------------
# Missing and garbled files
# ------------------------------------------------------------------

def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(GridrailError, match="chain_tphl.json: no fit file"):
        checklaw.check_law("chain_tphl", tmp_path, 0.80)


def test_truncated_fit_file_fails(tmp_path):
    write(tmp_path, delay_sweep(), "delay")
    path = tmp_path / "chain_tphl.json"
    path.write_text(path.read_text()[:500])
    with pytest.raises(GridrailError, match="fit file is not whole JSON"):
        checklaw.check_law("chain_tphl", tmp_path, 0.80)


@pytest.mark.parametrize("field, value, message", [
    ("growth_floor", "0.6", "growth_floor: '0.6' is not a finite number"),
    ("relative",     0.10,  r"bound 0.1 or 2e-12, not the specification's 0.05 or 2e-12"),
    ("law",          "drain", "drain law where delay is gated"),
    ("name",         "chain_tplh", "holds the fit of chain_tplh"),
])
def test_garbled_fit_field_fails(tmp_path, field, value, message):
    write(tmp_path, delay_sweep(), "delay")
    path = tmp_path / "chain_tphl.json"
    entry = json.loads(path.read_text())
    entry[field] = value
    path.write_text(json.dumps(entry))
    with pytest.raises(GridrailError, match=message):
        checklaw.check_law("chain_tphl", tmp_path, 0.80)


def test_fit_file_lacking_a_field_fails(tmp_path):
    write(tmp_path, delay_sweep(), "delay")
    path = tmp_path / "chain_tphl.json"
    entry = json.loads(path.read_text())
    del entry["held_out"]
    path.write_text(json.dumps(entry))
    with pytest.raises(GridrailError, match="lacks held_out"):
        checklaw.check_law("chain_tphl", tmp_path, 0.80)


def test_fit_points_apart_from_the_sweep_fail(tmp_path):
    write(tmp_path, delay_sweep(), "delay")
    sweep = delay_sweep(bend={1.45: 0.01})
    sweep_path(tmp_path, sweep.name).write_text(sweep_text(sweep, "test"))
    with pytest.raises(GridrailError, match="held-out points differ from the sweep's"):
        checklaw.check_law("chain_tphl", tmp_path, 0.80)


def test_written_law_value_apart_from_its_parameters_fails(tmp_path):
    write(tmp_path, delay_sweep(), "delay")
    path = tmp_path / "chain_tphl.json"
    entry = json.loads(path.read_text())
    entry["held_out"][3]["fitted"] *= 2
    path.write_text(json.dumps(entry))
    with pytest.raises(GridrailError, match="held-out point at 1.65 holds a law value"):
        checklaw.check_law("chain_tphl", tmp_path, 0.80)


# ------------------------------------------------------------------
# Floors and the whole check
# ------------------------------------------------------------------

def test_floors_are_read(tmp_path):
    path = tmp_path / "floors.toml"
    path.write_text("[floors]\nchain_tphl = 0.80\ndevice_nfet_01v8 = 1\n")
    assert checklaw.read_floors(path) == {"chain_tphl": 0.80, "device_nfet_01v8": 1.0}


@pytest.mark.parametrize("text, message", [
    (None,                              "committed floors not found"),
    ("[floors\n",                       "committed floors cannot be read"),
    ("[floors]\nchain_tphl = '0.8'\n",  "floor of chain_tphl '0.8' is not a number"),
    ("[floors]\nchain_tpmax = 0.8\n",   "floor of chain_tpmax, which is no gated law"),
    ("[limits]\nchain_tphl = 0.8\n",    r"one table \[floors\] expected"),
])
def test_bad_floors_fail(tmp_path, text, message):
    path = tmp_path / "floors.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(GridrailError, match=message):
        checklaw.read_floors(path)


def test_every_gated_law_needs_its_file(tmp_path, capsys):
    write(tmp_path, delay_sweep(), "delay")
    floors = tmp_path / "floors.toml"
    floors.write_text("[floors]\n" + "".join(f"{name} = 0.80\n" for name in checklaw.GATED))
    with pytest.raises(GridrailError, match="^5 of 6 laws failed, first device_nfet_01v8: "):
        checklaw.check_all(tmp_path, floors, [])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ["FAIL"] * 3 + ["PASS"] + ["FAIL"] * 2


def test_unknown_law_without_a_sweep_description_fails(tmp_path):
    write(tmp_path, delay_sweep(), "delay")
    with pytest.raises(GridrailError, match="chain_tpmax is no gated law"):
        checklaw.check_law("chain_tpmax", tmp_path, 0.80)


# ------------------------------------------------------------------
# The legal top of a per-arc sweep
# ------------------------------------------------------------------

# The LH shifter's LOWLVPWR may not pass VPWR, 1.80 V at tt_025C_1v80.
LH_INPUT  = "lpflow_lsbuf_lh_isowell_4.A-X.rise.LOWLVPWR"
ISOLATION = "lpflow_isobufsrc_4.A-X.rise.VPWR"


def arc_sweep(name: str, top: float) -> Sweep:
    """A per-arc sweep of DELAY from a top down to 0.60 V, with the
    conditions the law's expectations ask for."""
    floor, sweep_of = checklaw.arc_expectations(CELLS)[name]
    conditions = {key: value for key, value in sweep_of.items() if key not in ("axis", "top")}
    count = round((top - 0.60) / 0.05) + 1
    points = [SweepPoint(x, fits.law_value("delay", DELAY, x)) for x in axis(top, 0.05, count)]
    return Sweep(name, "cell_rise", sweep_of["axis"], "s", conditions, points)


def test_arc_expectations_hold_each_laws_legal_top():
    tops = {name: sweep_of["top"] for name, (_, sweep_of) in
            checklaw.arc_expectations(CELLS).items()}
    assert len(tops) == 18
    assert {name for name, top in tops.items() if top != 2.00} == \
        {LH_INPUT, "lpflow_lsbuf_lh_isowell_4.A-X.fall.LOWLVPWR"}
    assert tops[LH_INPUT] == 1.80


def test_sweep_from_the_legal_top_passes(tmp_path):
    write(tmp_path, arc_sweep(LH_INPUT, 1.80), "delay")
    floor, sweep_of = checklaw.arc_expectations(CELLS)[LH_INPUT]
    summary = checklaw.check_law(LH_INPUT, tmp_path, floor, sweep_of)
    assert summary.startswith(f"{LH_INPUT}: floor 1.20 V required, ")
    assert ", 6 held-out points, " in summary

    # held out from 1.75 V, the first window from 1.80 down to 1.35 V
    files = checklaw.read_law(LH_INPUT, tmp_path, sweep_of)
    assert [x for x, _ in files.held_out][:6] == pytest.approx(axis(1.75, 0.10, 6))
    assert (files.fit.top, files.fit.first_floor) == (1.80, 1.35)


@pytest.mark.parametrize("name, top, legal", [
    # the LH shifter above its legal top, and a law whose top is 2.00 V below it
    (LH_INPUT,  2.00, 1.80),
    (ISOLATION, 1.80, 2.00),
])
def test_sweep_not_from_the_legal_top_fails(tmp_path, name, top, legal):
    write(tmp_path, arc_sweep(name, top), "delay")
    floor, sweep_of = checklaw.arc_expectations(CELLS)[name]
    with pytest.raises(GridrailError, match=rf"sweeps/{name}.json: first point at {top:.2f} V, "
                                            rf"the law's legal top is {legal:.2f} V$"):
        checklaw.check_law(name, tmp_path, floor, sweep_of)


def test_sweep_from_above_the_legal_top_fails_check_all(tmp_path, capsys):
    write(tmp_path, arc_sweep(LH_INPUT, 2.00), "delay")
    floors = tmp_path / "floors.toml"
    floors.write_text("[floors]\n")
    with pytest.raises(GridrailError, match="^24 of 24 laws failed"):
        checklaw.check_all(tmp_path, floors, CELLS)
    lines = capsys.readouterr().out.splitlines()
    [line] = [line for line in lines if line.startswith(f"FAIL {LH_INPUT}:")]
    assert line.endswith("first point at 2.00 V, the law's legal top is 1.80 V")

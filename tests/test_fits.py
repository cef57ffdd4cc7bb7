# ------------------------------------------------------------------
# test_fits.py : alpha-power laws and the growing-window rule
# ------------------------------------------------------------------

import math
from types import SimpleNamespace

import pytest

from gridrail.errors import GridrailError
from gridrail.law import fits
from gridrail.results import LawPoint, Sweep, SweepPoint

DRAIN = {"K": 3.0e-4, "Vth": 0.62, "alpha": 1.27}
DELAY = {"K": 2.0e-8, "Vth": 0.45, "alpha": 1.40}


def axis(top: float, step: float, count: int) -> list[float]:
    return [round(top - step * number, 6) for number in range(count)]


def drain_sweep(parameters=DRAIN, leak: float = 1e-12) -> Sweep:
    points = [SweepPoint(x, fits.law_value("drain", parameters, x) or leak)
              for x in axis(2.0, 0.01, 201)]
    return Sweep("device_test", "drain current", "Vgs", "A", {}, points)


def delay_sweep(parameters=DELAY, dead_below: float = 0.52) -> Sweep:
    points = [SweepPoint(x, fits.law_value("delay", parameters, x) if x > dead_below else None)
              for x in axis(2.0, 0.05, 31)]
    return Sweep("chain_test", "tPHL", "VDD", "s", {}, points)


# ------------------------------------------------------------------
# Laws against hand calculations
# ------------------------------------------------------------------

def test_drain_law_by_hand():
    # 1e-4 A/V^1.5 times (2.5 - 0.5)^1.5 = 2^1.5 = 2.8284
    assert fits.law_value("drain", {"K": 1e-4, "Vth": 0.5, "alpha": 1.5}, 2.5) == \
        pytest.approx(2.8284271e-4, rel=1e-7)
    assert fits.law_value("drain", {"K": 1e-4, "Vth": 0.5, "alpha": 1.5}, 0.4) == 0.0


def test_delay_law_by_hand():
    # 2 ns times 1.8 V over (1.8 - 0.8)^2 = 3.6 ns
    assert fits.law_value("delay", {"K": 2e-9, "Vth": 0.8, "alpha": 2.0}, 1.8) == \
        pytest.approx(3.6e-9, rel=1e-12)
    assert fits.law_value("delay", {"K": 2e-9, "Vth": 0.8, "alpha": 2.0}, 0.8) is None


def test_unknown_law_fails():
    with pytest.raises(GridrailError, match="law 'power'"):
        fits.law_value("power", DRAIN, 1.0)


@pytest.mark.parametrize("law, parameters, message", [
    ("delay", {"K": 1.0, "Vth": -1e200, "alpha": 5.0}, "Numerical result out of range"),
    ("drain", {"K": 1.0, "Vth": 1.5, "alpha": -1.0}, "cannot be raised to a negative power"),
])
def test_law_without_a_value_fails(law, parameters, message):
    with pytest.raises(GridrailError, match=rf"^{law} law of K 1, .* has no value at 1 "
                                            rf"\(.*{message}.*\)$"):
        fits.law_value(law, parameters, 1.0)


def test_bound_is_the_larger_of_share_and_floor():
    assert fits.bound_of(0.05, 2e-12, 1e-9) == pytest.approx(5e-11)
    assert fits.bound_of(0.05, 2e-12, 1e-11) == pytest.approx(2e-12)


# ------------------------------------------------------------------
# Fits of known laws
# ------------------------------------------------------------------

def test_drain_law_is_fitted_back():
    growth = fits.grow(drain_sweep(), "drain")
    for name, value in DRAIN.items():
        assert growth.parameters[name] == pytest.approx(value, rel=1e-4)

    # growth stops where the law runs into the leakage floor at Vth
    assert growth.growth_floor == pytest.approx(0.64)


def test_delay_law_is_fitted_back_down_to_the_last_switching_training_point():
    growth = fits.grow(delay_sweep(), "delay")
    for name, value in DELAY.items():
        assert growth.parameters[name] == pytest.approx(value, rel=1e-4)
    assert growth.growth_floor == pytest.approx(0.60)


def test_training_and_held_out_points_alternate_from_the_top():
    sweep = delay_sweep()
    training, held_out = fits.split(sweep)
    assert [x for x, _ in training][:3] == [2.0, 1.9, 1.8]
    assert [x for x, _ in held_out][:3] == [1.95, 1.85, 1.75]

    # the points that did not switch are neither
    assert 0.5 not in [x for x, _ in training + held_out]


@pytest.mark.parametrize("gap, training_below, held_out_below, growth_floor", [
    (1.40, axis(1.30, 0.10, 8), axis(1.35, 0.10, 9), 1.50),
    (1.45, axis(1.40, 0.10, 9), axis(1.35, 0.10, 9), 1.50),
    (1.10, axis(1.00, 0.10, 5), axis(1.05, 0.10, 6), 1.20),
])
def test_point_that_did_not_switch_keeps_its_place_on_the_axis(gap, training_below,
                                                               held_out_below, growth_floor):
    # one point between switching points did not switch
    sweep = delay_sweep()
    place = next(place for place, point in enumerate(sweep.points) if point.x == gap)
    sweep.points[place] = SweepPoint(gap, None)
    training, held_out = fits.split(sweep)
    assert [x for x, _ in training if x < gap] == pytest.approx(training_below)
    assert [x for x, _ in held_out if x < gap] == pytest.approx(held_out_below)

    # growth ends above it
    assert fits.grow(sweep, "delay").growth_floor == pytest.approx(growth_floor)


def test_first_window_ends_at_a_quarter_of_the_axis():
    assert fits.first_floor(2.0) == 1.5


def test_first_window_that_misses_leaves_no_range():
    sweep = delay_sweep()
    bent = [SweepPoint(point.x, point.value * 1.2 if point.x == 1.8 else point.value)
            for point in sweep.points]
    growth = fits.grow(Sweep(sweep.name, sweep.quantity, sweep.axis, sweep.unit, {}, bent),
                       "delay")
    assert growth.growth_floor is None


@pytest.mark.parametrize("share, inside", [(0.0249, True), (0.0251, False)])
def test_half_the_bound_of_a_share(share, inside):
    # the residual is relative to the measured value
    points = [(1.8, fits.law_value("delay", DELAY, 1.8) / (1 - share))]
    assert fits.within_half("delay", DELAY, points, 0.05, 2e-12) is inside


@pytest.mark.parametrize("picoseconds, inside", [(0.99, True), (1.01, False)])
def test_half_the_bound_of_two_picoseconds(picoseconds, inside):
    # at 10 ps 2.5% is 0.25 ps, so half of 2 ps is the bound
    law = {"K": 1e-11, "Vth": 0.0, "alpha": 1.0}
    points = [(1.0, 1e-11 + picoseconds * 1e-12)]
    assert fits.within_half("delay", law, points, 0.05, 2e-12) is inside


def test_training_point_that_misses_stops_growth_above_it():
    sweep = delay_sweep()
    points = [SweepPoint(point.x, point.value * 1.2 if point.x == 1.2 else point.value)
              for point in sweep.points]
    growth = fits.grow(Sweep("chain_test", "tPHL", "VDD", "s", {}, points), "delay")
    assert growth.growth_floor == pytest.approx(1.3)


def test_window_stops_above_a_point_that_did_not_switch():
    sweep = delay_sweep(dead_below=1.02)
    growth = fits.grow(sweep, "delay")
    assert growth.growth_floor == pytest.approx(1.1)


def test_growth_stops_above_a_training_point_at_zero_volts():
    # a threshold below 0 V keeps the law exact down to the bottom of the axis
    law = {"K": 3.0e-4, "Vth": -0.30, "alpha": 1.27}
    points = [SweepPoint(x, fits.law_value("drain", law, x)) for x in axis(2.0, 0.05, 41)]
    growth = fits.grow(Sweep("device_test", "drain current", "Vgs", "A", {}, points), "drain")
    assert growth.growth_floor == pytest.approx(0.10)


def test_top_point_that_did_not_switch_fails():
    sweep = delay_sweep()
    points = [SweepPoint(2.0, None)] + sweep.points[1:]
    with pytest.raises(GridrailError, match="top point 2 did not switch"):
        fits.grow(Sweep("chain_test", "tPHL", "VDD", "s", {}, points), "delay")


def test_negative_value_fails():
    sweep = drain_sweep()
    points = sweep.points[:5] + [SweepPoint(sweep.points[5].x, -1e-6)] + sweep.points[6:]
    with pytest.raises(GridrailError, match="is not positive"):
        fits.split(Sweep("device_test", "drain current", "Vgs", "A", {}, points))


def test_law_fit_records_every_point_with_its_error():
    sweep = delay_sweep()
    fit = fits.law_fit(sweep, "delay", fits.grow(sweep, "delay"))
    assert fit.top == 2.0 and fit.first_floor == 1.5
    assert [row.x for row in fit.held_out][0] == 1.95
    assert all(abs(row.error) < 1e-6 for row in fit.training + fit.held_out)
    assert fit.relative == 0.05 and fit.absolute == 2e-12


# ------------------------------------------------------------------
# Fits that lmfit cannot finish
# ------------------------------------------------------------------

def poison_residuals(monkeypatch, least: int) -> None:
    """NaN residuals for every window of `least` points or more."""
    residuals = fits._residuals

    def poisoned(params, law, xs, values):
        return residuals(params, law, xs, values) * (math.nan if len(xs) >= least else 1.0)
    monkeypatch.setattr(fits, "_residuals", poisoned)


# The first window of delay_sweep holds six training points.
@pytest.mark.parametrize("least", [6, 7], ids=["first window", "second window"])
def test_nan_residual_names_the_sweep(monkeypatch, least):
    poison_residuals(monkeypatch, least)
    with pytest.raises(GridrailError, match=r"^sweep chain_test: lmfit could not fit the delay "
                                            r"law \(ValueError: NaN values detected"):
        fits.grow(delay_sweep(), "delay")


@pytest.mark.parametrize("finished", [0, 1], ids=["first window", "second window"])
def test_parameters_that_are_not_finite_name_the_sweep(monkeypatch, finished):
    minimize, calls = fits.lmfit.minimize, []

    def unfinished(*arguments, **options):
        calls.append(None)
        if len(calls) <= finished:
            return minimize(*arguments, **options)
        return SimpleNamespace(params={name: SimpleNamespace(value=math.nan)
                                       for name in fits.PARAMETERS})
    monkeypatch.setattr(fits.lmfit, "minimize", unfinished)
    with pytest.raises(GridrailError, match=r"^sweep chain_test: lmfit fitted the delay law to "
                                            r".*, which is not finite$"):
        fits.grow(delay_sweep(), "delay")
    assert len(calls) == finished + 1


def test_nan_residual_of_a_prediction_names_the_sweep(monkeypatch):
    poison_residuals(monkeypatch, 1)
    with pytest.raises(GridrailError, match="^sweep chain_test: lmfit could not fit the delay"):
        fits.predict(delay_sweep(), "device_nfet_01v8", DELAY)


# ------------------------------------------------------------------
# Study prediction
# ------------------------------------------------------------------

def test_prediction_fits_k_alone():
    sweep = delay_sweep()
    shape = {"Vth": DELAY["Vth"], "alpha": DELAY["alpha"]}
    prediction = fits.predict(sweep, "device_nfet_01v8", {"K": 1.0, **shape})
    assert prediction.parameters["K"] == pytest.approx(DELAY["K"], rel=1e-6)
    assert prediction.parameters["Vth"] == DELAY["Vth"]
    assert prediction.range_5 == pytest.approx([2.0, 0.55])


@pytest.mark.parametrize("order", [1, -1])
def test_widest_run_within_a_share(order):
    errors = [(2.0, 0.06), (1.9, 0.04), (1.8, -0.01), (1.7, 0.07), (1.6, 0.01), (1.5, 0.02),
              (1.4, -0.03), (1.3, 0.12)]
    points = [LawPoint(x=x, measured=1.0, fitted=1.0 + error, error=error)
              for x, error in errors][::order]
    assert fits.widest_within(points, 0.05) == pytest.approx([1.6, 1.4])
    assert fits.widest_within(points, 0.10) == pytest.approx([2.0, 1.4])
    assert fits.widest_within(points, 0.005) is None


def test_widest_run_keeps_the_higher_of_two_equal_runs():
    errors = [(2.0, 0.01), (1.9, 0.09), (1.8, 0.01)]
    points = [LawPoint(x=x, measured=1.0, fitted=1.0 + error, error=error) for x, error in errors]
    assert fits.widest_within(points, 0.05) == pytest.approx([2.0, 2.0])


def test_k_alone_keeps_vth_and_alpha():
    points = [(x, 3.0 * fits.law_value("delay", DELAY, x)) for x in (2.0, 1.9, 1.8, 1.7)]
    parameters = fits.fit_k("delay", points, DELAY["Vth"], DELAY["alpha"])
    assert parameters == {"K": pytest.approx(3.0 * DELAY["K"], rel=1e-9),
                          "Vth": DELAY["Vth"], "alpha": DELAY["alpha"]}


def test_k_alone_refuses_a_threshold_above_a_point():
    with pytest.raises(GridrailError, match="Vth 1.8 V is not below the lowest point 1.7 V"):
        fits.fit_k("delay", [(2.0, 1e-8), (1.7, 2e-8)], 1.8, 1.3)


def test_three_parameters_need_four_points():
    with pytest.raises(GridrailError, match="3 points cannot fit three parameters"):
        fits.fit_points("delay", [(2.0, 1e-8), (1.9, 1.1e-8), (1.8, 1.2e-8)])

# ------------------------------------------------------------------
# fits.py : alpha-power laws by the growing-window rule
# ------------------------------------------------------------------

import math
from dataclasses import dataclass

import lmfit
import numpy

from gridrail.errors import GridrailError
from gridrail.results import Fit, LawPoint, Prediction, Sweep

# Bounds of the specification (architecture section 7).
RELATIVE         = 0.05
DELAY_ABSOLUTE_S = 2e-12

# The axis runs from 0 V, so the top quarter of a sweep from 2.00 V
# ends at 1.50 V, for device and supply sweeps alike.
FIRST_WINDOW_SHARE = 0.25

# Threshold starts of the log-linear scan, as shares of the lowest
# window point; lmfit refines the best of them.
# Rails closer than this are one rail; sweep axes step by 10 mV at least.
SLACK_V = 1e-9

VTH_STARTS = numpy.linspace(-1.0, 0.98, 100)
VTH_MARGIN = 1e-3

# alpha is 2 for the Shockley model and near 1.3 for short channels
# (A JSSC Classic Paper: The Simple Model of CMOS Drain Current). These
# wider limits only keep lmfit away from a flat or a runaway law.
ALPHA_LEAST = 0.1
ALPHA_MOST  = 5.0

LAWS       = ("drain", "delay")
PARAMETERS = ("K", "Vth", "alpha")

# lmfit stops on a NaN residual with a ValueError; its own failures
# and overflow stop it too, and each must reach the user as a message.
LMFIT_FAILURES = (ValueError, ArithmeticError, lmfit.minimizer.MinimizerException)


# ------------------------------------------------------------------
# Laws
# ------------------------------------------------------------------

def law_value(law: str, parameters: dict, x: float) -> float | None:
    """The law at one point; None where a delay law has no value (x at or below Vth)."""
    k, vth, alpha = parameters["K"], parameters["Vth"], parameters["alpha"]
    if law not in LAWS:
        raise GridrailError(f"law {law!r} is not one of {', '.join(LAWS)}")
    if law == "delay" and x <= vth:
        return None

    # a power of Python floats raises where numpy's would give inf
    try:
        if law == "drain":
            return k * max(x - vth, 0.0) ** alpha
        return k * x / (x - vth) ** alpha
    except ArithmeticError as error:
        raise GridrailError(f"{law} law of K {k:g}, Vth {vth:g} and alpha {alpha:g} has no "
                            f"value at {x:g} ({error})") from error


def bound_of(relative: float, absolute: float, measured: float) -> float:
    """Allowed difference at one point: the relative bound or the absolute one, the larger."""
    return max(relative * abs(measured), absolute)


def relative_error(fitted: float, measured: float) -> float:
    return (fitted - measured) / measured


def absolute_for(law: str) -> float:
    return DELAY_ABSOLUTE_S if law == "delay" else 0.0


# ------------------------------------------------------------------
# Points
# ------------------------------------------------------------------

def held_out_place(position: int) -> bool:
    """Whether a place on the axis, counted from its top, is a held-out one."""
    return position % 2 == 1


def split(sweep: Sweep) -> tuple[list, list]:
    """Training and held-out points, alternating from the top of the axis.

    A point that did not switch keeps its place in the alternation and
    is neither.
    """
    training, held_out = [], []
    for position, point in enumerate(sweep.points):
        if point.value is None:
            continue
        if point.value <= 0.0:
            raise GridrailError(f"sweep {sweep.name}: value {point.value!r} at {point.x:g} "
                                "is not positive")
        (held_out if held_out_place(position) else training).append((point.x, point.value))
    return training, held_out


def first_floor(top: float) -> float:
    return round(top * (1.0 - FIRST_WINDOW_SHARE), 9)


# ------------------------------------------------------------------
# One fit
# ------------------------------------------------------------------

def _log_linear(law: str, xs, values, vth: float):
    """K and alpha by least squares in logarithms at a fixed Vth."""
    shifted = numpy.log(xs - vth)
    target  = numpy.log(values) if law == "drain" else numpy.log(values / xs)
    slope, intercept = numpy.polyfit(shifted, target, 1)
    alpha = slope if law == "drain" else -slope
    return math.exp(intercept), alpha


def _residuals(params, law, xs, values):
    parameters = {name: params[name].value for name in PARAMETERS}
    fitted = numpy.array([law_value(law, parameters, x) for x in xs], dtype=float)
    return (fitted - values) / values


def _arrays(law: str, points) -> tuple:
    if law not in LAWS:
        raise GridrailError(f"law {law!r} is not one of {', '.join(LAWS)}")
    xs     = numpy.array([x for x, _ in points], dtype=float)
    values = numpy.array([value for _, value in points], dtype=float)
    return xs, values


def _minimize(law: str, params, xs, values) -> dict:
    """lmfit's least squares from the given start; a failure or a
    parameter that is not finite stops gridrail."""
    try:
        result = lmfit.minimize(_residuals, params, args=(law, xs, values), method="leastsq")
    except LMFIT_FAILURES as error:
        raise GridrailError(f"lmfit could not fit the {law} law "
                            f"({type(error).__name__}: {error})") from error
    fitted = {name: float(result.params[name].value) for name in PARAMETERS}
    if not all(math.isfinite(value) for value in fitted.values()):
        raise GridrailError(f"lmfit fitted the {law} law to {fitted}, which is not finite")
    return fitted


def fit_points(law: str, points: list[tuple[float, float]]) -> dict:
    """K, Vth and alpha of the law through the points, with relative residuals."""
    xs, values = _arrays(law, points)
    if len(points) < 4:
        raise GridrailError(f"{len(points)} points cannot fit three parameters")
    lowest = float(xs.min())
    if lowest <= 0.0:
        raise GridrailError(f"a point at {lowest:g} V leaves no threshold to fit below it")

    # best start of the threshold scan
    best = None
    for share in VTH_STARTS:
        k, alpha = _log_linear(law, xs, values, share * lowest)
        trial = {"K": k, "Vth": share * lowest, "alpha": min(max(alpha, ALPHA_LEAST), ALPHA_MOST)}
        worst = _worst(law, trial, xs, values)
        if best is None or worst < best[0]:
            best = (worst, trial)
    start = best[1]

    # refinement
    params = lmfit.Parameters()
    params.add("K",     value=start["K"],     min=0.0)
    params.add("Vth",   value=start["Vth"],   max=lowest - VTH_MARGIN)
    params.add("alpha", value=start["alpha"], min=ALPHA_LEAST, max=ALPHA_MOST)
    fitted = _minimize(law, params, xs, values)

    # the start where lmfit ended worse
    if _squares(law, fitted, xs, values) > _squares(law, start, xs, values):
        fitted = dict(start)
    return fitted


def fit_k(law: str, points: list[tuple[float, float]], vth: float, alpha: float) -> dict:
    """K alone of the law through the points, Vth and alpha given."""
    xs, values = _arrays(law, points)
    if len(points) < 2:
        raise GridrailError(f"{len(points)} points cannot fit K")
    if float(xs.min()) <= vth:
        raise GridrailError(f"Vth {vth:g} V is not below the lowest point {xs.min():g} V")

    # geometric mean of the ratios as the start
    shape = numpy.array([law_value(law, {"K": 1.0, "Vth": vth, "alpha": alpha}, x) for x in xs])
    params = lmfit.Parameters()
    params.add("K",     value=float(numpy.exp(numpy.mean(numpy.log(values / shape)))), min=0.0)
    params.add("Vth",   value=vth,   vary=False)
    params.add("alpha", value=alpha, vary=False)
    return {"K": _minimize(law, params, xs, values)["K"], "Vth": vth, "alpha": alpha}


def _errors(law, parameters, xs, values):
    errors = []
    for x, value in zip(xs, values):
        fitted = law_value(law, parameters, float(x))
        errors.append(math.inf if fitted is None else abs(relative_error(fitted, value)))
    return errors


def _worst(law, parameters, xs, values) -> float:
    return max(_errors(law, parameters, xs, values))


def _squares(law, parameters, xs, values) -> float:
    return sum(error * error for error in _errors(law, parameters, xs, values))


# ------------------------------------------------------------------
# Window growth
# ------------------------------------------------------------------

def within_half(law: str, parameters: dict, points, relative: float, absolute: float) -> bool:
    """Whether every point lies within half the bound of the law."""
    for x, measured in points:
        fitted = law_value(law, parameters, x)
        if fitted is None or abs(fitted - measured) > bound_of(relative, absolute, measured) / 2:
            return False
    return True


def at_or_above(x: float, floor: float) -> bool:
    return x >= floor - SLACK_V


def window_to(training: list, floor: float) -> list:
    """Points from the top down to a floor, the floor included."""
    return [(x, value) for x, value in training if at_or_above(x, floor)]


@dataclass(frozen=True)
class Growth:
    """The law of the widest accepted window, and that window's floor."""
    parameters:   dict
    growth_floor: float | None


def grow(sweep: Sweep, law: str, relative: float = RELATIVE) -> Growth:
    """The law of the widest window from the top whose training points
    all stay within half the bound, grown one training point at a time.

    Growth stops at the first training point that misses, above a point
    that did not switch, above 0 V and at the end of the sweep. When the
    first window already misses, its law comes back with no floor. A
    fit that lmfit cannot finish stops gridrail, in any window.
    """
    absolute = absolute_for(law)
    top = _top(sweep)
    training, _ = split(sweep)
    floor = first_floor(top)

    # training points above the first point that did not switch; a
    # point at 0 V leaves no threshold below it to fit
    stop = max([0.0] + [point.x for point in sweep.points if point.value is None])
    usable = [(x, value) for x, value in training if x > stop]

    # first window
    window = window_to(usable, floor)
    if len(window) < 4:
        raise GridrailError(f"sweep {sweep.name}: {len(window)} training points from "
                            f"{top:g} to {floor:g}, four at least are needed")
    parameters = of_sweep(sweep, fit_points, law, window)
    if not within_half(law, parameters, window, relative, absolute):
        return Growth(parameters=parameters, growth_floor=None)
    growth_floor = window[-1][0]

    # one training point lower at a time
    for count in range(len(window) + 1, len(usable) + 1):
        trial_window = usable[:count]
        trial = of_sweep(sweep, fit_points, law, trial_window)
        if not within_half(law, trial, trial_window, relative, absolute):
            break
        parameters, growth_floor = trial, trial_window[-1][0]
    return Growth(parameters=parameters, growth_floor=growth_floor)


def of_sweep(sweep: Sweep, fit, *arguments) -> dict:
    """A fit whose failure names its sweep."""
    try:
        return fit(*arguments)
    except GridrailError as error:
        raise GridrailError(f"sweep {sweep.name}: {error}") from error


def law_fit(sweep: Sweep, law: str, growth: Growth, relative: float = RELATIVE) -> Fit:
    """The written fit: a law beside every training and held-out point."""
    top = _top(sweep)
    training, held_out = split(sweep)
    return Fit(name=sweep.name, sweep=sweep.name, law=law, parameters=dict(growth.parameters),
               relative=relative, absolute=absolute_for(law), top=top,
               first_floor=first_floor(top), growth_floor=growth.growth_floor,
               training=law_points(law, growth.parameters, training),
               held_out=law_points(law, growth.parameters, held_out))


def _top(sweep: Sweep) -> float:
    if not sweep.points:
        raise GridrailError(f"sweep {sweep.name} holds no points")
    if sweep.points[0].value is None:
        raise GridrailError(f"sweep {sweep.name}: the top point {sweep.points[0].x:g} "
                            "did not switch")
    return sweep.points[0].x


def law_points(law: str, parameters: dict, points) -> list[LawPoint]:
    """Points beside the law's value, where the law has one."""
    rows = []
    for x, measured in points:
        fitted = law_value(law, parameters, x)
        if fitted is None:
            continue
        rows.append(LawPoint(x=x, measured=measured, fitted=fitted,
                             error=relative_error(fitted, measured)))
    return rows


# ------------------------------------------------------------------
# Study prediction
# ------------------------------------------------------------------

def predict(sweep: Sweep, device: str, device_parameters: dict) -> Prediction:
    """A chain delay from a device fit's Vth and alpha, as the study predicts
    it, with K alone fitted to the training points of the first window."""
    top = _top(sweep)
    floor = first_floor(top)
    training, _ = split(sweep)
    vth, alpha = device_parameters["Vth"], device_parameters["alpha"]
    window = [(x, value) for x, value in window_to(training, floor) if x > vth]
    parameters = of_sweep(sweep, fit_k, "delay", window, vth, alpha)

    # every switching point with a law value, top first
    points = law_points("delay", parameters, [(point.x, point.value) for point in sweep.points
                                              if point.value is not None])
    return Prediction(name=f"prediction_{sweep.name}", sweep=sweep.name, device=device,
                      parameters=parameters, top=top, first_floor=floor, points=points,
                      range_5=widest_within(points, 0.05),
                      range_10=widest_within(points, 0.10))


def widest_within(points: list[LawPoint], share: float) -> list[float] | None:
    """Top and bottom of the widest run of neighbouring points that all
    stay within the share; the higher run where two are equally wide."""
    best, run = None, []
    for point in sorted(points, key=lambda point: -point.x):
        run = run + [point.x] if abs(point.error) <= share else []
        if run and (best is None or len(run) > best[0]):
            best = (len(run), [run[0], run[-1]])
    return None if best is None else best[1]

# ------------------------------------------------------------------
# checklaw.py : every law held to its unseen points
# ------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.law.fits import (RELATIVE, SLACK_V, absolute_for, at_or_above, bound_of, first_floor,
                               fit_points, law_points, law_value, relative_error, split, window_to)
from gridrail.law.sweeps import arc_laws
from gridrail.results import Fit, Sweep, fit_path, read_fit, read_sweep, sweep_path
from gridrail.verdicts import check_each

# Laws gated here, with the form each is fitted to.
GATED = {
    "device_nfet_01v8":     "drain",
    "device_pfet_01v8":     "drain",
    "device_pfet_01v8_hvt": "drain",
    "chain_tphl":           "delay",
    "chain_tplh":           "delay",
    "chain_tpavg":          "delay",
}

# A range must hold this many held-out points (architecture section 6).
HELD_OUT_LEAST = 5

# Written law values are compared with the ones recomputed from the
# written parameters to this share, the round trip of a JSON float.
WRITTEN_TOLERANCE = 1e-9


# ------------------------------------------------------------------
# Committed floors
# ------------------------------------------------------------------

def read_floors(path: Path) -> dict[str, float]:
    """Floors in V of law/floors.toml, one a gated law."""
    path = Path(path)
    try:
        entry = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise GridrailError(f"{path}: committed floors not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise GridrailError(f"{path}: committed floors cannot be read ({error})") from None
    if set(entry) != {"floors"} or not isinstance(entry["floors"], dict):
        raise GridrailError(f"{path}: holds {sorted(entry)}, one table [floors] expected")

    floors = {}
    for name, value in entry["floors"].items():
        if name not in GATED:
            raise GridrailError(f"{path}: floor of {name}, which is no gated law")
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise GridrailError(f"{path}: floor of {name} {value!r} is not a number of volts")
        floors[name] = float(value)
    return floors


# ------------------------------------------------------------------
# One law
# ------------------------------------------------------------------

def _same_points(written, expected, where: str) -> None:
    """The fit file's points against those recomputed from its sweep and parameters."""
    if [(row.x, row.measured) for row in written] != [(row.x, row.measured) for row in expected]:
        raise GridrailError(f"{where} points differ from the sweep's")
    for row, again in zip(written, expected):
        if not math.isclose(row.fitted, again.fitted, rel_tol=WRITTEN_TOLERANCE) or \
                not math.isclose(row.error, again.error, rel_tol=WRITTEN_TOLERANCE,
                                 abs_tol=WRITTEN_TOLERANCE):
            raise GridrailError(f"{where} point at {row.x:g} holds a law value that its "
                                "parameters do not give")


def _worst_miss(law: str, parameters: dict, points, fit) -> tuple[float, tuple | None]:
    """Largest share of the bound over points, and the point where it lies."""
    worst, where = -1.0, None
    for x, measured in points:
        fitted = law_value(law, parameters, x)
        share = math.inf if fitted is None else \
            abs(fitted - measured) / bound_of(fit.relative, fit.absolute, measured)
        if share > worst:
            worst, where = share, (x, measured, fitted)
    return worst, where


@dataclass(frozen=True)
class LawFiles:
    """A law's fit and sweep, read and held to each other."""
    fit:      Fit
    sweep:    Sweep
    training: list
    held_out: list


def read_law(name: str, folder: Path, sweep_of: dict | None = None) -> LawFiles:
    """The fit and sweep of a law, failing on a file that is missing,
    garbled, of another law or apart from its sweep.

    `sweep_of` holds the axis and conditions a per-arc sweep must hold,
    so a sweep of the wrong rail, arc or edge fails, and under "top" the
    law's legal top in V, where the sweep's first point must lie.
    """
    # per-arc laws are all delay laws
    if sweep_of is None and name not in GATED:
        raise GridrailError(f"{name} is no gated law; the gated laws are {', '.join(GATED)}")
    law   = GATED[name] if sweep_of is None else "delay"
    path  = fit_path(folder, name)
    fit   = read_fit(path)

    # identity and bound
    if fit.name != name:
        raise GridrailError(f"{path}: holds the fit of {fit.name}")
    if fit.law != law:
        raise GridrailError(f"{path}: {fit.law} law where {law} is gated")
    if fit.relative != RELATIVE or fit.absolute != absolute_for(law):
        raise GridrailError(f"{path}: bound {fit.relative:g} or {fit.absolute:g}, not the "
                            f"specification's {RELATIVE:g} or {absolute_for(law):g}")

    # points against the sweep
    sweep = read_sweep(sweep_path(folder, fit.sweep))
    if sweep.name != fit.sweep:
        raise GridrailError(f"{path}: names sweep {fit.sweep}, whose file holds {sweep.name}")
    expected = dict(sweep_of or {})
    legal_top = expected.pop("top", None)
    for key, value in expected.items():
        held = sweep.axis if key == "axis" else sweep.conditions.get(key)
        if held != value:
            raise GridrailError(f"{sweep_path(folder, fit.sweep)}: {key} {held!r}, the law "
                                f"is of {value!r}")
    first = sweep.points[0].x
    if legal_top is not None and not math.isclose(first, legal_top, abs_tol=SLACK_V):
        raise GridrailError(f"{sweep_path(folder, fit.sweep)}: first point at {first:.2f} V, "
                            f"the law's legal top is {legal_top:.2f} V")
    training, held_out = split(sweep)
    _same_points(fit.training, law_points(law, fit.parameters, training), f"{path}: training")
    _same_points(fit.held_out, law_points(law, fit.parameters, held_out), f"{path}: held-out")
    top = sweep.points[0].x
    if fit.top != top or fit.first_floor != first_floor(top):
        raise GridrailError(f"{path}: window {fit.top:g} to {fit.first_floor:g} V, the sweep "
                            f"gives {top:g} to {first_floor(top):g} V")
    return LawFiles(fit=fit, sweep=sweep, training=training, held_out=held_out)


def judge_law(files: LawFiles, floor: float | None, kind: str) -> str:
    """Refit down to the floor and judge the held-out points there, with
    the refit law and with the written one; `kind` names the floor."""
    fit, sweep = files.fit, files.sweep
    top = sweep.points[0].x

    # range
    if floor is None:
        raise GridrailError(f"no {kind} floor")
    if fit.growth_floor is None:
        raise GridrailError(f"no range: the first window, {top:g} to {fit.first_floor:g} V, "
                            "already missed half the bound")
    if floor > fit.first_floor + SLACK_V:
        raise GridrailError(f"{kind} floor {floor:g} V lies inside the first window, "
                            f"which ends at {fit.first_floor:g} V")
    dead = [point.x for point in sweep.points
            if point.value is None and at_or_above(point.x, floor)]
    if dead:
        raise GridrailError(f"did not switch at {max(dead):g} V, above the {kind} floor "
                            f"{floor:g} V")
    judged = window_to(files.held_out, floor)
    if len(judged) < HELD_OUT_LEAST:
        raise GridrailError(f"{len(judged)} held-out points from {top:g} to {floor:g} V, "
                            f"{HELD_OUT_LEAST} at least are needed")

    # held-out points, refit and written law
    refit = fit_points(fit.law, window_to(files.training, floor))
    worst = {}
    for label, parameters in (("refit law", refit), ("written law", fit.parameters)):
        share, where = _worst_miss(fit.law, parameters, judged, fit)
        worst[label] = where
        if share > 1.0:
            x, measured, fitted = where
            said = "no value" if fitted is None else \
                f"{fitted:.4g} {sweep.unit} ({100 * relative_error(fitted, measured):+.1f}%)"
            bound = f"{100 * fit.relative:g}%"
            if fit.absolute:
                bound += f" or {fit.absolute:g} {sweep.unit}"
            raise GridrailError(f"held-out miss at {x:g} V: {label} {said} against "
                                f"{measured:.4g} {sweep.unit} measured, bound {bound}")

    def percent(where):
        x, measured, fitted = where
        return f"{100 * abs(relative_error(fitted, measured)):.2f}% at {x:g} V"

    return (f"{fit.name}: floor {floor:.2f} V {kind}, {fit.growth_floor:.2f} V grown, "
            f"{len(judged)} held-out points, worst {percent(worst['refit law'])} refit, "
            f"{percent(worst['written law'])} written")


def check_law(name: str, folder: Path, floor: float | None, sweep_of: dict | None = None) -> str:
    """A device fit or chain law takes its committed floor. A per-arc
    law takes its cell's required floor and `sweep_of`."""
    kind = "committed" if sweep_of is None else "required"
    return judge_law(read_law(name, folder, sweep_of), floor, kind)


# ------------------------------------------------------------------
# Every law
# ------------------------------------------------------------------

def arc_expectations(cells: list) -> dict[str, tuple[float, dict]]:
    """Required floor and sweep of every per-arc law, by name; the sweep
    starts at the law's legal top."""
    return {law.name: (law.cell.law_floor,
                       {"axis": law.rail, "cell": law.cell.name, "arc": law.arc.label,
                        "output_edge": law.edge_out, "corner": law.corner, "top": law.top})
            for law in arc_laws(cells)}


def check_all(folder: Path, floors_path: Path, cells: list) -> list[str]:
    floors = read_floors(floors_path)
    items = {name: (lambda name=name: check_law(name, folder, floors.get(name)))
             for name in GATED}
    for name, (floor, sweep_of) in arc_expectations(cells).items():
        items[name] = lambda name=name, floor=floor, sweep_of=sweep_of: \
            check_law(name, folder, floor, sweep_of)
    return check_each(items, "laws")

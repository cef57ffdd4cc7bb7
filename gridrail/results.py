# ------------------------------------------------------------------
# results.py : result types of every stage and their files
# ------------------------------------------------------------------

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from gridrail.cells import Arc, Cell
from gridrail.corners import Corner
from gridrail.errors import GridrailError

SWEEP_FORMAT = "gridrail sweep 1"
FIT_FORMAT   = "gridrail fit 1"


# ------------------------------------------------------------------
# Tables of a corner
# ------------------------------------------------------------------

@dataclass
class ArcResult:
    """Both output edges of one arc, keyed by the output's edge."""
    arc:   Arc
    grids: dict = field(default_factory=dict)

    @property
    def misses(self) -> list:
        return [miss for grid in self.grids.values() for miss in grid.misses]


@dataclass
class CellResult:
    cell:        Cell
    corner:      Corner
    header:      object
    area:        float
    arcs:        list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)

    @property
    def kept_arcs(self) -> list[ArcResult]:
        return [result for result in self.arcs if not result.misses]

    @property
    def dropped_arcs(self) -> list[ArcResult]:
        return [result for result in self.arcs if result.misses]


# ------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------

@dataclass(frozen=True)
class SweepPoint:
    """One point of a sweep; value None means the output did not switch."""
    x:     float
    value: float | None


@dataclass
class Sweep:
    """A measured quantity against one swept voltage, top of the axis first.

    `conditions` holds what stayed fixed (device size, Vds, load,
    process, temperature) as names and numbers or words.
    """
    name:       str
    quantity:   str
    axis:       str
    unit:       str
    conditions: dict
    points:     list[SweepPoint]

    @property
    def switching(self) -> list[SweepPoint]:
        return [point for point in self.points if point.value is not None]

    @property
    def highest_not_switching(self) -> float | None:
        still = [point.x for point in self.points if point.value is None]
        return max(still) if still else None


# ------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------

@dataclass(frozen=True)
class LawPoint:
    """A measured point beside the law's value there; error is relative."""
    x:        float
    measured: float
    fitted:   float
    error:    float


@dataclass
class Fit:
    """One alpha-power law fitted by the growing-window rule.

    `law` is "drain" for Id = K (x - Vth)^alpha or "delay" for
    t = K x / (x - Vth)^alpha. growth_floor is None when the first
    window already failed, and then the fit has no range.
    """
    name:         str
    sweep:        str
    law:          str
    parameters:   dict
    relative:     float
    absolute:     float
    top:          float
    first_floor:  float
    growth_floor: float | None
    training:     list[LawPoint]
    held_out:     list[LawPoint]


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

def fit_path(folder: Path, name: str) -> Path:
    return Path(folder) / f"{name}.json"


def sweep_path(folder: Path, name: str) -> Path:
    """Sweeps lie in a folder of their own, since a fit takes its sweep's name."""
    return Path(folder) / "sweeps" / f"{name}.json"


def _number(value, where: str, allow_none: bool = False) -> float | None:
    if value is None and allow_none:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GridrailError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _text(value, where: str) -> str:
    if not isinstance(value, str) or not value:
        raise GridrailError(f"{where}: {value!r} is not a word")
    return value


def _fields(entry, names: tuple[str, ...], where: str) -> dict:
    """The entry's fields, exactly the given names."""
    if not isinstance(entry, dict):
        raise GridrailError(f"{where}: holds a JSON {type(entry).__name__}, not an object")
    missing = [name for name in names if name not in entry]
    if missing:
        raise GridrailError(f"{where}: lacks {', '.join(missing)}")
    unknown = sorted(set(entry) - set(names))
    if unknown:
        raise GridrailError(f"{where}: holds unknown fields {', '.join(unknown)}")
    return entry


def _load(path: Path, kind: str, fmt: str, names: tuple[str, ...]) -> dict:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GridrailError(f"{path}: no {kind} file; run `make law` first") from None
    except OSError as error:
        raise GridrailError(f"{path}: {kind} file cannot be read ({error})") from None
    try:
        entry = json.loads(text)
    except ValueError as error:
        raise GridrailError(f"{path}: {kind} file is not whole JSON ({error})") from None
    entry = _fields(entry, names, str(path))
    if entry["format"] != fmt:
        raise GridrailError(f"{path}: format {entry['format']!r}, not {fmt!r}")
    return entry


def _dump(entry: dict) -> str:
    return json.dumps(entry, indent=1, sort_keys=False) + "\n"


SWEEP_FIELDS = ("format", "generator", "name", "quantity", "axis", "unit", "conditions", "points")
POINT_FIELDS = ("x", "value")


def sweep_text(sweep: Sweep, generator: str) -> str:
    return _dump({"format": SWEEP_FORMAT, "generator": generator, "name": sweep.name,
                  "quantity": sweep.quantity, "axis": sweep.axis, "unit": sweep.unit,
                  "conditions": sweep.conditions,
                  "points": [{"x": point.x, "value": point.value} for point in sweep.points]})


def read_sweep(path: Path) -> Sweep:
    entry = _load(path, "sweep", SWEEP_FORMAT, SWEEP_FIELDS)
    where = str(path)
    if not isinstance(entry["conditions"], dict):
        raise GridrailError(f"{where}: conditions is not an object")
    if not isinstance(entry["points"], list) or not entry["points"]:
        raise GridrailError(f"{where}: points is not a non-empty list")

    points = []
    for number, point in enumerate(entry["points"]):
        at = f"{where}, point {number}"
        point = _fields(point, POINT_FIELDS, at)
        points.append(SweepPoint(x=_number(point["x"], f"{at}, x"),
                                 value=_number(point["value"], f"{at}, value", allow_none=True)))

    # top of the axis first
    for before, after in zip(points, points[1:]):
        if not after.x < before.x:
            raise GridrailError(f"{where}: x {after.x:g} follows {before.x:g}; the points "
                                "must run from the top of the axis down")
    return Sweep(name=_text(entry["name"], f"{where}, name"),
                 quantity=_text(entry["quantity"], f"{where}, quantity"),
                 axis=_text(entry["axis"], f"{where}, axis"),
                 unit=_text(entry["unit"], f"{where}, unit"),
                 conditions=entry["conditions"], points=points)


FIT_FIELDS = ("format", "generator", "name", "sweep", "law", "parameters", "relative",
              "absolute", "top", "first_floor", "growth_floor", "training", "held_out")
LAW_POINT_FIELDS = ("x", "measured", "fitted", "error")
PARAMETERS = ("K", "Vth", "alpha")
LAWS = ("drain", "delay")


def fit_text(fit: Fit, generator: str) -> str:
    return _dump({"format": FIT_FORMAT, "generator": generator, "name": fit.name,
                  "sweep": fit.sweep, "law": fit.law, "parameters": fit.parameters,
                  "relative": fit.relative, "absolute": fit.absolute, "top": fit.top,
                  "first_floor": fit.first_floor, "growth_floor": fit.growth_floor,
                  "training": _point_rows(fit.training), "held_out": _point_rows(fit.held_out)})


def read_fit(path: Path) -> Fit:
    entry = _load(path, "fit", FIT_FORMAT, FIT_FIELDS)
    where = str(path)
    if entry["law"] not in LAWS:
        raise GridrailError(f"{where}: law {entry['law']!r} is not one of {', '.join(LAWS)}")
    return Fit(name=_text(entry["name"], f"{where}, name"),
               sweep=_text(entry["sweep"], f"{where}, sweep"),
               law=entry["law"],
               parameters=_parameters(entry["parameters"], where),
               relative=_number(entry["relative"], f"{where}, relative"),
               absolute=_number(entry["absolute"], f"{where}, absolute"),
               top=_number(entry["top"], f"{where}, top"),
               first_floor=_number(entry["first_floor"], f"{where}, first_floor"),
               growth_floor=_number(entry["growth_floor"], f"{where}, growth_floor",
                                    allow_none=True),
               training=_law_points(entry["training"], f"{where}, training"),
               held_out=_law_points(entry["held_out"], f"{where}, held_out"))


# ------------------------------------------------------------------
# Study prediction
# ------------------------------------------------------------------

@dataclass
class Prediction:
    """A chain delay predicted from a device fit's Vth and alpha, K alone fitted.

    range_5 and range_10 are the top and bottom rails of the widest run
    of neighbouring points within 5% and 10%; None where no point is.
    """
    name:        str
    sweep:       str
    device:      str
    parameters:  dict
    top:         float
    first_floor: float
    points:      list[LawPoint]
    range_5:     list[float] | None
    range_10:    list[float] | None


PREDICTION_FORMAT = "gridrail prediction 1"
PREDICTION_FIELDS = ("format", "generator", "name", "sweep", "device", "parameters", "top",
                     "first_floor", "points", "range_5", "range_10")


def _parameters(entry, where: str) -> dict:
    entry = _fields(entry, PARAMETERS, f"{where}, parameters")
    return {key: _number(entry[key], f"{where}, parameters {key}") for key in PARAMETERS}


def _law_points(rows, where: str) -> list[LawPoint]:
    if not isinstance(rows, list):
        raise GridrailError(f"{where}: is not a list")
    read = []
    for number, row in enumerate(rows):
        at = f"{where} point {number}"
        row = _fields(row, LAW_POINT_FIELDS, at)
        read.append(LawPoint(**{key: _number(row[key], f"{at}, {key}")
                                for key in LAW_POINT_FIELDS}))
    return read


def _point_rows(rows) -> list[dict]:
    return [{"x": row.x, "measured": row.measured, "fitted": row.fitted, "error": row.error}
            for row in rows]


def prediction_text(prediction: Prediction, generator: str) -> str:
    return _dump({"format": PREDICTION_FORMAT, "generator": generator,
                  "name": prediction.name, "sweep": prediction.sweep,
                  "device": prediction.device, "parameters": prediction.parameters,
                  "top": prediction.top, "first_floor": prediction.first_floor,
                  "points": _point_rows(prediction.points),
                  "range_5": prediction.range_5, "range_10": prediction.range_10})


def read_prediction(path: Path) -> Prediction:
    entry = _load(path, "prediction", PREDICTION_FORMAT, PREDICTION_FIELDS)
    where = str(path)
    return Prediction(name=_text(entry["name"], f"{where}, name"),
                      sweep=_text(entry["sweep"], f"{where}, sweep"),
                      device=_text(entry["device"], f"{where}, device"),
                      parameters=_parameters(entry["parameters"], where),
                      top=_number(entry["top"], f"{where}, top"),
                      first_floor=_number(entry["first_floor"], f"{where}, first_floor"),
                      points=_law_points(entry["points"], f"{where}, points"),
                      range_5=_range(entry["range_5"], f"{where}, range_5"),
                      range_10=_range(entry["range_10"], f"{where}, range_10"))


def _range(value, where: str) -> list[float] | None:
    """A top and a bottom rail, top first, or None."""
    if value is None:
        return None
    if not isinstance(value, list) or len(value) != 2:
        raise GridrailError(f"{where}: {value!r} is not a top and a bottom rail")
    top, bottom = (_number(end, where) for end in value)
    if bottom > top:
        raise GridrailError(f"{where}: bottom {bottom:g} lies above top {top:g}")
    return [top, bottom]


# ------------------------------------------------------------------
# Run record of the law stage
# ------------------------------------------------------------------

RUN_FORMAT = "gridrail run 1"
RUN_FIELDS = ("format", "command", "cores", "ngspice", "decks", "ngspice_runs", "cached",
              "seconds")


def run_text(record: dict) -> str:
    return _dump({"format": RUN_FORMAT, **record})


def read_run(path: Path) -> dict:
    entry = _load(path, "run record", RUN_FORMAT, RUN_FIELDS)
    where = str(path)
    _text(entry["command"], f"{where}, command")
    _text(entry["ngspice"], f"{where}, ngspice")
    for name in ("cores", "ngspice_runs", "cached"):
        _count(entry[name], f"{where}, {name}")
    for name in ("decks", "seconds"):
        if not isinstance(entry[name], dict) or not entry[name]:
            raise GridrailError(f"{where}: {name} is not an object")
    for kind, count in entry["decks"].items():
        _count(count, f"{where}, decks {kind}")
    for stage, seconds in entry["seconds"].items():
        _number(seconds, f"{where}, seconds {stage}")
    return entry


def _count(value, where: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise GridrailError(f"{where}: {value!r} is not a count")
    return value

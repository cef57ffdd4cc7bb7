# ------------------------------------------------------------------
# results.py : result types of every stage and their files
# ------------------------------------------------------------------

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.kit.cells import Arc, Cell
from gridrail.kit.corners import Corner, outside_models, parse_corner
from gridrail.kit.header import THRESHOLDS, DriverWaveform, KitHeader

SWEEP_FORMAT = "gridrail sweep 1"
FIT_FORMAT   = "gridrail fit 1"
CELL_FORMAT  = "gridrail cell results 2"


# ------------------------------------------------------------------
# Tables of a corner
# ------------------------------------------------------------------

@dataclass
class ArcResult:
    """Both output edges of one arc, keyed by the output's edge.

    `reference` is the arc's reference point (slew ns, load pF), one
    grid point of both tables.
    """
    arc:       Arc
    grids:     dict = field(default_factory=dict)
    reference: tuple | None = None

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


def _load(path: Path, kind: str, fmt: str, names: tuple[str, ...], target: str = "law") -> dict:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GridrailError(f"{path}: no {kind} file; run `make {target}` first") from None
    except OSError as error:
        raise GridrailError(f"{path}: {kind} file cannot be read ({error})") from None
    return _entry(text, str(path), kind, fmt, names)


def _entry(text: str, where: str, kind: str, fmt: str, names: tuple[str, ...]) -> dict:
    try:
        entry = json.loads(text)
    except ValueError as error:
        raise GridrailError(f"{where}: {kind} file is not whole JSON ({error})") from None
    entry = _fields(entry, names, where)
    if entry["format"] != fmt:
        raise GridrailError(f"{where}: format {entry['format']!r}, not {fmt!r}")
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


def read_run(path: Path, target: str = "law") -> dict:
    """A stage's run record; `target` is the make target that writes it."""
    entry = _load(path, "run record", RUN_FORMAT, RUN_FIELDS, target=target)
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


# ------------------------------------------------------------------
# Results of a cell at a corner
# ------------------------------------------------------------------

WRITTEN  = "written"
LEFT_OUT = "left out"
VERDICTS = (WRITTEN, LEFT_OUT)
EDGES    = ("rise", "fall")
SENSES   = ("positive_unate", "negative_unate")


@dataclass(frozen=True)
class Verdict:
    """Written, or left out with its reason.

    error_ns is the measured error of a part left out on value, and
    None where nothing was measured, as for a corner outside a cell's
    declared rail range.
    """
    state:    str
    reason:   str | None = None
    error_ns: float | None = None

    @property
    def written(self) -> bool:
        return self.state == WRITTEN


@dataclass
class EdgeTable:
    """Delay and transition of one output edge, a row per index_1 entry."""
    index_1:    list
    index_2:    list
    delay:      list
    transition: list

    def value(self, quantity: str, point: tuple) -> float:
        """Entry at a grid point; a point between entries has none."""
        slew, load = point
        if slew not in self.index_1 or load not in self.index_2:
            raise GridrailError(f"({slew}, {load}) is not a grid point of the table")
        rows = self.delay if quantity == "delay" else self.transition
        return rows[self.index_1.index(slew)][self.index_2.index(load)]


@dataclass
class ArcRecord:
    """One arc's tables by output edge, taken at one reference point (slew ns, load pF)."""
    related:   str
    output:    str
    sense:     str
    reference: tuple
    edges:     dict
    verdict:   Verdict

    @property
    def label(self) -> str:
        return f"{self.related}-{self.output}"

    def reference_delay(self, edge: str) -> float:
        return self.edges[edge].value("delay", self.reference)


@dataclass
class CellRecord:
    """What the writers know of a cell at a corner.

    A cell left out before any deck ran has no header, area,
    capacitance or arcs.
    """
    cell:        str
    corner:      Corner
    header:      KitHeader | None
    area:        float | None
    capacitance: dict
    arcs:        list
    verdict:     Verdict

    @property
    def written_arcs(self) -> list[ArcRecord]:
        return [arc for arc in self.arcs if arc.verdict.written]

    @property
    def left_out_arcs(self) -> list[ArcRecord]:
        return [arc for arc in self.arcs if not arc.verdict.written]


def cell_results_path(build: Path, corner: str, cell: str) -> Path:
    return Path(build) / "results" / corner / f"{cell}.json"


# ------------------------------------------------------------------
# Cell results files
# ------------------------------------------------------------------

CELL_FIELDS    = ("format", "generator", "cell", "corner", "verdict", "header", "area",
                  "capacitance", "arcs")
CORNER_FIELDS  = ("name", "process", "temperature", "extrapolated", "rails")
VERDICT_FIELDS = ("state", "reason", "error_ns")
ARC_FIELDS     = ("related", "output", "sense", "reference", "verdict", "edges")
EDGE_FIELDS    = ("index_1", "index_2", "delay", "transition", "reference_delay",
                  "reference_transition")
HEADER_WORDS   = ("library", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                  "pulling_resistance_unit")
HEADER_NUMBERS = ("nom_process", "nom_temperature", "nom_voltage", *THRESHOLDS,
                  "slew_derate_from_library")
HEADER_FIELDS  = ("file", *HEADER_WORDS, "capacitive_load_unit", *HEADER_NUMBERS,
                  "driver_waveform")
WAVEFORM_FIELDS = ("name", "index_1", "index_2", "values")


def _verdict_entry(verdict: Verdict) -> dict:
    return {"state": verdict.state, "reason": verdict.reason, "error_ns": verdict.error_ns}


def _header_entry(header: KitHeader | None) -> dict | None:
    if header is None:
        return None
    waveform = header.driver_waveform
    return {"file": str(header.path),
            **{name: getattr(header, name) for name in HEADER_WORDS},
            "capacitive_load_unit": list(header.capacitive_load_unit),
            **{name: getattr(header, name) for name in HEADER_NUMBERS},
            "driver_waveform": {"name": waveform.name, "index_1": list(waveform.index_1),
                                "index_2": list(waveform.index_2),
                                "values": [list(row) for row in waveform.values]}}


def _arc_entry(arc: ArcRecord) -> dict:
    edges = {}
    for edge in EDGES:
        table = arc.edges[edge]
        edges[edge] = {"index_1": table.index_1, "index_2": table.index_2,
                       "delay": table.delay, "transition": table.transition,
                       "reference_delay": table.value("delay", arc.reference),
                       "reference_transition": table.value("transition", arc.reference)}
    return {"related": arc.related, "output": arc.output, "sense": arc.sense,
            "reference": list(arc.reference), "verdict": _verdict_entry(arc.verdict),
            "edges": edges}


def cell_results_text(record: CellRecord, generator: str) -> str:
    corner = record.corner
    return _dump({"format": CELL_FORMAT, "generator": generator, "cell": record.cell,
                  "corner": {"name": corner.name, "process": corner.process,
                             "temperature": corner.temperature,
                             "extrapolated": corner.extrapolated, "rails": corner.rails},
                  "verdict": _verdict_entry(record.verdict),
                  "header": _header_entry(record.header), "area": record.area,
                  "capacitance": record.capacitance,
                  "arcs": [_arc_entry(arc) for arc in record.arcs]})


def read_cell_results(path: Path) -> CellRecord:
    entry = _load(path, "cell results", CELL_FORMAT, CELL_FIELDS, target="lib")
    return _cell_record(entry, str(path))


def parse_cell_results(text: str, where: str) -> CellRecord:
    return _cell_record(_entry(text, where, "cell results", CELL_FORMAT, CELL_FIELDS), where)


def read_corner_results(build: Path, corner: str, cells: list[str]) -> list[CellRecord]:
    """Results of the named cells at a corner, in the order named."""
    records = []
    for name in cells:
        record = read_cell_results(cell_results_path(build, corner, name))
        if record.cell != name or record.corner.name != corner:
            raise GridrailError(f"{cell_results_path(build, corner, name)}: holds "
                                f"{record.cell} at {record.corner.name}")
        records.append(record)
    return records


# ------------------------------------------------------------------
# Cell results reader
# ------------------------------------------------------------------

def _cell_record(entry: dict, where: str) -> CellRecord:
    cell    = _text(entry["cell"], f"{where}, cell")
    corner  = _corner(entry["corner"], f"{where}, corner")
    verdict = _verdict(entry["verdict"], f"{where}, verdict", measured=False)

    # a cell left out before any deck ran
    if not verdict.written:
        empty = {"header": None, "area": None, "capacitance": {}, "arcs": []}
        for name, value in empty.items():
            if entry[name] != value:
                raise GridrailError(f"{where}: {name} of a cell left out must be {value!r}")
        return CellRecord(cell, corner, None, None, {}, [], verdict)

    header = _header(entry["header"], f"{where}, header")
    area   = _positive(entry["area"], f"{where}, area")

    # pin capacitance in pF
    if not isinstance(entry["capacitance"], dict) or not entry["capacitance"]:
        raise GridrailError(f"{where}: capacitance is not an object of pins")
    capacitance = {}
    for pin, edges in entry["capacitance"].items():
        at = f"{where}, capacitance {pin}"
        edges = _fields(edges, EDGES, at)
        capacitance[pin] = {edge: _positive(edges[edge], f"{at} {edge}") for edge in EDGES}

    if not isinstance(entry["arcs"], list) or not entry["arcs"]:
        raise GridrailError(f"{where}: arcs is not a non-empty list")
    arcs = [_arc(arc, f"{where}, arc {number}") for number, arc in enumerate(entry["arcs"])]
    return CellRecord(cell, corner, header, area, capacitance, arcs, verdict)


def _positive(value, where: str) -> float:
    number = _number(value, where)
    if number <= 0.0:
        raise GridrailError(f"{where}: {number:g} is not above 0")
    return number


def _corner(entry, where: str) -> Corner:
    entry = _fields(entry, CORNER_FIELDS, where)
    corner = parse_corner(_text(entry["name"], f"{where}, name"))
    if not isinstance(entry["rails"], dict):
        raise GridrailError(f"{where}: rails is not an object")
    rails = {name: _number(value, f"{where}, rails {name}")
             for name, value in entry["rails"].items()}
    stated = (entry["process"], _number(entry["temperature"], f"{where}, temperature"), rails)
    if stated != (corner.process, corner.temperature, corner.rails):
        raise GridrailError(f"{where}: process, temperature or rails differ from those of "
                            f"the corner name {corner.name}")
    _extrapolated(entry["extrapolated"], corner.temperature, where)
    return corner


def _extrapolated(value, temperature: float, where: str) -> None:
    """The stored mark of a temperature outside the models, which must be its own."""
    if not isinstance(value, bool):
        raise GridrailError(f"{where}: extrapolated {value!r} is not true or false")
    if value != outside_models(temperature):
        raise GridrailError(f"{where}: extrapolated is {str(value).lower()}, but "
                            f"{temperature:g} C lies {'outside' if not value else 'inside'} "
                            "the models' range")


def _verdict(entry, where: str, measured: bool) -> Verdict:
    """A verdict; an arc left out (measured) must state its error."""
    entry = _fields(entry, VERDICT_FIELDS, where)
    state = entry["state"]
    if state not in VERDICTS:
        raise GridrailError(f"{where}: state {state!r} is not one of {', '.join(VERDICTS)}")
    if state == WRITTEN:
        if entry["reason"] is not None or entry["error_ns"] is not None:
            raise GridrailError(f"{where}: a written part has no reason or error")
        return Verdict(WRITTEN)
    reason = _text(entry["reason"], f"{where}, reason")
    error = _number(entry["error_ns"], f"{where}, error_ns", allow_none=not measured)
    return Verdict(LEFT_OUT, reason, error)


def _header(entry, where: str) -> KitHeader:
    entry = _fields(entry, HEADER_FIELDS, where)
    path = Path(_text(entry["file"], f"{where}, file"))
    load = entry["capacitive_load_unit"]
    if not isinstance(load, list) or len(load) != 2:
        raise GridrailError(f"{where}: capacitive_load_unit is not a value and a unit")
    waveform = _fields(entry["driver_waveform"], WAVEFORM_FIELDS, f"{where}, driver_waveform")
    at = f"{where}, driver_waveform"
    index_1 = _ascending(waveform["index_1"], f"{at} index_1")
    index_2 = _ascending(waveform["index_2"], f"{at} index_2")
    values  = _rows(waveform["values"], len(index_1), len(index_2), f"{at} values")
    return KitHeader(
        path                 = path,
        **{name: _text(entry[name], f"{where}, {name}") for name in HEADER_WORDS},
        capacitive_load_unit = (_positive(load[0], f"{where}, capacitive_load_unit"),
                                _text(load[1], f"{where}, capacitive_load_unit")),
        **{name: _number(entry[name], f"{where}, {name}") for name in HEADER_NUMBERS},
        driver_waveform      = DriverWaveform(path, _text(waveform["name"], f"{at} name"),
                                              tuple(index_1), tuple(index_2),
                                              tuple(tuple(row) for row in values)))


def _ascending(values, where: str) -> list[float]:
    """An index of two entries or more, each above the one before."""
    if not isinstance(values, list) or len(values) < 2:
        raise GridrailError(f"{where}: is not a list of two numbers or more")
    numbers = [_number(value, f"{where} entry {number}") for number, value in enumerate(values)]
    for before, after in zip(numbers, numbers[1:]):
        if not after > before:
            raise GridrailError(f"{where}: {after:g} follows {before:g}; entries must rise")
    return numbers


def _rows(rows, count: int, length: int, where: str) -> list[list[float]]:
    if not isinstance(rows, list) or len(rows) != count:
        raise GridrailError(f"{where}: is not a list of {count} rows")
    read = []
    for number, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != length:
            raise GridrailError(f"{where} row {number}: is not a list of {length} numbers")
        read.append([_number(value, f"{where} row {number}") for value in row])
    return read


def _arc_head(entry, names: tuple[str, ...], where: str) -> tuple:
    """An arc entry's fields, pins, sense and reference point, and its
    place named by its pins."""
    entry = _fields(entry, names, where)
    related = _text(entry["related"], f"{where}, related")
    output  = _text(entry["output"], f"{where}, output")
    where   = f"{where} ({related}-{output})"
    if entry["sense"] not in SENSES:
        raise GridrailError(f"{where}: sense {entry['sense']!r} is not one of "
                            f"{', '.join(SENSES)}")
    reference = entry["reference"]
    if not isinstance(reference, list) or len(reference) != 2:
        raise GridrailError(f"{where}: reference is not a slew and a load")
    reference = tuple(_positive(value, f"{where}, reference") for value in reference)
    return entry, related, output, reference, where


def _arc(entry, where: str) -> ArcRecord:
    entry, related, output, reference, where = _arc_head(entry, ARC_FIELDS, where)

    edges = {}
    for edge, table in _fields(entry["edges"], EDGES, f"{where}, edges").items():
        at = f"{where}, {edge}"
        table = _fields(table, EDGE_FIELDS, at)
        index_1 = _ascending(table["index_1"], f"{at} index_1")
        index_2 = _ascending(table["index_2"], f"{at} index_2")
        edges[edge] = EdgeTable(index_1, index_2,
                                _rows(table["delay"], len(index_1), len(index_2), f"{at} delay"),
                                _rows(table["transition"], len(index_1), len(index_2),
                                      f"{at} transition"))

        # the reference point, a grid point of both tables
        try:
            stored = {quantity: edges[edge].value(quantity, reference)
                      for quantity in ("delay", "transition")}
        except GridrailError as error:
            raise GridrailError(f"{at}: reference {error}") from None
        for quantity in ("delay", "transition"):
            given = _number(table[f"reference_{quantity}"], f"{at} reference_{quantity}")
            if given != stored[quantity]:
                raise GridrailError(f"{at}: reference_{quantity} {given:g} differs from the "
                                    f"table's {stored[quantity]:g} at the reference point")
    return ArcRecord(related, output, entry["sense"], reference, edges,
                     _verdict(entry["verdict"], f"{where}, verdict", measured=True))


# ------------------------------------------------------------------
# Rail pairs
# ------------------------------------------------------------------

PAIRS_FORMAT = "gridrail pairs 2"
PAIRS_FIELDS = ("format", "generator", "cell", "process", "temperature", "extrapolated",
                "rails", "unit", "arcs")
PAIR_ARC_FIELDS   = ("related", "output", "sense", "reference", "edges")
PAIR_EDGE_FIELDS  = ("input_edge", "points")
PAIR_POINT_FIELDS = ("rails", "switched", "delay")


@dataclass(frozen=True)
class PairDelay:
    """Delay in s at one pair of a cell's own rails, volts by rail name;
    None where the output did not switch."""
    rails: dict
    delay: float | None

    @property
    def switched(self) -> bool:
        return self.delay is not None


@dataclass(frozen=True)
class PairArc:
    """One arc's delays over the rail pairs, by output edge.

    `edges` maps each output edge to its input edge and its points, in
    the order the deck ran them.
    """
    related:   str
    output:    str
    sense:     str
    reference: tuple
    edges:     dict

    @property
    def label(self) -> str:
        return f"{self.related}-{self.output}"

    def input_edge(self, edge_out: str) -> str:
        return self.edges[edge_out][0]

    def points(self, edge_out: str) -> list[PairDelay]:
        return self.edges[edge_out][1]


@dataclass(frozen=True)
class PairsRecord:
    """Reference-point delays of every arc and output edge of a cell at
    every legal pair of its own rails."""
    cell:        str
    process:     str
    temperature: float
    rails:       tuple
    arcs:        tuple

    @property
    def extrapolated(self) -> bool:
        return outside_models(self.temperature)

    def arc(self, label: str) -> PairArc:
        for arc in self.arcs:
            if arc.label == label:
                return arc
        raise GridrailError(f"rail pairs of {self.cell}: no arc {label}")


def pairs_path(build: Path, cell: str) -> Path:
    return Path(build) / "results" / "pairs" / f"{cell}.json"


def pairs_text(record: PairsRecord, generator: str) -> str:
    arcs = []
    for arc in record.arcs:
        edges = {edge: {"input_edge": arc.input_edge(edge),
                        "points": [{"rails": dict(point.rails), "switched": point.switched,
                                    "delay": point.delay} for point in arc.points(edge)]}
                 for edge in EDGES}
        arcs.append({"related": arc.related, "output": arc.output, "sense": arc.sense,
                     "reference": list(arc.reference), "edges": edges})
    return _dump({"format": PAIRS_FORMAT, "generator": generator, "cell": record.cell,
                  "process": record.process, "temperature": record.temperature,
                  "extrapolated": record.extrapolated, "rails": list(record.rails), "unit": "s",
                  "arcs": arcs})


def read_pairs(path: Path) -> PairsRecord:
    entry = _load(path, "rail pairs", PAIRS_FORMAT, PAIRS_FIELDS, target="pairs")
    return _pairs_record(entry, str(path))


def _pairs_record(entry: dict, where: str) -> PairsRecord:
    cell = _text(entry["cell"], f"{where}, cell")
    process = _text(entry["process"], f"{where}, process")
    temperature = _number(entry["temperature"], f"{where}, temperature")
    _extrapolated(entry["extrapolated"], temperature, where)
    if entry["unit"] != "s":
        raise GridrailError(f"{where}: unit {entry['unit']!r}, the delays are in 's'")

    # the cell's own rails, one or two
    rails = entry["rails"]
    if not isinstance(rails, list) or not 1 <= len(rails) <= 2 or \
            len(set(map(str, rails))) != len(rails):
        raise GridrailError(f"{where}: rails {rails!r} is not a list of one or two names")
    rails = tuple(_text(rail, f"{where}, rails") for rail in rails)

    if not isinstance(entry["arcs"], list) or not entry["arcs"]:
        raise GridrailError(f"{where}: arcs is not a non-empty list")
    arcs = []
    for number, arc in enumerate(entry["arcs"]):
        arcs.append(_pair_arc(arc, rails, f"{where}, arc {number}"))
    labels = [arc.label for arc in arcs]
    if len(set(labels)) != len(labels):
        raise GridrailError(f"{where}: an arc is given twice in {labels}")
    return PairsRecord(cell=cell, process=process, temperature=temperature, rails=rails,
                       arcs=tuple(arcs))


def _pair_arc(entry, rails: tuple, where: str) -> PairArc:
    entry, related, output, reference, where = _arc_head(entry, PAIR_ARC_FIELDS, where)

    edges = {}
    for edge, table in _fields(entry["edges"], EDGES, f"{where}, edges").items():
        at = f"{where}, {edge}"
        table = _fields(table, PAIR_EDGE_FIELDS, at)
        if table["input_edge"] not in EDGES:
            raise GridrailError(f"{at}: input_edge {table['input_edge']!r} is not one of "
                                f"{', '.join(EDGES)}")
        if not isinstance(table["points"], list) or not table["points"]:
            raise GridrailError(f"{at}: points is not a non-empty list")
        points = [_pair_delay(point, rails, f"{at}, point {number}")
                  for number, point in enumerate(table["points"])]
        pairs = [tuple(point.rails[rail] for rail in rails) for point in points]
        if len(set(pairs)) != len(pairs):
            raise GridrailError(f"{at}: a rail pair is given twice")
        edges[edge] = (table["input_edge"], points)

    # both output edges over the same pairs
    if [point.rails for point in edges["rise"][1]] != [point.rails for point in edges["fall"][1]]:
        raise GridrailError(f"{where}: the rise and fall points hold different rail pairs")
    if edges["rise"][0] == edges["fall"][0]:
        raise GridrailError(f"{where}: both output edges come from input "
                            f"{edges['rise'][0]}")
    return PairArc(related=related, output=output, sense=entry["sense"], reference=reference,
                   edges=edges)


def _pair_delay(entry, rails: tuple, where: str) -> PairDelay:
    entry = _fields(entry, PAIR_POINT_FIELDS, where)
    volts = _fields(entry["rails"], rails, f"{where}, rails")
    volts = {rail: _positive(volts[rail], f"{where}, rails {rail}") for rail in rails}
    if not isinstance(entry["switched"], bool):
        raise GridrailError(f"{where}: switched {entry['switched']!r} is not true or false")
    if entry["switched"]:
        return PairDelay(rails=volts, delay=_positive(entry["delay"], f"{where}, delay"))
    if entry["delay"] is not None:
        raise GridrailError(f"{where}: a point that did not switch holds delay "
                            f"{entry['delay']!r}")
    return PairDelay(rails=volts, delay=None)

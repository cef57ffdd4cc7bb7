# ------------------------------------------------------------------
# decks.py : ngspice decks of a cell, corner and grid
# ------------------------------------------------------------------

from dataclasses import dataclass, replace
from pathlib import Path

import jinja2

from gridrail.errors import GridrailError
from gridrail.kit.cells import Arc, Cell
from gridrail.kit.corners import Corner, corner_name
from gridrail.kit.models import ModelBlock
from gridrail.measure.runner import Deck

TEMPLATE_DIR = Path(__file__).resolve().parents[2] / "templates" / "decks"

# Ramp start; the cell settles from its operating point before it.
EDGE_START_S = 50e-12

# Time after the edge for the output to cross at full rails. A point
# whose output has not passed its last threshold by then runs again
# with the time stretched, a counted number of times.
SETTLE_BASE_S    = 1e-9
SETTLE_PER_PF_S  = 25e-9
STRETCH          = 4
RETRIES          = 3

# Transient step limit as a share of the run.
STEPS_PER_RUN = 2000

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
                                  undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)


def render_deck(template: str, context: dict) -> str:
    """Text of a deck template of templates/decks."""
    return _environment.get_template(template).render(context)


# ------------------------------------------------------------------
# Deck context
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Setting:
    """What every deck of one cell at one corner shares."""
    cell:    Cell
    corner:  Corner
    header:  object
    netlist: Path
    models:  ModelBlock


def unit_seconds(time_unit: str) -> float:
    """Seconds in a Liberty time_unit such as "1ns"."""
    prefixes = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12}
    for suffix in sorted(prefixes, key=len, reverse=True):
        if time_unit.endswith(suffix):
            try:
                return float(time_unit[:-len(suffix)]) * prefixes[suffix]
            except ValueError:
                break
    raise GridrailError(f"time_unit {time_unit!r} is not a number of s, ms, us, ns or ps")


def edge_times(header, slew: float) -> list[float]:
    """Knot times in seconds of the library's driver waveform at a slew."""
    return [time * unit_seconds(header.time_unit)
            for time in header.driver_waveform.knot_times(slew)]


def run_length(times: list[float], load: float, stretch: int = 1) -> tuple[float, float]:
    """Stop time and step limit of a transient for an edge and a load in pF."""
    stop = EDGE_START_S + times[-1] + stretch * (SETTLE_BASE_S + SETTLE_PER_PF_S * load)
    return stop, stop / STEPS_PER_RUN


def _rails(setting: Setting) -> list[dict]:
    rails = []
    for pg_pin in setting.cell.pg_pins:
        volts = setting.corner.rails[pg_pin.voltage]
        rails.append({"name": pg_pin.name, "volts": volts, "source": f"{volts:.4f}"})
    return rails


def input_levels(setting: Setting, arc: Arc, edge: str) -> dict[str, tuple[float, float]]:
    """Start and end volts of every input: the arc's input takes the
    edge, the others hold their side state at their own rail."""
    levels = {}
    for pin in setting.cell.inputs:
        volts = setting.cell.pin_volts(pin, setting.corner)
        if pin.name == arc.related:
            levels[pin.name] = (0.0, volts) if edge == "rise" else (volts, 0.0)
        else:
            levels[pin.name] = (volts * arc.side[pin.name],) * 2
    return levels


def _title(setting: Setting, what: str) -> str:
    """Title naming the cell's own rails rather than the corner, so that
    corners alike on every rail of a cell share its cached runs."""
    corner = setting.corner
    rails = ", ".join(f"{rail['name']} {rail['volts']:.2f} V" for rail in _rails(setting))
    return (f"* gridrail {setting.cell.name} {what}, {corner.process} "
            f"{corner.temperature:g} C, {rails}")


def _common(setting: Setting, output: str, inputs: list[dict]) -> dict:
    return {
        "models":  setting.models.lines,
        "netlist": setting.netlist,
        "corner":  setting.corner,
        "rails":   _rails(setting),
        "knots":   [f"{value:.6f}" for value in setting.header.driver_waveform.index_2],
        "start":   f"{EDGE_START_S:.3e}",
        "inputs":  inputs,
        "output":  output,
        "ports":   setting.cell.ports,
        "cell":    setting.cell.name,
    }


def _edges(setting: Setting, arc: Arc, edge: str) -> dict:
    """Pins, rails, edges and delay thresholds in percent of an arc's measures."""
    cell, header = setting.cell, setting.header
    edge_out = output_edge(cell, arc, edge)
    return {
        "related":           arc.related,
        "related_rail":      cell.pin(arc.related).related_power_pin,
        "output_rail":       cell.pin(arc.output).related_power_pin,
        "edge_in":           edge,
        "edge_out":          edge_out,
        "threshold_in_pct":  f"{getattr(header, f'input_threshold_pct_{edge}'):g}",
        "threshold_out_pct": f"{getattr(header, f'output_threshold_pct_{edge_out}'):g}",
    }


# ------------------------------------------------------------------
# Arc decks
# ------------------------------------------------------------------

def arc_deck(setting: Setting, arc: Arc, edge: str, points: list[tuple[float, float]],
             round_number: int, retry: int = 0) -> Deck:
    """One deck of an arc and input edge over (slew, load) points.

    Delay and transition may fail, and come back as None; the output's
    level at the stop time, `final`, tells a slow output from a wrong one.
    """
    cell, header = setting.cell, setting.header
    edge_out = output_edge(cell, arc, edge)
    related_volts = cell.pin_volts(cell.pin(arc.related), setting.corner)
    output_volts  = cell.pin_volts(cell.pin(arc.output), setting.corner)

    inputs = [{"name": name, "v0": low, "v1": high}
              for name, (low, high) in input_levels(setting, arc, edge).items()]

    # thresholds
    threshold_in_pct  = getattr(header, f"input_threshold_pct_{edge}")
    threshold_out_pct = getattr(header, f"output_threshold_pct_{edge_out}")
    slew_from_pct, slew_to_pct = slew_thresholds(header, edge_out)

    # points
    rows = []
    for slew, load in points:
        times = edge_times(header, slew)
        stop, step = run_length(times, load, STRETCH ** retry)
        rows.append({"knots": times, "load": load, "stop": stop, "step": step})

    context = _common(setting, arc.output, inputs)
    context.update({
        "title":             _title(setting, f"{arc.label} input {edge} round {round_number}"
                                             + (f" retry {retry}" if retry else "")),
        "points":            rows,
        **_edges(setting, arc, edge),
        "threshold_in":      related_volts * threshold_in_pct / 100.0,
        "threshold_out":     output_volts * threshold_out_pct / 100.0,
        "slew_from_pct":     f"{slew_from_pct:g}",
        "slew_to_pct":       f"{slew_to_pct:g}",
        "slew_from":         output_volts * slew_from_pct / 100.0,
        "slew_to":           output_volts * slew_to_pct / 100.0,
    })
    text = render_deck("arc.sp.j2", context)
    name = f"{cell.name}/{setting.corner.name}/{arc.label}-{edge}/round{round_number}"
    if retry:
        name += f"/retry{retry}"
    return Deck(name=name, text=text, measures=("delay", "transition", "final"),
                points=len(rows), may_fail=("delay", "transition"))


def slew_thresholds(header, edge_out: str) -> tuple[float, float]:
    """Slew thresholds in percent, in the order the output passes them."""
    lower = getattr(header, f"slew_lower_threshold_pct_{edge_out}")
    upper = getattr(header, f"slew_upper_threshold_pct_{edge_out}")
    return (lower, upper) if edge_out == "rise" else (upper, lower)


def output_target(setting: Setting, arc: Arc, edge: str) -> tuple[str, float]:
    """Output edge and the level in volts of its last slew threshold."""
    cell = setting.cell
    edge_out = output_edge(cell, arc, edge)
    volts = cell.pin_volts(cell.pin(arc.output), setting.corner)
    return edge_out, volts * slew_thresholds(setting.header, edge_out)[1] / 100.0


def delay_threshold_out(setting: Setting, arc: Arc, edge: str) -> float:
    """Level in volts at which the output's delay is taken."""
    cell = setting.cell
    edge_out = output_edge(cell, arc, edge)
    volts = cell.pin_volts(cell.pin(arc.output), setting.corner)
    return volts * getattr(setting.header, f"output_threshold_pct_{edge_out}") / 100.0


def output_edge(cell: Cell, arc: Arc, edge: str) -> str:
    before, after = cell.output_levels(arc, edge)
    return "rise" if after > before else "fall"


# ------------------------------------------------------------------
# Pin capacitance deck
# ------------------------------------------------------------------

def capacitance_deck(setting: Setting, slew: float, load: float) -> tuple[Deck, list[tuple[str, str]]]:
    """One deck of every input pin's rising and falling edge.

    Each pin switches under the side state of the first arc it drives,
    with the output loaded, so that the charge includes the Miller
    share the pin sees in use.
    """
    cell = setting.cell
    output = cell.arcs[0].output
    inputs = [{"name": pin.name, "v0": 0.0, "v1": 0.0} for pin in cell.inputs]
    times = edge_times(setting.header, slew)
    stop, step = run_length(times, load)

    rows, order = [], []
    for pin in cell.inputs:
        arc = next((arc for arc in cell.arcs if arc.related == pin.name), None)
        if arc is None:
            raise GridrailError(f"{cell.path}: input {pin.name} drives no arc")
        for edge in ("rise", "fall"):
            levels = {}
            for name, (low, high) in input_levels(setting, arc, edge).items():
                levels[f"{name}_v0"] = low
                levels[f"{name}_v1"] = high
            rows.append({"knots": times, "levels": levels, "load": load,
                         "stop": stop, "step": step, "pin": pin.name})
            order.append((pin.name, edge))

    context = _common(setting, output, inputs)
    context.update({"title": _title(setting, "pin capacitance"), "points": rows})
    text = render_deck("capacitance.sp.j2", context)
    name = f"{cell.name}/{setting.corner.name}/capacitance"
    return Deck(name=name, text=text, measures=("charge",), points=len(rows)), order


# ------------------------------------------------------------------
# Supply sweep deck
# ------------------------------------------------------------------

# Corner value that each swept rail sets. The shifters' input rails
# share VIN, and VPB follows VPWR as the corner gives it.
SWEPT_VALUE = {"VPWR": "vpwr", "LOWLVPWR": "vin", "VPWRIN": "vin", "KAPWR": "kapwr"}


@dataclass(frozen=True)
class SupplyPoint:
    """One supply of a sweep deck with its transient's stop time in s."""
    supply: float
    stop:   float


@dataclass(frozen=True)
class PairPoint:
    """One rail pair of a pair deck, as the corner that holds it, with
    its transient's stop time in s."""
    corner: Corner
    stop:   float


def corner_at(corner: Corner, rail: str, supply: float) -> Corner:
    """The corner with one rail, and every rail that shares its value, at a supply."""
    if rail not in SWEPT_VALUE:
        raise GridrailError(f"rail {rail} cannot be swept; the swept rails are "
                            f"{', '.join(SWEPT_VALUE)}")
    moved = replace(corner, **{SWEPT_VALUE[rail]: supply})
    return replace(moved, name=corner_name(moved))


def swept_pins(cell: Cell, corner: Corner, rail: str) -> list[str]:
    """pg_pins whose voltage follows a swept rail, found by moving the rail."""
    low, high = corner_at(corner, rail, 1.0), corner_at(corner, rail, 2.0)
    return [pg_pin.name for pg_pin in cell.pg_pins
            if low.rails[pg_pin.voltage] != high.rails[pg_pin.voltage]]


def _supply_rows(setting: Setting, arc: Arc, edge: str, reference: tuple[float, float],
                 corners: list[Corner], stops: list[float]) -> list[dict]:
    """Levels, thresholds and run length of each point, at its own rails."""
    cell, header = setting.cell, setting.header
    slew, load = reference
    times = edge_times(header, slew)
    threshold_in_pct = getattr(header, f"input_threshold_pct_{edge}")
    rows = []
    for corner, stop in zip(corners, stops):
        at = replace(setting, corner=corner)
        levels = {}
        for pin_name, (low, high) in input_levels(at, arc, edge).items():
            levels[f"{pin_name}_v0"] = low
            levels[f"{pin_name}_v1"] = high
        rows.append({
            "knots":         times,
            "load":          load,
            "levels":        levels,
            "stop":          stop,
            "step":          stop / STEPS_PER_RUN,
            "threshold_in":  cell.pin_volts(cell.pin(arc.related), corner)
                             * threshold_in_pct / 100.0,
            "threshold_out": delay_threshold_out(at, arc, edge),
        })
    return rows


def _supply_deck(setting: Setting, arc: Arc, edge: str, reference: tuple[float, float],
                 rails: list[dict], rows: list[dict], context: dict, name: str) -> Deck:
    """A deck of one arc and input edge whose points differ in their rails."""
    cell = setting.cell
    slew, load = reference

    # first point's levels as the deck's starting values
    first = rows[0]["levels"]
    inputs = [{"name": pin.name, "v0": first[f"{pin.name}_v0"], "v1": first[f"{pin.name}_v1"]}
              for pin in cell.inputs]
    values = _common(setting, arc.output, inputs)
    values.update({
        "rails":        rails,
        "points":       rows,
        "slew":         f"{slew:.7g}",
        "load":         f"{load:.7g}",
        **_edges(setting, arc, edge),
        "initial_time": 0.9 * EDGE_START_S,
        **context,
    })
    text = render_deck("sweep.sp.j2", values)
    return Deck(name=name, text=text, measures=("delay", "initial", "final"),
                points=len(rows), may_fail=("delay",))


def sweep_deck(setting: Setting, arc: Arc, edge: str, rail: str, reference: tuple[float, float],
               points: list[SupplyPoint], name: str) -> Deck:
    """One deck of an arc and input edge at the reference point, one
    point per supply of the swept rail.

    Every pg_pin whose voltage moves with the rail takes the supply;
    the other rails stay at the corner's values. `initial`, the output
    before the input edge, and `final`, its level just before the stop
    time, tell a cell that did not switch from a faulty run.
    """
    cell = setting.cell
    if not points:
        raise GridrailError(f"sweep deck {name}: no supply points")

    # rails, the swept ones as a parameter
    swept = swept_pins(cell, setting.corner, rail)
    if rail not in swept:
        raise GridrailError(f"{cell.path}: no pg_pin {rail} to sweep")
    rails = _rails(setting)
    for entry in rails:
        if entry["name"] in swept:
            entry["source"] = "{supply}"
    corners = [corner_at(setting.corner, rail, point.supply) for point in points]

    # points
    rows = _supply_rows(setting, arc, edge, reference, corners,
                        [point.stop for point in points])
    for row, point in zip(rows, points):
        row["label"]  = f"{rail} {point.supply:.2f} V"
        row["values"] = {"supply": point.supply}

    held = ", ".join(f"{entry['name']} {entry['volts']:.2f} V"
                     for entry in rails if entry["name"] not in swept)
    return _supply_deck(setting, arc, edge, reference, rails, rows, {
        "title":      (f"* gridrail {cell.name} {arc.label} input {edge}, {rail} from "
                       f"{points[0].supply:.2f} to {points[-1].supply:.2f} V, "
                       f"{setting.corner.process} {setting.corner.temperature:g} C, {held}"),
        "parameters": ["supply"],
        "following":  f"{' and '.join(swept)} on the swept supply",
    }, name)


def pair_deck(setting: Setting, arc: Arc, edge: str, rails: list[str],
              reference: tuple[float, float], points: list[PairPoint], name: str) -> Deck:
    """One deck of an arc and input edge at the reference point, one
    point per pair of the cell's own rails.

    Each rail of the pair is a parameter named after its corner value
    (vpwr, vin, kapwr), and every pg_pin whose voltage follows it takes
    it, as in a supply sweep.
    """
    cell = setting.cell
    if not points:
        raise GridrailError(f"pair deck {name}: no rail pairs")

    # rails, each of the pair as a parameter
    following = {}
    for rail in rails:
        pins = swept_pins(cell, setting.corner, rail)
        if rail not in pins:
            raise GridrailError(f"{cell.path}: no pg_pin {rail} to set")
        following[SWEPT_VALUE[rail]] = pins
    entries = _rails(setting)
    for entry in entries:
        for parameter, pins in following.items():
            if entry["name"] in pins:
                entry["source"] = "{" + parameter + "}"

    # points
    corners = [point.corner for point in points]
    rows = _supply_rows(setting, arc, edge, reference, corners,
                        [point.stop for point in points])
    for row, corner in zip(rows, corners):
        row["label"]  = ", ".join(f"{rail} {corner.rails[rail]:.2f} V" for rail in rails)
        row["values"] = {SWEPT_VALUE[rail]: corner.rails[rail] for rail in rails}

    moved = {pin for pins in following.values() for pin in pins}
    held = ", ".join(f"{entry['name']} {entry['volts']:.2f} V"
                     for entry in entries if entry["name"] not in moved)
    return _supply_deck(setting, arc, edge, reference, entries, rows, {
        "title":      (f"* gridrail {cell.name} {arc.label} input {edge}, rail pairs of "
                       f"{' and '.join(rails)}, {setting.corner.process} "
                       f"{setting.corner.temperature:g} C, {held}"),
        "parameters": list(following),
        "following":  "; ".join(f"{' and '.join(pins)} on {parameter}"
                                for parameter, pins in following.items()),
    }, name)


# ------------------------------------------------------------------
# Confirmation deck
# ------------------------------------------------------------------

def confirm_runs(cell: Cell) -> list[tuple[Arc, str]]:
    """Arc and input edge of each point of a cell's confirmation deck, in order."""
    return [(arc, edge) for arc in cell.arcs for edge in ("rise", "fall")]


def confirm_deck(setting: Setting, points: dict[str, tuple[float, float]]) -> Deck:
    """One deck of every arc and input edge of a cell, each arc at its
    reference point (slew ns, load pF) from `points` by arc label.

    Each point sets every input's levels, the ramp and the load afresh,
    so only the trigger pin, thresholds and edges differ between points.
    """
    cell, header = setting.cell, setting.header

    # one loaded output
    outputs = sorted({arc.output for arc in cell.arcs})
    if len(outputs) != 1:
        raise GridrailError(f"{cell.path}: a confirmation deck loads one output, the arcs "
                            f"drive {', '.join(outputs)}")
    output = outputs[0]

    # a point for every arc
    labels = [arc.label for arc in cell.arcs]
    missing = [label for label in labels if label not in points]
    unknown = sorted(set(points) - set(labels))
    if missing or unknown:
        raise GridrailError(f"{cell.name}: confirmation points lack arcs "
                            f"{', '.join(missing) or 'none'} and hold unknown arcs "
                            f"{', '.join(unknown) or 'none'}")

    # points
    rows = []
    for arc, edge in confirm_runs(cell):
        slew, load = points[arc.label]
        times = edge_times(header, slew)
        stop, step = run_length(times, load)
        levels = {}
        for name, (low, high) in input_levels(setting, arc, edge).items():
            levels[f"{name}_v0"] = low
            levels[f"{name}_v1"] = high
        threshold_in_pct = getattr(header, f"input_threshold_pct_{edge}")
        related_volts = cell.pin_volts(cell.pin(arc.related), setting.corner)
        rows.append({
            "label":         arc.label,
            "slew":          f"{slew:.7g}",
            "knots":         times,
            "levels":        levels,
            "load":          load,
            "stop":          stop,
            "step":          step,
            "threshold_in":  related_volts * threshold_in_pct / 100.0,
            "threshold_out": delay_threshold_out(setting, arc, edge),
            **_edges(setting, arc, edge),
        })

    # first point's levels as the deck's starting values
    first = rows[0]["levels"]
    inputs = [{"name": pin.name, "v0": first[f"{pin.name}_v0"], "v1": first[f"{pin.name}_v1"]}
              for pin in cell.inputs]
    context = _common(setting, output, inputs)
    context.update({
        "title":       _title(setting, "confirmation at the reference points"),
        "points":      rows,
        "output_rail": cell.pin(output).related_power_pin,
    })
    text = render_deck("confirm.sp.j2", context)
    name = f"{cell.name}/{setting.corner.name}/confirm"
    return Deck(name=name, text=text, measures=("delay", "final"), points=len(rows),
                may_fail=("delay",))


# ------------------------------------------------------------------
# Supply point verdict
# ------------------------------------------------------------------

def output_switched(setting: Setting, arc: Arc, edge: str, row: dict, where: str) -> bool:
    """Whether a point of a supply deck measured, at the point's own
    rails; False when the output did not cross.

    The output must start on the far side of its delay threshold. One
    that starts past it never switched; one that started right, ended
    past it and gave no delay is a fault, and stops gridrail.
    """
    threshold = delay_threshold_out(setting, arc, edge)
    rising = output_edge(setting.cell, arc, edge) == "rise"
    started = row["initial"] < threshold if rising else row["initial"] > threshold
    ended   = row["final"] > threshold if rising else row["final"] < threshold

    if row["delay"] is not None:
        if not started:
            raise GridrailError(f"{where}: delay {row['delay']:.4e} s measured although the "
                                f"output started at {row['initial']:.4f} V, past "
                                f"{threshold:.4f} V")
        if not row["delay"] > 0:
            raise GridrailError(f"{where}: delay {row['delay']:.4e} s is not positive")
        return True
    if started and ended:
        raise GridrailError(f"{where}: delay failed although the output went from "
                            f"{row['initial']:.4f} V to {row['final']:.4f} V across "
                            f"{threshold:.4f} V")
    return False

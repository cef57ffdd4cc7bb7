# ------------------------------------------------------------------
# cells.py : cell descriptions read from cells/CELL.toml
# ------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.kit.corners import Corner

PG_TYPES    = ("primary_power", "primary_ground", "backup_power", "nwell", "pwell")
POWER_TYPES = ("primary_power", "backup_power")
SENSES      = ("positive_unate", "negative_unate")
DIRECTIONS  = ("input", "output")
VOLTAGES    = ("VPWR", "VGND", "VPB", "VNB", "LOWLVPWR", "VPWRIN", "KAPWR")

KIT_PREFIX    = "sky130_fd_sc_hd__"
LPFLOW_PREFIX = KIT_PREFIX + "lpflow_"

# Keys of cells/CELL.toml, by table
CELL_KEYS    = ("name", "ports", "verilog_ports", "footprint", "attributes", "netlist", "rails",
                "law", "pg_pin", "pin", "arc")
NETLIST_KEYS = ("join",)
LAW_KEYS     = ("floor",)
PG_PIN_KEYS  = ("name", "pg_type", "voltage", "related_bias_pin", "main_rail")
PIN_KEYS     = ("name", "direction", "related_power_pin", "related_ground_pin", "function",
                "power_down_function", "attributes")
ARC_KEYS     = ("from", "to", "sense", "side")

# Liberty attributes the writer copies unchanged from [attributes] and
# from an input pin's attributes.
CELL_ATTRIBUTES  = ("is_level_shifter", "level_shifter_type", "input_voltage_range",
                    "output_voltage_range", "is_isolation_cell", "always_on")
PIN_ATTRIBUTES   = ("level_shifter_data_pin", "input_signal_level", "isolation_cell_data_pin",
                    "isolation_cell_enable_pin")
RANGE_ATTRIBUTES = ("input_voltage_range", "output_voltage_range")

# Values each attribute other than a range may take; true or false
# where no words are listed.
LEVEL_SHIFTER_TYPES = ("LH", "HL", "HL_LH")
ATTRIBUTE_WORDS     = {"level_shifter_type": LEVEL_SHIFTER_TYPES,
                       "input_signal_level": VOLTAGES}

# Corner voltages come in whole 10 mV steps; this keeps a value written
# as the range's end inside it whatever its binary rounding.
RAIL_SLACK  = 1e-9


# ------------------------------------------------------------------
# Boolean functions
# ------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!&|()+*^'])|(?P<constant>[01]))")


def _tokens(text: str) -> list[str]:
    tokens, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            raise GridrailError(f"function {text!r}: cannot read at {text[position:]!r}")
        tokens.append(match["name"] or match["op"] or match["constant"])
        position = match.end()
    return tokens


def _fold(function: str, leaf, negate, both, either, differ):
    """A Liberty function read into the given operations: ! and postfix '
    negate, & * or a space AND, | + OR, ^ XOR, AND binding tightest."""
    tokens = _tokens(function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() is not None else None
        if token == "!":
            return negate(primary())
        if token == "(":
            value = expression()
            if take() != ")":
                raise GridrailError(f"function {function!r}: unbalanced parenthesis")
            result = value
        elif token in ("0", "1") or (token is not None and re.fullmatch(r"[A-Za-z_]\w*", token)):
            result = leaf(token)
        else:
            raise GridrailError(f"function {function!r}: unexpected {token!r}")
        while peek() == "'":
            take()
            result = negate(result)
        return result

    def term():
        value = primary()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            value = both(value, primary())
        return value

    def xor_term():
        value = term()
        while peek() == "^":
            take()
            value = differ(value, term())
        return value

    def expression():
        value = xor_term()
        while peek() in ("|", "+"):
            take()
            value = either(value, xor_term())
        return value

    result = expression()
    if position != len(tokens):
        raise GridrailError(f"function {function!r}: unexpected {tokens[position]!r}")
    return result


def evaluate(function: str, values: dict[str, int]) -> int:
    """Value of a Liberty function with every pin given 0 or 1."""

    def leaf(token: str) -> int:
        if token in ("0", "1"):
            return int(token)
        if token not in values:
            raise GridrailError(f"function {function!r}: no value for pin {token}")
        return values[token]

    return _fold(function, leaf, lambda value: 1 - value, lambda left, right: left & right,
                 lambda left, right: left | right, lambda left, right: left ^ right)


def verilog_expression(function: str) -> str:
    """A Liberty function as a Verilog expression, each operation in parentheses."""
    return _fold(function, lambda token: f"1'b{token}" if token in ("0", "1") else token,
                 lambda value: f"~{value}",
                 lambda left, right: f"({left} & {right})",
                 lambda left, right: f"({left} | {right})",
                 lambda left, right: f"({left} ^ {right})")


# ------------------------------------------------------------------
# Description
# ------------------------------------------------------------------

@dataclass(frozen=True)
class PgPin:
    name:             str
    pg_type:          str
    voltage:          str
    related_bias_pin: str | None = None
    main_rail:        bool = False


@dataclass(frozen=True)
class Pin:
    name:                str
    direction:           str
    related_power_pin:   str
    related_ground_pin:  str
    function:            str | None = None
    power_down_function: str | None = None
    attributes:          dict = field(default_factory=dict)


@dataclass(frozen=True)
class Arc:
    related: str
    output:  str
    sense:   str
    side:    dict

    @property
    def label(self) -> str:
        return f"{self.related}-{self.output}"


@dataclass(frozen=True)
class Cell:
    name:          str
    path:          Path
    ports:         tuple
    verilog_ports: tuple
    footprint:     str
    attributes:    dict
    joins:         dict
    law_floor:     float
    rails:         dict
    pg_pins:       tuple
    pins:          tuple
    arcs:          tuple

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise GridrailError(f"{self.path}: no pin {name}")

    def pg_pin(self, name: str) -> PgPin:
        for pg_pin in self.pg_pins:
            if pg_pin.name == name:
                return pg_pin
        raise GridrailError(f"{self.path}: no pg_pin {name}")

    @property
    def inputs(self) -> list[Pin]:
        return [pin for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self) -> list[Pin]:
        return [pin for pin in self.pins if pin.direction == "output"]

    @property
    def law_rail(self) -> str:
        """The input-side rail: related_power_pin of the first arc's input."""
        return self.pin(self.arcs[0].related).related_power_pin

    def pin_volts(self, pin: Pin, corner: Corner) -> float:
        """Logic-high level of a signal pin: its related power rail."""
        return corner.rails[self.pg_pin(pin.related_power_pin).voltage]

    def absent_reason(self, corner: Corner) -> str | None:
        """Why the cell is left out of a corner's library, or None."""
        reasons = []
        for rail, (low, high) in self.rails.items():
            volts = corner.rails[rail]
            if not low - RAIL_SLACK <= volts <= high + RAIL_SLACK:
                reasons.append(f"{rail} {volts:.2f} V lies outside its declared "
                               f"{low:.2f} V to {high:.2f} V")
        if self.attributes.get("level_shifter_type") == "LH" and corner.vin > corner.vpwr:
            reasons.append(f"low-to-high shifter with VIN {corner.vin:.2f} V above "
                           f"VPWR {corner.vpwr:.2f} V")
        return "; ".join(reasons) or None

    def output_levels(self, arc: Arc, edge: str) -> tuple[int, int]:
        """Output before and after an input edge, from the function."""
        function = self.pin(arc.output).function
        before = dict(arc.side, **{arc.related: 0 if edge == "rise" else 1})
        after  = dict(arc.side, **{arc.related: 1 if edge == "rise" else 0})
        return evaluate(function, before), evaluate(function, after)


# ------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------

def _keys(table: dict, known: tuple, required: tuple, path: Path, where: str,
          kind: str = "key") -> dict:
    unknown = [key for key in table if key not in known]
    missing = [key for key in required if key not in table]
    if unknown or missing:
        faults = []
        if unknown:
            faults.append(f"unknown {kind}{'s' if len(unknown) > 1 else ''} {', '.join(unknown)}")
        if missing:
            faults.append(f"no {', '.join(missing)}")
        raise GridrailError(f"{path}: {where} has {' and '.join(faults)}; "
                            f"known {kind}s are {', '.join(known)}")
    return table


def _table(value, path: Path, where: str) -> dict:
    if not isinstance(value, dict):
        raise GridrailError(f"{path}: {where} must be a table, not {value!r}")
    return value


def _tables(value, path: Path, name: str) -> list[dict]:
    if (not isinstance(value, list) or not value
            or not all(isinstance(entry, dict) for entry in value)):
        raise GridrailError(f"{path}: {name} must be one or more [[{name}]] tables, "
                            f"not {value!r}")
    return value


def _text(value, path: Path, where: str) -> str:
    if not isinstance(value, str):
        raise GridrailError(f"{path}: {where} must be a string, not {value!r}")
    return value


def _attribute_values(attributes: dict, path: Path, where: str) -> None:
    for name, value in attributes.items():
        if name in RANGE_ATTRIBUTES:
            if not _is_range(value):
                raise GridrailError(f"{path}: {where} {name} must be [low, high] in volts, "
                                    f"not {value!r}")
        elif name in ATTRIBUTE_WORDS:
            if value not in ATTRIBUTE_WORDS[name]:
                raise GridrailError(f"{path}: {where} {name} is {value!r}, not one of "
                                    f"{', '.join(ATTRIBUTE_WORDS[name])}")
        elif not isinstance(value, bool):
            raise GridrailError(f"{path}: {where} {name} must be true or false, not {value!r}")


def _is_range(values) -> bool:
    return (isinstance(values, list) and len(values) == 2
            and all(isinstance(value, (int, float)) and not isinstance(value, bool)
                    for value in values))


def _place(entry: dict, kind: str, number: int) -> str:
    """pin X by its name, or pin 2 by its place where the name is missing."""
    name = entry.get("name")
    return f"{kind} {name}" if isinstance(name, str) else f"{kind} {number}"


def _rail_ranges(table: dict, pg_pins: list[PgPin], path: Path) -> dict:
    """Declared range (low, high) in volts of every power rail of the cell."""
    powered = {pg_pin.voltage for pg_pin in pg_pins if pg_pin.pg_type in POWER_TYPES}
    if set(table) != powered:
        raise GridrailError(f"{path}: [rails] gives {sorted(table)}, but the cell's power "
                            f"rails are {sorted(powered)}")
    ranges = {}
    for rail, values in table.items():
        if not _is_range(values):
            raise GridrailError(f"{path}: [rails] {rail} must be [low, high] in volts, "
                                f"not {values!r}")
        low, high = float(values[0]), float(values[1])
        if not 0.0 < low < high:
            raise GridrailError(f"{path}: [rails] {rail} range {low} V to {high} V does not "
                                "rise from above 0 V")
        ranges[rail] = (low, high)
    return ranges


def _pg_pin(entry: dict, number: int, path: Path) -> PgPin:
    where = _place(entry, "pg_pin", number)
    _keys(entry, PG_PIN_KEYS, ("name", "pg_type", "voltage"), path, where)
    for key, value in entry.items():
        if key != "main_rail":
            _text(value, path, f"{where} {key}")
    pg_pin = PgPin(name=entry["name"],
                   pg_type=entry["pg_type"], voltage=entry["voltage"],
                   related_bias_pin=entry.get("related_bias_pin"),
                   main_rail=entry.get("main_rail", False))
    if pg_pin.pg_type not in PG_TYPES:
        raise GridrailError(f"{path}: pg_pin {pg_pin.name} has pg_type {pg_pin.pg_type!r}")
    if pg_pin.voltage not in VOLTAGES:
        raise GridrailError(f"{path}: pg_pin {pg_pin.name} has voltage {pg_pin.voltage!r}, "
                            f"not one of {', '.join(VOLTAGES)}")
    if not isinstance(pg_pin.main_rail, bool):
        raise GridrailError(f"{path}: pg_pin {pg_pin.name} main_rail must be true or false, "
                            f"not {pg_pin.main_rail!r}")
    return pg_pin


def _pin(entry: dict, number: int, pg_names: set, path: Path) -> Pin:
    where = _place(entry, "pin", number)
    _keys(entry, PIN_KEYS, ("name", "direction", "related_power_pin", "related_ground_pin"),
          path, where)
    for key, value in entry.items():
        if key != "attributes":
            _text(value, path, f"{where} {key}")
    attributes = _table(entry.get("attributes", {}), path, f"{where} attributes")
    _keys(attributes, PIN_ATTRIBUTES, (), path, f"{where} attributes", "Liberty attribute")
    _attribute_values(attributes, path, f"{where} attributes")
    pin = Pin(name=entry["name"],
              direction=entry["direction"],
              related_power_pin=entry["related_power_pin"],
              related_ground_pin=entry["related_ground_pin"],
              function=entry.get("function"),
              power_down_function=entry.get("power_down_function"),
              attributes=attributes)
    if pin.direction not in DIRECTIONS:
        raise GridrailError(f"{path}: pin {pin.name} has direction {pin.direction!r}")
    for rail in (pin.related_power_pin, pin.related_ground_pin):
        if rail not in pg_names:
            raise GridrailError(f"{path}: pin {pin.name} is related to {rail}, which is no pg_pin")

    # The writer gives an input neither function nor power_down_function
    # and an output no pin attributes, so either would be lost.
    if pin.direction == "input":
        for key in ("function", "power_down_function"):
            if key in entry:
                raise GridrailError(f"{path}: input {pin.name} has {key}, which only an "
                                    "output takes")
    else:
        for key in ("function", "power_down_function"):
            if not entry.get(key):
                raise GridrailError(f"{path}: output {pin.name} has no {key}")
        if attributes:
            raise GridrailError(f"{path}: output {pin.name} has attributes, which only an "
                                "input takes")
    return pin


def _arc(entry: dict, number: int, path: Path) -> Arc:
    named = all(isinstance(entry.get(key), str) for key in ("from", "to"))
    where = f"arc {entry['from']}-{entry['to']}" if named else f"arc {number}"
    _keys(entry, ARC_KEYS, ("from", "to", "sense"), path, where)
    for key, value in entry.items():
        if key != "side":
            _text(value, path, f"{where} {key}")
    side = _table(entry.get("side", {}), path, f"{where} side")
    for pin, level in side.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise GridrailError(f"{path}: {where} side state {pin} must be 0 or 1, "
                                f"not {level!r}")
    return Arc(related=entry["from"], output=entry["to"], sense=entry["sense"], side=dict(side))


def load_cell(path: Path) -> Cell:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise GridrailError(f"{path}: no such cell description") from None
    except tomllib.TOMLDecodeError as error:
        raise GridrailError(f"{path}: {error}") from None

    # tables and keys
    _keys(data, CELL_KEYS, ("name", "ports", "verilog_ports", "footprint", "rails", "law",
                            "pg_pin", "pin", "arc"), path, "the top level")
    name = _text(data["name"], path, "name")
    if path.stem != name:
        raise GridrailError(f"{path}: file name differs from cell name {name}")
    footprint = _text(data["footprint"], path, "footprint")
    law = _keys(_table(data["law"], path, "[law]"), LAW_KEYS, ("floor",), path, "[law]")
    floor = law["floor"]
    if isinstance(floor, bool) or not isinstance(floor, (int, float)):
        raise GridrailError(f"{path}: [law] floor must be a number in volts, not {floor!r}")
    netlist = _keys(_table(data.get("netlist", {}), path, "[netlist]"), NETLIST_KEYS, (),
                    path, "[netlist]")
    joins = _table(netlist.get("join", {}), path, "[netlist] join")
    for net, target in joins.items():
        _text(target, path, f"[netlist] join of {net}")
    attributes = _table(data.get("attributes", {}), path, "[attributes]")
    _keys(attributes, CELL_ATTRIBUTES, (), path, "[attributes]", "Liberty attribute")
    _attribute_values(attributes, path, "[attributes]")

    # pg pins
    pg_pins = [_pg_pin(entry, number, path)
               for number, entry in enumerate(_tables(data["pg_pin"], path, "pg_pin"), 1)]
    pg_names = {pg_pin.name for pg_pin in pg_pins}
    for pg_pin in pg_pins:
        if pg_pin.related_bias_pin and pg_pin.related_bias_pin not in pg_names:
            raise GridrailError(f"{path}: pg_pin {pg_pin.name} names bias pin "
                                f"{pg_pin.related_bias_pin}, which is no pg_pin")

    # signal pins
    pins = [_pin(entry, number, pg_names, path)
            for number, entry in enumerate(_tables(data["pin"], path, "pin"), 1)]

    ports = data["ports"]
    if not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
        raise GridrailError(f"{path}: ports must be a list of names, not {ports!r}")
    ports = tuple(ports)
    declared = pg_names | {pin.name for pin in pins}
    if set(ports) != declared or len(ports) != len(declared):
        raise GridrailError(f"{path}: ports {sorted(ports)} differ from pins and pg_pins "
                            f"{sorted(declared)}")

    # kit Verilog order, signal ports before power ports
    verilog_ports = data["verilog_ports"]
    if not isinstance(verilog_ports, list) or not all(isinstance(port, str)
                                                      for port in verilog_ports):
        raise GridrailError(f"{path}: verilog_ports must be a list of names, not {verilog_ports!r}")
    verilog_ports = tuple(verilog_ports)
    if sorted(verilog_ports) != sorted(ports):
        raise GridrailError(f"{path}: verilog_ports {list(verilog_ports)} are not the ports "
                            f"{list(ports)} in another order")
    power = [port in pg_names for port in verilog_ports]
    if power != sorted(power):
        raise GridrailError(f"{path}: verilog_ports {list(verilog_ports)} put a power port "
                            "before a signal port")

    rails = _rail_ranges(_table(data["rails"], path, "[rails]"), pg_pins, path)
    cell = Cell(name=name, path=path, ports=ports, verilog_ports=verilog_ports,
                footprint=footprint,
                attributes=attributes, joins=joins, law_floor=float(floor),
                rails=rails, pg_pins=tuple(pg_pins), pins=tuple(pins), arcs=())

    # signal level of a shifter input against its rail
    for pin in cell.inputs:
        level = pin.attributes.get("input_signal_level")
        rail = cell.pg_pin(pin.related_power_pin).voltage
        if level is not None and level != rail:
            raise GridrailError(f"{path}: pin {pin.name} input_signal_level {level} differs "
                                f"from {rail}, the voltage of its related_power_pin")

    # shifter ranges against the declared rails
    ranged = (("input_voltage_range",
               [pin for pin in cell.inputs if pin.attributes.get("level_shifter_data_pin")]),
              ("output_voltage_range", [pin for pin in pins if pin.direction == "output"]))
    for attribute, group in ranged:
        if attribute not in attributes:
            continue
        if not group:
            raise GridrailError(f"{path}: {attribute} is given, but no pin it applies to")
        for pin in group:
            rail = cell.pg_pin(pin.related_power_pin).voltage
            if [float(value) for value in attributes[attribute]] != list(rails[rail]):
                raise GridrailError(f"{path}: {attribute} {attributes[attribute]} differs from "
                                    f"the declared range {list(rails[rail])} of {rail}, "
                                    f"the rail of pin {pin.name}")

    # arcs
    arcs = []
    input_names = {pin.name for pin in cell.inputs}
    for number, entry in enumerate(_tables(data["arc"], path, "arc"), 1):
        arc = _arc(entry, number, path)
        if arc.related not in input_names:
            raise GridrailError(f"{path}: arc {arc.label} starts at {arc.related}, which is no input")
        if arc.output not in {pin.name for pin in cell.outputs}:
            raise GridrailError(f"{path}: arc {arc.label} ends at {arc.output}, which is no output")
        if arc.sense not in SENSES:
            raise GridrailError(f"{path}: arc {arc.label} has sense {arc.sense!r}")
        if set(arc.side) != input_names - {arc.related}:
            raise GridrailError(f"{path}: arc {arc.label} side state {arc.side} must hold every "
                                f"other input: {sorted(input_names - {arc.related})}")
        arcs.append(arc)
    cell = Cell(**{**cell.__dict__, "arcs": tuple(arcs)})

    # senses against the function
    for arc in cell.arcs:
        rise = cell.output_levels(arc, "rise")
        fall = cell.output_levels(arc, "fall")
        expected = {((0, 1), (1, 0)): "positive_unate",
                    ((1, 0), (0, 1)): "negative_unate"}.get((rise, fall))
        if expected is None:
            raise GridrailError(f"{path}: arc {arc.label} does not switch {arc.output} "
                                f"under side state {arc.side}")
        if expected != arc.sense:
            raise GridrailError(f"{path}: arc {arc.label} is {arc.sense} but the function "
                                f"makes it {expected}")
    return cell


# Prefixes a cell may be named without on the command line.
SHORT_PREFIXES = (KIT_PREFIX, LPFLOW_PREFIX)


def full_names(folder: Path, names: list[str]) -> list[str]:
    """Full cell names of names given whole or without a prefix of SHORT_PREFIXES."""
    known = sorted(path.stem for path in Path(folder).glob("*.toml"))
    found = []
    for name in names:
        matches = [full for full in known
                   if full == name or any(full == prefix + name for prefix in SHORT_PREFIXES)]
        if len(matches) != 1:
            listed = ", ".join(full.removeprefix(KIT_PREFIX) for full in known) or "none"
            raise GridrailError(f"{folder}: no cell {name!r}; the cells are {listed}, each "
                                f"with or without the prefix {KIT_PREFIX}")
        found.append(matches[0])
    return found


def load_cells(folder: Path, names: list[str] | None = None) -> list[Cell]:
    folder = Path(folder)
    if names:
        paths = [folder / f"{name}.toml" for name in full_names(folder, names)]
    else:
        paths = sorted(folder.glob("*.toml"))
    if not paths:
        raise GridrailError(f"{folder}: no cell descriptions")
    return [load_cell(path) for path in paths]

# ------------------------------------------------------------------
# kit.py : reader of the kit's shipped Liberty header
# ------------------------------------------------------------------

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NoReturn

import numpy as np

from gridrail.errors import GridrailError


KITS = {"sky130A": "sky130_fd_sc_hd"}

# The kit's headers end near line 200. A file with no cell group
# within this many lines is rejected, not read to its end.
HEADER_LINE_LIMIT = 5000


# ------------------------------------------------------------------
# Shipped corners
# ------------------------------------------------------------------

@dataclass(frozen=True)
class ShippedCorner:
    """One shipped Liberty file of the kit; temperature in C, voltage in V."""

    process:     str
    temperature: float
    voltage:     float
    path:        Path


_CORNER_NAME = re.compile(
    r"(?P<process>[a-z]+)_(?P<temperature>n?\d+)C_(?P<volts>\d+)v(?P<fraction>\d+)"
)


def _library_name(kit: str) -> str:
    if kit not in KITS:
        known = ", ".join(sorted(KITS))
        raise GridrailError(f"unknown kit {kit}; gridrail knows {known}")
    return KITS[kit]


def liberty_dir(kit: str, pdk_root: Path) -> Path:
    """Folder of the kit's shipped Liberty files under pdk_root."""
    library = _library_name(kit)
    folder  = Path(pdk_root) / kit / "libs.ref" / library / "lib"
    if not folder.is_dir():
        raise GridrailError(f"{folder}: Liberty folder of kit {kit} not found")
    return folder


def shipped_corners(kit: str, pdk_root: Path) -> list[ShippedCorner]:
    """Every shipped Liberty file of the kit except the _ccsnoise ones."""
    library = _library_name(kit)
    folder  = liberty_dir(kit, pdk_root)
    prefix  = f"{library}__"
    corners = {}

    for path in sorted(folder.glob("*.lib")):
        if path.name.endswith("_ccsnoise.lib"):
            continue

        # PROCESS_TEMPERATURE_VOLTAGE, n for a negative temperature
        match = None
        if path.stem.startswith(prefix):
            match = _CORNER_NAME.fullmatch(path.stem[len(prefix):])
        if match is None:
            raise GridrailError(
                f"{path}: name does not read as {prefix}PROCESS_TEMPERATURE_VOLTAGE.lib"
            )
        temperature = match["temperature"].replace("n", "-")
        corner = ShippedCorner(
            process     = match["process"],
            temperature = float(int(temperature)),
            voltage     = float(f"{match['volts']}.{match['fraction']}"),
            path        = path,
        )

        key = (corner.process, corner.voltage, corner.temperature)
        if key in corners:
            raise GridrailError(f"{path}: names the same corner as {corners[key].path.name}")
        corners[key] = corner

    if not corners:
        raise GridrailError(f"{folder}: no shipped Liberty file of {library}")
    return [corners[key] for key in sorted(corners)]


# ------------------------------------------------------------------
# Corner selection
# ------------------------------------------------------------------

def _milli(value: float) -> int:
    return round(value * 1000)


def nearest_corner(
    corners: list[ShippedCorner], process: str, temperature: float, voltage: float
) -> ShippedCorner:
    """Shipped corner of the same process at the nearest voltage, then the nearest temperature.

    Distances are compared in whole millivolts and millidegrees, so that a
    point midway between two shipped values is an exact tie. A voltage tie
    goes to the higher voltage, and a temperature tie among the files at
    the chosen voltage goes to the higher temperature. The result does not
    depend on the order of corners.
    """
    for name, value in (("temperature", temperature), ("voltage", voltage)):
        if not math.isfinite(value):
            raise GridrailError(f"corner selection: {name} {value} is not a finite number")

    if not corners:
        raise GridrailError("corner selection: no shipped corner to choose from")
    candidates = [corner for corner in corners if corner.process == process]
    if not candidates:
        folders = ", ".join(sorted({str(corner.path.parent) for corner in corners}))
        shipped = ", ".join(sorted({corner.process for corner in corners}))
        raise GridrailError(
            f"{folders}: no shipped Liberty of process {process} (shipped processes: {shipped})"
        )

    def distance(corner: ShippedCorner) -> tuple[int, int, int, int]:
        return (
            abs(_milli(corner.voltage) - _milli(voltage)),
            -_milli(corner.voltage),
            abs(_milli(corner.temperature) - _milli(temperature)),
            -_milli(corner.temperature),
        )

    chosen = min(candidates, key=distance)
    equal  = [corner.path.name for corner in candidates if distance(corner) == distance(chosen)]
    if len(equal) > 1:
        raise GridrailError(f"corner selection: {' and '.join(equal)} name one corner")
    return chosen


def select_liberty(
    kit: str, process: str, temperature: float, voltage: float, pdk_root: Path
) -> Path:
    """Shipped Liberty whose header and grids serve the given corner.

    The file is the one of the same process at the nearest voltage, then
    at the nearest temperature. Ties go to the higher voltage, then to the
    higher temperature (see nearest_corner).
    """
    corners = shipped_corners(kit, pdk_root)
    return nearest_corner(corners, process, temperature, voltage).path


# ------------------------------------------------------------------
# Liberty text
# ------------------------------------------------------------------

_TOKEN = re.compile(
    r"""
      (?P<blank>   [ \t\r\f]+ | \\[ \t]*\r?\n | \n )
    | (?P<comment> /\*.*?\*/ )
    | (?P<unclosed>/\* )
    | (?P<string>  "[^"\n]*" )
    | (?P<mark>    [(){}:;,] )
    | (?P<word>    [^\s(){}:;,"\\]+ )
    """,
    re.VERBOSE | re.DOTALL,
)

_CELL_LINE   = re.compile(r"\s*cell\s*\(")
_VALUES_CALL = re.compile(r'\bvalues\s*\((?:[^()"]|"[^"]*")*\)\s*;?')


@dataclass(frozen=True)
class _Token:
    kind: str
    text: str
    line: int

    @property
    def value(self) -> str:
        return self.text[1:-1] if self.kind == "string" else self.text


@dataclass(frozen=True)
class _Attribute:
    name:   str
    values: tuple[str, ...]
    line:   int
    simple: bool


@dataclass(frozen=True)
class _Group:
    name:  str
    args:  tuple[str, ...]
    line:  int
    items: tuple


def _tokens(text: str, path: Path, first_line: int = 1) -> list[_Token]:
    tokens   = []
    line     = first_line
    position = 0

    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            excerpt = text[position:position + 20].split("\n")[0]
            raise GridrailError(f"{path}:{line}: not Liberty text at '{excerpt}'")
        kind = match.lastgroup
        if kind == "unclosed":
            raise GridrailError(f"{path}:{line}: comment is not closed")
        if kind in ("mark", "string", "word"):
            tokens.append(_Token(kind, match.group(), line))
        line    += match.group().count("\n")
        position = match.end()

    return tokens


class _Parser:
    """Liberty groups and attributes from a token list."""

    def __init__(self, tokens: list[_Token], path: Path) -> None:
        self.tokens   = tokens
        self.path     = path
        self.position = 0

    def _peek(self) -> _Token | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _next(self, expected: str) -> _Token:
        token = self._peek()
        if token is None:
            raise GridrailError(f"{self.path}: text ends where {expected} was expected")
        self.position += 1
        return token

    def _fail(self, token: _Token, expected: str) -> NoReturn:
        raise GridrailError(
            f"{self.path}:{token.line}: expected {expected}, found '{token.text}'"
        )

    def at_end(self) -> bool:
        return self._peek() is None

    def rest(self) -> list[_Token]:
        return self.tokens[self.position:]

    def statement(self) -> _Attribute | _Group:
        name = self._next("an attribute or group")
        if name.kind != "word":
            self._fail(name, "an attribute or group name")
        mark = self._next(f"':' or '(' after {name.text}")

        # simple attribute, ended by ';' or by the end of its line
        if mark.text == ":":
            words = []
            while (token := self._peek()) is not None and token.line == name.line:
                if token.text == ";":
                    self.position += 1
                    break
                if token.kind == "mark":
                    self._fail(token, f"a value of {name.text}")
                words.append(token.value)
                self.position += 1
            if not words:
                raise GridrailError(f"{self.path}:{name.line}: attribute {name.text} has no value")
            return _Attribute(name.text, (" ".join(words),), name.line, True)

        if mark.text != "(":
            self._fail(mark, f"':' or '(' after {name.text}")

        # argument list of a group or complex attribute
        args = []
        while True:
            token = self._next(f"')' closing {name.text}")
            if token.text == ")":
                break
            if token.kind == "mark":
                self._fail(token, f"an argument of {name.text}")
            args.append(token.value)
            token = self._next(f"')' closing {name.text}")
            if token.text == ")":
                break
            if token.text != ",":
                self._fail(token, f"',' or ')' in {name.text}")

        token = self._peek()
        if token is not None and token.text == "{":
            self.position += 1
            items = self.statements(name, open_at_end=False)
            return _Group(name.text, tuple(args), name.line, tuple(items))
        if token is not None and token.text == ";":
            self.position += 1
        return _Attribute(name.text, tuple(args), name.line, False)

    def statements(self, group: _Token, open_at_end: bool) -> list:
        items = []
        while True:
            token = self._peek()
            if token is None:
                if open_at_end:
                    return items
                raise GridrailError(
                    f"{self.path}: group {group.text} opened at line {group.line} is not closed"
                )
            if token.text == "}":
                self.position += 1
                return items
            items.append(self.statement())

    def library(self, open_at_end: bool) -> _Group:
        token = self._peek()
        if token is None:
            raise GridrailError(f"{self.path}: not Liberty, the file holds no library group")
        if token.text != "library":
            raise GridrailError(
                f"{self.path}:{token.line}: not Liberty, found '{token.text}' "
                f"where the library group should open"
            )
        self.position += 1

        opening = self._next("'(' after library")
        name    = self._next("the library name")
        closing = self._next("')' after the library name")
        brace   = self._next("'{' opening the library group")
        if opening.text != "(" or name.kind == "mark" or closing.text != ")" or brace.text != "{":
            raise GridrailError(f"{self.path}:{token.line}: not Liberty, malformed library group")

        items = self.statements(token, open_at_end)
        if not self.at_end():
            self._fail(self._peek(), "the end of the file after the library group")
        return _Group("library", (name.value,), token.line, tuple(items))


def _read_sections(path: Path, cell: str | None) -> tuple[str, bool, str, int]:
    """Header text, whether a cell group follows it, and the text and first line of one cell.

    The header is the text before the first cell group. With a cell name,
    scanning continues only until that cell's group and the next cell line.
    """
    header_lines = []
    cell_lines   = []
    cell_follows = False
    cell_start   = 0
    cell_opening = None
    if cell is not None:
        cell_opening = re.compile(r'\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)')

    try:
        with Path(path).open(encoding="utf-8") as handle:
            for number, line in enumerate(handle, 1):
                is_cell = _CELL_LINE.match(line) is not None

                # header
                if not cell_follows:
                    if not is_cell:
                        if number > HEADER_LINE_LIMIT:
                            raise GridrailError(
                                f"{path}: no cell group within the first "
                                f"{HEADER_LINE_LIMIT} lines, not a kit Liberty header"
                            )
                        header_lines.append(line)
                        continue
                    cell_follows = True
                    if cell_opening is None:
                        break

                # requested cell
                if cell_start:
                    if is_cell:
                        break
                    cell_lines.append(line)
                elif is_cell and cell_opening.match(line):
                    cell_start = number
                    cell_lines.append(line)
    except OSError as error:
        raise GridrailError(f"{path}: cannot be read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise GridrailError(f"{path}: not Liberty, the file is not text") from error

    return "".join(header_lines), cell_follows, "".join(cell_lines), cell_start


def _library_group(path: Path, header_text: str, cell_follows: bool) -> _Group:
    parser = _Parser(_tokens(header_text, path), path)
    return parser.library(open_at_end=cell_follows)


# ------------------------------------------------------------------
# Header values
# ------------------------------------------------------------------

_UNITS = {
    "time_unit":               ("1ps", "10ps", "100ps", "1ns"),
    "voltage_unit":            ("1mV", "10mV", "100mV", "1V"),
    "current_unit":            ("1uA", "10uA", "100uA", "1mA", "10mA", "100mA", "1A"),
    "leakage_power_unit":      ("1mW", "100uW", "10uW", "1uW", "100nW", "10nW", "1nW",
                                "100pW", "10pW", "1pW"),
    "pulling_resistance_unit": ("1ohm", "10ohm", "100ohm", "1kohm"),
}

_CAPACITANCE_UNITS = ("ff", "pf")

_THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

_NOMINALS = ("nom_process", "nom_temperature", "nom_voltage")

_DRIVER_WAVEFORM = "ramp"


def _number(text: str, path: Path, line: int, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise GridrailError(f"{path}:{line}: {what}: '{text}' is not a number")
    return value


def _index(attribute: _Attribute, path: Path, what: str) -> tuple[float, ...]:
    words  = ",".join(attribute.values).split(",")
    values = tuple(_number(word.strip(), path, attribute.line, what) for word in words)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise GridrailError(f"{path}:{attribute.line}: {what} does not increase")
    return values


@dataclass(frozen=True)
class DriverWaveform:
    """normalized_driver_waveform: times by input_net_transition and normalized voltage."""

    path:    Path
    name:    str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values:  tuple[tuple[float, ...], ...]

    def full_swing_time(self, slew: float) -> float:
        """Time the waveform takes from normalized voltage 0 to 1 at input_net_transition slew.

        The swing time of each index_1 row is interpolated linearly in
        index_1. A slew outside index_1 has no edge defined by the kit and
        raises GridrailError.
        """
        low, high = self.index_1[0], self.index_1[-1]
        if not low <= slew <= high:
            raise GridrailError(
                f"{self.path}: slew {slew} lies outside index_1 of driver waveform "
                f"{self.name} ({low} to {high})"
            )
        swings = [row[-1] - row[0] for row in self.values]
        return float(np.interp(slew, self.index_1, swings))


@dataclass(frozen=True)
class KitHeader:
    """Units, nominal corner, thresholds and driver waveform of one shipped Liberty."""

    path:                          Path
    library:                       str
    time_unit:                     str
    voltage_unit:                  str
    current_unit:                  str
    leakage_power_unit:            str
    pulling_resistance_unit:       str
    capacitive_load_unit:          tuple[float, str]
    nom_process:                   float
    nom_temperature:               float
    nom_voltage:                   float
    input_threshold_pct_rise:      float
    input_threshold_pct_fall:      float
    output_threshold_pct_rise:     float
    output_threshold_pct_fall:     float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library:      float
    driver_waveform:               DriverWaveform


class _Attributes:
    """Top-level attributes of a library group, each read at most once."""

    def __init__(self, library: _Group, path: Path) -> None:
        self.path  = path
        self.found = {}
        for item in library.items:
            if isinstance(item, _Attribute):
                self.found.setdefault(item.name, []).append(item)

    def one(self, name: str, simple: bool = True) -> _Attribute:
        found = [item for item in self.found.get(name, []) if item.simple == simple]
        if not found:
            raise GridrailError(f"{self.path}: attribute {name} is missing from the library header")
        if len(found) > 1:
            lines = ", ".join(str(item.line) for item in found)
            raise GridrailError(
                f"{self.path}: attribute {name} is given more than once (lines {lines})"
            )
        return found[0]

    def number(self, name: str) -> float:
        attribute = self.one(name)
        return _number(attribute.values[0], self.path, attribute.line, f"attribute {name}")

    def unit(self, name: str) -> str:
        attribute = self.one(name)
        value     = attribute.values[0]
        if value not in _UNITS[name]:
            raise GridrailError(
                f"{self.path}:{attribute.line}: attribute {name}: '{value}' is not one of "
                f"{', '.join(_UNITS[name])}"
            )
        return value

    def capacitive_load_unit(self) -> tuple[float, str]:
        attribute = self.one("capacitive_load_unit", simple=False)
        where     = f"{self.path}:{attribute.line}: attribute capacitive_load_unit"
        if len(attribute.values) != 2:
            raise GridrailError(f"{where}: expected a value and a unit")
        value = _number(
            attribute.values[0], self.path, attribute.line, "attribute capacitive_load_unit"
        )
        unit  = attribute.values[1]
        if unit not in _CAPACITANCE_UNITS:
            known = ", ".join(_CAPACITANCE_UNITS)
            raise GridrailError(f"{where}: unit '{unit}' is not one of {known}")
        if value <= 0:
            raise GridrailError(f"{where}: value {value} is not positive")
        return value, unit


def _driver_waveform(library: _Group, path: Path) -> DriverWaveform:
    what = f'normalized_driver_waveform with driver_waveform_name "{_DRIVER_WAVEFORM}"'
    named = []
    for item in library.items:
        if not isinstance(item, _Group) or item.name != "normalized_driver_waveform":
            continue
        names = [a.values[0] for a in item.items
                 if isinstance(a, _Attribute) and a.name == "driver_waveform_name"]
        if _DRIVER_WAVEFORM in names:
            named.append(item)
    if not named:
        raise GridrailError(f"{path}: {what} is missing from the library header")
    if len(named) > 1:
        raise GridrailError(f"{path}: {what} is given more than once")
    group = named[0]

    # index and values attributes
    parts = {}
    for key in ("index_1", "index_2", "values"):
        found = [a for a in group.items
                 if isinstance(a, _Attribute) and not a.simple and a.name == key]
        if len(found) != 1:
            raise GridrailError(
                f"{path}:{group.line}: {what} needs exactly one {key}, found {len(found)}"
            )
        parts[key] = found[0]

    index_1 = _index(parts["index_1"], path, f"driver waveform {_DRIVER_WAVEFORM} index_1")
    index_2 = _index(parts["index_2"], path, f"driver waveform {_DRIVER_WAVEFORM} index_2")
    if index_2[0] != 0.0 or index_2[-1] != 1.0:
        raise GridrailError(
            f"{path}:{parts['index_2'].line}: driver waveform {_DRIVER_WAVEFORM} index_2 "
            f"must run from normalized voltage 0 to 1"
        )

    # one row of times per index_1 point
    line = parts["values"].line
    rows = []
    for text in parts["values"].values:
        row = tuple(
            _number(word.strip(), path, line, f"driver waveform {_DRIVER_WAVEFORM} values")
            for word in text.split(",")
        )
        if len(row) != len(index_2):
            raise GridrailError(
                f"{path}:{line}: driver waveform {_DRIVER_WAVEFORM} values row has {len(row)} "
                f"entries for {len(index_2)} index_2 points"
            )
        if any(later <= earlier for earlier, later in zip(row, row[1:])):
            raise GridrailError(
                f"{path}:{line}: driver waveform {_DRIVER_WAVEFORM} values row does not increase"
            )
        rows.append(row)
    if len(rows) != len(index_1):
        raise GridrailError(
            f"{path}:{line}: driver waveform {_DRIVER_WAVEFORM} has {len(rows)} values rows "
            f"for {len(index_1)} index_1 points"
        )

    return DriverWaveform(path, _DRIVER_WAVEFORM, index_1, index_2, tuple(rows))


def read_header(path: Path) -> KitHeader:
    """Header of a shipped Liberty, read from the text before its first cell group."""
    path = Path(path)
    header_text, cell_follows, _, _ = _read_sections(path, cell=None)
    library    = _library_group(path, header_text, cell_follows)
    attributes = _Attributes(library, path)

    # thresholds and derate
    thresholds = {name: attributes.number(name) for name in _THRESHOLDS}
    for name, value in thresholds.items():
        if not 0.0 < value < 100.0:
            raise GridrailError(
                f"{path}: attribute {name}: {value} does not lie strictly between 0 and 100 percent"
            )
    for edge in ("rise", "fall"):
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"]
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise GridrailError(
                f"{path}: attribute slew_lower_threshold_pct_{edge} ({lower}) is not below "
                f"slew_upper_threshold_pct_{edge} ({upper})"
            )
    derate = attributes.number("slew_derate_from_library")
    if not 0.0 < derate <= 1.0:
        raise GridrailError(
            f"{path}: attribute slew_derate_from_library: {derate} is not above 0 and at most 1"
        )

    return KitHeader(
        path                     = path,
        library                  = library.args[0],
        time_unit                = attributes.unit("time_unit"),
        voltage_unit             = attributes.unit("voltage_unit"),
        current_unit             = attributes.unit("current_unit"),
        leakage_power_unit       = attributes.unit("leakage_power_unit"),
        pulling_resistance_unit  = attributes.unit("pulling_resistance_unit"),
        capacitive_load_unit     = attributes.capacitive_load_unit(),
        **{name: attributes.number(name) for name in _NOMINALS},
        **thresholds,
        slew_derate_from_library = derate,
        driver_waveform          = _driver_waveform(library, path),
    )


# ------------------------------------------------------------------
# Index grids
# ------------------------------------------------------------------

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

_TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def _templates(library: _Group) -> dict[str, tuple[str, ...]]:
    templates = {}
    for item in library.items:
        if isinstance(item, _Group) and item.name == "lu_table_template" and item.args:
            variables = {a.name: a.values[0] for a in item.items
                         if isinstance(a, _Attribute) and a.simple}
            templates[item.args[0]] = tuple(
                variables.get(f"variable_{number}", "") for number in (1, 2)
            )
    return templates


def _pins(group: _Group):
    for item in group.items:
        if isinstance(item, _Group):
            if item.name == "pin":
                yield item
            else:
                yield from _pins(item)


def read_grids(
    path: Path, cell: str
) -> dict[tuple[str, str, str], tuple[tuple[float, ...], tuple[float, ...]]]:
    """index_1 and index_2 of a cell's timing tables by (related_pin, output_pin, table).

    Only the cell's own group is scanned. Every values(...) attribute is
    removed from the text before it is parsed, so no table value is read.
    """
    path = Path(path)
    header_text, cell_follows, cell_text, cell_start = _read_sections(path, cell)
    templates = _templates(_library_group(path, header_text, cell_follows))
    if not cell_start:
        raise GridrailError(f"{path}: cell {cell} not found")

    # cell group without its tables' values
    def blank(match: re.Match) -> str:
        return "\n" * match.group().count("\n")

    text   = _VALUES_CALL.sub(blank, cell_text)
    parser = _Parser(_tokens(text, path, first_line=cell_start), path)
    group  = parser.statement()
    # The last cell of a file is followed by the brace closing the library.
    if not isinstance(group, _Group) or [token.text for token in parser.rest()] not in ([], ["}"]):
        raise GridrailError(f"{path}:{cell_start}: cell {cell} is not a single closed group")

    grids = {}
    for pin in _pins(group):
        for timing in pin.items:
            if not isinstance(timing, _Group) or timing.name != "timing":
                continue
            related = [a.values[0] for a in timing.items
                       if isinstance(a, _Attribute) and a.simple and a.name == "related_pin"]
            if len(related) != 1:
                raise GridrailError(
                    f"{path}:{timing.line}: timing group of cell {cell} pin {pin.args} "
                    f"needs one related_pin, found {len(related)}"
                )

            for table in timing.items:
                if not isinstance(table, _Group) or table.name not in TIMING_TABLES:
                    continue
                where = f"{path}:{table.line}: cell {cell} {table.name} of {related[0]}"

                # template variables
                template = table.args[0] if table.args else ""
                if templates.get(template) != _TABLE_VARIABLES:
                    raise GridrailError(
                        f"{where}: template '{template}' does not index "
                        f"{' by '.join(_TABLE_VARIABLES)} in the library header"
                    )

                # index lines
                indexes = []
                for key in ("index_1", "index_2"):
                    found = [a for a in table.items
                             if isinstance(a, _Attribute) and not a.simple and a.name == key]
                    if len(found) != 1:
                        raise GridrailError(f"{where}: needs one {key} line, found {len(found)}")
                    indexes.append(_index(found[0], path, f"cell {cell} {table.name} {key}"))

                for output in pin.args:
                    arc = (related[0], output, table.name)
                    if arc in grids:
                        raise GridrailError(
                            f"{where}: arc {arc} is given more than once "
                            f"(state-dependent timing groups are not read)"
                        )
                    grids[arc] = (indexes[0], indexes[1])

    if not grids:
        raise GridrailError(f"{path}: cell {cell} has no timing table")
    return grids


# ------------------------------------------------------------------
# Cell area
# ------------------------------------------------------------------

def read_area(kit: str, cell: str, pdk_root: Path) -> float:
    """Area in um2 from SIZE w BY h of the cell's MACRO in the kit's LEF."""
    library = _library_name(kit)
    path    = Path(pdk_root) / kit / "libs.ref" / library / "lef" / f"{library}.lef"
    sizes   = []
    start   = 0
    closed  = False

    try:
        with path.open(encoding="utf-8") as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not start:
                    if words[:2] == ["MACRO", cell]:
                        start = number
                    continue
                if words[:2] == ["END", cell]:
                    closed = True
                    break
                if words[:1] == ["SIZE"]:
                    sizes.append((number, words))
    except OSError as error:
        raise GridrailError(f"{path}: cannot be read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise GridrailError(f"{path}: not LEF, the file is not text") from error

    if not start:
        raise GridrailError(f"{path}: MACRO {cell} not found")
    if not closed:
        raise GridrailError(f"{path}:{start}: MACRO {cell} has no END {cell}")
    if len(sizes) != 1:
        raise GridrailError(f"{path}:{start}: MACRO {cell} needs one SIZE, found {len(sizes)}")

    number, words = sizes[0]
    if len(words) != 5 or words[2] != "BY" or words[4] != ";":
        raise GridrailError(f"{path}:{number}: SIZE of {cell} does not read as SIZE w BY h ;")
    width  = _number(words[1], path, number, f"SIZE width of {cell}")
    height = _number(words[3], path, number, f"SIZE height of {cell}")
    if width <= 0 or height <= 0:
        raise GridrailError(f"{path}:{number}: SIZE of {cell} is not positive")
    return width * height

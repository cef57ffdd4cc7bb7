# ------------------------------------------------------------------
# header.py : reader of the kit's shipped Liberty header
# ------------------------------------------------------------------

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import ExceptionWithLineNum, parse_multi_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import EscapedString, Group, WithUnit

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

_CELL_LINE   = re.compile(r"\s*cell\s*\(")
_VALUES_CALL = re.compile(r'\bvalues\s*\((?:[^()"]|"[^"]*")*\)\s*;?')
_SKIPPED     = re.compile(r'"[^"]*"|/\*.*?\*/', re.DOTALL)


def _read_sections(path: Path, cell: str | None) -> tuple[str, bool, str, int, bool]:
    """Header text and whether a cell follows it, then one cell's text, first line and successor.

    The header is the text before the first cell group. With a cell name,
    scanning goes on only until that cell's group and the next cell line.
    The last item tells whether such a next cell line was found.
    """
    header_lines = []
    cell_lines   = []
    cell_follows = False
    cell_start   = 0
    more_cells   = False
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
                        more_cells = True
                        break
                    cell_lines.append(line)
                elif is_cell and cell_opening.match(line):
                    cell_start = number
                    cell_lines.append(line)
    except OSError as error:
        raise GridrailError(f"{path}: cannot be read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise GridrailError(f"{path}: not Liberty, the file is not text") from error

    return "".join(header_lines), cell_follows, "".join(cell_lines), cell_start, more_cells


def parse_group(text: str, path: Path, first_line: int, what: str) -> Group:
    """Top group of Liberty text starting at first_line of path; what names the text in errors."""

    # liberty-parser reads an unclosed comment to the end of the text.
    bare = _SKIPPED.sub(" ", text)
    if "/*" in bare:
        raise GridrailError(f"{path}: {what}, a comment is not closed")

    # brace count
    opened, closed = bare.count("{"), bare.count("}")
    if opened > closed:
        raise GridrailError(f"{path}: {what}, {opened - closed} group(s) not closed")
    if closed > opened:
        raise GridrailError(f"{path}: {what}, {closed - opened} closing brace(s) without a group")

    try:
        groups = parse_multi_liberty(text)
    except ExceptionWithLineNum as error:
        found = getattr(error.e, "actual", None)
        if found:
            reason = f"unexpected '{''.join(found)}'"
        elif isinstance(error.e, (UnexpectedToken, UnexpectedEndOfFile)):
            reason = "the text ends inside a statement"
        else:
            reason = str(error.e) or type(error.e).__name__
        raise GridrailError(f"{path}:{first_line + error.line_num}: {what}, {reason}") from error

    if len(groups) != 1:
        raise GridrailError(f"{path}: {what}, {len(groups)} top-level groups where one should be")
    return groups[0]


def _library(path: Path, header_text: str, cell_follows: bool) -> Group:
    """Library group of a header; a cell group following it leaves the group open."""
    if not _SKIPPED.sub(" ", header_text).strip():
        raise GridrailError(f"{path}: not Liberty, the file holds no library group")
    closing = "}\n" if cell_follows else ""
    library = parse_group(header_text + closing, path, 1, "not Liberty")
    if library.group_name != "library" or len(library.args) != 1:
        raise GridrailError(
            f"{path}: not Liberty, the top group {library.group_name} with "
            f"{len(library.args)} arguments is not a library group with one name"
        )
    return library


def text_value(value) -> str:
    """Attribute value as text, without quotes."""
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def number_value(value, where: str) -> float:
    text = text_value(value).strip()
    try:
        number = float(text)
    except ValueError:
        number = math.nan
    if not math.isfinite(number):
        raise GridrailError(f"{where}: '{text}' is not a number")
    return number


def _index(values: list, where: str) -> tuple[float, ...]:
    words   = ",".join(text_value(value) for value in values).split(",")
    numbers = tuple(number_value(word, where) for word in words)
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise GridrailError(f"{where} does not increase")
    return numbers


def _complex(group: Group, name: str) -> list[list]:
    return [item.value for item in group.attributes
            if item.name == name and isinstance(item.value, list)]


def _simple(group: Group, name: str) -> list:
    return [item.value for item in group.attributes
            if item.name == name and not isinstance(item.value, list)]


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

THRESHOLDS = (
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


@dataclass(frozen=True)
class DriverWaveform:
    """normalized_driver_waveform: times by input_net_transition and normalized voltage."""

    path:    Path
    name:    str
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values:  tuple[tuple[float, ...], ...]

    def knot_times(self, slew: float) -> list[float]:
        """Time of each index_2 knot at input_net_transition slew, in the library's time unit.

        Each knot's time is interpolated linearly in index_1. A slew
        outside index_1 has no edge defined by the kit and raises
        GridrailError.
        """
        low, high = self.index_1[0], self.index_1[-1]
        if not low <= slew <= high:
            raise GridrailError(
                f"{self.path}: slew {slew} lies outside index_1 of driver waveform "
                f"{self.name} ({low} to {high})"
            )
        return [float(np.interp(slew, self.index_1, times)) for times in zip(*self.values)]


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


def _driver_waveform(library: Group, path: Path) -> DriverWaveform:
    what  = f'normalized_driver_waveform with driver_waveform_name "{_DRIVER_WAVEFORM}"'
    named = [group for group in library.get_groups("normalized_driver_waveform")
             if _DRIVER_WAVEFORM in map(text_value, _simple(group, "driver_waveform_name"))]
    if not named:
        raise GridrailError(f"{path}: {what} is missing from the library header")
    if len(named) > 1:
        raise GridrailError(f"{path}: {what} is given more than once")

    # index and values attributes
    parts = {}
    for key in ("index_1", "index_2", "values"):
        found = _complex(named[0], key)
        if len(found) != 1:
            raise GridrailError(f"{path}: {what} needs exactly one {key}, found {len(found)}")
        parts[key] = found[0]

    where   = f"{path}: driver waveform {_DRIVER_WAVEFORM}"
    index_1 = _index(parts["index_1"], f"{where} index_1")
    index_2 = _index(parts["index_2"], f"{where} index_2")
    if index_2[0] != 0.0 or index_2[-1] != 1.0:
        raise GridrailError(f"{where} index_2 must run from normalized voltage 0 to 1")

    # one row of times per index_1 point
    rows = tuple(_index([row], f"{where} values row") for row in parts["values"])
    if any(len(row) != len(index_2) for row in rows):
        raise GridrailError(f"{where} values: a row does not have {len(index_2)} entries")
    if len(rows) != len(index_1):
        raise GridrailError(
            f"{where} has {len(rows)} values rows for {len(index_1)} index_1 points"
        )

    return DriverWaveform(path, _DRIVER_WAVEFORM, index_1, index_2, rows)


def read_header(path: Path) -> KitHeader:
    """Header of a shipped Liberty, read from the text before its first cell group."""
    path = Path(path)
    header_text, cell_follows, _, _, _ = _read_sections(path, cell=None)
    library = _library(path, header_text, cell_follows)

    def one(name: str, simple: bool = True):
        found = (_simple if simple else _complex)(library, name)
        if not found:
            raise GridrailError(f"{path}: attribute {name} is missing from the library header")
        if len(found) > 1:
            raise GridrailError(
                f"{path}: attribute {name} is given more than once ({len(found)} times)"
            )
        return found[0]

    def number(name: str) -> float:
        return number_value(one(name), f"{path}: attribute {name}")

    def unit(name: str) -> str:
        value = text_value(one(name))
        if value not in _UNITS[name]:
            raise GridrailError(
                f"{path}: attribute {name}: '{value}' is not one of {', '.join(_UNITS[name])}"
            )
        return value

    # capacitive load unit
    where = f"{path}: attribute capacitive_load_unit"
    load  = one("capacitive_load_unit", simple=False)
    if len(load) != 2:
        raise GridrailError(f"{where}: expected a value and a unit")
    load_value, load_unit = number_value(load[0], where), text_value(load[1])
    if load_unit not in _CAPACITANCE_UNITS:
        raise GridrailError(
            f"{where}: unit '{load_unit}' is not one of {', '.join(_CAPACITANCE_UNITS)}"
        )
    if load_value <= 0:
        raise GridrailError(f"{where}: value {load_value} is not positive")

    # thresholds and derate
    thresholds = {name: number(name) for name in THRESHOLDS}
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
    derate = number("slew_derate_from_library")
    if not 0.0 < derate <= 1.0:
        raise GridrailError(
            f"{path}: attribute slew_derate_from_library: {derate} is not above 0 and at most 1"
        )

    return KitHeader(
        path                     = path,
        library                  = text_value(library.args[0]),
        time_unit                = unit("time_unit"),
        voltage_unit             = unit("voltage_unit"),
        current_unit             = unit("current_unit"),
        leakage_power_unit       = unit("leakage_power_unit"),
        pulling_resistance_unit  = unit("pulling_resistance_unit"),
        capacitive_load_unit     = (load_value, load_unit),
        **{name: number(name) for name in _NOMINALS},
        **thresholds,
        slew_derate_from_library = derate,
        driver_waveform          = _driver_waveform(library, path),
    )


# ------------------------------------------------------------------
# Index grids
# ------------------------------------------------------------------

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

_TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def _templates(library: Group) -> dict[str, tuple[str, ...]]:
    templates = {}
    for group in library.get_groups("lu_table_template"):
        if group.args:
            variables = {item.name: text_value(item.value) for item in group.attributes
                         if not isinstance(item.value, list)}
            templates[text_value(group.args[0])] = tuple(
                variables.get(f"variable_{number}", "") for number in (1, 2)
            )
    return templates


def _pins(group: Group):
    for item in group.groups:
        if item.group_name == "pin":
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
    header_text, cell_follows, cell_text, cell_start, more_cells = _read_sections(path, cell)
    templates = _templates(_library(path, header_text, cell_follows))
    if not cell_start:
        raise GridrailError(f"{path}: cell {cell} not found")

    # cell group without its tables' values
    def blank(match: re.Match) -> str:
        return "\n" * match.group().count("\n")

    # The cell is parsed inside a stand-in library group. Text of the last
    # cell already ends with the brace closing the file's library group.
    text     = "library (cell) { " + _VALUES_CALL.sub(blank, cell_text)
    text    += "}\n" if more_cells else ""
    single   = f"cell {cell} is not a single closed group"
    wrapper  = parse_group(text, path, cell_start, single)
    if wrapper.attributes or len(wrapper.groups) != 1 or wrapper.groups[0].group_name != "cell":
        raise GridrailError(f"{path}:{cell_start}: {single}")

    grids = {}
    for pin in _pins(wrapper.groups[0]):
        outputs = [text_value(arg) for arg in pin.args]
        for timing in pin.get_groups("timing"):
            related = [text_value(value) for value in _simple(timing, "related_pin")]
            if len(related) != 1:
                raise GridrailError(
                    f"{path}: timing group of cell {cell} pin {outputs} "
                    f"needs one related_pin, found {len(related)}"
                )

            for table in timing.groups:
                if table.group_name not in TIMING_TABLES:
                    continue
                where = f"{path}: cell {cell} {table.group_name} of {related[0]}"

                # template variables
                template = text_value(table.args[0]) if table.args else ""
                if templates.get(template) != _TABLE_VARIABLES:
                    raise GridrailError(
                        f"{where}: template '{template}' does not index "
                        f"{' by '.join(_TABLE_VARIABLES)} in the library header"
                    )

                # index lines
                indexes = []
                for key in ("index_1", "index_2"):
                    found = _complex(table, key)
                    if len(found) != 1:
                        raise GridrailError(f"{where}: needs one {key} line, found {len(found)}")
                    indexes.append(_index(found[0], f"{where} {key}"))

                for output in outputs:
                    arc = (related[0], output, table.group_name)
                    if arc in grids:
                        raise GridrailError(
                            f"{where}: arc {arc} is given more than once "
                            f"(state-dependent timing groups are not read)"
                        )
                    grids[arc] = (indexes[0], indexes[1])

    if not grids:
        raise GridrailError(f"{path}: cell {cell} has no timing table")
    return grids


# Each arc's reference point is the fourth entry of the kit's index_1
# and index_2 (architecture section 4). Refinement only inserts points,
# so it stays a grid point of every written table.
REFERENCE_ENTRY = 3


def reference_point(grids: dict, cell: str, related: str, output: str,
                    path: Path) -> tuple[float, float]:
    """Slew and load of an arc's reference point, one for both output edges."""
    points = set()
    for table in ("cell_rise", "cell_fall"):
        key = (related, output, table)
        if key not in grids:
            raise GridrailError(f"{path}: no {table} table of {cell} {related} to {output}")
        index_1, index_2 = grids[key]
        if min(len(index_1), len(index_2)) <= REFERENCE_ENTRY:
            raise GridrailError(f"{path}: {table} of {cell} {related} to {output} has fewer "
                                f"than {REFERENCE_ENTRY + 1} entries on an axis")
        points.add((index_1[REFERENCE_ENTRY], index_2[REFERENCE_ENTRY]))
    if len(points) != 1:
        raise GridrailError(f"{path}: the cell_rise and cell_fall tables of {cell} {related} "
                            f"to {output} give the reference points {sorted(points)}")
    return points.pop()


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
    width  = number_value(words[1], f"{path}:{number}: SIZE width of {cell}")
    height = number_value(words[3], f"{path}:{number}: SIZE height of {cell}")
    if width <= 0 or height <= 0:
        raise GridrailError(f"{path}:{number}: SIZE of {cell} is not positive")
    return width * height

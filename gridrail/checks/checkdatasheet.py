# ------------------------------------------------------------------
# checkdatasheet.py : the rendered datasheet held to ngspice
# ------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from gridrail.checks.confirm import reference_delays
from gridrail.errors import GridrailError
from gridrail.kit.cells import Cell
from gridrail.law.pairs import pair_corner, pair_rails, pair_words
from gridrail.law.report import words
from gridrail.measure.tables import allowed_error
from gridrail.results import EDGES, read_sweep, sweep_path
from gridrail.verdicts import check_each
from gridrail.views.datasheet import (PAIRS_HEADING, PLOT_LIMIT, TABLE_ONLY_HEADING, WORST_HEADING,
                                      datasheet_path, plot_name, short_name)

# The pair where the level shifter's rise and fall differ far beyond
# the bound (0.255 against 0.459 ns), so a swap of the two fails.
CHECKED_CELL = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
CHECKED_PAIR = {"VPWR": 1.80, "LOWLVPWR": 1.20}

# A table-only value stands to 0.1 ps, half a step of its last digit.
PRINTED_NS = 0.5e-4

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# A table-only point whose output did not cross.
NOT_SWITCHING = "did not switch"


# ------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------

def section_table(text: str, heading: str, where: str) -> tuple[list[str], list[list[str]]]:
    """Header and rows of the first table under a numbered heading."""
    lines = text.splitlines()
    pattern = re.compile(rf"^##+ [\d.]+\.? {re.escape(heading)}$")
    starts = [number for number, line in enumerate(lines) if pattern.match(line)]
    if len(starts) != 1:
        raise GridrailError(f"{where}: {len(starts)} sections headed {heading!r}, one expected")

    # the first table before the next heading
    block = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            block.append(line)
        elif block:
            break
    if len(block) < 3:
        raise GridrailError(f"{where}: no table with a row under {heading!r}")
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in block]
    header, rule, body = rows[0], rows[1], rows[2:]
    if not all(set(cell) <= {"-"} and cell for cell in rule) or \
            any(len(row) != len(header) for row in body):
        raise GridrailError(f"{where}: the table under {heading!r} is garbled")
    return header, body


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise GridrailError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise GridrailError(f"{where}: {text!r} is not a finite number")
    return value


def row_of(header: list[str], rows: list[list[str]], key: dict[str, str], where: str) -> dict:
    """The one row whose columns hold the key's values, by column name."""
    for name in key:
        if name not in header:
            raise GridrailError(f"{where}: no column {name!r}")
    found = [dict(zip(header, row)) for row in rows
             if all(row[header.index(name)] == value for name, value in key.items())]
    if len(found) != 1:
        said = ", ".join(f"{name} {value}" for name, value in key.items())
        raise GridrailError(f"{where}: {len(found)} rows at {said}, one expected")
    return found[0]


def cell_value(row: dict, name: str, where: str) -> str:
    if name not in row:
        raise GridrailError(f"{where}: no column {name!r}")
    return row[name]


# ------------------------------------------------------------------
# Figures of the datasheet
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Stated:
    """What the datasheet says of one arc, delays in ns."""
    arc:         str
    rise:        float
    fall:        float
    worst:       float
    worst_edge:  str
    worst_pair:  dict


def stated(text: str, cell: Cell, label: str, pair: dict[str, float], where: str) -> Stated:
    """Rise and fall at a pair and the worst delay of an arc, as rendered."""
    rails = pair_rails(cell)
    if sorted(pair) != sorted(rails):
        raise GridrailError(f"{where}: pair {pair_words(pair)} is not of {words(rails)}")

    # rise and fall at the pair
    header, rows = section_table(text, PAIRS_HEADING, where)
    row = row_of(header, rows, {f"{rail} (V)": f"{pair[rail]:.2f}" for rail in rails}, where)
    delays = {edge: number(cell_value(row, f"{label} {edge} (ns)", where),
                           f"{where}, {label} {edge} at {pair_words(pair)}") for edge in EDGES}

    # the slowest entry of the arc's columns
    slowest = None
    for entry in rows:
        entry = dict(zip(header, entry))
        for edge in EDGES:
            at = ", ".join(f"{rail} {entry[f'{rail} (V)']} V" for rail in rails)
            value = number(cell_value(entry, f"{label} {edge} (ns)", where),
                           f"{where}, {label} {edge} at {at}")
            if slowest is None or value > slowest[0]:
                slowest = (value, edge, at)

    # worst delay
    header, rows = section_table(text, WORST_HEADING, where)
    row = row_of(header, rows, {"arc": label}, where)
    edge = cell_value(row, "output edge", where)
    if edge not in EDGES:
        raise GridrailError(f"{where}: worst delay of {label} on output edge {edge!r}")
    worst_pair = {rail: number(cell_value(row, f"{rail} (V)", where), f"{where}, worst {rail}")
                  for rail in rails}
    worst = number(cell_value(row, "worst delay (ns)", where), f"{where}, worst of {label}")
    if slowest is None or not math.isclose(worst, slowest[0], abs_tol=1e-9):
        raise GridrailError(f"{where}: worst delay of {label} {worst:.4f} ns, where its table "
                            f"of rail pairs is slowest at {slowest[0]:.4f} ns, output "
                            f"{slowest[1]} at {slowest[2]}")
    return Stated(arc=label, rise=delays["rise"], fall=delays["fall"], worst=worst,
                  worst_edge=edge, worst_pair=worst_pair)


def plots_of(text: str, folder: Path, cell: Cell, where: str) -> list[Path]:
    """Every plot of a datasheet, one a rail of its pairs, each a PNG
    within the committed size."""
    linked = re.findall(r"!\[[^\]]*\]\(([^)\s]+)\)", text)
    wanted = [plot_name(cell, rail) for rail in pair_rails(cell)]
    missing = [name for name in wanted if name not in linked]
    if missing:
        raise GridrailError(f"{where}: no plot {', '.join(missing)}")
    paths = []
    for name in linked:
        path = Path(folder) / name
        try:
            image = path.read_bytes()
        except OSError as error:
            raise GridrailError(f"{where}: plot {name} cannot be read "
                                f"({error.strerror or error})") from None
        if not image.startswith(PNG_SIGNATURE):
            raise GridrailError(f"{where}: plot {name} is not a PNG")
        if len(image) > PLOT_LIMIT:
            raise GridrailError(f"{where}: plot {name} takes {len(image)} bytes, over "
                                f"{PLOT_LIMIT}")
        paths.append(path)
    return paths


# ------------------------------------------------------------------
# Judges
# ------------------------------------------------------------------

def judge_delay(what: str, written: float, direct: float) -> str:
    """A written delay against ngspice's, 5% or 2 ps, the larger; all in ns."""
    allowed = allowed_error(direct)
    if not abs(written - direct) <= allowed:
        raise GridrailError(f"{what}: datasheet {written:.4f} ns against ngspice "
                            f"{direct:.4f} ns, off by {abs(written - direct):.5f} ns where "
                            f"{allowed:.5f} ns is allowed")
    return f"{what}: datasheet {written:.4f} ns, ngspice {direct:.4f} ns"


def telling(rise: float, fall: float, where: str) -> None:
    """The pair must tell rise from fall: a swap of the two must miss."""
    if abs(rise - fall) <= allowed_error(rise) + allowed_error(fall):
        raise GridrailError(f"{where}: ngspice rise {rise:.4f} ns and fall {fall:.4f} ns lie "
                            "within the bound of each other, so a swap would pass")


def judge_table_only(text: str, cell: Cell, law_folder: Path, where: str) -> str:
    """The first value of the table-only table against its sweep file."""
    header, rows = section_table(text, TABLE_ONLY_HEADING, where)
    if len(header) < 2 or header[0] != "rail (V)":
        raise GridrailError(f"{where}: the table under {TABLE_ONLY_HEADING!r} has no law "
                            "columns")
    label = header[1]
    match = re.fullmatch(r"(\S+) (rise|fall) (\S+) \(ns\)", label)
    if match is None:
        raise GridrailError(f"{where}: column {label!r} names no arc, edge and rail")
    arc, edge, rail = match.groups()
    row = next((row for row in rows if row[1]), None)
    if row is None:
        raise GridrailError(f"{where}: column {label!r} is empty")
    x = number(row[0], f"{where}, rail")

    # the sweep's own point
    name = f"{short_name(cell)}.{arc}.{edge}.{rail}"
    sweep = read_sweep(sweep_path(law_folder, name))
    point = next((point for point in sweep.points if math.isclose(point.x, x, abs_tol=1e-9)),
                 None)
    if point is None:
        raise GridrailError(f"{where}: sweep {name} has no delay at {x:.2f} V")
    if row[1] == NOT_SWITCHING:
        if point.value is not None:
            raise GridrailError(f"{where}: table-only {label} at {x:.2f} V did not switch, "
                                f"the sweep holds {point.value * 1e9:.6f} ns")
        return f"table-only {label} at {x:.2f} V: did not switch, as in the sweep"
    written = number(row[1], f"{where}, {label} at {row[0]} V")
    if point.value is None:
        raise GridrailError(f"{where}: sweep {name} has no delay at {x:.2f} V")
    measured = point.value * 1e9
    if not abs(written - measured) <= PRINTED_NS + 1e-9 * abs(measured):
        raise GridrailError(f"{where}: table-only {label} at {x:.2f} V is {written:.4f} ns, "
                            f"the sweep holds {measured:.6f} ns")
    return f"table-only {label} at {x:.2f} V: {written:.4f} ns, sweep {measured:.6f} ns"


# ------------------------------------------------------------------
# check-datasheet
# ------------------------------------------------------------------

def measured_at(cell: Cell, pair: dict[str, float], pdk_root: Path, build: Path,
                jobs: int) -> dict[str, dict[str, float]]:
    """ngspice delays in ns of every arc and output edge at a pair."""
    delays = reference_delays([cell], pair_corner(pair), pdk_root, Path(build) / "netlists",
                              build, jobs)
    found = {}
    for (_, label, edge), value in delays.items():
        found.setdefault(label, {})[edge] = value
    return found


def read_datasheet(folder: Path, cell: Cell) -> str:
    path = datasheet_path(folder, cell)
    try:
        return path.read_text()
    except OSError as error:
        raise GridrailError(f"{path}: datasheet cannot be read ({error.strerror or error}); "
                            "run `make datasheet` first") from None


def check_datasheet(cells: list[Cell], folder: Path, pdk_root: Path, build: Path,
                    jobs: int) -> list[str]:
    folder, build = Path(folder), Path(build)
    items = {}

    # every datasheet with its tables and plots
    for cell in cells:
        def whole(cell=cell):
            where = str(datasheet_path(folder, cell))
            text = read_datasheet(folder, cell)
            for heading in (PAIRS_HEADING, WORST_HEADING):
                section_table(text, heading, where)
            plots = plots_of(text, folder, cell, where)
            return f"{where}: tables, and plots {', '.join(path.name for path in plots)}"
        items[f"{short_name(cell)} datasheet"] = whole

    # the checked pair and worst delay against ngspice
    checked = next((cell for cell in cells if cell.name == CHECKED_CELL), None)
    if checked is None:
        raise GridrailError(f"check-datasheet needs {CHECKED_CELL} among the cells")
    where = str(datasheet_path(folder, checked))

    def pair_items() -> list[str]:
        text = read_datasheet(folder, checked)

        # one ngspice deck a pair, every arc in it
        runs = {}

        def measured(pair: dict) -> dict:
            key = tuple(sorted(pair.items()))
            if key not in runs:
                runs[key] = measured_at(checked, pair, pdk_root, build, jobs)
            return runs[key]

        lines = []
        for arc in checked.arcs:
            written = stated(text, checked, arc.label, CHECKED_PAIR, where)
            direct = measured(CHECKED_PAIR)[arc.label]
            telling(direct["rise"], direct["fall"], f"{where}, {arc.label}")
            at = pair_words(CHECKED_PAIR)
            lines += [judge_delay(f"{arc.label} output rise at {at}", written.rise,
                                  direct["rise"]),
                      judge_delay(f"{arc.label} output fall at {at}", written.fall,
                                  direct["fall"])]
            worst = measured(written.worst_pair)[arc.label]
            lines.append(judge_delay(f"{arc.label} worst, output {written.worst_edge} at "
                                     f"{pair_words(written.worst_pair)}", written.worst,
                                     worst[written.worst_edge]))
        return "; ".join(lines)
    items[f"{short_name(checked)} against ngspice"] = pair_items
    items[f"{short_name(checked)} table-only"] = lambda: judge_table_only(
        read_datasheet(folder, checked), checked, build / "results" / "law", where)
    return check_each(items, "datasheet checks")

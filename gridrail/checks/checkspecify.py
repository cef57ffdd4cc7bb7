# ------------------------------------------------------------------
# checkspecify.py : Verilog specify paths played in Icarus
# ------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from liberty.parser import ExceptionWithLineNum, parse_liberty

from gridrail.checks.icarus import programs, run_logged
from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.cells import LPFLOW_PREFIX, Arc, Cell
from gridrail.kit.corners import Corner
from gridrail.measure.decks import output_edge, unit_seconds
from gridrail.views import liberty
from gridrail.views.library import library_path
from gridrail.views.verilog import POLARITY, render_template, view_path

TOP          = "gridrail_specify"
EDGES        = ("rise", "fall")
POLARITIES   = {polarity: sense for sense, polarity in POLARITY.items()}

# The view's timescale; its precision is the step of the check.
TIMESCALE = "`timescale 1ns / 1ps"
STEP_S    = 1e-12

# A millionth of a step covers the floating-point rounding of a delay
# difference; seven decimals of a 1ns Liberty resolve a ten-thousandth.
STEP_SLACK = 1e-6

# The Liberty writer rounds every index to seven decimals, so the kit's
# load 0.00809106 pF stands as 0.0080911. The kit's reference point is
# rounded alike before it is compared, to this tolerance.
POINT_TOLERANCE = 1e-9

# Each step settles and waits this many times the longest delay.
TIMEOUT_PER_DELAY = 10



class Row(NamedTuple):
    """One compared output edge; delays in ns."""
    cell:    str
    arc:     str
    edge:    str
    icarus:  float
    liberty: float


def written(value: float) -> float:
    """A value as the writers print it, seven decimals."""
    return float(liberty.number(value))


def near(first: float, second: float) -> bool:
    return abs(first - second) <= POINT_TOLERANCE


def point(slew: float, load: float) -> str:
    return f"({liberty.number(slew)} ns, {liberty.number(load)} pF)"


# ------------------------------------------------------------------
# View
# ------------------------------------------------------------------

@dataclass(frozen=True)
class SpecifyPath:
    related:  str
    output:   str
    polarity: str
    rise:     float
    fall:     float
    line:     int

    @property
    def label(self) -> str:
        return f"{self.related}-{self.output}"


@dataclass(frozen=True)
class HeaderRow:
    cell:  str
    arc:   str
    edge:  str
    slew:  float
    load:  float
    delay: float
    line:  int


@dataclass
class Module:
    name:  str
    line:  int
    paths: list = field(default_factory=list)
    fatal: bool = False


@dataclass
class View:
    path:     Path
    modules:  dict
    rows:     list
    left_out: dict
    arcs_out: dict = field(default_factory=dict)

    @property
    def present(self) -> dict:
        return {name: module for name, module in self.modules.items() if not module.fatal}

    @property
    def stopped(self) -> dict:
        return {name: module for name, module in self.modules.items() if module.fatal}


_NUMBER  = r"\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
_TRIPLE  = rf"({_NUMBER}):({_NUMBER}):({_NUMBER})"
_PATH    = re.compile(rf"\(\s*(\w+)\s+([+-])=>\s*(\w+)\s*\)\s*=\s*\(\s*{_TRIPLE}\s*,"
                      rf"\s*{_TRIPLE}\s*\)\s*;")
_MODULE  = re.compile(r"module\s+([A-Za-z_]\w*)\b")
_FATAL   = re.compile(r"initial\s+\$fatal\s*\(")
_HEADING = re.compile(r"//\s+cell\s+arc\s+edge\s+slew \(ns\)\s+load \(pF\)\s+delay \(ns\)")
_ROW     = re.compile(rf"//\s+(\S+)\s+(\S+-\S+)\s+(rise|fall)\s+({_NUMBER})\s+({_NUMBER})"
                      rf"\s+({_NUMBER})")
_LEFT    = re.compile(r"// Cells left out\b.*")
_ARCS    = re.compile(r"// Arcs left out\b.*")
_ARC_OUT = re.compile(r"//\s+(\S+)\s+(\S+-\S+)\s{2,}\S.*")
_REASON  = re.compile(r"//\s+(\S+)\s{2,}\S.*")


def _triple(values: tuple, where: str) -> float:
    numbers = [float(value) for value in values]
    if len(set(numbers)) != 1:
        raise GridrailError(f"{where}: min:typ:max {':'.join(values)} are not three equal "
                            "numbers")
    return numbers[0]


def _header(lines: list[str], path: Path) -> tuple[list, dict, dict, int, int]:
    """Reference rows, left-out cells and arcs and tables of the opening
    comment, and its length.

    The table's rows follow its heading line. Each left-out list's rows
    follow its sentence and one blank comment line. A blank comment line
    ends any of them.
    """
    rows, left_out, arcs_out = [], {}, {}
    section = None
    tables  = 0
    length  = 0
    for number, text in enumerate(lines, 1):
        line = text.strip()
        if not line.startswith("//"):
            break
        length = number
        where = f"{path}:{number}"

        # section openings
        if _HEADING.fullmatch(line):
            tables += 1
            if tables > 1:
                raise GridrailError(f"{where}: a second reference table")
            section = "table"
            continue
        if _LEFT.fullmatch(line):
            section = "left sentence"
            continue
        if _ARCS.fullmatch(line):
            section = "arcs sentence"
            continue

        # blank comment lines
        if line == "//":
            if section == "table" and not rows:
                raise GridrailError(f"{where}: the reference table has no rows")
            if section == "left" and not left_out:
                raise GridrailError(f"{where}: the left-out list has no rows")
            if section == "arcs" and not arcs_out:
                raise GridrailError(f"{where}: the list of left-out arcs has no rows")
            section = {"left sentence": "left", "arcs sentence": "arcs"}.get(section)
            continue

        # rows
        if section == "table":
            match = _ROW.fullmatch(line)
            if match is None:
                raise GridrailError(f"{where}: reference table row does not read: {line}")
            cell, arc, edge, slew, load, delay = match.groups()
            rows.append(HeaderRow(cell, arc, edge, float(slew), float(load), float(delay),
                                  number))
        elif section == "left":
            match = _REASON.fullmatch(line)
            if match is None:
                raise GridrailError(f"{where}: left-out row does not read: {line}")
            if match[1] in left_out:
                raise GridrailError(f"{where}: {match[1]} is listed as left out twice")
            left_out[match[1]] = number
        elif section == "arcs":
            match = _ARC_OUT.fullmatch(line)
            if match is None:
                raise GridrailError(f"{where}: left-out arc row does not read: {line}")
            if match.group(1, 2) in arcs_out:
                raise GridrailError(f"{where}: {match[1]} {match[2]} is listed as left out twice")
            arcs_out[match.group(1, 2)] = number
        elif section in ("left sentence", "arcs sentence"):
            section = None
    return rows, left_out, arcs_out, tables, length


def _text(path: Path, kind: str, language: str, verb: str) -> str:
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError as error:
        raise GridrailError(f"{path}: no {kind}; run {verb} first") from error
    except OSError as error:
        raise GridrailError(f"{path}: {kind} cannot be read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise GridrailError(f"{path}: not {language}, the file is not text") from error


def read_view(path: Path) -> View:
    """Modules, specify paths, reference table and left-out list of a written view."""
    path = Path(path)
    lines = _text(path, "view", "Verilog", "gridrail views").splitlines()

    rows, left_out, arcs_out, tables, start = _header(lines, path)
    if not tables:
        raise GridrailError(f"{path}: no reference table in the opening comment")

    modules  = {}
    module   = None
    specify  = False
    timed    = False
    for number, text in enumerate(lines[start:], start + 1):
        line  = text.strip()
        where = f"{path}:{number}"
        opening = _MODULE.match(line)

        # timescale before the first module
        if line == TIMESCALE and module is None and not modules:
            timed = True
            continue

        # module bounds
        if opening:
            if module is not None:
                raise GridrailError(f"{path}:{module.line}: module {module.name} has no "
                                    f"endmodule before module {opening[1]} at line {number}")
            if not timed:
                raise GridrailError(f"{where}: no {TIMESCALE} before the first module, the "
                                    "step of the check")
            if opening[1] in modules:
                raise GridrailError(f"{where}: module {opening[1]} is given twice")
            module = Module(name=opening[1], line=number)
            continue
        if line == "endmodule":
            if module is None or specify:
                what = "an endspecify" if specify else "a module"
                raise GridrailError(f"{where}: endmodule without {what}")
            # A written cell whose every arc is left out has neither.
            if module.fatal and module.paths:
                raise GridrailError(f"{path}:{module.line}: module {module.name} has both "
                                    "specify paths and an initial $fatal")
            modules[module.name] = module
            module = None
            continue

        # specify block
        if line == "specify":
            if module is None or specify:
                raise GridrailError(f"{where}: specify outside a module or inside another")
            specify = True
            continue
        if line == "endspecify":
            if not specify:
                raise GridrailError(f"{where}: endspecify without specify")
            specify = False
            continue
        if specify:
            if not line:
                continue
            match = _PATH.fullmatch(line)
            if match is None:
                raise GridrailError(f"{where}: specify line does not read: {line}")
            related, polarity, output = match.group(1, 2, 3)
            if any(known.label == f"{related}-{output}" for known in module.paths):
                raise GridrailError(f"{where}: path {related} to {output} is given twice")
            module.paths.append(SpecifyPath(related, output, polarity,
                                            rise=_triple(match.group(4, 5, 6), where),
                                            fall=_triple(match.group(7, 8, 9), where),
                                            line=number))
            continue

        # left-out stop
        if module is not None and _FATAL.match(line):
            module.fatal = True

    if module is not None:
        raise GridrailError(f"{path}:{module.line}: module {module.name} has no endmodule; "
                            f"the file ends at line {len(lines)}")
    if not modules:
        raise GridrailError(f"{path}: no module")
    return View(path=path, modules=modules, rows=rows, left_out=left_out, arcs_out=arcs_out)


# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

_TABLE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values:  tuple
    where:   str

    def value_at(self, slew: float, load: float) -> float:
        """Value at a grid point of index_1 and index_2."""
        rows    = [place for place, entry in enumerate(self.index_1) if near(entry, slew)]
        columns = [place for place, entry in enumerate(self.index_2) if near(entry, load)]
        if not rows or not columns:
            raise GridrailError(f"{self.where}: {point(slew, load)} is not a grid point of "
                                "index_1 and index_2")
        return self.values[rows[0]][columns[0]]


@dataclass(frozen=True)
class Timing:
    sense:  str
    tables: dict


@dataclass(frozen=True)
class Library:
    path:      Path
    time_unit: str
    cells:     dict

    @property
    def step(self) -> float:
        """1 ps in the library's time unit."""
        return STEP_S / unit_seconds(self.time_unit)

    def nanoseconds(self, value: float) -> float:
        return value * unit_seconds(self.time_unit) / 1e-9


def _attributes(group, name: str) -> list:
    return [item.value for item in group.attributes if item.name == name]


def _one(group, name: str, where: str):
    found = _attributes(group, name)
    if len(found) != 1:
        raise GridrailError(f"{where}: needs one {name}, found {len(found)}")
    return found[0]


def _numbers(value, where: str) -> tuple:
    items = value if isinstance(value, list) else [value]
    words = ",".join(kit.text_value(item) for item in items).split(",")
    return tuple(kit.number_value(word, where) for word in words)


def _table(group, templates: dict, where: str) -> Table:
    template = kit.text_value(group.args[0]) if group.args else ""
    if templates.get(template) != _TABLE_VARIABLES:
        raise GridrailError(f"{where}: template '{template}' does not index "
                            f"{' by '.join(_TABLE_VARIABLES)}")
    index_1 = _numbers(_one(group, "index_1", where), f"{where} index_1")
    index_2 = _numbers(_one(group, "index_2", where), f"{where} index_2")
    values  = tuple(_numbers(row, f"{where} values")
                    for row in _one(group, "values", where))
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise GridrailError(f"{where}: values are not {len(index_1)} rows of "
                            f"{len(index_2)} entries")
    return Table(index_1, index_2, values, where)


def read_library(path: Path) -> Library:
    """Time unit and cell_rise and cell_fall of every arc of a written Liberty."""
    path = Path(path)
    text = _text(path, "library", "Liberty", "gridrail lib")
    try:
        library = parse_liberty(text)
    except ExceptionWithLineNum as error:
        reason = type(error.e).__name__
        raise GridrailError(f"{path}:{error.line_num}: not Liberty, {reason}") from error

    # units; unit_seconds raises on a time_unit it cannot read
    time_unit = kit.text_value(_one(library, "time_unit", str(path)))
    unit_seconds(time_unit)
    load_unit = _one(library, "capacitive_load_unit", str(path))
    if (not isinstance(load_unit, list) or len(load_unit) != 2
            or kit.number_value(load_unit[0], f"{path}: capacitive_load_unit") != 1.0
            or kit.text_value(load_unit[1]) != "pf"):
        raise GridrailError(f"{path}: capacitive_load_unit is not (1, \"pf\"), the unit of "
                            "the kit's reference load")

    # table templates
    templates = {}
    for group in library.get_groups("lu_table_template"):
        if group.args:
            templates[kit.text_value(group.args[0])] = tuple(
                kit.text_value(value) for name in ("variable_1", "variable_2")
                for value in _attributes(group, name)[:1])

    cells = {}
    for group in library.get_groups("cell"):
        name = kit.text_value(group.args[0]) if group.args else "(unnamed)"
        if name in cells:
            raise GridrailError(f"{path}: cell {name} is given twice")
        arcs = {}
        for pin in group.get_groups("pin"):
            output = kit.text_value(pin.args[0]) if pin.args else "(unnamed)"
            for timing in pin.get_groups("timing"):
                related = kit.text_value(_one(timing, "related_pin",
                                              f"{path}: cell {name} pin {output} timing"))
                where = f"{path}: cell {name} {related} to {output}"
                if (related, output) in arcs:
                    raise GridrailError(f"{where}: a second timing group")
                sense  = kit.text_value(_one(timing, "timing_sense", where))
                tables = {}
                for table in ("cell_rise", "cell_fall"):
                    found = timing.get_groups(table)
                    if len(found) != 1:
                        raise GridrailError(f"{where}: needs one {table}, found {len(found)}")
                    tables[table] = _table(found[0], templates, f"{where} {table}")
                arcs[(related, output)] = Timing(sense, tables)
        cells[name] = arcs
    if not cells:
        raise GridrailError(f"{path}: no cell group")
    return Library(path=path, time_unit=time_unit, cells=cells)


# ------------------------------------------------------------------
# Agreement of view, Liberty and descriptions
# ------------------------------------------------------------------

def _sets(view: View, library: Library, cells: dict) -> list[str]:
    """A line for each part one side holds and the other lacks."""
    failures = []
    source = f"view {view.path}"
    lib    = f"Liberty {library.path}"

    def differ(ours: set, theirs: set, what: str, left: str, right: str) -> None:
        for part in sorted(ours - theirs):
            failures.append(f"{what} {part} is in the {left} but not in the {right}")
        for part in sorted(theirs - ours):
            failures.append(f"{what} {part} is in the {right} but not in the {left}")

    # cells
    differ(set(view.present), set(library.cells), "cell", f"{source} with specify", lib)
    for name in sorted(set(view.stopped) & set(library.cells)):
        failures.append(f"cell {name} is left out by $fatal in {source} but is in {lib}")
    differ(set(view.stopped), set(view.left_out), "left-out cell", f"{source} as $fatal",
           "view's left-out list")
    differ(set(view.modules), set(cells), "cell", source, "cell descriptions")
    for cell, arc in sorted(view.arcs_out):
        if cell not in view.present:
            failures.append(f"left-out arc {cell} {arc} of {source} belongs to no cell with "
                            "specify")

    # arcs of cells on both sides
    for name in sorted(set(view.present) & set(library.cells)):
        paths = {(path.related, path.output): path for path in view.present[name].paths}
        arcs  = library.cells[name]
        labels = {f"{name} {related}-{output}" for related, output in arcs}
        differ({f"{name} {path.label}" for path in paths.values()}, labels, "arc", source, lib)
        if name in cells:
            described = {f"{name} {arc.label}" for arc in cells[name].arcs}
            left      = {f"{cell} {arc}" for cell, arc in view.arcs_out if cell == name}
            drawn     = {f"{name} {path.label}" for path in paths.values()}
            differ(described - left, labels, "arc", "cell description less the left-out arcs",
                   lib)
            for part in sorted(left & drawn):
                failures.append(f"arc {part} is listed as left out in {source} but has a "
                                "specify path")
            for part in sorted(left - described):
                failures.append(f"left-out arc {part} of {source} is no arc of the cell "
                                "description")
        for key in sorted(set(paths) & set(arcs)):
            path, sense = paths[key], arcs[key].sense
            if POLARITIES[path.polarity] != sense:
                failures.append(f"{view.path}:{path.line}: {name} {path.label} has polarity "
                                f"{path.polarity} where {lib} gives {sense}")
    return failures


def _reference(view: View, reference: dict) -> list[str]:
    """A line for each header row off the kit's reference point or apart from its twin."""
    failures = []
    rows = {}
    for row in view.rows:
        key = (row.cell, row.arc, row.edge)
        if key in rows:
            failures.append(f"{view.path}:{row.line}: reference row {' '.join(key)} is "
                            f"given twice")
        rows[key] = row

    # rows of the view's specify paths only
    paths = {(name, path.label): path for name, module in view.present.items()
             for path in module.paths}
    for cell, arc, edge in sorted(set(rows)):
        if (cell, arc) not in paths:
            failures.append(f"{view.path}:{rows[cell, arc, edge].line}: reference row "
                            f"{cell} {arc} {edge} has no specify path")

    for (cell, arc), path in sorted(paths.items()):
        edges = [rows.get((cell, arc, edge)) for edge in EDGES]
        for edge, row in zip(EDGES, edges):
            if row is None:
                failures.append(f"{view.path}: no reference row of {cell} {arc} {edge}")
            elif not near(row.delay, getattr(path, edge)):
                failures.append(f"{view.path}:{row.line}: reference row {cell} {arc} {edge} "
                                f"gives {liberty.number(row.delay)} ns, the specify path "
                                f"{liberty.number(getattr(path, edge))} ns")
        if None in edges:
            continue

        # both edges at one point
        rise, fall = edges
        if not (near(rise.slew, fall.slew) and near(rise.load, fall.load)):
            failures.append(f"{view.path}:{fall.line}: {cell} {arc} rise is taken at "
                            f"{point(rise.slew, rise.load)}, fall at "
                            f"{point(fall.slew, fall.load)}")

        # the kit's point
        if (cell, arc) not in reference:
            continue
        slew, load = reference[cell, arc]
        for row in edges:
            if not (near(row.slew, slew) and near(row.load, load)):
                failures.append(f"{view.path}:{row.line}: {cell} {arc} {row.edge} is taken "
                                f"at {point(row.slew, row.load)}, the kit's reference point "
                                f"is {point(slew, load)}")
    return failures


def reference_points(library: Library, corner: Corner, pdk_root: Path,
                     failures: list) -> dict:
    """The kit's reference point of every Liberty arc, as the writers print it."""
    path = kit.select_liberty("sky130A", corner.process, corner.temperature, corner.vpwr,
                              pdk_root)
    points = {}
    for name, arcs in library.cells.items():
        try:
            grids = kit.read_grids(path, name)
            for related, output in arcs:
                slew, load = kit.reference_point(grids, name, related, output, path)
                points[name, f"{related}-{output}"] = (written(slew), written(load))
        except GridrailError as error:
            failures.append(str(error))
    return points


# ------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Step:
    cell:     Cell
    arc:      Arc
    edge:     str
    expected: str


def testbench_text(steps: list[Step], corner: Corner, view: Path, timeout: int) -> str:
    cells, instances, rendered = [], [], []
    for step in steps:
        if step.cell not in cells:
            cells.append(step.cell)

    # one instance a cell, ports by name without power pins
    nets = {}
    for cell in cells:
        name = cell.name.removeprefix(LPFLOW_PREFIX)
        for pin in cell.pins:
            nets[cell.name, pin.name] = f"{name}_{pin.name}"
        instances.append({
            "cell":    cell.name,
            "name":    name,
            "inputs":  [nets[cell.name, pin.name] for pin in cell.inputs],
            "outputs": [nets[cell.name, pin.name] for pin in cell.outputs],
            "ports":   [(pin.name, nets[cell.name, pin.name]) for pin in cell.pins],
            "width":   max(len(pin.name) for pin in cell.pins),
        })

    # side inputs, then the related input at its start level
    for place, step in enumerate(steps):
        start = 0 if step.edge == "rise" else 1
        levels = [(nets[step.cell.name, pin], level) for pin, level in step.arc.side.items()]
        levels.append((nets[step.cell.name, step.arc.related], start))
        rendered.append({
            "cell":    step.cell.name,
            "arc":     step.arc.label,
            "edge":    step.edge,
            "levels":  levels,
            "related": nets[step.cell.name, step.arc.related],
            "after":   1 - start,
            "output":  nets[step.cell.name, step.arc.output],
            "block":   f"step_{place}",
        })

    return render_template("testbench.v.j2", {
        "corner":    corner.name,
        "view":      view,
        "top":       TOP,
        "timeout":   timeout,
        "per_delay": TIMEOUT_PER_DELAY,
        "instances": instances,
        "steps":     rendered,
        "width":     max(len(net) for instance in instances for net in instance["inputs"]),
    })


_MEASURED = re.compile(r"gridrail-specify (\S+) (\S+) (rise|fall) (rise|fall) (\d+\.\d+)")
_NEVER    = re.compile(r"gridrail-specify (\S+) (\S+) (rise|fall) never changed within "
                       r"(\d+) ns")


def read_output(text: str, expected: dict, where: str) -> tuple[dict, list[str]]:
    """Delays in ns by (cell, arc, input edge), and a line for each fault of the output.

    expected gives the output edge of every (cell, arc, input edge).
    """
    delays, seen, failures = {}, set(), []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("gridrail-specify"):
            continue
        measured, never = _MEASURED.fullmatch(line), _NEVER.fullmatch(line)
        if measured is None and never is None:
            failures.append(f"{where}: line does not read: {line}")
            continue
        key = tuple((measured or never).group(1, 2, 3))
        if key in seen:
            failures.append(f"{where}: {' '.join(key)} printed twice")
            continue
        seen.add(key)
        if key not in expected:
            failures.append(f"{where}: {' '.join(key)} is not an arc of the testbench")
        elif never:
            failures.append(f"{where}: {' '.join(key)}: output never changed within "
                            f"{never[4]} ns")
        elif measured[4] != expected[key]:
            failures.append(f"{where}: {' '.join(key)}: output went {measured[4]}, the "
                            f"function gives {expected[key]}")
        else:
            delays[key] = float(measured[5])
    for key in expected:
        if key not in seen:
            failures.append(f"{where}: {' '.join(key)} never printed")
    return delays, failures


def play(steps: list[Step], corner: Corner, view: Path, folder: Path,
         timeout: int) -> tuple[dict, list[str]]:
    """Delays in ns of every step in Icarus, and a line for each failure."""
    tools = programs()

    # Files of an earlier run must not be read as this one's.
    folder.mkdir(parents=True, exist_ok=True)
    testbench, compiled = folder / "testbench.v", folder / "testbench.vvp"
    for stale in (testbench, compiled, folder / "iverilog.log", folder / "vvp.log"):
        stale.unlink(missing_ok=True)
    testbench.write_text(testbench_text(steps, corner, view, timeout))

    # Icarus elaborates every module no other instantiates as a root. The
    # view's left-out cells are such modules, and their initial $fatal
    # would stop the run, so the testbench is named the only root.
    _, failures = run_logged([tools["iverilog"], "-gspecify", "-Ttyp", "-s", TOP, "-o",
                              str(compiled), str(view), str(testbench)],
                             folder / "iverilog.log", "iverilog")
    if failures:
        return {}, failures
    output, failures = run_logged([tools["vvp"], "-n", str(compiled)], folder / "vvp.log",
                                  "vvp")

    expected = {(step.cell.name, step.arc.label, step.edge): step.expected for step in steps}
    delays, faults = read_output(output, expected, f"vvp output {folder / 'vvp.log'}")
    return delays, failures + faults


# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

def judge(steps: list[Step], delays: dict, library: Library, reference: dict) -> tuple:
    """Rows of every measured step and a line for each delay off the Liberty by over a step."""
    rows, failures = [], []
    for step in steps:
        key = (step.cell.name, step.arc.label, step.edge)
        if key not in delays:
            continue
        slew, load = reference[step.cell.name, step.arc.label]
        table = library.cells[step.cell.name][step.arc.related, step.arc.output]
        try:
            value = table.tables[f"cell_{step.expected}"].value_at(slew, load)
        except GridrailError as error:
            failures.append(str(error))
            continue

        icarus = delays[key] * 1e-9 / unit_seconds(library.time_unit)
        if abs(icarus - value) > library.step * (1 + STEP_SLACK):
            liberty_ns = liberty.number(library.nanoseconds(value))
            failures.append(f"{step.cell.name} {step.arc.label} output {step.expected}: "
                            f"Icarus {delays[key]:.3f} ns, Liberty cell_{step.expected} "
                            f"{liberty_ns} ns, apart by more than 1 ps")
        rows.append(Row(step.cell.name, step.arc.label, step.expected, delays[key],
                        library.nanoseconds(value)))
    return rows, failures


def longest_delay(view: View, library: Library) -> float:
    """Longest delay in ns of the view's paths and the Liberty's tables."""
    delays = [value for module in view.present.values() for path in module.paths
              for value in (path.rise, path.fall)]
    for arcs in library.cells.values():
        for timing in arcs.values():
            for table in timing.tables.values():
                delays.extend(library.nanoseconds(value) for row in table.values for value in row)
    return max(delays, default=0.0)


# ------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------

def check_corner(corner: Corner, build: Path, pdk_root: Path, cells: list[Cell]) -> list[Row]:
    """Compared rows of every arc and output edge; any failure raises, naming them all."""
    view    = read_view(view_path(build, corner.name))
    library = read_library(library_path(build, corner))
    by_name = {cell.name: cell for cell in cells}

    # sets, reference points, header
    failures  = _sets(view, library, by_name)
    reference = reference_points(library, corner, pdk_root, failures)
    failures += _reference(view, reference)

    # steps of arcs known to all four sides
    steps = []
    for name in sorted(set(view.present) & set(library.cells) & set(by_name)):
        cell  = by_name[name]
        paths = {path.label for path in view.present[name].paths}
        for arc in cell.arcs:
            if (arc.related, arc.output) not in library.cells[name] or arc.label not in paths:
                continue
            if (name, arc.label) not in reference:
                continue
            for edge in EDGES:
                steps.append(Step(cell, arc, edge, output_edge(cell, arc, edge)))
    if not steps:
        failures.append(f"{view.path}: no arc to play")

    # Icarus
    rows = []
    if steps:
        timeout = max(1, math.ceil(TIMEOUT_PER_DELAY * longest_delay(view, library)))
        folder  = Path(build) / "check-specify" / corner.name
        delays, faults = play(steps, corner, view.path.resolve(), folder, timeout)
        rows, judged = judge(steps, delays, library, reference)
        failures += faults + judged

    if failures:
        raise GridrailError(f"check-specify {corner.name}: {len(failures)} failure(s)\n"
                            + "\n".join(failures))
    return rows

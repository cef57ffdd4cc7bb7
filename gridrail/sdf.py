# ------------------------------------------------------------------
# sdf.py : SDF of a design through OpenSTA
# ------------------------------------------------------------------

import logging
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from gridrail import sta
from gridrail.cells import Cell
from gridrail.corners import Corner
from gridrail.errors import GridrailError
from gridrail.extrapolation import outside_tables
from gridrail.liberty import VOLTAGE_ORDER
from gridrail.library import library_path
from gridrail.results import read_corner_results

GENERATOR = "gridrail views (make views)"
DESIGN    = Path("tests/cases/design/gridrail_paths.v")

# Stated input slew on every input port and load on every output port.
SLEW_NS = 0.1
LOAD_PF = 0.01

_DATE = re.compile(r"^\s*\(DATE\s+\"[^\"]*\"\)\s*$")

# Keywords of the SDF standard that Icarus's SDF lexer knows, matched in
# any case. It reads a name equal to one of them as that keyword and
# fails the file. tests/test_sdf.py holds Icarus to this list and to
# reading the standard's other words as names.
ICARUS_KEYWORDS = frozenset({
    "ABSOLUTE", "CELL", "CELLTYPE", "COND", "CONDELSE", "DATE", "DELAY", "DELAYFILE",
    "DESIGN", "DIVIDER", "HOLD", "INCREMENT", "INSTANCE", "INTERCONNECT", "IOPATH",
    "PATHPULSE", "PATHPULSEPERCENT", "PERIOD", "PROCESS", "PROGRAM", "RECOVERY", "RECREM",
    "REMOVAL", "SDFVERSION", "SETUP", "SETUPHOLD", "TEMPERATURE", "TIMESCALE",
    "TIMINGCHECK", "VENDOR", "VERSION", "VOLTAGE", "WIDTH",
})

PROGRESS = logging.getLogger(__name__)


def top_module(design: Path, top: str | None) -> str:
    """The top module named, or else the design file's name without .v."""
    return top or Path(design).stem


def stem(top: str, slew: float, load: float) -> str:
    """File name of a design's SDF without its suffix, naming the slew and load."""
    return f"{top}_slew_{slew:.7g}ns_load_{load:.7g}pF"


def sdf_path(build: Path, corner: str, top: str, slew: float, load: float) -> Path:
    return Path(build) / "views" / corner / f"{stem(top, slew, load)}.sdf"


def header_path(build: Path, corner: str, top: str, slew: float, load: float) -> Path:
    return sdf_path(build, corner, top, slew, load).with_suffix(".header")


def stated(slew: float, load: float) -> None:
    """The stated slew and load, refused unless each is a finite positive number."""
    for name, value, unit in (("slew", slew, "ns"), ("load", load, "pF")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise GridrailError(f"input {name} {value!r} {unit} is not a positive number")


def drop_date(text: str, where: str) -> str:
    """SDF text without its DATE line, an optional header entry that
    OpenSTA fills with the time of the run."""
    lines = text.splitlines(keepends=True)
    dated = [number for number, line in enumerate(lines) if _DATE.match(line)]
    if len(dated) > 1:
        raise GridrailError(f"{where}: {len(dated)} DATE lines")
    return "".join(line for number, line in enumerate(lines) if number not in dated)


# ------------------------------------------------------------------
# Names Icarus reads
# ------------------------------------------------------------------

# OpenSTA writes a name bare unless it holds a character other than a
# letter, digit or underscore, and has no option to escape a keyword.
# Icarus reads \hold as the instance hold, but gridrail does not rewrite
# OpenSTA's SDF, so such a design gets no SDF.

def unreadable(name: str) -> str | None:
    """Why Icarus cannot read a name as OpenSTA writes it into SDF; None when it can."""
    if name.upper() in ICARUS_KEYWORDS:
        return f"is the SDF keyword {name.upper()}, which Icarus's SDF reader takes for " \
               "the keyword"
    if name and name[0] in "0123456789":
        return "begins with a digit, which Icarus's SDF reader takes for a number"
    return None


def unreadable_names(report: sta.Report) -> list[str]:
    """A line for each instance, port and cell pin whose name Icarus cannot read.

    These are the names in OpenSTA's SDF. It joins pins, not nets, so
    no net name reaches it but a port's.
    """
    lines, seen = [], set()

    # instances, each level of a hierarchical name
    for instance in sorted(report.instances.values(), key=lambda each: each.name):
        levels = re.split(r"(?<!\\)/", instance.name)
        for depth, level in enumerate(levels, 1):
            path, reason = "/".join(levels[:depth]), unreadable(level)
            if reason and ("instance", path) not in seen:
                seen.add(("instance", path))
                lines.append(f"instance {path}: the name {level} {reason}")

    # ports and pins
    for port in sorted(report.ports):
        reason = unreadable(port)
        if reason:
            lines.append(f"port {port}: the name {reason}")
    for pin in report.pins:
        cell = report.instances[pin.instance].cell
        reason = unreadable(pin.pin)
        if reason and ("pin", cell, pin.pin) not in seen:
            seen.add(("pin", cell, pin.pin))
            lines.append(f"pin {pin.pin} of cell {cell}: the name {reason}")
    return lines


# ------------------------------------------------------------------
# Delays of the SDF
# ------------------------------------------------------------------

# The entries of an ABSOLUTE group whose values are delays. OpenSTA
# writes IOPATH and INTERCONNECT, some under COND or CONDELSE. Timing
# check limits stand in TIMINGCHECK, where a negative hold is legal.
DELAY_ENTRIES = ("IOPATH", "INTERCONNECT", "PORT", "DEVICE", "NETDELAY")
CONDITIONS    = ("COND", "CONDELSE")
PORT_EDGES    = ("posedge", "negedge", "01", "10", "0z", "z1", "1z", "z0")

_TOKEN  = re.compile(r'(\s+)|(\()|(\))|("[^"]*")|((?:\\.|[^\s()"\\])+)', re.DOTALL)
_NUMBER = re.compile(r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf(?:inity)?)",
                     re.IGNORECASE)


@dataclass
class Group:
    """One parenthesised group of SDF text; items are words and groups."""
    line:  int
    items: list = field(default_factory=list)

    @property
    def head(self) -> str | None:
        first = self.items[0] if self.items else None
        return first if isinstance(first, str) else None

    @property
    def groups(self) -> list["Group"]:
        return [item for item in self.items if isinstance(item, Group)]


def read_groups(text: str, where: str) -> Group:
    """The one top group of an SDF text; any other shape stops gridrail."""
    stack, tops, line, place = [], [], 1, 0
    while place < len(text):
        match = _TOKEN.match(text, place)
        if match is None:
            raise GridrailError(f"{where} line {line}: SDF text does not read at "
                                f"{text[place:place + 20]!r}")
        space, opening, closing, quoted, word = match.groups()
        if opening:
            stack.append(Group(line))
        elif closing:
            if not stack:
                raise GridrailError(f"{where} line {line}: a closing parenthesis closes no group")
            group = stack.pop()
            (stack[-1].items if stack else tops).append(group)
        elif not space:
            if not stack:
                raise GridrailError(f"{where} line {line}: text outside the DELAYFILE group")
            stack[-1].items.append(quoted or word)
        line += match.group(0).count("\n")
        place = match.end()
    if stack:
        raise GridrailError(f"{where}: the group opened on line {stack[-1].line} never closes")
    if len(tops) != 1 or tops[0].head != "DELAYFILE":
        raise GridrailError(f"{where}: the SDF is not one DELAYFILE group")
    return tops[0]


def _entry_values(entry: Group, where: str) -> tuple[str, list[tuple[int, list[str]]]]:
    """A delay entry's label and the line and fields of each of its values."""
    label, values = [entry.head], []
    for item in entry.items[1:]:
        if isinstance(item, str):
            label.append(item)
        elif len(item.items) == 2 and isinstance(item.head, str) \
                and item.head.lower() in PORT_EDGES and isinstance(item.items[1], str):
            label.append(f"({item.head} {item.items[1]})")
        elif not item.items or (len(item.items) == 1 and item.head is not None):
            fields = item.head.split(":") if item.head else []
            if len(fields) not in (0, 1, 3) or \
                    any(part and not _NUMBER.fullmatch(part) for part in fields):
                raise GridrailError(f"{where} line {item.line}: ({item.head}) in {entry.head} "
                                    "is not a delay")
            values.append((item.line, fields))
        else:
            raise GridrailError(f"{where} line {item.line}: a group in {entry.head} that is "
                                "neither a port nor a delay")
    return " ".join(label), values


def _entry_faults(entry: Group, owner: str, where: str, condition: str = "") -> list[str]:

    # a condition, then the entry it holds
    if entry.head in CONDITIONS:
        inner = entry.items[-1]
        if not isinstance(inner, Group) or inner.head not in DELAY_ENTRIES:
            raise GridrailError(f"{where} line {entry.line}: ({entry.head} ...) holds no "
                                "delay entry last")
        words = [item if isinstance(item, str) else "(...)" for item in entry.items[:-1]]
        return _entry_faults(inner, owner, where, " ".join(words) + " ")
    if entry.head not in DELAY_ENTRIES:
        raise GridrailError(f"{where} line {entry.line}: ({entry.head} ...) is not a delay "
                            "entry that gridrail reads")

    lines = []
    label, values = _entry_values(entry, where)
    for place, (line, fields) in enumerate(values):
        if len(values) == 2:
            edge = ("rise ", "fall ")[place]
        else:
            edge = f"value {place + 1} " if len(values) > 1 else ""
        # A negative delay that rounds to zero keeps its sign, -0.000000.
        for text in filter(None, fields):
            value = float(text)
            if math.isfinite(value) and math.copysign(1.0, value) > 0:
                continue
            fault = "is negative" if math.isfinite(value) else "is not a finite number"
            lines.append(f"{owner}: {condition}{label} {edge}delay {text} ns {fault} "
                         f"({where} line {line})")
            break
    return lines


def delay_faults(text: str, where: str) -> list[str]:
    """A line for each negative or non-finite delay of an SDF, naming its instance."""
    lines = []
    for cell in read_groups(text, where).groups:
        if cell.head != "CELL":
            continue
        named = [group for group in cell.groups if group.head == "INSTANCE"]
        if len(named) != 1 or len(named[0].items) > 2:
            raise GridrailError(f"{where} line {cell.line}: a CELL without one INSTANCE")
        owner = (f"instance {named[0].items[1]}" if len(named[0].items) == 2
                 else "the top level")

        # absolute delays only; OpenSTA writes no INCREMENT
        for delay in (group for group in cell.groups if group.head == "DELAY"):
            for kind in delay.groups:
                if kind.head != "ABSOLUTE":
                    raise GridrailError(f"{where} line {kind.line}: ({kind.head} ...) in "
                                        "DELAY; gridrail reads ABSOLUTE delays only")
                lines += [line for entry in kind.groups
                          for line in _entry_faults(entry, owner, where)]
    return lines


# ------------------------------------------------------------------
# Instances and their libraries
# ------------------------------------------------------------------

def stops(report: sta.Report, records: dict, own: str, corner: str) -> list[str]:
    """A line for each instance that must not be timed as OpenSTA linked it."""
    lines = []
    for instance in sorted(report.instances.values(), key=lambda each: each.name):
        record = records.get(instance.cell)
        if record is not None and not record.verdict.written:
            lines.append(f"instance {instance.name}: cell {instance.cell} is left out at "
                         f"corner {corner}: {record.verdict.reason}")
        elif instance.black_box:
            lines.append(f"instance {instance.name}: OpenSTA made a black box of cell "
                         f"{instance.cell}, which no library read holds; name its library "
                         "with --liberty")
        elif record is not None and instance.library != own:
            lines.append(f"instance {instance.name}: cell {instance.cell} is timed by "
                         f"{instance.library}, not by gridrail's library {own}")
    lines += [f"OpenSTA: {message}" for message in report.messages
              if message.startswith("Error")]
    return lines


def header_text(name: str, corner: Corner, design: Path, top: str, slew: float, load: float,
                libraries: list[str], report: sta.Report, records: dict) -> str:
    settings = [("design",      str(design)),
                ("top",         top),
                ("corner",      corner.name),
                ("process",     corner.process),
                ("temperature", f"{corner.temperature:g} C"),
                ("input slew",  f"{slew:.7g} ns on every input port (set_input_transition)"),
                ("output load", f"{load:.7g} pF on every output port (set_load)")]
    timed = [(library, sorted(instance.name for instance in report.instances.values()
                              if instance.library == library))
             for library in libraries]
    left = sorted((cell, record.verdict.reason) for cell, record in records.items()
                  if not record.verdict.written)
    width = max(len(cell) for cell, _ in left) if left else 0
    return sta.render("header.txt.j2", {
        "stem":      name,
        "generator": GENERATOR,
        "settings":  settings,
        "width":     max(len(key) for key, _ in settings),
        "rails":     [(rail, corner.rails[rail]) for rail in VOLTAGE_ORDER],
        "libraries": [(library, instances or ["(none)"]) for library, instances in timed],
        "left_out":  [f"{cell.ljust(width)}  {reason}" for cell, reason in left],
    })


# ------------------------------------------------------------------
# SDF of a design
# ------------------------------------------------------------------

def write_sdf(cells: list[Cell], corner: Corner, build: Path, design: Path, top: str | None,
              libraries: list[Path], slew: float, load: float) -> tuple[Path, Path]:
    """The design's SDF and its header at the corner; returns both paths."""
    from gridrail.files import replace_files

    stated(slew, load)
    top = top_module(design, top)
    for path, what in [(design, "design"), *((library, "library") for library in libraries)]:
        if not Path(path).is_file():
            raise GridrailError(f"{what} {path}: no such file")
    own = library_path(build, corner)
    if not own.is_file():
        raise GridrailError(f"{own}: no library of corner {corner.name}; run gridrail lib first")
    records = {record.cell: record for record in
               read_corner_results(build, corner.name, [cell.name for cell in cells])}

    # OpenSTA writes the SDF into a scratch folder
    name    = stem(top, slew, load)
    folder  = Path(build) / "sta" / corner.name
    scratch = folder / f"{name}.sdf"
    scratch.unlink(missing_ok=True)
    read    = [str(own), *(str(library) for library in libraries)]
    setup   = sta.Setup(tuple(read), Path(design), top, slew, load)
    text    = sta.script_text("sdf.tcl.j2", setup, corner=corner.name, sdf=str(scratch))
    report  = sta.read_records(sta.run_script(text, folder, name), f"OpenSTA on {folder}")

    # instances, stated slew and load, and names gridrail cannot stand behind
    used     = sorted({instance.cell for instance in report.instances.values()} & set(records))
    refused  = stops(report, records, str(own), corner.name)
    refused += outside_tables(slew, load, [records[cell] for cell in used], corner.name)
    refused += unreadable_names(report)
    if refused:
        raise GridrailError(f"no SDF of {top} at {corner.name}: " + "\n".join(refused))
    for message in report.messages:
        PROGRESS.warning(f"OpenSTA: {message}")
    if not scratch.is_file():
        raise GridrailError(f"OpenSTA wrote no SDF at {scratch}")

    # delays OpenSTA wrote
    written = drop_date(scratch.read_text(), str(scratch))
    faults  = delay_faults(written, str(scratch))
    if faults:
        raise GridrailError(f"no SDF of {top} at {corner.name}: " + "\n".join(faults))

    sdf    = sdf_path(build, corner.name, top, slew, load)
    header = header_path(build, corner.name, top, slew, load)
    replace_files({sdf:    written,
                   header: header_text(name, corner, Path(design), top, slew, load, read,
                                       report, records)})
    return sdf, header

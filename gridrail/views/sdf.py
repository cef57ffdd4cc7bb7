# ------------------------------------------------------------------
# sdf.py : SDF of a design through OpenSTA
# ------------------------------------------------------------------

import logging
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.kit.cells import Cell
from gridrail.kit.corners import Corner, extrapolation_line
from gridrail.results import read_corner_results
from gridrail.views import sta
from gridrail.views.extrapolation import outside_tables
from gridrail.views.liberty import VOLTAGE_ORDER
from gridrail.views.library import library_path

DESIGN    = Path("tests/cases/design/gridrail_paths.v")

# Stated input slew on every input port and load on every output port.
SLEW_NS = 0.1
LOAD_PF = 0.01

_DATE = re.compile(r"^\s*\(DATE\s+\"[^\"]*\"\)\s*$")

# Keywords of the SDF standard that Icarus's SDF lexer knows, matched in
# any case.
ICARUS_KEYWORDS = frozenset({
    "ABSOLUTE", "CELL", "CELLTYPE", "COND", "CONDELSE", "DATE", "DELAY", "DELAYFILE",
    "DESIGN", "DIVIDER", "HOLD", "INCREMENT", "INSTANCE", "INTERCONNECT", "IOPATH",
    "PATHPULSE", "PATHPULSEPERCENT", "PERIOD", "PROCESS", "PROGRAM", "RECOVERY", "RECREM",
    "REMOVAL", "SDFVERSION", "SETUP", "SETUPHOLD", "TEMPERATURE", "TIMESCALE",
    "TIMINGCHECK", "VENDOR", "VERSION", "VOLTAGE", "WIDTH",
})

# Keywords of OpenSTA's SDF lexer, matched in the case given, so that
# hold is a name to it and HOLD is not.
OPENSTA_KEYWORDS = frozenset({
    "ABSOLUTE", "CELL", "CELLTYPE", "COND", "CONDELSE", "DATE", "DELAY", "DELAYFILE",
    "DESIGN", "DEVICE", "DIVIDER", "HOLD", "INCREMENT", "INCREMENTAL", "INSTANCE",
    "INTERCONNECT", "IOPATH", "NOCHANGE", "PERIOD", "PORT", "PROCESS", "PROGRAM",
    "RECOVERY", "RECREM", "REMOVAL", "RETAIN", "SDFVERSION", "SETUP", "SETUPHOLD", "SKEW",
    "TEMPERATURE", "TIMESCALE", "TIMINGCHECK", "VENDOR", "VERSION", "VOLTAGE", "WIDTH",
    "negedge", "posedge",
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
# SDF text
# ------------------------------------------------------------------

_TOKEN = re.compile(r'(\s+)|(\()|(\))|("[^"]*")|((?:\\.|[^\s()"\\])+)', re.DOTALL)


class Word(str):
    """A word or quoted string of SDF text, with its offset and line."""

    def __new__(cls, text: str, start: int, line: int):
        word = super().__new__(cls, text)
        word.start, word.line = start, line
        return word

    @property
    def quoted(self) -> bool:
        return self.startswith('"')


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
            stack[-1].items.append(Word(quoted or word, match.start(), line))
        line += match.group(0).count("\n")
        place = match.end()
    if stack:
        raise GridrailError(f"{where}: the group opened on line {stack[-1].line} never closes")
    if len(tops) != 1 or tops[0].head != "DELAYFILE":
        raise GridrailError(f"{where}: the SDF is not one DELAYFILE group")
    return tops[0]


# ------------------------------------------------------------------
# Delays of the SDF
# ------------------------------------------------------------------

# The entries of an ABSOLUTE group whose values are delays. OpenSTA
# writes IOPATH and INTERCONNECT, some under COND or CONDELSE. Timing
# check limits stand in TIMINGCHECK, where a negative hold is legal.
DELAY_ENTRIES = ("IOPATH", "INTERCONNECT", "PORT", "DEVICE", "NETDELAY")
CONDITIONS    = ("COND", "CONDELSE")
PORT_EDGES    = ("posedge", "negedge", "01", "10", "0z", "z1", "1z", "z0")

_NUMBER = re.compile(r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf(?:inity)?)",
                     re.IGNORECASE)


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
# Names both readers take
# ------------------------------------------------------------------

# OpenSTA writes a name bare unless it holds a character other than a
# letter, digit or underscore, and has no option to escape it. A name that
# either reader takes for a keyword, or for a number since it begins with
# a digit, gets the SDF escape, \hold for hold, which both read as the
# name. tests/test_sdf.py holds both keyword lists to the machine's tools.

TIMING_CHECKS    = ("SETUP", "HOLD", "SETUPHOLD", "RECOVERY", "REMOVAL", "RECREM", "SKEW",
                    "BIDIRECTSKEW", "WIDTH", "PERIOD", "NOCHANGE")
CHECK_CONDITIONS = ("SCOND", "CCOND")
KIND_ORDER       = ("instance", "port", "pin", "net")

# One token of a condition as Icarus's lexer splits it. A name that begins
# with a digit comes out whole, so that it can be told from a number.
_CONDITION = re.compile(r"(?:1?'[bB])?[01](?![0-9A-Za-z_$\\])"
                        r"|(?P<name>[0-9]*(?:[A-Za-z_]|\\\S)(?:[A-Za-z0-9_$]|\\\S)*)"
                        r"|[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?|.", re.DOTALL)


def _digit_led(name: str) -> bool:
    return bool(name) and name[0] in "0123456789"


def misread(name: str) -> str | None:
    """How Icarus or OpenSTA reads a bare name as something else; None when both
    read it as the name."""
    icarus  = name.upper() if name.upper() in ICARUS_KEYWORDS else None
    opensta = name if name in OPENSTA_KEYWORDS else None
    if _digit_led(name):
        return "Icarus and OpenSTA read it as a number"
    if icarus and opensta:
        return f"Icarus and OpenSTA read it as the keyword {icarus}"
    if icarus:
        return f"Icarus reads it as the keyword {icarus}"
    if opensta:
        return f"OpenSTA reads it as the keyword {opensta}"
    return None


def icarus_misread(name: str) -> str | None:
    """How Icarus reads a bare name as something else; None when it reads the name."""
    if _digit_led(name):
        return "Icarus reads it as a number"
    if name.upper() in ICARUS_KEYWORDS:
        return f"Icarus reads it as the keyword {name.upper()}"
    return None


def _levels(word: str, divider: str) -> list[tuple[int, str]]:
    """Offset and text of each level of a hierarchical name."""
    levels, start, place = [], 0, 0
    while place < len(word):
        if word[place] == "\\":
            place += 2
            continue
        if word[place] == divider:
            levels.append((start, word[start:place]))
            start = place + 1
        place += 1
    levels.append((start, word[start:]))
    return levels


def _identifier(level: str) -> str:
    """A level without its bus index, hold for hold[1]."""
    return re.match(r"(?:\\.|[^\\\[])*", level).group(0)


def _edge_port(item) -> Word | None:
    """The port of an edge group such as (posedge CLK); None for any other item."""
    if isinstance(item, Group) and len(item.items) == 2 \
            and all(isinstance(part, str) for part in item.items) \
            and item.head.lower() in PORT_EDGES:
        return item.items[1]
    return None


def _is_value(item) -> bool:
    """A delay or limit group: (), (0.1), (0.1:0.2:0.3), a RETAIN group or
    groups of these."""
    if not isinstance(item, Group):
        return False
    if item.head == "RETAIN" or len(item.items) == 0:
        return True
    if len(item.items) == 1 and isinstance(item.head, str):
        return not item.head.quoted
    return all(_is_value(part) for part in item.items)


def _words(items: list) -> list[Word]:
    """The words of a condition, groups opened, quoted strings left out."""
    words = []
    for item in items:
        if isinstance(item, Group):
            words += _words(item.items)
        elif not item.quoted:
            words.append(item)
    return words


def _text(items: list) -> str:
    return " ".join(f"({_text(item.items)})" if isinstance(item, Group) else item
                    for item in items)


@dataclass(frozen=True)
class Escaped:
    """A name the SDF gives with the escape; path as OpenSTA wrote it."""
    kind:    str
    path:    str
    written: str
    reason:  str


class _Names:
    """Escapes and stops found in one walk over the CELL groups of an SDF."""

    def __init__(self, where: str, divider: str):
        self.where   = where
        self.divider = divider
        self.edits   = set()
        self.escaped = {}
        self.stops   = []

    def fault(self, line: int, text: str) -> GridrailError:
        return GridrailError(f"{self.where} line {line}: {text}")

    # ------------------------------------------------------------------
    # Names in name positions
    # ------------------------------------------------------------------

    def path(self, word: Word, owner: list[str], last: str) -> list[str]:
        """Each level of a name that a reader misreads marked for the escape;
        returns the levels of the owner and of the name."""
        levels = _levels(word, self.divider)
        full   = owner + [level for _, level in levels]
        for index, (offset, level) in enumerate(levels):
            reason = misread(_identifier(level))
            if reason is None:
                continue
            depth = len(owner) + index + 1
            kind  = "instance" if depth < len(full) else last
            if kind == "pin" and len(full) == 1:
                kind = "port"
            self.edits.add(word.start + offset)
            path    = self.divider.join(full[:depth])
            written = self.divider.join(("\\" + part if misread(_identifier(part)) else part)
                                        for part in full[:depth])
            self.escaped.setdefault((kind, path), Escaped(kind, path, written, reason))
        return full

    def ports(self, entry: Group, owner: list[str], last: str) -> None:
        for item in entry.items[1:]:
            port = _edge_port(item)
            if isinstance(item, str) and not item.quoted:
                self.path(item, owner, last)
            elif port is not None:
                self.path(port, owner, last)
            elif not _is_value(item):
                raise self.fault(item.line, f"an item of ({entry.head} ...) that is neither "
                                            "a port nor a value")

    # ------------------------------------------------------------------
    # Conditions, which OpenSTA matches by their text
    # ------------------------------------------------------------------

    def condition(self, items: list, owner: str, entry: str, line: int) -> None:
        expression = _text(items)
        for word in _words(items):
            for token in _CONDITION.finditer(word):
                name = token.group("name")
                reason = name and icarus_misread(_identifier(name))
                if reason:
                    self.stops.append(
                        f"{owner}: the name {name} in the condition {expression} of {entry}, "
                        f"where {reason} and OpenSTA matches the condition by its text, so "
                        f"no escape serves both ({self.where} line {line})")

    def after_condition(self, word: Word, owner: str, entry: str, expression: str) -> None:
        for _, level in _levels(word, self.divider):
            reason = icarus_misread(_identifier(level))
            if reason:
                self.stops.append(
                    f"{owner}: the port {word} after the condition {expression} of {entry}, "
                    f"where {reason} and OpenSTA keeps an escape as part of the name, so no "
                    f"escape serves both ({self.where} line {word.line})")

    # ------------------------------------------------------------------
    # Groups of a CELL
    # ------------------------------------------------------------------

    def cell(self, cell: Group) -> None:
        named = [group for group in cell.groups if group.head == "INSTANCE"]
        if len(named) != 1 or len(named[0].items) > 2:
            raise self.fault(cell.line, "a CELL without one INSTANCE")
        owner = []
        if len(named[0].items) == 2 and named[0].items[1] != "*":
            owner = self.path(named[0].items[1], [], "instance")
        label = f"instance {self.divider.join(owner)}" if owner else "the top level"

        for group in cell.items[1:]:
            if not isinstance(group, Group):
                raise self.fault(cell.line, f"the word {group} in CELL")
            if group.head in ("CELLTYPE", "INSTANCE"):
                continue
            if group.head == "DELAY":
                for kind in group.items[1:]:
                    self.delay_kind(kind, owner, label, group.line)
            elif group.head == "TIMINGCHECK":
                for check in group.items[1:]:
                    self.check(check, owner, label, group.line)
            else:
                raise self.fault(group.line, f"({group.head} ...) in CELL is no group "
                                             "gridrail reads")

    def delay_kind(self, kind, owner: list[str], label: str, line: int) -> None:
        if not isinstance(kind, Group):
            raise self.fault(line, f"the word {kind} in DELAY")
        if kind.head in ("PATHPULSE", "PATHPULSEPERCENT"):
            self.ports(kind, owner, "pin")
        elif kind.head in ("ABSOLUTE", "INCREMENT"):
            for entry in kind.items[1:]:
                self.delay(entry, owner, label, kind.line)
        else:
            raise self.fault(kind.line, f"({kind.head} ...) in DELAY is no delay type")

    def delay(self, entry, owner: list[str], label: str, line: int) -> None:
        if not isinstance(entry, Group):
            raise self.fault(line, f"the word {entry} among the delay entries")
        if entry.head in CONDITIONS:
            inner = entry.items[-1]
            if not isinstance(inner, Group) or inner.head not in DELAY_ENTRIES \
                    or (entry.head == "CONDELSE" and len(entry.items) != 2):
                raise self.fault(entry.line, f"({entry.head} ...) holds no delay entry last")
            if entry.head == "COND":
                self.condition(entry.items[1:-1], label, _text(inner.items[:3]), entry.line)
            self.delay(inner, owner, label, entry.line)
        elif entry.head in DELAY_ENTRIES:
            self.ports(entry, owner, "net" if entry.head == "NETDELAY" else "pin")
        else:
            raise self.fault(entry.line, f"({entry.head} ...) is no delay entry")

    def check(self, check, owner: list[str], label: str, line: int) -> None:
        if not isinstance(check, Group):
            raise self.fault(line, f"the word {check} in TIMINGCHECK")
        if check.head not in TIMING_CHECKS:
            raise self.fault(check.line, f"({check.head} ...) is no timing check")
        for item in check.items[1:]:
            port = _edge_port(item)
            if isinstance(item, str) and not item.quoted:
                self.path(item, owner, "pin")
            elif port is not None:
                self.path(port, owner, "pin")
            elif isinstance(item, Group) and item.head in ("COND", *CHECK_CONDITIONS):
                body = item.items[1:]
                if body and isinstance(body[0], str) and body[0].quoted:
                    body = body[1:]
                if item.head != "COND":
                    self.condition(body, label, check.head, item.line)
                    continue
                if len(body) < 2:
                    raise self.fault(item.line, f"(COND ...) in {check.head} without a "
                                                "condition and a port")
                port, expression = body[-1], body[:-1]
                self.condition(expression, label, check.head, item.line)
                if _edge_port(port) is not None:
                    self.path(_edge_port(port), owner, "pin")
                elif isinstance(port, str) and not port.quoted:
                    self.after_condition(port, label, check.head, _text(expression))
                else:
                    raise self.fault(item.line, f"(COND ...) in {check.head} ends in no port")
            elif not _is_value(item):
                raise self.fault(item.line, f"an item of ({check.head} ...) that is neither a "
                                            "port, a condition nor a value")


def _divider(top: Group, where: str) -> str:
    """The hierarchy divider the SDF declares, the standard's . when it declares none."""
    declared = [group for group in top.groups if group.head == "DIVIDER"]
    if not declared:
        return "."
    if len(declared) > 1 or len(declared[0].items) != 2 \
            or declared[0].items[1] not in (".", "/"):
        raise GridrailError(f"{where} line {declared[0].line}: (DIVIDER ...) is neither . nor /")
    return declared[0].items[1]


def escape_names(text: str, where: str) -> tuple[str, list[Escaped], list[str]]:
    """SDF text with every name that either reader misreads escaped, the names
    escaped, and a line for each name that no escape makes readable to both."""
    top   = read_groups(text, where)
    names = _Names(where, _divider(top, where))
    for cell in top.groups:
        if cell.head == "CELL":
            names.cell(cell)

    # a backslash before each level, from the end so offsets hold
    written = text
    for offset in sorted(names.edits, reverse=True):
        written = written[:offset] + "\\" + written[offset:]
    escaped = sorted(names.escaped.values(),
                     key=lambda each: (KIND_ORDER.index(each.kind), each.path))
    return written, escaped, names.stops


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
                libraries: list[str], report: sta.Report, records: dict, command: str,
                escaped: list[Escaped] = ()) -> str:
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

    # the results' own mark of a temperature outside the models
    extrapolated = any(record.corner.extrapolated for record in records.values())
    columns = [max((len(getattr(each, part)) for each in escaped), default=0)
               for part in ("kind", "path", "written")]
    return sta.render("header.txt.j2", {
        "stem":          name,
        "command":       command,
        "settings":      settings,
        "width":         max(len(key) for key, _ in settings),
        "extrapolation": extrapolation_line(corner.temperature) if extrapolated else "",
        "rails":         [(rail, corner.rails[rail]) for rail in VOLTAGE_ORDER],
        "libraries":     [(library, instances or ["(none)"]) for library, instances in timed],
        "left_out":      [f"{cell.ljust(width)}  {reason}" for cell, reason in left],
        "escaped":       [f"{each.kind.ljust(columns[0])}  {each.path.ljust(columns[1])}  "
                          f"{each.written.ljust(columns[2])}  {each.reason}" for each in escaped],
    })


# ------------------------------------------------------------------
# SDF of a design
# ------------------------------------------------------------------

def write_sdf(cells: list[Cell], corner: Corner, build: Path, design: Path, top: str | None,
              libraries: list[Path], slew: float, load: float,
              command: str) -> tuple[Path, Path]:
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

    # instances and the stated slew and load
    used     = sorted({instance.cell for instance in report.instances.values()} & set(records))
    refused  = stops(report, records, str(own), corner.name)
    refused += outside_tables(slew, load, [records[cell] for cell in used], corner.name)
    if refused:
        raise GridrailError(f"no SDF of {top} at {corner.name}: " + "\n".join(refused))
    for message in report.messages:
        PROGRESS.warning(f"OpenSTA: {message}")
    if not scratch.is_file():
        raise GridrailError(f"OpenSTA wrote no SDF at {scratch}")

    # Names both readers take, then the delays OpenSTA wrote. The DATE
    # line goes last, so that a line number names the line of the scratch.
    written, escaped, faults = escape_names(scratch.read_text(), str(scratch))
    faults += delay_faults(written, str(scratch))
    if faults:
        raise GridrailError(f"no SDF of {top} at {corner.name}: " + "\n".join(faults))
    written = drop_date(written, str(scratch))

    sdf    = sdf_path(build, corner.name, top, slew, load)
    header = header_path(build, corner.name, top, slew, load)
    replace_files({sdf:    written,
                   header: header_text(name, corner, Path(design), top, slew, load, read,
                                       report, records, command, escaped)})
    return sdf, header

# ------------------------------------------------------------------
# sta.py : OpenSTA runs of a design and their records
# ------------------------------------------------------------------

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from gridrail.errors import GridrailError

TEMPLATE_DIR = Path(__file__).resolve().parents[2] / "templates" / "sta"
RECORD       = "gridrail-sta"
EDGES        = {"^": "rise", "v": "fall"}

# A path or name reaches the scripts as one Tcl word in braces and comes
# back as one field of a record line.
_TCL_UNSAFE = re.compile(r"[\s{}\\\"\[\]$;]")

# OpenSTA prints its messages as "Warning 198: ..." or "Error: ...".
_PROBLEM = re.compile(r"^(?:Warning|Error)\b")

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
                                  undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)


def tcl_word(text: str, what: str) -> str:
    """Text as one Tcl word, refused when it cannot be one."""
    text = str(text)
    if not text or _TCL_UNSAFE.search(text):
        raise GridrailError(f"{what} {text!r} is empty or holds a space, brace, bracket, "
                            "quote, dollar, semicolon or backslash, which the OpenSTA "
                            "script cannot take")
    return text


# ------------------------------------------------------------------
# Scripts
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Setup:
    """What every script reads and states; slew in ns, load in pF."""
    libraries: tuple
    design:    Path
    top:       str
    slew:      float
    load:      float

    def context(self) -> dict:
        return {
            "libraries": [tcl_word(library, "library") for library in self.libraries],
            "design":    tcl_word(self.design, "design"),
            "top":       tcl_word(self.top, "top module"),
            "slew":      f"{self.slew:.7g}",
            "load":      f"{self.load:.7g}",
        }


def render(template: str, context: dict) -> str:
    """Text of a template of templates/sta."""
    return _environment.get_template(template).render(context)


def script_text(template: str, setup: Setup, **extra) -> str:
    return render(template, {**setup.context(), **extra})


def run_script(text: str, folder: Path, name: str) -> list[str]:
    """Output lines of OpenSTA on a script, kept as folder/NAME.tcl and NAME.log."""
    found = shutil.which("sta")
    if found is None:
        raise GridrailError("sta (OpenSTA) is not on PATH")

    # Files of an earlier run must not be read as this one's.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script, log = folder / f"{name}.tcl", folder / f"{name}.log"
    log.unlink(missing_ok=True)
    script.write_text(text)

    try:
        result = subprocess.run([found, "-no_init", "-no_splash", "-exit", str(script)],
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise GridrailError(f"sta could not start ({error.strerror})") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        problems = [line for line in result.stdout.splitlines() if _PROBLEM.match(line)]
        last = problems[-1] if problems else "no error line"
        raise GridrailError(f"sta exited with status {result.returncode} on {script} "
                            f"({log}): {last}")
    return result.stdout.splitlines()


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name:    str
    cell:    str
    library: str | None

    @property
    def black_box(self) -> bool:
        return self.library is None


@dataclass(frozen=True)
class Pin:
    instance:  str
    pin:       str
    direction: str
    net:       str | None


@dataclass(frozen=True)
class Point:
    pin:     str
    edge:    str
    arrival: float


@dataclass(frozen=True)
class TimedPath:
    """The slowest path from an input port edge to an output port; ns."""
    start:      str
    start_edge: str
    end:        str
    end_edge:   str
    arrival:    float
    points:     tuple

    @property
    def key(self) -> tuple:
        return (self.start, self.start_edge, self.end)

    @property
    def label(self) -> str:
        return f"{self.start} {self.start_edge} to {self.end} {self.end_edge}"


@dataclass
class Report:
    ports:     dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    pins:      list = field(default_factory=list)
    paths:     dict = field(default_factory=dict)
    messages:  list = field(default_factory=list)

    @property
    def black_boxes(self) -> list:
        return [instance for instance in self.instances.values() if instance.black_box]


FIELDS = {"port": 2, "blackbox": 2, "instance": 3, "pin": 4, "path": 6, "point": 4, "done": 0}
DIRECTIONS = {"input", "output", "bidirect", "tristate", "internal", "unknown"}


def _edge(text: str, where: str) -> str:
    if text in EDGES:
        return EDGES[text]
    if text in EDGES.values():
        return text
    raise GridrailError(f"{where}: edge {text!r} is neither rise nor fall")


def _seconds_as_ns(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise GridrailError(f"{where}: arrival {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")) or value < 0:
        raise GridrailError(f"{where}: arrival {text!r} is not a finite time")
    return value * 1e9


def read_records(lines: list[str], where: str) -> Report:
    """Records of a script's output; any other line is a message of OpenSTA.

    Arrivals come in seconds, OpenSTA's own unit, and are kept in ns.
    """
    report, done = Report(), False
    open_path = None
    for number, line in enumerate(lines, 1):
        at = f"{where} line {number}"
        if not line.startswith(RECORD + " "):
            if line.strip():
                report.messages.append(line.rstrip())
            continue
        if done:
            raise GridrailError(f"{at}: record after the last: {line}")
        kind, *values = line[len(RECORD) + 1:].split() or [""]
        if kind not in FIELDS:
            raise GridrailError(f"{at}: unknown record {kind!r}")
        expected = FIELDS[kind]
        if len(values) != expected:
            raise GridrailError(f"{at}: {kind} record with {len(values)} fields, "
                                f"{expected} expected: {line}")
        if kind != "point" and open_path is not None:
            _close(report, open_path, at)
            open_path = None

        if kind == "done":
            done = True
        elif kind == "port":
            name, direction = values
            if direction not in DIRECTIONS or name in report.ports:
                raise GridrailError(f"{at}: port record does not read: {line}")
            report.ports[name] = direction
        elif kind in ("blackbox", "instance"):
            name, cell = values[:2]
            if name in report.instances:
                raise GridrailError(f"{at}: instance {name} given twice")
            report.instances[name] = Instance(name, cell, values[2] if kind == "instance"
                                              else None)
        elif kind == "pin":
            instance, pin, direction, net = values
            if instance not in report.instances or direction not in DIRECTIONS:
                raise GridrailError(f"{at}: pin record does not read: {line}")
            report.pins.append(Pin(instance, pin, direction, None if net == "-" else net))
        elif kind == "path":
            group, start, start_edge, end, end_edge, arrival = values
            open_path = {"group": group, "start": start, "start_edge": _edge(start_edge, at),
                         "end": end, "end_edge": _edge(end_edge, at),
                         "arrival": _seconds_as_ns(arrival, at), "points": []}
        else:
            group, pin, edge, arrival = values
            if open_path is None or group != open_path["group"]:
                raise GridrailError(f"{at}: point outside a path of set {group}")
            open_path["points"].append(Point(pin, _edge(edge, at), _seconds_as_ns(arrival, at)))
    if not done:
        raise GridrailError(f"{where}: the output stops before its last record; "
                            f"OpenSTA said {' / '.join(report.messages[-3:]) or 'nothing'}")
    return report


def _close(report: Report, fields: dict, where: str) -> None:
    """A path with its points, checked to run from its start to its end."""
    points = tuple(fields["points"])
    path = TimedPath(fields["start"], fields["start_edge"], fields["end"], fields["end_edge"],
                fields["arrival"], points)
    if len(points) < 2 or points[0].pin != path.start or points[-1].pin != path.end \
            or points[0].edge != path.start_edge or points[-1].edge != path.end_edge \
            or abs(points[-1].arrival - path.arrival) > 1e-9 * max(1.0, path.arrival):
        raise GridrailError(f"{where}: path {path.label} does not run from its start to its "
                            "end at its arrival")
    paths = report.paths.setdefault(fields["group"], {})
    if path.key in paths:
        raise GridrailError(f"{where}: two paths {path.label} in set {fields['group']}")
    paths[path.key] = path

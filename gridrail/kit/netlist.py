# ------------------------------------------------------------------
# netlist.py : characterised cell netlists and their netgen check
# ------------------------------------------------------------------

import functools
import os
import re
import shutil
import subprocess
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.verdicts import check_each


# ------------------------------------------------------------------
# Kit subcircuits
# ------------------------------------------------------------------

def _statements(text: str) -> list[list[str]]:
    """Group physical lines so that each '+' continuation stays with its statement."""
    statements: list[list[str]] = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    return statements


def _words(statement: list[str]) -> list[str]:
    pieces = [statement[0]] + [line[1:] for line in statement[1:]]
    return " ".join(pieces).split()


def _keyword(statement: list[str]) -> str:
    words = _words(statement)
    return words[0].lower() if words else ""


def extract_subckt(spice_path: Path, cell: str) -> str:
    """Return the .subckt to .ends text of one cell, continuation lines included."""
    spice_path = Path(spice_path)
    try:
        text = spice_path.read_text()
    except OSError as error:
        raise GridrailError(
            f"cannot read {spice_path} for cell {cell}: {error.strerror}"
        ) from error

    found: list[list[str]] = []
    current: list[str] | None = None
    for statement in _statements(text):
        keyword = _keyword(statement)
        if current is None:
            words = _words(statement)
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                current = list(statement)
            continue
        if keyword == ".subckt":
            raise GridrailError(
                f"{spice_path}: subcircuit {cell} has no .ends before the next .subckt"
            )
        current.extend(statement)
        if keyword == ".ends":
            found.append(current)
            current = None

    if current is not None:
        raise GridrailError(f"{spice_path}: subcircuit {cell} has no .ends")
    if not found:
        raise GridrailError(f"{spice_path} holds no subcircuit {cell}")
    if len(found) > 1:
        raise GridrailError(f"{spice_path} defines subcircuit {cell} {len(found)} times")
    return "\n".join(found[0]) + "\n"


def _kit_name(path: Path) -> str:
    """Name a kit file from $PDK_ROOT, so that no absolute path is written."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GridrailError(f"PDK_ROOT is not set, so {path} cannot be named from it")
    try:
        relative = Path(os.path.abspath(path)).relative_to(os.path.abspath(root))
    except ValueError as error:
        raise GridrailError(f"{path} is not inside PDK_ROOT ({root})") from error
    return "$PDK_ROOT/" + relative.as_posix()


# ------------------------------------------------------------------
# Characterised netlists
# ------------------------------------------------------------------

def _is_device(statement: list[str]) -> bool:
    keyword = _keyword(statement)
    return bool(keyword) and keyword[0] not in "*.$"


def _node_indices(words: list[str], where: str) -> list[int]:
    """Word positions of the nets on one X or M device statement."""
    kind = words[0][0].upper()
    if kind == "X":
        positional = [index for index, word in enumerate(words) if index and "=" not in word]
        if len(positional) < 2:
            raise GridrailError(f"{where}: instance {words[0]} names no subcircuit")
        return positional[:-1]
    if kind == "M":
        if len(words) < 6:
            raise GridrailError(f"{where}: transistor {words[0]} has fewer than four nets")
        return [1, 2, 3, 4]
    raise GridrailError(f"{where}: element {words[0]} is not an X or M device")


def _ports(header: list[str]) -> list[str]:
    return [word for word in _words(header)[2:] if "=" not in word and word != "params:"]


def _rename_nets(statement: list[str], joins: dict[str, str], where: str) -> list[str]:
    """Rename joined nets in the net positions only, keeping the spacing as written."""
    nodes = set(_node_indices(_words(statement), where))
    renamed = []
    index = 0
    for number, line in enumerate(statement):
        marker, body = ("+", line[1:]) if number else ("", line)
        pieces = re.split(r"(\s+)", body)
        for position, piece in enumerate(pieces):
            if not piece or piece.isspace():
                continue
            if index in nodes and piece in joins:
                pieces[position] = joins[piece]
            index += 1
        renamed.append(marker + "".join(pieces))
    return renamed


def _check_port_order(described: list[str], ports: list[str], where: str) -> None:
    """The decks connect the cell by position, so the described port
    order must be the kit's."""
    if described == ports:
        return
    if sorted(described) != sorted(ports):
        extra   = " ".join(sorted(set(described) - set(ports))) or "none"
        missing = " ".join(sorted(set(ports) - set(described))) or "none"
        raise GridrailError(f"{where}: the cell description's ports differ from the kit's "
                            f"(not in the kit: {extra}; not described: {missing})")
    first = next(index for index, (mine, kit) in enumerate(zip(described, ports)) if mine != kit)
    raise GridrailError(f"{where}: the cell description lists ports {' '.join(described)}, "
                        f"the kit's .subckt line {' '.join(ports)}; they part at position "
                        f"{first + 1} ({described[first]} against {ports[first]}), and the "
                        "decks connect ports by position")


def write_netlist(cell: str, kit_spice: Path, joins: dict[str, str], out_path: Path,
                  described: list[str] | None = None) -> Path:
    """Copy one kit subcircuit, renaming each joined net to the port it meets.

    With `described`, the cell description's ports, their order must be
    the kit's.
    """
    kit_spice = Path(kit_spice)
    out_path  = Path(out_path)
    where     = f"{kit_spice} ({cell})"
    statements = _statements(extract_subckt(kit_spice, cell))
    kit_name   = _kit_name(kit_spice)

    # Nets and ports
    ports = _ports(statements[0])
    if described is not None:
        _check_port_order(list(described), ports, where)
    nets: set[str] = set()
    for statement in statements[1:]:
        if _is_device(statement):
            words = _words(statement)
            nets.update(words[index] for index in _node_indices(words, where))

    # Joins
    for net, target in joins.items():
        if net not in nets:
            raise GridrailError(f"join {net} to {target}: {where} has no net {net}")
        if net in ports:
            raise GridrailError(f"join {net} to {target}: {net} is a port of {where}")
        if target not in ports:
            raise GridrailError(f"join {net} to {target}: {target} is not a port of {where}")

    # Copy with renamed nets
    body: list[str] = list(statements[0])
    for statement in statements[1:]:
        if _is_device(statement):
            body.extend(_rename_nets(statement, joins, where))
        else:
            body.extend(statement)

    # Header and file
    if joins:
        listed = ", ".join(f"{net} to {target}" for net, target in joins.items())
        joined = f"* Joined nets (kit net to port): {listed}"
    else:
        joined = "* Joined nets: none"
    header = [
        f"* {cell}",
        "* Generated by the gridrail netlist stage from the kit SPICE",
        f"* {kit_name}",
        joined,
    ]
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(header + body) + "\n")
    return out_path


# ------------------------------------------------------------------
# Comparison with the kit CDL
# ------------------------------------------------------------------

# Final states of netgen 1.5 lvs, as the last comparison writes them
# to the report after "Final result:".
_PASS_STATES = ("Circuits match uniquely.", "Circuits match correctly.")
_FAIL_STATES = {
    "Netlists do not match.":              "netlists do not match",
    "Graphs do not match.":                "graphs do not match",
    "Top level cell failed pin matching.": "top level cell failed pin matching",
    "Subcell(s) failed matching.":         "a subcell failed matching",
}
_SYMMETRY_STATE   = re.compile(r"Circuits match with (\d+) automorphisms?\.")
_PROPERTY_MARKERS = (
    "Property errors were found.",
    "The following cells had property errors:",
    "Netlists match uniquely with property errors.",
    "There were property errors.",
)
_SUBCELL_MARKER  = "The following subcells failed to match:"
_FINAL_PREFIX    = "Final result:"
_PROPERTY_DETAIL = re.compile(r"(\S+) circuit1: (\S+)\s+circuit2: (\S+)\s+\((.*)\)")

# The lvs arguments pass through Tcl lists, which split on these.
_TCL_UNSAFE = re.compile(r'[\s{}\[\]$"\\;]')


def _cdl_for_netgen(cell: str, kit_cdl: Path) -> str:
    """One CDL subcircuit with M elements as X instances of sky130_fd_pr__ devices."""
    kit_cdl = Path(kit_cdl)
    where   = f"{kit_cdl} ({cell})"
    statements = _statements(extract_subckt(kit_cdl, cell))
    lines = [
        f"* {cell}",
        "* Converted by the gridrail netlist stage from the kit CDL",
        f"* {_kit_name(kit_cdl)}",
        "* MOS elements are written as X instances of sky130_fd_pr__ devices.",
    ]
    for statement in statements:
        words = _words(statement)
        if not _is_device(statement):
            lines.append(" ".join(words) if words else "")
            continue
        if words[0][0].upper() != "M":
            raise GridrailError(f"{where}: element {words[0]} is not a MOS transistor")
        _node_indices(words, where)
        model = words[5]
        if "=" in model:
            raise GridrailError(f"{where}: transistor {words[0]} names no device model")
        if not model.startswith("sky130_fd_pr__"):
            model = "sky130_fd_pr__" + model
        lines.append(" ".join(["X" + words[0], *words[1:5], model, *words[6:]]))
    return "\n".join(lines) + "\n"


def _property_details(lines: list[str]) -> list[str]:
    details = []
    previous = ""
    for line in lines:
        match = _PROPERTY_DETAIL.fullmatch(line.strip())
        if match:
            name, first, second, delta = match.groups()
            devices = previous.rstrip(":") + ": " if " vs. " in previous else ""
            details.append(f"{devices}{name} {first} against {second} ({delta})")
        elif line.strip():
            previous = line.strip()
    return details


def read_report(report: Path) -> str:
    """Decide one netgen report; return its final state or raise with the reason."""
    report = Path(report)
    try:
        text = report.read_text()
    except OSError as error:
        raise GridrailError(f"netgen report {report} cannot be read: {error.strerror}") from error
    lines    = text.splitlines()
    stripped = [line.strip() for line in lines]

    # Final state
    finals = [line for line in lines if line.startswith(_FINAL_PREFIX)]
    if not finals:
        raise GridrailError(f"netgen report {report} has no '{_FINAL_PREFIX}' line")
    if len(finals) > 1:
        raise GridrailError(
            f"netgen report {report} has {len(finals)} '{_FINAL_PREFIX}' lines, one expected"
        )
    state = finals[0][len(_FINAL_PREFIX):].strip()

    # Property errors and unmatched subcells
    problems = []
    if any(line in _PROPERTY_MARKERS for line in stripped):
        details = _property_details(lines)
        problems.append(
            "property errors: " + "; ".join(details) if details
            else "property errors, with no detail line in the report"
        )
    if _SUBCELL_MARKER in stripped:
        problems.append("subcells failed to match")

    # Verdict
    if state in _PASS_STATES:
        if problems:
            raise GridrailError(
                f"netgen report {report}: {state.rstrip('.')}, but " + ", ".join(problems)
            )
        return state
    if state in _FAIL_STATES:
        reason = _FAIL_STATES[state]
    elif _SYMMETRY_STATE.fullmatch(state):
        reason = f"symmetries left unresolved ({state})"
    else:
        reason = f"unknown final state '{state}'"
    raise GridrailError(f"netgen report {report}: " + ", ".join([reason, *problems]))


def check_netlist(cell: str, netlist: Path, kit_cdl: Path, setup_tcl: Path,
                  work_dir: Path) -> str:
    """Compare a characterised netlist with the kit CDL in netgen; return a summary line."""
    netlist   = Path(os.path.abspath(netlist))
    setup_tcl = Path(os.path.abspath(setup_tcl))
    work_dir  = Path(os.path.abspath(work_dir))
    reference = work_dir / f"{cell}.cdl.spice"
    report    = work_dir / f"{cell}.lvs.out"
    log       = work_dir / f"{cell}.lvs.log"

    # Inputs
    netgen = shutil.which("netgen")
    if netgen is None:
        raise GridrailError(f"netgen is not on PATH, so {netlist} cannot be checked")
    if not netlist.is_file():
        raise GridrailError(f"netlist {netlist} of {cell} does not exist")
    if not setup_tcl.is_file():
        raise GridrailError(f"netgen setup file {setup_tcl} does not exist")
    for text in (cell, netlist, setup_tcl, reference, report):
        if _TCL_UNSAFE.search(str(text)):
            raise GridrailError(f"'{text}' holds a character netgen's Tcl arguments cannot carry")
    work_dir.mkdir(parents=True, exist_ok=True)
    reference.write_text(_cdl_for_netgen(cell, kit_cdl))

    # netgen run; a report left from an earlier run must not be read as this one's
    report.unlink(missing_ok=True)
    command = [netgen, "-batch", "lvs", f"{netlist} {cell}", f"{reference} {cell}",
               str(setup_tcl), str(report)]
    try:
        result = subprocess.run(command, cwd=work_dir, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except OSError as error:
        raise GridrailError(f"netgen could not start for {netlist}: {error.strerror}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise GridrailError(
            f"netgen exited with {result.returncode} on {netlist}; report {report}, log {log}"
        )
    if not report.is_file():
        raise GridrailError(f"netgen wrote no report {report} for {netlist}; see {log}")

    # Verdict
    state = read_report(report)
    return f"{cell}: {state.rstrip('.')}, no property errors ({report})"


# ------------------------------------------------------------------
# Whole-library entry points
# ------------------------------------------------------------------

def build_all(cells: list[tuple[str, dict]], kit_spice: Path, out_dir: Path,
              ports: dict[str, list[str]] | None = None) -> list[Path]:
    """Write build/netlists/CELL.spice for every (cell, joins) pair, each
    checked against its described ports where `ports` names the cell."""
    out_dir = Path(out_dir)
    ports   = ports or {}
    return [write_netlist(cell, kit_spice, joins, out_dir / f"{cell}.spice", ports.get(cell))
            for cell, joins in cells]


def check_all(cells: list[str], net_dir: Path, kit_cdl: Path, setup_tcl: Path,
              work_dir: Path) -> list[str]:
    """Check every cell, print one line per cell, and raise on the first failure."""
    net_dir = Path(net_dir)
    checks  = {cell: functools.partial(check_netlist, cell, net_dir / f"{cell}.spice",
                                       kit_cdl, setup_tcl, work_dir)
               for cell in cells}
    return check_each(checks, "cells")

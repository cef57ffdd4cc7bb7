# ------------------------------------------------------------------
# models.py : device model block from the kit's process section
# ------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from pathlib import Path

from gridrail.errors import GridrailError

LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

# The cells use nfet_01v8 and pfet_01v8_hvt alone, and the law's device
# and chain decks add pfet_01v8. These five files hold all three, and
# skipping the rest of the section saves about 9 s of model load per
# ngspice process. A netlist naming any other device stops ngspice with
# an unknown model, which the runner reports.
MODEL_FILES = ("parameters_fet", "parameters_res", "parameters_cap",
               "models_global", "models_fet")

SECTION_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END   = re.compile(r"^\s*\.endl\b\s*(\S*)\s*$", re.IGNORECASE)
INCLUDE       = re.compile(r"""^\s*\.inc\w*\s+("[^"]*"|'[^']*'|\S+)""", re.IGNORECASE)
PARAM         = re.compile(r"^\s*\.param\b", re.IGNORECASE)


# ------------------------------------------------------------------
# Model block
# ------------------------------------------------------------------

@dataclass(frozen=True)
class ModelBlock:
    """Deck lines that load the device models of one process."""
    lines: tuple[str, ...]


def library_path(pdk_root: Path) -> Path:
    path = Path(pdk_root) / LIBRARY
    if not path.is_file():
        raise GridrailError(f"{path}: kit model library not found")
    return path


def model_block(pdk_root: Path, process: str) -> ModelBlock:
    return read_block(library_path(pdk_root), process)


# ------------------------------------------------------------------
# Section reader
# ------------------------------------------------------------------

def _statements(lines: list[str]) -> list[list[str]]:
    """Physical lines grouped so that each '+' line stays with its statement."""
    statements = []
    for line in lines:
        if line.lstrip().startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    return statements


def _section(library: Path, process: str) -> list[str]:
    """Lines between `.lib PROCESS` and its `.endl`."""
    try:
        lines = library.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise GridrailError(f"{library}: kit model library cannot be read: {error}") from None
    where = f"{library}, section {process}"

    # section start
    starts = [number for number, line in enumerate(lines)
              if (match := SECTION_START.match(line)) and match.group(1).lower() == process.lower()]
    if not starts:
        raise GridrailError(f"{where}: no such section")
    if len(starts) > 1:
        raise GridrailError(f"{where}: section defined {len(starts)} times")

    # section end
    body = []
    for line in lines[starts[0] + 1:]:
        end = SECTION_END.match(line)
        if end:
            if end.group(1) and end.group(1).lower() != process.lower():
                raise GridrailError(f"{where}: closed by '.endl {end.group(1)}'")
            return body
        if SECTION_START.match(line):
            raise GridrailError(f"{where}: next section starts before its .endl")
        body.append(line)
    raise GridrailError(f"{where}: no .endl")


def _model_file(name: str) -> str | None:
    """Which of MODEL_FILES an included file is, by its stem.

    A corner suffix after an underscore still counts, as in
    parameters_fet_tt for parameters_fet.
    """
    stem = Path(name).stem
    for wanted in MODEL_FILES:
        if stem == wanted or stem.startswith(wanted + "_"):
            return wanted
    return None


def read_block(library: Path, process: str) -> ModelBlock:
    """The section's .param lines and its five model includes, in section order."""
    library = Path(library)
    where   = f"{library}, section {process}"
    folder  = Path(os.path.abspath(library)).parent

    lines, found = [], {wanted: [] for wanted in MODEL_FILES}
    for statement in _statements(_section(library, process)):
        head = statement[0]

        # parameters as written
        if PARAM.match(head):
            lines.extend(line.rstrip() for line in statement)
            continue

        # chosen includes, with paths from the library's folder
        include = INCLUDE.match(head)
        if include is None:
            continue
        name   = include.group(1).strip("\"'")
        wanted = _model_file(name)
        if wanted is None:
            continue
        path = folder / name
        found[wanted].append(path)
        lines.append(f'.include "{path}"')

    # each file exactly once
    for wanted, paths in found.items():
        if not paths:
            raise GridrailError(f"{where}: no include of {wanted}")
        if len(paths) > 1:
            listed = ", ".join(path.name for path in paths)
            raise GridrailError(f"{where}: {wanted} included {len(paths)} times ({listed})")
        if not paths[0].is_file():
            raise GridrailError(f"{where}: included file {paths[0]} does not exist")
    return ModelBlock(lines=tuple(lines))

# ------------------------------------------------------------------
# checkmap.py : written libraries mapped by Yosys and abc
# ------------------------------------------------------------------

import functools
import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import jinja2

from gridrail.errors import GridrailError
from gridrail.kit import header as kit
from gridrail.kit.cells import LPFLOW_PREFIX
from gridrail.kit.corners import Corner
from gridrail.verdicts import check_each
from gridrail.views.library import library_path

ROOT         = Path(__file__).resolve().parents[2]
TEMPLATE_DIR = ROOT / "templates" / "checkmap"
DESIGN       = ROOT / "tests" / "cases" / "design" / "gridrail_crossing.v"
TOP          = "gridrail_crossing"

# Short on every machine, whatever TMPDIR the caller has.
SHORT_TEMPORARY = "/tmp"

# abc prints these two on every run with the kit's hd library. Its script
# runs scorr on a design without flops, and the kit's full and half adders
# have two outputs each. Any other abc warning fails.
ABC_ALLOWED = (
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
    'ABC: Warning: Detected 9 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").',
)

ABC_RESULTS   = "ABC RESULTS:"
ABC_MAPPED    = re.compile(r"^ABC RESULTS:\s+\S+ cells:\s+(\d+)$")
ABC_LINE      = re.compile(r"^ABC:")
ABC_PROBLEM   = re.compile(r"\b(?:warning|error)\b", re.IGNORECASE)
ASSERTION     = re.compile(r"\bAssertion\b.*\bfailed\b")
YOSYS_WARNING = re.compile(r"^\s*Warning")
YOSYS_ERROR   = re.compile(r"^\s*ERROR\b")

# stat -json prints areas with six decimals, so a sum of n cells is known
# to half a unit in the last place.
AREA_STEP = 1e-6

# Yosys splits script commands on these.
_SCRIPT_UNSAFE = re.compile(r'[\s;#"\'\\]')

_CELL_OPENING = re.compile(r'^[ \t]*cell\s*\(\s*"?(?P<name>[^"\s)]+)"?\s*\)\s*\{',
                           re.MULTILINE)
_BRACE_TOKEN  = re.compile(r'"[^"]*"|/\*.*?\*/|[{}]', re.DOTALL)

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
                                  undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)


# ------------------------------------------------------------------
# Kit library without the characterised cells
# ------------------------------------------------------------------

def _group_end(text: str, start: int, where: str) -> int:
    depth = 0
    for token in _BRACE_TOKEN.finditer(text, start):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return token.end()
    raise GridrailError(f"{where}: group is not closed")


def remove_cells(text: str, names: list[str], path: Path) -> tuple[str, list[str]]:
    """Liberty text with the whole cell groups of the given names cut out, and the cells left."""
    openings = list(_CELL_OPENING.finditer(text))
    spans = []
    for name in names:
        found = [opening for opening in openings if opening["name"] == name]
        if len(found) != 1:
            raise GridrailError(f"{path}: cell {name} stands {len(found)} times, one expected")
        end = _group_end(text, found[0].end() - 1, f"{path}: cell {name}")
        if text.startswith("\n", end):
            end += 1
        spans.append((found[0].start(), end))

    pieces, position = [], 0
    for start, end in sorted(spans):
        pieces.append(text[position:start])
        position = end
    pieces.append(text[position:])
    left = [opening["name"] for opening in openings if opening["name"] not in names]
    return "".join(pieces), left


def write_kit_copy(kit_path: Path, names: list[str], target: Path) -> list[str]:
    """Write the kit library without the named cells; return its other lpflow cells."""
    try:
        text = Path(kit_path).read_text()
    except OSError as error:
        raise GridrailError(f"{kit_path}: cannot be read ({error.strerror})") from error
    kept, left = remove_cells(text, names, kit_path)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(kept)
    return [name for name in left if name.startswith(LPFLOW_PREFIX)]


# ------------------------------------------------------------------
# Written library
# ------------------------------------------------------------------

def written_areas(path: Path) -> dict[str, float]:
    """Area of every cell of a written library, by cell name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GridrailError(f"{path}: written library cannot be read "
                            f"({error.strerror}); run gridrail lib first") from error
    library = kit.parse_group(text, Path(path), 1, "written library")

    areas = {}
    for cell in library.get_groups("cell"):
        name = kit.text_value(cell.args[0]) if cell.args else "(unnamed)"
        values = [item.value for item in cell.attributes if item.name == "area"]
        if len(values) != 1:
            raise GridrailError(f"{path}: cell {name} needs one area, found {len(values)}")
        areas[name] = kit.number_value(values[0], f"{path}: area of cell {name}")
    if not areas:
        raise GridrailError(f"{path}: no cell group in the written library")
    return areas


# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

def _offence(line: str) -> str | None:
    if line in ABC_ALLOWED:
        return None
    if ASSERTION.search(line):
        return "abc assertion"
    if ABC_LINE.match(line) and ABC_PROBLEM.search(line):
        return "abc message outside the two allowed warnings"
    if YOSYS_WARNING.match(line):
        return "Yosys warning"
    if YOSYS_ERROR.match(line):
        return "Yosys error"
    return None


def judge_log(text: str, returncode: int, where: str) -> int:
    """Cells abc mapped, from a Yosys log that passes check-map.

    where names the log in a failure message.
    """
    lines = [line.rstrip() for line in text.splitlines()]
    for line in lines:
        reason = _offence(line)
        if reason:
            raise GridrailError(f"{where}: {reason}: {line.strip()}")
    if returncode != 0:
        last = next((line.strip() for line in reversed(lines) if line.strip()), "(empty log)")
        raise GridrailError(f"{where}: yosys exited with status {returncode}; last line: {last}")
    if not any(line.startswith(ABC_RESULTS) for line in lines):
        raise GridrailError(f"{where}: no '{ABC_RESULTS}' line, so abc mapped nothing")
    return sum(int(match[1]) for match in map(ABC_MAPPED.match, lines) if match)


def judge_areas(written: dict[str, float], folder: Path, top: str, where: str) -> int:
    """Instances of the written cells in the mapped design, each at its written area."""
    instances = 0
    for cell, area in written.items():
        path = Path(folder) / f"{cell}.json"
        try:
            report = json.loads(path.read_text())
            module = report["modules"]["\\" + top]
            count = module["num_cells_by_type"].get(cell, 0)
            total = float(module["area"])
            selected = module["num_cells"]
        except OSError as error:
            raise GridrailError(f"{where}: area report {path} cannot be read "
                                f"({error.strerror})") from error
        except (ValueError, KeyError, TypeError, AttributeError) as error:
            raise GridrailError(f"{where}: area report {path} does not read as "
                                f"stat -json of module {top}") from error

        if count < 1:
            raise GridrailError(f"{where}: cell {cell} of the written library is not "
                                "in the mapped design")
        if selected != count:
            raise GridrailError(f"{where}: area report {path} counts {selected} cells "
                                f"where {count} are {cell}")
        if abs(total - count * area) > AREA_STEP / 2:
            raise GridrailError(f"{where}: {count} {cell} take {total:.6f} um2 in stat "
                                f"-liberty, the written area gives {count * area:.6f} um2")
        instances += count
    return instances


# ------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------

def _script_path(path: Path, what: str) -> str:
    text = str(Path(os.path.abspath(path)))
    if _SCRIPT_UNSAFE.search(text):
        raise GridrailError(f"{what} {text} holds a character a Yosys script cannot carry")
    return text


def check_corner(corner: Corner, build: Path, pdk_root: Path, cells: list[str],
                 design: Path = DESIGN, top: str = TOP) -> str:
    """Map the design with a corner's written library; return its PASS summary."""
    folder  = Path(build) / "checkmap" / corner.name
    library = library_path(build, corner)
    log     = folder / "yosys.log"
    where   = f"log {log}"

    # Inputs
    yosys = shutil.which("yosys")
    if yosys is None:
        raise GridrailError("yosys is not on PATH")
    if not library.is_file():
        raise GridrailError(f"no library {library}; run gridrail lib first")
    if not Path(design).is_file():
        raise GridrailError(f"design {design} does not exist")
    written = written_areas(library)
    foreign = sorted(set(written) - set(cells))
    if foreign:
        raise GridrailError(f"{library} holds {', '.join(foreign)}, "
                            "which the kit copy would hold too")

    # Kit library without the characterised cells
    kit_path = kit.select_liberty("sky130A", corner.process, corner.temperature,
                                  corner.vpwr, pdk_root)
    kit_copy = folder / f"{kit_path.stem}__without_gridrail.lib"
    dont_use = write_kit_copy(kit_path, cells, kit_copy)

    # Script; reports of an earlier run must not be read as this one's
    areas = folder / "area"
    shutil.rmtree(areas, ignore_errors=True)
    areas.mkdir(parents=True)
    log.unlink(missing_ok=True)
    script = folder / "map.ys"
    script.write_text(_environment.get_template("map.ys.j2").render(
        corner   = corner.name,
        library  = _script_path(library, "library"),
        design   = _script_path(design, "design"),
        top      = top,
        kit      = _script_path(kit_copy, "kit copy"),
        dont_use = dont_use,
        cells    = sorted(written),
        areas    = _script_path(areas, "area folder"),
    ))

    # abc hangs, waiting on nothing, where TERM is unset or dumb and TMPDIR
    # is longer than about 45 characters, as a folder inside a deep clone
    # is. Yosys therefore gets a short temporary folder of its own in /tmp.
    with tempfile.TemporaryDirectory(prefix="gridrail-map-", dir=SHORT_TEMPORARY) as temporary:
        environment = dict(os.environ, TMPDIR=temporary)
        try:
            result = subprocess.run([yosys, "-s", str(script.resolve())], cwd=folder,
                                    stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True, env=environment)
        except OSError as error:
            raise GridrailError(f"yosys could not start ({error.strerror})") from error
    log.write_text(result.stdout)

    # Verdict
    mapped = judge_log(result.stdout, result.returncode, where)
    instances = judge_areas(written, areas, top, where)
    return (f"{corner.name}: {instances} instances of {len(written)} written cells at their "
            f"written area, {mapped} cells mapped by abc, {len(dont_use)} other lpflow "
            f"cells dont_use ({log})")


# ------------------------------------------------------------------
# Every corner
# ------------------------------------------------------------------

def check_all(corners: list[Corner], build: Path, pdk_root: Path, cells: list[str]) -> list[str]:
    """Check every corner and print one line each; raise when any failed."""
    checks = {corner.name: functools.partial(check_corner, corner, build, pdk_root, cells)
              for corner in corners}
    return check_each(checks, "corners")

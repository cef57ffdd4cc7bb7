# ------------------------------------------------------------------
# guards.py : the view read beside the kit's Verilog
# ------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.files import replace_files
from gridrail.kit.cells import Cell
from gridrail.results import (LEFT_OUT, CellRecord, Verdict, cell_results_path,
                              cell_results_text, read_corner_results)
from gridrail.views.verilog import render_template, write_view

KIT_VERILOG   = ("sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
                 "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")
TOP           = "gridrail_guard"
REASON        = "left out in a copy of the results for check-specify's guard check"
GUARD_COMMAND = "gridrail check-specify, its guard check on a copy of the results"

# Icarus exits at once on a compile error; a run that hangs is a fault
# of the tools, so each step has a fixed allowance.
STEP_SECONDS = 300


def _run(command: list[str], where: str) -> subprocess.CompletedProcess:
    if shutil.which(command[0]) is None:
        raise GridrailError(f"{where}: {command[0]} not found on PATH")
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=STEP_SECONDS)
    except subprocess.TimeoutExpired:
        raise GridrailError(f"{where}: {command[0]} ran past {STEP_SECONDS} s") from None


def left_out_copy(cells: list[Cell], corner: str, build: Path, work: Path, cell: str) -> Path:
    """The corner's results copied under work, with one cell's verdict left out,
    and the view rendered from that copy."""
    records = read_corner_results(build, corner, [each.name for each in cells])
    texts = {}
    for record in records:
        if record.cell == cell:
            record = CellRecord(record.cell, record.corner, None, None, {}, [],
                                Verdict(LEFT_OUT, REASON))
        texts[cell_results_path(work, corner, record.cell)] = cell_results_text(
            record, "gridrail check-specify")
    replace_files(texts)
    return write_view(cells, corner, work, GUARD_COMMAND)


def bench(cell: Cell) -> str:
    ports = [port for port in cell.verilog_ports if port not in
             {pg_pin.name for pg_pin in cell.pg_pins}]
    outputs = {pin.name for pin in cell.outputs}
    return render_template("guard.v.j2", {
        "top":     TOP,
        "cell":    cell.name,
        "ports":   ports,
        "inputs":  [port for port in ports if port not in outputs],
        "outputs": [port for port in ports if port in outputs]})


# ------------------------------------------------------------------
# Both orders
# ------------------------------------------------------------------

def check_guards(cells: list[Cell], corner: str, build: Path, pdk_root: Path,
                 cell: str) -> None:
    """The view ahead of the kit must stop at a left-out cell, and after it
    must make Icarus refuse the duplicate modules."""
    work  = Path(build) / "check-specify" / corner / "guard"
    shutil.rmtree(work, ignore_errors=True)
    chosen = next((each for each in cells if each.name == cell), None)
    if chosen is None:
        raise GridrailError(f"guard check at {corner}: no cell {cell}")
    view  = left_out_copy(cells, corner, build, work, cell)
    kit   = [str(Path(pdk_root) / path) for path in KIT_VERILOG]
    for path in kit:
        if not Path(path).is_file():
            raise GridrailError(f"guard check at {corner}: no kit Verilog {path}")
    test  = work / "guard.v"
    test.write_text(bench(chosen))
    where = f"guard check at {corner}"

    # view first: the left-out module stands and stops at time 0
    compiled = work / "view_first.vvp"
    result = _run(["iverilog", "-gspecify", "-Ttyp", "-s", TOP, "-o", str(compiled),
                   str(view), *kit, str(test)], where)
    if result.returncode != 0:
        raise GridrailError(f"{where}: the view ahead of the kit's Verilog did not compile: "
                            + _first_error(result))
    result = _run(["vvp", "-n", str(compiled)], where)
    expected = f"{cell} is left out at corner {corner}: {REASON}"
    judge_stop(result.returncode, result.stdout + result.stderr, expected, where)

    # kit first: every module of the view is a duplicate
    result = _run(["iverilog", "-gspecify", "-Ttyp", "-s", TOP, "-o", str(work / "kit_first.vvp"),
                   *kit, str(view), str(test)], where)
    judge_duplicates(result.returncode, result.stdout + result.stderr,
                     [each.name for each in cells], where)


def _first_error(result: subprocess.CompletedProcess) -> str:
    lines = [line for line in (result.stdout + result.stderr).splitlines()
             if "error" in line.lower()]
    return lines[0] if lines else f"exit {result.returncode} with no error line"


def judge_stop(status: int, output: str, expected: str, where: str) -> None:
    """A run that stopped at time 0 with the left-out cell's message."""
    if "gridrail-guard ran past time 0" in output:
        raise GridrailError(f"{where}: the left-out cell did not stop the simulation; the "
                            "kit's model ran in its place")
    if status == 0:
        raise GridrailError(f"{where}: vvp exited 0 without the left-out cell's stop")
    stops = [line for line in output.splitlines() if line.startswith("FATAL")]
    if not any(expected in line for line in stops):
        raise GridrailError(f"{where}: vvp exited {status} without the stop {expected!r}; "
                            f"it printed {output.strip()[:300]!r}")


def judge_duplicates(status: int, output: str, modules: list[str], where: str) -> None:
    """Icarus's refusal of every module that the kit defined first."""
    if status == 0:
        raise GridrailError(f"{where}: Icarus took the view after the kit's Verilog without "
                            "an error; the kit's zero delays would stand")
    missing = [module for module in modules
               if f"Module {module} was already declared" not in output]
    if missing:
        raise GridrailError(f"{where}: Icarus failed without the duplicate-module error of "
                            f"{', '.join(missing)}: {output.strip()[:300]!r}")

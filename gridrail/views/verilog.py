# ------------------------------------------------------------------
# verilog.py : Verilog models with specify at one supply set
# ------------------------------------------------------------------

from pathlib import Path

import jinja2

from gridrail.errors import GridrailError
from gridrail.kit.cells import Cell, verilog_expression
from gridrail.kit.corners import extrapolation_line
from gridrail.results import CellRecord
from gridrail.views.liberty import VOLTAGE_ORDER, number

TEMPLATE_DIR = Path(__file__).resolve().parents[2] / "templates" / "verilog"
VIEW_NAME    = "gridrail_cells.v"
POLARITY     = {"positive_unate": "+", "negative_unate": "-"}

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
                                  undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)


def render_template(name: str, context: dict) -> str:
    """Text of a template of templates/verilog."""
    return _environment.get_template(name).render(context)


def view_path(build: Path, corner: str) -> Path:
    return Path(build) / "views" / corner / VIEW_NAME


def guard(cell: str) -> str:
    """The kit's include guard of a cell's Verilog."""
    return f"{cell.upper()}_V"


def path_delay(value: float) -> str:
    text = number(value)
    return f"{text}:{text}:{text}"


def quoted(text: str) -> str:
    """Text fit for a Verilog string literal."""
    return text.replace("\\", "\\\\").replace('"', '\\"')


def _columns(rows: list[tuple]) -> list[str]:
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip()
            for row in rows]


# ------------------------------------------------------------------
# Modules
# ------------------------------------------------------------------

def _port_list(ports: list[str], width: int) -> list[str]:
    """Ports as the kit lists them, commas in a column, none after the last."""
    return [port.ljust(width) + "," for port in ports[:-1]] + ports[-1:]


def module_context(record: CellRecord, cell: Cell) -> dict:
    pg_names = {pg_pin.name for pg_pin in cell.pg_pins}
    signals  = [port for port in cell.verilog_ports if port not in pg_names]
    powers   = [port for port in cell.verilog_ports if port in pg_names]
    width    = max(len(port) for port in cell.verilog_ports)
    outputs  = {pin.name for pin in cell.outputs}
    module = {
        "name":               cell.name,
        "guard":              guard(cell.name),
        "signals":            _port_list(signals, width),
        "powers":             _port_list(powers, width),
        "declarations":       [("output" if port in outputs else "input ", port.ljust(width))
                               for port in signals],
        "power_declarations": [port.ljust(width) for port in powers],
        "stop":               None,
        "assigns":            [],
        "paths":              [],
    }
    if not record.verdict.written:
        module["stop"] = quoted(f"{cell.name} is left out at corner {record.corner.name}: "
                                f"{record.verdict.reason}")
        return module

    module["assigns"] = [(pin.name, verilog_expression(pin.function)) for pin in cell.outputs]
    for arc in record.written_arcs:
        if arc.sense not in POLARITY:
            raise GridrailError(f"{cell.name} {arc.label}: no Verilog polarity for {arc.sense}")
        module["paths"].append({"related":  arc.related,
                                "polarity": POLARITY[arc.sense],
                                "output":   arc.output,
                                "rise":     path_delay(arc.reference_delay("rise")),
                                "fall":     path_delay(arc.reference_delay("fall"))})
    return module


# ------------------------------------------------------------------
# File
# ------------------------------------------------------------------

def render(records: list[CellRecord], cells: dict[str, Cell], command: str) -> str:
    """Models of every cell of one corner's results, in the order given,
    their header naming the command that wrote them."""
    if not records:
        raise GridrailError("no cell results to render")
    corner = records[0].corner
    for record in records:
        if record.corner != corner:
            raise GridrailError(f"{record.cell}: results of {record.corner.name} cannot share "
                                f"a view with those of {corner.name}")
        if record.cell not in cells:
            raise GridrailError(f"{record.cell}: no cell description")

    # reference points of the written arcs
    points = [("cell", "arc", "edge", "slew (ns)", "load (pF)", "delay (ns)")]
    for record in records:
        for arc in record.written_arcs:
            for edge in ("rise", "fall"):
                slew, load = arc.reference
                points.append((record.cell, arc.label, edge, number(slew), number(load),
                               number(arc.reference_delay(edge))))

    # parts left out
    left_cells = [(record.cell, record.verdict.reason) for record in records
                  if not record.verdict.written]
    left_arcs  = [(record.cell, arc.label, arc.verdict.reason) for record in records
                  for arc in record.left_out_arcs]

    context = {
        "command":        command,
        "corner":         corner,
        "rails":          [(name, corner.rails[name]) for name in VOLTAGE_ORDER],
        "extrapolation":  (extrapolation_line(corner.temperature) if corner.extrapolated
                           else ""),
        "points":         _columns(points) if len(points) > 1 else [],
        "left_out_cells": _columns(left_cells) if left_cells else [],
        "left_out_arcs":  _columns(left_arcs) if left_arcs else [],
        "modules":        [module_context(record, cells[record.cell]) for record in records],
    }
    return render_template("cells.v.j2", context)


# ------------------------------------------------------------------
# Views of a corner
# ------------------------------------------------------------------

def write_view(cells: list[Cell], corner: str, build: Path, command: str) -> Path:
    """The corner's view from its results, whose files must all be there."""
    from gridrail.files import replace_files
    from gridrail.results import read_corner_results

    records = read_corner_results(build, corner, [cell.name for cell in cells])
    target = view_path(build, corner)
    replace_files({target: render(records, {cell.name: cell for cell in cells}, command)})
    return target

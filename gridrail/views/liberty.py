# ------------------------------------------------------------------
# liberty.py : Liberty writer, one rail a supply
# ------------------------------------------------------------------

from pathlib import Path

import jinja2

from gridrail.errors import GridrailError
from gridrail.kit.cells import KIT_PREFIX, Cell
from gridrail.kit.corners import Corner, models_range
from gridrail.kit.header import THRESHOLDS
from gridrail.results import CellRecord

TEMPLATE_DIR = Path(__file__).resolve().parents[2] / "templates" / "liberty"

VOLTAGE_ORDER = ("VPWR", "VGND", "VPB", "VNB", "LOWLVPWR", "VPWRIN", "KAPWR")


# ------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------

def number(value: float) -> str:
    """A Liberty number: seven decimals, trailing zeros dropped."""
    text = f"{float(value):.7f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def numbers(values) -> str:
    return ", ".join(number(value) for value in values)


def _value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return number(value)
    return f'"{value}"'


_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
                                  undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)
_environment.filters["number"] = number
_environment.filters["numbers"] = numbers


# ------------------------------------------------------------------
# Cell context
# ------------------------------------------------------------------

def _attribute_lines(attributes: dict) -> list[str]:
    lines = []
    for name, value in attributes.items():
        if isinstance(value, list):
            lines.append(f"{name} ({numbers(value)})")
        else:
            lines.append(f"{name} : {_value(value)}")
    return lines


def cell_context(record: CellRecord, cell: Cell) -> dict:
    inputs = []
    for pin in cell.inputs:
        rise = record.capacitance[pin.name]["rise"]
        fall = record.capacitance[pin.name]["fall"]
        slews = [value for arc in record.arcs if arc.related == pin.name
                 for table in arc.edges.values() for value in table.index_1]
        inputs.append({
            "name":               pin.name,
            "related_power_pin":  pin.related_power_pin,
            "related_ground_pin": pin.related_ground_pin,
            "capacitance":        0.5 * (rise + fall),
            "rise_capacitance":   rise,
            "fall_capacitance":   fall,
            "max_transition":     max(slews),
            "attributes":         [(name, _value(value)) for name, value in pin.attributes.items()],
        })

    outputs = []
    for pin in cell.outputs:
        timings, loads = [], []
        for arc in record.written_arcs:
            if arc.output != pin.name:
                continue
            tables = []
            for edge in ("rise", "fall"):
                table = arc.edges[edge]
                loads.extend(table.index_2)
                for quantity, table_name in (("delay", f"cell_{edge}"),
                                             ("transition", f"{edge}_transition")):
                    tables.append({"name": table_name, "index_1": table.index_1,
                                   "index_2": table.index_2, "rows": getattr(table, quantity)})
            tables.sort(key=lambda table: table["name"])
            timings.append({"related_pin": arc.related, "timing_sense": arc.sense,
                            "tables": tables})
        loads = loads or [value for arc in record.arcs
                          for table in arc.edges.values() for value in table.index_2]
        outputs.append({
            "name":                pin.name,
            "function":            pin.function,
            "power_down_function": pin.power_down_function,
            "related_power_pin":   pin.related_power_pin,
            "related_ground_pin":  pin.related_ground_pin,
            "max_capacitance":     max(loads),
            "timings":             timings,
        })

    return {
        "name":       cell.name,
        "area":       record.area,
        "footprint":  cell.footprint,
        "attributes": _attribute_lines(cell.attributes),
        "pg_pins":    cell.pg_pins,
        "inputs":     inputs,
        "outputs":    outputs,
    }


# ------------------------------------------------------------------
# Table templates
# ------------------------------------------------------------------

# abc asserts when a table's index length differs from its template's,
# so every table shape gets a template of its own, named as the kit
# names del_1_7_7: rows of input slew, then columns of load.
TEMPLATE_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


def template_name(rows: int, columns: int) -> str:
    return f"del_1_{rows}_{columns}"


def table_template(table: dict) -> str:
    return template_name(len(table["index_1"]), len(table["index_2"]))


def table_shapes(cells: list[dict]) -> list[tuple[int, int]]:
    """Rows and columns of every table shape in the cells, smallest first."""
    shapes = {(len(table["index_1"]), len(table["index_2"]))
              for cell in cells for pin in cell["outputs"]
              for timing in pin["timings"] for table in timing["tables"]}
    return sorted(shapes)


_environment.filters["template"] = table_template


# ------------------------------------------------------------------
# Library
# ------------------------------------------------------------------

# OpenSTA warns when two files it reads share a library name, so a
# per-cell file adds the cell's short name. Neither a corner nor a short
# name holds a double underscore, so each one parts two fields.
def library_name(corner: Corner, cell: str | None = None) -> str:
    if cell is None:
        return f"gridrail__{corner.name}"
    return f"gridrail__{corner.name}__{cell.removeprefix(KIT_PREFIX)}"


def render(records: list[CellRecord], cells: dict[str, Cell], name: str | None = None) -> str:
    """Library text of the written cells of one corner's results, under the
    corner's library name unless `name` gives another."""
    if not records:
        raise GridrailError("no cell results to render")
    corner, header = records[0].corner, records[0].header
    for record in records:
        if not record.verdict.written:
            raise GridrailError(f"{record.cell} is left out at {record.corner.name}; "
                                "it has no Liberty")
        if record.corner != corner or record.header != header:
            raise GridrailError(f"{record.cell}: results of {record.corner.name} from "
                                f"{record.header.path} cannot share a library with those of "
                                f"{corner.name} from {header.path}")
        if record.cell not in cells:
            raise GridrailError(f"{record.cell}: no cell description")

    contexts = [cell_context(record, cells[record.cell]) for record in records]
    voltages = [(name, corner.rails[name]) for name in VOLTAGE_ORDER]
    context = {
        "library":     name or library_name(corner),
        "corner":      corner,
        "models":      models_range(),
        "header":      header,
        "header_file": Path(header.path).name,
        "thresholds":  [(name, getattr(header, name)) for name in THRESHOLDS],
        "voltages":    voltages,
        "waveform":    header.driver_waveform,
        "variables":   TEMPLATE_VARIABLES,
        "templates":   [(template_name(rows, columns), rows, columns)
                        for rows, columns in table_shapes(contexts)],
        "cells":       contexts,
    }
    return _environment.get_template("library.lib.j2").render(context)

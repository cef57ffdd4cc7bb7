# ------------------------------------------------------------------
# report.py : the fit report, from the law results
# ------------------------------------------------------------------

import math
from pathlib import Path

from gridrail.checklaw import GATED, read_floors
from gridrail.errors import GridrailError
from gridrail.files import replace_files
from gridrail.fits import SLACK_V, at_or_above
from gridrail.results import (fit_path, read_fit, read_prediction, read_run, read_sweep,
                              sweep_path)

DEVICES     = ("device_nfet_01v8", "device_pfet_01v8", "device_pfet_01v8_hvt")
CHAIN       = ("chain_tphl", "chain_tplh", "chain_tpavg")
PREDICTIONS = (("prediction_chain_tphl", "tPHL"), ("prediction_chain_tplh", "tPLH"))

# Upper edges of the error bins in percent; the last bin is open.
BIN_EDGES = (0.5, 1.0, 2.0, 3.0, 4.0, 5.0)

# The study's own finding on its chain (section V B).
STUDY_FINDING = ("The study found its prediction under 10% between the extremes of its "
                 "supply range, with 46.12% near threshold and 33.10% near 3 V "
                 "(Verification of the Alpha-Power Law by a CMOS Inverter Chain, section V B).")


# ------------------------------------------------------------------
# Histograms
# ------------------------------------------------------------------

def bin_labels() -> list[str]:
    lower = (0.0,) + BIN_EDGES
    labels = [f"{low:g} to {high:g}%" for low, high in zip(lower, BIN_EDGES)]
    return labels + [f"over {BIN_EDGES[-1]:g}%"]


def histogram(errors: list[float]) -> list[int]:
    """Counts of relative errors per bin; a value on an edge falls in the lower bin."""
    counts = [0] * (len(BIN_EDGES) + 1)
    for error in errors:
        if not math.isfinite(error):
            raise GridrailError(f"error {error!r} cannot be binned")
        percent = 100.0 * abs(error)
        place = next((number for number, edge in enumerate(BIN_EDGES) if percent <= edge),
                     len(BIN_EDGES))
        counts[place] += 1
    return counts


# ------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------

def table(header: list[str], rows: list[list[str]]) -> str:
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]

    def line(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) \
            + " |"
    rule = "|" + "|".join("-" * (width + 2) for width in widths) + "|"
    return "\n".join([line(header), rule] + [line(row) for row in rows]) + "\n"


def volts(value) -> str:
    return "none" if value is None else f"{value:.2f}"


def percent(error: float) -> str:
    return f"{100.0 * error:+.2f}"


def span(ends) -> str:
    return "none" if ends is None else f"{ends[0]:.2f} to {ends[1]:.2f}"


def ns(seconds) -> str:
    return "did not switch" if seconds is None else f"{seconds * 1e9:.2f}"


def short(name: str) -> str:
    return name.split("_", 1)[1]


# ------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------

def _in_range(fit, floor: float) -> list:
    return [row for row in fit.held_out if at_or_above(row.x, floor)]


def _summary_rows(fits: dict, floors: dict) -> list[list[str]]:
    rows = []
    for name, fit in fits.items():
        judged = _in_range(fit, floors[name])
        worst = max(judged, key=lambda row: abs(row.error), default=None)
        rows.append([short(name) if name.startswith("device") else name.split("_")[1],
                     f"{fit.parameters['K']:.5g}", f"{fit.parameters['Vth']:.4f}",
                     f"{fit.parameters['alpha']:.4f}",
                     f"{fit.top:.2f} to {fit.first_floor:.2f}", volts(fit.growth_floor),
                     volts(floors[name]), str(len(judged)),
                     "none" if worst is None else f"{100 * abs(worst.error):.2f} at {worst.x:g}"])
    return rows


def _error_rows(fits: dict, floors: dict) -> list[list[str]]:
    """Held-out errors in percent, one row a point, one column a law.

    Below a law's committed floor the error stands in parentheses.
    """
    # points where no law has a value above zero are left out
    xs = sorted({row.x for fit in fits.values() for row in fit.held_out if row.fitted > 0.0},
                reverse=True)
    rows = []
    for x in xs:
        cells = [f"{x:.2f}"]
        for name, fit in fits.items():
            row = next((row for row in fit.held_out if math.isclose(row.x, x, abs_tol=SLACK_V)),
                       None)
            if row is None:
                cells.append("")
            elif at_or_above(row.x, floors[name]):
                cells.append(percent(row.error))
            else:
                cells.append(f"({percent(row.error)})")
        rows.append(cells)
    return rows


def _law_tables(fits: dict, floors: dict, noun: str, axis: str, columns: list[str]) -> str:
    """A law's summary table, then the held-out error of every point."""
    summary = table([noun, "K", "Vth (V)", "alpha", "first window (V)", "growth floor (V)",
                     "committed floor (V)", "held-out points", "worst error (%)"],
                    _summary_rows(fits, floors))
    errors = table([axis] + columns, _error_rows(fits, floors))
    return (f"{summary}\nThe held-out error of every point follows, in %. An error in "
            f"parentheses lies below that {noun}'s committed floor and is not judged.\n\n"
            f"{errors}")


def render(folder: Path, floors_path: Path) -> str:
    folder = Path(folder)
    floors = read_floors(floors_path)
    missing = [name for name in GATED if name not in floors]
    if missing:
        raise GridrailError(f"{floors_path}: no floor of {', '.join(missing)}")
    run = read_run(folder / "run.json")
    devices = {name: read_fit(fit_path(folder, name)) for name in DEVICES}
    chain = {name: read_fit(fit_path(folder, name)) for name in CHAIN}
    sweeps = {name: read_sweep(sweep_path(folder, name)) for name in DEVICES + CHAIN}
    predictions = {name: read_prediction(fit_path(folder, name)) for name, _ in PREDICTIONS}
    device_conditions = sweeps[DEVICES[0]].conditions
    chain_conditions = sweeps[CHAIN[0]].conditions

    parts = []
    add = parts.append
    add("# gridrail fit report\n\n")
    add("This file is generated. `make law` writes it with `gridrail fit-report` "
        "(gridrail/report.py) from the sweeps and fits in build/results/law and the "
        "committed floors in law/floors.toml. Edit the generator, not this file.\n\n")

    # run
    add("## 1. Run\n\n")
    add("Every figure below comes from the run that this table describes.\n\n")
    seconds = run["seconds"]
    add(table(["item", "value"], [
        ["command", f"`{run['command']}`"],
        ["cores", str(run["cores"])],
        ["simulator", run["ngspice"]],
        ["models", f"sky130A, section {device_conditions['process']}, "
                   f"{device_conditions['temperature']:g} C"],
        ["decks", ", ".join(f"{count} {kind}" for kind, count in run["decks"].items())],
        ["ngspice runs", str(run["ngspice_runs"])],
        ["results read from build/cache", str(run["cached"])],
        ["wall time of the device sweeps", f"{seconds['devices']:.1f} s"],
        ["wall time of the chain sweep", f"{seconds['chain']:.1f} s"],
    ]))
    add("\nEach law is fitted by the rule of architecture section 6. Training and held-out "
        "points alternate from the top of the axis. The first window runs from 2.00 V down "
        "to 1.50 V and grows one training point at a time while every training residual "
        "stays within half the bound. check-law refits each law down to its committed floor "
        "and holds every held-out point there to the bound, 5% of Id for the devices and "
        "5% or 2 ps for the delays.\n\n")

    # devices
    add("## 2. Device fits\n\n")
    add(f"Each device is swept in Vgs at Vds {device_conditions['Vds']:g} V, W "
        f"{device_conditions['W']:g} um and L {device_conditions['L']:g} um. The table gives "
        "the law Id = K (Vgs - Vth)^alpha of each, with Id in A and the floors and the worst "
        "held-out error (in %, at Vgs in V) inside the committed floor.\n\n")
    add(_law_tables(devices, floors, "device", "Vgs (V)",
                    [short(name) for name in DEVICES]))

    # chain
    add("\n## 3. Inverter chain\n\n")
    add(f"The chain has {chain_conditions['stages']} stages of an inverter of nfet_01v8 and "
        f"pfet_01v8, each loaded with {chain_conditions['load_pF']:g} pF, as in the study "
        "(Verification of the Alpha-Power Law by a CMOS Inverter Chain, section V B). tPHL "
        "and tPLH are taken at the third stage from its input's 50% to its output's 50%, and "
        "tPAVG is their mean. The table gives the study's Table 1 columns for sky130, in ns.\n\n")
    rows = []
    by_x = {name: {point.x: point.value for point in sweeps[name].points} for name in CHAIN}
    for point in sweeps["chain_tphl"].points:
        rows.append([f"{point.x:.2f}"] + [ns(by_x[name].get(point.x)) for name in CHAIN])
    add(table(["VDD (V)", "tPHL (ns)", "tPLH (ns)", "tPAVG (ns)"], rows))
    dead = [sweeps[name].highest_not_switching for name in ("chain_tphl", "chain_tplh")]
    dead = [value for value in dead if value is not None]
    if dead:
        add(f"\nThe chain did not switch at {max(dead):.2f} V and below where so marked.\n")
    else:
        add("\nThe chain switched at every point of the sweep.\n")

    # chain laws
    add("\n## 4. Chain laws\n\n")
    add("Each delay is fitted as K V / (V - Vth)^alpha with all three parameters free, with "
        "the delay in s. The table gives each law with its floors and the worst held-out "
        "error (in %, at VDD in V) inside the committed floor.\n\n")
    add(_law_tables(chain, floors, "delay", "VDD (V)", ["tPHL", "tPLH", "tPAVG"]))

    # study prediction
    add("\n## 5. Study prediction\n\n")
    add("As the study does, tPHL is predicted from the NMOS device fit and tPLH from the PMOS "
        "device fit, with Vth and alpha of the device and K alone fitted to the chain's "
        "training points from 2.00 V to 1.50 V. The table gives each prediction and the "
        "widest range of VDD in which every point stays within 5% and within 10%.\n\n")
    rows = []
    for name, label in PREDICTIONS:
        prediction = predictions[name]
        window = [point for point in prediction.points if point.x >= prediction.first_floor]
        worst_top = max(abs(point.error) for point in window)
        rows.append([label, short(prediction.device), f"{prediction.parameters['K']:.5g}",
                     f"{prediction.parameters['Vth']:.4f}",
                     f"{prediction.parameters['alpha']:.4f}",
                     f"{100 * worst_top:.2f}", span(prediction.range_5),
                     span(prediction.range_10)])
    add(table(["delay", "device fit", "K", "Vth (V)", "alpha", "worst error 2.00 to 1.50 V (%)",
               "within 5% (V)", "within 10% (V)"], rows))
    add("\nThe error of every point follows, in %.\n\n")
    xs = sorted({point.x for name, _ in PREDICTIONS for point in predictions[name].points},
                reverse=True)
    rows = []
    for x in xs:
        cells = [f"{x:.2f}"]
        for name, _ in PREDICTIONS:
            point = next((point for point in predictions[name].points
                          if math.isclose(point.x, x, abs_tol=SLACK_V)), None)
            cells.append("" if point is None else percent(point.error))
        rows.append(cells)
    add(table(["VDD (V)", "tPHL", "tPLH"], rows))
    worst = {label: max(abs(point.error) for point in predictions[name].points
                        if point.x >= predictions[name].first_floor)
             for name, label in PREDICTIONS}
    add(f"\n{STUDY_FINDING} On sky130 the prediction already misses the 5% bound inside its "
        f"own first window, by {100 * worst['tPHL']:.2f}% for tPHL and "
        f"{100 * worst['tPLH']:.2f}% for tPLH, so it is reported and not gated. The "
        "architecture document, section 6, step 4, gives the cause. Each stage's input edge "
        "is the previous stage's output, driven by the other device, so one device's law does "
        "not fix the stage's delay. The chain laws of section 4 fit the chain's own sweep "
        "and are gated.\n")

    # histograms
    add("\n## 6. Error histograms\n\n")
    add("The table counts the held-out points of each class inside the committed floors by "
        "their error against the written law. A value on a bin's upper edge counts in that "
        "bin.\n\n")
    classes = {"devices": devices, "chain": chain}
    counts = {label: histogram([row.error for name, fit in fits.items()
                                for row in _in_range(fit, floors[name])])
              for label, fits in classes.items()}
    rows = [[label] + [str(count) for count in counts[label]] for label in classes]
    add(table(["class"] + bin_labels(), rows))
    return "".join(parts)


def write_report(folder: Path, floors_path: Path, target: Path) -> None:
    replace_files({Path(target): render(folder, floors_path)})

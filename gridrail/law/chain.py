# ------------------------------------------------------------------
# chain.py : five-stage inverter chain swept over VDD
# ------------------------------------------------------------------

import logging
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.kit.models import ModelBlock, model_block
from gridrail.law.fits import grow, law_fit, predict
from gridrail.measure.decks import RETRIES, STRETCH, render_deck
from gridrail.measure.runner import Deck, run_decks
from gridrail.results import Fit, Prediction, Sweep, SweepPoint

PROCESS        = "tt"
TEMPERATURE_C  = 25.0
STAGES         = 5
MEASURED_STAGE = 3
LOAD_PF        = 10.0
WIDTH_UM       = 1.0
LENGTH_UM      = 0.15

# Supply axis in hundredths of a volt, top first.
TOP_CV    = 200
BOTTOM_CV = 50
STEP_CV   = 5

# Chain input edge, the same at every VDD. Stage 3 sees the edge that
# stage 2 drives, so this ideal ramp does not shape the measured delay.
EDGE_START_S = 1e-9
EDGE_RAMP_S  = 1e-9

# tPHL is about 41 ns at 2.00 V, so the first point stops near 24 times it.
# Every later point stops at STOP_PER_DELAY times the larger delay of
# the nearest point above at which both edges switched.
FIRST_STOP_S   = 1e-6
STOP_PER_DELAY = 20
STEPS_PER_RUN  = 2000

# One point per chain input edge, in deck order.
EDGES      = ("tphl", "tplh")
INPUT_EDGE = {"tphl": "rise", "tplh": "fall"}
QUANTITY   = {"tphl": "tPHL", "tplh": "tPLH", "tpavg": "tPAVG"}

GENERATOR = "gridrail/law/chain.py with templates/decks/chain.sp.j2"

CONDITIONS = {
    "process":         PROCESS,
    "temperature":     TEMPERATURE_C,
    "stages":          STAGES,
    "measured_stage":  MEASURED_STAGE,
    "load_pF":         LOAD_PF,
    "nfet_01v8_W_um":  WIDTH_UM,
    "nfet_01v8_L_um":  LENGTH_UM,
    "pfet_01v8_W_um":  WIDTH_UM,
    "pfet_01v8_L_um":  LENGTH_UM,
}

# Progress lines go to the gridrail logger unless a callback is given.
PROGRESS = logging.getLogger(__name__)

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def supply_points() -> list[float]:
    return [centivolts / 100 for centivolts in range(TOP_CV, BOTTOM_CV - 1, -STEP_CV)]


def _flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def stage_edges(input_edge: str) -> tuple[str, str]:
    """Edges at the measured stage's input and output for an edge at the chain input."""
    edge = input_edge
    for _ in range(MEASURED_STAGE - 1):
        edge = _flip(edge)
    return edge, _flip(edge)


def deck_name(vdd: float, retry: int = 0) -> str:
    name = f"chain/{PROCESS}_{TEMPERATURE_C:03.0f}C/vdd_{vdd:.2f}".replace(".", "v")
    return name + (f"/retry{retry}" if retry else "")


def chain_deck(vdd: float, stop: float, models: ModelBlock, retry: int = 0,
               edges: tuple[str, ...] = EDGES) -> Deck:
    """Deck of the chain at one VDD, one point per edge in `edges`.

    Each point starts from its own operating point. `delay` may fail and
    comes back as None; `final`, stage 3's output level just before the
    stop time, tells a slow output from a wrong one.
    """
    if not edges or any(edge not in EDGES for edge in edges):
        raise GridrailError(f"chain deck at VDD {vdd:.2f} V: edges {edges!r} must be "
                            f"some of {', '.join(EDGES)}")
    if not stop > 0:
        raise GridrailError(f"chain deck at VDD {vdd:.2f} V: stop time {stop!r} s is not positive")

    # points
    points = []
    for edge in edges:
        input_edge = INPUT_EDGE[edge]
        trig, targ = stage_edges(input_edge)
        start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
        points.append({"quantity": QUANTITY[edge], "edge": input_edge, "v0": start, "v1": end,
                       "trig": trig, "targ": targ})

    title = f"* gridrail inverter chain, VDD {vdd:.2f} V, {PROCESS} {TEMPERATURE_C:g} C"
    if retry:
        title += f", retry {retry}"
    context = {
        "title":       title,
        "models":      models.lines,
        "process":     PROCESS,
        "temperature": f"{TEMPERATURE_C:g}",
        "vdd":         vdd,
        "half":        vdd / 2,
        "start":       EDGE_START_S,
        "ramp":        EDGE_RAMP_S,
        "width":       f"{WIDTH_UM:g}",
        "length":      f"{LENGTH_UM:g}",
        "stages":      STAGES,
        "measured":    MEASURED_STAGE,
        "load":        f"{LOAD_PF:g}",
        "stop":        stop,
        "step":        stop / STEPS_PER_RUN,
        "points":      points,
    }
    text = render_deck("chain.sp.j2", context)
    return Deck(name=deck_name(vdd, retry), text=text, measures=("delay", "final"),
                points=len(points), may_fail=("delay",))


# ------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------

def crossed(edge: str, vdd: float, row: dict, where: str) -> bool:
    """Whether a point measured; False when stage 3's output was still on its way.

    A failed delay whose output had already passed 50% of VDD at the
    stop time is a fault of the chain or the deck, and stops gridrail.
    """
    half = vdd / 2
    if row["delay"] is not None:
        if not row["delay"] > 0:
            raise GridrailError(f"{where}: {QUANTITY[edge]} of {row['delay']:.4e} s is not "
                                "positive")
        return True

    # output level at the stop time
    falling = stage_edges(INPUT_EDGE[edge])[1] == "fall"
    short   = row["final"] > half if falling else row["final"] < half
    if not short:
        raise GridrailError(f"{where}: {QUANTITY[edge]} failed although stage {MEASURED_STAGE}'s "
                            f"output reached {row['final']:.4f} V, past {half:.4f} V")
    return False


def progress_line(vdd: float, number: int, total: int, retry: int, cached: bool) -> str:
    run    = f"retry {retry}" if retry else "first run"
    source = "cache" if cached else "ngspice"
    return (f"chain, point {number:{len(str(total))}d} of {total}, VDD {vdd:.2f} V, "
            f"{run}, {source}")


def measure_point(vdd: float, stop: float, models: ModelBlock, jobs: int, build_dir: Path,
                  report) -> dict:
    """Delay of each edge at one VDD, None where its output never crossed.

    An edge whose output had not crossed runs again, alone if the other
    edge measured, with the stop time STRETCH times longer, RETRIES
    times at most. report(retry, cached) is called once per deck.
    """
    values  = dict.fromkeys(EDGES)
    waiting = EDGES
    for retry in range(RETRIES + 1):
        def finished(done, total, run, cached, retry=retry):
            report(retry, cached)
        deck = chain_deck(vdd, stop * STRETCH ** retry, models, retry, waiting)
        rows = run_decks([deck], jobs, build_dir, progress=finished)[0]

        # judge each point
        still = []
        for position, (edge, row) in enumerate(zip(waiting, rows)):
            where = f"deck {deck.name}, point {position} ({QUANTITY[edge]})"
            if crossed(edge, vdd, row, where):
                values[edge] = row["delay"]
            else:
                still.append(edge)
        waiting = tuple(still)
        if not waiting:
            break
    return values


def sweep_chain(pdk_root: Path, build_dir: Path, jobs: int, progress=None) -> dict[str, Sweep]:
    """tPHL, tPLH and tPAVG of the chain from 2.00 V down to 0.50 V.

    progress(line, cached), when given, takes one line per finished
    deck; otherwise the lines go to the gridrail logger.
    """
    models   = model_block(pdk_root, PROCESS)
    supplies = supply_points()
    emit     = progress if progress is not None else lambda line, cached: PROGRESS.info(line)
    measured = []
    basis    = None

    # Points run one after another, top down, because each stop time
    # comes from the delay at a point above.
    for number, vdd in enumerate(supplies, start=1):
        stop = FIRST_STOP_S if basis is None else STOP_PER_DELAY * basis

        def report(retry, cached, vdd=vdd, number=number):
            emit(progress_line(vdd, number, len(supplies), retry, cached), cached)
        values = measure_point(vdd, stop, models, jobs, build_dir, report)
        measured.append(values)

        # basis of the stop times below
        if all(values[edge] is not None for edge in EDGES):
            basis = max(values.values())

    return sweeps_of(supplies, measured)


def sweeps_of(supplies: list[float], measured: list[dict]) -> dict[str, Sweep]:
    def sweep(key, values):
        return Sweep(name=f"chain_{key}", quantity=QUANTITY[key], axis="VDD", unit="s",
                     conditions=dict(CONDITIONS),
                     points=[SweepPoint(x=vdd, value=value)
                             for vdd, value in zip(supplies, values)])

    average = [None if None in (row["tphl"], row["tplh"]) else (row["tphl"] + row["tplh"]) / 2
               for row in measured]
    return {"tphl":  sweep("tphl", [row["tphl"] for row in measured]),
            "tplh":  sweep("tplh", [row["tplh"] for row in measured]),
            "tpavg": sweep("tpavg", average)}


# ------------------------------------------------------------------
# Laws
# ------------------------------------------------------------------

def fit_chain(sweeps: dict[str, Sweep]) -> dict[str, Fit]:
    """t = K V / (V - Vth)^alpha of each delay, all three parameters free."""
    return {key: law_fit(sweep, "delay", grow(sweep, "delay")) for key, sweep in sweeps.items()}


# The study predicts each edge from the device that drives it.
PREDICTED_FROM = {"tphl": "nfet_01v8", "tplh": "pfet_01v8"}


def predict_chain(sweeps: dict[str, Sweep], device_fits: dict[str, Fit]) -> dict[str, Prediction]:
    return {key: predict(sweeps[key], f"device_{device}", device_fits[device].parameters)
            for key, device in PREDICTED_FROM.items()}

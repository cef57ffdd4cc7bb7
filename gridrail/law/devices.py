# ------------------------------------------------------------------
# devices.py : drain current sweeps of the kit's FETs
# ------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from gridrail.errors import GridrailError
from gridrail.kit.models import ModelBlock, model_block
from gridrail.law.fits import grow, law_fit
from gridrail.measure.decks import render_deck
from gridrail.measure.runner import Deck, run_decks
from gridrail.results import Fit, Sweep, SweepPoint

GENERATOR = "gridrail/law/devices.py with templates/decks/device.sp.j2"


# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """One FET of the kit at the size of the sweeps, W and L in um."""
    name:     str
    kit_name: str
    polarity: str
    width:    float
    length:   float

    @property
    def sign(self) -> int:
        """Sign of Vgs and Vds that turns the device on."""
        return 1 if self.polarity == "nmos" else -1


# The table below gives the three swept devices, each one finger.
DEVICES = {device.name: device for device in (
    Device("nfet_01v8",     "sky130_fd_pr__nfet_01v8",     "nmos", 1.0, 0.15),
    Device("pfet_01v8",     "sky130_fd_pr__pfet_01v8",     "pmos", 1.0, 0.15),
    Device("pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", "pmos", 1.0, 0.15),
)}

# Sweep conditions are magnitudes, and each deck gives them the device's sign.
# The gate grid is in whole millivolts, so that every grid value is the
# nearest float to its decimal.
PROCESS      = "tt"
TEMPERATURE  = 25.0
DRAIN_VOLTS  = 0.90
GATE_TOP_MV  = 2000
GATE_STEP_MV = 10
POINTS       = GATE_TOP_MV // GATE_STEP_MV + 1

# The deck prints twelve significant digits, and every printed gate
# voltage of the three decks fell on its grid value to that resolution.
# 1e-9 V is a thousand times the resolution and ten million times below
# the step, so a lost, repeated or shifted row cannot pass.
GATE_TOLERANCE = 1e-9


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def _device(name: str) -> Device:
    if name not in DEVICES:
        raise GridrailError(f"device {name!r} is not one of {', '.join(DEVICES)}")
    return DEVICES[name]


def deck_name(device: str) -> str:
    return f"devices/{_device(device).name}"


def device_deck(device: str, models: ModelBlock, temperature: float = TEMPERATURE) -> Deck:
    """Sweep deck of a device in DEVICES, with `models` of section PROCESS."""
    device = _device(device)
    title  = (f"* gridrail {device.kit_name} Id against Vgs, W {device.width:g} um "
              f"L {device.length:g} um, {PROCESS} {temperature:g} C, "
              f"Vds {device.sign * DRAIN_VOLTS:+.2f} V")
    text = render_deck("device.sp.j2", dict(
        title       = title,
        process     = PROCESS,
        models      = models.lines,
        temperature = temperature,
        drain       = device.sign * DRAIN_VOLTS,
        kit_name    = device.kit_name,
        width       = device.width,
        length      = device.length,
        gate_stop   = device.sign * GATE_TOP_MV / 1000,
        gate_step   = device.sign * GATE_STEP_MV / 1000))
    return Deck(name=deck_name(device.name), text=text, measures=("vgs", "id"), points=POINTS)


# ------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------

def device_sweep(device: str, rows: list[dict], temperature: float = TEMPERATURE) -> Sweep:
    """Sweep of |Id| from the rows of a device deck, top of the axis first.

    Row n must hold the gate at n steps of GATE_STEP_MV on the device's side
    of zero, and a current that flows the way the device conducts.
    """
    device = _device(device)
    where  = f"deck {deck_name(device.name)}"

    # point count
    if len(rows) != POINTS:
        raise GridrailError(f"{where}: {len(rows)} points, {POINTS} expected")

    points = []
    for number, row in enumerate(rows):
        at = f"{where}, point {number}"

        # gate voltage on its grid
        grid  = number * GATE_STEP_MV / 1000
        gate  = row["vgs"]
        wants = device.sign * grid
        if not math.isfinite(gate) or abs(gate - wants) > GATE_TOLERANCE:
            raise GridrailError(f"{at}: gate at {gate!r} V where {wants:+.2f} V was due")

        # ngspice counts a source's current as positive when it enters the
        # positive terminal from the circuit. The NMOS draws its drain
        # current out of Vdrain and reads negative. The PMOS drives its
        # drain current into Vdrain and reads positive.
        current = -device.sign * row["id"]
        if not (math.isfinite(current) and current > 0.0):
            side = "below" if device.sign > 0 else "above"
            raise GridrailError(f"{at}: Vdrain current {row['id']!r} A at Vgs {wants:+.2f} V, "
                                f"where {device.polarity} conduction reads {side} zero")

        # x is the grid value the check above held the printed gate to
        points.append(SweepPoint(x=grid, value=current))

    conditions = {"device":      device.kit_name,
                  "process":     PROCESS,
                  "temperature": temperature,
                  "Vds":         DRAIN_VOLTS,
                  "W":           device.width,
                  "L":           device.length}
    return Sweep(name=f"device_{device.name}", quantity="drain current", axis="Vgs", unit="A",
                 conditions=conditions, points=points[::-1])


def sweep_devices(pdk_root: Path, build_dir: Path, jobs: int, progress=None) -> dict[str, Sweep]:
    """Sweeps of every device in DEVICES, keyed by short name, run through the cache."""
    models = model_block(pdk_root, PROCESS)
    decks  = [device_deck(name, models) for name in DEVICES]
    rows   = run_decks(decks, jobs, build_dir, progress=progress)
    return {name: device_sweep(name, device_rows) for name, device_rows in zip(DEVICES, rows)}


# ------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------

def fit_devices(sweeps: dict[str, Sweep]) -> dict[str, Fit]:
    """Id = K (Vgs - Vth)^alpha of every device, by the growing-window rule."""
    growths = {name: grow(sweep, "drain") for name, sweep in sweeps.items()}

    # laws by device name
    fits = {}
    for name, sweep in sweeps.items():
        fits[name] = law_fit(sweep, "drain", growths[name])
    return fits

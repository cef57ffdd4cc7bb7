# ------------------------------------------------------------------
# corners.py : corner names and the voltage of every rail
# ------------------------------------------------------------------

import re
from dataclasses import dataclass

from gridrail.errors import GridrailError

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Temperatures the kit's models are characterised over.
MODEL_TEMPERATURE_RANGE = (-40.0, 125.0)

CORNER_PATTERN = re.compile(
    r"^(?P<process>[a-z]{2})"
    r"_(?P<temperature>n?\d+)C"
    r"_(?P<vpwr>\d+v\d+)"
    r"(?:_(?P<vin>\d+v\d+))?"
    r"(?:_ka(?P<kapwr>\d+v\d+))?$"
)


# ------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------

def outside_models(temperature: float) -> bool:
    """Whether a temperature in C lies beyond MODEL_TEMPERATURE_RANGE."""
    low, high = MODEL_TEMPERATURE_RANGE
    return not low <= temperature <= high


def models_range() -> str:
    low, high = MODEL_TEMPERATURE_RANGE
    return f"{low:g} C to {high:g} C"


def extrapolation_line(temperature: float) -> str:
    """The one line a view gives a temperature outside the models."""
    return (f"{temperature:g} C lies outside the models' {models_range()}, so every value here "
            "is extrapolated.")


@dataclass(frozen=True)
class Corner:
    """A process, a temperature and a value for every rail by name.

    VPWR is the output rail. LOWLVPWR and VPWRIN share the input-side
    value VIN. KAPWR has a value of its own, equal to VPWR unless the
    name gives it, so that a design whose always-on supply differs from
    the shifter's input rail is described by one corner.
    """

    name:        str
    process:     str
    temperature: float
    vpwr:        float
    vin:         float
    kapwr:       float

    @property
    def rails(self) -> dict[str, float]:
        """Voltage of every voltage_map name."""
        return {
            "VPWR":     self.vpwr,
            "VGND":     0.0,
            "VPB":      self.vpwr,
            "VNB":      0.0,
            "LOWLVPWR": self.vin,
            "VPWRIN":   self.vin,
            "KAPWR":    self.kapwr,
        }

    @property
    def equal_rails(self) -> bool:
        return self.vin == self.vpwr and self.kapwr == self.vpwr

    @property
    def extrapolated(self) -> bool:
        return outside_models(self.temperature)


# ------------------------------------------------------------------
# Names
# ------------------------------------------------------------------

def _volts(text: str) -> float:
    whole, fraction = text.split("v")
    return float(f"{whole}.{fraction}")


def _volts_name(value: float) -> str:
    return f"{value:.2f}".replace(".", "v")


def parse_corner(name: str) -> Corner:
    """Corner from a name such as tt_025C_1v80 or tt_025C_1v80_1v20_ka1v20."""
    match = CORNER_PATTERN.match(name)
    if match is None:
        raise GridrailError(
            f"corner {name!r}: not of the form PROCESS_TEMPC_VPWR[_VIN][_kaKAPWR], "
            "for example tt_025C_1v80 or tt_025C_1v80_1v20")
    process = match["process"]
    if process not in PROCESSES:
        raise GridrailError(f"corner {name!r}: unknown process {process!r}, "
                            f"expected one of {', '.join(PROCESSES)}")

    temperature_text = match["temperature"]
    temperature = float(temperature_text.lstrip("n"))
    if temperature_text.startswith("n"):
        temperature = -temperature

    vpwr  = _volts(match["vpwr"])
    vin   = _volts(match["vin"]) if match["vin"] else vpwr
    kapwr = _volts(match["kapwr"]) if match["kapwr"] else vpwr
    for rail, value in (("VPWR", vpwr), ("VIN", vin), ("KAPWR", kapwr)):
        if value <= 0.0:
            raise GridrailError(f"corner {name!r}: {rail} must be above 0 V")

    corner = Corner(name, process, temperature, vpwr, vin, kapwr)
    if corner_name(corner) != name:
        raise GridrailError(f"corner {name!r}: write it as {corner_name(corner)!r}")
    return corner


def corner_name(corner: Corner) -> str:
    """Canonical name; a rail equal to its default is left out."""
    magnitude = abs(int(round(corner.temperature)))
    sign = "n" if corner.temperature < 0 else ""
    temperature = f"{sign}{magnitude:02d}" if sign else f"{magnitude:03d}"
    name = f"{corner.process}_{temperature}C_{_volts_name(corner.vpwr)}"
    if corner.vin != corner.vpwr:
        name += f"_{_volts_name(corner.vin)}"
    if corner.kapwr != corner.vpwr:
        name += f"_ka{_volts_name(corner.kapwr)}"
    return name

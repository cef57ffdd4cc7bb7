# ------------------------------------------------------------------
# test_devices.py : device sweep decks, their checks, a known answer
# ------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from gridrail.errors import GridrailError
from gridrail.kit.models import ModelBlock, model_block
from gridrail.law.devices import (DEVICES, GENERATOR, POINTS, device_deck, device_sweep,
                                  sweep_devices)
from gridrail.measure.runner import Deck, parse_output, run_decks
from gridrail.results import read_sweep, sweep_path, sweep_text

CASES    = Path(__file__).resolve().parent / "cases" / "devices"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# stdout of the nfet_01v8 deck in ngspice 45
CANNED = CASES / "nfet_01v8.out"

# The parser reads only the title of a deck's text.
PARSED = device_deck("nfet_01v8", ModelBlock(lines=()))


@pytest.fixture(scope="module")
def models():
    return model_block(PDK_ROOT, "tt")


# ------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, kit_name, sign", [
    ("nfet_01v8",     "sky130_fd_pr__nfet_01v8",      1),
    ("pfet_01v8",     "sky130_fd_pr__pfet_01v8",     -1),
    ("pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", -1),
])
def test_deck_text(models, name, kit_name, sign):
    lines = device_deck(name, models).text.splitlines()

    # title first
    assert lines[0].startswith(f"* gridrail {kit_name} ")
    assert "tt 25 C" in lines[0]
    assert f"Vds {sign * 0.9:+.2f} V" in lines[0]

    # sources take the device's sign
    drain = [line.split() for line in lines if line.startswith("Vdrain ")]
    assert len(drain) == 1 and drain[0][1:3] == ["drain", "0"]
    assert float(drain[0][3]) == pytest.approx(sign * 0.9, abs=1e-12)
    sweep = [line.split() for line in lines if line.startswith("dc ")]
    assert len(sweep) == 1 and sweep[0][1] == "Vgate"
    assert [float(value) for value in sweep[0][2:]] == pytest.approx([0.0, sign * 2.0, sign * 0.01])

    # drain, gate, source, body of the kit's device
    assert [line for line in lines if line.startswith("XDUT ")] == \
        [f"XDUT drain gate 0 0 {kit_name} w=1 l=0.15"]


def test_unknown_device(models):
    with pytest.raises(GridrailError, match="device 'nokit' is not one of"):
        device_deck("nokit", models)


def test_model_block_holds_every_device(models):
    # The block was cut to the cells' devices, and no cell uses pfet_01v8.
    texts = [Path(re.match(r'\.include "(.*)"', line).group(1)).read_text()
             for line in models.lines if line.startswith(".include")]
    for device in DEVICES.values():
        assert any(re.search(rf"^\.subckt\s+{device.kit_name}\s", text, re.MULTILINE)
                   for text in texts), device.kit_name


# ------------------------------------------------------------------
# Checks on canned output
# ------------------------------------------------------------------

def edited(text: str, point: int, name: str, value: str) -> str:
    """Canned stdout with one printed value of one point replaced."""
    lines, current, done = [], None, False
    for line in text.splitlines(keepends=True):
        marker = re.match(r"@@point (\d+)$", line.strip())
        if marker:
            current = int(marker.group(1))
        elif current == point and line.startswith(f"{name} = "):
            line, done = f"{name} = {value}\n", True
        lines.append(line)
    assert done, f"no {name} at point {point}"
    return "".join(lines)


def mirrored(text: str) -> str:
    """Canned stdout with every printed vgs and id negated, as a PMOS would print."""
    def negate(match):
        return f"{match.group(1)} = {-float(match.group(2)):.12e}"
    return re.sub(r"^(vgs|id) = (\S+)$", negate, text, flags=re.MULTILINE)


def test_canned_output_gives_the_sweep():
    sweep = device_sweep("nfet_01v8", parse_output(PARSED, CANNED.read_text()))
    assert sweep.name == "device_nfet_01v8"
    assert (sweep.quantity, sweep.axis, sweep.unit) == ("drain current", "Vgs", "A")
    assert sweep.conditions == {"device": "sky130_fd_pr__nfet_01v8", "process": "tt",
                                "temperature": 25.0, "Vds": 0.9, "W": 1.0, "L": 0.15}

    # top of the axis first
    assert len(sweep.points) == POINTS
    assert (sweep.points[0].x, sweep.points[20].x, sweep.points[-1].x) == (2.0, 1.8, 0.0)
    assert sweep.points[20].value == 4.26815234165e-04


def test_mirrored_output_is_a_pmos_sweep():
    rows  = parse_output(PARSED, mirrored(CANNED.read_text()))
    sweep = device_sweep("pfet_01v8", rows)
    assert sweep.points[20].value == 4.26815234165e-04
    with pytest.raises(GridrailError, match=r"deck devices/nfet_01v8, point 0: Vdrain current "
                                            r"9.9\d+e-13 A at Vgs \+0.00 V"):
        device_sweep("nfet_01v8", rows)


def test_short_output():
    blocks = CANNED.read_text().split("@@point ")
    short  = "@@point ".join(blocks[:-1])
    with pytest.raises(GridrailError, match=r"point 199: 200 points printed, 201 expected"):
        parse_output(PARSED, short)
    rows = parse_output(PARSED, CANNED.read_text())
    with pytest.raises(GridrailError, match=r"deck devices/nfet_01v8: 200 points, 201 expected"):
        device_sweep("nfet_01v8", rows[:-1])


def test_point_out_of_order():
    rows = parse_output(PARSED, CANNED.read_text())
    rows[100], rows[101] = rows[101], rows[100]
    with pytest.raises(GridrailError, match=r"point 100: gate at 1.01 V where \+1.00 V was due"):
        device_sweep("nfet_01v8", rows)


@pytest.mark.parametrize("printed, passes", [("1.800000000500e+00", True),
                                             ("1.800000002000e+00", False),
                                             ("1.799999998000e+00", False)])
def test_gate_tolerance(printed, passes):
    rows = parse_output(PARSED, edited(CANNED.read_text(), 180, "vgs", printed))
    if passes:
        device_sweep("nfet_01v8", rows)
    else:
        with pytest.raises(GridrailError, match=r"point 180: gate at 1\.\d+ V where \+1.80 V was due"):
            device_sweep("nfet_01v8", rows)


@pytest.mark.parametrize("printed", ["-4.26815234165e-0x", "nan", ""])
def test_current_not_a_number(printed):
    with pytest.raises(GridrailError, match=r"point 180: measure id value .* not a finite number"):
        parse_output(PARSED, edited(CANNED.read_text(), 180, "id", printed))


@pytest.mark.parametrize("printed", ["4.26815234165e-04", "0.000000000000e+00"])
def test_nmos_current_sign(printed):
    rows = parse_output(PARSED, edited(CANNED.read_text(), 180, "id", printed))
    with pytest.raises(GridrailError, match=r"point 180: Vdrain current .* nmos conduction "
                                            r"reads below zero"):
        device_sweep("nfet_01v8", rows)


@pytest.mark.parametrize("printed, passes", [("1.000000000000e-30", True),
                                             ("0.000000000000e+00", False),
                                             ("-1.00000000000e-30", False)])
def test_pmos_current_sign(printed, passes):
    rows = parse_output(PARSED, edited(mirrored(CANNED.read_text()), 0, "id", printed))
    if passes:
        assert device_sweep("pfet_01v8", rows).points[-1].value == 1e-30
    else:
        with pytest.raises(GridrailError, match=r"point 0: Vdrain current .* pmos conduction "
                                                r"reads above zero"):
            device_sweep("pfet_01v8", rows)


# ------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------

def test_written_sweeps_read_back(tmp_path):
    text   = CANNED.read_text()
    sweeps = [device_sweep("nfet_01v8", parse_output(PARSED, text)),
              device_sweep("pfet_01v8", parse_output(PARSED, mirrored(text)))]
    for sweep in sweeps:
        path = sweep_path(tmp_path, sweep.name)
        path.parent.mkdir(exist_ok=True)
        path.write_text(sweep_text(sweep, GENERATOR))
        assert read_sweep(path) == sweep
        assert f'"generator": "{GENERATOR}"' in path.read_text()


# ------------------------------------------------------------------
# Known answer through ngspice
# ------------------------------------------------------------------

# Second deck of each device: one operating point at |Vgs| 1.80 V and
# |Vds| 0.90 V, written out in this test apart from the template.
OPERATING_POINT = """\
* gridrail test {kit_name} operating point, Vgs {gate} V, Vds {drain} V
{models}
.temp 25
VD d 0 {drain}
VG g 0 {gate}
X1 d g 0 0 {kit_name} w=1 l=0.15
.control
set numdgt=12
op
echo "@@point 0"
let current = i(VD)
print current
.endc
.end
"""

SECOND_DECKS = {"nfet_01v8":     ("sky130_fd_pr__nfet_01v8",      "1.80",  "0.90"),
                "pfet_01v8":     ("sky130_fd_pr__pfet_01v8",     "-1.80", "-0.90"),
                "pfet_01v8_hvt": ("sky130_fd_pr__pfet_01v8_hvt", "-1.80", "-0.90")}


@pytest.fixture(scope="module")
def runs(tmp_path_factory, models):
    """The three sweeps and the three operating points, from one cold build folder."""
    build  = tmp_path_factory.mktemp("build")
    sweeps = sweep_devices(PDK_ROOT, build, 2)

    decks = [Deck(name=f"devices/test/{name}-op", measures=("current",), points=1,
                  text=OPERATING_POINT.format(kit_name=kit_name, gate=gate, drain=drain,
                                              models="\n".join(models.lines)))
             for name, (kit_name, gate, drain) in SECOND_DECKS.items()]
    currents = {name: rows[0]["current"]
                for name, rows in zip(SECOND_DECKS, run_decks(decks, 2, build))}
    return sweeps, currents


def value_at(sweep, x):
    return next(point.value for point in sweep.points if point.x == x)


@pytest.mark.parametrize("name", list(SECOND_DECKS))
def test_sweep_meets_operating_point(runs, name):
    sweeps, currents = runs
    assert value_at(sweeps[name], 1.8) == pytest.approx(abs(currents[name]), rel=1e-3)


@pytest.mark.parametrize("name", list(SECOND_DECKS))
def test_current_rises_with_gate(runs, name):
    sweeps, _ = runs
    upper = [point.value for point in sweeps[name].points if point.x >= 1.0]
    assert len(upper) == 101
    assert all(higher >= lower for higher, lower in zip(upper, upper[1:]))


def test_nmos_outdrives_pmos(runs):
    sweeps, _ = runs
    assert value_at(sweeps["nfet_01v8"], 1.8) > 2 * value_at(sweeps["pfet_01v8"], 1.8)

# ------------------------------------------------------------------
# test_chain.py : inverter chain deck, sweep and sweep files
# ------------------------------------------------------------------

import os
import re
from pathlib import Path

import pytest

from gridrail.errors import GridrailError
from gridrail.kit.models import model_block
from gridrail.law import chain
from gridrail.law.chain import (CONDITIONS, FIRST_STOP_S, GENERATOR, STEPS_PER_RUN, STOP_PER_DELAY,
                                chain_deck, crossed, supply_points, sweep_chain)
from gridrail.measure.decks import RETRIES, STRETCH
from gridrail.measure.runner import Deck, run_decks
from gridrail.results import read_sweep, sweep_path, sweep_text

ROOT     = Path(__file__).resolve().parent.parent
FAKE     = ROOT / "tests" / "cases" / "fake_ngspice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS   = model_block(PDK_ROOT, "tt")

TRAN  = re.compile(r"^tran (\S+) (\S+) 0 \S+$", re.M)
TITLE = re.compile(r"VDD (\d\.\d\d) V, tt 25 C(?:, retry (\d))?$")


# ------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------

def test_deck_starts_with_its_title():
    deck = chain_deck(1.50, 2e-6, MODELS)
    assert deck.text.splitlines()[0] == "* gridrail inverter chain, VDD 1.50 V, tt 25 C"
    assert "\n.temp 25\n" in deck.text and "\nVDD vdd 0 1.5000\n" in deck.text


def test_every_stage_output_carries_10_pF():
    text = chain_deck(1.50, 2e-6, MODELS).text
    for stage in range(1, 6):
        instance = rf"^X{stage} s{stage - 1} s{stage} vdd gridrail_chain_inverter$"
        assert re.search(instance, text, re.M)
        assert re.search(rf"^C{stage} s{stage} 0 10p$", text, re.M)
    assert "s6" not in text
    assert len(re.findall(r"^C\d", text, re.M)) == 5


def test_inverter_devices_and_bodies():
    text = chain_deck(1.50, 2e-6, MODELS).text
    assert re.search(r"^XN y a 0 +0 +sky130_fd_pr__nfet_01v8 w=1 l=0.15$", text, re.M)
    assert re.search(r"^XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15$", text, re.M)


def test_measures_sit_at_stage_3():
    # input rising makes stage 3's input rise and its output fall
    text = chain_deck(1.50, 2e-6, MODELS).text
    measures = re.findall(r"^meas tran delay trig v\((\w+)\) val=(\S+) (\w+)=1 "
                          r"targ v\((\w+)\) val=(\S+) (\w+)=1$", text, re.M)
    assert measures == [("s2", "0.75000", "rise", "s3", "0.75000", "fall"),
                        ("s2", "0.75000", "fall", "s3", "0.75000", "rise")]
    finals = re.findall(r"^meas tran final find v\((\w+)\) at=(\S+)$", text, re.M)
    assert finals == [("s3", "1.9980e-06")] * 2


def test_retry_deck_holds_the_waiting_edge_alone():
    deck = chain_deck(0.80, 8e-6, MODELS, retry=2, edges=("tplh",))
    assert deck.name == "chain/tt_025C/vdd_0v80/retry2"
    assert deck.text.splitlines()[0].endswith(", retry 2")
    assert deck.points == 1 and "targ v(s3) val=0.40000 rise=1" in deck.text
    assert TRAN.findall(deck.text) == [(f"{8e-6 / STEPS_PER_RUN:.3e}", "8.0000e-06")]


@pytest.mark.parametrize("edges", [(), ("tpavg",), ("tphl", "rise")])
def test_unknown_edges_are_refused(edges):
    with pytest.raises(GridrailError, match="edges"):
        chain_deck(1.50, 2e-6, MODELS, edges=edges)


@pytest.mark.parametrize("stop", [0.0, -2e-6])
def test_stop_time_must_be_positive(stop):
    with pytest.raises(GridrailError, match="not positive"):
        chain_deck(1.50, stop, MODELS)


def test_supply_axis():
    points = supply_points()
    assert len(points) == 31 and points[0] == 2.00 and points[-1] == 0.50
    assert points[10] == 1.50


# ------------------------------------------------------------------
# Judging a point
# ------------------------------------------------------------------

@pytest.mark.parametrize("edge, final, expected", [
    # tPHL: stage 3 falls and must pass 0.75 V at 1.50 V
    ("tphl", 0.751, False),
    ("tphl", 0.749, "raise"),
    # tPLH: stage 3 rises
    ("tplh", 0.749, False),
    ("tplh", 0.751, "raise"),
])
def test_failed_delay_is_slow_only_while_short_of_half_vdd(edge, final, expected):
    row = {"delay": None, "final": final}
    if expected == "raise":
        with pytest.raises(GridrailError, match=r"deck d, point 0: tP.. failed although"):
            crossed(edge, 1.50, row, "deck d, point 0")
    else:
        assert crossed(edge, 1.50, row, "deck d, point 0") is expected


@pytest.mark.parametrize("delay", [0.0, -1e-9])
def test_delay_must_be_positive(delay):
    with pytest.raises(GridrailError, match="not positive"):
        crossed("tphl", 1.50, {"delay": delay, "final": 0.0}, "p")


def test_measured_delay_crossed():
    assert crossed("tplh", 1.50, {"delay": 1e-7, "final": 1.5}, "p") is True


# ------------------------------------------------------------------
# Sweep through the stand-in ngspice
# ------------------------------------------------------------------

def stand_in(monkeypatch, build, mode):
    """Sweep on the stand-in, with every deck it was given and its progress lines."""
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("GRIDRAIL_FAKE", mode)
    decks, lines = [], []

    def recording(batch, *arguments, **keywords):
        decks.extend(batch)
        return run_decks(batch, *arguments, **keywords)
    monkeypatch.setattr(chain, "run_decks", recording)

    # one job keeps ngspice in this process, under the PATH set above
    sweeps = sweep_chain(PDK_ROOT, build, 1,
                         progress=lambda line, cached: lines.append(line))
    return sweeps, decks, lines


def deck_facts(deck: Deck) -> tuple[float, int, float, float]:
    vdd, retry = TITLE.search(deck.text.splitlines()[0]).groups()
    [(step, stop)] = set(TRAN.findall(deck.text))
    return float(vdd), int(retry or 0), float(step), float(stop)


@pytest.fixture(scope="module")
def floor_sweep(tmp_path_factory):
    """One stand-in sweep whose chain stops switching below 0.70 V."""
    with pytest.MonkeyPatch.context() as monkeypatch:
        return stand_in(monkeypatch, tmp_path_factory.mktemp("build"), "chain-floor")


def values(sweep):
    return {point.x: point.value for point in sweep.points}


def test_points_below_the_floor_are_recorded_as_not_switching(floor_sweep):
    sweeps, _, _ = floor_sweep
    for key in ("tphl", "tplh", "tpavg"):
        assert [point.x for point in sweeps[key].points] == supply_points()
        assert sweeps[key].highest_not_switching == 0.65
        assert [point.x for point in sweeps[key].switching] == supply_points()[:27]


def test_edge_that_crosses_on_a_retry_keeps_its_value(floor_sweep):
    # the stand-in's tPHL at 0.80 V is 4e-8 (2 / 0.8)^3, its tPLH 6e-8 (2 / 0.8)^2
    sweeps, _, _ = floor_sweep
    assert values(sweeps["tphl"])[0.80] == pytest.approx(6.25e-7, rel=1e-6)
    assert values(sweeps["tplh"])[0.80] == pytest.approx(3.75e-7, rel=1e-6)
    assert values(sweeps["tpavg"])[0.80] == pytest.approx(5.0e-7, rel=1e-6)


def test_retries_are_counted_at_every_point(floor_sweep):
    _, decks, lines = floor_sweep
    runs = {}
    for deck in decks:
        vdd, retry, _, _ = deck_facts(deck)
        runs.setdefault(vdd, []).append((retry, deck.points))
    for vdd in supply_points():
        if vdd >= 0.95:
            assert runs[vdd] == [(0, 2)], vdd
        elif vdd >= 0.70:
            assert runs[vdd] == [(0, 2), (1, 1)], vdd
        else:
            assert runs[vdd] == [(retry, 2) for retry in range(RETRIES + 1)], vdd
    assert len(lines) == len(decks)
    assert lines[-1] == f"chain, point 31 of 31, VDD 0.50 V, retry {RETRIES}, ngspice"


def test_stop_time_is_20_times_the_larger_delay_above(floor_sweep):
    sweeps, decks, _ = floor_sweep
    tphl, tplh = values(sweeps["tphl"]), values(sweeps["tplh"])
    supplies = supply_points()
    checked = set()
    for deck in decks:
        vdd, retry, step, stop = deck_facts(deck)
        above = [x for x in supplies if x > vdd and tphl[x] is not None and tplh[x] is not None]
        first = STOP_PER_DELAY * max(tphl[above[-1]], tplh[above[-1]]) if above else FIRST_STOP_S
        assert stop == pytest.approx(first * STRETCH ** retry, rel=1e-4), (vdd, retry)
        assert step == pytest.approx(stop / STEPS_PER_RUN, rel=1e-3)
        checked.add(vdd)
    assert checked == set(supplies)

    # the larger delay is tPLH at 1.50 V and tPHL at 1.00 V
    assert tplh[1.55] > tphl[1.55] and tphl[1.05] > tplh[1.05]
    stops = {deck_facts(deck)[0]: deck_facts(deck)[3] for deck in decks}
    assert stops[1.50] == pytest.approx(20 * tplh[1.55], rel=1e-4)
    assert stops[1.00] == pytest.approx(20 * tphl[1.05], rel=1e-4)


def test_sweeps_are_named_with_their_conditions(floor_sweep):
    sweeps, _, _ = floor_sweep
    for key, quantity in (("tphl", "tPHL"), ("tplh", "tPLH"), ("tpavg", "tPAVG")):
        sweep = sweeps[key]
        assert (sweep.name, sweep.quantity, sweep.axis, sweep.unit) == \
               (f"chain_{key}", quantity, "VDD", "s")
        assert sweep.conditions == CONDITIONS
    assert CONDITIONS["stages"] == 5 and CONDITIONS["measured_stage"] == 3
    assert CONDITIONS["load_pF"] == 10.0


def test_failed_delay_past_half_vdd_stops_the_sweep(monkeypatch, tmp_path):
    with pytest.raises(GridrailError, match=r"deck chain/tt_025C/vdd_1v90, point 0 \(tPHL\): "
                                            r"tPHL failed although stage 3's output reached"):
        stand_in(monkeypatch, tmp_path, "chain-passed")


def test_garbled_output_stops_the_sweep(monkeypatch, tmp_path):
    with pytest.raises(GridrailError, match=r"deck chain/tt_025C/vdd_1v90, point 0: "
                                            r"measure delay value '1.2e-O7' is not a finite"):
        stand_in(monkeypatch, tmp_path, "chain-garbled")


def test_sweep_files_read_back_equal(floor_sweep, tmp_path):
    sweeps, _, _ = floor_sweep
    for sweep in sweeps.values():
        path = sweep_path(tmp_path, sweep.name)
        path.parent.mkdir(exist_ok=True)
        path.write_text(sweep_text(sweep, GENERATOR))
        assert read_sweep(path) == sweep
        assert "gridrail/law/chain.py" in path.read_text()
        assert "templates/decks/chain.sp.j2" in path.read_text()


# ------------------------------------------------------------------
# Known answer through the real ngspice
# ------------------------------------------------------------------

# The same chain at 1.50 V, written out in this test apart from the
# template. It loads the kit's whole tt section and runs one transient
# with the input high for 2 us and a finer step than the chain deck's,
# so that agreement is not shared numerics.
SEPARATE_DECK = """separate five-stage chain, VDD 1.50 V, tt 25 C
.lib "{library}" tt
.temp 25
VSUPPLY supply 0 1.5
VIN n0 0 pulse(0 1.5 1n 1n 1n 2u 10u)
.subckt separate_inverter in out supply
XN out in 0      0      sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP out in supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
X1 n0 n1 supply separate_inverter
X2 n1 n2 supply separate_inverter
X3 n2 n3 supply separate_inverter
X4 n3 n4 supply separate_inverter
X5 n4 n5 supply separate_inverter
C1 n1 0 10p
C2 n2 0 10p
C3 n3 0 10p
C4 n4 0 10p
C5 n5 0 10p
.tran 0.4n 4u 0 0.4n
.control
run
echo "@@point 0"
meas tran tphl trig v(n2) val=0.75 rise=1 targ v(n3) val=0.75 fall=1
meas tran tplh trig v(n2) val=0.75 fall=1 targ v(n3) val=0.75 rise=1
.endc
.end
"""

# Agreement asked of the chain deck, each edge on its own.
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The chain deck at 1.50 V and the separate deck, run once."""
    build = tmp_path_factory.mktemp("build")
    library = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    separate = Deck(name="chain/separate/vdd_1v50", text=SEPARATE_DECK.format(library=library),
                    measures=("tphl", "tplh"), points=1)
    product, [reference] = run_decks([chain_deck(1.50, 2e-6, MODELS), separate], 2, build)
    return {"tphl": product[0]["delay"], "tplh": product[1]["delay"], "separate": reference}


@pytest.mark.parametrize("edge", ["tphl", "tplh"])
def test_delay_matches_the_separate_deck(runs, edge):
    assert runs[edge] == pytest.approx(runs["separate"][edge], rel=TOLERANCE)


def test_edges_differ_by_more_than_the_tolerance(runs):
    # a swap of tPHL and tPLH would fail the comparison above
    separate = runs["separate"]
    assert abs(separate["tphl"] - separate["tplh"]) > 2 * TOLERANCE * max(separate.values())

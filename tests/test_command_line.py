# ------------------------------------------------------------------
# test_command_line.py : progress lines, --cell and --quiet placement
# ------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from gridrail.cli import parse

ROOT   = Path(__file__).resolve().parent.parent
FAKE   = ROOT / "tests" / "cases" / "fake_ngspice"
CELL   = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
OTHER  = "sky130_fd_sc_hd__lpflow_inputiso1n_1"
CORNER = "tt_025C_1v80"

PROGRESS = re.compile(r"^gridrail lib: round (?P<round>\d+)(?: retry (?P<retry>\d+))?, "
                      r"deck +(?P<done>\d+) of (?P<total>\d+), (?P<cell>\S+) (?P<corner>\S+) "
                      r"(?P<table>.+), (?P<source>ngspice|cache)$")


def gridrail(build: Path, *arguments, mode: str = "") -> subprocess.CompletedProcess:
    environment = dict(os.environ, PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}",
                       GRIDRAIL_FAKE=mode)
    return subprocess.run([sys.executable, "-m", "gridrail", "--build", str(build), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def lib(build: Path, *arguments, mode: str = "") -> subprocess.CompletedProcess:
    return gridrail(build, *arguments, "--corner", CORNER, "--jobs", "2", mode=mode)


def progress_lines(stderr: str) -> list[dict]:
    """Every stderr line as a progress line; any other line fails the test."""
    lines = []
    for line in stderr.splitlines():
        match = PROGRESS.match(line)
        assert match, f"not a progress line: {line!r}"
        lines.append(match.groupdict())
    return lines


def stages(lines: list[dict]) -> dict:
    found = {}
    for line in lines:
        found.setdefault((int(line["round"]), int(line["retry"] or 0)), []).append(line)
    return found


@pytest.fixture
def build(tmp_path):
    assert gridrail(tmp_path, "--cell", CELL, "netlist").returncode == 0
    return tmp_path


# ------------------------------------------------------------------
# Progress lines
# ------------------------------------------------------------------

def test_progress_line_per_finished_deck(build):
    result = lib(build, "--cell", CELL, "lib")
    assert result.returncode == 0, result.stderr
    lines = progress_lines(result.stderr)

    # each stage counts its decks from one to its total
    for stage in stages(lines).values():
        total = int(stage[0]["total"])
        assert [int(line["done"]) for line in stage] == list(range(1, total + 1))
        assert {int(line["total"]) for line in stage} == {total}

    # round 1 runs both input edges of A-X and the pin capacitance
    first = stages(lines)[(1, 0)]
    assert sorted(line["table"] for line in first) == ["A-X input fall", "A-X input rise",
                                                       "pin capacitance"]
    assert {(line["cell"], line["corner"]) for line in lines} == {(CELL, CORNER)}
    assert {line["source"] for line in lines} == {"ngspice"}

    # a second run takes every deck from the cache
    again = lib(build, "--cell", CELL, "lib")
    assert again.returncode == 0, again.stderr
    repeated = progress_lines(again.stderr)
    assert len(repeated) == len(lines)
    assert {line["source"] for line in repeated} == {"cache"}


def test_progress_line_names_the_retry(build):
    result = lib(build, "--cell", CELL, "lib", mode="slow")
    assert result.returncode == 0, result.stderr
    retries = stages(progress_lines(result.stderr))[(1, 1)]
    assert sorted(line["table"] for line in retries) == ["A-X input fall", "A-X input rise"]
    assert [line["done"] for line in retries] == ["1", "2"]


@pytest.mark.parametrize("place", ["before", "after"])
def test_quiet_removes_the_progress_lines(build, place):
    quiet  = ["--quiet", "lib"] if place == "before" else ["lib", "--quiet"]
    result = lib(build, "--cell", CELL, *quiet)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert (build / "cells" / CORNER / f"{CELL}.lib").is_file()


def test_quiet_keeps_the_error(build):
    # joblib may warn on stderr as well when the pool is left early
    result = lib(build, "--cell", CELL, "lib", "--quiet", mode="exit")
    assert result.returncode == 1
    (line,) = [line for line in result.stderr.splitlines() if line.startswith("gridrail lib: ")]
    assert f"{CELL}/{CORNER}/" in line and "exited with status 3" in line
    assert not PROGRESS.match(line)


def test_edited_cache_entry_stops_lib(build):
    assert lib(build, "--cell", CELL, "lib").returncode == 0

    # a delay 3% off, still valid JSON
    entries = {path: json.loads(path.read_text()) for path in (build / "cache").glob("*.json")}
    path    = min(path for path, entry in entries.items() if "delay" in entry["rows"][0])
    entry   = entries[path]
    entry["rows"][0]["delay"] *= 1.03
    path.write_text(json.dumps(entry))

    result = lib(build, "--cell", CELL, "lib")
    assert result.returncode == 1
    assert f"cache entry {path} of deck {CELL}/{CORNER}/" in result.stderr
    assert "Remove the entry" in result.stderr


# ------------------------------------------------------------------
# Options before and after the verb
# ------------------------------------------------------------------

@pytest.mark.parametrize("argv, cells, quiet", [
    (["--cell", CELL, "lib"],                           [CELL],        False),
    (["lib", "--cell", CELL],                           [CELL],        False),
    (["--cell", CELL, "lib", "--cell", OTHER],          [CELL, OTHER], False),
    (["--cell", OTHER, "lib", "--cell", CELL],          [OTHER, CELL], False),
    (["lib", "--cell", CELL, "--cell", OTHER],          [CELL, OTHER], False),
    (["--cell", CELL, "lib", "--cell", CELL],           [CELL],        False),
    (["lib"],                                           None,          False),
    (["--quiet", "lib"],                                None,          True),
    (["lib", "--quiet"],                                None,          True),
    (["--quiet", "lib", "--quiet"],                     None,          True),
])
def test_options_before_and_after_the_verb(argv, cells, quiet):
    arguments = parse(argv + ["--corner", CORNER])
    assert arguments.cell == cells
    assert arguments.quiet is quiet
    assert arguments.corner == [CORNER]


@pytest.mark.parametrize("argv", [["lib", "--corner", CORNER, "--cell"],
                                  ["--cell", "lib", "--corner", CORNER]])
def test_cell_without_a_name_fails(argv):
    with pytest.raises(SystemExit) as caught:
        parse(argv)
    assert caught.value.code == 2


def written_netlists(build: Path) -> list[str]:
    return sorted(path.stem for path in (build / "netlists").glob("*.spice"))


def test_cell_before_and_after_the_verb_pick_the_same_cells(tmp_path):
    before = gridrail(tmp_path / "before", "--cell", OTHER, "netlist")
    after  = gridrail(tmp_path / "after", "netlist", "--cell", OTHER)
    assert before.returncode == 0 and after.returncode == 0, before.stderr + after.stderr
    assert written_netlists(tmp_path / "before") == written_netlists(tmp_path / "after") == [OTHER]


def test_cell_before_and_after_the_verb_add_up(tmp_path):
    result = gridrail(tmp_path, "--cell", CELL, "netlist", "--cell", OTHER)
    assert result.returncode == 0, result.stderr
    assert written_netlists(tmp_path) == sorted([CELL, OTHER])


# ------------------------------------------------------------------
# Law verbs
# ------------------------------------------------------------------

def test_check_law_without_results_fails_naming_each_law(tmp_path):
    completed = gridrail(tmp_path, "check-law")
    assert completed.returncode == 1
    assert "FAIL device_nfet_01v8: " in completed.stdout
    assert completed.stderr.startswith("gridrail check-law: 24 of 24 laws failed, first "
                                       "device_nfet_01v8: ")
    assert "FAIL lpflow_lsbuf_lh_isowell_4.A-X.fall.VPWR: " in completed.stdout
    assert "no fit file; run `make law` first" in completed.stderr


def test_fit_report_without_results_fails_and_writes_nothing(tmp_path):
    target = tmp_path / "fit_report.md"
    completed = gridrail(tmp_path, "fit-report", "--output", str(target))
    assert completed.returncode == 1
    assert "no run record file; run `make law` first" in completed.stderr
    assert not target.exists()


def test_fit_report_onto_a_folder_fails_in_one_line_and_keeps_it(tmp_path):
    # The build holds no law results, so the refusal comes before the render.
    target = tmp_path / "doc"
    target.mkdir()
    (target / "fit_report.md").write_text("kept\n")
    completed = gridrail(tmp_path / "build", "fit-report", "--output", str(target))
    assert completed.returncode == 1
    assert completed.stderr == (f"gridrail fit-report: {target}: is a folder; gridrail writes "
                                "a file of that name\n")
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["doc", "fit_report.md"]
    assert (target / "fit_report.md").read_text() == "kept\n"


# ------------------------------------------------------------------
# Names, help and defaults
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", [OTHER, OTHER.removeprefix("sky130_fd_sc_hd__"),
                                  OTHER.removeprefix("sky130_fd_sc_hd__lpflow_")])
def test_cell_named_whole_or_without_its_prefix(tmp_path, name):
    result = gridrail(tmp_path, "--cell", name, "netlist")
    assert result.returncode == 0, result.stderr
    assert written_netlists(tmp_path) == [OTHER]


def test_unknown_cell_lists_the_cells(tmp_path):
    result = gridrail(tmp_path, "--cell", "nand2_1", "netlist")
    assert result.returncode == 1
    (line,) = result.stderr.splitlines()
    assert "no cell 'nand2_1'" in line
    assert "lpflow_inputiso1n_1" in line and "lpflow_lsbuf_lh_isowell_4" in line
    assert not (tmp_path / "netlists").exists()


@pytest.mark.parametrize("verb", ["law", "fit-report", "check-law", "check-map", "views",
                                  "check-specify"])
def test_verbs_of_every_cell_offer_no_cell_option(tmp_path, verb):
    shown = gridrail(tmp_path, verb, "--help")
    assert shown.returncode == 0, shown.stderr
    assert "--cell" not in shown.stdout
    with pytest.raises(SystemExit) as caught:
        parse([verb, "--cell", CELL, "--corner", CORNER]
              if verb in ("check-map", "views", "check-specify") else [verb, "--cell", CELL])
    assert caught.value.code == 2


@pytest.mark.parametrize("verb", ["lib", "law"])
def test_jobs_default_to_the_cpus_the_process_may_use(verb):
    cpus = os.sched_getaffinity(0)
    one  = min(cpus)
    completed = subprocess.run(["taskset", "-c", str(one), sys.executable, "-m", "gridrail",
                                verb, "--help"], cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    assert "may use, 1)" in " ".join(completed.stdout.split())
    arguments = parse([verb] + (["--corner", CORNER] if verb == "lib" else []))
    assert arguments.jobs == len(cpus)


@pytest.mark.parametrize("verb", ["lib", "views", "pairs", "check-paths"])
@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_jobs_below_one_are_refused_alike(verb, jobs):
    with pytest.raises(SystemExit) as caught:
        parse([verb, "--jobs", jobs] + (["--corner", CORNER] if verb != "pairs" else []))
    assert caught.value.code == 2
    assert parse([verb, "--jobs", "1"] + (["--corner", CORNER] if verb != "pairs" else [])).jobs == 1


def test_jobs_zero_on_a_built_corner_is_refused_before_anything(tmp_path):
    built = gridrail(tmp_path, "--quiet", "views", "--corner", CORNER, "--jobs", "2")
    assert built.returncode == 0, built.stderr
    view = tmp_path / "views" / CORNER / "gridrail_cells.v"
    before = view.read_bytes()
    for verb in ("views", "lib"):
        result = gridrail(tmp_path, verb, "--corner", CORNER, "--jobs", "0")
        assert result.returncode == 2
        assert result.stderr.splitlines()[-1].endswith(
            "argument --jobs: '0' is not a whole number from 1")
    assert view.read_bytes() == before


def test_lib_on_a_fresh_build_writes_the_netlists_it_lacks(tmp_path):
    result = lib(tmp_path, "--quiet", "--cell", CELL, "lib")
    assert result.returncode == 0, result.stderr
    assert written_netlists(tmp_path) == [CELL]
    assert (tmp_path / "cells" / CORNER / f"{CELL}.lib").is_file()


def test_views_by_hand_name_their_command(tmp_path):
    arguments = ["--quiet", "views", "--corner", CORNER, "--jobs", "2"]
    result = gridrail(tmp_path, *arguments)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "views" / CORNER / "gridrail_cells.v").read_text()
    assert f"//   gridrail --build {tmp_path} {' '.join(arguments)}\n" in text
    assert "make views" not in text


def test_build_folder_below_a_file_fails_in_one_line(tmp_path):
    (tmp_path / "file").write_text("kept\n")
    result = gridrail(tmp_path / "file" / "build", "--cell", CELL, "netlist")
    assert result.returncode == 1
    assert result.stderr == (f"gridrail netlist: {tmp_path / 'file' / 'build' / 'netlists'}: "
                             "Not a directory\n")
    assert (tmp_path / "file").read_text() == "kept\n"


# ------------------------------------------------------------------
# Views of a corner not built
# ------------------------------------------------------------------

SHIFTER = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"


def test_views_characterise_a_corner_first_and_then_run_no_deck(tmp_path):
    corner = "tt_025C_1v60_1v80"
    log = tmp_path / "decks.log"
    environment = dict(os.environ, PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}",
                       GRIDRAIL_FAKE="", GRIDRAIL_FAKE_LOG=str(log))
    command = [sys.executable, "-m", "gridrail", "--build", str(tmp_path / "build"), "--quiet",
               "views", "--corner", corner, "--jobs", "2"]

    # netlists, results and view from nothing
    first = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert first.returncode == 0, first.stderr
    assert log.read_text()
    view = tmp_path / "build" / "views" / corner / "gridrail_cells.v"
    text = view.read_text()
    assert (f'initial $fatal(1, "{SHIFTER} is left out at corner {corner}: low-to-high shifter '
            'with VIN 1.80 V above VPWR 1.60 V");') in text
    stored = json.loads((tmp_path / "build" / "results" / corner / f"{SHIFTER}.json").read_text())
    assert stored["verdict"]["state"] == "left out" and stored["arcs"] == []

    # built: no deck, the same view
    log.unlink()
    again = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert again.returncode == 0, again.stderr
    assert not log.exists()
    assert view.read_text() == text


def test_views_of_a_corner_missing_only_a_cell_outside_its_ranges(tmp_path):
    corner = "tt_025C_1v60_1v80"
    environment = dict(os.environ, PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}",
                       GRIDRAIL_FAKE="")
    command = [sys.executable, "-m", "gridrail", "--build", str(tmp_path), "--quiet", "views",
               "--corner", corner, "--jobs", "2"]
    assert subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                          text=True).returncode == 0

    # the left-out cell's results gone, the others kept
    (tmp_path / "results" / corner / f"{SHIFTER}.json").unlink()
    again = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert again.returncode == 0, again.stderr
    stored = json.loads((tmp_path / "results" / corner / f"{SHIFTER}.json").read_text())
    assert stored["verdict"]["reason"] == "low-to-high shifter with VIN 1.80 V above VPWR 1.60 V"

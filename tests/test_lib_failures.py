# ------------------------------------------------------------------
# test_lib_failures.py : a failed run stops gridrail lib
# ------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAKE = ROOT / "tests" / "cases" / "fake_ngspice"
CELL = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"


def gridrail(build: Path, *arguments, mode: str = "") -> subprocess.CompletedProcess:
    environment = dict(os.environ, PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}",
                       GRIDRAIL_FAKE=mode)
    return subprocess.run([sys.executable, "-m", "gridrail", "--build", str(build),
                           "--cell", CELL, *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("mode, reason", [("failed-measure", "failed"),
                                          ("garbled", "delay"),
                                          ("exit", "exit")])
def test_failed_run_stops_lib_and_names_the_deck(tmp_path, mode, reason):
    assert gridrail(tmp_path, "netlist").returncode == 0
    result = gridrail(tmp_path, "lib", "--corner", "tt_025C_1v80", "--jobs", "1", mode=mode)
    assert result.returncode != 0
    assert f"{CELL}/tt_025C_1v80/" in result.stderr
    assert reason in result.stderr
    assert not list((tmp_path / "cells").glob("*/*.lib"))
    assert not (tmp_path / "lib").exists()


def test_stand_in_without_fault_writes_a_library(tmp_path):
    # The same stand-in with no fault runs to the end, so the failures
    # above come from the fault alone.
    assert gridrail(tmp_path, "netlist").returncode == 0
    result = gridrail(tmp_path, "lib", "--corner", "tt_025C_1v80", "--jobs", "1")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "lib" / "tt_025C_1v80" / "gridrail__tt_025C_1v80.lib").is_file()


def test_slow_output_runs_again_with_a_longer_transient(tmp_path):
    assert gridrail(tmp_path, "netlist").returncode == 0
    result = gridrail(tmp_path, "lib", "--corner", "tt_025C_1v80", "--jobs", "1", mode="slow")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "lib" / "tt_025C_1v80" / "gridrail__tt_025C_1v80.lib").is_file()


def test_output_that_never_crosses_stops_lib_after_the_retries(tmp_path):
    assert gridrail(tmp_path, "netlist").returncode == 0
    result = gridrail(tmp_path, "lib", "--corner", "tt_025C_1v80", "--jobs", "1", mode="never")
    assert result.returncode != 0
    assert "had not crossed" in result.stderr and "after 3 retries" in result.stderr


def test_run_of_one_cell_keeps_the_other_cells(tmp_path):
    other = "sky130_fd_sc_hd__lpflow_inputiso1n_1"
    assert gridrail(tmp_path, "netlist").returncode == 0
    environment = dict(os.environ, PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}", GRIDRAIL_FAKE="")
    first = subprocess.run([sys.executable, "-m", "gridrail", "--build", str(tmp_path),
                            "--cell", other, "netlist"], cwd=ROOT, env=environment)
    assert first.returncode == 0
    for cell in (CELL, other):
        result = subprocess.run([sys.executable, "-m", "gridrail", "--build", str(tmp_path),
                                 "--cell", cell, "lib", "--corner", "tt_025C_1v80", "--jobs", "1"],
                                cwd=ROOT, env=environment, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
    merged = (tmp_path / "lib" / "tt_025C_1v80" / "gridrail__tt_025C_1v80.lib").read_text()
    assert f'cell ("{CELL}")' in merged and f'cell ("{other}")' in merged
    report = (tmp_path / "reports" / "tt_025C_1v80" / "tables.csv").read_text()
    assert CELL in report and other in report


def test_pending_row_of_one_cell_outlives_a_run_of_another(tmp_path):
    shifter = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
    corner = "tt_025C_1v60_1v80"
    environment = dict(os.environ, PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}", GRIDRAIL_FAKE="")

    def run(cell, *arguments):
        return subprocess.run([sys.executable, "-m", "gridrail", "--build", str(tmp_path),
                               "--cell", cell, *arguments],
                              cwd=ROOT, env=environment, capture_output=True, text=True)

    assert run(CELL, "netlist").returncode == 0
    for cell in (CELL, shifter, CELL):
        result = run(cell, "lib", "--corner", corner, "--jobs", "1")
        assert result.returncode == 0, result.stderr
    rows = (tmp_path / "pending" / corner).read_text()
    assert f"gridrail:liberty:{shifter}/{corner}/present" in rows

# ------------------------------------------------------------------
# test_netlist.py : netlist stage and its netgen check
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from gridrail.errors import GridrailError
from gridrail.kit import netlist
from gridrail.kit.cells import load_cells

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
FAULT = ROOT / "tests" / "faults" / "lsbuf_long_input_nmos.patch"

PREFIX  = "sky130_fd_sc_hd__"
LSBUF   = PREFIX + "lpflow_lsbuf_lh_isowell_4"
JOINS   = {"a_424_82#": "VGND"}
OTHERS  = [
    PREFIX + "lpflow_lsbuf_lh_hl_isowell_tap_1",
    PREFIX + "lpflow_isobufsrc_4",
    PREFIX + "lpflow_inputiso1n_1",
    PREFIX + "lpflow_clkbufkapwr_1",
]
HEADER_LINES = 4


# ------------------------------------------------------------------
# Kit and helpers
# ------------------------------------------------------------------

@pytest.fixture
def kit() -> SimpleNamespace:
    """Kit files; a missing kit fails the test instead of skipping it."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; the netlist tests need the sky130A kit")
    library = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    files = SimpleNamespace(
        spice = library / "spice" / "sky130_fd_sc_hd.spice",
        cdl   = library / "cdl" / "sky130_fd_sc_hd.cdl",
        setup = Path(root) / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl",
    )
    for path in vars(files).values():
        if not path.is_file():
            pytest.fail(f"kit file {path} is missing")
    return files


def body_lines(path: Path) -> list[str]:
    """Netlist lines after the generated header."""
    lines = path.read_text().splitlines()
    assert all(line.startswith("*") for line in lines[:HEADER_LINES])
    return lines[HEADER_LINES:]


def with_x21_length(source: Path, length: str, target: Path) -> Path:
    """Copy a netlist with the l of X21 replaced."""
    lines = []
    for line in source.read_text().splitlines():
        if line.startswith("X21 "):
            assert "l=150000u" in line
            line = line.replace("l=150000u", f"l={length}")
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


def stub_netgen(folder: Path, script: str) -> Path:
    """A netgen stand-in on PATH that runs the given shell lines."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "netgen"
    program.write_text("#!/bin/sh\nfor argument in \"$@\"; do report=\"$argument\"; done\n"
                       + script + "\n")
    program.chmod(0o755)
    return folder


# ------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------

def test_extract_lsbuf_matches_kit_lines(kit):
    text  = netlist.extract_subckt(kit.spice, LSBUF)
    lines = text.splitlines()
    assert lines[0] == f".subckt {LSBUF} A LOWLVPWR VGND VNB VPB VPWR X"
    assert lines[-1] == ".ends"
    kit_lines = kit.spice.read_text().splitlines()
    start = kit_lines.index(lines[0])
    assert kit_lines[start:start + len(lines)] == lines
    assert sum(line.startswith("X") for line in lines) == 22


def test_extract_keeps_continuation_lines():
    text = netlist.extract_subckt(CASES / "continued.spice", "rail_split")
    assert text.splitlines()[:2] == [".subckt rail_split A VGND VNB", "+ VPB VPWR X"]
    assert text.count("\n+ ") == 4
    assert text.rstrip().endswith(".ends")
    assert "second" not in text


def test_extract_missing_cell_names_cell_and_file(kit):
    with pytest.raises(GridrailError) as caught:
        netlist.extract_subckt(kit.spice, PREFIX + "nokit_cell_1")
    assert PREFIX + "nokit_cell_1" in str(caught.value)
    assert str(kit.spice) in str(caught.value)


def test_extract_missing_file_names_cell_and_file(tmp_path):
    missing = tmp_path / "nokit.spice"
    with pytest.raises(GridrailError) as caught:
        netlist.extract_subckt(missing, LSBUF)
    assert LSBUF in str(caught.value)
    assert str(missing) in str(caught.value)


@pytest.mark.parametrize("case, cell, reason", [
    ("unterminated.spice", "open_cell",   "no .ends"),
    ("twice.spice",        "double_cell", "2 times"),
])
def test_extract_garbled_file_fails(case, cell, reason):
    with pytest.raises(GridrailError, match=reason) as caught:
        netlist.extract_subckt(CASES / case, cell)
    assert case in str(caught.value)


# ------------------------------------------------------------------
# Joins
# ------------------------------------------------------------------

def test_join_rewrites_lower_rail_and_nothing_else(kit, tmp_path):
    out = netlist.write_netlist(LSBUF, kit.spice, JOINS, tmp_path / f"{LSBUF}.spice")
    kit_lines = netlist.extract_subckt(kit.spice, LSBUF).splitlines()
    lines     = body_lines(out)
    assert len(lines) == len(kit_lines)

    changed = 0
    for written, original in zip(lines, kit_lines):
        expected = " ".join("VGND" if word == "a_424_82#" else word
                            for word in original.split(" "))
        assert written == expected
        changed += written != original
    assert changed == 9
    assert "a_424_82#" not in out.read_text().split("\n", HEADER_LINES)[-1]


def test_join_header_names_kit_file_and_joins(kit, tmp_path):
    out    = netlist.write_netlist(LSBUF, kit.spice, JOINS, tmp_path / f"{LSBUF}.spice")
    header = out.read_text().splitlines()[:HEADER_LINES]
    text   = "\n".join(header)
    assert "gridrail netlist stage" in text
    assert "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in text
    assert "a_424_82# to VGND" in text
    assert os.environ["PDK_ROOT"] + "/" not in text


@pytest.mark.parametrize("cell", OTHERS)
def test_no_join_copies_kit_unchanged(kit, tmp_path, cell):
    out = netlist.write_netlist(cell, kit.spice, {}, tmp_path / f"{cell}.spice")
    assert body_lines(out) == netlist.extract_subckt(kit.spice, cell).splitlines()
    assert "Joined nets: none" in out.read_text()


def test_join_on_continuation_lines_keeps_spacing(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    out   = netlist.write_netlist("rail_split", CASES / "continued.spice",
                                  {"lower_rail": "VGND"}, tmp_path / "rail_split.spice")
    lines = body_lines(out)
    assert lines[2:4] == ["X0 VGND A X VNB", "+ sky130_fd_pr__nfet_01v8 w=650000u l=150000u"]
    assert lines[6:8] == ["X2 VGND  VGND", "+ VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u"]
    assert "$PDK_ROOT/continued.spice" in out.read_text()


@pytest.mark.parametrize("joins, reason", [
    ({"a_999_99#": "VGND"},               "has no net a_999_99#"),
    ({"sky130_fd_pr__nfet_01v8": "VGND"}, "has no net sky130_fd_pr__nfet_01v8"),
    ({"a_424_82#": "a_505_297#"},         "a_505_297# is not a port"),
    ({"a_424_82#": "VSS"},                "VSS is not a port"),
    ({"VNB": "VGND"},                     "VNB is a port"),
])
def test_bad_join_fails(kit, tmp_path, joins, reason):
    out = tmp_path / f"{LSBUF}.spice"
    with pytest.raises(GridrailError, match=re.escape(reason)) as caught:
        netlist.write_netlist(LSBUF, kit.spice, joins, out)
    assert str(kit.spice) in str(caught.value)
    assert not out.exists()


def test_kit_outside_pdk_root_fails(kit, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(GridrailError, match="not inside PDK_ROOT"):
        netlist.write_netlist(LSBUF, kit.spice, JOINS, tmp_path / f"{LSBUF}.spice")


def test_unset_pdk_root_fails(kit, monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(GridrailError, match="PDK_ROOT is not set"):
        netlist.write_netlist(LSBUF, kit.spice, JOINS, tmp_path / f"{LSBUF}.spice")


def test_build_all_writes_one_file_per_cell(kit, tmp_path):
    cells = [(LSBUF, JOINS)] + [(cell, {}) for cell in OTHERS]
    paths = netlist.build_all(cells, kit.spice, tmp_path / "netlists")
    assert paths == [tmp_path / "netlists" / f"{cell}.spice" for cell, _ in cells]
    assert all(path.is_file() for path in paths)


INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1n_1"
KIT_ORDER = ["A", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_described_ports_in_kit_order_pass(kit, tmp_path):
    out = netlist.write_netlist(INPUTISO, kit.spice, {}, tmp_path / "a.spice", KIT_ORDER)
    assert out.is_file()


def test_described_ports_in_another_order_fail_naming_them(kit, tmp_path):
    swapped = ["SLEEP_B", "A"] + KIT_ORDER[2:]
    with pytest.raises(GridrailError, match=r"part at position 1 \(SLEEP_B against A\)"):
        netlist.write_netlist(INPUTISO, kit.spice, {}, tmp_path / "a.spice", swapped)
    assert not (tmp_path / "a.spice").exists()


def test_described_ports_unlike_the_kit_fail(kit, tmp_path):
    renamed = ["A", "SLEEP"] + KIT_ORDER[2:]
    with pytest.raises(GridrailError, match="not in the kit: SLEEP; not described: SLEEP_B"):
        netlist.write_netlist(INPUTISO, kit.spice, {}, tmp_path / "a.spice", renamed)


def test_build_all_checks_every_described_cell(kit, tmp_path):
    cells = [(LSBUF, JOINS), (INPUTISO, {})]
    ports = {INPUTISO: ["SLEEP_B", "A"] + KIT_ORDER[2:]}
    with pytest.raises(GridrailError, match=INPUTISO):
        netlist.build_all(cells, kit.spice, tmp_path / "netlists", ports)


def test_cell_descriptions_list_the_kit_order(kit, tmp_path):
    cells = load_cells(ROOT / "cells")
    paths = netlist.build_all([(cell.name, cell.joins) for cell in cells], kit.spice,
                              tmp_path / "netlists", {cell.name: list(cell.ports) for cell in cells})
    assert len(paths) == 5


# ------------------------------------------------------------------
# netgen against the kit CDL
# ------------------------------------------------------------------

@pytest.fixture
def joined(kit, tmp_path) -> Path:
    return netlist.write_netlist(LSBUF, kit.spice, JOINS, tmp_path / "net" / f"{LSBUF}.spice")


def test_check_passes_on_joined_lsbuf(kit, tmp_path, joined):
    summary = netlist.check_netlist(LSBUF, joined, kit.cdl, kit.setup, tmp_path / "lvs")
    assert summary.startswith(f"{LSBUF}: Circuits match uniquely, no property errors")
    assert "\n" not in summary
    converted = (tmp_path / "lvs" / f"{LSBUF}.cdl.spice").read_text()
    assert "XMI23 Ab A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15" in converted


@pytest.mark.parametrize("cell", OTHERS)
def test_check_passes_on_other_cells(kit, tmp_path, cell):
    out     = netlist.write_netlist(cell, kit.spice, {}, tmp_path / f"{cell}.spice")
    summary = netlist.check_netlist(cell, out, kit.cdl, kit.setup, tmp_path / "lvs")
    assert summary.startswith(f"{cell}: Circuits match uniquely, no property errors")


def test_check_fails_on_unjoined_lsbuf(kit, tmp_path):
    out    = netlist.write_netlist(LSBUF, kit.spice, {}, tmp_path / f"{LSBUF}.spice")
    report = tmp_path / "lvs" / f"{LSBUF}.lvs.out"
    with pytest.raises(GridrailError, match="netlists do not match") as caught:
        netlist.check_netlist(LSBUF, out, kit.cdl, kit.setup, tmp_path / "lvs")
    assert str(report) in str(caught.value)


def test_check_fails_on_doubled_x21_length(kit, tmp_path, joined):
    long = with_x21_length(joined, "300000u", tmp_path / f"{LSBUF}.long.spice")
    with pytest.raises(GridrailError, match="property errors") as caught:
        netlist.check_netlist(LSBUF, long, kit.cdl, kit.setup, tmp_path / "lvs")
    assert "MI23: l 0.3 against 0.15" in str(caught.value)


@pytest.mark.parametrize("length, passes", [
    ("151400u", True),     # 0.93 % from 0.15 um, inside the kit setup's 1 %
    ("151600u", False),    # 1.06 %, just past it
])
def test_check_length_tolerance_edge(kit, tmp_path, joined, length, passes):
    edited = with_x21_length(joined, length, tmp_path / f"{LSBUF}.edge.spice")
    if passes:
        netlist.check_netlist(LSBUF, edited, kit.cdl, kit.setup, tmp_path / "lvs")
    else:
        with pytest.raises(GridrailError, match=r"l 0\.1516 against 0\.15"):
            netlist.check_netlist(LSBUF, edited, kit.cdl, kit.setup, tmp_path / "lvs")


def test_check_fails_without_netgen(kit, tmp_path, joined, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(GridrailError, match="netgen is not on PATH"):
        netlist.check_netlist(LSBUF, joined, kit.cdl, kit.setup, tmp_path / "lvs")


def test_check_fails_on_missing_netlist(kit, tmp_path):
    with pytest.raises(GridrailError, match="does not exist"):
        netlist.check_netlist(LSBUF, tmp_path / f"{LSBUF}.spice", kit.cdl, kit.setup,
                              tmp_path / "lvs")


def test_check_fails_on_missing_setup(kit, tmp_path, joined):
    with pytest.raises(GridrailError, match="nokit_setup.tcl does not exist"):
        netlist.check_netlist(LSBUF, joined, kit.cdl, tmp_path / "nokit_setup.tcl",
                              tmp_path / "lvs")


def test_check_fails_on_cell_missing_from_cdl(kit, tmp_path, joined, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    with pytest.raises(GridrailError, match="holds no subcircuit"):
        netlist.check_netlist(LSBUF, joined, CASES / "resistor.cdl", kit.setup,
                              tmp_path / "lvs")


def test_check_fails_on_non_mos_cdl_element(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    with pytest.raises(GridrailError, match="RR1 is not a MOS transistor"):
        netlist.check_netlist("resistor_cell", CASES / "continued.spice",
                              CASES / "resistor.cdl", kit.setup, tmp_path / "lvs")


def test_check_fails_on_path_tcl_cannot_carry(kit, tmp_path):
    spaced = tmp_path / "with space"
    spaced.mkdir()
    out = netlist.write_netlist(LSBUF, kit.spice, JOINS, spaced / f"{LSBUF}.spice")
    with pytest.raises(GridrailError, match="Tcl arguments"):
        netlist.check_netlist(LSBUF, out, kit.cdl, kit.setup, tmp_path / "lvs")


# ------------------------------------------------------------------
# netgen runs that go wrong
# ------------------------------------------------------------------

def test_check_fails_on_garbled_report(kit, tmp_path, joined, monkeypatch):
    garbled = CASES / "report_no_final.out"
    folder  = stub_netgen(tmp_path / "bin", f'cp "{garbled}" "$report"')
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(GridrailError, match="no 'Final result:' line") as caught:
        netlist.check_netlist(LSBUF, joined, kit.cdl, kit.setup, tmp_path / "lvs")
    assert f"{LSBUF}.lvs.out" in str(caught.value)


def test_check_fails_on_nonzero_exit(kit, tmp_path, joined, monkeypatch):
    match  = CASES / "report_match.out"
    folder = stub_netgen(tmp_path / "bin", f'cp "{match}" "$report"\nexit 3')
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(GridrailError, match="exited with 3"):
        netlist.check_netlist(LSBUF, joined, kit.cdl, kit.setup, tmp_path / "lvs")


def test_check_fails_on_stale_report_without_new_one(kit, tmp_path, joined, monkeypatch):
    work = tmp_path / "lvs"
    work.mkdir()
    shutil.copy(CASES / "report_match.out", work / f"{LSBUF}.lvs.out")
    folder = stub_netgen(tmp_path / "bin", "exit 0")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(GridrailError, match="wrote no report"):
        netlist.check_netlist(LSBUF, joined, kit.cdl, kit.setup, work)


def test_check_fails_when_netgen_reads_no_cell(kit, tmp_path):
    other = netlist.write_netlist(OTHERS[1], kit.spice, {}, tmp_path / f"{LSBUF}.spice")
    with pytest.raises(GridrailError, match="wrote no report"):
        netlist.check_netlist(LSBUF, other, kit.cdl, kit.setup, tmp_path / "lvs")


# ------------------------------------------------------------------
# Report parser
# ------------------------------------------------------------------

def test_report_match_passes():
    assert netlist.read_report(CASES / "report_match.out") == "Circuits match uniquely."


@pytest.mark.parametrize("case, reason", [
    ("report_no_final.out",        "no 'Final result:' line"),
    ("report_two_finals.out",      "2 'Final result:' lines"),
    ("report_unknown_state.out",   "unknown final state 'Circuits look alike.'"),
    ("report_empty_state.out",     "unknown final state ''"),
    ("report_symmetries.out",      "symmetries left unresolved"),
    ("report_pin_mismatch.out",    "top level cell failed pin matching"),
    ("report_property_marker.out", "property errors, with no detail line"),
    ("report_subcell.out",         "subcells failed to match"),
])
def test_report_failures(case, reason):
    with pytest.raises(GridrailError, match=re.escape(reason)) as caught:
        netlist.read_report(CASES / case)
    assert case in str(caught.value)


def test_report_missing_fails(tmp_path):
    with pytest.raises(GridrailError, match="cannot be read"):
        netlist.read_report(tmp_path / "nokit.lvs.out")


# ------------------------------------------------------------------
# Whole-library check
# ------------------------------------------------------------------

def test_check_all_prints_every_cell_and_raises_first_failure(kit, tmp_path, capsys):
    net_dir = tmp_path / "netlists"
    netlist.write_netlist(LSBUF, kit.spice, {}, net_dir / f"{LSBUF}.spice")
    netlist.write_netlist(OTHERS[1], kit.spice, {}, net_dir / f"{OTHERS[1]}.spice")
    with pytest.raises(GridrailError, match="1 of 2 cells failed") as caught:
        netlist.check_all([LSBUF, OTHERS[1]], net_dir, kit.cdl, kit.setup, tmp_path / "lvs")
    assert "netlists do not match" in str(caught.value)
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith(f"FAIL {LSBUF}:")
    assert printed[1].startswith(f"PASS {OTHERS[1]}: Circuits match uniquely")


def test_check_all_passes_on_built_library(kit, tmp_path, capsys):
    cells = [(LSBUF, JOINS)] + [(cell, {}) for cell in OTHERS]
    netlist.build_all(cells, kit.spice, tmp_path / "netlists")
    names     = [cell for cell, _ in cells]
    summaries = netlist.check_all(names, tmp_path / "netlists", kit.cdl, kit.setup,
                                  tmp_path / "lvs")
    assert [summary.split(":")[0] for summary in summaries] == names
    assert len(capsys.readouterr().out.splitlines()) == len(names)


# ------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------

PATCHED_RUN = """
import sys
from pathlib import Path
from gridrail.kit import netlist as netlist
from gridrail.errors import GridrailError

spice, cdl, setup, work = (Path(argument) for argument in sys.argv[1:5])
assert Path(netlist.__file__).resolve().is_relative_to(Path.cwd().resolve())
cell = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4"
out = netlist.write_netlist(cell, spice, {"a_424_82#": "VGND"}, work / "net" / (cell + ".spice"))
print([line for line in out.read_text().splitlines() if line.startswith("X21 ")][0])
try:
    netlist.check_netlist(cell, out, cdl, setup, work / "lvs")
except GridrailError as error:
    print("check failed:", error)
else:
    print("check passed")
"""


def test_fault_patch_fails_check(kit, tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(
        ".venv", ".git", "build", "__pycache__", ".pytest_cache"))
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (copy / "gridrail" / "kit" / "netlist.py").read_text() \
        != (ROOT / "gridrail" / "kit" / "netlist.py").read_text()

    environment = dict(os.environ, PYTHONPATH=str(copy))
    run = subprocess.run([sys.executable, "-c", PATCHED_RUN, str(kit.spice), str(kit.cdl),
                          str(kit.setup), str(tmp_path / "work")],
                         cwd=copy, env=environment, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    x21, verdict = run.stdout.splitlines()
    assert x21 == "X21 VGND A a_505_297# VNB sky130_fd_pr__nfet_01v8 w=420000u l=300000u"
    assert verdict.startswith("check failed:")
    assert "MI23: l 0.3 against 0.15" in verdict

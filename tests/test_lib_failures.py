# ------------------------------------------------------------------
# test_lib_failures.py : a failed run stops gridrail lib
# ------------------------------------------------------------------

import multiprocessing
import os
import subprocess
import sys
import time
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

    def run(cells, *arguments):
        return subprocess.run([sys.executable, "-m", "gridrail", "--build", str(tmp_path),
                               *[word for cell in cells for word in ("--cell", cell)],
                               *arguments],
                              cwd=ROOT, env=environment, capture_output=True, text=True)

    # A run of the shifter alone would stop, having no cell inside its ranges.
    assert run([CELL, shifter], "netlist").returncode == 0
    for cells in ([CELL, shifter], [CELL]):
        result = run(cells, "lib", "--corner", corner, "--jobs", "1")
        assert result.returncode == 0, result.stderr
    rows = (tmp_path / "pending" / corner).read_text()
    assert f"gridrail:liberty:{shifter}/{corner}/present" in rows


# ------------------------------------------------------------------
# Declared rail ranges
# ------------------------------------------------------------------

def run_all_cells(build: Path, corner: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}",
                       GRIDRAIL_FAKE="", GRIDRAIL_FAKE_LOG=str(build / "titles.txt"))
    for verb in (["netlist"], ["lib", "--corner", corner, "--jobs", "1"]):
        result = subprocess.run([sys.executable, "-m", "gridrail", "--build", str(build), *verb],
                                cwd=ROOT, env=environment, capture_output=True, text=True)
        if result.returncode != 0:
            break
    return result


def test_corner_with_every_cell_out_of_range_stops_before_any_deck(tmp_path):
    result = run_all_cells(tmp_path, "tt_025C_0v30")
    assert result.returncode != 0
    assert "no cell lies inside its declared rail ranges" in result.stderr
    assert "VPWR 0.30 V lies outside its declared 1.20 V to 2.10 V" in result.stderr
    assert not (tmp_path / "titles.txt").exists()
    assert not (tmp_path / "lib").exists()


def test_cells_out_of_range_are_left_out_before_any_deck(tmp_path):
    corner = "tt_025C_1v80_9v99"
    shifters = ("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4",
                "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1")
    result = run_all_cells(tmp_path, corner)
    assert result.returncode == 0, result.stderr
    titles = (tmp_path / "titles.txt").read_text()
    assert "sky130_fd_sc_hd__lpflow_isobufsrc_4" in titles
    assert not any(shifter in titles for shifter in shifters)
    rows = (tmp_path / "pending" / corner).read_text()
    for shifter in shifters:
        assert f"gridrail:liberty:{shifter}/{corner}/present" in rows
    assert "VPWRIN 9.99 V lies outside its declared 1.20 V to 2.10 V" in rows
    merged = (tmp_path / "lib" / corner / f"gridrail__{corner}.lib").read_text()
    assert merged.count("    cell (") == 3


@pytest.mark.parametrize("corner, marked", [("tt_125C_1v80", False), ("tt_126C_1v80", True),
                                            ("tt_n40C_1v80", False), ("tt_n41C_1v80", True)])
def test_extrapolated_temperature_is_printed(tmp_path, corner, marked):
    assert gridrail(tmp_path, "netlist").returncode == 0
    result = gridrail(tmp_path, "lib", "--corner", corner, "--jobs", "1")
    assert result.returncode == 0, result.stderr
    assert ("marked extrapolated" in result.stderr) is marked
    header = (tmp_path / "lib" / corner / f"gridrail__{corner}.lib").read_text().split("*/")[0]
    assert ("extrapolated" in header) is marked


# ------------------------------------------------------------------
# Interrupted writing
# ------------------------------------------------------------------

PAIR   = [CELL, "sky130_fd_sc_hd__lpflow_inputiso1n_1"]
CORNER = "tt_025C_1v80"


class Interrupt(KeyboardInterrupt):
    """Ctrl-C from a stand-in."""


def written_set(build: Path) -> dict[str, str]:
    return {path.relative_to(build).as_posix(): path.read_text()
            for folder in ("cells", "lib", "reports", "pending", "results")
            for path in sorted((build / folder).rglob("*")) if path.is_file()}


def write_pair(build: Path) -> None:
    from gridrail.kit.cells import load_cell
    from gridrail.kit.corners import parse_corner
    from gridrail.views.library import write_corner
    cells = [load_cell(ROOT / "cells" / f"{name}.toml") for name in PAIR]
    write_corner(cells, parse_corner(CORNER), Path(os.environ.get("PDK_ROOT", "/opt/pdk")),
                 build, 1)


@pytest.fixture
def sets(tmp_path, monkeypatch):
    """A build whose files are a marked old set, and the new set a run writes."""
    from gridrail.kit import netlist
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("GRIDRAIL_FAKE", "")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    netlist.build_all([(name, {}) for name in PAIR], kit, tmp_path / "netlists")
    write_pair(tmp_path)
    new = written_set(tmp_path)

    # every file of the old set differs from the new
    for name, text in new.items():
        path = tmp_path / name
        if name.endswith(".lib"):
            path.write_text("/* old set */\n" + text)
        elif name.endswith("tables.csv"):
            head, *rows = text.splitlines()
            path.write_text("\n".join([head] + [row + "9" for row in rows]) + "\n")
        else:
            path.write_text(f"gridrail:liberty:{CELL}/{CORNER}/present  old set\n")
    old = written_set(tmp_path)
    assert len(new) == 7 and all(old[name] != new[name] for name in new)
    return tmp_path, old, new


def test_run_without_interrupt_writes_the_new_set(sets):
    build, _, new = sets
    write_pair(build)
    assert written_set(build) == new


def test_interrupt_while_rendering_keeps_the_old_set(sets, monkeypatch):
    from gridrail.views import library
    build, old, _ = sets
    render, calls = library.liberty.render, []

    def stand_in(*arguments, **keywords):
        calls.append(arguments)
        if len(calls) == 2:
            raise Interrupt()
        return render(*arguments, **keywords)
    monkeypatch.setattr(library.liberty, "render", stand_in)
    with pytest.raises(Interrupt):
        write_pair(build)
    assert written_set(build) == old


@pytest.mark.parametrize("count", [0, 6, 7, 13])
def test_interrupt_during_the_swap_keeps_the_old_set(sets, monkeypatch, count):
    # Seven old files go aside, then seven new ones come in: fourteen renames.
    from gridrail import files
    build, old, _ = sets
    replace, calls = os.replace, []

    def stand_in(*arguments):
        calls.append(arguments)
        if len(calls) == count + 1:
            raise Interrupt()
        return replace(*arguments)
    monkeypatch.setattr(files.os, "replace", stand_in)
    with pytest.raises(Interrupt):
        write_pair(build)
    assert written_set(build) == old


# ------------------------------------------------------------------
# A run killed during the swap
# ------------------------------------------------------------------

def killed_after(build: Path, count: int) -> None:
    """write_pair in a child that dies at once in place of rename `count` + 1."""
    from gridrail import files
    replace = os.replace

    def stand_in(*arguments):
        stand_in.calls += 1
        if stand_in.calls > count:
            os._exit(9)
        return replace(*arguments)
    stand_in.calls = 0

    def child():
        files.os.replace = stand_in
        write_pair(build)
    writer = multiprocessing.get_context("fork").Process(target=child)
    writer.start()
    writer.join(TIMEOUT)
    assert writer.exitcode == 9


def staging_names(build: Path) -> list[str]:
    return sorted(name for name in written_set(build) if Path(name).name.startswith("."))


def test_kept_copies_of_a_swap_killed_midway_are_put_back(sets, capsys):
    # Three of the seven old files were aside when the run died.
    from gridrail.kit.corners import parse_corner
    from gridrail.views.library import corner_lock
    build, old, _ = sets
    killed_after(build, 3)
    assert len(staging_names(build)) == 10
    with corner_lock(build, parse_corner(CORNER)):
        assert written_set(build) == old
    folders  = ", ".join(str(build / folder) for folder in (
        f"cells/{CORNER}", f"lib/{CORNER}", "pending", f"reports/{CORNER}", f"results/{CORNER}"))
    restored = ", ".join(str(build / name) for name in (
        f"results/{CORNER}/{PAIR[0]}.json", f"results/{CORNER}/{PAIR[1]}.json",
        f"cells/{CORNER}/{PAIR[0]}.lib"))
    assert capsys.readouterr().err == (
        f"gridrail lib: corner {CORNER}: removed 7 staging files of ended runs from {folders}; "
        f"put back {restored} from the kept copies of a swap that died midway\n")


@pytest.mark.parametrize("count", [3, 10])
def test_run_after_one_killed_during_the_swap_writes_the_new_set(sets, count):
    build, _, new = sets
    killed_after(build, count)
    assert staging_names(build)
    write_pair(build)
    assert written_set(build) == new


# ------------------------------------------------------------------
# Two runs of one corner
# ------------------------------------------------------------------

TIMEOUT = 120   # seconds a writer may take before the test fails


@pytest.fixture
def pair_results(tmp_path, monkeypatch):
    """Each cell of the pair characterised alone, with a pending row of its own."""
    from gridrail.kit import netlist
    from gridrail.kit.cells import load_cell
    from gridrail.measure.characterise import characterise
    from gridrail.kit.corners import parse_corner
    monkeypatch.setenv("PATH", f"{FAKE}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("GRIDRAIL_FAKE", "")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    netlist.build_all([(name, {}) for name in PAIR], kit, tmp_path / "netlists")
    corner = parse_corner(CORNER)
    found  = []
    for name in PAIR:
        cell = load_cell(ROOT / "cells" / f"{name}.toml")
        (result,) = characterise([cell], corner, pdk, tmp_path / "netlists", tmp_path, 1)
        found.append(([cell], [result], [(f"arc:{name}/{CORNER}/stand-in", "row of this test")]))
    return corner, found


def test_two_writers_of_one_corner_keep_both_sets_of_rows(tmp_path, pair_results, monkeypatch):
    from gridrail.views import library
    corner, found = pair_results

    # one writer after the other gives the rows to expect
    alone = tmp_path / "alone"
    for cells, results, rows in found:
        library.write_results(cells, results, corner, alone, rows=list(rows))
    expected = written_set(alone)

    # Each writer dwells a second after reading the old report, so that
    # without the lock both would read it empty and the last would keep
    # its own rows alone.
    report_rows = library._report_rows

    def dwelling(path):
        rows = report_rows(path)
        time.sleep(1)
        return rows
    monkeypatch.setattr(library, "_report_rows", dwelling)

    # two writers at once
    both    = tmp_path / "both"
    context = multiprocessing.get_context("fork")
    writers = [context.Process(target=library.write_results,
                               args=(cells, results, corner, both), kwargs={"rows": list(rows)})
               for cells, results, rows in found]
    for writer in writers:
        writer.start()
    for writer in writers:
        writer.join(TIMEOUT)
    for writer in writers:
        if writer.is_alive():
            writer.kill()
            writer.join()
    assert [writer.exitcode for writer in writers] == [0, 0]

    # rows in the order the writers came, files as one after the other
    written = written_set(both)
    for name in (f"reports/{CORNER}/tables.csv", f"pending/{CORNER}"):
        assert sorted(written.pop(name).splitlines()) == sorted(expected.pop(name).splitlines())
    assert written == expected
    assert sorted(written) == sorted([f"cells/{CORNER}/{name}.lib" for name in PAIR]
                                     + [f"results/{CORNER}/{name}.json" for name in PAIR]
                                     + [f"lib/{CORNER}/gridrail__{CORNER}.lib"])


def test_writer_waits_while_the_corner_is_held(tmp_path):
    from gridrail.kit.corners import parse_corner
    from gridrail.views.library import corner_lock
    environment = dict(os.environ, PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}", GRIDRAIL_FAKE="")

    def command(cell, *arguments):
        return [sys.executable, "-m", "gridrail", "--build", str(tmp_path), "--cell", cell,
                *arguments]

    # netlists of the pair, and the other cell written first
    for cell in PAIR:
        assert subprocess.run(command(cell, "netlist"), cwd=ROOT, env=environment).returncode == 0
    first = subprocess.run(command(PAIR[1], "lib", "--corner", CORNER, "--jobs", "1"),
                           cwd=ROOT, env=environment, capture_output=True, text=True)
    assert first.returncode == 0, first.stderr
    before  = written_set(tmp_path)
    waiting = (f"gridrail lib: corner {CORNER} is being written by another run; waiting for "
               f"{tmp_path / 'locks' / f'{CORNER}.lock'}\n")

    # a writer of the held corner prints one line and writes nothing
    stderr = tmp_path / "stderr.txt"
    with open(stderr, "w") as stream:
        writer = subprocess.Popen(command(CELL, "--quiet", "lib", "--corner", CORNER,
                                          "--jobs", "1"),
                                  cwd=ROOT, env=environment, stdout=subprocess.DEVNULL,
                                  stderr=stream)
    try:
        with corner_lock(tmp_path, parse_corner(CORNER)):
            deadline = time.monotonic() + TIMEOUT
            while (not stderr.read_text() and writer.poll() is None
                   and time.monotonic() < deadline):
                time.sleep(0.1)
            assert stderr.read_text() == waiting
            assert writer.poll() is None
            assert written_set(tmp_path) == before

        # after the release it merges its rows with the other cell's
        assert writer.wait(TIMEOUT) == 0
    finally:
        if writer.poll() is None:
            writer.kill()
            writer.wait()
    assert stderr.read_text() == waiting
    report = (tmp_path / "reports" / CORNER / "tables.csv").read_text().splitlines()
    kept   = before[f"reports/{CORNER}/tables.csv"].splitlines()
    added  = set(report) - set(kept)
    assert report[0] == kept[0] and report[1:] == sorted(report[1:]) and set(kept) < set(report)
    assert all(row.startswith(f"{CELL},") for row in added)
    merged = (tmp_path / "lib" / CORNER / f"gridrail__{CORNER}.lib").read_text()
    assert f'cell ("{CELL}")' in merged and f'cell ("{PAIR[1]}")' in merged


# ------------------------------------------------------------------
# Table report
# ------------------------------------------------------------------

def test_report_rows_sort_below_their_header():
    from gridrail.views.library import report_text
    rows = [("cell", "arc"), ("b", 2), ("a", "X"), ("a", 1)]
    assert report_text(rows) == "cell,arc\na,1\na,X\nb,2\n"


def test_table_report_is_the_same_whatever_the_cells_order(tmp_path, pair_results):
    from gridrail.views import library
    corner, found = pair_results
    reports = []

    # one run a cell, in both orders
    pending = []
    for order in (1, -1):
        build = tmp_path / f"apart{order}"
        for cells, results, rows in found[::order]:
            library.write_results(cells, results, corner, build, rows=list(rows))
        reports.append((build / "reports" / CORNER / "tables.csv").read_bytes())
        pending.append((build / "pending" / CORNER).read_bytes())
    assert pending[0] == pending[1]

    # one run of both cells, in both orders
    for order in (1, -1):
        build   = tmp_path / f"together{order}"
        cells   = [cell for cells, _, _ in found[::order] for cell in cells]
        results = [result for _, results, _ in found[::order] for result in results]
        library.write_results(cells, results, corner, build)
        reports.append((build / "reports" / CORNER / "tables.csv").read_bytes())

    assert len(set(reports)) == 1
    header, *rows = reports[0].decode().splitlines()
    assert header == ",".join(library.REPORT_COLUMNS) and rows == sorted(rows)
    assert {row.split(",")[0] for row in rows} == set(PAIR)

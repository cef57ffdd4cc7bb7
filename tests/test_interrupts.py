# ------------------------------------------------------------------
# test_interrupts.py : Ctrl-C during lib and views
# ------------------------------------------------------------------

import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
FAKE   = ROOT / "tests" / "cases" / "fake_ngspice"
CELL   = "sky130_fd_sc_hd__lpflow_clkbufkapwr_1"
CORNER = "tt_025C_1v80"
SECOND = "tt_025C_1v80_1v20_ka1v40"

# Polls of the fake's deck log, 0.1 s apart, before a test gives up.
POLLS = 600


def environment(mode: str = "", hang: str = "", log: Path | None = None) -> dict:
    return dict(os.environ, PATH=f"{FAKE}{os.pathsep}{os.environ['PATH']}", GRIDRAIL_FAKE=mode,
                GRIDRAIL_FAKE_HANG=hang, GRIDRAIL_FAKE_LOG=str(log or ""))


def gridrail(build: Path, *arguments) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "gridrail", "--build", str(build), *arguments],
                          cwd=ROOT, env=environment(), capture_output=True, text=True)


def interrupted(build: Path, *arguments, hang: str = "") -> subprocess.CompletedProcess:
    """The run stopped by Ctrl-C to its process group once a deck hangs.

    A shell starts a background job with SIGINT ignored, which its
    children inherit, so the run gets the default action back first.
    """
    log = build / "decks.log"
    log.unlink(missing_ok=True)
    command = [sys.executable, "-m", "gridrail", "--build", str(build), "--quiet", *arguments]
    process = subprocess.Popen(command, cwd=ROOT, env=environment("hang", hang, log),
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))

    # a hanging deck has started
    for _ in range(POLLS):
        if log.is_file() and any(hang in line for line in log.read_text().splitlines()):
            break
        if process.poll() is not None:
            break
        time.sleep(0.1)
    else:
        os.killpg(process.pid, signal.SIGKILL)
        pytest.fail("no deck hung within the polls")
    time.sleep(0.5)

    os.killpg(process.pid, signal.SIGINT)
    stdout, stderr = process.communicate(timeout=120)
    return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)


def snapshot(build: Path) -> dict[str, bytes]:
    """Every written file of the build but the cache, run folders and deck log."""
    skipped = {"cache", "run", "locks", "decks.log"}
    return {str(path.relative_to(build)): path.read_bytes()
            for path in sorted(build.rglob("*"))
            if path.is_file() and path.relative_to(build).parts[0] not in skipped}


def staging(build: Path) -> list[Path]:
    return [path for path in build.rglob(".*") if path.suffix in (".new", ".old")]


@pytest.fixture
def built(tmp_path):
    """A corner written once by the fake, then its cache dropped so decks run again."""
    result = gridrail(tmp_path, "views", "--corner", CORNER, "--jobs", "2")
    assert result.returncode == 0, result.stderr
    shutil.rmtree(tmp_path / "cache")
    return tmp_path


# ------------------------------------------------------------------
# One line, exit 130, files kept
# ------------------------------------------------------------------

def test_lib_interrupted_says_one_line_and_keeps_the_corner(built):
    before = snapshot(built)
    result = interrupted(built, "--cell", CELL, "lib", "--corner", CORNER, "--jobs", "2")
    assert result.returncode == 130
    assert result.stderr == "gridrail lib: interrupted; no file was replaced\n"
    assert snapshot(built) == before
    assert staging(built) == []


def test_views_interrupted_while_characterising_says_one_line(built):
    shutil.rmtree(built / "results" / CORNER)
    before = snapshot(built)
    result = interrupted(built, "views", "--corner", CORNER, "--jobs", "2")
    assert result.returncode == 130
    assert result.stderr == "gridrail views: interrupted; no file was replaced\n"
    assert snapshot(built) == before


def test_interrupt_after_a_corner_names_the_files_that_stand(built):
    result = interrupted(built, "--cell", CELL, "lib", "--corner", CORNER, "--corner", SECOND,
                         "--jobs", "2",
                         hang="KAPWR 1.40 V")
    assert result.returncode == 130
    assert result.stderr.startswith("gridrail lib: interrupted; the ")
    assert result.stderr.endswith(" replaced before it stand, no other was\n")
    assert result.stderr.count("\n") == 1
    assert not (built / "results" / SECOND).exists()
    assert staging(built) == []

# ------------------------------------------------------------------
# files.py : replace a set of files, all or none
# ------------------------------------------------------------------

import fcntl
import os
import re
import secrets
import signal
import sys
import threading
from contextlib import contextmanager
from pathlib import Path

from gridrail.errors import GridrailError

STAGED = ".new"
KEPT   = ".old"

# A staging name as _beside gives it: the target's name, the run's
# process id and token, then the kind.
STAGING_NAME = re.compile(r"\.(?P<target>.+)\.(?P<run>(?P<pid>[1-9][0-9]*)\.[0-9a-f]{8})"
                          r"(?P<kind>\.new|\.old)")

# Files this process has replaced or removed, for the line of an interrupt.
_replaced = 0


def replaced_count() -> int:
    return _replaced


def _beside(path: Path, run: str, suffix: str) -> Path:
    return path.with_name(f".{path.name}.{run}{suffix}")


def _reason(error: OSError) -> str:
    return error.strerror or str(error)


def check_targets(paths: list[Path]) -> None:
    """Refuse a path that is a folder or lies below a file."""
    for path in map(Path, paths):
        if path.is_dir():
            raise GridrailError(f"{path}: is a folder; gridrail writes a file of that name")
        for parent in path.parents:
            if parent.exists() and not parent.is_dir():
                raise GridrailError(f"{path}: {parent} is a file, not a folder")


@contextmanager
def _interrupts_held():
    """Hold Ctrl-C until the block is done; it is raised right after.

    Only the main thread can hold a signal this way, and a worker thread
    needs nothing held, so elsewhere the block runs as it is.
    """
    held = threading.current_thread() is threading.main_thread()
    if held:
        signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
    try:
        yield
    finally:
        if held:
            signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})


def replace_files(texts: dict[Path, str | bytes], removed: list[Path] = ()) -> None:
    """Write every text, or bytes, to its path and remove the others, all or none.

    Each text is first written beside its path under a staged name, so a
    failure while writing leaves every old file as it was. The swap then
    keeps each old file under a kept name until all are in place, and
    puts them back if any step of it fails.
    """
    global _replaced
    texts   = {Path(path): text for path, text in texts.items()}
    removed = [Path(path) for path in removed if Path(path) not in texts]
    check_targets(list(texts) + removed)

    # The process id keeps two live runs apart and the random part two
    # calls of one process, so no run stages over another's files.
    # clear_dead_runs reads the id back to find the files of a dead run.
    run = f"{os.getpid()}.{secrets.token_hex(4)}"

    # staged copies
    staged = {}
    try:
        for path, text in texts.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            staged[path] = _beside(path, run, STAGED)
            if isinstance(text, bytes):
                staged[path].write_bytes(text)
            else:
                staged[path].write_text(text)
    except BaseException as error:
        for copy in staged.values():
            copy.unlink(missing_ok=True)
        if isinstance(error, OSError):
            raise GridrailError(f"{path}: cannot write it, {_reason(error)}") from error
        raise

    # swap
    with _interrupts_held():
        kept, done = {}, []
        try:
            for path in list(texts) + removed:
                if path.exists():
                    os.replace(path, _beside(path, run, KEPT))
                    kept[path] = _beside(path, run, KEPT)
            for path in texts:
                os.replace(staged[path], path)
                done.append(path)
        except BaseException as error:
            failed = path
            for path in done:
                path.unlink(missing_ok=True)
            for path, copy in kept.items():
                os.replace(copy, path)
            for copy in staged.values():
                copy.unlink(missing_ok=True)
            if isinstance(error, OSError):
                raise GridrailError(f"{failed}: cannot replace it, {_reason(error)}") from error
            raise
        for copy in kept.values():
            copy.unlink()

        # counted while Ctrl-C is still held
        _replaced += len(texts) + len(kept.keys() - texts.keys())


# ------------------------------------------------------------------
# Locks
# ------------------------------------------------------------------

@contextmanager
def held_lock(path: Path, waiting: str):
    """Hold the file's lock for the block, saying `waiting` if another run has it."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        stream = open(path, "a")
    except OSError as error:
        raise GridrailError(f"{path}: cannot open the lock, {_reason(error)}") from error

    # The lock goes with the open file, so closing it releases the lock
    # even when the block fails.
    with stream:
        try:
            fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            print(waiting, file=sys.stderr, flush=True)
            fcntl.flock(stream, fcntl.LOCK_EX)
        yield


# ------------------------------------------------------------------
# Staging files of dead runs
# ------------------------------------------------------------------

def running(pid: int) -> bool:
    """Whether a process of this id exists, another user's included."""
    try:
        os.kill(pid, 0)
    except (ProcessLookupError, OverflowError):
        return False
    except PermissionError:
        return True
    return True


def _plural(count: int, noun: str) -> str:
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def clear_dead_runs(places: list[tuple[Path, str | None]]) -> str:
    """Remove the staging files of ended runs from the folders, of every target
    or of the one named; return one line saying what was done, or nothing.

    Call it with every folder that one call of replace_files may write
    together, under the lock that keeps the folders' other writers out.
    """
    found = []
    for folder, only in places:
        folder = Path(folder)
        if not folder.is_dir():
            continue
        for path in sorted(folder.iterdir()):
            match = STAGING_NAME.fullmatch(path.name)
            if match is None or (only is not None and match["target"] != only):
                continue
            if path.is_file() and not path.is_symlink() and not running(int(match["pid"])):
                found.append((path, folder / match["target"], match["run"], match["kind"]))

    # A staged copy left means the swap never finished, so a target it
    # had moved aside is missing and its kept copy is the only one left.
    # With no staged copy left every new file is in, and a kept copy
    # whose target is missing is that of a file the run removed.
    unfinished = {run for _, _, run, kind in found if kind == STAGED}
    removed, restored = [], []
    for path, target, run, kind in found:
        try:
            if kind == KEPT and run in unfinished and not target.exists():
                os.replace(path, target)
                restored.append(target)
            else:
                path.unlink()
                removed.append(path)
        except FileNotFoundError:
            continue
        except OSError as error:
            raise GridrailError(f"{path}: cannot clear this staging file of an ended run, "
                                f"{_reason(error)}") from error

    # one line
    parts = []
    if removed:
        folders = sorted({str(path.parent) for path in removed})
        parts.append(f"removed {_plural(len(removed), 'staging file')} of ended runs from "
                      + ", ".join(folders))
    if restored:
        parts.append(f"put back {', '.join(map(str, restored))} from the kept "
                     f"{'copy' if len(restored) == 1 else 'copies'} of a swap that died midway")
    return "; ".join(parts)

# ------------------------------------------------------------------
# files.py : replace a set of files, all or none
# ------------------------------------------------------------------

import os
import signal
import threading
from contextlib import contextmanager
from pathlib import Path

STAGED = ".new"
KEPT   = ".old"


def _beside(path: Path, suffix: str) -> Path:
    return path.with_name(f".{path.name}{suffix}")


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


def replace_files(texts: dict[Path, str], removed: list[Path] = ()) -> None:
    """Write every text to its path and remove the others, all or none.

    Each text is first written beside its path under a staged name, so a
    failure while writing leaves every old file as it was. The swap then
    keeps each old file under a kept name until all are in place, and
    puts them back if any step of it fails.
    """
    texts   = {Path(path): text for path, text in texts.items()}
    removed = [Path(path) for path in removed if Path(path) not in texts]

    # staged copies
    staged = {}
    try:
        for path, text in texts.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            staged[path] = _beside(path, STAGED)
            staged[path].write_text(text)
    except BaseException:
        for copy in staged.values():
            copy.unlink(missing_ok=True)
        raise

    # swap
    with _interrupts_held():
        kept, done = {}, []
        try:
            for path in list(texts) + removed:
                if path.exists():
                    os.replace(path, _beside(path, KEPT))
                    kept[path] = _beside(path, KEPT)
            for path in texts:
                os.replace(staged[path], path)
                done.append(path)
        except BaseException:
            for path in done:
                path.unlink(missing_ok=True)
            for path, copy in kept.items():
                os.replace(copy, path)
            for copy in staged.values():
                copy.unlink(missing_ok=True)
            raise
        for copy in kept.values():
            copy.unlink()

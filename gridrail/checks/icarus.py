# ------------------------------------------------------------------
# icarus.py : Icarus Verilog runs and their logs
# ------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

from gridrail.errors import GridrailError

PROGRAMS = ("iverilog", "vvp")


def programs() -> dict[str, str]:
    """Path of iverilog and of vvp on PATH."""
    found = {name: shutil.which(name) for name in PROGRAMS}
    for name, path in found.items():
        if path is None:
            raise GridrailError(f"{name} is not on PATH")
    return found


def run_logged(command: list[str], log: Path, what: str) -> tuple[str, list[str]]:
    """Output of a command, written to log, and a line if it failed."""
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise GridrailError(f"{what} could not start ({error.strerror})") from error
    log.write_text(result.stdout)
    if result.returncode != 0:
        lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
        last = lines[-1] if lines else "(no output)"
        return result.stdout, [f"{what} exited with status {result.returncode} ({log}); "
                               f"last line: {last}"]
    return result.stdout, []

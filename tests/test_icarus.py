# ------------------------------------------------------------------
# test_icarus.py : Icarus runs, their output and logs
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from gridrail.checks.icarus import programs, run_logged
from gridrail.errors import GridrailError

CASES  = Path(__file__).resolve().parent / "cases" / "verilog"
BROKEN = CASES / "syntax_error.v"
SHOWN  = CASES / "display.v"

# iverilog prints both lines on stderr, the second last.
SYNTAX_LINE = f"{BROKEN}:10: syntax error"
ERROR_LINE  = f"{BROKEN}:10: error: Syntax error in continuous assignment"


def test_compile_error_on_stderr_reaches_output_log_and_failure(tmp_path):
    log = tmp_path / "iverilog.log"
    output, failures = run_logged([programs()["iverilog"], "-o", str(tmp_path / "broken.vvp"),
                                   str(BROKEN)], log, "iverilog")
    assert SYNTAX_LINE in output and ERROR_LINE in output
    assert SYNTAX_LINE in log.read_text() and ERROR_LINE in log.read_text()
    assert len(failures) == 1
    assert failures[0].startswith("iverilog exited with status ")
    assert failures[0].endswith(f"({log}); last line: {ERROR_LINE}")


def test_clean_run_keeps_stdout_and_fails_nothing(tmp_path):
    tools = programs()
    compiled = tmp_path / "display.vvp"
    _, failures = run_logged([tools["iverilog"], "-o", str(compiled), str(SHOWN)],
                             tmp_path / "iverilog.log", "iverilog")
    assert failures == []

    log = tmp_path / "vvp.log"
    output, failures = run_logged([tools["vvp"], "-n", str(compiled)], log, "vvp")
    assert failures == []
    assert "gridrail-display one line" in output
    assert log.read_text() == output


def test_program_that_cannot_start_fails(tmp_path):
    with pytest.raises(GridrailError, match=r"iverilog could not start"):
        run_logged([str(tmp_path / "iverilog")], tmp_path / "iverilog.log", "iverilog")

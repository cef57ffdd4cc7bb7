# ------------------------------------------------------------------
# test_checkreports.py : committed reports against their rewrites
# ------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from gridrail.checks.checkreports import check_reports
from gridrail.cli import main
from gridrail.errors import GridrailError

REPORTS = ["doc/fit_report.md", "doc/datasheet"]

FIT_REPORT = """\
# gridrail fit report

## 1. Run

| item      | value  |
|-----------|--------|
| cores     | 2      |
| wall time | 15.0 s |

## 2. Device fits

| device    | alpha  |
|-----------|--------|
| nfet_01v8 | 1.1648 |
"""

DATASHEET = """\
# sky130_fd_sc_hd__lpflow_clkbufkapwr_1

## 1. Run

| item  | value |
|-------|-------|
| cores | 2     |

## 2. Pins

| pin | direction |
|-----|-----------|
| A   | input     |
"""

PLOT = bytes(range(64))


def git(root: Path, *arguments: str) -> None:
    subprocess.run(["git", "-C", str(root), *arguments], check=True, capture_output=True)


@pytest.fixture
def root(tmp_path) -> Path:
    """A checkout whose HEAD holds a fit report and a datasheet folder."""
    project = tmp_path / "project"
    (project / "doc" / "datasheet").mkdir(parents=True)
    (project / "doc" / "fit_report.md").write_text(FIT_REPORT)
    (project / "doc" / "datasheet" / "clkbufkapwr_1.md").write_text(DATASHEET)
    (project / "doc" / "datasheet" / "clkbufkapwr_1.png").write_bytes(PLOT)
    git(project, "init", "--quiet")
    git(project, "config", "user.name", "gridrail tests")
    git(project, "config", "user.email", "tests@gridrail.invalid")
    git(project, "add", "doc")
    git(project, "commit", "--quiet", "-m", "reports")
    return project


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def failure(root: Path, paths=REPORTS) -> str:
    with pytest.raises(GridrailError) as caught:
        check_reports(root, paths)
    return str(caught.value)


# ------------------------------------------------------------------
# Passing reports
# ------------------------------------------------------------------

def test_unchanged_reports_pass(root, capsys):
    assert check_reports(root, REPORTS) == [
        "doc/fit_report.md: equal to HEAD outside its run table",
        "doc/datasheet/clkbufkapwr_1.md: equal to HEAD outside its run table",
        f"doc/datasheet/clkbufkapwr_1.png: equal to HEAD, {len(PLOT)} bytes"]
    assert capsys.readouterr().out.count("PASS ") == 3


def test_changed_run_table_passes(root):
    edit(root / "doc" / "fit_report.md", "| 15.0 s |", "| 91.4 s |")
    edit(root / "doc" / "datasheet" / "clkbufkapwr_1.md", "| 2     |",
         "| 8     |\n| jobs  | 8     |")
    assert len(check_reports(root, REPORTS)) == 3


# ------------------------------------------------------------------
# Differences
# ------------------------------------------------------------------

def test_changed_value_outside_the_run_table_fails(root):
    edit(root / "doc" / "fit_report.md", "1.1648", "1.1650")
    message = failure(root)
    assert message.startswith("1 of 3 reports failed, first doc/fit_report.md: differs from "
                              "HEAD outside its run table at line 14 (line 14 in HEAD): ")
    assert "'| nfet_01v8 | 1.1648 |'" in message and "'| nfet_01v8 | 1.1650 |'" in message


def test_long_line_is_quoted_where_it_differs(root):
    report = root / "doc" / "fit_report.md"
    edit(report, "| nfet_01v8 |", "| nfet_01v8 " + "-" * 200 + " |")
    git(root, "commit", "--quiet", "-am", "long row")
    edit(report, "1.1648", "1.1650")
    message = failure(root, ["doc/fit_report.md"])
    assert re.search(r"HEAD '\.\.\.-{20,} \| 1\.1648 \|', tree '\.\.\.-{20,} \| 1\.1650 \|'$",
                     message)


def test_line_added_at_the_end_fails(root):
    with (root / "doc" / "fit_report.md").open("a") as report:
        report.write("| pfet_01v8 | 1.1530 |\n")
    assert failure(root).endswith("at line 15 (line 15 in HEAD): HEAD '', "
                                  "tree '| pfet_01v8 | 1.1530 |'")


def test_report_that_is_not_text_fails(root):
    (root / "doc" / "datasheet" / "clkbufkapwr_1.md").write_bytes(b"\xff" + DATASHEET.encode())
    assert failure(root).endswith("doc/datasheet/clkbufkapwr_1.md: not UTF-8 text in the tree "
                                  "(invalid start byte at byte 0)")


def test_changed_byte_of_a_plot_fails(root):
    plot = root / "doc" / "datasheet" / "clkbufkapwr_1.png"
    plot.write_bytes(PLOT[:10] + b"\xff" + PLOT[11:])
    assert failure(root).endswith("doc/datasheet/clkbufkapwr_1.png: differs from HEAD, "
                                  f"{len(PLOT)} bytes in HEAD and {len(PLOT)} in the tree")


def test_file_removed_from_the_tree_fails(root):
    (root / "doc" / "datasheet" / "clkbufkapwr_1.png").unlink()
    assert failure(root).endswith("doc/datasheet/clkbufkapwr_1.png: committed in HEAD, "
                                  "missing from the working tree")


def test_uncommitted_file_in_the_folder_fails(root):
    (root / "doc" / "datasheet" / "inputiso1n_1.md").write_text(DATASHEET)
    assert failure(root).endswith("doc/datasheet/inputiso1n_1.md: not committed: "
                                  "HEAD lacks this file")


def test_path_neither_committed_nor_written_fails(root):
    assert failure(root, ["doc/results.md"]).endswith(
        "doc/results.md: neither in HEAD nor in the working tree")


# ------------------------------------------------------------------
# Reports without a run table
# ------------------------------------------------------------------

@pytest.mark.parametrize("old, new, reason", [
    ("## 1. Run", "## 1. Runs", "no heading '## N. Run'"),
    ("| item      | value  |\n|-----------|--------|\n| cores     | 2      |\n"
     "| wall time | 15.0 s |\n", "", "no table under '## 1. Run' at line 3"),
], ids=["no heading", "no table"])
def test_report_without_a_run_table_fails(root, old, new, reason):
    edit(root / "doc" / "fit_report.md", old, new)
    git(root, "commit", "--quiet", "-am", "report without a run table")
    assert failure(root).endswith(f"doc/fit_report.md: names no run in HEAD: {reason}")


def test_run_heading_at_the_end_fails(root):
    (root / "doc" / "fit_report.md").write_text("# gridrail fit report\n\n## 1. Run\n")
    assert failure(root).endswith("doc/fit_report.md: names no run in the tree: no table "
                                  "under '## 1. Run' at line 3")


# ------------------------------------------------------------------
# Checks that cannot run
# ------------------------------------------------------------------

def test_folder_outside_git_fails(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "fit_report.md").write_text(FIT_REPORT)
    assert "not a git repository" in failure(tmp_path)


def test_subfolder_of_a_checkout_fails(root):
    assert "not the top of a git checkout" in failure(root / "doc", ["fit_report.md"])


def test_checkout_without_a_commit_fails(tmp_path):
    git(tmp_path, "init", "--quiet")
    assert failure(tmp_path) == f"{tmp_path}: the checkout has no commit at HEAD"


@pytest.mark.parametrize("path", ["/etc/hostname", "../doc/fit_report.md"])
def test_path_outside_the_project_fails(root, path):
    assert failure(root, [path]) == f"{path}: not a path inside the project"


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_command_holds_the_given_paths(root, monkeypatch, capsys):
    monkeypatch.chdir(root)
    (root / "doc" / "datasheet" / "inputiso1n_1.md").write_text(DATASHEET)
    assert main(["check-reports", "--path", "doc/fit_report.md"]) == 0
    assert capsys.readouterr() == (
        "PASS doc/fit_report.md: equal to HEAD outside its run table\n", "")

    # the default paths take in the datasheet folder
    assert main(["check-reports"]) == 1
    assert "FAIL doc/datasheet/inputiso1n_1.md: not committed" in capsys.readouterr().out


def test_command_refuses_a_cell(root, monkeypatch, capsys):
    monkeypatch.chdir(root)
    assert main(["--cell", "lpflow_inputiso1n_1", "check-reports"]) == 1
    assert capsys.readouterr().err == ("gridrail check-reports: check-reports holds whole "
                                       "reports; --cell does not apply\n")

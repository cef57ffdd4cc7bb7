# ------------------------------------------------------------------
# test_files.py : a set of files replaced all or none
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from gridrail import files
from gridrail.errors import GridrailError
from gridrail.files import held_lock, replace_files

OLD = {"a.lib": "old a\n", "b.lib": "old b\n", "c.lib": "old c\n"}


def folder_with_old_set(tmp_path):
    for name, text in OLD.items():
        (tmp_path / name).write_text(text)
    return tmp_path


def contents(folder):
    return {path.name: path.read_text() for path in sorted(folder.iterdir())}


def new_set(folder):
    # b.lib is rewritten, c.lib removed, d.lib added, a.lib kept as it was
    return {folder / "b.lib": "new b\n", folder / "d.lib": "new d\n"}, [folder / "c.lib"]


def test_replace_writes_removes_and_leaves_nothing_beside(tmp_path):
    folder = folder_with_old_set(tmp_path)
    replace_files(*new_set(folder))
    assert contents(folder) == {"a.lib": "old a\n", "b.lib": "new b\n", "d.lib": "new d\n"}


class Interrupt(KeyboardInterrupt):
    """Ctrl-C from a stand-in, at a chosen call."""


def failing_after(count, real):
    """`real`, raising once in place of the call after the first `count`."""
    calls = []

    def stand_in(*arguments, **keywords):
        calls.append(arguments)
        if len(calls) == count + 1:
            raise Interrupt()
        return real(*arguments, **keywords)
    return stand_in, calls


@pytest.mark.parametrize("count", range(2))
def test_interrupt_while_staging_keeps_the_old_set(tmp_path, monkeypatch, count):
    folder = folder_with_old_set(tmp_path)
    stand_in, _ = failing_after(count, type(folder).write_text)
    monkeypatch.setattr(type(folder), "write_text", stand_in)
    with pytest.raises(Interrupt):
        replace_files(*new_set(folder))
    monkeypatch.undo()
    assert contents(folder) == OLD


# targets of the four renames, in order; the staging names carry the run
RUN          = rf"{os.getpid()}\.[0-9a-f]+"
SWAP_TARGETS = (rf"\.b\.lib\.{RUN}\.old", rf"\.c\.lib\.{RUN}\.old", r"b\.lib", r"d\.lib")


@pytest.mark.parametrize("count", range(4))
def test_interrupt_during_the_swap_puts_the_old_set_back(tmp_path, monkeypatch, count):
    # The swap makes four renames here: b and c aside, then b and d in.
    folder = folder_with_old_set(tmp_path)
    stand_in, calls = failing_after(count, os.replace)
    monkeypatch.setattr(files.os, "replace", stand_in)
    with pytest.raises(Interrupt):
        replace_files(*new_set(folder))
    monkeypatch.undo()
    assert re.fullmatch(SWAP_TARGETS[count], calls[count][1].name)
    assert contents(folder) == OLD


def test_swap_of_four_renames_completes_past_the_last(tmp_path, monkeypatch):
    folder = folder_with_old_set(tmp_path)
    stand_in, calls = failing_after(4, os.replace)
    monkeypatch.setattr(files.os, "replace", stand_in)
    replace_files(*new_set(folder))
    assert len(calls) == 4
    assert contents(folder) == {"a.lib": "old a\n", "b.lib": "new b\n", "d.lib": "new d\n"}


# ------------------------------------------------------------------
# Targets that cannot be written
# ------------------------------------------------------------------

def tree(folder):
    return {path.relative_to(folder).as_posix(): path.read_text() if path.is_file() else None
            for path in sorted(folder.rglob("*"))}


def test_target_that_is_a_folder_is_refused_before_staging(tmp_path):
    folder = folder_with_old_set(tmp_path)
    (folder / "d.lib").mkdir()
    (folder / "d.lib" / "inside.txt").write_text("kept\n")
    before = tree(folder)
    with pytest.raises(GridrailError, match=re.escape(f"{folder / 'd.lib'}: is a folder")):
        replace_files(*new_set(folder))
    assert tree(folder) == before


def test_removed_path_that_is_a_folder_is_refused(tmp_path):
    folder = folder_with_old_set(tmp_path)
    (folder / "e.lib").mkdir()
    before = tree(folder)
    with pytest.raises(GridrailError, match=re.escape(f"{folder / 'e.lib'}: is a folder")):
        replace_files({folder / "b.lib": "new b\n"}, [folder / "e.lib"])
    assert tree(folder) == before


@pytest.mark.parametrize("below", ["x.lib", "deeper/x.lib"])
def test_target_below_a_file_is_refused(tmp_path, below):
    folder = folder_with_old_set(tmp_path)
    before = tree(folder)
    target = folder / "a.lib" / below
    with pytest.raises(GridrailError, match=re.escape(f"{target}: {folder / 'a.lib'} is a file")):
        replace_files({folder / "b.lib": "new b\n", target: "new x\n"})
    assert tree(folder) == before


# The tests run as root, whom a read-only mode does not stop, so a
# stand-in raises the PermissionError that a read-only folder gives.
def denied(*arguments, **keywords):
    raise PermissionError(13, "Permission denied")


@pytest.mark.parametrize("step", ["mkdir", "write_text"])
def test_read_only_folder_while_staging_fails_in_one_line(tmp_path, monkeypatch, step):
    folder = folder_with_old_set(tmp_path)
    before = tree(folder)
    monkeypatch.setattr(Path, step, denied)
    with pytest.raises(GridrailError) as caught:
        replace_files(*new_set(folder))
    monkeypatch.undo()
    assert str(caught.value) == f"{folder / 'b.lib'}: cannot write it, Permission denied"
    assert tree(folder) == before


@pytest.mark.parametrize("count, target", [(0, "b.lib"), (1, "c.lib"), (2, "b.lib"),
                                           (3, "d.lib")])
def test_read_only_folder_during_the_swap_fails_in_one_line(tmp_path, monkeypatch, count, target):
    folder = folder_with_old_set(tmp_path)
    replace, calls = os.replace, []

    def stand_in(*arguments):
        calls.append(arguments)
        if len(calls) == count + 1:
            denied()
        return replace(*arguments)
    monkeypatch.setattr(files.os, "replace", stand_in)
    with pytest.raises(GridrailError) as caught:
        replace_files(*new_set(folder))
    monkeypatch.undo()
    assert str(caught.value) == f"{folder / target}: cannot replace it, Permission denied"
    assert contents(folder) == OLD


# ------------------------------------------------------------------
# Staging names
# ------------------------------------------------------------------

def test_two_calls_stage_under_names_of_their_own(tmp_path, monkeypatch):
    folder = folder_with_old_set(tmp_path)
    write_text, staged = Path.write_text, []

    def recording(path, text):
        staged.append(path.name)
        return write_text(path, text)
    monkeypatch.setattr(Path, "write_text", recording)
    replace_files({folder / "b.lib": "new b\n"})
    replace_files({folder / "b.lib": "newer b\n"})
    monkeypatch.undo()
    first, second = staged
    assert re.fullmatch(rf"\.b\.lib\.{RUN}\.new", first)
    assert re.fullmatch(rf"\.b\.lib\.{RUN}\.new", second)
    assert first != second
    assert (folder / "b.lib").read_text() == "newer b\n"


def test_staged_file_of_another_run_is_left_alone(tmp_path):
    folder = folder_with_old_set(tmp_path)
    other  = folder / ".b.lib.1.0000abcd.new"
    other.write_text("another run\n")
    replace_files(*new_set(folder))
    assert contents(folder) == {".b.lib.1.0000abcd.new": "another run\n", "a.lib": "old a\n",
                                "b.lib": "new b\n", "d.lib": "new d\n"}


# ------------------------------------------------------------------
# Locks
# ------------------------------------------------------------------

def test_lock_below_a_file_fails_naming_it(tmp_path):
    (tmp_path / "locks").write_text("not a folder\n")
    with pytest.raises(GridrailError, match=re.escape(f"{tmp_path / 'locks' / 'x.lock'}: cannot "
                                                      "open the lock")):
        with held_lock(tmp_path / "locks" / "x.lock", "waiting"):
            pass


# ------------------------------------------------------------------
# Staging files of dead runs
# ------------------------------------------------------------------

def ended_pid() -> int:
    """The id of a child that has run and been reaped, so no process holds it."""
    child = subprocess.Popen([sys.executable, "-c", "pass"])
    child.wait()
    assert not files.running(child.pid)
    return child.pid


@pytest.fixture
def sleeper():
    child = subprocess.Popen(["sleep", "600"])
    yield child.pid
    child.kill()
    child.wait()


def staging(folder, target, pid, kind, text="staged\n", token="0123abcd"):
    path = folder / f".{target}.{pid}.{token}.{kind}"
    path.write_text(text)
    return path.name


def test_running_tells_a_live_process_from_an_ended_one(sleeper):
    assert files.running(os.getpid()) and files.running(sleeper)
    assert not files.running(ended_pid())


def test_ended_run_is_cleared_and_a_live_one_left(tmp_path, sleeper):
    folder, dead = folder_with_old_set(tmp_path), ended_pid()
    live = [staging(folder, "b.lib", os.getpid(), "new"),
            staging(folder, "e.lib", os.getpid(), "old", "own e\n"),
            staging(folder, "b.lib", sleeper, "new"),
            staging(folder, "f.lib", sleeper, "old", "sleeper's f\n")]
    staging(folder, "b.lib", dead, "new")
    staging(folder, "b.lib", dead, "old", "dead b\n")
    staging(folder, "e.lib", dead, "old", "only e\n")
    said = files.clear_dead_runs([(folder, None)])
    assert contents(folder) == {**OLD, "e.lib": "only e\n",
                                **{name: (folder / name).read_text() for name in live}}
    assert said == (f"removed 2 staging files of ended runs from {folder}; put back "
                    f"{folder / 'e.lib'} from the kept copy of a swap that died midway")


def test_kept_copy_of_a_finished_swap_is_removed(tmp_path):
    # No staged copy is left, so every new file was in and e.lib was
    # one the run removed.
    folder, dead = folder_with_old_set(tmp_path), ended_pid()
    staging(folder, "b.lib", dead, "old", "dead b\n")
    staging(folder, "e.lib", dead, "old", "removed e\n")
    said = files.clear_dead_runs([(folder, None)])
    assert contents(folder) == OLD
    assert said == f"removed 2 staging files of ended runs from {folder}"


def test_runs_are_told_apart_by_their_token(tmp_path):
    # The staged copy of another call of the dead process does not make
    # this call's swap unfinished.
    folder, dead = folder_with_old_set(tmp_path), ended_pid()
    staging(folder, "b.lib", dead, "new", token="0000aaaa")
    staging(folder, "e.lib", dead, "old", "removed e\n", token="0000bbbb")
    files.clear_dead_runs([(folder, None)])
    assert contents(folder) == OLD


def test_named_target_alone_is_cleared(tmp_path):
    folder, dead = folder_with_old_set(tmp_path), ended_pid()
    other = staging(folder, "b.lib", dead, "new")
    staging(folder, "a.lib", dead, "new")
    assert files.clear_dead_runs([(folder, "a.lib")]) == \
        f"removed 1 staging file of ended runs from {folder}"
    assert contents(folder) == {**OLD, other: "staged\n"}


@pytest.mark.parametrize("name", [".x.notapid.ab.new", ".b.lib.{dead}.0123abc.new",
                                  ".b.lib.{dead}.0123ABCD.new", ".b.lib.{dead}.0123abcd.bak",
                                  "b.lib.{dead}.0123abcd.new", ".b.lib.0{dead}.0123abcd.new",
                                  ".b.lib.0.0123abcd.old", ".{dead}.0123abcd.new"])
def test_name_that_only_looks_staged_is_left(tmp_path, name):
    folder = folder_with_old_set(tmp_path)
    name = name.format(dead=ended_pid())
    (folder / name).write_text("not a staging file\n")
    assert files.clear_dead_runs([(folder, None), (tmp_path / "absent", None)]) == ""
    assert contents(folder) == {**OLD, name: "not a staging file\n"}


def test_folder_by_a_staging_name_is_left(tmp_path):
    folder = folder_with_old_set(tmp_path)
    (folder / f".b.lib.{ended_pid()}.0123abcd.new").mkdir()
    assert files.clear_dead_runs([(folder, None)]) == ""


def test_staging_file_that_cannot_go_fails_naming_it(tmp_path, monkeypatch):
    folder = folder_with_old_set(tmp_path)
    name = staging(folder, "b.lib", ended_pid(), "new")
    monkeypatch.setattr(Path, "unlink", denied)
    with pytest.raises(GridrailError) as caught:
        files.clear_dead_runs([(folder, None)])
    assert str(caught.value) == (f"{folder / name}: cannot clear this staging file of an ended "
                                 "run, Permission denied")

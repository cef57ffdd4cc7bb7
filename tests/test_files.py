# ------------------------------------------------------------------
# test_files.py : a set of files replaced all or none
# ------------------------------------------------------------------

import os

import pytest

from gridrail import files
from gridrail.files import replace_files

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


@pytest.mark.parametrize("count", range(4))
def test_interrupt_during_the_swap_puts_the_old_set_back(tmp_path, monkeypatch, count):
    # The swap makes four renames here: b and c aside, then b and d in.
    folder = folder_with_old_set(tmp_path)
    stand_in, calls = failing_after(count, os.replace)
    monkeypatch.setattr(files.os, "replace", stand_in)
    with pytest.raises(Interrupt):
        replace_files(*new_set(folder))
    monkeypatch.undo()
    assert calls[count][1].name in (".b.lib.old", ".c.lib.old", "b.lib", "d.lib")
    assert contents(folder) == OLD


def test_swap_of_four_renames_completes_past_the_last(tmp_path, monkeypatch):
    folder = folder_with_old_set(tmp_path)
    stand_in, calls = failing_after(4, os.replace)
    monkeypatch.setattr(files.os, "replace", stand_in)
    replace_files(*new_set(folder))
    assert len(calls) == 4
    assert contents(folder) == {"a.lib": "old a\n", "b.lib": "new b\n", "d.lib": "new d\n"}

# ------------------------------------------------------------------
# test_checks.py : PASS and FAIL lines of checked items
# ------------------------------------------------------------------

import pytest

from gridrail.errors import GridrailError
from gridrail.verdicts import check_each


def passes(summary):
    return lambda: summary


def fails(reason):
    def run():
        raise GridrailError(reason)
    return run


def test_every_item_passes(capsys):
    assert check_each({"a": passes("a: fine"), "b": passes("b: fine")}, "cells") == [
        "a: fine", "b: fine"]
    assert capsys.readouterr().out == "PASS a: fine\nPASS b: fine\n"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_first_failure_is_named_and_every_item_is_run(capsys, order):
    items = {label: fails(f"{label} broke") for label in order}
    items["c"] = passes("c: fine")
    with pytest.raises(GridrailError, match=f"^2 of 3 cells failed, first {order[0]}: "
                                            f"{order[0]} broke$"):
        check_each(items, "cells")
    assert capsys.readouterr().out.splitlines() == [
        f"FAIL {order[0]}: {order[0]} broke", f"FAIL {order[1]}: {order[1]} broke",
        "PASS c: fine"]


def test_other_errors_are_not_taken_for_a_failed_item():
    def crash():
        raise KeyError("bug")
    with pytest.raises(KeyError):
        check_each({"a": crash}, "cells")

# ------------------------------------------------------------------
# test_runner.py : tests of the ngspice runner, cache and parser
# ------------------------------------------------------------------

import json
import math
import shutil

import pytest

from gridrail.errors import GridrailError
from gridrail.measure import runner
from gridrail.measure.runner import Deck, deck_key, ngspice_version, parse_output, run_decks


# ------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------

PARSED = Deck(name     = "rc/tt_025C_1v80/x-rise",
              text     = "rc parse deck\n.end\n",
              measures = ("delay", "tau"),
              points   = 2)

# stdout of an RC deck of two points in ngspice 45
HEADER = """
Note: Compatibility modes selected: hs a


Circuit: rc parse deck

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 6014
"""

POINT_0 = """@@point 0
delay               =  6.931423e-10 targ=  1.693642e-09 trig=  1.000500e-09
tau                 =  1.000012e-09 targ=  2.000512e-09 trig=  1.000500e-09

Reset re-loads circuit rc parse deck
"""

POINT_1 = """@@point 1
delay               =  1.386289e-09 targ=  2.386789e-09 trig=  1.000500e-09
tau                 =  2.000021e-09 targ=  3.000521e-09 trig=  1.000500e-09
"""

FOOTER = "\nNote: Simulation executed from .control section \n"


def good_output():
    return HEADER + POINT_0 + POINT_1 + FOOTER


def test_parse_two_points():
    values = parse_output(PARSED, good_output())
    assert values == [{"delay": 6.931423e-10, "tau": 1.000012e-09},
                      {"delay": 1.386289e-09, "tau": 2.000021e-09}]


def test_title_echo_is_no_error_line():
    deck   = Deck(name="rc/title", text="rc error budget deck\n.end\n", measures=("delay",), points=1)
    stdout = "Circuit: rc error budget deck\n@@point 0\ndelay = 1.0e-10\n"
    assert parse_output(deck, stdout) == [{"delay": 1.0e-10}]


def test_title_echo_in_lower_case_is_no_error_line():
    deck   = Deck(name="rc/title", text="* RC Error budget, VDD 1.50 V\n.end\n",
                  measures=("delay",), points=1)
    stdout = "Circuit: * rc error budget, vdd 1.50 v\n@@point 0\ndelay = 1.0e-10\n"
    assert parse_output(deck, stdout) == [{"delay": 1.0e-10}]


def test_error_line_that_only_resembles_the_title_is_an_error():
    deck   = Deck(name="rc/title", text="* RC budget\n.end\n", measures=("delay",), points=1)
    stdout = "Circuit: * rc budget error\n@@point 0\ndelay = 1.0e-10\n"
    with pytest.raises(GridrailError, match="ngspice error: Circuit: \\* rc budget error"):
        parse_output(deck, stdout)


def test_failed_measure():
    failed = POINT_1.replace(
        "tau                 =  2.000021e-09 targ=  3.000521e-09 trig=  1.000500e-09",
        " meas tran tau trig v(a) val=0.5 rise=1 targ v(x) val=0.632 rise=1 failed!")
    stderr = "\nError: measure  tau  trig(TARG) : out of interval\n"
    with pytest.raises(GridrailError, match=r"rc/tt_025C_1v80/x-rise, point 1: measure tau failed"):
        parse_output(PARSED, HEADER + POINT_0 + failed + FOOTER, stderr)


# A deck that lets tau fail, for the caller to judge.
MAY_FAIL = Deck(name     = "rc/tt_025C_1v80/x-rise",
                text     = "rc parse deck\n.end\n",
                measures = ("delay", "tau"),
                points   = 2,
                may_fail = ("tau",))

FAILED_TAU = POINT_1.replace(
    "tau                 =  2.000021e-09 targ=  3.000521e-09 trig=  1.000500e-09",
    " meas tran tau trig v(a) val=0.5 rise=1 targ v(x) val=0.632 rise=1 failed!")


def test_measure_that_may_fail_comes_back_as_none():
    stderr = "\nError: measure  tau  targ(TARG) : out of interval\n"
    values = parse_output(MAY_FAIL, HEADER + POINT_0 + FAILED_TAU + FOOTER, stderr)
    assert values[1] == {"delay": 1.386289e-09, "tau": None}
    assert values[0]["tau"] == 1.000012e-09


def test_measure_that_may_fail_still_fails_on_other_errors():
    stderr = "\nError: measure  delay  targ(TARG) : out of interval\n"
    with pytest.raises(GridrailError, match="ngspice error"):
        parse_output(MAY_FAIL, HEADER + POINT_0 + FAILED_TAU + FOOTER, stderr)
    silent = POINT_1.replace(
        "tau                 =  2.000021e-09 targ=  3.000521e-09 trig=  1.000500e-09\n", "")
    with pytest.raises(GridrailError, match="measure tau missing"):
        parse_output(MAY_FAIL, HEADER + POINT_0 + silent + FOOTER)


def test_may_fail_must_leave_one_measure():
    with pytest.raises(GridrailError, match="may_fail"):
        Deck(name="rc/all", text="rc\n.end\n", measures=("delay",), points=1, may_fail=("delay",))
    with pytest.raises(GridrailError, match="may_fail"):
        Deck(name="rc/other", text="rc\n.end\n", measures=("delay", "tau"), points=1,
             may_fail=("slew",))


def test_missing_name():
    missing = POINT_0.replace("tau                 =  1.000012e-09", "other = 1.0e-9")
    with pytest.raises(GridrailError, match=r"point 0: measure tau missing"):
        parse_output(PARSED, HEADER + missing + POINT_1 + FOOTER)


def test_repeated_name():
    repeated = POINT_1 + "delay = 1.5e-09\n"
    with pytest.raises(GridrailError, match=r"point 1: measure delay printed twice"):
        parse_output(PARSED, HEADER + POINT_0 + repeated + FOOTER)


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "-inf", ""])
def test_garbled_value(value):
    garbled = POINT_0.replace("6.931423e-10", value)
    with pytest.raises(GridrailError, match=r"point 0: measure delay value .* not a finite number"):
        parse_output(PARSED, HEADER + garbled + POINT_1 + FOOTER)


@pytest.mark.parametrize("points, printed", [(1, "2 points printed, 1 expected"),
                                             (3, "2 points printed, 3 expected")])
def test_wrong_point_count(points, printed):
    deck = Deck(name=PARSED.name, text=PARSED.text, measures=PARSED.measures, points=points)
    with pytest.raises(GridrailError, match=printed):
        parse_output(deck, good_output())


def test_point_marker_out_of_order():
    with pytest.raises(GridrailError, match=r"point marker '2' where 1 was due"):
        parse_output(PARSED, HEADER + POINT_0 + POINT_1.replace("@@point 1", "@@point 2"))


def test_measure_before_any_point():
    with pytest.raises(GridrailError, match=r"before the first point: measure delay printed before"):
        parse_output(PARSED, HEADER + "delay = 1.0e-10\n" + POINT_0 + POINT_1)


def test_error_line_on_stdout():
    broken = POINT_1 + "Error: no such vector v(y)\n"
    with pytest.raises(GridrailError, match=r"point 1: ngspice error: Error: no such vector"):
        parse_output(PARSED, HEADER + POINT_0 + broken + FOOTER)


@pytest.mark.parametrize("line", ["Error: &rs[$&i]: no such variable.",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                                  "Warning: 'r1 a x' is not a valid resistor instance line, ignored!"])
def test_error_line_on_stderr(line):
    with pytest.raises(GridrailError, match=r"point not known .*: ngspice error"):
        parse_output(PARSED, good_output(), "\n" + line + "\n")


def test_nonzero_exit_in_parser():
    with pytest.raises(GridrailError, match=r"point 1: ngspice exited with status 1"):
        parse_output(PARSED, good_output(), "", 1)


@pytest.mark.parametrize("fields, reason", [
    ({"measures": ("Delay",)},        "not a lower-case ngspice name"),
    ({"measures": ("delay", "delay")}, "repeat"),
    ({"measures": ()},                "non-empty tuple"),
    ({"points": 0},                   "whole number from 1"),
    ({"text": ".include x\n.end\n"},  "first line must be a title"),
])
def test_deck_checks(fields, reason):
    settings = dict(name="rc/bad", text="rc\n.end\n", measures=("delay",), points=1)
    settings.update(fields)
    with pytest.raises(GridrailError, match=reason):
        Deck(**settings)


# ------------------------------------------------------------------
# Cache keys
# ------------------------------------------------------------------

KEY_DECK = 'cell deck\n.lib "models/top lib.spice" tt\n.include netlist/cell.spice\n.end\n'


def write_project(folder):
    """A deck folder whose model library includes a file two levels down."""
    (folder / "models" / "corners").mkdir(parents=True)
    (folder / "netlist").mkdir()
    (folder / "models" / "top lib.spice").write_text(
        "* model library\n"
        ".lib tt\n.include corners/tt.spice\n.endl tt\n"
        ".lib ss\n.include corners/ss.spice\n.endl ss\n")
    (folder / "models" / "corners" / "tt.spice").write_text(".include params.spice\n")
    (folder / "models" / "corners" / "ss.spice").write_text(".include params.spice\n")
    (folder / "models" / "corners" / "params.spice").write_text(".param tox=4.1n\n")
    (folder / "netlist" / "cell.spice").write_text(".subckt cell a y\nr1 a y 1k\n.ends\n")
    return folder


def test_key_changes_with_lib_section(tmp_path):
    project = write_project(tmp_path / "project")
    typical = deck_key(KEY_DECK, "set ngbehavior=hsa\n", "ngspice-45", project)
    slow    = deck_key(KEY_DECK.replace(" tt\n", " ss\n"), "set ngbehavior=hsa\n", "ngspice-45",
                       project)
    assert typical != slow


def test_key_changes_with_file_two_levels_down(tmp_path):
    project = write_project(tmp_path / "project")
    before  = deck_key(KEY_DECK, "", "ngspice-45", project)
    (project / "models" / "corners" / "params.spice").write_text(".param tox=4.15n\n")
    after   = deck_key(KEY_DECK, "", "ngspice-45", project)
    assert before != after


def test_key_changes_with_section_header_text(tmp_path):
    project = write_project(tmp_path / "project")
    library = project / "models" / "top lib.spice"
    before  = deck_key(KEY_DECK, "", "ngspice-45", project)
    library.write_text(library.read_text().replace(".endl ss", ".endl sss"))
    assert deck_key(KEY_DECK, "", "ngspice-45", project) != before


def test_key_changes_with_spiceinit_and_version(tmp_path):
    project = write_project(tmp_path / "project")
    base    = deck_key(KEY_DECK, "set num_threads=1\n", "ngspice-45", project)
    assert deck_key(KEY_DECK, "set num_threads=2\n", "ngspice-45", project) != base
    assert deck_key(KEY_DECK, "set num_threads=1\n", "ngspice-44", project) != base
    assert deck_key(KEY_DECK, "set num_threads=1\n", "ngspice-45", project) == base


def test_key_same_in_copied_project(tmp_path):
    project = write_project(tmp_path / "project")
    copy    = tmp_path / "elsewhere" / "copy"
    shutil.copytree(project, copy)
    assert deck_key(KEY_DECK, "", "ngspice-45", project) == deck_key(KEY_DECK, "", "ngspice-45", copy)

    # absolute paths name the file, and its key replaces them
    first  = KEY_DECK.replace('"models/', f'"{project}/models/')
    second = KEY_DECK.replace('"models/', f'"{copy}/models/')
    assert deck_key(first, "", "ngspice-45", project) == deck_key(second, "", "ngspice-45", copy)
    assert deck_key(first, "", "ngspice-45", project) == deck_key(KEY_DECK, "", "ngspice-45", project)


def test_key_of_quoted_and_plain_path_agree(tmp_path):
    project = write_project(tmp_path / "project")
    plain   = KEY_DECK.replace("netlist/cell.spice", "'netlist/cell.spice'")
    assert deck_key(plain, "", "v", project) == deck_key(KEY_DECK, "", "v", project)


def test_section_lines_in_deck_are_text(tmp_path):
    deck = "section deck\n.lib tt\n.param a=1\n.endl tt\n.end\n"
    assert deck_key(deck, "", "v", tmp_path) != deck_key(deck.replace("tt", "ss"), "", "v", tmp_path)


def test_key_missing_file(tmp_path):
    project = write_project(tmp_path / "project")
    (project / "models" / "corners" / "params.spice").unlink()
    with pytest.raises(GridrailError, match=r"tt.spice, line 1: included file .*params.spice "
                                            r"does not exist"):
        deck_key(KEY_DECK, "", "v", project)


def test_key_include_loop(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(".include a.spice\n")
    with pytest.raises(GridrailError, match="include loop"):
        deck_key("loop deck\n.include a.spice\n.end\n", "", "v", tmp_path)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

# an RC step response, with the resistor stepped 1k and 2k in the loop
RC_DECK = """rc step response {capacitance}
.param rload=1k
v1 a 0 pulse(0 1 1n 1p 1p 20n 40n)
r1 a x {{rload}}
{capacitor}
.control
let i = 0
while i < 2
  let r = 1e3 * (i + 1)
  alterparam rload = $&r
  reset
  tran 1p 12n
  echo "@@point $&i"
  meas tran delay trig v(a) val=0.5 rise=1 targ v(x) val=0.5 rise=1
  meas tran tau trig v(a) val=0.5 rise=1 targ v(x) val=0.6321206 rise=1
  let i = i + 1
end
.endc
.end
"""


def rc_deck(capacitance, capacitor="c1 x 0 {capacitance}"):
    text = RC_DECK.format(capacitance=capacitance, capacitor=capacitor.format(capacitance=capacitance))
    return Deck(name=f"rc/{capacitance}/x-rise", text=text, measures=("delay", "tau"), points=2)


def bad_deck(name, body):
    text = f"{name} deck\nv1 a 0 1\nr2 a b 1k\nc1 b 0 1p\n{body}\n.control\ntran 1p 1n\n" \
           'echo "@@point 0"\nmeas tran vb find v(b) at=0.5n\n.endc\n.end\n'
    return Deck(name=f"bad/{name}", text=text, measures=("vb",), points=1)


def test_rc_decks_against_step_response(tmp_path):
    # second deck reads its capacitor from a file named relative to base_dir
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "load.spice").write_text("c1 x 0 2p\n")
    decks = [rc_deck("1p"), rc_deck("2p", ".include parts/load.spice")]

    values = run_decks(decks, jobs=2, build_dir=tmp_path / "build", base_dir=tmp_path)

    # 50% delay of a step into RC is RC ln 2, the 63.2% time is RC
    for deck_values, capacitance in zip(values, (1e-12, 2e-12)):
        assert len(deck_values) == 2
        for point, resistance in zip(deck_values, (1e3, 2e3)):
            assert point["delay"] == pytest.approx(resistance * capacitance * math.log(2), rel=1e-3)
            assert point["tau"]   == pytest.approx(resistance * capacitance, rel=1e-3)

    entries = sorted(path.name for path in (tmp_path / "build" / "cache").iterdir())
    assert len(entries) == 2 and all(name.endswith(".json") for name in entries)
    assert list((tmp_path / "build" / "run").iterdir()) == []


def test_run_folders_go_and_another_run_keeps_its_own(tmp_path):
    build = tmp_path / "build"
    other = build / "run" / "1-other" / "worker-1"
    other.mkdir(parents=True)
    run_decks([rc_deck("1p")], jobs=1, build_dir=build)
    assert [path.name for path in (build / "run").iterdir()] == ["1-other"]
    assert other.is_dir()


def test_cache_hit_runs_no_ngspice(tmp_path, monkeypatch):
    build = tmp_path / "build"
    first = run_decks([rc_deck("1p")], jobs=1, build_dir=build)

    # ngspice_version is memoised, so an empty PATH stops only the runs
    monkeypatch.setenv("PATH", str(tmp_path / "nobin"))
    assert run_decks([rc_deck("1p")], jobs=1, build_dir=build) == first

    with pytest.raises(GridrailError, match="ngspice is not on PATH"):
        run_decks([rc_deck("3p")], jobs=1, build_dir=build)


def test_progress_once_per_deck(tmp_path):
    build    = tmp_path / "build"
    decks    = [rc_deck("1p"), rc_deck("2p"), rc_deck("1p")]
    finished = []

    def progress(done, total, deck, cached):
        finished.append((done, total, deck.name, cached))

    # the third deck shares the first one's run
    run_decks(decks, jobs=2, build_dir=build, progress=progress)
    assert [(done, total) for done, total, _, _ in finished] == [(1, 3), (2, 3), (3, 3)]
    assert sorted(name for _, _, name, _ in finished) == sorted(deck.name for deck in decks)
    assert not any(cached for *_, cached in finished)

    finished.clear()
    run_decks(decks, jobs=2, build_dir=build, progress=progress)
    assert finished == [(1, 3, "rc/1p/x-rise", True), (2, 3, "rc/2p/x-rise", True),
                        (3, 3, "rc/1p/x-rise", True)]


# ------------------------------------------------------------------
# Cache entries
# ------------------------------------------------------------------

def stored_entry(build):
    """The one cache entry of a run of rc_deck("1p"), as path and JSON."""
    run_decks([rc_deck("1p")], jobs=1, build_dir=build)
    (path,) = (build / "cache").glob("*.json")
    return path, json.loads(path.read_text())


def refused(build, path):
    """Run the deck again and return the message of the error it must give."""
    with pytest.raises(GridrailError) as caught:
        run_decks([rc_deck("1p")], jobs=1, build_dir=build)
    message = str(caught.value)
    assert f"cache entry {path} of deck rc/1p/x-rise" in message
    assert "Remove the entry" in message
    return message


def test_cache_entry_round_trip(tmp_path):
    build       = tmp_path / "build"
    path, entry = stored_entry(build)
    assert set(entry) == {"key", "digest", "rows"}
    assert entry["key"] == path.stem
    assert entry["digest"] == runner.rows_digest(entry["rows"])
    assert run_decks([rc_deck("1p")], jobs=1, build_dir=build) == [entry["rows"]]


def test_cache_entry_digest_ignores_layout(tmp_path):
    # a rewritten file of the same rows is the same entry
    build       = tmp_path / "build"
    path, entry = stored_entry(build)
    path.write_text(json.dumps(entry, indent=2))
    assert run_decks([rc_deck("1p")], jobs=1, build_dir=build) == [entry["rows"]]


def test_cache_entry_with_changed_value(tmp_path):
    build       = tmp_path / "build"
    path, entry = stored_entry(build)
    entry["rows"][1]["delay"] *= 1.03
    path.write_text(json.dumps(entry))
    assert "do not match its digest" in refused(build, path)


def test_cache_entry_with_changed_key(tmp_path):
    build       = tmp_path / "build"
    path, entry = stored_entry(build)
    entry["key"] = entry["key"][:-1] + ("0" if entry["key"][-1] != "0" else "1")
    path.write_text(json.dumps(entry))
    assert "not the key of its file name" in refused(build, path)


def test_truncated_cache_entry(tmp_path):
    build   = tmp_path / "build"
    path, _ = stored_entry(build)
    text    = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert "is not whole JSON" in refused(build, path)


@pytest.mark.parametrize("field", ["key", "digest", "rows"])
def test_cache_entry_missing_field(tmp_path, field):
    build       = tmp_path / "build"
    path, entry = stored_entry(build)
    del entry[field]
    path.write_text(json.dumps(entry))
    assert f"lacks {field}" in refused(build, path)


@pytest.mark.parametrize("entry_text, reason", [
    ("[]", "holds a JSON list"),
    ("",   "is not whole JSON"),
])
def test_cache_entry_not_an_object(tmp_path, entry_text, reason):
    build   = tmp_path / "build"
    path, _ = stored_entry(build)
    path.write_text(entry_text)
    assert reason in refused(build, path)


def test_cache_entry_with_unknown_field(tmp_path):
    build       = tmp_path / "build"
    path, entry = stored_entry(build)
    entry["note"] = "hand edit"
    path.write_text(json.dumps(entry))
    assert "unknown fields note" in refused(build, path)


@pytest.mark.parametrize("change, reason", [
    (lambda rows: rows[:1],                          "holds 1 points, 2 expected"),
    (lambda rows: rows + rows[:1],                   "holds 3 points, 2 expected"),
    (lambda rows: [rows[0], {"delay": rows[1]["delay"], "slew": rows[1]["tau"]}],
                                                     "at point 1 where the deck measures"),
    (lambda rows: [rows[0], {"delay": rows[1]["delay"]}],
                                                     "at point 1 where the deck measures"),
    (lambda rows: [rows[0], dict(rows[1], slew=rows[1]["tau"])],
                                                     "at point 1 where the deck measures"),
    (lambda rows: [rows[0], {"delay": rows[1]["delay"], "tau": None}],
                                                     "for tau at point 1, not a finite number"),
    (lambda rows: {"0": rows[0], "1": rows[1]},      "rows that are not a list"),
])
def test_cache_entry_that_does_not_fit_the_deck(tmp_path, change, reason):
    # rows and digest agree, so only the fit to the deck can refuse them
    build       = tmp_path / "build"
    path, entry = stored_entry(build)
    entry["rows"]   = change(entry["rows"])
    entry["digest"] = runner.rows_digest(entry["rows"])
    path.write_text(json.dumps(entry))
    assert reason in refused(build, path)


@pytest.mark.filterwarnings("ignore:.*tasks which were still being processed")
@pytest.mark.parametrize("name, body, reason", [
    ("syntax", ".foo bar",                          "exited with status 1"),
    ("model",  "m1 b a 0 0 nomodel w=1u l=1u",      "exited with status 1"),
    ("ignored", "r1 a x",                           "ngspice error: Warning: 'r1 a x' is not a valid"),
])
def test_failing_deck_through_run_decks(tmp_path, name, body, reason):
    build = tmp_path / "build"
    decks = [rc_deck("1p"), bad_deck(name, body)]
    with pytest.raises(GridrailError, match=f"deck bad/{name}, .*{reason}") as caught:
        run_decks(decks, jobs=2, build_dir=build)

    failed = build / "failed" / "bad" / name
    assert str(failed) in str(caught.value)
    assert (failed / "deck.sp").read_text() == decks[1].text
    assert (failed / "stdout.txt").is_file() and (failed / "stderr.txt").is_file()
    assert (failed / ".spiceinit").read_text() == runner.SPICEINIT_TEMPLATE.read_text()


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nobin"))
    ngspice_version.cache_clear()
    try:
        with pytest.raises(GridrailError, match="ngspice is not on PATH"):
            ngspice_version()
    finally:
        ngspice_version.cache_clear()


def test_ngspice_version_names_release():
    assert "ngspice-45" in ngspice_version()


def test_spiceinit_settings():
    lines = runner.SPICEINIT_TEMPLATE.read_text().splitlines()
    for setting in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
        assert setting in lines


@pytest.mark.parametrize("jobs", [0, -1, 1.5, True])
def test_jobs_must_be_a_count(tmp_path, jobs):
    with pytest.raises(GridrailError, match="jobs must be a whole number"):
        run_decks([rc_deck("1p")], jobs=jobs, build_dir=tmp_path)
